// routing.gds through gds21
use std::collections::BTreeSet;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use super::{Layout, Rect};
use crate::error::{Error, Result};
use crate::kit::{GRID, METAL2};

// gds21 stamps the current time by default; build a fixed one through serde to keep the file reproducible
fn fixed_dates() -> GdsDateTimes {
    serde_json::from_value(serde_json::json!({
        "modified": "1970-01-01T00:00:00",
        "accessed": "1970-01-01T00:00:00",
    }))
    .expect("fixed GDS date")
}

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let convert = |value: i64| {
        i32::try_from(value)
            .map_err(|_| Error::Layout(format!("coordinate {value} nm overflows GDS")))
    };
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

pub fn library(layout: &Layout) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new(layout.cell.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();

    // Add empty device cells for merge.py to fill
    let names: BTreeSet<&str> = layout
        .placements
        .iter()
        .map(|p| p.device_cell.as_str())
        .collect();
    for name in names {
        let mut device = GdsStruct::new(name);
        device.dates = fixed_dates();
        library.structs.push(device);
    }

    // Fill the top cell
    let mut top = GdsStruct::new(layout.cell.clone());
    top.dates = fixed_dates();
    for placement in &layout.placements {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placement.device_cell.clone(),
            xy: point(placement.origin.0, placement.origin.1)?,
            ..Default::default()
        }));
    }
    for shape in &layout.shapes {
        top.elems.push(boundary(shape.layer, &shape.rect)?);
    }
    for pin in &layout.pins {
        top.elems.push(boundary(pin.metal.pin, &pin.rect)?);
        let (x, y) = pin.rect.center();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: pin.metal.text.0,
            texttype: pin.metal.text.1,
            xy: point(x, y)?,
            ..Default::default()
        }));
    }

    // Label each internal net on its first trunk
    //
    // Magic names an unlabelled net after a device terminal (emitter, emitter_ and so on), and
    // the resistor check matches the extracted resistors with the schematic by net name.
    let mut labelled: BTreeSet<&str> = layout.ports.iter().map(String::as_str).collect();
    for shape in &layout.shapes {
        if shape.layer != METAL2.drawing || !labelled.insert(shape.net.as_str()) {
            continue;
        }
        let (x, y) = shape.rect.center();
        let (x, y) = (x - x.rem_euclid(GRID), y - y.rem_euclid(GRID));
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: shape.net.clone(),
            layer: METAL2.text.0,
            texttype: METAL2.text.1,
            xy: point(x, y)?,
            ..Default::default()
        }));
    }
    library.structs.push(top);
    Ok(library)
}

pub fn write(layout: &Layout, path: &Path) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|source| Error::Write {
            path: parent.to_path_buf(),
            source,
        })?;
    }
    library(layout)?
        .save(path)
        .map_err(|e| Error::Layout(format!("cannot write {}: {e}", path.display())))
}
