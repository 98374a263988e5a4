import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from erips import loop
from erips.loop import LoopError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "netlist"

FIGURE_LINES = """pm_integrator = 7.3452500000e+01
pm_integrator_cm = 5.8423100000e+01
pm_preamp = 6.9545000000e+01
pm_preamp_cm = 8.8631200000e+01
pm_vcm = 8.7996700000e+01
vcm_unity_mhz = 1.1198800000e+00
gbw_mhz = 5.4310000000e+01
dc_gain_db = 8.4190000000e+01
"""
LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\npm_sn1_nosensor_int = 7.3452500000e+01\n" + FIGURE_LINES


def test_figures_from_a_log():
    found = loop.figures(LOG)
    assert list(found) == list(loop.FIGURES)
    assert found["pm_integrator"] == pytest.approx(73.4525)
    assert found["pm_integrator_cm"] == pytest.approx(58.4231)
    assert found["vcm_unity_mhz"] == pytest.approx(1.11988)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("pm_vcm = 8.7996700000e+01\n", ""), "no value for pm_vcm"),
    (LOG + "pm_integrator = 7.0e+01\n", "pm_integrator printed twice"),
    (LOG.replace("8.4190000000e+01", "nan"), "dc_gain_db is nan"),
    (LOG.replace("5.4310000000e+01", "5.4x"), "gbw_mhz is '5.4x'"),
    ("error: no crossover in loop int of sn1_sensor, CMFB state 2\n" + LOG, "ngspice failed: error: no crossover"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("", "no value for pm_integrator"),
])
def test_bad_logs_fail(log, message):
    with pytest.raises(LoopError, match=message):
        loop.figures(log)


def test_compose_puts_includes_after_the_title():
    deck = loop.compose("TITLE\n* BODY\n.end\n", ["/a/header.spice", "/b/cells.spice"])
    assert deck.splitlines() == ["TITLE", '.include "/a/header.spice"', '.include "/b/cells.spice"', "* BODY", ".end"]


def test_deck_has_no_supply_of_its_own():
    body = loop.DECK.read_text().lower()
    assert ".param vdd" not in body
    assert "integrator_loops" in body


def run_command(tmp_path, cells):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(cells))
    return subprocess.run([sys.executable, "-m", "erips.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_refuses_a_netlist_without_the_pair(tmp_path):
    cells = Path(shutil.copy(CASES / "pair_missing.spice", tmp_path / "cells.spice"))
    result = run_command(tmp_path, cells)
    assert result.returncode == 1
    assert "the input pair is missing" in result.stderr
    assert not (tmp_path / "loop.sp").exists()
    assert "pm_integrator" not in result.stdout


def test_command_refuses_a_missing_netlist(tmp_path):
    result = run_command(tmp_path, tmp_path / "cells.spice")
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_command_needs_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "erips.loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
