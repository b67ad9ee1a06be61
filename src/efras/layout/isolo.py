"""ISOLO_X1: X = A & !ISO, built as two NOR2 stages."""

from .geometry import Cell, Rows

SITES = 5
LENGTH = "Gat.a"

# Device widths in um: first NOR (A, ISO) and output NOR (AN, ISO)
FIRST_N, FIRST_P = 0.42, 0.74
OUTPUT_N, OUTPUT_P = 0.74, 1.12


def build(kit):
    cell = Cell("ISOLO_X1", kit, SITES)
    rows = Rows(cell)
    r = cell.r
    length = r(LENGTH)
    cut, to_gate = r("Cnt.a"), r("Cnt.f")
    wire = r("M1.a")
    metal_space = r("M1.b")

    # Place gate columns
    first_contact = cell.diffusion_clearance + r("Cnt.c") + cut / 2
    gate_a = first_contact + cut / 2 + to_gate
    gate_iso = gate_a + length + 2 * to_gate + cut
    bottom_end = gate_iso + length + to_gate + cut + r("Cnt.c")
    gate_an = cell.snap_up(bottom_end + r("Gat.d"))

    # Draw the first NOR in the bottom row: AN = !(A | ISO)
    bottom = cell.bottom
    n_low = rows.n_low
    first_n = cell.strip(bottom, "n", n_low, n_low + FIRST_N,
                         [(gate_a, length), (gate_iso, length)], [True, True, True])
    first_p = cell.strip(bottom, "p", rows.p_high - FIRST_P, rows.p_high,
                         [(gate_a, length), (gate_iso, length)], [True, False, True])

    # Draw the output NOR in the top row: X = !(AN | ISO)
    top = cell.top
    output_n = cell.strip(top, "n", n_low, n_low + OUTPUT_N,
                          [(gate_iso, length), (gate_an, length)], [True, True, True])
    output_p = cell.strip(top, "p", rows.p_high - OUTPUT_P, rows.p_high,
                          [(gate_iso, length), (gate_an, length)], [True, False, True])

    cell.frame(crossings=[(gate_iso, gate_iso + length), (gate_an, gate_an + length)])

    # Join gates between strips and across the VDD rail
    bottom.paint("poly", gate_a, first_n.y1, gate_a + length, first_p.y0)
    bottom.paint("poly", gate_iso, first_n.y1, gate_iso + length, first_p.y0)
    top.paint("poly", gate_iso, output_n.y1, gate_iso + length, output_p.y0)
    top.paint("poly", gate_an, output_n.y1, gate_an + length, output_p.y0)
    cell.paint("poly", gate_iso, first_p.y1, gate_iso + length, top.y(output_p.y1))

    # Tie sources to the rails
    rail = cell.rail_half_width
    for strip, half in ((first_n, bottom), (output_n, top)):
        for centre in (strip.contacts[0], strip.contacts[-1]):
            half.paint("metal1", centre - cut / 2, 0, centre + cut / 2, strip.y0 + r("Cnt.c"))
    for strip, half in ((first_p, bottom), (output_p, top)):
        centre = strip.contacts[0]
        half.paint("metal1", centre - cut / 2, strip.y1 - r("Cnt.c"), centre + cut / 2, cell.row)

    # Route AN to the poly that gates the output NOR
    jog_low = first_n.metal_y1 + metal_space
    jog_high = jog_low + wire
    an_n, an_p = first_n.contacts[1], first_p.contacts[-1]
    bottom.paint("metal1", an_n - cut / 2, first_n.metal_y1, an_n + cut / 2, jog_high)
    bottom.paint("metal1", an_p - cut / 2, jog_low, an_p + cut / 2, first_p.metal_y0)
    an_x = gate_an + length / 2
    pad = cell.poly_contact(bottom, an_x, (jog_low + jog_high) / 2)
    bottom.paint("metal1", an_n - cut / 2, jog_low, pad[2], jog_high)
    cell.paint("poly", gate_an, bottom.y((jog_low + jog_high) / 2), gate_an + length, top.y(output_p.y1))

    # Contact the A input
    a_x = first_n.contacts[0]
    a_y = cell.snap((jog_high + first_p.y0) / 2)
    cell.poly_contact(bottom, a_x, a_y, horizontal=False)
    poly_half = cut / 2 + r("Cnt.d")
    bottom.paint("poly", a_x, a_y - poly_half, gate_a + length, a_y + poly_half)
    a_box = (a_x - cut / 2, first_n.metal_y1 + metal_space, a_x + cut / 2, first_p.metal_y0 - metal_space)
    bottom.paint("metal1", *a_box)
    cell.pin("A", "metal1", bottom.box(*a_box), "input")

    # Route X from the NMOS drain to the PMOS drain
    x_n, x_p = output_n.contacts[1], output_p.contacts[-1]
    x_low = output_n.metal_y1 + metal_space
    top.paint("metal1", x_n - cut / 2, output_n.metal_y1, x_n + cut / 2, x_low + wire)
    top.paint("metal1", x_n - cut / 2, x_low, x_p + cut / 2, x_low + wire)
    top.paint("metal1", x_p - cut / 2, x_low, x_p + cut / 2, output_p.metal_y0)
    cell.pin("X", "metal1", top.box(x_p - cut / 2, x_low, x_p + cut / 2, output_p.metal_y1), "output")

    # Contact the ISO input in the top row
    iso_x = output_n.contacts[0]
    iso_low = output_n.metal_y1 + metal_space
    iso_high = output_p.metal_y0 - metal_space
    iso_y = cell.snap((iso_low + iso_high) / 2)
    cell.poly_contact(top, iso_x, iso_y, horizontal=False)
    top.paint("poly", iso_x, iso_y - poly_half, gate_iso + length, iso_y + poly_half)
    iso_box = (iso_x - cut / 2, iso_low, iso_x + cut / 2, iso_high)
    top.paint("metal1", *iso_box)
    cell.pin("ISO", "metal1", top.box(*iso_box), "input")
    return cell
