import math

import numpy as np
import pytest

from conftest import parse_figures
from meas.corner import corner_hz
from meas.step_response import dc_gain_db, step_gain

FC = 2.0e6
DT = 1e-9
TIME = np.arange(-10, 30000) * DT
FREQ = np.geomspace(10e3, 20e6, 331)


def butterworth_step(time, order, fc=FC):
    """Unit step response of an all-pole Butterworth low-pass, from its poles."""
    w = 2 * np.pi * fc
    poles = w * np.exp(1j * np.pi * (2 * np.arange(1, order + 1) + order - 1) / (2 * order))
    gain = np.prod(-poles)
    response = np.ones(time.shape, dtype=complex)
    for k, pole in enumerate(poles):
        residue = gain / np.prod([pole - other for j, other in enumerate(poles) if j != k])
        response += residue / pole * np.exp(pole * np.maximum(time, 0))
    return np.where(time >= 0, response.real, 0.0)


def butterworth_db(freq, order, fc=FC):
    return -10 * np.log10(1 + (freq / fc) ** (2 * order))


# KNOWN RESPONSES
# A first-order response falls slowly enough that its alias from the 1 GHz
# sample rate reaches 0.011 dB at 20 MHz.
@pytest.mark.parametrize("order, tolerance_db", [(1, 0.015), (5, 1e-4)])
def test_butterworth_gain(order, tolerance_db):
    output = 1.4 + 2e-3 * butterworth_step(TIME, order)
    gain = step_gain(TIME, output, 0.0, 2e-3, FREQ)
    assert np.max(np.abs(gain - butterworth_db(FREQ, order))) < tolerance_db


@pytest.mark.parametrize("fc", [1.5e6, 2.0e6, 2.65e6])
def test_butterworth_corner(fc):
    output = 1e-3 * butterworth_step(TIME, 5, fc)
    corner = corner_hz(FREQ, step_gain(TIME, output, 0.0, 1e-3, FREQ))
    assert corner == pytest.approx(fc * (10 ** 0.3 - 1) ** 0.1, rel=1e-3)


def test_dc_gain_and_amplitude():
    output = 0.5e-3 * butterworth_step(TIME, 5)
    assert dc_gain_db(TIME, output, 0.0, 1e-3) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert dc_gain_db(TIME, output, 0.0, 0.5e-3) == pytest.approx(0.0, abs=1e-9)
    gain = step_gain(TIME, output, 0.0, 1e-3, FREQ)
    assert gain[0] == pytest.approx(-6.0206, abs=1e-3)


def test_inverted_output_keeps_magnitude():
    output = -1e-3 * butterworth_step(TIME, 5)
    assert np.max(np.abs(step_gain(TIME, output, 0.0, 1e-3, FREQ) - butterworth_db(FREQ, 5))) < 1e-4


def test_delay_keeps_magnitude():
    output = 1e-3 * butterworth_step(TIME - 25 * DT, 5)
    assert np.max(np.abs(step_gain(TIME, output, 0.0, 1e-3, FREQ) - butterworth_db(FREQ, 5))) < 1e-4


def test_one_sample_pulse_is_corrected():
    # At 100 MHz on a 1 ns grid the sinc of the sample is 0.14 dB.
    freq = np.array([1e6, 20e6, 100e6])
    output = 1e-3 * butterworth_step(TIME, 5, 20e6)
    gain = step_gain(TIME, output, 0.0, 1e-3, freq)
    assert np.max(np.abs(gain - butterworth_db(freq, 5, 20e6))) < 1e-3


def test_step_time_too_late():
    # A first-order output has risen to 0.46 of its step 49 samples in, and
    # that sample becomes the baseline.
    output = 1e-3 * butterworth_step(TIME, 1)
    assert dc_gain_db(TIME, output, 0.0, 1e-3) == pytest.approx(0.0, abs=1e-9)
    risen = 1 - math.exp(-49 * DT * 2 * math.pi * FC)
    assert dc_gain_db(TIME, output, 50 * DT, 1e-3) == pytest.approx(20 * math.log10(1 - risen), abs=1e-6)


# BAD RECORDS
def test_not_settled():
    output = 1e-3 * butterworth_step(TIME[:2000], 5)
    with pytest.raises(ValueError, match="not settled"):
        step_gain(TIME[:2000], output, 0.0, 1e-3, FREQ)


def test_no_sample_before_step():
    output = 1e-3 * butterworth_step(TIME, 5)
    with pytest.raises(ValueError, match="no sample before"):
        step_gain(TIME[10:], output[10:], 0.0, 1e-3, FREQ)


def test_uneven_samples():
    time = TIME.copy()
    time[500] += 0.3 * DT
    with pytest.raises(ValueError, match="equally spaced"):
        step_gain(time, 1e-3 * butterworth_step(TIME, 5), 0.0, 1e-3, FREQ)


def test_flat_output():
    with pytest.raises(ValueError, match="does not move"):
        step_gain(TIME, np.full(TIME.shape, 1.2), 0.0, 1e-3, FREQ)


def test_nan_in_record():
    output = 1e-3 * butterworth_step(TIME, 5)
    output[300] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        step_gain(TIME, output, 0.0, 1e-3, FREQ)


@pytest.mark.parametrize("amplitude", [0.0, math.nan])
def test_bad_amplitude(amplitude):
    with pytest.raises(ValueError, match="nonzero"):
        step_gain(TIME, 1e-3 * butterworth_step(TIME, 5), 0.0, amplitude, FREQ)


def test_frequency_above_quarter_rate():
    with pytest.raises(ValueError, match="quarter"):
        step_gain(TIME, 1e-3 * butterworth_step(TIME, 5), 0.0, 1e-3, [1e6, 300e6])


# COMMAND LINE
def test_cli(tmp_path, run_module):
    record = tmp_path / "step.txt"
    output = 0.1 + 1e-3 * butterworth_step(TIME, 5)
    record.write_text("".join(f"{t:.6e} {v:.15e}\n" for t, v in zip(TIME, output)))
    result = run_module("meas.step_response", record, "--step-time", 0, "--amplitude", 1e-3)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fc_mhz"] == pytest.approx(FC * (10 ** 0.3 - 1) ** 0.1 / 1e6, rel=1e-3)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "wrdata_header.txt"])
def test_cli_bad_file(cases, run_module, name):
    result = run_module("meas.step_response", cases / name, "--step-time", 0, "--amplitude", 1e-3)
    assert result.returncode != 0
    assert "meas.step_response:" in result.stderr
    assert result.stdout == ""
