import os

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}

# RULES
GRID = 0.005
COLUMN = 0.29          # diffusion between gates, one contact wide
RING = 0.41            # tap ring strip
TRACK_GAP = 0.4
RAILS = ("VDD", "VSS")
HEAD = 2.08            # resistor head beyond the marker, as the kit's generator draws it
MIM = 15.66
MIM_PITCH = MIM + 2.0


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, size):
    x, y, half = snap(x), snap(y), size / 2
    rect(layer, x - half, y - half, x + half, y + half)


def positions(start, end, size, pitch):
    count = int((end - start - size) / pitch + 1e-6) + 1
    if count < 1:
        return []
    first = snap(start + (end - start - (count - 1) * pitch - size) / 2 + size / 2)
    return [first + i * pitch for i in range(count)]


def track_width(net):
    return 0.8 if net in RAILS else 0.4


# VIA STACKS
PAD = {"met1": 0.45, "met2": 0.45, "met3": 0.55, "met4": 0.55}
CUTS = [("met1", "via1", 0.15, "met2"), ("met2", "via2", 0.2, "met3"), ("met3", "via3", 0.2, "met4")]


def stack(x, y):
    for lower, cut, size, upper in CUTS:
        square(cut, x, y, size)
        square(lower, x, y, PAD[lower])
        square(upper, x, y, PAD[upper])


# LINKS TO THE TRUNKS
# Rows reach the trunk channel on met2 from the right; the resistors and the MIM array on met4.
links = []


def link(net, layer, x, y):
    links.append((net, layer, snap(x), snap(y)))


# MOS GROUPS
def mos_group(x0, y0, w, l, columns, gates):
    pitch = COLUMN + l
    x1 = x0 + len(columns) * COLUMN + len(gates) * l
    y1 = y0 + w
    rect("diff", x0, y0, x1, y1)

    bar_bottom = y1 + 0.3
    bar_top = bar_bottom + 0.37
    for i in range(len(gates)):
        gate_x = x0 + COLUMN + i * pitch
        rect("poly", gate_x, y0 - 0.13, gate_x + l, bar_bottom)

    # gate bars, one per run of fingers on one net
    bars, npc = [], []
    i = 0
    while i < len(gates):
        j = i
        while j + 1 < len(gates) and gates[j + 1] == gates[i]:
            j += 1
        bar_x0 = x0 + COLUMN + i * pitch
        bar_x1 = x0 + COLUMN + j * pitch + l
        if bar_x1 - bar_x0 < 0.37:
            middle = (bar_x0 + bar_x1) / 2
            bar_x0, bar_x1 = middle - 0.185, middle + 0.185
        rect("poly", bar_x0, bar_bottom, bar_x1, bar_top)
        npc.append((bar_x0, bar_x1))
        y = snap(bar_bottom + 0.185)
        contacts = positions(bar_x0 + 0.1, bar_x1 - 0.1, 0.17, 0.34)
        for x in contacts:
            square("licon", x, y, 0.17)
        li_x0, li_x1 = contacts[0] - 0.165, contacts[-1] + 0.165
        rect("li", li_x0, y - 0.085, li_x1, y + 0.085)
        vias = positions(li_x0, li_x1, 0.17, 0.36)
        for x in vias:
            square("mcon", x, y, 0.17)
        rect("met1", vias[0] - 0.145, y - 0.145, vias[-1] + 0.145, y + 0.145)
        bars.append((gates[i], snap((vias[0] + vias[-1]) / 2), y))
        i = j + 1
    rect("npc", npc[0][0], bar_bottom, npc[-1][1], bar_top)

    # source and drain columns
    sides = []
    for k, net in enumerate(columns):
        x = snap(x0 + COLUMN / 2 + k * pitch)
        contacts = positions(y0 + 0.1, y1 - 0.1, 0.17, 0.34)
        for y in contacts:
            square("licon", x, y, 0.17)
        li_y0, li_y1 = contacts[0] - 0.165, contacts[-1] + 0.165
        rect("li", x - 0.085, li_y0, x + 0.085, li_y1)
        vias = positions(li_y0, li_y1, 0.17, 0.36)
        for y in vias:
            square("mcon", x, y, 0.17)
        sides.append((net, x, vias[-1] + 0.145))
    return x1, bars, sides


# A dummy finger has its gate and both sides on the edge net, so LVS drops it as shorted.
def sequence(edge, dummy_gate, units):
    columns, gates = [edge, edge], [dummy_gate]
    for unit in units:
        if unit == "dummy":
            gates.append(dummy_gate)
            columns.append(edge)
            continue
        gate, drain, source, fingers = unit
        for f in range(fingers):
            gates.append(gate)
            columns.append(drain if f % 2 == 0 else source)
    gates.append(dummy_gate)
    columns.append(edge)
    return columns, gates


def device_row(x0, y_base, groups, implant, sd_nets, gate_nets):
    tracks = {}
    y = y_base
    for net in reversed(sd_nets):
        tracks[("sd", net)] = y + track_width(net) / 2
        y += track_width(net) + TRACK_GAP
    y0 = y + 0.5

    x = x0
    bars, sides = [], []
    height = max(group[0] for group in groups)
    for w, l, columns, gates in groups:
        x1, group_bars, group_sides = mos_group(x, y0, w, l, columns, gates)
        rect(implant, x - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        bars += group_bars
        sides += group_sides
        x = x1 + 1.2
    right = x - 1.2

    y = y0 + height + 1.3
    for net in gate_nets:
        tracks[("gate", net)] = y + track_width(net) / 2
        y += track_width(net) + TRACK_GAP

    ends = {}
    for net, x, column_top in sides:
        track = tracks[("sd", net)]
        rect("met1", x - 0.13, track - 0.16, x + 0.13, column_top)
        square("via1", x, track, 0.15)
        ends[("sd", net)] = max(ends.get(("sd", net), x), x)
    for net, x, bar_y in bars:
        track = tracks[("gate", net)]
        rect("met1", x - 0.13, bar_y, x + 0.13, track + 0.16)
        square("via1", x, track, 0.15)
        ends[("gate", net)] = max(ends.get(("gate", net), x), x)
    for key, track in tracks.items():
        net = key[1]
        half = track_width(net) / 2
        rect("met2", x0 - 1.5, track - half, ends[key] + 0.3, track + half)
        link(net, "met2", x0 - 1.5, track)
    return right, y - TRACK_GAP


def row_height(w, sd_nets, gate_nets):
    tracks = sum(track_width(net) + TRACK_GAP for net in sd_nets + gate_nets)
    return tracks + 0.5 + w + 1.3 - TRACK_GAP


def ring(x0, y0, x1, y1, implant, net, side="left"):
    for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        rect("tap", *box)
        rect("li", *box)
        rect("met1", *box)
        rect(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
    for y in (y0 + RING / 2, y1 - RING / 2):
        for x in positions(x0 + 0.05, x1 - 0.05, 0.17, 0.5):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)
    for x in (x0 + RING / 2, x1 - RING / 2):
        for y in positions(y0 + 0.6, y1 - 0.6, 0.17, 0.5):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)
    corner = x0 + RING / 2 if side == "left" else x1 - RING / 2
    square("via1", corner, y0 + RING / 2, 0.15)
    square("met2", corner, y0 + RING / 2, 0.41)
    link(net, "met2", corner, y0 + RING / 2)


# RESISTORS
def resistor(x, y0, w, length):
    poly_top = y0 + 2 * HEAD + length
    rect("poly", x - w / 2, y0, x + w / 2, poly_top)
    rect("polyres", x - w / 2, y0 + HEAD, x + w / 2, y0 + HEAD + length)
    heads = []
    for marker_edge, outward in ((y0 + HEAD, -1), (poly_top - HEAD, 1)):
        contact_y0, contact_y1 = sorted((marker_edge, marker_edge + outward * 2.0))
        columns = [x] if w < 1 else [x + offset for offset in (-1.065, -0.355, 0.355, 1.065)]
        for cx in columns:
            rect("licon", cx - 0.095, contact_y0, cx + 0.095, contact_y1)
        li_y0, li_y1 = sorted((marker_edge - outward * 0.08, marker_edge + outward * HEAD))
        rect("li", x - w / 2, li_y0, x + w / 2, li_y1)
        via_columns = [x] if w < 1 else positions(x - w / 2, x + w / 2, 0.17, 0.36)
        vias = positions(li_y0, li_y1, 0.17, 0.36)
        for cx in via_columns:
            for cy in vias:
                square("mcon", cx, cy, 0.17)
        half = 0.125 if w < 1 else w / 2 - 0.02
        rect("met1", x - half, vias[0] - 0.145, x + half, vias[-1] + 0.145)
        heads.append((vias[0] - 0.145, vias[-1] + 0.145))
    return heads


def resistor_masks(x0, y0, x1, y1):
    rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# MIM UNITS
def mim(x0, y0):
    rect("capm", x0, y0, x0 + MIM, y0 + MIM)
    rect("met4", x0 + 0.2, y0 + 0.2, x0 + MIM - 0.2, y0 + MIM - 0.2)
    for x in positions(x0 + 0.4, x0 + MIM - 0.4, 0.2, 0.8):
        for y in positions(y0 + 0.4, y0 + MIM - 0.4, 0.2, 0.8):
            square("via3", x, y, 0.2)


def mim_group(x0, y0, columns, rows, bottom_net, top_net):
    rect("met3", x0 - 3.0, y0 - 1.0, x0 + columns * MIM_PITCH - 2.0 + 1.0, y0 + rows * MIM_PITCH - 2.0 + 1.0)
    for c in range(columns):
        for r in range(rows):
            x, y = x0 + c * MIM_PITCH, y0 + r * MIM_PITCH
            mim(x, y)
            if c + 1 < columns:
                rect("met4", x + MIM - 0.5, y + MIM / 2 - 1.0, x + MIM_PITCH + 0.5, y + MIM / 2 + 1.0)
            if r + 1 < rows:
                rect("met4", x + MIM / 2 - 1.0, y + MIM - 0.5, x + MIM / 2 + 1.0, y + MIM_PITCH + 0.5)
    contact_x, contact_y = x0 - 2.0, y0 + MIM / 2 - 4.0
    for x in positions(contact_x - 0.5, contact_x + 0.5, 0.2, 0.4):
        for y in positions(contact_y - 0.5, contact_y + 0.5, 0.2, 0.4):
            square("via3", x, y, 0.2)
    rect("met4", contact_x - 0.6, contact_y - 0.6, contact_x + 0.6, contact_y + 0.6)
    link(bottom_net, "met4", contact_x, contact_y)
    link(top_net, "met4", x0 + 0.5, y0 + MIM / 2 + 4.0)


# FLOORPLAN
# Resistor column at the left, then the trunk channel, then the rows with VDD at the top.
# The MIM array sits right of the cascode row and the pair, the auxiliary pair below the NMOS row.
TRUNKS = ["VSS", "VDD", "tail", "well", "first", "mirror", "cascode", "OUT", "VBP", "VCP",
          "buffer_p", "buffer_n", "switched2", "BUF", "BUF_B", "PD", "IMON", "INP", "INN",
          "zero", "zero2", "aux_tail", "NULLP", "NULLN"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VCP", "BUF", "BUF_B", "PD", "IMON", "NULLP", "NULLN"]
trunk_x = {}
cursor = 25.0
for net in TRUNKS:
    width = 1.2 if net in RAILS else 0.6
    trunk_x[net] = snap(cursor + width / 2)
    cursor += width + 0.6
ROWS_X = snap(cursor + 2.0)

# NMOS ROW
# M3 and M4 as ABBAAB, whose centroids differ by a third of a unit, then M6 and M6B
m3 = ("mirror", "mirror", "VSS", 2)
m4 = ("mirror", "first", "VSS", 2)
nmos = sequence("VSS", "VSS", [m3, m4, m4, m3, m3, m4, "dummy"]
                + [("first", "OUT", "VSS", 2)] * 18 + [("buffer_n", "OUT", "VSS", 2)] * 10)
nmos_switches = [(1, 0.15, ["buffer_p", "VBP"], ["BUF"]), (2, 0.15, ["buffer_n", "first"], ["BUF"]),
                 (1, 0.15, ["VSS", "buffer_n"], ["BUF_B"]), (4, 0.15, ["first", "switched2"], ["BUF"]),
                 (1, 0.15, ["VSS", "first"], ["PD"])]
ring_bottom = 0.0
right, row_top = device_row(ROWS_X + 1.0, ring_bottom + RING + 0.5, [(4, 1.0) + nmos] + nmos_switches, "nsdm",
                            ["VSS", "mirror", "first", "OUT", "VBP", "buffer_p", "buffer_n", "switched2"],
                            ["mirror", "first", "buffer_n", "VSS", "BUF", "BUF_B", "PD"])
nmos_top = row_top + 0.5 + RING
ring(ROWS_X, ring_bottom, right + 1.0, nmos_top, "psdm", "VSS")
y = nmos_top + 1.0

# INPUT PAIR
# ABBA over BAAB, each unit twelve fingers of 10/0.3 with the tail at both ends
m1 = ("INP", "first", "tail", 12)
m2 = ("INN", "mirror", "tail", 12)
outer_bottom = y
inner_bottom = y + RING + 0.8
row_b = sequence("tail", "tail", [m2, m1, m1, m2])
row_a = sequence("tail", "tail", [m1, m2, m2, m1])
pair_x = ROWS_X + 1.0 + RING + 0.8
right_b, top_b = device_row(pair_x + 1.0, inner_bottom + RING + 0.5, [(10, 0.3) + row_b], "psdm",
                            ["tail", "first", "mirror"], ["INP", "INN", "tail"])
right_a, top_a = device_row(pair_x + 1.0, top_b + 0.8, [(10, 0.3) + row_a], "psdm",
                            ["tail", "first", "mirror"], ["INP", "INN", "tail"])
inner_top = top_a + 0.5 + RING
ring(pair_x, inner_bottom, right_a + 1.0, inner_top, "nsdm", "well")
rect("nwell", pair_x - 0.3, inner_bottom - 0.3, right_a + 1.3, inner_top + 0.3)
outer_top = inner_top + 0.8 + RING
ring(ROWS_X + 1.0, outer_bottom, right_a + 1.0 + 0.8 + RING, outer_top, "psdm", "VSS")
y = outer_top + 1.8

# AUXILIARY PAIR
# M1A and M2A as ABBA, each unit eight fingers of 3/0.3, ringed as the input pair is
# and in a well of their own tied to aux_tail. M5A sits in the cascode row.
# The common source track runs between the two drain tracks to keep first and mirror apart.
m1a = ("NULLP", "first", "aux_tail", 8)
m2a = ("NULLN", "mirror", "aux_tail", 8)
quad = sequence("aux_tail", "aux_tail", [m1a, m2a, m2a, m1a])
quad_sd, quad_gates = ["first", "aux_tail", "mirror"], ["NULLP", "NULLN", "aux_tail"]
quad_height = row_height(3, quad_sd, quad_gates) + 2 * (0.5 + RING + 0.8 + RING)
quad_outer_bottom = snap(ring_bottom - 1.0 - quad_height)
quad_inner_bottom = quad_outer_bottom + RING + 0.8
right_q, top_q = device_row(pair_x + 1.0, quad_inner_bottom + RING + 0.5, [(3, 0.3) + quad], "psdm",
                            quad_sd, quad_gates)
quad_inner_top = top_q + 0.5 + RING
ring(pair_x, quad_inner_bottom, right_q + 1.0, quad_inner_top, "nsdm", "aux_tail")
rect("nwell", pair_x - 0.3, quad_inner_bottom - 0.3, right_q + 1.3, quad_inner_top + 0.3)
ring(ROWS_X + 1.0, quad_outer_bottom, right_q + 1.0 + 0.8 + RING, quad_inner_top + 0.8 + RING, "psdm", "VSS")

# CASCODE ROW
# M5A, the auxiliary tail, at the right end. One more track under the 20 um fingers of the
# source row would put their middles over 15 um from its taps (LU.3). Its ends are aux_tail,
# so its dummies tie there.
cascodes = sequence("cascode", "cascode", [("VCP", "OUT", "cascode", 2)] * 9)
pmos_switches = [(2, 0.15, ["buffer_p", "VBP"], ["BUF_B"]), (1, 0.15, ["VDD", "buffer_p"], ["BUF"]),
                 (2, 0.15, ["buffer_n", "first"], ["BUF_B"]), (4, 0.15, ["first", "switched2"], ["BUF_B"])]
m5a = sequence("aux_tail", "aux_tail", [("VBP", "VDD", "aux_tail", 4)])
cascode_bottom = y
right_c, top_c = device_row(ROWS_X + 1.0, y + RING + 0.5, [(10, 0.25) + cascodes] + pmos_switches + [(6, 1.0) + m5a],
                            "psdm", ["cascode", "OUT", "VDD", "VBP", "buffer_p", "first", "buffer_n", "switched2",
                                     "aux_tail"], ["VCP", "cascode", "BUF", "BUF_B", "VBP", "aux_tail"])
y = top_c + 0.5 + RING + 0.8

# CURRENT SOURCE ROW
# Tail units at the centre, the monitor replica beside them; M5 and M7 share their centroid
m7 = ("VBP", "cascode", "VDD", 4)
m7b = ("buffer_p", "cascode", "VDD", 4)
m5 = ("VBP", "tail", "VDD", 4)
m5r = ("VBP", "IMON", "VDD", 4)
sources = sequence("VDD", "VDD", [m7] * 4 + [m7b] * 3 + [m5r] + [m5] * 3 + [m7b] * 2 + [m7] * 5)
source_bottom = y
right_s, top_s = device_row(ROWS_X + 1.0, y + RING + 0.5, [(20, 1.0) + sources], "psdm",
                            ["VDD", "cascode", "tail", "IMON"], ["VBP", "buffer_p", "VDD"])
cascode_top = top_c + 0.5 + RING
ring(ROWS_X, cascode_bottom, right_c + 1.0, cascode_top, "nsdm", "VDD")
ring(ROWS_X, source_bottom, right_s + 1.0, top_s + 0.5 + RING, "nsdm", "VDD")
rect("nwell", ROWS_X - 0.3, cascode_bottom - 0.3, right_c + 1.3, source_bottom)
rect("nwell", ROWS_X - 0.3, source_bottom - 0.3, right_s + 1.3, top_s + 0.5 + RING + 0.3)

# MIM ARRAY
# Cc and the well bypass in the lower row, Cc2 in two rows above them
mim_x = snap(max(right_c + 1.0, right_a + 1.0 + 0.8 + RING) + 7.0)
mim_y = snap(nmos_top + 2.5)
mim_group(mim_x, mim_y, 4, 1, "zero", "first")
bypass_x = mim_x + 4 * MIM_PITCH + 1.5
mim(bypass_x, mim_y)
rect("met3", bypass_x - 1.0, mim_y - 1.0, bypass_x + MIM + 3.0, mim_y + MIM + 1.0)
middle = mim_y + MIM / 2
lane_low, lane_high = mim_y + MIM + 2.2, mim_y + MIM + 3.6
rect("met4", bypass_x + MIM / 2 - 0.3, middle, bypass_x + MIM / 2 + 0.3, lane_low + 0.3)
rect("met4", mim_x - 1.0, lane_low - 0.3, bypass_x + MIM / 2 + 0.3, lane_low + 0.3)
link("well", "met4", mim_x - 1.0, lane_low)
contact_x = bypass_x + MIM + 1.6
for x in positions(contact_x - 0.5, contact_x + 0.5, 0.2, 0.4):
    for y in positions(middle - 0.5, middle + 0.5, 0.2, 0.4):
        square("via3", x, y, 0.2)
rect("met4", contact_x - 0.6, middle - 0.6, contact_x + 0.6, lane_high + 0.3)
rect("met4", mim_x - 1.0, lane_high - 0.3, contact_x + 0.6, lane_high + 0.3)
link("tail", "met4", mim_x - 1.0, lane_high)
mim_group(mim_x, mim_y + MIM + 7.0, 5, 2, "zero2", "switched2")

# WELL DIVIDER, RZ AND RZ2
# Eleven straight segments joined head to head in met1, so no body is bent
divider_bottom = ring_bottom + 2.0
segments = [snap(2.0 + i * 1.4) for i in range(11)]
divider_heads = [resistor(x, divider_bottom, 0.35, 97.0) for x in segments]
divider_top = divider_bottom + 2 * HEAD + 97.0
resistor_masks(segments[0] - 0.175, divider_bottom, segments[-1] + 0.175, divider_top)
for i in range(10):
    low, high = divider_heads[i][i % 2]
    join_y = low if i % 2 == 0 else high - 0.5
    rect("met1", segments[i] - 0.125, join_y, segments[i + 1] + 0.125, join_y + 0.5)
tail_head, well_x = divider_heads[0][1][1], (segments[1] + segments[2]) / 2
rect("met1", segments[0] - 0.225, tail_head - 0.3, segments[0] + 0.225, divider_top + 1.2)
stack(segments[0], divider_top + 1.0)
link("tail", "met4", segments[0], divider_top + 1.0)
rect("met1", well_x - 0.225, tail_head - 0.3, well_x + 0.225, divider_top + 2.4)
stack(well_x, divider_top + 2.2)
link("well", "met4", well_x, divider_top + 2.2)

compensation_x = 20.0
for bottom, bottom_net in ((divider_bottom + 2.0, "zero2"), (divider_bottom + 36.0, "zero")):
    heads = resistor(compensation_x, bottom, 2.85, 21.2)
    resistor_masks(compensation_x - 1.425, bottom, compensation_x + 1.425, bottom + 2 * HEAD + 21.2)
    rect("met1", compensation_x - 0.225, heads[0][0] - 1.2, compensation_x + 0.225, heads[0][0] + 0.3)
    stack(compensation_x, heads[0][0] - 1.0)
    link(bottom_net, "met4", compensation_x, heads[0][0] - 1.0)
    rect("met1", compensation_x - 0.225, heads[1][1] - 0.3, compensation_x + 0.225, heads[1][1] + 1.2)
    stack(compensation_x, heads[1][1] + 1.0)
    link("OUT", "met4", compensation_x, heads[1][1] + 1.0)

resistor_ring_top = divider_top + 3.4
ring(0.0, ring_bottom, 23.0, resistor_ring_top, "psdm", "VSS", side="right")
vss_head = divider_heads[10][0][0]
rect("met1", segments[10] - 0.125, ring_bottom + RING - 0.1, segments[10] + 0.125, vss_head + 0.3)

# TRUNKS
for net in TRUNKS:
    x = trunk_x[net]
    half = 0.6 if net in RAILS else 0.3
    ys = [y for n, layer, _, y in links if n == net]
    rect("met3", x - half, min(ys) - 0.6, x + half, max(ys) + 0.6)
    for n, layer, x_end, y in links:
        if n != net:
            continue
        if layer == "met2":
            rect("met2", min(x_end, x - half - 0.2), y - 0.2, max(x_end, x + half + 0.2), y + 0.2)
            for cx in positions(x - half + 0.05, x + half - 0.05, 0.2, 0.4):
                square("via2", cx, y, 0.2)
        else:
            rect("met4", min(x_end, x - half), y - 0.3, max(x_end, x + half), y + 0.3)
            for cx in positions(x - half + 0.05, x + half - 0.05, 0.2, 0.4):
                square("via3", cx, y, 0.2)
    if net in PORTS:
        label_y = (min(ys) + max(ys)) / 2
        rect("met3_pin", x - half, label_y - 0.5, x + half, label_y + 0.5)
        top.shapes(index["met3_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, label_y))))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ota.gds")
