# the table of the last run of: signoff run signoff/aqc24.toml (commit 3d9f45c)
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TX-to-RX isolation S31 at 24.125 GHz, at the corner's trim code (chosen at 27 C and 2.5 V) | at most -25 | -27.912 | dB | slow_cold | -38.916 | -27.912 | met on the schematic |
| TX-to-RX isolation S31, worst across 24.0 to 24.25 GHz, at the corner's trim code (the headline figure) | at most -25 | -27.626 | dB | slow_cold | -36.75 | -27.626 | met on the schematic |
| worst S31 at 24.125 GHz over 20 seeded mismatch runs, each at its own best code | at most -20 | -20.939 | dB | fast_hot sample 7 | -55.585 | -20.939 | met on the schematic |
| antenna-to-RX gain S32, least across 24.0 to 24.25 GHz | at least 3 | 3.9833 | dB | rc_fast_hbt_slow | 3.9833 | 7.3106 | met on the schematic |
| antenna return loss S22, worst across 24.0 to 24.25 GHz | at most -8 | -18.129 | dB | rc_fast_hbt_slow | -23.166 | -18.129 | met on the schematic |
| least stability factor mu of every port pair (third port on 50 ohm), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| RX noise figure from .noise with the transmitter idle, worst across the band (an estimate) | at most 11 | 7.9329 | dB | slow_hot | 5.7286 | 7.9329 | met on the schematic |
| stretch: RX noise figure | at most 9 | 7.9329 | dB | slow_hot | 5.7286 | 7.9329 | met on the schematic (stretch) |
| stretch: S31 at 24.125 GHz at typical | at most -35 | -28.752 | dB | tt | -28.752 | -28.752 | missed on the schematic (stretch) |
| power delivered to the 50 ohm antenna load from a -6 dBm TX tone available from 50 ohm (transient, last 100 cycles) | at least -7 | -6.5132 | dBm | slow_cold | -6.5132 | -3.7765 | met on the schematic |
| available TX power over the RX fundamental at the TX frequency, same transient | at least 22 | 30.632 | dB | slow_cold | 30.632 | 41.021 | met on the schematic |
| main function: a -40 dBm echo at the antenna reaches RX with gain while the -6 dBm TX tone is on | at least 3 | 5.9041 | dB | tt | 5.9041 | 5.9041 | met on the schematic |
| main function at every corner: echo gain with the TX tone on | at least 3 | 3.3769 | dB | rc_fast_hbt_slow | 3.3769 | 6.1852 | met on the schematic |
| DC power from the supply, taken at the end of a power-up transient | at most 70 | 37.801 | mW | tt | 37.801 | 37.801 | met on the schematic |
| largest DC collector-emitter voltage of any HBT, at 2.625 V | at most 1.6 | 1.4243 | V | rc_fast_hbt_slow vdd=2.625 | 1.3368 | 1.4243 | met on the schematic |
| beta-helper bias loop: overshoot of the supply current after a 10% step of the reference current | at most 10 | 0.088191 | % | slow_cold | 1.3148e-07 | 0.088191 | met on the schematic |
| \|S31 of the Verilog-A model - S31 of the transistors\| at the chosen code, 24.125 GHz | at most 3 | 0.0010844 | dB | fast_cold | 0.00031619 | 0.0010844 | met on the schematic |
| conduction angle of Q1 at the -6 dBm TX tone: the clipped sine's angle whose fundamental over mean matches Q1's collector current above its least value (last 100 cycles) | at least 200, at most 280 | 263.55 | deg | slow_hot | 226.92 | 263.55 | met on the schematic |
| least mu of every port pair with the third port on each of 73 sampled reflections (the centre and 24 angles at \|gamma\| of 0.5, 0.9 and 1), 10 MHz to 60 GHz | at least 1 | 1.0461 |  | slow_hot | 1.0461 | 1.0569 | met on the schematic |
| largest \|S11\| (linear) from 10 MHz to 60 GHz, below 1 so that the TX port shows no negative resistance | at most 0.999 | 0.95598 |  | slow_hot | 0.94605 | 0.95598 | met on the schematic |
| largest \|S22\| (linear) from 10 MHz to 60 GHz, below 1 so that the antenna port shows no negative resistance | at most 0.999 | 0.95593 |  | slow_hot | 0.94613 | 0.95593 | met on the schematic |
| largest \|S33\| (linear) from 10 MHz to 60 GHz, below 1 so that the RX port shows no negative resistance | at most 0.999 | 0.93351 |  | slow_hot | 0.9053 | 0.93351 | met on the schematic |
| largest peak collector-emitter voltage of any HBT over the last 100 cycles of the -6 dBm TX tone, against the model's 1.6 V | at most 1.6 | 1.5594 | V | fast_hot | 1.3288 | 1.5594 | met on the schematic |
| least DC collector-emitter voltage of any HBT, bias block included | at least 0.5 | 0.58313 | V | slow_hot | 0.58313 | 0.82952 | met on the schematic |
| least phase margin of the two bias replica loops (Q1 and pair), each opened at its sense pin | at least 45 | 83.379 | deg | fast_cold | 83.379 | 87.521 | met on the schematic |
| vector difference of the model's two divider transconductances over their mean, \|gA - gB\| / \|(gA + gB)/2\|, from the block runs at the corner | at most -30 | -81.394 | dB | rc_fast_hbt_slow | -82.961 | -81.394 | met on the schematic |
