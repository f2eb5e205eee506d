# ============================================================================
# spectrum.py   In-band SNDR and SNR of a bitstream
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

from flaxsig.bitstream import check_bits

MIN_NOISE_BINS = 4
DC_BINS        = 2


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
    return SpectrumResult(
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
