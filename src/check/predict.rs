// Predictions against ngspice
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::files::read_text;
use crate::limits::{Limits, Point};

// Largest error of a judged figure, 1.5 dB
pub const LIMIT_DB: f64 = 1.5;

// Figures held to the limit, every other row being printed only
pub const JUDGED: [&str; 3] = ["gain", "noise_figure", "s11"];

pub const PREDICTIONS_HEADER: [&str; 7] = [
    "row",
    "corner",
    "temp_c",
    "predicted",
    "limit",
    "margin",
    "unit",
];
pub const VALUES_HEADER: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

const HEADROOM: &str = "headroom:";

// Corner name and temperature
pub type PointKey = (String, i32);

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub value: f64,
    pub unit: String,
    pub line: usize,
}

// Figures of one file by row and point, with the lines that were set aside
#[derive(Debug, Clone, Default)]
pub struct Figures {
    pub path: PathBuf,
    pub rows: BTreeMap<String, BTreeMap<PointKey, Figure>>,
    pub samples: usize,
    pub headroom: usize,
    pub other_netlists: BTreeMap<String, usize>,
}

impl Figures {
    pub fn get(&self, row: &str, key: &PointKey) -> Option<&Figure> {
        self.rows.get(row).and_then(|points| points.get(key))
    }

    fn name(&self) -> String {
        self.path
            .file_name()
            .map(|name| name.to_string_lossy().into_owned())
            .unwrap_or_else(|| self.path.display().to_string())
    }
}

fn garbled(path: &Path, line: usize, message: String) -> Error {
    Error::Csv {
        path: path.to_path_buf(),
        line,
        message,
    }
}

// Split a CSV text into numbered records after its comment lines and header
fn records<'a>(path: &Path, text: &'a str, header: &[&str]) -> Result<Vec<(usize, Vec<&'a str>)>> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .skip_while(|(_, line)| line.starts_with('#'));
    let expected = header.join(",");
    let Some((header_line, found)) = lines.next() else {
        return Err(Error::CsvFile {
            path: path.to_path_buf(),
            message: format!("it holds no header line (expected '{expected}')"),
        });
    };
    let fields: Vec<&str> = found.split(',').map(str::trim).collect();
    if fields != header {
        return Err(garbled(
            path,
            header_line,
            format!("the header is '{}', expected '{expected}'", found.trim()),
        ));
    }

    // Hold every line to the header's field count
    let mut out = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != header.len() {
            let kind = if fields.len() < header.len() {
                "short line"
            } else {
                "long line"
            };
            return Err(garbled(
                path,
                number,
                format!(
                    "{kind}, {} where the header has {}",
                    count(fields.len(), "field"),
                    header.len()
                ),
            ));
        }
        out.push((number, fields));
    }
    if out.is_empty() {
        return Err(Error::CsvFile {
            path: path.to_path_buf(),
            message: "it holds no lines after the header".into(),
        });
    }
    Ok(out)
}

fn number(path: &Path, line: usize, column: &str, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        Ok(_) => Err(garbled(
            path,
            line,
            format!("{column} '{text}' is not a finite number"),
        )),
        Err(_) => Err(garbled(
            path,
            line,
            format!("{column} '{text}' is not a number"),
        )),
    }
}

fn whole_degrees(path: &Path, line: usize, text: &str) -> Result<i32> {
    let value = number(path, line, "temperature", text)?;
    if value.fract() != 0.0 || value.abs() > 1000.0 {
        return Err(garbled(
            path,
            line,
            format!("temperature '{text}' is not a whole number of degrees"),
        ));
    }
    Ok(value as i32)
}

fn label(key: &PointKey) -> String {
    format!("{} {} C", key.0, key.1)
}

// Refuse a second line at the same row and place
fn first_time(
    seen: &mut BTreeMap<(String, String), usize>,
    path: &Path,
    line: usize,
    row: &str,
    place: String,
) -> Result<()> {
    let key = (row.to_string(), place);
    if let Some(first) = seen.get(&key) {
        return Err(garbled(
            path,
            line,
            format!("{row} at {} is given twice (first at line {first})", key.1),
        ));
    }
    seen.insert(key, line);
    Ok(())
}

fn insert(figures: &mut Figures, row: &str, key: PointKey, figure: Figure) {
    figures
        .rows
        .entry(row.to_string())
        .or_default()
        .insert(key, figure);
}

fn name_field<'a>(path: &Path, line: usize, what: &str, text: &'a str) -> Result<&'a str> {
    if text.is_empty() {
        return Err(garbled(path, line, format!("the {what} is empty")));
    }
    Ok(text)
}

// Read predictions.csv from limen-sizer size
pub fn read_predictions(path: &Path) -> Result<Figures> {
    let text = read_text(path)?;
    let mut figures = Figures {
        path: path.to_path_buf(),
        ..Figures::default()
    };
    let mut seen = BTreeMap::new();
    for (line, fields) in records(path, &text, &PREDICTIONS_HEADER)? {
        let row = name_field(path, line, "row", fields[0])?;
        let corner = name_field(path, line, "corner", fields[1])?;
        let temp = whole_degrees(path, line, fields[2])?;
        let value = number(path, line, "predicted", fields[3])?;
        for (column, text) in [("limit", fields[4]), ("margin", fields[5])] {
            if text.parse::<f64>().is_err() {
                return Err(garbled(
                    path,
                    line,
                    format!("{column} '{text}' is not a number"),
                ));
            }
        }
        let key = (corner.to_string(), temp);
        first_time(&mut seen, path, line, row, label(&key))?;
        let figure = Figure {
            value,
            unit: fields[6].to_string(),
            line,
        };
        insert(&mut figures, row, key, figure);
        if row.starts_with(HEADROOM) {
            figures.headroom += 1;
        }
    }
    figures.rows.retain(|row, _| !row.starts_with(HEADROOM));
    Ok(figures)
}

#[derive(Debug, Clone, PartialEq)]
enum Where {
    Point(PointKey),
    Sample(String, u32),
}

// Parse CORNER temp=T or CORNER sample N
fn parse_where(path: &Path, line: usize, text: &str) -> Result<Where> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let refuse = || {
        garbled(
            path,
            line,
            format!("where '{text}' is neither 'CORNER temp=T' nor 'CORNER sample N'"),
        )
    };
    match words.as_slice() {
        [corner, temp] => {
            let temp = temp.strip_prefix("temp=").ok_or_else(refuse)?;
            Ok(Where::Point((
                corner.to_string(),
                whole_degrees(path, line, temp)?,
            )))
        }
        [corner, "sample", sample] => {
            let sample = sample.parse::<u32>().map_err(|_| refuse())?;
            Ok(Where::Sample(corner.to_string(), sample))
        }
        _ => Err(refuse()),
    }
}

// Read spec/values.csv from signoff, keeping the corner points of one netlist
pub fn read_values(path: &Path, netlist: &str) -> Result<Figures> {
    let text = read_text(path)?;
    let mut figures = Figures {
        path: path.to_path_buf(),
        ..Figures::default()
    };
    let mut seen = BTreeMap::new();
    let mut chosen = 0;
    for (line, fields) in records(path, &text, &VALUES_HEADER)? {
        let row = name_field(path, line, "row", fields[0])?;
        let place = parse_where(path, line, fields[1])?;
        let value = number(path, line, "value", fields[2])?;
        let unit = fields[3].to_string();
        let from = name_field(path, line, "netlist", fields[4])?;

        // Refuse a repeated line of any netlist
        let spot = match &place {
            Where::Point(key) => label(key),
            Where::Sample(corner, sample) => format!("{corner} sample {sample}"),
        };
        first_time(&mut seen, path, line, row, format!("{spot} ({from})"))?;

        if from != netlist {
            *figures.other_netlists.entry(from.to_string()).or_default() += 1;
            continue;
        }
        chosen += 1;
        match place {
            Where::Sample(..) => figures.samples += 1,
            Where::Point(key) => {
                let figure = Figure { value, unit, line };
                insert(&mut figures, row, key, figure);
                if row.starts_with(HEADROOM) {
                    figures.headroom += 1;
                }
            }
        }
    }
    figures.rows.retain(|row, _| !row.starts_with(HEADROOM));
    if chosen == 0 {
        let others: Vec<&str> = figures.other_netlists.keys().map(String::as_str).collect();
        return Err(Error::CsvFile {
            path: path.to_path_buf(),
            message: format!(
                "it holds no line of netlist '{netlist}' (it holds {})",
                others.join(", ")
            ),
        });
    }
    Ok(figures)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub predicted: f64,
    pub measured: f64,
}

impl Pair {
    // Measured less predicted
    pub fn error(&self) -> f64 {
        self.measured - self.predicted
    }
}

// One row at every point, None where either file lacks it
#[derive(Debug, Clone, PartialEq)]
pub struct RowErrors {
    pub row: String,
    pub unit: String,
    pub judged: bool,
    pub pairs: Vec<Option<Pair>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub row: String,
    pub point: String,
    pub pair: Pair,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub points: Vec<String>,
    pub netlist: String,
    pub rows: Vec<RowErrors>,
    pub notes: Vec<String>,
    pub problems: Vec<String>,
    // Judged rows that lie past the limit at some point, and the problems that say so
    pub over_limit: Vec<String>,
    pub past_limit: usize,
}

// Open-list key that holds a judged row past the limit
pub fn pending_key(row: &str) -> String {
    let short = match row {
        "noise_figure" => "nf",
        other => other,
    };
    format!("limen:check:predict_{short}")
}

// A failed check whose every problem is a judged row past the limit, each on the open list
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Passed,
    Open,
}

impl RowErrors {
    // Largest error by size, the first point on a tie
    pub fn worst(&self) -> Option<(usize, Pair)> {
        let mut worst: Option<(usize, Pair)> = None;
        for (index, pair) in self.pairs.iter().enumerate() {
            let Some(pair) = pair else { continue };
            let larger = match worst {
                Some((_, w)) => pair.error().abs() > w.error().abs(),
                None => true,
            };
            if larger {
                worst = Some((index, *pair));
            }
        }
        worst
    }
}

impl Report {
    pub fn passed(&self) -> bool {
        self.problems.is_empty()
    }

    pub fn row(&self, name: &str) -> Option<&RowErrors> {
        self.rows.iter().find(|row| row.row == name)
    }

    // Worst error of each judged figure that has one
    pub fn worst(&self) -> Vec<Worst> {
        self.rows
            .iter()
            .filter(|row| row.judged)
            .filter_map(|row| {
                row.worst().map(|(index, pair)| Worst {
                    row: row.row.clone(),
                    point: self.points[index].clone(),
                    pair,
                })
            })
            .collect()
    }

    // Error of every row at every point, one line a row
    pub fn table(&self) -> Vec<String> {
        let name_width = self
            .rows
            .iter()
            .map(|row| row.row.len())
            .chain(["row".len()])
            .max()
            .unwrap_or(0);
        let unit_width = self
            .rows
            .iter()
            .map(|row| row.unit.len())
            .chain(["unit".len()])
            .max()
            .unwrap_or(0);
        let widths: Vec<usize> = self.points.iter().map(|p| p.len().max(9)).collect();
        let mut header = format!("{:name_width$}  {:unit_width$}", "row", "unit");
        for (point, width) in self.points.iter().zip(&widths) {
            header += &format!("  {point:>width$}");
        }
        let mut lines = vec![header];
        for row in &self.rows {
            let mut line = format!("{:name_width$}  {:unit_width$}", row.row, row.unit);
            for (pair, width) in row.pairs.iter().zip(&widths) {
                let cell = match pair {
                    Some(pair) => format!("{:+.3}", pair.error()),
                    None => "-".into(),
                };
                line += &format!("  {cell:>width$}");
            }
            lines.push(line.trim_end().to_string());
        }
        lines
    }

    pub fn worst_lines(&self) -> Vec<String> {
        let worst = self.worst();
        self.rows
            .iter()
            .filter(|row| row.judged)
            .map(|row| &row.row)
            .map(|name| match worst.iter().find(|w| w.row == *name) {
                Some(w) => format!(
                    "worst {} error {:+.3} dB at {} (predicted {:.3}, measured {:.3})",
                    w.row,
                    w.pair.error(),
                    w.point,
                    w.pair.predicted,
                    w.pair.measured
                ),
                None => format!("worst {name} error: no point to compare"),
            })
            .collect()
    }
}

fn count(number: usize, noun: &str) -> String {
    if number == 1 {
        format!("1 {noun}")
    } else {
        format!("{number} {noun}s")
    }
}

fn list(names: &[String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.clone(),
        [first @ .., last] => format!("{} and {last}", first.join(", ")),
    }
}

// Points of a row that one file lacks, as a phrase
fn missing_phrase(row: &str, missing: &[String], points: usize, file: &str) -> String {
    if missing.len() == points {
        format!("{row} is missing from {file}")
    } else {
        format!("{row} is missing at {} in {file}", list(missing))
    }
}

// Compare the figures of the two files at the points of the limits file
pub fn compare(limits: &Limits, predicted: &Figures, measured: &Figures, netlist: &str) -> Report {
    let points: Vec<Point> = limits.points();
    let keys: Vec<PointKey> = points
        .iter()
        .map(|p| (p.corner.name.clone(), p.temp))
        .collect();
    let mut notes = Vec::new();
    let mut problems = Vec::new();
    let mut over_limit: Vec<String> = Vec::new();
    let mut past_limit = 0;
    let (predicted_name, measured_name) = (predicted.name(), measured.name());

    // Order rows as the limits file does, then by name
    let common: BTreeSet<&String> = predicted
        .rows
        .keys()
        .filter(|row| measured.rows.contains_key(*row))
        .collect();
    let mut names: Vec<String> = limits
        .rows
        .iter()
        .map(|row| row.name.clone())
        .filter(|name| common.contains(name) || JUDGED.contains(&name.as_str()))
        .collect();
    let rest = common
        .iter()
        .map(|name| name.to_string())
        .chain(JUDGED.iter().map(|name| name.to_string()));
    for name in rest {
        if !names.contains(&name) {
            names.push(name);
        }
    }

    // Note the rows that only one file holds
    let mut single = Vec::new();
    for (figures, other, file) in [
        (predicted, measured, &predicted_name),
        (measured, predicted, &measured_name),
    ] {
        for row in figures.rows.keys() {
            if !other.rows.contains_key(row) && !JUDGED.contains(&row.as_str()) {
                single.push(format!("{row} ({file})"));
            }
        }
    }
    if !single.is_empty() {
        notes.push(format!(
            "rows in one file only, not compared: {}",
            single.join(", ")
        ));
    }

    // Note the lines that were set aside
    let mut aside = Vec::new();
    if measured.samples > 0 {
        aside.push(format!(
            "{} of {measured_name}",
            count(measured.samples, "sample line")
        ));
    }
    let headroom = predicted.headroom + measured.headroom;
    if headroom > 0 {
        aside.push(count(headroom, &format!("{HEADROOM}* line")));
    }
    for (other, lines) in &measured.other_netlists {
        aside.push(format!("{} of netlist {other}", count(*lines, "line")));
    }
    if !aside.is_empty() {
        notes.push(format!("ignored {}", list(&aside)));
    }
    let mut outside = BTreeSet::new();
    for (figures, file) in [(predicted, &predicted_name), (measured, &measured_name)] {
        for (row, at) in &figures.rows {
            if !names.contains(row) {
                continue;
            }
            for key in at.keys().filter(|key| !keys.contains(key)) {
                outside.insert(format!("{} ({file})", label(key)));
            }
        }
    }
    if !outside.is_empty() {
        let outside: Vec<String> = outside.into_iter().collect();
        notes.push(format!(
            "ignored the points that the limits file does not name: {}",
            outside.join(", ")
        ));
    }

    // Pair the figures at each point
    let mut rows = Vec::new();
    for name in names {
        let judged = JUDGED.contains(&name.as_str());
        let mut pairs = Vec::new();
        let mut missing = (Vec::new(), Vec::new());
        let mut unit = None;
        let mut unit_problem = None;
        for (key, point) in keys.iter().zip(&points) {
            let p = predicted.get(&name, key);
            let m = measured.get(&name, key);
            if p.is_none() {
                missing.0.push(point.label());
            }
            if m.is_none() {
                missing.1.push(point.label());
            }
            if let Some(figure) = p.or(m) {
                unit.get_or_insert_with(|| figure.unit.clone());
            }
            let (Some(p), Some(m)) = (p, m) else {
                pairs.push(None);
                continue;
            };
            if p.unit != m.unit && unit_problem.is_none() {
                unit_problem = Some(format!(
                    "{name} at {} is in '{}' in {predicted_name} (line {}) and in '{}' in {measured_name} (line {})",
                    point.label(),
                    p.unit,
                    p.line,
                    m.unit,
                    m.line
                ));
            }
            pairs.push(Some(Pair {
                predicted: p.value,
                measured: m.value,
            }));
        }
        if let Some(problem) = unit_problem {
            problems.push(problem);
        }
        for (lacking, file) in [(&missing.0, &predicted_name), (&missing.1, &measured_name)] {
            if lacking.is_empty() {
                continue;
            }
            let phrase = missing_phrase(&name, lacking, keys.len(), file);
            if judged {
                problems.push(phrase);
            } else {
                notes.push(format!("{phrase}, not compared there"));
            }
        }

        // Hold each judged figure to the limit
        if judged {
            for (pair, point) in pairs.iter().zip(&points) {
                let Some(pair) = pair else { continue };
                if pair.error().abs() > LIMIT_DB {
                    if !over_limit.contains(&name) {
                        over_limit.push(name.clone());
                    }
                    past_limit += 1;
                    problems.push(format!(
                        "{name} differs by {:+.3} dB at {} (predicted {:.3}, measured {:.3}), more than {LIMIT_DB} dB",
                        pair.error(),
                        point.label(),
                        pair.predicted,
                        pair.measured
                    ));
                }
            }
        }
        rows.push(RowErrors {
            row: name,
            unit: unit.unwrap_or_default(),
            judged,
            pairs,
        });
    }
    Report {
        points: points.iter().map(Point::label).collect(),
        netlist: netlist.to_string(),
        rows,
        notes,
        problems,
        over_limit,
        past_limit,
    }
}

// Read the three files and compare them
pub fn check(predictions: &Path, values: &Path, limits: &Path, netlist: &str) -> Result<Report> {
    let path = limits;
    let limits = Limits::load(path)?;
    if limits.points().is_empty() {
        return Err(Error::Invalid(format!(
            "{} names no temperature in any row's at, so it gives no point to compare",
            path.display()
        )));
    }
    let predicted = read_predictions(predictions)?;
    let measured = read_values(values, netlist)?;
    Ok(compare(&limits, &predicted, &measured, netlist))
}

// Print the table, the worst errors and a verdict, and fail on any problem
//
// With an open list, a check whose only problems are judged rows past the limit, each listed
// under its pending key, ends open rather than failed.
pub fn run(
    predictions: &Path,
    values: &Path,
    limits: &Path,
    netlist: &str,
    pending: Option<&Path>,
) -> Result<Outcome> {
    println!(
        "predict: {} against {} (netlist {netlist})",
        predictions.display(),
        values.display()
    );
    let report = match check(predictions, values, limits, netlist)
        .and_then(|report| Ok((report, pending.map(crate::sizing::run::pending_keys).transpose()?)))
    {
        Ok(report) => report,
        Err(error) => {
            println!("predict: FAIL, {error}");
            return Err(error);
        }
    };
    let (report, keys) = report;
    println!("predict: error, measured less predicted, at each point");
    for line in report.table() {
        println!("predict:   {line}");
    }
    for line in report.notes.iter().chain(&report.worst_lines()) {
        println!("predict: {line}");
    }
    let judged = list(&JUDGED.map(String::from));
    if report.passed() {
        println!(
            "predict: PASS, {judged} within {LIMIT_DB} dB of ngspice ({netlist}) at all {} points",
            report.points.len()
        );
        return Ok(Outcome::Passed);
    }
    for problem in &report.problems {
        println!("predict: {problem}");
    }

    // Hold every row past the limit to its pending key
    let only_limits = report.problems.len() == report.past_limit;
    if let (Some(keys), Some(pending)) = (&keys, pending) {
        let unlisted: Vec<String> = report
            .over_limit
            .iter()
            .map(|row| pending_key(row))
            .filter(|key| !keys.contains(key))
            .collect();
        if only_limits && unlisted.is_empty() {
            println!(
                "predict: OPEN, {} past {LIMIT_DB} dB, each listed in {}",
                list(&report.over_limit),
                pending.display()
            );
            return Ok(Outcome::Open);
        }
        if !unlisted.is_empty() {
            println!(
                "predict: {} does not list {}",
                pending.display(),
                list(&unlisted)
            );
        }
    }
    println!(
        "predict: FAIL, {} in {judged} against ngspice ({netlist})",
        count(report.problems.len(), "problem")
    );
    Err(Error::Check(format!(
        "prediction check failed: {}",
        report.problems.join("; ")
    )))
}
