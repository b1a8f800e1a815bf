// Predictor against ngspice on a shunt-feedback npn13G2 stage

use limen_sizer::characterise::output::{field, records, wrdata, Record};
use limen_sizer::characterise::DECK_END;
use limen_sizer::limits::Point;
use limen_sizer::sizing::devices;
use limen_sizer::sizing::lookup::{Library, Npn};
use limen_sizer::sizing::nodal::{Complex, Network, BOLTZMANN};

mod spice_runs;
use spice_runs::{ngspice_folder, root, run_ngspice, typical};

const T0: f64 = 290.0;
const F: f64 = 80e6;

// npn13G2 Nx = 4 with RF from collector to base and RL to the supply, driven by a
// 50 ohm source through a coupling capacitor. The base current is RF's only DC
// current, so VCE is VBE plus IB RF and lies near 0.82 V.
struct Stage {
    nx: f64,
    vcc: f64,
    rf: f64,
    rl: f64,
    rs: f64,
    coupling: f64,
}

const STAGE: Stage = Stage {
    nx: 4.0,
    vcc: 3.3,
    rf: 1500.0,
    rl: 2400.0,
    rs: 50.0,
    coupling: 1e-6,
};

// Small-signal figures at one frequency
struct Figures {
    gain_db: f64,
    zin_ohm: f64,
    nf_db: f64,
    // Output noise of the source resistor alone
    source_v2_hz: f64,
}

// DC point from the tables: IC sets VBE and IB, and VCE = VBE + IB RF
fn table_operating_point(library: &Library, point: &Point, stage: &Stage) -> Npn {
    let mut vce = 0.9;
    let mut ic = (stage.vcc - vce) / stage.rl;
    for step in 0..50 {
        let device = library.npn(point, stage.nx, vce, ic).unwrap();
        let next_vce = device.vbe + device.ib * stage.rf;
        let next_ic = (stage.vcc - next_vce) / stage.rl - device.ib;
        eprintln!("predictor ngspice: DC step {step}: IC = {next_ic:.5e} A, VCE = {next_vce:.5} V");
        if (next_vce - vce).abs() < 1e-7 && (next_ic / ic - 1.0).abs() < 1e-7 {
            return library.npn(point, stage.nx, next_vce, next_ic).unwrap();
        }
        vce = next_vce;
        ic = next_ic;
    }
    panic!("the DC model of the stage does not settle in 50 steps");
}

// Gain from the EMF, Zin and noise figure from the network of the stamps
fn network_figures(device: &Npn, stage: &Stage, temp_k: f64) -> Figures {
    let mut net = Network::new();
    devices::resistor(&mut net, "rs", "in", "0", stage.rs, T0).unwrap();
    net.capacitor("in", "b", stage.coupling);
    devices::npn(&mut net, "q1", "c", "b", "0", device, 0.0, temp_k).unwrap();
    devices::resistor(&mut net, "rf", "c", "b", stage.rf, temp_k).unwrap();
    devices::resistor(&mut net, "rl", "c", "0", stage.rl, temp_k).unwrap();

    // Drive 1 V of EMF as its Norton current
    let solution = net
        .solve(F, &[("0", "in", Complex::real(1.0 / stage.rs))])
        .unwrap();
    let gain = solution.v("c").unwrap();
    let vin = solution.v("in").unwrap();
    let zin = vin.scale(stage.rs) / (Complex::ONE - vin);

    let noise = net.output_noise(F, "c", "0").unwrap();
    let total: f64 = noise.values().sum();
    for (name, psd) in &noise {
        eprintln!(
            "predictor ngspice: predicted output noise of {name}: {psd:.4e} V2/Hz ({:.1} %)",
            100.0 * psd / total
        );
    }
    Figures {
        gain_db: gain.db(),
        zin_ohm: zin.abs(),
        nf_db: 10.0 * (total / noise["rs"]).log10(),
        source_v2_hz: noise["rs"],
    }
}

// Standard output and the noise contributions that the deck wrote
fn run_ngspice_noise(deck: &str) -> (String, String) {
    let (folder, pdk_root) = ngspice_folder();
    let stdout = run_ngspice(folder.path(), &pdk_root, deck, "predictor ngspice");
    let contributions = std::fs::read_to_string(folder.path().join("noise.txt"))
        .unwrap_or_else(|error| panic!("ngspice wrote no noise contributions: {error}"));
    (stdout, contributions)
}

// Print ngspice's output noise by instance, with the sources of the npn13G2 apart, and
// give the source resistor's
fn print_contributions(text: &str) -> f64 {
    let (names, rows) = wrdata(text).unwrap();
    assert_eq!(rows.len(), 1, "the noise file holds {} rows", rows.len());
    let total = names
        .iter()
        .position(|n| n == "onoise_spectrum")
        .map(|i| rows[0][i].powi(2))
        .expect("the noise file has no onoise_spectrum");
    for (name, value) in names.iter().zip(&rows[0]) {
        let Some(source) = name.strip_prefix("onoise_") else {
            continue;
        };
        if source == "spectrum" || source.ends_with("_thermal") || source.ends_with("_1overf") {
            continue;
        }
        let psd = value * value;
        if psd > 1e-3 * total {
            eprintln!(
                "predictor ngspice: ngspice output noise of {source}: {psd:.4e} V2/Hz ({:.1} %)",
                100.0 * psd / total
            );
        }
    }
    names
        .iter()
        .position(|n| n == "onoise_rs")
        .map(|i| rows[0][i].powi(2))
        .expect("the noise file has no onoise_rs")
}

// Operating point, ac and noise at 80 MHz, the source resistor at 290 K
//
// The source resistor takes dtemp rather than temp, because ngspice-45 adds an instance
// temp to the circuit temperature for a resistor's noise (temp=16.85 gives the noise of
// 317 K at .temp 27).
fn spice_run(stage: &Stage, point: &Point) -> (Record, Figures) {
    let deck = format!(
        "shunt-feedback npn13G2 stage against the predictor
.lib cornerHBT.lib hbt_typ
.temp {temp}
vcc vcc 0 dc {vcc}
vs emf 0 dc 0 ac 1
rs emf in {rs} dtemp={source_dtemp}
cin in b {coupling}
x1 cq b 0 0 npn13G2 Nx={nx}
vm c cq dc 0
rf c b {rf}
rl vcc c {rl}
.control
set num_threads=1
op
echo \"limen op ic=$&i(vm) vc=$&v(c) vb=$&v(b)\"
ac lin 1 {F:e} {F:e}
let gain_re = real(v(c))
let gain_im = imag(v(c))
let in_re = real(v(in))
let in_im = imag(v(in))
echo \"limen ac gain_re=$&gain_re gain_im=$&gain_im in_re=$&in_re in_im=$&in_im\"
noise v(c) vs lin 1 {F:e} {F:e} 1
echo \"limen noise onoise=$&onoise_spectrum inoise=$&inoise_spectrum\"
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt all
{DECK_END}",
        vcc = stage.vcc,
        rs = stage.rs,
        temp = point.temp,
        source_dtemp = T0 - point.temp_k(),
        coupling = stage.coupling,
        nx = stage.nx,
        rf = stage.rf,
        rl = stage.rl,
    );
    let (stdout, contributions) = run_ngspice_noise(&deck);
    let source_v2_hz = print_contributions(&contributions);
    let one = |kind: &str| -> Record {
        let all = records(&stdout, kind).unwrap();
        assert_eq!(all.len(), 1, "ngspice printed {} '{kind}' lines", all.len());
        all[0].clone()
    };
    let (op, ac, noise) = (one("op"), one("ac"), one("noise"));
    let value = |record: &Record, name: &str| field(record, name).unwrap();
    let gain = Complex::new(value(&ac, "gain_re"), value(&ac, "gain_im"));
    let vin = Complex::new(value(&ac, "in_re"), value(&ac, "in_im"));
    let zin = vin.scale(stage.rs) / (Complex::ONE - vin);
    let inoise = value(&noise, "inoise");
    let figures = Figures {
        gain_db: gain.db(),
        zin_ohm: zin.abs(),
        nf_db: 10.0 * (inoise * inoise / (4.0 * BOLTZMANN * T0 * stage.rs)).log10(),
        source_v2_hz,
    };
    (op, figures)
}

#[test]
fn shunt_feedback_stage_against_ngspice() {
    let point = typical();
    let library = Library::open(&root().join("tables"));
    let stage = &STAGE;

    let device = table_operating_point(&library, &point, stage);
    let (op, spice) = spice_run(stage, &point);
    let spice_ic = field(&op, "ic").unwrap();
    let spice_vce = field(&op, "vc").unwrap();
    let spice_vbe = field(&op, "vb").unwrap();
    eprintln!(
        "predictor ngspice: DC from the tables: IC = {:.4e} A, VBE = {:.4} V, VCE = {:.4} V",
        device.ic, device.vbe, device.vce
    );
    eprintln!(
        "predictor ngspice: DC from ngspice:    IC = {spice_ic:.4e} A, VBE = {spice_vbe:.4} V, VCE = {spice_vce:.4} V"
    );
    assert!(
        (0.6..=1.2).contains(&spice_vce),
        "ngspice puts VCE at {spice_vce:.3} V, off the table's grid"
    );

    let predicted = network_figures(&device, stage, point.temp_k());
    for (who, figures) in [("predictor", &predicted), ("ngspice", &spice)] {
        eprintln!(
            "predictor ngspice: at 80 MHz, {who:9}: gain from EMF {:.3} dB, |Zin| {:.3} ohm, NF {:.3} dB, source noise at the output {:.4e} V2/Hz",
            figures.gain_db, figures.zin_ohm, figures.nf_db, figures.source_v2_hz
        );
    }

    let mut misses = Vec::new();
    let vce_miss = device.vce - spice_vce;
    if vce_miss.abs() > 20e-3 {
        misses.push(format!("VCE lies {:.1} mV from ngspice's", vce_miss * 1e3));
    }
    let gain_miss = predicted.gain_db - spice.gain_db;
    if gain_miss.abs() > 0.5 {
        misses.push(format!("the gain lies {gain_miss:.2} dB from ngspice's"));
    }
    let zin_miss = 20.0 * (predicted.zin_ohm / spice.zin_ohm).log10();
    if zin_miss.abs() > 0.5 {
        misses.push(format!("|Zin| lies {zin_miss:.2} dB from ngspice's"));
    }
    let source_miss = predicted.source_v2_hz / spice.source_v2_hz - 1.0;
    if source_miss.abs() > 0.01 {
        misses.push(format!(
            "the source resistor's output noise differs by {:.1} %, so it is not at 290 K in both",
            100.0 * source_miss
        ));
    }
    let nf_miss = predicted.nf_db - spice.nf_db;
    if nf_miss.abs() > 0.5 {
        misses.push(format!(
            "the noise figure lies {nf_miss:.2} dB from ngspice's"
        ));
    }
    assert!(misses.is_empty(), "{}", misses.join(", "));
}
