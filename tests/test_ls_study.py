"""LSUP_X1 schematic study: netlists, switching figures and picks."""

from decimal import Decimal
from pathlib import Path

import pytest

from efras.ngspice import Conditions, SimulationError
from efras.kit import kit_root
from efras.ls_study import (EXTRACTED, LIMIT_NS, MARGIN_VDD, RISE_AT, VDD, Run, Point, StudyError, Switching,
                            choose_size, committed_size, extracted_netlist, extracted_runs, lowest_vdd, points,
                            simulate, simulation_netlist, study_figures, switching_result, vdd_steps)

SCHEMATIC = Path(__file__).parent.parent / "cells/LSUP_X1/LSUP_X1.cdl"
VDDH = 3.6


def good_figures(**changes):
    figures = {"x_start": 0.0, "x_rise_limit": 3.6, "x_high": 3.6, "x_fall_limit": 0.0, "x_end": 0.0,
               "rise_s": 1.2e-9, "fall_s": 1.5e-9}
    figures.update(changes)
    return figures


PASS = Switching(True, 1.0, 1.0)
FAIL = Switching(False, None, None)


# Netlists

def test_netlist_changes_pull_downs_and_latch_only():
    netlist = simulation_netlist(SCHEMATIC.read_text(), "1.50", "0.60")
    lines = {line.split()[0]: line for line in netlist.splitlines() if line.startswith("XM")}
    assert "w=1.50u" in lines["XMN1"] and "w=1.50u" in lines["XMN2"]
    assert "l=0.60u" in lines["XMP1"] and "l=0.60u" in lines["XMP2"]
    assert "w=0.50u" in lines["XMN3"] and "l=0.45u" in lines["XMP3"]


def test_committed_size_reads_schematic():
    assert committed_size(SCHEMATIC.read_text()) == ("1.00", "1.00")


def test_unequal_pull_downs_fail():
    text = SCHEMATIC.read_text().replace("MN2 Q A_N VSS VSS sg13_hv_nmos w=1.00u",
                                         "MN2 Q A_N VSS VSS sg13_hv_nmos w=1.10u")
    with pytest.raises(StudyError, match="differ"):
        committed_size(text)


def test_schematic_without_latch_fails():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("MP2"))
    with pytest.raises(StudyError, match="MP2"):
        simulation_netlist(text, "2.00", "1.00")
    with pytest.raises(StudyError, match="MP2"):
        committed_size(text)


# Switching figures

def test_switching_run_passes():
    result = switching_result(good_figures(), VDDH)
    assert result.passed and result.rise_ns == pytest.approx(1.2) and result.worst_ns == pytest.approx(1.5)


@pytest.mark.parametrize("name, value", [
    ("x_rise_limit", 0.9 * VDDH - 1e-3),     # just short of 90% at the limit
    ("x_fall_limit", 0.1 * VDDH + 1e-3),     # just above 10% at the limit
    ("x_start", 0.1 * VDDH + 1e-3),          # started high
    ("x_high", 0.9 * VDDH - 1e-3),           # sagged before A fell
    ("x_end", 0.1 * VDDH + 1e-3),            # crept back up
])
def test_switching_just_past_each_level_fails(name, value):
    assert not switching_result(good_figures(**{name: value}), VDDH).passed


@pytest.mark.parametrize("name", ["x_start", "x_rise_limit", "x_high", "x_fall_limit", "x_end"])
def test_missing_level_fails(name):
    figures = good_figures()
    del figures[name]
    with pytest.raises(SimulationError, match=name):
        switching_result(figures, VDDH)


def test_switching_without_crossing_time_fails():
    figures = good_figures()
    del figures["rise_s"]
    with pytest.raises(StudyError, match="rise_s is missing"):
        switching_result(figures, VDDH)


def test_negative_crossing_time_fails():
    with pytest.raises(StudyError, match="positive"):
        switching_result(good_figures(fall_s=-1e-9), VDDH)


def test_failed_run_keeps_no_times():
    # X high before A rose makes the crossing negative, which the start level already fails
    result = switching_result(good_figures(x_start=VDDH, rise_s=-2.3e-9), VDDH)
    assert not result.passed and result.rise_ns is None and result.worst_ns is None


OUTPUT = """\
x_start             =  8.288259e-07
x_rise_limit        =  3.599999e+00
x_high              =  3.599999e+00
x_fall_limit        =  5.881230e-05
x_end               =  8.288258e-07
rise_s              =  2.947316e-09 targ=  7.972316e-09 trig=  5.025000e-09
fall_s              =  4.501377e-09 targ=  2.952638e-08 trig=  2.502500e-08
"""


def test_output_with_crossings_is_read():
    figures = study_figures(OUTPUT)
    assert figures["rise_s"] == pytest.approx(2.947316e-09) and figures["x_end"] == pytest.approx(8.288258e-07)


def test_unreached_crossing_is_left_out():
    output = OUTPUT.replace("rise_s              =  2.947316e-09 targ=  7.972316e-09 trig=  5.025000e-09",
                            "Error: measure  rise_s  trig(TARG) : out of interval\n"
                            " .meas tran rise_s trig v(a) val= 5.4e-01 rise=1 targ v(x) val= 3.24e+00 rise=1 failed!")
    assert "rise_s" not in study_figures(output)


def test_other_failed_measure_voids_run():
    output = OUTPUT + "Error: measure  x_high  find : out of interval\n"
    with pytest.raises(SimulationError):
        study_figures(output)


def test_garbled_output_fails():
    with pytest.raises(SimulationError):
        study_figures(OUTPUT.replace("3.599999e+00", "3.59.9e+00", 1))


# Picks

def test_lowest_vdd_in_both_orders():
    passes = {Decimal("1.08"): True, Decimal("1.00"): True, Decimal("0.90"): False, Decimal("0.80"): True}
    assert lowest_vdd(passes) == Decimal("1.00")
    assert lowest_vdd(dict(reversed(list(passes.items())))) == Decimal("1.00")


def test_lowest_vdd_when_highest_fails():
    assert lowest_vdd({Decimal("1.08"): False, Decimal("1.00"): True}) is None


def test_lowest_vdd_of_no_steps_fails():
    with pytest.raises(StudyError):
        lowest_vdd({})


def test_steps_start_at_lowest_vdd_and_descend():
    steps = vdd_steps()
    assert steps[0] == VDD and steps == sorted(steps, reverse=True) and len(steps) == len(set(steps))


def sweep_of(passing):
    return {size: {"tt -40 C": {VDD: PASS, MARGIN_VDD: PASS if ok else FAIL}} for size, ok in passing.items()}


def test_choose_narrowest_then_shortest_in_both_orders():
    passing = {("2.50", "0.45"): True, ("2.00", "1.00"): True, ("2.00", "0.60"): False, ("3.00", "0.45"): True}
    assert choose_size(sweep_of(passing)) == ("2.00", "1.00")
    assert choose_size(sweep_of(dict(reversed(list(passing.items()))))) == ("2.00", "1.00")


def test_choose_compares_sizes_as_numbers():
    passing = {("10.00", "1.00"): True, ("2.00", "1.00"): True}
    assert choose_size(sweep_of(passing)) == ("2.00", "1.00")


def test_choose_without_passing_set_fails():
    with pytest.raises(StudyError):
        choose_size(sweep_of({("1.00", "0.45"): False}))


# Extracted netlist

def test_extracted_runs_cover_every_point_and_the_margin_voltage():
    runs = extracted_runs()
    assert {run.point for run in runs} == set(points()) and all(run.size == EXTRACTED for run in runs)
    assert {run.vdd for run in runs} == set(vdd_steps()) | {MARGIN_VDD}
    assert len(runs) == len(set(runs))


def test_extracted_netlist_must_define_the_cell(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt LSDN_X1 A X VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="no subcircuit"):
        extracted_netlist(path)
    path.write_text(".subckt LSUP_X1 A X VDD VDDH VSS\n.ends\n")
    assert extracted_netlist(path).startswith(".subckt LSUP_X1")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        extracted_netlist(tmp_path / "none.spice")


# Second simulation of one study run

def test_study_run_matches_hand_timed_deck(tmp_path):
    """A separate deck with plain crossing measures times the committed cell at sf and -40 C."""
    from efras.ngspice import run_deck

    kit = kit_root()
    run = Run(("1.00", "1.00"), Point("sf", -40), VDD)
    result = simulate(run, tmp_path / "study", lambda size: simulation_netlist(SCHEMATIC.read_text(), *size), kit)

    netlist = tmp_path / "LSUP_X1.spice"
    netlist.write_text(simulation_netlist(SCHEMATIC.read_text()))
    deck = tmp_path / "hand.sp"
    deck.write_text("\n".join([
        "LSUP_X1 second timing",
        "vsup vdd 0 {vdd}", "vhigh vddh 0 {vddh}",
        f"va a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + 0.05}n {{vdd}})",
        "xdut a x vdd vddh 0 LSUP_X1", "cload x 0 10f",
        ".tran 10p 20n",
        ".meas tran a_half when v(a)={vdd/2} rise=1",
        ".meas tran x_high when v(x)={0.9*vddh} rise=1",
        ".end", ""]))
    figures = run_deck(deck, [netlist], Conditions("sf", -40, {"vdd": 1.08, "vddh": 3.6}), tmp_path / "hand", kit)
    rise_ns = (figures["x_high"] - figures["a_half"]) * 1e9
    print(f"study rise {result.rise_ns:.4f} ns, second deck {rise_ns:.4f} ns")
    assert result.passed and result.rise_ns < LIMIT_NS
    assert result.rise_ns == pytest.approx(rise_ns, rel=0.02)
