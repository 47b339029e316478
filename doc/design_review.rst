Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the specification and the
plan and worked each case by hand. A second review of the plan added two cases (S1 and S2). The table
keeps every case, its fix and what covers it now. "Row" means a row of signoff/aqc24.toml or of the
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
       typical, and at 0.30 V: each side's emitter current stays at 2.8 mA or more against 3.5 mA DC
       at every corner); rows duplex_tt and duplex.
   * - R3
     - rbal's switches move NB's phase, and a frozen code drifts with Ron.
     - critical
     - rbal is sized as a complex admittance per code, with Ron at 0.4 of each branch, where drift and
       susceptance tilt are least together; NB's L-network is tuned apart from NA's.
     - Record rbal_admittance at each code and corner; rows s31 and s31_band at every corner.
   * - R4
     - The S31 budget assumed less gain than the plan's own targets.
     - serious
     - S21 and S32 are printed side by side, so the isolation budget can be checked against them.
     - Bench sparam prints s21_db beside s32_min_db; row s31.
   * - R5
     - One HBT a side cannot reach Zd, and single instances fail the mismatch row.
     - serious
     - Every matched device is four or more repeated instances a side (Q2/Q3 four Nx = 1, Q4/Q5 four
       Nx = 10, Q6/Q7 two Nx = 10).
     - Row s31_mismatch (20 seeded samples, each at its own code) at every corner.
   * - R6
     - A model built from one combiner run, with fixed node voltages, reads 8 dB low and cannot do
       load-pull or the rbal split.
     - serious
     - The model is built on the two nodes, and the combiner comes from two runs solved as a 2 x 2
       system.
     - Row model_s31. The model is not built yet, so the row is pending.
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
       least value): 240.7 degrees at typical and 251.8 at slow_hot (schematic,
       ``signoff sim signoff/aqc24.toml tone --corner tt,slow_hot --samples 0``).
     - Row class_ab (tone.conduction_deg from 200 to 280 degrees) at every corner.
   * - S2
     - mu with the third port on 50 ohm hides the TX-to-RX gain that a reflective antenna gives.
     - serious
     - The same three-port data also give each pair's mu with the third port on 73 sampled
       reflections (the centre, and 24 angles at \|gamma\| of 0.5, 0.9 and 1).
     - Row mu_passive (sparam.mu_passive_min) at every corner.
