// Current capacity of spurs, Via2 and trunks on the design's floorplan
mod common;

use limen_sizer::kit::{METAL2, METAL3, VIA2};
use limen_sizer::layout::Rect;

use common::{route_real, PlacedTerminal, Routed};

// Pins that carry no DC current in the models of hfus_lna
const BODY_PINS: &[(&str, &str)] = &[("npn13G2", "bn"), ("sg13_hv_nmos", "b"), ("rppd", "bn")];

// Share a net's current among the like pins of like devices, apart from the design code
fn expected_current(routed: &Routed, terminal: &PlacedTerminal) -> f64 {
    assert!(
        BODY_PINS.iter().any(|(model, _)| *model == terminal.model),
        "{}: model {} has no body pin in this test",
        routed.name(),
        terminal.model
    );
    if BODY_PINS.contains(&(terminal.model.as_str(), terminal.pin.as_str())) {
        return 0.0;
    }
    let like = routed
        .terminals
        .iter()
        .filter(|t| t.model == terminal.model && t.pin == terminal.pin && t.net == terminal.net)
        .count();
    let net_current = *routed
        .cell
        .current_ma
        .get(&terminal.net)
        .unwrap_or_else(|| panic!("{}: net {} has no current", routed.name(), terminal.net));
    net_current / like as f64
}

// Current at the kit limits, in mA
fn via_capacity(count: usize) -> f64 {
    count as f64 * VIA2.current
}

fn wire_capacity(width_nm: i64, per_um: f64) -> f64 {
    width_nm as f64 / 1000.0 * per_um
}

fn carries(capacity: f64, current: f64) -> bool {
    capacity + 1e-9 >= current
}

// Via2 inside a spur and inside one of the given metal shapes
fn vias_within(routed: &Routed, spur: &Rect, metal: &[Rect]) -> Vec<Rect> {
    let mut vias: Vec<Rect> = routed
        .shapes_on(VIA2.drawing)
        .iter()
        .map(|shape| shape.rect)
        .filter(|via| spur.contains(via) && metal.iter().any(|rect| rect.contains(via)))
        .collect();
    vias.sort();
    vias
}

fn sorted(rects: &[Rect]) -> Vec<Rect> {
    let mut rects = rects.to_vec();
    rects.sort();
    rects
}

// Check every terminal's spur and Via2, then every trunk and riser
fn capacity_faults(cell_name: &str) -> Vec<String> {
    let routed = route_real(cell_name);
    let layout = &routed.layout;
    let trunks: Vec<Rect> = routed
        .shapes_on(METAL2.drawing)
        .iter()
        .map(|shape| shape.rect)
        .collect();
    let mut faults = Vec::new();
    let mut checked = 0;

    for terminal in &routed.terminals {
        let name = format!("{cell_name} {}.{}", terminal.instance, terminal.pin);
        let matching: Vec<_> = layout
            .spurs
            .iter()
            .filter(|spur| spur.instance == terminal.instance && spur.pin == terminal.pin)
            .collect();
        if !routed.is_routed(&terminal.net) {
            eprintln!("current: {name} on {} is left unrouted", terminal.net);
            assert!(matching.is_empty(), "{name}: spur on a lone net");
            continue;
        }
        assert_eq!(matching.len(), 1, "{name}: {} spurs", matching.len());
        let spur = matching[0];
        assert_eq!(spur.net, terminal.net, "{name}: spur on the wrong net");

        // Count the Via2 that are drawn, and compare with the record
        let landing = vias_within(&routed, &spur.rect, &terminal.access);
        let joining = vias_within(&routed, &spur.rect, &trunks);
        assert_eq!(
            sorted(&spur.landing),
            landing,
            "{name}: recorded landing Via2 differ from the drawn ones"
        );
        assert_eq!(
            sorted(&spur.joining),
            joining,
            "{name}: recorded trunk Via2 differ from the drawn ones"
        );

        let current = expected_current(&routed, terminal);
        let width = spur.rect.width();
        eprintln!(
            "current: {name} on {} needs {current:.3} mA: {} Via2 on the access carry {:.2} mA, {} Via2 on the trunk carry {:.2} mA, the {width} nm spur carries {:.2} mA",
            terminal.net,
            landing.len(),
            via_capacity(landing.len()),
            joining.len(),
            via_capacity(joining.len()),
            wire_capacity(width, METAL3.current_per_um),
        );
        if !carries(via_capacity(landing.len()), current) {
            faults.push(format!(
                "{name}: {} Via2 on the access for {current} mA",
                landing.len()
            ));
        }
        if !carries(via_capacity(joining.len()), current) {
            faults.push(format!(
                "{name}: {} Via2 on the trunk for {current} mA",
                joining.len()
            ));
        }
        if !carries(wire_capacity(width, METAL3.current_per_um), current) {
            faults.push(format!(
                "{name}: Metal3 spur of {width} nm for {current} mA"
            ));
        }
        checked += 1;
    }
    assert!(checked > 0, "{cell_name}: no terminal was checked");
    assert_eq!(
        layout.spurs.len(),
        checked,
        "{cell_name}: spurs that belong to no terminal"
    );

    // Trunks run along x, risers along y
    let spur_rects: Vec<Rect> = layout.spurs.iter().map(|spur| spur.rect).collect();
    let wires = routed
        .shapes_on(METAL2.drawing)
        .into_iter()
        .map(|shape| ("trunk", shape, shape.rect.height(), METAL2.current_per_um))
        .chain(
            routed
                .shapes_on(METAL3.drawing)
                .into_iter()
                .filter(|shape| !spur_rects.contains(&shape.rect))
                .map(|shape| ("riser", shape, shape.rect.width(), METAL3.current_per_um)),
        );
    for (kind, shape, width, per_um) in wires {
        let current = routed.cell.current(&shape.net);
        eprintln!(
            "current: {cell_name} {kind} of {} is {width} nm, carries {:.2} mA of {current:.2} mA",
            shape.net,
            wire_capacity(width, per_um)
        );
        if !carries(wire_capacity(width, per_um), current) {
            faults.push(format!(
                "{cell_name}: {kind} of {} at {:?} is {width} nm for {current} mA",
                shape.net, shape.rect
            ));
        }
    }
    faults
}

#[test]
fn main_stage_carries_its_currents() {
    let faults = capacity_faults("main_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn aux_stage_carries_its_currents() {
    let faults = capacity_faults("aux_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn capacity_limits_hold_just_past() {
    // 3 Via2 carry 1.2 mA at 0.4 mA each; 500 nm carries 1.0 mA at 2 mA/um
    eprintln!("current: Via2 and Metal3 capacity at and just past the limit");
    assert!(carries(via_capacity(3), 1.2));
    assert!(!carries(via_capacity(3), 1.201));
    assert!(!carries(via_capacity(2), 1.0));
    assert!(carries(wire_capacity(500, METAL3.current_per_um), 1.0));
    assert!(!carries(wire_capacity(495, METAL3.current_per_um), 1.0));
}

#[test]
fn expected_current_shares_like_pins() {
    eprintln!("current: the test's own share of net currents in aux_stage");
    let routed = route_real("aux_stage");
    let share =
        |instance: &str, pin: &str| expected_current(&routed, routed.terminal(instance, pin));
    assert_eq!(share("Q2_1", "c"), 1.5);
    assert_eq!(share("Q2C_3", "e"), 1.5);
    assert_eq!(share("RE_1", "1"), 1.5);
    assert_eq!(share("RE_4", "2"), 1.5);
    assert_eq!(share("Q2_2", "b"), 0.05);
    assert_eq!(share("Q2_2", "bn"), 0.0);
    assert_eq!(share("RE_2", "bn"), 0.0);
}
