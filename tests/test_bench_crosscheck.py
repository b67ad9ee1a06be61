"""Bench figures against second simulations."""

from pathlib import Path

import pytest

from efras.crosscheck import agree, bench_value, conditions, read_corners, read_values
from efras.ngspice import figure, run_deck
from efras.kit import kit_root

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RUN = REPOSITORY / "build/signoff/efras"
VALUES = RUN / "spec/values.csv"
NETLISTS = RUN / "netlists"
LIMITS = REPOSITORY / "signoff/efras.limits.toml"

# Within 5%, a factor of 2 (50%) and the LSDN_X1 edge ratio (about 7 at ss_hot and -40 C) both stand out
TOLERANCE = 0.05

# Level-shifter stress point of the ls_switch rows, cold end
STRESS = "ss_hot temp=-40 vdd=1.08 vddh=3.6"

# Cold end of the charge_share rows at the slow corner, where the precharge levels are lowest
COLD = "ss_hot temp=-40"

GATES = ("SABL_AND2", "CRSABL_AND2")

# LSUP_X1 power-up at 125 C, where the VDDH current while VDD is off is largest; the case with VDDH first and
# A high flips the latch of the extracted cell as VDD comes up
POWER_UP = "tt temp=125"

# One point for each kind of figure the benches print: deck, cells, printed figure, row, point
POINTS = [
    ("crosscheck_iso_float.sp", ("ISOLO_X1",), "idd_peak_na", "ISOLO_X1_float_idd", "tt temp=125"),
    ("crosscheck_iso_float.sp", ("ISOLO_X1",), "x_peak_mv", "ISOLO_X1_float_x", "tt temp=125"),
    ("crosscheck_ls_switch.sp", ("LSDN_X1",), "LSDN_X1_rise_ns", "LSDN_X1_rise", STRESS),
    ("crosscheck_ls_switch.sp", ("LSDN_X1",), "LSDN_X1_fall_ns", "LSDN_X1_fall", STRESS),
    ("crosscheck_ls_leakage.sp", ("LSDN_X1",), "LSDN_X1_leak_low_na", "LSDN_X1_leak_low", "tt temp=125"),
    ("crosscheck_ls_leakage.sp", ("LSDN_X1",), "LSDN_X1_leak_high_na", "LSDN_X1_leak_high", "tt temp=125"),
    ("crosscheck_lsup_switch.sp", ("LSUP_X1",), "LSUP_X1_rise_ns", "LSUP_X1_rise", STRESS),
    ("crosscheck_lsup_switch.sp", ("LSUP_X1",), "LSUP_X1_fall_ns", "LSUP_X1_fall", STRESS),
    ("crosscheck_lsup_leakage.sp", ("LSUP_X1",), "LSUP_X1_leak_vdd_high_na", "LSUP_X1_leak_vdd_high", "tt temp=125"),
    ("crosscheck_lsup_leakage.sp", ("LSUP_X1",), "LSUP_X1_leak_vddh_low_na", "LSUP_X1_leak_vddh_low", "tt temp=125"),
    ("crosscheck_lsup_powerup.sp", ("LSUP_X1",), "LSUP_X1_vddh_first_high_peak_ratio", "LSUP_X1_vddh_first_high_peak",
     POWER_UP),
    ("crosscheck_lsup_powerup.sp", ("LSUP_X1",), "LSUP_X1_vdd_off_held_na", "LSUP_X1_vdd_off_held", POWER_UP),
    ("crosscheck_lsup_powerup.sp", ("LSUP_X1",), "LSUP_X1_vddh_first_high_state", "LSUP_X1_vddh_first_high_state",
     POWER_UP),
    ("crosscheck_charge_share.sp", GATES, "SABL_AND2_case_ok", "SABL_AND2_charge_share", COLD),
    ("crosscheck_charge_share.sp", GATES, "CRSABL_AND2_case_ok", "CRSABL_AND2_charge_share", COLD),
    ("crosscheck_delay_ratio.sp", GATES, "crsabl_over_sabl", "delay_ratio_tt", "tt"),
    ("crosscheck_precharge.sp", GATES, "SABL_AND2_precharge_ok", "SABL_AND2_max_load_precharge", COLD),
    ("crosscheck_precharge.sp", GATES, "CRSABL_AND2_precharge_ok", "CRSABL_AND2_max_load_precharge", COLD),
]

# v(W) may sit on either side of 0 V, so it is compared by size after its sign
W_POINTS = [
    ("SABL_AND2_w_mv", "SABL_AND2_charge_share_w", COLD),
    ("CRSABL_AND2_w_mv", "CRSABL_AND2_charge_share_w", COLD),
]


@pytest.fixture(scope="module")
def values():
    # A missing or garbled values file raises here, and every point fails with it
    return read_values(VALUES)


@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    """Figures of each deck at each point, simulated once."""
    corners = read_corners(LIMITS)
    root = kit_root()
    done = {}

    def simulate(deck, cells, where):
        key = (deck, cells, where)
        if key not in done:
            folder = tmp_path_factory.mktemp(Path(deck).stem)
            print(f"crosscheck: {deck} on {' '.join(cells)} at {where}")
            netlists = [NETLISTS / f"{cell}.spice" for cell in cells]
            done[key] = run_deck(CASES / deck, netlists, conditions(where, corners), folder, root)
        return done[key]

    return simulate


@pytest.mark.parametrize("deck, cells, name, row, where", POINTS, ids=[point[3] for point in POINTS])
def test_bench_figure_matches_second_simulation(values, second_run, deck, cells, name, row, where):
    bench = bench_value(values, row, where)
    second = figure(second_run(deck, cells, where), name, deck)
    print(f"crosscheck: {row} at {where}: bench {bench:.6g}, second {second:.6g}")
    assert agree(bench, second, TOLERANCE), f"{row} at {where}: bench {bench:.6g}, second simulation {second:.6g}"


def test_swapped_edges_are_caught(values, second_run):
    # The wrong copy takes each delay on the opposite edge of A, so neither figure may agree
    printed = second_run("crosscheck_ls_switch_other_edge.sp", ("LSDN_X1",), STRESS)
    for name, row in (("LSDN_X1_rise_ns", "LSDN_X1_rise"), ("LSDN_X1_fall_ns", "LSDN_X1_fall")):
        bench = bench_value(values, row, STRESS)
        wrong = figure(printed, name)
        print(f"crosscheck: {row} at {STRESS}: bench {bench:.6g}, other edge {wrong:.6g}")
        assert not agree(bench, wrong, TOLERANCE), f"{row}: the other edge gave {wrong:.6g}, within tolerance"


def test_lsup_swapped_edges_are_caught(values, second_run):
    printed = second_run("crosscheck_lsup_switch.sp", ("LSUP_X1",), STRESS)
    for edge in ("rise", "fall"):
        bench = bench_value(values, f"LSUP_X1_{edge}", STRESS)
        wrong = figure(printed, f"LSUP_X1_other_{edge}_ns")
        print(f"crosscheck: LSUP_X1_{edge} at {STRESS}: bench {bench:.6g}, other edge {wrong:.6g}")
        assert not agree(bench, wrong, TOLERANCE), f"LSUP_X1_{edge}: the other edge gave {wrong:.6g}, within tolerance"


def test_lsup_opposite_state_is_caught(values, second_run):
    # Judging the final X against the other rail must fail where the bench passed
    printed = second_run("crosscheck_lsup_powerup.sp", ("LSUP_X1",), POWER_UP)
    bench = bench_value(values, "LSUP_X1_vddh_first_high_state", POWER_UP)
    wrong = figure(printed, "LSUP_X1_vddh_first_high_opposite_state")
    print(f"crosscheck: LSUP_X1_vddh_first_high_state at {POWER_UP}: bench {bench:g}, opposite level {wrong:g}")
    assert bench == 1 and wrong == 0, f"bench {bench:g}, opposite level {wrong:g}"


@pytest.mark.parametrize("name, row, where", W_POINTS, ids=[point[1] for point in W_POINTS])
def test_w_matches_second_simulation(values, second_run, name, row, where):
    bench = bench_value(values, row, where)
    second = figure(second_run("crosscheck_charge_share.sp", GATES, where), name)
    print(f"crosscheck: {row} at {where}: bench {bench:.6g} mV, second {second:.6g} mV")
    assert (bench > 0) == (second > 0), f"{row}: bench {bench:.6g} mV and second {second:.6g} mV differ in sign"
    assert agree(abs(bench), abs(second), TOLERANCE), f"{row}: bench {bench:.6g} mV, second {second:.6g} mV"


@pytest.mark.parametrize("deck, row", [("crosscheck_charge_share.sp", "charge_share"),
                                       ("crosscheck_precharge.sp", "max_load_precharge")])
def test_exchanged_rails_are_caught(values, second_run, deck, row):
    # Judging the same cases with Y and Y_N exchanged must fail where the bench passed
    printed = second_run(deck, GATES, COLD)
    for gate in GATES:
        bench = bench_value(values, f"{gate}_{row}", COLD)
        wrong = figure(printed, f"{gate}_swapped_ok")
        print(f"crosscheck: {gate}_{row} at {COLD}: bench {bench:g}, rails exchanged {wrong:g}")
        assert bench == 1 and wrong == 0, f"{gate}: bench {bench:g}, exchanged rails {wrong:g}"


def test_precharge_overload_is_caught(second_run):
    # CRSABL_AND2 with 40 fF on each output, far above its max_capacitance, must fail the second route
    overloaded = figure(second_run("crosscheck_precharge.sp", GATES, COLD), "CRSABL_AND2_at_40ff_ok")
    print(f"crosscheck: CRSABL_AND2 with 40 fF at {COLD}: {overloaded:g}")
    assert overloaded == 0, "CRSABL_AND2 passed with 40 fF on each output"
