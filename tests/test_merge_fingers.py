import subprocess
import sys

import pytest

from conftest import ROOT
from layout.merge_fingers import number

SCRIPT = ROOT / "layout" / "merge_fingers.py"


def run(source, target):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(target)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def merged(tmp_path, cases, name):
    target = tmp_path / "merged.spice"
    result = run(cases / name, target)
    assert result.returncode == 0, result.stderr
    return target.read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and "sg13_hv" in line:
            parameters = {key: number(text) for key, text in (word.split("=") for word in words[6:])}
            found.setdefault(words[0], (words[1:5], parameters))
    return found


def side(device, net):
    # Area and perimeter on one net, whichever terminal holds it
    nets, parameters = device
    if nets[0] == net:
        return parameters["ad"], parameters["pd"]
    assert nets[2] == net
    return parameters["as"], parameters["ps"]


# MERGING
def test_two_fingers(tmp_path, cases):
    found = devices(merged(tmp_path, cases, "fingers_pair.spice"))
    assert list(found) == ["X0"]
    nets, parameters = found["X0"]
    assert sorted([nets[0], nets[2]]) == ["d", "s"] and nets[1] == "g" and nets[3] == "vss"
    assert parameters["w"] == pytest.approx(4e-6)
    assert parameters["l"] == pytest.approx(1e-6)
    assert parameters["ng"] == 2
    # Both fingers put 0.68 pF area on s and 0.38 pF on d.
    assert side(found["X0"], "s") == pytest.approx((1.36e-12, 9.36e-6))
    assert side(found["X0"], "d") == pytest.approx((0.76e-12, 4.76e-6))


def test_dummies_left_out(tmp_path, cases):
    # X0 and X3 have every terminal on vss. X4 has its bulk on another net, so
    # it puts junction capacitance on d and stays.
    found = devices(merged(tmp_path, cases, "fingers_dummy.spice"))
    assert list(found) == ["X1", "X4"]
    assert found["X1"][1]["ng"] == 2


def test_order_of_fingers(tmp_path, cases):
    lines = (cases / "fingers_pair.spice").read_text().splitlines(keepends=True)
    (tmp_path / "swapped.spice").write_text("".join(lines[:2] + [lines[3], lines[2]] + lines[4:]))
    found = devices(merged(tmp_path, tmp_path, "swapped.spice"))
    assert list(found) == ["X1"]
    assert side(found["X1"], "s") == pytest.approx((1.36e-12, 9.36e-6))
    assert side(found["X1"], "d") == pytest.approx((0.76e-12, 4.76e-6))


def test_mixed_devices(tmp_path, cases):
    names = [line.split()[0] for line in merged(tmp_path, cases, "fingers_mixed.spice") if "sg13_hv" in line]
    assert names == ["X0", "X2", "X3", "X4", "X6", "X8", "X11", "X0"]


def test_swapped_source_and_drain_merge(tmp_path, cases):
    found = devices(merged(tmp_path, cases, "fingers_mixed.spice"))
    nets, parameters = found["X0"]
    assert nets == ["outn", "inp", "tail", "vss"]
    assert parameters["w"] == pytest.approx(2.5e-6)
    assert parameters["ng"] == 2
    assert side(found["X0"], "outn") == pytest.approx((0.85e-12, 6.36e-6))
    assert side(found["X0"], "tail") == pytest.approx((0.475e-12, 3.26e-6))


def test_continuation_line_merges(tmp_path, cases):
    nets, parameters = devices(merged(tmp_path, cases, "fingers_mixed.spice"))["X4"]
    assert nets == ["outn", "bias", "vdd", "vdd"]
    assert parameters["w"] == pytest.approx(20e-6)
    assert parameters["l"] == pytest.approx(2e-6)
    assert parameters["ng"] == 2
    assert side((nets, parameters), "outn") == pytest.approx((3.8e-12, 20.76e-6))


def test_three_fingers(tmp_path, cases):
    nets, parameters = devices(merged(tmp_path, cases, "fingers_mixed.spice"))["X8"]
    assert parameters["ng"] == 3
    assert parameters["w"] == pytest.approx(3 * 8.665e-6)
    assert parameters["as"] + parameters["ad"] == pytest.approx(6 * 1.64635e-12)


def test_other_length_and_other_nets_stay_apart(tmp_path, cases):
    lines = merged(tmp_path, cases, "fingers_mixed.spice")
    source = (cases / "fingers_mixed.spice").read_text().splitlines()
    for name in ("X2", "X3", "X6", "X11"):
        assert [line for line in lines if line.startswith(name + " ")] == [
            line for line in source if line.startswith(name + " ")
        ]


def test_another_subcircuit_stays_apart(tmp_path, cases):
    lines = merged(tmp_path, cases, "fingers_mixed.spice")
    other = lines[lines.index(".subckt other outn inp tail vss") :]
    assert other[1] == "X0 outn inp tail vss sg13_hv_nmos ad=0.425p pd=3.18u as=0.2375p ps=1.63u w=1.25u l=1u pre_layout=0"


def test_other_lines_kept_in_order(tmp_path, cases):
    lines = merged(tmp_path, cases, "fingers_mixed.spice")
    source = (cases / "fingers_mixed.spice").read_text().splitlines()
    kept = [line for line in source if "sg13_hv" not in line and not line.startswith("+")]
    assert [line for line in lines if "sg13_hv" not in line] == kept
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == [line for line in source if line.startswith("C")]
    assert [number(line.split()[3]) for line in capacitors] == [2.5e-15, 2.4e-15, 3.1e-17, 1.07026e-15, 1e-15]


def test_single_device_untouched(tmp_path, cases):
    source = (cases / "fingers_mixed.spice").read_text().splitlines()
    lines = merged(tmp_path, cases, "fingers_mixed.spice")
    assert [line for line in lines if line.startswith("X7 ")] == [line for line in source if line.startswith("X7 ")]


# BAD INPUT
@pytest.mark.parametrize(
    "name, message",
    [
        ("fingers_garbled.spice", "expected NAME D G S B MODEL"),
        ("fingers_missing_parameter.spice", "X1 has no as"),
        ("fingers_bad_value.spice", "w is not a number"),
        ("empty.txt", "empty"),
    ],
)
def test_bad_input(tmp_path, cases, name, message):
    target = tmp_path / "merged.spice"
    result = run(cases / name, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_missing_input(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(tmp_path / "none.spice", target)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("text, expected", [("1.5u", 1.5e-6), ("0.27076n", 0.27076e-9), ("2meg", 2e6), ("1e-15", 1e-15), ("3", 3.0)])
def test_numbers(text, expected):
    assert number(text) == pytest.approx(expected)


# PROBE COPY
def split(tmp_path, cases, name, *options):
    merged, probe = tmp_path / "merged.spice", tmp_path / "probe.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(cases / name), str(merged), "--probe", str(probe), *options],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    return result, merged, probe


def nets(lines):
    found = set()
    for line in lines:
        words = line.lstrip("+").split()
        if words and words[0][:1] not in "*.":
            found.update(word for word in words[1:] if "=" not in word)
    return found


def test_probe_split(tmp_path, cases):
    result, merged, probe = split(tmp_path, cases, "probe_cell.spice")
    assert result.returncode == 0, result.stderr
    before, after = merged.read_text().splitlines(), probe.read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == [".subckt", "X2", "X3", ".ends"]

    header, output_p, output_n, ends = (new for _, new in changed)
    assert header == ".subckt cmfb_probe outp outn vcm loadp loadn vbn vdd vss xcmfb_ref xcmfb_ref_gate"
    assert output_p.split()[1:5] == ["vdd", "xcmfb_ref_gate", "loadp", "vdd"]
    assert output_n.split() == ["X3", "loadn", "xcmfb_ref_gate"]
    assert ends == ".ends cmfb_probe"
    for old, new in changed[1:3]:
        assert old.replace("xcmfb_ref", "xcmfb_ref_gate") == new


def test_probe_one_new_net(tmp_path, cases):
    result, merged, probe = split(tmp_path, cases, "probe_cell.spice")
    assert result.returncode == 0, result.stderr
    after = probe.read_text().splitlines()
    assert nets(after) - nets(merged.read_text().splitlines()) == {"xcmfb_ref_gate"}
    on_gate = [line.split()[0] for line in after if "xcmfb_ref_gate" in line.split()]
    assert on_gate == [".subckt", "X2", "X3"]


def test_probe_diode_keeps_reference(tmp_path, cases):
    result, merged, probe = split(tmp_path, cases, "probe_cell.spice")
    assert result.returncode == 0, result.stderr
    after = probe.read_text().splitlines()
    diode = [line for line in after if line.startswith("X0 ")]
    assert diode[0].split()[:5] == ["X0", "vdd", "xcmfb_ref", "xcmfb_ref", "vdd"]
    on_reference = [line.split()[0] for line in after if "xcmfb_ref" in line.split()]
    assert on_reference == [".subckt", "X0", "X5", "Cw0", "Cw1", "Cw2", "Cw3", ".subckt", "Cw0"]


def test_probe_leaves_merge_alone(tmp_path, cases):
    _, merged, _ = split(tmp_path, cases, "probe_cell.spice")
    plain = tmp_path / "plain.spice"
    assert run(cases / "probe_cell.spice", plain).returncode == 0
    assert merged.read_text() == plain.read_text()


@pytest.mark.parametrize(
    "name, options, message",
    [
        ("probe_no_ref.spice", (), "no net xcmfb_ref"),
        ("probe_cell.spice", ("--split", "xcmfb_bias"), "no net xcmfb_bias"),
        ("probe_no_mirror.spice", (), "two mirror outputs with their gates on xcmfb_ref, found 1 and 1"),
        ("probe_ref_port.spice", (), "xcmfb_ref is already a port of cmfb"),
        ("fingers_pair.spice", ("--split", "d"), "found 0 and 0"),
    ],
)
def test_probe_bad_input(tmp_path, cases, name, options, message):
    result, merged, probe = split(tmp_path, cases, name, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert not merged.exists() and not probe.exists()
