// Port labels and nets traced through the drawn shapes
mod common;

use std::collections::BTreeSet;

use limen_sizer::kit::{METAL2, METAL3, VIA2};
use limen_sizer::layout::Rect;

use common::{route_real, Routed};

#[derive(Debug, Clone, Copy, PartialEq)]
enum Level {
    Metal2,
    Via2,
    Metal3,
}

#[derive(Debug, Clone)]
struct Node {
    level: Level,
    rect: Rect,
    terminal: Option<usize>,
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

// Metal joins metal of its level on touch; a via joins metal it overlaps
fn joined(a: &Node, b: &Node) -> bool {
    use Level::*;
    match (a.level, b.level) {
        (Metal2, Metal2) | (Metal3, Metal3) => touches(&a.rect, &b.rect),
        (Via2, Metal2) | (Via2, Metal3) | (Metal2, Via2) | (Metal3, Via2) => {
            a.rect.intersection(&b.rect).is_some()
        }
        _ => false,
    }
}

// Take the routed shapes by layer, ignoring their net, and the placed access shapes
fn nodes(routed: &Routed) -> Vec<Node> {
    let mut nodes = Vec::new();
    for (layer, level) in [
        (METAL2.drawing, Level::Metal2),
        (VIA2.drawing, Level::Via2),
        (METAL3.drawing, Level::Metal3),
    ] {
        for shape in routed.shapes_on(layer) {
            nodes.push(Node {
                level,
                rect: shape.rect,
                terminal: None,
            });
        }
    }
    for (index, terminal) in routed.terminals.iter().enumerate() {
        for rect in &terminal.access {
            nodes.push(Node {
                level: Level::Metal2,
                rect: *rect,
                terminal: Some(index),
            });
        }
    }
    nodes
}

// Collect the terminals connected to the seed nodes
fn reached(nodes: &[Node], seeds: &[usize]) -> BTreeSet<usize> {
    let mut seen = vec![false; nodes.len()];
    let mut stack: Vec<usize> = seeds.to_vec();
    for seed in seeds {
        seen[*seed] = true;
    }
    while let Some(index) = stack.pop() {
        for (other, node) in nodes.iter().enumerate() {
            if !seen[other] && joined(&nodes[index], node) {
                seen[other] = true;
                stack.push(other);
            }
        }
    }
    nodes
        .iter()
        .zip(seen)
        .filter(|(_, seen)| *seen)
        .filter_map(|(node, _)| node.terminal)
        .collect()
}

// Compare the terminals reached with those of the net
fn net_faults(routed: &Routed, from: &str, net: &str, terminals: &BTreeSet<usize>) -> Vec<String> {
    let name = routed.name();
    let mut faults = Vec::new();
    if terminals.is_empty() {
        faults.push(format!("{name}: {from} reaches no terminal"));
    }
    for index in terminals {
        let terminal = &routed.terminals[*index];
        if terminal.net != net {
            faults.push(format!(
                "{name}: {from} of {net} reaches {}.{} on {}",
                terminal.instance, terminal.pin, terminal.net
            ));
        }
    }
    for (index, terminal) in routed.terminals.iter().enumerate() {
        if terminal.net == net && !terminals.contains(&index) {
            faults.push(format!(
                "{name}: {from} of {net} misses {}.{}",
                terminal.instance, terminal.pin
            ));
        }
    }
    faults
}

fn label_faults(cell_name: &str) -> Vec<String> {
    let routed = route_real(cell_name);
    let nodes = nodes(&routed);
    let mut faults = Vec::new();

    let labelled: BTreeSet<&str> = routed
        .layout
        .pins
        .iter()
        .map(|pin| pin.net.as_str())
        .collect();
    let ports: BTreeSet<&str> = routed.cell.ports.iter().map(String::as_str).collect();
    assert_eq!(labelled, ports, "{cell_name}: labels against ports");

    for pin in &routed.layout.pins {
        let level = if pin.metal == METAL2 {
            Level::Metal2
        } else if pin.metal == METAL3 {
            Level::Metal3
        } else {
            panic!("{cell_name}: label {} on {}", pin.net, pin.metal.name)
        };
        let (x, y) = pin.rect.center();
        let centre = Rect::new(x, y, x, y);
        let seeds: Vec<usize> = (0..nodes.len())
            .filter(|index| nodes[*index].level == level && touches(&nodes[*index].rect, &centre))
            .collect();
        assert!(
            !seeds.is_empty(),
            "{cell_name}: no {} under label {} at ({x}, {y})",
            pin.metal.name,
            pin.net
        );
        let terminals = reached(&nodes, &seeds);
        eprintln!(
            "labels: {cell_name} label {} at ({x}, {y}) reaches {} terminal(s)",
            pin.net,
            terminals.len()
        );
        faults.extend(net_faults(&routed, "label", &pin.net, &terminals));
    }
    faults
}

fn net_trace_faults(cell_name: &str) -> Vec<String> {
    let routed = route_real(cell_name);
    let nodes = nodes(&routed);
    let nets: BTreeSet<&str> = routed.terminals.iter().map(|t| t.net.as_str()).collect();
    let mut faults = Vec::new();
    for net in nets {
        if !routed.is_routed(net) {
            eprintln!("labels: {cell_name} net {net} is left unrouted");
            continue;
        }
        let first = routed.terminals.iter().position(|t| t.net == net).unwrap();
        let seeds: Vec<usize> = (0..nodes.len())
            .filter(|index| nodes[*index].terminal == Some(first))
            .collect();
        let terminals = reached(&nodes, &seeds);
        eprintln!(
            "labels: {cell_name} net {net} from {}.{} reaches {} terminal(s)",
            routed.terminals[first].instance,
            routed.terminals[first].pin,
            terminals.len()
        );
        faults.extend(net_faults(&routed, "trace", net, &terminals));
    }
    faults
}

#[test]
fn main_stage_labels_sit_on_their_nets() {
    let faults = label_faults("main_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn aux_stage_labels_sit_on_their_nets() {
    let faults = label_faults("aux_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn main_stage_nets_join_only_their_terminals() {
    let faults = net_trace_faults("main_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn aux_stage_nets_join_only_their_terminals() {
    let faults = net_trace_faults("aux_stage");
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn tracing_follows_metal_and_vias() {
    let metal = |level: Level, rect: Rect| Node {
        level,
        rect,
        terminal: None,
    };
    let access = Node {
        level: Level::Metal2,
        rect: Rect::new(0, 0, 1000, 1000),
        terminal: Some(0),
    };
    let trunk = metal(Level::Metal2, Rect::new(1000, 0, 5000, 1000));
    let spur = metal(Level::Metal3, Rect::new(4000, 0, 5000, 9000));

    eprintln!("labels: Metal2 that touches joins, Metal3 over it needs a Via2");
    assert!(joined(&access, &trunk));
    assert!(!joined(&trunk, &spur));
    let crossing = metal(Level::Via2, Rect::new(4200, 200, 4390, 390));
    assert!(joined(&crossing, &trunk) && joined(&spur, &crossing));

    eprintln!("labels: a Via2 that only touches a metal edge does not join");
    let edge = metal(Level::Via2, Rect::new(5000, 200, 5190, 390));
    assert!(!joined(&edge, &trunk));

    eprintln!("labels: a trace crosses to a second terminal only through the via");
    let far = Node {
        level: Level::Metal3,
        rect: Rect::new(4500, 8000, 6000, 9000),
        terminal: Some(1),
    };
    let open = vec![access.clone(), trunk.clone(), spur.clone(), far.clone()];
    assert_eq!(reached(&open, &[0]), BTreeSet::from([0]));
    let closed = vec![access, trunk, spur, far, crossing];
    assert_eq!(reached(&closed, &[0]), BTreeSet::from([0, 1]));
}
