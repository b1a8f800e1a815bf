// Sizer wall time
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use limen_sizer::limits::Limits;
use limen_sizer::sizing::block::Choices;
use limen_sizer::sizing::lookup::Library;
use limen_sizer::sizing::run;

const SIZE_RUNS: usize = 3;
const EVALUATE_RUNS: usize = 10;

fn report(what: &str, times: &[Duration]) {
    let mean = times.iter().sum::<Duration>().as_secs_f64() / times.len() as f64;
    let least = times.iter().min().unwrap().as_secs_f64();
    println!(
        "bench: {what}: mean {mean:.3} s, least {least:.3} s over {} runs",
        times.len()
    );
}

fn main() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let choices: Choices = run::load_choices(&root.join("designs/hfus_lna.toml")).unwrap();
    let limits = Limits::load(&root.join(&choices.limits)).unwrap();
    let tables: &Path = &root.join("tables");
    let points = limits.points();

    // Whole search, each run on a fresh library as the size command opens it
    let mut sized = None;
    let mut times = Vec::new();
    for k in 1..=SIZE_RUNS {
        let library = Library::open(tables);
        let cx = run::context(&library, &choices, &points).unwrap();
        let start = Instant::now();
        let result = run::search(&cx, &limits).unwrap();
        let elapsed = start.elapsed();
        eprintln!(
            "bench: size run {k} of {SIZE_RUNS}: {:.3} s",
            elapsed.as_secs_f64()
        );
        times.push(elapsed);
        sized = Some(result);
    }
    let sized = sized.unwrap();

    // One evaluation of the sized design at all nine points, first on a fresh library
    let library = Library::open(tables);
    let cx = run::context(&library, &choices, &points).unwrap();
    let start = Instant::now();
    run::evaluate(&cx, &limits, &sized.sizes, true).unwrap();
    let cold = start.elapsed();
    let mut warm = Vec::new();
    for _ in 0..EVALUATE_RUNS {
        let start = Instant::now();
        run::evaluate(&cx, &limits, &sized.sizes, true).unwrap();
        warm.push(start.elapsed());
    }

    println!(
        "bench: sized at {:.0} dB with {} misses at {} points",
        sized.gain_db,
        sized.evaluation.misses().len(),
        points.len()
    );
    report("size (run::search)", &times);
    println!(
        "bench: evaluate at {} points on a fresh library: {:.3} s",
        points.len(),
        cold.as_secs_f64()
    );
    report(
        &format!("evaluate at {} points on a warm library", points.len()),
        &warm,
    );
}
