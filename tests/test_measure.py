import numpy as np
import pytest

from erips import measure
from erips.measure import MeasurementError

STAIRCASE_FF = np.array([-100.0, -50.0, 0.0, 50.0, 100.0])


# GAIN AND INL

def bowed(gain, offset_mV, bow_mV, dc=STAIRCASE_FF):
    return gain * dc + offset_mV + bow_mV * (dc / 50) ** 2


def test_gain_and_inl_of_known_bow():
    # The bow leaves residuals of 2, -1, -2, -1, 2 times bow_mV around the fitted line.
    gain, inl = measure.gain_and_inl(STAIRCASE_FF, bowed(6.0, 12.0, 1.2))
    assert gain == pytest.approx(6.0, rel=1e-9)
    assert inl == pytest.approx(100 * 2 * 1.2 / (6.0 * 200), rel=1e-9)


def test_straight_line_has_no_inl():
    gain, inl = measure.gain_and_inl(STAIRCASE_FF, bowed(5.5, -30.0, 0.0))
    assert gain == pytest.approx(5.5, rel=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend_mV", [3.0, -3.0])
def test_inl_of_one_bent_point_in_both_directions(bend_mV):
    # A bend b at +50 fF tilts the line by b/500 per fF and leaves 0.7 b at that point.
    out = 6.0 * STAIRCASE_FF
    out[3] += bend_mV
    gain, inl = measure.gain_and_inl(STAIRCASE_FF, out)
    assert gain == pytest.approx(6.0 + bend_mV / 500, rel=1e-9)
    assert inl == pytest.approx(100 * 0.7 * abs(bend_mV) / (gain * 200), rel=1e-9)


def test_swapped_polarity_gives_negative_gain():
    gain, inl = measure.gain_and_inl(STAIRCASE_FF, -bowed(6.0, 12.0, 1.2))
    assert gain == pytest.approx(-6.0, rel=1e-9)
    assert inl == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("dc, out, message", [
    ([-100.0, -100.0, 100.0, 100.0], [-600.0, -600.0, 600.0, 600.0], "2 distinct inputs"),
    ([-100.0, 0.0, 100.0], [-600.0, np.nan, 600.0], "not finite"),
    ([-100.0, 0.0, 100.0], [-600.0, 600.0], "3 inputs against 2 outputs"),
    ([-100.0, 0.0, 100.0], [5.0, 5.0, 5.0], "does not move"),
])
def test_transfer_refuses_bad_input(dc, out, message):
    with pytest.raises(MeasurementError, match=message):
        measure.gain_and_inl(dc, out)


# OFFSET

@pytest.mark.parametrize("gain", [6.0, -6.0])
@pytest.mark.parametrize("offset_fF", [3.0, -3.0])
def test_offset_is_input_at_zero_output(gain, offset_fF):
    dc = np.array([-50.0, 0.0, 50.0])
    assert measure.offset_fF(dc, gain * (dc - offset_fF)) == pytest.approx(offset_fF, rel=1e-9)


@pytest.mark.parametrize("dc", [[-50.0, 50.0], [50.0, -50.0]])
def test_offset_from_two_levels(dc):
    dc = np.array(dc)
    assert measure.offset_fF(dc, 5.5 * (dc - 2.5)) == pytest.approx(2.5, rel=1e-9)


def test_offset_from_one_level_fails():
    with pytest.raises(MeasurementError, match="1 distinct inputs, the fit needs 2"):
        measure.offset_fF([50.0, 50.0], [10.0, 12.0])


def test_offset_of_zero_gain_fails():
    with pytest.raises(MeasurementError, match="zero gain"):
        measure.offset_fF([-50.0, 0.0, 50.0], [10.0, 10.0, 10.0])


# STEP ERROR

STEP_FF = np.array([0.0, -100.0, 100.0, -100.0, 100.0, -100.0, 100.0, 100.0, 100.0, 100.0])


def carried(dc, gain=6.0, carry=0.01):
    previous = np.concatenate([[0.0], dc[:-1]])
    return gain * (dc - carry * (dc - previous))


def test_step_error_of_known_carry_over():
    # A full-scale change leaves carry * 200 fF; the span is 200 fF less one carry.
    assert measure.step_error(STEP_FF, carried(STEP_FF, carry=0.01)) == pytest.approx(100 * 0.01 / 0.99, rel=1e-9)
    assert measure.step_error(STEP_FF, carried(STEP_FF, carry=0.02)) == pytest.approx(100 * 0.02 / 0.98, rel=1e-9)


def test_step_error_of_clean_steps_is_zero():
    assert measure.step_error(STEP_FF, 6.0 * STEP_FF) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("high_error_mV, low_error_mV", [(4.0, -7.0), (7.0, -4.0), (-7.0, 4.0)])
def test_step_error_picks_the_worst_frame(high_error_mV, low_error_mV):
    out = 6.0 * STEP_FF
    out[2] += high_error_mV
    out[3] += low_error_mV
    assert measure.step_error(STEP_FF, out) == pytest.approx(100 * 7.0 / 1200, rel=1e-9)


def test_step_error_compares_first_held_frame_with_last():
    out = 6.0 * STEP_FF
    out[6] -= 9.0
    assert measure.step_error(STEP_FF, out) == pytest.approx(100 * 9.0 / 1200, rel=1e-9)


def test_step_error_compares_low_frames_with_last_low():
    out = 6.0 * STEP_FF
    out[5] += 12.0  # last -100 fF frame: every other -100 fF frame is 12 mV off and the span 12 mV short
    assert measure.step_error(STEP_FF, out) == pytest.approx(100 * 12.0 / 1188, rel=1e-9)


def test_swapped_output_polarity_fails():
    with pytest.raises(MeasurementError, match="polarity reversed"):
        measure.step_error(STEP_FF, -carried(STEP_FF))


def test_swapped_input_polarity_fails():
    with pytest.raises(MeasurementError, match="0 frames held at \\+100 fF"):
        measure.step_error(-STEP_FF, carried(-STEP_FF))


def test_short_hold_fails():
    dc = STEP_FF[:-2]
    with pytest.raises(MeasurementError, match="2 frames held"):
        measure.step_error(dc, 6.0 * dc)


def test_single_alternation_fails():
    dc = np.array([0.0, 0.0, 0.0, -100.0, 100.0, 100.0, 100.0, 100.0])
    with pytest.raises(MeasurementError, match="1 frames at -100 fF and 0 at \\+100 fF"):
        measure.step_error(dc, 6.0 * dc)


def test_alternating_stretch_stops_at_another_level():
    dc = np.array([-100.0, 100.0, -100.0, 100.0, 0.0, -100.0, 100.0, -100.0, 100.0, -100.0, 100.0, 100.0, 100.0])
    out = 6.0 * dc
    out[0] += 50.0  # before the 0 fF frame, so not part of the stretch
    assert measure.step_error(dc, out) == pytest.approx(0.0, abs=1e-12)


# SINAD

def test_sinad_of_known_distortion():
    phase = 2 * np.pi * 25e3 / 1e6 * np.arange(40) + 0.7
    out = 600.0 * np.sin(phase) - 8.0 + 0.6 * np.sin(3 * phase)
    assert measure.sinad_db(out, 1e6, 25e3) == pytest.approx(60.0, abs=1e-9)


def test_sinad_of_known_noise():
    rng = np.random.default_rng(7)
    phase = 2 * np.pi * 25e3 / 1e6 * np.arange(4000)
    out = 300.0 * np.sin(phase) + 20.0 + rng.normal(0.0, 0.3, phase.size)
    expected = 20 * np.log10(300.0 / np.sqrt(2) / 0.3)
    assert measure.sinad_db(out, 1e6, 25e3) == pytest.approx(expected, abs=0.1)


def test_sinad_of_a_wrong_frequency_is_low():
    phase = 2 * np.pi * 50e3 / 1e6 * np.arange(40)
    out = 600.0 * np.sin(phase) + 0.6 * np.sin(3 * phase)
    assert measure.sinad_db(out, 1e6, 25e3) < 1.0


@pytest.mark.parametrize("frames, signal_hz, message", [
    (39, 25e3, "0.975 periods"),
    (40, 600e3, "can't be fitted"),
])
def test_sinad_refuses_bad_record(frames, signal_hz, message):
    out = np.sin(2 * np.pi * 25e3 / 1e6 * np.arange(frames)) + 0.01 * np.cos(np.arange(frames))
    with pytest.raises(MeasurementError, match=message):
        measure.sinad_db(out, 1e6, signal_hz)


# SPECTRUM

def coherent_sine(frames, cycles, amplitude, order=3, harmonic=0.0, offset=-8.0):
    phase = 2 * np.pi * cycles / frames * np.arange(frames) + 0.4
    return amplitude * np.sin(phase) + harmonic * np.sin(order * phase) + offset


def test_spectrum_of_known_harmonic_and_spur():
    # The third harmonic is 60 dB down. A spur 80 dB down at bin 50 (12.2 kHz) is the only noise,
    # so the band noise is its rms scaled from the 102 noise bins below 25 kHz to 102.4 bins.
    out = coherent_sine(4096, 103, 600.0, harmonic=0.6)
    out += 0.06 * np.cos(2 * np.pi * 50 / 4096 * np.arange(4096))
    spectrum = measure.spectrum_figures(out, 1e6, 103, 25e3)
    assert spectrum.signal_bin == 103
    assert spectrum.harmonic_bins == (206, 309, 412, 515)
    assert spectrum.thd_db == pytest.approx(-60.0, abs=1e-6)
    assert spectrum.snr_db == pytest.approx(80.0, abs=1e-6)
    assert spectrum.sinad_db == pytest.approx(-10 * np.log10((0.6**2 + 0.06**2) / 600**2), abs=1e-6)
    assert spectrum.noise_floor_dbfs == pytest.approx(-80.0 - 10 * np.log10(2043), abs=1e-6)
    assert spectrum.band_noise == pytest.approx(0.06 / np.sqrt(2) * np.sqrt(102.4 / 102), rel=1e-9)
    assert np.sum(spectrum.power) == pytest.approx(np.mean(out**2), rel=1e-12)


def test_spectrum_of_known_white_noise():
    rng = np.random.default_rng(11)
    out = coherent_sine(4096, 103, 300.0) + rng.normal(0.0, 0.3, 4096)
    spectrum = measure.spectrum_figures(out, 1e6, 103, 25e3)
    assert spectrum.snr_db == pytest.approx(10 * np.log10(300.0**2 / 2 / 0.3**2), abs=0.3)
    assert spectrum.noise_floor_dbfs == pytest.approx(10 * np.log10(2 * 0.3**2 / 4096 / (300.0**2 / 2)), abs=0.3)
    assert spectrum.band_noise == pytest.approx(0.3 * np.sqrt(25e3 / 500e3), rel=0.15)


def test_harmonics_fold_about_half_the_frame_rate():
    # 3 x 13 = 39 cycles in 64 frames alias to 25, and 5 x 13 = 65 to 1.
    out = coherent_sine(64, 13, 600.0, harmonic=0.6) + 1e-3 * np.cos(2 * np.pi * 7 / 64 * np.arange(64))
    spectrum = measure.spectrum_figures(out, 1e6, 13, 100e3)
    assert spectrum.harmonic_bins == (26, 25, 12, 1)
    assert spectrum.thd_db == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("frames, cycles, message", [
    (4096, 102.4, "not a whole number"),
    (4096, 104, "common factor"),
    (4096, 2048, "outside the first Nyquist zone"),
    (32, 7, "32 frames, the spectrum needs at least 64"),
])
def test_spectrum_refuses_incoherent_or_short_record(frames, cycles, message):
    out = coherent_sine(frames, cycles, 600.0, harmonic=0.6) + 0.01 * np.cos(np.arange(frames))
    with pytest.raises(MeasurementError, match=message):
        measure.spectrum_figures(out, 1e6, cycles, 25e3)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_spectrum_refuses_non_finite_output(bad):
    out = coherent_sine(4096, 103, 600.0, harmonic=0.6) + 0.01 * np.cos(np.arange(4096))
    out[1000] = bad
    with pytest.raises(MeasurementError, match="not finite"):
        measure.spectrum_figures(out, 1e6, 103, 25e3)


# NOISE

HOLD_S = 250e-9
K_INT, K_PRE, PREAMP_GAIN = 2e-3, 3.0, 4.0  # gain at X 1.5 mV/fF


def white_cds_variance(density, low_hz, high_hz, hold_s):
    """Integral of S * 4 sin^2(pi f T) df from low to high."""
    def integral(f):
        return 2 * f - np.sin(2 * np.pi * f * hold_s) / (np.pi * hold_s)
    return density * (integral(high_hz) - integral(low_hz))


def band(variance):
    return np.sqrt(variance * 25e3 / 500e3)


def channel(freq, hold, clamp, auto_zero, **changes):
    arguments = dict(k_int=K_INT, k_pre=K_PRE, preamp_gain=PREAMP_GAIN, hold_s=HOLD_S,
                     frame_rate_hz=1e6, band_hz=25e3)
    arguments.update(changes)
    full = np.ones_like(freq)
    return measure.channel_noise_fF(freq, hold * full, clamp * full, auto_zero * full, **arguments)


@pytest.mark.parametrize("high_hz", [10e6, 1.1e6])
def test_equal_samples_give_the_cds_of_one_spectrum(high_hz):
    # 0.03 fF/rtHz in each sample: 180 nV at the hold, 60 nV at the integrator's output
    freq = np.logspace(3, np.log10(high_hz), 201)
    noise = channel(freq, (0.03 * K_INT * K_PRE) ** 2, (0.03 * K_INT) ** 2, 0.0)
    assert noise.total == pytest.approx(band(white_cds_variance(0.03**2, 1e3, high_hz, HOLD_S)), rel=1e-9)
    assert noise.hold == pytest.approx(noise.clamp, rel=1e-12)
    assert noise.auto_zero == 0


def test_cds_of_a_rising_spectrum_on_few_points():
    # S = c f in both samples, 21 points over 2.5 ripples of the CDS factor
    c = 1e-3
    freq = np.linspace(0.0, 10e6, 21)
    noise = channel(freq, c * freq * (K_INT * K_PRE) ** 2, c * freq * K_INT**2, 0.0)
    omega = 2 * np.pi * HOLD_S

    def integral(f):
        return c * f**2 - 2 * c * (f * np.sin(omega * f) / omega + np.cos(omega * f) / omega**2)

    assert noise.total == pytest.approx(band(integral(10e6) - integral(0.0)), rel=1e-9)


def test_cosine_integral_of_a_line():
    omega = 2 * np.pi * HOLD_S
    freq = np.logspace(3, 7, 11)

    def integral(f):
        return (3 + 1e-6 * f) * np.sin(omega * f) / omega + 1e-6 * np.cos(omega * f) / omega**2

    expected = integral(1e7) - integral(1e3)
    assert measure.cosine_integral(3 + 1e-6 * freq, freq, omega) == pytest.approx(expected, rel=1e-9)


def test_cds_by_hand():
    # 3.6e-15 V^2/Hz at the integrator's output in both samples to 10 MHz, doubled by CDS,
    # 25 kHz of 500 kHz, over 2 mV/fF: 0.03 fF.
    freq = np.logspace(0, 7, 301)
    noise = channel(freq, 3.6e-15 * K_PRE**2, 3.6e-15, 0.0)
    assert noise.total == pytest.approx(0.03, rel=1e-3)


def test_terms_are_referred_through_their_own_gains():
    # 1 fF/rtHz from each source, 1 Hz to 1 MHz: each term alone is sqrt(1e6 / 20) fF
    freq = np.linspace(1.0, 1e6 + 1.0, 11)
    noise = channel(freq, (K_INT * K_PRE) ** 2, K_INT**2, (K_INT * K_PRE / PREAMP_GAIN) ** 2)
    for term in (noise.hold, noise.clamp, noise.auto_zero):
        assert term == pytest.approx(np.sqrt(1e6 / 20), rel=1e-12)


def test_auto_zero_leaves_the_preamp_residue():
    # The preamp's own noise v reaches the hold as (1 + r) v and the auto-zero sample as r v,
    # with r = 4. Far below 1 / hold only v is left: 1 fF/rtHz over 100 Hz.
    freq = np.linspace(1000.0, 1100.0, 101)
    x_gain = K_INT * K_PRE / PREAMP_GAIN
    noise = channel(freq, (5 * K_INT * K_PRE) ** 2, 0.0, (4 * x_gain) ** 2)
    omega = 2 * np.pi * HOLD_S
    variance = 41 * 100 - 40 * (np.sin(omega * 1100.0) - np.sin(omega * 1000.0)) / omega
    assert noise.total == pytest.approx(band(variance), rel=1e-9)
    assert noise.total == pytest.approx(band(100.0), rel=1e-3)


def test_cds_rejects_slow_noise():
    # Well below 1/hold the CDS factor is (2 pi f hold)^2, so 1 kHz noise is nearly gone.
    freq = np.linspace(900.0, 1100.0, 201)
    noise = channel(freq, 1e-10 * (K_INT * K_PRE) ** 2, 1e-10 * K_INT**2, 0.0)
    variance = 1e-10 * (2 * np.pi * HOLD_S) ** 2 * (1100.0**3 - 900.0**3) / 3
    assert noise.total == pytest.approx(band(variance), rel=1e-4)
    assert noise.correlated == pytest.approx(band(2e-10 * 200), rel=1e-4)


def test_sign_of_the_gains_does_not_matter():
    freq = np.logspace(3, 7, 41)
    noise = channel(freq, 4e-15, 1e-15, 1e-16, k_int=-K_INT, k_pre=-K_PRE)
    assert noise == channel(freq, 4e-15, 1e-15, 1e-16)


@pytest.mark.parametrize("freq, psd, changes, message", [
    ([1e3, 1e2, 1e4], [1e-16] * 3, {}, "rising"),
    ([1e3, 1e4, 1e5], [1e-16, -1e-16, 1e-16], {}, "negative"),
    ([1e3, 1e4, 1e5], [1e-16, np.nan, 1e-16], {}, "not finite"),
    ([1e3, 1e4, 1e5], [1e-16] * 2, {}, "2 outputs"),
    ([1e3, 1e4, 1e5], [1e-16] * 3, {"hold_s": 0.0}, "hold time"),
    ([1e3, 1e4, 1e5], [1e-16] * 3, {"band_hz": 600e3}, "band"),
    ([1e3, 1e4, 1e5], [1e-16] * 3, {"k_int": 0.0}, "integrator gain"),
    ([1e3, 1e4, 1e5], [1e-16] * 3, {"k_pre": np.inf}, "preamp gain"),
    ([1e3, 1e4, 1e5], [1e-16] * 3, {"preamp_gain": 0.0}, "X-to-preamp gain"),
    ([1e3], [1e-16], {}, "two frequencies"),
])
@pytest.mark.parametrize("spectrum", ["hold", "clamp", "auto-zero"])
def test_noise_refuses_bad_input(freq, psd, changes, message, spectrum):
    good = np.full(len(freq), 1e-16)
    spectra = {"hold": good, "clamp": good, "auto-zero": good}
    spectra[spectrum] = np.array(psd, dtype=float)
    arguments = dict(k_int=K_INT, k_pre=K_PRE, preamp_gain=PREAMP_GAIN, hold_s=HOLD_S,
                     frame_rate_hz=1e6, band_hz=25e3)
    arguments.update(changes)
    with pytest.raises(MeasurementError, match=message):
        measure.channel_noise_fF(freq, *spectra.values(), **arguments)


def test_quadrature_sum():
    assert measure.quadrature_sum(0.03, 0.04) == pytest.approx(0.05)


# TEST LEVELS

def test_levels_average_the_last_four_samples():
    pos = [0.0, 100.0, 200.0, 250.0, 299.0, 300.0, 301.0, 304.0]
    neg = [0.0, -100.0, -200.0, -250.0, -296.0, -300.0, -301.0, -299.0]
    assert measure.tester_levels_mV(pos, neg) == pytest.approx((301.0, -299.0))


def test_levels_need_four_samples():
    with pytest.raises(MeasurementError, match="3 samples"):
        measure.tester_levels_mV([300.0] * 3, [-300.0] * 8)
