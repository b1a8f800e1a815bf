// Worker pool for ngspice runs
use std::fs::File;
use std::io::{IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::kit;

// Run ngspice once in one folder, leaving ngspice.out, ngspice.err and ngspice.status
fn run_one(folder: &Path, pdk_root: &Path) -> String {
    let files = File::create(folder.join("ngspice.out"))
        .and_then(|out| File::create(folder.join("ngspice.err")).map(|err| (out, err)));
    let status = match files {
        Err(error) => format!("cannot write output: {error}"),
        Ok((out, err)) => {
            let result = Command::new("ngspice")
                .args(["-b", "deck.cir"])
                .current_dir(folder)
                .env("PDK", kit::KIT)
                .env("PDK_ROOT", pdk_root)
                .env("OMP_NUM_THREADS", "1")
                .stdin(Stdio::null())
                .stdout(out)
                .stderr(err)
                .status();
            match result {
                Ok(status) => match status.code() {
                    Some(code) => code.to_string(),
                    None => "killed by a signal".to_string(),
                },
                Err(error) => format!("cannot start ngspice: {error}"),
            }
        }
    };
    let _ = std::fs::write(folder.join("ngspice.status"), format!("{status}\n"));
    status
}

// Draw the progress bar, or a line a job where stderr is not a terminal
fn progress(done: usize, total: usize, name: &str, status: &str) {
    let mut err = std::io::stderr().lock();
    let note = if status == "0" {
        String::new()
    } else {
        format!(" (status {status})")
    };
    if std::io::stderr().is_terminal() {
        let width = 30;
        let filled = width * done / total.max(1);
        let _ = write!(
            err,
            "\rcharacterise: [{}{}] {done}/{total} {name}{note}\x1b[K",
            "#".repeat(filled),
            ".".repeat(width - filled)
        );
        if done == total {
            let _ = writeln!(err);
        }
    } else {
        let _ = writeln!(err, "characterise: {done}/{total} {name}{note}");
    }
}

// Run every folder's deck on a pool of workers, one ngspice run each
pub fn run_all(folders: &[PathBuf], names: &[String], workers: usize, pdk_root: &Path) {
    let next = AtomicUsize::new(0);
    let done = Mutex::new(0usize);
    let workers = workers.max(1).min(folders.len().max(1));
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= folders.len() {
                    break;
                }
                let status = run_one(&folders[index], pdk_root);
                let mut count = done.lock().unwrap();
                *count += 1;
                progress(*count, folders.len(), &names[index], &status);
            });
        }
    });
}
