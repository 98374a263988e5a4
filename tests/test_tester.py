import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erips import tester

ROOT = Path(__file__).resolve().parents[1]
SETTLING_MV = np.array([60.0, 6.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0])


def half(level_mV, sign):
    """Eight samples of one half, settling towards level_mV from the other side."""
    return level_mV - sign * SETTLING_MV


def judged(level_pos_mV, level_neg_mV):
    return tester.judge(half(level_pos_mV, 1), half(level_neg_mV, -1))


# VERDICTS

def test_known_step_passes():
    verdict = judged(300.0, -300.0)
    assert verdict.passed
    assert verdict.gain_mV_per_fF == pytest.approx(6.0, rel=1e-12)
    assert verdict.offset_fF == pytest.approx(0.0, abs=1e-12)
    assert (verdict.level_pos_mV, verdict.level_neg_mV) == pytest.approx((300.0, -300.0))


def test_known_step_with_gain_and_offset():
    # 5.7 mV/fF and -2 fF: levels 5.7 * (50 - 2) and 5.7 * (-50 - 2)
    verdict = judged(5.7 * 48, 5.7 * -52)
    assert verdict.passed
    assert verdict.gain_mV_per_fF == pytest.approx(5.7, rel=1e-12)
    assert verdict.offset_fF == pytest.approx(-2.0, rel=1e-12)


def test_swapped_step_polarity_fails():
    verdict = tester.judge(half(-300.0, -1), half(300.0, 1))
    assert not verdict.passed
    assert verdict.reason == "levels swapped or polarity reversed"
    assert verdict.gain_mV_per_fF == pytest.approx(-6.0)


def test_equal_levels_fail_as_swapped():
    verdict = tester.judge([10.0] * 8, [10.0] * 8)
    assert not verdict.passed
    assert verdict.reason == "levels swapped or polarity reversed"


def test_offset_of_5_fF_with_correct_gain_passes():
    # Both levels are 10% high in their own windows, which the procedure must not judge.
    verdict = judged(330.0, -270.0)
    assert verdict.passed
    assert verdict.gain_mV_per_fF == pytest.approx(6.0)
    assert verdict.offset_fF == pytest.approx(5.0)


def test_correct_offset_with_a_level_10_percent_low_fails():
    # With zero offset both levels sit at +-gain * 50 fF, so one level 10% low is a gain 10% low.
    verdict = judged(270.0, -270.0)
    assert not verdict.passed
    assert verdict.offset_fF == pytest.approx(0.0, abs=1e-12)
    assert "level difference 540.0 mV" in verdict.reason


def test_one_level_10_percent_low_alone_is_a_5_percent_gain_error():
    verdict = judged(270.0, -300.0)
    assert verdict.passed
    assert verdict.gain_mV_per_fF == pytest.approx(5.7)
    assert verdict.offset_fF == pytest.approx(-15.0 / 5.7)


@pytest.mark.parametrize("level_pos, level_neg, passed", [
    (276.0, -276.0, True),  # 552 mV
    (275.9, -276.0, False),
    (324.0, -324.0, True),  # 648 mV
    (324.1, -324.0, False),
    (348.0, -252.0, True),  # +8 fF
    (348.1, -252.0, False),
    (252.0, -348.0, True),  # -8 fF
    (252.0, -348.1, False),
])
def test_window_edges(level_pos, level_neg, passed):
    assert judged(level_pos, level_neg).passed is passed


@pytest.mark.parametrize("level_pos, level_neg", [(400.0, -200.0), (200.0, -400.0)])
def test_offset_fails_in_both_directions(level_pos, level_neg):
    verdict = judged(level_pos, level_neg)
    assert not verdict.passed
    assert abs(verdict.offset_fF) == pytest.approx(50 / 3)
    assert "offset" in verdict.reason and "level difference" not in verdict.reason


def test_gain_and_offset_faults_are_both_reported():
    verdict = judged(400.0, -100.0)
    assert not verdict.passed
    assert "level difference 500.0 mV" in verdict.reason and "offset +30.00 fF" in verdict.reason


def test_only_last_four_samples_count():
    pos = [0.0, 0.0, 0.0, 0.0, 300.0, 300.0, 300.0, 300.0]
    neg = [0.0, 0.0, 0.0, 0.0, -300.0, -300.0, -300.0, -300.0]
    verdict = tester.judge(pos, neg)
    assert verdict.passed and verdict.gain_mV_per_fF == pytest.approx(6.0)


@pytest.mark.parametrize("pos, neg, message", [
    ([300.0] * 3, [-300.0] * 8, "\\+50 fF half holds 3 samples"),
    ([300.0] * 8, [], "-50 fF half holds 0 samples"),
    ([300.0] * 7 + [np.nan], [-300.0] * 8, "not finite"),
    ([300.0] * 8, [-300.0] * 7 + [np.inf], "not finite"),
])
def test_judge_refuses(pos, neg, message):
    with pytest.raises(tester.TesterError, match=message):
        tester.judge(pos, neg)


# COMMAND LINE

def run_cli(path):
    return subprocess.run([sys.executable, "-m", "erips.tester", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def capture_file(tmp_path, pos, neg):
    path = tmp_path / "tester.txt"
    lines = [f"pos {value}" for value in pos] + [f"neg {value}" for value in neg]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_pass(tmp_path):
    result = run_cli(capture_file(tmp_path, half(330.0, 1), half(-270.0, -1)))
    assert result.returncode == 0
    assert "gain = 6.0000 mV/fF" in result.stdout
    assert "offset = +5.000 fF" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("PASS")


def test_cli_swapped_fails(tmp_path):
    result = run_cli(capture_file(tmp_path, half(-300.0, -1), half(300.0, 1)))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "FAIL: levels swapped or polarity reversed"


@pytest.mark.parametrize("text", [
    "pos 300\npos 300\npos 300\npos 300\nneg -300\nneg -300\nneg -300\nneg x\n",
    "pos 300\npos 300\npos 300\npos 300\nneg -300\nneg -300\nneg -300\nmid -300\n",
    "pos 300\npos 300\npos 300\npos 300\nneg -300\nneg -300\nneg -300\nneg\n",
    "pos 300\npos 300\npos 300\nneg -300\nneg -300\nneg -300\nneg -300\n",
    "pos 300\npos 300\npos 300\npos nan\nneg -300\nneg -300\nneg -300\nneg -300\n",
])
def test_cli_unreadable_file(tmp_path, text):
    path = tmp_path / "tester.txt"
    path.write_text(text)
    result = run_cli(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("erips.tester:")


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode == 2 and result.stdout == ""
