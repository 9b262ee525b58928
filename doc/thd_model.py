#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import plots
from meas.ngspice import read_wrdata
from meas.spectrum import thd_db

GENERATOR = "doc/thd_model.py"
MODEL = ROOT / "model" / "alrif_model.sv"
FREQUENCIES_HZ = (200e3, 1e6, 1.5e6)
AMPLITUDES_VPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
STEP_NS = 1.0
SETTLE_NS = 20000.0
RECORD_NS = 20000.0
DECIMATE = 5
JOBS = 2

# Lines of Icarus's output that void a run.
FAILURE = re.compile(r"^\s*(FATAL|ERROR)\b|error:", re.IGNORECASE)

# The inputs change half a step after each update of the model, so no
# assignment races the model's own loop.
BENCH = """\
// Differential sine into alrif_model, recording outp - outn after a settling time.
`timescale 1ns / 1ps

module alrif_model_sine;

  parameter real STEP_NS = 1.0;
  parameter real START_LIMIT_NS = 1.0e5;      // bias_ok must rise within this time
  parameter int DECIMATE = 5;                 // model steps per recorded sample

  real vdd = 0.0;
  real inp = 0.0;
  real inn = 0.0;
  real outp, outn;
  logic en = 1'b0;
  logic [2:0] trim;
  logic range = 1'b0;
  logic bias_ok;

  alrif_model #(.STEP_NS(STEP_NS)) model (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .en(en), .trim(trim), .range(range), .bias_ok(bias_ok)
  );

  initial begin : drive
    string path;
    real supply, freq, amplitude, settle_ns, record_ns, offset, t;
    int code, file, settle, count;

    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "alrif_model_sine: give +vdd=VOLTS");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "alrif_model_sine: give +code=0..7");
    if (!$value$plusargs("freq=%f", freq) || freq <= 0.0) $fatal(1, "alrif_model_sine: give +freq=HZ");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "alrif_model_sine: give +amplitude=VPP");
    if (!$value$plusargs("settle_ns=%f", settle_ns)) $fatal(1, "alrif_model_sine: give +settle_ns=NS");
    if (!$value$plusargs("record_ns=%f", record_ns)) $fatal(1, "alrif_model_sine: give +record_ns=NS");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "alrif_model_sine: give +record=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "alrif_model_sine: cannot write %s", path);

    // POWER-UP
    trim = code[2:0];
    vdd = supply;
    #(10.0 * STEP_NS) en = 1'b1;
    fork
      wait (bias_ok === 1'b1);
      #(START_LIMIT_NS);
    join_any
    if (bias_ok !== 1'b1) $fatal(1, "alrif_model_sine: bias_ok did not rise within %0g ns", START_LIMIT_NS);

    // SINE AND RECORD
    offset = (($realtime / STEP_NS) - $floor($realtime / STEP_NS)) * STEP_NS;
    #(1.5 * STEP_NS - offset);
    settle = $rtoi(settle_ns / STEP_NS + 0.5);
    count = settle + $rtoi(record_ns / STEP_NS + 0.5) + 1;
    for (int n = 0; n < count; n++) begin
      t = n * STEP_NS * 1.0e-9;
      inp = amplitude / 4.0 * $sin(2.0 * 3.14159265358979323846 * freq * t);
      inn = -inp;
      if (n >= settle && (n - settle) % DECIMATE == 0)
        $fdisplay(file, "%.9e %.15e", t, outp - outn);
      #(STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
"""


class ThdError(Exception):
    pass


# CORNERS AND THEIR RUNS
def corners_with_parameters(specs):
    """Every corner with a parameter file of the model bench, and its trim code from ac_trim."""
    found = []
    for corner in plots.CORNERS:
        try:
            model = plots.run_folder(specs, "model", corner)
        except plots.PlotError:
            continue
        parameters = model / "alrif.params"
        if not parameters.is_file():
            continue
        try:
            header = plots.read_header(model)
            trim = plots.run_folder(specs, "ac_trim", corner)
            code = plots.trim_code(trim)
        except plots.PlotError as error:
            raise ThdError(f"{corner}: {error}") from None
        found.append({"corner": corner, "parameters": parameters.resolve(), "vdd": header["vdd"], "code": code,
                      "model": model, "trim": trim})
    if not found:
        raise ThdError(f"no model/CORNER/alrif.params in {', '.join(plots.shown(spec) for spec in specs)}")
    return found


def record_periods(freq, record_ns=RECORD_NS):
    periods = round(freq * record_ns * 1e-9)
    if periods < 1 or abs(periods / freq - record_ns * 1e-9) > 1e-12:
        raise ThdError(f"{record_ns:g} ns is not a whole number of periods at {freq:g} Hz")
    return periods


# SIMULATION
def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=log.parent, stdout=output, stderr=subprocess.STDOUT)
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise ThdError(f"{command[0]} failed: {line.strip()}, see {plots.shown(log)}")
    if result.returncode != 0:
        raise ThdError(f"{command[0]} stopped with code {result.returncode}, see {plots.shown(log)}")


def compile_bench(work, model=MODEL):
    if not Path(model).is_file():
        raise ThdError(f"{plots.shown(model)}: no such file")
    bench = work / "alrif_model_sine.sv"
    bench.write_text(BENCH)
    binary = work / "alrif_model_sine.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(model), str(bench)], work / "iverilog.log")
    return binary


def simulate(binary, work, case, freq, amplitude, settle_ns=SETTLE_NS, record_ns=RECORD_NS):
    name = f"{case['corner']}_{freq / 1e3:g}k_{amplitude * 1e3:g}m"
    record = work / f"{name}.txt"
    record.unlink(missing_ok=True)
    run(["vvp", "-n", str(binary), f"+alrif_params={case['parameters']}", f"+vdd={case['vdd']}",
         f"+code={case['code']}", f"+freq={freq}", f"+amplitude={amplitude}", f"+settle_ns={settle_ns}",
         f"+record_ns={record_ns}", f"+record={record}"], work / f"{name}.log")
    try:
        data = read_wrdata(record, 2)
    except ValueError as error:
        raise ThdError(str(error)) from None
    return data[:, 0], data[:, 1]


def thd_of(binary, work, case, freq, amplitude, settle_ns=SETTLE_NS, record_ns=RECORD_NS):
    periods = record_periods(freq, record_ns)
    time, value = simulate(binary, work, case, freq, amplitude, settle_ns, record_ns)
    try:
        return thd_db(time, value, freq, periods)
    except ValueError as error:
        raise ThdError(f"{case['corner']}, {freq:g} Hz, {amplitude:g} Vpp: {error}") from None


# OUTPUT
def source_line(cases):
    models = {plots.shown(case["model"].parent) for case in cases}
    trims = {plots.shown(case["trim"].parent) for case in cases}
    if len(models) == 1 and len(trims) == 1:
        corners = ", ".join(case["corner"] for case in cases)
        runs = f"{models.pop()}/ (parameters) and {trims.pop()}/ (trim codes) at {corners}"
    else:
        runs = (f"{plots.describe([case['model'] for case in cases])} (parameters) and "
                f"{plots.describe([case['trim'] for case in cases])} (trim codes)")
    run = f"the {plots.RUN['label']}, " if plots.RUN["label"] else ""
    return f"Generated by {GENERATOR} from {run}{runs}. Every figure is the model's (alrif_model), not the transistors'."


def markdown(cases, results):
    lines = [
        source_line(cases),
        "",
        "# THD of the model against amplitude",
        "",
        "We drive alrif_model with a differential sine at each corner's supply and trimmed code and take "
        f"harmonics 2 to 9 over the last {RECORD_NS / 1e3:g} us, after {SETTLE_NS / 1e3:g} us of settling. "
        "The amplitude is peak to peak, differential, at the input, and THD is given in dBc. "
        "The specification's THD row is judged on transistors by the thd bench, so these figures gate nothing.",
        "",
        "| Corner | Code | Frequency | " + " | ".join(f"{a * 1e3:g} mVpp" for a in AMPLITUDES_VPP) + " |",
        "|---|---|---|" + "---|" * len(AMPLITUDES_VPP),
    ]
    for case in cases:
        for freq in FREQUENCIES_HZ:
            values = " | ".join(f"{results[case['corner'], freq, a]:.1f}" for a in AMPLITUDES_VPP)
            lines.append(f"| {case['corner']} | {case['code']} | {freq / 1e6:g} MHz | {values} |")
    return "\n".join(lines) + "\n"


def figure_of(cases, results):
    figure = plots.plt.figure(figsize=plots.SIZE_IN, dpi=plots.DPI)
    axes = figure.subplots(1, len(FREQUENCIES_HZ), sharey=True)
    amplitudes = np.array(AMPLITUDES_VPP) * 1e3
    for panel, freq in zip(axes, FREQUENCIES_HZ):
        for case, color in zip(cases, plots.plt.cm.tab10.colors):
            values = [results[case["corner"], freq, a] for a in AMPLITUDES_VPP]
            panel.plot(amplitudes, values, color=color, marker="o", markersize=3, linewidth=1.0,
                       label=f"{case['corner']}, code {case['code']}")
        panel.set_title(f"{freq / 1e6:g} MHz", fontsize=10)
        panel.set_xlabel("Input (mVpp differential)")
        panel.grid(True, color="0.88", linewidth=0.6)
    axes[0].set_ylabel("THD (dBc)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle("THD of the model against amplitude", fontsize=11)
    text = source_line(cases)
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)
    figure.alrif_caption = text
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the real-number model against amplitude")
    parser.add_argument("spec", nargs="+", help="spec folders of the runs, searched in order for BENCH/CORNER")
    parser.add_argument("--markdown", default=str(ROOT / "doc" / "thd_model.md"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "plots" / "thd_model.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "plots" / "thd"))
    parser.add_argument("--run", default="", help="the run named in the table and the caption")
    args = parser.parse_args(argv)
    plots.RUN["label"] = args.run

    try:
        cases = corners_with_parameters(args.spec)
        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        binary = compile_bench(work)
        jobs = [(case, freq, amplitude) for case in cases for freq in FREQUENCIES_HZ for amplitude in AMPLITUDES_VPP]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            values = list(pool.map(lambda job: thd_of(binary, work, *job), jobs))
    except ThdError as error:
        raise SystemExit(f"thd_model: {error}") from None
    results = {(case["corner"], freq, amplitude): value for (case, freq, amplitude), value in zip(jobs, values)}

    Path(args.markdown).write_text(markdown(cases, results))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    plots.save(figure_of(cases, results), args.png, GENERATOR, bottom=0.18)
    print(f"{plots.shown(args.markdown)}: {len(cases)} corners, {len(jobs)} runs")
    print(f"{plots.shown(args.png)}: {Path(args.png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
