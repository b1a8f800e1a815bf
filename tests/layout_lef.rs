// LEF read back through lef21
mod common;

use lef21::{LefLibrary, LefMacroClass};
use limen_sizer::layout;

use common::{case, route_case, sized_design};

#[test]
fn lef_reads_back() {
    eprintln!("layout: LEF of aux_stage through lef21");
    let design = sized_design();
    let cell = design.cell("aux_stage").unwrap();
    let build = tempfile::tempdir().unwrap();
    let folder = build.path().join("aux_stage");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(case("layout_aux_stage.json"), folder.join("devices.json")).unwrap();
    layout::run(cell, &case("layout_floorplan.toml"), build.path()).unwrap();
    assert!(folder.join("routing.gds").is_file());

    // Read back
    let library = LefLibrary::open(folder.join("aux_stage.lef")).unwrap();
    assert_eq!(library.macros.len(), 1);
    let block = &library.macros[0];
    assert_eq!(block.name, "aux_stage");
    assert!(matches!(block.class, Some(LefMacroClass::Block { .. })));
    // Compare the size with the routed box, so a swapped or scaled size fails
    let (width, height) = block.size.unwrap();
    let routed = route_case("aux_stage").bbox;
    eprintln!("layout: aux_stage LEF size {width} x {height} um");
    assert_eq!(
        width.to_string(),
        format!("{}", routed.width() as f64 / 1000.0)
    );
    assert_eq!(
        height.to_string(),
        format!("{}", routed.height() as f64 / 1000.0)
    );
    assert_ne!(routed.width(), routed.height());

    // Check pins
    let pins: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(
        pins,
        cell.ports.iter().map(String::as_str).collect::<Vec<_>>()
    );
    for pin in &block.pins {
        assert!(
            !pin.ports.is_empty() && !pin.ports[0].layers.is_empty(),
            "pin {} has no shape",
            pin.name
        );
    }
    assert!(!block.obs.is_empty());
}
