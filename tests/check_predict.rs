// Prediction check
mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use limen_sizer::check::predict::{check, Report, LIMIT_DB};
use limen_sizer::error::Error;

use common::case;

fn committed_limits() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/hfus_lna.limits.toml")
}

fn show(report: &Report) {
    for line in report
        .table()
        .iter()
        .chain(&report.notes)
        .chain(&report.worst_lines())
        .chain(&report.problems)
    {
        eprintln!("predict:   {line}");
    }
}

fn compare_with(
    predictions: &str,
    values: &str,
    limits: &Path,
    netlist: &str,
) -> Result<Report, Error> {
    eprintln!("predict: {predictions} against {values} ({netlist})");
    let report = check(&case(predictions), &case(values), limits, netlist);
    match &report {
        Ok(report) => show(report),
        Err(error) => eprintln!("predict:   {error}"),
    }
    report
}

fn compare(predictions: &str, values: &str) -> Report {
    compare_with(predictions, values, &committed_limits(), "schematic").unwrap()
}

// Expect a failing report with one problem that holds every word
fn expect_problem(report: &Report, words: &[&str]) {
    assert!(!report.passed(), "passed");
    assert!(
        report
            .problems
            .iter()
            .any(|problem| words.iter().all(|word| problem.contains(word))),
        "no problem holds {words:?}: {:?}",
        report.problems
    );
}

// Expect a refusal that names the file and holds every word
fn expect_refusal(predictions: &str, values: &str, file: &str, words: &[&str]) -> Error {
    let error = compare_with(predictions, values, &committed_limits(), "schematic").unwrap_err();
    let message = error.to_string();
    assert!(message.contains(file), "'{message}' does not name {file}");
    for word in words {
        assert!(message.contains(word), "'{message}' lacks '{word}'");
    }
    error
}

#[test]
fn small_errors_pass_with_every_point_in_the_table() {
    let report = compare("predict_predictions.csv", "predict_values.csv");
    assert!(report.passed(), "{:?}", report.problems);
    assert_eq!(report.points.len(), 9);
    assert_eq!(report.points[0], "typical -20 C");
    assert_eq!(report.points[8], "fast 85 C");

    // Rows in the order of the limits file, each at all nine points
    let names: Vec<&str> = report.rows.iter().map(|row| row.row.as_str()).collect();
    assert_eq!(names, ["gain", "s11", "noise_figure"]);
    let s11 = report.row("s11").unwrap();
    assert!(s11.pairs.iter().all(Option::is_some));
    let error = s11.pairs[3].unwrap().error();
    assert!((error - 1.12).abs() < 1e-9, "{error}");

    // Worst of each figure
    let worst = report.worst();
    let found: Vec<(&str, &str)> = worst
        .iter()
        .map(|w| (w.row.as_str(), w.point.as_str()))
        .collect();
    assert_eq!(
        found,
        [
            ("gain", "fast -20 C"),
            ("s11", "slow -20 C"),
            ("noise_figure", "fast 85 C")
        ]
    );
    let table = report.table();
    assert_eq!(table.len(), 4);
    assert!(table[0].contains("typical -20 C") && table[0].contains("fast 85 C"));
    assert!(table[2].starts_with("s11") && table[2].contains("+1.120"));
}

#[test]
fn each_figure_just_past_the_limit_fails_in_both_signs() {
    for figure in ["gain", "noise_figure", "s11"] {
        for (sign, word) in [("+", "high"), ("-", "low")] {
            let values = format!("predict_{figure}_past_{word}.csv");
            let report = compare("predict_predictions.csv", &values);
            let error = format!("{sign}1.501 dB");
            expect_problem(&report, &[figure, &error, "slow 27 C", "more than 1.5 dB"]);
            assert_eq!(report.problems.len(), 1, "{:?}", report.problems);
            let worst = report.worst();
            let w = worst.iter().find(|w| w.row == figure).unwrap();
            assert_eq!(w.point, "slow 27 C");
            assert!(w.pair.error().abs() > LIMIT_DB);
        }
    }
}

#[test]
fn errors_just_inside_the_limit_pass() {
    let report = compare("predict_predictions.csv", "predict_just_inside.csv");
    assert!(report.passed(), "{:?}", report.problems);
    for w in report.worst() {
        let error = w.pair.error();
        assert!((error.abs() - 1.499).abs() < 1e-9, "{} {error}", w.row);
    }
}

#[test]
fn errors_of_exactly_the_limit_pass() {
    // Gain 1.5 dB low and S11 1.5 dB high at slow 27 C, both exact in binary
    let report = compare("predict_predictions_at_limit.csv", "predict_values_at_limit.csv");
    assert!(report.passed(), "{:?}", report.problems);
    assert!(report.over_limit.is_empty());
    let error = |row: &str| report.worst().into_iter().find(|w| w.row == row).unwrap().pair.error();
    eprintln!("predict: gain {:+} dB, s11 {:+} dB", error("gain"), error("s11"));
    assert_eq!(error("gain"), -1.5);
    assert_eq!(error("s11"), 1.5);
}

#[test]
fn worst_is_the_larger_error_in_both_orders() {
    for (values, gain, s11, noise_figure) in [
        (
            "predict_worst_first.csv",
            ("typical -20 C", -1.2),
            ("typical -20 C", 1.1),
            ("typical -20 C", 0.8),
        ),
        (
            "predict_worst_last.csv",
            ("fast 85 C", -1.2),
            ("fast 85 C", 1.1),
            ("fast 85 C", 0.8),
        ),
    ] {
        let report = compare("predict_predictions.csv", values);
        assert!(report.passed(), "{:?}", report.problems);
        let worst = report.worst();
        for (figure, (point, error)) in
            [("gain", gain), ("s11", s11), ("noise_figure", noise_figure)]
        {
            let w = worst.iter().find(|w| w.row == figure).unwrap();
            eprintln!(
                "predict:   {figure} worst {:+.3} at {}",
                w.pair.error(),
                w.point
            );
            assert_eq!(w.point, point, "{values} {figure}");
            assert!((w.pair.error() - error).abs() < 1e-9, "{values} {figure}");
        }
    }
}

#[test]
fn missing_file_fails_and_names_it() {
    for (predictions, values) in [
        ("predict_absent.csv", "predict_values.csv"),
        ("predict_predictions.csv", "predict_absent.csv"),
    ] {
        let error = expect_refusal(predictions, values, "predict_absent.csv", &["cannot read"]);
        assert!(matches!(error, Error::Read { .. }), "{error:?}");
    }

    // Check the limits file too
    let absent = case("predict_absent.toml");
    let error = check(
        &case("predict_predictions.csv"),
        &case("predict_values.csv"),
        &absent,
        "schematic",
    )
    .unwrap_err();
    eprintln!("predict:   {error}");
    assert!(error.to_string().contains("predict_absent.toml"));
}

#[test]
fn garbled_values_fail_with_file_and_line() {
    for (values, line, words) in [
        ("predict_values_bad_header.csv", 1, "header"),
        ("predict_values_short_line.csv", 6, "short line, 4 fields"),
        (
            "predict_values_bad_number.csv",
            9,
            "'-12.1.3' is not a number",
        ),
        ("predict_values_nan.csv", 9, "'nan' is not a finite number"),
        (
            "predict_values_repeated.csv",
            12,
            "gain at slow -20 C (schematic) is given twice (first at line 11)",
        ),
        ("predict_values_bad_where.csv", 4, "'typical at 27'"),
    ] {
        let location = format!("{values}:{line}:");
        let error = expect_refusal("predict_predictions.csv", values, &location, &[words]);
        assert!(matches!(error, Error::Csv { .. }), "{error:?}");
    }
}

#[test]
fn garbled_predictions_fail_with_file_and_line() {
    for (predictions, line, words) in [
        ("predict_predictions_bad_header.csv", 2, "header"),
        (
            "predict_predictions_short_line.csv",
            6,
            "short line, 6 fields",
        ),
        (
            "predict_predictions_bad_number.csv",
            8,
            "'-1.29O331e1' is not a number",
        ),
        (
            "predict_predictions_repeated.csv",
            15,
            "noise_figure at slow -20 C is given twice (first at line 14)",
        ),
    ] {
        let location = format!("{predictions}:{line}:");
        let error = expect_refusal(predictions, "predict_values.csv", &location, &[words]);
        assert!(matches!(error, Error::Csv { .. }), "{error:?}");
    }
}

#[test]
fn values_with_a_header_alone_fail() {
    let error = expect_refusal(
        "predict_predictions.csv",
        "predict_values_header_only.csv",
        "predict_values_header_only.csv",
        &["no lines after the header"],
    );
    assert!(matches!(error, Error::CsvFile { .. }), "{error:?}");
}

#[test]
fn limits_without_a_temperature_fail() {
    let error = compare_with(
        "predict_predictions.csv",
        "predict_values.csv",
        &case("predict_limits_no_points.toml"),
        "schematic",
    )
    .unwrap_err();
    let message = error.to_string();
    assert!(
        message.contains("predict_limits_no_points.toml"),
        "{message}"
    );
    assert!(message.contains("no point to compare"), "{message}");
}

#[test]
fn values_without_the_chosen_netlist_fail() {
    expect_refusal(
        "predict_predictions.csv",
        "predict_values_no_schematic.csv",
        "predict_values_no_schematic.csv",
        &["no line of netlist 'schematic'", "extracted"],
    );
}

#[test]
fn missing_point_fails_and_names_it() {
    let report = compare(
        "predict_predictions.csv",
        "predict_values_missing_point.csv",
    );
    expect_problem(
        &report,
        &[
            "s11 is missing at fast 85 C",
            "predict_values_missing_point.csv",
        ],
    );
    assert_eq!(report.problems.len(), 1);
    assert_eq!(report.row("s11").unwrap().pairs[8], None);

    let report = compare(
        "predict_predictions_missing_point.csv",
        "predict_values.csv",
    );
    expect_problem(
        &report,
        &[
            "gain is missing at slow -20 C",
            "predict_predictions_missing_point.csv",
        ],
    );
}

#[test]
fn missing_figure_fails_and_names_it() {
    let report = compare(
        "predict_predictions.csv",
        "predict_values_missing_figure.csv",
    );
    expect_problem(
        &report,
        &["noise_figure is missing from predict_values_missing_figure.csv"],
    );
    assert_eq!(report.problems.len(), 1);

    let report = compare(
        "predict_predictions_missing_figure.csv",
        "predict_values.csv",
    );
    expect_problem(
        &report,
        &["gain is missing from predict_predictions_missing_figure.csv"],
    );
    assert!(report.worst_lines()[0].contains("no point to compare"));
}

#[test]
fn units_that_differ_fail() {
    let report = compare("predict_predictions.csv", "predict_values_unit.csv");
    expect_problem(
        &report,
        &["noise_figure at typical 27 C", "'dB'", "'V'", "line 7"],
    );
}

#[test]
fn printed_rows_are_not_judged_and_set_aside_lines_are_named() {
    let report = compare("predict_predictions_extra.csv", "predict_values_extra.csv");
    assert!(report.passed(), "{:?}", report.problems);

    // HD2 is printed with its error of 5 dB and a gap at fast 85 C
    let names: Vec<&str> = report.rows.iter().map(|row| row.row.as_str()).collect();
    assert_eq!(names, ["gain", "s11", "noise_figure", "hd2"]);
    let hd2 = report.row("hd2").unwrap();
    assert!(!hd2.judged);
    assert_eq!(hd2.unit, "dBc");
    assert!((hd2.pairs[0].unwrap().error() - 5.0).abs() < 1e-9);
    assert_eq!(hd2.pairs[8], None);
    assert!(report.table()[4].starts_with("hd2") && report.table()[4].ends_with("-"));

    // One line for each kind of line set aside
    let notes = report.notes.join("\n");
    for words in [
        "rows in one file only, not compared: supply_current (predict_predictions_extra.csv), area (predict_values_extra.csv)",
        "5 sample lines",
        "9 headroom:* lines",
        "1 line of netlist extracted",
        "typical 50 C (predict_values_extra.csv)",
        "hd2 is missing at fast 85 C in predict_values_extra.csv",
    ] {
        assert!(notes.contains(words), "notes lack '{words}':\n{notes}");
    }
    assert!(report.notes.iter().all(|note| !note.contains('\n')));

    // The extracted line is far off, and it fails when that netlist is chosen
    let report = compare_with(
        "predict_predictions_extra.csv",
        "predict_values_extra.csv",
        &committed_limits(),
        "extracted",
    )
    .unwrap();
    expect_problem(&report, &["gain differs by +2.601 dB at typical 27 C"]);
    expect_problem(&report, &["gain is missing at typical -20 C"]);
}

#[test]
fn points_come_from_the_limits_file() {
    let limits = case("predict_limits_two_points.toml");

    // S11's error at slow 27 C lies outside these two points
    let report = compare_with(
        "predict_predictions.csv",
        "predict_s11_past_high.csv",
        &limits,
        "schematic",
    )
    .unwrap();
    assert!(report.passed(), "{:?}", report.problems);
    assert_eq!(report.points, ["slow -20 C", "slow 85 C"]);
    assert!(report.rows.iter().all(|row| row.pairs.len() == 2));
    assert!(report
        .notes
        .iter()
        .any(|note| note.contains("not name") && note.contains("slow 27 C")));
    assert!(!compare("predict_predictions.csv", "predict_s11_past_high.csv").passed());
}

fn run_binary(predictions: &str, values: &str) -> Output {
    run_checked(predictions, values, None)
}

fn run_with_pending(predictions: &str, values: &str, pending: &str) -> Output {
    run_checked(predictions, values, Some(pending))
}

// Run the command on two cases, with an open list when one is named
fn run_checked(predictions: &str, values: &str, pending: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_limen-sizer"));
    command
        .args(["check", "predict", "--predictions"])
        .arg(case(predictions))
        .arg("--values")
        .arg(case(values))
        .arg("--limits")
        .arg(committed_limits());
    if let Some(pending) = pending {
        command.arg("--pending").arg(case(pending));
    }
    let output = command.output().unwrap();
    eprintln!(
        "predict: exit {:?} with {}\n{}{}",
        output.status.code(),
        pending.unwrap_or("no open list"),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

fn last_line(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .last()
        .unwrap_or("")
        .to_string()
}

#[test]
fn binary_passes_and_prints_the_table() {
    eprintln!("predict: end-to-end run within the limit");
    let output = run_binary("predict_predictions_extra.csv", "predict_values_extra.csv");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success());
    assert!(stdout.contains("predict:   hd2 "));
    assert!(stdout.contains("predict: worst s11 error +1.120 dB at slow -20 C"));
    assert!(last_line(&output).starts_with("predict: PASS"));
}

#[test]
fn binary_fails_with_message_on_stderr() {
    eprintln!("predict: end-to-end run with gain 1.501 dB low");
    let output = run_binary("predict_predictions.csv", "predict_gain_past_low.csv");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(last_line(&output).starts_with("predict: FAIL"));
    assert!(stderr.contains("prediction check failed: gain differs by -1.501 dB at slow 27 C"));

    eprintln!("predict: end-to-end run with no values file");
    let output = run_binary("predict_predictions.csv", "predict_absent.csv");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(last_line(&output).starts_with("predict: FAIL, cannot read"));
    assert!(stderr.contains("cannot read") && stderr.contains("predict_absent.csv"));
}

#[test]
fn a_listed_figure_past_the_limit_ends_open() {
    eprintln!("predict: s11 past the limit, listed");
    for values in ["predict_s11_past_high.csv", "predict_s11_past_low.csv"] {
        let output = run_with_pending("predict_predictions.csv", values, "predict_pending_s11.txt");
        assert_eq!(output.status.code(), Some(3));
        assert!(last_line(&output).starts_with("predict: OPEN, s11"));
    }
}

#[test]
fn an_unlisted_figure_past_the_limit_fails_with_a_list() {
    eprintln!("predict: gain and noise figure past the limit, not listed");
    for values in ["predict_gain_past_low.csv", "predict_noise_figure_past_high.csv"] {
        let output = run_with_pending("predict_predictions.csv", values, "predict_pending_s11.txt");
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert_eq!(output.status.code(), Some(1));
        assert!(stdout.contains("does not list limen:check:predict_"));
        assert!(last_line(&output).starts_with("predict: FAIL"));
    }
}

#[test]
fn a_missing_figure_fails_even_when_listed() {
    eprintln!("predict: s11 missing at a point, listed");
    let output = run_with_pending(
        "predict_predictions.csv",
        "predict_values_missing_point.csv",
        "predict_pending_s11.txt",
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(last_line(&output).starts_with("predict: FAIL"));

    eprintln!("predict: a missing open list fails");
    let output = run_with_pending("predict_predictions.csv", "predict_s11_past_high.csv", "predict_absent.txt");
    assert_eq!(output.status.code(), Some(1));
}
