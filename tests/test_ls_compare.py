"""LSUP_X1 against the kit's level shifter: kit netlist, areas and figures."""

import math

import pytest

from efras.ngspice import SimulationError, write_spiceinit
from efras.kit import kit_root
from efras.ls_compare import (CELLS, FIGURES, KIT_CDL, KIT_CELL, KIT_GDS, CompareError, compare_figures, footprint_um2,
                              kit_subcircuit, leakage_deck, lef_area_um2, run_both, transient_deck)

KIT_TEXT = """\
.SUBCKT sg13g2_LevelUp i iovdd o vdd vss
*.PININFO i:I o:O iovdd:B vdd:B vss:B
MN0 net2 i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP1 net4 net3 iovdd iovdd sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
"""


# Kit cell netlist

def test_kit_cell_becomes_subcircuit_on_its_ground():
    text = kit_subcircuit(KIT_TEXT)
    lines = text.splitlines()
    assert lines[0] == ".subckt sg13g2_LevelUp i iovdd o vdd vss" and lines[-1] == ".ends"
    assert "XMN0 net2 i vss vss sg13_lv_nmos" in text and "sub!" not in text and "ptap1" not in text


def test_kit_cell_from_kit_netlist():
    text = kit_subcircuit((kit_root() / KIT_CDL).read_text())
    assert sum(line.startswith("XM") for line in text.splitlines()) == 8


def test_missing_kit_cell_fails():
    with pytest.raises(CompareError, match="no subcircuit"):
        kit_subcircuit(KIT_TEXT, "sg13g2_LevelDown")


@pytest.mark.parametrize("line", ["R1 net2 vss 1k", "MN5 net2 i"])
def test_unexpected_or_garbled_kit_line_fails(line):
    with pytest.raises(CompareError):
        kit_subcircuit(KIT_TEXT.replace(".ENDS", f"{line}\n.ENDS"))


# Areas

def test_kit_footprint_is_its_drawn_box():
    assert footprint_um2(kit_root() / KIT_GDS) == pytest.approx(3.51 * (18.65 + 0.15), rel=1e-6)


def test_missing_kit_gds_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        footprint_um2(tmp_path / "none.gds")


def test_missing_footprint_cell_fails():
    with pytest.raises(CompareError, match="no cell"):
        footprint_um2(kit_root() / KIT_GDS, "nocell")


def test_lef_area(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO LSUP_X1\n  CLASS CORE ;\n  SIZE 9.600 BY 7.560 ;\nEND LSUP_X1\n")
    assert lef_area_um2(lef) == pytest.approx(72.576)


@pytest.mark.parametrize("text", ["MACRO LSUP_X1\n  SIZE 9.6 7.56 ;\nEND LSUP_X1\n",
                                  "MACRO LSDN_X1\n  SIZE 9.6 BY 7.56 ;\nEND LSDN_X1\n"])
def test_lef_without_size_fails(tmp_path, text):
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    with pytest.raises(CompareError):
        lef_area_um2(lef)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        lef_area_um2(tmp_path / "none.lef")


# Figures

def switching_figures(**changes):
    figures = {}
    for key in CELLS:
        figures.update({f"{key}_rise_s": 5e-10, f"{key}_fall_s": 1e-9, f"{key}_energy_rise_j": 2e-13,
                        f"{key}_energy_fall_j": 1e-13, f"{key}_peak_vddh_a": 1e-4, f"{key}_input_c": 7e-15})
    figures.update(changes)
    return figures


def leakage_figures():
    states = ("vdd_low", "vdd_high", "vddh_low", "vddh_high")
    return {f"{key}_leak_{state}_na": 0.1 for key in CELLS for state in states}


AREAS = {"lsup_x1": 72.576, "levelup": 65.988}


def test_figures_in_printed_units():
    figures = compare_figures(switching_figures(), leakage_figures(), AREAS)
    assert set(figures) == {f"{key}_{name}" for key in CELLS for name in FIGURES}
    assert figures["lsup_x1_rise_ps"] == pytest.approx(500) and figures["levelup_energy_fall_fj"] == pytest.approx(100)
    assert figures["lsup_x1_peak_vddh_ua"] == pytest.approx(100) and figures["levelup_input_ff"] == pytest.approx(7)


@pytest.mark.parametrize("name, value", [("levelup_fall_s", 0.0), ("lsup_x1_energy_rise_j", -1e-15)])
def test_non_positive_delay_or_energy_fails(name, value):
    with pytest.raises(CompareError, match="positive"):
        compare_figures(switching_figures(**{name: value}), leakage_figures(), AREAS)


def test_missing_figure_fails():
    figures = switching_figures()
    del figures["levelup_input_c"]
    with pytest.raises(SimulationError, match="levelup_input_c"):
        compare_figures(figures, leakage_figures(), AREAS)


# Hand calculation

# Both cells replaced by an ideal switch that ties X to VDDH while A is above VDD / 2 and to ground below it.
# Charging C through any resistance takes C VDDH^2 from VDDH and discharging takes none, X reaches half swing
# R C ln 2 after A crosses VDD / 2, and the input is a plain capacitor.
RESISTANCE = 10e3
LOAD = 10e-15
INPUT = 5e-15
LEAK = 33e6
STAND_IN = """\
.subckt {name} {ports}
sup vddh x a 0 switch
sdown x 0 a 0 inverse
cin a 0 5f
rleak vddh 0 33meg
.model switch sw vt={{vdd/2}} vh=0 ron=10k roff=1e12
.model inverse sw vt={{vdd/2}} vh=0 ron=10k roff=1e12
.ends
"""


def stand_in(name, ports):
    text = STAND_IN.format(name=name, ports=ports)
    return text.replace("sdown x 0 a 0 inverse", "sdown x 0 0 a inverse").replace(
        ".model inverse sw vt={vdd/2}", ".model inverse sw vt={-vdd/2}")


def test_energy_delay_and_input_match_hand_calculation(tmp_path):
    vdd, vddh = 1.2, 3.3
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={vdd}\n.param vddh={vddh}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(stand_in("LSUP_X1", "a x vdd vddh vss") + stand_in(KIT_CELL, "a vddh x vdd vss"))
    write_spiceinit(tmp_path, kit_root())
    switching = run_both(tmp_path, "switching", transient_deck(), header, [cells])
    leakage = run_both(tmp_path, "leakage", leakage_deck(), header, [cells])
    figures = compare_figures(switching, leakage, AREAS)

    for key in CELLS:
        leak_joules = vddh ** 2 / LEAK * 20e-9
        print(f"{key}: rise {figures[f'{key}_energy_rise_fj']:.2f} fJ, fall {figures[f'{key}_energy_fall_fj']:.3f} fJ, "
              f"delay {figures[f'{key}_rise_ps']:.1f} ps")
        assert figures[f"{key}_energy_rise_fj"] == pytest.approx((LOAD * vddh ** 2 + leak_joules) * 1e15, rel=0.03)
        assert figures[f"{key}_energy_fall_fj"] == pytest.approx(leak_joules * 1e15, rel=0.05)
        assert figures[f"{key}_rise_ps"] == pytest.approx(RESISTANCE * LOAD * math.log(2) * 1e12, rel=0.05)
        assert figures[f"{key}_fall_ps"] == pytest.approx(RESISTANCE * LOAD * math.log(2) * 1e12, rel=0.05)
        assert figures[f"{key}_input_ff"] == pytest.approx(INPUT * 1e15, rel=0.02)
        assert figures[f"{key}_peak_vddh_ua"] == pytest.approx((vddh / RESISTANCE + vddh / LEAK) * 1e6, rel=0.05)
        for state in ("vddh_low", "vddh_high"):
            assert figures[f"{key}_leak_{state}_na"] == pytest.approx(vddh / LEAK * 1e9, rel=1e-3)
