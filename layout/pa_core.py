import argparse
import math
import re
from pathlib import Path

import gdstk

# UNIT SIZES
INPUT_FINGERS = 9
INPUT_FINGER_W = 6.0
INPUT_L = 0.15
CASCODE_FINGERS = 40
CASCODE_FINGER_W = 10.0
CASCODE_L = 0.5
MIM_W = 32.0
MIM_L = 32.0

# BUSES
# The kit's tech LEF (sky130_fd_sc_hd__nom.tlef) allows 2.8 mA/um of DC on met1 and
# met2, 6.8 mA/um on met3 and met4, and 0.29, 0.36, 0.48 and 0.48 mA per via1, mcon,
# via2 and via3, at Tj 90 C. At full drive a side carries 25 mA DC (55 mA peak), so
# the 8 um met3 drain buses hold 54 mA DC, and the source band, met3 over the whole
# MIM row, holds both sides many times over. A unit side carries 3.6 mA: 20 cascode
# drain strips of 0.18 mA each, each reaching the bus through two contact stacks
# (0.09 mA a cut) and a met4 riser, and a met2 source bar of 2 um (5.6 mA).
DRAIN_BUS_H = 8.0
DRAIN_BAR_H = 2.5       # a dummy's met2 drain bar to vss
SOURCE_BAR_H = 2.0
MID_BAR_H = 1.2
DRAIN_TAP_PITCH = 5.0   # two contact stacks a cascode drain strip
DRAIN_RISER_W = 0.4     # met4 riser over each cascode drain strip, 2.7 mA
GATE_BUS_H = 1.0

ROW = ["dummy", "xu4a", "xu2a", "xu4b", "xu1", "xu4c", "xu2b", "xu4d", "dummy"]
GATE_NET = {"xu4a": "cg4", "xu2a": "cg2", "xu4b": "cg4", "xu1": "cg1", "xu4c": "cg4", "xu2b": "cg2", "xu4d": "cg4"}
CG_BUS_Y = {"cg2": 3.2, "cg4": 0.0, "cg1": -3.2}
DRIVERS = [("xen2", "en2", "cg2", 24.0), ("xen4", "en4", "cg4", 0.0), ("xen1", "en1", "cg1", -24.0)]

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
         "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "npc": (95, 20), "nsdm": (93, 44),
         "psdm": (94, 20), "hvi": (75, 20), "capm": (89, 44)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
CUT = {"licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via1": (0.15, 0.32), "via2": (0.2, 0.4), "via3": (0.2, 0.4),
       "via4": (0.8, 1.6)}

GRID = 0.005
UNIT_GAP = 0.065   # licon to gate in the unit devices
CASCODE_GAP = 0.065
DRIVER_GAP = 0.1   # wider in the drivers, so a gate pin fits between two strip pins
END = 0.06         # diffusion beyond the outer licon column
BAR_GAP = 0.2      # diffusion to gate bar
BAR_H = 0.33
PIN_W = 0.26


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Rectangles in the top cell. sign = -1 draws the N half as the mirror of the P half."""

    def __init__(self, cell):
        self.cell, self.sign = cell, 1

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = sorted((self.sign * y0, self.sign * y1))
        x0, x1 = sorted((x0, x1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.sign * y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        """An array of cuts centred in the box; returns the extent of the cuts."""
        size, least = CUT[layer]
        pitch = max(pitch or least, least)
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                self.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def transistor(canvas, x0, y0, fingers, width, length, gap, bar, bare=(), taps=()):
    """Fingers sharing diffusion, bottom edge at y0. bar is "below", "above" or "pads" (a gate pad on each finger).

    The strips numbered in bare get a licon and an li pad only at the heights in taps, and no mcons.
    Returns the strip centres, the met1 over each strip's mcons, and the gate fingers' x ranges."""
    pitch = length + 2 * gap + 0.17
    strips = [snap(x0 + END + 0.085 + i * pitch) for i in range(fingers + 1)]
    x1, y1 = strips[-1] + 0.085 + END, y0 + width
    canvas.box("diff", x0, y0, x1, y1)
    cores = []
    for n, x in enumerate(strips):
        if n in bare:
            for y in taps:
                canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                canvas.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
            cores.append(None)
            continue
        _, bottom, _, top = canvas.cuts("licon", x - 0.085, y0 + END, x + 0.085, y1 - END)
        canvas.box("li", x - 0.085, bottom - 0.1, x + 0.085, top + 0.1)
        _, bottom, _, top = canvas.cuts("mcon", x - 0.085, bottom, x + 0.085, top)
        cores.append((bottom - 0.06, top + 0.06))
    gates = [(x + 0.085 + gap, x + 0.085 + gap + length) for x in strips[:-1]]
    bar_y = (y0 - BAR_GAP - BAR_H, y0 - BAR_GAP) if bar == "below" else (y1 + BAR_GAP, y1 + BAR_GAP + BAR_H)
    for left, right in gates:
        canvas.box("poly", left, bar_y[0] if bar == "below" else y0 - 0.15, right, bar_y[1] if bar != "below" else y1 + 0.15)
    canvas.box("poly", gates[0][0], bar_y[0], gates[-1][1], bar_y[1])
    if bar == "pads":
        places = [((left + right) / 2 - 0.085, (left + right) / 2 + 0.085) for left, right in gates]
    else:
        places = [(gates[0][0] + 0.08, gates[-1][1] - 0.08)]
    contacts = []
    for left, right in places:
        extent = canvas.cuts("licon", left, bar_y[0] + 0.08, right, bar_y[1] - 0.08)
        canvas.cuts("mcon", *extent)
        canvas.box("npc", extent[0] - 0.1, extent[1] - 0.1, extent[2] + 0.1, extent[3] + 0.1)
        if bar == "pads":
            canvas.box("li", extent[0], extent[1] - 0.1, extent[2], extent[3] + 0.1)
        else:
            canvas.box("li", extent[0] - 0.08, extent[1], extent[2] + 0.08, extent[3])
        contacts.append(extent)
    return strips, cores, gates, contacts, (x0, y0, x1, y1)


def via_column(canvas, x, y0, y1, pitch=1.0):
    canvas.cuts("via1", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, pitch)


# UNIT ROW

def floorplan():
    """Sizes and heights of the row, from the constants. Heights are for the P half, from the row's axis."""
    p = {}
    p["xi"] = 2 * END + 0.17 + INPUT_FINGERS * (INPUT_L + 2 * UNIT_GAP + 0.17)
    p["xc"] = 2 * END + 0.17 + CASCODE_FINGERS * (CASCODE_L + 2 * CASCODE_GAP + 0.17)
    span = max(p["xc"], p["xi"])
    p["left"] = snap(0.5 + max(0.0, (MIM_W - span) / 2))
    right = max(p["left"] + span + 1.9, p["left"] + span / 2 + MIM_W / 2)
    p["col"] = snap(math.ceil((right + 0.5) / 0.1) * 0.1)
    p["source0"] = MIM_L / 2 + 1.0
    p["source1"] = p["source0"] + SOURCE_BAR_H
    p["input0"] = p["source1"] + 0.5 + GATE_BUS_H + 0.25
    p["input1"] = p["input0"] + INPUT_FINGER_W
    p["tap0"] = p["input1"] + 0.35
    p["mid0"], p["mid1"] = p["input1"] + 0.2, p["input1"] + 0.2 + MID_BAR_H
    p["hvi0"] = p["input1"] + 1.0
    p["casc0"] = max(p["mid1"] + 0.2, p["tap0"] + 0.41 + 0.42)
    p["casc1"] = p["casc0"] + CASCODE_FINGER_W
    p["cg0"], p["cg1"] = p["casc1"] + 0.25, p["casc1"] + 0.85
    p["drain0"] = p["casc1"] + 1.6
    p["out0"] = p["drain0"] - 0.1
    p["top"] = p["out0"] + DRAIN_BUS_H
    return p


def column(p, x0):
    """x of the cascode's left edge, the input device's left edge, the column's centre line and the cg stack."""
    centre = snap(x0 + p["left"] + max(p["xc"], p["xi"]) / 2)
    cascode0, input0 = snap(centre - p["xc"] / 2), snap(centre - p["xi"] / 2)
    return cascode0, input0, centre, snap(max(cascode0 + p["xc"], input0 + p["xi"]) + 0.6)


def drain_taps(p):
    """Heights of the contact stacks along a cascode drain strip, centred on the finger."""
    taps = int((CASCODE_FINGER_W - 2 * END - 0.34) / DRAIN_TAP_PITCH) + 1
    middle = p["casc0"] + CASCODE_FINGER_W / 2
    return [snap(middle + (k - (taps - 1) / 2) * DRAIN_TAP_PITCH) for k in range(taps)]


def unit_half(canvas, p, x0, name, side):
    """One half of a unit column. side is "p" or "n"; a dummy ties every node to vss."""
    dummy = name == "dummy"
    cascode0, input0, _, stack = column(p, x0)

    # INPUT DEVICE
    strips, cores, gates, contacts, (_, _, input1, _) = transistor(
        canvas, input0, p["input0"], INPUT_FINGERS, INPUT_FINGER_W, INPUT_L, UNIT_GAP, "below")
    source_width = min(0.6, 2 * (strips[1] - strips[0]) - 0.3)
    for n, (x, (bottom, top)) in enumerate(zip(strips, cores)):
        if n % 2 == 0:
            canvas.box("met1", x - 0.155, bottom, x + 0.155, top)
            via_column(canvas, x, bottom, top)
            canvas.box("met2", x - source_width / 2, p["source0"], x + source_width / 2, top)
        else:
            canvas.box("met1", x - 0.155, bottom, x + 0.155, p["mid1"])
    canvas.box("met2", input0 - 0.3, p["source0"], input1 + 0.3, p["source1"])
    canvas.cuts("via2", input0 - 0.2, p["source0"] + 0.1, input1 + 0.2, p["source1"] - 0.1, 0.45)
    if dummy:
        canvas.box("met1", contacts[0][0] - 0.1, contacts[0][3] + 0.03 - GATE_BUS_H, stack + 0.7, contacts[0][3] + 0.03)

    # CASCODE
    # The drain and source strips of the cascode run side by side over its
    # fingers, and any wiring between them is a drain-to-source capacitance,
    # which with the source node's own capacitance gives the cascode a negative
    # output conductance above the band (the Extracted core note). So a drain
    # strip meets the diffusion only at pads every DRAIN_TAP_PITCH, each a licon,
    # mcon, via1, via2 and via3 stack, and climbs to the output bus on met4. A
    # met2 strip on the cascode gate covers each met1 source strip, between it
    # and the risers. A dummy keeps met2 risers down to its vss drain bar.
    drains = range(1, CASCODE_FINGERS + 1, 2)
    strips, cores, gates, contacts, (_, _, cascode1, _) = transistor(
        canvas, cascode0, p["casc0"], CASCODE_FINGERS, CASCODE_FINGER_W, CASCODE_L, CASCODE_GAP, "above", drains, drain_taps(p))
    for n, (x, core) in enumerate(zip(strips, cores)):
        if n % 2 == 0:
            canvas.box("met1", x - 0.13, p["mid0"], x + 0.13, core[1])
            if not dummy:
                canvas.box("met2", x - 0.2, p["casc0"] - 0.05, x + 0.2, p["cg1"])
            continue
        for y in drain_taps(p):
            canvas.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
            canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if not dummy:
                canvas.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
                canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                canvas.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
                canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if dummy:
            canvas.box("met2", x - 0.14, drain_taps(p)[0] - 0.185, x + 0.14, p["drain0"] + 0.5)
            continue
        canvas.box("met4", x - DRAIN_RISER_W / 2, drain_taps(p)[0] - 0.2, x + DRAIN_RISER_W / 2, p["top"] - 0.5)
        canvas.cuts("via3", x - 0.2, p["out0"] + 0.5, x + 0.2, p["top"] - 0.6, 0.8)
    canvas.box("met1", contacts[0][0] - 0.06, p["cg0"], stack + 0.6, p["cg1"])
    canvas.box("met1", min(cascode0, input0), p["mid0"], stack + 0.7 if dummy else max(cascode1, input1), p["mid1"])

    if dummy:
        canvas.box("met2", cascode0, p["drain0"], stack + 0.7, p["drain0"] + DRAIN_BAR_H)
        # A dummy's drain, gate and source all sit on vss, so LVS drops it.
        canvas.box("met1", stack - 0.1, p["source0"], stack + 0.7, p["drain0"] + DRAIN_BAR_H)
        via_column(canvas, stack + 0.3, p["drain0"], p["drain0"] + DRAIN_BAR_H, 0.5)
        canvas.box("met2", stack - 0.1, p["source0"], stack + 0.7, p["source1"])
        canvas.box("met2", input1, p["source0"], stack + 0.7, p["source1"])
        via_column(canvas, stack + 0.3, p["source0"], p["source1"], 0.5)
        canvas.cuts("mcon", cascode0 + 0.5, p["tap0"] + 0.12, cascode0 + 3.0, p["tap0"] + 0.29)
        return

    # The shields join on met2 along the gate's met1 bar, and drop to it through via1.
    canvas.box("met2", strips[0] - 0.2, p["cg0"], stack + 0.6, p["cg1"])
    canvas.cuts("via1", contacts[0][0] + 0.1, p["cg0"] + 0.1, cascode1 - 0.3, p["cg1"] - 0.1, 0.6)
    canvas.label("met1", f"{name}_mid{side}", (cascode0 + cascode1) / 2, (p["mid0"] + p["mid1"]) / 2)

    # CASCODE GATE TO THE MIM ABOVE
    for layer in ("met2", "met3"):
        canvas.box(layer, stack, p["cg0"], stack + 0.6, p["cg1"])
    middle = (p["cg0"] + p["cg1"]) / 2
    for layer, size in (("via1", 0.15), ("via2", 0.2), ("via3", 0.2)):
        canvas.box(layer, stack + 0.3 - size / 2, middle - size / 2, stack + 0.3 + size / 2, middle + size / 2)


def unit_column(canvas, p, x0, name):
    for sign, side in ((1, "p"), (-1, "n")):
        canvas.sign = sign
        unit_half(canvas, p, x0, name, side)
    canvas.sign = 1
    if name == "dummy":
        return

    # MIM, ON THE ROW'S AXIS
    _, _, centre, stack = column(p, x0)
    left, right = snap(centre - MIM_W / 2), snap(centre + MIM_W / 2)
    canvas.box("capm", left, -MIM_L / 2, right, MIM_L / 2)
    canvas.box("met4", left, -MIM_L / 2, max(right, stack + 1.3), MIM_L / 2)
    canvas.box("met4", stack - 0.7, -p["cg1"], stack + 1.3, p["cg1"])

    # Magic misreads a via3 that touches a via4 above it, so the top plate's via3
    # grid leaves the rows under the met5 buses free.
    columns, rows = int((MIM_W - 0.6) / 2.0) + 1, int((MIM_L - 0.6) / 2.0) + 1
    for i in range(columns):
        for j in range(rows):
            x, y = snap(centre - (columns - 1) + 2.0 * i), snap(-(rows - 1) + 2.0 * j)
            if min(abs(y - bus) for bus in CG_BUS_Y.values()) > 1.2:
                canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    bus = CG_BUS_Y[GATE_NET[name]]
    for x in (centre - 2.0, centre + 1.2):
        canvas.box("via4", x, bus - 0.4, x + 0.8, bus + 0.4)


def row_strips(canvas, p, x_end):
    """Taps, implants and the high-voltage marker that run the length of the row, in both halves."""
    for sign in (1, -1):
        canvas.sign = sign
        canvas.box("tap", 0.2, p["tap0"], x_end - 0.2, p["tap0"] + 0.41)
        extent = canvas.cuts("licon", 0.2 + 0.12, p["tap0"] + 0.12, x_end - 0.2 - 0.12, p["tap0"] + 0.29)
        canvas.box("li", extent[0] - 0.08, extent[1], extent[2] + 0.08, extent[3])
        canvas.box("psdm", 0.0, p["input1"] + 0.175, x_end, p["hvi0"])
        canvas.box("nsdm", 0.0, p["input0"] - 0.15, x_end, p["input1"] + 0.175)
        canvas.box("nsdm", 0.0, p["hvi0"], x_end, p["casc1"] + 0.2)
        canvas.box("hvi", 0.0, p["hvi0"], x_end, p["casc1"] + 1.0)
    canvas.sign = 1


# ENABLE DRIVERS

TRACKS = ["vss", "vdd18", "vddpa", "en", "enb", "outb", "out", "onb", "on", "vcas", "cg"]
TRACK_PITCH = 0.8
GROUP_GAP = 3.0


def read_enable(path):
    """The devices of pa_enable: (name, kind, drain, gate, source, body, width, length, fingers)."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "fet_" in line:
            values = dict(re.findall(r"(\w+)=([\d.]+)", line.lower()))
            kind = "p" if "pfet" in words[5] else "n"
            devices.append((words[0], kind, *words[1:5], float(values["w"]), float(values["l"]), int(values.get("nf", 1))))
    return devices


def place_driver(devices):
    """Devices grouped by well, left to right: [(kind, body, group start, group end, [(device, x)])] and the width."""
    groups = {}
    for device in devices:
        groups.setdefault((device[1], device[5]), []).append(device)
    placed, x = [], 0.0
    for kind, body in sorted(groups, key=lambda key: (key[0] == "n", key[1] != "vdd18")):
        start, members = x, []
        x += 1.0
        for device in groups[kind, body]:
            members.append((device, snap(x)))
            length, fingers = device[7], device[8]
            x += 2 * END + 0.17 + fingers * (length + 2 * DRIVER_GAP + 0.17) + 0.8
        placed.append((kind, body, start, x - 0.3, members))
        x += GROUP_GAP
    return placed, x - GROUP_GAP


def driver(canvas, placed, x0, y0, ports):
    """One pa_enable with device tops at y0, body taps below, and a channel of met2 tracks above.

    ports gives the x range that a track must reach beyond its pins. Returns the track heights and the taps' height."""
    tallest = max(device[6] / device[8] for *_, members in placed for device, _ in members)
    tap0 = y0 - tallest - 0.8
    track_y = {net: y0 + 1.2 + n * TRACK_PITCH for n, net in enumerate(TRACKS)}
    pins = {net: [] for net in TRACKS}

    def pin(net, x, bottom):
        canvas.box("met1", x - PIN_W / 2, bottom, x + PIN_W / 2, track_y[net] + 0.16)
        canvas.box("via1", x - 0.075, track_y[net] - 0.075, x + 0.075, track_y[net] + 0.075)
        pins[net].append(x)

    for kind, body, start, end, members in placed:
        start, end = x0 + start, x0 + end
        for (name, _, drain, gate, source, _, width, length, fingers), x in members:
            finger = width / fingers
            strips, cores, _, contacts, (left, bottom, right, top) = transistor(
                canvas, x0 + x, y0 - finger, fingers, finger, length, DRIVER_GAP, "pads")
            canvas.box("psdm" if kind == "p" else "nsdm", left - 0.13, bottom - 0.13, right + 0.13, top + 0.13)
            for n, (strip, (low, high)) in enumerate(zip(strips, cores)):
                canvas.box("met1", strip - PIN_W / 2, low, strip + PIN_W / 2, high)
                pin(source if n % 2 == 0 else drain, strip, low)
            for extent in contacts:
                pin(gate, (extent[0] + extent[2]) / 2, extent[1] - 0.06)

        # BODY TAP, WELL AND IMPLANT
        canvas.box("tap", start, tap0, end, tap0 + 0.41)
        extent = canvas.cuts("licon", start + 0.12, tap0 + 0.12, end - 0.12, tap0 + 0.29)
        canvas.box("li", extent[0] - 0.08, extent[1], extent[2] + 0.08, extent[3])
        canvas.box("nsdm" if kind == "p" else "psdm", start - 0.13, tap0 - 0.13, end + 0.13, tap0 + 0.54)
        canvas.cuts("mcon", start + 0.265, tap0 + 0.12, start + 0.435, tap0 + 0.29)
        pin(body, start + 0.35, tap0 + 0.06)
        if kind == "p":
            canvas.box("nwell", start - 0.45, tap0 - 0.45, end + 0.45, y0 + 0.45)

    # CHANNEL
    for net, xs in pins.items():
        reach = [*xs, *ports.get(net, ())]
        if reach:
            canvas.box("met2", min(reach) - 0.2, track_y[net] - 0.2, max(reach) + 0.2, track_y[net] + 0.2)
    return track_y, tap0


def drivers(canvas, x0, devices):
    """The three drivers beside the row, their shared straps, and the cg buses to the units."""
    placed, width = place_driver(devices)
    right = x0 + width + 1.0
    strap = {"vss": x0 - 2.6, "vcas": right + 8.0, "vddpa": right + 10.0, "vdd18": right + 12.0}
    cg_x = {"cg2": right + 0.5, "cg4": right + 2.9, "cg1": right + 5.3}
    lows, highs = [], []
    for name, enable, gate, y in DRIVERS:
        ports = {net: (strap[net], strap[net] + 1.2) for net in strap} | {"cg": (cg_x[gate], cg_x[gate] + 0.8), "en": (x0 - 1.0,)}
        track_y, tap0 = driver(canvas, placed, x0, y, ports)
        lows.append(tap0 - 1.0)
        highs.append(track_y["cg"] + 1.0)
        for net in strap:
            canvas.cuts("via2", strap[net] + 0.2, track_y[net] - 0.2, strap[net] + 1.0, track_y[net] + 0.2)
        canvas.label("met2", enable, x0 - 0.9, track_y["en"])

        # CG OUTPUT UP TO ITS MET5 BUS
        x, track, bus = cg_x[gate], track_y["cg"], CG_BUS_Y[gate]
        canvas.box("met3", x, track - 0.4, x + 0.8, track + 0.4)
        for layer in ("via2", "via3"):
            canvas.box(layer, x + 0.3, track - 0.1, x + 0.5, track + 0.1)
        canvas.box("met4", x - 0.4, min(track, bus) - 0.8, x + 1.2, max(track, bus) + 0.8)
        canvas.box("via4", x, bus - 0.4, x + 0.8, bus + 0.4)
        canvas.box("met5", 0.0, bus - 0.8, x + 1.2, bus + 0.8)
        canvas.label("met5", gate, x + 0.4, bus)

    bottom, top = min(lows), max(highs)
    canvas.box("hvi", x0 - 1.2, bottom, x0 + width + 0.8, top - 0.6)
    for net in strap:
        canvas.box("met3", strap[net], bottom, strap[net] + 1.2, top)
        if net != "vss":
            canvas.label("met3", net, strap[net] + 0.6, top - 0.6)
    return strap["vss"] + 1.2


# TOP

def draw(enable_path):
    p = floorplan()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("pa_core")
    canvas = Canvas(top)

    for n, name in enumerate(ROW):
        unit_column(canvas, p, n * p["col"], name)
    row_end = len(ROW) * p["col"]
    row_strips(canvas, p, row_end)

    # BUSES ALONG THE ROW
    first, last = p["col"], (len(ROW) - 1) * p["col"]
    for sign, side in ((1, "p"), (-1, "n")):
        canvas.sign = sign
        bar = (p["input0"] - BAR_GAP - BAR_H + 0.08 - 0.03, p["input0"] - BAR_GAP - 0.08 + 0.03)
        canvas.box("met1", first + p["left"], bar[1] - GATE_BUS_H, last - p["col"] + p["left"] + max(p["xc"], p["xi"]), bar[1])
        canvas.label("met1", f"g{side}", first + p["left"] + 0.5, bar[1] - GATE_BUS_H / 2)
        canvas.box("met3", first, p["out0"], last, p["top"])
        canvas.label("met3", f"out{side}", first + 1.0, (p["out0"] + p["top"]) / 2)
    canvas.sign = 1

    devices = read_enable(enable_path)
    band_end = drivers(canvas, row_end + 4.5, devices)
    canvas.box("met3", 0.0, -p["source1"], band_end, p["source1"])
    canvas.label("met3", "vss", 1.0, 0.0)
    return library, p


def main(argv=None):
    global INPUT_FINGERS, INPUT_FINGER_W, CASCODE_FINGERS, CASCODE_FINGER_W, MIM_W, MIM_L
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/pa_core.gds")
    parser.add_argument("--enable", default="ip/pa_enable.spice")
    parser.add_argument("--input-fingers", type=int, default=INPUT_FINGERS)
    parser.add_argument("--input-finger-w", type=float, default=INPUT_FINGER_W)
    parser.add_argument("--cascode-fingers", type=int, default=CASCODE_FINGERS)
    parser.add_argument("--cascode-finger-w", type=float, default=CASCODE_FINGER_W)
    parser.add_argument("--mim", type=float, nargs=2, default=(MIM_W, MIM_L))
    args = parser.parse_args(argv)
    INPUT_FINGERS, INPUT_FINGER_W = args.input_fingers, args.input_finger_w
    CASCODE_FINGERS, CASCODE_FINGER_W = args.cascode_fingers, args.cascode_finger_w
    MIM_W, MIM_L = args.mim

    library, p = draw(Path(args.enable))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, unit column {p['col']:.2f} um")


if __name__ == "__main__":
    main()
