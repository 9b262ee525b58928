import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from meas.ngspice import read_wrdata
from model import SOURCES, compare, error_pct, model_records

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3


@pytest.fixture(scope="module")
def transistors():
    data = read_wrdata(ROOT / "tests" / "cases" / "model_transistors_tt_code3.txt", 2)
    return {3: (data[:, 0], data[:, 1])}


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
    return compare(model_records(tmp_path, parameters, VDD, codes=[3]), transistors)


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
        model_records(tmp_path, ROOT / "tests" / "cases" / name, VDD, codes=[3])
    assert message in (tmp_path / "model_code3.log").read_text()


def test_unknown_and_repeated_names_fail(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_tt.params").read_text()
    for case, extra in [("unknown", "cell_gain = 3\n"), ("repeated", "trim_unit = 0.08\n")]:
        path = tmp_path / f"{case}.params"
        path.write_text(text + extra)
        with pytest.raises(SystemExit):
            model_records(tmp_path, path, VDD, codes=[3])
        assert re.search("unknown parameter|given twice", (tmp_path / "model_code3.log").read_text())


def test_negative_capacitance_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_records(tmp_path, scaled(tmp_path, "node_c_pf", -1), VDD, codes=[3])
    assert "must be positive" in (tmp_path / "model_code3.log").read_text()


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
    three, seven = float(steps["step_three"]), float(steps["step_seven"])
    assert 0.002 < seven < 0.8 * three, result.stdout

