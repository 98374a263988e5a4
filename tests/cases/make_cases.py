"""Generates the synthetic run folders that the tests of erips.post read.

Each folder holds what a bench deck writes with wrdata: capture.txt in transfer,
transfer_garbled, step, sine, offset and selftest, and noise_hold.txt, noise_clamp.txt,
noise_az.txt and gains.txt in noise. The captures are piecewise linear with 1 ns edges, sampled at their
corners only, and every expected figure follows from the constants below. The folder tester
holds captures for erips.tester, one test condition a file, and step_delay the run folders of
a step-delay sweep as erips.step_delay reads them. The folder model holds parameters of the
real-number model, typed for the development of the sequencer's testbench. Running
`python3 tests/cases/make_cases.py` rewrites the folders beside this file.
"""

import math
from pathlib import Path

import numpy as np

# TIMING
TICK_S = 250e-9  # 4 MHz CLK
EDGE_S = 1e-9
CLOCK_START_S = 100e-9  # first CLK ramp
RELEASE_S = 475e-9  # RST_N ramp, mid-tick, so e0 starts at 600 ns
LATENCY_S = 5e-9  # outputs and input move this long after a CLK edge

# LEVELS
VDDL_V = 1.2
OUTPUT_CM_V = 2.1
TRACK_MV = 999.0  # output while the hold tracks, never a valid sample
OUTSIDE_FF = 37.0  # input outside tick 3, when only that tick may carry the frame's input
SUPPLY_A = -2.3e-3

# TRANSFER
TRANSFER_LEVELS_FF = [-100.0, -50.0, 0.0, 50.0, 100.0]
TRANSFER_GAIN = 5.93  # mV/fF
TRANSFER_OFFSET_MV = 12.0
TRANSFER_BOW_MV = 0.9  # times (dc / 50 fF)^2
FIRST_FRAME_ERROR_MV = 400.0  # frame 0 after the release, which the posts discard

# STEP
STEP_INPUT_FF = [0.0, -100.0, 100.0, -100.0, 100.0, -100.0, 100.0, 100.0, 100.0, 100.0]
STEP_GAIN = 6.0
STEP_CARRY = 0.01  # fraction of the previous frame's input change left in the output

# SINE
SINE_WARMUP_FRAMES = 5
SINE_FRAMES = 40
SINE_AMPLITUDE_FF = 100.0
SINE_GAIN = 6.0
SINE_OFFSET_MV = -8.0
SINE_THIRD_MV = 0.6  # third harmonic, so SINAD is 20 log10(600 / 0.6) = 60 dB

# OFFSET
OFFSET_INPUT_FF = [-50.0, -50.0, 50.0]
OFFSET_GAIN = 5.8
OFFSET_FF = 2.5

# SELFTEST
SELFTEST_RISE_EDGE = 6  # TEST rises 5 ns before e6, so the pattern starts at frame 2
SELFTEST_FIRST_FRAME = 2
SELFTEST_FRAMES = 20
SELFTEST_GAIN = 6.0
SELFTEST_OFFSET_FF = 5.0
SELFTEST_SETTLING_MV = [60.0, 6.0]  # shortfall of the first samples of each half

# TESTER CAPTURES
TESTER_HALF_SAMPLES = 8
TESTER_SETTLING_MV = [60.0, 6.0, 0.5]  # shortfall of the first samples of each half
TESTER_DIES = {  # gain in mV/fF and offset in fF
    "good": (6.0, 2.0),  # passes, 75% of the offset window left
    "tight": (6.24, -1.0),  # passes, 50% of the gain window left
    "low_gain": (5.4, 0.0),  # level difference 540 mV
    "high_offset": (6.0, 12.0),
    "swapped": (-6.0, 0.0),
}
TESTER_GARBLED_LINE = 11  # joined to the next line, as when a line break is lost
TESTER_STUCK_MV = 1187.5

# NOISE
NOISE_FREQ_HZ = np.logspace(3, 7, 401)
NOISE_DENSITIES = {"hold": 300e-9, "clamp": 60e-9, "az": 20e-9}  # V/sqrt(Hz), white
NOISE_K_INT = 2e-3  # V/fF
NOISE_K_PRE = 3.0
NOISE_PREAMP_GAIN = 3.99
NOISE_HOLD_S = 250e-9

# STEP DELAY
STEP_DELAY_SHIFTS = ["-3", "0", "3", "10"]  # ns, as make step-delay names them
STEP_DELAY_GAIN = 5.9  # mV/fF, the 0 ns run
STEP_DELAY_CHANGE_PCT = {None: 0.01, "-3": -0.05, "0": 0.0, "3": 0.02, "10": -0.08}  # None: unpatched
STEP_DELAY_INL_PCT = 0.0007
STEP_DELAY_EDGES_NS = {  # unpatched, after their CLK edges
    "xc_open": 1.31, "az_open": 6.765, "step_rise": 11.96, "rot_step": 15.5,
    "trk_close": 12.248, "trk_open": 1.68, "step_fall": 4.9, "xc_close": 14.569,
}
STEP_DELAY_STEP_ERROR_NS = 0.012  # measured step less the set shift
STEP_DELAY_DRIFT_NS = 0.003  # of every edge that the patch leaves alone
STEP_DELAY_RUSAGE = {"Transient iterations": 64991, "Accepted timepoints": 13218,
                     "Rejected timepoints": 4909, "Transient analysis time": 311.865}

# MODEL PARAMETERS
TYPED_MODEL_PARAMETERS = """\
# typed for the development of the sequencer's testbench, not taken from a simulation
gs 5.91
gt 5.95
k2 0
k3 0
y0 0.5
r 1e-5
noise 0.04
seed 1
"""


# WAVEFORMS

class Pwl:
    def __init__(self, level):
        self.times = [0.0]
        self.values = [level]

    def step(self, at_s, level):
        if level == self.values[-1]:
            return
        assert at_s >= self.times[-1]
        self.times += [at_s, at_s + EDGE_S]
        self.values += [self.values[-1], level]


def first_edge_index(release_s):
    return max(0, math.floor((release_s - CLOCK_START_S) / TICK_S) + 1)


def clock_start_s(k):
    return CLOCK_START_S + k * TICK_S


def edge_start_s(k, release_s=RELEASE_S):
    """Start of the ramp of ek, counted from e0."""
    return clock_start_s(first_edge_index(release_s) + k)


def edge_s(k, release_s=RELEASE_S):
    """Threshold crossing of ek."""
    return edge_start_s(k, release_s) + EDGE_S / 2


def synth_capture(dc_fF, out_mV, release_s=RELEASE_S, test_rise_s=None, test_fall_s=None,
                  input_tick_only=False):
    """Columns of a capture whose frame n carries input dc_fF[n] and output out_mV[n]."""
    frames = len(out_mV)
    first = first_edge_index(release_s)
    last = first + 4 * frames + 3  # e(4n+7) of the last frame
    end_s = clock_start_s(last) + TICK_S / 2

    def e(k):
        return edge_start_s(k, release_s)

    clk = Pwl(0.0)
    for k in range(last + 1):
        clk.step(clock_start_s(k), VDDL_V)
        clk.step(clock_start_s(k) + TICK_S / 2, 0.0)
    rst_n = Pwl(0.0)
    rst_n.step(release_s, VDDL_V)

    out = Pwl(TRACK_MV)
    dcap = Pwl(dc_fF[0])
    for n in range(frames):
        out.step(e(4 * n + 4) + LATENCY_S, out_mV[n])
        out.step(e(4 * n + 7) + LATENCY_S, TRACK_MV)
        if input_tick_only:
            dcap.step(e(4 * n) + LATENCY_S, dc_fF[n] + OUTSIDE_FF)
            dcap.step(e(4 * n + 3) + LATENCY_S, dc_fF[n])
        else:
            dcap.step(e(4 * n) + LATENCY_S, dc_fF[n])

    waves = {"v(clk)": clk, "v(rst_n)": rst_n, "out": out, "v(dcap)": dcap}
    if test_rise_s is not None:
        test = Pwl(0.0)
        test.step(test_rise_s, VDDL_V)
        if test_fall_s is not None:
            test.step(test_fall_s, 0.0)
        waves["v(test)"] = test

    time = np.unique(np.concatenate([wave.times for wave in waves.values()] + [[end_s]]))
    time = time[time <= end_s]
    value = {name: np.interp(time, wave.times, wave.values) for name, wave in waves.items()}

    # column order differs from ngspice's on purpose, with one extra column
    columns = {
        "time": time,
        "v(outn)": OUTPUT_CM_V - value["out"] / 2000,
        "v(clk)": value["v(clk)"],
        "v(dcap)": value["v(dcap)"] / 100,
        "v(rst_n)": value["v(rst_n)"],
    }
    if "v(test)" in value:
        columns["v(test)"] = value["v(test)"]
    columns["v(outp)"] = OUTPUT_CM_V + value["out"] / 2000
    columns["i(vdd)"] = np.full_like(time, SUPPLY_A)
    return columns


def table_text(columns):
    """wrdata layout: a line of names, then one line of %e numbers per point."""
    names = list(columns)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value:.8e} " for value in row))
    return "\n".join(lines) + "\n"


def write_table(path, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table_text(columns))


# CASES

def transfer_frames():
    dc = TRANSFER_LEVELS_FF[:1] + TRANSFER_LEVELS_FF
    out = [TRANSFER_GAIN * x + TRANSFER_OFFSET_MV + TRANSFER_BOW_MV * (x / 50) ** 2 for x in dc]
    out[0] += FIRST_FRAME_ERROR_MV
    return dc, out


def step_frames():
    dc = list(STEP_INPUT_FF)
    previous = [0.0] + dc[:-1]
    out = [STEP_GAIN * (x - STEP_CARRY * (x - before)) for x, before in zip(dc, previous)]
    return dc, out


def sine_frames():
    phase = 2 * np.pi * 25e3 * 1e-6 * np.arange(SINE_FRAMES)
    dc = SINE_AMPLITUDE_FF * np.sin(phase)
    out = SINE_GAIN * dc + SINE_OFFSET_MV + SINE_THIRD_MV * np.sin(3 * phase)
    dc = np.concatenate([np.zeros(SINE_WARMUP_FRAMES), dc])
    out = np.concatenate([np.full(SINE_WARMUP_FRAMES, 250.0), out])
    return list(dc), list(out)


def offset_frames():
    dc = list(OFFSET_INPUT_FF)
    out = [OFFSET_GAIN * (x - OFFSET_FF) for x in dc]
    out[0] += FIRST_FRAME_ERROR_MV
    return dc, out


def selftest_frames():
    """Output of a die with the selftest gain and offset; the input stays at 0 fF."""
    out = []
    for n in range(SELFTEST_FRAMES):
        pattern = n - SELFTEST_FIRST_FRAME
        if pattern < 0:
            out.append(SELFTEST_GAIN * SELFTEST_OFFSET_FF)
            continue
        sign = 1 if (pattern // 8) % 2 == 0 else -1
        level = SELFTEST_GAIN * (sign * 50 + SELFTEST_OFFSET_FF)
        settling = SELFTEST_SETTLING_MV[pattern % 8] if pattern % 8 < len(SELFTEST_SETTLING_MV) else 0.0
        out.append(level - sign * settling)
    return [0.0] * SELFTEST_FRAMES, out


def garbled(text, column="v(outp)"):
    """The same table with one value in the middle replaced by ngspice's -nan."""
    lines = text.splitlines()
    index = lines[0].split().index(column)
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[index] = "-nan"
    lines[middle] = "".join(f" {field} " for field in fields)
    return "\n".join(lines) + "\n"


def tester_capture(gain, offset_fF):
    """Tester capture of one test condition: each half settles towards gain * (+-50 fF + offset)."""
    shortfall = TESTER_SETTLING_MV + [0.0] * (TESTER_HALF_SAMPLES - len(TESTER_SETTLING_MV))
    lines = []
    for half, sign in (("pos", 1), ("neg", -1)):
        level = gain * (sign * 50 + offset_fF)
        lines += [f"{half} {level - sign * short:.3f}" for short in shortfall]
    return lines


def write_tester_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (gain, offset_fF) in TESTER_DIES.items():
        (folder / f"{name}.txt").write_text("\n".join(tester_capture(gain, offset_fF)) + "\n")

    lines = tester_capture(*TESTER_DIES["good"])
    joined = slice(TESTER_GARBLED_LINE, TESTER_GARBLED_LINE + 2)
    lines[joined] = ["".join(lines[joined])]
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")
    (folder / "empty.txt").write_text("")

    # an output held at one value, and one alternating by +-100 mV around the right +50 fF level
    stuck = [f"{half} {TESTER_STUCK_MV:.3f}" for half in ("pos", "neg") for _ in range(TESTER_HALF_SAMPLES)]
    (folder / "stuck.txt").write_text("\n".join(stuck) + "\n")
    lines = tester_capture(*TESTER_DIES["good"])
    for index in range(TESTER_HALF_SAMPLES):
        half, value = lines[index].split()
        lines[index] = f"{half} {float(value) + (100.0 if index % 2 else -100.0):.3f}"
    (folder / "oscillating.txt").write_text("\n".join(lines) + "\n")


def noise_table(density):
    return {"frequency": NOISE_FREQ_HZ, "onoise_spectrum": np.full_like(NOISE_FREQ_HZ, density)}


def step_delay_name(shift):
    return "unpatched" if shift is None else f"shift{shift}"


def step_delay_files(shift):
    """values.csv and run.log of one run, as signoff sim and the probed transfer bench leave them."""
    gain = STEP_DELAY_GAIN * (1 + STEP_DELAY_CHANGE_PCT[shift] / 100)
    values = (f"row,where,value,unit,netlist\ngain,tt,{gain:.6g},mV/fF,schematic\n"
              f"inl,tt,{STEP_DELAY_INL_PCT:.6g},%,schematic\n")

    edges = dict(STEP_DELAY_EDGES_NS)
    if shift is not None:
        edges = {edge: time + STEP_DELAY_DRIFT_NS for edge, time in edges.items()}
        for edge in ("step_rise", "rot_step"):
            edges[edge] = STEP_DELAY_EDGES_NS[edge] + float(shift) + STEP_DELAY_STEP_ERROR_NS
    log = ["Transient timepoints = 18127"]
    log += [f"{label} = {value:g}" for label, value in STEP_DELAY_RUSAGE.items()]
    log += ["Transient iterations for the last time point = 0",
            "vdd_level           =  3.300000e+00"]
    log += [f"{'edge_' + edge:<20}=  {1e-9 * time:.6e} targ=  5.38e-06 trig=  5.3755e-06"
            for edge, time in edges.items()]
    return values, "\n".join(log) + "\n"


def write_step_delay_cases(folder):
    for shift in [None] + STEP_DELAY_SHIFTS:
        values, log = step_delay_files(shift)
        spec = Path(folder) / step_delay_name(shift) / "transfer" / "spec"
        (spec / "transfer" / "tt").mkdir(parents=True, exist_ok=True)
        (spec / "values.csv").write_text(values)
        (spec / "transfer" / "tt" / "run.log").write_text(log)


def write_all(root):
    root = Path(root)
    write_table(root / "transfer" / "capture.txt", synth_capture(*transfer_frames()))
    garbled_dir = root / "transfer_garbled"
    garbled_dir.mkdir(parents=True, exist_ok=True)
    (garbled_dir / "capture.txt").write_text(garbled(table_text(synth_capture(*transfer_frames()))))
    write_table(root / "step" / "capture.txt", synth_capture(*step_frames()))
    write_table(root / "sine" / "capture.txt", synth_capture(*sine_frames()))
    write_table(root / "offset" / "capture.txt", synth_capture(*offset_frames()))
    write_table(root / "selftest" / "capture.txt",
                synth_capture(*selftest_frames(), test_rise_s=edge_start_s(SELFTEST_RISE_EDGE) - 5e-9))
    for name, density in NOISE_DENSITIES.items():
        write_table(root / "noise" / f"noise_{name}.txt", noise_table(density))
    write_table(root / "noise" / "gains.txt",
                {"k_int": [NOISE_K_INT], "k_pre": [NOISE_K_PRE], "hold": [NOISE_HOLD_S],
                 "preamp_gain": [NOISE_PREAMP_GAIN]})
    write_tester_cases(root / "tester")
    write_step_delay_cases(root / "step_delay")
    (root / "model").mkdir(parents=True, exist_ok=True)
    (root / "model" / "params_tt.txt").write_text(TYPED_MODEL_PARAMETERS)


if __name__ == "__main__":
    write_all(Path(__file__).resolve().parent)
