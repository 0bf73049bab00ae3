from pathlib import Path

import pytest

from wradcount import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def with_slacks(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        "design: 221 logic cells, die 79.72 x 79.72 um",
        f"slack_ns slow setup {slow_setup}",
        f"slack_ns slow hold {slow_hold}",
        f"slack_ns fast setup {fast_setup}",
        f"slack_ns fast hold {fast_hold}",
    ])


def test_slacks_of_the_routed_counter():
    slacks = flow.read_slacks(case("flow_timing.log"))
    assert slacks == {
        ("slow", "setup"): 3.5385, ("slow", "hold"): 0.6702,
        ("fast", "setup"): 4.4653, ("fast", "hold"): 0.2061,
    }
    assert flow.worst_slacks(slacks) == {"setup": 3.5385, "hold": 0.2061}


def test_worst_corner_in_either_order():
    slow_worse = flow.read_slacks(with_slacks(-0.125, 0.3, 2.5, 0.05))
    fast_worse = flow.read_slacks(with_slacks(2.5, 0.05, -0.125, 0.3))
    assert flow.worst_slacks(slow_worse) == {"setup": -0.125, "hold": 0.05}
    assert flow.worst_slacks(fast_worse) == {"setup": -0.125, "hold": 0.05}
    both_late = flow.read_slacks(with_slacks(-0.5, -0.02, -1.75, 0.01))
    assert flow.worst_slacks(both_late) == {"setup": -1.75, "hold": -0.02}


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="setup at fast, hold at fast"):
        flow.read_slacks(case("flow_timing_missing_corner.log"))
    with pytest.raises(ValueError, match="hold at slow"):
        flow.read_slacks("slack_ns slow setup 1.0\nslack_ns fast setup 1.0\nslack_ns fast hold 1.0\n")
    with pytest.raises(ValueError):
        flow.read_slacks("")


def test_garbled_slack_lines_fail():
    with pytest.raises(ValueError, match="line 32 is not a slack line"):
        flow.read_slacks(case("flow_timing_garbled.log"))
    with pytest.raises(ValueError, match="no number"):
        flow.read_slacks(with_slacks(1.0, 0.5, "1.0.2", 0.5))
    with pytest.raises(ValueError, match="corner 'typical'"):
        flow.read_slacks(with_slacks(1.0, 0.5, 1.0, 0.5).replace("fast hold", "typical hold"))
    with pytest.raises(ValueError, match="check 'recovery'"):
        flow.read_slacks(with_slacks(1.0, 0.5, 1.0, 0.5).replace("fast hold", "fast recovery"))
    with pytest.raises(ValueError, match="repeats"):
        flow.read_slacks(with_slacks(1.0, 0.5, 1.0, 0.5) + "\nslack_ns slow setup 0.8")


def test_untimed_corner_fails():
    # OpenSTA's worst slack with no path at all is 1e30 s
    with pytest.raises(ValueError, match="no hold path was timed at slow"):
        flow.read_slacks(with_slacks(1.0, "1e+39", 1.0, 0.5))
    with pytest.raises(ValueError, match="no setup path"):
        flow.read_slacks(with_slacks(1.0, 0.5, "nan", 0.5))


def test_unconstrained_endpoints_fail():
    flow.check_constraints(case("flow_timing.log"))
    with pytest.raises(ValueError, match="2 unconstrained endpoints"):
        flow.check_constraints(case("flow_timing_unconstrained.log"))


def test_route_violations_from_report_and_log():
    route = flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log"))
    assert route == {"drc": 3, "antenna": 1}


def test_clean_route_has_an_empty_report():
    log = case("flow_route.log").replace("= 3.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert flow.route_violations("", log) == {"drc": 0, "antenna": 0}


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError, match="0 markers but the route log counts 3"):
        flow.route_violations("", case("flow_route.log"))
    with pytest.raises(ValueError, match="no DRC count"):
        flow.route_violations(case("flow_route_drc.rpt"), "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(ValueError, match="no antenna check"):
        flow.route_violations(case("flow_route_drc.rpt"),
                              "[INFO DRT-0199]   Number of violations = 3.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="line 1 of the DRC report"):
        flow.count_drc_markers("Short on met1\n")
    no_box = case("flow_route_drc.rpt").replace("\tbbox = (50.5300", "\tat (50.5300")
    with pytest.raises(ValueError, match="marker 3 of the DRC report gives no bounding box"):
        flow.count_drc_markers(no_box)


def test_flow_report_and_agreement():
    reported = flow.flow_report_slacks(case("flow_metrics.json"))
    assert reported == {"setup": 3.53853, "hold": 0.206101}
    flow.check_agreement({"setup": 3.5385, "hold": 0.2061}, reported)
    with pytest.raises(ValueError, match="hold slack 0.2161 ns differs"):
        flow.check_agreement({"setup": 3.5385, "hold": 0.2161}, reported)
    with pytest.raises(ValueError, match="lack finish__timing__hold__ws"):
        flow.flow_report_slacks('{"finish__timing__setup__ws": 1.0}')
    with pytest.raises(ValueError, match="not JSON"):
        flow.flow_report_slacks("finish__timing__setup__ws 1.0")


def test_main_prints_the_three_figures(capsys):
    flow.main(["--timing", str(CASES / "flow_timing.log"),
               "--drc", str(CASES / "flow_route_drc.rpt"),
               "--route-log", str(CASES / "flow_route.log"),
               "--metrics", str(CASES / "flow_metrics.json")])
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 4",
        "setup_slack_ns = 3.5385",
        "hold_slack_ns = 0.2061",
    ]


def test_main_fails_without_a_report(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.main(["--timing", str(CASES / "flow_timing.log"),
                   "--drc", str(tmp_path / "5_route_drc.rpt"),
                   "--route-log", str(CASES / "flow_route.log"),
                   "--metrics", str(CASES / "flow_metrics.json")])
