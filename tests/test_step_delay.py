import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import make_cases as cases

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_table(root, shifts=cases.STEP_DELAY_SHIFTS):
    return subprocess.run([sys.executable, "-m", "erips.step_delay", str(root), *shifts], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def copy_case(tmp_path):
    return Path(shutil.copytree(CASES / "step_delay", tmp_path / "step_delay"))


def spec_dir(root, shift):
    return root / cases.step_delay_name(shift) / "transfer" / "spec"


def set_change(root, shift, change_pct):
    path = spec_dir(root, shift) / "values.csv"
    gain = cases.STEP_DELAY_GAIN * (1 + change_pct / 100)
    lines = [f"gain,tt,{gain:.6g},mV/fF,schematic" if line.startswith("gain,") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def edit_log(root, shift, edit):
    path = spec_dir(root, shift) / "transfer" / "tt" / "run.log"
    path.write_text(edit(path.read_text()))


def set_edge(root, shift, edge, time_ns):
    def edit(text):
        lines = [f"edge_{edge} = {1e-9 * time_ns:.6e}" if line.startswith(f"edge_{edge} ") else line
                 for line in text.splitlines()]
        return "\n".join(lines) + "\n"
    edit_log(root, shift, edit)


def rows(result):
    names = [cases.step_delay_name(shift) for shift in [None] + cases.STEP_DELAY_SHIFTS]
    table = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            table[fields[0]] = [fields[1]] + [float(field) for field in fields[2:]]
    return table


def refused(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


# TABLE

def test_known_sweep():
    result = run_table(CASES / "step_delay")
    assert result.returncode == 0, result.stderr
    table = rows(result)
    assert list(table) == ["unpatched", "shift-3", "shift0", "shift3", "shift10"]

    for shift in [None] + cases.STEP_DELAY_SHIFTS:
        label, step, rot, others, gain, inl, change, points, cpu = table[cases.step_delay_name(shift)]
        moved = 0.0 if shift is None else float(shift) + cases.STEP_DELAY_STEP_ERROR_NS
        assert step == pytest.approx(moved, abs=1e-3)
        assert rot == pytest.approx(moved, abs=1e-3)
        assert others == pytest.approx(0.0 if shift is None else cases.STEP_DELAY_DRIFT_NS, abs=1e-3)
        assert gain == pytest.approx(cases.STEP_DELAY_GAIN * (1 + cases.STEP_DELAY_CHANGE_PCT[shift] / 100), rel=1e-6)
        assert inl == pytest.approx(cases.STEP_DELAY_INL_PCT, rel=1e-3)
        assert change == pytest.approx(cases.STEP_DELAY_CHANGE_PCT[shift], abs=1e-4)
        assert points == cases.STEP_DELAY_RUSAGE["Accepted timepoints"]
        assert cpu == pytest.approx(cases.STEP_DELAY_RUSAGE["Transient analysis time"], abs=0.5)
    assert table["shift-3"][0] == "-3" and table["shift10"][0] == "+10"
    assert result.stdout.splitlines()[-1] == (
        "Gain within 0.1% of the 0 ns run from -3 to +10 ns: yes, largest change -0.0800% at +10 ns")


def test_gain_outside_flatness_fails(tmp_path):
    root = copy_case(tmp_path)
    set_change(root, "10", -0.15)
    result = run_table(root)
    assert result.returncode == 1
    assert rows(result)["shift10"][6] == pytest.approx(-0.15, abs=1e-4)
    assert result.stdout.splitlines()[-1].endswith("no, largest change -0.1500% at +10 ns")


@pytest.mark.parametrize("changes, worst", [
    ({"-3": -0.08, "10": -0.05}, "-0.0800% at -3 ns"),
    ({"-3": -0.05, "10": -0.08}, "-0.0800% at +10 ns"),
    ({"3": 0.09, "10": -0.08}, "+0.0900% at +3 ns"),
    ({"3": 0.08, "10": -0.09}, "-0.0900% at +10 ns"),
])
def test_largest_change_in_either_order(tmp_path, changes, worst):
    root = copy_case(tmp_path)
    for shift, change in changes.items():
        set_change(root, shift, change)
    result = run_table(root)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].endswith(f"yes, largest change {worst}")


def test_gain_change_is_against_the_zero_run_not_the_unpatched(tmp_path):
    root = copy_case(tmp_path)
    set_change(root, None, -0.5)
    result = run_table(root)
    assert result.returncode == 0
    assert rows(result)["unpatched"][6] == pytest.approx(-0.5, abs=1e-4)
    assert rows(result)["shift10"][6] == pytest.approx(-0.08, abs=1e-4)


def test_step_on_the_wrong_side_is_not_judged(tmp_path):
    root = copy_case(tmp_path)
    set_edge(root, "-3", "step_rise", cases.STEP_DELAY_EDGES_NS["step_rise"] + 3)
    result = run_table(root)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "Not judged: shift-3 puts the step +3.000 ns from its edge"


def test_moved_track_edge_is_not_judged(tmp_path):
    root = copy_case(tmp_path)
    set_edge(root, "3", "trk_close", cases.STEP_DELAY_EDGES_NS["trk_close"] + 0.2)
    result = run_table(root)
    assert result.returncode == 1
    assert rows(result)["shift3"][3] == pytest.approx(0.2, abs=1e-3)
    assert "shift3 moves an edge that should stay by 0.200 ns" in result.stdout.splitlines()[-1]


def test_track_edge_within_its_guard_is_judged(tmp_path):
    root = copy_case(tmp_path)
    set_edge(root, "-3", "trk_close", cases.STEP_DELAY_EDGES_NS["trk_close"] + 0.04)
    result = run_table(root)
    assert result.returncode == 0
    assert rows(result)["shift-3"][3] == pytest.approx(0.04, abs=1e-3)


# REFUSALS

def test_missing_values_file_gives_no_table(tmp_path):
    root = copy_case(tmp_path)
    (spec_dir(root, "3") / "values.csv").unlink()
    refused(run_table(root), "shift3/transfer/spec/values.csv: no such file")


def test_missing_unpatched_run_gives_no_table(tmp_path):
    root = copy_case(tmp_path)
    shutil.rmtree(root / "unpatched")
    refused(run_table(root), "unpatched/transfer/spec/values.csv: no such file")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("gain,tt,5.9,", "gain,tt,5.9o,"), "'5.9o' is not a number"),
    (lambda text: text.replace("gain,tt,5.9,", "gain,tt,nan,"), "nan"),
    (lambda text: text.replace("gain,tt,5.9,mV/fF,schematic", "gain,tt,5.9"), "line 2: 3 fields under 5 names"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("inl,")),
     "no row 'inl' at tt"),
    (lambda text: text + "gain,tt,5.8,mV/fF,schematic\n", "row 'gain' twice at tt"),
    (lambda text: "", "empty file"),
])
def test_garbled_values_file_gives_no_table(tmp_path, garble, message):
    root = copy_case(tmp_path)
    path = spec_dir(root, "0") / "values.csv"
    path.write_text(garble(path.read_text()))
    refused(run_table(root), message)


@pytest.mark.parametrize("garble, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("edge_az_open")),
     "'edge_az_open' printed 0 times"),
    (lambda text: text + "edge_step_rise      =  1.196000e-08\n", "'edge_step_rise' printed 2 times"),
    (lambda text: text.replace("Accepted timepoints = 13218", "Accepted timepoints"),
     "'Accepted timepoints' printed 0 times"),
    (lambda text: text.replace("edge_trk_close      =  1.2251", "edge_trk_close      =  1,2251"),
     "is not a number"),
])
def test_garbled_log_gives_no_table(tmp_path, garble, message):
    root = copy_case(tmp_path)
    edit_log(root, "10", garble)
    refused(run_table(root), message)


def test_sweep_without_zero_run_gives_no_table():
    refused(run_table(CASES / "step_delay", ["-3", "3", "10"]), "exactly one 0 ns run")


def test_repeated_shift_gives_no_table():
    refused(run_table(CASES / "step_delay", ["-3", "0", "3", "3"]), "a shift is repeated")
