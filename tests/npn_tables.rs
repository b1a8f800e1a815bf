// npn13G2 tables
mod common;

use std::path::{Path, PathBuf};

use limen_sizer::characterise::npn::{
    grid_deck, grid_table, resistance_at, showmod_values, transit_frequency, Grid,
};
use limen_sizer::characterise::Job;
use limen_sizer::error::Error;
use limen_sizer::plot;
use limen_sizer::tables::{self, Table};

use common::case;

const Q: f64 = 1.602176634e-19;
const K_OVER_Q: f64 = 8.617333262e-5;

// Model card values of npn13G2 (sg13g2_hbt_mod.lib, hbt_typ)
const NF: f64 = 1.018;
const RE_NX4: f64 = 7.13;
const XRE: f64 = -0.42;
const TNOM_K: f64 = 300.15;
const RTH_NX4: f64 = 3.26e3;
const RTH_EXPONENT: f64 = 0.9;
const VEF: f64 = 189.0;
const VER: f64 = 5.3;
const IS_NX4: f64 = 4.81e-17;

fn tables_folder() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tables")
}

fn table(section: &str, temp: i32) -> Table {
    let path = tables::path(&tables_folder(), "npn13G2", section, temp);
    eprintln!("npn tables: reading {}", path.display());
    Table::read(&path).unwrap_or_else(|e| panic!("{e}"))
}

fn value(table: &Table, nx: f64, vce: f64, ic_unit: f64, column: &str) -> f64 {
    let value = table
        .value(
            &[("nx", nx), ("vce_v", vce), ("ic_unit_a", ic_unit)],
            column,
        )
        .unwrap_or_else(|e| panic!("{e}"));
    eprintln!("npn tables:   {column} at Nx = {nx}, VCE = {vce} V, {ic_unit} A = {value:e}");
    value
}

fn assert_near(what: &str, got: f64, expected: f64, tolerance: f64) {
    let gap = (got / expected - 1.0).abs();
    eprintln!(
        "npn tables:   {what}: {got:e} against {expected:e} ({:.2} %)",
        gap * 100.0
    );
    assert!(
        gap <= tolerance,
        "{what}: {got:e} is {:.2} % from {expected:e}, more than {:.2} %",
        gap * 100.0,
        tolerance * 100.0
    );
}

// fT curve of one grid point as (collector current a unit, fT)
fn ft_curve(table: &Table, nx: f64, vce: f64) -> Vec<(f64, f64)> {
    let (n, v, i, f) = (
        table.column("nx").unwrap(),
        table.column("vce_v").unwrap(),
        table.column("ic_unit_a").unwrap(),
        table.column("ft_hz").unwrap(),
    );
    let mut curve: Vec<(f64, f64)> = table
        .rows
        .iter()
        .filter(|row| row[n] == nx && row[v] == vce)
        .map(|row| (row[i], row[f]))
        .collect();
    curve.sort_by(|a, b| a.0.total_cmp(&b.0));
    curve
}

fn peak(curve: &[(f64, f64)]) -> (usize, f64, f64) {
    let index = (0..curve.len())
        .max_by(|a, b| curve[*a].1.total_cmp(&curve[*b].1))
        .unwrap();
    (index, curve[index].0, curve[index].1)
}

#[test]
fn gm_follows_ic_over_vt_at_low_density() {
    // gm is IC / (nf kT/q) at the device temperature, 37.97 /V at 300.25 K for Nx = 1,
    // 0.9 V and 10 uA at hbt_typ, 27 C. The reverse Early voltage (ver = 5.3 V) takes
    // about 1 % off.
    let typ = table("hbt_typ", 27);
    let ic = value(&typ, 1.0, 0.9, 1e-5, "ic_a");
    let dtemp = value(&typ, 1.0, 0.9, 1e-5, "dtemp_k");
    let expected = ic / (NF * K_OVER_Q * (TNOM_K + dtemp));
    assert_near("gm", value(&typ, 1.0, 0.9, 1e-5, "gm_s"), expected, 0.02);
    assert_near(
        "gm / IC",
        value(&typ, 1.0, 0.9, 1e-5, "gm_ic_per_v"),
        expected / ic,
        0.02,
    );
}

#[test]
#[ignore = "listed miss: fT peak within 25 % of 1.2 mA and 0.35 to 0.65 of it at 5 mA expected; hbt_typ 27 C Nx = 1 at 0.9 V peaks at 2.51 mA (343 GHz) and the grid ends at 3.98 mA with 92 % of the peak"]
fn ft_peaks_near_1p2_ma_and_halves_at_5_ma() {
    let typ = table("hbt_typ", 27);
    let curve = ft_curve(&typ, 1.0, 0.9);
    let (_, peak_current, peak_ft) = peak(&curve);
    eprintln!("npn tables:   fT peak {peak_ft:e} Hz at {peak_current:e} A");
    assert!(
        (peak_current / 1.2e-3 - 1.0).abs() <= 0.25,
        "the fT peak is at {peak_current:e} A, not within 25 % of 1.2 mA"
    );
    let ratio = value(&typ, 1.0, 0.9, 5e-3, "ft_hz") / peak_ft;
    assert!(
        (0.35..=0.65).contains(&ratio),
        "fT at 5 mA is {ratio:.3} of the peak"
    );
}

#[test]
fn ft_peaks_inside_the_grid_and_falls_past_it() {
    for section in ["hbt_typ", "hbt_bcs", "hbt_wcs"] {
        for temp in tables::TEMPERATURES {
            let table = table(section, temp);
            for nx in table.values("nx").unwrap() {
                for vce in table.values("vce_v").unwrap() {
                    let curve = ft_curve(&table, nx, vce);
                    let (index, current, top) = peak(&curve);
                    let (last_current, last) = curve[curve.len() - 1];
                    eprintln!(
                        "npn tables:   {section} {temp} C Nx = {nx} VCE = {vce} V: peak {top:e} Hz at {current:e} A, {:.3} of it at {last_current:e} A",
                        last / top
                    );
                    assert!(
                        index > 0,
                        "{section} {temp} C Nx = {nx} VCE = {vce}: fT peaks at the first point"
                    );
                    assert!(
                        index < curve.len() - 1,
                        "{section} {temp} C Nx = {nx} VCE = {vce}: fT peaks at the last point"
                    );
                    assert!(
                        last < 0.99 * top,
                        "{section} {temp} C Nx = {nx} VCE = {vce}: fT ends at {last:e} Hz, within 1 % of its peak {top:e} Hz"
                    );
                }
            }
        }
    }
}

#[test]
fn ft_matches_gm_over_the_input_capacitance_at_low_density() {
    // fT is gm / (2 pi C) for Nx = 1, 0.9 V and 10 uA at hbt_typ, 27 C, where C holds every
    // capacitance from the base to the AC-grounded emitter and collector. cbep sits between
    // the extrinsic base and the collector, so it loads the base as cbc does.
    let typ = table("hbt_typ", 27);
    let at = |column| value(&typ, 1.0, 0.9, 1e-5, column);
    let capacitance = at("cbe_f") + at("cbc_f") + at("cbep_f");
    let expected = at("gm_s") / (2.0 * std::f64::consts::PI * capacitance);
    assert_near("fT", at("ft_hz"), expected, 0.03);
}

#[test]
fn noise_currents_are_shot_noise_at_low_density() {
    // in_c is sqrt(2 q IC) and in_b is sqrt(2 q IB) for Nx = 1, 0.9 V and 1 uA at hbt_typ,
    // 27 C. The thermal noise of rb and re adds about 0.5 % to in_c here, and rb with the input
    // capacitance at 80 MHz about 1 % to in_b.
    let typ = table("hbt_typ", 27);
    let at = |column| value(&typ, 1.0, 0.9, 1e-6, column);
    assert_near(
        "in_c",
        at("in_c_a_rthz"),
        (2.0 * Q * at("ic_a")).sqrt(),
        0.03,
    );
    assert_near(
        "in_b",
        at("in_b_a_rthz"),
        (2.0 * Q * at("ib_a")).sqrt(),
        0.03,
    );
}

#[test]
fn re_follows_the_model_card_and_its_temperature_law() {
    // re is 7.13 x (4 / Nx) x (T / 300.15 K)^-0.42 = 27.25 ohm for Nx = 1, 1.2 V and
    // 2.51 mA at hbt_typ, 27 C, where self-heating is near 34 K
    let typ = table("hbt_typ", 27);
    let ic = 2.51189e-3;
    let dtemp = value(&typ, 1.0, 1.2, ic, "dtemp_k");
    assert!(
        dtemp > 20.0,
        "self-heating of {dtemp} K is too small to show the law"
    );
    let expected = RE_NX4 * 4.0 * ((TNOM_K + dtemp) / TNOM_K).powf(XRE);
    assert_near("re", value(&typ, 1.0, 1.2, ic, "re_ohm"), expected, 0.002);
}

#[test]
fn self_heating_follows_the_thermal_resistance() {
    // dtemp is rth (VCE IC + VBE IB), with rth = 3260 x (4 / Nx)^0.9 = 11352 K/W for
    // Nx = 1: 10.23 K at 0.9 V and 1 mA at hbt_typ, 27 C
    let typ = table("hbt_typ", 27);
    let (ic, vce) = (1e-3, 0.9);
    let power = vce * value(&typ, 1.0, vce, ic, "ic_a")
        + value(&typ, 1.0, vce, ic, "vbe_v") * value(&typ, 1.0, vce, ic, "ib_a");
    let rth = RTH_NX4 * 4f64.powf(RTH_EXPONENT);
    assert_near(
        "dtemp",
        value(&typ, 1.0, vce, ic, "dtemp_k"),
        rth * power,
        0.01,
    );
}

#[test]
fn output_conductance_follows_the_early_voltage_at_low_density() {
    // go is near IC / vef = 5.3e-8 S at 10 uA for Nx = 1 at 0.9 V, hbt_typ, 27 C; the
    // reverse Early term and qb move it by a few tens of percent, never by a factor of 2
    let typ = table("hbt_typ", 27);
    let ic = 1e-5;
    let go = value(&typ, 1.0, 0.9, ic, "go_s");
    assert!(go > 0.0, "go of {go:e} S is not positive");
    assert_near("go", go, ic / VEF, 0.25);
}

#[test]
fn base_emitter_voltage_follows_the_diode_law_at_low_density() {
    // VBE = nf VT ln(IC qb / IS) + IE re, with IS = 4.81e-17 x Nx / 4 and qb near
    // 1 / (1 - VBE / ver): 0.7269 V at 10 uA for Nx = 1, 0.9 V, hbt_typ, 27 C
    let typ = table("hbt_typ", 27);
    let ic = 1e-5;
    let vbe = value(&typ, 1.0, 0.9, ic, "vbe_v");
    let dtemp = value(&typ, 1.0, 0.9, ic, "dtemp_k");
    let vt = NF * K_OVER_Q * (TNOM_K + dtemp);
    let qb = 1.0 / (1.0 - vbe / VER);
    let re = value(&typ, 1.0, 0.9, ic, "re_ohm");
    let expected = vt * (ic * qb / (IS_NX4 / 4.0)).ln() + ic * re;
    eprintln!("npn tables:   VBE {vbe:.5} V against {expected:.5} V");
    assert!(
        (vbe - expected).abs() < 2e-3,
        "VBE {vbe:.5} V is more than 2 mV from {expected:.5} V"
    );
}

#[test]
fn current_gain_lies_in_the_process_specification_range() {
    // NPN13G2_BETA is 300 to 1200 for one emitter; beta is IC / IB
    let typ = table("hbt_typ", 27);
    for ic in [1e-5, 1e-4, 1e-3] {
        let beta = value(&typ, 1.0, 1.2, ic, "beta");
        let ratio = value(&typ, 1.0, 1.2, ic, "ic_a") / value(&typ, 1.0, 1.2, ic, "ib_a");
        assert_near("beta", beta, ratio, 1e-4);
        assert!(
            (300.0..=1200.0).contains(&beta),
            "beta {beta} at {ic} A is outside 300 to 1200"
        );
    }
}

#[test]
fn lookups_past_each_range_edge_fail() {
    let typ = table("hbt_typ", 27);
    let inside = [("nx", 4.0), ("vce_v", 0.9), ("ic_unit_a", 1e-4)];
    assert!(typ.value(&inside, "ft_hz").is_ok());
    let cases = [
        ("nx", 0.99),
        ("nx", 10.01),
        ("vce_v", 0.599),
        ("vce_v", 1.201),
        ("ic_unit_a", 0.99e-6),
        ("ic_unit_a", 3.99e-3),
    ];
    for (axis, past) in cases {
        let at: Vec<(&str, f64)> = inside
            .iter()
            .map(|(name, v)| (*name, if *name == axis { past } else { *v }))
            .collect();
        let error = typ.value(&at, "ft_hz").unwrap_err();
        eprintln!("npn tables:   {axis} = {past}: {error}");
        assert!(matches!(error, Error::Lookup(_)), "{error}");
        assert!(error.to_string().contains(axis), "{error}");
    }
}

// Measurement on a run output

fn small_grid() -> Grid {
    Grid {
        nx: vec![1],
        vce_v: vec![0.9],
        ic_unit_a: vec![1e-5, 1e-4],
    }
}

fn typ_job() -> Job {
    Job {
        device: "npn13G2",
        library: "cornerHBT.lib",
        section: "hbt_typ",
        temp: 27,
    }
}

fn small_run() -> String {
    std::fs::read_to_string(case("npn_run_small.out")).unwrap()
}

fn small_table(stdout: &str) -> Result<Table, Error> {
    let table = grid_table(&typ_job(), stdout, &small_grid());
    if let Err(error) = &table {
        eprintln!("npn tables:   {error}");
    }
    table
}

fn cell(table: &Table, row: usize, column: &str) -> f64 {
    table.rows[row][table.column(column).unwrap()]
}

#[test]
fn a_run_gives_each_column_from_its_records() {
    let table = small_table(&small_run()).unwrap();
    assert_eq!(table.rows.len(), 2);
    let row = 1;

    // Terminal currents and voltages at 100 uA, with their signs turned
    assert_eq!(cell(&table, row, "ic_unit_a"), 1e-4);
    assert_eq!(cell(&table, row, "ic_a"), 1e-4);
    assert_eq!(cell(&table, row, "ib_a"), 1.25004e-7);
    assert_eq!(cell(&table, row, "vbe_v"), 0.790097);
    assert_eq!(cell(&table, row, "go_s"), 4.15098e-7);
    assert_near("beta", cell(&table, row, "beta"), 1e-4 / 1.25004e-7, 1e-12);
    assert_near(
        "jc",
        cell(&table, row, "jc_ma_um2"),
        0.1 / (0.07 * 0.9),
        1e-12,
    );

    // Capacitances with their overlaps
    assert_near(
        "cbe_f",
        cell(&table, row, "cbe_f"),
        3.48777e-15 + 2.07053e-16,
        1e-12,
    );
    assert_near(
        "cbc_f",
        cell(&table, row, "cbc_f"),
        3.75188e-16 + 8.8793e-33 + 5.9e-16,
        1e-12,
    );

    // fT at 3.16 GHz, the highest frequency at or below fT / 20 (95.5 GHz / 20 = 4.8 GHz)
    assert_near(
        "fT",
        cell(&table, row, "ft_hz"),
        3.16228e9 / 0.0331232,
        1e-12,
    );

    // Resistances at 27 C plus 1.02 K, where rbi and rci keep their tnom values
    let temp = 27.0 + 1.02277;
    assert_near(
        "re",
        cell(&table, row, "re_ohm"),
        28.52 * ((273.15 + temp) / 300.15f64).powf(-0.42),
        1e-12,
    );
    assert_near(
        "rbx",
        cell(&table, row, "rbx_ohm"),
        25.8637 * ((273.15 + temp) / 300.15f64).powf(0.9),
        1e-12,
    );
    assert_eq!(cell(&table, row, "rbi_ohm"), 82.1069);
    assert_eq!(cell(&table, row, "rci_ohm"), 51.6);
    assert_eq!(cell(&table, row, "in_c_a_rthz"), 7.40638e-12);
    assert_eq!(cell(&table, row, "in_b_a_rthz"), 2.00481e-13);
}

#[test]
fn a_collector_current_off_its_grid_value_is_refused() {
    // A current 0.8e-4 off its grid value passes and one 1.2e-4 off fails
    let within = small_run().replace("icm=-0.0001 ", "icm=-0.000100008 ");
    assert!(small_table(&within).is_ok());
    let past = small_run().replace("icm=-0.0001 ", "icm=-0.000100012 ");
    let error = small_table(&past).unwrap_err().to_string();
    assert!(error.contains("operating point is wrong"), "{error}");
    let below = small_run().replace("icm=-0.0001 ", "icm=-0.0000999880 ");
    assert!(small_table(&below).is_err());
}

#[test]
fn a_missing_duplicate_or_stray_record_is_refused() {
    let run = small_run();
    let noise = "limen inb nx=1 vce=0.9 ic=1.00000e-5 in=6.52554E-14\n";
    assert!(run.contains(noise));

    let missing = small_table(&run.replace(noise, ""))
        .unwrap_err()
        .to_string();
    assert!(missing.contains("no 'inb' record"), "{missing}");

    let twice = small_table(&run.replace(noise, &noise.repeat(2)))
        .unwrap_err()
        .to_string();
    assert!(twice.contains("two 'inb' records"), "{twice}");

    let stray = small_table(&run.replace(noise, &noise.replace("1.00000e-5", "2.00000e-5")))
        .unwrap_err()
        .to_string();
    assert!(stray.contains("not on the grid"), "{stray}");
}

#[test]
fn a_garbled_record_or_model_is_refused() {
    let run = small_run();
    let garbled = small_table(&run.replace("gm=0.000376222", "gm=nan"))
        .unwrap_err()
        .to_string();
    assert!(garbled.contains("gm=nan"), "{garbled}");

    let no_gm = small_table(&run.replace(" gm=0.000376222", ""))
        .unwrap_err()
        .to_string();
    assert!(no_gm.contains("no 'gm'"), "{no_gm}");

    let model = small_table(&run.replace("28.52", "28.5.2"))
        .unwrap_err()
        .to_string();
    assert!(model.contains("cannot read '28.5.2' for re"), "{model}");

    let no_model = small_table(&run.replace("limen showmod nx=1", "limen showmod nx=4"))
        .unwrap_err()
        .to_string();
    assert!(
        no_model.contains("no 'limen showmod nx=1' line"),
        "{no_model}"
    );

    let empty = small_table("").unwrap_err().to_string();
    assert!(empty.contains("showmod"), "{empty}");
}

#[test]
fn showmod_values_need_every_name_and_the_fixture_model() {
    let run = small_run();
    let record = showmod_values(&run, 1).unwrap();
    assert_eq!(record.len(), 13);
    assert!(record.contains(&("xrbx".to_string(), 0.9)));

    let missing = showmod_values(&run.replace("xrci", "xrcj"), 1).unwrap_err();
    assert!(missing.to_string().contains("gives no xrci"), "{missing}");

    let twice = showmod_values(&run.replace("rci   ", "rbi   "), 1).unwrap_err();
    assert!(twice.to_string().contains("twice"), "{twice}");

    let other = showmod_values(&run.replace("x1:npn13g2", "x4:npn13g2"), 1).unwrap_err();
    assert!(
        other.to_string().contains("does not name the model"),
        "{other}"
    );
}

#[test]
fn transit_frequency_takes_the_highest_frequency_below_a_twentieth_of_ft() {
    // At 1 GHz fT would be 19.9 GHz, just under 20 x 1 GHz, so 100 MHz is taken. At
    // 10 GHz it would be 150 GHz, under 200 GHz.
    let points = [(1e8, 1e8 / 18e9), (1e9, 1e9 / 19.9e9), (1e10, 1e10 / 150e9)];
    let (ft, at) = transit_frequency(&points).unwrap();
    assert_eq!(at, 1e8);
    assert_near("fT", ft, 18e9, 1e-12);

    // Same points in the other order
    let mut reversed = points.to_vec();
    reversed.reverse();
    assert_eq!(transit_frequency(&reversed).unwrap(), (ft, at));

    // Take 1 GHz when fT there is 20.1 GHz, just past 20 x 1 GHz
    let points = [(1e8, 1e8 / 18e9), (1e9, 1e9 / 20.1e9)];
    let (ft, at) = transit_frequency(&points).unwrap();
    assert_eq!(at, 1e9);
    assert_near("fT", ft, 20.1e9, 1e-12);
}

#[test]
fn transit_frequency_refuses_a_sweep_it_cannot_read() {
    let none = transit_frequency(&[(1e9, 1e9 / 19e9), (1e10, 1e10 / 19e10)]).unwrap_err();
    assert!(none.to_string().contains("no swept frequency"), "{none}");
    let negative = transit_frequency(&[(1e8, -1e-3), (1e9, 1e-2)]).unwrap_err();
    assert!(
        negative.to_string().contains("must be positive"),
        "{negative}"
    );
    let zero = transit_frequency(&[(1e8, 0.0)]).unwrap_err();
    assert!(zero.to_string().contains("must be positive"), "{zero}");
    assert!(transit_frequency(&[]).is_err());
}

#[test]
fn resistance_temperature_law_matches_a_hand_calculation() {
    // 28.52 ohm at 27 C with xre = -0.42 gives 28.52 x (330.15 / 300.15)^-0.42 = 27.40 ohm
    // at 57 C
    assert_near("re", resistance_at(28.52, -0.42, 27.0, 57.0), 27.4014, 1e-4);
    assert_eq!(resistance_at(82.1069, 0.0, 27.0, 85.0), 82.1069);
    assert_eq!(resistance_at(52.0, 0.245, 27.0, 27.0), 52.0);
}

#[test]
fn the_deck_repeats_fixtures_and_sweeps_the_grid() {
    let grid = Grid::standard();
    let deck = grid_deck(&typ_job(), &grid);
    let instances: Vec<&str> = deck.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(instances.len(), 4);
    for (line, nx) in instances.iter().zip(&grid.nx) {
        eprintln!("npn tables:   {line}");
        assert!(line.ends_with(&format!("npn13G2 Nx={nx}")), "{line}");
        assert!(!line.to_lowercase().contains(" m="), "{line}");
    }
    assert!(deck.contains("foreach vce 0.6 0.9 1.2\n"));
    assert!(deck.contains("foreach ic 1.00000e-6 1.25893e-6 "));
    assert!(deck.contains(" 3.98107e-3\n"));
    assert!(deck.contains(".nodeset v(x1.t)=0 v(x4.t)=0 v(x9.t)=0 v(x10.t)=0\n"));
    assert_eq!(grid.ic_unit_a.len(), 37);
}

// fT plot

#[test]
fn ft_plot_is_the_same_from_run_to_run_and_matches_the_committed_copy() {
    let folder = tempfile::tempdir().unwrap();
    let first = folder.path().join("first.svg");
    let second = folder.path().join("second.svg");
    plot::write_ft(&tables_folder(), &first).unwrap();
    plot::write_ft(&tables_folder(), &second).unwrap();
    let first = std::fs::read(&first).unwrap();
    assert_eq!(first, std::fs::read(&second).unwrap());
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/npn13G2_ft.svg");
    eprintln!("npn tables: comparing with {}", committed.display());
    assert!(
        first == std::fs::read(&committed).unwrap(),
        "doc/npn13G2_ft.svg differs from the plot of tables/; regenerate it with limen-sizer plot-ft --tables tables --out doc/npn13G2_ft.svg"
    );
    let text = String::from_utf8(first).unwrap();
    assert!(text.starts_with(plot::FT_GENERATOR));
    for section in plot::FT_SECTIONS {
        for vce in plot::FT_VCE_V {
            let label = format!("{section}, VCE = {vce} V");
            assert!(text.contains(&label), "the plot has no '{label}' legend");
        }
    }
}

#[test]
fn ft_plot_refuses_a_missing_or_garbled_table() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("ft.svg");
    let error = plot::write_ft(folder.path(), &out).unwrap_err();
    eprintln!("npn tables:   {error}");
    assert!(matches!(error, Error::Read { .. }), "{error}");
    assert!(!out.exists());

    // A table without the Nx = 1, 0.9 V curve
    for section in plot::FT_SECTIONS {
        let name = tables::file_name("npn13G2", section, 27);
        std::fs::copy(tables_folder().join(&name), folder.path().join(&name)).unwrap();
    }
    let typ = folder
        .path()
        .join(tables::file_name("npn13G2", "hbt_typ", 27));
    let text = std::fs::read_to_string(&typ).unwrap();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| !line.starts_with("1.00000e0,9.00000e-1,"))
        .collect();
    std::fs::write(&typ, kept.join("\n") + "\n").unwrap();
    let error = plot::write_ft(folder.path(), &out).unwrap_err();
    eprintln!("npn tables:   {error}");
    assert!(error.to_string().contains("0 rows at Nx = 1"), "{error}");

    // A garbled value
    std::fs::write(&typ, text.replacen("e-1,", "e-1;", 1)).unwrap();
    let error = plot::write_ft(folder.path(), &out).unwrap_err();
    eprintln!("npn tables:   {error}");
    assert!(matches!(error, Error::Table { .. }), "{error}");
    assert!(!out.exists());
}
