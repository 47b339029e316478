# the table of the last run of: signoff run signoff/aqc24.toml (commit d660409)
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TX-to-RX isolation S31 at 24.125 GHz, at the corner's trim code (chosen at 27 C and 2.5 V) | at most -25 | -28.859 | dB | slow_cold | -33.454 | -28.859 | met on the schematic |
| TX-to-RX isolation S31, worst across 24.0 to 24.25 GHz, at the corner's trim code (the headline figure) | at most -25 | -27.768 | dB | fast_cold | -31.829 | -27.768 | met on the schematic |
| worst S31 at 24.125 GHz over 20 seeded mismatch runs, each at its own best code | at most -20 | -19.126 | dB | slow_cold sample 14 | -45.649 | -19.126 | missed on the schematic |
| antenna-to-RX gain S32, least across 24.0 to 24.25 GHz | at least 3 | 5.5583 | dB | slow_hot | 5.5583 | 7.8904 | met on the schematic |
| antenna return loss S22, worst across 24.0 to 24.25 GHz | at most -8 | -24.097 | dB | fast_cold | -26.063 | -24.097 | met on the schematic |
| least stability factor mu of every port pair (third port on 50 ohm), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| RX noise figure from .noise with the transmitter idle, worst across the band (an estimate) | at most 11 | 7.6294 | dB | slow_hot | 5.3835 | 7.6294 | met on the schematic |
| stretch: RX noise figure | at most 9 | 7.6294 | dB | slow_hot | 5.3835 | 7.6294 | met on the schematic (stretch) |
| stretch: S31 at 24.125 GHz at typical | at most -35 | -31.975 | dB | tt | -31.975 | -31.975 | missed on the schematic (stretch) |
| power delivered to the 50 ohm antenna load from a -6 dBm TX tone available from 50 ohm (transient, last 100 cycles) | at least -7 | -6.4567 | dBm | slow_cold | -6.4567 | -3.6166 | met on the schematic |
| available TX power over the RX fundamental at the TX frequency, same transient | at least 22 | 32.178 | dB | slow_cold | 32.178 | 37.024 | met on the schematic |
| main function: a -40 dBm echo at the antenna reaches RX with gain while the -6 dBm TX tone is on | at least 3 | 6.313 | dB | tt | 6.313 | 6.313 | met on the schematic |
| main function at every corner: echo gain with the TX tone on | at least 3 | 5.3038 | dB | slow_hot | 5.3038 | 6.7015 | met on the schematic |
| DC power from the supply, taken at the end of a power-up transient | at most 70 | 42.675 | mW | tt | 42.675 | 42.675 | met on the schematic |
| largest DC collector-emitter voltage of any HBT, at 2.625 V | at most 1.6 | 1.4309 | V | fast_hot vdd=2.625 | 1.3358 | 1.4309 | met on the schematic |
| beta-helper bias loop: overshoot of the supply current after a 10% step of the reference current | at most 10 | 0.001071 | % | slow_hot | 0.00045384 | 0.001071 | met on the schematic |
| \|S31 of the Verilog-A model - S31 of the transistors\| at the chosen code, 24.125 GHz | at most 3 | 0.0028917 | dB | tt | 3.5255e-05 | 0.0028917 | met on the schematic |
| conduction angle of Q1 at the -6 dBm TX tone: the clipped sine's angle whose fundamental over mean matches Q1's collector current above its least value (last 100 cycles) | at least 200, at most 280 | 222.16 | deg | fast_cold | 222.16 | 253.15 | met on the schematic |
| least mu of every port pair with the third port on each of 73 sampled reflections (the centre and 24 angles at \|gamma\| of 0.5, 0.9 and 1), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| largest \|S11\| (linear) from 10 MHz to 60 GHz, below 1 so that the TX port shows no negative resistance | at most 0.999 | 0.95597 |  | slow_hot | 0.94605 | 0.95597 | met on the schematic |
| largest \|S22\| (linear) from 10 MHz to 60 GHz, below 1 so that the antenna port shows no negative resistance | at most 0.999 | 0.95593 |  | slow_hot | 0.9462 | 0.95593 | met on the schematic |
| largest \|S33\| (linear) from 10 MHz to 60 GHz, below 1 so that the RX port shows no negative resistance | at most 0.999 | 0.93428 |  | slow_hot | 0.90703 | 0.93428 | met on the schematic |
| largest peak collector-emitter voltage of any HBT over the last 100 cycles of the -6 dBm TX tone, against the model's 1.6 V | at most 1.6 | 1.527 | V | fast_hot | 1.3468 | 1.527 | met on the schematic |
| least DC collector-emitter voltage of any HBT, bias block included | at least 0.5 | 0.56264 | V | slow_hot | 0.56264 | 0.7972 | met on the schematic |
| least phase margin of the three bias loops (Q1 replica, pair replica and the switch gate level), each opened at its sense pin | at least 45 | 78.941 | deg | slow_cold | 78.941 | 84.779 | met on the schematic |
| largest error of a test switch's Ron W at the held gate level, over the reference rppd's resistance and against its ratio at tt and 27 C, from -20 to 85 C at 2.375 and 2.625 V | at most 4 | 0.80814 | % | fast_hot | 0.32343 | 0.80814 | met on the schematic |
| least error of the same ratio, over the same temperatures and supplies | at least -4 | -1.198 | % | slow_hot | -1.198 | -0.26466 | met on the schematic |
| least drop from the supply to the held gate level, from -20 to 85 C at 2.375 and 2.625 V, left to the level's driver | at least 0.3 | 0.62496 | V | slow_hot | 0.62496 | 0.63266 | met on the schematic |
| gates more than 10 mV from the level (code at or above the gate's number) or from ground (below it), counted over every code at the corner's supply and temperature | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| vector difference of the model's two divider transconductances over their mean, \|gA - gB\| / \|(gA + gB)/2\|, from the block runs at the corner | at most -30 | -48.364 | dB | slow_hot | -49.837 | -48.364 | met on the schematic |
| time from the end of the ramp until the supply current and Q1's and the pair's currents stay within 1 % of the operating point | at most 1000 | 3.562 | ns | slow_cold | 1.324 | 3.562 | met on the schematic |
| largest difference of the supply current and Q1's and the pair's currents from the operating point, 3 us after the ramp | at most 0.1 | 5.1628e-06 | % | slow_cold | 2.3689e-07 | 5.1628e-06 | met on the schematic |
| worst S31 at 24.125 GHz with the corner's trim code (chosen at 27 C and 2.5 V) held at -20 and 85 C, each at 2.375 and 2.625 V, on the corner's process | at most -25 | -28.591 | dB | slow_hot | -29.83 | -28.591 | met on the schematic |
| least S32 across 24.0 to 24.25 GHz over 20 seeded mismatch runs | at least 3 | 5.1599 | dB | slow_hot sample 1 | 5.1599 | 8.3238 | met on the schematic |
| least Re Z from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current) into vbcasc with 0, 50 and 100 pH in series with its bypass xccas, and into the shared base track of Q6 and Q7 with 100 pH there and the track at its 20 pH estimate and at 40 pH | at least 0 | 0.054934 | ohm | tt | 0.054934 | 0.055028 | met on the schematic |
| least Re Z from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current) into vbc with 0, 50 and 100 pH in series with its bypass Cb, and into the shared base track of Q2 and Q3 with 100 pH there and the track at its 20 pH estimate and at 40 pH | at least 0 | 0.054305 | ohm | fast_hot | 0.054305 | 0.054432 | met on the schematic |
| least Re Z into vbdiv from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current), with 0, 50 and 100 pH in series with every bypass of the blocks | at least 0 | 2.5279 | ohm | fast_hot | 2.5279 | 5.8352 | met on the schematic |
| least Re Z into vbcomb from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current), with 0, 50 and 100 pH in series with the feed bypasses xcfa and xcfb | at least 0 | 1.224 | ohm | fast_hot | 1.224 | 2.5903 | met on the schematic |
| least real part from 10 MHz to 200 GHz of the combiner's cascode base branch read from xccas's side: the core's stopper Rstop, the shared track with its local MIM and the bases of Q6 and Q7, bypass and bias feed taken off at RF | at least 5 | 46.33 | ohm | fast_hot | 46.33 | 53.934 | met on the schematic |
| least real part from 10 MHz to 200 GHz of the divider's cascode base branch read from Cb's side: the core's stopper Rstop, the shared track with its local MIM and the bases of Q2 and Q3, bypass and bias feed taken off at RF | at least 5 | 45.42 | ohm | fast_hot | 45.42 | 53.139 | met on the schematic |
| least echo gain over 20 seeded mismatch runs: a -40 dBm echo at the antenna under the -6 dBm TX tone | at least 3 | 4.8714 | dB | slow_hot sample 1 | 4.8714 | 5.7362 | met on the schematic |
