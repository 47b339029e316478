Design notes
============

Each entry is a failure met while building the design, with what caused it and what we changed.
Entries up to "Benches" were met on the schematic of the first cut; later ones on the drawn core,
whose extracted netlist every locked row runs on. Figures are at typical unless a corner is named.
Figures of the whole circuit come from ``signoff sim`` or ``signoff run`` of the bench that the
entry names; figures of one block come from that block's own decks while it was designed, which
are not kept in the project. "Extracted" means the extracted core with the bias leaf from its
schematic, which is what ``signoff sim signoff/aqc24.toml`` runs now.

Models
------

**The coil model did not parse.** ngspice 45 has no ``pi`` in ``.param`` expressions, so
``coil.spice`` stopped every deck with "Undefined parameter [pi]". The constant is now written out.

**Coil loss in series collapsed the pair's bias.** With all of the Q = 12 loss as a series resistor,
the 1.2 nH tail coil had 15 ohm at DC and carried both halves of the pair (7 mA), which pulled the
pair far below 3.5 mA against a voltage-mode mirror. The coil model now keeps only x0/300 in series
(0.61 ohm for the tail coil, close to a wide top-metal spiral) and puts the rest of the loss across
the coil, with the parallel resistor chosen so that Q is exactly 12 at 24.125 GHz.

Combiner
--------

**The common-mode input was far below 1 kohm.** The plan's Lb, Le and Lc alone gave ``|Zc|`` of
70 ohm, because the pair's base-collector capacitance (72 fF a side for four Nx = 10 devices) and the
1 kohm bias resistors shunt the common mode. Feed coils Lf from each base to a bypassed feed node
resonate that capacitance and raise Zc to about 300 ohm. A Zc of 1 kohm is not reachable with this
pair, so the nodes sit near 75 ohm (sqrt(Zd Zc) with Zd = 19 ohm) rather than 140 ohm, and both
L-networks were retuned for that level.

**Balun CMRR was on its limit.** With 30 fF of interwinding capacitance the CMRR was 30.0 dB. At
20 fF it is 33 dB, which the balun file states.

**The pair's area mismatch set the isolation under mismatch.** With four Nx = 10 instances a side,
the worst of twenty samples at typical was -12.7 dB against the -20 dB row. Runs with the mismatch
switched on one group at a time (mm_ok on every other instance) showed the pair first (-18.6 dB worst
of twelve), the cascodes Q6/Q7 second (-23.6 dB), and Q1, Q2/Q3 and the bias at -45 dB or better. The
kit draws each instance's area with sigma 10 % whatever its Nx, so the pair became twenty Nx = 2
instances a side and the cascodes ten (worst -18.6 dB at typical), and then forty and twenty Nx = 1,
which took the worst at typical to -21.0 dB on the schematic before the corner work below.

**Gain follows fT at the pair's low current density.** At 0.09 mA per Nx the combiner alone loses
1.6 dB at hbt_wcs and 1.3 dB at 85 C, so S32 at slow_hot was 2.3 dB in the block's own bench. The
corner work below (a bias that holds gm, and more pair current) took S32 at slow_hot to 5.1 dB.

Divider
-------

**Output tracked fT and temperature.** Driving Q1's base through a small capacitor moved the output
by -2.6/+2.2 dB over the corners. A 50 to 160 ohm step-up at the input and an emitter resistor Re fixed
most of it.

**An emitter coil made the divider nearly class A.** With a coil in Q1's emitter the collector current
stayed close to a sine (about 280 degrees at -5 dBm). A resistor keeps the clipped class-AB waveform.

**Q1's input went negative above 22 GHz.** Its collector node looks inductive through Cbc, which
gave -10 mS at 60 GHz. A 20 ohm base stopper keeps the input conductance positive to 60 GHz.

**The cascodes' output conductance went negative from 22 to 54 GHz** with their bases tied straight to
a stiff source. A 200 ohm feed with a local 2 pF bypass fixed it.

**The antenna got -7.75 dBm at typical.** With the nodes at 75 ohm and the combiner taking about a
fifth of the node power, Q1 at 3.4 mA idle was too small. Q1 now idles at 4.7 mA with Re = 18 ohm,
which gives -4.9 dBm with a stand-in bias and keeps the conduction angle near 250 degrees.

Bias
----

**A plain mirror could not make the ratio.** 3.4 mA from 100 uA needs 0.29 of a minimum device
against Q1's Nx = 10. The first cut used a helper and follower loop, which Q1's emitter resistor then
broke, and it ignored the tail coil's DC resistance. The outputs are now scaled replicas of their
loads (an Nx = 1 copy of Q1 with ten times its base and emitter resistors, an Nx = 1 copy of a pair
side with forty times), each fed from an sg13_hv_pmos mirror and driven by its own beta-helper.

**The hv PMOS mirror had no headroom.** At W/L = 4 it needed about 2 V of Vsg at 100 uA, so it is
W/L = 40, for about 1.05 V.

**The pair's replica loop had 39 degrees of margin.** The 40 kohm replica base feed makes a pole near
100 MHz. A 1 pF capacitor with 2 kohm in series gives 84 to 92 degrees over the corners.

**The bias loop overshot 114 %.** The pole of the reference's base resistor and its base capacitance
rang. A 4 pF capacitor with 300 ohm in series at ``iref`` damped it at first. Once each replica loop
had its own compensation (the 1 pF and 2 kohm above) the damper did nothing, and it was taken out:
the supply current's overshoot after a 10 % step of IREF is 0.2 % or less at every corner and
crossing (``make records``, record bias_loops).

**The cascode bases followed vcc, so the CE devices took the whole supply spread.** Each base sat
0.45 V below vcc, and under the -6 dBm tone the pair reached 1.76 V of peak Vce at fast_hot (Q1
1.60 V). A base that is a fixed voltage above ground does not work either. At a fast corner the
cascode's own Vce must stay near 1.4 V or less (its collector swings about 0.2 V), so Q1's collector
must sit near 1.3 V at 2.625 V. At slow_cold and 2.375 V the same 1.3 V plus the cascode's 0.95 V Vbe
leaves the base source about 0.1 V below vcc, and rppd's ±10 % or a Vbe multiplier's temperature
slope would take that away. Each base is now a diode-connected HBT, fed with 200 uA from the PMOS
mirror, sitting on the tap of an rppd divider across the supply. The diode stands for the cascode's
Vbe, so the CE collector sits at the tap, which is 0.3 of vcc plus the 200 uA across the divider's
2.8 kohm. Q1 and the pair then hold 1.12 to 1.18 V and 1.17 to 1.22 V of Vce at their corners'
own supply and move about 0.1 V from 2.375 to 2.625 V, and the largest peak under the tone is 1.56 V
(Q6 at fast_cold), from the tone bench's deck with every HBT's Vce probed. DC figures are from
``signoff sim signoff/aqc24.toml dcop`` at the five corners. The old sinks and their MOS are gone, and with them the sink that sat at 0.415 V.

**V(iref) reached 1.77 V at slow_cold.** The pin sits at the helper's Vbe, the reference's Vbe and the
ballast drop. The helper now carries about 11 uA (80 kohm bleed) in place of 45 uA, as it only
feeds two bases now that the sinks are gone, and the ballast resistors are 500 ohm. V(iref) is 1.69 V at
slow_cold, which leaves the host 0.69 V at 2.375 V.

**One replica instance moved a whole stage.** Each npn13G2 instance draws its own area (sigma 10 %),
and with a single Nx = 1 replica one draw of 1.12 moved the pair's current by 7.9 %. Qref, Qcopy,
Qptatd and Qptato are now four Nx = 1 instances each, on the same nets. Q1's replica and the pair's
are four instances each, at the current per Nx of the device they copy, with every resistor of the
replica (base, emitter, collector drop), its PMOS mirror, Rzero and Ccomp repeated alike and in
parallel. Each loop is then four copies of the old one in parallel and keeps its poles and zero
(phase margin 86 to 91 degrees, ``signoff sim signoff/aqc24.toml loop`` at the five corners), at the
cost of 1.4 mA and 0.32 mA more supply current and six more 1 pF MIMs. DC power at tt is 42.2 mW
(``signoff sim signoff/aqc24.toml dcop --corner tt``). The pair's follower takes the extra base
current through its 12 kohm, and its Vce at slow_hot and 2.375 V falls from 0.583 to 0.563 V, the
least of any HBT (row vce_min, 0.5 V).

Against the single-instance block, Q1's current moves by +0.11 % at tt and by -0.25 to +0.46 % over
the corners, and the pair's by +0.16 % at tt and by -0.23 to +0.59 % (largest at slow_hot). These
are read as the voltage across Re and across the tail coil's DC resistance in an operating-point
hand deck on the extracted core. The supply current rises by 1.4 to 2.1 mA, and V(iref) falls by 33
to 49 mV because Qref now runs at a quarter of its old current per instance. Under mismatch at tt
the least S32 of 20 samples rose from 5.78 to 6.55 dB and its sigma fell from 0.53 to 0.27 dB
(``signoff sim signoff/aqc24.toml sparam --corner tt --samples 20``, on the single-instance block
and then on this one).

Eight instances for the pair's replica cost operating points at the cold corners (see Hazards).

**The replica loops need a place to be opened.** The loop testbench has to open each loop without
moving its operating point, and a deck cannot reach inside a cell. The bias cell is therefore a
wrapper around ``bias_body``, whose sense pins (the replicas' base feeds) the wrapper ties to vbdiv and
vbcomb. The testbench puts a series source in each tie and reads the loop gain as the ratio of the
follower's emitter to the sense pin. The phase margins are 98 to 104 degrees for Q1's loop and 84
to 91 degrees for the pair's, with unity gain at 320 to 590 MHz and 160 to 280 MHz (``signoff sim signoff/aqc24.toml loop`` at the
five corners).

Whole circuit
-------------

**NB's L-network needed its own MIM as well as its own coil.** rbal's 9.5 fF at mid code sits on the
outer side of the series MIM, where retuning the coil alone left NB at a different level from NA. On
the first cut NB used 552 pH and an 11.2 um MIM against NA's 560 pH and 10.6 um. It is now tuned
against the extracted core (see Corners).

**The code steps are coarse against the circuit's gain.** The plan budgeted S21 x S32 at +4 dB. The
divider's small-signal S21 is +2.8 dB, because a class-AB stage gains more at small signal than at its
tone (the antenna gets -5.6 dBm from -6 dBm), and S32 is 6.0 dB, so the product is near +9 dB. One
code step then moves S31 by about 0.09 (codes 2 and 4 give -20.9 and -22.1 dB at typical), and an
optimum that falls between two codes leaves about -25 dB. The fast corners fell there (codes 1 and 2,
-23.1 and -25.3 dB at 27 C), and the frozen code drifted further at -20 C. See Corners for how the
rows were closed.

**mu read 0.99999995 at 10 MHz.** TX and ANT are both reactive there, behind their series MIMs, and a
trace of active coupling put mu a hair below 1. A 2 kohm bleed on each outer pin (and on rbal's side,
to keep the nodes alike) gives the pins a DC path and lifts mu to 1.05 at typical, for 0.1 dB of loss.

**A device current would not go into a .meas line.** The record of the combiner alone reads the
tail coil's current as ``@r...rseries[i]``, which ngspice refuses inside a ``.meas`` expression and
then runs nothing. The deck measures it from a ``.control`` block instead.

**The noise table lost its header.** Written with ``wrdata ... all``, the noise run's header line was
cut off at the width ngspice allows, so the columns no longer matched their names. The noise bench now
writes an ASCII raw file, which lists every vector on a line of its own.

Benches
-------

**The conduction angle moved in 11.25 degree steps.** The tone bench counted the samples above 2 % of
Q1's peak current, at 32 samples a cycle, and the hot exponential tail of the current counted too,
which put slow_hot close to the 280 degree limit. It now takes the ratio of the current's
fundamental to its mean, above its least value, from a DFT over the last 100 cycles, and reports the
angle of the clipped sine with the same ratio. A clipped sine of 240 degrees reads 240 at 32 and at
128 samples a cycle. On the schematic, Q1 reads 240.7 degrees at typical and 251.8 at slow_hot at 32
samples a cycle, and 239.7 and 250.4 at 128 (``signoff sim signoff/aqc24.toml tone --corner
tt,slow_hot --samples 0``, then again with TONE_SAMPLES in aqc24/bench.py set to 128).

**mu was set by the bleeds.** At the bottom of the sweep the outer pins see little but their 2 kohm
bleeds, and the least mu is then 1/\|S11\| of a bleed (1/0.951 = 1.051 at typical), so the mu rows
show nothing of the active devices' margin. The sparam bench now prints the largest \|S11\|, \|S22\| and
\|S33\| from 10 MHz to 60 GHz, and rows s11_wide, s22_wide and s33_wide hold each below 1 (0.951,
0.951 and 0.890 at typical, ``signoff sim signoff/aqc24.toml sparam --corner tt --samples 0``).

**The circuit is shown powering up.** The power-up testbench ramps the supply from 0 to vdd in
1 us with IREF rising alongside (from its own 0.5 ohm and 1 Mohm as in the fixture), quiet 50 ohm
ports and code 4, and compares the supply current and the voltages across Re (Q1) and across the
tail coil (the pair) with the operating point that ``op`` finds at the full supply. Gear with
reltol 1e-4 is used, since self-heating can stall a transient near zero current (a run
without them was not tried). Rows powerup_settling (at most
1 us after the ramp to stay within 1 %) and powerup_end (at most 0.1 % at 4 us) run at every corner,
about 15 s each.

=========  =========================  =================
Corner     Settling after the ramp    Largest end error
=========  =========================  =================
tt         2.4 ns                     1.7e-6 %
slow_hot   1.5 ns                     6.9e-7 %
slow_cold  3.6 ns                     2.5e-6 %
fast_hot   1.4 ns                     1.7e-6 %
fast_cold  2.7 ns                     5.8e-6 %
=========  =========================  =================

The figures are from the schematic of the bias block with the extracted core,
``signoff sim signoff/aqc24.toml powerup --corner CORNER``.

**The DC Vce row misses the tone.** Row vce reads each HBT at its operating point, while the -6 dBm
tone swings the divider's and the pair's collectors. The tone bench reads v(c) - v(e) of every HBT
over the last 100 cycles of the tone, from the core's port nets and the bias block's nets that the
dcop deck uses, and row vce_tone holds the largest below 1.6 V. At typical the largest is Q4's
1.49 V (schematic, ``signoff sim signoff/aqc24.toml tone --corner tt --samples 0``).


Corners
-------

The first cut met every row at typical, and S31 failed at the corners because S21 x S32 spread from
+3.7 dB (slow_hot) to +13.3 dB (fast_cold): one code step is worth about S21 x S32 - 30 dB of S31
everywhere. Taking the spread apart on the schematic, one kit corner at a time at 27 C, gave these
shares of the slow-to-fast swing of S21 x S32: HBT corner 5.7 dB, temperature (gm at a fixed current
goes as 1/T) about 2.5 dB, resistor and capacitor corners under 1 dB each. These decks are not kept.

**A switched rppd branch drifted by up to 0.84 code.** The switch's Ron rises about 27 % from 27 to
85 C at 2.375 V, and it was 0.44 of its branch. At 0.3 of the branch it still drifted 0.63 code,
because the branch's rppd hardly moves. Each switched branch then became an rhigh resistor (-2300 ppm/K)
with the switch at 0.37 of the branch (+4600 ppm/K with the gate drive), so the two cancel. The
frozen code's drift from -20 to 85 C, in steps of the 27 C table, is in the rbal_admittance record
for every code and corner, on the extracted core. At the codes that the corners choose it is 0.12
code or less (slow, code 4), with 0.22 code at code 7 of the slow corners, which no corner chooses.
rhigh spreads ±25 % with process, so the step is 0.92 mS at wcs and 1.35 mS at bcs against 1.10 mS
at tt.

**rbal went back to rppd, with the switches' Ron held.** rhigh branches are not the rppd array that
the specification asks for, so rbal is now Rfix and ten identical rppd units (1 um by 1.98 um,
about 580 ohm), each over a 5 um sg13_hv_nmos. The bias block holds the gates at a level that keeps
each switch's Ron at 600 ohm against an rppd reference (design notes, Trim), so a unit tracks rppd
and the switch is 0.51 of it. gate1 to gate4 switch one unit each and gate5 to gate7 two each, so
the fast corners and typical get steps of 0.7 of the old equal step and the slow corners steps of
1.4. The rbal_admittance record gives every code's admittance and the drift of each frozen code,
read at 27 C and 2.5 V and held at the corner's supply at -20 and 85 C, divided by the smaller step
beside its code. With the bias block's level the largest drift is 0.12 step at tt, 0.14 at the slow
corners and 0.10 at the fast ones, each at code 7, and at most 0.11 up to code 6, the highest that a
slow mismatch sample chooses (``make records``, extracted core, bias schematic). With an ideal stand-in of the level, which
holds Ron exactly, it was 0.045 step, so most of the drift is the level's own residual and the
tempco of the short unit rppd against the long reference. Three things failed on the way:

- The layout script took a finger as 5 / 2 in Tcl's integer arithmetic, so each switch's drain bar
  landed on its source contacts and shorted every drain to gnd. LVS caught it. The finger is now
  computed in floating point.
- The bench's stand-in amplifier, with no limit, settled at 2e5 V with the replica's drain at 21 V.
  It then swung between gnd and the supply, and the bench now takes the bias block's level.
- The two rows first had a bus each, joined by a Metal3 strap, and rb carried 12 fF of wiring (b at
  code 0 was 5.99 mS at tt). The upper row is now drawn upside down on the lower row's bus, which
  leaves 6.2 fF. b at code 0 is still 5.25 mS against 4.16 mS with the rhigh branches, because the
  ten open switches are wider in all than the three were, so NB's network was tuned again (below).

**The unary array put the corners back between codes.** With NB's network as it was (650 pH,
14.8 um) the code line missed zero by -21.7 dB at tt, because rb's susceptance had grown. A sweep of
NB's MIM against its shunt coil (scratch decks of the trim search on the extracted core at tt,
each code's S31 fitted by a line in the units switched) found the pairs that put the line through
zero, and along them the place of typical's balance moves by about 1.2 units per micron of MIM.
15.7 um with 635 pH puts the line through zero. Rfix of 1.665 um then left typical on code 3
(-46.3 dB) and the fast corners on code 1, but the slow corners halfway between codes 4 and 5,
where the step is two units (-25.0 dB at slow_cold, held -24.4 dB). Rfix of 1.765 um moves every
balance up by about one unit, onto codes 4 (typical), 2 (fast) and 5 (slow), which gives the least
largest S31 over the corners and the held points (-28.4 dB at fast_cold and at the ff process held
at -20 C and 2.625 V; ``signoff sim signoff/aqc24.toml sparam --samples 0`` at the five corners).
The fast corners' half step went from -21.8 to -25.3 dB at fast_cold and from -23.0 to -26.8 dB at
fast_hot (``signoff run signoff/aqc24.toml``, with its shunt of 10 Gohm on every node).

**The mismatch row missed on the configuration's seeds.** With the unary array the worst of 20 at
24.125 GHz came to -19.1 dB (slow_cold), -19.2 dB (fast_cold) and -20.1 dB (tt), against -21.4 dB
before. Samples 14 and 16 are the worst at every corner, and their trim searches bottom out near
-20 dB with the codes on either side alike, so their residual lies across the code line where no
code reaches it. The new devices (the level loop, the decoder and the ten units) change the kit's
draw stream, so these are other draws than before, and the previous circuit did as badly on a seed
of our own (seed 5150: -18.2 dB at slow_cold, -19.6 dB at fast_cold, -20.3 dB at tt, where its
sample 6 bottomed out at -19.4 dB at slow_cold; ``signoff sim signoff/aqc24.toml sparam --samples 20
--seed 5150`` at the five corners, on the previous sign-off's circuit). Three attempts were made on the residual across
the line:

1. Finer steps where the fast corners fall (the unary array above). This took the quantisation
   down (half step -25.3 dB at fast_cold) but not the samples' residual across the line.
2. rb's susceptance taken out at rb by a coil to ground, so that NB's L-network could equal NA's
   (680 pH, 12.5 um). Scratch decks on tt sample 14 with 1.0 to 1.8 nH at rb: the line's offset
   from zero moved alike for the nominal part and for the sample (the sample's offset against the
   nominal stayed at -0.066 to -0.070), so the network's symmetry does not reduce the mismatch
   term. Not kept.
3. The tail coil, on the previous circuit's seed 5150 sample 6 at tt: 1.2 to 3.6 nH moved its
   worst from -20.3 to -21.6 dB, and 0.6 nH or a 24 GHz resonance of 1.2 nH made no difference.
   Not kept.

Turning each group of HBTs' mismatch off in a scratch copy of a sample's netlist (the kit's
mm_ok = 0 on those instances, which keeps the other draws) showed where the residual comes from,
and it is not the same group in every sample. tt sample 14 reads -32.6 dB at code 4 without the
bias block's HBT mismatch, -27.3 dB without the pair's, -25.7 dB without Q6 and Q7's, and no better
without Q1's or Q2 and Q3's. Each group of the bias block (the reference, the PTAT core, Q1's
replica, the pair's replica, the cascode base diodes) takes 1.5 to 3 dB of it: a draw there moves
Q1's and the pair's currents, which moves the balance across the code line as a process shift
does. fast_cold sample 16 reads -40.7 dB at code 2 without Q6 and Q7's mismatch, -30.7 dB without
the pair's and -24.3 dB without the bias block's (from -20.0 dB). Q6 and Q7 are twenty Nx = 1 a
side against the pair's forty, and the TX tone's common mode in the pair's collectors meets them
unequal. The next levers are forty Nx = 1 a side for Q6 and Q7, which redraws the core, and more
instances in the bias block's replicas and reference with their currents scaled to keep the
densities. The row stays in signoff/pending with its best figure. On seed 5150 the unary array's
worst of 20 is -21.4 dB (fast_cold) and -22.0 dB (slow_cold), and -23.1 to -23.7 dB at the other
corners (``make mismatch-seed``), where the previous circuit got -18.2 dB, so neither circuit holds
2 dB on every draw.

**The corners' balances fell between codes.** With the first cut's NB network the ideal balance x*
was 3.2 at typical, 5.0 at the slow corners and 1.5 at the fast ones, so the fast corners were half
a step off where the step is largest. The spacing between the corners' x* comes from the rppd and
rhigh spreads and can't be set freely. NB's network was swept for the least floor with the fast
corners on a code, which leaves typical 0.4 code and the slow corners 0.3 code away, where the step
is smaller (scratch decks of the trim search at three corners, on the extracted core).

**The drawn core detuned the combiner.** The extracted wiring is far above the block files'
estimates: 63 fF on b4 and b5, 59 fF on e4 and e5, 82 fF on x4 and x5, 36 fF on c6 and c7, and 17 fF
from each base to its emitter. On the extracted core S32 fell to 0.1 dB at slow_hot and S31's floor
(the part no code reaches) rose to -21 dB at typical. The estimated wire loads were taken out, the
feed coils Lf went from 0.6 to 0.4 nH, the balun from 2.6 nH and 0.44 nH to 1.7 nH and 0.54 nH
(S33 back to -19 dB), and NB's network to 545 pH and an 11.9 um MIM, all found by sweeps on the
extracted netlist. rb carries 5.3 fF in the core with nothing like it on the antenna side; NB's
network absorbs it.

**Three attempts at a flatter gain, and what was kept.**

1. Resistive degeneration of the pair (about 10 ohm an emitter, with 1.5 times the current so that
   the gain stays): S32's spread over the HBT corners fell from 3.3 to 2.5 dB, but the node voltage,
   which the pair's input impedance sets, spread more, S22 lost 8 dB of margin and NF rose 0.6 dB.
   Not kept.
2. A bias that holds gm over temperature. The replica mirrors of the pair and of Q1 run from a copy of
   IREF scaled by Rsil/Rppd, whose ratio rises about 3000 ppm/K (Vbe-cancelled, so the ratio is the
   resistors'). S32 at slow_hot went from 2.5 to 3.7 dB and S21 x S32 at fast_cold from 12.4 to
   11.0 dB (extracted). Kept. Q1's idle rises 19 % at 85 C, which keeps the antenna power there
   (-6.4 dBm at slow_hot, from -7.3 dBm) at a conduction angle of 264 degrees.
3. More degeneration and more drive in the divider (Re from 18 to 24 ohm, Rsh from 240 to 320 and
   400 ohm): S21 at fast_cold fell 0.3 to 0.9 dB but the antenna power at slow_hot fell with it
   (-7.6 to -7.9 dBm), and Rsh of 320 ohm or more with Re of 18 ohm left the trim search's operating
   point singular at slow_hot. Not kept.

After these the small-signal S21 x S32 runs from +6.6 dB (slow_hot) to +11.9 dB (fast_cold) on the
extracted core, a spread of 5.3 dB against the first cut's 9.6 dB, and not the +4 to +6.5 dB that
the plan asked for. The rows that the spread threatened are met at every corner: S31 -27.9 dB at
worst, across the band -27.6 dB, and the worst of 20 mismatch samples is given in the README. What
the spread still costs is a part between corners: half a step from its code a fast part gets -23 to
-24 dB (the alignment record), so a part whose balance lies there can miss -25 dB. The HBT corner
is the part of the spread that no resistor ratio removed here; it enters through the pair's input
impedance, which sets both nodes' voltage, and through Q1's input.

**A crossing of the ranges failed S32.** With fast passives and slow HBTs at 27 C (res and cap bcs,
hbt wcs) S32 was 2.5 dB and the echo gain under the tone 1.5 dB, against 3 dB for both
(``make crossings``). The pair's replica mirror went from 86 to 108 uA, so each pair side carries
4.3 mA at 27 C: S32 there rose by about 1.2 dB, and by as much at every corner. The crossing is
not a corner of the specification, so it is watched in the crossings record and not in CI.

**cm_swing stalls at slow_hot.** In the transient of the combiner alone the self-heating limiter of
an HBT receives NaN, and the run crawls (0.3 ns of 10 ns took 45 s). Gear integration, a looser
reltol and interpolated output did not help. The record leaves slow_hot out and says so; the tone
bench, which runs the whole circuit under the same tone, passes there, and the record's four other
corners keep each pair side at 3.1 mA or more against its DC under 0.22 V of common-mode swing.

Benches on the drawn core
-------------------------

**rbal's share of the noise read 0 %.** The noise bench picked rbal's devices by the ``.xrbal.`` in
their names, which the extracted core does not keep (its devices are X0, X5 ...). The bench now
finds them in the netlist by the nets they sit on (rb, or a net with the flattened ``xrbal_``
prefix), which works for the schematic and the extracted core alike.

**Q1's current probe had another name on the extracted core.** signoff flattens the core and joins
levels with ``_``, so Q1 is ``xdiv_xq1`` there. The tone bench asks the netlist which of the two
names it holds.

**The top level brought in the schematic core as well.** spice/aqc24.spice included core.spice, so
every run defined ``core`` twice and ngspice kept the first (the extracted one) with a warning. The
include is gone; the core comes from the netlist that signoff hands over, like every listed cell.

Model
-----

The Verilog-A model (``models/aqc24.va``) is built by the model bench from block runs of the
extracted core at each corner. Figures here come from ``signoff sim signoff/aqc24.toml model
--corner`` at the five corners, and from the records of ``make model-records``.

**The model agreed with the transistors because it was fitted to them.** The first model came from
ten cuts at the six nodes alone (TX, NA, NB, RX, ANT and rb), each block's admittance solved from
its own pins. The supply, the bias lines and the core's own wiring join the blocks past those cuts,
and each block missed 3 to 4 % of its pin currents in the other blocks' runs, so at fast_cold the
model read -34.3 dB against the transistors' -38.9 dB. The bench then injected a current into each
of the six nodes and took every entry that one block alone holds from the whole circuit's admittance
there. That made the model the circuit's own six-node admittance at 24.125 GHz. Row model_s31 read
0.003 dB at every corner and could not fail, and a block run with its forward transadmittance halved
came back unchanged. On the unary rbal the ten cuts alone read -34.1 dB against -32.0 dB at tt (a
scratch solve of the cut runs of ``signoff sim ... model --corner tt`` on 379559d). Now every
instance of the top level is cut at every pin that joins it to another instance or to a port, and
each is solved as an N-port from its own runs (84 cuts). The fixture's supply, IREF and trim feeds
come in as one-ports, and the blocks are assembled by nodal analysis and reduced onto the six nodes.
Each cascode base track reaches its MIM plate only through the track coil in the divider or the
combiner, which floats, so the core's own runs never moved those two pins together and its
admittance was singular. A current into each plate's net fixed it. The noise sources now come from
each block's own short-circuit noise, read in one noise run with every joining net held at AC ground
and carried to RX through the assembled network, and the two tanh limits from the divider's and the
combiner's own pin currents. The blocks' admittances explain every run to 5e-11 of their pin
currents at every corner, and the couplings that no block of the model joins are 2 µS at most (NA to
rb). At 24.125 GHz the assembly is exact, so row model_s31 checks that every pin is cut and read
with the right sign. A block run that is wrong moves it or fails the bench (tests/test_blocks.py).

**The model ran away in a transient.** The combiner's input and the divider's input are inductive at
24.125 GHz, and their imaginary parts written as ``ddt()`` terms are negative capacitances, which
left NA with less than no capacitance. The first two-tone run stopped with "timestep too small" at
the antenna after 66 ps. An inductive node admittance now acts on the node's integral (a lossy
integrator whose leak is taken back out exactly at f0), so it behaves as a coil.

**The transient model read 5 dB low at small signal.** The TX sweep gave -1.7 dB from TX to the
antenna at -24 dBm against +3.1 dB in AC, and more gain at higher power. The trapezoidal rule rang at
half the sample rate (386 GHz) on the ``ddt()`` terms, and the divider's tanh held the ringing as a
0.3 V false tone at TX. The model's transients run with gear integration, and the TX sweep now
starts at +3.0 dB. The integrators' leak was raised at the same time from 1e-4 to 0.05 of f0, so
that a tone's start-up offset dies within a nanosecond; that alone did not cure the low gain.

**The slow corners' transients stopped at once.** With the fix above, the TX sweep ran at tt and
the fast corners but stopped at slow_hot and slow_cold after 0.05 ps with "timestep too small" at
TX. TX has no capacitance of its own in the model, and the divider's reverse transfer, a ``ddt()`` of
NA, closed a loop through the forward ``ddt()`` of the branch gains whose gain rises with frequency.
With the reverse transfers set to zero the run went through. Every reverse transfer (the divider's
to TX, the combiner's from RX) now takes the integral form, which falls with frequency, and the
forward gains keep their ``ddt()`` parts.

**The planted Cr fault hardly moved the branch gain magnitudes.** One Cr at a tenth of its value
changes the divider's branch ratio by 0.61 dB but turns it by 24 degrees. The model's own row
(model_branch_balance) therefore holds the vector difference of the two branch transconductances,
-82 dB at every corner and -7.4 dB with the fault (``signoff sim`` of the model bench on a patched
copy at typical), against a limit of -30 dB.

**The load-pull check compared a pulled antenna with the search.** The transistor run at one angle
of the circle repeats the trim search's code at 50 ohm first, to prove it sees the search's draw, and
the shunt part that pulls the antenna was already in place, so the repeat read -10 dB against the
search's -28.8 dB and failed. The shunt part is now set to no effect for the repeat and to its value
afterwards. At an angle of 0 the load is real and needs no shunt part at all, which first gave an
infinite inductor.

Trim
----

The rbal switches' gates are driven from a level that the bias block holds, so that each switch's
Ron keeps a fixed ratio to rppd. A replica sg13_hv_nmos of 5 um (l = 0.45 um) carries 50 uA, about
31 mV across it, and a copy of the same current runs through Rlevelreference (rppd, 2 by 4.46 um,
611 ohm at tt). A common-gate NMOS pair compares the two drops, and a PMOS second stage with a Miller
capacitor drives the level and the replica's gate. At tt and 27 C this puts Ron W at 3000 ohm um for
a switch at Vds near 0. The trim decoder turns the code into seven thermometer gates, and each gate's
driver is an inverter running from the level, so a gate is at the level or at gnd.

The gate_level testbench reads a 5 um test switch on gate7 at code 7 from a 10 uA current and
divides its Ron W by a copy of the reference rppd read the same way, against the ratio at tt and
27 C. The figures below are from the bias block's schematic (``signoff sim signoff/aqc24.toml
gate_level --corner CORNER``, each process from -20 to 85 C at 2.375 and 2.625 V). Every code put
each gate within 0.1 uV of the level or of gnd at every corner.

=========  ==================  ===================================
Process    Hold error          Least headroom (vcc less the level)
=========  ==================  ===================================
tt         -0.70 to +0.58 %    0.633 V
ss, wcs    -1.19 to +0.33 %    0.625 V (85 C, 2.375 V)
ff, bcs    -0.26 to +0.81 %    0.628 V
=========  ==================  ===================================

The loop testbench opens the level loop between the level and the replica's gate and hangs ten
5 um switch units behind their 20 um rppd gate resistors on the decoder at code 7, as rbal has. Its
phase margin is 82.2 degrees at tt and 78.9 to 84.8 degrees at the other four corners, with unity
gain at 2.1 to 5.0 MHz (``signoff sim signoff/aqc24.toml loop`` at the five corners). The level loop draws about 0.2 mA,
and the DC power at tt is 42.67 mW (``signoff sim signoff/aqc24.toml dcop --corner tt``). It adds
no HBT, so the vce_min row needs nothing new. The replica and the common-gate pair carry the kit's
mismatch like any device, and no sampled run has judged the hold yet.

**NOR stacks lost the operating point at code 7.** The first decoder used NOR, AOI and OAI gates,
and with every trim high the nodes between their series PMOS were held by nothing but gmin. Dynamic
gmin stepping, true gmin stepping and source stepping then all failed at code 7 at tt in the
gate_level and loop testbenches, while codes 0 to 6 solved. A hand deck with a 1 Gohm path on each
of those nodes solved, which showed the cause. The decoder is now built from inverters and NAND gates
only, so every PMOS sits in parallel and no PMOS stack node can float, and all eight codes solve.

**The operating point was lost after some AC runs.** In the whole circuit, the sparam testbench's
run at fast_cold lost its operating point (dynamic gmin, true gmin and source stepping all failed)
on its seventh AC analysis, after six that solved under the same conditions, and a cold start at
those conditions solved at once. A resistor of about 20 kohm across the level loop's mirror, which
cuts the first stage's gain, cured it, but then the gate_level testbench lost code 7 at fast_hot
and the hold error rose to ±2.9 %, so it was taken out again. A 1 Tohm shunt from every node to ground solved both cases (scratch
copies of the two runs), but the sparam testbench at fast_hot then printed a singular matrix at an
HBT's substrate node during gmin stepping, which the testbench treats as a failure. With 10 Gohm
that run solves cleanly, so every simulation runs with ``rshunt=1e10`` beside ``noopiter`` in
``benches/benches.toml``. The shunt draws 0.25 nA at 2.5 V from each node. On seed 5150, sample 7 at
slow_hot and slow_cold then lost dynamic gmin stepping on the neighbour code's run at 85 C and
2.375 V (true gmin stepping solved it, but the testbench voids a run on any failed stepping), and
``gminfactor=3``, which takes gmin down by 3 a step instead of 10, solves it (scratch copy of that
run), so it is in the options too.

Hazards
-------

Entries from the review of the signed-off design. Figures come from ``signoff sim
signoff/aqc24.toml`` of the bench named, on the extracted core with the bias block's schematic,
unless a hand deck is named (those decks are not kept).

**The cascode bases of both pairs are negative.** Each pair of cascodes shares one base track in
the core. Seen alone, the bases of Q2 and Q3 reach -5.3 to -5.6 mS of conductance near 35 to 47 GHz
at every corner and are still at -3 mS at 100 GHz at fast_cold, because Lr and Cr leave their emitters
a capacitive load in common mode (a Colpitts at the base). The bases of Q6 and Q7 reach -73 to
-103 mS near 37 to 43 GHz. These figures come from a hand deck run through ``signoff sim`` on the
schematic core, with the local MIM and the stopper taken off at RF. A node behind a bypass C shows at
most 1/(2 omega C) of real part, so no outer bypass hides this. With 50 or 100 pH in series with the
outer bypass, vbcasc read -16 to -26 ohm and vbc -5.6 to -212 ohm at tt (bench bias_nodes).

**A stopper in the bases' path cost tone.** The TX tone's common mode reaches c6 and c7, and the
cascodes' base-collector capacitance carries it to the shared base. A 53 ohm stopper between xccas
and the base track held the node but took about 3 dB of tone at the antenna, and a 1.5 nH coil in
series with it won the tone back only by floating the bases' common mode (53 + j227 ohm at 24 GHz).
At the divider the same approach failed outright, since its cascodes need their bases grounded at
24 GHz for the tone: a 277 ohm stopper took 4.5 dB of S21, and retuning Lr and Cr brought the need
down to 213 ohm at the cost of S11, S22 and fast_hot S31.

**Each shared base track now has a local MIM and a stopper.** The MIM grounds the track for the
tone's common mode, and the stopper (rppd, 50 ohm) joins the track to the outer bypass and damps
whatever wiring that bypass has. Both sit in the leaves div_hbt and comb_hbt, with the stopper's
outer end as the leaf's bias pin, so that LVS sees them, and the core draws each MIM centred over its
track on Metal5 and TopMetal1 and each stopper at the track's left end.

=========================  ==============================  ==============================
Part                       divider (Q2, Q3)                combiner (Q6, Q7)
=========================  ==============================  ==============================
local MIM Cbase            1 pF (25.77 um square)          0.6 pF (20 um square)
resistor in the MIM's leg  none                            Rdamp, 5 ohm rppd (40/0.5 um)
stopper Rstop              50 ohm rppd (4/0.5 um)          50 ohm rppd (4/0.5 um)
outer bypass               Cb, 2 pF, behind Rbc            xccas, 1.35 pF
track inductance           20 pH estimated                 20 pH estimated
=========================  ==============================  ==============================

Magic extracts no inductance, and in the flat core the MIM's plate and the bases would be one net at
0 pH. The MIM's top plate is therefore a pin of the core of its own (vbcmim, vbcascmim), and the
divider and the combiner join it to the track (vbcbase, vbcascbase) through ltrack, so that every row
runs with the track's inductance. The estimate treats the half track (25 um of Metal3, 1.5 um wide
and 0.49 um thick) as a straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5) nH with l in mm, which gives
19 pH, and takes 20 pH with no credit for the bases being spread along the track. The bias_nodes bench
judges each track node with 100 pH outside and the track at 20 and at 40 pH.

**The combiner's MIM rang without a resistor in its leg.** The bases' -100 mS near 42 GHz is more
than the stopper's path can beat through 100 pH, so the MIM's own leg must carry the conductance.
With 0.3 pF alone the track node read -1.65 ohm at tt (bias_nodes on the schematic core), and from
the bases' admittance a MIM of 0.3 to 1 pF with no resistor left the track between -2.4 and -72 ohm
at the worst corner and wiring. 0.6 pF with 5 ohm in its leg keeps the track's total conductance
positive at every frequency to 200 GHz, at 20 and 40 pH of track and 0 to 100 pH outside. The
divider needs no such resistor: its bases' -5.6 mS is beaten by the stopper's path (about 16 mS near
45 GHz behind 100 pH), and 1 pF there holds both track values.

With that arrangement every bias-node row holds at the five corners (``signoff sim
signoff/aqc24.toml bias_nodes --corner tt,slow_hot,slow_cold,fast_hot,fast_cold``, extracted core,
10 MHz to 200 GHz at 200 points a decade). Figures are the least Re Z in ohm. The node figure is the
least over the outer bypass with 0, 50 and 100 pH and the track node with 100 pH outside and the
track at 20 and 40 pH. Near +0.054 ohm it is the series resistance of the kit's MIM model at the
frequency where the bypass dominates.

===========  ==========  ==================  ==========  ==========  ==================  ==========
Corner       vbc node    vbc track 20/40 pH  vbc branch  vbcasc      vbcasc track        vbcasc
                                                         node        20/40 pH            branch
===========  ==========  ==================  ==========  ==========  ==================  ==========
tt           +0.054      +0.054 / +0.054     +49.3       +0.055      +1.85 / +1.54       +50.2
slow_hot     +0.054      +0.054 / +0.054     +52.0       +0.055      +2.08 / +1.77       +53.0
slow_cold    +0.054      +0.054 / +0.054     +53.1       +0.055      +2.13 / +1.70       +53.9
fast_hot     +0.054      +0.054 / +0.054     +45.4       +0.055      +1.54 / +1.40       +46.3
fast_cold    +0.054      +0.054 / +0.054     +46.6       +0.055      +1.59 / +1.37       +47.4
===========  ==========  ==================  ==========  ==========  ==================  ==========

A kick of 2 mA for about 10 ps into each track shows how fast it rings down (``make base-kick``,
record base_kick, extracted core, 100 pH outside). The divider's track rings near 120 to 135 GHz with
a swing ratio of 0.18 to 0.46 a period (5 to 10 ps decay time constant) at its 20 pH estimate, and
near 84 to 99 GHz with 0.35 to 0.68 (11 to 26 ps, fast_cold worst) at 40 pH. The combiner's track,
with Rdamp in its leg, gives 0.012 to 0.052 at 20 pH and 0.22 to 0.25 at 40 pH. The divider's MIM
would take a leg resistor of its own if its track turns out longer than estimated.

**The divider's bypass wiring broke a mismatch draw's operating point.** With the stopper in place,
sample 9 of the configuration's seeds at tt stopped the trim search with "singular matrix: check node
xdut.vbc" in one code's first Newton step. The testbench's wiring inductance (lbypass, 0 in the
product) sat between vbc and Cb, so vbc carried an inductor branch to a node that only Cb reaches. The
same deck with the inductor on Cb's ground side solves without the warning, and that is where it now
sits. The combiner's bypass and feed inductors are unchanged.

**Grounding the combiner's bases raised the gain, and the drive came back down.** With the MIM in
place the tone at the antenna came back to -5.71 dBm at slow_cold and -5.78 dBm at slow_hot, and S21
at tt rose from 3.71 to 4.93 dB. The divider's input step-up went from 250 to 200 ohm (Rsh 360 ohm,
C1 76 fF, L1 415 pH), about 1 dB less drive at Q1's base. That leaves -6.43 dBm at slow_cold and
-6.40 dBm at slow_hot against the specification's -7 dBm, and S21 at tt 3.75 dB (S21*S32 +10.6 dB).
All from ``signoff sim signoff/aqc24.toml tone --corner slow_cold`` (and slow_hot) and ``sparam
--corner tt`` on the extracted core.

**The balances were re-placed with rbal's fixed branch.** NB's series MIM keeps the code line through
zero and is left as it was. Rfix's length moves every corner's balance along the line together. We
ran the sparam bench at the five corners for four lengths and kept the one with the least largest
S31 (``signoff sim signoff/aqc24.toml sparam --corner tt,slow_hot,slow_cold,fast_hot,fast_cold
--samples 0``, extracted core):

=========  =======  =========  ==========  =========  ==========  =================
Rfix l     tt       slow_hot   slow_cold   fast_hot   fast_cold   worst, band
=========  =======  =========  ==========  =========  ==========  =================
1.640 um   -26.79   -31.53     -27.29      -33.66     -34.03      -26.75 (tt)
1.630 um   -28.35   -33.16     -27.94      -31.70     -30.37      -27.51 (slow_cold)
1.625 um   -29.25   -34.09     -28.24      -30.63     -28.99      -27.79 (slow_cold)
1.620 um   -30.26   -35.11     -28.51      -29.59     -27.79      -27.55 (fast_cold)
=========  =======  =========  ==========  =========  ==========  =================

S31 is in dB at 24.125 GHz at each corner's own code (2, 4, 4, 1 and 1). At 1.625 um the fast corners
sit about 0.2 code below code 1 and typical about 0.35 code above code 2. Their half-step figures
(``s31_half_step_db``) are -22.9 and -21.7 dB at fast_hot and fast_cold, set by S21*S32 of +12.0 and
+13.1 dB there and not by the placement.

**The mismatch row's margin depends on the draw.** The two MIMs and three rppd add draws to the kit's
mismatch stream, so every later device draws differently and the configuration's twenty samples
became a new set. With the cascode bases' parts alone (the bias block's replicas still single), the
worst of twenty was -18.67 dB at tt, -19.10 dB at fast_hot and -17.84 dB at fast_cold against the
specification's -20 dB (``signoff sim signoff/aqc24.toml sparam --corner tt --samples 20``, and
fast_hot, fast_cold; extracted core). Sample 9 left a residual off the code line that no code reaches
(at tt codes 2 and 3 gave -18.7 and -17.7 dB, at S21*S32 of +11.5 dB), and sample 13 at the fast
corners had S21*S32 of +14.1 dB with its balance half a step from a code. On seed 1001 the same
circuit gave -23.83 dB at tt and -24.05 dB at fast_cold, and the design before this change -23.62 dB
at tt, so the new parts did not make a fresh draw worse. Three runs on a copy took the new parts
apart at tt with the same draws: the combiner's MIM held off at RF by a 1 H track (-19.80 dB), the
divider's likewise (-17.92 dB), and the divider's earlier drive (-17.46 dB). None of them is the
cause.

The bias block's replicas of four instances change the stream once more. On the circuit with both
changes the worst of twenty is -22.7 dB at tt and -21.4 dB at worst (fast_hot, sample 3), so the row
is met (``signoff run signoff/aqc24.toml``, extracted core). A worst of twenty that moves by 3 dB
from one set of draws to the next leaves 1.4 dB of margin that we cannot count on. Smaller steps
where the fast corners fall (unequal branch weights) and less gain at the fast corners are the
levers left.

**A mismatch draw lost the bias operating point.** Sample 13 of seed 1001 stopped the sparam bench at
slow_hot and slow_cold with a singular matrix at the inner node of Rzerocomb, and an HBT's
self-heating limiter got NaN. Every operating point of the whole circuit, the nominal ones too, failed
its first Newton try and was then found by dynamic gmin stepping. The lines that void a run were
printed during that lost first try, never during the gmin stepping that follows it.

At 85 C the first try cannot succeed in any circuit that holds an Nx = 1 npn13G2. In hand decks, a lone
diode-connected Nx = 1 device on a 20 kohm resistor fails it from 66 C up (64 C passes) at every HBT
corner, and so does a device with its base grounded, while Nx = 10 and selft = 0 pass. ngspice's VBIC
starts every device at the same junction guess (Vbe at Vcrit, the internal base-collector at -Vcrit),
whatever its nets, and with the 11 kohm thermal resistance of an Nx = 1 device the first solve puts
NaN on the thermal node (the "temperature limiting function" message). The NaN then runs through
the matrix, and in 2 of 100 draws of seed 7301 at slow_hot the pivot search stopped on it and
printed a singular matrix (sample 96 at Rzerocomb's inner node, sample 44 at Rbs's, in the 27 C
pass). At 27 C and -20 C the first try fails as well, through the bias block's PMOS mirrors, which see
the whole supply as Vsg while their gates are still at 0 V: the bias block alone on resistor loads
fails it, the core on fixed bias voltages passes, and taking out the PTAT branch's mirror (Mcopyc)
lets the whole circuit pass at tt.

We fix the simulation, not the circuit. Every bench starts its operating points with gmin stepping
(``options = "noopiter"`` in the benches' spice section), which skips the first try that was always
lost and changes no operating point, so nothing moves in Q1's or the pair's current. The circuit
itself has one operating point and reaches it from zero: the power-up testbench ramps the supply and
IREF together over 1 us, and at every corner it settles within 1 % of its operating point less
than 4 ns after the ramp (see Benches). Start-up paths were tried before and cost current: a 400 kohm rhigh from
each gain node to its follower's emitter took 1.6 % from the pair, and 20 kohm from the reference
collector to ground took more than half of IREF. ``make bias-draws`` solves the search's operating
points 100 times at each slow corner and counts the lines that void a bench run, and prints the
supply current of the last operating point beside the count so that the draws can be seen to act.

**Eight instances in the pair's replica lost operating points in the cold.** With the gmin-stepping
start, dynamic gmin stepping failed at -20 C in 2 of 100 draws of seed 7301 at slow_cold and in 2 of
20 draws of seed 4242 at fast_cold (in one of them true gmin stepping failed as well and source
stepping found the point), while slow_hot, tt and seed 1001 at both slow corners had none. No node
was near floating (the solutions at gmin 1e-9 and 1e-12 differ by less than 1 mV anywhere). A finer
gmin factor (5) or gmin at 1e-11 cleared those four draws, but each failed one or two others of 108
corner operating points drawn again from the same seeds, so neither was kept. With four instances
in the pair's replica the same 108 points pass.

The draws on the four-instance block, each solving the search's 16 operating points
(``signoff sim benches/bias_draws.toml search_op --corner CORNERS --samples N --seed SEED``):

=====  ===================  ==========  =========================
Seed   Corners              Draws       Draws with a voiding line
=====  ===================  ==========  =========================
7301   slow_hot, slow_cold  100 each    0
1001   slow_hot, slow_cold  20 each     0
4242   tt, fast_cold        20 each     0
=====  ===================  ==========  =========================

These draws ran on the bias block alone with the core before its cascode-base MIMs. On the circuit
with both, ``make bias-draws`` (seed 7301, 100 draws at each slow corner) again finds every operating
point with no voiding line (``doc/records/bias_draws.txt``).

**make sim stopped in a fresh clone.** signoff reads build/layout/core.gds for the extracted core,
but sim depended only on the netlists, the venv and the model. Every simulation target now depends
on the whole build.

**Values given with --at were overridden.** signoff writes them as .param lines in the header, but
the fixture and the coil model set their defaults later, and in ngspice the later .param wins. The
command benches write tx_dbm, iref_dc and coil_spread again after the circuit. The decks keep the
defaults.

**A zero coil spread must draw nothing.** agauss takes a number from the stream of the kit's
mismatch even with no spread, which would shift every sampled run. The coil's factor is drawn only
where coil_spread is above 0.

**A 2 % spread on every coil breaks the mismatch row.** At tt the worst S31 of 20 samples goes from
-24.8 dB (the kit's mismatch alone) to -17.1 dB, and 2 samples miss -20 dB (record coil_spread; on
the design before the combiner's stopper it was -24.2 against -15.2 dB, with 6 misses). The
model's split drew only the two L-network coils and got -19.6 dB, so the divider's and the combiner's
coils carry most of it. rbal's steps are real and cannot cancel a reactive imbalance, so the coils
must match better than 2 %.

**The TX overdrive margin shrank.** Before the combiner's stopper, Q2 reached 1.6 V at about -4.1 dBm
at fast_cold, so the absolute-maximum TX level was -5 dBm (record tx_overdrive). The divider's drive
raised to win back the tone took Q1 to 1.6 V at about -5.6 dBm at fast_cold, which left -6 dBm. With
the drive back down, every HBT stays at or below 1.6 V up to -4 dBm at fast_hot (1.574 V, Q2) and
up to -5 dBm at fast_cold (1.567 V, Q1), and Q1 reaches 1.616 V at -4 dBm and 1.673 V at -3 dBm at
fast_cold (``signoff sim signoff/aqc24.toml tone --corner fast_hot,fast_cold --samples 0 --at
tx_dbm=-6,-5,-4,-3``, extracted core). The absolute maximum is therefore -5 dBm, short of the -3 dBm
aimed for. At -3 dBm Q1 and Q2 together need 3.27 V of peak Vce at fast_cold, so moving the cascode
base tap cannot bring both to 1.6 V; the fast corners' drive must come down, which the resistor-ratio
gain is meant to do.
