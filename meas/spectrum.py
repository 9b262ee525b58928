import argparse
import math
import sys

import numpy as np

from meas.ngspice import format_figure, read_wrdata

MIN_POINTS_PER_PERIOD = 64
HARMONICS = range(2, 10)


def thd_db(time, value, f0, periods):
    """THD in dBc of harmonics 2 to 9 over the last `periods` whole periods of f0.

    The record may come straight from a transient with its variable time step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record contains NaN or infinity")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive, not {f0}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods}")
    periods = int(periods)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")

    # WINDOW
    span = periods / f0
    stop = time[-1]
    start = stop - span
    # A record of exactly the requested length can miss its start by rounding.
    if start < time[0] - 1e-9 * span:
        raise ValueError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than {periods} periods ({span:.6g} s)"
        )
    start = max(start, time[0])

    # UNIFORM RESAMPLING
    # The grid is at least as dense as the record, so interpolation loses nothing
    # the simulator resolved. The end point is left out to keep the window periodic.
    inside = np.count_nonzero((time >= start) & (time <= stop))
    points_per_period = max(MIN_POINTS_PER_PERIOD, math.ceil(inside / periods))
    count = points_per_period * periods
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)

    # HARMONIC BINS
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    # A fundamental a millionth of the signal is rounding or interpolation error.
    if 2 * fundamental / count <= 1e-6 * np.max(np.abs(samples)):
        raise ValueError(f"no fundamental at {f0:.6g} Hz")
    harmonic_power = sum(spectrum[h * periods] ** 2 for h in HARMONICS)
    return 10 * math.log10(harmonic_power / fundamental**2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.spectrum", description="THD of a transient record")
    parser.add_argument("file", help="wrdata file: time, value (or time, vp, time, vn with --diff)")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods taken from the end")
    parser.add_argument("--name", default="thd_db", help="figure name printed")
    parser.add_argument("--diff", action="store_true", help="take vp - vn from four columns")
    args = parser.parse_args(argv)

    try:
        if args.diff:
            data = read_wrdata(args.file, 4)
            if not np.array_equal(data[:, 0], data[:, 2]):
                raise ValueError(f"{args.file}: the two time columns differ")
            value = data[:, 1] - data[:, 3]
        else:
            data = read_wrdata(args.file, 2)
            value = data[:, 1]
        result = thd_db(data[:, 0], value, args.f0, args.periods)
    except ValueError as error:
        print(f"meas.spectrum: {error}", file=sys.stderr)
        return 1

    print(format_figure(args.name, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
