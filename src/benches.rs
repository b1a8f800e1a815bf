// Bench decks of hfus_lna
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::files::write_text;

// One npn13G2 for the op bench, with its nodes as the bench sees them
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub device: String,
    pub collector: String,
    pub emitter: String,
}

// The block under test
#[derive(Debug, Clone, PartialEq)]
pub struct Dut {
    pub subckt: String,
    pub ports: Vec<String>,
    pub npn: Vec<Probe>,
}

pub const NAMES: [&str; 5] = ["op", "ac", "noise", "hd2", "psrr"];

// Instance of the block in every bench
pub const DUT: &str = "xdut";

// Bench net of each port
pub const PORT_NETS: [(&str, &str); 4] = [("IN", "in"), ("OUT", "out"), ("VDD", "vdd"), ("VSS", "0")];

const SAMPLES_PER_PERIOD: usize = 256;
const PERIODS: usize = 16;

const OP_TITLE: &str = "operating point bench: supply current and npn13G2 VCE";
const AC_TITLE: &str = "ac bench: gain from the EMF, S11 and upper -3 dB frequency";
const NOISE_TITLE: &str = "noise bench: noise figure with the source at 290 K";
const HD2_TITLE: &str = "hd2 bench: second harmonic at vout_pp";
const PSRR_TITLE: &str = "psrr bench: supply rejection at f_psrr";

const AC_CONTROL: &str = "\
.csparam f_low = {f_low}
.csparam f_high = {f_high}

.control
* Sweep the band in 700 steps, so that a ripple of 0.05 dB is resolved
ac lin 701 $&f_low $&f_high

* Least gain and worst S11 over the band
let gain_min_db = vecmin(db(v(out)))
let s11_max_db = vecmax(db(2 * v(src) - 1))
@gain_min_db
@s11_max_db

* Sweep from the band centre to 50 GHz
let centre = (f_low + f_high) / 2
ac dec 200 $&centre 50e9
let gain_db = db(v(out))
let target_db = gain_db[0] - 3

* Find the first point 3 dB down
let count = length(gain_db)
let below = 0
let k = 1
while k < count
  if gain_db[k] < target_db
    let below = k
    break
  end
  let k = k + 1
end

* Interpolate in dB against log frequency
if below > 0
  let above = below - 1
  let log_above = log10(real(frequency[above]))
  let log_below = log10(real(frequency[below]))
  let fraction = (gain_db[above] - target_db) / (gain_db[above] - gain_db[below])
  let bw_mhz = 10^(log_above + fraction * (log_below - log_above)) / 1e6
else
  echo \"Error: the gain stays within 3 dB of its band-centre value up to 50 GHz, so there is no bw_mhz\"
  quit 1
end
@bw_mhz
.endc
";

const NOISE_CONTROL: &str = "\
.csparam rsource = {rsource}
.csparam f_nf = {f_nf}

.control
* Hold the source resistor at 290 K
* An instance temp= on the resistor does not give 290 K in ngspice-45 (it gives 317 K at
* .temp 85), so its dtemp is set from the temperature that it reports after op.
op
let source_offset = 16.85 - @rsource[temp]
alter @rsource[dtemp] = $&source_offset

* Noise figure against the source's 4kT0Rs
noise v(out) vemf lin 1 $&f_nf $&f_nf
let source_temp = @rsource[temp] + @rsource[dtemp]
echo \"source resistor at $&source_temp C\"
if abs(source_temp - 16.85) < 0.001
  let nf_db = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * rsource))
else
  echo \"Error: the source resistor is not at 290 K, so there is no nf_db\"
  quit 1
end
@nf_db
.endc
";

const PSRR_CONTROL: &str = "\
.csparam f_psrr = {f_psrr}

.control
* Gain from the EMF
ac lin 1 $&f_psrr $&f_psrr
let gain_emf = mag(v(out))
set emf_plot = $curplot

* Gain from VDD
alter vemf ac = 0
alter vdd ac = 1
ac lin 1 $&f_psrr $&f_psrr
let gain_vdd = mag(v(out))

let psrr_db = 20 * log10({$emf_plot}.gain_emf / gain_vdd)
@psrr_db
.endc
";

// Print each figure, written @NAME in a control section, only where it was measured
// ngspice takes the else branch when a condition names a missing vector, so a figure
// whose measurement failed ends the run with an error.
fn expand_figures(control: &str) -> String {
    let mut text = String::new();
    for line in control.lines() {
        match line.strip_prefix('@') {
            Some(name) => {
                let _ = writeln!(text, "if length({name}) > 0\n  print {name}\nelse");
                let _ = writeln!(
                    text,
                    "  echo \"Error: {name} was not measured\"\n  quit 1\nend"
                );
            }
            None => {
                text.push_str(line);
                text.push('\n');
            }
        }
    }
    text
}

// A name that a deck carries as one token
fn check_token(text: &str, what: &str) -> Result<()> {
    let plain = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.';
    if text.is_empty() || !text.chars().all(plain) {
        return Err(Error::Invalid(format!(
            "{what} '{text}' must be a name of letters, digits, '_' and '.'"
        )));
    }
    Ok(())
}

// Bench nets in the subcircuit's port order
fn port_nets(dut: &Dut) -> Result<Vec<&'static str>> {
    check_token(&dut.subckt, "the subcircuit name")?;
    let mut nets = Vec::new();
    for port in &dut.ports {
        let Some((_, net)) = PORT_NETS.iter().find(|(name, _)| name == port) else {
            return Err(Error::Invalid(format!(
                "{} has port '{port}', which is not one of IN, OUT, VDD and VSS",
                dut.subckt
            )));
        };
        if nets.contains(net) {
            return Err(Error::Invalid(format!(
                "{} names port {port} twice",
                dut.subckt
            )));
        }
        nets.push(*net);
    }
    for (name, net) in PORT_NETS {
        if !nets.contains(&net) {
            return Err(Error::Invalid(format!(
                "{} has no port {name}, so no bench can drive it",
                dut.subckt
            )));
        }
    }
    Ok(nets)
}

// Voltage between two nodes in a .control expression, where ground has no vector
fn difference(positive: &str, negative: &str) -> String {
    let ground = |node: &str| node == "0" || node.eq_ignore_ascii_case("gnd");
    match (ground(positive), ground(negative)) {
        (false, false) => format!("v({positive}) - v({negative})"),
        (false, true) => format!("v({positive})"),
        (true, false) => format!("-v({negative})"),
        (true, true) => "0".to_string(),
    }
}

fn op_control(dut: &Dut) -> Result<String> {
    if dut.npn.is_empty() {
        return Err(Error::Invalid(format!(
            "the op bench of {} has no npn13G2 probe, so it cannot give vce_max_v",
            dut.subckt
        )));
    }
    for probe in &dut.npn {
        check_token(&probe.device, "the probe device")?;
        check_token(&probe.collector, "the collector node")?;
        check_token(&probe.emitter, "the emitter node")?;
        if dut.npn.iter().filter(|p| p.device == probe.device).count() > 1 {
            return Err(Error::Invalid(format!(
                "the op bench of {} probes {} twice",
                dut.subckt, probe.device
            )));
        }
    }

    let mut text = String::from(".control\nop\n\n* Supply current\n");
    text.push_str("let idd_ma = -i(vdd) * 1000\n@idd_ma\n\n* VCE of each npn13G2\n");
    for (n, probe) in dut.npn.iter().enumerate() {
        let _ = writeln!(
            text,
            "let vce_{} = {}",
            n + 1,
            difference(&probe.collector, &probe.emitter)
        );
        let _ = writeln!(text, "echo \"vce {} $&vce_{} V\"", probe.device, n + 1);
    }
    text.push_str("\n* Largest VCE\n");
    text.push_str(
        "* Each step takes a new name, because ngspice goes on past a let that fails, and the\n",
    );
    text.push_str("* maximum must then be missing rather than that of the probes before it.\n");
    text.push_str("let greatest_1 = vce_1\n");
    for n in 2..=dut.npn.len() {
        let _ = writeln!(
            text,
            "let greatest_{n} = (greatest_{m} + vce_{n} + abs(greatest_{m} - vce_{n})) / 2",
            m = n - 1
        );
    }
    let _ = writeln!(text, "let vce_max_v = greatest_{}", dut.npn.len());
    text.push_str("@vce_max_v\n.endc\n");
    Ok(text)
}

fn hd2_control() -> String {
    let samples = SAMPLES_PER_PERIOD * PERIODS;
    format!(
        "\
.csparam f_hd = {{f_hd}}
.csparam vout_pp = {{vout_pp}}

.control
* Set the EMF for vout_pp at OUT from the gain at f_hd
ac lin 1 $&f_hd $&f_hd
let amplitude = vout_pp / 2 / mag(v(out))
alter vemf sin = [ 0 $&amplitude $&f_hd ]

* Settle, then sample {PERIODS} periods at {SAMPLES_PER_PERIOD} points each
* The coupling capacitor starts the sine with an offset of about 1/500 of its amplitude at IN,
* which decays with about 1 us (10 nF against the source and the input). After 1 us, rounded
* up to whole periods, what is left moves HD2 by about 0.01 dB through a strong cubic term,
* and its drift over the window leaks some 60 dB below a -45 dBc second harmonic.
let period = 1 / f_hd
let step = period / {SAMPLES_PER_PERIOD}
let settle = ceil(1e-6 / period) * period
let stop = settle + {PERIODS} * period
tran $&step $&stop $&settle $&step
linearize v(out)

* Drop the end sample, which repeats the first
* The phase is taken from the sample index, not from time, because the step above is
* rounded to six digits, and a window that misses whole periods by that much leaks the
* DC level at OUT into the second harmonic by tenths of a dB.
let count = length(v(out)) - 1
if count = {samples}
  let wave = v(out)[0, count - 1]
  let phase = 2 * pi * vector(count) / {SAMPLES_PER_PERIOD}
else
  echo \"Error: the window holds $&count samples, not {samples}, so there is no hd2_dbc\"
  quit 1
end

* Fundamental and second harmonic
let first = sqrt(mean(wave * cos(phase))^2 + mean(wave * sin(phase))^2)
let second = sqrt(mean(wave * cos(2 * phase))^2 + mean(wave * sin(2 * phase))^2)

* Swing reached at OUT
let swing = vecmax(wave) - vecmin(wave)
echo \"swing $&swing V peak to peak at OUT, for $&vout_pp V\"
if abs(swing / vout_pp - 1) <= 0.02
  let hd2_dbc = 20 * log10(second / first)
else
  echo \"Error: the swing at OUT lies more than 2 % from vout_pp, so there is no hd2_dbc\"
  quit 1
end
@hd2_dbc
.endc
"
    )
}

// One bench deck, which signoff runs with its own header at every corner
pub fn deck(bench: &str, dut: &Dut, source: &str) -> Result<String> {
    let nets = port_nets(dut)?;
    let (title, control) = match bench {
        "op" => (OP_TITLE, op_control(dut)?),
        "ac" => (AC_TITLE, AC_CONTROL.to_string()),
        "noise" => (NOISE_TITLE, NOISE_CONTROL.to_string()),
        "hd2" => (HD2_TITLE, hd2_control()),
        "psrr" => (PSRR_TITLE, PSRR_CONTROL.to_string()),
        other => {
            return Err(Error::Invalid(format!(
                "there is no bench '{other}'; the benches are {}",
                NAMES.join(", ")
            )))
        }
    };
    if source.contains(['\n', '\r']) {
        return Err(Error::Invalid(format!(
            "the source of the benches must be one line, not '{}'",
            source.escape_default()
        )));
    }

    // Title and origin
    let mut text = String::new();
    let _ = writeln!(text, "{} {title}", dut.subckt);
    let _ = writeln!(
        text,
        "* Generated by limen-sizer write from {source}; do not edit."
    );

    // Source, coupling capacitor and load
    text.push_str("\n* EMF behind the source resistor\n");
    if bench == "hd2" {
        text.push_str("vemf emf 0 dc 0 ac 1 sin(0 0 {f_hd})\n");
    } else {
        text.push_str("vemf emf 0 dc 0 ac 1\n");
    }
    text.push_str("rsource emf src {rsource}\nccouple src in 10n\n\n* Block, load and supply\n");
    let _ = writeln!(text, "{DUT} {} {}", nets.join(" "), dut.subckt);
    text.push_str("rload out 0 {rload}\ncload out 0 {cload}\n");
    if bench == "psrr" {
        text.push_str("vdd vdd 0 dc {vdd} ac 0\n\n");
    } else {
        text.push_str("vdd vdd 0 dc {vdd}\n\n");
    }

    text.push_str(&expand_figures(&control));
    text.push_str(".end\n");
    Ok(text)
}

// Every bench deck into a folder, as NAME.sp, or none when one cannot be written
pub fn write_all(folder: &Path, dut: &Dut, source: &str) -> Result<Vec<PathBuf>> {
    let decks = NAMES
        .iter()
        .map(|name| Ok((*name, deck(name, dut, source)?)))
        .collect::<Result<Vec<_>>>()?;
    let mut paths = Vec::new();
    for (name, text) in decks {
        let path = folder.join(format!("{name}.sp"));
        write_text(&path, &text)?;
        paths.push(path);
    }
    Ok(paths)
}
