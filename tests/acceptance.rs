// Margins, acceptance and the size command's inputs
mod common;

use std::cmp::Ordering;
use std::path::PathBuf;

use limen_sizer::error::Error;
use limen_sizer::limits::{Limits, Point};
use limen_sizer::sizing::accept::{self, Evaluation, Prediction};
use limen_sizer::sizing::run;

use common::case;

fn committed() -> Limits {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/hfus_lna.limits.toml");
    Limits::load(&path).unwrap()
}

fn point(limits: &Limits, corner: &str, temp: i32) -> Point {
    limits
        .points()
        .into_iter()
        .find(|p| p.corner.name == corner && p.temp == temp)
        .unwrap()
}

// A prediction with its margin given straight, the value taken as the margin
fn margin(row: &str, corner: &str, temp: i32, margin: f64) -> Prediction {
    Prediction {
        row: row.into(),
        corner: corner.into(),
        temp,
        value: margin,
        limit: 0.0,
        margin,
        unit: "dB".into(),
    }
}

fn evaluation(predictions: Vec<Prediction>) -> Evaluation {
    Evaluation { predictions }
}

fn worst_point(predictions: &[Prediction], row: &str) -> String {
    let worst = accept::worst_by_row(predictions);
    let p = worst[row];
    eprintln!(
        "acceptance:   worst of {row} over {:?}: {} ({})",
        predictions
            .iter()
            .map(|p| (p.point(), p.margin))
            .collect::<Vec<_>>(),
        p.point(),
        p.margin
    );
    p.point()
}

#[test]
fn worst_by_row_picks_the_least_margin_in_either_order() {
    let a = margin("s11", "typical", 27, 2.5);
    let b = margin("s11", "slow", -20, 0.75);
    assert_eq!(worst_point(&[a.clone(), b.clone()], "s11"), "slow -20 C");
    assert_eq!(worst_point(&[b, a], "s11"), "slow -20 C");

    // Negative margins: the most negative is the worst
    let a = margin("hd2", "fast", -20, -3.0);
    let b = margin("hd2", "typical", 27, -1.0);
    assert_eq!(worst_point(&[a.clone(), b.clone()], "hd2"), "fast -20 C");
    assert_eq!(worst_point(&[b, a], "hd2"), "fast -20 C");
}

#[test]
fn worst_by_row_keeps_the_first_of_equal_margins() {
    let a = margin("gain", "typical", 27, 1.25);
    let b = margin("gain", "fast", 85, 1.25);
    assert_eq!(worst_point(&[a.clone(), b.clone()], "gain"), "typical 27 C");
    assert_eq!(worst_point(&[b, a], "gain"), "fast 85 C");
}

#[test]
fn worst_by_row_counts_a_margin_that_is_not_a_number_as_the_worst() {
    let a = margin("noise_figure", "slow", 85, -4.0);
    let b = margin("noise_figure", "typical", 27, f64::NAN);
    assert_eq!(
        worst_point(&[a.clone(), b.clone()], "noise_figure"),
        "typical 27 C"
    );
    assert_eq!(worst_point(&[b, a], "noise_figure"), "typical 27 C");
}

#[test]
fn worst_by_row_keeps_rows_apart() {
    let predictions = [
        margin("gain", "typical", 27, 3.0),
        margin("s11", "typical", 27, -1.0),
        margin("gain", "slow", 85, 2.0),
        margin("s11", "slow", 85, 4.0),
    ];
    let worst = accept::worst_by_row(&predictions);
    assert_eq!(worst.len(), 2);
    assert_eq!(worst["gain"].point(), "slow 85 C");
    assert_eq!(worst["s11"].point(), "typical 27 C");
}

fn order(a: &Evaluation, b: &Evaluation, rows: &[String]) -> (Ordering, Ordering) {
    let forward = accept::better(a, b, rows);
    let backward = accept::better(b, a, rows);
    eprintln!("acceptance:   better(a, b) = {forward:?}, better(b, a) = {backward:?}");
    (forward, backward)
}

fn rows(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

#[test]
fn better_prefers_fewer_misses_in_either_order() {
    let names = rows(&["gain", "s11", "hd2"]);

    // One deep miss against two shallow ones
    let a = evaluation(vec![
        margin("gain", "typical", 27, 1.0),
        margin("hd2", "fast", -20, -9.0),
    ]);
    let b = evaluation(vec![
        margin("gain", "typical", 27, -0.1),
        margin("hd2", "fast", -20, -0.1),
    ]);
    assert_eq!(order(&a, &b, &names), (Ordering::Less, Ordering::Greater));
}

#[test]
fn better_decides_equal_miss_counts_by_the_first_missing_row() {
    let names = rows(&["gain", "s11", "hd2"]);

    // a misses gain by less; b misses s11 by less; gain comes first
    let a = evaluation(vec![
        margin("gain", "typical", 27, -1.0),
        margin("s11", "slow", -20, -2.0),
    ]);
    let b = evaluation(vec![
        margin("gain", "typical", 27, -2.0),
        margin("s11", "slow", -20, -1.0),
    ]);
    assert_eq!(order(&a, &b, &names), (Ordering::Less, Ordering::Greater));

    // The same designs with s11 ahead of gain in the row order
    let names = rows(&["s11", "gain", "hd2"]);
    assert_eq!(order(&a, &b, &names), (Ordering::Greater, Ordering::Less));

    // A row held in one design and missed in the other decides for the one that holds it
    let names = rows(&["gain", "s11", "hd2"]);
    let a = evaluation(vec![
        margin("gain", "typical", 27, 0.5),
        margin("s11", "slow", -20, -5.0),
    ]);
    let b = evaluation(vec![
        margin("gain", "typical", 27, -0.5),
        margin("s11", "slow", -20, 5.0),
    ]);
    assert_eq!(order(&a, &b, &names), (Ordering::Less, Ordering::Greater));

    // A margin that is not a number loses against any number
    let a = evaluation(vec![margin("hd2", "fast", -20, -7.0)]);
    let b = evaluation(vec![margin("hd2", "fast", -20, f64::NAN)]);
    assert_eq!(order(&a, &b, &names), (Ordering::Less, Ordering::Greater));
}

#[test]
fn better_ignores_the_margins_of_rows_that_hold() {
    let names = rows(&["gain", "s11", "hd2"]);
    let a = evaluation(vec![
        margin("gain", "typical", 27, 5.0),
        margin("hd2", "fast", -20, -1.0),
    ]);
    let b = evaluation(vec![
        margin("gain", "typical", 27, 0.1),
        margin("hd2", "fast", -20, -1.0),
    ]);
    assert_eq!(order(&a, &b, &names), (Ordering::Equal, Ordering::Equal));
}

#[test]
fn acceptance_turns_at_a_margin_of_zero() {
    let limits = committed();
    let at = point(&limits, "fast", 85);
    let current = limits.row("supply_current").unwrap();
    let gain = limits.row("gain").unwrap();
    let check = |predictions: Vec<Prediction>, accepted: bool, misses: usize| {
        for p in &predictions {
            eprintln!(
                "acceptance:   {} at {}: {} {} against {} (margin {:e})",
                p.row,
                p.point(),
                p.value,
                p.unit,
                p.limit,
                p.margin
            );
        }
        let e = evaluation(predictions);
        assert_eq!(e.accepted(), accepted);
        assert_eq!(e.misses().len(), misses);
    };

    // A max row just below and just above its limit
    check(vec![accept::predict(current, &at, 10.0 - 1e-9)], true, 0);
    check(vec![accept::predict(current, &at, 10.0 + 1e-9)], false, 1);
    check(vec![accept::predict(current, &at, 10.0)], true, 0);

    // A min row just above and just below its limit
    check(vec![accept::predict(gain, &at, 14.0 + 1e-9)], true, 0);
    check(vec![accept::predict(gain, &at, 14.0 - 1e-9)], false, 1);

    // Margins straight above and below zero, and undecided values
    check(vec![margin("hd2", "fast", -20, 1e-12)], true, 0);
    check(vec![margin("hd2", "fast", -20, -1e-12)], false, 1);
    check(vec![accept::predict(gain, &at, f64::NAN)], false, 1);
    check(vec![accept::predict(gain, &at, f64::INFINITY)], false, 1);

    // One miss among holding rows refuses the design
    check(
        vec![
            accept::predict(gain, &at, 20.0),
            accept::predict(current, &at, 10.5),
            accept::predict(current, &point(&limits, "typical", 27), 8.0),
        ],
        false,
        1,
    );
}

#[test]
fn predictions_csv_has_its_header_and_round_numbers() {
    let limits = committed();
    let predictions = vec![
        accept::predict(
            limits.row("gain").unwrap(),
            &point(&limits, "typical", 27),
            14.5,
        ),
        accept::predict(
            limits.row("s11").unwrap(),
            &point(&limits, "fast", -20),
            -20.25,
        ),
        accept::predict(
            limits.row("supply_current").unwrap(),
            &point(&limits, "slow", 85),
            12.0,
        ),
    ];
    let text = accept::csv(&predictions);
    eprintln!("acceptance: predictions.csv\n{text}");
    let lines: Vec<&str> = text.lines().collect();
    assert!(
        lines[0].starts_with("# generated by limen-sizer size"),
        "{}",
        lines[0]
    );
    assert_eq!(lines[1], "row,corner,temp_c,predicted,limit,margin,unit");
    assert_eq!(
        &lines[2..],
        [
            "gain,typical,27,1.450000e1,1.400000e1,5.000000e-1,dB",
            "s11,fast,-20,-2.025000e1,-1.200000e1,8.250000e0,dB",
            "supply_current,slow,85,1.200000e1,1.000000e1,-2.000000e0,mA",
        ]
    );

    // Every number reads back as it was
    for (line, p) in lines[2..].iter().zip(&predictions) {
        let fields: Vec<&str> = line.split(',').collect();
        assert_eq!(fields.len(), 7, "{line}");
        let number = |k: usize| fields[k].parse::<f64>().unwrap();
        assert_eq!(
            (number(3), number(4), number(5)),
            (p.value, p.limit, p.margin)
        );
    }

    // No predictions leave the two header lines
    assert_eq!(accept::csv(&[]).lines().count(), 2);

    // The first line names the inputs that it is given
    let text = accept::csv_from(&predictions, "case.toml, case.limits.toml and case_tables");
    assert_eq!(
        text.lines().next().unwrap(),
        "# generated by limen-sizer size from case.toml, case.limits.toml and case_tables; do not edit"
    );
    assert_eq!(text.lines().skip(1).collect::<Vec<_>>(), lines[1..]);
}

#[test]
fn pending_keys_skip_comments_and_blank_lines() {
    let keys = run::pending_keys(&case("pending_small.txt")).unwrap();
    eprintln!("acceptance: pending_small.txt keys {keys:?}");
    assert_eq!(
        keys,
        [
            "hfus_lna:spec:hd2",
            "limen:check:headroom",
            "hfus_lna:spec:s11"
        ]
    );
    let error = run::pending_keys(&case("pending_absent.txt")).unwrap_err();
    eprintln!("acceptance:   {error}");
    assert!(matches!(error, Error::Read { .. }), "{error:?}");
    assert!(error.to_string().contains("pending_absent.txt"), "{error}");
}

#[test]
fn pending_key_of_a_spec_row_and_of_a_headroom_rule() {
    for (row, key) in [
        ("s11", "hfus_lna:spec:s11"),
        ("supply_current", "hfus_lna:spec:supply_current"),
        ("headroom:P1_saturation", "limen:check:headroom"),
        (
            "headroom:M2C_saturation_swing_bottom",
            "limen:check:headroom",
        ),
    ] {
        eprintln!("acceptance:   {row} -> {}", run::pending_key(row));
        assert_eq!(run::pending_key(row), key);
    }
}

#[test]
fn committed_design_choices_read() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/hfus_lna.toml");
    let choices = run::load_choices(&path).unwrap();
    eprintln!("acceptance: {choices:?}");
    assert_eq!(choices.topology, "noise_cancelling_shunt_feedback");
    assert_eq!(choices.limits, "signoff/hfus_lna.limits.toml");
    assert_eq!((choices.q1_nx, choices.q2_units, choices.q2_nx), (4, 4, 9));
}

// Load a design case and expect an error that names the file and every word
fn expect_refusal(name: &str, words: &[&str]) {
    let error = run::load_choices(&case(name)).unwrap_err();
    let message = error.to_string();
    eprintln!("acceptance: {name}: {message}");
    assert!(matches!(error, Error::Design { .. }), "{error:?}");
    assert!(message.contains(name), "'{message}' does not name {name}");
    assert_eq!(message.lines().count(), 1, "'{message}'");
    for word in words {
        assert!(message.contains(word), "'{message}' lacks '{word}'");
    }
}

#[test]
fn design_without_a_sizing_table_is_refused() {
    expect_refusal("design_sizing_missing.toml", &["no [sizing] table"]);
}

#[test]
fn unknown_sizing_key_is_refused() {
    expect_refusal("design_sizing_unknown_key.toml", &["[sizing]", "q3_nx"]);
}

#[test]
fn missing_sizing_key_is_refused() {
    expect_refusal("design_sizing_no_tap.toml", &["[sizing]", "tap_current_ma"]);
}

#[test]
fn sizing_value_that_is_not_a_number_is_refused() {
    expect_refusal("design_sizing_garbled.toml", &["line 16"]);
}

#[test]
fn nx_outside_the_tables_is_refused() {
    expect_refusal(
        "design_sizing_q1_nx.toml",
        &["q1_nx = 5", "Nx = 1, 4, 9 and 10"],
    );
}

#[test]
fn pz_share_above_one_is_refused() {
    expect_refusal(
        "design_sizing_pz_share.toml",
        &["pz_share = 1.5", "between 0 and 1"],
    );
}

#[test]
fn unknown_pz_bulk_is_refused() {
    expect_refusal(
        "design_sizing_pz_bulk.toml",
        &["pz_bulk = \"well\"", "\"vdd\" or \"source\""],
    );
}

#[test]
fn negative_emitter_budget_is_refused() {
    expect_refusal(
        "design_sizing_negative_emitter.toml",
        &["q1_emitter_ohm", "must not be negative", "-0.5"],
    );
}

#[test]
fn unknown_topology_is_refused() {
    expect_refusal(
        "design_sizing_topology.toml",
        &["topology 'common_gate'", "noise_cancelling_shunt_feedback"],
    );
}

#[test]
fn missing_design_file_is_refused() {
    let error = run::load_choices(&case("design_sizing_absent.toml")).unwrap_err();
    eprintln!("acceptance: design_sizing_absent.toml: {error}");
    assert!(matches!(error, Error::Read { .. }), "{error:?}");
    assert!(
        error.to_string().contains("design_sizing_absent.toml"),
        "{error}"
    );
}
