# aqc24

aqc24 is an active quasi-circulator for a single-antenna 24 GHz vital-sign radar in a wearable patch,
on IHP SG13G2 with npn13G2 HBTs. The transmitter and the receiver share one antenna. A class-AB
in-phase divider puts the TX tone on the antenna node NA and on a dummy-antenna node NB, which ends in
a trimmed balance resistor, so the receive combiner sees the tone as common mode and rejects it. The
echo arrives at NA alone and is amplified to RX as a differential signal.

```
 TX (1) ──► divider ──┬── NA ── lnet ── ANT (2), 50 Ω antenna
            Q1 CE     │
            Q2,Q3 cas ├── NB ── lnet ── rb ── rbal, 40 to 60 Ω (trim2..0)
            Lr, Cr    │
                      └── NA, NB ──► combiner ──► balun ──► RX (3)
                                     Q4,Q5 pair, Le, Lc tail, Q6,Q7 cas
 IREF ──► bias ──► replicas of Q1 and of the pair, cascode bases
```

The supply is 2.5 V ±5 % and the temperature range is -20 to 85 °C. Leaf cells (div_hbt, comb_hbt,
rbal, bias) are xschem schematics in `xschem/`; the blocks above them and the top cell are SPICE in
`spice/`. Every coil and the balun are lumped models with Q = 12 at 24.125 GHz. The core (the HBTs
of div_hbt and comb_hbt, and rbal) is drawn as one cell in Magic; bias is not drawn yet, and there is
no Verilog-A model yet.

## Ports

| Pin | Use |
|---|---|
| tx | TX input, 50 Ω, AC coupled |
| ant | antenna, 50 Ω, AC coupled |
| rx | RX output, 50 Ω, from the balun secondary |
| vcc, gnd | 2.5 V ±5 % supply |
| iref | 100 µA reference current into the pin, from the host |
| trim0, trim1, trim2 | static trim code of rbal (trim2 the MSB), 0 or vcc |

The trim code is chosen per process corner at 27 °C and 2.5 V by the code of least S31 at
24.125 GHz, then held over supply and temperature. Code 0 is 60 Ω and code 7 is 40 Ω, in equal
conductance steps.

## Results

Schematic level, every leaf cell as transistors, from `signoff run signoff/aqc24.toml` on the commit
that carries this table (the run that `make check` makes). The tt column is the typical corner
(tt, 2.5 V, 27 °C); the last column is the worst of the five corners. `make sim` prints the tt rows
alone. Rows that are not met are in `signoff/pending` with their figures.

| Figure | Limit | tt | Worst of five corners |
|---|---|---|---|
| S31 at 24.125 GHz, own code | ≤ -25 dB | -46.0 dB (code 3) | -20.3 dB (fast_cold), pending |
| S31 across 24.0 to 24.25 GHz | ≤ -25 dB | -43.5 dB | -20.2 dB (fast_cold), pending |
| S31, worst of 20 mismatch samples, each at its own code | ≤ -20 dB | -18.6 dB | -14.7 dB (fast_cold), pending |
| S32, least across the band | ≥ 3 dB | 6.0 dB | 3.6 dB (slow_hot) |
| S22, worst across the band | ≤ -8 dB | -20.1 dB | -17.3 dB (slow_hot) |
| µ, every pair, third port on 50 Ω, 10 MHz to 60 GHz | ≥ 1 | 1.051 | 1.046 (slow_hot) |
| µ, third port on 73 sampled reflections (own row) | ≥ 1 | 1.051 | 1.046 (slow_hot) |
| NF, worst across the band (an estimate from .noise) | ≤ 11 dB | 6.4 dB | 7.8 dB (slow_hot) |
| Antenna power from a -6 dBm TX tone | ≥ -7 dBm | -5.6 dBm | -8.0 dBm (slow_hot), pending |
| TX tone at RX, below the available TX power | ≥ 22 dB | 41.3 dB | 24.2 dB (fast_cold) |
| Echo gain, -40 dBm echo under the TX tone | ≥ 3 dB | 5.0 dB | 3.05 dB (slow_hot) |
| Q1 conduction angle at the TX tone (own row) | 200 to 280° | 248° | 276° (slow_hot) |
| DC power | ≤ 70 mW | 32.0 mW | (typical only) |
| Largest HBT Vce at 2.625 V | ≤ 1.6 V | 1.36 V | 1.46 V (fast_hot) |
| Supply current overshoot, +10 % IREF step | ≤ 10 % | 0.18 % | 0.53 % (fast_hot) |

The model agreement row (model_s31) has no model to judge yet. The stretch rows are printed only:
NF ≤ 9 dB is met at every corner (7.8 dB at worst), and S31 ≤ -35 dB at typical is met (-46.0 dB).

## Layout

![The core as drawn](doc/core_layout.png)

The core is one Magic cell, drawn by `layout/core.tcl` from the kit's PCells (npn13G2, rppd and
nmosHV, made in KLayout by `layout/devices.py` and read in read-only). Q1 is on the antenna axis at
the bottom. Above it, on one grid of eight columns, are the Q2/Q3 row, the Q4/Q5 pair (ten rows)
and the Q6/Q7 cascodes (five rows). Each column holds one side's devices, in the order
B A A B | A B B A (A on NA's side), so each pair is mirrored about the axis and its two halves share
one centroid. A column's collector line climbs from the pair straight to its cascode's emitters.
The two buses of a pair swap tracks at the axis, so NA's bus is the mirror image of NB's. rbal is on
NB's side, and a copy of its metal, without devices, on NA's side. Every port is labelled on metal
in the top cell; the buses carry NA's net at the left end and NB's at the right.

rbal's sizes sit in one table at the top of the script, copied from `xschem/rbal.sch`, so a change
of size must be made in both.

From `signoff run signoff/aqc24_core.toml` (extracted core; bias is simulated from its schematic,
so the row is judged as a schematic item):

| Check or figure | Result |
|---|---|
| DRC (kit deck), LVS | pass |
| Q5 instance left out (planted fault) | caught by LVS |
| Area | 17 251 µm² |
| Wiring capacitance | 485 fF |
| S31 at 24.125 GHz, limit ≤ -25 dB | tt -25.8, slow_hot -28.9, slow_cold -29.6, fast_hot -23.0, fast_cold -20.1 dB |

The same bench on the schematic (`signoff sim signoff/aqc24_core.toml sparam --schematic` at the five
corners) gives tt -44.1, slow_hot -38.5, slow_cold -25.6, fast_hot -30.5 and fast_cold -20.6 dB.
The extracted wiring is far above the estimates in the block files (b4/b5 63 fF, e4/e5 59 fF,
x4/x5 82 fF, c6/c7 36 fF against 3 to 5 fF), which detunes the combiner (S32 falls from 5.8 to
2.2 dB at tt). rb also carries 4.4 fF to gnd with no counterpart on NA's side, and rbal's trim,
a conductance, cannot balance it.

## Using it

Three commands do the work:

- `make test` runs the product code's tests (pytest), which need ngspice but not the kit.
- `make sim` runs the whole circuit at the typical corner, the 20 mismatch samples of S31 included,
  and prints each row once.
- `make check` runs the tests, then `signoff run signoff/aqc24.toml` and
  `signoff run signoff/aqc24_core.toml`.

`make layout` draws the core into `build/layout/core.gds` (the default build does too), and
`make layout-png` plots it into `doc/core_layout.png`.

`make records` writes the records that no row judges into `doc/records/`: rbal's admittance at each
code and corner, the combiner alone at the TX tone's node swing, the balun's CMRR (33.2 dB at
24.125 GHz), and the noise and DC benches at every corner with each HBT's Vce and rbal's share of the
output noise (24 % at typical).

## Tools

The build needs ngspice 45, xschem, Magic 8.3, KLayout 0.30, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages
in `requirements.txt` (installed into `build/venv` by make), and **signoff**, the project's sign-off
command, which runs the benches at every corner and holds each figure to the specification's limits.
The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | divider, combiner, lnet, top level, coil and balun models |
| `layout/` | the core's Magic script, its kit PCells (KLayout) and the plot script |
| `benches/` | ngspice decks and the fixture that puts the IP on its ports |
| `aqc24/` | product code: S-parameters, µ, noise figure, tone power, trim search, command benches |
| `tests/` | pytest cases (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design notes, records |
