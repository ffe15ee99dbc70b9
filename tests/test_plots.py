import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model")]
import plots  # noqa: E402


def test_mismatch_is_signed_and_in_per_cent_of_the_mean():
    assert plots.mismatch_pct(51e-6, 49e-6) == pytest.approx(4.0)
    assert plots.mismatch_pct(49e-6, 51e-6) == pytest.approx(-4.0)


def test_pump_currents_keep_their_columns(tmp_path):
    path = tmp_path / "cp_dc.data"
    path.write_text(" 0.3 5.0e-05 4.9e-05 5.1e-06 4.8e-06\n 0.5 5.2e-05 4.7e-05 5.3e-06 4.6e-06\n")
    voltage, settings = plots.pump_currents(path)
    assert voltage == pytest.approx([0.3, 0.5])
    assert settings["wide"][0] == pytest.approx([5.0e-05, 5.2e-05])
    assert settings["wide"][1] == pytest.approx([4.9e-05, 4.7e-05])
    assert settings["narrow"][0] == pytest.approx([5.1e-06, 5.3e-06])
    assert settings["narrow"][1] == pytest.approx([4.8e-06, 4.6e-06])


def test_pump_data_with_a_column_missing_fails(tmp_path):
    path = tmp_path / "cp_dc.data"
    path.write_text(" 0.3 5.0e-05 4.9e-05 5.1e-06\n 0.5 5.2e-05 4.7e-05 5.3e-06\n")
    with pytest.raises(plots.PlotError):
        plots.pump_currents(path)


def test_missing_files_fail(tmp_path):
    for read in (plots.pump_currents, plots.pushing, plots.loop_frequency):
        with pytest.raises(plots.PlotError):
            read(tmp_path / "absent")
    with pytest.raises(plots.PlotError):
        plots.table(tmp_path / "model_noise_spectra.csv", "offset_hz")
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path / "curlo", "cp_dc", "typ")


def test_pushing_splits_steps_from_ripple(tmp_path):
    path = tmp_path / "push.csv"
    path.write_text("step,ripple_hz,push_mhz_per_v\ndc_up,0,6.5\ndc_down,0,7.5\n"
                    "2mhz,2e+06,9.25\n0p2mhz,200000,8\n")
    steps, ripples = plots.pushing(path)
    assert steps == {"dc_up": 6.5, "dc_down": 7.5}
    assert ripples.tolist() == [[2e5, 8.0], [2e6, 9.25]]


def test_garbled_pushing_fails(tmp_path):
    path = tmp_path / "push.csv"
    path.write_text("step,ripple_hz,push_mhz_per_v\ndc_up,0,6.5\n2mhz,2e+06,nine\n")
    with pytest.raises(plots.PlotError):
        plots.pushing(path)


def test_noise_table_keeps_whatever_sources_it_has(tmp_path):
    path = tmp_path / "model_noise_spectra.csv"
    path.write_text("offset_hz,vco,mash,total\n1e4,-80,-120,-79.9\n1e6,-110,-100,-99.6\n")
    data = plots.table(path, "offset_hz")
    assert list(data) == ["offset_hz", "vco", "mash", "total"]
    assert data["mash"] == pytest.approx([-120, -100])


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "model_noise_spectra.csv"
    path.write_text("offset_hz,vco,mash\n1e4,-80\n1e6,-110,-100\n")
    with pytest.raises(plots.PlotError):
        plots.table(path, "offset_hz")
    path.write_text("offset,vco\n1e4,-80\n1e6,-110\n")
    with pytest.raises(plots.PlotError):
        plots.table(path, "offset_hz")


def test_loop_frequency_of_a_known_signal(tmp_path):
    t = np.arange(0, 3e-6, 0.1e-9)
    out = 0.6 + 0.6 * np.sin(2 * np.pi * 400e6 * t + 0.3)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * 10e6 * t)
    path = tmp_path / "loop.data"
    with open(path, "w") as stream:
        stream.write("time v(out) v(fdiv) v(ref)\n")
        np.savetxt(stream, np.column_stack([t, out, out, ref]))
    times, frequency = plots.loop_frequency(path)
    assert len(times) > 5
    assert frequency == pytest.approx(400e6, rel=1e-4)


def test_loop_data_without_its_reference_fails(tmp_path):
    path = tmp_path / "loop.data"
    path.write_text("time v(out)\n0 0\n1e-9 1.2\n")
    with pytest.raises(plots.PlotError):
        plots.loop_frequency(path)
