import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow_figures import FigureError, corner_slacks, main, route_violations, worst_slacks

CASES = os.path.join(ROOT, "tests", "cases")
SUMMARY_ELEVEN = "check_drc markers 11\n"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def reports(slow, fast):
    return {"slow": with_slacks(case("flow_timing_slow.rpt"), *slow),
            "fast": with_slacks(case("flow_timing_fast.rpt"), *fast)}


# timing

def test_routed_reports():
    assert corner_slacks(case("flow_timing_slow.rpt"), "slow") == (14.753, 0.7515)
    assert corner_slacks(case("flow_timing_fast.rpt"), "fast") == (15.3898, 0.2567)


def test_setup_worse_at_slow_hold_worse_at_fast():
    assert worst_slacks(reports((2.5, 0.9), (5.0, 0.3))) == (2.5, 0.3)


def test_setup_worse_at_fast_hold_worse_at_slow():
    assert worst_slacks(reports((5.0, 0.3), (2.5, 0.9))) == (2.5, 0.3)


def test_negative_slack_is_worse():
    assert worst_slacks(reports((-0.2, -0.05), (0.1, 0.02))) == (-0.2, -0.05)


def test_missing_corner():
    with pytest.raises(FigureError):
        worst_slacks({"slow": case("flow_timing_slow.rpt")})


def test_corner_swapped():
    with pytest.raises(FigureError):
        worst_slacks({"slow": case("flow_timing_fast.rpt"), "fast": case("flow_timing_slow.rpt")})


@pytest.mark.parametrize("line", ["worst slack max", "worst slack max 1.2.3", "worst slack max INF",
                                  "worst slack max 1e30", "worst slack max nan"])
def test_garbled_slack(line):
    text = case("flow_timing_slow.rpt").replace("worst slack max 14.7530", line)
    with pytest.raises(FigureError):
        corner_slacks(text, "slow")


def test_missing_hold_line():
    text = case("flow_timing_slow.rpt").replace("worst slack min 0.7515\n", "")
    with pytest.raises(FigureError):
        corner_slacks(text, "slow")


# route

def test_eleven_violations():
    assert route_violations(SUMMARY_ELEVEN, case("route_drc_eleven.rpt")) == 11


def test_clean_route():
    assert route_violations("check_drc markers 0\n", "") == 0


def test_marker_count_disagrees():
    with pytest.raises(FigureError):
        route_violations("check_drc markers 0\n", case("route_drc_eleven.rpt"))


def test_missing_summary():
    with pytest.raises(FigureError):
        route_violations("", "")


def test_garbled_drc_line():
    text = case("route_drc_eleven.rpt").replace("violation type: Short", "violation Short", 1)
    with pytest.raises(FigureError):
        route_violations(SUMMARY_ELEVEN, text)


# command line

def test_printed_figures(tmp_path, capsys):
    paths = {}
    for name, text in [("slow", case("flow_timing_slow.rpt")), ("fast", case("flow_timing_fast.rpt")),
                       ("route", SUMMARY_ELEVEN), ("drc", case("route_drc_eleven.rpt"))]:
        paths[name] = tmp_path / f"{name}.rpt"
        paths[name].write_text(text)
    main([item for name, path in paths.items() for item in (f"--{name}", str(path))])
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 11", "setup_slack_ns = 14.7530", "hold_slack_ns = 0.2567"]


def test_missing_report(tmp_path):
    with pytest.raises(OSError):
        main(["--slow", str(tmp_path / "none.rpt"), "--fast", str(tmp_path / "none.rpt"),
              "--route", str(tmp_path / "none.rpt"), "--drc", str(tmp_path / "none.rpt")])
