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
RANGE1_TARGET_HZ = 1.0e6
CODES = range(8)
SWEEP = "ac dec 40 10k 20meg"

CIRCUIT = """
.include {root}/cells/gyrator.spice
.include {root}/cells/alrif.spice
.include {root}/benches/fixture.spice
.include {root}/benches/hints.spice
.param code=3 range=0
Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture acin=1 dcm={dcm} code={{code}} range={{range}} powered=1
"""

# BOUNDARY CASE
# The drawn banks have fixed sizes, so the boundary case's extra fixed
# capacitance, (cscale - 1) of each node's fixed share, stands across the
# node as two antiparallel kit capacitors. It doubles at range 1, as the range
# section doubles the fixed part.
NODES = (
    ("xdut.n1p", "xdut.n1n", 2.459e-12),
    ("xdut.xl2.xp", "xdut.xl2.xn", 6.438e-12),
    ("xdut.n3p", "xdut.n3n", 7.958e-12),
    ("xdut.xl4.xp", "xdut.xl4.xn", 6.438e-12),
    ("xdut.n5p", "xdut.n5n", 2.459e-12),
)
FIXED_SHARE = 0.754
MIM_F_PER_M2 = 1.5e-3


def boundary_lines(cscale):
    if cscale < 1:
        raise SystemExit(f"ac_trim: cscale {cscale} is below 1, and the boundary case can only add capacitance")
    lines = []
    for index, (plus, minus, cnode) in enumerate(NODES, 1):
        half = (cscale - 1)*FIXED_SHARE*cnode/2
        side = f"{{sqrt({half:.6e}*(1 + range)/{MIM_F_PER_M2})}}"
        lines.append(f"XCextra{index}a {plus} {minus} cap_cmim w={side} l={side}")
        lines.append(f"XCextra{index}b {minus} {plus} cap_cmim w={side} l={side}")
    return "\n".join(lines)


# Gmin stepping and source stepping first, about 5 s a pass. The plain Newton
# try is skipped: gmin stepping that starts from its failed end took 56 s at
# ss_cold, against 6 s from the start. reset drops the setting, so every pass
# gives it again.
OPERATING_POINT = "optran 0 1 1 100n 10u 0"

# With the buffer, shifters and gates extracted, gmin and source stepping fail
# in a few passes out of a hundred, and the pseudo-transient that starts from
# where they stopped then stops on a time step too small. Such a pass is run
# again in a fresh ngspice, first with every operating point from the
# pseudo-transient alone (10 us in 100 ns steps from rest, about 10 s a pass),
# then with gmin stepping on a 1 Tohm shunt at every node in place of 100 Tohm.
FALLBACK_OPERATING_POINT = "optran 0 0 0 100n 10u 0"
SHUNT = re.compile(r"\brshunt=\S+", re.IGNORECASE)

PASS = """alterparam code={code}
reset{temp}
{operating_point}
{sweep}
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
wrdata {name}_{code}.txt gain"""

# Lines of ngspice's output that void a run.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|no such command",
    re.IGNORECASE,
)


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


class PassFailed(Exception):
    pass


class Simulator:
    """One ngspice process driven through its pipe, so the search can choose each code
    from the last result and every pass keeps the one mismatch draw of the run."""

    def __init__(self, folder, deck):
        self.folder = folder
        self.deck = deck
        self.count = 0
        self.settings = []
        shunt = deck.with_name(deck.stem + "_shunt" + deck.suffix)
        shunt.write_text(SHUNT.sub("rshunt=1e12", deck.read_text()))
        self.paths = [(OPERATING_POINT, deck), (FALLBACK_OPERATING_POINT, deck), (OPERATING_POINT, shunt)]
        self.operating_point, self.loaded = self.paths.pop(0)
        self.log = open(folder / "ac_trim.log", "w")
        self.start()

    def start(self):
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.loaded.name],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        for commands in self.settings:
            self.checked(commands)

    def run(self, commands):
        self.count += 1
        marker = f"ac_trim_done_{self.count}"
        self.process.stdin.write(f"{commands}\necho {marker}\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return
            if FAILURE.search(line):
                self.stop()
                raise PassFailed(f"ngspice failed: {line.strip()}")
        code = self.stop()
        raise PassFailed(f"ngspice stopped with code {code}")

    def set(self, commands):
        """Parameters that hold for every later pass, given again after a restart."""
        self.settings.append(commands)
        self.checked(commands)

    def checked(self, commands):
        try:
            self.run(commands)
        except PassFailed as failure:
            self.log.close()
            raise SystemExit(f"ac_trim: {failure}, see {self.folder / 'ac_trim.log'}") from None

    def response(self, code, name, temp=None, sweep=SWEEP):
        # reset reads the deck again, with its own .temp, so another
        # temperature is set after it in every pass.
        path = self.folder / f"{name}_{code}.txt"
        path.unlink(missing_ok=True)
        temp = "" if temp is None else f"\noption temp={temp}"
        while True:
            try:
                self.run(PASS.format(code=code, temp=temp, operating_point=self.operating_point, sweep=sweep,
                                     name=name))
                break
            except PassFailed as failure:
                if not self.paths:
                    self.log.close()
                    raise SystemExit(f"ac_trim: {failure} every way, see {self.folder / 'ac_trim.log'}") from None
                self.operating_point, self.loaded = self.paths.pop(0)
                self.log.write(f"ac_trim: {failure}; the pass runs again with {self.operating_point} on "
                               f"{self.loaded.name}\n")
                self.start()
                path.unlink(missing_ok=True)
        data = read_wrdata(path, 2)
        return data[:, 0], data[:, 1]

    def stop(self):
        # ngspice may still be printing after a failure, so its output is read
        # to the end while it quits; a full pipe would block it for good.
        if self.process.poll() is None:
            remaining, _ = self.process.communicate("quit\n")
            self.log.write(remaining or "")
        return self.process.wait()

    def close(self):
        self.stop()
        self.log.close()


def write_deck(path, header, netlist, dcm, cscale):
    deck = [
        "* Alrif trim search and AC response",
        search_header(header),
        f".include {netlist}",
        CIRCUIT.format(root=ROOT, dcm=dcm),
        boundary_lines(cscale) if cscale != 1 else "",
        ".option method=gear klu",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    temp = environment("SIGNOFF_TEMP")
    vdd = environment("SIGNOFF_VDD")
    vddd = environment("SIGNOFF_VDDD")
    dcm = float(os.environ.get("SIGNOFF_DCM") or 0)
    cscale = float(os.environ.get("SIGNOFF_CSCALE") or 1)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    base = not sample and dcm == 0 and cscale == 1
    same = (float(temp), float(vdd), float(vddd)) == (SEARCH_TEMP, SEARCH_VDD, SEARCH_VDDD)

    deck = folder / "ac_trim.spice"
    write_deck(deck, header, netlist, dcm, cscale)
    simulator = Simulator(folder, deck)
    try:
        # TRIM SEARCH AT 27 C AND 3.3 V
        # The base run simulates every code, so the monotonic check sees them all.
        # Samples and the common-mode ends need only the codes that the successive
        # approximation visits.
        search = {}

        def corner_of(code):
            search[code] = simulator.response(code, "search")
            return corner_hz(*search[code])

        code, corners = choose_code(corner_of, target=TARGET_HZ)
        if base:
            for other in CODES:
                if other not in search:
                    corner_of(other)
            choose_code(lambda c: corner_hz(*search[c]), target=TARGET_HZ)

        # RESPONSE AT THE CORNER
        # The chosen code, and in the base run codes 0, 3 and 7 for the trim range.
        shown = sorted({0, 3, 7, code}) if base else [code]
        if same:
            at_corner = search
        else:
            simulator.set(f"alterparam vdd={vdd}\nalterparam vddd={vddd}")
            at_corner = {c: simulator.response(c, "corner", temp) for c in shown}

        # RANGE 1 AT THE SAME CODE
        # No search: the code chosen at range 0 serves both corners. The input
        # common-mode ends leave it out.
        range1 = None
        if dcm == 0:
            simulator.set("alterparam range=1")
            range1 = simulator.response(code, "range1", None if same else temp)
    finally:
        simulator.close()

    freq, gain = at_corner[code]
    dc_gain = gain[0]
    figures = {
        "trim_code": code,
        "fc_mhz": corner_hz(freq, gain)/1e6,
        "dc_gain_db": dc_gain,
        "atten_10mhz_db": dc_gain - gain_at_db(freq, gain, 10e6),
        "gain_1mhz_db": gain_at_db(freq, gain, 1e6),
    }
    if 3 in at_corner:
        fc_untrimmed = corner_hz(*at_corner[3])
        figures["fc_untrimmed_mhz"] = fc_untrimmed/1e6
        figures["fc_err_untrimmed_pct"] = 100*(fc_untrimmed/TARGET_HZ - 1)
    if base:
        figures["fc_code0_ratio"] = corner_hz(*at_corner[0])/fc_untrimmed
        figures["fc_code7_ratio"] = corner_hz(*at_corner[7])/fc_untrimmed
    if range1 is not None:
        fc_range1 = corner_hz(*range1)
        dc_gain_range1 = range1[1][0]
        figures["fc_range1_mhz"] = fc_range1/1e6
        figures["fc_err_range1_pct"] = 100*(fc_range1/RANGE1_TARGET_HZ - 1)
        figures["range_ratio"] = figures["fc_mhz"]/figures["fc_range1_mhz"]
        figures["dc_gain_range1_db"] = dc_gain_range1
        figures["atten_5mhz_range1_db"] = dc_gain_range1 - gain_at_db(*range1, 5e6)
        figures["gain_500k_range1_db"] = gain_at_db(*range1, 500e3)
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
