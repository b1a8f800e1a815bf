# limen-sizer

limen-sizer sizes wideband receive front ends on the IHP SG13G2 process and carries them through layout and sign-off. Its first block, hfus_lna, is a 50 ohm matched noise-cancelling LNA for 30 to 100 MHz ultrasound and photoacoustic transducers on a 3.3 V supply, with every npn13G2 held below 1.5 V VCE. The tool reads a design file, writes each cell's schematic netlist from typed Rust structures, draws every device from the kit's SG13_dev PCells in KLayout, places and routes the cells, and writes GDS through gds21 and LEF through lef21.

This release characterises npn13G2, the sg13_lv and sg13_hv MOS devices, rppd and rsil at every corner section of the kit and at -20, 27 and 85 C, sizes the whole hfus_lna (signal path and bias) from the specification and the tables at every corner and temperature, predicts every row before simulation, and builds the first two cells of hfus_lna, the main and the auxiliary gain stage, from those sizes through layout and sign-off. It checks their drawn resistors against the schematic and works out the resistance of their wiring from the drawn shapes. The benches, the whole-block netlist and layout come in later releases. signoff/pending lists everything that is still open.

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

Run the sign-off on what you have just built:

    make signoff

Regenerate the device tables in tables/ and the fT plot in doc/:

    make tables

`make tables` took 6.9 s of wall time and 40 s of CPU time on 8 cores (run on 2026-12-21, with every table and the plot byte-identical to the committed copies). `make device-tables` writes the tables into build/tables only, which CI does before the sign-off compares them with tables/.

`.ci/run` does all of this on a fresh clone: the build, the device tables, the resistor check, the tests, the listed misses and the sign-off. It prints signoff/pending and the wall time of each part, and fails when the resistor check, a test or the sign-off fails.

A listed miss is a test that states what was expected and fails on what the kit or the design gives. It stays in the code, marked `#[ignore = "listed miss: ..."]`, so that `make test` shows it as ignored with its reason. `make misses` lists and runs these tests and never fails on them.

The layout tests read copies of the device cells in tests/cases/layout_main_stage.json and tests/cases/layout_aux_stage.json. After a change to the device cells, run `make layout-cases` to regenerate them. Its first line names the command that wrote it.

## Where the outputs land

| Output | Path | Written by |
|---|---|---|
| Sizes, laws and the DC point of every device at nine points | build/hfus_lna/sizing.json | `limen-sizer size` |
| Predicted value, limit and margin of each row at each point | build/hfus_lna/predictions.csv | `limen-sizer size` |
| Schematic netlist of each cell | build/CELL/CELL.spice | `limen-sizer write` |
| Device-cell request | build/CELL/devices.request.json | `limen-sizer write` |
| Device cells and their terminal shapes | build/CELL/devices.gds, build/CELL/devices.json | klayout/device_cells.py |
| Placement and routing | build/CELL/routing.gds | `limen-sizer layout` |
| LEF abstract | build/CELL/CELL.lef (committed copy in lef/) | `limen-sizer layout` |
| Merged layout | build/CELL/CELL.gds | klayout/merge.py |
| Extracted netlist of each cell | build/extracted/CELL.spice | `signoff extract signoff/hfus_lna.toml CELL` (run by `make check-resistors`) |
| Sign-off report | build/signoff/hfus_lna/report.json | `signoff run signoff/hfus_lna.toml` |
| Device tables | build/tables/DEVICE_SECTION_TEMP.csv (committed copies in tables/) | `limen-sizer characterise` |
| ngspice runs of the tables and their manifest | build/characterise/JOB/, build/characterise/manifest.tsv | `limen-sizer characterise` |
| fT plot of npn13G2 | doc/npn13G2_ft.svg | `limen-sizer plot-ft` (run by `make tables`) |

CELL is main_stage or aux_stage. After a layout change, run `make lef` to regenerate the committed LEF views in lef/, and after a change to the sweeps run `make tables`, because the sign-off compares both with the ones just built.

## Sizing

`limen-sizer size` reads the rows, limits, corners and corner parameters (rsource, rload, cload, the frequencies, vdd) from signoff/hfus_lna.limits.toml, the device data from tables/, and the designer's choices from the `[sizing]` table of designs/hfus_lna.toml (topology, Q1's Nx, the unit counts, the tap current, the share of IC2 from PZ, the follower and core currents and the emitter budgets). It sizes the block at the typical corner and 27 C by the laws of the plan, solves the DC point at the nine points with each mirror at its own VDS, predicts gain, S11, bandwidth, noise figure with each device's share, PSRR, HD2 term by term, the supply current and the largest VCE with a complex nodal analysis, and holds headroom rules 7 to 9 at every point. It prints a progress line for each point, the margin of every row at every point and each miss. doc/sizing.rst gives the laws, the models and the figures of the committed design.

| Exit status | Meaning |
|---|---|
| 0 | a design holds every row at every point |
| 3 | no design holds every row; the best one is written, and every miss is listed in signoff/pending |
| 1 | an error: a missing or garbled limits file, design file or table, no gain target that gives a design (a gain target whose sizing looks outside a table is printed with the lookup and skipped), or a miss whose row signoff/pending does not list |

The tests of the review's findings are `supply_current_is_held_at_fast_85_c` (finding 4), the listed misses `s11_follows_ic1_on_its_side_of_the_match` and `s11_moves_about_1_5_db_for_2_percent_of_ic1` (finding 10), `lookups_past_the_tables_fail` and `size_with_a_table_missing_fails_and_names_it` (finding 11), `p1_in_triode_at_slow_minus_20_c_shows_a_negative_margin` (finding 12) and `m2c_stack_margin_is_predicted_at_all_nine_points` (finding 20), all in tests/size_findings.rs, and `shunt_feedback_stage_against_ngspice` in tests/predictor_ngspice.rs (finding 14, the predicted operating point against ngspice on one stage). `cargo bench --bench size` reports the time of one size run (34.2 s at best on this machine on 2026-12-22, four gain targets) and of one evaluation at the nine points (0.52 s at best).

The committed design misses the HD2 row at one point (-44.4 dBc at slow and -20 C, against -45 dBc), the supply-current row at 85 C (11.32 mA at the fast corner), and three headroom rules (M2C's margin at the bottom of the swing, P1's VDSAT at fast 85 C by 1.3 mV, and Q2C at 0.576 V of VCE at slow 85 C, below the tables), all listed in signoff/pending (run of `make size` on 2026-12-22). The other rows hold at all nine points. doc/sizing.rst explains why S11 sets the main current.

## The design file

designs/hfus_lna.toml holds the sizer's choices, the cells, their ports, the devices with their kit model and pins, the parameters that are choices (the npn13G2 Nx, le and we), and the worst-case DC current of every net, which sets its wire width. Every other size comes from build/hfus_lna/sizing.json, and `write`, `layout` and `wiring` stop with an error that says to run `limen-sizer size` when that file is missing. The binary embeds this file, and `--design FILE` reads another one. Each device is one instance: write a second instance rather than a multiplier, because ngspice can drop an m= on a subcircuit without a warning. The kit facts that the tool and the device cells share (each model's pins, parameters, PCell and kind, the layers, the routing rules and the current limits) are kept in src/kit.rs, and `limen-sizer write` passes them to klayout/device_cells.py in the device-cell request. The device cells draw npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd and rsil. A design that names another model of the kit, such as sg13_lv_nmos or cap_cmim, is refused at `write`. designs/hfus_lna.floorplan.toml places every instance. For each cell it lists the rows of instances, bottom row first and each row from left to right, the spacing between device cells in um, and the routing channel of each net. Channel k runs below row k, and the last channel runs above the top row. A net's Metal2 trunk runs in its channel, and each terminal reaches it through a Metal3 spur. A net given a list of channels is joined by a Metal3 riser at the left edge, where every port also gets its pin and label.

## The cells

| Cell | Ports | Devices | Size |
|---|---|---|---|
| main_stage | X, Y, VB1, VG1, VSS | Q1 (npn13G2, Nx = 4), Q1C (npn13G2, Nx = 1), M1C (sg13_hv_nmos, L = 0.45 um, 2 fingers, W from the sizer, 208.8 um today) | 28.91 um x 116.44 um |
| aux_stage | X, Z, VB2, VSS | Q2_1 to Q2_4 (npn13G2, Nx = 9), Q2C_1 to Q2C_4 (npn13G2, Nx = 9, cascode), RE_1 to RE_4 (rppd at each Q2 unit's emitter, W and L from the sizer, 12.66 um by 2 um today, about 47 ohm) | 151.60 um x 35.50 um |

Every device cell carries its own substrate tie, and every npn13G2 substrate terminal and hv MOS body is VSS. In aux_stage, each RE_n sits beside its Q2_n in the bottom row and the four Q2C units sit in the row above, all facing the same way so that the emitter paths match. The cell sizes are the ones `limen-sizer layout` printed on 2026-12-21 from the sizer's sizing.json, and the same run of `signoff run signoff/hfus_lna.toml` gave areas of 3343 um2 and 5374.7 um2 (and again on 2026-12-22 with the sizes of the committed design), with drc, lvs, pex, lef and rebuilt passing for both cells. The whole-block layout of the plan (Q1 between the Q2 units) comes later.

## Commands

| Command | Does |
|---|---|
| `limen-sizer size [--design FILE] [--tables DIR] [--build DIR] [--pending FILE]` | sizes hfus_lna at every corner and temperature, writes sizing.json and predictions.csv, and prints every row's margin at every point |
| `limen-sizer write [--design FILE] [--build DIR] [--sizing FILE]` | writes every cell's netlist and device-cell request, with the sizes of sizing.json |
| `limen-sizer layout --cell CELL [--design FILE] [--floorplan FILE] [--build DIR] [--sizing FILE]` | places and routes one cell, writes routing.gds and the LEF |
| `limen-sizer check resistors [--cell CELL ...] [--design FILE] [--build DIR] [--extracted DIR]` | matches every rppd and rsil of the extracted netlist with the schematic by its nets, and fails when W or L differs by more than 1 % or a resistor is missing on either side |
| `limen-sizer wiring --cell CELL --net NET --to INSTANCE.PIN [--design FILE] [--floorplan FILE] [--build DIR] [--sizing FILE]` | works out the Metal2, Metal3 and Via2 resistance from every terminal of a net to the reference terminal, at the process specification's minimum, target and maximum values |
| `limen-sizer characterise [--device NAME ...] [--jobs N] [--build DIR] [--out DIR] [--prepare \| --collect] [--kit NAME]` | sweeps each device in ngspice at every corner section and temperature, one run a job on a pool of workers (one a core unless `--jobs` says otherwise), and writes its tables to `--out` (build/tables); `--prepare` writes the decks and the manifest only, and `--collect` reads runs finished elsewhere |
| `limen-sizer plot-ft --tables DIR --out FILE` | draws fT against current density for npn13G2 (Nx = 1, 27 C, VCE 0.6 and 0.9 V) at the three HBT sections as SVG |

doc/device_tables.rst describes each table's grid and columns, how the sweeps are made, and the hand comparisons that the tests hold. A table is CSV with a first line that names its generator and a second line that names its grid axes and its curve. `Table::value` interpolates linearly on the grid axes and on a log scale along the curve, and a lookup outside any range fails. PDK_ROOT must be set. A failed or unfinished ngspice run, an unparsed line or a corner section that the kit lacks ends the command with the names of the failed jobs and a non-zero exit, and no table is written.

The resistor check exists because signoff's LVS does not compare resistor bodies. It prints one line for each resistor and a last line of PASS or FAIL, and it fails on a missing file, a line it cannot parse or a net it cannot name. The wiring model treats every Metal2 and Metal3 shape of the net as a conductor along its long side and every Via2 block as one resistor, because Magic extracts no wire resistance to an npn13G2. studies/emitter_wiring gives its figures for Q2's and Q1's emitter paths.

A design file that cannot be parsed, names an unknown kit or model, names a model that no device cell draws or a parameter that its model does not take, leaves a pin open or sets a multiplier in any letter case, and a layout whose devices.json or floorplan is missing or broken, each end the command with a one-line error and a non-zero exit.
