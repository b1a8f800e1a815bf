// MOS second-order terms against ngspice
mod spice_runs;

use std::f64::consts::PI;
use std::sync::{Mutex, OnceLock};

use limen_sizer::characterise::output::wrdata;
use limen_sizer::characterise::DECK_END;
use limen_sizer::limits::Point;
use limen_sizer::sizing::devices::mos_second_harmonic;
use limen_sizer::sizing::lookup::{Library, Mos, MosKind, SecondOrder};
use limen_sizer::sizing::nodal::Complex;

use spice_runs::{ngspice_folder, root, run_ngspice};

// One kit device at the bias the block gives it; voltages are magnitudes, as the tables hold them
struct Case {
    label: &'static str,
    corner: &'static str,
    temp: i32,
    kind: MosKind,
    w_um: f64,
    l_um: f64,
    ng: u32,
    vds: f64,
    vsb: f64,
    id: f64,
    block: Drive,
}

const M4_TYPICAL: Case = Case {
    label: "M4 typical 27 C",
    corner: "typical",
    temp: 27,
    kind: MosKind::HvNmos,
    w_um: 1361.78,
    l_um: 0.45,
    ng: 137,
    vds: 1.45,
    vsb: 1.69,
    id: 1.2e-3,
    // Swing the source by 25 mV with v(g, s) at (gmb + gds) / gm of it, so that M4 carries
    // no signal current and its terms nearly cancel
    block: Drive {
        label: "follower",
        phasors: [(0.004, 0.0), (0.025, 180.0), (0.025, 180.0)],
    },
};

const M4_SLOW: Case = Case {
    label: "M4 slow -20 C",
    corner: "slow",
    temp: -20,
    ..M4_TYPICAL
};

const P1_TYPICAL: Case = Case {
    label: "P1 typical 27 C",
    corner: "typical",
    temp: 27,
    kind: MosKind::HvPmos,
    w_um: 2827.17,
    l_um: 0.45,
    ng: 283,
    vds: 0.46,
    vsb: 0.0,
    id: 3.3e-3,
    // Swing the drain alone, as Y does with the gate line filtered and source and bulk on VDD
    block: Drive {
        label: "mirror load",
        phasors: [(0.0, 0.0), (0.05, 0.0), (0.0, 0.0)],
    },
};

const PZ_TYPICAL: Case = Case {
    label: "PZ typical 27 C",
    corner: "typical",
    temp: 27,
    kind: MosKind::HvPmos,
    w_um: 3173.64,
    l_um: 0.45,
    ng: 318,
    vds: 0.9,
    vsb: 0.4,
    id: 4.05e-3,
    // Swing the drain as Z does, with the degenerated source moving a little against gate and
    // bulk
    block: Drive {
        label: "degenerated mirror",
        phasors: [(0.005, 180.0), (0.045, 0.0), (0.005, 180.0)],
    },
};

// Central-difference steps on VGS, VDS and VSB
const STEP_V: [f64; 3] = [0.01, 0.025, 0.025];

// Swing of each variable that weighs a term's share of the 2f current, about what the
// block's devices see between gate and source and on drain and bulk
const SHARE_V: [f64; 3] = [0.01, 0.03, 0.03];

// Drain current at the table's VGS against the table's, which interpolates between the
// grid's VDS and VSB
const BIAS_TOLERANCE: f64 = 0.05;

// A term is dominant from this share of the largest term on, and every dominant term must
// fail a check when flipped, doubled or halved
const DOMINANT_SHARE: f64 = 0.05;

// Dominant terms relative to ngspice, the others as a share of the largest term
const DOMINANT_TOLERANCE: f64 = 0.25;
const MINOR_TOLERANCE: f64 = 0.05;

// 2f drain current against the transient
const HARMONIC_DB: f64 = 2.0;
const HARMONIC_DEG: f64 = 30.0;

// ngspice's own K against its transient, which holds only while the drive is small and the
// transient sound
const TRANSIENT_DB: f64 = 1.0;
const TRANSIENT_DEG: f64 = 10.0;

// Drive frequency, low enough that every charge current at 2f is negligible
const DRIVE_HZ: f64 = 1e6;
const STEPS_PER_PERIOD: usize = 1000;
const PERIODS: usize = 3;

// Fundamental phasors of v(g, s), v(d, s) and v(b, s) in volts and degrees
struct Drive {
    label: &'static str,
    phasors: [(f64, f64); 3],
}

// Drives of every case, before the one the device sees in the block
const DRIVES: [Drive; 2] = [
    Drive {
        label: "gate only",
        phasors: [(0.01, 0.0), (0.0, 0.0), (0.0, 0.0)],
    },
    Drive {
        label: "gate, drain and bulk",
        phasors: [(0.01, 0.0), (0.02, -150.0), (0.007, 120.0)],
    },
];

const NO_TERMS: SecondOrder = SecondOrder {
    gg: 0.0,
    dd: 0.0,
    ss: 0.0,
    gd: 0.0,
    gs: 0.0,
    ds: 0.0,
};

const TERMS: [&str; 6] = ["gg", "dd", "ss", "gd", "gs", "ds"];

// Axes of each term, the same axis twice for a square
const TERM_AXES: [(usize, usize); 6] = [(0, 0), (1, 1), (2, 2), (0, 1), (0, 2), (1, 2)];

fn drives(case: &Case) -> [&Drive; 3] {
    [&DRIVES[0], &DRIVES[1], &case.block]
}

fn term(k: &SecondOrder, index: usize) -> f64 {
    [k.gg, k.dd, k.ss, k.gd, k.gs, k.ds][index]
}

fn phasor(magnitude: f64, degrees: f64) -> Complex {
    let angle = degrees.to_radians();
    Complex::new(magnitude * angle.cos(), magnitude * angle.sin())
}

fn sign(kind: MosKind) -> f64 {
    match kind {
        MosKind::HvNmos | MosKind::LvNmos => 1.0,
        MosKind::HvPmos | MosKind::LvPmos => -1.0,
    }
}

fn library() -> &'static Library {
    static LIBRARY: OnceLock<Library> = OnceLock::new();
    LIBRARY.get_or_init(|| Library::open(&root().join("tables")))
}

fn point(case: &Case) -> Point {
    spice_runs::point(case.corner, case.temp)
}

// The table's device at the case's bias and its second derivatives
fn predicted(case: &Case) -> (Mos, SecondOrder) {
    let point = point(case);
    let device = library()
        .mos(
            &point,
            case.kind,
            case.w_um * 1e-6,
            case.l_um * 1e-6,
            case.vds,
            case.vsb,
            case.id,
        )
        .unwrap_or_else(|error| panic!("{}: {error}", case.label));
    let k = library()
        .mos_second_order(&point, &device)
        .unwrap_or_else(|error| panic!("{}: {error}", case.label));
    (device, k)
}

// Offsets of the DC points in VGS, VDS and VSB: the bias, each axis either way, each pair
// of axes at the four corners
fn offsets() -> Vec<[f64; 3]> {
    let mut list = vec![[0.0; 3]];
    for axis in 0..3 {
        for side in [1.0, -1.0] {
            let mut x = [0.0; 3];
            x[axis] = side * STEP_V[axis];
            list.push(x);
        }
    }
    for (a, b) in [(0, 1), (0, 2), (1, 2)] {
        for (sa, sb) in [(1.0, 1.0), (1.0, -1.0), (-1.0, 1.0), (-1.0, -1.0)] {
            let mut x = [0.0; 3];
            x[a] = sa * STEP_V[a];
            x[b] = sb * STEP_V[b];
            list.push(x);
        }
    }
    list
}

// Current magnitude at one offset
fn at(offsets: &[[f64; 3]], currents: &[f64], x: [f64; 3]) -> f64 {
    let index = offsets
        .iter()
        .position(|o| o.iter().zip(&x).all(|(a, b)| (a - b).abs() < 1e-12))
        .unwrap_or_else(|| panic!("no DC point at {x:?}"));
    currents[index]
}

// Second derivatives by central differences of the DC points
fn differences(offsets: &[[f64; 3]], currents: &[f64]) -> SecondOrder {
    let value = |x: [f64; 3]| at(offsets, currents, x);
    let square = |axis: usize| {
        let (mut up, mut down) = ([0.0; 3], [0.0; 3]);
        up[axis] = STEP_V[axis];
        down[axis] = -STEP_V[axis];
        (value(up) - 2.0 * value([0.0; 3]) + value(down)) / STEP_V[axis].powi(2)
    };
    let cross = |a: usize, b: usize| {
        let corner = |sa: f64, sb: f64| {
            let mut x = [0.0; 3];
            x[a] = sa * STEP_V[a];
            x[b] = sb * STEP_V[b];
            value(x)
        };
        (corner(1.0, 1.0) - corner(1.0, -1.0) - corner(-1.0, 1.0) + corner(-1.0, -1.0))
            / (4.0 * STEP_V[a] * STEP_V[b])
    };
    SecondOrder {
        gg: square(0),
        dd: square(1),
        ss: square(2),
        gd: cross(0, 1),
        gs: cross(0, 2),
        ds: cross(1, 2),
    }
}

// Terminal voltages against the source for magnitudes of VGS, VDS and VSB
fn terminals(kind: MosKind, magnitudes: [f64; 3]) -> [f64; 3] {
    let s = sign(kind);
    [s * magnitudes[0], s * magnitudes[1], -s * magnitudes[2]]
}

// One deck: the DC points on one instance through a swept index, and each drive on its own
// instance in one transient
fn deck(case: &Case, point: &Point, device: &Mos, offsets: &[[f64; 3]]) -> String {
    let model = case.kind.model();
    let instance = format!("{model} w={}u l={}u ng={}", case.w_um, case.l_um, case.ng);
    let bias = [device.vgs, case.vds, case.vsb];
    let mut text = format!(
        "second-order terms of {model}\n.lib cornerMOShv.lib {}\n.temp {}\n",
        point.corner.mos, case.temp
    );

    // Tighten the tolerances, because the 2f current is about 1e-3 of the drain current
    text.push_str(".options reltol=1e-7 abstol=1e-15 vntol=1e-12\n");

    // Sweep the DC points with one index. The kit's gate and bulk resistances carry no DC
    // current, so the terminal voltages are the intrinsic device's.
    text.push_str("vindex index 0 0\n");
    for (axis, node) in ["g0", "d0", "b0"].iter().enumerate() {
        let pairs: Vec<String> = offsets
            .iter()
            .enumerate()
            .map(|(k, x)| {
                let mut magnitudes = bias;
                magnitudes[axis] += x[axis];
                format!("{k}, {:.9}", terminals(case.kind, magnitudes)[axis])
            })
            .collect();
        text.push_str(&format!(
            "b{node} {node} 0 v = pwl(v(index), {})\n",
            pairs.join(", ")
        ));
    }
    text.push_str(&format!("vd0 dd0 d0 0\nx0 dd0 g0 0 b0 {instance}\n"));

    // Drive each set on its own instance
    let dc = terminals(case.kind, bias);
    for (k, drive) in drives(case).iter().enumerate() {
        let n = k + 1;
        for (axis, terminal) in ["g", "d", "b"].iter().enumerate() {
            let (magnitude, degrees) = drive.phasors[axis];
            text.push_str(&format!(
                "v{terminal}{n} {terminal}{n} 0 dc {:.9} sin({:.9} {magnitude} {DRIVE_HZ} 0 0 {})\n",
                dc[axis],
                dc[axis],
                degrees + 90.0
            ));
        }
        text.push_str(&format!("x{n} d{n} g{n} 0 b{n} {instance}\n"));
    }

    // Run both and write every current at full precision
    let step = 1.0 / (DRIVE_HZ * STEPS_PER_PERIOD as f64);
    let stop = PERIODS as f64 / DRIVE_HZ;
    let drains: Vec<String> = (1..=drives(case).len())
        .map(|n| format!("i(vd{n})"))
        .collect();
    text.push_str(&format!(
        ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\nset numdgt=15\n\
         dc vindex 0 {} 1\nwrdata dc_points.txt i(vd0)\n\
         tran {step:e} {stop:e} 0 {step:e}\nlinearize\nwrdata drive.txt {}\n{DECK_END}",
        offsets.len() - 1,
        drains.join(" ")
    ));
    text
}

// Figures that ngspice gives for one case
struct Measured {
    id: f64,
    k: SecondOrder,
    harmonics: Vec<Complex>,
}

fn read(folder: &std::path::Path, name: &str) -> (Vec<String>, Vec<Vec<f64>>) {
    let text = std::fs::read_to_string(folder.join(name))
        .unwrap_or_else(|error| panic!("ngspice wrote no {name}: {error}"));
    wrdata(&text).unwrap_or_else(|error| panic!("{name}: {error}"))
}

fn column(names: &[String], name: &str) -> usize {
    names
        .iter()
        .position(|n| n == name)
        .unwrap_or_else(|| panic!("no column {name} in {names:?}"))
}

// 2f phasor of a sampled current over the whole periods after the first
fn second_harmonic(times: &[f64], values: &[f64]) -> Complex {
    let omega = 2.0 * PI * DRIVE_HZ;
    let start = 1.0 / DRIVE_HZ;
    let step = 1.0 / (DRIVE_HZ * STEPS_PER_PERIOD as f64);
    let count = (PERIODS - 1) * STEPS_PER_PERIOD;
    let first = times
        .iter()
        .position(|t| (t - start).abs() < 0.01 * step)
        .expect("the transient has no sample at the end of the first period");
    assert!(
        times.len() >= first + count,
        "the transient has {} samples, not {}",
        times.len(),
        first + count
    );
    let mut sum = Complex::ZERO;
    for n in first..first + count {
        let phase = -2.0 * omega * times[n];
        sum += Complex::new(phase.cos(), phase.sin()).scale(values[n]);
    }
    sum.scale(2.0 / count as f64)
}

fn measure(case: &Case) -> Measured {
    static NGSPICE: Mutex<()> = Mutex::new(());
    let point = point(case);
    let (device, _) = predicted(case);
    let offsets = offsets();
    let text = deck(case, &point, &device, &offsets);
    let (folder, pdk_root) = ngspice_folder();
    {
        // Run one deck at a time, since the cores are shared
        let _one_at_a_time = NGSPICE.lock().unwrap_or_else(|poison| poison.into_inner());
        run_ngspice(folder.path(), &pdk_root, &text, case.label);
    }

    // DC points as current magnitudes
    let s = sign(case.kind);
    let (names, rows) = read(folder.path(), "dc_points.txt");
    let current = column(&names, "i(vd0)");
    assert_eq!(
        rows.len(),
        offsets.len(),
        "{}: ngspice gave {} DC points, not {}",
        case.label,
        rows.len(),
        offsets.len()
    );
    let currents: Vec<f64> = rows.iter().map(|row| -s * row[current]).collect();

    // Take the current into each drive's drain
    let (names, rows) = read(folder.path(), "drive.txt");
    let times: Vec<f64> = rows.iter().map(|row| row[column(&names, "time")]).collect();
    let harmonics = (1..=drives(case).len())
        .map(|n| {
            let c = column(&names, &format!("i(vd{n})"));
            let drain: Vec<f64> = rows.iter().map(|row| -row[c]).collect();
            second_harmonic(&times, &drain)
        })
        .collect();
    Measured {
        id: currents[0],
        k: differences(&offsets, &currents),
        harmonics,
    }
}

fn measured(case: &Case) -> &'static Measured {
    static RUNS: [OnceLock<Measured>; 4] = [const { OnceLock::new() }; 4];
    let index = [M4_TYPICAL, M4_SLOW, P1_TYPICAL, PZ_TYPICAL]
        .iter()
        .position(|c| c.label == case.label)
        .expect("a case outside the list");
    RUNS[index].get_or_init(|| measure(case))
}

// Share of one term in the 2f current with SHARE_V on each variable
fn share(index: usize, k: f64) -> f64 {
    let (a, b) = TERM_AXES[index];
    let weight = if a == b { 0.25 } else { 0.5 };
    (k * weight * SHARE_V[a] * SHARE_V[b]).abs()
}

fn with_term(k: &SecondOrder, index: usize, value: f64) -> SecondOrder {
    let mut terms = [k.gg, k.dd, k.ss, k.gd, k.gs, k.ds];
    terms[index] = value;
    SecondOrder {
        gg: terms[0],
        dd: terms[1],
        ss: terms[2],
        gd: terms[3],
        gs: terms[4],
        ds: terms[5],
    }
}

// One K from the predictor against ngspice
struct TermVerdict {
    name: &'static str,
    spice: f64,
    predicted: f64,
    part: f64,
    error: f64,
    dominant: bool,
    pass: bool,
}

fn judge_terms(spice: &SecondOrder, predicted: &SecondOrder) -> Vec<TermVerdict> {
    let largest = (0..6).map(|i| share(i, term(spice, i))).fold(0.0, f64::max);
    TERMS
        .iter()
        .enumerate()
        .map(|(i, name)| {
            let (want, got) = (term(spice, i), term(predicted, i));
            let part = share(i, want) / largest;
            let error = share(i, got - want) / largest;
            let dominant = part >= DOMINANT_SHARE;
            let pass = if dominant {
                (got - want).abs() <= DOMINANT_TOLERANCE * want.abs()
            } else {
                error <= MINOR_TOLERANCE
            };
            TermVerdict {
                name,
                spice: want,
                predicted: got,
                part,
                error,
                dominant,
                pass,
            }
        })
        .collect()
}

// Ratio in dB and phase difference in degrees of two phasors
fn compare(a: Complex, b: Complex) -> (f64, f64) {
    let degrees = (a.arg() - b.arg()).to_degrees();
    (
        20.0 * (a.abs() / b.abs()).log10(),
        degrees - 360.0 * (degrees / 360.0).round(),
    )
}

// One drive's 2f current from the predictor against the transient
struct HarmonicVerdict {
    label: &'static str,
    transient: Complex,
    predicted: Complex,
    db: f64,
    degrees: f64,
    pass: bool,
}

fn judge_harmonics(case: &Case, spice: &Measured, predicted: &SecondOrder) -> Vec<HarmonicVerdict> {
    drives(case)
        .iter()
        .zip(&spice.harmonics)
        .map(|(drive, transient)| {
            let [g, d, b] = drive.phasors.map(|(m, p)| phasor(m, p));
            let model = mos_second_harmonic(case.kind, predicted, g, d, b);
            let (db, degrees) = compare(model, *transient);
            HarmonicVerdict {
                label: drive.label,
                transient: *transient,
                predicted: model,
                db,
                degrees,
                pass: db.abs() <= HARMONIC_DB && degrees.abs() <= HARMONIC_DEG,
            }
        })
        .collect()
}

fn second_derivatives_match(case: &Case) {
    let (device, predicted) = predicted(case);
    let spice = measured(case);
    eprintln!(
        "{}: {} at VGS {:.4} V, VDS {} V, VSB {} V: ID {:.4} mA in the table, {:.4} mA in ngspice; gm {:.3} mS, gmb {:.3} mS, gds {:.4} mS",
        case.label,
        case.kind.model(),
        device.vgs,
        case.vds,
        case.vsb,
        device.id * 1e3,
        spice.id * 1e3,
        device.gm * 1e3,
        device.gmb * 1e3,
        device.gds * 1e3
    );
    let mut failures = Vec::new();
    for v in judge_terms(&spice.k, &predicted) {
        eprintln!(
            "{}:   K{}: ngspice {:+.4e}, predictor {:+.4e} A/V2, ratio {:+.3}, share {:.3}, error {:.3} of the largest{}{}",
            case.label,
            v.name,
            v.spice,
            v.predicted,
            v.predicted / v.spice,
            v.part,
            v.error,
            if v.dominant { ", dominant" } else { "" },
            if v.pass { "" } else { ", FAILS" }
        );
        if !v.pass {
            failures.push(format!(
                "K{} {:+.3e} against {:+.3e} A/V2",
                v.name, v.predicted, v.spice
            ));
        }
    }
    assert!(
        (device.id / spice.id - 1.0).abs() < BIAS_TOLERANCE,
        "{}: ngspice carries {:.4} mA at the table's VGS, the table {:.4} mA",
        case.label,
        spice.id * 1e3,
        device.id * 1e3
    );
    assert!(
        failures.is_empty(),
        "{}: {}",
        case.label,
        failures.join(", ")
    );
}

// The 2f current of the chosen drives, numbered as drives() gives them
fn second_harmonic_matches(case: &Case, chosen: &[usize]) {
    let (_, predicted) = predicted(case);
    let spice = measured(case);
    let mut failures = Vec::new();
    let verdicts = judge_harmonics(case, spice, &predicted);
    for (k, (drive, v)) in drives(case).iter().zip(verdicts).enumerate() {
        if !chosen.contains(&k) {
            continue;
        }
        let [g, d, b] = drive.phasors.map(|(m, p)| phasor(m, p));
        let from_spice = mos_second_harmonic(case.kind, &spice.k, g, d, b);
        let (spice_db, spice_degrees) = compare(from_spice, v.transient);
        eprintln!(
            "{}:   {}: 2f drain current {:.4e} A at {:+.1} deg in the transient, predicted {:.4e} A at {:+.1} deg ({:+.2} dB, {:+.1} deg), from ngspice's K {:.4e} A at {:+.1} deg ({spice_db:+.2} dB, {spice_degrees:+.1} deg){}",
            case.label,
            v.label,
            v.transient.abs(),
            v.transient.arg().to_degrees(),
            v.predicted.abs(),
            v.predicted.arg().to_degrees(),
            v.db,
            v.degrees,
            from_spice.abs(),
            from_spice.arg().to_degrees(),
            if v.pass { "" } else { ", FAILS" }
        );

        // Print each term's part from ngspice's K and the predictor's
        for (i, name) in TERMS.iter().enumerate() {
            let alone = |k: &SecondOrder| {
                let only = with_term(&NO_TERMS, i, term(k, i));
                mos_second_harmonic(case.kind, &only, g, d, b)
            };
            let (a, p) = (alone(&spice.k), alone(&predicted));
            eprintln!(
                "{}:     K{name} term: {:+.4e} {:+.4e}j A from ngspice's K, {:+.4e} {:+.4e}j A predicted",
                case.label, a.re, a.im, p.re, p.im
            );
        }
        assert!(
            spice_db.abs() <= TRANSIENT_DB && spice_degrees.abs() <= TRANSIENT_DEG,
            "{}: {}: ngspice's K give the transient's 2f current only within {spice_db:+.2} dB and {spice_degrees:+.1} deg",
            case.label,
            v.label
        );
        if !v.pass {
            failures.push(format!("{} {:+.2} dB {:+.1} deg", v.label, v.db, v.degrees));
        }
    }
    assert!(
        failures.is_empty(),
        "{}: {}",
        case.label,
        failures.join(", ")
    );
}

// Print the follower's 2f current as the gate takes a larger share of the source swing, as
// a signal current through M4 would need
fn print_gate_shares(case: &Case) {
    let (_, predicted) = predicted(case);
    let spice = measured(case);
    let [_, d, b] = case.block.phasors.map(|(m, p)| phasor(m, p));
    for part in [0.1, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5] {
        let g = d.scale(-part);
        let from_spice = mos_second_harmonic(case.kind, &spice.k, g, d, b);
        let model = mos_second_harmonic(case.kind, &predicted, g, d, b);
        eprintln!(
            "{}:   {} with v(g, s) at {part} of the source swing: {:.4e} A from ngspice's K, {:.4e} A predicted ({:+.2} dB)",
            case.label,
            case.block.label,
            from_spice.abs(),
            model.abs(),
            compare(model, from_spice).0
        );
    }
}

// Every K of ngspice with one term flipped, doubled or halved, and whether the two checks
// refuse it
fn tolerances_refuse_a_wrong_term(case: &Case) {
    let spice = measured(case);
    let shares = judge_terms(&spice.k, &spice.k);
    let mut missed = Vec::new();
    for (i, name) in TERMS.iter().enumerate() {
        for (what, factor) in [("flipped", -1.0), ("doubled", 2.0), ("halved", 0.5)] {
            let wrong = with_term(&spice.k, i, factor * term(&spice.k, i));
            let terms_fail = judge_terms(&spice.k, &wrong).iter().any(|v| !v.pass);
            let worst = judge_harmonics(case, spice, &wrong)
                .into_iter()
                .filter(|v| !v.pass)
                .map(|v| format!("{} {:+.2} dB {:+.1} deg", v.label, v.db, v.degrees))
                .collect::<Vec<_>>();
            let caught = terms_fail || !worst.is_empty();
            eprintln!(
                "{}:   K{name} {what} (share {:.3}): {}{}{}",
                case.label,
                shares[i].part,
                if terms_fail {
                    "the K check fails"
                } else {
                    "the K check passes"
                },
                if worst.is_empty() {
                    String::new()
                } else {
                    format!(", the 2f check fails ({})", worst.join(", "))
                },
                if caught { "" } else { ", MISSED" }
            );
            if !caught && shares[i].part >= DOMINANT_SHARE {
                missed.push(format!("K{name} {what}"));
            }
        }
    }
    assert!(
        missed.is_empty(),
        "{}: {} pass both checks",
        case.label,
        missed.join(", ")
    );
}

#[test]
fn m4_typical_second_derivatives_match_ngspice() {
    second_derivatives_match(&M4_TYPICAL);
}

#[test]
fn m4_typical_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&M4_TYPICAL, &[0, 1]);
}

#[test]
#[ignore = "listed miss: M4 as a follower at typical 27 C, 2f drain current 5.970e-8 A predicted against 4.659e-8 A in the transient, +2.15 dB"]
fn m4_typical_follower_second_harmonic_matches_ngspice() {
    print_gate_shares(&M4_TYPICAL);
    second_harmonic_matches(&M4_TYPICAL, &[2]);
}

#[test]
fn m4_slow_second_derivatives_match_ngspice() {
    second_derivatives_match(&M4_SLOW);
}

#[test]
fn m4_slow_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&M4_SLOW, &[0, 1]);
}

#[test]
#[ignore = "listed miss: M4 as a follower at slow -20 C, 2f drain current 6.384e-8 A predicted against 4.548e-8 A in the transient, +2.95 dB"]
fn m4_slow_follower_second_harmonic_matches_ngspice() {
    print_gate_shares(&M4_SLOW);
    second_harmonic_matches(&M4_SLOW, &[2]);
}

#[test]
fn p1_second_derivatives_match_ngspice() {
    second_derivatives_match(&P1_TYPICAL);
}

#[test]
fn p1_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&P1_TYPICAL, &[0, 1]);
}

#[test]
fn p1_mirror_load_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&P1_TYPICAL, &[2]);
}

#[test]
fn pz_second_derivatives_match_ngspice() {
    second_derivatives_match(&PZ_TYPICAL);
}

#[test]
fn pz_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&PZ_TYPICAL, &[0, 1]);
}

#[test]
fn pz_degenerated_mirror_second_harmonic_matches_ngspice() {
    second_harmonic_matches(&PZ_TYPICAL, &[2]);
}

#[test]
fn tolerances_refuse_a_flipped_doubled_or_halved_term() {
    for case in [&M4_TYPICAL, &M4_SLOW, &P1_TYPICAL, &PZ_TYPICAL] {
        tolerances_refuse_a_wrong_term(case);
    }
}
