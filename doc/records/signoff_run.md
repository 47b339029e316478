# the table of the last run of: signoff run signoff/aqc24.toml (commit f127512)
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TX-to-RX isolation S31 at 24.125 GHz, at the corner's trim code (chosen at 27 C and 2.5 V) | at most -25 | -27.836 | dB | slow_cold | -35.109 | -27.836 | met on the schematic |
| TX-to-RX isolation S31, worst across 24.0 to 24.25 GHz, at the corner's trim code (the headline figure) | at most -25 | -27.306 | dB | slow_cold | -34.33 | -27.306 | met on the schematic |
| worst S31 at 24.125 GHz over 20 seeded mismatch runs, each at its own best code | at most -20 | -21.141 | dB | fast_cold sample 7 | -44.454 | -21.141 | met on the schematic |
| antenna-to-RX gain S32, least across 24.0 to 24.25 GHz | at least 3 | 5.6432 | dB | slow_hot | 5.6432 | 7.9633 | met on the schematic |
| antenna return loss S22, worst across 24.0 to 24.25 GHz | at most -8 | -13.104 | dB | slow_cold | -15.483 | -13.104 | met on the schematic |
| least stability factor mu of every port pair (third port on 50 ohm), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| RX noise figure from .noise with the transmitter idle, worst across the band (an estimate) | at most 11 | 7.5582 | dB | slow_hot | 5.3785 | 7.5582 | met on the schematic |
| stretch: RX noise figure | at most 9 | 7.5582 | dB | slow_hot | 5.3785 | 7.5582 | met on the schematic (stretch) |
| stretch: S31 at 24.125 GHz at typical | at most -35 | -30.009 | dB | tt | -30.009 | -30.009 | missed on the schematic (stretch) |
| power delivered to the 50 ohm antenna load from a -6 dBm TX tone available from 50 ohm (transient, last 100 cycles) | at least -7 | -6.5132 | dBm | slow_cold | -6.5132 | -3.9307 | met on the schematic |
| available TX power over the RX fundamental at the TX frequency, same transient | at least 22 | 31.571 | dB | slow_cold | 31.571 | 38.432 | met on the schematic |
| main function: a -40 dBm echo at the antenna reaches RX with gain while the -6 dBm TX tone is on | at least 3 | 6.7163 | dB | tt | 6.7163 | 6.7163 | met on the schematic |
| main function at every corner: echo gain with the TX tone on | at least 3 | 5.6128 | dB | slow_hot | 5.6128 | 7.3473 | met on the schematic |
| DC power from the supply, taken at the end of a power-up transient | at most 70 | 37.8 | mW | tt | 37.8 | 37.8 | met on the schematic |
| largest DC collector-emitter voltage of any HBT, at 2.625 V | at most 1.6 | 1.3999 | V | fast_hot vdd=2.625 | 1.3375 | 1.3999 | met on the schematic |
| beta-helper bias loop: overshoot of the supply current after a 10% step of the reference current | at most 10 | 0.088354 | % | slow_cold | 1.3083e-07 | 0.088354 | met on the schematic |
| \|S31 of the Verilog-A model - S31 of the transistors\| at the chosen code, 24.125 GHz | at most 3 | 0.0012981 | dB | fast_cold | 7.566e-05 | 0.0012981 | met on the schematic |
| conduction angle of Q1 at the -6 dBm TX tone: the clipped sine's angle whose fundamental over mean matches Q1's collector current above its least value (last 100 cycles) | at least 200, at most 280 | 218.6 | deg | fast_cold | 218.6 | 243.96 | met on the schematic |
| least mu of every port pair with the third port on each of 73 sampled reflections (the centre and 24 angles at \|gamma\| of 0.5, 0.9 and 1), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| largest \|S11\| (linear) from 10 MHz to 60 GHz, below 1 so that the TX port shows no negative resistance | at most 0.999 | 0.95597 |  | slow_hot | 0.94604 | 0.95597 | met on the schematic |
| largest \|S22\| (linear) from 10 MHz to 60 GHz, below 1 so that the antenna port shows no negative resistance | at most 0.999 | 0.95593 |  | slow_hot | 0.9462 | 0.95593 | met on the schematic |
| largest \|S33\| (linear) from 10 MHz to 60 GHz, below 1 so that the RX port shows no negative resistance | at most 0.999 | 0.9322 |  | slow_hot | 0.90346 | 0.9322 | met on the schematic |
| largest peak collector-emitter voltage of any HBT over the last 100 cycles of the -6 dBm TX tone, against the model's 1.6 V | at most 1.6 | 1.5756 | V | fast_cold | 1.3754 | 1.5756 | met on the schematic |
| least DC collector-emitter voltage of any HBT, bias block included | at least 0.5 | 0.58311 | V | slow_hot | 0.58311 | 0.82952 | met on the schematic |
| least phase margin of the two bias replica loops (Q1 and pair), each opened at its sense pin | at least 45 | 83.381 | deg | fast_cold | 83.381 | 87.527 | met on the schematic |
| vector difference of the model's two divider transconductances over their mean, \|gA - gB\| / \|(gA + gB)/2\|, from the block runs at the corner | at most -30 | -81.48 | dB | slow_hot | -83.001 | -81.48 | met on the schematic |
| least S32 across 24.0 to 24.25 GHz over 20 seeded mismatch runs | at least 3 | 4.347 | dB | slow_hot sample 15 | 4.347 | 9.0812 | met on the schematic |
| least Re Z into vbcasc from 10 MHz to 60 GHz (1 A AC test current), with 0, 50 and 100 pH in series with its bypass xccas | at least 0 | 0.054892 | ohm | slow_hot | 0.054892 | 0.055025 | met on the schematic |
| least Re Z into vbc from 10 MHz to 60 GHz (1 A AC test current), with 0, 50 and 100 pH in series with its bypass Cb | at least 0 | -305.46 | ohm | slow_hot | -305.46 | -133.8 | missed on the schematic |
| least Re Z into vbdiv from 10 MHz to 60 GHz (1 A AC test current), with 0, 50 and 100 pH in series with every bypass of the blocks | at least 0 | 0.7215 | ohm | fast_hot | 0.7215 | 4.3806 | met on the schematic |
| least Re Z into vbcomb from 10 MHz to 60 GHz (1 A AC test current), with 0, 50 and 100 pH in series with the feed bypasses xcfa and xcfb | at least 0 | 1.4244 | ohm | fast_cold | 1.4244 | 3.6207 | met on the schematic |
| least real part from 7.5 to 38 GHz of the combiner's cascode base branch, the stopper xrstop with the bases of Q6 and Q7, bypass and bias feed taken off at RF | at least 5 | 17.259 | ohm | fast_hot | 17.259 | 24.837 | met on the schematic |
| least real part from 7.5 to 38 GHz of the divider's cascode base branch, the bases of Q2 and Q3 with whatever stands between them and Cb, bypass and bias feed taken off at RF | at least 5 | -257.63 | ohm | fast_cold | -257.63 | -239.08 | missed on the schematic |
| least echo gain over 20 seeded mismatch runs: a -40 dBm echo at the antenna under the -6 dBm TX tone | at least 3 | 4.3076 | dB | slow_hot sample 15 | 4.3076 | 6.6568 | met on the schematic |
