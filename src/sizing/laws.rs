// Sizing laws of hfus_lna
use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::limits::Point;
use crate::sizing::block::{Capacitor, Choices, Filter, MosSize, Resistor, Sizes, Stack};
use crate::sizing::dc::{self, Conditions, Operating};
use crate::sizing::lookup::{Library, Material, MosKind};
use crate::sizing::predict::{self, Bench};

// Rules of the first pass
pub const MIRROR_L: f64 = 1.0e-6;
pub const PMOS_L: f64 = 0.45e-6;
pub const PMOS_VDSAT: f64 = 0.19;
pub const NMOS_VDSAT: f64 = 0.2;
pub const PZ_DEGENERATION_V: f64 = 0.4;
pub const CASCODE_L: f64 = 0.45e-6;
pub const MIRROR_VDSAT: f64 = 0.15;
pub const CASCODE_GM_ID: f64 = 12.0;
pub const FOLLOWER_GM_ID: f64 = 12.0;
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
pub const SATURATION_MARGIN: f64 = 0.1;
pub const Q1_VCE: f64 = 0.8;
pub const Q1C_VCE: f64 = 0.85;
pub const Q2_VCE: f64 = 0.7;
pub const CORE_VCE: f64 = 0.8;
pub const Q2C_VCE_MIN: f64 = 0.6;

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
            "{:.4} mA, so that 1/gm1 + re1 + the emitter budget + rb1/beta1 = RS at {}",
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
    laws.insert("RSH".into(), format!("{rsh_value:.1} ohm, which puts Y at {y_target:.3} V at {}: the lowest supply less P1's VDSAT, the saturation margin, the swing and the cold rise of Y", p.label()));

    // Mirror densities
    let pmos_density = density_where(
        lib,
        p,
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
    laws.insert("mirrors".into(), format!("hv pmos at {pmos_density:.2} A/m, L = 0.45 um, for P1's VDSAT of {PMOS_VDSAT} V (under 0.2 V), and hv nmos at {nmos_density:.2} A/m, L = 1 um, for a VDSAT of {NMOS_VDSAT} V"));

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
        CASCODE_GM_ID,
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
        set_stacks(cx, &mut sizes, &ops)?;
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
        best_p1(cx, &mut sizes, ip1, &pmos)?;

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
        let _ = round;
    }
    let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
    set_filters(cx, &mut sizes, &op)?;
    let op = dc::solve(lib, p, &sizes, &cx.conditions)?;
    let rf2_value = lib.resistor(p, sizes.rf2.material, sizes.rf2.w, sizes.rf2.l)?;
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
            "{:.3} mA, the IC1 of the least S11 over the band at {} plus the tap and base currents",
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
            "L = 0.45 um, gm/ID = {CASCODE_GM_ID} /V; the gate voltages come from their stacks"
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

pub fn dc_all(cx: &Context, sizes: &Sizes) -> Result<Vec<Operating>> {
    cx.points
        .iter()
        .map(|point| dc::solve(cx.library, point, sizes, &cx.conditions))
        .collect()
}

// Set P1 for the least worst-case S11 over the band at the design point
fn best_p1(cx: &Context, sizes: &mut Sizes, ip1: f64, pmos: &dyn Fn(f64) -> MosSize) -> Result<()> {
    let p = cx.design;
    let bench = Bench::from_point(p)?;
    let s11_at = |sizes: &mut Sizes, current: f64| -> Result<f64> {
        sizes.p1 = pmos(current);
        let op = dc::solve(cx.library, p, sizes, &cx.conditions)?;
        let net = predict::network(p, sizes, &op, &bench, cx.library)?;
        let mut worst = f64::NEG_INFINITY;
        for k in 0..8 {
            let f = bench.f_low + (bench.f_high - bench.f_low) * k as f64 / 7.0;
            worst = worst.max(predict::gain_s11(&net, &bench, f)?.1.db());
        }
        Ok(worst)
    };

    // Golden-section search over P1's current
    let (mut a, mut b) = (0.85 * ip1, 1.2 * ip1);
    let g = 0.618_033_988_75;
    let mut c = b - g * (b - a);
    let mut d = a + g * (b - a);
    let mut fc = s11_at(sizes, c)?;
    let mut fd = s11_at(sizes, d)?;
    for _ in 0..18 {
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
    sizes.p1 = pmos(0.5 * (a + b));
    Ok(())
}

// Stack voltage at a point for a diode count and resistor
fn stack_voltage(
    cx: &Context,
    point: &Point,
    sizes: &Sizes,
    op: &Operating,
    line: &str,
    diodes: u32,
    ohms_at_design: f64,
) -> Result<f64> {
    let stack = sizes.stack(line);
    let current = op.mos[&format!("MPS_{line}")].id;
    let mut v = current * ohms_at_design * resistor_ratio(cx, point, &stack.resistor)?;
    for _ in 0..diodes {
        v += cx
            .library
            .npn(point, f64::from(sizes.diode_nx), 0.8, current)?
            .vbe;
    }
    Ok(v)
}

fn resistor_ratio(cx: &Context, point: &Point, r: &Resistor) -> Result<f64> {
    Ok(cx.library.resistor(point, r.material, r.w, r.l)?
        / cx.library.resistor(cx.design, r.material, r.w, r.l)?)
}

// Ideal voltage of each bias line at a point, from the DC model's nodes
fn ideal(line: &str, op: &Operating, swing_z: f64) -> f64 {
    match line {
        "VCAS" => op.v("EB") + CORE_VCE + op.mos["MCB"].vgs,
        "VB1" => op.v("E1") + Q1_VCE + op.npn["Q1C"].vbe,
        "VG1" => op.v("C1") + Q1C_VCE + op.mos["M1C"].vgs,
        "VB2" => op.v("E2") + Q2_VCE + op.npn["Q2C_1"].vbe,
        "VG2" => {
            // Centre ZC between Q2C's floor and M2C's margin at the bottom of the swing
            let high = op.v("Z") - swing_z - op.mos["M2C"].vdsat - SATURATION_MARGIN;
            let low = op.v("C2") + Q2C_VCE_MIN;
            0.5 * (high + low) + op.mos["M2C"].vgs
        }
        other => panic!("no bias line {other}"),
    }
}

// Choose each stack's diode count and resistor so that it tracks its ideal over the points
fn set_stacks(cx: &Context, sizes: &mut Sizes, ops: &[Operating]) -> Result<()> {
    let design_index = cx.points.iter().position(|q| q == cx.design).unwrap();
    for line in ["VCAS", "VB1", "VG1", "VB2", "VG2"] {
        let current = ops[design_index].mos[&format!("MPS_{line}")].id;
        let mut best: Option<(f64, u32, f64)> = None;
        for diodes in 1..=4u32 {
            let target = ideal(line, &ops[design_index], 0.1);
            let vbe = cx
                .library
                .npn(cx.design, f64::from(sizes.diode_nx), 0.8, current)?
                .vbe;
            let ohms = (target - f64::from(diodes) * vbe) / current;
            if ohms < 1000.0 {
                continue;
            }
            let mut worst: f64 = 0.0;
            for (point, op) in cx.points.iter().zip(ops) {
                let v = stack_voltage(cx, point, sizes, op, line, diodes, ohms)?;
                worst = worst.max((v - ideal(line, op, 0.1)).abs());
            }
            if best.map_or(true, |(w, ..)| worst < w) {
                best = Some((worst, diodes, ohms));
            }
        }
        let (worst, diodes, ohms) = best.ok_or_else(|| {
            Error::Invalid(format!("no diode count from 1 to 4 reaches the {line} line with a resistor of at least 1 kOhm"))
        })?;
        let resistor = resistor_for(cx.library, cx.design, Material::Rppd, ohms)?;
        let stack = sizes.stacks.iter_mut().find(|s| s.line == line).unwrap();
        stack.diodes = diodes;
        stack.resistor = resistor;
        sizes.laws.insert(
            format!("stack {line}"),
            format!("{diodes} diodes and {:.2} kOhm, the count that follows its target best over the nine points (within {:.0} mV)", ohms / 1e3, worst * 1e3),
        );
    }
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
