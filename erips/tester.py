import sys
from dataclasses import dataclass

import numpy as np

from erips.measure import SETTLED_SAMPLES, settled_level_mV

PATTERN_STEP_FF = 100.0  # +50 fF half against -50 fF half
NOMINAL_DIFFERENCE_MV = 600.0
GAIN_TOLERANCE = 0.08
OFFSET_LIMIT_FF = 8.0
SWAPPED = "levels swapped or polarity reversed"


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    gain_mV_per_fF: float
    offset_fF: float
    level_pos_mV: float
    level_neg_mV: float
    passed: bool
    reason: str


def half_level_mV(samples_mV, name):
    values = np.asarray(samples_mV, dtype=float)
    if values.ndim != 1 or len(values) < SETTLED_SAMPLES:
        raise TesterError(f"the {name} half holds {values.size} samples, {SETTLED_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise TesterError(f"the {name} half holds a value that is not finite")
    return settled_level_mV(values)


def judge(pos_mV, neg_mV):
    """Gain from the difference of the two settled levels, offset from their mean.

    Each level is the mean of the last four samples of its half. The difference must be
    600 mV within 8%, and the mean, referred to the input through the measured gain, must
    lie within +-8 fF. Neither level is judged alone, because a die inside the offset limit
    can put one level outside its own 8% window.
    """
    level_pos = half_level_mV(pos_mV, "+50 fF")
    level_neg = half_level_mV(neg_mV, "-50 fF")

    difference_mV = level_pos - level_neg
    gain = difference_mV / PATTERN_STEP_FF
    mean_mV = (level_pos + level_neg) / 2
    offset = mean_mV / gain if gain != 0 else float("nan")
    if difference_mV <= 0:
        return Verdict(gain, offset, level_pos, level_neg, False, SWAPPED)

    faults = []
    low_mV = NOMINAL_DIFFERENCE_MV * (1 - GAIN_TOLERANCE)
    high_mV = NOMINAL_DIFFERENCE_MV * (1 + GAIN_TOLERANCE)
    if not low_mV <= difference_mV <= high_mV:
        faults.append(f"level difference {difference_mV:.1f} mV outside {low_mV:.0f} to {high_mV:.0f} mV")
    if abs(offset) > OFFSET_LIMIT_FF:
        faults.append(f"offset {offset:+.2f} fF outside +-{OFFSET_LIMIT_FF:.0f} fF")
    reason = "; ".join(faults) or "gain and offset within limits"
    return Verdict(gain, offset, level_pos, level_neg, not faults, reason)


# COMMAND LINE

def read_samples(path):
    """Samples of a tester capture: one line per frame, 'pos' or 'neg' and the sample in mV."""
    halves = {"pos": [], "neg": []}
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
    return halves["pos"], halves["neg"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m erips.tester FILE", file=sys.stderr)
        return 2
    try:
        verdict = judge(*read_samples(argv[0]))
    except (OSError, UnicodeDecodeError, TesterError) as error:
        print(f"erips.tester: {error}", file=sys.stderr)
        return 2

    print(f"level_pos = {verdict.level_pos_mV:.2f} mV")
    print(f"level_neg = {verdict.level_neg_mV:.2f} mV")
    print(f"gain = {verdict.gain_mV_per_fF:.4f} mV/fF")
    print(f"offset = {verdict.offset_fF:+.3f} fF")
    print(f"{'PASS' if verdict.passed else 'FAIL'}: {verdict.reason}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
