// sg13_lv and sg13_hv MOS sweeps
use std::f64::consts::PI;

use super::output::{self, Record};
use super::{Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

// One MOS device and its grid. Every voltage and current of a pmos table is a magnitude
// (vds_v is VSD, vsb_v is VBS, vgs_v is VSG), so that one lookup serves both types.
pub struct Mos {
    pub device: &'static str,
    pub library: &'static str,
    pub pmos: bool,
    pub lengths_um: &'static [f64],
    pub vds_v: &'static [f64],
    // Evenly spaced from 0, because ngspice sweeps the bulk source in one step size
    pub vsb_v: &'static [f64],
    // Gate sweep from 0 to the supply in steps that divide it
    pub supply_v: f64,
    pub step_v: f64,
}

const SECTIONS: &[&str] = &["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"];

const LV_LENGTHS: &[f64] = &[0.13, 0.5, 1.0, 2.0];
const LV_VDS: &[f64] = &[0.1, 0.4, 0.8, 1.2];
const LV_VSB: &[f64] = &[0.0, 0.4, 0.8, 1.2];
const HV_LENGTHS: &[f64] = &[0.45, 1.0, 2.0];
const HV_VDS: &[f64] = &[0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.6, 3.3];
const HV_VSB: &[f64] = &[0.0, 0.6, 1.2, 1.8, 2.4];

pub const WIDTH_UM: f64 = 10.0;

// Halving this step to 2.5 mV moved no resampled column of the mos_tt 27 C tables of the
// four devices by more than 0.36 % (cdb_w by 0.021 % of cgd_w + cdb_w, because it
// crosses zero)
pub const GATE_STEP_V: f64 = 0.005;

// Curve grid: drain current per width from weak inversion up, three points a decade
pub const CURRENT_START_A_M: f64 = 1e-3;
pub const POINTS_PER_DECADE: u32 = 3;

pub const NOISE_HZ: f64 = 80e6;

pub const AXES: [&str; 3] = ["l_um", "vds_v", "vsb_v"];
pub const CURVE: &str = "id_w_a_m";
pub const COLUMNS: [&str; 23] = [
    "l_um",
    "vds_v",
    "vsb_v",
    "id_w_a_m",
    "vgs_v",
    "gm_id_per_v",
    "gm_w_s_m",
    "gmb_w_s_m",
    "gds_w_s_m",
    "cgg_w_f_m",
    "cgs_w_f_m",
    "cgd_w_f_m",
    "cdb_w_f_m",
    "ft_hz",
    "vth_v",
    "vdsat_v",
    "sid_w_a2_hz_m",
    "cdd_w_f_m",
    "cdg_w_f_m",
    "cdbi_w_f_m",
    "csg_w_f_m",
    "csd_w_f_m",
    "csb_w_f_m",
];

// PSP operating-point values saved at every sweep point
const VECTORS: [&str; 20] = [
    "ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cdd", "cjd", "vth", "vdss",
    "sid", "sfl", "cdg", "cdb", "csg", "csd", "csb",
];

// Agreement of a swept voltage with its grid value
pub const VOLTAGE_TOLERANCE: f64 = 1e-6;

impl Mos {
    pub const LV_NMOS: Mos = Mos {
        device: "sg13_lv_nmos",
        library: "cornerMOSlv.lib",
        pmos: false,
        lengths_um: LV_LENGTHS,
        vds_v: LV_VDS,
        vsb_v: LV_VSB,
        supply_v: 1.2,
        step_v: GATE_STEP_V,
    };
    pub const LV_PMOS: Mos = Mos {
        device: "sg13_lv_pmos",
        library: "cornerMOSlv.lib",
        pmos: true,
        lengths_um: LV_LENGTHS,
        vds_v: LV_VDS,
        vsb_v: LV_VSB,
        supply_v: 1.2,
        step_v: GATE_STEP_V,
    };
    pub const HV_NMOS: Mos = Mos {
        device: "sg13_hv_nmos",
        library: "cornerMOShv.lib",
        pmos: false,
        lengths_um: HV_LENGTHS,
        vds_v: HV_VDS,
        vsb_v: HV_VSB,
        supply_v: 3.3,
        step_v: GATE_STEP_V,
    };
    pub const HV_PMOS: Mos = Mos {
        device: "sg13_hv_pmos",
        library: "cornerMOShv.lib",
        pmos: true,
        lengths_um: HV_LENGTHS,
        vds_v: HV_VDS,
        vsb_v: HV_VSB,
        supply_v: 3.3,
        step_v: GATE_STEP_V,
    };

    // Sign of the applied voltages: the source is at ground and a pmos is driven below it
    fn sign(&self) -> f64 {
        if self.pmos {
            -1.0
        } else {
            1.0
        }
    }

    // PSP instance inside the kit's subcircuit xN
    pub fn vector(&self, instance: usize, name: &str) -> String {
        format!("@n.x{instance}.n{}[{name}]", self.device)
    }

    pub fn sweep_file(vds: f64) -> String {
        format!("sweep_{vds}.txt")
    }

    fn gate_points(&self) -> usize {
        (self.supply_v / self.step_v).round() as usize + 1
    }
}

// The job's name is put in front by the caller
fn failure(message: String) -> Error {
    Error::Characterise(message)
}

impl Family for Mos {
    fn device(&self) -> &'static str {
        self.device
    }

    fn library(&self) -> &'static str {
        self.library
    }

    fn sections(&self) -> &'static [&'static str] {
        SECTIONS
    }

    // One instance a length on shared drain, gate and bulk sources; the gate is swept
    // inside a bulk sweep for each drain voltage, and each drain voltage writes one file
    fn deck(&self, job: &Job) -> String {
        let sign = self.sign();
        let mut deck = job.deck_header();
        deck += "vd d 0 0\nvg g 0 0\nvb b 0 0\n";
        for (index, length) in self.lengths_um.iter().enumerate() {
            deck += &format!(
                "x{} d g 0 b {} w={WIDTH_UM}u l={length}u ng=1\n",
                index + 1,
                self.device
            );
        }
        deck += ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n";

        // Report the flicker exponent and the gate-bulk overlap of each instance
        deck += "op\n";
        for (index, length) in self.lengths_um.iter().enumerate() {
            let instance = index + 1;
            deck += &format!(
                "let ef{instance} = {}\nlet cgbov{instance} = {}\n",
                self.vector(instance, "lp_ef"),
                self.vector(instance, "lp_cgbov")
            );
            deck += &format!(
                "echo \"limen model instance={instance} l_um={length} ef=$&ef{instance} cgbov=$&cgbov{instance}\"\n"
            );
        }

        // Save the bias and the operating point of every instance
        let mut save = String::from("save v(b) v(d)");
        for instance in 1..=self.lengths_um.len() {
            for name in VECTORS {
                save += " ";
                save += &self.vector(instance, name);
            }
        }
        deck += &save;
        deck.push('\n');

        let vsb_step = self.vsb_v.get(1).map_or(1.0, |v| v - self.vsb_v[0]);
        let vsb_last = self.vsb_v.last().copied().unwrap_or(0.0);
        let vds: Vec<String> = self.vds_v.iter().map(|v| v.to_string()).collect();
        deck += &format!("foreach vds {}\n", vds.join(" "));
        deck += &format!("alter vd dc = {}$vds\n", if self.pmos { "-" } else { "" });
        deck += &format!(
            "dc vg 0 {} {} vb 0 {} {}\n",
            sign * self.supply_v,
            sign * self.step_v,
            -sign * vsb_last,
            -sign * vsb_step
        );
        deck += "wrdata sweep_{$vds}.txt all\ndestroy all\nend\n";
        deck + DECK_END
    }

    fn table(&self, job: &Job, run: &Run) -> Result<Table> {
        let models = self.models(&run.stdout)?;
        let mut table = Table::new(&job.table_title(), &AXES, CURVE, &COLUMNS);
        for &vds in self.vds_v {
            let name = Mos::sweep_file(vds);
            let text = run.file(&name)?;
            let sweep = self
                .sweep(vds, &text)
                .map_err(|message| failure(format!("{name}: {message}")))?;
            for (vsb, rows) in self.vsb_v.iter().zip(&sweep.groups) {
                for (index, (length, model)) in self.lengths_um.iter().zip(&models).enumerate() {
                    let curve = sweep
                        .curve(self, index + 1, rows)
                        .map_err(|message| failure(format!("{name}: {message}")))?;
                    let bias = format!("L = {length} um, VDS = {vds} V, VSB = {vsb} V");
                    let points = curve
                        .resample()
                        .map_err(|message| failure(format!("{bias}: {message}")))?;
                    for point in points {
                        let row = curve.row(&point, model);
                        let mut values = vec![
                            ("l_um", *length),
                            ("vds_v", vds),
                            ("vsb_v", *vsb),
                            ("id_w_a_m", point.current_w),
                        ];
                        values.extend(row);
                        table
                            .push(&values)
                            .map_err(|error| failure(format!("{bias}: {error}")))?;
                    }
                }
            }
        }
        Ok(table)
    }
}

// Model facts of one instance, from the deck's "limen model" lines
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InstanceModel {
    pub flicker_exponent: f64,
    pub cgbov_f: f64,
}

// One drain voltage's sweep file: its columns and the rows of each VSB value in grid order
struct Sweep {
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
    groups: Vec<Vec<usize>>,
}

impl Mos {
    fn models(&self, stdout: &str) -> Result<Vec<InstanceModel>> {
        let records: Vec<Record> = output::records(stdout, "model")?;
        let mut models = Vec::new();
        for (index, length) in self.lengths_um.iter().enumerate() {
            let instance = (index + 1) as f64;
            let record = records
                .iter()
                .find(|r| output::field(r, "instance").ok() == Some(instance))
                .ok_or_else(|| {
                    failure(format!("the output has no model line for L = {length} um"))
                })?;
            let l_um = output::field(record, "l_um")?;
            if (l_um - length).abs() > 1e-9 {
                return Err(failure(format!(
                    "model line {instance} gives L = {l_um} um, not {length} um"
                )));
            }
            let flicker_exponent = output::field(record, "ef")?;
            let cgbov_f = output::field(record, "cgbov")?;
            if flicker_exponent <= 0.0 || cgbov_f < 0.0 {
                return Err(failure(format!(
                    "model line {instance} gives ef = {flicker_exponent} and cgbov = {cgbov_f}"
                )));
            }
            models.push(InstanceModel {
                flicker_exponent,
                cgbov_f,
            });
        }
        Ok(models)
    }

    // Read one file and group its rows by VSB, refusing a bias off the grid or a gate
    // sweep that is short, out of order or stops before the supply
    fn sweep(&self, vds: f64, text: &str) -> std::result::Result<Sweep, String> {
        let (names, rows) = output::wrdata(text).map_err(|error| error.to_string())?;
        let sign = self.sign();
        let position = |name: &str| {
            names
                .iter()
                .position(|n| n == name)
                .ok_or_else(|| format!("no column '{name}'"))
        };
        let drain = position("d")?;
        let bulk = position("b")?;
        let mut groups: Vec<Vec<usize>> = vec![Vec::new(); self.vsb_v.len()];
        for (index, row) in rows.iter().enumerate() {
            let vds_row = sign * row[drain];
            if (vds_row - vds).abs() > VOLTAGE_TOLERANCE {
                return Err(format!(
                    "row {} has VDS = {vds_row} V, not {vds} V",
                    index + 1
                ));
            }
            let vsb_row = -sign * row[bulk];
            let group = self
                .vsb_v
                .iter()
                .position(|v| (v - vsb_row).abs() <= VOLTAGE_TOLERANCE)
                .ok_or_else(|| format!("row {} has VSB = {vsb_row} V, off the grid", index + 1))?;
            groups[group].push(index);
        }
        for (vsb, group) in self.vsb_v.iter().zip(&groups) {
            if group.len() != self.gate_points() {
                return Err(format!(
                    "VSB = {vsb} V has {} gate points, not {}",
                    group.len(),
                    self.gate_points()
                ));
            }
            let gate: Vec<f64> = group.iter().map(|&i| sign * rows[i][0]).collect();
            if gate.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("VSB = {vsb} V: the gate sweep is out of order"));
            }
            let last = gate[gate.len() - 1];
            if gate[0].abs() > VOLTAGE_TOLERANCE || (last - self.supply_v).abs() > VOLTAGE_TOLERANCE
            {
                return Err(format!(
                    "VSB = {vsb} V: the gate sweep runs from {} V to {last} V, not 0 to {} V",
                    gate[0], self.supply_v
                ));
            }
        }
        Ok(Sweep {
            names,
            rows,
            groups,
        })
    }
}

impl Sweep {
    // One instance's operating point along one gate sweep
    fn curve(
        &self,
        mos: &Mos,
        instance: usize,
        rows: &[usize],
    ) -> std::result::Result<Curve, String> {
        let sign = mos.sign();
        let mut columns = Vec::new();
        for name in VECTORS {
            let vector = mos.vector(instance, name);
            let index = self
                .names
                .iter()
                .position(|n| *n == vector)
                .ok_or_else(|| format!("no column '{vector}'"))?;
            columns.push(rows.iter().map(|&i| self.rows[i][index]).collect());
        }
        Ok(Curve {
            vgs: rows.iter().map(|&i| sign * self.rows[i][0]).collect(),
            values: columns,
        })
    }
}

// One gate sweep of one instance: VGS and the PSP values in VECTORS order. PSP gives
// a pmos's currents, conductances and voltages as magnitudes already.
pub struct Curve {
    pub vgs: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// A grid current on a curve: between sweep points lower and lower + 1, at fraction t
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub current_w: f64,
    pub lower: usize,
    pub t: f64,
}

// Grid currents per width that a curve reaching from low to high covers
pub fn current_grid(low: f64, high: f64) -> Vec<f64> {
    let mut grid = Vec::new();
    let mut k = 0;
    loop {
        let current = CURRENT_START_A_M * 10f64.powf(k as f64 / POINTS_PER_DECADE as f64);
        if current > high {
            break;
        }
        if current >= low {
            grid.push(current);
        }
        k += 1;
    }
    grid
}

// Place each grid current on a sweep of drain current against VGS, interpolating on a
// log scale of current; the current must rise at every step from the last point below
// the lowest grid current
pub fn place(vgs: &[f64], current: &[f64]) -> std::result::Result<Vec<Point>, String> {
    if vgs.len() != current.len() || vgs.len() < 2 {
        return Err(format!(
            "{} gate voltages for {} currents",
            vgs.len(),
            current.len()
        ));
    }
    let width_m = WIDTH_UM * 1e-6;
    let per_width: Vec<f64> = current.iter().map(|i| i / width_m).collect();
    let high = per_width[per_width.len() - 1];
    let start = per_width
        .iter()
        .position(|&i| i >= CURRENT_START_A_M)
        .map_or(per_width.len() - 1, |first| first.saturating_sub(1));
    if let Some(step) = (start..per_width.len() - 1).find(|&j| per_width[j + 1] <= per_width[j]) {
        return Err(format!(
            "the drain current falls from {:.4e} A/m to {:.4e} A/m between VGS = {} V and {} V",
            per_width[step],
            per_width[step + 1],
            vgs[step],
            vgs[step + 1]
        ));
    }
    if per_width[start] <= 0.0 {
        return Err(format!(
            "the drain current is {:.4e} A/m at VGS = {} V, so it has no log scale",
            per_width[start], vgs[start]
        ));
    }
    let mut points = Vec::new();
    for current_w in current_grid(per_width[start], high) {
        let upper = (start + 1..per_width.len())
            .find(|&j| per_width[j] >= current_w)
            .unwrap();
        let lower = upper - 1;
        let (a, b) = (per_width[lower], per_width[upper]);
        let t = ((current_w.ln() - a.ln()) / (b.ln() - a.ln())).clamp(0.0, 1.0);
        points.push(Point {
            current_w,
            lower,
            t,
        });
    }
    if points.is_empty() {
        return Err(format!(
            "the drain current reaches only {high:.4e} A/m, below the lowest grid current"
        ));
    }
    Ok(points)
}

fn at(values: &[f64], point: &Point) -> f64 {
    let a = values[point.lower];
    let b = values[point.lower + 1];
    a + point.t * (b - a)
}

impl Curve {
    fn column(&self, name: &str) -> &[f64] {
        let index = VECTORS.iter().position(|v| *v == name).unwrap();
        &self.values[index]
    }

    pub fn resample(&self) -> std::result::Result<Vec<Point>, String> {
        place(&self.vgs, self.column("ids"))
    }

    // Table columns at one grid current, each linear in VGS between the sweep points.
    // id_w is PSP's channel current ids. The drain terminal also carries the impact
    // ionisation current iavl (1.3 % of ids in the hv nmos at VDS = 3.3 V and 27 A/m)
    // and junction leakage, and gm, gmb and gds are PSP's derivatives of ids alone.
    // Capacitances are PSP's quasi-static values, cxy = -dQx/dVy and cdd = dQd/dVd,
    // with the overlap and junction parts added:
    //   cgg_w  cgg + cgsol + cgdol + cgbov, the whole gate capacitance
    //   cgs_w  cgs + cgsol
    //   cgd_w  cgd + cgdol; PSP's intrinsic cgd is slightly negative in saturation
    //   cdb_w  cdd + cjd - cgd, so that cgd_w + cdb_w is the drain's capacitance with
    //          gate, source and bulk at AC ground. It is negative in the linear region,
    //          where the intrinsic cdd is smaller than cgd.
    //   cdd_w  cdd + cgdol, the drain's own capacitance without its junction
    //   cdg_w  cdg + cgdol, and cdbi_w PSP's intrinsic cdb
    //   csg_w  csg + cgsol, with csd_w and csb_w, the source row of the matrix
    // The gate and source rows differ in saturation (csg is near 2/3 of cgs), so the
    // predictor stamps the whole matrix rather than one capacitor for each pair.
    // The kit's gate and bulk resistances are left out of every capacitance.
    // sid_w is the channel's drain noise current at NOISE_HZ: PSP's white density sid
    // plus its flicker density at 1 Hz, sfl, divided by NOISE_HZ to the flicker exponent
    // that the model gives (lp_ef). Impact ionisation, gate resistance and bulk
    // resistance noise are left out.
    pub fn row(&self, point: &Point, model: &InstanceModel) -> Vec<(&'static str, f64)> {
        let width_m = WIDTH_UM * 1e-6;
        let value = |name: &str| at(self.column(name), point);
        let noise = value("sid") + value("sfl") / NOISE_HZ.powf(model.flicker_exponent);
        let gm = value("gm");
        let cgg = value("cgg") + value("cgsol") + value("cgdol") + model.cgbov_f;
        vec![
            ("vgs_v", at(&self.vgs, point)),
            ("gm_id_per_v", gm / (point.current_w * width_m)),
            ("gm_w_s_m", gm / width_m),
            ("gmb_w_s_m", value("gmb") / width_m),
            ("gds_w_s_m", value("gds") / width_m),
            ("cgg_w_f_m", cgg / width_m),
            ("cgs_w_f_m", (value("cgs") + value("cgsol")) / width_m),
            ("cgd_w_f_m", (value("cgd") + value("cgdol")) / width_m),
            (
                "cdb_w_f_m",
                (value("cdd") + value("cjd") - value("cgd")) / width_m,
            ),
            ("ft_hz", gm / (2.0 * PI * cgg)),
            ("vth_v", value("vth")),
            ("vdsat_v", value("vdss")),
            ("sid_w_a2_hz_m", noise / width_m),
            ("cdd_w_f_m", (value("cdd") + value("cgdol")) / width_m),
            ("cdg_w_f_m", (value("cdg") + value("cgdol")) / width_m),
            ("cdbi_w_f_m", value("cdb") / width_m),
            ("csg_w_f_m", (value("csg") + value("cgsol")) / width_m),
            ("csd_w_f_m", value("csd") / width_m),
            ("csb_w_f_m", value("csb") / width_m),
        ]
    }
}
