import math

import numpy as np
import pytest

from conftest import parse_figures
from meas.settle import range_step, settle_time

F0 = 100e3
UP, DOWN, END = 20e-6, 50e-6, 80e-6
INPUT_PEAK = 0.15
STEP_US = 0.02


def uneven_time(stop, points=16000, seed=1):
    # Steps vary by a factor of 3, as a transient with breakpoints does.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def segment(gain_db=0.0, phase=0.0, diff_step=0.0, diff_tau=1e-6, cm_step=0.0, cm_tau=1e-6):
    return dict(gain_db=gain_db, phase=phase, diff_step=diff_step, diff_tau=diff_tau, cm_step=cm_step, cm_tau=cm_tau)


def record(up, down, time=None, extra_diff=None, extra_common=None):
    """Input pins, output pins and range pin of a synthetic range-step run.

    After each change the differential output and the common mode each decay
    exponentially to their new steady state, so each settling time is known.
    """
    time = uneven_time(END) if time is None else time
    omega = 2 * math.pi * F0
    vin = INPUT_PEAK * np.sin(omega * time)
    vout = INPUT_PEAK * np.sin(omega * time + 0.1)
    common = 2.3 + 1e-3 * np.sin(2 * omega * time)
    for change, stop, part in [(UP, DOWN, up), (DOWN, np.inf, down)]:
        after = (time >= change) & (time < stop)
        gain = 10 ** (part["gain_db"] / 20)
        vout[after] = gain * INPUT_PEAK * np.sin(omega * time[after] + part["phase"])
    for change, part in [(UP, up), (DOWN, down)]:
        after = time >= change
        elapsed = time[after] - change
        vout[after] += part["diff_step"] * np.exp(-elapsed / part["diff_tau"])
        common[after] += part["cm_step"] * np.exp(-elapsed / part["cm_tau"])
    if extra_diff is not None:
        vout += extra_diff(time)
    if extra_common is not None:
        common += extra_common(time)
    level = np.interp(time, [0, UP - 2.5e-9, UP + 2.5e-9, DOWN - 2.5e-9, DOWN + 2.5e-9, END], [0, 0, 1.2, 1.2, 0, 0])
    return time, 1.4 + vin / 2, 1.4 - vin / 2, common + vout / 2, common - vout / 2, level


def measure(signals, cm_tolerance=5e-3, diff_tolerance=0.01):
    return range_step(*signals, F0, cm_tolerance, diff_tolerance)


def expected_settle_us(part):
    diff_tolerance = 0.01 * INPUT_PEAK * 10 ** (part["gain_db"] / 20)
    diff = part["diff_tau"] * math.log(abs(part["diff_step"]) / diff_tolerance) if part["diff_step"] else 0.0
    common = part["cm_tau"] * math.log(abs(part["cm_step"]) / 5e-3) if part["cm_step"] else 0.0
    return max(diff, common) * 1e6


UP_CASE = segment(gain_db=-0.2, phase=0.3, diff_step=0.05, diff_tau=1e-6, cm_step=0.3, cm_tau=0.5e-6)
DOWN_CASE = segment(gain_db=0.1, phase=0.1, diff_step=-0.05, diff_tau=0.5e-6, cm_step=-0.2, cm_tau=1.5e-6)


# KNOWN STEPS
def test_known_settling():
    # The differential output settles last after the up change, the common
    # mode last after the down change.
    figures = measure(record(UP_CASE, DOWN_CASE))
    assert figures["settle_up_us"] == pytest.approx(expected_settle_us(UP_CASE), abs=STEP_US)
    assert figures["settle_down_us"] == pytest.approx(expected_settle_us(DOWN_CASE), abs=STEP_US)
    assert expected_settle_us(UP_CASE) == pytest.approx(3.530, abs=0.01)
    assert expected_settle_us(DOWN_CASE) == pytest.approx(5.533, abs=0.01)


def test_edges_swapped_between_cases():
    figures = measure(record(DOWN_CASE, UP_CASE))
    assert figures["settle_up_us"] == pytest.approx(expected_settle_us(DOWN_CASE), abs=STEP_US)
    assert figures["settle_down_us"] == pytest.approx(expected_settle_us(UP_CASE), abs=STEP_US)


def test_known_gain_and_excursion():
    figures = measure(record(UP_CASE, DOWN_CASE))
    assert figures["gain_up_db"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["gain_down_db"] == pytest.approx(0.1, abs=1e-3)
    # The first sample after the change sees 1% less than the step, and the
    # 1 mV second harmonic of the common mode rides on it.
    assert figures["cm_excursion_up_mv"] == pytest.approx(300, abs=5)
    assert figures["cm_excursion_down_mv"] == pytest.approx(200, abs=5)


def test_no_disturbance_settles_at_once():
    figures = measure(record(segment(), segment()))
    assert figures["settle_up_us"] < STEP_US
    assert figures["settle_down_us"] < STEP_US
    assert figures["cm_excursion_up_mv"] == pytest.approx(1.0, abs=0.05)


def test_tolerances_are_used():
    # Ten times looser tolerances take tau ln(10) off each settling time.
    figures = measure(record(UP_CASE, DOWN_CASE), cm_tolerance=50e-3, diff_tolerance=0.1)
    assert figures["settle_up_us"] == pytest.approx(expected_settle_us(UP_CASE) - 1.0 * math.log(10), abs=STEP_US)
    assert figures["settle_down_us"] == pytest.approx(expected_settle_us(DOWN_CASE) - 1.5 * math.log(10), abs=STEP_US)


def test_settle_time_of_a_decaying_step():
    time = uneven_time(40e-6)
    value = 1.0 + 0.1 * np.exp(-np.maximum(time - 5e-6, 0) / 2e-6) * (time >= 5e-6)
    settle = settle_time(time, value, 5e-6, 40e-6, 10e-6, 1e-3)
    assert settle * 1e6 == pytest.approx(2 * math.log(100), abs=STEP_US)


# NO STEADY STATE
def test_slow_common_mode_drift_gives_no_figure():
    slow = segment(cm_step=0.05, cm_tau=100e-6)
    with pytest.raises(ValueError, match="no steady state"):
        measure(record(slow, segment()))


def test_lasting_oscillation_gives_no_figure():
    def beat(time):
        return 3e-3 * np.sin(2 * math.pi * 37e3 * time) * (time >= DOWN)

    with pytest.raises(ValueError, match="no steady state"):
        measure(record(segment(), segment(), extra_diff=beat))


def test_settling_too_late_gives_no_figure():
    late = segment(diff_step=0.5, diff_tau=3e-6)
    with pytest.raises(ValueError, match="no steady state"):
        measure(record(segment(), late))


def test_growing_output_gives_no_figure():
    def growth(time):
        return 5e-3 * np.exp((time - END) / 5e-6)

    with pytest.raises(ValueError, match="no steady state"):
        measure(record(segment(), segment(), extra_common=growth))


# BAD RECORDS
def test_range_pin_without_edges():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    with pytest.raises(ValueError, match="swings only"):
        measure((time, inp, inn, outp, outn, np.zeros_like(time)))


def test_range_pin_with_one_edge():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    level = np.where(time > UP, 1.2, 0.0)
    with pytest.raises(ValueError, match="1 edges"):
        measure((time, inp, inn, outp, outn, level))


def test_range_pin_starting_high():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    with pytest.raises(ValueError, match="does not start low"):
        measure((time, inp, inn, outp, outn, 1.2 - level))


def test_dead_output():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    with pytest.raises(ValueError, match="no tone"):
        measure((time, inp, inn, outp, outp, level))


def test_nan_in_record():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    outn[3000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure((time, inp, inn, outp, outn, level))


def test_time_not_increasing():
    time, inp, inn, outp, outn, level = record(segment(), segment())
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure((time, inp, inn, outp, outn, level))


def test_segment_shorter_than_two_periods():
    time = uneven_time(END)
    signals = record(segment(), segment(), time=time[time < DOWN + 15e-6])
    with pytest.raises(ValueError, match="not two periods"):
        measure(signals)


# COMMAND LINE
def write_record(path, signals):
    time = signals[0]
    columns = []
    for value in signals[1:]:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def test_cli_figures(tmp_path, run_module):
    path = tmp_path / "range_step.txt"
    write_record(path, record(UP_CASE, DOWN_CASE))
    result = run_module("meas.settle", path, "--f0", "100e3")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {
        "gain_up_db", "settle_up_us", "cm_excursion_up_mv",
        "gain_down_db", "settle_down_us", "cm_excursion_down_mv",
    }
    assert figures["settle_up_us"] == pytest.approx(expected_settle_us(UP_CASE), abs=STEP_US)
    assert figures["settle_down_us"] == pytest.approx(expected_settle_us(DOWN_CASE), abs=STEP_US)
    assert figures["gain_up_db"] == pytest.approx(-0.2, abs=1e-3)


def test_cli_no_steady_state(tmp_path, run_module):
    path = tmp_path / "range_step.txt"
    write_record(path, record(segment(cm_step=0.05, cm_tau=100e-6), segment()))
    result = run_module("meas.settle", path, "--f0", "100e3")
    assert result.returncode != 0
    assert "no steady state" in result.stderr
    assert result.stdout == ""


def test_cli_time_columns_differ(tmp_path, run_module):
    signals = record(segment(), segment())
    path = tmp_path / "range_step.txt"
    write_record(path, signals)
    data = np.loadtxt(path)
    data[:, 6] *= 1.001
    np.savetxt(path, data, fmt="% .8e")
    result = run_module("meas.settle", path, "--f0", "100e3")
    assert result.returncode != 0
    assert "time columns differ" in result.stderr


@pytest.mark.parametrize(
    "name, message",
    [
        ("settle_missing.txt", "no such file"),
        ("empty.txt", "no data"),
        ("settle_garbled.txt", ":4: not a number"),
        ("settle_columns.txt", "8 columns where 10"),
    ],
)
def test_cli_bad_input(cases, run_module, name, message):
    result = run_module("meas.settle", cases / name, "--f0", "100e3")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
