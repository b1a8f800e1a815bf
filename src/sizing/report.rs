// sizing.json and the devices it lists
use std::collections::BTreeMap;

use serde::Serialize;

use crate::sizing::block::{metres, Capacitor, MosSize, Resistor, Sizes};

#[derive(Debug, Clone, Serialize)]
pub struct DeviceEntry {
    pub name: String,
    pub cell: String,
    pub model: String,
    pub params: BTreeMap<String, String>,
    pub law: String,
}

fn npn(name: &str, cell: &str, nx: u32, law: &str) -> DeviceEntry {
    let mut params = BTreeMap::new();
    params.insert("Nx".into(), nx.to_string());
    params.insert("le".into(), "0.9u".into());
    params.insert("we".into(), "0.07u".into());
    DeviceEntry {
        name: name.into(),
        cell: cell.into(),
        model: "npn13G2".into(),
        params,
        law: law.into(),
    }
}

fn mos(name: &str, cell: &str, size: &MosSize, law: &str) -> DeviceEntry {
    let mut params = BTreeMap::new();
    params.insert("w".into(), metres(size.w));
    params.insert("l".into(), metres(size.l));
    params.insert("ng".into(), size.ng.to_string());
    DeviceEntry {
        name: name.into(),
        cell: cell.into(),
        model: size.kind.model().into(),
        params,
        law: law.into(),
    }
}

fn resistor(name: &str, cell: &str, r: &Resistor, law: &str) -> DeviceEntry {
    let mut params = BTreeMap::new();
    params.insert("w".into(), metres(r.w));
    params.insert("l".into(), metres(r.l));
    params.insert("b".into(), "0".into());
    DeviceEntry {
        name: name.into(),
        cell: cell.into(),
        model: r.material.model().into(),
        params,
        law: law.into(),
    }
}

fn capacitor(name: &str, cell: &str, c: &Capacitor, law: &str) -> DeviceEntry {
    let mut params = BTreeMap::new();
    params.insert("w".into(), metres(c.w));
    params.insert("l".into(), metres(c.l));
    DeviceEntry {
        name: name.into(),
        cell: cell.into(),
        model: "cap_cmim".into(),
        params,
        law: law.into(),
    }
}

// Every device of the block with its parameters, by group
pub fn devices(sizes: &Sizes) -> Vec<DeviceEntry> {
    let law = |key: &str| sizes.laws.get(key).cloned().unwrap_or_default();
    let mut out = vec![
        npn("Q1", "main_stage", sizes.q1_nx, &law("IC1")),
        npn("Q1C", "main_stage", sizes.q1c_nx, "design choice"),
        mos("M1C", "main_stage", &sizes.m1c, &law("M1C, M2C")),
    ];
    for k in 1..=sizes.q2_units {
        out.push(npn(
            &format!("Q2_{k}"),
            "aux_stage",
            sizes.q2_nx,
            "design choice",
        ));
    }
    for k in 1..=sizes.q2_units {
        out.push(npn(
            &format!("Q2C_{k}"),
            "aux_stage",
            sizes.q2c_nx,
            "design choice",
        ));
    }
    for k in 1..=sizes.q2_units {
        out.push(resistor(
            &format!("RE_{k}"),
            "aux_stage",
            &sizes.re,
            &law("RE"),
        ));
    }
    out.push(mos("M2C", "aux_cascode", &sizes.m2c, &law("M1C, M2C")));
    out.push(resistor("RSH", "feedback", &sizes.rsh, &law("RSH")));
    out.push(npn("D1", "feedback", sizes.diode_nx, "design choice"));
    out.push(npn("D2", "feedback", sizes.diode_nx, "design choice"));
    out.push(resistor("RF2", "feedback", &sizes.rf2, &law("RF2")));
    out.push(mos("M4", "follower", &sizes.m4, &law("M4")));
    out.push(resistor("R4", "follower", &sizes.r4, &law("R4")));
    out.push(mos("P1", "mirrors", &sizes.p1, &law("P1")));
    out.push(mos("NT", "mirrors", &sizes.nt, &law("mirrors")));
    out.push(mos("N4", "mirrors", &sizes.n4, &law("N4")));
    out.push(mos("PZ", "mirrors", &sizes.pz, &law("PZ")));
    out.push(resistor(
        "RPZ",
        "mirrors",
        &sizes.pz_degeneration,
        &law("PZ degeneration"),
    ));
    out.push(mos("MNZ", "mirrors", &sizes.pz_feeder, &law("mirrors")));
    out.push(mos(
        "MPZR",
        "mirrors",
        &sizes.pz_reference,
        &law("PZ degeneration"),
    ));
    out.push(resistor(
        "RPZR",
        "mirrors",
        &sizes.pz_reference_degeneration,
        &law("PZ degeneration"),
    ));
    out.push(mos("MPN", "mirrors", &sizes.nmos_feeder, &law("mirrors")));
    out.push(mos(
        "MNR",
        "mirrors",
        &sizes.nmos_reference,
        &law("mirrors"),
    ));
    out.push(npn("QA", "core", 1, "design choice"));
    for k in 1..=sizes.core_ratio {
        out.push(npn(&format!("QB_{k}"), "core", 1, "design choice"));
    }
    out.push(resistor("RREF", "core", &sizes.rref, &law("RREF")));
    out.push(mos("MPA", "core", &sizes.core_pmos, &law("mirrors")));
    out.push(mos("MPB", "core", &sizes.core_pmos, &law("mirrors")));
    out.push(mos(
        "MCB",
        "core",
        &sizes.core_cascode,
        "L = 0.45 um at the cascode gm/ID",
    ));
    out.push(resistor(
        "RSU",
        "core",
        &sizes.startup_resistor,
        &law("start-up"),
    ));
    out.push(mos("MSU1", "core", &sizes.startup_pull, &law("start-up")));
    out.push(mos("MSU2", "core", &sizes.startup_sense, &law("start-up")));
    for stack in &sizes.stacks {
        let line = &stack.line;
        let why = law(&format!("stack {line}"));
        out.push(mos(
            &format!("MPS_{line}"),
            "stacks",
            &stack.feeder,
            &law("mirrors"),
        ));
        out.push(resistor(
            &format!("RS_{line}"),
            "stacks",
            &stack.resistor,
            &why,
        ));
        for k in 1..=stack.diodes {
            out.push(npn(
                &format!("QS_{line}_{k}"),
                "stacks",
                sizes.diode_nx,
                &why,
            ));
        }
        out.push(capacitor(
            &format!("CS_{line}"),
            "stacks",
            &stack.decoupling,
            "2 pF decoupling",
        ));
    }
    for filter in &sizes.filters {
        let line = &filter.line;
        out.push(resistor(
            &format!("RFL_{line}"),
            "filters",
            &filter.resistor,
            &law("filters"),
        ));
        out.push(capacitor(
            &format!("CFL_{line}"),
            "filters",
            &filter.capacitor,
            &law("filters"),
        ));
    }
    out
}
