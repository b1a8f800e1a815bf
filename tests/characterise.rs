// Characterisation framework
mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::{Mutex, MutexGuard};

use limen_sizer::characterise::{self, output, pool, Family, Job, Mode, Options, Run, DECK_END};
use limen_sizer::error::{Error, Result};
use limen_sizer::tables::{self, Table, TEMPERATURES};

use common::case;

// Let one test at a time start ngspice, with two workers at most
static NGSPICE: Mutex<()> = Mutex::new(());

fn ngspice_turn() -> MutexGuard<'static, ()> {
    NGSPICE
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn pdk_root() -> PathBuf {
    PathBuf::from(
        std::env::var("PDK_ROOT")
            .expect("PDK_ROOT is not set, so the kit's models cannot be found"),
    )
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn write(path: &Path, text: &str) {
    std::fs::write(path, text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
}

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

// A 1 kohm resistor with tc1 = 2e-3 in a deck of the tests' own. Its table gives the
// conductance g against the voltage v.
struct TcResistor {
    sections: &'static [&'static str],
    // Give every table without rows
    empty: bool,
}

const TC_RESISTOR: TcResistor = TcResistor {
    sections: &["res_typ"],
    empty: false,
};

const TC_DECK: &str = "V1 a 0 1
R1 a 0 1k tc1=2e-3
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 0.2 1 0.2
wrdata sweep.dat i(V1)
op
echo \"limen point v=$&v(a) i=$&i(V1)\"
";

impl Family for TcResistor {
    fn device(&self) -> &'static str {
        "tc_resistor"
    }

    fn library(&self) -> &'static str {
        "cornerRES.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        self.sections
    }

    fn deck(&self, job: &Job) -> String {
        job.deck_header() + TC_DECK + DECK_END
    }

    fn table(&self, job: &Job, run: &Run) -> Result<Table> {
        let (names, rows) = output::wrdata(&run.file("sweep.dat")?)?;
        let index = |name: &str| {
            names
                .iter()
                .position(|n| n.eq_ignore_ascii_case(name))
                .ok_or_else(|| {
                    Error::Characterise(format!("{}: sweep.dat has no {name}", job.name()))
                })
        };
        let v = index("v-sweep")?;
        let i = index("i(V1)")?;
        let mut table = Table::new("", &[], "v", &["v", "g"]);
        if !self.empty {
            for row in rows {
                table.push(&[("v", row[v]), ("g", -row[i] / row[v])])?;
            }
        }
        Ok(table)
    }
}

// A family whose deck is given whole, to see prepare refuse it
struct FixedDeck(fn(&Job) -> String);

impl Family for FixedDeck {
    fn device(&self) -> &'static str {
        "fixed_deck"
    }

    fn library(&self) -> &'static str {
        "cornerRES.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        &["res_typ"]
    }

    fn deck(&self, job: &Job) -> String {
        (self.0)(job)
    }

    fn table(&self, job: &Job, _run: &Run) -> Result<Table> {
        Err(Error::Characterise(format!("{}: no table", job.name())))
    }
}

fn selected(family: &dyn Family) -> Vec<(&dyn Family, Job)> {
    characterise::jobs(family)
        .into_iter()
        .map(|job| (family, job))
        .collect()
}

fn options(build: &Path) -> Options {
    Options {
        kit: "ihp-sg13g2".to_string(),
        pdk_root: pdk_root(),
        devices: Vec::new(),
        build: build.to_path_buf(),
        out: build.join("tables"),
        workers: 2,
        mode: Mode::All,
    }
}

// Write what a good run of TcResistor leaves in its folder
fn write_good_run(folder: &Path) {
    write(&folder.join("ngspice.status"), "0\n");
    write(
        &folder.join("ngspice.out"),
        &read(&case("characterise_run.out")),
    );
    write(&folder.join("ngspice.err"), "");
    write(
        &folder.join("sweep.dat"),
        &read(&case("characterise_sweep.dat")),
    );
}

fn good_stdout() -> String {
    read(&case("characterise_run.out"))
}

// Good output with one more line before the done line
fn stdout_with(line: &str) -> String {
    good_stdout().replace("limen done\n", &format!("{line}\nlimen done\n"))
}

fn run_error(status: &str, stdout: &str, stderr: &str) -> String {
    let error = output::check_run(status, stdout, stderr).unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(matches!(error, Error::Characterise(_)), "{error}");
    error.to_string()
}

// ngspice output

#[test]
fn good_run_passes() {
    eprintln!("characterise: check_run on a good output, with and without warnings");
    output::check_run("0", &good_stdout(), "").unwrap();
    let warnings =
        "Warning: singular matrix:  check node v1#branch\nNote: Starting dynamic gmin stepping\n";
    output::check_run("0", &good_stdout(), warnings).unwrap();
}

#[test]
fn empty_output_fails() {
    eprintln!("characterise: check_run on an empty output");
    for stdout in ["", "\n\n  \n"] {
        let message = run_error("0", stdout, "");
        assert!(message.contains("ngspice printed nothing"), "{message}");
    }
}

#[test]
fn non_zero_status_fails() {
    eprintln!("characterise: check_run on a failed status");
    for status in [
        "1",
        "killed by a signal",
        "cannot start ngspice: not found",
        "",
    ] {
        let message = run_error(status, &good_stdout(), "");
        assert!(
            message.contains(&format!("ngspice ended with status '{status}'")),
            "{message}"
        );
    }
}

#[test]
fn error_line_fails() {
    eprintln!("characterise: check_run on output with an error line");
    let message = run_error("0", &stdout_with("Error: no such vector v(x)"), "");
    assert!(
        message.contains("ngspice reported 'Error: no such vector v(x)'"),
        "{message}"
    );
    let message = run_error("0", &good_stdout(), "Error: &nosuch: no such variable.\n");
    assert!(
        message.contains("'Error: &nosuch: no such variable.'"),
        "{message}"
    );
    let message = run_error(
        "0",
        &good_stdout(),
        "\nERROR: fatal error in ngspice, exit(1)\n",
    );
    assert!(
        message.contains("'ERROR: fatal error in ngspice, exit(1)'"),
        "{message}"
    );
    let message = run_error(
        "0",
        &good_stdout(),
        &read(&case("characterise_singular.err")),
    );
    assert!(
        message.contains("'Error: Transient op failed, timestep too small'"),
        "{message}"
    );
}

#[test]
fn aborted_line_fails() {
    eprintln!("characterise: check_run on output with an aborted analysis");
    let message = run_error("0", &good_stdout(), "dc simulation(s) aborted\n");
    assert!(
        message.contains("ngspice reported 'dc simulation(s) aborted'"),
        "{message}"
    );
    let message = run_error("0", &stdout_with("op simulation(s) aborted"), "");
    assert!(message.contains("'op simulation(s) aborted'"), "{message}");
}

#[test]
fn dropped_netlist_line_fails() {
    eprintln!("characterise: check_run on output with a netlist line that ngspice ignored");
    let warning = "Warning: r1 a is not a valid resistor instance line, ignored!";
    let message = run_error("0", &good_stdout(), &format!("{warning}\n"));
    assert!(
        message.contains(&format!("ngspice reported '{warning}'")),
        "{message}"
    );
    let message = run_error("0", &stdout_with(warning), "");
    assert!(message.contains("ignored!"), "{message}");
}

#[test]
fn missing_done_line_fails() {
    eprintln!("characterise: check_run on output without the done line");
    let cut = good_stdout().replace("limen done\n", "");
    let message = run_error("0", &cut, "");
    assert!(message.contains("no 'limen done' line"), "{message}");
    let stopped = good_stdout().replace("limen done\n", "limen done early\n");
    let message = run_error("0", &stopped, "");
    assert!(message.contains("no 'limen done' line"), "{message}");
}

#[test]
fn records_read_good_output() {
    eprintln!("characterise: records of a good output");
    let stdout = good_stdout();
    let points = output::records(&stdout, "point").unwrap();
    eprintln!("characterise:   {points:?}");
    assert_eq!(points.len(), 2);
    assert_eq!(
        points[0],
        [("v".to_string(), 1.0), ("i".to_string(), -0.001)]
    );
    assert_eq!(output::field(&points[1], "v").unwrap(), 0.5);
    assert_eq!(output::field(&points[1], "i").unwrap(), -5e-4);
    let counts = output::records(&stdout, "points").unwrap();
    assert_eq!(counts, [[("n".to_string(), 2.0)]]);

    // A field that the record does not hold
    let error = output::field(&points[0], "gm").unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(
        error.to_string().contains("no 'gm' (it holds v, i)"),
        "{error}"
    );
}

#[test]
fn records_refuse_garbled_lines() {
    eprintln!("characterise: records with a garbled pair");
    for (line, pair) in [
        ("limen point v i=-0.001", "v"),
        ("limen point v=1 i=abc", "i=abc"),
        ("limen point v=nan i=-0.001", "v=nan"),
        ("limen point v=1 i=inf", "i=inf"),
        ("limen point v=1 i=-inf", "i=-inf"),
        ("limen point v=1 i=", "i="),
        ("limen point =1 i=-0.001", "=1"),
        ("limen point v=1 i=-1e-3 2e-3", "2e-3"),
    ] {
        let result = output::records(&stdout_with(line), "point");
        let error = result.unwrap_err();
        eprintln!("characterise:   {line}: {error}");
        let message = error.to_string();
        assert!(
            message.contains(&format!("cannot read '{pair}' in '{line}'")),
            "{message}"
        );
        assert!(message.contains("output line 20"), "{message}");
    }
    let error = output::records(&stdout_with("limen point"), "point").unwrap_err();
    eprintln!("characterise:   limen point: {error}");
    assert!(
        error.to_string().contains("'limen point' holds no value"),
        "{error}"
    );
}

#[test]
fn output_without_records_fails() {
    eprintln!("characterise: records of a kind that the output does not hold");
    let error = output::records(&good_stdout(), "sweep").unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(
        error.to_string().contains("no 'limen sweep' line"),
        "{error}"
    );
    let error = output::records("", "point").unwrap_err();
    assert!(
        error.to_string().contains("no 'limen point' line"),
        "{error}"
    );
}

#[test]
fn wrdata_reads_good_file() {
    eprintln!("characterise: wrdata of a good file");
    let (names, rows) = output::wrdata(&read(&case("characterise_sweep.dat"))).unwrap();
    assert_eq!(names, ["v-sweep", "i(V1)"]);
    assert_eq!(rows.len(), 5);
    assert_eq!(rows[0], [0.2, -2e-4]);
    assert_eq!(rows[4], [1.0, -1e-3]);
}

#[test]
fn wrdata_refuses_garbled_files() {
    eprintln!("characterise: wrdata of garbled files");
    let good = read(&case("characterise_sweep.dat"));
    let header = good.lines().next().unwrap().to_string() + "\n";
    let short = good.replace(" 6.00000000e-01 -6.00000000e-04 ", " 6.00000000e-01 ");
    let garbled = good.replace("-6.00000000e-04", "-6.0000000Oe-04");
    let not_finite = good.replace("-6.00000000e-04", "nan");
    let no_names: String = good
        .lines()
        .skip(1)
        .map(|line| format!("{line}\n"))
        .collect();
    for (what, text, expected) in [
        ("an empty file", String::new(), "the data file is empty"),
        (
            "blank lines",
            "\n  \n".to_string(),
            "the data file is empty",
        ),
        ("a header only", header, "the data file has no rows"),
        ("a short row", short, "data row 3: 1 values for 2 names"),
        (
            "a garbled number",
            garbled,
            "data row 3: cannot read '-6.0000000Oe-04'",
        ),
        ("nan", not_finite, "data row 3: cannot read 'nan'"),
        (
            "no vector names",
            no_names,
            "holds the number '2.00000000e-01'",
        ),
    ] {
        let error = output::wrdata(&text).unwrap_err();
        eprintln!("characterise:   {what}: {error}");
        assert!(error.to_string().contains(expected), "{what}: {error}");
    }
}

// Command line

fn characterise_command(pdk_root: Option<&Path>, args: &[&str], build: &Path) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_limen-sizer"));
    command
        .arg("characterise")
        .args(args)
        .arg("--build")
        .arg(build)
        .arg("--out")
        .arg(build.join("tables"));
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    let output = command.output().unwrap();
    eprintln!(
        "characterise:   {args:?} exit {:?}: {}",
        output.status.code(),
        String::from_utf8_lossy(&output.stderr).trim()
    );
    output
}

// Expect a refusal whose last line holds every word, with nothing written
fn expect_refusal(pdk_root: Option<&Path>, args: &[&str], words: &[&str]) {
    let build = tempfile::tempdir().unwrap();
    let output = characterise_command(pdk_root, args, build.path());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{args:?} was accepted");
    let last = stderr.trim().lines().last().unwrap_or("");
    for word in words {
        assert!(last.contains(word), "'{last}' lacks '{word}'");
    }
    assert!(entries(build.path()).is_empty(), "{args:?} wrote files");
}

#[test]
fn unknown_kit_fails() {
    eprintln!("characterise: --kit nokit");
    expect_refusal(
        Some(&pdk_root()),
        &["--kit", "nokit", "--prepare"],
        &["kit 'nokit' is not supported"],
    );
}

#[test]
fn device_outside_the_kit_fails() {
    eprintln!("characterise: --device with a name that is no kit device");
    expect_refusal(
        Some(&pdk_root()),
        &["--device", "nodevice", "--prepare"],
        &["'nodevice' is not a device of the ihp-sg13g2 kit"],
    );
    expect_refusal(
        Some(&pdk_root()),
        &["--device", "rppd", "--device", "nodevice", "--prepare"],
        &["'nodevice'"],
    );
    expect_refusal(
        Some(&pdk_root()),
        &["--device", "cap_cmim", "--prepare"],
        &["'cap_cmim' has no sweep"],
    );
}

#[test]
fn pdk_root_without_the_kit_fails() {
    eprintln!("characterise: PDK_ROOT without the kit, and no PDK_ROOT");
    let empty = tempfile::tempdir().unwrap();
    let root = empty.path().display().to_string();
    expect_refusal(
        Some(empty.path()),
        &["--prepare"],
        &["no ihp-sg13g2 kit under", &root],
    );
    expect_refusal(None, &["--prepare"], &["PDK_ROOT is not set"]);
}

#[test]
fn zero_jobs_fails() {
    eprintln!("characterise: --jobs 0");
    expect_refusal(
        Some(&pdk_root()),
        &["--jobs", "0"],
        &["--jobs must be at least 1"],
    );
}

// Link every entry of a kit folder into a copy, except the ones named
fn link_folder(from: &Path, to: &Path, except: &[&str]) {
    std::fs::create_dir_all(to).unwrap();
    for name in entries(from) {
        if !except.contains(&name.as_str()) {
            std::os::unix::fs::symlink(from.join(&name), to.join(&name)).unwrap();
        }
    }
}

#[test]
fn corner_library_without_a_section_fails_before_any_run() {
    eprintln!("characterise: a kit copy whose cornerRES.lib lacks res_wcs");
    let _turn = ngspice_turn();
    let root = tempfile::tempdir().unwrap();
    let kit = pdk_root().join("ihp-sg13g2");
    let copy = root.path().join("ihp-sg13g2");
    link_folder(&kit, &copy, &["libs.tech"]);
    link_folder(
        &kit.join("libs.tech"),
        &copy.join("libs.tech"),
        &["ngspice"],
    );
    let ngspice = copy.join("libs.tech/ngspice");
    link_folder(&kit.join("libs.tech/ngspice"), &ngspice, &["models"]);
    let models = kit.join("libs.tech/ngspice/models");
    link_folder(&models, &ngspice.join("models"), &["cornerRES.lib"]);

    // Drop the res_wcs section and keep res_wcs_mismatch
    let library = read(&models.join("cornerRES.lib"));
    let start = library
        .find(".LIB res_wcs\n")
        .expect("cornerRES.lib has res_wcs");
    let end = library.find(".ENDL res_wcs\n").unwrap() + ".ENDL res_wcs\n".len();
    let cut = format!("{}{}", &library[..start], &library[end..]);
    assert!(cut.contains(".LIB res_wcs_mismatch"));
    write(&ngspice.join("models/cornerRES.lib"), &cut);

    for args in [
        &["--device", "rppd", "--jobs", "1"][..],
        &["--device", "rsil", "--prepare"][..],
        &["--prepare"][..],
    ] {
        expect_refusal(
            Some(root.path()),
            args,
            &["cornerRES.lib has no corner section 'res_wcs'"],
        );
    }
}

// Manifest rows after the header, each split into its fields
fn manifest(build: &Path) -> Vec<Vec<String>> {
    let text = read(&build.join("characterise/manifest.tsv"));
    let mut lines = text.lines();
    assert_eq!(
        lines.next(),
        Some("job\tdevice\tlibrary\tsection\ttemp_c\tfolder\tcommand")
    );
    lines
        .map(|line| {
            let fields: Vec<String> = line.split('\t').map(String::from).collect();
            assert_eq!(fields.len(), 7, "{line}");
            fields
        })
        .collect()
}

// Check one manifest row against its folder, and return the job name
fn check_prepared(row: &[String], init: &str) -> String {
    let (job, device, library, section, temp, folder, command) = (
        &row[0], &row[1], &row[2], &row[3], &row[4], &row[5], &row[6],
    );
    let folder = Path::new(folder);
    let temp: i32 = temp.parse().unwrap();
    assert_eq!(
        *job,
        format!("{device}_{section}_{}", tables::temperature_name(temp))
    );
    assert_eq!(folder.file_name().unwrap().to_string_lossy(), *job);
    assert_eq!(
        *command,
        format!(
            "cd {} && PDK=ihp-sg13g2 ngspice -b deck.cir > ngspice.out 2> ngspice.err; echo $? > ngspice.status",
            folder.display()
        )
    );
    assert_eq!(entries(folder), [".spiceinit", "deck.cir"], "{job}");
    assert_eq!(read(&folder.join(".spiceinit")), init);
    let deck = read(&folder.join("deck.cir"));
    let lines: Vec<&str> = deck.lines().collect();
    assert!(lines[0].starts_with("limen-sizer characterise: "), "{job}");
    assert_eq!(lines[1], format!(".lib {library} {section}"), "{job}");
    assert_eq!(lines[2], format!(".temp {temp}"), "{job}");
    assert!(deck.ends_with(DECK_END), "{job}");
    assert!(deck.contains("set num_threads=1"), "{job}");
    job.clone()
}

#[test]
fn prepare_writes_a_deck_and_a_manifest_line_for_every_job() {
    eprintln!("characterise: --prepare for every device");
    let build = tempfile::tempdir().unwrap();
    let output = characterise_command(Some(&pdk_root()), &["--prepare"], build.path());
    assert!(output.status.success());
    let init = read(&characterise::spiceinit(&pdk_root()));

    // One row a job, each with its own folder
    let rows = manifest(build.path());
    let expected: Vec<String> = characterise::families()
        .iter()
        .flat_map(|family| characterise::jobs(family.as_ref()))
        .map(|job| job.name())
        .collect();
    assert_eq!(expected.len(), rows.len());
    let jobs: Vec<String> = rows.iter().map(|row| check_prepared(row, &init)).collect();
    assert_eq!(jobs, expected);
    let mut folders = entries(&build.path().join("characterise"));
    folders.retain(|name| name != "manifest.tsv");
    let mut sorted = expected.clone();
    sorted.sort();
    assert_eq!(folders, sorted);
    eprintln!("characterise:   {} jobs prepared", rows.len());

    // Prepare runs nothing and writes no table
    assert!(!build.path().join("tables").exists());
}

#[test]
fn prepare_for_one_device_writes_its_nine_jobs() {
    eprintln!("characterise: --prepare --device rppd");
    let build = tempfile::tempdir().unwrap();
    let output = characterise_command(
        Some(&pdk_root()),
        &["--device", "rppd", "--prepare"],
        build.path(),
    );
    assert!(output.status.success());
    let init = read(&characterise::spiceinit(&pdk_root()));
    let jobs: Vec<String> = manifest(build.path())
        .iter()
        .map(|row| check_prepared(row, &init))
        .collect();
    let mut expected = Vec::new();
    for section in ["res_typ", "res_bcs", "res_wcs"] {
        for temp in ["m20C", "27C", "85C"] {
            expected.push(format!("rppd_{section}_{temp}"));
        }
    }
    assert_eq!(jobs, expected);
    assert_eq!(entries(&build.path().join("characterise")).len(), 10);
}

#[test]
fn collect_with_a_garbled_or_missing_run_writes_no_table() {
    eprintln!("characterise: --collect over rppd runs, one garbled and one missing");
    let build = tempfile::tempdir().unwrap();
    let output = characterise_command(
        Some(&pdk_root()),
        &["--device", "rppd", "--prepare"],
        build.path(),
    );
    assert!(output.status.success());
    let runs = build.path().join("characterise");
    for row in manifest(build.path()) {
        write_good_run(Path::new(&row[5]));
    }
    write(
        &runs.join("rppd_res_bcs_85C/ngspice.out"),
        &stdout_with("Error: no such vector v(x)"),
    );
    std::fs::remove_file(runs.join("rppd_res_wcs_m20C/ngspice.out")).unwrap();
    let out = build.path().join("tables");
    std::fs::create_dir(&out).unwrap();

    let output = characterise_command(
        Some(&pdk_root()),
        &["--device", "rppd", "--collect"],
        build.path(),
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(
        stderr.contains(
            "characterise: rppd_res_bcs_85C: ngspice reported 'Error: no such vector v(x)'"
        ),
        "{stderr}"
    );
    let missing = runs.join("rppd_res_wcs_m20C/ngspice.out");
    assert!(
        stderr.contains(&format!(
            "characterise: rppd_res_wcs_m20C: cannot read {}",
            missing.display()
        )),
        "{stderr}"
    );
    let last = stderr.trim().lines().last().unwrap();
    assert!(
        last.contains("rppd_res_bcs_85C") && last.contains("rppd_res_wcs_m20C"),
        "{last}"
    );
    assert!(last.contains("so no table was written"), "{last}");
    assert!(
        entries(&out).is_empty(),
        "collect wrote {:?}",
        entries(&out)
    );
}

// Framework steps with a family of the tests' own

#[test]
fn missing_corner_section_is_named() {
    eprintln!("characterise: check_sections with a section that cornerRES.lib lacks");
    let family = TcResistor {
        sections: &["res_typ", "res_wcs", "res_nosuch"],
        empty: false,
    };
    let error = characterise::check_sections(&pdk_root(), &family).unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(
        error
            .to_string()
            .contains("has no corner section 'res_nosuch' for tc_resistor"),
        "{error}"
    );
    characterise::check_sections(&pdk_root(), &TC_RESISTOR).unwrap();
}

#[test]
fn prepare_refuses_a_deck_that_breaks_the_rules() {
    eprintln!("characterise: prepare on decks without header, done line or one thread");
    let cases: [(FixedDeck, &str); 3] = [
        (
            FixedDeck(|_| format!("title\n{TC_DECK}{DECK_END}")),
            "does not start with its header",
        ),
        (
            FixedDeck(|job| job.deck_header() + TC_DECK + "quit 0\n.endc\n.end\n"),
            "does not end with its done line",
        ),
        (
            FixedDeck(|job| {
                (job.deck_header() + TC_DECK + DECK_END).replace("set num_threads=1\n", "")
            }),
            "does not hold ngspice to one thread",
        ),
    ];
    for (family, expected) in cases {
        let build = tempfile::tempdir().unwrap();
        let error = characterise::prepare(&options(build.path()), &selected(&family)).unwrap_err();
        eprintln!("characterise:   {error}");
        assert!(
            error.to_string().contains("fixed_deck_res_typ_m20C"),
            "{error}"
        );
        assert!(error.to_string().contains(expected), "{error}");
    }
}

#[test]
fn whole_run_writes_a_table_for_every_job() {
    eprintln!("characterise: prepare, run and collect tc_resistor in ngspice");
    let _turn = ngspice_turn();
    let build = tempfile::tempdir().unwrap();
    let options = options(build.path());
    let selected = selected(&TC_RESISTOR);
    let folders = characterise::prepare(&options, &selected).unwrap();
    assert_eq!(manifest(build.path()).len(), 3);
    let names: Vec<String> = selected.iter().map(|(_, job)| job.name()).collect();
    pool::run_all(&folders, &names, 2, &options.pdk_root);
    let written = characterise::write_tables(&selected, &folders, &options.out).unwrap();
    assert_eq!(written.len(), 3);

    // g = 1 / (1 kohm * (1 + 2e-3 * (T - 27))), worked out on paper
    for ((_, job), (path, g)) in
        selected
            .iter()
            .zip(written.iter().zip([1.0 / 906.0, 1e-3, 1.0 / 1116.0]))
    {
        eprintln!("characterise:   {} g = {g}", path.display());
        assert_eq!(
            path.file_name().unwrap().to_string_lossy(),
            tables::file_name("tc_resistor", "res_typ", job.temp)
        );
        let table = Table::read(path).unwrap();
        assert_eq!(table.title, job.table_title());
        assert_eq!(table.rows.len(), 5);
        for v in [0.2, 0.5, 1.0] {
            let value = table.value(&[("v", v)], "g").unwrap();
            assert!(
                (value - g).abs() < 1e-5 * g,
                "{job:?}: g = {value}, not {g}"
            );
        }
    }
    assert_eq!(
        entries(&options.out),
        [
            "tc_resistor_res_typ_27C.csv",
            "tc_resistor_res_typ_85C.csv",
            "tc_resistor_res_typ_m20C.csv"
        ]
    );
}

#[test]
fn manifest_command_runs_a_job() {
    eprintln!("characterise: run one job through its manifest command, in a folder named with a space and a quote");
    let _turn = ngspice_turn();
    let root = tempfile::tempdir().unwrap();
    let build = root.path().join("build 'one'");
    let selected = selected(&TC_RESISTOR);
    characterise::prepare(&options(&build), &selected).unwrap();
    let row = manifest(&build).remove(1);
    let folder = format!(
        "{}/build '\\''one'\\''/characterise/tc_resistor_res_typ_27C",
        root.path().display()
    );
    eprintln!("characterise:   {}", row[6]);
    assert!(
        row[6].starts_with(&format!("cd '{folder}' && ")),
        "{}",
        row[6]
    );
    let status = Command::new("sh")
        .args(["-c", &row[6]])
        .env("PDK_ROOT", pdk_root())
        .status()
        .unwrap();
    assert!(status.success());
    let run = characterise::finished_run(Path::new(&row[5])).unwrap();
    let point = &output::records(&run.stdout, "point").unwrap()[0];
    assert_eq!(output::field(point, "v").unwrap(), 1.0);
    assert_eq!(output::field(point, "i").unwrap(), -0.001);
}

#[test]
fn collect_refuses_every_failed_job_and_writes_nothing() {
    eprintln!("characterise: write_tables over written runs with one fault each");
    let faults: [(&str, fn(&Path)); 6] = [
        ("non-zero status", |folder| {
            write(&folder.join("ngspice.status"), "1\n")
        }),
        ("error line", |folder| {
            write(
                &folder.join("ngspice.err"),
                "Error: &nosuch: no such variable.\n",
            )
        }),
        ("no done line", |folder| {
            write(
                &folder.join("ngspice.out"),
                &good_stdout().replace("limen done\n", ""),
            )
        }),
        ("no status file", |folder| {
            std::fs::remove_file(folder.join("ngspice.status")).unwrap()
        }),
        ("no data file", |folder| {
            std::fs::remove_file(folder.join("sweep.dat")).unwrap()
        }),
        ("garbled data", |folder| {
            write(
                &folder.join("sweep.dat"),
                " v-sweep i(V1)\n 2.0e-01 -2.O0e-04\n",
            )
        }),
    ];
    for (what, fault) in faults {
        eprintln!("characterise:   {what} in tc_resistor_res_typ_85C");
        let build = tempfile::tempdir().unwrap();
        let selected = selected(&TC_RESISTOR);
        let folders = characterise::prepare(&options(build.path()), &selected).unwrap();
        for folder in &folders {
            write_good_run(folder);
        }
        fault(&folders[2]);
        let out = build.path().join("tables");
        std::fs::create_dir(&out).unwrap();
        let error = characterise::write_tables(&selected, &folders, &out).unwrap_err();
        eprintln!("characterise:   {error}");
        let message = error.to_string();
        assert!(
            message.contains("1 of 3 jobs failed (tc_resistor_res_typ_85C)"),
            "{message}"
        );
        assert!(
            entries(&out).is_empty(),
            "{what}: wrote {:?}",
            entries(&out)
        );
    }
}

#[test]
fn collect_of_good_runs_writes_every_table() {
    eprintln!("characterise: write_tables over written good runs");
    let build = tempfile::tempdir().unwrap();
    let selected = selected(&TC_RESISTOR);
    let folders = characterise::prepare(&options(build.path()), &selected).unwrap();
    for folder in &folders {
        write_good_run(folder);
    }
    let out = build.path().join("tables");
    let written = characterise::write_tables(&selected, &folders, &out).unwrap();
    assert_eq!(written.len(), TEMPERATURES.len());
    for ((_, job), path) in selected.iter().zip(&written) {
        let table = Table::read(path).unwrap();
        assert_eq!(table.title, job.table_title());
        assert_eq!(table.columns, ["v", "g"]);
        assert_eq!(table.rows[0], [0.2, 1e-3]);
        assert_eq!(table.value(&[("v", 0.5)], "g").unwrap(), 1e-3);
    }
}

#[test]
fn collect_refuses_a_table_without_rows() {
    eprintln!("characterise: write_tables when the family gives empty tables");
    let family = TcResistor {
        sections: &["res_typ"],
        empty: true,
    };
    let build = tempfile::tempdir().unwrap();
    let selected = selected(&family);
    let folders = characterise::prepare(&options(build.path()), &selected).unwrap();
    for folder in &folders {
        write_good_run(folder);
    }
    let out = build.path().join("tables");
    let error = characterise::write_tables(&selected, &folders, &out).unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(error.to_string().contains("3 of 3 jobs failed"), "{error}");
    assert!(!out.exists());
}

// Worker pool

const POOL_GOOD: &str = "pool case: divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
echo \"limen point v=$&v(b)\"
echo \"limen done\"
quit 0
.endc
.end
";

const POOL_NO_INCLUDE: &str = "pool case: missing include
.include nosuchfile.inc
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
echo \"limen done\"
quit 0
.endc
.end
";

const POOL_SINGULAR: &str = "pool case: two sources in parallel
V1 a 0 1
V2 a 0 2
.control
set num_threads=1
op
echo \"limen done\"
quit 0
.endc
.end
";

#[test]
fn pool_leaves_output_and_status_in_every_folder() {
    eprintln!("characterise: run_all on four tiny decks with two workers");
    let _turn = ngspice_turn();
    let root = tempfile::tempdir().unwrap();
    let cases = [
        ("good_a", POOL_GOOD.to_string()),
        ("no_include", POOL_NO_INCLUDE.to_string()),
        ("good_b", POOL_GOOD.replace("3k", "1k")),
        ("singular", POOL_SINGULAR.to_string()),
    ];
    let mut folders = Vec::new();
    let mut names = Vec::new();
    for (name, deck) in cases {
        let folder = root.path().join(name);
        std::fs::create_dir(&folder).unwrap();
        write(&folder.join("deck.cir"), &deck);
        folders.push(folder);
        names.push(name.to_string());
    }
    pool::run_all(&folders, &names, 2, &pdk_root());

    for folder in &folders {
        assert_eq!(
            entries(folder),
            ["deck.cir", "ngspice.err", "ngspice.out", "ngspice.status"]
        );
    }

    // Good decks pass and print their node voltage
    for (index, v) in [(0, 0.75), (2, 0.5)] {
        let run = characterise::finished_run(&folders[index]).unwrap();
        let point = &output::records(&run.stdout, "point").unwrap()[0];
        assert_eq!(output::field(point, "v").unwrap(), v);
    }

    // A missing include ends ngspice with status 1
    assert_eq!(read(&folders[1].join("ngspice.status")), "1\n");
    let error = characterise::finished_run(&folders[1])
        .err()
        .expect("finished_run accepted the folder");
    eprintln!("characterise:   no_include: {error}");
    assert!(error.to_string().contains("status '1'"), "{error}");

    // A failed operating point ends with status 0 and error lines
    assert_eq!(read(&folders[3].join("ngspice.status")), "0\n");
    let error = characterise::finished_run(&folders[3])
        .err()
        .expect("finished_run accepted the folder");
    eprintln!("characterise:   singular: {error}");
    assert!(
        error.to_string().contains("ngspice reported 'Error:"),
        "{error}"
    );
}

#[test]
fn finished_run_refuses_a_folder_without_output() {
    eprintln!("characterise: finished_run on an empty folder");
    let folder = tempfile::tempdir().unwrap();
    let error = characterise::finished_run(folder.path())
        .err()
        .expect("finished_run accepted the folder");
    eprintln!("characterise:   {error}");
    assert!(matches!(error, Error::Read { .. }), "{error}");
    assert!(error.to_string().contains("ngspice.status"), "{error}");
}

#[test]
fn collect_refuses_jobs_without_their_folders() {
    eprintln!("characterise: write_tables with a folder short");
    let build = tempfile::tempdir().unwrap();
    let selected = selected(&TC_RESISTOR);
    let mut folders = characterise::prepare(&options(build.path()), &selected).unwrap();
    folders.pop();
    let out = build.path().join("tables");
    let error = characterise::write_tables(&selected, &folders, &out).unwrap_err();
    eprintln!("characterise:   {error}");
    assert!(
        error.to_string().contains("3 jobs for 2 run folders"),
        "{error}"
    );
    assert!(!out.exists());
}
