// npn13G2 self-heating in ngspice's ac analysis

use limen_sizer::characterise::DECK_END;

mod spice_runs;
use spice_runs::{ngspice_folder, run_ngspice};

// Diode-connected npn13G2, Nx = 1, at 1.2 mA, typical corner and 27 C
const CURRENT_A: f64 = 1.2e-3;
const STEP_A: f64 = 10e-6;

fn deck(self_heating: u32) -> String {
    format!(
        "npn13G2 diode with selft={self_heating}\n\
         .lib cornerHBT.lib hbt_typ\n\
         .temp 27\n\
         i1 0 a dc {CURRENT_A:e} ac 1\n\
         x1 a a 0 0 npn13G2 nx=1 le=0.9u we=0.07u selft={self_heating}\n\
         .control\n\
         set num_threads=1\n\
         dc i1 {low:e} {high:e} {STEP_A:e}\n\
         let slope = {two_steps:e} / (v(a)[2] - v(a)[0])\n\
         print slope\n\
         op\n\
         ac lin 1 1e6 1e6\n\
         let ac_conductance = real(1 / v(a))\n\
         print ac_conductance\n\
         {DECK_END}",
        low = CURRENT_A - STEP_A,
        high = CURRENT_A + STEP_A,
        two_steps = 2.0 * STEP_A,
    )
}

fn value(stdout: &str, name: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|line| line.trim_start().starts_with(&format!("{name} =")))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{stdout}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap_or_else(|_| {
        panic!("cannot read {name} from '{line}'")
    })
}

// Measure the diode's DC slope and its ac conductance at 1 MHz, far below the thermal
// pole near 30 MHz, where the two must agree
fn conductances(self_heating: u32) -> (f64, f64) {
    let (folder, pdk_root) = ngspice_folder();
    let stdout = run_ngspice(
        folder.path(),
        &pdk_root,
        &deck(self_heating),
        &format!("npn self-heating: selft={self_heating}"),
    );
    let slope = value(&stdout, "slope");
    let ac = value(&stdout, "ac_conductance");
    eprintln!(
        "npn self-heating: selft={self_heating}: DC slope {:.3} mS, ac conductance at 1 MHz {:.3} mS",
        slope * 1e3,
        ac * 1e3
    );
    (slope, ac)
}

#[test]
fn ac_conductance_matches_the_dc_slope_without_self_heating() {
    let (slope, ac) = conductances(0);
    assert!(
        (ac - slope).abs() <= 0.02 * slope,
        "ac {ac} S against DC {slope} S"
    );
}

#[test]
#[ignore = "listed miss: ngspice's ac analysis gives the self-heating npn13G2 diode 14.99 mS at 1 MHz against its DC slope of 20.08 mS (17.37 mS isothermal), so the electrothermal term has the opposite sign in ac"]
fn ac_conductance_matches_the_dc_slope_with_self_heating() {
    let (slope, ac) = conductances(1);
    assert!(
        (ac - slope).abs() <= 0.02 * slope,
        "ac {ac} S against DC {slope} S"
    );
}
