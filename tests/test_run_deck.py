import os
import subprocess
import sys

import pytest

from conftest import ROOT


def run(tmp_path, cases, failing, extra=None, options=()):
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=1e-4 rshunt=1e14\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               FAKE_FAILING=";".join(failing), PATH=f"{cases / 'fake_ngspice'}:{os.environ['PATH']}")
    env.update(extra or {})
    return subprocess.run([sys.executable, str(ROOT / "benches" / "run_deck.py"), *options, "tests/cases/run_deck.spice"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_gmin_first_swaps_the_first_two_paths(tmp_path, cases):
    result = run(tmp_path, cases, ["optran 0 1 1"], options=["--gmin-first"])
    assert result.returncode == 0, result.stderr
    assert "run_gmin.log failed" in result.stderr
    assert sorted(path.name for path in tmp_path.glob("run_*.sp")) == ["run_gmin.sp", "run_transient.sp"]


def test_converged_deck_runs_once(tmp_path, cases):
    result = run(tmp_path, cases, [])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["psrr_1mhz_db = 61.5"]
    assert sorted(path.name for path in tmp_path.glob("run_*.sp")) == ["run_transient.sp"]
    deck = (tmp_path / "run_transient.sp").read_text()
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in deck
    assert "rshunt=1e14" in deck and "optran 0 0 0 100n 10u 0" in deck


def test_failed_pseudo_transient_runs_gmin_stepping(tmp_path, cases):
    result = run(tmp_path, cases, ["optran 0 0 0"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["psrr_1mhz_db = 61.5"]
    assert "optran 0 1 1 100n 10u 0" in (tmp_path / "run_gmin.sp").read_text()
    assert not (tmp_path / "run_shunt.sp").exists()


def test_third_path_is_the_lower_shunt(tmp_path, cases):
    # The first two paths keep the header's 1e14 shunt, the third drops it.
    result = run(tmp_path, cases, ["rshunt=1e14"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["psrr_1mhz_db = 61.5"]
    deck = (tmp_path / "run_shunt.sp").read_text()
    assert "rshunt=1e12" in deck and "optran 0 1 1 100n 10u 0" in deck


def test_every_path_failing_fails(tmp_path, cases):
    result = run(tmp_path, cases, ["optran"])
    assert result.returncode != 0
    assert "failed every way" in result.stderr
    assert "psrr_1mhz_db" not in result.stdout


def test_run_parameters_replace_the_deck_defaults(tmp_path, cases):
    result = run(tmp_path, cases, [], {"SIGNOFF_RANGE": "1.0"})
    assert result.returncode == 0, result.stderr
    assert ".param dcm=0 code=3 range=1.0" in (tmp_path / "run_transient.sp").read_text()


def test_missing_environment_fails(tmp_path, cases):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "run_deck.py"), "tests/cases/run_deck.spice"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
