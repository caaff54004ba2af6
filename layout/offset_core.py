"""Offset core layout, drawn from the kit's PCells with klayout.db; writes the GDS and a picture."""

import sys

from canvas import PAD, VIA, Canvas, db, snap

GDS = "build/gds/offset_core.gds"
PNG = "doc/offset_core_layout.png"

# routing sizes, um
SPINE = 0.30
TRACK = 0.40
TRACK_PITCH = 0.90
SPINE_CLEAR = PAD + 0.25

canvas = Canvas("offset_core")
box, square, stack, place = canvas.box, canvas.square, canvas.stack, canvas.place

spines = []    # (metal, net, x, y0, y1)
pins = []      # (net, x, y, metal)
rails = {}


# MOS devices
def mos(kind, x, y, w, l, ng, d, g, s):
    return canvas.mos(kind, x, y, w, l, ng, d, g, s, rails, pins, TRACK)


# resistors
def resistor(kind, x, y, w, l, bends, a, b):
    """An rhigh or rppd with an odd number of bends, so both heads sit at the bottom, facing the channel."""
    place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(bends)}, x, y)
    for net, hx in ((a, x + w / 2), (b, x + bends * (w + 0.18) + w / 2)):
        pins.append((net, snap(hx), y - 0.28, "Metal1"))
    return x + (bends + 1) * (w + 0.18) - 0.18


# MIM capacitors
def mim(x, y, size, top_net, bottom_net, at=(0.25, 0.75)):
    """A cap_cmim with its plates tapped on the upper side. TopMetal1 (the schematic's first
    node) drops through TopVia1 to a Metal5 island, apart from the Metal5 bottom plate."""
    place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    up = y + size
    bx, tx = snap(x + at[0] * size), snap(x + at[1] * size)
    box("Metal5", bx - 0.5, up, bx + 0.5, up + 2.6)
    square("Via4", bx, up + 2.2, VIA)
    box("TopMetal1", tx - 1.0, up - 1.0, tx + 1.0, up + 4.6)
    square("TopVia1", tx, up + 3.8, 0.42)
    box("Metal5", tx - 0.5, up + 3.3, tx + 0.5, up + 4.3)
    square("Via4", tx, up + 3.8, VIA)
    if bottom_net:
        pins.append((bottom_net, bx, up + 2.2, "Metal4"))
    pins.append((top_net, tx, up + 3.8, "Metal4"))
    return x + size


# floorplan: NMOS under a Metal2 routing channel, PMOS and resistors over it, and the
# MIM block on top of all three. Every terminal reaches its net's track by a vertical
# Metal3 spine, and every plate by a Metal4 one.
CAP_Y = 0.6
CAP_GAP = 4.0
TAP_Y = CAP_Y + 9.0
NMOS_Y = TAP_Y + 2.6
CHANNEL_Y = NMOS_Y + 7.5 + 2.0
# Track order, bottom up. VTAIL, the filtered tail bias, gets a free track on each side
# and no OTA output beside it, to keep coupling off a node that sets every tail current.
# FASTB switches rail to rail, so it runs on the top track, farthest from INP and INN.
TRACKS = ["CAPN", "CAPP", "INP", "INN", "TAIL", "DACP", "DACN", "OTAP", "OTAN", "SP1", "SP2", "SR1", "SR2",
          "CMFBO", "CMR", "VREF", None, "VTAIL", None, "IOTA", "ZP", "ZN", "STEERP", "CMFBI", "STEERN", "BBP", "BBN",
          "FP", "FN", "FASTB"]
track_y = {net: CHANNEL_Y + 0.5 + index * TRACK_PITCH for index, net in enumerate(TRACKS) if net}
PMOS_Y = CHANNEL_Y + len(TRACKS) * TRACK_PITCH + 2.0
rails["VSS"] = TAP_Y + 0.5
rails["VDD"] = PMOS_Y + 16.0 + 1.6

# capacitors: integrators at left, Miller pair at right under the tail filter
x = 0.6
x = mim(x, CAP_Y, 70.71, "INP", "CAPN", at=(0.25, 0.62)) + CAP_GAP + 1.2
x = mim(x, CAP_Y, 70.71, "INN", "CAPP", at=(0.25, 0.62)) + CAP_GAP + 1.2
x = mim(x, CAP_Y, 36.5, "ZP", "OTAP", at=(0.3, 0.45)) + CAP_GAP + 1.2
cap_right = mim(x, CAP_Y, 36.5, "ZN", "OTAN", at=(0.3, 0.45)) + 0.6
filter_y = CAP_Y + 36.5 + 8.0
mim(cap_right - 0.6 - 25.8, filter_y, 25.8, "VTAIL", None, at=(0.15, 0.7))
# tail filter bottom plate down to the VSS rail
vss_x, vss_y = snap(cap_right - 0.6 - 25.8 + 0.15 * 25.8), filter_y + 25.8 + 2.2
stack(vss_x, rails["VSS"], "Metal1", "Metal4")
box("Metal4", vss_x - SPINE / 2, rails["VSS"] - PAD / 2, vss_x + SPINE / 2, vss_y + PAD / 2)
spines += [("Metal4", "VSS", vss_x, rails["VSS"], vss_y), ("Metal3", "VSS", vss_x, rails["VSS"], rails["VSS"])]

# NMOS row
GAP = 1.4
x = 1.0
row = []
row.append(mos("n", x, NMOS_Y, 10, 5, 2, "IOTA", "IOTA", "VSS"))
x = row[-1].right + GAP
row.append(mos("n", x, NMOS_Y, 30, 5, 6, "TAIL", "VTAIL", "VSS"))
x = row[-1].right + GAP
for d, g in (("DACP", "INP"), ("DACN", "INN"), ("DACN", "INN"), ("DACP", "INP")):
    row.append(mos("n", x, NMOS_Y, 15, 3.6, 2, d, g, "TAIL"))
    x = row[-1].right + GAP
row.append(mos("n", x, NMOS_Y, 30, 5, 6, "OTAP", "VTAIL", "VSS"))
x = row[-1].right + GAP
row.append(mos("n", x, NMOS_Y, 30, 5, 6, "OTAN", "VTAIL", "VSS"))
x = row[-1].right + GAP
row.append(mos("n", x, NMOS_Y, 15, 5, 3, "VREF", "VTAIL", "VSS"))
x = row[-1].right + GAP
for d in ("SP1", "SR1", "SP2", "SR2"):
    row.append(mos("n", x, NMOS_Y, 5, 5, 1, d, "VTAIL", "VSS"))
    x = row[-1].right + GAP
for d, g, s in (("CMFBO", "OTAP", "SP1"), ("CMR", "VREF", "SR1"), ("CMFBO", "OTAN", "SP2"), ("CMR", "VREF", "SR2")):
    row.append(mos("n", x, NMOS_Y, 4, 4, 1, d, g, s))
    x = row[-1].right + GAP
nmos_right = x

# resistors at left, under the integrating capacitors
x = 1.0
RES_Y = PMOS_Y + 0.8
for kind, w, l, bends, a, b in (("rppd", 1, 10.865, 1, "DACP", "ZP"), ("rppd", 1, 10.865, 1, "DACN", "ZN"),
                                ("rhigh", 1, 14.66, 11, "BBP", "INP"), ("rhigh", 1, 14.66, 11, "BBN", "INN"),
                                ("rhigh", 1, 12.89, 1, "SP1", "SR1"), ("rhigh", 1, 12.89, 1, "SP2", "SR2"),
                                ("rppd", 1, 11.775, 5, "IOTA", "VTAIL")):
    x = resistor(kind, x, RES_Y, w, l, bends, a, b) + 1.6

# R_f pair, moved right to keep its INP and INN spines clear of the input pair's
x += 8.5
for a, b in (("FP", "INP"), ("FN", "INN")):
    x = resistor("rhigh", x, RES_Y, 1, 4.91, 1, a, b) + 1.6

# PMOS row. The first-stage loads and the CMFB diodes go right, clear of the OTA
# outputs' Metal5 plates: their gates carry the CMFB loop, and under those plates the
# coupling took about 1 deg of its phase margin.
PMOS_X = 99.0
x = PMOS_X
prow = []
for d, g, w, l, ng in (("STEERP", "OTAP", 64, 2, 4), ("STEERN", "OTAN", 64, 2, 4), ("OTAP", "DACP", 40, 2, 4),
                       ("OTAN", "DACN", 40, 2, 4), ("VREF", "VREF", 16, 2, 1), ("DACP", "CMFBI", 21, 5, 3),
                       ("DACN", "CMFBI", 21, 5, 3), ("CMFBO", "CMFBO", 13.5, 5, 2), ("CMR", "CMR", 13.5, 5, 2)):
    prow.append(mos("p", x, PMOS_Y, w, l, ng, d, g, "VDD"))
    x = prow[-1].right + GAP

# fast-mode switches at the row's end, BBP/BBN on the drain and R_f on the source
for d, s in (("BBP", "FP"), ("BBN", "FN")):
    prow.append(mos("p", x, PMOS_Y, 27, 0.45, 3, d, "FASTB", s))
    x = prow[-1].right + GAP
pmos_right = x - GAP

right = max(x, nmos_right, cap_right) + 1.0

# taps and rails
place("ptap1", {"w": f"{right - 2.0:.2f}u", "l": "1u"}, 1.0, TAP_Y)
box("Metal1", 0.6, rails["VSS"] - 0.4, right - 0.6, rails["VSS"] + 0.4)
place("ntap1", {"w": f"{pmos_right - PMOS_X:.2f}u", "l": "1u"}, PMOS_X, rails["VDD"] - 0.5)
box("Metal1", PMOS_X - 0.4, rails["VDD"] - 0.4, pmos_right + 0.4, rails["VDD"] + 0.4)
box("NWell", PMOS_X - 1.4, PMOS_Y - 2.0, pmos_right + 1.4, rails["VDD"] + 1.2)
box("ThickGateOx", 0.0, NMOS_Y - 0.8, nmos_right - GAP + 1.0, NMOS_Y + 7.5 + 1.2)
box("ThickGateOx", PMOS_X - 1.0, PMOS_Y - 1.4, pmos_right + 1.0, PMOS_Y + 16.0 + 0.8)

# spines and tracks
reach = canvas.channel(pins, track_y, SPINE, TRACK, SPINE_CLEAR, drawn=spines)

# port labels, on the Metal2 tracks and the Metal1 rails
for net in ("BBP", "BBN", "STEERP", "STEERN", "IOTA", "DACP", "DACN", "VTAIL", "OTAP", "OTAN", "CAPP", "CAPN", "CMFBO", "CMFBI", "FASTB"):
    low, high = reach[net]
    canvas.label(net, (low + high) / 2, track_y[net], "Metal2")
for net, lx in (("VDD", PMOS_X + 1.0), ("VSS", 2.0)):
    canvas.label(net, lx, rails[net], "Metal1")

canvas.write(GDS, PNG)
