# limen-sizer

limen-sizer sizes wideband receive front ends on the IHP SG13G2 process and carries them through layout and sign-off. Its first block, hfus_lna, is a 50 ohm matched noise-cancelling LNA for 30 to 100 MHz ultrasound and photoacoustic transducers on a 3.3 V supply, specified with every npn13G2 below 1.5 V VCE. The tool reads a design file, writes the block's and each cell's schematic netlist and the benches from typed Rust structures, draws every device from the kit's SG13_dev PCells in KLayout, places and routes the cells, and writes GDS through gds21 and LEF through lef21.

This release characterises npn13G2, the sg13_lv and sg13_hv MOS devices, rppd and rsil at every corner section of the kit and at -20, 27 and 85 C, sizes the whole hfus_lna (signal path and bias) from the specification and the tables at every corner and temperature, predicts every row before simulation, and builds the first two cells of hfus_lna, the main and the auxiliary gain stage, from those sizes through layout and the sign-off's drc, lvs, pex and lef checks. It checks their drawn resistors against the schematic and works out the resistance of their wiring from the drawn shapes. It writes the whole hfus_lna schematic with its bias from the same sizes, and five benches (op, ac, noise, hd2 and psrr), with which `signoff run` measures every row of the specification on the schematic at the nine points and over 40 mismatch samples, and `limen-sizer check predict` holds the predictions to those figures. The whole-block layout comes in a later release. signoff/pending lists everything that is still open.

## What you need

| Tool | Used for |
|---|---|
| Rust (cargo) | building limen-sizer |
| KLayout with the kit's PCells | device cells and the merge (klayout/device_cells.py reads the kit's sg13g2_tech.json and sg13g2.lyp under `$PDK_ROOT`, so PDK_ROOT must be set) |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, PCells, DRC and LVS decks |
| ngspice | the device tables (`limen-sizer characterise` runs it with `PDK=ihp-sg13g2` and the kit's .spiceinit) |
| `signoff` | the project's sign-off (runs the kit's KLayout DRC, Magic and Netgen for LVS and extraction, and ngspice) |

`signoff` is a tool that this project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

## Building and testing

Size the block, then build every netlist, GDS and LEF from source:

    make

`make` runs `make size` first, because `write` and `layout` take the sizes of main_stage and aux_stage from build/hfus_lna/sizing.json. `make size` accepts the sizer's status 3 (a best design whose misses are all on signoff/pending) and fails on any other.

Run the tests:

    make test

Check the drawn resistors of what you have just built against the schematic:

    make check-resistors

Run the sign-off on what you have just built, then compare the predictions with the figures that it measured on the schematic:

    make signoff
    make check-predict

Regenerate the device tables in tables/ and the fT plot in doc/:

    make tables

`make tables` took 6.9 s of wall time and 40 s of CPU time on 8 cores (run on 2026-12-21, with every table and the plot byte-identical to the committed copies). `make device-tables` writes the tables into build/tables only, which CI does before the sign-off compares them with tables/.

`.ci/run` does all of this on a fresh clone: the build, the device tables, the resistor check, the tests, the listed misses, the sign-off and the prediction check. It prints signoff/pending and the wall time of each part, and fails when the resistor check, a test, the sign-off or the prediction check fails.

A listed miss is a test that states what was expected and fails on what the kit or the design gives. It stays in the code, marked `#[ignore = "listed miss: ..."]`, so that `make test` shows it as ignored with its reason. `make misses` lists and runs these tests and never fails on them.

The layout tests read copies of the device cells in tests/cases/layout_main_stage.json and tests/cases/layout_aux_stage.json. After a change to the device cells, run `make layout-cases` to regenerate them. Its first line names the command that wrote it. The whole-block tests read the sized device list in tests/cases/block_sizing.json, which `make block-cases` regenerates from a new size run.

## Where the outputs land

| Output | Path | Written by |
|---|---|---|
| Sizes, laws and the DC point of every device at nine points | build/hfus_lna/sizing.json | `limen-sizer size` |
| Predicted value, limit and margin of each row at each point | build/hfus_lna/predictions.csv | `limen-sizer size` |
| Schematic netlist of each cell | build/CELL/CELL.spice | `limen-sizer write` |
| Schematic netlist of the whole block, one subcircuit a group | build/hfus_lna/hfus_lna.spice | `limen-sizer write` |
| Benches | build/benches/op.sp, ac.sp, noise.sp, hd2.sp, psrr.sp | `limen-sizer write` |
| Device-cell request | build/CELL/devices.request.json | `limen-sizer write` |
| Device cells and their terminal shapes | build/CELL/devices.gds, build/CELL/devices.json | klayout/device_cells.py |
| Placement and routing | build/CELL/routing.gds | `limen-sizer layout` |
| LEF abstract | build/CELL/CELL.lef (committed copy in lef/) | `limen-sizer layout` |
| Merged layout | build/CELL/CELL.gds | klayout/merge.py |
| Extracted netlist of each cell | build/extracted/CELL.spice | `signoff extract signoff/hfus_lna.toml CELL` (run by `make check-resistors`) |
| Sign-off report | build/signoff/hfus_lna/report.json | `signoff run signoff/hfus_lna.toml` |
| Every row's figure at every point and sample, and the row table | build/signoff/hfus_lna/spec/values.csv, table.md | `signoff run signoff/hfus_lna.toml` |
| Device tables | build/tables/DEVICE_SECTION_TEMP.csv (committed copies in tables/) | `limen-sizer characterise` |
| ngspice runs of the tables and their manifest | build/characterise/JOB/, build/characterise/manifest.tsv | `limen-sizer characterise` |
| fT plot of npn13G2 | doc/npn13G2_ft.svg | `limen-sizer plot-ft` (run by `make tables`) |

CELL is main_stage or aux_stage. After a layout change, run `make lef` to regenerate the committed LEF views in lef/, and after a change to the sweeps run `make tables`, because the sign-off compares both with the ones just built.

## Sizing

`limen-sizer size` reads the rows, limits, corners and corner parameters (rsource, rload, cload, the frequencies, vdd) from signoff/hfus_lna.limits.toml, the device data from tables/, and the designer's choices from the `[sizing]` table of designs/hfus_lna.toml (topology, Q1's Nx, the unit counts, the tap current, the share of IC2 from PZ, the follower and core currents, the emitter budgets and the net of PZ's bulk). It sizes the block at the typical corner and 27 C by the laws of the plan, solves the DC point at the nine points with each mirror at its own VDS, predicts gain, S11, bandwidth, noise figure with each device's share, PSRR, HD2 term by term, the supply current and the largest VCE with a complex nodal analysis, and holds headroom rules 7 to 9 at every point. It prints a progress line for each point, the margin of every row at every point and each miss. doc/sizing.rst gives the laws, the models and the figures of the committed design.

| Exit status | Meaning |
|---|---|
| 0 | a design holds every row at every point |
| 3 | no design holds every row; the best one is written, and every miss is listed in signoff/pending |
| 1 | an error: a missing or garbled limits file, design file or table, no gain target that gives a design (a gain target whose sizing looks outside a table is printed with the lookup and skipped), or a miss whose row signoff/pending does not list |

The tests of the review's findings are `supply_current_is_held_at_fast_85_c` (finding 4), the listed misses `s11_follows_ic1_on_its_side_of_the_match` and `s11_moves_about_1_5_db_for_2_percent_of_ic1` (finding 10), `lookups_past_the_tables_fail` and `size_with_a_table_missing_fails_and_names_it` (finding 11), `p1_in_triode_at_slow_minus_20_c_shows_a_negative_margin` (finding 12) and `m2c_stack_margin_is_predicted_at_all_nine_points` (finding 20), all in tests/size_findings.rs, and `shunt_feedback_stage_against_ngspice` in tests/predictor_ngspice.rs (finding 14, the predicted operating point against ngspice on one stage). The findings of the review of the sized block are held by tests/predictor_block.rs (findings 28 and 30, the predictor against ngspice on the written block at three points), tests/drawn_mos.rs and tests/mos_second_order.rs (the predictor's MOS stamps and second-order terms against ngspice) and tests/pz_bulk.rs (finding 31). `cargo bench --bench size` reports the time of one size run (115.9 s at best on this machine on 2026-12-22, four gain targets, the machine shared with a CI run) and of one evaluation at the nine points (3.27 s at best).

The committed design misses the supply-current row at 85 C (10.10 mA at typical and 11.09 mA at fast 85 C), S11 at the three slow points by 0.12 to 0.13 dB, because the sizer counts the layout's emitter budgets, and three headroom rules (M2C's margin at the bottom of the swing, P1's VDSAT at fast 85 C by 1.3 mV, and Q2C below the tables' 0.6 V of VCE at slow 85 C), all listed in signoff/pending (run of `make size` on 2026-12-22). The other rows hold at all nine points. Sizing and prediction (section Figures of the committed design) explains why S11 sets the main current. On the schematic, S11 and HD2 hold at every point and the supply-current row misses at 85 C as predicted (see Figures on the schematic).

## The design file

designs/hfus_lna.toml holds the sizer's choices, the cells, their ports, the devices with their kit model and pins, the parameters that are choices (the npn13G2 Nx, le and we), and the worst-case DC current of every net, which sets its wire width. Every other size comes from build/hfus_lna/sizing.json, and `write`, `layout` and `wiring` stop with an error that says to run `limen-sizer size` when that file is missing. The binary embeds this file, and `--design FILE` reads another one. Each device is one instance: write a second instance rather than a multiplier, because ngspice can drop an m= on a subcircuit without a warning. The kit facts that the tool and the device cells share (each model's pins, parameters, PCell and kind, the layers, the routing rules and the current limits) are kept in src/kit.rs, and `limen-sizer write` passes them to klayout/device_cells.py in the device-cell request. The device cells draw npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd and rsil. A cell of the design file that names another model of the kit, such as sg13_lv_nmos or cap_cmim, is refused at `write`, because no device cell draws it. The whole-block netlist, which has no layout yet, holds the cmim capacitors of the bias. designs/hfus_lna.floorplan.toml places every instance. For each cell it lists the rows of instances, bottom row first and each row from left to right, the spacing between device cells in um, and the routing channel of each net. Channel k runs below row k, and the last channel runs above the top row. A net's Metal2 trunk runs in its channel, and each terminal reaches it through a Metal3 spur. A net given a list of channels is joined by a Metal3 riser at the left edge, where every port also gets its pin and label.

## The cells

| Cell | Ports | Devices | Size |
|---|---|---|---|
| main_stage | X, Y, VB1, VG1, VSS | Q1 (npn13G2, Nx = 4), Q1C (npn13G2, Nx = 1), M1C (sg13_hv_nmos, L = 0.45 um, 2 fingers, W from the sizer, 208.8 um today) | 28.91 um x 116.44 um |
| aux_stage | X, Z, VB2, VSS | Q2_1 to Q2_4 (npn13G2, Nx = 9), Q2C_1 to Q2C_4 (npn13G2, Nx = 9, cascode), RE_1 to RE_4 (rppd at each Q2 unit's emitter, W and L from the sizer, 12.66 um by 2 um today, about 47 ohm) | 151.60 um x 35.50 um |

Every device cell carries its own substrate tie, and every npn13G2 substrate terminal and hv MOS body is VSS. In aux_stage, each RE_n sits beside its Q2_n in the bottom row and the four Q2C units sit in the row above, all facing the same way so that the emitter paths match. The cell sizes are the ones `limen-sizer layout` printed on 2026-12-21 from the sizer's sizing.json, and the same run of `signoff run signoff/hfus_lna.toml` gave areas of 3343 um2 and 5374.7 um2 (and again on 2026-12-22 with the sizes of the committed design), with drc, lvs, pex, lef and rebuilt passing for both cells. With the drawn aux_stage in the block (Q2 emitter paths of 12.9 to 13.6 ohm), HD2 fails at every point, bandwidth and noise figure fail at the fast corner, and the noise figure fails over the mismatch samples. These rows stay on signoff/pending until the whole-block layout meets them. The whole-block layout of the plan (Q1 between the Q2 units) comes later.

## The whole block

`limen-sizer write` writes build/hfus_lna/hfus_lna.spice from every device of sizing.json. The sizer lists each device with its group and the block net of each of its pins, the same nodes that its predictor builds on, and the writer makes one subcircuit of each group and the top subcircuit hfus_lna with the ports IN, OUT, VDD and VSS. OUT must be loaded with 10 kohm to VSS, which carries DC current, and 1 pF. The follower's bias counts on that current, and a lighter load fails HD2 at the fast corner and -20 C. VDD must rise in 1 us or more. After a 20 ns edge, the bias core fails to start at the slow corner and -20 C.

main_stage and aux_stage keep the netlists of their drawn cells, and the writer maps each of their ports to the block net that its devices reach. It stops with an error, and writes nothing, when a device has no block nets, a pin is open or not the model's, a cell's net lands on two block nets, or a net that other groups use stays inside a drawn cell.

| Group | Ports in the block | Devices |
|---|---|---|
| main_stage | IN, Y, VB1, GG1, VSS | Q1, Q1C and M1C, with M1C's gate on the filtered line GG1 |
| aux_stage | IN, ZC, VB2, VSS | Q2_1 to Q2_4 with RE_1 to RE_4, and Q2C_1 to Q2C_4, whose collectors (the cell's port Z) are node ZC under M2C |
| aux_cascode | OUT, GG2, ZC, VSS | M2C |
| feedback | Y, S, IN, VSS | RSH, D1, D2 and RF2 |
| follower | Y, ZP, OUT, VDD, VSS | M4 and R4 |
| mirrors | Y, GP1, S, GNT, ZP, GN4, OUT, GPZ, GPZR, GNR, PG, VDD, VSS | P1, NT, N4, PZ with RPZ, PZ's reference (MNZ, MPZR, RPZR) and the nmos reference line (MPN, MNR) |
| core | PG, VCAS, VDD, VSS | QA, QB_1 to QB_8, RREF, MPA, MPB, the cascode MCB and the start-up branch (RSU, the pull-down MSU1 and its sense device MSU2 on VCAS) |
| stacks | VCAS, PG, VB1, VB2, VG1, VG2, VDD, VSS | each bias stack's pmos feeder, rppd, npn13G2 diodes and cmim decoupling |
| filters | PG, GP1, GPZR, GPZ, GNR, GNT, GN4, VG1, GG1, VG2, GG2, VDD, VSS | the rppd and cmim of each gate-line filter, the pmos lines' capacitors returned to VDD |

Every element is a kit device (npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), every npn13G2 substrate and nmos body is VSS, and the pmos bodies are VDD. signoff/hfus_lna.toml gives hfus_lna this schematic and no layout yet, so `signoff run` holds each row's item ROW/schematic to it and keeps the item ROW open until the layout exists.

## The benches

`limen-sizer write` also writes the benches into build/benches. Each is a plain ngspice deck that instantiates hfus_lna, drives IN from an EMF behind rsource and a 10 nF coupling capacitor, loads OUT with rload and cload, feeds VDD from {vdd}, and reads every other value from the corner parameters that `signoff` puts ahead of it. A bench whose measurement fails ends its run with an error and prints no figure.

| Bench | Figures | How they are measured |
|---|---|---|
| op | idd_ma, vce_max_v | the current from the VDD source, and the greatest VCE over every npn13G2 of the block, the core's and the stacks' included (each VCE is printed too) |
| ac | gain_min_db, s11_max_db, bw_mhz | the least gain from the EMF and the worst S11 (2 v(src) - 1, at the node between rsource and the coupling capacitor) over 701 points from f_low to f_high, and the first frequency above the band centre where the gain falls 3 dB below its value there |
| noise | nf_db | the input noise at f_nf against 4kT0 rsource, with the source resistor held at 290 K through its dtemp (an instance temp= does not give 290 K in ngspice-45) |
| hd2 | hd2_dbc | the EMF is set from the gain at f_hd so that OUT swings vout_pp, the coupling capacitor settles for 1 us, and HD2 comes from the Fourier sums of 16 whole periods at 256 samples each; a swing more than 2 % from vout_pp fails the run |
| psrr | psrr_db | the gain from the EMF over the gain from VDD at f_psrr |

tests/benches.rs runs each bench on a stand-in whose answer is known in closed form: a 75 ohm load for S11 (-13.98 dB), a single pole for the bandwidth, a resistive pad for the noise figure at 27 and 85 C, a square and a cubic term for HD2, dividers for gain and PSRR, and two probes in both orders for the largest VCE.

## Figures on the schematic

`signoff run signoff/hfus_lna.toml` on 2026-12-22 measured the committed design's schematic at the nine points and over 40 mismatch samples at the typical corner. The spec check took 36 s of wall time on 8 cores (45 runs at the nine points and 40 noise runs).

| Row | Typical, 27 C | Worst point | Limit | On the schematic |
|---|---|---|---|---|
| Gain from the EMF | 18.93 dB | 18.54 dB, fast 85 C | at least 14 dB | met |
| Upper -3 dB frequency | 309 MHz | 275.9 MHz, slow -20 C | at least 200 MHz | met |
| S11 | -13.46 dB | -12.25 dB, slow 85 C | at most -12 dB | met |
| Noise figure at 80 MHz | 2.48 dB | 2.94 dB, slow 85 C | at most 3.5 dB | met |
| HD2 at 80 MHz, 200 mVpp | -52.01 dBc | -47.42 dBc, fast -20 C | at most -45 dBc | met |
| Supply current | 8.47 mA | 11.14 mA, fast 85 C (10.15 mA at typical 85 C) | at most 10 mA | missed at 85 C |
| Largest VCE | 0.908 V | 1.005 V, fast -20 C | at most 1.5 V | met in the operating point |
| Noise figure, 40 mismatch samples | 2.39 to 2.57 dB | 2.57 dB, sample 14 | at most 3.5 dB | met |
| PSRR at 1 MHz (stretch) | 39.79 dB | 39.28 dB, fast 85 C | above 30 dB | met |

The supply-current miss is the one that the sizer predicted (10.10 and 11.09 mA), and it stays on signoff/pending as hfus_lna:spec:supply_current/schematic. The VCE row holds only in the operating point: with the drawn main_stage, Q1 exceeds 1.5 V during a 1 us VDD ramp at every point, and after a +1 V, 50 ns EMF pulse at the fast corner and -20 C, Q1C exceeds 1.5 V on the schematic. Both cases fail. The area row waits for the whole-block layout.

`make check-predict` on the same run gave these errors of the prediction, measured less predicted, at the worst point of each row:

| Row | Largest error | Where |
|---|---|---|
| Gain | +0.125 dB | typical 27 C |
| S11 | -0.45 dB | typical -20 C |
| Noise figure | -0.048 dB | fast 85 C |
| Bandwidth | +8.4 MHz (+4.0 to +8.4 MHz at every point) | fast 85 C |
| HD2 | -2.13 dB (-2.13 to +0.42 dB at every point) | fast 85 C |
| Supply current | +0.093 mA | fast -20 C |
| Largest VCE | +0.025 V | fast -20 C |
| PSRR | +0.39 dB | slow 85 C |

Gain, noise figure and S11 hold within the check's 1.5 dB at all nine points. The predictions count the layout's emitter budgets, which the schematic does not hold, so S11 and HD2 read slightly pessimistic. Sizing and prediction gives every row at every point (section Figures of the committed design), the drawn MOS stamps that the predictor uses (section Predictor), and the whole-block tests that hold the predictor to ngspice without the budgets.

| Exit status of `check predict` | Meaning |
|---|---|
| 0 | gain, noise figure and S11 lie within 1.5 dB of ngspice at every point |
| 3 | with `--pending`, every figure past 1.5 dB is listed in signoff/pending as limen:check:predict_gain, _nf or _s11 |
| 1 | a figure past 1.5 dB that the list does not hold, a figure missing at a point, or a missing or garbled file |

## Commands

| Command | Does |
|---|---|
| `limen-sizer size [--design FILE] [--tables DIR] [--build DIR] [--pending FILE]` | sizes hfus_lna at every corner and temperature, writes sizing.json and predictions.csv, and prints every row's margin at every point |
| `limen-sizer write [--design FILE] [--build DIR] [--sizing FILE]` | writes every cell's netlist and device-cell request with the sizes of sizing.json, and from every device of sizing.json the whole block's netlist and the five benches |
| `limen-sizer layout --cell CELL [--design FILE] [--floorplan FILE] [--build DIR] [--sizing FILE]` | places and routes one cell, writes routing.gds and the LEF |
| `limen-sizer check predict [--predictions FILE] [--values FILE] [--netlist NAME] [--limits FILE] [--pending FILE]` | compares predictions.csv with the figures of signoff's spec/values.csv (the schematic's by default) at the nine points of the limits file, prints the error of every row at every point, and fails when gain, noise figure or S11 lies more than 1.5 dB from ngspice, or when one of them is missing at a point |
| `limen-sizer check resistors [--cell CELL ...] [--design FILE] [--build DIR] [--extracted DIR]` | matches every rppd and rsil of the extracted netlist with the schematic by its nets, and fails when W or L differs by more than 1 % or a resistor is missing on either side |
| `limen-sizer wiring --cell CELL --net NET --to INSTANCE.PIN [--design FILE] [--floorplan FILE] [--build DIR] [--sizing FILE]` | works out the Metal2, Metal3 and Via2 resistance from every terminal of a net to the reference terminal, at the process specification's minimum, target and maximum values |
| `limen-sizer characterise [--device NAME ...] [--jobs N] [--build DIR] [--out DIR] [--prepare \| --collect] [--kit NAME]` | sweeps each device in ngspice at every corner section and temperature, one run a job on a pool of workers (one a core unless `--jobs` says otherwise), and writes its tables to `--out` (build/tables); `--prepare` writes the decks and the manifest only, and `--collect` reads runs finished elsewhere |
| `limen-sizer plot-ft --tables DIR --out FILE` | draws fT against current density for npn13G2 (Nx = 1, 27 C, VCE 0.6 and 0.9 V) at the three HBT sections as SVG |

doc/device_tables.rst describes each table's grid and columns, how the sweeps are made, and the hand comparisons that the tests hold. A table is CSV with a first line that names its generator and a second line that names its grid axes and its curve. `Table::value` interpolates linearly on the grid axes and on a log scale along the curve, and a lookup outside any range fails. PDK_ROOT must be set. A failed or unfinished ngspice run, an unparsed line or a corner section that the kit lacks ends the command with the names of the failed jobs and a non-zero exit, and no table is written.

The resistor check exists because signoff's LVS does not compare resistor bodies. It prints one line for each resistor and a last line of PASS or FAIL, and it fails on a missing file, a line it cannot parse or a net it cannot name. The wiring model treats every Metal2 and Metal3 shape of the net as a conductor along its long side and every Via2 block as one resistor, because Magic extracts no wire resistance to an npn13G2. studies/emitter_wiring gives its figures for Q2's and Q1's emitter paths.

A design file that cannot be parsed, names an unknown kit or model, names a model that no device cell draws or a parameter that its model does not take, leaves a pin open or sets a multiplier in any letter case, and a layout whose devices.json or floorplan is missing or broken, each end the command with a one-line error and a non-zero exit.
