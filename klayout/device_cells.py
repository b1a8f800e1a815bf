# Device cells from kit PCells

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import pya


# Kit library, technology, and the rule and layer files under $PDK_ROOT
KITS = {
    "ihp-sg13g2": {
        "library": "SG13_dev",
        "technology": "sg13g2",
        "rules": "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "layers": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    },
}

# Layers drawn or read, by kit layer name; a bare name is the drawing purpose
LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal2", "pSD", "Via1",
          "SalBlock", "NWell", "ThickGateOx", "PolyRes", "EXTBlock"]

# Terminals of each kind of device cell, in the order of the request's pins
KINDS = {
    "npn": ("collector", "base", "emitter", "substrate"),
    "nmos": ("drain", "gate", "source", "body"),
    "pmos": ("drain", "gate", "source", "body"),
    "resistor": ("first head", "second head", "substrate"),
}

# Current limits that device cells apply, mA per um of width or per cut
WIRE_LIMITS = ("Metal1", "Metal2")
CUT_LIMITS = ("Cont", "Via1")

NM_PER_UM = 1000

# Chosen sizes in nm
BOX_GRID = 10
ACCESS = 1000
NPN_COLLECTOR = 1500
RING_WIDTH = 360
CONT_MARGIN = 100            # Cnt.c and M1.c1
HALO = 200
MOS_FINGERS = (1, 2)
MOS_BAR_INSET = 30
VIA_COLUMN_INSET = 100       # V1.c1 in the Metal1 strap, Mn.c1 in the Metal2 bar
STRAP_PAST_VIA = 40          # V1.c
GATE_BAR_BOTTOM = 100        # Gat.d
GATE_BAR_TOP = 480
GATE_CUT_BOTTOM = 240        # Cnt.e
GATE_METAL_BOTTOM = 220
GATE_METAL_TOP = 450         # M1.c1
GATE_BAR_OXIDE = 270
GATE_BAR_IMPLANT = 180

# Space from each layer of a device to the inner edge of its tie ring, with the
# kit rule it keeps and whether the ring's pSD overhang adds to that rule
RING_CLEARANCE = {
    "Activ": (300, "Act_b", False),
    "GatPoly": (450, "pSD_j1", True),
    "ThickGateOx": (300, "TGO_b", False),
    "pSD": (350, "pSD_b", True),
    "EXTBlock": (350, "EXTB_c", True),
    "SalBlock": (250, "Sal_d", False),
    "Metal1": (250, "M1_e", False),
    "Metal2": (250, "Mn_e", False),
}


class RequestError(Exception):
    pass


def snap_up(value, grid):
    return -((-value) // grid) * grid


def snap_down(value, grid):
    return (value // grid) * grid


# Kit rules and layers

def read_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise RequestError(f"cannot read {what}{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise RequestError(f"{what}{path} is not valid JSON (line {error.lineno}: {error.msg})")


class Rules:
    def __init__(self, path):
        self.path = path
        data = read_json(path, "the kit rules ")
        self.params = data.get("techParams") if isinstance(data, dict) else None
        if not isinstance(self.params, dict):
            raise RequestError(f"kit rules {path} hold no techParams")

    def value(self, code):
        if code not in self.params:
            raise RequestError(f"kit rules {self.path} have no {code}")
        return self.params[code]

    def number(self, code):
        value = self.value(code)
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = math.nan
        if isinstance(value, bool) or not math.isfinite(number):
            raise RequestError(f"kit rule {code} in {self.path} is {value!r}, not a number")
        return number

    def nm(self, code):
        exact = self.number(code) * NM_PER_UM
        nm = round(exact)
        if abs(exact - nm) > 1e-6 or nm < 0:
            raise RequestError(f"kit rule {code} in {self.path} is {self.value(code)!r}, not a whole nm length")
        return nm

    def count(self, code):
        number = self.number(code)
        if number != int(number):
            raise RequestError(f"kit rule {code} in {self.path} is {self.value(code)!r}, not a whole count")
        return int(number)


def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise RequestError(f"cannot read the kit layers {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise RequestError(f"kit layers {path} are not valid XML ({error})")
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for layer in LAYERS:
        name = layer if "." in layer else layer + ".drawing"
        if name not in sources:
            raise RequestError(f"kit layers {path} have no {name}")
        try:
            number, datatype = (int(part) for part in sources[name].split("@")[0].split("/"))
        except ValueError:
            raise RequestError(f"kit layer {name} in {path} has source '{sources[name]}', not LAYER/DATATYPE")
        layers[layer] = (number, datatype)
    return layers


class Sizes:
    """Rule values of the kit, and the chosen sizes checked against them."""

    def __init__(self, rules):
        self.rules = rules
        self.grid = rules.nm("grid")
        self.cont = rules.nm("Cnt_a")
        self.cont_pitch = self.cont + rules.nm("Cnt_b")
        self.cont_array_pitch = self.cont + rules.nm("Cnt_b1")
        self.cont_array_lines = rules.count("Cnt_b1_nr")
        self.cont_on_gate = rules.nm("Cnt_d")
        self.via1 = rules.nm("V1_a")
        self.via1_pitch = self.via1 + rules.nm("V1_b")
        self.via1_array_pitch = self.via1 + rules.nm("V1_b1")
        self.via1_array_lines = rules.count("V1_b1_nr")
        self.metal2_space = rules.nm("Mn_e")
        self.metal2_huge = rules.nm("Mn_f_w")
        self.psd_over_activ = rules.nm("pSD_c1")

        # Enclose the n+ tie by the thick-oxide NW.e1, which also meets NW.e
        self.nwell_over_tie = rules.nm("NW_e1")

        # Keep Via1 inside Metal1 and Metal2, with two grid steps to spare
        self.via1_margin = max(rules.nm("V1_c1"), rules.nm("Mn_c1")) + 2 * self.grid

        # Halve NW.b1, so that wells of two pmos cells side by side keep it
        self.nwell_halo = rules.nm("NW_b1") // 2

        self.check_chosen()

    def check_chosen(self):
        rules = self.rules
        overhang = self.psd_over_activ
        floors = [
            ("CONT_MARGIN", CONT_MARGIN, rules.nm("Cnt_c"), "Cnt_c"),
            ("CONT_MARGIN", CONT_MARGIN, rules.nm("M1_c1"), "M1_c1"),
            ("VIA_COLUMN_INSET", VIA_COLUMN_INSET, rules.nm("V1_c1"), "V1_c1"),
            ("VIA_COLUMN_INSET", VIA_COLUMN_INSET - MOS_BAR_INSET, rules.nm("Mn_c1"), "Mn_c1"),
            ("STRAP_PAST_VIA", STRAP_PAST_VIA, rules.nm("V1_c"), "V1_c"),
            ("GATE_BAR_BOTTOM", GATE_BAR_BOTTOM, rules.nm("Gat_d"), "Gat_d"),
            ("GATE_CUT_BOTTOM", GATE_CUT_BOTTOM, rules.nm("Cnt_e"), "Cnt_e"),
            ("GATE_CUT_BOTTOM", GATE_CUT_BOTTOM - GATE_BAR_BOTTOM, rules.nm("Cnt_d"), "Cnt_d"),
            ("GATE_BAR_TOP", GATE_BAR_TOP - GATE_CUT_BOTTOM - self.cont, rules.nm("Cnt_d"), "Cnt_d"),
            ("GATE_METAL_TOP", GATE_METAL_TOP - GATE_CUT_BOTTOM - self.cont, rules.nm("M1_c1"), "M1_c1"),
        ]
        for layer, (clearance, code, past_overhang) in RING_CLEARANCE.items():
            floor = rules.nm(code) + (overhang if past_overhang else 0)
            floors.append((f"RING_CLEARANCE {layer}", clearance, floor, code))
        for name, value, floor, code in floors:
            if value < floor:
                raise RequestError(f"{name} gives {value} nm, under the {floor} nm that kit rule {code} asks")


def kit_facts(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RequestError("PDK_ROOT is not set, so the kit rules and layers cannot be read")
    sizes = Sizes(Rules(os.path.join(root, KITS[kit]["rules"])))
    layers = read_layers(os.path.join(root, KITS[kit]["layers"]))
    return sizes, layers


# Request reading

def read_limits(path, request):
    limits = request.get("current_limits")
    if not isinstance(limits, dict):
        raise RequestError(f"{path} has no valid 'current_limits'")
    found = {}
    for group, names in (("ma_per_um", WIRE_LIMITS), ("ma_per_cut", CUT_LIMITS)):
        table = limits.get(group)
        for name in names:
            value = table.get(name) if isinstance(table, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise RequestError(f"{path} has no valid current_limits {group} {name}")
            found[name] = float(value)
    return found


def is_current(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value) and value >= 0


def is_names(value):
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value) \
        and len(set(value)) == len(value)


def check_device(index, device):
    if not isinstance(device, dict):
        raise RequestError(f"device {index} is not an object")
    name, model, params = device.get("name"), device.get("model"), device.get("params")
    if not isinstance(name, str) or not name:
        raise RequestError(f"device {index} has no name")
    if not isinstance(model, str) or not model:
        raise RequestError(f"device {name} has no model")
    if not isinstance(device.get("pcell"), str) or not device["pcell"]:
        raise RequestError(f"device {name}: model '{model}' comes with no PCell")
    kind = device.get("kind")
    if kind not in KINDS:
        raise RequestError(f"device {name}: unknown kind {json.dumps(kind)} (device cells draw {', '.join(KINDS)})")
    pins = device.get("pins")
    if not is_names(pins):
        raise RequestError(f"device {name} has no list of distinct pin names")
    if len(pins) != len(KINDS[kind]):
        raise RequestError(f"device {name}: kind {kind} draws {', '.join(KINDS[kind])}, "
                           f"but the request lists pins {', '.join(pins)}")
    if not isinstance(params, dict) or not all(isinstance(v, str) for v in params.values()):
        raise RequestError(f"device {name} has no params object of strings")
    names = device.get("param_names")
    if not is_names(names):
        raise RequestError(f"device {name} has no list of param_names")
    missing = [p for p in names if p not in params]
    if missing:
        raise RequestError(f"device {name}: missing parameter {', '.join(missing)}")
    extra = [p for p in params if p not in names]
    if extra:
        raise RequestError(f"device {name}: unexpected parameter {', '.join(extra)}")
    if not is_current(device.get("current_ma")):
        raise RequestError(f"device {name} has no valid current_ma")
    currents = device.get("pin_current_ma")
    if not isinstance(currents, dict) or sorted(currents) != sorted(pins) \
            or not all(is_current(value) for value in currents.values()):
        raise RequestError(f"device {name} has no valid pin_current_ma for pins {', '.join(pins)}")
    if max(currents.values()) > device["current_ma"]:
        raise RequestError(f"device {name}: a pin_current_ma is above current_ma")


def read_request(path):
    request = read_json(path, "")
    if not isinstance(request, dict):
        raise RequestError(f"{path} holds no JSON object")
    for key, kind in (("cell", str), ("kit", str), ("devices", list)):
        if not isinstance(request.get(key), kind):
            raise RequestError(f"{path} has no valid '{key}'")
    if request["kit"] not in KITS:
        raise RequestError(f"unknown kit '{request['kit']}' (supported: {', '.join(KITS)})")
    if not request["devices"]:
        raise RequestError(f"{path} requests no devices")
    limits = read_limits(path, request)
    names = set()
    for index, device in enumerate(request["devices"]):
        check_device(index, device)
        if device["name"] in names:
            raise RequestError(f"device {device['name']} is requested twice")
        names.add(device["name"])
    return request, limits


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


def pcell_types(library, pcell):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RequestError(f"kit library has no PCell {pcell}")
    return {p.name: p.type for p in declaration.get_parameters()}


def pcell_values(pcell, types, params):
    values = {}
    for key, text in params.items():
        if key not in types:
            raise RequestError(f"PCell {pcell} takes no parameter {key}")
        if types[key] == pya.PCellParameterDeclaration.TypeInt:
            try:
                values[key] = int(text)
            except ValueError:
                raise RequestError(f"parameter {key}={text} of {pcell} is not an integer")
        else:
            values[key] = text
    return values


def check_emitter_count(sizes, pcell, params):
    low = sizes.rules.count(f"{pcell}_minNX")
    high = sizes.rules.count(f"{pcell}_maxNX")
    text = params.get("Nx")
    if text is None:
        raise RequestError(f"{pcell} needs parameter Nx")
    if not text.isdigit() or not low <= int(text) <= high:
        raise RequestError(f"Nx={text} is outside the kit's {pcell}_minNX to {pcell}_maxNX, "
                           f"{low} to {high}")


# Drawing helpers

class Drawing:
    def __init__(self, layout, cell, sizes, layers, limits):
        self.layout = layout
        self.cell = cell
        self.size = sizes
        self.limits = limits
        self.index = {name: layout.layer(*layers[name]) for name in LAYERS}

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

    def snap_up(self, value):
        return snap_up(value, self.size.grid)

    def snap_down(self, value):
        return snap_down(value, self.size.grid)

    def centre(self, box):
        return self.snap_down((box.left + box.right) // 2)

    def access_width(self, current_ma):
        need = self.snap_up(int(math.ceil(current_ma / self.limits["Metal2"] * NM_PER_UM)))
        if need > self.size.metal2_huge:
            raise RequestError(f"{current_ma} mA needs a Metal2 bar of {need} nm, "
                               f"wider than Mn_f_w, which the access spacing does not allow for")
        return max(ACCESS, need)

    def cuts(self, layer, size, pitch, box, margin_x, margin_y=None):
        """Fill a box with square cuts, centred, each kept a margin inside."""
        margin_y = margin_x if margin_y is None else margin_y
        x0, y0 = box.left + margin_x, box.bottom + margin_y
        x1, y1 = box.right - margin_x, box.top - margin_y
        if x1 - x0 < size or y1 - y0 < size:
            return 0
        columns = (x1 - x0 - size) // pitch + 1
        rows = (y1 - y0 - size) // pitch + 1
        start_x = self.snap_down(x0 + (x1 - x0 - size - (columns - 1) * pitch) // 2)
        start_y = self.snap_down(y0 + (y1 - y0 - size - (rows - 1) * pitch) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(layer, pya.Box(x, y, x + size, y + size))
        return columns * rows

    def array(self, layer, size, pitch, array_pitch, lines, box, margin_x, margin_y):
        columns = (box.width() - 2 * margin_x - size) // pitch + 1
        rows = (box.height() - 2 * margin_y - size) // pitch + 1
        if columns > lines and rows > lines:
            pitch = array_pitch
        count = self.cuts(layer, size, pitch, box, margin_x, margin_y)
        if count == 0:
            raise RequestError(f"no room for {layer} in {box}")
        return count

    def via1(self, box, margin_x=None, margin_y=None):
        margin = self.size.via1_margin
        size = self.size
        return self.array("Via1", size.via1, size.via1_pitch, size.via1_array_pitch,
                          size.via1_array_lines, box,
                          margin if margin_x is None else margin_x,
                          margin if margin_y is None else margin_y)

    def contacts(self, box, margin=CONT_MARGIN):
        size = self.size
        return self.array("Cont", size.cont, size.cont_pitch, size.cont_array_pitch,
                          size.cont_array_lines, box, margin, margin)

    def carry(self, layer, count, current, terminal):
        """Refuse cuts that cannot carry a terminal's current."""
        if count * self.limits[layer] < current:
            raise RequestError(f"the {terminal} has {count} {layer} for "
                               f"{count * self.limits[layer]:.2f} mA, under its {current} mA")

    def carry_wire(self, layer, width, current, terminal):
        if width / NM_PER_UM * self.limits[layer] < current:
            raise RequestError(f"{layer} of {width} nm on the {terminal} cannot carry {current} mA")


def metal2_access(drawing, box):
    if min(box.width(), box.height()) < ACCESS:
        raise RequestError(f"Metal2 access {box} is under {ACCESS} nm")
    return drawing.box("Metal2", box)


# npn13G2: collector up, base down, and the kit's own tie ring contacted

def draw_npn(drawing, current, pins):
    collector_current, base_current = pins[0], pins[1]
    space = drawing.size.metal2_space
    pin_shapes = drawing.pieces("Metal1.pin")
    if len(pin_shapes) != 2:
        raise RequestError("npn13G2 PCell does not show two Metal1 pins")
    base, collector = sorted(pin_shapes, key=lambda b: b.bottom)
    emitter = drawing.bbox("Metal2")
    rings = [p for p in drawing.region("Activ").each() if p.holes() > 0]
    if len(rings) != 1:
        raise RequestError("npn13G2 PCell shows no single substrate ring")
    outer = rings[0].bbox()
    inner = pya.Polygon(list(rings[0].each_point_hole(0))).bbox()

    # Widen the emitter across the ring, over the TRANS region
    e_bar = metal2_access(drawing, pya.Box(inner.left, emitter.bottom, inner.right, emitter.top))
    if e_bar.height() < drawing.access_width(current):
        raise RequestError(f"npn13G2 emitter bar of {e_bar.height()} nm cannot carry {current} mA")

    # Collector bar over the collector strip
    bottom = max(collector.bottom, emitter.top + space)
    c_bar = metal2_access(drawing, pya.Box(inner.left, bottom, inner.right,
                                           bottom + max(NPN_COLLECTOR, drawing.access_width(current))))
    if c_bar.top > inner.top - RING_CLEARANCE["Metal1"][0]:
        raise RequestError("npn13G2 collector bar does not fit inside the ring")

    # Collector plate on Metal1, so that many Via1 share the current
    plate = pya.Box(inner.left + RING_CLEARANCE["Metal1"][0], collector.bottom,
                    inner.right - RING_CLEARANCE["Metal1"][0], c_bar.top)
    drawing.box("Metal1", plate)
    drawing.carry_wire("Metal1", plate.width(), collector_current, "collector plate")
    count = drawing.via1(plate & c_bar)
    drawing.carry("Via1", count, collector_current, "collector")

    # Base bar under the base strip
    top = min(base.top, emitter.bottom - space)
    b_bar = metal2_access(drawing, pya.Box(inner.left, top - ACCESS, inner.right, top))
    count = drawing.via1(base, drawing.size.via1_margin, (base.height() - drawing.size.via1) // 2)
    drawing.carry("Via1", count, base_current, "base")

    # Contact the PCell's Activ and pSD ring, which is the substrate tie
    for side in ring_sides(outer, inner, inner.bottom):
        drawing.contacts(side)
    drawing.box("Metal1", pya.Region(outer) - pya.Region(inner))

    # Substrate bar across the bottom of the ring
    bn_top = b_bar.bottom - space
    bn_bar = pya.Box(outer.left, bn_top - ACCESS, outer.right, bn_top)
    if bn_bar.bottom > outer.bottom or bn_bar.top < inner.bottom:
        raise RequestError("npn13G2 substrate bar does not cover the bottom of its ring")
    drawing.box("Metal1", bn_bar)
    metal2_access(drawing, bn_bar)
    drawing.via1(bn_bar)

    return [[c_bar], [b_bar], [e_bar], [bn_bar]]


def ring_sides(outer, inner, bar_top):
    return [
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, outer.bottom, outer.right, bar_top),
        pya.Box(outer.left, bar_top, inner.left, inner.top),
        pya.Box(inner.right, bar_top, outer.right, inner.top),
    ]


# hv MOS: drain and source on Metal2 fingers, gates joined above

def draw_mos(drawing, params, kind, current, pins):
    drain_current, gate_current, source_current = pins[0], pins[1], pins[2]
    size = drawing.size
    space = size.metal2_space
    if "ng" not in params:
        raise RequestError("MOS PCell needs parameter ng")
    fingers = int(params["ng"]) if params["ng"].isdigit() else 0
    if fingers not in MOS_FINGERS:
        raise RequestError(f"ng={fingers} is not supported, the wrapper draws ng "
                           f"{' or '.join(str(f) for f in MOS_FINGERS)}")
    strips = drawing.pieces("Metal1")
    if len(strips) != fingers + 1:
        raise RequestError(f"MOS PCell shows {len(strips)} Metal1 strips for ng={fingers}")
    gates = drawing.pieces("GatPoly")
    activ = max((p.bbox() for p in drawing.region("Activ").each()), key=lambda b: b.area())
    low, high = activ.bottom + MOS_BAR_INSET, activ.top - MOS_BAR_INSET
    width = drawing.access_width(current)
    half = size.via1 // 2

    # Via1 column at x, with Metal1 from the PCell strip to it
    def via_column(strip, x):
        via = pya.Box(x - half, activ.bottom + VIA_COLUMN_INSET, x + half, activ.top - VIA_COLUMN_INSET)
        drawing.box("Metal1", pya.Box(min(strip.left, via.left - STRAP_PAST_VIA), activ.bottom,
                                      max(strip.right, via.right + STRAP_PAST_VIA), activ.top))
        return drawing.via1(via, 0, 0)

    if fingers == 2:
        source_left, drain, source_right = strips
        xd = drawing.centre(drain)
        d_box = pya.Box(xd - width // 2, low, xd + width // 2, high)
        inner_left = d_box.left - space
        inner_right = d_box.right + space
        drain_vias = via_column(drain, xd)
        source_vias = via_column(source_left, inner_left - size.via1_margin - half)
        source_vias += via_column(source_right, inner_right + size.via1_margin + half)
        bar_top = low - space
        source = [
            pya.Box(inner_left - width, bar_top - width, inner_left, high),
            pya.Box(inner_right, bar_top - width, inner_right + width, high),
            pya.Box(inner_left - width, bar_top - width, inner_right + width, bar_top),
        ]
    else:
        source_strip, drain = strips
        middle = drawing.snap_down((drawing.centre(source_strip) + drawing.centre(drain)) // 2)
        s_box = pya.Box(middle - space // 2 - width, low, middle - space // 2, high)
        d_box = pya.Box(middle + space // 2, low, middle + space // 2 + width, high)
        source_vias = via_column(source_strip, min(drawing.centre(source_strip),
                                                   s_box.right - size.via1_margin - half))
        drain_vias = via_column(drain, max(drawing.centre(drain), d_box.left + size.via1_margin + half))
        source = [s_box]
    drawing.carry("Via1", drain_vias, drain_current, "drain")
    drawing.carry("Via1", source_vias, source_current, "source")
    for box in source + [d_box]:
        metal2_access(drawing, box)

    # Join the gates above the channel and contact them
    top = activ.top
    gx0 = min(g.left for g in gates)
    gx1 = max(g.right for g in gates)
    drawing.box("GatPoly", pya.Box(gx0, top + GATE_BAR_BOTTOM, gx1, top + GATE_BAR_TOP))
    inset = size.cont_on_gate
    count = drawing.contacts(pya.Box(gx0 + inset, top + GATE_CUT_BOTTOM,
                                     gx1 - inset, top + GATE_CUT_BOTTOM + size.cont), 0)
    drawing.carry("Cont", count, gate_current, "gate")
    drawing.box("Metal1", pya.Box(gx0, top + GATE_METAL_BOTTOM, gx1, top + GATE_METAL_TOP))
    count = drawing.via1(pya.Box(gx0, top + GATE_CUT_BOTTOM, gx1, top + GATE_CUT_BOTTOM + size.via1),
                         size.via1_margin, 0)
    drawing.carry("Via1", count, gate_current, "gate")
    left = min(b.left for b in source + [d_box])
    right = max(b.right for b in source + [d_box])
    g_bar = metal2_access(drawing, pya.Box(left, high + space, right, high + space + ACCESS))

    # Keep thick oxide, and the pmos implant, over the gate bar
    oxide = drawing.bbox("ThickGateOx")
    drawing.box("ThickGateOx", pya.Box(oxide.left, oxide.bottom, oxide.right,
                                       max(oxide.top, top + GATE_BAR_TOP + GATE_BAR_OXIDE)))
    if kind == "pmos":
        implant = drawing.bbox("pSD")
        drawing.box("pSD", pya.Box(implant.left, implant.bottom, implant.right,
                                   max(implant.top, top + GATE_BAR_TOP + GATE_BAR_IMPLANT)))

    return [[d_box], [g_bar], source]


# Resistors: each head on a Metal2 bar that points away from the body

def draw_resistor(drawing, current, pins):
    size = drawing.size
    pin_shapes = drawing.pieces("Metal1.pin")
    if len(pin_shapes) != 2:
        raise RequestError("resistor PCell does not show two Metal1 pins")
    body = drawing.bbox("PolyRes")
    length = drawing.access_width(current)
    heads = []
    ordered = sorted(pin_shapes, key=lambda b: (b.bottom, b.left))
    for pin, pin_current, terminal in zip(ordered, pins, KINDS["resistor"]):
        if pin.width() >= pin.height():
            count = drawing.via1(pin, size.via1_margin, (pin.height() - size.via1) // 2)
        else:
            count = drawing.via1(pin, (pin.width() - size.via1) // 2, size.via1_margin)
        drawing.carry("Via1", count, pin_current, terminal)
        if pin.width() >= pin.height():
            x0 = min(pin.left, drawing.centre(pin) - ACCESS // 2)
            x1 = max(pin.right, drawing.centre(pin) + ACCESS // 2)
            if pin.center().y < body.center().y:
                bar = pya.Box(x0, pin.top - length, x1, pin.top)
            else:
                bar = pya.Box(x0, pin.bottom, x1, pin.bottom + length)
        else:
            middle = drawing.snap_down((pin.bottom + pin.top) // 2)
            y0 = min(pin.bottom, middle - ACCESS // 2)
            y1 = max(pin.top, middle + ACCESS // 2)
            if pin.center().x < body.center().x:
                bar = pya.Box(pin.right - length, y0, pin.right, y1)
            else:
                bar = pya.Box(pin.left, y0, pin.left + length, y1)
        heads.append(bar)
    space = size.metal2_space
    if heads[0].enlarged(space, space).overlaps(heads[1]):
        raise RequestError("resistor heads are too close for two Metal2 bars")
    for bar in heads:
        metal2_access(drawing, bar)
    return [[heads[0]], [heads[1]]]


# Tie ring around a device, with a Metal2 bar along its bottom

def draw_ring(drawing, kind):
    size = drawing.size
    inner = pya.Box()
    for layer, (clearance, _, _) in RING_CLEARANCE.items():
        extent = drawing.bbox(layer)
        if not extent.empty():
            inner = inner + extent.enlarged(clearance, clearance)
    inner = pya.Box(drawing.snap_down(inner.left), drawing.snap_down(inner.bottom),
                    drawing.snap_up(inner.right), drawing.snap_up(inner.top))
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
        well = drawing.bbox("NWell") + outer.enlarged(size.nwell_over_tie, size.nwell_over_tie)
        drawing.box("NWell", well)
    else:
        overhang = size.psd_over_activ
        implant = (pya.Region(outer.enlarged(overhang, overhang))
                   - pya.Region(inner.enlarged(-overhang, -overhang)))
        drawing.box("pSD", implant)
    return [bar]


# One device cell

def build_device(layout, library, sizes, layers, limits, device):
    kind = device["kind"]
    name = device["name"]
    pins = device["pins"]
    params = device["params"]
    pin_currents = [device["pin_current_ma"][pin] for pin in pins]
    types = pcell_types(library, device["pcell"])
    pcell_params = dict(params)
    if kind == "npn":
        check_emitter_count(sizes, device["pcell"], params)
    if kind == "resistor":
        if params.get("b") != "0":
            raise RequestError(f"device {name}: only straight resistors (b=0) are supported, "
                               f"not b={params.get('b')}")

        # Keep b from a PCell that declares none, such as rsil, which draws only straight resistors
        if "b" not in types:
            del pcell_params["b"]
    values = pcell_values(device["pcell"], types, pcell_params)

    pcell = layout.create_cell(device["pcell"], library.name(), values)
    if pcell is None or pcell.bbox().empty():
        raise RequestError(f"device {name}: PCell {device['pcell']} gave no layout for {params}")
    if layout.has_cell(name):
        raise RequestError(f"device {name}: cell name is taken")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    drawing = Drawing(layout, cell, sizes, layers, limits)

    if kind == "npn":
        terminals = draw_npn(drawing, device["current_ma"], pin_currents)
    elif kind in ("nmos", "pmos"):
        terminals = draw_mos(drawing, params, kind, device["current_ma"], pin_currents)
        terminals.append(draw_ring(drawing, kind))
    else:
        terminals = draw_resistor(drawing, device["current_ma"], pin_currents)
        terminals.append(draw_ring(drawing, kind))
    if len(terminals) != len(pins):
        raise RequestError(f"device {name}: {len(terminals)} terminals drawn for {len(pins)} pins")

    # Box with its halo, lower-left moved to the origin
    extent = cell.bbox()
    if kind == "pmos":
        box = drawing.bbox("NWell").enlarged(sizes.nwell_halo, sizes.nwell_halo) + extent
    else:
        box = extent.enlarged(HALO, HALO)
    box = pya.Box(snap_down(box.left, BOX_GRID), snap_down(box.bottom, BOX_GRID),
                  snap_up(box.right, BOX_GRID), snap_up(box.top, BOX_GRID))
    shift = pya.Trans(-box.left, -box.bottom)
    cell.transform(shift)
    box = box.transformed(shift)

    entry = {
        "name": name,
        "model": device["model"],
        "bbox": [box.left, box.bottom, box.right, box.top],
        "terminals": {
            pin: [{"layer": "Metal2", "rect": list(rect_of(b.transformed(shift)))}
                  for b in shapes]
            for pin, shapes in zip(pins, terminals)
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


# devices.json, with the command that wrote it on its first line

def write_result(path, result):
    body = json.dumps({k: v for k, v in result.items() if k != "generator"}, indent=2)
    text = "{" + f'"generator": {json.dumps(result["generator"])},' + body[1:] + "\n"
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


# Main

def main():
    path = globals().get("request")
    if not path:
        sys.stderr.write("device_cells: error: no request given (klayout -zz -rd request=FILE -r klayout/device_cells.py)\n")
        return 1
    command = globals().get("command")
    folder = os.path.dirname(path) or "."
    json_path = os.path.join(folder, "devices.json")
    gds_path = os.path.join(folder, "devices.gds")
    for stale in (json_path, gds_path):
        if os.path.exists(stale):
            os.remove(stale)

    try:
        spec, limits = read_request(path)
        sizes, layers = kit_facts(spec["kit"])
        library = kit_library(spec["kit"])
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = KITS[spec["kit"]]["technology"]
        cells, entries = [], []
        for device in spec["devices"]:
            print(f"device_cells: {device['name']} ({device['model']}, {device['pcell']})")
            try:
                cell, entry = build_device(layout, library, sizes, layers, limits, device)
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

    generator = f"klayout/device_cells.py from {path}"
    result = {
        "generator": f"{command}: {generator}" if command else generator,
        "cell": spec["cell"],
        "unit": "nm",
        "devices": entries,
    }
    write_result(json_path, result)
    print(f"device_cells: wrote {gds_path} and {json_path} ({len(entries)} devices)")
    return 0


sys.exit(main())
