// Mirror outputs of the DC model
use std::path::PathBuf;

use limen_sizer::limits::{Limits, Point};
use limen_sizer::sizing::block::MosSize;
use limen_sizer::sizing::dc::{self, VDS_RANGE};
use limen_sizer::sizing::lookup::{Library, Mos, MosKind};

// A pmos mirror output like P1's, driven at 1 V
const VGS: f64 = 1.0;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> Library {
    Library::open(&root().join("tables"))
}

fn typical() -> Point {
    let limits = Limits::load(&root().join("signoff/hfus_lna.limits.toml")).unwrap();
    limits
        .points()
        .into_iter()
        .find(|p| p.corner.name == "typical" && p.temp == 27)
        .expect("the limits file has no typical point at 27 C")
}

fn size() -> MosSize {
    MosSize::new(MosKind::HvPmos, 20e-6, 1e-6)
}

// The library's MOS at VGS and at a VDS, the mirror's source on its body
fn at_vds(library: &Library, point: &Point, vds: f64) -> Mos {
    let s = size();
    library
        .mos_at_vgs(point, s.kind, s.w, s.l, vds, 0.0, VGS)
        .unwrap()
}

fn assert_close(what: &str, got: f64, expected: f64) {
    eprintln!("dc mirrors: {what}: {got:.9e} against {expected:.9e}");
    assert!(
        (got - expected).abs() <= 1e-12 * expected.abs(),
        "{what}: {got:e} differs from {expected:e}"
    );
}

#[test]
fn mirror_output_is_read_at_its_own_vds() {
    eprintln!("dc mirrors: P1-like output at VDS = 1.2 and 2 V");
    let (library, point) = (library(), typical());
    let mut ids = Vec::new();
    for vds in [1.2, 2.0] {
        let (device, outside) = dc::mirror(&library, &point, size(), vds, VGS).unwrap();
        assert!(!outside, "VDS = {vds} V is inside the tables");
        assert_eq!(device.vds, vds);
        assert_close(
            &format!("ID at VDS = {vds} V"),
            device.id,
            at_vds(&library, &point, vds).id,
        );
        ids.push(device);
    }

    // The rise from 1.2 to 2 V lies between the tables' gds at either end
    let slope = (ids[1].id - ids[0].id) / (2.0 - 1.2);
    let (low, high) = (ids[0].gds.min(ids[1].gds), ids[0].gds.max(ids[1].gds));
    eprintln!("dc mirrors: dID/dVDS = {slope:.4e} S, gds {low:.4e} to {high:.4e} S");
    assert!(
        slope > 0.8 * low && slope < 1.25 * high,
        "ID rises by {slope:e} S from 1.2 to 2 V, where gds is {low:e} to {high:e} S"
    );
}

#[test]
fn mirror_vds_just_past_the_tables_is_read_at_their_edge() {
    eprintln!("dc mirrors: VDS 10 mV either side of each table edge");
    let (library, point) = (library(), typical());
    for (vds, edge) in [
        (VDS_RANGE.1 + 0.01, VDS_RANGE.1),
        (VDS_RANGE.0 - 0.01, VDS_RANGE.0),
    ] {
        let (device, outside) = dc::mirror(&library, &point, size(), vds, VGS).unwrap();
        assert!(outside, "VDS = {vds} V is outside the tables");
        assert_eq!(device.vds, vds, "the device keeps its own VDS");
        assert_close(
            &format!("ID at VDS = {vds} V"),
            device.id,
            at_vds(&library, &point, edge).id,
        );
    }
    for vds in [VDS_RANGE.1 - 0.01, VDS_RANGE.0 + 0.01] {
        let (_, outside) = dc::mirror(&library, &point, size(), vds, VGS).unwrap();
        assert!(!outside, "VDS = {vds} V is inside the tables");
    }
}

#[test]
fn mirror_fails_on_garbled_input() {
    eprintln!("dc mirrors: VDS or VGS not a number, VGS past the curve");
    let (library, point) = (library(), typical());
    for (vds, vgs) in [(f64::NAN, VGS), (1.2, f64::NAN), (1.2, 5.0)] {
        let result = dc::mirror(&library, &point, size(), vds, vgs);
        assert!(result.is_err(), "VDS = {vds}, VGS = {vgs} gave {result:?}");
    }
}
