# ============================================================================
# test_spectrum.py   In-band SNDR and SNR checks
# ============================================================================

import math

import numpy as np
import pytest
from scipy.signal import periodogram

from flaxsig import ideal_modulator, sndr
from flaxsig.spectrum import MIN_LOOP_MARGIN, RAW_OVER_FIT_DB, loop_margin, shaped_sndr

FS         = 64e6
F_BAND     = 500e3
OSR        = 64
FULL_SCALE = 0.3
AMPLITUDE  = 0.15


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def modulator_record(cycles, tone_bin, band=F_BAND):
    """Ideal loop driven by a coherent -6 dBFS tone, with its exact noise sequence."""
    u = AMPLITUDE * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles)
    bits, _ = ideal_modulator(u, cycles)

    # The loop delays the input by one cycle, so the bitstream is exactly
    # u(k-1)/full_scale plus the shaped error. The tone is periodic in the
    # record, so u(-1) is u(N-1).
    noise = (2.0 * bits - 1.0) - np.roll(u, 1) / FULL_SCALE
    return bits, noise


def linear_model_sndr_db(amplitude, osr):
    # Uniform error of a two-level quantizer (step 2) shaped by 1 - z^-1
    noise = (2.0 ** 2 / 12) * math.pi ** 2 / (3 * osr ** 3)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def tone(cycles, tone_bin, amplitude):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles + 0.4)


# ----------------------------------------------------------------------------
# Ideal first-order modulator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles, tone_bin", [(1024, 5), (4096, 21)])
def test_ideal_loop_against_linear_model(cycles, tone_bin):
    bits, _ = modulator_record(cycles, tone_bin)
    result = sndr(bits, FS, F_BAND, tone_bin * FS / cycles)
    model = linear_model_sndr_db(AMPLITUDE / FULL_SCALE, OSR)

    assert model == pytest.approx(44.75, abs=0.01)
    assert result.signal_power == pytest.approx(0.125, rel=0.03)
    # The ideal loop reads above the linear model because its error is not uniform
    assert model - 1.5 < result.sndr_db < model + 6.0
    assert result.tone_bin == tone_bin
    assert result.band_bin == cycles * F_BAND / FS


@pytest.mark.parametrize("cycles, tone_bin, noise_bins", [
    (1024, 5, [2, 3, 7, 8]),
    (4096, 21, [b for b in range(2, 33) if abs(b - 21) > 1]),
])
def test_ideal_loop_against_exact_noise(cycles, tone_bin, noise_bins):
    bits, noise = modulator_record(cycles, tone_bin)
    result = sndr(bits, FS, F_BAND, tone_bin * FS / cycles)

    frequency, density = periodogram(noise, FS, window="hann", detrend=False)
    assert frequency[noise_bins[-1]] <= F_BAND
    in_band = np.mean(density[noise_bins]) * F_BAND

    assert result.sndr_bins == len(noise_bins)
    assert result.noise_distortion_power == pytest.approx(in_band, rel=1e-6)
    assert result.signal_power == pytest.approx((AMPLITUDE / FULL_SCALE) ** 2 / 2, rel=0.01)
    assert result.sndr_db == pytest.approx(
        10 * math.log10(result.signal_power / in_band), abs=1e-6)


def test_half_band_gains_nine_db():
    cycles, tone_bin = 4096, 13
    bits, _ = modulator_record(cycles, tone_bin)
    full = sndr(bits, FS, F_BAND, tone_bin * FS / cycles)
    half = sndr(bits, FS, F_BAND / 2, tone_bin * FS / cycles)

    assert half.band_bin == 16 and full.band_bin == 32
    assert half.sndr_db - full.sndr_db == pytest.approx(10 * math.log10(8), abs=2.0)


# ----------------------------------------------------------------------------
# Sine with white noise and a harmonic
# ----------------------------------------------------------------------------

CYCLES    = 2 ** 18
TONE_BIN  = 401
SIGMA     = 0.01
HARMONIC  = 0.0056
SINE      = 0.5


def noisy_sine():
    rng = np.random.default_rng(1)
    return tone(CYCLES, TONE_BIN, SINE) + rng.normal(0.0, SIGMA, CYCLES)


def test_white_noise_gives_analytic_snr():
    result = sndr(noisy_sine(), FS, F_BAND, TONE_BIN * FS / CYCLES, binary=False)
    in_band_noise = SIGMA ** 2 * 2 * F_BAND / FS
    expected = 10 * math.log10(SINE ** 2 / 2 / in_band_noise)

    assert expected == pytest.approx(49.03, abs=0.01)
    assert result.snr_db == pytest.approx(expected, abs=0.5)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.signal_power == pytest.approx(SINE ** 2 / 2, rel=0.01)


def test_third_harmonic_lowers_sndr_only():
    record = noisy_sine() + tone(CYCLES, 3 * TONE_BIN, HARMONIC)
    result = sndr(record, FS, F_BAND, TONE_BIN * FS / CYCLES, binary=False)
    in_band_noise = SIGMA ** 2 * 2 * F_BAND / FS
    distortion = HARMONIC ** 2 / 2
    snr = 10 * math.log10(SINE ** 2 / 2 / in_band_noise)
    sndr_expected = 10 * math.log10(SINE ** 2 / 2 / (in_band_noise + distortion))

    assert result.snr_db == pytest.approx(snr, abs=0.5)
    assert result.sndr_db == pytest.approx(sndr_expected, abs=0.3)
    assert result.snr_db - result.sndr_db == pytest.approx(snr - sndr_expected, abs=0.5)
    assert result.snr_bins == result.sndr_bins - 4 * 3


def test_harmonic_aliases_are_excluded():
    cycles, tone_bin = 4096, 13
    bits, _ = modulator_record(cycles, tone_bin)
    result = sndr(bits, FS, F_BAND, tone_bin * FS / cycles)
    assert result.sndr_bins == 31 - 3
    assert result.snr_bins == 31 - 3 - 3


# ----------------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------------

GOOD_BITS = modulator_record(1024, 5)[0]
GOOD_TONE = 5 * FS / 1024


@pytest.mark.parametrize("record", [None, [], np.array([])])
def test_missing_or_empty_record_is_refused(record):
    with pytest.raises(ValueError):
        sndr(record, FS, F_BAND, GOOD_TONE)


def test_nan_is_refused():
    bits = GOOD_BITS.astype(float)
    bits[17] = np.nan
    with pytest.raises(ValueError):
        sndr(bits, FS, F_BAND, GOOD_TONE)
    with pytest.raises(ValueError):
        sndr(bits, FS, F_BAND, GOOD_TONE, binary=False)


def test_non_binary_bits_are_refused():
    with pytest.raises(ValueError, match="0 and 1"):
        sndr(2 * GOOD_BITS.astype(float) - 1, FS, F_BAND, GOOD_TONE)


@pytest.mark.parametrize("f_tone", [600e3, 480e3, 62.5e3, -GOOD_TONE])
def test_tone_outside_band_is_refused(f_tone):
    with pytest.raises(ValueError):
        sndr(GOOD_BITS, FS, F_BAND, f_tone)


def test_record_too_short_for_noise_bins():
    bits = modulator_record(512, 3)[0]
    with pytest.raises(ValueError, match="noise bins"):
        sndr(bits, FS, F_BAND, 3 * FS / 512)
    with pytest.raises(ValueError, match="noise bins"):
        sndr(GOOD_BITS, FS, F_BAND, 3 * FS / 1024)


# ----------------------------------------------------------------------------
# Fitted noise shape
# ----------------------------------------------------------------------------

# Ideal loop over START_STATES x OFFSETS, 1024 cycles, tone bin 5, as read
# by test_fit_resolves_the_ideal_loop in our run (min, median, max in dB,
# and MARGIN in feedback steps)
START_STATES = np.linspace(-0.15, 0.15, 61)
OFFSETS      = np.linspace(-5e-3, 5e-3, 21)
FIT_DB       = (47.55, 49.28, 51.41)
RAW_DB       = (38.26, 48.02, 60.57)
RATIO_DB     = (-13.43, -0.53, 8.71)
MARGIN       = (0.00059, 0.00376, 0.01542)


def leaky_loop(u, vint0, offset, pole):
    """First-order loop with an integrator pole, and its state at each decision."""
    bits = np.empty(u.size, dtype=np.int8)
    vint = np.empty(u.size + 1)
    vint[0] = vint0
    for k in range(u.size):
        bits[k] = vint[k] > 0.0
        feedback = FULL_SCALE if bits[k] else -FULL_SCALE
        vint[k + 1] = pole * vint[k] + 0.5 * (u[k] + offset - feedback)
    return bits, vint


def loop_bits(u, vint0, offset, leak=None):
    """First-order loop with an optional integrator pole of 1 - 1/leak."""
    if leak is None:
        return ideal_modulator(u, u.size, vint0=vint0, offset=offset)[0]
    return leaky_loop(u, vint0, offset, 1.0 - 1.0 / leak)[0]


def spread(results, name):
    values = np.array([getattr(result, name) for result in results])
    return values.min(), np.median(values), values.max()


def test_fit_resolves_the_ideal_loop():
    u = AMPLITUDE * np.sin(2 * np.pi * 5 * np.arange(1024) / 1024)
    results = [shaped_sndr(loop_bits(u, vint0, offset), FS, F_BAND, GOOD_TONE)
               for vint0 in START_STATES for offset in OFFSETS]
    fit, raw, ratio, margin = (spread(results, name) for name in
                               ("sndr_db", "sndr_raw_db", "raw_over_fit_db", "loop_margin"))

    np.testing.assert_allclose(fit, FIT_DB, atol=0.05)
    np.testing.assert_allclose(raw, RAW_DB, atol=0.05)
    np.testing.assert_allclose(ratio, RATIO_DB, atol=0.05)
    np.testing.assert_allclose(margin, MARGIN, atol=1e-4)
    assert all(result.passed for result in results)
    assert fit[0] > 42.0
    assert raw[2] - raw[0] > 5 * (fit[2] - fit[0])
    assert margin[0] > 0.0

    # 65536-cycle records of the same loop resolve the band on their own
    cycles = 65536
    u = AMPLITUDE * np.sin(2 * np.pi * 320 * np.arange(cycles) / cycles)
    long_bits = [loop_bits(u, 0.0, offset) for offset in (-4e-3, -2e-3, 0.0, 2e-3, 4e-3)]
    long_record = [sndr(bits, FS, F_BAND, 320 * FS / cycles).sndr_db for bits in long_bits]
    assert all(loop_margin(bits, FS, 320 * FS / cycles) > -1e-6 for bits in long_bits)
    centre = np.median(long_record)
    assert fit[1] == pytest.approx(centre, abs=1.0)
    assert centre - 2.5 < fit[0] and fit[2] < centre + 2.5
    assert raw[0] < centre - 8.0 and raw[2] > centre + 8.0


def test_in_band_tone_fails_the_check():
    # 3 mV at bin 3 adds 5/6 of its power to noise bins 2 and 3, so the raw
    # figure falls to about 10*log10(0.125/(8*5e-5*5/6/4)) = 31.8 dB
    t = np.arange(1024)
    u = AMPLITUDE * np.sin(2 * np.pi * 5 * t / 1024) + 3e-3 * np.sin(2 * np.pi * 3 * t / 1024 + 0.3)
    results = [shaped_sndr(loop_bits(u, vint0, offset), FS, F_BAND, GOOD_TONE)
               for vint0 in START_STATES for offset in OFFSETS[::5]]

    assert not any(result.passed for result in results)
    assert min(result.raw_over_fit_db for result in results) > RAW_OVER_FIT_DB + 2.0
    assert max(result.loop_margin for result in results) < MIN_LOOP_MARGIN
    assert all(FIT_DB[0] - 0.2 < result.sndr_db < FIT_DB[2] + 0.2 for result in results)
    assert np.median([result.sndr_raw_db for result in results]) == pytest.approx(31.8, abs=0.5)


def test_leaky_loop_raises_the_ratio():
    # A pole of 1 - 1/20 lifts the in-band bins, but within the spread of a
    # 1024-cycle record, so it shows in the median rather than in one run
    u = AMPLITUDE * np.sin(2 * np.pi * 5 * np.arange(1024) / 1024)
    results = [shaped_sndr(loop_bits(u, vint0, offset, leak=20), FS, F_BAND, GOOD_TONE)
               for vint0 in START_STATES for offset in OFFSETS[::5]]
    fit, raw, ratio = (spread(results, name)
                       for name in ("sndr_db", "sndr_raw_db", "raw_over_fit_db"))

    assert ratio[1] > RATIO_DB[1] + 4.0
    assert raw[1] < RAW_DB[1] - 3.0
    assert fit[1] == pytest.approx(FIT_DB[1], abs=0.5)


@pytest.mark.parametrize("leak", [3, 5, 10])
def test_leaky_loop_fails_the_check(leak):
    # Four in-band bins spread about 25 dB on the ideal loop, so the raw
    # ratio passes most of these runs and the loop margin must fail them
    u = AMPLITUDE * np.sin(2 * np.pi * 5 * np.arange(1024) / 1024)
    results = [shaped_sndr(loop_bits(u, vint0, offset, leak), FS, F_BAND, GOOD_TONE)
               for vint0 in START_STATES for offset in OFFSETS]
    assert not any(result.passed for result in results)
    assert max(result.loop_margin for result in results) < MIN_LOOP_MARGIN
    assert sum(result.raw_over_fit_db <= RAW_OVER_FIT_DB for result in results) > len(results) / 2


@pytest.mark.parametrize("leak", [None, 3, 10, 50])
def test_loop_margin_finds_the_known_pole(leak):
    u = AMPLITUDE * np.sin(2 * np.pi * 5 * np.arange(1024) / 1024)
    pole = 1.0 if leak is None else 1.0 - 1.0 / leak
    for vint0, offset in ((0.03, 0.0), (0.1, 3e-3), (-0.12, -5e-3)):
        bits, vint = leaky_loop(u, vint0, offset, pole)

        # The true state in feedback steps is one solution of the program
        steps = vint[:-1] / (0.5 * FULL_SCALE)
        true_margin = np.min((2.0 * bits - 1.0) * steps)
        assert true_margin >= 0.0
        assert loop_margin(bits, FS, GOOD_TONE, pole) >= true_margin - 1e-9

        if leak is None:
            continue

        # The best pole of a scan lies next to the true one
        leaks = np.geomspace(2.0, 2000.0, 31)
        margins = [loop_margin(bits, FS, GOOD_TONE, 1.0 - 1.0 / size) for size in leaks]
        best = leaks[int(np.argmax(margins))]
        assert abs(math.log(best / leak)) < math.log(1.3)


def test_loop_margin_refuses_bad_input():
    for pole in (0.0, -0.5, 1.01):
        with pytest.raises(ValueError, match="pole"):
            loop_margin(GOOD_BITS, FS, GOOD_TONE, pole)
    with pytest.raises(ValueError, match="0 and 1"):
        loop_margin(2 * GOOD_BITS.astype(float) - 1, FS, GOOD_TONE)


def test_fit_recovers_a_known_shape():
    cycles, tone_bin, sigma = 65536, 320, 0.05
    error = np.random.default_rng(3).normal(0.0, sigma, cycles + 1)
    record = tone(cycles, tone_bin, SINE) + error[1:] - error[:-1]
    result = shaped_sndr(record, FS, F_BAND, tone_bin * FS / cycles, binary=False)

    # White error of variance sigma**2 through 1 - z^-1, one-sided
    level = 2 * sigma ** 2 / cycles
    in_band = 2 * sigma ** 2 / FS * (2 * F_BAND - FS / math.pi * math.sin(2 * math.pi * F_BAND / FS))
    assert in_band == pytest.approx(sigma ** 2 * math.pi ** 2 / (3 * OSR ** 3), rel=1e-3)

    assert result.level == pytest.approx(level, rel=0.04)
    assert result.noise_power == pytest.approx(in_band, rel=0.04)
    assert result.sndr_db == pytest.approx(10 * math.log10(SINE ** 2 / 2 / in_band), abs=0.2)
    assert result.raw_over_fit_db == pytest.approx(0.0, abs=0.5)
    assert result.loop_margin is None
    assert result.passed
    assert result.fit_bins == 8192 - 512 - 4 * 3


@pytest.mark.parametrize("record", [None, [], np.array([])])
def test_fit_refuses_a_missing_record(record):
    with pytest.raises(ValueError):
        shaped_sndr(record, FS, F_BAND, GOOD_TONE)


def test_fit_refuses_garbled_records():
    bits = GOOD_BITS.astype(float)
    bits[17] = np.nan
    with pytest.raises(ValueError):
        shaped_sndr(bits, FS, F_BAND, GOOD_TONE)
    with pytest.raises(ValueError, match="0 and 1"):
        shaped_sndr(2 * GOOD_BITS.astype(float) - 1, FS, F_BAND, GOOD_TONE)
    with pytest.raises(ValueError):
        shaped_sndr(GOOD_BITS[:, None], FS, F_BAND, GOOD_TONE)


def test_fit_refuses_too_few_bins():
    with pytest.raises(ValueError, match="fit bins"):
        shaped_sndr(GOOD_BITS, FS, F_BAND, GOOD_TONE, fit_limit=2e6)
    with pytest.raises(ValueError, match="fit bins"):
        shaped_sndr(modulator_record(256, 5)[0], FS, 4 * F_BAND, 5 * FS / 256)
    for limit in (F_BAND, 0.6 * FS):
        with pytest.raises(ValueError, match="fit limit"):
            shaped_sndr(GOOD_BITS, FS, F_BAND, GOOD_TONE, fit_limit=limit)


# ----------------------------------------------------------------------------
# Second-order noise shape
# ----------------------------------------------------------------------------

def second_order_bits(cycles, amplitude, tone_bin, y1=0.0, y2=0.0):
    """Ideal Boser-Wooley loop, a1 = 1/4, a2 = 1/2, b2 = 1/2, in full-scale units."""
    bits = np.empty(cycles, dtype=np.int8)
    for k in range(cycles):
        bits[k] = y2 > 0.0
        v = 1.0 if bits[k] else -1.0
        u = amplitude * math.sin(2.0 * math.pi * tone_bin * k / cycles)
        y1, y2 = y1 + 0.25 * (u - v), y2 + 0.5 * y1 - 0.25 * v
    return bits


@pytest.mark.parametrize("start", [(0.0, 0.0), (0.1, -0.05), (-0.2, 0.13)])
def test_second_order_fit_follows_the_in_band_bins(start):
    bits = second_order_bits(8192, 0.5, 19, *start)
    result = shaped_sndr(bits, 64e6, 500e3, 19 * 64e6 / 8192, order=2)
    assert result.loop_margin is None
    assert abs(result.raw_over_fit_db) < 6.0
    assert abs(result.sndr_db - result.sndr_raw_db) < 6.0
    assert 60.0 < result.sndr_db < 80.0


def test_first_order_fit_reads_a_second_order_record_far_too_low():
    bits = second_order_bits(8192, 0.5, 19)
    first = shaped_sndr(bits, 64e6, 500e3, 19 * 64e6 / 8192, order=1, min_loop_margin=-1e9)
    second = shaped_sndr(bits, 64e6, 500e3, 19 * 64e6 / 8192, order=2)
    assert second.sndr_db - first.sndr_db > 10.0


def test_unknown_order_is_refused():
    bits = second_order_bits(1024, 0.5, 5)
    with pytest.raises(ValueError, match="order"):
        shaped_sndr(bits, 64e6, 500e3, 5 * 64e6 / 1024, order=3)
