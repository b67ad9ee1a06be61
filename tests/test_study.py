"""Study arithmetic, figures, networks and runs."""

from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from efras.kit import kit_root
from efras.ngspice import Conditions, SimulationError, figure, printed_figures, run_deck
from efras.study import (CORNERS, ENERGY_CYCLES, ENERGY_SEQUENCE, GROUPS, LIBERTY_FILES, NETWORKS, EnergyResult,
                         Netlists, NetworkVerdict, Run, StudyError, bits, capacitors, ceiling_table,
                         charge_share_results, choose_network, committed_network, coupling, cycle_energies,
                         cycle_faults, delay_ratio_limit, delay_result, energy_deck, energy_per_cycle, energy_result,
                         energy_statistics, extracted_runs, gate_energy, group_widths, input_sources,
                         largest_offset, least_energy, limit, masking_lines, net_capacitance, pair_table,
                         peak_current, pin_capacitances, pin_table, read_limits, read_pin_capacitances, run_all,
                         main, scaled_width, simulation_netlist, slowest, study_runs, with_network, worst,
                         write_netlist)

REPOSITORY = Path(__file__).resolve().parents[1]
CRSABL_CDL = REPOSITORY / "cells/CRSABL_AND2/CRSABL_AND2.cdl"
LIMITS = REPOSITORY / "signoff/efras.limits.toml"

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
    figures = {"supply_charge": 3.84e-13, "peak_current": 5.0e-5}
    figures.update({f"charge_{cycle}": 3.84e-13 / len(ENERGY_CYCLES) for cycle in ENERGY_CYCLES})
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
    runs = [Run("sizing", "tt", "SABL_AND2", ("1", "1", "1"))]
    with pytest.raises(StudyError, match="schematic missing"):
        run_all(runs, tmp_path / "out", Netlists(cells=tmp_path / "cells"), tmp_path, kit_root(), 1)


def test_run_without_its_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="extracted netlist missing"):
        run_all([Run("energy", "tt", "SABL_AND2")], tmp_path / "out", Netlists(extracted=tmp_path), tmp_path,
                kit_root(), 1)


def test_every_run_has_a_folder_of_its_own():
    for runs in (study_runs(), extracted_runs()):
        folders = [run.folder for run in runs]
        assert len(set(folders)) == len(folders)
        assert len({run.label for run in runs}) == len(runs)


def test_supply_charge_of_rc_deck_matches_hand_calculation(cases, tmp_path):
    # 1 pF charged to 1.2 V takes 1.2 pC, so 1.44 pJ for one cycle at 1.2 V
    point = Conditions(process="tt", temp=27, params={"vdd": 1.2})
    figures = run_deck(cases / "study_rc_charge.sp", [], point, tmp_path, kit_root())
    charge = figure(figures, "supply_charge")
    assert charge == pytest.approx(1.2e-12, rel=1e-4)
    assert energy_per_cycle(charge, 1, 1.2) == pytest.approx(1.44e-12, rel=1e-4)


# Energy statistics

@pytest.mark.parametrize("energies", [
    (40e-15, 30e-15, 32e-15, 31e-15),     # largest first
    (30e-15, 32e-15, 31e-15, 40e-15),     # largest last
    (30e-15, 40e-15, 32e-15, 31e-15),     # smallest first
    (40e-15, 32e-15, 31e-15, 30e-15),     # smallest last
])
def test_statistics_match_hand_calculation_in_any_order(energies):
    # (40 - 30) / 40 = 0.25; mean 33.25 fJ, population std sqrt(62.75 / 4) = 3.96074 fJ, so NSD 0.119120
    found = energy_statistics(energies)
    assert (found.least, found.greatest) == (30e-15, 40e-15)
    assert found.ned == pytest.approx(0.25, rel=1e-12)
    assert found.mean == pytest.approx(33.25e-15, rel=1e-12)
    assert found.nsd == pytest.approx(0.119120, rel=1e-5)


def test_statistics_of_a_single_or_equal_values():
    for energies in ((30e-15,), (30e-15,) * 16):
        found = energy_statistics(energies)
        assert (found.ned, found.nsd, found.mean) == (0.0, 0.0, pytest.approx(30e-15))


@pytest.mark.parametrize("energies", [(), (30e-15, 0.0), (30e-15, -30e-15), (30e-15, float("nan")),
                                      (float("inf"), 30e-15)])
def test_statistics_of_unusable_energies_fail(energies):
    with pytest.raises(StudyError):
        energy_statistics(energies)


def test_gate_energy_matches_hand_calculation():
    # 10 fF at 1.2 V takes 14.4 fJ, so 28.8 fJ per cycle leaves 14.4 fJ for the gate
    assert gate_energy(28.8e-15, 1.2) == pytest.approx(14.4e-15, rel=1e-12)
    with pytest.raises(StudyError):
        gate_energy(14.4e-15, 1.2)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.010, "ss_hot": 0.012}, ("ss_hot", 0.012)),
    ({"tt": 0.012, "ss_hot": 0.010}, ("tt", 0.012)),
])
def test_worst_is_picked_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError):
        worst({})


# Cycle energies and peak from a run

def test_cycle_energies_are_charge_times_vdd():
    figures = energy_figures(1.2)
    energies = cycle_energies(figures, 1.2)
    assert energies == pytest.approx([3.84e-13 / 16 * 1.2] * 16, rel=1e-12)
    result = energy_result(figures, 1.2)
    assert result.statistics.mean == pytest.approx(28.8e-15, rel=1e-12)
    assert result.gate == pytest.approx(14.4e-15, rel=1e-12)
    assert result.peak == 5.0e-5 and result.faults == ()


@pytest.mark.parametrize("off, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_cycle_sum_must_match_the_whole_run(off, fails):
    # The cycles add up to 'off' of the whole run above or below it
    figures = energy_figures(1.2, supply_charge=3.84e-13 / (1 + off))
    if fails:
        with pytest.raises(StudyError, match="add up"):
            cycle_energies(figures, 1.2)
    else:
        assert len(cycle_energies(figures, 1.2)) == 16


def test_missing_or_garbled_cycle_figure_fails():
    figures = energy_figures(1.2)
    del figures["charge_7"]
    with pytest.raises(SimulationError, match="charge_7"):
        cycle_energies(figures, 1.2)
    with pytest.raises(SimulationError, match="peak_current"):
        peak_current({})
    for value in (0.0, -5e-5, float("nan")):
        with pytest.raises(StudyError):
            peak_current({"peak_current": value})
    with pytest.raises(SimulationError):
        printed_figures("charge_1 = 2.4e-14\ncharge_2 = 2.4e-14C\n")


def test_energy_deck_prints_every_cycle_and_the_peak():
    deck = energy_deck("CRSABL_AND2", load=20)
    printed = {line.split()[2] for line in deck.splitlines() if line.startswith(".meas") and "param=" in line}
    assert {f"charge_{cycle}" for cycle in ENERGY_CYCLES} | {"peak_current", "supply_charge"} <= printed
    assert ".meas tran charge_1_raw integ par('-i(vsup)') from=50n to=100n" in deck
    assert ".meas tran charge_16_raw integ par('-i(vsup)') from=800n to=850n" in deck
    assert "cy y 0 20f" in deck and "cy_n y_n 0 20f" in deck


# Limits and their judgement

def test_locked_limits_are_read():
    limits = read_limits(LIMITS)
    assert limit(limits, "delay_ratio_tt") == 1.45 and limit(limits, "delay_ratio_ss_hot") == 1.50
    assert limit(limits, "CRSABL_AND2_nsd") == 0.005
    with pytest.raises(StudyError, match="no row"):
        limit(limits, "delay_ratio_ff_cold")


def test_missing_or_garbled_limits_fail(cases):
    with pytest.raises(StudyError, match="missing"):
        read_limits(cases / "limits_missing.toml")
    with pytest.raises(StudyError):
        read_limits(cases / "rules_garbled.json")
    with pytest.raises(StudyError):
        read_limits(cases / "garbled_gds.bin")


def result(energies, peak):
    found = energy_statistics(energies)
    return EnergyResult(statistics=found, gate=gate_energy(found.mean, 1.2), peak=peak, faults=())


def spread(mean, ned):
    """Sixteen energies with the given mean and NED: half at the top, half at the bottom."""
    half = mean * ned / (2 - ned)
    return (mean + half,) * 8 + (mean - half,) * 8


@pytest.mark.parametrize("name, at_limit, past_limit", [
    ("CRSABL_AND2 NED", dict(crsabl=spread(24e-15, 0.02)), dict(crsabl=spread(24e-15, 0.0201))),
    ("CRSABL_AND2 NSD", dict(crsabl=spread(24e-15, 0.00995)), dict(crsabl=spread(24e-15, 0.01005))),
    ("gate energy over SABL", dict(crsabl=(14.4e-15 + 0.85 * 14.4e-15,) * 16),
     dict(crsabl=(14.4e-15 + 0.8501 * 14.4e-15,) * 16)),
    ("peak current over SABL", dict(peak=0.60 * 50e-6), dict(peak=0.6001 * 50e-6)),
])
def test_masking_figure_at_and_just_past_its_limit(name, at_limit, past_limit):
    limits = read_limits(LIMITS)

    def verdict(case):
        energy = {("tt", "SABL_AND2"): result((28.8e-15,) * 16, 50e-6),
                  ("tt", "CRSABL_AND2"): result(case.get("crsabl", (24e-15,) * 16), case.get("peak", 25e-6))}
        return [line for line in masking_lines(energy, limits, ["tt"]) if f" {name} " in f" {line.split(': ', 1)[1]}"]

    assert "meets" in verdict(at_limit)[0]
    assert "misses" in verdict(past_limit)[0]


# Choice of network

def verdict(name, energy, **changes):
    fields = dict(network=name, gate_energy=energy, failed_corners=(), charge_share_failed=(), delay_over=(),
                  varying="", keeps_m1=True)
    fields.update(changes)
    return NetworkVerdict(**fields)


@pytest.mark.parametrize("first, second", [(9.4e-15, 10.1e-15), (10.1e-15, 9.4e-15)])
def test_least_energy_network_is_chosen_in_either_order(first, second):
    chosen = choose_network([verdict("pass_pair", first), verdict("transmission_pair", second)])
    assert chosen == (("pass_pair", first) if first < second else ("transmission_pair", second))


@pytest.mark.parametrize("changes", [dict(failed_corners=("ff_cold",)), dict(charge_share_failed=("tt -40 C",)),
                                     dict(delay_over=("ss_hot",)), dict(varying="STACK"), dict(keeps_m1=False)])
def test_network_that_fails_a_condition_is_not_chosen(changes):
    verdicts = [verdict("cheap", 5e-15, **changes), verdict("dear", 12e-15)]
    assert choose_network(verdicts) == ("dear", 12e-15)
    with pytest.raises(StudyError):
        choose_network(verdicts[:1])


def test_charge_share_judges_the_ok_figure_and_v_w():
    runs = [Run("charge_share", "tt", network="pass_pair", temp=-40),
            Run("charge_share", "tt", network="pass_pair", temp=125),
            Run("charge_share", "ss_hot", network="pass_pair", temp=-40)]
    figures = {runs[0]: {"crsabl_and2_ok": 1.0, "crsabl_and2_w_mv": 50.0},
               runs[1]: {"crsabl_and2_ok": 1.0, "crsabl_and2_w_mv": 50.01},
               runs[2]: {"crsabl_and2_ok": 0.0, "crsabl_and2_w_mv": -100.0}}
    found = charge_share_results(runs, figures, 50.0)["pass_pair"]
    assert found == {"tt -40 C": (True, 50.0), "tt 125 C": (False, 50.01), "ss_hot -40 C": (False, -100.0)}
    figures[runs[0]] = {"crsabl_and2_ok": 0.5, "crsabl_and2_w_mv": 0.0}
    with pytest.raises(StudyError):
        charge_share_results(runs, figures, 50.0)
    figures[runs[0]] = {"crsabl_and2_ok": 1.0}
    with pytest.raises(SimulationError, match="crsabl_and2_w_mv"):
        charge_share_results(runs, figures, 50.0)


def test_charge_share_figures_ignore_the_loop_measures():
    output = "w_at_edge = -2.6e-01\nw_at_edge = -2.3e-01\nsabl_and2_ok = 1.0\ncrsabl_and2_ok = 0.0\n"
    assert printed_figures(output, names=["crsabl_and2_ok"]) == {"crsabl_and2_ok": 0.0}
    with pytest.raises(SimulationError):
        printed_figures(output + "Error: no such vector w\n", names=["crsabl_and2_ok"])


# Feedback networks in the schematic

def test_every_network_swaps_into_the_schematic_and_is_recognised():
    cdl = CRSABL_CDL.read_text()
    for name, network in NETWORKS.items():
        swapped = with_network(cdl, network)
        assert committed_network(swapped) == name
        devices = [line.split()[0] for line in swapped.splitlines() if line[:1] == "M"]
        assert len(devices) == len(set(devices))
        assert ("MN2B" in devices) == (not network.keeps_m1)


def test_committed_schematic_holds_a_known_network():
    assert committed_network(CRSABL_CDL.read_text()) in NETWORKS


def test_schematic_without_one_network_comment_fails():
    cdl = CRSABL_CDL.read_text()
    with pytest.raises(StudyError, match="0"):
        with_network(cdl.replace("* feedback network", "* feedback"), NETWORKS["pass_pair"])
    with pytest.raises(StudyError, match="2"):
        committed_network(cdl.replace("* M1,", "* feedback network,"))
    with pytest.raises(StudyError, match="none"):
        committed_network(cdl.replace("MP7 FEEDBACK Y Y_N", "MP7 FEEDBACK Y_N Y_N"))


# Energy figures against a second simulation (review finding R19)

# A,B = 00, then 11 and 00 again: one cycle raises Y and the next raises Y_N
LOAD_SEQUENCE = (0, 3, 0)


@pytest.fixture(scope="module")
def load_runs(tmp_path_factory):
    """Figures and energies of both gates' schematics at tt with 10 fF and with 20 fF on each output."""
    folder = tmp_path_factory.mktemp("load")
    vdd = CORNERS["tt"].params["vdd"]
    found = {}
    for gate in ("SABL_AND2", "CRSABL_AND2"):
        for load in (10, 20):
            run_folder = folder / f"{gate}_{load}fF"
            run_folder.mkdir()
            netlist = write_netlist(run_folder, gate, REPOSITORY / "cells")
            deck = run_folder / "study.sp"
            deck.write_text(energy_deck(gate, LOAD_SEQUENCE, load))
            print(f"study test: energy of {gate} at tt with {load} fF per output", flush=True)
            figures = run_deck(deck, [netlist], CORNERS["tt"], run_folder, kit_root())
            found[(gate, load)] = (figures, energy_result(figures, vdd, deck.name, LOAD_SEQUENCE))
    return found


@pytest.mark.parametrize("gate", ["SABL_AND2", "CRSABL_AND2"])
def test_ten_femtofarads_more_draw_c_vdd_squared_more_each_cycle(load_runs, gate):
    # 10 fF more on each output, one of which rises per cycle: 10 fF times (1.2 V)^2 = 14.4 fJ
    low, high = load_runs[(gate, 10)][1].statistics.energies, load_runs[(gate, 20)][1].statistics.energies
    assert len(low) == len(high) == 2
    for cycle, (before, after) in enumerate(zip(low, high), start=1):
        assert after - before == pytest.approx(14.4e-15, rel=0.05), f"cycle {cycle}"


@pytest.mark.parametrize("gate", ["SABL_AND2", "CRSABL_AND2"])
def test_cycle_energies_add_up_to_the_whole_run(load_runs, gate):
    figures, result = load_runs[(gate, 10)]
    whole = figure(figures, "supply_charge") * CORNERS["tt"].params["vdd"]
    assert sum(result.statistics.energies) == pytest.approx(whole, rel=0.01)
    assert result.faults == ()


# Wiring capacitance of an extracted netlist

NETLIST = """\
* two nets and their neighbours
.subckt PAIR Y Y_N VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 Y VSS 1.5e-15
C1 Y_N VSS 1.2e-15
C2 feedback Y 2e-16
C3 Y_N feedback 3e-16
C4 Y Y_N 1e-16
.ends PAIR
"""


def test_net_capacitance_matches_hand_sum():
    # Y: 1.5 + 0.2 + 0.1 = 1.8 fF; Y_N: 1.2 + 0.3 + 0.1 = 1.6 fF; FEEDBACK: 0.5 fF
    found = capacitors(NETLIST)
    assert net_capacitance(found, "Y") == pytest.approx(1.8e-15, rel=1e-12)
    assert net_capacitance(found, "y_n") == pytest.approx(1.6e-15, rel=1e-12)
    assert net_capacitance(found, "FEEDBACK") == pytest.approx(0.5e-15, rel=1e-12)
    assert coupling(found, "FEEDBACK", "Y") == pytest.approx(0.2e-15)
    assert coupling(found, "Y_N", "FEEDBACK") == pytest.approx(0.3e-15)


def test_pair_table_keeps_the_sign_in_either_order():
    found = capacitors(NETLIST)
    assert pair_table(found, [("Y", "Y_N")])[2] == "| Y / Y_N | 1.800 | 1.600 | +0.200 | 0.050 | misses |"
    assert pair_table(found, [("Y_N", "Y")])[2] == "| Y_N / Y | 1.600 | 1.800 | -0.200 | 0.050 | misses |"
    assert pair_table(found, [])[-1] == "| FEEDBACK to Y / to Y_N | 0.200 | 0.300 | -0.100 |"


@pytest.mark.parametrize("text", ["* nothing\n.end\n", "C0 Y VSS\n", "C0 Y VSS 1.5f\n", "C0 Y VSS nan\n",
                                  "C0 Y VSS -1e-15\n"])
def test_garbled_capacitors_fail(text):
    with pytest.raises(StudyError):
        capacitors(text)


def test_net_without_a_capacitor_fails():
    with pytest.raises(StudyError, match="SENSE_Y"):
        net_capacitance(capacitors(NETLIST), "SENSE_Y")


# Layout targets of CRSABL_AND2

def wiring(**femtofarads):
    """A netlist with one capacitor to VSS of the given size on each named net."""
    lines = [f"C{index} {net} VSS {value}e-15" for index, (net, value) in enumerate(femtofarads.items())]
    return capacitors("\n".join(lines) + "\n")


def row(lines, label):
    found = [line for line in lines if line.startswith(f"| {label} |")]
    assert len(found) == 1, f"{len(found)} rows for {label}"
    return found[0]


@pytest.mark.parametrize("y, y_n, verdict", [
    (1.10, 1.16, "misses"),
    (1.16, 1.10, "misses"),
    (1.10, 1.14, "meets"),
    (1.14, 1.10, "meets"),
    (1.25, 1.20, "meets"),      # exactly the target, with float noise in the difference
    (1.200, 1.251, "misses"),
])
@pytest.mark.parametrize("pair", [("Y", "Y_N"), ("Y_N", "Y")])
def test_pair_is_judged_on_its_difference_in_either_order(y, y_n, verdict, pair):
    lines = pair_table(wiring(Y=y, Y_N=y_n), [pair])
    assert row(lines, f"{pair[0]} / {pair[1]}").endswith(f"| 0.050 | {verdict} |")


@pytest.mark.parametrize("net, value, verdict", [
    ("FEEDBACK", 1.51, "misses"),
    ("FEEDBACK", 1.49, "meets"),
    ("FEEDBACK", 1.50, "meets"),
    ("Y", 1.21, "misses"),
    ("Y", 1.19, "meets"),
    ("Y_N", 1.21, "misses"),
    ("Y_N", 1.19, "meets"),
])
def test_net_is_judged_against_its_ceiling(net, value, verdict):
    nets = dict(FEEDBACK=1.0, Y=1.0, Y_N=1.0)
    nets[net] = value
    assert row(ceiling_table(wiring(**nets)), net).endswith(f"| {verdict} |")


@pytest.mark.parametrize("net", ["FEEDBACK", "Y_N"])
def test_netlist_without_a_target_net_fails(net):
    nets = dict(FEEDBACK=1.0, Y=1.0, Y_N=1.0)
    del nets[net]
    with pytest.raises(StudyError, match=net):
        ceiling_table(wiring(**nets))
    if net == "Y_N":
        with pytest.raises(StudyError, match=net):
            pair_table(wiring(**nets), [("Y", "Y_N")])


def test_wiring_targets_match_hand_sums(cases):
    # FEEDBACK: 0.9 + 0.3 + 0.29 = 1.49 fF; Y: 0.8 + 0.3 + 0.05 = 1.15 fF; Y_N: 0.85 + 0.29 + 0.05 = 1.19 fF
    # SENSE_Y: 2.5 + 0.1 = 2.6 fF against SENSE_YN: 2.56 + 0.1 = 2.66 fF, so 0.06 fF apart
    # TAIL_Y: 1.0 fF against TAIL_YN: 1.04 fF; FEEDBACK couples 0.3 fF to Y and 0.29 fF to Y_N
    found = capacitors((cases / "study_crsabl_wiring.spice").read_text())
    print("study test: wiring of the hand-summed CRSABL_AND2")
    ceilings = ceiling_table(found)
    assert row(ceilings, "FEEDBACK") == "| FEEDBACK | 1.490 | 1.500 | meets |"
    assert row(ceilings, "Y") == "| Y | 1.150 | 1.200 | meets |"
    assert row(ceilings, "Y_N") == "| Y_N | 1.190 | 1.200 | meets |"
    pairs = pair_table(found)
    assert row(pairs, "SENSE_Y / SENSE_YN") == "| SENSE_Y / SENSE_YN | 2.600 | 2.660 | -0.060 | 0.050 | misses |"
    assert row(pairs, "TAIL_Y / TAIL_YN") == "| TAIL_Y / TAIL_YN | 1.000 | 1.040 | -0.040 | 0.050 | meets |"
    assert row(pairs, "Y / Y_N") == "| Y / Y_N | 1.150 | 1.190 | -0.040 | 0.050 | meets |"
    assert row(pairs, "FEEDBACK to Y / to Y_N") == "| FEEDBACK to Y / to Y_N | 0.300 | 0.290 | +0.010 |"


# Liberty pin capacitance

@pytest.mark.parametrize("cell, a_verdict, b_verdict", [
    ("APART_A_N_ABOVE", "misses", "meets"),
    ("APART_A_ABOVE", "misses", "meets"),
    ("CLOSE_A_N_ABOVE", "meets", "misses"),
    ("CLOSE_A_ABOVE", "meets", "misses"),
    ("AT_TARGET", "meets", "meets"),
])
def test_matched_pins_are_judged_in_either_order(cases, cell, a_verdict, b_verdict):
    print(f"study test: pins of {cell}")
    name, found = pin_capacitances((cases / "study_liberty_pins.lib").read_text(), cell)
    lines = pin_table([(name, found)])
    assert lines[2].startswith("| study_pins | A / A_N |") and lines[2].endswith(f"| {a_verdict} |")
    assert lines[3].startswith("| study_pins | B / B_N |") and lines[3].endswith(f"| {b_verdict} |")


def test_pin_capacitance_follows_the_library_unit(cases):
    # 1.00 fF and 1.06 fF written in fF, 0.90 fF and 0.94 fF for the B pair
    name, found = read_pin_capacitances(cases / "study_liberty_ff.lib")
    assert name == "study_femtofarads"
    assert found == pytest.approx({"A": 1.00e-15, "A_N": 1.06e-15, "B": 0.90e-15, "B_N": 0.94e-15}, rel=1e-12)
    lines = pin_table([(name, found)])
    assert lines[2] == "| study_femtofarads | A / A_N | 1.0000 | 1.0600 | -0.0600 | 0.0500 | misses |"
    assert lines[3] == "| study_femtofarads | B / B_N | 0.9000 | 0.9400 | -0.0400 | 0.0500 | meets |"


@pytest.mark.parametrize("path", LIBERTY_FILES)
def test_committed_pin_capacitances_agree_with_liberty_parser(path):
    library = parse_liberty((REPOSITORY / path).read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "CRSABL_AND2")
    expected = {str(pin.args[0]): float(pin["capacitance"]) * 1e-12 for pin in cell.get_groups("pin")
                if str(pin.args[0]) in ("A", "A_N", "B", "B_N")}
    name, found = read_pin_capacitances(REPOSITORY / path)
    assert name == Path(path).stem
    assert found == pytest.approx(expected, rel=1e-12) and len(found) == 4


@pytest.mark.parametrize("case, message", [
    ("study_liberty_no_a_n.lib", "0 pins A_N"),
    ("study_liberty_garbled.lib", "0.00O93"),
    ("missing.lib", "missing"),
    ("garbled_gds.bin", "cannot be read"),
])
def test_unusable_liberty_file_fails(cases, case, message):
    with pytest.raises(StudyError, match=message):
        read_pin_capacitances(cases / case)


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf);", "", "0 capacitive_load_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "ff or pf"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (0, pf);", "not positive"),
    ("capacitance : 1.06e-3;", "capacitance : -1.06e-3;", "not positive"),
    ("capacitance : 1.06e-3;", "capacitance : 0;", "not positive"),
    ("capacitance : 1.06e-3;", "capacitance : nan;", "not a number"),
    ("capacitance : 1.06e-3;", 'capacitance : "1.06e-3";', "not a number"),
    ("capacitance : 1.06e-3;", "capacitance : 1.06e-3 pf;", "cannot be read"),
    ("capacitance : 1.06e-3;", "capacitance : 1.06e-3;\n      capacitance : 1.06e-3;", "2 capacitance"),
    ("capacitance : 1.06e-3;", "rise_capacitance : 1.06e-3;", "0 capacitance"),
    ("cell (APART_A_ABOVE)", "cell (OTHER)", "0 cells APART_A_ABOVE"),
    ("cell (CLOSE_A_ABOVE)", "cell (APART_A_ABOVE)", "2 cells APART_A_ABOVE"),
    ("      capacitance : 1.00e-3;\n    }\n    pin (B)", "      capacitance : 1.00e-3;\n    pin (B)", "cannot be read"),
    ("/* Matched", "/ * Matched", "cannot be read"),
    ('index_1 ("0.01, 0.4");', 'index_1 ("0.01, 0.4);', "cannot be read"),
])
def test_garbled_liberty_fails(cases, old, new, message):
    text = (cases / "study_liberty_pins.lib").read_text()
    assert old in text
    with pytest.raises(StudyError, match=message):
        pin_capacitances(text.replace(old, new, 1), "APART_A_ABOVE", source="edited case")


def test_extracted_study_with_a_pin_missing_fails_before_its_runs(tmp_path, cases, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "CRSABL_AND2.spice").write_text((cases / "study_crsabl_wiring.spice").read_text())
    arguments = ["--extracted", str(netlists), "--out", str(tmp_path / "out"), "--limits", str(LIMITS),
                 "--corners", "tt", "--jobs", "1", "--liberty", str(cases / "study_liberty_ff.lib"),
                 "--liberty", str(cases / "study_liberty_no_a_n.lib")]
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert "A_N" in captured.err and "study_liberty_no_a_n.lib" in captured.err
    assert "ngspice runs" not in captured.out


# Command line

def test_extracted_study_without_netlists_fails(tmp_path, capsys):
    assert main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out"), "--corners", "tt", "--jobs", "1"]) == 1
    assert "extracted netlist missing" in capsys.readouterr().err


def test_extracted_study_with_an_unknown_corner_fails(tmp_path, capsys):
    assert main(["--extracted", str(tmp_path), "--corners", "tt,slow_slow"]) == 1
    assert "slow_slow" in capsys.readouterr().err
