// LEF abstract through lef21
use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use super::{Layout, Rect};
use crate::error::{Error, Result};
use crate::kit::{METAL1, METAL2, METAL3};

const GROUND_PORTS: &[&str] = &["VSS"];
const POWER_PORTS: &[&str] = &["VDD"];

fn micron(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(rect.x0), micron(rect.y0)),
        LefPoint::new(micron(rect.x1), micron(rect.y1)),
    ))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

// Route shapes of some nets, by metal
fn routing(layout: &Layout, keep: impl Fn(&str) -> bool) -> Vec<(&'static str, Vec<Rect>)> {
    let mut layers = Vec::new();
    for metal in [METAL2, METAL3] {
        let rects: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == metal.drawing && keep(&s.net))
            .map(|s| s.rect)
            .collect();
        if !rects.is_empty() {
            layers.push((metal.name, rects));
        }
    }
    layers
}

pub fn library(layout: &Layout) -> Result<LefLibrary> {
    let mut cell = LefMacro::new(layout.cell.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign {
        cell_name: layout.cell.clone(),
        pt: Some(LefPoint::new(micron(0), micron(0))),
        orient: Default::default(),
    });
    cell.origin = Some(LefPoint::new(micron(0), micron(0)));
    cell.size = Some((micron(layout.bbox.width()), micron(layout.bbox.height())));

    // One pin per port, on its own routing
    for port in &layout.ports {
        let layers: Vec<LefLayerGeometries> = routing(layout, |net| net == port)
            .iter()
            .map(|(name, rects)| layer(name, rects))
            .collect();
        if layers.is_empty() {
            return Err(Error::Layout(format!(
                "port '{port}' of '{}' has no routing to put in the LEF",
                layout.cell
            )));
        }
        let use_ = if GROUND_PORTS.contains(&port.as_str()) {
            LefPinUse::Ground
        } else if POWER_PORTS.contains(&port.as_str()) {
            LefPinUse::Power
        } else {
            LefPinUse::Signal
        };
        cell.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        });
    }

    // Block device cells on the metals they draw, and inner routing
    let devices: Vec<Rect> = layout.placements.iter().map(|p| p.bbox).collect();
    let mut obs = vec![layer(METAL1.name, &devices)];
    let inner = routing(layout, |net| !layout.ports.iter().any(|port| port == net));
    let mut metal2 = devices.clone();
    if let Some((_, rects)) = inner.iter().find(|(name, _)| *name == METAL2.name) {
        metal2.extend(rects.iter().copied());
    }
    obs.push(layer(METAL2.name, &metal2));
    if let Some((_, rects)) = inner.iter().find(|(name, _)| *name == METAL3.name) {
        obs.push(layer(METAL3.name, rects));
    }
    cell.obs = obs;

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(
            LefDbuPerMicron::try_new(LefDecimal::new(1000, 0))
                .map_err(|e| Error::Layout(format!("{e:?}")))?,
        ),
        ..Default::default()
    });
    library.macros.push(cell);
    Ok(library)
}

pub fn write(layout: &Layout, path: &Path) -> Result<()> {
    let text = library(layout)?
        .to_string()
        .map_err(|e| Error::Layout(format!("cannot write the LEF of '{}': {e:?}", layout.cell)))?;

    // lef21 0.2 ends the MACRO line with a semicolon, which LEF readers (its own too) refuse
    let text = text.replacen(
        &format!("MACRO {} ; ", layout.cell),
        &format!("MACRO {}", layout.cell),
        1,
    );
    std::fs::write(path, text).map_err(|source| Error::Write {
        path: path.to_path_buf(),
        source,
    })
}
