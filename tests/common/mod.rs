// Shared test inputs
use std::path::PathBuf;

use limen_sizer::design::{Cell, Design};
use limen_sizer::kit::GdsLayer;
use limen_sizer::layout::floorplan::CellPlan;
use limen_sizer::layout::{devices, floorplan, route, Layout, Rect, Shape};
use limen_sizer::sizing::sizes::Sizes;

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

// One device's entry of a sizing file
#[allow(dead_code)]
pub fn entry<'a>(json: &'a mut serde_json::Value, name: &str) -> &'a mut serde_json::Value {
    json["devices"]
        .as_array_mut()
        .unwrap()
        .iter_mut()
        .find(|device| device["name"] == name)
        .unwrap_or_else(|| panic!("no device {name} in the sizing case"))
}

// Embedded design with the first-pass sizes of tests/cases/sizing_first_pass.json
#[allow(dead_code)]
pub fn sized_design() -> Design {
    let mut design = Design::load(None).unwrap();
    Sizes::load(&case("sizing_first_pass.json"))
        .unwrap()
        .apply(&mut design)
        .unwrap();
    design
}

// Route one embedded cell on the test floorplan and its copied devices.json
#[allow(dead_code)]
pub fn route_case(cell_name: &str) -> Layout {
    let design = sized_design();
    let cell = design.cell(cell_name).unwrap();
    let plan = floorplan::load(&case("layout_floorplan.toml"), cell).unwrap();
    let cells = devices::load(&case(&format!("layout_{cell_name}.json")), cell).unwrap();
    route::build(cell, &plan, &cells).unwrap()
}

// A device terminal and its access shapes where its cell is placed
#[allow(dead_code)]
pub struct PlacedTerminal {
    pub instance: String,
    pub pin: String,
    pub net: String,
    pub model: String,
    pub access: Vec<Rect>,
}

#[allow(dead_code)]
pub struct Routed {
    pub cell: Cell,
    pub plan: CellPlan,
    pub layout: Layout,
    pub terminals: Vec<PlacedTerminal>,
}

#[allow(dead_code)]
impl Routed {
    pub fn name(&self) -> &str {
        &self.cell.name
    }

    pub fn terminal(&self, instance: &str, pin: &str) -> &PlacedTerminal {
        self.terminals
            .iter()
            .find(|t| t.instance == instance && t.pin == pin)
            .unwrap_or_else(|| panic!("{}: no terminal {instance}.{pin}", self.name()))
    }

    // Nets that reach one terminal and no port stay unrouted
    pub fn is_routed(&self, net: &str) -> bool {
        let reach = self.terminals.iter().filter(|t| t.net == net).count();
        reach > 1 || self.cell.ports.iter().any(|port| port == net)
    }

    pub fn shapes_on(&self, layer: GdsLayer) -> Vec<&Shape> {
        self.layout
            .shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .collect()
    }
}

// Route one embedded cell on designs/hfus_lna.floorplan.toml and its copied devices.json
#[allow(dead_code)]
pub fn route_real(cell_name: &str) -> Routed {
    eprintln!("routing: {cell_name} on the design's floorplan");
    let design = sized_design();
    let cell = design.cell(cell_name).unwrap().clone();
    let floorplan =
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/hfus_lna.floorplan.toml");
    let plan = floorplan::load(&floorplan, &cell).unwrap();
    let cells = devices::load(&case(&format!("layout_{cell_name}.json")), &cell).unwrap();
    let layout = route::build(&cell, &plan, &cells).unwrap();

    // Move each access shape to its placement
    let mut terminals = Vec::new();
    for placement in &layout.placements {
        let device = cell
            .devices
            .iter()
            .find(|d| d.name == placement.instance)
            .unwrap();
        let drawn = &cells[&placement.device_cell];
        let (dx, dy) = placement.origin;
        for pin in device.pin_order() {
            terminals.push(PlacedTerminal {
                instance: device.name.clone(),
                pin: pin.to_string(),
                net: device.pins[*pin].clone(),
                model: device.model.clone(),
                access: drawn
                    .access(pin)
                    .iter()
                    .map(|rect| rect.translate(dx, dy))
                    .collect(),
            });
        }
    }
    Routed {
        cell,
        plan,
        layout,
        terminals,
    }
}

// Run write on a design case and expect a one-line refusal that names every word and writes nothing
#[allow(dead_code)]
pub fn expect_write_refusal(case_name: &str, words: &[&str]) {
    let build = tempfile::tempdir().unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(["write", "--design"])
        .arg(case(case_name))
        .arg("--build")
        .arg(build.path())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("refusal: {case_name}: {}", stderr.trim());
    assert!(!output.status.success(), "{case_name} was accepted");
    assert_eq!(stderr.trim().lines().count(), 1, "{case_name}: '{stderr}'");
    for word in words {
        assert!(
            stderr.contains(word),
            "{case_name}: '{stderr}' lacks '{word}'"
        );
    }
    assert_eq!(
        std::fs::read_dir(build.path()).unwrap().count(),
        0,
        "{case_name} wrote files"
    );
}
