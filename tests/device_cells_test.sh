#!/usr/bin/env bash
# Device cell and merge tests

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cases="$root/tests/cases"
passed=0
failed=0

if [ -z "${PDK_ROOT:-}" ]; then
    echo "device_cells_test: PDK_ROOT is not set"
    echo "0 passed, 1 failed"
    exit 1
fi
export KLAYOUT_PATH="${KLAYOUT_PATH:-$PDK_ROOT/ihp-sg13g2/libs.tech/klayout}"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

pass() {
    echo "  ok: $1"
    passed=$((passed + 1))
}

fail() {
    echo "  FAILED: $1"
    failed=$((failed + 1))
}

# Read a rule in nm, or a layer as LAYER/DATATYPE, from the kit's own files
rules_path=ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
layers_path=ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
kit_rule() {
    python3 -c 'import json, sys
print(round(float(json.load(open(sys.argv[1]))["techParams"][sys.argv[2]]) * 1000))' \
        "$PDK_ROOT/$rules_path" "$1"
}
kit_layer() {
    python3 -c 'import sys, xml.etree.ElementTree as tree
entries = tree.parse(sys.argv[1]).getroot().iter("properties")
print({entry.findtext("name"): entry.findtext("source") for entry in entries}[sys.argv[2]])' \
        "$PDK_ROOT/$layers_path" "$1"
}
if ! metal2_space=$(kit_rule Mn_e) || ! grid=$(kit_rule grid) || ! activ=$(kit_layer Activ.drawing); then
    echo "device_cells_test: cannot read Mn_e, grid or Activ.drawing from the kit files"
    echo "0 passed, 1 failed"
    exit 1
fi

# Run device_cells.py on a copy of a request in its own folder
device_cells() {
    local name=$1 request=$2
    mkdir -p "$work/$name"
    cp "$request" "$work/$name/devices.request.json"
    (cd "$work" && klayout -zz -rd request="$name/devices.request.json" \
        -r "$root/klayout/device_cells.py") >"$work/$name.out" 2>"$work/$name.err"
}

# Expect a clear failure that leaves no devices.json
expect_refusal() {
    local name=$1 request=$2 word=$3
    echo "device_cells.py refuses $name"
    device_cells "$name" "$request"
    local status=$?
    local message
    message=$(grep -m1 "device_cells: error:" "$work/$name.err")
    if [ "$status" -eq 0 ]; then
        fail "$name exited 0"
    elif [ -z "$message" ]; then
        fail "$name gave no 'device_cells: error:' line"
    elif ! grep -q -F -- "$word" <<<"$message"; then
        fail "$name message does not name '$word': $message"
    elif [ -e "$work/$name/devices.json" ]; then
        fail "$name left a devices.json"
    else
        pass "$message"
    fi
}

# Good request
echo "device_cells.py on tests/cases/device_all.request.json"
if device_cells all "$cases/device_all.request.json"; then
    pass "exit 0"
else
    fail "exit non-zero: $(tail -n 3 "$work/all.err")"
fi

echo "devices.json holds every pin of every device, in the request's order"
report=$(python3 - "$work/all/devices.request.json" "$work/all/devices.json" "$grid" <<'EOF'
import json
import sys

request = json.load(open(sys.argv[1]))
grid = int(sys.argv[3])
try:
    result = json.load(open(sys.argv[2]))
except (OSError, ValueError) as error:
    print(f"no readable devices.json: {error}")
    sys.exit(1)
problems = []
if result.get("unit") != "nm" or result.get("cell") != request["cell"]:
    problems.append("cell or unit wrong")
cells = {d["name"]: d for d in result.get("devices", [])}
for device in request["devices"]:
    entry = cells.get(device["name"])
    if entry is None:
        problems.append(f"{device['name']} missing")
        continue
    x0, y0, x1, y1 = entry["bbox"]
    if (x0, y0) != (0, 0) or x1 <= 0 or y1 <= 0:
        problems.append(f"{device['name']} bbox {entry['bbox']}")
    if list(entry["terminals"]) != device["pins"]:
        problems.append(f"{device['name']} pins {list(entry['terminals'])}")
    for pin, shapes in entry["terminals"].items():
        if not shapes:
            problems.append(f"{device['name']}.{pin} has no shape")
        for shape in shapes:
            a, b, c, d = shape["rect"]
            if shape["layer"] != "Metal2" or min(c - a, d - b) < 1000:
                problems.append(f"{device['name']}.{pin} {shape}")
            if a < x0 or b < y0 or c > x1 or d > y1:
                problems.append(f"{device['name']}.{pin} outside bbox")
            if any(v % grid for v in shape["rect"]):
                problems.append(f"{device['name']}.{pin} off the {grid} nm grid")
print("; ".join(problems) or f"{len(cells)} devices checked")
sys.exit(1 if problems else 0)
EOF
)
if [ $? -eq 0 ]; then pass "$report"; else fail "$report"; fi

echo "npn13G2 bars run bn, b, e, c from bottom to top, at least Mn_e ($metal2_space nm) apart"
report=$(python3 - "$work/all/devices.json" "$metal2_space" <<'EOF'
import json
import sys

try:
    devices = json.load(open(sys.argv[1]))["devices"]
except (OSError, ValueError, KeyError) as error:
    print(f"no readable devices.json: {error}")
    sys.exit(1)
space = int(sys.argv[2])
problems = []
npns = [d for d in devices if d["model"] == "npn13G2"]
for device in npns:
    bars = sorted(((shape["rect"], pin) for pin, shapes in device["terminals"].items()
                   for shape in shapes), key=lambda bar: bar[0][1])
    order = [pin for _, pin in bars]
    if order != ["bn", "b", "e", "c"]:
        problems.append(f"{device['name']} runs {', '.join(order)}")
    for (low, low_pin), (high, high_pin) in zip(bars, bars[1:]):
        if high[1] - low[3] < space:
            problems.append(f"{device['name']} {low_pin} and {high_pin} are {high[1] - low[3]} nm apart")
if not npns:
    problems.append("no npn13G2 in devices.json")
print("; ".join(problems) or f"{len(npns)} npn13G2 cells in order")
sys.exit(1 if problems else 0)
EOF
)
if [ $? -eq 0 ]; then pass "$report"; else fail "$report"; fi

echo "npn13G2 cells widen with Nx"
report=$(python3 - "$work/all/devices.request.json" "$work/all/devices.json" <<'EOF'
import json
import sys

nx = {d["name"]: int(d["params"]["Nx"]) for d in json.load(open(sys.argv[1]))["devices"]
      if d["model"] == "npn13G2"}
try:
    devices = json.load(open(sys.argv[2]))["devices"]
except (OSError, ValueError, KeyError) as error:
    print(f"no readable devices.json: {error}")
    sys.exit(1)
widths = sorted((nx[d["name"]], d["bbox"][2] - d["bbox"][0]) for d in devices if d["name"] in nx)
text = ", ".join(f"Nx {n}: {w} nm" for n, w in widths)
if len(widths) != len(nx) or len(widths) < 3:
    print(f"not every npn13G2 of the request is drawn: {text}")
    sys.exit(1)
if any(high[1] <= low[1] for low, high in zip(widths, widths[1:])):
    print(f"width does not grow with Nx: {text}")
    sys.exit(1)
print(text)
EOF
)
if [ $? -eq 0 ]; then pass "$report"; else fail "$report"; fi

echo "devices.gds holds one top cell per device, inside its bbox"
cat >"$work/tops.py" <<'EOF'
import json
import pya
layout = pya.Layout()
layout.read(gds)
boxes = {d["name"]: d["bbox"] for d in json.load(open(js))["devices"]}
tops = {c.name: c for c in layout.top_cells()}
problems = [n for n in boxes if n not in tops] + [n for n in tops if n not in boxes]
for name, cell in tops.items():
    if name in boxes and not cell.bbox().inside(pya.Box(*boxes[name])):
        problems.append(f"{name} draws outside its bbox")
print("; ".join(problems) or f"{len(tops)} top cells")
EOF
report=$(klayout -zz -rd gds="$work/all/devices.gds" -rd js="$work/all/devices.json" -r "$work/tops.py" 2>&1)
if grep -q "top cells$" <<<"$report"; then pass "$report"; else fail "$report"; fi

# Bad requests
expect_refusal garbled "$cases/device_garbled.request.json" "not valid JSON"
expect_refusal unknown_pcell "$cases/device_unknown_pcell.request.json" "kit library has no PCell npn99"
expect_refusal unknown_kind "$cases/device_unknown_kind.request.json" 'unknown kind "bjt"'
expect_refusal no_pcell "$cases/device_no_pcell.request.json" "model 'cap_cmim' comes with no PCell"
expect_refusal missing_pin "$cases/device_missing_pin.request.json" "the request lists pins c, b, e"
expect_refusal nokit "$cases/device_nokit.request.json" "nokit"
expect_refusal no_current "$cases/device_no_current.request.json" "no valid current_ma"
expect_refusal no_limits "$cases/device_no_limits.request.json" "no valid 'current_limits'"
expect_refusal overcurrent "$cases/device_overcurrent.request.json" "cannot carry 3.2 mA"
expect_refusal via1_overcurrent "$cases/device_via1_overcurrent.request.json" "has 1 Via1 for 0.40 mA, under its 0.41 mA"
expect_refusal npn_nx11 "$cases/device_npn_nx11.request.json" "Nx=11 is outside the kit's npn13G2_minNX to npn13G2_maxNX, 1 to 10"
expect_refusal npn_nx0 "$cases/device_npn_nx0.request.json" "Nx=0 is outside the kit's npn13G2_minNX"

# Broken kit files, in a copy of the kit's rule and layer files with one entry dropped or set
fake="$work/pdk"
mkdir -p "$fake/$(dirname "$rules_path")" "$fake/$(dirname "$layers_path")"
kit_copy() {
    python3 - "$PDK_ROOT" "$fake" "$rules_path" "$layers_path" "$1" <<'EOF'
import json
import os
import re
import sys

source, target, rules, layers, change = sys.argv[1:]
drop, _, value = change.partition("=")
data = json.load(open(os.path.join(source, rules)))
data["techParams"].pop(drop, None)
if value:
    data["techParams"][drop] = value
json.dump(data, open(os.path.join(target, rules), "w"))
text = open(os.path.join(source, layers)).read()
entry = r"<properties>(?:(?!</properties>).)*?<name>" + re.escape(drop) + r"</name>.*?</properties>"
open(os.path.join(target, layers), "w").write(re.sub(entry, "", text, flags=re.S))
EOF
}
one_device="$cases/device_overcurrent.request.json"
kit_copy V1_b1
PDK_ROOT="$fake" expect_refusal kit_no_rule "$one_device" "sg13g2_tech.json have no V1_b1"
kit_copy V1_b1=wide
PDK_ROOT="$fake" expect_refusal kit_garbled_rule "$one_device" "kit rule V1_b1 in"
kit_copy Cnt_c=0.105
PDK_ROOT="$fake" expect_refusal kit_larger_rule "$one_device" "CONT_MARGIN gives 100 nm, under the 105 nm that kit rule Cnt_c asks"
kit_copy Via1.drawing
PDK_ROOT="$fake" expect_refusal kit_no_layer "$one_device" "sg13g2.lyp have no Via1.drawing"
rm "$fake/$layers_path"
PDK_ROOT="$fake" expect_refusal kit_no_layer_file "$one_device" "cannot read the kit layers"
PDK_ROOT="" expect_refusal kit_no_pdk_root "$one_device" "PDK_ROOT is not set"

# Merge
echo "merge.py joins devices and routing"
mkdir -p "$work/build/all"
cp "$work/all/devices.gds" "$work/all/devices.json" "$work/build/all/"
cat >"$work/routing.py" <<'EOF'
import json
import pya
devices = json.load(open(js))["devices"]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
x = 0
for device in devices:
    if device["name"] == skip:
        continue
    placed = layout.create_cell(device["name"])
    top.insert(pya.CellInstArray(placed.cell_index(), pya.Trans(x, 0)))
    x += device["bbox"][2]
top.shapes(layout.layer(30, 0)).insert(pya.Box(0, -2000, x, -1000))
if stray:
    layout.create_cell(stray).shapes(layout.layer(30, 0)).insert(pya.Box(0, 0, 1000, 1000))
layout.write(out)
EOF
routing() {
    klayout -zz -rd js="$work/build/all/devices.json" -rd cell=all -rd skip="$1" -rd stray="${2:-}" \
        -rd out="$work/build/all/routing.gds" -r "$work/routing.py"
}
merge() {
    (cd "$work" && klayout -zz -rd cell=all -rd build=build -r "$root/klayout/merge.py") \
        >"$work/merge.out" 2>"$work/merge.err"
}
routing ""
if merge && [ -s "$work/build/all/all.gds" ]; then
    cat >"$work/one_top.py" <<'EOF'
import pya
layout = pya.Layout()
layout.read(gds)
print(" ".join(c.name for c in layout.top_cells()))
EOF
    tops=$(klayout -zz -rd gds="$work/build/all/all.gds" -r "$work/one_top.py")
    if [ "$tops" = "all" ]; then pass "one top cell 'all'"; else fail "top cells: $tops"; fi
else
    fail "merge failed: $(cat "$work/merge.err")"
fi

echo "every device cell placed in the merged layout holds Activ ($activ) and all of its devices.gds shapes"
cat >"$work/placed.py" <<'EOF'
import pya
merged, drawn = pya.Layout(), pya.Layout()
merged.read(gds)
drawn.read(devices)
number, datatype = (int(part) for part in activ.split("/"))
top = merged.cell(cell)
placed = sorted({merged.cell(i.cell_index).name for i in top.each_inst()}) if top else []
expected = sorted(c.name for c in drawn.top_cells())
problems = [] if placed == expected else [f"placed {', '.join(placed)}, expected {', '.join(expected)}"]


def shapes(layout, name, info):
    index = layout.find_layer(info)
    if index is None:
        return pya.Region()
    return pya.Region(layout.cell(name).begin_shapes_rec(index))


for name in placed:
    device = merged.cell(name)
    if device is None or device.is_empty() or device.bbox().empty():
        problems.append(f"{name} is empty")
        continue
    if shapes(merged, name, pya.LayerInfo(number, datatype)).is_empty():
        problems.append(f"{name} holds no Activ")
    if drawn.cell(name) is None:
        continue
    for info in drawn.layer_infos():
        lost = shapes(drawn, name, info) - shapes(merged, name, info)
        if lost.count() > 0:
            problems.append(f"{name} lost {lost.area()} nm2 of {info.layer}/{info.datatype}")
print("; ".join(problems) or f"{len(placed)} device cells, each whole and with Activ")
EOF
if [ -s "$work/build/all/all.gds" ]; then
    report=$(klayout -zz -rd gds="$work/build/all/all.gds" -rd devices="$work/build/all/devices.gds" \
        -rd cell=all -rd activ="$activ" -r "$work/placed.py" 2>&1)
    if grep -q "each whole and with Activ$" <<<"$report"; then pass "$report"; else fail "$report"; fi
else
    fail "no merged all.gds to check"
fi

echo "merge.py refuses a missing routing.gds"
rm -f "$work/build/all/routing.gds"
if merge; then
    fail "exit 0 without routing.gds"
elif grep -q "merge: error: missing .*routing.gds" "$work/merge.err" && [ ! -e "$work/build/all/all.gds" ]; then
    pass "$(head -n 1 "$work/merge.err")"
else
    fail "unclear: $(cat "$work/merge.err")"
fi

echo "merge.py refuses a second top cell in routing.gds"
routing "" stray
if merge; then
    fail "exit 0 with two top cells"
elif grep -q "exactly one top cell" "$work/merge.err" && [ ! -e "$work/build/all/all.gds" ]; then
    pass "$(head -n 1 "$work/merge.err")"
else
    fail "unclear: $(cat "$work/merge.err")"
fi

echo "merge.py refuses a device cell that devices.gds lacks"
python3 - "$work/build/all/devices.json" <<'EOF'
import json
import sys
data = json.load(open(sys.argv[1]))
data["devices"].append({"name": "npn13G2_Nx2_absent", "bbox": [0, 0, 1000, 1000]})
json.dump(data, open(sys.argv[1], "w"))
EOF
routing ""
if merge; then
    fail "exit 0 with an absent device cell"
elif grep -q "npn13G2_Nx2_absent.*missing" "$work/merge.err"; then
    pass "$(head -n 1 "$work/merge.err")"
else
    fail "unclear: $(cat "$work/merge.err")"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
