Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the specification and the
plan and worked each case by hand. A second review of the plan added two cases (S1 and S2). The first
cut was then reviewed from its netlists, benches and records, with its benches rerun at the corners
(F0 to F10), and the plan revised after it was reviewed once more (V1 to V5). The tables keep every
case, its fix and what covers it now. "Row" means a row of signoff/aqc24.toml or of the
locked limits it includes; a record is a bench that no row judges, run by ``make records``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The beta-helper's reference collector sits at two Vbe, about 1.68 V at -20 C and hbt wcs,
       over the 1.6 V Vce limit at 2.625 V.
     - critical
     - Every reference collector sits below the helper's base by a resistor drop, and sinks near vcc
       are stacked devices or sg13_hv_nmos.
     - Row vce (bench dcop) at every corner, which prints each HBT's Vce, the bias block's included.
   * - R2
     - At a 40 ohm node the tone's common mode drives the pair into cut-off (10 mA peak against
       3.5 mA).
     - serious
     - 40 ohm is the combiner's differential input. The nodes sit near sqrt(Zd Zc), which is 75 ohm
       with the Zc of 300 ohm that this pair allows, and the node swing at the tone is about 0.22 V.
     - Record cm_swing (the combiner alone at 0.22 V, the node swing that the tone bench reports at
       typical, and at 0.30 V: each side's emitter current stays at 3.0 mA or more against 3.6 to
       4.8 mA DC at tt, slow_cold, fast_hot and fast_cold; slow_hot stalls, see the design notes);
       rows duplex_tt and duplex.
   * - R3
     - rbal's switches move NB's phase, and a frozen code drifts with Ron.
     - critical
     - rbal is sized as a complex admittance per code. Each switched branch is an rhigh resistor
       (-2300 ppm/K) and a switch at 0.37 of the branch (+4600 ppm/K), so that their drifts cancel;
       NB's L-network is tuned apart from NA's, against the extracted core.
     - Record rbal_admittance at each code and corner; rows s31 and s31_band at every corner.
   * - R4
     - The S31 budget assumed less gain than the plan's own targets.
     - serious
     - S21 and S32 are printed side by side, so the isolation budget can be checked against them.
     - Bench sparam prints s21_db beside s32_min_db; row s31.
   * - R5
     - One HBT a side cannot reach Zd, and single instances fail the mismatch row.
     - serious
     - Every matched device is repeated Nx = 1 instances: Q2/Q3 four a side, Q4/Q5 forty, Q6/Q7
       twenty, interleaved about the antenna axis in the drawn core.
     - Row s31_mismatch (20 seeded samples, each at its own code) at every corner.
   * - R6
     - A model built from one combiner run, with fixed node voltages, reads 8 dB low and cannot do
       load-pull or the rbal split.
     - serious
     - The model is built on the two nodes. Each block's pins are cut apart and driven in turn (the
       combiner from NA and from NB, solved together), and a current into each of the six nodes
       gives the whole circuit's admittance, so that no path outside the cuts is lost.
     - Row model_s31 at every corner (0.002 dB or less); the load-pull record, with one angle of the
       circle run on the transistors at each corner.
   * - R7
     - The trim codes are not equal steps, and none sits at 50 ohm.
     - minor
     - The isolation budget uses the largest half step, and the typical optimum is placed on a code by
       NB's tuning.
     - Record rbal_admittance (the code table); row s31_stretch (printed only).
   * - S1
     - The current budget made the divider class A (360 degrees), so the class-AB technique could be
       missing from a circuit that meets every row.
     - serious
     - Q1 idles at 4.7 mA, well below the peak of its tone current, with an emitter resistor rather
       than a coil (a coil kept it near 280 degrees). The nodes sit at 75 ohm rather than 140 ohm, so
       Q1 needs more current than the case's 3.4 mA. The tone bench reports Q1's conduction angle (the
       clipped sine's angle whose fundamental over mean matches Q1's collector current above its
       least value): 241 degrees at typical and 227 to 264 degrees over the corners, on the extracted
       core (``signoff run signoff/aqc24.toml``, record signoff_run). Q1's idle now rises with
       temperature, 19 % at 85 C, which the 264 degrees at slow_hot reflect.
     - Row class_ab (tone.conduction_deg from 200 to 280 degrees) at every corner.
   * - S2
     - mu with the third port on 50 ohm hides the TX-to-RX gain that a reflective antenna gives.
     - serious
     - The same three-port data also give each pair's mu with the third port on 73 sampled
       reflections (the centre, and 24 angles at \|gamma\| of 0.5, 0.9 and 1).
     - Row mu_passive (sparam.mu_passive_min) at every corner.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F0
     - S21 x S32 spread 9.6 dB over the corners (+3.7 dB slow_hot to +13.3 dB fast_cold), so one code
       step at fast_cold was worth -15.9 dB of S31 and the corner failed on quantisation alone.
     - critical
     - The pair's and Q1's replica mirrors run from IREF x Rsil/Rppd, which rises about 3000 ppm/K,
       so gm holds over temperature. NB's L-network places the corners' balances near codes 1, 3 and
       4 (fast, typical, slow). The spread is now 5.3 dB, not the +4 to +6.5 dB window, and the S31
       rows are met at every corner (see the design notes, Corners).
     - Rows s31, s31_band and s31_mismatch; figure sparam.s21s32_db at every corner; record
       alignment (S31 half a step from the chosen code).
   * - F1
     - Under the tone the pair reached 1.76 V of peak Vce at fast_hot, because the cascode bases
       followed vcc.
     - serious
     - Each cascode base is a diode-connected HBT on the tap of an rppd divider, so the CE collectors
       sit at 0.3 of vcc plus a fixed drop and move about 0.1 V over the supply range. A base wholly
       on ground does not fit the headroom at slow_cold (design notes, Bias).
     - Own row vce_tone (tone.vce_peak_v at most 1.6 V) at every corner.
   * - F2
     - The conduction angle moved in 11.25 degree steps and counted the hot tail of Q1's current.
     - serious
     - The angle of the clipped sine whose fundamental over mean matches Q1's current, from a DFT
       over 100 cycles; 32 and 128 samples a cycle agree within 2 degrees.
     - Row class_ab; pytest cases of clipped sines of known angle.
   * - F3
     - mu_min was 1/\|S11\| of the 2 kohm bleeds and said nothing of the active devices.
     - serious
     - The sparam bench prints the largest \|S11\|, \|S22\| and \|S33\| from 10 MHz to 60 GHz.
     - Own rows s11_wide, s22_wide and s33_wide (below 1) at every corner.
   * - F4
     - The replica loops' stability was not shown.
     - serious
     - A loop deck opens each loop at the replica's sense pin and prints its phase margin.
     - Own row loop_phase_margin (45 degrees or more) at every corner; bias_step kept.
   * - F5
     - V(iref) reached 1.77 V at slow_cold and the sink HBTs sat at 0.415 V.
     - minor
     - The sinks are gone, the helper runs at 11 uA and the ballasts are 500 ohm.
     - Own row vce_min (0.5 V or more); dcop prints v_iref_v and every HBT's Vce (record
       noise_and_vce).
   * - F6
     - The balun carried all of its loss in series, 16 ohm a primary half at DC.
     - minor
     - Only x/300 of each primary half's loss is there at DC; the rest is shunted at DC by a coil
       that is open at 24 GHz. The secondary keeps its loss in series, so that RX is no lossless short
       at low frequency.
     - Record balun_cmrr.
   * - F7
     - The product code's figures were untested where it matters (S13 printed as s31 passed).
     - serious
     - Figures are tested functions; a three-port with every entry different, a bilateral mu worked
       by hand, a reactive termination that pulls mu below 1, NaN raises.
     - pytest.
   * - F8
     - The tail-coil fault claimed that the common mode reaches RX.
     - minor
     - The fault is now a unit slip (Lc written 1.2p for 1.2n), whose comment says what it breaks:
       the pair's common-mode input collapses and loads both nodes.
     - Fault tail_coil_pico, caught by row s22.
   * - F9
     - Stale documents: the removed damper, the R5 sizes, the S32 note, a column with no record.
     - minor
     - Corrected; ``make records`` also writes the table of the last ``signoff run`` with its
       commit.
     - This table; record signoff_run.
   * - F10
     - The README lacked ``make test``; ``make sim`` printed twice and never the tt mismatch row; an
       unset PDK_ROOT gave a bare error.
     - minor
     - Each fixed.
     - ``make sim``, ``make test`` and ``make`` without PDK_ROOT, run by hand.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - fT of slow_hot against fast_cold differs about 5 dB at any current density, so current
       density cannot flatten the gain.
     - critical
     - Current density was dropped as a lever; the bias holds gm over temperature instead.
     - Figure sparam.s21s32_db at every corner.
   * - V2
     - The +5 to +8 dB window does not close; the ceiling is about +6 dB.
     - critical
     - The window is +4 to +6.5 dB, with the tilt in quadrature and the worst alignment recorded.
     - Record alignment (S31 half a step away at every corner).
   * - V3
     - Forty Nx = 1 a side at 0.3 mA each would take 75 mW.
     - serious
     - Nx = 1 is kept for mismatch only; the pair runs at 4.3 mA a side at 27 C.
     - Row pdc.
   * - V4
     - rbal's drift is the switch, not rppd.
     - minor
     - Switch near a third of its branch, against rhigh of opposite slope.
     - Record rbal_admittance (drift of each frozen code from -20 to 85 C).
   * - V5
     - Stale lines in the plan.
     - minor
     - Corrected in the plan.
     - None needed.

Review of the signed-off design
-------------------------------

The signed-off design was reviewed from its netlists, its extracted core, the model and the
documents, with its benches rerun one corner at a time, a second mismatch seed, internal nodes driven
by a test current, and the README followed from a fresh clone with an empty HOME. The cases below are
the ones taken up so far. W13 to W15 and W17 to W20 are still open, W9 is open with three
attempts recorded, and W5 is
open in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With 1 A AC into vbcasc at tt, Re Z is negative from 7.5 to 37.6 GHz (-0.48 ohm at 31.7 GHz)
       behind the ideal 1.35 pF bypass, and -16 to -26 ohm with 50 or 100 pH in series with it, so
       the drawn part would oscillate. The bases of Q6 and Q7 alone reach -41 ohm near 17 GHz. The
       divider's vbc reads -3.5 ohm with 50 pH and -223 ohm with 100 pH, and the bases of Q2 and Q3
       alone reach -256 ohm near 9 GHz.
     - critical
     - A local MIM on each pair's shared base track inside the core and a 50 ohm rppd stopper from
       the track to the outer bypass, in div_hbt and comb_hbt (Y1 and Y3 below). The combiner's
       earlier 53 ohm stopper with a 1.5 nH coil is gone.
     - Bench bias_nodes, 10 MHz to 200 GHz at 200 points a decade: rows vbcasc_node, vbc_node,
       vbdiv_node and vbcomb_node (0 ohm or more with 0, 50 and 100 pH, and each track at 20 and
       40 pH) and vbcasc_branch and vbc_branch (+5 ohm or more through the stopper) at every corner.
   * - W2
     - Typical parts sit between codes, and the code is held at supplies and temperatures that no
       corner runs: code 3 held at -20 °C and 2.625 V left 1.6 dB at tt.
     - serious
     - The sparam testbench also holds the corner's code at -20 and 85 °C, each at 2.375 and 2.625 V.
       On the previous circuit the worst held point was -27.0 dB (tt, 85 °C, 2.375 V). With the unary
       array, NB's network (635 pH, 15.7 µm) puts the code line through zero and rbal's fixed branch
       (Rfix 1.765 µm) puts typical on code 4, the fast corners on 2 and the slow corners on 5, which
       gives the least largest S31 over the corners and the held points. Typical is not moved further
       for the stretch row, which is printed as it falls.
     - Own row s31_held at every corner (both corners of a process give the same figure).
   * - W3
     - Each bias replica is one Nx = 1 instance, so one area draw (1.12) moves the pair's current
       7.9 %. S32 has a sigma of 0.56 dB at tt.
     - serious
     - Qref, Qcopy, Qptatd, Qptato and the replicas of Q1 and of a pair side are four Nx = 1
       instances each, with their resistors, mirrors and compensation repeated alike. Eight in the
       pair's replica lost operating points in 4 cold draws and was set back to four. S32's sigma
       at tt went from 0.53 to 0.27 dB.
     - Rows s32_mismatch (S32 over 20 samples at every corner) and duplex_mismatch (echo gain over 20
       samples at slow_hot, where it is least).
   * - W4
     - The IREF window was not stated. At a crossing S32 was 2.60 dB at 80 uA.
     - minor
     - The datasheet states the window and the pin's compliance: every row swept holds from 90 to
       120 uA at the slow corners (the antenna power sets the floor near 88 uA, S31 at slow_cold
       the ceiling near 128 uA), and the pin needs 1.72 V of compliance.
     - Record iref_sweep (80 to 140 uA at slow_hot and slow_cold). The fast corners were not swept.
   * - W5
     - Q2's peak Vce reaches 1.64 V at -3 dBm and 1.76 V at 0 dBm at fast_hot.
     - serious
     - Partly fixed. With the combiner's bases grounded the divider's drive came down by about
       1 dB, and every HBT stays at 1.6 V or less up to -5 dBm at fast_cold and -4 dBm at fast_hot,
       so the absolute-maximum TX level is -5 dBm, short of the -3 dBm aimed at. At -3 dBm Q1 and
       Q2 together need 3.27 V of peak Vce at fast_cold, so no cascode tap serves both, and the
       fast corners' drive must come down. Listed in signoff/pending.
     - Record tx_overdrive (-6 to 0 dBm at fast_hot and fast_cold, every HBT's peak Vce).
   * - W6
     - rbal's dummy on NA's side is floating metal, and NB's network absorbs rb's capacitance by a
       retune.
     - minor
     - Described as it is: the dummy's pieces float and load nothing (8 fF to ground in all,
       0.01 fF to na), so it matches the metal pattern only. NB's own L-network takes rb's load.
     - README and datasheet, Layout.
   * - W7
     - Coils never mismatch. 1 % on one Lr moves the balance 0.25 code.
     - minor
     - The coil model takes a per-instance spread of L (coil_spread, default 0, one draw per
       instance from the run's seed).
     - Record coil_spread (S31 at tt over 20 samples, the kit's mismatch alone and with 2 % on every
       coil).
   * - W8
     - rbal's switched branches were rhigh, where the specification asks for an rppd array.
     - serious
     - rbal is Rfix and ten identical rppd units, each over a 5 µm sg13_hv_nmos, in thermometer order
       (gate1 to gate4 one unit, gate5 to gate7 two). The bias block holds the gates at a level that
       keeps a replica switch's Ron at a fixed ratio to an rppd (600 Ω at tt for 5 µm), and a decoder
       of NAND gates and inverters, running from that level, steers each gate between the level and
       ground. The hold error is within ±1.2 % from -20 to 85 °C at both supplies at every process,
       the level keeps 0.63 V below the supply at ss, 85 °C and 2.375 V, and its loop has 79° of
       phase margin or more. A frozen code drifts 0.11 step or less up to code 6, the highest that a
       slow mismatch sample chooses, and 0.14 at code 7.
     - Own rows ron_hold_high, ron_hold_low, level_headroom and gate_decode (bench gate_level), the
       level loop in loop_phase_margin, and record rbal_admittance (each code's admittance and drift
       with the bias block's level).
   * - W9
     - A second seed put the worst of 20 mismatch samples at -19.8 dB (fast_hot) and -20.0 dB
       (fast_cold).
     - critical
     - Open. Finer steps where the fast corners fall took their half step from -21.8 to -25.3 dB
       (fast_cold), but the worst samples carry a residual across the code line, which no code
       reaches. On the configuration's seeds the worst of 20 is -19.1 dB (slow_cold), so the
       specification's row misses and is listed in signoff/pending. That residual comes from the bias
       block's HBT mismatch, which moves Q1's and the pair's currents, in one of the two worst samples,
       and from Q6 and Q7's in the other. Two more attempts (NB's
       network made equal to NA's with a coil at rb, and the tail coil) did not move it. The three
       attempts are in the design notes (Corners).
     - Row s31_mismatch on the configuration's seeds; record mismatch_seed (seed 5150, 20 samples at
       every corner, make mismatch-seed), where the worst is -21.4 dB (fast_cold) and -22.0 dB
       (slow_cold), against -18.2 dB for the previous circuit on the same seed.
   * - W10
     - Seed 1001, sample 13, at slow_hot and slow_cold: "singular matrix" at the inner node of the
       bias block's comb compensation resistor, with an HBT's self-heating limiter given NaN.
     - critical
     - The NaN comes from the simulator's first Newton try, which is lost at 85 C for any Nx = 1
       npn13G2 and at 27 and -20 C through the PMOS mirrors' gates at 0 V, and its debris printed the
       singular matrix. Every bench starts its operating points with gmin stepping (Y4), and the
       power-up testbench shows the circuit reaching its point from zero.
     - Record bias_draws and rows powerup_settling and powerup_end (Y4).
   * - W11
     - aqc24.toml had six corners and the crossings configuration eight.
     - serious
     - aqc24.toml runs the five corners of the specification. The crossings have a configuration of
       their own outside signoff/ (benches/crossings.toml), with the four crossings and no rows, and
       both share the cells and benches of benches/benches.toml.
     - signoff validate; record crossings.
   * - W12
     - model_s31 took the whole circuit's six-node admittance, so it could not fail.
     - critical
     - Every block cut at every joining pin, solved from its own runs and assembled by nodal analysis.
     - Row model_s31; pytest, tests/test_blocks.py.
   * - W16
     - ``make sim`` in a fresh clone stopped because build/layout/core.gds was missing.
     - serious
     - Every simulation target depends on the whole build, and the README opens its usage with
       ``make``.
     - Tried from a fresh clone with an empty HOME (``make sim``, then each target of the README).
   * - W21
     - The trim search reading the antenna for RX, and tx_isolation with its sign flipped, passed
       every test.
     - serious
     - The port choice (sparams.isolation_drive, sparams.s31) and the tone formulas
       (tone.isolation_db, tone.echo_gain_db) are functions of the product package.
     - pytest, tests/test_ports.py: a swapped-port case and known-sign cases, each of which fails on
       its break.

Review of the stopper landing
-----------------------------

The design with the combiner's stopper coil was reviewed in a clean clone with an empty HOME, with
hand decks on the extracted core, three more mismatch seeds, the benches' code mutated in a copy, and
every document read against the run. The plan was then revised and read once more (Z1 to Z4, below).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The divider's tied cascode bases are a Colpitts in common mode, because Lr leads to Q1's
       collector, a current source. vbc read -212 ohm at tt and -305 ohm at slow_hot with 100 pH in
       series with Cb, and the branch -249 ohm.
     - critical
     - A 1 pF MIM on the shared base track of Q2 and Q3 inside the core and a 50 ohm rppd stopper
       from the track to Cb, both in div_hbt. The MIM's plate is a core pin of its own, joined to
       the track through its estimated 20 pH.
     - Rows vbc_node (0, 50 and 100 pH outside, and the track at 20 and 40 pH with 100 pH outside)
       and vbc_branch (through the stopper), 10 MHz to 200 GHz, every corner: +0.054 ohm and
       +45 ohm or more. Record base_kick.
   * - Y2
     - The bias-node bench stopped at 60 GHz at 100 points a decade, below the 50 pH resonance at
       73 GHz and past the -369 ohm peak, and read the branches only to 38 GHz.
     - serious
     - The bench sweeps 10 MHz to 200 GHz at 200 points a decade, reads each branch from the outer
       bypass's side through its stopper, and judges each shared base track at 20 and 40 pH with
       100 pH outside. A short current kick into each track records how fast it rings down.
     - Rows vbcasc_node, vbc_node, vbcasc_branch, vbc_branch, vbdiv_node and vbcomb_node at every
       corner. Record base_kick (make base-kick).
   * - Y3
     - The combiner's 1.5 nH stopper coil floated the bases' common mode (53 + j227 ohm at 24 GHz),
       and a lumped coil has no self-resonance where it decides stability.
     - serious
     - The coil is gone. Q6 and Q7 get the divider's arrangement, with a 0.6 pF MIM and 5 ohm in its
       leg, since their bases reach -73 to -103 mS near 40 GHz and an undamped MIM with its track
       rang. The divider's drive came down by about 1 dB (input step-up from 250 to 200 ohm).
     - Rows vbcasc_node and vbcasc_branch at every corner, rows tx_power, vce_tone, s31 and
       s31_band. Record base_kick.
   * - Y4
     - Every operating point failed its first Newton step, and a draw lost the bias point.
     - serious
     - The first try is lost by the simulator at 85 C for any Nx = 1 npn13G2 (VBIC's common
       junction guess against its 11 kohm thermal resistance), and at 27 and -20 C through the PMOS
       mirrors' gates at 0 V. Every bench starts its operating points with gmin stepping (noopiter),
       which moves no operating point. The circuit is shown to reach its point from zero by a 1 us
       ramp of supply and IREF together.
     - Rows powerup_settling and powerup_end at every corner. Record bias_draws (make bias-draws):
       200 draws at the slow corners (seed 7301), none with a voiding line.
   * - Y5
     - With the antenna read for RX in bench.isolation_at or bench.search, ports swapped in
       bench.port_table, or the sign flipped in the tone bench's call, every test passed.
     - serious
     - The search, sparam and tone benches take the circuit builder as an argument, and tests drive
       them on a known trimmed three-port (tests/cases/trimmed_three_port.cir).
     - pytest, tests/test_benches.py. Each of the four slips, applied to a copy, fails 1 to 5 tests.
   * - Y6
     - README and the datasheet gave figures of an older circuit.
     - serious
     - doc/tables.py writes README's results table and the datasheet's tables from the sign-off
       run's values and the records, stamped with the commit, and fails on a missing row, corner or
       value. make check runs it after the sign-off run.
     - pytest, tests/test_tables.py (a known run and a missing corner). Records rerun on the
       final circuit are listed in README.
   * - Y7
     - The fast corners' mismatch sits on the quantisation floor: their half step is -22 to -23 dB.
     - serious
     - Open, with W9. On the circuit with both local MIMs the fast corners' half step is -23.0 dB
       (fast_hot) and -21.8 dB (fast_cold) at S21·S32 of +11.9 and +13.0 dB.
     - Row s31_mismatch (worst of 20 at every corner).
   * - Y8
     - The coil spread that the mismatch row tolerates was not stated.
     - minor
     - The datasheet states the matching the coils need, from the record.
     - Record coil_spread (0.5 and 1 % at tt and both fast corners): at 0.5 % the worst of 20 is
       -22.7 dB at tt and -18.0 dB at fast_hot, so the fast corners need better than 0.5 %. Listed
       in signoff/pending.

Review of the plan revised for Y1 to Y8
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - NB's MIM moves S31 at about 60 degrees to the code line, so it cannot move a balance onto a
       code.
     - serious
     - The balances are placed along the code line by rbal's fixed branch (Rfix 1.625 um long, from
       a sweep of four lengths at the five corners). NB's MIM is unchanged and keeps the line through
       zero.
     - Rows s31 and s31_band at every corner. The sweep is in the design notes (Hazards).
   * - Z2
     - One drive cut cannot serve typical's step and the slow corners' tone at once.
     - serious
     - The cut was sized from the tone at both slow corners with the MIMs in place: -6.4 dBm at
       slow_hot and slow_cold against -7 dBm.
     - Row tx_power at every corner.
   * - Z3
     - The local track's inductance was in no netlist that a row runs.
     - serious
     - Each MIM's plate is a core pin of its own (vbcmim, vbcascmim), joined to its track in the
       divider and the combiner through ltrack (20 pH, from a straight-bar estimate of the half
       track).
     - Every row runs with it. Rows vbc_node and vbcasc_node judge the track at 20 and 40 pH.
   * - Z4
     - The leaves lacked the new devices, so LVS would fail.
     - minor
     - The MIMs, the stoppers and the combiner's damping resistor are in div_hbt and comb_hbt, with
       the stopper's outer end as the leaf's bias pin.
     - signoff run signoff/aqc24_core.toml: DRC, LVS and the extracted core's S31 row.
