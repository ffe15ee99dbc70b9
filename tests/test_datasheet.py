import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model")]
import datasheet  # noqa: E402


def run_folder(tmp_path, case, name="curlo.sim.case"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / case, folder / "spec" / "values.csv")
    return folder


def lines_by_parameter(tmp_path):
    corners, lines = datasheet.characteristics([run_folder(tmp_path, "datasheet_values.csv")])
    assert corners == ["typ", "slow", "slow_cold", "fast"]
    return {(parameter, condition): rest for parameter, condition, *rest in lines}


def test_known_table(tmp_path):
    table = lines_by_parameter(tmp_path)
    unit, values, limit, source = table[("Up/down current mismatch", "both settings, output 0.3 to 0.7 V")]
    assert (unit, values, limit, source) == ("%", {"typ": "2", "slow": "3"}, "at most 4 %", "extracted")
    unit, values, limit, source = table[("Regulator loop phase margin with the VCO as its load",
                                         "every band, the loop broken at the error amplifier's feedback input "
                                         "with the Miller capacitance in place")]
    assert (values, limit, source) == ({"typ": "50"}, "at least 45 deg", "schematic")
    _, values, _, source = table[("VCO frequency pushing by the supply through the regulator", "DC to 2 MHz")]
    assert (values, source) == ({"slow": "10.2"}, "schematic")
    _, values, _, source = table[("Lock", "every corner: wide setting, ratio 40.3, control from 0.5 V; "
                                  "mean VCO frequency over 32 reference cycles from 4 us on, error to 403 MHz")]
    assert values == {"typ": "0.0042"}
    assert source == "extracted cp, cp_bias, lpf, pfd; schematic div23, lvlup, reg, vco"
    _, values, _, source = table[("Loop phase margin", "both settings, with the reference sampling delay")]
    assert (values, source) == ({"typ": "55"}, "model")


def test_samples_are_named_in_the_condition(tmp_path):
    table = lines_by_parameter(tmp_path)
    found = [key for key in table if "30 fixed-seed mismatch samples" in key[0]]
    assert len(found) == 1
    assert table[found[0]][1] == {"typ": "1.9"}
    assert not any("worst of" in key[1] for key in table)


def test_a_band_takes_the_value_nearer_either_limit():
    spec = {"name": "cp_ratio", "min": 0.09, "max": 0.11}
    assert datasheet.worst([0.095, 0.108], spec) == 0.108
    assert datasheet.worst([0.108, 0.095], spec) == 0.108
    assert datasheet.worst([0.1081, 0.0905], spec) == 0.0905
    assert datasheet.worst([0.0905, 0.1081], spec) == 0.0905
    assert datasheet.worst([0.5, 2.0], {"name": "a", "max": 4}) == 2.0
    assert datasheet.worst([60.0, 50.0], {"name": "b", "min": 45}) == 50.0
    assert datasheet.worst([5.0, 3.0], {"name": "c", "max": 4}) == 5.0


def test_limits_read_as_written():
    assert datasheet.limit_text({"max": 4}, "%") == "at most 4 %"
    assert datasheet.limit_text({"min": 45}, "deg") == "at least 45 deg"
    assert datasheet.limit_text({"min": 0.09, "max": 0.11}, "") == "0.09 to 0.11"
    assert datasheet.limit_text({"max": -45, "stretch": True}, "dBc") == "at most -45 dBc, stretch"


def test_rendered_table_and_markers(tmp_path):
    corners, lines = datasheet.characteristics([run_folder(tmp_path, "datasheet_values.csv")])
    table = datasheet.render(corners, lines, "a signoff sim of cp_dc at typ")
    assert table.splitlines()[0] == "| Parameter | Condition | Unit | typ | slow | slow_cold | fast | Limit | Source |"
    assert table.splitlines()[-1] == "Figures from a signoff sim of cp_dc at typ."
    doc = f"head\n{datasheet.BEGIN}\nstale table\n{datasheet.END}\ntail\n"
    written = datasheet.replace_between(doc, table)
    assert written.startswith(f"head\n{datasheet.BEGIN}\n| Parameter")
    assert written.endswith(f"{datasheet.END}\ntail\n")
    assert "stale table" not in written


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics([run_folder(tmp_path, "datasheet_values_garbled.csv")])


def test_missing_values_fail(tmp_path):
    folder = tmp_path / "curlo"
    folder.mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics([folder])


def test_empty_values_and_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit\ncp_ratio,typ,0.1,\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_unknown_row_corner_or_netlist_fails(tmp_path):
    for number, text in enumerate(("cp_ratio,nominal,0.1,,configured", "no_such_row,typ,0.1,,configured",
                                   "cp_ratio,typ,0.1,,nokit")):
        folder = tmp_path / f"curlo.sim.{number}"
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{text}\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.characteristics([folder])


def test_unnamed_run_and_missing_markers_fail(tmp_path):
    corners, lines = datasheet.characteristics([run_folder(tmp_path, "datasheet_values.csv")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(corners, lines, " ")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between(f"head\n{datasheet.BEGIN}\nno end\n", "table")


def test_an_analog_run_reads_as_extracted(tmp_path):
    folder = tmp_path / "cp_bias"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ncp_amp_stability,fast,93.4,deg,layout\ncp_amp_stability,fast,66.7,deg,layout\n")
    _, lines = datasheet.characteristics([folder])
    assert [(line[3], line[5]) for line in lines] == [({"fast": "66.7"}, "extracted (`cp_bias.toml`)")]
