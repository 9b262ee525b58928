#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ac_trim import FALLBACK_OPERATING_POINT, SHUNT
from model_params import FAILURE, FIGURE, compose

ROOT = Path(__file__).resolve().parent.parent

# Three paths to the operating point, each in a fresh ngspice, until one
# converges. First ngspice's pseudo-transient alone, 10 us in 100 ns steps from
# rest with the supplies on (about 10 s), which fails within seconds at
# ff_cold. Then the deck's own gmin and source stepping (about 5 s), which with
# the buffer, shifters and gates extracted fails in a few runs out of a
# hundred; the pseudo-transient that ngspice then starts from where it stopped
# fails too, or runs for minutes. Last, gmin stepping on a 1 Tohm shunt at
# every node in place of 100 Tohm. Each case that failed converged on one of
# them, and where two converge they agree closely (psrr at tt, range 1:
# 87.769 dB from the pseudo-transient, 87.773 dB from gmin stepping).
# A deck that solves several operating points in one run (noise) puts gmin
# stepping first (--gmin-first): its pseudo-transient failed at ff_cold once
# for each analysis, 6.5 minutes in all.
OPTRAN = re.compile(r"^(\s*)optran\s[^\n]*$", re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)", re.MULTILINE | re.IGNORECASE)
PARAM = re.compile(r"^\.param\s.*$", re.MULTILINE | re.IGNORECASE)
SETTING = re.compile(r"\b([a-z_]\w*)\s*=\s*([^\s{}]+|\{[^}]*\})", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"run_deck: {name} is not set")
    return value


def absolute_includes(text):
    return INCLUDE.sub(lambda match: match.group(1) + str(ROOT / match.group(2)), text)


def with_parameters(text, values):
    """The deck with the values of its own .param lines replaced where the run sets them."""
    found = set()

    def replace(line):
        def setting(match):
            name = match.group(1).lower()
            if name in values:
                found.add(name)
                return f"{match.group(1)}={values[name]}"
            return match.group(0)
        return SETTING.sub(setting, line.group(0))

    text = PARAM.sub(replace, text)
    missing = set(values) - found
    if missing:
        raise SystemExit(f"run_deck: the deck has no .param for {', '.join(sorted(missing))}")
    return text


def run_parameters(text):
    """Deck parameters that the run sets, from SIGNOFF_<NAME> for every name of the deck's .param lines."""
    names = {match.group(1).lower() for line in PARAM.findall(text) for match in SETTING.finditer(line)}
    return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in sorted(names)
            if os.environ.get(f"SIGNOFF_{name.upper()}")}


def attempt(folder, name, text):
    """Run one deck; its output and whether ngspice reported no failure."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = result.returncode != 0 or any(FAILURE.search(line) for line in output.splitlines())
    return output, not failed


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    gmin_first = args[:1] == ["--gmin-first"]
    if gmin_first:
        args = args[1:]
    if len(args) != 1:
        raise SystemExit("usage: run_deck.py [--gmin-first] DECK")
    source = ROOT / args[0]
    if not source.is_file():
        raise SystemExit(f"run_deck: no deck {source}")
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")

    body = absolute_includes(source.read_text())
    body = with_parameters(body, run_parameters(body))
    if not OPTRAN.search(body):
        raise SystemExit(f"run_deck: {args[0]} sets no optran, so it has no fallback")
    text = compose(header, netlist, body)

    attempts = [
        ("run_transient", OPTRAN.sub(lambda match: match.group(1) + FALLBACK_OPERATING_POINT, text)),
        ("run_gmin", text),
        ("run_shunt", SHUNT.sub("rshunt=1e12", text)),
    ]
    if gmin_first:
        attempts[:2] = attempts[1::-1]
    for name, variant in attempts:
        output, converged = attempt(folder, name, variant)
        if converged:
            break
        print(f"run_deck: {folder / (name + '.log')} failed", file=sys.stderr)
    else:
        raise SystemExit(f"run_deck: ngspice failed every way, see the logs in {folder}")

    figures = [line.strip() for line in output.splitlines() if FIGURE.match(line)]
    if not figures:
        raise SystemExit("run_deck: the deck printed no figure")
    for line in figures:
        print(line)


if __name__ == "__main__":
    main()
