"""Draws the datasheet's curves (doc/*.png) from the captures of a sign-off run.

Run from the project's root after `make check`: PYTHONPATH=. python3 doc/plots.py [RUN_FOLDER ...]
The default folder is build/signoff/erips/spec, where `signoff run` leaves each bench's runs.
Each corner's capture is taken from the first folder that holds it, so the spec folders of
several `signoff sim` runs can be given together. A plot whose bench has no capture is left as
it is.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from erips import capture, measure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def corner_frames(folders, bench, corner):
    for runs in folders:
        path = runs / bench / corner / "capture.txt"
        if path.exists():
            return capture.frames(capture.read_table(path))
    return None


def transfer_plot(runs, out):
    found = {corner: corner_frames(runs, "transfer", corner) for corner in CORNERS}
    found = {corner: frames for corner, frames in found.items() if frames is not None}
    if not found:
        return
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, frames in found.items():
        dc, mV = frames.dc_fF[1::2], frames.out_mV[1::2]
        gain, intercept = np.polyfit(dc, mV, 1)
        top.plot(dc, mV, "o-", label=f"{corner}, {gain:.3f} mV/fF")
        bottom.plot(dc, 100 * (mV - (gain * dc + intercept)) / (gain * (dc.max() - dc.min())), "o-", label=corner)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.legend(fontsize=8)
    top.grid(True)
    bottom.set_xlabel("sensor change dC (fF)")
    bottom.set_ylabel("deviation from line (% of span)")
    bottom.grid(True)
    figure.suptitle("Transfer, integrator extracted, transfer bench")
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)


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


def main():
    out = Path("doc")
    folders = [Path(folder) for folder in sys.argv[1:] or ["build/signoff/erips/spec"]]
    transfer_plot(folders, out)
    sine_plot(folders, out)


if __name__ == "__main__":
    main()
