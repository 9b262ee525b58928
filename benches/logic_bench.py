#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_params import make_parameter_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "alrif_ctrl.sv", ROOT / "model" / "alrif_model.sv", ROOT / "benches" / "logic_bench.sv"]
TOP = "logic_bench"
COUNTS = ("checks", "failures", "unknown_outputs")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"logic_bench: {name} is not set")
    return value


def parse_summary(text):
    """Counts from the testbench's summary, which must be complete and agree with its FAIL lines."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^logic_bench: {name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"summary line {name} is printed {len(found)} times where once is expected")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"summary line {name} is not a count: '{found[0].strip()}'")
        counts[name] = int(found[0])
    if not re.search(r"^logic_bench: done$", text, re.MULTILINE):
        raise ValueError("the testbench did not finish its sequences")
    if counts["checks"] == 0:
        raise ValueError("the testbench made no checks")
    listed = len(re.findall(r"^logic_bench: FAIL ", text, re.MULTILINE))
    if listed != counts["failures"]:
        raise ValueError(f"the summary counts {counts['failures']} failures, the log lists {listed}")
    return counts


def run(command, folder, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def run_testbench(folder, parameters):
    """Compile and run the testbench in folder, and return its log."""
    binary = folder / "logic_bench.vvp"
    binary.unlink(missing_ok=True)
    code, text = run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, SOURCES)], folder, folder / "compile.log"
    )
    if code != 0 or not binary.is_file():
        sys.stderr.write(text)
        raise SystemExit(f"logic_bench: iverilog stopped with code {code}, see {folder / 'compile.log'}")

    code, text = run(["vvp", "-n", str(binary), f"+alrif_params={parameters}"], folder, folder / "logic_bench.log")
    for line in text.splitlines():
        if line.startswith("logic_bench: FAIL"):
            print(line, file=sys.stderr)
    if code != 0:
        raise SystemExit(f"logic_bench: vvp stopped with code {code}, see {folder / 'logic_bench.log'}")
    return text


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")

    # MODEL PARAMETERS FROM THE BLOCKS
    parameters = make_parameter_file(folder / "model_params", header, netlist)

    # TESTBENCH
    text = run_testbench(folder, parameters)
    try:
        counts = parse_summary(text)
    except ValueError as error:
        raise SystemExit(f"logic_bench: {error}, see {folder / 'logic_bench.log'}") from None

    for name in COUNTS:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
