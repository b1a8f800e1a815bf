// Table files and lookup
mod common;

use std::path::Path;

use limen_sizer::error::Error;
use limen_sizer::tables::{self, Curve, Table};

use common::case;

// log10(2), for lookups at 2 times a decade point
const LOG2: f64 = std::f64::consts::LOG10_2;

fn assert_close(value: f64, expected: f64, what: &str) {
    eprintln!("tables:   {what} = {value} (expected {expected})");
    assert!(
        (value - expected).abs() <= 1e-9 * expected.abs().max(1.0),
        "{what}: {value} differs from {expected}"
    );
}

// One grid axis vce and the curve ic; gm rises and ro falls along both
fn one_axis() -> Table {
    let mut table = Table::new("lookup case", &["vce"], "ic", &["vce", "ic", "gm", "ro"]);
    for (vce, ic, gm, ro) in [
        (1.0, 1e-6, 10.0, 90.0),
        (1.0, 1e-3, 40.0, 30.0),
        (3.0, 1e-6, 20.0, 60.0),
        (3.0, 1e-3, 80.0, 15.0),
    ] {
        table
            .push(&[("vce", vce), ("ic", ic), ("gm", gm), ("ro", ro)])
            .unwrap();
    }
    table
}

fn two_axes() -> Table {
    Table::read(&case("tables_two_axes.csv")).unwrap()
}

fn lookup(table: &Table, at: &[(&str, f64)], column: &str) -> Result<f64, Error> {
    let result = table.value(at, column);
    match &result {
        Ok(value) => eprintln!("tables:   {column} at {at:?} = {value}"),
        Err(error) => eprintln!("tables:   {column} at {at:?}: {error}"),
    }
    result
}

fn lookup_error(table: &Table, at: &[(&str, f64)], column: &str) -> String {
    let error = lookup(table, at, column).unwrap_err();
    assert!(matches!(error, Error::Lookup(_)), "{error}");
    error.to_string()
}

fn parse_error(name: &str) -> String {
    eprintln!("tables: parse {name}");
    let error = Table::read(&case(name)).unwrap_err();
    eprintln!("tables:   {error}");
    let message = error.to_string();
    assert!(matches!(error, Error::Table { .. }), "{message}");
    assert!(message.contains(name), "{message}");
    message
}

#[test]
fn file_names_give_device_section_and_temperature() {
    eprintln!("tables: file names");
    assert_eq!(
        tables::file_name("npn13G2", "hbt_typ", 27),
        "npn13G2_hbt_typ_27C.csv"
    );
    assert_eq!(
        tables::file_name("sg13_hv_nmos", "mos_ff", -20),
        "sg13_hv_nmos_mos_ff_m20C.csv"
    );
    assert_eq!(
        tables::file_name("rppd", "res_wcs", 85),
        "rppd_res_wcs_85C.csv"
    );
}

// Garbled files

#[test]
fn empty_file_fails() {
    let message = parse_error("tables_empty.csv");
    assert!(message.contains("the file is empty"), "{message}");
}

#[test]
fn file_without_generator_line_fails() {
    let message = parse_error("tables_no_generator.csv");
    assert!(
        message.contains("line 1 does not name the generator"),
        "{message}"
    );
}

#[test]
fn file_without_axes_line_fails() {
    let message = parse_error("tables_no_axes.csv");
    assert!(
        message.contains("line 2 does not give the axes"),
        "{message}"
    );
}

#[test]
fn header_lacking_an_axis_fails() {
    let message = parse_error("tables_header_missing_axis.csv");
    assert!(
        message.contains("the header has no column 'vce'"),
        "{message}"
    );
}

#[test]
fn short_row_fails() {
    let message = parse_error("tables_short_row.csv");
    assert!(
        message.contains("line 5: 2 values for 3 columns"),
        "{message}"
    );
}

#[test]
fn garbled_number_fails() {
    let message = parse_error("tables_garbled_number.csv");
    assert!(
        message.contains("line 5: '4O' is not a number"),
        "{message}"
    );
}

#[test]
fn table_without_rows_fails() {
    let message = parse_error("tables_no_rows.csv");
    assert!(message.contains("no rows"), "{message}");
}

#[test]
fn non_finite_values_fail() {
    for cell in ["nan", "inf", "-inf"] {
        eprintln!("tables: parse a row holding {cell}");
        let text = format!("# parse case\n# axes: vce; curve: ic\nvce,ic,gm\n1,1e-6,{cell}\n");
        let error = Table::parse(&text, Path::new("inline.csv")).unwrap_err();
        eprintln!("tables:   {error}");
        assert!(error.to_string().contains("is not finite"), "{error}");
    }
}

#[test]
fn missing_file_fails() {
    eprintln!("tables: read a file that does not exist");
    let error = Table::read(&case("tables_no_such_file.csv")).unwrap_err();
    eprintln!("tables:   {error}");
    assert!(matches!(error, Error::Read { .. }), "{error}");
    assert!(error.to_string().contains("tables_no_such_file.csv"));
}

// Writing and reading back

#[test]
fn written_table_reads_back_equal() {
    eprintln!("tables: to_csv then parse");
    for table in [one_axis(), two_axes()] {
        let text = table.to_csv();
        let back = Table::parse(&text, Path::new("round_trip.csv")).unwrap();
        assert_eq!(back, table);
        assert_eq!(back.to_csv(), text);
    }
}

#[test]
fn file_text_follows_the_format() {
    eprintln!("tables: text of a written table");
    let text = one_axis().to_csv();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "# lookup case");
    assert_eq!(lines[1], "# axes: vce; curve: ic");
    assert_eq!(lines[2], "vce,ic,gm,ro");
    assert_eq!(lines[3], "1.00000e0,1.00000e-6,1.00000e1,9.00000e1");
    assert_eq!(lines.len(), 7);
}

#[test]
fn writing_twice_gives_identical_bytes() {
    eprintln!("tables: write the same table twice");
    let folder = tempfile::tempdir().unwrap();
    let first = folder.path().join("first.csv");
    let second = folder.path().join("second.csv");
    let table = two_axes();
    table.write(&first).unwrap();
    table.clone().write(&second).unwrap();
    let first = std::fs::read(first).unwrap();
    let second = std::fs::read(second).unwrap();
    assert!(!first.is_empty());
    assert_eq!(first, second);
}

#[test]
fn negative_zero_prints_as_zero() {
    eprintln!("tables: -0 in a row");
    let mut table = Table::new("zero case", &["vce"], "ic", &["vce", "ic", "gm"]);
    table
        .push(&[("vce", -0.0), ("ic", 1e-6), ("gm", -0.0)])
        .unwrap();
    let mut positive = Table::new("zero case", &["vce"], "ic", &["vce", "ic", "gm"]);
    positive
        .push(&[("vce", 0.0), ("ic", 1e-6), ("gm", 0.0)])
        .unwrap();
    let text = table.to_csv();
    eprintln!("tables:   {}", text.lines().last().unwrap());
    assert!(!text.contains("-0"), "{text}");
    assert_eq!(text.lines().last(), Some("0.00000e0,1.00000e-6,0.00000e0"));
    assert_eq!(text, positive.to_csv());
}

#[test]
fn push_refuses_unknown_column_and_missing_value() {
    eprintln!("tables: push with an unknown column and with a value left out");
    let mut table = Table::new("push case", &["vce"], "ic", &["vce", "ic", "gm"]);
    let error = table
        .push(&[("vce", 1.0), ("ic", 1e-6), ("ft", 1e9)])
        .unwrap_err();
    eprintln!("tables:   {error}");
    assert!(error.to_string().contains("no column 'ft'"), "{error}");
    let error = table.push(&[("vce", 1.0), ("ic", 1e-6)]).unwrap_err();
    eprintln!("tables:   {error}");
    assert!(error.to_string().contains("column 'gm'"), "{error}");
    assert!(table.rows.is_empty());
}

#[test]
fn sort_orders_rows_by_axes_then_curve() {
    eprintln!("tables: sort");
    let mut table = Table::new("sort case", &["vce"], "ic", &["gm", "ic", "vce"]);
    for (vce, ic, gm) in [
        (3.0, 1e-3, 4.0),
        (1.0, 1e-3, 2.0),
        (3.0, 1e-6, 3.0),
        (1.0, 1e-6, 1.0),
    ] {
        table.push(&[("vce", vce), ("ic", ic), ("gm", gm)]).unwrap();
    }
    table.sort();
    let gm: Vec<f64> = table.rows.iter().map(|row| row[0]).collect();
    assert_eq!(gm, [1.0, 2.0, 3.0, 4.0]);
}

// Lookup on one grid axis

#[test]
fn sample_points_give_their_values() {
    eprintln!("tables: lookup on the samples, the range edges");
    let table = one_axis();
    for (vce, ic, gm, ro) in [
        (1.0, 1e-6, 10.0, 90.0),
        (1.0, 1e-3, 40.0, 30.0),
        (3.0, 1e-6, 20.0, 60.0),
        (3.0, 1e-3, 80.0, 15.0),
    ] {
        let at = [("vce", vce), ("ic", ic)];
        assert_close(lookup(&table, &at, "gm").unwrap(), gm, "gm");
        assert_close(lookup(&table, &at, "ro").unwrap(), ro, "ro");
    }
}

#[test]
fn curve_is_interpolated_on_a_log_scale() {
    // ic = 1e-5 lies a third of the way from 1e-6 to 1e-3 in log, so gm = 10 + 30/3
    // and ro = 90 - 60/3
    eprintln!("tables: lookup between two curve points");
    let table = one_axis();
    let at = [("vce", 1.0), ("ic", 1e-5)];
    assert_close(lookup(&table, &at, "gm").unwrap(), 20.0, "gm");
    assert_close(lookup(&table, &at, "ro").unwrap(), 70.0, "ro");

    // At vce = 3: gm = 20 + 60/3, ro = 60 - 45/3
    let at = [("vce", 3.0), ("ic", 1e-5)];
    assert_close(lookup(&table, &at, "gm").unwrap(), 40.0, "gm");
    assert_close(lookup(&table, &at, "ro").unwrap(), 45.0, "ro");
}

#[test]
fn grid_axis_is_interpolated_linearly() {
    // vce = 1.5 lies a quarter of the way from 1 to 3, so gm = 0.75 * 10 + 0.25 * 20
    // and ro = 0.75 * 90 + 0.25 * 60
    eprintln!("tables: lookup between two grid points");
    let table = one_axis();
    let at = [("vce", 1.5), ("ic", 1e-6)];
    assert_close(lookup(&table, &at, "gm").unwrap(), 12.5, "gm");
    assert_close(lookup(&table, &at, "ro").unwrap(), 82.5, "ro");
}

#[test]
fn grid_and_curve_are_interpolated_together() {
    // gm is 20 at vce = 1 and 40 at vce = 3, so 0.75 * 20 + 0.25 * 40 = 25; ro is 70
    // and 45, so 0.75 * 70 + 0.25 * 45 = 63.75
    eprintln!("tables: lookup between grid and curve points");
    let table = one_axis();
    let at = [("vce", 1.5), ("ic", 1e-5)];
    assert_close(lookup(&table, &at, "gm").unwrap(), 25.0, "gm");
    assert_close(lookup(&table, &at, "ro").unwrap(), 63.75, "ro");
}

#[test]
fn lookup_just_past_each_edge_fails() {
    eprintln!("tables: lookup 1e-9 relative past every edge");
    let table = one_axis();
    let below = 1.0 - 1e-9;
    let above = 1.0 + 1e-9;

    // Grid axis at both ends
    for vce in [1.0 * below, 3.0 * above] {
        let message = lookup_error(&table, &[("vce", vce), ("ic", 1e-5)], "gm");
        assert!(
            message.contains(&format!("vce = {vce} is outside the range 1 to 3")),
            "{message}"
        );
    }

    // Curve at both ends, on each grid point
    for vce in [1.0, 3.0] {
        for ic in [1e-6 * below, 1e-3 * above] {
            let message = lookup_error(&table, &[("vce", vce), ("ic", ic)], "gm");
            assert!(
                message.contains(&format!("ic = {ic} is outside the range")),
                "{message}"
            );
            assert!(message.contains(&format!("at vce = {vce}")), "{message}");
        }
    }

    // Not a number
    let message = lookup_error(&table, &[("vce", f64::NAN), ("ic", 1e-5)], "gm");
    assert!(message.contains("vce = NaN"), "{message}");
}

#[test]
fn lookup_needs_every_axis_and_a_known_column() {
    eprintln!("tables: lookup with an axis left out, an unknown axis, an unknown column");
    let table = one_axis();
    let message = lookup_error(&table, &[("ic", 1e-5)], "gm");
    assert!(message.contains("no value for 'vce'"), "{message}");
    let message = lookup_error(&table, &[("vce", 1.0)], "gm");
    assert!(message.contains("no value for 'ic'"), "{message}");
    let message = lookup_error(&table, &[("vce", 1.0), ("ic", 1e-5), ("vbe", 0.8)], "gm");
    assert!(message.contains("no axis 'vbe'"), "{message}");
    let message = lookup_error(&table, &[("vce", 1.0), ("ic", 1e-5)], "ft");
    assert!(message.contains("no column 'ft'"), "{message}");
}

#[test]
fn curve_through_zero_has_no_log_scale() {
    eprintln!("tables: lookup on a curve that starts at 0");
    let mut table = Table::new("zero curve", &[], "ic", &["ic", "gm"]);
    table.push(&[("ic", 0.0), ("gm", 0.0)]).unwrap();
    table.push(&[("ic", 1e-3), ("gm", 40e-3)]).unwrap();
    let message = lookup_error(&table, &[("ic", 1e-4)], "gm");
    assert!(message.contains("not positive"), "{message}");
}

#[test]
fn table_without_grid_axes_looks_up_its_curve() {
    // ic = 1e-5 lies a third of the way in log, so gm = 10 + 30/3
    eprintln!("tables: lookup on a table with the curve only");
    let mut table = Table::new("curve case", &[], "ic", &["ic", "gm"]);
    table.push(&[("ic", 1e-3), ("gm", 40.0)]).unwrap();
    table.push(&[("ic", 1e-6), ("gm", 10.0)]).unwrap();
    assert_close(lookup(&table, &[("ic", 1e-5)], "gm").unwrap(), 20.0, "gm");
}

// Lookup on two grid axes whose corner curves span different ranges

#[test]
fn two_axis_file_reads_as_written() {
    eprintln!("tables: read tables_two_axes.csv");
    let table = two_axes();
    assert_eq!(table.axes, ["vds", "l"]);
    assert_eq!(table.curve, "id");
    assert_eq!(table.columns, ["vds", "l", "id", "gm"]);
    assert_eq!(table.rows.len(), 17);
    assert_eq!(table.rows[4], [1.0, 1.0, 1e-7, 8.0]);
    assert_eq!(table.values("vds").unwrap(), [1.0, 2.0]);
    assert_eq!(table.values("l").unwrap(), [0.5, 1.0]);
}

#[test]
fn two_axes_interpolate_between_four_curves() {
    // At id = 2e-5 the corner curves give gm = 2 + log10(2) at (1, 0.5), 4 - 2 log10(2)
    // at (1, 1), 10 + 5 log10(2) at (2, 0.5) and 7 - 2 log10(2) at (2, 1). vds = 1.25 and
    // l = 0.6 weight them 0.6, 0.15, 0.2 and 0.05, which gives 4.51124.
    eprintln!("tables: lookup inside four corner curves");
    let table = two_axes();
    let at = [("vds", 1.25), ("l", 0.6), ("id", 2e-5)];
    let expected = 0.6 * (2.0 + LOG2)
        + 0.15 * (4.0 - 2.0 * LOG2)
        + 0.2 * (10.0 + 5.0 * LOG2)
        + 0.05 * (7.0 - 2.0 * LOG2);
    assert!((expected - 4.51124).abs() < 1e-5);
    assert_close(lookup(&table, &at, "gm").unwrap(), expected, "gm");
}

#[test]
fn two_axes_fail_where_one_corner_curve_ends() {
    eprintln!("tables: lookup past the id range of one corner curve");
    let table = two_axes();

    // The curve at vds = 1, l = 1 ends at 1e-4
    let message = lookup_error(&table, &[("vds", 1.25), ("l", 0.6), ("id", 2e-4)], "gm");
    assert!(
        message.contains("id = 0.0002 is outside the range"),
        "{message}"
    );
    assert!(message.contains("at vds = 1, l = 1"), "{message}");

    // The curve at vds = 1, l = 0.5 starts at 1e-6
    let message = lookup_error(&table, &[("vds", 1.25), ("l", 0.6), ("id", 5e-7)], "gm");
    assert!(
        message.contains("id = 0.0000005 is outside the range"),
        "{message}"
    );
    assert!(message.contains("at vds = 1, l = 0.5"), "{message}");
}

#[test]
fn two_axes_on_a_grid_edge_use_only_its_curves() {
    // On l = 0.5 the l = 1 curves carry no weight, so id = 2e-4 is in range:
    // 0.75 * (3 + log10(2)) + 0.25 * (15 + 5 log10(2)) = 6.60206
    eprintln!("tables: lookup on the grid edge l = 0.5");
    let table = two_axes();
    let at = [("vds", 1.25), ("l", 0.5), ("id", 2e-4)];
    let expected = 0.75 * (3.0 + LOG2) + 0.25 * (15.0 + 5.0 * LOG2);
    assert!((expected - 6.60206).abs() < 1e-5);
    assert_close(lookup(&table, &at, "gm").unwrap(), expected, "gm");

    // Corner points and both ends of one corner curve
    for (vds, l, id, gm) in [
        (1.0, 1.0, 1e-7, 8.0),
        (1.0, 1.0, 1e-4, 2.0),
        (2.0, 0.5, 1e-2, 25.0),
        (2.0, 1.0, 1e-6, 9.0),
    ] {
        let at = [("vds", vds), ("l", l), ("id", id)];
        assert_close(lookup(&table, &at, "gm").unwrap(), gm, "gm");
    }
}

#[test]
fn two_axes_just_past_each_grid_edge_fail() {
    eprintln!("tables: lookup 1e-9 relative past the vds and l edges");
    let table = two_axes();
    let below = 1.0 - 1e-9;
    let above = 1.0 + 1e-9;
    for vds in [1.0 * below, 2.0 * above] {
        let message = lookup_error(&table, &[("vds", vds), ("l", 0.6), ("id", 2e-5)], "gm");
        assert!(
            message.contains(&format!("vds = {vds} is outside the range 1 to 2")),
            "{message}"
        );
    }
    for l in [0.5 * below, 1.0 * above] {
        let message = lookup_error(&table, &[("vds", 1.25), ("l", l), ("id", 2e-5)], "gm");
        assert!(
            message.contains(&format!("l = {l} is outside the range 0.5 to 1")),
            "{message}"
        );
    }
}

// A curve over x = 1, 10 and 100 whose neighbouring columns differ, with x, up and steep
// rising and down falling
fn solve_case() -> Curve {
    Curve {
        title: "solve case".into(),
        name: "x".into(),
        columns: ["x", "up", "down", "steep"].map(String::from).to_vec(),
        x: vec![1.0, 10.0, 100.0],
        rows: vec![
            vec![1.0, 1.0, 9.0, 0.1],
            vec![10.0, 2.0, 5.0, 1.0],
            vec![100.0, 4.0, 1.0, 10.0],
        ],
    }
}

#[test]
fn curve_solve_reads_the_named_column() {
    eprintln!("tables: solve a rising column for its curve value");
    let curve = solve_case();
    // Solve up at its points, and at 3, halfway from 2 to 4, for halfway from 10 to 100 in log
    for (value, x) in [(1.0, 1.0), (2.0, 10.0), (4.0, 100.0), (3.0, 1000f64.sqrt())] {
        let got = curve.solve("up", value).unwrap();
        assert_close(got, x, &format!("x at up = {value}"));
    }
    // Solve steep, which follows the falling column down
    for (value, x) in [(1.0, 10.0), (0.55, 10f64.sqrt())] {
        let got = curve.solve("steep", value).unwrap();
        assert_close(got, x, &format!("x at steep = {value}"));
    }
    // Solve x itself, the first column
    assert_close(curve.solve("x", 10.0).unwrap(), 10.0, "x at x = 10");
}

#[test]
fn curve_solve_refuses_a_falling_column() {
    eprintln!("tables: solve a falling column");
    // Refuse down, which runs from 9 to 1, also at values that up beside it holds
    for value in [5.0, 3.0, 1.0] {
        let message = curve_solve_error("down", value);
        assert!(message.contains("down"), "{message}");
    }
}

#[test]
fn curve_solve_just_past_each_end_or_garbled_fails() {
    eprintln!("tables: solve 1e-9 past each end, for NaN and for an unknown column");
    for value in [1.0 - 1e-9, 4.0 + 1e-9, f64::NAN] {
        let message = curve_solve_error("up", value);
        assert!(message.contains("outside the range"), "{message}");
    }
    let message = curve_solve_error("sideways", 2.0);
    assert!(message.contains("no column 'sideways'"), "{message}");
}

fn curve_solve_error(column: &str, value: f64) -> String {
    match solve_case().solve(column, value) {
        Ok(x) => panic!("solving {column} = {value} gave x = {x}"),
        Err(e) => {
            eprintln!("tables:   refused: {e}");
            e.to_string()
        }
    }
}
