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
    // Block net of each pin, VSS for ground
    pub pins: BTreeMap<String, String>,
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
        pins: BTreeMap::new(),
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
        pins: BTreeMap::new(),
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
        pins: BTreeMap::new(),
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
        pins: BTreeMap::new(),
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
    for entry in &mut out {
        let pins = connections(sizes, &entry.name)
            .unwrap_or_else(|| panic!("no block nets for device {}", entry.name));
        entry.pins = pins.into_iter().map(|(pin, net)| (pin.to_string(), net)).collect();
    }
    out
}

// Block net of every pin, in the kit's pin order, for a device of the block
//
// The nets are the predictor's nodes, so that the netlist writer and the predictor share one
// structure. A device that is not listed here gives None.
pub fn connections(sizes: &Sizes, name: &str) -> Option<Vec<(&'static str, String)>> {
    let npn = |c: &str, b: &str, e: &str| {
        vec![
            ("c", c.to_string()),
            ("b", b.to_string()),
            ("e", e.to_string()),
            ("bn", "VSS".to_string()),
        ]
    };
    let mos = |d: &str, g: &str, s: &str, b: &str| {
        vec![
            ("d", d.to_string()),
            ("g", g.to_string()),
            ("s", s.to_string()),
            ("b", b.to_string()),
        ]
    };
    let resistor = |a: &str, b: &str| {
        vec![
            ("1", a.to_string()),
            ("2", b.to_string()),
            ("bn", "VSS".to_string()),
        ]
    };
    let capacitor = |plus: &str, minus: &str| vec![("PLUS", plus.to_string()), ("MINUS", minus.to_string())];

    // Repeated units and the lines of the stacks and filters
    if let Some(unit) = name.strip_prefix("Q2C_") {
        return unit_index(unit, sizes.q2_units).map(|_| npn("ZC", "VB2", "C2"));
    }
    if let Some(unit) = name.strip_prefix("Q2_") {
        return unit_index(unit, sizes.q2_units).map(|k| npn("C2", "X", &format!("E2_{k}")));
    }
    if let Some(unit) = name.strip_prefix("RE_") {
        return unit_index(unit, sizes.q2_units).map(|k| resistor(&format!("E2_{k}"), "VSS"));
    }
    if let Some(unit) = name.strip_prefix("QB_") {
        return unit_index(unit, sizes.core_ratio).map(|_| npn("CB", "CA", "EB"));
    }
    if let Some(line) = name.strip_prefix("MPS_") {
        return sizes
            .stacks
            .iter()
            .find(|s| s.line == line)
            .map(|s| mos(&s.line, "PG", "VDD", "VDD"));
    }
    if let Some(line) = name.strip_prefix("RS_") {
        return sizes
            .stacks
            .iter()
            .find(|s| s.line == line)
            .map(|s| resistor(&s.line, &stack_node(&s.line, 1)));
    }
    if let Some(line) = name.strip_prefix("CS_") {
        return sizes
            .stacks
            .iter()
            .find(|s| s.line == line)
            .map(|s| capacitor(&s.line, "VSS"));
    }
    if let Some(rest) = name.strip_prefix("QS_") {
        let (line, unit) = rest.rsplit_once('_')?;
        let stack = sizes.stacks.iter().find(|s| s.line == line)?;
        let k = unit_index(unit, stack.diodes)?;
        let top = stack_node(line, k);
        let bottom = if k == stack.diodes {
            "VSS".to_string()
        } else {
            stack_node(line, k + 1)
        };
        return Some(npn(&top, &top, &bottom));
    }
    if let Some(line) = name.strip_prefix("RFL_") {
        let filter = sizes.filters.iter().find(|f| f.line == line)?;
        let (from, to) = crate::sizing::predict::filter_nodes(&filter.line);
        return Some(resistor(from, to));
    }
    if let Some(line) = name.strip_prefix("CFL_") {
        let filter = sizes.filters.iter().find(|f| f.line == line)?;
        let (_, to) = crate::sizing::predict::filter_nodes(&filter.line);
        return Some(capacitor(to, &block_net(&filter.ground)));
    }

    // Single devices
    Some(match name {
        "Q1" => npn("C1", "X", "VSS"),
        "Q1C" => npn("N1", "VB1", "C1"),
        "M1C" => mos("Y", "GG1", "N1", "VSS"),
        "M2C" => mos("Z", "GG2", "ZC", "VSS"),
        "RSH" => resistor("Y", "A"),
        "D1" => npn("A", "A", "B"),
        "D2" => npn("B", "B", "S"),
        "RF2" => resistor("S", "X"),
        "M4" => mos("VDD", "Y", "ZP", "VSS"),
        "R4" => resistor("ZP", "Z"),
        "P1" => mos("Y", "GP1", "VDD", "VDD"),
        "NT" => mos("S", "GNT", "VSS", "VSS"),
        "N4" => mos("ZP", "GN4", "VSS", "VSS"),
        "PZ" => mos("Z", "GPZ", "PZS", sizes.pz_bulk.net("PZS")),
        "RPZ" => resistor("VDD", "PZS"),
        "MNZ" => mos("GPZR", "GNR", "VSS", "VSS"),
        "MPZR" => mos("GPZR", "GPZR", "PZRS", sizes.pz_bulk.net("PZRS")),
        "RPZR" => resistor("VDD", "PZRS"),
        "MPN" => mos("GNR", "PG", "VDD", "VDD"),
        "MNR" => mos("GNR", "GNR", "VSS", "VSS"),
        "QA" => npn("CA", "CA", "VSS"),
        "RREF" => resistor("EB", "VSS"),
        "MPA" => mos("CA", "PG", "VDD", "VDD"),
        "MPB" => mos("PG", "PG", "VDD", "VDD"),
        "MCB" => mos("PG", "VCAS", "CB", "VSS"),
        "RSU" => resistor("VDD", "SU"),
        // Start-up pull-down on the core's pmos gate, on while SU is high
        "MSU1" => mos("PG", "SU", "VSS", "VSS"),
        // Start-up sense, which holds SU low once VCAS has risen
        "MSU2" => mos("SU", "VCAS", "VSS", "VSS"),
        _ => return None,
    })
}

// Unit k of 1 to count
fn unit_index(text: &str, count: u32) -> Option<u32> {
    let k: u32 = text.parse().ok()?;
    (1..=count).contains(&k).then_some(k)
}

// Node between diode k - 1 and diode k of a stack, the top of diode k
pub fn stack_node(line: &str, k: u32) -> String {
    format!("{line}_D{k}")
}

// The predictor's ground is node 0, the block's VSS
pub fn block_net(node: &str) -> String {
    if node == "0" {
        "VSS".to_string()
    } else {
        node.to_string()
    }
}
