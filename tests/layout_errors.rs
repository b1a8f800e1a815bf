// Layout input errors
mod common;

use std::path::Path;
use std::process::Command;

use limen_sizer::error::Error;
use limen_sizer::layout;

use common::{case, sized_design};

fn build_with(devices: &str) -> tempfile::TempDir {
    let build = tempfile::tempdir().unwrap();
    let folder = build.path().join("main_stage");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("devices.json"), devices).unwrap();
    build
}

fn run_main(build: &Path, floorplan: &Path) -> Result<(), Error> {
    let design = sized_design();
    layout::run(design.cell("main_stage").unwrap(), floorplan, build)
}

#[test]
fn missing_devices_fails() {
    eprintln!("layout: missing devices.json");
    let build = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(["layout", "--cell", "main_stage", "--floorplan"])
        .arg(case("layout_floorplan.toml"))
        .arg("--sizing")
        .arg(case("sizing_first_pass.json"))
        .arg("--build")
        .arg(build.path())
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    eprintln!("layout: {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("devices.json") && message.contains("missing"));
    assert!(!build.path().join("main_stage/routing.gds").exists());
}

#[test]
fn garbled_floorplan_fails() {
    eprintln!("layout: garbled floorplan");
    let build = build_with(&std::fs::read_to_string(case("layout_main_stage.json")).unwrap());
    let floorplan = build.path().join("floorplan.toml");
    std::fs::write(&floorplan, "[main_stage\nrows = [[\"Q1\"").unwrap();
    let error = run_main(build.path(), &floorplan).unwrap_err();
    eprintln!("layout: {error}");
    assert!(matches!(error, Error::Floorplan { .. }));
}

#[test]
fn floorplan_and_design_must_agree() {
    eprintln!("layout: floorplan instances against the design");
    let build = build_with(&std::fs::read_to_string(case("layout_main_stage.json")).unwrap());
    let floorplan = build.path().join("floorplan.toml");
    for (rows, expected) in [
        ("[[\"Q1\", \"Q1C\", \"M1C\", \"Q9\"]]", "Q9"),
        ("[[\"Q1\", \"Q1C\"]]", "leaves out M1C"),
    ] {
        std::fs::write(&floorplan, format!("[main_stage]\nrows = {rows}\n")).unwrap();
        let error = run_main(build.path(), &floorplan).unwrap_err();
        eprintln!("layout: {error}");
        assert!(error.to_string().contains(expected));
    }
}

#[test]
fn devices_must_cover_the_design() {
    eprintln!("layout: device cell and terminal access missing");
    let text = std::fs::read_to_string(case("layout_main_stage.json")).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();

    // Drop a terminal's access
    let mut no_access = json.clone();
    no_access["devices"][0]["terminals"]["b"] = serde_json::json!([]);
    let build = build_with(&no_access.to_string());
    let error = run_main(build.path(), &case("layout_floorplan.toml")).unwrap_err();
    eprintln!("layout: {error}");
    assert!(error.to_string().contains("terminal 'b'"));

    // Drop a device cell
    json["devices"].as_array_mut().unwrap().remove(2);
    let build = build_with(&json.to_string());
    let error = run_main(build.path(), &case("layout_floorplan.toml")).unwrap_err();
    eprintln!("layout: {error}");
    assert!(error.to_string().contains("sg13_hv_nmos") && error.to_string().contains("missing"));

    // Garble the file
    let build = build_with("{\"cell\": \"main_stage\", \"devices\": [");
    let error = run_main(build.path(), &case("layout_floorplan.toml")).unwrap_err();
    eprintln!("layout: {error}");
    assert!(matches!(error, Error::Devices { .. }));
}
