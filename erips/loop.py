import math
import os
import re
import subprocess
import sys
from pathlib import Path

from erips import netlist
from erips.ngspice import failures
from erips.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
CELL = "integrator"
CUT_CELL = "integrator_loops"
SUMMING_NODES = ("STP", "STN")
FIGURES = ("pm_integrator", "pm_integrator_cm", "pm_preamp", "pm_preamp_cm", "pm_vcm", "vcm_unity_mhz",
           "gbw_mhz", "dc_gain_db")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LoopError(RuntimeError):
    pass


def cut_cell(netlist_path):
    cell = netlist.flatten(netlist.read(netlist_path), CELL)
    loops = netlist.find_loops(cell, *SUMMING_NODES)
    return netlist.describe(cell, loops), netlist.cut(cell, loops, CUT_CELL)


def compose(deck, includes):
    """The deck with its title first and the includes ahead of its body."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, *(f'.include "{path}"' for path in includes), body])


def is_figure(line):
    match = VALUE.match(line)
    return bool(match) and match[1] in FIGURES


def figures(log):
    """The bench's figures from the ngspice log; any sign of a failed simulation is an error."""
    lines = log.splitlines()
    failed = failures(log)
    if failed:
        raise LoopError(f"ngspice failed: {failed[0]}")
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise LoopError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise LoopError(f"{match[1]} is '{match[2]}', not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LoopError(f"no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise LoopError(f"{name} is {value}")
    return found


def run(run_dir, header, cells):
    description, cut = cut_cell(cells)
    for line in description:
        print(f"loop cut: {line}")
    cut_path = run_dir / f"{CUT_CELL}.spice"
    cut_path.write_text(f"* {CELL} with the loops cut at the gates of its input pair and control node\n{cut}")
    deck_path = run_dir / "loop.sp"
    deck_path.write_text(compose(DECK.read_text(), [header, cells, cut_path]))

    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / "loop.log").write_text(log)
    print("\n".join(line for line in log.splitlines() if not is_figure(line)))
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with {done.returncode}; see {run_dir / 'loop.log'}")
    return figures(log)


def main():
    try:
        run_dir, header, cells = (Path(os.environ[name]) for name in
                                  ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"erips.loop: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        found = run(run_dir, header, cells)
    except (NetlistError, LoopError, OSError) as error:
        print(f"erips.loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
