import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas.ngspice import read_wrdata
from model import SOURCES, STEP_V, compare, error_pct, model_records
from test_model_step_response import butterworth_db, butterworth_step

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3


def transistor_case(name):
    data = read_wrdata(ROOT / "tests" / "cases" / name, 2)
    return data[:, 0], data[:, 1]


@pytest.fixture(scope="module")
def transistors():
    return {(0, 3): transistor_case("model_transistors_tt_code3.txt")}


@pytest.fixture(scope="module")
def transistors_range1():
    return {
        (0, 3): transistor_case("model_transistors_tt_code3.txt"),
        (1, 3): transistor_case("model_transistors_tt_range1_code3.txt"),
    }


def scaled(tmp_path, name, factor):
    """The typical parameter file with one parameter multiplied by factor."""
    lines = []
    for line in (ROOT / "tests" / "cases" / "model_tt.params").read_text().splitlines():
        if line.startswith(f"{name} = "):
            line = f"{name} = {float(line.split(' = ')[1]) * factor:.9g}"
        lines.append(line)
    path = tmp_path / f"{name}_{factor}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(tmp_path, parameters, transistors):
    return compare(model_records(tmp_path, parameters, VDD, cases=list(transistors)), transistors)


# AGAINST A FIXED TRANSISTOR RESPONSE
def test_typical_model_agrees(tmp_path, transistors):
    figures = figures_of(tmp_path, ROOT / "tests" / "cases" / "model_tt.params", transistors)
    assert figures["fc_err_pct"] < 1
    assert figures["transistor_fc_mhz"] == pytest.approx(1.9773, abs=1e-3)
    assert figures["dc_gain_err_db"] < 0.01


@pytest.mark.parametrize(
    "name, factor, side",
    [
        ("cell_gm_us", 0.9, "low"),
        ("cell_gm_us", 1.1, "high"),
        ("node_c_pf", 1.1, "low"),
        ("node_c_pf", 0.9, "high"),
    ],
)
def test_model_off_corner_fails(tmp_path, transistors, name, factor, side):
    figures = figures_of(tmp_path, scaled(tmp_path, name, factor), transistors)
    assert figures["fc_err_pct"] > 3
    if side == "low":
        assert figures["fc_mhz"] < figures["transistor_fc_mhz"]
    else:
        assert figures["fc_mhz"] > figures["transistor_fc_mhz"]
    # Gm and C set the corner as Gm / C, so a 10% slip moves it by about 10%.
    assert figures["fc_err_pct"] == pytest.approx(100 * abs(1 - factor ** (1 if name == "cell_gm_us" else -1)), abs=1.5)


@pytest.mark.parametrize("factor, side", [(1.1, "low"), (0.9, "high")])
def test_range1_model_off_corner_fails(tmp_path, transistors_range1, factor, side):
    figures = figures_of(tmp_path, scaled(tmp_path, "range_ratio", factor), transistors_range1)
    assert figures["fc_err_pct"] < 1
    assert figures["fc_err_range1_pct"] == figures["fc_err_range1_code3_pct"]
    if side == "low":
        assert figures["fc_range1_code3_mhz"] < figures["transistor_fc_range1_code3_mhz"]
    else:
        assert figures["fc_range1_code3_mhz"] > figures["transistor_fc_range1_code3_mhz"]
    assert figures["fc_err_range1_pct"] == pytest.approx(100 * abs(1 - 1 / factor), abs=1.5)


def test_range1_typical_model_agrees(tmp_path, transistors_range1):
    figures = figures_of(tmp_path, ROOT / "tests" / "cases" / "model_tt.params", transistors_range1)
    assert figures["fc_err_range1_pct"] < 1
    assert figures["transistor_fc_range1_code3_mhz"] == pytest.approx(figures["transistor_fc_mhz"] / 2, rel=0.03)


# WORST OF THE RANGE-1 CODES
# Butterworth step responses against Butterworth AC responses, so every error
# is known exactly: the model's corner over the transistors' less one.
TIME = np.arange(-10, 40000) * 1e-9
FREQ = np.geomspace(10e3, 20e6, 331)


def synthetic(corners):
    records, transistors = {}, {}
    for case, (model_hz, transistor_hz) in corners.items():
        records[case] = np.column_stack([TIME, STEP_V * butterworth_step(TIME, 5, model_hz)])
        transistors[case] = (FREQ, butterworth_db(FREQ, 5, transistor_hz))
    return records, transistors


@pytest.mark.parametrize("code0, code7", [(1.05, 0.98), (0.98, 1.05), (0.95, 1.02), (1.02, 0.95)])
def test_range1_worst_of_codes(code0, code7):
    records, transistors = synthetic({
        (0, 3): (2.0e6, 2.0e6),
        (0, 0): (2.6e6, 2.6e6 * 1.01),
        (1, 0): (1.3e6 * code0, 1.3e6),
        (1, 7): (0.8e6 * code7, 0.8e6),
    })
    figures = compare(records, transistors)
    assert figures["fc_err_range1_code0_pct"] == pytest.approx(100 * abs(code0 - 1), abs=0.05)
    assert figures["fc_err_range1_code7_pct"] == pytest.approx(100 * abs(code7 - 1), abs=0.05)
    assert figures["fc_err_range1_pct"] == max(figures["fc_err_range1_code0_pct"], figures["fc_err_range1_code7_pct"])
    assert figures["fc_err_range1_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["fc_err_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["fc_err_code0_pct"] == pytest.approx(100 * (1 - 1 / 1.01), abs=0.05)
    assert figures["fc_range1_code7_mhz"] == pytest.approx(0.8 * code7 * (10 ** 0.3 - 1) ** 0.1, rel=2e-3)


def test_range1_cases_must_match():
    records, transistors = synthetic({(0, 3): (2.0e6, 2.0e6), (1, 3): (1.0e6, 1.0e6)})
    del transistors[1, 3]
    with pytest.raises(SystemExit, match="the transistors"):
        compare(records, transistors)


def test_error_is_symmetric_in_size():
    assert error_pct(1.94, 2.0) == pytest.approx(3.0)
    assert error_pct(2.06, 2.0) == pytest.approx(3.0)
    assert error_pct(2.0, 1.94) == pytest.approx(100 * 0.06 / 1.94)


# BAD PARAMETER FILES
@pytest.mark.parametrize(
    "name, message",
    [
        ("nofile.params", "cannot open parameter file"),
        ("model_garbled.params", "not a 'name = value' line"),
        ("model_missing_name.params", "has no trim_switch_ohm"),
        ("empty.txt", "has no cell_gm_us"),
    ],
)
def test_bad_parameter_file_fails(tmp_path, name, message):
    with pytest.raises(SystemExit, match="vvp stopped with code"):
        model_records(tmp_path, ROOT / "tests" / "cases" / name, VDD, cases=[(0, 3)])
    assert message in (tmp_path / "model_range0_code3.log").read_text()


def test_unknown_and_repeated_names_fail(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_tt.params").read_text()
    for case, extra in [("unknown", "cell_gain = 3\n"), ("repeated", "trim_unit = 0.08\n")]:
        path = tmp_path / f"{case}.params"
        path.write_text(text + extra)
        with pytest.raises(SystemExit):
            model_records(tmp_path, path, VDD, cases=[(0, 3)])
        assert re.search("unknown parameter|given twice", (tmp_path / "model_range0_code3.log").read_text())


@pytest.mark.parametrize("name", ["range_ratio", "range_ratio_slope", "range_switch_ns"])
def test_missing_range_parameter_fails(tmp_path, name):
    lines = (ROOT / "tests" / "cases" / "model_tt.params").read_text().splitlines()
    path = tmp_path / "missing.params"
    path.write_text("".join(f"{line}\n" for line in lines if not line.startswith(f"{name} = ")))
    with pytest.raises(SystemExit):
        model_records(tmp_path, path, VDD, cases=[(0, 3)])
    assert f"has no {name}" in (tmp_path / "model_range0_code3.log").read_text()


@pytest.mark.parametrize(
    "name, factor, message",
    [
        ("node_c_pf", -1, "must be positive"),
        ("range_ratio", 0.5, "range_ratio must exceed 1"),
        ("range_ratio_slope", -5000, "range_ratio must exceed 1"),
        ("range_switch_ns", -1, "range_switch_ns not negative"),
    ],
)
def test_out_of_range_parameter_fails(tmp_path, name, factor, message):
    with pytest.raises(SystemExit):
        model_records(tmp_path, scaled(tmp_path, name, factor), VDD, cases=[(0, 3)])
    assert message in (tmp_path / "model_range0_code3.log").read_text()


# ENABLE, SUPPLY AND START-UP
def test_bias_sequences(tmp_path):
    values = {}
    for line in (ROOT / "tests" / "cases" / "model_tt.params").read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = value
    binary = tmp_path / "bias.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, SOURCES[0], ROOT / "tests" / "cases" / "model_bias_tb.sv"],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(
        [
            "vvp", "-n", binary,
            f"+alrif_params={ROOT / 'tests' / 'cases' / 'model_tt.params'}",
            f"+startup_ns={float(values['startup_us']) * 1e3}",
            f"+rise_v={values['vdd_rise_v']}",
            f"+fall_v={values['vdd_fall_v']}",
            f"+cm_v={values['buffer_cm_v']}",
        ],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout, result.stdout


def test_trim_set_before_time_zero(tmp_path):
    binary = tmp_path / "trim.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, SOURCES[0], ROOT / "tests" / "cases" / "model_trim_tb.sv"],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(
        ["vvp", "-n", binary, f"+alrif_params={ROOT / 'tests' / 'cases' / 'model_tt.params'}"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout
    steps = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("step_"))
    three, seven, doubled = (float(steps[name]) for name in ("step_three", "step_seven", "step_range"))
    assert 0.002 < seven < 0.8 * three, result.stdout
    assert 0.0002 < doubled < 0.5 * three, result.stdout

