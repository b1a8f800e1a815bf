// Floorplan file
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use serde::Deserialize;

use crate::design::Cell;
use crate::error::{toml_message, Error, Result};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellPlan {
    pub rows: Vec<Vec<String>>,
    #[serde(default = "default_spacing")]
    pub spacing: f64,
    #[serde(default)]
    pub channels: BTreeMap<String, Channels>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(untagged)]
pub enum Channels {
    One(usize),
    Many(Vec<usize>),
}

fn default_spacing() -> f64 {
    1.0
}

impl Channels {
    pub fn list(&self) -> Vec<usize> {
        match self {
            Channels::One(channel) => vec![*channel],
            Channels::Many(channels) => channels.clone(),
        }
    }
}

pub fn load(path: &Path, cell: &Cell) -> Result<CellPlan> {
    let fail = |message: String| Error::Floorplan {
        path: path.to_path_buf(),
        message,
    };
    let text = std::fs::read_to_string(path).map_err(|source| Error::Read {
        path: path.to_path_buf(),
        source,
    })?;
    let mut plans: BTreeMap<String, CellPlan> =
        toml::from_str(&text).map_err(|e| fail(toml_message(&e, &text)))?;
    let plan = plans
        .remove(&cell.name)
        .ok_or_else(|| fail(format!("it has no [{}] table", cell.name)))?;
    plan.validate(cell).map_err(fail)?;
    Ok(plan)
}

impl CellPlan {
    pub fn spacing_nm(&self) -> i64 {
        (self.spacing * 1000.0).round() as i64
    }

    fn validate(&self, cell: &Cell) -> std::result::Result<(), String> {
        let name = &cell.name;
        if self.rows.is_empty() || self.rows.iter().any(|row| row.is_empty()) {
            return Err(format!("[{name}] needs rows, none of them empty"));
        }
        if !(self.spacing >= 0.0 && self.spacing <= 100.0) {
            return Err(format!(
                "[{name}] spacing {} um is out of range",
                self.spacing
            ));
        }

        // Match instances with the design
        let devices: BTreeSet<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
        let mut placed = BTreeSet::new();
        for instance in self.rows.iter().flatten() {
            if !devices.contains(instance.as_str()) {
                return Err(format!(
                    "[{name}] places '{instance}', which cell '{name}' of the design has not"
                ));
            }
            if !placed.insert(instance.as_str()) {
                return Err(format!("[{name}] places '{instance}' twice"));
            }
        }
        let missing: Vec<&str> = devices.difference(&placed).copied().collect();
        if !missing.is_empty() {
            return Err(format!("[{name}] leaves out {}", missing.join(", ")));
        }

        // Check channel choices
        let nets = cell.nets();
        for (net, channels) in &self.channels {
            if !nets.contains(net) {
                return Err(format!(
                    "[{name}] gives channels for '{net}', which is no net of the cell"
                ));
            }
            let list = channels.list();
            if list.is_empty() {
                return Err(format!("[{name}] gives net '{net}' no channel"));
            }
            if let Some(channel) = list.iter().find(|c| **c > self.rows.len()) {
                return Err(format!(
                    "[{name}] puts net '{net}' in channel {channel}, but channels run from 0 to {}",
                    self.rows.len()
                ));
            }
        }
        Ok(())
    }
}
