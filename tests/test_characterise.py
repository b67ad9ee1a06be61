"""Characteriser measurements, arcs, Liberty and Verilog."""

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from efras import characterise as ch
from efras.kit import kit_root
from efras.ngspice import Conditions, figure, run_deck

ROOT = Path(__file__).parent.parent


def cell(name):
    return ch.read_cells(ROOT / ch.CONFIG, [name], lef_pattern=str(ROOT / ch.CELL_LEF))[0]


# Threshold crossings

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_rising_crossing_is_interpolated():
    assert ch.crossing(TIME, [0.0, 0.2, 0.8, 1.0, 1.0], 0.5, "rise") == pytest.approx(1.5)


def test_falling_crossing_is_interpolated():
    assert ch.crossing(TIME, [1.0, 1.0, 0.6, 0.2, 0.0], 0.5, "fall") == pytest.approx(2.25)


def test_crossing_takes_the_first_after_start():
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert ch.crossing(TIME, values, 0.5, "rise") == pytest.approx(0.5)
    assert ch.crossing(TIME, values, 0.5, "rise", start=1.0) == pytest.approx(2.5)
    assert ch.crossing(TIME, values, 0.5, "fall", start=0.0) == pytest.approx(1.5)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(ch.CharacterisationError, match="no fall"):
        ch.crossing(TIME, [0.0, 0.2, 0.8, 1.0, 1.0], 0.5, "fall")


def test_crossing_outside_the_window_fails():
    with pytest.raises(ch.CharacterisationError, match="no rise"):
        ch.crossing(TIME, [0.0, 0.2, 0.8, 1.0, 1.0], 0.5, "rise", start=0.0, stop=1.0)


def test_unknown_direction_fails():
    with pytest.raises(ch.CharacterisationError, match="neither"):
        ch.crossing(TIME, [0.0, 1.0, 1.0, 1.0, 1.0], 0.5, "up")


def test_integral_of_a_ramp_with_interpolated_ends():
    assert ch.integral(TIME, [0.0, 1.0, 2.0, 3.0, 4.0], 0.5, 2.5) == pytest.approx(3.0)


def test_integral_outside_the_run_fails():
    with pytest.raises(ch.CharacterisationError, match="outside"):
        ch.integral(TIME, [0.0] * 5, 1.0, 5.0)


# Edge timing and the settled output

def waveforms(output_end):
    """Input rising at 1 ns, output rising from 1.2 ns to its end value at 1.8 ns."""
    time = [0.0, 1.0e-9, 1.1e-9, 1.2e-9, 1.8e-9, 3.0e-9]
    return ch.Waveforms(time, {"v(a)": [0.0, 0.0, 1.2, 1.2, 1.2, 1.2],
                               "v(x)": [0.0, 0.0, 0.0, 0.0, output_end, output_end]})


def test_edge_timing_uses_the_library_thresholds():
    delay, transition = ch.edge_timing(waveforms(1.2), "a", 1.2, "x", 1.2, "rise", "rise", 0.9e-9, 3.0e-9)
    assert delay == pytest.approx(1.5e-9 - 1.05e-9)
    assert transition == pytest.approx(0.6 * 0.6e-9)


def test_output_just_settled_passes():
    ch.edge_timing(waveforms(1.2 * (1 - ch.SETTLED_SHARE) + 1e-4), "a", 1.2, "x", 1.2, "rise", "rise",
                   0.9e-9, 3.0e-9)


def test_output_just_short_of_settled_fails():
    with pytest.raises(ch.CharacterisationError, match="ends at"):
        ch.edge_timing(waveforms(1.2 * (1 - ch.SETTLED_SHARE) - 1e-4), "a", 1.2, "x", 1.2, "rise", "rise",
                       0.9e-9, 3.0e-9)


# Supply energy of an edge

def supply_waveforms(end_power_w):
    """VDD at 1.2 V drawing 1 mW for 1 ns, then end_power_w from 2 ns to 3 ns."""
    time = [0.0, 1.0e-9, 1.0001e-9, 2.0e-9, 2.0001e-9, 3.0e-9]
    power = [0.0, 0.0, 1e-3, 1e-3, end_power_w, end_power_w]
    return ch.Waveforms(time, {"i(vvdd)": [-value / 1.2 for value in power]})


def test_edge_energy_less_leakage():
    lsdn = cell("LSDN_X1")
    corner = ch.read_corners(ROOT / ch.LIMITS, ["tt"])[0]
    energy = ch.supply_energy(lsdn, corner, supply_waveforms(1e-7), 0.0, 3.0e-9, {"VDD": 1e-7})
    assert energy["VDD"] == pytest.approx(1e-12 - 1e-7 * 1e-9, rel=1e-3)


def test_supply_just_settled_passes_and_just_unsettled_fails():
    lsdn = cell("LSDN_X1")
    corner = ch.read_corners(ROOT / ch.LIMITS, ["tt"])[0]
    ch.supply_energy(lsdn, corner, supply_waveforms(0.99 * ch.SETTLED_POWER_W), 0.0, 3.0e-9, {"VDD": 0.0})
    with pytest.raises(ch.CharacterisationError, match="still draws"):
        ch.supply_energy(lsdn, corner, supply_waveforms(1.01 * ch.SETTLED_POWER_W), 0.0, 3.0e-9, {"VDD": 0.0})


def test_state_after_each_step():
    plan = ch.Plan({"A": 0, "ISO": 0}, [ch.Step("A", 1.0, True, 0.04), ch.Step("A", 3.0, False, 0.04)], 5.1, {})
    assert ch.state_at(plan, 2.0) == {"A": 1, "ISO": 0}
    assert ch.state_at(plan, 5.0) == {"A": 0, "ISO": 0}
    assert ch.state_at(plan, 0.5) == {"A": 0, "ISO": 0}


# Slowest side state

@pytest.mark.parametrize("delays, expected", [
    ([1.0, 3.0], 1),
    ([3.0, 1.0], 0),
    ([2.0, 5.0, 1.0], 1),
    ([1.0, 2.0, 5.0], 2),
    ([5.0, 2.0, 1.0], 0),
    ([4.0, 4.0], 0),
    ([7.0], 0),
])
def test_slowest_side_state(delays, expected):
    print(f"slowest of {delays}")
    assert ch.slowest(delays) == expected


def test_no_side_state_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([])


# Arcs from the functions

def test_level_shifter_has_one_arc_with_both_edges():
    arcs = ch.find_arcs(cell("LSDN_X1"))
    assert [(arc.pin, arc.output, arc.sense, arc.edges) for arc in arcs] == [
        ("A", "X", "positive_unate", ["rise", "fall"])]


def test_isolation_arcs_and_senses():
    arcs = {(arc.pin, arc.output): arc for arc in ch.find_arcs(cell("ISOLO_X1"))}
    assert arcs[("A", "X")].sense == "positive_unate"
    assert arcs[("A", "X")].rise_states == [{"ISO": 0}]
    assert arcs[("ISO", "X")].sense == "negative_unate"
    assert arcs[("ISO", "X")].rise_states == [{"A": 1}]


def test_dynamic_gate_data_arcs_rise_only_while_clock_high():
    arcs = {(arc.pin, arc.output): arc for arc in ch.find_arcs(cell("SABL_AND2"))}
    assert sorted(arcs) == [("A", "Y"), ("A_N", "Y_N"), ("B", "Y"), ("B", "Y_N"), ("B_N", "Y_N"),
                            ("CLK", "Y"), ("CLK", "Y_N")]
    for (pin, _), arc in arcs.items():
        if pin == "CLK":
            assert arc.edges == ["rise", "fall"]
        else:
            assert arc.edges == ["rise"]
            assert all(side["CLK"] == 1 for side in arc.rise_states)
    assert len(arcs[("CLK", "Y_N")].rise_states) == 4
    assert len(arcs[("B_N", "Y_N")].rise_states) == 3


def test_garbled_function_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.evaluate("A & & B", {"A": 1, "B": 1})
    with pytest.raises(ch.CharacterisationError, match="no input"):
        ch.evaluate("A & C", {"A": 1, "B": 1})
    with pytest.raises(ch.CharacterisationError, match="can't read"):
        ch.evaluate("A + B", {"A": 1, "B": 1})


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no \\[\\[cell\\]\\]"):
        ch.read_cells(ROOT / ch.CONFIG, ["nokit_inv"])
    with pytest.raises(ch.CharacterisationError, match="missing"):
        ch.read_cells(tmp_path / "absent.toml", ["LSUP_X1"])


# Waveform files

def test_waveform_file_is_read(cases):
    waves = ch.read_waveforms(cases / "characterise_wave.txt")
    assert waves.time[-1] == pytest.approx(3e-9)
    assert waves["v(x)"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("text, message", [
    ("", "no waveform"),
    ("time v(a)\n0 0\n", "no waveform"),
    ("v(a) time\n0 0\n1 1\n", "header"),
    ("time v(a)\n0 0\n1e-9 x\n", "not a number"),
    ("time v(a)\n0 0\n1e-9\n", "values"),
    ("time v(a)\n0 0\n1e-9 nan\n", "not finite"),
    ("time v(a)\n1e-9 0\n0 1\n", "does not increase"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="missing"):
        ch.read_waveforms(tmp_path / "wave.txt")


def test_leakage_without_a_supply_figure_fails():
    with pytest.raises(ch.CharacterisationError, match="power_vddh"):
        ch.leakage_power(cell("LSUP_X1"), {"power_vdd": 1e-11, "power_a": 0.0})


def test_inner_nodes_leave_out_the_ports(cases):
    assert ch.inner_nodes(cases / "characterise_inverter.spice", "INV2") == ["mid"]


def test_netlist_line_of_unknown_kind_fails(cases):
    with pytest.raises(ch.CharacterisationError, match="can't read"):
        ch.inner_nodes(cases / "characterise_garbled.spice", "INV2")
    with pytest.raises(ch.CharacterisationError, match="no subcircuit"):
        ch.inner_nodes(cases / "characterise_inverter.spice", "NOKIT_INV")


def test_dynamic_leakage_state_is_set_in_precharge():
    plan = ch.leakage_plan(cell("SABL_AND2"), {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "CLK": 1})
    assert plan.initial == {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "CLK": 0}
    assert [(step.pin, step.rise) for step in plan.steps] == [("CLK", True)]


def test_data_arc_sets_its_side_inputs_in_precharge():
    sabl = cell("SABL_AND2")
    arc = next(arc for arc in ch.find_arcs(sabl) if (arc.pin, arc.output) == ("B", "Y_N"))
    plan = ch.arc_plan(sabl, arc, arc.rise_states[0], 0.04, 0.004)
    assert plan.initial == {"A": 0, "A_N": 1, "B": 0, "B_N": 0, "CLK": 0}
    order = [(step.pin, step.rise) for step in plan.steps]
    assert order == [("CLK", True), ("B", True), ("CLK", False), ("A_N", False), ("B", False)]
    assert list(plan.windows) == ["rise"]


def test_histories_raise_each_output_alone():
    sabl = cell("SABL_AND2")
    found = ch.histories(sabl)
    assert found[0] is None
    # Y only with A and B; Y_N from the legal states with two inputs high, the first in order
    assert found[1:] == [{"A": 1, "A_N": 0, "B": 1, "B_N": 0}, {"A": 0, "A_N": 1, "B": 0, "B_N": 1}]
    assert [ch.history_label(history, sabl) for history in found] == ["dc", "after_Y", "after_Y_N"]
    assert ch.histories(cell("LSDN_X1")) == [None]


def test_history_evaluates_then_precharges_25_ns_before_the_measured_cycle():
    sabl = cell("SABL_AND2")
    arc = next(arc for arc in ch.find_arcs(sabl) if (arc.pin, arc.output) == ("B", "Y_N"))
    side = arc.rise_states[0]
    history = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    plan = ch.arc_plan(sabl, arc, side, 0.04, 0.004, history)
    phase = ch.phase_ns(sabl, 0.004)
    assert plan.initial == {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CLK": 0}
    order = [(step.pin, step.rise, round(step.at_ns, 6)) for step in plan.steps]
    fall = ch.SETTLE_NS + phase
    measured = fall + ch.PRECHARGE_NS
    assert order == [("CLK", True, ch.SETTLE_NS), ("CLK", False, round(fall, 6)),
                     ("A", False, round(fall + 1, 6)), ("B", False, round(fall + 1, 6)),
                     ("A_N", True, round(fall + 10, 6)),
                     ("CLK", True, round(measured, 6)), ("B", True, round(measured + ch.SETUP_NS, 6)),
                     ("CLK", False, round(measured + ch.SETUP_NS + phase, 6)),
                     ("A_N", False, round(measured + ch.SETUP_NS + 2 * phase, 6)),
                     ("B", False, round(measured + ch.SETUP_NS + 2 * phase, 6))]
    assert plan.windows == {"rise": (measured + ch.SETUP_NS, measured + ch.SETUP_NS + phase)}


def test_table_takes_the_greater_of_two_starts_in_either_order():
    # At (0, 0) the unlimited precharge is slower, at (1, 2) the earlier evaluation; every other point is equal
    results = {}
    for slew_index in range(len(ch.SLEWS_NS)):
        for load_index in range(len(ch.LOADS_PF)):
            for label in ("dc", "after"):
                results[("arc", label, slew_index, load_index)] = ch.PointResult({"rise": 1e-10}, {}, {}, {})
    results[("arc", "dc", 0, 0)].delay["rise"] = 3e-10
    results[("arc", "after", 0, 0)].delay["rise"] = 2e-10
    results[("arc", "dc", 1, 2)].delay["rise"] = 4e-10
    results[("arc", "after", 1, 2)].delay["rise"] = 5e-10
    for labels in (["dc", "after"], ["after", "dc"]):
        values = ch.grid_values(results, "arc", labels, lambda result: result.delay["rise"])
        assert values[0][0] == 3e-10 and values[1][2] == 5e-10 and values[3][3] == 1e-10
    assert ch.grid_values(results, "arc", ["after"], lambda result: result.delay["rise"])[0][0] == 2e-10


def test_energy_is_taken_whole_from_the_run_of_greater_total():
    results = {}
    for slew_index in range(len(ch.SLEWS_NS)):
        for load_index in range(len(ch.LOADS_PF)):
            for label, total in (("dc", 2e-15), ("after", 3e-15)):
                energy = {"total": total, "supplies": {"VDD": total + 1e-15}, "load": 1e-15}
                results[("arc", label, slew_index, load_index)] = ch.PointResult({}, {}, {"rise": energy}, {})
    for labels in (["dc", "after"], ["after", "dc"]):
        values = ch.grid_values(results, "arc", labels, lambda result: result.energy["rise"],
                                key=lambda energy: energy["total"])
        assert values[2][1] == {"total": 3e-15, "supplies": {"VDD": 4e-15}, "load": 1e-15}


def test_history_runs_apart_and_the_measured_cycle_starts_from_its_end():
    sabl = cell("SABL_AND2")
    arc = next(arc for arc in ch.find_arcs(sabl) if (arc.pin, arc.output) == ("B", "Y_N"))
    plan = ch.arc_plan(sabl, arc, arc.rise_states[0], 0.04, 0.004, {"A": 1, "A_N": 0, "B": 1, "B_N": 0})
    before, measured = ch.split_plan(plan)
    cut = plan.history_ns - ch.SETTLE_NS
    assert before.stop_ns == pytest.approx(cut) and all(step.at_ns < cut for step in before.steps)
    assert [(step.pin, step.rise) for step in before.steps] == [("CLK", True), ("CLK", False), ("A", False),
                                                               ("B", False), ("A_N", True)]
    # The measured cycle begins as after an unlimited precharge: side inputs set, CLK rising SETTLE_NS in
    assert measured.initial == {"A": 0, "A_N": 1, "B": 0, "B_N": 0, "CLK": 0}
    assert measured.steps[0].pin == "CLK" and measured.steps[0].at_ns == pytest.approx(ch.SETTLE_NS)
    assert measured.stop_ns == pytest.approx(plan.stop_ns - cut)
    start, stop = plan.windows["rise"]
    assert measured.windows["rise"] == pytest.approx((start - cut, stop - cut))
    # From there on the steps are those of the same cycle after an unlimited precharge
    unlimited = ch.arc_plan(sabl, arc, arc.rise_states[0], 0.04, 0.004)
    assert [(step.pin, step.rise, round(step.at_ns, 9)) for step in measured.steps] == \
        [(step.pin, step.rise, round(step.at_ns, 9)) for step in unlimited.steps]
    with pytest.raises(ch.CharacterisationError, match="no history"):
        ch.split_plan(unlimited)


def test_static_cell_has_no_history_to_run():
    lsdn = cell("LSDN_X1")
    arc = ch.find_arcs(lsdn)[0]
    with pytest.raises(ch.CharacterisationError, match="static"):
        ch.arc_plan(lsdn, arc, {}, 0.04, 0.004, {"A": 1})


def test_operating_point_starts_within_the_rails():
    levels = {"v(xdut.sense_y)": 1.27, "v(xdut.z)": -3e-6, "v(y)": 0.6}
    assert ch.within_rails(levels, 1.2) == {"v(xdut.sense_y)": 1.2, "v(xdut.z)": 0.0, "v(y)": 0.6}


def test_input_power_counts_on_its_own_supply():
    power = ch.leakage_power(cell("LSUP_X1"), {"power_vdd": 1e-11, "power_vddh": 2e-11, "power_a": 3e-12})
    assert power == {"VDD": pytest.approx(1.3e-11), "VDDH": pytest.approx(2e-11)}


# Specify delays against the tables

def arc_table(low_ns, step_ns=0.01):
    arc = ch.Arc("A", "X", "positive_unate", [{}], [{}])
    grid = [[(low_ns + step_ns * (row + column)) * 1e-9 for column in range(4)] for row in range(4)]
    return ch.ArcTables(arc, {}, {"rise": grid, "fall": grid}, {}, {}, {})


@pytest.mark.parametrize("table", [arc_table(0.1), arc_table(0.16, -0.01)], ids=["ascending", "descending"])
def test_table_range_in_both_orders(table):
    assert ch.table_range([table], "LSDN_X1", "A", "X", "rise") == (pytest.approx(0.1), pytest.approx(0.16))


def test_specify_delay_within_the_range_is_rounded_to_a_picosecond():
    assert ch.fit_in_range("LSDN_X1", [("A", "X", 0.1, 0.15961)], [arc_table(0.1)]) == [("A", "X", 0.1, 0.16)]


def test_specify_delay_just_outside_the_range_is_brought_in():
    assert ch.fit_in_range("LSDN_X1", [("A", "X", 0.0994, 0.1606)], [arc_table(0.1)]) == [("A", "X", 0.1, 0.16)]


def test_range_narrower_than_a_picosecond_fails():
    with pytest.raises(ch.CharacterisationError, match="picosecond"):
        ch.fit_in_range("LSDN_X1", [("A", "X", 0.1003, 0.1003)], [arc_table(0.1002, 0.0001)])


def test_specify_delay_of_an_arc_without_table_fails():
    with pytest.raises(ch.CharacterisationError, match="no table"):
        ch.fit_in_range("LSDN_X1", [("B", "X", 0.1, 0.1)], [arc_table(0.1)])


# One grid point against a second simulation

def test_delay_and_energy_agree_with_ngspice_measures(cases, tmp_path):
    """LSDN_X1 at tt, 40 ps and 4 fF: the characteriser's figures against .meas lines of a second deck."""
    lsdn = cell("LSDN_X1")
    corner = ch.read_corners(ROOT / ch.LIMITS, ["tt"])[0]
    netlist = ROOT / ch.NETLIST.format(cell="LSDN_X1")
    assert netlist.is_file(), "run make extract first"
    arc = ch.find_arcs(lsdn)[0]
    plan = ch.arc_plan(lsdn, arc, {}, ch.SLEWS_NS[1], ch.LOADS_PF[1])
    deck = ch.write_deck(tmp_path / "characteriser", kit_root(), lsdn, corner, netlist, plan.initial, plan.steps,
                         {"X": ch.LOADS_PF[1]}, plan.stop_ns, ch.probes(lsdn))
    print("running the characteriser's deck")
    # Leakage is left at zero: tens of picowatts over 3 ns are far below the tolerance
    leakage = {"A0": {"VDD": 0.0}, "A1": {"VDD": 0.0}}
    result = ch.measure_point(lsdn, corner, arc, plan, ch.LOADS_PF[1], ch.simulate(deck), leakage)

    print("running the second deck")
    point = Conditions(process="tt", temp=corner.temp, params={"vdd": corner.vdd, "vddh": corner.vddh})
    second = run_deck(cases / "characterise_lsdn_point.sp", [netlist], point, tmp_path / "second", kit_root())
    load_energy = ch.LOADS_PF[1] * 1e-12 * corner.vdd ** 2

    rise, fall = figure(second, "delay_rise_s"), figure(second, "delay_fall_s")
    print(f"delay rise {result.delay['rise'] * 1e12:.2f} ps against {rise * 1e12:.2f} ps, "
          f"fall {result.delay['fall'] * 1e12:.2f} ps against {fall * 1e12:.2f} ps")
    assert abs(rise - fall) > 0.1 * max(rise, fall), "the two edges must differ for a swap to show"
    assert result.delay["rise"] == pytest.approx(rise, rel=0.03)
    assert result.delay["fall"] == pytest.approx(fall, rel=0.03)

    energy_rise = figure(second, "energy_rise_j") - load_energy
    energy_fall = figure(second, "energy_fall_j")
    print(f"energy rise {result.energy['rise']['total'] * 1e15:.3f} fJ against {energy_rise * 1e15:.3f} fJ, "
          f"fall {result.energy['fall']['total'] * 1e15:.3f} fJ against {energy_fall * 1e15:.3f} fJ")
    assert abs(energy_rise - energy_fall) > 0.1 * max(energy_rise, energy_fall)
    assert result.energy["rise"]["total"] == pytest.approx(energy_rise, rel=0.03)
    assert result.energy["fall"]["total"] == pytest.approx(energy_fall, rel=0.03)


# Committed Liberty and Verilog

LIBRARIES = sorted((ROOT / "lib").glob("efras_*.lib"))
BUILT = ["ISOLO_X1", "LSDN_X1", "LSUP_X1", "SABL_AND2", "CRSABL_AND2"]


def test_both_ci_corners_have_a_library():
    assert [path.name for path in LIBRARIES] == ["efras_ss_hot_1p08V_125C.lib", "efras_tt_1p20V_27C.lib"]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_liberty_reads_with_every_built_cell(path):
    library = parse_liberty(path.read_text())
    cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    assert sorted(cells) == sorted(BUILT)
    for name, group in cells.items():
        print(f"checking {path.stem} {name}")
        description = cell(name)
        assert float(group["area"]) == pytest.approx(description.area)
        assert {str(pg.args[0]) for pg in group.get_groups("pg_pin")} == set(description.supplies)
        pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
        assert sorted(pins) == sorted(description.inputs + description.outputs)
        for output in description.outputs:
            # CRSABL_AND2 precharges at most 5 fF in time at ss_cold under mismatch; the other cells the grid's last load
            expected = 0.005 if name == "CRSABL_AND2" else ch.LOADS_PF[-1]
            assert float(pins[output]["max_capacitance"]) == pytest.approx(expected)
            timings = pins[output].get_groups("timing")
            assert timings, f"{name} {output} has no arc"
            # LSDN_X1's X crosses half swing within about 1 ps of A on the slowest ramp, so a delay may dip below 0
            for timing in timings:
                delays = timing.get_group("cell_rise").get_array("values")
                transitions = timing.get_group("rise_transition").get_array("values")
                assert delays.shape == transitions.shape == (len(ch.SLEWS_NS), len(ch.LOADS_PF))
                assert (transitions > 0).all()
                assert (delays > -ch.SLEWS_NS[-1]).all()


def test_verilog_delays_come_from_the_slow_corner():
    library = parse_liberty((ROOT / "lib/efras_ss_hot_1p08V_125C.lib").read_text())
    group = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "LSUP_X1")
    timing = next(pin for pin in group.get_groups("pin") if str(pin.args[0]) == "X").get_groups("timing")[0]
    rise = timing.get_group("cell_rise").get_array("values")[ch.SEARCH_POINT]
    fall = timing.get_group("cell_fall").get_array("values")[ch.SEARCH_POINT]
    text = (ROOT / "cells/LSUP_X1/LSUP_X1.v").read_text()
    match = re.search(r"\(A => X\) = \(([\d.]+), ([\d.]+)\);", text)
    assert match, "LSUP_X1.v has no specify delay from A to X"
    assert float(match.group(1)) == pytest.approx(rise, abs=6e-4)
    assert float(match.group(2)) == pytest.approx(fall, abs=6e-4)


# Corners

def test_corner_without_vddh_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ch.CharacterisationError, match="lacks or garbles"):
        ch.read_corners(path, ["tt"])
    with pytest.raises(ch.CharacterisationError, match="no corner"):
        ch.read_corners(path, ["nokit_corner"])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ch.SimulationError, match="missing"):
        ch.read_corners(tmp_path / "absent.toml", ["tt"])
