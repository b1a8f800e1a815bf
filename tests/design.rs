// Design file and SPICE writer
mod common;

use std::path::Path;
use std::process::Command;

use limen_sizer::circuit::{cell_request, Subcircuit};
use limen_sizer::design::Design;

use common::case;

fn binary() -> Command {
    Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
}

#[test]
fn spice_writer_matches_known_circuit() {
    eprintln!("design: writing the small known circuit");
    let path = Path::new("tests/cases/small_circuit.toml");
    let text = std::fs::read_to_string(case("small_circuit.toml")).unwrap();
    let design = Design::parse(&text, path).unwrap();
    let netlist =
        Subcircuit::from_cell(&design.cells[0]).to_spice("tests/cases/small_circuit.toml");
    let expected = std::fs::read_to_string(case("small_circuit.spice")).unwrap();
    assert_eq!(netlist, expected);
}

#[test]
fn request_lists_each_device_cell_once() {
    eprintln!("design: device-cell request of the embedded design");
    let design = Design::load(None).unwrap();
    let aux = design.cell("aux_stage").unwrap();
    let request = cell_request(aux, &design.kit, "test");
    assert_eq!(request.instances.len(), 9);
    assert_eq!(request.devices.len(), 2);
    let q2 = request
        .instances
        .iter()
        .filter(|i| i.name.starts_with("Q2"))
        .count();
    assert_eq!(q2, 8);
}

#[test]
fn embedded_design_has_both_cells() {
    eprintln!("design: embedded default design");
    let design = Design::load(None).unwrap();
    let main = design.cell("main_stage").unwrap();
    assert_eq!(main.ports, ["X", "Y", "VB1", "VG1", "VSS"]);
    assert_eq!(design.cell("aux_stage").unwrap().devices.len(), 9);
    assert!(design.cell("nocell").is_err());
}

fn expect_failure(case_name: &str, words: &str) {
    let build = tempfile::tempdir().unwrap();
    let output = binary()
        .args(["write", "--design"])
        .arg(case(case_name))
        .arg("--build")
        .arg(build.path())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{case_name} was accepted");
    assert!(
        stderr.contains(words),
        "{case_name}: '{stderr}' lacks '{words}'"
    );
    assert_eq!(
        std::fs::read_dir(build.path()).unwrap().count(),
        0,
        "{case_name} wrote files"
    );
}

#[test]
fn garbled_design_fails() {
    eprintln!("design: garbled design file must fail");
    expect_failure("design_garbled.toml", "is not a valid design file");
}

#[test]
fn nokit_design_fails() {
    eprintln!("design: design naming the kit nokit must fail");
    expect_failure("design_nokit.toml", "kit 'nokit' is not supported");
}

#[test]
fn multiplier_fails() {
    eprintln!("design: an m= multiplier must fail");
    expect_failure("design_m_param.toml", "repeat the instance");
}

#[test]
fn open_pin_fails() {
    eprintln!("design: an unconnected pin must fail");
    expect_failure("design_open_pin.toml", "leaves pin 'b' unconnected");
}

#[test]
fn missing_design_fails() {
    eprintln!("design: a missing design file must fail");
    expect_failure("no_such_design.toml", "cannot read");
}

#[test]
fn write_gives_netlist_and_request() {
    eprintln!("design: write on the embedded design");
    let build = tempfile::tempdir().unwrap();
    let status = binary()
        .args(["write", "--build"])
        .arg(build.path())
        .status()
        .unwrap();
    assert!(status.success());
    for cell in ["main_stage", "aux_stage"] {
        let netlist =
            std::fs::read_to_string(build.path().join(cell).join(format!("{cell}.spice"))).unwrap();
        assert!(netlist.contains(&format!(".subckt {cell} ")));
        assert!(!netlist.contains(" m="));
        let request =
            std::fs::read_to_string(build.path().join(cell).join("devices.request.json")).unwrap();
        let value: serde_json::Value = serde_json::from_str(&request).unwrap();
        assert_eq!(value["kit"], "ihp-sg13g2");
    }
}
