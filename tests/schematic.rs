// Whole-block schematic
mod common;
mod spice_runs;

use std::path::Path;

use limen_sizer::benches::deck;
use limen_sizer::circuit::Subcircuit;
use limen_sizer::design::Design;
use limen_sizer::schematic::Block;
use limen_sizer::sizing::sizes::Sizes;

use common::{case, entry};

// Embedded design and the sized device list of the committed design
fn sized() -> (Design, Sizes) {
    let mut design = Design::load(None).unwrap();
    let sizes = Sizes::load(&case("block_sizing.json")).unwrap();
    sizes.apply(&mut design).unwrap();
    (design, sizes)
}

fn block() -> Block {
    let (design, sizes) = sized();
    Block::from_sizes(&design, &sizes).unwrap()
}

// Write the block case with one change and expect a refusal that names every word
fn expect_refusal(name: &str, words: &[&str], change: impl FnOnce(&mut serde_json::Value)) {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(case("block_sizing.json")).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    change(&mut json);
    let path = folder.path().join(name);
    std::fs::write(&path, json.to_string()).unwrap();
    let (design, _) = sized();
    let error = Sizes::load(&path)
        .and_then(|sizes| Block::from_sizes(&design, &sizes))
        .unwrap_err()
        .to_string();
    eprintln!("schematic: {name}: {error}");
    for word in words {
        assert!(error.contains(word), "'{error}' lacks '{word}'");
    }
}

#[test]
fn every_sized_device_is_written_once() {
    let (_, sizes) = sized();
    let block = block();
    let netlist = block.to_spice("tests/cases/block_sizing.json");
    eprintln!("schematic: {} groups, {} devices", block.groups.len(), sizes.devices.len());
    for device in &sizes.devices {
        let line = format!("\nX{} ", device.name);
        assert_eq!(netlist.matches(&line).count(), 1, "{} is not written once", device.name);
    }
    let instances: usize = block.groups.iter().map(|g| g.subcircuit.instances.len()).sum();
    assert_eq!(instances, sizes.devices.len());
    assert!(netlist.contains("\n.subckt hfus_lna IN OUT VDD VSS\n"));
    assert!(!netlist.to_ascii_lowercase().contains(" m="));
}

#[test]
fn drawn_cells_keep_their_own_netlists() {
    let (design, _) = sized();
    let netlist = block().to_spice("source");
    for cell in &design.cells {
        let own = Subcircuit::from_cell(cell).to_spice("source");
        let body: String = own
            .lines()
            .filter(|line| !line.starts_with('*'))
            .map(|line| format!("{line}\n"))
            .collect();
        eprintln!("schematic: {} as in its own netlist", cell.name);
        assert!(netlist.contains(&body), "{} differs from its own netlist", cell.name);
    }

    // Q2C's collector is ZC under M2C, and M1C's gate is the filtered line
    assert!(netlist.contains("\nXmain_stage IN Y VB1 GG1 VSS main_stage\n"));
    assert!(netlist.contains("\nXaux_stage IN ZC VB2 VSS aux_stage\n"));
    assert!(netlist.contains("\nXaux_cascode OUT GG2 ZC VSS aux_cascode\n"));
}

#[test]
fn npn_nodes_name_every_npn13g2() {
    let (_, sizes) = sized();
    let nodes = block().npn_nodes();
    let count = sizes.devices.iter().filter(|d| d.model == "npn13G2").count();
    eprintln!("schematic: {} npn13G2 nodes", nodes.len());
    assert_eq!(nodes.len(), count);
    let of = |name: &str| nodes.iter().find(|n| n.device == name).unwrap();
    assert_eq!((of("Q1").collector.as_str(), of("Q1").emitter.as_str()), ("xdut.xmain_stage.c1", "0"));
    assert_eq!(of("Q1C").emitter, "xdut.xmain_stage.c1");
    assert_eq!(of("Q2C_3").collector, "xdut.zc");
    assert_eq!(of("Q2_2").emitter, "xdut.xaux_stage.e2_2");
    assert_eq!((of("D2").collector.as_str(), of("D2").emitter.as_str()), ("xdut.xfeedback.b", "xdut.s"));
    assert_eq!(of("QA").collector, "xdut.xcore.ca");
    assert_eq!(of("QS_VG1_3").emitter, "0");
    assert_eq!(of("QS_VG1_2").emitter, "xdut.xstacks.vg1_d3");
}

// The written op bench runs on the written block, which settles with its core running, and
// every probe node exists in ngspice
#[test]
fn op_bench_runs_on_the_whole_block_with_the_core_on() {
    let block = block();
    let (folder, pdk_root) = spice_runs::ngspice_folder();
    std::fs::write(
        folder.path().join("hfus_lna.spice"),
        block.to_spice("tests/cases/block_sizing.json"),
    )
    .unwrap();
    let mut includes = String::new();
    for (lib, section) in [
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerMOSlv.lib", "mos_tt"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
        ("cornerHBT.lib", "hbt_typ"),
    ] {
        includes.push_str(&format!(".lib {lib} {section}\n"));
    }
    includes.push_str(".include hfus_lna.spice\n");
    let op = deck("op", &block.dut(), "tests/cases/block_sizing.json").unwrap();
    let text = spice_runs::with_header(&op, &spice_runs::typical(), 27, &includes);
    let run = spice_runs::start_ngspice(folder.path(), &pdk_root, &text, "schematic: op bench");
    assert_eq!(run.status, "0", "{}\n{}", run.stdout, run.stderr);
    let value = |name: &str| -> f64 {
        let line = run
            .stdout
            .lines()
            .find(|line| line.trim_start().starts_with(&format!("{name} =")))
            .unwrap_or_else(|| panic!("no {name} in\n{}", run.stdout));
        line.rsplit('=').next().unwrap().trim().parse().unwrap()
    };
    let idd = value("idd_ma");
    let vce_max = value("vce_max_v");
    let probes = run.stdout.lines().filter(|line| line.starts_with("vce ")).count();
    eprintln!("schematic: IDD {idd:.3} mA, largest VCE {vce_max:.3} V over {probes} npn13G2");

    // A core that stayed off leaves every mirror and stack without current
    assert!((5.0..10.0).contains(&idd), "IDD {idd} mA");
    assert!((0.5..1.5).contains(&vce_max), "largest VCE {vce_max} V");
    assert_eq!(probes, block.npn_nodes().len());
}

#[test]
fn a_device_without_block_nets_fails() {
    expect_refusal("no_pins.json", &["'RF2'", "no block nets", "size"], |json| {
        entry(json, "RF2")["pins"] = serde_json::json!({});
    });
}

#[test]
fn a_pin_outside_the_model_fails() {
    expect_refusal("bad_pin.json", &["'D1'", "'x'", "npn13G2"], |json| {
        entry(json, "D1")["pins"]["x"] = serde_json::json!("A");
    });
}

#[test]
fn an_open_pin_fails() {
    expect_refusal("open_pin.json", &["'M4'", "'g'", "unconnected"], |json| {
        entry(json, "M4")["pins"].as_object_mut().unwrap().remove("g");
    });
}

#[test]
fn a_cell_net_on_two_block_nets_fails() {
    // C1 is Q1's collector and, after this change, no longer Q1C's emitter
    expect_refusal("two_nets.json", &["'C1'", "main_stage", "C1", "N1"], |json| {
        entry(json, "Q1C")["pins"]["e"] = serde_json::json!("N1");
    });
}

#[test]
fn a_shared_net_inside_a_cell_fails() {
    expect_refusal("shared_inside.json", &["'C2'", "aux_stage", "no port"], |json| {
        for k in 1..=4 {
            entry(json, &format!("Q2_{k}"))["pins"]["c"] = serde_json::json!("S");
            entry(json, &format!("Q2C_{k}"))["pins"]["e"] = serde_json::json!("S");
        }
    });
}

#[test]
fn a_device_of_a_drawn_cell_moved_to_another_group_fails() {
    expect_refusal("moved.json", &["'RE_2'", "aux_stage"], |json| {
        entry(json, "RE_2")["cell"] = serde_json::json!("feedback");
    });
}

#[test]
fn a_block_without_its_output_fails() {
    expect_refusal("no_out.json", &["port net Z"], |json| {
        for name in ["M2C", "R4", "PZ"] {
            entry(json, name)["pins"]
                .as_object_mut()
                .unwrap()
                .iter_mut()
                .filter(|(_, net)| net.as_str() == Some("Z"))
                .for_each(|(_, net)| *net = serde_json::json!("ZQ"));
        }
    });
}

#[test]
fn write_refuses_a_sizing_file_without_block_nets_and_writes_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = folder.path().join("hfus_lna/sizing.json");
    std::fs::create_dir_all(sizing.parent().unwrap()).unwrap();
    std::fs::copy(case("sizing_first_pass.json"), &sizing).unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(["write", "--build"])
        .arg(folder.path())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("schematic: write on the first-pass sizes: {}", stderr.trim());
    assert!(!output.status.success());
    assert!(stderr.contains("no block nets"));
    let written: Vec<_> = std::fs::read_dir(folder.path()).unwrap().collect();
    assert_eq!(written.len(), 1, "write left files beside the sizing file");
    assert!(Path::new(&folder.path().join("hfus_lna")).read_dir().unwrap().count() == 1);
}
