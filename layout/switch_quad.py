"""Switching quad layout, drawn from the kit's PCells with klayout.db, with its GDS and picture."""

import sys

from canvas import PAD, Canvas, db, snap

GDS = "build/gds/switch_quad.gds"
PNG = "doc/switch_quad_layout.png"

# routing sizes, um
SPINE = 0.30
TRACK = 0.40
TRACK_PITCH = 0.90
SPINE_CLEAR = PAD + 0.25
GAP = 1.4

canvas = Canvas("switch_quad")
box, square, stack, place = canvas.box, canvas.square, canvas.stack, canvas.place

pins = []      # (net, x, y, metal)


# MOS devices; returns the right edge
def mos(kind, x, y, w, l, ng, d, g, s, rails):
    return canvas.mos(kind, x, y, w, l, ng, d, g, s, rails, pins, TRACK).right


# MIM capacitors
def mim(x, y, size, top_side, top_at, bottom_side, bottom_at):
    """A cap_cmim with each plate tapped on a side of its own ("up", "down", "left", "right"), at a
    point along that side; `at` is a coordinate across the side. The TopMetal1 plate (the schematic's
    first node) drops through TopVia1 to a Metal5 island clear of the Metal5 bottom plate. Returns the
    Metal4 point of each tap."""
    place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    edges = {"up": y + size, "down": y, "right": x + size, "left": x}

    def along(side, at, out):
        sign = 1 if side in ("up", "right") else -1
        if side in ("up", "down"):
            return at, edges[side] + sign * out
        return edges[side] + sign * out, at

    def strip(layer, side, at, start, end, half):
        ax, ay = along(side, at, start)
        bx, by = along(side, at, end)
        if side in ("up", "down"):
            box(layer, ax - half, ay, bx + half, by)
        else:
            box(layer, ax, ay - half, bx, by + half)

    strip("Metal5", bottom_side, bottom_at, 0.0, 2.6, 0.5)
    bottom = along(bottom_side, bottom_at, 2.2)
    stack(*bottom, "Metal4", "Metal5")
    strip("TopMetal1", top_side, top_at, -1.0, 4.6, 1.0)
    top = along(top_side, top_at, 3.8)
    square("TopVia1", *top, 0.42)
    square("Metal5", *top, 1.0)
    stack(*top, "Metal4", "Metal5")
    return top, bottom


# Floorplan. The RF core is at left, with the quad at the bottom edge and the loads over
# it, and the bias NMOS are at right in two rows. One Metal2 channel runs across the whole
# cell above both, with the divider and the PMOS row over it. Every bias pin reaches its
# track by a vertical Metal3 spine, and every MIM plate by a Metal4 one.
NMOS_A_Y = 2.6
RAIL_B = NMOS_A_Y + 6.0 + 2.5
NMOS_B_Y = RAIL_B + 2.1
CHANNEL_Y = NMOS_B_Y + 6.0 + 2.0
TRACKS = ["VDD", "VQB", "IQUAD", "MID", "VSS", "Y", "X", "PG", "DFOOT", "PDB"]
track_y = {net: CHANNEL_Y + 0.5 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
PMOS_Y = CHANNEL_Y + len(TRACKS) * TRACK_PITCH + 2.0
RAIL_VDD = PMOS_Y + 10.0 + 1.6
RAIL_A = 0.5

# Quad, Q1 Q2 over Q4 Q3, with the bases facing the gap between the rows and the
# collectors outward. Q1 and Q3 collect on BBP and Q2 and Q4 on BBN, so each output takes
# one device of each row and of each column. The bottom row is mirrored, which makes the
# quad symmetric about its centre line apart from the P and N names.
QUAD_X = 23.5
COLUMN = 8.55 / 2
QUAD_BOTTOM = 4.5
QUAD_TOP = QUAD_BOTTOM + 6.66
LO_ROW = (QUAD_TOP + QUAD_BOTTOM) / 2
CENTRE = 0.925                     # Nx=2 centre, from its first emitter
devices = {"Q1": (-1, QUAD_TOP, 0), "Q2": (1, QUAD_TOP, 0), "Q4": (-1, QUAD_BOTTOM, 1), "Q3": (1, QUAD_BOTTOM, 1)}
for column, qy, mirrored in devices.values():
    cell = canvas.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
    trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(QUAD_X + column * COLUMN - CENTRE, qy))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))

# emitter straps, CP up on Metal3 and CN down on Metal2
for qy in (QUAD_TOP, QUAD_BOTTOM):
    box("Metal2", QUAD_X - COLUMN - 1.85, qy - 0.77, QUAD_X + COLUMN + 1.85, qy + 0.77)
PORT_Y = 0.4
box("Metal2", QUAD_X - 0.25, PORT_Y - 0.2, QUAD_X + 0.25, QUAD_BOTTOM)
box("Metal3", QUAD_X - 0.25, PORT_Y - 0.2, QUAD_X + 0.25, QUAD_TOP)
stack(QUAD_X, QUAD_TOP, "Metal2", "Metal3")
canvas.label("CN", QUAD_X, PORT_Y + 0.6, "Metal2")
canvas.label("CP", QUAD_X, PORT_Y, "Metal3")

# Bases. Each column has a Metal1 strap, fed from the centre line on Metal4, so the two
# LO lines have the same length and cross the bottom row in the same way.
LO_DROP = 1.0
FEED_Y = 1.7
for column, net in ((-1, "LOP"), (1, "LON")):
    cx = QUAD_X + column * COLUMN
    box("Metal1", cx - 0.3, QUAD_BOTTOM + 1.02, cx + 0.3, QUAD_TOP - 1.02)
    drop = QUAD_X + column * LO_DROP
    box("Metal1", min(cx, drop) - 0.2, LO_ROW - 0.2, max(cx, drop) + 0.2, LO_ROW + 0.2)
    stack(drop, LO_ROW, "Metal1", "Metal4")
    box("Metal4", drop - 0.25, PORT_Y - 0.2, drop + 0.25, LO_ROW + 0.2)
    canvas.label(net, drop, PORT_Y, "Metal4")

# Collectors. The top row goes straight up to the BB tracks and the bottom row out to a
# Metal3 riser on each side. BBP runs on the lower track and BBN on the upper.
BB = {"BBP": QUAD_TOP + 4.55, "BBN": QUAD_TOP + 5.45}
RISER = COLUMN + 4.95
for column, net in ((-1, "BBP"), (1, "BBN")):
    cx = QUAD_X + column * COLUMN
    box("Metal1", cx - 0.3, QUAD_TOP + 1.24, cx + 0.3, BB[net] + 0.2)
    stack(cx, BB[net], "Metal1", "Metal2")
for column, net in ((-1, "BBN"), (1, "BBP")):
    cx, rx = QUAD_X + column * COLUMN, QUAD_X + column * RISER
    box("Metal1", min(cx, rx) - 0.2, QUAD_BOTTOM - 1.46, max(cx, rx) + 0.2, QUAD_BOTTOM - 1.02)
    stack(rx, QUAD_BOTTOM - 1.24, "Metal1", "Metal3")
    stack(rx, BB[net], "Metal2", "Metal3")
    box("Metal3", rx - 0.25, QUAD_BOTTOM - 1.44, rx + 0.25, BB[net] + 0.2)

# loads side by side, BB at the lower heads
LOAD_Y = QUAD_TOP + 6.9
LOAD_GAP = 0.5
LOAD_L = 2.48                      # the schematic's R_L length
for column, net in ((-1, "BBP"), (1, "BBN")):
    lx = QUAD_X + LOAD_GAP if column > 0 else QUAD_X - LOAD_GAP - 4.0
    place("rhigh", {"w": "4u", "l": f"{LOAD_L:g}u"}, lx, LOAD_Y)
    hx = lx + 2.0
    box("Metal1", hx - 0.3, BB[net] - 0.2, hx + 0.3, LOAD_Y - 0.15)
    stack(hx, BB[net], "Metal1", "Metal2")
    head = LOAD_Y + LOAD_L + 0.15  # the upper head's Metal1, 0.26 um tall
    box("Metal1", hx - 0.3, min(head, track_y["VDD"] - 0.2), hx + 0.3, max(head + 0.26, track_y["VDD"] + 0.2))
    stack(hx, track_y["VDD"], "Metal1", "Metal2")
    low, high = (QUAD_X - RISER, QUAD_X + COLUMN) if net == "BBN" else (QUAD_X - COLUMN, QUAD_X + RISER)
    box("Metal2", low - PAD / 2, BB[net] - TRACK / 2, high + PAD / 2, BB[net] + TRACK / 2)
    canvas.label(net, QUAD_X + column * 2.0, BB[net], "Metal2")
vdd_loads = (QUAD_X - 2.4, QUAD_X + 2.4)

# LO feeds and decoupling, mirrored on the two sides of the quad. Each rppd runs up under
# its MIM with the LO at its lower head, and the MIM's TopMetal1 plate taps down onto the
# same Metal4 feed.
FEED_X = 3.0
for column, net in ((-1, "LOP"), (1, "LON")):
    rx = QUAD_X + column * (QUAD_X - FEED_X) - 0.5
    place("rppd", {"w": "1u", "l": "11.3u"}, rx, FEED_Y + 0.28)
    stack(rx + 0.5, FEED_Y, "Metal1", "Metal4")
    pins.append(("VQB", rx + 0.5, FEED_Y + 0.28 + 11.58, "Metal1"))
    plate = 11.5
    mx = 0.6 if column < 0 else 2 * QUAD_X - 0.6 - plate
    top, bottom = mim(mx, FEED_Y + 3.8, plate, "down", mx + plate / 2, "up", mx + plate / 2)
    pins.append(("VQB", *bottom, "Metal4"))
    drop = QUAD_X + column * LO_DROP
    box("Metal4", min(rx + 0.5, drop) - 0.25, FEED_Y - 0.25, max(rx + 0.5, drop) + 0.25, FEED_Y + 0.25)
rf_right = 2 * QUAD_X

# IQUAD mirror and the divider switch, two NMOS rows
nmos_x = rf_right + 2.0
x = nmos_x
x = mos("n", x, NMOS_A_Y, 48, 4, 8, "Y", "IQUAD", "VSS", {"VSS": RAIL_A}) + GAP
nmos_right = mos("n", x, NMOS_A_Y, 24, 4, 4, "IQUAD", "IQUAD", "VSS", {"VSS": RAIL_A})
x = nmos_x
x = mos("n", x, NMOS_B_Y, 30, 4, 5, "MID", "IQUAD", "VSS", {"VSS": RAIL_B}) + GAP
x = mos("n", x, NMOS_B_Y, 24, 4, 4, "PG", "IQUAD", "VSS", {"VSS": RAIL_B}) + GAP
row_b_right = mos("n", x, NMOS_B_Y, 20, 0.45, 4, "DFOOT", "PDB", "VSS", {"VSS": RAIL_B})

# VQB decoupling over the NMOS rows, tapped on its right side straight onto the tracks
cap_x = nmos_x + 1.0
top, bottom = mim(cap_x, 1.2, 25.8, "right", track_y["VQB"], "right", track_y["VSS"])
pins += [("VQB", *top, "Metal4"), ("VSS", *bottom, "Metal4")]

# divider over the RF core, heads down
DIVIDER_L, DIVIDER_B = 11.755, 11
RES_Y = track_y[TRACKS[-1]] + 1.6
x = 0.8
for a, b in (("VDD", "MID"), ("MID", "DFOOT")):
    place("rppd", {"w": "1u", "l": f"{DIVIDER_L}u", "b": str(DIVIDER_B)}, x, RES_Y)
    pins.append((a, snap(x + 0.5), RES_Y - 0.28, "Metal1"))
    pins.append((b, snap(x + DIVIDER_B * 1.18 + 0.5), RES_Y - 0.28, "Metal1"))
    x += (DIVIDER_B + 1) * 1.18 - 0.18 + 1.6
divider_right = x

# PMOS row, with the PG diode between the sources it mirrors into, the replica beside
# its follower and the two power-down pull-ups at the end
PMOS_X = divider_right + 2.2
x = PMOS_X
vdd = {"VDD": RAIL_VDD}
gaps = []
for d, g, s, w, l, ng in (("X", "PG", "VDD", 120, 2, 12), ("PG", "PG", "VDD", 40, 2, 4), ("VQB", "PG", "VDD", 80, 2, 8),
                          ("X", "Y", "Y", 20, 1, 2), ("VQB", "Y", "VSS", 20, 1, 2), ("VQB", "PDB", "VDD", 2, 0.5, 1),
                          ("Y", "PDB", "VDD", 2, 0.5, 1)):
    x = mos("p", x, PMOS_Y, w, l, ng, d, g, s, vdd) + GAP
    gaps.append(x - GAP / 2)
pmos_right = x - GAP

# XQR beside the upper row, collector and base joined outside its ring. The join shares the
# replica's X spine, which keeps both of its spines clear of the Y, IQUAD and VSS spines.
replica_left, replica_right = gaps[2] + GAP / 2, gaps[3] - GAP / 2
join = snap(replica_left + 0.8 * (replica_right - replica_left))
qx, qy = join + 3.6, NMOS_B_Y + 3.3
place("npn13G2", {"Nx": 1}, qx, qy)
box("Metal1", join - 0.2, qy + 1.01, qx + 0.9, qy + 1.25)
box("Metal1", join - 0.2, qy - 1.26, qx + 0.9, qy - 1.02)
box("Metal1", join - 0.2, qy - 1.26, join + 0.2, qy + 1.25)
pins.append(("X", join, qy + 1.13, "Metal1"))
pins.append(("MID", qx, qy, "Metal2"))

right = max(pmos_right, nmos_right, qx + 3.35) + 1.0

# taps, rails and oxide
place("ptap1", {"w": f"{nmos_right - nmos_x:.2f}u", "l": "1u"}, nmos_x, RAIL_A - 0.5)
box("Metal1", nmos_x - 0.4, RAIL_A - 0.4, nmos_right + 0.4, RAIL_A + 0.4)
place("ptap1", {"w": f"{row_b_right - nmos_x:.2f}u", "l": "1u"}, nmos_x, RAIL_B - 0.5)
box("Metal1", nmos_x - 0.4, RAIL_B - 0.4, row_b_right + 0.4, RAIL_B + 0.4)
pins.append(("VSS", nmos_right - 2.0, RAIL_A, "Metal1"))
pins.append(("VSS", nmos_x + 0.6, RAIL_B, "Metal1"))
place("ntap1", {"w": f"{pmos_right - PMOS_X:.2f}u", "l": "1u"}, PMOS_X, RAIL_VDD - 0.5)
box("Metal1", PMOS_X - 0.4, RAIL_VDD - 0.4, pmos_right + 0.4, RAIL_VDD + 0.4)
box("NWell", PMOS_X - 1.4, PMOS_Y - 2.0, pmos_right + 1.4, RAIL_VDD + 1.2)
pins.append(("VDD", gaps[0], RAIL_VDD, "Metal1"))
box("ThickGateOx", nmos_x - 0.8, NMOS_A_Y - 0.8, nmos_right + 0.8, NMOS_A_Y + 6.0 + 1.2)
box("ThickGateOx", nmos_x - 0.8, NMOS_B_Y - 0.8, row_b_right + 0.8, NMOS_B_Y + 6.0 + 1.2)
box("ThickGateOx", PMOS_X - 1.0, PMOS_Y - 1.4, pmos_right + 1.0, PMOS_Y + 10.0 + 0.8)

# spines and tracks
reach = canvas.channel(pins, track_y, SPINE, TRACK, SPINE_CLEAR, {"VDD": vdd_loads})

# port labels on the tracks and rails
low, high = reach["IQUAD"]
canvas.label("IQUAD", (low + high) / 2, track_y["IQUAD"], "Metal2")
low, high = reach["PDB"]
canvas.label("PDB", (low + high) / 2, track_y["PDB"], "Metal2")
canvas.label("VDD", PMOS_X + 1.0, RAIL_VDD, "Metal1")
canvas.label("VSS", nmos_x + 1.0, RAIL_A, "Metal1")

# inner nets that the quad bench probes, labelled so that a copy with a layout fault keeps them
for net in ("X", "MID"):
    low, high = reach[net]
    canvas.label(net, (low + high) / 2, track_y[net], "Metal2")

canvas.write(GDS, PNG)
