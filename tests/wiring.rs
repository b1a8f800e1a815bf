// Wire resistance from drawn shapes
mod common;

use std::path::PathBuf;
use std::process::Command;

use limen_sizer::kit::{SHEET_MAX, SHEET_MIN, SHEET_TARGET};
use limen_sizer::layout::wiring::{farthest, nearest, Level, Net, Terminal, Wire};
use limen_sizer::layout::{devices, floorplan, route, Rect};

use common::{case, sized_design};

// Fifteen Via2 cuts, five across and three high, centred on (x, y)
fn block(x: i64, y: i64) -> Vec<Rect> {
    let mut cuts = Vec::new();
    for row in 0..3 {
        for column in 0..5 {
            let x0 = x - 915 + column * 410;
            let y0 = y - 505 + row * 410;
            cuts.push(Rect::new(x0, y0, x0 + 190, y0 + 190));
        }
    }
    cuts
}

// Square Metal3 stub centred on a block, fed at its middle
fn stub(name: &str, x: i64) -> (Wire, Terminal) {
    let rect = Rect::new(x - 1500, 0, x + 1500, 3000);
    let wire = Wire {
        level: Level::Metal3,
        rect,
    };
    let terminal = Terminal {
        name: name.to_string(),
        kind: "stub".to_string(),
        level: Level::Metal3,
        taps: vec![rect],
    };
    (wire, terminal)
}

// 3 um x 53 um Metal2 trunk with a 15-cut block and stub at each given x
fn trunk(stubs: &[(&str, i64)]) -> Net {
    let mut net = Net {
        name: "T".to_string(),
        wires: vec![Wire {
            level: Level::Metal2,
            rect: Rect::new(0, 0, 53000, 3000),
        }],
        cuts: Vec::new(),
        terminals: Vec::new(),
    };
    for (name, x) in stubs {
        let (wire, terminal) = stub(name, *x);
        net.wires.push(wire);
        net.terminals.push(terminal);
        net.cuts.extend(block(*x, 1500));
    }
    net
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

#[test]
fn trunk_matches_the_hand_calculation() {
    // Block centres 50 um apart on a 3 um trunk, each block 15 cuts
    eprintln!("wiring: 50 um trunk between two 15-cut blocks");
    let net = trunk(&[("A", 1500), ("B", 51500)]);
    let cases = [
        (SHEET_TARGET, 0.088 * 50.0 / 3.0 + 2.0 * 9.0 / 15.0),
        (SHEET_MIN, 0.073 * 50.0 / 3.0 + 2.0 * 5.0 / 15.0),
        (SHEET_MAX, 0.103 * 50.0 / 3.0 + 2.0 * 20.0 / 15.0),
    ];
    for (sheet, expected) in cases {
        let value = net.resistance("A", "B", &sheet).unwrap();
        eprintln!(
            "wiring: {} values give {value:.4} ohm, hand calculation {expected:.4} ohm",
            sheet.name
        );
        assert!(close(value, expected, 0.01));
    }

    // Swapped length and width, a doubled term or an undivided block land outside 1 %
    let target = 2.0 * 9.0 / 15.0 + 0.088 * 50.0 / 3.0;
    for slip in [
        2.0 * 9.0 / 15.0 + 0.088 * 3.0 / 50.0,
        2.0 * 9.0 / 15.0 + 2.0 * 0.088 * 50.0 / 3.0,
        2.0 * 2.0 * 9.0 / 15.0 + 0.088 * 50.0 / 3.0,
        2.0 * 9.0 + 0.088 * 50.0 / 3.0,
    ] {
        assert!(!close(slip, target, 0.01));
    }

    // Reverse the ends
    let back = net.resistance("B", "A", &SHEET_TARGET).unwrap();
    eprintln!("wiring: B to A gives {back:.4} ohm");
    assert!(close(back, target, 1e-9));
}

#[test]
fn farther_terminal_has_the_larger_resistance() {
    // Reference at 1.5 um, near terminal 20 um and far terminal 40 um along the trunk
    let near_alone = 0.088 * 20.0 / 3.0 + 2.0 * 0.6;
    let far_alone = 0.088 * 40.0 / 3.0 + 2.0 * 0.6;

    // Equal share: 1 A through the reference block and the first 20 um, 0.5 A beyond
    let first = 0.6 + 0.088 * 20.0 / 3.0;
    let near_shared = first + 0.5 * 0.6;
    let far_shared = first + 0.5 * 0.088 * 20.0 / 3.0 + 0.5 * 0.6;

    for order in [
        [("REF", 1500), ("NEAR", 21500), ("FAR", 41500)],
        [("FAR", 41500), ("NEAR", 21500), ("REF", 1500)],
    ] {
        eprintln!(
            "wiring: terminals listed as {:?}",
            order.iter().map(|(name, _)| *name).collect::<Vec<_>>()
        );
        let mut net = trunk(&order);
        for terminal in &mut net.terminals {
            terminal.kind = if terminal.name == "REF" {
                "ref"
            } else {
                "unit"
            }
            .to_string();
        }
        let figures = net.against("REF", &SHEET_TARGET).unwrap();
        for figure in &figures {
            eprintln!(
                "wiring: {} alone {:.4} ohm, equal share {:.4} ohm",
                figure.terminal, figure.alone, figure.shared
            );
        }
        let listed: Vec<&str> = order
            .iter()
            .map(|(name, _)| *name)
            .filter(|name| *name != "REF")
            .collect();
        let given: Vec<&str> = figures.iter().map(|f| f.terminal.as_str()).collect();
        assert_eq!(given, listed);
        let far = farthest(&figures).unwrap();
        let near = nearest(&figures).unwrap();
        assert_eq!(far.terminal, "FAR");
        assert_eq!(near.terminal, "NEAR");
        assert!(close(far.alone, far_alone, 0.01));
        assert!(close(near.alone, near_alone, 0.01));
        assert!(close(far.shared, far_shared, 0.01));
        assert!(close(near.shared, near_shared, 0.01));
    }
}

#[test]
fn open_net_fails() {
    eprintln!("wiring: far block left out");
    let mut net = trunk(&[("A", 1500), ("B", 51500)]);
    net.cuts.truncate(15);
    let error = net.resistance("B", "A", &SHEET_TARGET).unwrap_err();
    eprintln!("wiring: {error}");
    assert!(error.to_string().contains("does not connect B to A"));

    eprintln!("wiring: reference block left out");
    let mut net = trunk(&[("A", 1500), ("B", 51500)]);
    net.cuts.drain(..15);
    let error = net.against("A", &SHEET_TARGET).unwrap_err();
    eprintln!("wiring: {error}");
    assert!(error.to_string().contains("does not connect B to A"));
}

#[test]
fn unknown_terminal_fails() {
    let net = trunk(&[("A", 1500), ("B", 51500)]);
    for (from, to) in [("C", "A"), ("A", "C")] {
        eprintln!("wiring: {from} to {to}");
        let error = net.resistance(from, to, &SHEET_TARGET).unwrap_err();
        eprintln!("wiring: {error}");
        assert!(error.to_string().contains("no terminal 'C'"));
    }
}

#[test]
fn garbled_net_fails() {
    eprintln!("wiring: a cut off the Metal3 stubs");
    let mut net = trunk(&[("A", 1500), ("B", 51500)]);
    net.cuts.push(Rect::new(25000, 1000, 25190, 1190));
    let error = net.resistance("A", "B", &SHEET_TARGET).unwrap_err();
    eprintln!("wiring: {error}");
    assert!(error.to_string().contains("lands on no Metal3"));

    eprintln!("wiring: a terminal off its wires");
    let mut net = trunk(&[("A", 1500), ("B", 51500)]);
    net.terminals[1].taps = vec![Rect::new(25000, 5000, 26000, 6000)];
    let error = net.resistance("A", "B", &SHEET_TARGET).unwrap_err();
    eprintln!("wiring: {error}");
    assert!(error.to_string().contains("lies on no Metal3"));

    eprintln!("wiring: zero sheet resistance");
    let net = trunk(&[("A", 1500), ("B", 51500)]);
    let mut sheet = SHEET_TARGET;
    sheet.via2 = 0.0;
    let error = net.resistance("A", "B", &sheet).unwrap_err();
    eprintln!("wiring: {error}");
    assert!(error.to_string().contains("must be positive"));
}

fn aux_unit(net: &str) -> Net {
    let design = sized_design();
    let cell = design.cell("aux_stage").unwrap();
    let floorplan_path =
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/hfus_lna.floorplan.toml");
    let plan = floorplan::load(&floorplan_path, cell).unwrap();
    let cells = devices::load(&case("layout_aux_stage.json"), cell).unwrap();
    let layout = route::build(cell, &plan, &cells).unwrap();
    Net::from_layout(&layout, cell, &cells, net).unwrap()
}

#[test]
fn aux_unit_matches_the_hand_calculation() {
    eprintln!("wiring: aux_stage E2_1 on the hfus_lna floorplan");
    let net = aux_unit("E2_1");
    for (i, wire) in net.wires.iter().enumerate() {
        eprintln!(
            "wiring: wire {i} {} {:?}, {} x {} nm",
            wire.level.name(),
            wire.rect,
            wire.rect.width(),
            wire.rect.height()
        );
    }
    for block in net.blocks().unwrap() {
        eprintln!(
            "wiring: block of {} cuts, Metal2 wire {} to Metal3 wire {}, centre ({:.0}, {:.0})",
            block.cuts, block.metal2, block.metal3, block.centre.0, block.centre.1
        );
    }

    // Path of Q2_1.e to RE_1.1 from the shapes printed above, at 88 mOhm per square and 9 ohm per via:
    //   Q2_1 emitter bar, 1.555 um wide, middle at x 31.47 um to the spur at 22.735 um: 8.735 um   0.4943
    //   4 cuts to the Metal3 spur                                                                     2.2500
    //   spur, 0.75 um wide, y 11.595 um to 4.555 um: 7.04 um                                          0.8260
    //   4 cuts to the channel 0 trunk                                                                 2.2500
    //   channel 0 trunk, 0.75 um wide, x 22.735 um to the RE_1 spur at 5.775 um: 16.96 um             1.9900
    //   4 cuts to the RE_1 spur                                                                       2.2500
    //   RE_1 spur, 0.75 um wide, y 4.555 um to 10.33 um: 5.775 um                                     0.6776
    //   4 cuts to RE_1.1's bar                                                                        2.2500
    //   RE_1.1 bar, 1 um wide, x 5.775 um to its middle at 12.38 um: 6.605 um                         0.5812
    //   total                                                                                         13.5691
    let hand = 0.4943 + 2.25 + 0.8260 + 2.25 + 1.9900 + 2.25 + 0.6776 + 2.25 + 0.5812;
    let figures = net.against("RE_1.1", &SHEET_TARGET).unwrap();
    assert_eq!(figures.len(), 1);
    let unit = &figures[0];
    eprintln!(
        "wiring: {} alone {:.3} ohm, hand calculation {hand:.3} ohm",
        unit.terminal, unit.alone
    );
    assert_eq!(unit.terminal, "Q2_1.e");
    assert!(close(unit.alone, hand, 0.01));

    // E2_1 takes the lowest track of channel 0, so the other units' spurs are shorter
    for number in 2..=4 {
        let other = aux_unit(&format!("E2_{number}"));
        let figures = other
            .against(&format!("RE_{number}.1"), &SHEET_TARGET)
            .unwrap();
        eprintln!(
            "wiring: {} alone {:.3} ohm",
            figures[0].terminal, figures[0].alone
        );
        assert!(figures[0].alone < unit.alone);
    }
}

fn run_wiring(build: &std::path::Path, args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .arg("wiring")
        .args(args)
        .arg("--floorplan")
        .arg(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/hfus_lna.floorplan.toml"))
        .arg("--build")
        .arg(build)
        .arg("--sizing")
        .arg(case("sizing_first_pass.json"))
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn aux_build() -> tempfile::TempDir {
    let build = tempfile::tempdir().unwrap();
    let folder = build.path().join("aux_stage");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(case("layout_aux_stage.json"), folder.join("devices.json")).unwrap();
    build
}

#[test]
fn command_prints_the_tables() {
    eprintln!("wiring: command on aux_stage VSS against RE_1.2");
    let build = aux_build();
    let (ok, stdout, stderr) = run_wiring(
        build.path(),
        &["--cell", "aux_stage", "--net", "VSS", "--to", "RE_1.2"],
    );
    eprint!("{stdout}{stderr}");
    assert!(ok);
    assert!(stdout.contains("against RE_1.2"));
    assert!(stdout.contains("against pin VSS"));
    assert!(stdout.contains("mean equal share of the 8 npn13G2.bn terminals"));
    assert!(stdout.contains("mean equal share of the 3 rppd.2 terminals"));
}

#[test]
fn command_errors_end_with_one_line() {
    let build = aux_build();
    let empty = tempfile::tempdir().unwrap();
    let cases: [(&std::path::Path, [&str; 6], &str); 4] = [
        (
            build.path(),
            ["--cell", "nocell", "--net", "E2_1", "--to", "RE_1.1"],
            "no cell named 'nocell'",
        ),
        (
            build.path(),
            ["--cell", "aux_stage", "--net", "E9", "--to", "RE_1.1"],
            "no net 'E9'",
        ),
        (
            build.path(),
            ["--cell", "aux_stage", "--net", "E2_1", "--to", "RE_1.2"],
            "no terminal 'RE_1.2'",
        ),
        (
            empty.path(),
            ["--cell", "aux_stage", "--net", "E2_1", "--to", "RE_1.1"],
            "missing",
        ),
    ];
    for (folder, args, expected) in cases {
        eprintln!("wiring: command with {args:?}");
        let (ok, stdout, stderr) = run_wiring(folder, &args);
        eprintln!("wiring: {}", stderr.trim());
        assert!(!ok);
        assert!(stdout.is_empty());
        assert_eq!(stderr.trim().lines().count(), 1);
        assert!(stderr.contains(expected));
    }
}
