"""CRSABL_AND2: charge-recycling sense-amplifier-based domino AND2."""

from .geometry import Cell
from .sabl import Plan

SITES = 20

# Device widths and lengths in um
EQUALISE_P = 0.60
SENSE_N, SENSE_P = 0.30, 0.30
M1_N, M1_LENGTH = 0.30, 0.13
NETWORK_N = 0.30
FOOT_N = 0.45
RESTORE_N, RESTORE_P = 0.30, 0.30
FEEDBACK_P = 0.30


class Columns:
    """Centre-relative x of every column both rows must agree on."""

    def __init__(self, cell, p):
        length, cut, to_gate = p.length, p.cut, p.to_gate
        contact_gap = to_gate + cut / 2
        diffusion_end = cut / 2 + p.enclosure
        clearance = p.pad + p.poly_space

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

        # Put a feedback PMOS on each output riser, with the FEEDBACK jumper inside its drain. The jumper's
        # poly contact also keeps Gat.b from the B_N input contact.
        jumper_least = self.b_n + length / 2 + 2 * p.pad + p.poly_space
        jumper_riser = jumper_least + p.pad + p.poly_to_diffusion + diffusion_end + contact_gap + length / 2
        self.output_riser = cell.snap_up(max(output_riser, jumper_riser))
        self.feedback_drain = self.output_riser - length / 2 - contact_gap
        self.feedback_source = self.output_riser + length / 2 + contact_gap
        self.jumper = self.feedback_drain - diffusion_end - p.poly_to_diffusion - p.pad

        # Jog each source column outward, clear of the other output's riser contact
        self.jog = self.output_riser + cut / 2 + p.metal_end + p.metal_space + cut / 2
        right_edge = max(self.feedback_source + diffusion_end + cell.diffusion_clearance,
                         self.jog + cut / 2 + cell.edge_clearance("M1.b"))
        if right_edge > cell.width / 2 + 1e-6:
            raise ValueError(f"{cell.name}: feedback PMOS pair needs {2 * right_edge:.3f} um")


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


def feed_m1_gate(cell, p, c, end):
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

    # Run the left riser under the VDD rail, through the FEEDBACK track to the end of the output risers
    p.poly_column(half, -c.feedback, join_bottom, cell.height - end)


def network_row(cell, p, c, bottom):
    """Top row: pull-down network with the foot under the clock riser, a feedback PMOS at each end."""
    half = cell.top
    cut, enclosure, length, pad = p.cut, p.enclosure, p.length, p.pad
    p_high = p.rows.p_high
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

    # Tie the foot's source to VSS
    p.metal_column(half, c.ground, 0, network_low + enclosure)

    # Join Z below the network
    for x in (c.z_foot, c.z_right):
        p.metal_column(half, x, z_track - cut / 2, network_low + enclosure)
    p.metal_row(half, c.z_foot, c.z_right, z_track)
    cell.label("Z", "metal1", half.box(p.x(c.z_foot), z_track - cut / 2, p.x(c.z_right), z_track + cut / 2))

    # Join W on the lowest track above the network, which crosses only the foot and B
    foot_metal_top = network_low + FOOT_N - enclosure + p.metal_end
    w_track = max(network_metal_top, foot_metal_top) + p.metal_space + cut / 2
    for x in (c.w_left, c.w_right):
        p.metal_column(half, x, network_metal_top - cut, w_track + cut / 2)
    p.metal_row(half, c.w_left, c.w_right, w_track)
    cell.label("W", "metal1", half.box(p.x(c.w_left), w_track - cut / 2, p.x(c.w_right), w_track + cut / 2))

    # Spread Y_N, FEEDBACK and Y evenly between W and the feedback PMOS contacts, and put the input contacts
    # in line with those. FEEDBACK runs between the outputs, so it couples to both alike, and the wide gaps
    # keep down the load that FEEDBACK adds to the rising output.
    contact_y = p_high - FEEDBACK_P / 2
    contact_low = p_high - FEEDBACK_P + enclosure - p.metal_end
    contact_high = p_high - enclosure + p.metal_end
    gap = cell.snap_down((contact_low - (w_track + cut / 2) - 3 * cut) / 4)
    if gap < p.metal_space - 1e-6:
        raise ValueError(f"{cell.name}: no room for the output and feedback tracks")
    y_n_track = w_track + cut + gap
    feedback_track = y_n_track + cut + gap
    y_track = feedback_track + cut + gap
    poly_end = y_n_track - pad
    pin_top = cell.row - cell.rail_half_width - p.metal_space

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
        p.input_pin(half, name, x + length / 2, network_top, contact_y, pin_top)

    # Draw MP6 on the Y_N riser and MP7 on the Y riser. Both risers end at the Y_N contact, so each one
    # passes under the other output's track.
    for side in (-1, 1):
        riser = side * c.output_riser
        cell.strip(half, "p", p_high - FEEDBACK_P, p_high, [(p.x(riser - length / 2), length)], [True, True])
        p.box(cell.bottom, "poly", riser - length / 2, bottom["output_via"], riser + length / 2, height - poly_end)

        # Jog the source out past the riser contact. Both source columns reach down to the Y_N track, so the
        # outputs carry the same metal.
        source, jog = side * c.feedback_source, side * c.jog
        p.box(half, "metal1", source - side * cut / 2, contact_low, jog + side * cut / 2, contact_high)
        p.metal_column(half, jog, y_n_track - cut / 2, contact_high)

        # Bring the drain inward and under the Y track on a poly jumper. The drain's metal and the jumper's
        # contact are mirrored about the FEEDBACK track below Y_N, so FEEDBACK couples to both outputs alike.
        jumper, drain = side * c.jumper, side * c.feedback_drain
        mirror_y = 2 * feedback_track - contact_y
        for y in (contact_y, mirror_y):
            p.metal_row(half, jumper, drain, y)
            p.via(half, jumper, y)
        p.metal_column(half, drain, 2 * feedback_track - contact_high, 2 * feedback_track - contact_low)
        p.poly_column(half, jumper, mirror_y, contact_y)
        p.via(half, jumper, feedback_track)

    # Take Y from its riser to the source of MP6, and Y_N from its riser to the source of MP7
    p.via(half, c.output_riser, y_track)
    p.metal_row(half, -c.jog, c.output_riser, y_track)
    p.via(half, -c.output_riser, y_n_track)
    p.metal_row(half, -c.output_riser, c.jog, y_n_track)

    # Join the drains on the FEEDBACK track and land it on the left feedback riser
    p.metal_row(half, -c.jumper, c.jumper, feedback_track)
    p.via(half, -c.feedback, feedback_track)
    cell.label("FEEDBACK", "metal1", half.box(p.x(-c.jumper), feedback_track - cut / 2,
                                              p.x(c.jumper), feedback_track + cut / 2))
    return {"poly_end": poly_end}


def build_crsabl_and2(kit):
    cell = Cell("CRSABL_AND2", kit, SITES)
    p = Plan(cell)
    c = Columns(cell, p)
    bottom = sense_row(cell, p, c)
    top = network_row(cell, p, c, bottom)
    feed_m1_gate(cell, p, c, top["poly_end"])

    # Break the well tap under the clock, feedback, tail and output risers
    length = p.length
    crossings = []
    for x in (0, -c.feedback, -c.tail, c.tail, -c.output_riser, c.output_riser):
        crossings.append((p.x(x - length / 2), p.x(x + length / 2)))
    cell.frame(crossings=crossings)
    return cell
