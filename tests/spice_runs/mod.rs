// ngspice runs, points and the sized committed design, shared by the tests that use them
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use limen_sizer::characterise::output::check_run;
use limen_sizer::characterise::spiceinit;
use limen_sizer::error::Error;
use limen_sizer::limits::{Limits, Point};
use limen_sizer::sizing::block::{Choices, Sizes};
use limen_sizer::sizing::dc::{self, Operating};
use limen_sizer::sizing::lookup::Library;
use limen_sizer::sizing::predict::{self, Bench, Figures};
use limen_sizer::sizing::run::{self, Sized};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// One corner and temperature from the committed limits file
#[allow(dead_code)]
pub fn point(corner: &str, temp: i32) -> Point {
    let limits = Limits::load(&root().join("signoff/hfus_lna.limits.toml")).unwrap();
    limits
        .points()
        .into_iter()
        .find(|p| p.corner.name == corner && p.temp == temp)
        .unwrap_or_else(|| panic!("the limits file has no point {corner} {temp} C"))
}

// The typical corner at 27 C
#[allow(dead_code)]
pub fn typical() -> Point {
    point("typical", 27)
}

// A temporary folder holding the kit's start-up file, and PDK_ROOT
#[allow(dead_code)]
pub fn ngspice_folder() -> (tempfile::TempDir, PathBuf) {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so no kit models");
    let folder = tempfile::tempdir().unwrap();
    let init = spiceinit(Path::new(&pdk_root));
    std::fs::copy(&init, folder.path().join(".spiceinit"))
        .unwrap_or_else(|error| panic!("cannot copy {}: {error}", init.display()));
    (folder, PathBuf::from(pdk_root))
}

// Status and output of one ngspice run, which may have failed
#[allow(dead_code)]
pub struct Run {
    pub status: String,
    pub stdout: String,
    pub stderr: String,
}

// Run one deck with one thread, whatever its outcome
pub fn start_ngspice(folder: &Path, pdk_root: &Path, deck: &str, label: &str) -> Run {
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    eprintln!("{label}: running ngspice in {}", folder.display());
    let output = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .env("PDK_ROOT", pdk_root)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|error| panic!("cannot start ngspice: {error}"));
    Run {
        status: output
            .status
            .code()
            .map_or("signal".into(), |c| c.to_string()),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

// Run one deck with one thread and fail on any sign of a failed run
#[allow(dead_code)]
pub fn run_ngspice(folder: &Path, pdk_root: &Path, deck: &str, label: &str) -> String {
    let run = start_ngspice(folder, pdk_root, deck, label);
    check_run(&run.status, &run.stdout, &run.stderr)
        .unwrap_or_else(|error| panic!("{error}\n{}\n{}", run.stdout, run.stderr));
    run.stdout
}

// A bench deck with the lines that signoff puts after its title: temperature, the corner's
// parameters and the given includes
#[allow(dead_code)]
pub fn with_header(deck: &str, point: &Point, temp: i32, includes: &str) -> String {
    let (title, body) = deck.split_once('\n').expect("a deck has a title line");
    let mut header = format!(".temp {temp}\n.param vdd={:e}\n", point.corner.vdd);
    for (name, value) in &point.corner.params {
        header.push_str(&format!(".param {name}={value:e}\n"));
    }
    format!("{title}\n{header}{includes}{body}")
}

// The committed inputs and the design that the size command keeps
#[allow(dead_code)]
pub struct Fixture {
    pub choices: Choices,
    pub limits: Limits,
    pub library: Library,
    pub points: Vec<Point>,
    pub sized: Sized,
}

#[allow(dead_code)]
impl Fixture {
    pub fn point(&self, corner: &str, temp: i32) -> &Point {
        self.points
            .iter()
            .find(|p| p.corner.name == corner && p.temp == temp)
            .unwrap_or_else(|| panic!("the limits file has no point {corner} {temp} C"))
    }

    // DC point and predicted figures of one design at one point
    pub fn solve(&self, point: &Point, sizes: &Sizes) -> Result<(Operating, Figures), Error> {
        let cx = run::context(&self.library, &self.choices, &self.points)?;
        let op = dc::solve(&self.library, point, sizes, &cx.conditions)?;
        let bench = Bench::from_point(point)?;
        let figures = predict::figures(point, sizes, &op, &bench, &self.library)?;
        Ok((op, figures))
    }
}

static FIXTURE: OnceLock<Fixture> = OnceLock::new();

// Size the committed design once for every test of a file, because the search takes about a minute
#[allow(dead_code)]
pub fn fixture() -> &'static Fixture {
    FIXTURE.get_or_init(|| {
        let choices = run::load_choices(&root().join("designs/hfus_lna.toml")).unwrap();
        let limits = Limits::load(&root().join(&choices.limits)).unwrap();
        let library = Library::open(&root().join("tables"));
        let points = limits.points();
        eprintln!("fixture: sizing the committed design");
        let sized = {
            let cx = run::context(&library, &choices, &points).unwrap();
            run::search(&cx, &limits).unwrap()
        };
        eprintln!(
            "fixture: sized at {:.0} dB with {} misses",
            sized.gain_db,
            sized.evaluation.misses().len()
        );
        Fixture {
            choices,
            limits,
            library,
            points,
            sized,
        }
    })
}

// The sized design with P1's width scaled until the predicted IC1 at a point is the given
// factor of its sized value
#[allow(dead_code)]
pub fn move_ic1(f: &Fixture, point: &Point, factor: f64, label: &str) -> Sizes {
    let base = &f.sized.sizes;
    let (op, _) = f.solve(point, base).unwrap();
    let ic1 = op.npn["Q1"].ic;
    let ratio = |k: f64| -> f64 {
        let mut sizes = base.clone();
        sizes.p1.w = base.p1.w * k;
        let (op, _) = f.solve(point, &sizes).unwrap();
        op.npn["Q1"].ic / ic1
    };

    // Secant steps from the share of P1's current that reaches Q1
    let mut k0 = 1.0;
    let mut r0 = 1.0;
    let mut k1 = 1.0 + (factor - 1.0) * ic1 / op.mos["P1"].id;
    let mut r1 = ratio(k1);
    for _ in 0..8 {
        if (r1 - factor).abs() < 1e-5 {
            break;
        }
        let k2 = k1 + (factor - r1) * (k1 - k0) / (r1 - r0);
        (k0, r0) = (k1, r1);
        k1 = k2;
        r1 = ratio(k1);
    }
    assert!(
        (r1 - factor).abs() < 1e-4,
        "P1's width does not move IC1 by {factor}: {r1}"
    );
    eprintln!(
        "{label}:   P1's width times {k1:.5} moves IC1 by {:+.3} %",
        (r1 - 1.0) * 100.0
    );
    let mut sizes = base.clone();
    sizes.p1.w = base.p1.w * k1;
    sizes
}

// Read every "name = number" line, each name printed once
#[allow(dead_code)]
pub fn printed(stdout: &str, label: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in stdout.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let value: f64 = value
            .trim()
            .parse()
            .unwrap_or_else(|_| panic!("{label}: cannot read '{line}'"));
        assert!(
            found.insert(name.to_string(), value).is_none(),
            "{label}: {name} is printed twice"
        );
    }
    found
}
