import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1] / "model")]
import loop  # noqa: E402

VDD = 1.2
STEP = 25e-12


def synthetic_loop(early=410e6, switch=1e-6, wrong_period=None):
    """A loop that runs at early until switch and at 403 MHz after, dividing by 40 or 41 for 40.3 on average."""
    t = np.arange(0, loop.STOP, STEP)
    frequency = np.where(t < switch, early, 403e6)
    cycles = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)])
    out = np.where(cycles % 1 < 0.5, VDD, 0.0)

    # ratios from a first-order accumulator at 0.3, and fdiv high for one vco cycle at each reload
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    ratios, accumulator = [], 0.0
    while sum(ratios) < len(edges) - 64:
        accumulator += 0.3
        ratios.append(40 + int(accumulator >= 1))
        accumulator -= int(accumulator >= 1)
    counted = list(ratios)
    if wrong_period is not None:
        counted[wrong_period] += 1
    # the divider's first reload comes a few vco cycles after the ring starts
    starts = 5 + np.cumsum([0] + counted[:-1])
    fdiv = np.zeros_like(t)
    p = np.zeros((5, t.size))
    for k, start in enumerate(starts):
        rise, fall = edges[start], edges[start + 1]
        fdiv[(t >= rise) & (t < fall)] = VDD
        # p shows the coming period's word from the previous fall on
        word = ratios[k + 1] - 32 if k + 1 < len(ratios) else 8
        for bit in range(5):
            p[4 - bit, t >= fall] = VDD * ((word >> bit) & 1)

    reference = np.where(((t - loop.FIRST_EDGE) % 100e-9 < 50e-9) & (t >= loop.FIRST_EDGE), VDD, 0.0)
    waves = {"time": t, "v(out)": out, "v(fdiv)": fdiv, "v(ref)": reference, "i(vdd)": np.full_like(t, -1e-3)}
    for k in range(5):
        waves[f"v(p{4 - k})"] = p[k]
    return waves


def test_a_locked_loop_reads_right():
    values, wrong = loop.figures(synthetic_loop(), VDD, VDD)
    assert values["freq_error_pct"] < 0.01
    assert values["mean_freq_mhz"] == pytest.approx(403, rel=1e-4)
    assert values["analog_power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert values["divide_errors"] == 0 and len(wrong) == 0
    assert values["mean_ratio"] == pytest.approx(40.3, abs=0.05)
    # the 16-cycle mean leaves the 0.2 % band around the switch and is inside 1.6 us later
    assert 1.0 < values["lock_time_us"] < 2.7


def test_a_ring_that_starts_after_the_first_reference_edge_still_gives_a_lock_time():
    waves = synthetic_loop()
    late = waves["time"] < loop.FIRST_EDGE + 2e-9
    waves["v(out)"][late] = 0.0
    values, _ = loop.figures(waves, VDD, VDD)
    assert 1.0 < values["lock_time_us"] < 2.7


def test_a_loop_off_frequency_reads_its_error():
    waves = synthetic_loop(switch=loop.STOP)
    values, _ = loop.figures(waves, VDD, VDD)
    assert values["freq_error_pct"] == pytest.approx((410 / 403 - 1) * 100, rel=1e-3)
    assert "lock_time_us" not in values
    assert "analog_power_mw" not in values and values["unlocked_power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_a_period_that_miscounts_is_caught():
    values, wrong = loop.figures(synthetic_loop(wrong_period=20), VDD, VDD)
    # the first period after reset is left out, so period 20 is the 19th counted
    assert values["divide_errors"] == 1
    assert list(wrong) == [19]


def test_newton_iterations_are_read_from_the_log():
    log = "No. of Data Rows : 691\nTransient iterations = 12774\n\nTransient timepoints = 1009\n"
    assert loop.iterations(log) == 12774


@pytest.mark.parametrize("log", ["", "Transient iterations = \n", "Transient iterations = 5\nTransient iterations = 6\n",
                                 "Total iterations = 12774\n"])
def test_a_log_without_one_iteration_count_fails(log):
    with pytest.raises(ValueError):
        loop.iterations(log)


def test_a_failed_run_names_the_lines_of_its_log():
    log = ("Initial Transient Solution\nvdd 1.32\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.87661e-06, timestep = 3.125e-22: cause unrecorded.\n"
           "tran simulation(s) aborted\nError: incomplete or empty netlist\n")
    assert loop.problems(log) == [
        "doAnalyses: TRAN:  Timestep too small; time = 1.87661e-06, timestep = 3.125e-22: cause unrecorded.",
        "tran simulation(s) aborted", "Error: incomplete or empty netlist"]
    assert loop.problems("Transient iterations = 12774\n") == []
