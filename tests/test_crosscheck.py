"""Cross-check readers and comparison."""

import pytest

from efras.crosscheck import (CrossCheckError, agree, bench_value, conditions, read_corners, read_values,
                              relative_difference)
from efras.ngspice import Conditions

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
