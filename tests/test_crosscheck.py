"""Cross-check readers and comparison."""

import pytest

from efras.crosscheck import (Conditions, CrossCheckError, agree, bench_value, conditions, figure, printed_figures,
                              read_corners, read_values, relative_difference, run_deck, write_run)
from efras.kit import kit_root

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vddh": 3.3}},
    "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 125, "params": {"vddh": 3.0}},
}


# Values file of a sign-off run

def test_values_are_read_by_row_and_point(cases):
    values = read_values(cases / "values_sample.csv")
    assert values[("LSDN_X1_fall", "ss_hot temp=-40 vdd=1.08 vddh=3.6")] == 1.12522
    assert bench_value(values, "LSDN_X1_leak_low", "tt temp=125") == 2.938499


@pytest.mark.parametrize("name", ["values_missing.csv", "values_garbled.csv", "values_no_value_column.csv",
                                  "values_repeated.csv", "values_header_only.csv", "garbled_gds.bin"])
def test_unusable_values_file_fails(cases, name):
    with pytest.raises(CrossCheckError):
        read_values(cases / name)


def test_absent_figure_fails(cases):
    values = read_values(cases / "values_sample.csv")
    with pytest.raises(CrossCheckError, match="no figure"):
        bench_value(values, "LSDN_X1_leak_high", "tt temp=125")
    with pytest.raises(CrossCheckError, match="no figure"):
        bench_value(values, "LSDN_X1_leak_low", "ss_hot temp=125")


# Points of a run

def test_point_overrides_its_corner():
    point = conditions("ss_hot temp=-40 vdd=1.08 vddh=3.6", CORNERS)
    assert point == Conditions(process="ss", temp=-40, params={"vdd": 1.08, "vddh": 3.6})


def test_point_without_overrides_takes_the_corner():
    assert conditions("tt", CORNERS) == Conditions(process="tt", temp=27, params={"vdd": 1.2, "vddh": 3.3})


@pytest.mark.parametrize("where", ["ff_cold temp=-40", "tt temp", "tt temp=hot", "tt =3", ""])
def test_garbled_point_fails(where):
    with pytest.raises(CrossCheckError):
        conditions(where, CORNERS)


def test_corners_come_from_the_limits_file(cases):
    corners = read_corners(cases.parents[1] / "signoff/efras.limits.toml")
    assert corners["ss_hot"]["process"] == "ss"
    with pytest.raises(CrossCheckError):
        read_corners(cases / "limits_missing.toml")
    with pytest.raises(CrossCheckError):
        read_corners(cases / "rules_garbled.json")
    with pytest.raises(CrossCheckError, match="process"):
        read_corners(cases / "limits_corner_without_process.toml")


# Figures printed by a deck

def test_printed_figures_are_read():
    output = "Circuit: divider\nNo. of Data Rows : 1\nmid_mv = 3.000000e+02\nx_up = 5.2e-09 targ= 1e-9\n"
    assert printed_figures(output) == {"mid_mv": 300.0}


def test_measure_qualifiers_are_dropped():
    output = ("rise_s      =  5.839219e-10 targ=  5.608922e-09 trig=  5.025000e-09\n"
              "energy_j=   1.86897e-13 from=  5.00000e-09 to=  2.50000e-08\n"
              "peak_a =  1.141897e-04 at=  5.612500e-09\n")
    assert printed_figures(output) == {"rise_s": 5.839219e-10, "energy_j": 1.86897e-13, "peak_a": 1.141897e-04}


@pytest.mark.parametrize("output", [
    "rise_s = 5.8e-1x0 targ= 5.6e-09 trig= 5.0e-09\n",
    "mid_mv = nan\n",
    "mid_mv = 3.0e+02V\n",
    "mid_mv = 1.0\nmid_mv = 2.0\n",
    "Error: no such vector nowhere\nmid_mv = 1.0\n",
    " meas tran a_up when v(a)=vexprint1 rise=1 failed!\nmid_mv = 1.0\n",
    "Warning from checkvalid: vector x is not available or has zero length.\n",
])
def test_garbled_or_failed_output_fails(output):
    with pytest.raises(CrossCheckError):
        printed_figures(output)


def test_figure_not_printed_fails():
    with pytest.raises(CrossCheckError, match="no figure"):
        figure({"mid_mv": 300.0}, "LSDN_X1_rise_ns")
    assert figure({"lsdn_x1_rise_ns": 0.16}, "LSDN_X1_rise_ns") == 0.16


# Comparison

@pytest.mark.parametrize("bench, second", [(1.0, 0.9501), (0.9501, 1.0)])
def test_just_inside_tolerance_agrees(bench, second):
    assert agree(bench, second, 0.05)


@pytest.mark.parametrize("bench, second", [(1.0, 0.9499), (0.9499, 1.0)])
def test_just_past_tolerance_disagrees(bench, second):
    assert not agree(bench, second, 0.05)


@pytest.mark.parametrize("bench, second", [(2.0, 1.0), (1.0, 2.0), (0.163, 1.125), (1.125, 0.163)])
def test_factor_of_two_and_swapped_edge_disagree(bench, second):
    assert relative_difference(bench, second) >= 0.5
    assert not agree(bench, second, 0.05)


@pytest.mark.parametrize("bench, second", [(0.0, 0.0), (-4.7, -4.7), (4.7, -4.7), (-4.7, 4.7)])
def test_figures_that_are_not_positive_fail(bench, second):
    with pytest.raises(CrossCheckError):
        agree(bench, second, 0.05)


# Simulator runs

@pytest.fixture
def tt_point():
    return Conditions(process="tt", temp=27, params={"vdd": 1.2})


def test_deck_figure_matches_divider(cases, tmp_path, tt_point):
    figures = run_deck(cases / "crosscheck_divider.sp", [], tt_point, tmp_path, kit_root())
    assert figure(figures, "mid_mv") == pytest.approx(300.0, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_deck_with_simulator_error_fails(cases, tmp_path, tt_point):
    with pytest.raises(CrossCheckError):
        run_deck(cases / "crosscheck_broken.sp", [], tt_point, tmp_path, kit_root())


def test_missing_deck_or_netlist_fails(cases, tmp_path, tt_point):
    with pytest.raises(CrossCheckError, match="deck missing"):
        run_deck(cases / "crosscheck_absent.sp", [], tt_point, tmp_path, kit_root())
    with pytest.raises(CrossCheckError, match="netlist missing"):
        write_run(tmp_path, kit_root(), "title", ".end\n", [cases / "ABSENT.spice"], tt_point)
