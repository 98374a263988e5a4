import math
import sys
from dataclasses import dataclass

import numpy as np

from erips.measure import SETTLED_SAMPLES, settled_level_mV

PATTERN_STEP_FF = 100.0  # +50 fF half against -50 fF half
NOMINAL_DIFFERENCE_MV = 600.0
GAIN_TOLERANCE = 0.08
OFFSET_LIMIT_FF = 8.0
SWAPPED = "levels swapped or polarity reversed"

# SPREAD OF A SETTLED HALF
# The last four samples of a half must agree within what a die inside the specification can
# give: its noise limit of 0.2 fF rms in 25 kHz is 0.89 fF rms a sample over the 500 kHz of a
# 1 MHz frame rate, 6.0 mV at the highest gain of 6.72 mV/fF. Four samples spread over 6.4
# sigma once in about 28,000 halves. The settling limit of 0.1% of the span adds 1.34 mV.
NOISE_LIMIT_FF = 0.2
NOISE_BAND_HZ = 25e3
FRAME_RATE_HZ = 1e6
HIGHEST_GAIN_MV_PER_FF = 6.72
SPREAD_SIGMAS = 6.4
SETTLING_LIMIT = 1e-3  # of the full-scale span, 200 fF
SAMPLE_NOISE_MV = NOISE_LIMIT_FF * math.sqrt(FRAME_RATE_HZ / 2 / NOISE_BAND_HZ) * HIGHEST_GAIN_MV_PER_FF
SPREAD_LIMIT_MV = SPREAD_SIGMAS * SAMPLE_NOISE_MV + SETTLING_LIMIT * 200 * HIGHEST_GAIN_MV_PER_FF


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    gain_mV_per_fF: float
    offset_fF: float
    level_pos_mV: float
    level_neg_mV: float
    spread_mV: float  # the larger of the two halves'
    passed: bool
    reason: str

    @property
    def difference_mV(self):
        return self.level_pos_mV - self.level_neg_mV

    @property
    def gain_margin(self):
        """Part of the gain window left: 1 at 600 mV, 0 at either edge, negative outside."""
        return 1 - abs(self.difference_mV / NOMINAL_DIFFERENCE_MV - 1) / GAIN_TOLERANCE

    @property
    def offset_margin(self):
        return 1 - abs(self.offset_fF) / OFFSET_LIMIT_FF

    @property
    def spread_margin(self):
        return 1 - self.spread_mV / SPREAD_LIMIT_MV

    @property
    def stuck(self):
        return abs(self.difference_mV) <= SPREAD_LIMIT_MV

    @property
    def margin(self):
        """The smallest margin; gain, offset and spread compare as parts of their own windows."""
        margin = min(self.gain_margin, self.offset_margin, self.spread_margin)
        if self.stuck or self.difference_mV <= 0 or math.isnan(margin):
            return -math.inf
        return margin

    def margin_text(self):
        smallest = min(self.gain_margin, self.offset_margin, self.spread_margin)
        if self.gain_margin == smallest:
            return f"level difference {self.difference_mV:.1f} mV, {self.gain_margin:.0%} of the test gain window left"
        if self.offset_margin == smallest:
            return f"test offset {self.offset_fF:+.2f} fF, {self.offset_margin:.0%} of the offset window left"
        return f"spread {self.spread_mV:.1f} mV within a half, {self.spread_margin:.0%} of its window left"


@dataclass(frozen=True)
class DieVerdict:
    names: tuple
    verdicts: tuple

    @property
    def passed(self):
        return all(verdict.passed for verdict in self.verdicts)

    @property
    def worst(self):
        """Index of the failing capture with the least margin, or of the passing one if none fails."""
        return min(range(len(self.verdicts)),
                   key=lambda index: (self.verdicts[index].passed, self.verdicts[index].margin))

    @property
    def reason(self):
        name = self.names[self.worst]
        verdict = self.verdicts[self.worst]
        if self.passed:
            return f"least margin in {name}: {verdict.margin_text()}"
        failed = sum(not verdict.passed for verdict in self.verdicts)
        return f"worst capture {name}: {verdict.reason} ({failed} of {len(self.verdicts)} failing)"


def half_level_mV(samples_mV, name):
    """Settled level of one half and the spread (highest less lowest) of its last four samples."""
    values = np.asarray(samples_mV, dtype=float)
    if values.ndim != 1 or len(values) < SETTLED_SAMPLES:
        raise TesterError(f"the {name} half holds {values.size} samples, {SETTLED_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise TesterError(f"the {name} half holds a value that is not finite")
    settled = values[-SETTLED_SAMPLES:]
    return settled_level_mV(values), float(settled.max() - settled.min())


def judge(pos_mV, neg_mV):
    """Gain from the difference of the two settled levels, offset from their mean.

    Each level is the mean of the last four samples of its half, which must agree within
    SPREAD_LIMIT_MV, or the output is unsettled or oscillating. Levels that differ by no more
    than that spread mean an output that does not follow the test charge. The difference must
    be 600 mV within 8%, and the mean, referred to the input through the measured gain, must
    lie within +-8 fF. Neither level is judged alone, because a die inside the offset limit
    can put one level outside its own 8% window.
    """
    level_pos, spread_pos = half_level_mV(pos_mV, "+50 fF")
    level_neg, spread_neg = half_level_mV(neg_mV, "-50 fF")
    spread = max(spread_pos, spread_neg)

    difference_mV = level_pos - level_neg
    gain = difference_mV / PATTERN_STEP_FF
    mean_mV = (level_pos + level_neg) / 2
    offset = mean_mV / gain if gain != 0 else float("nan")

    def verdict(passed, reason):
        return Verdict(gain, offset, level_pos, level_neg, spread, passed, reason)

    faults = []
    for name, half_spread in (("+50 fF", spread_pos), ("-50 fF", spread_neg)):
        if half_spread > SPREAD_LIMIT_MV:
            faults.append(f"the {name} half's last {SETTLED_SAMPLES} samples spread over {half_spread:.1f} mV, "
                          f"more than {SPREAD_LIMIT_MV:.1f} mV (output not settled)")
    if abs(difference_mV) <= SPREAD_LIMIT_MV:
        return verdict(False, "; ".join(faults + [
            f"output stuck: the halves differ by {difference_mV:.1f} mV, within the {SPREAD_LIMIT_MV:.1f} mV "
            "that noise and settling allow"]))
    if difference_mV < 0:
        return verdict(False, "; ".join(faults + [SWAPPED]))

    low_mV = NOMINAL_DIFFERENCE_MV * (1 - GAIN_TOLERANCE)
    high_mV = NOMINAL_DIFFERENCE_MV * (1 + GAIN_TOLERANCE)
    if not low_mV <= difference_mV <= high_mV:
        faults.append(f"level difference {difference_mV:.1f} mV outside {low_mV:.0f} to {high_mV:.0f} mV")
    if abs(offset) > OFFSET_LIMIT_FF:
        faults.append(f"test offset {offset:+.2f} fF outside +-{OFFSET_LIMIT_FF:.0f} fF")
    return verdict(not faults, "; ".join(faults) or "test gain and test offset within limits")


def judge_all(captures, names=None):
    """Judges one die from its captures, one (pos_mV, neg_mV) pair per test condition.

    The die passes only if every capture passes. A capture that can't be judged (None, a
    half too short or not finite) raises TesterError with its name and is never skipped.
    """
    captures = list(captures)
    if names is None:
        names = [f"capture {number}" for number in range(1, len(captures) + 1)]
    names = [str(name) for name in names]
    if not captures:
        raise TesterError("no capture to judge")
    if len(names) != len(captures):
        raise TesterError(f"{len(names)} names for {len(captures)} captures")

    verdicts = []
    for name, capture in zip(names, captures):
        try:
            if capture is None:
                raise TesterError("no capture")
            pos_mV, neg_mV = capture
            verdicts.append(judge(pos_mV, neg_mV))
        except (TypeError, ValueError) as error:
            raise TesterError(f"{name}: {error}") from None
    return DieVerdict(tuple(names), tuple(verdicts))


# COMMAND LINE

def read_samples(path):
    """Samples of a tester capture: one line per frame, 'pos' or 'neg' and the sample in mV."""
    halves = {"pos": [], "neg": []}
    try:
        with open(path) as capture:
            for number, line in enumerate(capture, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    if len(fields) != 2 or fields[0] not in halves:
                        raise ValueError
                    halves[fields[0]].append(float(fields[1]))
                except ValueError:
                    raise TesterError(f"{path} line {number}: expected 'pos' or 'neg' and a sample in mV") from None
    except OSError as error:
        raise TesterError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise TesterError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    if not halves["pos"] and not halves["neg"]:
        raise TesterError(f"{path}: no samples")
    return halves["pos"], halves["neg"]


def read_and_judge(path):
    pos_mV, neg_mV = read_samples(path)
    try:
        return judge(pos_mV, neg_mV)
    except TesterError as error:
        raise TesterError(f"{path}: {error}") from None


def capture_lines(verdict, prefix=""):
    return [
        f"{prefix}level_pos = {verdict.level_pos_mV:.2f} mV",
        f"{prefix}level_neg = {verdict.level_neg_mV:.2f} mV",
        f"{prefix}test_gain = {verdict.gain_mV_per_fF:.4f} mV/fF",
        f"{prefix}test_offset = {verdict.offset_fF:+.3f} fF",
        f"{prefix}spread = {verdict.spread_mV:.2f} mV",
        f"{prefix}{'PASS' if verdict.passed else 'FAIL'}: {verdict.reason}",
    ]


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m erips.tester FILE [FILE ...]", file=sys.stderr)
        return 2

    # every file is read before anything is printed, so each bad one is named and none is skipped
    verdicts, errors = [], []
    for path in paths:
        try:
            verdicts.append(read_and_judge(path))
        except TesterError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"erips.tester: {error}", file=sys.stderr)
        if len(paths) > 1:
            print(f"erips.tester: die not judged, {len(errors)} of {len(paths)} captures unusable", file=sys.stderr)
        return 2

    # A single capture prints without file names and its verdict is the last line, as before,
    # so scripts that read one capture's figures keep working.
    if len(paths) == 1:
        print("\n".join(capture_lines(verdicts[0])))
        return 0 if verdicts[0].passed else 1

    die = DieVerdict(tuple(paths), tuple(verdicts))
    for path, verdict in zip(paths, verdicts):
        print("\n".join(capture_lines(verdict, f"{path}: ")))
    print(f"{'PASS' if die.passed else 'FAIL'}: {die.reason}")
    return 0 if die.passed else 1


if __name__ == "__main__":
    sys.exit(main())
