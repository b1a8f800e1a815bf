// Whole-block schematic of hfus_lna
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use crate::benches::{Probe, DUT, PORT_NETS};
use crate::circuit::{Instance, Subcircuit};
use crate::design::Design;
use crate::error::{Error, Result};
use crate::kit;
use crate::sizing::sizes::{SizedDevice, Sizes};

// Block nets that are the ports of the block, and the port names they take
pub const PORTS: [(&str, &str); 4] = [("X", "IN"), ("Z", "OUT"), ("VDD", "VDD"), ("VSS", "VSS")];


#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub subcircuit: Subcircuit,
    // Block net of each port, in port order
    pub nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub name: String,
    pub groups: Vec<Group>,
}

fn fail(sizes: &Sizes, message: String) -> Error {
    Error::Invalid(format!("{}: {message}", sizes.path.display()))
}

fn port_name(net: &str) -> &str {
    PORTS
        .iter()
        .find(|(block, _)| *block == net)
        .map_or(net, |(_, port)| port)
}

// Pins of one sized device in the kit's order, each with its block net
fn pins_of<'a>(sizes: &Sizes, device: &'a SizedDevice) -> Result<Vec<(&'static str, &'a str)>> {
    let model = kit::model(&device.model).ok_or_else(|| {
        fail(
            sizes,
            format!("device '{}' uses model '{}', which the kit has not", device.name, device.model),
        )
    })?;
    if device.pins.is_empty() {
        return Err(fail(
            sizes,
            format!(
                "device '{}' has no block nets; run limen-sizer size again",
                device.name
            ),
        ));
    }
    if let Some(pin) = device.pins.keys().find(|pin| !model.pins.contains(&pin.as_str())) {
        return Err(fail(
            sizes,
            format!("device '{}' has no pin '{pin}' in model '{}'", device.name, device.model),
        ));
    }
    model
        .pins
        .iter()
        .map(|pin| match device.pins.get(*pin) {
            Some(net) if !net.is_empty() => Ok((*pin, net.as_str())),
            _ => Err(fail(
                sizes,
                format!("device '{}' leaves pin '{pin}' unconnected", device.name),
            )),
        })
        .collect()
}

impl Block {
    // Group the sized devices by cell; the design file's cells keep their own netlists
    pub fn from_sizes(design: &Design, sizes: &Sizes) -> Result<Block> {
        let mut order: Vec<String> = Vec::new();
        let mut members: BTreeMap<String, Vec<&SizedDevice>> = BTreeMap::new();
        for device in &sizes.devices {
            if !members.contains_key(&device.cell) {
                order.push(device.cell.clone());
            }
            members.entry(device.cell.clone()).or_default().push(device);
        }
        if design.cells.iter().any(|cell| cell.name == design.block) || order.contains(&design.block) {
            return Err(fail(
                sizes,
                format!("a cell is named '{}', the name of the block", design.block),
            ));
        }

        // Count the groups that use each block net
        let mut users: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
        for device in &sizes.devices {
            for (_, net) in pins_of(sizes, device)? {
                users.entry(net).or_default().insert(device.cell.as_str());
            }
        }
        for (net, _) in PORTS {
            if !users.contains_key(net) {
                return Err(fail(sizes, format!("no device reaches the block's port net {net}")));
            }
        }
        let shared = |net: &str| PORTS.iter().any(|(port, _)| *port == net) || users[net].len() > 1;

        let mut groups = Vec::new();
        for cell_name in &order {
            let devices = &members[cell_name];
            let group = match design.cells.iter().find(|cell| &cell.name == cell_name) {
                Some(cell) => drawn_group(sizes, cell, devices, &shared)?,
                None => written_group(sizes, cell_name, devices, &shared)?,
            };
            groups.push(group);
        }
        for cell in &design.cells {
            if !members.contains_key(&cell.name) {
                return Err(fail(
                    sizes,
                    format!("the design's cell '{}' has no device in the sizing file", cell.name),
                ));
            }
        }
        Ok(Block {
            name: design.block.clone(),
            groups,
        })
    }

    // The block as the benches see it
    pub fn dut(&self) -> crate::benches::Dut {
        crate::benches::Dut {
            subckt: self.name.clone(),
            ports: PORTS.iter().map(|(_, port)| port.to_string()).collect(),
            npn: self.npn_nodes(),
        }
    }

    // The block's netlist: every group's subcircuit, then the block
    pub fn to_spice(&self, source: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "* {} schematic netlist", self.name);
        let _ = writeln!(text, "* Generated by limen-sizer write from {source}; do not edit.");
        for group in &self.groups {
            let _ = writeln!(text);
            let body = group.subcircuit.to_spice(source);
            for line in body.lines().filter(|line| !line.starts_with('*')) {
                let _ = writeln!(text, "{line}");
            }
        }
        let ports: Vec<&str> = PORTS.iter().map(|(_, port)| *port).collect();
        let _ = writeln!(text);
        let _ = writeln!(text, ".subckt {} {}", self.name, ports.join(" "));
        for group in &self.groups {
            let nets: Vec<&str> = group.nets.iter().map(|net| port_name(net)).collect();
            let _ = writeln!(
                text,
                "X{} {} {}",
                group.subcircuit.name,
                nets.join(" "),
                group.subcircuit.name
            );
        }
        let _ = writeln!(text, ".ends {}", self.name);
        text
    }

    // Every npn13G2 of the block, with its collector and emitter as the bench names them
    pub fn npn_nodes(&self) -> Vec<Probe> {
        let mut out = Vec::new();
        for group in &self.groups {
            let subcircuit = &group.subcircuit;
            let node = |net: &str| -> String {
                match subcircuit.ports.iter().position(|port| port == net) {
                    Some(k) => bench_node(&group.nets[k]),
                    None => format!(
                        "{DUT}.x{}.{}",
                        subcircuit.name.to_ascii_lowercase(),
                        net.to_ascii_lowercase()
                    ),
                }
            };
            for instance in &subcircuit.instances {
                if instance.model != "npn13G2" {
                    continue;
                }
                out.push(Probe {
                    device: instance.name.clone(),
                    collector: node(&instance.nets[0]),
                    emitter: node(&instance.nets[2]),
                });
            }
        }
        out
    }
}

// Node of a block net in a bench
fn bench_node(net: &str) -> String {
    let port = port_name(net);
    match PORT_NETS.iter().find(|(name, _)| *name == port) {
        Some((_, bench)) => bench.to_string(),
        None => format!("{DUT}.{}", net.to_ascii_lowercase()),
    }
}

// A group with no cell in the design file: its ports are the nets it shares
fn written_group(
    sizes: &Sizes,
    name: &str,
    devices: &[&SizedDevice],
    shared: &dyn Fn(&str) -> bool,
) -> Result<Group> {
    let mut ports: Vec<String> = Vec::new();
    let mut instances = Vec::new();
    for device in devices {
        let pins = pins_of(sizes, device)?;
        for (_, net) in &pins {
            if shared(net) && !ports.iter().any(|port| port == net) {
                ports.push(net.to_string());
            }
        }
        instances.push(Instance {
            name: device.name.clone(),
            model: device.model.clone(),
            nets: pins.iter().map(|(_, net)| net.to_string()).collect(),
            params: device.params.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
        });
    }

    // Put the supplies last, as the drawn cells do
    ports.sort_by_key(|port| match port.as_str() {
        "VDD" => 1,
        "VSS" => 2,
        _ => 0,
    });
    Ok(Group {
        subcircuit: Subcircuit {
            name: name.to_string(),
            ports: ports.clone(),
            instances,
        },
        nets: ports,
    })
}

// A cell of the design file: map each of its nets to the block net that its devices give
fn drawn_group(
    sizes: &Sizes,
    cell: &crate::design::Cell,
    devices: &[&SizedDevice],
    shared: &dyn Fn(&str) -> bool,
) -> Result<Group> {
    let mut map: BTreeMap<&str, &str> = BTreeMap::new();
    for device in &cell.devices {
        let sized = devices
            .iter()
            .find(|d| d.name == device.name)
            .ok_or_else(|| {
                fail(
                    sizes,
                    format!("the design's '{}' of cell '{}' is not in the sizing file's cell", device.name, cell.name),
                )
            })?;
        if sized.model != device.model {
            return Err(fail(
                sizes,
                format!("'{}' is model {} in the sizing file and {} in the design", device.name, sized.model, device.model),
            ));
        }
        for (pin, block_net) in pins_of(sizes, sized)? {
            let local = device.pins.get(pin).map(String::as_str).unwrap_or("");
            match map.insert(local, block_net) {
                Some(other) if other != block_net => {
                    return Err(fail(
                        sizes,
                        format!(
                            "net '{local}' of cell '{}' is both {other} and {block_net} of the block",
                            cell.name
                        ),
                    ))
                }
                _ => {}
            }
        }
    }
    if let Some(device) = devices.iter().find(|d| !cell.devices.iter().any(|c| c.name == d.name)) {
        return Err(fail(
            sizes,
            format!("'{}' of the sizing file is not in the design's cell '{}'", device.name, cell.name),
        ));
    }

    // Every shared net must leave through a port, and every port must reach the block
    let mut nets = Vec::new();
    for port in &cell.ports {
        let net = map.get(port.as_str()).ok_or_else(|| {
            fail(sizes, format!("port '{port}' of cell '{}' reaches no device", cell.name))
        })?;
        nets.push(net.to_string());
    }
    for (local, block_net) in &map {
        if !cell.ports.iter().any(|port| port == local) && shared(block_net) {
            return Err(fail(
                sizes,
                format!(
                    "net '{local}' of cell '{}' is the block's {block_net}, which other groups use, but is no port",
                    cell.name
                ),
            ));
        }
    }
    Ok(Group {
        subcircuit: Subcircuit::from_cell(cell),
        nets,
    })
}
