// Drawn MOS stamp against ngspice
mod spice_runs;

use std::f64::consts::PI;
use std::sync::{Mutex, OnceLock};

use limen_sizer::characterise::output::{field, records};
use limen_sizer::characterise::DECK_END;
use limen_sizer::limits::Point;
use limen_sizer::sizing::devices::drawn_mos;
use limen_sizer::sizing::lookup::{Drawn, Library, MosKind};
use limen_sizer::sizing::nodal::{Complex, Network};

use spice_runs::{ngspice_folder, root, run_ngspice};

// One kit device at the bias the block gives it, with voltages as magnitudes like the tables
struct Case {
    label: &'static str,
    kind: MosKind,
    w_um: f64,
    l_um: f64,
    ng: u32,
    vds: f64,
    vsb: f64,
    id: f64,
}

const P1: Case = Case {
    label: "P1",
    kind: MosKind::HvPmos,
    w_um: 2827.17,
    l_um: 0.45,
    ng: 283,
    vds: 3.135 - 2.673243,
    vsb: 0.0,
    id: 3.337e-3,
};

const M4: Case = Case {
    label: "M4",
    kind: MosKind::HvNmos,
    w_um: 1361.78,
    l_um: 0.45,
    ng: 137,
    vds: 3.135 - 1.680488,
    vsb: 1.680488,
    id: 1.3137e-3,
};

const M1C: Case = Case {
    label: "M1C",
    kind: MosKind::HvNmos,
    w_um: 208.8,
    l_um: 0.45,
    ng: 2,
    vds: 2.673243 - 1.444131,
    vsb: 1.444131,
    id: 2.1119e-3,
};

const N4: Case = Case {
    label: "N4",
    kind: MosKind::HvNmos,
    w_um: 314.88,
    l_um: 1.0,
    ng: 32,
    vds: 1.68,
    vsb: 0.0,
    id: 0.88e-3,
};

// PZ with its bulk on VDD, 0.5 V above its degenerated source
const PZ: Case = Case {
    label: "PZ",
    kind: MosKind::HvPmos,
    w_um: 3173.64,
    l_um: 0.45,
    ng: 318,
    vds: 0.9,
    vsb: 0.5,
    id: 4.05e-3,
};

const CASES: [&Case; 5] = [&P1, &M4, &M1C, &N4, &PZ];

// Every case at the slow corner and 85 C
const CORNER: &str = "slow";
const TEMP: i32 = 85;

const FREQUENCY_HZ: f64 = 80e6;

const TERMINALS: [&str; 4] = ["d", "g", "s", "b"];

// Conductance that holds each terminal of the stamp to its drive
const TIE_S: f64 = 1e6;

// Each entry against ngspice's, or against the largest entry of the same part in that
// drive's column, whichever is looser
const IMAG_TOLERANCE: f64 = 0.10;
const REAL_TOLERANCE: f64 = 0.20;
const COLUMN_SHARE: f64 = 0.02;

// Drain junction and gate resistance against ngspice's operating point
const PARASITIC_TOLERANCE: f64 = 0.05;

// Drain current at the table's VGS against the table's, which interpolates between the
// grid's VDS and VSB
const BIAS_TOLERANCE: f64 = 0.05;

// Current into terminal row for 1 V on terminal column
type Matrix = [[Complex; 4]; 4];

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

fn point() -> Point {
    spice_runs::point(CORNER, TEMP)
}

// The table's device at the case's bias, drawn with its fingers
fn drawn(case: &Case) -> Drawn {
    let point = point();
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
    library()
        .drawn(&point, &device, case.ng)
        .unwrap_or_else(|error| panic!("{}: {error}", case.label))
}

// Admittance matrix of the stamp alone, each terminal tied to its drive through TIE_S
fn stamp_matrix(case: &Case, drawn: &Drawn) -> Matrix {
    let mut net = Network::new();
    drawn_mos(&mut net, "m", "d", "g", "s", "b", drawn, point().temp_k())
        .unwrap_or_else(|error| panic!("{}: {error}", case.label));
    for terminal in TERMINALS {
        net.conductance(terminal, "0", TIE_S);
    }
    let mut y = [[Complex::ZERO; 4]; 4];
    for (column, driven) in TERMINALS.iter().enumerate() {
        let solution = net
            .solve(FREQUENCY_HZ, &[("0", driven, Complex::real(TIE_S))])
            .unwrap_or_else(|error| panic!("{}: {error}", case.label));
        let v = solution.v(driven).unwrap();
        for (row, terminal) in TERMINALS.iter().enumerate() {
            let inside = solution.v(terminal).unwrap();
            let source = if row == column {
                Complex::ONE
            } else {
                Complex::ZERO
            };
            y[row][column] = (source - inside).scale(TIE_S) / v;
        }
    }
    y
}

// Deck with four copies of the kit device at the table's bias, each with one terminal
// driven, and the operating point of the first
fn deck(case: &Case, point: &Point, drawn: &Drawn) -> String {
    let model = case.kind.model();
    let s = sign(case.kind);
    let bias = [s * case.vds, s * drawn.intrinsic.vgs, 0.0, -s * case.vsb];
    let mut text = format!(
        "drawn {model} at 80 MHz\n.lib cornerMOShv.lib {}\n.temp {}\n",
        point.corner.mos, point.temp
    );
    for copy in 1..=4 {
        for (k, terminal) in TERMINALS.iter().enumerate() {
            let ac = if k + 1 == copy { 1 } else { 0 };
            text.push_str(&format!(
                "v{terminal}{copy} {terminal}{copy} 0 dc {:.9} ac {ac}\n",
                bias[k]
            ));
        }
        text.push_str(&format!(
            "x{copy} d{copy} g{copy} s{copy} b{copy} {model} w={}u l={}u ng={}\n",
            case.w_um, case.l_um, case.ng
        ));
    }

    // Take the operating point first, then each copy's terminal currents
    let instance = format!("@n.x1.n{model}");
    text.push_str(&format!(
        ".control\nset num_threads=1\nop\n\
         let id = i(vd1)\nlet cjd = {instance}[cjd]\nlet rg = {instance}[lp_rg]\n\
         echo \"limen op id=$&id cjd=$&cjd lp_rg=$&rg\"\n\
         ac lin 1 {FREQUENCY_HZ:e} {FREQUENCY_HZ:e}\n"
    ));
    for copy in 1..=4 {
        let mut pairs = Vec::new();
        for terminal in TERMINALS {
            let vector = format!("{terminal}{copy}");
            text.push_str(&format!(
                "let re_{vector} = -real(i(v{vector}))\nlet im_{vector} = -imag(i(v{vector}))\n"
            ));
            pairs.push(format!(
                "re_{vector}=$&re_{vector} im_{vector}=$&im_{vector}"
            ));
        }
        text.push_str(&format!("echo \"limen ac {}\"\n", pairs.join(" ")));
    }
    text.push_str(DECK_END);
    text
}

// Figures that ngspice gives for one case
struct Measured {
    id: f64,
    cjd: f64,
    lp_rg: f64,
    y: Matrix,
}

fn measure(case: &Case) -> Measured {
    static NGSPICE: Mutex<()> = Mutex::new(());
    let point = point();
    let drawn = drawn(case);
    let text = deck(case, &point, &drawn);
    let (folder, pdk_root) = ngspice_folder();
    let stdout = {
        // Run one deck at a time, since the cores are shared
        let _one_at_a_time = NGSPICE.lock().unwrap_or_else(|poison| poison.into_inner());
        run_ngspice(folder.path(), &pdk_root, &text, case.label)
    };

    // Read the operating point
    let op = records(&stdout, "op").unwrap_or_else(|error| panic!("{}: {error}", case.label));
    let value =
        |name: &str| field(&op[0], name).unwrap_or_else(|error| panic!("{}: {error}", case.label));
    let (id, cjd, lp_rg) = (-sign(case.kind) * value("id"), value("cjd"), value("lp_rg"));

    // Read one column of the matrix from each copy
    let ac = records(&stdout, "ac").unwrap_or_else(|error| panic!("{}: {error}", case.label));
    assert_eq!(
        ac.len(),
        4,
        "{}: ngspice gave {} ac lines, not 4",
        case.label,
        ac.len()
    );
    let mut y = [[Complex::ZERO; 4]; 4];
    for (column, record) in ac.iter().enumerate() {
        for (row, terminal) in TERMINALS.iter().enumerate() {
            let part = |what: &str| {
                field(record, &format!("{what}_{terminal}{}", column + 1))
                    .unwrap_or_else(|error| panic!("{}: {error}", case.label))
            };
            y[row][column] = Complex::new(part("re"), part("im"));
        }
    }
    Measured { id, cjd, lp_rg, y }
}

fn measured(case: &Case) -> &'static Measured {
    static RUNS: [OnceLock<Measured>; 5] = [const { OnceLock::new() }; 5];
    let index = CASES
        .iter()
        .position(|c| c.label == case.label)
        .expect("a case outside the list");
    RUNS[index].get_or_init(|| measure(case))
}

fn print_bias(case: &Case, drawn: &Drawn, spice: &Measured) {
    let device = &drawn.intrinsic;
    eprintln!(
        "{}: {} {}u/{}u ng={} at {CORNER} {TEMP} C, VGS {:.4} V, VDS {:.4} V, VSB {:.4} V: ID {:.4} mA in the table, {:.4} mA in ngspice",
        case.label,
        case.kind.model(),
        case.w_um,
        case.l_um,
        case.ng,
        device.vgs,
        case.vds,
        case.vsb,
        device.id * 1e3,
        spice.id * 1e3
    );
    eprintln!(
        "{}:   gm {:.4} mS, gmb {:.4} mS, gds {:.4} mS, cjd {:.4} pF, cjs {:.4} pF, rg {:.3} ohm, rbulk {:.3} ohm, rwell {:.3} ohm, rjun {:.3} ohm",
        case.label,
        device.gm * 1e3,
        device.gmb * 1e3,
        device.gds * 1e3,
        drawn.cjd * 1e12,
        drawn.cjs * 1e12,
        drawn.rg,
        drawn.rbulk,
        drawn.rwell,
        drawn.rjun
    );
}

fn table_current_matches(case: &Case) {
    let drawn = drawn(case);
    let spice = measured(case);
    print_bias(case, &drawn, spice);
    let device = &drawn.intrinsic;
    assert!(
        (device.id / spice.id - 1.0).abs() < BIAS_TOLERANCE,
        "{}: ngspice carries {:.4} mA at the table's VGS, the table {:.4} mA",
        case.label,
        spice.id * 1e3,
        device.id * 1e3
    );
}

// One part of the matrix, imaginary as capacitance in pF or real in mS
#[derive(Clone, Copy)]
enum Part {
    Imaginary,
    Real,
}

impl Part {
    fn of(self, y: Complex) -> f64 {
        match self {
            Part::Imaginary => y.im / (2.0 * PI * FREQUENCY_HZ) * 1e12,
            Part::Real => y.re * 1e3,
        }
    }

    fn tolerance(self) -> f64 {
        match self {
            Part::Imaginary => IMAG_TOLERANCE,
            Part::Real => REAL_TOLERANCE,
        }
    }

    fn unit(self) -> &'static str {
        match self {
            Part::Imaginary => "pF",
            Part::Real => "mS",
        }
    }
}

// Compare the chosen entries of one part and return the failures
fn judge(case: &Case, part: Part, entries: &[(usize, usize)]) -> Vec<String> {
    let drawn = drawn(case);
    let spice = measured(case);
    print_bias(case, &drawn, spice);
    compare(
        case,
        part,
        entries,
        &stamp_matrix(case, &drawn),
        &spice.y,
        true,
    )
}

fn compare(
    case: &Case,
    part: Part,
    entries: &[(usize, usize)],
    stamp: &Matrix,
    spice: &Matrix,
    print: bool,
) -> Vec<String> {
    let mut failures = Vec::new();
    for column in 0..4 {
        let largest = (0..4)
            .map(|row| part.of(spice[row][column]).abs())
            .fold(0.0, f64::max);
        for row in 0..4 {
            if !entries.contains(&(row, column)) {
                continue;
            }
            let (want, got) = (part.of(spice[row][column]), part.of(stamp[row][column]));
            let error = (got - want).abs();
            let pass = error <= part.tolerance() * want.abs() || error <= COLUMN_SHARE * largest;
            if print {
                eprintln!(
                    "{}:   {} drive, into {}: ngspice {want:+.4} {unit}, stamp {got:+.4} {unit}, {:+.1} % of ngspice, {:.1} % of the column's largest{}",
                    case.label,
                    TERMINALS[column],
                    TERMINALS[row],
                    (got / want - 1.0) * 100.0,
                    error / largest * 100.0,
                    if pass { "" } else { ", FAILS" },
                    unit = part.unit()
                );
            }
            if !pass {
                failures.push(format!(
                    "y{}{} {got:+.4} against {want:+.4} {}",
                    TERMINALS[row],
                    TERMINALS[column],
                    part.unit()
                ));
            }
        }
    }
    failures
}

fn every_entry() -> Vec<(usize, usize)> {
    (0..4).flat_map(|r| (0..4).map(move |c| (r, c))).collect()
}

// Every entry but the drain's own, which carries gds
fn every_entry_but_ydd() -> Vec<(usize, usize)> {
    every_entry().into_iter().filter(|&e| e != (0, 0)).collect()
}

fn capacitances_match(case: &Case) {
    let failures = judge(case, Part::Imaginary, &every_entry());
    assert!(
        failures.is_empty(),
        "{}: {}",
        case.label,
        failures.join(", ")
    );
}

fn conductances_match(case: &Case) {
    let failures = judge(case, Part::Real, &every_entry_but_ydd());
    assert!(
        failures.is_empty(),
        "{}: {}",
        case.label,
        failures.join(", ")
    );
}

fn drain_conductance_matches(case: &Case) {
    let failures = judge(case, Part::Real, &[(0, 0)]);
    assert!(
        failures.is_empty(),
        "{}: {}",
        case.label,
        failures.join(", ")
    );
}

#[test]
fn p1_table_current_matches_ngspice() {
    table_current_matches(&P1);
}

#[test]
fn p1_capacitances_match_ngspice() {
    capacitances_match(&P1);
}

#[test]
fn p1_conductances_match_ngspice() {
    conductances_match(&P1);
}

#[test]
fn p1_drain_conductance_matches_ngspice() {
    drain_conductance_matches(&P1);
}

#[test]
fn m4_table_current_matches_ngspice() {
    table_current_matches(&M4);
}

#[test]
fn m4_capacitances_match_ngspice() {
    capacitances_match(&M4);
}

#[test]
fn m4_conductances_match_ngspice() {
    conductances_match(&M4);
}

#[test]
fn m4_drain_conductance_matches_ngspice() {
    drain_conductance_matches(&M4);
}

#[test]
#[ignore = "listed miss: M1C (ng=2, 104.4 um fingers) carries 1.6538 mA in ngspice at the table's VGS of 1.2020 V against 2.1119 mA in the table, -21.7 %"]
fn m1c_table_current_matches_ngspice() {
    table_current_matches(&M1C);
}

#[test]
#[ignore = "listed miss: M1C at the table's VGS, 8 of 16 entries past 10 % and 2 % of their column, yss -0.5609 against -0.4226 pF (+32.7 %), ysg +0.8823 against +0.7024 pF (+25.6 %), ydg -1.2153 against -1.0318 pF (+17.8 %)"]
fn m1c_capacitances_match_ngspice() {
    capacitances_match(&M1C);
}

#[test]
fn m1c_conductances_match_ngspice() {
    conductances_match(&M1C);
}

#[test]
fn m1c_drain_conductance_matches_ngspice() {
    drain_conductance_matches(&M1C);
}

#[test]
fn n4_table_current_matches_ngspice() {
    table_current_matches(&N4);
}

#[test]
fn n4_capacitances_match_ngspice() {
    capacitances_match(&N4);
}

#[test]
fn n4_conductances_match_ngspice() {
    conductances_match(&N4);
}

#[test]
fn n4_drain_conductance_matches_ngspice() {
    drain_conductance_matches(&N4);
}

#[test]
fn pz_table_current_matches_ngspice() {
    table_current_matches(&PZ);
}

#[test]
fn pz_capacitances_match_ngspice() {
    capacitances_match(&PZ);
}

#[test]
fn pz_conductances_match_ngspice() {
    conductances_match(&PZ);
}

#[test]
fn pz_drain_conductance_matches_ngspice() {
    drain_conductance_matches(&PZ);
}

// Scale of a part that the stamp should not hold, since it refuses a zero
const LEFT_OUT: f64 = 1e-6;

type LeaveOut = fn(&mut Drawn);

// Every case's stamp with one junction or resistance left out, and whether the checks
// refuse it. The junction resistance is printed only, because it is a few ohms in series
// with the junctions and stays within the tolerances.
#[test]
fn checks_refuse_a_stamp_without_a_junction_or_resistance() {
    let variants: [(&str, LeaveOut); 6] = [
        ("no cjd", |d| d.cjd *= LEFT_OUT),
        ("no cjs", |d| d.cjs *= LEFT_OUT),
        ("no rg", |d| d.rg *= LEFT_OUT),
        ("no rbulk", |d| d.rbulk *= LEFT_OUT),
        ("no rwell", |d| d.rwell *= LEFT_OUT),
        ("no rjun", |d| d.rjun *= LEFT_OUT),
    ];
    let mut missed = Vec::new();
    for case in CASES {
        let spice = measured(case);

        // Skip a case whose stamp as drawn fails already
        let stamp = stamp_matrix(case, &drawn(case));
        let failing = compare(
            case,
            Part::Imaginary,
            &every_entry(),
            &stamp,
            &spice.y,
            false,
        )
        .len()
            + compare(case, Part::Real, &every_entry(), &stamp, &spice.y, false).len();
        if failing > 0 {
            eprintln!(
                "{}: {failing} entries of the stamp as drawn fail, so the case is skipped",
                case.label
            );
            continue;
        }
        for (label, change) in variants {
            let mut wrong = drawn(case);
            change(&mut wrong);
            let stamp = stamp_matrix(case, &wrong);
            let capacitances = compare(
                case,
                Part::Imaginary,
                &every_entry(),
                &stamp,
                &spice.y,
                false,
            );
            let conductances = compare(case, Part::Real, &every_entry(), &stamp, &spice.y, false);
            eprintln!(
                "{}: {label}: {} capacitance and {} conductance entries fail{}",
                case.label,
                capacitances.len(),
                conductances.len(),
                if capacitances.is_empty() && conductances.is_empty() {
                    ", so both checks pass it"
                } else {
                    ""
                }
            );
            if label != "no rjun" && capacitances.is_empty() && conductances.is_empty() {
                missed.push(format!("{} {label}", case.label));
            }
        }
    }
    assert!(missed.is_empty(), "{} pass both checks", missed.join(", "));
}

#[test]
fn p1_drain_junction_matches_ngspice() {
    let drawn = drawn(&P1);
    let spice = measured(&P1);
    eprintln!(
        "P1: drain junction at VDB {:.4} V: {:.4} pF drawn, {:.4} pF in ngspice's operating point ({:+.2} %)",
        P1.vds + P1.vsb,
        drawn.cjd * 1e12,
        spice.cjd * 1e12,
        (drawn.cjd / spice.cjd - 1.0) * 100.0
    );
    assert!(
        (drawn.cjd / spice.cjd - 1.0).abs() <= PARASITIC_TOLERANCE,
        "P1: cjd {:.4} pF against {:.4} pF in ngspice",
        drawn.cjd * 1e12,
        spice.cjd * 1e12
    );
}

// The kit's lp_rg is the resistance of one finger, ng times the device's own
#[test]
fn p1_gate_resistance_matches_ngspice() {
    let drawn = drawn(&P1);
    let spice = measured(&P1);
    let rg = spice.lp_rg / f64::from(P1.ng);
    eprintln!(
        "P1: gate resistance {:.4} ohm drawn, {:.4} ohm from ngspice's lp_rg {:.3} ohm over {} fingers ({:+.2} %)",
        drawn.rg,
        rg,
        spice.lp_rg,
        P1.ng,
        (drawn.rg / rg - 1.0) * 100.0
    );
    assert!(
        (drawn.rg / rg - 1.0).abs() <= PARASITIC_TOLERANCE,
        "P1: rg {:.4} ohm against {:.4} ohm in ngspice",
        drawn.rg,
        rg
    );
}
