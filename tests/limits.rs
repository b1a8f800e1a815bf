// Limits file
mod common;

use std::path::{Path, PathBuf};

use limen_sizer::error::Error;
use limen_sizer::limits::{Bound, Limits, Row};
use limen_sizer::sizing::lookup::Library;
use limen_sizer::sizing::run;

use common::case;

fn committed() -> Limits {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/hfus_lna.limits.toml");
    eprintln!("limits: reading {}", path.display());
    Limits::load(&path).unwrap()
}

// Load a case and expect an error that names the file and every word
fn expect_refusal(name: &str, words: &[&str]) -> Error {
    let path = case(name);
    let error = Limits::load(&path).unwrap_err();
    let message = error.to_string();
    eprintln!("limits: {name}: {message}");
    assert!(message.contains(name), "'{message}' does not name {name}");
    for word in words {
        assert!(message.contains(word), "'{message}' lacks '{word}'");
    }
    error
}

#[test]
fn committed_file_has_three_corners_and_nine_points() {
    let limits = committed();
    assert_eq!(limits.kind, "analog");
    assert_eq!(limits.kit, "ihp-sg13g2");

    // Corners with their kit sections and supplies
    let corners: Vec<(&str, &str, &str, &str, &str, f64)> = limits
        .corners
        .iter()
        .map(|c| {
            (
                c.name.as_str(),
                c.mos.as_str(),
                c.hbt.as_str(),
                c.res.as_str(),
                c.cap.as_str(),
                c.vdd,
            )
        })
        .collect();
    eprintln!("limits:   corners {corners:?}");
    assert_eq!(
        corners,
        [
            ("typical", "mos_tt", "hbt_typ", "res_typ", "cap_typ", 3.3),
            ("slow", "mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 3.135),
            ("fast", "mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 3.465),
        ]
    );
    for corner in &limits.corners {
        assert_eq!(corner.param("rsource").unwrap(), 50.0, "{}", corner.name);
        assert_eq!(corner.param("f_nf").unwrap(), 80e6, "{}", corner.name);
    }

    // Nine points, corner by corner, each corner from cold to hot
    let points = limits.points();
    let labels: Vec<String> = points.iter().map(|p| p.label()).collect();
    eprintln!("limits:   points {labels:?}");
    assert_eq!(
        labels,
        [
            "typical -20 C",
            "typical 27 C",
            "typical 85 C",
            "slow -20 C",
            "slow 27 C",
            "slow 85 C",
            "fast -20 C",
            "fast 27 C",
            "fast 85 C",
        ]
    );
    assert_eq!(points[1].temp_k(), 300.15);
    assert_eq!(points[3].corner.vdd, 3.135);
}

#[test]
fn committed_file_has_every_row_with_its_bound() {
    let limits = committed();
    let rows: Vec<(&str, Bound, &str, bool)> = limits
        .rows
        .iter()
        .map(|r| (r.name.as_str(), r.bound, r.unit.as_str(), r.stretch))
        .collect();
    for row in &rows {
        eprintln!("limits:   row {row:?}");
    }
    assert_eq!(
        rows,
        [
            ("gain", Bound::Min(14.0), "dB", false),
            ("bandwidth", Bound::Min(200.0), "MHz", false),
            ("s11", Bound::Max(-12.0), "dB", false),
            ("noise_figure", Bound::Max(3.5), "dB", false),
            ("hd2", Bound::Max(-45.0), "dBc", false),
            ("supply_current", Bound::Max(10.0), "mA", false),
            ("hbt_vce", Bound::Max(1.5), "V", false),
            ("noise_figure_mismatch", Bound::Max(3.5), "dB", false),
            ("area", Bound::Max(40000.0), "um2", true),
            ("psrr", Bound::Min(30.0), "dB", true),
        ]
    );

    // Per-point rows name the three temperatures; the mismatch and area rows name none
    for row in &limits.rows {
        let expected: &[i32] = match row.name.as_str() {
            "noise_figure_mismatch" | "area" => &[],
            _ => &[-20, 27, 85],
        };
        assert_eq!(row.temps, expected, "{}", row.name);
    }
    assert_eq!(
        limits.row("noise_figure_mismatch").unwrap().samples,
        Some(40)
    );
    let error = limits.row("nosuchrow").unwrap_err().to_string();
    eprintln!("limits:   {error}");
    assert!(error.contains("nosuchrow"), "{error}");
}

// A value 1e-9 of the limit's scale inside or outside the limit
fn step(row: &Row) -> f64 {
    1e-9 * row.limit().abs().max(1.0)
}

fn check_value(row: &Row, value: f64, holds: bool, margin: f64) {
    let got = row.margin(value);
    eprintln!(
        "limits:   {} ({:?}) at {value:.12e}: margin {got:.3e}, holds {}",
        row.name,
        row.bound,
        row.holds(value)
    );
    assert_eq!(row.holds(value), holds, "{} at {value}", row.name);
    assert!(
        (got - margin).abs() <= 1e-3 * margin.abs(),
        "{} at {value}: margin {got}, expected {margin}",
        row.name
    );
}

#[test]
fn margin_just_inside_and_just_outside_each_limit() {
    let limits = committed();
    let mut kinds = (0, 0);
    for row in &limits.rows {
        let (limit, d) = (row.limit(), step(row));
        match row.bound {
            Bound::Min(_) => {
                kinds.0 += 1;
                check_value(row, limit + d, true, d);
                check_value(row, limit - d, false, -d);
            }
            Bound::Max(_) => {
                kinds.1 += 1;
                check_value(row, limit - d, true, d);
                check_value(row, limit + d, false, -d);
            }
        }

        // The limit itself holds, with no room left
        assert_eq!(row.margin(limit), 0.0, "{}", row.name);
        assert!(row.holds(limit), "{}", row.name);
    }
    assert!(kinds.0 >= 2 && kinds.1 >= 2, "min and max rows {kinds:?}");
}

#[test]
fn value_that_is_not_a_number_never_holds() {
    let limits = committed();
    for name in ["gain", "s11"] {
        let row = limits.row(name).unwrap();
        for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            eprintln!("limits:   {name} at {value}: holds {}", row.holds(value));
            assert!(!row.holds(value), "{name} holds at {value}");
        }
    }
}

#[test]
fn garbled_toml_is_refused_with_its_line() {
    let error = expect_refusal(
        "limits_garbled.toml",
        &["not a valid limits file", "line 12"],
    );
    assert!(matches!(error, Error::Invalid(_)), "{error:?}");
}

#[test]
fn row_with_both_min_and_max_is_refused() {
    expect_refusal(
        "limits_both_bounds.toml",
        &["row 'gain'", "one finite min or max"],
    );
}

#[test]
fn row_with_neither_min_nor_max_is_refused() {
    expect_refusal(
        "limits_no_bound.toml",
        &["row 'noise_figure'", "one finite min or max"],
    );
}

#[test]
fn process_that_is_not_a_mos_corner_is_refused() {
    expect_refusal(
        "limits_process.toml",
        &[
            "corner 'typical'",
            "process 'typical'",
            "tt, ss, ff, sf or fs",
        ],
    );
}

#[test]
fn missing_file_is_refused() {
    let error = expect_refusal("limits_absent.toml", &["cannot read"]);
    assert!(matches!(error, Error::Read { .. }), "{error:?}");
}

#[test]
fn corner_without_rsource_fails_where_it_is_used() {
    let path = case("limits_no_rsource.toml");
    eprintln!("limits: reading {}", path.display());
    let limits = Limits::load(&path).unwrap();
    let corner = &limits.corners[0];
    assert_eq!(corner.param("rload").unwrap(), 10000.0);
    let error = corner.param("rsource").unwrap_err().to_string();
    eprintln!("limits:   Corner::param: {error}");
    assert!(
        error.contains("'typical'") && error.contains("'rsource'"),
        "{error}"
    );

    // The sizer's context reads rsource at the design point and must fail the same way
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let choices = run::load_choices(&root.join("designs/hfus_lna.toml")).unwrap();
    let library = Library::open(&root.join("tables"));
    let points = limits.points();
    let error = match run::context(&library, &choices, &points) {
        Ok(_) => panic!("the context was made without rsource"),
        Err(error) => error.to_string(),
    };
    eprintln!("limits:   run::context: {error}");
    assert!(error.contains("'rsource'"), "{error}");
}
