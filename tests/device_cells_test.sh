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
    elif ! grep -q -- "$word" <<<"$message"; then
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

echo "devices.json holds every pin of every device"
report=$(python3 - "$work/all/devices.request.json" "$work/all/devices.json" <<'EOF'
import json
import sys

pins = {
    "npn13G2": ["c", "b", "e", "bn"],
    "sg13_hv_nmos": ["d", "g", "s", "b"],
    "sg13_hv_pmos": ["d", "g", "s", "b"],
    "rppd": ["1", "2", "bn"],
    "rsil": ["1", "2", "bn"],
}
request = json.load(open(sys.argv[1]))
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
    if sorted(entry["terminals"]) != sorted(pins[device["model"]]):
        problems.append(f"{device['name']} pins {sorted(entry['terminals'])}")
    for pin, shapes in entry["terminals"].items():
        if not shapes:
            problems.append(f"{device['name']}.{pin} has no shape")
        for shape in shapes:
            a, b, c, d = shape["rect"]
            if shape["layer"] != "Metal2" or min(c - a, d - b) < 1000:
                problems.append(f"{device['name']}.{pin} {shape}")
            if a < x0 or b < y0 or c > x1 or d > y1:
                problems.append(f"{device['name']}.{pin} outside bbox")
            if any(v % 5 for v in shape["rect"]):
                problems.append(f"{device['name']}.{pin} off the 5 nm grid")
print("; ".join(problems) or f"{len(cells)} devices checked")
sys.exit(1 if problems else 0)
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
expect_refusal unknown_model "$cases/device_unknown_model.request.json" "npn99"
expect_refusal nokit "$cases/device_nokit.request.json" "nokit"
expect_refusal no_current "$cases/device_no_current.request.json" "no valid current_ma"
expect_refusal overcurrent "$cases/device_overcurrent.request.json" "cannot carry 3.2 mA"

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
