import argparse
import math
import sys

import numpy as np

from meas.ngspice import format_figure, read_wrdata

POINTS_PER_PERIOD = 512


def _check_record(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of at least 2 points")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise ValueError("every signal must have as many points as time")
        arrays.append(value)
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise ValueError("record contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, arrays


def _folded(points, time, value, end, period):
    """The last period of value before end, repeated backwards to the given points."""
    phase = np.mod(points - (end - period), period)
    return np.interp(end - period + phase, time, value)


def settle_time(time, value, change, end, period, tolerance):
    """Time from `change` after which `value` stays within `tolerance` of its
    periodic steady state, taken as its last period before `end`.

    The last two periods must agree within a quarter of the tolerance, or the
    record has not reached a steady state and no time is given.
    """
    time, (value,) = _check_record(time, value)
    if not (period > 0 and tolerance > 0):
        raise ValueError("period and tolerance must be positive")
    if change < time[0] or end > time[-1] or end - change < 2 * period:
        raise ValueError(f"{change:.6g} s to {end:.6g} s is not two periods inside the record")

    inside = (time >= change) & (time <= end)
    error = np.abs(value[inside] - _folded(time[inside], time, value, end, period))
    steady = time[inside] >= end - 2 * period
    if np.max(error[steady]) > tolerance / 4:
        raise ValueError(f"no steady state: the last two periods before {end:.6g} s differ by {np.max(error[steady]):.3g}")

    late = time[inside][error > tolerance]
    return float(late[-1] - change) if late.size else 0.0


def tone(time, value, f0, start, end):
    """Complex amplitude at f0 over whole periods from start to end."""
    periods = round((end - start) * f0)
    if periods < 1 or abs((end - start) * f0 - periods) > 1e-6:
        raise ValueError(f"{start:.6g} s to {end:.6g} s is not a whole number of periods")
    count = POINTS_PER_PERIOD * periods
    grid = start + (end - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * f0 * (grid - start)))


def edges(time, level):
    """The rising and the falling edge of a control pin that starts low, at half its swing."""
    low, high = float(np.min(level)), float(np.max(level))
    if high - low < 0.5:
        raise ValueError(f"the range pin swings only {high - low:.3g} V")
    middle = (low + high) / 2
    above = level > middle
    if above[0]:
        raise ValueError("the range pin does not start low")
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 2:
        raise ValueError(f"{crossings.size} edges of the range pin where 2 are expected")

    def crossing(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = level[index], level[index + 1]
        return float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))

    return crossing(crossings[0]), crossing(crossings[1])


def range_step(time, inp, inn, outp, outn, level, f0, cm_tolerance, diff_tolerance):
    """Gain, settling time and common-mode excursion after each range change.

    The differential output has settled once it stays within diff_tolerance
    times its amplitude at f0 of its periodic steady state, and the output
    common mode once it stays within cm_tolerance (V) of its own. The later
    of the two is the settling time.
    """
    time, (inp, inn, outp, outn, level) = _check_record(time, inp, inn, outp, outn, level)
    if not (f0 > 0 and cm_tolerance > 0 and diff_tolerance > 0):
        raise ValueError("f0 and the tolerances must be positive")
    period = 1 / f0
    up, down = edges(time, level)
    vin = inp - inn
    vout = outp - outn
    common = (outp + outn) / 2

    # The up segment stops short of the down edge, so no sample of the second
    # change enters its steady state through interpolation.
    guard = 0.01 * period
    figures = {}
    for name, change, end in [("up", up, down - guard), ("down", down, time[-1])]:
        # GAIN
        # Over the last two periods, which settle_time below must find steady.
        start = end - 2 * period
        gain_in = tone(time, vin, f0, start, end)
        gain_out = tone(time, vout, f0, start, end)
        if abs(gain_in) == 0 or abs(gain_out) == 0:
            raise ValueError(f"no tone at {f0:.6g} Hz after the {name} change")

        # SETTLING
        diff_settle = settle_time(time, vout, change, end, period, diff_tolerance * abs(gain_out))
        cm_settle = settle_time(time, common, change, end, period, cm_tolerance)

        # COMMON-MODE EXCURSION
        # Peak distance from the mean of the last period.
        inside = (time >= change) & (time <= end)
        final = np.mean(np.interp(np.linspace(end - period, end, POINTS_PER_PERIOD), time, common))
        excursion = float(np.max(np.abs(common[inside] - final)))

        figures[f"gain_{name}_db"] = 20 * math.log10(abs(gain_out) / abs(gain_in))
        figures[f"settle_{name}_us"] = max(diff_settle, cm_settle) * 1e6
        figures[f"cm_excursion_{name}_mv"] = excursion * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle", description="Settling after the range changes")
    parser.add_argument("file", help="wrdata file of v(inp) v(inn) v(outp) v(outn) v(range)")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cm-tolerance", type=float, default=5e-3, help="output common mode, V")
    parser.add_argument("--diff-tolerance", type=float, default=0.01, help="differential output, part of its amplitude")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, 10)
        time = data[:, 0]
        for column in (2, 4, 6, 8):
            if not np.array_equal(data[:, column], time):
                raise ValueError(f"{args.file}: the time columns differ")
        figures = range_step(
            time, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9],
            args.f0, args.cm_tolerance, args.diff_tolerance,
        )
    except ValueError as error:
        print(f"meas.settle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
