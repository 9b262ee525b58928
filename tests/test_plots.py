import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots")
sys.path.insert(0, str(ROOT / "doc"))
thd_model = load("thd_model")

EXTRACTED = "* The cells of bench ac_trim\n* gmcell, extracted by the project\n* gmcell\n" \
            ".subckt gmcell inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench ac_trim\n* ota\n.subckt ota a b\n.ends\n* gmcell\n" \
            ".subckt gmcell inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss\n.ends\n"
CONDITIONS = {"tt": (27, 3.3, 1.2), "ss_cold": (-40, 3.0, 1.08), "ss_hot": (125, 3.0, 1.08),
              "ff_cold": (-40, 3.6, 1.32), "ss_hot_lowres": (125, 3.0, 1.08)}
CHOSEN = {"tt": 3, "ss_cold": 1, "ss_hot": 2, "ff_cold": 6, "ss_hot_lowres": 4}
FREQ = np.geomspace(1e4, 2e7, 133)
RANGE1_RATIO = {"tt": 2.0, "ss_cold": 1.99, "ss_hot": 2.02, "ff_cold": 1.97, "ss_hot_lowres": 2.01}


# SYNTHETIC RUNS
def butterworth_db(freq, fc):
    return -10 * np.log10(1 + (freq / fc) ** 10)


def search_fc(code):
    return 2.6e6 * 0.9 ** code


def corner_fc(corner, code):
    return search_fc(code) * {"tt": 1.0, "ss_cold": 1.2, "ss_hot": 0.95, "ff_cold": 0.8, "ss_hot_lowres": 0.9}[corner]


def write_columns(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows))


def write_ac_trim(spec, corner):
    folder = spec / "ac_trim" / corner
    folder.mkdir(parents=True)
    temp, vdd, vddd = CONDITIONS[corner]
    (folder / "header.spice").write_text(f"* {corner}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param vddd={vddd}\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "command.log").write_text(f"trim_code = {CHOSEN[corner]}\nfc_mhz = 1.97\n")
    analyses = [27.0] * 8 + [float(temp)] * 4
    (folder / "ac_trim.log").write_text("".join(f"Doing analysis at TEMP = {value:.6f} and TNOM = 27.000000\n"
                                                for value in analyses))
    for code in range(8):
        write_columns(folder / f"search_{code}.txt", FREQ, butterworth_db(FREQ, search_fc(code)))
        if corner != "tt" and code in {0, 3, 7, CHOSEN[corner]}:
            write_columns(folder / f"corner_{code}.txt", FREQ, butterworth_db(FREQ, corner_fc(corner, code)))
    write_columns(folder / f"range1_{CHOSEN[corner]}.txt", FREQ,
                  butterworth_db(FREQ, corner_fc(corner, CHOSEN[corner]) / RANGE1_RATIO[corner]))
    return folder


def write_noise(spec):
    folder = spec / "noise" / "tt"
    folder.mkdir(parents=True)
    freq = np.geomspace(100, 2e6, 87)
    write_columns(folder / "noise_density.txt", freq, 80e-9 * (1 + 1e4 / freq))
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.log").write_text("No. of Data Rows : 87\nvn_uvrms = 126.622\nsignal_1mhz_db = -0.08\n")
    return folder


def startup_columns(count=200):
    time = np.linspace(0, 34e-6, count)
    level = np.minimum(time / 10e-6, 1)
    return [time, 3.3 * level, time, 1.2 * level, time, 1.4 * level, time, 2.2 * level, time, 2.1 * level]


def write_startup(spec):
    folder = spec / "startup" / "tt"
    folder.mkdir(parents=True)
    write_columns(folder / "startup_ramp.txt", *startup_columns())
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    for corner in CONDITIONS:
        write_ac_trim(spec, corner)
    write_noise(spec)
    write_startup(spec)
    return spec


def make(*args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def legend_texts(figure):
    return [text.get_text() for axes in figure.axes if axes.get_legend() for text in axes.get_legend().get_texts()]


def number_in(text, pattern):
    match = re.search(pattern, text)
    assert match, f"no {pattern} in {text!r}"
    return float(match.group(1))


def three_db(fc):
    """-3.0 dB point of the fifth-order Butterworth response of corner fc."""
    return fc * (10 ** 0.3 - 1) ** 0.1


# CHOSEN CODE
@pytest.mark.parametrize("log", ["command.log", "run.log"])
def test_trim_code_from_log(tmp_path, log):
    (tmp_path / log).write_text("fc_mhz = 1.92139\ntrim_code = 5\nfc_untrimmed_mhz = 1.6\n")
    assert plots.trim_code(tmp_path) == 5


@pytest.mark.parametrize(
    "text, message",
    [
        ("trim_code = 3\ntrim_code = 4\n", "2 lines of trim_code"),
        ("fc_mhz = 1.9\n", "0 lines of trim_code"),
        ("trim_code = 3.5\n", "not a code"),
        ("trim_code = 8\n", "not a code"),
        ("trim_code = three\n", "not a number"),
    ],
)
def test_trim_code_bad_log(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.trim_code(tmp_path)


def test_trim_code_without_log(tmp_path):
    with pytest.raises(plots.PlotError, match="no command.log or run.log"):
        plots.trim_code(tmp_path)


# RESPONSE AT THE CORNER
def test_search_file_at_tt(spec):
    assert plots.corner_file(spec / "ac_trim" / "tt", 3).name == "search_3.txt"


def test_corner_file_elsewhere(spec):
    assert plots.corner_file(spec / "ac_trim" / "ss_hot", 2).name == "corner_2.txt"


def test_no_corner_file_off_tt(spec):
    (spec / "ac_trim" / "ss_hot" / "corner_2.txt").unlink()
    with pytest.raises(plots.PlotError, match="corner_2.txt: no such file"):
        plots.corner_file(spec / "ac_trim" / "ss_hot", 2)


def test_header_without_temperature(spec):
    header = spec / "ac_trim" / "tt" / "header.spice"
    header.write_text(header.read_text().replace(".temp 27", ""))
    with pytest.raises(plots.PlotError, match="no number for temp"):
        plots.corner_file(spec / "ac_trim" / "tt", 3)


def test_code_legend_names_each_corner(spec):
    figure = plots.plot_codes([spec])
    texts = legend_texts(figure)
    for code in range(8):
        assert texts[code].startswith(f"code {code}: ")
        assert number_in(texts[code], r": (\S+) MHz") == pytest.approx(three_db(search_fc(code)) / 1e6, rel=3e-3)
    assert texts[3].endswith(", chosen")
    assert sum(text.endswith(", chosen") for text in texts) == 1


def test_corner_legend_uses_the_chosen_code_at_the_corner(spec):
    figure = plots.plot_corners([spec])
    texts = legend_texts(figure)
    expected = [("tt (3.3 V, 27 C), code 3", search_fc(3)),
                ("ss_hot (3 V, 125 C), code 2", corner_fc("ss_hot", 2)),
                ("ff_cold (3.6 V, -40 C), code 6", corner_fc("ff_cold", 6))]
    for text, (label, fc) in zip([texts[0], texts[2], texts[3]], expected):
        assert text.startswith(label + ": ")
        assert number_in(text, r": (\S+) MHz") == pytest.approx(three_db(fc) / 1e6, rel=3e-3)


def test_range_legend_gives_both_corners_and_their_ratio(spec):
    figure = plots.plot_ranges([spec])
    texts = legend_texts(figure)
    assert len(texts) == 5
    for text, corner in zip(texts, plots.CORNERS):
        assert text.startswith(f"{corner}, code {CHOSEN[corner]}: ")
        fc = corner_fc(corner, CHOSEN[corner])
        found = re.search(r": (\S+) and (\S+) MHz, ratio (\S+)$", text)
        assert found, text
        assert float(found.group(1)) == pytest.approx(three_db(fc) / 1e6, rel=3e-3)
        assert float(found.group(2)) == pytest.approx(three_db(fc / RANGE1_RATIO[corner]) / 1e6, rel=3e-3)
        assert float(found.group(3)) == pytest.approx(RANGE1_RATIO[corner], rel=3e-3)


def test_range_plot_needs_the_range1_response(spec):
    (spec / "ac_trim" / "ss_cold" / "range1_1.txt").unlink()
    with pytest.raises(plots.PlotError, match="range1_1.txt: no such file"):
        plots.plot_ranges([spec])


def test_range_plot_refuses_a_range1_response_at_another_temperature(spec):
    log = spec / "ac_trim" / "ff_cold" / "ac_trim.log"
    log.write_text(log.read_text() + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(plots.PlotError, match="range-1 response ran at 27 C, where the corner is at -40 C"):
        plots.plot_ranges([spec])


def test_corner_response_at_the_wrong_temperature(spec):
    log = spec / "ac_trim" / "ss_hot" / "ac_trim.log"
    log.write_text(log.read_text().replace("TEMP = 125.000000", "TEMP = 27.000000"))
    with pytest.raises(plots.PlotError, match="ran at 27 C, where the corner is at 125 C"):
        plots.plot_corners([spec])


def test_corner_without_analysis_log(spec):
    (spec / "ac_trim" / "ff_cold" / "ac_trim.log").write_text("Circuit: * ac_trim\n")
    with pytest.raises(plots.PlotError, match="no analysis temperature"):
        plots.plot_corners([spec])


def test_codes_need_the_search_conditions(spec):
    header = spec / "ac_trim" / "tt" / "header.spice"
    header.write_text(header.read_text().replace(".temp 27", ".temp 125"))
    with pytest.raises(plots.PlotError, match="did not run at the corner's own conditions"):
        plots.plot_codes([spec])


# NETLIST OF A RUN
def test_netlist_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.netlist_of(tmp_path) == "transistors, schematic blocks with the extracted gmcell"


def test_netlist_extracted_blocks(tmp_path):
    text = EXTRACTED + "* bias, extracted by the project\n.subckt bias a b\n.ends\n" \
        + "* capbank_c3, extracted by the project\n.subckt capbank_c3 p m\n.ends\n"
    (tmp_path / "cells.spice").write_text(text)
    assert plots.netlist_of(tmp_path) == "transistors, schematic blocks with the extracted gmcell, banks and bias"


def test_netlist_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.netlist_of(tmp_path) == "transistors, every block schematic"


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("* levelup\n.subckt levelup a b\n.ends\n", "no gmcell")])
def test_netlist_unknown(tmp_path, text, message):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.netlist_of(tmp_path)


def test_later_spec_folder_is_searched(tmp_path, spec):
    first = tmp_path / "first"
    write_noise(first)
    assert plots.run_folder([first, spec], "ac_trim", "tt") == spec / "ac_trim" / "tt"
    assert plots.run_folder([first, spec], "noise", "tt") == first / "noise" / "tt"
    with pytest.raises(plots.PlotError, match="no run of model at tt"):
        plots.run_folder([first, spec], "model", "tt")


# NOISE AND START-UP
def test_noise_total_from_log(spec):
    assert plots.read_figure(spec / "noise" / "tt", "vn_uvrms") == 126.622


def test_negative_density(tmp_path):
    write_columns(tmp_path / "noise_density.txt", [100, 200, 400], [1e-7, -1e-7, 1e-7])
    with pytest.raises(plots.PlotError, match="must be positive"):
        plots.read_density(tmp_path / "noise_density.txt")


def test_startup_columns(tmp_path):
    write_columns(tmp_path / "startup_ramp.txt", *startup_columns())
    wave = plots.read_startup(tmp_path / "startup_ramp.txt")
    ends = {name: wave[name][-1] for name in ("vdd", "bias_ok", "vcm", "outp", "outn")}
    assert ends == pytest.approx({"vdd": 3.3, "bias_ok": 1.2, "vcm": 1.4, "outp": 2.2, "outn": 2.1})
    assert wave["time"][-1] == pytest.approx(34e-6)


def test_startup_time_columns_differ(tmp_path):
    columns = startup_columns()
    columns[6] = columns[6] * 1.001
    write_columns(tmp_path / "startup_ramp.txt", *columns)
    with pytest.raises(plots.PlotError, match="time column 7 differs"):
        plots.read_startup(tmp_path / "startup_ramp.txt")


def test_startup_five_columns(tmp_path):
    write_columns(tmp_path / "startup_ramp.txt", *startup_columns()[:5])
    with pytest.raises(plots.PlotError, match="5 columns where 10"):
        plots.read_startup(tmp_path / "startup_ramp.txt")


# MODEL AGAINST TRANSISTORS
def test_difference_on_another_grid():
    model_freq = np.geomspace(1e4, 2e7, 67)
    freq = np.geomspace(2e4, 1e7, 29)
    difference = plots.difference_db((model_freq, 0.5 - 0.1 * np.log10(model_freq)), (freq, -0.1 * np.log10(freq)))
    assert difference == pytest.approx(np.full(freq.size, 0.5), abs=1e-9)


def test_difference_needs_the_model_to_cover(cases):
    freq = np.geomspace(1e4, 2e7, 10)
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.difference_db((freq[:-1], np.zeros(9)), (freq, np.zeros(10)))


def test_model_legend(cases):
    figure = plots.plot_model([cases / "plots_spec"])
    texts = [text for text in legend_texts(figure) if "model" in text]
    assert [text.split(",")[0] for text in texts] == ["code 0", "code 3", "code 7"]
    errors = [number_in(text, r"fc (\S+)%") for text in texts]
    assert errors == pytest.approx([1.0, 0.0, -2.0], abs=0.2)


# WHOLE SCRIPT
def test_every_plot(spec, cases, tmp_path):
    out = tmp_path / "plots"
    result = make(spec, cases / "plots_spec", out)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == sorted(f"{name}.png" for name in plots.PLOTS)
    for path in out.iterdir():
        assert path.stat().st_size < 60_000
        with Image.open(path) as image:
            assert image.size == (800, 500)
            description = image.text["Description"]
        assert description.startswith("Generated by doc/plots.py from ")
        assert "extracted gmcell" in description
    with Image.open(out / "response_corners.png") as image:
        assert f"{spec}/ac_trim/ at tt, ss_cold, ss_hot, ff_cold, ss_hot_lowres" in image.text["Description"]
    with Image.open(out / "model_vs_transistors.png") as image:
        assert "alrif_model (model_code*.txt) against transistors" in image.text["Description"]


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda spec: (spec / "ac_trim" / "tt" / "search_4.txt").unlink(), "search_4.txt: no such file"),
        (lambda spec: (spec / "ac_trim" / "ff_cold" / "corner_6.txt").write_text(" 1e4 -0.1\n 2e4 abc\n"),
         "corner_6.txt:2: not a number"),
        (lambda spec: (spec / "noise" / "tt" / "run.log").write_text("vn_uvrms = nan\n"), "not a number"),
        (lambda spec: (spec / "startup" / "tt" / "startup_ramp.txt").write_text(""), "no data"),
    ],
)
def test_bad_input_writes_nothing(spec, tmp_path, damage, message):
    damage(spec)
    out = tmp_path / "plots"
    result = make(spec, out, "--only", "response_codes,response_corners,noise_density,startup")
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_run_label_in_caption(spec, cases, tmp_path):
    out = tmp_path / "plots"
    result = make(spec, cases / "plots_spec", out, "--only", "model_vs_transistors", "--run", "CI run of abc1234")
    assert result.returncode == 0, result.stderr
    with Image.open(out / "model_vs_transistors.png") as image:
        assert image.text["Description"].startswith("Generated by doc/plots.py from the CI run of abc1234, ")


def test_unknown_plot(spec, tmp_path):
    result = make(spec, tmp_path, "--only", "bode")
    assert result.returncode != 0
    assert "unknown plot bode" in result.stderr

# A memoryless stand-in for alrif_model: the differential output is x + k x^3
# of the differential input x, and bias_ok follows en.
STUB = """\
`timescale 1ns / 1ps
module alrif_model #(parameter real STEP_NS = 1.0) (
  input real vdd, input real inp, input real inn, output real outp, output real outn,
  input logic en, input logic [2:0] trim, input logic range, output logic bias_ok
);
  real x;
  always @(inp or inn) begin
    x = inp - inn;
    outp = 1.5 + (x + {cubic} * x * x * x) / 2.0;
    outn = 1.5 - (x + {cubic} * x * x * x) / 2.0;
  end
  always @(en) bias_ok = en;
endmodule
"""


def stub_binary(tmp_path, cubic):
    model = tmp_path / "stub.sv"
    model.write_text(STUB.format(cubic=cubic))
    return thd_model.compile_bench(tmp_path, model)


def thd_case(tmp_path, code=3):
    parameters = tmp_path / "alrif.params"
    parameters.write_text("cell_gm_us = 50\n")
    return {"corner": "tt", "parameters": parameters, "vdd": 3.3, "code": code}


# MODEL THD BENCH AND RECORD
def test_amplitude_is_peak_to_peak_differential(tmp_path):
    binary = stub_binary(tmp_path, 0.0)
    time, value = thd_model.simulate(binary, tmp_path, thd_case(tmp_path), 200e3, 0.3, 1000, 5000)
    assert value.max() - value.min() == pytest.approx(0.3, rel=1e-4)
    assert time[-1] - time[0] == pytest.approx(5e-6, rel=1e-9)


def test_cubic_distortion(tmp_path):
    binary = stub_binary(tmp_path, 0.5)
    peak = 0.15
    fundamental = peak + 3 * 0.5 * peak**3 / 4
    third = 0.5 * peak**3 / 4
    thd = thd_model.thd_of(binary, tmp_path, thd_case(tmp_path), 1e6, 0.3, 1000, 5000)
    assert thd == pytest.approx(20 * math.log10(third / fundamental), abs=0.05)


def test_model_failure(tmp_path):
    binary = stub_binary(tmp_path, 0.0)
    with pytest.raises(thd_model.ThdError, match="give \\+code=0..7"):
        thd_model.simulate(binary, tmp_path, thd_case(tmp_path, code=9), 200e3, 0.3, 1000, 5000)


def test_missing_model(tmp_path):
    with pytest.raises(thd_model.ThdError, match="no such file"):
        thd_model.compile_bench(tmp_path, tmp_path / "alrif_model.sv")


@pytest.mark.parametrize("freq, periods", [(200e3, 4), (1e6, 20), (1.5e6, 30)])
def test_record_periods(freq, periods):
    assert thd_model.record_periods(freq) == periods


def test_record_not_whole_periods():
    with pytest.raises(thd_model.ThdError, match="not a whole number of periods"):
        thd_model.record_periods(1.2345e6)


# MODEL THD CORNERS
def write_model_params(spec, corner, vdd, params=True):
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n.param vdd={vdd}\n.param vddd=1.2\n")
    if params:
        (folder / "alrif.params").write_text("cell_gm_us = 50\n")


def write_trim_run(spec, corner, code):
    folder = spec / "ac_trim" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"trim_code = {code}\n")


def test_corners_with_parameters(tmp_path):
    write_model_params(tmp_path, "tt", 3.3)
    write_model_params(tmp_path, "ss_hot", 3.0)
    write_model_params(tmp_path, "ff_cold", 3.6, params=False)
    write_trim_run(tmp_path, "tt", 3)
    write_trim_run(tmp_path, "ss_hot", 1)
    cases = thd_model.corners_with_parameters([tmp_path])
    assert [(c["corner"], c["vdd"], c["code"]) for c in cases] == [("tt", 3.3, 3), ("ss_hot", 3.0, 1)]


def test_corner_without_trim_run(tmp_path):
    write_model_params(tmp_path, "ss_cold", 3.0)
    with pytest.raises(thd_model.ThdError, match="ss_cold: no run of ac_trim at ss_cold"):
        thd_model.corners_with_parameters([tmp_path])


def test_no_parameter_file(tmp_path):
    write_model_params(tmp_path, "tt", 3.3, params=False)
    with pytest.raises(thd_model.ThdError, match="no model/CORNER/alrif.params"):
        thd_model.corners_with_parameters([tmp_path])


# MODEL THD TABLE
def test_markdown_rows(tmp_path):
    cases = [{"corner": "tt", "code": 3, "model": tmp_path / "model" / "tt", "trim": tmp_path / "ac_trim" / "tt"}]
    results = {("tt", freq, amplitude): -40.0 - 10 * index - 100 * amplitude
               for index, freq in enumerate(thd_model.FREQUENCIES_HZ) for amplitude in thd_model.AMPLITUDES_VPP}
    lines = thd_model.markdown(cases, results).splitlines()
    assert lines[0].startswith("Generated by doc/thd_model.py from ")
    assert f"{tmp_path}/model/ (parameters) and {tmp_path}/ac_trim/ (trim codes) at tt." in lines[0]
    assert "Every figure is the model's" in lines[0]
    assert "| tt | 3 | 0.2 MHz | -50.0 | -60.0 | -70.0 | -80.0 | -90.0 | -100.0 |" in lines
    assert "| tt | 3 | 1.5 MHz | -70.0 | -80.0 | -90.0 | -100.0 | -110.0 | -120.0 |" in lines
