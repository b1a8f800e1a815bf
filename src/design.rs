// Design file
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{toml_message, Error, Result};
use crate::kit;

pub const DEFAULT_DESIGN: &str = include_str!("../designs/hfus_lna.toml");
pub const DEFAULT_DESIGN_NAME: &str = "designs/hfus_lna.toml";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub block: String,
    pub kit: String,
    #[serde(rename = "cell")]
    pub cells: Vec<Cell>,
    // Choices for the sizer, read by limen-sizer size
    #[serde(default)]
    pub sizing: Option<toml::Table>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    #[serde(rename = "device")]
    pub devices: Vec<Device>,
    pub current_ma: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub pins: BTreeMap<String, String>,
    #[serde(default)]
    pub params: BTreeMap<String, String>,
}

impl Design {
    pub fn parse(text: &str, path: &Path) -> Result<Design> {
        let design: Design = toml::from_str(text).map_err(|e| Error::Design {
            path: path.to_path_buf(),
            message: toml_message(&e, text),
        })?;
        kit::check_kit(&design.kit)?;
        design.validate(path)?;
        Ok(design)
    }

    pub fn load(path: Option<&Path>) -> Result<Design> {
        match path {
            Some(path) => {
                let text = std::fs::read_to_string(path).map_err(|source| Error::Read {
                    path: path.to_path_buf(),
                    source,
                })?;
                Design::parse(&text, path)
            }
            None => Design::parse(DEFAULT_DESIGN, &PathBuf::from(DEFAULT_DESIGN_NAME)),
        }
    }

    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells
            .iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| Error::Invalid(format!("the design has no cell named '{name}'")))
    }

    fn validate(&self, path: &Path) -> Result<()> {
        self.check().map_err(|message| Error::Design {
            path: path.to_path_buf(),
            message,
        })
    }

    // Check the whole design, as read or after sizes were given to it
    pub fn check(&self) -> std::result::Result<(), String> {
        if self.cells.is_empty() {
            return Err("the design has no [[cell]]".into());
        }
        let mut cell_names = BTreeSet::new();
        for cell in &self.cells {
            if !cell_names.insert(cell.name.as_str()) {
                return Err(format!("cell '{}' is defined twice", cell.name));
            }
            cell.validate()?;
        }
        Ok(())
    }

    // Devices that lack a parameter of their model, as CELL/DEVICE (PARAM, ...)
    pub fn unsized_devices(&self) -> Vec<String> {
        let mut list = Vec::new();
        for cell in &self.cells {
            for device in &cell.devices {
                let missing = device.missing_params();
                if !missing.is_empty() {
                    list.push(format!(
                        "{}/{} ({})",
                        cell.name,
                        device.name,
                        missing.join(", ")
                    ));
                }
            }
        }
        list
    }
}

impl Cell {
    // Nets in order of first use, ports first
    pub fn nets(&self) -> Vec<String> {
        let mut seen = BTreeSet::new();
        let mut nets = Vec::new();
        for port in &self.ports {
            if seen.insert(port.clone()) {
                nets.push(port.clone());
            }
        }
        for device in &self.devices {
            for net in device.ordered_nets() {
                if seen.insert(net.clone()) {
                    nets.push(net);
                }
            }
        }
        nets
    }

    pub fn current(&self, net: &str) -> f64 {
        self.current_ma.get(net).copied().unwrap_or(0.0)
    }

    // A net's current shared evenly among the like pins of like devices on it
    pub fn pin_current(&self, device: &Device, pin: &str) -> f64 {
        if kit::is_body_pin(&device.model, pin) {
            return 0.0;
        }
        let Some(net) = device.pins.get(pin) else {
            return 0.0;
        };
        let sharing = self
            .devices
            .iter()
            .filter(|other| other.model == device.model && other.pins.get(pin) == Some(net))
            .count()
            .max(1);
        self.current(net) / sharing as f64
    }

    fn validate(&self) -> std::result::Result<(), String> {
        let cell = &self.name;
        if cell.is_empty() || !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!(
                "cell name '{cell}' must be letters, digits and '_'"
            ));
        }
        if self.devices.is_empty() {
            return Err(format!("cell '{cell}' has no devices"));
        }
        let mut ports = BTreeSet::new();
        for port in &self.ports {
            if !ports.insert(port) {
                return Err(format!("cell '{cell}' lists port '{port}' twice"));
            }
        }
        let mut names = BTreeSet::new();
        let mut used = BTreeSet::new();
        for device in &self.devices {
            if !names.insert(device.name.to_ascii_lowercase()) {
                return Err(format!(
                    "cell '{cell}' has two devices named '{}'",
                    device.name
                ));
            }
            device
                .validate()
                .map_err(|e| format!("cell '{cell}': {e}"))?;
            used.extend(device.pins.values().cloned());
        }
        for port in &self.ports {
            if !used.contains(port) {
                return Err(format!("port '{port}' of cell '{cell}' reaches no device"));
            }
        }
        for net in &used {
            match self.current_ma.get(net) {
                None => {
                    return Err(format!(
                        "net '{net}' of cell '{cell}' has no entry in current_ma"
                    ))
                }
                Some(value) if !(*value > 0.0) => {
                    return Err(format!(
                        "current_ma of net '{net}' in cell '{cell}' must be positive"
                    ))
                }
                Some(_) => {}
            }
        }
        for net in self.current_ma.keys() {
            if !used.contains(net) {
                return Err(format!(
                    "current_ma names '{net}', which cell '{cell}' does not use"
                ));
            }
        }
        Ok(())
    }
}

impl Device {
    pub fn pin_order(&self) -> &'static [&'static str] {
        kit::model_pins(&self.model).unwrap_or(&[])
    }

    // Parameters of the model that the device does not set
    pub fn missing_params(&self) -> Vec<&'static str> {
        kit::model(&self.model)
            .map(|model| model.params)
            .unwrap_or(&[])
            .iter()
            .filter(|param| !self.params.contains_key(**param))
            .copied()
            .collect()
    }

    pub fn ordered_nets(&self) -> Vec<String> {
        self.pin_order()
            .iter()
            .filter_map(|pin| self.pins.get(*pin).cloned())
            .collect()
    }

    fn validate(&self) -> std::result::Result<(), String> {
        let name = &self.name;
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!(
                "device name '{name}' must be letters, digits and '_'"
            ));
        }
        let model = kit::model(&self.model).ok_or_else(|| {
            format!(
                "device '{name}' uses model '{}', which the kit has not",
                self.model
            )
        })?;
        if let kit::DeviceCell::NotDrawn(reason) = model.cell {
            return Err(format!(
                "device '{name}' uses model '{}', which no device cell draws, because {reason}",
                self.model
            ));
        }
        let pins = model.pins;
        for pin in pins {
            match self.pins.get(*pin) {
                Some(net) if !net.is_empty() => {}
                _ => return Err(format!("device '{name}' leaves pin '{pin}' unconnected")),
            }
        }
        for pin in self.pins.keys() {
            if !pins.contains(&pin.as_str()) {
                return Err(format!(
                    "device '{name}' has no pin '{pin}' in model '{}'",
                    self.model
                ));
            }
        }
        for (key, value) in &self.params {
            if key.eq_ignore_ascii_case("m") {
                return Err(format!(
                    "device '{name}' sets m; repeat the instance instead"
                ));
            }
            if value.is_empty() || value.contains(char::is_whitespace) {
                return Err(format!(
                    "device '{name}' has a bad value '{value}' for '{key}'"
                ));
            }
        }

        // Check parameters after m, so that a multiplier gets its own message
        if let Some(key) = self
            .params
            .keys()
            .find(|key| !model.params.contains(&key.as_str()))
        {
            return Err(format!(
                "device '{name}' sets '{key}', which model '{}' does not take (it takes {})",
                self.model,
                model.params.join(", ")
            ));
        }
        Ok(())
    }
}
