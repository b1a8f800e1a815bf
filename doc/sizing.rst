Sizing and prediction
=====================

``limen-sizer size`` sizes the whole hfus_lna, signal path and bias, from
the source resistance and the specification. It reads the rows, limits,
corners and corner parameters from ``signoff/hfus_lna.limits.toml``, the
device data from ``tables/``, and only the designer's choices from the
``[sizing]`` table of ``designs/hfus_lna.toml``. It sizes the block at the
typical corner and 27 C, predicts every row at the nine points (typical,
slow and fast at -20, 27 and 85 C), and keeps each row's margin at each
point. It writes ``build/hfus_lna/sizing.json`` and
``build/hfus_lna/predictions.csv``.

Choices
-------

.. list-table:: The ``[sizing]`` table
   :header-rows: 1
   :widths: 30 70

   * - Key
     - Choice
   * - ``topology``
     - ``noise_cancelling_shunt_feedback``
   * - ``limits``
     - the limits file
   * - ``q1_nx``, ``q1c_nx``, ``q2_units``, ``q2_nx``, ``q2c_nx``, ``diode_nx``
     - emitter units of Q1 and Q1C, the count and size of the Q2 and Q2C
       units, and of every diode
   * - ``tap_current_ma``
     - NT's tap current through RSH, D1 and D2
   * - ``pz_share``
     - the share of IC2 that PZ supplies
   * - ``follower_current_ma``
     - M4's drain current, which N4 sets
   * - ``core_current_ua``, ``core_ratio``
     - the bias core's branch current and its emitter ratio
   * - ``q1_emitter_ohm``, ``q2_emitter_ohm``
     - the emitter-path budgets of Q1 and of each Q2 unit, counted by the
       sizer in series with each emitter
   * - ``pz_bulk``
     - the net of PZ's bulk and of its reference MPZR's, ``"vdd"`` or
       ``"source"``

The bulk of PZ and MPZR is one choice, so that the reference tracks PZ.
The DC model solves both at the VSB of their bulk over their source, and
the predictor and the netlist both take the bulk net from the block's
structure. The committed design ties both bulks to VDD. PZ's source then
sits only the drop of RPZ below VDD (0.42 to 0.59 V over the nine points),
so the body effect is small and PZ shares the n-well of the other pmos
devices. PZ carries 4.15 mA at the typical corner and 27 C with its bulk on
VDD and 4.21 mA with its bulk on its source, within 1.5 % of ngspice either
way. A bulk on the source would remove the body effect, but PZ would need a
well of its own, and that well's capacitance to the substrate would load
PZS, the node whose degeneration lowers PZ's noise at OUT.

Laws
----

Every value is traced to a law or a rule in sizing.json (``laws``).

.. list-table:: Sizing laws at the typical corner and 27 C
   :header-rows: 1
   :widths: 25 75

   * - Value
     - Law
   * - IC1
     - 1/gm1 + re1 + the emitter budget + rb1/beta1 = RS, from the npn13G2
       table, to start with; P1 is then searched between 0.8 and 1.8 times
       that IC1 plus the tap and base currents, first for the least S11 at
       the typical point and then for the least current that keeps S11 at
       -13 dB or below at every corner at -20 and 85 C (or the least S11
       where none does)
   * - RE of each Q2 unit
     - gm2 RE = 1 at the unit's own current, which the emitter ratio to Q1
       sets through X
   * - RF = RSH + RF2 + 2 rd
     - the gain target from the EMF, corrected with the predictor's gain
   * - RSH
     - leaves P1 0.02 V over its saturation margin at the top of Y's swing
       at its worst point
   * - R4
     - gm2,eff (R4 + 1/gm4) = a4 (1 + RF/RS), in rppd or rsil, whichever
       holds the condition better over the nine points
   * - PZ, N4
     - PZ supplies ``pz_share`` of IC2 and N4 sets M4's current to
       ``follower_current_ma``, both read from the DC model
   * - Mirrors
     - hv pmos at L = 0.45 um for a VDSAT of 0.185 V at the typical corner
       and 85 C, hv nmos at L = 1 um for 0.2 V; PZ has its own degenerated
       reference with 0.4 V across each source resistor
   * - M1C, MCB
     - L = 0.45 um at a gm/ID of 12 /V
   * - M2C, M4
     - L = 0.45 um at a gm/ID of 16 /V and 20 /V, for room under Z
   * - Bias stacks (VCAS, VB1, VG1, VB2, VG2)
     - one to four diodes and an rppd, fed from the PTAT line at a quarter,
       half or all of the core current; the count, resistor and current are
       those that leave the most room to the lines' rules over the nine
       points (Q1, Q1C, Q2, Q2C and QB inside the tables, M1C and MCB
       saturated, rule 8 at the bottom of the swing, rule 9 and the
       feeders' saturation), VB1 with VG1 and VB2 with VG2 chosen together
   * - RREF
     - the VBE difference of QA and the QB units over the core current
   * - Gate-line filters
     - a cmim of 25 times the gate-drain capacitance that the line holds,
       at least 1 pF, and the rppd that keeps the corner at 1.6 MHz
   * - Resistors
     - at least 2 um long and 0.5 to 20 um wide, from the table's sheet
       and head resistance at their width

The gain target is tried at 24, 22, 20 and 18 dB in turn. The first design
that holds every row at every point is kept. When none holds, the best one
is kept, the one with the fewest misses and then, row by row in the order
of the limits file, the larger least margin of a missing row. No scalar cost
is formed.

DC model
--------

The DC model solves the bias core (QA against ``core_ratio`` QB units and
RREF, the pmos mirror, the cascode over QB and its stack), the nmos
reference line, PZ's reference, the five bias stacks and the signal path at
each point. Every mirror output is read from the MOS tables at its own VDS,
so IC1 = IP1 - INT - IB carries the mirrors' errors. The signal path is
iterated with damping until no node moves by more than 0.1 uV. The supply
current counts every branch from VDD, the bias included. A device whose
bias lies outside a table's range (an npn13G2 below 0.6 V or above 1.2 V of
VCE, a MOS below 0.1 V of VDS or beyond 2.4 V of VSB) is read at the table's
edge and counted by the rule ``headroom:outside_tables``.

Predictor
---------

The predictor builds a complex nodal network of the whole block from the
tables at the DC point. It takes every device's nodes from the block nets
that sizing.json lists for it, the structure from which ``limen-sizer
write`` writes the netlist, and it stamps every written device but the
start-up branch, which is off once the core runs
(``predictor_stamps_every_device_that_the_writer_emits``,
tests/size_findings.rs). The network holds a hybrid-pi for every npn13G2 with its resistances,
capacitances and shot noise, a drawn stamp for every MOS (below), the
thermal noise of every resistor at the point's temperature, the bench's
source (50 ohm at 290 K behind 10 nF) and load (10 kOhm and 1 pF), and the
supply tied by 1 kS. It gives the gain from the EMF and S11 over 30 to
100 MHz at 15 points, the upper -3 dB frequency against the gain at the band
centre, the noise figure at 80 MHz with each device's share of the noise
factor, and PSRR at 1 MHz. HD2 at 80 MHz for 200 mVpp at OUT comes from the
method of nonlinear currents: the fundamental sets each device's
controlling voltages, each second-order current is injected at 160 MHz, and
the terms are summed as phasors, so that M4's sign against Q2's is kept.
sizing.json lists the terms of Q1 and Q2 with the input node, D1 and D2,
and every MOS that carries signal.

The MOS tables are characterised on one finger of 10 um, and the drawn
devices of the block are not. Each MOS is therefore stamped as drawn:

* The intrinsic device holds gm, gmb, gds, the drain noise and PSP's
  capacitance matrix by rows (gate, drain and source, each against the
  source and returning through the bulk), because csg and cdg differ from
  cgs and cgd in saturation. The follower M4 shows this at its source.
* The drain and source junctions are taken from the parasitics tables (per
  drawn area, perimeter and gate width against reverse bias) at the
  diffusions that the kit's subcircuit draws for ng fingers. The tables'
  matrix rows hold no junction, so the one-finger junction of the tables'
  cdb column does not enter the stamp. With many fingers a drain junction
  is about half of the one-finger value per width.
* The gate resistance and the bulk, well and junction resistances of the
  kit's model cards sit between the terminals and the intrinsic nodes, each
  with its thermal noise. The well resistance lifts the bulk under the drain
  junction, so gmb turns P1's drain junction into a drain-to-source
  capacitance of about 0.7 pF. The gate resistance of M1C's two fingers of
  104 um is about 220 ohm.
* The hv nmos cards hold the outer fringe capacitance per device rather than
  per width, so the tables' fringe is replaced by the drawn one (0.16 pF less
  on each side of M4's gate).

The tables hold fingers of 10 um, the widest that the kit's hv model cards
cover. M1C is drawn in two fingers of 104 um, as the device cells draw a
cascode, and at the tables' VGS it carries 22 % less current in ngspice than
the tables give (tests/drawn_mos.rs, a listed miss), so its VGS and
capacitances are read off. The other MOS of the block use fingers of 10 um
or less, and their drawn stamps match ngspice's admittance at 80 MHz within
the test's tolerances.

The second-order drain current of every MOS takes all six second
derivatives in VGS, VDS and VBS: along the table's curve for the gate terms,
and across the grid at the device's VGS for the drain and bulk terms. The hv
tables carry 13 VDS points (0.1 to 3.3 V) so that gds and its slope near
saturation are read between close points. The self-heating of the npn13G2,
whose thermal pole lies near 30 MHz in the kit's models, is not in the
predictor. It moves Zin's reactance at 80 MHz by about 0.4 ohm in ngspice,
and ngspice's ac analysis gives it the opposite sign to ngspice's own DC
solution. A diode-connected npn13G2 (Nx = 1, 1.2 mA, typical 27 C) has a
DC slope of 20.08 mS with self-heating and 17.37 mS without, but 14.99 mS
in the ac analysis at 1 MHz, far below the thermal pole
(tests/npn_self_heating.rs, a listed miss). The ac and noise benches carry
that error, so the predictor is not fitted to it.

The sizer's predictions count the emitter-path budgets of Q1 and each Q2
unit, which the layout must meet and the schematic does not hold. The
whole-block tests (tests/predictor_block.rs) hold the predictor to ngspice on
the written netlist without these budgets, at typical 27 C, slow -20 C and
fast 85 C.

Headroom rules
--------------

.. list-table:: Rules held at every point
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Rule
   * - ``headroom:NAME_saturation``
     - every MOS current source keeps VDS 0.1 V above VDSAT, P1, PZ, NT and
       N4 at the worst of the swing
   * - ``headroom:P1_vdsat``
     - P1's VDSAT stays below 0.2 V
   * - ``headroom:M2C_saturation_swing_bottom``
     - M2C keeps 0.1 V over VDSAT at the bottom of the swing (rule 8)
   * - ``headroom:Q2C_vce_swing_bottom``
     - Q2C keeps 0.45 V of VCE at the bottom of the swing (rule 8)
   * - ``headroom:Q1C_vce_transient``, ``headroom:Q2C_vce_transient``
     - the cascode gate less its threshold over the emitter at three times
       the current stays below 1.4 V (rule 9)
   * - ``headroom:vce_swing_top``
     - every npn13G2 stays below 1.5 V at the top of the swing
   * - ``headroom:outside_tables``
     - every device is read inside its table

Outputs and exit status
-----------------------

sizing.json holds the choices, the laws, every device with its parameters
and its group, and each point's node voltages, branch currents, device
biases and figures. predictions.csv holds one line a row and point: the row,
corner, temperature, predicted value, limit, margin and unit. Both are
byte-identical from run to run.

The command exits with 0 when a design holds every row, with 3 when the best
design misses rows that signoff/pending lists (``hfus_lna:spec:ROW``, or
``limen:check:headroom`` for a headroom rule), and with 1 on an error: a
missing or garbled input, no gain target that gives a design, or a miss
whose row is not on the list. A gain target whose sizing needs a lookup
outside a table is printed with that lookup and skipped, and the command
fails when every gain target fails. CI runs ``make size`` before
``write``.

Figures of the committed design
-------------------------------

``make size`` on 2026-12-22 (the commit that carries this guide) kept the
18 dB design, with 15 misses at the nine points.

.. list-table:: Predicted rows
   :header-rows: 1

   * - Row
     - Typical, 27 C
     - Worst point
     - Limit
   * - Gain from the EMF
     - 18.80 dB
     - 18.45 dB, fast 85 C
     - at least 14 dB
   * - Upper -3 dB frequency
     - 304 MHz
     - 269 MHz, slow -20 C
     - at least 200 MHz
   * - S11
     - -13.03 dB
     - -11.87 dB, slow 85 C (miss at the three slow points)
     - at most -12 dB
   * - Noise figure at 80 MHz
     - 2.47 dB
     - 2.94 dB, slow 85 C
     - at most 3.5 dB
   * - HD2 at 80 MHz
     - -51.4 dBc
     - -47.5 dBc, slow -20 C
     - at most -45 dBc
   * - Supply current
     - 8.42 mA
     - 11.09 mA, fast 85 C (miss, and 10.10 mA at typical 85 C)
     - at most 10 mA
   * - Largest VCE
     - 0.89 V
     - 0.98 V, fast -20 C
     - at most 1.5 V
   * - PSRR at 1 MHz
     - 39.6 dB
     - 39.0 dB, slow 85 C
     - above 30 dB

S11 sets the main current. P1's search raises IC1 to 1.87 mA at the typical
point (2.99 mA in P1) to bring the slow corner close to the row, and the
predicted S11 there still misses by 0.12 to 0.13 dB, because the sizer
counts the emitter budgets that the layout must meet. IC1 also raises IC2
through the emitter ratio, which costs the supply-current row at 85 C. The
headroom misses are M2C's margin at the bottom of the swing at eight points
(down to 0.052 V against 0.1 V at slow 27 C), P1's VDSAT of 0.2013 V at fast
85 C, and the four Q2C units below the tables' 0.6 V of VCE at slow 85 C.
These rows stay on signoff/pending.

The whole schematic that ``limen-sizer write`` makes from these sizes, with
the real bias, was measured by ``signoff run`` on 2026-12-22 at the nine
points. It meets every row but the supply current (10.15 mA at typical
85 C and 11.14 mA at fast 85 C): S11 is -12.25 dB at worst (slow 85 C) and
HD2 -47.42 dBc at worst (fast -20 C). ``limen-sizer check predict`` compared
the predictions with those figures, and the table gives each error as the
schematic's figure less the predicted one.

.. list-table:: Prediction errors against the schematic (check predict after signoff run, 2026-12-22)
   :header-rows: 1

   * - Row
     - typical -20 C
     - typical 27 C
     - typical 85 C
     - slow -20 C
     - slow 27 C
     - slow 85 C
     - fast -20 C
     - fast 27 C
     - fast 85 C
   * - Gain (dB)
     - +0.101
     - +0.125
     - +0.109
     - +0.090
     - +0.124
     - +0.124
     - +0.125
     - +0.112
     - +0.092
   * - Bandwidth (MHz)
     - +6.6
     - +5.2
     - +7.2
     - +6.9
     - +4.5
     - +5.9
     - +4.0
     - +6.9
     - +8.4
   * - S11 (dB)
     - -0.453
     - -0.437
     - -0.319
     - -0.440
     - -0.434
     - -0.376
     - -0.382
     - -0.228
     - -0.135
   * - Noise figure (dB)
     - +0.008
     - +0.005
     - -0.025
     - +0.033
     - +0.033
     - +0.002
     - +0.006
     - -0.019
     - -0.048
   * - HD2 (dB)
     - -1.21
     - -0.58
     - -1.94
     - -1.70
     - -0.72
     - -1.66
     - +0.42
     - -1.03
     - -2.13
   * - Supply current (mA)
     - +0.036
     - +0.045
     - +0.050
     - +0.015
     - +0.078
     - +0.066
     - +0.093
     - +0.070
     - +0.048
   * - Largest VCE (V)
     - +0.015
     - +0.020
     - +0.009
     - -0.002
     - -0.000
     - -0.001
     - +0.025
     - +0.024
     - +0.023
   * - PSRR (dB)
     - -0.001
     - +0.159
     - +0.197
     - +0.016
     - +0.119
     - +0.392
     - +0.267
     - +0.251
     - +0.213

The predictions count the emitter budgets, so S11 reads 0.1 to 0.5 dB
pessimistic and HD2 up to 2.2 dB pessimistic against the schematic, which
does not hold them. Without the budgets, tests/predictor_block.rs holds the
predictor to ngspice on the written netlist at three points. Its run of
2026-12-22 on the committed design gave the figures below (predicted, then
ngspice).

.. list-table:: Whole-block tests (cargo test --release --test predictor_block, 2026-12-22)
   :header-rows: 1

   * - Figure
     - typical 27 C
     - slow -20 C
     - fast 85 C
   * - Least gain (dB)
     - 18.920, 18.929
     - 19.201, 19.185
     - 18.568, 18.544
   * - Worst S11 (dB)
     - -12.990, -13.463
     - -11.970, -12.319
     - -13.140, -13.475
   * - Noise figure (dB)
     - 2.444, 2.479
     - 2.151, 2.215
     - 2.890, 2.866
   * - Zin at 80 MHz (ohm)
     - 42.9 + 16.9j, 43.4 + 15.8j
     - 53.0 + 21.9j, 52.0 + 20.6j
     - 37.6 + 13.2j, 37.7 + 12.0j
   * - Upper -3 dB frequency (MHz)
     - 307.9, 309.0
     - 272.5, 275.9
     - 344.4, 348.0
   * - HD2 (dBc)
     - -52.21, -52.01
     - -47.91, -49.18
     - -53.28, -54.68
   * - HD2 change with D1 and D2 linear (dB)
     - -1.28, -0.33
     - -0.56, -0.98
     - -0.25, +0.37 (listed miss, opposite sign)

Every comparison holds its tolerance but the last one at fast 85 C, where
both changes are below 0.4 dB and of opposite sign. S11 moves the same way
in both for IC1 at 0.8 and 1.2 times its sized value at the three points.
The remaining error in Zin's reactance (1.2 to 1.4 ohm) is partly the
npn13G2 self-heating that the predictor leaves out.

Tests and benchmark
-------------------

.. list-table:: Tests of the sizer
   :header-rows: 1
   :widths: 40 60

   * - Test file
     - Holds
   * - tests/predictor_hand.rs
     - Zin of a shunt-feedback stage, the gain -RF/RS and the cancellation
       of an ideal noise-cancelling network, the noise figure of a resistive
       network, and the HD2 of a degenerated npn13G2 against its closed
       form and ngspice
   * - tests/predictor_ngspice.rs
     - one npn13G2 stage with shunt feedback against ngspice with kit
       models: VCE within 20 mV, gain, input impedance and noise figure
       within 0.5 dB
   * - tests/predictor_block.rs
     - the predictor without the emitter budgets against ngspice on the
       written block at typical 27 C, slow -20 C and fast 85 C: gain, noise
       figure and S11 within 0.5 dB, Zin's parts at 80 MHz within 3 ohm,
       the bandwidth within 10 %, HD2 within 2 dB, S11 against IC1 at 0.8,
       1.0 and 1.2 times the sized value, and HD2 with D1 and D2 linear
   * - tests/drawn_mos.rs
     - the drawn MOS stamp's admittance at 80 MHz (all four terminals driven
       in turn) against ngspice's ac analysis of the kit device for P1, M4,
       M1C, N4 and PZ, P1's drawn drain junction and gate resistance against
       the kit's operating point, and a stamp that lacks a junction or a
       resistance refused
   * - tests/mos_second_order.rs
     - the six second derivatives of the drain current and the 2f drain
       current of M4, P1 and PZ against ngspice's DC points and transient,
       with the follower drive of M4 a listed miss
   * - tests/headroom.rs, tests/dc_mirrors.rs
     - headroom rules 8 and the swing's top VCE with values just past their
       limits and the worst of two devices in both orders, and every mirror
       read at its own VDS
   * - tests/size_findings.rs
     - review findings 4, 10, 11, 12 and 20 on the committed design
   * - tests/pz_bulk.rs
     - the DC model's VSB of PZ and MPZR against their bulk and source
       voltages, their bulk net in the written netlist for either choice,
       and PZ's current against ngspice's op bench of the written block at
       the typical corner and 27 C, within 3 % for either choice
   * - tests/size_command.rs
     - the command's outputs, byte-identical runs, a miss that the pending
       list lacks, and missing or garbled inputs
   * - tests/limits.rs, tests/acceptance.rs
     - the limits file, margins just past each limit, the worst of two
       points in both orders, the order of two designs, and the design
       file's choices

``cargo bench --bench size`` times one whole ``size`` search and one
evaluation of a sized design at the nine points. On this machine
(2026-12-22, the machine shared with a CI run) the search took 115.9 s at
best and 119.3 s on average over 3 runs (four gain targets, each sized and
evaluated, with P1's search over six points), and one evaluation at the
nine points took 3.27 s at best and 3.46 s on average over 10 runs. The
drawn MOS stamps add five internal nodes to every MOS and the HD2 terms a
solve for each device, so an evaluation takes about six times as long as
with the one-finger stamps (0.52 s). The goal of one second for an
evaluation at the nine points does not hold now.
