import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erips import tester

ROOT = Path(__file__).resolve().parents[1]
TESTER_CASES = ROOT / "tests" / "cases" / "tester"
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


@pytest.mark.parametrize("level_neg", [10.0, 10.0 - 39.0, 10.0 + 39.0])
def test_levels_that_do_not_differ_fail_as_stuck(level_neg):
    verdict = tester.judge([10.0] * 8, [level_neg] * 8)
    assert not verdict.passed
    assert verdict.stuck and verdict.margin == -np.inf
    assert verdict.reason.startswith("output stuck: the halves differ by ")
    assert "swapped" not in verdict.reason


def test_levels_just_outside_the_spread_are_judged():
    assert not tester.judge([10.0] * 8, [10.0 - 40.0] * 8).stuck
    assert tester.judge([10.0] * 8, [10.0 + 40.0] * 8).reason == "levels swapped or polarity reversed"


def test_spread_limit_follows_the_noise_and_settling_limits():
    # 0.2 fF rms in 25 kHz is 0.2 * sqrt(20) fF a sample; 6.4 sigma at 6.72 mV/fF and 0.1% of 1344 mV
    assert tester.SPREAD_LIMIT_MV == pytest.approx(6.4 * 0.2 * np.sqrt(20) * 6.72 + 1.344, rel=1e-12)


@pytest.mark.parametrize("oscillating", ["pos", "neg"])
def test_alternating_half_fails_although_its_mean_is_right(oscillating):
    swing = np.array([-100.0, 100.0, -100.0, 100.0, -100.0, 100.0, -100.0, 100.0])
    pos, neg = half(300.0, 1), half(-300.0, -1)
    if oscillating == "pos":
        pos = 300.0 + swing
    else:
        neg = -300.0 + swing
    verdict = tester.judge(pos, neg)
    assert (verdict.level_pos_mV, verdict.level_neg_mV) == pytest.approx((300.0, -300.0))
    assert not verdict.passed
    assert verdict.spread_mV == pytest.approx(200.0)
    name = "+50 fF" if oscillating == "pos" else "-50 fF"
    assert verdict.reason == (f"the {name} half's last 4 samples spread over 200.0 mV, "
                              f"more than {tester.SPREAD_LIMIT_MV:.1f} mV (output not settled)")


@pytest.mark.parametrize("spread, passed", [(39.8, True), (39.9, False)])
def test_spread_edge(spread, passed):
    pos = [300.0] * 4 + [300.0, 300.0 + spread, 300.0, 300.0]
    verdict = tester.judge(pos, half(-300.0, -1))
    assert verdict.passed is passed
    assert verdict.spread_mV == pytest.approx(spread)


def test_only_the_last_four_samples_count_for_the_spread():
    pos = [0.0, 500.0, 0.0, 500.0, 300.0, 300.0, 300.0, 300.0]
    assert tester.judge(pos, half(-300.0, -1)).spread_mV == 0.0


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


# SEVERAL CAPTURES

# gain in mV/fF and offset in fF, as in the tester cases
GOOD = (6.0, 2.0)
TIGHT = (6.24, -1.0)
LOW_GAIN = (5.4, 0.0)
HIGH_OFFSET = (6.0, 12.0)
SWAPPED = (-6.0, 0.0)


def die_halves(gain, offset_fF):
    return half(gain * (50 + offset_fF), 1), half(gain * (-50 + offset_fF), -1)


def judged_die(named_dies):
    names = [name for name, _ in named_dies]
    return tester.judge_all([die_halves(*die) for _, die in named_dies], names)


@pytest.mark.parametrize("die, gain_margin, offset_margin, margin", [
    (GOOD, 1.0, 0.75, 0.75),
    (TIGHT, 0.5, 0.875, 0.5),
    (LOW_GAIN, -0.25, 1.0, -0.25),
    (HIGH_OFFSET, 1.0, -0.5, -0.5),
    ((5.52, 8.0), 0.0, 0.0, 0.0),
])
def test_margins(die, gain_margin, offset_margin, margin):
    verdict = tester.judge(*die_halves(*die))
    assert verdict.gain_margin == pytest.approx(gain_margin, abs=1e-9)
    assert verdict.offset_margin == pytest.approx(offset_margin, abs=1e-9)
    assert verdict.margin == pytest.approx(margin, abs=1e-9)


def test_swapped_die_has_no_margin():
    assert tester.judge(*die_halves(*SWAPPED)).margin == -np.inf


def test_spread_is_a_margin():
    pos = [300.0] * 4 + [290.0, 310.0, 300.0, 300.0]  # half of the window, about 19.9 mV
    verdict = tester.judge(pos, half(-300.0, -1))
    assert verdict.spread_margin == pytest.approx(1 - 20.0 / tester.SPREAD_LIMIT_MV)
    assert verdict.margin == pytest.approx(verdict.spread_margin)
    assert verdict.margin_text() == f"spread 20.0 mV within a half, {verdict.spread_margin:.0%} of its window left"


@pytest.mark.parametrize("order", [("good", "noisy"), ("noisy", "good")])
def test_passing_die_names_a_spread_as_its_least_margin_in_either_order(order):
    noisy = ([300.0] * 4 + [285.0, 315.0, 300.0, 300.0], half(-300.0, -1))
    captures = {"good": die_halves(*GOOD), "noisy": noisy}
    die = tester.judge_all([captures[name] for name in order], list(order))
    assert die.passed and die.names[die.worst] == "noisy"
    assert die.reason.startswith("least margin in noisy: spread 30.0 mV within a half")


@pytest.mark.parametrize("order", [("low_gain", "stuck"), ("stuck", "low_gain")])
def test_stuck_capture_is_the_worst_in_either_order(order):
    captures = {"low_gain": die_halves(*LOW_GAIN), "stuck": ([120.0] * 8, [120.0] * 8)}
    die = tester.judge_all([captures[name] for name in order], list(order))
    assert die.names[die.worst] == "stuck"
    assert "output stuck" in die.reason and die.reason.endswith("(2 of 2 failing)")


@pytest.mark.parametrize("order", [("good", "low_gain"), ("low_gain", "good")])
def test_failing_capture_fails_the_die_in_either_order(order):
    dies = {"good": GOOD, "low_gain": LOW_GAIN}
    die = judged_die([(name, dies[name]) for name in order])
    assert not die.passed
    assert die.names[die.worst] == "low_gain"
    assert [verdict.passed for verdict in die.verdicts] == [name == "good" for name in order]
    assert die.reason == "worst capture low_gain: level difference 540.0 mV outside 552 to 648 mV (1 of 2 failing)"


@pytest.mark.parametrize("order", [("good", "tight"), ("tight", "good")])
def test_passing_die_names_the_least_margin_in_either_order(order):
    dies = {"good": GOOD, "tight": TIGHT}
    die = judged_die([(name, dies[name]) for name in order])
    assert die.passed
    assert die.names[die.worst] == "tight"
    assert die.reason == "least margin in tight: level difference 624.0 mV, 50% of the test gain window left"


@pytest.mark.parametrize("order", [("good", "high_offset"), ("high_offset", "good")])
def test_passing_die_names_an_offset_as_its_least_margin(order):
    dies = {"good": GOOD, "high_offset": (6.0, -6.0)}
    die = judged_die([(name, dies[name]) for name in order])
    assert die.passed
    assert die.names[die.worst] == "high_offset"
    assert die.reason == "least margin in high_offset: test offset -6.00 fF, 25% of the offset window left"


@pytest.mark.parametrize("order", [("low_gain", "high_offset"), ("high_offset", "low_gain")])
def test_two_failing_captures_name_the_farther_outside(order):
    dies = {"low_gain": LOW_GAIN, "high_offset": HIGH_OFFSET}
    die = judged_die([(name, dies[name]) for name in order])
    assert not die.passed
    assert die.names[die.worst] == "high_offset"
    assert die.reason == "worst capture high_offset: test offset +12.00 fF outside +-8 fF (2 of 2 failing)"


@pytest.mark.parametrize("order", [("low_gain", "swapped"), ("swapped", "low_gain")])
def test_swapped_capture_is_the_worst_in_either_order(order):
    dies = {"low_gain": LOW_GAIN, "swapped": SWAPPED}
    die = judged_die([(name, dies[name]) for name in order])
    assert die.names[die.worst] == "swapped"
    assert die.reason.endswith("levels swapped or polarity reversed (2 of 2 failing)")


def test_one_capture_is_judged_as_by_judge():
    halves = die_halves(*TIGHT)
    die = tester.judge_all([halves])
    assert die.verdicts == (tester.judge(*halves),)
    assert die.passed and die.worst == 0 and die.names == ("capture 1",)


@pytest.mark.parametrize("bad", [None, ([300.0] * 3, [-300.0] * 8), ([300.0] * 8, [-300.0] * 7 + [np.nan]),
                                 ([300.0] * 8,)])
@pytest.mark.parametrize("bad_first", [True, False])
def test_unusable_capture_fails_the_die_in_either_order(bad, bad_first):
    captures = [bad, die_halves(*GOOD)] if bad_first else [die_halves(*GOOD), bad]
    names = ["bad", "good"] if bad_first else ["good", "bad"]
    with pytest.raises(tester.TesterError, match="^bad: "):
        tester.judge_all(captures, names)


def test_judge_all_refuses_no_capture():
    with pytest.raises(tester.TesterError, match="no capture"):
        tester.judge_all([])


# COMMAND LINE

def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "erips.tester", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def capture_file(tmp_path, pos, neg):
    path = tmp_path / "tester.txt"
    lines = [f"pos {value}" for value in pos] + [f"neg {value}" for value in neg]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_pass(tmp_path):
    result = run_cli(capture_file(tmp_path, half(330.0, 1), half(-270.0, -1)))
    assert result.returncode == 0
    assert "test_gain = 6.0000 mV/fF" in result.stdout
    assert "test_offset = +5.000 fF" in result.stdout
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


# COMMAND LINE, SEVERAL CAPTURES

def case_path(name):
    return TESTER_CASES / f"{name}.txt"


def test_cli_several_captures_prints_each():
    paths = [case_path(name) for name in ("good", "tight", "low_gain")]
    result = run_cli(*paths)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 19
    for expected in [
        f"{paths[0]}: level_pos = 312.00 mV",
        f"{paths[0]}: test_offset = +2.000 fF",
        f"{paths[0]}: spread = 0.00 mV",
        f"{paths[0]}: PASS: test gain and test offset within limits",
        f"{paths[1]}: level_neg = -318.24 mV",
        f"{paths[1]}: test_gain = 6.2400 mV/fF",
        f"{paths[1]}: test_offset = -1.000 fF",
        f"{paths[2]}: test_gain = 5.4000 mV/fF",
        f"{paths[2]}: FAIL: level difference 540.0 mV outside 552 to 648 mV",
    ]:
        assert expected in lines
    assert lines[-1] == f"FAIL: worst capture {paths[2]}: level difference 540.0 mV outside 552 to 648 mV (1 of 3 failing)"


@pytest.mark.parametrize("order", [("good", "low_gain"), ("low_gain", "good")])
def test_cli_failing_capture_fails_the_die_in_either_order(order):
    result = run_cli(*map(case_path, order))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith(f"FAIL: worst capture {case_path('low_gain')}: level difference 540.0")


@pytest.mark.parametrize("order", [("good", "tight"), ("tight", "good")])
def test_cli_passing_die_names_the_least_margin_in_either_order(order):
    result = run_cli(*map(case_path, order))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == (
        f"PASS: least margin in {case_path('tight')}: level difference 624.0 mV, 50% of the test gain window left")


@pytest.mark.parametrize("order", [("high_offset", "swapped"), ("swapped", "high_offset")])
def test_cli_swapped_capture_is_the_worst_in_either_order(order):
    result = run_cli(*map(case_path, order))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == (
        f"FAIL: worst capture {case_path('swapped')}: levels swapped or polarity reversed (2 of 2 failing)")


@pytest.mark.parametrize("name, reason", [
    ("stuck", "output stuck: the halves differ by 0.0 mV"),
    ("oscillating", "the +50 fF half's last 4 samples spread over 200.0 mV"),
])
def test_cli_stuck_and_oscillating_captures_fail(name, reason):
    result = run_cli(case_path(name))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith(f"FAIL: {reason}")


@pytest.mark.parametrize("bad, message", [
    ("garbled", "line 12: expected 'pos' or 'neg'"),
    ("empty", "no samples"),
    ("absent", "No such file"),
])
@pytest.mark.parametrize("bad_first", [True, False])
def test_cli_unusable_capture_fails_the_die_in_either_order(bad, message, bad_first):
    order = [case_path(bad), case_path("good")]
    result = run_cli(*(order if bad_first else order[::-1]))
    assert result.returncode == 2
    assert result.stdout == ""
    errors = result.stderr.splitlines()
    assert errors[0].startswith(f"erips.tester: {case_path(bad)}") and message in errors[0]
    assert errors[-1] == "erips.tester: die not judged, 1 of 2 captures unusable"
    assert str(case_path("good")) not in result.stderr


def test_cli_names_every_unusable_capture():
    result = run_cli(*map(case_path, ("garbled", "good", "empty")))
    assert result.returncode == 2 and result.stdout == ""
    errors = result.stderr.splitlines()
    assert len(errors) == 3
    assert str(case_path("garbled")) in errors[0] and str(case_path("empty")) in errors[1]


def test_cli_without_files_is_refused():
    result = run_cli()
    assert result.returncode == 2 and result.stdout == "" and "usage" in result.stderr
