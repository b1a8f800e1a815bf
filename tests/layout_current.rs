// Wire widths against the net currents
mod common;

use limen_sizer::kit::{METAL2, METAL3, VIA2};

use common::{route_case, sized_design};

#[test]
fn widths_follow_the_current_density() {
    // 6 mA at 2 mA/um is 3 um; 6 mA at 0.4 mA a cut is 15 cuts
    eprintln!("current: hand figures for 6 mA on Metal2, Metal3 and Via2");
    assert_eq!(METAL2.width_for(6.0), 3000);
    assert_eq!(METAL3.width_for(6.0), 3000);
    assert_eq!(VIA2.count_for(6.0), 15);

    eprintln!("current: just past 6 mA");
    assert_eq!(METAL2.width_for(6.01), 3010);
    assert_eq!(VIA2.count_for(6.01), 16);

    eprintln!("current: a small current keeps the minimum width");
    assert_eq!(METAL2.width_for(0.01), METAL2.width_min);
}

#[test]
fn aux_trunks_carry_their_current() {
    eprintln!("current: routing aux_stage");
    let design = sized_design();
    let cell = design.cell("aux_stage").unwrap();
    let layout = route_case("aux_stage");

    // The widest Metal2 wire of each high-current net is its trunk; 1.5 mA at 2 mA/um is 0.75 um
    for (net, least) in [
        ("E2_1", 750),
        ("E2_2", 750),
        ("E2_3", 750),
        ("E2_4", 750),
        ("C2", 3000),
        ("Z", 3000),
    ] {
        let trunk = layout
            .shapes
            .iter()
            .filter(|shape| shape.net == net && shape.layer == METAL2.drawing)
            .map(|shape| shape.rect.width().min(shape.rect.height()))
            .max()
            .unwrap();
        eprintln!(
            "current: {net} trunk is {trunk} nm wide for {} mA",
            cell.current(net)
        );
        assert!(
            trunk >= least,
            "{net} trunk of {trunk} nm is too narrow for {} mA",
            cell.current(net)
        );
    }
}
