"""SABL_AND2: sense-amplifier-based domino AND2."""

from .geometry import Cell, Rows

SITES = 12
LENGTH = "Gat.a"

# Device widths and lengths in um
SENSE_N, SENSE_P = 0.30, 0.30
PRECHARGE_P = 0.30
M1_N, M1_LENGTH = 0.30, 1.50
NETWORK_N = 0.30
FOOT_N = 0.30
OUTPUT_N, OUTPUT_P = 0.30, 0.30


class Plan:
    """Rule-derived distances and drawing helpers; x is measured from the cell's centre line."""

    def __init__(self, cell):
        self.cell = cell
        self.rows = Rows(cell)
        r = cell.r
        self.length = r(LENGTH)
        self.cut, self.enclosure, self.to_gate = r("Cnt.a"), r("Cnt.c"), r("Cnt.f")
        self.pad = self.cut / 2 + r("Cnt.d")
        self.metal_end, self.metal_space = r("M1.c1"), r("M1.b")
        self.poly_space, self.poly_to_diffusion = r("Gat.b"), r("Gat.d")
        self.endcap = r("Gat.c")
        self.pitch = self.length + 2 * self.to_gate + self.cut
        self.centre = cell.width / 2

    def x(self, offset):
        return self.cell.snap(self.centre + offset)

    def box(self, half, layer, x0, y0, x1, y1):
        """Paint a box given in centre-relative x."""
        half.paint(layer, self.x(min(x0, x1)), min(y0, y1), self.x(max(x0, x1)), max(y0, y1))

    def poly_column(self, half, x, y0, y1):
        self.box(half, "poly", x - self.length / 2, y0, x + self.length / 2, y1)

    def metal_column(self, half, x, y0, y1):
        self.box(half, "metal1", x - self.cut / 2, y0, x + self.cut / 2, y1)

    def metal_row(self, half, x0, x1, y):
        self.box(half, "metal1", x0, y - self.cut / 2, x1, y + self.cut / 2)

    def via(self, half, x, y, horizontal=True):
        self.cell.poly_contact(half, self.x(x), y, horizontal)

    def output_pin(self, half, name, x, low, high):
        """Vertical Metal1 output column at centre-relative x, which is also the pin."""
        box = (x - self.cut / 2, low, x + self.cut / 2, high)
        self.box(half, "metal1", *box)
        self.cell.pin(name, "metal1", (self.x(min(box[0], box[2])), low, self.x(max(box[0], box[2])), high), "output")

    def input_pin(self, half, name, centre, gate_top, pin_via, pin_top):
        """Gate column from gate_top up to a poly contact at pin_via, under a Metal1 pin up to pin_top."""
        cell = self.cell
        self.poly_column(half, centre, gate_top, pin_via)
        self.via(half, centre, pin_via, horizontal=False)
        bottom = pin_via - self.cut / 2 - self.metal_end

        # Round the half width up to the grid, so the pin keeps M1.d once both edges are snapped
        width = max(self.cut, 2 * cell.snap_up(cell.r("M1.d") / (pin_top - bottom) / 2))
        pin = (centre - width / 2, bottom, centre + width / 2, pin_top)
        self.box(half, "metal1", *pin)
        cell.pin(name, "metal1", half.box(self.x(pin[0]), pin[1], self.x(pin[2]), pin[3]), "input")

    def cross_couple(self, half, sense_gate, riser, drain, high_trunk, low_trunk):
        """Join each sense drain to the gate column of the other side.

        The two trunks overlap in x, so SENSE_Y runs one track above SENSE_YN; this is the only place where
        the halves differ.
        """
        cut, pad, length = self.cut, self.pad, self.length
        offset = max(sense_gate - pad, riser + length / 2 + self.poly_space + pad)
        if offset + cut / 2 + self.metal_end > drain - cut / 2 - self.metal_space + 1e-6:
            raise ValueError(f"{self.cell.name}: no room for the cross-coupling contacts")
        for side, y, name in ((-1, high_trunk, "SENSE_Y"), (1, low_trunk, "SENSE_YN")):
            self.via(half, -side * offset, y)
            self.metal_row(half, side * drain, -side * offset, y)
            self.cell.label(name, "metal1", (self.x(-side * offset - cut / 2), y - cut / 2,
                                             self.x(-side * offset + cut / 2), y + cut / 2))


def bottom_row(cell, plan):
    """Sense pair with M1 between the tails, precharge PMOS and output inverters, mirrored about the centre line.

    Returns where the tail and clock risers leave the row.
    """
    half = cell.bottom
    p = plan
    rows = p.rows
    cut, enclosure, to_gate, length, pad = p.cut, p.enclosure, p.to_gate, p.length, p.pad
    n_low, p_high = rows.n_low, rows.p_high

    # Place columns outward from the M1 gate riser: tail risers, sense gates, clock gates, output gates
    riser = pad + p.poly_space + length / 2
    p_inner = riser + length / 2 + p.poly_to_diffusion
    p_supply = p_inner + enclosure + cut / 2
    tail_contact = M1_LENGTH / 2 + to_gate + cut / 2
    sense_gate = max(p_supply, tail_contact) + cut / 2 + to_gate
    p_supply = sense_gate - to_gate - cut / 2
    drain = sense_gate + length + to_gate + cut / 2
    clock_gate = drain + cut / 2 + to_gate
    supply = clock_gate + length + to_gate + cut / 2
    output_gate = supply + cut / 2 + to_gate
    output = output_gate + length + to_gate + cut / 2

    # Draw the sense NMOS with M1 between the tails
    cell.mixed_strip(half, "n", n_low,
                     [(p.x(-sense_gate - length), length, SENSE_N), (p.x(-M1_LENGTH / 2), M1_LENGTH, M1_N),
                      (p.x(sense_gate), length, SENSE_N)], [True] * 4)
    tail = (sense_gate + M1_LENGTH / 2) / 2
    m1_top = n_low + M1_N + p.endcap

    # Tie M1's gate to VDD through a poly contact under the rail, between the tail risers
    p.poly_column(half, 0, m1_top - p.endcap, cell.row)
    p.via(half, 0, cell.row)

    n_top = n_low + SENSE_N
    tail_via = m1_top + p.poly_space + pad
    bridge = n_top + p.poly_to_diffusion
    low_trunk = max(tail_via + cut + p.metal_space, tail_via + 2 * pad + p.poly_space)
    high_trunk = low_trunk + cut + p.metal_space
    for side in (-1, 1):
        def gate(offset):
            return p.x(side * offset if side > 0 else -offset - length)

        # Draw the output NMOS and the PMOS chain: output, precharge, sense
        cell.strip(half, "n", n_low, n_low + OUTPUT_N, [(gate(output_gate), length)],
                   [True, True])
        chain = [(gate(output_gate), length, OUTPUT_P), (gate(clock_gate), length, PRECHARGE_P),
                 (gate(sense_gate), length, SENSE_P)]
        cell.mixed_strip(half, "p", p_high, chain if side < 0 else chain[::-1], [True] * 4, high=True)

        # Join sense and output gates, and bridge the output gate to the sense gate of the other side
        sense_x = side * (sense_gate + length / 2)
        output_x = side * (output_gate + length / 2)
        p.poly_column(half, sense_x, n_top, p_high - SENSE_P)
        p.poly_column(half, output_x, n_low + OUTPUT_N, p_high - OUTPUT_P)
        p.box(half, "poly", output_x, bridge, sense_x, bridge + length)

        # Tie supplies to the rails
        for x in (side * supply, side * p_supply):
            p.metal_column(half, x, p_high - enclosure, cell.row)
        p.metal_column(half, side * supply, 0, n_low + enclosure)

        # Join the sense drains and the output drains; the output drain is the pin
        p.metal_column(half, side * drain, n_low + enclosure - p.metal_end, p_high - enclosure + p.metal_end)
        p.output_pin(half, "Y_N" if side < 0 else "Y", side * output, n_low + enclosure - p.metal_end,
                     p_high - enclosure + p.metal_end)

        # Run the tail from its contact to the riser contact
        p.metal_column(half, side * tail, n_low, tail_via + cut / 2)
        p.via(half, side * riser, tail_via)
        p.metal_row(half, side * tail, side * riser, tail_via)

    # Cross-couple the pair
    p.cross_couple(half, sense_gate, riser, drain, high_trunk, low_trunk)

    return {"clock": clock_gate + length / 2, "riser": riser, "tail_via": tail_via, "p_top": p_high}


def network_row(cell, plan, risers):
    """Top row: pull-down network and clocked foot, fed by the tail and clock risers from the bottom row."""
    half = cell.top
    p = plan
    rows = p.rows
    cut, enclosure, to_gate, length, pad = p.cut, p.enclosure, p.to_gate, p.length, p.pad
    n_low = rows.n_low
    space = cut + p.metal_space
    riser = risers["riser"]
    clock = risers["clock"]

    # Place the strips: A, B and the foot on the left, B_N and A_N on the right of the tail risers
    left = -(cell.width / 2 - cell.diffusion_clearance) + enclosure + cut + to_gate
    a, b_gate, foot = left, left + p.pitch, left + 2 * p.pitch
    b_n = -length / 2
    a_n = riser + pad + p.poly_space
    cell.mixed_strip(half, "n", n_low,
                     [(p.x(a), length, NETWORK_N), (p.x(b_gate), length, NETWORK_N), (p.x(foot), length, FOOT_N)],
                     [True] * 4)
    cell.strip(half, "n", n_low, n_low + NETWORK_N, [(p.x(b_n), length), (p.x(a_n), length)], [True] * 3)
    tail_y = a - to_gate - cut / 2
    w_left = a + length + to_gate + cut / 2
    z_left = w_left + p.pitch
    ground = z_left + p.pitch
    z_right = b_n - to_gate - cut / 2
    tail_yn = riser
    w_right = a_n + length + to_gate + cut / 2

    # Stack the trunks above the foot's contacts: Z, W, TAIL_Y, then CLK
    # A free track separates W from TAIL_Y, whose rise at the start of precharge would otherwise couple W upward.
    z_trunk = n_low + FOOT_N - enclosure + p.metal_end + p.metal_space + cut / 2
    w_trunk = z_trunk + space
    tail_trunk = w_trunk + 2 * space
    clock_trunk = tail_trunk + space
    pin_via = clock_trunk + cut / 2 + p.metal_space + cut / 2 + p.metal_end
    jog = pin_via + pad + p.poly_space
    pin_top = cell.row - cell.rail_half_width - p.metal_space
    n_metal_top = n_low + NETWORK_N - enclosure + p.metal_end

    # Tie the foot's source to VSS
    p.metal_column(half, ground, 0, n_low + enclosure)

    # Join Z and W
    for x in (z_left, z_right):
        p.metal_column(half, x, n_metal_top, z_trunk + cut / 2)
    p.metal_row(half, z_left, z_right, z_trunk)
    cell.label("Z", "metal1", half.box(p.x(z_left), z_trunk - cut / 2, p.x(z_right), z_trunk + cut / 2))
    for x in (w_left, w_right):
        p.metal_column(half, x, n_metal_top, w_trunk + cut / 2)
    p.metal_row(half, w_left, w_right, w_trunk)
    cell.label("W", "metal1", half.box(p.x(w_left), w_trunk - cut / 2, p.x(w_right), w_trunk + cut / 2))

    # Bring TAIL_Y down to its trunk and TAIL_YN straight onto its contact
    p.metal_column(half, tail_y, n_metal_top, tail_trunk + cut / 2)
    p.via(half, -riser, tail_trunk)
    p.metal_row(half, tail_y, -riser, tail_trunk)
    cell.label("TAIL_Y", "metal1", half.box(p.x(tail_y), tail_trunk - cut / 2, p.x(-riser), tail_trunk + cut / 2))
    tail_via = n_low + NETWORK_N + p.poly_to_diffusion + pad
    p.via(half, tail_yn, tail_via)
    p.metal_column(half, tail_yn, n_metal_top - cut, tail_via)
    cell.label("TAIL_YN", "metal1", half.box(p.x(tail_yn - cut / 2), tail_via - cut / 2,
                                             p.x(tail_yn + cut / 2), tail_via + cut / 2))
    for x, bottom_y, top_y in ((-riser, risers["tail_via"], tail_trunk), (riser, risers["tail_via"], tail_via)):
        p.box(cell.bottom, "poly", x - length / 2, bottom_y, x + length / 2, cell.height - top_y)

    # Run the clock risers to the foot: the left one on poly above the input contacts, the right one on Metal1
    clock_top = risers["p_top"]
    p.box(cell.bottom, "poly", -clock - length / 2, clock_top, -clock + length / 2, cell.height - jog)
    p.box(half, "poly", -clock - length / 2, jog, foot + length, jog + length)
    p.poly_column(half, foot + length / 2, n_low + FOOT_N, jog + length)
    p.via(half, foot + length / 2, clock_trunk)
    p.box(cell.bottom, "poly", clock - length / 2, clock_top, clock + length / 2, cell.height - clock_trunk)
    p.via(half, clock, clock_trunk)
    p.metal_row(half, foot + length / 2, clock, clock_trunk)
    clock_pin = (clock - cut / 2 - p.metal_end, clock_trunk - cut / 2, clock + cut / 2 + p.metal_end, pin_top)
    p.box(half, "metal1", *clock_pin)
    cell.pin("CLK", "metal1", half.box(p.x(clock_pin[0]), clock_pin[1], p.x(clock_pin[2]), clock_pin[3]), "input")

    # Contact the inputs above the clock trunk
    for name, x in (("A", a), ("B", b_gate), ("B_N", b_n), ("A_N", a_n)):
        p.input_pin(half, name, x + length / 2, n_low + NETWORK_N, pin_via, pin_top)


def build_sabl_and2(kit):
    cell = Cell("SABL_AND2", kit, SITES)
    p = Plan(cell)
    risers = bottom_row(cell, p)
    network_row(cell, p, risers)

    # Break the well tap under the risers and the M1 gate contact
    length = p.length
    crossings = []
    for x in (-risers["clock"], -risers["riser"], risers["riser"], risers["clock"]):
        crossings.append((p.x(x - length / 2), p.x(x + length / 2)))
    crossings.append((p.x(-p.pad), p.x(p.pad)))
    cell.frame(crossings=crossings)
    return cell

