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

from flaxsig.model_bench import COMMON, noise_parts, printed
from flaxsig.noise import (band_power, closed_loop, density_at, device_densities, excess, kt_over_c,
                           paired, per_sample, positive, split_common)
from flaxsig.records import read_raw

CASES        = Path(__file__).resolve().parent / "cases" / "noise"
EDGE         = 32e6
LOW          = 1e3
HIGH         = 500e3
OVERSAMPLING = 64
FOUR_KT      = 4 * 1.380649e-23 * 300.15
DELAY        = 7.8125e-9
GRID         = np.logspace(3, 11, 161)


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


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def test_band_power_of_power_laws():
    white = np.full(GRID.size, 1e-16)
    assert band_power(GRID, white) == pytest.approx(1e-16 * (1e11 - 1e3), rel=1e-9)
    falling = 1e-10 * (1e3 / GRID) ** 2
    assert band_power(GRID, falling) == pytest.approx(1e-10 * 1e3 * (1 - 1e-8), rel=1e-9)
    flicker = 1e-12 * 1e3 / GRID
    assert band_power(GRID, flicker) == pytest.approx(1e-12 * 1e3 * math.log(1e8), rel=1e-9)
    assert band_power(GRID, falling, low=1e6) == pytest.approx(1e-10 * 1e3 * (1e-3 - 1e-8), rel=1e-9)


def test_density_between_points_follows_the_power_law():
    falling = 1e-10 * (1e3 / GRID) ** 2
    assert density_at(GRID, falling, 32e6) == pytest.approx(1e-10 * (1e3 / 32e6) ** 2, rel=1e-9)
    with pytest.raises(ValueError):
        density_at(GRID, falling, 1e12)


@pytest.mark.parametrize("frequency, power", [
    (GRID, np.full(GRID.size - 1, 1e-16)),
    (GRID[::-1], np.full(GRID.size, 1e-16)),
    (GRID, np.where(GRID > 1e6, np.nan, 1e-16)),
    (GRID, np.full(GRID.size, -1e-16))])
def test_garbled_spectrum_fails(frequency, power):
    with pytest.raises(ValueError):
        band_power(frequency, power)


# ----------------------------------------------------------------------------
# Pairing of a source common to both phases
# ----------------------------------------------------------------------------

def narrow(centre, width=1e3, level=1e-14):
    """Grid and density of a band of width around centre, near zero elsewhere."""
    frequency = np.union1d(GRID, np.linspace(centre - width, centre + width, 41))
    power = np.where(np.abs(frequency - centre) <= width, level, 1e-40)
    return frequency, power


def test_slow_common_source_cancels():
    frequency = GRID
    power = 1e-10 / (1 + (frequency / 3e3) ** 2)
    alone = band_power(frequency, power)
    assert paired(frequency, power, np.ones(frequency.size), DELAY) ** 2 < 1e-3 * alone


@pytest.mark.parametrize("centre", [2e6, 13e6, 32e6, 64e6, 100e6])
def test_narrow_band_takes_the_sine_weight(centre):
    frequency, power = narrow(centre)
    weight = 4 * math.sin(math.pi * centre * DELAY) ** 2
    credited = paired(frequency, power, np.ones(frequency.size), DELAY) ** 2
    assert credited == pytest.approx(weight * band_power(frequency, power), rel=0.01)


def test_lagging_second_path_shortens_the_delay():
    # the second phase sees the source 2 ns late, so its samples are
    # 5.8 ns apart; a swapped sign would give 9.8 ns
    centre, lag = 32e6, 2e-9
    frequency, power = narrow(centre)
    ratio = np.exp(-2j * np.pi * frequency * lag)
    credited = paired(frequency, power, ratio, DELAY) ** 2
    band = band_power(frequency, power)
    assert credited == pytest.approx(4 * math.sin(math.pi * centre * (DELAY - lag)) ** 2 * band, rel=0.01)
    assert credited < 0.7 * 4 * math.sin(math.pi * centre * (DELAY + lag)) ** 2 * band


def test_fast_common_source_adds_as_two_samples():
    frequency = GRID
    power = np.where(frequency > 1e9, 1e-20, 1e-40)
    credited = paired(frequency, power, np.ones(frequency.size), DELAY) ** 2
    assert credited == pytest.approx(2 * band_power(frequency, power), rel=0.01)


def test_half_size_second_path():
    # a slow source on one plate and half of it on the other leaves half
    frequency = GRID
    power = 1e-10 / (1 + (frequency / 3e3) ** 2)
    credited = paired(frequency, power, np.full(frequency.size, 0.5), DELAY) ** 2
    assert credited == pytest.approx(0.25 * band_power(frequency, power), rel=0.01)


@pytest.mark.parametrize("ratio, delay", [(np.ones(GRID.size - 1), DELAY),
                                          (np.full(GRID.size, np.nan), DELAY),
                                          (np.ones(GRID.size), 0.0),
                                          (np.ones(GRID.size), -DELAY)])
def test_garbled_pairing_fails(ratio, delay):
    with pytest.raises(ValueError):
        paired(GRID, np.full(GRID.size, 1e-16), ratio, delay)


def test_silent_common_density_fails():
    with pytest.raises(ValueError, match="positive"):
        paired(GRID, np.where(GRID > 1e6, 0.0, 1e-16), np.ones(GRID.size), DELAY)


# ----------------------------------------------------------------------------
# Common and independent parts
# ----------------------------------------------------------------------------

def flat(level):
    return np.full(GRID.size, level)


def is_ota(name):
    return COMMON.search(name) is not None


def test_independent_sources_keep_their_phase():
    first = {"xsc.s1": flat(4e-16), "xsc.s4": flat(0.0), "n.xota.xm13": flat(1e-16)}
    second = {"xsc.s1": flat(0.0), "xsc.s4": flat(9e-16), "n.xota.xm13": flat(1e-16)}
    common, alone1, alone2 = split_common(first, second, np.ones(GRID.size), is_ota)
    assert np.array_equal(common, flat(1e-16))
    assert np.array_equal(alone1, flat(4e-16))
    assert np.allclose(alone2, flat(9e-16), rtol=1e-12)


@pytest.mark.parametrize("second_level, shared, left", [(5e-16, 2e-16, 3e-16), (1e-16, 1e-16, 0.0)])
def test_second_phase_share_is_the_smaller(second_level, shared, left):
    # |ratio|^2 first is 2e-16; the pair adds to it in the first case, and
    # the loading takes from it in the second, which must leave no negative
    first = {"n.xota.xm2": flat(0.5e-16)}
    second = {"n.xota.xm2": flat(second_level)}
    common, _, alone2 = split_common(first, second, np.full(GRID.size, 2.0), is_ota)
    assert np.array_equal(common, flat(0.5e-16))
    assert np.allclose(alone2, flat(left), rtol=1e-12, atol=1e-30)
    assert np.allclose(second_level - alone2, flat(shared), rtol=1e-12)


def test_split_needs_the_same_devices_and_a_common_one():
    with pytest.raises(ValueError):
        split_common({"n.xota.xm1": flat(1e-16)}, {"n.xota.xm2": flat(1e-16)}, flat(1.0), is_ota)
    with pytest.raises(ValueError):
        split_common({"rin": flat(1e-16)}, {"rin": flat(1e-16)}, flat(1.0), is_ota)


def test_common_instance_is_the_first_ota_alone():
    assert all(is_ota(name) for name in ("n.xota.xm13.nsg13_lv_pmos", "xota.r1", "n.xota.x92.nr1"))
    assert not any(is_ota(name) for name in ("n.xotn.xm13.nsg13_lv_pmos", "rin", "n.xsc.xsc.xs3.xsw"))


# ----------------------------------------------------------------------------
# Files of the noise deck
# ----------------------------------------------------------------------------

def write_raw(path, frequency, densities):
    """A noise plot in ngspice's ASCII raw format; densities in V/sqrt(Hz)."""
    names = ["frequency", "inoise_spectrum", *densities]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{0.0:.15e}"] + [f"\t{column[point]:.15e}" for column in densities.values()]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def write_path(path, frequency, transfer):
    rows = [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, transfer)]
    Path(path).write_text("\n".join(rows) + "\n")


def device_columns(devices):
    """Each device's density, a generator of it, and the output spectrum."""
    columns = {}
    for name, power in devices.items():
        columns[f"onoise_{name}"] = np.sqrt(power)
        columns[f"onoise_{name}_body thermal noise"] = np.sqrt(power)
    columns["onoise_spectrum"] = np.sqrt(sum(devices.values()))
    return columns


def test_raw_file_round_trip(tmp_path):
    devices = {"n.xota.xm13.nsg13_lv_pmos": flat(1e-16), "rin": flat(4e-16)}
    write_raw(tmp_path / "a.raw", GRID, device_columns(devices))
    names, data = read_raw(tmp_path / "a.raw")
    frequency, found = device_densities(names, data)
    assert np.allclose(frequency, GRID, rtol=1e-12)
    assert set(found) == set(devices)
    assert np.allclose(found["rin"], 4e-16, rtol=1e-12)


def test_densities_must_add_up(tmp_path):
    columns = device_columns({"rin": flat(4e-16)})
    columns["onoise_spectrum"] = np.sqrt(flat(8e-16))
    write_raw(tmp_path / "a.raw", GRID, columns)
    with pytest.raises(ValueError, match="add up"):
        device_densities(*read_raw(tmp_path / "a.raw"))


@pytest.mark.parametrize("old, new", [("No. Points: 161", "No. Points: 162"),
                                      ("Flags: real", "Flags: complex"),
                                      ("\t1\tinoise_spectrum", "\t7\tinoise_spectrum"),
                                      ("Values:", "Values")])
def test_garbled_raw_file_fails(tmp_path, old, new):
    write_raw(tmp_path / "a.raw", GRID, device_columns({"rin": flat(4e-16)}))
    text = (tmp_path / "a.raw").read_text()
    assert old in text
    (tmp_path / "a.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_raw(tmp_path / "a.raw")


# ----------------------------------------------------------------------------
# Whole estimate from a noise run
# ----------------------------------------------------------------------------

SLOW = 1e-10 / (1 + (GRID / 3e3) ** 2)


def noise_run(folder, common=SLOW, ratio=1.0):
    """Files and printed figures of a noise run: white sampling noise of
    1e-24 V^2/Hz to 100 MHz in phase 1, white noise of 2e-24 V^2/Hz to
    1 GHz in phase 2, and a common part on both."""
    sample = np.where(GRID < 1e8, 1e-24, 1e-24 * (1e8 / GRID) ** 2)
    transfer = np.where(GRID < 1e9, 2e-24, 2e-24 * (1e9 / GRID) ** 2)
    first = {"n.xsc.xsc.xs1n.nsg13_lv_nmos": sample, "n.xota.x92.nr1": common}
    second = {"n.xsc.xsc.xs1n.nsg13_lv_nmos": transfer, "n.xota.x92.nr1": abs(ratio) ** 2 * common}
    write_raw(folder / "noise_phase1.raw", GRID, device_columns(first))
    write_raw(folder / "noise_phase2.raw", GRID, device_columns(second))
    write_path(folder / "vcmi_path1.txt", GRID, np.full(GRID.size, -1.0 + 0j))
    write_path(folder / "vcmi_path2.txt", GRID, np.full(GRID.size, -ratio + 0j))
    whole1, whole2 = sum(first.values()), sum(second.values())
    return NOISE_LOG.format(sample=math.sqrt(band_power(GRID, whole1)),
                            transfer=math.sqrt(band_power(GRID, whole2)))


NOISE_LOG = """
noise_edge_hz = 3.2E+07
noise_band_low_hz = 1000
noise_band_high_hz = 500000
noise_sample_v = {sample:.9g}
noise_transfer_v = {transfer:.9g}
noise_ota_band_v = 3e-5
noise_ota_edge_v_rthz = 6e-9
"""


def test_noise_parts_known_answer(tmp_path):
    parts = noise_parts(noise_run(tmp_path), tmp_path)
    sample = math.sqrt(1e-24 * 1e8 * (1 - 1e-3) + 1e-24 * 1e8 * (1 - 1e-3))
    assert parts["sample"] == pytest.approx(sample, rel=1e-3)
    above = 2e-24 * (1e9 - EDGE) + 2e-24 * 1e9 * (1 - 1e-2)
    assert parts["transfer"] == pytest.approx(math.sqrt(above + 2e-24 * EDGE), rel=1e-3)
    assert parts["flicker"] == pytest.approx(8 * math.sqrt(3e-5 ** 2 - 6e-9 ** 2 * 499e3), rel=1e-12)
    # the slow common source cancels
    assert parts["common"] ** 2 < 1e-3 * band_power(GRID, SLOW)
    assert parts["total"] == pytest.approx(math.sqrt(sum(parts[key] ** 2 for key in
                                                         ("sample", "transfer", "common", "flicker"))))
    # counted as independent, it stood on both phases, the second at its edge density
    common_second = band_power(GRID, SLOW, low=EDGE) + density_at(GRID, SLOW, EDGE) * EDGE
    assert parts["uncredited"] ** 2 == pytest.approx(
        sample ** 2 + band_power(GRID, SLOW) + parts["transfer"] ** 2 + common_second
        + parts["flicker"] ** 2, rel=1e-3)


def test_common_tone_keeps_its_sine_weight_in_the_estimate(tmp_path):
    frequency, power = narrow(20e6, level=1e-16)
    tone = np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(power)))
    parts = noise_parts(noise_run(tmp_path, common=tone), tmp_path)
    expected = paired(GRID, tone, np.ones(GRID.size), DELAY)
    assert parts["common"] == pytest.approx(expected, rel=1e-9)
    assert parts["common"] ** 2 == pytest.approx(
        4 * math.sin(math.pi * 20e6 * DELAY) ** 2 * band_power(GRID, tone), rel=0.05)


@pytest.mark.parametrize("name", ["noise_phase1.raw", "noise_phase2.raw", "vcmi_path1.txt",
                                  "vcmi_path2.txt"])
def test_missing_noise_file_fails(tmp_path, name):
    output = noise_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        noise_parts(output, tmp_path)


def test_spectra_of_another_run_fail(tmp_path):
    output = noise_run(tmp_path)
    noise_run(tmp_path, common=4 * SLOW)
    with pytest.raises(ValueError, match="this run"):
        noise_parts(output, tmp_path)


def test_paths_on_another_grid_fail(tmp_path):
    output = noise_run(tmp_path)
    write_path(tmp_path / "vcmi_path2.txt", GRID * 1.01, np.full(GRID.size, -1.0 + 0j))
    with pytest.raises(ValueError, match="frequency"):
        noise_parts(output, tmp_path)


@pytest.mark.parametrize("key", ["noise_edge_hz", "noise_sample_v", "noise_ota_band_v"])
def test_missing_noise_figure_fails(tmp_path, key):
    output = noise_run(tmp_path)
    lines = [line for line in output.splitlines() if not line.startswith(key)]
    with pytest.raises(ValueError):
        noise_parts("\n".join(lines), tmp_path)


def test_noise_deck_writes_what_the_bench_reads():
    text = (Path(__file__).resolve().parent.parent / "benches/model/noise.sp").read_text()
    for name in ("noise_phase1.raw", "noise_phase2.raw", "vcmi_path1.txt", "vcmi_path2.txt"):
        assert name in text, name
    for line in NOISE_LOG.split("\n"):
        if line.startswith("noise_"):
            assert f'echo "{line.split()[0]} = $&' in text, line
