import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
NUM_CORES = 2
DRC_DECK = "drc/sg13g2_maximal.lydrc"
STA_FIGURES = ("setup_slack", "hold_slack", "late_derate", "early_derate", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")

# OpenSTA keeps delays in single precision, so a derate read back from arrivals is good to
# about 1e-4 %. It is given to 0.01 %.
DERATE_DIGITS = 2

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ROUTE_DRC_LINE = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = .+ on Layer \S+)$")
ROUTE_DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def last_count(pattern, text, what, path):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"{path}: no line with the {what}")
    return int(found[-1])


# REPORT PARSING
def route_drc_count(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log."""
    count = 0
    for line in read_text(report).splitlines():
        if not line.strip():
            continue
        if not ROUTE_DRC_LINE.match(line):
            raise FlowError(f"{report}: unexpected line '{line.strip()}'")
        count += line.startswith("violation type:")
    logged = last_count(ROUTE_DRC_TOTAL, read_text(log), "router's violation count", log)
    if logged != count:
        raise FlowError(f"{report} lists {count} violations, {log} says {logged}")
    return count


def antenna_count(report, log):
    """Nets that break an antenna rule after routing; the report lists each of them."""
    listed = sum(line.startswith("Net: ") for line in read_text(report).splitlines())
    logged = last_count(ANTENNA_NETS, read_text(log), "antenna checker's net count", log)
    if logged != listed:
        raise FlowError(f"{report} lists {listed} nets, {log} says {logged}")
    return logged


def klayout_drc_count(report):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise FlowError(f"can't read {report}: no such file") from None
    except ElementTree.ParseError as error:
        raise FlowError(f"{report}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{report}: not a KLayout report database")
    return len(items.findall("item"))


def read_sta(path):
    """The figures that the timing script wrote for one corner."""
    found = {}
    for line in read_text(path).splitlines():
        match = VALUE.match(line)
        if not match:
            raise FlowError(f"{path}: unexpected line '{line.strip()}'")
        name, text = match.groups()
        if name not in STA_FIGURES:
            continue
        if name in found:
            raise FlowError(f"{path}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is '{text}', not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: {name} is {text}")
        found[name] = value
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise FlowError(f"{path}: no value for {', '.join(missing)}")
    return found


def combine(layout_violations, corners):
    """The figures of the routed block from its layout counts and its timing at each corner."""
    if not corners:
        raise FlowError("no corner was timed")
    electrical = sum(int(timing[name]) for timing in corners.values() for name in ELECTRICAL)
    return {
        "violations": sum(layout_violations.values()) + electrical,
        "setup_slack": min(timing["setup_slack"] for timing in corners.values()),
        "hold_slack": min(timing["hold_slack"] for timing in corners.values()),
        "derate": round(min(min(timing["late_derate"], timing["early_derate"]) for timing in corners.values()),
                        DERATE_DIGITS),
    }


# RUNNING THE TOOLS
def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {done.returncode}; see {log}\n"
                        + "\n".join(tail))


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise FlowError(f"not on the PATH: {', '.join(missing)}")


def flow_files(make, name):
    """The files that a variable of the flow lists, as the flow's Makefile sets it."""
    done = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, cwd=ROOT)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{name}: ")]
    if done.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow's Makefile gave no {name}")
    files = lines[0].split()[1:]
    if not files or not all(Path(path).is_file() for path in files):
        raise FlowError(f"{name} lists no file or a missing one: '{lines[0]}'")
    return files


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    flow_home = Path(flow_home)
    require_tools("make", "openroad", "yosys", "klayout")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # FLOW
    run(make + ["finish"], work / "flow.log")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # LAYOUT CHECKS
    # Density rules are left out because the chip's fill meets them, which a few cells in a
    # 100 um core never could.
    drc_report = work / "drc.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(flow_home / "platforms" / PLATFORM / DRC_DECK)],
        work / "drc.log")
    layout = {
        "routing": route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
        "antenna": antenna_count(reports / "drt_antennas.log", logs / "5_2_route.log"),
        "drc": klayout_drc_count(drc_report),
    }

    # TIMING
    # One session a corner, each with the Liberty that the flow used for it and no other.
    corners = {}
    for corner in CORNERS:
        output = work / f"sta_{corner}.txt"
        env = dict(os.environ, ERIPS_CORNER=corner, ERIPS_RESULTS=str(results), ERIPS_SDC=str(FLOW / "sequencer.sdc"),
                   ERIPS_STA_OUT=str(output), ERIPS_LIBERTY=" ".join(flow_files(make, f"{corner.upper()}_LIB_FILES")))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], work / f"sta_{corner}.log", env)
        corners[corner] = read_sta(output)
    return layout, corners, results


def cell_count(results):
    """Standard cells of the routed block, fillers and taps aside, from its final netlist."""
    netlist = read_text(results / "6_final.v")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.MULTILINE)
    if not cells:
        raise FlowError(f"{results / '6_final.v'}: no cell")
    return len(cells)


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        layout, corners, results = run_flow(work)
        figures = combine(layout, corners)
        cells = cell_count(results)
    except (FlowError, OSError) as error:
        print(f"erips.flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, timing in corners.items():
        print(f"{corner}: setup {timing['setup_slack']:.3f} ns, hold {timing['hold_slack']:.3f} ns, derate "
              f"{timing['late_derate']:.4f}% late and {timing['early_derate']:.4f}% early, electrical "
              + ", ".join(f"{name} {int(timing[name])}" for name in ELECTRICAL), file=sys.stderr)
    print(f"layout violations: {', '.join(f'{name} {count}' for name, count in layout.items())}", file=sys.stderr)
    print(f"{cells} cells; wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s; "
          f"results in {work}", file=sys.stderr)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack = {figures['setup_slack']:.4f}")
    print(f"hold_slack = {figures['hold_slack']:.4f}")
    print(f"derate = {figures['derate']:.{DERATE_DIGITS}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
