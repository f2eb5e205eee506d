# ============================================================================
# noise.py   Per-sample noise of switched-capacitor stages from .noise
# ============================================================================
"""Sampled-noise estimate of a switched-capacitor stage.

ngspice's devices are silent in transient analysis, so the noise that a
sampled-data model adds to each input sample is estimated from .noise runs
with the switches held in one phase. Every figure here is an rms in volts,
a density in V/sqrt(Hz) and a frequency in Hz, except where a power
density (V^2/Hz) is named.
"""

import math

import numpy as np

BOLTZMANN    = 1.380649e-23
ZERO_CELSIUS = 273.15


def positive(name, value):
    """value, or ValueError unless it is a positive finite noise figure."""
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} is {value}; the devices may be silent in .noise")
    return value


def kt_over_c(capacitance, temperature):
    """rms kT/C noise of a capacitance in F at a temperature in degrees C."""
    return math.sqrt(BOLTZMANN * (temperature + ZERO_CELSIUS) / capacitance)


def closed_loop(above_edge, edge_density, edge):
    """rms noise of a settling phase without what piles up below the edge.

    above_edge is the rms from the edge to the top of the sweep and
    edge_density the density at the edge. Below the edge the density is
    taken as flat at its value there. For white noise through one pole at
    fp this gives pi/2 fp S to within 1% for fp of 4 edges or more.
    """
    positive("the noise above the edge", above_edge)
    positive("the density at the edge", edge_density)
    return math.sqrt(above_edge ** 2 + edge_density ** 2 * edge)


def excess(band, white_density, low, high):
    """rms over low to high of the part of a density above its white level."""
    positive("the band noise", band)
    if not (math.isfinite(white_density) and white_density >= 0.0):
        raise ValueError(f"the white density is {white_density}")
    return math.sqrt(max(band ** 2 - white_density ** 2 * (high - low), 0.0))


def per_sample(in_band, oversampling):
    """rms of white sample noise that puts in_band into the signal band.

    One Gaussian sample a clock cycle spreads its power evenly up to fs/2,
    so the band holds 1/oversampling of it.
    """
    return in_band * math.sqrt(oversampling)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def check_spectrum(frequency, power):
    """frequency and power as float arrays, or ValueError."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ValueError(f"spectrum of {frequency.shape} frequencies and {power.shape} values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ValueError("spectrum holds NaN or infinity")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(power < 0.0):
        raise ValueError("negative power density")
    return frequency, power


def density_at(frequency, power, at):
    """Power density at one frequency, interpolated as a power law."""
    frequency, power = check_spectrum(frequency, power)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    upper = min(int(np.searchsorted(frequency, at)), frequency.size - 1)
    lower = max(upper - 1, 0)
    f1, f2, p1, p2 = frequency[lower], frequency[upper], power[lower], power[upper]
    if at == f2 or f1 == f2:
        return float(p2)
    if p1 <= 0.0 or p2 <= 0.0:
        return float(p1 + (p2 - p1) * (at - f1) / (f2 - f1))
    return float(p1 * (p2 / p1) ** (math.log(at / f1) / math.log(f2 / f1)))


def band_power(frequency, power, low=None):
    """Integral of a power density over the sweep, or from low to its top.

    Between two points the density is taken as a power law of frequency,
    as ngspice integrates its own sweeps, and as a straight line where
    either end is zero.
    """
    frequency, power = check_spectrum(frequency, power)
    if low is not None:
        at = density_at(frequency, power, low)
        above = frequency > low
        frequency = np.concatenate(([low], frequency[above]))
        power = np.concatenate(([at], power[above]))
    f1, f2, p1, p2 = frequency[:-1], frequency[1:], power[:-1], power[1:]
    straight = 0.5 * (p1 + p2) * (f2 - f1)
    law = p1 > 0.0
    law[law] = p2[law] > 0.0
    exponent = np.log(p2[law] / p1[law]) / np.log(f2[law] / f1[law])
    near = np.abs(exponent + 1.0) < 1e-9
    with np.errstate(divide="ignore", invalid="ignore"):
        curved = np.where(near, p1[law] * f1[law] * np.log(f2[law] / f1[law]),
                          (p2[law] * f2[law] - p1[law] * f1[law]) / (exponent + 1.0))
    straight[law] = curved
    return float(np.sum(straight))


# ----------------------------------------------------------------------------
# Noise common to both phases
# ----------------------------------------------------------------------------

def paired(frequency, power, ratio, delay):
    """rms of the difference of two samples of one source, delay apart.

    power is the source's density on the sampled voltage at the first
    instant, and ratio its complex transfer at the second instant over
    that at the first, in ngspice's phasors (e^{j 2 pi f t}). The
    difference then has the density power |1 - ratio e^{j 2 pi f delay}|^2,
    which is 4 sin^2(pi f delay) for ratio 1: a part well below 1/delay
    cancels, and one far above adds as two independent samples. The sweep
    is resampled to 32 points a period of the weight, so that the weight
    is resolved up to the top of the sweep.
    """
    frequency, power = check_spectrum(frequency, power)
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.shape != frequency.shape or not np.all(np.isfinite(ratio)):
        raise ValueError("the ratio of the paths does not fit the spectrum")
    if not (math.isfinite(delay) and delay > 0.0):
        raise ValueError(f"the delay is {delay}")
    if np.any(power <= 0.0):
        raise ValueError("the common density must be positive at every frequency")

    step = 1.0 / (32.0 * delay)
    grid = np.union1d(frequency, np.arange(step, frequency[-1], step))
    grid = grid[grid >= frequency[0]]
    at, logs = np.log(grid), np.log(frequency)
    fine = np.exp(np.interp(at, logs, np.log(power)))
    turn = np.interp(at, logs, ratio.real) + 1j * np.interp(at, logs, ratio.imag)
    weight = np.abs(1.0 - turn * np.exp(2j * np.pi * grid * delay)) ** 2
    return math.sqrt(band_power(grid, fine * weight))


def device_densities(names, data, prefix="onoise_"):
    """Frequency and each device's power density from a .noise plot.

    names and data are as read_raw returns them. ngspice writes one
    density for each device and one for each of its generators, whose names
    extend the device's own by an underscore, so only the devices' own are
    kept. Their powers must add up to onoise_spectrum.
    """
    if "frequency" not in names or f"{prefix}spectrum" not in names:
        raise ValueError("no frequency or output spectrum in the noise plot")
    frequency = data[:, names.index("frequency")]
    total = data[:, names.index(f"{prefix}spectrum")] ** 2
    candidates = {name for name in names if name.startswith(prefix) and name != f"{prefix}spectrum"}
    devices = {}
    for name in sorted(candidates):
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len(prefix)]
        if not any(name[:index] in candidates for index in cuts):
            devices[name[len(prefix):]] = data[:, names.index(name)] ** 2
    if not devices:
        raise ValueError("no device densities in the noise plot")
    added = sum(devices.values())
    if not np.allclose(added, total, rtol=1e-6, atol=0.0):
        raise ValueError("the device densities do not add up to the output spectrum")
    return check_spectrum(frequency, total)[0], devices


def split_common(first, second, ratio, common):
    """Common density and the densities left in each phase.

    first and second map each device to its power density across the
    capacitor in the first and the second phase. common(name) is true for
    the devices whose noise reaches the capacitor in the first phase only
    through the node that both phases share, and ratio is that node's
    transfer to the capacitor in the second phase over that in the first.
    A common device's share in the second phase is |ratio|^2 times its
    first density, but never more than its whole second density, because it
    may reach the capacitor by other ways as well (an amplifier's input
    pair). Returns the common density in the first phase and the density of
    each phase less its common share.
    """
    if set(first) != set(second):
        raise ValueError("the two phases list different devices")
    gain = np.abs(np.asarray(ratio, dtype=complex)) ** 2
    shared = [name for name in first if common(name)]
    if not shared:
        raise ValueError("no device is common to both phases")
    common_first = sum(first[name] for name in shared)
    common_second = sum(np.minimum(second[name], gain * first[name]) for name in shared)
    alone_first = sum((first[name] for name in first if name not in shared),
                      np.zeros_like(common_first))
    alone_second = sum(second.values()) - common_second
    return common_first, alone_first, np.maximum(alone_second, 0.0)
