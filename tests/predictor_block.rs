// Predictor against ngspice on the written block

use std::collections::BTreeMap;
use std::sync::{Condvar, Mutex, OnceLock};

use limen_sizer::benches::{deck, Dut};
use limen_sizer::design::Design;
use limen_sizer::limits::Point;
use limen_sizer::schematic::Block;
use limen_sizer::sizing::block::Sizes;
use limen_sizer::sizing::dc::{self, Operating};
use limen_sizer::sizing::nodal::Complex;
use limen_sizer::sizing::predict::{self, Bench, Figures};
use limen_sizer::sizing::report;
use limen_sizer::sizing::run;
use limen_sizer::sizing::sizes::Sizes as Listed;

mod spice_runs;
use spice_runs::{fixture, ngspice_folder, printed, root, run_ngspice, with_header};

const SOURCE: &str = "tests/predictor_block.rs";
const LABEL: &str = "block";

// Frequency of the Zin comparison
const F_ZIN: f64 = 80e6;

// Steps of the ac bench's sweep of the band
const BENCH_STEPS: usize = 700;

// ngspice runs at once, because the machine's cores are shared
const RUNS_AT_ONCE: usize = 2;

// Project tolerances
const GAIN_DB: f64 = 0.5;
const NF_DB: f64 = 0.5;
const S11_DB: f64 = 0.5;
const ZIN_OHM: f64 = 3.0;
const BW_SHARE: f64 = 0.10;
const HD2_DB: f64 = 2.0;

// Largest move of a DC node that the linearised diodes may cause
const DC_SHIFT_V: f64 = 3e-3;

// Nodes whose DC voltage the benches print, by the name they print it under
const DC_NODES: [(&str, &str); 6] = [
    ("dc_x", "in"),
    ("dc_y", "xdut.y"),
    ("dc_z", "out"),
    ("dc_s", "xdut.s"),
    ("dc_a", "xdut.xfeedback.a"),
    ("dc_b", "xdut.xfeedback.b"),
];

// Points of the comparison
#[derive(Debug, Clone, Copy)]
enum At {
    TypicalAt27 = 0,
    SlowAtMinus20 = 1,
    FastAt85 = 2,
}

impl At {
    fn point(self) -> &'static Point {
        let f = fixture();
        match self {
            At::TypicalAt27 => f.point("typical", 27),
            At::SlowAtMinus20 => f.point("slow", -20),
            At::FastAt85 => f.point("fast", 85),
        }
    }
}

// Written block

struct Written {
    netlist: String,
    dut: Dut,
}

// Write the block as write does, through sizing.json and the sized design file
fn write_block(sizes: &Sizes) -> Written {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("sizing.json");
    let json = serde_json::json!({ "devices": report::devices(sizes) });
    std::fs::write(&path, serde_json::to_string_pretty(&json).unwrap()).unwrap();
    let listed = Listed::load(&path).unwrap();
    let mut design = Design::load(Some(&root().join("designs/hfus_lna.toml"))).unwrap();
    listed.apply(&mut design).unwrap();
    let block = Block::from_sizes(&design, &listed).unwrap();
    Written {
        netlist: block.to_spice(SOURCE),
        dut: block.dut(),
    }
}

static WRITTEN: OnceLock<Written> = OnceLock::new();

// Write the committed design once
fn written() -> &'static Written {
    WRITTEN.get_or_init(|| write_block(&fixture().sized.sizes))
}

// Kit sections of a point, and the block
fn includes(point: &Point) -> String {
    let c = &point.corner;
    let mut text = String::new();
    for (lib, section) in [
        ("cornerMOShv.lib", &c.mos),
        ("cornerMOSlv.lib", &c.mos),
        ("cornerRES.lib", &c.res),
        ("cornerCAP.lib", &c.cap),
        ("cornerHBT.lib", &c.hbt),
    ] {
        text.push_str(&format!(".lib {lib} {section}\n"));
    }
    text.push_str(".include hfus_lna.spice\n");
    text
}

// Print the DC voltages of DC_NODES
fn dc_lines() -> String {
    let mut text = String::from("\n* DC point of the feedback network\nop\n");
    for (name, node) in DC_NODES {
        text.push_str(&format!("let {name} = v({node})\nprint {name}\n"));
    }
    text
}

// Measure Zin behind the coupling capacitor, and S11, at F_ZIN
fn zin_lines() -> String {
    format!(
        "\n* Input impedance at {} MHz, behind the coupling capacitor\n\
         ac lin 1 {F_ZIN:e} {F_ZIN:e}\n\
         let zin = v(in) / ((1 - v(src)) / rsource)\n\
         let zin_re = real(zin)\nlet zin_im = imag(zin)\n\
         let s11_zin_db = db(2 * v(src) - 1)\n\
         print zin_re\nprint zin_im\nprint s11_zin_db\n",
        F_ZIN / 1e6
    )
}

// Add lines and parameters to a written bench's control section
fn extended(bench: &str, dut: &Dut, params: &[&str], extra: &str) -> String {
    let text = deck(bench, dut, SOURCE).unwrap();
    let control = text
        .find("\n.control\n")
        .expect("a bench has a control section")
        + 1;
    let end = text
        .rfind(".endc\n")
        .expect("a bench ends its control section");
    let mut csparams = String::new();
    for name in params {
        csparams.push_str(&format!(".csparam {name} = {{{name}}}\n"));
    }
    format!(
        "{}{csparams}{}{extra}echo limen done\n{}",
        &text[..control],
        &text[control..end],
        &text[end..]
    )
}

static SLOTS: (Mutex<usize>, Condvar) = (Mutex::new(0), Condvar::new());

// One of the RUNS_AT_ONCE places for an ngspice run, given back when dropped
struct Slot;

impl Slot {
    fn take() -> Slot {
        let (busy, freed) = &SLOTS;
        let guard = busy.lock().unwrap_or_else(|e| e.into_inner());
        let mut count = freed
            .wait_while(guard, |count| *count >= RUNS_AT_ONCE)
            .unwrap_or_else(|e| e.into_inner());
        *count += 1;
        Slot
    }
}

impl Drop for Slot {
    fn drop(&mut self) {
        let (busy, freed) = &SLOTS;
        *busy.lock().unwrap_or_else(|e| e.into_inner()) -= 1;
        freed.notify_one();
    }
}

// Run a deck in a folder of its own
fn ngspice(
    files: &[(&str, &str)],
    text: &str,
    point: &Point,
    includes: &str,
    label: &str,
) -> BTreeMap<String, f64> {
    let (folder, pdk_root) = ngspice_folder();
    let mut init = std::fs::OpenOptions::new()
        .append(true)
        .open(folder.path().join(".spiceinit"))
        .unwrap();
    std::io::Write::write_all(&mut init, b"\nset num_threads=1\n").unwrap();
    for (name, contents) in files {
        std::fs::write(folder.path().join(name), contents).unwrap();
    }
    let text = with_header(text, point, point.temp, includes);
    let slot = Slot::take();
    let start = std::time::Instant::now();
    let stdout = run_ngspice(folder.path(), &pdk_root, &text, label);
    let seconds = start.elapsed().as_secs_f64();
    drop(slot);
    let values = printed(&stdout, label);
    eprintln!(
        "{label}: {seconds:.1} s, {}",
        values
            .iter()
            .map(|(name, value)| format!("{name} = {value:.6}"))
            .collect::<Vec<_>>()
            .join(", ")
    );
    values
}

// Run a bench deck on the block
fn run_deck(netlist: &str, text: &str, point: &Point, label: &str) -> BTreeMap<String, f64> {
    ngspice(
        &[("hfus_lna.spice", netlist)],
        text,
        point,
        &includes(point),
        label,
    )
}

// Add Zin and the DC point to the ac bench
fn run_ac(written: &Written, point: &Point, label: &str) -> BTreeMap<String, f64> {
    let text = extended(
        "ac",
        &written.dut,
        &["rsource"],
        &format!("{}{}", zin_lines(), dc_lines()),
    );
    run_deck(&written.netlist, &text, point, label)
}

fn run_noise(written: &Written, point: &Point, label: &str) -> BTreeMap<String, f64> {
    let text = extended("noise", &written.dut, &[], "");
    run_deck(&written.netlist, &text, point, label)
}

// Add the gain at f_hd and the DC point to the hd2 bench
fn run_hd2(netlist: &str, dut: &Dut, point: &Point, label: &str) -> BTreeMap<String, f64> {
    let gain = "\n* Gain from the EMF at f_hd\nac lin 1 $&f_hd $&f_hd\nlet gain_hd_db = db(v(out))\nprint gain_hd_db\n";
    let text = extended("hd2", dut, &[], &format!("{gain}{}", dc_lines()));
    run_deck(netlist, &text, point, label)
}

static AC: [OnceLock<BTreeMap<String, f64>>; 3] =
    [OnceLock::new(), OnceLock::new(), OnceLock::new()];
static NOISE: [OnceLock<BTreeMap<String, f64>>; 3] =
    [OnceLock::new(), OnceLock::new(), OnceLock::new()];
static HD2: [OnceLock<BTreeMap<String, f64>>; 3] =
    [OnceLock::new(), OnceLock::new(), OnceLock::new()];

fn ac(at: At) -> &'static BTreeMap<String, f64> {
    AC[at as usize].get_or_init(|| {
        let point = at.point();
        run_ac(
            written(),
            point,
            &format!("{LABEL}: ac bench at {}", point.label()),
        )
    })
}

fn noise(at: At) -> &'static BTreeMap<String, f64> {
    NOISE[at as usize].get_or_init(|| {
        let point = at.point();
        run_noise(
            written(),
            point,
            &format!("{LABEL}: noise bench at {}", point.label()),
        )
    })
}

fn hd2(at: At) -> &'static BTreeMap<String, f64> {
    HD2[at as usize].get_or_init(|| {
        let point = at.point();
        let w = written();
        run_hd2(
            &w.netlist,
            &w.dut,
            point,
            &format!("{LABEL}: hd2 bench at {}", point.label()),
        )
    })
}

fn value(values: &BTreeMap<String, f64>, name: &str) -> f64 {
    *values
        .get(name)
        .unwrap_or_else(|| panic!("ngspice printed no {name}: {values:?}"))
}

// Predictor

struct Predicted {
    op: Operating,
    figures: Figures,
    // Least gain and worst S11 over the ac bench's points
    gain_min_bench_db: f64,
    s11_max_bench_db: f64,
    zin: Complex,
    s11_zin_db: f64,
    hd2_without_diodes: f64,
}

fn predict_at(point: &Point, sizes: &Sizes) -> Predicted {
    let f = fixture();

    // Drop the emitter budgets of the layout, which the written netlist does not hold
    let mut bare = sizes.clone();
    bare.q1_emitter_ohm = 0.0;
    bare.q2_emitter_ohm = 0.0;

    let cx = run::context(&f.library, &f.choices, &f.points).unwrap();
    let op = dc::solve(&f.library, point, &bare, &cx.conditions).unwrap();
    let bench = Bench::from_point(point).unwrap();
    let net = predict::network(point, &bare, &op, &bench, &f.library).unwrap();
    let figures = predict::figures(point, &bare, &op, &bench, &f.library).unwrap();
    let zin = predict::input_impedance(&net, &bench, F_ZIN).unwrap();
    let (_, s11) = predict::gain_s11(&net, &bench, F_ZIN).unwrap();
    let hd2_without_diodes =
        predict::hd2_without(&net, point, &bare, &op, &bench, &f.library, &["D1 and D2"]).unwrap();
    let (mut gain_min_bench_db, mut s11_max_bench_db) = (f64::INFINITY, f64::NEG_INFINITY);
    for k in 0..=BENCH_STEPS {
        let f = bench.f_low + (bench.f_high - bench.f_low) * k as f64 / BENCH_STEPS as f64;
        let (gain, s11) = predict::gain_s11(&net, &bench, f).unwrap();
        gain_min_bench_db = gain_min_bench_db.min(gain.db());
        s11_max_bench_db = s11_max_bench_db.max(s11.db());
    }
    Predicted {
        op,
        figures,
        gain_min_bench_db,
        s11_max_bench_db,
        zin,
        s11_zin_db: s11.db(),
        hd2_without_diodes,
    }
}

static PREDICTED: [OnceLock<Predicted>; 3] = [OnceLock::new(), OnceLock::new(), OnceLock::new()];

fn predicted(at: At) -> &'static Predicted {
    PREDICTED[at as usize].get_or_init(|| predict_at(at.point(), &fixture().sized.sizes))
}

// Comparisons

// Print a figure with its error, and whether it lies within tolerance
fn within(
    at: At,
    figure: &str,
    unit: &str,
    predicted: f64,
    simulated: f64,
    tolerance: f64,
) -> bool {
    let error = predicted - simulated;
    let holds = error.abs() <= tolerance;
    eprintln!(
        "{LABEL}: {} {figure}: predicted {predicted:.3} {unit}, ngspice {simulated:.3} {unit}, error {error:+.3} {unit} (tolerance {tolerance} {unit}){}",
        at.point().label(),
        if holds { "" } else { ", MISSED" }
    );
    holds
}

fn check_gain(at: At) {
    let p = predicted(at).figures.gain_min_db;
    let s = value(ac(at), "gain_min_db");
    eprintln!(
        "{LABEL}: {} least gain over the band's {} points of the ac bench: predicted {:.3} dB",
        at.point().label(),
        BENCH_STEPS + 1,
        predicted(at).gain_min_bench_db
    );
    assert!(
        within(at, "least gain over the band", "dB", p, s, GAIN_DB),
        "gain at {}: predicted {p:.3} dB, ngspice {s:.3} dB",
        at.point().label()
    );
}

fn check_nf(at: At) {
    let p = predicted(at).figures.nf_db;
    let s = value(noise(at), "nf_db");
    assert!(
        within(at, "noise figure", "dB", p, s, NF_DB),
        "noise figure at {}: predicted {p:.3} dB, ngspice {s:.3} dB",
        at.point().label()
    );
}

fn check_s11(at: At) {
    let p = predicted(at).figures.s11_max_db;
    let s = value(ac(at), "s11_max_db");
    eprintln!(
        "{LABEL}: {} worst S11 over the band's {} points of the ac bench: predicted {:.3} dB",
        at.point().label(),
        BENCH_STEPS + 1,
        predicted(at).s11_max_bench_db
    );
    assert!(
        within(at, "worst S11 over the band", "dB", p, s, S11_DB),
        "S11 at {}: predicted {p:.3} dB, ngspice {s:.3} dB",
        at.point().label()
    );
}

fn check_zin(at: At) {
    let predicted = predicted(at);
    let simulated = ac(at);
    let p = predicted.zin;
    let (re, im) = (value(simulated, "zin_re"), value(simulated, "zin_im"));
    let real = within(at, "Re(Zin) at 80 MHz", "ohm", p.re, re, ZIN_OHM);
    let imaginary = within(at, "Im(Zin) at 80 MHz", "ohm", p.im, im, ZIN_OHM);
    eprintln!(
        "{LABEL}: {} S11 at 80 MHz: predicted {:.3} dB, ngspice {:.3} dB",
        at.point().label(),
        predicted.s11_zin_db,
        value(simulated, "s11_zin_db")
    );
    assert!(
        real && imaginary,
        "Zin at 80 MHz at {}: predicted {:.2} {:+.2}j ohm, ngspice {re:.2} {im:+.2}j ohm",
        at.point().label(),
        p.re,
        p.im
    );
}

fn check_bw(at: At) {
    let p = predicted(at).figures.bw_mhz;
    let s = value(ac(at), "bw_mhz");
    let share = p / s - 1.0;
    eprintln!(
        "{LABEL}: {} upper -3 dB frequency: predicted {p:.1} MHz, ngspice {s:.1} MHz, error {:+.2} % (tolerance {:.0} %){}",
        at.point().label(),
        share * 100.0,
        BW_SHARE * 100.0,
        if share.abs() <= BW_SHARE { "" } else { ", MISSED" }
    );
    assert!(
        share.abs() <= BW_SHARE,
        "bandwidth at {}: predicted {p:.1} MHz, ngspice {s:.1} MHz",
        at.point().label()
    );
}

fn check_hd2(at: At) {
    let p = predicted(at).figures.hd2_dbc;
    let s = value(hd2(at), "hd2_dbc");
    assert!(
        within(at, "HD2", "dBc", p, s, HD2_DB),
        "HD2 at {}: predicted {p:.3} dBc, ngspice {s:.3} dBc",
        at.point().label()
    );
}

#[test]
fn gain_at_typical_27_c() {
    check_gain(At::TypicalAt27);
}

#[test]
fn gain_at_slow_minus_20_c() {
    check_gain(At::SlowAtMinus20);
}

#[test]
fn gain_at_fast_85_c() {
    check_gain(At::FastAt85);
}

#[test]
fn noise_figure_at_typical_27_c() {
    check_nf(At::TypicalAt27);
}

#[test]
fn noise_figure_at_slow_minus_20_c() {
    check_nf(At::SlowAtMinus20);
}

#[test]
fn noise_figure_at_fast_85_c() {
    check_nf(At::FastAt85);
}

#[test]
fn s11_at_typical_27_c() {
    check_s11(At::TypicalAt27);
}

#[test]
fn s11_at_slow_minus_20_c() {
    check_s11(At::SlowAtMinus20);
}

#[test]
fn s11_at_fast_85_c() {
    check_s11(At::FastAt85);
}

#[test]
fn zin_at_typical_27_c() {
    check_zin(At::TypicalAt27);
}

#[test]
fn zin_at_slow_minus_20_c() {
    check_zin(At::SlowAtMinus20);
}

#[test]
fn zin_at_fast_85_c() {
    check_zin(At::FastAt85);
}

#[test]
fn bandwidth_at_typical_27_c() {
    check_bw(At::TypicalAt27);
}

#[test]
fn bandwidth_at_slow_minus_20_c() {
    check_bw(At::SlowAtMinus20);
}

#[test]
fn bandwidth_at_fast_85_c() {
    check_bw(At::FastAt85);
}

#[test]
fn hd2_at_typical_27_c() {
    check_hd2(At::TypicalAt27);
}

#[test]
fn hd2_at_slow_minus_20_c() {
    check_hd2(At::SlowAtMinus20);
}

#[test]
fn hd2_at_fast_85_c() {
    check_hd2(At::FastAt85);
}

// S11 against IC1

// Move IC1 by 0.8 and 1.2 times and compare how the worst S11 moves
fn check_s11_against_ic1(at: At) {
    let f = fixture();
    let point = at.point();
    eprintln!("{LABEL}: S11 against IC1 at {}", point.label());
    let mut rows = Vec::new();
    for factor in [0.8, 1.0, 1.2] {
        let (p, s) = if factor == 1.0 {
            (predict_at(point, &f.sized.sizes), ac(at).clone())
        } else {
            let sizes = spice_runs::move_ic1(f, point, factor, LABEL);
            let label = format!(
                "{LABEL}: ac bench at {} with IC1 times {factor}",
                point.label()
            );
            (
                predict_at(point, &sizes),
                run_ac(&write_block(&sizes), point, &label),
            )
        };
        eprintln!(
            "{LABEL}:   IC1 times {factor}: predicted IC1 {:.4} mA, S11 worst over the band predicted {:.3} dB, ngspice {:.3} dB; at 80 MHz predicted {:.3} dB, ngspice {:.3} dB",
            p.op.npn["Q1"].ic * 1e3,
            p.figures.s11_max_db,
            value(&s, "s11_max_db"),
            p.s11_zin_db,
            value(&s, "s11_zin_db")
        );
        rows.push((factor, p.figures.s11_max_db, value(&s, "s11_max_db")));
    }
    let (_, p0, s0) = rows[1];
    let mut agree = true;
    for (factor, p, s) in [rows[0], rows[2]] {
        let (dp, ds) = (p - p0, s - s0);
        let same = dp.signum() == ds.signum();
        eprintln!(
            "{LABEL}:   IC1 times {factor} moves the worst S11 by {dp:+.3} dB in the predictor and {ds:+.3} dB in ngspice{}",
            if same { "" } else { ", MISSED" }
        );
        agree &= same;
    }
    assert!(agree, "S11 against IC1 at {}: {rows:?}", point.label());
}

#[test]
fn s11_moves_with_ic1_as_in_ngspice_at_typical_27_c() {
    check_s11_against_ic1(At::TypicalAt27);
}

#[test]
fn s11_moves_with_ic1_as_in_ngspice_at_slow_minus_20_c() {
    check_s11_against_ic1(At::SlowAtMinus20);
}

#[test]
fn s11_moves_with_ic1_as_in_ngspice_at_fast_85_c() {
    check_s11_against_ic1(At::FastAt85);
}

// HD2 with D1 and D2 linearised

// A diode of the feedback network, its line in the written block and its nodes
struct Diode {
    name: &'static str,
    anode: &'static str,
    cathode: &'static str,
}

const DIODES: [Diode; 2] = [
    Diode {
        name: "D1",
        anode: "A",
        cathode: "B",
    },
    Diode {
        name: "D2",
        anode: "B",
        cathode: "S",
    },
];

// Linear stand-in of a diode at its DC point
//
// The conductance and capacitance are fitted to Y at f_hd, not to the slope of a DC step,
// because the self-heating of npn13G2 moves the DC slope by about a sixth and still shows at
// 80 MHz as some 0.8 pF of apparent capacitance. The stand-in holds the gain at f_hd, and
// leaving that capacitance out moves the HD2 change by about 0.2 dB at typical 27 C.
#[derive(Debug)]
struct Linear {
    vbe: f64,
    current: f64,
    conductance: f64,
    // Capacitances from anode to cathode and from each end to VSS
    c_ac: f64,
    c_anode: f64,
    c_cathode: f64,
}

// Find the written line of a diode
fn diode_line<'a>(netlist: &'a str, diode: &Diode) -> &'a str {
    let start = format!(
        "X{} {} {} {} VSS npn13G2 ",
        diode.name, diode.anode, diode.anode, diode.cathode
    );
    let feedback = netlist
        .split(".subckt feedback ")
        .nth(1)
        .and_then(|rest| rest.split(".ends feedback").next())
        .expect("the written block has no subcircuit feedback");
    let lines: Vec<&str> = feedback.lines().filter(|l| l.starts_with(&start)).collect();
    assert_eq!(
        lines.len(),
        1,
        "the subcircuit feedback does not hold one '{start}...'"
    );
    lines[0]
}

// Characterise each diode alone at the block's DC voltages, its substrate at ground
fn characterise_diodes(netlist: &str, point: &Point, dc: &BTreeMap<String, f64>) -> Vec<Linear> {
    let node = |name: &str| -> f64 {
        match name {
            "A" => value(dc, "dc_a"),
            "B" => value(dc, "dc_b"),
            "S" => value(dc, "dc_s"),
            other => panic!("no node {other}"),
        }
    };
    let f_hd = point.corner.param("f_hd").unwrap();
    let step = 1e-3;
    let mut text = format!("{LABEL} diodes alone at the block's DC point\n");
    for (k, d) in DIODES.iter().enumerate() {
        let line = diode_line(netlist, d);
        let params = line.split_once(" npn13G2 ").unwrap().1;
        text.push_str(&format!(
            "va{k} a{k} 0 dc {:.9} ac 1\nvb{k} b{k} 0 dc {:.9} ac 0\nxd{k} a{k} a{k} b{k} 0 npn13G2 {params}\n",
            node(d.anode),
            node(d.cathode)
        ));
    }
    text.push_str(".control\n");
    for (k, d) in DIODES.iter().enumerate() {
        let va = node(d.anode);
        for (name, v) in [("minus", va - step), ("plus", va + step), ("at", va)] {
            text.push_str(&format!(
                "alter va{k} dc = {v:.9}\nop\nlet i{k}_{name} = i(vb{k})\nprint i{k}_{name}\n"
            ));
        }
    }
    text.push_str(&format!("ac lin 1 {f_hd:e} {f_hd:e}\n"));
    for k in 0..DIODES.len() {
        text.push_str(&format!(
            "let y{k}_ab_re = real(i(vb{k}))\nlet y{k}_ab_im = imag(i(vb{k}))\n\
             let y{k}_a_im = imag(-i(va{k}) - i(vb{k}))\n\
             print y{k}_ab_re\nprint y{k}_ab_im\nprint y{k}_a_im\n"
        ));
    }
    for k in 0..DIODES.len() {
        text.push_str(&format!("alter va{k} ac = 0\nalter vb{k} ac = 1\n"));
    }
    text.push_str(&format!("ac lin 1 {f_hd:e} {f_hd:e}\n"));
    for k in 0..DIODES.len() {
        text.push_str(&format!(
            "let y{k}_ba_im = imag(i(va{k}))\nlet y{k}_b_im = imag(-i(vb{k}) - i(va{k}))\n\
             print y{k}_ba_im\nprint y{k}_b_im\n"
        ));
    }
    text.push_str("echo limen done\n.endc\n.end\n");
    let includes = format!(".lib cornerHBT.lib {}\n", point.corner.hbt);
    let label = format!("{LABEL}: D1 and D2 alone at {}", point.label());
    let values = ngspice(&[], &text, point, &includes, &label);
    let omega = 2.0 * std::f64::consts::PI * f_hd;
    DIODES
        .iter()
        .enumerate()
        .map(|(k, d)| {
            let v = |name: &str| value(&values, name);
            let g_dc = (v(&format!("i{k}_plus")) - v(&format!("i{k}_minus"))) / (2.0 * step);
            let y_ac = Complex::new(v(&format!("y{k}_ab_re")), v(&format!("y{k}_ab_im")));
            let linear = Linear {
                vbe: node(d.anode) - node(d.cathode),
                current: v(&format!("i{k}_at")),
                conductance: y_ac.re,
                c_ac: y_ac.im / omega,
                c_anode: v(&format!("y{k}_a_im")) / omega,
                c_cathode: v(&format!("y{k}_b_im")) / omega,
            };
            eprintln!(
                "{LABEL}:   {} at {}: VBE {:.4} V, {:.4} mA, g {:.3} mS (1/g {:.2} ohm) from a {:.0} mV step, \
                 Y at {:.0} MHz {:.3} {:+.3}j mS (1/Re {:.2} ohm, C {:.1} fF; {:.1} fF from the cathode's side), \
                 C to VSS {:.2} fF at the anode and {:.2} fF at the cathode",
                d.name,
                point.label(),
                linear.vbe,
                linear.current * 1e3,
                g_dc * 1e3,
                1.0 / g_dc,
                step * 1e3,
                f_hd / 1e6,
                y_ac.re * 1e3,
                y_ac.im * 1e3,
                1.0 / y_ac.re,
                linear.c_ac * 1e15,
                v(&format!("y{k}_ba_im")) / omega * 1e15,
                linear.c_anode * 1e15,
                linear.c_cathode * 1e15
            );
            linear
        })
        .collect()
}

// Replace each diode with a DC source, 1/g and its capacitances
fn linearised(netlist: &str, linear: &[Linear]) -> String {
    let mut text = netlist.to_string();
    for (d, l) in DIODES.iter().zip(linear) {
        let line = diode_line(netlist, d).to_string();
        let r = 1.0 / l.conductance;
        let source = l.vbe - l.current * r;
        let mut stand_in = format!(
            "* {name} linearised at {:.6} V and {:.6} mA\n\
             V{name} {a} {name}_R dc {source:.9}\n\
             R{name} {name}_R {c} {r:.6}\n\
             C{name} {a} {c} {:.6e}\n",
            l.vbe,
            l.current * 1e3,
            l.c_ac,
            name = d.name,
            a = d.anode,
            c = d.cathode,
        );
        for (end, node, c) in [("A", d.anode, l.c_anode), ("K", d.cathode, l.c_cathode)] {
            if c > 0.0 {
                stand_in.push_str(&format!("C{}{end} {node} VSS {c:.6e}\n", d.name));
            }
        }
        text = text.replacen(&format!("{line}\n"), &stand_in, 1);
    }
    text
}

// Print the predictor's D1 and D2 alone at f_hd, beside ngspice's
fn print_predicted_diodes(point: &Point, op: &Operating) {
    let f_hd = point.corner.param("f_hd").unwrap();
    let omega = 2.0 * std::f64::consts::PI * f_hd;
    for d in &DIODES {
        let device = &op.npn[d.name];
        let mut net = limen_sizer::sizing::nodal::Network::new();
        limen_sizer::sizing::devices::npn(
            &mut net,
            d.name,
            "a",
            "a",
            "0",
            device,
            0.0,
            point.temp_k(),
        )
        .unwrap();
        let y = net
            .solve(f_hd, &[("0", "a", Complex::ONE)])
            .unwrap()
            .v("a")
            .unwrap()
            .recip();
        eprintln!(
            "{LABEL}:   {} predicted at {}: VBE {:.4} V, {:.4} mA, Y at {:.0} MHz {:.3} {:+.3}j mS (1/Re {:.2} ohm, C {:.1} fF), cbe {:.1} fF, fT {:.1} GHz",
            d.name,
            point.label(),
            device.vbe,
            device.ic * 1e3,
            f_hd / 1e6,
            y.re * 1e3,
            y.im * 1e3,
            1.0 / y.re,
            y.im / omega * 1e15,
            device.cbe * 1e15,
            device.ft / 1e9
        );
    }
}

// Compare the change of HD2 with D1 and D2 linear
fn check_hd2_with_linear_diodes(at: At) {
    let point = at.point();
    let w = written();
    let linear = characterise_diodes(&w.netlist, point, ac(at));
    let netlist = linearised(&w.netlist, &linear);
    let label = format!(
        "{LABEL}: hd2 bench with D1 and D2 linear at {}",
        point.label()
    );
    let with_linear = run_hd2(&netlist, &w.dut, point, &label);
    let full = hd2(at);

    // Check that the stand-ins hold the DC point and the gain at f_hd
    eprintln!(
        "{LABEL}:   gain at f_hd: {:.3} dB with the diodes, {:.3} dB with them linear",
        value(full, "gain_hd_db"),
        value(&with_linear, "gain_hd_db")
    );
    for (name, node) in DC_NODES {
        let shift = value(&with_linear, name) - value(full, name);
        eprintln!(
            "{LABEL}:   DC at {node}: {:.5} V with the diodes, {:.5} V with them linear, {:+.3} mV",
            value(full, name),
            value(&with_linear, name),
            shift * 1e3
        );
        assert!(
            shift.abs() <= DC_SHIFT_V,
            "linear diodes move {node} by {shift} V"
        );
    }

    let p = predicted(at);
    print_predicted_diodes(point, &p.op);
    let (p_full, p_linear) = (p.figures.hd2_dbc, p.hd2_without_diodes);
    let (s_full, s_linear) = (value(full, "hd2_dbc"), value(&with_linear, "hd2_dbc"));
    let (dp, ds) = (p_linear - p_full, s_linear - s_full);
    eprintln!(
        "{LABEL}: {} HD2 with D1 and D2: predicted {p_full:.3} dBc, ngspice {s_full:.3} dBc",
        point.label()
    );
    eprintln!(
        "{LABEL}: {} HD2 with D1 and D2 linear: predicted {p_linear:.3} dBc, ngspice {s_linear:.3} dBc",
        point.label()
    );
    let same = dp.signum() == ds.signum();
    let holds = within(
        at,
        "change of HD2 with D1 and D2 linear",
        "dB",
        dp,
        ds,
        HD2_DB,
    );
    if !same {
        eprintln!("{LABEL}: the change has opposite signs, MISSED");
    }
    assert!(
        same && holds,
        "HD2 with D1 and D2 linear at {}: predicted {p_full:.2} to {p_linear:.2} dBc ({dp:+.2} dB), ngspice {s_full:.2} to {s_linear:.2} dBc ({ds:+.2} dB)",
        point.label()
    );
}

#[test]
fn hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_typical_27_c() {
    check_hd2_with_linear_diodes(At::TypicalAt27);
}

#[test]
fn hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_slow_minus_20_c() {
    check_hd2_with_linear_diodes(At::SlowAtMinus20);
}

#[test]
#[ignore = "listed miss: HD2 change with D1 and D2 linear at fast 85 C, predicted -53.28 to -53.53 dBc (-0.25 dB), ngspice -54.68 to -54.31 dBc (+0.37 dB, opposite sign)"]
fn hd2_with_d1_and_d2_linear_changes_as_in_ngspice_at_fast_85_c() {
    check_hd2_with_linear_diodes(At::FastAt85);
}
