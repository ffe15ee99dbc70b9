import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import model_inputs  # noqa: E402
import timeloop  # noqa: E402
from measure import MeasureError  # noqa: E402

FILTER = timeloop.Filter(13.5e3, 130e-12, 8e-12)


def test_the_filter_keeps_the_charge_and_settles_with_its_time_constant():
    v2, v1 = FILTER.step(0.6, 0.5, 0.0, FILTER.tau)
    assert 8e-12 * v2 + 130e-12 * v1 == pytest.approx(8e-12 * 0.6 + 130e-12 * 0.5)
    assert v2 - v1 == pytest.approx(0.1 * np.exp(-1))


def test_a_current_charges_both_capacitors_and_drops_across_r():
    v2, v1 = FILTER.step(0.5, 0.5, 50e-6, 1e-3)
    assert (8e-12 * v2 + 130e-12 * v1) - 138e-12 * 0.5 == pytest.approx(50e-6 * 1e-3)
    assert v2 - v1 == pytest.approx(50e-6 * 13.5e3 * 130 / 138)
    # steps of any size give the same end
    a = FILTER.step(0.5, 0.5, 50e-6, 2e-9)
    b = FILTER.step(*FILTER.step(0.5, 0.5, 50e-6, 1e-9), 50e-6, 1e-9)
    assert a == pytest.approx(b, rel=1e-12)


def test_a_filter_without_capacitance_fails():
    with pytest.raises(timeloop.ModelError):
        timeloop.Filter(13.5e3, 130e-12, 0.0)


def linear_loop(start_vctrl, ratio=40, stop=8e-6, first_reference=50e-9):
    vco = timeloop.Table([0, 1], [403e6 - 0.5 * 170e6, 403e6 + 0.5 * 170e6], "vco")
    pump = timeloop.Table([0, 1], [50e-6, 50e-6], "pump")
    reference = first_reference + np.arange(100) * 100e-9
    return timeloop.run(vco, pump, pump, FILTER, [ratio] * 1000, reference, 0.0, start_vctrl, start_vctrl, 0, stop)


def test_a_linear_loop_locks_to_n_times_the_reference():
    edges, (times, vctrl, _) = linear_loop(0.45)
    late = edges[edges > 6e-6]
    assert (late.size - 1) / (late[-1] - late[0]) == pytest.approx(400e6, rel=2e-4)
    assert vctrl[-1] == pytest.approx(0.5 - 3e6 / 170e6, abs=5e-3)


def test_the_loop_pulls_the_right_way_from_either_side():
    # 400 MHz wants 0.482 V. with the reference's edge a period after the fdiv edge at 0, the ring at 0.4 V
    # is late and pumps up, at 0.6 V early and pumps down
    _, (_, low, _) = linear_loop(0.40, stop=0.3e-6, first_reference=100e-9)
    _, (_, high, _) = linear_loop(0.60, stop=0.3e-6, first_reference=100e-9)
    assert low[-1] > 0.40 and high[-1] < 0.60


def test_a_short_ratio_sequence_fails():
    vco = timeloop.Table([0, 1], [300e6, 500e6], "vco")
    pump = timeloop.Table([0, 1], [50e-6, 50e-6], "pump")
    with pytest.raises(timeloop.ModelError):
        timeloop.run(vco, pump, pump, FILTER, [40] * 3, [50e-9], 0.0, 0.5, 0.5, 0, 1e-6)


def test_a_garbled_table_fails():
    with pytest.raises(timeloop.ModelError):
        timeloop.Table([0.5, 0.4], [1, 2], "vco")
    with pytest.raises(timeloop.ModelError):
        timeloop.Table([0.4, 0.5], [1, np.nan], "vco")


def test_the_filter_fit_finds_known_values():
    frequency = np.logspace(3, 7, 81)
    y = model_inputs.admittance(frequency, 14e3, 131e-12, 7.9e-12)
    r, c1, c2 = model_inputs.fit_filter(frequency, y)
    assert r == pytest.approx(14e3, rel=1e-3)
    assert c1 == pytest.approx(131e-12, rel=1e-3)
    assert c2 == pytest.approx(7.9e-12, rel=1e-3)


def test_an_admittance_that_is_no_filter_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError):
        model_inputs.fit_filter(frequency, np.full(frequency.size, 1e-4 + 0j))
    with pytest.raises(MeasureError):
        model_inputs.fit_filter(frequency[:5], model_inputs.admittance(frequency[:5], 14e3, 131e-12, 7.9e-12))


# block runs' tables

def fake_run(table):
    def run(path):
        if table is not None:
            path.with_suffix(".data").write_text(table)
        return ""
    return run


def test_a_block_run_gives_its_table_back(tmp_path, monkeypatch):
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run(" 0.3 5e-06 4.9e-06\n 0.5 5.1e-06 4.8e-06\n"))
    data = model_inputs.table_run(tmp_path, "pump", "* deck\n.end\n", 3)
    assert (tmp_path / "pump.sp").read_text() == "* deck\n.end\n"
    assert data[:, 0] == pytest.approx([0.3, 0.5])
    assert data[:, 2] == pytest.approx([4.9e-06, 4.8e-06])


def test_a_block_run_with_a_column_missing_or_no_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run(" 0.3 5e-06\n 0.5 5.1e-06\n"))
    with pytest.raises(model_inputs.vco_harness.SimulationError):
        model_inputs.table_run(tmp_path, "pump", "* deck\n.end\n", 3)
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run(None))
    with pytest.raises(OSError):
        model_inputs.table_run(tmp_path, "filter", "* deck\n.end\n", 3)


def test_the_filter_is_measured_with_the_vcos_input_on_vctrl():
    deck = model_inputs.filter_deck("* header", "* cells", "filter.data")
    load = [line for line in deck.splitlines() if line.startswith("xcv ")]
    assert load == ["xcv vctrl 0 cap_cmim w=17.5u l=17.5u"]
    assert "xlpf vctrl narrow rst vreg vdd 0 lpf" in deck
