"""Precharge bench at the Liberty's largest load: loads, deck and figures."""

import subprocess
import sys
from pathlib import Path

import pytest

from efras import precharge
from efras.ngspice import printed_figures

ROOT = Path(__file__).parent.parent
VDD = 1.2


def clean_run(vdd=VDD):
    """Figures of a run in which every cycle of both gates precharges and evaluates fully."""
    figures = {"vdd_volts": vdd}
    for gate in precharge.GATES:
        name = precharge.tag(gate)
        for cycle, operands in enumerate(precharge.SEQUENCE):
            raised = "y" if operands == 0b11 else "y_n"
            for output in precharge.OUTPUTS:
                figures[f"{name}_{output}_rise{cycle}"] = 0.0
                figures[f"{name}_{output}_fall{cycle}"] = vdd if output == raised else 0.0
    return figures


# Loads from the Liberty

def test_loads_follow_the_library_unit(cases):
    loads = precharge.max_loads([cases / "precharge_loads.lib", cases / "precharge_loads_ff.lib"])
    assert loads == {"SABL_AND2": 20, "CRSABL_AND2": 15}


def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches/precharge.sp").read_text() == precharge.deck(precharge.max_loads(
        [ROOT / path for path in precharge.LIBERTY_FILES]))


def test_second_route_deck_takes_the_committed_loads(cases):
    # tests/test_bench_crosscheck.py runs this deck beside the bench; its loads are fixed in its text
    loads = precharge.max_loads([ROOT / path for path in precharge.LIBERTY_FILES])
    line = next(line for line in (cases / "crosscheck_precharge.sp").read_text().splitlines()
                if line.startswith(".param sabl_load="))
    assert line == f".param sabl_load={loads['SABL_AND2']:g}f crsabl_load={loads['CRSABL_AND2']:g}f"


@pytest.mark.parametrize("old, new, message", [
    # Y and Y_N of one cell apart, in either order
    ("pin (Y) { direction : output; max_capacitance : 0.015; }",
     "pin (Y) { direction : output; max_capacitance : 0.016; }", "differs"),
    ("pin (Y_N) { direction : output; max_capacitance : 0.015; }",
     "pin (Y_N) { direction : output; max_capacitance : 0.016; }", "differs"),
    ("pin (Y) { direction : output; max_capacitance : 0.015; }", "pin (Y) { direction : output; }",
     "0 max_capacitance"),
    ("max_capacitance : 0.02; }\n    pin (Y_N)", "max_capacitance : 0.0O2; }\n    pin (Y_N)", "not a number"),
    ("library (precharge_loads) {", "library (precharge_loads) {{", "cannot be read"),
    ("cell (SABL_AND2)", "cell (OTHER)", "0 cells SABL_AND2"),
])
def test_unusable_or_unequal_loads_fail(cases, tmp_path, old, new, message):
    text = (cases / "precharge_loads.lib").read_text()
    assert old in text
    edited = tmp_path / "edited.lib"
    edited.write_text(text.replace(old, new, 1))
    with pytest.raises(precharge.PrechargeError, match=message):
        precharge.max_loads([cases / "precharge_loads.lib", edited])


def test_files_that_disagree_fail_in_either_order(cases, tmp_path):
    text = (cases / "precharge_loads.lib").read_text()
    other = tmp_path / "other.lib"
    other.write_text(text.replace("max_capacitance : 0.015;", "max_capacitance : 0.014;"))
    for paths in ([cases / "precharge_loads.lib", other], [other, cases / "precharge_loads.lib"]):
        with pytest.raises(precharge.PrechargeError, match="14 fF, 15 fF"):
            precharge.max_loads(paths)


def test_missing_liberty_fails(cases):
    with pytest.raises(precharge.PrechargeError, match="missing"):
        precharge.max_loads([cases / "precharge_loads.lib", cases / "missing.lib"])


# Figures

def test_clean_run_passes():
    printed = precharge.figures_of(clean_run())
    assert printed == {"sabl_and2_ok": 1, "sabl_and2_failed_cycles": 0, "sabl_and2_highest_at_clk_rise_mv": 0.0,
                       "crsabl_and2_ok": 1, "crsabl_and2_failed_cycles": 0, "crsabl_and2_highest_at_clk_rise_mv": 0.0}


@pytest.mark.parametrize("name, value, passes", [
    # An output as CLK rises, each side of 10% of VDD (0.12 V)
    ("crsabl_and2_y_rise4", 0.1199, True),
    ("crsabl_and2_y_rise4", 0.1201, False),
    ("crsabl_and2_y_n_rise4", 0.1201, False),
    # Cycle 1 evaluates 11: Y above 90% of VDD (1.08 V) and Y_N below 10% as CLK falls
    ("crsabl_and2_y_fall1", 1.0801, True),
    ("crsabl_and2_y_fall1", 1.0799, False),
    ("crsabl_and2_y_n_fall1", 0.1199, True),
    ("crsabl_and2_y_n_fall1", 0.1201, False),
    # Cycle 3 evaluates 01: Y_N is the one that rises
    ("crsabl_and2_y_n_fall3", 1.0799, False),
    ("crsabl_and2_y_fall3", 0.1201, False),
])
def test_each_limit_is_judged_just_past_it(name, value, passes):
    figures = clean_run()
    figures[name] = value
    printed = precharge.figures_of(figures)
    assert printed["crsabl_and2_ok"] == (1 if passes else 0)
    assert printed["crsabl_and2_failed_cycles"] == (0 if passes else 1)
    assert printed["sabl_and2_ok"] == 1


@pytest.mark.parametrize("first, second", [("y", "y_n"), ("y_n", "y")])
def test_highest_output_is_taken_in_either_order(first, second):
    # The two outputs unequal in both orders, and in cycles taken either way round
    figures = clean_run()
    figures[f"sabl_and2_{first}_rise2"] = 0.050
    figures[f"sabl_and2_{second}_rise2"] = 0.030
    figures[f"sabl_and2_{second}_rise9"] = 0.070
    figures[f"sabl_and2_{first}_rise11"] = 0.060
    printed = precharge.figures_of(figures)
    assert printed["sabl_and2_highest_at_clk_rise_mv"] == pytest.approx(70.0)
    assert printed["sabl_and2_ok"] == 1 and printed["crsabl_and2_highest_at_clk_rise_mv"] == 0.0


def test_failed_cycles_are_counted():
    figures = clean_run()
    for cycle in (2, 5, 7):
        figures[f"crsabl_and2_y_rise{cycle}"] = 0.35
    printed = precharge.figures_of(figures)
    assert printed["crsabl_and2_failed_cycles"] == 3 and printed["crsabl_and2_ok"] == 0
    assert printed["crsabl_and2_highest_at_clk_rise_mv"] == pytest.approx(350.0)


@pytest.mark.parametrize("drop, set_to, message", [
    ("crsabl_and2_y_n_fall12", None, "crsabl_and2_y_n_fall12 missing"),
    ("vdd_volts", None, "vdd_volts missing"),
    ("vdd_volts", 0.0, "not positive"),
])
def test_missing_or_impossible_figure_fails(drop, set_to, message):
    figures = clean_run()
    if set_to is None:
        del figures[drop]
    else:
        figures[drop] = set_to
    with pytest.raises(precharge.PrechargeError, match=message):
        precharge.figures_of(figures)


def test_post_reads_a_run_log_and_refuses_a_garbled_one(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"{name} = {value:g}" for name, value in clean_run().items()) + "\n")
    command = [sys.executable, "-m", "efras.precharge", "post", "--run-log", str(log)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["crsabl_and2_ok"] == 1

    log.write_text(log.read_text().replace("crsabl_and2_y_rise3 = 0", "crsabl_and2_y_rise3 = O.1"))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "precharge:" in result.stderr

    result = subprocess.run([*command[:-1], str(tmp_path / "none.log")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "missing" in result.stderr
