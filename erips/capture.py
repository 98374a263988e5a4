import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FF_PER_VOLT = 100.0  # v(dcap) scale of the bench sensor
TICKS_PER_FRAME = 4
OUTPUT_LEAD_S = 10e-9  # output sampled this long before e(4n+5), 240 ns after the hold edge
HOLD_SETTLE_S = 50e-9  # settling read this long after the hold edge
PATTERN_HALF_FRAMES = 8
MIN_LOGIC_SWING_V = 0.5
HYSTERESIS = 0.1  # of the swing, either side of the midpoint

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class CaptureError(ValueError):
    pass


# TABLES

class Table:
    """Columns of a wrdata file (one header line of names, then rows of numbers)."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            names = ", ".join(self.columns)
            raise CaptureError(f"{self.path}: no column '{name}' (it has {names})") from None

    def __contains__(self, name):
        return name in self.columns

    def __len__(self):
        return len(next(iter(self.columns.values())))


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CaptureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CaptureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise CaptureError(f"{path}: empty file")

    (_, names), rows = lines[0], lines[1:]
    if all(NUMBER.fullmatch(name) for name in names):
        raise CaptureError(f"{path}: the first line holds numbers, not column names")
    if len(set(names)) != len(names):
        raise CaptureError(f"{path}: repeated column name in '{' '.join(names)}'")
    if not rows:
        raise CaptureError(f"{path}: no data rows")

    values = []
    for number, fields in rows:
        if len(fields) != len(names):
            raise CaptureError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise CaptureError(f"{path} line {number}: '{field}' is not a number")
        values.append([float(field) for field in fields])

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: a value overflows")
    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


def time_s(table):
    time = table["time"]
    if len(time) < 2:
        raise CaptureError(f"{table.path}: fewer than two time points")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if len(backwards):
        raise CaptureError(f"{table.path}: time runs backwards after {time[backwards[0]]:.6e} s")
    return time


# LOGIC EDGES

def logic_edges_s(table, name):
    """Rising and falling crossings of the column's own midpoint, interpolated in time.

    A crossing counts only once the signal has left a band of +-10% of the swing around
    the midpoint, so ringing near the threshold never adds an edge.
    """
    time, volts = time_s(table), table[name]
    high, low = volts.max(), volts.min()
    if high - low < MIN_LOGIC_SWING_V:
        raise CaptureError(f"{table.path}: {name} never swings ({low:.3f} to {high:.3f} V)")
    midpoint = (high + low) / 2
    band = HYSTERESIS * (high - low)

    # state with hysteresis
    state = np.where(volts > midpoint + band, 1, np.where(volts < midpoint - band, 0, -1))
    known = np.flatnonzero(state >= 0)
    last_known = np.maximum(np.searchsorted(known, np.arange(len(volts)), side="right") - 1, 0)
    state = state[known][last_known]
    changes = np.flatnonzero(np.diff(state)) + 1

    # crossing segment just before each change
    def crossings(direction):
        above = volts >= midpoint
        segments = np.flatnonzero(above[1:] != above[:-1])
        segments = segments[above[segments + 1] == direction]
        at = changes[state[changes] == direction]
        segments = segments[np.searchsorted(segments, at - 1, side="right") - 1]
        fraction = (midpoint - volts[segments]) / (volts[segments + 1] - volts[segments])
        return time[segments] + fraction * (time[segments + 1] - time[segments])

    return crossings(True), crossings(False)


def logic_high(table, name, at_s):
    volts = table[name]
    return np.interp(at_s, time_s(table), volts) > (volts.max() + volts.min()) / 2


def release_s(table):
    """Time at which RST_N is released, which must hold to the end of the capture."""
    rising, falling = logic_edges_s(table, "v(rst_n)")
    if not len(rising):
        raise CaptureError(f"{table.path}: RST_N is never released")
    if np.any(falling > rising[-1]):
        raise CaptureError(f"{table.path}: RST_N is asserted again at {falling[-1]:.6e} s")
    return rising[-1]


def clock_edges_s(table):
    """Rising CLK edges from e0, the first one after the release of RST_N."""
    rising, _ = logic_edges_s(table, "v(clk)")
    edges = rising[rising > release_s(table)]
    if not len(edges):
        raise CaptureError(f"{table.path}: no rising CLK edge after RST_N is released")
    return edges


# FRAMES

@dataclass(frozen=True)
class Frames:
    edges_s: np.ndarray  # e0, e1, ...
    sample_s: np.ndarray  # output sample time of each frame
    dc_fF: np.ndarray
    out_mV: np.ndarray

    def __len__(self):
        return len(self.out_mV)

    @property
    def frame_rate_hz(self):
        return 1 / (TICKS_PER_FRAME * np.mean(np.diff(self.edges_s)))


def output_sample_s(edges_s, frame):
    return edges_s[TICKS_PER_FRAME * frame + 5] - OUTPUT_LEAD_S


def input_sample_s(edges_s, frame):
    sn2 = TICKS_PER_FRAME * frame + 3
    return (edges_s[sn2] + edges_s[sn2 + 1]) / 2


def frames(table):
    """Input and output of every frame whose output sample lies inside the capture."""
    time = time_s(table)
    edges = clock_edges_s(table)
    count = max(0, (len(edges) - 6) // TICKS_PER_FRAME + 1)
    if count == 0:
        raise CaptureError(f"{table.path}: no complete frame ({len(edges)} CLK edges from e0, 6 needed)")

    frame = np.arange(count)
    sample = output_sample_s(edges, frame)
    out_v = np.interp(sample, time, table["v(outp)"]) - np.interp(sample, time, table["v(outn)"])
    dc_v = np.interp(input_sample_s(edges, frame), time, table["v(dcap)"])
    return Frames(edges, sample, FF_PER_VOLT * dc_v, 1e3 * out_v)


def read_frames(path):
    return frames(read_table(path))


# HELD OUTPUT

@dataclass(frozen=True)
class HeldOutput:
    common_mode_V: np.ndarray  # at each frame's sample
    settling_mV: np.ndarray  # 50 ns after the hold edge, less the sample
    droop_mV: np.ndarray  # 10 ns before the next SN2, less the sample; frames whose end is captured


def held_output(table, frames, settle_s=HOLD_SETTLE_S):
    """Common mode, settling after the hold edge and droop of each frame's held output.

    The hold edge is taken as e(4n+4), where SN2 ends; the track switch opens a few ns later.
    """
    time = time_s(table)
    edges = frames.edges_s
    positive, negative = table["v(outp)"], table["v(outn)"]

    def differential_mV(at_s):
        return 1e3 * (np.interp(at_s, time, positive) - np.interp(at_s, time, negative))

    frame = np.arange(len(frames))
    common = (np.interp(frames.sample_s, time, positive) + np.interp(frames.sample_s, time, negative)) / 2
    settling = differential_mV(edges[TICKS_PER_FRAME * frame + 4] + settle_s) - frames.out_mV

    ends = TICKS_PER_FRAME * frame + 7
    whole = frame[(ends < len(edges)) & (edges[np.minimum(ends, len(edges) - 1)] - OUTPUT_LEAD_S <= time[-1])]
    droop = differential_mV(edges[TICKS_PER_FRAME * whole + 7] - OUTPUT_LEAD_S) - frames.out_mV[whole]
    return HeldOutput(common, settling, droop)


# TEST PATTERN

def first_test_frame(table, edges_s):
    """First frame of the test pattern.

    TEST rising between e(j-1) and ej (j = 0 when it is high at e0) starts the pattern
    at the smallest n with 4n > j + 1.
    """
    if logic_high(table, "v(test)", edges_s[0]):
        j = 0
    else:
        rising, _ = logic_edges_s(table, "v(test)")
        rising = rising[rising > edges_s[0]]
        if not len(rising):
            raise CaptureError(f"{table.path}: TEST never rises after e0")
        j = int(np.searchsorted(edges_s, rising[0]))
    return (j + 1) // TICKS_PER_FRAME + 1


def pattern_halves_mV(table, frames):
    """Output samples of the +50 fF and the -50 fF half of the first complete test pattern."""
    first = first_test_frame(table, frames.edges_s)
    last = first + 2 * PATTERN_HALF_FRAMES - 1
    if last >= len(frames):
        raise CaptureError(
            f"{table.path}: the first test pattern takes frames {first} to {last}, "
            f"the capture holds {len(frames)} frames")

    # TEST must stay high until the last pattern frame has integrated
    end_s = frames.edges_s[TICKS_PER_FRAME * last + 4]
    _, falling = logic_edges_s(table, "v(test)")
    falls = falling[(falling > frames.edges_s[0]) & (falling < end_s)]
    if len(falls):
        raise CaptureError(f"{table.path}: TEST falls at {falls[0]:.6e} s, inside the first test pattern")

    pattern = frames.out_mV[first:last + 1]
    return pattern[:PATTERN_HALF_FRAMES], pattern[PATTERN_HALF_FRAMES:]
