// Shared test inputs
use std::path::PathBuf;

use limen_sizer::design::Design;
use limen_sizer::layout::{devices, floorplan, route, Layout};

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

// Route one embedded cell on the test floorplan and its copied devices.json
#[allow(dead_code)]
pub fn route_case(cell_name: &str) -> Layout {
    let design = Design::load(None).unwrap();
    let cell = design.cell(cell_name).unwrap();
    let plan = floorplan::load(&case("layout_floorplan.toml"), cell).unwrap();
    let cells = devices::load(&case(&format!("layout_{cell_name}.json")), cell).unwrap();
    route::build(cell, &plan, &cells).unwrap()
}
