#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ac_trim import CIRCUIT, Simulator
from meas.corner import corner_hz
from meas.ngspice import format_figure, read_wrdata
from meas.step_response import dc_gain_db, step_gain
from model_params import make_parameter_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "alrif_model.sv", ROOT / "model" / "alrif_model_step.sv"]
CODES = [3, 0, 7]
STEP_V = 1.0e-3
SWEEP = "ac dec 100 10k 20meg"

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
        CIRCUIT.format(root=ROOT, cscale=1, dcm=0),
        ".option method=gear klu",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")


def transistor_responses(folder, header, netlist):
    deck = folder / "transistors.spice"
    write_transistor_deck(deck, header, netlist)
    simulator = Simulator(folder, deck)
    try:
        return {code: simulator.response(code, "transistors_ac", sweep=SWEEP) for code in CODES}
    finally:
        simulator.close()


def run_icarus(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=log.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"model: {command[0]} stopped with code {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SystemExit(f"model: {command[0]} failed: {line.strip()}, see {log}")


def model_records(folder, parameters, vdd, codes=CODES):
    """Step response of the model at each code, as (time, output) rows."""
    binary = folder / "alrif_model.vvp"
    run_icarus(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], folder / "iverilog.log")
    records = {}
    for code in codes:
        record = folder / f"model_step_code{code}.txt"
        record.unlink(missing_ok=True)
        run_icarus(
            ["vvp", "-n", str(binary), f"+alrif_params={parameters}", f"+vdd={vdd}", f"+code={code}",
             f"+record={record}"],
            folder / f"model_code{code}.log",
        )
        try:
            records[code] = read_wrdata(record, 2)
        except ValueError as error:
            raise SystemExit(f"model: {error}") from None
    return records


def model_gains(records, transistors):
    """The model's gain in dB on the transistors' frequencies, at each code."""
    try:
        return {
            code: step_gain(record[:, 0], record[:, 1], 0.0, STEP_V, transistors[code][0])
            for code, record in records.items()
        }
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None


def error_pct(model, transistors):
    return abs(100 * (model - transistors) / transistors)


def compare(records, transistors):
    """Figures of the model against the transistors; code 3 is the main one."""
    gains = model_gains(records, transistors)
    try:
        corners = {code: (corner_hz(transistors[code][0], gain), corner_hz(*transistors[code])) for code, gain in gains.items()}
        model_dc = dc_gain_db(records[3][:, 0], records[3][:, 1], 0.0, STEP_V)
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None

    figures = {
        "fc_mhz": corners[3][0] / 1e6,
        "transistor_fc_mhz": corners[3][1] / 1e6,
        "fc_err_pct": error_pct(*corners[3]),
    }
    for code in sorted(set(corners) - {3}):
        figures[f"fc_err_code{code}_pct"] = error_pct(*corners[code])
        figures[f"fc_code{code}_mhz"] = corners[code][0] / 1e6
        figures[f"transistor_fc_code{code}_mhz"] = corners[code][1] / 1e6
    figures["dc_gain_db"] = model_dc
    figures["transistor_dc_gain_db"] = float(transistors[3][1][0])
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
    for code, gain in model_gains(records, transistors).items():
        write_response(folder / f"model_code{code}.txt", transistors[code][0], gain)
        write_response(folder / f"transistors_code{code}.txt", *transistors[code])
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
