import math

import numpy as np
import pytest

from conftest import parse_figures
from meas.corner import corner_hz, gain_at_db

FC = 2.0e6
HALF_POWER_DB = 10 * math.log10(2)


def butterworth_db(freq, order, dc_db=0.0):
    return dc_db - 10 * np.log10(1 + (freq / FC) ** (2 * order))


def corner_of_drop(order, drop_db):
    return FC * (10 ** (drop_db / 10) - 1) ** (1 / (2 * order))


FREQ = np.geomspace(FC / 100, FC * 100, 801)


# KNOWN CORNERS
@pytest.mark.parametrize("order", [1, 5])
@pytest.mark.parametrize("dc_db", [0.0, -6.02, 12.0])
def test_butterworth_corner(order, dc_db):
    gain = butterworth_db(FREQ, order, dc_db)
    assert corner_hz(FREQ, gain) == pytest.approx(corner_of_drop(order, 3.0), rel=2e-4)


@pytest.mark.parametrize("order", [1, 5])
def test_half_power_is_fc(order):
    assert corner_hz(FREQ, butterworth_db(FREQ, order), HALF_POWER_DB) == pytest.approx(FC, rel=2e-4)


@pytest.mark.parametrize("drop_db", [1.0, 6.0, 20.0])
def test_other_drops(drop_db):
    gain = butterworth_db(FREQ, 5)
    assert corner_hz(FREQ, gain, drop_db) == pytest.approx(corner_of_drop(5, drop_db), rel=2e-4)


def test_first_crossing_wins():
    # A notch crosses at 2 to 3 Hz, the roll-off again at 5 to 6 Hz.
    freq = [1, 2, 3, 4, 5, 6]
    gain = [0, -1, -5, -1, -1, -10]
    assert corner_hz(freq, gain) == pytest.approx(2 * math.sqrt(1.5), rel=1e-12)


def test_reference_is_lowest_frequency_not_peak():
    freq = [1, 10, 100, 1000]
    gain = [0, 2, 1, -4]
    assert corner_hz(freq, gain) == pytest.approx(10**2.8, rel=1e-12)


# GAIN AT A FREQUENCY
def test_gain_interpolated_over_log_frequency():
    freq = [1, 10, 100]
    gain = [0, -10, -30]
    assert gain_at_db(freq, gain, math.sqrt(10)) == pytest.approx(-5.0, abs=1e-12)
    assert gain_at_db(freq, gain, 30) == pytest.approx(-10 - 20 * math.log10(3), abs=1e-12)
    assert gain_at_db(freq, gain, 100) == -30


@pytest.mark.parametrize("f, order", [(1e6, 5), (10e6, 5), (2e6, 1)])
def test_gain_of_butterworth(f, order):
    expected = -10 * math.log10(1 + (f / FC) ** (2 * order))
    assert gain_at_db(FREQ, butterworth_db(FREQ, order), f) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("f", [FC / 200, FC * 200, 0.0, math.nan])
def test_gain_outside_sweep(f):
    with pytest.raises(ValueError, match="outside the sweep"):
        gain_at_db(FREQ, butterworth_db(FREQ, 5), f)


# BAD RESPONSES
def test_no_crossing():
    with pytest.raises(ValueError, match="never falls"):
        corner_hz(FREQ[:300], butterworth_db(FREQ[:300], 5))


def test_frequency_not_increasing():
    freq = FREQ.copy()
    freq[10], freq[11] = freq[11], freq[10]
    with pytest.raises(ValueError, match="strictly increasing"):
        corner_hz(freq, butterworth_db(FREQ, 5))


def test_too_few_points():
    with pytest.raises(ValueError, match="at least 3"):
        corner_hz([1e6, 1e7], [0, -20])


def test_nan_in_gain():
    gain = butterworth_db(FREQ, 5)
    gain[400] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        corner_hz(FREQ, gain)
    with pytest.raises(ValueError, match="NaN"):
        gain_at_db(FREQ, gain, 1e6)


def test_nan_in_frequency():
    freq = FREQ.copy()
    freq[400] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        corner_hz(freq, butterworth_db(FREQ, 5))


# COMMAND LINE
def test_cli_ladder(cases, run_module):
    result = run_module("meas.corner", cases / "ladder_ac.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["dc_gain_db", "fc_mhz", "gain_1mhz_db", "atten_10mhz_db"]

    # The ladder is doubly terminated, so its passband sits at -6.02 dB.
    dc_db = 20 * math.log10(0.5)
    assert figures["dc_gain_db"] == pytest.approx(dc_db, abs=1e-3)
    assert figures["fc_mhz"] == pytest.approx(corner_of_drop(5, 3.0) / 1e6, rel=2e-3)
    assert figures["gain_1mhz_db"] == pytest.approx(dc_db - 10 * math.log10(1 + 0.5**10), abs=2e-3)
    assert figures["atten_10mhz_db"] == pytest.approx(10 * math.log10(1 + 5**10), abs=2e-3)


def test_cli_prefix(cases, run_module):
    result = run_module("meas.corner", cases / "ladder_ac.txt", "--prefix", "untrimmed_")
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == [
        "untrimmed_dc_gain_db",
        "untrimmed_fc_mhz",
        "untrimmed_gain_1mhz_db",
        "untrimmed_atten_10mhz_db",
    ]


def test_cli_sweep_short_of_10mhz(cases, tmp_path, run_module):
    path = tmp_path / "short.txt"
    path.write_text("".join((cases / "ladder_ac.txt").read_text().splitlines(keepends=True)[:30]))
    result = run_module("meas.corner", path)
    assert result.returncode != 0
    assert "outside the sweep" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, message", [("ladder_ac_truncated.txt", "2 columns"), ("missing.txt", "no such file")])
def test_cli_bad_file(cases, run_module, name, message):
    result = run_module("meas.corner", cases / name)
    assert result.returncode != 0
    assert message in result.stderr
