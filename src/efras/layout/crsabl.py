"""CRSABL_AND2: charge-recycling sense-amplifier-based domino AND2."""

from .geometry import Cell
from .sabl import Plan

SITES = 20

# Device widths and lengths in um
EQUALISE_P = 0.60
SENSE_N, SENSE_P = 0.30, 0.30
M1_N, M1_LENGTH = 0.30, 0.13
NETWORK_N = 0.30
FOOT_N = 0.30
RESTORE_N, RESTORE_P = 0.30, 0.30
NOR_N, NOR_P = 0.30, 0.30
INVERTER_N, INVERTER_P = 0.30, 0.30


class Columns:
    """Centre-relative x of every column both rows must agree on."""

    def __init__(self, cell, p):
        length, cut, to_gate = p.length, p.cut, p.to_gate
        contact_gap = to_gate + cut / 2
        diffusion_end = cut / 2 + p.enclosure
        clearance = p.pad + p.poly_space
        self.contact_gap = contact_gap

        # Place MP0 on the centre line and the feedback risers beside it
        self.equalise = length / 2 + contact_gap
        self.feedback = self.equalise + diffusion_end + p.poly_to_diffusion + length / 2

        # Place the foot under the clock riser, with its source on the left
        self.ground = -(length / 2 + contact_gap)
        self.z_foot = length / 2 + contact_gap

        # End the left strip, TAIL_Y, A and W, one diffusion space before the foot
        self.w_left = self.ground - 2 * diffusion_end - cell.r("Act.b")
        self.a = self.w_left - contact_gap - length
        self.tail_y = self.a - contact_gap

        # Continue the foot's strip with B, W, A_N, TAIL_YN and B_N
        self.b = self.z_foot + contact_gap
        self.w_right = self.b + length + contact_gap
        self.a_n = self.w_right + contact_gap

        # Place the tail risers clear of the feedback landing and the network gates
        self.tail = cell.snap_up(max(self.feedback + clearance + length / 2, -self.a + clearance,
                                     self.a_n + length + clearance))
        self.b_n = self.tail + clearance
        self.z_right = self.b_n + length + contact_gap

        # Place the bottom row outward from the tail risers
        self.p_supply = self.tail + length / 2 + p.poly_to_diffusion + diffusion_end
        self.sense_gate = self.p_supply + contact_gap
        self.drain = self.sense_gate + length + contact_gap
        self.n_supply = self.drain + 2 * diffusion_end + cell.r("Act.b")
        self.restore_gate = self.n_supply + contact_gap
        self.output = self.restore_gate + length + contact_gap
        output_riser = self.output + diffusion_end + p.poly_to_diffusion + length / 2

        # Place the feedback block after the network, with its Y gate on the Y riser. The Y_N half of the
        # NOR2 mirrors that half onto the Y_N riser.
        pad_metal = cut / 2 + p.metal_end
        pole = max(self.z_right + cut / 2 + p.metal_space + pad_metal,
                   self.z_right + diffusion_end + p.poly_to_diffusion + p.pad)
        block_riser = pole + p.pad + p.poly_to_diffusion + diffusion_end + 3 * contact_gap + 1.5 * length
        self.output_riser = cell.snap_up(max(output_riser, block_riser))
        self.nor_y = self.output_riser - length / 2
        self.block_supply = self.nor_y - contact_gap
        self.inverter = self.block_supply - contact_gap - length
        self.block_feedback = self.inverter - contact_gap
        self.pole = self.block_feedback - diffusion_end - p.poly_to_diffusion - p.pad
        self.nor_outer = self.nor_y + length + contact_gap
        self.nor_inner = self.block_supply
        right_edge = self.nor_outer + diffusion_end + cell.diffusion_clearance
        if right_edge > cell.width / 2 + 1e-6:
            raise ValueError(f"{cell.name}: feedback block needs {2 * right_edge:.3f} um")


def sense_row(cell, p, c):
    """Bottom row: MP0 on the centre line, the sense pair with M1 between the tails, restorers outward."""
    half = cell.bottom
    rows = p.rows
    cut, enclosure, length, pad = p.cut, p.enclosure, p.length, p.pad
    n_low, p_high = rows.n_low, rows.p_high
    n_top = n_low + max(SENSE_N, RESTORE_N)

    # Draw MP0 and the sense NMOS with M1 between the tails
    cell.strip(half, "p", p_high - EQUALISE_P, p_high, [(p.x(-length / 2), length)], [True, True])
    centres, _ = cell.mixed_strip(half, "n", n_low,
                                  [(p.x(-c.sense_gate - length), length, SENSE_N),
                                   (p.x(-M1_LENGTH / 2), M1_LENGTH, M1_N),
                                   (p.x(c.sense_gate), length, SENSE_N)], [True] * 4)
    tail_contact = centres[2] - cell.width / 2

    tail_via = n_low + SENSE_N + p.poly_to_diffusion + pad
    low_trunk = tail_via + max(cut + p.metal_space, 2 * pad + p.poly_space)
    high_trunk = low_trunk + cut + p.metal_space
    bridge = n_top + p.poly_to_diffusion
    equalise_y = p_high - SENSE_P + enclosure - p.metal_end - p.metal_space - cut / 2
    if equalise_y - cut / 2 < high_trunk + cut / 2 + p.metal_space - 1e-6:
        raise ValueError(f"{cell.name}: no room for the equalising wires")

    for side in (-1, 1):
        def gate(offset):
            return p.x(side * offset if side > 0 else -offset - length)

        # Draw the restorer NMOS and the PMOS chain
        cell.strip(half, "n", n_low, n_low + RESTORE_N, [(gate(c.restore_gate), length)], [True, True])
        chain = [(gate(c.restore_gate), length, RESTORE_P), (gate(c.sense_gate), length, SENSE_P)]
        chain_centres, _ = cell.mixed_strip(half, "p", p_high, chain if side < 0 else chain[::-1],
                                            [True] * 3, high=True)
        middle = chain_centres[1] - cell.width / 2

        # Join sense and restorer gates
        sense_x = side * (c.sense_gate + length / 2)
        restore_x = side * (c.restore_gate + length / 2)
        p.poly_column(half, sense_x, n_low + SENSE_N, p_high - SENSE_P)
        p.poly_column(half, restore_x, n_low + RESTORE_N, p_high - RESTORE_P)
        p.box(half, "poly", restore_x, bridge, sense_x, bridge + length)

        # Tie the sense PMOS to VDD and the restorer NMOS to VSS
        p.metal_column(half, side * c.p_supply, p_high - enclosure, cell.row)
        p.metal_column(half, side * c.n_supply, 0, n_low + enclosure)

        # Join the sense drain to the restorer's PMOS source
        p.metal_column(half, side * c.drain, n_low + enclosure - p.metal_end, p_high - enclosure + p.metal_end)
        p.box(half, "metal1", side * (c.drain - cut / 2), p_high - min(SENSE_P, RESTORE_P) + enclosure - p.metal_end,
              middle + side * cut / 2, p_high - enclosure + p.metal_end)

        # Draw the output column as the pin and lift it onto its riser
        p.output_pin(half, "Y_N" if side < 0 else "Y", side * c.output, n_low + enclosure - p.metal_end,
                     p_high - enclosure + p.metal_end)
        p.via(half, side * c.output_riser, low_trunk)
        p.metal_row(half, side * c.output, side * c.output_riser, low_trunk)

        # Run the tail from its contact to the riser contact
        p.metal_column(half, side * abs(tail_contact), n_low, tail_via + cut / 2)
        p.via(half, side * c.tail, tail_via)
        p.metal_row(half, side * abs(tail_contact), side * c.tail, tail_via)

        # Wire MP0's terminal to the sense drain
        p.metal_column(half, side * c.equalise, equalise_y - cut / 2, p_high - EQUALISE_P + enclosure)
        p.metal_row(half, side * c.equalise, side * c.drain, equalise_y)

    # Cross-couple the pair
    p.cross_couple(half, c.sense_gate, c.tail, c.drain, high_trunk, low_trunk)

    return {"tail_via": tail_via, "output_via": low_trunk}


def feed_m1_gate(cell, p, c, landing):
    """Hook M1's gate to FEEDBACK, which comes down the left riser from its track in the top row."""
    half = cell.bottom
    length = p.length
    rows = p.rows

    # Join M1's gate to a poly bar under MP0 that carries both feedback risers
    m1_gate_top = rows.n_low + M1_N
    join_top = rows.p_high - EQUALISE_P - p.endcap - p.poly_space
    join_bottom = join_top - length
    p.poly_column(half, 0, m1_gate_top, join_top)
    p.box(half, "poly", -c.feedback - length / 2, join_bottom, c.feedback + length / 2, join_top)

    # Stop the right riser short of the tap. It is drawn only so both sense nodes pass the same poly.
    p.poly_column(half, c.feedback, join_bottom, cell.row - cell.tap_half_height - p.poly_to_diffusion)

    # Run the left riser under the VDD rail up to the feedback track
    p.poly_column(half, -c.feedback, join_bottom, cell.height - landing)


def network_row(cell, p, c, bottom):
    """Top row: pull-down network with the foot under the clock riser, then the NOR2 and inverter."""
    half = cell.top
    rows = p.rows
    cut, enclosure, length, pad = p.cut, p.enclosure, p.length, p.pad
    n_low, p_high = rows.n_low, rows.p_high
    space = cut + p.metal_space
    height = cell.height

    # Lift the network by one track, so Z can run below it. Z runs along the VSS rail for more than a
    # micron, so it keeps the wider M1.e spacing from the rail.
    z_track = cell.rail_half_width + cell.r("M1.e") + cut / 2
    network_low = cell.snap_up(z_track + cut / 2 + p.metal_space - enclosure + p.metal_end)
    network_top = network_low + NETWORK_N
    network_metal_top = network_top - enclosure + p.metal_end

    # Draw TAIL_Y, A and W on the left strip, then the foot with B, A_N and B_N around the TAIL_YN riser
    cell.strip(half, "n", network_low, network_top, [(p.x(c.a), length)], [True, True])
    cell.mixed_strip(half, "n", network_low,
                     [(p.x(-length / 2), length, FOOT_N), (p.x(c.b), length, NETWORK_N),
                      (p.x(c.a_n), length, NETWORK_N), (p.x(c.b_n), length, NETWORK_N)], [True] * 5)

    # Stack the tracks above the block's contacts. FEEDBACK runs between FEEDBACK_N and STACK, and the
    # track below FEEDBACK_N is left empty, so W never runs beside FEEDBACK.
    tallest = max(NOR_N, INVERTER_N)
    block_track = n_low + tallest - enclosure + p.metal_end + p.metal_space + cut / 2
    feedback_n_track = block_track + 3 * space
    feedback_track = feedback_n_track + space
    stack_track = feedback_n_track + 2 * space
    pin_via = stack_track + cut / 2 + p.metal_space + cut / 2 + p.metal_end
    pin_top = cell.row - cell.rail_half_width - p.metal_space

    # Tie the foot's source to VSS
    p.metal_column(half, c.ground, 0, network_low + enclosure)

    # Join Z below the network
    for x in (c.z_foot, c.z_right):
        p.metal_column(half, x, z_track - cut / 2, network_low + enclosure)
    p.metal_row(half, c.z_foot, c.z_right, z_track)
    cell.label("Z", "metal1", half.box(p.x(c.z_foot), z_track - cut / 2, p.x(c.z_right), z_track + cut / 2))

    # Join W on the lowest track above the network, which crosses only the foot and B
    w_track = network_metal_top + p.metal_space + cut / 2
    for x in (c.w_left, c.w_right):
        p.metal_column(half, x, network_metal_top - cut, w_track + cut / 2)
    p.metal_row(half, c.w_left, c.w_right, w_track)
    cell.label("W", "metal1", half.box(p.x(c.w_left), w_track - cut / 2, p.x(c.w_right), w_track + cut / 2))

    # Land TAIL_Y beside its contact and TAIL_YN straight onto its contact
    tail_via = network_top + p.poly_to_diffusion + pad
    p.metal_column(half, c.tail_y, network_metal_top - cut, tail_via + cut / 2)
    p.via(half, -c.tail, tail_via)
    p.metal_row(half, -c.tail, c.tail_y, tail_via)
    cell.label("TAIL_Y", "metal1", half.box(p.x(-c.tail), tail_via - cut / 2, p.x(c.tail_y), tail_via + cut / 2))
    p.via(half, c.tail, tail_via)
    p.metal_column(half, c.tail, network_metal_top - cut, tail_via)
    cell.label("TAIL_YN", "metal1", half.box(p.x(c.tail - cut / 2), tail_via - cut / 2,
                                             p.x(c.tail + cut / 2), tail_via + cut / 2))
    for x in (-c.tail, c.tail):
        p.box(cell.bottom, "poly", x - length / 2, bottom["tail_via"], x + length / 2, height - tail_via)

    # Run the clock riser from MP0's gate straight into the foot
    p.box(cell.bottom, "poly", -length / 2, p_high, length / 2, height - (network_low + FOOT_N))

    # Contact the inputs above the tracks. This list is the only place that assigns A and A_N to their gates.
    for name, x in (("A", c.a), ("CLK", -length / 2), ("B", c.b), ("A_N", c.a_n), ("B_N", c.b_n)):
        p.input_pin(half, name, x + length / 2, network_top, pin_via, pin_top)

    # Draw the inverter and the Y half of the NOR2 on the Y riser
    block = [(p.x(c.inverter), length), (p.x(c.nor_y), length)]
    n_widths = (INVERTER_N, NOR_N)
    p_widths = (INVERTER_P, NOR_P)
    _, n_metals = cell.mixed_strip(half, "n", n_low, [(x, l, w) for (x, l), w in zip(block, n_widths)],
                                   [True] * 3)
    _, p_metals = cell.mixed_strip(half, "p", p_high, [(x, l, w) for (x, l), w in zip(block, p_widths)],
                                   [True] * 3, high=True)
    p.poly_column(half, c.inverter + length / 2, n_low + INVERTER_N, p_high - INVERTER_P)

    # Draw the Y_N half of the NOR2 on the Y_N riser
    y_n_gate = [(p.x(-c.output_riser - length / 2), length, NOR_N)]
    cell.mixed_strip(half, "n", n_low, y_n_gate, [True, True])
    cell.mixed_strip(half, "p", p_high, y_n_gate, [True, True], high=True)

    # Run both output risers through their NOR2 gates
    for side in (-1, 1):
        x = side * c.output_riser
        p.box(cell.bottom, "poly", x - length / 2, bottom["output_via"], x + length / 2, height - (n_low + NOR_N))

    # Tie the block's sources to the rails
    for x in (c.block_supply, -c.nor_outer):
        p.metal_column(half, x, 0, n_low + enclosure)
    p.metal_column(half, c.block_supply, p_high - enclosure, cell.row)

    # Join the inverter drains through a poly pole, so FEEDBACK_N can pass over it on Metal1
    n_contact_y = n_low + INVERTER_N / 2
    p_contact_y = p_high - INVERTER_P / 2
    p.poly_column(half, c.pole, n_contact_y, p_contact_y)
    for y in (n_contact_y, p_contact_y):
        p.via(half, c.pole, y)
        p.metal_row(half, c.pole, c.block_feedback, y)

    # Bring FEEDBACK from the block to the left feedback riser
    p.via(half, c.pole, feedback_track)
    p.via(half, -c.feedback, feedback_track)
    p.metal_row(half, -c.feedback, c.pole, feedback_track)
    cell.label("FEEDBACK", "metal1", half.box(p.x(-c.feedback), feedback_track - cut / 2,
                                              p.x(c.pole), feedback_track + cut / 2))

    # Join FEEDBACK_N across the cell
    n_metal_top = n_metals[2][1]
    p_metal_low = p_metals[2][0]
    p.via(half, c.inverter + length / 2, feedback_n_track)
    p.metal_column(half, c.nor_outer, n_metal_top - cut, feedback_n_track + cut / 2)
    p.metal_column(half, -c.nor_inner, n_metal_top - cut, feedback_n_track + cut / 2)
    p.metal_column(half, -c.nor_outer, feedback_n_track - cut / 2, p_metal_low + cut)
    p.metal_row(half, -c.nor_outer, c.nor_outer, feedback_n_track)

    # Join STACK across the cell
    for x in (-c.nor_inner, c.nor_outer):
        p.metal_column(half, x, stack_track - cut / 2, p_metal_low + cut)
    p.metal_row(half, -c.nor_inner, c.nor_outer, stack_track)
    return {"feedback": feedback_track}


def build_crsabl_and2(kit):
    cell = Cell("CRSABL_AND2", kit, SITES)
    p = Plan(cell)
    c = Columns(cell, p)
    bottom = sense_row(cell, p, c)
    top = network_row(cell, p, c, bottom)
    feed_m1_gate(cell, p, c, top["feedback"])

    # Break the well tap under the clock, feedback, tail and output risers
    length = p.length
    crossings = []
    for x in (0, -c.feedback, -c.tail, c.tail, -c.output_riser, c.output_riser):
        crossings.append((p.x(x - length / 2), p.x(x + length / 2)))
    cell.frame(crossings=crossings)
    return cell
