import shutil
import subprocess
from pathlib import Path

import pytest

from erips import logic
from erips.logic import LogicError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"
TESTER_CASES = ROOT / "tests" / "cases" / "tester"
SLIPS = sorted((ROOT / "tests" / "cases" / "logic").glob("*.patch"))
BENCH_SLIPS = [path for path in SLIPS if path.name != "reset_test_pol.patch"]
POLARITY_FAULT = ROOT / "tests" / "faults" / "sequencer_test_polarity.patch"

GOOD_LOG = """\
FAIL 2126.0 ns: frame 1 tick 0: TEST_POL is 0, expected 1
checks = 1200
failures = 1
captures = 3
end of run
benches/sequencer_tb.sv:283: $finish called at 765125500 (1ps)
"""


def patched_rtl(folder, patch):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, folder / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return folder / "rtl" / "sequencer.sv"


# SUMMARY

def test_summary_known_answer():
    assert logic.summary(GOOD_LOG, logic.BENCH_FIGURES) == {"checks": 1200, "failures": 1, "captures": 3}


@pytest.mark.parametrize("log, message", [
    ("", "did not reach its end"),
    (GOOD_LOG.replace("end of run\n", ""), "did not reach its end"),
    (GOOD_LOG.replace("failures = 1\n", ""), "no value for failures"),
    (GOOD_LOG.replace("failures = 1", "failures = one"), "failures is 'one'"),
    (GOOD_LOG.replace("checks = 1200", "checks = -3"), "checks is '-3'"),
    (GOOD_LOG.replace("captures = 3", "captures = 3.5"), "captures is '3.5'"),
    (GOOD_LOG.replace("failures = 1\n", "failures = 1\nfailures = 0\n"), "failures printed twice"),
])
def test_summary_refuses(log, message):
    with pytest.raises(LogicError, match=message):
        logic.summary(log, logic.BENCH_FIGURES)


def test_counts_after_the_end_line_do_not_count():
    log = "end of run\nchecks = 1\nfailures = 0\ncaptures = 1\n"
    with pytest.raises(LogicError, match="no value for checks, failures, captures"):
        logic.summary(log, logic.BENCH_FIGURES)


# TESTER JUDGEMENTS

def test_captures_are_judged_one_check_each():
    paths = [TESTER_CASES / name for name in ("good.txt", "swapped.txt", "garbled.txt")]
    checks, failures, messages = logic.judge_captures(paths)
    assert (checks, failures) == (3, 2)
    assert "swapped.txt: levels swapped or polarity reversed" in messages[0]
    assert "garbled.txt" in messages[1]


# ICARUS

def test_fatal_is_an_error(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text('module stop; initial begin #5 $fatal(1, "stopped"); end endmodule\n')
    program = logic.compile_bench(tmp_path, "stop", [source])
    with pytest.raises(LogicError, match="FATAL"):
        logic.simulate(tmp_path, program)


def test_compile_error_is_an_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(LogicError, match="iverilog failed on broken"):
        logic.compile_bench(tmp_path, "broken", [source])


def test_bench_that_stops_early_is_an_error(tmp_path):
    source = tmp_path / "early.sv"
    source.write_text('module early; initial begin $display("checks = 5"); $finish; end endmodule\n')
    log = logic.simulate(tmp_path, logic.compile_bench(tmp_path, "early", [source]))
    with pytest.raises(LogicError, match="did not reach its end"):
        logic.summary(log, logic.BENCH_FIGURES)


def test_model_that_stops_is_an_error(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line for line in PARAMS.read_text().splitlines(True) if not line.startswith("seed")))
    with pytest.raises(LogicError, match="lacks a parameter"):
        logic.run_bench(tmp_path / "run", params)


# COMMAND LINE

def test_bench_needs_block_parameters_outside_signoff(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(logic, "BUILD_DIR", tmp_path)
    assert logic.main(["bench"]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_typed_parameters_are_refused_under_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench", "--params", str(PARAMS)]) == 1
    assert "not allowed under signoff" in capsys.readouterr().err


def test_command_prints_both_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "BUILD_DIR", tmp_path)
    assert logic.main(["bench", "--params", str(PARAMS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert sum(line.startswith("checks = ") for line in lines) == 1


# SEQUENCER AND ITS SLIPS

def test_sequencer_passes(tmp_path):
    result = logic.run_bench(tmp_path, PARAMS)
    assert result.failures == 0, result.messages[:5]
    assert result.checks > 100_000


def test_sequencer_resets_every_output(tmp_path):
    assert logic.run_reset(tmp_path) == 0


@pytest.mark.parametrize("patch", BENCH_SLIPS + [POLARITY_FAULT], ids=lambda path: path.stem)
def test_slip_fails_the_bench(tmp_path, patch):
    assert patch.read_text().startswith("Deliberate test bug, not a design change")
    rtl = patched_rtl(tmp_path / "copy", patch)
    assert logic.run_bench(tmp_path / "run", PARAMS, rtl=rtl).failures > 0


def test_slip_in_reset_leaves_unknown_outputs(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", ROOT / "tests" / "cases" / "logic" / "reset_test_pol.patch")
    assert logic.run_reset(tmp_path / "run", rtl=rtl) == 3
