import re
import shutil

import numpy as np
import pytest

from erips import model
from erips.model import ModelError

CASES = model.ROOT / "tests" / "cases" / "model"
ICARUS = shutil.which("iverilog") and shutil.which("vvp")

# A channel typed for these tests: preamp output and followers chosen so that the chain is exact.
GS = 5.9
K2 = 2e-6
K3 = -3e-8
Y0 = 1.5
GT = 6.2
R = 1e-3
HOLD_GAIN = 0.995


# STIMULUS

def pwl_points(line):
    values = re.search(r"pwl\((.*)\)", line)[1].replace("{vddl}", "1.2").split()
    return np.array([float(value) for value in values[0::2]]), np.array([float(value) for value in values[1::2]])


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"V{name} "))


def level_at(text, name, time):
    times, volts = pwl_points(source(text, name))
    return np.interp(time, times, volts)


def test_stimulus_times_rise():
    text = model.stimulus(model.FRONT_FRAMES)
    for line in text.splitlines():
        if "pwl(" in line:
            times, _ = pwl_points(line)
            assert np.all(np.diff(times) > 0), line[:40]


def test_stimulus_makes_the_sequencers_phases():
    text = model.stimulus(model.FRONT_FRAMES)
    for frame in range(len(model.FRONT_FRAMES)):
        start = model.frame_start_s(frame)
        tick = [start + (index + 0.5) * model.TICK_S for index in range(4)]
        assert [level_at(text, "RS", time) for time in tick] == [1.2, 1.2, 0, 0]
        assert [level_at(text, "SN2", time) for time in tick] == [0, 0, 0, 1.2]
        assert level_at(text, "REF", start + 0.75 * model.TICK_S) == 1.2
        assert level_at(text, "REF", start + 0.25 * model.TICK_S) == 0
        assert level_at(text, "REF", start + 2.75 * model.TICK_S) == 0
    # reset: RS high and REFRESH in the low half of CLK before frame 0
    assert level_at(text, "RS", model.frame_start_s(0) - 0.3e-6) == 1.2
    assert level_at(text, "REF", model.frame_start_s(0) - 0.05e-6) == 1.2
    assert level_at(text, "REF", model.frame_start_s(0) - 0.2e-6) == 0


def test_stimulus_modes_and_levels():
    text = model.stimulus(model.FRONT_FRAMES)
    for frame, (mode, level) in enumerate(model.FRONT_FRAMES):
        middle = model.frame_start_s(frame) + 3.5 * model.TICK_S
        assert level_at(text, "SEN", middle) == (1.2 if mode == "sense" else 0)
        assert level_at(text, "TEN", middle) == (0 if mode == "sense" else 1.2)
        assert level_at(text, "POL", middle) == (1.2 if mode == "test_pos" else 0)
        assert level_at(text, "DCAP", middle) * model.FF_PER_VOLT == pytest.approx(level)


# PARAMETERS

def typed_front(level_pos=GT * 50, level_neg=-GT * 50):
    """Preamp outputs of the nine front-end frames for the typed channel, before the followers."""
    def channel(x):
        return GS * x * (1 + K2 * x + K3 * x * x) + Y0

    preamp = np.zeros(len(model.FRONT_FRAMES))
    previous = Y0
    for frame, (mode, level) in enumerate(model.FRONT_FRAMES):
        if mode == "sense":
            value = channel(level) + R * (previous - Y0)
        else:
            value = (level_pos if mode == "test_pos" else level_neg) + Y0 + R * (previous - Y0)
        preamp[frame] = value / HOLD_GAIN
        previous = value
    return model.Front(preamp, preamp / 4, 0.0, 0.0)


def hold_line():
    volts = np.linspace(-700, 700, 141)
    return volts, HOLD_GAIN * volts


def test_parameters_recover_the_typed_channel():
    values = model.parameters(typed_front(), *hold_line(), noise_fF=0.05)
    assert values["gs"] == pytest.approx(GS, rel=1e-5)
    assert values["k2"] == pytest.approx(K2, rel=1e-2)
    assert values["k3"] == pytest.approx(K3, rel=1e-2)
    assert values["y0"] == pytest.approx(Y0, abs=1e-3)
    assert values["gt"] == pytest.approx(GT, rel=1e-5)
    assert values["r"] == pytest.approx(R, rel=1e-2)
    assert values["noise"] == pytest.approx(0.05 * np.sqrt(500e3 / 25e3))
    assert values["seed"] == model.NOISE_SEED


def test_parameters_test_gain_is_its_own():
    values = model.parameters(typed_front(level_pos=5.5 * 50, level_neg=-5.5 * 50), *hold_line(), noise_fF=0.05)
    assert values["gt"] == pytest.approx(5.5, rel=1e-5)
    assert values["gs"] == pytest.approx(GS, rel=1e-5)


def test_parameters_refuse_a_short_hold_curve():
    volts = np.linspace(-300, 300, 61)
    with pytest.raises(ModelError, match="hold curve spans"):
        model.parameters(typed_front(), volts, HOLD_GAIN * volts, noise_fF=0.05)


def test_parameters_refuse_a_reversed_gain():
    front = typed_front()
    reversed_front = model.Front(-front.preamp_mV, -front.x_mV, 0.0, 0.0)
    with pytest.raises(ModelError, match="gains must be positive"):
        model.parameters(reversed_front, *hold_line(), noise_fF=0.05)


def test_parameters_refuse_a_value_that_is_not_finite():
    front = typed_front()
    preamp = front.preamp_mV.copy()
    preamp[model.TEST_POS_FRAME] = np.inf
    with pytest.raises(ModelError, match="parameter gt is"):
        model.parameters(model.Front(preamp, front.x_mV, 0.0, 0.0), *hold_line(), noise_fF=0.05)


def test_parameter_file_round_trip(tmp_path):
    values = model.parameters(typed_front(), *hold_line(), noise_fF=0.05)
    path = model.write_parameters(values, tmp_path / "params.txt")
    lines = dict(line.split() for line in path.read_text().splitlines())
    assert set(lines) == {"gs", "gt", "k2", "k3", "y0", "r", "noise", "seed"}
    assert float(lines["gs"]) == pytest.approx(values["gs"], rel=1e-8)
    assert lines["seed"] == "1"


# DECKS

def deck_files(tmp_path, header, netlist, deck):
    paths = []
    for name, text in (("header.spice", header), ("cells.spice", netlist), ("deck.sp", deck)):
        (tmp_path / name).write_text(text)
        paths.append(tmp_path / name)
    return paths


FLAT = ".subckt integrator A B\nX0 A B xota_bn VSS sg13_hv_pmos\n.ends\n"
HIERARCHICAL = ".subckt integrator A B\nxota A B ota\n.ends\n"


def test_compose_puts_the_corner_last(tmp_path):
    header, netlist, deck = deck_files(
        tmp_path, "* ss_hot\n.temp 125\n.param vdd=3.0\n.param vddl=1.08\n", FLAT,
        "TITLE\n.param vdd=3.3\nB1 a 0 V = v(xint.xota.bn)\n.end\n")
    text = model.compose(deck, [header, netlist])
    lines = text.splitlines()
    assert lines[0] == "TITLE"
    assert lines[1] == f'.include "{header}"'
    assert lines.index(".param vdd=3.0") > lines.index(".param vdd=3.3")
    assert lines[-1] == ".end"
    assert "v(xint.xota_bn)" in text


def test_compose_keeps_schematic_probes(tmp_path):
    header, netlist, deck = deck_files(tmp_path, "* tt\n.param vdd=3.3\n", HIERARCHICAL,
                                       "TITLE\nB1 a 0 V = v(xint.xota.bn)\n.end\n")
    assert "v(xint.xota.bn)" in model.compose(deck, [header, netlist])


@pytest.mark.parametrize("netlist, deck, message", [
    (HIERARCHICAL, "TITLE\nR1 a 0 1k\n", "does not end with .end"),
    (".subckt bias A B\n.ends\n", "TITLE\n.end\n", "holds no integrator"),
])
def test_compose_refuses(tmp_path, netlist, deck, message):
    header, netlist, deck = deck_files(tmp_path, "* tt\n", netlist, deck)
    with pytest.raises(ModelError, match=message):
        model.compose(deck, [header, netlist])


def test_failed_ngspice_run_is_an_error(tmp_path):
    with pytest.raises(ModelError, match="broken"):
        model.run_ngspice("broken deck\nR1 a 0 {undefined_parameter}\n.op\n.end\n", tmp_path, "broken")


# MODEL IN ICARUS

def quiet_parameters(tmp_path, **changes):
    values = {"gs": GS, "gt": GT, "k2": K2, "k3": K3, "y0": Y0, "r": R, "noise": 0.0, "seed": 1}
    values.update(changes)
    return model.write_parameters(values, tmp_path / "params.txt")


@pytest.mark.skipif(not ICARUS, reason="Icarus is not on PATH")
def test_model_follows_its_equation(tmp_path):
    staircase = [-100.0, -100.0, 100.0, 0.0, 37.0]
    held = model.run_model(tmp_path, quiet_parameters(tmp_path), staircase)
    expected, previous = [], Y0
    for x in staircase:
        value = GS * x * (1 + K2 * x + K3 * x * x) + Y0 + R * (previous - Y0)
        expected.append(value)
        previous = value
    assert held == pytest.approx(expected, abs=1e-6)


@pytest.mark.skipif(not ICARUS, reason="Icarus is not on PATH")
def test_model_noise_has_its_sigma_and_repeats(tmp_path):
    staircase = [0.0] * 2000
    params = quiet_parameters(tmp_path, r=0.0, noise=0.2)
    first = model.run_model(tmp_path, params, staircase, name="first")
    second = model.run_model(tmp_path, params, staircase, name="second")
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(GS * 0.2, rel=0.06)
    assert np.mean(first) == pytest.approx(Y0, abs=0.1)


@pytest.mark.skipif(not ICARUS, reason="Icarus is not on PATH")
@pytest.mark.parametrize("text, message", [
    ("gs 5.9x1\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nnoise 0\nseed 1\n", "cannot read 'gs 5.9x1"),
    ("gs 5.9\ngs 5.9\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nnoise 0\nseed 1\n", "gs given twice"),
    ("gs 5.9\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nseed 1\n", "lacks a parameter"),
    ("gs 5.9\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nnoise 0\nseed 1\ngain 3\n", "unknown parameter gain"),
    ("gs\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nnoise 0\nseed 1\n", "cannot read 'gs"),
    ("gs -5.9\ngt 6\nk2 0\nk3 0\ny0 0\nr 0\nnoise 0\nseed 1\n", "gains must be positive"),
])
def test_model_refuses_a_bad_parameter_file(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match="model run failed"):
        model.run_model(tmp_path, path, [0.0, 0.0])
    assert message in (tmp_path / "model" / "model.log").read_text()


@pytest.mark.skipif(not ICARUS, reason="Icarus is not on PATH")
def test_model_reads_comments_and_blank_lines(tmp_path):
    held = model.run_model(tmp_path, CASES / "params_tt.txt", [0.0, 0.0, 0.0])
    assert len(held) == 3


def test_gain_of_a_two_level_staircase():
    assert model.gain_of(np.array([-100.0, 100.0]), np.array([-590.0, 592.0])) == pytest.approx(5.91)
