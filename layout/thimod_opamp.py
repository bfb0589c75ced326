# Thimod op-amp layout

import sys
from dataclasses import dataclass, field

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

# Drawing grid in nm
TRACK_PITCH = 800
TRACK_WIDTH = 400
COLUMN_PITCH = 1000
COLUMN_WIDTH = 600
RING_WIDTH = 410
GATE_DROP = 500
SD_WIDTH = 290
HEAD_WIDTH = 330

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"]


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
    kind: str
    islands: list
    tracks: list = field(default_factory=list)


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
        self.rect(MET2, x - 300, y - TRACK_WIDTH // 2, x_end, y + TRACK_WIDTH // 2)
        self.square(VIA2, x, y, 200)
        self.touch(net, y)

    def to_column_m4(self, net, y, x_start):
        """An M4 wire from x_start to the net's M3 column."""
        x = self.columns[net]
        self.rect(MET4, x_start, y - 200, x + 300, y + 200)
        self.square(VIA3, x, y, 200)
        self.touch(net, y)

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
def draw_island(drawing, island, x0, y0, sd_track, gate_track):
    stripe, span = island_span(island)
    width, length = island.width, island.length
    drawing.rect(DIFF, x0, y0, x0 + span, y0 + width)
    if island.low_vt:
        drawing.rect(LVTN, x0 - 180, y0 - 180, x0 + span + 180, y0 + width + 180)
    x = x0
    for index, net in enumerate(island.tokens):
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
            x += stripe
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
            x += length
    return span


def ordered(nets):
    return list(dict.fromkeys(nets))


# A guard-ringed row of islands with its source/drain tracks above and gate tracks below
def draw_row(drawing, row, x0, y0):
    sd_nets = ordered(net for island in row.islands for net in island.tokens[0::2])
    gate_nets = ordered(net for island in row.islands for net in island.tokens[1::2])
    tallest = max(island.width for island in row.islands)

    gate_track = {net: y0 + RING_WIDTH + 800 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    diff_bottom = y0 + RING_WIDTH + 800 + (len(gate_nets) - 1) * TRACK_PITCH + 200 + 600 + GATE_DROP
    first_sd = diff_bottom + tallest + 150 + 800
    sd_track = {net: first_sd + index * TRACK_PITCH for index, net in enumerate(sd_nets)}
    top = first_sd + (len(sd_nets) - 1) * TRACK_PITCH + 200 + 600 + RING_WIDTH

    x = x0 + RING_WIDTH + 1200 - row.islands[0].gap
    first = x + row.islands[0].gap
    for island in row.islands:
        x += island.gap
        x += draw_island(drawing, island, x, diff_bottom, sd_track, gate_track)
    last = x
    right = last + 1200 + RING_WIDTH

    # implants and poly contact cut over the whole strip
    implant = NSDM if row.kind == "n" else PSDM
    drawing.rect(implant, first - 130, diff_bottom - 130, last + 130, diff_bottom + tallest + 130)
    drawing.rect(NPC, first - 100, diff_bottom - 520, last + 100, diff_bottom - 150)

    for net, y in list(sd_track.items()) + list(gate_track.items()):
        drawing.to_column(net, y, last + 300)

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

    # Bus columns, one M3 line per net
    nets = ["vdd", "stage1_n", "stage1_p", "sense1", "outp", "outn", "sense2",
            "inp", "inn", "tail1", "tail_ff", "ibias", "replica", "cmfb1_gate",
            "cmfb2_gate", "cmfb2_dummy", "tail_c1", "tail_c2", "vcm", "pd", "pdb", "vss"]
    bus_left = 30000
    for index, net in enumerate(nets):
        drawing.columns[net] = bus_left + index * COLUMN_PITCH
    bus_right = bus_left + len(nets) * COLUMN_PITCH

    n = "n"
    p = "p"

    # Input pair, ABBA with its drains at the ends, so its dummies stand apart on vss
    def dummy(width, length, gap=1000):
        return Island(width, length, ["vss", "vss", "vss"], low_vt=True, gap=gap)
    pair_in = Island(5000, 750, [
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
    mirror_a = Island(5000, 1000, mirror_left)
    mirror_b = Island(5000, 1000, mirror_right)

    # Power-down switches and inverter
    switch_out = Island(1000, 150, ["outp", "pd", "vss", "pd", "outn"])
    switch_bias = Island(1000, 150, ["ibias", "pd", "vss"])
    inverter_n = Island(500, 150, ["vss", "pd", "pdb"])

    # First-stage loads with the cmfb1 diode, interdigitated
    c = "cmfb1_gate"
    loads = Island(1800, 750, [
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
        Row(n, [mirror_a, switch_bias, inverter_n]),
        Row(n, [mirror_b, switch_out]),
        Row(n, [pair_c1, pair_c2]),
        Row(n, [dummy(5000, 750), pair_in, dummy(5000, 750, 270), pair_ff]),
        Row(p, [loads, switch_p1, switch_p2]),
        Row(p, [stage2_left, stage2_right]),
        Row(p, [sources, switch_p3]),
    ]

    x_rows = bus_right + 2000
    y = 0
    widest = 0
    for row in rows:
        right, top = draw_row(drawing, row, x_rows, y)
        widest = max(widest, right)
        y = top + 2000

    # Sense resistors, matched pairs side by side
    width = 350
    pitch = 850
    leg_height = 40000
    res_bottom = y
    body_y = res_bottom + RING_WIDTH + 800 + 3 * TRACK_PITCH + 800 + 2080
    plan = [("stage1_n", "sense1", 500000), ("stage1_p", "sense1", 500000),
            ("outp", "sense2", 200000), ("outn", "sense2", 200000)]
    low_nets = ["stage1_n", "stage1_p", "outp", "outn"]
    low_track = {net: res_bottom + RING_WIDTH + 800 + index * TRACK_PITCH for index, net in enumerate(low_nets)}
    high_first = body_y + leg_height + 2080 + 800
    high_track = {"sense1": high_first, "sense2": high_first + TRACK_PITCH}
    x = x_rows + RING_WIDTH + 1500
    res_left = x
    last_via = x
    for low, high, length in plan:
        legs = 1
        while body_length(legs, leg_height, width, pitch) < length:
            legs += 2
        # shorten the legs so that the body comes out at the drawn length
        height = round((length - (legs - 1) * (pitch - 2 * width)) / legs / 5) * 5
        heads = serpentine(drawing, x, body_y, legs, height, width, pitch)
        (bx, _, b_top), (tx, t_bottom, _) = heads
        drawing.rect(MET1, bx - 175, low_track[low] - 200, bx + 175, b_top)
        drawing.square(VIA1, bx, low_track[low], 150)
        drawing.rect(MET1, tx - 175, t_bottom, tx + 175, high_track[high] + 200)
        drawing.square(VIA1, tx, high_track[high], 150)
        last_via = max(last_via, bx, tx)
        x += (legs - 1) * pitch + width + 1500
    res_right = x - 1500
    drawing.rect(PSDM, res_left - 100, body_y - 2180, res_right + 100, body_y + leg_height + 2180)
    drawing.rect(NPC, res_left - 100, body_y - 2180, res_right + 100, body_y + leg_height + 2180)
    drawing.rect(RPM, res_left - 460, body_y - 2280, res_right + 460, body_y + leg_height + 2280)
    for net, y in list(low_track.items()) + list(high_track.items()):
        drawing.to_column(net, y, last_via + 300)
    res_top = high_track["sense2"] + 200 + 600 + RING_WIDTH
    res_ring_right = max(res_right + 1500, last_via + 1200) + RING_WIDTH
    ring(drawing, x_rows, res_bottom, res_ring_right, res_top, "p")
    drawing.to_column("vss", res_bottom + RING_WIDTH // 2, res_ring_right)
    for x in range(x_rows + 400, res_ring_right - 200, 2000):
        drawing.square(VIA1, x, res_bottom + RING_WIDTH // 2, 150)
    widest = max(widest, res_ring_right)

    # MIM capacitors left of the bus, top plate first
    capacitors = [("stage1_n", "vdd", 20000), ("stage1_p", "vdd", 20000),
                  ("stage1_n", "sense1", 5000), ("stage1_p", "sense1", 5000),
                  ("outp", "sense2", 5000), ("outn", "sense2", 5000)]
    cap_right = bus_left - 3000
    y = 2000
    for top_net, bottom_net, size in capacitors:
        left = cap_right - size
        drawing.rect(CAPM, left, y, cap_right, y + size)
        drawing.rect(MET3, left - 200, y - 2000, cap_right + 200, y + size + 200)
        drawing.rect(MET4, left + 200, y + 200, cap_right - 200, y + size - 200)
        for vx in range(left + 400, cap_right - 500, 400):
            for vy in range(y + 400, y + size - 500, 400):
                drawing.rect(VIA3, vx, vy, vx + 200, vy + 200)
        for vx in range(left + 200, cap_right, 400):
            drawing.rect(VIA3, vx, y - 1600, vx + 200, y - 1400)
        drawing.rect(MET4, left, y - 1700, cap_right, y - 1300)
        drawing.to_column_m4(top_net, y + size - 700, cap_right - 200)
        drawing.to_column_m4(bottom_net, y - 1500, cap_right)
        y += size + 4500

    drawing.draw_columns()
    drawing.layout.write(path)
    box = drawing.cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/thimod_opamp.gds")
