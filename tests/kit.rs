// Kit facts against the kit's own files
mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use limen_sizer::kit::{
    self, CellKind, Cut, DeviceCell, GdsLayer, Metal, CONT, DEVICE_MODELS, GRID, METAL1, METAL2,
    METAL3, VIA1, VIA2,
};

use common::{case, expect_write_refusal};

const RULES_FILE: &str = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";
const LAYERS_FILE: &str = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp";

fn kit_file(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT")
        .expect("PDK_ROOT is not set, so the kit files cannot be compared");
    Path::new(&root).join(relative)
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path)
        .unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

// Rule values in nm from the techParams of sg13g2_tech.json
fn parse_rules(text: &str) -> Result<serde_json::Map<String, serde_json::Value>, String> {
    let value: serde_json::Value =
        serde_json::from_str(text).map_err(|e| format!("not valid JSON: {e}"))?;
    match value.get("techParams") {
        Some(serde_json::Value::Object(params)) => Ok(params.clone()),
        _ => Err("no techParams object".into()),
    }
}

fn rule_nm(rules: &serde_json::Map<String, serde_json::Value>, code: &str) -> Result<i64, String> {
    let value = rules.get(code).ok_or_else(|| format!("no rule {code}"))?;
    let um = match value {
        serde_json::Value::Number(number) => number.as_f64(),
        serde_json::Value::String(text) => text.parse::<f64>().ok(),
        _ => None,
    }
    .ok_or_else(|| format!("rule {code} is {value}, not a number"))?;
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 {
        return Err(format!("rule {code} is {um} um, not a whole nm"));
    }
    Ok(nm as i64)
}

// Layer numbers by name from the properties entries of sg13g2.lyp
fn parse_layers(text: &str) -> Result<BTreeMap<String, GdsLayer>, String> {
    let mut layers = BTreeMap::new();
    for entry in text.split("<properties>").skip(1) {
        let (Some(name), Some(source)) = (
            between(entry, "<name>", "</name>"),
            between(entry, "<source>", "</source>"),
        ) else {
            continue;
        };
        let layer = parse_source(source)
            .ok_or_else(|| format!("layer {name} has source '{source}', not LAYER/DATATYPE"))?;
        if let Some(other) = layers.insert(name.to_string(), layer) {
            if other != layer {
                return Err(format!("layer {name} is listed as {other:?} and {layer:?}"));
            }
        }
    }
    if layers.is_empty() {
        return Err("no layer entries".into());
    }
    Ok(layers)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let length = text[start..].find(close)?;
    Some(text[start..start + length].trim())
}

fn parse_source(source: &str) -> Option<GdsLayer> {
    let numbers = source.split('@').next()?;
    let (layer, datatype) = numbers.split_once('/')?;
    Some((layer.trim().parse().ok()?, datatype.trim().parse().ok()?))
}

fn kit_rules() -> serde_json::Map<String, serde_json::Value> {
    let path = kit_file(RULES_FILE);
    parse_rules(&read(&path)).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn kit_layers() -> BTreeMap<String, GdsLayer> {
    let path = kit_file(LAYERS_FILE);
    parse_layers(&read(&path)).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

// Each entry is the field of src/kit.rs, the kit's rule code and the value in src/kit.rs
fn metal_rules(metal: &Metal, prefix: &str) -> Vec<(String, String, i64)> {
    [
        ("width_min", "a", metal.width_min),
        ("space", "b", metal.space),
        ("space_wide", "e", metal.space_wide),
        ("wide", "e_w", metal.wide),
        ("space_huge", "f", metal.space_huge),
        ("huge", "f_w", metal.huge),
    ]
    .into_iter()
    .map(|(field, rule, value)| {
        (
            format!("{}.{field}", metal.name),
            format!("{prefix}_{rule}"),
            value,
        )
    })
    .collect()
}

fn cut_rules(cut: &Cut, codes: [&str; 4]) -> Vec<(String, String, i64)> {
    let fields = [
        ("size", cut.size),
        ("space", cut.space),
        ("space_array", cut.space_array),
        ("enclosure", cut.enclosure),
    ];
    codes
        .iter()
        .zip(fields)
        .map(|(code, (field, value))| (format!("{}.{field}", cut.name), code.to_string(), value))
        .collect()
}

#[test]
fn rules_match_the_kit() {
    let rules = kit_rules();
    let mut expected = vec![("GRID".to_string(), "grid".to_string(), GRID)];
    expected.extend(metal_rules(&METAL1, "M1"));
    expected.extend(metal_rules(&METAL2, "Mn"));
    expected.extend(metal_rules(&METAL3, "Mn"));
    expected.extend(cut_rules(&VIA2, ["Vn_a", "Vn_b", "Vn_b1", "Vn_c1"]));
    expected.extend(cut_rules(&VIA1, ["V1_a", "V1_b", "V1_b1", "V1_c1"]));
    expected.extend(cut_rules(&CONT, ["Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c"]));

    let mut wrong = Vec::new();
    for (field, code, value) in &expected {
        let kit_value = rule_nm(&rules, code).unwrap_or_else(|e| panic!("{RULES_FILE}: {e}"));
        eprintln!("kit: {field} is {value} nm, the kit's {code} {kit_value} nm");
        if kit_value != *value {
            wrong.push(format!(
                "{field} is {value} nm, the kit's {code} {kit_value} nm"
            ));
        }
    }
    assert!(
        wrong.is_empty(),
        "src/kit.rs disagrees with the kit: {}",
        wrong.join(", ")
    );
}

#[test]
fn layers_match_the_kit() {
    let layers = kit_layers();
    let mut expected = Vec::new();
    for metal in [METAL1, METAL2, METAL3] {
        expected.push((format!("{}.drawing", metal.name), metal.drawing));
        expected.push((format!("{}.pin", metal.name), metal.pin));
        expected.push((format!("{}.text", metal.name), metal.text));
    }
    for cut in [CONT, VIA1, VIA2] {
        expected.push((format!("{}.drawing", cut.name), cut.drawing));
    }

    let mut wrong = Vec::new();
    for (name, layer) in &expected {
        let kit_layer = layers
            .get(name)
            .unwrap_or_else(|| panic!("{LAYERS_FILE} has no layer {name}"));
        eprintln!("kit: {name} is {kit_layer:?} in the kit, {layer:?} in src/kit.rs");
        if kit_layer != layer {
            wrong.push(format!("{name} {kit_layer:?} against {layer:?}"));
        }
    }
    assert!(
        wrong.is_empty(),
        "src/kit.rs disagrees with the kit: {}",
        wrong.join(", ")
    );
}

#[test]
fn kit_readers_refuse_missing_and_garbled_entries() {
    eprintln!("kit: rule and layer readers on broken input");
    let rules =
        parse_rules(r#"{"techParams": {"Mn_a": 0.2, "Mn_b": "x", "Mn_c": 0.0001}}"#).unwrap();
    assert_eq!(rule_nm(&rules, "Mn_a"), Ok(200));
    assert_eq!(rule_nm(&rules, "Mn_e"), Err("no rule Mn_e".into()));
    assert!(rule_nm(&rules, "Mn_b")
        .unwrap_err()
        .contains("not a number"));
    assert!(rule_nm(&rules, "Mn_c")
        .unwrap_err()
        .contains("not a whole nm"));
    assert!(parse_rules(r#"{"Layers": {}}"#)
        .unwrap_err()
        .contains("no techParams"));
    assert!(parse_rules(r#"{"techParams": {"#)
        .unwrap_err()
        .contains("not valid JSON"));

    let good = "<properties><name>Metal2.drawing</name><source>10/0</source></properties>";
    assert_eq!(parse_layers(good).unwrap()["Metal2.drawing"], (10, 0));
    let garbled = "<properties><name>Metal2.drawing</name><source>10-0</source></properties>";
    assert!(parse_layers(garbled)
        .unwrap_err()
        .contains("not LAYER/DATATYPE"));
    let twice =
        format!("{good}<properties><name>Metal2.drawing</name><source>10/2</source></properties>");
    assert!(parse_layers(&twice).unwrap_err().contains("listed as"));
    assert!(parse_layers("<layer-properties/>")
        .unwrap_err()
        .contains("no layer entries"));
}

#[test]
fn model_tables_agree() {
    eprintln!("kit: pins and body pins of DEVICE_MODELS");
    for model in DEVICE_MODELS {
        let name = model.name;
        assert_eq!(kit::model_pins(name), Some(model.pins));
        if let Some(body) = model.body {
            assert!(model.pins.contains(&body), "{name} body {body}");
            assert!(kit::is_body_pin(name, body));
        }
    }
    assert!(kit::is_resistor("rppd") && kit::is_resistor("rsil"));
    assert!(!kit::is_resistor("npn13G2") && !kit::is_resistor("nokit_resistor"));
    assert!(!kit::is_body_pin("cap_cmim", "MINUS"));
    assert!(!kit::is_body_pin("npn13G2", "e"));
    assert_eq!(kit::model_pins("npn99"), None);
}

#[test]
fn device_cells_follow_the_kit_pcells() {
    eprintln!("kit: PCell and kind of every model");
    let drawn = |name: &str| {
        let model = kit::model(name).unwrap();
        match model.cell {
            DeviceCell::Drawn { pcell } => Some((pcell, model.kind)),
            DeviceCell::NotDrawn(_) => None,
        }
    };
    assert_eq!(drawn("npn13G2"), Some(("npn13G2", CellKind::Npn)));
    assert_eq!(drawn("sg13_hv_nmos"), Some(("nmosHV", CellKind::Nmos)));
    assert_eq!(drawn("sg13_hv_pmos"), Some(("pmosHV", CellKind::Pmos)));
    assert_eq!(drawn("rppd"), Some(("rppd", CellKind::Resistor)));
    assert_eq!(drawn("rsil"), Some(("rsil", CellKind::Resistor)));
    for name in ["sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"] {
        assert_eq!(drawn(name), None, "{name}");
    }
}

#[test]
fn lv_nmos_design_fails() {
    eprintln!("kit: a thin-oxide nmos must fail at write");
    expect_write_refusal(
        "design_lv_nmos.toml",
        &[
            "'M1'",
            "sg13_lv_nmos",
            "no device cell draws",
            "thick-oxide",
        ],
    );
}

#[test]
fn cmim_design_fails() {
    eprintln!("kit: a MIM capacitor must fail at write");
    expect_write_refusal(
        "design_cmim.toml",
        &["'C1'", "cap_cmim", "no device cell draws", "Metal5"],
    );
}

#[test]
fn parameter_outside_the_model_fails() {
    eprintln!("kit: a parameter that rppd does not take must fail at write");
    expect_write_refusal(
        "design_extra_param.toml",
        &["'R1'", "'nf'", "does not take", "w, l, b"],
    );
}

#[test]
fn request_carries_kit_facts() {
    eprintln!("kit: device-cell request of the embedded main_stage");
    let build = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_limen-sizer"))
        .args(["write", "--build"])
        .arg(build.path())
        .arg("--sizing")
        .arg(case("block_sizing.json"))
        .output()
        .unwrap();
    assert!(output.status.success());
    let text =
        std::fs::read_to_string(build.path().join("main_stage/devices.request.json")).unwrap();
    let request: serde_json::Value = serde_json::from_str(&text).unwrap();

    let limits = &request["current_limits"];
    assert_eq!(limits["ma_per_um"]["Metal1"], METAL1.current_per_um);
    assert_eq!(limits["ma_per_um"]["Metal2"], METAL2.current_per_um);
    assert_eq!(limits["ma_per_cut"]["Cont"], CONT.current);
    assert_eq!(limits["ma_per_cut"]["Via1"], VIA1.current);
    assert_eq!(limits["ma_per_cut"]["Via2"], VIA2.current);

    let devices = request["devices"].as_array().unwrap();
    let find = |model: &str| {
        devices
            .iter()
            .find(|device| device["model"] == model)
            .unwrap_or_else(|| panic!("no {model} in the request"))
    };
    let npn = find("npn13G2");
    assert_eq!(npn["pcell"], "npn13G2");
    assert_eq!(npn["kind"], "npn");
    assert_eq!(npn["pins"], serde_json::json!(["c", "b", "e", "bn"]));
    assert_eq!(npn["param_names"], serde_json::json!(["Nx", "le", "we"]));
    assert_eq!(npn["pin_current_ma"]["bn"], 0.0);
    let mos = find("sg13_hv_nmos");
    assert_eq!(mos["pcell"], "nmosHV");
    assert_eq!(mos["kind"], "nmos");
    assert_eq!(mos["pins"], serde_json::json!(["d", "g", "s", "b"]));
    assert_eq!(mos["pin_current_ma"]["d"], 1.0);
    assert_eq!(mos["pin_current_ma"]["g"], 0.1);
}
