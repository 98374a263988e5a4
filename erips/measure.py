import math
from dataclasses import dataclass

import numpy as np

STEP_LEVEL_FF = 100.0
STEP_LEVEL_TOLERANCE_FF = 1.0
MIN_HELD_FRAMES = 3
MIN_ALTERNATING_EACH = 2
SETTLED_SAMPLES = 4
MIN_SPECTRUM_FRAMES = 64
HARMONICS = (2, 3, 4, 5)


class MeasurementError(ValueError):
    pass


def samples(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def pairs(dc_fF, out_mV):
    dc, out = samples(dc_fF, "input"), samples(out_mV, "output")
    if len(dc) != len(out):
        raise MeasurementError(f"{len(dc)} inputs against {len(out)} outputs")
    return dc, out


# TRANSFER

def line_fit(dc_fF, out_mV, levels=3):
    """Least-squares straight line through at least `levels` distinct inputs: gain in mV/fF and
    intercept in mV."""
    dc, out = pairs(dc_fF, out_mV)
    if len(np.unique(dc)) < levels:
        raise MeasurementError(f"{len(np.unique(dc))} distinct inputs, the fit needs {levels}")
    gain, intercept = np.polyfit(dc, out, 1)
    return gain, intercept


def inl_curve(dc_fF, out_mV):
    """Gain in mV/fF, and each point's residual from the line in percent of the output span that
    the line covers over the swept input range."""
    dc, out = pairs(dc_fF, out_mV)
    gain, intercept = line_fit(dc, out)
    residual_mV = out - (gain * dc + intercept)
    span_mV = abs(gain) * (dc.max() - dc.min())
    if span_mV == 0:
        raise MeasurementError("the output does not move with the input")
    return gain, 100 * residual_mV / span_mV


def gain_and_inl(dc_fF, out_mV):
    """Gain in mV/fF, and INL as the largest residual of the line in percent of the output span."""
    gain, residual_pct = inl_curve(dc_fF, out_mV)
    return gain, np.max(np.abs(residual_pct))


def offset_fF(dc_fF, out_mV):
    """Input-referred offset: the input at which the fitted line crosses zero output.

    Two levels are enough, because the offset is read at the line's zero and not from its
    curvature.
    """
    gain, intercept = line_fit(dc_fF, out_mV, levels=2)
    if gain == 0:
        raise MeasurementError("zero gain, the offset is undefined")
    return -intercept / gain


# STEP RESPONSE

def step_error(dc_fF, out_mV):
    """Largest settling error of the alternating and held stretch, in percent of the span.

    The input alternates between -100 and +100 fF and then holds +100 fF. The last held
    sample is the settled +100 fF value, and the first held frame and every +100 fF frame
    of the alternating stretch are compared with it. Every -100 fF frame is compared with
    the last -100 fF sample. The span is the settled value minus that last -100 fF sample.
    """
    dc, out = pairs(dc_fF, out_mV)
    level = np.zeros(len(dc), dtype=int)
    level[np.abs(dc - STEP_LEVEL_FF) <= STEP_LEVEL_TOLERANCE_FF] = 1
    level[np.abs(dc + STEP_LEVEL_FF) <= STEP_LEVEL_TOLERANCE_FF] = -1

    # held stretch at the end
    start = len(level)
    while start > 0 and level[start - 1] == 1:
        start -= 1
    held = np.arange(start, len(level))
    if len(held) < MIN_HELD_FRAMES:
        raise MeasurementError(
            f"the input ends with {len(held)} frames held at +100 fF, {MIN_HELD_FRAMES} are needed")

    # alternating stretch before it
    first = start
    while first > 0 and level[first - 1] != 0 and level[first - 1] == -level[first]:
        first -= 1
    alternating = np.arange(first, start)
    high = alternating[level[alternating] == 1]
    low = alternating[level[alternating] == -1]
    if min(len(high), len(low)) < MIN_ALTERNATING_EACH:
        raise MeasurementError(
            f"the alternating stretch has {len(low)} frames at -100 fF and {len(high)} at +100 fF, "
            f"{MIN_ALTERNATING_EACH} of each are needed")

    settled_mV = out[held[-1]]
    low_mV = out[low[-1]]
    span_mV = settled_mV - low_mV
    if span_mV <= 0:
        raise MeasurementError(f"the output falls by {-span_mV:.3f} mV from -100 to +100 fF (polarity reversed)")

    error_mV = np.concatenate([out[held[:1]] - settled_mV, out[high] - settled_mV, out[low] - low_mV])
    return 100 * np.max(np.abs(error_mV)) / span_mV


# SINE

def sine_fit(out_mV, frame_rate_hz, signal_hz):
    """Least-squares sine of known frequency plus offset: coefficients and residual."""
    out = samples(out_mV, "output")
    phase = 2 * np.pi * signal_hz / frame_rate_hz * np.arange(len(out))
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, out, rcond=None)
    return coefficients, out - basis @ coefficients


def sinad_db(out_mV, frame_rate_hz, signal_hz):
    """SINAD = 20 log10(rms of the fitted sine / rms of the residual)."""
    out = samples(out_mV, "output")
    if not 0 < signal_hz < frame_rate_hz / 2:
        raise MeasurementError(f"a {signal_hz} Hz sine can't be fitted at {frame_rate_hz} frames/s")
    periods = len(out) * signal_hz / frame_rate_hz
    if periods < 1 - 1e-9:
        raise MeasurementError(f"{len(out)} frames hold {periods:.3f} periods, at least one is needed")

    (sine, cosine, _), residual = sine_fit(out, frame_rate_hz, signal_hz)
    sine_rms = np.hypot(sine, cosine) / np.sqrt(2)
    residual_rms = np.sqrt(np.mean(residual**2))
    if residual_rms == 0:
        raise MeasurementError("the residual is exactly zero")
    return 20 * np.log10(sine_rms / residual_rms)


# SPECTRUM

@dataclass(frozen=True)
class Spectrum:
    frequency_hz: np.ndarray  # bins 0 to N/2
    power: np.ndarray  # mean square of each bin, in the record's unit squared
    signal_bin: int
    harmonic_bins: tuple
    sinad_db: float
    snr_db: float
    thd_db: float
    noise_floor_dbfs: float  # mean noise power of a bin against the sine's power
    band_noise: float  # rms from DC to the band's edge, in the record's unit


def folded_bin(index, frames):
    index %= frames
    return min(index, frames - index)


def spectrum_figures(out_mV, frame_rate_hz, cycles, band_hz):
    """Figures of a coherently sampled sine from its periodogram, with no window.

    The record must hold a whole number of cycles that shares no factor with its length, so
    that the sine falls in one bin and every sample phase is distinct. Harmonics 2 to 5 are
    folded about half the frame rate. The noise is every bin above DC except the signal and
    the harmonics. The band noise is the mean power of the noise bins up to band_hz, scaled to
    the whole band, so that the excluded bins do not shorten it.
    """
    out = samples(out_mV, "output")
    frames = len(out)
    if frames < MIN_SPECTRUM_FRAMES:
        raise MeasurementError(f"{frames} frames, the spectrum needs at least {MIN_SPECTRUM_FRAMES}")
    if not float(cycles).is_integer():
        raise MeasurementError(f"{cycles} cycles is not a whole number, the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < frames / 2:
        raise MeasurementError(f"{cycles} cycles in {frames} frames lie outside the first Nyquist zone")
    if math.gcd(cycles, frames) != 1:
        raise MeasurementError(f"{cycles} cycles and {frames} frames have a common factor, "
                               f"so the record repeats its sample phases")
    bin_hz = frame_rate_hz / frames
    if not 0 < band_hz <= frame_rate_hz / 2:
        raise MeasurementError(f"a {band_hz} Hz band at {frame_rate_hz} frames/s")

    # one-sided power, summing to the record's mean square
    power = np.abs(np.fft.rfft(out) / frames) ** 2
    power[1:] *= 2
    if frames % 2 == 0:
        power[-1] /= 2
    frequency = bin_hz * np.arange(len(power))

    harmonic_bins = tuple(folded_bin(order * cycles, frames) for order in HARMONICS)
    noise = np.ones(len(power), dtype=bool)
    noise[0] = noise[cycles] = False
    noise[list(harmonic_bins)] = False

    signal_power = power[cycles]
    harmonic_power = np.sum(power[list(harmonic_bins)])
    noise_power = np.sum(power[noise])
    if signal_power == 0 or harmonic_power == 0 or noise_power == 0:
        raise MeasurementError("the signal, the harmonics or the noise hold no power")

    band = noise & (frequency <= band_hz)
    if not np.any(band):
        raise MeasurementError(f"no noise bin below {band_hz} Hz")
    band_noise = math.sqrt(np.mean(power[band]) * band_hz / bin_hz)

    return Spectrum(
        frequency_hz=frequency,
        power=power,
        signal_bin=cycles,
        harmonic_bins=harmonic_bins,
        sinad_db=10 * math.log10(signal_power / (noise_power + harmonic_power)),
        snr_db=10 * math.log10(signal_power / noise_power),
        thd_db=10 * math.log10(harmonic_power / signal_power),
        noise_floor_dbfs=10 * math.log10(np.mean(power[noise]) / signal_power),
        band_noise=band_noise,
    )


# NOISE

@dataclass
class ChannelNoise:
    """Input-referred rms in the band, fF, of each sample and of the frame's difference."""
    hold: float
    clamp: float
    auto_zero: float
    correlated: float  # signed, the share that CDS and the auto-zero remove
    total: float


def trapezoid(y, x):
    return np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2


def cosine_integral(y, x, omega):
    """Integral of y(x) cos(omega x), with y linear between the points and the cosine exact.

    The points need not resolve the cosine's period.
    """
    slope = np.diff(y) / np.diff(x)
    sin, cos = np.sin(omega * x), np.cos(omega * x)
    return np.sum(np.diff(y * sin) / omega + slope * np.diff(cos) / omega**2)


def noise_spectrum(freq_hz, psd_v2_hz, name):
    freq, psd = pairs(freq_hz, psd_v2_hz)
    if len(freq) < 2:
        raise MeasurementError(f"the {name} spectrum needs two frequencies or more")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"the {name} frequencies must be positive and rising")
    if np.any(psd < 0):
        raise MeasurementError(f"the {name} spectrum goes negative")
    return freq, psd


def gain_V_per_fF(value, name):
    if not (np.isfinite(value) and value != 0):
        raise MeasurementError(f"{name} gain {value}")
    return abs(value)


def channel_noise_fF(freq_hz, hold_v2_hz, clamp_v2_hz, auto_zero_v2_hz, k_int, k_pre, preamp_gain,
                     hold_s, frame_rate_hz, band_hz):
    """Input-referred noise of a frame's sample, estimated from the .noise spectra of the
    configurations whose noise a switch freezes.

    A frame's sample is the voltage frozen on the hold capacitors when the track switch opens at
    the end of SN2, less the error stored at the end of SN1. The stored error is the integrator's
    output, frozen with C_H when the X clamp opens and taken by the auto-zero 2 ns later (the
    clamp's own kT/C at X is in both and cancels), and the preamp's summing nodes, frozen when the
    auto-zero opens. Both SN1 spectra come from .noise with X still clamped, which keeps them
    independent. Each spectrum is one-sided in V^2/Hz on the one frequency grid, and a frozen
    sample holds its whole power.

    The hold spectrum is referred through k_int k_pre, the integrator's output through k_int
    and the summing nodes through the gain at X, k_int k_pre / preamp_gain. The summing nodes'
    true weight against X is (C_H + Cx) / (C_H + Cin2 + Cx) + Cp / Cin2, about 0.8 plus the
    OTA's input and wiring capacitance over Cin2. It is taken as 1.

    CDS subtracts the SN1 sample s1 from the SN2 sample s2, so with both in fF^2/Hz the variance
    is the integral of s1 + s2 - 2 sqrt(s1 s2) cos(2 pi f hold_s). That treats each source that
    the samples share as seen in phase by both. It holds at low frequency, where 1/f noise cancels
    and the preamp's own noise leaves its residue, and the cross term averages out well above
    1 / hold_s. With s1 = s2 it is the CDS of one stationary spectrum. The terms alone count their
    1/f noise down to the first frequency, which the cross term takes out again. The difference
    is white from frame to frame, so the band holds band / (frame_rate / 2) of it.
    """
    freq, hold = noise_spectrum(freq_hz, hold_v2_hz, "hold")
    _, clamp = noise_spectrum(freq, clamp_v2_hz, "clamp")
    _, auto_zero = noise_spectrum(freq, auto_zero_v2_hz, "auto-zero")
    if not hold_s > 0:
        raise MeasurementError(f"hold time {hold_s} s")
    nyquist_hz = frame_rate_hz / 2
    if not 0 < band_hz <= nyquist_hz:
        raise MeasurementError(f"a {band_hz} Hz band at {frame_rate_hz} frames/s")
    k_int = gain_V_per_fF(k_int, "integrator")
    k_pre = gain_V_per_fF(k_pre, "preamp")
    k_x = k_int * k_pre / gain_V_per_fF(preamp_gain, "X-to-preamp")

    # referred, fF^2/Hz
    second = hold / (k_int * k_pre) ** 2
    clamp = clamp / k_int**2
    auto_zero = auto_zero / k_x**2
    first = clamp + auto_zero

    variances = [trapezoid(psd, freq) for psd in (second, clamp, auto_zero)]
    cross = 2 * cosine_integral(np.sqrt(first * second), freq, 2 * np.pi * hold_s)
    total = sum(variances) - cross
    if not total > 0:
        raise MeasurementError(f"the frame's variance is {total} fF^2")

    def band_rms(variance_fF2):
        return math.copysign(math.sqrt(abs(variance_fF2) * band_hz / nyquist_hz), variance_fF2)

    return ChannelNoise(*(band_rms(value) for value in (*variances, cross, total)))


def quadrature_sum(*values):
    return float(np.sqrt(np.sum(np.square(values))))


# TEST LEVELS

def settled_level_mV(samples_mV):
    """Mean of the last four samples of one half of the test pattern."""
    values = samples(samples_mV, "test-pattern half")
    if len(values) < SETTLED_SAMPLES:
        raise MeasurementError(f"{len(values)} samples in a half of the test pattern, {SETTLED_SAMPLES} are needed")
    return float(np.mean(values[-SETTLED_SAMPLES:]))


def tester_levels_mV(pos_mV, neg_mV):
    return settled_level_mV(pos_mV), settled_level_mV(neg_mV)
