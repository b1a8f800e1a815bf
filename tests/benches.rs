// Bench decks on stand-ins whose figures are known in closed form

use std::collections::BTreeMap;
use std::f64::consts::PI;

use limen_sizer::benches::{deck, write_all, Dut, Probe, NAMES};
use limen_sizer::limits::Point;
use limen_sizer::sizing::nodal::Complex;

mod spice_runs;
use spice_runs::{ngspice_folder, printed, root, start_ngspice, typical, with_header, Run};

const COUPLING: f64 = 10e-9;
const SOURCE: &str = "tests/benches.rs";

fn probe(device: &str, collector: &str, emitter: &str) -> Probe {
    Probe {
        device: device.to_string(),
        collector: collector.to_string(),
        emitter: emitter.to_string(),
    }
}

fn dut(ports: &[&str], npn: Vec<Probe>) -> Dut {
    Dut {
        subckt: "hfus_lna".to_string(),
        ports: ports.iter().map(|port| port.to_string()).collect(),
        npn,
    }
}

fn plain_dut() -> Dut {
    dut(&["IN", "OUT", "VDD", "VSS"], Vec::new())
}

fn param(point: &Point, name: &str) -> f64 {
    point.corner.param(name).unwrap()
}

// Run a bench on a stand-in, with the typical corner's header after the title line as signoff puts it
fn run_bench(bench: &str, dut: &Dut, stand_in: &str, temp: i32) -> Run {
    let text = deck(bench, dut, SOURCE).unwrap();
    let path = root().join("tests/cases").join(stand_in);
    let include = format!(".include {}\n", path.display());
    let (folder, pdk_root) = ngspice_folder();
    let label = format!("{bench} bench on {stand_in} at {temp} C");
    start_ngspice(
        folder.path(),
        &pdk_root,
        &with_header(&text, &typical(), temp, &include),
        &label,
    )
}

fn output(run: &Run) -> String {
    format!("{}\n{}", run.stdout, run.stderr)
}

// Every "name = number" line of a clean run, each name printed once
fn figures(run: &Run, label: &str) -> BTreeMap<String, f64> {
    let all = output(run);
    assert_eq!(
        run.status, "0",
        "{label}: ngspice ended with {}\n{all}",
        run.status
    );
    for line in all.lines() {
        let lower = line.trim().to_lowercase();
        let bad = lower.starts_with("error") || lower.starts_with("warning");
        assert!(
            !bad && !lower.contains("aborted"),
            "{label}: ngspice reported '{line}'\n{all}"
        );
    }
    let found = printed(&run.stdout, label);
    eprintln!("{label}: {found:?}");
    found
}

// Exactly the figures of the bench, and their values
fn expect_figures(run: &Run, names: &[&str], label: &str) -> BTreeMap<String, f64> {
    let found = figures(run, label);
    let printed: Vec<&str> = found.keys().map(String::as_str).collect();
    let mut wanted = names.to_vec();
    wanted.sort();
    assert_eq!(printed, wanted, "{label}: figures printed");
    found
}

// A failed run that printed an error and not the figure
fn expect_failure(run: &Run, figure: &str, label: &str) {
    let all = output(run);
    eprintln!("{label}: status {}", run.status);
    assert_ne!(run.status, "0", "{label}: ngspice ended with 0\n{all}");
    assert!(
        all.lines().any(|line| line.trim().starts_with("Error:")),
        "{label}: no error line\n{all}"
    );
    let printed = run.stdout.lines().any(|line| {
        line.split_once('=')
            .is_some_and(|(name, _)| name.trim() == figure)
    });
    assert!(!printed, "{label}: {figure} was printed\n{all}");
}

fn close(label: &str, seen: f64, expected: f64, tolerance: f64) {
    eprintln!("{label}: {seen:.6} against {expected:.6} (tolerance {tolerance})");
    assert!(
        (seen - expected).abs() <= tolerance,
        "{label}: {seen} is not within {tolerance} of {expected}"
    );
}

// Diagnostic line "WORD VALUE ..." of a run
fn diagnostic(run: &Run, words: &[&str]) -> f64 {
    for line in run.stdout.lines() {
        let parts: Vec<&str> = line.split_whitespace().collect();
        if parts.len() > words.len() && parts[..words.len()] == *words {
            return parts[words.len()].parse().unwrap();
        }
    }
    panic!("no line starting '{}'\n{}", words.join(" "), output(run));
}

fn impedance_of_capacitor(c: f64, f: f64) -> Complex {
    Complex::new(0.0, -1.0 / (2.0 * PI * f * c))
}

fn parallel(a: Complex, b: Complex) -> Complex {
    (a.recip() + b.recip()).recip()
}

// Bench load with a stand-in's own capacitance at OUT
fn load(point: &Point, extra: f64, f: f64) -> Complex {
    let c = param(point, "cload") + extra;
    parallel(
        Complex::real(param(point, "rload")),
        impedance_of_capacitor(c, f),
    )
}

// Small-signal stand-in: IN impedance and gain from IN to OUT
struct AcStandIn {
    file: &'static str,
    zin: fn(&Point, f64) -> Complex,
    gain: fn(&Point, f64) -> Complex,
}

impl AcStandIn {
    fn gain_from_emf(&self, point: &Point, f: f64) -> Complex {
        let zin = (self.zin)(point, f);
        let series = Complex::real(param(point, "rsource")) + impedance_of_capacitor(COUPLING, f);
        zin / (series + zin) * (self.gain)(point, f)
    }

    fn s11(&self, point: &Point, f: f64) -> Complex {
        let rs = Complex::real(param(point, "rsource"));
        let z = (self.zin)(point, f) + impedance_of_capacitor(COUPLING, f);
        (z - rs) / (z + rs)
    }
}

// Gain 4 into 100 ohm, and C at OUT beside the bench load
fn driven_pole(point: &Point, f: f64, c: f64) -> Complex {
    let z = load(point, c, f);
    z / (Complex::real(100.0) + z) * Complex::real(4.0)
}

const AC_POLE: AcStandIn = AcStandIn {
    file: "bench_ac_pole.spice",
    zin: |_, _| Complex::real(75.0),
    gain: |point, f| driven_pole(point, f, 3e-12),
};

const AC_SERIES: AcStandIn = AcStandIn {
    file: "bench_ac_series.spice",
    zin: |_, f| {
        let path = Complex::real(75.0) + impedance_of_capacitor(100e-12, f);
        parallel(path, Complex::real(1e9))
    },
    gain: |point, f| {
        let inner = Complex::real(75.0);
        inner / (inner + impedance_of_capacitor(100e-12, f)) * driven_pole(point, f, 1e-12)
    },
};

const AC_SHUNT: AcStandIn = AcStandIn {
    file: "bench_ac_shunt.spice",
    zin: |_, f| parallel(Complex::real(75.0), impedance_of_capacitor(5e-12, f)),
    gain: |point, f| driven_pole(point, f, 2e-12),
};

// Gain 4, then a 100 ohm and C pole behind a buffer
fn buffered_pole(f: f64, c: f64) -> Complex {
    let z = impedance_of_capacitor(c, f);
    z / (Complex::real(100.0) + z) * Complex::real(4.0)
}

const AC_POLE_40GHZ: AcStandIn = AcStandIn {
    file: "bench_ac_pole_40ghz.spice",
    zin: |_, _| Complex::real(75.0),
    gain: |_, f| buffered_pole(f, 39.788736e-15),
};

// Least gain, worst S11 and the index of each on the bench's band grid
fn band_extremes(stand_in: &AcStandIn, point: &Point) -> (f64, usize, f64, usize) {
    let (low, high) = (param(point, "f_low"), param(point, "f_high"));
    let mut least = (f64::INFINITY, 0);
    let mut worst = (f64::NEG_INFINITY, 0);
    for k in 0..=700 {
        let f = low + (high - low) * k as f64 / 700.0;
        let gain = stand_in.gain_from_emf(point, f).db();
        let s11 = stand_in.s11(point, f).db();
        if gain < least.0 {
            least = (gain, k);
        }
        if s11 > worst.0 {
            worst = (s11, k);
        }
    }
    (least.0, least.1, worst.0, worst.1)
}

// First frequency above the band centre where the gain is 3 dB below it, by bisection
fn bandwidth_mhz(stand_in: &AcStandIn, point: &Point) -> f64 {
    let centre = (param(point, "f_low") + param(point, "f_high")) / 2.0;
    let target = stand_in.gain_from_emf(point, centre).db() - 3.0;
    let (mut low, mut high) = (centre, 50e9);
    assert!(
        stand_in.gain_from_emf(point, high).db() < target,
        "{} falls less than 3 dB",
        stand_in.file
    );
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if stand_in.gain_from_emf(point, middle).db() > target {
            low = middle;
        } else {
            high = middle;
        }
    }
    low / 1e6
}

fn check_ac(stand_in: &AcStandIn, least_at: usize, worst_at: usize) -> BTreeMap<String, f64> {
    let point = typical();
    let label = format!("ac on {}", stand_in.file);
    let (least, least_index, worst, worst_index) = band_extremes(stand_in, &point);
    assert_eq!(
        least_index, least_at,
        "{label}: the stand-in's least gain is not where the test wants it"
    );
    assert_eq!(
        worst_index, worst_at,
        "{label}: the stand-in's worst S11 is not where the test wants it"
    );

    let run = run_bench("ac", &plain_dut(), stand_in.file, 27);
    let found = expect_figures(&run, &["bw_mhz", "gain_min_db", "s11_max_db"], &label);
    close(
        &format!("{label}: gain_min_db"),
        found["gain_min_db"],
        least,
        0.002,
    );
    close(
        &format!("{label}: s11_max_db"),
        found["s11_max_db"],
        worst,
        0.002,
    );
    let bw = bandwidth_mhz(stand_in, &point);
    close(&format!("{label}: bw_mhz"), found["bw_mhz"], bw, bw * 1e-3);
    found
}

#[test]
fn ac_gives_s11_of_75_ohm_and_the_pole() {
    let found = check_ac(&AC_POLE, 700, 0);
    close(
        "ac on 75 ohm: s11_max_db",
        found["s11_max_db"],
        20.0 * 0.2f64.log10(),
        0.005,
    );
}

#[test]
fn ac_picks_least_gain_and_worst_s11_at_the_low_edge() {
    check_ac(&AC_SERIES, 0, 0);
}

#[test]
fn ac_picks_worst_s11_at_the_high_edge() {
    check_ac(&AC_SHUNT, 700, 700);
}

#[test]
fn ac_finds_a_fall_just_inside_the_sweep() {
    check_ac(&AC_POLE_40GHZ, 0, 0);
}

#[test]
fn ac_without_a_fall_in_the_sweep_fails() {
    let run = run_bench("ac", &plain_dut(), "bench_ac_pole_60ghz.spice", 27);
    expect_failure(&run, "bw_mhz", "ac on a 60 GHz pole");
}

// Noise figure of the 25 ohm series, 100 ohm shunt pad with the source at 290 K
fn pad_noise_figure(point: &Point, temp_k: f64, source_k: f64) -> f64 {
    let rs = param(point, "rsource");
    let f = param(point, "f_nf");
    let (series, shunt) = (25.0, 100.0);
    let ahead = Complex::real(rs + series) + impedance_of_capacitor(COUPLING, f);
    let excess = temp_k * (series + ahead.norm_sqr() / shunt) / (source_k * rs);
    10.0 * ((1.0 + excess) * source_k / 290.0).log10()
}

#[test]
fn noise_figure_holds_the_source_at_290_k() {
    let point = typical();
    for temp in [27, 85] {
        let temp_k = f64::from(temp) + 273.15;
        let expected = pad_noise_figure(&point, temp_k, 290.0);
        let source_at_circuit = pad_noise_figure(&point, temp_k, temp_k);
        assert!(
            (source_at_circuit - expected).abs() > 0.05,
            "the pad cannot tell a source at {temp} C from one at 290 K"
        );
        let label = format!("noise on the pad at {temp} C");
        let run = run_bench("noise", &plain_dut(), "bench_noise_pad.spice", temp);
        let found = expect_figures(&run, &["nf_db"], &label);
        close(&label, found["nf_db"], expected, 0.002);
        close(
            &format!("{label}: source resistor"),
            diagnostic(&run, &["source", "resistor", "at"]),
            16.85,
            1e-3,
        );
    }
}

// Swing and HD2 of OUT = a1 v + a2 v^2 + a3 v^3 with v set for vout_pp from the small-signal gain
fn polynomial_hd2(point: &Point, a3: f64) -> (f64, f64) {
    let (a1, a2) = (5.0, 5.0);
    let v = param(point, "vout_pp") / (2.0 * a1);
    let swing = 2.0 * (a1 * v + a3 * v.powi(3));
    let hd2 = a2 * v * v / 2.0 / (a1 * v + 0.75 * a3 * v.powi(3));
    (swing, 20.0 * hd2.log10())
}

fn check_hd2(stand_in: &str, a3: f64, tolerance_db: f64) {
    let point = typical();
    let label = format!("hd2 on {stand_in}");
    let (swing, hd2) = polynomial_hd2(&point, a3);
    let run = run_bench("hd2", &plain_dut(), stand_in, 27);
    let found = expect_figures(&run, &["hd2_dbc"], &label);
    close(
        &format!("{label}: swing"),
        diagnostic(&run, &["swing"]),
        swing,
        swing * 5e-4,
    );
    close(
        &format!("{label}: hd2_dbc"),
        found["hd2_dbc"],
        hd2,
        tolerance_db,
    );
}

#[test]
fn hd2_of_a_square_term() {
    check_hd2("bench_hd2_square.spice", 0.0, 0.01);
    let (_, hd2) = polynomial_hd2(&typical(), 0.0);
    close("hd2 of the square term in closed form", hd2, -40.0, 1e-9);
}

#[test]
fn hd2_with_the_swing_1_5_percent_high_holds() {
    // The cubic term turns what is left of the coupling capacitor's start offset into 0.013 dB of HD2
    check_hd2("bench_hd2_cubic_inside.spice", 187.5, 0.02);
}

#[test]
fn hd2_with_the_swing_2_5_percent_off_fails() {
    let point = typical();
    for (stand_in, a3) in [
        ("bench_hd2_cubic_over.spice", 312.5),
        ("bench_hd2_cubic_under.spice", -312.5),
    ] {
        let label = format!("hd2 on {stand_in}");
        let (swing, _) = polynomial_hd2(&point, a3);
        let run = run_bench("hd2", &plain_dut(), stand_in, 27);
        expect_failure(&run, "hd2_dbc", &label);
        close(
            &format!("{label}: swing"),
            diagnostic(&run, &["swing"]),
            swing,
            swing * 5e-4,
        );
    }
}

#[test]
fn psrr_of_a_divider() {
    let point = typical();
    let f = param(&point, "f_psrr");
    let zin = Complex::real(50.0);
    let series = Complex::real(param(&point, "rsource")) + impedance_of_capacitor(COUPLING, f);
    let expected = (zin / (series + zin)).db() + 20.0 * (100e3f64 / 1e3).log10();
    let run = run_bench("psrr", &plain_dut(), "bench_psrr_divider.spice", 27);
    let found = expect_figures(&run, &["psrr_db"], "psrr on the divider");
    close("psrr on the divider", found["psrr_db"], expected, 0.002);
}

#[test]
fn op_gives_supply_current_and_largest_vce_in_either_order() {
    let point = typical();
    let vdd = point.corner.vdd;
    let low = probe("Q1", "xdut.xmain.c1", "0");
    let high = probe("Q2", "vdd", "xdut.a");
    let (low_vce, high_vce) = (vdd * 300.0 / 1100.0, vdd * 500.0 / 1100.0);
    for (order, npn) in [
        ("low first", vec![low.clone(), high.clone()]),
        ("high first", vec![high.clone(), low.clone()]),
    ] {
        let label = format!("op on the string, {order}");
        let dut = dut(&["VDD", "IN", "OUT", "VSS"], npn);
        let run = run_bench("op", &dut, "bench_op_string.spice", 27);
        let found = expect_figures(&run, &["idd_ma", "vce_max_v"], &label);
        close(
            &format!("{label}: idd_ma"),
            found["idd_ma"],
            vdd / 1100.0 * 1e3,
            1e-6,
        );
        close(
            &format!("{label}: vce_max_v"),
            found["vce_max_v"],
            high_vce,
            1e-6,
        );
        close(
            &format!("{label}: vce Q1"),
            diagnostic(&run, &["vce", "Q1"]),
            low_vce,
            1e-5,
        );
        close(
            &format!("{label}: vce Q2"),
            diagnostic(&run, &["vce", "Q2"]),
            high_vce,
            1e-5,
        );
    }
}

#[test]
fn op_with_a_probe_on_a_missing_node_fails() {
    for (order, npn) in [
        (
            "missing last",
            vec![
                probe("Q1", "xdut.xmain.c1", "0"),
                probe("Q2", "xdut.nonesuch", "0"),
            ],
        ),
        (
            "missing first",
            vec![
                probe("Q2", "xdut.nonesuch", "0"),
                probe("Q1", "xdut.xmain.c1", "0"),
            ],
        ),
    ] {
        let dut = dut(&["VDD", "IN", "OUT", "VSS"], npn);
        let run = run_bench("op", &dut, "bench_op_string.spice", 27);
        expect_failure(&run, "vce_max_v", &format!("op with a node {order}"));
    }
}

fn error_of(bench: &str, dut: &Dut, source: &str) -> String {
    let message = deck(bench, dut, source).unwrap_err().to_string();
    eprintln!("{bench}: {message}");
    message
}

#[test]
fn a_dut_missing_a_port_fails() {
    for missing in ["IN", "OUT", "VDD", "VSS"] {
        let ports: Vec<&str> = ["IN", "OUT", "VDD", "VSS"]
            .into_iter()
            .filter(|p| *p != missing)
            .collect();
        let message = error_of("ac", &dut(&ports, Vec::new()), SOURCE);
        assert!(message.contains(&format!("no port {missing}")), "{message}");
    }
}

#[test]
fn a_dut_with_an_unknown_or_repeated_port_fails() {
    let message = error_of(
        "ac",
        &dut(&["IN", "OUT", "VDD", "VSS", "VB1"], Vec::new()),
        SOURCE,
    );
    assert!(message.contains("'VB1'"), "{message}");
    let message = error_of(
        "ac",
        &dut(&["IN", "OUT", "VDD", "VDD", "VSS"], Vec::new()),
        SOURCE,
    );
    assert!(message.contains("VDD twice"), "{message}");
}

#[test]
fn an_unknown_bench_fails() {
    let message = error_of("stability", &plain_dut(), SOURCE);
    assert!(
        message.contains("'stability'") && message.contains("op, ac, noise, hd2, psrr"),
        "{message}"
    );
}

#[test]
fn an_op_bench_without_a_probe_fails() {
    let message = error_of("op", &plain_dut(), SOURCE);
    assert!(message.contains("no npn13G2 probe"), "{message}");
    assert!(deck("ac", &plain_dut(), SOURCE).is_ok());
}

#[test]
fn garbled_names_fail() {
    let spaced = dut(
        &["IN", "OUT", "VDD", "VSS"],
        vec![probe("Q1", "xdut.x main.c1", "0")],
    );
    assert!(error_of("op", &spaced, SOURCE).contains("'xdut.x main.c1'"));
    let twice = dut(
        &["IN", "OUT", "VDD", "VSS"],
        vec![probe("Q1", "a", "0"), probe("Q1", "b", "0")],
    );
    assert!(error_of("op", &twice, SOURCE).contains("Q1 twice"));
    let mut nameless = plain_dut();
    nameless.subckt = String::new();
    assert!(error_of("ac", &nameless, SOURCE).contains("subcircuit name"));
    assert!(error_of("ac", &plain_dut(), "designs/hfus_lna.toml\n.end").contains("one line"));
}

#[test]
fn write_all_writes_five_decks_or_none() {
    let folder = tempfile::tempdir().unwrap();
    let good = dut(
        &["IN", "OUT", "VDD", "VSS"],
        vec![probe("Q1", "xdut.xmain.c1", "0")],
    );
    let paths = write_all(
        &folder.path().join("benches"),
        &good,
        "designs/hfus_lna.toml",
    )
    .unwrap();
    let names: Vec<String> = paths
        .iter()
        .map(|path| path.file_name().unwrap().to_string_lossy().to_string())
        .collect();
    assert_eq!(names, NAMES.map(|name| format!("{name}.sp")));
    for path in &paths {
        let text = std::fs::read_to_string(path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        eprintln!("write_all: {} begins '{}'", path.display(), lines[0]);
        assert!(
            lines[0].starts_with("hfus_lna "),
            "{}: title '{}'",
            path.display(),
            lines[0]
        );
        assert_eq!(
            lines[1],
            "* Generated by limen-sizer write from designs/hfus_lna.toml; do not edit."
        );
        assert!(text.contains("\nxdut in out vdd 0 hfus_lna\n"));
        assert!(!text.contains(".include") && !text.contains(".lib") && !text.contains(".subckt"));
    }

    let empty = tempfile::tempdir().unwrap();
    let without_probe = plain_dut();
    assert!(write_all(empty.path(), &without_probe, "designs/hfus_lna.toml").is_err());
    let left = std::fs::read_dir(empty.path()).unwrap().count();
    eprintln!("write_all: {left} files after a refused Dut");
    assert_eq!(left, 0);
}
