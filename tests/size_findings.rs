// Design review findings against the sizer
use std::process::Command;

use limen_sizer::error::Error;
use limen_sizer::limits::{Limits, Point};
use limen_sizer::sizing::accept::{self, Prediction};
use limen_sizer::sizing::block::Sizes;
use limen_sizer::sizing::dc::{self, Operating};
use limen_sizer::sizing::laws::{self, Knobs};
use limen_sizer::sizing::lookup::{Library, MosKind};
use limen_sizer::sizing::nodal::Complex;
use limen_sizer::sizing::predict::{self, Bench, Figures};
use limen_sizer::sizing::run;

mod spice_runs;
use spice_runs::{fixture, root, Fixture};

// Input match at typical 27 C: IC1, Zin and S11 at the noise frequency, and the band's worst S11
struct Match {
    ic1: f64,
    gm1: f64,
    zin: Complex,
    s11_db: f64,
    s11_band_db: f64,
}

fn input_match(f: &Fixture, sizes: &Sizes) -> Match {
    let point = f.point("typical", 27);
    let (op, figures) = f.solve(point, sizes).unwrap();
    let bench = Bench::from_point(point).unwrap();
    let net = predict::network(point, sizes, &op, &bench, &f.library).unwrap();
    let (_, s11) = predict::gain_s11(&net, &bench, bench.f_nf).unwrap();
    let zin = (Complex::ONE + s11) / (Complex::ONE - s11);
    let m = Match {
        ic1: op.npn["Q1"].ic,
        gm1: op.npn["Q1"].gm,
        zin: zin.scale(bench.rsource),
        s11_db: s11.db(),
        s11_band_db: figures.s11_max_db,
    };
    eprintln!(
        "findings:   IC1 {:.4} mA, P1 {:.4} mA, Zin {:.2} {:+.2}j ohm, S11 {:.3} dB at {:.0} MHz, {:.3} dB worst over the band",
        m.ic1 * 1e3,
        op.mos["P1"].id * 1e3,
        m.zin.re,
        m.zin.im,
        m.s11_db,
        bench.f_nf / 1e6,
        m.s11_band_db
    );
    m
}

// Scale P1's width until IC1 is the given factor of its sized value
fn move_ic1(f: &Fixture, factor: f64) -> Match {
    let sizes = spice_runs::move_ic1(f, f.point("typical", 27), factor, "findings");
    input_match(f, &sizes)
}

// S11 at the sized design and with IC1 moved 2 % either way
fn ic1_moves() -> (Match, Match, Match) {
    let f = fixture();
    eprintln!("findings: finding 10, S11 against IC1 at typical 27 C");
    let sized = input_match(f, &f.sized.sizes);
    let up = move_ic1(f, 1.02);
    let down = move_ic1(f, 0.98);
    eprintln!(
        "findings:   S11 moves {:+.3} dB for +2 % and {:+.3} dB for -2 % of IC1 at {:.0} MHz ({:+.3} and {:+.3} dB over the band)",
        up.s11_db - sized.s11_db,
        down.s11_db - sized.s11_db,
        Bench::from_point(f.point("typical", 27)).unwrap().f_nf / 1e6,
        up.s11_band_db - sized.s11_band_db,
        down.s11_band_db - sized.s11_band_db
    );
    (sized, up, down)
}

// Side of the match: above it where Re(Zin)^2 - Im(Zin)^2 exceeds RS^2, so more IC1 brings Zin closer
fn above_the_match(zin: Complex) -> bool {
    let rs = fixture()
        .point("typical", 27)
        .corner
        .param("rsource")
        .unwrap();
    zin.re * zin.re - zin.im * zin.im > rs * rs
}

#[test]
#[ignore = "listed miss: Re(Zin) was expected to move by about 2 % of 1/gm1 for 2 % of IC1; the committed design runs IC1 at 1.87 mA, where 1/gm1 is 16.6 ohm against a Zin of 43.8 + 17.1j ohm, and 2 % of IC1 moves Zin by 0.16 ohm, 0.48 of 2 % of 1/gm1"]
fn s11_follows_ic1_on_its_side_of_the_match() {
    let (sized, up, down) = ic1_moves();

    // More IC1 lowers the input resistance, by about 2 % of 1/gm1
    assert!(
        up.zin.re < sized.zin.re && sized.zin.re < down.zin.re,
        "Re(Zin) {:.3}, {:.3}, {:.3} ohm for IC1 -2 %, 0, +2 %",
        down.zin.re,
        sized.zin.re,
        up.zin.re
    );
    let expected = 0.02 / sized.gm1;
    for (name, moved) in [("+2 %", &up), ("-2 %", &down)] {
        let ohms = (moved.zin - sized.zin).abs();
        eprintln!("findings:   {name} of IC1 moves Zin by {ohms:.3} ohm, against {expected:.3} ohm for 2 % of 1/gm1");
        assert!(
            (0.5..=2.0).contains(&(ohms / expected)),
            "{name} of IC1 moves Zin by {ohms} ohm, against {expected} ohm"
        );
    }

    // S11 improves towards the match and worsens away from it; a move that crosses the match is skipped
    let above = above_the_match(sized.zin);
    eprintln!(
        "findings:   Zin lies {} the match",
        if above { "above" } else { "below" }
    );
    let mut checked = 0;
    for (name, moved, towards) in [("+2 %", &up, above), ("-2 %", &down, !above)] {
        if above_the_match(moved.zin) != above {
            eprintln!("findings:   {name} of IC1 crosses the match");
            continue;
        }
        checked += 1;
        if towards {
            assert!(
                moved.s11_db < sized.s11_db,
                "S11 {} dB for {name} of IC1 against {} dB",
                moved.s11_db,
                sized.s11_db
            );
        } else {
            assert!(
                moved.s11_db > sized.s11_db,
                "S11 {} dB for {name} of IC1 against {} dB",
                moved.s11_db,
                sized.s11_db
            );
        }
    }
    assert!(checked > 0);
}

// The move away from the match is the one judged, because a move towards it can cross the match
#[test]
#[ignore = "listed miss: S11 was expected to move 0.5 to 4 dB for 2 % of IC1 near the match; the sized design sits at Zin 43.8 + 17.1j ohm (S11 -14.4 dB at 80 MHz), where the reactance holds S11 and 2 % of IC1 moves it about 0.03 dB"]
fn s11_moves_about_1_5_db_for_2_percent_of_ic1() {
    let (sized, up, down) = ic1_moves();
    let (name, away) = if above_the_match(sized.zin) {
        ("-2 %", &down)
    } else {
        ("+2 %", &up)
    };
    let shift = away.s11_db - sized.s11_db;
    eprintln!("findings:   S11 moves {shift:+.3} dB for {name} of IC1, away from the match");
    assert!(
        (0.5..=4.0).contains(&shift),
        "S11 moves {shift:.3} dB for {name} of IC1 at Zin {:.2} {:+.2}j ohm (S11 {:.2} dB)",
        sized.zin.re,
        sized.zin.im,
        sized.s11_db
    );
}

#[test]
fn lookups_past_the_tables_fail() {
    let library = Library::open(&root().join("tables"));
    let limits = Limits::load(&root().join("signoff/hfus_lna.limits.toml")).unwrap();
    let points = limits.points();
    let point = points.iter().find(|p| p.label() == "typical 27 C").unwrap();
    eprintln!(
        "findings: finding 11, lookups at the edges of the tables at {}",
        point.label()
    );

    let refused = |what: &str, result: Result<f64, Error>, words: &[&str]| {
        let error = result.unwrap_err();
        eprintln!("findings:   {what}: {error}");
        assert!(matches!(error, Error::Lookup(_)), "{what}: {error:?}");
        for word in words {
            assert!(
                error.to_string().contains(word),
                "{what}: '{error}' lacks '{word}'"
            );
        }
    };
    let read = |what: &str, result: Result<f64, Error>| {
        let value = result.unwrap();
        eprintln!("findings:   {what}: {value:.4}");
    };

    // npn13G2 above 3.98 mA per unit, whole device and unit
    read(
        "npn13G2 Nx = 1 at 3.9 mA, VCE 0.6 V",
        library.npn(point, 1.0, 0.6, 3.9e-3).map(|d| d.vbe),
    );
    refused(
        "npn13G2 Nx = 1 at 4.5 mA",
        library.npn(point, 1.0, 0.9, 4.5e-3).map(|d| d.vbe),
        &["ic_unit_a", "outside the range"],
    );
    refused(
        "npn13G2 Nx = 4 at 16.5 mA",
        library.npn(point, 4.0, 0.9, 16.5e-3).map(|d| d.vbe),
        &["Nx = 4", "ic_unit_a", "outside the range"],
    );

    // npn13G2 below its least VCE
    refused(
        "npn13G2 at VCE 0.5 V",
        library.npn(point, 1.0, 0.5, 1e-3).map(|d| d.vbe),
        &["vce_v = 0.5", "outside the range 0.6 to 1.2"],
    );

    // hv MOS past the body bias and drain voltage of the sweep
    read(
        "sg13_hv_nmos at VSB 2.4 V",
        library
            .mos(point, MosKind::HvNmos, 10e-6, 0.45e-6, 1.0, 2.4, 1e-3)
            .map(|m| m.vgs),
    );
    refused(
        "sg13_hv_nmos at VSB 2.5 V",
        library
            .mos(point, MosKind::HvNmos, 10e-6, 0.45e-6, 1.0, 2.5, 1e-3)
            .map(|m| m.vgs),
        &["vsb_v = 2.5", "outside the range 0 to 2.4"],
    );
    refused(
        "sg13_hv_pmos at VSB 2.5 V",
        library
            .mos(point, MosKind::HvPmos, 10e-6, 0.45e-6, 1.0, 2.5, 1e-3)
            .map(|m| m.vgs),
        &["vsb_v = 2.5"],
    );
    refused(
        "sg13_hv_nmos at VDS 3.4 V",
        library
            .mos(point, MosKind::HvNmos, 10e-6, 0.45e-6, 3.4, 0.0, 1e-3)
            .map(|m| m.vgs),
        &["vds_v = 3.4"],
    );
}

#[test]
fn size_with_a_table_missing_fails_and_names_it() {
    let folder = tempfile::tempdir().unwrap();
    let tables = folder.path().join("tables");
    std::fs::create_dir(&tables).unwrap();
    let missing = "npn13G2_hbt_wcs_85C.csv";
    let mut copied = 0;
    for entry in std::fs::read_dir(root().join("tables")).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != missing {
            std::fs::copy(entry.path(), tables.join(entry.file_name())).unwrap();
            copied += 1;
        }
    }
    eprintln!("findings: finding 11, size on {copied} tables without {missing}");
    let build = folder.path().join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .current_dir(root())
        .arg("size")
        .arg("--tables")
        .arg(&tables)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    let last = stderr.lines().last().unwrap_or("");
    eprintln!("findings:   exit {:?}: {last}", output.status.code());
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(
        last.starts_with("limen-sizer: error:") && last.contains(missing),
        "{last}"
    );
    assert!(
        !build.join("hfus_lna/sizing.json").exists(),
        "sizing.json was written"
    );
}

// P1's saturation rule as the acceptance gives it at one point
fn p1_rule(f: &Fixture, point: &Point, sizes: &Sizes) -> Option<(Operating, Figures, Prediction)> {
    let (op, figures) = f.solve(point, sizes).ok()?;
    let rule = accept::headroom(point, &op, &figures)
        .unwrap()
        .into_iter()
        .find(|p| p.row == "headroom:P1_saturation")
        .unwrap();
    let p1 = op.mos["P1"];
    eprintln!(
        "findings:   RSH L {:.2} um: Y {:.4} V, P1 VDS {:.4} V, VDSAT {:.4} V, {:.4} mA, swing of Y {:.4} V, margin {:+.4} V",
        sizes.rsh.l * 1e6,
        op.v("Y"),
        p1.vds,
        p1.vdsat,
        p1.id * 1e3,
        figures.swing["Y"],
        rule.margin
    );
    Some((op, figures, rule))
}

#[test]
fn p1_in_triode_at_slow_minus_20_c_shows_a_negative_margin() {
    let f = fixture();
    let point = f.point("slow", -20);
    eprintln!(
        "findings: finding 12, P1 pushed into triode at {} by a longer RSH",
        point.label()
    );
    let base = &f.sized.sizes;
    let (op, _, sized_rule) = p1_rule(f, point, base).unwrap();

    // Aim P1's VDS between the tables' 0.1 V floor and its VDSAT, so the DC model stays inside them
    let target = 0.5 * (0.1 + op.mos["P1"].vdsat);
    let with_rsh = |k: f64| {
        let mut sizes = base.clone();
        sizes.rsh.l = base.rsh.l * k;
        sizes
    };
    let vds_at = |k: f64| {
        p1_rule(f, point, &with_rsh(k)).map_or(f64::NEG_INFINITY, |(op, ..)| op.mos["P1"].vds)
    };
    let mut high = 1.0;
    if op.mos["P1"].vds > target {
        while vds_at(high) > target {
            high *= 1.5;
            assert!(high < 20.0, "RSH does not bring P1 into triode");
        }
        let mut low = high / 1.5;
        for _ in 0..12 {
            let mid = 0.5 * (low + high);
            if vds_at(mid) > target {
                low = mid;
            } else {
                high = mid;
            }
        }
    }
    let sizes = with_rsh(high);
    let (op, figures, rule) = p1_rule(f, point, &sizes).unwrap();
    let p1 = op.mos["P1"];
    assert!(
        p1.vds < p1.vdsat,
        "P1 is not in triode: VDS {} V, VDSAT {} V",
        p1.vds,
        p1.vdsat
    );
    assert!(
        !op.bias["P1"].outside_tables,
        "P1 was read outside the tables"
    );

    // The rule is missed at that point and is what the DC model and the swing give
    assert_eq!((rule.corner.as_str(), rule.temp), ("slow", -20));
    assert!(rule.margin < 0.0, "margin {}", rule.margin);
    assert!(!rule.holds());
    let expected = p1.vds - figures.swing["Y"] - p1.vdsat;
    assert!(
        (rule.value - expected).abs() < 1e-12,
        "{} against {expected}",
        rule.value
    );
    assert!((rule.margin - (expected - accept::SATURATION_MARGIN)).abs() < 1e-12);
    assert!(
        rule.margin < sized_rule.margin,
        "{} against {}",
        rule.margin,
        sized_rule.margin
    );
}

#[test]
fn supply_current_is_held_at_fast_85_c() {
    let f = fixture();
    let typical = f.point("typical", 27);
    let fast = f.point("fast", 85);
    let limit = f.limits.row("supply_current").unwrap().limit();
    eprintln!(
        "findings: finding 4, the supply-current row at {} and {}",
        typical.label(),
        fast.label()
    );
    let folder = tempfile::tempdir().unwrap();
    let original = std::fs::read_to_string(root().join("designs/hfus_lna.toml")).unwrap();

    // Raise the follower current in a copy of the design file until the row passes at typical 27 C only
    let mut follower = f.choices.follower_current_ma;
    let mut previous: Option<(f64, f64)> = None;
    let mut found = None;
    for attempt in 0..6 {
        let mut design: toml::Table = toml::from_str(&original).unwrap();
        design["sizing"]["follower_current_ma"] = toml::Value::Float(follower);
        let path = folder
            .path()
            .join(format!("hfus_lna_follower_{attempt}.toml"));
        std::fs::write(&path, toml::to_string(&design).unwrap()).unwrap();
        let choices = run::load_choices(&path).unwrap();
        let cx = run::context(&f.library, &choices, &f.points).unwrap();
        let sizes = laws::size(
            &cx,
            Knobs {
                gain_db: f.sized.gain_db,
            },
        )
        .unwrap();
        let idd = |point: &Point| {
            dc::solve(&f.library, point, &sizes, &cx.conditions)
                .unwrap()
                .idd
                * 1e3
        };
        let (at_typical, at_fast) = (idd(typical), idd(fast));
        eprintln!("findings:   follower {follower:.3} mA: IDD {at_typical:.3} mA at typical 27 C, {at_fast:.3} mA at fast 85 C");
        if at_typical < limit && at_fast > limit {
            found = Some((choices, sizes));
            break;
        }

        // Aim typical 27 C at the geometric middle of the window, on the slope seen so far
        let aim = limit / (at_fast / at_typical).sqrt();
        let slope = previous.map_or(1.0, |(f0, i0)| (at_typical - i0) / (follower - f0));
        previous = Some((follower, at_typical));
        follower += (aim - at_typical) / slope;
    }
    let (choices, sizes) =
        found.expect("no follower current puts the row between its typical and fast 85 C values");

    // The design is refused, and the supply current misses at fast 85 C and not at typical 27 C
    let cx = run::context(&f.library, &choices, &f.points).unwrap();
    let (evaluation, _) = run::evaluate(&cx, &f.limits, &sizes, false).unwrap();
    let rows: Vec<&Prediction> = evaluation
        .predictions
        .iter()
        .filter(|p| p.row == "supply_current")
        .collect();
    for p in &rows {
        eprintln!(
            "findings:   supply_current at {}: {:.3} mA (margin {:+.3})",
            p.point(),
            p.value,
            p.margin
        );
    }
    assert_eq!(rows.len(), 9);
    let at = |point: &Point| {
        rows.iter()
            .find(|p| p.corner == point.corner.name && p.temp == point.temp)
            .unwrap()
    };
    assert!(at(typical).holds());
    assert!(!at(fast).holds());
    assert!(!evaluation.accepted());
    assert!(evaluation
        .misses()
        .iter()
        .any(|p| p.row == "supply_current" && p.point() == fast.label()));
    assert_eq!(evaluation.worst()["supply_current"].point(), fast.label());
}

#[test]
fn m2c_stack_margin_is_predicted_at_all_nine_points() {
    let f = fixture();
    let row = "headroom:M2C_saturation_swing_bottom";
    eprintln!("findings: finding 20, {row}");
    let predictions: Vec<&Prediction> = f
        .sized
        .evaluation
        .predictions
        .iter()
        .filter(|p| p.row == row)
        .collect();
    for p in &predictions {
        eprintln!(
            "findings:   {} {:.4} V (margin {:+.4})",
            p.point(),
            p.value,
            p.margin
        );
    }
    let labels: Vec<String> = predictions.iter().map(|p| p.point()).collect();
    let expected: Vec<String> = f.points.iter().map(|p| p.label()).collect();
    assert_eq!(labels, expected);

    // Recompute it at the slow corner and 85 C, where Z sits lowest, from the DC model and the swing
    let point = f.point("slow", 85);
    let (op, figures) = f.solve(point, &f.sized.sizes).unwrap();
    let m2c = op.mos["M2C"];
    let swing = figures.swing["Z-ZC"];
    let value = m2c.vds - swing - m2c.vdsat;
    eprintln!(
        "findings:   {}: Z {:.4} V, ZC {:.4} V, M2C VDS {:.4} V, swing of Z - ZC {:.4} V, VDSAT {:.4} V, so {value:.4} V",
        point.label(),
        op.v("Z"),
        op.v("ZC"),
        m2c.vds,
        swing,
        m2c.vdsat
    );
    assert!((m2c.vds - (op.v("Z") - op.v("ZC"))).abs() < 1e-6);
    let predicted = predictions
        .iter()
        .find(|p| p.point() == point.label())
        .unwrap();
    assert!(
        (predicted.value - value).abs() < 1e-12,
        "{} against {value}",
        predicted.value
    );
    assert!((predicted.margin - (value - accept::SATURATION_MARGIN)).abs() < 1e-12);
    assert_eq!(predicted.holds(), value >= accept::SATURATION_MARGIN);
}

// The predictor stamps every device of the structure that the netlist writer emits, on the same
// nodes; only the start-up branch, which is off once the core runs, stays out of it
#[test]
fn predictor_stamps_every_device_that_the_writer_emits() {
    let f = fixture();
    let sizes = &f.sized.sizes;
    let point = f.point("typical", 27);
    let (op, _) = f.solve(point, sizes).unwrap();
    let bench = Bench::from_point(point).unwrap();
    let net = predict::network(point, sizes, &op, &bench, &f.library).unwrap();
    let stamped: std::collections::BTreeSet<&str> =
        net.noise_sources().iter().map(|source| source.device.as_str()).collect();
    let written = limen_sizer::sizing::report::devices(sizes);
    let mut missing = Vec::new();
    for device in &written {
        let noisy = device.model != "cap_cmim";
        let start_up = ["RSU", "MSU1", "MSU2"].contains(&device.name.as_str());
        if noisy && !start_up && !stamped.contains(device.name.as_str()) {
            missing.push(device.name.clone());
        }
        if start_up {
            assert!(!stamped.contains(device.name.as_str()), "{} is stamped", device.name);
        }
    }
    eprintln!(
        "findings: {} devices written, {} noise sources stamped",
        written.len(),
        stamped.len()
    );
    assert!(missing.is_empty(), "the predictor leaves out {missing:?}");
    for name in &stamped {
        assert!(
            ["source", "load"].contains(name) || written.iter().any(|d| d.name == *name),
            "the predictor stamps {name}, which the writer does not emit"
        );
    }

    // Each resistor's noise sits between the nodes that the writer gives it
    for device in written.iter().filter(|d| d.model == "rppd" || d.model == "rsil") {
        let Some(source) = net.noise_sources().iter().find(|s| s.device == device.name) else {
            continue;
        };
        let node = |pin: &str| {
            let net_name = &device.pins[pin];
            if net_name == "VSS" { "0".to_string() } else { net_name.clone() }
        };
        let (a, b) = (node("1"), node("2"));
        let ends = (net.node_name(source.a), net.node_name(source.b));
        assert!(
            ends == (a.as_str(), b.as_str()) || ends == (b.as_str(), a.as_str()),
            "{} sits on {ends:?}, written on {a} and {b}",
            device.name
        );
    }
}

// The block nets of the committed design are those of the whole-block tests' case, so that a
// slip in a device's connections shows there; after a deliberate change, run make block-cases
#[test]
fn block_nets_match_the_block_case() {
    let f = fixture();
    let written = limen_sizer::sizing::report::devices(&f.sized.sizes);
    let case = root().join("tests/cases/block_sizing.json");
    let json: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(&case).unwrap()).unwrap();
    let listed = json["devices"].as_array().unwrap();
    eprintln!("findings: {} devices written, {} in the block case", written.len(), listed.len());
    assert_eq!(written.len(), listed.len(), "run make block-cases");
    for (device, entry) in written.iter().zip(listed) {
        assert_eq!(entry["name"], device.name.as_str(), "run make block-cases");
        assert_eq!(entry["cell"], device.cell.as_str(), "{}", device.name);
        let pins: std::collections::BTreeMap<String, String> =
            serde_json::from_value(entry["pins"].clone()).unwrap();
        assert_eq!(pins, device.pins, "{} is on other nets than the block case", device.name);
    }
}
