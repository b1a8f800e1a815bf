// Headroom rules
use std::collections::BTreeMap;

use limen_sizer::limits::{Corner, Point};
use limen_sizer::sizing::accept::{self, Prediction, CURRENT_SOURCES, Q2C_VCE_FLOOR, VCE_LIMIT};
use limen_sizer::sizing::dc::Operating;
use limen_sizer::sizing::lookup::{Mos, MosKind, Npn};
use limen_sizer::sizing::predict::Figures;

const BOTTOM: &str = "headroom:Q2C_vce_swing_bottom";
const TOP: &str = "headroom:vce_swing_top";

fn point() -> Point {
    Point {
        corner: Corner {
            name: "typical".into(),
            mos: "tt".into(),
            hbt: "typ".into(),
            res: "typ".into(),
            cap: "typ".into(),
            vdd: 3.3,
            temp: 27,
            params: BTreeMap::new(),
        },
        temp: 27,
    }
}

fn mos() -> Mos {
    Mos {
        kind: MosKind::HvPmos,
        w: 10e-6,
        l: 1e-6,
        id: 1e-3,
        vgs: 1.0,
        vds: 1.5,
        vsb: 0.0,
        gm: 5e-3,
        gmb: 1e-3,
        gds: 1e-5,
        cgg: 1e-14,
        cgs: 1e-14,
        cgd: 1e-15,
        cdd: 2e-15,
        cdg: 1e-15,
        cdbi: 1e-15,
        csg: 1e-14,
        csd: 0.0,
        csb: 0.0,
        vth: 0.6,
        vdsat: 0.2,
        sid: 1e-22,
    }
}

fn npn(vce: f64) -> Npn {
    Npn {
        nx: 1.0,
        vce,
        ic: 1e-3,
        vbe: 0.85,
        beta: 500.0,
        ..Npn::default()
    }
}

// Build a DC point with every device and node the rules read, Q1 and Q2C_1 its only npn
fn operating(q1_vce: f64, q2c_vce: f64) -> Operating {
    let mut mos_map = BTreeMap::new();
    for (name, _) in CURRENT_SOURCES {
        mos_map.insert(name.to_string(), mos());
    }
    for name in ["M1C", "M2C"] {
        mos_map.insert(name.to_string(), mos());
    }
    let mut npn_map = BTreeMap::new();
    npn_map.insert("Q1".to_string(), npn(q1_vce));
    npn_map.insert("Q2C_1".to_string(), npn(q2c_vce));
    let nodes = [("VG1", 2.0), ("C1", 0.8), ("VG2", 2.0), ("C2", 0.75)]
        .into_iter()
        .map(|(n, v)| (n.to_string(), v))
        .collect();
    Operating {
        vdd: 3.3,
        nodes,
        npn: npn_map,
        mos: mos_map,
        bias: BTreeMap::new(),
        supply: BTreeMap::new(),
        idd: 0.0,
        iterations: 1,
    }
}

// Swing of every node the rules read, 0.3 V across Q1 and 0.1 V across Q2C
fn figures() -> Figures {
    let swing = [
        ("Y", 0.05),
        ("Z", 0.05),
        ("S", 0.05),
        ("ZP", 0.05),
        ("Z-ZC", 0.05),
        ("N1-C1", 0.02),
        ("C2-E2_1", 0.02),
        ("C1-0", 0.3),
        ("ZC-C2", 0.1),
    ]
    .into_iter()
    .map(|(n, v)| (n.to_string(), v))
    .collect();
    Figures {
        gain_min_db: 0.0,
        s11_max_db: 0.0,
        bw_mhz: 0.0,
        nf_db: 0.0,
        psrr_db: 0.0,
        hd2_dbc: 0.0,
        idd_ma: 0.0,
        vce_max_v: 0.0,
        zin_ohm_at_nf: 0.0,
        noise_factor_by_device: BTreeMap::new(),
        hd2_terms: BTreeMap::new(),
        swing,
    }
}

fn rule(op: &Operating, figures: &Figures, row: &str) -> Prediction {
    accept::headroom(&point(), op, figures)
        .unwrap()
        .into_iter()
        .find(|p| p.row == row)
        .unwrap_or_else(|| panic!("headroom gives no {row}"))
}

fn assert_value(p: &Prediction, expected: f64) {
    eprintln!("headroom: {} = {} (expected {expected})", p.row, p.value);
    assert!(
        (p.value - expected).abs() < 1e-12,
        "{}: {} differs from {expected}",
        p.row,
        p.value
    );
}

fn headroom_error(op: &Operating, figures: &Figures) -> String {
    match accept::headroom(&point(), op, figures) {
        Ok(_) => panic!("headroom accepted an incomplete input"),
        Err(e) => e.to_string(),
    }
}

#[test]
fn q2c_vce_at_the_swing_bottom_is_vce_less_the_zc_swing() {
    eprintln!("headroom: Q2C VCE at the bottom of the swing");
    // 0.6 V less the 0.1 V swing
    let p = rule(&operating(0.7, 0.6), &figures(), BOTTOM);
    assert_value(&p, 0.5);

    // 1 mV either side of the 0.45 V floor once the swing is taken off
    let below = Q2C_VCE_FLOOR + 0.1 - 1e-3;
    let p = rule(&operating(0.7, below), &figures(), BOTTOM);
    assert!(!p.holds(), "{p:?} holds 1 mV under the floor");
    let above = Q2C_VCE_FLOOR + 0.1 + 1e-3;
    let p = rule(&operating(0.7, above), &figures(), BOTTOM);
    assert!(p.holds(), "{p:?} fails 1 mV over the floor");
}

#[test]
fn missing_q2c_fails_with_its_name() {
    eprintln!("headroom: DC point without Q2C_1");
    let mut op = operating(0.7, 0.6);
    op.npn.remove("Q2C_1");
    let message = headroom_error(&op, &figures());
    assert!(message.contains("Q2C_1"), "{message}");
}

#[test]
fn missing_node_or_swing_fails_with_its_name() {
    eprintln!("headroom: DC point without VG2, swing without ZC-C2");
    let mut op = operating(0.7, 0.6);
    op.nodes.remove("VG2");
    let message = headroom_error(&op, &figures());
    assert!(message.contains("VG2"), "{message}");

    let mut figures = figures();
    figures.swing.remove("ZC-C2");
    let message = headroom_error(&operating(0.7, 0.6), &figures);
    assert!(message.contains("ZC-C2"), "{message}");
}

#[test]
fn largest_vce_at_the_swing_top_is_taken_in_either_order() {
    eprintln!("headroom: largest VCE at the top of the swing, either order");
    // Q1 first by name and the larger, 1.0 + 0.3 against 1.1 + 0.1, so the swing decides
    let p = rule(&operating(1.0, 1.1), &figures(), TOP);
    assert_value(&p, 1.3);

    // Q2C second by name and the larger, 1.1 + 0.1 against 0.5 + 0.3
    let p = rule(&operating(0.5, 1.1), &figures(), TOP);
    assert_value(&p, 1.2);
}

#[test]
fn largest_vce_just_past_the_limit_fails() {
    eprintln!("headroom: largest VCE 1 mV either side of the limit");
    let p = rule(&operating(0.5, VCE_LIMIT - 0.1 + 1e-3), &figures(), TOP);
    assert!(!p.holds(), "{p:?} holds 1 mV over the limit");
    let p = rule(&operating(0.5, VCE_LIMIT - 0.1 - 1e-3), &figures(), TOP);
    assert!(p.holds(), "{p:?} fails 1 mV under the limit");
}

#[test]
fn vce_that_is_not_a_number_fails_the_swing_top() {
    eprintln!("headroom: VCE that is not a number");
    // On the smaller device, which a plain max would pass over
    for (q1, q2c) in [(f64::NAN, 1.1), (1.1, f64::NAN)] {
        let p = rule(&operating(q1, q2c), &figures(), TOP);
        assert!(!p.holds(), "{p:?} holds with a VCE that is not a number");
    }
}
