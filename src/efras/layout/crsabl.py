"""CRSABL_AND2: charge-recycling sense-amplifier-based domino AND2."""

from .geometry import DIFFUSION, DIFFUSION_CONTACT, Cell
from .sabl import Plan

SITES = 14

# Device widths and lengths in um
EQUALISE_P = 0.60
SENSE_N, SENSE_P = 0.30, 0.30
M1_N, M1_LENGTH = 0.30, 0.13
NETWORK_N = 0.30
FOOT_N = 0.45
RESTORE_N, RESTORE_P = 0.30, 0.30
FEEDBACK_P = 0.30


class Columns:
    """Centre-relative x of every column, and the y of every track, local to its half.

    The bottom row holds the outputs: one PMOS chain VDD, SENSE_Y, Y_N, FEEDBACK | FEEDBACK, Y, SENSE_YN, VDD
    with the restorer and sense NMOS under it. The top row holds M1, the pull-down network, the foot and MP0.
    Each rail is the mirror image of the other about the centre line, apart from the network and the tracks
    that cross the centre.
    """

    def __init__(self, cell, p):
        r = cell.r
        length, cut, to_gate, pad = p.length, p.cut, p.to_gate, p.pad
        contact_gap = to_gate + cut / 2
        diffusion_end = cut / 2 + p.enclosure
        pitch = p.pitch
        rows = p.rows

        # Bottom row: split the chain at FEEDBACK for the feedback riser's poly contact
        gap = max(pad + p.poly_to_diffusion, cut / 2 + r("Cnt.e"))
        self.feedback = gap + diffusion_end
        self.feedback_gate = self.feedback + contact_gap + length / 2
        self.output = self.feedback + pitch
        self.restore_gate = self.output + pitch / 2
        self.sense = self.output + pitch
        self.sense_gate = self.sense + pitch / 2
        self.supply = self.sense + pitch
        chain_edge = self.supply + diffusion_end
        if (self.sense - diffusion_end) - (self.output + diffusion_end) < r("Act.b") - 1e-6:
            raise ValueError(f"{cell.name}: restorer and sense NMOS are closer than Act.b")

        # Bottom row: contacts of the feedback PMOS gates, clear of the output columns. The upper track keeps two
        # metal spaces from the chain's contacts, because FEEDBACK's contact row lies over it alone and every
        # femtofarad it couples to Y and not to Y_N shows in the cycle energy.
        self.cross_x = self.output - (cut + p.metal_space)
        contact_metal_low = rows.p_high - FEEDBACK_P + p.enclosure - p.metal_end
        self.cross_high = cell.snap_down(min(rows.p_high - FEEDBACK_P - p.poly_to_diffusion - pad,
                                             contact_metal_low - 2 * p.metal_space - cut / 2 - p.metal_end))
        self.cross_low = cell.snap_down(self.cross_high - (cut / 2 + p.metal_end + p.metal_space + cut / 2))

        # Bottom row: poly jumpers that carry each sense node under both outputs to the other side's gates
        self.jumper_x = self.output + cut + p.metal_space
        self.jumper_high = cell.snap_down(self.cross_low - pad - p.poly_space - length / 2)
        self.jumper_low = cell.snap_down(self.jumper_high - (pad + p.poly_space + length / 2))
        self.lower_bar = rows.n_low + max(SENSE_N, RESTORE_N) + p.poly_to_diffusion
        self.upper_bar = rows.p_high - max(SENSE_P, RESTORE_P, FEEDBACK_P) - p.poly_to_diffusion - length
        if self.jumper_low - pad < self.lower_bar + length + p.poly_space - 1e-6:
            raise ValueError(f"{cell.name}: no room for the sense node jumpers")

        # Top row: MP0 and M1 on the centre line, FEEDBACK between their contacts
        self.equalise = cut / 2 + p.metal_space + cut / 2
        self.equalise_edge = self.equalise + diffusion_end
        self.clock_x = self.equalise

        # Top row: A and A_N just clear of MP0 and the clock contact, so the tail contacts clear FEEDBACK
        self.a = cell.snap_up(max(2 * self.equalise + length,
                                  self.equalise_edge + p.poly_to_diffusion + max(length / 2, pad),
                                  self.clock_x + pad + p.poly_space + length / 2))
        # Keep the tail contact, halfway between the A and M1 gates, on the grid
        if abs(cell.snap((self.a - length) / 2) - (self.a - length) / 2) > 1e-9:
            self.a = cell.snap_up(self.a + cell.grid)
        self.b = self.a + pitch
        self.b_n = self.b + pitch
        network_edge = self.b_n + length / 2 + contact_gap + diffusion_end
        foot_z = network_edge + r("Act.b") + diffusion_end
        self.foot_gate = foot_z + contact_gap + length / 2
        foot_edge = self.foot_gate + length / 2 + contact_gap + diffusion_end
        if foot_edge > cell.width / 2 - cell.diffusion_clearance + 1e-6:
            raise ValueError(f"{cell.name}: the foot needs {2 * foot_edge:.3f} um")

        # Risers: tails beside the chain and clear of B_N's gate, sense nodes one poly space further out
        self.tail = cell.snap_up(max(chain_edge + p.poly_to_diffusion + length / 2,
                                     self.b_n + length / 2 + p.poly_space + pad))
        self.node = self.tail + length + p.poly_space
        self.node_pad = self.tail + length / 2 + p.poly_space + pad
        if self.node_pad + pad > cell.width / 2 - cell.edge_clearance("Gat.b") + 1e-6:
            raise ValueError(f"{cell.name}: the sense node risers need {2 * (self.node_pad + pad):.3f} um")


def output_row(cell, p, c):
    """Bottom row: the PMOS chain, the restorer and sense NMOS, and both cross-couplings."""
    half = cell.bottom
    rows = p.rows
    cut, enclosure, length, pad = p.cut, p.enclosure, p.length, p.pad
    n_low, p_high = rows.n_low, rows.p_high

    def gate(x):
        return p.x(x - length / 2)

    # Draw the PMOS chain in two halves, split at FEEDBACK
    left = [(gate(-c.sense_gate), length, SENSE_P), (gate(-c.restore_gate), length, RESTORE_P),
            (gate(-c.feedback_gate), length, FEEDBACK_P)]
    right = [(gate(c.feedback_gate), length, FEEDBACK_P), (gate(c.restore_gate), length, RESTORE_P),
             (gate(c.sense_gate), length, SENSE_P)]
    for chain in (left, right):
        cell.mixed_strip(half, "p", p_high, chain, [True] * 4, high=True)

    # Draw the sense NMOS outside and the restorer NMOS around the shared VSS contact
    cell.strip(half, "n", n_low, n_low + SENSE_N, [(gate(-c.sense_gate), length)], [True, True])
    cell.strip(half, "n", n_low, n_low + SENSE_N, [(gate(c.sense_gate), length)], [True, True])
    cell.strip(half, "n", n_low, n_low + RESTORE_N,
               [(gate(-c.feedback_gate), length), (gate(c.feedback_gate), length)], [True] * 3)
    n_metal_low = n_low + enclosure - p.metal_end
    n_metal_high = n_low + SENSE_N - enclosure + p.metal_end
    p_metal_low = p_high - FEEDBACK_P + enclosure - p.metal_end
    p_metal_high = p_high - enclosure + p.metal_end

    # Tie the chain ends to VDD and the restorers to VSS
    for side in (-1, 1):
        p.metal_column(half, side * c.supply, p_high - enclosure, cell.row)
    p.metal_column(half, 0, 0, n_low + enclosure)

    # Join FEEDBACK across the split on a poly contact, from which the feedback riser leaves
    feedback_y = p_high - FEEDBACK_P / 2
    p.via(half, 0, feedback_y)
    p.metal_row(half, -c.feedback, c.feedback, feedback_y)
    cell.label("FEEDBACK", "metal1", half.box(p.x(-c.feedback), feedback_y - cut / 2,
                                              p.x(c.feedback), feedback_y + cut / 2))

    # Run the outputs and the sense nodes straight from NMOS to PMOS
    p.output_pin(half, "Y_N", -c.output, n_metal_low, p_metal_high)
    p.output_pin(half, "Y", c.output, n_metal_low, p_metal_high)
    for side, name in ((-1, "SENSE_Y"), (1, "SENSE_YN")):
        p.metal_column(half, side * c.sense, n_metal_low, p_metal_high)
        cell.label(name, "metal1", half.box(p.x(side * c.sense - cut / 2), n_metal_low,
                                            p.x(side * c.sense + cut / 2), p_metal_high))

    # Join each side's gates: the sense gate column, the restorer PMOS above and the restorer NMOS below
    bar_high = c.upper_bar + length
    for side in (-1, 1):
        sense_x, restore_x, nmos_x = side * c.sense_gate, side * c.restore_gate, side * c.feedback_gate
        p.poly_column(half, sense_x, n_low + SENSE_N, p_high - SENSE_P)
        p.box(half, "poly", sense_x + side * length / 2, c.upper_bar, restore_x - side * length / 2, bar_high)
        p.poly_column(half, restore_x, c.upper_bar, p_high - RESTORE_P)
        p.box(half, "poly", sense_x + side * length / 2, c.lower_bar, nmos_x - side * length / 2,
              c.lower_bar + length)
        p.poly_column(half, nmos_x, n_low + RESTORE_N, c.lower_bar + length)

    # Cross-couple the feedback PMOS: MP7 (left) takes Y on the upper track, MP6 (right) Y_N on the lower one
    for side, y, target in ((-1, c.cross_high, c.output), (1, c.cross_low, -c.output)):
        gate_x, contact_x = side * c.feedback_gate, side * c.cross_x
        p.box(half, "poly", gate_x - length / 2, y, gate_x + length / 2, p_high - FEEDBACK_P)
        p.via(half, contact_x, y, horizontal=False)
        p.metal_row(half, contact_x, target, y)

    # Carry SENSE_YN to the left gates and SENSE_Y to the right gates on poly under both outputs
    for side, y in ((1, c.jumper_low), (-1, c.jumper_high)):
        contact_x = side * c.jumper_x
        p.via(half, contact_x, y, horizontal=False)
        p.box(half, "metal1", contact_x, y - cut / 2 - p.metal_end, side * c.sense, y + cut / 2 + p.metal_end)
        p.box(half, "poly", contact_x, y - length / 2, -side * (c.sense_gate + length / 2), y + length / 2)

    # Lift the tails and the sense nodes onto their risers outside the chain, as high as the chain's contacts
    # allow, so the risers are short
    node_y = cell.snap_down(p_metal_low - p.metal_space - cut / 2)
    tail_y = node_y - (2 * pad + p.poly_space)
    for side in (-1, 1):
        p.metal_column(half, side * c.supply, n_metal_high - cut, tail_y + cut / 2 + p.metal_end)
        p.via(half, side * c.tail, tail_y)
        p.metal_row(half, side * c.supply, side * c.tail, tail_y)
        p.via(half, side * c.node_pad, node_y)
        p.metal_row(half, side * c.sense, side * c.node_pad, node_y)
    for side, name in ((-1, "TAIL_Y"), (1, "TAIL_YN")):
        cell.label(name, "metal1", half.box(p.x(side * c.supply - cut / 2), tail_y - cut / 2,
                                            p.x(side * c.supply + cut / 2), tail_y + cut / 2))
    return {"feedback_y": feedback_y, "tail_y": tail_y, "node_y": node_y}


def network_row(cell, p, c, bottom):
    """Top row: M1 in the pull-down network, the foot, and MP0 above M1 with FEEDBACK passing between."""
    half = cell.top
    rows = p.rows
    cut, enclosure, length, pad = p.cut, p.enclosure, p.length, p.pad
    height = cell.height

    def gate(x):
        return p.x(x - length / 2)

    # Lift the network by one track, so W and Z can run below it. Both run along the VSS rail for about a
    # micron, so they keep the wider M1.e spacing from the rail.
    low_track = cell.rail_half_width + cell.r("M1.e") + cut / 2
    network_low = cell.snap_up(low_track + cut / 2 + p.metal_space - enclosure + p.metal_end)
    network_top = network_low + NETWORK_N
    network_metal_high = network_top - enclosure + p.metal_end

    # Align the wider foot with the network's upper edge, so the tracks above clear both alike. Its source
    # contact reaches down onto the Z track.
    foot_low = network_top - FOOT_N
    if foot_low < rows.n_low - 1e-6:
        raise ValueError(f"{cell.name}: the foot does not fit under the network's upper edge")

    # Draw W, A, TAIL_Y, M1, TAIL_YN, A_N, W, B, Z, B_N, TAIL_YN on one strip, and the foot beside it
    strip = cell.strip(half, "n", network_low, network_top,
                       [(gate(-c.a), length), (gate(0), M1_LENGTH), (gate(c.a), length), (gate(c.b), length),
                        (gate(c.b_n), length)], [True] * 6)
    w_left, tail_y, tail_yn, w_right, z_network, tail_yn_end = [x - cell.width / 2 for x in strip.contacts]
    foot = cell.strip(half, "n", foot_low, network_top, [(gate(c.foot_gate), length)], [True, True])
    z_foot, ground = [x - cell.width / 2 for x in foot.contacts]

    # Tie the foot to VSS, and join W and Z below the network
    p.metal_column(half, ground, 0, foot_low + enclosure)
    for name, first, last in (("W", w_left, w_right), ("Z", z_network, z_foot)):
        for x in (first, last):
            p.metal_column(half, x, low_track - cut / 2, network_low + enclosure)
        p.metal_row(half, first, last, low_track)
        cell.label(name, "metal1", half.box(p.x(first), low_track - cut / 2, p.x(last), low_track + cut / 2))

    # Land the tail risers on tracks above the network, out from M1's contacts
    tail_track = cell.snap_up(max(network_metal_high + p.metal_space + cut / 2,
                                  network_top + p.poly_to_diffusion + pad))
    for side, contacts, name in ((-1, (tail_y,), "TAIL_Y"), (1, (tail_yn, tail_yn_end), "TAIL_YN")):
        for x in contacts:
            p.metal_column(half, x, network_metal_high - cut, tail_track + cut / 2)
        p.via(half, side * c.tail, tail_track)
        p.metal_row(half, contacts[0], side * c.tail, tail_track)
        cell.label(name, "metal1", half.box(p.x(contacts[0] - cut / 2), tail_track - cut / 2,
                                            p.x(contacts[0] + cut / 2), tail_track + cut / 2))
        p.box(cell.bottom, "poly", side * (c.tail - length / 2), bottom["tail_y"], side * (c.tail + length / 2),
              height - tail_track)

    # Draw MP0 on the centre line, its contacts as far out as FEEDBACK needs between them
    equalise_low = rows.p_low
    equalise_high = equalise_low + EQUALISE_P
    p.box(half, DIFFUSION["p"], -c.equalise_edge, equalise_low, c.equalise_edge, equalise_high)

    # Contact only its upper half, so the contact metal clears the clock contact below
    equalise_y = equalise_high - enclosure + p.metal_end - cut / 2
    for side in (-1, 1):
        x = side * c.equalise
        contact_low = (equalise_low + equalise_high - cut) / 2
        p.box(half, DIFFUSION_CONTACT["p"], x - cut / 2, contact_low, x + cut / 2, equalise_high - enclosure)
        p.metal_column(half, x, contact_low - p.metal_end, equalise_high - enclosure + p.metal_end)

    # Bring the sense nodes down their risers onto MP0's contacts
    for side in (-1, 1):
        p.via(half, side * c.node_pad, equalise_y)
        p.metal_row(half, side * c.equalise, side * c.node_pad, equalise_y)
        p.box(cell.bottom, "poly", side * (c.node - length / 2), bottom["node_y"], side * (c.node + length / 2),
              height - equalise_y)

    # Run CLK from MP0's gate under FEEDBACK to a contact on each side, and on a track out to the foot's gate.
    # The left track is the right one's mirror image and ends at nothing, so CLK couples to both rails alike.
    # The track keeps as far from the tail tracks as MP0 allows, because the tails fall as CLK rises.
    clock_y = cell.snap_down(equalise_low - p.poly_to_diffusion - pad)
    if clock_y < tail_track + cut / 2 + p.metal_space + cut / 2 + p.metal_end - 1e-6:
        raise ValueError(f"{cell.name}: no room for the clock track under MP0")
    p.poly_column(half, 0, clock_y - length / 2, equalise_high + p.endcap)
    p.box(half, "poly", -c.clock_x, clock_y - pad, c.clock_x, clock_y + pad)
    p.poly_column(half, c.foot_gate, network_top, clock_y)
    p.via(half, c.foot_gate, clock_y, horizontal=False)
    for side in (-1, 1):
        p.via(half, side * c.clock_x, clock_y, horizontal=False)
        p.metal_row(half, side * c.clock_x, side * c.foot_gate, clock_y)
    clock_pin = (c.clock_x - cut / 2, clock_y - cut / 2, c.foot_gate + cut / 2, clock_y + cut / 2)
    cell.pin("CLK", "metal1", half.box(p.x(clock_pin[0]), clock_pin[1], p.x(clock_pin[2]), clock_pin[3]), "input")

    # Bring FEEDBACK down from its riser between MP0's contacts onto M1's gate
    feedback_top = cell.row - cell.rail_half_width - p.metal_space - cut / 2
    m1_y = cell.snap_up(network_top + p.poly_to_diffusion + pad)
    p.via(half, 0, feedback_top)
    p.metal_column(half, 0, m1_y, feedback_top)
    p.via(half, 0, m1_y, horizontal=False)
    p.box(cell.bottom, "poly", -length / 2, bottom["feedback_y"], length / 2, height - feedback_top)

    # Contact the inputs above the sense node tracks. This list is the only place that assigns A and A_N to
    # their gates.
    pin_via = cell.snap_up(equalise_y + cut / 2 + p.metal_space + cut / 2 + p.metal_end)
    pin_top = cell.row - cell.rail_half_width - p.metal_space
    for name, x in (("A", -c.a), ("A_N", c.a), ("B", c.b), ("B_N", c.b_n)):
        p.input_pin(half, name, x, network_top, pin_via, pin_top)


def build_crsabl_and2(kit):
    cell = Cell("CRSABL_AND2", kit, SITES)
    p = Plan(cell)
    c = Columns(cell, p)
    bottom = output_row(cell, p, c)
    network_row(cell, p, c, bottom)

    # Break the well tap under the feedback, tail and sense node risers
    length = p.length
    crossings = [(p.x(-length / 2), p.x(length / 2))]
    for x in (c.tail, c.node):
        for side in (-1, 1):
            crossings.append((p.x(side * x - length / 2), p.x(side * x + length / 2)))
    cell.frame(crossings=crossings)
    return cell
