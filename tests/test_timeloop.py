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


# the pump's matching loop

def test_a_grid_is_exact_on_a_bilinear_surface_and_held_at_its_edges():
    x, y = np.array([0.0, 0.5, 1.0]), np.array([0.2, 0.6])
    grid = timeloop.Grid(x, y, 2 * x[:, None] + 3 * y[None, :] + x[:, None] * y[None, :], "z")
    assert grid(0.3, 0.45) == pytest.approx(2 * 0.3 + 3 * 0.45 + 0.3 * 0.45)
    assert grid(0.8, 0.25) == pytest.approx(2 * 0.8 + 3 * 0.25 + 0.8 * 0.25)
    assert grid(1.5, 0.6) == pytest.approx(grid(1.0, 0.6))
    assert grid(0.5, -1.0) == pytest.approx(grid(0.5, 0.2))


def test_a_garbled_grid_fails():
    x, y = np.array([0.0, 0.5, 1.0]), np.array([0.2, 0.6])
    with pytest.raises(timeloop.ModelError):
        timeloop.Grid(x, y, np.zeros((2, 3)), "z")
    with pytest.raises(timeloop.ModelError):
        timeloop.Grid(x[::-1], y, np.zeros((3, 2)), "z")
    bad = np.zeros((3, 2))
    bad[1, 1] = np.nan
    with pytest.raises(timeloop.ModelError):
        timeloop.Grid(x, y, bad, "z")


def linear_servo(rep, conductance=20e-6, capacitance=5e-12, slope=0.0):
    axis = np.array([0.0, 1.0])
    up = timeloop.Grid(axis, axis, 50e-6 * (1 + slope * (axis[None, :] - 0.5)) * np.ones((2, 1)), "up")
    replica = timeloop.Grid(axis, axis, conductance * (axis[:, None] - axis[None, :]), "replica")
    return timeloop.Servo(up, replica, capacitance, rep)


def test_the_replica_node_settles_on_vctrl_with_c_over_g():
    servo = linear_servo(0.4)
    tau = 5e-12 / 20e-6
    for _ in range(1000):
        servo.advance(0.6, tau / 1000)
    assert servo.rep == pytest.approx(0.6 - 0.2 * np.exp(-1), abs=1e-3)
    assert servo(0.6) == pytest.approx(50e-6)


def test_a_servo_without_capacitance_fails():
    with pytest.raises(timeloop.ModelError):
        linear_servo(0.5, capacitance=0.0)


def test_a_servo_that_ignores_rep_gives_the_plain_pump_and_still_moves():
    vco = timeloop.Table([0, 1], [403e6 - 0.5 * 170e6, 403e6 + 0.5 * 170e6], "vco")
    pump = timeloop.Table([0, 1], [50e-6, 50e-6], "pump")
    reference = 50e-9 + np.arange(20) * 100e-9
    plain, _ = timeloop.run(vco, pump, pump, FILTER, [40] * 100, reference, 0.0, 0.45, 0.45, 0, 1e-6)
    servo = linear_servo(0.45)
    served, (_, vctrl, _) = timeloop.run(vco, servo, pump, FILTER, [40] * 100, reference, 0.0, 0.45, 0.45, 0, 1e-6)
    assert served == pytest.approx(plain, abs=1e-15)
    assert servo.rep != 0.45
    assert abs(servo.rep - np.mean(vctrl[-100:])) < abs(0.45 - np.mean(vctrl[-100:]))


def test_more_up_current_with_rep_pulls_vctrl_higher():
    vco = timeloop.Table([0, 1], [403e6 - 0.5 * 170e6, 403e6 + 0.5 * 170e6], "vco")
    pump = timeloop.Table([0, 1], [50e-6, 50e-6], "pump")
    reference = 100e-9 + np.arange(20) * 100e-9
    ends = []
    for slope in (0.0, 2.0):
        servo = linear_servo(0.9, capacitance=1e-9, slope=slope)
        _, (_, vctrl, _) = timeloop.run(vco, servo, pump, FILTER, [40] * 100, reference, 0.0, 0.40, 0.40, 0, 0.3e-6)
        ends.append(vctrl[-1])
    assert ends[1] > ends[0]


def test_the_replica_node_is_brought_out_as_a_port():
    netlist = (".subckt cp_bias ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss\n"
               "xm1 ru vss rep vdd sg13_lv_pmos w=4u l=0.13u\n.ends cp_bias\n")
    copy = model_inputs.replica_port(netlist)
    assert ".subckt cp_bias ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss rep\n" in copy
    with pytest.raises(model_inputs.vco_harness.SimulationError):
        model_inputs.replica_port(netlist.replace(" rep ", " rx "))
    with pytest.raises(model_inputs.vco_harness.SimulationError):
        model_inputs.replica_port(netlist + netlist)


def test_the_replica_capacitance_from_its_admittance():
    frequency = np.array([1e5, 2e5, 3e5])
    y = 30e-6 + 2j * np.pi * frequency * 6.2e-12
    assert model_inputs.replica_capacitance(frequency, y) == pytest.approx(6.2e-12)
    with pytest.raises(MeasureError):
        model_inputs.replica_capacitance(frequency, np.full(3, 30e-6 + 0j))
    with pytest.raises(MeasureError):
        model_inputs.replica_capacitance(frequency, 2j * np.pi * frequency * np.array([6e-12, 6e-12, 9e-12]))
    with pytest.raises(MeasureError):
        model_inputs.replica_capacitance(frequency, y * np.array([1, np.nan, 1]))


def servo_table(falls=True):
    outputs, replicas = model_inputs.OUTPUTS, model_inputs.REPLICAS
    rows = []
    for rep in replicas:
        for out in outputs:
            replica = 20e-6 * (out - rep) if falls else 20e-6 * (rep - out)
            rows.append(f"{out} 5e-05 {replica}")
    return "\n".join(rows) + "\n"


def test_the_servo_tables_are_read_onto_their_grids(tmp_path, monkeypatch):
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run(servo_table()))
    (tmp_path / "replica_ac.data").write_text("1e5 0 3.9e-6\n2e5 0 7.8e-6\n3e5 0 11.7e-6\n")
    outputs, replicas, up, replica, capacitance = model_inputs.servo_tables("* header", CELL, tmp_path)
    assert up.shape == (outputs.size, replicas.size)
    k, j = list(outputs).index(0.6), list(replicas).index(0.3)
    assert replica[k, j] == pytest.approx(20e-6 * 0.3)
    assert capacitance == pytest.approx(6.2e-12, rel=0.01)


def test_a_replica_that_does_not_restore_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run(servo_table(falls=False)))
    (tmp_path / "replica_ac.data").write_text("1e5 0 3.9e-6\n2e5 0 7.8e-6\n3e5 0 11.7e-6\n")
    with pytest.raises(MeasureError):
        model_inputs.servo_tables("* header", CELL, tmp_path)
    monkeypatch.setattr(model_inputs.vco_harness, "run", fake_run("0.1 5e-05 1e-06\n"))
    with pytest.raises(model_inputs.vco_harness.SimulationError):
        model_inputs.servo_tables("* header", CELL, tmp_path)


CELL = (".subckt cp_bias ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss\n"
        "xm1 ru vss rep vdd sg13_lv_pmos w=4u l=0.13u\n.ends cp_bias\n")
