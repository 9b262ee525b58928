#!/usr/bin/env python3
import math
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

OPERATING_POINT = """* Newton, gmin stepping and source stepping first; where they fail, a
* pseudo-transient with the supplies ramped over 5 us in 10 ns steps (gear),
* as the chip powers up. Each pass starts from reset, because ngspice keeps
* the sources at the start of the ramp after a pseudo-transient.
optran 1 1 1 10n 20u 5u"""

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


def write_deck(path, header, netlist, dcm, cscale, passes):
    deck = [
        "* Alrif trim search and AC response",
        search_header(header),
        f".include {netlist}",
        CIRCUIT.format(root=ROOT, cscale=cscale, dcm=dcm),
        ".option method=gear",
        ".control",
        OPERATING_POINT,
        *passes,
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")


def run_deck(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise SystemExit(f"ac_trim: ngspice failed with code {run.returncode}, see {folder / (name + '.log')}")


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
    same = (float(temp), float(vdd), float(vddd)) == (SEARCH_TEMP, SEARCH_VDD, SEARCH_VDDD)

    # TRIM SEARCH AT 27 C AND 3.3 V
    # Every code is simulated, so the monotonic check sees them all.
    passes = [PASS.format(code=code, temp="", sweep=SWEEP, name="search") for code in CODES]
    write_deck(folder / "ac_trim.spice", header, netlist, dcm, cscale, passes)
    run_deck(folder, "ac_trim")
    search = {code: response(folder, "search", code) for code in CODES}
    code, corners = choose_code(lambda c: corner_hz(*search[c]), target=TARGET_HZ)

    # RESPONSE AT THE CORNER
    # Only the chosen code and codes 0, 3 and 7 are needed there. The second deck
    # repeats the chosen code at 27 C first: the same corner shows that it drew
    # the same mismatch as the search.
    shown = sorted({0, 3, 7, code})
    if same:
        at_corner = search
    else:
        passes = [PASS.format(code=code, temp="", sweep=SWEEP, name="repeat")]
        passes.append(f"alterparam vdd={vdd}")
        passes.append(f"alterparam vddd={vddd}")
        passes += [PASS.format(code=c, temp=f"option temp={temp}\n", sweep=SWEEP, name="corner") for c in shown]
        write_deck(folder / "ac_corner.spice", header, netlist, dcm, cscale, passes)
        run_deck(folder, "ac_corner")
        repeat = corner_hz(*response(folder, "repeat", code))
        if not math.isclose(repeat, corners[code], rel_tol=1e-6):
            raise SystemExit(
                f"ac_trim: code {code} gave {corners[code]:.7g} Hz in the search and {repeat:.7g} Hz "
                "when repeated, so the two decks differ"
            )
        at_corner = {c: response(folder, "corner", c) for c in shown}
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
