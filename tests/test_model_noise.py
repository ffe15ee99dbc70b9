import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import linear_loop  # noqa: E402
import measure  # noqa: E402
import model_noise  # noqa: E402


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    return path


def test_a_noise_file_reads_as_frequency_and_density(tmp_path):
    f = np.geomspace(1e3, 1e8, 101)
    path = write(tmp_path / "noise.data", zip(f, 1e-12 * np.sqrt(1e6 / f)))
    found, density = model_noise.read_spectrum(path)
    assert found == pytest.approx(f)
    assert density[50] == pytest.approx(1e-12 * np.sqrt(1e6 / f[50]))


def test_a_missing_noise_file_fails(tmp_path):
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.read_spectrum(tmp_path / "none.data")


def test_a_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.data"
    path.write_text("1e3 2e-12\nerror: no such vector\n")
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.read_spectrum(path)
    f = np.geomspace(1e3, 1e8, 20)
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.read_spectrum(write(tmp_path / "one.data", zip(f)))
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.read_spectrum(write(tmp_path / "negative.data", zip(f, -np.ones_like(f))))
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.read_spectrum(write(tmp_path / "falling.data", zip(f[::-1], np.ones_like(f))))


def test_a_density_is_interpolated_in_log_log():
    f = np.array([1e3, 1e5])
    density = np.array([1e-9, 1e-11])
    assert model_noise.on_grid(f, density, [1e4]) == pytest.approx([1e-10])
    with pytest.raises(model_noise.NoiseFileError):
        model_noise.on_grid(f, density, [1e4, 1e6])


def test_filter_fit_recovers_its_parts():
    f = np.geomspace(1e3, 1e8, 101)
    z = linear_loop.Loop(1, 43.2e3, 130e-12, 8.1e-12, 1, 1, 1).impedance(f)
    r, c1, c2, miss = model_noise.fit_filter(f, z)
    assert r == pytest.approx(43.2e3, rel=2e-3)
    assert c1 == pytest.approx(130e-12, rel=2e-3)
    assert c2 == pytest.approx(8.1e-12, rel=2e-3)
    assert miss < 0.01


def test_lock_vctrl_meets_the_target_between_points():
    slope = 170e6
    points = [(v, model_noise.TARGET + slope * (v - 0.52) + 50e6 * (v - 0.52) ** 2) for v in (0.55, 0.45, 0.5)]
    assert model_noise.lock_vctrl(points) == pytest.approx(0.52, abs=1e-6)


def test_lock_vctrl_outside_the_window_fails():
    points = [(v, model_noise.TARGET + 170e6 * (v - 0.9)) for v in (0.45, 0.5, 0.55)]
    with pytest.raises(measure.MeasureError):
        model_noise.lock_vctrl(points)



def test_the_pump_deck_reads_each_side_then_the_noise_of_both_on_and_both_off():
    text = model_noise.pump_deck("* header", "* cells", 0.55, 1.2, "on.data", "off.data")
    assert "vout out 0 dc 0.55000 ac 1" in text
    assert "xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd 0 cp" in text
    pins, steps = {}, []
    for line in text[text.index(".control"):].splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            pins[words[1]] = float(words[-1])
        elif words[:1] in (["op"], ["noise"]):
            steps.append((words[0], pins["vnar"], pins["vup"], pins["vupb"], pins["vdn"], pins["vdnb"]))
    assert steps == [("op", 0, 1.2, 0, 0, 1.2), ("op", 0, 0, 1.2, 1.2, 0), ("op", 1.2, 1.2, 0, 0, 1.2),
                     ("op", 1.2, 0, 1.2, 1.2, 0), ("noise", 1.2, 1.2, 0, 1.2, 0), ("noise", 1.2, 0, 1.2, 0, 1.2)]
    assert text.index("wrdata on.data") < text.index("wrdata off.data")
