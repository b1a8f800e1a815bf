// Device tables
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::files::{read_text, write_text};

pub const TEMPERATURES: [i32; 3] = [-20, 27, 85];

// Temperature as it appears in a table's name
pub fn temperature_name(temp: i32) -> String {
    if temp < 0 {
        format!("m{}C", -temp)
    } else {
        format!("{temp}C")
    }
}

// Table file of one device at one corner section and temperature
pub fn file_name(device: &str, section: &str, temp: i32) -> String {
    format!("{device}_{section}_{}.csv", temperature_name(temp))
}

pub fn path(folder: &Path, device: &str, section: &str, temp: i32) -> PathBuf {
    folder.join(file_name(device, section, temp))
}

// One table: curves against the curve column, one curve for each point of the grid axes
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    // Text of the first line, after "# "
    pub title: String,
    pub axes: Vec<String>,
    pub curve: String,
    pub columns: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

fn format_value(value: f64) -> String {
    // Print -0 as 0, so that equal tables print equal text
    let value = if value == 0.0 { 0.0 } else { value };
    format!("{value:.5e}")
}

fn table_error(path: &Path, message: impl Into<String>) -> Error {
    Error::Table {
        path: path.to_path_buf(),
        message: message.into(),
    }
}

impl Table {
    pub fn new(title: &str, axes: &[&str], curve: &str, columns: &[&str]) -> Table {
        Table {
            title: title.to_string(),
            axes: axes.iter().map(|s| s.to_string()).collect(),
            curve: curve.to_string(),
            columns: columns.iter().map(|s| s.to_string()).collect(),
            rows: Vec::new(),
        }
    }

    pub fn column(&self, name: &str) -> Option<usize> {
        self.columns.iter().position(|c| c == name)
    }

    // Add one row, given by column name, refusing a missing or non-finite value
    pub fn push(&mut self, values: &[(&str, f64)]) -> Result<()> {
        let mut row = vec![f64::NAN; self.columns.len()];
        for (name, value) in values {
            let index = self.column(name).ok_or_else(|| {
                Error::Invalid(format!("table '{}' has no column '{name}'", self.title))
            })?;
            row[index] = *value;
        }
        if let Some(index) = row.iter().position(|v| !v.is_finite()) {
            return Err(Error::Invalid(format!(
                "table '{}': column '{}' has no finite value in a row",
                self.title, self.columns[index]
            )));
        }
        self.rows.push(row);
        Ok(())
    }

    // Sort rows by the grid axes and then the curve
    pub fn sort(&mut self) {
        let mut keys: Vec<usize> = self.axes.iter().filter_map(|a| self.column(a)).collect();
        if let Some(curve) = self.column(&self.curve) {
            keys.push(curve);
        }
        self.rows.sort_by(|a, b| {
            keys.iter()
                .map(|&k| a[k].total_cmp(&b[k]))
                .find(|o| o.is_ne())
                .unwrap_or(std::cmp::Ordering::Equal)
        });
    }

    pub fn to_csv(&self) -> String {
        let mut text = format!("# {}\n", self.title);
        text += &format!("# axes: {}; curve: {}\n", self.axes.join(" "), self.curve);
        text += &self.columns.join(",");
        text.push('\n');
        for row in &self.rows {
            let cells: Vec<String> = row.iter().map(|v| format_value(*v)).collect();
            text += &cells.join(",");
            text.push('\n');
        }
        text
    }

    pub fn parse(text: &str, path: &Path) -> Result<Table> {
        let mut lines = text.lines().enumerate();
        let title = match lines.next() {
            Some((_, line)) if line.starts_with("# ") && !line.starts_with("# axes:") => {
                line[2..].to_string()
            }
            Some(_) => return Err(table_error(path, "line 1 does not name the generator")),
            None => return Err(table_error(path, "the file is empty")),
        };
        let (axes, curve) = match lines.next() {
            Some((_, line)) => {
                let body = line
                    .strip_prefix("# axes:")
                    .ok_or_else(|| table_error(path, "line 2 does not give the axes"))?;
                let (axes, curve) = body
                    .split_once("; curve:")
                    .ok_or_else(|| table_error(path, "line 2 does not give the curve"))?;
                let axes: Vec<String> = axes.split_whitespace().map(String::from).collect();
                let curve = curve.trim().to_string();
                if curve.is_empty() {
                    return Err(table_error(path, "line 2 gives an empty curve"));
                }
                (axes, curve)
            }
            None => return Err(table_error(path, "the file ends after line 1")),
        };
        let columns: Vec<String> = match lines.next() {
            Some((_, line)) => line.split(',').map(|c| c.trim().to_string()).collect(),
            None => return Err(table_error(path, "the file has no header line")),
        };
        for name in axes.iter().chain(std::iter::once(&curve)) {
            if !columns.contains(name) {
                return Err(table_error(
                    path,
                    format!("the header has no column '{name}'"),
                ));
            }
        }
        let mut rows = Vec::new();
        for (index, line) in lines {
            let cells: Vec<&str> = line.split(',').collect();
            if cells.len() != columns.len() {
                return Err(table_error(
                    path,
                    format!(
                        "line {}: {} values for {} columns",
                        index + 1,
                        cells.len(),
                        columns.len()
                    ),
                ));
            }
            let mut row = Vec::with_capacity(cells.len());
            for cell in cells {
                let value: f64 = cell.trim().parse().map_err(|_| {
                    table_error(
                        path,
                        format!("line {}: '{cell}' is not a number", index + 1),
                    )
                })?;
                if !value.is_finite() {
                    return Err(table_error(
                        path,
                        format!("line {}: '{cell}' is not finite", index + 1),
                    ));
                }
                row.push(value);
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(table_error(path, "the table has no rows"));
        }
        Ok(Table {
            title,
            axes,
            curve,
            columns,
            rows,
        })
    }

    pub fn read(path: &Path) -> Result<Table> {
        let text = read_text(path)?;
        Table::parse(&text, path)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        write_text(path, &self.to_csv())
    }

    // Distinct sorted values of one column
    pub fn values(&self, name: &str) -> Result<Vec<f64>> {
        let index = self.column(name).ok_or_else(|| {
            Error::Lookup(format!("table '{}' has no column '{name}'", self.title))
        })?;
        let mut values: Vec<f64> = self.rows.iter().map(|row| row[index]).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
        Ok(values)
    }

    // Interpolated value of a column at a point given on every grid axis and the curve;
    // the curve is interpolated on a log scale, the grid axes linearly, and a point
    // outside any range fails
    pub fn value(&self, at: &[(&str, f64)], column: &str) -> Result<f64> {
        let target = self.column(column).ok_or_else(|| {
            Error::Lookup(format!("table '{}' has no column '{column}'", self.title))
        })?;
        let find = |name: &str| -> Result<f64> {
            at.iter()
                .find(|(n, _)| *n == name)
                .map(|(_, v)| *v)
                .ok_or_else(|| {
                    Error::Lookup(format!(
                        "lookup in '{}' gives no value for '{name}'",
                        self.title
                    ))
                })
        };
        for (name, _) in at {
            if *name != self.curve && !self.axes.iter().any(|a| a == name) {
                return Err(Error::Lookup(format!(
                    "table '{}' has no axis '{name}'",
                    self.title
                )));
            }
        }

        // Bracket the point on each grid axis
        let mut brackets: Vec<Vec<(f64, f64)>> = Vec::new();
        for axis in &self.axes {
            let x = find(axis)?;
            brackets.push(bracket(&self.values(axis)?, x, false).map_err(|range| {
                Error::Lookup(format!(
                    "{axis} = {x} is outside the range {range} of table '{}'",
                    self.title
                ))
            })?);
        }

        // Interpolate each neighbouring curve, then weight the curves
        let curve_at = find(&self.curve)?;
        let curve_index = self.column(&self.curve).unwrap();
        let axis_index: Vec<usize> = self.axes.iter().map(|a| self.column(a).unwrap()).collect();
        let mut total = 0.0;
        for corner in corners(&brackets) {
            let weight: f64 = corner.iter().map(|(_, w)| w).product();
            if weight == 0.0 {
                continue;
            }
            let mut curve: Vec<(f64, f64)> = self
                .rows
                .iter()
                .filter(|row| {
                    axis_index
                        .iter()
                        .zip(&corner)
                        .all(|(&i, (v, _))| row[i] == *v)
                })
                .map(|row| (row[curve_index], row[target]))
                .collect();
            curve.sort_by(|a, b| a.0.total_cmp(&b.0));
            let xs: Vec<f64> = curve.iter().map(|(x, _)| *x).collect();
            let point: Vec<String> = self
                .axes
                .iter()
                .zip(&corner)
                .map(|(a, (v, _))| format!("{a} = {v}"))
                .collect();
            let at_point = if point.is_empty() {
                String::new()
            } else {
                format!(" at {}", point.join(", "))
            };
            if xs.is_empty() {
                return Err(Error::Lookup(format!(
                    "table '{}' has no {} curve{at_point}",
                    self.title, self.curve
                )));
            }
            let weights = bracket(&xs, curve_at, true).map_err(|range| {
                Error::Lookup(format!(
                    "{} = {curve_at} is outside the range {range} of table '{}'{at_point}",
                    self.curve, self.title
                ))
            })?;
            let value: f64 = weights
                .iter()
                .map(|(x, w)| w * curve.iter().find(|(cx, _)| cx == x).unwrap().1)
                .sum();
            total += weight * value;
        }
        Ok(total)
    }
}

// Curves of one table interpolated to a point of the grid axes (see sizing::lookup)
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub title: String,
    pub name: String,
    pub columns: Vec<String>,
    // Curve values, ascending, and every column at each
    pub x: Vec<f64>,
    pub rows: Vec<Vec<f64>>,
}

impl Curve {
    pub fn column(&self, name: &str) -> Result<usize> {
        self.columns
            .iter()
            .position(|c| c == name)
            .ok_or_else(|| Error::Lookup(format!("table '{}' has no column '{name}'", self.title)))
    }

    // Every column at a curve value, on a log scale; outside the curve fails
    pub fn at(&self, x: f64) -> Result<Vec<f64>> {
        self.interpolate(x, true)
    }

    // Every column at a curve value, on a linear scale, for a curve that starts at zero
    pub fn at_linear(&self, x: f64) -> Result<Vec<f64>> {
        self.interpolate(x, false)
    }

    fn interpolate(&self, x: f64, log: bool) -> Result<Vec<f64>> {
        let weights = bracket(&self.x, x, log).map_err(|range| {
            Error::Lookup(format!(
                "{} = {x:.6e} is outside the range {range} of table '{}'",
                self.name, self.title
            ))
        })?;
        let mut out = vec![0.0; self.columns.len()];
        for (value, weight) in weights {
            let k = self.x.iter().position(|v| *v == value).unwrap();
            for (total, v) in out.iter_mut().zip(&self.rows[k]) {
                *total += weight * v;
            }
        }
        Ok(out)
    }

    // Curve value where a column that rises along the curve reaches a value
    pub fn solve(&self, column: &str, value: f64) -> Result<f64> {
        let c = self.column(column)?;
        let ys: Vec<f64> = self.rows.iter().map(|row| row[c]).collect();
        let (first, last) = (ys[0], ys[ys.len() - 1]);
        if !value.is_finite() || value < first || value > last {
            return Err(Error::Lookup(format!(
                "{column} = {value:.6} is outside the range {first:.6} to {last:.6} of table '{}'",
                self.title
            )));
        }
        for k in 1..ys.len() {
            if ys[k] < ys[k - 1] {
                return Err(Error::Lookup(format!(
                    "{column} does not rise along the curve of table '{}'",
                    self.title
                )));
            }
            if value <= ys[k] {
                let t = if ys[k] > ys[k - 1] {
                    (value - ys[k - 1]) / (ys[k] - ys[k - 1])
                } else {
                    0.0
                };
                let (a, b) = (self.x[k - 1].ln(), self.x[k].ln());
                return Ok((a + t * (b - a)).exp());
            }
        }
        Ok(self.x[self.x.len() - 1])
    }
}

// Grid values around x with their weights; Err holds the range for the message
fn bracket(values: &[f64], x: f64, log: bool) -> std::result::Result<Vec<(f64, f64)>, String> {
    let range = match (values.first(), values.last()) {
        (Some(low), Some(high)) => format!("{low} to {high}"),
        _ => return Err("of an empty curve".to_string()),
    };
    if !x.is_finite() || x < values[0] || x > values[values.len() - 1] {
        return Err(range);
    }
    if log && values[0] <= 0.0 {
        return Err(format!("{range} (not positive, so no log scale)"));
    }
    if let Some(v) = values.iter().find(|v| **v == x) {
        return Ok(vec![(*v, 1.0)]);
    }
    let upper = values.iter().position(|v| *v > x).unwrap();
    let (a, b) = (values[upper - 1], values[upper]);
    let t = if log {
        (x.ln() - a.ln()) / (b.ln() - a.ln())
    } else {
        (x - a) / (b - a)
    };
    Ok(vec![(a, 1.0 - t), (b, t)])
}

// Every combination of the bracket points, with the weight of each axis
fn corners(brackets: &[Vec<(f64, f64)>]) -> Vec<Vec<(f64, f64)>> {
    let mut out: Vec<Vec<(f64, f64)>> = vec![Vec::new()];
    for options in brackets {
        let mut next = Vec::new();
        for prefix in &out {
            for option in options {
                let mut combo = prefix.clone();
                combo.push(*option);
                next.push(combo);
            }
        }
        out = next;
    }
    out
}
