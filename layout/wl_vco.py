import argparse
import os
import pathlib

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# RULES
# Every length is in nm, on the 5 nm grid.
CONTACT = 170
GRID = 5
SD = 290            # diffusion between two gates: licon and 60 nm to poly on each side
ENDCAP = 130
BAR_GAP = 350       # clears the 130 nm end cap of a finger contacted on the other side by 220
BAR = 330
VIAS = {            # cut, space, least enclosure on the short sides and on the long ones
    VIA1: (150, 170, 55, 85),
    VIA2: (200, 200, 65, 85),
    VIA3: (200, 200, 65, 90),
    VIA4: (800, 800, 310, 310),
}
STACK = [MET1, MET2, MET3, MET4, MET5]
CUT_BETWEEN = {(MET1, MET2): VIA1, (MET2, MET3): VIA2, (MET3, MET4): VIA3, (MET4, MET5): VIA4}


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """Draws boxes into a cell; a flipped canvas draws the mirror image about y = 0 of what it is given."""

    def __init__(self, layout, cell, flip=False):
        self.layout = layout
        self.cell = cell
        self.sign = -1 if flip else 1

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        low, high = sorted((self.sign * y1, self.sign * y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x1, low, x2, high))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(snap(x), self.sign * snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with as many cuts as fit, centred; at least one."""
        pitch = size + space
        columns = max(1, (x2 - x1 + space) // pitch)
        rows = max(1, (y2 - y1 + space) // pitch)
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return (left, bottom, left + columns * pitch - space, bottom + rows * pitch - space)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts from metal lower up to metal upper filling a box, with every metal between drawn over the box."""
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        for low, high in zip(STACK[STACK.index(lower):STACK.index(upper)], STACK[STACK.index(lower) + 1:STACK.index(upper) + 1]):
            cut = CUT_BETWEEN[(low, high)]
            size, space, short, long = VIAS[cut]
            inset_x, inset_y = (long, short) if x2 - x1 >= y2 - y1 else (short, long)
            if min(x2 - x1 - 2 * inset_x, y2 - y1 - 2 * inset_y) < size:
                raise ValueError(f"no room for a cut between {low} and {high} at {x1}, {y1}")
            self.cuts(cut, x1 + inset_x, y1 + inset_y, x2 - inset_x, y2 - inset_y, size, space)
            self.box(low, x1, y1, x2, y2)
            self.box(high, x1, y1, x2, y2)
        if MET3 in STACK[STACK.index(lower):STACK.index(upper) + 1] and (x2 - x1) * (y2 - y1) < 250000:
            middle_x, middle_y = (x1 + x2) // 2, (y1 + y2) // 2
            self.box(MET3, min(x1, middle_x - 250), min(y1, middle_y - 250), max(x2, middle_x + 250), max(y2, middle_y + 250))

    def pad(self, lower, upper, x, y, width=400, height=400):
        self.via(lower, upper, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# DEVICES
def contact_column(canvas, x, y1, y2):
    """Licon, li, mcon and met1 over a strip of diffusion centred at x."""
    canvas.cuts(LICON, x - CONTACT // 2, y1 + 60, x + CONTACT // 2, y2 - 60, CONTACT, CONTACT)
    li = canvas.box(LI, x - CONTACT // 2, y1 - 20, x + CONTACT // 2, y2 + 20)
    mcons = canvas.cuts(MCON, x - CONTACT // 2, li[1], x + CONTACT // 2, li[3], CONTACT, 190)
    return canvas.box(MET1, x - 130, min(y1, mcons[1] - 60), x + 130, max(y2, mcons[3] + 60))


def mos(canvas, x0, y0, kind, w, l, sides, stub=None, gap=BAR_GAP):
    """One diffusion island of len(sides) fingers; sides[i] is 't', 'b' or 'a' (both), where finger i's gate is contacted.

    A stub contacts each source and drain only over that length at the middle of the finger, and gap is the space
    from the diffusion to the gate bars. Returns the x of each source or drain column, the island's box and each
    gate bar as (side, x1, x2, y).
    """
    fingers = len(sides)
    pitch = l + SD
    right = x0 + 2 * SD + fingers * l + (fingers - 1) * SD
    canvas.box(DIFF, x0, y0, right, y0 + w)
    implant = NSDM if kind == "n" else PSDM
    canvas.box(implant, x0 - 125, y0 - 125, right + 125, y0 + w + 125)
    if kind == "p":
        canvas.box(NWELL, x0 - 180, y0 - 180, right + 180, y0 + w + 180)
    columns = [x0 + SD // 2 + index * pitch for index in range(fingers + 1)]
    low, high = (y0, y0 + w) if stub is None else (y0 + (w - stub) // 2, y0 + (w + stub) // 2)
    for x in columns:
        contact_column(canvas, x, low, high)

    # GATES
    bars = []
    start = 0
    for index in range(fingers + 1):
        if index < fingers and sides[index] == sides[start]:
            continue
        side = sides[start]
        first = x0 + SD + start * pitch
        last = x0 + SD + (index - 1) * pitch + l
        if last - first < BAR:
            middle = (first + last) // 2
            first, last = middle - BAR // 2, middle + BAR // 2
        for bar_side in ("t", "b") if side == "a" else side:
            bar_y = y0 + w + gap if bar_side == "t" else y0 - gap - BAR
            canvas.box(POLY, first, bar_y, last, bar_y + BAR)
            centre = bar_y + BAR // 2
            licons = canvas.cuts(LICON, first + 50, centre - CONTACT // 2, last - 50, centre + CONTACT // 2, CONTACT, CONTACT)
            canvas.box(NPC, licons[0] - 100, licons[1] - 100, licons[2] + 100, licons[3] + 100)
            li = canvas.box(LI, licons[0] - 85, licons[1], licons[2] + 85, licons[3])
            canvas.cuts(MCON, max(li[0], first + 60), li[1], min(li[2], last - 60), li[3], CONTACT, 190)
            canvas.box(MET1, first, centre - 130, last, centre + 130)
            bars.append((bar_side, first, last, centre))
        start = index
    for index, side in enumerate(sides):
        x = x0 + SD + index * pitch
        top = y0 + w + gap + BAR if side in "ta" else y0 + w + ENDCAP
        bottom = y0 - gap - BAR if side in "ba" else y0 - ENDCAP
        canvas.box(POLY, x, bottom, x + l, top)
    return columns, (x0, y0, right, y0 + w), bars


def tap(canvas, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tap strip, contacted along its length, with met1 over it."""
    canvas.box(TAP, x1, y1, x2, y2)
    canvas.box(PSDM if kind == "p" else NSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    if x2 - x1 >= y2 - y1:
        middle = (y1 + y2) // 2
        licons = canvas.cuts(LICON, x1 + 60, middle - CONTACT // 2, x2 - 60, middle + CONTACT // 2, CONTACT, CONTACT)
        li = canvas.box(LI, licons[0] - 85, middle - CONTACT // 2 - 40, licons[2] + 85, middle + CONTACT // 2 + 40)
        canvas.cuts(MCON, max(li[0], x1 + 60), li[1], min(li[2], x2 - 60), li[3], CONTACT, 190)
        return canvas.box(MET1, x1, middle - 130, x2, middle + 130)
    middle = (x1 + x2) // 2
    licons = canvas.cuts(LICON, middle - CONTACT // 2, y1 + 60, middle + CONTACT // 2, y2 - 60, CONTACT, CONTACT)
    li = canvas.box(LI, middle - CONTACT // 2 - 40, licons[1] - 85, middle + CONTACT // 2 + 40, licons[3] + 85)
    canvas.cuts(MCON, li[0], max(li[1], y1 + 60), li[2], min(li[3], y2 - 60), CONTACT, 190)
    return canvas.box(MET1, middle - 130, y1, middle + 130, y2)


def mim(canvas, x0, y0, w, l, plate=None):
    """cap_mim_m3_1 with its capm at (x0, y0) of w by l: the top plate on met4, the bottom plate on met3 around it.

    plate narrows the top plate's met4 and its via3 to a box inside the capm, for a dummy."""
    canvas.box(CAPM, x0, y0, x0 + w, y0 + l)
    canvas.box(MET3, x0 - 200, y0 - 200, x0 + w + 200, y0 + l + 200)
    x1, y1, x2, y2 = plate or (x0 + 195, y0 + 195, x0 + w - 195, y0 + l - 195)
    canvas.cuts(VIA3, x1 + 105, y1 + 105, x2 - 105, y2 - 105, 200, 200)
    return canvas.box(MET4, x1, y1, x2, y2)


HEAD = 2080          # poly beyond the resistor body at each end, for the 2 um slot contact
SLOT_SPACE = 350


def res(canvas, x0, y0, l, w=350):
    """res_high_po of width w, its body running up from (x0, y0); returns the met1 of its lower and upper heads."""
    bottom, top = y0 - HEAD, y0 + l + HEAD
    canvas.box(POLY, x0, bottom, x0 + w, top)
    canvas.box(POLYRES, x0, y0, x0 + w, y0 + l)
    canvas.box(RPM, x0 - 460, bottom - 200, x0 + w + 460, top + 200)
    canvas.box(PSDM, x0 - 460, bottom - 200, x0 + w + 460, top + 200)
    canvas.box(NPC, x0 - 95, bottom - 95, x0 + w + 95, top + 95)
    middle = x0 + w // 2
    slots = max(1, (w - 160 + SLOT_SPACE) // (190 + SLOT_SPACE))
    first = snap(middle - (slots * (190 + SLOT_SPACE) - SLOT_SPACE) / 2)
    inner = (middle - 85, middle + 85) if slots == 1 else (x0 + 80, x0 + w - 80)
    heads = []
    for start, sign in ((y0, -1), (y0 + l, 1)):
        for slot in range(slots):
            left = first + slot * (190 + SLOT_SPACE)
            canvas.box(LICON, left, start, left + 190, start + sign * 2000)
        canvas.box(LI, x0, start - sign * 80, x0 + w, start + sign * 2080)
        mcons = canvas.cuts(MCON, inner[0], min(start, start + sign * 2000), inner[1], max(start, start + sign * 2000),
                            CONTACT, 190)
        left, right = (middle - 130, middle + 130) if slots == 1 else (mcons[0] - 60, mcons[2] + 60)
        heads.append(canvas.box(MET1, left, start - sign * 55, right, start + sign * 2050))
    return heads


# CORE
CORE_TANK_X = 12000             # tankp and tankn leave the core this far either side of the pair's middle
TAIL_FINGERS = 44
IBIAS_Y = 34000                 # offset of the ibias spine from the tank's axis, on the tankp side
VDD_SPINE_Y = 35500             # offset of the vdd spines, one a side, clear of the accumulation capacitors


def column_pad(canvas, x, y, height=370):
    """Via1 from a source or drain column's met1 at x to met2, centred at y."""
    canvas.via(MET1, MET2, x - 130, y - height // 2, x + 130, y + height // 2)


def core(layout):
    cell = layout.create_cell("wl_core")
    canvas = Canvas(layout, cell)
    pins = {}

    # TAIL AND REFERENCE
    # The reference is the last finger of the left island, at the middle of the tail fingers.
    tail_w, tail_l = 8000, 500
    half = TAIL_FINGERS // 2
    left, left_box, left_bars = mos(canvas, 0, 0, "n", tail_w, tail_l, "t" * half + "b")
    right, right_box, right_bars = mos(canvas, left_box[2] + 1000, 0, "n", tail_w, tail_l, "t" * half)
    switch_x = right_box[2] + 1500
    mim_x = switch_x + 5480
    ground = tap(canvas, "p", -5000, -1500, mim_x + 15000, -1090)
    sources = left[0:half:2] + right[0::2]
    for x in sources:
        canvas.box(MET1, x - 130, ground[1], x + 130, 0)
    drains = left[1:half:2] + right[1::2]
    canvas.box(MET2, drains[0] - 185, 6000, right[-1] + 185, 7500)
    for x in drains:
        column_pad(canvas, x, 6750, height=1500)

    # the source shared by the reference and its neighbour
    shared = left[half]
    canvas.box(MET2, left[half - 2] - 130, 3000, shared + 130, 3370)
    for x in (left[half - 2], shared):
        column_pad(canvas, x, 3185)

    # reference gate and drain on ibias
    reference = left[half + 1]
    _, first, last, y = left_bars[1]
    canvas.box(MET1, first, y - 130, reference + 130, y + 130)
    canvas.box(MET1, reference - 130, y - 130, reference + 130, 0)

    # tail gates on one met1 strip
    y = left_bars[0][3]
    canvas.box(MET1, -3085, y - 130, right_bars[0][2], y + 130)
    tailgate_y = y

    # ENABLE SWITCH
    switch, switch_box, switch_bars = mos(canvas, switch_x, 0, "n", 10000, 150, "t" * 6)
    canvas.box(MET2, drains[0] - 185, 6000, switch[-1] + 185, 7500)
    for x in switch[0::2]:
        column_pad(canvas, x, 6750, height=1500)
    canvas.box(MET2, switch[1] - 185, 1000, switch[-2] + 185, 2500)
    for x in switch[1::2]:
        column_pad(canvas, x, 1750, height=1500)
    _, first, last, y = switch_bars[0]
    pins["en"] = (MET1, (first + last) // 2, y)

    # BIAS FILTER
    low, high = res(canvas, -3130, 2000, 3400)
    canvas.box(MET1, high[0], high[3] - 200, high[2], tailgate_y + 130)
    canvas.box(MET2, low[0], 1000, reference + 185, 1400)
    canvas.via(MET1, MET2, low[0], 1000, low[2], 1400)
    canvas.via(MET1, MET2, reference - 130, 1000, reference + 130, 1400)
    pins["ibias"] = (MET2, low[0] + 125, 1200)

    # CROSS-COUPLED PAIR
    # Pairs of fingers share a drain and sit in the order ABBAABBAAB (A is tankp's device), with a
    # dummy finger at each end whose gate, source and drain all sit on tail.
    pair_y, pair_w = 11500, 4000
    order = "ABBAABBAAB"
    sides = "b" + "".join("tt" if device == "A" else "bb" for device in order) + "t"
    pair_x = snap((left_box[0] + right_box[2] - 2 * SD - len(sides) * 150 - (len(sides) - 1) * SD) / 2)
    pair, pair_box, pair_bars = mos(canvas, pair_x, pair_y, "n", pair_w, 150, sides)
    tail_columns = [pair[0]] + pair[1::2] + [pair[-1]]
    tankp_columns = [pair[2 + 2 * index] for index, device in enumerate(order) if device == "A"]
    tankn_columns = [pair[2 + 2 * index] for index, device in enumerate(order) if device == "B"]
    buses = {"tankp": (pair_y + 200, pair_y + 1100), "tail": (pair_y + 1500, pair_y + 2500),
             "tankn": (pair_y + 2900, pair_y + 3800)}
    for net, columns in (("tankp", tankp_columns), ("tail", tail_columns), ("tankn", tankn_columns)):
        bottom, top = buses[net]
        for x in columns:
            column_pad(canvas, x, (bottom + top) // 2, height=top - bottom)
    middle = (pair_box[0] + pair_box[2]) // 2
    tankp_x, tankn_x = middle - CORE_TANK_X, middle + CORE_TANK_X
    canvas.box(MET2, tankp_x - 250, buses["tankp"][0], pair_box[2], buses["tankp"][1])
    canvas.box(MET2, pair_box[0], buses["tail"][0], pair_box[2] + 1500, buses["tail"][1])
    canvas.box(MET2, pair_box[0], buses["tankn"][0], tankn_x + 250, buses["tankn"][1])

    # dummy gates on their outer columns
    _, first, last, y = pair_bars[0]
    canvas.box(MET1, pair[0] - 130, y - 130, pair[0] + 130, pair_y)
    _, first, last, y = pair_bars[-1]
    canvas.box(MET1, pair[-1] - 130, pair_y + pair_w, pair[-1] + 130, y + 130)

    # gates cross to the other side's drains
    top_runs = [bar for bar in pair_bars[:-1] if bar[0] == "t"]
    bottom_runs = [bar for bar in pair_bars[1:] if bar[0] == "b"]
    y = top_runs[0][3]
    canvas.box(MET1, top_runs[0][1], y - 130, top_runs[-1][2], y + 130)
    canvas.box(MET2, top_runs[0][1], buses["tankn"][0], top_runs[0][1] + 370, y + 185)
    canvas.via(MET1, MET2, top_runs[0][1], y - 185, top_runs[0][1] + 370, y + 185)
    y = bottom_runs[0][3]
    canvas.box(MET1, bottom_runs[0][1], y - 130, bottom_runs[-1][2], y + 130)
    canvas.box(MET2, bottom_runs[-1][2] - 370, y - 185, bottom_runs[-1][2], buses["tankp"][1])
    canvas.via(MET1, MET2, bottom_runs[-1][2] - 370, y - 185, bottom_runs[-1][2], y + 185)

    # tail down to the enable switch
    tail_x = pair_box[2] + 1000
    canvas.pad(MET2, MET3, tail_x, sum(buses["tail"]) // 2)
    canvas.box(MET3, tail_x - 185, sum(buses["tail"]) // 2, tail_x + 185, 2500)
    canvas.box(MET3, tail_x - 185, 1000, switch[-2] + 185, 2500)
    canvas.via(MET2, MET3, switch[1] - 185, 1000, switch[-2] + 185, 2500)

    # tank nodes up to the tank on met3
    canvas.pad(MET2, MET3, tankp_x, sum(buses["tankp"]) // 2, height=900)
    canvas.pad(MET2, MET3, tankn_x, sum(buses["tankn"]) // 2, height=900)
    top = pair_y + pair_w + 6000
    canvas.box(MET3, tankp_x - 185, buses["tankp"][0], tankp_x + 185, top)
    canvas.box(MET3, tankn_x - 185, buses["tankn"][0], tankn_x + 185, top)
    pins["tankp"] = (MET3, tankp_x, top - 300)
    pins["tankn"] = (MET3, tankn_x, top - 300)

    # substrate ties above the pair, joined to the lower ones at the left
    upper = tap(canvas, "p", -5000, pair_y + pair_w + 1100, pair_box[2] + 10000, pair_y + pair_w + 1510)
    pins["vss_top"] = (None, 0, (upper[1] + upper[3]) // 2)
    canvas.box(MET1, -4925, ground[1], -4665, upper[3])
    pins["vss"] = (MET1, -4795, 5000)

    # FILTER CAPACITOR
    # The via stack of the top plate keeps the 1.34 um that capm needs from any other met3.
    plate = mim(canvas, mim_x, 0, 14000, 14000)
    canvas.pad(MET1, MET2, right_bars[0][2] - 185, tailgate_y)
    canvas.box(MET2, right_bars[0][2] - 385, tailgate_y - 200, mim_x - 1800, tailgate_y + 200)
    canvas.pad(MET2, MET4, mim_x - 2000, tailgate_y)
    canvas.box(MET4, mim_x - 2200, tailgate_y - 200, plate[0] + 400, tailgate_y + 200)
    canvas.box(MET3, mim_x - 200, ground[1] - 110, mim_x + 2000, 0)
    canvas.via(MET1, MET3, mim_x - 200, ground[1] - 110, mim_x + 2000, ground[3] + 110)

    # SUPPLY
    # wl_core draws no current from vdd; the rail only passes over it to the tank.
    canvas.box(MET4, min(-5000, middle - VDD_SPINE_Y - 500), top - 2000, mim_x + 15000, top - 1000)
    pins["vdd"] = (MET4, 0, top - 1500)

    # IBIAS TO THE TANK
    # a met3 riser from the reference's strap, under the supply rail, to the tank's ibias spine
    riser = middle - IBIAS_Y
    canvas.box(MET2, min(low[0], riser - 200), 1000, max(low[0], riser + 200), 1400)
    canvas.via(MET2, MET3, riser - 200, 1000, riser + 200, 1400)
    canvas.box(MET3, riser - 200, 1000, riser + 200, top)
    pins["ibias_top"] = (None, riser, top)

    pins["middle"] = (None, middle, top)
    return cell, pins


# BANK
UNIT_PITCH = 8410
BITS = 5
BANK_COLUMNS = 2 ** BITS + 1    # 31 units and a dummy at each end
SWITCH_Y = -2500
MIM_Y = 4500                    # capm of the tankp row starts here; the tankn row is its mirror image
UNIT_MIM = 6240                 # trim of the bank unit
TAB = (UNIT_MIM + 200, UNIT_PITCH - 1340)    # met3 tab of a plate, kept 1.34 um from the next column's capm
JOINT_W = 1500
RISER = sum(TAB) // 2           # x of the a and b risers in a column
BIAS_L = 115000
GATE_BUS_Y = -3800
BUS_PITCH = 800


def bit_of(column):
    """Bits sit symmetrically about the middle column, the LSB at the middle and the MSB at the ends."""
    offset = abs(column - BANK_COLUMNS // 2)
    return 0 if offset == 0 else offset.bit_length()


def mirrored(y1, y2, sign):
    return (y1, y2) if sign > 0 else (-y2, -y1)


def bank(layout):
    cell = layout.create_cell("wl_bank")
    canvas = Canvas(layout, cell)
    pins = {}
    width = BANK_COLUMNS * UNIT_PITCH
    resistor_y = MIM_Y + UNIT_MIM + 200 + 300 + 2080
    sb_y = resistor_y + BIAS_L + 2080 + 600

    # SUBSTRATE TIE ALONG THE SWITCHES
    ground = tap(canvas, "p", -1000, 2900, width, 3310)

    for column in range(BANK_COLUMNS):
        x = column * UNIT_PITCH
        dummy = column in (0, BANK_COLUMNS - 1)
        for sign in (1, -1):
            low, high = mirrored(MIM_Y, MIM_Y + UNIT_MIM, sign)
            if dummy:
                # The dummy's top plate keeps to the outer edge, away from the tank rail that passes over it.
                top = MIM_Y + UNIT_MIM
                y1, y2 = mirrored(top - 1800, top - 195, sign)
                mim(canvas, x, low, UNIT_MIM, UNIT_MIM, (x + 195, y1, x + UNIT_MIM - 195, y2))
                y1, y2 = mirrored(top - 1780, top - 1000, sign)
                canvas.via(MET3, MET4, x + TAB[0], y1, x + TAB[1], y2)
                canvas.box(MET4, x + UNIT_MIM - 195, y1, x + TAB[1], y2)
                continue
            mim(canvas, x, low, UNIT_MIM, UNIT_MIM)
            middle = sign * (MIM_Y + UNIT_MIM // 2)
            canvas.box(MET3, x + TAB[0], middle - 600, x + TAB[1], middle + 600)

            # TANK PLATES
            # Each top plate joins the next on a short met4 joint along the plates' inner edge, clear of the tab.
            # The first unit takes the met5 rail, which passes over the dummy.
            if column < BANK_COLUMNS - 2:
                y1, y2 = mirrored(MIM_Y + 195, MIM_Y + 195 + JOINT_W, sign)
                canvas.box(MET4, x + UNIT_MIM - 195, y1, x + UNIT_PITCH + 195, y2)
            if column == 1:
                canvas.via(MET4, MET5, x + 500, sign * RAIL_Y - RAIL_W // 2, x + UNIT_MIM - 500,
                           sign * RAIL_Y + RAIL_W // 2)
        if dummy:
            # both plates of both dummies on vss
            canvas.box(MET3, x + TAB[0], -MIM_Y - UNIT_MIM - 200, x + TAB[1], MIM_Y + UNIT_MIM + 200)
            canvas.via(MET1, MET3, x + TAB[0], ground[1] - 100, x + TAB[1], ground[3] + 100)
            continue
        bit = bit_of(column)

        # SWITCH
        # The drain (a) is the middle column, both sources (b) are the outer ones.
        switch, island, bars = mos(canvas, x + RISER - SD // 2 - 440, SWITCH_Y, "n", 5000, 150, "bb")
        canvas.via(MET1, MET2, switch[1] - 130, SWITCH_Y + 4000, switch[1] + 130, SWITCH_Y + 4800)
        canvas.box(MET2, switch[0] - 130, SWITCH_Y + 200, switch[2] + 130, SWITCH_Y + 800)
        for column_x in (switch[0], switch[2]):
            canvas.via(MET1, MET2, column_x - 130, SWITCH_Y + 200, column_x + 130, SWITCH_Y + 800)

        # RISERS TO THE PLATES AND THE BIAS RESISTORS
        # The risers stay on met2, because capm needs 1.34 um from any met3 that is not its own plate.
        for sign in (1, -1):
            start = SWITCH_Y + 4400 if sign > 0 else SWITCH_Y + 500
            end = sign * (resistor_y - 1500)
            lower, upper = sorted((start, end))
            canvas.box(MET2, x + RISER - 185, lower, x + RISER + 185, upper)
            plate = sign * (MIM_Y + UNIT_MIM // 2)
            canvas.via(MET2, MET3, x + RISER - 185, plate - 350, x + RISER + 185, plate + 350)
            heads = res(canvas, x + RISER - 175, resistor_y if sign > 0 else -resistor_y - BIAS_L, BIAS_L)
            near, far = (heads[0], heads[1]) if sign > 0 else (heads[1], heads[0])
            canvas.via(MET1, MET2, x + RISER - 130, end - 200, x + RISER + 130, end + 200)
            bus = sign * (sb_y + bit * BUS_PITCH)
            lower, upper = sorted(((far[1] + far[3]) // 2, bus))
            canvas.box(MET1, far[0], lower, far[2], upper)
            canvas.via(MET1, MET2, far[0] - 55, bus - 200, far[2] + 55, bus + 200)

        # gate down to its bit's bus, clear of the b riser
        _, first, last, y = bars[0]
        bus = GATE_BUS_Y - bit * BUS_PITCH
        stub = x + RISER - 470
        canvas.box(MET1, stub - 130, y - 130, first, y + 130)
        canvas.via(MET1, MET2, stub - 130, y - 200, stub + 130, y + 200)
        canvas.box(MET2, stub - 130, bus, stub + 130, y)
        canvas.via(MET1, MET2, stub - 130, bus - 200, stub + 130, bus + 200)

    # BUSES
    for bit in range(BITS):
        y = GATE_BUS_Y - bit * BUS_PITCH
        canvas.box(MET1, UNIT_PITCH, y - 200, width, y + 200)
        pins[f"g{bit}"] = (MET1, width - 200, y)
        for sign in (1, -1):
            y = sign * (sb_y + bit * BUS_PITCH)
            canvas.box(MET2, UNIT_PITCH, y - 200, width, y + 200)
        pins[f"sb{bit}"] = (MET2, width - 200, sb_y + bit * BUS_PITCH)
        x = width + 500 + bit * BUS_PITCH
        canvas.box(MET3, x - 200, -sb_y - bit * BUS_PITCH - 200, x + 200, sb_y + bit * BUS_PITCH + 200)
        for sign in (1, -1):
            y = sign * (sb_y + bit * BUS_PITCH)
            canvas.box(MET2, width - 400, y - 200, x + 200, y + 200)
            canvas.via(MET2, MET3, x - 200, y - 200, x + 200, y + 200)

    pins["vss"] = (MET1, 0, (ground[1] + ground[3]) // 2)
    return cell, pins


# FIXED CAPACITANCE
FIXED_Y = 1000
FIXED_ROWS = 5
FIXED_FINGERS = 35
FIXED_W, FIXED_L = 4545, 500   # trim of the accumulation capacitors, centred on the tank wiring's spread
FIXED_GAP = 160                # diffusion to gate bar; every finger runs into both bars, so no end cap needs clearing
FIXED_STUB = 300
RAIL_Y = FIXED_Y + FIXED_GAP + BAR + FIXED_W + FIXED_GAP + BAR // 2     # met5 rail of tankp, over the first shared bar
RAIL_W = 1600


def fixed_half(layout):
    """One tank side's accumulation capacitors, every finger contacted at both ends, in rows that share their gate bars.

    Drawn for tankp and placed mirrored for tankn. Returns the cell, the x of the gate's first met3 strip and the
    well tie's met1.
    """
    cell = layout.create_cell("wl_fixed_half")
    canvas = Canvas(layout, cell)
    pitch = FIXED_W + 2 * FIXED_GAP + BAR  # the top bar of a row is the bottom bar of the next
    x0 = 1500
    rows = []
    for row in range(FIXED_ROWS):
        y0 = FIXED_GAP + BAR + row * pitch
        rows.append((y0, *mos(canvas, x0, y0, "p", FIXED_W, FIXED_L, "a" * FIXED_FINGERS, FIXED_STUB, FIXED_GAP)))
    right = rows[0][2][2]

    # WELL AND ITS TIES, ALL ON VACC
    # Sources and drains carry no current in accumulation, so each has one short contact at the middle of the
    # finger and a narrow met2 bus. Full-length contacts put 130 fF of li and met1 edge beside the gates.
    canvas.box(NWELL, 0, rows[0][0] - 600, right + 1500, rows[-1][0] + FIXED_W + 600)
    ties = [tap(canvas, "n", 300, rows[0][0], 710, rows[-1][0] + FIXED_W),
            tap(canvas, "n", right + 790, rows[0][0], right + 1200, rows[-1][0] + FIXED_W)]
    for y0, columns, island, bars in rows:
        middle = y0 + FIXED_W // 2
        canvas.box(MET2, 300, middle - 160, right + 1200, middle + 160)
        for x in columns:
            canvas.via(MET1, MET2, x - 130, middle - 160, x + 130, middle + 160)
        for tie in ties:
            canvas.via(MET1, MET2, tie[0] - 55, middle - 160, tie[2] + 55, middle + 160)

    # GATES ON MET3 STRIPS, UP TO THE RAIL
    bar_ys = sorted({bar[3] for y0, columns, island, bars in rows for bar in bars})
    strips = [x0 + SD + finger * (FIXED_L + SD) + FIXED_L // 2 for finger in range(2, FIXED_FINGERS, 8)]
    rail_y = RAIL_Y - FIXED_Y
    assert rail_y in bar_ys
    for x in strips:
        for y in bar_ys:
            canvas.via(MET1, MET2, x - 200, y - 130, x + 200, y + 130)
            canvas.via(MET2, MET3, x - 200, y - 200, x + 200, y + 200)
        canvas.box(MET3, x - 250, bar_ys[0] - 250, x + 250, bar_ys[-1] + 250)
        canvas.via(MET3, MET5, x - 710, rail_y - RAIL_W // 2, x + 710, rail_y + RAIL_W // 2)
    return cell, strips[0], ties[0]


# VARACTORS
def varactor_island(canvas, x0, y0, w, fingers):
    """A pfet varactor in its own well, gates contacted at both ends and joined by met3 strips; well, source and
    drain on a met2 bus. Returns the island's box, the bus and the x of the gate strips."""
    columns, island, bars = mos(canvas, x0, y0, "p", w, FIXED_L, "a" * fingers)
    right = island[2]
    canvas.box(NWELL, x0 - 1500, y0 - 600, right + 1500, y0 + w + 600)
    ties = [tap(canvas, "n", x0 - 1200, y0, x0 - 790, y0 + w), tap(canvas, "n", right + 790, y0, right + 1200, y0 + w)]
    bus = canvas.box(MET2, x0 - 1200, y0 + 1000, right + 1200, y0 + w - 1000)
    for x in columns:
        canvas.via(MET1, MET2, x - 130, bus[1], x + 130, bus[3])
    for tie in ties:
        canvas.via(MET1, MET2, tie[0] - 55, bus[1], tie[2] + 55, bus[3])
    bottom, top = min(bar[3] for bar in bars), max(bar[3] for bar in bars)
    strips = [x0 + SD + finger * (FIXED_L + SD) + FIXED_L // 2 for finger in range(1, fingers, 5)]
    for x in strips:
        for y in (bottom, top):
            canvas.via(MET1, MET2, x - 200, y - 130, x + 200, y + 130)
            canvas.via(MET2, MET3, x - 200, y - 200, x + 200, y + 200)
        canvas.box(MET3, x - 250, bottom - 250, x + 250, top + 250)
    return island, bus, strips, bottom, top


def varactor_band(canvas, modulation_on_gate):
    """One tank side's varactors, drawn in the band between the fixed capacitors and the bank.

    The coupling capacitors sit on the tank rail; the varactors, their bias resistors, the vmod decoupling
    capacitor and the vcm resistor lie outward of them. On the tankp side the modulation varactor's gate faces the
    tank, on the tankn side its well does. Returns the met3 of the modulation pin and the met2 of the bias line,
    which carries x, the loop's copy of vcm, and the met2 of the modulation pair's offset bias line.
    """

    # COUPLING CAPACITORS ON THE RAIL
    # The rail comes in on met5 to the fine capacitor's near edge and leaves from the modulation capacitor's far
    # edge; a met4 joint between the two plates replaces met5 over them, whose edges would still see the substrate.
    fine_plate = mim(canvas, 500, 1800, 22000, 22000)
    mod_plate = mim(canvas, 24500, 1800, 15000, 15000)
    canvas.via(MET4, MET5, fine_plate[0] + 300, RAIL_Y - RAIL_W // 2, fine_plate[0] + 2300, RAIL_Y + RAIL_W // 2)
    canvas.via(MET4, MET5, mod_plate[2] - 2300, RAIL_Y - RAIL_W // 2, mod_plate[2] - 300, RAIL_Y + RAIL_W // 2)
    canvas.box(MET4, fine_plate[2], RAIL_Y - 1750, mod_plate[0], RAIL_Y + 1750)

    # FINE VARACTOR
    # Its gate strips run down into the coupling capacitor's bottom plate, and so does the bias resistor.
    island, fine_bus, strips, bottom, top = varactor_island(canvas, 1500, 25600, 5000, 20)
    fine_heads = res(canvas, BAND_FINE_RES_X - 175, 27000, 23000)
    canvas.box(MET3, strips[0] - 250, 23900, BAND_FINE_RES_X + 250, bottom)
    canvas.via(MET1, MET3, BAND_FINE_RES_X - 250, fine_heads[0][1], BAND_FINE_RES_X + 250, fine_heads[0][1] + 500)
    canvas.box(MET3, BAND_FINE_RES_X - 250, 23900, BAND_FINE_RES_X + 250, fine_heads[0][1] + 500)

    # vfine leaves to the left, to the line that crosses the axis
    canvas.box(MET2, VFINE_X - 200, 27600, fine_bus[0], 28600)
    canvas.via(MET2, MET3, VFINE_X - 200, 27600, VFINE_X + 200, 28600)

    # MODULATION VARACTOR
    # Its bias resistor runs down to the coupling capacitor's bottom plate. The pin leaves on a met3 line that
    # keeps 1.4 um from the fine coupling capacitor and passes under the spines.
    island, mod_bus, strips, bottom, top = varactor_island(canvas, 26500, 19000, 4500, 5)
    mod_heads = res(canvas, BAND_MOD_RES_X - 175, 27000, 23000)
    canvas.box(MET1, BAND_MOD_RES_X - 130, 16800, BAND_MOD_RES_X + 130, mod_heads[0][1] + 100)
    canvas.via(MET1, MET3, BAND_MOD_RES_X - 250, 16800, BAND_MOD_RES_X + 250, 17300)
    pin = canvas.box(MET3, 23900, 19000, 24300, 57250)
    if modulation_on_gate:
        for x in strips:
            canvas.box(MET3, x - 250, 16900, x + 250, bottom)
        canvas.box(MET2, 23900, mod_bus[1], mod_bus[0], mod_bus[3])
        canvas.via(MET2, MET3, 23900, mod_bus[1], 24300, mod_bus[3])
    else:
        canvas.box(MET2, mod_bus[0], 16850, mod_bus[0] + 400, mod_bus[1])
        canvas.via(MET2, MET3, mod_bus[0], 16850, mod_bus[0] + 400, 17350)
        canvas.box(MET3, 23900, top, strips[-1] + 250, top + 500)

    # VMOD DECOUPLING
    plate = mim(canvas, 2000, 60000, 30000, 30000)
    canvas.via(MET3, MET4, 23700, 56750, 24500, 57250)
    canvas.box(MET4, 23700, 56750, 24500, plate[1] + 300)
    canvas.box(MET3, VSS_X - 350, 74000, 2000, 76000)
    canvas.via(MET1, MET3, VSS_X - 350, 74000, VSS_X + 350, 76000)

    # BIAS LINES AND VCM
    # The fine resistor's top on the bias line (x), the modulation resistor's on the line of its offset bias
    # (modbp on the tankp side, modbn on the tankn side), and the 115 um resistor from vmod along the band's far
    # edge, whose vcm end runs on met2 from the axis, where it meets the other side's, up to the vcm line along the
    # bank, which passes under the bias line. No met3 fits between the band's and the bank's capacitors.
    canvas.via(MET1, MET2, fine_heads[1][0] - 55, BIAS_LINE_Y - 200, fine_heads[1][2] + 55, BIAS_LINE_Y + 200)
    canvas.box(MET1, mod_heads[1][0], mod_heads[1][3] - 500, mod_heads[1][2], MODBP_LINE_Y + 200)
    canvas.via(MET1, MET2, mod_heads[1][0] - 55, MODBP_LINE_Y - 200, mod_heads[1][2] + 55, MODBP_LINE_Y + 200)
    offset_line = canvas.box(MET2, MODB_X - 200, MODBP_LINE_Y - 200, BAND_VCM_RES_X + 1000, MODBP_LINE_Y + 200)
    line = canvas.box(MET2, VCM_X - 200, BIAS_LINE_Y - 200, BAND_VCM_RES_X + 1000, BIAS_LINE_Y + 200)
    canvas.via(MET2, MET3, VCM_X - 200, BIAS_LINE_Y - 200, VCM_X + 200, BIAS_LINE_Y + 200)
    heads = res(canvas, BAND_VCM_RES_X - 175, 14000, VCM_RES_L)
    x = VCM_RISER_X
    canvas.via(MET1, MET2, heads[0][0] - 55, heads[0][1], heads[0][2] + 55, heads[0][1] + 500)
    canvas.box(MET2, heads[0][0] - 55, heads[0][1], x + 200, heads[0][1] + 500)
    canvas.box(MET2, x - 200, -200, x + 200, VCM_LINE_Y + 200)
    y = heads[1][3] - 500
    canvas.via(MET1, MET4, heads[1][0] - 200, y - 500, heads[1][2] + 200, y)
    canvas.box(MET4, 36000, y - 500, heads[1][2] + 200, y)
    canvas.box(MET4, 36000, plate[3] + 1200, 36500, y)
    canvas.box(MET4, plate[2] - 500, plate[3] + 1200, 36500, plate[3] + 1700)
    canvas.box(MET4, plate[2] - 500, plate[3] - 300, plate[2], plate[3] + 1700)
    return pin, line, offset_line


BAND_FINE_EDGE = 3000           # where the met5 rail ends on the fine coupling capacitor's top plate
BAND_MOD_EDGE = 37000           # and where it starts again on the modulation coupling capacitor's
BAND_FINE_RES_X = 21200
BAND_MOD_RES_X = 35300
BAND_VCM_RES_X = 40500
VCM_RES_L = 115000
BIAS_LINE_Y = 51000             # the bands' bias line (x) and its run along the bank
VCM_LINE_Y = 50000              # vcm along the bank, under the bias line
MODBP_LINE_Y = 58000            # each band's offset bias line, and modbp's run along the bank
MODBN_LINE_Y = 58800            # modbn along the bank on the tankp side, to its crossing of the axis
MODB_X = -1100                  # modbn's met3 across the axis, 1.35 um from the fine capacitors' capm
VCM_RISER_X = BAND_VCM_RES_X + 800  # vcm's met2 from the axis, beside the vcm resistor
VCM_X = -3000                   # met3 lines in the channel between the fixed capacitors and the band
VFINE_X = -2000
VSS_X = -650


# BANK DRIVERS
VOFF_Y = -21000                 # top of the off drivers, which sit in a well of their own on voff
VOFF_TAP = -30410
OFF_DRIVERS = {4: (8000, 7), 3: (8000, 4), 2: (8000, 2), 1: (8000, 1), 0: (4000, 1)}   # xds*p: finger width, fingers
OFF_L = 350                     # the low-threshold pfet's shortest gate
LEVEL_X = 3000                  # the on driver's place in a slice
OFF_X = LEVEL_X - OFF_L - 290   # the off driver's, so that its first drain lines up with the on driver's


def driver_slice(canvas, x, bit):
    """Inverter to bb, inverter to the switch gate g, and the pair that sets sb to voff or von, for one bit.

    Returns the met4 of the bit's input."""
    invert_x, gate_x, level_x = x, x + 1500, x + LEVEL_X
    for x0 in (invert_x, gate_x, level_x):
        mos(canvas, x0, -15000, "n", 1000, 150, "b")
    invert = [invert_x + 145, invert_x + 585]
    gate = [gate_x + 145, gate_x + 585]
    level = [level_x + 145, level_x + 585]
    for x0 in (invert_x, gate_x):
        mos(canvas, x0, -18030, "p", 2000, 150, "t")

    # supplies of the two inverters
    for column in (invert[0], gate[0]):
        canvas.box(MET1, column - 130, -14100, column + 130, -13295)
        canvas.box(MET1, column - 130, -18795, column + 130, -17900)

    # bb to the second inverter's gate
    canvas.via(MET1, MET2, invert[1] - 130, -14700, invert[1] + 130, -14300)
    canvas.via(MET1, MET2, invert[1] - 130, -17230, invert[1] + 130, -16830)
    canvas.box(MET2, invert[1] - 130, -17230, invert[1] + 130, -14300)
    canvas.box(MET1, gate_x - 400, -15645, gate_x + 200, -15385)
    canvas.via(MET1, MET2, gate_x - 400, -15715, gate_x, -15315)
    canvas.box(MET2, invert[1] - 130, -15715, gate_x, -15315)

    # g up to its bus on met3
    bus = GATE_BUS_Y - bit * BUS_PITCH
    canvas.via(MET1, MET2, gate[1] - 130, -14700, gate[1] + 130, -14300)
    canvas.via(MET1, MET2, gate[1] - 130, -17230, gate[1] + 130, -16830)
    canvas.box(MET2, gate[1] - 130, -17230, gate[1] + 130, -12500)
    canvas.via(MET2, MET3, gate[1] - 250, -12750, gate[1] + 250, -12250)
    canvas.box(MET3, gate[1] - 250, -12500, gate[1] + 250, bus)
    canvas.via(MET1, MET3, gate[1] - 250, bus - 250, gate[1] + 250, bus + 250)

    # OFF DRIVER
    # A low-threshold pfet under the band of lvtn that drivers() draws over all five. Its first drain column lines
    # up with the on driver's drain, so that sb rises on one met2 line.
    width, fingers = OFF_DRIVERS[bit]
    off, _, off_bars = mos(canvas, x + OFF_X, VOFF_Y - width, "p", width, OFF_L, "t" * fingers)
    middle = VOFF_Y - width // 2
    drains = off[1::2]
    for column in drains:
        canvas.via(MET1, MET2, column - 130, middle - 200, column + 130, middle + 200)
    canvas.box(MET2, drains[0] - 130, middle - 200, drains[-1] + 130, middle + 200)
    for column in off[0::2]:
        canvas.box(MET1, column - 130, VOFF_TAP + 75, column + 130, VOFF_Y - width)

    # sb up to its line on met3
    line = SB_LINE_Y - bit * BUS_PITCH
    canvas.via(MET1, MET2, level[0] - 130, -14700, level[0] + 130, -14300)
    canvas.box(MET2, level[0] - 130, middle, level[0] + 130, -12500)
    canvas.via(MET2, MET3, level[0] - 250, -12750, level[0] + 250, -12250)
    canvas.box(MET3, level[0] - 250, -12500, level[0] + 250, line)
    canvas.via(MET2, MET3, level[0] - 250, line - 250, level[0] + 250, line + 250)

    # source of the on driver to the von line on met4
    canvas.via(MET1, MET4, level[1] - 130, -14770, level[1] + 400, -14230)

    # input b to the first inverter and the on driver, and down a met2 strap to the off driver
    # The on driver's pad sits halfway between the g and sb risers, 140 nm clear of each.
    for left, right in ((invert_x - 500, invert_x), (level_x - 640, level_x - 125)):
        canvas.box(MET1, left, -15645, right + 325, -15385)
        canvas.via(MET1, MET4, left, -15765, right, -15265)
    _, first, last, y = off_bars[0]
    canvas.box(MET1, level_x - 640, y - 130, last, y + 130)
    canvas.via(MET1, MET2, level_x - 640, y - 130, level_x - 320, y + 130)
    canvas.box(MET2, level_x - 640, y - 130, level_x - 380, -15500)
    return canvas.box(MET4, invert_x - 500, -15765, level_x - 125, -15265)


def drivers(canvas):
    """The five driver slices with their rails; returns the pins and the met1 of the vdd, voff and ground taps."""
    pins = {}
    for slot in range(BITS):
        bit = BITS - 1 - slot
        line = driver_slice(canvas, DRIVER_X + slot * SLICE, bit)
        pins[f"b{bit}"] = (MET4, (line[0] + line[2]) // 2, -15515)

    # LOW THRESHOLD
    # one lvtn band over the five off drivers, 180 nm beyond their gates, since two of them lie 730 nm apart
    canvas.box(LVTN, DRIVER_X + OFF_X - 180, VOFF_Y - max(w for w, _ in OFF_DRIVERS.values()) - 180, DRIVER_END, VOFF_Y + 180)

    # RAILS OF THE DRIVERS
    canvas.box(NWELL, DRIVER_X - 1000, -19180, DRIVER_END, -15850)
    canvas.box(NWELL, DRIVER_X - 1000, VOFF_TAP - 180, DRIVER_END, VOFF_Y + 180)
    vdd = tap(canvas, "n", DRIVER_X - 800, -19000, DRIVER_END - 200, -18590)
    voff = tap(canvas, "n", DRIVER_X - 800, VOFF_TAP, DRIVER_END - 200, VOFF_TAP + 410)
    ground = tap(canvas, "p", DRIVER_X - 800, -13500, DRIVER_END - 200, -13090)
    canvas.box(MET1, DRIVER_X - 1500, ground[1], LEVEL_VSS_X + 500, ground[3])
    canvas.via(MET1, MET3, DRIVER_X - 1450, -3355, DRIVER_X - 950, -2855)
    canvas.via(MET1, MET3, DRIVER_X - 1450, -13545, DRIVER_X - 950, -13045)
    canvas.box(MET3, DRIVER_X - 1450, -13545, DRIVER_X - 950, -2855)
    canvas.box(MET4, DRIVER_X - 500, -14770, VON_X + 250, -14230)
    pins["vdd"] = (MET1, DRIVER_X, (vdd[1] + vdd[3]) // 2)
    for bit in range(BITS):
        y = GATE_BUS_Y - bit * BUS_PITCH
        canvas.box(MET1, BANK_END - 400, y - 200, DRIVER_END, y + 200)
        y = SB_LINE_Y - bit * BUS_PITCH
        strip = BANK_END + 500 + bit * BUS_PITCH
        canvas.box(MET2, strip - 200, y - 200, DRIVER_END, y + 200)
        canvas.via(MET2, MET3, strip - 200, y - 200, strip + 200, y + 200)
    return pins, vdd, voff, ground


# BANK LEVELS
def level_divider(canvas, vdd, voff, ground):
    """xrlv1 to xrlv3 in a column beside the drivers, and the voff and von capacitors below the drivers."""
    (w1, l1), (w2, l2), (w3, l3) = LEVEL_DIVIDER
    voff_y = VOFF_Y - l1
    von_y = voff_y - l2
    upper = res(canvas, DIVIDER_X + 700 - w1 // 2, voff_y, l1, w1)
    middle = res(canvas, DIVIDER_X + 3200 - w2 // 2, von_y, l2, w2)
    lower = res(canvas, DIVIDER_X + 5900, von_y - l3, l3, w3)

    # vdd from the drivers' well tie, voff to the off drivers' well tie
    canvas.box(MET1, vdd[2] - 100, vdd[1], upper[1][2], vdd[3])
    canvas.box(MET1, upper[1][0], upper[1][3] - 100, upper[1][2], vdd[3])
    canvas.box(MET1, voff[2] - 100, voff[1], upper[0][2], voff[3])
    canvas.box(MET1, upper[0][0], voff[1], upper[0][2], upper[0][1] + 100)

    # taps of the divider
    canvas.box(MET1, upper[0][0], voff_y - 250, middle[1][2], voff_y + 250)
    canvas.box(MET1, middle[0][0], von_y - 250, lower[1][0] + 500, von_y + 250)
    canvas.box(MET1, lower[0][0], lower[0][1], LEVEL_VSS_X + 500, lower[0][1] + 500)
    canvas.via(MET1, MET3, LEVEL_VSS_X - 500, lower[0][1], LEVEL_VSS_X + 500, lower[0][1] + 500)
    canvas.via(MET1, MET3, LEVEL_VSS_X - 500, ground[1] - 120, LEVEL_VSS_X + 500, ground[3] + 120)

    # CAPACITORS
    # voff and von come down on met4 to the top plates; the bottom plates reach the vss line on met3 tabs.
    bottom = None
    for net_x, y, level_y in ((VOFF_X, -64000, voff_y), (VON_X, -96000, von_y)):
        plate = mim(canvas, DRIVER_X + 400, y, 30000, 30000)
        canvas.via(MET1, MET4, net_x - 250, level_y - 250, net_x + 250, level_y + 250)
        top = -14500 if net_x == VON_X else level_y
        canvas.box(MET4, net_x - 250, plate[3] - 6000, net_x + 250, top)
        canvas.box(MET4, plate[2] - 300, plate[3] - 6000, net_x + 250, plate[3] - 5500)
        canvas.box(MET3, plate[2], y + 14000, LEVEL_VSS_X + 500, y + 16000)
        bottom = y
    canvas.box(MET3, LEVEL_VSS_X - 500, bottom, LEVEL_VSS_X + 500, ground[3] + 120)


# FIXED-CAPACITOR BIAS
def acc_bias(layout):
    """The loop that holds vacc a set drop below vdd, with its capacitors and the vcm capacitor.

    Drawn with its origin at (ACC_X, ACC_Y) of wl_tank; the ibias and vdd spines and vcm arrive at its left edge,
    x leaves there for the varactors' bias line, and vacc leaves downward to the tank's axis."""
    cell = layout.create_cell("wl_acc_bias")
    canvas = Canvas(layout, cell)
    pins = {}
    ibias_y, vdd_y = IBIAS_Y - ACC_Y, VDD_SPINE_Y - ACC_Y

    # SUBSTRATE TIES
    # The second tie keeps the top of the sink pair within 15 um of a tap (LU.2).
    ground = tap(canvas, "p", -2200, 0, 64200, 410)
    for x in (-2000, 61000):
        canvas.box(MET1, x - 130, -7025, x + 130, ground[3])
    upper = tap(canvas, "p", 13000, 23000, 64200, 23410)
    canvas.via(MET1, MET3, 63200, upper[1] - 100, 64200, upper[3] + 100)

    # DEVICES
    tail, _, tail_bars = mos(canvas, 1500, 1500, "n", 2000, 500, "t")
    pair, _, pair_bars = mos(canvas, 4000, 1500, "n", 4000, 1000, "ttbb")
    sink_w, sink_fingers = ACC_SINK
    sink, _, sink_bars = mos(canvas, 13000, 1500, "n", sink_w, 4000, "t" * (2 * sink_fingers + ACC_OFFSET_FINGERS))
    load, _, load_bars = mos(canvas, 4000, 25000, "p", 4000, 1000, "bbbb")
    mirror_w, mirror_fingers = ACC_MIRROR
    mirror, mirror_box, mirror_bars = mos(canvas, 13000, 25000, "p", mirror_w, 2000,
                                          "b" * (2 * mirror_fingers + ACC_OFFSET_FINGERS))
    # The offset copies take the last fingers of each island, on its last drain column.
    sink_paired, mirror_paired = 2 * sink_fingers, 2 * mirror_fingers
    well_y = 25000 + max(mirror_w, 4000) + 1500
    well = tap(canvas, "n", 4000, well_y, mirror_box[2], well_y + 410)
    canvas.box(NWELL, 3820, 24820, mirror_box[2] + 180, well_y + 590)

    # sources to the substrate tie and to the well tie
    for x in [tail[0]] + sink[0::2]:
        canvas.box(MET1, x - 130, ground[1], x + 130, 1500)
    for x in load[0::2]:
        canvas.box(MET1, x - 130, 29000, x + 130, well[3])
    for x in mirror[0::2]:
        canvas.box(MET1, x - 130, 25000 + mirror_w, x + 130, well[3])

    # atail: the tail's drain and the pair's sources on met3
    for x in [tail[1]] + pair[0::2]:
        canvas.via(MET1, MET3, x - 200, 2300, x + 200, 2700)
    canvas.box(MET3, tail[1] - 200, 2300, pair[-1] + 200, 2700)

    # amir: drains of xain1 and xamir1, gates of the load
    x = pair[1]
    canvas.via(MET1, MET2, x - 130, 3300, x + 130, 3700)
    canvas.via(MET1, MET2, x - 200, load_bars[0][3] - 130, x + 200, load_bars[0][3] + 130)
    canvas.via(MET1, MET2, x - 130, 26800, x + 130, 27200)
    canvas.box(MET2, x - 130, 3300, x + 130, 27200)

    # aout: drains of xain2 and xamir2, gates of the mirror, top plate of xacomp
    x = pair[3]
    canvas.via(MET1, MET2, x - 130, 3300, x + 130, 3700)
    canvas.via(MET1, MET2, x - 130, 26800, x + 130, 27200)
    canvas.box(MET2, x - 130, 3300, x + 130, 30700)
    _, first, last, y = mirror_bars[0]
    canvas.box(MET2, x - 130, y - 200, first + 460, y + 200)
    canvas.via(MET1, MET2, first + 60, y - 130, first + 460, y + 130)
    canvas.via(MET2, MET4, x - 200, 30300, x + 200, 30700)
    canvas.box(MET4, x - 200, 30300, x + 200, ACC_CAP_Y + 400)

    # adn: drains of xacopy and xadn, gates of xadn and xasink
    _, first, last, y = sink_bars[0]
    for x in sink[1:sink_paired:4]:
        canvas.box(MET1, x - 130, 1500 + sink_w, x + 130, y + 130)
    strap_y = 25000 + mirror_w - 2000
    for x in mirror[3:mirror_paired:4]:
        canvas.via(MET1, MET2, x - 130, strap_y - 200, x + 130, strap_y + 200)
    canvas.box(MET2, mirror[3] - 130, strap_y - 200, mirror[mirror_paired - 1] + 130, strap_y + 200)
    x = mirror[3]
    canvas.via(MET2, MET3, x - 200, strap_y - 200, x + 200, strap_y + 200)
    canvas.box(MET3, x - 200, y - 200, x + 200, strap_y + 200)
    canvas.via(MET1, MET3, x - 200, y - 200, x + 200, y + 200)

    # RESISTORS
    # rd1 to rd3 (vdd down to vacc) beside rx1 and rx2 (x down to vss), all of one kind so that vacc tracks vdd,
    # and the pair's offsets roffp (modbp down to x) and roffn (modbn down to x) of the same kind
    heads = [res(canvas, x - 175, 27080, ACC_RES_L) for x in ACC_RES_X]
    (rd1, rd2, rd3, rx1, rx2, roffp, roffn) = heads
    canvas.box(MET1, rd1[0][0], rd1[0][1], rd2[0][2], rd1[0][1] + 370)
    canvas.box(MET1, rd2[1][0], rd2[1][3] - 370, rd3[1][2], rd2[1][3])
    canvas.box(MET1, rx1[1][0], rx1[1][3] - 370, rx2[1][2], rx1[1][3])

    # x: drains of xasrc, gate of xain1, top of rx1, bottoms of roffp and roffn
    x_y = 26600
    for x in mirror[1:mirror_paired:4]:
        canvas.via(MET1, MET2, x - 130, x_y - 200, x + 130, x_y + 200)
    canvas.box(MET2, 10800, x_y - 200, roffn[0][2], x_y + 200)
    for bottom in (rx1[0], roffp[0], roffn[0]):
        canvas.via(MET1, MET2, bottom[0], x_y - 200, bottom[2], x_y + 200)
    canvas.via(MET2, MET3, 10800, x_y - 200, 11200, x_y + 200)
    _, first, last, y = pair_bars[0]
    canvas.box(MET3, 10800, y - 200, 11200, ACC_BIAS_Y + 200)
    canvas.via(MET1, MET3, 10750, y - 200, 11250, y + 200)
    canvas.box(MET1, first, y - 130, 11250, y + 130)
    # and out at the left edge on met2 to the varactors' bias line
    canvas.via(MET2, MET3, 10800, ACC_BIAS_Y - 200, 11200, ACC_BIAS_Y + 200)
    canvas.box(MET2, -1500, ACC_BIAS_Y - 200, 11200, ACC_BIAS_Y + 200)
    pins["x"] = (MET2, -1000, ACC_BIAS_Y)

    # vacc: drains of xasink, bottom of rd3, top plate of xcacc, and down to the axis
    vacc_x = sink[3:sink_paired:4][-1]
    for x in sink[3:sink_paired:4]:
        canvas.via(MET1, MET2, x - 130, 11300, x + 130, 11700)
    canvas.box(MET2, sink[3] - 130, 11300, vacc_x + 200, 11700)
    canvas.via(MET2, MET4, vacc_x - 200, 11300, vacc_x + 200, 11700)
    y = rd3[0][1] + 70
    canvas.via(MET1, MET2, rd3[0][0], y, rd3[0][2], y + 400)
    canvas.box(MET2, rd3[0][0], y, vacc_x + 200, y + 400)
    canvas.via(MET2, MET4, vacc_x - 200, y, vacc_x + 200, y + 400)
    canvas.box(MET4, vacc_x - 200, -ACC_Y - 250, vacc_x + 200, ACC_CAP_Y + 400)
    pins["vacc"] = (MET4, vacc_x, -ACC_Y)

    # modbp: the last mirror column up on met3 over the well tie, and the top of roffp, out at the left edge on
    # met2; modbn: the last sink column up on met3, then on met1 under the vcm and modbp lines. Both risers stop
    # at least 2.8 um short of the capacitors' plates.
    x = mirror[mirror_paired + 1]
    canvas.via(MET1, MET3, x - 200, 33600, x + 200, 34000)
    canvas.box(MET3, x - 150, 33600, x + 150, 46900)
    canvas.via(MET2, MET3, x - 200, 46500, x + 200, 46900)
    canvas.box(MET2, x - 200, 46500, x + 200, ACC_MODBP_Y + 200)
    x = sink[sink_paired + 1]
    canvas.via(MET1, MET3, x - 200, 11300, x + 200, 11700)
    canvas.box(MET3, x - 150, 11300, x + 150, 45500)
    canvas.via(MET1, MET3, x - 200, 45100, x + 200, 45500)
    canvas.box(MET1, x - 130, 45100, x + 130, ACC_MODBN_Y + 200)
    canvas.via(MET1, MET2, x - 130, ACC_MODBN_Y - 200, x + 130, ACC_MODBN_Y + 200)
    for name, top, line_y in (("modbp", roffp[1], ACC_MODBP_Y), ("modbn", roffn[1], ACC_MODBN_Y)):
        canvas.box(MET1, top[0], top[3] - 500, top[2], line_y + 200)
        canvas.via(MET1, MET2, top[0] - 55, line_y - 200, top[2] + 55, line_y + 200)
        canvas.box(MET2, -1500, line_y - 200, top[2] + 55, line_y + 200)
        pins[name] = (MET2, -1000, line_y)

    # vss: bottom of rx2 to the vss line at the right edge
    canvas.via(MET1, MET2, rx2[0][0], y, rx2[0][2], y + 400)
    canvas.box(MET2, rx2[0][0], y, 64200, y + 400)
    canvas.via(MET2, MET3, 63300, y, 64100, y + 400)

    # vdd: the spine to the well tie, the well tie to the top of rd1
    canvas.box(MET4, -1500, vdd_y - 250, 12250, vdd_y + 250)
    canvas.box(MET4, 11750, vdd_y - 250, 12250, well[3] + 120)
    canvas.via(MET1, MET4, 11750, well[1] - 120, 12250, well[3] + 120)
    canvas.box(MET1, well[2] - 100, well[1], rd1[1][2], well[3])
    canvas.box(MET1, rd1[1][0], well[1], rd1[1][2], rd1[1][1] + 100)
    pins["vdd"] = (MET4, -1000, vdd_y)

    # ibias: the spine to the tail's gate
    _, first, last, y = tail_bars[0]
    canvas.via(MET1, MET4, first - 35, y - 200, last + 35, y + 200)
    canvas.box(MET4, -800, y - 200, last + 35, y + 200)
    canvas.box(MET4, -800, y - 200, -300, ibias_y + 250)
    canvas.box(MET4, -1500, ibias_y - 250, -300, ibias_y + 250)
    pins["ibias"] = (MET4, -1000, ibias_y)

    # vcm: the pair's other gates, in at the left edge and out at the right edge on met2, up to xccm on met4
    _, first, last, y = pair_bars[1]
    x = (first + last) // 2
    canvas.via(MET1, MET3, x - 200, y - 200, x + 200, y + 200)
    canvas.box(MET3, x - 200, y - 150, 50150, y + 150)
    canvas.box(MET3, 49850, y - 150, 50150, ACC_VCM_Y + 200)
    canvas.via(MET2, MET3, 49800, ACC_VCM_Y - 200, 50200, ACC_VCM_Y + 200)
    canvas.box(MET2, -1500, ACC_VCM_LEFT_Y - 200, 50200, ACC_VCM_LEFT_Y + 200)
    canvas.via(MET2, MET3, 49800, ACC_VCM_LEFT_Y - 200, 50200, ACC_VCM_LEFT_Y + 200)
    canvas.box(MET2, 49800, ACC_VCM_Y - 200, 66000, ACC_VCM_Y + 200)
    canvas.via(MET2, MET4, 65250, ACC_VCM_Y - 200, 65750, ACC_VCM_Y + 200)
    pins["vcm"] = (MET2, -1000, ACC_VCM_LEFT_Y)

    # CAPACITORS
    # xacomp and xcacc share one bottom plate; a met3 line at the right edge takes it and xccm's to the tie.
    comp = mim(canvas, 1000, ACC_CAP_Y, 30000, 30000)
    acc = mim(canvas, 33000, ACC_CAP_Y, 30000, 30000)
    canvas.box(MET3, 31200, ACC_CAP_Y - 200, 32800, ACC_CAP_Y + 30200)
    common = mim(canvas, 43000, ACC_CAP_Y + 33000, 20000, 20000)
    canvas.box(MET3, 63200, -100, 64200, ACC_CAP_Y + 53200)
    canvas.via(MET1, MET3, 63200, -100, 64200, 510)
    y = (common[1] + common[3]) // 2
    canvas.box(MET4, 65250, ACC_VCM_Y - 200, 65750, y + 250)
    canvas.box(MET4, common[2] - 300, y - 250, 65750, y + 250)
    pins["vss"] = (MET1, 0, 205)
    return cell, pins


# TANK
BANK_X = 42500                  # the varactor band lies between the fixed capacitors and the bank
BANK_END = BANK_X + BANK_COLUMNS * UNIT_PITCH
DRIVER_X = BANK_END + 6000
SLICE = 5500
DRIVER_END = DRIVER_X + BITS * SLICE
SB_LINE_Y = -7800
DIVIDER_X = DRIVER_END + 3000
LEVEL_DIVIDER = [(350, 2150), (350, 4650), (5730, 7250)]       # width and length of xrlv1, xrlv2, xrlv3
VOFF_X = DIVIDER_X + 1750       # met4 of voff down to its capacitor
VON_X = DIVIDER_X + 4750        # met4 of von from the drivers down to its capacitor
LEVEL_VSS_X = DIVIDER_X + 14000
ACC_X, ACC_Y = DRIVER_X + 1000, 10000
ACC_SINK = (20000, 4)           # xadn and xasink: finger width and fingers each, l = 4 um
ACC_MIRROR = (10000, 4)         # xasrc and xacopy: 4 fingers of 10 um each for the schematic's 8 of 5 um, l = 2 um
ACC_RES_L = 17000
ACC_OFFSET_FINGERS = 2          # xoffp and xoffn, half of xasrc and of xadn
ACC_RES_X = [37500, 40000, 42500, 45000, 47500, 52500, 55000]   # rd1, rd2, rd3, rx1, rx2, roffp, roffn
ACC_CAP_Y = 50000
ACC_VCM_Y = 47000
ACC_BIAS_Y = BIAS_LINE_Y - ACC_Y
ACC_VCM_LEFT_Y = VCM_LINE_Y - ACC_Y
ACC_MODBP_Y = MODBP_LINE_Y - ACC_Y
ACC_MODBN_Y = MODBN_LINE_Y - ACC_Y


def tank(layout):
    cell = layout.create_cell("wl_tank")
    canvas = Canvas(layout, cell)
    pins = {}
    bank_cell, bank_pins = bank(layout)
    cell.insert(db.CellInstArray(bank_cell.cell_index(), db.Trans(BANK_X, 0)))
    fixed_cell, strip, tie = fixed_half(layout)
    fixed_x = -(fixed_cell.bbox().right + 4000)
    cell.insert(db.CellInstArray(fixed_cell.cell_index(), db.Trans(fixed_x, FIXED_Y)))
    cell.insert(db.CellInstArray(fixed_cell.cell_index(), db.Trans(db.Trans.M0, fixed_x, -FIXED_Y)))

    for flip, net in ((False, "tankp"), (True, "tankn")):
        side = Canvas(layout, cell, flip)
        sign = -1 if flip else 1

        # TANK RAIL
        # met5 from the fixed capacitors to the fine coupling capacitor, and from the modulation coupling
        # capacitor over the first dummy to the bank's first unit; met4 joins the plates in between.
        side.box(MET5, fixed_x + strip - 710, RAIL_Y - RAIL_W // 2, BAND_FINE_EDGE, RAIL_Y + RAIL_W // 2)
        side.box(MET5, BAND_MOD_EDGE, RAIL_Y - RAIL_W // 2, BANK_X + UNIT_PITCH + UNIT_MIM - 500, RAIL_Y + RAIL_W // 2)
        pins[net] = (MET5, fixed_x + strip, sign * RAIL_Y)
        pin, line, offset_line = varactor_band(side, not flip)
        pins["vmodn" if flip else "vmodp"] = (MET3, (pin[0] + pin[2]) // 2, sign * 38000)

    # CHANNEL BESIDE THE FIXED CAPACITORS
    # vcm and vfine cross the axis here on met3, and a met1 line takes vss to the decoupling capacitors and,
    # along the axis, to the bank's substrate tie.
    canvas.box(MET3, VCM_X - 200, -BIAS_LINE_Y - 200, VCM_X + 200, BIAS_LINE_Y + 200)
    canvas.box(MET3, VFINE_X - 200, -94500, VFINE_X + 200, 28600)
    canvas.box(MET1, VSS_X - 350, -127000, VSS_X + 350, 127000)
    canvas.box(MET1, VSS_X - 350, -200, BANK_X - 600, 200)
    canvas.box(MET1, BANK_X - 1000, -200, BANK_X - 600, 3310)
    pins["vss"] = (MET1, BANK_X + bank_pins["vss"][1], bank_pins["vss"][2])

    # VFINE DECOUPLING
    # one capacitor, on the tankn side outward of its vmod capacitor
    plate = mim(canvas, 2000, -126000, 30000, 30000)
    canvas.via(MET3, MET4, VFINE_X - 400, -94500, VFINE_X + 400, -93500)
    canvas.box(MET4, VFINE_X - 400, -94500, 5000, -93500)
    canvas.box(MET4, 3000, plate[3] - 300, 5000, -93500)
    canvas.box(MET3, VSS_X - 350, -110000, 2000, -108000)
    canvas.via(MET1, MET3, VSS_X - 350, -110000, VSS_X + 350, -108000)
    pins["vfine"] = (MET4, 17000, -111000)

    # SUBSTRATE RAILS
    end = ACC_X + 62000
    for sign in (1, -1):
        canvas.box(MET1, BANK_END - 1000, sign * 2975, end, sign * 3235)
    canvas.box(MET1, end - 260, -3235, end, 3235)

    # DRIVERS AND BIAS
    driver_pins, vdd, voff, ground = drivers(canvas)
    pins.update(driver_pins)
    level_divider(canvas, vdd, voff, ground)
    bias_cell, bias_pins = acc_bias(layout)
    cell.insert(db.CellInstArray(bias_cell.cell_index(), db.Trans(ACC_X, ACC_Y)))
    pins["ibias"] = (MET4, ACC_X + bias_pins["ibias"][1], ACC_Y + bias_pins["ibias"][2])

    # the bias line (x), modbp and vcm along the bank to the bias, on the tankp side; modbn along the bank beside
    # modbp and across the axis to the tankn band's offset line
    canvas.box(MET2, line[2] - 500, line[1], ACC_X + bias_pins["x"][1], line[3])
    canvas.box(MET2, offset_line[2] - 500, offset_line[1], ACC_X + bias_pins["modbp"][1], offset_line[3])
    canvas.box(MET2, MODB_X - 200, MODBN_LINE_Y - 200, ACC_X + bias_pins["modbn"][1], MODBN_LINE_Y + 200)
    canvas.via(MET2, MET3, MODB_X - 200, MODBN_LINE_Y - 200, MODB_X + 200, MODBN_LINE_Y + 200)
    canvas.box(MET3, MODB_X - 150, -MODBP_LINE_Y - 200, MODB_X + 150, MODBN_LINE_Y + 200)
    canvas.via(MET2, MET3, MODB_X - 200, -MODBP_LINE_Y - 200, MODB_X + 200, -MODBP_LINE_Y + 200)
    canvas.box(MET2, VCM_RISER_X - 200, VCM_LINE_Y - 200, ACC_X + bias_pins["vcm"][1], VCM_LINE_Y + 200)

    # vacc from the bias along the axis to the fixed capacitors' well ties
    canvas.box(MET1, fixed_x + tie[0], -FIXED_Y - tie[3], fixed_x + tie[2], FIXED_Y + tie[3])
    tie_x = fixed_x + (tie[0] + tie[2]) // 2
    canvas.via(MET1, MET4, tie_x - 250, -250, tie_x + 250, 250)
    canvas.box(MET4, tie_x - 250, -250, ACC_X + bias_pins["vacc"][1] + 200, 250)

    # SPINES
    # ibias and vdd reach the bias from the core beside the tankp side's fixed capacitors, vdd the drivers'
    # well tie beside the tankn side's.
    for y in (IBIAS_Y, VDD_SPINE_Y):
        canvas.box(MET4, fixed_x, y - 250, ACC_X - 1000, y + 250)
    canvas.box(MET4, fixed_x, -VDD_SPINE_Y - 250, DRIVER_X - 200, -VDD_SPINE_Y + 250)
    canvas.box(MET4, DRIVER_X - 700, -VDD_SPINE_Y - 250, DRIVER_X - 200, vdd[3])
    canvas.via(MET1, MET4, DRIVER_X - 700, vdd[1] - 120, DRIVER_X - 200, vdd[3] + 120)
    return cell, pins


# VCO
def vco(layout):
    cell = layout.create_cell("wl_vco")
    canvas = Canvas(layout, cell)
    core_cell, core_pins = core(layout)
    tank_cell, tank_pins = tank(layout)
    for own, pins in ((core_cell, core_pins), (tank_cell, tank_pins)):
        for name, (layer, x, y) in pins.items():
            if layer:
                Canvas(layout, own).label(layer, name, x, y)

    # PLACEMENT
    # The tank is turned so that its axis runs up from the middle of the core's pair.
    cell.insert(db.CellInstArray(tank_cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    tank_bottom = tank_cell.bbox().left
    _, middle, top = core_pins["middle"]
    core_x, core_y = -middle, tank_bottom - 3000 - top
    cell.insert(db.CellInstArray(core_cell.cell_index(), db.Trans(core_x, core_y)))
    pins = {name: (layer, x + core_x, y + core_y) for name, (layer, x, y) in core_pins.items() if name in ("ibias", "en")}
    pins.update({name: (layer, -y, x) for name, (layer, x, y) in tank_pins.items()
                 if name in ("vmodp", "vmodn", "vfine") or name[0] == "b"})

    # TANK NODES
    # The core's met3 ends on the first met3 strip of the fixed capacitors, which has its stack to the rail.
    strip = tank_pins["tankp"][1]
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x = sign * CORE_TANK_X
        canvas.box(MET3, x - 185, core_y + top - 500, x + 185, strip)
        pins[net] = (MET5, sign * RAIL_Y, strip + 1500)

    # SUBSTRATE
    # up the gap on the axis between the two fixed capacitor blocks, clear of the vacc stack
    ground_y = core_y + core_pins["vss_top"][2]
    canvas.via(MET1, MET2, 400, ground_y - 200, 800, ground_y + 200)
    canvas.box(MET2, 400, ground_y - 200, 800, -2300)
    canvas.box(MET2, -3305, -2700, 800, -2300)
    canvas.box(MET2, -3305, -2700, -2905, -300)
    canvas.via(MET1, MET2, -3235, -700, -2975, -300)
    pins["vss"] = (MET2, 600, ground_y + 2000)

    # SUPPLY AND IBIAS
    # The core's rail joins the two vdd spines of wl_tank. ibias climbs out of the core on met3 and joins its own
    # spine.
    supply_y = core_y + core_pins["vdd"][2]
    for sign in (1, -1):
        canvas.box(MET4, sign * VDD_SPINE_Y - 250, supply_y - 500, sign * VDD_SPINE_Y + 250, tank_bottom + 500)
    pins["vdd"] = (MET4, VDD_SPINE_Y, supply_y + 2000)
    _, x, y = core_pins["ibias_top"]
    x, y = x + core_x, y + core_y
    canvas.via(MET3, MET4, x - 200, y - 400, x + 200, y)
    canvas.box(MET4, x - 250, y - 400, x + 250, tank_bottom + 500)

    for name, (layer, x, y) in pins.items():
        canvas.label(layer, name, x, y)
    return cell


# DEVICE CHECKS
def device_cells(layout):
    """One cell for each device kind, to be matched alone against a one-device schematic."""
    cell = layout.create_cell("dev_nfet")
    canvas = Canvas(layout, cell)
    columns, island, bars = mos(canvas, 0, 0, "n", 2000, 500, "tt")
    canvas.box(MET2, columns[0] - 130, 250, columns[-1] + 130, 620)
    for x in (columns[0], columns[2]):
        canvas.via(MET1, MET2, x - 130, 250, x + 130, 620)
    canvas.box(MET2, columns[1] - 130, 1300, columns[1] + 130, 1700)
    canvas.via(MET1, MET2, columns[1] - 130, 1300, columns[1] + 130, 1700)
    strap = tap(canvas, "p", island[0], -1200, island[2], -790)
    canvas.label(MET1, "vss", (strap[0] + strap[2]) // 2, (strap[1] + strap[3]) // 2)
    canvas.label(MET2, "s", columns[0], 430)
    canvas.label(MET2, "d", columns[1], 1500)
    canvas.label(MET1, "g", (bars[0][1] + bars[0][2]) // 2, bars[0][3])

    cell = layout.create_cell("dev_pfet")
    canvas = Canvas(layout, cell)
    columns, island, bars = mos(canvas, 0, 0, "p", 5000, 150, "ttbb")
    canvas.box(NWELL, island[0] - 180, island[1] - 1700, island[2] + 180, island[3] + 180)
    canvas.box(MET2, columns[0] - 130, 250, columns[-1] + 130, 620)
    for x in columns[0::2]:
        canvas.via(MET1, MET2, x - 130, 250, x + 130, 620)
    canvas.box(MET2, columns[1] - 130, 3950, columns[-2] + 130, 4320)
    for x in columns[1::2]:
        canvas.via(MET1, MET2, x - 130, 3950, x + 130, 4320)
    strap = tap(canvas, "n", island[0], -1500, island[2], -1090)
    canvas.label(MET1, "b", (strap[0] + strap[2]) // 2, (strap[1] + strap[3]) // 2)
    canvas.label(MET2, "s", columns[0], 430)
    canvas.label(MET2, "d", columns[1], 4130)
    for side, first, last, y in bars:
        canvas.label(MET1, "g" + side, (first + last) // 2, y)
    strap = tap(canvas, "p", island[0], -3000, island[2], -2590)
    canvas.label(MET1, "vss", (strap[0] + strap[2]) // 2, (strap[1] + strap[3]) // 2)

    cell = layout.create_cell("dev_mim")
    canvas = Canvas(layout, cell)
    plate = mim(canvas, 0, 0, 5880, 5880)
    canvas.label(MET4, "top", 2940, 2940)
    canvas.label(MET3, "bot", -100, 2940)
    strap = tap(canvas, "p", 0, -3000, 2000, -2590)
    canvas.label(MET1, "vss", 1000, -2795)

    cell = layout.create_cell("dev_res")
    canvas = Canvas(layout, cell)
    low, high = res(canvas, 0, 0, 3400)
    canvas.label(MET1, "a", (low[0] + low[2]) // 2, (low[1] + low[3]) // 2)
    canvas.label(MET1, "b", (high[0] + high[2]) // 2, (high[1] + high[3]) // 2)
    strap = tap(canvas, "p", 2000, 0, 2410, 3400)
    canvas.label(MET1, "vss", 2205, 1700)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", action="store_true", help="write the one-device check cells instead")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--png", help="also render wl_vco into this PNG")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if args.devices:
        device_cells(layout)
        layout.write(str(folder / "wl_devices.gds"))
        return
    vco(layout)
    layout.write(str(folder / "wl_vco.gds"))
    if args.png:
        render(folder / "wl_vco.gds", args.png)


def render(gds, png, size=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    main()
