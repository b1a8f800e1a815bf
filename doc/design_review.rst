Design review of hfus_lna
=========================

hfus_lna is a 50 ohm matched noise-cancelling LNA for 30 to 100 MHz
ultrasound transducers on ihp-sg13g2 at 3.3 V. A shunt-feedback main stage
(Q1, Q1C, M1C with the P1 load and the D1, D2 level shift) sets the match and
the gain, and an auxiliary common-emitter path (Q2 with RE, Q2C and M2C) cancels the
main stage's noise at OUT through the follower M4 and R4.

The design review of the first plan worked from the plan and the
requirements by reading and calculation, before anything was built, and a
second review of the plan added three cases later. The review of the
second revision added rows 20 to 25, and a review of the first cells added
rows 26 and 27. The review of the sized block added rows 28 to 33. It ran
the design as the sizer left it in an ngspice deck of its own, with kit
devices in the signal path and the seven bias lines as ideal sources, and
worked out the other figures from the sized values and the device
tables. This table keeps every finding with the test or run that must
cover it.

The project today holds the crate with its SPICE writer and the first two
cells, main_stage (Q1, Q1C, M1C) and aux_stage (the Q2 and Q2C arrays with
RE), which are entered in signoff for drc, lvs, pex and lef, together with
the resistor check, the wiring model, the device tables and the sizer. The
whole hfus_lna schematic with its bias, the five benches that measure every
row on it and the prediction check are built too. The whole-block layout,
the faults and the other own checks are not, so many rows name a covering
test that comes with a later part. The schematic runs of rows 16 to 18 are in ``studies/second_review`` and use
ideal bias sources, so their figures hold for that stand-in only.

.. list-table:: Findings and their covering tests
   :header-rows: 1
   :widths: 4 14 26 10 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - 1
     - HD2 misses -45 dBc at the cold fast corner
     - At the fast corner and -20 C, with 200 mVpp at OUT, VT is 1.19 times
       smaller and RF and an rsil degeneration shrink at bcs, so the
       auxiliary path alone gives about -40.7 dBc.
     - Blocks the hd2 row
     - HD2 is sized at that corner. RE is drawn in rppd, as the bias
       reference will be, so gm2 x RE stays flat. The HD2 study budgets each
       contributor and aims at -48 dBc on the schematic.
     - In part. The hd2 bench measures HD2 on the schematic at all nine
       points, -47.42 dBc at worst at the fast corner and -20 C (``signoff run`` of 2026-12-22), and
       ``limen-sizer check predict`` prints it beside the predictor's, which
       lies -2.13 to +0.42 dB from it. spec:hd2 on the extracted block comes
       with the whole-block layout, and the budget by contributor with the
       HD2 study. Pending rows hfus_lna:spec:hd2 and limen:study:hd2.
   * - 2
     - The level-shift diodes add HD2 that is not cancelled
     - D1 and D2 carry the whole input signal current (about 76 uA peak on
       0.47 mA), which puts about -52 dBc of second harmonic at Y at typical.
     - Erodes the hd2 margin
     - The predictor models the diode term. The tap current NT rises to
       about 1 mA, or one diode becomes a resistive shift.
     - Not built yet. Comes with the HD2 study's table by contributor, which
       can use the hd2 bench.
   * - 3
     - Bias-core noise reaches OUT through the mirrors
     - At the slow corner and 85 C, a 100 uA core's current noise, mirrored
       40 times into PZ and seen at Z, adds about 40 to the noise factor.
     - Blocks the noise_figure row
     - Each mirror gate line that feeds the signal path gets an RC filter of
       about 100 kOhm and 1 pF, with the PMOS capacitors returned to VDD. The
       bias lines enter the predictor's noise list.
     - In part. The gate-line filters are in the whole-block schematic, and
       the noise bench with the real bias gives 2.94 dB at worst at the slow
       corner and 85 C (``signoff run`` of 2026-12-22). A listing of each device's noise there is not
       built yet.
   * - 4
     - The current budget held only at 27 C
     - PTAT currents grow 1.31 times at the fast corner and 85 C, so the
       signal path draws about 8.1 mA and the bias 0.5 to 1 mA more. About
       1 mA of typical current is left, not 3.8 mA.
     - Blocks supply_current once linearity spends current
     - The sizer holds the current row at the fast corner and 85 C with the
       bias counted. Only N4 and the bias stacks may come from a flatter
       reference. P1, NT and PZ are mirrored from one PTAT branch (row 18).
     - The sizer counts every branch from VDD, the bias included, and holds
       the current row at all nine points, so a design that passes at
       typical 27 C and fails at the fast corner and 85 C is refused
       (``supply_current_is_held_at_fast_85_c``, tests/size_findings.rs).
       The committed design is predicted at 11.09 mA there, and the op bench
       measures 11.14 mA on the schematic (10.15 mA at typical 85 C)
       (``signoff run`` of 2026-12-22). Pending row hfus_lna:spec:supply_current/schematic.
   * - 5
     - Q2C overstressed while Q2 is off
     - With Q2 off at power-up or after a negative transmit pulse, a PZ larger
       than N4 pulls Z to VDD, and Q2C sees 2.3 to 2.6 V as X returns.
     - Breaks the VCE limit without any row failing
     - The first fix had N4 sink more than PZ sources at every corner. The
       revised plan holds Q2C with M2C instead (row 16), so Z may move
       towards VDD while Q2 is off and PZ may supply all of IC2. The headroom
       check must cover power-up and overload.
     - Not built yet. Comes with the headroom check, with a 1 us VDD ramp
       run until IN settles and a +1 V and a -1 V, 50 ns EMF pulse at the
       typical corner and 27 C, the fast corner and -20 C and the slow corner
       and 85 C. Pending row limen:check:headroom.
   * - 6
     - The halved-mirror fault cannot fail the noise-figure row
     - A fault in the design file is undone by the sizer. Planted after
       sizing, half of Q2's units lose only about 30 % of gm2,eff, and NF
       stays at 2.4 to 3.1 dB.
     - Blocks the faults check
     - Faults are writer patches downstream of the sizer, and each rebuilds
       the flow. The noise-figure entry stays with its miss in
       ``signoff/pending``, and a second entry runs the cancellation check.
     - Not built yet. Comes with the fault entries under signoff's faults
       run and a test of NF and the cancellation residual under the patch.
   * - 7
     - The cascode fault cannot land on Q1
     - M1C pins Q1C's collector near 1.76 V, so a raised Q1C base saturates
       Q1C with Q1 near 1.6 V, and M1C leaves its threshold first.
     - Blocks the faults check
     - The raised bias goes on a bias-core hv cascode above a core npn13G2,
       because M2C, now adopted above Q2C, pins Q2C as M1C pins Q1C
       (row 21).
     - Not built yet. Comes with the cascode_overstress entries on the
       headroom check and spec:hbt_vce. Pending row
       limen:fault:cascode_overstress.
   * - 8
     - The cancellation reference deck removes the follower's bias
     - Deleting Q2, Q2C and RE leaves PZ feeding Z alone, Z rises until M4
       turns off, and the reference output loses the main path.
     - Blocks the cancellation check
     - Only the auxiliary transconductance is nulled, in AC alone, through a
       large inductor at Q2's base held by a large capacitor. Both decks'
       DC points must agree within 1 %.
     - Not built yet. Comes with ``limen-sizer check cancel``, which prints IC2,
       M4's current and V(Z) for both decks.
   * - 9
     - Fault builds, views and the LEF run in the wrong order
     - A patched source without a rebuild leaves LVS and the benches on the
       old build. Views read ``spec/values.csv`` before signoff writes it. A LEF
       written into ``lef/`` is compared with itself.
     - Blocks the faults check and CI from a clean clone
     - Each fault rebuilds from the patched step. The datasheet follows
       signoff and reads ``report.json``. The LEF is written into ``build/`` and
       compared with ``lef/`` through ``[[rebuilt]]``.
     - In part. ``signoff/hfus_lna.toml`` compares ``build/*/*.lef`` with ``lef/*.lef``
       through ``[[rebuilt]]``, and ``.ci/run`` builds from an empty ``build/`` before
       signoff. The fault builds and the datasheet are not built yet.
   * - 10
     - S11 is hard to predict near a good match
     - At a Zin of 54 to 55 ohm, S11 moves about 2 dB per ohm, so the 1.5 dB
       window is under 1 ohm, and IC1 = IP1 - INT doubles any mirror error.
     - Blocks the prediction check
     - The predictor solves DC with each mirror at its own VDS, and the MOS
       tables get a VDS axis. P1 and NT come from one reference branch. The
       Monte Carlo reports the spread of IC1 and S11.
     - In part. The DC model reads every mirror at its own VDS.
       ``s11_follows_ic1_on_its_side_of_the_match`` and
       ``s11_moves_about_1_5_db_for_2_percent_of_ic1``
       (tests/size_findings.rs) move IC1 by 2 % either way. Both are
       listed misses on the committed design, which runs IC1 at 1.87 mA
       (1/gm1 of 16.6 ohm) with a Zin of 43.8 + 17.1j ohm set mostly by the
       load at Y, so 2 % of IC1 moves Zin by 0.16 ohm and S11 by about
       0.03 dB. ``limen-sizer check predict`` (tests/check_predict.rs) runs in
       CI and holds gain, noise figure and S11 within 1.5 dB of the schematic
       at all nine points. S11 lay 0.45 dB at most from the prediction, at the
       typical corner and -20 C (``signoff run`` of 2026-12-22). The Monte Carlo spread of IC1 and S11
       is not reported yet.
   * - 11
     - The hv tables stop short of the body bias in use
     - M1C runs at a VSB of 1.76 V and M4 at up to 2.0 V at -20 C with the
       swing, beyond a 1.7 V sweep.
     - Blocks sizing or erodes the prediction
     - The hv sweeps reach a VSB of 2.4 V and cover VDS. A lookup outside a
       table fails.
     - The hv tables sweep VSB to 2.4 V and VDS from 0.1 to 3.3 V, and
       ``lookups_past_each_edge_fail`` and
       ``lookup_above_a_curve_that_ends_early_fails`` (tests/mos_tables.rs)
       hold that a lookup out of range fails, and so do
       ``lookups_past_the_tables_fail`` and
       ``size_with_a_table_missing_fails_and_names_it``
       (tests/size_findings.rs) for the sizer. ZP predicted against ngspice
       at the fast corner and -20 C is not compared yet.
   * - 12
     - P1 near triode at the slow cold corner
     - At the slow corner, -20 C and 3.135 V, Y reaches 2.85 V and leaves P1
       0.28 V, or 0.22 V at the top of the swing. A P1 in triode moves Zin
       past 83 ohm, where S11 is -12 dB.
     - Erodes the s11 margin
     - P1's VDSAT stays below 0.2 V, and the headroom check covers the
       saturation of every MOS current source.
     - In part. The sizer holds every current source's saturation margin
       at all nine points, and
       ``p1_in_triode_at_slow_minus_20_c_shows_a_negative_margin``
       (tests/size_findings.rs) shows a P1 pushed into triode there as a
       negative ``headroom:P1_saturation``. The committed design holds it,
       with 0.012 V of room at slow -20 C. On the schematic, S11 holds there
       at -12.32 dB (``signoff run`` of 2026-12-22). The op bench does not print P1's VDS and VDSAT
       yet.
   * - 13
     - Little phase margin with the input open
     - The loop has about 80 degrees with a 50 ohm source, but an unplugged
       transducer leaves only its capacitance at IN.
     - Erodes robustness
     - A loop-gain bench runs with the 50 ohm source and with the
       transducer's capacitance alone, and needs at least 45 degrees. Row 17
       asks that it gate CI.
     - Not built yet. Comes with the loop-gain bench at every corner.
   * - 14
     - The operating-point table was wrong
     - X sits near 0.80 V, and Q2C's VCE ranges from 0.56 to 1.3 V with the
       split of IC2 between PZ and R4, not 1.2 V.
     - Degrades the plan's accuracy
     - The plan's table now gives ranges.
     - In part. ``shunt_feedback_stage_against_ngspice``
       (tests/predictor_ngspice.rs) holds the DC model's VCE of one
       npn13G2 stage within 20 mV of ngspice (0.8217 V both). On the whole
       schematic, ``limen-sizer check predict`` finds the largest VCE within
       25 mV and the supply current within 0.10 mA of the prediction at all
       nine points (``signoff run`` of 2026-12-22). A node-by-node comparison is not built.
   * - 15
     - The CI budget was incomplete
     - The budget had no line for the project's own checks and counted three
       faults for five entries.
     - Degrades the CI budget
     - Own checks get 5 min and the five fault entries 10 min.
     - In part. ``.ci/run`` prints the wall time of each part it runs (installs,
       build and layout, tests, signoff with the spec runs on the schematic,
       and the prediction check). The other own checks and the fault entries
       get their lines when they are built.
   * - 16
     - Second review, case 1. Q2C passes 1.5 V while IN charges after
       power-up
     - With the 10 nF coupling capacitor discharged, IN takes about 12 us to
       reach 0.7 V. Until Q2 conducts, Y sits about 0.3 V high and Z lacks
       the drop of IC2 across R4, and Q2C peaks as Q2 starts. On the stand-in
       this gives 1.57 V (typical) and 1.78 V (fast, -20 C), where the first
       1 us shows 0.99 and 1.16 V. A +1 V, 50 ns EMF pulse gives 1.32 and
       1.59 V.
     - Breaks the VCE limit without any row failing
     - The revised plan adopts M2C, an hv nmos cascode between Q2C and Z,
       as M1C is for Q1C. On the stand-in it holds Q2C at or below 1.01 V and
       Q2 at or below 1.07 V, with gain and S11 within 0.1 dB. M2C holds
       Q2C alone, not Q1 or Q1C (row 34). A clamp across
       Q2C moves the stress onto Q2 (2.4 V). M2C's gate must follow Z
       (row 20). The headroom check must ramp until IN settles with the
       coupling capacitor and add the positive pulse.
     - ``studies/second_review`` (case1 decks) on the stand-in. The covering check is
       not built yet and comes with the headroom check. Pending row
       limen:check:headroom.
   * - 17
     - Second review, case 2. No check fails a block that does not start or
       lacks phase margin
     - The op, ac and noise rows start from ngspice's DC solution. The plan
       runs the start-up transient and the loop-gain bench only outside CI,
       and the 45 degree limit sits only among the risks. A stand-in core
       with no start-up branch reports 91 uA in op at the slow corner
       and -20 C, and on a 100 us ramp it waits for leakage until VDD reaches
       2.65 V.
     - A dead or ringing block passes CI
     - Not built yet. The start-up and stability benches become own checks
       that gate CI. Supply current and IN must reach their operating-point
       values after a fast and a slow VDD ramp at all nine points, and the
       phase margin must reach 45 degrees.
     - ``studies/second_review`` (case2 deck) on the stand-in. The checks are not built
       yet and come with the bias. Pending rows limen:check:startup and
       limen:check:stability.
   * - 18
     - Second review, case 3. NT from a flatter reference moves the match
     - IC1 = IP1 - INT, yet the plan lets NT use a flatter reference than
       P1. From 1.55 mA and 1.0 mA at 27 C, a PTAT P1 with a flat NT gives
       IC1 = 0.31 mA and S11 = -11.9 dB at typical and -20 C on the stand-in
       (0.46 mA and -21.6 dB with NT PTAT). At the slow corner with the
       reference resistor 10 % high, S11 is -5.4 dB against -15.1 dB.
     - Blocks the s11 row
     - Not built yet. P1, NT and PZ are mirrored from one PTAT reference
       branch, and NT leaves the list of currents that may use a flatter
       reference.
     - ``studies/second_review`` (case3 decks) on the stand-in. The sizer
       mirrors P1, NT and PZ from the core's PTAT line (PZ through its own
       degenerated reference fed from the nmos line) and reads each mirror
       at its own VDS (Sizing and prediction, section DC model). On the whole schematic, S11 holds at
       all nine points, -12.25 dB at worst at the slow corner and 85 C
       (``signoff run`` of 2026-12-22). Pending row hfus_lna:spec:s11 until the layout is extracted.
   * - 19
     - Layout. Wire resistance in Q2's emitter path is missing after
       extraction
     - RE is 9.996 ohm at res_typ (ngspice operating point of the kit's
       rppd, W = 20 um, L = 0.5 um), of which its two heads are 3.50 ohm
       (rzspec / w = 1.75 ohm each, 35 %). The drawn Metal2, Metal3 and Via2
       from the four Q2 emitters to RE add 3.37 ohm as the array sees it
       (2.39 to 5.49 ohm over the process range), and 6.18 to 8.85 ohm for
       one unit alone. RE's VSS side adds 2.24 ohm up to the VSS pin. Most of
       it lies in the Via2 blocks at 9 ohm a cut. These figures are
       ``limen-sizer wiring`` on the routed shapes at the process
       specification's target values (``studies/emitter_wiring``). The
       earlier figure of about 1.5 ohm counted a 50 um trunk alone and left
       out the vias. signoff's extracted aux_stage holds 7.39 ohm between
       the Q2 emitters and RE and 2.52 ohm between RE and VSS, and its pex
       notes that Magic extracts no wire resistance to an npn13G2.
     - Erodes the hd2 margin and the Q1:Q2 mirror ratio
     - The sizer counts every emitter path as part of the degeneration. The
       revised plan gives each Q2 unit its own RE at its emitter (row 23).
     - In part. ``limen-sizer wiring`` works out each path from the drawn
       shapes, and ``tests/wiring.rs`` holds it to a hand calculation of
       Q2_1's path and of a plain trunk. The sizer counts a budget of 2 ohm
       for each Q2 unit in series with its RE, and aux_stage's drawn paths
       of 12.9 to 13.6 ohm a unit exceed it. Pending row hfus_lna:spec:s11.
   * - 20
     - Second revision. M2C's gate drifts against Z
     - A three-diode 2.2 V gate rises 0.155 V from typical to slow and -20 C
       while Z falls 0.04 V, so M2C keeps 0.011 V over VDSAT at the bottom of
       the swing, where 0.1 V is asked. A 600 um M2C does worse (-0.019 V).
     - Blocks headroom rule 8 and the sizer's convergence
     - M2C's gate follows Z, as a replica of Y less one M4 VGS or as fewer
       diodes plus a PTAT drop. The sizer sets the gate voltage at every
       point rather than the width, and holds Q2C's VCE at 0.45 V or more at
       all nine points, with Z lowest at the slow corner and 85 C.
     - In part. The sizer sets M2C's gate from a stack whose diode count
       follows the ideal gate best over the nine points, and predicts M2C's
       margin at the bottom of the swing at all nine points
       (``m2c_stack_margin_is_predicted_at_all_nine_points``,
       tests/size_findings.rs). The committed design misses it by up to
       0.044 V at slow 27 C. The check at the bottom of the HD2 swing comes
       with the headroom check. Pending row limen:check:headroom.
   * - 21
     - Second revision. The cascode fault cannot be planted through M2C
     - With M2C's gate at VDD, Q2C reaches only 0.99 V at typical, because
       M2C's source cannot rise above Z.
     - Blocks the cascode_overstress fault
     - The raised gate is planted on a bias-core hv cascode above a core
       npn13G2.
     - Not built yet. Comes with the cascode_overstress entries failing
       ``limen-sizer check headroom`` and spec:hbt_vce. Pending row
       limen:fault:cascode_overstress.
   * - 22
     - Second revision. The headroom check fails a safe design while Q2 is
       off
     - At the fast corner and 85 C, a PTAT PZ of 3.28 mA above a 2.5 mA N4
       drives Z within 0.2 V of VDD for 7.5 us of power-up. PZ is then in
       triode, and every mirror is out of saturation while VDD ramps.
     - A CI gate fails with no fault planted
     - VCE is judged in every run, and MOS saturation only in the operating
       points and over the HD2 transient. The recovery time of OUT after each
       pulse is a datasheet figure.
     - Not built yet. Comes with the headroom check's tests, a PZ in triode
       during the ramp (must pass) and a Q2C at 1.51 V (must fail). Pending
       row limen:check:headroom.
   * - 23
     - Second revision. The drawn emitter wiring weakens the auxiliary path
     - One shared RE of about 10 ohm at L = 0.5 um has 3.50 ohm in its
       heads (35 %, whose -950 ppm/K moves RE against the reference over
       temperature). In today's aux_stage the drawn wiring adds 3.37 ohm on
       the emitter side and 2.24 ohm on the VSS side, 56 % of RE together at
       target values (row 19). The plan's hand model of the first shapes
       gave about 45 % and a cut of about 23 % in gm2,eff.
     - Erodes noise_figure and gain through the cancellation
     - Each Q2 unit gets its own RE of about 40 ohm with L of at least 2 um at
       its emitter. The sizer counts each emitter path, which the tool works
       out from the drawn shapes, because Magic extracts no wire resistance
       to an npn13G2.
     - In part. ``limen-sizer wiring`` works out each emitter path from the
       drawn shapes and is held to a hand calculation of one Q2 unit in
       ``tests/wiring.rs``. aux_stage now has an RE at each Q2 unit (about
       47 ohm, 12.66 um by 2 um from the sizer). Its drawn paths are 12.9 to
       13.6 ohm a unit against the sizer's budget of 2 ohm, and 0.7 ohm
       apart (5 %, against 2 %), so the finding holds for today's cells. The
       predict check on the extracted block comes with the whole-block
       layout. Pending row hfus_lna:spec:s11.
   * - 24
     - Second revision. Q1's emitter path moves the match
     - About 5 ohm from Q1's emitter to VSS in the first main_stage (four
       Via2, a 0.7 um spur and the trunk) raises Zin by about 5 ohm and
       takes S11 at typical from -26.4 to -20.8 dB in a closed-form calculation.
     - Erodes the s11 margin
     - A wide strap and a via farm from Q1's emitter, with a budget of
       0.5 ohm that the sizer counts.
     - In part. ``limen-sizer wiring --cell main_stage --net VSS --to Q1.e``
       gives 5.71 ohm (3.50 to 11.41 ohm over the process range) for
       today's main_stage, mostly two 4-cut Via2 blocks, so the finding
       holds. The sizer counts the 0.5 ohm budget in Q1's emitter. The strap
       comes with the whole-block layout. Pending row hfus_lna:spec:s11.
   * - 25
     - Second revision. Q1 is not in the mirror's layout
     - The first layout puts Q1 in another cell, about 50 um from the Q2
       units, whose common centroid matches Q2 to Q2C, which needs no match.
     - Erodes IC2 tracking under gradients and self-heating
     - Q1 sits at the centre of the Q2 units in one row with dummies at both
       ends (Q2 Q2 Q1 Q2 Q2), Q2C and M2C in the row above, and the
       substrate ties on their own trunk.
     - Not built yet. Comes with the whole-block layout and the IC2 spread of
       the mismatch run. Today's main_stage and aux_stage still have the
       first arrangement. Pending rows hfus_lna:spec:s11 (the whole block is
       not built yet) and limen:check:mismatch.
   * - 26
     - Review of the first cells. LVS does not compare resistor bodies
     - signoff's LVS leaves resistor bodies out, so a drawn RE, RF2, RSH, R4
       or filter resistor of the wrong W or L passes every check, although
       these set gain, match and cancellation.
     - Erodes gain, s11 and noise_figure unseen
     - ``limen-sizer check resistors`` matches every rppd and rsil of the
       netlist that ``signoff extract`` writes with the schematic by its nets,
       and fails past 1 % in W or L or on a resistor missing on either side.
     - ``make check-resistors`` in CI after the build, and
       ``tests/check_resistors.rs``.
   * - 27
     - Review of the first cells. Wire and via capacity is not checked
     - signoff has no current-density check. Three slips planted in a copy
       of the code passed the tests and the sign-off: a multiplier written
       ``M = "4"``, each pin's current shared among every device on its net
       (the C1 spurs got 2 Via2, 0.8 mA, for 1.0 mA), and spur via rows
       rounded down (a 1 mA spur got 2 Via2).
     - Breaks the kit's electromigration limits unseen
     - The multiplier is refused in any letter case. Tests on the real
       floorplan hold every terminal's Via2 count and spur width and every
       trunk's width to the kit's limits, keep the Metal2 and Metal3 spacing,
       join each riser to its trunks, and trace each port label to the
       terminals of its own net.
     - ``tests/design.rs``, ``tests/routing_current.rs``,
       ``tests/routing_geometry.rs`` and ``tests/routing_labels.rs``, each
       failing on the slip it was written for.
   * - 28
     - Review of the sized block. Predicted S11 is optimistic, and the sizer
       follows it the wrong way
     - At the typical corner and 27 C the sized design's S11 is -12.90 dB
       predicted and -9.47 dB in ngspice, and Zin at 80 MHz is
       41.5 + 15.4j ohm predicted against 29.7 + 15.9j ohm. ngspice misses
       -12 dB at every point (-8.4 to -10.4 dB). Raising IC1 from 0.66 to
       1.96 mA makes S11 worse in ngspice (-13.0 to -9.4 dB), although the
       predictor has it improve.
     - Blocks s11 and supply_current
     - The small-signal model around Y and Q1's input is mended. The real
       and imaginary parts of Zin and the bandwidth, which is predicted 60
       to 79 MHz low, are held to ngspice.
     - In part. tests/predictor_block.rs compares the predictor with
       ngspice on the block as ``limen-sizer write`` writes it, at the
       typical corner and 27 C, the slow corner and -20 C and the fast
       corner and 85 C. The predictor leaves out the layout's emitter
       budgets there, because the written netlist does not hold them.
       ``zin_at_typical_27_c``, ``zin_at_slow_minus_20_c`` and
       ``zin_at_fast_85_c`` hold both parts of Zin at 80 MHz,
       ``s11_at_typical_27_c``, ``s11_at_slow_minus_20_c`` and
       ``s11_at_fast_85_c`` the worst S11 over the band, and
       ``bandwidth_at_typical_27_c``, ``bandwidth_at_slow_minus_20_c`` and
       ``bandwidth_at_fast_85_c`` the upper -3 dB frequency. The sign test
       moves IC1 by 0.8 and 1.2 times and holds the direction of S11's move
       to ngspice's (``s11_moves_with_ic1_as_in_ngspice_at_typical_27_c``,
       ``s11_moves_with_ic1_as_in_ngspice_at_slow_minus_20_c`` and
       ``s11_moves_with_ic1_as_in_ngspice_at_fast_85_c``). All of them pass
       on the committed design. ``limen-sizer check predict`` compares S11
       with the schematic at all nine points in CI (row 10). The committed
       design still runs IC1 at 1.87 mA, and bringing it back comes with the
       re-sizing of row 29.
   * - 29
     - Review of the sized block. The capacitance at Y bounds S11
     - At the typical corner and 27 C, C_Y is 2.17 pF (P1 1.32 pF, M4
       0.73 pF at a gm/ID of 20 and 1362 um, M1C 0.13 pF). Zin is close to
       (1/gm1,eff)(1 + j 2 pi f C_Y RF), and a Q of 0.69 at 100 MHz holds
       S11 near -10 dB whatever IC1 is.
     - Blocks the s11 row
     - The sizer holds a budget for C_Y and sizes P1 and M4 against it, so
       that IC1 can return close to its law.
     - Comes later with the re-sizing. The C_Y budget, sizing.json's C_Y by
       device and their comparison with ngspice's operating-point
       capacitances are not built yet. Today the predictor's Zin at 80 MHz,
       which C_Y sets, is held to ngspice at three points by the Zin tests
       of row 28, and ``s11_at_slow_minus_20_c`` (tests/predictor_block.rs)
       compares the worst S11 over the band at the slow corner and -20 C.
   * - 30
     - Review of the sized block. Predicted HD2 is 6.5 to 10.4 dB
       pessimistic, and the terms that oppose the rest are not seen
     - At the slow corner and -20 C, HD2 is -44.4 dBc predicted and
       -51.4 dBc in ngspice. With D1 and D2 made linear, ngspice's HD2 gets
       worse (-56.7 to -53.5 dBc at the typical corner and 27 C), so the
       diodes oppose the rest, but the predictor adds their term nearly in
       phase. M4's term comes from VGS alone and leaves out its body swing
       (about 68 mV at a VSB near 1.8 V).
     - Misleads the HD2 study
     - The predictor takes the second-order terms of every MOS in VGS, VBS
       and VDS with their cross terms, and those of the diodes, each with
       its phase.
     - In part. The predictor now takes these terms on each device's
       intrinsic nodes. In tests/predictor_block.rs,
       ``hd2_at_typical_27_c``, ``hd2_at_slow_minus_20_c`` and
       ``hd2_at_fast_85_c`` compare the predicted HD2 with the hd2 bench on
       the written block, and all three pass. The tests
       ``hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_typical_27_c``,
       ``hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_slow_minus_20_c``
       and ``hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_fast_85_c``
       leave D1 and D2 linear in both, with a stand-in fitted at their DC
       point in ngspice, and compare the change of HD2 and its sign. The
       first two pass, and the one at the fast corner and 85 C is a listed
       miss, both changes lying below 0.4 dB. tests/mos_second_order.rs
       holds the six second derivatives and the 2f drain current of M4, P1
       and PZ to ngspice's DC points and transient, and M4 driven as a
       follower, where the terms nearly cancel, is a listed miss at two
       points. A single npn13G2 is held to ngspice by
       ``degenerated_npn_second_harmonic`` (tests/predictor_hand.rs), and
       ``degenerated_npn_second_harmonic_at_high_density`` is a listed miss.
       ``limen-sizer check predict`` prints HD2 beside the schematic's at
       all nine points without judging it.
   * - 31
     - Review of the sized block. PZ's bulk differs between the DC model
       and the predictor
     - The DC model solved PZ at a VSB of zero, and the predictor put its
       bulk on VDD. With the bulk on VDD, ngspice gives PZ 23 to 25 % less
       current, Z 0.15 to 0.21 V lower, M2C at its VDSAT and an HD2 of
       -33.5 to -39.3 dBc.
     - Blocks the hd2 row and headroom rule 8
     - Each device's bulk is given once and read by the DC model, the
       predictor and the netlist writer. For PZ and its reference MPZR this
       is the ``pz_bulk`` choice of the design file, and the committed
       design ties both bulks to VDD.
     - Covered by tests/pz_bulk.rs. ``committed_design_ties_pz_bulk_to_vdd``
       reads the choice.
       ``dc_model_body_bias_is_the_bulk_to_source_voltage`` holds the DC
       model's VSB of PZ and MPZR to their bulk and source voltages at all
       nine points for either choice, and
       ``writer_puts_pz_bulk_on_the_chosen_net`` finds the bulk on the
       chosen net in the written netlist.
       ``pz_current_agrees_with_ngspice_with_its_bulk_on_vdd`` and
       ``pz_current_agrees_with_ngspice_with_its_bulk_on_its_source`` hold
       the DC model's PZ current to ngspice's op bench of the written block
       within 3 %, at the typical corner and 27 C only. The predictor takes
       PZ's nodes from the block structure that the writer emits.
       ``predictor_stamps_every_device_that_the_writer_emits``
       (tests/size_findings.rs) holds that it stamps every written device,
       but it compares the nodes of the resistors alone.
   * - 32
     - Review of the sized block. The filter capacitors alone exceed the
       area row
     - Sizing each gate-line filter at 25 times the gate-drain capacitance
       it holds draws 40,584 um2 of cmim (16.5 pF on M2C's line, 13.4 pF on
       PZ's and 12.0 pF on P1's), where the whole block has 40,000 um2.
     - Blocks the area row and the layout
     - The filters are sized by noise share and area, about 3000 um2 and
       about 0.02 of noise factor each, and the sizer predicts the block's
       area.
     - Not built yet. Comes later with the re-sizing. The sizer still sizes
       the filters from the gate-drain capacitance and leaves the area to
       the whole-block layout. The comparison of the sizer's area with the
       layout's bounding box comes with that layout, and the noise share of
       each bias line with the listing of each device's noise (row 3).
   * - 33
     - Review of the sized block. N4 follows temperature, and M2C's gate
       drifts
     - N4 is sized PTAT (0.66 to 1.10 mA), so IM4 spans 0.72 to 1.22 mA.
       VG2, taken from three diodes, sits from 0.52 V (fast corner, 85 C) to
       0.78 V (slow corner, -20 C) above Z, and M2C misses its 0.1 V margin
       at eight points.
     - Erodes hd2 and headroom
     - N4 comes from a flat reference, as the plan asks. VG2 and VB2 come
       from a replica of Z, and the npn13G2 tables reach down to a VCE of
       0.4 V.
     - Comes later with the re-sizing. N4 is still mirrored from the nmos
       line that the PTAT core feeds, VG2 and VB2 still come from diode
       stacks, and no test holds the sizer's IM4 over the nine points yet.
       ``m2c_stack_margin_is_predicted_at_all_nine_points``
       (tests/size_findings.rs) holds the sizer's M2C margin at the bottom
       of the swing at all nine points, which the committed design still
       misses (row 20). The npn13G2 tables still end at a VCE of 0.6 V, and
       ``lookups_past_the_tables_fail`` (tests/size_findings.rs) holds that
       a lookup below that is refused. The headroom check is not built yet.
       Pending row limen:check:headroom.
   * - 34
     - The drawn aux_stage, power-up, overload and a light output load fail
       rows
     - Given in the README and signoff/pending.
     - Blocks hd2, bandwidth, noise_figure, hbt_vce and startup
     - None yet.
     - Not built yet. Their pending rows, limen:check:headroom and
       limen:check:startup.
