// Placement, routing, GDS and LEF
use std::path::{Path, PathBuf};

use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit::{self, GdsLayer};

pub mod devices;
pub mod floorplan;
pub mod gds;
pub mod lef;
pub mod route;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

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
    pub bbox: Rect,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn from_array(values: [i64; 4]) -> Rect {
        Rect::new(values[0], values[1], values[2], values[3])
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (rect.x0 < rect.x1 && rect.y0 < rect.y1).then_some(rect)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn shrink(&self, by: i64) -> Rect {
        Rect {
            x0: self.x0 + by,
            y0: self.y0 + by,
            x1: self.x1 - by,
            y1: self.y1 - by,
        }
    }

    // True when the two are closer than gap without overlapping, or overlap
    pub fn near(&self, other: &Rect, gap: i64) -> bool {
        self.x0 < other.x1 + gap
            && other.x0 < self.x1 + gap
            && self.y0 < other.y1 + gap
            && other.y0 < self.y1 + gap
    }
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
        self.bbox = self.bbox.translate(dx, dy);
    }
}

pub fn routing_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join("routing.gds")
}

pub fn lef_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join(format!("{cell}.lef"))
}

pub fn devices_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join("devices.json")
}

// Place, route and write one cell's routing.gds and LEF
pub fn run(cell: &Cell, floorplan: &Path, build: &Path) -> Result<()> {
    let routing = routing_path(build, &cell.name);
    let lef = lef_path(build, &cell.name);

    // Remove old results so a failed run leaves none behind
    for path in [&routing, &lef] {
        remove_if_present(path)?;
    }

    let plan = floorplan::load(floorplan, cell)?;
    let cells = devices::load(&devices_path(build, &cell.name), cell)?;
    let layout = route::build(cell, &plan, &cells)?;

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
