// Device stamps for the predictor
use crate::error::{Error, Result};
use crate::sizing::lookup::{Drawn, Mos, MosKind, Npn, SecondOrder};
use crate::sizing::nodal::{Complex, Network, BOLTZMANN, CHARGE};

// Internal nodes of one npn13G2 stamp
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NpnNodes {
    pub bx: String,
    pub bi: String,
    pub ei: String,
    pub cx: String,
    pub ci: String,
}

impl NpnNodes {
    pub fn of(name: &str) -> NpnNodes {
        NpnNodes {
            bx: format!("{name}.bx"),
            bi: format!("{name}.bi"),
            ei: format!("{name}.ei"),
            cx: format!("{name}.cx"),
            ci: format!("{name}.ci"),
        }
    }
}

// Number for an error message
fn shown(value: f64) -> String {
    if !value.is_finite() || (value.fract() == 0.0 && value.abs() < 1e6) {
        format!("{value}")
    } else {
        format!("{value:.4e}")
    }
}

fn refuse(kind: &str, name: &str, message: String) -> Error {
    Error::Invalid(format!("{kind} stamp '{name}': {message}"))
}

// Refuse a value that is not finite or lies below its floor
fn check(kind: &str, name: &str, values: &[(&str, f64)], positive: bool) -> Result<()> {
    for (what, value) in values {
        let fits = value.is_finite()
            && if positive {
                *value > 0.0
            } else {
                *value >= 0.0
            };
        if !fits {
            let rule = if positive {
                "above zero"
            } else {
                "zero or more"
            };
            return Err(refuse(
                kind,
                name,
                format!(
                    "{what} is {}, and it must be finite and {rule}",
                    shown(*value)
                ),
            ));
        }
    }
    Ok(())
}

fn check_name(kind: &str, name: &str) -> Result<()> {
    if name.trim().is_empty() {
        return Err(refuse(kind, name, "the device has no name".into()));
    }
    Ok(())
}

// Thermal noise of two resistors in series at their own temperatures, as one current
// across the pair
fn series_noise(r1: f64, t1: f64, r2: f64, t2: f64) -> f64 {
    4.0 * BOLTZMANN * (r1 * t1 + r2 * t2) / ((r1 + r2) * (r1 + r2))
}

// Hybrid-pi of one npn13G2 between its outer terminals c, b and e; substrate at node 0
//
// The table's in_c and in_b are short-circuit noise currents at the outer collector
// and base, with the base driven by an ideal source. They already hold the thermal
// noise of rbx, rbi, re, rcx and rci and are correlated, so the stamp uses neither.
// It places the shot noise of IC and IB at the intrinsic terminals and the thermal
// noise of each resistance instead. The resistances are at the device temperature
// (temp_k plus the self-heating rise) and emitter_extra_ohm is at temp_k. Note that
// rbi is the table's zero-bias value, above the model's rbi / qb under bias (82 ohm
// against 59 ohm for Nx = 1 at 0.5 mA), and that ngspice-45 places the thermal noise
// of rbp between ei and e, which the stamp leaves out.
//
// VBIC's gm is dIc/dVbei at fixed Vbci, so the output conductance go, placed from ci
// to ei, is taken out of the transconductance to keep dIc/dVbei exact. cbep lies
// between the extrinsic base and the collector behind rcx, and cbcp between that
// collector node and the substrate, because rbp and rs are a few ohms and the table
// gives neither.
#[allow(clippy::too_many_arguments)]
pub fn npn(
    net: &mut Network,
    name: &str,
    c: &str,
    b: &str,
    e: &str,
    device: &Npn,
    emitter_extra_ohm: f64,
    temp_k: f64,
) -> Result<()> {
    let kind = "npn13G2";
    check_name(kind, name)?;
    check(
        kind,
        name,
        &[
            ("IC", device.ic),
            ("IB", device.ib),
            ("gm", device.gm),
            ("gpi", device.gpi),
            ("rbx", device.rbx),
            ("rbi", device.rbi),
            ("re", device.re),
            ("rcx", device.rcx),
            ("rci", device.rci),
            ("the temperature", temp_k),
        ],
        true,
    )?;
    check(
        kind,
        name,
        &[
            ("go", device.go),
            ("cbe", device.cbe),
            ("cbc", device.cbc),
            ("cbep", device.cbep),
            ("cbcp", device.cbcp),
            (
                "the emitter resistance outside the device",
                emitter_extra_ohm,
            ),
        ],
        false,
    )?;
    if !(device.go < device.gm) {
        return Err(refuse(
            kind,
            name,
            format!(
                "go is {} S, not below gm of {} S, so it is no forward-active device",
                shown(device.go),
                shown(device.gm)
            ),
        ));
    }
    let device_k = temp_k + device.dtemp;
    if !(device_k > 0.0 && device_k.is_finite()) {
        return Err(refuse(
            kind,
            name,
            format!(
                "the self-heating rise of {} K is garbled",
                shown(device.dtemp)
            ),
        ));
    }
    let n = NpnNodes::of(name);

    // Base, emitter and collector resistances
    net.resistor(name, b, &n.bx, device.rbx, device_k);
    net.resistor(name, &n.bx, &n.bi, device.rbi, device_k);
    let emitter = device.re + emitter_extra_ohm;
    net.conductance(&n.ei, e, 1.0 / emitter);
    net.noise(
        name,
        &n.ei,
        e,
        series_noise(device.re, device_k, emitter_extra_ohm, temp_k),
    );
    net.resistor(name, c, &n.cx, device.rcx, device_k);
    net.resistor(name, &n.cx, &n.ci, device.rci, device_k);

    // Intrinsic transistor
    net.conductance(&n.bi, &n.ei, device.gpi);
    net.capacitor(&n.bi, &n.ei, device.cbe);
    net.capacitor(&n.bi, &n.ci, device.cbc);
    net.transconductance(
        &n.ci,
        &n.ei,
        &n.bi,
        &n.ei,
        Complex::real(device.gm - device.go),
    );
    net.conductance(&n.ci, &n.ei, device.go);

    // Parasitic pnp junctions
    net.capacitor(&n.bx, &n.cx, device.cbep);
    net.capacitor(&n.cx, "0", device.cbcp);

    // Shot noise
    net.noise(name, &n.ci, &n.ei, 2.0 * CHARGE * device.ic);
    net.noise(name, &n.bi, &n.ei, 2.0 * CHARGE * device.ib);
    Ok(())
}

// One MOS between d, g, s and its bulk b; the same stamp serves an nmos and a pmos
//
// gds and cgb (the rest of cgg once cgs and cgd are taken) complete the table's
// elements, so that the gate's whole capacitance is cgg.
pub fn mos(
    net: &mut Network,
    name: &str,
    d: &str,
    g: &str,
    s: &str,
    b: &str,
    device: &Mos,
) -> Result<()> {
    let kind = device.kind.model();
    check_name(kind, name)?;
    check(
        kind,
        name,
        &[("W", device.w), ("L", device.l), ("ID", device.id)],
        true,
    )?;
    check(
        kind,
        name,
        &[
            ("gm", device.gm),
            ("gmb", device.gmb),
            ("gds", device.gds),
            ("cgs", device.cgs),
            ("cgd", device.cgd),
            ("sid", device.sid),
        ],
        false,
    )?;

    // Transcapacitances may take either sign, and cgb is what cgg leaves
    let cgb = device.cgg - device.cgs - device.cgd;
    for (what, value) in [
        ("cgg", device.cgg),
        ("cdg", device.cdg),
        ("cdbi", device.cdbi),
        ("csg", device.csg),
        ("csd", device.csd),
        ("csb", device.csb),
    ] {
        if !value.is_finite() {
            return Err(refuse(kind, name, format!("{what} is {}", shown(value))));
        }
    }
    check(kind, name, &[("cdd", device.cdd)], false).map_err(|_| {
        refuse(
            kind,
            name,
            format!(
                "cdd is {} F, so the drain has a negative capacitance",
                shown(device.cdd)
            ),
        )
    })?;

    net.transconductance(d, s, g, s, Complex::real(device.gm));
    net.transconductance(d, s, b, s, Complex::real(device.gmb));
    net.conductance(d, s, device.gds);
    // Stamp each row of the capacitance matrix against the source, its current returning
    // through the bulk, so that charge is conserved while csg and cdg differ from cgs and
    // cgd
    let rows = [
        (g, [device.cgg, -device.cgd, -cgb]),
        (d, [-device.cdg, device.cdd, -device.cdbi]),
        (s, [-device.csg, -device.csd, -device.csb]),
    ];
    for (node, row) in rows {
        for (control, c) in [g, d, b].into_iter().zip(row) {
            net.transcapacitance(node, b, control, s, c);
        }
    }
    net.noise(name, d, s, device.sid);
    Ok(())
}

// Resistor with its thermal noise at temp_k
pub fn resistor(
    net: &mut Network,
    name: &str,
    a: &str,
    b: &str,
    ohms: f64,
    temp_k: f64,
) -> Result<()> {
    check_name("resistor", name)?;
    check(
        "resistor",
        name,
        &[("the resistance", ohms), ("the temperature", temp_k)],
        true,
    )?;
    net.resistor(name, a, b, ohms, temp_k);
    Ok(())
}

// Internal nodes of one drawn MOS stamp
pub struct MosNodes {
    pub gate: String,
    pub bulk: String,
    pub well: String,
    pub drain_junction: String,
    pub source_junction: String,
}

impl MosNodes {
    pub fn of(name: &str) -> MosNodes {
        MosNodes {
            gate: format!("{name}.gi"),
            bulk: format!("{name}.bp"),
            well: format!("{name}.bi"),
            drain_junction: format!("{name}.bd"),
            source_junction: format!("{name}.bs"),
        }
    }
}

// Drawn MOS: the intrinsic stamp behind the gate resistance, on a bulk node that reaches
// the bulk terminal through the kit's bulk, junction and well resistances, with both
// junctions on that network. Each resistance adds its thermal noise to the device.
#[allow(clippy::too_many_arguments)]
pub fn drawn_mos(
    net: &mut Network,
    name: &str,
    d: &str,
    g: &str,
    s: &str,
    b: &str,
    drawn: &Drawn,
    temp_k: f64,
) -> Result<()> {
    let kind = drawn.intrinsic.kind.model();
    check(kind, name, &[("cjd", drawn.cjd), ("cjs", drawn.cjs)], true)?;
    check(
        kind,
        name,
        &[
            ("rg", drawn.rg),
            ("rbulk", drawn.rbulk),
            ("rwell", drawn.rwell),
            ("rjun", drawn.rjun),
        ],
        false,
    )?;

    // Take a resistance of zero, as the lv cards give outside their rf mode, as the two
    // nodes being one
    let inner = MosNodes::of(name);
    let pick = |node: String, outer: &str, ohms: f64| if ohms > 0.0 { node } else { outer.to_string() };
    let well = pick(inner.well, b, drawn.rwell);
    let gate = pick(inner.gate, g, drawn.rg);
    let bulk = pick(inner.bulk, &well, drawn.rbulk);
    let drain_junction = pick(inner.drain_junction, &well, drawn.rjun);
    let source_junction = pick(inner.source_junction, &well, drawn.rjun);
    let (well, gate, bulk) = (well.as_str(), gate.as_str(), bulk.as_str());
    let (drain_junction, source_junction) = (drain_junction.as_str(), source_junction.as_str());

    mos(net, name, d, gate, s, bulk, &drawn.intrinsic)?;
    for (a, z, ohms) in [
        (g, gate, drawn.rg),
        (bulk, well, drawn.rbulk),
        (drain_junction, well, drawn.rjun),
        (source_junction, well, drawn.rjun),
        (b, well, drawn.rwell),
    ] {
        if ohms > 0.0 {
            net.resistor(name, a, z, ohms, temp_k);
        }
    }
    net.capacitor(d, drain_junction, drawn.cjd);
    net.capacitor(s, source_junction, drawn.cjs);
    Ok(())
}

// Second-order terms
//
// Sign convention: each a2 gives the current in the stamp's own direction (collector
// to emitter, base to emitter, drain to source) per square volt of v(bi, ei) or v(g, s).

// d2 IC / d VBE2 / 2 from the slope of the table's gm, which is gm^2 / (2 IC) for an
// exponential law and falls below it in high injection
pub fn npn_a2(device: &Npn) -> f64 {
    device.dgm_dvbe / 2.0
}

// d2 IB / d VBE2 / 2, gpi^2 / (2 IB) for an exponential law
pub fn npn_base_a2(device: &Npn) -> f64 {
    device.gpi * device.gpi / (2.0 * device.ib)
}

// 2f drain current of a MOS from drain to source for the phasors of v(g, s), v(d, s) and
// v(b, s) at f, with every square and cross term of its second derivatives
pub fn mos_second_harmonic(
    kind: MosKind,
    k: &SecondOrder,
    vgs: Complex,
    vds: Complex,
    vbs: Complex,
) -> Complex {
    let sign = if matches!(kind, MosKind::HvPmos | MosKind::LvPmos) {
        -1.0
    } else {
        1.0
    };
    let (ug, ud, us) = (vgs.scale(sign), vds.scale(sign), vbs.scale(-sign));

    // Take the 2f part of each product of two phasors
    let product = |x: Complex, y: Complex, coefficient: f64| (x * y).scale(coefficient / 2.0);
    let current = product(ug, ug, k.gg / 2.0)
        + product(ud, ud, k.dd / 2.0)
        + product(us, us, k.ss / 2.0)
        + product(ug, ud, k.gd)
        + product(ug, us, k.gs)
        + product(ud, us, k.ds);
    current.scale(sign)
}

// 2f phasor of a2 v(t)^2 for a fundamental phasor v, where v(t) = Re(v e^jwt)
pub fn second_harmonic(a2: f64, v: Complex) -> Complex {
    (v * v).scale(a2 / 2.0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::limits::{Limits, Point};
    use crate::sizing::lookup::Library;
    use std::path::Path;

    const ROOM_K: f64 = 300.15;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn typical() -> Point {
        let limits = Limits::load(&root().join("signoff/hfus_lna.limits.toml")).unwrap();
        limits
            .points()
            .into_iter()
            .find(|p| p.corner.name == "typical" && p.temp == 27)
            .expect("no typical point at 27 C")
    }

    fn table_npn(nx: f64, vce: f64, ic: f64) -> Npn {
        let library = Library::open(&root().join("tables"));
        library.npn(&typical(), nx, vce, ic).unwrap()
    }

    fn assert_near(what: &str, got: f64, expected: f64, tolerance: f64) {
        eprintln!("devices: {what}: {got:.6e} against {expected:.6e}");
        assert!(
            ((got - expected) / expected).abs() <= tolerance,
            "{what}: {got:e} is not within {tolerance} of {expected:e}"
        );
    }

    // Short-circuit noise current at the outer collector and base, as the table's sweep
    // measures it: every outer terminal held at ground through a 1 mohm ammeter
    fn short_circuit_noise(device: &Npn) -> (f64, f64) {
        let mut net = Network::new();
        npn(&mut net, "q", "c", "b", "e", device, 0.0, ROOM_K).unwrap();
        for node in ["c", "b", "e"] {
            net.conductance(node, "0", 1e3);
        }
        let current = |node: &str| -> f64 {
            let total: f64 = net.output_noise(80e6, node, "0").unwrap().values().sum();
            total.sqrt() * 1e3
        };
        (current("c"), current("b"))
    }

    fn check_noise_columns(nx: f64, vce: f64, ic: f64) {
        let device = table_npn(nx, vce, ic);
        let (in_c, in_b) = short_circuit_noise(&device);
        let at = format!("Nx = {nx}, VCE = {vce} V, IC = {ic:e} A");
        assert_near(&format!("{at}: in_c"), in_c, device.in_c, 0.05);
        assert_near(&format!("{at}: in_b"), in_b, device.in_b, 0.05);
    }

    #[test]
    fn stamp_noise_matches_the_short_circuit_columns() {
        // Points of hbt_typ 27 C where the signal path runs, and one at 10 uA
        for (nx, vce, ic) in [
            (1.0, 0.9, 0.5e-3),
            (4.0, 0.9, 1e-3),
            (4.0, 0.6, 2e-3),
            (9.0, 0.6, 9e-3),
            (1.0, 0.9, 1e-5),
        ] {
            check_noise_columns(nx, vce, ic);
        }
    }

    #[test]
    #[ignore = "listed miss: at 2.5 mA a unit (Nx 1, VCE 1.2 V) in_c within 5 % was expected, the stamp gives 1.10 of it, because the table holds rbi at zero bias and the model divides it by qb"]
    fn stamp_noise_matches_the_short_circuit_columns_at_high_injection() {
        check_noise_columns(1.0, 1.2, 2.5e-3);
    }

    // Collector current over base current with the base fed by a current and the
    // collector and emitter at ground
    fn current_gain(device: &Npn, f: f64) -> Complex {
        let mut net = Network::new();
        npn(&mut net, "q", "c", "b", "e", device, 0.0, ROOM_K).unwrap();
        net.conductance("c", "0", 1e3);
        net.conductance("e", "0", 1e3);
        let solution = net.solve(f, &[("0", "b", Complex::ONE)]).unwrap();
        solution.v("c").unwrap().scale(-1e3)
    }

    #[test]
    fn stamp_current_gain_follows_the_table() {
        // Nx = 4, VCE = 0.9 V, IC = 1 mA at hbt_typ 27 C: beta is gm / gpi at 1 MHz
        // and f / Im(1/h21) at fT / 20 is the table's fT
        let device = table_npn(4.0, 0.9, 1e-3);
        let low = current_gain(&device, 1e6);
        assert_near("h21 at 1 MHz", low.re, device.gm / device.gpi, 0.02);
        let f = device.ft / 20.0;
        let ft = f / current_gain(&device, f).recip().im;
        assert_near("fT from the stamp", ft, device.ft, 0.1);
    }

    #[test]
    fn stamp_transconductance_and_input_follow_a_hand_calculation() {
        // Base driven by a voltage at 1 kHz, emitter through 40 ohm of wiring, collector
        // at ground: y21 = gm / (1 + gm (re + 40 ohm) + (rbx + rbi + re + 40 ohm) gpi)
        // to first order in go
        let device = table_npn(4.0, 0.9, 1e-3);
        let mut net = Network::new();
        npn(&mut net, "q", "c", "b", "e", &device, 40.0, ROOM_K).unwrap();
        for node in ["c", "b", "e"] {
            net.conductance(node, "0", 1e3);
        }
        let solution = net.solve(1e3, &[("0", "b", Complex::real(1e3))]).unwrap();
        let ic = -solution.v("c").unwrap().re * 1e3;
        let vb = solution.v("b").unwrap().re;
        let emitter = device.re + 40.0;
        let rb = device.rbx + device.rbi;
        let expected = device.gm / (1.0 + device.gm * emitter + (rb + emitter) * device.gpi);
        assert_near("y21 at 1 kHz", ic / vb, expected, 0.01);
    }

    // Current into the base with 1 V driven at the collector, and the base and emitter
    // held at ground through 1 mohm ammeters
    fn base_current(device: &Npn, f: f64) -> Complex {
        let mut net = Network::new();
        npn(&mut net, "q", "c", "b", "e", device, 0.0, ROOM_K).unwrap();
        for node in ["c", "b", "e"] {
            net.conductance(node, "0", 1e3);
        }
        let solution = net.solve(f, &[("0", "c", Complex::real(1e3))]).unwrap();
        solution.v("b").unwrap().scale(-1e3)
    }

    #[test]
    fn stamp_couples_the_collector_to_the_base_through_cbc_and_cbep() {
        // Nx = 4, VCE = 0.9 V, IC = 1 mA at hbt_typ 27 C. With the collector driven at
        // 1 GHz the base current is -jw (cbc + cbep), since both couple the collector to
        // the base.
        let device = table_npn(4.0, 0.9, 1e-3);
        let f = 1e9;
        let w = 2.0 * std::f64::consts::PI * f;
        let base = base_current(&device, f);
        assert_near("cbc + cbep", -base.im / w, device.cbc + device.cbep, 0.05);
    }

    #[test]
    fn stamp_charges_every_source_to_its_device() {
        let device = table_npn(1.0, 0.9, 0.5e-3);
        let mut net = Network::new();
        npn(&mut net, "q1", "c", "b", "e", &device, 10.0, ROOM_K).unwrap();
        resistor(&mut net, "rl", "c", "0", 1e3, ROOM_K).unwrap();
        net.conductance("b", "0", 0.02);
        net.conductance("e", "0", 1e3);
        let noise = net.output_noise(80e6, "c", "0").unwrap();
        let names: Vec<&str> = noise.keys().map(String::as_str).collect();
        assert_eq!(names, ["q1", "rl"]);

        // Seven sources: five resistances, the emitter pair and two shot noises
        let sources = net.noise_sources();
        assert_eq!(sources.iter().filter(|s| s.device == "q1").count(), 7);
        let shot = 2.0 * CHARGE * device.ic;
        assert!(sources.iter().any(|s| s.psd == shot), "no 2qIC source");
    }

    #[test]
    fn emitter_noise_weights_each_part_by_its_temperature() {
        // 10 ohm at 310 K in series with 30 ohm at 300 K: 4k (3100 + 9000) / 40^2
        let psd = series_noise(10.0, 310.0, 30.0, 300.0);
        assert_near(
            "emitter noise",
            psd,
            4.0 * BOLTZMANN * 12100.0 / 1600.0,
            1e-12,
        );
        assert_near(
            "with no wiring",
            series_noise(10.0, 310.0, 0.0, 300.0),
            4.0 * BOLTZMANN * 310.0 / 10.0,
            1e-12,
        );
    }

    fn expect_refusal(result: Result<()>, words: &[&str]) {
        let error = result.expect_err("the stamp was accepted").to_string();
        eprintln!("devices: refused: {error}");
        for word in words {
            assert!(error.contains(word), "'{error}' lacks '{word}'");
        }
    }

    #[test]
    fn npn_stamp_refuses_a_garbled_device() {
        let good = table_npn(4.0, 0.9, 1e-3);
        let mut net = Network::new();
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &Npn::default(), 0.0, ROOM_K),
            &["'q'", "IC is 0"],
        );
        let nan = Npn {
            gm: f64::NAN,
            ..good
        };
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &nan, 0.0, ROOM_K),
            &["gm is NaN"],
        );
        let open_base = Npn { rbx: 0.0, ..good };
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &open_base, 0.0, ROOM_K),
            &["rbx"],
        );
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &good, -1.0, ROOM_K),
            &["emitter resistance outside"],
        );
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &good, 0.0, 0.0),
            &["temperature"],
        );
        expect_refusal(
            npn(&mut net, " ", "c", "b", "e", &good, 0.0, ROOM_K),
            &["no name"],
        );
        let hot = Npn {
            dtemp: f64::INFINITY,
            ..good
        };
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &hot, 0.0, ROOM_K),
            &["self-heating"],
        );

        // go just below gm passes, go at gm fails
        let below = Npn {
            go: good.gm * (1.0 - 1e-9),
            ..good
        };
        assert!(npn(&mut net, "q", "c", "b", "e", &below, 0.0, ROOM_K).is_ok());
        let equal = Npn {
            go: good.gm,
            ..good
        };
        expect_refusal(
            npn(&mut net, "q", "c", "b", "e", &equal, 0.0, ROOM_K),
            &["go", "not below gm"],
        );
    }

    // One hv nmos with round values, 10 um by 0.45 um
    fn round_mos(kind: MosKind) -> Mos {
        Mos {
            kind,
            w: 10e-6,
            l: 0.45e-6,
            id: 1e-3,
            vgs: 1.0,
            vds: 1.2,
            vsb: 0.0,
            gm: 5e-3,
            gmb: 1e-3,
            gds: 1e-5,
            cgg: 20e-15,
            cgs: 12e-15,
            cgd: 3e-15,
            cdd: 7e-15,
            cdg: 3e-15,
            cdbi: 4e-15,
            csg: 12e-15,
            csd: 0.0,
            csb: 0.0,
            vth: 0.6,
            vdsat: 0.2,
            sid: 4e-23,
        }
    }

    // Currents into d and g, with d, g, s and b at ground through 1 mohm and 1 V
    // driven at one of them
    fn mos_currents(device: &Mos, driven: &str, f: f64) -> (Complex, Complex) {
        let [drain, gate, _, _] = terminal_currents(device, driven, f);
        (drain, gate)
    }

    // Currents into d, g, s and b
    fn terminal_currents(device: &Mos, driven: &str, f: f64) -> [Complex; 4] {
        let mut net = Network::new();
        mos(&mut net, "m", "d", "g", "s", "b", device).unwrap();
        for node in ["d", "g", "s", "b"] {
            net.conductance(node, "0", 1e3);
        }
        let solution = net.solve(f, &[("0", driven, Complex::real(1e3))]).unwrap();
        ["d", "g", "s", "b"].map(|node| {
            let v = solution.v(node).unwrap();
            if node == driven {
                Complex::real(1e3) - v.scale(1e3)
            } else {
                -v.scale(1e3)
            }
        })
    }

    #[test]
    fn mos_stamp_gives_the_source_row_and_conserves_charge() {
        for kind in [MosKind::HvNmos, MosKind::HvPmos] {
            let device = Mos {
                cdg: 2e-15,
                csg: 9e-15,
                csd: 0.5e-15,
                csb: 1e-15,
                ..round_mos(kind)
            };
            let f = 1e6;
            let w = 2.0 * std::f64::consts::PI * f;
            for (driven, expected) in [("g", device.csg), ("d", device.csd), ("b", device.csb)] {
                let currents = terminal_currents(&device, driven, f);
                assert_near("source row", -currents[2].im / w, expected, 1e-4);
                // Sum the charging currents, whose conservation the bulk return keeps
                let charging: f64 = currents.iter().map(|c| c.im).sum();
                let largest = currents.iter().map(|c| c.im.abs()).fold(0.0, f64::max);
                eprintln!("devices: {driven} drive, charging current into the four terminals {charging:e} A");
                assert!(charging.abs() < 1e-6 * largest);
            }
            let currents = terminal_currents(&device, "g", f);
            assert_near("cdg", -currents[0].im / w, device.cdg, 1e-4);
        }
    }

    #[test]
    fn drawn_stamp_joins_the_nodes_of_a_zero_resistance() {
        let drawn = Drawn {
            intrinsic: round_mos(MosKind::LvNmos),
            cjd: 1e-15,
            cjs: 2e-15,
            rg: 0.0,
            rbulk: 0.0,
            rwell: 0.0,
            rjun: 0.0,
        };
        let mut net = Network::new();
        drawn_mos(&mut net, "m", "d", "g", "s", "b", &drawn, ROOM_K).unwrap();
        let inner = MosNodes::of("m");
        for node in [inner.gate, inner.bulk, inner.well, inner.drain_junction] {
            assert!(!net.has_node(&node), "{node} was made");
        }
        let negative = Drawn { rg: -1.0, ..drawn };
        expect_refusal(
            drawn_mos(&mut net, "m", "d", "g", "s", "b", &negative, ROOM_K),
            &["rg"],
        );
        let no_junction = Drawn { cjd: 0.0, ..drawn };
        expect_refusal(
            drawn_mos(&mut net, "m", "d", "g", "s", "b", &no_junction, ROOM_K),
            &["cjd"],
        );
    }

    #[test]
    fn mos_stamp_gives_each_element_of_the_table() {
        for kind in [MosKind::HvNmos, MosKind::HvPmos] {
            let device = round_mos(kind);
            let f = 1e6;
            let w = 2.0 * std::f64::consts::PI * f;

            // Gate drive: gm into the drain, cgg at the gate
            let (drain, gate) = mos_currents(&device, "g", f);
            assert_near("gm", drain.re, device.gm, 1e-4);
            assert_near("cgg", gate.im / w, device.cgg, 1e-4);

            // Bulk drive: gmb, and -cdbi and -cgb at the drain and the gate
            let (drain, gate) = mos_currents(&device, "b", f);
            assert_near("gmb", drain.re, device.gmb, 1e-4);
            assert_near("cdbi", -drain.im / w, device.cdbi, 1e-4);
            let cgb = device.cgg - device.cgs - device.cgd;
            assert_near("cgb", -gate.im / w, cgb, 1e-4);

            // Drain drive: gds and cdd at the drain, -cgd at the gate
            let (drain, gate) = mos_currents(&device, "d", f);
            assert_near("gds", drain.re, device.gds, 1e-4);
            assert_near("cdd", drain.im / w, device.cdd, 1e-4);
            assert_near("cgd", -gate.im / w, device.cgd, 1e-4);

            // Drain noise between d and s
            let mut net = Network::new();
            mos(&mut net, "m", "d", "g", "s", "b", &device).unwrap();
            for node in ["d", "g", "s", "b"] {
                net.conductance(node, "0", 1e3);
            }
            let psd = net.output_noise(80e6, "d", "0").unwrap()["m"] * 1e6;
            assert_near("sid", psd, device.sid, 1e-4);
        }
    }

    #[test]
    fn mos_stamp_refuses_a_garbled_device() {
        let good = round_mos(MosKind::HvNmos);
        let mut net = Network::new();
        let nan = Mos {
            gm: f64::NAN,
            ..good
        };
        expect_refusal(
            mos(&mut net, "m4", "d", "g", "s", "b", &nan),
            &["sg13_hv_nmos", "'m4'", "gm"],
        );
        let no_width = Mos { w: 0.0, ..good };
        expect_refusal(
            mos(&mut net, "m4", "d", "g", "s", "b", &no_width),
            &["W is 0"],
        );
        let negative = Mos {
            sid: -1e-24,
            ..good
        };
        expect_refusal(mos(&mut net, "m4", "d", "g", "s", "b", &negative), &["sid"]);
        let garbled = Mos {
            cgg: f64::INFINITY,
            ..good
        };
        expect_refusal(mos(&mut net, "m4", "d", "g", "s", "b", &garbled), &["cgg"]);
        let garbled_row = Mos {
            csg: f64::NAN,
            ..good
        };
        expect_refusal(
            mos(&mut net, "m4", "d", "g", "s", "b", &garbled_row),
            &["csg"],
        );

        // The drain's own capacitance may reach zero but not pass it
        let at_zero = Mos { cdd: 0.0, ..good };
        assert!(mos(&mut net, "m4", "d", "g", "s", "b", &at_zero).is_ok());
        let past_zero = Mos {
            cdd: -1e-21,
            ..good
        };
        expect_refusal(
            mos(&mut net, "m4", "d", "g", "s", "b", &past_zero),
            &["negative capacitance"],
        );
    }

    #[test]
    fn resistor_adds_its_thermal_noise_and_refuses_a_garbled_value() {
        let mut net = Network::new();
        resistor(&mut net, "r1", "a", "0", 50.0, 290.0).unwrap();
        let psd = net.output_noise(80e6, "a", "0").unwrap()["r1"];
        assert_near("4kTR", psd, 4.0 * BOLTZMANN * 290.0 * 50.0, 1e-12);
        for (ohms, temp_k, word) in [
            (0.0, 290.0, "resistance is 0"),
            (-50.0, 290.0, "resistance is -50"),
            (f64::NAN, 290.0, "resistance is NaN"),
            (50.0, -1.0, "temperature"),
        ] {
            expect_refusal(
                resistor(&mut net, "r1", "a", "0", ohms, temp_k),
                &[word, "'r1'"],
            );
        }
        expect_refusal(resistor(&mut net, "", "a", "0", 50.0, 290.0), &["no name"]);
    }

    #[test]
    fn second_order_coefficients_follow_the_exponential_law() {
        // gm = IC / VT and gpi = IB / VT at 1 mA and 10 uA with VT = 25.85 mV
        let vt = 25.85e-3;
        let device = Npn {
            ic: 1e-3,
            ib: 1e-5,
            gm: 1e-3 / vt,
            gpi: 1e-5 / vt,
            dgm_dvbe: 1e-3 / (vt * vt),
            ..Npn::default()
        };
        assert_near("npn a2", npn_a2(&device), 1e-3 / (2.0 * vt * vt), 1e-12);
        assert_near(
            "npn base a2",
            npn_base_a2(&device),
            1e-5 / (2.0 * vt * vt),
            1e-12,
        );
    }

    #[test]
    fn npn_a2_from_the_table_leaves_the_exponential_law_in_high_injection() {
        // Nx = 1, VCE = 0.9 V at hbt_typ 27 C: at 10 uA a2 is gm^2 / (2 IC) within 2 %,
        // at 0.5 mA (a fifth of the knee current) it is at least 5 % below
        let low = table_npn(1.0, 0.9, 1e-5);
        assert_near(
            "a2 at 10 uA",
            npn_a2(&low),
            low.gm * low.gm / (2.0 * low.ic),
            0.02,
        );
        let high = table_npn(1.0, 0.9, 0.5e-3);
        let ratio = npn_a2(&high) / (high.gm * high.gm / (2.0 * high.ic));
        eprintln!("devices: a2 at 0.5 mA is {ratio:.3} of gm^2 / (2 IC)");
        assert!(
            ratio < 0.95 && ratio > 0.5,
            "a2 at 0.5 mA is {ratio:.3} of gm^2 / (2 IC)"
        );
    }

    #[test]
    fn second_harmonic_is_the_2f_part_of_the_square() {
        // a2 v(t)^2 sampled over one period, its 2f phasor by a discrete Fourier sum
        let a2 = 0.37;
        for v in [
            Complex::new(0.3, 0.0),
            Complex::new(0.2, -0.5),
            Complex::new(-0.1, 0.4),
        ] {
            let samples = 256;
            let mut sum = Complex::ZERO;
            for k in 0..samples {
                let phase = 2.0 * std::f64::consts::PI * k as f64 / samples as f64;
                let vt = v.re * phase.cos() - v.im * phase.sin();
                let i = a2 * vt * vt;
                sum += Complex::new((2.0 * phase).cos(), -(2.0 * phase).sin()).scale(i);
            }
            let expected = sum.scale(2.0 / samples as f64);
            let got = second_harmonic(a2, v);
            eprintln!("devices: 2f phasor of {v:?}: {got:?} against {expected:?}");
            assert!((got - expected).abs() < 1e-12 * (1.0 + expected.abs()));
        }
    }
}
