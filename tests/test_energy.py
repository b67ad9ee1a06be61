"""Energy bench: deck, figures and their checks."""

import subprocess
import sys
from pathlib import Path

import pytest

from efras import energy
from efras.kit import kit_root
from efras.ngspice import Conditions, SimulationError, run_deck

ROOT = Path(__file__).parent.parent


# Cycle energies

def test_impossible_cycle_energy_fails(cases):
    """The statistics are the study's, tested there; a bad cycle must still stop the bench."""
    from efras.ngspice import printed_figures

    # A negative first cycle, with the run's total kept equal to the cycles' sum
    text = bench_output(cases / "energy_run.txt", replace=("sabl_and2_e1        =  3.00000e-14",
                                                          "sabl_and2_e1        = -3.00000e-14"))
    text = text.replace("sabl_and2_vdd_run   =  5.12000e-13", "sabl_and2_vdd_run   =  4.52000e-13")
    with pytest.raises(energy.EnergyError, match="not a positive"):
        energy.figures_of(printed_figures(text), "case")


# Cycle sum and clock energy checks

@pytest.mark.parametrize("share, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_cycles_sum_to_the_run_within_one_percent(share, passes):
    whole = 3.2e-13
    energies = [whole * (1 + share) / 16] * 16
    if passes:
        energy.check_cycle_sum(energies, whole, "SABL_AND2")
    else:
        with pytest.raises(energy.EnergyError, match="add up"):
            energy.check_cycle_sum(energies, whole, "SABL_AND2")


@pytest.mark.parametrize("factor, passes", [(1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False)])
def test_clock_energy_within_a_factor_of_one_and_a_half(factor, passes):
    charge, vdd = 3e-15, 1.2
    clock = charge * vdd * factor
    if passes:
        energy.check_clock_energy(clock, charge, vdd, "SABL_AND2")
    else:
        with pytest.raises(energy.EnergyError, match="E_clk"):
            energy.check_clock_energy(clock, charge, vdd, "SABL_AND2")


def test_clock_charge_of_the_wrong_sign_fails():
    with pytest.raises(energy.EnergyError, match="not a positive"):
        energy.check_clock_energy(4e-15, -3e-15, 1.2, "SABL_AND2")


# Figures from a bench output

def bench_output(path, drop=None, replace=None):
    text = path.read_text()
    lines = [line for line in text.splitlines() if not (drop and line.startswith(drop))]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    return text


def test_figures_from_a_bench_output(cases, tmp_path):
    """The case gives SABL_AND2 cycles of 30 and 34 fJ and CRSABL_AND2 cycles of 28 and 30 fJ, at 1.2 V."""
    from efras.ngspice import printed_figures

    figures = printed_figures((cases / "energy_run.txt").read_text())
    printed = energy.figures_of(figures, "case")
    load = 10e-15 * 1.2 ** 2
    assert printed["SABL_AND2_ned"] == pytest.approx(4 / 34)
    assert printed["CRSABL_AND2_ned"] == pytest.approx(2 / 30)
    assert printed["SABL_AND2_nsd"] == pytest.approx(2 / 32)
    assert printed["SABL_AND2_e_int_fj"] == pytest.approx((32e-15 - load) * 1e15)
    # E_clk is the loaded driver's run energy less the replica's, per cycle: (164 - 100) / 16 fJ
    assert printed["SABL_AND2_e_clk_fj"] == pytest.approx(4.0)
    assert printed["SABL_AND2_e_data_fj"] == pytest.approx(3.0)
    sabl = 32e-15 - load + 4e-15 + 3e-15
    crsabl = 29e-15 - load + 2.5e-15 + 3e-15
    assert printed["crsabl_and2_over_sabl_and2"] == pytest.approx(crsabl / sabl)
    assert printed["peak_crsabl_and2_over_sabl_and2"] == pytest.approx(40 / 100)


def test_missing_figure_fails(cases, tmp_path):
    from efras.ngspice import printed_figures

    figures = printed_figures(bench_output(cases / "energy_run.txt", drop="crsabl_and2_e2 "))
    with pytest.raises(SimulationError, match="crsabl_and2_e2"):
        energy.figures_of(figures, "case")


def test_garbled_figure_fails(cases):
    from efras.ngspice import printed_figures

    with pytest.raises(SimulationError, match="not a number"):
        printed_figures(bench_output(cases / "energy_run.txt", replace=("3.40000e-14", "3.4e-1x4")))


def test_post_script_prints_every_row_figure_in_one_run(cases, tmp_path):
    (tmp_path / "run.log").write_text((cases / "energy_run.txt").read_text())
    result = subprocess.run([sys.executable, "-m", "efras.energy", "post"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT / "src")},
                            capture_output=True, text=True)
    print(f"post: {result.stdout.splitlines()[:2]}")
    assert result.returncode == 0, result.stderr
    for name in ("SABL_AND2_ned", "CRSABL_AND2_nsd", "crsabl_and2_over_sabl_and2", "peak_crsabl_and2_over_sabl_and2"):
        assert f"\n{name} = " in "\n" + result.stdout


def test_post_script_without_bench_output_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "efras.energy", "post"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT / "src")},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


# Deck

def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches/energy.sp").read_text() == energy.deck()


def test_every_transition_is_measured_once():
    pairs = list(zip(energy.ENERGY_SEQUENCE, energy.ENERGY_SEQUENCE[1:]))
    assert sorted(pairs) == sorted((previous, current) for previous in range(4) for current in range(4))


def test_ten_femtofarads_more_draw_their_c_v_squared(tmp_path):
    """R19: one cycle with 10 fF more on each output draws 14.4 fJ more from the gate's VDD at tt."""
    netlists = [ROOT / f"build/extracted/{gate}.spice" for gate in energy.GATES]
    assert all(path.is_file() for path in netlists), "run make extract first"
    point = Conditions(process="tt", temp=27, params={"vdd": 1.2})
    sequence = (3, 0, 3)
    means = {}
    for load in (10, 20):
        deck = tmp_path / f"energy_{load}.sp"
        deck.write_text(energy.deck(sequence=sequence, load_ff=load))
        print(f"running two cycles at {load} fF")
        figures = run_deck(deck, netlists, point, tmp_path / f"run_{load}", kit_root(), timeout=None)
        means[load] = {gate: sum(figures[f"{energy.tag(gate)}_e{cycle}"] for cycle in (1, 2)) / 2
                       for gate in energy.GATES}
    for gate in energy.GATES:
        extra = means[20][gate] - means[10][gate]
        print(f"{gate}: {extra * 1e15:.2f} fJ more per cycle")
        assert extra == pytest.approx(14.4e-15, rel=0.05)
