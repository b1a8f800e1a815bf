// DC model of hfus_lna
use std::collections::BTreeMap;

use serde::Serialize;

use crate::error::{Error, Result};
use crate::limits::Point;
use crate::sizing::block::{Bulk, Sizes, Stack};
use crate::sizing::lookup::{Library, Mos, Npn};

// Table ranges that every lookup is held to
pub const VCE_RANGE: (f64, f64) = (0.6, 1.2);
pub const VDS_RANGE: (f64, f64) = (0.1, 3.3);
pub const VSB_RANGE: (f64, f64) = (0.0, 2.4);

// Bias of one device as the DC model found it
#[derive(Debug, Clone, Serialize)]
pub struct Bias {
    pub kind: String,
    pub current_a: f64,
    // VCE of an npn13G2, VDS of a MOS
    pub v_out: f64,
    // VBE or VGS
    pub v_in: f64,
    pub vdsat: Option<f64>,
    // Set where the device's bias lies outside the tables, which were then read at their edge
    pub outside_tables: bool,
}

#[derive(Debug, Clone)]
pub struct Operating {
    pub vdd: f64,
    pub nodes: BTreeMap<String, f64>,
    pub npn: BTreeMap<String, Npn>,
    pub mos: BTreeMap<String, Mos>,
    pub bias: BTreeMap<String, Bias>,
    // Branch currents from VDD and the supply current
    pub supply: BTreeMap<String, f64>,
    pub idd: f64,
    pub iterations: usize,
}

impl Operating {
    pub fn v(&self, node: &str) -> f64 {
        if node == "VSS" || node == "0" {
            return 0.0;
        }
        *self
            .nodes
            .get(node)
            .unwrap_or_else(|| panic!("the DC model has no node {node}"))
    }
}

// Body bias of a pmos whose source sits a drop below VDD, its bulk on VDD or on that source
pub fn pmos_vsb(bulk: Bulk, vdd: f64, drop: f64) -> f64 {
    let source = vdd - drop;
    let well = match bulk {
        Bulk::Vdd => vdd,
        Bulk::Source => source,
    };
    well - source
}

fn clamp(value: f64, range: (f64, f64)) -> (f64, bool) {
    if value < range.0 {
        (range.0, true)
    } else if value > range.1 {
        (range.1, true)
    } else {
        (value, false)
    }
}

// Mirror output at a gate-source voltage, read at its own VDS held to the tables, and
// whether that VDS lay outside them
pub fn mirror(
    library: &Library,
    point: &Point,
    size: crate::sizing::block::MosSize,
    vds: f64,
    vgs: f64,
) -> Result<(Mos, bool)> {
    let (vds_at, outside) = clamp(vds, VDS_RANGE);
    let mut device = library.mos_at_vgs(point, size.kind, size.w, size.l, vds_at, 0.0, vgs)?;
    device.vds = vds;
    Ok((device, outside))
}

struct Model<'a> {
    library: &'a Library,
    point: &'a Point,
    sizes: &'a Sizes,
    npn: BTreeMap<String, Npn>,
    mos: BTreeMap<String, Mos>,
    bias: BTreeMap<String, Bias>,
}

impl Model<'_> {
    fn npn_at(&mut self, name: &str, nx: u32, vce: f64, ic: f64) -> Result<Npn> {
        let (at, outside) = clamp(vce, VCE_RANGE);
        let mut device = self.library.npn(self.point, f64::from(nx), at, ic)?;
        device.vce = vce;
        self.record_npn(name, &device, outside);
        Ok(device)
    }

    fn record_npn(&mut self, name: &str, device: &Npn, outside: bool) {
        self.npn.insert(name.to_string(), *device);
        self.bias.insert(
            name.to_string(),
            Bias {
                kind: "npn13G2".into(),
                current_a: device.ic,
                v_out: device.vce,
                v_in: device.vbe,
                vdsat: None,
                outside_tables: outside,
            },
        );
    }

    fn record_mos(&mut self, name: &str, device: &Mos, outside: bool) {
        self.mos.insert(name.to_string(), *device);
        self.bias.insert(
            name.to_string(),
            Bias {
                kind: device.kind.model().into(),
                current_a: device.id,
                v_out: device.vds,
                v_in: device.vgs,
                vdsat: Some(device.vdsat),
                outside_tables: outside,
            },
        );
    }

    // MOS at a drain current
    fn mos_at(
        &mut self,
        name: &str,
        size: crate::sizing::block::MosSize,
        vds: f64,
        vsb: f64,
        id: f64,
    ) -> Result<Mos> {
        let (vds_at, a) = clamp(vds, VDS_RANGE);
        let (vsb_at, b) = clamp(vsb, VSB_RANGE);
        let mut device = self
            .library
            .mos(self.point, size.kind, size.w, size.l, vds_at, vsb_at, id)?;
        device.vds = vds;
        device.vsb = vsb;
        self.record_mos(name, &device, a || b);
        Ok(device)
    }

    // Mirror output at a gate-source voltage
    fn mirror(
        &mut self,
        name: &str,
        size: crate::sizing::block::MosSize,
        vds: f64,
        vgs: f64,
    ) -> Result<Mos> {
        let (device, outside) = mirror(self.library, self.point, size, vds, vgs)?;
        self.record_mos(name, &device, outside);
        Ok(device)
    }

    // Degenerated pmos mirror output: VGS plus its source drop equals the drive
    fn degenerated_mirror(
        &mut self,
        name: &str,
        size: crate::sizing::block::MosSize,
        v_across: f64,
        drive: f64,
        r: f64,
        bulk: Bulk,
    ) -> Result<Mos> {
        let vdd = self.point.corner.vdd;
        let (mut low, mut high): (f64, f64) = (1e-6, 20e-3);
        let mut device = None;
        for _ in 0..50 {
            let id = (low * high).sqrt();
            let vds = v_across - id * r;
            let (vds_at, _) = clamp(vds, VDS_RANGE);
            let (vsb_at, _) = clamp(pmos_vsb(bulk, vdd, id * r), VSB_RANGE);
            let d = self
                .library
                .mos(self.point, size.kind, size.w, size.l, vds_at, vsb_at, id)?;
            if d.vgs + id * r < drive {
                low = id;
            } else {
                high = id;
            }
            device = Some(d);
        }
        let mut device = device.unwrap();
        let vds = v_across - device.id * r;
        let vsb = pmos_vsb(bulk, vdd, device.id * r);
        let outside = clamp(vds, VDS_RANGE).1 || clamp(vsb, VSB_RANGE).1;
        device.vds = vds;
        device.vsb = vsb;
        self.record_mos(name, &device, outside);
        Ok(device)
    }

    // Diode-connected MOS at a current and body bias, its VDS equal to its VGS
    fn diode_mos(
        &mut self,
        name: &str,
        size: crate::sizing::block::MosSize,
        vsb: f64,
        id: f64,
    ) -> Result<Mos> {
        let (vsb_at, outside) = clamp(vsb, VSB_RANGE);
        let mut vds = 1.0;
        let mut device = None;
        for _ in 0..6 {
            let d = self
                .library
                .mos(self.point, size.kind, size.w, size.l, vds, vsb_at, id)?;
            vds = d.vgs.clamp(VDS_RANGE.0, VDS_RANGE.1);
            device = Some(d);
        }
        let mut device = device.unwrap();
        device.vds = device.vgs;
        device.vsb = vsb;
        self.record_mos(name, &device, outside);
        Ok(device)
    }

    // Collector current of an npn13G2 whose VBE plus its emitter drop equals v
    fn degenerated(&mut self, nx: u32, vce: f64, v: f64, r_emitter: f64) -> Result<Npn> {
        let (at, _) = clamp(vce, VCE_RANGE);
        let nxf = f64::from(nx);
        let (mut low, mut high) = (1.0e-6 * nxf, 3.98e-3 * nxf);
        let drop = |d: &Npn| d.vbe + (d.ic + d.ib) * r_emitter;
        let top = self.library.npn(self.point, nxf, at, high)?;
        if drop(&top) < v {
            return Err(Error::Lookup(format!(
                "npn13G2 Nx = {nx} needs more than {high:.3e} A for {v:.4} V across VBE and {r_emitter:.1} ohm at {}",
                self.point.label()
            )));
        }
        for _ in 0..60 {
            let mid = (low * high).sqrt();
            let d = self.library.npn(self.point, nxf, at, mid)?;
            if drop(&d) < v {
                low = mid;
            } else {
                high = mid;
            }
        }
        self.library.npn(self.point, nxf, at, (low * high).sqrt())
    }

    // Stack voltage at its feeder's current
    fn stack(&mut self, stack: &Stack, vgs_line: f64, vdd: f64, guess: f64) -> Result<(f64, f64)> {
        let mut v = guess;
        let mut current = 0.0;
        for _ in 0..30 {
            let feeder = self.mirror(
                &format!("MPS_{}", stack.line),
                stack.feeder,
                vdd - v,
                vgs_line,
            )?;
            current = feeder.id;
            let r = self.library.resistor(
                self.point,
                stack.resistor.material,
                stack.resistor.w,
                stack.resistor.l,
            )?;
            let mut total = current * r;
            for k in 0..stack.diodes {
                let name = format!("QS_{}_{}", stack.line, k + 1);
                let d = self.npn_at(&name, self.sizes.diode_nx, 0.8, current)?;
                let d = self.npn_at(&name, self.sizes.diode_nx, d.vbe, current)?;
                total += d.vbe;
            }
            if (total - v).abs() < 1e-7 {
                v = total;
                break;
            }
            v = total;
        }
        Ok((v, current))
    }
}

pub struct Conditions {
    pub rload: f64,
}

// Solve the block's DC point at one corner and temperature
pub fn solve(
    library: &Library,
    point: &Point,
    sizes: &Sizes,
    conditions: &Conditions,
) -> Result<Operating> {
    let vdd = point.corner.vdd;
    let mut m = Model {
        library,
        point,
        sizes,
        npn: BTreeMap::new(),
        mos: BTreeMap::new(),
        bias: BTreeMap::new(),
    };
    let mut nodes: BTreeMap<String, f64> = BTreeMap::new();
    let mut supply: BTreeMap<String, f64> = BTreeMap::new();

    // Core: QA against core_ratio units of QB and RREF
    let ratio = f64::from(sizes.core_ratio);
    let rref = library.resistor(point, sizes.rref.material, sizes.rref.w, sizes.rref.l)?;
    let mut vcas_guess = 1.6;
    let mut core_current = 0.0;
    let mut vsg = 0.0;
    let mut vcas = 0.0;
    let mut cb = 0.0;
    let mut ca = 0.0;
    let mut cb_guess = 0.8;
    for _ in 0..8 {
        let (mut low, mut high) = (1.01e-6 * ratio, 400e-6);
        // The ΔVBE error falls as the current rises; find where it crosses zero
        let error_at = |m: &mut Model, ib_branch: f64| -> Result<(f64, f64, f64, f64)> {
            let pmos = m.diode_mos("MPB", sizes.core_pmos, 0.0, ib_branch)?;
            let va = vdd - 0.75;
            let mpa = m.mirror("MPA", sizes.core_pmos, va, pmos.vgs)?;
            let qa = m.npn_at("QA", 1, 0.75, mpa.id)?;
            let qa = m.npn_at("QA", 1, qa.vbe, mpa.id)?;
            let mpa = m.mirror("MPA", sizes.core_pmos, vdd - qa.vbe, pmos.vgs)?;
            let cascode = m.mos_at("MCB", sizes.core_cascode, 1.0, cb_guess, ib_branch)?;
            let cb_node = vcas_guess - cascode.vgs;
            let eb = ib_branch * rref;
            let qb = m.npn_at("QB_1", 1, cb_node - eb, ib_branch / ratio)?;
            Ok((
                qa.vbe - qb.vbe - (ib_branch + qb.ib * ratio) * rref,
                pmos.vgs,
                cb_node,
                mpa.id,
            ))
        };
        let (e_low, ..) = error_at(&mut m, low)?;
        let (e_high, ..) = error_at(&mut m, high)?;
        if !(e_low > 0.0 && e_high < 0.0) {
            return Err(Error::Invalid(format!(
                "the bias core finds no running current between {:.1} and 400 uA at {}",
                low * 1e6,
                point.label()
            )));
        }
        for _ in 0..50 {
            let mid = (low * high).sqrt();
            let (e, ..) = error_at(&mut m, mid)?;
            if e > 0.0 {
                low = mid;
            } else {
                high = mid;
            }
        }
        core_current = (low * high).sqrt();
        let (_, g, cbn, ia) = error_at(&mut m, core_current)?;
        vsg = g;
        cb = cbn;
        ca = m.npn["QA"].vbe;
        let (v, stack_current) = m.stack(sizes.stack("VCAS"), vsg, vdd, vcas_guess)?;
        vcas = v;
        supply.insert("stack VCAS".into(), stack_current);
        // Record MCB at its own VDS, and its source CB as its body bias
        m.mos_at(
            "MCB",
            sizes.core_cascode,
            (vdd - vsg) - cb,
            cb,
            core_current,
        )?;
        cb_guess = cb;
        supply.insert("core".into(), core_current + ia);
        if (vcas - vcas_guess).abs() < 1e-6 {
            break;
        }
        vcas_guess = vcas;
    }
    for k in 2..=sizes.core_ratio {
        let q = m.npn["QB_1"];
        m.record_npn(&format!("QB_{k}"), &q, m.bias["QB_1"].outside_tables);
    }
    nodes.insert("PG".into(), vdd - vsg);
    nodes.insert("CA".into(), ca);
    nodes.insert("CB".into(), cb);
    nodes.insert("EB".into(), core_current * rref);
    nodes.insert("VCAS".into(), vcas);

    // Nmos reference line
    let feeder = m.mirror("MPN", sizes.nmos_feeder, vdd - 1.0, vsg)?;
    let reference = m.diode_mos("MNR", sizes.nmos_reference, 0.0, feeder.id)?;
    let feeder = m.mirror("MPN", sizes.nmos_feeder, vdd - reference.vgs, vsg)?;
    let reference = m.diode_mos("MNR", sizes.nmos_reference, 0.0, feeder.id)?;
    let vgn = reference.vgs;
    nodes.insert("GNR".into(), vgn);
    supply.insert("nmos reference".into(), feeder.id);

    // PZ's reference: an nmos mirror output into a degenerated pmos diode
    let rpzr = library.resistor(
        point,
        sizes.pz_reference_degeneration.material,
        sizes.pz_reference_degeneration.w,
        sizes.pz_reference_degeneration.l,
    )?;
    let rpz = library.resistor(
        point,
        sizes.pz_degeneration.material,
        sizes.pz_degeneration.w,
        sizes.pz_degeneration.l,
    )?;
    let mut line = vdd - 1.2;
    let mut pz_drive = 0.0;
    let mut reference_drop = 0.0;
    for _ in 0..4 {
        let feeder = m.mirror("MNZ", sizes.pz_feeder, line, vgn)?;
        reference_drop = feeder.id * rpzr;
        let vsb = pmos_vsb(sizes.pz_bulk, vdd, reference_drop);
        let reference = m.diode_mos("MPZR", sizes.pz_reference, vsb, feeder.id)?;
        pz_drive = reference.vgs + reference_drop;
        line = vdd - pz_drive;
        supply.insert("PZ reference".into(), feeder.id);
    }
    nodes.insert("GPZR".into(), line);
    nodes.insert("PZRS".into(), vdd - reference_drop);

    // Start-up pull-up, held low by its sense device once the core runs
    let rsu = library.resistor(
        point,
        sizes.startup_resistor.material,
        sizes.startup_resistor.w,
        sizes.startup_resistor.l,
    )?;
    supply.insert("start-up".into(), vdd / rsu);
    nodes.insert("SU".into(), 0.0);

    // Signal path, iterated with the bias stacks
    let q1_emitter = sizes.q1_emitter_ohm;
    let rsh = library.resistor(point, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?;
    let rf2 = library.resistor(point, sizes.rf2.material, sizes.rf2.w, sizes.rf2.l)?;
    let re = library.resistor(point, sizes.re.material, sizes.re.w, sizes.re.l)?;
    let r4 = library.resistor(point, sizes.r4.material, sizes.r4.w, sizes.r4.l)?;
    let units = f64::from(sizes.q2_units);
    let (mut x, mut y, mut z, mut zp, mut c1, mut n1, mut c2, mut zc, mut s) =
        (0.8, 2.7, 1.9, 2.0, 0.8, 1.7, 0.75, 1.4, 0.85);
    let (mut ib1, mut ib2) = (0.0, 0.0);
    let mut stack_v: BTreeMap<String, f64> = BTreeMap::new();
    for line in ["VB1", "VB2", "VG1", "VG2"] {
        let (v, i) = m.stack(sizes.stack(line), vsg, vdd, 1.5)?;
        stack_v.insert(line.into(), v);
        supply.insert(format!("stack {line}"), i);
    }
    let mut iterations = 0;
    let mut converged = false;
    for iteration in 0..400 {
        iterations = iteration + 1;
        let p1 = m.mirror("P1", sizes.p1, vdd - y, vsg)?;
        let nt = m.mirror("NT", sizes.nt, s, vgn)?;
        let q1c_beta = m.npn.get("Q1C").map_or(500.0, |d| d.beta);
        let i_rsh = nt.id + ib1 + ib2;
        let i_m1c = p1.id - i_rsh;
        if !(i_m1c > 0.0) {
            return Err(Error::Invalid(format!(
                "P1's {:.3} mA does not cover the tap and base currents of {:.3} mA at {}, so Q1 has no current",
                p1.id * 1e3,
                i_rsh * 1e3,
                point.label()
            )));
        }
        let ic1 = i_m1c * (1.0 + 1.0 / q1c_beta);
        let q1 = m.npn_at("Q1", sizes.q1_nx, c1 - ic1 * q1_emitter, ic1)?;
        let x_new = q1.vbe + (q1.ic + q1.ib) * sizes.q1_emitter_ohm;

        // Auxiliary units at their emitter resistors
        let e_path = re + sizes.q2_emitter_ohm;
        let e2_guess = m.npn.get("Q2_1").map_or(0.02, |d| (d.ic + d.ib) * e_path);
        let q2 = m.degenerated(sizes.q2_nx, c2 - e2_guess, x_new, e_path)?;
        let e2 = (q2.ic + q2.ib) * e_path;
        let mut q2 = q2;
        q2.vce = c2 - e2;
        let outside = clamp(q2.vce, VCE_RANGE).1;
        for k in 1..=sizes.q2_units {
            m.record_npn(&format!("Q2_{k}"), &q2, outside);
        }
        let ib1_new = q1.ib;
        let ib2_new = q2.ib * units;

        // Feedback network and the diodes
        let s_new = x_new + (ib1_new + ib2_new) * rf2;
        let d2 = m.npn_at("D2", sizes.diode_nx, 0.85, i_rsh)?;
        let d2 = m.npn_at("D2", sizes.diode_nx, d2.vbe, i_rsh)?;
        let d1 = m.npn_at("D1", sizes.diode_nx, 0.85, i_rsh)?;
        let d1 = m.npn_at("D1", sizes.diode_nx, d1.vbe, i_rsh)?;
        let y_new = s_new + d2.vbe + d1.vbe + i_rsh * rsh;

        // Main cascodes
        let q1c = m.npn_at("Q1C", sizes.q1c_nx, n1 - c1, i_m1c)?;
        let c1_new = stack_v["VB1"] - q1c.vbe;
        let m1c = m.mos_at("M1C", sizes.m1c, y - n1, n1, i_m1c)?;
        let n1_new = stack_v["VG1"] - m1c.vgs;

        // Auxiliary cascodes
        let ic2c = q2.ic * (1.0 - 1.0 / q2.beta.max(1.0));
        let q2c = m.npn_at("Q2C_1", sizes.q2c_nx, zc - c2, ic2c)?;
        for k in 2..=sizes.q2_units {
            let outside = m.bias["Q2C_1"].outside_tables;
            m.record_npn(&format!("Q2C_{k}"), &q2c, outside);
        }
        let c2_new = stack_v["VB2"] - q2c.vbe;
        let i_m2c = q2c.ic * units;
        let m2c = m.mos_at("M2C", sizes.m2c, z - zc, zc, i_m2c)?;
        let zc_new = stack_v["VG2"] - m2c.vgs;

        // Follower and combiner
        let pz = m.degenerated_mirror("PZ", sizes.pz, vdd - z, pz_drive, rpz, sizes.pz_bulk)?;
        let n4 = m.mirror("N4", sizes.n4, zp, vgn)?;
        let i_r4 = i_m2c + z / conditions.rload - pz.id;
        let i_m4 = n4.id + i_r4;
        if !(i_m4 > 1e-6) {
            return Err(Error::Invalid(format!(
                "M4 carries no current ({:.3} mA) at {}, so Z is not held",
                i_m4 * 1e3,
                point.label()
            )));
        }
        let m4 = m.mos_at("M4", sizes.m4, vdd - zp, zp, i_m4)?;
        let zp_new = y - m4.vgs;
        let z_new = zp_new - i_r4 * r4;

        // Damp the update and stop once every node is settled
        let step = [
            (x_new - x).abs(),
            (y_new - y).abs(),
            (z_new - z).abs(),
            (c1_new - c1).abs(),
            (n1_new - n1).abs(),
            (c2_new - c2).abs(),
            (zc_new - zc).abs(),
            (zp_new - zp).abs(),
            (s_new - s).abs(),
        ]
        .into_iter()
        .fold(0.0, f64::max);
        let k = 0.6;
        x += k * (x_new - x);
        y += k * (y_new - y);
        z += k * (z_new - z);
        zp += k * (zp_new - zp);
        c1 += k * (c1_new - c1);
        n1 += k * (n1_new - n1);
        c2 += k * (c2_new - c2);
        zc += k * (zc_new - zc);
        s += k * (s_new - s);
        ib1 += k * (ib1_new - ib1);
        ib2 += k * (ib2_new - ib2);
        if step < 1e-7 {
            converged = true;
            nodes.insert("E2".into(), e2);
            supply.insert("P1".into(), p1.id);
            supply.insert("PZ".into(), pz.id);
            nodes.insert("PZS".into(), vdd - pz.id * rpz);
            supply.insert("M4".into(), i_m4);
            nodes.insert("A".into(), s + d2.vbe + d1.vbe);
            nodes.insert("B".into(), s + d2.vbe);
            break;
        }
    }
    if !converged {
        return Err(Error::Invalid(format!(
            "the DC model of the signal path does not settle in 400 steps at {}",
            point.label()
        )));
    }
    for (name, value) in [
        ("X", x),
        ("Y", y),
        ("Z", z),
        ("ZP", zp),
        ("C1", c1),
        ("N1", n1),
        ("C2", c2),
        ("ZC", zc),
        ("S", s),
    ] {
        nodes.insert(name.into(), value);
    }
    for (line, v) in &stack_v {
        nodes.insert(line.clone(), *v);
    }
    nodes.insert("E1".into(), x - m.npn["Q1"].vbe);
    nodes.insert("VDD".into(), vdd);

    // Record the final bias of every device at the settled nodes
    let q1 = m.npn["Q1"];
    m.record_npn(
        "Q1",
        &Npn {
            vce: c1 - nodes["E1"],
            ..q1
        },
        clamp(c1 - nodes["E1"], VCE_RANGE).1,
    );
    for (name, c, e) in [("Q1C", n1, c1)] {
        let d = m.npn[name];
        m.record_npn(name, &Npn { vce: c - e, ..d }, clamp(c - e, VCE_RANGE).1);
    }
    for k in 1..=sizes.q2_units {
        let name = format!("Q2C_{k}");
        let d = m.npn[&name];
        m.record_npn(
            &name,
            &Npn { vce: zc - c2, ..d },
            clamp(zc - c2, VCE_RANGE).1,
        );
    }
    let idd: f64 = supply.values().sum();
    Ok(Operating {
        vdd,
        nodes,
        npn: m.npn,
        mos: m.mos,
        bias: m.bias,
        supply,
        idd,
        iterations,
    })
}
