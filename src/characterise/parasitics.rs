// MOS junction and parasitic resistance sweeps
use super::{output, Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

// Drain junction of one MOS device against its reverse bias, split into the parts per
// drawn area, per drawn perimeter and per gate width that PSP's JUNCAP2 sums, and the
// coefficients of the gate and bulk resistances that the kit's model cards scale with
// w, l and ng
pub struct Parasitics {
    pub device: &'static str,
    pub model: &'static str,
    pub library: &'static str,
    pub pmos: bool,
    pub reverse_v: f64,
}

const SECTIONS: &[&str] = &["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"];

// Reverse bias steps
pub const STEP_V: f64 = 0.1;

// Reference geometry: 10 um of width, the kit's one-finger diffusion, and each part doubled
pub const WIDTH_M: f64 = 10e-6;
pub const AREA_M2: f64 = 3.4e-12;
pub const PERIMETER_M: f64 = 20.68e-6;

pub const DATA_FILE: &str = "parasitics.txt";

// Reference length of every instance
pub const LENGTH_M: f64 = 1e-6;

pub const COLUMNS: [&str; 12] = [
    "vdb_v",
    "c_area_f_m2",
    "c_perimeter_f_m",
    "c_width_f_m",
    "rg_square_ohm",
    "rg_edge_ohm_m",
    "rg_contact_ohm",
    "rbulk_ohm_m",
    "rwell_ohm_m",
    "rjun_ohm",
    "cfr_one_f",
    "cfr_two_f",
];

// PSP resistance values, which the model gives for one finger scaled by the finger count.
// Each instance's outer fringe capacitance, lp_cfr, is for one finger as well.
const RESISTANCES: [&str; 4] = ["lp_rg", "lp_rbulk", "lp_rwell", "lp_rjund"];

impl Parasitics {
    pub const LV_NMOS: Parasitics = Parasitics {
        device: "sg13_lv_nmos_parasitics",
        model: "sg13_lv_nmos",
        library: "cornerMOSlv.lib",
        pmos: false,
        reverse_v: 1.5,
    };
    pub const LV_PMOS: Parasitics = Parasitics {
        device: "sg13_lv_pmos_parasitics",
        model: "sg13_lv_pmos",
        library: "cornerMOSlv.lib",
        pmos: true,
        reverse_v: 1.5,
    };
    pub const HV_NMOS: Parasitics = Parasitics {
        device: "sg13_hv_nmos_parasitics",
        model: "sg13_hv_nmos",
        library: "cornerMOShv.lib",
        pmos: false,
        reverse_v: 3.6,
    };
    pub const HV_PMOS: Parasitics = Parasitics {
        device: "sg13_hv_pmos_parasitics",
        model: "sg13_hv_pmos",
        library: "cornerMOShv.lib",
        pmos: true,
        reverse_v: 3.6,
    };

    // Instances: reference, twice the area, twice the perimeter, twice the width, and
    // twice the width in two fingers
    fn instances() -> [(f64, f64, f64, u32); 5] {
        [
            (WIDTH_M, AREA_M2, PERIMETER_M, 1),
            (WIDTH_M, 2.0 * AREA_M2, PERIMETER_M, 1),
            (WIDTH_M, AREA_M2, 2.0 * PERIMETER_M, 1),
            (2.0 * WIDTH_M, AREA_M2, PERIMETER_M, 1),
            (2.0 * WIDTH_M, AREA_M2, PERIMETER_M, 2),
        ]
    }

    pub fn vector(&self, instance: usize, name: &str) -> String {
        format!("@n.x{instance}.n{}[{name}]", self.model)
    }

    fn saved(&self) -> Vec<String> {
        let mut vectors: Vec<String> = (1..=4).map(|k| self.vector(k, "cjd")).collect();
        for name in RESISTANCES {
            vectors.push(self.vector(1, name));
        }
        vectors.push(self.vector(4, "lp_rg"));
        vectors.push(self.vector(5, "lp_rg"));
        vectors.push(self.vector(1, "lp_cfr"));
        vectors.push(self.vector(5, "lp_cfr"));
        vectors
    }
}

impl Family for Parasitics {
    fn device(&self) -> &'static str {
        self.device
    }

    fn library(&self) -> &'static str {
        self.library
    }

    fn sections(&self) -> &'static [&'static str] {
        SECTIONS
    }

    // Gate, source and bulk at ground and the drain swept into reverse bias. The explicit
    // as, ad, ps and pd take the place of the kit's finger formulas.
    fn deck(&self, job: &Job) -> String {
        let mut deck = job.deck_header();
        deck += "vd d 0 0\n";
        for (index, (w, area, perimeter, ng)) in Parasitics::instances().iter().enumerate() {
            deck += &format!(
                "x{} d 0 0 0 {} w={w:e} l={LENGTH_M:e} ng={ng} as={area:e} ad={area:e} ps={perimeter:e} pd={perimeter:e}\n",
                index + 1,
                self.model
            );
        }
        deck += ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n";
        let vectors = self.saved();
        deck += &format!("save v(d) {}\n", vectors.join(" "));
        let sign = if self.pmos { -1.0 } else { 1.0 };
        deck += &format!(
            "dc vd 0 {} {}\n",
            sign * self.reverse_v,
            sign * STEP_V
        );
        deck += &format!("wrdata {DATA_FILE} v(d) {}\n", vectors.join(" "));
        deck + DECK_END
    }

    fn table(&self, _job: &Job, run: &Run) -> Result<Table> {
        let (names, rows) = output::wrdata(&run.file(DATA_FILE)?)?;
        let find = |name: &str| -> Result<usize> {
            names
                .iter()
                .position(|n| n == name)
                .ok_or_else(|| Error::Characterise(format!("{DATA_FILE} has no vector '{name}'")))
        };
        let drain = find("v(d)")?;
        let columns: Vec<usize> = self
            .saved()
            .iter()
            .map(|name| find(name))
            .collect::<Result<_>>()?;
        let points = (self.reverse_v / STEP_V).round() as usize + 1;
        if rows.len() != points {
            return Err(Error::Characterise(format!(
                "{DATA_FILE} holds {} bias points, not {points}",
                rows.len()
            )));
        }

        let mut table = Table::new("", &[], "vdb_v", &COLUMNS);
        for row in &rows {
            let vdb = (row[drain].abs() / STEP_V).round() * STEP_V;
            // The lv model cards switch every parasitic resistance off outside rfmode
            let c: Vec<f64> = columns.iter().map(|&k| row[k]).collect();
            let capacitances = &c[..4];
            if c.iter().any(|value| !value.is_finite() || *value < 0.0)
                || capacitances.iter().any(|value| *value <= 0.0)
            {
                return Err(Error::Characterise(format!(
                    "{DATA_FILE}: at {vdb} V the capacitances and resistances are {c:?}"
                )));
            }

            // Take the outer fringe of 10 um in one and in two fingers from lp_cfr
            // Split the gate resistance of one finger into its square, edge and contact
            // parts, each of the kit's resistances being ng times the device's own
            let (rg, rbulk, rwell, rjun) = (c[4], c[5], c[6], c[7]);
            let (rg_wide, rg_two) = (c[8], c[9] / 2.0);
            let squares = WIDTH_M / LENGTH_M;
            let square = (rg_wide - rg) / squares;
            let per_finger = 2.0 * (rg - rg_two);
            let contact = rg - per_finger;
            let edge = (per_finger - square * squares) * LENGTH_M;
            table.push(&[
                ("vdb_v", vdb),
                ("c_area_f_m2", (c[1] - c[0]) / AREA_M2),
                ("c_perimeter_f_m", (c[2] - c[0]) / PERIMETER_M),
                ("c_width_f_m", (c[3] - c[0]) / WIDTH_M),
                ("rg_square_ohm", square),
                ("rg_edge_ohm_m", edge),
                ("rg_contact_ohm", contact),
                ("rbulk_ohm_m", rbulk * WIDTH_M),
                ("rwell_ohm_m", rwell * WIDTH_M),
                ("rjun_ohm", rjun * WIDTH_M / LENGTH_M),
                ("cfr_one_f", c[10]),
                ("cfr_two_f", 2.0 * c[11]),
            ])?;
        }
        Ok(table)
    }
}
