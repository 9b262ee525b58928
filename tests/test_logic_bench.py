import re

import numpy as np
import pytest

from benches.logic_bench import parse_summary, run_testbench


def read(cases, name):
    return (cases / name).read_text()


def test_summary_pass(cases):
    assert parse_summary(read(cases, "logic_bench_pass.txt")) == {"checks": 48, "failures": 0, "unknown_outputs": 0}


def test_summary_failures(cases):
    assert parse_summary(read(cases, "logic_bench_failures.txt")) == {"checks": 48, "failures": 2, "unknown_outputs": 3}


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_bench_missing.txt", "unknown_outputs is printed 0 times"),
        ("logic_bench_garbled.txt", "failures is not a count: 'none'"),
        ("logic_bench_unfinished.txt", "did not finish"),
        ("logic_bench_uncounted.txt", "counts 1 failures, the log lists 2"),
        ("logic_bench_no_checks.txt", "no checks"),
        ("logic_bench_twice.txt", "failures is printed 2 times"),
        ("logic_route_clean_drc.rpt", "checks is printed 0 times"),
    ],
)
def test_summary_bad_log(cases, name, message):
    with pytest.raises(ValueError, match=message):
        parse_summary(read(cases, name))


# TESTBENCH WITH IDEAL BLOCKS
# With ideal cells the model is the Butterworth prototype and the buffer's
# pole at 100 MHz, whose response at the tone is known at every code and
# range: the corner is 2 MHz / (0.754 + 0.082 code), halved at range 1.
def butterworth(ratio, order=5):
    poles = np.exp(1j * np.pi * (2 * np.arange(1, order + 1) + order - 1) / (2 * order))
    response = 1 / np.prod(1j * ratio - poles)
    return 20 * np.log10(abs(response)), np.degrees(np.angle(response))


TONE = re.compile(
    r"^logic_bench: tone at 200 kHz, ([\w ]+), range ([01]), code (\d), gain (\S+) dB, phase (\S+) deg$", re.MULTILINE
)


def test_testbench_ideal_blocks(cases, tmp_path):
    text = run_testbench(tmp_path, cases / "logic_params_ideal.txt")
    assert parse_summary(text)["failures"] == 0
    assert parse_summary(text)["unknown_outputs"] == 0
    tones = {label: (int(doubled), int(code), float(gain), float(phase))
             for label, doubled, code, gain, phase in TONE.findall(text)}
    assert {label: tone[:2] for label, tone in tones.items()} == {
        "start": (0, 3), "trimmed": (0, 6), "range load": (1, 6), "restart": (0, 3)
    }
    for doubled, code, gain, phase in tones.values():
        corner = 2.0e6 / (0.754 + 0.082 * code) / (1 + doubled)
        gain_db, phase_deg = butterworth(200e3 / corner)
        phase_deg -= np.degrees(np.arctan(0.2 / 100))
        assert gain == pytest.approx(gain_db, abs=0.02)
        assert phase == pytest.approx(phase_deg, abs=0.5)
