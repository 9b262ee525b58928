import math

import numpy as np
import pytest

from conftest import parse_figures
from meas.spectrum import thd_db

F0 = 200e3


def uneven_time(periods, points_per_period=2000, seed=1):
    # Steps vary by a factor of 3, as a transient with breakpoints does.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(periods * points_per_period))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods / F0) / time[-1]


def tone(time, harmonics_dbc, amplitude=0.15, offset=0.9):
    value = offset + amplitude * np.sin(2 * math.pi * F0 * time + 0.3)
    for order, level_dbc in harmonics_dbc.items():
        phase = 0.7 * order
        value += amplitude * 10 ** (level_dbc / 20) * np.sin(2 * math.pi * order * F0 * time + phase)
    return value


def write_wrdata(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


# KNOWN HARMONICS
@pytest.mark.parametrize(
    "harmonics_dbc, expected",
    [
        ({3: -40, 2: -50}, 10 * math.log10(1e-4 + 1e-5)),
        ({3: -40}, -40.0),
        ({2: -50}, -50.0),
        ({9: -45}, -45.0),
        ({3: -40, 10: -20}, -40.0),
    ],
)
def test_known_harmonics(harmonics_dbc, expected):
    time = uneven_time(4)
    assert thd_db(time, tone(time, harmonics_dbc), F0, 4) == pytest.approx(expected, abs=0.1)


def test_clean_tone_is_low():
    time = uneven_time(4)
    assert thd_db(time, tone(time, {}), F0, 4) < -90


def test_takes_last_whole_periods():
    # The record starts off-period and its first part is clipped hard, so any
    # window other than the last four periods reads far above -40 dBc.
    time = uneven_time(6.37) + 0.21 / F0
    value = tone(time, {3: -40, 2: -50})
    early = time < time[-1] - 4.05 / F0
    value[early] = np.clip(value[early], 0.85, 0.95)
    assert thd_db(time, value, F0, 4) == pytest.approx(10 * math.log10(1.1e-4), abs=0.1)


def test_record_of_exact_length():
    time = uneven_time(4)
    assert thd_db(time, tone(time, {3: -40}), F0, 4) == pytest.approx(-40.0, abs=0.1)


# BAD RECORDS
def test_record_too_short():
    time = uneven_time(3.5)
    with pytest.raises(ValueError, match="shorter than 4 periods"):
        thd_db(time, tone(time, {3: -40}), F0, 4)


def test_time_not_increasing():
    time = uneven_time(4)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="not strictly increasing"):
        thd_db(time, tone(time, {}), F0, 4)


def test_repeated_time_point():
    time = uneven_time(4)
    time[100] = time[99]
    with pytest.raises(ValueError, match="not strictly increasing"):
        thd_db(time, tone(time, {}), F0, 4)


@pytest.mark.parametrize("value", [np.zeros(8001), np.full(8001, 1.2)])
def test_zero_fundamental(value):
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(uneven_time(4), value, F0, 4)


def test_fundamental_absent_harmonics_present():
    time = uneven_time(4)
    value = 0.01 * np.sin(2 * math.pi * 3 * F0 * time)
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(time, value, F0, 4)


def test_nan_in_record():
    time = uneven_time(4)
    value = tone(time, {})
    value[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        thd_db(time, value, F0, 4)


@pytest.mark.parametrize("f0, periods", [(0.0, 4), (-F0, 4), (F0, 0), (F0, 2.5)])
def test_bad_arguments(f0, periods):
    time = uneven_time(4)
    with pytest.raises(ValueError):
        thd_db(time, tone(time, {}), f0, periods)


# COMMAND LINE
def test_cli_single_column(tmp_path, run_module):
    time = uneven_time(5)
    path = tmp_path / "tran.txt"
    write_wrdata(path, time, tone(time, {3: -40, 2: -50}))
    result = run_module("meas.spectrum", path, "--f0", "200e3", "--periods", "4")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["thd_db"] == pytest.approx(10 * math.log10(1.1e-4), abs=0.1)


def test_cli_difference(tmp_path, run_module):
    # The common mode carries a large second harmonic, which only vp - vn removes.
    time = uneven_time(5)
    differential = tone(time, {3: -40}, offset=0.0)
    common = 1.65 + 0.05 * np.sin(2 * math.pi * 2 * F0 * time)
    path = tmp_path / "tran.txt"
    write_wrdata(path, time, common + differential / 2, time, common - differential / 2)
    result = run_module("meas.spectrum", path, "--f0", "200e3", "--periods", "4", "--diff", "--name", "thd_out_db")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"thd_out_db": pytest.approx(-40.0, abs=0.1)}


def test_cli_mismatched_time_columns(tmp_path, run_module):
    time = uneven_time(5)
    value = tone(time, {})
    path = tmp_path / "tran.txt"
    write_wrdata(path, time, value, time * 1.001, value)
    result = run_module("meas.spectrum", path, "--f0", "200e3", "--periods", "4", "--diff")
    assert result.returncode != 0
    assert "time columns differ" in result.stderr


def test_cli_missing_file(tmp_path, run_module):
    result = run_module("meas.spectrum", tmp_path / "missing.txt", "--f0", "200e3", "--periods", "4")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_record_too_short(tmp_path, run_module):
    time = uneven_time(5)
    path = tmp_path / "tran.txt"
    write_wrdata(path, time, tone(time, {}))
    result = run_module("meas.spectrum", path, "--f0", "200e3", "--periods", "40")
    assert result.returncode != 0
    assert "shorter" in result.stderr
    assert result.stdout == ""
