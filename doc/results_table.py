#!/usr/bin/env python3
"""Print the README's results table (one line a row), with --full every value of a signoff run's spec/values.csv,
or with --datasheet the datasheet's electrical characteristics (least, typical and largest over the corners)."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(config):
    data = tomllib.loads(config.read_text())
    found = {}
    if "include" in data:
        found.update(rows(ROOT / data["include"]))
    for spec in data.get("spec", []):
        found[spec["name"]] = spec
    return found


def instantiated(deck):
    """Names of the subcircuits that a deck's X lines call."""
    names = set()
    for line in deck.read_text().lower().splitlines():
        line = line.split(";", 1)[0].split("$", 1)[0]
        words = [word for word in line.split() if "=" not in word]
        if line.startswith("x") and len(words) > 1:
            names.add(words[-1])
    return names


# Blocks that a deck reaches through the levels above the leaves, read from the levels' own cells.
LEVELS = {level: instantiated(ROOT / "cells" / f"{level}.spice") for level in ("alrif", "gyrator")}


def drawn_benches(config):
    """The drawn cells that each bench simulates: those its deck instantiates, directly or through the levels
    above the leaves, and those a command lists."""
    data = tomllib.loads(config.read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    # The probe copy of an extracted netlist (CELL_probe) is the drawn cell with a loop split open.
    probes = {f"{name}_probe": name for name in drawn}
    benches = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            names = instantiated(ROOT / bench["deck"])
            for level in ("alrif", "gyrator"):
                if level in names:
                    names |= LEVELS[level]
            cells = (names & drawn) | {probes[name] for name in names & set(probes)}
        else:
            cells = drawn & set(bench.get("cell", []))
        if cells:
            benches[bench["name"]] = cells
    return benches


def drawn_label(cells):
    """'extracted gmcell, banks and bias' and the like, for the drawn cells that a figure comes from."""
    parts = []
    if "gmcell" in cells:
        parts.append("gmcell")
    if any(cell.startswith("capbank") for cell in cells):
        parts.append("banks")
    parts += sorted(cell for cell in cells if cell != "gmcell" and not cell.startswith("capbank"))
    return "extracted " + (parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1])


# Benches whose figures are the model's, alone or against the transistors.
MODEL_BENCHES = {"model": "model and", "logic_bench": "model and RTL", "logic_flow": "routed layout"}

# Rows of the datasheet's electrical characteristics, in its order.
DATASHEET = [
    "fc_trimmed", "fc_untrimmed", "dc_gain", "atten_10mhz", "function_corners", "psrr_1mhz", "cm_gain_1mhz",
    "thd_200k", "noise", "power", "vcm", "gm_range", "cell_current", "gm_rout", "buffer_bandwidth", "output_cm",
    "trim_range_up", "trim_range_down", "cmfb_stability", "bias_startup", "bias_ok_rise_vdd", "bias_ok_fall_vdd",
    "model_fc", "model_fc_code0", "model_fc_code7", "model_dc_gain", "model_dc_gain_match",
]

# Rows of the datasheet's electrical characteristics at range 1.
# The range change has its own table, one line a corner (--corners).
DATASHEET_RANGE1 = [
    "fc_range1", "range_ratio", "dc_gain_range1", "atten_5mhz_range1", "psrr_range1", "psrr_signal_path_range1",
    "thd_range1", "noise_range1", "power_range1", "bank_range_ratio_code3", "model_fc_range1",
]


def plain_corner(where, corners, swept=()):
    """The corner of a value taken at a plain corner, or at one with only the given deck parameters set."""
    corner, *parameters = where.split()
    if corner not in corners:
        return None
    if all(parameter in swept for parameter in parameters):
        return corner
    return None


def netlist(spec, record, drawn):
    # signoff marks a figure schematic while any block stays schematic, so the
    # drawn cells are named here from what the bench simulates.
    bench = spec["figure"].split(".")[0]
    label = MODEL_BENCHES.get(bench)
    if label and not label.endswith(" and"):
        return label
    if bench in drawn:
        extracted = drawn_label(drawn[bench])
        return f"{label} {extracted}" if label else extracted
    return record["netlist"]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if spec.get("statistic"):
        parts.append(f"({spec['statistic']} of {spec['samples']})")
    return " ".join(parts) or "reported"


def margin(spec, value):
    """Distance to the nearer limit, positive when the value is inside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else math.nan


def status(spec, value, pending):
    if "min" not in spec and "max" not in spec:
        return "reported"
    met = margin(spec, value) >= 0
    if spec.get("stretch"):
        return "met (stretch)" if met else "not met (stretch)"
    if met:
        return "met"
    return "pending" if f"alrif:spec:{spec['name']}" in pending else "missed"


def read_pending(path):
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def read_values(path):
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise SystemExit(f"{path}: no values")
    for record in records:
        try:
            record["value"] = float(record["value"])
        except (KeyError, ValueError):
            raise SystemExit(f"{path}: row {record.get('row')} has no number") from None
    return records


def unmeasured(pending, specs, measured):
    for key, reason in pending.items():
        name = key.removeprefix("alrif:spec:")
        if name == key or name in measured:
            continue
        spec = specs.get(name)
        if spec is None:
            raise SystemExit(f"signoff/pending: row {name} is not in the configuration")
        yield name, spec, reason


def full_table(records, specs, pending, run, drawn):
    print("| Row | Limit | Where | Value | Unit | Status | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for record in records:
        spec = specs[record["row"]]
        value = record["value"]
        print(f"| {record['row']} | {limit(spec)} | {record['where']} | {value:.4g} | {record['unit']} "
              f"| {status(spec, value, pending)} | {netlist(spec, record, drawn)} | {run} |")
    for name, spec, reason in unmeasured(pending, specs, {r["row"] for r in records}):
        print(f"| {name} | {limit(spec)} | | no value | {spec.get('unit', '')} | pending: {reason} | | {run} |")


def summary_table(records, specs, pending, run, drawn):
    print("| Row | Limit | Worst | Where | Margin | Status | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    grouped = {}
    for record in records:
        grouped.setdefault(record["row"], []).append(record)
    for name, group in grouped.items():
        spec = specs[name]
        if "min" in spec or "max" in spec:
            worst = min(group, key=lambda record: margin(spec, record["value"]))
            gap = f"{margin(spec, worst['value']):.3g}"
            row_status = status(spec, worst["value"], pending)
            value = f"{worst['value']:.4g}"
        else:
            worst = min(group, key=lambda record: record["value"])
            highest = max(record["value"] for record in group)
            gap, row_status = "", "reported"
            value = f"{worst['value']:.4g} to {highest:.4g}"
        netlists = sorted({netlist(spec, record, drawn) for record in group})
        unit = f" {worst['unit']}" if worst["unit"] else ""
        print(f"| {name} | {limit(spec)} | {value}{unit} | {worst['where']} | {gap} | {row_status} "
              f"| {', '.join(netlists)} | {run} |")
    for name, spec, reason in unmeasured(pending, specs, set(grouped)):
        print(f"| {name} | {limit(spec)} | no value | | | pending: {reason} | | {run} |")


def datasheet_table(records, specs, pending, run, drawn, corners, names=DATASHEET, swept=()):
    """Least, typical (tt) and largest value of each row over the plain corners, without samples or swept
    parameters other than those in swept (such as range=1)."""
    print("| Parameter | Row | Min | Typ | Max | Unit | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for name in names:
        if name not in specs:
            raise SystemExit(f"datasheet row {name} is not in the configuration")
        group = [record for record in records
                 if record["row"] == name and plain_corner(record["where"], corners, swept)]
        if not group:
            if f"alrif:spec:{name}" in pending:
                continue
            raise SystemExit(f"row {name} has no value at a plain corner")
        spec = specs[name]
        by_corner = worst_by_corner(group, spec, corners, swept)
        values = [value for found in by_corner.values() for value in found]
        typical = by_corner.get("tt", [])
        typical = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        unit = group[0]["unit"]
        about = spec.get("about", name)
        netlists = ", ".join(sorted({netlist(spec, record, drawn) for record in group}))
        print(f"| {about} | {name} | {min(values):.4g} | {typical} | {max(values):.4g} | {unit} | {netlists} | {run} |")


def worst_by_corner(group, spec, corners, swept=()):
    """The values of a row at each plain corner. A row with a limit that prints several values at one
    corner (a node each, say) keeps only its worst there, the one nearest its limit."""
    by_corner = {}
    for record in group:
        by_corner.setdefault(plain_corner(record["where"], corners, swept), []).append(record["value"])
    if "min" in spec or "max" in spec:
        by_corner = {corner: [min(found, key=lambda value: margin(spec, value))] for corner, found in by_corner.items()}
    return by_corner


def trim_table(records, corners, run):
    """Code chosen at each corner, with the corner before and after trim."""
    found = {}
    for record in records:
        if record["where"] in corners and record["row"] in ("fc_untrimmed", "trim_code", "fc_trimmed"):
            found.setdefault(record["where"], {})[record["row"]] = record["value"]
    print("| Corner | Corner at code 3 (MHz) | Code | Trimmed corner (MHz) | Run |")
    print("|---|---|---|---|---|")
    for corner in sorted(found, key=lambda name: (name != "tt", name)):
        values = found[corner]
        missing = {"fc_untrimmed", "trim_code", "fc_trimmed"} - set(values)
        if missing:
            raise SystemExit(f"corner {corner} has no value for {', '.join(sorted(missing))}")
        print(f"| {corner} | {values['fc_untrimmed']:.3f} | {values['trim_code']:.0f} | {values['fc_trimmed']:.3f} | {run} |")
    if not found:
        raise SystemExit("no trim values at a plain corner")


def corner_table(records, corners, names, run):
    """One line a corner, one column a row, at the plain corners."""
    found = {}
    for record in records:
        if record["where"] in corners and record["row"] in names:
            found.setdefault(record["where"], {})[record["row"]] = record
    if not found:
        raise SystemExit(f"no value of {', '.join(names)} at a plain corner")
    units = {}
    for values in found.values():
        for name, record in values.items():
            units[name] = f" ({record['unit']})" if record["unit"] else ""
    print("| Corner | " + " | ".join(f"{name}{units.get(name, '')}" for name in names) + " | Run |")
    print("|---" * (len(names) + 2) + "|")
    for corner in sorted(found, key=lambda name: (name != "tt", name)):
        missing = [name for name in names if name not in found[corner]]
        if missing:
            raise SystemExit(f"corner {corner} has no value for {', '.join(missing)}")
        print(f"| {corner} | " + " | ".join(f"{found[corner][name]['value']:.4g}" for name in names) + f" | {run} |")


def mismatch_table(records, specs, matched, sampled, run):
    """One line for each corner (and deck parameters) where a row was sampled: the matched value of
    its nominal row beside the worst sample, the one nearest the sampled row's limit."""
    spec = specs[sampled]
    samples = {}
    for record in records:
        if record["row"] != sampled:
            continue
        base, marker, number = record["where"].rpartition(" sample ")
        if not marker or not number.isdigit():
            raise SystemExit(f"row {sampled} at {record['where']} is not a sample")
        samples.setdefault(base, []).append(record)
    if not samples:
        raise SystemExit(f"row {sampled} has no samples")
    nominal = {record["where"]: record for record in records if record["row"] == matched}
    unit = f" ({spec.get('unit', '')})" if spec.get("unit") else ""
    print(f"| Corner | {matched}{unit} | Samples | worst of {sampled}{unit} | Run |")
    print("|---|---|---|---|---|")
    for base in sorted(samples, key=lambda name: (not name.startswith("tt"), name)):
        if base not in nominal:
            raise SystemExit(f"row {matched} has no value at {base}")
        worst = min(samples[base], key=lambda record: margin(spec, record["value"]))
        print(f"| {base} | {nominal[base]['value']:.4g} | {len(samples[base])} | {worst['value']:.4g} | {run} |")


# Columns of the sampler table, by row name before its corner group.
SAMPLER = (
    ("sampler_error_vss_", "Error after a reset to vss (LSB)", "{:.3f}"),
    ("sampler_error_vdd_", "Error after a reset to vdd (LSB)", "{:.3f}"),
    ("sampler_n5_excursion_", "n5 common-mode excursion (mV)", "{:.1f}"),
    ("sampler_tail_headroom_", "Least tail Vds on n5 (V)", "{:.3f}"),
)


def sampler_table(records, corners, run):
    """One line a corner and code of the sampler rows, whose names end in their corner group."""
    found = {}
    for record in records:
        column = next((index for index, (prefix, _, _) in enumerate(SAMPLER) if record["row"].startswith(prefix)), None)
        if column is None:
            continue
        corner, _, setting = record["where"].partition(" ")
        name, equals, code = setting.partition("=")
        try:
            code = int(float(code))
        except ValueError:
            code = None
        if corner not in corners or name != "code" or not equals or code is None:
            raise SystemExit(f"row {record['row']} at {record['where']} is not at a corner and a code")
        values = found.setdefault((corner, code), {})
        if column in values:
            raise SystemExit(f"{SAMPLER[column][0]}* has two values at {record['where']}")
        values[column] = record["value"]
    if not found:
        raise SystemExit("no sampler value")
    print("| Corner | Code | " + " | ".join(title for _, title, _ in SAMPLER) + " | Run |")
    print("|---" * (len(SAMPLER) + 3) + "|")
    for corner, code in sorted(found, key=lambda key: (key[0] != "tt", key[0], -key[1])):
        values = found[corner, code]
        missing = [SAMPLER[column][0] for column in range(len(SAMPLER)) if column not in values]
        if missing:
            raise SystemExit(f"{corner} code {code} has no value for {', '.join(name + '*' for name in missing)}")
        cells = " | ".join(SAMPLER[column][2].format(values[column]) for column in range(len(SAMPLER)))
        print(f"| {corner} | {code} | {cells} | {run} |")


def corner_names(config):
    data = tomllib.loads(config.read_text())
    names = set()
    if "include" in data:
        names |= corner_names(ROOT / data["include"])
    return names | {corner["name"] for corner in data.get("corner", [])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a signoff run")
    parser.add_argument("values", nargs="?", default=str(ROOT / "build/signoff/alrif/spec/values.csv"))
    parser.add_argument("run", nargs="?", default="signoff run")
    parser.add_argument("--full", action="store_true", help="every value, corner by corner")
    parser.add_argument("--datasheet", action="store_true", help="least, typical and largest value over the corners")
    parser.add_argument("--range1", action="store_true", help="the same over the corners, for the range-1 rows")
    parser.add_argument("--trim", action="store_true", help="code chosen at each corner")
    parser.add_argument("--corners", metavar="ROWS", help="comma-separated rows, one line a corner")
    parser.add_argument("--sampler", action="store_true", help="the sampler rows, one line a corner and code")
    parser.add_argument("--mismatch", metavar="ROW,SAMPLED",
                        help="a row's matched value beside the worst sample of its mismatch row, one line a corner")
    args = parser.parse_args(argv)

    specs = rows(ROOT / "signoff/alrif.toml")
    pending = read_pending(ROOT / "signoff/pending")
    records = read_values(args.values)
    for record in records:
        if record["row"] not in specs:
            raise SystemExit(f"{args.values}: row {record['row']} is not in the configuration")
    drawn = drawn_benches(ROOT / "signoff/alrif.toml")
    if args.sampler:
        sampler_table(records, corner_names(ROOT / "signoff/alrif.toml"), args.run)
    elif args.mismatch:
        names = args.mismatch.split(",")
        if len(names) != 2 or any(name not in specs for name in names):
            raise SystemExit(f"--mismatch needs two rows of the configuration, not {args.mismatch}")
        mismatch_table(records, specs, names[0], names[1], args.run)
    elif args.corners:
        names = args.corners.split(",")
        unknown = [name for name in names if name not in specs]
        if unknown:
            raise SystemExit(f"row {', '.join(unknown)} is not in the configuration")
        corner_table(records, corner_names(ROOT / "signoff/alrif.toml"), names, args.run)
    elif args.trim:
        trim_table(records, corner_names(ROOT / "signoff/alrif.toml"), args.run)
    elif args.datasheet:
        datasheet_table(records, specs, pending, args.run, drawn, corner_names(ROOT / "signoff/alrif.toml"))
    elif args.range1:
        datasheet_table(records, specs, pending, args.run, drawn, corner_names(ROOT / "signoff/alrif.toml"),
                        DATASHEET_RANGE1, swept=("range=1", "range=1.0", "signal=1", "signal=1.0"))
    else:
        (full_table if args.full else summary_table)(records, specs, pending, args.run, drawn)


if __name__ == "__main__":
    sys.exit(main())
