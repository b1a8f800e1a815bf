// Sizing laws of hfus_lna
use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::limits::Point;
use crate::sizing::accept::{Q2C_VCE_FLOOR, SATURATION_MARGIN, TRANSIENT_VCE_MAX};
use crate::sizing::block::{Capacitor, Choices, Filter, MosSize, Resistor, Sizes, Stack};
use crate::sizing::dc::{self, Conditions, Operating};
use crate::sizing::lookup::{Library, Material, MosKind};
use crate::sizing::predict::{self, Bench};

// Rules of the first pass
pub const MIRROR_L: f64 = 1.0e-6;
pub const PMOS_L: f64 = 0.45e-6;
pub const PMOS_VDSAT: f64 = 0.185;
pub const P1_MARGIN_ROOM: f64 = 0.02;
// S11 that P1's current aims for, 1 dB inside the row's limit
pub const S11_TARGET_DB: f64 = -13.0;
pub const NMOS_VDSAT: f64 = 0.2;
pub const PZ_DEGENERATION_V: f64 = 0.4;
pub const CASCODE_L: f64 = 0.45e-6;
pub const MIRROR_VDSAT: f64 = 0.15;
pub const CASCODE_GM_ID: f64 = 12.0;
pub const FOLLOWER_GM_ID: f64 = 20.0;
pub const AUX_CASCODE_GM_ID: f64 = 16.0;
pub const RESISTOR_L_MIN: f64 = 2.0e-6;
pub const RESISTOR_W_MIN: f64 = 0.5e-6;
pub const RESISTOR_W_MAX: f64 = 20.0e-6;
pub const FILTER_OHM: f64 = 100.0e3;
pub const FILTER_F: f64 = 1.0e-12;
pub const FILTER_CORNER_HZ: f64 = 1.6e6;
// Filter capacitance against the gate-drain capacitance it holds, so that the drain's swing reaches the gate 4 % at most
pub const FILTER_CGD_RATIO: f64 = 25.0;
pub const DECOUPLING_F: f64 = 2.0e-12;
pub const STARTUP_OHM: f64 = 250.0e3;
pub const Q1_VCE: f64 = 0.8;
pub const Q2_VCE: f64 = 0.7;
pub const CORE_VCE: f64 = 0.8;
// Room that the bias stacks keep inside the npn13G2 tables' VCE range
pub const TABLE_ROOM: f64 = 0.05;

// Drawn geometry of a resistor of a value: at least 2 um long, 0.5 to 20 um wide
pub fn resistor_for(
    library: &Library,
    point: &Point,
    material: Material,
    ohms: f64,
) -> Result<Resistor> {
    if !(ohms > 0.0) {
        return Err(Error::Invalid(format!(
            "a {} resistor of {ohms:.2} ohm cannot be drawn",
            material.model()
        )));
    }

    // Take the width that gives 2 um of length, or the narrowest width for a long one
    let mut w = RESISTOR_W_MIN;
    for _ in 0..20 {
        let (sheet, end) = library.sheet(point, material, w)?;
        let body = ohms - 2.0 * end;
        let wide = sheet * RESISTOR_L_MIN / body;
        if body > 0.0 && wide <= RESISTOR_W_MIN {
            w = RESISTOR_W_MIN;
            break;
        }
        let next = if body > 0.0 {
            wide.min(RESISTOR_W_MAX)
        } else {
            RESISTOR_W_MAX
        };
        if (next - w).abs() < 1e-9 {
            break;
        }
        w = next;
    }
    let w = crate::sizing::block::round_to(w, 0.01e-6);
    let (sheet, end) = library.sheet(point, material, w)?;
    let body = ohms - 2.0 * end;
    if !(body > 0.0) {
        return Err(Error::Invalid(format!(
            "a {} resistor of {ohms:.2} ohm is below its two heads at {:.2} um",
            material.model(),
            w * 1e6
        )));
    }
    let l = crate::sizing::block::round_to(body * w / sheet, 0.01e-6).max(0.01e-6);
    Ok(Resistor { material, w, l })
}

fn capacitor_for(farads: f64) -> Capacitor {
    let side = crate::sizing::block::round_to((farads / predict::CMIM_AREA_F_M2).sqrt(), 0.01e-6);
    Capacitor { w: side, l: side }
}

// Current density where a column of a MOS curve crosses a value
fn density_where(
    library: &Library,
    point: &Point,
    kind: MosKind,
    l: f64,
    vds: f64,
    vsb: f64,
    column: &str,
    value: f64,
) -> Result<f64> {
    let (mut low, mut high) = library.mos_range(point, kind, l, vds, vsb)?;
    let get = |density: f64| -> Result<f64> {
        let m = library.mos(point, kind, 1.0, l, vds, vsb, density)?;
        Ok(match column {
            "vdsat" => m.vdsat,
            "gm_id" => m.gm / m.id,
            other => panic!("no column {other}"),
        })
    };
    let rising = get(high)? > get(low)?;
    let (a, b) = (get(low)?, get(high)?);
    if !((a - value) * (b - value) <= 0.0) {
        return Err(Error::Invalid(format!(
            "{} at L = {:.2} um never reaches {column} = {value} at {}",
            kind.model(),
            l * 1e6,
            point.label()
        )));
    }
    for _ in 0..60 {
        let mid = (low * high).sqrt();
        if (get(mid)? < value) == rising {
            low = mid;
        } else {
            high = mid;
        }
    }
    Ok((low * high).sqrt())
}

pub struct Context<'a> {
    pub library: &'a Library,
    pub choices: &'a Choices,
    pub points: &'a [Point],
    pub design: &'a Point,
    pub rsource: f64,
    pub conditions: Conditions,
}

// Knobs that the search varies, each with its own law
#[derive(Debug, Clone, Copy)]
pub struct Knobs {
    pub gain_db: f64,
}

// Size every device from the laws at the design point, then settle the bias stacks,
// R4, RF and IC1 against the DC model and the predictor
pub fn size(cx: &Context, knobs: Knobs) -> Result<Sizes> {
    let p = cx.design;
    let lib = cx.library;
    let ch = cx.choices;
    let rs = cx.rsource;
    let mut laws = BTreeMap::new();

    // IC1 for the match: 1/gm + re + emitter budget + rb/beta = RS
    let nx1 = f64::from(ch.q1_nx);
    let extrinsic = |ic: f64| -> Result<f64> {
        let q = lib.npn(p, nx1, Q1_VCE, ic)?;
        Ok(1.0 / q.gm + q.re + ch.q1_emitter_ohm + (q.rbx + q.rbi) / q.beta)
    };
    let (mut low, mut high) = (10e-6 * nx1, 3.9e-3 * nx1);
    if extrinsic(high)? > rs {
        return Err(Error::Invalid(format!(
            "Q1 with Nx = {} cannot reach 1/RS of gm",
            ch.q1_nx
        )));
    }
    for _ in 0..60 {
        let mid = (low * high).sqrt();
        if extrinsic(mid)? > rs {
            low = mid;
        } else {
            high = mid;
        }
    }
    let ic1 = (low * high).sqrt();
    laws.insert(
        "IC1".into(),
        format!(
            "{:.4} mA to start with, so that 1/gm1 + re1 + the emitter budget + rb1/beta1 = RS at {}; P1's search then sets IC1 for S11 over the corners (see P1 and the DC point)",
            ic1 * 1e3,
            p.label()
        ),
    );
    let q1 = lib.npn(p, nx1, Q1_VCE, ic1)?;
    let x = q1.vbe + (q1.ic + q1.ib) * ch.q1_emitter_ohm;

    // RE of each Q2 unit: gm2 RE = 1 at the unit's own current through the emitter ratio
    let nx2 = f64::from(ch.q2_nx);
    let mut re_value = 40.0;
    let mut ic2u = 0.0;
    for _ in 0..40 {
        let path = re_value + ch.q2_emitter_ohm;
        let (mut lo, mut hi) = (1e-6 * nx2, 3.9e-3 * nx2);
        for _ in 0..60 {
            let mid = (lo * hi).sqrt();
            let q = lib.npn(p, nx2, Q2_VCE, mid)?;
            if q.vbe + (q.ic + q.ib) * path < x {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        ic2u = (lo * hi).sqrt();
        let q = lib.npn(p, nx2, Q2_VCE, ic2u)?;
        let next = 1.0 / q.gm;
        if (next - re_value).abs() < 1e-4 {
            break;
        }
        re_value = 0.5 * (re_value + next);
    }
    let re = resistor_for(lib, p, Material::Rppd, re_value)?;
    laws.insert("RE".into(), format!("{re_value:.2} ohm for each Q2 unit, so that gm2 RE = 1 at the unit's {:.3} mA set by the emitter ratio to Q1", ic2u * 1e3));
    let ic2 = ic2u * f64::from(ch.q2_units);

    // Tap current and the diodes
    let tap = ch.tap_current_ma * 1e-3;
    let d = lib.npn(p, f64::from(ch.diode_nx), 0.85, tap)?;
    let rd = 1.0 / d.gm;

    // RF from the gain, a4 taken as 0.85 until the predictor corrects it
    let mut rf = 10f64.powf(knobs.gain_db / 20.0) * rs / 0.85;

    // RSH for Y: P1's VDSAT, margin and swing below the lowest supply, less Y's cold rise
    let vdd_min = cx
        .points
        .iter()
        .map(|q| q.corner.vdd)
        .fold(f64::INFINITY, f64::min);
    let y_target = vdd_min - MIRROR_VDSAT - SATURATION_MARGIN - 0.05 - 0.12;
    let rsh_value = ((y_target - x - 2.0 * d.vbe) / tap).max(50.0);

    // Mirror densities
    let hottest = cx
        .points
        .iter()
        .filter(|q| q.corner.mos == p.corner.mos)
        .max_by_key(|q| q.temp)
        .unwrap_or(p);
    let pmos_density = density_where(
        lib,
        hottest,
        MosKind::HvPmos,
        PMOS_L,
        1.0,
        0.0,
        "vdsat",
        PMOS_VDSAT,
    )?;
    let nmos_density = density_where(
        lib,
        p,
        MosKind::HvNmos,
        MIRROR_L,
        1.0,
        0.0,
        "vdsat",
        NMOS_VDSAT,
    )?;
    let core = ch.core_current_ua * 1e-6;
    let pmos = |current: f64| MosSize::new(MosKind::HvPmos, current / pmos_density, PMOS_L);
    let nmos = |current: f64| MosSize::new(MosKind::HvNmos, current / nmos_density, MIRROR_L);
    laws.insert("mirrors".into(), format!("hv pmos at {pmos_density:.2} A/m, L = 0.45 um, for P1's VDSAT of {PMOS_VDSAT} V at {} (under 0.2 V at every point), and hv nmos at {nmos_density:.2} A/m, L = 1 um, for a VDSAT of {NMOS_VDSAT} V", hottest.label()));

    // Cascodes and follower at their gm/ID
    let m1c_density = density_where(
        lib,
        p,
        MosKind::HvNmos,
        CASCODE_L,
        1.0,
        1.6,
        "gm_id",
        CASCODE_GM_ID,
    )?;
    let m2c_density = density_where(
        lib,
        p,
        MosKind::HvNmos,
        CASCODE_L,
        0.5,
        1.3,
        "gm_id",
        AUX_CASCODE_GM_ID,
    )?;
    let m4_density = density_where(
        lib,
        p,
        MosKind::HvNmos,
        CASCODE_L,
        1.3,
        2.0,
        "gm_id",
        FOLLOWER_GM_ID,
    )?;
    let follower = ch.follower_current_ma * 1e-3;
    let iload = 1.9 / cx.conditions.rload;
    let n4_current = follower - ic2 * (1.0 - ch.pz_share) - iload;
    if !(n4_current > 0.0) {
        return Err(Error::Invalid(format!(
            "N4 would carry {:.3} mA for a follower current of {} mA",
            n4_current * 1e3,
            ch.follower_current_ma
        )));
    }

    // First sizes; the loops below correct them
    let ip1_for = |ic1: f64, beta: f64| ic1 / (1.0 + 1.0 / 600.0) + tap + ic1 / beta + ic2 / 800.0;
    let ip1 = ip1_for(ic1, q1.beta);
    let stack = |line: &str, diodes: u32, ohms: f64| -> Result<Stack> {
        Ok(Stack {
            line: line.into(),
            diodes,
            current_ratio: 1.0,
            resistor: resistor_for(lib, p, Material::Rppd, ohms.max(1000.0))?,
            feeder: pmos(core),
            decoupling: capacitor_for(DECOUPLING_F),
        })
    };
    let filter = |line: &str, ground: &str| -> Result<Filter> {
        Ok(Filter {
            line: line.into(),
            resistor: resistor_for(lib, p, Material::Rppd, FILTER_OHM)?,
            capacitor: capacitor_for(FILTER_F),
            ground: ground.into(),
        })
    };
    let rref_value = {
        let qa = lib.npn(p, 1.0, 0.75, core)?;
        let qb = lib.npn(p, 1.0, CORE_VCE, core / f64::from(ch.core_ratio))?;
        (qa.vbe - qb.vbe) / core
    };
    laws.insert("RREF".into(), format!("{rref_value:.1} ohm, the VBE difference of QA and the {} QB units at {} uA over that current", ch.core_ratio, ch.core_current_ua));
    let mut sizes = Sizes {
        q1_nx: ch.q1_nx,
        q1c_nx: ch.q1c_nx,
        q2_units: ch.q2_units,
        q2_nx: ch.q2_nx,
        q2c_nx: ch.q2c_nx,
        diode_nx: ch.diode_nx,
        q1_emitter_ohm: ch.q1_emitter_ohm,
        q2_emitter_ohm: ch.q2_emitter_ohm,
        m1c: MosSize::two_fingers(MosKind::HvNmos, ic1 / m1c_density, CASCODE_L),
        p1: pmos(ip1),
        nt: nmos(tap),
        m2c: MosSize::new(MosKind::HvNmos, ic2 / m2c_density, CASCODE_L),
        m4: MosSize::new(MosKind::HvNmos, follower / m4_density, CASCODE_L),
        n4: nmos(n4_current),
        pz: pmos(ch.pz_share * ic2),
        pz_degeneration: resistor_for(
            lib,
            p,
            Material::Rppd,
            PZ_DEGENERATION_V / (ch.pz_share * ic2).max(1e-4),
        )?,
        pz_reference: pmos(core),
        pz_reference_degeneration: resistor_for(lib, p, Material::Rppd, PZ_DEGENERATION_V / core)?,
        pz_feeder: nmos(core),
        pz_bulk: ch.pz_bulk,
        rsh: resistor_for(lib, p, Material::Rppd, rsh_value)?,
        rf2: resistor_for(
            lib,
            p,
            Material::Rppd,
            (rf - rsh_value - 2.0 * rd).max(20.0),
        )?,
        re,
        r4: resistor_for(lib, p, Material::Rppd, 200.0)?,
        core_ratio: ch.core_ratio,
        rref: resistor_for(lib, p, Material::Rppd, rref_value)?,
        core_pmos: pmos(core),
        core_cascode: MosSize::new(
            MosKind::HvNmos,
            core / density_where(
                lib,
                p,
                MosKind::HvNmos,
                CASCODE_L,
                1.0,
                0.8,
                "gm_id",
                CASCODE_GM_ID,
            )?,
            CASCODE_L,
        ),
        nmos_feeder: pmos(core),
        nmos_reference: nmos(core),
        stacks: vec![
            stack("VCAS", 2, 5000.0)?,
            stack("VB1", 2, 10000.0)?,
            stack("VB2", 2, 10000.0)?,
            stack("VG1", 2, 20000.0)?,
            stack("VG2", 2, 10000.0)?,
        ],
        filters: vec![
            filter("P1", "VDD")?,
            filter("PZ", "VDD")?,
            filter("NT", "0")?,
            filter("N4", "0")?,
            filter("M1C", "0")?,
            filter("M2C", "0")?,
        ],
        startup_resistor: resistor_for(lib, p, Material::Rppd, STARTUP_OHM)?,
        startup_pull: MosSize::new(MosKind::HvNmos, 1.0e-6, MIRROR_L),
        startup_sense: MosSize::new(MosKind::HvNmos, 2.0e-6, CASCODE_L),
        laws,
    };

    // Settle the stacks, R4, RF and IC1 in turn
    for round in 0..4 {
        let ops = dc_all(cx, &sizes)?;
        let swings = swings_all(cx, &sizes, &ops)?;

        // Move Y by RSH until P1 keeps its saturation margin with a little room at its worst point
        let least = ops
            .iter()
            .zip(&swings)
            .map(|(op, sw)| {
                let m = &op.mos["P1"];
                m.vds - sw.get("Y").copied().unwrap_or(0.0) - m.vdsat - SATURATION_MARGIN
            })
            .fold(f64::INFINITY, f64::min);
        let rsh_now = lib.resistor(p, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?;
        let rsh_next = (rsh_now + (least - P1_MARGIN_ROOM) / tap).max(50.0);
        sizes.rsh = resistor_for(lib, p, Material::Rppd, rsh_next)?;
        let ops = dc_all(cx, &sizes)?;
        let swings = swings_all(cx, &sizes, &ops)?;
        set_stacks(cx, &mut sizes, &ops, &swings)?;
        let ops = dc_all(cx, &sizes)?;
        set_r4(cx, &mut sizes, &ops)?;

        // Scale RF2 for the gain at the design point
        let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
        let bench = Bench::from_point(p)?;
        let net = predict::network(p, &sizes, &op, &bench, lib)?;
        let (gain, _) = predict::gain_s11(&net, &bench, bench.f_nf)?;
        let error_db = knobs.gain_db - gain.db();
        let rf_now = lib.resistor(p, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?
            + lib.resistor(p, sizes.rf2.material, sizes.rf2.w, sizes.rf2.l)?
            + 2.0 * rd;
        rf = rf_now * 10f64.powf(error_db / 20.0);
        let rsh_now = lib.resistor(p, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?;
        sizes.rf2 = resistor_for(lib, p, Material::Rppd, (rf - rsh_now - 2.0 * rd).max(20.0))?;

        // Centre the match: IC1 that gives the least S11 over the band at the design point
        // The last rounds take the worst S11 of the corners at their extreme temperatures
        if round < 2 {
            best_p1(cx, &mut sizes, ip1, &pmos, std::slice::from_ref(p))?;
        } else {
            let extremes: Vec<Point> = cx
                .points
                .iter()
                .filter(|q| q.temp == -20 || q.temp == 85)
                .cloned()
                .collect();
            best_p1(cx, &mut sizes, ip1, &pmos, &extremes)?;
        }

        // PZ for its share of IC2 and N4 for the follower current, at the design point
        let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
        let ic2_now: f64 = (1..=ch.q2_units)
            .map(|k| op.npn[&format!("Q2C_{k}")].ic)
            .sum();
        let ipz = (ch.pz_share * ic2_now).max(1e-4);
        let pz_scale = ipz / op.mos["PZ"].id;
        sizes.pz = MosSize::new(MosKind::HvPmos, sizes.pz.w * pz_scale, PMOS_L);
        sizes.pz_degeneration = resistor_for(
            lib,
            p,
            Material::Rppd,
            lib.resistor(
                p,
                Material::Rppd,
                sizes.pz_degeneration.w,
                sizes.pz_degeneration.l,
            )? / pz_scale,
        )?;
        let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
        let n4_now = op.mos["N4"].id;
        let n4_target = n4_now + (follower - op.mos["M4"].id);
        if !(n4_target > 0.0) {
            return Err(Error::Invalid(format!(
                "N4 would carry {:.3} mA for a follower current of {} mA",
                n4_target * 1e3,
                ch.follower_current_ma
            )));
        }
        sizes.n4 = MosSize::new(MosKind::HvNmos, sizes.n4.w * n4_target / n4_now, MIRROR_L);
    }
    let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
    set_filters(cx, &mut sizes, &op)?;
    let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
    let rf2_value = lib.resistor(p, sizes.rf2.material, sizes.rf2.w, sizes.rf2.l)?;
    let rsh_value = lib.resistor(p, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?;
    sizes.laws.insert(
        "RSH".into(),
        format!("{rsh_value:.1} ohm, the value that leaves P1 {P1_MARGIN_ROOM} V over its saturation margin at the top of Y's swing at its worst point, since Y sets both P1's room and Z's"),
    );
    sizes.laws.insert(
        "RF2".into(),
        format!(
            "{rf2_value:.1} ohm, so that RF = RSH + RF2 + 2 rd gives {:.1} dB from the EMF at {}",
            knobs.gain_db,
            p.label()
        ),
    );
    sizes.laws.insert(
        "P1".into(),
        format!(
            "{:.3} mA at {}, the least IC1 that keeps S11 at -13 dB or below over the band at each corner at -20 and 85 C (or the IC1 of the least S11 where none does), plus the tap and base currents",
            op.mos["P1"].id * 1e3,
            p.label()
        ),
    );
    sizes.laws.insert("N4".into(), format!("{:.3} mA, so that M4 carries the follower current of {} mA with PZ supplying a share of {} of IC2", op.mos["N4"].id * 1e3, ch.follower_current_ma, ch.pz_share));
    sizes.laws.insert(
        "PZ".into(),
        format!(
            "{:.3} mA, {} of IC2 at {}",
            op.mos["PZ"].id * 1e3,
            ch.pz_share,
            p.label()
        ),
    );
    sizes.laws.insert("PZ degeneration".into(), format!("{PZ_DEGENERATION_V} V across PZ's source resistor and across its reference's, which lowers PZ's noise at OUT"));
    sizes.laws.insert(
        "M1C, M2C".into(),
        format!(
            "L = 0.45 um, gm/ID = {CASCODE_GM_ID} /V for M1C and {AUX_CASCODE_GM_ID} /V for M2C, whose lower VDSAT leaves room under Z; the gate voltages come from their stacks"
        ),
    );
    sizes.laws.insert(
        "M4".into(),
        format!("L = 0.45 um, gm/ID = {FOLLOWER_GM_ID} /V at the follower current"),
    );

    sizes.laws.insert("start-up".into(), format!("{:.0} kOhm rppd pull-up on the start-up gate, held low by a sense device on VCAS once the core runs", STARTUP_OHM / 1e3));
    Ok(sizes)
}

// Size each gate-line filter: a cmim of 25 times the gate-drain capacitance it holds, at least 1 pF,
// and the rppd that keeps the corner at 1.6 MHz
fn set_filters(cx: &Context, sizes: &mut Sizes, op: &Operating) -> Result<()> {
    let mut notes = Vec::new();
    for k in 0..sizes.filters.len() {
        let line = sizes.filters[k].line.clone();
        let cgd = op.mos.get(&line).map_or(0.0, |m| m.cgd);
        let farads = (FILTER_CGD_RATIO * cgd).max(FILTER_F);
        let capacitor = capacitor_for(farads);
        let c = predict::capacitance(cx.design, &capacitor);
        let ohms = 1.0 / (2.0 * std::f64::consts::PI * FILTER_CORNER_HZ * c);
        sizes.filters[k].capacitor = capacitor;
        sizes.filters[k].resistor = resistor_for(cx.library, cx.design, Material::Rppd, ohms)?;
        notes.push(format!(
            "{line} {:.2} pF and {:.1} kOhm",
            c * 1e12,
            ohms / 1e3
        ));
    }
    sizes.laws.insert(
        "filters".into(),
        format!("rppd and cmim on every mirror and cascode gate line that feeds the signal path, the cmim 25 times the gate-drain capacitance it holds and at least 1 pF, the corner at 1.6 MHz: {}", notes.join(", ")),
    );
    Ok(())
}

// Node swings for the bench's output swing at every point
pub fn swings_all(
    cx: &Context,
    sizes: &Sizes,
    ops: &[Operating],
) -> Result<Vec<BTreeMap<String, f64>>> {
    cx.points
        .iter()
        .zip(ops)
        .map(|(point, op)| {
            let bench = Bench::from_point(point)?;
            let net = predict::network(point, sizes, op, &bench, cx.library)?;
            predict::swing(&net, &bench)
        })
        .collect()
}

pub fn dc_all(cx: &Context, sizes: &Sizes) -> Result<Vec<Operating>> {
    cx.points
        .iter()
        .map(|point| dc::solve(cx.library, point, sizes, &cx.conditions))
        .collect()
}

// Set P1 for the least worst-case S11 over the band at the design point
fn best_p1(
    cx: &Context,
    sizes: &mut Sizes,
    ip1: f64,
    pmos: &dyn Fn(f64) -> MosSize,
    points: &[Point],
) -> Result<()> {
    let s11_at = |sizes: &mut Sizes, current: f64| -> Result<f64> {
        sizes.p1 = pmos(current);
        let mut worst = f64::NEG_INFINITY;
        for p in points {
            let bench = Bench::from_point(p)?;

            // A current that leaves M4 or Q1 without current ranks below every working one
            let op = match dc::solve(cx.library, p, sizes, &cx.conditions) {
                Ok(op) => op,
                Err(Error::Invalid(_)) => return Ok(f64::INFINITY),
                Err(other) => return Err(other),
            };
            let net = predict::network(p, sizes, &op, &bench, cx.library)?;
            for k in 0..8 {
                let f = bench.f_low + (bench.f_high - bench.f_low) * k as f64 / 7.0;
                worst = worst.max(predict::gain_s11(&net, &bench, f)?.1.db());
            }
        }
        Ok(worst)
    };

    // Golden-section search over P1's current
    let (mut a, mut b) = (0.8 * ip1, 1.8 * ip1);
    let g = 0.618_033_988_75;
    let mut c = b - g * (b - a);
    let mut d = a + g * (b - a);
    let mut fc = s11_at(sizes, c)?;
    let mut fd = s11_at(sizes, d)?;
    for _ in 0..14 {
        if fc < fd {
            b = d;
            d = c;
            fd = fc;
            c = b - g * (b - a);
            fc = s11_at(sizes, c)?;
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + g * (b - a);
            fd = s11_at(sizes, d)?;
        }
    }
    // Take the least current that still keeps 1 dB of room to the S11 limit, since
    // every milliampere of P1 is supply current too
    let best = 0.5 * (a + b);
    let best_s11 = s11_at(sizes, best)?;
    let target = S11_TARGET_DB;
    let low = 0.8 * ip1;
    if best_s11 <= target && s11_at(sizes, low)? > target {
        let (mut lo, mut hi) = (low, best);
        for _ in 0..10 {
            let mid = 0.5 * (lo + hi);
            if s11_at(sizes, mid)? <= target {
                hi = mid;
            } else {
                lo = mid;
            }
        }
        sizes.p1 = pmos(hi);
    } else if best_s11 <= target {
        sizes.p1 = pmos(low);
    } else {
        sizes.p1 = pmos(best);
    }
    Ok(())
}

// What one bias line needs at one point, from the DC model and the swing
struct LinePoint {
    // Diode voltage of the stack's unit and the feeder's current at this point
    vbe: f64,
    current: f64,
    // Resistance of the stack's rppd here over its value at the design point
    ratio: f64,
    feeder_vdsat: f64,
    vt: f64,
    // Current ratio of the stack today
    today: f64,
}

// Stack currents tried, as ratios to the core current
const STACK_RATIOS: [f64; 3] = [0.25, 0.5, 1.0];

// Stack voltage for a diode count and a resistor at the design point
fn line_voltage(at: &LinePoint, diodes: u32, ohms: f64, current_ratio: f64) -> f64 {
    let scale = current_ratio / at.today;
    f64::from(diodes) * (at.vbe + at.vt * scale.ln()) + at.current * scale * ohms * at.ratio
}

fn line_points(
    cx: &Context,
    sizes: &Sizes,
    ops: &[Operating],
    line: &str,
) -> Result<Vec<LinePoint>> {
    let stack = sizes.stack(line);
    let at_design = cx.library.resistor(
        cx.design,
        stack.resistor.material,
        stack.resistor.w,
        stack.resistor.l,
    )?;
    let mut out = Vec::new();
    for (point, op) in cx.points.iter().zip(ops) {
        let feeder = &op.mos[&format!("MPS_{line}")];
        let vbe = cx
            .library
            .npn(point, f64::from(sizes.diode_nx), 0.8, feeder.id)?
            .vbe;
        let here = cx.library.resistor(
            point,
            stack.resistor.material,
            stack.resistor.w,
            stack.resistor.l,
        )?;
        out.push(LinePoint {
            vbe,
            current: feeder.id,
            ratio: here / at_design,
            feeder_vdsat: feeder.vdsat,
            vt: 8.617333e-5 * point.temp_k(),
            today: stack.current_ratio,
        });
    }
    Ok(out)
}

// Resistor values tried for a stack, log-spaced
fn stack_resistors() -> Vec<f64> {
    (0..64)
        .map(|k| 300.0 * 10f64.powf(k as f64 / 30.0))
        .collect()
}

// Least room that a pair of bias lines leaves over the nine points; each
// closure gives the rules' margins at one point for the two line voltages
type Rules<'a> = dyn Fn(usize, f64, f64) -> f64 + 'a;

// Choose the diode counts and resistors of two lines that leave the most room to
// the least-held rule over the nine points
#[derive(Debug, Clone, Copy)]
struct LineChoice {
    diodes: u32,
    ohms: f64,
    current_ratio: f64,
}

fn best_pair(
    first: &[LinePoint],
    second: &[LinePoint],
    rules: &Rules,
) -> (f64, LineChoice, LineChoice) {
    let grid = stack_resistors();
    let start = LineChoice {
        diodes: 1,
        ohms: grid[0],
        current_ratio: 1.0,
    };
    let mut best = (f64::NEG_INFINITY, start, start);
    let mut choices = Vec::new();
    for diodes in 1..=4u32 {
        for &current_ratio in &STACK_RATIOS {
            for &ohms in &grid {
                choices.push(LineChoice {
                    diodes,
                    ohms,
                    current_ratio,
                });
            }
        }
    }
    let v1: Vec<Vec<f64>> = choices
        .iter()
        .map(|c| {
            first
                .iter()
                .map(|at| line_voltage(at, c.diodes, c.ohms, c.current_ratio))
                .collect()
        })
        .collect();
    let v2: Vec<Vec<f64>> = choices
        .iter()
        .map(|c| {
            second
                .iter()
                .map(|at| line_voltage(at, c.diodes, c.ohms, c.current_ratio))
                .collect()
        })
        .collect();
    for (i, a) in choices.iter().enumerate() {
        for (j, b) in choices.iter().enumerate() {
            let mut least = f64::INFINITY;
            for k in 0..first.len() {
                least = least.min(rules(k, v1[i][k], v2[j][k]));
                if least <= best.0 {
                    break;
                }
            }
            if least > best.0 {
                best = (least, *a, *b);
            }
        }
    }
    best
}

fn best_single(line: &[LinePoint], rules: &dyn Fn(usize, f64) -> f64) -> (f64, LineChoice) {
    let mut best = (
        f64::NEG_INFINITY,
        LineChoice {
            diodes: 1,
            ohms: stack_resistors()[0],
            current_ratio: 1.0,
        },
    );
    for diodes in 1..=4u32 {
        for &current_ratio in &STACK_RATIOS {
            for &ohms in &stack_resistors() {
                let least = line
                    .iter()
                    .enumerate()
                    .map(|(k, at)| rules(k, line_voltage(at, diodes, ohms, current_ratio)))
                    .fold(f64::INFINITY, f64::min);
                if least > best.0 {
                    best = (
                        least,
                        LineChoice {
                            diodes,
                            ohms,
                            current_ratio,
                        },
                    );
                }
            }
        }
    }
    best
}

fn set_line(
    cx: &Context,
    sizes: &mut Sizes,
    line: &str,
    choice: LineChoice,
    room: f64,
    rule: &str,
) -> Result<()> {
    let LineChoice {
        diodes,
        ohms,
        current_ratio,
    } = choice;
    let resistor = resistor_for(cx.library, cx.design, Material::Rppd, ohms)?;
    let stack = sizes.stacks.iter_mut().find(|s| s.line == line).unwrap();
    stack.diodes = diodes;
    stack.resistor = resistor;
    let feeder = stack.feeder;
    stack.feeder = MosSize::new(
        feeder.kind,
        feeder.w * current_ratio / stack.current_ratio,
        feeder.l,
    );
    stack.current_ratio = current_ratio;
    sizes.laws.insert(
        format!("stack {line}"),
        format!(
            "{diodes} diodes and {:.2} kOhm at {current_ratio} of the core current, the count, value and current that leave the most room over the nine points to {rule} (least room {:.0} mV)",
            ohms / 1e3,
            room * 1e3
        ),
    );
    Ok(())
}

// Choose every stack so that its rules hold with the most room at every point
fn set_stacks(
    cx: &Context,
    sizes: &mut Sizes,
    ops: &[Operating],
    swings: &[BTreeMap<String, f64>],
) -> Result<()> {
    let ln3 = 3f64.ln();
    let (low, high) = dc::VCE_RANGE;
    let vdd: Vec<f64> = cx.points.iter().map(|p| p.corner.vdd).collect();
    let vt: Vec<f64> = cx.points.iter().map(|p| 8.617333e-5 * p.temp_k()).collect();
    let sw = |k: usize, name: &str| swings[k].get(name).copied().unwrap_or(0.0);

    // Main cascodes: Q1 and Q1C inside the tables, M1C saturated, rule 9
    let vb1 = line_points(cx, sizes, ops, "VB1")?;
    let vg1 = line_points(cx, sizes, ops, "VG1")?;
    let main = |k: usize, b: f64, g: f64| -> f64 {
        let op = &ops[k];
        let c1 = b - op.npn["Q1C"].vbe;
        let m1c = &op.mos["M1C"];
        let n1 = g - m1c.vgs;
        let q1 = c1 - op.v("E1");
        let q1c = n1 - c1;
        [
            q1 - (low + TABLE_ROOM),
            (high - TABLE_ROOM) - q1,
            q1c - (low + TABLE_ROOM),
            (high - TABLE_ROOM) - q1c,
            TRANSIENT_VCE_MAX - (g - m1c.vth - (c1 - vt[k] * ln3)),
            (op.v("Y") - n1) - sw(k, "Y-N1") - m1c.vdsat - SATURATION_MARGIN,
            vdd[k] - b - vb1[k].feeder_vdsat - SATURATION_MARGIN,
            vdd[k] - g - vg1[k].feeder_vdsat - SATURATION_MARGIN,
        ]
        .into_iter()
        .fold(f64::INFINITY, f64::min)
    };
    let (room, b, g) = best_pair(&vb1, &vg1, &main);
    set_line(
        cx,
        sizes,
        "VB1",
        b,
        room,
        "Q1 and Q1C within the tables, M1C's saturation and rule 9",
    )?;
    set_line(
        cx,
        sizes,
        "VG1",
        g,
        room,
        "Q1 and Q1C within the tables, M1C's saturation and rule 9",
    )?;

    // Auxiliary cascodes: Q2 and Q2C inside the tables, rule 8 at the bottom of the swing, rule 9
    let vb2 = line_points(cx, sizes, ops, "VB2")?;
    let vg2 = line_points(cx, sizes, ops, "VG2")?;
    let aux = |k: usize, b: f64, g: f64| -> f64 {
        let op = &ops[k];
        let c2 = b - op.npn["Q2C_1"].vbe;
        let m2c = &op.mos["M2C"];
        let zc = g - m2c.vgs;
        let q2 = c2 - op.v("E2");
        let q2c = zc - c2;
        [
            q2 - (low + TABLE_ROOM),
            (high - TABLE_ROOM) - q2,
            q2c - low,
            q2c - sw(k, "ZC-C2") - Q2C_VCE_FLOOR,
            (high - TABLE_ROOM) - q2c,
            (op.v("Z") - zc) - sw(k, "Z-ZC") - m2c.vdsat - SATURATION_MARGIN,
            TRANSIENT_VCE_MAX - (g - m2c.vth - (c2 - vt[k] * ln3)),
            vdd[k] - b - vb2[k].feeder_vdsat - SATURATION_MARGIN,
            vdd[k] - g - vg2[k].feeder_vdsat - SATURATION_MARGIN,
        ]
        .into_iter()
        .fold(f64::INFINITY, f64::min)
    };
    let (room, b, g) = best_pair(&vb2, &vg2, &aux);
    set_line(
        cx,
        sizes,
        "VB2",
        b,
        room,
        "Q2 and Q2C within the tables, rule 8 at the bottom of the swing and rule 9",
    )?;
    set_line(
        cx,
        sizes,
        "VG2",
        g,
        room,
        "Q2 and Q2C within the tables, rule 8 at the bottom of the swing and rule 9",
    )?;

    // Core cascode: QB inside the tables and MCB saturated
    let vcas = line_points(cx, sizes, ops, "VCAS")?;
    let core = |k: usize, v: f64, _: f64| -> f64 {
        let op = &ops[k];
        let mcb = &op.mos["MCB"];
        let cb = v - mcb.vgs;
        let qb = cb - op.v("EB");
        [
            qb - (low + TABLE_ROOM),
            (high - TABLE_ROOM) - qb,
            (op.v("PG") - cb) - mcb.vdsat - SATURATION_MARGIN,
            vdd[k] - v - vcas[k].feeder_vdsat - SATURATION_MARGIN,
        ]
        .into_iter()
        .fold(f64::INFINITY, f64::min)
    };
    let (room, v) = best_single(&vcas, &|k, v| core(k, v, 0.0));
    set_line(
        cx,
        sizes,
        "VCAS",
        v,
        room,
        "QB within the tables and MCB's saturation",
    )?;
    Ok(())
}

// R4 from the cancellation at the design point, in the material that holds it best over the points
fn set_r4(cx: &Context, sizes: &mut Sizes, ops: &[Operating]) -> Result<()> {
    let mut best: Option<(f64, Material, f64)> = None;
    let design_index = cx.points.iter().position(|q| q == cx.design).unwrap();
    let needed = |point: &Point, op: &Operating| -> Result<f64> {
        let rf = cx
            .library
            .resistor(point, sizes.rsh.material, sizes.rsh.w, sizes.rsh.l)?
            + cx.library
                .resistor(point, sizes.rf2.material, sizes.rf2.w, sizes.rf2.l)?
            + 1.0 / op.npn["D1"].gm
            + 1.0 / op.npn["D2"].gm;
        let m4 = &op.mos["M4"];
        let a4 = m4.gm / (m4.gm + m4.gmb + m4.gds + op.mos["N4"].gds);
        let q2 = &op.npn["Q2_1"];
        let re = cx
            .library
            .resistor(point, sizes.re.material, sizes.re.w, sizes.re.l)?
            + sizes.q2_emitter_ohm;
        let gm2 =
            f64::from(sizes.q2_units) / (re + q2.re + 1.0 / q2.gm + (q2.rbx + q2.rbi) / q2.beta);
        Ok(a4 * (1.0 + rf / cx.rsource) / gm2 - 1.0 / m4.gm)
    };
    let target = needed(cx.design, &ops[design_index])?;
    for material in [Material::Rppd, Material::Rsil] {
        let r = resistor_for(cx.library, cx.design, material, target)?;
        let mut worst: f64 = 0.0;
        for (point, op) in cx.points.iter().zip(ops) {
            let have = cx.library.resistor(point, material, r.w, r.l)?;
            worst = worst.max(((have - needed(point, op)?) / needed(point, op)?).abs());
        }
        if best.map_or(true, |(w, ..)| worst < w) {
            best = Some((worst, material, target));
        }
    }
    let (worst, material, ohms) = best.unwrap();
    sizes.r4 = resistor_for(cx.library, cx.design, material, ohms)?;
    sizes.laws.insert(
        "R4".into(),
        format!("{ohms:.1} ohm {}, from gm2,eff (R4 + 1/gm4) = a4 (1 + RF/RS) at {}; the material that holds the condition best over the nine points (within {:.1} %)", material.model(), cx.design.label(), worst * 100.0),
    );
    Ok(())
}
