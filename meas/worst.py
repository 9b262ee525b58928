import argparse
import math
import sys

from meas.ngspice import format_figure, read_figures

SENSES = ("min", "max")


def _worst_index(values, sense):
    if sense not in SENSES:
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise ValueError("no values")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError("a value is not a number") from None
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")
    pick = min if sense == "min" else max
    return pick(range(len(values)), key=values.__getitem__)


def worst(values, sense):
    """(name, value) of the lowest value for sense 'min' or the highest for 'max'; the first wins a tie."""
    names = list(values)
    index = _worst_index([values[name] for name in names], sense)
    return names[index], float(values[names[index]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.worst", description="Worst of a set of figures")
    parser.add_argument("file", help="text with 'name = number' lines")
    parser.add_argument("--sense", choices=SENSES, required=True, help="min if low is bad, max if high is bad")
    parser.add_argument("--name", required=True, help="figure name printed")
    parser.add_argument("--match", default="", help="take only figures whose name starts with this")
    args = parser.parse_args(argv)

    try:
        matched = [value for name, value in read_figures(args.file) if name.startswith(args.match)]
        if not matched:
            raise ValueError(f"{args.file}: no figure starts with '{args.match}'")
        index = _worst_index(matched, args.sense)
    except ValueError as error:
        print(f"meas.worst: {error}", file=sys.stderr)
        return 1

    print(format_figure(args.name, matched[index]))
    print(f"{args.name}_at = {index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
