import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1] / "model")]
import cp_pulse  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9


def pump_charge(leads, up, down, offset=0.0, drift=0.0, step=50e-12):
    """Running charge of an ideal pump: up for a lead of ref, down for a lead of fdiv, plus a per-cycle
    offset and a drift of charge per cycle that grows with the cycle count."""
    edges = cp_pulse.bases(len(leads))
    t = np.arange(0, edges[-1] + PERIOD, step)
    charge = np.zeros_like(t)
    for k, (edge, lead) in enumerate(zip(edges, leads)):
        start = edge + min(lead, 0.0)
        charge += (up if lead > 0 else -down) * np.clip(t - start, 0, abs(lead))
        charge += (offset + drift * k) * np.clip((t - edge - 10e-9) / 1e-9, 0, 1)
    return t, charge, edges


# charge per cycle

def test_each_cycle_holds_its_own_pulse():
    leads = (0.0, 2e-9, -3e-9)
    t, charge, edges = pump_charge(leads, 50e-6, 40e-6)
    charges = cp_pulse.cycle_charges(t, charge, edges, PERIOD)
    assert charges == pytest.approx([0.0, 100e-15, -120e-15], abs=1e-18)


def test_a_window_past_the_waveform_fails():
    t, charge, edges = pump_charge((0.0, 1e-9), 50e-6, 50e-6)
    with pytest.raises(MeasureError):
        cp_pulse.cycle_charges(t[t < edges[-1]], charge[t < edges[-1]], edges, PERIOD)


def test_a_garbled_charge_fails():
    t, charge, edges = pump_charge((0.0, 1e-9), 50e-6, 50e-6)
    charge[100] = np.nan
    with pytest.raises(MeasureError):
        cp_pulse.cycle_charges(t, charge, edges, PERIOD)


# gains

def test_gains_of_unequal_sides_come_out_on_their_own_side():
    t, charge, edges = pump_charge(cp_pulse.LEADS, 50e-6, 45e-6, offset=10e-15)
    charges = cp_pulse.cycle_charges(t, charge, edges, PERIOD)
    spans, up, down = cp_pulse.side_gains(cp_pulse.LEADS, charges)
    assert spans == [(0.2e-9, 1e-9), (1e-9, 5e-9)]
    assert up == pytest.approx([50e-6, 50e-6], rel=1e-4)
    assert down == pytest.approx([45e-6, 45e-6], rel=1e-4)


def test_a_drifting_offset_does_not_enter_the_gain():
    t, charge, edges = pump_charge(cp_pulse.LEADS, 50e-6, 50e-6, offset=10e-15, drift=2e-15)
    charges = cp_pulse.cycle_charges(t, charge, edges, PERIOD)
    _, up, down = cp_pulse.side_gains(cp_pulse.LEADS, charges)
    assert up == pytest.approx([50e-6, 50e-6], rel=1e-4)
    assert down == pytest.approx([50e-6, 50e-6], rel=1e-4)


def test_charge_of_the_wrong_sign_fails():
    t, charge, edges = pump_charge(cp_pulse.LEADS, 50e-6, 50e-6)
    charges = cp_pulse.cycle_charges(t, -charge, edges, PERIOD)
    with pytest.raises(MeasureError):
        cp_pulse.side_gains(cp_pulse.LEADS, charges)


def test_a_lead_without_zero_neighbours_or_its_negative_fails():
    with pytest.raises(MeasureError):
        cp_pulse.side_gains((0.0, 1e-9, -1e-9, 0.0), np.zeros(4))
    with pytest.raises(MeasureError):
        cp_pulse.side_gains((0.0, 1e-9, 0.0, 2e-9, 0.0), np.zeros(5))
    with pytest.raises(MeasureError):
        cp_pulse.side_gains((0.0, 1e-9, 0.0), np.zeros(2))


def test_mismatch_is_the_worst_span_in_either_order():
    assert cp_pulse.gain_mismatch([50.0, 50.0], [50.0, 45.0]) == pytest.approx(10.526, abs=1e-3)
    assert cp_pulse.gain_mismatch([50.0, 45.0], [50.0, 50.0]) == pytest.approx(10.526, abs=1e-3)
    assert cp_pulse.gain_mismatch([45.0, 50.0], [50.0, 50.0]) == pytest.approx(10.526, abs=1e-3)
    with pytest.raises(MeasureError):
        cp_pulse.gain_mismatch([], [])


# recovery after the setting change

def alternating(count, size=100e-15, offset=5e-15):
    return np.array([(size if k % 2 == 0 else -size) + offset for k in range(count)])


def test_recovery_counts_the_cycles_up_to_the_last_one_outside():
    charges = alternating(14)
    charges[6:9] *= 0.95
    assert cp_pulse.recovery_cycles(charges, 6, 0.01) == 3


def test_recovery_sees_a_miss_on_either_side():
    up_miss, down_miss = alternating(14), alternating(14)
    up_miss[8] *= 1.02
    down_miss[9] *= 1.02
    assert cp_pulse.recovery_cycles(up_miss, 6, 0.01) == 3
    assert cp_pulse.recovery_cycles(down_miss, 6, 0.01) == 4


def test_a_clean_change_takes_no_cycles():
    assert cp_pulse.recovery_cycles(alternating(14), 6, 0.01) == 0


def test_recovery_fails_when_it_ends_outside_or_runs_short():
    charges = alternating(14)
    charges[-1] *= 1.05
    with pytest.raises(MeasureError):
        cp_pulse.recovery_cycles(charges, 6, 0.01)
    with pytest.raises(MeasureError):
        cp_pulse.recovery_cycles(alternating(8), 6, 0.01)


# static currents from the dc deck's log

def test_static_currents_need_every_entry():
    lines = [f"static {name} {level} {side} 5.0" for name in cp_pulse.SETTINGS for level in cp_pulse.LEVELS
             for side in ("up", "dn")]
    found = cp_pulse.static_currents("\n".join(lines))
    assert found[("narrow", 0.3, "dn")] == 5.0
    with pytest.raises(MeasureError):
        cp_pulse.static_currents("\n".join(lines[:-1]))
    with pytest.raises(ValueError):
        cp_pulse.static_currents("\n".join(lines[:-1] + ["static wide 0.7 dn garbled"]))


# the deck

def test_the_deck_writes_time_finely_enough_for_femtosecond_steps():
    text = cp_pulse.deck(Path("header.spice"), Path("cells.spice"), cp_pulse.LEADS, 0.5, 0.0, "run.data", 1.2)
    control = text[text.index(".control"):]
    assert control.index("set numdgt=12") < control.index("\nwrdata ")



def test_the_dc_deck_turns_on_one_side_at_a_time():
    text = cp_pulse.dc_deck(Path("header.spice"), Path("cells.spice"))
    assert f".include {cp_pulse.ROOT}/benches/pump_drive.inc" in text
    selected, states = {}, []
    for line in text[text.index(".control"):].splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            selected[words[1]] = float(words[-1])
        elif words[:1] == ["echo"]:
            states.append((words[2], float(words[3]), words[4],
                           selected["vselnar"], selected["vselup"], selected["vout"]))
    assert len(states) == 2 * len(cp_pulse.SETTINGS) * len(cp_pulse.LEVELS)
    for name, level, side, narrow, up, out in states:
        assert (narrow, up, out) == (cp_pulse.SETTINGS[name], 1.0 if side == "up" else 0.0, level)
