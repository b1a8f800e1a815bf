// ngspice runs and points shared by the tests that compare with it
use std::path::{Path, PathBuf};
use std::process::Command;

use limen_sizer::characterise::output::check_run;
use limen_sizer::characterise::spiceinit;
use limen_sizer::limits::{Limits, Point};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// The typical corner at 27 C from the committed limits file
#[allow(dead_code)]
pub fn typical() -> Point {
    let limits = Limits::load(&root().join("signoff/hfus_lna.limits.toml")).unwrap();
    limits
        .points()
        .into_iter()
        .find(|p| p.corner.name == "typical" && p.temp == 27)
        .expect("the limits file has no typical point at 27 C")
}

// A temporary folder holding the kit's start-up file, and PDK_ROOT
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
