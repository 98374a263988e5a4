import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from erips import measure, model, post
from erips.capture import CaptureError
from erips.logic import cpu_seconds
from erips.model import ModelError

SWEEP_STEP_FF = 1.0
SPECTRUM_FRAMES = 4096
SINE_AMPLITUDE_FF = 100.0
SINE_TARGET_HZ = 25e3
LINEARITY_TABLE = "linearity.txt"
SPECTRUM_TABLE = "spectrum.txt"


# MODEL RUNS

def held_outputs(run_dir, params_path, staircase_fF, name):
    """The model's held outputs over the staircase, less the discarded frames."""
    out = model.run_model(run_dir, params_path, list(staircase_fF), name)[post.DISCARDED_FRAMES:]
    if len(out) != len(staircase_fF) - post.DISCARDED_FRAMES:
        raise ModelError(f"{name}: {len(out)} held outputs kept of {len(staircase_fF)} levels")
    return out


def noiseless_copy(params_path):
    path = Path(params_path)
    lines = path.read_text().splitlines()
    noise_lines = [index for index, line in enumerate(lines) if line.split()[:1] == ["noise"]]
    if len(noise_lines) != 1:
        raise ModelError(f"{path}: {len(noise_lines)} noise lines, one expected")
    lines[noise_lines[0]] = "noise 0"
    copy = path.with_name(f"{path.stem}_noiseless{path.suffix}")
    copy.write_text("\n".join(lines) + "\n")
    return copy


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.9g", header=" ".join(names), comments="")


# LINEARITY

def linearity(run_dir, header, netlist):
    blocks = model.block_parameters(run_dir, header, netlist)
    levels = np.arange(-model.FULL_SCALE_FF, model.FULL_SCALE_FF + SWEEP_STEP_FF / 2, SWEEP_STEP_FF)
    staircase = np.concatenate([np.full(post.DISCARDED_FRAMES, levels[0]), levels])
    out = held_outputs(run_dir, blocks.path, staircase, "linearity")
    quiet = held_outputs(run_dir, noiseless_copy(blocks.path), staircase, "linearity_noiseless")

    gain, inl = measure.gain_and_inl(levels, out)
    _, inl_noiseless = measure.gain_and_inl(levels, quiet)
    _, residual = measure.inl_curve(levels, out)
    _, residual_noiseless = measure.inl_curve(levels, quiet)
    write_table(run_dir / LINEARITY_TABLE, {
        "level_fF": levels, "out_mV": out, "residual_pct": residual,
        "out_noiseless_mV": quiet, "residual_noiseless_pct": residual_noiseless,
    })
    return {"inl": inl, "gain": gain, "inl_noiseless": inl_noiseless}


# SPECTRUM

def odd_cycles(frames, frame_rate_hz, target_hz):
    """The odd cycle count whose frequency lies nearest the target."""
    return 2 * round((target_hz * frames / frame_rate_hz - 1) / 2) + 1


def spectrum(run_dir, header, netlist):
    blocks = model.block_parameters(run_dir, header, netlist)
    cycles = odd_cycles(SPECTRUM_FRAMES, post.FRAME_RATE_HZ, SINE_TARGET_HZ)
    signal_hz = cycles * post.FRAME_RATE_HZ / SPECTRUM_FRAMES
    print(f"erips.records spectrum: {cycles} cycles in {SPECTRUM_FRAMES} frames ({signal_hz:.1f} Hz), "
          f"coherent, so no window")

    # The discarded frame carries the sine's previous sample, so the memory term sees no jump.
    frames = np.arange(-post.DISCARDED_FRAMES, SPECTRUM_FRAMES)
    levels = SINE_AMPLITUDE_FF * np.sin(2 * np.pi * cycles * frames / SPECTRUM_FRAMES)
    out = held_outputs(run_dir, blocks.path, levels, "spectrum")

    figures = measure.spectrum_figures(out, post.FRAME_RATE_HZ, cycles, post.NOISE_BAND_HZ)
    signal_power = figures.power[figures.signal_bin]
    write_table(run_dir / SPECTRUM_TABLE, {
        "frequency_hz": figures.frequency_hz,
        "power_dbfs": 10 * np.log10(figures.power / signal_power),
    })
    return {
        "sinad": figures.sinad_db,
        "snr": figures.snr_db,
        "thd": figures.thd_db,
        "noise_floor": figures.noise_floor_dbfs,
        "band_noise": figures.band_noise / blocks.values["gs"],
        "noise_estimate": blocks.band_noise_fF,
    }


# COMMAND LINE

RECORDS = {"linearity": linearity, "spectrum": spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m erips.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    name = parser.parse_args(argv).record
    start = time.monotonic()

    # print no figure until every one is known
    try:
        run_dir, header, netlist = model.environment()
        figures = post.finite(RECORDS[name](run_dir, header, netlist))
    except (ModelError, CaptureError, OSError, ValueError) as error:
        print(f"erips.records {name}: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"erips.records {name}: model at {corner}, {cpu_seconds():.0f} s of CPU in "
          f"{time.monotonic() - start:.0f} s; tables in {run_dir}")
    print("\n".join(post.figure_line(figure, value) for figure, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
