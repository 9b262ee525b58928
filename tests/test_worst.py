import math

import pytest

from conftest import parse_figures
from meas.ngspice import read_figures
from meas.worst import worst


# PICKING
@pytest.mark.parametrize(
    "values",
    [{"pm_n1": 58.1, "pm_n2": 48.7}, {"pm_n2": 48.7, "pm_n1": 58.1}],
)
def test_both_orders(values):
    assert worst(values, "min") == ("pm_n2", 48.7)
    assert worst(values, "max") == ("pm_n1", 58.1)


@pytest.mark.parametrize("values", [{"a": -3.0, "b": 1.0}, {"b": 1.0, "a": -3.0}])
def test_sign_counts(values):
    assert worst(values, "min") == ("a", -3.0)
    assert worst(values, "max") == ("b", 1.0)


def test_single_value():
    assert worst({"only": 7}, "max") == ("only", 7.0)


# BAD INPUT
@pytest.mark.parametrize(
    "values, sense, message",
    [
        ({}, "min", "no values"),
        ({"a": 1.0, "b": math.nan}, "min", "NaN"),
        ({"a": math.nan, "b": 1.0}, "max", "NaN"),
        ({"a": 1.0}, "low", "sense"),
        ({"a": None}, "min", "not a number"),
    ],
)
def test_bad_input(values, sense, message):
    with pytest.raises(ValueError, match=message):
        worst(values, sense)


# COMMAND LINE
def test_cli_phase_margins(cases, run_module):
    result = run_module("meas.worst", cases / "cmfb_pm.txt", "--sense", "min", "--name", "pm_deg", "--match", "pm_")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"pm_deg": 48.7, "pm_deg_at": 1}


def test_cli_reversed_file(cases, tmp_path, run_module):
    path = tmp_path / "reversed.txt"
    path.write_text("\n".join(reversed((cases / "cmfb_pm.txt").read_text().splitlines())) + "\n")
    result = run_module("meas.worst", path, "--sense", "min", "--name", "pm_deg", "--match", "pm_")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"pm_deg": 48.7, "pm_deg_at": 3}


def test_cli_max_ignores_unmatched(cases, run_module):
    # The unity-gain frequencies are far larger, so a missed filter would pick one.
    result = run_module("meas.worst", cases / "cmfb_pm.txt", "--sense", "max", "--name", "pm_best", "--match", "pm_")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"pm_best": 63.05, "pm_best_at": 2}


def test_cli_repeated_name(cases, run_module):
    result = run_module("meas.worst", cases / "figures_loop.txt", "--sense", "min", "--name", "pm_deg", "--match", "pm_deg")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"pm_deg": 52.31, "pm_deg_at": 0}


def test_cli_output_reads_as_figures(cases, tmp_path, run_module):
    result = run_module("meas.worst", cases / "figures_loop.txt", "--sense", "max", "--name", "pm_deg", "--match", "pm_")
    path = tmp_path / "out.txt"
    path.write_text(result.stdout)
    assert read_figures(path) == [("pm_deg", 59.64), ("pm_deg_at", 3.0)]


@pytest.mark.parametrize(
    "name, match, message",
    [
        ("cmfb_pm.txt", "gm_", "no figure starts with 'gm_'"),
        ("figures_garbled.txt", "pm_", "'pm_n2' has no number"),
        ("missing.txt", "pm_", "no such file"),
    ],
)
def test_cli_failures(cases, run_module, name, match, message):
    result = run_module("meas.worst", cases / name, "--sense", "min", "--name", "pm_deg", "--match", match)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
