# ============================================================================
# spectrum.py   In-band SNDR and SNR of a bitstream
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog
from scipy.signal import get_window, lfilter

from flaxsig.bitstream import check_bits

MIN_NOISE_BINS = 4
DC_BINS        = 2
MIN_FIT_BINS   = 32
FIT_LIMIT      = 1.0 / 8

# The ideal loop (1024 cycles, tone bin 5) read at most 9.3 dB of raw over
# fitted power in our 17147 runs over start states, offsets up to 20 mV and
# tone phases. 12 dB leaves margin for it, while a -40 dBFS tone at bin 3
# read 14.2 dB or more.
RAW_OVER_FIT_DB = 12.0

# Half way between the worst ideal record and the best record of a loop
# with a pole of 1 - 1/10, see shaped_sndr()
MIN_LOOP_MARGIN = -0.04

# Cosine terms of (2 - 2 cos(theta))**order
SHAPE_TERMS = {1: (2.0, -2.0), 2: (6.0, -8.0, 2.0)}

# Bounds of the fitted loop, in feedback steps and in full scale
START_LIMIT = 10.0
INPUT_LIMIT = 2.0


@dataclass(frozen=True)
class SpectrumResult:
    """In-band figures of one record.

    Powers are one-sided and in squared input units, so a bitstream tone
    of amplitude 0.5 (-6 dBFS) has signal_power 0.125.
    """

    sndr_db: float
    snr_db: float
    signal_power: float
    noise_distortion_power: float
    noise_power: float
    tone_bin: float
    band_bin: int
    sndr_bins: int
    snr_bins: int


@dataclass(frozen=True)
class ShapedResult:
    """In-band figures of one record from the fitted first-order noise shape.

    sndr_db is signal over the fitted in-band noise. sndr_raw_db and snr_db
    are the figures of sndr() for the same record. raw_over_fit_db compares
    the measured and the fitted power in the in-band noise bins.
    loop_margin is the figure of loop_margin() for a lossless loop in
    feedback steps, and None for a waveform (binary=False). passed is false
    when raw_over_fit_db exceeds the allowed excess or loop_margin falls
    below its limit. level is the fitted c of
    P(f) = c*(2*sin(pi*f/fs))**2 in power per bin, and noise_power the
    fitted in-band noise in squared input units.
    """

    sndr_db: float
    sndr_raw_db: float
    snr_db: float
    raw_over_fit_db: float
    loop_margin: float | None
    passed: bool
    level: float
    noise_power: float
    fit_bins: int


def _tone_bins(center, halfwidth):
    return set(range(math.floor(center) - halfwidth, math.ceil(center) + halfwidth + 1))


def _band_power(power, bins, band_bins):
    # Mean per used bin scaled to the band width in bins
    return float(np.mean(power[sorted(bins)])) * band_bins


def sndr(samples, fs, f_band, f_tone, binary=True, tone_halfwidth=1, harmonics=5):
    """Return the in-band SNDR and SNR of a record with one tone.

    With binary=True the samples must be 0 and 1 and are mapped to -1 and
    +1, so full scale is 1. With binary=False a waveform is analysed as it
    is. The record is weighted with a periodic Hann window of its own
    length. A coherent tone (f_tone = k*fs/N) is strongly preferred, because
    the tone is taken as bins k - tone_halfwidth to k + tone_halfwidth. For
    a tone between bins the set widens to floor(k) - tone_halfwidth to
    ceil(k) + tone_halfwidth and a larger tone_halfwidth is usually needed.

    Bins 0 and 1 (DC and its leakage) are left out. Noise plus distortion
    is taken from the remaining bins from 2 up to the band edge bin
    floor(f_band*N/fs). Because a short record has few in-band bins, the
    mean power per used bin is scaled to the band width of f_band*N/fs bins
    instead of summing the used bins. The SNR also leaves out harmonics 2 to
    `harmonics` of the tone that fall in the band, each with the same
    half-width, and is scaled the same way.

    Note that for shaped noise the scaled mean depends on which bins the
    tone removes, so a first-order bitstream of 1024 cycles can read a few
    dB away from its long-record value.

    Raises ValueError for a missing or empty record, NaN or infinity,
    samples other than 0 and 1 with binary=True, a tone whose bins leave
    the range 2 to the band edge, or fewer than 4 noise bins for either
    figure.
    """
    return _analyse(samples, fs, f_band, f_tone, binary, tone_halfwidth, harmonics)[0]


def _analyse(samples, fs, f_band, f_tone, binary, tone_halfwidth, harmonics):
    # Input checks
    if samples is None:
        raise ValueError("no record")
    if binary:
        record = 2.0 * check_bits(samples) - 1.0
    else:
        record = np.asarray(samples, dtype=float)
        if record.ndim != 1 or record.size == 0:
            raise ValueError("record must be a non-empty one-dimensional sequence")
        if not np.all(np.isfinite(record)):
            raise ValueError("record contains NaN or infinity")
    if not (fs > 0.0 and 0.0 < f_band < fs / 2 and f_tone > 0.0):
        raise ValueError("fs, f_band and f_tone must be positive with f_band < fs/2")
    if int(tone_halfwidth) != tone_halfwidth or tone_halfwidth < 1:
        raise ValueError("tone_halfwidth must be a positive integer")
    tone_halfwidth = int(tone_halfwidth)

    # Bin plan
    length = record.size
    band_bins = f_band * length / fs
    band_bin = math.floor(band_bins)
    tone_bin = f_tone * length / fs
    if abs(tone_bin - round(tone_bin)) < 1e-6:
        tone_bin = float(round(tone_bin))
    tone = _tone_bins(tone_bin, tone_halfwidth)
    if min(tone) < DC_BINS or max(tone) > band_bin:
        raise ValueError(f"tone bins {min(tone)}..{max(tone)} are outside the band "
                         f"bins {DC_BINS}..{band_bin} (N = {length})")
    in_band = set(range(DC_BINS, band_bin + 1))
    sndr_set = in_band - tone
    harmonic_bins = set()
    for order in range(2, harmonics + 1):
        alias = (order * tone_bin) % length
        alias = min(alias, length - alias)
        harmonic_bins |= _tone_bins(alias, tone_halfwidth)
    snr_set = sndr_set - harmonic_bins
    for name, bins in (("SNDR", sndr_set), ("SNR", snr_set)):
        if len(bins) < MIN_NOISE_BINS:
            raise ValueError(f"{len(bins)} noise bins for the {name}, at least "
                             f"{MIN_NOISE_BINS} needed; lengthen the record or move the tone")

    # One-sided power per bin
    window = get_window("hann", length)
    spectrum = np.fft.rfft(record * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (length * np.sum(window ** 2))

    # Figures
    signal_power = float(np.sum(power[sorted(tone)]))
    noise_distortion = _band_power(power, sndr_set, band_bins)
    noise = _band_power(power, snr_set, band_bins)
    if noise_distortion <= 0.0 or noise <= 0.0 or signal_power <= 0.0:
        raise ValueError("zero signal or noise power, the record cannot be measured")
    result = SpectrumResult(
        sndr_db=10.0 * math.log10(signal_power / noise_distortion),
        snr_db=10.0 * math.log10(signal_power / noise),
        signal_power=signal_power,
        noise_distortion_power=noise_distortion,
        noise_power=noise,
        tone_bin=tone_bin,
        band_bin=band_bin,
        sndr_bins=len(sndr_set),
        snr_bins=len(snr_set),
    )
    return result, power, window, tone | harmonic_bins, sndr_set


def loop_margin(bits, fs, f_tone, pole=1.0):
    """Return the decision margin of the first-order loop that best explains a bitstream.

    The loop is taken in units of its feedback step. With w the integrator
    state and s = +1 for a one and -1 for a zero,

        w(k+1) = pole*w(k) + x(k) - s(k),   bit k is one when w(k) > 0

    and the input x is a DC term plus a tone at f_tone of any amplitude and
    phase. A linear program chooses w(0), the DC term and the tone so that
    the smallest s(k)*w(k) over the record is as large as possible, and
    that value is returned. Every record of such a loop reads zero or more.
    A negative figure means that no such loop decides these bits, for
    example when the integrator leaks and pole=1 is assumed. w(0) is kept
    within 10 steps and the input within twice full scale.

    Raises ValueError for a bitstream that check_bits() refuses, for a pole
    outside 0 to 1 or when the program finds no solution.
    """
    bits = check_bits(bits)
    if not 0.0 < pole <= 1.0:
        raise ValueError(f"pole must lie above 0 and at most at 1, got {pole}")
    signs = 2.0 * bits - 1.0
    cycles = np.arange(bits.size)
    phase = 2.0 * np.pi * f_tone * cycles / fs

    # State at each decision, linear in w(0), DC, sine and cosine
    def accumulate(values):
        return lfilter([0.0, 1.0], [1.0, -pole], values)

    inputs = [np.ones(bits.size), np.sin(phase), np.cos(phase)]
    state = np.column_stack([pole ** cycles] + [accumulate(column) for column in inputs])
    feedback = -accumulate(signs)

    # Largest m with s(k)*w(k) >= m at every decision
    constraints = np.column_stack([-signs[:, None] * state, np.ones(bits.size)])
    bounds = [(-START_LIMIT, START_LIMIT)] + [(-INPUT_LIMIT, INPUT_LIMIT)] * 3 + [(None, None)]
    result = linprog(np.r_[np.zeros(4), -1.0], A_ub=constraints, b_ub=signs * feedback,
                     bounds=bounds, method="highs")
    if result.status != 0:
        raise ValueError(f"no loop fits the bitstream: {result.message}")
    return float(result.x[-1])


def shaped_sndr(samples, fs, f_band, f_tone, binary=True, tone_halfwidth=1, harmonics=5,
                fit_limit=None, max_raw_over_fit_db=RAW_OVER_FIT_DB,
                min_loop_margin=MIN_LOOP_MARGIN, order=1):
    """Return the SNDR of a modulator record from its whole spectrum.

    The record, tone and band are given and checked as for sndr(), whose
    figures are returned beside the fitted one. The power of the bins from
    the band edge + 1 up to fit_limit (fs/8 unless given) is fitted with
    P(f) = c*(2*sin(pi*f/fs))**2, leaving out the tone and its harmonics 2
    to `harmonics`. The in-band noise is the integral of the fitted shape
    from DC to f_band, so it does not depend on which bins the tone covers.

    c is the mean of P(k)/G(k) over the fit bins, which is the
    maximum-likelihood level for bins that scatter exponentially about
    c*G(k). G(k) is the shape seen through the Hann window,
    2 - 2*r*cos(2*pi*k/N) with r the lag-one correlation of the window,
    which lifts the low bins by about a third of a bin squared.

    The fit stops at fs/8 because the shape holds only below about fs/5 for
    a -6 dBFS tone. Above that the loop's patterns for densities between
    1/4 and 3/4 lift the spectrum well over the shape (fs/4 to fs/2 by 2.6
    to 6.5 times on a 65536-cycle ideal record). The in-band bins are left
    out of the fit, so that an in-band excess cannot pull the fit along
    with it. Such an excess (an in-band tone, a noise floor) is caught
    instead by comparing the measured power of the noise bins of sndr()
    with the fitted power in the same bins. No white floor is fitted,
    because on the ideal loop such a term is set by the few bins just above
    the band and pulled the figure down to 32.8 dB in some runs.

    Note that with four noise bins in a 1024-cycle record the raw ratio of
    the ideal loop spreads from -16 to +9.3 dB, so the check only resolves
    an in-band excess larger than max_raw_over_fit_db. A leaky integrator
    (pole 1 - 1/A, A from 3 to 50) passes it in most runs. A fit of the
    leaky noise shape to the bins above the band does not resolve the leak
    either. Over 1281 runs each, such a fit put the in-band noise of the
    ideal loop up to 20.6 dB over the lossless shape, and that of a pole of
    1 - 1/10 as little as 0 dB over it.

    A bitstream is therefore also checked against a lossless loop with
    loop_margin(), which sees the leak in the decisions of the whole
    record. The record fails when its margin falls below min_loop_margin
    (-0.04 of a feedback step). The ideal loop read 0.0003 to 0.0156
    (median 0.0039) over 5124 runs of 1024 cycles at tone bin 5, namely the
    61 start states and 21 offsets of the tests at 4 tone phases. Leaky
    loops over the same runs read as follows.

        pole        margin (min, median, max)     runs failed
        1 - 1/3     -1.333   -0.589   -0.245      5124 of 5124
        1 - 1/5     -0.946   -0.401   -0.074      5124 of 5124
        1 - 1/10    -0.576   -0.239   -0.080      5124 of 5124
        1 - 1/20    -0.379   -0.158   -0.023      5097 of 5124
        1 - 1/50    -0.146   -0.049   +0.007      3348 of 5124

    A 3 mV tone at bin 3 read -0.53 to -0.45 in 305 runs. The ideal loop
    over 65536 cycles read 0 to 0.00014 in 5 runs, and with 300 uV rms of
    white noise at its input at least -0.014 in 231 runs. The transistor
    records of the spectrum bench at tt, 1.20 V, 27 C read -0.0002 (1024
    cycles, run E of the datasheet) and -0.0038 (2048 cycles, `make
    long-spectrum` on commit c00611c). No margin is found for a
    waveform, which is judged by the raw ratio alone.

    A second-order record (order=2) is fitted with
    P(f) = c*(2*sin(pi*f/fs))**4 in the same way. Its window shape is
    6 - 8*r1*cos(2*pi*k/N) + 2*r2*cos(4*pi*k/N), with r2 the lag-two
    correlation of the window. loop_margin() describes a first-order loop,
    so such a record is judged by its raw ratio alone and its margin is
    None. The raw-ratio limit was set on first-order records.

    Raises ValueError as sndr() does, for a fit_limit outside f_band to
    fs/2, for fewer than 32 fit bins, or for an order other than 1 or 2.
    """
    if order not in SHAPE_TERMS:
        raise ValueError(f"noise shape of order {order} is not known, only 1 or 2")
    raw, power, window, excluded, noise_bins = _analyse(
        samples, fs, f_band, f_tone, binary, tone_halfwidth, harmonics)
    if fit_limit is None:
        fit_limit = FIT_LIMIT * fs
    if not f_band < fit_limit <= fs / 2:
        raise ValueError(f"fit limit {fit_limit:.6g} Hz must lie above the band "
                         f"and at most at fs/2")

    # Fit bins
    length = window.size
    limit_bin = math.floor(fit_limit * length / fs)
    fit = np.array(sorted(set(range(raw.band_bin + 1, limit_bin + 1)) - excluded), dtype=int)
    if fit.size < MIN_FIT_BINS:
        raise ValueError(f"{fit.size} fit bins, at least {MIN_FIT_BINS} needed; "
                         f"lengthen the record or raise the fit limit")

    # Shape through the window, (2 - 2 cos)**order as a sum of cosines
    terms = SHAPE_TERMS[order]
    energy = np.sum(window ** 2)
    lags = [1.0] + [float(np.sum(window[:-n] * window[n:]) / energy) for n in range(1, len(terms))]
    bins = np.arange(power.size)
    shape = sum(a * r * np.cos(2.0 * np.pi * n * bins / length)
                for n, (a, r) in enumerate(zip(terms, lags)))

    # Level and in-band noise
    level = float(np.mean(power[fit] / shape[fit]))
    if not level > 0.0:
        raise ValueError("no noise above the band, the shape cannot be fitted")
    band_bins = f_band * length / fs
    noise = level * (terms[0] * band_bins
                     + sum(a * length / (2.0 * np.pi * n) * math.sin(2.0 * np.pi * n * band_bins / length)
                           for n, a in enumerate(terms) if n))

    # Raw against fit in the same bins
    used = sorted(noise_bins)
    ratio = float(np.sum(power[used]) / (level * np.sum(shape[used])))
    raw_over_fit_db = 10.0 * math.log10(ratio) if ratio > 0.0 else -math.inf

    # Lossless loop against the decisions
    margin = loop_margin(samples, fs, f_tone) if binary and order == 1 else None
    passed = raw_over_fit_db <= max_raw_over_fit_db
    if margin is not None:
        passed = passed and margin >= min_loop_margin

    return ShapedResult(
        sndr_db=10.0 * math.log10(raw.signal_power / noise),
        sndr_raw_db=raw.sndr_db,
        snr_db=raw.snr_db,
        raw_over_fit_db=raw_over_fit_db,
        loop_margin=margin,
        passed=passed,
        level=level,
        noise_power=noise,
        fit_bins=int(fit.size),
    )
