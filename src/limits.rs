// Specification limits
use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::error::{toml_message, Error, Result};
use crate::files::read_text;

#[derive(Debug, Clone, Deserialize)]
struct File {
    kind: String,
    kit: String,
    #[serde(rename = "corner", default)]
    corners: Vec<CornerEntry>,
    #[serde(rename = "spec", default)]
    specs: Vec<SpecEntry>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerEntry {
    name: String,
    process: String,
    res: Option<String>,
    cap: Option<String>,
    hbt: Option<String>,
    vdd: f64,
    temp: f64,
    #[serde(default)]
    params: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecEntry {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    unit: String,
    about: String,
    #[serde(default)]
    stretch: bool,
    samples: Option<u32>,
    at: Option<At>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct At {
    temp: Vec<f64>,
}

// One corner of the specification: kit sections, supply and corner parameters
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub mos: String,
    pub hbt: String,
    pub res: String,
    pub cap: String,
    pub vdd: f64,
    pub temp: i32,
    pub params: BTreeMap<String, f64>,
}

impl Corner {
    pub fn param(&self, name: &str) -> Result<f64> {
        self.params.get(name).copied().ok_or_else(|| {
            Error::Invalid(format!(
                "corner '{}' has no parameter '{name}' in its params",
                self.name
            ))
        })
    }
}

// One corner at one temperature
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: Corner,
    pub temp: i32,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} C", self.corner.name, self.temp)
    }

    pub fn temp_k(&self) -> f64 {
        f64::from(self.temp) + 273.15
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Min(f64),
    Max(f64),
}

// One row of the specification
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub bound: Bound,
    pub unit: String,
    pub about: String,
    pub stretch: bool,
    pub samples: Option<u32>,
    pub temps: Vec<i32>,
}

impl Row {
    pub fn limit(&self) -> f64 {
        match self.bound {
            Bound::Min(v) | Bound::Max(v) => v,
        }
    }

    // Room left by a value, positive where the row holds
    pub fn margin(&self, value: f64) -> f64 {
        match self.bound {
            Bound::Min(limit) => value - limit,
            Bound::Max(limit) => limit - value,
        }
    }

    pub fn holds(&self, value: f64) -> bool {
        value.is_finite() && self.margin(value) >= 0.0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub kind: String,
    pub kit: String,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

fn whole_degrees(value: f64, what: &str) -> std::result::Result<i32, String> {
    if value.fract() != 0.0 || value.abs() > 1000.0 {
        return Err(format!("{what} {value} is not a whole number of degrees"));
    }
    Ok(value as i32)
}

// Corner section of a kit library: the corner's own key, or the process's type
fn section(
    prefix: &str,
    value: &Option<String>,
    process: &str,
) -> std::result::Result<String, String> {
    let value = match value {
        Some(v) => v.clone(),
        None => match process {
            "tt" => "typ".to_string(),
            "ss" => "wcs".to_string(),
            "ff" => "bcs".to_string(),
            other => return Err(format!("process '{other}' gives no {prefix} section")),
        },
    };
    if !["typ", "bcs", "wcs"].contains(&value.as_str()) {
        return Err(format!("{prefix} section '{value}' is not typ, bcs or wcs"));
    }
    Ok(format!("{prefix}_{value}"))
}

impl Limits {
    pub fn parse(text: &str, path: &Path) -> Result<Limits> {
        let fail = |message: String| {
            Error::Invalid(format!(
                "{} is not a valid limits file: {message}",
                path.display()
            ))
        };
        let file: File = toml::from_str(text).map_err(|e| fail(toml_message(&e, text)))?;
        if file.corners.is_empty() {
            return Err(fail("it has no [[corner]]".into()));
        }
        if file.specs.is_empty() {
            return Err(fail("it has no [[spec]]".into()));
        }
        let mut corners = Vec::new();
        for entry in &file.corners {
            if !["tt", "ss", "ff", "sf", "fs"].contains(&entry.process.as_str()) {
                return Err(fail(format!(
                    "corner '{}' has process '{}', not tt, ss, ff, sf or fs",
                    entry.name, entry.process
                )));
            }
            if !(entry.vdd > 0.0 && entry.vdd.is_finite()) {
                return Err(fail(format!(
                    "corner '{}' has a supply of {}",
                    entry.name, entry.vdd
                )));
            }
            if corners.iter().any(|c: &Corner| c.name == entry.name) {
                return Err(fail(format!("corner '{}' is given twice", entry.name)));
            }
            let sections = |prefix: &str, value: &Option<String>| {
                section(prefix, value, &entry.process)
                    .map_err(|m| fail(format!("corner '{}': {m}", entry.name)))
            };
            corners.push(Corner {
                name: entry.name.clone(),
                mos: format!("mos_{}", entry.process),
                hbt: sections("hbt", &entry.hbt)?,
                res: sections("res", &entry.res)?,
                cap: sections("cap", &entry.cap)?,
                vdd: entry.vdd,
                temp: whole_degrees(entry.temp, "temperature").map_err(&fail)?,
                params: entry.params.clone(),
            });
        }
        let mut rows = Vec::new();
        for entry in &file.specs {
            let bound = match (entry.min, entry.max) {
                (Some(v), None) if v.is_finite() => Bound::Min(v),
                (None, Some(v)) if v.is_finite() => Bound::Max(v),
                _ => {
                    return Err(fail(format!(
                        "row '{}' must give one finite min or max",
                        entry.name
                    )))
                }
            };
            if rows.iter().any(|r: &Row| r.name == entry.name) {
                return Err(fail(format!("row '{}' is given twice", entry.name)));
            }
            let temps = match &entry.at {
                Some(at) => at
                    .temp
                    .iter()
                    .map(|t| whole_degrees(*t, "temperature"))
                    .collect::<std::result::Result<Vec<i32>, String>>()
                    .map_err(&fail)?,
                None => Vec::new(),
            };
            rows.push(Row {
                name: entry.name.clone(),
                figure: entry.figure.clone(),
                bound,
                unit: entry.unit.clone(),
                about: entry.about.clone(),
                stretch: entry.stretch,
                samples: entry.samples,
                temps,
            });
        }
        Ok(Limits {
            kind: file.kind,
            kit: file.kit,
            corners,
            rows,
        })
    }

    pub fn load(path: &Path) -> Result<Limits> {
        Limits::parse(&read_text(path)?, path)
    }

    pub fn row(&self, name: &str) -> Result<&Row> {
        self.rows
            .iter()
            .find(|row| row.name == name)
            .ok_or_else(|| Error::Invalid(format!("the limits file has no row '{name}'")))
    }

    // Every corner at every temperature that the per-point rows name, corner by corner
    pub fn points(&self) -> Vec<Point> {
        let mut temps: Vec<i32> = Vec::new();
        for row in &self.rows {
            for t in &row.temps {
                if !temps.contains(t) {
                    temps.push(*t);
                }
            }
        }
        temps.sort();
        let mut points = Vec::new();
        for corner in &self.corners {
            for &temp in &temps {
                points.push(Point {
                    corner: corner.clone(),
                    temp,
                });
            }
        }
        points
    }
}
