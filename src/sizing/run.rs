// The size command
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Serialize;

use crate::error::{Error, Result};
use crate::files::{read_text, write_text};
use crate::limits::{Limits, Point};
use crate::sizing::accept::{self, Evaluation, Prediction};
use crate::sizing::block::{Bulk, Choices, Sizes, TOPOLOGY};
use crate::sizing::dc::{self, Bias, Conditions};
use crate::sizing::laws::{self, Context, Knobs};
use crate::sizing::lookup::Library;
use crate::sizing::predict::{self, Bench, Figures};
use crate::sizing::report::{self, DeviceEntry};

pub struct Options {
    pub design: PathBuf,
    pub tables: PathBuf,
    pub build: PathBuf,
    pub pending: PathBuf,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Accepted,
    // No design held every row; every miss is on the pending list
    Missed,
}

// Gain targets tried in turn, the highest first for HD2 and noise
pub const GAIN_TARGETS_DB: [f64; 4] = [24.0, 22.0, 20.0, 18.0];

#[derive(Debug, Clone, Serialize)]
struct PointRecord {
    corner: String,
    temp_c: i32,
    nodes_v: BTreeMap<String, f64>,
    supply_ma: BTreeMap<String, f64>,
    idd_ma: f64,
    devices: BTreeMap<String, Bias>,
    figures: Figures,
}

#[derive(Debug, Clone, Serialize)]
struct SizingFile<'a> {
    generator: String,
    block: &'a str,
    accepted: bool,
    design_point: String,
    gain_target_db: f64,
    choices: &'a Choices,
    laws: &'a BTreeMap<String, String>,
    devices: Vec<DeviceEntry>,
    points: Vec<PointRecord>,
}

// Design file's [sizing] table
pub fn load_choices(path: &Path) -> Result<Choices> {
    let text = read_text(path)?;
    let fail = |message: String| Error::Design {
        path: path.to_path_buf(),
        message,
    };
    let value: toml::Table =
        toml::from_str(&text).map_err(|e| fail(crate::error::toml_message(&e, &text)))?;
    let table = value
        .get("sizing")
        .ok_or_else(|| fail("it has no [sizing] table of design choices".into()))?;

    // Refuse an unknown bulk by its key, which the parser's own message leaves out
    for key in ["pz_bulk"] {
        if let Some(value) = table.get(key) {
            if !value
                .as_str()
                .is_some_and(|name| Bulk::NAMES.contains(&name))
            {
                return Err(fail(format!(
                    "[sizing] {key} = {value}, but a bulk is tied to \"{}\" or \"{}\"",
                    Bulk::NAMES[0],
                    Bulk::NAMES[1]
                )));
            }
        }
    }
    let choices: Choices = table
        .clone()
        .try_into()
        .map_err(|e: toml::de::Error| fail(format!("[sizing]: {}", e.message().trim())))?;
    check_choices(&choices).map_err(fail)?;
    Ok(choices)
}

fn check_choices(c: &Choices) -> std::result::Result<(), String> {
    if c.topology != TOPOLOGY {
        return Err(format!(
            "[sizing] topology '{}' is not '{TOPOLOGY}'",
            c.topology
        ));
    }
    for (name, nx) in [
        ("q1_nx", c.q1_nx),
        ("q1c_nx", c.q1c_nx),
        ("q2_nx", c.q2_nx),
        ("q2c_nx", c.q2c_nx),
        ("diode_nx", c.diode_nx),
    ] {
        if ![1, 4, 9, 10].contains(&nx) {
            return Err(format!(
                "[sizing] {name} = {nx}, but the tables hold Nx = 1, 4, 9 and 10 only"
            ));
        }
    }
    if c.q2_units == 0 || c.core_ratio < 2 {
        return Err("[sizing] q2_units must be at least 1 and core_ratio at least 2".into());
    }
    for (name, v) in [
        ("tap_current_ma", c.tap_current_ma),
        ("follower_current_ma", c.follower_current_ma),
        ("core_current_ua", c.core_current_ua),
    ] {
        if !(v > 0.0 && v.is_finite()) {
            return Err(format!("[sizing] {name} must be positive, not {v}"));
        }
    }
    for (name, v) in [
        ("q1_emitter_ohm", c.q1_emitter_ohm),
        ("q2_emitter_ohm", c.q2_emitter_ohm),
    ] {
        if !(v >= 0.0 && v.is_finite()) {
            return Err(format!("[sizing] {name} must not be negative, not {v}"));
        }
    }
    if !(0.0..=1.0).contains(&c.pz_share) {
        return Err(format!(
            "[sizing] pz_share = {} must lie between 0 and 1",
            c.pz_share
        ));
    }
    Ok(())
}

// Rows of the pending list by key
pub fn pending_keys(path: &Path) -> Result<Vec<String>> {
    let text = read_text(path)?;
    Ok(text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next().map(str::to_string))
        .collect())
}

// Pending key that must hold a miss of a row
pub fn pending_key(row: &str) -> String {
    match row.strip_prefix("headroom:") {
        Some(_) => "limen:check:headroom".into(),
        None => format!("hfus_lna:spec:{row}"),
    }
}

pub struct Sized {
    pub sizes: Sizes,
    pub evaluation: Evaluation,
    pub records: Vec<(Point, dc::Operating, Figures)>,
    pub gain_db: f64,
}

// Predict every row at every point for one sized design
pub fn evaluate(
    cx: &Context,
    limits: &Limits,
    sizes: &Sizes,
    quiet: bool,
) -> Result<(Evaluation, Vec<(Point, dc::Operating, Figures)>)> {
    let rows = accept::predicted_rows(limits);
    let mut predictions = Vec::new();
    let mut records = Vec::new();
    for point in cx.points {
        let op = dc::solve(cx.library, point, sizes, &cx.conditions)?;
        let bench = Bench::from_point(point)?;
        let figures = predict::figures(point, sizes, &op, &bench, cx.library)?;
        for row in &rows {
            if row.temps.contains(&point.temp) {
                let value = accept::figure(row, &figures).unwrap();
                predictions.push(accept::predict(row, point, value));
            }
        }
        predictions.extend(accept::headroom(point, &op, &figures)?);
        if !quiet {
            eprintln!(
                "size:   {:<16} gain {:6.2} dB  S11 {:7.2} dB  BW {:5.0} MHz  NF {:5.2} dB  HD2 {:6.2} dBc  IDD {:5.2} mA  VCE {:4.2} V",
                point.label(),
                figures.gain_min_db,
                figures.s11_max_db,
                figures.bw_mhz,
                figures.nf_db,
                figures.hd2_dbc,
                figures.idd_ma,
                figures.vce_max_v
            );
        }
        records.push((point.clone(), op, figures));
    }
    Ok((Evaluation { predictions }, records))
}

pub fn context<'a>(
    library: &'a Library,
    choices: &'a Choices,
    points: &'a [Point],
) -> Result<Context<'a>> {
    let design = points
        .iter()
        .find(|p| p.corner.mos == "mos_tt" && p.temp == 27)
        .ok_or_else(|| {
            Error::Invalid("the limits file has no typical corner at 27 C to size at".into())
        })?;
    Ok(Context {
        library,
        choices,
        points,
        design,
        rsource: design.corner.param("rsource")?,
        conditions: Conditions {
            rload: design.corner.param("rload")?,
        },
    })
}

// Size at each gain target in turn and keep the first design that holds every row
pub fn search(cx: &Context, limits: &Limits) -> Result<Sized> {
    let order: Vec<String> = limits.rows.iter().map(|r| r.name.clone()).collect();
    let mut best: Option<Sized> = None;
    let mut failures = Vec::new();
    for gain_db in GAIN_TARGETS_DB {
        eprintln!(
            "size: sizing for {gain_db:.0} dB from the EMF at {}",
            cx.design.label()
        );
        let attempt = laws::size(cx, Knobs { gain_db }).and_then(|sizes| {
            let (evaluation, records) = evaluate(cx, limits, &sizes, false)?;
            Ok(Sized {
                sizes,
                evaluation,
                records,
                gain_db,
            })
        });
        let sized = match attempt {
            Ok(sized) => sized,
            Err(error) => {
                eprintln!("size:   no design at {gain_db:.0} dB: {error}");
                failures.push(format!("{gain_db:.0} dB: {error}"));
                continue;
            }
        };
        let misses = sized.evaluation.misses().len();
        let worst = sized.evaluation.worst();
        let summary: Vec<String> = worst
            .iter()
            .filter(|(_, p)| !p.holds())
            .map(|(row, p)| format!("{row} {:.3} at {}", p.margin, p.point()))
            .collect();
        eprintln!(
            "size:   {misses} misses at {gain_db:.0} dB; least margins of the missing rows: {}",
            summary.join(", ")
        );
        if sized.evaluation.accepted() {
            return Ok(sized);
        }
        let keep = match &best {
            None => true,
            Some(held) => {
                accept::better(&sized.evaluation, &held.evaluation, &order) == Ordering::Less
            }
        };
        if keep {
            best = Some(sized);
        }
    }
    best.ok_or_else(|| {
        Error::Invalid(format!(
            "no gain target gives a design: {}",
            failures.join("; ")
        ))
    })
}

pub fn run(options: &Options) -> Result<Outcome> {
    let choices = load_choices(&options.design)?;
    let limits = Limits::load(Path::new(&choices.limits))?;
    if !options.tables.is_dir() {
        return Err(Error::Invalid(format!(
            "no tables folder at {}; run make tables",
            options.tables.display()
        )));
    }
    let pending = pending_keys(&options.pending)?;
    let library = Library::open(&options.tables);
    let points = limits.points();
    let cx = context(&library, &choices, &points)?;
    let sized = search(&cx, &limits)?;
    let accepted = sized.evaluation.accepted();

    // Write sizing.json and predictions.csv
    let folder = options.build.join("hfus_lna");
    let file = SizingFile {
        generator: format!(
            "limen-sizer size from {}, {} and {}; do not edit",
            options.design.display(),
            choices.limits,
            options.tables.display()
        ),
        block: "hfus_lna",
        accepted,
        design_point: cx.design.label(),
        gain_target_db: sized.gain_db,
        choices: &choices,
        laws: &sized.sizes.laws,
        devices: report::devices(&sized.sizes),
        points: sized
            .records
            .iter()
            .map(|(point, op, figures)| PointRecord {
                corner: point.corner.name.clone(),
                temp_c: point.temp,
                nodes_v: op.nodes.clone(),
                supply_ma: op
                    .supply
                    .iter()
                    .map(|(k, v)| (k.clone(), v * 1e3))
                    .collect(),
                idd_ma: op.idd * 1e3,
                devices: op.bias.clone(),
                figures: figures.clone(),
            })
            .collect(),
    };
    let json = serde_json::to_string_pretty(&file).map_err(|e| Error::Invalid(e.to_string()))?;
    write_text(&folder.join("sizing.json"), &(json + "\n"))?;
    write_text(
        &folder.join("predictions.csv"),
        &accept::csv_from(
            &sized.evaluation.predictions,
            &format!(
                "{}, {} and {}",
                options.design.display(),
                choices.limits,
                options.tables.display()
            ),
        ),
    )?;

    // Print the worst margin of each row and the misses
    print_table(&sized.evaluation.predictions, &points);
    for row in &limits.rows {
        if let Some(reason) = accept::not_predicted(row) {
            println!("not predicted: {} ({reason})", row.name);
        }
    }
    println!(
        "size: wrote {} and {}",
        folder.join("sizing.json").display(),
        folder.join("predictions.csv").display()
    );
    if accepted {
        println!(
            "size: every row holds at every point at {:.0} dB",
            sized.gain_db
        );
        return Ok(Outcome::Accepted);
    }
    let mut unlisted = Vec::new();
    for miss in sized.evaluation.misses() {
        let key = pending_key(&miss.row);
        let listed = pending.iter().any(|p| *p == key);
        println!(
            "miss: {} at {}: {:.4} {} against {:.4} (margin {:.4}){}",
            miss.row,
            miss.point(),
            miss.value,
            miss.unit,
            miss.limit,
            miss.margin,
            if listed {
                String::new()
            } else {
                format!(", and {key} is not in {}", options.pending.display())
            }
        );
        if !listed && !unlisted.contains(&key) {
            unlisted.push(key);
        }
    }
    if !unlisted.is_empty() {
        return Err(Error::Check(format!(
            "the best design misses rows that {} does not list: {}",
            options.pending.display(),
            unlisted.join(", ")
        )));
    }
    println!(
        "size: no design holds every row; the best one is written, and every miss is listed in {}",
        options.pending.display()
    );
    Ok(Outcome::Missed)
}

fn print_table(predictions: &[Prediction], points: &[Point]) {
    let mut names: Vec<String> = Vec::new();
    for p in predictions {
        if !names.contains(&p.row) {
            names.push(p.row.clone());
        }
    }
    let mut header = format!("{:<36}", "margin");
    for point in points {
        header += &format!(
            " {:>10}",
            format!(
                "{}{}",
                &point.corner.name[..4.min(point.corner.name.len())],
                point.temp
            )
        );
    }
    println!("{header}");
    for name in &names {
        let mut line = format!("{name:<36}");
        for point in points {
            let cell = predictions
                .iter()
                .find(|p| &p.row == name && p.corner == point.corner.name && p.temp == point.temp)
                .map(|p| format!("{:>9.3}{}", p.margin, if p.holds() { " " } else { "!" }))
                .unwrap_or_else(|| format!("{:>10}", "-"));
            line += &format!(" {cell}");
        }
        println!("{line}");
    }
}
