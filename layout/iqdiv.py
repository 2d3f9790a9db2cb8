import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = pya.Layout()
layout.dbu = 0.001
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
          "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
          "TopMetal1": 126, "NWell": 31}
layer = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# current density: the kit allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5,
# 15 mA/um on TopMetal1, 0.4 mA a via and 1.4 mA a TopVia1 for 11 years at 105 C.
# Supply metal is drawn for half of that at 125 C (0.5, 1, 7.5 mA/um, 0.2 and 0.7 mA a cut).
# The block draws about 3 mA (divider) and 4 mA (buffers) from 1.2 V, half from each side.
COLUMN = 14.0
LATCH_X = 5.6
AMP_X = 14.0
Y_BAND = 34.0
# 19.5 um legs and the bend give the schematic's 40 um within 1%
BENT_LENGTH = 19.5
VSS_STRAP = (-33.0, -30.0)
VDD_STRAP = (-37.7, -34.7)


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(cell, name, x1, x2, y, width):
    rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vline(cell, name, x, y1, y2, width):
    rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def label(cell, name, text, x, y):
    cell.shapes(layout.layer(LAYERS[name], 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via(cell, x, y, bottom, top, columns=1, rows=1, skip=()):
    low, high = METALS.index(bottom), METALS.index(top)
    half = {}
    for k in range(low, high):
        big = CUTS[k] == "TopVia1"
        size, pitch = (0.42, 0.84) if big else (0.19, 0.41)
        for c in range(columns):
            for r in range(rows):
                cx, cy = x + (c - (columns - 1) / 2) * pitch, y + (r - (rows - 1) / 2) * pitch
                rect(cell, CUTS[k], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        span = ((columns - 1) * pitch + size) / 2, ((rows - 1) * pitch + size) / 2
        for metal, enclosure in ((METALS[k], 0.1), (METALS[k + 1], 0.42 if big else 0.1)):
            old = half.get(metal, (0, 0))
            half[metal] = (max(old[0], span[0] + enclosure), max(old[1], span[1] + enclosure))
    for metal, (hx, hy) in half.items():
        if metal in skip:
            continue
        least = 0.82 if metal == "TopMetal1" else 0.2
        hx, hy = max(hx, least), max(hy, least)
        rect(cell, metal, x - hx, y - hy, x + hx, y + hy)


def place(parent, child, x, y, mirror=False):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(2 if mirror else 0, mirror, um(x), um(y))))


cache = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(kind, "SG13_dev", params)
    return cache[key]


def spans(cell, name):
    return sorted({(box.left / 1000, box.right / 1000) for box in
                   (shape.bbox() for shape in cell.shapes(layer[name]).each())})


def mos(cell, kind, w, l, ng, x, y, drain, source, bar, tracks=(), extend=None):
    device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    place(cell, device, x, y)
    finger = w / ng
    stripes = [(x + (a + b) / 2, source if i % 2 == 0 else drain) for i, (a, b) in enumerate(spans(device, "Metal1"))]
    gates = [(x + a, x + b) for a, b in spans(device, "GatPoly")]

    # stripes onto their Metal2 tracks
    for sx, net in stripes:
        for track_net, ty in tracks:
            if net == track_net:
                rect(cell, "Metal1", sx - 0.13, ty - 0.2, sx + 0.13, ty + 0.2)
                rect(cell, "Via1", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
        if extend is not None and net == source:
            vline(cell, "Metal1", sx, min(extend, y), max(extend, y + finger), 0.16)

    # gate bar and contacts
    if bar == "top":
        y1, y2 = y + finger + 0.17, y + finger + 0.51
    else:
        y1, y2 = y - 0.51, y - 0.17
    yc = (y1 + y2) / 2 + (0.005 if bar == "top" else -0.005)
    rect(cell, "GatPoly", gates[0][0] - 0.1, y1, gates[-1][1] + 0.1, y2)
    for a, b in gates:
        xc = (a + b) / 2
        rect(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    centres = [(a + b) / 2 for a, b in gates]
    rect(cell, "Metal1", centres[0] - 0.18, yc - 0.13, centres[-1] + 0.18, yc + 0.13)
    return {"stripes": stripes, "gate_y": yc, "gates": centres}


def row(cell, y, finger, devices, tracks, ng, rails, kind="nmos", l=0.13):
    """devices: (x centre, drain, gate, source, bar); tracks: {net: (y1, y2)} relative to the row"""
    lines = [(net, y + (a + b) / 2) for net, (a, b) in tracks.items()]
    first = last = None
    gates = {}
    for xc, drain, gate, source, bar in devices:
        width = pcell(kind, w=f"{finger * ng:g}u", l=f"{l:g}u", ng=ng).bbox().width() / 1000
        if kind == "pmos":
            width -= 0.62
        info = mos(cell, kind, finger * ng, l, ng, xc - width / 2, y, drain, source, bar, lines)
        first = xc - width / 2 if first is None else min(first, xc - width / 2)
        last = xc + width / 2 if last is None else max(last, xc + width / 2)
        # one gate rail a side, so a side serves one net
        if gates.setdefault(bar, gate) != gate:
            raise ValueError(f"two gate nets on the {bar} rail of the row at {y}")
        rails[bar] = info["gate_y"]
    for net, (a, b) in tracks.items():
        rect(cell, "Metal2", first - 0.1, y + a, last + 0.1, y + b)


def rail(cell, y, x1, x2):
    rect(cell, "Metal1", x1, y - 0.13, x2, y + 0.13)


def resistor(cell, w, l, x, y):
    """rppd with its body from (x, y) up; returns the centres of its bottom and top pads"""
    place(cell, pcell("rppd", w=f"{w:g}u", l=f"{l:g}u"), x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def tap(cell, kind, x, y):
    place(cell, pcell(kind, w="1u", l="1u"), x - 0.5, y - 0.5)


# one CML latch, symmetric about x = 0: OUTP/OUTN drains, INA drives OUTN, INB drives OUTP
latch = layout.create_cell("iqdiv_latch")
for x in (-2.5, 0.5):
    bottom, top = resistor(latch, 2.0, 3.8, x, 0.6)
    via(latch, bottom[0], bottom[1], "Metal1", "Metal2", columns=3, skip=("Metal1", "Metal2"))
    via(latch, -0.8 if x < 0 else 0.8, top[1], "Metal1", "Metal3", skip=("Metal1", "Metal3"))
rect(latch, "Metal2", -2.7, -0.3, 2.7, 0.9)

# latch pair, input pair and clock switches, each ABBA about the centre; the ng=4 devices are
# drawn as two ng=2 halves, which LVS merges
rails_l, rails_i, rails_k = {}, {}, {}
row(latch, 6.2, 4.0, [(-2.4, "OUTP", "OUTN", "TAILH", "bottom"), (-0.8, "OUTN", "OUTP", "TAILH", "top"),
                      (0.8, "OUTN", "OUTP", "TAILH", "top"), (2.4, "OUTP", "OUTN", "TAILH", "bottom")],
    {"OUTN": (0.2, 0.8), "TAILH": (1.7, 2.3), "OUTP": (3.2, 3.8)}, 2, rails_l)
row(latch, 11.5, 4.0, [(-2.4, "OUTN", "INA", "TAILT", "bottom"), (-0.8, "OUTP", "INB", "TAILT", "top"),
                       (0.8, "OUTP", "INB", "TAILT", "top"), (2.4, "OUTN", "INA", "TAILT", "bottom")],
    {"OUTN": (0.2, 0.8), "TAILT": (1.7, 2.3), "OUTP": (3.2, 3.8)}, 2, rails_i)
row(latch, 16.8, 5.0, [(-2.4, "TAILT", "CKT", "VSS", "bottom"), (-0.8, "TAILH", "CKH", "VSS", "top"),
                       (0.8, "TAILH", "CKH", "VSS", "top"), (2.4, "TAILT", "CKT", "VSS", "bottom")],
    {"VSS": (0.2, 1.4), "TAILT": (2.0, 2.8), "TAILH": (3.6, 4.4)}, 1, rails_k)
for y in (rails_l["bottom"], rails_l["top"], rails_i["bottom"], rails_i["top"]):
    rail(latch, y, -3.2, 3.2)
rail(latch, rails_k["bottom"], -3.75, 3.0)
rail(latch, rails_k["top"], -3.0, 3.75)

# signal lines reach every cross-coupling track, so each latch has four equal ones
SIGNAL_TOP = 16.05
TRACKS_BOTTOM = 8.3
for x, stops in ((-0.8, [(rails_l["bottom"], "Metal1"), (6.7, "Metal2"), (12.0, "Metal2")]),
                 (0.8, [(9.7, "Metal2"), (rails_l["top"], "Metal1"), (15.0, "Metal2")])):
    vline(latch, "Metal3", x, 4.48, SIGNAL_TOP, 0.3)
    for y, bottom in stops:
        via(latch, x, y, bottom, "Metal3", skip=(bottom, "Metal3"))
for x, y in ((-1.8, rails_i["bottom"]), (1.8, rails_i["top"])):
    vline(latch, "Metal3", x, TRACKS_BOTTOM, SIGNAL_TOP, 0.3)
    via(latch, x, y, "Metal1", "Metal3", skip=("Metal1", "Metal3"))
for x, stops in ((-2.8, [13.5, 19.2]), (2.8, [8.2, 20.8])):
    vline(latch, "Metal3", x, stops[0] - 0.2, stops[1] + 0.2, 0.3)
    for y in stops:
        via(latch, x, y, "Metal2", "Metal3", skip=("Metal3",))

# clock lines, equal length up to the clock tracks
CLOCK_TOP = 25.0
for x, y in ((-3.5, rails_k["bottom"]), (3.5, rails_k["top"])):
    vline(latch, "Metal3", x, rails_k["bottom"] - 0.2, CLOCK_TOP, 0.4)
    via(latch, x, y, "Metal1", "Metal3", skip=("Metal1",))

# substrate taps beside the clock switches
for x in (-4.6, 4.6):
    tap(latch, "ptap1", x, 17.6)
    via(latch, x, 17.6, "Metal1", "Metal2", rows=2, skip=("Metal1", "Metal2"))


# output amplifier, symmetric: A (gate GP) drives OUTN, B (gate GN) drives OUTP
amp = layout.create_cell("iqdiv_amp")
for x in (-1.5, 0.5):
    bottom, top = resistor(amp, 1.0, 6.8, x, 0.6)
    via(amp, bottom[0], bottom[1], "Metal1", "Metal2", columns=2, skip=("Metal1", "Metal2"))
    via(amp, -0.8 if x < 0 else 0.8, top[1], "Metal1", "Metal3", skip=("Metal1", "Metal3"))
rect(amp, "Metal2", -1.7, -0.3, 1.7, 0.9)
rails_p, rails_t = {}, {}
row(amp, 9.2, 4.0, [(-2.4, "OUTN", "GP", "TAIL", "bottom"), (-0.8, "OUTP", "GN", "TAIL", "top"),
                    (0.8, "OUTP", "GN", "TAIL", "top"), (2.4, "OUTN", "GP", "TAIL", "bottom")],
    {"OUTN": (0.2, 0.8), "TAIL": (1.7, 2.3), "OUTP": (3.2, 3.8)}, 1, rails_p)
row(amp, 14.6, 6.0, [(-1.6, "TAIL", "BIAS", "VSS", "top"), (1.6, "TAIL", "BIAS", "VSS", "top")],
    {"VSS": (2.4, 3.6), "TAIL": (4.4, 5.2)}, 2, rails_t, l=0.5)
rail(amp, rails_p["bottom"], -3.45, 3.0)
rail(amp, rails_p["top"], -3.0, 3.45)
rail(amp, rails_t["top"], -2.7, 4.1)

# outputs leave downwards and jog out to the TopMetal1 stacks
for x, y in ((-0.8, 9.7), (0.8, 12.7)):
    vline(amp, "Metal3", x, -1.2, 12.8, 0.3)
    via(amp, x, y, "Metal2", "Metal3", skip=("Metal2", "Metal3"))
    via(amp, x, -1.0, "Metal3", "Metal4", skip=("Metal3",))
    hline(amp, "Metal4", x, 2.5 if x > 0 else -2.5, -1.0, 0.4)
    via(amp, 2.5 if x > 0 else -2.5, -1.0, "Metal4", "TopMetal1")
for x, y in ((-3.2, rails_p["bottom"]), (3.2, rails_p["top"])):
    vline(amp, "Metal3", x, TRACKS_BOTTOM, SIGNAL_TOP - 0.15, 0.3)
    via(amp, x, y, "Metal1", "Metal3", skip=("Metal1", "Metal3"))
for x in (-2.0, 2.0):
    vline(amp, "Metal3", x, 11.0, 19.6, 0.3)
    via(amp, x, 11.2, "Metal2", "Metal3", skip=("Metal2", "Metal3"))
    via(amp, x, 19.4, "Metal2", "Metal3", skip=("Metal2", "Metal3"))
via(amp, 3.9, rails_t["top"], "Metal1", "Metal4", skip=("Metal1",))
tap(amp, "ptap1", -4.0, 17.6)
via(amp, -4.0, 17.6, "Metal1", "Metal2", rows=2, skip=("Metal1", "Metal2"))


# CML-to-CMOS buffer column: cap1 from the amplifier, three inverters, two feedback resistors
buffer = layout.create_cell("iqdiv_buffer")
INVERTERS = [(-5.0, 1), (-2.9, 2), (0.3, 4)]
joins = [-3.45, -0.3, 4.9]
for (x0, ng), join in zip(INVERTERS, joins):
    n = mos(buffer, "nmos", 2.0 * ng, 0.13, ng, x0, 2.6, "OUT", "VSS", "top", [("OUT", 3.6)], extend=1.4)
    p = mos(buffer, "pmos", 4.0 * ng, 0.13, 2 * ng, x0, 6.4, "OUT", "VDD", "bottom", [("OUT", 7.4)], extend=9.0)
    drains = [sx for sx, net in n["stripes"] + p["stripes"] if net == "OUT"]
    hline(buffer, "Metal2", min(drains) - 0.1, join + 0.15, 3.6, 0.6)
    hline(buffer, "Metal2", min(drains) - 0.1, join + 0.15, 7.4, 0.6)
    vline(buffer, "Metal2", join, 3.3, 7.7, 0.3)
    # one poly block joins the n and p gates
    xs = n["gates"] + p["gates"]
    rect(buffer, "GatPoly", min(xs) - 0.165, n["gate_y"] - 0.17, max(xs) + 0.165, p["gate_y"] + 0.17)
rect(buffer, "NWell", -5.45, 6.0, 5.1, 10.45)

# gate inputs on the poly blocks
for x in (-4.6, -1.7):
    rect(buffer, "Cont", x - 0.08, 5.42, x + 0.08, 5.58)
    via(buffer, x, 5.5, "Metal1", "Metal3")
for x in (1.0, 2.0, 3.0, 4.0):
    rect(buffer, "Cont", x - 0.08, 5.42, x + 0.08, 5.58)
hline(buffer, "Metal1", -0.5, 4.15, 5.5, 0.3)
via(buffer, -0.3, 5.5, "Metal1", "Metal3")

# supply rails with their taps
rect(buffer, "Metal1", -5.6, 0.4, 5.6, 1.6)
rect(buffer, "Metal1", -5.6, 8.8, 5.6, 10.0)
for x in (-5.2, 0.0, 5.2):
    via(buffer, x, 1.0, "Metal1", "Metal2", rows=2, skip=("Metal1", "Metal2"))
    via(buffer, x, 9.4, "Metal1", "Metal2", rows=2, skip=("Metal1", "Metal2"))
tap(buffer, "ptap1", -2.5, 1.0)
tap(buffer, "ptap1", 2.5, 1.0)
tap(buffer, "ntap1", -1.0, 9.5)

# feedback resistors, bent once so that both ends sit by their own inverter (gate1 and stage1,
# then gate2 and stage2, left to right)
for x in (0.6, 3.0):
    place(buffer, pcell("rppd", w="0.5u", l=f"{BENT_LENGTH:g}u", b=1, ps="0.18u"), x, 11.6)
via(buffer, 0.85, 11.32, "Metal1", "Metal2", skip=("Metal1",))
hline(buffer, "Metal2", -4.8, 1.05, 11.32, 0.4)
via(buffer, -4.6, 11.32, "Metal2", "Metal3")
via(buffer, 1.53, 11.32, "Metal1", "Metal4", skip=("Metal1",))
hline(buffer, "Metal4", -2.33, 1.53, 11.1, 0.4)
via(buffer, 3.25, 11.32, "Metal1", "Metal3", skip=("Metal1",))
vline(buffer, "Metal3", 3.25, 11.12, 16.3, 0.4)
via(buffer, 3.93, 11.32, "Metal1", "Metal3", skip=("Metal1",))
vline(buffer, "Metal3", 3.93, 5.3, 11.52, 0.4)
hline(buffer, "Metal3", -0.5, 4.13, 5.5, 0.4)

# coupling capacitors; their bottom plates leave through Metal5 tabs
place(buffer, pcell("cmim", w="7.3u", l="7.3u"), -3.65, 12.4)
place(buffer, pcell("cmim", w="6.3u", l="6.3u"), -3.15, 23.0)
rect(buffer, "Metal5", 4.25, 15.6, 5.1, 16.6)
via(buffer, 4.7, 16.1, "Metal4", "Metal5", skip=("Metal5",))
hline(buffer, "Metal4", -1.7, 4.7, 16.1, 0.4)
via(buffer, -1.7, 16.1, "Metal3", "Metal4")
via(buffer, 3.25, 16.1, "Metal3", "Metal4")
rect(buffer, "Metal5", -5.0, 23.1, -3.75, 24.1)
via(buffer, -4.6, 23.6, "Metal3", "Metal5", skip=("Metal5",))

# stage1 rises to the top plate of cap2
via(buffer, -3.45, 7.4, "Metal2", "Metal3", skip=("Metal2",))
vline(buffer, "Metal3", -3.45, 7.2, 11.1, 0.4)
hline(buffer, "Metal3", -3.65, -2.13, 10.9, 0.4)
via(buffer, -2.33, 10.9, "Metal3", "TopMetal1")
rect(buffer, "TopMetal1", -3.15, 10.08, -1.51, 13.5)

# gate lines up to the bottom plates
vline(buffer, "Metal3", -4.6, 5.3, 23.8, 0.4)
vline(buffer, "Metal3", -1.7, 5.3, 16.3, 0.4)

# input on TopMetal1 from the amplifier down to the top plate of cap1
BUFFER_INPUT = 2.0
rect(buffer, "TopMetal1", BUFFER_INPUT - 0.82, 27.8, BUFFER_INPUT + 0.82, Y_BAND - 1.0 + 0.82)


top = layout.create_cell("iqdiv")

# 5 fF more on one phase's CML node moves the I/Q spacing by about 1.6 degrees, so the I and Q
# halves are mirror images about x = 0: master and slave side by side in the middle, each
# amplifier outboard of its latch, and the four buffers below
for side in (-1, 1):
    place(top, latch, side * LATCH_X, Y_BAND, side > 0)
    place(top, amp, side * AMP_X, Y_BAND, side > 0)

# buffers centred under their amplifier; both inputs of one amplifier reach their columns alike
for x, name in ((-1.5, "CK0_P"), (-0.5, "CK0_N"), (0.5, "CK90_N"), (1.5, "CK90_P")):
    mirror = name in ("CK0_N", "CK90_P")
    side = -1 if mirror else 1
    place(top, buffer, x * COLUMN, 0.0, mirror)
    amp_x = x * COLUMN + side * 0.5 * COLUMN
    hline(top, "TopMetal1", x * COLUMN + side * BUFFER_INPUT, amp_x - side * 2.5, Y_BAND - 1.0, 1.64)
    label(top, "Metal2", name, x * COLUMN + side * 4.9, 5.5)

# grounded walls halfway between the buffer columns and outside the outer two, so that every
# column has the same neighbours. Without them the inner columns (CK0_N, CK90_N) coupled to each
# other and saw less ground than the outer two, which put CK90_N about 1.5 degrees early.
SHIELD_TOP = 30.0
for k in range(-2, 3):
    x = k * COLUMN
    for name in ("Metal3", "Metal4", "Metal5"):
        vline(top, name, x, 0.2, SHIELD_TOP, 0.5)
    vline(top, "TopMetal1", x, 0.2, SHIELD_TOP, 1.64)
    via(top, x, 1.0, "Metal2", "TopMetal1")
    if abs(k) == 2:
        rect(top, "TopMetal1", x, 0.0, k / 2 * -VSS_STRAP[1], SHIELD_TOP)

# cross-coupling tracks: over the latches the pairs overlap and a VSS track keeps I and Q apart,
# over the amplifiers both pairs run at the same heights; every track jogs once by the same step
# and the I and Q wiring are mirror images except where the latches cross over
tracks = {"IP": (13.9, 11.2, -9.0), "IN": (15.7, 13.0, -9.6), "QP": (8.5, 11.2, 9.0), "QN": (10.3, 13.0, 9.6)}
drops = {"IP": [(-LATCH_X + 0.8, 0), (LATCH_X + 1.8, 0), (-AMP_X - 3.2, 1)],
         "IN": [(-LATCH_X - 0.8, 0), (LATCH_X - 1.8, 0), (-AMP_X + 3.2, 1)],
         "QP": [(LATCH_X - 0.8, 0), (-LATCH_X + 1.8, 0), (AMP_X + 3.2, 1)],
         "QN": [(LATCH_X + 0.8, 0), (-LATCH_X - 1.8, 0), (AMP_X - 3.2, 1)]}
for net, (inner, outer, jog) in tracks.items():
    side = 1 if jog > 0 else -1
    hline(top, "Metal4", jog, -side * (LATCH_X + 2.0), Y_BAND + inner, 0.4)
    hline(top, "Metal4", jog, side * (AMP_X + 3.4), Y_BAND + outer, 0.4)
    vline(top, "Metal3", jog, Y_BAND + min(inner, outer) - 0.2, Y_BAND + max(inner, outer) + 0.2, 0.3)
    for y in (inner, outer):
        via(top, jog, Y_BAND + y, "Metal3", "Metal4", skip=("Metal3",))
    for x, far in drops[net]:
        via(top, x, Y_BAND + (outer if far else inner), "Metal3", "Metal4", skip=("Metal3",))
    label(top, "Metal4", net, -side * LATCH_X, Y_BAND + inner)

# clock tracks, equal length, and the tank coupling capacitors above them
for net, y, xs in (("clk_p", 23.2, (-LATCH_X - 3.5, LATCH_X - 3.5)), ("clk_n", 24.8, (-LATCH_X + 3.5, LATCH_X + 3.5))):
    hline(top, "Metal4", -10.9, 10.9, Y_BAND + y, 0.4)
    for x in xs:
        via(top, x, Y_BAND + y, "Metal3", "Metal4")
for side, net, y in ((-1, "TP", 23.2), (1, "TN", 24.8)):
    x = side * 5.0
    place(top, pcell("cmim", w="7.3u", l="7.3u"), x - 3.65, Y_BAND + 26.6)
    rect(top, "Metal5", x - 0.5, Y_BAND + 22.8, x + 0.5, Y_BAND + 26.1)
    via(top, x, Y_BAND + y, "Metal4", "Metal5", skip=("Metal5",))
    label(top, "TopMetal1", net, x, Y_BAND + 30.25)

# 10 kohm from clk_bias into each clock line, outboard of the capacitors
BIAS = Y_BAND + 35.5
for side, y in ((-1, 23.2), (1, 24.8)):
    x = side * 10.5
    bottom, top_pad = resistor(top, 0.5, 19.0, x - 0.25, Y_BAND + 26.2)
    via(top, x, bottom[1], "Metal1", "Metal3", skip=("Metal1",))
    vline(top, "Metal3", x, Y_BAND + 23.0, bottom[1] + 0.2, 0.4)
    via(top, x, Y_BAND + y, "Metal3", "Metal4")
    via(top, x, top_pad[1], "Metal1", "Metal3", skip=("Metal1",))
    vline(top, "Metal3", x, BIAS + 3.15, top_pad[1] + 0.2, 0.4)
    via(top, x, BIAS + 3.35, "Metal2", "Metal3")

# clock bias: diode xpbias, mirror xpclk and the replica xnreplica above the capacitors
xpbias = mos(top, "pmos", 4.0, 0.5, 1, -2.5, BIAS + 2.5, "pbias", "VDD", "top", extend=BIAS + 0.5)
xpclk = mos(top, "pmos", 4.0, 0.5, 1, 0.5, BIAS + 2.5, "clk_bias", "VDD", "top", [("clk_bias", BIAS + 3.35)],
            extend=BIAS + 0.5)
xnbias = mos(top, "nmos", 2.0, 0.5, 1, -2.5, BIAS + 8.2, "pbias", "VSS", "bottom", extend=BIAS + 11.4)
xnreplica = mos(top, "nmos", 0.92, 0.13, 1, 0.5, BIAS + 8.2, "clk_bias", "VSS", "bottom", [("clk_bias", BIAS + 8.8)],
                extend=BIAS + 11.4)
rect(top, "Metal1", xpbias["gates"][0] - 0.18, xpbias["gate_y"] - 0.13, xpclk["gates"][0] + 0.18, xpbias["gate_y"] + 0.13)
vline(top, "Metal1", -1.47, BIAS + 6.5, BIAS + 8.2, 0.16)
rect(top, "Metal1", 1.08, xnreplica["gate_y"] - 0.13, 1.24, BIAS + 8.2)
label(top, "Metal1", "IBCML", xnbias["gates"][0], xnbias["gate_y"])
hline(top, "Metal2", -10.8, 10.8, BIAS + 3.35, 0.4)
vline(top, "Metal2", 1.53, BIAS + 3.35, BIAS + 9.0, 0.3)
hline(top, "Metal2", 1.0, 1.68, BIAS + 8.8, 0.4)
rect(top, "NWell", -3.1, BIAS - 0.2, 2.3, BIAS + 6.81)
tap(top, "ntap1", -0.4, BIAS + 1.6)
rect(top, "Metal1", -3.0, BIAS + 0.1, 2.2, BIAS + 0.8)
rect(top, "Metal1", -0.8, BIAS + 0.5, 0.0, BIAS + 1.3)
rect(top, "Metal1", -3.0, BIAS + 11.0, 2.2, BIAS + 11.8)
tap(top, "ptap1", -0.5, BIAS + 11.4)
for x in (-2.2, 0.0, 1.8):
    via(top, x, BIAS + 0.45, "Metal1", "Metal2", columns=2, skip=("Metal1", "Metal2"))
    via(top, x, BIAS + 11.4, "Metal1", "Metal2", columns=2, skip=("Metal1", "Metal2"))

# buffer bias across the latches on Metal4
hline(top, "Metal4", -AMP_X + 3.7, AMP_X - 3.7, Y_BAND + rails_t["top"], 0.4)
label(top, "Metal4", "IBBUF", 0.0, Y_BAND + rails_t["top"])

# supply rails out to the TopMetal1 straps at both sides: a Metal2 rail carries at most 2 mA
# (two buffers) or 1.5 mA (latch and amplifier) to its strap, so 2.0 and 1.6 um, and lands through
# 12 or 18 cuts a level and 3 or 6 TopVia1; a 3 um strap takes 22 mA
supplies = [("VSS", 0.0, 2.0), ("VDD", 8.6, 10.6), ("VDD", Y_BAND - 1.1, Y_BAND + 0.9),
            ("VSS", Y_BAND + 16.9, Y_BAND + 18.5), ("VDD", BIAS - 0.3, BIAS + 0.9), ("VSS", BIAS + 10.8, BIAS + 12.0)]
for net, y1, y2 in supplies:
    a, b = VSS_STRAP if net == "VSS" else VDD_STRAP
    rect(top, "Metal2", a, y1, -a, y2)
    for side in (-1, 1):
        wide = y2 - y1 > 1.5
        via(top, side * (a + b) / 2, (y1 + y2) / 2, "Metal2", "Metal5", columns=6, rows=3 if wide else 2)
        via(top, side * (a + b) / 2, (y1 + y2) / 2, "Metal5", "TopMetal1", columns=3, rows=2 if wide else 1)
TOP = BIAS + 12.5
for net, (a, b) in (("VSS", VSS_STRAP), ("VDD", VDD_STRAP)):
    for side in (-1, 1):
        rect(top, "TopMetal1", side * a, 0.0, side * b, TOP)
    label(top, "TopMetal1", net, (a + b) / 2, 5.0)

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
