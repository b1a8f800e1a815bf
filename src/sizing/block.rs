// Sized hfus_lna
use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::sizing::lookup::{Material, MosKind};

// Choices a designer makes, from the design file's [sizing] table
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Choices {
    pub topology: String,
    pub limits: String,
    pub q1_nx: u32,
    pub q1c_nx: u32,
    pub q2_units: u32,
    pub q2_nx: u32,
    pub q2c_nx: u32,
    pub diode_nx: u32,
    pub tap_current_ma: f64,
    pub pz_share: f64,
    pub follower_current_ma: f64,
    pub core_current_ua: f64,
    pub core_ratio: u32,
    pub q1_emitter_ohm: f64,
    pub q2_emitter_ohm: f64,
    pub pz_bulk: Bulk,
}

pub const TOPOLOGY: &str = "noise_cancelling_shunt_feedback";

// Net that a pmos bulk is tied to: the supply, so the n-well is shared, or the device's source
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Bulk {
    Vdd,
    Source,
}

impl Bulk {
    pub const NAMES: [&'static str; 2] = ["vdd", "source"];

    // Block net of the bulk for a device whose source is on the given net
    pub fn net<'a>(self, source: &'a str) -> &'a str {
        match self {
            Bulk::Vdd => "VDD",
            Bulk::Source => source,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct MosSize {
    #[serde(skip)]
    pub kind: MosKind,
    pub w: f64,
    pub l: f64,
    pub ng: u32,
}

impl MosSize {
    // Two fingers, as the device cells draw a drawn cell's MOS
    pub fn two_fingers(kind: MosKind, w: f64, l: f64) -> MosSize {
        let finger = round_to(w.max(1.0e-6) / 2.0, 0.01e-6);
        MosSize {
            kind,
            w: 2.0 * finger,
            l: round_to(l, 0.01e-6),
            ng: 2,
        }
    }

    // Split a total width into fingers of at most 10 um
    pub fn new(kind: MosKind, w: f64, l: f64) -> MosSize {
        let w = w.max(0.5e-6);
        let ng = (w / 10e-6).ceil().max(1.0) as u32;
        let finger = round_to(w / f64::from(ng), 0.01e-6);
        MosSize {
            kind,
            w: finger * f64::from(ng),
            l: round_to(l, 0.01e-6),
            ng,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Resistor {
    #[serde(skip)]
    pub material: Material,
    pub w: f64,
    pub l: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Capacitor {
    pub w: f64,
    pub l: f64,
}

// A bias voltage: diodes in series with a resistor, fed by a mirror output and decoupled
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Stack {
    pub line: String,
    pub diodes: u32,
    pub current_ratio: f64,
    pub resistor: Resistor,
    pub feeder: MosSize,
    pub decoupling: Capacitor,
}

// A first-order RC filter on one mirror gate line
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Filter {
    pub line: String,
    pub resistor: Resistor,
    pub capacitor: Capacitor,
    // Node the capacitor returns to
    pub ground: String,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sizes {
    pub q1_nx: u32,
    pub q1c_nx: u32,
    pub q2_units: u32,
    pub q2_nx: u32,
    pub q2c_nx: u32,
    pub diode_nx: u32,
    pub q1_emitter_ohm: f64,
    pub q2_emitter_ohm: f64,
    pub m1c: MosSize,
    pub p1: MosSize,
    pub nt: MosSize,
    pub m2c: MosSize,
    pub m4: MosSize,
    pub n4: MosSize,
    pub pz: MosSize,
    // PZ's own degenerated reference, fed from the nmos line
    pub pz_degeneration: Resistor,
    pub pz_reference: MosSize,
    pub pz_reference_degeneration: Resistor,
    pub pz_feeder: MosSize,
    // Bulk of PZ and of its reference MPZR, one choice so that the mirror tracks
    pub pz_bulk: Bulk,
    pub rsh: Resistor,
    pub rf2: Resistor,
    pub re: Resistor,
    pub r4: Resistor,
    pub core_ratio: u32,
    pub rref: Resistor,
    pub core_pmos: MosSize,
    pub core_cascode: MosSize,
    pub nmos_feeder: MosSize,
    pub nmos_reference: MosSize,
    pub stacks: Vec<Stack>,
    pub filters: Vec<Filter>,
    pub startup_resistor: Resistor,
    pub startup_pull: MosSize,
    pub startup_sense: MosSize,
    // Why each value was chosen, by name
    pub laws: BTreeMap<String, String>,
}

impl Sizes {
    pub fn stack(&self, line: &str) -> &Stack {
        self.stacks
            .iter()
            .find(|s| s.line == line)
            .unwrap_or_else(|| panic!("no bias stack for {line}"))
    }
}

pub fn round_to(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

// SPICE form of a length in metres, to 5 nm
pub fn metres(value: f64) -> String {
    let nm = (value * 1e9 / 5.0).round() as i64 * 5;
    if nm % 1000 == 0 {
        format!("{}u", nm / 1000)
    } else {
        let text = format!("{:.3}", nm as f64 / 1000.0);
        let text = text.trim_end_matches('0').trim_end_matches('.');
        format!("{text}u")
    }
}
