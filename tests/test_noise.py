# ============================================================================
# test_noise.py   Sampled-noise estimate against known answers
# ============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flaxsig.model_bench import printed
from flaxsig.noise import closed_loop, excess, kt_over_c, per_sample, positive

CASES        = Path(__file__).resolve().parent / "cases" / "noise"
EDGE         = 32e6
LOW          = 1e3
HIGH         = 500e3
OVERSAMPLING = 64
FOUR_KT      = 4 * 1.380649e-23 * 300.15


def ngspice(deck, folder):
    """Standard output of a deck of tests/cases/noise, run in folder."""
    # A missing simulator must fail these tests, never skip them.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# ----------------------------------------------------------------------------
# Sampling network
# ----------------------------------------------------------------------------

def test_kt_over_c_values():
    assert kt_over_c(100e-15, 27.0) == pytest.approx(203.6e-6, rel=1e-3)
    assert kt_over_c(100e-15, 105.0) == pytest.approx(228.5e-6, rel=1e-3)
    assert kt_over_c(400e-15, 27.0) == pytest.approx(kt_over_c(100e-15, 27.0) / 2, rel=1e-12)


@pytest.mark.parametrize("case, temperature", [("cold", 27.0), ("hot", 105.0)])
def test_rc_sampling_gives_kt_over_c(tmp_path, case, temperature):
    output = ngspice("rc_sampling.sp", tmp_path)
    expected = kt_over_c(100e-15, temperature)
    assert printed(output, "edge_hz") == EDGE
    assert printed(output, f"{case}_total_v") == pytest.approx(expected, rel=0.02)
    rule = closed_loop(printed(output, f"{case}_above_v"), printed(output, f"{case}_edge_v_rthz"), EDGE)
    assert rule == pytest.approx(expected, rel=0.02)


# ----------------------------------------------------------------------------
# Closed-loop part
# ----------------------------------------------------------------------------

def single_pole(white, pole, pile_up=0.0):
    """Power above the edge and density at the edge of S/(1 + (f/fp)^2) + A/f^2."""
    ratio = EDGE / pole
    above = white * pole * (math.pi / 2 - math.atan(ratio)) + pile_up / EDGE
    density = math.sqrt(white / (1 + ratio ** 2) + pile_up / EDGE ** 2)
    return math.sqrt(above), density


@pytest.mark.parametrize("pole", [4 * EDGE, 10 * EDGE, 100 * EDGE])
def test_closed_loop_rule_on_one_pole(pole):
    white = 1e-16
    above, density = single_pole(white, pole)
    assert closed_loop(above, density, EDGE) ** 2 == pytest.approx(
        math.pi / 2 * pole * white, rel=0.01)


def test_closed_loop_rule_leaves_out_the_pile_up():
    # A/f^2 from 1 kHz up holds ten times the white power, and the rule
    # keeps 2A/fe of it.
    white, pole = 1e-16, 200e6
    pile_up = 10 * math.pi / 2 * pole * white * LOW
    above, density = single_pole(white, pole, pile_up)
    assert closed_loop(above, density, EDGE) ** 2 == pytest.approx(
        math.pi / 2 * pole * white + 2 * pile_up / EDGE, rel=0.005)


def test_closed_loop_deck_recovers_kt_over_c(tmp_path):
    output = ngspice("closed_loop.sp", tmp_path)
    expected = kt_over_c(0.8e-12, 27.0)
    rule = closed_loop(printed(output, "above_v"), printed(output, "edge_v_rthz"), EDGE)
    assert rule == pytest.approx(expected, rel=0.02)
    # the pile-up of the leak holds about twice the white power
    assert printed(output, "total_v") > 1.5 * expected


# ----------------------------------------------------------------------------
# Flicker part
# ----------------------------------------------------------------------------

def test_excess_of_a_synthetic_flicker_spectrum():
    flicker, white = 2.5e-11, FOUR_KT * 1e3
    frequency = np.geomspace(LOW, HIGH, 20001)
    power = flicker / frequency + white
    band = math.sqrt(float(np.trapezoid(power, frequency)))
    assert excess(band, math.sqrt(white), LOW, HIGH) == pytest.approx(
        math.sqrt(flicker * math.log(HIGH / LOW)), rel=1e-4)


def test_excess_of_white_noise_alone_is_zero():
    density = 7e-9
    assert excess(density * math.sqrt(HIGH - LOW), density, LOW, HIGH) == pytest.approx(0.0, abs=1e-12)
    assert excess(0.99 * density * math.sqrt(HIGH - LOW), density, LOW, HIGH) == 0.0


def test_flicker_deck_band_integral(tmp_path):
    output = ngspice("flicker.sp", tmp_path)
    # kf I^2 R1^2 with kf 1e-10, 0.5 mA and 1 kohm
    flicker = 1e-10 * 0.5e-3 ** 2 * 1e3 ** 2
    assert printed(output, "edge_v_rthz") ** 2 == pytest.approx(FOUR_KT * 1e3 + flicker / EDGE, rel=0.01)
    band = excess(printed(output, "band_v"), printed(output, "edge_v_rthz"), LOW, HIGH)
    assert band == pytest.approx(math.sqrt(flicker * math.log(HIGH / LOW)), rel=0.01)


# ----------------------------------------------------------------------------
# In-band noise as noise of one sample
# ----------------------------------------------------------------------------

def test_per_sample_noise_puts_the_band_power_in_band():
    in_band = 30e-6
    sigma = per_sample(in_band, OVERSAMPLING)
    assert sigma == pytest.approx(8 * in_band, rel=1e-12)

    count = 2 ** 18
    samples = np.random.default_rng(11).normal(0.0, sigma, count)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 / count ** 2
    bins = count // (2 * OVERSAMPLING)
    assert math.sqrt(spectrum[1:bins + 1].sum()) == pytest.approx(in_band, rel=0.03)


# ----------------------------------------------------------------------------
# Silent or garbled figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("above, density", [(0.0, 1e-8), (1e-4, float("nan")), (-1e-4, 1e-8)])
def test_silent_closed_loop_figures_fail(above, density):
    with pytest.raises(ValueError):
        closed_loop(above, density, EDGE)


@pytest.mark.parametrize("band, density", [(0.0, 1e-9), (float("inf"), 1e-9), (1e-5, -1e-9)])
def test_silent_flicker_figures_fail(band, density):
    with pytest.raises(ValueError):
        excess(band, density, LOW, HIGH)


def test_positive_passes_the_value():
    assert positive("x", 2.5e-4) == 2.5e-4
    with pytest.raises(ValueError, match="silent"):
        positive("x", 0.0)
