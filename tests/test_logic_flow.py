import pytest

from benches.logic_flow import (
    check_against_metrics,
    levelup_header,
    parse_corner_slack,
    parse_levelup_log,
    parse_route_violations,
    worst_slack,
)


def read(cases, name):
    return (cases / name).read_text()


# CORNER SLACK
def test_slack_known(cases):
    slack = parse_corner_slack(read(cases, "logic_slack_slow_setup.rpt"))
    assert slack == {
        ("slow", "setup"): 1.2345,
        ("slow", "hold"): 0.31,
        ("fast", "setup"): 3.5,
        ("fast", "hold"): 0.12,
    }


@pytest.mark.parametrize(
    "name, setup, hold",
    [
        ("logic_slack_slow_setup.rpt", 1.2345, 0.12),
        ("logic_slack_fast_setup.rpt", 2.25, 0.05),
        ("logic_slack_negative.rpt", -0.25, -0.04),
    ],
)
def test_slack_worst_of_corners(cases, name, setup, hold):
    slack = parse_corner_slack(read(cases, name))
    assert worst_slack(slack, "setup") == setup
    assert worst_slack(slack, "hold") == hold


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_slack_missing.rpt", "no hold at fast"),
        ("logic_slack_garbled.rpt", ":4: cannot read"),
        ("logic_slack_unconstrained.rpt", "setup at fast has no constrained path"),
        ("logic_slack_twice.rpt", "setup at slow is given twice"),
        ("logic_slack_unknown_corner.rpt", ":3: unknown corner"),
        ("logic_route_clean_drc.rpt", "no setup at slow"),
    ],
)
def test_slack_bad_report(cases, name, message):
    with pytest.raises(ValueError, match=message):
        parse_corner_slack(read(cases, name))


def test_metrics_agree(cases):
    slack = parse_corner_slack(read(cases, "logic_slack_fast_setup.rpt"))
    check_against_metrics(slack, {"finish__timing__setup__ws": 2.2502, "finish__timing__hold__ws": 0.0500004})


@pytest.mark.parametrize(
    "metrics, message",
    [
        ({"finish__timing__setup__ws": 4.0, "finish__timing__hold__ws": 0.05}, "setup slack 2.25 ns"),
        ({"finish__timing__setup__ws": 2.25, "finish__timing__hold__ws": -0.05}, "hold slack 0.05 ns"),
        ({"finish__timing__setup__ws": 2.25}, "no finish__timing__hold__ws"),
        ({"finish__timing__setup__ws": "2.25", "finish__timing__hold__ws": 0.05}, "not a number"),
    ],
)
def test_metrics_disagree(cases, metrics, message):
    slack = parse_corner_slack(read(cases, "logic_slack_fast_setup.rpt"))
    with pytest.raises(ValueError, match=message):
        check_against_metrics(slack, metrics)


# ROUTE VIOLATIONS
def test_route_clean(cases):
    assert parse_route_violations(read(cases, "logic_route_clean.txt"), read(cases, "logic_route_clean_drc.rpt")) == 0


def test_route_last_count(cases):
    # The log counts 17 after the first pass and 2 at the end.
    assert parse_route_violations(read(cases, "logic_route_two.txt"), read(cases, "logic_route_two_drc.rpt")) == 2


@pytest.mark.parametrize(
    "log, report, message",
    [
        ("logic_route_two.txt", "logic_route_one_drc.rpt", "counts 2 violations, the DRC report lists 1"),
        ("logic_route_clean.txt", "logic_route_two_drc.rpt", "counts 0 violations, the DRC report lists 2"),
        ("logic_route_unfinished.txt", "logic_route_two_drc.rpt", "did not complete"),
        ("logic_route_uncounted.txt", "logic_route_two_drc.rpt", "no violation count"),
    ],
)
def test_route_bad_report(cases, log, report, message):
    with pytest.raises(ValueError, match=message):
        parse_route_violations(read(cases, log), read(cases, report))


# LEVEL SHIFTER LOAD
@pytest.mark.parametrize(
    "name, expected",
    [("logic_levelup.txt", 7.97135), ("logic_levelup_low_larger.txt", 9.25)],
)
def test_levelup_larger_level(cases, name, expected):
    assert parse_levelup_log(read(cases, name)) == expected


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_levelup_negative.txt", "cin_high_ff = -7.97135 is not a positive capacitance"),
        ("logic_levelup_missing.txt", "cin_high_ff is printed 0 times"),
        ("logic_levelup_garbled.txt", "cin_high_ff is not a number"),
        ("logic_levelup_error.txt", "ngspice failed: Error"),
    ],
)
def test_levelup_bad_log(cases, name, message):
    with pytest.raises(ValueError, match=message):
        parse_levelup_log(read(cases, name))


def test_levelup_header_temperature():
    header = "* ss_hot\n.temp 125\n.param vdd=3.0\n"
    assert levelup_header(header).splitlines() == ["* ss_hot", ".temp 27", ".param vdd=3.0"]
    with pytest.raises(ValueError, match="no .temp"):
        levelup_header("* tt\n.param vdd=3.3\n")
