// Margins and acceptance
use std::cmp::Ordering;
use std::collections::BTreeMap;

use serde::Serialize;

use crate::error::{Error, Result};
use crate::limits::{Bound, Limits, Point, Row};
use crate::sizing::dc::Operating;
use crate::sizing::predict::Figures;

// One row's predicted value at one point
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Prediction {
    pub row: String,
    pub corner: String,
    pub temp: i32,
    pub value: f64,
    pub limit: f64,
    pub margin: f64,
    pub unit: String,
}

impl Prediction {
    pub fn holds(&self) -> bool {
        self.margin.is_finite() && self.margin >= 0.0
    }

    pub fn point(&self) -> String {
        format!("{} {} C", self.corner, self.temp)
    }
}

// The predictor's figure for a row, or None where the sizer does not predict it
pub fn figure(row: &Row, figures: &Figures) -> Option<f64> {
    match row.figure.as_str() {
        "ac.gain_min_db" => Some(figures.gain_min_db),
        "ac.bw_mhz" => Some(figures.bw_mhz),
        "ac.s11_max_db" => Some(figures.s11_max_db),
        "noise.nf_db" if row.samples.is_none() => Some(figures.nf_db),
        "hd2.hd2_dbc" => Some(figures.hd2_dbc),
        "op.idd_ma" => Some(figures.idd_ma),
        "op.vce_max_v" => Some(figures.vce_max_v),
        "psrr.psrr_db" => Some(figures.psrr_db),
        _ => None,
    }
}

// Rows the sizer does not predict, and why
pub fn not_predicted(row: &Row) -> Option<&'static str> {
    if !row.temps.is_empty() && figure_known(&row.figure) {
        return None;
    }
    Some(match row.figure.as_str() {
        "noise.nf_db" => "a Monte Carlo figure, which the 40-sample mismatch run gives",
        "hfus_lna.area_um2" => "a layout figure, which the whole-block layout gives",
        _ => "no predictor figure",
    })
}

fn figure_known(figure: &str) -> bool {
    [
        "ac.gain_min_db",
        "ac.bw_mhz",
        "ac.s11_max_db",
        "noise.nf_db",
        "hd2.hd2_dbc",
        "op.idd_ma",
        "op.vce_max_v",
        "psrr.psrr_db",
    ]
    .contains(&figure)
}

pub fn predict(row: &Row, point: &Point, value: f64) -> Prediction {
    Prediction {
        row: row.name.clone(),
        corner: point.corner.name.clone(),
        temp: point.temp,
        value,
        limit: row.limit(),
        margin: row.margin(value),
        unit: row.unit.clone(),
    }
}

// A headroom rule as a row of its own
fn rule(name: &str, bound: Bound, unit: &str) -> Row {
    Row {
        name: format!("headroom:{name}"),
        figure: String::new(),
        bound,
        unit: unit.into(),
        about: String::new(),
        stretch: false,
        samples: None,
        temps: Vec::new(),
    }
}

pub const SATURATION_MARGIN: f64 = 0.1;
pub const P1_VDSAT_MAX: f64 = 0.2;
pub const Q2C_VCE_FLOOR: f64 = 0.45;
pub const TRANSIENT_VCE_MAX: f64 = 1.4;
pub const VCE_LIMIT: f64 = 1.5;

// Current sources and the node whose swing narrows each one's VDS
pub const CURRENT_SOURCES: &[(&str, Option<&str>)] = &[
    ("P1", Some("Y")),
    ("PZ", Some("Z")),
    ("NT", Some("S")),
    ("N4", Some("ZP")),
    ("MPN", None),
    ("MNZ", None),
    ("MPA", None),
    ("MPS_VCAS", None),
    ("MPS_VB1", None),
    ("MPS_VB2", None),
    ("MPS_VG1", None),
    ("MPS_VG2", None),
];

// Headroom rules 7 to 9 and the swing's VCE at one point
pub fn headroom(point: &Point, op: &Operating, figures: &Figures) -> Result<Vec<Prediction>> {
    let swing = |node: &str| {
        figures
            .swing
            .get(node)
            .copied()
            .ok_or_else(|| Error::Invalid(format!("the predictor gives no swing of {node}")))
    };
    let mut out = Vec::new();
    let mos = |name: &str| {
        op.mos
            .get(name)
            .ok_or_else(|| Error::Invalid(format!("the DC model has no {name}")))
    };
    let npn = |name: &str| {
        op.npn
            .get(name)
            .ok_or_else(|| Error::Invalid(format!("the DC model has no {name}")))
    };
    let node = |name: &str| {
        op.nodes
            .get(name)
            .copied()
            .ok_or_else(|| Error::Invalid(format!("the DC model has no node {name}")))
    };

    // Rule 7: every current source saturated with margin, at the swing's worst
    for (name, node) in CURRENT_SOURCES {
        let m = mos(name)?;
        let narrowing = match node {
            Some(node) => swing(node)?,
            None => 0.0,
        };
        let room = m.vds - narrowing - m.vdsat;
        out.push(predict(
            &rule(
                &format!("{name}_saturation"),
                Bound::Min(SATURATION_MARGIN),
                "V",
            ),
            point,
            room,
        ));
    }
    out.push(predict(
        &rule("P1_vdsat", Bound::Max(P1_VDSAT_MAX), "V"),
        point,
        mos("P1")?.vdsat,
    ));

    // Rule 8: the auxiliary stack under Z at the bottom of the swing
    let m2c = mos("M2C")?;
    out.push(predict(
        &rule(
            "M2C_saturation_swing_bottom",
            Bound::Min(SATURATION_MARGIN),
            "V",
        ),
        point,
        m2c.vds - swing("Z-ZC")? - m2c.vdsat,
    ));
    let q2c = npn("Q2C_1")?;
    out.push(predict(
        &rule("Q2C_vce_swing_bottom", Bound::Min(Q2C_VCE_FLOOR), "V"),
        point,
        q2c.vce - swing("ZC-C2")?,
    ));

    // Rule 9: the cascodes' VCE when their lower device is driven hard or cut off
    let vt = 8.617333e-5 * point.temp_k();
    let m1c = mos("M1C")?;
    let bound_q1c = node("VG1")? - m1c.vth - (node("C1")? - vt * 3f64.ln());
    out.push(predict(
        &rule("Q1C_vce_transient", Bound::Max(TRANSIENT_VCE_MAX), "V"),
        point,
        bound_q1c,
    ));
    let bound_q2c = node("VG2")? - m2c.vth - (node("C2")? - vt * 3f64.ln());
    out.push(predict(
        &rule("Q2C_vce_transient", Bound::Max(TRANSIENT_VCE_MAX), "V"),
        point,
        bound_q2c,
    ));

    // VCE of every npn13G2 at the top of the swing
    let mut top = f64::NEG_INFINITY;
    for (name, device) in &op.npn {
        let extra = if name == "Q1" {
            swing("C1-0")?
        } else if name == "Q1C" {
            swing("N1-C1")?
        } else if name.starts_with("Q2C_") {
            swing("ZC-C2")?
        } else if name.starts_with("Q2_") {
            swing("C2-E2_1")?
        } else {
            0.0
        };
        // Carry a VCE that is not a number through to the row, because max would drop it
        let vce = device.vce + extra;
        top = if vce.is_nan() || top.is_nan() {
            f64::NAN
        } else {
            top.max(vce)
        };
    }
    out.push(predict(
        &rule("vce_swing_top", Bound::Max(VCE_LIMIT), "V"),
        point,
        top,
    ));

    // Every device read inside the tables
    let outside = op.bias.values().filter(|b| b.outside_tables).count();
    out.push(predict(
        &rule("outside_tables", Bound::Max(0.0), "devices"),
        point,
        outside as f64,
    ));
    Ok(out)
}

// Every prediction of one design
#[derive(Debug, Clone)]
pub struct Evaluation {
    pub predictions: Vec<Prediction>,
}

impl Evaluation {
    pub fn misses(&self) -> Vec<&Prediction> {
        self.predictions.iter().filter(|p| !p.holds()).collect()
    }

    pub fn accepted(&self) -> bool {
        self.misses().is_empty()
    }

    // Least margin of each row, the first point kept where two are equal
    pub fn worst(&self) -> BTreeMap<String, &Prediction> {
        worst_by_row(&self.predictions)
    }
}

pub fn worst_by_row(predictions: &[Prediction]) -> BTreeMap<String, &Prediction> {
    let mut worst: BTreeMap<String, &Prediction> = BTreeMap::new();
    for p in predictions {
        let keep = match worst.get(&p.row) {
            None => true,
            Some(held) => margin_key(p.margin) < margin_key(held.margin),
        };
        if keep {
            worst.insert(p.row.clone(), p);
        }
    }
    worst
}

// A margin that is not a number counts as the worst of all
fn margin_key(margin: f64) -> f64 {
    if margin.is_nan() {
        f64::NEG_INFINITY
    } else {
        margin
    }
}

// Order of two designs without a scalar cost: fewer misses first, then the worst
// margin of each row in the order of the rows, the first row that differs deciding
pub fn better(a: &Evaluation, b: &Evaluation, rows: &[String]) -> Ordering {
    let (ma, mb) = (a.misses().len(), b.misses().len());
    if ma != mb {
        return ma.cmp(&mb);
    }
    let (wa, wb) = (a.worst(), b.worst());
    for row in rows {
        let (x, y) = match (wa.get(row), wb.get(row)) {
            (Some(x), Some(y)) => (margin_key(x.margin), margin_key(y.margin)),
            _ => continue,
        };
        let missing = |m: f64| m < 0.0;
        if missing(x) || missing(y) {
            match y.total_cmp(&x) {
                Ordering::Equal => continue,
                other => return other,
            }
        }
    }
    Ordering::Equal
}

// Rows of the limits file that the sizer keeps, in their order
pub fn predicted_rows(limits: &Limits) -> Vec<&Row> {
    limits
        .rows
        .iter()
        .filter(|row| not_predicted(row).is_none())
        .collect()
}

// predictions.csv from the committed inputs
pub fn csv(predictions: &[Prediction]) -> String {
    csv_from(
        predictions,
        "designs/hfus_lna.toml, signoff/hfus_lna.limits.toml and tables/",
    )
}

// predictions.csv with a first line that names the inputs it was sized from
pub fn csv_from(predictions: &[Prediction], inputs: &str) -> String {
    let mut text = format!(
        "# generated by limen-sizer size from {inputs}; do not edit\nrow,corner,temp_c,predicted,limit,margin,unit\n"
    );
    for p in predictions {
        text += &format!(
            "{},{},{},{:.6e},{:.6e},{:.6e},{}\n",
            p.row, p.corner, p.temp, p.value, p.limit, p.margin, p.unit
        );
    }
    text
}
