// Device lookups from the tables
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use crate::error::{Error, Result};
use crate::limits::Point;
use crate::tables::{self, Curve, Table};

// npn13G2 at one bias, whole device
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Npn {
    pub nx: f64,
    pub vce: f64,
    pub ic: f64,
    pub vbe: f64,
    pub ib: f64,
    pub beta: f64,
    pub gm: f64,
    pub gpi: f64,
    pub go: f64,
    pub ft: f64,
    pub cbe: f64,
    pub cbc: f64,
    pub cbep: f64,
    pub cbcp: f64,
    pub rbx: f64,
    pub rbi: f64,
    pub re: f64,
    pub rcx: f64,
    pub rci: f64,
    pub in_c: f64,
    pub in_b: f64,
    pub dtemp: f64,
    // Slope of gm against the intrinsic VBE, for the second-order term
    pub dgm_dvbe: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum MosKind {
    HvNmos,
    HvPmos,
    LvNmos,
    LvPmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::HvNmos => "sg13_hv_nmos",
            MosKind::HvPmos => "sg13_hv_pmos",
            MosKind::LvNmos => "sg13_lv_nmos",
            MosKind::LvPmos => "sg13_lv_pmos",
        }
    }
}

// One MOS at one bias, whole device; voltages and currents are magnitudes for a pmos
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mos {
    pub kind: MosKind,
    pub w: f64,
    pub l: f64,
    pub id: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    // Drain and source rows of the capacitance matrix, with cgg, cgs and cgd its gate row
    pub cdd: f64,
    pub cdg: f64,
    pub cdbi: f64,
    pub csg: f64,
    pub csd: f64,
    pub csb: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub sid: f64,
}

impl Mos {
    pub fn saturation_margin(&self) -> f64 {
        self.vds - self.vdsat
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Material {
    Rppd,
    Rsil,
}

impl Material {
    pub fn model(self) -> &'static str {
        match self {
            Material::Rppd => "rppd",
            Material::Rsil => "rsil",
        }
    }
}

type CurveKey = (String, Vec<u64>);

// Put what was looked up in front of a lookup's own message
fn within(error: Error, what: String) -> Error {
    match error {
        Error::Lookup(message) => Error::Lookup(format!("{what}: {message}")),
        other => other,
    }
}

// A table with its rows grouped by grid point, for fast curve interpolation
struct Indexed {
    table: Table,
    axes: Vec<Vec<f64>>,
    curve_column: usize,
    groups: HashMap<Vec<u64>, Vec<usize>>,
}

impl Indexed {
    fn new(table: Table) -> Result<Indexed> {
        let mut axes = Vec::new();
        for axis in &table.axes {
            axes.push(table.values(axis)?);
        }
        let axis_columns: Vec<usize> = table
            .axes
            .iter()
            .map(|a| table.column(a).unwrap())
            .collect();
        let curve_column = table.column(&table.curve).unwrap();
        let mut groups: HashMap<Vec<u64>, Vec<usize>> = HashMap::new();
        for (i, row) in table.rows.iter().enumerate() {
            let key = axis_columns.iter().map(|&c| row[c].to_bits()).collect();
            groups.entry(key).or_default().push(i);
        }
        for rows in groups.values_mut() {
            rows.sort_by(|&a, &b| {
                table.rows[a][curve_column].total_cmp(&table.rows[b][curve_column])
            });
        }
        Ok(Indexed {
            table,
            axes,
            curve_column,
            groups,
        })
    }

    // Every column along the curve at a point of the grid axes; the curve keeps only
    // the values that every neighbouring curve holds
    fn curve(&self, at: &[(&str, f64)]) -> Result<Curve> {
        let table = &self.table;
        let mut brackets: Vec<Vec<(f64, f64)>> = vec![Vec::new()];
        for (axis, values) in table.axes.iter().zip(&self.axes) {
            let x = at
                .iter()
                .find(|(n, _)| n == axis)
                .map(|(_, v)| *v)
                .ok_or_else(|| {
                    Error::Lookup(format!(
                        "lookup in '{}' gives no value for '{axis}'",
                        table.title
                    ))
                })?;
            let (low, high) = (values[0], values[values.len() - 1]);
            if !x.is_finite() || x < low || x > high {
                return Err(Error::Lookup(format!(
                    "{axis} = {x} is outside the range {low} to {high} of table '{}'",
                    table.title
                )));
            }
            let options: Vec<(f64, f64)> = match values.iter().position(|v| *v >= x) {
                Some(k) if values[k] == x => vec![(x, 1.0)],
                Some(k) => {
                    let (a, b) = (values[k - 1], values[k]);
                    let t = (x - a) / (b - a);
                    vec![(a, 1.0 - t), (b, t)]
                }
                None => unreachable!(),
            };
            let mut next = Vec::new();
            for prefix in &brackets {
                for option in &options {
                    let mut combo = prefix.clone();
                    combo.push(*option);
                    next.push(combo);
                }
            }
            brackets = next;
        }
        let mut parts: Vec<(f64, &Vec<usize>)> = Vec::new();
        let mut xs: Option<Vec<f64>> = None;
        for corner in &brackets {
            let weight: f64 = corner.iter().map(|(_, w)| w).product();
            if weight == 0.0 {
                continue;
            }
            let key: Vec<u64> = corner.iter().map(|(v, _)| v.to_bits()).collect();
            let rows = self.groups.get(&key).ok_or_else(|| {
                Error::Lookup(format!(
                    "table '{}' has no {} curve at this point",
                    table.title, table.curve
                ))
            })?;
            let these: Vec<f64> = rows
                .iter()
                .map(|&r| table.rows[r][self.curve_column])
                .collect();
            xs = Some(match xs {
                None => these,
                Some(previous) => previous.into_iter().filter(|x| these.contains(x)).collect(),
            });
            parts.push((weight, rows));
        }
        let x = xs.unwrap_or_default();
        if x.len() < 2 {
            return Err(Error::Lookup(format!(
                "table '{}' has no {} curve at this point",
                table.title, table.curve
            )));
        }
        let mut rows = vec![vec![0.0; table.columns.len()]; x.len()];
        for (weight, part) in &parts {
            let mut k = 0;
            for &r in part.iter() {
                let row = &table.rows[r];
                if k < x.len() && row[self.curve_column] == x[k] {
                    for (total, value) in rows[k].iter_mut().zip(row.iter()) {
                        *total += weight * value;
                    }
                    k += 1;
                }
            }
        }
        Ok(Curve {
            title: table.title.clone(),
            name: table.curve.clone(),
            columns: table.columns.clone(),
            x,
            rows,
        })
    }
}

// Second derivatives of a MOS drain current in the tables' own variables (magnitudes of
// VGS, VDS and VSB, as a pmos table holds them), for the second-order terms
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SecondOrder {
    pub gg: f64,
    pub dd: f64,
    pub ss: f64,
    pub gd: f64,
    pub gs: f64,
    pub ds: f64,
}

// Voltage steps of the derivatives across the tables' grid
const SECOND_ORDER_STEP_VDS: f64 = 0.05;
const SECOND_ORDER_STEP_VSB: f64 = 0.1;

// Junction capacitances of one MOS per unit of drawn geometry at one bias, and the
// coefficients of its gate and bulk resistances
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Parasitics {
    pub area: f64,
    pub perimeter: f64,
    pub width: f64,
    pub rg_square: f64,
    pub rg_edge: f64,
    pub rg_contact: f64,
    pub rbulk: f64,
    pub rwell: f64,
    pub rjun: f64,
    pub cfr_one: f64,
    pub cfr_two: f64,
}

// One drawn MOS: the intrinsic device, its junctions and its gate and bulk resistances
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub intrinsic: Mos,
    pub cjd: f64,
    pub cjs: f64,
    pub rg: f64,
    pub rbulk: f64,
    pub rwell: f64,
    pub rjun: f64,
}

// Forward bias or overdrive of a junction lookup taken at the table's edge
const JUNCTION_SLACK_V: f64 = 0.05;

// Finger width of the MOS tables
const TABLE_FINGER_M: f64 = 10e-6;

// Source and drain diffusions as the kit's MOS subcircuits draw them from w and ng
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Diffusion {
    pub r#as: f64,
    pub ad: f64,
    pub ps: f64,
    pub pd: f64,
}

const DIFFUSION_END_M: f64 = 0.34e-6;
const DIFFUSION_SHARED_M: f64 = 0.38e-6;
const DIFFUSION_MIN_WIDTH_M: f64 = 0.15e-6;

impl Diffusion {
    pub fn of(w: f64, ng: u32) -> Diffusion {
        let (z1, z2) = (DIFFUSION_END_M, DIFFUSION_SHARED_M);
        let n = f64::from(ng.max(1));
        let wf = (w / n).max(DIFFUSION_MIN_WIDTH_M);
        if ng % 2 == 1 {
            let inner = (n - 1.0) / 2.0;
            let area = wf * (z1 + inner * z2);
            let perimeter = 2.0 * (wf * (inner + 1.0) + z1 + inner * z2);
            Diffusion {
                r#as: area,
                ad: area,
                ps: perimeter,
                pd: perimeter,
            }
        } else {
            let inner = ((n - 2.0) / 2.0).max(0.0);
            Diffusion {
                r#as: wf * (2.0 * z1 + inner * z2),
                ad: wf * z2 / 2.0 * n,
                ps: 2.0 * (wf * (2.0 + inner) + 2.0 * z1 + inner * z2),
                pd: (wf + z2) * n,
            }
        }
    }
}

// Cached curves at most, before the cache is emptied
const CURVE_CACHE: usize = 4096;

// Tables of one folder, read once and shared
pub struct Library {
    folder: PathBuf,
    tables: Mutex<HashMap<String, Arc<Indexed>>>,
    curves: Mutex<HashMap<CurveKey, Arc<Curve>>>,
}

// Micrometres from metres, rounded to the picometre. The product alone can fall just
// below a grid value (0.45e-6 * 1e6 is 0.44999999999999996), which a lookup refuses.
fn micrometres(metres: f64) -> f64 {
    (metres * 1e12).round() / 1e6
}

impl Library {
    pub fn open(folder: &Path) -> Library {
        Library {
            folder: folder.to_path_buf(),
            tables: Mutex::new(HashMap::new()),
            curves: Mutex::new(HashMap::new()),
        }
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    fn table(&self, device: &str, section: &str, temp: i32) -> Result<Arc<Indexed>> {
        let name = tables::file_name(device, section, temp);
        if let Some(table) = self.tables.lock().unwrap().get(&name) {
            return Ok(table.clone());
        }
        let table = Arc::new(Indexed::new(Table::read(&self.folder.join(&name))?)?);
        self.tables.lock().unwrap().insert(name, table.clone());
        Ok(table)
    }

    fn curve(
        &self,
        device: &str,
        section: &str,
        temp: i32,
        at: &[(&str, f64)],
    ) -> Result<Arc<Curve>> {
        let name = tables::file_name(device, section, temp);
        let key = (name, at.iter().map(|(_, v)| v.to_bits()).collect());
        if let Some(curve) = self.curves.lock().unwrap().get(&key) {
            return Ok(curve.clone());
        }
        let curve = Arc::new(self.table(device, section, temp)?.curve(at)?);
        let mut curves = self.curves.lock().unwrap();
        if curves.len() >= CURVE_CACHE {
            curves.clear();
        }
        curves.insert(key, curve.clone());
        Ok(curve)
    }

    fn npn_curve(&self, point: &Point, nx: f64, vce: f64) -> Result<Arc<Curve>> {
        self.curve(
            "npn13G2",
            &point.corner.hbt,
            point.temp,
            &[("nx", nx), ("vce_v", vce)],
        )
        .map_err(|e| {
            within(
                e,
                format!("npn13G2 at Nx = {nx}, VCE = {vce:.3} V, {}", point.label()),
            )
        })
    }

    // npn13G2 at a collector current
    pub fn npn(&self, point: &Point, nx: f64, vce: f64, ic: f64) -> Result<Npn> {
        let curve = self.npn_curve(point, nx, vce)?;
        let row = curve.at(ic / nx).map_err(|e| {
            within(
                e,
                format!("npn13G2 at Nx = {nx}, IC = {ic:.4e} A, {}", point.label()),
            )
        })?;
        npn_from(&curve, &row, nx, vce, ic / nx)
    }

    // npn13G2 at a base-emitter voltage
    pub fn npn_at_vbe(&self, point: &Point, nx: f64, vce: f64, vbe: f64) -> Result<Npn> {
        let curve = self.npn_curve(point, nx, vce)?;
        let unit = curve.solve("vbe_v", vbe).map_err(|e| {
            within(
                e,
                format!("npn13G2 at Nx = {nx}, VBE = {vbe:.4} V, {}", point.label()),
            )
        })?;
        let row = curve.at(unit)?;
        npn_from(&curve, &row, nx, vce, unit)
    }

    fn mos_curve(
        &self,
        point: &Point,
        kind: MosKind,
        l: f64,
        vds: f64,
        vsb: f64,
    ) -> Result<Arc<Curve>> {
        self.curve(
            kind.model(),
            &point.corner.mos,
            point.temp,
            &[("l_um", micrometres(l)), ("vds_v", vds), ("vsb_v", vsb)],
        )
        .map_err(|e| {
            within(
                e,
                format!(
                    "{} at L = {:.2} um, VDS = {vds:.3} V, VSB = {vsb:.3} V, {}",
                    kind.model(),
                    l * 1e6,
                    point.label()
                ),
            )
        })
    }

    // MOS at a drain current; w and l in metres
    pub fn mos(
        &self,
        point: &Point,
        kind: MosKind,
        w: f64,
        l: f64,
        vds: f64,
        vsb: f64,
        id: f64,
    ) -> Result<Mos> {
        let curve = self.mos_curve(point, kind, l, vds, vsb)?;
        let row = curve.at(id / w).map_err(|e| {
            within(
                e,
                format!(
                    "{} W = {:.2} um at ID = {id:.4e} A, {}",
                    kind.model(),
                    w * 1e6,
                    point.label()
                ),
            )
        })?;
        mos_from(&curve, &row, kind, w, l, vds, vsb, id / w)
    }

    // Junction capacitance per drawn area, perimeter and gate width at a reverse bias,
    // linear between the sweep points, with the resistance coefficients
    pub fn parasitics(&self, point: &Point, kind: MosKind, reverse_v: f64) -> Result<Parasitics> {
        let device = format!("{}_parasitics", kind.model());
        let curve = self.curve(&device, &point.corner.mos, point.temp, &[])?;
        let (first, last) = (curve.x[0], curve.x[curve.x.len() - 1]);
        if !reverse_v.is_finite()
            || reverse_v < first - JUNCTION_SLACK_V
            || reverse_v > last + JUNCTION_SLACK_V
        {
            return Err(Error::Lookup(format!(
                "{device} at a reverse bias of {reverse_v:.3} V is outside the range {first} to {last} V, {}",
                point.label()
            )));
        }
        let row = curve.at_linear(reverse_v.clamp(first, last))?;
        let value = |name: &str| -> Result<f64> { Ok(row[curve.column(name)?]) };
        Ok(Parasitics {
            area: value("c_area_f_m2")?,
            perimeter: value("c_perimeter_f_m")?,
            width: value("c_width_f_m")?,
            rg_square: value("rg_square_ohm")?,
            rg_edge: value("rg_edge_ohm_m")?,
            rg_contact: value("rg_contact_ohm")?,
            rbulk: value("rbulk_ohm_m")?,
            rwell: value("rwell_ohm_m")?,
            rjun: value("rjun_ohm")?,
            cfr_one: value("cfr_one_f")?,
            cfr_two: value("cfr_two_f")?,
        })
    }

    // Junctions and parasitic resistances of a MOS drawn with ng fingers. The tables'
    // capacitance rows hold no junction, so both junctions come from the drawn diffusions.
    pub fn drawn(&self, point: &Point, device: &Mos, ng: u32) -> Result<Drawn> {
        let drain = self.parasitics(point, device.kind, device.vds + device.vsb)?;
        let source = self.parasitics(point, device.kind, device.vsb)?;
        let diffusion = Diffusion::of(device.w, ng);
        let scale = device.w / TABLE_FINGER_M;
        let cjd = drain.area * diffusion.ad + drain.perimeter * diffusion.pd + drain.width * device.w;
        let cjs = source.area * diffusion.r#as + source.perimeter * diffusion.ps + source.width * device.w;
        let n = f64::from(ng.max(1));
        let finger = device.w / n;

        // Replace the tables' outer fringe of each gate side, which the kit's cards scale
        // with the finger count and the finger width rather than with the total width
        let fringe = if drain.cfr_one > 0.0 {
            drain.cfr_one * (drain.cfr_two / drain.cfr_one).powf(n.log2()) * finger / TABLE_FINGER_M
        } else {
            0.0
        };
        let fringe_change = fringe - scale * drain.cfr_one;
        Ok(Drawn {
            intrinsic: Mos {
                cgs: device.cgs + fringe_change,
                cgd: device.cgd + fringe_change,
                cgg: device.cgg + 2.0 * fringe_change,
                cdd: device.cdd + fringe_change,
                cdg: device.cdg + fringe_change,
                csg: device.csg + fringe_change,
                ..*device
            },
            cjd,
            cjs,
            rg: (drain.rg_square * finger / device.l + drain.rg_edge / device.l) / n
                + drain.rg_contact,
            rbulk: drain.rbulk * n / device.w,
            rwell: drain.rwell * n / device.w,
            rjun: drain.rjun * device.l / device.w,
        })
    }

    // Second derivatives of the drain current: along the curve for the gate terms, and
    // across the grid at the device's VGS for the drain and bulk terms. PSP's gmb is the
    // slope against VBS, so the current falls with VSB at the rate gmb.
    pub fn mos_second_order(&self, point: &Point, device: &Mos) -> Result<SecondOrder> {
        let (kind, w, l) = (device.kind, device.w, device.l);
        let curve = self.mos_curve(point, kind, l, device.vds, device.vsb)?;
        let vgs_c = curve.column("vgs_v")?;
        let along = |name: &str| -> Result<f64> {
            let c = curve.column(name)?;
            Ok(w * slope_along(&curve, vgs_c, c, device.vgs))
        };

        // Step inside the grid on each side, one-sided at its edges
        let table = self.table(kind.model(), &point.corner.mos, point.temp)?;
        let extent = |axis: &str| -> Result<(f64, f64)> {
            let k = table
                .table
                .axes
                .iter()
                .position(|a| a == axis)
                .ok_or_else(|| Error::Lookup(format!("table '{}' has no axis {axis}", table.table.title)))?;
            let values = &table.axes[k];
            Ok((values[0], values[values.len() - 1]))
        };
        let (vds_low, vds_high) = extent("vds_v")?;
        let (vsb_low, vsb_high) = extent("vsb_v")?;
        let span = |x: f64, step: f64, low: f64, high: f64| ((x - step).max(low), (x + step).min(high));
        let (d0, d1) = span(device.vds, SECOND_ORDER_STEP_VDS, vds_low, vds_high);
        let (s0, s1) = span(device.vsb, SECOND_ORDER_STEP_VSB, vsb_low, vsb_high);
        let at = |vds: f64, vsb: f64| self.mos_at_vgs(point, kind, w, l, vds, vsb, device.vgs);
        let (drain_low, drain_high) = (at(d0, device.vsb)?, at(d1, device.vsb)?);
        let (bulk_low, bulk_high) = if s1 > s0 {
            (at(device.vds, s0)?, at(device.vds, s1)?)
        } else {
            (*device, *device)
        };
        let slope = |high: f64, low: f64, dx: f64| if dx > 0.0 { (high - low) / dx } else { 0.0 };
        Ok(SecondOrder {
            gg: along("gm_w_s_m")?,
            gd: along("gds_w_s_m")?,
            gs: -along("gmb_w_s_m")?,
            dd: slope(drain_high.gds, drain_low.gds, d1 - d0),
            ds: -slope(drain_high.gmb, drain_low.gmb, d1 - d0),
            ss: -slope(bulk_high.gmb, bulk_low.gmb, s1 - s0),
        })
    }

    // MOS at a gate-source voltage
    pub fn mos_at_vgs(
        &self,
        point: &Point,
        kind: MosKind,
        w: f64,
        l: f64,
        vds: f64,
        vsb: f64,
        vgs: f64,
    ) -> Result<Mos> {
        let curve = self.mos_curve(point, kind, l, vds, vsb)?;
        let density = curve.solve("vgs_v", vgs).map_err(|e| {
            within(
                e,
                format!(
                    "{} W = {:.2} um at VGS = {vgs:.4} V, {}",
                    kind.model(),
                    w * 1e6,
                    point.label()
                ),
            )
        })?;
        let row = curve.at(density)?;
        mos_from(&curve, &row, kind, w, l, vds, vsb, density)
    }

    // Range of drain current per width that a MOS curve covers
    pub fn mos_range(
        &self,
        point: &Point,
        kind: MosKind,
        l: f64,
        vds: f64,
        vsb: f64,
    ) -> Result<(f64, f64)> {
        let curve = self.mos_curve(point, kind, l, vds, vsb)?;
        Ok((curve.x[0], curve.x[curve.x.len() - 1]))
    }

    // Resistance of one drawn resistor; w and l in metres
    pub fn resistor(&self, point: &Point, material: Material, w: f64, l: f64) -> Result<f64> {
        let (sheet, end) = self.sheet(point, material, w)?;
        Ok(sheet * l / w + 2.0 * end)
    }

    // Sheet resistance and the resistance of one end at a drawn width
    pub fn sheet(&self, point: &Point, material: Material, w: f64) -> Result<(f64, f64)> {
        let curve = self.curve(material.model(), &point.corner.res, point.temp, &[])?;
        let row = curve.at(micrometres(w)).map_err(|e| {
            within(
                e,
                format!(
                    "{} at W = {:.2} um, {}",
                    material.model(),
                    w * 1e6,
                    point.label()
                ),
            )
        })?;
        Ok((
            row[curve.column("rsh_ohm_sq")?],
            row[curve.column("rend_ohm")?],
        ))
    }
}

fn npn_from(curve: &Curve, row: &[f64], nx: f64, vce: f64, unit: f64) -> Result<Npn> {
    let get = |name: &str| -> Result<f64> { Ok(row[curve.column(name)?]) };

    // Take gm dgm/dIC from the neighbouring curve points. gm is dIC/dVbei, so this is
    // the slope of gm against the intrinsic VBE, which falls below gm^2 / IC as high
    // injection sets in.
    let (ic_c, gm_c) = (curve.column("ic_a")?, curve.column("gm_s")?);
    let (a, b) = neighbours(curve, unit);
    let dgm_dic = (b[gm_c] - a[gm_c]) / (b[ic_c] - a[ic_c]);
    if !dgm_dic.is_finite() {
        return Err(Error::Lookup(format!(
            "table '{}' gives no slope of gm at {} = {unit:.4e}",
            curve.title, curve.name
        )));
    }
    Ok(Npn {
        nx,
        vce,
        ic: get("ic_a")?,
        vbe: get("vbe_v")?,
        ib: get("ib_a")?,
        beta: get("beta")?,
        gm: get("gm_s")?,
        gpi: get("gpi_s")?,
        go: get("go_s")?,
        ft: get("ft_hz")?,
        cbe: get("cbe_f")?,
        cbc: get("cbc_f")?,
        cbep: get("cbep_f")?,
        cbcp: get("cbcp_f")?,
        rbx: get("rbx_ohm")?,
        rbi: get("rbi_ohm")?,
        re: get("re_ohm")?,
        rcx: get("rcx_ohm")?,
        rci: get("rci_ohm")?,
        in_c: get("in_c_a_rthz")?,
        in_b: get("in_b_a_rthz")?,
        dtemp: get("dtemp_k")?,
        dgm_dvbe: get("gm_s")? * dgm_dic,
    })
}

// Slope of one column against VGS along a curve at a VGS. Each segment's slope belongs
// to its midpoint, and the slope at the VGS is interpolated between the two nearest
// midpoints, because one segment's slope is off by half its step times the curvature.
fn slope_along(curve: &Curve, vgs_c: usize, c: usize, vgs: f64) -> f64 {
    let points: Vec<(f64, f64)> = curve
        .rows
        .windows(2)
        .filter(|pair| pair[1][vgs_c] > pair[0][vgs_c])
        .map(|pair| {
            let step = pair[1][vgs_c] - pair[0][vgs_c];
            (
                0.5 * (pair[0][vgs_c] + pair[1][vgs_c]),
                (pair[1][c] - pair[0][c]) / step,
            )
        })
        .collect();
    match points.len() {
        0 => 0.0,
        1 => points[0].1,
        n => {
            let upper = points
                .iter()
                .position(|(mid, _)| *mid >= vgs)
                .unwrap_or(n - 1)
                .max(1);
            let ((x0, y0), (x1, y1)) = (points[upper - 1], points[upper]);
            let t = ((vgs - x0) / (x1 - x0)).clamp(0.0, 1.0);
            y0 + t * (y1 - y0)
        }
    }
}

// Curve rows on both sides of a curve value
fn neighbours(curve: &Curve, x: f64) -> (&[f64], &[f64]) {
    let k = curve
        .x
        .iter()
        .position(|v| *v >= x)
        .unwrap_or(curve.x.len() - 1)
        .max(1);
    (&curve.rows[k - 1], &curve.rows[k])
}

#[allow(clippy::too_many_arguments)]
fn mos_from(
    curve: &Curve,
    row: &[f64],
    kind: MosKind,
    w: f64,
    l: f64,
    vds: f64,
    vsb: f64,
    density: f64,
) -> Result<Mos> {
    let get = |name: &str| -> Result<f64> { Ok(row[curve.column(name)?]) };

    Ok(Mos {
        kind,
        w,
        l,
        id: density * w,
        vgs: get("vgs_v")?,
        vds,
        vsb,
        gm: w * get("gm_w_s_m")?,
        gmb: w * get("gmb_w_s_m")?,
        gds: w * get("gds_w_s_m")?,
        cgg: w * get("cgg_w_f_m")?,
        cgs: w * get("cgs_w_f_m")?,
        cgd: w * get("cgd_w_f_m")?,
        cdd: w * get("cdd_w_f_m")?,
        cdg: w * get("cdg_w_f_m")?,
        cdbi: w * get("cdbi_w_f_m")?,
        csg: w * get("csg_w_f_m")?,
        csd: w * get("csd_w_f_m")?,
        csb: w * get("csb_w_f_m")?,
        vth: get("vth_v")?,
        vdsat: get("vdsat_v")?,
        sid: w * get("sid_w_a2_hz_m")?,
    })
}
