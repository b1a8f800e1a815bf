// npn13G2 sweeps
use super::output::{field, number, records, Record};
use super::{Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

pub const DEVICE: &str = "npn13G2";

// Drawn emitter of one unit
pub const EMITTER_WIDTH_UM: f64 = 0.07;
pub const EMITTER_LENGTH_UM: f64 = 0.9;

pub const AXES: [&str; 2] = ["nx", "vce_v"];
pub const CURVE: &str = "ic_unit_a";

pub const COLUMNS: [&str; 25] = [
    "nx",
    "vce_v",
    "ic_unit_a",
    "ic_a",
    "jc_ma_um2",
    "vbe_v",
    "ib_a",
    "beta",
    "gm_s",
    "gm_ic_per_v",
    "gpi_s",
    "go_s",
    "ft_hz",
    "cbe_f",
    "cbc_f",
    "cbep_f",
    "cbcp_f",
    "rbx_ohm",
    "rbi_ohm",
    "re_ohm",
    "rcx_ohm",
    "rci_ohm",
    "in_c_a_rthz",
    "in_b_a_rthz",
    "dtemp_k",
];

pub const NOISE_FREQUENCY_HZ: f64 = 80e6;

// h21 sweep, four points a decade
const AC_START_HZ: f64 = 1e7;
const AC_STOP_HZ: f64 = 1e10;
const AC_POINTS_PER_DECADE: usize = 4;
pub const AC_POINTS: usize = 13;

// fT is read where f is at most this fraction of it
pub const FT_FREQUENCY_RATIO: f64 = 20.0;

// Largest relative gap between the collector current and its grid value
pub const CURRENT_TOLERANCE: f64 = 1e-4;

const CELSIUS_TO_KELVIN: f64 = 273.15;

// Model values that showmod prints for each fixture
pub const SHOWMOD_NAMES: [&str; 13] = [
    "tnom", "re", "rbx", "rbi", "rcx", "rci", "xre", "xrbx", "xrbi", "xrcx", "xrci", "cbeo", "cbco",
];

// Bias grid of one table
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub nx: Vec<u32>,
    pub vce_v: Vec<f64>,
    pub ic_unit_a: Vec<f64>,
}

impl Grid {
    // Collector current a unit at ten points a decade from 1 uA to 3.98 mA. Every curve
    // has its fT peak at or below 2.51 mA and falls past it. The top two points lie past
    // the model card's range of 3 mA x Nx. The grid stops there because at VCE 0.6 V the
    // collector and emitter resistances take most of VCE (0.53 V at 3.98 mA, typical).
    // At 5 mA the transistor is deep in saturation with fT below 30 GHz, and from 5 to
    // 10 mA, by corner and temperature, ngspice finds no operating point that carries
    // the current. Its gmin and source stepping fail, and its transient operating point
    // either fails too, which leaves the AC analysis without vectors, or ends near zero
    // collector current.
    pub fn standard() -> Grid {
        Grid {
            nx: vec![1, 4, 9, 10],
            vce_v: vec![0.6, 0.9, 1.2],
            ic_unit_a: (0..=36)
                .map(|k| rounded(1e-6 * 10f64.powf(k as f64 / 10.0)))
                .collect(),
        }
    }

    fn vce_index(&self, vce: f64) -> Option<usize> {
        self.vce_v.iter().position(|v| *v == vce)
    }

    fn ic_index(&self, ic: f64) -> Option<usize> {
        self.ic_unit_a.iter().position(|v| *v == ic)
    }

    fn nx_index(&self, nx: f64) -> Option<usize> {
        self.nx.iter().position(|n| *n as f64 == nx)
    }
}

// Round to the six significant digits that the deck and the tables print
fn rounded(value: f64) -> f64 {
    number_text(value).parse().unwrap()
}

fn number_text(value: f64) -> String {
    format!("{value:.5e}")
}

// Finite and greater than zero
fn positive(value: f64) -> bool {
    value.is_finite() && value > 0.0
}

// VBIC temperature law of a resistance, R(T) = R(tnom) (T / tnom)^x in kelvin
pub fn resistance_at(r_tnom: f64, exponent: f64, tnom_c: f64, temp_c: f64) -> f64 {
    r_tnom * ((temp_c + CELSIUS_TO_KELVIN) / (tnom_c + CELSIUS_TO_KELVIN)).powf(exponent)
}

// fT and the frequency it was read at, from (frequency, Im(1/h21)) pairs
//
// Where h21 falls as a single pole, 1/h21 = 1/beta + j f/fT, so f / Im(1/h21) gives fT
// at any f and needs no |h21| > 1. That holds over the whole grid, whereas f |h21| at
// 40 GHz reads ten times too high at 1 uA, where fT is near 1.3 GHz. The value is taken
// at the highest swept f at or below fT / 20, because two effects raise Im(1/h21) outside
// that range: the Cbc feed-forward zero close to fT, and at high current the self-heating
// loop, which still acts at 100 MHz. Above 100 GHz the value at 10 GHz and f |h21| at
// 40 GHz agree within 1 %.
pub fn transit_frequency(points: &[(f64, f64)]) -> Result<(f64, f64)> {
    if points.is_empty() {
        return Err(Error::Characterise("no h21 values to read fT from".into()));
    }
    for (frequency, imaginary) in points {
        if !positive(*frequency) || !positive(*imaginary) {
            return Err(Error::Characterise(format!(
                "Im(1/h21) is {imaginary} at {frequency} Hz; it must be positive"
            )));
        }
    }
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| b.0.total_cmp(&a.0));
    for (frequency, imaginary) in &sorted {
        let ft = frequency / imaginary;
        if frequency * FT_FREQUENCY_RATIO <= ft {
            return Ok((ft, *frequency));
        }
    }
    let (frequency, imaginary) = sorted[sorted.len() - 1];
    Err(Error::Characterise(format!(
        "no swept frequency lies at or below fT / {FT_FREQUENCY_RATIO}; the lowest, {frequency} Hz, gives fT = {} Hz",
        frequency / imaginary
    )))
}

// Model values that one showmod printed after its "limen showmod nx=N" line
pub fn showmod_values(stdout: &str, nx: u32) -> Result<Record> {
    let marker = format!("limen showmod nx={nx}");
    let mut lines = stdout.lines().map(str::trim);
    if !lines.any(|line| line == marker) {
        return Err(Error::Characterise(format!(
            "the output has no '{marker}' line"
        )));
    }
    let mut record = Record::new();
    let mut model_named = false;
    for line in lines.take_while(|line| !line.starts_with("limen ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, value] = words[..] else {
            continue;
        };
        if name == "model" && value.starts_with(&format!("x{nx}:")) {
            model_named = true;
        }
        if !SHOWMOD_NAMES.contains(&name) {
            continue;
        }
        let number = number(value).ok_or_else(|| {
            Error::Characterise(format!(
                "showmod for Nx = {nx}: cannot read '{value}' for {name}"
            ))
        })?;
        if record.iter().any(|(n, _)| n == name) {
            return Err(Error::Characterise(format!(
                "showmod for Nx = {nx} gives {name} twice"
            )));
        }
        record.push((name.to_string(), number));
    }
    if !model_named {
        return Err(Error::Characterise(format!(
            "showmod for Nx = {nx} does not name the model of fixture x{nx}"
        )));
    }
    for name in SHOWMOD_NAMES {
        if !record.iter().any(|(n, _)| n == name) {
            return Err(Error::Characterise(format!(
                "showmod for Nx = {nx} gives no {name}"
            )));
        }
    }
    Ok(record)
}

const FIXTURE_NOTE: &str = "
* One fixture for each Nx. Fb and Fs add the base and substrate currents to the
* emitter source, so the collector current is exactly its grid value. Ce grounds
* the emitter for AC, and Ex with Vc holds VCE across the outer terminals and
* shorts the collector for AC, so the base source Vb drives h21. Hc and Hb give
* the collector and base currents as voltages, 1 V per A, for the noise analysis.
";

const NODESET_NOTE: &str = "
* Left free, the thermal nodes give VBIC's temperature limiting a NaN in the first
* Newton step at 85 C, and every operating point falls back to gmin stepping.
";

// Subcircuit instance and VBIC device of one fixture
fn device_name(nx: u32) -> String {
    format!("q.x{nx}.qnpn13g2")
}

fn fixture(nx: u32) -> String {
    format!(
        "X{nx} c{nx} b{nx} e{nx} s{nx} {DEVICE} Nx={nx}\n\
         Vb{nx} b{nx} 0 DC 0 AC 1\n\
         Vs{nx} s{nx} 0 DC 0\n\
         Ie{nx} e{nx} 0 DC 1e-6\n\
         Fb{nx} e{nx} 0 Vb{nx} -1\n\
         Fs{nx} e{nx} 0 Vs{nx} -1\n\
         Ce{nx} e{nx} 0 1\n\
         Ex{nx} cx{nx} 0 e{nx} 0 1\n\
         Vc{nx} c{nx} cx{nx} DC 0.6\n\
         Hc{nx} nc{nx} 0 Vc{nx} 1\n\
         Hb{nx} nb{nx} 0 Vb{nx} 1\n"
    )
}

// Deck of one job over a grid
pub fn grid_deck(job: &Job, grid: &Grid) -> String {
    let mut deck = job.deck_header();
    deck += FIXTURE_NOTE;
    for nx in &grid.nx {
        deck += &fixture(*nx);
    }

    // Start the thermal nodes at no rise
    deck += NODESET_NOTE;
    let nodes: Vec<String> = grid.nx.iter().map(|nx| format!("v(x{nx}.t)=0")).collect();
    deck += &format!(".nodeset {}\n", nodes.join(" "));

    deck += "\n.control\nset num_threads=1\n";

    // Print the model values of each fixture
    for nx in &grid.nx {
        deck += &format!(
            "echo \"limen showmod nx={nx}\"\nshowmod {} : {}\n",
            device_name(*nx),
            SHOWMOD_NAMES.join(" ")
        );
    }

    let vces: Vec<String> = grid.vce_v.iter().map(|v| v.to_string()).collect();
    let currents: Vec<String> = grid.ic_unit_a.iter().map(|i| number_text(*i)).collect();
    deck += &format!("foreach vce {}\n", vces.join(" "));
    for nx in &grid.nx {
        deck += &format!("alter vc{nx} dc = $vce\n");
    }
    deck += &format!("foreach ic {}\n", currents.join(" "));
    for nx in &grid.nx {
        deck += &format!("alter ie{nx} dc = $ic * {nx}\n");
    }
    let point = |kind: &str, nx: u32| format!("limen {kind} nx={nx} vce=$vce ic=$ic");

    // Operating point
    deck += "op\n";
    for nx in &grid.nx {
        let device = device_name(*nx);
        let values: Vec<String> = [
            "gm", "go", "gpi", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp",
        ]
        .iter()
        .map(|name| format!("{name}=$&@{device}[{name}]"))
        .collect();
        deck += &format!(
            "echo \"{} icm=$&i(vc{nx}) ibm=$&i(vb{nx}) ve=$&v(e{nx}) dt=$&v(x{nx}.t) {}\"\n",
            point("op", *nx),
            values.join(" ")
        );
    }

    // Im(1/h21) at each frequency
    deck += &format!("ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:e} {AC_STOP_HZ:e}\n");
    for k in 0..AC_POINTS {
        deck += &format!("let f{k} = frequency[{k}]\n");
    }
    for nx in &grid.nx {
        deck += &format!("let y = imag(i(vb{nx})/i(vc{nx}))\n");
        let mut values = Vec::new();
        for k in 0..AC_POINTS {
            deck += &format!("let y{k} = y[{k}]\n");
            values.push(format!("f{k}=$&f{k} im{k}=$&y{k}"));
        }
        deck += &format!("echo \"{} {}\"\n", point("ac", *nx), values.join(" "));
    }

    // Short-circuit noise currents at the collector and the base
    for nx in &grid.nx {
        for (kind, node) in [("inc", "nc"), ("inb", "nb")] {
            deck += &format!(
                "noise v({node}{nx}) vb{nx} lin 1 {NOISE_FREQUENCY_HZ:e} {NOISE_FREQUENCY_HZ:e}\n\
                 echo \"{} in=$&onoise_spectrum\"\n",
                point(kind, *nx)
            );
        }
    }

    deck += "destroy all\nend\nend\n";
    deck + DECK_END
}

// Place of one record on the grid
fn grid_point(grid: &Grid, record: &Record) -> Result<(usize, usize, usize)> {
    let nx = field(record, "nx")?;
    let vce = field(record, "vce")?;
    let ic = field(record, "ic")?;
    match (grid.nx_index(nx), grid.vce_index(vce), grid.ic_index(ic)) {
        (Some(n), Some(v), Some(i)) => Ok((n, v, i)),
        _ => Err(Error::Characterise(format!(
            "a record at Nx = {nx}, VCE = {vce} V, IC = {ic} A a unit is not on the grid"
        ))),
    }
}

// Records of one kind, one for each grid point
fn records_on_grid(stdout: &str, kind: &str, grid: &Grid) -> Result<Vec<Record>> {
    let size = grid.nx.len() * grid.vce_v.len() * grid.ic_unit_a.len();
    let mut slots: Vec<Option<Record>> = vec![None; size];
    for record in records(stdout, kind)? {
        let (n, v, i) = grid_point(grid, &record)?;
        let slot = &mut slots[(n * grid.vce_v.len() + v) * grid.ic_unit_a.len() + i];
        if slot.is_some() {
            return Err(Error::Characterise(format!(
                "two '{kind}' records at Nx = {}, VCE = {} V, IC = {} A a unit",
                grid.nx[n], grid.vce_v[v], grid.ic_unit_a[i]
            )));
        }
        *slot = Some(record);
    }
    let mut out = Vec::with_capacity(size);
    for (index, slot) in slots.into_iter().enumerate() {
        let i = index % grid.ic_unit_a.len();
        let v = (index / grid.ic_unit_a.len()) % grid.vce_v.len();
        let n = index / (grid.ic_unit_a.len() * grid.vce_v.len());
        out.push(slot.ok_or_else(|| {
            Error::Characterise(format!(
                "no '{kind}' record at Nx = {}, VCE = {} V, IC = {} A a unit, so that point did not run",
                grid.nx[n], grid.vce_v[v], grid.ic_unit_a[i]
            ))
        })?);
    }
    Ok(out)
}

// Table of one job over a grid, from the deck's output
pub fn grid_table(job: &Job, stdout: &str, grid: &Grid) -> Result<Table> {
    let models: Vec<Record> = grid
        .nx
        .iter()
        .map(|nx| showmod_values(stdout, *nx))
        .collect::<Result<_>>()?;
    let ops = records_on_grid(stdout, "op", grid)?;
    let acs = records_on_grid(stdout, "ac", grid)?;
    let collector_noise = records_on_grid(stdout, "inc", grid)?;
    let base_noise = records_on_grid(stdout, "inb", grid)?;

    let mut table = Table::new(&job.table_title(), &AXES, CURVE, &COLUMNS);
    for (index, op) in ops.iter().enumerate() {
        let n = index / (grid.vce_v.len() * grid.ic_unit_a.len());
        let nx = grid.nx[n] as f64;
        let vce = field(op, "vce")?;
        let ic_unit = field(op, "ic")?;
        let at = format!("Nx = {nx}, VCE = {vce} V, IC = {ic_unit} A a unit");
        let fail = |message: String| Error::Characterise(format!("{at}: {message}"));

        // Terminal currents, which the branch currents give with the opposite sign
        let ic = -field(op, "icm")?;
        let ib = -field(op, "ibm")?;
        if ((ic / (ic_unit * nx)) - 1.0).abs() > CURRENT_TOLERANCE {
            return Err(fail(format!(
                "the collector carries {ic} A, not {} A, so the operating point is wrong",
                ic_unit * nx
            )));
        }
        if !positive(ib) {
            return Err(fail(format!("the base current is {ib} A")));
        }
        let dtemp = field(op, "dt")?;
        let gm = field(op, "gm")?;

        // fT
        let points: Vec<(f64, f64)> = (0..AC_POINTS)
            .map(|k| {
                Ok((
                    field(&acs[index], &format!("f{k}"))?,
                    field(&acs[index], &format!("im{k}"))?,
                ))
            })
            .collect::<Result<_>>()?;
        let (ft, _) = transit_frequency(&points).map_err(|e| fail(e.to_string()))?;

        // Resistances at the device temperature. ngspice takes the kit's xrb and xrc as
        // the exponents of rbx and rcx alone (showmod gives xrbi = xrci = 0), so rbi and
        // rci keep their tnom values. rbi is the zero-bias value, which the model divides
        // by qb under bias.
        let model = &models[n];
        let tnom = field(model, "tnom")?;
        let device_temp = job.temp as f64 + dtemp;
        let resistance = |r: &str, x: &str| -> Result<f64> {
            Ok(resistance_at(
                field(model, r)?,
                field(model, x)?,
                tnom,
                device_temp,
            ))
        };

        // cbe_f is the intrinsic and extrinsic B-E charge capacitance with
        // the B-E overlap (cbe + cbex + cbeo), cbc_f the same on B-C (cbc + cbcx + cbco),
        // cbep_f the parasitic transistor's B-E junction between the extrinsic base and
        // the collector (cbep), and cbcp_f the collector-substrate junction (cbcp)
        let cbe = field(op, "cbe")? + field(op, "cbex")? + field(model, "cbeo")?;
        let cbc = field(op, "cbc")? + field(op, "cbcx")? + field(model, "cbco")?;

        // VBIC's go is dIcc/dVbci at fixed Vbei, so the output conductance dIc/dVce at
        // fixed VBE is -go
        let go = -field(op, "go")?;

        table.push(&[
            ("nx", nx),
            ("vce_v", vce),
            ("ic_unit_a", ic_unit),
            ("ic_a", ic),
            (
                "jc_ma_um2",
                ic * 1e3 / (nx * EMITTER_WIDTH_UM * EMITTER_LENGTH_UM),
            ),
            ("vbe_v", -field(op, "ve")?),
            ("ib_a", ib),
            ("beta", ic / ib),
            ("gm_s", gm),
            ("gm_ic_per_v", gm / ic),
            ("gpi_s", field(op, "gpi")?),
            ("go_s", go),
            ("ft_hz", ft),
            ("cbe_f", cbe),
            ("cbc_f", cbc),
            ("cbep_f", field(op, "cbep")?),
            ("cbcp_f", field(op, "cbcp")?),
            ("rbx_ohm", resistance("rbx", "xrbx")?),
            ("rbi_ohm", resistance("rbi", "xrbi")?),
            ("re_ohm", resistance("re", "xre")?),
            ("rcx_ohm", resistance("rcx", "xrcx")?),
            ("rci_ohm", resistance("rci", "xrci")?),
            ("in_c_a_rthz", field(&collector_noise[index], "in")?),
            ("in_b_a_rthz", field(&base_noise[index], "in")?),
            ("dtemp_k", dtemp),
        ])?;
    }
    Ok(table)
}

pub struct Npn;

impl Family for Npn {
    fn device(&self) -> &'static str {
        DEVICE
    }

    fn library(&self) -> &'static str {
        "cornerHBT.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        &["hbt_typ", "hbt_bcs", "hbt_wcs"]
    }

    fn deck(&self, job: &Job) -> String {
        grid_deck(job, &Grid::standard())
    }

    fn table(&self, job: &Job, run: &Run) -> Result<Table> {
        grid_table(job, &run.stdout, &Grid::standard())
    }
}
