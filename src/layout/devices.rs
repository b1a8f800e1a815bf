// Device cells from devices.json
use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use super::Rect;
use crate::circuit::device_cell_name;
use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit;

#[derive(Debug, Clone, Deserialize)]
pub struct DevicesFile {
    pub cell: String,
    pub unit: String,
    pub devices: Vec<DeviceCell>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct DeviceCell {
    pub name: String,
    pub model: String,
    pub bbox: [i64; 4],
    pub terminals: BTreeMap<String, Vec<AccessShape>>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct AccessShape {
    pub layer: String,
    pub rect: [i64; 4],
}

impl DeviceCell {
    pub fn bbox(&self) -> Rect {
        Rect::from_array(self.bbox)
    }

    // Metal2 access rectangles of one terminal, in the cell's own coordinates
    pub fn access(&self, pin: &str) -> Vec<Rect> {
        self.terminals
            .get(pin)
            .map(|shapes| {
                shapes
                    .iter()
                    .filter(|shape| shape.layer == kit::METAL2.name)
                    .map(|shape| Rect::from_array(shape.rect))
                    .collect()
            })
            .unwrap_or_default()
    }
}

// Read and check devices.json against the design cell
pub fn load(path: &Path, cell: &Cell) -> Result<BTreeMap<String, DeviceCell>> {
    let fail = |message: String| Error::Devices {
        path: path.to_path_buf(),
        message,
    };
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            return Err(fail(
                "the file is missing; run klayout/device_cells.py for this cell first".into(),
            ))
        }
        Err(source) => {
            return Err(Error::Read {
                path: path.to_path_buf(),
                source,
            })
        }
    };
    let file: DevicesFile = serde_json::from_str(&text).map_err(|e| fail(e.to_string()))?;
    if file.cell != cell.name {
        return Err(fail(format!(
            "it describes cell '{}', not '{}'",
            file.cell, cell.name
        )));
    }
    if file.unit != "nm" {
        return Err(fail(format!("unit is '{}'; only nm is read", file.unit)));
    }

    let mut cells = BTreeMap::new();
    for device in file.devices {
        let bbox = device.bbox();
        if bbox.width() <= 0 || bbox.height() <= 0 {
            return Err(fail(format!(
                "device cell '{}' has an empty bbox",
                device.name
            )));
        }
        for (pin, shapes) in &device.terminals {
            for shape in shapes {
                let rect = Rect::from_array(shape.rect);
                if rect.width() <= 0 || rect.height() <= 0 || !bbox.contains(&rect) {
                    return Err(fail(format!(
                        "terminal '{pin}' of device cell '{}' has a shape outside its bbox or empty",
                        device.name
                    )));
                }
            }
        }
        let name = device.name.clone();
        if cells.insert(name.clone(), device).is_some() {
            return Err(fail(format!("device cell '{name}' is listed twice")));
        }
    }

    // Check every design device has its cell and access
    for device in &cell.devices {
        let name = device_cell_name(device);
        let drawn = cells.get(&name).ok_or_else(|| {
            fail(format!(
                "device cell '{name}' of instance '{}' is missing",
                device.name
            ))
        })?;
        if drawn.model != device.model {
            return Err(fail(format!(
                "device cell '{name}' is a {}, but instance '{}' is a {}",
                drawn.model, device.name, device.model
            )));
        }
        for pin in device.pin_order() {
            if drawn.access(pin).is_empty() {
                return Err(fail(format!(
                    "terminal '{pin}' of device cell '{name}' (instance '{}') has no {} access shape",
                    device.name,
                    kit::METAL2.name
                )));
            }
        }
    }
    Ok(cells)
}
