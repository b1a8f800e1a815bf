// Resistor check
mod common;

use std::path::Path;
use std::process::{Command, Output};

use limen_sizer::check::resistors::{check_cell, CellReport, Verdict};
use limen_sizer::error::Error;
use limen_sizer::spice::{parse_number, Decimal};

use common::case;

fn check(schematic: &str, extracted: &str) -> Result<CellReport, Error> {
    eprintln!("resistors: {schematic} against {extracted}");
    let report = check_cell("stage", &case(schematic), &case(extracted));
    match &report {
        Ok(report) => {
            for line in report.lines() {
                eprintln!("resistors:   {line}");
            }
        }
        Err(error) => eprintln!("resistors:   {error}"),
    }
    report
}

fn verdicts(report: &CellReport) -> Vec<Verdict> {
    report.comparisons.iter().map(|c| c.verdict).collect()
}

// Verdict of RE, the rppd between E1 and VSS
fn re_verdict(extracted: &str) -> Verdict {
    let report = check("resistors_schematic.spice", extracted).unwrap();
    assert_eq!(report.comparisons.len(), 2);
    let re = report
        .comparisons
        .iter()
        .find(|c| c.ends == ["E1", "VSS"])
        .expect("a comparison on E1 and VSS");
    let rf = report
        .comparisons
        .iter()
        .find(|c| c.ends == ["IN", "OUT"])
        .expect("a comparison on IN and OUT");
    assert_eq!(rf.verdict, Verdict::Pass);
    re.verdict
}

fn netlist_error(schematic: &str, extracted: &str) -> String {
    let error = check(schematic, extracted).unwrap_err();
    let message = error.to_string();
    assert!(
        matches!(error, Error::Netlist { .. } | Error::NetlistFile { .. }),
        "{message}"
    );
    message
}

#[test]
fn numbers_take_spice_suffixes() {
    eprintln!("resistors: SPICE numbers");
    for (text, mantissa, exponent) in [
        ("20u", 20, -6),
        ("0.5u", 5, -7),
        ("1e-6", 1, -6),
        ("500n", 500, -9),
        ("2.5e-5", 25, -6),
        ("1meg", 1, 6),
        ("1MEG", 1, 6),
        ("1M", 1, -3),
        ("20U", 20, -6),
        ("3", 3, 0),
        (".5", 5, -1),
        ("-2k", -2, 3),
        ("1mil", 254, -7),
        ("1.5E+3p", 15, -10),
    ] {
        let value = parse_number(text).unwrap_or_else(|| panic!("'{text}' did not parse"));
        assert_eq!(value, Decimal::new(mantissa, exponent), "{text}");
    }
    for text in [
        "", "abc", "u", "1x", "20um", "inf", "nan", "1e", "1.2.3", "--1", "1e-", "w",
    ] {
        assert!(parse_number(text).is_none(), "'{text}' parsed");
    }
}

#[test]
fn exact_match_passes_on_split_nets_and_swapped_ends() {
    let report = check("resistors_schematic.spice", "resistors_exact.spice").unwrap();
    assert_eq!(verdicts(&report), vec![Verdict::Pass, Verdict::Pass]);
    let ends: Vec<_> = report.comparisons.iter().map(|c| c.ends.clone()).collect();
    assert_eq!(ends, vec![["E1", "VSS"], ["IN", "OUT"]]);
    assert!(report.comparisons.iter().all(|c| c.body == "VSS"));
    let extracted = report.comparisons[0].extracted.as_ref().unwrap();
    assert_eq!(extracted.name, "X0");
    assert_eq!(extracted.w, Decimal::new(20, -6));
}

#[test]
fn width_limit_is_one_percent() {
    assert_eq!(re_verdict("resistors_width_at_limit.spice"), Verdict::Pass);
    assert_eq!(
        re_verdict("resistors_width_under_limit.spice"),
        Verdict::Pass
    );
    assert_eq!(
        re_verdict("resistors_width_past_limit.spice"),
        Verdict::Differs { w: true, l: false }
    );
}

#[test]
fn length_past_limit_fails_in_both_signs() {
    for extracted in [
        "resistors_length_past_larger.spice",
        "resistors_length_past_smaller.spice",
    ] {
        assert_eq!(
            re_verdict(extracted),
            Verdict::Differs { w: false, l: true }
        );
    }
    assert_eq!(
        re_verdict("resistors_length_at_limit_smaller.spice"),
        Verdict::Pass
    );
}

#[test]
fn swapped_width_and_length_fail() {
    assert_eq!(
        re_verdict("resistors_swapped_sizes.spice"),
        Verdict::Differs { w: true, l: true }
    );
}

#[test]
fn missing_resistor_fails_on_either_side() {
    let report = check(
        "resistors_schematic.spice",
        "resistors_missing_extracted.spice",
    )
    .unwrap();
    assert_eq!(
        verdicts(&report),
        vec![Verdict::NotExtracted, Verdict::Pass]
    );
    assert!(!report.passed());

    let report = check(
        "resistors_schematic.spice",
        "resistors_extra_extracted.spice",
    )
    .unwrap();
    assert_eq!(report.failures(), 1);
    let extra = report.comparisons.iter().find(|c| !c.passed()).unwrap();
    assert_eq!(extra.verdict, Verdict::NotInSchematic);
    assert_eq!(extra.ends, ["OUT", "VSS"]);
    assert_eq!(extra.extracted.as_ref().unwrap().name, "X3");
}

#[test]
fn parallel_resistors_match_as_groups() {
    let ordered = "resistors_parallel.spice";
    let reversed = "resistors_parallel_reversed.spice";
    let differ = "resistors_parallel_differ.spice";
    for (schematic, extracted) in [(ordered, reversed), (reversed, ordered)] {
        let report = check(schematic, extracted).unwrap();
        assert_eq!(verdicts(&report), vec![Verdict::Pass, Verdict::Pass]);
    }
    for (schematic, extracted) in [
        (ordered, differ),
        (reversed, differ),
        (differ, ordered),
        (differ, reversed),
    ] {
        let report = check(schematic, extracted).unwrap();
        assert_eq!(
            verdicts(&report),
            vec![
                Verdict::Differs { w: false, l: true },
                Verdict::Differs { w: false, l: true }
            ]
        );
    }
}

#[test]
fn no_resistors_on_either_side_passes() {
    let report = check(
        "resistors_none_schematic.spice",
        "resistors_none_extracted.spice",
    )
    .unwrap();
    assert!(report.comparisons.is_empty());
    assert!(report.passed());
    assert!(report.lines()[0].contains("no resistors"));
}

#[test]
fn garbled_netlists_fail_with_file_and_line() {
    for (extracted, line, words) in [
        ("resistors_garbled_no_model.spice", 3, "no model"),
        ("resistors_garbled_width.spice", 3, "'w='"),
        ("resistors_width_not_number.spice", 3, "w=20um"),
        ("resistors_no_length.spice", 3, "no l="),
        ("resistors_zero_width.spice", 3, "not positive"),
        ("resistors_garbled_continuation.spice", 2, "continuation"),
        (
            "resistors_wrong_subckt.spice",
            2,
            "does not match cell stage",
        ),
    ] {
        let message = netlist_error("resistors_schematic.spice", extracted);
        let location = format!("{extracted}:{line}:");
        assert!(message.contains(&location), "{message}");
        assert!(message.contains(words), "{message}");
    }

    // Check the schematic side too
    let message = netlist_error("resistors_garbled_width.spice", "resistors_exact.spice");
    assert!(message.contains("resistors_garbled_width.spice:3:"));
    let message = netlist_error(
        "resistors_schematic_r_element.spice",
        "resistors_exact.spice",
    );
    assert!(message.contains("resistors_schematic_r_element.spice:4:"));
    assert!(message.contains("R element"));
}

#[test]
fn wire_joining_two_schematic_nets_fails() {
    let message = netlist_error("resistors_schematic.spice", "resistors_shorted_nets.spice");
    assert!(message.contains("resistors_shorted_nets.spice"));
    assert!(message.contains("E1") && message.contains("VSS"));
}

#[test]
fn missing_file_fails() {
    for (schematic, extracted) in [
        ("resistors_schematic.spice", "resistors_absent.spice"),
        ("resistors_absent.spice", "resistors_exact.spice"),
    ] {
        let error = check(schematic, extracted).unwrap_err();
        assert!(matches!(error, Error::Read { .. }));
        assert!(error.to_string().contains("resistors_absent.spice"));
    }
}

// Build folder with the pair schematic and one extracted netlist
fn pair_build(extracted: &str) -> tempfile::TempDir {
    let build = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(build.path().join("pair")).unwrap();
    std::fs::create_dir_all(build.path().join("extracted")).unwrap();
    std::fs::copy(
        case("small_circuit.spice"),
        build.path().join("pair/pair.spice"),
    )
    .unwrap();
    std::fs::copy(case(extracted), build.path().join("extracted/pair.spice")).unwrap();
    build
}

fn run_binary(build: &Path, extra: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(["check", "resistors", "--design"])
        .arg(case("small_circuit.toml"))
        .arg("--build")
        .arg(build)
        .args(extra)
        .output()
        .unwrap();
    eprintln!(
        "resistors: exit {:?}\n{}{}",
        output.status.code(),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

#[test]
fn binary_passes_on_a_build_folder() {
    eprintln!("resistors: end-to-end run on the pair cell");
    let build = pair_build("resistors_pair_extracted.spice");
    let output = run_binary(build.path(), &[]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success());
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 2);
    assert!(lines[0].starts_with("resistors: pair  E1 VSS body VSS"));
    assert!(lines[0].contains("schematic XR1 rppd W 2 um L 1 um"));
    assert!(lines[0].contains("extracted X0 rppd W 2 um L 1 um"));
    assert!(lines[0].ends_with("pass"));
    assert!(lines[1].starts_with("resistors: PASS, 1 resistor in 1 cell"));
}

#[test]
fn binary_fails_with_message_on_stderr() {
    eprintln!("resistors: end-to-end run with R1 drawn wide");
    let build = pair_build("resistors_pair_wide.spice");
    let output = run_binary(build.path(), &["--cell", "pair"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(stdout.contains("dW +5.000 %"));
    assert!(stdout
        .lines()
        .last()
        .unwrap()
        .starts_with("resistors: FAIL"));
    assert!(stderr.contains("resistor check failed: pair XR1 W differs by more than 1 %"));

    eprintln!("resistors: end-to-end run with no extracted netlist");
    std::fs::remove_file(build.path().join("extracted/pair.spice")).unwrap();
    let output = run_binary(build.path(), &[]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains("cannot read") && stderr.contains("extracted/pair.spice"));

    eprintln!("resistors: end-to-end run on an unknown cell");
    let output = run_binary(build.path(), &["--cell", "nocell"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains("small_circuit.toml has no cell named 'nocell'"));
}
