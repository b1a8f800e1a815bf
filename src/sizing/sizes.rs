// Sizes from the sizing file
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::design::Design;
use crate::error::{Error, Result};
use crate::kit;
use crate::spice::parse_number;

pub const SIZING_NAME: &str = "sizing.json";

#[derive(Debug, Clone)]
pub struct Sizes {
    pub path: PathBuf,
    pub devices: Vec<SizedDevice>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct SizedDevice {
    pub name: String,
    pub cell: String,
    pub model: String,
    pub params: BTreeMap<String, String>,
    // Block net of each pin
    #[serde(default)]
    pub pins: BTreeMap<String, String>,
    #[serde(default)]
    pub law: String,
}

// Read only the device list, since the sizer writes other keys too
#[derive(Deserialize)]
struct SizingFile {
    devices: Vec<SizedDevice>,
}

// Sizing file of a design in a build folder, BUILD/BLOCK/sizing.json
pub fn default_path(build: &Path, design: &Design) -> PathBuf {
    build.join(&design.block).join(SIZING_NAME)
}

impl Sizes {
    pub fn load(path: &Path) -> Result<Sizes> {
        let fail = |message: String| {
            Error::Invalid(format!(
                "{} is not a valid sizing file: {message}",
                path.display()
            ))
        };
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
                return Err(Error::Invalid(format!(
                    "{} is missing; run limen-sizer size first",
                    path.display()
                )))
            }
            Err(source) => {
                return Err(Error::Read {
                    path: path.to_path_buf(),
                    source,
                })
            }
        };
        let file: SizingFile = serde_json::from_str(&text).map_err(|e| fail(e.to_string()))?;

        // Refuse repeated names and values that are no SPICE number
        let mut names = BTreeSet::new();
        for device in &file.devices {
            if !names.insert(device.name.to_ascii_lowercase()) {
                return Err(fail(format!("device '{}' is listed twice", device.name)));
            }
            for (key, value) in &device.params {
                if parse_number(value).is_none() {
                    return Err(fail(format!(
                        "device '{}' gives {key} = '{value}', which is no SPICE number",
                        device.name
                    )));
                }
            }
        }
        Ok(Sizes {
            path: path.to_path_buf(),
            devices: file.devices,
        })
    }

    pub fn entry(&self, name: &str) -> Option<&SizedDevice> {
        self.devices.iter().find(|device| device.name == name)
    }

    // Give every device of the design the params of its entry, or change nothing on an error
    pub fn apply(&self, design: &mut Design) -> Result<()> {
        let fail = |message: String| Error::Invalid(format!("{}: {message}", self.path.display()));
        let mut sized = design.clone();
        for cell in &mut sized.cells {
            for device in &mut cell.devices {
                let name = &device.name;
                let entry = self.entry(name).ok_or_else(|| {
                    fail(format!(
                        "no entry for device '{name}' of cell '{}'",
                        cell.name
                    ))
                })?;
                if entry.cell != cell.name {
                    return Err(fail(format!(
                        "the entry of '{name}' is for cell '{}', but the design has it in cell '{}'",
                        entry.cell, cell.name
                    )));
                }
                if entry.model != device.model {
                    return Err(fail(format!(
                        "the entry of '{name}' gives model {}, but the design's '{name}' is model {}",
                        entry.model, device.model
                    )));
                }
                let model = kit::model(&device.model).ok_or_else(|| {
                    fail(format!("model '{}' of '{name}' is unknown", device.model))
                })?;
                if let Some(key) = entry
                    .params
                    .keys()
                    .find(|key| !model.params.contains(&key.as_str()))
                {
                    return Err(fail(format!(
                        "the entry of '{name}' sets '{key}', which model '{}' does not take (it takes {})",
                        device.model,
                        model.params.join(", ")
                    )));
                }

                // Keep the design's choices, such as an npn13G2's Nx
                for (key, value) in &entry.params {
                    match device.params.get(key) {
                        Some(chosen) if !same_value(chosen, value) => {
                            return Err(fail(format!(
                                "the entry of '{name}' gives {key} = {value}, but the design chose {key} = {chosen}"
                            )))
                        }
                        Some(_) => {}
                        None => {
                            device.params.insert(key.clone(), value.clone());
                        }
                    }
                }
                let missing = device.missing_params();
                if !missing.is_empty() {
                    return Err(fail(format!(
                        "neither the entry of '{name}' nor the design sets {}",
                        missing.join(", ")
                    )));
                }
            }
        }

        // Check the sized design as a whole
        sized.check().map_err(|message| {
            fail(format!(
                "the design with these sizes is not valid: {message}"
            ))
        })?;
        *design = sized;
        Ok(())
    }
}

// Equal as SPICE numbers (0.9u and 900n), or as text where either is no number
fn same_value(a: &str, b: &str) -> bool {
    match (parse_number(a), parse_number(b)) {
        (Some(a), Some(b)) => a == b,
        _ => a == b,
    }
}

// Load the design and size it from the sizing file
//
// The sizing file may be absent only when the command line leaves it out and the design sets
// every parameter itself, so that a file named on the command line is never skipped.
pub fn sized_design(design: Option<&Path>, sizing: Option<&Path>, build: &Path) -> Result<Design> {
    let mut loaded = Design::load(design)?;
    let path = match sizing {
        Some(path) => path.to_path_buf(),
        None => default_path(build, &loaded),
    };
    if sizing.is_none() && !path.exists() {
        let unsized_devices = loaded.unsized_devices();
        if unsized_devices.is_empty() {
            eprintln!(
                "limen-sizer: note: no {}, so the design's own sizes are used",
                path.display()
            );
            return Ok(loaded);
        }
        return Err(Error::Invalid(format!(
            "{} does not exist, and the design leaves {} unsized; run limen-sizer size first",
            path.display(),
            unsized_devices.join(", ")
        )));
    }
    let sizes = Sizes::load(&path)?;
    sizes.apply(&mut loaded)?;
    Ok(loaded)
}
