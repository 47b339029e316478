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
                         ├── NB ── L-network ── rb ── rbal, 41 to 61 Ω (gate1..7)
                         │
                         └── NA, NB ──► combiner ──► balun ──► RX
                                        Q4, Q5 pair, Le, Lc tail, Q6, Q7 cascodes
    IREF ──► bias ──► replicas of Q1 and of one pair side, cascode bases
    trim2..0 ──► bias ──► switch gate level, thermometer gates gate1..7

The divider's Q1 idles near 4.7 mA and conducts for about 240° of each cycle of the TX tone. Its
current splits equally into the two cascodes, so NA and NB carry the tone in phase. The combiner is
a differential cascode with a tail coil that only the common mode sees, and a balun gives the
single-ended RX output. Each pair of cascodes (Q2/Q3 and Q6/Q7) shares one base track, grounded for
the tone by a MIM inside the core and fed from its outer bypass through a 50 Ω stopper, which keeps
the bases passive whatever wiring the bypass has. Every coil and the balun are lumped models with Q = 12 at 24.125 GHz. The
drawn core holds the HBTs of the divider and the combiner and the rbal array.

Pins
----

========== ======================================================================================
Pin        Use and levels
========== ======================================================================================
tx         TX input, 50 Ω, AC coupled (2 kΩ to ground at DC). -6 dBm is the rated tone
ant        antenna, 50 Ω, AC coupled (2 kΩ to ground at DC)
rx         RX output, 50 Ω, from the balun secondary, which ties it to ground at DC
vcc        supply, 2.375 to 2.625 V, 14.5 to 20.3 mA over the corners (17.1 mA at typical)
gnd        ground
iref       100 µA into the pin from the host. The pin sits at 1.37 to 1.65 V over the corners
           (1.53 V at typical), so the source must comply up to 1.65 V, which leaves it 0.72 V
           at 2.375 V when it runs from vcc
trim0..2   static trim code of rbal, trim2 the MSB. Each pin is 0 V or vcc (CMOS gate inputs of
           the bias block's decoder, no DC current). The code must not change while the part is
           in use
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

Written by ``make tables`` (doc/tables.py) from the values of ``signoff run signoff/aqc24.toml`` on commit d660409. Every figure is from the extracted core, with the bias block from its schematic.

============================================================================================================== ======== =============== =====================================
Figure                                                                                                         Limit    Typical         Worst corner
============================================================================================================== ======== =============== =====================================
S31 at 24.125 GHz, own code                                                                                    ≤ -25 dB -32.0 dB        -28.9 dB (slow_cold)
S31 across 24.0 to 24.25 GHz                                                                                   ≤ -25 dB -30.7 dB        -27.8 dB (fast_cold)
S31, worst of 20 mismatch samples, each at its own code (unmet)                                                ≤ -20 dB -20.1 dB        -19.1 dB (slow_cold)
S31 with the code held at -20 and 85 °C, each at 2.375 and 2.625 V (own row)                                   ≤ -25 dB -29.8 dB        -28.6 dB (slow_hot)
S32, least across the band                                                                                     ≥ 3 dB   6.9 dB          5.6 dB (slow_hot)
S32, least of 20 mismatch samples (own row)                                                                    ≥ 3 dB   6.5 dB          5.2 dB (slow_hot)
S22, worst across the band                                                                                     ≤ -8 dB  -25.9 dB        -24.1 dB (fast_cold)
µ, every pair, third port on 50 Ω, 10 MHz to 60 GHz                                                            ≥ 1      1.051           1.046 (slow_hot)
NF, worst across the band (an estimate from .noise)                                                            ≤ 11 dB  6.3 dB          7.6 dB (slow_hot)
Antenna power from a -6 dBm TX tone                                                                            ≥ -7 dBm -4.9 dBm        -6.5 dBm (slow_cold)
TX tone at RX, below the available TX power                                                                    ≥ 22 dB  35.4 dB         32.2 dB (slow_cold)
Echo gain, -40 dBm echo under the TX tone                                                                      ≥ 3 dB   6.3 dB          5.3 dB (slow_hot)
Echo gain, least of 20 mismatch samples (own row)                                                              ≥ 3 dB   (slow_hot only) 4.9 dB (slow_hot)
DC power                                                                                                       ≤ 70 mW  42.7 mW         (typical only)
Largest DC HBT Vce at 2.625 V                                                                                  ≤ 1.6 V  1.37 V          1.43 V (fast_hot)
Supply current overshoot, +10 % IREF step                                                                      ≤ 10 %   0.00 %          0.00 % (slow_hot)
Switch Ron at the held gate level against rppd, -20 to 85 °C, 2.375 and 2.625 V, highest and lowest (own rows) ≤ 4 %    0.58 %, -0.71 % 0.81 % (fast_hot), -1.20 % (slow_hot)
Model S31 against the transistors at the chosen code                                                           ≤ 3 dB   0.003 dB        0.003 dB (tt)
============================================================================================================== ======== =============== =====================================

.. end generated characteristics

The stretch targets are printed only: NF ≤ 9 dB holds at every corner, and S31 ≤ -35 dB at typical
does not (-29.3 dB).

Both cascode-base nodes are held passive from 10 MHz to 200 GHz at every corner with 0, 50 and
100 pH in series with their outer bypass, and with each base track at its estimated 20 pH and at
twice it. A short current kick into a track rings down within about 10 ps at the estimate and 26 ps
at twice it (``make base-kick``, ``doc/records/base_kick.txt``).

The crossings of the ranges are not corners of the specification and are recorded apart, without a
verdict (``make crossings``, ``doc/records/crossings.txt``). Slow passives with fast HBTs at
27 °C (rc_slow_hbt_fast) misses the S31 limit there (-24.6 dB at 24.125 GHz, -24.1 dB across the
band), because its balance falls between two codes. Fast passives with slow HBTs keeps S32 at
4.68 dB and the echo gain at 4.05 dB.

Trim procedure
--------------

rbal is a fixed rppd resistor beside ten identical units, each an rppd over a switch. Code c turns
on gate1 to gate c, and gate1 to gate4 switch one unit each while gate5 to gate7 switch two, so
codes 0 to 4 step rbal's conductance by 0.77 mS and codes 4 to 7 by 1.54 mS at typical (61.1 Ω at
code 0, 41.5 Ω at code 7). The fine steps sit where the fast and typical parts balance, since they
carry the most gain. The code that balances NB against the antenna moves with process, because rppd
spreads ±10 % and the HBTs' areas move the node impedances. The code is therefore found once per
part, at 27 °C and 2.5 V, with the antenna fitted.

1. Power the part with IREF at 100 µA and let the bias settle (a few microseconds).
2. Apply a TX tone at 24.125 GHz, at or below -6 dBm.
3. For each code 0 to 7, measure the tone's power at RX.
4. Keep the code of least RX power. The code is a static setting from then on.

In simulation the corners choose codes 2 (fast), 4 (typical) and 5 (slow). A part whose balance
falls half a step from its code is the hardest case, because one step moves S31 in proportion to
S21·S32 and to the step's size: half a step from its code a fast part reaches -25.3 to -26.8 dB and
a typical part -28.8 dB (figure s31_half_step_db in ``doc/records/alignment.txt``). Mismatch
samples are trimmed the same way, but part of their residual lies across the code line, where no
code reaches it, and the worst of 20 samples misses the specification's -20 dB (see Known limits).

The switches' gates sit at a level that the bias block holds, so that each switch's Ron keeps a
fixed ratio to rppd over temperature and supply. A frozen code moves 0.11 step or less from -20 to
85 °C up to code 6, and 0.14 step at code 7 (``doc/records/rbal_admittance.txt``).
The S31 figures above at -20 and 85 °C are with the 27 °C code held, and the row s31_held holds
each process's code at -20 and 85 °C at both supplies.

The balance holds only for an antenna near 50 Ω. rbal is a resistor, so the code can absorb an
antenna resistance within its 41 to 61 Ω span but no reactance. On a 2:1 VSWR antenna the TX tone
is reflected into the echo path, and S31 rises to between -2.4 and +3.9 dB round the circle (see the
load-pull record below). The antenna's match sets the isolation that the system gets.

Operating range
---------------

======================== ===============================================================
Supply                   2.375 to 2.625 V
Temperature              -20 to 85 °C
IREF                     100 µA rated. At the slow corners every row swept holds from
                         91 to 132 µA (below). At fast_cold, S31 across the band fails
                         -25 dB at 125 µA. A 10 % step settles with 0.001 % or less
                         overshoot of the supply
TX power                 -6 dBm rated, -5 dBm absolute maximum (below); the model's input
                         1 dB compression is about -10 dBm
Band                     24.0 to 24.25 GHz
======================== ===============================================================

The divider is class AB, so its gain is already compressed at the rated tone: S21 is +3.7 dB at
small signal and the antenna gets -4.9 dBm from -6 dBm at typical. Every HBT keeps its peak Vce under
the tone below the model's 1.6 V (1.53 V at worst, fast_hot), and its DC Vce at 0.56 V or more.

**IREF window.** ``make iref-sweep`` (``doc/records/iref_sweep.txt``) runs the sparam and tone benches
at slow_hot and slow_cold, where S32, the echo gain, the antenna power and S31 are least, with IREF
from 80 to 140 µA. Below about 91 µA the antenna power falls under -7 dBm (-7.02 dBm at 90 µA and
-7.69 dBm at 80 µA, slow_hot), and above about 132 µA S31 across the band at slow_cold passes
-25 dB (-25.11 dB at 130 µA, -24.44 dB at 140 µA), because more gain widens the residual. S32
(4.1 dB least) and the echo gain (3.8 dB least) hold over the whole sweep. The floor is therefore
about 1 µA above the 90 µA that was aimed for (listed in ``signoff/pending``). The fast corners were
not swept, so the window's upper end is not established there, and at fast_cold S31 across the band
fails -25 dB at 125 µA. The host should hold IREF at 100 µA. The pin sits at 1.39 to 1.68 V over
the sweep, and at 1.37 V (fast_hot) to 1.65 V (slow_cold) at 100 µA, so the source must comply up
to 1.68 V.

**Absolute-maximum TX level.** ``make tx-overdrive`` (``doc/records/tx_overdrive.txt``) runs the tone
bench at fast_hot and fast_cold, where the swing is largest, from -6 to 0 dBm. Every HBT's peak Vce
stays at the model's 1.6 V or below up to -5 dBm at fast_cold (1.566 V, Q1) and up to -4 dBm at
fast_hot (1.572 V). Q1 passes it between -5 and -4 dBm at fast_cold (1.616 V at -4 dBm), so the
absolute-maximum TX level is -5 dBm, 1 dB above the rated tone. A level of -3 dBm is not reached:
there Q1 and Q2 together would need 3.27 V of peak Vce at fast_cold, so the fast corners' drive
must come down first (listed in ``signoff/pending``).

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
block runs of the transistors at that corner. Each instance of the top level (the extracted core,
the bias block, the divider's passives, the combiner's passives with the balun, both L-networks, the
bleeds and the supply decoupling) is cut at every pin that joins it to another instance or to a
port, each cut is driven in turn behind a 0 V source, and each block is solved as an N-port from its
own pins' voltages and currents. A current into each MIM plate's net (vbcmim, vbcascmim) moves the
two pins that reach the rest only through a track coil. The blocks, with the fixture's supply, IREF
and trim feeds as one-ports, are assembled by nodal analysis onto TX, NA, NB, RX, ANT and rb, and
each entry there goes to the block of the model that the pin carrying it belongs to. rbal's pin of
the core is driven at every code. The two tanh limits come from the divider's and the combiner's own
pin currents at the TX tone and at a strong echo, and the noise sources from each block's own noise,
read with every joining net held at AC ground and carried to RX through the assembled network. The
transistors' S-parameters, from the same deck, are only compared with the model. The bench writes
the parameters to ``model_parameters.json`` in its run folder.

At 24.125 GHz the assembly is exact, so the agreement below checks that every block's pins are cut
and read with the right signs at each corner.

.. begin generated model

Written by ``make tables`` (doc/tables.py) from the model bench's figures in ``signoff run signoff/aqc24.toml`` on commit d660409, at 24.125 GHz and each corner's code. The transistors' columns are the extracted core with the bias block from its schematic.

========= ========= ========== ========= ========== ========= ========== ======== =========
Corner    S31 model S31 trans. S21 model S21 trans. S32 model S32 trans. NF model NF trans.
========= ========= ========== ========= ========== ========= ========== ======== =========
tt        -31.98 dB -31.98 dB  3.64 dB   3.64 dB    6.96 dB   6.96 dB    6.31 dB  6.32 dB
slow_hot  -30.15 dB -30.15 dB  1.74 dB   1.74 dB    5.64 dB   5.64 dB    7.59 dB  7.59 dB
slow_cold -28.86 dB -28.86 dB  2.27 dB   2.27 dB    6.50 dB   6.50 dB    6.13 dB  6.13 dB
fast_hot  -33.45 dB -33.45 dB  4.67 dB   4.67 dB    7.24 dB   7.24 dB    6.66 dB  6.67 dB
fast_cold -28.91 dB -28.91 dB  5.07 dB   5.07 dB    7.97 dB   7.97 dB    5.36 dB  5.37 dB
========= ========= ========== ========= ========== ========= ========== ======== =========

.. end generated model

Records on the model
--------------------

Each record is a make target outside CI, written to ``doc/records/`` with the command that made it.
The three records below were made with the earlier model bench, whose model took every entry that
one block alone holds from the whole circuit's admittance at the six nodes, and were not rerun with
the model built from block runs alone.

**Load-pull** (``make model-records``, ``model_loadpull.txt``). S31 of the model at each corner's code
with the antenna on a 2:1 VSWR circle, 24 angles, and one angle (the worst) run on the transistors:

.. begin generated loadpull

Written by ``make tables`` (doc/tables.py) from ``doc/records/model_loadpull.txt``, made by ``make model-records: signoff sim signoff/aqc24.toml model_loadpull --corner tt,slow_hot,slow_cold,fast_hot,fast_cold``, committed in 6f469eb. The model is the one that the model bench of that commit built on the extracted core, with the bias block from its schematic.

========= =========== =============== ================================
Corner    S31 at 50 Ω Circle          Worst angle, model / transistors
========= =========== =============== ================================
tt        -29.3 dB    +0.9 to +1.3 dB 120°, +1.28 / +1.28 dB
slow_hot  -34.1 dB    -2.4 to -1.9 dB 150°, -1.94 / -1.94 dB
slow_cold -28.2 dB    -1.0 to -0.5 dB 225°, -0.51 / -0.51 dB
fast_hot  -30.7 dB    +2.0 to +2.7 dB 15°, +2.72 / +2.72 dB
fast_cold -29.1 dB    +3.1 to +3.9 dB 345°, +3.86 / +3.86 dB
========= =========== =============== ================================

.. end generated loadpull

The reflected tone arrives at NA alone and is amplified like an echo, so S31 on the circle is close
to S21·Γ·S32, which is -9.5 dB below S21·S32 (+7.4 to +13.0 dB over the corners).

**Linearity** (``make model-records``, ``model_two_tone.txt``). From transients of the model at each
corner's code: the TX tone swept from -24 to +4 dBm for the antenna power's 1 dB compression, and two
tones 10 MHz apart about 24.125 GHz (-30 dBm each at TX, -40 dBm each at the antenna with TX idle)
for the third-order intercepts. One point, the TX tone at the model's input compression point, is
run on the transistors:

.. begin generated linearity

Written by ``make tables`` (doc/tables.py) from ``doc/records/model_two_tone.txt``, made by ``make model-records: signoff sim signoff/aqc24.toml model_two_tone --corner tt,slow_hot,slow_cold,fast_hot,fast_cold``, committed in 6f469eb. The model is the one that the model bench of that commit built on the extracted core, with the bias block from its schematic.

========= ============= ============ ============== ============ ===============================================
Corner    TX input P1dB Antenna P1dB TX to ANT IIP3 RX path IIP3 Check at the TX input P1dB, model / transistors
========= ============= ============ ============== ============ ===============================================
tt        -10.6 dBm     -8.0 dBm     -1.7 dBm       +1.4 dBm     -7.98 / -8.24 dBm
slow_hot  -9.5 dBm      -8.8 dBm     -0.6 dBm       +0.4 dBm     -8.81 / -8.91 dBm
slow_cold -10.8 dBm     -9.6 dBm     -2.0 dBm       -1.1 dBm     -9.61 / -9.91 dBm
fast_hot  -9.9 dBm      -6.3 dBm     -1.2 dBm       +5.2 dBm     -6.29 / -6.55 dBm
fast_cold -11.0 dBm     -7.1 dBm     -2.3 dBm       +3.2 dBm     -7.01 / -7.63 dBm
========= ============= ============ ============== ============ ===============================================

.. end generated linearity

The divider's tanh is set from its own pin currents at the -6 dBm tone, where the branch gains are 1.7 to
2.6 dB below their small-signal values, so the rated tone sits past the 1 dB compression point. The
combiner's tanh is set at a -15 dBm echo, where it compresses by 0.1 to 0.3 dB, so its intercept
is the less certain of the two. The model's compression is odd-order only and it has no harmonics,
so it gives no figure for the tone's second and third harmonics at the antenna.

**Residual split** (``make model-records``, ``model_residual.txt``). S31 of the model at typical over
20 seeded mismatch samples, each at its own best code, with one source of spread at a time. The
bench takes the sample's header and turns every other library's mismatch off, so each case draws
its devices afresh: the cases are separate samples of each spread, not one sample taken apart. The
coil spread is 2 % (one sigma) of L on each L-network's coil, drawn from the sample's seed; the
matched coils inside the divider and the combiner are part of the block runs and are not spread.

.. begin generated residual

Written by ``make tables`` (doc/tables.py) from ``doc/records/model_residual.txt``, made by ``make model-records: signoff sim signoff/aqc24.toml model_residual --corner tt --samples 20``, committed in bad8a34. The model is the one that the model bench of that commit built on the extracted core, with the bias block from its schematic.

======================================================== ======== ======== ======
Spread                                                   Worst    Best     Sigma
======================================================== ======== ======== ======
none (the code step alone)                               -29.3 dB -29.3 dB 0.0 dB
HBT mismatch alone                                       -24.6 dB -31.1 dB 1.6 dB
rbal against the antenna (rbal's resistors and switches) -26.3 dB -30.1 dB 1.0 dB
coils alone, 2 %                                         -19.6 dB -30.7 dB 3.4 dB
every library's mismatch (the specification's row)       -22.7 dB -30.5 dB 2.0 dB
every library's mismatch and the coils                   -19.4 dB -31.0 dB 2.9 dB
the transistors, every library's mismatch                -22.7 dB -30.5 dB 2.0 dB
======================================================== ======== ======== ======

.. end generated residual

With every library's mismatch the model gives the transistors' own S31 sample by sample (the last
two lines of the table). The coil spread of the split is on the two L-network coils only.

**Coil matching.** ``make coil-spread`` (``doc/records/coil_spread.txt``) spreads every coil's L, the
divider's and the combiner's included, on top of the kit's mismatch, over 20 samples at tt and at both
fast corners. At 0.5 % (one sigma) the worst S31 is -22.7 dB at tt, but -18.0 dB at fast_hot and
-18.4 dB at fast_cold, and at 1 % it is -19.8, -15.6 and -15.7 dB, all against the specification's
-20 dB. A spread above zero also changes the kit's draws, so these are other samples than the
sign-off's (whose worst is -21.4 dB). The coils must therefore match to better than 0.5 % for the
fast corners to keep the mismatch row. This is not met by any stated coil yet and is listed in
``signoff/pending``.

Known limits
------------

- The specification's mismatch row misses on the sign-off's seeds: over 20 samples, each at its own
  code, the worst S31 is -19.1 dB (slow_cold, sample 14) against -20 dB. The worst samples carry a residual across the code
  line, which no code reaches. It comes from the bias block's HBT mismatch, which moves Q1's and
  the pair's currents, and from the mismatch of the combiner's cascodes Q6 and Q7. On a seed of our own the worst is -21.4 dB (fast_cold;
  ``make mismatch-seed``, ``doc/records/mismatch_seed.txt``). Listed in ``signoff/pending``.
- S31 ≤ -35 dB at typical (a stretch target) is not reached.
- The coils must match better than 0.5 % (above), the IREF window misses its 90 µA floor by about
  1 µA, the absolute-maximum TX level is -5 dBm, and slow passives with fast HBTs miss -25 dB. These
  four records were made on the circuit before rbal became a unary array, and were not rerun. At
  fast_cold, S31 across the band fails -25 dB at 125 µA of IREF.
- The model's records (load-pull, two-tone and the residual split) and the curves below were made
  on the circuit before rbal became a unary array, and the records with the earlier model bench
  (above). Neither was rerun.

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

The core is one Magic cell of 19 841 µm² (``make layout``), with the pairs mirrored about the
antenna axis through Q1 and each pair's instances interleaved about a common centroid. rbal is on
NB's side. On NA's side a copy of its metal, without devices and tied to no net, keeps the metal
pattern alike; it loads nothing, and NB's own L-network takes in rbal's load on rb. It passes the
kit's DRC and LVS
(``signoff run signoff/aqc24_core.toml``). The coils, the balun, the MIMs and the bias block are
outside the drawn core.
