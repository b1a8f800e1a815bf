// PZ's bulk in the DC model, the writer and ngspice
mod spice_runs;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use limen_sizer::benches::deck;
use limen_sizer::design::Design;
use limen_sizer::limits::{Limits, Point};
use limen_sizer::schematic::Block;
use limen_sizer::sizing::block::{Bulk, Choices, Sizes};
use limen_sizer::sizing::dc::{self, Operating};
use limen_sizer::sizing::lookup::Library;
use limen_sizer::sizing::report;
use limen_sizer::sizing::run::{self, Sized};
use limen_sizer::sizing::sizes;

use spice_runs::root;

// Devices whose bulk the design choice sets, each with its source net
const DEVICES: [(&str, &str); 2] = [("PZ", "PZS"), ("MPZR", "PZRS")];

const CHOICES: [Bulk; 2] = [Bulk::Vdd, Bulk::Source];

// Largest difference of PZ's current from ngspice's
const CURRENT_TOLERANCE: f64 = 0.03;

struct Fixture {
    choices: Choices,
    library: Library,
    points: Vec<Point>,
    sized: Sized,
}

static FIXTURE: OnceLock<Fixture> = OnceLock::new();

// Size the committed design once for every test of this file
fn fixture() -> &'static Fixture {
    FIXTURE.get_or_init(|| {
        let choices = run::load_choices(&root().join("designs/hfus_lna.toml")).unwrap();
        let limits = Limits::load(&root().join(&choices.limits)).unwrap();
        let library = Library::open(&root().join("tables"));
        let points = limits.points();
        eprintln!(
            "pz_bulk: sizing the committed design, PZ's bulk on {:?}",
            choices.pz_bulk
        );
        let sized = {
            let cx = run::context(&library, &choices, &points).unwrap();
            run::search(&cx, &limits).unwrap()
        };
        eprintln!("pz_bulk: sized at {:.0} dB", sized.gain_db);
        Fixture {
            choices,
            library,
            points,
            sized,
        }
    })
}

impl Fixture {
    fn typical(&self) -> &Point {
        self.points
            .iter()
            .find(|p| p.corner.name == "typical" && p.temp == 27)
            .unwrap()
    }

    // The sized design with PZ's bulk on the given choice
    fn sizes(&self, bulk: Bulk) -> Sizes {
        let mut sizes = self.sized.sizes.clone();
        sizes.pz_bulk = bulk;
        sizes
    }

    fn solve(&self, point: &Point, sizes: &Sizes) -> Operating {
        let cx = run::context(&self.library, &self.choices, &self.points).unwrap();
        dc::solve(&self.library, point, sizes, &cx.conditions).unwrap()
    }
}

// Block net of one pin of a device
fn net(sizes: &Sizes, device: &str, pin: &str) -> String {
    report::connections(sizes, device)
        .unwrap()
        .into_iter()
        .find(|(name, _)| *name == pin)
        .unwrap()
        .1
}

// Write sizing.json's device list and the block netlist from it
fn write_block(folder: &Path, sizes: &Sizes) -> (PathBuf, Block) {
    let path = folder.join("sizing.json");
    let json = serde_json::json!({ "devices": report::devices(sizes) });
    std::fs::write(&path, serde_json::to_string_pretty(&json).unwrap()).unwrap();
    let written = sizes::Sizes::load(&path).unwrap();
    let mut design = Design::load(None).unwrap();
    written.apply(&mut design).unwrap();
    (path, Block::from_sizes(&design, &written).unwrap())
}

#[test]
fn committed_design_ties_pz_bulk_to_vdd() {
    let f = fixture();
    eprintln!(
        "pz_bulk: the design file ties PZ's bulk to {:?}",
        f.choices.pz_bulk
    );
    assert_eq!(f.choices.pz_bulk, Bulk::Vdd);
    assert_eq!(f.sized.sizes.pz_bulk, f.choices.pz_bulk);
}

#[test]
fn dc_model_body_bias_is_the_bulk_to_source_voltage() {
    let f = fixture();
    for bulk in CHOICES {
        let sizes = f.sizes(bulk);
        for point in &f.points {
            let op = f.solve(point, &sizes);
            for (device, source) in DEVICES {
                let bulk_net = net(&sizes, device, "b");
                assert_eq!(net(&sizes, device, "s"), source);
                let expected = op.v(&bulk_net) - op.v(source);
                let vsb = op.mos[device].vsb;
                eprintln!(
                    "pz_bulk:   {bulk:?} {:<16} {device:<4} bulk {bulk_net:<4} VSB {vsb:.4} V, V({bulk_net}) - V({source}) {expected:.4} V, ID {:.4} mA",
                    point.label(),
                    op.mos[device].id * 1e3
                );
                assert!(
                    (vsb - expected).abs() < 1e-9,
                    "{device} at {}",
                    point.label()
                );
            }
        }
    }
}

#[test]
fn writer_puts_pz_bulk_on_the_chosen_net() {
    let f = fixture();
    for bulk in CHOICES {
        let sizes = f.sizes(bulk);
        let folder = tempfile::tempdir().unwrap();
        let (path, block) = write_block(folder.path(), &sizes);
        let netlist = block.to_spice(&path.display().to_string());
        for (device, source) in DEVICES {
            let line = netlist
                .lines()
                .find(|line| line.starts_with(&format!("X{device} ")))
                .unwrap_or_else(|| panic!("no {device} in\n{netlist}"));
            eprintln!("pz_bulk:   {bulk:?}: {line}");
            let pins: Vec<&str> = line.split_whitespace().skip(1).take(4).collect();
            let expected = match bulk {
                Bulk::Vdd => "VDD",
                Bulk::Source => source,
            };
            assert_eq!(pins[2], source, "{line}");
            assert_eq!(pins[3], expected, "{line}");
        }
    }
}

// PZ's current and the nodes about it in ngspice's operating point of the written block
struct Measured {
    pz_ma: f64,
    mpzr_ma: f64,
    z_v: f64,
    pzs_v: f64,
}

fn ngspice_op(sizes: &Sizes, point: &Point) -> Measured {
    let (folder, pdk_root) = spice_runs::ngspice_folder();
    let (path, block) = write_block(folder.path(), sizes);
    std::fs::write(
        folder.path().join("hfus_lna.spice"),
        block.to_spice(&path.display().to_string()),
    )
    .unwrap();
    let corner = &point.corner;
    let mut includes = String::new();
    for (lib, section) in [
        ("cornerMOShv.lib", &corner.mos),
        ("cornerMOSlv.lib", &corner.mos),
        ("cornerRES.lib", &corner.res),
        ("cornerCAP.lib", &corner.cap),
        ("cornerHBT.lib", &corner.hbt),
    ] {
        includes.push_str(&format!(".lib {lib} {section}\n"));
    }
    includes.push_str(".include hfus_lna.spice\n");

    // Print the devices' currents after the op bench's own figures
    let op = deck("op", &block.dut(), &path.display().to_string()).unwrap();
    let probes = "echo \"pz_ma $&@n.xdut.xmirrors.xpz.nsg13_hv_pmos[ids]\"\n\
                  echo \"mpzr_ma $&@n.xdut.xmirrors.xmpzr.nsg13_hv_pmos[ids]\"\n\
                  echo \"z_v $&v(out)\"\n\
                  echo \"pzs_v $&v(xdut.xmirrors.pzs)\"\n\
                  echo limen done\n.endc\n";
    assert_eq!(op.matches(".endc\n").count(), 1);
    let op = op.replace(".endc\n", probes);
    let text = spice_runs::with_header(&op, point, point.temp, &includes);
    let out = spice_runs::run_ngspice(folder.path(), &pdk_root, &text, "pz_bulk: op bench");
    let value = |name: &str| -> f64 {
        let line = out
            .lines()
            .find(|line| line.starts_with(&format!("{name} ")))
            .unwrap_or_else(|| panic!("no {name} in\n{out}"));
        line[name.len()..]
            .trim()
            .parse()
            .unwrap_or_else(|_| panic!("'{line}' gives no number"))
    };
    Measured {
        pz_ma: value("pz_ma").abs() * 1e3,
        mpzr_ma: value("mpzr_ma").abs() * 1e3,
        z_v: value("z_v"),
        pzs_v: value("pzs_v"),
    }
}

fn current_agrees(bulk: Bulk) {
    let f = fixture();
    let point = f.typical();
    let sizes = f.sizes(bulk);
    let op = f.solve(point, &sizes);
    let model = Measured {
        pz_ma: op.mos["PZ"].id * 1e3,
        mpzr_ma: op.mos["MPZR"].id * 1e3,
        z_v: op.v("Z"),
        pzs_v: op.v("PZS"),
    };
    let spice = ngspice_op(&sizes, point);
    let error = model.pz_ma / spice.pz_ma - 1.0;
    for (source, m) in [("DC model", &model), ("ngspice", &spice)] {
        eprintln!(
            "pz_bulk:   {bulk:?} {}: {source:<8} PZ {:.4} mA, MPZR {:.4} mA, Z {:.4} V, PZS {:.4} V",
            point.label(),
            m.pz_ma,
            m.mpzr_ma,
            m.z_v,
            m.pzs_v
        );
    }
    eprintln!(
        "pz_bulk:   {bulk:?}: PZ's current differs by {:+.2} %",
        error * 100.0
    );
    assert!(
        error.abs() <= CURRENT_TOLERANCE,
        "PZ carries {:.4} mA in the DC model and {:.4} mA in ngspice",
        model.pz_ma,
        spice.pz_ma
    );
}

#[test]
fn pz_current_agrees_with_ngspice_with_its_bulk_on_vdd() {
    current_agrees(Bulk::Vdd);
}

#[test]
fn pz_current_agrees_with_ngspice_with_its_bulk_on_its_source() {
    current_agrees(Bulk::Source);
}
