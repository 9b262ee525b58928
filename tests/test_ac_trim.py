import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from ac_trim import boundary_lines

CNODE = {"n1": 2.459e-12, "xl2": 6.438e-12, "n3": 7.958e-12, "xl4": 6.438e-12, "n5": 2.459e-12}
LINE = re.compile(r"^XCextra\d[ab] (\S+) (\S+) cap_cmim w=\{sqrt\(([^*]+)\*\(1 \+ range\)/([^)]+)\)\} l=\{sqrt\(\3\*\(1 \+ range\)/\4\)\}$")


def added(text, range_value):
    """Capacitance across each node, by its plus node, as ngspice would size the capacitors."""
    across = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, line
        plus, minus, half, density = match.group(1), match.group(2), float(match.group(3)), float(match.group(4))
        side = math.sqrt(half * (1 + range_value) / density)
        node = min(plus, minus)
        across[node] = across.get(node, 0.0) + side * side * density
    return across


def test_boundary_capacitance_is_the_fixed_share_scaled():
    across = added(boundary_lines(1.016), 0)
    assert len(across) == 5
    expected = {
        "xdut.n1n": 0.016 * 0.754 * CNODE["n1"],
        "xdut.xl2.xn": 0.016 * 0.754 * CNODE["xl2"],
        "xdut.n3n": 0.016 * 0.754 * CNODE["n3"],
        "xdut.xl4.xn": 0.016 * 0.754 * CNODE["xl4"],
        "xdut.n5n": 0.016 * 0.754 * CNODE["n5"],
    }
    for node, value in expected.items():
        assert across[node] == pytest.approx(value, rel=1e-4)


def test_boundary_capacitance_doubles_at_range_1():
    range0 = added(boundary_lines(1.02), 0)
    range1 = added(boundary_lines(1.02), 1)
    for node in range0:
        assert range1[node] == pytest.approx(2 * range0[node], rel=1e-6)


def test_boundary_halves_are_antiparallel():
    lines = boundary_lines(1.016).splitlines()
    for first, second in zip(lines[0::2], lines[1::2]):
        a, b = first.split()[1:3], second.split()[1:3]
        assert a == b[::-1]


def test_boundary_scale_below_one_fails():
    with pytest.raises(SystemExit):
        boundary_lines(0.99)
