Device tables
=============

The sizer reads every device from tables that ``limen-sizer characterise``
writes from ngspice sweeps of the kit's own models. There is one table for
each device, corner section and temperature (-20, 27 and 85 C), named
``tables/DEVICE_SECTION_TEMP.csv``, for example
``tables/npn13G2_hbt_typ_27C.csv`` or ``tables/sg13_hv_nmos_mos_ff_m20C.csv``.
The 87 tables cover npn13G2 at the cornerHBT sections hbt_typ, hbt_bcs and
hbt_wcs, the four sg13_lv and sg13_hv MOS devices at the cornerMOSlv and
cornerMOShv sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, and rppd and
rsil at the cornerRES sections res_typ, res_bcs and res_wcs.

How the tables are made
-----------------------

Each table is one ngspice run in its own folder under
``build/characterise/``, with ``set num_threads=1`` and a copy of the kit's
``.spiceinit``. The command writes every deck and a manifest
(``build/characterise/manifest.tsv``, one line a job with the shell command
that runs it) before it starts a pool of workers, one a core, with a
progress bar. ``--prepare`` stops after the manifest, so that the same jobs
can go to ``make -j`` or a cluster's job array, and ``--collect`` reads the
finished folders and writes the tables.

A run fails on a non-zero exit, on empty output, on any line of ngspice
that starts with ``Error`` or holds ``aborted``, on a missing ``limen done``
line, on a result line that does not parse as finite numbers, and on a
result that lies off the job's grid. A corner section that the kit's
library lacks fails before any run starts. When any job fails, the command
names every failed job and writes no table at all. The same inputs give
byte-identical tables, which CI regenerates and ``signoff run`` compares
with the committed copies through its ``rebuilt`` check.

Table format and lookup
-----------------------

The first line names the generator and the command that regenerates the
table (``make tables``). The second line names the grid axes and the curve
column, and the third line is the CSV header. Values are printed with six
significant digits.

``Table::value`` (``src/tables.rs``) interpolates a column at a point given
on every grid axis and on the curve. It is linear on the grid axes and
linear in the logarithm of the curve value. A point outside the range of any
axis fails, and so does a point past the end of a curve that stops early,
because nothing outside the swept range is extrapolated.

npn13G2
-------

The grid axes are ``nx`` (1, 4, 9 and 10) and ``vce_v`` (0.6, 0.9 and
1.2 V, held across the outer terminals). The curve is ``ic_unit_a``, the
collector current per emitter unit, at ten points a decade from 1 uA to
3.98 mA. The device is biased by its emitter current, with the base and
substrate currents added back, so the collector current is exactly its grid
value. Self-heating is on, as in the kit's subcircuit.

.. list-table:: npn13G2 columns
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Holds
   * - ``ic_a``, ``jc_ma_um2``
     - collector current, and its density over Nx x 0.07 um x 0.9 um
   * - ``vbe_v``, ``ib_a``, ``beta``
     - base-emitter voltage, base current and IC / IB
   * - ``gm_s``, ``gm_ic_per_v``, ``gpi_s``, ``go_s``
     - VBIC operating-point values (``go_s`` is -go, the output conductance)
   * - ``ft_hz``
     - f / Im(1/h21) from the AC short-circuit current gain, at the highest
       swept frequency at or below fT / 20
   * - ``cbe_f``, ``cbc_f``, ``cbep_f``, ``cbcp_f``
     - cbe + cbex + cbeo, cbc + cbcx + cbco, cbep and cbcp
   * - ``rbx_ohm``, ``rbi_ohm``, ``re_ohm``, ``rcx_ohm``, ``rci_ohm``
     - model resistances at the device temperature; rbi is its zero-bias
       value, which the model divides by qb
   * - ``in_c_a_rthz``, ``in_b_a_rthz``
     - short-circuit noise current densities at 80 MHz at the collector and
       the base
   * - ``dtemp_k``
     - self-heating rise of the device

The grid stops at 3.98 mA, above the process specification's 3.5 mA
maximum collector current for one emitter. At 5 mA and above, ngspice finds
no operating point at some corners and temperatures (hbt_wcs at 85 C fails
at VCE 0.9 V in a run up to 6.31 mA), and the device is deep in
quasi-saturation at VCE 0.6 V. Every curve reaches its fT peak inside the
grid and falls past it.

.. list-table:: fT peak of Nx = 1 at VCE 0.9 V (committed tables)
   :header-rows: 1

   * - Section
     - -20 C
     - 27 C
     - 85 C
   * - hbt_bcs
     - 462 GHz at 2.51 mA
     - 419 GHz at 2.51 mA
     - 375 GHz at 2.51 mA
   * - hbt_typ
     - 376 GHz at 2.51 mA
     - 343 GHz at 2.51 mA
     - 307 GHz at 2.51 mA
   * - hbt_wcs
     - 311 GHz at 2.51 mA
     - 284 GHz at 2.51 mA
     - 254 GHz at 2.00 mA

At VCE 0.6 V fT peaks near 2 mA and collapses to about a fifth of its peak
at 3.98 mA, while gm / IC stays near 1 / VT. The plot
``doc/npn13G2_ft.svg`` shows fT against current density for Nx = 1 at
27 C, at VCE 0.6 and 0.9 V, for the three HBT sections. ``make tables``
draws it with ``limen-sizer plot-ft``.

.. image:: npn13G2_ft.svg

MOS devices
-----------

Each MOS job sweeps one instance per length at W = 10 um and one finger,
and every width-scaled column is divided by W. The gate sweeps from 0 to
the device's supply (1.2 V lv, 3.3 V hv) in 5 mV steps, and the PSP
operating-point values are resampled onto the curve grid. For a pmos every
voltage and current is a magnitude (``vds_v`` is VSD, ``vsb_v`` is VBS,
``vgs_v`` is VSG), so one lookup serves both types.

.. list-table:: MOS grids
   :header-rows: 1

   * - Devices
     - ``l_um``
     - ``vds_v``
     - ``vsb_v``
   * - sg13_lv_nmos, sg13_lv_pmos
     - 0.13, 0.5, 1.0, 2.0
     - 0.1, 0.4, 0.8, 1.2
     - 0, 0.4, 0.8, 1.2
   * - sg13_hv_nmos, sg13_hv_pmos
     - 0.45, 1.0, 2.0
     - 0.1 to 0.6 in 0.1 steps, 0.8, 1.0, 1.2, 1.6, 2.0, 2.6, 3.3
     - 0, 0.6, 1.2, 1.8, 2.4

The hv drain grid is close below 0.6 V, because gds falls steeply near
saturation and the predictor reads it and its slope between grid points.

The curve is ``id_w_a_m``, the drain current per width, at three points a
decade from 1e-3 A/m up to the largest current that the gate sweep
reaches. A curve whose current at VGS = 0 is already above 1e-3 A/m (some
lv nmos curves at 85 C) starts higher, and lookups below its start fail.

.. list-table:: MOS columns
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Holds
   * - ``vgs_v``
     - gate-source voltage at the grid current
   * - ``gm_id_per_v``, ``gm_w_s_m``, ``gmb_w_s_m``, ``gds_w_s_m``
     - gm / ID and the conductances per width
   * - ``cgg_w_f_m``, ``cgs_w_f_m``, ``cgd_w_f_m``
     - gate capacitances per width, overlaps included
   * - ``cdb_w_f_m``
     - cdd + cjd - cgd, so that cgd + cdb is the drain's whole capacitance
       (cdb alone can be slightly negative at low VDS)
   * - ``ft_hz``
     - gm / (2 pi cgg)
   * - ``vth_v``, ``vdsat_v``
     - PSP's threshold and saturation voltages
   * - ``sid_w_a2_hz_m``
     - drain noise current density at 80 MHz per width, PSP's sid plus
       sfl / f^ef with ef read from the model
   * - ``cdd_w_f_m``, ``cdg_w_f_m``, ``cdbi_w_f_m``
     - the drain row of PSP's capacitance matrix per width: cdd + cgdol,
       cdg + cgdol and the intrinsic cdb, without the junction
   * - ``csg_w_f_m``, ``csd_w_f_m``, ``csb_w_f_m``
     - the source row: csg + cgsol, csd and csb

The drain current is the channel current, without the impact-ionisation
current (about 1.3 % at VDS 3.3 V). The noise column leaves out the gate,
bulk and impact-ionisation sources, which add 6 to 8 % at the point of the
noise test.

MOS parasitics
--------------

The tables' MOS is one finger of 10 um, while the block draws many fingers
and wide single fingers. A parasitics table for each MOS device, corner
section and temperature (``sg13_hv_pmos_parasitics_mos_tt_27C.csv`` and so
on) holds what the predictor needs to stamp a device as drawn. Five
instances of 1 um length, with the diffusions given explicitly, are swept
with the drain in reverse bias from 0 to 3.6 V (hv) or 1.5 V (lv) in 0.1 V
steps. They differ in drawn area, perimeter, width and finger count, so
that each part of the drain junction and of the gate resistance is taken
from one difference.

.. list-table:: Parasitics columns
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Holds
   * - ``vdb_v``
     - the junction's reverse bias (the curve)
   * - ``c_area_f_m2``, ``c_perimeter_f_m``, ``c_width_f_m``
     - junction capacitance per drawn area, per drawn perimeter and per gate
       width
   * - ``rg_square_ohm``, ``rg_edge_ohm_m``, ``rg_contact_ohm``
     - the gate resistance of one finger per square of W / L, its edge part
       times L, and the part that does not scale with the fingers
   * - ``rbulk_ohm_m``, ``rwell_ohm_m``, ``rjun_ohm``
     - the bulk and well resistances times W / ng and the junction
       resistance times W / L, as the kit's cards scale them
   * - ``cfr_one_f``, ``cfr_two_f``
     - the outer fringe capacitance of each gate side of 10 um in one and in
       two fingers, which the hv nmos cards hold per device

The lv cards switch every parasitic resistance off outside their RF mode,
so those columns are zero there and the predictor joins the nodes.

Resistors
---------

rppd and rsil tables have no grid axes. The curve is the drawn width
``w_um`` (0.5, 1, 2, 5, 10 and 20 um). Each width is simulated at 1 and 10
squares with 1 uA per um of width, and the kit's self-heating switch is
left off as the kit sets it.

.. list-table:: Resistor columns
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Holds
   * - ``rsh_ohm_sq``
     - slope of R against L times the drawn width
   * - ``rend_ohm``
     - resistance of one end at this width, from the intercept
   * - ``r_10sq_ohm``
     - resistance of a 10-square resistor
   * - ``tc1_per_k``, ``tc2_per_k2``
     - temperature coefficients of the 10-square resistor at the table's
       temperature, from runs 1 K either side

At 20 um and 27 C, rppd gives 233.9, 259.8 and 285.8 ohm per square and
168 ppm/K at res_bcs, res_typ and res_wcs, and rsil gives 6.01, 6.99 and
7.97 ohm per square and 3100 ppm/K. The model adds its width offset twice
(in the subcircuit's weff and in the model's xw), so rppd reads 253.9 ohm
per square at 0.5 um and res_typ, and the rppd heads' -950 ppm/K lowers the
10-square tc1 to 111 ppm/K at 0.5 um.

Hand comparisons
----------------

Each kind of figure is compared at one point with a hand calculation or a
second simulation, tightly enough to catch a factor of 2 or a swapped sense.

.. list-table:: Comparisons and their tests
   :header-rows: 1
   :widths: 40 30 30

   * - Comparison
     - Test
     - Result
   * - npn13G2 gm against IC / (nf VT) at 10 uA
     - ``gm_follows_ic_over_vt_at_low_density``
     - within 2 %
   * - npn13G2 fT against gm / (2 pi (cbe + cbc + cbep)) at low density
     - ``ft_matches_gm_over_the_input_capacitance_at_low_density``
     - within 1.2 %
   * - npn13G2 noise currents against sqrt(2 q IC) and sqrt(2 q IB)
     - ``noise_currents_are_shot_noise_at_low_density``
     - passes
   * - npn13G2 re against the model card and its temperature law
     - ``re_follows_the_model_card_and_its_temperature_law``
     - within 0.2 %
   * - npn13G2 self-heating against rth (VCE IC + VBE IB)
     - ``self_heating_follows_the_thermal_resistance``
     - within 0.01 %
   * - npn13G2 go against IC / vef, VBE against the diode law, beta
     - ``output_conductance_follows_the_early_voltage_at_low_density``,
       ``base_emitter_voltage_follows_the_diode_law_at_low_density``,
       ``current_gain_lies_in_the_process_specification_range``
     - go 16 % below IC / vef, VBE within 0.6 mV, beta 796 to 819
   * - npn13G2 fT peak near 1.2 mA and half of it at 5 mA
     - ``ft_peaks_near_1p2_ma_and_halves_at_5_ma``
     - listed miss (peak at 2.51 mA, grid ends at 3.98 mA)
   * - hv nmos VGS at 0.5 mA (W = 20 um, L = 0.45 um) of 0.96, 1.14 and
       1.25 V at VSB 0, 0.9 and 1.5 V
     - ``hv_nmos_gate_voltage_rises_with_source_bulk_voltage``
     - 0.987, 1.143 and 1.225 V at VDS 3.3 V (1.041, 1.207 and 1.297 V at
       VDS 1.0 V)
   * - MOS gm/ID in weak inversion, gm against the slope of the current
     - ``gm_id_in_weak_inversion_is_near_one_over_thermal_voltage``,
       ``gm_matches_the_slope_of_the_current``
     - passes
   * - MOS noise and capacitances against a noise and an AC analysis
     - ``noise_column_matches_a_noise_analysis``,
       ``capacitance_columns_match_an_ac_analysis``
     - noise to 4 digits, capacitances within 5 %
   * - Parasitics columns from a synthetic run whose junction and
       resistance parts are known, and the kit's diffusions for one, two and
       three fingers
     - ``table_recovers_known_junction_and_resistance_parts``,
       ``diffusions_follow_the_kit_formulas`` (tests/parasitics_tables.rs)
     - to 6 digits
   * - P1's drawn drain junction and gate resistance against the kit's
       operating point, and the drawn stamps' admittance at 80 MHz against
       an ac analysis
     - tests/drawn_mos.rs
     - 5 %, and 10 % on the capacitances (M1C's wide fingers a listed miss)
   * - rppd sheet resistance of 234, 260 and 286 ohm per square
     - ``rppd_sheet_resistance_follows_the_corners``
     - within 1 %
   * - rsil sheet resistance against the process specification's 6.2 to
       7.8 ohm per square
     - ``rsil_sheet_resistance_is_within_the_process_specification``
     - listed miss (6.01 at res_bcs, 7.97 at res_wcs)

The figures are those of the committed tables, which ``make tables``
regenerated byte for byte on 2026-12-22. The issue gives no VDS for the hv
nmos figures, and they agree within 50 mV only at VDS 3.3 V.
