# ============================================================================
# noise.py   Per-sample noise of switched-capacitor stages from .noise
# ============================================================================
"""Sampled-noise estimate of a switched-capacitor stage.

ngspice's devices are silent in transient analysis, so the noise that a
sampled-data model adds to each input sample is estimated from .noise runs
with the switches held in one phase. Every figure here is an rms in volts,
a density in V/sqrt(Hz) and a frequency in Hz.
"""

import math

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
