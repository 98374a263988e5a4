"""Draws the datasheet's curves (doc/*.png) from the captures of a sign-off run.

Run from the project's root after `make check`, `make linearity` and `make spectrum`:
PYTHONPATH=. python3 doc/plots.py [RUN_FOLDER ...]
The default folders are build/signoff/erips/spec, where `signoff run` leaves each bench's runs,
and the spec folders of the two model targets. Each corner's capture is taken from the first
folder that holds it, so the spec folders of several `signoff sim` runs can be given together. A
plot whose bench has no capture is left as it is.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from erips import capture, measure, post

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DEFAULT_FOLDERS = ["build/signoff/erips/spec", "build/signoff/model.sim.linearity/spec",
                   "build/signoff/model.sim.spectrum/spec"]


def corner_table(folders, bench, corner, name):
    """The table from the first folder that holds it, with that folder, or None."""
    for runs in folders:
        path = runs / bench / corner / name
        if path.exists():
            return capture.read_table(path), runs
    return None


def corner_frames(folders, bench, corner):
    found = corner_table(folders, bench, corner, "capture.txt")
    return None if found is None else capture.frames(found[0])


def row_value(runs, row, corner):
    path = runs / "values.csv"
    with open(path, newline="") as table:
        values = [line["value"] for line in csv.DictReader(table)
                  if line["row"] == row and line["where"] == corner]
    if len(values) != 1:
        raise SystemExit(f"plots: {path} holds {len(values)} values of {row} at {corner}")
    return float(values[0])


def two_panels(height=5.5):
    return plt.subplots(2, 1, figsize=(6, height), sharex=True)


def finish(figure, top, bottom, xlabel, ylabel, title, path, fontsize=None):
    top.set_ylabel("OUTP - OUTN (mV)")
    top.legend(fontsize=8)
    top.grid(True)
    bottom.set_xlabel(xlabel)
    bottom.set_ylabel(ylabel)
    bottom.legend(fontsize=7)
    bottom.grid(True)
    figure.suptitle(title, fontsize=fontsize)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def transfer_plot(runs, out):
    found = {corner: corner_frames(runs, "transfer", corner) for corner in CORNERS}
    found = {corner: frames for corner, frames in found.items() if frames is not None}
    if not found:
        return
    figure, (top, bottom) = two_panels()
    for corner, frames in found.items():
        dc, mV = post.staircase(frames)
        gain, residual_pct = measure.inl_curve(dc, mV)
        top.plot(dc, mV, "o-", label=f"{corner}, {gain:.3f} mV/fF")
        bottom.plot(dc, residual_pct, "o-", label=corner)
    finish(figure, top, bottom, "sensor change dC (fF)", "deviation from line (% of span)",
           "Transfer, integrator extracted, transfer bench", out / "transfer.png")


def sine_plot(runs, out):
    frames = corner_frames(runs, "sine", "tt")
    if frames is None:
        return
    mV = frames.out_mV[-40:]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(np.arange(len(mV)), mV, "o-")
    axis.set_xlabel("frame (1 us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title(f"25 kHz full-scale sine at tt, integrator extracted, SINAD {measure.sinad_db(mV, 1e6, 25e3):.1f} dB")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(out / "sine.png", dpi=90)


def step_plot(runs, out):
    found = {corner: corner_frames(runs, "step", corner) for corner in CORNERS}
    found = {corner: frames for corner, frames in found.items() if frames is not None}
    if not found:
        return
    figure, (top, bottom) = two_panels(5)
    for corner, frames in found.items():
        frame = np.arange(len(frames))
        settled = frames.out_mV[-1]
        low = frames.out_mV[frames.dc_fF < 0][-1]
        reference = np.where(frames.dc_fF < 0, low, settled)
        error = 100 * (frames.out_mV - reference) / (settled - low)
        top.plot(frame, frames.out_mV, "o-", label=corner)
        bottom.plot(frame, error, "o-",
                    label=f"{corner}, step error {measure.step_error(frames.dc_fF, frames.out_mV):.4f}%")
    finish(figure, top, bottom, "frame after the release of RST_N (1 us)", "error against its level (% of span)",
           "Step response from power-up, integrator extracted, step bench", out / "step.png", fontsize=9)


def model_inl_plot(runs, out):
    found = {corner: corner_table(runs, "linearity", corner, "linearity.txt") for corner in CORNERS}
    found = {corner: result for corner, result in found.items() if result is not None}
    if not found:
        return
    figure, (top, bottom) = two_panels()
    for corner, (table, _) in found.items():
        dc = table["level_fF"]
        gain, inl = measure.gain_and_inl(dc, table["out_noiseless_mV"])
        _, inl_noise = measure.gain_and_inl(dc, table["out_mV"])
        top.plot(dc, table["out_noiseless_mV"], label=f"{corner}, {gain:.3f} mV/fF")
        bottom.plot(dc, table["residual_noiseless_pct"],
                    label=f"{corner}, INL {inl:.4f}% ({inl_noise:.2f}% with noise)")
    folders = sorted({str(folder) for _, folder in found.values()})
    finish(figure, top, bottom, "sensor change dC (fF)", "deviation from line (% of span)",
           "Transfer and INL, model fitted to the blocks (integrator extracted), 1 fF steps, "
           f"noise off\n{', '.join(folders)}", out / "model_inl.png", fontsize=9)


def model_spectrum_plot(runs, out):
    found = corner_table(runs, "spectrum", "tt", "spectrum.txt")
    if found is None:
        return
    table, folder = found
    sinad, thd = row_value(folder, "spectrum_sinad", "tt"), row_value(folder, "spectrum_thd", "tt")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(table["frequency_hz"][1:] / 1e3, table["power_dbfs"][1:], linewidth=0.6)
    axis.axvline(post.NOISE_BAND_HZ / 1e3, color="grey", linestyle=":", label="25 kHz band")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.legend(fontsize=8)
    axis.grid(True)
    frames = 2 * (len(table) - 1)
    axis.set_title(f"Output spectrum, model at tt (integrator extracted), {frames:,} frames\n"
                   f"SINAD {sinad:.1f} dB, THD {thd:.1f} dB, {folder}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)


def main():
    out = Path("doc")
    folders = [Path(folder) for folder in sys.argv[1:] or DEFAULT_FOLDERS]
    transfer_plot(folders, out)
    sine_plot(folders, out)
    step_plot(folders, out)
    model_inl_plot(folders, out)
    model_spectrum_plot(folders, out)


if __name__ == "__main__":
    main()
