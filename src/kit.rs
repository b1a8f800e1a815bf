// IHP SG13G2 facts
use serde::Serialize;

use crate::error::{Error, Result};

pub const KIT: &str = "ihp-sg13g2";

// Device models
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum CellKind {
    Npn,
    Nmos,
    Pmos,
    Resistor,
    Capacitor,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceCell {
    Drawn { pcell: &'static str },
    // Reason why no device cell draws the model, to follow "because"
    NotDrawn(&'static str),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Model {
    pub name: &'static str,
    pub kind: CellKind,
    // Subcircuit pins in netlist order
    pub pins: &'static [&'static str],
    // Substrate or body pin, which carries no DC current
    pub body: Option<&'static str>,
    // Instance parameters that a design may set
    pub params: &'static [&'static str],
    pub cell: DeviceCell,
}

const THICK_OXIDE_ONLY: &str = "the wrapper draws only thick-oxide MOS";

pub const DEVICE_MODELS: &[Model] = &[
    Model {
        name: "npn13G2",
        kind: CellKind::Npn,
        pins: &["c", "b", "e", "bn"],
        body: Some("bn"),
        params: &["Nx", "le", "we"],
        cell: DeviceCell::Drawn { pcell: "npn13G2" },
    },
    Model {
        name: "sg13_hv_nmos",
        kind: CellKind::Nmos,
        pins: &["d", "g", "s", "b"],
        body: Some("b"),
        params: &["w", "l", "ng"],
        cell: DeviceCell::Drawn { pcell: "nmosHV" },
    },
    Model {
        name: "sg13_hv_pmos",
        kind: CellKind::Pmos,
        pins: &["d", "g", "s", "b"],
        body: Some("b"),
        params: &["w", "l", "ng"],
        cell: DeviceCell::Drawn { pcell: "pmosHV" },
    },
    Model {
        name: "sg13_lv_nmos",
        kind: CellKind::Nmos,
        pins: &["d", "g", "s", "b"],
        body: Some("b"),
        params: &["w", "l", "ng"],
        cell: DeviceCell::NotDrawn(THICK_OXIDE_ONLY),
    },
    Model {
        name: "sg13_lv_pmos",
        kind: CellKind::Pmos,
        pins: &["d", "g", "s", "b"],
        body: Some("b"),
        params: &["w", "l", "ng"],
        cell: DeviceCell::NotDrawn(THICK_OXIDE_ONLY),
    },
    Model {
        name: "rppd",
        kind: CellKind::Resistor,
        pins: &["1", "2", "bn"],
        body: Some("bn"),
        params: &["w", "l", "b"],
        cell: DeviceCell::Drawn { pcell: "rppd" },
    },
    Model {
        name: "rsil",
        kind: CellKind::Resistor,
        pins: &["1", "2", "bn"],
        body: Some("bn"),
        params: &["w", "l", "b"],
        cell: DeviceCell::Drawn { pcell: "rsil" },
    },
    Model {
        name: "cap_cmim",
        kind: CellKind::Capacitor,
        pins: &["PLUS", "MINUS"],
        body: None,
        params: &["w", "l"],
        cell: DeviceCell::NotDrawn(
            "its plates are on Metal5 and TopMetal1, above the Metal2 access that device cells give",
        ),
    },
];

pub fn model(name: &str) -> Option<&'static Model> {
    DEVICE_MODELS.iter().find(|model| model.name == name)
}

pub fn check_kit(name: &str) -> Result<()> {
    if name == KIT {
        Ok(())
    } else {
        Err(Error::UnknownKit(name.to_string()))
    }
}

pub fn is_resistor(model_name: &str) -> bool {
    model(model_name).is_some_and(|model| model.kind == CellKind::Resistor)
}

pub fn model_pins(model_name: &str) -> Option<&'static [&'static str]> {
    model(model_name).map(|model| model.pins)
}

// Layout layers and routing rules, lengths in nm
//
// Rule codes are the SG13G2 layout rules'; current limits are the process specification's
// electromigration limits for 11 years at 105 C.

pub type GdsLayer = (i16, i16);

pub const GRID: i64 = 5;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Metal {
    pub name: &'static str,
    pub drawing: GdsLayer,
    pub pin: GdsLayer,
    pub text: GdsLayer,
    pub width_min: i64,
    pub space: i64,
    pub wide: i64,
    pub space_wide: i64,
    pub huge: i64,
    pub space_huge: i64,
    pub current_per_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cut {
    pub name: &'static str,
    pub drawing: GdsLayer,
    pub size: i64,
    pub space: i64,
    pub space_array: i64,
    pub enclosure: i64,
    pub current: f64,
}

impl Metal {
    // Spacing to a shape of width other, for runs longer than 10 um
    pub fn spacing(&self, width: i64, other: i64) -> i64 {
        let widest = width.max(other);
        if widest > self.huge {
            self.space_huge
        } else if widest > self.wide {
            self.space_wide
        } else {
            self.space
        }
    }

    // Width that carries current_ma, rounded up to 10 nm
    pub fn width_for(&self, current_ma: f64) -> i64 {
        let width = (current_ma / self.current_per_um * 1000.0).ceil() as i64;
        let width = (width + 9) / 10 * 10;
        width.max(self.width_min)
    }
}

impl Cut {
    pub fn count_for(&self, current_ma: f64) -> usize {
        (current_ma / self.current).ceil().max(1.0) as usize
    }
}

pub const METAL1: Metal = Metal {
    name: "Metal1",
    drawing: (8, 0),
    pin: (8, 2),
    text: (8, 25),
    width_min: 160,      // M1.a
    space: 180,          // M1.b
    wide: 300,           // M1.e
    space_wide: 220,     // M1.e
    huge: 10_000,        // M1.f
    space_huge: 600,     // M1.f
    current_per_um: 1.0, // JMAXM1
};

pub const METAL2: Metal = Metal {
    name: "Metal2",
    drawing: (10, 0),
    pin: (10, 2),
    text: (10, 25),
    width_min: 200,      // Mn.a
    space: 210,          // Mn.b
    wide: 390,           // Mn.e
    space_wide: 240,     // Mn.e
    huge: 10_000,        // Mn.f
    space_huge: 600,     // Mn.f
    current_per_um: 2.0, // JMAXM2
};

// Metal3 shares the Mn rules and the current limit of Metal2
pub const METAL3: Metal = Metal {
    name: "Metal3",
    drawing: (30, 0),
    pin: (30, 2),
    text: (30, 25),
    ..METAL2
};

// Enclosure is the Activ value, which also covers M1.c1
pub const CONT: Cut = Cut {
    name: "Cont",
    drawing: (6, 0),
    size: 160,        // Cnt.a
    space: 180,       // Cnt.b
    space_array: 200, // Cnt.b1, over 4 rows and 4 columns
    enclosure: 70,    // Cnt.c
    current: 0.3,
};

pub const VIA1: Cut = Cut {
    name: "Via1",
    drawing: (19, 0),
    size: 190,        // V1.a
    space: 220,       // V1.b
    space_array: 290, // V1.b1, over 3 rows and 3 columns
    enclosure: 50,    // V1.c1 and Mn.c1
    current: 0.4,
};

// Enclosure is the endcap value on every side, so no via needs a side treated apart
pub const VIA2: Cut = Cut {
    name: "Via2",
    drawing: (29, 0),
    size: 190,        // Vn.a
    space: 220,       // Vn.b
    space_array: 290, // Vn.b1, over 3 rows and 3 columns
    enclosure: 50,    // Vn.c1 and Mn.c1
    current: 0.4,     // JMAXVIA2
};

// Sheet and via resistance, SG13G2 process specification Rev. 1.2, sections 2.13 and 2.14
// (RSMET2 and RSMET3 in ohm per square, RVIA2 in ohm per via)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sheet {
    pub name: &'static str,
    pub metal2: f64,
    pub metal3: f64,
    pub via2: f64,
}

pub const SHEET_MIN: Sheet = Sheet {
    name: "min",
    metal2: 0.073,
    metal3: 0.073,
    via2: 5.0,
};

pub const SHEET_TARGET: Sheet = Sheet {
    name: "target",
    metal2: 0.088,
    metal3: 0.088,
    via2: 9.0,
};

pub const SHEET_MAX: Sheet = Sheet {
    name: "max",
    metal2: 0.103,
    metal3: 0.103,
    via2: 20.0,
};

// Substrate and body pins carry no DC current
pub fn is_body_pin(model: &str, pin: &str) -> bool {
    self::model(model).is_some_and(|model| model.body == Some(pin))
}
