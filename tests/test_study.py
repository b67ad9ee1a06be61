"""Schematic study arithmetic and figures."""

from decimal import Decimal

import pytest

from efras.ngspice import Conditions, SimulationError, figure, printed_figures, run_deck
from efras.kit import kit_root
from efras.study import (ENERGY_SEQUENCE, GROUPS, Run, StudyError, bits, cycle_faults, delay_ratio_limit,
                         delay_result, energy_deck, energy_per_cycle, group_widths, input_sources, largest_offset,
                         least_energy, run_all, scaled_width, simulation_netlist, slowest)

DELAY_OUTPUT = """\
clk_00              =   7.50250e-08
sabl_00_ps          =  1.815640e+02
sabl_11_ps          =  2.164740e+02
sabl_01_ps          =  2.172970e+02
sabl_10_ps          =  1.783490e+02
crsabl_00_ps        =  3.674780e+02
crsabl_11_ps        =  3.946650e+02
crsabl_01_ps        =  3.969310e+02
crsabl_10_ps        =  3.628780e+02
sabl_delay_ps       =  2.172970e+02
crsabl_delay_ps     =  3.969310e+02
crsabl_over_sabl    =  1.826670e+00
"""


def energy_figures(vdd, **changes):
    """Figures of an energy run whose every cycle is right, with some replaced."""
    figures = {"supply_charge": 3.84e-13}
    for cycle, value in enumerate(ENERGY_SEQUENCE):
        high, low = ("y", "y_n") if value == 3 else ("y_n", "y")
        figures.update({f"{high}_min_{cycle}": vdd, f"{high}_max_{cycle}": vdd,
                        f"{low}_min_{cycle}": 0.0, f"{low}_max_{cycle}": 0.0,
                        f"y_pre_{cycle}": 0.0, f"y_n_pre_{cycle}": 0.0})
    figures.update(changes)
    return figures


# Delay ratio limit

@pytest.mark.parametrize("ratio, limit", [
    (1.0, 1.15),        # 1.15, exactly a step
    (2.0, 2.30),        # 2.30, exactly a step
    (1.0434, 1.20),     # 1.19991, just below a step
    (1.0435, 1.25),     # 1.200025, just above a step
    (1.82667, 2.15),    # 2.1006705
])
def test_limit_is_ratio_with_margin_rounded_up(ratio, limit):
    assert delay_ratio_limit(ratio) == pytest.approx(limit, abs=1e-12)


@pytest.mark.parametrize("ratio", [0.0, -1.8, float("nan"), float("inf")])
def test_limit_of_unusable_ratio_fails(ratio):
    with pytest.raises(StudyError):
        delay_ratio_limit(ratio)


# Worst, least and largest picks

@pytest.mark.parametrize("delays, expected", [
    ({"00": 200.0, "11": 210.0}, ("11", 210.0)),
    ({"00": 210.0, "11": 200.0}, ("00", 210.0)),
])
def test_slowest_input_is_picked_in_either_order(delays, expected):
    assert slowest(delays) == expected


def test_delays_are_read_from_the_deck_output():
    result = delay_result(printed_figures(DELAY_OUTPUT))
    assert (result.sabl_input, result.sabl_ps) == ("01", 217.297)
    assert (result.crsabl_input, result.crsabl_ps) == ("01", 396.931)
    assert result.ratio == 1.82667


@pytest.mark.parametrize("first, second", [(250.0, 217.297), (217.297, 250.0)])
def test_slowest_delay_is_found_whichever_input_it_is(first, second):
    figures = printed_figures(DELAY_OUTPUT)
    figures.update(sabl_00_ps=first, sabl_11_ps=second, sabl_01_ps=100.0, sabl_10_ps=100.0,
                   sabl_delay_ps=250.0, crsabl_over_sabl=396.931 / 250.0)
    result = delay_result(figures)
    assert result.sabl_ps == 250.0
    assert result.sabl_input == ("00" if first > second else "11")


def test_deck_worst_that_is_not_the_slowest_fails():
    figures = printed_figures(DELAY_OUTPUT)
    figures["sabl_delay_ps"] = 181.564
    with pytest.raises(StudyError, match="slowest"):
        delay_result(figures)
    figures = printed_figures(DELAY_OUTPUT)
    figures["crsabl_over_sabl"] = 1.0 / 1.82667
    with pytest.raises(StudyError, match="quotient"):
        delay_result(figures)


@pytest.mark.parametrize("first, second", [(30e-15, 29e-15), (29e-15, 30e-15)])
def test_least_energy_is_picked_in_either_order(first, second):
    results = {("1", "1", "1"): (first, []), ("0.75", "1", "1"): (second, [])}
    best = ("1", "1", "1") if first < second else ("0.75", "1", "1")
    assert least_energy(results) == (best, min(first, second))


def test_least_energy_skips_a_set_that_fails():
    results = {("1", "1", "1"): (30e-15, []), ("0.75", "0.75", "0.75"): (20e-15, ["ss_cold"])}
    assert least_energy(results) == (("1", "1", "1"), 30e-15)
    with pytest.raises(StudyError):
        least_energy({("0.75", "0.75", "0.75"): (20e-15, ["ss_cold"])})


@pytest.mark.parametrize("offsets, expected", [
    ({"y": 0.4e-3, "y_n": -0.6e-3}, ("y_n", -0.6e-3)),
    ({"y": -0.6e-3, "y_n": 0.4e-3}, ("y", -0.6e-3)),
    ({"y": 0.6e-3, "y_n": -0.4e-3}, ("y", 0.6e-3)),
])
def test_largest_offset_keeps_its_sign(offsets, expected):
    assert largest_offset(offsets) == expected


# Energy

def test_energy_per_cycle_matches_hand_calculation():
    # 0.384 pC over 16 cycles at 1.2 V is 24 fC, so 28.8 fJ per cycle
    assert energy_per_cycle(3.84e-13, 16, 1.2) == pytest.approx(28.8e-15, rel=1e-12)


@pytest.mark.parametrize("charge, cycles", [(0.0, 16), (-3.84e-13, 16), (float("nan"), 16), (3.84e-13, 0)])
def test_unusable_charge_fails(charge, cycles):
    with pytest.raises(StudyError):
        energy_per_cycle(charge, cycles, 1.2)


def test_energy_sequence_steps_through_every_transition():
    pairs = list(zip(ENERGY_SEQUENCE, ENERGY_SEQUENCE[1:]))
    assert sorted(pairs) == [(previous, current) for previous in range(4) for current in range(4)]


def test_inputs_are_domino_pairs():
    for value in range(4):
        levels = bits(value)
        assert levels["a"] + levels["a_n"] == 1 and levels["b"] + levels["b_n"] == 1
        assert (levels["a"], levels["b"]) == (value >> 1, value & 1)
    lines = input_sources((3, 0))
    assert lines[0] == "va a 0 pwl(0 0"
    assert lines[1] == "+ 23.95n 0 24n {vdd} 48.95n {vdd} 49n 0)"
    assert lines[3] == "+ 73.95n 0 74n {vdd} 98.95n {vdd} 99n 0)"


def test_energy_deck_prints_every_figure_the_check_reads():
    deck = energy_deck("SABL_AND2")
    printed = {line.split()[2] for line in deck.splitlines() if line.startswith(".meas") and "param=" in line}
    assert set(energy_figures(1.2)) == printed


# Function per cycle

def test_correct_cycles_pass():
    assert cycle_faults(energy_figures(1.2), 1.2) == []


@pytest.mark.parametrize("name, value", [
    ("y_n_min_1", 1.08),      # 0.9 VDD, the high output's limit
    ("y_max_1", 0.12),        # 0.1 VDD, the low output's limit
    ("y_pre_1", 0.12),        # 0.1 VDD in precharge
])
def test_output_at_its_limit_passes(name, value):
    assert cycle_faults(energy_figures(1.2, **{name: value}), 1.2) == []


@pytest.mark.parametrize("name, value", [
    ("y_n_min_1", 1.0799),    # cycle 1 is 00, so Y_N is the high output
    ("y_min_6", 1.0799),      # cycle 6 is 11, so Y is
    ("y_max_1", 0.1201),
    ("y_n_max_6", 0.1201),
    ("y_pre_1", 0.1201),
    ("y_n_pre_16", 0.1201),
])
def test_output_just_past_its_limit_fails(name, value):
    faults = cycle_faults(energy_figures(1.2, **{name: value}), 1.2)
    assert len(faults) == 1
    assert faults[0].startswith(f"cycle {name.rsplit('_', 1)[1]} ")


# Missing and garbled simulator output

def test_missing_delay_figure_fails():
    output = "\n".join(line for line in DELAY_OUTPUT.splitlines() if not line.startswith("crsabl_10_ps"))
    with pytest.raises(SimulationError, match="crsabl_10_ps"):
        delay_result(printed_figures(output))


@pytest.mark.parametrize("line", [
    "crsabl_10_ps        =   failed",
    "crsabl_10_ps        =  3.628780e+02ps",
    " .meas tran crsabl_10_at when v(crsabl_y_n)=0.6 rise=1 from=275n to=300n failed!",
])
def test_garbled_delay_figure_fails(line):
    with pytest.raises(SimulationError):
        delay_result(printed_figures(DELAY_OUTPUT + line + "\n"))


def test_missing_or_garbled_energy_figure_fails():
    figures = energy_figures(1.2)
    del figures["y_pre_9"]
    with pytest.raises(SimulationError, match="y_pre_9"):
        cycle_faults(figures, 1.2)
    with pytest.raises(SimulationError):
        printed_figures("supply_charge = 3.84e-13\ny_min_3 = failed\n")
    with pytest.raises(SimulationError, match="supply_charge"):
        figure(printed_figures("y_min_3 = 1.2\n"), "supply_charge")


# Sizing netlists

@pytest.mark.parametrize("width, factor, scaled", [
    ("0.42", "0.75", "0.32"),     # 0.315 rounds half up
    ("0.84", "0.75", "0.63"),
    ("0.30", "0.75", "0.30"),     # 0.225 stays at the contacted minimum
    ("0.40", "0.75", "0.30"),
    ("0.64", "1.5", "0.96"),
])
def test_scaled_width(width, factor, scaled):
    assert scaled_width(width, factor) == Decimal(scaled)


def test_netlist_calls_devices_and_scales_only_their_group(cases):
    cdl = (cases / "study_sabl_and2.cdl").read_text()
    netlist = simulation_netlist(cdl, {"pull_down": "1.5", "output": "0.75"})
    assert not [line for line in netlist.splitlines() if line.startswith("M")]
    assert "XMN2 TAIL_Y VDD TAIL_YN VSS sg13_lv_nmos w=0.30u l=0.60u" in netlist
    widths = group_widths(netlist)
    assert widths["MN7"] == Decimal("1.26") and widths["MN3"] == Decimal("0.63")
    assert widths["MN0"] == Decimal("0.42")
    assert widths["MP4"] == Decimal("0.48") and widths["MN8"] == Decimal("0.32")
    assert list(widths) == [name for names in GROUPS.values() for name in names]


def test_netlist_without_a_group_device_fails():
    cdl = ".SUBCKT X A\nMN3 A A 0 0 sg13_lv_nmos w=0.42u l=0.13u\n.ENDS\n"
    with pytest.raises(StudyError, match="MN4"):
        simulation_netlist(cdl, {"pull_down": "1.5"})
    with pytest.raises(StudyError):
        simulation_netlist(".SUBCKT X A\n.ENDS\n")


# Simulator runs

def test_run_without_its_schematic_fails(tmp_path):
    runs = [Run("energy", "tt", "SABL_AND2", ("1", "1", "1"))]
    with pytest.raises(StudyError, match="schematic missing"):
        run_all(runs, tmp_path / "out", tmp_path / "cells", tmp_path / "deck.sp", kit_root(), 1)


def test_supply_charge_of_rc_deck_matches_hand_calculation(cases, tmp_path):
    # 1 pF charged to 1.2 V takes 1.2 pC, so 1.44 pJ for one cycle at 1.2 V
    point = Conditions(process="tt", temp=27, params={"vdd": 1.2})
    figures = run_deck(cases / "study_rc_charge.sp", [], point, tmp_path, kit_root())
    charge = figure(figures, "supply_charge")
    assert charge == pytest.approx(1.2e-12, rel=1e-4)
    assert energy_per_cycle(charge, 1, 1.2) == pytest.approx(1.44e-12, rel=1e-4)
