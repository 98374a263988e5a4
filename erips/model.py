import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from erips import capture, post
from erips.capture import CaptureError
from erips.ngspice import failures

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SEQUENCER_VVP = ROOT / "build" / "rtl" / "sequencer.vvp"
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "erips_model.sv", BENCHES / "model_tb.sv"]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FULL_SCALE_FF = 100.0
TEST_CHARGE_FF = 50.0
FF_PER_VOLT = 100.0  # v(dcap) scale of the bench sensor
FRAME_S = 1e-6
TICK_S = 250e-9
FIRST_FRAME_S = 1.625e-6  # first rising CLK edge after the release, as in the channel benches
LOGIC_UP_S = 1e-6  # end of the VDDL ramp
EDGE_DELAY_S = 0.4e-9  # clock to output of the sequencer, less half an edge
EDGE_S = 1e-9
STEP_LEAD_S = 20e-9  # the sensor moves this far into RS
SAMPLE_LEAD_S = 2e-9  # preamp output read this long before SN2 ends
NOISE_SEED = 1

# FRONT-END FRAMES
# Frame 0 is discarded. Five sensor levels give the curvature, the zero after +100 fF the memory,
# and the two test frames the test gain with the sensor at rest.
FRONT_FRAMES = [
    ("sense", 0.0), ("sense", 0.0), ("sense", -100.0), ("sense", -50.0), ("sense", 50.0),
    ("sense", 100.0), ("sense", 0.0), ("test_pos", 0.0), ("test_neg", 0.0),
]
LEVEL_FRAMES = {-100.0: 2, -50.0: 3, 0.0: 1, 50.0: 4, 100.0: 5}
RESIDUE_FRAME, FULL_SCALE_FRAME, ZERO_FRAME = 6, 5, 1
TEST_POS_FRAME, TEST_NEG_FRAME = 7, 8

# CHANNEL STAIRCASE
# One discarded frame at -100 fF, then -100 and +100 fF, as benches/model_channel.sp drives it.
STAIRCASE_FF = [-100.0, -100.0, 100.0]

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
MODEL_LINE = re.compile(r"^model frame (\d+) y = (\S+)$")


class ModelError(RuntimeError):
    pass


# DECKS

def inline(path, root_text):
    """The deck's text with every include of a project file written out in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        target = Path(path).parent / match[1] if match else None
        if target is not None and target.resolve().is_relative_to(ROOT):
            lines.append(inline(target, root_text))
        else:
            lines.append(line.replace("$ROOT", root_text))
    return "\n".join(lines)


def flat_probes(text, netlist):
    """Probes into the integrator named as the extracted netlist names its nets.

    Extraction flattens the integrator, so the net xota.bn of the schematic is xota_bn there.
    """
    if not re.search(r"^\.subckt integrator\b", Path(netlist).read_text(), re.MULTILINE):
        raise ModelError(f"{netlist} holds no integrator")
    cell = Path(netlist).read_text().split(".subckt integrator ", 1)[1].split(".ends", 1)[0]
    if re.search(r"^x\w*ota\s", cell, re.MULTILINE | re.IGNORECASE):
        return text
    return re.sub(r"\bxint\.((?:\w+\.)+)(\w+)",
                  lambda match: "xint." + match[1].replace(".", "_") + match[2], text)


def compose(deck, includes, root=ROOT):
    """The deck with its title first and the includes ahead of its body.

    The header's parameters are repeated at the end, so that the corner's supplies hold over any
    default that the deck sets.
    """
    header, netlist = includes[0], includes[1]
    title, _, body = inline(deck, str(root)).partition("\n")
    body = flat_probes(body, netlist)
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ModelError(f"{deck} does not end with .end")
    return "\n".join([title, *(f'.include "{path}"' for path in includes), *lines[:-1], *corner, ".end"]) + "\n"


def run_ngspice(deck_text, run_dir, name):
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / f"{name}.log").write_text(log)
    failed = failures(log)
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"ngspice exited with {done.returncode}"
        raise ModelError(f"{name}: {reason}; see {run_dir / (name + '.log')}")
    return log


def rusage(log, name):
    """Accepted time points and transient CPU of a run, for the cost figures."""
    points = re.findall(rf"^{post.RUSAGE['accepted']} = (\S+)$", log, re.MULTILINE)
    cpu = re.findall(rf"^{post.RUSAGE['cpu']} = (\S+)$", log, re.MULTILINE)
    if len(points) != 1 or len(cpu) != 1:
        raise ModelError(f"{name}: no rusage report in the log")
    return float(points[0]), float(cpu[0])


# LOGIC STIMULUS

def frame_start_s(frame):
    return FIRST_FRAME_S + frame * FRAME_S


def pwl(high_intervals, name, node):
    """A logic source at VDDL, high over each (start, stop) interval, edges EDGE_S long."""
    merged = []
    for start, stop in sorted(high_intervals):
        if merged and start <= merged[-1][1] + EDGE_S:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    points = ["0 0"]
    for start, stop in merged:
        points += [f"{start:.7e} 0", f"{start + EDGE_S:.7e} {{vddl}}",
                   f"{stop:.7e} {{vddl}}", f"{stop + EDGE_S:.7e} 0"]
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def stimulus(frames):
    """Logic sources and sensor for the front-end deck, as the sequencer makes the frames.

    Before the first frame the sequencer holds reset: RS high and REFRESH in every low half of
    CLK. Each frame then has RS in ticks 0 and 1, SN2 in tick 3 and REFRESH in the second half
    of tick 0; the modes change at the frame's first edge.
    """
    def edge(time):
        return time + EDGE_DELAY_S

    count = len(frames)
    end = frame_start_s(count)
    rs = [(edge(LOGIC_UP_S), edge(frame_start_s(0) + 2 * TICK_S))]
    rs += [(edge(frame_start_s(k)), edge(frame_start_s(k) + 2 * TICK_S)) for k in range(1, count)]
    rs += [(edge(end), end + 2 * TICK_S)]
    sn2 = [(edge(frame_start_s(k) + 3 * TICK_S), edge(frame_start_s(k + 1))) for k in range(count)]
    low_halves = []
    time = frame_start_s(0) - TICK_S / 2
    while time - TICK_S >= LOGIC_UP_S - TICK_S / 2:
        time -= TICK_S
    while time < frame_start_s(0):
        low_halves.append((max(time, LOGIC_UP_S), time + TICK_S / 2))
        time += TICK_S
    refresh = [(edge(start), edge(stop)) for start, stop in low_halves]
    refresh += [(edge(frame_start_s(k) + TICK_S / 2), edge(frame_start_s(k) + TICK_S)) for k in range(count)]

    def mode_intervals(test):
        intervals = []
        for k, (mode, _) in enumerate(frames):
            if test(mode):
                start = LOGIC_UP_S if k == 0 else edge(frame_start_s(k))
                intervals.append((start, edge(frame_start_s(k + 1))))
        return intervals

    sense = mode_intervals(lambda mode: mode == "sense")
    test = mode_intervals(lambda mode: mode != "sense")
    polarity = mode_intervals(lambda mode: mode == "test_pos")

    points = [f"0 {frames[0][1] / FF_PER_VOLT:.6g}"]
    for k in range(1, count):
        step = frame_start_s(k) + STEP_LEAD_S
        points += [f"{step:.7e} {frames[k - 1][1] / FF_PER_VOLT:.6g}",
                   f"{step + 1e-9:.7e} {frames[k][1] / FF_PER_VOLT:.6g}"]
    lines = [
        "* STIMULUS, written by erips/model.py",
        pwl(rs, "RS", "rs_src"), pwl(sn2, "SN2", "sn2_src"), pwl(refresh, "REF", "refresh_src"),
        pwl(sense, "SEN", "sense_src"), pwl(test, "TEN", "test_src"), pwl(polarity, "POL", "pol_src"),
        f"VDCAP dcap 0 pwl({' '.join(points)})",
    ]
    return "\n".join(lines) + "\n"


# BLOCK SIMULATIONS

@dataclass(frozen=True)
class Front:
    preamp_mV: np.ndarray  # differential preamp output at the end of each frame's SN2
    x_mV: np.ndarray  # differential X node at the same time
    points: float
    cpu_s: float


def front_end(run_dir, includes):
    text = compose(BENCHES / "model_front.sp", includes)
    stimulus_path = run_dir / "front_stimulus.sp"
    stimulus_path.write_text(stimulus(FRONT_FRAMES))
    title, _, body = text.partition("\n")
    log = run_ngspice(f'{title}\n.include "{stimulus_path}"\n{body}', run_dir, "front")
    table = capture.read_table(run_dir / "front.txt")
    time = capture.time_s(table)
    ends = np.array([frame_start_s(k + 1) - SAMPLE_LEAD_S for k in range(len(FRONT_FRAMES))])
    if time[-1] < ends[-1]:
        raise ModelError(f"front.txt ends at {time[-1]:.7e} s, before the last frame's sample")

    def differential(positive, negative):
        return 1e3 * (np.interp(ends, time, table[positive]) - np.interp(ends, time, table[negative]))

    # the sensor level of each frame, read back at its SN2
    mid_sn2 = np.array([frame_start_s(k) + 3.5 * TICK_S for k in range(len(FRONT_FRAMES))])
    levels = FF_PER_VOLT * np.interp(mid_sn2, time, table["v(dcap)"])
    expected = np.array([level for _, level in FRONT_FRAMES])
    if np.max(np.abs(levels - expected)) > 0.5:
        raise ModelError(f"front.txt: sensor levels {np.round(levels, 1)} differ from {expected}")
    sn2 = np.interp(mid_sn2, time, table["v(sn2)"])
    if np.any(sn2 < 0.5):
        raise ModelError("front.txt: SN2 is low in the middle of a frame's tick 3")
    points, cpu = rusage(log, "front")
    return Front(differential("v(pp)", "v(pn)"), differential("v(xp)", "v(xn)"), points, cpu)


def hold_curve(run_dir, includes):
    """Differential output of the hold and followers against their differential input, in mV."""
    run_ngspice(compose(BENCHES / "model_hold.sp", includes), run_dir, "hold")
    table = capture.read_table(run_dir / "hold.txt")
    return 1e3 * table["input"], 1e3 * table["output"]


def noise_estimate(run_dir, includes):
    """Input-referred noise in the 25 kHz band, fF rms, from the noise bench's .noise runs."""
    noise_dir = run_dir / "noise"
    noise_dir.mkdir(exist_ok=True)
    run_ngspice(compose(BENCHES / "noise.sp", includes), noise_dir, "noise")
    return post.noise(noise_dir)["noise"]


def frame_noise_fF(band_noise_fF):
    """Standard deviation of one frame's noise sample.

    The held samples carry the noise folded into half the frame rate, which is white after the
    CDS, so a frame's sample has the band's noise scaled up by the square root of the bandwidths.
    """
    return band_noise_fF * math.sqrt(post.FRAME_RATE_HZ / 2 / post.NOISE_BAND_HZ)


# PARAMETERS

def odd_even_fit(x, y, degree=3):
    return np.polynomial.polynomial.polyfit(x, y, degree)


def parameters(front, hold_in_mV, hold_out_mV, noise_fF, seed=NOISE_SEED):
    """The model's parameters from the block simulations.

    The preamplifier's output at the five levels and the followers' transfer curve are each
    fitted with a cubic, chained, and the chain fitted again as Gs x (1 + k2 x + k3 x^2) + y0
    over full scale. The test gain comes from the two test frames through the same curve.
    """
    # memory: the zero frame after full scale against the zero frame after zero; each level is
    # then cleared of the share of its previous frame that the reset left behind
    preamp = front.preamp_mV
    swing = preamp[FULL_SCALE_FRAME] - preamp[ZERO_FRAME]
    if swing <= 0:
        raise ModelError(f"gains must be positive: the preamp moves {swing:.4g} mV from 0 to +100 fF")
    r = (preamp[RESIDUE_FRAME] - preamp[ZERO_FRAME]) / swing
    settled = preamp.copy()
    settled[1:] -= r * (preamp[:-1] - preamp[ZERO_FRAME])

    levels = np.array(sorted(LEVEL_FRAMES))
    outputs = np.array([settled[LEVEL_FRAMES[level]] for level in levels])
    preamp_poly = odd_even_fit(levels, outputs)

    if not (hold_in_mV.min() < outputs.min() and hold_in_mV.max() > outputs.max()):
        raise ModelError(f"the hold curve spans {hold_in_mV.min():.0f} to {hold_in_mV.max():.0f} mV, "
                         f"the preamp reaches {outputs.min():.0f} to {outputs.max():.0f} mV")
    hold_poly = odd_even_fit(hold_in_mV, hold_out_mV)

    def chain(preamp_mV):
        return np.polynomial.polynomial.polyval(preamp_mV, hold_poly)

    x = np.linspace(-FULL_SCALE_FF, FULL_SCALE_FF, 81)
    y0, gs, c2, c3 = odd_even_fit(x, chain(np.polynomial.polynomial.polyval(x, preamp_poly)))
    gt = (chain(settled[TEST_POS_FRAME]) - chain(settled[TEST_NEG_FRAME])) / (2 * TEST_CHARGE_FF)

    values = {"gs": gs, "gt": gt, "k2": c2 / gs, "k3": c3 / gs, "y0": y0, "r": r,
              "noise": frame_noise_fF(noise_fF)}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
    if gs <= 0 or gt <= 0:
        raise ModelError(f"gains must be positive: gs {gs:.4g}, gt {gt:.4g} mV/fF")
    values["seed"] = seed
    return values


def write_parameters(values, path):
    lines = [f"{name} {value:.9g}" if name != "seed" else f"seed {int(value)}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def block_includes(run_dir, header, netlist):
    if not STANDARD_CELLS.is_file():
        raise ModelError(f"no standard-cell netlist at {STANDARD_CELLS}")
    return [header, netlist, STANDARD_CELLS]


@dataclass(frozen=True)
class Blocks:
    path: Path  # parameter file
    values: dict
    front: Front
    band_noise_fF: float


def block_parameters(run_dir, header, netlist):
    """Runs the block simulations at the header's corner and writes the model's parameter file."""
    run_dir = Path(run_dir)
    includes = block_includes(run_dir, header, netlist)
    front = front_end(run_dir, includes)
    hold_in, hold_out = hold_curve(run_dir, includes)
    noise = noise_estimate(run_dir, includes)
    values = parameters(front, hold_in, hold_out, noise)
    return Blocks(write_parameters(values, run_dir / "model_params.txt"), values, front, noise)


# MODEL RUN

def run_model(run_dir, params_path, staircase_fF, name="model"):
    """Held outputs of the model, one a frame, with the sequencer making its phases."""
    work = Path(run_dir) / name
    work.mkdir(exist_ok=True)
    (work / "staircase.txt").write_text("".join(f"{level:.6g}\n" for level in staircase_fF))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_SOURCES)],
                              cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {(compiled.stdout + compiled.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", "model.vvp", f"+erips_params={Path(params_path).resolve()}",
                           "+staircase=staircase.txt"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", log):
        raise ModelError(f"model run failed; see {work / 'model.log'}")
    held = {}
    for line in log.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        frame = int(match[1])
        if frame in held:
            raise ModelError(f"the model printed frame {frame} twice; see {work / 'model.log'}")
        try:
            held[frame] = float(match[2])
        except ValueError:
            raise ModelError(f"frame {frame} holds '{match[2]}'; see {work / 'model.log'}") from None
    if sorted(held) != list(range(len(staircase_fF))):
        raise ModelError(f"the model held {len(held)} frames, {len(staircase_fF)} expected")
    return np.array([held[frame] for frame in range(len(staircase_fF))])


# CHANNEL STAIRCASE

def channel_staircase(run_dir, header, netlist):
    work = Path(run_dir) / "channel"
    work.mkdir(exist_ok=True)
    if not SEQUENCER_VVP.is_file():
        raise ModelError(f"{SEQUENCER_VVP} is missing; run make build")
    text = compose(BENCHES / "model_channel.sp", block_includes(run_dir, header, netlist), ROOT)
    log = run_ngspice(text, work, "channel")
    frames = capture.read_frames(work / "capture.txt")
    dc, out = post.staircase(frames)
    levels = np.array(STAIRCASE_FF[post.DISCARDED_FRAMES:])
    if len(dc) != len(levels) or np.max(np.abs(dc - levels)) > post.LEVEL_RESOLUTION_FF:
        raise ModelError(f"channel staircase levels {np.round(dc, 1)}, {levels} expected")
    return dc, out, rusage(log, "channel")


def gain_of(levels_fF, out_mV):
    return (out_mV[-1] - out_mV[0]) / (levels_fF[-1] - levels_fF[0])


# COMMAND LINE

def agreement(run_dir, header, netlist):
    blocks = block_parameters(run_dir, header, netlist)
    values, front, band_noise = blocks.values, blocks.front, blocks.band_noise_fF
    modelled = run_model(run_dir, blocks.path, STAIRCASE_FF)
    levels = np.array(STAIRCASE_FF[post.DISCARDED_FRAMES:])
    model_gain = gain_of(levels, modelled[post.DISCARDED_FRAMES:])
    dc, out, (channel_points, channel_cpu) = channel_staircase(run_dir, header, netlist)
    channel_gain = gain_of(dc, out)
    return {
        "gain_error": 100 * abs(model_gain / channel_gain - 1),
        "gain": model_gain,
        "channel_gain": channel_gain,
        "level_pos": values["gt"] * TEST_CHARGE_FF + values["y0"],
        "level_neg": -values["gt"] * TEST_CHARGE_FF + values["y0"],
        "gs": values["gs"],
        "gt": values["gt"],
        "k2": values["k2"],
        "k3": values["k3"],
        "y0": values["y0"],
        "r": values["r"],
        "noise": band_noise,
        "front_points": front.points,
        "front_cpu": front.cpu_s,
        "channel_points": channel_points,
        "channel_cpu": channel_cpu,
    }


def environment():
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; the bench runs under signoff") from None


def main():
    try:
        figures = post.finite(agreement(*environment()))
    except (ModelError, CaptureError, OSError, ValueError) as error:
        print(f"erips.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(post.figure_line(name, value) for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
