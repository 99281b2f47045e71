import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
PIN_LAYERS = {"met1": 68, "met2": 69}

shapes = {name: db.Region() for name in LAYERS}
labels = []


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    left = grid((x1 + x2) / 2 - (columns * pitch - space) / 2) / 1000
    bottom = grid((y1 + y2) / 2 - (rows * pitch - space) / 2) / 1000
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(layer, x, y, x + size, y + size)


def via1(x1, y1, x2, y2):
    rect("met1", x1, y1, x2, y2)
    rect("met2", x1, y1, x2, y2)
    cuts("via1", x1, y1, x2, y2, 0.15, 0.17, 0.09)


def via2(x1, y1, x2, y2):
    rect("met2", x1, y1, x2, y2)
    rect("met3", x1, y1, x2, y2)
    cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.1)


def via3(x1, y1, x2, y2):
    rect("met3", x1, y1, x2, y2)
    rect("met4", x1, y1, x2, y2)
    cuts("via3", x1, y1, x2, y2, 0.2, 0.2, 0.1)


def pin(name, layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    labels.append((name, layer, x1, y1, x2, y2))


def tap_bar(x1, y1, x2, y2, implant, metal=False, inset=0.0):
    # Taps are 0.41 um across, so every licon has 0.12 um of tap around it.
    # A side of a ring leaves its corners' contacts to the crossing side.
    rect("tap", x1, y1, x2, y2)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    cuts("licon", x1, y1 + inset, x2, y2 - inset, 0.17, 0.17, 0.12)
    if metal:
        rect("met1", x1, y1, x2, y2)
        cuts("mcon", x1, y1 + inset, x2, y2 - inset, 0.17, 0.19, 0.12)


# RESISTOR ROW
# Positions -1 and 16 are the dummies. Heads follow the kit generator's
# res_high_po 2.85 um: 2.08 um of contacted poly beyond the POLYRES marker,
# four 0.19 x 2.0 um licon slots, li, mcon and met1 over the whole head.
PITCH = 4.05
WIDTH = 2.85
LENGTH = 86.5
HEAD = 2.08
ROW_HEIGHT = LENGTH + 2 * HEAD
HALF = WIDTH / 2
X_FIRST = 15.0
TAP_GAP = 0.6
TAP_WIDTH = 0.41


def x_of(position):
    return X_FIRST + (position + 1) * PITCH


def resistor(x):
    rect("poly", x - HALF, 0, x + HALF, ROW_HEIGHT)
    rect("polyres", x - HALF, HEAD, x + HALF, HEAD + LENGTH)
    rect("npc", x - HALF - 0.095, -0.095, x + HALF + 0.095, ROW_HEIGHT + 0.095)
    for y_contact in (0.08, HEAD + LENGTH):
        for offset in (-1.16, -0.45, 0.26, 0.97):
            rect("licon", x + offset, y_contact, x + offset + 0.19, y_contact + 2.0)
    rect("met1", x - 1.405, 0.06, x + 1.405, HEAD + 0.025)
    rect("met1", x - 1.405, HEAD + LENGTH - 0.025, x + 1.405, ROW_HEIGHT - 0.06)
    for y_low, y_high in ((0, HEAD + 0.08), (HEAD + LENGTH - 0.08, ROW_HEIGHT)):
        rect("li", x - HALF, y_low, x + HALF, y_high)
        cuts("mcon", x - 1.425, y_low, x + 1.425, y_high, 0.17, 0.19, 0.08)


for position in range(-1, 17):
    resistor(x_of(position))

row_left = x_of(-1) - HALF
row_right = x_of(16) + HALF
rect("rpm", row_left - 0.2, -0.2, row_right + 0.2, ROW_HEIGHT + 0.2)

# SUBSTRATE RING
# One ring of p+ tap around the gate column and the resistor row, with a bar
# between them; li all round, met1 only on the sides that no strap crosses.
ring_bottom = -TAP_GAP - TAP_WIDTH
ring_top = ROW_HEIGHT + TAP_GAP + TAP_WIDTH
bar_left = row_left - TAP_GAP - TAP_WIDTH
ring_right = row_right + TAP_GAP + TAP_WIDTH
ring_left = 1.0
for x in (ring_left, bar_left, ring_right - TAP_WIDTH):
    tap_bar(x, ring_bottom, x + TAP_WIDTH, ring_top, "psdm", metal=True, inset=TAP_WIDTH)
tap_bar(ring_left, ring_bottom, ring_right, ring_bottom + TAP_WIDTH, "psdm")
tap_bar(ring_left, ring_top - TAP_WIDTH, ring_right, ring_top, "psdm")
rect("psdm", bar_left - 0.125, ring_bottom - 0.125, ring_right + 0.125, ring_top + 0.125)
pin("VSS", "met1", ring_left, ring_bottom, ring_left + TAP_WIDTH, ring_top)

# Dummies: both heads to the ring's met1
for position, side in ((-1, bar_left), (16, ring_right - TAP_WIDTH)):
    x = x_of(position)
    for y_low, y_high in ((0.06, HEAD + 0.025), (HEAD + LENGTH - 0.025, ROW_HEIGHT - 0.06)):
        rect("met1", min(side, x - 1.405), y_low, max(side + TAP_WIDTH, x + 1.405), y_high)

# BOTTOM JOINS
# Track k joins the bottoms of positions 8-k and 7+k; the tracks nest, so all
# eight sit in met1. Track 1 (R1's middle) is a short bar over both heads.
TRACK_WIDTH = 3.0
TRACK_SPACE = 0.6
head_bottom_top = HEAD + 0.025
rect("met1", x_of(7) - 1.405, -2.0, x_of(8) + 1.405, head_bottom_top)
for k in range(2, 9):
    top = -2.0 - TRACK_SPACE - (k - 2) * (TRACK_WIDTH + TRACK_SPACE)
    bottom = top - TRACK_WIDTH
    left, right = x_of(8 - k), x_of(7 + k)
    rect("met1", left - 1.405, bottom, right + 1.405, top)
    rect("met1", left - 1.405, bottom, left + 1.405, head_bottom_top)
    rect("met1", right - 1.405, bottom, right + 1.405, head_bottom_top)

# TOP JOINS
# Neighbouring tops are joined by bars over both heads; REF and OUT take a pad
# on their own head. Each node rises in met2 to its track in the channel.
JOIN_TOP = ROW_HEIGHT + 2.0
head_top_bottom = HEAD + LENGTH - 0.025
TOP_JOINS = {
    "tap1": (8, 9), "tap2": (5, 6), "tap3": (10, 11), "tap4": (3, 4),
    "tap5": (12, 13), "tap6": (1, 2), "tap7": (14, 15), "REF": (7, 7), "OUT": (0, 0),
}
# REF and OUT rise over their whole pad, for the level above to land on.
rises = {}
for node, (first, second) in TOP_JOINS.items():
    rect("met1", x_of(first) - 1.405, head_top_bottom, x_of(second) + 1.405, JOIN_TOP)
    middle = (x_of(first) + x_of(second)) / 2
    half = 1.3 if first == second else 0.5
    via1(middle - half, ROW_HEIGHT + 0.8, middle + half, JOIN_TOP - 0.1)
    rises[node] = [(middle, ROW_HEIGHT + 0.8, half)]
pin("REF", "met1", x_of(7) - 1.405, ROW_HEIGHT - 0.06, x_of(7) + 1.405, JOIN_TOP)
pin("OUT", "met1", x_of(0) - 1.405, ROW_HEIGHT - 0.06, x_of(0) + 1.405, JOIN_TOP)

# TAP GATES
# Two groups, OUT|SEL1|FB|SEL2|tap4 and tap2|SEL4|FB|SEL8|tap1, each an nfet
# 11 um wide with its pfet 0.42 um above it on the same source and drain
# strips. Diffusions are the minimum 0.29 um: at ff 125 C their junction
# leakage into the taps and FB is most of the gain-8 ratio error. nfet gates
# are contacted below, pfet gates above, the second gate of a group one step
# further out; the outer strips step outwards above the pfets and rise.
SOURCE = 0.29
GATE = 0.15
N_WIDTH = 11.0
P_WIDTH = 0.42
STAGGER = 0.65
gate_bottom = ROW_HEIGHT - 17.5
p_bottom = gate_bottom + N_WIDTH + 0.72
p_top = p_bottom + P_WIDTH
channel_bottom = ROW_HEIGHT + 3.0
GROUPS = [
    (4.0, ("OUT", "FB", "tap4"), ("SEL1", "SEL2"), ("SEL1_B", "SEL2_B")),
    (8.0, ("tap2", "FB", "tap1"), ("SEL4", "SEL8"), ("SEL4_B", "SEL8_B")),
]
SELECT_LEVELS = {"SEL1": 1, "SEL2": 2, "SEL4": 3, "SEL8": 4,
                 "SEL1_B": 1, "SEL2_B": 2, "SEL4_B": 3, "SEL8_B": 4}
fb_strips = []
for x0, nets, gates, gates_b in GROUPS:
    width = 3 * SOURCE + 2 * GATE
    rect("diff", x0, gate_bottom, x0 + width, gate_bottom + N_WIDTH)
    rect("nsdm", x0 - 0.125, gate_bottom - 0.125, x0 + width + 0.125, gate_bottom + N_WIDTH + 0.125)
    rect("diff", x0, p_bottom, x0 + width, p_top)
    rect("psdm", x0 - 0.125, p_bottom - 0.125, x0 + width + 0.125, p_top + 0.125)

    # source and drain strips
    for i, net in enumerate(nets):
        centre = x0 + i * (SOURCE + GATE) + SOURCE / 2
        rect("li", centre - 0.085, gate_bottom + 0.065, centre + 0.085, gate_bottom + N_WIDTH - 0.065)
        cuts("licon", centre - 0.085, gate_bottom, centre + 0.085, gate_bottom + N_WIDTH, 0.17, 0.17, 0.06)
        cuts("mcon", centre - 0.085, gate_bottom, centre + 0.085, gate_bottom + N_WIDTH, 0.17, 0.19, 0.03)
        rect("li", centre - 0.085, p_bottom + 0.045, centre + 0.085, p_top - 0.045)
        cuts("licon", centre - 0.085, p_bottom, centre + 0.085, p_top, 0.17, 0.17, 0.06)
        cuts("mcon", centre - 0.085, p_bottom, centre + 0.085, p_top, 0.17, 0.19, 0.06)
        rect("met1", centre - 0.115, gate_bottom + 0.05, centre + 0.115, p_top - 0.06)
        if net == "FB":
            fb_strips.append(centre)
            continue
        outwards = -1 if i == 0 else 1
        rise = centre + outwards * (SOURCE / 2 + 0.55)
        rect("met1", centre, p_bottom + 0.06, rise, p_top - 0.06)
        rect("met1", rise - 0.15, p_bottom + 0.06, rise + 0.15, channel_bottom - 0.4)
        via1(rise - 0.3, channel_bottom - 1.4, rise + 0.3, channel_bottom - 0.4)
        rises[net].append((rise, channel_bottom - 1.4, 0.5))

    # gates and their contacts
    centres = []
    for i, (select, select_b) in enumerate(zip(gates, gates_b)):
        centre = x0 + SOURCE + i * (SOURCE + GATE) + GATE / 2
        centres.append(centre)
        step = i * STAGGER

        low = gate_bottom - 0.44 - step
        rect("poly", centre - GATE / 2, low, centre + GATE / 2, gate_bottom + N_WIDTH + 0.13)
        rect("poly", centre - 0.135, low, centre + 0.135, low + 0.33)
        rect("licon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        rect("li", centre - 0.085, low, centre + 0.085, low + 0.33)
        rect("mcon", centre - 0.085, low + 0.08, centre + 0.085, low + 0.25)
        level = gate_bottom - 1.5 - 0.7 * SELECT_LEVELS[select]
        rect("met1", centre - 0.13, level - 0.16, centre + 0.13, low + 0.31)
        via1(centre - 0.13, level - 0.16, centre + 0.13, level + 0.16)
        pin(select, "met2", 0.0, level - 0.15, centre + 0.13, level + 0.15)

        high = p_top + 0.485 + step
        rect("poly", centre - GATE / 2, p_bottom - 0.13, centre + GATE / 2, high)
        rect("poly", centre - 0.135, high - 0.33, centre + 0.135, high)
        rect("licon", centre - 0.085, high - 0.25, centre + 0.085, high - 0.08)
        rect("li", centre - 0.085, high - 0.33, centre + 0.085, high)
        rect("mcon", centre - 0.085, high - 0.25, centre + 0.085, high - 0.08)
        level = p_top + 1.5 + 0.7 * SELECT_LEVELS[select_b]
        rect("met1", centre - 0.13, high - 0.31, centre + 0.13, level + 0.16)
        via1(centre - 0.13, level - 0.16, centre + 0.13, level + 0.16)
        pin(select_b, "met2", 0.0, level - 0.15, centre + 0.13, level + 0.15)
    rect("npc", min(centres) - 0.185, gate_bottom - 0.46 - STAGGER, max(centres) + 0.185, gate_bottom - 0.09)
    rect("npc", min(centres) - 0.185, p_top + 0.135, max(centres) + 0.185, p_top + 0.505 + STAGGER)

# FB joins both middle strips and leaves to the left edge
fb_level = gate_bottom + N_WIDTH / 2
for centre in fb_strips:
    via1(centre - 0.16, fb_level - 0.25, centre + 0.16, fb_level + 0.25)
pin("FB", "met2", 0.0, fb_level - 0.25, max(fb_strips) + 0.16, fb_level + 0.25)

# n-well and its VDD tap
well_tap = GROUPS[-1][0] + 3 * SOURCE + 2 * GATE + 1.0
rect("nwell", 3.3, p_bottom - 0.34, well_tap + 0.41 + 0.34, p_bottom + P_WIDTH + 0.34)
rect("tap", well_tap, p_bottom - 0.08, well_tap + 0.41, p_bottom + P_WIDTH + 0.08)
rect("nsdm", well_tap - 0.125, p_bottom - 0.205, well_tap + 0.535, p_bottom + P_WIDTH + 0.205)
cuts("licon", well_tap, p_bottom - 0.08, well_tap + 0.41, p_bottom + P_WIDTH + 0.08, 0.17, 0.17, 0.12)
rect("li", well_tap + 0.12, p_bottom - 0.08, well_tap + 0.29, p_bottom + P_WIDTH + 0.08)
cuts("mcon", well_tap + 0.12, p_bottom - 0.08, well_tap + 0.29, p_bottom + P_WIDTH + 0.08, 0.17, 0.19, 0.1)
vdd_level = p_bottom + P_WIDTH / 2
rect("met1", well_tap + 0.05, p_bottom - 0.08, well_tap + 0.36, p_bottom + P_WIDTH + 0.08)
via1(well_tap + 0.05, vdd_level - 0.2, well_tap + 0.36, vdd_level + 0.2)
pin("VDD", "met2", 0.0, vdd_level - 0.15, well_tap + 0.36, vdd_level + 0.15)

# BRIDGING CAPACITORS
# Two rows of four 22.2 um MIMs above the channel: caps 1 to 4 below, 5 to 8
# above. Each bottom plate widens on one side into a via3 landing; every
# terminal drops to its track in met4, the upper row's through the gaps.
CAP = 22.2
CAP_PITCH = CAP + 0.4 + 3.6
TRACK_PITCH = 1.6
NODES = ["REF", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "OUT"]
channel_top = channel_bottom + TRACK_PITCH * (len(NODES) - 1) + 1.0
lower_row = channel_top + 3.0
upper_row = lower_row + CAP + 0.4 + 2.0
cap_left = 4.5
drops = {node: [] for node in NODES}


def capacitor(x, y):
    rect("capm", x, y, x + CAP, y + CAP)
    rect("met3", x - 0.2, y - 0.2, x + CAP + 0.2, y + CAP + 0.2)
    rect("met4", x + 0.195, y + 0.195, x + CAP - 0.195, y + CAP - 0.195)
    cuts("via3", x + 0.4, y + 0.4, x + CAP - 0.4, y + CAP - 0.4, 0.2, 0.2, 0.0)


for k in range(1, 9):
    column = (k - 1) % 4
    x = cap_left + column * CAP_PITCH
    bottom_node, top_node = NODES[k - 1], NODES[k]
    if k <= 4:
        y = lower_row
        capacitor(x, y)
        rect("met3", x - 0.2, y - 2.4, x + CAP + 0.2, y)
        via3(x + 2.6, y - 2.3, x + 4.4, y - 0.35)
        drops[bottom_node].append((x + 2.6, x + 4.4, y - 0.35))
        rect("met4", x + 8.0, y - 0.5, x + 9.3, y + 1.0)
        drops[top_node].append((x + 8.0, x + 9.3, y - 0.5))
    else:
        y = upper_row
        capacitor(x, y)
        rect("met3", x - 2.0, y - 0.2, x, y + CAP + 0.2)
        via3(x - 1.9, y + 0.5, x - 0.6, y + 4.0)
        drops[bottom_node].append((x - 1.9, x - 0.6, y + 4.0))
        rect("met4", x - 3.5, y + 5.0, x + 1.0, y + 6.5)
        drops[top_node].append((x - 3.5, x - 2.3, y + 6.5))

# CHANNEL
# One met3 track a node; rises from below in met2, drops from above in met4
for j, node in enumerate(NODES):
    low = channel_bottom + j * TRACK_PITCH
    high = low + 1.0
    xs = [x for x, _, _ in rises[node]] + [x for drop in drops[node] for x in drop[:2]]
    rect("met3", min(xs) - 0.6, low, max(xs) + 0.6, high)
    for x, start, half in rises[node]:
        rect("met2", x - half, start, x + half, high)
        via2(x - half, low, x + half, high)
    for x1, x2, start in drops[node]:
        rect("met4", x1, low, x2, start)
        via3(x1, low, x2, high)

# OUTPUT
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladder")
for name, (number, datatype) in LAYERS.items():
    top.shapes(layout.layer(number, datatype)).insert(shapes[name].merged())
for name, layer, x1, y1, x2, y2 in labels:
    number = PIN_LAYERS[layer]
    box = db.Box(grid(x1), grid(y1), grid(x2), grid(y2))
    top.shapes(layout.layer(number, 16)).insert(box)
    top.shapes(layout.layer(number, 5)).insert(db.Text(name, db.Trans(box.center())))
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ladder.gds")
