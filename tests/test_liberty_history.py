"""CRSABL_AND2's Liberty delays against a re-simulation after an evaluation and the specified 25 ns of precharge."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from efras.ngspice import Conditions, figure, run_deck
from efras.kit import kit_root

REPOSITORY = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases/history_crsabl_and2.sp"
NETLIST = REPOSITORY / "build/signoff/efras/netlists/CRSABL_AND2.spice"
LIBERTY = REPOSITORY / "lib/efras_ss_hot_1p08V_125C.lib"
SS_HOT = Conditions(process="ss", temp=125, params={"vdd": 1.08})

# A table entry agrees when it is within 5% or 2 ps of the re-simulation, as the requirements ask of the Liberty
SHARE = 0.05
MARGIN_PS = 2.0

INPUTS = ("a", "a_n", "b", "b_n")
SETTINGS = (".param slew=", ".param history_", ".param side_", ".param pin_", ".param out_y=")

# Arc, output, side inputs, inputs of the earlier cycle (raising the other output), slew and load: the two grid
# points at which the Liberty was 11% and 6% fast after a 25 ns precharge at ss_hot
POINTS = [
    ("B_N", "Y_N", {"a_n"}, {"a", "b"}, 0, 0),
    ("CLK", "Y", {"a", "b"}, {"a_n", "b_n"}, 0, 0),
]


def table_delay_ps(path, pin, output, slew_index, load_index):
    """cell_rise of the arc pin -> output of CRSABL_AND2 at one grid point, in ps."""
    library = parse_liberty(Path(path).read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "CRSABL_AND2")
    pin_group = next(group for group in cell.get_groups("pin") if str(group.args[0]) == output)
    timings = [timing for timing in pin_group.get_groups("timing") if str(timing["related_pin"]).strip('"') == pin]
    assert len(timings) == 1, f"{len(timings)} timing groups from {pin} to {output}"
    table = timings[0].get_group("cell_rise")
    slews = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
    loads = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
    return float(table.get_array("values")[slew_index][load_index]) * 1e3, slews[slew_index], loads[load_index]


def agrees(table_ps, simulated_ps):
    """False when the table is faster than the re-simulation by more than both 5% and 2 ps."""
    return table_ps >= simulated_ps - max(SHARE * simulated_ps, MARGIN_PS)


@pytest.mark.parametrize("table, simulated, expected", [
    (95.01, 100.0, True), (94.99, 100.0, False),
    (38.01, 40.0, True), (37.99, 40.0, False),
    (130.0, 100.0, True),
])
def test_agreement_just_either_side_of_its_bound(table, simulated, expected):
    assert agrees(table, simulated) is expected


def test_table_reader_refuses_a_missing_arc_or_file(cases):
    # The load reader's case has CRSABL_AND2's outputs but no timing group
    with pytest.raises(AssertionError, match="0 timing groups from B_N to Y_N"):
        table_delay_ps(cases / "precharge_loads.lib", "B_N", "Y_N", 0, 0)
    with pytest.raises(FileNotFoundError):
        table_delay_ps(cases / "missing.lib", "B_N", "Y_N", 0, 0)


@pytest.mark.parametrize("pin, output, side, history, slew_index, load_index", POINTS,
                         ids=[f"{point[0]}_{point[1]}" for point in POINTS])
def test_table_is_not_faster_than_after_a_25_ns_precharge(tmp_path, pin, output, side, history, slew_index,
                                                         load_index):
    table_ps, slew_ns, load_pf = table_delay_ps(LIBERTY, pin, output, slew_index, load_index)
    text = DECK.read_text()
    settings = [f".param slew={slew_ns * 1e3:g}p load={load_pf * 1e3:g}f clock_arc={int(pin == 'CLK')} "
                f"out_y={int(output == 'Y')}"]
    settings += [f".param history_{name}={int(name in history)} side_{name}={int(name in side)} "
                 f"pin_{name}={int(name == pin.lower())}" for name in INPUTS]
    # The deck's own settings give way to the point's
    lines = text.splitlines()
    at = next(number for number, line in enumerate(lines) if line.startswith(SETTINGS))
    kept = [line for line in lines if not line.startswith(SETTINGS)]
    deck = tmp_path / "history.sp"
    deck.write_text("\n".join(kept[:at] + settings + kept[at:]) + "\n")
    simulated_ps = figure(run_deck(deck, [NETLIST], SS_HOT, tmp_path / "run", kit_root()), "delay_ps")
    print(f"history: {pin} to {output} at {slew_ns * 1e3:g} ps and {load_pf * 1e3:g} fF, ss_hot: "
          f"table {table_ps:.1f} ps, after 25 ns of precharge {simulated_ps:.1f} ps")
    assert agrees(table_ps, simulated_ps), \
        f"{pin} to {output}: table {table_ps:.1f} ps is faster than {simulated_ps:.1f} ps by more than 5% and 2 ps"
