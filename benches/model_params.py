#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PEAK_V = 0.3

# BLOCK DECKS AND THE FIGURES TAKEN FROM EACH
DECKS = {
    "gmcell": (ROOT / "benches" / "gmcell.spice", ["gm_us", "rout_mohm", "gm_peak_us"]),
    "capbank": (
        ROOT / "benches" / "capbank.spice",
        [
            "c_code0_pf", "c_code3_pf", "c_code7_pf", "bank_c_code0_pf", "bank_c_code7_pf", "bank_esr_code7_ohm",
            "range_ratio_code0", "range_ratio_code3", "range_ratio_code7", "bank_esr_range1_code7_ohm",
        ],
    ),
    "buffer": (ROOT / "benches" / "buffer.spice", ["gain_db", "bandwidth_mhz", "output_cm_v"]),
    "bias": (ROOT / "benches" / "bias.spice", ["ok_delay_us"]),
    "supply_ramp": (ROOT / "benches" / "supply_ramp.spice", ["ok_rise_vdd_v", "ok_fall_vdd_v"]),
}

# PARAMETER FILE
# Name, source, and the conversion from the block figures.
PARAMETERS = [
    ("cell_gm_us", "gmcell.gm_us", lambda f: f["gmcell.gm_us"]),
    ("cell_rout_mohm", "gmcell.rout_mohm", lambda f: f["gmcell.rout_mohm"]),
    ("cell_linear_range_v", "gmcell.gm_peak_us over gmcell.gm_us at 0.3 V peak, as tanh",
     lambda f: linear_range(f["gmcell.gm_peak_us"] / f["gmcell.gm_us"], PEAK_V)),
    ("node_c_pf", "capbank.c_code0_pf, c_code3_pf, c_code7_pf, line at code 3",
     lambda f: trim_law(f)[0]),
    ("trim_fixed", "capbank.c_code0_pf, c_code3_pf, c_code7_pf, offset over node_c_pf",
     lambda f: trim_law(f)[1]),
    ("trim_unit", "capbank.c_code0_pf, c_code3_pf, c_code7_pf, slope over node_c_pf",
     lambda f: trim_law(f)[2]),
    ("trim_switch_ohm", "capbank.bank_esr_code7_ohm with bank_c_code0_pf and bank_c_code7_pf",
     lambda f: switch_resistance(f)),
    ("buffer_gain_db", "buffer.gain_db", lambda f: f["buffer.gain_db"]),
    ("buffer_bandwidth_mhz", "buffer.bandwidth_mhz", lambda f: f["buffer.bandwidth_mhz"]),
    ("buffer_cm_v", "buffer.output_cm_v", lambda f: f["buffer.output_cm_v"]),
    ("startup_us", "bias.ok_delay_us", lambda f: f["bias.ok_delay_us"]),
    ("vdd_rise_v", "supply_ramp.ok_rise_vdd_v", lambda f: f["supply_ramp.ok_rise_vdd_v"]),
    ("vdd_fall_v", "supply_ramp.ok_fall_vdd_v", lambda f: f["supply_ramp.ok_fall_vdd_v"]),
    ("range_ratio", "capbank.range_ratio_code0, range_ratio_code3, range_ratio_code7, line at code 3",
     lambda f: range_law(f)[0]),
    ("range_ratio_slope", "capbank.range_ratio_code0, range_ratio_code3, range_ratio_code7, slope per code",
     lambda f: range_law(f)[1]),
    ("range_switch_ns", "capbank.bank_esr_range1_code7_ohm with bank_esr_code7_ohm, bank_c_code7_pf, "
     "c_code7_pf and range_ratio_code7", lambda f: range_switch_time(f)),
]

# Lines of ngspice's output that void a run.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|no such command",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NESTED = re.compile(r"\b([A-Za-z]\w*)\.([A-Za-z]\w*)\.(\w+)\b")


def tanh_ratio(x):
    """Fundamental of tanh(x sin t) over x: Gm at peak x Vlin over Gm at small signal."""
    if x == 0:
        return 1.0
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(2 * np.mean(np.tanh(x * np.sin(angle)) * np.sin(angle)) / x)


def linear_range(ratio, peak):
    """Vlin of i = Gm Vlin tanh(v / Vlin) whose Gm at the given peak is ratio times Gm."""
    if not (math.isfinite(ratio) and 0 < ratio < 1):
        raise ValueError(
            f"Gm at {peak:g} V peak over Gm at small signal is {ratio:.6g}, "
            "outside 0 to 1, so no tanh describes the cell"
        )
    low, high = 0.0, 100.0
    if tanh_ratio(high) > ratio:
        raise ValueError(f"Gm ratio {ratio:.6g} is below the range of the tanh cell")
    for _ in range(200):
        middle = (low + high) / 2
        if tanh_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    return peak / ((low + high) / 2)


def trim_law(figures):
    """Least-squares line through the middle node's capacitance at codes 0, 3 and 7,
    as node_c (trim_fixed + trim_unit code) with node_c the line at code 3."""
    codes = np.array([0.0, 3.0, 7.0])
    capacitance = np.array([figures[f"capbank.c_code{code}_pf"] for code in (0, 3, 7)])
    if not np.all(capacitance > 0) or not np.all(np.diff(capacitance) > 0):
        raise ValueError(f"node capacitance at codes 0, 3, 7 is {capacitance.tolist()}, not positive and rising")
    slope, offset = np.polyfit(codes, capacitance, 1)
    node_c = offset + 3 * slope
    return node_c, offset / node_c, slope / node_c


def switch_resistance(figures):
    """Differential resistance of one trim unit's switches, from the bank alone at
    codes 0 and 7: ESR = 7 R (Cunit / C7)^2 while w R Cunit is small."""
    c0, c7 = figures["capbank.bank_c_code0_pf"], figures["capbank.bank_c_code7_pf"]
    esr = figures["capbank.bank_esr_code7_ohm"]
    if not (0 < c0 < c7):
        raise ValueError(f"bank capacitance {c0:.6g} pF at code 0 and {c7:.6g} pF at code 7 is not positive and rising")
    if not esr >= 0:
        raise ValueError(f"bank ESR at code 7 is {esr:.6g} ohm, below zero")
    return 7 * esr * (c7 / (c7 - c0)) ** 2


def range_law(figures):
    """Least-squares line through the range-1 over range-0 ratio of the middle node
    at codes 0, 3 and 7, as its value at code 3 and its slope per code. The ratio
    drifts by 1 to 2% over the codes because the strays of the units that are off
    are not doubled; that curve bends so little that the line stays within 0.2% of
    it, and a line keeps the model's law as plain as its trim law."""
    codes = np.array([0.0, 3.0, 7.0])
    ratio = np.array([figures[f"capbank.range_ratio_code{code}"] for code in (0, 3, 7)])
    if not np.all(ratio > 1):
        raise ValueError(f"range ratio at codes 0, 3, 7 is {ratio.tolist()}, not above 1")
    slope, offset = np.polyfit(codes, ratio, 1)
    return offset + 3 * slope, slope


def range_switch_time(figures):
    """Ron C of the range section's switches in ns, the same for every part because each
    switch is scaled with its part, from the bank alone at code 7 at both ranges. ESR C^2
    is the sum of R C^2 over the switched parts while w R C is small, so the section adds
    Ron C times its capacitance, which is the middle node's range-1 increase."""
    c0 = figures["capbank.bank_c_code7_pf"]
    added = (figures["capbank.range_ratio_code7"] - 1) * figures["capbank.c_code7_pf"]
    esr0, esr1 = figures["capbank.bank_esr_code7_ohm"], figures["capbank.bank_esr_range1_code7_ohm"]
    if not (c0 > 0 and added > 0):
        raise ValueError(f"bank capacitance {c0:.6g} pF and range section {added:.6g} pF at code 7 are not positive")
    if not (esr0 >= 0 and esr1 >= 0):
        raise ValueError(f"bank ESR at code 7 is {esr0:.6g} ohm at range 0 and {esr1:.6g} ohm at range 1, below zero")
    time = (esr1 * (c0 + added) ** 2 - esr0 * c0 ** 2) / added * 1e-3
    if time < 0:
        raise ValueError(
            f"bank ESR at code 7 falls from {esr0:.6g} to {esr1:.6g} ohm at range 1, "
            "less than the added capacitance alone explains"
        )
    return time


def read_figures(text, names, source="log"):
    """The value of every name, each printed exactly once as 'name = number'."""
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in values:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{source}: {match.group(1)} is not a number: '{line.strip()}'") from None
            if not math.isfinite(value):
                raise ValueError(f"{source}: {match.group(1)} is not finite: '{line.strip()}'")
            values[match.group(1)].append(value)
    for name, found in values.items():
        if len(found) != 1:
            raise ValueError(f"{source}: {name} printed {len(found)} times where once is expected")
    return {name: found[0] for name, found in values.items()}


def compose(header, netlist, deck):
    """Header, netlist and the deck without its title line, as the sign-off
    composes a run. A drawn cell's extraction flattens its subcircuits, so an
    inner net x1.x2.n becomes x1.x2_n where the netlist has that net."""
    nets = set(re.findall(r"\w+", Path(netlist).read_text().lower()))

    def flatten(match):
        joined = f"{match.group(2)}_{match.group(3)}"
        return f"{match.group(1)}.{joined}" if joined.lower() in nets else match.group(0)

    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    return "\n".join([header.rstrip("\n"), f".include {netlist}", NESTED.sub(flatten, body)])


def run_deck(folder, name, text):
    """Run one deck in its own folder and return its standard output.

    The two streams go to separate files: ngspice buffers its standard output
    and not its messages, so one shared file can split a printed figure."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(text)
    log, messages = work / "run.log", work / "run.err"
    with open(log, "w") as output, open(messages, "w") as error:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=output, stderr=error)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"model_params: ngspice stopped with code {result.returncode} on {name}, see {log} and {messages}")
    for path in (log, messages):
        for line in path.read_text(errors="replace").splitlines():
            if FAILURE.search(line):
                raise SystemExit(f"model_params: ngspice failed on {name}: {line.strip()}, see {path}")
    return text


def block_figures(folder, header, netlist, decks=DECKS):
    figures = {}
    for name, (path, names) in decks.items():
        if not path.is_file():
            raise SystemExit(f"model_params: deck {path} is missing, so {', '.join(names)} cannot be measured")
    for name, (path, names) in decks.items():
        text = run_deck(folder, name, compose(header, netlist, path.read_text()))
        try:
            found = read_figures(text, names, source=str(folder / name / "run.log"))
        except ValueError as error:
            raise SystemExit(f"model_params: {error}") from None
        figures.update({f"{name}.{figure}": value for figure, value in found.items()})
    return figures


def write_parameters(path, figures):
    lines = []
    for name, source, convert in PARAMETERS:
        try:
            value = convert(figures)
        except KeyError as missing:
            raise SystemExit(f"model_params: no figure {missing} for {name}") from None
        except ValueError as error:
            raise SystemExit(f"model_params: {name}: {error}") from None
        if not math.isfinite(value):
            raise SystemExit(f"model_params: {name} is {value}")
        lines.append(f"# from {source}")
        lines.append(f"{name} = {value:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def make_parameter_file(folder: Path, header: str, netlist: str) -> Path:
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise SystemExit(f"model_params: netlist {netlist} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    figures = block_figures(folder, header, netlist)
    return write_parameters(folder / "alrif.params", figures)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: model_params.py FOLDER HEADER_FILE NETLIST")
    print(make_parameter_file(Path(sys.argv[1]), Path(sys.argv[2]).read_text(), sys.argv[3]))
