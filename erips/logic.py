import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from erips import tester
from erips.tester import TesterError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "erips_model.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"
SEQUENCER_BENCH = ROOT / "benches" / "sequencer_tb.sv"
BUILD_DIR = ROOT / "build" / "logic"

RESET_FIGURES = ("outputs", "samples", "unknown")
BENCH_FIGURES = ("checks", "failures", "captures")
END_LINE = "end of run"
SUMMARY = re.compile(r"^(\w+) = (.*)$")
FATAL = re.compile(r"^\s*(FATAL|ERROR)\b")
REPORTED = 10  # bench failures repeated on stderr


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class BenchResult:
    checks: int
    failures: int
    messages: tuple


# RUN FOLDER

def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", BUILD_DIR)).resolve()


# ICARUS

def compile_bench(run_dir, name, sources):
    target = run_dir / f"{name}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(target), *(str(source) for source in sources)]
    try:
        done = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("iverilog is not on PATH") from None
    (run_dir / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        lines = (done.stdout + done.stderr).strip().splitlines() or ["no message"]
        raise LogicError(f"iverilog failed on {name}: {lines[0]}")
    return target


def simulate(run_dir, program, plusargs=()):
    """Runs vvp and returns its log; a non-zero exit, $fatal or an error line is an error.

    The benches end themselves by simulated time, so vvp runs without a wall-clock limit.
    """
    command = ["vvp", "-n", program.name, *plusargs]
    try:
        done = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("vvp is not on PATH") from None
    log = done.stdout + done.stderr
    log_path = run_dir / f"{program.stem}.log"
    log_path.write_text(log)
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if fatal:
        raise LogicError(f"{program.stem}: {fatal[0]} (see {log_path})")
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode} on {program.stem} (see {log_path})")
    return log


# SUMMARY

def summary(log, names):
    """The bench's closing figures, each a count printed once as 'name = N' before the end line."""
    lines = [line.strip() for line in log.splitlines()]
    if END_LINE not in lines:
        raise LogicError(f"the bench did not reach its end ('{END_LINE}' missing)")
    end = lines.index(END_LINE)

    found = {}
    for line in lines[:end]:
        match = SUMMARY.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is '{value}', not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no value for {', '.join(missing)}")
    return found


# TESTER JUDGEMENTS

def judge_captures(paths):
    """One check per capture through the tester's own procedure; an unusable capture fails."""
    failures, messages = 0, []
    for path in paths:
        try:
            verdict = tester.read_and_judge(path)
        except TesterError as error:
            failures += 1
            messages.append(f"tester: {error}")
            continue
        if not verdict.passed:
            failures += 1
            messages.append(f"tester: {Path(path).name}: {verdict.reason}")
    return len(paths), failures, messages


# BENCHES

def run_reset(run_dir, rtl=RTL):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    program = compile_bench(run_dir, "reset_tb", [RESET_BENCH, rtl])
    figures = summary(simulate(run_dir, program), RESET_FIGURES)
    if figures["outputs"] == 0 or figures["samples"] == 0:
        raise LogicError("the reset test sampled no output")
    return figures["unknown"]


def run_bench(run_dir, params, rtl=RTL):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    if not params.is_file():
        raise LogicError(f"no model parameter file {params}")
    captures = run_dir / "captures"
    shutil.rmtree(captures, ignore_errors=True)
    captures.mkdir()

    program = compile_bench(run_dir, "sequencer_tb", [SEQUENCER_BENCH, rtl, MODEL])
    log = simulate(run_dir, program, [f"+erips_params={params}", f"+captures={captures}"])
    figures = summary(log, BENCH_FIGURES)
    messages = [line.strip() for line in log.splitlines() if line.startswith("FAIL")]

    # every complete test pattern is one capture for the tester
    paths = sorted(captures.glob("pattern_*.txt"))
    if len(paths) != figures["captures"]:
        raise LogicError(f"the bench reports {figures['captures']} captures, {captures} holds {len(paths)}")
    if not paths:
        raise LogicError("the bench wrote no complete test pattern for the tester")
    judged, failed, judgements = judge_captures(paths)

    return BenchResult(figures["checks"] + judged, figures["failures"] + failed, tuple(messages + judgements))


def model_parameters(run_dir):
    from erips.model import block_parameters

    try:
        header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise LogicError(f"{error.args[0]} is not set; without --params the bench runs under signoff") from None
    return block_parameters(run_dir, header, netlist).path


# COMMAND LINE

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m erips.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reset", help="reset test of the sequencer")
    bench = commands.add_parser("bench", help="self-checking testbench of the sequencer around the model")
    bench.add_argument("--params", help="model parameter file, outside signoff only")
    arguments = parser.parse_args(argv)

    try:
        run_dir = run_folder()
        if arguments.command == "reset":
            unknown = run_reset(run_dir)
            print(f"erips.logic: reset test, {cpu_seconds():.1f} s of CPU")
            print(f"unknown = {unknown}")
            return 0

        if arguments.params and "SIGNOFF_DIR" in os.environ:
            raise LogicError("--params is not allowed under signoff, the model takes its parameters "
                             "from block simulations")
        params = arguments.params or model_parameters(run_dir)
        result = run_bench(run_dir, params)
    except ImportError as error:
        print(f"erips.logic: no model parameters, {error}", file=sys.stderr)
        return 1
    except (LogicError, OSError) as error:
        print(f"erips.logic: {error}", file=sys.stderr)
        return 1

    for message in result.messages[:REPORTED]:
        print(f"erips.logic: {message}", file=sys.stderr)
    if len(result.messages) > REPORTED:
        print(f"erips.logic: {len(result.messages) - REPORTED} more failures in {run_dir}", file=sys.stderr)
    print(f"erips.logic: sequencer testbench with {params}, {cpu_seconds():.1f} s of CPU")
    print(f"failures = {result.failures}")
    print(f"checks = {result.checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
