import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT


def table(*args):
    return subprocess.run(
        [sys.executable, str(ROOT / "doc" / "results_table.py"), *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def cells(output, row):
    for line in output.splitlines():
        fields = [field.strip() for field in line.strip("|").split("|")]
        if fields[0] == row:
            return fields
    raise AssertionError(f"no line for {row}")


# WORST OF EACH ROW
@pytest.mark.parametrize("name", ["values_fc_low_first.csv", "values_fc_low_last.csv"])
def test_worst_by_margin(cases, name):
    result = table(cases / name, "test run")
    assert result.returncode == 0, result.stderr
    fc = cells(result.stdout, "fc_trimmed")
    assert fc[2:6] == ["1.85 MHz", "ss_hot", "0.01", "met"]
    atten = cells(result.stdout, "atten_10mhz")
    assert atten[2:6] == ["50 dB", "tt", "5", "met"]
    assert fc[6].startswith("extracted gmcell")
    assert fc[7] == "test run"


def test_missed_row(cases):
    power = cells(table(cases / "values_fc_low_first.csv", "test run").stdout, "power")
    assert power[2:6] == ["9.5 mW", "tt", "-1.5", "missed"]


def test_full_table_keeps_every_value(cases):
    result = table(cases / "values_fc_low_last.csv", "test run", "--full")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("| fc_trimmed ")]
    assert [line.split("|")[3].strip() for line in lines] == ["tt", "ss_hot"]


# BAD INPUT
@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.csv", "No such file"),
        ("values_garbled.csv", "has no number"),
        ("values_unknown_row.csv", "not in the configuration"),
        ("empty.txt", "no values"),
    ],
)
def test_bad_input(cases, name, message):
    result = table(cases / name, "test run")
    assert result.returncode != 0
    assert message in result.stderr


def test_probe_copy_of_the_drawn_cell_counts_as_extracted(tmp_path):
    # cmfb_loop instantiates gmcell_probe, the extracted gmcell with its CMFB split open.
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncmfb_stability,tt,76.5,deg,schematic\n")
    result = table(path, "test run")
    assert cells(result.stdout, "cmfb_stability")[6].startswith("extracted gmcell")


def test_levels_are_read_from_their_cells(tmp_path):
    # A comment naming a cell is no instance, and the top reaches every block it instantiates.
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    results_table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(results_table)
    deck = tmp_path / "top.spice"
    deck.write_text("* Xnot a comment buffer\nXone a b levelup\nXtwo a b c5 capbank_c1 ; also serves c5\nR1 a b 1k\n")
    assert results_table.instantiated(deck) == {"levelup", "capbank_c1"}
    assert {"levelup", "leveldown", "andgate", "buffer", "bias", "gyrator"} <= results_table.LEVELS["alrif"]


def test_drawn_label_names_each_block_once():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    results_table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(results_table)
    assert results_table.drawn_label({"gmcell"}) == "extracted gmcell"
    assert results_table.drawn_label({"capbank_c3", "gmcell"}) == "extracted gmcell and banks"
    assert results_table.drawn_label({"bias", "capbank_c1", "capbank_cl", "gmcell"}) == "extracted gmcell, banks and bias"
    assert results_table.drawn_label({"bias"}) == "extracted bias"


def test_schematic_bench_keeps_its_netlist():
    # Every bench of the filter now simulates a drawn block, so the bench without one is given here.
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    results_table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(results_table)
    row = {"figure": "levelshift.up_high_v"}
    assert results_table.netlist(row, {"netlist": "schematic"}, {}) == "schematic"
    assert results_table.netlist(row, {"netlist": "schematic"}, {"levelshift": {"levelup", "leveldown"}}) == \
        "extracted leveldown and levelup"


def test_drawn_shifters_name_the_levelshift_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlevelup_high,tt,3.3,V,schematic\n")
    result = table(path, "test run")
    assert cells(result.stdout, "levelup_high")[6] == "extracted leveldown and levelup"


# DATASHEET
def datasheet_rows():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DATASHEET


def write_values(path, extra, skip=()):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},tt,1.0,,schematic" for name in datasheet_rows() if name not in skip]
    path.write_text("\n".join(lines + extra) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_spans_plain_corners(tmp_path, order):
    extra = ["fc_trimmed,ss_hot,0.85,MHz,schematic", "fc_trimmed,ff_cold,1.1,MHz,schematic",
             "fc_trimmed,tt sample 3,0.7,MHz,schematic", "fc_trimmed,ss_cold dcm=0.1,1.15,MHz,schematic"]
    path = write_values(tmp_path / "values.csv", extra[::order])
    result = table(path, "test run", "--datasheet")
    assert result.returncode == 0, result.stderr
    fc = [line for line in result.stdout.splitlines() if "| fc_trimmed |" in line][0]
    assert [field.strip() for field in fc.strip("|").split("|")][1:5] == ["fc_trimmed", "0.85", "1", "1.1"]


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_takes_the_worst_of_several_values_at_a_corner(tmp_path, order):
    # cmfb_stability has a lower limit and a value for each node; thd_200k an upper one.
    extra = ["cmfb_stability,tt,76.5,deg,schematic", "cmfb_stability,tt,85.9,deg,schematic",
             "cmfb_stability,ss_cold,88.6,deg,schematic", "cmfb_stability,ss_cold,80.2,deg,schematic",
             "cmfb_stability,ff_cold,74.0,deg,schematic",
             "thd_200k,tt,-65.9,dBc,schematic", "thd_200k,tt,-60.0,dBc,schematic",
             "thd_200k,ss_hot,-70.0,dBc,schematic", "thd_200k,ss_hot,-67.2,dBc,schematic"]
    path = write_values(tmp_path / "values.csv", extra[::order], skip={"cmfb_stability", "thd_200k"})
    result = table(path, "test run", "--datasheet")
    assert result.returncode == 0, result.stderr
    fields = {}
    for line in result.stdout.splitlines():
        parts = [field.strip() for field in line.strip("|").split("|")]
        if len(parts) > 4:
            fields[parts[1]] = parts[2:5]
    assert fields["cmfb_stability"] == ["74", "76.5", "80.2"]
    assert fields["thd_200k"] == ["-67.2", "-60", "-60"]


def test_datasheet_fails_on_a_row_without_corner_value(tmp_path):
    path = write_values(tmp_path / "values.csv", ["fc_trimmed,tt sample 1,2.0,MHz,schematic"], skip={"fc_trimmed"})
    result = table(path, "test run", "--datasheet")
    assert result.returncode != 0
    assert "fc_trimmed has no value at a plain corner" in result.stderr


# TRIM TABLE
def test_trim_table_reads_each_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "fc_untrimmed,ss_hot,1.6,MHz,schematic\ntrim_code,ss_hot,1,,schematic\nfc_trimmed,ss_hot,1.95,MHz,schematic\n"
        "trim_code,tt sample 2,4,,schematic\n"
        "fc_untrimmed,tt,2.02,MHz,schematic\ntrim_code,tt,3,,schematic\nfc_trimmed,tt,2.02,MHz,schematic\n"
    )
    result = table(path, "test run", "--trim")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("| ") and "Corner" not in line]
    assert [line.split("|")[1:5] for line in lines] == [
        [" tt ", " 2.020 ", " 3 ", " 2.020 "],
        [" ss_hot ", " 1.600 ", " 1 ", " 1.950 "],
    ]


def test_trim_table_fails_on_a_missing_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfc_untrimmed,ss_hot,1.6,MHz,schematic\n")
    result = table(path, "test run", "--trim")
    assert result.returncode != 0
    assert "ss_hot has no value for fc_trimmed, trim_code" in result.stderr


# CORNER TABLE
def test_corner_table_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "bias_ok_fall_vdd,ss_cold,0.52,V,schematic\nbias_ok_rise_vdd,ss_cold,0.62,V,schematic\n"
        "bias_ok_rise_vdd,tt,0.70,V,schematic\nbias_ok_fall_vdd,tt,0.63,V,schematic\n"
    )
    result = table(path, "test run", "--corners", "bias_ok_rise_vdd,bias_ok_fall_vdd")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("| Corner | bias_ok_rise_vdd (V) | bias_ok_fall_vdd (V) |")
    assert lines[2].split("|")[1:4] == [" tt ", " 0.7 ", " 0.63 "]
    assert lines[3].split("|")[1:4] == [" ss_cold ", " 0.62 ", " 0.52 "]


def test_corner_table_fails_on_a_missing_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbias_ok_rise_vdd,tt,0.70,V,schematic\n")
    result = table(path, "test run", "--corners", "bias_ok_rise_vdd,bias_ok_fall_vdd")
    assert result.returncode != 0
    assert "tt has no value for bias_ok_fall_vdd" in result.stderr


# DATASHEET AT RANGE 1
def range1_rows():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DATASHEET_RANGE1


@pytest.mark.parametrize("order", [1, -1])
def test_range1_table_takes_range_runs(tmp_path, order):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},tt,1.0,,schematic" for name in range1_rows() if name not in ("thd_range1", "fc_range1")]
    extra = ["thd_range1,tt range=1,-65.9,dBc,schematic", "thd_range1,ss_cold range=1,-60.1,dBc,schematic",
             "fc_range1,ss_hot,0.94,MHz,schematic", "fc_range1,tt,0.99,MHz,schematic",
             "fc_range1,ss_hot cscale=1.016,0.5,MHz,schematic", "fc_range1,tt sample 2,1.5,MHz,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines + extra[::order]) + "\n")
    result = table(path, "test run", "--range1")
    assert result.returncode == 0, result.stderr
    thd = [line for line in result.stdout.splitlines() if "| thd_range1 |" in line][0]
    assert [field.strip() for field in thd.strip("|").split("|")][1:5] == ["thd_range1", "-65.9", "-65.9", "-60.1"]
    fc = [line for line in result.stdout.splitlines() if "| fc_range1 |" in line][0]
    assert [field.strip() for field in fc.strip("|").split("|")][1:5] == ["fc_range1", "0.94", "0.99", "0.99"]


def test_range1_table_fails_without_a_range_value(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},tt,1.0,,schematic" for name in range1_rows() if name != "thd_range1"]
    lines += ["thd_range1,tt dcm=0.1,-65.9,dBc,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    result = table(path, "test run", "--range1")
    assert result.returncode != 0
    assert "thd_range1 has no value at a plain corner" in result.stderr


# MISMATCH TABLE
@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_table_gives_the_least_sample_beside_the_matched_value(tmp_path, order):
    samples = ["psrr_range1_mismatch,tt range=1 sample 1,70.5,dB,schematic",
               "psrr_range1_mismatch,tt range=1 sample 2,61.5,dB,schematic",
               "psrr_range1_mismatch,tt range=1 sample 3,78.9,dB,schematic",
               "psrr_range1_mismatch,ss_cold range=1 sample 1,59.3,dB,schematic",
               "psrr_range1_mismatch,ss_cold range=1 sample 2,83.1,dB,schematic"]
    lines = ["row,where,value,unit,netlist", "psrr_range1,tt range=1,118.0,dB,schematic",
             "psrr_range1,ss_cold range=1,98.1,dB,schematic", "psrr_range1,ss_hot range=1,99.3,dB,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines + samples[::order]) + "\n")
    result = table(path, "test run", "--mismatch", "psrr_range1,psrr_range1_mismatch")
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "tt range=1")[1:4] == ["118", "3", "61.5"]
    assert cells(result.stdout, "ss_cold range=1")[1:4] == ["98.1", "2", "59.3"]
    assert "ss_hot" not in result.stdout


@pytest.mark.parametrize("lines, message", [
    (["psrr_mismatch,tt sample 1,70.5,dB,schematic"], "psrr_1mhz has no value at tt"),
    (["psrr_1mhz,tt,92.2,dB,schematic", "psrr_mismatch,tt,70.5,dB,schematic"], "at tt is not a sample"),
    (["psrr_1mhz,tt,92.2,dB,schematic"], "psrr_mismatch has no samples"),
])
def test_mismatch_table_fails_on_bad_input(tmp_path, lines, message):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    result = table(path, "test run", "--mismatch", "psrr_1mhz,psrr_mismatch")
    assert result.returncode != 0
    assert message in result.stderr


# SAMPLER
def sampler_lines(output):
    return [[field.strip() for field in line.strip("|").split("|")] for line in output.splitlines()[2:]]


@pytest.mark.parametrize("reverse", [False, True])
def test_sampler_table_one_line_a_corner_and_code(cases, tmp_path, reverse):
    lines = (cases / "values_sampler.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines[:1] + (lines[:0:-1] if reverse else lines[1:])) + "\n")
    result = table(path, "test run", "--sampler")
    assert result.returncode == 0, result.stderr
    found = sampler_lines(result.stdout)
    assert [line[:2] for line in found] == [["tt", "3"], ["tt", "0"], ["ss_cold", "1"], ["ss_cold", "0"]]
    # ss_cold code 0 keeps its own values: 0.2 LSB after vss and 0.046 after vdd, not swapped
    assert found[3][2:6] == ["0.200", "0.046", "15.6", "0.298"]
    assert found[0][6] == "test run"


def test_sampler_table_refuses_a_missing_column(cases, tmp_path):
    lines = [line for line in (cases / "values_sampler.csv").read_text().splitlines()
             if not line.startswith("sampler_tail_headroom_tt,tt code=0")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    result = table(path, "test run", "--sampler")
    assert result.returncode != 0
    assert "tt code 0 has no value for sampler_tail_headroom_*" in result.stderr


def test_sampler_table_refuses_a_value_without_a_code(cases, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((cases / "values_sampler.csv").read_text() + "sampler_error_vss_tt,tt,0.02,LSB,schematic\n")
    result = table(path, "test run", "--sampler")
    assert result.returncode != 0
    assert "is not at a corner and a code" in result.stderr
