// rppd and rsil sweeps
use super::{output, Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

pub struct Resistor {
    pub device: &'static str,
}

const SECTIONS: &[&str] = &["res_typ", "res_bcs", "res_wcs"];

// Drawn widths in um, none below the 0.5 um minimum of rules Rsil.a and Rppd.a
pub const WIDTHS_UM: [f64; 6] = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0];

// Lengths of the two resistors at each width, in squares, the long one giving r_10sq_ohm
pub const SHORT_SQUARES: f64 = 1.0;
pub const LONG_SQUARES: f64 = 10.0;

// Test current in uA for each um of drawn width
pub const CURRENT_UA_PER_UM: f64 = 1.0;

pub const DATA_FILE: &str = "resistor.dat";

pub const COLUMNS: [&str; 6] = [
    "w_um",
    "rsh_ohm_sq",
    "rend_ohm",
    "r_10sq_ohm",
    "tc1_per_k",
    "tc2_per_k2",
];

impl Resistor {
    pub const RPPD: Resistor = Resistor { device: "rppd" };
    pub const RSIL: Resistor = Resistor { device: "rsil" };
}

// Name part of one resistor, such as w0p5_sq10
pub fn tag(w_um: f64, squares: f64) -> String {
    format!("w{w_um}_sq{squares}").replace('.', "p")
}

pub fn voltage_name(w_um: f64, squares: f64) -> String {
    format!("v(r{})", tag(w_um, squares))
}

pub fn current_name(w_um: f64, squares: f64) -> String {
    format!("i(v{})", tag(w_um, squares))
}

fn resistors() -> Vec<(f64, f64)> {
    WIDTHS_UM
        .iter()
        .flat_map(|&w| [(w, SHORT_SQUARES), (w, LONG_SQUARES)])
        .collect()
}

// Resistance at the three temperatures of one resistor, from its voltage and current
fn resistances(names: &[String], rows: &[Vec<f64>], w_um: f64, squares: f64) -> Result<[f64; 3]> {
    let find = |name: String| -> Result<usize> {
        names
            .iter()
            .position(|n| *n == name)
            .ok_or_else(|| Error::Characterise(format!("{DATA_FILE} has no vector '{name}'")))
    };
    let voltage = find(voltage_name(w_um, squares))?;
    let current = find(current_name(w_um, squares))?;
    let mut out = [0.0; 3];
    for (slot, row) in out.iter_mut().zip(rows) {
        if row[current] <= 0.0 || row[voltage] <= 0.0 {
            return Err(Error::Characterise(format!(
                "{DATA_FILE}: resistor {} has {} V at {} A, so no resistance",
                tag(w_um, squares),
                row[voltage],
                row[current]
            )));
        }
        *slot = row[voltage] / row[current];
    }
    Ok(out)
}

impl Family for Resistor {
    fn device(&self) -> &'static str {
        self.device
    }

    fn library(&self) -> &'static str {
        "cornerRES.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        SECTIONS
    }

    // Each resistor carries 1 uA per um of drawn width from a current source, through a
    // 0 V source that measures it, and has its low end and its body terminal at ground.
    // The kit's subcircuits set sw_et=0, which turns the model's self-heating off, and
    // that is kept. With self-heating on, this current would warm an rppd by less than
    // 5e-5 K (current squared times sheet resistance over the model's gtha).
    fn deck(&self, job: &Job) -> String {
        let mut deck = job.deck_header();
        deck += "* 1 uA per um of width, low end and body at ground, sw_et left at the kit's 0\n";
        let mut vectors = Vec::new();
        for (w_um, squares) in resistors() {
            let tag = tag(w_um, squares);
            let current_ua = CURRENT_UA_PER_UM * w_um;
            let l_um = w_um * squares;
            deck += &format!("I{tag} 0 f{tag} DC {current_ua}u\n");
            deck += &format!("V{tag} f{tag} r{tag} DC 0\n");
            deck += &format!(
                "X{tag} r{tag} 0 0 {} w={w_um}u l={l_um}u b=0\n",
                self.device
            );
            vectors.push(voltage_name(w_um, squares));
            vectors.push(current_name(w_um, squares));
        }
        deck += ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n";

        // Print 16 digits, because tc2 comes from a second difference
        deck += "option numdgt=15\n";
        deck += &format!("dc temp {} {} 1\n", job.temp - 1, job.temp + 1);
        deck += &format!("wrdata {DATA_FILE} {}\n", vectors.join(" "));
        deck + DECK_END
    }

    // Sheet and end resistance come from the 1 and 10 square resistors at the table's
    // temperature. tc1 and tc2 belong to the 10 square resistor, with
    // R(T + dT) = R(T) (1 + tc1 dT + tc2 dT^2).
    fn table(&self, job: &Job, run: &Run) -> Result<Table> {
        let (names, rows) = output::wrdata(&run.file(DATA_FILE)?)?;

        // Check the temperature sweep
        if names.first().map(String::as_str) != Some("temp-sweep") {
            return Err(Error::Characterise(format!(
                "{DATA_FILE} does not start with the temperature sweep"
            )));
        }
        let expected = [job.temp - 1, job.temp, job.temp + 1];
        let temps: Vec<f64> = rows.iter().map(|row| row[0]).collect();
        let matches = temps.len() == expected.len()
            && temps
                .iter()
                .zip(expected)
                .all(|(t, e)| (t - e as f64).abs() < 1e-9);
        if !matches {
            return Err(Error::Characterise(format!(
                "{DATA_FILE} holds temperatures {temps:?}, not {expected:?} C"
            )));
        }

        let mut table = Table::new(&job.table_title(), &[], "w_um", &COLUMNS);
        for w_um in WIDTHS_UM {
            let short = resistances(&names, &rows, w_um, SHORT_SQUARES)?;
            let long = resistances(&names, &rows, w_um, LONG_SQUARES)?;

            // Fit R against drawn length at the table's temperature
            let (short_um, long_um) = (w_um * SHORT_SQUARES, w_um * LONG_SQUARES);
            let slope = (long[1] - short[1]) / (long_um - short_um);
            let rsh = slope * w_um;
            let rend = (short[1] - slope * short_um) / 2.0;

            // Allow rounding in a head of zero resistance
            if rsh <= 0.0 || rend < -1e-9 * short[1] {
                return Err(Error::Characterise(format!(
                    "{DATA_FILE}: at {w_um} um the fit gives {rsh} ohm/sq and {rend} ohm at each end"
                )));
            }

            // Take central differences over the sweep
            let tc1 = (long[2] - long[0]) / (2.0 * long[1]);
            let tc2 = (long[2] - 2.0 * long[1] + long[0]) / (2.0 * long[1]);

            table.push(&[
                ("w_um", w_um),
                ("rsh_ohm_sq", rsh),
                ("rend_ohm", rend),
                ("r_10sq_ohm", long[1]),
                ("tc1_per_k", tc1),
                ("tc2_per_k2", tc2),
            ])?;
        }
        Ok(table)
    }
}
