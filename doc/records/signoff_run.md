# the table of the last run of: signoff run signoff/aqc24.toml (commit 9187e27)
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TX-to-RX isolation S31 at 24.125 GHz, at the corner's trim code (chosen at 27 C and 2.5 V) | at most -25 | -28.224 | dB | slow_cold | -34.068 | -28.224 | met on the schematic |
| TX-to-RX isolation S31, worst across 24.0 to 24.25 GHz, at the corner's trim code (the headline figure) | at most -25 | -27.771 | dB | slow_cold | -33.797 | -27.771 | met on the schematic |
| worst S31 at 24.125 GHz over 20 seeded mismatch runs, each at its own best code | at most -20 | -21.418 | dB | fast_hot sample 3 | -41.098 | -21.418 | met on the schematic |
| antenna-to-RX gain S32, least across 24.0 to 24.25 GHz | at least 3 | 5.5624 | dB | slow_hot | 5.5624 | 7.8878 | met on the schematic |
| antenna return loss S22, worst across 24.0 to 24.25 GHz | at most -8 | -23.93 | dB | fast_cold | -26.418 | -23.93 | met on the schematic |
| least stability factor mu of every port pair (third port on 50 ohm), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| RX noise figure from .noise with the transmitter idle, worst across the band (an estimate) | at most 11 | 7.6263 | dB | slow_hot | 5.3853 | 7.6263 | met on the schematic |
| stretch: RX noise figure | at most 9 | 7.6263 | dB | slow_hot | 5.3853 | 7.6263 | met on the schematic (stretch) |
| stretch: S31 at 24.125 GHz at typical | at most -35 | -29.275 | dB | tt | -29.275 | -29.275 | missed on the schematic (stretch) |
| power delivered to the 50 ohm antenna load from a -6 dBm TX tone available from 50 ohm (transient, last 100 cycles) | at least -7 | -6.4439 | dBm | slow_cold | -6.4439 | -3.5953 | met on the schematic |
| available TX power over the RX fundamental at the TX frequency, same transient | at least 22 | 31.399 | dB | slow_cold | 31.399 | 36.934 | met on the schematic |
| main function: a -40 dBm echo at the antenna reaches RX with gain while the -6 dBm TX tone is on | at least 3 | 6.2619 | dB | tt | 6.2619 | 6.2619 | met on the schematic |
| main function at every corner: echo gain with the TX tone on | at least 3 | 5.3092 | dB | slow_hot | 5.3092 | 6.6972 | met on the schematic |
| DC power from the supply, taken at the end of a power-up transient | at most 70 | 42.163 | mW | tt | 42.163 | 42.163 | met on the schematic |
| largest DC collector-emitter voltage of any HBT, at 2.625 V | at most 1.6 | 1.4311 | V | fast_hot vdd=2.625 | 1.3358 | 1.4311 | met on the schematic |
| beta-helper bias loop: overshoot of the supply current after a 10% step of the reference current | at most 10 | 5.2251e-05 | % | slow_cold | 7.9949e-07 | 5.2251e-05 | met on the schematic |
| \|S31 of the Verilog-A model - S31 of the transistors\| at the chosen code, 24.125 GHz | at most 3 | 0.00094437 | dB | fast_hot | 0.00017986 | 0.00094437 | met on the schematic |
| conduction angle of Q1 at the -6 dBm TX tone: the clipped sine's angle whose fundamental over mean matches Q1's collector current above its least value (last 100 cycles) | at least 200, at most 280 | 222.15 | deg | fast_cold | 222.15 | 253.17 | met on the schematic |
| least mu of every port pair with the third port on each of 73 sampled reflections (the centre and 24 angles at \|gamma\| of 0.5, 0.9 and 1), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| largest \|S11\| (linear) from 10 MHz to 60 GHz, below 1 so that the TX port shows no negative resistance | at most 0.999 | 0.95597 |  | slow_hot | 0.94605 | 0.95597 | met on the schematic |
| largest \|S22\| (linear) from 10 MHz to 60 GHz, below 1 so that the antenna port shows no negative resistance | at most 0.999 | 0.95593 |  | slow_hot | 0.9462 | 0.95593 | met on the schematic |
| largest \|S33\| (linear) from 10 MHz to 60 GHz, below 1 so that the RX port shows no negative resistance | at most 0.999 | 0.9343 |  | slow_hot | 0.90705 | 0.9343 | met on the schematic |
| largest peak collector-emitter voltage of any HBT over the last 100 cycles of the -6 dBm TX tone, against the model's 1.6 V | at most 1.6 | 1.5252 | V | fast_hot | 1.3469 | 1.5252 | met on the schematic |
| least DC collector-emitter voltage of any HBT, bias block included | at least 0.5 | 0.56299 | V | slow_hot | 0.56299 | 0.7972 | met on the schematic |
| least phase margin of the two bias replica loops (Q1 and pair), each opened at its sense pin | at least 45 | 86.221 | deg | fast_hot | 86.221 | 90.996 | met on the schematic |
| vector difference of the model's two divider transconductances over their mean, \|gA - gB\| / \|(gA + gB)/2\|, from the block runs at the corner | at most -30 | -48.363 | dB | slow_hot | -49.836 | -48.363 | met on the schematic |
| time from the end of the ramp until the supply current and Q1's and the pair's currents stay within 1 % of the operating point | at most 1000 | 3.585 | ns | slow_cold | 1.348 | 3.585 | met on the schematic |
| largest difference of the supply current and Q1's and the pair's currents from the operating point, 3 us after the ramp | at most 0.1 | 4.7991e-05 | % | tt | 7.5068e-07 | 4.7991e-05 | met on the schematic |
| least S32 across 24.0 to 24.25 GHz over 20 seeded mismatch runs | at least 3 | 5.2038 | dB | slow_hot sample 18 | 5.2038 | 8.3461 | met on the schematic |
| least Re Z from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current) into vbcasc with 0, 50 and 100 pH in series with its bypass xccas, and into the shared base track of Q6 and Q7 with 100 pH there and the track at its 20 pH estimate and at 40 pH | at least 0 | 0.054934 | ohm | tt | 0.054934 | 0.055028 | met on the schematic |
| least Re Z from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current) into vbc with 0, 50 and 100 pH in series with its bypass Cb, and into the shared base track of Q2 and Q3 with 100 pH there and the track at its 20 pH estimate and at 40 pH | at least 0 | 0.054307 | ohm | fast_hot | 0.054307 | 0.054432 | met on the schematic |
| least Re Z into vbdiv from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current), with 0, 50 and 100 pH in series with every bypass of the blocks | at least 0 | 2.5276 | ohm | fast_hot | 2.5276 | 5.8334 | met on the schematic |
| least Re Z into vbcomb from 10 MHz to 200 GHz at 200 points a decade (1 A AC test current), with 0, 50 and 100 pH in series with the feed bypasses xcfa and xcfb | at least 0 | 1.2241 | ohm | fast_hot | 1.2241 | 2.5902 | met on the schematic |
| least real part from 10 MHz to 200 GHz of the combiner's cascode base branch read from xccas's side: the core's stopper Rstop, the shared track with its local MIM and the bases of Q6 and Q7, bypass and bias feed taken off at RF | at least 5 | 46.329 | ohm | fast_hot | 46.329 | 53.932 | met on the schematic |
| least real part from 10 MHz to 200 GHz of the divider's cascode base branch read from Cb's side: the core's stopper Rstop, the shared track with its local MIM and the bases of Q2 and Q3, bypass and bias feed taken off at RF | at least 5 | 45.415 | ohm | fast_hot | 45.415 | 53.139 | met on the schematic |
| least echo gain over 20 seeded mismatch runs: a -40 dBm echo at the antenna under the -6 dBm TX tone | at least 3 | 4.9147 | dB | slow_hot sample 18 | 4.9147 | 5.737 | met on the schematic |
