import argparse
import math
import os
import re
import sys
import tempfile

import gdstk

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
    "m4_pin": (50, 2), "m4_text": (50, 25),
}
PORTS = ["det_p", "code4", "code3", "code2", "code1", "code0", "dec_rst_n", "rst_n", "det", "dly", "gap", "pb", "ready", "vdd", "vss"]

GRID = 0.005
PAD = 0.31
TRACK = 0.6
SPINE = 0.8
DEVICE_GAP = 1.0
TAP_EVERY = 18.0
RESISTOR_HEIGHT = 70.0
DAC_X = 60.0
DAC_GATES_X = 149.6
READY_X = 150.0
BUFFER_X = 200.0
GAP_END = 94.0
OUTPUT_X = 31.9

# loads under the pair, then the output stage under its pmos mirror, so that out, which slews on
# a few nA, and c stay a few um long
DETECTOR_NMOS = (["xdet.xla1", "xdet.xla2", "xdet.xlb1", "xdet.xlb2", {"kind": "space", "x": OUTPUT_X}]
                 + [f"xdet.xob{i}" for i in range(1, 7)] + ["xdet.xkb", "xdet.xcd1", "xdet.xcd2", "xdet.xka"]
                 + [f"xdet.xoa{i}" for i in range(1, 7)] + ["xdet.xin", "xdet.xinv.n"])
DETECTOR_PMOS = (["xdet.xmc1", "xdet.xmc2", "xdet.xmc3", "xdet.xmo1", "xdet.xmo2", "xdet.xmo3", "xdet.xip",
                  "xdet.xinv.p", "xdet.xcb"])

# The gap timer comes first, over its capacitor, then the ramp sources between reference units
# with the pair, its cascodes and the second stage beside them, so that the nA nets stay short.
GAP_PMOS = ["xdly.xpggs", "xdly.xpgg", "xdly.xugm", "xdly.xga", "xdly.xgca", "xdly.xgcb", "xdly.xgb", "xdly.xgt1",
            "xdly.xgt2", "xdly.xgsw", "xdly.xgsp", "xdly.xgsr", "xdly.xpgo1", "xdly.xpgo2"]
DELAY_PMOS = (["xdly.xpi", "xdly.xpl", "xdly.xpr1", "xdly.xpr2"] + GAP_PMOS
              + ["xdly.xpgd", "xdly.xpg", "xdly.xum1", "xdly.xur1", "xdly.xum2", "xdly.xca", "xdly.xcca", "xdly.xccb",
                 "xdly.xcb", "xdly.xsp1", "xdly.xsw", "xdly.xsp2", "xdly.xsr1", "xdly.xsr2", "xdly.xpo1", "xdly.xpo2",
                 "xdly.xum3", "xdly.xur2", "xdly.xum4", "xdly.xur3", "xdly.xur4", "xdly.xur5", "xdly.xur6"]
              + [f"xdly.xct{i}" for i in range(1, 9)])

# each mirror and second stage under its cascodes
DELAY_NMOS = ["xdly.xni", "xdly.xnl", "xdly.xnr1", "xdly.xnr2", "xdly.xngk1", "xdly.xngk2", "xdly.xgma",
              "xdly.xgmb", "xdly.xgsn", "xdly.xngo1", "xdly.xngo2", "xdly.xngh1", "xdly.xngh2", "xdly.xgsk",
              "xdly.xnk1", "xdly.xnk2", "xdly.xnd1", "xdly.xnd2", "xdly.xsf", {"kind": "space", "x": GAP_END},
              "xdly.xma", "xdly.xmb", "xdly.xsn", "xdly.xno1", "xdly.xno2", "xdly.xsk"]

# capacitors in the order of the devices above them
CAPS = ["xdly.xcg", "xdly.xc", "xdly.xcl"]

# turned over, gate side up, so that out meets in one channel between the two detector rows,
# and the ready buffer's first nmos so that started meets its gate above the bias nmos row and
# stays out of the channel below, where nb's tracks run
MIRRORED = ["xdet.xin", "xdet.xmo1", "xdet.xmo2", "xdet.xmo3", "xdet.xinv.p", "xbias.xweak_n"]

# The output stage of the delay line faces the other way, so that trip meets its gates in the
# channel of the comparator and dly stays out of it. The gap output's first pair does the same for gap_trip.
TRIP_GATES = ["xdly.xpo1", "xdly.xpo2", "xdly.xno1", "xdly.xno2", "xdly.xpgo1", "xdly.xngo1"]

# the ramp side of the pair is turned over too, so that ramp meets its gate beside the ramp source
RAMP_GATES = ["xdly.xca"]

# high-impedance nets, kept a track away from their neighbours
QUIET = {"xdly.bias_local", "xdly.ramp", "xdly.vref", "xdly.gap_ramp", "xdly.trip", "xdly.compare_a",
         "xdly.compare_b", "xdly.compare_tail", "xdly.ramp_tail", "xdly.gap_trip", "xdly.gap_compare_a",
         "xdly.gap_compare_b", "xdly.gap_compare_tail", "xdet.a", "xdet.b", "xdet.c", "xdet.out", "xdet.tail",
         "det_p", "det_n", "xbias.started", "xbias.ready_n", "xbias.nb", "xbias.rs", "det", "xdet.outb",
         "xdet.ka", "xdet.kb", "xdet.cas"}

# first served with a single track where a net meets a channel from both sides
SHARED = ["xdet.out", "xdet.a", "xdet.b", "xdet.tail", "xdet.c", "xdly.trip", "xdly.compare_b", "xdly.compare_a",
          "xdly.ramp", "xdly.gap_trip", "xdly.gap_compare_b", "xdly.gap_compare_a", "det", "xdly.vref"]


def snap(value):
    return round(value / GRID) * GRID


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# netlist

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in open(path):
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.lower().split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                current["instances"].append((words[0], nets[:-1], nets[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    mapping = mapping or {p: p for p in subcircuits[name]["ports"]}
    devices = []
    for instance, nets, model, params in subcircuits[name]["instances"]:
        nets = [mapping.get(n, f"{prefix}{n}") for n in nets]
        path = f"{prefix}{instance}"
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, path + ".", inner)
        elif model == "cparasitic":
            continue
        elif model == "sg13g2_inv_1":
            # drawn as its two transistors at the cell's sizes
            y, a, vdd, vss = nets
            devices.append(mos(path + ".p", "pmos", y, a, vdd, vdd, 1.12, 0.13, 1))
            devices.append(mos(path + ".n", "nmos", y, a, vss, vss, 0.74, 0.13, 1))
        elif model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            kind = model[-4:]
            w, l = value(params["w"]) * 1e6, value(params["l"]) * 1e6
            devices.append(mos(path, kind, *nets, w, l, int(params.get("ng", "1"))))
        elif model in ("rppd", "rhigh"):
            devices.append({"name": path, "kind": model, "a": nets[0], "b": nets[1],
                            "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6})
        elif model == "cap_cmim":
            devices.append({"name": path, "kind": "cmim", "top": nets[0], "bottom": nets[1],
                            "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6})
        else:
            raise SystemExit(f"{path}: no layout for {model}")
    return devices


def mos(name, kind, d, g, s, b, w, l, ng):
    supply = "vdd" if kind == "pmos" else "vss"
    if b != supply:
        raise SystemExit(f"{name}: body on {b}, the rows only tie {supply}")
    return {"name": name, "kind": kind, "d": d, "g": g, "s": s, "w": w, "l": l, "ng": ng}


def dummy(kind, w, l):
    supply = "vdd" if kind == "pmos" else "vss"
    return mos("dummy", kind, supply, supply, supply, supply, w, l, 1)


# kit pcells, made one at a time and read back into gdstk

class Kit:
    def __init__(self, library):
        self.library = library
        self.cells = {}

    def cell(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key not in self.cells:
            layout = pya.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
            static = layout.cell(layout.convert_cell_to_static(made.cell_index()))
            static.name = key
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, key + ".gds")
                static.write(path)
                cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]
            cell.flatten()
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def rects(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(boxes)


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cut, below, above, x, y):
        self.square(cut, x, y, 0.19)
        self.square(below, x, y, PAD)
        self.square(above, x, y, PAD)

    def vertical(self, layer, x, y0, y1, width=0.2):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=0.2):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, snap(x), snap(y), side


class Placed:
    def __init__(self, pins, x0, x1, bottom, top):
        self.pins, self.x0, self.x1, self.bottom, self.top = pins, x0, x1, bottom, top


def draw_mos(kit, draw, device, x, y):
    pcell = kit.cell(device["kind"], w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u", ng=device["ng"])
    columns = sorted({(a + b) / 2 for a, _, b, _ in rects(pcell, "m1")})
    fingers = sorted({(a, b) for a, _, b, _ in rects(pcell, "poly")})
    width = max(t for _, _, _, t in rects(pcell, "activ"))
    mirror = device.get("mirror", False)
    up, down = ("down", "up") if mirror else ("up", "down")
    draw.cell.add(gdstk.Reference(pcell, (x, y + width) if mirror else (x, y), x_reflection=mirror))

    def at(local):
        return y + width - local if mirror else y + local

    def box(layer, x0, y0, x1, y1):
        draw.box(layer, x + x0, at(y0), x + x1, at(y1))

    def via(cut, below, above, cx, cy):
        draw.via(cut, below, above, x + cx, at(cy))

    pins = []

    # source and drain columns away from the gate side, staggered so the pads keep their spacing
    low, high = width + 0.45, width + 1.05
    even, odd = columns[0::2], columns[1::2]
    for group, level, net in ((even, low, device["s"]), (odd, high, device["d"])):
        for cx in group:
            box("m1", cx - 0.08, width - 0.1, cx + 0.08, level)
            via("via1", "m1", "m2", cx, level)
        if len(group) > 1:
            strap = "m2" if level == low else "m3"
            if strap == "m3":
                for cx in group:
                    via("via2", "m2", "m3", cx, level)
                    box("m2", cx - PAD / 2, level - PAD / 2, cx + PAD / 2, level + 0.32)
            box(strap, group[0] - PAD / 2, level - PAD / 2, group[-1] + PAD / 2, level + PAD / 2)
        pins.append(Pin(net, x + group[0], at(level), up))

    # gates through one poly strap
    first = fingers[0]
    gate_x = (first[0] + first[1]) / 2
    for f0, f1 in fingers:
        box("poly", f0, -0.45, f1, 0)
    box("poly", min(first[0], gate_x - 0.15), -0.75, max(fingers[-1][1], gate_x + 0.15), -0.45)
    box("cont", gate_x - 0.08, -0.68, gate_x + 0.08, -0.52)
    box("m1", gate_x - PAD / 2, -1.255, gate_x + PAD / 2, -0.445)
    via("via1", "m1", "m2", gate_x, -1.1)
    pins.append(Pin(device["g"], x + gate_x, at(-1.1), down))

    x_max = max(b for _, _, b, _ in rects(pcell, "activ"))
    return Placed(pins, x, x + x_max, min(at(-1.3), at(high + 0.4)), max(at(-1.3), at(high + 0.4)))


def draw_tap(kit, draw, kind, x, y):
    pcell = kit.cell("ntap1" if kind == "pmos" else "ptap1", w="1u", l="1u")
    draw.cell.add(gdstk.Reference(pcell, (x, y)))
    draw.via("via1", "m1", "m2", x + 0.5, y + 0.5)
    return Placed([Pin("vdd" if kind == "pmos" else "vss", x + 0.5, y + 0.5, "up")], x, x + 1.0, y, y + 1.0)


def draw_resistor(kit, draw, device, x, y):
    segments = max(2, round(device["l"] / RESISTOR_HEIGHT))
    segments += segments % 2
    pcell = kit.cell(device["kind"], w=f"{device['w']:.3f}u", l=f"{segment_length(device, segments):.3f}u", b=segments - 1)
    (bx0, by0), (bx1, by1) = pcell.bounding_box()
    flip = device.get("flip", False)
    origin = (x + bx1, y + by1) if flip else (x - bx0, y)
    draw.cell.add(gdstk.Reference(pcell, origin, rotation=math.pi if flip else 0))
    pins = []
    for net, (x0, y0, x1, y1) in zip((device["a"], device["b"]), rects(pcell, "m1")):
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        cx, cy = (origin[0] - cx, origin[1] - cy) if flip else (origin[0] + cx, origin[1] + cy)
        draw.via("via1", "m1", "m2", cx, cy)
        pins.append(Pin(net, cx, cy, "up" if flip else "down"))
    if flip:
        return Placed(pins, x, x + bx1 - bx0, y, y + by1 - by0 + 0.2)
    return Placed(pins, x, x + bx1 - bx0, y - 0.6, y + by1)


def segment_length(device, segments):
    # the kit's model adds 2 weff / 1.85 + ps for every bend, so the drawn total equals the schematic's l
    weff = device["w"] + (0.006 if device["kind"] == "rppd" else -0.04)
    bend = 2 * weff / 1.85 + 0.18
    return round((device["l"] - (segments - 1) * bend) / segments, 2)


def draw_cap(kit, draw, device, x, y):
    w, l = device["w"], device["l"]
    pcell = kit.cell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")
    draw.cell.add(gdstk.Reference(pcell, (x, y)))
    cy = y + w / 2

    # top plate out to the right on topmetal1, down to metal2
    top_x = x + l + 1.7
    draw.box("topmetal1", x + l / 2, cy - 0.9, x + l + 2.4, cy + 0.9)
    draw.box("m5", x + l + 1.2, cy - 1.2, x + l + 2.2, cy + 1.2)
    draw.square("topvia1", top_x, cy, 0.42)
    stack(draw, top_x, cy - 0.8, "m5")

    # bottom plate through a tab on the left
    draw.box("m5", x - 1.5, y - 0.6, x - 0.6, y + 0.3)
    stack(draw, x - 1.1, y - 0.2, "m5")
    side = "up" if device.get("flip") else "down"
    pins = [Pin(device["top"], top_x, cy - 0.8, side), Pin(device["bottom"], x - 1.1, y - 0.2, side)]
    return Placed(pins, x - 1.6, x + l + 2.4, y - 0.7, y + w + 0.6)


def stack(draw, x, y, top):
    cuts = [("via2", "m2", "m3"), ("via3", "m3", "m4"), ("via4", "m4", "m5")]
    for cut, below, above in cuts:
        draw.via(cut, below, above, x, y)
        draw.square(above, x, y, 0.4)
        if above == top:
            break


def place_row(kit, draw, items, y):
    placed = []
    x = 0.0
    kind = next((d["kind"] for d in items if d["kind"] in ("pmos", "nmos")), None)
    last_tap = None
    for device in items:
        if device["kind"] == "space":
            if x > device["x"]:
                raise SystemExit(f"row at {y:.1f} um runs past {device['x']} um")
            x = device["x"]
            continue
        if kind and (last_tap is None or x - last_tap > TAP_EVERY):
            placed.append(draw_tap(kit, draw, kind, x, y))
            last_tap = x
            x += 1.0 + DEVICE_GAP
        if device["kind"] in ("pmos", "nmos"):
            item = draw_mos(kit, draw, device, x, y)
        elif device["kind"] in ("rppd", "rhigh"):
            item = draw_resistor(kit, draw, device, x, y)
        elif device.get("flip"):
            # a turned-over row has its pins on top, so the capacitor sits at the top of it
            item = draw_cap(kit, draw, device, x + 1.6, y + RESISTOR_HEIGHT - device["w"])
        else:
            item = draw_cap(kit, draw, device, x + 1.6, y)
        placed.append(item)
        x = item.x1 + DEVICE_GAP + (1.0 if device["kind"] == "cmim" else 0.0)
    if kind:
        placed.append(draw_tap(kit, draw, kind, x, y))
        if kind == "pmos":
            height = max([1.0] + [d["w"] / d["ng"] for d in items if d["kind"] == "pmos"])
            draw.box("nwell", -0.31, y - 0.31, x + 1.31, y + height + 0.31)
    return placed


# floorplan

def dac_array(by_name):
    columns, rows = 8, 4
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r, c in slots},
                   key=lambda p: (abs(p[0][0] - 1.5) + abs(p[0][1] - 3.5), p))
    units = {bit: [by_name.pop(f"xdac.xu{bit}_{i}") for i in range(2 ** bit)] for bit in range(5)}
    order = [0] + [1] + [2] * 2 + [3] * 4 + [4] * 8
    grid = {}
    for bit, (first, second) in zip(order, pairs):
        if bit == 0:
            grid[first] = units[0].pop()
            grid[second] = dummy("pmos", 1.0, 4.0)
        else:
            grid[first] = units[bit].pop()
            grid[second] = units[bit].pop()
    edge = dummy("pmos", 1.0, 4.0)
    return [[edge] + [grid[(r, c)] for c in range(columns)] + [edge] for r in range(rows)]


def input_quad(by_name):
    a = [by_name.pop(f"xdet.xpa{i}") for i in (1, 2)]
    b = [by_name.pop(f"xdet.xpb{i}") for i in range(1, 6)]
    spare = dummy("pmos", 2.0, 0.5)
    # pair a on one diagonal, pair b around the centre, both centred on the middle slot
    return [[spare, a[0], b[0], b[1], spare],
            [spare, spare, b[2], spare, spare],
            [spare, b[3], b[4], a[1], spare]]


def in_order(devices, names):
    # names in order, then the rest in netlist order; a space entry holds the next device at its x
    by_name = {d["name"]: d for d in devices}
    ordered = [dict(n) if isinstance(n, dict) else by_name.pop(n) for n in names if isinstance(n, dict) or n in by_name]
    return ordered + [d for d in devices if d["name"] in by_name]


def floorplan(devices):
    turned = TRIP_GATES + RAMP_GATES
    by_name = {d["name"]: dict(d, mirror=(d["name"] in MIRRORED) != (d["name"] in turned)) for d in devices}
    dac = dac_array(by_name)
    quad = input_quad(by_name)
    # the start-up comparator beside its nmos, so that started stays short
    units = [by_name.pop(n) for n in
             ["xbias.xsense", "xbias.xinj", "xbias.xpn"] + [f"xbias.xpd{i}" for i in range(1, 7)]
             + [f"xdet.xt{i}" for i in range(1, 13)]]
    # The ready buffer's pmos sit over its nmos at the end of the bias nmos row, so that ready_n,
    # which follows the supply ramp, stays clear of started.
    buffer = [{"kind": "space", "x": BUFFER_X}, by_name.pop("xbias.xweak_p"), by_name.pop("xbias.xbuffer.p")]
    bias_nmos = [by_name.pop(f"xbias.{n}") for n in
                 [f"xnd_{i}" for i in range(8)] + [f"xnk_{i}" for i in range(8)]
                 + [f"xnc_{i}" for i in range(8)] + ["xrest", "xweak_n", "xbuffer.n"]]
    # the bias resistor and started's capacitor are turned over under the bias nmos row
    bias_bottom = [dict(by_name.pop("xbias.xr"), flip=True), {"kind": "space", "x": READY_X},
                   dict(by_name.pop("xbias.xcr"), flip=True)]
    # the dac's gate pmos and release capacitors close the top pmos row, over the switch row
    dac_pmos = [by_name.pop(n) for n in [n for n, d in by_name.items() if n.startswith("xdac.") and d["kind"] == "pmos"]]
    rest = list(by_name.values())
    delay = [d for d in rest if d["name"].startswith("xdly.")]
    others = [d for d in rest if not d["name"].startswith("xdly.")]

    # the dac switches get a short row of their own over the array, so that s0 to s4 stay out of the delay line
    switches = [d for d in others if d["name"].startswith("xdac.") and d["kind"] == "nmos"]
    switch_row = [{"kind": "space", "x": DAC_X + 22}] + in_order(switches, [f"xdac.xs{bit}" for bit in (4, 3, 2, 0, 1)])
    # the dac's gate nmos under their pmos, clear of the array's drain pins
    switch_row = switch_row[:6] + [{"kind": "space", "x": DAC_GATES_X}] + switch_row[6:]

    # The ramp source sits between the reference units with the pair's ramp side beside it, and the
    # logic that drives the ramp switch comes first, so that ramp and ramp_tail stay short.
    delay_pmos = in_order([d for d in delay if d["kind"] == "pmos"], DELAY_PMOS)
    # the nmos row above is turned over, so that the drains of both rows meet in the channel between

    # The detector sits at the left of every row, over its own loads, and the dac array starts at DAC_X.
    # The first and third pair rows are turned over, so that their drains meet those of the row between.
    detector_pmos = in_order([d for d in others if d["kind"] == "pmos"], DETECTOR_PMOS)
    tails, bias_units = units[9:], units[:9]
        # the first row also holds the output mirrors, so it takes fewer tail units
    shares = [tails[:2], tails[2:7], tails[7:]]
    pair_rows = [[dict(d, mirror=r != 1) for d in quad[r] + shares[r]] for r in range(3)]
    cascode_bias = [d for d in detector_pmos if d["name"] == "xdet.xcb"]
    output_pmos = [d for d in detector_pmos if d["name"] != "xdet.xcb"]
    left = [pair_rows[0] + output_pmos, pair_rows[1], pair_rows[2], cascode_bias]
    right = [bias_units[:3] + buffer] + [bias_units[3 + 2 * r:5 + 2 * r] for r in range(3)]
    right[3] = right[3] + dac_pmos
    pmos_rows = [left[r] + [{"kind": "space", "x": DAC_X}] + dac[r] + right[r] for r in range(4)]
    return [
        bias_bottom,
        in_order([d for d in others if d["kind"] == "nmos" and d not in switches], DETECTOR_NMOS) + bias_nmos,
        *pmos_rows,
        switch_row,
        delay_pmos,
        [d if d["kind"] == "space" else dict(d, mirror=not d["mirror"])
         for d in in_order([d for d in delay if d["kind"] == "nmos"], DELAY_NMOS)],
        in_order([d for d in rest if d["kind"] == "cmim"], CAPS) + [d for d in rest if d["kind"] in ("rppd", "rhigh")],
    ]


# straight wiring
# Every pin drops on metal2 to its net's metal3 track in the channel beside its row. A net with
# more than one track, or a port, joins its tracks on a metal4 spine placed where its tracks stay
# shortest. Tracks whose spans do not overlap share a level, so that a channel is only as tall as
# its busiest place and the drops stay short.

def priority(net):
    return (SHARED.index(net) if net in SHARED else len(SHARED), net)


def near(xs, others):
    return any(abs(a - b) < PAD + 0.21 for a in xs for b in others)


def groups(below, above):
    # nets met from both sides share tracks between the halves, where their drops cannot cross
    middle = []
    for net in sorted({p.net for p in below} & {p.net for p in above}, key=priority):
        rising = [p.x for p in below if p.net == net]
        if all(not near(rising, [p.x for p in above if p.net == m]) for m in middle):
            middle.append(net)
    slots = [(0, net, [p for p in below if p.net == net]) for net in sorted({p.net for p in below} - set(middle))]
    slots += [(1, net, [p for p in below + above if p.net == net]) for net in middle]
    slots += [(2, net, [p for p in above if p.net == net]) for net in sorted({p.net for p in above} - set(middle))]
    return slots


def channels(rows):
    result = []
    for index in range(len(rows) + 1):
        below = [p for p in rows[index - 1] for p in p.pins if p.side == "up"] if index > 0 else []
        above = [p for p in rows[index] for p in p.pins if p.side == "down"] if index < len(rows) else []
        result.append(groups(below, above))
    return result


def place_spines(slots):
    trunks = {}
    for index, channel in enumerate(slots):
        for _, net, pins in channel:
            trunks.setdefault(net, []).append((index, [p.x for p in pins]))
    spined = [n for n in trunks if len(trunks[n]) > 1 or n in PORTS]

    def cost(net, x):
        return sum(max(xs + [x]) - min(xs + [x]) for _, xs in trunks[net])

    # quiet nets first, then those with the most tracks
    order = sorted(spined, key=lambda n: (n not in QUIET, -len(trunks[n]), n))
    taken = []
    spine_x = {}
    for net in order:
        low, high = min(i for i, _ in trunks[net]), max(i for i, _ in trunks[net])
        xs = [x for _, group in trunks[net] for x in group]
        best = min((cost(net, x), x) for x in xs)[1]
        candidates = {snap(x + side * 0.6) for x in xs for side in (-1, 1)}
        candidates |= {snap(best + step * SPINE / 2) for step in range(-80, 81)}

        # a spine keeps clear of its own pads, which would leave a notch or a via stack
        def free(x):
            clear = all(abs(x - own) >= 0.6 for own in xs)
            return clear and all(abs(x - tx) >= SPINE * (2 if net in QUIET or other in QUIET else 1)
                                 or high < tl or th < low for other, tx, tl, th in taken)

        x = min((cost(net, c), abs(c - best), c) for c in candidates if free(c))[2]
        taken.append((net, x, low, high))
        spine_x[net] = x
    return spine_x


def levels(channel, spine_x):
    def span(net, pins):
        xs = [p.x for p in pins] + ([spine_x[net]] if net in spine_x else [])
        return min(xs) - PAD / 2, max(xs) + PAD / 2

    def fits(level, net, lo, hi):
        gap = 1.2 if net in QUIET or any(m in QUIET for m, _, _, _ in level) else 0.6
        return all(hi + gap <= l or h + gap <= lo for _, l, h, _ in level)

    rising = {id(s): [p.x for p in s[2] if p.side == "up"] for s in channel}
    falling = {id(s): [p.x for p in s[2] if p.side == "down"] for s in channel}

    # in the middle a rising drop must not meet a falling drop of a lower level
    def uncrossed(stack, first, level, slot):
        below = [key for other in stack[first:level] for _, _, _, key in other]
        above = [key for other in stack[level + 1:] for _, _, _, key in other]
        return (all(not near(rising[id(slot)], falling[key]) for key in below)
                and all(not near(rising[key], falling[id(slot)]) for key in above))

    stack = []
    for part in range(3):
        first = len(stack)
        chosen = [s for s in channel if s[0] == part]
        if part != 1:
            chosen.sort(key=lambda s: span(s[1], s[2]))
        for slot in chosen:
            net = slot[1]
            lo, hi = span(net, slot[2])
            for level in range(first, len(stack)):
                if fits(stack[level], net, lo, hi) and (part != 1 or uncrossed(stack, first, level, slot)):
                    stack[level].append((net, lo, hi, id(slot)))
                    break
            else:
                stack.append([(net, lo, hi, id(slot))])

    def crowded(one, other):
        return any((a in QUIET or b in QUIET) and al < bh and bl < ah for a, al, ah, _ in one for b, bl, bh, _ in other)

    # a quiet net keeps an empty track above and below wherever it runs beside another
    heights, y = [], 0
    for index, level in enumerate(stack):
        if index:
            y += 2 if crowded(stack[index - 1], level) else 1
        heights.append(y)
    where = {key: heights[i] for i, level in enumerate(stack) for _, _, _, key in level}
    return [(slot[1], where[id(slot)], slot[2]) for slot in channel], (heights[-1] if heights else None)


def route(rows):
    slots = channels(rows)
    spine_x = place_spines(slots)
    return [levels(channel, spine_x) for channel in slots], spine_x


def wire(draw, rows):
    plan, spine_x = route([placed for _, placed in rows])
    trunks = []
    for index, (channel, top) in enumerate(plan):
        floor = max(p.top for p in rows[index - 1][1]) + 0.6 if index > 0 else None
        ceiling = min(p.bottom for p in rows[index][1]) - 0.6 if index < len(rows) else None
        if top is None:
            continue
        if floor is None:
            floor = ceiling - top * TRACK
        if ceiling is not None and floor + top * TRACK > ceiling + 0.001:
            raise SystemExit(f"channel {index} is {floor + top * TRACK - ceiling:.2f} um short")
        for net, level, pins in channel:
            trunks.append((net, floor + level * TRACK, pins))

    for net, y, pins in trunks:
        y = snap(y)
        cuts = []
        for pin in pins:
            draw.vertical("m2", pin.x, pin.y, y)
            # drops of one net from both sides can land almost on top of each other, so they share a cut
            if all(abs(pin.x - x) >= 0.41 for x in cuts):
                draw.via("via2", "m2", "m3", pin.x, y)
                cuts.append(pin.x)
        # pads of one net closer than their spacing are joined
        ordered = sorted(p.x for p in pins)
        for left, right in zip(ordered, ordered[1:]):
            if right - left < PAD + 0.21:
                for layer in ("m2", "m3"):
                    draw.box(layer, left, y - PAD / 2, right, y + PAD / 2)
        xs = [p.x for p in pins] + ([spine_x[net]] if net in spine_x else [])
        draw.horizontal("m3", y, min(xs) - 0.1, max(xs) + 0.1)
        if net in spine_x:
            draw.via("via3", "m3", "m4", spine_x[net], y)
    for net, x in spine_x.items():
        ys = [snap(y) for n, y, _ in trunks if n == net]
        draw.vertical("m4", x, min(ys) - 0.5, max(ys) + 0.5, 0.3)
        if net in PORTS:
            draw.box("m4_pin", x - 0.15, max(ys) - 0.3, x + 0.15, max(ys) + 0.3)
            draw.cell.add(gdstk.Label(net, (x, max(ys)), layer=LAYER["m4_text"][0], texttype=LAYER["m4_text"][1]))


def render(gds, png, width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.path.dirname(PDK_PYTHON), "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    (x0, y0), (x1, y1) = gdstk.read_gds(gds).top_level()[0].bounding_box()
    view.save_image(png, width, round(width * (y1 - y0) / (x1 - x0)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core.gds")
    parser.add_argument("--delay-line", default="circuits/delay_line.sp")
    parser.add_argument("--render", metavar="GDS")
    parser.add_argument("--png")
    args = parser.parse_args()
    if args.render:
        render(args.render, args.png)
        return

    files = ["circuits/core.sp", "circuits/bias.sp", "circuits/detector.sp", "circuits/dac.sp", args.delay_line]
    devices = flatten(read_subcircuits(files), "core")
    seen = set()
    for device in devices:
        if device["name"] in seen:
            print(f"warning: {device['name']} is named twice in the netlist", file=sys.stderr)
            device["name"] += "_again"
        seen.add(device["name"])

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    kit = Kit(library)
    draw = Drawing(top)

    # rows are placed once aside to learn their pins, then stacked with channels just tall enough
    plan = [items for items in floorplan(devices) if items]
    aside = Drawing(gdstk.Cell("aside"))
    trial = [place_row(kit, aside, items, 0.0) for items in plan]
    heights = [top for _, top in route(trial)[0]]
    rows = []
    y = 0.0
    for index, items in enumerate(plan):
        if rows:
            height = heights[index] * TRACK if heights[index] is not None else 0.0
            y = max(p.top for p in rows[-1][1]) + 1.2 + height - min(p.bottom for p in trial[index])
            y = math.ceil(y / GRID) * GRID
        rows.append((items, place_row(kit, draw, items, y)))
    wire(draw, rows)

    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core {x1 - x0:.1f} um by {y1 - y0:.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    main()
