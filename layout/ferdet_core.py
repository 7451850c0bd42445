import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
OUT = HERE.parent / "build" / "gds"
GRID = 0.005

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL2, VIA1, VIA2 = (8, 0), (10, 0), (19, 0), (29, 0)
METAL3, NWELL, NBULAY, VIA3, METAL4 = (30, 0), (31, 0), (32, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
TEXT = 25

# cut size and space
CUTS = {CONT: (0.16, 0.18), VIA1: (0.19, 0.22), VIA2: (0.19, 0.22), VIA3: (0.19, 0.22),
        VIA4: (0.19, 0.22), TOPVIA1: (0.42, 0.42)}

# detector floorplan
PATTERN = "RRRSRRRRSRRR"
SINKS = "SRRS"
PITCH = 3.6
BUS = {"VDD": -1.6, "RF": -2.6, "VS": -3.6, "VR": -4.6}
TAP_Y = 12.2
SINK_Y = -9.0
STRAP_TOP = -11.0

# comparator devices as in circuits/ferdet_comparator.sp: pcell, w, l, units
# the units of the matched pairs are separate devices of w/units, which LVS merges back into one.
# the tail, the hysteresis sink and the sink are fingers of w/units in the NB array, because the
# kit's threshold depends on finger width: a single 20 um tail carries more than twice the current
COMPARATOR = {
    "xfilterp": ("rhigh", 0.5, 8, 1),
    "xfiltern": ("rhigh", 0.5, 8, 1),
    "xinp": ("nmos", 5, 2, 2),
    "xinn": ("nmos", 5, 2, 2),
    "xloadd": ("pmos", 4, 2, 2),
    "xloadx": ("pmos", 4, 2, 2),
    "xtail": ("nmos", 20, 2, 10),
    "xhysteresis": ("nmos", 0.5, 0.5, 1),
    "xhysteresiss": ("nmos", 4, 2, 2),
    "xsecond": ("pmos", 2, 0.5, 1),
    "xsink": ("nmos", 16, 2, 8),
    "xbuf1p": ("pmos", 0.3, 1, 1),
    "xbuf1n": ("nmos", 0.3, 1, 1),
    "xbuf2p": ("pmos", 1, 0.5, 1),
    "xbuf2n": ("nmos", 0.5, 0.5, 1),
    "xoffy": ("pmos", 0.3, 0.5, 1),
}

# comparator floorplan
GAP = 0.6
TRACKS = ["TAIL", "X", "Y", "OUT", "YB", "D"]
TRACK_PITCH = 0.7

# NB array of two rows of fingers on one gate, every source on VSS. each letter is a drain
# strip and the two fingers beside it
ARRAY = ("STTTS", "STHTS")
ARRAY_DRAINS = {"T": ("xtail", "TAIL"), "H": ("xhysteresiss", "HYST"), "S": ("xsink", "Y")}
ARRAY_GAP = 0.8
BUS_SLOTS = {"TAIL": 0.35, "HYST": 1.0, "Y": 1.65}
FILTER_STAGGER = 0.8


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    size, space = CUTS[layer]
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


class Devices:
    """IHP PCells, one KLayout run and one GDS per device."""

    def __init__(self, folder):
        self.folder = folder
        self.cells = {}
        self.env = dict(os.environ, KLAYOUT_PATH=os.path.join(
            os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))

    def get(self, name, pcell, **params):
        if name not in self.cells:
            self.folder.mkdir(parents=True, exist_ok=True)
            path = self.folder / f"{name}.gds"
            spec = json.dumps({"pcell": pcell, "params": params})
            subprocess.run(["klayout", "-zz", "-r", str(HERE / "pcell.py"), "-rd", f"name={name}",
                            "-rd", f"out={path}", "-rd", f"device={spec}"], env=self.env, check=True)
            cell = gdstk.read_gds(str(path)).top_level()[0]
            cell.remove(*cell.labels)
            self.cells[name] = cell
        return self.cells[name]

    def ntap(self, width):
        # ntap1 also draws nBuLay, which needs 3.2 um to another net's buried layer and 2.2 um
        # to its well (NBL.c, NBL.d). it is dropped so that the signal and supply wells can sit
        # 1.8 um apart
        cell = self.get(f"ntap1_w{round(width * 1000)}", "ntap1", w=f"{width:.3f}u", l="1u")
        cell.filter([NBULAY])
        return cell


def extent(device, layer):
    boxes = [polygon.bounding_box() for polygon in device.get_polygons(layer=layer[0], datatype=layer[1])]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def strip(cell, x, y0, y1):
    box(cell, METAL1, x - 0.105, y0, x + 0.105, y1)


def gate_pad(cell, x0, x1, edge, side, tie):
    """Poly pad past the gate end at edge, tied in Metal1 to the strip at x = tie."""
    box(cell, POLY, x0, edge, x1, edge + side * 0.52)
    middle = (x0 + x1) / 2
    centre = edge + side * 0.32
    box(cell, CONT, middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    if tie is not None:
        box(cell, METAL1, min(middle - 0.13, tie - 0.105), centre - 0.1,
            max(middle + 0.13, tie + 0.105), centre + 0.1)


def stub(cell, x, y0, y1, bus):
    """Via1 column on the strip from y0 to y1, then Metal2 to the Metal3 bus at y = bus."""
    cuts(cell, VIA1, x - 0.095, y0 + 0.05, x + 0.095, y1 - 0.05)
    box(cell, METAL2, x - 0.105, min(y0, bus - 0.15), x + 0.105, max(y1, bus + 0.15))
    cuts(cell, VIA2, x - 0.095, bus - 0.095, x + 0.095, bus + 0.095)


def drop(cell, x, bus, bottom):
    """Metal4 from a Metal3 bus down to a Metal5 piece that starts at y = bottom."""
    cuts(cell, VIA3, x - 0.25, bus - 0.2, x + 0.25, bus + 0.2)
    box(cell, METAL4, x - 0.3, bottom, x + 0.3, bus + 0.25)
    cuts(cell, VIA4, x - 0.25, bottom + 0.1, x + 0.25, bottom + 1.1)


def detector(devices, pattern=PATTERN):
    cell = gdstk.Cell("ferdet_detector")
    unit = devices.get("pmos_w8_l0p5", "pmos", w="8u", l="0.5u", ng="1")
    half = devices.get("pmos_w1_l0p5", "pmos", w="1u", l="0.5u", ng="1")
    switch = devices.get("pmos_w0p5_l0p5", "pmos", w="0.5u", l="0.5u", ng="1")
    sink = devices.get("nmos_w2_l2", "nmos", w="2u", l="2u", ng="1")
    left, right, gate0, gate1 = 0.15, 1.03, 0.34, 0.84
    tap = TAP_Y + 0.03

    # diode row, a shorted dummy at each end
    columns = "D" + pattern + "D"
    wells = ["WELL" if role == "S" else "VDD" for role in columns]
    switched = columns.index("S")
    for index, role in enumerate(columns):
        x = index * PITCH
        place(cell, unit, x, 0)
        gate_pad(cell, x + gate0, x + gate1, -0.18, -1, x + right)
        strip(cell, x + left, 0, tap if role in "DR" else 8)
        strip(cell, x + right, -0.6, tap if role == "D" else 8)
        if role == "R":
            stub(cell, x + left, 0, 8, BUS["VDD"])
            stub(cell, x + right, 0, 8, BUS["VR"])
        if role == "S":
            stub(cell, x + left, 0, 8, BUS["RF"])
            stub(cell, x + right, 0, 8, BUS["VS"])

    # well switch from RF, one half over each signal unit
    for index, role in enumerate(columns):
        if role == "S":
            x = index * PITCH
            place(cell, half, x, 9.1)
            gate_pad(cell, x + gate0, x + gate1, 8.92, -1, x + right)
            strip(cell, x + left, 8, 10.1)
            strip(cell, x + right, 8, 8.7)
            strip(cell, x + right, 9.1, tap)

    # well switch from VS, over the first half
    x = switched * PITCH
    place(cell, switch, x, 11.2)
    gate_pad(cell, x + gate0, x + gate1, 11.02, -1, x + left)
    strip(cell, x + left, 10.1, 10.8)
    strip(cell, x + left, 11.2, 11.7)
    cuts(cell, VIA1, x + left - 0.095, 11.355, x + left + 0.095, 11.545)
    box(cell, METAL2, x + left - 0.105, 11.3, x + right + 0.105, 11.6)
    box(cell, METAL2, x + right - 0.105, 8, x + right + 0.105, 11.6)

    # wells and their taps, one well per run of columns on the same net
    start = 0
    for index in range(1, len(columns) + 1):
        if index < len(columns) and wells[index] == wells[start]:
            continue
        x0, x1 = start * PITCH, (index - 1) * PITCH + 1.18
        box(cell, NWELL, x0 - 0.31, -0.31, x1 + 0.31, TAP_Y + 1.24)
        place(cell, devices.ntap(x1 - x0), x0, TAP_Y)
        box(cell, METAL1, x0, tap, x1, TAP_Y + 0.97)
        start = index

    # signal wells joined in Metal2
    signal = [index * PITCH + 0.59 for index, net in enumerate(wells) if net == "WELL"]
    for x in signal:
        cuts(cell, VIA1, x - 0.095, TAP_Y + 0.405, x + 0.095, TAP_Y + 0.595)
    box(cell, METAL2, signal[0] - 0.3, TAP_Y + 0.35, signal[-1] + 0.3, TAP_Y + 0.65)

    # buses
    x_min, x_max = -0.31, (len(columns) - 1) * PITCH + 1.49
    for net, y in BUS.items():
        box(cell, METAL3, x_min, y - 0.25, x_max, y + 0.25)
        label(cell, METAL3, net, x_min + 0.5, y)
    middle = (x_min + x_max) / 2

    # sinks, interleaved
    first = middle - (len(SINKS) - 1) * PITCH / 2 - 1.34
    for index, role in enumerate(SINKS):
        x = first + index * PITCH
        place(cell, sink, x, SINK_Y)
        gate_pad(cell, x + 0.34, x + 2.34, SINK_Y + 2.18, 1, None)
        strip(cell, x + 0.15, SINK_Y - 1.0, SINK_Y + 2)
        strip(cell, x + 2.53, SINK_Y, SINK_Y + 2)
        stub(cell, x + 2.53, SINK_Y, SINK_Y + 2, BUS["VS" if role == "S" else "VR"])
    last = first + (len(SINKS) - 1) * PITCH + 2.68
    box(cell, METAL1, first + 1.21, SINK_Y + 2.4, last - 1.21, SINK_Y + 2.6)
    label(cell, METAL1, "NB", first + 1.34, SINK_Y + 2.5)
    place(cell, devices.get(f"ptap1_w{round((last - first) * 1000)}", "ptap1",
                            w=f"{last - first:.3f}u", l="1u"), first, SINK_Y - 1.5)
    box(cell, METAL1, first, SINK_Y - 1.47, last, SINK_Y - 0.53)
    label(cell, METAL1, "VSS", first + 1.0, SINK_Y - 1.0)

    # node capacitors side by side, hung from a TopMetal1 strap on VDD
    # both plates meet the strap flush, because a step under it is a TM1.b notch
    strap = STRAP_TOP - 2.4
    plates, bottoms = [], []
    for size, x in ((11.5, middle - 12.5), (10.5, middle + 1.0)):
        cap = devices.get(f"cmim_w{round(size * 1000)}", "cmim", w=f"{size}u", l=f"{size}u")
        plate, bottom = extent(cap, TOPMETAL1), extent(cap, METAL5)
        y = strap - plate[3]
        place(cell, cap, x, y)
        plates.append((x + plate[0], x + plate[2]))
        bottoms.append((x + bottom[0], x + bottom[2], y + bottom[3]))
    box(cell, TOPMETAL1, plates[0][0], strap, plates[1][1], STRAP_TOP)
    pad = max(top for _, _, top in bottoms) + 0.3
    box(cell, METAL5, middle - 1.0, pad, middle + 1.0, pad + 1.1)
    cuts(cell, TOPVIA1, middle + 0.1, pad + 0.34, middle + 0.52, pad + 0.76)
    cuts(cell, VIA4, middle - 0.75, pad + 0.1, middle - 0.25, pad + 1.0)
    box(cell, METAL4, middle - 0.8, pad, middle - 0.2, BUS["VDD"] + 0.25)
    cuts(cell, VIA3, middle - 0.75, BUS["VDD"] - 0.2, middle - 0.25, BUS["VDD"] + 0.2)

    # outputs to the bottom plates, drawn alike
    outputs = (("VS", bottoms[0][0], bottoms[0][2], -1), ("VR", bottoms[1][1], bottoms[1][2], 1))
    for net, edge, top, side in outputs:
        box(cell, METAL5, edge - side * 0.1, top - 1.6, edge + side * 1.7, top)
        drop(cell, edge + side * 1.1, BUS[net], top - 1.5)
    return cell


def size_tag(value):
    return f"{value:g}".replace(".", "p")


def mos_device(devices, pcell, w, l, fingers=1):
    name = f"{pcell}_w{size_tag(w * fingers)}_l{size_tag(l)}" + (f"_ng{fingers}" if fingers > 1 else "")
    return devices.get(name, pcell, w=f"{w * fingers:g}u", l=f"{l:g}u", ng=str(fingers))


class Mos:
    """One placed MOS of fingers w wide: its strips and gates from left, active from bottom to top."""

    def __init__(self, cell, devices, pcell, w, l, x, edge, side, fingers=1):
        device = mos_device(devices, pcell, w, l, fingers)
        self.bottom = edge - w if side > 0 else edge
        self.top = self.bottom + w
        self.side = side
        place(cell, device, x, self.bottom)
        active = extent(device, ACTIV)
        self.width = active[2] - active[0]
        metal = [p.bounding_box() for p in device.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
        poly = [p.bounding_box() for p in device.get_polygons(layer=POLY[0], datatype=POLY[1])]
        self.strips = sorted({snap(x + (b[0][0] + b[1][0]) / 2) for b in metal})
        self.gates = sorted({(snap(x + b[0][0]), snap(x + b[1][0])) for b in poly})
        self.gate = (self.gates[0][0], self.gates[-1][1])
        self.middle = (self.gate[0] + self.gate[1]) / 2


def gate_contact(cell, mos, tap=None, side=None):
    """Poly pad past the gate end on the given side, with a contact at x = tap."""
    side = side or mos.side
    tap = mos.middle if tap is None else tap
    edge = mos.top + 0.18 if side > 0 else mos.bottom - 0.18
    box(cell, POLY, min(mos.gate[0], tap - 0.18), edge, max(mos.gate[1], tap + 0.18), edge + side * 0.52)
    centre = edge + side * 0.32
    box(cell, CONT, tap - 0.08, centre - 0.08, tap + 0.08, centre + 0.08)
    box(cell, METAL1, tap - 0.18, centre - 0.18, tap + 0.18, centre + 0.18)
    return centre


def riser(cell, x, y, track):
    """Via1 on a gate's Metal1 at y, Metal2 to the Metal3 track."""
    cuts(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.105, min(y - 0.15, track - 0.15), x + 0.105, max(y + 0.15, track + 0.15))
    cuts(cell, VIA2, x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def climb(cell, x, y):
    """Vias stacked from Metal1 to Metal4 at (x, y)."""
    for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, None)):
        cuts(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if metal:
            box(cell, metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def column(cell, x, landings, ends=()):
    """Metal4 at x through every y given, with Via3 onto the Metal3 at each landing."""
    ys = [*landings, *ends]
    box(cell, METAL4, x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    for y in landings:
        cuts(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def comparator(devices, sizes=COMPARATOR):
    cell = gdstk.Cell("ferdet_comparator")
    tracks = {net: 1.2 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    bottom = tracks[TRACKS[-1]] + 1.2
    vias = {net: [] for net in TRACKS}

    def nmos(name, x):
        pcell, w, l, units = sizes[name]
        return Mos(cell, devices, pcell, w / units, l, x, 0, 1)

    def pmos(name, x):
        pcell, w, l, units = sizes[name]
        return Mos(cell, devices, pcell, w / units, l, x, bottom, -1)

    def tie(net, x, mos, low=None, high=None):
        low = mos.bottom if low is None else low
        high = mos.top if high is None else high
        strip(cell, x, low, high)
        stub(cell, x, low, high, tracks[net])
        vias[net].append(x)

    def gate(net, mos, tap=None):
        tap = mos.middle if tap is None else tap
        riser(cell, tap, gate_contact(cell, mos, tap), tracks[net])
        vias[net].append(tap)

    # nmos row, tops at y = 0, the input pair in the middle
    row = []
    x = 0
    for name in ("xhysteresis", "xinp", "xinn", "xinn", "xinp", "xbuf1n", "xbuf2n"):
        row.append(nmos(name, x))
        x += row[-1].width + GAP
    hysteresis, *pair, buffer1n, buffer2n = row
    axis = (pair[0].strips[0] + pair[-1].strips[-1]) / 2

    def left_of(name, edge):
        _, w, l, _ = sizes[name]
        return pmos(name, edge - GAP - extent(mos_device(devices, "pmos", w, l), ACTIV)[2])

    # pmos row above the channel, loads and buffers over their nmos, the second stage clear of
    # the hysteresis device so that their Metal2 risers do not meet, and the off-state pull-up
    # beside the second stage to keep Y short
    loads = [pmos(name, mos.strips[0] - 0.15)
             for name, mos in zip(("xloadx", "xloadd", "xloadd", "xloadx"), pair)]
    buffer1p = pmos("xbuf1p", buffer1n.strips[0] - 0.15)
    buffer2p = pmos("xbuf2p", buffer2n.strips[0] - 0.15)
    second = left_of("xsecond", 0)
    offy = left_of("xoffy", second.strips[0] - 0.15)
    group = (offy, second, *loads, buffer1p, buffer2p)
    top = max(mos.top for mos in group)

    # one implant over the row, because the gaps between loads and buffers are below the pSD space
    box(cell, PSD, offy.strips[0] - 0.33, bottom - 0.3, buffer2p.strips[-1] + 0.33, top + 0.3)

    # well and its tap over the pmos row
    well_left = offy.strips[0] - 0.15
    well_right = buffer2p.strips[-1] + 0.15
    ntap_y = top + 0.6
    place(cell, devices.ntap(well_right - well_left), well_left, ntap_y)
    box(cell, METAL1, well_left, ntap_y + 0.03, well_right, ntap_y + 0.97)
    box(cell, NWELL, well_left - 0.31, bottom - 0.31, well_right + 0.31, ntap_y + 1.24)
    label(cell, METAL1, "VDD", well_left + 1.0, ntap_y + 0.5)
    supply = ntap_y + 0.5

    # NB array centred under the pair, between two substrate taps
    _, w, finger_l, units = sizes["xtail"]
    finger_w = w / units
    for letter, (name, _) in ARRAY_DRAINS.items():
        _, w, l, units = sizes[name]
        if 2 * "".join(ARRAY).count(letter) != units or (w / units, l) != (finger_w, finger_l):
            raise ValueError(f"{name} does not fit the NB array {ARRAY}")
    fingers = 2 * len(ARRAY[0])
    array_width = extent(mos_device(devices, "nmos", finger_w, finger_l, fingers), ACTIV)[2]
    array_x = snap(axis - array_width / 2)
    ptap = devices.get(f"ptap1_w{round(array_width * 1000)}", "ptap1", w=f"{array_width:.3f}u", l="1u")
    upper_tap = min(mos.bottom for mos in row) - 2.0
    rows = [Mos(cell, devices, "nmos", finger_w, finger_l, array_x, upper_tap - GAP, 1, fingers)]
    edge = rows[0].bottom - ARRAY_GAP
    rows.append(Mos(cell, devices, "nmos", finger_w, finger_l, array_x, edge, 1, fingers))
    lower_tap = rows[1].bottom - GAP - 1.0
    for y in (upper_tap, lower_tap):
        place(cell, ptap, array_x, y)
        box(cell, METAL1, rows[0].strips[0] - 0.105, y + 0.03, rows[0].strips[-1] + 0.105, y + 0.97)
    label(cell, METAL1, "VSS", array_x + 1.0, upper_tap + 0.5)
    ground = upper_tap + 0.5

    # one gate bar between the rows, strapped in Metal1
    middle = (rows[0].bottom + rows[1].top) / 2
    box(cell, POLY, rows[0].gate[0], rows[1].top + 0.18, rows[0].gate[1], rows[0].bottom - 0.18)
    centres = [(left + right) / 2 for left, right in rows[0].gates]
    for x in centres:
        box(cell, CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    box(cell, METAL1, centres[0] - 0.13, middle - 0.13, centres[-1] + 0.13, middle + 0.13)
    label(cell, METAL1, "NB", centres[0], middle)

    # sources to the taps, the end strips through the gap so that both taps are one net
    for x in rows[0].strips[0::2]:
        end = x in (rows[0].strips[0], rows[0].strips[-1])
        strip(cell, x, lower_tap + 0.5 if end else rows[0].bottom, ground)
        strip(cell, x, lower_tap + 0.5, rows[1].top)

    # drains to Metal3 buses over their own row, then Metal4 up to the channel
    verticals = {"TAIL": centres[fingers // 2 - 1], "Y": centres[fingers // 2], "HYST": hysteresis.strips[0]}
    buses = {net: [] for net in verticals}
    for mos, pattern in zip(rows, ARRAY):
        reach = {}
        for x, letter in zip(mos.strips[1::2], pattern):
            net = ARRAY_DRAINS[letter][1]
            y = mos.bottom + BUS_SLOTS[net]
            strip(cell, x, mos.bottom, mos.top)
            cuts(cell, VIA1, x - 0.095, mos.bottom + 0.05, x + 0.095, mos.top - 0.05)
            box(cell, METAL2, x - 0.105, mos.bottom, x + 0.105, mos.top)
            cuts(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            reach.setdefault(net, [verticals[net]]).append(x)
        for net, xs in reach.items():
            y = mos.bottom + BUS_SLOTS[net]
            box(cell, METAL3, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
            buses[net].append(y)
    for net in ("TAIL", "Y"):
        column(cell, verticals[net], [*buses[net], tracks[net]])
        vias[net].append(verticals[net])

    # hysteresis switch, its source taken down to the HYST column
    junction = hysteresis.bottom - 0.9
    strip(cell, hysteresis.strips[0], junction - 0.25, hysteresis.top)
    climb(cell, hysteresis.strips[0], junction)
    column(cell, verticals["HYST"], buses["HYST"], [junction])
    tie("X", hysteresis.strips[1], hysteresis, low=min(hysteresis.bottom, hysteresis.top - 0.5))
    # a short gate leaves no room for a riser between its strips, so its contact sits over the source
    gate("OUT", hysteresis, tap=hysteresis.strips[0])

    # input pair under its loads, drains joined straight through the channel
    for index, (device, load) in enumerate(zip(pair, loads)):
        source, drain = (0, 1) if index < 2 else (1, 0)
        net = "X" if index in (0, 3) else "D"
        tie("TAIL", device.strips[source], device)
        x = device.strips[drain]
        strip(cell, x, device.bottom, device.top)
        strip(cell, x, load.bottom, load.top)
        cuts(cell, VIA1, x - 0.095, device.bottom + 0.05, x + 0.095, device.top - 0.05)
        cuts(cell, VIA1, x - 0.095, load.bottom + 0.05, x + 0.095, load.top - 0.05)
        box(cell, METAL2, x - 0.105, device.bottom, x + 0.105, load.top)
        cuts(cell, VIA2, x - 0.095, tracks[net] - 0.095, x + 0.095, tracks[net] + 0.095)
        vias[net].append(x)
        strip(cell, load.strips[source], load.bottom, supply)
        gate("D", load)

    # second stage
    tie("Y", second.strips[0], second)
    strip(cell, second.strips[1], second.bottom, supply)
    gate("X", second)

    # off-state pull-up, its gate taken to a lone piece of Metal3 for the EN port
    tie("Y", offy.strips[1], offy, high=max(offy.top, offy.bottom + 0.5))
    strip(cell, offy.strips[0], offy.bottom, supply)
    riser(cell, offy.middle, gate_contact(cell, offy), tracks["D"])
    box(cell, METAL3, offy.middle - 0.5, tracks["D"] - 0.15, offy.middle + 0.5, tracks["D"] + 0.15)
    label(cell, METAL3, "EN", offy.middle, tracks["D"])

    # output buffers, each pmos over its nmos
    for lower, upper, gate_net, output in ((buffer1n, buffer1p, "Y", "YB"),
                                           (buffer2n, buffer2p, "YB", "OUT")):
        strip(cell, lower.strips[0], ground, lower.top)
        strip(cell, upper.strips[0], upper.bottom, supply)
        tie(output, lower.strips[1], lower, low=min(lower.bottom, lower.top - 0.5))
        tie(output, upper.strips[1], upper, high=max(upper.top, upper.bottom + 0.5))
        short = lower.gate[1] - lower.gate[0] < 0.5
        gate(gate_net, lower, tap=lower.strips[0] if short else None)
        gate(gate_net, upper, tap=upper.strips[0] if short else None)

    # channel tracks
    for net, y in tracks.items():
        box(cell, METAL3, min(vias[net]) - 0.3, y - 0.15, max(vias[net]) + 0.3, y + 0.15)
    label(cell, METAL3, "OUT", max(vias["OUT"]), tracks["OUT"])
    # PB reaches no device in the schematic, so its port is a lone piece of Metal3
    box(cell, METAL3, 0, tracks["D"] - 0.15, 1.0, tracks["D"] + 0.15)
    label(cell, METAL3, "PB", 0.5, tracks["D"])

    # input filters under the array, turned on their side in the same orientation and staggered
    # so that their outputs on the right rise side by side
    outputs = {}
    filter_top = lower_tap - 0.8
    for index, (name, net, port) in enumerate((("xfilterp", "INPF", "INP"), ("xfiltern", "INNF", "INN"))):
        _, w, l, _ = sizes[name]
        resistor = devices.get(f"rhigh_w{size_tag(w)}_l{size_tag(l)}", "rhigh", w=f"{w:g}u", l=f"{l:g}u")
        turned = gdstk.Reference(resistor, rotation=-math.pi / 2)
        (x0, y0), (x1, y1) = turned.bounding_box()
        left = axis - (x1 - x0 + FILTER_STAGGER) / 2 + index * FILTER_STAGGER
        turned.origin = (snap(left - x0), snap(filter_top - y1))
        cell.add(turned)
        contacts = [p.bounding_box() for p in turned.get_polygons(layer=CONT[0], datatype=CONT[1])]
        heads = sorted(((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2) for b in contacts)
        (port_x, port_y), (x, y) = heads[0], heads[-1]
        climb(cell, x, y)
        outputs[net] = (x, y)
        label(cell, METAL1, port, port_x, port_y)
        filter_top = y0 + turned.origin[1] - 0.8

    # pair gates to their filter outputs, both tracks as long
    filters = {"INPF": pair[0].bottom - 1.95, "INNF": pair[0].bottom - 1.25}
    span = [device.middle for device in pair] + [x for x, _ in outputs.values()]
    for net, y in filters.items():
        box(cell, METAL3, min(span) - 0.3, y - 0.15, max(span) + 0.3, y + 0.15)
        x, y_head = outputs[net]
        column(cell, x, [y], [y_head])
    for index, device in enumerate(pair):
        net = "INPF" if index in (0, 3) else "INNF"
        riser(cell, device.middle, gate_contact(cell, device, side=-1), filters[net])
    return cell

CELLS = {"ferdet_detector": detector, "ferdet_comparator": comparator}


def main(names):
    devices = Devices(OUT / "devices")
    for name in names or CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = CELLS[name](devices)
        library.add(top, *top.dependencies(True))
        OUT.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(OUT / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
