// MOS parasitics tables
use limen_sizer::characterise::parasitics::{
    Parasitics, AREA_M2, DATA_FILE, LENGTH_M, PERIMETER_M, STEP_V, WIDTH_M,
};
use limen_sizer::characterise::{Family, Job, Run, DECK_END};
use limen_sizer::sizing::lookup::{Diffusion, Library, MosKind};

mod spice_runs;

const AREA_F_M2: f64 = 9e-4;
const PERIMETER_F_M: f64 = 4e-11;
const WIDTH_F_M: f64 = -1.2e-11;
const RG_SQUARE: f64 = 3.3;
const RG_EDGE: f64 = 2e-6;
const RG_CONTACT: f64 = 15.0;
const RBULK: f64 = 200.0;
const RWELL: f64 = 100.0;
const RJUN: f64 = 500.0;
const FRINGE_F: f64 = 1.2e-15;

fn job() -> Job {
    Job {
        device: Parasitics::HV_PMOS.device,
        library: Parasitics::HV_PMOS.library,
        section: "mos_tt",
        temp: 27,
    }
}

// One finger's gate resistance, which the kit's model gives as lp_rg for ng fingers
// divided by ng plus the contact part times ng
fn lp_rg(w: f64, ng: f64) -> f64 {
    let finger = w / ng;
    RG_SQUARE * finger / LENGTH_M + RG_EDGE / LENGTH_M + ng * RG_CONTACT
}

// Junction capacitance of a drawn area, perimeter and width, falling with reverse bias
fn junction(area: f64, perimeter: f64, width: f64, vdb: f64) -> f64 {
    let scale = 1.0 / (1.0 + vdb / 0.8).sqrt();
    scale * (AREA_F_M2 * area + PERIMETER_F_M * perimeter + WIDTH_F_M * width)
}

// Columns of a run of the hv pmos deck, every instance known in closed form
fn sweep_text(points: usize, garble: Option<&str>) -> String {
    let family = Parasitics::HV_PMOS;
    let mut names = vec!["v-sweep".to_string(), "v(d)".to_string()];
    for k in 1..=4 {
        names.push(family.vector(k, "cjd"));
    }
    for name in ["lp_rg", "lp_rbulk", "lp_rwell", "lp_rjund"] {
        names.push(family.vector(1, name));
    }
    names.push(family.vector(4, "lp_rg"));
    names.push(family.vector(5, "lp_rg"));
    names.push(family.vector(1, "lp_cfr"));
    names.push(family.vector(5, "lp_cfr"));
    if let Some(name) = garble {
        names.retain(|n| n != name);
    }
    let mut text = names.join(" ") + "\n";
    for step in 0..points {
        let vdb = STEP_V * step as f64;
        let mut row = vec![-vdb, -vdb];
        let instances = [
            (WIDTH_M, AREA_M2, PERIMETER_M),
            (WIDTH_M, 2.0 * AREA_M2, PERIMETER_M),
            (WIDTH_M, AREA_M2, 2.0 * PERIMETER_M),
            (2.0 * WIDTH_M, AREA_M2, PERIMETER_M),
        ];
        for (w, area, perimeter) in instances {
            row.push(junction(area, perimeter, w, vdb));
        }
        row.push(lp_rg(WIDTH_M, 1.0));
        row.push(RBULK);
        row.push(RWELL);
        row.push(RJUN);
        row.push(lp_rg(2.0 * WIDTH_M, 1.0));
        row.push(lp_rg(2.0 * WIDTH_M, 2.0));
        row.push(FRINGE_F);
        row.push(FRINGE_F / 2.0);
        if garble.is_some() {
            row.pop();
        }
        let cells: Vec<String> = row.iter().map(|v| format!("{v:.12e}")).collect();
        text += &cells.join(" ");
        text.push('\n');
    }
    text
}

fn points() -> usize {
    (Parasitics::HV_PMOS.reverse_v / STEP_V).round() as usize + 1
}

fn run_with(text: Option<&str>) -> (tempfile::TempDir, Run) {
    let folder = tempfile::tempdir().unwrap();
    if let Some(text) = text {
        std::fs::write(folder.path().join(DATA_FILE), text).unwrap();
    }
    let run = Run {
        folder: folder.path().to_path_buf(),
        stdout: "limen done\n".into(),
        stderr: String::new(),
    };
    (folder, run)
}

fn assert_near(what: &str, value: f64, expected: f64) {
    eprintln!("parasitics tables: {what} = {value:.6e}, expected {expected:.6e}");
    assert!(
        (value - expected).abs() <= 1e-6 * expected.abs().max(1e-30),
        "{what} is {value}, not {expected}"
    );
}

#[test]
fn deck_sets_the_diffusions_and_sweeps_the_drain_into_reverse_bias() {
    let deck = Parasitics::HV_PMOS.deck(&job());
    eprintln!("parasitics tables: deck\n{deck}");
    assert!(deck.starts_with(&job().deck_header()));
    assert!(deck.ends_with(DECK_END));
    assert!(deck.contains("set num_threads=1"));
    assert!(deck.contains("x1 d 0 0 0 sg13_hv_pmos w=1e-5 l=1e-6 ng=1 as=3.4e-12 ad=3.4e-12"));
    assert!(deck.contains("x5 d 0 0 0 sg13_hv_pmos w=2e-5 l=1e-6 ng=2"));
    assert!(deck.contains("dc vd 0 -3.6 -0.1\n"));
    assert!(!deck.to_lowercase().contains(" m="));
    let nmos = Parasitics::HV_NMOS.deck(&Job {
        device: Parasitics::HV_NMOS.device,
        ..job()
    });
    assert!(nmos.contains("dc vd 0 3.6 0.1\n"));
}

#[test]
fn table_recovers_known_junction_and_resistance_parts() {
    let (_folder, run) = run_with(Some(&sweep_text(points(), None)));
    let table = Parasitics::HV_PMOS.table(&job(), &run).unwrap();
    assert_eq!(table.rows.len(), points());
    for (index, row) in table.rows.iter().enumerate() {
        let value = |name: &str| row[table.column(name).unwrap()];
        let vdb = value("vdb_v");
        assert!((vdb - STEP_V * index as f64).abs() < 1e-12);
        let scale = 1.0 / (1.0 + vdb / 0.8).sqrt();
        if index == 0 || index == points() - 1 {
            assert_near("c_area_f_m2", value("c_area_f_m2"), AREA_F_M2 * scale);
            assert_near("c_perimeter_f_m", value("c_perimeter_f_m"), PERIMETER_F_M * scale);
            assert_near("c_width_f_m", value("c_width_f_m"), WIDTH_F_M * scale);
            assert_near("rg_square_ohm", value("rg_square_ohm"), RG_SQUARE);
            assert_near("rg_edge_ohm_m", value("rg_edge_ohm_m"), RG_EDGE);
            assert_near("rg_contact_ohm", value("rg_contact_ohm"), RG_CONTACT);
            assert_near("rbulk_ohm_m", value("rbulk_ohm_m"), RBULK * WIDTH_M);
            assert_near("rwell_ohm_m", value("rwell_ohm_m"), RWELL * WIDTH_M);
            assert_near("rjun_ohm", value("rjun_ohm"), RJUN * WIDTH_M / LENGTH_M);
            assert_near("cfr_one_f", value("cfr_one_f"), FRINGE_F);
            assert_near("cfr_two_f", value("cfr_two_f"), FRINGE_F);
        }
    }
}

#[test]
fn missing_short_or_garbled_runs_fail() {
    let family = Parasitics::HV_PMOS;
    let expect_error = |text: Option<&str>, words: &[&str]| {
        let (_folder, run) = run_with(text);
        let error = family.table(&job(), &run).unwrap_err().to_string();
        eprintln!("parasitics tables: refused: {error}");
        for word in words {
            assert!(error.contains(word), "'{error}' does not name '{word}'");
        }
    };
    expect_error(None, &[DATA_FILE]);
    expect_error(Some(&sweep_text(points() - 1, None)), &["bias points"]);
    expect_error(
        Some(&sweep_text(points(), Some(&family.vector(5, "lp_rg")))),
        &["lp_rg"],
    );
    let zero_junction = sweep_text(points(), None).replacen(
        &format!(" {:.12e} ", junction(AREA_M2, PERIMETER_M, WIDTH_M, 0.0)),
        " 0.000000000000e0 ",
        1,
    );
    expect_error(Some(&zero_junction), &["capacitances and resistances"]);
}

#[test]
fn diffusions_follow_the_kit_formulas() {
    // Take the kit subcircuit's as, ad, ps and pd for z1 = 0.34 um and z2 = 0.38 um
    let cases = [
        (10e-6, 1, 3.4e-12, 3.4e-12, 20.68e-6, 20.68e-6),
        (20e-6, 2, 6.8e-12, 3.8e-12, 41.36e-6, 20.76e-6),
        (30e-6, 3, 7.2e-12, 7.2e-12, 41.44e-6, 41.44e-6),
    ];
    for (w, ng, source_area, drain_area, source_perimeter, drain_perimeter) in cases {
        let d = Diffusion::of(w, ng);
        eprintln!("parasitics tables: w = {w:e}, ng = {ng}: {d:?}");
        assert_near("as", d.r#as, source_area);
        assert_near("ad", d.ad, drain_area);
        assert_near("ps", d.ps, source_perimeter);
        assert_near("pd", d.pd, drain_perimeter);
    }
}

#[test]
fn junction_lookup_past_the_sweep_fails() {
    let library = Library::open(&spice_runs::root().join("tables"));
    let point = spice_runs::typical();
    for reverse_v in [-0.04, 0.0, 3.6, 3.64] {
        let found = library.parasitics(&point, MosKind::HvPmos, reverse_v).unwrap();
        eprintln!("parasitics tables: {reverse_v} V: {found:?}");
        assert!(found.area > 0.0 && found.perimeter > 0.0);
    }
    for reverse_v in [-0.06, 3.66, f64::NAN] {
        let error = library
            .parasitics(&point, MosKind::HvPmos, reverse_v)
            .unwrap_err()
            .to_string();
        eprintln!("parasitics tables: {reverse_v} V refused: {error}");
        assert!(error.contains("outside the range"));
    }
}
