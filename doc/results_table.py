#!/usr/bin/env python3
"""Print the README's table of results from a signoff run's spec/values.csv."""
import csv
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


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if spec.get("statistic"):
        parts.append(f"({spec['statistic']} of {spec['samples']})")
    return " ".join(parts) or "reported"


def status(spec, value, pending):
    if "min" not in spec and "max" not in spec:
        return "reported"
    low, high = spec.get("min", float("-inf")), spec.get("max", float("inf"))
    met = low <= value <= high
    if spec.get("stretch"):
        return "met (stretch)" if met else "not met (stretch)"
    if met:
        return "met"
    return "pending" if f"alrif:spec:{spec['name']}" in pending else "missed"


def main():
    values = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/alrif/spec/values.csv"
    run = sys.argv[2] if len(sys.argv) > 2 else "signoff run"
    specs = rows(ROOT / "signoff/alrif.toml")
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    with open(values) as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise SystemExit(f"{values}: no values")

    print("| Row | Limit | Where | Value | Unit | Status | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for record in records:
        spec = specs.get(record["row"])
        if spec is None:
            raise SystemExit(f"{values}: row {record['row']} is not in the configuration")
        value = float(record["value"])
        print(f"| {record['row']} | {limit(spec)} | {record['where']} | {value:.4g} | {record['unit']} "
              f"| {status(spec, value, pending)} | {record['netlist']} | {run} |")

    # Rows on the open list that the run gave no value for.
    measured = {record["row"] for record in records}
    for key, reason in pending.items():
        name = key.removeprefix("alrif:spec:")
        if name == key or name in measured:
            continue
        spec = specs.get(name)
        if spec is None:
            raise SystemExit(f"signoff/pending: row {name} is not in the configuration")
        print(f"| {name} | {limit(spec)} | | no value | {spec.get('unit', '')} | pending: {reason} | | {run} |")


if __name__ == "__main__":
    main()
