// Small-signal predictor of hfus_lna
use std::collections::BTreeMap;

use serde::Serialize;

use crate::error::{Error, Result};
use crate::limits::Point;
use crate::sizing::block::Sizes;
use crate::sizing::dc::Operating;
use crate::sizing::devices;
use crate::sizing::report;
use crate::sizing::lookup::Library;
use crate::sizing::nodal::{Complex, Network};

// Swing below which a MOS is left linear in the HD2 terms
const MOS_SWING_FLOOR_V: f64 = 1e-4;

// Supply node tie, large against every conductance of the block
const SUPPLY_TIE: f64 = 1.0e3;
pub const SOURCE_TEMP_K: f64 = 290.0;

#[derive(Debug, Clone)]
pub struct Bench {
    pub rsource: f64,
    pub rload: f64,
    pub cload: f64,
    pub coupling: f64,
    pub f_low: f64,
    pub f_high: f64,
    pub f_nf: f64,
    pub f_hd: f64,
    pub vout_pp: f64,
    pub f_psrr: f64,
}

impl Bench {
    pub fn from_point(point: &Point) -> Result<Bench> {
        let p = |name: &str| point.corner.param(name);
        Ok(Bench {
            rsource: p("rsource")?,
            rload: p("rload")?,
            cload: p("cload")?,
            coupling: 10e-9,
            f_low: p("f_low")?,
            f_high: p("f_high")?,
            f_nf: p("f_nf")?,
            f_hd: p("f_hd")?,
            vout_pp: p("vout_pp")?,
            f_psrr: p("f_psrr")?,
        })
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct Figures {
    pub gain_min_db: f64,
    pub s11_max_db: f64,
    pub bw_mhz: f64,
    pub nf_db: f64,
    pub psrr_db: f64,
    pub hd2_dbc: f64,
    pub idd_ma: f64,
    pub vce_max_v: f64,
    pub zin_ohm_at_nf: f64,
    // Output noise power of each device over the source's, at f_nf
    pub noise_factor_by_device: BTreeMap<String, f64>,
    // HD2 of each contributor alone, and its phase against the total
    pub hd2_terms: BTreeMap<String, Term>,
    // Signal amplitude of each node for the swing at OUT, at f_hd
    pub swing: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Term {
    pub dbc: f64,
    pub phase_deg: f64,
}

// Build the block's small-signal network at one DC point
pub fn network(
    point: &Point,
    sizes: &Sizes,
    op: &Operating,
    bench: &Bench,
    library: &Library,
) -> Result<Network> {
    let t = point.temp_k();
    let mut net = Network::new();
    let res = |r: &crate::sizing::block::Resistor| library.resistor(point, r.material, r.w, r.l);

    // Take every device's nodes from the block's structure, which the netlist writer emits too
    let nodes = |name: &str| -> Result<Vec<String>> {
        let pins = report::connections(sizes, name).ok_or_else(|| {
            Error::Invalid(format!("the block's structure has no device {name}"))
        })?;
        Ok(pins
            .into_iter()
            .filter(|(pin, _)| *pin != "bn")
            .map(|(_, net)| predictor_node(&net))
            .collect())
    };
    let npn = |net: &mut Network, name: &str, extra: f64| -> Result<()> {
        let device = op
            .npn
            .get(name)
            .ok_or_else(|| Error::Invalid(format!("the DC model has no {name}")))?;
        let n = nodes(name)?;
        devices::npn(net, name, &n[0], &n[1], &n[2], device, extra, t)?;
        Ok(())
    };
    let fingers: BTreeMap<String, u32> = report::devices(sizes)
        .into_iter()
        .filter_map(|entry| {
            let ng = entry.params.get("ng")?.parse().ok()?;
            Some((entry.name, ng))
        })
        .collect();
    let mos = |net: &mut Network, name: &str| -> Result<()> {
        let device = op
            .mos
            .get(name)
            .ok_or_else(|| Error::Invalid(format!("the DC model has no {name}")))?;
        let ng = *fingers
            .get(name)
            .ok_or_else(|| Error::Invalid(format!("the block's structure gives {name} no fingers")))?;
        let drawn = library.drawn(point, device, ng)?;
        let n = nodes(name)?;
        devices::drawn_mos(net, name, &n[0], &n[1], &n[2], &n[3], &drawn, t)?;
        Ok(())
    };
    let resistor = |net: &mut Network, name: &str, ohms: f64| -> Result<()> {
        let n = nodes(name)?;
        devices::resistor(net, name, &n[0], &n[1], ohms, t)?;
        Ok(())
    };
    let capacitor = |net: &mut Network, name: &str, farads: f64| -> Result<()> {
        let n = nodes(name)?;
        net.capacitor(&n[0], &n[1], farads);
        Ok(())
    };

    // Supply, source and load
    net.conductance("VDD", "0", SUPPLY_TIE);
    net.resistor("source", "SRC", "0", bench.rsource, SOURCE_TEMP_K);
    net.capacitor("SRC", "X", bench.coupling);
    net.resistor("load", "Z", "0", bench.rload, t);
    net.capacitor("Z", "0", bench.cload);

    // Main path
    npn(&mut net, "Q1", sizes.q1_emitter_ohm)?;
    npn(&mut net, "Q1C", 0.0)?;
    mos(&mut net, "M1C")?;
    mos(&mut net, "P1")?;

    // Feedback network
    resistor(&mut net, "RSH", res(&sizes.rsh)?)?;
    npn(&mut net, "D1", 0.0)?;
    npn(&mut net, "D2", 0.0)?;
    mos(&mut net, "NT")?;
    resistor(&mut net, "RF2", res(&sizes.rf2)?)?;

    // Auxiliary path, each RE with its unit's emitter budget
    let re = res(&sizes.re)? + sizes.q2_emitter_ohm;
    for k in 1..=sizes.q2_units {
        npn(&mut net, &format!("Q2_{k}"), 0.0)?;
        resistor(&mut net, &format!("RE_{k}"), re)?;
        npn(&mut net, &format!("Q2C_{k}"), 0.0)?;
    }
    mos(&mut net, "M2C")?;

    // Follower and combiner
    mos(&mut net, "M4")?;
    mos(&mut net, "N4")?;
    resistor(&mut net, "R4", res(&sizes.r4)?)?;
    mos(&mut net, "PZ")?;
    resistor(&mut net, "RPZ", res(&sizes.pz_degeneration)?)?;

    // PZ's degenerated reference
    mos(&mut net, "MNZ")?;
    mos(&mut net, "MPZR")?;
    resistor(&mut net, "RPZR", res(&sizes.pz_reference_degeneration)?)?;

    // Core, whose start-up branch is off once the core runs
    mos(&mut net, "MPB")?;
    mos(&mut net, "MCB")?;
    for k in 1..=sizes.core_ratio {
        npn(&mut net, &format!("QB_{k}"), 0.0)?;
    }
    resistor(&mut net, "RREF", res(&sizes.rref)?)?;
    mos(&mut net, "MPA")?;
    npn(&mut net, "QA", 0.0)?;

    // Nmos reference line
    mos(&mut net, "MPN")?;
    mos(&mut net, "MNR")?;

    // Bias stacks
    for stack in &sizes.stacks {
        let line = stack.line.as_str();
        mos(&mut net, &format!("MPS_{line}"))?;
        resistor(&mut net, &format!("RS_{line}"), res(&stack.resistor)?)?;
        for k in 1..=stack.diodes {
            npn(&mut net, &format!("QS_{line}_{k}"), 0.0)?;
        }
        capacitor(
            &mut net,
            &format!("CS_{line}"),
            capacitance(point, &stack.decoupling),
        )?;
    }

    // Gate-line filters
    for filter in &sizes.filters {
        let line = &filter.line;
        resistor(&mut net, &format!("RFL_{line}"), res(&filter.resistor)?)?;
        capacitor(
            &mut net,
            &format!("CFL_{line}"),
            capacitance(point, &filter.capacitor),
        )?;
    }
    Ok(net)
}

// Node of a block net in the network, whose ground is node 0
fn predictor_node(net: &str) -> String {
    if net == "VSS" {
        "0".to_string()
    } else {
        net.to_string()
    }
}

// Line a filter takes its input from, and the filtered gate node
pub fn filter_nodes(line: &str) -> (&'static str, &'static str) {
    match line {
        "P1" => ("PG", "GP1"),
        "PZ" => ("GPZR", "GPZ"),
        "NT" => ("GNR", "GNT"),
        "N4" => ("GNR", "GN4"),
        "M1C" => ("VG1", "GG1"),
        "M2C" => ("VG2", "GG2"),
        other => panic!("no filter line {other}"),
    }
}

// cmim area and perimeter capacitance at the corner's cap section
pub const CMIM_AREA_F_M2: f64 = 1.5e-3;
pub const CMIM_PERIMETER_F_M: f64 = 40e-12;

pub fn capacitance(point: &Point, cap: &crate::sizing::block::Capacitor) -> f64 {
    let scale = match point.corner.cap.as_str() {
        "cap_bcs" => 0.9,
        "cap_wcs" => 1.1,
        _ => 1.0,
    };
    scale * CMIM_AREA_F_M2 * cap.w * cap.l + CMIM_PERIMETER_F_M * 2.0 * (cap.w + cap.l)
}

fn emf(bench: &Bench) -> [(&'static str, &'static str, Complex); 1] {
    [("0", "SRC", Complex::real(1.0 / bench.rsource))]
}

// Gain from the EMF and S11 at one frequency
pub fn gain_s11(net: &Network, bench: &Bench, f: f64) -> Result<(Complex, Complex)> {
    let solution = net.solve(f, &emf(bench))?;
    let gain = solution.v("Z")?;
    let s11 = solution.v("SRC")?.scale(2.0) - Complex::ONE;
    Ok((gain, s11))
}

// Every figure at one point
pub fn figures(
    point: &Point,
    sizes: &Sizes,
    op: &Operating,
    bench: &Bench,
    library: &Library,
) -> Result<Figures> {
    let net = network(point, sizes, op, bench, library)?;

    // Gain and S11 over the band, as the ac bench samples it
    let mut gain_min = f64::INFINITY;
    let mut s11_max = f64::NEG_INFINITY;
    let steps = 15;
    for k in 0..steps {
        let f = bench.f_low + (bench.f_high - bench.f_low) * k as f64 / (steps - 1) as f64;
        let (gain, s11) = gain_s11(&net, bench, f)?;
        gain_min = gain_min.min(gain.db());
        s11_max = s11_max.max(s11.db());
    }

    // Upper -3 dB frequency against the gain at the band centre
    let reference = gain_s11(&net, bench, 0.5 * (bench.f_low + bench.f_high))?
        .0
        .db()
        - 3.0;
    let mut bw = f64::NAN;
    let mut previous = (bench.f_high, gain_s11(&net, bench, bench.f_high)?.0.db());
    for k in 1..=200 {
        let f = bench.f_high * 10f64.powf(k as f64 / 40.0);
        let g = gain_s11(&net, bench, f)?.0.db();
        if g < reference {
            let t = (previous.1 - reference) / (previous.1 - g);
            bw = (previous.0.ln() + t * (f.ln() - previous.0.ln())).exp();
            break;
        }
        previous = (f, g);
    }
    if !bw.is_finite() {
        return Err(Error::Invalid(format!(
            "the predicted gain does not fall 3 dB below its band-centre value up to {:.0} GHz at {}",
            bench.f_high * 1e5 / 1e9,
            point.label()
        )));
    }

    // Noise figure at f_nf, the source resistor at 290 K
    let noise = net.output_noise(bench.f_nf, "Z", "0")?;
    let source = *noise
        .get("source")
        .ok_or_else(|| Error::Invalid("the network has no source noise".into()))?;
    let total: f64 = noise.values().sum();
    let nf_db = 10.0 * (total / source).log10();
    let by_device: BTreeMap<String, f64> = noise
        .iter()
        .filter(|(name, _)| name.as_str() != "source")
        .map(|(name, v)| (name.clone(), v / source))
        .collect();
    let zin = {
        let s = net.solve(bench.f_nf, &emf(bench))?;
        let v = s.v("SRC")?;
        let i = (Complex::ONE - v).scale(1.0 / bench.rsource);
        (v / i).abs()
    };

    // Supply rejection: gain from the EMF over gain from VDD
    let signal = net.solve(bench.f_psrr, &emf(bench))?.v("Z")?;
    let supply = net.solve(bench.f_psrr, &[("0", "VDD", Complex::real(SUPPLY_TIE))])?;
    let supply_gain = supply.v("Z")? / supply.v("VDD")?;
    let psrr_db = 20.0 * (signal.abs() / supply_gain.abs()).log10();

    // HD2 by the method of nonlinear currents
    let (hd2_dbc, terms, swing) = second_harmonic(&net, point, sizes, op, bench, library, &[])?;

    Ok(Figures {
        gain_min_db: gain_min,
        s11_max_db: s11_max,
        bw_mhz: bw / 1e6,
        nf_db,
        psrr_db,
        hd2_dbc,
        idd_ma: op.idd * 1e3,
        vce_max_v: op
            .npn
            .values()
            .map(|d| d.vce)
            .fold(f64::NEG_INFINITY, f64::max),
        zin_ohm_at_nf: zin,
        noise_factor_by_device: by_device,
        hd2_terms: terms,
        swing,
    })
}

type Injection = (String, String, Complex);

// Amplitude of each node and node pair at f_hd for the bench's swing at OUT
pub fn swing(net: &Network, bench: &Bench) -> Result<BTreeMap<String, f64>> {
    let fundamental = net.solve(bench.f_hd, &emf(bench))?;
    let k = 0.5 * bench.vout_pp / fundamental.v("Z")?.abs();
    let mut swing = BTreeMap::new();
    for node in ["X", "Y", "Z", "ZP", "ZC", "C1", "N1", "C2", "S", "A", "B"] {
        swing.insert(node.to_string(), fundamental.v(node)?.abs() * k);
    }
    for (name, p, n) in [
        ("Y-N1", "Y", "N1"),
        ("Z-ZC", "Z", "ZC"),
        ("N1-C1", "N1", "C1"),
        ("ZC-C2", "ZC", "C2"),
        ("C2-E2_1", "C2", "E2_1"),
        ("C1-0", "C1", "0"),
    ] {
        swing.insert(name.to_string(), fundamental.between(p, n)?.abs() * k);
    }
    Ok(swing)
}

// Input impedance at one frequency, seen from the source through the coupling capacitor
pub fn input_impedance(net: &Network, bench: &Bench, f: f64) -> Result<Complex> {
    let solution = net.solve(f, &emf(bench))?;
    let v = solution.v("X")?;
    let i = (Complex::ONE - solution.v("SRC")?).scale(1.0 / bench.rsource);
    Ok(v / i)
}

// HD2 in dBc with the named contributor groups left linear
#[allow(clippy::too_many_arguments)]
pub fn hd2_without(
    net: &Network,
    point: &Point,
    sizes: &Sizes,
    op: &Operating,
    bench: &Bench,
    library: &Library,
    linear: &[&str],
) -> Result<f64> {
    Ok(second_harmonic(net, point, sizes, op, bench, library, linear)?.0)
}

// HD2 at OUT for the bench's swing, with the term of each contributor
#[allow(clippy::too_many_arguments)]
fn second_harmonic(
    net: &Network,
    point: &Point,
    sizes: &Sizes,
    op: &Operating,
    bench: &Bench,
    library: &Library,
    linear: &[&str],
) -> Result<(f64, BTreeMap<String, Term>, BTreeMap<String, f64>)> {
    let f = bench.f_hd;
    let fundamental = net.solve(f, &emf(bench))?;
    let amplitude = 0.5 * bench.vout_pp;
    let k = amplitude / fundamental.v("Z")?.abs();
    let v = |a: &str, b: &str| -> Result<Complex> { Ok(fundamental.between(a, b)?.scale(k)) };

    let swing = swing(net, bench)?;

    let omega2 = 2.0 * 2.0 * std::f64::consts::PI * f;
    let mut groups: BTreeMap<String, Vec<Injection>> = BTreeMap::new();
    let mut add = |group: &str, from: String, to: String, current: Complex| {
        groups
            .entry(group.to_string())
            .or_default()
            .push((from, to, current));
    };

    // Collector, base and diffusion terms of one npn13G2
    let mut npn_terms = |name: &str, collector: &str, input: Option<&str>| -> Result<()> {
        let device = &op.npn[name];
        let (bi, ei, ci) = (
            format!("{name}.bi"),
            format!("{name}.ei"),
            format!("{name}.ci"),
        );
        let vbe = v(&bi, &ei)?;
        let a2 = devices::npn_a2(device);
        add(
            collector,
            ci.clone(),
            ei.clone(),
            devices::second_harmonic(a2, vbe),
        );
        if let Some(group) = input {
            let base = devices::npn_base_a2(device);
            add(
                group,
                bi.clone(),
                ei.clone(),
                devices::second_harmonic(base, vbe),
            );
            let transit = (1.0 / (2.0 * std::f64::consts::PI * device.ft)
                - (device.cbc + device.cbep) / device.gm)
                .max(0.0);
            let charge = devices::second_harmonic(transit * a2, vbe);
            add(group, bi, ei, Complex::new(0.0, omega2) * charge);
        }
        Ok(())
    };
    npn_terms("Q1", "Q1", Some("input node"))?;
    for u in 1..=sizes.q2_units {
        npn_terms(&format!("Q2_{u}"), "Q2", Some("input node"))?;
    }
    npn_terms("D1", "D1 and D2", Some("D1 and D2"))?;
    npn_terms("D2", "D1 and D2", Some("D1 and D2"))?;

    // Every MOS with its gate, drain and bulk terms on its intrinsic nodes
    for (name, device) in &op.mos {
        let pins = report::connections(sizes, name).ok_or_else(|| {
            Error::Invalid(format!("the block's structure has no device {name}"))
        })?;
        let pin = |which: &str| -> Result<String> {
            pins.iter()
                .find(|(p, _)| *p == which)
                .map(|(_, net)| predictor_node(net))
                .ok_or_else(|| Error::Invalid(format!("{name} has no pin {which}")))
        };
        let (d, s) = (pin("d")?, pin("s")?);
        let inner = devices::MosNodes::of(name);
        let gate = if net.has_node(&inner.gate) { inner.gate } else { pin("g")? };
        let bulk = if net.has_node(&inner.bulk) {
            inner.bulk
        } else if net.has_node(&inner.well) {
            inner.well
        } else {
            pin("b")?
        };
        let (vgs, vds, vbs) = (v(&gate, &s)?, v(&d, &s)?, v(&bulk, &s)?);
        if vgs.abs().max(vds.abs()).max(vbs.abs()) < MOS_SWING_FLOOR_V {
            continue;
        }
        let k = library.mos_second_order(point, device)?;
        add(
            name,
            d,
            s,
            devices::mos_second_harmonic(device.kind, &k, vgs, vds, vbs),
        );
    }

    let mut total = Complex::ZERO;
    let mut outputs = BTreeMap::new();
    for (group, sources) in &groups {
        if linear.contains(&group.as_str()) {
            continue;
        }
        let refs: Vec<(&str, &str, Complex)> = sources
            .iter()
            .map(|(a, b, c)| (a.as_str(), b.as_str(), *c))
            .collect();
        let out = net.solve(2.0 * f, &refs)?.v("Z")?;
        total += out;
        outputs.insert(group.clone(), out);
    }
    let terms = outputs
        .iter()
        .map(|(group, out)| {
            (
                group.clone(),
                Term {
                    dbc: 20.0 * (out.abs() / amplitude).log10(),
                    phase_deg: (out.arg() - total.arg()).to_degrees(),
                },
            )
        })
        .collect();
    Ok((20.0 * (total.abs() / amplitude).log10(), terms, swing))
}
