# Thimod op-amp layout

import sys
from dataclasses import dataclass

import klayout.db as db

# SKY130 layers (GDS number, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# Dimensions in nm
TRACK_PITCH = 800
TRACK_WIDTH = 400
COLUMN_PITCH = 1200
COLUMN_WIDTH = 500
ROW_MARGIN = 600
RING_WIDTH = 410
GATE_DROP = 500
SD_WIDTH = 290
HEAD_WIDTH = 330


@dataclass
class Island:
    """One diffusion strip: tokens alternate source/drain nets and gate nets."""
    width: int
    length: int
    tokens: list
    low_vt: bool = False
    gap: int = 1000


@dataclass
class Row:
    """Islands of one device type in a guard ring; first lists the tracks to lay first."""
    kind: str
    islands: list
    first: tuple = ()


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        self.columns = {}
        self.reach = {}

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def text(self, layer, net, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.Text(net, db.Trans(db.Vector(x, y))))

    # Bus connections
    def touch(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def to_column(self, net, y, x_end):
        """An M2 track from the net's M3 column to x_end."""
        x = self.columns[net]
        self.rect(MET2, min(x - 300, x_end), y - TRACK_WIDTH // 2, max(x + 300, x_end), y + TRACK_WIDTH // 2)
        self.square(VIA2, x, y, 200)
        self.touch(net, y)

    def to_column_m4(self, net, y, x_end):
        """An M4 wire from the net's M3 column to x_end."""
        x = self.columns[net]
        self.rect(MET4, min(x - 300, x_end), y - 200, max(x + 300, x_end), y + 200)
        self.square(VIA3, x, y, 200)
        self.touch(net, y)

    def to_column_over(self, net, y, x_start, x_edge):
        """An M2 track from x_start to x_edge, then up to M4 and on to the net's M3 column.

        Blocks left of the bus use this, so that their tracks never meet the row tracks on M2.
        """
        self.rect(MET2, x_start, y - TRACK_WIDTH // 2, x_edge + 250, y + TRACK_WIDTH // 2)
        self.square(VIA2, x_edge, y, 200)
        self.square(MET3, x_edge, y, 500)
        self.square(VIA3, x_edge, y, 200)
        self.to_column_m4(net, y, x_edge - 250)

    def draw_columns(self):
        for net, x in self.columns.items():
            low, high = self.reach[net]
            self.rect(MET3, x - COLUMN_WIDTH // 2, low - 500, x + COLUMN_WIDTH // 2, high + 500)
            label_y = (low + high) // 2
            self.text(MET3_LABEL, net, x, label_y)
            self.rect(MET3_PIN, x - COLUMN_WIDTH // 2, label_y - 300, x + COLUMN_WIDTH // 2, label_y + 300)
            self.text(MET3_PIN, net, x, label_y)


# Guard ring of tap with its local interconnect and metal 1
def ring(drawing, x1, y1, x2, y2, kind):
    implant = PSDM if kind == "p" else NSDM
    sides = [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
             (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)]
    for left, bottom, right, top in sides:
        drawing.rect(TAP, left, bottom, right, top)
        drawing.rect(implant, left - 130, bottom - 130, right + 130, top + 130)
        drawing.rect(MET1, left, bottom, right, top)
    half = RING_WIDTH // 2
    for y in (y1 + half, y2 - half):
        drawing.rect(LI, x1 + 120, y - 85, x2 - 120, y + 85)
        for x in range(x1 + 300, x2 - 300, 500):
            drawing.square(LICON, x, y, 170)
            drawing.square(MCON, x, y, 170)
    for x in (x1 + half, x2 - half):
        drawing.rect(LI, x - 85, y1 + 120, x + 85, y2 - 120)
        for y in range(y1 + 800, y2 - 800, 500):
            drawing.square(LICON, x, y, 170)
            drawing.square(MCON, x, y, 170)


def island_span(island):
    gates = len(island.tokens) // 2
    stripe = SD_WIDTH if island.length >= HEAD_WIDTH else HEAD_WIDTH + 210 - island.length
    return stripe, (gates + 1) * stripe + gates * island.length


# One diffusion strip with its gates, contacts and vias to the row tracks
def draw_island(drawing, island, x0, y0, sd_track, gate_track, farthest):
    stripe, span = island_span(island)
    width, length = island.width, island.length
    drawing.rect(DIFF, x0, y0, x0 + span, y0 + width)
    if island.low_vt:
        drawing.rect(LVTN, x0 - 180, y0 - 180, x0 + span + 180, y0 + width + 180)
    x = x0
    for index, net in enumerate(island.tokens):

        # source or drain stripe, contacted up to its track
        if index % 2 == 0:
            centre = x + stripe // 2
            y = y0 + 160
            tops = []
            while y + 170 <= y0 + width - 160 or not tops:
                drawing.rect(LICON, centre - 85, y, centre + 85, y + 170)
                tops.append(y + 170)
                y += 340
            li_top = tops[-1] + 80
            drawing.rect(LI, centre - 85, y0 + 80, centre + 85, li_top)
            y = y0 + 160
            while y + 170 <= li_top:
                drawing.rect(MCON, centre - 85, y, centre + 85, y + 170)
                y += 360
            track = sd_track[net]
            drawing.rect(MET1, centre - 130, y0 + 100, centre + 130, track + 200)
            drawing.square(VIA1, centre, track, 150)
            farthest[track] = max(farthest.get(track, centre), centre)
            x += stripe

        # gate, contacted below the strip down to its track
        else:
            centre = x + length // 2
            drawing.rect(POLY, x, y0 - GATE_DROP, x + length, y0 + width + 150)
            if length < HEAD_WIDTH:
                drawing.rect(POLY, centre - HEAD_WIDTH // 2, y0 - GATE_DROP, centre + HEAD_WIDTH // 2, y0 - 110)
            drawing.rect(LICON, centre - 85, y0 - 420, centre + 85, y0 - 250)
            drawing.rect(LI, centre - 85, y0 - GATE_DROP, centre + 85, y0 - 170)
            drawing.rect(MCON, centre - 85, y0 - 420, centre + 85, y0 - 250)
            track = gate_track[net]
            drawing.rect(MET1, centre - 130, track - 200, centre + 130, y0 - 190)
            drawing.square(VIA1, centre, track, 150)
            farthest[track] = max(farthest.get(track, centre), centre)
            x += length
    return span


def row_width(row):
    spans = sum(island_span(island)[1] + island.gap for island in row.islands) - row.islands[0].gap
    return spans + 2 * (1000 + RING_WIDTH)


def ordered(nets):
    return list(dict.fromkeys(nets))


# A guard-ringed row of islands with its source/drain tracks above and gate tracks below
def draw_row(drawing, row, x0, y0):
    sd_nets = ordered([*row.first, *(net for island in row.islands for net in island.tokens[0::2])])
    gate_nets = ordered(net for island in row.islands for net in island.tokens[1::2])
    tallest = max(island.width for island in row.islands)

    first_gate = y0 + RING_WIDTH + ROW_MARGIN + TRACK_WIDTH // 2
    gate_track = {net: first_gate + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    diff_bottom = first_gate + (len(gate_nets) - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + 400 + GATE_DROP
    first_sd = diff_bottom + tallest + 150 + 400 + TRACK_WIDTH // 2
    sd_track = {net: first_sd + index * TRACK_PITCH for index, net in enumerate(sd_nets)}
    top = first_sd + (len(sd_nets) - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + ROW_MARGIN + RING_WIDTH

    x = x0 + RING_WIDTH + 1000 - row.islands[0].gap
    first = x + row.islands[0].gap
    farthest = {}
    for island in row.islands:
        x += island.gap
        x += draw_island(drawing, island, x, diff_bottom, sd_track, gate_track, farthest)
    last = x
    right = last + 1000 + RING_WIDTH

    # implants and poly contact cut over the whole strip
    implant = NSDM if row.kind == "n" else PSDM
    drawing.rect(implant, first - 130, diff_bottom - 130, last + 130, diff_bottom + tallest + 130)
    drawing.rect(NPC, first - 100, diff_bottom - 520, last + 100, diff_bottom - 150)

    # tracks end just past their last via
    for net, y in list(sd_track.items()) + list(gate_track.items()):
        drawing.to_column(net, y, farthest[y] + 300)

    # ring, its rail and the well
    ring(drawing, x0, y0, right, top, "p" if row.kind == "n" else "n")
    rail = "vss" if row.kind == "n" else "vdd"
    drawing.to_column(rail, y0 + RING_WIDTH // 2, right)
    for x in range(x0 + 400, right - 200, 2000):
        drawing.square(VIA1, x, y0 + RING_WIDTH // 2, 150)
    if row.kind == "p":
        drawing.rect(NWELL, x0 - 180, y0 - 180, right + 180, top + 180)
    return right, top


# Serpentine res_high_po body with a contact head at each end
def serpentine(drawing, x0, y_body, legs, height, width, pitch):
    """Legs of the given height from y_body up; returns (centre x, bottom, top) of each head."""
    body = db.Region()
    for leg in range(legs):
        x = x0 + leg * pitch
        body.insert(db.Box(x, y_body, x + width, y_body + height))
        if leg < legs - 1:
            y = y_body + height - width if leg % 2 == 0 else y_body
            body.insert(db.Box(x, y, x + pitch + width, y + width))
    body.merge()
    for layer in (POLY, POLYRES):
        drawing.cell.shapes(drawing.layout.layer(*layer)).insert(body)

    heads = []
    last = x0 + (legs - 1) * pitch
    for x, edge, direction in [(x0, y_body, -1), (last, y_body + height if legs % 2 else y_body, 1 if legs % 2 else -1)]:
        far = edge + direction * 2080
        centre = x + width // 2
        drawing.rect(POLY, x, edge, x + width, far)
        drawing.rect(LICON, centre - 95, edge, centre + 95, edge + direction * 2000)
        drawing.rect(LI, x, edge - direction * 80, x + width, far)
        bottom, top = min(edge, far), max(edge, far)
        y = bottom + 100
        while y + 170 <= top - 100:
            drawing.rect(MCON, centre - 85, y, centre + 85, y + 170)
            y += 360
        heads.append((centre, bottom, top))
    return heads


def body_length(legs, height, width, pitch):
    """Length of a serpentine body in nm, each bend counted one width short of its centre line as Magic reads it."""
    return legs * height + (legs - 1) * (pitch - 2 * width)


def main(path):
    drawing = Drawing("thimod_opamp")

    # Bus columns, one M3 line per net. Quiet nets sit between the signal nets,
    # so that no output couples into an input or stage-one node of the same sign.
    nets = ["vdd", "stage1_n", "ibias", "outp", "tail1", "inp", "vss", "inn", "tail_ff", "outn", "vcm",
            "stage1_p", "pd", "sense1", "pdb", "sense2", "replica", "cmfb1_gate", "tail_c1", "cmfb2_gate",
            "tail_c2", "cmfb2_dummy"]
    bus_left = 50000
    for index, net in enumerate(nets):
        drawing.columns[net] = bus_left + index * COLUMN_PITCH
    bus_right = bus_left + (len(nets) - 1) * COLUMN_PITCH

    n = "n"
    p = "p"

    # Input pair, ABBA with its drains at the ends, so its dummies stand apart on vss
    def dummy(width, length, gap=1000):
        return Island(width, length, ["vss", "vss", "vss"], low_vt=True, gap=gap)
    pair_in = Island(10000, 500, [
        "stage1_n", "inp", "tail1", "inp", "stage1_n", "inp", "tail1",
        "inn", "stage1_p", "inn", "tail1", "inn", "stage1_p", "inn", "tail1", "inn", "stage1_p", "inn", "tail1",
        "inp", "stage1_n", "inp", "tail1", "inp", "stage1_n"], low_vt=True, gap=270)

    # Feedforward pair, ABBA with dummies tied to its tail
    pair_ff = Island(4000, 350, [
        "tail_ff", "tail_ff", "tail_ff", "inp", "outn", "inp", "tail_ff", "inn", "outp", "inn",
        "tail_ff", "inn", "outp", "inn", "tail_ff", "inp", "outn", "inp", "tail_ff", "tail_ff", "tail_ff"], low_vt=True)

    # Common-mode sense pairs, ABBA with dummies, each device split in two fingers
    pair_c1 = Island(2000, 1000, [
        "vdd", "vdd", "vdd", "sense1", "tail_c1", "replica", "cmfb1_gate", "replica", "tail_c1",
        "sense1", "vdd", "vdd", "vdd"], low_vt=True)
    pair_c2 = Island(8000, 500, [
        "cmfb2_dummy", "cmfb2_dummy", "cmfb2_dummy", "sense2", "tail_c2", "vcm", "cmfb2_gate", "vcm", "tail_c2",
        "sense2", "cmfb2_dummy", "cmfb2_dummy", "cmfb2_dummy"], low_vt=True)

    # Bias mirror from xmbias, interdigitated in two strips
    def unit(drain):
        return ["ibias", drain, "ibias", "vss"]
    mirror_left = ["ibias", "ibias", "vss"] + unit("tail1") + unit("tail_ff") + unit("outp") + unit("outn") \
        + unit("tail_ff") + unit("tail1") + ["ibias", "tail1"]
    mirror_right = ["replica", "ibias", "vss"] + unit("tail_c1") + unit("tail_ff") + unit("outn") + unit("outp") \
        + unit("tail_ff") + unit("tail_c2") + ["ibias", "tail_c2"]
    mirror_a = Island(10000, 1000, mirror_left)
    mirror_b = Island(10000, 1000, mirror_right)

    # Power-down switches and inverter
    switch_out = Island(1000, 150, ["outp", "pd", "vss", "pd", "outn"])
    switch_bias = Island(1000, 150, ["ibias", "pd", "vss"])
    inverter_n = Island(500, 150, ["vss", "pd", "pdb"])

    # First-stage loads with the cmfb1 diode, interdigitated
    c = "cmfb1_gate"
    loads = Island(1800, 500, [
        "stage1_n", c, "vdd", c, "stage1_p", c, "vdd", c, "stage1_n", c, "vdd", c, "cmfb1_gate", c, "vdd", c,
        "stage1_p", c, "vdd", c, "stage1_n", c, "vdd", c, "stage1_p"], low_vt=True)

    # Second stage with its replica, interdigitated
    stage2_left = Island(6000, 750, [
        "outp", "stage1_n", "vdd", "stage1_p", "outn", "stage1_p", "vdd", "stage1_n", "outp", "stage1_n", "vdd",
        "replica", "replica"], low_vt=True)
    stage2_right = Island(6000, 750, [
        "vdd", "stage1_p", "outn", "stage1_p", "vdd", "stage1_n", "outp", "stage1_n", "vdd", "stage1_p", "outn"],
        low_vt=True)

    # Output common-mode sources with the cmfb2 diodes, interdigitated
    g = "cmfb2_gate"
    sources = Island(6000, 1000, [
        "outp", g, "vdd", g, "outn", g, "vdd", "cmfb2_dummy", "cmfb2_dummy", "cmfb2_dummy", "vdd",
        g, "cmfb2_gate", g, "vdd", g, "outp", g, "vdd", g, "outn"], low_vt=True)
    switch_p1 = Island(1000, 150, ["replica", "pdb", "vdd", "pdb", "cmfb1_gate"])
    switch_p2 = Island(1000, 150, ["stage1_n", "pdb", "vdd", "pdb", "stage1_p"])
    switch_p3 = Island(1000, 150, ["cmfb2_gate", "pdb", "vdd", "pd", "pdb"])

    rows = [
        Row(n, [mirror_a, switch_bias, inverter_n], ("ibias", "outp", "vss", "tail1", "tail_ff", "outn")),
        Row(n, [mirror_b, switch_out], ("replica", "outn", "vss", "tail_c1", "tail_ff", "outp")),
        Row(n, [dummy(10000, 500), pair_in, dummy(10000, 500, 270), pair_ff],
            ("stage1_n", "outp", "tail1", "vss", "tail_ff", "outn", "stage1_p")),
        Row(p, [loads, switch_p1, switch_p2]),
        Row(p, [stage2_left, stage2_right]),
        Row(p, [sources, switch_p3]),
        Row(n, [pair_c1, pair_c2]),
    ]

    # Device rows right of the bus, bottom up, centred on one axis. Within a row
    # a quiet track separates the two outputs.
    axis = bus_right + 1500 + max(row_width(row) for row in rows) // 2
    y = 0
    for row in rows:
        right, top = draw_row(drawing, row, axis - row_width(row) // 2 // 5 * 5, y)
        y = top + 2000

    # Left of the bus, bottom up: compensation pair, sense resistors, sense capacitors.
    # The sense network sits next to the common-mode pairs in the top row, which keeps
    # the sense columns short.
    bank_right = bus_left - 3000
    top = capacitor_bank(drawing, [("stage1_n", "vdd"), ("stage1_p", "vdd")], 20000, bank_right, 0)
    top = resistor_block(drawing, [("stage1_n", "sense1", 500000), ("stage1_p", "sense1", 500000),
                                   ("outp", "sense2", 200000), ("outn", "sense2", 200000)],
                         bus_left - 2500, top + 2000)
    capacitor_bank(drawing, [("stage1_n", "sense1"), ("stage1_p", "sense1"), ("outp", "sense2"), ("outn", "sense2")],
                   5000, bank_right, top + 2000)

    drawing.draw_columns()
    drawing.layout.write(path)
    box = drawing.cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


# MIM capacitors side by side, top plates wired up and bottom plates down to the bus on M4
def capacitor_bank(drawing, plates, size, right, bottom):
    """Returns the top of the bank. Each capacitor's wires sit on a level of their own, so none crosses another."""
    count = len(plates)
    gap = 1600
    y = bottom + 1000 + (count - 1) * TRACK_PITCH + 2000
    left = right - count * size - (count - 1) * gap
    for index, (top_net, bottom_net) in enumerate(plates):
        x = left + index * (size + gap)
        drawing.rect(CAPM, x, y, x + size, y + size)
        drawing.rect(MET3, x - 200, y - 2000, x + size + 200, y + size + 200)
        drawing.rect(MET4, x + 200, y + 200, x + size - 200, y + size - 200)
        for vx in range(x + 400, x + size - 500, 400):
            for vy in range(y + 400, y + size - 500, 400):
                drawing.rect(VIA3, vx, vy, vx + 200, vy + 200)

        # bottom plate contact under the capacitor
        for vx in range(x + 200, x + size - 300, 400):
            drawing.rect(VIA3, vx, y - 1600, vx + 200, y - 1400)
        drawing.rect(MET4, x, y - 1700, x + size, y - 1300)

        # wires on their own levels, the leftmost capacitor outermost
        stub = x + size - 600
        high = y + size + 1000 + (count - 1 - index) * TRACK_PITCH
        low = y - 2000 - 1000 - (count - 1 - index) * TRACK_PITCH
        drawing.rect(MET4, stub, y + size - 600, stub + 400, high)
        drawing.to_column_m4(top_net, high, stub)
        drawing.rect(MET4, stub, low, stub + 400, y - 1300)
        drawing.to_column_m4(bottom_net, low, stub)
    return y + size + 1000 + (count - 1) * TRACK_PITCH + 200


# Ringed block of serpentine res_high_po resistors, ends on tracks below and above
def resistor_block(drawing, resistors, right, bottom):
    width, pitch, leg_height = 350, 650, 25000
    low_nets = ordered(low for low, _, _ in resistors)
    high_nets = ordered(high for _, high, _ in resistors)
    first_low = bottom + RING_WIDTH + ROW_MARGIN + TRACK_WIDTH // 2
    low_track = {net: first_low + index * TRACK_PITCH for index, net in enumerate(low_nets)}
    body_y = first_low + (len(low_nets) - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + 600 + 2080
    first_high = body_y + leg_height + 2080 + 600 + TRACK_WIDTH // 2
    high_track = {net: first_high + index * 2 * TRACK_PITCH for index, net in enumerate(high_nets)}
    top = first_high + (len(high_nets) - 1) * 2 * TRACK_PITCH + TRACK_WIDTH // 2 + ROW_MARGIN + RING_WIDTH

    # legs per resistor, odd so that one end is below and one above
    shapes = []
    for low, high, length in resistors:
        legs = 1
        while body_length(legs, leg_height, width, pitch) < length:
            legs += 2
        height = round((length - (legs - 1) * (pitch - 2 * width)) / legs / 5) * 5
        shapes.append((low, high, legs, height))
    span = sum((legs - 1) * pitch + width for _, _, legs, _ in shapes) + (len(shapes) - 1) * 1200
    ring_right = right
    ring_left = right - span - 2 * (1200 + RING_WIDTH)

    x = ring_left + RING_WIDTH + 1200
    res_left = x
    nearest = {}
    for low, high, legs, height in shapes:
        heads = serpentine(drawing, x, body_y, legs, height, width, pitch)
        (bottom_x, _, bottom_top), (top_x, top_bottom, _) = heads
        drawing.rect(MET1, bottom_x - 175, low_track[low] - 200, bottom_x + 175, bottom_top)
        drawing.square(VIA1, bottom_x, low_track[low], 150)
        drawing.rect(MET1, top_x - 175, top_bottom, top_x + 175, high_track[high] + 200)
        drawing.square(VIA1, top_x, high_track[high], 150)
        nearest.setdefault(low_track[low], bottom_x)
        nearest.setdefault(high_track[high], top_x)
        x += (legs - 1) * pitch + width + 1200
    res_right = x - 1200

    drawing.rect(PSDM, res_left - 100, body_y - 2180, res_right + 100, body_y + leg_height + 2180)
    drawing.rect(NPC, res_left - 100, body_y - 2180, res_right + 100, body_y + leg_height + 2180)
    drawing.rect(RPM, res_left - 460, body_y - 2280, res_right + 460, body_y + leg_height + 2280)
    edge = ring_right + 600
    for net, y in list(low_track.items()) + list(high_track.items()):
        drawing.to_column_over(net, y, nearest[y] - 300, edge)

    ring(drawing, ring_left, bottom, ring_right, top, "p")
    drawing.to_column_over("vss", bottom + RING_WIDTH // 2, ring_left, edge)
    for x in range(ring_left + 400, ring_right - 200, 2000):
        drawing.square(VIA1, x, bottom + RING_WIDTH // 2, 150)
    return top


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/thimod_opamp.gds")
