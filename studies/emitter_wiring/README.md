# Emitter wiring of aux_stage and main_stage

This study covers the first aux_stage, with one shared RE. aux_stage now has an RE at each Q2 unit, so the E2, RE.1 and RE.2 commands below name nets and terminals that the cell no longer has. For the new cell, `limen-sizer wiring --cell aux_stage --net E2_n --to RE_n.1` gave 12.87 to 13.57 ohm a unit at target values with the first-pass RE of 14 um by 2 um (tests/cases/sizing_first_pass.json), and Q1's path in main_stage stayed at 5.71 ohm.

RE (rppd, W = 20 um, L = 0.5 um) degenerates the four Q2 units of aux_stage, and the Metal2, Metal3 and Via2 between the Q2 emitters and RE add to it. Q1's emitter in main_stage reaches the VSS pin through the same kind of wiring. Magic extracts no wire resistance to an npn13G2, so the figures below are worked out by limen-sizer from the drawn shapes of the routed cells.

## Method

`limen-sizer wiring` routes the cell with the same router and inputs as `limen-sizer layout` and collects every shape of one net. These are the Metal2 trunks, the Metal3 spurs and risers, the Via2 cuts, and the Metal2 access bars of the device cells, each moved by its placement. Every Metal2 and Metal3 rectangle is treated as a conductor along its long side. A node is placed wherever a Via2 block, a touching wire of the same layer or a terminal meets the conductor, and each segment between two nodes has the sheet resistance times its length over its width. Neighbouring cuts between one Metal2 and one Metal3 wire form a block, which is one resistor of the via resistance over its cut count, placed at the centroid of the block. Current enters a device terminal at the middle of its access bar and a port at the middle of its pin. The nodal equations are then solved directly. A net that does not connect a terminal to the reference ends the command with an error.

Two figures are printed for every terminal. "Alone" is its resistance to the reference when no other terminal carries current. "Equal share" is its voltage over the total current when every terminal of its kind (the same model and pin) carries an equal share, so for E2 each Q2 emitter carries a quarter of the current into RE.1. The mean equal share of a kind is the dissipated power over the square of the total current, which is the series resistance that the array sees as a whole.

The values are those of the SG13G2 process specification, Rev. 1.2, sections 2.13 and 2.14. Every figure is given at the target values, with the range from all minimum to all maximum values.

| Value | Name | Min | Target | Max |
|---|---|---|---|---|
| Metal2 and Metal3 sheet resistance | RSMET2, RSMET3 | 73 | 88 | 103 mOhm per square |
| Via2 resistance | RVIA2 | 5 | 9 | 20 ohm per via |

tests/wiring.rs holds the model to hand calculations of a 3 um x 50 um Metal2 trunk between two 15-cut blocks, of two terminals at 20 um and 40 um along such a trunk, and of the path of Q2_4 in aux_stage, written out shape by shape.

## Results

The figures come from these commands, run from the repository root after `make`:

    target/release/limen-sizer wiring --cell aux_stage --net E2 --to RE.1
    target/release/limen-sizer wiring --cell aux_stage --net VSS --to RE.2
    target/release/limen-sizer wiring --cell main_stage --net VSS --to Q1.e

Magic's values are signoff's extracted values in build/extracted/aux_stage.spice, written by `signoff extract signoff/hfus_lna.toml aux_stage` on the same build.

| Figure | Path | Target (ohm) | Min to max (ohm) | signoff extract (ohm) |
|---|---|---|---|---|
| Farthest Q2 unit alone | Q2_4.e to RE.1 | 8.854 | 6.258 to 14.532 | |
| Nearest Q2 unit alone | Q2_2.e to RE.1 | 6.178 | 4.156 to 10.950 | |
| Mean equal share of the four Q2 units | Q2_1.e to Q2_4.e to RE.1 | 3.370 | 2.392 to 5.494 | 7.39 (e2 to RE's end) |
| VSS side of RE | RE.2 to pin VSS | 2.235 | 1.678 to 3.292 | 2.52 (RE's other end to VSS) |
| Q1's emitter path in main_stage | Q1.e to pin VSS | 5.706 | 3.501 to 11.412 | |

Each Q2 unit's equal share of the E2 wiring is given below. The units of the upper row (Q2_3, Q2_4) reach RE.1 through the channel 2 trunk, the riser at the left edge and the channel 1 trunk.

| Unit | Alone, target (ohm) | Equal share, target (ohm) | Equal share, min to max (ohm) |
|---|---|---|---|
| Q2_1 | 6.248 | 2.961 | 2.082 to 4.902 |
| Q2_2 | 6.178 | 2.444 | 1.653 to 4.297 |
| Q2_3 | 8.211 | 3.957 | 2.849 to 6.293 |
| Q2_4 | 8.854 | 4.117 | 2.982 to 6.481 |

Most of the resistance lies in the Via2 blocks. On the path of Q2_4, the hand calculation in tests/wiring.rs gives 3.96 ohm of the 8.85 ohm to the blocks, and 2.25 ohm to the 4-cut block on the emitter bar alone. Q1's path in main_stage is the emitter bar (0.23 ohm), a 4-cut block (2.25 ohm), a 0.7 um Metal3 spur (0.51 ohm), a second 4-cut block (2.25 ohm) and 3.69 um of the 0.7 um VSS trunk (0.46 ohm). This sum from the routed shapes agrees with the tool's 5.706 ohm, which is more than ten times the 0.5 ohm budgeted for Q1's emitter path, and the minimum values still give 3.5 ohm.

The mean equal share of E2 (3.370 ohm), RE at res_typ (9.996 ohm) and the VSS side (2.235 ohm) add up to 15.601 ohm from the Q2 array to the VSS pin, of which 5.605 ohm is wiring.

## RE

Each deck runs one operating point at 27 C with one thread. It feeds 1 mA into terminal 1 of an rppd with W = 20 um and L = 0.5 um, with terminal 2 and the body at ground, and prints the voltage over the current. Run the decks from this folder with the kit's start-up file beside them (the copy is ignored by git and must not be committed):

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b rppd_typ.sp

| Corner | Deck | RE (ohm) |
|---|---|---|
| res_typ | rppd_typ.sp | 9.996 |
| res_bcs | rppd_bcs.sp | 9.346 |
| res_wcs | rppd_wcs.sp | 10.646 |

The kit's rppd subcircuit sets rzspec = 35e-6 ohm m, and each head is rzspec / w = 1.75 ohm at W = 20 um. The two heads are therefore 3.50 ohm, which is 35 % of RE at res_typ. The corner libraries change only the sheet resistance rsh_rppd, so the heads are 3.50 ohm at every corner.

## What the model leaves out

The model covers Metal2, Metal3 and Via2 only. Metal1 and the wiring inside the device cells below their access bars are left out. The current of a device enters at one point in the middle of its bar, although the device spreads it along the bar, and each via block is lumped at its centroid. The line width deltas (DWMET2, DWMET3) are left out, and the sheet values apply at room temperature, with a temperature coefficient of 3500 ppm/K (TC1RSMET2, TC1RSMET3).
