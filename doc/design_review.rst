Design review of hfus_lna
=========================

hfus_lna is a 50 ohm matched noise-cancelling LNA for 30 to 100 MHz
ultrasound transducers on ihp-sg13g2 at 3.3 V. A shunt-feedback main stage
(Q1, Q1C, M1C with the P1 load and the D1, D2 level shift) sets the match and
the gain, and an auxiliary common-emitter path (Q2 with RE, Q2C) cancels the
main stage's noise at OUT through the follower M4 and R4.

The design review of the first plan worked from the plan and the
requirements by reading and calculation, before anything was built, and a
second review of the plan added three cases later. This table keeps every
finding with the test or run that must cover it.

The project today holds the crate with its SPICE writer and the first two
cells, main_stage (Q1, Q1C, M1C) and aux_stage (the Q2 and Q2C arrays with
RE), which are entered in signoff for drc, lvs, pex and lef. The sizer, the
device tables, the benches, the bias, the hfus_lna top and the project's own
checks are not built yet, so most rows name a covering test that comes with a
later part. The schematic runs of rows 16 to 18 are in ``studies/second_review`` and use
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
     - Not built yet. Comes with the hd2 bench at all nine points beside the
       predictor's HD2 terms, and with spec:hd2 on the extracted block.
   * - 2
     - The level-shift diodes add HD2 that is not cancelled
     - D1 and D2 carry the whole input signal current (about 76 uA peak on
       0.47 mA), which puts about -52 dBc of second harmonic at Y at typical.
     - Erodes the hd2 margin
     - The predictor models the diode term. The tap current NT rises to
       about 1 mA, or one diode becomes a resistive shift.
     - Not built yet. Comes with the HD2 study's table by contributor and
       the hd2 bench.
   * - 3
     - Bias-core noise reaches OUT through the mirrors
     - At the slow corner and 85 C, a 100 uA core's current noise, mirrored
       40 times into PZ and seen at Z, adds about 40 to the noise factor.
     - Blocks the noise_figure row
     - Each mirror gate line that feeds the signal path gets an RC filter of
       about 100 kOhm and 1 pF, with the PMOS capacitors returned to VDD. The
       bias lines enter the predictor's noise list.
     - Not built yet. Comes with the bias and the noise bench that lists each
       device's noise at the slow corner and 85 C.
   * - 4
     - The current budget held only at 27 C
     - PTAT currents grow 1.31 times at the fast corner and 85 C, so the
       signal path draws about 8.1 mA and the bias 0.5 to 1 mA more. About
       1 mA of typical current is left, not 3.8 mA.
     - Blocks supply_current once linearity spends current
     - The sizer holds the current row at the fast corner and 85 C with the
       bias counted. Currents that set no gm may use a flatter reference,
       with NT excepted (row 18).
     - Not built yet. Comes with the sizer's current list by branch and the
       op bench at the fast corner and 85 C.
   * - 5
     - Q2C overstressed while Q2 is off
     - With Q2 off at power-up or after a negative transmit pulse, a PZ larger
       than N4 pulls Z to VDD, and Q2C sees 2.3 to 2.6 V as X returns.
     - Breaks the VCE limit without any row failing
     - N4 sinks more than PZ sources at every corner, so M4 and R4 hold Z.
       The headroom check covers power-up and overload. Row 16 extends the
       case.
     - Not built yet. Comes with the headroom check, with a 1 us VDD ramp
       and a -1 V, 50 ns EMF pulse at the fast corner and -20 C and at the
       slow corner and 85 C.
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
     - The raised bias goes on Q2C's base or on a bias-core hv cascode. If
       row 16's cascode above Q2C is adopted, it pins Q2C the same way, and
       the fault must move to that cascode's gate or to the bias core.
     - Not built yet. Comes with the cascode_overstress entries on the
       headroom check and spec:hbt_vce.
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
     - Not built yet. Comes with a predictor test that moves IC1 by 2 % and
       sees S11 move about 1.5 dB, and with ``limen-sizer check predict``.
   * - 11
     - The hv tables stop short of the body bias in use
     - M1C runs at a VSB of 1.76 V and M4 at up to 2.0 V at -20 C with the
       swing, beyond a 1.7 V sweep.
     - Blocks sizing or erodes the prediction
     - The hv sweeps reach a VSB of 2.4 V and cover VDS. A lookup outside a
       table fails.
     - Not built yet. Comes with the tables, a test that must fail out of
       range, and ZP predicted against ngspice at the fast corner and -20 C.
   * - 12
     - P1 near triode at the slow cold corner
     - At the slow corner, -20 C and 3.135 V, Y reaches 2.85 V and leaves P1
       0.28 V, or 0.22 V at the top of the swing. A P1 in triode moves Zin
       past 83 ohm, where S11 is -12 dB.
     - Erodes the s11 margin
     - P1's VDSAT stays below 0.2 V, and the headroom check covers the
       saturation of every MOS current source.
     - Not built yet. Comes with op and ac at the slow corner and -20 C,
       which print P1's VDS and VDSAT, and with the headroom check.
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
     - Not built yet. Comes with the sizer's predicted operating point
       against ngspice.
   * - 15
     - The CI budget was incomplete
     - The budget had no line for the project's own checks and counted three
       faults for five entries.
     - Degrades the CI budget
     - Own checks get 5 min and the five fault entries 10 min.
     - In part. ``.ci/run`` prints the wall time of each part it runs (installs,
       build and layout, tests, signoff). The own checks and the fault
       entries get their lines when they are built.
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
     - Still open. On the stand-in, an hv nmos cascode between Z and Q2C, as
       M1C is for Q1C, holds Q2C at or below 1.01 V and Q2 at or below
       1.07 V, with gain and S11 within 0.1 dB. A clamp across Q2C moves the
       stress onto Q2 (2.4 V). The headroom check must ramp until IN settles
       with the coupling capacitor and add the positive pulse.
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
     - Not built yet. P1 and NT are mirrored from one PTAT reference branch,
       and NT leaves the list of currents that may use a flatter reference.
     - ``studies/second_review`` (case3 decks) on the stand-in. The covering op and ac
       rows are not built yet and come with the bias and the sizer. Pending
       row limen:size:hfus_lna.
   * - 19
     - Layout. Wire resistance in Q2's emitter path is missing after
       extraction
     - RE is about 10 ohm, and the Metal2 and Metal3 from the four Q2 emitters
       to RE add resistance in series with it. At 88 mOhm per square (the
       kit's process specification, Metal2 and Metal3 typical), a 3 um trunk
       of 50 um adds about 1.5 ohm for the farthest unit. signoff's pex notes
       that Magic extracts no resistance in the wires to an npn13G2, so the
       extracted netlist leaves this out.
     - Erodes the hd2 margin and the Q1:Q2 mirror ratio
     - Not built yet. The sizer must count the emitter wiring in RE, and the
       floorplan keeps RE central under the Q2 rows.
     - Not built yet. Comes with the sizer's wiring estimate beside the hd2
       bench.
