# ============================================================================
# test_spectrum.py   In-band SNDR and SNR checks
# ============================================================================

import math

import numpy as np
import pytest
from scipy.signal import periodogram

from flaxsig import ideal_modulator, sndr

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
