import math
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ac_trim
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


# RETRY OF A FAILED PASS
@pytest.fixture
def fake_ngspice(monkeypatch, cases):
    monkeypatch.setenv("PATH", f"{cases / 'fake_ngspice'}:{os.environ['PATH']}")

    def simulator(tmp_path, failing):
        monkeypatch.setenv("FAKE_FAILING", ";".join(failing))
        deck = tmp_path / "ac_trim.spice"
        deck.write_text("* deck\n.option rshunt=1e14\n.end\n")
        return ac_trim.Simulator(tmp_path, deck)

    return simulator


def test_failed_pass_runs_again_with_the_pseudo_transient_alone(tmp_path, fake_ngspice):
    simulator = fake_ngspice(tmp_path, ["0 1 1 100n 10u 0"])
    simulator.set("alterparam range=1")
    freq, gain = simulator.response(3, "search")
    simulator.close()
    assert list(freq) == [1e6, 2e6, 4e6, 8e6, 16e6]
    assert gain[1] == -10
    log = (tmp_path / "ac_trim.log").read_text()
    assert "runs again with optran 0 0 0 100n 10u 0 on ac_trim.spice" in log
    assert simulator.operating_point == ac_trim.FALLBACK_OPERATING_POINT
    assert ".option rshunt=1e12" in (tmp_path / "ac_trim_shunt.spice").read_text()


def test_pass_that_fails_every_way_stops_the_run(tmp_path, fake_ngspice):
    # The third path is gmin stepping again on the deck with the lower shunt,
    # which the stand-in fails as it fails the first.
    simulator = fake_ngspice(tmp_path, ["0 1 1 100n 10u 0", "0 0 0 100n 10u 0"])
    with pytest.raises(SystemExit, match="timestep too small every way"):
        simulator.response(3, "search")
    assert (tmp_path / "ac_trim.log").read_text().count("runs again") == 2


def test_pass_that_converges_keeps_gmin_stepping(tmp_path, fake_ngspice):
    simulator = fake_ngspice(tmp_path, [])
    simulator.response(0, "search")
    simulator.close()
    assert simulator.operating_point == ac_trim.OPERATING_POINT
    assert "runs again" not in (tmp_path / "ac_trim.log").read_text()
