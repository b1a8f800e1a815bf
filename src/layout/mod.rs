// Placement, routing, GDS and LEF
use std::collections::BTreeMap;
use std::path::Path;

use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit::{self, GdsLayer};

mod channels;
pub mod devices;
pub mod floorplan;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod paths;
mod place;
pub mod route;
mod vias;
pub mod wiring;

pub use geometry::Rect;
pub use paths::{devices_path, lef_path, routing_path};

#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub instance: String,
    pub device_cell: String,
    pub origin: (i64, i64),
    pub bbox: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: GdsLayer,
    pub rect: Rect,
    pub net: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub metal: kit::Metal,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Layout {
    pub cell: String,
    pub ports: Vec<String>,
    pub placements: Vec<Placement>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub spurs: Vec<route::SpurRecord>,
    pub bbox: Rect,
}

impl Layout {
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for placement in &mut self.placements {
            placement.origin = (placement.origin.0 + dx, placement.origin.1 + dy);
            placement.bbox = placement.bbox.translate(dx, dy);
        }
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        for spur in &mut self.spurs {
            spur.translate(dx, dy);
        }
        self.bbox = self.bbox.translate(dx, dy);
    }
}

// Route one cell from the floorplan and the device cells in its build folder
pub fn route_from_build(
    cell: &Cell,
    floorplan: &Path,
    build: &Path,
) -> Result<(Layout, BTreeMap<String, devices::DeviceCell>)> {
    let plan = floorplan::load(floorplan, cell)?;
    let cells = devices::load(&devices_path(build, &cell.name), cell)?;
    let layout = route::build(cell, &plan, &cells)?;
    Ok((layout, cells))
}

// Place, route and write one cell's routing.gds and LEF
pub fn run(cell: &Cell, floorplan: &Path, build: &Path) -> Result<()> {
    let routing = routing_path(build, &cell.name);
    let lef = lef_path(build, &cell.name);

    // Remove old results so a failed run leaves none behind
    for path in [&routing, &lef] {
        remove_if_present(path)?;
    }

    let (layout, _) = route_from_build(cell, floorplan, build)?;

    // Write beside the targets, then rename both
    let routing_part = routing.with_extension("gds.part");
    let lef_part = lef.with_extension("lef.part");
    let written = gds::write(&layout, &routing_part).and_then(|_| lef::write(&layout, &lef_part));
    if let Err(error) = written {
        let _ = std::fs::remove_file(&routing_part);
        let _ = std::fs::remove_file(&lef_part);
        return Err(error);
    }
    for (part, path) in [(&routing_part, &routing), (&lef_part, &lef)] {
        std::fs::rename(part, path).map_err(|source| Error::Write {
            path: path.clone(),
            source,
        })?;
    }

    println!(
        "layout: {} is {:.2} um x {:.2} um, {} devices, {} shapes -> {}",
        cell.name,
        layout.bbox.width() as f64 / 1000.0,
        layout.bbox.height() as f64 / 1000.0,
        layout.placements.len(),
        layout.shapes.len(),
        routing.display()
    );
    Ok(())
}

fn remove_if_present(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(source) => Err(Error::Write {
            path: path.to_path_buf(),
            source,
        }),
    }
}
