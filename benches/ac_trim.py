#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.corner import corner_hz, gain_at_db
from meas.ngspice import format_figure, read_wrdata
from meas.trim import choose_code

ROOT = Path(__file__).resolve().parent.parent
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
SEARCH_VDDD = 1.2
TARGET_HZ = 2.0e6
CODES = range(8)
SWEEP = "ac dec 40 10k 20meg"

CIRCUIT = """
.include {root}/cells/gyrator.spice
.include {root}/cells/alrif.spice
.include {root}/benches/fixture.spice
.param code=3
Xdut inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 alrif cscale={cscale}
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture acin=1 dcm={dcm} code={{code}} powered=1
"""

OPERATING_POINT = """* Newton first; where it fails, a pseudo-transient with the supplies ramped
* over 5 us in 10 ns steps (gear), as the chip powers up. gmin and source
* stepping are skipped: they fail on this circuit. Each pass starts from
* reset, because ngspice keeps the sources at the start of the ramp after a
* pseudo-transient.
optran 1 0 0 10n 20u 5u"""

PASS = """alterparam code={code}
reset
{temp}{sweep}
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
wrdata {name}_{code}.txt gain
"""


def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise SystemExit(f"ac_trim: {name} is not set")
    return value


def search_header(text):
    # The search runs at 27 C and 3.3 V whatever the corner, so the corner's
    # own temperature and supplies are replaced here and set again later.
    replaced = {}
    lines = []
    for line in text.splitlines():
        if re.match(r"^\.temp\s", line):
            line, replaced["temp"] = f".temp {SEARCH_TEMP}", True
        elif re.match(r"^\.param\s+vdd\s*=", line):
            line, replaced["vdd"] = f".param vdd={SEARCH_VDD}", True
        elif re.match(r"^\.param\s+vddd\s*=", line):
            line, replaced["vddd"] = f".param vddd={SEARCH_VDDD}", True
        lines.append(line)
    missing = {"temp", "vdd", "vddd"} - set(replaced)
    if missing:
        raise SystemExit(f"ac_trim: header has no line for {', '.join(sorted(missing))}")
    return "\n".join(lines)


def write_deck(path, header, netlist, temp, vdd, vddd, dcm, cscale):
    same = (float(temp), float(vdd), float(vddd)) == (SEARCH_TEMP, SEARCH_VDD, SEARCH_VDDD)
    control = []
    for code in CODES:
        control.append(PASS.format(code=code, temp="", sweep=SWEEP, name="search"))
    if not same:
        control.append(f"alterparam vdd={vdd}")
        control.append(f"alterparam vddd={vddd}")
        for code in CODES:
            control.append(PASS.format(code=code, temp=f"option temp={temp}\n", sweep=SWEEP, name="corner"))
    deck = [
        "* Alrif trim search and AC response",
        search_header(header),
        f".include {netlist}",
        CIRCUIT.format(root=ROOT, cscale=cscale, dcm=dcm),
        ".option method=gear",
        ".control",
        OPERATING_POINT,
        *control,
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")
    return same


def response(folder, name, code):
    data = read_wrdata(folder / f"{name}_{code}.txt", 2)
    return data[:, 0], data[:, 1]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    temp = environment("SIGNOFF_TEMP")
    vdd = environment("SIGNOFF_VDD")
    vddd = environment("SIGNOFF_VDDD")
    dcm = float(os.environ.get("SIGNOFF_DCM") or 0)
    cscale = float(os.environ.get("SIGNOFF_CSCALE") or 1)

    deck = folder / "ac_trim.spice"
    same = write_deck(deck, header, netlist, temp, vdd, vddd, dcm, cscale)
    with open(folder / "ac_trim.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise SystemExit(f"ac_trim: ngspice failed with code {run.returncode}, see {folder / 'ac_trim.log'}")

    # TRIM SEARCH AT 27 C AND 3.3 V
    search = {code: response(folder, "search", code) for code in CODES}
    code, corners = choose_code(lambda c: corner_hz(*search[c]), target=TARGET_HZ)

    # RESPONSE AT THE CORNER
    at_corner = search if same else {c: response(folder, "corner", c) for c in CODES}
    freq, gain = at_corner[code]
    dc_gain = gain[0]
    fc = corner_hz(freq, gain)
    fc_untrimmed = corner_hz(*at_corner[3])
    figures = {
        "trim_code": code,
        "fc_mhz": fc/1e6,
        "fc_untrimmed_mhz": fc_untrimmed/1e6,
        "fc_err_untrimmed_pct": 100*(fc_untrimmed/TARGET_HZ - 1),
        "dc_gain_db": dc_gain,
        "atten_10mhz_db": dc_gain - gain_at_db(freq, gain, 10e6),
        "gain_1mhz_db": gain_at_db(freq, gain, 1e6),
        "fc_code0_ratio": corner_hz(*at_corner[0])/fc_untrimmed,
        "fc_code7_ratio": corner_hz(*at_corner[7])/fc_untrimmed,
    }
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
