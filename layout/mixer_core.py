# Mixer core layout: both switching quads and both Gm cells from the kit's PCells, common centroid, fixed wiring.
import os
import pya

# schematic sizes (spice/mixer_core.sp), um
QUAD_W, QUAD_L, QUAD_NG = 8.0, 0.13, 4      # switch_quad xs1..xs4
GM_W, GM_L, GM_NG = 25.0, 0.3, 10           # gm_cell xm1p, xm1n
DEGEN_W, DEGEN_L, DEGEN_NG = 5.3, 0.3, 1    # gm_cell xm2p, xm2n

# drawn units
QUAD_UNIT_NG = QUAD_NG // 2                 # each switch in two units, ABCDDCBA
# Each input device is drawn as its ten fingers, half in each of two diagonal wells.
GM_FINGER = GM_W / GM_NG
GM_WELL_NG = GM_NG // 2
GM_SPLIT = (GM_WELL_NG // 2, GM_WELL_NG - GM_WELL_NG // 2)  # fingers either side of the degeneration half
DEGEN_HALF = DEGEN_W / 2                    # one half in each well

OUT = os.path.join("build", "gds", "mixer_core.gds")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m3pin": (30, 2),
}

# wiring pitches, um
TRACK_W, TRACK_PITCH = 0.4, 0.8
STRIP_W, VIA, VIA_PITCH = 0.26, 0.19, 0.41
RISER_W = 0.4
UNIT_GAP = 0.5
WELL_GAP = 2.0          # NWell of another net, 1.8 um in the rules
WELL_MARGIN = 0.6
TAP_GAP = 0.6
CROSS_END, CROSS_JOG = 0.5, 1.0   # output crossover: track ends and the Metal3 jog, from a gap's edge

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
variants = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size=VIA):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    return variants[key]


def shapes_of(cell, layer):
    found = {(b.left, b.bottom, b.right, b.top) for b in (s.dbox for s in cell.each_shape(index[layer]) if s.is_box())}
    return sorted(found)


class Unit:
    """One PCell instance with its diffusion columns and gate fingers in top-cell um."""

    def __init__(self, kind, w, l, ng, x, top_y):
        cell = pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
        finger = round(w / ng, 3)
        self.x, self.bottom, self.top = x, top_y - finger, top_y
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, self.bottom)))
        columns = [b for b in shapes_of(cell, "m1") if b[3] - b[1] > finger * 0.9]
        self.columns = [x + (b[0] + b[2]) / 2 for b in columns]
        self.gates = [(x + b[0], x + b[2]) for b in shapes_of(cell, "poly")]
        active = max(shapes_of(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.right = x + active[2]


def width_of(kind, w, l, ng):
    cell = pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
    return max(b[2] for b in shapes_of(cell, "activ"))


def strip(x, y_from, y_to, track_y=None):
    """Metal1 widened over a diffusion column, Via1 along it, Metal2 down to a track."""
    rect("m1", x - 0.145, y_from, x + 0.145, y_to)
    y = y_from + 0.1 + VIA / 2
    while y + VIA / 2 <= y_to - 0.1 + 1e-6:
        square("via1", x, y)
        y += VIA_PITCH
    low = y_from if track_y is None else track_y - 0.15
    rect("m2", x - STRIP_W / 2, low, x + STRIP_W / 2, y_to - 0.05)
    if track_y is not None:
        square("via2", x, track_y)


def gate_bar(unit):
    """Poly bar over the finger ends with contacts, and Metal1 over the contacts. Returns the Metal1 span."""
    y = unit.top
    centres = [(a + b) / 2 for a, b in unit.gates]
    left = min(unit.gates[0][0] - 0.05, centres[0] - 0.16)
    right = max(unit.gates[-1][1] + 0.05, centres[-1] + 0.16)
    rect("poly", left, y + 0.10, right, y + 0.56)
    for x in centres:
        square("cont", x, y + 0.36, 0.16)
    return centres[0] - 0.15, centres[-1] + 0.15


def gate_stub(x, unit_top, track_y):
    square("via1", x, unit_top + 0.36)
    rect("m2", x - STRIP_W / 2, unit_top + 0.215, x + STRIP_W / 2, track_y + 0.15)
    square("via2", x, track_y)


def device(unit, nets, gate, tracks, gate_tracks):
    """Wire a real device: each column to its net's track below, the gate up to its track above."""
    for x, net in zip(unit.columns, nets):
        strip(x, unit.bottom, unit.top, tracks[net])
    left, right = gate_bar(unit)
    rect("m1", left, unit.top + 0.23, right, unit.top + 0.49)
    stub_x = (unit.gates[len(unit.gates) // 2][0] + unit.gates[len(unit.gates) // 2][1]) / 2
    gate_stub(stub_x, unit.top, gate_tracks[gate])
    return left, right


def dummy(unit, net, tracks):
    """Drain, gate and source on one Metal1 sheet, so LVS drops the device."""
    gate_bar(unit)
    rect("m1", unit.columns[0] - 0.145, unit.bottom, unit.columns[-1] + 0.145, unit.top + 0.49)
    for x in unit.columns:
        strip(x, unit.bottom, unit.top, tracks[net])


def tap(kind, x, top_y, height, net, tracks):
    width = 1.0 if kind == "ntap1" else 0.6
    cell = pcell(kind, w=f"{width:.3f}u", l=f"{height:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, top_y - height)))
    strip(x + width / 2, top_y - height, top_y, tracks[net])
    return x + width


def track(net, y, x1, x2, label=None):
    rect("m3", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
    if label:
        rect("m3pin", x1, y - TRACK_W / 2, x1 + 1.0, y + TRACK_W / 2)
        top.shapes(index["m3pin"]).insert(pya.DText(label, pya.DTrans(x1 + 0.5, y)))


def riser(x, ys):
    rect("m4", x - RISER_W / 2, min(ys) - 0.2, x + RISER_W / 2, max(ys) + 0.2)
    for y in ys:
        square("via3", x, y)


# row heights, um from the top of the quad row's diffusion
QUAD_FINGER = QUAD_W / QUAD_NG
QUAD_TOP = 0.0
QUAD_GATE_TRACKS = {"lo_p": QUAD_TOP + 1.0, "lo_n": QUAD_TOP + 1.8}
QUAD_NETS = ["out_p", "out_n", "fold_p", "fold_n", "vss"]
QUAD_TRACKS = {net: QUAD_TOP - QUAD_FINGER - 0.8 - k * TRACK_PITCH for k, net in enumerate(QUAD_NETS)}


def gm_rows(first_gate_track, near, far):
    """Track heights of one Gm row. The lower row swaps p and n, so both sides see the same wiring."""
    top_y = first_gate_track - 1.8
    gates = {f"in_{near}": top_y + 1.0, f"in_{far}": top_y + 1.8}
    order = [f"fold_{near}", f"fold_{far}", f"src_{near}", f"src_{far}", "mid"]
    tracks = {net: top_y - GM_FINGER - 0.8 - k * TRACK_PITCH for k, net in enumerate(order)}
    return top_y, gates, tracks


G1_TOP, G1_GATES, G1_TRACKS = gm_rows(QUAD_TRACKS["vss"] - 1.0, "p", "n")
G2_TOP, G2_GATES, G2_TRACKS = gm_rows(min(G1_TRACKS.values()) - 1.0, "n", "p")


def island_plan(order):
    """Left edges of the units of one well, from its NWell edge, and the well's width."""
    places, x, last = [], WELL_MARGIN, None
    for item in order:
        if last is not None:
            x += TAP_GAP if "tap" in (item, last) else UNIT_GAP
        places.append(x)
        if item == "tap":
            x += 1.0
        elif item == "dummy":
            x += width_of("pmos", GM_FINGER, GM_L, 1)
        elif item == "degen":
            x += width_of("pmos", DEGEN_HALF, DEGEN_L, DEGEN_NG)
        else:
            x += width_of("pmos", GM_FINGER * int(item), GM_L, int(item))
        last = item
    return places, x + WELL_MARGIN


def island(x0, top_y, side, order, tracks, gates):
    """One NWell of a Gm cell (side p or n) with the units of order from left to right: input device
    fingers around a degeneration half, dummies at the ends and an ntap."""
    src, fold, gate = f"src_{side}", f"fold_{side}", f"in_{side}"
    places, width = island_plan(order)
    spans, devices = [], []
    for item, x in zip(order, places):
        x += x0
        if item == "tap":
            tap("ntap1", x, top_y, GM_FINGER, src, tracks)
            continue
        if item == "dummy":
            unit = Unit("pmos", GM_FINGER, GM_L, 1, x, top_y)
            dummy(unit, src, tracks)
        elif item == "degen":
            unit = Unit("pmos", DEGEN_HALF, DEGEN_L, DEGEN_NG, x, top_y)
            nets = [src, "mid"] if side == "p" else ["mid", src]
            spans.append(device(unit, nets, gate, tracks, gates))
        else:
            fingers = int(item)
            unit = Unit("pmos", GM_FINGER * fingers, GM_L, fingers, x, top_y)
            nets = [src if k % 2 == 0 else fold for k in range(fingers + 1)]
            spans.append(device(unit, nets, gate, tracks, gates))
        devices.append(unit)
    rect("m1", spans[0][0], top_y + 0.23, spans[-1][1], top_y + 0.49)
    rect("nwell", x0, top_y - GM_FINGER - WELL_MARGIN, x0 + width, top_y + 0.56 + WELL_MARGIN)
    rect("psd", devices[0].x - 0.18, top_y - GM_FINGER - 0.3, devices[-1].right + 0.18, top_y + 0.56 + 0.3)
    return x0 + width


# one well left to right; the other well of the row is its mirror, and the lower row turns the pair round
LEFT_WELL = ["tap", "dummy", str(GM_SPLIT[0]), "degen", str(GM_SPLIT[1]), "dummy"]
RIGHT_WELL = LEFT_WELL[::-1]
COLUMN_WIDTH = 2 * island_plan(LEFT_WELL)[1] + WELL_GAP


def column(x0, names, last):
    """One Gilbert cell: its quad row above its Gm cell's two rows of wells, with Metal4 risers between rows."""
    net = lambda generic: names.get(generic, generic)
    x1 = x0 + COLUMN_WIDTH
    quad_tracks = dict(QUAD_TRACKS)
    if last:
        quad_tracks["out_p"], quad_tracks["out_n"] = QUAD_TRACKS["out_n"], QUAD_TRACKS["out_p"]

    # switching quad, ABCDDCBA with dummies and substrate ties at the ends
    switches = {"A": ("fold_p", "out_p", "lo_p"), "B": ("fold_p", "out_n", "lo_n"),
                "C": ("fold_n", "out_n", "lo_p"), "D": ("fold_n", "out_p", "lo_n")}
    unit_width = width_of("nmos", QUAD_FINGER * QUAD_UNIT_NG, QUAD_L, QUAD_UNIT_NG)
    sequence = ["tap", "dummy"] + list("ABCDDCBA") + ["dummy", "tap"]
    row_width = 2 * (0.6 + 0.6) + 10 * unit_width + 9 * UNIT_GAP
    x = x0 + (COLUMN_WIDTH - row_width) / 2
    for item in sequence:
        if item == "tap":
            x = tap("ptap1", x, QUAD_TOP, QUAD_FINGER, "vss", QUAD_TRACKS) + 0.6
            continue
        unit = Unit("nmos", QUAD_FINGER * QUAD_UNIT_NG, QUAD_L, QUAD_UNIT_NG, x, QUAD_TOP)
        if item == "dummy":
            dummy(unit, "vss", QUAD_TRACKS)
        else:
            fold, out, lo = switches[item]
            nets = [net(fold), net(out), net(fold)]
            tracks = {k if k.startswith("out") else net(k): v for k, v in quad_tracks.items()}
            gates = {net(k): v for k, v in QUAD_GATE_TRACKS.items()}
            device(unit, nets, net(lo), tracks, gates)
        x = unit.right + UNIT_GAP

    # Gm cell: wells p n over n p, so each device's halves sit diagonally
    mid_x = island(x0, G1_TOP, "p", LEFT_WELL, G1_TRACKS, G1_GATES) + WELL_GAP
    island(mid_x, G1_TOP, "n", RIGHT_WELL, G1_TRACKS, G1_GATES)
    mid_x = island(x0, G2_TOP, "n", LEFT_WELL, G2_TRACKS, G2_GATES) + WELL_GAP
    island(mid_x, G2_TOP, "p", RIGHT_WELL, G2_TRACKS, G2_GATES)

    # tracks, labelled at their left ends
    for generic, y in QUAD_GATE_TRACKS.items():
        track(net(generic), y, x0, x1, net(generic))
    for generic, y in quad_tracks.items():
        if generic == "vss":
            if not last:
                track("vss", y, x0, x1 + WELL_GAP + COLUMN_WIDTH, "vss")
        elif generic.startswith("out"):
            upper = y == QUAD_TRACKS["out_p"]
            if last:
                track(generic, y, x0 - (CROSS_JOG if upper else CROSS_END), x1)
            else:
                track(generic, y, x0, x1 + (CROSS_END if upper else CROSS_JOG), generic)
        else:
            track(net(generic), y, x0, x1, net(generic))
    for rows in (G1_GATES, G1_TRACKS):
        for generic, y in rows.items():
            track(net(generic), y, x0, x1, None if generic == "mid" else net(generic))
    for rows in (G2_GATES, G2_TRACKS):
        for generic, y in rows.items():
            track(net(generic), y, x0, x1)

    # risers, the p ones mirrored onto the n ones about the column's centre
    centre = x0 + COLUMN_WIDTH / 2
    offsets = {"fold": 1.2, "src": 3.0, "in": 4.8}
    for generic, offset in offsets.items():
        for side, sign in (("p", -1), ("n", 1)):
            name = f"{generic}_{side}"
            ys = [rows[name] for rows in (QUAD_TRACKS, G1_TRACKS, G2_TRACKS, G1_GATES, G2_GATES) if name in rows]
            riser(centre + sign * offset, ys)
    riser(centre, [G1_TRACKS["mid"], G2_TRACKS["mid"]])


def crossover(x):
    """Swap the output tracks in the gap at x, so each output takes the long drain strips in one quad."""
    upper, lower = QUAD_TRACKS["out_p"], QUAD_TRACKS["out_n"]
    rect("m3", x + CROSS_JOG - 0.2, lower - TRACK_W / 2, x + CROSS_JOG + 0.2, upper + TRACK_W / 2)
    left, right = x + CROSS_END - 0.2, x + WELL_GAP - CROSS_END + 0.2
    rect("m4", left - RISER_W / 2, lower - RISER_W / 2, left + RISER_W / 2, upper + RISER_W / 2)
    rect("m4", left - RISER_W / 2, lower - RISER_W / 2, right + RISER_W / 2, lower + RISER_W / 2)
    square("via3", left, upper)
    square("via3", right, lower)


I_NAMES = {"lo_p": "loi_p", "lo_n": "loi_n", "fold_p": "fi_p", "fold_n": "fi_n", "src_p": "si_p", "src_n": "si_n",
           "in_p": "bbi_p", "in_n": "bbi_n", "mid": "mid_i"}
# Q outputs crossed onto the shared load
Q_NAMES = {"lo_p": "loq_p", "lo_n": "loq_n", "fold_p": "fq_p", "fold_n": "fq_n", "src_p": "sq_p", "src_n": "sq_n",
           "in_p": "bbq_p", "in_n": "bbq_n", "mid": "mid_q", "out_p": "out_n", "out_n": "out_p"}

column(0.0, I_NAMES, last=False)
column(COLUMN_WIDTH + WELL_GAP, Q_NAMES, last=True)
crossover(COLUMN_WIDTH)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")
