import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "benches")]
import mash_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_negative_setup_slack_is_read_with_its_sign():
    slacks = mash_flow.corner_slacks(case("flow_corners_setup_miss.rpt"))
    assert slacks["slow", "max"] == pytest.approx(-1.3712)
    assert mash_flow.worst(slacks, "max") == pytest.approx(-1.3712)
    assert mash_flow.worst(slacks, "min") == pytest.approx(0.1111)


def test_the_worst_corner_is_found_in_either_order():
    first = mash_flow.corner_slacks("slow max 3.0\nslow min 0.25\nfast max 5.0\nfast min 0.125\n")
    second = mash_flow.corner_slacks("slow max 5.0\nslow min 0.125\nfast max 3.0\nfast min 0.25\n")
    for slacks in (first, second):
        assert mash_flow.worst(slacks, "max") == pytest.approx(3.0)
        assert mash_flow.worst(slacks, "min") == pytest.approx(0.125)


def test_setup_and_hold_are_not_swapped():
    slacks = mash_flow.corner_slacks("fast min 0.5\nfast max 7.0\nslow min 0.25\nslow max 6.0\n")
    assert mash_flow.worst(slacks, "max") == pytest.approx(6.0)
    assert mash_flow.worst(slacks, "min") == pytest.approx(0.25)


def test_a_garbled_corners_report_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.corner_slacks(case("flow_corners_garbled.rpt"))


def test_a_missing_corner_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.corner_slacks("slow max 3.0\nslow min 0.25\nfast max 5.0\n")


def test_a_corner_given_twice_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.corner_slacks("slow max 3.0\nslow min 0.25\nfast max 5.0\nfast min 0.1\nslow max 9.0\n")


def test_final_report_slack_and_counts():
    setup, counts = mash_flow.finish_counts(case("flow_finish_setup_miss.rpt"))
    assert setup == pytest.approx(-1.37)
    assert counts == {"slew": 0, "fanout": 2, "cap": 1}


def test_final_report_must_agree_with_the_corners():
    slacks = mash_flow.corner_slacks(case("flow_corners_setup_miss.rpt"))
    mash_flow.check_setup(slacks, -1.37)
    with pytest.raises(mash_flow.ReportError):
        mash_flow.check_setup(slacks, 1.37)


def test_a_garbled_final_report_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.finish_counts(case("flow_finish_garbled.rpt"))


def test_route_counts_take_the_last_iteration():
    violations, antenna = mash_flow.route_counts(case("flow_route.log"), case("flow_route_drc.rpt"))
    assert violations == 3
    assert antenna == 3


def test_a_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.route_counts(case("flow_route.log"), "")


def test_a_route_log_without_counts_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.route_counts("[INFO DRT-0198] Complete detail routing.\n", "")


def test_design_area():
    assert mash_flow.design_area("Design area 13200 um^2 49% utilization.\n") == pytest.approx(13200)
    with pytest.raises(mash_flow.ReportError):
        mash_flow.design_area("Design area um^2\n")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(mash_flow.ReportError):
        mash_flow.read(tmp_path / "6_corners.rpt")


def test_klayout_rules_of_shape_apart_from_density():
    assert mash_flow.klayout_counts(case("flow_drc.lyrdb"), "3\n") == (1, 2)


def test_a_klayout_count_that_disagrees_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.klayout_counts(case("flow_drc.lyrdb"), "2\n")
    with pytest.raises(mash_flow.ReportError):
        mash_flow.klayout_counts(case("flow_drc.lyrdb"), "\n")


def test_a_garbled_klayout_report_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.klayout_counts(case("flow_drc_garbled.lyrdb"), "3\n")


def test_a_violation_of_an_unknown_rule_fails():
    text = case("flow_drc.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>")
    with pytest.raises(mash_flow.ReportError):
        mash_flow.klayout_counts(text, "3\n")


def test_a_corner_without_a_constrained_path_fails():
    text = "slow max 3.0\nslow min 0.25\nfast max 1000000000000000019884624838656.0000\nfast min 0.1\n"
    with pytest.raises(mash_flow.ReportError):
        mash_flow.corner_slacks(text)


def test_density_violations_are_route_violations():
    shape, density = mash_flow.klayout_counts(case("flow_drc_density.lyrdb"), "3\n")
    assert (shape, density) == (0, 3)
    clean = {"slew": 0, "fanout": 0, "cap": 0}
    assert mash_flow.route_violations(0, 0, shape, density, clean) == 3
    assert mash_flow.route_violations(0, 0, density, shape, clean) == 3


def test_every_count_adds_to_route_violations():
    electrical = {"slew": 16, "fanout": 32, "cap": 64}
    assert mash_flow.route_violations(1, 2, 4, 8, electrical) == 127
    assert mash_flow.route_violations(0, 0, 0, 0, {"slew": 0, "fanout": 0, "cap": 0}) == 0


def test_a_density_item_without_its_rule_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.klayout_counts(case("flow_drc_density_garbled.lyrdb"), "3\n")


def test_an_unread_count_fails():
    with pytest.raises(mash_flow.ReportError):
        mash_flow.route_violations(0, 0, 0, None, {"slew": 0, "fanout": 0, "cap": 0})
    with pytest.raises(mash_flow.ReportError):
        mash_flow.route_violations(0, -1, 0, 0, {"slew": 0, "fanout": 0, "cap": 0})
