# Device cells from kit PCells

import json
import math
import os
import sys

import pya


KITS = {
    "ihp-sg13g2": {"library": "SG13_dev", "technology": "sg13g2"},
}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
}

# Model, its PCell, pins in netlist order and the parameters it takes
MODELS = {
    "npn13G2": {"pcell": "npn13G2", "pins": ["c", "b", "e", "bn"],
                "params": ["Nx", "le", "we"], "kind": "npn"},
    "sg13_hv_nmos": {"pcell": "nmosHV", "pins": ["d", "g", "s", "b"],
                     "params": ["w", "l", "ng"], "kind": "nmos"},
    "sg13_hv_pmos": {"pcell": "pmosHV", "pins": ["d", "g", "s", "b"],
                     "params": ["w", "l", "ng"], "kind": "pmos"},
    "rppd": {"pcell": "rppd", "pins": ["1", "2", "bn"],
             "params": ["w", "l", "b"], "kind": "resistor"},
    "rsil": {"pcell": "rsil", "pins": ["1", "2", "bn"],
             "params": ["w", "l", "b"], "kind": "resistor"},
}

UNSUPPORTED = {
    "cap_cmim": "its plates are on Metal5 and TopMetal1, above the Metal2 access that device cells give",
}

# Design rules in nm
GRID = 5
BBOX_GRID = 10
CONT = 160
CONT_PITCH = 340
CONT_MARGIN = 100
VIA1 = 190
VIA1_PITCH = 410
VIA1_ARRAY_PITCH = 480
VIA1_MARGIN = 60
M2_SPACE = 240
ACCESS = 1000
NPN_COLLECTOR = 1500
RING_WIDTH = 360
PSD_OVER_ACTIV = 30
NWELL_OVER_TIE = 620
HALO = 200
NWELL_HALO = 900

# Space from each layer of a device to the inner edge of its tie ring
RING_CLEARANCE = {
    "Activ": 300,
    "GatPoly": 450,
    "ThickGateOx": 300,
    "pSD": 350,
    "EXTBlock": 350,
    "SalBlock": 250,
    "Metal1": 250,
    "Metal2": 250,
}

# Metal2 current limit of the kit, mA per um
METAL2_MA_PER_UM = 2.0


class RequestError(Exception):
    pass


def snap_up(value, grid=GRID):
    return -((-value) // grid) * grid


def snap_down(value, grid=GRID):
    return (value // grid) * grid


def access_width(current_ma):
    need = int(math.ceil(current_ma / METAL2_MA_PER_UM * 1000))
    return max(ACCESS, snap_up(need))


def centre(box):
    return snap_down((box.left + box.right) // 2)


# Request reading

def read_request(path):
    try:
        with open(path) as handle:
            request = json.load(handle)
    except OSError as error:
        raise RequestError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise RequestError(f"{path} is not valid JSON (line {error.lineno}: {error.msg})")
    if not isinstance(request, dict):
        raise RequestError(f"{path} holds no JSON object")
    for key, kind in (("cell", str), ("kit", str), ("devices", list)):
        if not isinstance(request.get(key), kind):
            raise RequestError(f"{path} has no valid '{key}'")
    if request["kit"] not in KITS:
        raise RequestError(f"unknown kit '{request['kit']}' (supported: {', '.join(KITS)})")
    if not request["devices"]:
        raise RequestError(f"{path} requests no devices")
    names = set()
    for index, device in enumerate(request["devices"]):
        if not isinstance(device, dict):
            raise RequestError(f"device {index} is not an object")
        name, model, params = device.get("name"), device.get("model"), device.get("params")
        if not isinstance(name, str) or not name:
            raise RequestError(f"device {index} has no name")
        if not isinstance(model, str):
            raise RequestError(f"device {name} has no model")
        if model in UNSUPPORTED:
            raise RequestError(f"device {name}: model '{model}' is not supported, because {UNSUPPORTED[model]}")
        if model not in MODELS:
            raise RequestError(f"device {name}: unknown model '{model}' (supported: {', '.join(MODELS)})")
        if not isinstance(params, dict) or not all(isinstance(v, str) for v in params.values()):
            raise RequestError(f"device {name} has no params object of strings")
        missing = [p for p in MODELS[model]["params"] if p not in params]
        if missing:
            raise RequestError(f"device {name}: missing parameter {', '.join(missing)}")
        extra = [p for p in params if p not in MODELS[model]["params"]]
        if extra:
            raise RequestError(f"device {name}: unexpected parameter {', '.join(extra)}")
        current = device.get("current_ma")
        if isinstance(current, bool) or not isinstance(current, (int, float)) \
                or not math.isfinite(current) or current < 0:
            raise RequestError(f"device {name} has no valid current_ma")
        if name in names:
            raise RequestError(f"device {name} is requested twice")
        names.add(name)
    return request


# Kit library

def kit_library(kit):
    name = KITS[kit]["library"]
    library = pya.Library.library_by_name(name)
    if library is not None:
        return library

    # Load the kit's PyCells here when KLAYOUT_PATH did not autorun them
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RequestError(f"kit library {name} is not loaded and PDK_ROOT is not set")
    python = os.path.join(root, kit, "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise RequestError(f"kit library {name} not found under $PDK_ROOT/{kit}")
    sys.path.append(python)
    sys.path.append(os.path.join(python, "pycell4klayout-api", "source", "python"))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        raise RequestError(f"cannot load kit library {name}: {error}")
    library = pya.Library.library_by_name(name)
    if library is None:
        raise RequestError(f"kit library {name} did not register")
    return library


def pcell_values(library, pcell, params):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RequestError(f"kit library has no PCell {pcell}")
    types = {p.name: p.type for p in declaration.get_parameters()}
    values = {}
    for key, text in params.items():
        if types.get(key) == pya.PCellParameterDeclaration.TypeInt:
            try:
                values[key] = int(text)
            except ValueError:
                raise RequestError(f"parameter {key}={text} of {pcell} is not an integer")
        else:
            values[key] = text
    return values


# Drawing helpers

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*LAYERS[name]) for name in LAYERS}

    def box(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def region(self, layer):
        return pya.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def bbox(self, layer):
        return self.region(layer).bbox()

    def pieces(self, layer):
        return sorted((p.bbox() for p in self.region(layer).each()),
                      key=lambda b: (b.left, b.bottom))

    def cuts(self, layer, size, pitch, box, margin_x, margin_y=None):
        """Fill a box with square cuts, centred, each kept a margin inside."""
        margin_y = margin_x if margin_y is None else margin_y
        x0, y0 = box.left + margin_x, box.bottom + margin_y
        x1, y1 = box.right - margin_x, box.top - margin_y
        if x1 - x0 < size or y1 - y0 < size:
            return 0
        columns = (x1 - x0 - size) // pitch + 1
        rows = (y1 - y0 - size) // pitch + 1
        start_x = snap_down(x0 + (x1 - x0 - size - (columns - 1) * pitch) // 2)
        start_y = snap_down(y0 + (y1 - y0 - size - (rows - 1) * pitch) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(layer, pya.Box(x, y, x + size, y + size))
        return columns * rows

    def via1(self, box, margin_x=VIA1_MARGIN, margin_y=VIA1_MARGIN):
        columns = (box.width() - 2 * margin_x - VIA1) // VIA1_PITCH + 1
        rows = (box.height() - 2 * margin_y - VIA1) // VIA1_PITCH + 1
        pitch = VIA1_ARRAY_PITCH if columns > 3 and rows > 3 else VIA1_PITCH
        if self.cuts("Via1", VIA1, pitch, box, margin_x, margin_y) == 0:
            raise RequestError(f"no room for Via1 in {box}")

    def contacts(self, box, margin=CONT_MARGIN):
        if self.cuts("Cont", CONT, CONT_PITCH, box, margin) == 0:
            raise RequestError(f"no room for Cont in {box}")


def metal2_access(drawing, box):
    if min(box.width(), box.height()) < ACCESS:
        raise RequestError(f"Metal2 access {box} is under {ACCESS} nm")
    return drawing.box("Metal2", box)


# npn13G2: collector up, base down, and the kit's own tie ring contacted

def draw_npn(drawing, current):
    pins = drawing.pieces("Metal1.pin")
    if len(pins) != 2:
        raise RequestError("npn13G2 PCell does not show two Metal1 pins")
    base, collector = sorted(pins, key=lambda b: b.bottom)
    emitter = drawing.bbox("Metal2")
    rings = [p for p in drawing.region("Activ").each() if p.holes() > 0]
    if len(rings) != 1:
        raise RequestError("npn13G2 PCell shows no single substrate ring")
    outer = rings[0].bbox()
    inner = pya.Polygon(list(rings[0].each_point_hole(0))).bbox()

    # Widen the emitter across the ring, over the TRANS region
    e_bar = metal2_access(drawing, pya.Box(inner.left, emitter.bottom, inner.right, emitter.top))
    if e_bar.height() < access_width(current):
        raise RequestError(f"npn13G2 emitter bar of {e_bar.height()} nm cannot carry {current} mA")

    # Collector bar over the collector strip
    bottom = max(collector.bottom, emitter.top + M2_SPACE)
    c_bar = metal2_access(drawing, pya.Box(inner.left, bottom, inner.right,
                                           bottom + max(NPN_COLLECTOR, access_width(current))))
    if c_bar.top > inner.top - RING_CLEARANCE["Metal1"]:
        raise RequestError("npn13G2 collector bar does not fit inside the ring")

    # Collector plate on Metal1, so that many Via1 share the current
    plate = pya.Box(inner.left + RING_CLEARANCE["Metal1"], collector.bottom,
                    inner.right - RING_CLEARANCE["Metal1"], c_bar.top)
    drawing.box("Metal1", plate)
    drawing.via1(plate & c_bar)

    # Base bar under the base strip
    top = min(base.top, emitter.bottom - M2_SPACE)
    b_bar = metal2_access(drawing, pya.Box(inner.left, top - ACCESS, inner.right, top))
    drawing.via1(base, VIA1_MARGIN, (base.height() - VIA1) // 2)

    # Contact the PCell's Activ and pSD ring, which is the substrate tie
    for side in ring_sides(outer, inner, inner.bottom):
        drawing.contacts(side)
    drawing.box("Metal1", pya.Region(outer) - pya.Region(inner))

    # Substrate bar across the bottom of the ring
    bn_top = b_bar.bottom - M2_SPACE
    bn_bar = pya.Box(outer.left, bn_top - ACCESS, outer.right, bn_top)
    if bn_bar.bottom > outer.bottom or bn_bar.top < inner.bottom:
        raise RequestError("npn13G2 substrate bar does not cover the bottom of its ring")
    drawing.box("Metal1", bn_bar)
    metal2_access(drawing, bn_bar)
    drawing.via1(bn_bar)

    return {"c": [c_bar], "b": [b_bar], "e": [e_bar], "bn": [bn_bar]}


def ring_sides(outer, inner, bar_top):
    return [
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, outer.bottom, outer.right, bar_top),
        pya.Box(outer.left, bar_top, inner.left, inner.top),
        pya.Box(inner.right, bar_top, outer.right, inner.top),
    ]


# hv MOS: drain and source on Metal2 fingers, gates joined above

def draw_mos(drawing, params, kind, current):
    fingers = int(params["ng"]) if params["ng"].isdigit() else 0
    if fingers not in (1, 2):
        raise RequestError(f"ng={fingers} is not supported, the wrapper draws ng 1 or 2")
    strips = drawing.pieces("Metal1")
    if len(strips) != fingers + 1:
        raise RequestError(f"MOS PCell shows {len(strips)} Metal1 strips for ng={fingers}")
    gates = drawing.pieces("GatPoly")
    activ = max((p.bbox() for p in drawing.region("Activ").each()), key=lambda b: b.area())
    low, high = activ.bottom + 30, activ.top - 30
    width = access_width(current)
    half = VIA1 // 2

    # Via1 column at x, with Metal1 from the PCell strip to it
    def via_column(strip, x):
        via = pya.Box(x - half, activ.bottom + 100, x + half, activ.top - 100)
        drawing.box("Metal1", pya.Box(min(strip.left, via.left - 40), activ.bottom,
                                      max(strip.right, via.right + 40), activ.top))
        drawing.via1(via, 0, 0)

    if fingers == 2:
        source_left, drain, source_right = strips
        xd = centre(drain)
        d_box = pya.Box(xd - width // 2, low, xd + width // 2, high)
        inner_left = d_box.left - M2_SPACE
        inner_right = d_box.right + M2_SPACE
        via_column(drain, xd)
        via_column(source_left, inner_left - VIA1_MARGIN - half)
        via_column(source_right, inner_right + VIA1_MARGIN + half)
        bar_top = low - M2_SPACE
        source = [
            pya.Box(inner_left - width, bar_top - width, inner_left, high),
            pya.Box(inner_right, bar_top - width, inner_right + width, high),
            pya.Box(inner_left - width, bar_top - width, inner_right + width, bar_top),
        ]
    else:
        source_strip, drain = strips
        middle = (centre(source_strip) + centre(drain)) // 2
        middle = snap_down(middle)
        s_box = pya.Box(middle - M2_SPACE // 2 - width, low, middle - M2_SPACE // 2, high)
        d_box = pya.Box(middle + M2_SPACE // 2, low, middle + M2_SPACE // 2 + width, high)
        via_column(source_strip, min(centre(source_strip), s_box.right - VIA1_MARGIN - half))
        via_column(drain, max(centre(drain), d_box.left + VIA1_MARGIN + half))
        source = [s_box]
    for box in source + [d_box]:
        metal2_access(drawing, box)

    # Join the gates above the channel and contact them
    top = activ.top
    gx0 = min(g.left for g in gates)
    gx1 = max(g.right for g in gates)
    drawing.box("GatPoly", pya.Box(gx0, top + 100, gx1, top + 480))
    if drawing.cuts("Cont", CONT, CONT_PITCH, pya.Box(gx0 + 70, top + 240, gx1 - 70, top + 400), 0) == 0:
        raise RequestError("no room for a gate contact")
    drawing.box("Metal1", pya.Box(gx0, top + 220, gx1, top + 450))
    drawing.via1(pya.Box(gx0, top + 240, gx1, top + 430), VIA1_MARGIN, 0)
    left = min(b.left for b in source + [d_box])
    right = max(b.right for b in source + [d_box])
    g_bar = metal2_access(drawing, pya.Box(left, high + M2_SPACE, right, high + M2_SPACE + ACCESS))

    # Keep thick oxide, and the pmos implant, over the gate bar
    oxide = drawing.bbox("ThickGateOx")
    drawing.box("ThickGateOx", pya.Box(oxide.left, oxide.bottom, oxide.right,
                                       max(oxide.top, top + 480 + 270)))
    if kind == "pmos":
        implant = drawing.bbox("pSD")
        drawing.box("pSD", pya.Box(implant.left, implant.bottom, implant.right,
                                   max(implant.top, top + 480 + 180)))

    return {"d": [d_box], "g": [g_bar], "s": source}


# Resistors: each head on a Metal2 bar that points away from the body

def draw_resistor(drawing, current):
    pins = drawing.pieces("Metal1.pin")
    if len(pins) != 2:
        raise RequestError("resistor PCell does not show two Metal1 pins")
    body = drawing.bbox("PolyRes")
    length = access_width(current)
    terminals = {}
    bars = []
    for name, pin in zip(("1", "2"), sorted(pins, key=lambda b: (b.bottom, b.left))):
        if pin.width() >= pin.height():
            drawing.via1(pin, VIA1_MARGIN, (pin.height() - VIA1) // 2)
        else:
            drawing.via1(pin, (pin.width() - VIA1) // 2, VIA1_MARGIN)
        if pin.width() >= pin.height():
            x0 = min(pin.left, centre(pin) - ACCESS // 2)
            x1 = max(pin.right, centre(pin) + ACCESS // 2)
            if pin.top <= body.bottom + 1:
                bar = pya.Box(x0, pin.top - length, x1, pin.top)
            else:
                bar = pya.Box(x0, pin.bottom, x1, pin.bottom + length)
        else:
            middle = snap_down((pin.bottom + pin.top) // 2)
            y0 = min(pin.bottom, middle - ACCESS // 2)
            y1 = max(pin.top, middle + ACCESS // 2)
            if pin.right <= body.left + 1:
                bar = pya.Box(pin.right - length, y0, pin.right, y1)
            else:
                bar = pya.Box(pin.left, y0, pin.left + length, y1)
        bars.append(bar)
        terminals[name] = [bar]
    if bars[0].enlarged(M2_SPACE - 1, M2_SPACE - 1).overlaps(bars[1]):
        raise RequestError("resistor heads are too close for two Metal2 bars")
    for bar in bars:
        metal2_access(drawing, bar)
    return terminals


# Tie ring around a device, with a Metal2 bar along its bottom

def draw_ring(drawing, kind):
    inner = pya.Box()
    for layer, clearance in RING_CLEARANCE.items():
        extent = drawing.bbox(layer)
        if not extent.empty():
            inner = inner + extent.enlarged(clearance, clearance)
    inner = pya.Box(snap_down(inner.left), snap_down(inner.bottom),
                    snap_up(inner.right), snap_up(inner.top))
    outer = pya.Box(inner.left - RING_WIDTH, inner.bottom - ACCESS,
                    inner.right + RING_WIDTH, inner.top + RING_WIDTH)
    ring = pya.Region(outer) - pya.Region(inner)
    drawing.box("Activ", ring)
    drawing.box("Metal1", ring)
    for side in ring_sides(outer, inner, inner.bottom):
        drawing.contacts(side)
    bar = pya.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    metal2_access(drawing, bar)
    drawing.via1(bar)
    if kind == "pmos":
        well = drawing.bbox("NWell") + outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE)
        drawing.box("NWell", well)
    else:
        implant = (pya.Region(outer.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
                   - pya.Region(inner.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV)))
        drawing.box("pSD", implant)
    return [bar]


# One device cell

def build_device(layout, library, device):
    model = MODELS[device["model"]]
    kind = model["kind"]
    name = device["name"]
    if kind == "resistor" and device["params"]["b"] != "0":
        raise RequestError(f"device {name}: bent resistors (b={device['params']['b']}) are not supported")

    values = pcell_values(library, model["pcell"], device["params"])
    pcell = layout.create_cell(model["pcell"], library.name(), values)
    if pcell is None or pcell.bbox().empty():
        raise RequestError(f"device {name}: PCell {model['pcell']} gave no layout for {device['params']}")
    if layout.has_cell(name):
        raise RequestError(f"device {name}: cell name is taken")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    drawing = Drawing(layout, cell)

    if kind == "npn":
        terminals = draw_npn(drawing, device["current_ma"])
    elif kind in ("nmos", "pmos"):
        terminals = draw_mos(drawing, device["params"], kind, device["current_ma"])
        terminals["b"] = draw_ring(drawing, kind)
    else:
        terminals = draw_resistor(drawing, device["current_ma"])
        terminals["bn"] = draw_ring(drawing, kind)

    # Box with its halo, lower-left moved to the origin
    extent = cell.bbox()
    if kind == "pmos":
        box = drawing.bbox("NWell").enlarged(NWELL_HALO, NWELL_HALO) + extent
    else:
        box = extent.enlarged(HALO, HALO)
    box = pya.Box(snap_down(box.left, BBOX_GRID), snap_down(box.bottom, BBOX_GRID),
                  snap_up(box.right, BBOX_GRID), snap_up(box.top, BBOX_GRID))
    shift = pya.Trans(-box.left, -box.bottom)
    cell.transform(shift)
    box = box.transformed(shift)

    missing = [pin for pin in model["pins"] if pin not in terminals]
    if missing:
        raise RequestError(f"device {name}: no access drawn for {', '.join(missing)}")
    entry = {
        "name": name,
        "model": device["model"],
        "bbox": [box.left, box.bottom, box.right, box.top],
        "terminals": {
            pin: [{"layer": "Metal2", "rect": list(rect_of(b.transformed(shift)))}
                  for b in terminals[pin]]
            for pin in model["pins"]
        },
    }
    return cell, entry


def rect_of(box):
    return (box.left, box.bottom, box.right, box.top)


def make_static(layout, cell):
    """Turn the PCell variants under a device cell into plain cells named after it."""
    for child in list(cell.each_child_cell()):
        proxy = layout.cell(child)
        if not proxy.is_proxy():
            continue
        base = proxy.basic_name()
        static = layout.convert_cell_to_static(child)
        layout.cell(static).name = f"{cell.name}__{base}"
        for instance in list(cell.each_inst()):
            if instance.cell_index == child:
                instance.cell_index = static
        make_static(layout, layout.cell(static))
    layout.cleanup()


# Main

def main():
    path = globals().get("request")
    if not path:
        sys.stderr.write("device_cells: error: no request given (klayout -zz -rd request=FILE -r klayout/device_cells.py)\n")
        return 1
    folder = os.path.dirname(path) or "."
    json_path = os.path.join(folder, "devices.json")
    gds_path = os.path.join(folder, "devices.gds")
    for stale in (json_path, gds_path):
        if os.path.exists(stale):
            os.remove(stale)

    try:
        spec = read_request(path)
        library = kit_library(spec["kit"])
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = KITS[spec["kit"]]["technology"]
        cells, entries = [], []
        for device in spec["devices"]:
            print(f"device_cells: {device['name']} ({device['model']})")
            try:
                cell, entry = build_device(layout, library, device)
            except RequestError as error:
                if str(error).startswith("device "):
                    raise
                raise RequestError(f"device {device['name']}: {error}")
            cells.append(cell)
            entries.append(entry)
        for cell in cells:
            make_static(layout, cell)
    except RequestError as error:
        sys.stderr.write(f"device_cells: error: {error}\n")
        return 1
    except RuntimeError as error:
        sys.stderr.write(f"device_cells: error: kit PCell failed: {str(error).splitlines()[0]}\n")
        return 1

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(gds_path, options)

    result = {
        "cell": spec["cell"],
        "generator": f"klayout/device_cells.py from {path}",
        "unit": "nm",
        "devices": entries,
    }
    temporary = json_path + ".part"
    with open(temporary, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    os.replace(temporary, json_path)
    print(f"device_cells: wrote {gds_path} and {json_path} ({len(entries)} devices)")
    return 0


sys.exit(main())
