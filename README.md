# aqc24

aqc24 is an active quasi-circulator for a single-antenna 24 GHz vital-sign radar in a wearable patch,
on IHP SG13G2 with npn13G2 HBTs. The transmitter and the receiver share one antenna. A class-AB
in-phase divider puts the TX tone on the antenna node NA and on a dummy-antenna node NB, which ends in
a trimmed balance resistor, so the receive combiner sees the tone as common mode and rejects it. The
echo arrives at NA alone and is amplified to RX as a differential signal.

```
 TX (1) ──► divider ──┬── NA ── lnet ── ANT (2), 50 Ω antenna
            Q1 CE     │
            Q2,Q3 cas ├── NB ── lnet ── rb ── rbal, 41 to 61 Ω (gate1..7)
            Lr, Cr    │
                      └── NA, NB ──► combiner ──► balun ──► RX (3)
                                     Q4,Q5 pair, Le, Lc tail, Q6,Q7 cas
 IREF ──► bias ──► replicas of Q1 and of the pair, cascode bases
 trim2..0 ──► bias ──► switch gate level, thermometer gates gate1..7
```

The supply is 2.5 V ±5 % and the temperature range is -20 to 85 °C. Leaf cells (div_hbt, comb_hbt,
rbal, bias) are xschem schematics in `xschem/`; the blocks above them and the top cell are SPICE in
`spice/`. Every coil and the balun are lumped models with Q = 12 at 24.125 GHz. The core, which
holds the HBTs of div_hbt and comb_hbt and the rbal array, is drawn as one cell in Magic, and every
row of the sign-off runs on its extracted netlist. The bias block is not drawn and runs from its
schematic. A Verilog-A model of the three ports, built on the two nodes, is compiled with OpenVAF,
and at every corner its parameters come from block runs of the transistors, each block cut apart at
every one of its pins. There is no logic in aqc24: the trim pins are static levels from the host,
so there is no logic testbench, reset test or OpenROAD flow.
The bias block turns the three trim pins into seven thermometer gates with a static CMOS decoder of
seven outputs, drawn at transistor level because its output inverters run from the held gate level
(below); the gate_level testbench checks every gate at every code.

The datasheet, `doc/datasheet.rst`, gives the pins and their levels, the figures at typical and at
the worst corner, the trim procedure, the model and its records, and the main curves.

The bias block mirrors IREF into scaled replicas of Q1 and of one pair side. Both replica mirrors
run from a copy of IREF scaled by an rsil over an rppd resistor, which rises about 3000 ppm/K, so the
transconductances hold over temperature. The cascode bases are diodes on a tap of the supply, so
the CE devices keep their Vce and the cascodes take the supply's spread.

A cascode's base behind its bypass shows negative resistance, because in common mode the emitter's
load is capacitive (at the divider Lr leads to Q1's collector, a current source). Each pair of
cascodes shares one base track in the core, and that track is grounded for the TX tone's common mode
by a local MIM (1 pF at the divider, 0.6 pF with 5 Ω in its leg at the combiner) and fed from its
outer bypass through a 50 Ω rppd stopper, which damps whatever wiring that bypass has. Magic
extracts no inductance, so each MIM's plate is a core pin of its own (vbcmim, vbcascmim), joined to
its track in the divider and the combiner through the track's estimated 20 pH. The bias block's
replicas are four Nx = 1 instances each, so one instance's area draw moves a stage's current by a
quarter of what it did.

rbal is a fixed rppd (Rfix) beside ten identical units, each an rppd over a 5 µm sg13_hv_nmos switch
at its ground end. The switches' Ron would rise about 4000 ppm/K against rppd's near-flat tempco, so
the bias block holds their gates at a level that keeps a replica switch's Ron at a fixed ratio to an
rppd (600 Ω for 5 µm at typical): a replica sg13_hv_nmos and a reference rppd carry equal currents,
and a two-stage amplifier sets the replica's gate, which is the level. The level runs from about
1.3 V (cold) to 1.75 V (hot). Each unit's switch is about half of the unit, and the unit tracks rppd
over process and temperature.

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
24.125 GHz, then held over supply and temperature. Code c switches on gate1 to gate c. gate1 to
gate4 switch one unit each and gate5 to gate7 two each, so codes 0 to 4 step by one unit (0.77 mS at
typical) and codes 4 to 7 by two: the steps are finest where the fast corners and typical fall,
which carry the most gain. Code 0 is 61.1 Ω and code 7 41.5 Ω at typical (record rbal_admittance
gives each code's admittance at every corner, with the drift of each frozen code). NB's network puts
the code line through zero, and the fixed branch places the corners' balances on codes 2 (fast),
4 (typical) and 5 (slow).

## Results

Every row runs on the extracted core, with the bias block from its schematic, so signoff reports
each as "met on the schematic" (the bias block has no layout). The table below is generated: right
after `signoff run signoff/aqc24.toml`, `make check` runs `make tables` (`doc/tables.py`), which
rewrites it from the run's `build/signoff/aqc24/spec/values.csv` and stamps it with the commit that
was run. `make records` keeps the run's whole table in `doc/records/signoff_run.md`. The tt column
is the typical corner (tt, 2.5 V, 27 °C) and the last column the worst of the specification's five
corners. Every figure comes from the transistors except the last two rows', which come from the
model built from their block runs.

<!-- begin generated results -->

Written by `make tables` (doc/tables.py) from the values of `signoff run signoff/aqc24.toml` on commit d660409. Every figure is from the extracted core, with the bias block from its schematic.

| Figure | Limit | tt | Worst of five corners |
|---|---|---|---|
| S31 at 24.125 GHz, own code | ≤ -25 dB | -32.0 dB | -28.9 dB (slow_cold) |
| S31 across 24.0 to 24.25 GHz | ≤ -25 dB | -30.7 dB | -27.8 dB (fast_cold) |
| S31, worst of 20 mismatch samples, each at its own code (unmet) | ≤ -20 dB | -20.1 dB | -19.1 dB (slow_cold) |
| S31 with the code held at -20 and 85 °C, each at 2.375 and 2.625 V (own row) | ≤ -25 dB | -29.8 dB | -28.6 dB (slow_hot) |
| S32, least across the band | ≥ 3 dB | 6.9 dB | 5.6 dB (slow_hot) |
| S32, least of 20 mismatch samples (own row) | ≥ 3 dB | 6.5 dB | 5.2 dB (slow_hot) |
| S22, worst across the band | ≤ -8 dB | -25.9 dB | -24.1 dB (fast_cold) |
| µ, every pair, third port on 50 Ω, 10 MHz to 60 GHz | ≥ 1 | 1.051 | 1.046 (slow_hot) |
| µ, third port on 73 sampled reflections (own row) | ≥ 1 | 1.051 | 1.046 (slow_hot) |
| Largest \|S11\|, \|S22\|, \|S33\|, 10 MHz to 60 GHz (own rows) | ≤ 0.999 | 0.951, 0.951, 0.922 | 0.956 (slow_hot), 0.956 (slow_hot), 0.934 (slow_hot) |
| NF, worst across the band (an estimate from .noise) | ≤ 11 dB | 6.3 dB | 7.6 dB (slow_hot) |
| Antenna power from a -6 dBm TX tone | ≥ -7 dBm | -4.9 dBm | -6.5 dBm (slow_cold) |
| TX tone at RX, below the available TX power | ≥ 22 dB | 35.4 dB | 32.2 dB (slow_cold) |
| Echo gain, -40 dBm echo under the TX tone | ≥ 3 dB | 6.3 dB | 5.3 dB (slow_hot) |
| Echo gain, least of 20 mismatch samples (own row) | ≥ 3 dB | (slow_hot only) | 4.9 dB (slow_hot) |
| Q1 conduction angle at the TX tone (own row) | 200 to 280° | 234° | 222° (fast_cold) to 253° (slow_hot) |
| Largest peak HBT Vce under the TX tone (own row) | ≤ 1.6 V | 1.46 V | 1.53 V (fast_hot) |
| DC power | ≤ 70 mW | 42.7 mW | (typical only) |
| Largest DC HBT Vce at 2.625 V | ≤ 1.6 V | 1.37 V | 1.43 V (fast_hot) |
| Least DC HBT Vce (own row) | ≥ 0.5 V | 0.75 V | 0.56 V (slow_hot) |
| Supply current overshoot, +10 % IREF step | ≤ 10 % | 0.00 % | 0.00 % (slow_hot) |
| Phase margin of the bias loops (Q1's and the pair's replicas, switch gate level, own row) | ≥ 45° | 82° | 79° (slow_cold) |
| Switch Ron at the held gate level against rppd, -20 to 85 °C, 2.375 and 2.625 V, highest and lowest (own rows) | ≤ 4 % | 0.58 %, -0.71 % | 0.81 % (fast_hot), -1.20 % (slow_hot) |
| Supply less the held gate level (own row) | ≥ 0.3 V | 0.63 V | 0.62 V (slow_hot) |
| Trim gates more than 10 mV off the level or ground, every code (own row) | ≤ 0 | 0 | 0 (tt) |
| Least Re Z at vbcasc, vbdiv and vbcomb, 0 to 100 pH in the bypass, tracks at 20 and 40 pH, to 200 GHz (own rows) | ≥ 0 Ω | 0.05 Ω, 3.38 Ω, 1.52 Ω | 0.05 Ω (tt), 2.53 Ω (fast_hot), 1.22 Ω (fast_hot) |
| Combiner cascode base branch through its stopper, to 200 GHz (own row) | ≥ 5 Ω | 50.2 Ω | 46.3 Ω (fast_hot) |
| Least Re Z at vbc, 0 to 100 pH in the bypass, track at 20 and 40 pH, to 200 GHz (own row) | ≥ 0 Ω | 0.05 Ω | 0.05 Ω (fast_hot) |
| Divider cascode base branch through its stopper, to 200 GHz (own row) | ≥ 5 Ω | 49.3 Ω | 45.4 Ω (fast_hot) |
| Power-up, settling after a 1 µs ramp of supply and IREF (own row) | ≤ 1000 ns | 2.4 ns | 3.6 ns (slow_cold) |
| Power-up, largest current error 3 µs after the ramp (own row) | ≤ 0.1 % | 0.0000003 % | 0.0000052 % (slow_cold) |
| Divider branch difference in the model, \|gA - gB\| over their mean (own row) | ≤ -30 dB | -49 dB | -48 dB (slow_hot) |
| Model S31 against the transistors at the chosen code | ≤ 3 dB | 0.003 dB | 0.003 dB (tt) |

<!-- end generated results -->

The run behind the table above ran on commit d660409, whose circuit, benches and rows equal this
commit's. CI runs the whole sign-off again on every commit.

`signoff run signoff/aqc24.toml` ends in SIGNOFF OPEN, because the specification's mismatch row
misses on the configuration's seeds: the worst of 20 samples is -19.1 dB (slow_cold, sample 14), against -20 dB. It is listed
in `signoff/pending` with its reason, and every other row is met. `signoff run
signoff/aqc24_core.toml` ends in SIGNOFF PASS. Four slips are planted as patches on a copy and each
is caught: the tail coil's value written 1.2p for 1.2n fails S22, one divider Cr at a tenth of its
value fails the TX isolation and, through the model's divider gains, its own row
model_branch_balance, and the trim decoder's gate6 driven from gate5's decoded input fails the row
gate_decode. The stretch rows are printed only: NF ≤ 9 dB is met at every corner, and
S31 ≤ -35 dB at typical is not. What is known to miss outside the rows (the TX overdrive aim, the
crossing rc_slow_hbt_fast, the coils' matching, the IREF window) is listed in `signoff/pending` too.

The worst mismatch samples carry a residual across the code line, which no code reaches. In one of
the two worst it comes mostly from the bias block's HBT mismatch, which moves Q1's and the pair's
currents and with them the balance, as a process shift does, and in the other from the mismatch of
the combiner's cascodes Q6 and Q7 (twenty Nx = 1 a side). The samples are other draws than those of the previous sign-off
(which met the row at -21.4 dB), because the new devices change the kit's draw stream, and that
circuit missed as badly on a seed of our own. `make mismatch-seed` runs the row's 20 samples at
every corner on seed 5150 (`doc/records/mismatch_seed.txt`): there the worst of 20 is -21.4 dB
(fast_cold) and -22.0 dB (slow_cold), and -23.1 to -23.7 dB at the other corners, where the
previous circuit got -18.2 dB (slow_cold) and -19.6 dB (fast_cold) on the same seed. The design notes (Corners) give the
three attempts made on it.

Every operating point is started with gmin stepping (`options = "noopiter rshunt=1e10 gminfactor=3"` in
`benches/benches.toml`), because ngspice's first Newton try is lost at 85 °C for any Nx = 1 npn13G2
and at 27 and -20 °C through the bias block's PMOS mirrors, and a mismatch draw once printed a
singular matrix from that lost try. The 10 GΩ shunt on every node keeps the switch gate level's
high-gain node and the decoder's stacked nodes from losing the operating point after some changes
of code, supply or temperature, and draws 0.25 nA from a node at 2.5 V. gmin comes down by 3 a step
in place of 10, which one mismatch draw at 85 °C and 2.375 V needed. The rows powerup_settling and
powerup_end show the circuit itself reaching its operating point from a 1 µs ramp of supply and
IREF, and `make bias-draws` solves the trim search's operating points under 100 draws at each slow
corner (`doc/records/bias_draws.txt`, made before the unary array).

Small-signal S21·S32 (sparam.s21s32_db) runs from +7.4 dB at slow_hot to +13.0 dB at fast_cold
(`doc/records/alignment.txt`). One step moves S31 in proportion to S21·S32 and to the step, so
rbal's steps are finest (one unit, 0.77 mS) over the codes where the fast corners and typical fall.
Half a step from its code a part gets -25.3 dB at fast_cold, -26.8 dB at fast_hot, -25.7 dB at
slow_cold and -28.8 dB at typical (figure s31_half_step_db). The row s31_held holds
each corner's code at -20 and 85 °C at 2.375 and 2.625 V, where the worst is -28.6 dB
(the ss process). The design
notes (Corners) say how the spread was brought down from 9.6 dB and how NB's network and rbal's
fixed branch place the balances.

The same benches at the crossings of the ranges (slow and cold, fast and hot at 2.375 V, fast
passives with slow HBTs and the reverse) are in `doc/records/crossings.txt`, from `make crossings`,
made on the circuit before the unary array and not rerun on it.
The crossings are not corners of the specification, so they stay out of the sign-off run, and the
record gives their figures without a verdict. Slow passives with fast HBTs at 27 °C
(rc_slow_hbt_fast) misses the S31 limit there: -24.6 dB at 24.125 GHz and -24.1 dB across the
band, because its balance falls between codes 4 and 5 under S21·S32 of +13.5 dB. It is listed in
`signoff/pending`. Fast passives with slow HBTs (rc_fast_hbt_slow) keeps S32 at 4.68 dB and the
echo gain at 4.05 dB. Every other figure of the record is within the specification's limits.

## Layout

![The core as drawn](doc/core_layout.png)

The core is one Magic cell, drawn by `layout/core.tcl` from the kit's PCells (npn13G2, rppd and
nmosHV, made in KLayout by `layout/devices.py` and read in read-only). Q1 is on the antenna axis at
the bottom. Above it, on one grid of eight columns, are the Q2/Q3 row, the Q4/Q5 pair (ten rows)
and the Q6/Q7 cascodes (five rows). Each column holds one side's devices, in the order
B A A B | A B B A (A on NA's side), so each pair is mirrored about the axis and its two halves share
one centroid. A column's collector line climbs from the pair straight to its cascode's emitters.
The two buses of a pair swap tracks at the axis, so NA's bus is the mirror image of NB's. rbal is on
NB's side, and a copy of its metal and vias, without devices, on NA's side. The copy's pieces are
tied to no net, so they float in the extraction and load nothing (8 fF to ground in all, 0.01 fF to
na): they keep the metal pattern about the axis alike, not rb's load. rbal's devices and wiring load
rb, which has no counterpart on the antenna side, and NB's own L-network (635 pH and a 15.7 µm MIM
against NA's 680 pH and 12.5 µm) takes that load in. rbal's ten units sit in two rows of five, the
upper row drawn upside down on the lower row's rb bus, which keeps rb's wiring at 6.2 fF. Every port is labelled on metal in the top cell;
the buses carry NA's net at the left end and NB's at the right.

rbal's sizes and resistor types sit in one table at the top of the script, copied from
`xschem/rbal.sch`, so a change of size must be made in both.

From `signoff run signoff/aqc24_core.toml` (its own configuration, kind analog, with the five corners
of the sign-off; the bias leaf comes in as a model file, as the blocks above the core come in
through the bench's decks):

| Check or figure | Result |
|---|---|
| DRC (kit deck), LVS | pass |
| Q5 instance left out (planted fault) | caught by LVS |
| Area | 19 841 µm² |
| Wiring capacitance (sum of the extracted core's wiring capacitors) | 579 fF |
| S31 at 24.125 GHz on the extracted core (row s31_core), limit ≤ -25 dB | the same bench and core as the sign-off's S31 row, whose figures are in the results above |

The extracted wiring is far above the estimates that the block files carried while the core was a
schematic (b4/b5 63 fF, e4/e5 59 fF, x4/x5 82 fF, c6/c7 36 fF against 3 to 5 fF), so the estimates
are gone and the combiner's feed coils, the balun and NB's L-network are tuned against the
extracted core (design notes, Corners).

## Using it

`make` builds everything that the simulations read: the leaf netlists from xschem, the core's
netlist, the Python environment in `build/venv`, the core's layout in `build/layout/core.gds` and the
compiled model in `build/model/aqc24.osdi`. It needs `PDK_ROOT` set to the folder that holds
`ihp-sg13g2`. Every target below builds what it needs first, so a fresh clone can start with any of
them.

- `make test` runs the product code's tests (pytest), which need ngspice and OpenVAF but not the kit.
- `make sim` runs the whole circuit at the typical corner, the 20 mismatch samples of S31 included,
  and prints each row once.
- `make check` runs the tests, then `signoff run signoff/aqc24.toml`, `make tables` and
  `signoff run signoff/aqc24_core.toml`.
- `make tables` rewrites the generated tables of this file and of the datasheet from the last
  `signoff run signoff/aqc24.toml` and the model's records, and fails without writing if a row, a
  corner or a figure is missing.

The simulation targets run signoff on two cores. Set `JOBS` to use more (`make sim JOBS=8`).
`make layout-png` plots the core into `doc/core_layout.png`.

`make records` writes the records that no row judges into `doc/records/`, each headed by the
command that made it: rbal's admittance at each code and corner with the drift of each frozen code
from -20 to 85 °C, the combiner alone at the TX tone's node swing, the balun's CMRR, the noise and
DC benches at every corner with each HBT's Vce and rbal's share of the output noise, S31 half a step
from each corner's code, the bias loops, the table of the last `signoff run` (run `make check`
first) and that run's every mismatch sample and held point (`mismatch_configuration.csv`). `make model-records` writes the records on the model (load-pull over a 2:1 VSWR circle,
two-tone linearity, and the split of the residual S31 under mismatch), and `make plots` then draws
the datasheet's curves into `doc/`.

A few more records, also outside CI, go into `doc/records/`, each file named after its target:

| Target | Record |
|---|---|
| `make crossings` | the benches at the crossings of the ranges (`benches/crossings.toml`) |
| `make coil-spread` | S31 at tt and at both fast corners over 20 mismatch samples, with a one-sigma spread of every coil's L of 0.5 and 1 % |
| `make tx-overdrive` | the tone bench from -6 to 0 dBm of TX at fast_hot and fast_cold, with every HBT's peak Vce |
| `make iref-sweep` | S31, S32, antenna power, echo gain and V(iref) for IREF from 80 to 140 µA at slow_hot and slow_cold |
| `make mismatch-seed` | S31 and the other sparam figures over 20 mismatch samples at every corner on seed 5150, beside the configuration's seeds |
| `make bias-draws` | the trim search's operating points under 100 mismatch draws at each slow corner, with seeds of our own (`benches/bias_draws.toml`) |

The command benches (sparam, noise, tone, sweep and the model's) take two parameters from
`signoff sim ... --at`: the reference current `iref_dc` (default 100u) and the one-sigma spread of
every coil's L, `coil_spread` (default 0). Each coil is drawn apart, from the run's seed, so a run
repeats. The tone bench also takes the TX level, `tx_dbm` (default -6). The decks (dcop, loop and
the others) keep the defaults whatever `--at` says.

### When the verdict is not PASS

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every check that failed is a known miss listed in `signoff/pending`, one line each with
its reason. `SIGNOFF FAIL` means that at least one failure is not listed, and `make check` stops
there, so the tables are not rewritten. In both cases the run's folder, `build/signoff/aqc24/` (or
`build/signoff/aqc24_core/`), says what happened:

| File | Contents |
|---|---|
| `report.json` | the verdict, the figures, and every check with its items |
| `spec/table.md` | every row with its limit, worst value, where it occurred and its status |
| `spec/values.csv` | each row's value at every corner and sample |
| each tool's script, command line and log | extraction, DRC and LVS, and each bench's deck and log under `spec/` |

A failed row names its worst corner, so `signoff sim signoff/aqc24.toml BENCH --corner CORNER`
reruns that bench alone while the cause is found. A row on the pending list is still run and
printed, so its figure in `spec/table.md` is the current one.

## Tools

The build needs ngspice 45, xschem, Magic 8.3, KLayout 0.30, Netgen, OpenVAF, the IHP SG13G2 kit
under `PDK_ROOT`, Python 3 with the packages in `requirements.txt` (installed into `build/venv` by make),
and **signoff**, the project's sign-off command, which runs the benches at every corner, extracts
the drawn core and checks its DRC and LVS, and holds each figure to the specification's limits.
The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | divider, combiner, lnet, top level, coil and balun models |
| `layout/` | the core's Magic script, its kit PCells (KLayout) and the plot script |
| `models/` | the Verilog-A model of the three ports |
| `benches/` | ngspice decks, the fixture that puts the IP on its ports, the cells and benches that both configurations include, and the crossings configuration |
| `aqc24/` | product code: S-parameters, µ, noise figure, tone power, trim search, block admittances and the model's parameters, command benches and records |
| `tests/` | pytest cases (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | sign-off configurations (the whole IP, the drawn core), the locked limits, the pending list |
| `doc/` | datasheet and its plot script, design review, design notes, records |
