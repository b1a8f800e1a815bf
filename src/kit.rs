// IHP SG13G2 facts
use crate::error::{Error, Result};

pub const KIT: &str = "ihp-sg13g2";

// Device models and their ordered subcircuit pins
pub const MODELS: &[(&str, &[&str])] = &[
    ("npn13G2", &["c", "b", "e", "bn"]),
    ("sg13_hv_nmos", &["d", "g", "s", "b"]),
    ("sg13_hv_pmos", &["d", "g", "s", "b"]),
    ("sg13_lv_nmos", &["d", "g", "s", "b"]),
    ("sg13_lv_pmos", &["d", "g", "s", "b"]),
    ("rppd", &["1", "2", "bn"]),
    ("rsil", &["1", "2", "bn"]),
    ("cap_cmim", &["PLUS", "MINUS"]),
];

pub fn check_kit(name: &str) -> Result<()> {
    if name == KIT {
        Ok(())
    } else {
        Err(Error::UnknownKit(name.to_string()))
    }
}

pub fn model_pins(model: &str) -> Option<&'static [&'static str]> {
    MODELS
        .iter()
        .find(|(name, _)| *name == model)
        .map(|(_, pins)| *pins)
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

// Substrate and body pins carry no DC current
pub const BODY_PINS: &[(&str, &str)] = &[
    ("npn13G2", "bn"),
    ("sg13_hv_nmos", "b"),
    ("sg13_hv_pmos", "b"),
    ("sg13_lv_nmos", "b"),
    ("sg13_lv_pmos", "b"),
    ("rppd", "bn"),
    ("rsil", "bn"),
];

pub fn is_body_pin(model: &str, pin: &str) -> bool {
    BODY_PINS.iter().any(|(m, p)| *m == model && *p == pin)
}
