#!/usr/bin/env python3
"""MIM capacitance and area of the five banks, from the filter's netlist as ngspice expands it."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ota", "cmfb", "gmcell", "capbank_c1", "capbank_cl", "capbank_c3", "andgate", "levelup", "leveldown", "bias", "buffer", "gyrator", "alrif"]
LIBRARIES = [
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]
BANKS = {
    "xdut.xc1": "C1",
    "xdut.xl2.xbank": "CL2",
    "xdut.xc3": "C3",
    "xdut.xl4.xbank": "CL4",
    "xdut.xc5": "C5",
}
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18

# c.xdut.xc1.xcf1.c1 node node cmim_core l= 23.2 w= 23.2 scale=1
CORE = re.compile(r"^\s*\d+\s*:\s*c\.(\S+)\.c1\s+\S+\s+\S+\s+cmim_core\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"\b([lw])\s*=\s*([0-9.eE+-]+)")


def part_of(instance):
    """Which part of a bank a cap_cmim instance belongs to, by its name."""
    name = instance.lower()
    if name.startswith("xcr"):
        return "range"
    if name.startswith("xcf"):
        return "fixed"
    if re.match(r"^xcc[pm]", name):
        return "common mode"
    if re.match(r"^xc[pm]\d", name):
        return "trim"
    raise ValueError(f"unknown bank capacitor {instance}")


def mim_of(listing):
    """Capacitance (pF) and area (um2) of every part of every bank in an expanded listing."""
    banks = {name: {} for name in BANKS.values()}
    count = 0
    for line in listing.splitlines():
        match = CORE.match(line)
        if not match:
            continue
        path, rest = match.group(1), match.group(2)
        bank = next((BANKS[prefix] for prefix in BANKS if path.lower().startswith(prefix + ".")), None)
        if bank is None:
            continue
        values = dict(VALUE.findall(rest))
        if set(values) != {"l", "w"}:
            raise ValueError(f"cap_cmim without l and w: {line.strip()}")
        length, width = float(values["l"]), float(values["w"])
        if not (length > 0 and width > 0):
            raise ValueError(f"cap_cmim of no size: {line.strip()}")
        area = length*width
        capacitance = (area*AREA_F_PER_UM2 + 2*(length + width)*PERIMETER_F_PER_UM)*1e12
        part = part_of(path.rsplit(".", 1)[1])
        pf, um2 = banks[bank].get(part, (0.0, 0.0))
        banks[bank][part] = (pf + capacitance, um2 + area)
        count += 1
    missing = [name for name, parts in banks.items() if not parts]
    if missing:
        raise ValueError(f"no cap_cmim found in {', '.join(missing)}")
    return banks, count


def expanded_listing():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValueError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = ["* Alrif bank MIM"]
    lines += [f".lib {models / name} {section}" for name, section in LIBRARIES]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [
        "Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif",
        ".control",
        "listing expand",
        "quit",
        ".endc",
        ".end",
    ]
    # Not batch mode: a batch run with no analysis exits with an error.
    osdi = models.parent / "osdi"
    init = [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "mim.spice"
        deck.write_text("\n".join(lines) + "\n")
        (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")
        result = subprocess.run(["ngspice", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error\b|unable to find", output, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"ngspice failed: {output.strip()[-300:]}")
    return result.stdout


def table(banks):
    parts = ["fixed", "common mode", "trim", "range"]
    lines = [
        "| Bank | " + " | ".join(f"{part} (pF)" for part in parts) + " | MIM (pF) | MIM area (um2) |",
        "|---|" + "---|"*(len(parts) + 2),
    ]
    total_pf = total_um2 = 0.0
    for name, bank in banks.items():
        pf = sum(value[0] for value in bank.values())
        um2 = sum(value[1] for value in bank.values())
        total_pf, total_um2 = total_pf + pf, total_um2 + um2
        cells = " | ".join(f"{bank.get(part, (0.0, 0.0))[0]:.2f}" for part in parts)
        lines.append(f"| {name} | {cells} | {pf:.2f} | {um2:.0f} |")
    lines.append(f"| all five | | | | | {total_pf:.1f} | {total_um2:.0f} |")
    return "\n".join(lines), total_pf, total_um2


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM capacitance and area of the five banks")
    parser.add_argument("--listing", help="an expanded ngspice listing to read instead of running ngspice")
    args = parser.parse_args(argv)
    try:
        listing = Path(args.listing).read_text() if args.listing else expanded_listing()
        banks, _ = mim_of(listing)
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"mim_area: {error}", file=sys.stderr)
        return 1
    text, _, _ = table(banks)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
