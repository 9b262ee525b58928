#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ac_trim import Simulator
from meas.corner import corner_hz
from meas.ngspice import format_figure, read_wrdata
from meas.step_response import dc_gain_db, step_gain
from model_params import make_parameter_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "alrif_model.sv", ROOT / "model" / "alrif_model_step.sv"]
CASES = [(0, 3), (0, 0), (0, 7), (1, 0), (1, 3), (1, 7)]   # (range, code), the first is the main one
STEP_V = 1.0e-3
SWEEP = "ac dec 100 10k 20meg"

CIRCUIT = """
.include {root}/cells/gyrator.spice
.include {root}/cells/alrif.spice
.include {root}/benches/fixture.spice
.include {root}/benches/hints.spice
.param code=3
.param range=0
Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture acin=1 code={{code}} range={{range}} powered=1
"""

# Lines of Icarus's output that void a run.
FAILURE = re.compile(r"^\s*(FATAL|ERROR)\b|error:", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def write_transistor_deck(path, header, netlist):
    deck = [
        "* Alrif AC response at the corner, for the model bench",
        header.rstrip("\n"),
        f".include {netlist}",
        CIRCUIT.format(root=ROOT),
        ".option method=gear klu",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")


def transistor_responses(folder, header, netlist, cases=CASES):
    deck = folder / "transistors.spice"
    write_transistor_deck(deck, header, netlist)
    simulator = Simulator(folder, deck)
    responses = {}
    try:
        for doubled in sorted({doubled for doubled, _ in cases}):
            simulator.set(f"alterparam range={doubled}")
            for code in [code for other, code in cases if other == doubled]:
                responses[doubled, code] = simulator.response(code, f"transistors_range{doubled}_ac", sweep=SWEEP)
    finally:
        simulator.close()
    return responses


def run_icarus(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=log.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"model: {command[0]} stopped with code {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SystemExit(f"model: {command[0]} failed: {line.strip()}, see {log}")


def case_name(doubled, code):
    return f"range{doubled}_code{code}"


def model_records(folder, parameters, vdd, cases=CASES):
    """Step response of the model at each range and code, as (time, output) rows."""
    binary = folder / "alrif_model.vvp"
    run_icarus(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], folder / "iverilog.log")
    records = {}
    for doubled, code in cases:
        record = folder / f"model_step_{case_name(doubled, code)}.txt"
        record.unlink(missing_ok=True)
        run_icarus(
            ["vvp", "-n", str(binary), f"+alrif_params={parameters}", f"+vdd={vdd}", f"+code={code}",
             f"+range={doubled}", f"+record={record}"],
            folder / f"model_{case_name(doubled, code)}.log",
        )
        try:
            records[doubled, code] = read_wrdata(record, 2)
        except ValueError as error:
            raise SystemExit(f"model: {error}") from None
    return records


def model_gains(records, transistors):
    """The model's gain in dB on the transistors' frequencies, at each range and code."""
    if set(records) != set(transistors):
        raise SystemExit(f"model: the model ran {sorted(records)}, the transistors {sorted(transistors)}")
    try:
        return {
            case: step_gain(record[:, 0], record[:, 1], 0.0, STEP_V, transistors[case][0])
            for case, record in records.items()
        }
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None


def error_pct(model, transistors):
    return abs(100 * (model - transistors) / transistors)


def compare(records, transistors):
    """Figures of the model against the transistors; range 0 at code 3 is the main
    one, and range 1 gives the worst of its codes as well."""
    if (0, 3) not in records:
        raise SystemExit("model: no run at range 0 and code 3")
    gains = model_gains(records, transistors)
    try:
        corners = {
            case: (corner_hz(transistors[case][0], gain), corner_hz(*transistors[case])) for case, gain in gains.items()
        }
        model_dc = dc_gain_db(records[0, 3][:, 0], records[0, 3][:, 1], 0.0, STEP_V)
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None

    figures = {
        "fc_mhz": corners[0, 3][0] / 1e6,
        "transistor_fc_mhz": corners[0, 3][1] / 1e6,
        "fc_err_pct": error_pct(*corners[0, 3]),
    }
    for doubled, code in sorted(set(corners) - {(0, 3)}):
        label = f"code{code}" if doubled == 0 else f"range1_code{code}"
        figures[f"fc_err_{label}_pct"] = error_pct(*corners[doubled, code])
        figures[f"fc_{label}_mhz"] = corners[doubled, code][0] / 1e6
        figures[f"transistor_fc_{label}_mhz"] = corners[doubled, code][1] / 1e6
    range1 = [error_pct(*corners[case]) for case in corners if case[0] == 1]
    if range1:
        figures["fc_err_range1_pct"] = max(range1)
    figures["dc_gain_db"] = model_dc
    figures["transistor_dc_gain_db"] = float(transistors[0, 3][1][0])
    figures["dc_gain_err_db"] = abs(figures["dc_gain_db"] - figures["transistor_dc_gain_db"])
    return figures


def write_response(path, freq, gain):
    path.write_text("".join(f"{f:.6e} {g:.6f}\n" for f, g in zip(freq, gain)))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    # BLOCK SIMULATIONS AND THE MODEL
    parameters = make_parameter_file(folder, header, netlist)
    records = model_records(folder, parameters, vdd)

    # TRANSISTORS AT THE CORNER
    transistors = transistor_responses(folder, header, netlist)

    # COMPARISON AND THE DATASHEET'S CURVES
    figures = compare(records, transistors)
    for (doubled, code), gain in model_gains(records, transistors).items():
        label = f"code{code}" if doubled == 0 else f"range1_code{code}"
        write_response(folder / f"model_{label}.txt", transistors[doubled, code][0], gain)
        write_response(folder / f"transistors_{label}.txt", *transistors[doubled, code])
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
