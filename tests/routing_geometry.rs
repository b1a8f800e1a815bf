// Metal spacing and risers on the design's floorplan
mod common;

use limen_sizer::kit::{METAL2, METAL3, VIA2};
use limen_sizer::layout::Rect;

use common::{route_real, Routed};

// Mn.b, Mn.e and Mn.f of the SG13G2 layout rules, in nm
const SPACE: i64 = 210;
const WIDE: i64 = 390;
const SPACE_WIDE: i64 = 240;
const HUGE: i64 = 10_000;
const SPACE_HUGE: i64 = 600;

fn line_width(rect: &Rect) -> i64 {
    rect.width().min(rect.height())
}

// Take the wider value whatever the parallel run length
fn required_space(a: &Rect, b: &Rect) -> i64 {
    let widest = line_width(a).max(line_width(b));
    if widest > HUGE {
        SPACE_HUGE
    } else if widest > WIDE {
        SPACE_WIDE
    } else {
        SPACE
    }
}

// Describe an overlap or a gap below the rule
fn spacing_fault(a: &Rect, b: &Rect) -> Option<String> {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    if dx < 0 && dy < 0 {
        return Some(format!("{a:?} overlaps {b:?}"));
    }
    let need = required_space(a, b);
    let (gap_x, gap_y) = (dx.max(0), dy.max(0));
    let squared = gap_x * gap_x + gap_y * gap_y;
    (squared < need * need).then(|| {
        format!(
            "{a:?} and {b:?} are {:.0} nm apart, {need} nm needed",
            (squared as f64).sqrt()
        )
    })
}

fn gap(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
}

// Check every pair of shapes on different nets, skipping pairs of device access
fn check_pairs(label: &str, shapes: &[(String, Rect, bool)]) -> Vec<String> {
    let mut faults = Vec::new();
    let mut pairs = 0;
    let mut nearest = f64::INFINITY;
    for (i, (net_a, a, access_a)) in shapes.iter().enumerate() {
        for (net_b, b, access_b) in &shapes[i + 1..] {
            if net_a == net_b || (*access_a && *access_b) {
                continue;
            }
            pairs += 1;
            nearest = nearest.min(gap(a, b));
            if let Some(fault) = spacing_fault(a, b) {
                faults.push(format!("{label}: {net_a} and {net_b}: {fault}"));
            }
        }
    }
    eprintln!("geometry: {label}, {pairs} pairs of different nets, nearest {nearest:.0} nm");
    assert!(pairs > 0, "{label}: no pairs to check");
    faults
}

fn spacing_faults(routed: &Routed) -> Vec<String> {
    let name = routed.name();
    let metal3: Vec<(String, Rect, bool)> = routed
        .shapes_on(METAL3.drawing)
        .iter()
        .map(|shape| (shape.net.clone(), shape.rect, false))
        .collect();
    let mut metal2: Vec<(String, Rect, bool)> = routed
        .shapes_on(METAL2.drawing)
        .iter()
        .map(|shape| (shape.net.clone(), shape.rect, false))
        .collect();
    let trunks = metal2.len();
    let mut faults = check_pairs(&format!("{name} Metal3"), &metal3);
    faults.extend(check_pairs(&format!("{name} Metal2 trunks"), &metal2));

    // Add the device access, which a trunk of another net must clear too
    for terminal in &routed.terminals {
        for rect in &terminal.access {
            metal2.push((terminal.net.clone(), *rect, true));
        }
    }
    eprintln!(
        "geometry: {name} has {trunks} trunks and {} access shapes on Metal2",
        metal2.len() - trunks
    );
    faults.extend(check_pairs(
        &format!("{name} Metal2 trunks and access"),
        &metal2,
    ));
    faults
}

// Find for each net in several channels a riser over all its trunks, with Via2 in each crossing
fn riser_faults(routed: &Routed) -> (usize, Vec<String>) {
    let name = routed.name();
    let vias: Vec<Rect> = routed
        .shapes_on(VIA2.drawing)
        .iter()
        .map(|shape| shape.rect)
        .collect();
    let mut faults = Vec::new();
    let mut joined = 0;
    for (net, channels) in &routed.plan.channels {
        let channels = channels.list();
        if channels.len() < 2 {
            continue;
        }
        joined += 1;
        let trunks: Vec<Rect> = routed
            .shapes_on(METAL2.drawing)
            .iter()
            .filter(|shape| &shape.net == net)
            .map(|shape| shape.rect)
            .collect();
        if trunks.len() != channels.len() {
            faults.push(format!(
                "{name}: {net} has {} trunks for channels {channels:?}",
                trunks.len()
            ));
            continue;
        }
        let riser = routed
            .shapes_on(METAL3.drawing)
            .into_iter()
            .filter(|shape| &shape.net == net)
            .find(|shape| {
                trunks
                    .iter()
                    .all(|trunk| trunk.intersection(&shape.rect).is_some())
            });
        let Some(riser) = riser else {
            faults.push(format!(
                "{name}: no Metal3 riser of {net} overlaps all its trunks {trunks:?}"
            ));
            continue;
        };
        for trunk in &trunks {
            let crossing = trunk.intersection(&riser.rect).unwrap();
            let count = vias.iter().filter(|via| crossing.contains(via)).count();
            eprintln!(
                "geometry: {name} riser of {net} at {:?} crosses the trunk at y {} with {count} Via2",
                riser.rect, trunk.y0
            );
            if count == 0 {
                faults.push(format!(
                    "{name}: no Via2 where the riser of {net} crosses {trunk:?}"
                ));
            }
        }
    }
    (joined, faults)
}

#[test]
fn main_stage_keeps_spacing() {
    let routed = route_real("main_stage");
    let faults = spacing_faults(&routed);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn aux_stage_keeps_spacing() {
    let routed = route_real("aux_stage");
    let faults = spacing_faults(&routed);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn aux_stage_risers_join_their_trunks() {
    let routed = route_real("aux_stage");
    let (joined, faults) = riser_faults(&routed);
    assert!(faults.is_empty(), "{}", faults.join("\n"));

    // VSS uses channels 0 and 1, so the riser code must run
    assert_eq!(joined, 1, "aux_stage: nets in several channels");
}

#[test]
fn spacing_rule_at_its_limits() {
    eprintln!("geometry: spacing values just past each width limit, in both orders");
    let line = |width: i64| Rect::new(0, 0, width, 20_000);
    let narrow = Rect::new(5_000, 0, 5_200, 20_000);
    for (width, expected) in [
        (390, SPACE),
        (395, SPACE_WIDE),
        (10_000, SPACE_WIDE),
        (10_005, SPACE_HUGE),
    ] {
        let wide = line(width);
        assert_eq!(required_space(&wide, &narrow), expected, "{width} nm first");
        assert_eq!(
            required_space(&narrow, &wide),
            expected,
            "{width} nm second"
        );
    }

    eprintln!("geometry: gaps at and just below the rule");
    let wide = line(395);
    let beside = |gap: i64| Rect::new(395 + gap, 0, 395 + gap + 200, 20_000);
    assert!(spacing_fault(&wide, &beside(240)).is_none());
    assert!(spacing_fault(&wide, &beside(235)).is_some());
    assert!(spacing_fault(&beside(235), &wide).is_some());
    assert!(spacing_fault(&wide, &beside(0)).is_some());
    assert!(spacing_fault(&wide, &beside(-5))
        .unwrap()
        .contains("overlaps"));

    eprintln!("geometry: corner to corner");
    let corner = Rect::new(0, 0, 200, 200);
    let diagonal = |gap: i64| Rect::new(200 + gap, 200 + gap, 400 + gap, 400 + gap);
    assert!(spacing_fault(&corner, &diagonal(150)).is_none());
    assert!(spacing_fault(&corner, &diagonal(145)).is_some());
}
