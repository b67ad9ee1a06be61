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
    for strip, half in ((first_n, bottom), (output_n, top)):
        cell.tie_to_rail(half, strip, strip.contacts[0])
        cell.tie_to_rail(half, strip, strip.contacts[-1])
    for strip, half in ((first_p, bottom), (output_p, top)):
        cell.tie_to_rail(half, strip, strip.contacts[0])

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
    cell.gate_input(bottom, "A", first_n.contacts[0], cell.snap((jog_high + first_p.y0) / 2), gate_a + length,
                    first_n.metal_y1 + metal_space, first_p.metal_y0 - metal_space)

    # Route X from the NMOS drain to the PMOS drain
    x_n, x_p = output_n.contacts[1], output_p.contacts[-1]
    x_low = output_n.metal_y1 + metal_space
    top.paint("metal1", x_n - cut / 2, output_n.metal_y1, x_n + cut / 2, x_low + wire)
    top.paint("metal1", x_n - cut / 2, x_low, x_p + cut / 2, x_low + wire)
    top.paint("metal1", x_p - cut / 2, x_low, x_p + cut / 2, output_p.metal_y0)
    cell.pin("X", "metal1", top.box(x_p - cut / 2, x_low, x_p + cut / 2, output_p.metal_y1), "output")

    # Contact the ISO input in the top row
    iso_low = output_n.metal_y1 + metal_space
    iso_high = output_p.metal_y0 - metal_space
    cell.gate_input(top, "ISO", output_n.contacts[0], cell.snap((iso_low + iso_high) / 2), gate_iso + length,
                    iso_low, iso_high)
    return cell
