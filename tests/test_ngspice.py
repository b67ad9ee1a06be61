"""ngspice runner and figure reader."""

import pytest

from efras.kit import kit_root
from efras.ngspice import Conditions, SimulationError, figure, printed_figures, run_deck, run_log_figures, write_run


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
    with pytest.raises(SimulationError):
        printed_figures(output)


def test_figure_not_printed_fails():
    with pytest.raises(SimulationError, match="no figure"):
        figure({"mid_mv": 300.0}, "LSDN_X1_rise_ns")
    assert figure({"lsdn_x1_rise_ns": 0.16}, "LSDN_X1_rise_ns") == 0.16


# Simulator runs

@pytest.fixture
def tt_point():
    return Conditions(process="tt", temp=27, params={"vdd": 1.2})


def test_deck_figure_matches_divider(cases, tmp_path, tt_point):
    figures = run_deck(cases / "crosscheck_divider.sp", [], tt_point, tmp_path, kit_root())
    assert figure(figures, "mid_mv") == pytest.approx(300.0, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_deck_with_simulator_error_fails(cases, tmp_path, tt_point):
    with pytest.raises(SimulationError):
        run_deck(cases / "crosscheck_broken.sp", [], tt_point, tmp_path, kit_root())


def test_missing_deck_or_netlist_fails(cases, tmp_path, tt_point):
    with pytest.raises(SimulationError, match="deck missing"):
        run_deck(cases / "crosscheck_absent.sp", [], tt_point, tmp_path, kit_root())
    with pytest.raises(SimulationError, match="netlist missing"):
        write_run(tmp_path, kit_root(), "title", ".end\n", [cases / "ABSENT.spice"], tt_point)


def test_deck_figures_can_be_narrowed_to_names(cases, tmp_path, tt_point):
    figures = run_deck(cases / "crosscheck_divider.sp", [], tt_point, tmp_path, kit_root(), names=["mid_mv"])
    assert set(figures) == {"mid_mv"}
    assert run_deck(cases / "crosscheck_divider.sp", [], tt_point, tmp_path, kit_root(), names=["other"]) == {}


def test_run_log_is_read_from_the_signoff_folder_or_refused(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("alpha = 1.5\nbeta = -2e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures, path = run_log_figures()
    assert figures == {"alpha": 1.5, "beta": -2e-3} and path == tmp_path / "run.log"
    with pytest.raises(SimulationError, match="bench output missing"):
        run_log_figures(tmp_path / "other.log")
