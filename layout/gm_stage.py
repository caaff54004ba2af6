"""gm_stage layout, drawn from the kit's PCells with klayout.db; writes the GDS and a picture."""

from canvas import VIA, Canvas, snap

GDS = "build/gds/gm_stage.gds"
PNG = "doc/gm_stage_layout.png"

# kit figures, ohm per square and ohm per via (typical)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

canvas = Canvas("gm_stage")
box, square, stack, place, label = canvas.box, canvas.square, canvas.stack, canvas.place, canvas.label

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def array(via, x0, y0, x1, y1):
    """Fill a rectangle with cuts of one via layer, centred; returns the count. Arrays of more
    than three by three want 0.29 um between cuts in one direction (Vn.b1), so cuts keep 0.29
    in x and 0.22 in y. The origin is snapped once, so every gap stays exact."""
    size, step_x, step_y = (0.42, 0.84, 0.84) if via == "TopVia1" else (VIA, VIA + 0.29, VIA + 0.22)
    columns = int((x1 - x0 - size) / step_x + 1e-6) + 1
    rows = int((y1 - y0 - size) / step_y + 1e-6) + 1
    left = snap((x0 + x1 - (columns - 1) * step_x) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * step_y) / 2)
    for column in range(columns):
        for row in range(rows):
            square(via, left + column * step_x, bottom + row * step_y, size)
    return columns * rows


def plate_stack(x0, y0, x1, y1, low, high, margin=0.1):
    """Every metal from `low` to `high` over one rectangle, with a full via array between each pair.
    Returns {via: count}."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(metal, x0, y0, x1, y1)
    counts = {}
    for via in CUTS[first:last]:
        inset = 0.42 if via == "TopVia1" else margin
        counts[via] = array(via, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return counts


def squares(metal, length, width):
    return SHEET[metal] * length / width


# floorplan, bottom up: tail row under XCE, VSS tap rail, bias generator at left,
# XCE with the ballast columns and the npn13G2 row above it, the input caps at the sides
TAIL_X, TAIL_Y = 1.0, 1.2
FINGER = 12.0
PITCH = 1.38
TAIL_FINGERS = 132
TAIL_WIDTH = TAIL_FINGERS * PITCH + 0.30
CENTER = snap(TAIL_X + TAIL_WIDTH / 2)
RAIL_Y = TAIL_Y + FINGER + 2.1
BIAS_Y = TAIL_Y + FINGER + 4.2

XCE_SIZE = 51.6
XCE_X = snap(CENTER - XCE_SIZE / 2)
XCE_Y = TAIL_Y
XCE_TOP = XCE_Y + XCE_SIZE
BALLAST_Y = XCE_TOP + 1.2
BALLAST_TOP = BALLAST_Y + 16.0
NPN_Y = BALLAST_TOP + 4.0
COLUMN = 8.55
ROW_LEFT = snap(CENTER - 4 * COLUMN)
ROW_RIGHT = ROW_LEFT + 8 * COLUMN

CIN_SIZE = 36.5
CIN_GAP = 2.53
CIN_TOP = NPN_Y + 3.5

BP_Y = NPN_Y - 1.5
BN_Y = NPN_Y - 2.7
BASE_LINE = 0.9

paths = {"P": [], "N": []}


# tail row: XMTP and XMTN interdigitated, XMREF at the centre, two dummies at each end.
# Even strips are sources on VSS; the odd drain strips alternate EP and EN.
place("nmosHV", {"w": f"{TAIL_FINGERS * FINGER:g}u", "l": "1u", "ng": TAIL_FINGERS}, TAIL_X, TAIL_Y)
strip_x = [TAIL_X + index * PITCH + 0.15 for index in range(TAIL_FINGERS + 1)]
gate_x = [TAIL_X + index * PITCH + 0.84 for index in range(TAIL_FINGERS)]

drains = list(range(3, TAIL_FINGERS - 2, 2))
half = (len(drains) - 2) // 2
order = ["EP" if index % 2 == 0 else "EN" for index in range(half)] + ["ITAIL", "ITAIL"]
order += ["EN" if index % 2 == 0 else "EP" for index in range(half)]
strip_net = {index: "VSS" for index in range(TAIL_FINGERS + 1)}
strip_net.update(zip(drains, order))

track_y = {"EP": TAIL_Y + 0.35 * FINGER, "EN": TAIL_Y + 0.65 * FINGER}
TRACK = 2.0

# gate heads face down, away from the rail
head = TAIL_Y - 0.39
for index, gx in enumerate(gate_x):
    box("GatPoly", gx - 0.5, TAIL_Y - 0.53, gx + 0.5, TAIL_Y)
    square("Cont", gx, TAIL_Y - 0.38, 0.16)
box("Metal1", gate_x[2] - 0.18, head - 0.17, gate_x[-3] + 0.18, head + 0.17)
box("Metal1", strip_x[0] - 0.15, head - 0.17, gate_x[1] + 0.18, head + 0.17)
box("Metal1", gate_x[-2] - 0.18, head - 0.17, strip_x[-1] + 0.15, head + 0.17)
for index in (0, TAIL_FINGERS):
    box("Metal1", strip_x[index] - 0.15, head - 0.17, strip_x[index] + 0.15, TAIL_Y + 0.3)

for index, sx in enumerate(strip_x):
    net = strip_net[index]
    if net == "VSS":
        box("Metal1", sx - 0.15, TAIL_Y + FINGER - 0.3, sx + 0.15, RAIL_Y)
    elif net == "ITAIL":
        box("Metal1", sx - 0.15, head, sx + 0.15, TAIL_Y + 0.3)
    else:
        square("Metal1", sx, track_y[net], 0.29)
        square("Via1", sx, track_y[net], VIA)
for net, ty in track_y.items():
    box("Metal2", TAIL_X, ty - TRACK / 2, TAIL_X + TAIL_WIDTH, ty + TRACK / 2)
box("ThickGateOx", TAIL_X - 0.27, TAIL_Y - 1.2, TAIL_X + TAIL_WIDTH + 0.27, TAIL_Y + FINGER + 0.8)

# tap rail, the cell's one ptap1
place("ptap1", {"w": f"{TAIL_WIDTH:.2f}u", "l": "1u"}, TAIL_X, RAIL_Y - 0.5)
box("Metal1", TAIL_X, RAIL_Y - 0.4, TAIL_X + TAIL_WIDTH, RAIL_Y + 0.4)
label("VSS", TAIL_X + 2.0, RAIL_Y, "Metal1")
label("ITAIL", gate_x[10], head, "Metal1")


# bias generator MOS, gate heads up and sources toward the rail below
def mos(x, w, ng, d, g, s, bar=True, rows=None):
    """One nmosHV of the bias row with its strips wired: VSS to the rail, the gate's own net up
    to the gate bar, any other net to a Metal2 track. Returns the gate centres, the top of the
    fingers and the track ends."""
    finger = w / ng
    place("nmosHV", {"w": f"{w:g}u", "l": "1u", "ng": ng}, x, BIAS_Y)
    gates = [x + index * PITCH + 0.84 for index in range(ng)]
    top = BIAS_Y + finger
    for gx in gates:
        box("GatPoly", gx - 0.5, top, gx + 0.5, top + 0.53)
        square("Cont", gx, top + 0.38, 0.16)
    if bar:
        box("Metal1", gates[0] - 0.18, top + 0.22, gates[-1] + 0.18, top + 0.56)
    rows = {s: BIAS_Y + 0.3 * finger, d: BIAS_Y + 0.65 * finger, **(rows or {})}
    tracks = {}
    for index in range(ng + 1):
        sx = x + index * PITCH + 0.15
        net = s if index % 2 == 0 else d
        if net == "VSS":
            box("Metal1", sx - 0.15, RAIL_Y, sx + 0.15, BIAS_Y + 0.3)
        elif net == g:
            box("Metal1", sx - 0.15, top - 0.3, sx + 0.15, top + 0.39)
        else:
            square("Metal1", sx, rows[net], 0.29)
            square("Via1", sx, rows[net], VIA)
            low, high = tracks.get(net, (sx, sx))
            tracks[net] = (min(low, sx), max(high, sx))
    for net, (low, high) in tracks.items():
        box("Metal2", low - 0.3, rows[net] - 0.3, high + 0.3, rows[net] + 0.3)
    return gates, top, {net: (low, high, rows[net]) for net, (low, high) in tracks.items()}


GAP = 1.4
fs_x = 2.0
f_x = fs_x + 1 * PITCH + 0.30 + GAP
bd_x = f_x + 12 * PITCH + 0.30 + GAP
bias_right = bd_x + 8 * PITCH + 0.30
# XMFS has 12 um fingers against the follower's 10, so its VB row is set to the follower's
fs_gates, fs_top, fs_tracks = mos(fs_x, 12, 1, "VB", "ITAIL", "VSS", rows={"VB": BIAS_Y + 3.0})
f_gates, bias_top, f_tracks = mos(f_x, 120, 12, "VDD", "IGM", "VB", bar=False)
bd_gates, _, bd_tracks = mos(bd_x, 80, 8, "IGM", "IGM", "NB1", bar=False)
box("Metal1", f_gates[0] - 0.18, bias_top + 0.22, bd_gates[-1] + 0.18, bias_top + 0.56)
box("ThickGateOx", fs_x - 1.0, BIAS_Y - 0.8, bias_right + 1.0, fs_top + 1.2)
label("IGM", bd_gates[3], bias_top + 0.39, "Metal1")
low, high, vdd_y = f_tracks["VDD"]
label("VDD", (low + high) / 2, vdd_y, "Metal2")

# VB joins the follower source to the XMFS drain
vb_y = f_tracks["VB"][2]
box("Metal2", fs_tracks["VB"][0] - 0.3, vb_y - 0.3, f_tracks["VB"][0], vb_y + 0.3)

# power-down pull-up XMPU above the bias row, in an NWell of its own with its ntap1 on VDD.
# Its drain joins the VB riser and its VDD rail drops to the follower's drain track.
PU_W, PU_L = 2.0, 0.5
pu_x, pu_y = fs_x + 6.0, fs_top + 4.0
pu_pins = []
pu_rail = pu_y + PU_W + 1.6
pu_box = canvas.mos("p", pu_x, pu_y, PU_W, PU_L, 1, "VB", "PDB", "VDD", {"VDD": pu_rail}, pu_pins, 0.6)
place("ntap1", {"w": "2u", "l": "1u"}, pu_x - 0.4, pu_rail - 0.5)
box("Metal1", pu_x - 0.8, pu_rail - 0.4, pu_box.right + 0.4, pu_rail + 0.4)
box("NWell", pu_x - 1.4, pu_y - 2.0, pu_box.right + 1.4, pu_rail + 1.2)
box("ThickGateOx", pu_x - 1.0, pu_y - 1.4, pu_box.right + 1.0, pu_y + PU_W + 0.8)
pins = {net: (px, py) for net, px, py, _ in pu_pins}
label("PDB", *pins["PDB"], "Metal1")
vdd_x = pu_x - 0.6
stack(vdd_x, pu_rail, "Metal1", "Metal3")
stack(vdd_x, vdd_y, "Metal2", "Metal3")
box("Metal3", vdd_x - 0.25, vdd_y, vdd_x + 0.25, pu_rail)

# XMFS gate down to the tail's ITAIL bar on Metal3
gx, gy = fs_gates[0], fs_top + 0.39
stack(gx, gy, "Metal1", "Metal3")
turn_y = TAIL_Y + FINGER - 0.8
land_x = gate_x[4]
box("Metal3", gx - 0.2, turn_y - 0.2, gx + 0.2, gy)
box("Metal3", gx - 0.2, turn_y - 0.2, land_x + 0.2, turn_y + 0.2)
box("Metal3", land_x - 0.2, head, land_x + 0.2, turn_y + 0.2)
stack(land_x, head, "Metal1", "Metal3")

# XQB, base tied to collector, and XRG to VSS
q_x, q_y = bias_right + 5.3, BIAS_Y + 6.6
place("npn13G2", {"Nx": 1}, q_x, q_y)
box("Metal1", q_x - 1.1, q_y - 2.2, q_x - 0.7, q_y + 1.25)
square("Via1", q_x - 0.9, q_y - 2.0, VIA)
box("Metal2", q_x - 1.1, q_y - 2.2, q_x - 0.7, q_y - 1.8)
_, nb1_high, nb1_y = bd_tracks["NB1"]
box("Metal2", nb1_high, nb1_y - 0.3, q_x - 0.7, nb1_y + 0.3)
box("Metal2", q_x - 1.1, nb1_y - 0.3, q_x - 0.7, q_y - 1.8)

r_x, r_y = q_x + 4.5, BIAS_Y + 1.6
place("rppd", {"w": "1u", "l": "19.61u", "b": "5"}, r_x, r_y)
square("Via1", r_x + 0.5, r_y - 0.28, VIA)
box("Metal2", q_x + 0.9, q_y - 0.4, r_x + 0.75, q_y + 0.4)
box("Metal2", r_x + 0.25, r_y - 0.48, r_x + 0.75, q_y + 0.4)
box("Metal1", r_x + 6.15, RAIL_Y, r_x + 6.65, r_y - 0.31)


# npn13G2 row, P N N P P N N P, each column with its ballast below the device
KINDS = "PNNPPNNP"
devices = {"P": 0, "N": 0}
column_center = [ROW_LEFT + (index + 0.5) * COLUMN for index in range(8)]
for index, kind in enumerate(KINDS):
    devices[kind] += 1
    cx = column_center[index]
    ex = cx - 0.925
    place("npn13G2", {"Nx": 2}, ex, NPN_Y)

    # ballast turned so its 16 um runs along y: head A at left, head B at right
    bx = cx + 0.5
    place("rppd", {"w": "16u", "l": "1u", "b": "0"}, bx, BALLAST_Y, rotation=90)
    left, right = cx - COLUMN / 2 + 0.15, cx + COLUMN / 2 - 0.15
    top = BALLAST_TOP
    box("Metal1", left, BALLAST_Y + 0.02, cx - 0.63, top - 0.02)
    box("Metal1", cx + 0.63, BALLAST_Y + 0.02, right, top - 0.02)

    # emitter strap: the PCell's E bar down over head A on Metal2
    strap_y = NPN_Y - 3.9
    box("Metal2", left, strap_y, cx + 1.2, NPN_Y + 0.77)
    box("Metal2", left, BALLAST_Y + 0.02, cx - 0.63, strap_y)
    head_a = array("Via1", left + 0.1, BALLAST_Y + 0.15, cx - 0.98, top - 0.15)

    # head B up to Metal5; Metal5 islands with TopVia1 on the P side, the EN plate on the N side
    b_top = top - 0.6
    counts = plate_stack(cx + 0.88, BALLAST_Y + 0.02, right, b_top, "Metal1", "Metal4")
    box("Metal5", cx + 0.88, BALLAST_Y + 0.02, right, b_top)
    counts["Via4"] = array("Via4", cx + 0.98, BALLAST_Y + 0.12, right - 0.1, b_top - 0.1)
    if kind == "P":
        counts["TopVia1"] = array("TopVia1", cx + 0.98, BALLAST_Y + 0.12, right - 0.1, b_top - 0.1)

    # Path resistance from the emitters to the XCE plate, ballast body excluded. It starts at
    # the PCell's own 16 Via1 under the E bar; current that spreads along a head is taken as
    # a third of that head's length.
    ballast = b_top - BALLAST_Y
    width_a = cx - 0.63 - left
    parts = [("E vias", CUT["Via1"] / 16), ("strap", squares("Metal2", NPN_Y - strap_y, cx + 1.2 - left)),
             ("head A", squares("Metal2", ballast / 3, width_a)), ("Via1 A", CUT["Via1"] / head_a)]
    parts += [(via + " B", CUT[via] / count) for via, count in counts.items()]
    if kind == "P":
        reach = max(0.0, cx - (XCE_X + XCE_SIZE), XCE_X - cx)
        parts += [("TopMetal1", squares("TopMetal1", ballast / 3 + reach, COLUMN))]
    else:
        parts += [("Metal5 plate", squares("Metal5", ballast / 3, COLUMN - 0.6))]
    paths[kind].append((f"Q{kind}{devices[kind]}", parts))

    # Naming each emitter net lets LVS tell the four devices of a side apart, so the
    # extraction keeps EP1..EN4 for the benches that probe them.
    label(f"E{kind}{devices[kind]}", cx, NPN_Y, "Metal2")

    # base tab toward this side's base line
    base_y = BP_Y if kind == "P" else BN_Y
    box("Metal1", cx + 1.45, base_y - 0.25, cx + 1.9, NPN_Y - 1.1)
    stack(cx + 1.675, base_y, "Metal1", "Metal3")

    # collector: a Metal2 riser on the P side, a Metal1 riser under the CP trunk on the N side
    array_y = NPN_Y + 1.24
    if kind == "P":
        array("Via1", cx - 1.8, array_y - 0.1, cx + 1.8, array_y + 0.1)
        box("Metal2", cx - 1.85, array_y - 0.15, cx + 1.85, NPN_Y + 3.6)
    else:
        box("Metal1", cx - 1.85, NPN_Y + 1.02, cx + 1.85, NPN_Y + 5.2)
        array("Via1", cx - 1.8, NPN_Y + 4.3, cx + 1.8, NPN_Y + 5.1)

# EN plate: each N pair's columns down into the XCE bottom plate, 0.6 um from the P islands
for first in (1, 5):
    box("Metal5", column_center[first] - COLUMN / 2 + 0.45, XCE_TOP + 0.5, column_center[first + 1] + COLUMN / 2 - 0.15,
        BALLAST_TOP - 0.6)

# EP sheet on TopMetal1 over the ballasts, joined to the XCE top plate across its width only
box("TopMetal1", ROW_LEFT - 0.5, XCE_TOP + 0.7, ROW_RIGHT + 0.5, BALLAST_TOP + 0.2)
box("TopMetal1", XCE_X - 0.03, XCE_TOP - 0.3, XCE_X + XCE_SIZE + 0.03, XCE_TOP + 0.8)

# CP and CN trunks over equal spans, CN above; labels at the centre
span = (column_center[0] - 1.85, column_center[-1] + 1.85)
box("Metal2", span[0], NPN_Y + 2.6, span[1], NPN_Y + 3.6)
box("Metal2", span[0], NPN_Y + 4.2, span[1], NPN_Y + 5.2)
label("CP", CENTER, NPN_Y + 3.1, "Metal2")
label("CN", CENTER, NPN_Y + 4.7, "Metal2")


# MIMs: XCE under the ballast columns, XCINP and XCINN beside the npn row
place("cmim", {"w": f"{XCE_SIZE:g}u", "l": f"{XCE_SIZE:g}u"}, XCE_X, XCE_Y)
cinp_x = ROW_LEFT - CIN_GAP - CIN_SIZE
cinn_x = ROW_RIGHT + CIN_GAP
for x in (cinp_x, cinn_x):
    place("cmim", {"w": f"{CIN_SIZE:g}u", "l": f"{CIN_SIZE:g}u"}, x, CIN_TOP - CIN_SIZE)
label("RFP", cinp_x + CIN_SIZE / 2, CIN_TOP - CIN_SIZE / 2, "TopMetal1")
label("RFN", cinn_x + CIN_SIZE / 2, CIN_TOP - CIN_SIZE / 2, "TopMetal1")

# bottom plates BP and BN down to their Metal3 base lines through tabs beside the MIM
base_tabs = {"BP": cinp_x + CIN_SIZE + 0.65, "BN": cinn_x - 2.25}
for net, tx in base_tabs.items():
    box("Metal5", tx - 0.6 if net == "BP" else tx, NPN_Y - 3.3, tx + 1.6 if net == "BP" else tx + 2.2, NPN_Y - 0.2)
    plate_stack(tx, NPN_Y - 3.3, tx + 1.6, NPN_Y - 0.2, "Metal3", "Metal5")

# XRBP and XRBN, mirrored under the input caps, with the base lines of equal length
res_x = {"BP": cinp_x + CIN_SIZE - 3.0}
res_x["BN"] = 2 * CENTER - res_x["BP"] - 1.0
res_y = NPN_Y - 12.9
pad_p = column_center[-1] + 1.675
line = {"BP": (res_x["BP"] + 0.5, pad_p), "BN": (2 * CENTER - pad_p, res_x["BN"] + 0.5)}
for net, base_y in (("BP", BP_Y), ("BN", BN_Y)):
    low, high = line[net]
    box("Metal3", low - 0.3, base_y - BASE_LINE / 2, high + 0.3, base_y + BASE_LINE / 2)
    hx = res_x[net] + 0.5
    place("rppd", {"w": "1u", "l": "7.7u", "b": "0"}, res_x[net], res_y)
    stack(hx, res_y + 7.98, "Metal1", "Metal3")
    box("Metal3", hx - 0.25, res_y + 7.98, hx + 0.25, base_y)

# VB from both base resistors under XCE and down to the follower's source track
vb_route = res_y - 27.0
for net in ("BP", "BN"):
    hx = res_x[net] + 0.5
    stack(hx, res_y - 0.28, "Metal1", "Metal3")
    box("Metal3", hx - 0.25, vb_route - 0.25, hx + 0.25, res_y - 0.28)
vb_x = f_x + 5 * PITCH
box("Metal3", vb_x - 0.25, vb_route - 0.25, res_x["BN"] + 0.75, vb_route + 0.25)
box("Metal3", vb_x - 0.25, vb_y, vb_x + 0.25, vb_route + 0.25)
stack(vb_x, vb_y, "Metal2", "Metal3")
drain_x, drain_y = pins["VB"]
box("Metal2", drain_x - 0.2, drain_y - 0.3, vb_x + 0.2, drain_y + 0.3)
box("Metal2", vb_x - 0.3, min(drain_y, vb_route) - 0.3, vb_x + 0.3, max(drain_y, vb_route) + 0.3)
stack(vb_x, vb_route, "Metal2", "Metal3")

# tail drains to XCE: EP through a TopMetal1 tab at left, EN through a Metal5 tab at right
ep_x = XCE_X - 6.0
plate_stack(ep_x, track_y["EP"] - 0.9, ep_x + 3.6, track_y["EP"] + 0.9, "Metal2", "TopMetal1")
box("TopMetal1", ep_x - 0.5, track_y["EP"] - 1.6, XCE_X + 0.05, track_y["EP"] + 1.6)
en_x = XCE_X + XCE_SIZE + 2.6
plate_stack(en_x, track_y["EN"] - 0.9, en_x + 3.6, track_y["EN"] + 0.9, "Metal2", "Metal4")
box("Metal5", XCE_X + XCE_SIZE, track_y["EN"] - 0.9, en_x + 3.6, track_y["EN"] + 0.9)
array("Via4", en_x + 0.1, track_y["EN"] - 0.8, en_x + 3.5, track_y["EN"] + 0.8)


# emitter-path resistance a side: four paths in parallel to the XCE plate
for kind, net in (("P", "EP"), ("N", "EN")):
    conductance = 0.0
    for name, parts in paths[kind]:
        total = sum(ohms for _, ohms in parts)
        conductance += 1 / total
        print(f"{name} emitter to XCE: {total:.3f} ohm (" + ", ".join(f"{part} {ohms:.3f}" for part, ohms in parts) + ")")
    print(f"{net} side, four paths in parallel: {1 / conductance:.3f} ohm")

canvas.write(GDS, PNG)
