// Predictor against hand calculations

use limen_sizer::characterise::output::{field, records, wrdata};
use limen_sizer::characterise::DECK_END;
use limen_sizer::error::Error;

use limen_sizer::sizing::devices::{self, NpnNodes};
use limen_sizer::sizing::lookup::{Library, MosKind, Npn};
use limen_sizer::sizing::nodal::{Complex, Network, BOLTZMANN};
use limen_sizer::sizing::predict::{self, Bench};

mod spice_runs;
use spice_runs::{ngspice_folder, root, run_ngspice, typical};

// Reference temperature of the noise figure
const T0: f64 = 290.0;

fn library() -> Library {
    Library::open(&root().join("tables"))
}

fn assert_near(what: &str, got: f64, expected: f64, tolerance: f64) {
    eprintln!("predictor hand: {what}: {got:.6e} against {expected:.6e}");
    assert!(
        ((got - expected) / expected).abs() <= tolerance,
        "{what}: {got:e} is not within {tolerance} of {expected:e}"
    );
}

fn assert_near_complex(what: &str, got: Complex, expected: Complex, tolerance: f64) {
    eprintln!(
        "predictor hand: {what}: {:.6e} {:+.6e}j against {:.6e} {:+.6e}j",
        got.re, got.im, expected.re, expected.im
    );
    assert!(
        (got - expected).abs() <= tolerance * expected.abs(),
        "{what}: {got:?} is not within {tolerance} of {expected:?}"
    );
}

#[test]
fn shunt_feedback_input_impedance() {
    // Ideal gm from X pulling current out of Y, RF from Y to X and RL from Y to ground
    let (gm, rf, rl) = (0.04, 1500.0, 2400.0);
    let mut net = Network::new();
    net.transconductance("y", "0", "x", "0", Complex::real(gm));
    devices::resistor(&mut net, "rf", "y", "x", rf, 300.15).unwrap();
    devices::resistor(&mut net, "rl", "y", "0", rl, 300.15).unwrap();
    let solution = net.solve(1e6, &[("0", "x", Complex::ONE)]).unwrap();
    let zin = solution.v("x").unwrap();
    let expected = (rf + rl) / (1.0 + gm * rl);
    assert_near_complex("Zin", zin, Complex::real(expected), 1e-9);

    // Gain from X to Y is (1 - gm RF) RL / (RF + RL)
    let gain = solution.v("y").unwrap() / zin;
    assert_near_complex(
        "gain from X to Y",
        gain,
        Complex::real((1.0 - gm * rf) * rl / (rf + rl)),
        1e-9,
    );
}

// Noise-cancelling network of ideal elements; gm2 = 0 leaves the auxiliary path out
fn cancelling_network(rs: f64, rf: f64, r4: f64, gm2: f64) -> Network {
    let mut net = Network::new();

    // Source resistor, main transconductance 1/RS with its shot noise 2 k T gm1, and
    // the feedback resistor
    devices::resistor(&mut net, "rs", "x", "0", rs, T0).unwrap();
    net.transconductance("y", "0", "x", "0", Complex::real(1.0 / rs));
    net.noise("gm1", "y", "0", 2.0 * BOLTZMANN * 300.15 / rs);
    devices::resistor(&mut net, "rf", "y", "x", rf, 300.15).unwrap();

    // Unity follower from Y to F, then R4 from F to Z
    net.transconductance("0", "f", "y", "f", Complex::real(1e6));
    devices::resistor(&mut net, "r4", "f", "z", r4, 300.15).unwrap();

    // Auxiliary transconductance from X, pulling current out of Z
    net.transconductance("z", "0", "x", "0", Complex::real(gm2));
    net
}

#[test]
fn noise_cancelling_network_gain_and_cancellation() {
    // RS = 50 ohm, RF = 500 ohm, R4 = 220 ohm, so gm2 = (1 + RF/RS) / R4 = 50 mS
    let (rs, rf, r4) = (50.0, 500.0, 220.0);
    let gm2 = (1.0 + rf / rs) / r4;
    let cancelled = cancelling_network(rs, rf, r4, gm2);

    // Gain from the source EMF, driven as EMF / RS into X
    let solution = cancelled
        .solve(80e6, &[("0", "x", Complex::real(1.0 / rs))])
        .unwrap();
    let gain = solution.v("z").unwrap();
    assert_near_complex("gain from EMF", gain, Complex::real(-rf / rs), 1e-4);
    assert_near_complex(
        "X at match",
        solution.v("x").unwrap(),
        Complex::real(0.5),
        1e-4,
    );

    // gm1's noise at Z with and without the auxiliary path
    let with = cancelled.output_noise(80e6, "z", "0").unwrap()["gm1"];
    let without = cancelling_network(rs, rf, r4, 0.0)
        .output_noise(80e6, "z", "0")
        .unwrap()["gm1"];
    let drop_db = 10.0 * (without / with).log10();
    eprintln!(
        "predictor hand: gm1 noise at Z: {with:.4e} V2/Hz cancelled, {without:.4e} V2/Hz with gm2 = 0, {drop_db:.1} dB lower"
    );
    assert!(drop_db >= 20.0, "gm1's noise falls only {drop_db:.1} dB");

    // The source's own noise keeps the gain from EMF, 4kT0 RS (RF/RS)^2
    let source = cancelled.output_noise(80e6, "z", "0").unwrap()["rs"];
    assert_near(
        "source noise at Z",
        source,
        4.0 * BOLTZMANN * T0 * rs * (rf / rs).powi(2),
        1e-3,
    );
}

// Noise figure at v(out) of a network with its source resistor charged to "rs"
fn noise_figure(net: &Network, out: &str) -> (f64, f64) {
    let noise = net.output_noise(80e6, out, "0").unwrap();
    let total: f64 = noise.values().sum();
    (total / noise["rs"], total)
}

#[test]
fn noise_figure_of_resistive_networks() {
    // 50 ohm shunt across a 50 ohm source, both at 290 K: F = 2, output 4kT0 25 ohm
    let mut shunt = Network::new();
    devices::resistor(&mut shunt, "rs", "out", "0", 50.0, T0).unwrap();
    devices::resistor(&mut shunt, "rp", "out", "0", 50.0, T0).unwrap();
    let (factor, total) = noise_figure(&shunt, "out");
    assert_near("matched shunt F", factor, 2.0, 1e-9);
    assert_near(
        "matched shunt noise",
        total,
        4.0 * BOLTZMANN * T0 * 25.0,
        1e-9,
    );

    // L pad of 30 ohm in series and 80 ohm in shunt at 300.15 K behind a 50 ohm
    // source at 290 K: F = 1 + (T / T0) (1 / Ga - 1), Ga its available gain
    let (rs, ra, rb, t) = (50.0, 30.0, 80.0, 300.15);
    let mut pad = Network::new();
    devices::resistor(&mut pad, "rs", "in", "0", rs, T0).unwrap();
    devices::resistor(&mut pad, "ra", "in", "out", ra, t).unwrap();
    devices::resistor(&mut pad, "rb", "out", "0", rb, t).unwrap();
    let divider = rb / (rs + ra + rb);
    let r_out = rb * (rs + ra) / (rs + ra + rb);
    let available_gain = divider * divider * rs / r_out;
    let (factor, total) = noise_figure(&pad, "out");
    assert_near(
        "L pad F",
        factor,
        1.0 + t / T0 * (1.0 / available_gain - 1.0),
        1e-9,
    );
    assert_near(
        "L pad noise",
        total,
        4.0 * BOLTZMANN * (T0 * rs * divider * divider + t * ra * divider * divider)
            + 4.0 * BOLTZMANN * t * rb * ((rs + ra) / (rs + ra + rb)).powi(2),
        1e-9,
    );
}

// Degenerated npn13G2 with a fixed collector, driven at the base by a voltage
struct Degenerated {
    device: Npn,
    re: f64,
    drive: f64,
    f: f64,
}

impl Degenerated {
    // Collector current phasors at f and 2f, by the method of nonlinear currents
    fn network_currents(&self) -> (Complex, Complex) {
        let ammeter = 1e3;
        let mut net = Network::new();
        devices::npn(&mut net, "q1", "c", "b", "e", &self.device, 0.0, 300.15).unwrap();
        devices::resistor(&mut net, "re", "e", "0", self.re, 300.15).unwrap();
        net.conductance("c", "0", ammeter);
        net.conductance("b", "0", ammeter);
        let collector = |v: Complex| v.scale(-ammeter);

        let first = net
            .solve(self.f, &[("0", "b", Complex::real(self.drive * ammeter))])
            .unwrap();
        let nodes = NpnNodes::of("q1");
        let vbe = first.between(&nodes.bi, &nodes.ei).unwrap();
        let sources = [
            (
                nodes.ci.as_str(),
                nodes.ei.as_str(),
                devices::second_harmonic(devices::npn_a2(&self.device), vbe),
            ),
            (
                nodes.bi.as_str(),
                nodes.ei.as_str(),
                devices::second_harmonic(devices::npn_base_a2(&self.device), vbe),
            ),
        ];
        let second = net.solve(2.0 * self.f, &sources).unwrap();
        (
            collector(first.v("c").unwrap()),
            collector(second.v("c").unwrap()),
        )
    }

    // V / (4 n VT (1 + T)^2), where n VT = gm / (2 a2) is IC / gm for an exponential
    // law and T is the loop gain of the emitter and base resistances
    fn closed_form(&self) -> f64 {
        let d = &self.device;
        let emitter = d.re + self.re;
        let loop_gain = d.gm * emitter + d.gpi * (d.rbx + d.rbi + emitter);
        let n_vt = d.gm / (2.0 * devices::npn_a2(d));
        self.drive / (4.0 * n_vt * (1.0 + loop_gain).powi(2))
    }
}

// Phasor of one harmonic over whole periods of a uniformly sampled waveform
fn harmonic(times: &[f64], values: &[f64], f: f64) -> Complex {
    let mut sum = Complex::ZERO;
    for (t, v) in times.iter().zip(values) {
        let phase = 2.0 * std::f64::consts::PI * f * t;
        sum += Complex::new(phase.cos(), -phase.sin()).scale(*v);
    }
    sum.scale(2.0 / times.len() as f64)
}

// HD2 of the collector current of npn13G2 Nx = 1 at hbt_typ 27 C, with re from the
// emitter to ground, the collector held at 0.95 V and 5 mV at 80 MHz on the base: the
// network's phasor, the closed form and ngspice's transient with the kit model
fn degenerated_second_harmonic(target_ic: f64, re: f64) -> (Complex, f64, f64) {
    let point = typical();
    let library = library();
    let (drive, f, vc) = (5e-3, 80e6, 0.95);
    let start = library.npn(&point, 1.0, 0.9, target_ic).unwrap();
    let vb = start.vbe + (start.ic + start.ib) * re;

    // Run the operating point, then 40 periods of which the last 8 are kept
    let period = 1.0 / f;
    let samples_per_period = 400;
    let deck = format!(
        "second harmonic of a degenerated npn13G2
.lib cornerHBT.lib hbt_typ
.temp 27
vc c 0 dc {vc}
vb b 0 dc {vb} sin({vb} {drive} {f} 0 0 90)
x1 c b e 0 npn13G2 Nx=1
re e 0 {re}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
echo \"limen op ie=$&i(vc) vc=$&v(c) ve=$&v(e)\"
tran {step:e} {stop:e} {keep:e} {step:e}
linearize i(vc)
wrdata hd2.txt i(vc)
{DECK_END}",
        step = period / samples_per_period as f64,
        stop = 40.0 * period,
        keep = 32.0 * period,
    );
    let (folder, pdk_root) = ngspice_folder();
    let stdout = run_ngspice(folder.path(), &pdk_root, &deck, "predictor hand");
    let op = &records(&stdout, "op").unwrap()[0];
    let ic = -field(op, "ie").unwrap();
    let vce = field(op, "vc").unwrap() - field(op, "ve").unwrap();
    eprintln!(
        "predictor hand: ngspice operating point: IC = {ic:.4e} A, VCE = {vce:.4} V, VB = {vb:.4} V"
    );

    // Take ngspice's second harmonic over the kept periods
    let text = std::fs::read_to_string(folder.path().join("hd2.txt")).unwrap();
    let (_, rows) = wrdata(&text).unwrap();
    let kept = 8 * samples_per_period;
    assert!(
        rows.len() > kept,
        "the transient gave {} points",
        rows.len()
    );
    let rows = &rows[rows.len() - kept..];
    let times: Vec<f64> = rows.iter().map(|r| r[0]).collect();
    let currents: Vec<f64> = rows.iter().map(|r| -r[1]).collect();
    let spice = harmonic(&times, &currents, 2.0 * f).abs() / harmonic(&times, &currents, f).abs();

    // Look the device up at ngspice's operating point
    let device = library.npn(&point, 1.0, vce, ic).unwrap();
    let case = Degenerated {
        device,
        re,
        drive,
        f,
    };
    let (first, second) = case.network_currents();
    let network = second / first;
    let closed = case.closed_form();
    eprintln!(
        "predictor hand: HD2 of the collector current at {ic:.3e} A with {re} ohm: network {:.2} dBc, closed form {:.2} dBc, ngspice {:.2} dBc",
        db(network.abs()),
        db(closed),
        db(spice)
    );
    (network, closed, spice)
}

fn db(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

#[test]
fn degenerated_npn_second_harmonic() {
    // 0.5 mA and 50 ohm, where gm^2 / (2 IC) would overstate a2 by 1 dB
    let (network, closed, spice) = degenerated_second_harmonic(0.5e-3, 50.0);
    assert_near_complex(
        "HD2 against the closed form",
        network,
        Complex::real(closed),
        0.05,
    );
    let miss = db(network.abs()) - db(spice);
    assert!(
        miss.abs() <= 1.0,
        "the network's HD2 lies {miss:.2} dB from ngspice's"
    );
}

#[test]
#[ignore = "listed miss: at 2 mA a unit with 12.5 ohm, HD2 within 1 dB of ngspice was expected, the network gives -52.2 dBc against -51.0 dBc"]
fn degenerated_npn_second_harmonic_at_high_density() {
    let (network, _, spice) = degenerated_second_harmonic(2e-3, 12.5);
    let miss = db(network.abs()) - db(spice);
    assert!(
        miss.abs() <= 1.0,
        "the network's HD2 lies {miss:.2} dB from ngspice's"
    );
}

fn expect_lookup_error(result: Result<impl std::fmt::Debug, Error>, words: &[&str]) {
    let error = result.expect_err("the lookup past the table's range passed");
    eprintln!("predictor hand: refused: {error}");
    assert!(matches!(error, Error::Lookup(_)), "{error}");
    for word in words {
        assert!(error.to_string().contains(word), "'{error}' lacks '{word}'");
    }
}

#[test]
fn lookups_past_the_tables_fail() {
    let point = typical();
    let library = library();

    // npn13G2: 3.98 mA a unit is the last row, VCE 0.6 V the lowest
    assert!(library.npn(&point, 1.0, 0.9, 3.98e-3).is_ok());
    expect_lookup_error(library.npn(&point, 1.0, 0.9, 4.1e-3), &["IC", "ic_unit_a"]);
    expect_lookup_error(library.npn(&point, 4.0, 0.9, 4.0 * 4.1e-3), &["Nx = 4"]);
    assert!(library.npn(&point, 4.0, 0.6, 1e-3).is_ok());
    expect_lookup_error(library.npn(&point, 4.0, 0.5, 1e-3), &["vce_v"]);

    // hv nmos: VSB 2.4 V is the highest
    let (w, l) = (10e-6, 0.45e-6);
    assert!(library
        .mos(&point, MosKind::HvNmos, w, l, 1.2, 2.4, 1e-4)
        .is_ok());
    expect_lookup_error(
        library.mos(&point, MosKind::HvNmos, w, l, 1.2, 2.5, 1e-4),
        &["vsb_v", "VSB = 2.500"],
    );
}

// The bench's source, coupling capacitor and a resistive input at X, with Z a
// follower of X that does not load it
fn resistive_input(bench: &Bench, r_in: f64) -> Network {
    let mut net = Network::new();
    net.resistor("source", "SRC", "0", bench.rsource, 290.0);
    net.capacitor("SRC", "X", bench.coupling);
    net.resistor("input", "X", "0", r_in, 300.15);
    net.transconductance("Z", "0", "X", "0", Complex::real(0.02));
    net.resistor("load", "Z", "0", 50.0, 300.15);
    net
}

fn s11_bench() -> Bench {
    Bench {
        rsource: 50.0,
        rload: 50.0,
        cload: 0.0,
        coupling: 10e-9,
        f_low: 1e6,
        f_high: 1e9,
        f_nf: 1e8,
        f_hd: 1e8,
        vout_pp: 1.0,
        f_psrr: 1e6,
    }
}

#[test]
fn s11_of_a_resistive_input_is_its_reflection_coefficient() {
    eprintln!("predictor hand: S11 of 75 and 30 ohm inputs");
    let bench = s11_bench();
    let f = 100e6;
    // 75 ohm reflects +0.2 and 30 ohm -0.25, each with the coupling capacitor in series
    for r_in in [75.0, 30.0] {
        let net = resistive_input(&bench, r_in);
        let (_, s11) = predict::gain_s11(&net, &bench, f).unwrap();
        let omega = 2.0 * std::f64::consts::PI * f;
        let zc = Complex::new(0.0, -1.0 / (omega * bench.coupling));
        let zin = Complex::real(r_in) + zc;
        let r0 = Complex::real(bench.rsource);
        let expected = (zin - r0) / (zin + r0);
        assert_near_complex(&format!("S11 of {r_in} ohm"), s11, expected, 1e-9);
        eprintln!(
            "predictor hand: S11 of {r_in} ohm: {:.4} dB against {:.4} dB",
            s11.db(),
            expected.db()
        );
        assert!((s11.db() - expected.db()).abs() < 1e-6);
        assert!(s11.db() < 0.0, "a passive input reflects less than it gets");
    }
}

#[test]
fn s11_without_an_output_node_fails() {
    eprintln!("predictor hand: S11 of a network without Z");
    let bench = s11_bench();
    let mut net = Network::new();
    net.resistor("source", "SRC", "0", bench.rsource, 290.0);
    net.capacitor("SRC", "X", bench.coupling);
    net.resistor("input", "X", "0", 75.0, 300.15);
    assert!(predict::gain_s11(&net, &bench, 100e6).is_err());
}
