import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from erips import capture, measure, tester
from erips.capture import CaptureError

FRAME_RATE_HZ = 1e6
FRAME_RATE_TOLERANCE = 1e-3
FULL_SCALE_FF = 100.0
LEVEL_RESOLUTION_FF = 0.5  # input tolerance at the ends of the staircase
DISCARDED_FRAMES = 1  # after the release of RST_N
SINE_HZ = 25e3
SINE_FRAMES = 40
NOISE_BAND_HZ = 25e3
RUSAGE = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "cpu": "Transient analysis time",
}

BENCHES = {}


def bench(name):
    def register(function):
        BENCHES[name] = function
        return function
    return register


# SHARED STEPS

def capture_frames(run_dir):
    table = capture.read_table(run_dir / "capture.txt")
    return table, capture.frames(table)


def check_frame_rate(frames):
    rate = frames.frame_rate_hz
    if abs(rate / FRAME_RATE_HZ - 1) > FRAME_RATE_TOLERANCE:
        raise CaptureError(f"frame rate {rate:.6g} Hz, the figure assumes {FRAME_RATE_HZ:.6g} Hz")


def staircase(frames):
    """Input and output of every frame after the discarded first one.

    The first frame after the release of RST_N is dropped, because at ss_hot the common-mode
    loops still settle in it. Every later frame is one level, since the first frame after a
    full-scale step lies within a few thousandths of a percent of the settled value.
    """
    if len(frames) <= DISCARDED_FRAMES:
        raise CaptureError(f"{len(frames)} frames, none after the {DISCARDED_FRAMES} discarded")
    return frames.dc_fF[DISCARDED_FRAMES:], frames.out_mV[DISCARDED_FRAMES:]


def full_scale_staircase(frames):
    dc, out = staircase(frames)
    if dc.min() > -FULL_SCALE_FF + LEVEL_RESOLUTION_FF or dc.max() < FULL_SCALE_FF - LEVEL_RESOLUTION_FF:
        raise CaptureError(
            f"the staircase spans {dc.min():.1f} to {dc.max():.1f} fF, "
            f"full scale is -{FULL_SCALE_FF:.0f} to +{FULL_SCALE_FF:.0f} fF")
    return dc, out


def noise_psd_v2_hz(path):
    """Frequencies and PSD of a .noise run; ngspice's onoise_spectrum is in V/sqrt(Hz)."""
    table = capture.read_table(path)
    density = table["onoise_spectrum"]
    if np.any(density < 0):
        raise CaptureError(f"{path}: negative noise density")
    return table["frequency"], density**2


def single_row(path):
    table = capture.read_table(path)
    if len(table) != 1:
        raise CaptureError(f"{path}: {len(table)} rows of numbers, one expected")
    return {name: values[0] for name, values in table.columns.items()}


# BENCHES

def held_figures(table, frames):
    """Output common mode of the last frame, and the largest settling error and droop after it."""
    held = capture.held_output(table, frames)
    kept = slice(DISCARDED_FRAMES, None)
    droop = held.droop_mV[DISCARDED_FRAMES:] if len(held.droop_mV) > DISCARDED_FRAMES else held.droop_mV[:0]
    if not len(droop):
        raise CaptureError("no measured frame with its whole hold in the capture")
    return {
        "out_cm": held.common_mode_V[-1],
        "hold_settling": np.max(np.abs(held.settling_mV[kept])),
        "droop": np.max(np.abs(droop)),
    }


@bench("transfer")
def transfer(run_dir):
    table, frames = capture_frames(run_dir)
    dc, out = full_scale_staircase(frames)
    gain, inl = measure.gain_and_inl(dc, out)
    return {"gain": gain, "inl": inl, "points": len(dc)} | held_figures(table, frames)


@bench("step")
def step(run_dir):
    _, frames = capture_frames(run_dir)
    return {"step_error": measure.step_error(frames.dc_fF, frames.out_mV)}


@bench("sine")
def sine(run_dir):
    _, frames = capture_frames(run_dir)
    check_frame_rate(frames)
    if len(frames) < DISCARDED_FRAMES + SINE_FRAMES:
        raise CaptureError(
            f"{len(frames)} frames, the sine needs {SINE_FRAMES} after {DISCARDED_FRAMES} discarded")
    out = frames.out_mV[-SINE_FRAMES:]
    return {"sinad": measure.sinad_db(out, FRAME_RATE_HZ, SINE_HZ), "frames": len(out)}


@bench("offset")
def offset(run_dir):
    _, frames = capture_frames(run_dir)
    dc, out = staircase(frames)
    gain, _ = measure.line_fit(dc, out, levels=2)
    return {"offset": measure.offset_fF(dc, out), "gain": gain}


@bench("selftest")
def selftest(run_dir):
    table, frames = capture_frames(run_dir)
    pos, neg = capture.pattern_halves_mV(table, frames)
    level_pos, level_neg = measure.tester_levels_mV(pos, neg)
    verdict = tester.judge(pos, neg)
    return {
        "level_pos": level_pos,
        "level_neg": level_neg,
        "tester_gain": verdict.gain_mV_per_fF,
        "tester_offset": verdict.offset_fF,
        "tester_pass": int(verdict.passed),
    }


@bench("noise")
def noise(run_dir):
    gains = single_row(run_dir / "gains.txt")
    for name in ("k_int", "k_pre", "hold", "preamp_gain"):
        if name not in gains:
            raise CaptureError(f"{run_dir / 'gains.txt'}: no column '{name}'")

    freq, hold = noise_psd_v2_hz(run_dir / "noise_hold.txt")
    spectra = {}
    for name in ("clamp", "az"):
        path = run_dir / f"noise_{name}.txt"
        other_freq, spectra[name] = noise_psd_v2_hz(path)
        if len(other_freq) != len(freq) or np.any(other_freq != freq):
            raise CaptureError(f"{path}: frequencies differ from those of noise_hold.txt")

    terms = measure.channel_noise_fF(
        freq, hold, spectra["clamp"], spectra["az"], gains["k_int"], gains["k_pre"],
        gains["preamp_gain"], gains["hold"], FRAME_RATE_HZ, NOISE_BAND_HZ)
    return {
        "noise": terms.total,
        "noise_hold": terms.hold,
        "noise_clamp": terms.clamp,
        "noise_az": terms.auto_zero,
        "noise_cds": terms.correlated,
        "preamp_gain": gains["preamp_gain"],
    }


@bench("cost")
def cost(run_dir):
    """Simulator counts a frame, from the two rusage reports of the cost deck.

    The first report is taken at the start of the first measured frame, after the wake-up and
    the discarded frame 0, the second after the frames, so their difference belongs to the
    frames alone.
    """
    log = run_dir / "run.log"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaptureError(f"{log}: unreadable ({error})") from None
    counts = {}
    for key, label in RUSAGE.items():
        values = re.findall(rf"^{re.escape(label)} = (\S+)$", text, re.MULTILINE)
        if len(values) != 2:
            raise CaptureError(f"{log}: '{label}' reported {len(values)} times, 2 expected")
        counts[key] = [float(value) for value in values]
    frames = re.findall(r"^frames = (\S+)$", text, re.MULTILINE)
    if len(frames) != 1 or float(frames[0]) < 1:
        raise CaptureError(f"{log}: no frame count")
    frames = float(frames[0])

    figures = {"wake_points": counts["accepted"][0], "wake_cpu": counts["cpu"][0]}
    for key, (wake, end) in counts.items():
        figures[f"{key}_frame"] = (end - wake) / frames
    return figures


# COMMAND LINE

def finite(figures):
    """The figures, once every one is a finite number."""
    for figure, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{figure} is {value}")
    return figures


def figure_line(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m erips.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or not Path(run_dir).is_dir():
        print(f"erips.post {name}: SIGNOFF_DIR does not name a folder ({run_dir!r})", file=sys.stderr)
        return 2

    # print nothing until every figure is known
    try:
        figures = finite(BENCHES[name](Path(run_dir)))
    except (OSError, ValueError) as error:
        print(f"erips.post {name}: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_line(figure, value) for figure, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
