import argparse
import sys

import numpy as np

from meas.ngspice import format_figure, read_wrdata


def _response(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape:
        raise ValueError("freq and gain_db must be 1-D arrays of the same length")
    if freq.size < 3:
        raise ValueError(f"{freq.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise ValueError("response contains NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    return np.log10(freq), gain_db


def corner_hz(freq, gain_db, drop_db=3.0):
    """First frequency where the gain is drop_db below its value at the lowest frequency."""
    log_freq, gain_db = _response(freq, gain_db)
    if not drop_db > 0:
        raise ValueError(f"drop_db must be positive, not {drop_db}")
    level = gain_db[0] - drop_db

    below = np.flatnonzero(gain_db <= level)
    if below.size == 0:
        raise ValueError(
            f"gain never falls {drop_db:g} dB below {gain_db[0]:.6g} dB up to {10 ** log_freq[-1]:.6g} Hz"
        )
    i = below[0]
    slope = (log_freq[i] - log_freq[i - 1]) / (gain_db[i] - gain_db[i - 1])
    return float(10 ** (log_freq[i - 1] + (level - gain_db[i - 1]) * slope))


def gain_at_db(freq, gain_db, f):
    """Gain at f, linear in dB over log frequency between the nearest points."""
    log_freq, gain_db = _response(freq, gain_db)
    if not (f > 0 and log_freq[0] <= np.log10(f) <= log_freq[-1]):
        raise ValueError(f"{f:.6g} Hz is outside the sweep {10 ** log_freq[0]:.6g} to {10 ** log_freq[-1]:.6g} Hz")
    return float(np.interp(np.log10(f), log_freq, gain_db))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.corner", description="Corner and gains of an AC response")
    parser.add_argument("file", help="wrdata file: freq, re, im of the differential output")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, 3)
        freq = data[:, 0]
        magnitude = np.hypot(data[:, 1], data[:, 2])
        if np.any(magnitude == 0):
            raise ValueError(f"{args.file}: zero output in the sweep")
        gain_db = 20 * np.log10(magnitude)

        dc_gain_db = float(gain_db[0])
        figures = {
            "dc_gain_db": dc_gain_db,
            "fc_mhz": corner_hz(freq, gain_db) / 1e6,
            "gain_1mhz_db": gain_at_db(freq, gain_db, 1e6),
            "atten_10mhz_db": dc_gain_db - gain_at_db(freq, gain_db, 10e6),
        }
    except ValueError as error:
        print(f"meas.corner: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(args.prefix + name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
