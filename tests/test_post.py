import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import make_cases as cases
from erips import post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_post(bench, run_dir):
    environment = dict(os.environ)
    if run_dir is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, "-m", "erips.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values


def refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def copy_case(tmp_path, name):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


# BENCHES

def test_transfer():
    values = figures(run_post("transfer", CASES / "transfer"))
    assert values["gain"] == pytest.approx(cases.TRANSFER_GAIN, rel=1e-5)
    assert values["inl"] == pytest.approx(100 * 2 * cases.TRANSFER_BOW_MV / (cases.TRANSFER_GAIN * 200), rel=1e-5)
    assert values["points"] == 5


def test_step():
    values = figures(run_post("step", CASES / "step"))
    carry = cases.STEP_CARRY
    assert values["step_error"] == pytest.approx(100 * carry / (1 - carry), rel=1e-5)


def test_sine():
    values = figures(run_post("sine", CASES / "sine"))
    expected = 20 * np.log10(cases.SINE_GAIN * cases.SINE_AMPLITUDE_FF / cases.SINE_THIRD_MV)
    assert values["sinad"] == pytest.approx(expected, abs=1e-3)
    assert values["frames"] == 40


def test_offset():
    values = figures(run_post("offset", CASES / "offset"))
    assert values["offset"] == pytest.approx(cases.OFFSET_FF, rel=1e-5)
    assert values["gain"] == pytest.approx(cases.OFFSET_GAIN, rel=1e-5)


def test_selftest():
    values = figures(run_post("selftest", CASES / "selftest"))
    gain, offset = cases.SELFTEST_GAIN, cases.SELFTEST_OFFSET_FF
    assert values["level_pos"] == pytest.approx(gain * (50 + offset), rel=1e-5)
    assert values["level_neg"] == pytest.approx(gain * (-50 + offset), rel=1e-5)
    assert values["tester_gain"] == pytest.approx(gain, rel=1e-5)
    assert values["tester_offset"] == pytest.approx(offset, rel=1e-5)
    assert values["tester_pass"] == 1


def test_selftest_of_reversed_die_reports_fail(tmp_path):
    dc, out = cases.selftest_frames()
    columns = cases.synth_capture(dc, [-value for value in out],
                                  test_rise_s=cases.edge_start_s(cases.SELFTEST_RISE_EDGE) - 5e-9)
    cases.write_table(tmp_path / "capture.txt", columns)
    values = figures(run_post("selftest", tmp_path))
    assert values["tester_pass"] == 0
    assert values["tester_gain"] == pytest.approx(-cases.SELFTEST_GAIN, rel=1e-5)


def test_noise():
    values = figures(run_post("noise", CASES / "noise"))

    # White to 10 MHz. Referred to the input in fF/sqrt(Hz): the hold through k_int k_pre, the
    # integrator's output through k_int and the summing nodes through the gain at X.
    low, high = 1e3, 10e6
    omega = 2 * np.pi * cases.NOISE_HOLD_S
    k_x = cases.NOISE_K_INT * cases.NOISE_K_PRE / cases.NOISE_PREAMP_GAIN
    hold = cases.NOISE_DENSITIES["hold"] / (cases.NOISE_K_INT * cases.NOISE_K_PRE)
    clamp = cases.NOISE_DENSITIES["clamp"] / cases.NOISE_K_INT
    auto_zero = cases.NOISE_DENSITIES["az"] / k_x
    cross = 2 * hold * np.hypot(clamp, auto_zero) * (np.sin(omega * high) - np.sin(omega * low)) / omega

    def band(variance):
        return np.sign(variance) * np.sqrt(abs(variance) * 25e3 / 500e3)

    assert values["noise_hold"] == pytest.approx(band(hold**2 * (high - low)), rel=1e-5)
    assert values["noise_clamp"] == pytest.approx(band(clamp**2 * (high - low)), rel=1e-5)
    assert values["noise_az"] == pytest.approx(band(auto_zero**2 * (high - low)), rel=1e-5)
    assert values["noise_cds"] == pytest.approx(band(cross), rel=1e-5)
    assert values["noise_cds"] < 0
    total = (hold**2 + clamp**2 + auto_zero**2) * (high - low) - cross
    assert values["noise"] == pytest.approx(band(total), rel=1e-5)
    assert values["preamp_gain"] == pytest.approx(cases.NOISE_PREAMP_GAIN)
    assert "noise_int" not in values


# REFUSALS

def test_garbled_capture_gives_no_figure():
    refused(run_post("transfer", CASES / "transfer_garbled"), "'-nan' is not a number")


def test_missing_capture_gives_no_figure(tmp_path):
    refused(run_post("transfer", tmp_path), "no such file")


def test_missing_column_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "transfer")
    columns = post.capture.read_table(run_dir / "capture.txt").columns
    del columns["v(dcap)"]
    cases.write_table(run_dir / "capture.txt", columns)
    refused(run_post("transfer", run_dir), "no column 'v(dcap)'")


def test_capture_cut_mid_line_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "transfer")
    lines = (run_dir / "capture.txt").read_text().splitlines()
    cut = len(lines) * 3 // 4
    lines[cut] = " ".join(lines[cut].split()[:3])
    (run_dir / "capture.txt").write_text("\n".join(lines[: cut + 1]))
    refused(run_post("transfer", run_dir), "3 fields under 7 names")


@pytest.mark.parametrize("bench, message", [
    ("transfer", "the staircase spans -100.0 to 50.0 fF"),
    ("step", "2 frames held at +100 fF"),
    ("sine", "the sine needs 40"),
    ("selftest", "the first test pattern takes frames 2 to 17"),
])
def test_short_capture_gives_no_figure(tmp_path, bench, message):
    run_dir = copy_case(tmp_path, bench)
    lines = (run_dir / "capture.txt").read_text().splitlines(keepends=True)
    (run_dir / "capture.txt").write_text("".join(lines[: len(lines) * 17 // 20]))
    refused(run_post(bench, run_dir), message)


def test_first_frame_is_discarded(tmp_path):
    # The case's frame 0 is 400 mV off; moved to the last level, the same error must show.
    dc, out = cases.transfer_frames()
    out[-1] += cases.FIRST_FRAME_ERROR_MV
    out[0] -= cases.FIRST_FRAME_ERROR_MV
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(dc, out))
    values = figures(run_post("transfer", tmp_path))
    swept = np.array(cases.TRANSFER_LEVELS_FF)
    tilt = cases.FIRST_FRAME_ERROR_MV * swept[-1] / np.sum(swept**2)
    assert values["gain"] == pytest.approx(cases.TRANSFER_GAIN + tilt, rel=1e-5)
    assert values["points"] == 5


def test_offset_from_two_levels_in_either_order(tmp_path):
    dc, out = cases.offset_frames()
    dc = [dc[0], dc[2], dc[1]]
    out = [out[0], out[2], out[1]]
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(dc, out))
    values = figures(run_post("offset", tmp_path))
    assert values["offset"] == pytest.approx(cases.OFFSET_FF, rel=1e-5)
    assert values["gain"] == pytest.approx(cases.OFFSET_GAIN, rel=1e-5)


def test_offset_from_one_level_gives_no_figure(tmp_path):
    dc, out = cases.offset_frames()
    dc[-1] = dc[1]
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(dc, out))
    refused(run_post("offset", tmp_path), "1 distinct inputs, the fit needs 2")


def test_capture_of_the_discarded_frame_alone_gives_no_figure(tmp_path):
    dc, out = cases.transfer_frames()
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(dc[:1], out[:1]))
    refused(run_post("transfer", tmp_path), "1 frames, none after the 1 discarded")


def test_sine_without_its_discarded_frame_gives_no_figure(tmp_path):
    dc, out = cases.sine_frames()
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(dc[-40:], out[-40:]))
    refused(run_post("sine", tmp_path), "40 frames, the sine needs 40 after 1 discarded")


def test_wrong_frame_rate_gives_no_sinad(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "TICK_S", 200e-9)
    cases.write_table(tmp_path / "capture.txt", cases.synth_capture(*cases.sine_frames()))
    refused(run_post("sine", tmp_path), "frame rate 1.25e+06 Hz")


def test_noise_without_gain_column_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    (run_dir / "gains.txt").write_text(" k_int hold\n 2e-3 250e-9\n")
    refused(run_post("noise", run_dir), "no column 'k_pre'")


def test_noise_without_preamp_gain_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    (run_dir / "gains.txt").write_text(" k_int k_pre hold\n 2e-3 4 250e-9\n")
    refused(run_post("noise", run_dir), "no column 'preamp_gain'")


def test_noise_with_two_gain_rows_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    (run_dir / "gains.txt").write_text(" k_int k_pre hold preamp_gain\n 2e-3 4 250e-9 4\n 2e-3 4 250e-9 4\n")
    refused(run_post("noise", run_dir), "2 rows of numbers")


@pytest.mark.parametrize("name", ["hold", "clamp", "az"])
def test_noise_without_spectrum_gives_no_figure(tmp_path, name):
    run_dir = copy_case(tmp_path, "noise")
    (run_dir / f"noise_{name}.txt").unlink()
    refused(run_post("noise", run_dir), f"noise_{name}.txt: no such file")


@pytest.mark.parametrize("name", ["hold", "clamp", "az"])
def test_noise_with_negative_density_gives_no_figure(tmp_path, name):
    run_dir = copy_case(tmp_path, "noise")
    table = post.capture.read_table(run_dir / f"noise_{name}.txt").columns
    table["onoise_spectrum"][100] = -1e-9
    cases.write_table(run_dir / f"noise_{name}.txt", table)
    refused(run_post("noise", run_dir), "negative noise density")


def test_garbled_spectrum_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    path = run_dir / "noise_clamp.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-08", "e-0S")
    path.write_text("\n".join(lines) + "\n")
    refused(run_post("noise", run_dir), "is not a number")


def test_spectrum_without_density_column_gives_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    columns = post.capture.read_table(run_dir / "noise_az.txt").columns
    cases.write_table(run_dir / "noise_az.txt", {"frequency": columns["frequency"]})
    refused(run_post("noise", run_dir), "no column 'onoise_spectrum'")


def test_spectra_on_other_frequencies_give_no_figure(tmp_path):
    run_dir = copy_case(tmp_path, "noise")
    columns = post.capture.read_table(run_dir / "noise_az.txt").columns
    columns["frequency"] = columns["frequency"] * 1.01
    cases.write_table(run_dir / "noise_az.txt", columns)
    refused(run_post("noise", run_dir), "frequencies differ")


def test_unknown_bench_and_missing_run_folder():
    refused(run_post("nobench", CASES / "transfer"), "usage")
    refused(run_post("transfer", None), "SIGNOFF_DIR")
    refused(run_post("transfer", CASES / "absent"), "SIGNOFF_DIR")


def test_non_finite_figure_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(post.BENCHES, "broken", lambda run_dir: {"good": 1.0, "bad": float("nan")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["broken"]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "bad is nan" in output.err


# CASES

def test_cases_match_their_generator(tmp_path):
    cases.write_all(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.txt"))
    assert written == committed
    for path in written:
        assert (tmp_path / path).read_text() == (CASES / path).read_text(), path


# SIMULATION COST

def test_cost_per_frame():
    values = figures(run_post("cost", CASES / "cost"))
    assert values["wake_points"] == 1000
    assert values["wake_cpu"] == pytest.approx(10.5)
    assert values["accepted_frame"] == pytest.approx(1000)
    assert values["rejected_frame"] == pytest.approx(200)
    assert values["iterations_frame"] == pytest.approx(2000)
    assert values["cpu_frame"] == pytest.approx(10)


def test_cost_needs_both_reports(tmp_path):
    run_dir = copy_case(tmp_path, "cost")
    log = run_dir / "run.log"
    log.write_text("\n".join(log.read_text().splitlines()[:5]) + "\n")
    refused(run_post("cost", run_dir), "reported 1 times, 2 expected")


def test_cost_garbled_count(tmp_path):
    run_dir = copy_case(tmp_path, "cost")
    log = run_dir / "run.log"
    log.write_text(log.read_text().replace("Accepted timepoints = 5000", "Accepted timepoints = 5O00"))
    refused(run_post("cost", run_dir), "could not convert")


def test_cost_needs_frame_count(tmp_path):
    run_dir = copy_case(tmp_path, "cost")
    log = run_dir / "run.log"
    log.write_text(log.read_text().replace("frames = 4\n", ""))
    refused(run_post("cost", run_dir), "no frame count")
