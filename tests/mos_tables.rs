// MOS tables against hand calculations and ngspice
use std::path::PathBuf;

use limen_sizer::characterise::mos::{self, Mos};
use limen_sizer::characterise::{Family, Job, Run, DECK_END};
use limen_sizer::tables::{self, Table};

mod spice_runs;
use spice_runs::{ngspice_folder, run_ngspice};

// Thermal voltage kT/q at 27 C
const THERMAL_V: f64 = 1.380649e-23 * 300.15 / 1.602176634e-19;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn table(device: &str, section: &str, temp: i32) -> Table {
    let path = tables::path(&root().join("tables"), device, section, temp);
    eprintln!("mos tables: reading {}", path.display());
    Table::read(&path).unwrap_or_else(|error| panic!("{error}"))
}

fn lookup(table: &Table, l_um: f64, vds: f64, vsb: f64, id_w: f64, column: &str) -> f64 {
    let at = [
        ("l_um", l_um),
        ("vds_v", vds),
        ("vsb_v", vsb),
        ("id_w_a_m", id_w),
    ];
    table
        .value(&at, column)
        .unwrap_or_else(|error| panic!("{error}"))
}

// Rows of one curve, by rising current: (id_w, vgs, other column)
fn curve(table: &Table, l_um: f64, vds: f64, vsb: f64, column: &str) -> Vec<(f64, f64, f64)> {
    let index = |name: &str| table.column(name).unwrap();
    let (l, d, b) = (index("l_um"), index("vds_v"), index("vsb_v"));
    let (i, g, c) = (index("id_w_a_m"), index("vgs_v"), index(column));
    let mut rows: Vec<(f64, f64, f64)> = table
        .rows
        .iter()
        .filter(|row| row[l] == l_um && row[d] == vds && row[b] == vsb)
        .map(|row| (row[i], row[g], row[c]))
        .collect();
    rows.sort_by(|x, y| x.0.total_cmp(&y.0));
    assert!(
        !rows.is_empty(),
        "no curve at L = {l_um} um, VDS = {vds} V, VSB = {vsb} V"
    );
    rows
}

// Third column of a curve at one VGS, linear between its rows
fn column_at(rows: &[(f64, f64, f64)], vgs: f64) -> f64 {
    let upper = rows.iter().position(|r| r.1 >= vgs).unwrap();
    assert!(upper > 0, "VGS = {vgs} V is below the curve");
    let (a, b) = (rows[upper - 1], rows[upper]);
    a.2 + (vgs - a.1) / (b.1 - a.1) * (b.2 - a.2)
}

// Drain current per width at one VGS, log-linear between the rows of one curve
fn current_at(rows: &[(f64, f64, f64)], vgs: f64) -> f64 {
    let upper = rows
        .iter()
        .position(|r| r.1 >= vgs)
        .unwrap_or_else(|| panic!("VGS = {vgs} V is above the curve"));
    assert!(upper > 0, "VGS = {vgs} V is below the curve");
    let (a, b) = (rows[upper - 1], rows[upper]);
    let t = (vgs - a.1) / (b.1 - a.1);
    (a.0.ln() + t * (b.0.ln() - a.0.ln())).exp()
}

#[test]
fn hv_nmos_gate_voltage_rises_with_source_bulk_voltage() {
    // M1C at 0.5 mA: W = 20 um, L = 0.45 um, so id_w = 0.5e-3 A / 20e-6 m = 25 A/m
    let hv = table("sg13_hv_nmos", "mos_tt", 27);
    let id_w = 0.5e-3 / 20e-6;
    let vsb = [0.0, 0.9, 1.5];
    for vds in [0.1, 0.3, 0.6, 1.0, 1.2, 2.0, 3.3] {
        let vgs: Vec<String> = vsb
            .iter()
            .map(|&b| format!("{:.3}", lookup(&hv, 0.45, vds, b, id_w, "vgs_v")))
            .collect();
        eprintln!(
            "mos tables: hv nmos at 25 A/m, VDS = {vds} V: VGS = {} V at VSB = 0, 0.9, 1.5 V",
            vgs.join(", ")
        );
    }

    // The figures hold at VDS = 3.3 V, where the table gives 0.987, 1.143 and 1.225 V.
    // At VDS = 1.0 V it gives 1.041, 1.207 and 1.297 V, and the first two lie 81 and
    // 67 mV above the figures, so they do not hold there.
    let expected = [0.96, 1.14, 1.25];
    let mut previous = 0.0;
    for (b, want) in vsb.iter().zip(expected) {
        let got = lookup(&hv, 0.45, 3.3, *b, id_w, "vgs_v");
        assert!(
            (got - want).abs() <= 0.05,
            "VGS at VSB = {b} V is {got:.3} V, expected {want} V within 50 mV"
        );
        assert!(got > previous, "VGS falls to {got:.3} V at VSB = {b} V");
        previous = got;
    }

    // Size the tolerance in current. With ID proportional to (VGS - VT)^2,
    // VGS - VT = 2 / (gm/ID), and 50 mV more gate voltage multiplies ID by
    // (1 + 0.05 (gm/ID) / 2)^2; the table gives gm/ID = 4.9 /V here, so 50 mV is a
    // factor 1.26 in current, and a factor 2 would take 170 mV
    let gm_id = lookup(&hv, 0.45, 3.3, 0.0, id_w, "gm_id_per_v");
    let factor = (1.0 + 0.05 * gm_id / 2.0).powi(2);
    eprintln!("mos tables: gm/ID = {gm_id:.2} /V, so 50 mV is a factor {factor:.2} in current");
    assert!(factor < 2.0, "50 mV is a factor {factor:.2} in current");
}

#[test]
fn gm_id_in_weak_inversion_is_near_one_over_thermal_voltage() {
    // Weak inversion: gm/ID = 1 / (n VT) with n from 1 to 1.6, at 27 C VT = 25.87 mV,
    // so 24.2 /V to 38.7 /V
    let low = 1.0 / (1.6 * THERMAL_V);
    let high = 1.0 / THERMAL_V;
    let cases = [
        ("sg13_lv_nmos", 0.8),
        ("sg13_lv_pmos", 0.8),
        ("sg13_hv_nmos", 1.2),
        ("sg13_hv_pmos", 1.2),
    ];
    for (device, vds) in cases {
        let t = table(device, "mos_tt", 27);
        let densities = [1e-3, 1e-2, 1e-1, 1.0, 10.0];
        let gm_id: Vec<f64> = densities
            .iter()
            .map(|&d| lookup(&t, 2.0, vds, 0.0, d, "gm_id_per_v"))
            .collect();
        eprintln!("mos tables: {device} L = 2 um gm/ID {gm_id:.2?} /V at {densities:?} A/m");
        assert!(
            gm_id[0] > low && gm_id[0] < high,
            "{device}: gm/ID = {:.2} /V at 1e-3 A/m, expected {low:.1} to {high:.1} /V",
            gm_id[0]
        );

        // Falls from the top of weak inversion on
        for pair in gm_id[1..].windows(2) {
            assert!(
                pair[1] < pair[0],
                "{device}: gm/ID rises from {:.2} to {:.2} /V with density",
                pair[0],
                pair[1]
            );
        }
        assert!(
            gm_id[4] < 0.5 * gm_id[0],
            "{device}: gm/ID at 10 A/m is {:.2} /V, not under half of {:.2} /V",
            gm_id[4],
            gm_id[0]
        );
    }
}

#[test]
fn gm_matches_the_slope_of_the_current() {
    // hv nmos, L = 0.45 um, VDS = 1.2 V, VSB = 0, at the row of 10 A/m. The rows either
    // side are a factor 10^(1/3) away in current, and the slope of ln(id) over vgs
    // between them gives gm/ID. For a square law over those rows the central slope is
    // ln(r) / (r^(1/2) - r^(-1/2)) = 0.976 of the true one (r = 10^(2/3)), and it is
    // exact for an exponential, so the two must agree within 4 %.
    let hv = table("sg13_hv_nmos", "mos_tt", 27);
    let rows = curve(&hv, 0.45, 1.2, 0.0, "gm_w_s_m");
    let k = rows
        .iter()
        .position(|r| (r.0 - 10.0).abs() < 1e-3)
        .expect("no row at 10 A/m");
    let (below, at, above) = (rows[k - 1], rows[k], rows[k + 1]);
    let slope = (above.0.ln() - below.0.ln()) / (above.1 - below.1) * at.0;
    let ratio = at.2 / slope;
    eprintln!(
        "mos tables: gm_w = {:.4e} S/m from PSP, {slope:.4e} S/m from the rows, ratio {ratio:.4}",
        at.2
    );
    assert!(
        (0.96..1.04).contains(&ratio),
        "gm_w is {ratio:.3} of the slope of the current"
    );
}

// Sum of the named noise sources of one device in a noise1-style wrdata file, in A^2/Hz
fn noise_sources(text: &str, instance: &str, sources: &[&str]) -> (f64, f64) {
    let (names, rows) = limen_sizer::characterise::output::wrdata(text).unwrap();
    let row = &rows[0];
    assert_eq!(row[0], 80e6, "the first noise point is not 80 MHz");
    let mut channel = 0.0;
    for source in sources {
        let name = format!("onoise_{instance}_{source}");
        let found: Vec<f64> = names
            .iter()
            .zip(row)
            .filter(|(n, _)| **n == name)
            .map(|(_, v)| v * v)
            .collect();
        assert!(!found.is_empty(), "the noise output has no '{name}'");
        channel += found.iter().sum::<f64>();
    }
    let total = names
        .iter()
        .position(|n| n == "onoise_spectrum")
        .map(|i| row[i] * row[i])
        .expect("the noise output has no onoise_spectrum");
    (channel, total)
}

#[test]
fn noise_column_matches_a_noise_analysis() {
    // hv nmos and hv pmos, L = 0.45 um, VDS = 1.2 V, VSB = 0, at the row of 10 A/m,
    // mos_tt 27 C. The pmos has a flicker exponent of 1.152, so a column that took it
    // as 1 would be far off. A current-controlled source turns the drain current into
    // the output voltage, so the output noise is the drain noise current. The channel's
    // sources in the noise analysis are idid and igig (together PSP's sid) and flicker.
    let width_m = mos::WIDTH_UM * 1e-6;
    let mut bias = Vec::new();
    for device in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        let t = table(device, "mos_tt", 27);
        let rows = curve(&t, 0.45, 1.2, 0.0, "sid_w_a2_hz_m");
        let row = rows
            .iter()
            .find(|r| (r.0 - 10.0).abs() < 1e-3)
            .expect("no row at 10 A/m");
        bias.push(*row);
    }
    let (nmos, pmos) = (bias[0], bias[1]);
    let deck = format!(
        "noise of hv MOS at 80 MHz
.lib cornerMOShv.lib mos_tt
.temp 27
vdn dn 0 1.2
vgn gn 0 dc {} ac 1
vbn bn 0 0
x1 dn gn 0 bn sg13_hv_nmos w={w}u l=0.45u ng=1
hn outn 0 vdn 1
vdp dp 0 -1.2
vgp gp 0 dc {} ac 1
vbp bp 0 0
x2 dp gp 0 bp sg13_hv_pmos w={w}u l=0.45u ng=1
hp outp 0 vdp 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
echo \"limen op nmos=$&@n.x1.nsg13_hv_nmos[ids] pmos=$&@n.x2.nsg13_hv_pmos[ids]\"
noise v(outn) vgn lin 3 80e6 81e6 1
setplot noise1
wrdata noise_nmos.txt all
noise v(outp) vgp lin 3 80e6 81e6 1
setplot noise3
wrdata noise_pmos.txt all
{DECK_END}",
        nmos.1,
        -pmos.1,
        w = mos::WIDTH_UM
    );
    let (folder, pdk_root) = ngspice_folder();
    let stdout = run_ngspice(folder.path(), &pdk_root, &deck, "mos tables");

    // Same bias: the drain current at the table's VGS
    let records = limen_sizer::characterise::output::records(&stdout, "op").unwrap();
    let sources = ["idid", "igig", "flicker"];
    for (name, instance, row) in [
        ("nmos", "n.x1.nsg13_hv_nmos", nmos),
        ("pmos", "n.x2.nsg13_hv_pmos", pmos),
    ] {
        let current = limen_sizer::characterise::output::field(&records[0], name).unwrap();
        let current_w = current / width_m;
        assert!(
            (current_w / row.0 - 1.0).abs() < 0.01,
            "{name}: {current_w:.4e} A/m at VGS = {} V, the table gives {:.4e} A/m",
            row.1,
            row.0
        );
        let text = std::fs::read_to_string(folder.path().join(format!("noise_{name}.txt")))
            .unwrap_or_else(|error| panic!("no noise file for the {name}: {error}"));
        let (channel, total) = noise_sources(&text, instance, &sources);
        let column = row.2 * width_m;
        eprintln!(
            "mos tables: hv {name} at 80 MHz: channel {channel:.4e} A2/Hz from the noise \
             analysis, {column:.4e} A2/Hz from the table, all sources {total:.4e} A2/Hz"
        );
        assert!(
            (column / channel - 1.0).abs() < 0.03,
            "{name}: the table's noise is {:.3} of the noise analysis's channel noise",
            column / channel
        );
    }
}

#[test]
fn capacitance_columns_match_an_ac_analysis() {
    // hv nmos and hv pmos, L = 0.45 um, VDS = 1.2 V, VSB = 0, at the row of 10 A/m,
    // mos_tt 27 C. At 1 MHz the gate current with the gate driven gives cgg, and with
    // the drain driven the gate current gives cgd and the drain current cgd + cdb. The
    // kit's gate and bulk resistances add about gm rg cgd + gmb rb cjd to the drain's
    // figure, which the table leaves out (4.2 % for the nmos and 2.4 % for the pmos here),
    // so that check allows 5 % and the others 2 %.
    let width_m = mos::WIDTH_UM * 1e-6;
    let columns = ["cgg_w_f_m", "cgd_w_f_m", "cdb_w_f_m"];
    let mut rows = Vec::new();
    for device in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        let t = table(device, "mos_tt", 27);
        let values: Vec<f64> = columns
            .iter()
            .map(|c| lookup(&t, 0.45, 1.2, 0.0, 10.0, c))
            .collect();
        rows.push((lookup(&t, 0.45, 1.2, 0.0, 10.0, "vgs_v"), values));
    }
    let deck = format!(
        "capacitances of hv MOS at 1 MHz
.lib cornerMOShv.lib mos_tt
.temp 27
vdn dn 0 dc 1.2 ac 0
vgn gn 0 dc {} ac 1
vbn bn 0 0
x1 dn gn 0 bn sg13_hv_nmos w={w}u l=0.45u ng=1
vdp dp 0 dc -1.2 ac 0
vgp gp 0 dc {} ac 1
vbp bp 0 0
x2 dp gp 0 bp sg13_hv_pmos w={w}u l=0.45u ng=1
.control
set num_threads=1
ac lin 3 1e6 2e6
let nmos_cgg = -imag(i(vgn)[0]) / (2 * pi * 1e6)
let pmos_cgg = -imag(i(vgp)[0]) / (2 * pi * 1e6)
echo \"limen ac nmos_cgg=$&nmos_cgg pmos_cgg=$&pmos_cgg\"
alter vgn ac = 0
alter vgp ac = 0
alter vdn ac = 1
alter vdp ac = 1
ac lin 3 1e6 2e6
let nmos_cgd = imag(i(vgn)[0]) / (2 * pi * 1e6)
let pmos_cgd = imag(i(vgp)[0]) / (2 * pi * 1e6)
let nmos_cdd = -imag(i(vdn)[0]) / (2 * pi * 1e6)
let pmos_cdd = -imag(i(vdp)[0]) / (2 * pi * 1e6)
echo \"limen ac nmos_cgd=$&nmos_cgd pmos_cgd=$&pmos_cgd nmos_cdd=$&nmos_cdd pmos_cdd=$&pmos_cdd\"
{DECK_END}",
        rows[0].0,
        -rows[1].0,
        w = mos::WIDTH_UM
    );
    let (folder, pdk_root) = ngspice_folder();
    let stdout = run_ngspice(folder.path(), &pdk_root, &deck, "mos tables");
    let records = limen_sizer::characterise::output::records(&stdout, "ac").unwrap();
    let field = |name: &str| {
        records
            .iter()
            .find_map(|r| limen_sizer::characterise::output::field(r, name).ok())
            .unwrap_or_else(|| panic!("no {name} in the ac output"))
    };
    for (name, (_, values)) in ["nmos", "pmos"].iter().zip(&rows) {
        let cgg = values[0] * width_m;
        let cgd = values[1] * width_m;
        let cdd = (values[1] + values[2]) * width_m;
        let checks = [
            ("cgg", cgg, field(&format!("{name}_cgg")), 0.02),
            ("cgd", cgd, field(&format!("{name}_cgd")), 0.02),
            ("cgd + cdb", cdd, field(&format!("{name}_cdd")), 0.05),
        ];
        for (label, table_value, ac, tolerance) in checks {
            eprintln!(
                "mos tables: hv {name} {label}: {table_value:.4e} F from the table, {ac:.4e} F from ac"
            );
            assert!(
                (table_value / ac - 1.0).abs() < tolerance,
                "hv {name} {label}: the table gives {:.3} of the ac figure",
                table_value / ac
            );
        }
    }
}

#[test]
fn hv_pmos_gives_magnitudes_and_less_current_than_the_nmos() {
    let p = table("sg13_hv_pmos", "mos_tt", 27);
    let n = table("sg13_hv_nmos", "mos_tt", 27);

    // VSG is positive and rises with VBS at 1 A/m
    let mut previous = 0.0;
    for vsb in [0.0, 0.6, 1.2, 1.8, 2.4] {
        let vgs = lookup(&p, 0.45, 3.3, vsb, 1.0, "vgs_v");
        eprintln!("mos tables: hv pmos at 1 A/m, VSD = 3.3 V, VBS = {vsb} V: VSG = {vgs:.3} V");
        assert!(vgs > previous, "VSG = {vgs:.3} V at VBS = {vsb} V");
        previous = vgs;
    }

    // Square law at VGS = VSG = 2 V, L = 0.45 um and |VDS| = 3.3 V: the current ratio is
    // (mu_p / mu_n) ((2 - VT_p) / (2 - VT_n))^2, with bulk mobilities of 450 and
    // 1400 cm2/Vs and the thresholds of the tables (0.63 and 0.58 V, giving 0.30). The
    // table's ratio must lie within 0.7 to 1.4 of that, which a swapped sense or a
    // factor of 2 either way does not.
    let vgs = 2.0;
    let p_rows = curve(&p, 0.45, 3.3, 0.0, "vth_v");
    let n_rows = curve(&n, 0.45, 3.3, 0.0, "vth_v");
    let ratio = current_at(&p_rows, vgs) / current_at(&n_rows, vgs);
    let (p_vth, n_vth) = (column_at(&p_rows, vgs), column_at(&n_rows, vgs));
    let estimate = 450.0 / 1400.0 * ((vgs - p_vth) / (vgs - n_vth)).powi(2);
    eprintln!(
        "mos tables: at VGS = 2 V the pmos carries {ratio:.3} of the nmos current, \
         square law {estimate:.3} (VT {p_vth:.3} V and {n_vth:.3} V)"
    );
    assert!(
        (0.7..1.4).contains(&(ratio / estimate)),
        "pmos over nmos current at VGS = 2 V is {ratio:.3}, the square law gives {estimate:.3}"
    );
}

fn expect_lookup_error(t: &Table, at: [f64; 4], words: &str) {
    let point = [
        ("l_um", at[0]),
        ("vds_v", at[1]),
        ("vsb_v", at[2]),
        ("id_w_a_m", at[3]),
    ];
    match t.value(&point, "vgs_v") {
        Ok(value) => panic!("lookup at {at:?} gave {value} instead of failing"),
        Err(error) => {
            let message = error.to_string();
            eprintln!("mos tables: lookup at {at:?} fails: {message}");
            assert!(
                message.contains(words),
                "'{message}' does not say '{words}'"
            );
        }
    }
}

#[test]
fn lookups_past_each_edge_fail() {
    let hv = table("sg13_hv_nmos", "mos_tt", 27);
    let inside = [1.0, 1.2, 0.6, 1.0];
    lookup(&hv, inside[0], inside[1], inside[2], inside[3], "vgs_v");
    let rows = curve(&hv, inside[0], inside[1], inside[2], "vgs_v");
    let end = rows[rows.len() - 1].0;
    let edges = [
        (0, 0.45, 2.0, "l_um"),
        (1, 0.1, 3.3, "vds_v"),
        (2, 0.0, 2.4, "vsb_v"),
        (3, 1e-3, end, "id_w_a_m"),
    ];
    for (axis, low, high, name) in edges {
        let mut at = inside;

        // Just inside each end works
        at[axis] = low;
        lookup(&hv, at[0], at[1], at[2], at[3], "vgs_v");
        at[axis] = high;
        lookup(&hv, at[0], at[1], at[2], at[3], "vgs_v");

        at[axis] = low * (1.0 - 1e-6) - 1e-9;
        expect_lookup_error(&hv, at, name);
        at[axis] = high * (1.0 + 1e-6) + 1e-9;
        expect_lookup_error(&hv, at, name);
    }
}

#[test]
fn lookup_above_a_curve_that_ends_early_fails() {
    // At L = 2 um and VDS = 1.2 V the gate sweep ends at a lower current at VSB = 2.4 V
    // than at VSB = 1.8 V
    let hv = table("sg13_hv_nmos", "mos_tt", 27);
    let short = curve(&hv, 2.0, 1.2, 2.4, "vgs_v");
    let long = curve(&hv, 2.0, 1.2, 1.8, "vgs_v");
    let short_end = short[short.len() - 1].0;
    let long_end = long[long.len() - 1].0;
    eprintln!("mos tables: curves end at {short_end:.4e} A/m and {long_end:.4e} A/m");
    assert!(long_end > 2.0 * short_end);
    let current = (short_end * long_end).sqrt();
    lookup(&hv, 2.0, 1.2, 1.8, current, "vgs_v");
    lookup(&hv, 2.0, 1.2, 2.4, short_end, "vgs_v");
    expect_lookup_error(&hv, [2.0, 1.2, 2.4, current], "outside the range");

    // Between the two the shorter curve decides
    expect_lookup_error(&hv, [2.0, 1.2, 2.1, current], "vsb_v = 2.4");
}

#[test]
fn decks_drive_the_pmos_below_its_source() {
    let job = |mos: &Mos| Job {
        device: mos.device,
        library: mos.library,
        section: "mos_tt",
        temp: 27,
    };
    let n = Mos::HV_NMOS.deck(&job(&Mos::HV_NMOS));
    let p = Mos::HV_PMOS.deck(&job(&Mos::HV_PMOS));
    assert!(n.contains("alter vd dc = $vds\ndc vg 0 3.3 0.005 vb 0 -2.4 -0.6\n"));
    assert!(p.contains("alter vd dc = -$vds\ndc vg 0 -3.3 -0.005 vb 0 2.4 0.6\n"));
    assert!(p.contains("x1 d g 0 b sg13_hv_pmos w=10u l=0.45u ng=1\n"));
    assert!(p.contains("foreach vds 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1 1.2 1.6 2 2.6 3.3\n"));
    let lv = Mos::LV_NMOS.deck(&job(&Mos::LV_NMOS));
    assert!(lv.contains("x4 d g 0 b sg13_lv_nmos w=10u l=2u ng=1\n"));
    assert!(lv.contains("dc vg 0 1.2 0.005 vb 0 -1.2 -0.4\n"));
    assert!(
        !n.to_lowercase().contains(" m="),
        "an instance carries a multiplier"
    );
}

// Synthetic runs: one length, one drain voltage, two VSB and a short gate sweep, with an
// exponential drain current (60 mV a decade), so that the VGS of every grid current is
// known exactly under log interpolation, and every other vector linear in VGS
const SYNTHETIC_L: &[f64] = &[1.0];
const SYNTHETIC_VDS: &[f64] = &[0.5];
const SYNTHETIC_VSB: &[f64] = &[0.0, 0.5];
const DECADE_V: f64 = 0.06;
const CURRENT_AT_ZERO_A: f64 = 1.5e-9;
const SYNTHETIC_EF: f64 = 1.2;

fn synthetic_mos(pmos: bool) -> Mos {
    Mos {
        device: if pmos { "sg13_hv_pmos" } else { "sg13_hv_nmos" },
        library: "cornerMOShv.lib",
        pmos,
        lengths_um: SYNTHETIC_L,
        vds_v: SYNTHETIC_VDS,
        vsb_v: SYNTHETIC_VSB,
        supply_v: 0.3,
        step_v: 0.05,
    }
}

fn synthetic_current(vgs: f64, vsb: f64) -> f64 {
    CURRENT_AT_ZERO_A * 10f64.powf((vgs - 0.1 * vsb) / DECADE_V)
}

fn synthetic_sweep(mos: &Mos) -> String {
    let sign = if mos.pmos { -1.0 } else { 1.0 };
    let vectors = [
        "ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cdd", "cjd", "vth",
        "vdss", "sid", "sfl", "cdg", "cdb", "csg", "csd", "csb",
    ];
    let mut text = String::from("v-sweep");
    for name in vectors {
        text += &format!(" {}", mos.vector(1, name));
    }
    text += " b d\n";
    for &vsb in mos.vsb_v {
        for step in 0..7 {
            let vgs = 0.05 * step as f64;
            let mut row = vec![sign * vgs, synthetic_current(vgs, vsb)];
            // gm, gmb, gds, cgg, cgs, cgd, cgsol, cgdol, cdd, cjd, vth, vdss, sid, sfl,
            // cdg, cdb, csg, csd, csb
            let linear = [
                1e-4, 2e-5, 1e-6, 1e-14, 6e-15, -1e-16, 2e-15, 2e-15, 1e-16, 2e-15, 0.4, 0.1,
                1e-23, 8e-16, 3e-15, 5e-16, 4e-15, 2e-16, 1e-15,
            ];
            row.extend(linear.iter().map(|v| v * (1.0 + vgs)));
            row.push(-sign * vsb);
            row.push(sign * mos.vds_v[0]);
            let cells: Vec<String> = row.iter().map(|v| format!("{v:.8e}")).collect();
            text += &cells.join(" ");
            text.push('\n');
        }
    }
    text
}

const SYNTHETIC_STDOUT: &str = "limen model instance=1 l_um=1 ef=1.2 cgbov=1e-16\nlimen done\n";

fn synthetic_run(mos: &Mos, sweep: Option<&str>, stdout: &str) -> (tempfile::TempDir, Run) {
    let folder = tempfile::tempdir().unwrap();
    if let Some(text) = sweep {
        std::fs::write(folder.path().join(Mos::sweep_file(mos.vds_v[0])), text).unwrap();
    }
    let run = Run {
        folder: folder.path().to_path_buf(),
        stdout: stdout.to_string(),
        stderr: String::new(),
    };
    (folder, run)
}

fn synthetic_job(mos: &Mos) -> Job {
    Job {
        device: mos.device,
        library: mos.library,
        section: "mos_tt",
        temp: 27,
    }
}

fn synthetic_table(mos: &Mos, sweep: Option<&str>, stdout: &str) -> Result<Table, String> {
    let (_folder, run) = synthetic_run(mos, sweep, stdout);
    mos.table(&synthetic_job(mos), &run)
        .map_err(|error| error.to_string())
}

#[test]
fn synthetic_sweep_resamples_onto_the_current_grid() {
    for pmos in [false, true] {
        let mos = synthetic_mos(pmos);
        let t = synthetic_table(&mos, Some(&synthetic_sweep(&mos)), SYNTHETIC_STDOUT).unwrap();
        let width_m = mos::WIDTH_UM * 1e-6;
        let column = |row: &Vec<f64>, name: &str| row[t.column(name).unwrap()];
        for vsb in SYNTHETIC_VSB {
            // The sweep runs from 1.5e-9 A (1.5e-4 A/m) at VGS = 0 to 1.5e-4 A (15 A/m)
            // at 0.3 V at VSB = 0, so the grid runs from 1e-3 to 10 A/m (13 points), and
            // at VSB = 0.5 V every current is 10^(-0.05 / 0.06) as large, so it ends at
            // 2.15 A/m (11 points)
            let expected = if *vsb == 0.0 { 13 } else { 11 };
            let rows: Vec<&Vec<f64>> = t
                .rows
                .iter()
                .filter(|row| column(row, "vsb_v") == *vsb)
                .collect();
            let currents: Vec<f64> = rows.iter().map(|row| column(row, "id_w_a_m")).collect();
            assert_eq!(
                currents.len(),
                expected,
                "pmos {pmos}, VSB {vsb}: {currents:?}"
            );
            assert!((currents[0] - 1e-3).abs() < 1e-12);
            let last = 1e-3 * 10f64.powf((expected - 1) as f64 / 3.0);
            assert!((currents[expected - 1] / last - 1.0).abs() < 1e-9);
            for row in rows {
                let current = column(row, "id_w_a_m") * width_m;
                let vgs = DECADE_V * (current / CURRENT_AT_ZERO_A).log10() + 0.1 * vsb;
                assert!(
                    (column(row, "vgs_v") - vgs).abs() < 1e-9,
                    "pmos {pmos}: VGS {} for {vgs}",
                    column(row, "vgs_v")
                );
                assert_eq!(column(row, "vds_v"), 0.5);
                assert_eq!(column(row, "l_um"), 1.0);
                let scale = 1.0 + vgs;
                let close = |name: &str, want: f64| {
                    let got = column(row, name);
                    assert!(
                        (got / want - 1.0).abs() < 1e-9,
                        "pmos {pmos}: {name} = {got:e}, expected {want:e}"
                    );
                };
                close("gm_w_s_m", 1e-4 * scale / width_m);
                close("gm_id_per_v", 1e-4 * scale / current);
                close("gds_w_s_m", 1e-6 * scale / width_m);
                close("cgg_w_f_m", ((1e-14 + 4e-15) * scale + 1e-16) / width_m);
                close("cgs_w_f_m", 8e-15 * scale / width_m);
                close("cgd_w_f_m", 1.9e-15 * scale / width_m);
                close("cdb_w_f_m", 2.2e-15 * scale / width_m);
                close(
                    "ft_hz",
                    1e-4 * scale / (2.0 * std::f64::consts::PI * ((1.4e-14) * scale + 1e-16)),
                );
                close("vth_v", 0.4 * scale);
                close(
                    "sid_w_a2_hz_m",
                    (1e-23 + 8e-16 / 80e6f64.powf(SYNTHETIC_EF)) * scale / width_m,
                );
            }
        }
    }
}

fn expect_synthetic_error(sweep: Option<&str>, stdout: &str, words: &str) {
    let mos = synthetic_mos(false);
    match synthetic_table(&mos, sweep, stdout) {
        Ok(_) => panic!("a broken run gave a table; expected '{words}'"),
        Err(message) => {
            eprintln!("mos tables: refused: {message}");
            assert!(
                message.contains(words),
                "'{message}' does not say '{words}'"
            );
        }
    }
}

// Replace line `line` (0 is the header) of a sweep with `text`
fn with_line(sweep: &str, line: usize, text: &str) -> String {
    let mut lines: Vec<String> = sweep.lines().map(String::from).collect();
    lines[line] = text.to_string();
    lines.join("\n") + "\n"
}

fn with_cell(sweep: &str, line: usize, cell: usize, text: &str) -> String {
    let mut cells: Vec<String> = sweep
        .lines()
        .nth(line)
        .unwrap()
        .split_whitespace()
        .map(String::from)
        .collect();
    cells[cell] = text.to_string();
    with_line(sweep, line, &cells.join(" "))
}

#[test]
fn broken_runs_are_refused() {
    let mos = synthetic_mos(false);
    let good = synthetic_sweep(&mos);
    let columns = good.lines().next().unwrap().split_whitespace().count();
    let (bulk, drain) = (columns - 2, columns - 1);

    expect_synthetic_error(None, SYNTHETIC_STDOUT, "sweep_0.5.txt");
    expect_synthetic_error(Some(""), SYNTHETIC_STDOUT, "empty");
    expect_synthetic_error(
        Some(&with_cell(&good, 3, 1, "nan")),
        SYNTHETIC_STDOUT,
        "'nan'",
    );
    expect_synthetic_error(
        Some(&with_cell(&good, 3, 4, "1.0e-3x")),
        SYNTHETIC_STDOUT,
        "cannot read",
    );

    // A gate point lost, or a file cut short
    let mut short: Vec<&str> = good.lines().collect();
    short.remove(5);
    expect_synthetic_error(
        Some(&(short.join("\n") + "\n")),
        SYNTHETIC_STDOUT,
        "gate points",
    );
    let cut: Vec<&str> = good.lines().take(10).collect();
    expect_synthetic_error(
        Some(&(cut.join("\n") + "\n")),
        SYNTHETIC_STDOUT,
        "gate points",
    );

    // Bias off the grid, just past the tolerance and far
    let near = 0.5 + 0.9 * mos::VOLTAGE_TOLERANCE;
    let past = 0.5 + 1.1 * mos::VOLTAGE_TOLERANCE;
    let near_sweep = with_cell(&good, 9, drain, &format!("{near:.9e}"));
    let near_sweep = with_cell(&near_sweep, 9, bulk, &format!("{:.9e}", -near));
    synthetic_table(&mos, Some(&near_sweep), SYNTHETIC_STDOUT).unwrap();
    let bulk_past = with_cell(&good, 9, bulk, &format!("{:.9e}", -past));
    expect_synthetic_error(Some(&bulk_past), SYNTHETIC_STDOUT, "off the grid");
    let drain_past = with_cell(&good, 9, drain, &format!("{past:.9e}"));
    expect_synthetic_error(Some(&drain_past), SYNTHETIC_STDOUT, "not 0.5 V");
    expect_synthetic_error(
        Some(&with_cell(&good, 2, bulk, "-2.5e-1")),
        SYNTHETIC_STDOUT,
        "off the grid",
    );
    expect_synthetic_error(
        Some(&with_cell(&good, 2, drain, "5.1e-1")),
        SYNTHETIC_STDOUT,
        "not 0.5 V",
    );
    expect_synthetic_error(
        Some(&with_cell(&good, 7, 0, "2.9e-1")),
        SYNTHETIC_STDOUT,
        "from 0 V to 0.29",
    );

    // Current falling along the sweep, or never reaching the grid
    expect_synthetic_error(
        Some(&with_cell(&good, 5, 1, "1.0e-8")),
        SYNTHETIC_STDOUT,
        "falls",
    );
    let mut dim = String::new();
    for (index, line) in good.lines().enumerate() {
        if index == 0 {
            dim += line;
        } else {
            let mut cells: Vec<String> = line.split_whitespace().map(String::from).collect();
            let current: f64 = cells[1].parse().unwrap();
            cells[1] = format!("{:e}", current * 1e-5);
            dim += &cells.join(" ");
        }
        dim.push('\n');
    }
    expect_synthetic_error(Some(&dim), SYNTHETIC_STDOUT, "reaches only");

    // A missing vector
    let renamed = good.replacen("[gds]", "[gdx]", 1);
    expect_synthetic_error(Some(&renamed), SYNTHETIC_STDOUT, "[gds]");

    // Model lines missing, for another length, or garbled
    expect_synthetic_error(Some(&good), "limen done\n", "no 'limen model' line");
    expect_synthetic_error(
        Some(&good),
        "limen model instance=2 l_um=1 ef=1 cgbov=0\nlimen done\n",
        "no model line for L = 1 um",
    );
    expect_synthetic_error(
        Some(&good),
        "limen model instance=1 l_um=2 ef=1 cgbov=0\nlimen done\n",
        "not 1 um",
    );
    expect_synthetic_error(
        Some(&good),
        "limen model instance=1 l_um=1 ef=1\nlimen done\n",
        "'cgbov'",
    );
    expect_synthetic_error(
        Some(&good),
        "limen model instance=1 l_um=1 ef=x cgbov=0\nlimen done\n",
        "cannot read 'ef=x'",
    );
    expect_synthetic_error(
        Some(&good),
        "limen model instance=1 l_um=1 ef=0 cgbov=0\nlimen done\n",
        "ef = 0",
    );
    expect_synthetic_error(
        Some(&good),
        "limen model instance=1 l_um=1 ef=1 cgbov=-1e-16\nlimen done\n",
        "cgbov = -0.0000000000000001",
    );
}

#[test]
fn current_grid_runs_three_points_a_decade() {
    let grid = mos::current_grid(1e-3, 1.5);
    eprintln!("mos tables: grid {grid:?}");
    assert_eq!(grid.len(), 10);
    assert_eq!(grid[0], 1e-3);
    assert!((grid[3] - 1e-2).abs() < 1e-15);
    assert!((grid[1] / grid[0] - 10f64.powf(1.0 / 3.0)).abs() < 1e-12);

    // A curve starting above the first grid point leaves it out
    let late = mos::current_grid(1.5e-3, 1e-2 * 1.000_001);
    assert_eq!(late.len(), 3);
    assert!((late[0] - 2.154_434_690_031_884e-3).abs() < 1e-15);
    assert!(mos::current_grid(1.5e-3, 2e-3).is_empty());
}
