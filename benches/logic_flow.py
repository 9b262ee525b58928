#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "alrif_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LEVELUP_TEMP = 27
PROBE_HZ = 1.0e6

# A worst slack this large means that no constrained path was found.
UNCONSTRAINED_NS = 1.0e6

# Largest difference between the corner report and the flow's own metrics,
# which print more digits.
METRIC_TOLERANCE_NS = 1.0e-3

# Lines of ngspice's output that void a run.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|no such command",
    re.IGNORECASE | re.MULTILINE,
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Both input levels are probed, because the gate capacitance of the input
# inverter and the latch pull-downs differ between them. Each shifter drives
# the 2 pF of the levelshift bench, so the latch holds its state.
LEVELUP_DECK = """* Input capacitance of the levelup cell
{header}
.include {netlist}

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vddd}}

* SHIFTERS AT EACH INPUT LEVEL
Vlow low 0 dc 0 ac 1
Xlow low low_out low_outb vddd vdd 0 levelup
Clow_out low_out 0 2p
Clow_outb low_outb 0 2p
Vhigh high 0 dc {{vddd}} ac 1
Xhigh high high_out high_outb vddd vdd 0 levelup
Chigh_out high_out 0 2p
Chigh_outb high_outb 0 2p

.control
save i(Vlow) i(Vhigh)
ac lin 1 {probe} {probe}
let cin_low = -imag(i(Vlow))/(2*pi*{probe})*1e15
let cin_high = -imag(i(Vhigh))/(2*pi*{probe})*1e15
echo "cin_low_ff = $&cin_low"
echo "cin_high_ff = $&cin_high"
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"logic_flow: {name} is not set")
    return value


# LEVEL SHIFTER LOAD
def levelup_header(text, temp=LEVELUP_TEMP):
    lines, found = [], False
    for line in text.splitlines():
        if re.match(r"^\.temp\s", line):
            line, found = f".temp {temp}", True
        lines.append(line)
    if not found:
        raise ValueError("header has no .temp line")
    return "\n".join(lines)


def parse_levelup_log(text):
    """Input capacitance of the levelup in fF, the larger of its two input levels."""
    failure = FAILURE.search(text)
    if failure:
        raise ValueError(f"ngspice failed: {failure.group(0).strip()}")
    values = {}
    for name in ("cin_low_ff", "cin_high_ff"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} is printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"{name} is not a number: {found[0]}")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {found[0]} is not a positive capacitance")
        values[name] = value
    return max(values.values())


def levelup_capacitance(folder, header, netlist):
    deck = folder / "levelup_cin.spice"
    deck.write_text(LEVELUP_DECK.format(header=levelup_header(header), netlist=netlist, probe=f"{PROBE_HZ:g}"))
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300
    )
    output = result.stdout + result.stderr
    (folder / "levelup_cin.log").write_text(output)
    if result.returncode != 0:
        raise SystemExit(f"logic_flow: ngspice stopped with code {result.returncode}, see {folder / 'levelup_cin.log'}")
    try:
        return parse_levelup_log(output)
    except ValueError as error:
        raise SystemExit(f"logic_flow: levelup run: {error}, see {folder / 'levelup_cin.log'}") from None


# FLOW REPORTS
def parse_corner_slack(text):
    """Worst slack in ns by corner and check, from the corner report of flow/corner_slack.tcl."""
    slack = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (\w+)_slack_ns ({NUMBER})", line.strip())
        if not match:
            raise ValueError(f"corner report:{number}: cannot read '{line.strip()}'")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"corner report:{number}: unknown corner or check in '{line.strip()}'")
        if (corner, check) in slack:
            raise ValueError(f"corner report:{number}: {check} at {corner} is given twice")
        if abs(value) >= UNCONSTRAINED_NS:
            raise ValueError(f"corner report:{number}: {check} at {corner} has no constrained path")
        slack[corner, check] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ValueError(f"corner report has no {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


def check_against_metrics(slack, metrics):
    """The worst of the corner report must be the flow's own worst slack."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise ValueError(f"flow metrics have no {key}")
        value = metrics[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"flow metrics: {key} is not a number: {value!r}")
        if abs(worst_slack(slack, check) - value) > METRIC_TOLERANCE_NS:
            raise ValueError(f"corner report gives {check} slack {worst_slack(slack, check)} ns, the flow's metrics {value} ns")


def parse_route_violations(log, drc_report):
    """Violations left by the detailed router: its last count, which the DRC report must repeat."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ValueError("route log: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("route log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ValueError(f"route log counts {count} violations, the DRC report lists {listed}")
    return count


def read_report(path):
    if not path.is_file():
        raise SystemExit(f"logic_flow: {path} is missing")
    return path.read_text()


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")

    # LOAD OF EN, TRIM AND RANGE
    cin_ff = levelup_capacitance(folder, header, netlist)

    # FLOW
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(
            [str(FLOW_SCRIPT), str(work), f"{cin_ff * 1e-3:.6f}"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise SystemExit(f"logic_flow: the flow stopped with code {result.returncode}, see {folder / 'flow.log'}")

    # REPORTS
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        slack = parse_corner_slack(read_report(reports / "6_corner_slack.rpt"))
        metrics = json.loads(read_report(logs / "6_report.json"))
        check_against_metrics(slack, metrics)
        violations = parse_route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    except (ValueError, json.JSONDecodeError) as error:
        raise SystemExit(f"logic_flow: {error}") from None

    print(f"levelup_cin_ff = {cin_ff:.6g}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.6g}")
    print(f"setup_slack_ns = {worst_slack(slack, 'setup'):.6g}")
    print(f"hold_slack_ns = {worst_slack(slack, 'hold'):.6g}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
