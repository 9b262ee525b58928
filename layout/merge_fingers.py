#!/usr/bin/env python3
import argparse
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
REQUIRED = ("w", "l", "as", "ad", "ps", "pd")
NUMERIC = REQUIRED + ("ng", "m")
SUMMED = {"w": ("u", 1e-6), "ps": ("u", 1e-6), "pd": ("u", 1e-6), "as": ("p", 1e-12), "ad": ("p", 1e-12)}
OTHER_SIDE = {"w": "w", "as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def words_of(statement):
    return " ".join(line.lstrip("+") for line in statement).split("$", 1)[0].split()


# PARSING
def statements(lines):
    """Each line with its continuation lines, and the number of its first line"""
    statement, first = [], 0
    for index, line in enumerate(lines, 1):
        if line.startswith("+") and statement:
            statement.append(line)
            continue
        if statement:
            yield first, statement
        statement, first = [line], index
    if statement:
        yield first, statement


class Finger:
    def __init__(self, words, where):
        models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
        if models != [5]:
            raise NetlistError(f"{where}: expected NAME D G S B MODEL PARAMETERS, got: {' '.join(words)}")
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = words[:6]

        self.texts, self.values = {}, {}
        for word in words[6:]:
            match = PARAMETER.match(word)
            if not match:
                raise NetlistError(f"{where}: {self.name}: not a parameter: {word}")
            name, text = match.group(1).lower(), match.group(2)
            if name in self.texts:
                raise NetlistError(f"{where}: {self.name}: {name} is given twice")
            self.texts[name] = text
            self.values[name] = number(text)
            if name in NUMERIC and self.values[name] is None:
                raise NetlistError(f"{where}: {self.name}: {name} is not a number: {text}")

        missing = [name for name in REQUIRED if name not in self.texts]
        if missing:
            raise NetlistError(f"{where}: {self.name} has no {', '.join(missing)}")

    def key(self, scope):
        fixed = tuple(
            sorted(
                (name, text if self.values[name] is None else f"{self.values[name]:.9g}")
                for name, text in self.texts.items()
                if name not in SUMMED and name != "ng"
            )
        )
        return scope, self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)), fixed

    def is_dummy(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def fingers(self):
        return self.values.get("ng") or 1.0

    def merged(self, members):
        totals = dict.fromkeys(SUMMED, 0.0)
        for member in members:
            # Areas follow the nets: a finger drawn the other way round adds its as to ad.
            flipped = member.drain != self.drain
            for name in SUMMED:
                totals[name] += member.values[OTHER_SIDE[name] if flipped else name]

        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for name, text in self.texts.items():
            if name in SUMMED:
                suffix, scale = SUMMED[name]
                words.append(f"{name}={totals[name] / scale:.9g}{suffix}")
            elif name != "ng":
                words.append(f"{name}={text}")
        words.append(f"ng={sum(member.fingers() for member in members):.9g}")
        return " ".join(words) + "\n"


# MERGE
# A dummy has all four terminals on one net (vdd or vss in the drawn cells),
# carries no current and adds no capacitance between nets, so it is left out of
# the simulated netlist, where it would only cost model evaluations.
def merge(lines, source="netlist"):
    entries = []
    groups = {}
    scope = None
    for first, statement in statements(lines):
        words = words_of(statement)
        head = words[0].lower() if words else ""
        if head == ".subckt":
            scope = (first, words[1] if len(words) > 1 else "")
        elif head == ".ends":
            scope = None

        if head[:1] in ("x", "m") and any(word.lower() in MOS_MODELS for word in words):
            finger = Finger(words, f"{source}:{first}")
            members = groups.setdefault(finger.key(scope), [])
            members.append(finger)
            entries.append((statement, finger, members))
        else:
            entries.append((statement, None, None))

    merged = []
    for statement, finger, members in entries:
        if finger is not None and finger.is_dummy():
            continue
        if finger is None or len(members) == 1:
            merged.extend(line if line.endswith("\n") else line + "\n" for line in statement)
        elif finger is members[0]:
            merged.append(finger.merged(members))
    dummies = sum(1 for members in groups.values() if members[0].is_dummy())
    return merged, sum(1 for entry in entries if entry[1]), len(groups) - dummies, dummies


# PROBE COPY
def regated(statement, gate):
    """The device statement with its gate word replaced"""
    pieces = re.split(r"(\s+)", statement[0].rstrip("\n"))
    if len(pieces) > 4:
        pieces[4] = gate
        return ["".join(pieces) + "\n"] + [line if line.endswith("\n") else line + "\n" for line in statement[1:]]
    words = words_of(statement)
    return [" ".join(words[:2] + [gate] + words[3:]) + "\n"]


def probe_copy(lines, net, source="netlist"):
    """The netlist with the gates of a mirror's outputs moved off its diode's net, both nets on ports"""
    gate = f"{net}_gate"
    entries, scope = [], None
    for first, statement in statements(lines):
        words = words_of(statement)
        head = words[0].lower() if words else ""
        if head == ".subckt":
            scope = first
        entries.append((first, statement, words, scope))
        if head == ".ends":
            scope = None

    def nets(words):
        return {word.lower() for word in words[1:] if "=" not in word}

    if not any(net.lower() in nets(words) for _, _, words, _ in entries if words and words[0][:1] not in "*."):
        raise NetlistError(f"{source}: no net {net}")

    # Mirror devices
    diodes, outputs = [], []
    for first, statement, words, scope in entries:
        if words[:1] and words[0][:1].lower() in "xm" and any(word.lower() in MOS_MODELS for word in words):
            device = Finger(words, f"{source}:{first}")
            if device.gate.lower() != net.lower():
                continue
            on_net = net.lower() in (device.drain.lower(), device.source.lower())
            (diodes if on_net else outputs).append(first)
    if len(diodes) != 1 or len(outputs) != 2:
        raise NetlistError(
            f"{source}: expected one diode and two mirror outputs with their gates on {net}, "
            f"found {len(diodes)} and {len(outputs)}"
        )

    scopes = {scope for first, _, _, scope in entries if first in diodes + outputs}
    if scopes == {None}:
        raise NetlistError(f"{source}: the mirror on {net} is not inside a subcircuit")
    if len(scopes) != 1:
        raise NetlistError(f"{source}: the mirror on {net} spans more than one subcircuit")
    cell = scopes.pop()

    # Subcircuit with both ends on ports
    copy = []
    for first, statement, words, scope in entries:
        if scope != cell:
            copy.extend(line if line.endswith("\n") else line + "\n" for line in statement)
        elif first == cell:
            end = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
            ports = {word.lower() for word in words[2:end]}
            if net.lower() in ports:
                raise NetlistError(f"{source}: {net} is already a port of {words[1]}")
            if any(gate.lower() in nets(other) for _, _, other, place in entries if place == cell):
                raise NetlistError(f"{source}: {words[1]} already has a net {gate}")
            copy.append(" ".join([words[0], words[1] + "_probe", *words[2:end], net, gate, *words[end:]]) + "\n")
        elif first in outputs:
            copy.extend(regated(statement, gate))
        elif words[:1] and words[0].lower() == ".ends" and len(words) > 1:
            copy.append(" ".join([words[0], words[1] + "_probe", *words[2:]]) + "\n")
        else:
            copy.extend(line if line.endswith("\n") else line + "\n" for line in statement)
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--probe", metavar="OUTPUT", help="also write a copy with the mirror gates split off the diode net")
    parser.add_argument("--split", metavar="NET", default="xcmfb_ref", help="the diode net of the mirror (default xcmfb_ref)")
    args = parser.parse_args(argv)

    try:
        with open(args.input) as handle:
            lines = handle.readlines()
        if not any(line.strip() for line in lines):
            raise NetlistError(f"{args.input}: empty")
        merged, fingers, devices, dummies = merge(lines, args.input)
        probe = probe_copy(merged, args.split, args.input) if args.probe else None
        with open(args.output, "w") as handle:
            handle.writelines(merged)
        if probe:
            with open(args.probe, "w") as handle:
                handle.writelines(probe)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{args.input}: {fingers} fingers, {devices} devices, {dummies} dummies left out", file=sys.stderr)
    if probe:
        print(f"{args.probe}: mirror gates on {args.split}_gate", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
