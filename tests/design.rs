// Design file and SPICE writer
mod common;

use std::path::Path;
use std::process::Command;

use limen_sizer::circuit::{cell_request, Subcircuit};
use limen_sizer::design::Design;

use common::{case, expect_write_refusal, sized_design};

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
    eprintln!("design: device-cell request of the sized embedded design");
    let design = sized_design();
    let aux = design.cell("aux_stage").unwrap();
    let request = cell_request(aux, &design.kit, "test");
    assert_eq!(request.instances.len(), 12);
    assert_eq!(request.devices.len(), 2);
    let q2 = request
        .instances
        .iter()
        .filter(|i| i.name.starts_with("Q2"))
        .count();
    assert_eq!(q2, 8);
    let re = request
        .instances
        .iter()
        .filter(|i| i.name.starts_with("RE_"))
        .count();
    assert_eq!(re, 4);
}

#[test]
fn embedded_design_has_both_cells() {
    eprintln!("design: embedded default design");
    let design = Design::load(None).unwrap();
    let main = design.cell("main_stage").unwrap();
    assert_eq!(main.ports, ["X", "Y", "VB1", "VG1", "VSS"]);
    assert_eq!(design.cell("aux_stage").unwrap().devices.len(), 12);
    assert!(design.cell("nocell").is_err());
}

#[test]
fn garbled_design_fails() {
    eprintln!("design: garbled design file must fail");
    expect_write_refusal("design_garbled.toml", &["is not a valid design file"]);
}

#[test]
fn nokit_design_fails() {
    eprintln!("design: design naming the kit nokit must fail");
    expect_write_refusal("design_nokit.toml", &["kit 'nokit' is not supported"]);
}

#[test]
fn multiplier_fails() {
    eprintln!("design: an m= multiplier must fail");
    expect_write_refusal("design_m_param.toml", &["repeat the instance"]);
}

#[test]
fn upper_case_multiplier_fails() {
    eprintln!("design: an M= multiplier in upper case must fail");
    expect_write_refusal("design_m_upper.toml", &["repeat the instance"]);
}

#[test]
fn open_pin_fails() {
    eprintln!("design: an unconnected pin must fail");
    expect_write_refusal("design_open_pin.toml", &["leaves pin 'b' unconnected"]);
}

#[test]
fn missing_design_fails() {
    eprintln!("design: a missing design file must fail");
    expect_write_refusal("no_such_design.toml", &["cannot read"]);
}

#[test]
fn write_gives_netlist_and_request() {
    eprintln!("design: write on the embedded design with the sizes of the committed design");
    let build = tempfile::tempdir().unwrap();
    let status = binary()
        .args(["write", "--build"])
        .arg(build.path())
        .arg("--sizing")
        .arg(case("block_sizing.json"))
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
    let block = std::fs::read_to_string(build.path().join("hfus_lna/hfus_lna.spice")).unwrap();
    assert!(block.contains(".subckt hfus_lna IN OUT VDD VSS"));
}

#[test]
fn request_carries_the_largest_pin_current() {
    // C2 is 6 mA over four like collectors, so 1.5 mA each, and each RE_n takes all of its E2_n
    eprintln!("design: device currents of the sized embedded aux_stage");
    let design = sized_design();
    let aux = design.cell("aux_stage").unwrap();
    let request = cell_request(aux, &design.kit, "test");
    let current = |name: &str| {
        request
            .devices
            .iter()
            .find(|d| d.name.starts_with(name))
            .unwrap()
            .current_ma
    };
    assert_eq!(current("npn13G2_Nx9"), 1.5);
    assert_eq!(current("rppd"), 1.5);

    // Two instances of one device cell on unequal nets, in both orders
    for (first, second) in [(2.0, 0.5), (0.5, 2.0)] {
        eprintln!("design: instances at {first} mA and {second} mA");
        let text = format!(
            r#"
block = "pair"
kit = "ihp-sg13g2"
[[cell]]
name = "pair"
ports = ["A", "B", "VSS"]
[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = {{ c = "A", b = "VSS", e = "VSS", bn = "VSS" }}
params = {{ Nx = "1" }}
[[cell.device]]
name = "Q2"
model = "npn13G2"
pins = {{ c = "B", b = "VSS", e = "VSS", bn = "VSS" }}
params = {{ Nx = "1" }}
[cell.current_ma]
A = {first}
B = {second}
VSS = 0.1
"#
        );
        let design = Design::parse(&text, Path::new("inline.toml")).unwrap();
        let request = cell_request(&design.cells[0], &design.kit, "test");
        assert_eq!(request.devices.len(), 1);
        assert_eq!(request.devices[0].current_ma, 2.0);

        // Each pin keeps its own largest current; VSS is 0.1 mA over two emitters
        let pins = &request.devices[0].pin_current_ma;
        assert_eq!(pins["c"], 2.0);
        assert_eq!(pins["e"], 0.05);
        assert_eq!(pins["bn"], 0.0);
    }
}

#[test]
fn pin_current_follows_like_pins() {
    let design = Design::load(None).unwrap();
    let cases = [
        // C1 is 1.0 mA with one npn13G2 collector on it; Q1C reaches C1 by its emitter
        ("main_stage", "Q1", "c", 1.0),
        // C1 is 1.0 mA with one npn13G2 emitter on it
        ("main_stage", "Q1C", "e", 1.0),
        // VSS is 1.0 mA with one npn13G2 emitter on it
        ("main_stage", "Q1", "e", 1.0),
        // Y is 1.0 mA with one sg13_hv_nmos drain on it
        ("main_stage", "M1C", "d", 1.0),
        // the hv MOS body carries no DC current
        ("main_stage", "M1C", "b", 0.0),
        // C2 is 6.0 mA over four npn13G2 collectors
        ("aux_stage", "Q2_1", "c", 1.5),
        // C2 is 6.0 mA over four npn13G2 emitters, those of Q2C_1 to Q2C_4
        ("aux_stage", "Q2C_1", "e", 1.5),
        // E2_4 is 1.5 mA with one npn13G2 emitter on it
        ("aux_stage", "Q2_4", "e", 1.5),
        // E2_1 is 1.5 mA with one rppd pin 1 on it
        ("aux_stage", "RE_1", "1", 1.5),
        // VSS is 6.0 mA over four rppd pins 2
        ("aux_stage", "RE_3", "2", 1.5),
        // X is 0.2 mA over four npn13G2 bases
        ("aux_stage", "Q2_1", "b", 0.05),
        // the npn13G2 substrate carries no DC current, although VSS has 6.0 mA
        ("aux_stage", "Q2_1", "bn", 0.0),
    ];
    for (cell_name, instance, pin, expected) in cases {
        let cell = design.cell(cell_name).unwrap();
        let device = cell.devices.iter().find(|d| d.name == instance).unwrap();
        let current = cell.pin_current(device, pin);
        eprintln!(
            "design: {cell_name} {instance}.{pin} carries {current} mA, {expected} mA on paper"
        );
        assert!(
            (current - expected).abs() < 1e-12,
            "{cell_name} {instance}.{pin}: {current} mA, not {expected} mA"
        );
    }
}
