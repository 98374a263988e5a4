import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from erips.post import RUSAGE

CORNER = "tt"
REFERENCE = "unpatched"
RUN_OUT = "transfer"  # signoff's folder beside each copy
GAIN_FLATNESS_PCT = 0.1  # Design review, DR-1
SHIFT_TOLERANCE_NS = 0.2  # measured step against the set shift
# TRK's closing moves by 14 to 41 ps in the sweep at tt. A patch that moved an edge by mistake
# would move it by about the shift.
FIXED_TOLERANCE_NS = 0.1
MOVED_EDGES = ("step_rise", "rot_step")
FIXED_EDGES = ("xc_open", "az_open", "trk_close", "trk_open", "step_fall", "xc_close")


class StepDelayError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    shift_ns: float  # None for the unpatched reference
    gain: float
    inl: float
    edges_ns: dict
    cost: dict


def shift_label(shift_ns):
    if shift_ns is None:
        return "-"
    return "0" if shift_ns == 0 else f"{shift_ns:+g}"


# READING

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StepDelayError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StepDelayError(f"{where}: {text}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise StepDelayError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StepDelayError(f"{path}: unreadable ({error})") from None


def read_rows(path):
    """Gain and INL at the corner from a run's values.csv; every line must parse."""
    lines = read_text(path).splitlines()
    if not lines:
        raise StepDelayError(f"{path}: empty file")
    header = next(csv.reader(lines[:1]))
    if header[:3] != ["row", "where", "value"]:
        raise StepDelayError(f"{path}: header '{lines[0]}', expected row,where,value,...")

    rows = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(header):
            raise StepDelayError(f"{path} line {line_number}: {len(fields)} fields under {len(header)} names")
        row, where, value = fields[:3]
        if where != CORNER:
            continue
        if row in rows:
            raise StepDelayError(f"{path}: row '{row}' twice at {CORNER}")
        rows[row] = number(value, f"{path} line {line_number}")

    for row in ("gain", "inl"):
        if row not in rows:
            raise StepDelayError(f"{path}: no row '{row}' at {CORNER}")
    return rows["gain"], rows["inl"]


def single_figure(text, label, path):
    values = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise StepDelayError(f"{path}: '{label}' printed {len(values)} times, 1 expected")
    return number(values[0], f"{path}: {label}")


def read_log(path):
    """Phase edges in ns after their CLK edges, and the rusage counts, from a run's log."""
    text = read_text(path)
    edges = {edge: 1e9 * single_figure(text, f"edge_{edge}", path) for edge in MOVED_EDGES + FIXED_EDGES}
    cost = {key: single_figure(text, label, path) for key, label in RUSAGE.items()}
    return edges, cost


def read_run(root, name, shift_ns):
    out = Path(root) / name / RUN_OUT
    gain, inl = read_rows(out / "spec" / "values.csv")
    edges, cost = read_log(out / "spec" / "transfer" / CORNER / "run.log")
    return Run(name, shift_ns, gain, inl, edges, cost)


# TABLE

def moves_ns(run, reference):
    return {edge: run.edges_ns[edge] - reference.edges_ns[edge] for edge in run.edges_ns}


def judge(reference, runs):
    """Table lines and whether the sweep is judged and flat.

    The gain of every run is compared with the 0 ns run, which goes through the same patch. The
    edges are compared with the unpatched run, so the shift is measured, not assumed.
    """
    zero = [run for run in runs if run.shift_ns == 0]
    if len(zero) != 1:
        raise StepDelayError("the sweep needs exactly one 0 ns run")
    zero = zero[0]

    lines = [
        f"Step delay at {CORNER}: transfer bench, one run a shift. Edges move against the unpatched run, the",
        "gain changes against the 0 ns run. Others is the largest move of XC, AZ, TRK and the step's return.",
        f"{'run':<10} {'shift':>6} {'step':>8} {'ROT':>8} {'others':>7} {'gain':>8} {'INL':>9} "
        f"{'change':>8} {'points':>7} {'CPU':>6}",
        f"{'':<10} {'ns':>6} {'ns':>8} {'ns':>8} {'ns':>7} {'mV/fF':>8} {'%':>9} {'%':>8} {'':>7} {'s':>6}",
    ]
    changes = {}
    misplaced = []
    for run in [reference] + sorted(runs, key=lambda run: run.shift_ns):
        moved = moves_ns(run, reference)
        others = max(abs(moved[edge]) for edge in FIXED_EDGES)
        change = 100 * (run.gain / zero.gain - 1)
        if run is not reference:
            changes[run.shift_ns] = change
            if abs(moved["step_rise"] - run.shift_ns) > SHIFT_TOLERANCE_NS:
                misplaced.append(f"{run.name} puts the step {moved['step_rise']:+.3f} ns from its edge")
            if others > FIXED_TOLERANCE_NS:
                misplaced.append(f"{run.name} moves an edge that should stay by {others:.3f} ns")
        lines.append(
            f"{run.name:<10} {shift_label(run.shift_ns):>6} {moved['step_rise']:>+8.3f} "
            f"{moved['rot_step']:>+8.3f} {others:>7.3f} {run.gain:>8.5f} {run.inl:>9.6f} {change:>+8.4f} "
            f"{run.cost['accepted']:>7.0f} {run.cost['cpu']:>6.0f}")

    if misplaced:
        lines.append("Not judged: " + "; ".join(misplaced))
        return lines, False

    worst = max(changes, key=lambda shift: abs(changes[shift]))
    flat = all(abs(change) <= GAIN_FLATNESS_PCT for change in changes.values())
    span = f"{shift_label(min(changes))} to {shift_label(max(changes))} ns"
    lines.append(
        f"Gain within {GAIN_FLATNESS_PCT}% of the 0 ns run from {span}: {'yes' if flat else 'no'}, "
        f"largest change {changes[worst]:+.4f}% at {shift_label(worst)} ns")
    return lines, flat


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m erips.step_delay FOLDER SHIFT_NS...", file=sys.stderr)
        return 2
    root = argv[0]

    # print nothing until every run is read
    try:
        shifts = {text: number(text, "shift") for text in argv[1:]}
        if len(set(shifts.values())) != len(argv) - 1:
            raise StepDelayError(f"a shift is repeated in {' '.join(argv[1:])}")
        reference = read_run(root, REFERENCE, None)
        runs = [read_run(root, f"shift{text}", shift) for text, shift in shifts.items()]
        lines, flat = judge(reference, runs)
    except StepDelayError as error:
        print(f"erips.step_delay: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0 if flat else 1


if __name__ == "__main__":
    sys.exit(main())
