// GDS round trip of a placement
mod common;

use gds21::{GdsElement, GdsLibrary, GdsTextElem};
use limen_sizer::kit::METAL2;
use limen_sizer::layout::{gds, Rect};

use common::{route_case, sized_design};

#[test]
fn placement_round_trip() {
    eprintln!("layout: round trip of main_stage placement");
    let design = sized_design();
    let cell = design.cell("main_stage").unwrap();
    let layout = route_case("main_stage");
    assert_eq!(layout.placements.len(), 3);
    assert_eq!((layout.bbox.x0, layout.bbox.y0), (0, 0));

    // Write and read back
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("routing.gds");
    gds::write(&layout, &path).unwrap();
    let library = GdsLibrary::load(&path).unwrap();
    let top = library
        .structs
        .iter()
        .find(|s| s.name == "main_stage")
        .unwrap();

    // Check references
    eprintln!("layout: checking {} references", layout.placements.len());
    for placement in &layout.placements {
        let found = top.elems.iter().any(|element| match element {
            GdsElement::GdsStructRef(reference) => {
                reference.name == placement.device_cell
                    && reference.xy.x as i64 == placement.origin.0
                    && reference.xy.y as i64 == placement.origin.1
            }
            _ => false,
        });
        assert!(
            found,
            "no reference for {} at {:?}",
            placement.instance, placement.origin
        );
        let device = library
            .structs
            .iter()
            .find(|s| s.name == placement.device_cell)
            .unwrap();
        assert!(device.elems.is_empty());
    }

    // Check labels
    eprintln!("layout: checking {} labels", layout.pins.len());
    assert_eq!(layout.pins.len(), cell.ports.len());
    for pin in &layout.pins {
        let (x, y) = pin.rect.center();
        let found = top.elems.iter().any(|element| match element {
            GdsElement::GdsTextElem(text) => {
                text.string == pin.net
                    && (text.layer, text.texttype) == pin.metal.text
                    && (text.xy.x as i64, text.xy.y as i64) == (x, y)
            }
            _ => false,
        });
        assert!(found, "no label {} at ({x}, {y})", pin.net);
    }

    // Check internal net labels, one on the first trunk of each routed net that is no port
    for net in ["C1", "N1"] {
        let trunk = layout
            .shapes
            .iter()
            .find(|shape| shape.net == net && shape.layer == METAL2.drawing)
            .unwrap_or_else(|| panic!("no trunk of {net}"));
        let texts: Vec<&GdsTextElem> = top
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsTextElem(text) if text.string == net => Some(text),
                _ => None,
            })
            .collect();
        eprintln!("layout: {} label of internal net {net}", texts.len());
        assert_eq!(texts.len(), 1, "labels of {net}");
        let text = texts[0];
        let at = Rect::new(
            text.xy.x as i64,
            text.xy.y as i64,
            text.xy.x as i64,
            text.xy.y as i64,
        );
        assert_eq!((text.layer, text.texttype), METAL2.text);
        assert!(trunk.rect.contains(&at), "{net} label off its trunk");
    }
    let texts = top
        .elems
        .iter()
        .filter(|element| matches!(element, GdsElement::GdsTextElem(_)))
        .count();
    assert_eq!(texts, cell.ports.len() + 2);

    // Check the file is reproducible
    eprintln!("layout: writing main_stage twice");
    let again = folder.path().join("again.gds");
    gds::write(&layout, &again).unwrap();
    assert_eq!(
        std::fs::read(&path).unwrap(),
        std::fs::read(&again).unwrap()
    );
}
