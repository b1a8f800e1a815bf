// Sizing file
mod common;

use std::path::Path;
use std::process::{Command, Output};

use limen_sizer::circuit::device_cell_name;
use limen_sizer::design::Design;
use limen_sizer::sizing::sizes::{sized_design, Sizes};

use common::{case, entry};

fn embedded() -> Design {
    Design::load(None).unwrap()
}

fn params_of(design: &Design, cell: &str, device: &str) -> Vec<(String, String)> {
    let cell = design.cell(cell).unwrap();
    let device = cell.devices.iter().find(|d| d.name == device).unwrap();
    device
        .params
        .iter()
        .map(|(key, value)| (key.clone(), value.clone()))
        .collect()
}

// Apply a case to the embedded design and expect an error that names every word
fn expect_refusal(path: &Path, words: &[&str]) {
    let mut design = embedded();
    let before = format!("{design:?}");
    let error = Sizes::load(path)
        .and_then(|sizes| sizes.apply(&mut design))
        .unwrap_err()
        .to_string();
    eprintln!("sizes: {}: {error}", path.display());
    for word in words {
        assert!(error.contains(word), "'{error}' lacks '{word}'");
    }
    assert_eq!(format!("{design:?}"), before, "the design changed");
}

// Write the first-pass case with one change into a folder of its own
fn changed_case(
    folder: &Path,
    name: &str,
    change: impl FnOnce(&mut serde_json::Value),
) -> std::path::PathBuf {
    let text = std::fs::read_to_string(case("sizing_first_pass.json")).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    change(&mut json);
    let path = folder.join(name);
    std::fs::write(&path, json.to_string()).unwrap();
    path
}

fn limen(args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(args)
        .output()
        .unwrap();
    eprintln!(
        "sizes: limen-sizer {args:?} exit {:?}\n{}{}",
        output.status.code(),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

fn text(path: &Path) -> String {
    path.display().to_string()
}

#[test]
fn first_pass_sizes_every_device() {
    eprintln!("sizes: first-pass sizes on the embedded design");
    let mut design = embedded();
    let unsized_devices = design.unsized_devices();
    eprintln!("sizes: unsized before: {}", unsized_devices.join(", "));
    assert_eq!(unsized_devices.len(), 5);
    assert!(unsized_devices.contains(&"main_stage/M1C (w, l, ng)".to_string()));
    assert!(unsized_devices.contains(&"aux_stage/RE_4 (w, l, b)".to_string()));

    Sizes::load(&case("sizing_first_pass.json"))
        .unwrap()
        .apply(&mut design)
        .unwrap();
    assert!(design.unsized_devices().is_empty());
    let pair = |key: &str, value: &str| (key.to_string(), value.to_string());
    assert_eq!(
        params_of(&design, "main_stage", "M1C"),
        [pair("l", "0.45u"), pair("ng", "2"), pair("w", "20u")]
    );
    for number in 1..=4 {
        assert_eq!(
            params_of(&design, "aux_stage", &format!("RE_{number}")),
            [pair("b", "0"), pair("l", "2u"), pair("w", "14u")]
        );
    }
    assert_eq!(
        params_of(&design, "main_stage", "Q1"),
        [pair("Nx", "4"), pair("le", "0.9u"), pair("we", "0.07u")]
    );

    // The device cells are the ones of the committed layout cases
    let aux = design.cell("aux_stage").unwrap();
    let names: Vec<String> = aux.devices.iter().map(device_cell_name).collect();
    assert!(names.contains(&"rppd_b0_l2u_w14u".to_string()));
    let main = design.cell("main_stage").unwrap();
    let m1c = main.devices.iter().find(|d| d.name == "M1C").unwrap();
    assert_eq!(device_cell_name(m1c), "sg13_hv_nmos_l0p45u_ng2_w20u");
}

#[test]
fn choices_may_be_spelled_otherwise() {
    // 9.0 equals the design's 9 and 900n its 0.9u, but 9.001 differs
    let folder = tempfile::tempdir().unwrap();
    let same = changed_case(folder.path(), "same.json", |json| {
        let q2 = entry(json, "Q2_2");
        q2["params"]["Nx"] = "9.0".into();
        q2["params"]["le"] = "900n".into();
    });
    eprintln!("sizes: Nx = 9.0 and le = 900n for Q2_2");
    let mut design = embedded();
    Sizes::load(&same).unwrap().apply(&mut design).unwrap();
    assert_eq!(
        design.cell("aux_stage").unwrap().devices[1].params["Nx"],
        "9"
    );

    let past = changed_case(folder.path(), "past.json", |json| {
        entry(json, "Q2_2")["params"]["Nx"] = "9.001".into();
    });
    expect_refusal(&past, &["Q2_2", "Nx = 9.001", "design chose Nx = 9"]);
}

#[test]
fn missing_device_fails() {
    expect_refusal(
        &case("sizing_missing_device.json"),
        &[
            "sizing_missing_device.json",
            "no entry",
            "'RE_3'",
            "aux_stage",
        ],
    );
}

#[test]
fn wrong_model_fails() {
    expect_refusal(
        &case("sizing_wrong_model.json"),
        &["'RE_2'", "gives model rsil", "is model rppd"],
    );
}

#[test]
fn changed_nx_fails() {
    expect_refusal(
        &case("sizing_changed_nx.json"),
        &["'Q2_3'", "Nx = 4", "design chose Nx = 9"],
    );
}

#[test]
fn parameter_outside_the_model_fails() {
    expect_refusal(
        &case("sizing_extra_param.json"),
        &["'M1C'", "'nf'", "sg13_hv_nmos", "does not take", "w, l, ng"],
    );
}

#[test]
fn garbled_file_fails() {
    expect_refusal(
        &case("sizing_garbled.json"),
        &["sizing_garbled.json", "is not a valid sizing file", "EOF"],
    );
}

#[test]
fn missing_file_fails() {
    expect_refusal(
        &case("no_such_sizing.json"),
        &[
            "no_such_sizing.json",
            "is missing",
            "run limen-sizer size first",
        ],
    );
}

#[test]
fn bad_entries_fail() {
    let folder = tempfile::tempdir().unwrap();
    let cases: Vec<(&str, Box<dyn FnOnce(&mut serde_json::Value)>, Vec<&str>)> = vec![
        (
            "value.json",
            Box::new(|json| entry(json, "RE_1")["params"]["w"] = "14um".into()),
            vec!["'RE_1'", "w = '14um'", "no SPICE number"],
        ),
        (
            "twice.json",
            Box::new(|json| {
                let copy = entry(json, "Q1").clone();
                json["devices"].as_array_mut().unwrap().push(copy);
            }),
            vec!["'Q1' is listed twice"],
        ),
        (
            "cell.json",
            Box::new(|json| entry(json, "Q1C")["cell"] = "aux_stage".into()),
            vec!["'Q1C'", "for cell 'aux_stage'", "in cell 'main_stage'"],
        ),
        (
            "unset.json",
            Box::new(|json| {
                let params = entry(json, "RE_4")["params"].as_object_mut().unwrap();
                params.remove("b");
            }),
            vec!["'RE_4'", "sets b"],
        ),
        (
            "multiplier.json",
            Box::new(|json| entry(json, "Q2C_1")["params"]["m"] = "2".into()),
            vec!["'Q2C_1'", "'m'", "does not take"],
        ),
        (
            "no_devices.json",
            Box::new(|json| {
                json.as_object_mut().unwrap().remove("devices");
            }),
            vec!["is not a valid sizing file", "devices"],
        ),
        (
            "number.json",
            Box::new(|json| entry(json, "M1C")["params"]["ng"] = 2.into()),
            vec!["is not a valid sizing file", "string"],
        ),
    ];
    for (name, change, words) in cases {
        let path = changed_case(folder.path(), name, change);
        expect_refusal(&path, &words);
    }
}

#[test]
fn unknown_keys_and_devices_are_ignored() {
    // The sizer sizes the whole block, so entries of devices that no cell holds yet are left alone
    let folder = tempfile::tempdir().unwrap();
    let path = changed_case(folder.path(), "more.json", |json| {
        json["points"] = serde_json::json!(["typical_27C"]);
        json["devices"]
            .as_array_mut()
            .unwrap()
            .push(serde_json::json!({
                "name": "P1", "cell": "hfus_lna", "model": "sg13_hv_pmos",
                "params": {"w": "40u", "l": "1u", "ng": "4"}, "law": "mirror output"
            }));
    });
    eprintln!("sizes: extra keys and an entry for P1");
    let mut design = embedded();
    Sizes::load(&path).unwrap().apply(&mut design).unwrap();
    assert!(design.unsized_devices().is_empty());
}

#[test]
fn commands_need_sizes() {
    let folder = tempfile::tempdir().unwrap();
    let build = text(folder.path());
    let default = folder.path().join("hfus_lna/sizing.json");

    eprintln!("sizes: write without a sizing file");
    let output = limen(&["write", "--build", &build]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert_eq!(stderr.trim().lines().count(), 1);
    assert!(stderr.contains(&text(&default)));
    assert!(stderr.contains("does not exist"));
    assert!(stderr.contains("run limen-sizer size first"));
    assert!(stderr.contains("main_stage/M1C (w, l, ng)"));
    assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 0);

    eprintln!("sizes: layout and wiring without a sizing file");
    for args in [
        vec!["layout", "--cell", "aux_stage", "--build", &build],
        vec![
            "wiring",
            "--cell",
            "aux_stage",
            "--net",
            "E2_1",
            "--to",
            "RE_1.1",
            "--build",
            &build,
        ],
    ] {
        let output = limen(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success());
        assert!(stderr.contains(&text(&default)));
        assert!(stderr.contains("run limen-sizer size first"));
    }

    eprintln!("sizes: a sizing file named on the command line must exist");
    let named = text(&folder.path().join("named.json"));
    let small = text(&case("small_circuit.toml"));
    let output = limen(&[
        "write", "--build", &build, "--design", &small, "--sizing", &named,
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("named.json is missing"));
    assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 0);

    eprintln!("sizes: write and layout read BUILD/hfus_lna/sizing.json");
    std::fs::create_dir_all(default.parent().unwrap()).unwrap();
    std::fs::copy(case("block_sizing.json"), &default).unwrap();
    let output = limen(&["write", "--build", &build]);
    assert!(output.status.success());
    let netlist = std::fs::read_to_string(folder.path().join("aux_stage/aux_stage.spice")).unwrap();
    assert!(netlist.contains("XRE_3 E2_3 VSS VSS rppd b=0 l=2u w=12.66u"));
    assert!(netlist.contains(&format!("with sizes from {}", text(&default))));
    let netlist =
        std::fs::read_to_string(folder.path().join("main_stage/main_stage.spice")).unwrap();
    assert!(netlist.contains("XM1C Y VG1 N1 VSS sg13_hv_nmos l=0.45u ng=2 w=208.12u"));
    let netlist = std::fs::read_to_string(folder.path().join("hfus_lna/hfus_lna.spice")).unwrap();
    assert!(netlist.contains("XRE_3 E2_3 VSS VSS rppd b=0 l=2u w=12.66u"));

    // Route with the first-pass sizes, for which the copied device cells were drawn
    std::fs::copy(case("sizing_first_pass.json"), &default).unwrap();
    std::fs::copy(
        case("layout_aux_stage.json"),
        folder.path().join("aux_stage/devices.json"),
    )
    .unwrap();
    let output = limen(&["layout", "--cell", "aux_stage", "--build", &build]);
    assert!(output.status.success());
    assert!(folder.path().join("aux_stage/routing.gds").is_file());
}

#[test]
fn sized_design_takes_a_design_that_sizes_itself() {
    // small_circuit.toml sets every parameter, so no sizing file is needed
    let folder = tempfile::tempdir().unwrap();
    eprintln!("sizes: small circuit without a sizing file");
    let design = sized_design(Some(&case("small_circuit.toml")), None, folder.path()).unwrap();
    assert!(design.unsized_devices().is_empty());
    let small = text(&case("small_circuit.toml"));
    let output = limen(&["write", "--build", &text(folder.path()), "--design", &small]);
    assert!(output.status.success());
    let netlist = std::fs::read_to_string(folder.path().join("pair/pair.spice")).unwrap();
    assert!(netlist.contains("XR1 E1 VSS VSS rppd b=0 l=1u w=2u"));
}
