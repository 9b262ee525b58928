import argparse
import sys

import numpy as np

from meas.corner import corner_hz
from meas.ngspice import format_figure, read_wrdata


def _record(time, output, step_time, settle):
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape:
        raise ValueError("time and output must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise ValueError("record contains NaN or infinity")
    if time.size < 4:
        raise ValueError(f"{time.size} samples, at least 4 are needed")
    spacing = np.diff(time)
    dt = float(np.median(spacing))
    if not dt > 0 or np.any(np.abs(spacing - dt) > 1e-6 * dt):
        raise ValueError("samples must be equally spaced in increasing time")

    before = output[time < step_time]
    after = output[time >= step_time]
    if before.size < 1:
        raise ValueError(f"no sample before the step at {step_time:.6g} s")
    if after.size < 2:
        raise ValueError(f"fewer than 2 samples after the step at {step_time:.6g} s")
    baseline = float(before[-1])

    # The last tenth of the record must hold its final value, or the DC gain
    # and the low frequencies would come from a response that is still moving.
    swing = float(np.max(np.abs(after - baseline)))
    if swing == 0:
        raise ValueError("the output does not move after the step")
    tail = after[-max(2, after.size // 10):]
    if np.max(np.abs(tail - after[-1])) > settle * swing:
        raise ValueError(f"the step response has not settled to {settle:g} of its swing by the end of the record")
    return dt, baseline, after


def step_gain(time, output, step_time, amplitude, freq, settle=1e-5):
    """Gain in dB at each frequency, from a sampled step response.

    The differences of the samples are the response to a pulse one sample
    long, so their Fourier sum over the amplitude, divided by the pulse's own
    sinc, is H(f). The record must start before the step and settle by its end.
    """
    if not (np.isfinite(amplitude) and amplitude != 0):
        raise ValueError(f"step amplitude must be a nonzero number, not {amplitude}")
    dt, baseline, after = _record(time, output, step_time, settle)
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.all(np.isfinite(freq)):
        raise ValueError("frequencies must be a 1-D array of numbers")
    if np.any(freq < 0) or np.any(freq > 0.25 / dt):
        raise ValueError(f"frequencies must lie within 0 to {0.25 / dt:.6g} Hz, a quarter of the sample rate")

    pulse = np.diff(np.concatenate(([baseline], after)))
    index = np.arange(pulse.size)
    response = np.exp(-2j * np.pi * np.outer(freq, index) * dt) @ pulse / amplitude
    response /= np.sinc(freq * dt)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("zero gain in the response")
    return 20 * np.log10(magnitude)


def dc_gain_db(time, output, step_time, amplitude, settle=1e-5):
    """Final change of the output over the step, in dB."""
    if not (np.isfinite(amplitude) and amplitude != 0):
        raise ValueError(f"step amplitude must be a nonzero number, not {amplitude}")
    _, baseline, after = _record(time, output, step_time, settle)
    return float(20 * np.log10(abs((after[-1] - baseline) / amplitude)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.step_response", description="Frequency response of a sampled step response"
    )
    parser.add_argument("file", help="two columns: time in s and output in V")
    parser.add_argument("--step-time", type=float, required=True, help="time of the input step, s")
    parser.add_argument("--amplitude", type=float, required=True, help="input step, V")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, 2)
        freq = np.geomspace(10e3, 20e6, 331)
        gain = step_gain(data[:, 0], data[:, 1], args.step_time, args.amplitude, freq)
        figures = {
            "dc_gain_db": dc_gain_db(data[:, 0], data[:, 1], args.step_time, args.amplitude),
            "fc_mhz": corner_hz(freq, gain) / 1e6,
        }
    except ValueError as error:
        print(f"meas.step_response: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(args.prefix + name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
