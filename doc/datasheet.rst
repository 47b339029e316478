aqc24 datasheet
===============

aqc24 is an active quasi-circulator for a single-antenna 24 GHz radar, on IHP SG13G2 with npn13G2
HBTs. It lets a transmitter and a receiver share one antenna. A class-AB in-phase divider puts the
TX tone on the antenna node NA and on a dummy-antenna node NB, which ends in a trimmed balance
resistor (rbal). The receive combiner takes NA against NB, so it sees the tone as common mode and
rejects it, while the echo that arrives at NA alone is amplified to RX. The band is 24.0 to
24.25 GHz, the supply 2.5 V ±5 % and the temperature range -20 to 85 °C.

Block diagram
-------------

::

    TX ──► divider ──────┬── NA ── L-network ── ANT (50 Ω antenna)
           Q1 (CE, Re)   │
           Q2, Q3 (cascodes, Lr, Cr)
                         ├── NB ── L-network ── rb ── rbal, 40 to 60 Ω (trim2..0)
                         │
                         └── NA, NB ──► combiner ──► balun ──► RX
                                        Q4, Q5 pair, Le, Lc tail, Q6, Q7 cascodes
    IREF ──► bias ──► replicas of Q1 and of one pair side, cascode bases

The divider's Q1 idles near 4.7 mA and conducts for about 240° of each cycle of the TX tone. Its
current splits equally into the two cascodes, so NA and NB carry the tone in phase. The combiner is
a differential cascode with a tail coil that only the common mode sees, its cascodes' base fed
through a stopper that keeps the base passive, and a balun gives the
single-ended RX output. Every coil and the balun are lumped models with Q = 12 at 24.125 GHz. The
drawn core holds the HBTs of the divider and the combiner and the rbal array.

Pins
----

========== ======================================================================================
Pin        Use and levels
========== ======================================================================================
tx         TX input, 50 Ω, AC coupled (2 kΩ to ground at DC). -6 dBm is the rated tone
ant        antenna, 50 Ω, AC coupled (2 kΩ to ground at DC)
rx         RX output, 50 Ω, from the balun secondary, which ties it to ground at DC
vcc        supply, 2.375 to 2.625 V, 12.9 to 18.0 mA over the corners (15.1 mA at typical)
gnd        ground
iref       100 µA into the pin from the host. The pin sits at 1.42 to 1.69 V over the corners
           (1.57 V at typical), so the source must comply up to 1.7 V, which leaves it 0.69 V
           at 2.375 V when it runs from vcc
trim0..2   static trim code of rbal, trim2 the MSB. Each pin is 0 V or vcc (a switch gate behind
           20 kΩ, no DC current). The code must not change while the part is in use
========== ======================================================================================

The supply current and the IREF pin's voltage come from the dcop bench at every corner and at
2.625 V (``doc/records/noise_and_vce.txt``, extracted core with the bias block's schematic).

Characteristics
---------------

Each figure comes from ``signoff run signoff/aqc24.toml`` on the commit named in
``doc/records/signoff_run.md``, on the extracted core with the bias block from its schematic, at the
part's own trim code (chosen at 27 °C and 2.5 V, then held). Typical is tt, 2.5 V, 27 °C. The worst
corner is the worst of the specification's five (tt, and ss and ff at -20 and 85 °C with their
supplies). Model figures come from the model bench in the same run.

.. begin generated characteristics

=========================================== ============= =============== ==========================
Figure                                      Limit         Typical         Worst corner
=========================================== ============= =============== ==========================
S31 at 24.125 GHz                           ≤ -25 dB      -30.0 dB        -27.8 dB (slow_cold)
S31 across the band                         ≤ -25 dB      -29.9 dB        -27.3 dB (slow_cold)
S31, worst of 20 mismatch samples           ≤ -20 dB      -24.8 dB        -21.1 dB (fast_cold)
S32 across the band                         ≥ 3 dB        6.9 dB          5.6 dB (slow_hot)
S32, least of 20 mismatch samples           ≥ 3 dB        5.8 dB          4.3 dB (slow_hot)
S22 across the band                         ≤ -8 dB       -14.2 dB        -13.1 dB (slow_cold)
µ, 10 MHz to 60 GHz                         ≥ 1           1.051           1.046 (slow_hot)
NF across the band (estimate from .noise)   ≤ 11 dB       6.3 dB          7.6 dB (slow_hot)
Antenna power from a -6 dBm TX tone         ≥ -7 dBm      -5.1 dBm        -6.5 dBm (slow_cold)
TX tone at RX, below the TX power           ≥ 22 dB       33.5 dB         31.6 dB (slow_cold)
Echo gain, -40 dBm under the TX tone        ≥ 3 dB        6.7 dB          5.6 dB (slow_hot)
Echo gain, least of 20 mismatch samples     ≥ 3 dB        (slow_hot only) 4.3 dB (slow_hot)
DC power                                    ≤ 70 mW       37.8 mW         (typical only)
Largest DC HBT Vce at 2.625 V               ≤ 1.6 V       1.37 V          1.40 V (fast_hot)
Supply current overshoot, +10 % IREF step   ≤ 10 %        0.00 %          0.09 % (slow_cold)
Model S31 against the transistors           ≤ 3 dB        0.001 dB        0.001 dB (fast_cold)
=========================================== ============= =============== ==========================

.. end generated characteristics

The stretch targets are printed only: NF ≤ 9 dB holds at every corner, and S31 ≤ -35 dB at typical
does not (-30.0 dB).

The divider's cascode-base node (vbc) is not yet stable against its bypass's wiring: with 50 pH or
more in series with Cb its real part goes negative (-212 Ω at typical with 100 pH, -305 Ω at
slow_hot), and the bases of Q2 and Q3 alone show -239 to -258 Ω near 13 GHz. The combiner's
cascode-base node is held passive by its stopper at every corner. Both are rows of the project's
own, and the vbc rows stand unmet in ``signoff/pending``. With an ideal bypass vbc is only just
passive (+0.003 Ω least), so no wiring inductance of Cb is shown to be safe yet.

The crossings of the ranges are not corners of the specification and are recorded apart, without a
verdict (``make crossings``, ``doc/records/crossings.txt``). Slow passives with fast HBTs at
27 °C (rc_slow_hbt_fast) misses the S31 limit there (-24.7 dB at 24.125 GHz, -24.1 dB across the
band), because its balance falls between two codes. Fast passives with slow HBTs keeps S32 at
4.76 dB and the echo gain at 4.59 dB.

Trim procedure
--------------

rbal is a fixed rppd resistor with three switched rhigh branches in parallel, so the codes step its
conductance in equal steps of 1.10 mS (59.5 Ω at code 0, 40.5 Ω at code 7 at typical). The code
that balances NB against the antenna moves with process, because rppd and rhigh spread ±10 % and
±25 %, and the HBTs' areas move the node impedances. The code is therefore found once per part, at
27 °C and 2.5 V, with the antenna fitted.

1. Power the part with IREF at 100 µA and let the bias settle (a few microseconds).
2. Apply a TX tone at 24.125 GHz, at or below -6 dBm.
3. For each code 0 to 7, measure the tone's power at RX.
4. Keep the code of least RX power. The code is a static setting from then on.

In simulation the corners choose codes 1 (fast), 2 (typical) and 4 (slow). A part whose balance
falls half a step from its code is the hardest case, because one step moves S31 by about
S21·S32 - 30 dB: half a step from its code a fast part reaches -22 to -23 dB, a typical part about
-26 dB (``doc/records/alignment.txt``). Mismatch is taken out the same way, and the worst of 20
samples, each at its own code, is -21.1 dB.

Holding the code over temperature and supply costs little, because rbal's switched branches are
rhigh against the switches' own slope. A frozen code moves 0.12 code or less from -20 to 85 °C at
the codes the corners choose (``doc/records/rbal_admittance.txt``). The S31 figures above at -20 and
85 °C are with the 27 °C code held.

The balance holds only for an antenna near 50 Ω. rbal is a resistor, so the code can absorb an
antenna resistance within its 40 to 60 Ω span but no reactance. On a 2:1 VSWR antenna the TX tone
is reflected into the echo path, and S31 rises to between -4 and +3 dB round the circle (see the
load-pull record below). The antenna's match sets the isolation that the system gets.

Operating range
---------------

======================== ===============================================================
Supply                   2.375 to 2.625 V
Temperature              -20 to 85 °C
IREF                     100 µA rated; every row swept holds from 90 to 120 µA (below), and a
                         10 % step settles with 0.1 % overshoot of the supply
TX power                 -6 dBm rated, which is also the absolute maximum (below); the model's
                         input 1 dB compression is about -10 dBm
Band                     24.0 to 24.25 GHz
======================== ===============================================================

The divider is class AB, so its gain is already compressed at the rated tone: S21 is +3.7 dB at
small signal and the antenna gets -5.1 dBm from -6 dBm at typical. Every HBT keeps its peak Vce under
the tone below the model's 1.6 V (1.58 V at worst, fast_cold), and its DC Vce at 0.58 V or more.

**IREF window.** ``make iref-sweep`` (``doc/records/iref_sweep.txt``) runs the sparam and tone benches
at slow_hot and slow_cold, where S32, the echo gain, the antenna power and S31 are least, with IREF
from 80 to 140 µA. Below about 88 µA the antenna power falls under -7 dBm (-7.42 dBm at 80 µA,
slow_hot), and above about 128 µA S31 across the band at slow_cold passes -25 dB (-24.98 dB at
130 µA), because more gain widens the half step. S32 (4.2 dB least) and the echo gain (4.2 dB least)
hold over the whole sweep. The host should hold IREF within 90 to 120 µA. The pin sits at 1.44 to
1.72 V over that sweep, and at 1.42 V (fast_hot) to 1.69 V (slow_cold) at 100 µA, so the source
must comply up to 1.72 V. The fast corners were not swept.

**Absolute-maximum TX level.** ``make tx-overdrive`` (``doc/records/tx_overdrive.txt``) runs the tone
bench at fast_hot and fast_cold, where the swing is largest, from -6 to 0 dBm. Q1's peak Vce reaches
the model's 1.6 V at about -5.6 dBm at fast_cold (1.576 V at -6 dBm, 1.619 V at -5 dBm) and at about
-4.5 dBm at fast_hot, so the absolute-maximum TX level in 1 dB steps is the rated -6 dBm, with 0.4 dB
to spare. The divider's drive was raised to win back the tone that the combiner's stopper took, and
that drive is what Q1's swing now spends. At 0 dBm and fast_cold the supply current had not settled
within the bench's 10 ns, and that point has no figures.

Behavioural model
-----------------

``models/aqc24.va`` is one Verilog-A module (``aqc24_model``, ports tx, ant and rx) that OpenVAF
compiles (``make model`` writes ``build/model/aqc24.osdi``). It is built on the two nodes NA and NB:

- The divider is TX's input admittance, two complex transconductances into NA and NB behind one
  tanh (Q1 limits before the split), the 2×2 output admittance of the cascodes, and their reverse
  transfer to TX.
- The combiner is a 2×2 input admittance on NA and NB, a differential transfer to RX behind a tanh,
  a common-mode transfer to RX, its output admittance and its reverse transfer.
- Each L-network is its series MIM with its loss, its shunt coil with its loss and the node's
  capacitance, and its outer pin's capacitance. rbal (with its bleed) is a conductance and a
  capacitance set by the code.
- White noise enters at the divider's input (correlated on both nodes, as Q1's noise is), at each
  cascode, at the combiner's differential input, and as thermal noise of every conductance.

Complex gains at 24.125 GHz are a real part plus a ``ddt()`` part. Inductive node admittances and the
reverse transfers act on the node's integral instead (exact at 24.125 GHz), so that the model is
stable in a transient. Transients of the model must use gear integration, because the trapezoidal
rule rings on the ``ddt()`` terms.

The model bench (``signoff sim signoff/aqc24.toml model --corner NAME``) makes every parameter from
runs of the transistors at that corner: each block's pins are cut apart by 0 V sources and driven
in turn, a current is injected into each of the six nodes for the whole circuit's admittance, rbal's
node is driven at every code, the TX tone and a strong echo set the two tanh limits, and a noise run
gives each block's share of the output noise. It writes the fitted parameters to
``model_parameters.json`` in its run folder.

.. begin generated model

=================== ============ ============= ============ ============= ============ ===========
Corner              S31 model    S31 trans.    S21 model    S32 model     NF model     NF trans.
=================== ============ ============= ============ ============= ============ ===========
tt                  -28.75 dB    -28.75 dB     3.11 dB      6.49 dB       6.61 dB      6.59 dB
slow_hot            -30.76 dB    -30.76 dB     1.43 dB      5.15 dB       7.91 dB      7.89 dB
slow_cold           -27.91 dB    -27.91 dB     1.88 dB      6.03 dB       6.42 dB      6.40 dB
fast_hot            -31.49 dB    -31.49 dB     4.19 dB      6.63 dB       7.09 dB      7.07 dB
fast_cold           -38.92 dB    -38.92 dB     4.54 dB      7.39 dB       5.74 dB      5.71 dB
rc_fast_hbt_slow    -33.97 dB    -33.97 dB     2.17 dB      4.06 dB       7.40 dB      7.38 dB
=================== ============ ============= ============ ============= ============ ===========

(Model and transistors at 24.125 GHz, at each corner's code, ``signoff sim signoff/aqc24.toml model
--corner`` with the six corners. S21 and S32 agree within 0.001 dB.)

.. end generated model

Records on the model
--------------------

Each record is a make target outside CI, written to ``doc/records/`` with the command that made it.

**Load-pull** (``make model-records``, ``model_loadpull.txt``). S31 of the model at each corner's code
with the antenna on a 2:1 VSWR circle, 24 angles, and one angle (the worst) run on the transistors:

.. begin generated loadpull

================== =============== =============== ===============================
Corner             S31 at 50 Ω     Circle          Worst angle, model / transistors
================== =============== =============== ===============================
tt                 -28.8 dB        -0.1 to +0.2 dB 330°, +0.18 / +0.17 dB
slow_hot           -30.8 dB        -3.5 to -2.4 dB 165°, -2.44 / -2.44 dB
slow_cold          -27.9 dB        -2.2 to -1.1 dB 180°, -1.13 / -1.13 dB
fast_hot           -31.5 dB        +0.9 to +1.6 dB 120°, +1.64 / +1.64 dB
fast_cold          -38.9 dB        +2.2 to +2.6 dB 135°, +2.61 / +2.61 dB
rc_fast_hbt_slow   -34.0 dB        -3.9 to -2.7 dB 105°, -2.71 / -2.71 dB
================== =============== =============== ===============================

.. end generated loadpull

The reflected tone arrives at NA alone and is amplified like an echo, so S31 on the circle is close
to S21·Γ·S32, which is -9.5 dB below S21·S32 (+6.6 to +11.9 dB over the corners).

**Linearity** (``make model-records``, ``model_two_tone.txt``). From transients of the model at each
corner's code: the TX tone swept from -24 to +4 dBm for the antenna power's 1 dB compression, and two
tones 10 MHz apart about 24.125 GHz (-30 dBm each at TX, -40 dBm each at the antenna with TX idle)
for the third-order intercepts. One point, the TX tone at the model's input compression point, is
run on the transistors:

.. begin generated linearity

================== ============ ============ ============ ============ ================================
Corner             TX input     Antenna      TX to ANT    RX path      Check at the TX input P1dB:
                   P1dB         P1dB         IIP3         IIP3         antenna, model / transistors
================== ============ ============ ============ ============ ================================
tt                 -9.9 dBm     -7.9 dBm     -0.8 dBm     +1.6 dBm     -7.86 / -8.00 dBm
slow_hot           -8.6 dBm     -8.3 dBm     +0.3 dBm     +1.2 dBm     -8.24 / -8.28 dBm
slow_cold          -10.0 dBm    -9.3 dBm     -1.2 dBm     -0.5 dBm     -9.25 / -9.43 dBm
fast_hot           -9.2 dBm     -6.1 dBm     -0.3 dBm     +4.9 dBm     -6.06 / -6.21 dBm
fast_cold          -10.5 dBm    -7.0 dBm     -1.7 dBm     +2.4 dBm     -7.04 / -7.45 dBm
rc_fast_hbt_slow   -9.8 dBm     -8.7 dBm     -0.9 dBm     +0.5 dBm     -8.73 / -8.87 dBm
================== ============ ============ ============ ============ ================================

.. end generated linearity

The divider's tanh is fitted to the transistors at the -6 dBm tone, where the branch gains are 1.7 to
2.6 dB below their small-signal values, so the rated tone sits past the 1 dB compression point. The
combiner's tanh is fitted at a -15 dBm echo, where it compresses by 0.1 to 0.3 dB, so its intercept
is the less certain of the two. The model's compression is odd-order only and it has no harmonics,
so it gives no figure for the tone's second and third harmonics at the antenna.

**Residual split** (``make model-records``, ``model_residual.txt``). S31 of the model at typical over
20 seeded mismatch samples, each at its own best code, with one source of spread at a time. The
bench takes the sample's header and turns every other library's mismatch off, so each case draws
its devices afresh: the cases are separate samples of each spread, not one sample taken apart. The
coil spread is 2 % (one sigma) of L on each L-network's coil, drawn from the sample's seed; the
matched coils inside the divider and the combiner are part of the block runs and are not spread.

.. begin generated residual

========================================================= ========== ========== ========
Spread                                                    Worst      Best       Sigma
========================================================= ========== ========== ========
none (the code step alone)                                -28.8 dB   -28.8 dB   0
HBT mismatch alone                                        -20.3 dB   -31.0 dB   2.8 dB
rbal against the antenna (rbal's resistors and switches)  -28.5 dB   -33.0 dB   1.3 dB
coils alone, 2 %                                          -19.5 dB   -30.6 dB   3.0 dB
every library's mismatch (the specification's row)        -24.2 dB   -33.4 dB   2.7 dB
every library's mismatch and the coils                    -19.6 dB   -33.2 dB   3.4 dB
========================================================= ========== ========== ========

.. end generated residual

With every library's mismatch the model gives the transistors' own S31 in every sample (-24.2 dB
worst for both). A 2 % spread of the L-network coils costs as much as the HBTs' area mismatch,
because each coil tunes its node against the node's capacitance. With both, the worst of 20 falls
just past -20 dB, so the L-network coils must match to better than 2 % for the mismatch row to keep
its margin.

Curves
------

Each plot names the run that made it. ``make plots`` runs the sweep bench at the five corners and
draws these from it and from the load-pull record.

.. image:: sparams_tt.png

.. image:: sparams_corners.png

.. image:: s31_code.png

.. image:: nf.png

.. image:: loadpull.png

Layout
------

.. image:: core_layout.png

The core is one Magic cell of 17 691 µm² (``make layout``), with the pairs mirrored about the
antenna axis through Q1 and each pair's instances interleaved about a common centroid. rbal is on
NB's side. On NA's side a copy of its metal, without devices and tied to no net, keeps the metal
pattern alike; it loads nothing, and NB's own L-network takes in rbal's load on rb. It passes the
kit's DRC and LVS
(``signoff run signoff/aqc24_core.toml``). The coils, the balun, the MIMs and the bias block are
outside the drawn core.
