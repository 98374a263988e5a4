import re

import numpy as np
import pytest

from cases import make_cases as cases
from erips import capture
from erips.capture import CaptureError

TICK_S = 250e-9


def clock_crossing_s(k):
    return cases.CLOCK_START_S + k * TICK_S + 0.5e-9


def write(tmp_path, columns, name="capture.txt"):
    path = tmp_path / name
    cases.write_table(path, columns)
    return path


def cut_before_last_edge(columns, ticks=1):
    keep = columns["time"] < columns["time"][-1] - (ticks - 0.5) * TICK_S - 1e-9
    return {name: values[keep] for name, values in columns.items()}


def unique_frames(count):
    dc = [float(n - 20) for n in range(count)]
    out = [10.0 * n + 1 + (500 if n >= 5 else 0) for n in range(count)]
    return dc, out


# TABLES

def test_table_reads_columns_by_name(tmp_path):
    table = capture.read_table(write(tmp_path, cases.synth_capture([0.0] * 3, [1.0] * 3)))
    assert list(table.columns)[:3] == ["time", "v(outn)", "v(clk)"]
    assert table["i(vdd)"][0] == pytest.approx(cases.SUPPLY_A)
    assert len(table) == len(table["time"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaptureError, match="no such file"):
        capture.read_table(tmp_path / "capture.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(clk)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "not column names"),
    (" time time\n 0 1\n", "repeated"),
    (" time v(clk)\n 0.0 1.0\n 1.0e-9\n", "1 fields under 2 names"),
    (" time v(clk)\n 0.0 1.0\n 1.0e-9 abc\n", "'abc' is not a number"),
    (" time v(clk)\n 0.0 1.0\n 1.0e-9 -nan\n", "'-nan' is not a number"),
    (" time v(clk)\n 0.0 1.0\n 1.0e-9 inf\n", "'inf' is not a number"),
    (" time v(clk)\n 0.0 1.0\n 1.0e-9 1e999\n", "overflows"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "capture.txt"
    path.write_text(text)
    with pytest.raises(CaptureError, match=message):
        capture.read_table(path)


def test_truncated_line_fails(tmp_path):
    text = cases.table_text(cases.synth_capture(*unique_frames(6)))
    path = tmp_path / "capture.txt"
    path.write_text(text[: len(text) // 2 + 20])
    with pytest.raises(CaptureError, match="fields under"):
        capture.read_frames(path)


@pytest.mark.parametrize("column", ["time", "v(clk)", "v(rst_n)", "v(outp)", "v(outn)", "v(dcap)"])
def test_missing_column_fails(tmp_path, column):
    columns = cases.synth_capture(*unique_frames(6))
    del columns[column]
    with pytest.raises(CaptureError, match=re.escape(f"no column '{column}'")):
        capture.read_frames(write(tmp_path, columns))


def test_time_running_backwards_fails(tmp_path):
    columns = cases.synth_capture(*unique_frames(6))
    columns["time"][10], columns["time"][11] = columns["time"][11], columns["time"][10]
    with pytest.raises(CaptureError, match="backwards"):
        capture.read_frames(write(tmp_path, columns))


# EDGES

def test_ringing_near_threshold_adds_no_edge():
    time = np.arange(9) * 1e-9
    volts = np.array([0.0, 0.0, 0.61, 0.58, 0.62, 1.2, 1.2, 1.2, 1.2])
    table = capture.Table("ringing", {"time": time, "v(clk)": volts})
    rising, falling = capture.logic_edges_s(table, "v(clk)")
    assert len(rising) == 1 and len(falling) == 0
    assert rising[0] == pytest.approx(3.5e-9, abs=0.01e-9)


def test_stuck_logic_column_fails(tmp_path):
    columns = cases.synth_capture(*unique_frames(6))
    columns["v(clk)"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(CaptureError, match="v\\(clk\\) never swings"):
        capture.read_frames(write(tmp_path, columns))


def test_reset_asserted_again_fails(tmp_path):
    columns = cases.synth_capture(*unique_frames(6))
    columns["v(rst_n)"][-3:] = 0.0
    with pytest.raises(CaptureError, match="asserted again"):
        capture.read_frames(write(tmp_path, columns))


def test_reset_never_released_fails(tmp_path):
    columns = cases.synth_capture(*unique_frames(6))
    columns["v(rst_n)"] = np.where(columns["time"] < 300e-9, 1.2, 0.0)
    with pytest.raises(CaptureError, match="never released"):
        capture.read_frames(write(tmp_path, columns))


@pytest.mark.parametrize("release_s, first_edge", [
    (cases.CLOCK_START_S + 4 * TICK_S - 3e-9, 4),
    (cases.CLOCK_START_S + 4 * TICK_S + 3e-9, 5),
    (cases.CLOCK_START_S + 4 * TICK_S + 100e-9, 5),
])
def test_e0_is_first_rising_clock_edge_after_release(tmp_path, release_s, first_edge):
    table = capture.read_table(write(tmp_path, cases.synth_capture(*unique_frames(4), release_s=release_s)))
    edges = capture.clock_edges_s(table)
    assert edges[0] == pytest.approx(clock_crossing_s(first_edge), abs=1e-12)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, TICK_S), abs=1e-12)


# FRAMES

def test_frame_timing_with_mid_tick_release(tmp_path):
    # Only tick 3 of each frame carries its input and only e(4n+4) to e(4n+7) its output,
    # so a tick or a falling edge counted wrong reads another value.
    release_s = cases.CLOCK_START_S + 2 * TICK_S + 80e-9
    dc, out = unique_frames(9)
    columns = cases.synth_capture(dc, out, release_s=release_s, input_tick_only=True)
    frames = capture.read_frames(write(tmp_path, columns))

    assert len(frames) == 9
    assert frames.out_mV == pytest.approx(out, abs=1e-6)
    assert frames.dc_fF == pytest.approx(dc, abs=1e-6)
    assert np.flatnonzero(np.diff(frames.out_mV) > 100)[0] + 1 == 5

    e0_s = clock_crossing_s(3)
    expected_s = [e0_s + (4 * n + 5) * TICK_S - 10e-9 for n in range(9)]
    assert frames.sample_s == pytest.approx(expected_s, abs=1e-12)
    assert frames.frame_rate_hz == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("ticks, count", [(2, 5), (3, 4)])
def test_only_frames_sampled_inside_capture(tmp_path, ticks, count):
    # The last frame's sample needs e(4n+5), which a cut of three ticks removes.
    columns = cut_before_last_edge(cases.synth_capture(*unique_frames(5)), ticks)
    frames = capture.read_frames(write(tmp_path, columns))
    assert len(frames) == count
    assert frames.out_mV == pytest.approx(unique_frames(5)[1][:count], abs=1e-6)


def test_too_few_edges_fails(tmp_path):
    columns = cut_before_last_edge(cases.synth_capture(*unique_frames(1)), 3)
    with pytest.raises(CaptureError, match="no complete frame"):
        capture.read_frames(write(tmp_path, columns))


# TEST PATTERN

def pattern_table(tmp_path, test_rise_s, frames=22, test_fall_s=None):
    dc, out = unique_frames(frames)
    columns = cases.synth_capture(dc, out, test_rise_s=test_rise_s, test_fall_s=test_fall_s)
    table = capture.read_table(write(tmp_path, columns))
    return table, capture.frames(table)


@pytest.mark.parametrize("edge, lead_s, first_frame", [
    (2, 5e-9, 1),  # between e1 and e2: j = 2
    (2, -5e-9, 2),  # between e2 and e3: j = 3
    (6, 5e-9, 2),  # j = 6
    (6, -5e-9, 3),  # j = 7
    (0, 5e-9, 1),  # high at e0
    (0, -5e-9, 1),  # j = 1
])
def test_pattern_start_around_an_edge(tmp_path, edge, lead_s, first_frame):
    rise_s = cases.edge_s(edge) - lead_s - 0.5e-9
    table, frames = pattern_table(tmp_path, rise_s)
    assert capture.first_test_frame(table, frames.edges_s) == first_frame


def test_pattern_start_with_test_raised_during_reset(tmp_path):
    table, frames = pattern_table(tmp_path, 150e-9)
    assert capture.first_test_frame(table, frames.edges_s) == 1


def test_pattern_halves_are_the_first_sixteen_frames(tmp_path):
    table, frames = pattern_table(tmp_path, cases.edge_s(6) + 5e-9)
    pos, neg = capture.pattern_halves_mV(table, frames)
    assert pos == pytest.approx(frames.out_mV[3:11])
    assert neg == pytest.approx(frames.out_mV[11:19])


def test_pattern_beyond_capture_fails(tmp_path):
    table, frames = pattern_table(tmp_path, cases.edge_s(6) + 5e-9, frames=18)
    with pytest.raises(CaptureError, match="frames 3 to 18"):
        capture.pattern_halves_mV(table, frames)


def test_test_falling_inside_pattern_fails(tmp_path):
    table, frames = pattern_table(tmp_path, cases.edge_s(2), test_fall_s=cases.edge_s(60))
    with pytest.raises(CaptureError, match="TEST falls"):
        capture.pattern_halves_mV(table, frames)


def test_test_never_raised_fails(tmp_path):
    columns = cases.synth_capture(*unique_frames(20))
    columns["v(test)"] = np.zeros_like(columns["time"])
    table = capture.read_table(write(tmp_path, columns))
    with pytest.raises(CaptureError, match="never swings"):
        capture.pattern_halves_mV(table, capture.frames(table))


# HELD OUTPUT

def test_held_output_of_a_clean_hold(tmp_path):
    table = capture.read_table(write(tmp_path, cases.synth_capture(*unique_frames(6))))
    held = capture.held_output(table, capture.frames(table))
    assert held.common_mode_V == pytest.approx(np.full(6, cases.OUTPUT_CM_V), abs=1e-9)
    assert held.settling_mV == pytest.approx(np.zeros(6), abs=1e-9)
    assert held.droop_mV == pytest.approx(np.zeros(6), abs=1e-9)


@pytest.mark.parametrize("slope_V_per_s", [2e3, -2e3])
def test_held_output_droop_and_settling_keep_sign_and_scale(tmp_path, slope_V_per_s):
    # OUTP alone rising at 2 mV/us: 1 mV over the 500 ns from the sample to the next SN2, and
    # -0.38 mV from 50 ns after the hold edge back to the sample, 190 ns later.
    columns = cases.synth_capture(*unique_frames(6))
    columns["v(outp)"] = columns["v(outp)"] + slope_V_per_s * columns["time"]
    table = capture.read_table(write(tmp_path, columns))
    held = capture.held_output(table, capture.frames(table))
    sign = np.sign(slope_V_per_s)
    assert held.droop_mV == pytest.approx(np.full(6, sign * 1.0), abs=1e-6)
    assert held.settling_mV == pytest.approx(np.full(6, sign * -0.38), abs=1e-6)


def test_held_output_droop_only_where_the_hold_is_captured(tmp_path):
    columns = cut_before_last_edge(cases.synth_capture(*unique_frames(5)), 2)
    table = capture.read_table(write(tmp_path, columns))
    held = capture.held_output(table, capture.frames(table))
    assert len(held.common_mode_V) == 5
    assert len(held.droop_mV) == 4
