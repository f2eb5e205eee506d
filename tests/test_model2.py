# ============================================================================
# test_model2.py   Second-order real-number model against known answers
# ============================================================================

import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from flaxsig import model
from flaxsig.model import ideal, run_model
from flaxsig.model2 import (
    Model2Params,
    centres,
    ideal2,
    model2_density,
    model2_sndr,
    read_output2,
    read_params2,
    recovery_cycles,
    run_file2,
    run_model2,
    write_params2,
)
from flaxsig.spectrum import sndr

FULL_SCALE = 0.3
A1, A2, A3 = 0.25, 0.5, 0.25
CYCLES     = 512
HUGE_GAIN  = ((0.0, 1e15),)
SINE_6DBFS = FULL_SCALE * 10 ** (-6 / 20)


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model2")


def tone(cycles, dc, amplitude, tone_bin):
    """The testbench input, vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles)."""
    return np.array([dc + amplitude * math.sin(2.0 * math.pi * tone_bin * k / cycles)
                     for k in range(cycles)])


def huge(**overrides):
    return ideal2(**{"ota_gain1": HUGE_GAIN, "ota_gain2": HUGE_GAIN, **overrides})


def settle_error(delta, tau, slew, t_settle):
    if tau == 0.0:
        return 0.0
    if abs(delta) <= slew * tau:
        return delta * math.exp(-t_settle / tau)
    t_slew = abs(delta) / slew - tau
    sign = math.copysign(1.0, delta)
    if t_slew >= t_settle:
        return delta - sign * slew * t_settle
    return sign * slew * tau * math.exp(-(t_settle - t_slew) / tau)


def reference(params, vin):
    """Python transcription of the model equations without noise; returns (bits, y1, y2)."""
    assert params.noise_rms == 0.0
    tables = []
    for rows in (params.ota_gain1, params.ota_gain2):
        rows = sorted(rows)
        tables.append(([r[0] for r in rows], [r[1] for r in rows]))
    fs, p = params.full_scale, params
    y1, y2, last = p.y1_0, p.y2_0, p.q0
    bits, states1, states2 = [], [], []
    for vin_k in vin:
        h = p.cmp_hysteresis / 2 if last else -p.cmp_hysteresis / 2
        q = int(y2 > p.cmp_offset - h)
        d = fs if q else -fs
        u = vin_k + p.offset

        a = float(np.interp(y1, *tables[0]))
        den = 1.0 + (1.0 + p.gain1) / a
        target1 = y1 * (1.0 + 1.0 / a) / den + p.gain1 * (u - d) / den
        a = float(np.interp(y2, *tables[1]))
        den = 1.0 + (1.0 + p.gain2 + p.gain3) / a
        target2 = y2 * (1.0 + 1.0 / a) / den + (p.gain2 * (y1 + p.offset2) - p.gain3 * d) / den

        delta1, delta2 = target1 - y1, target2 - y2
        next1 = y1 + delta1 - settle_error(delta1, p.tau1, p.slew1, p.t_settle)
        next2 = y2 + delta2 - settle_error(delta2, p.tau2, p.slew2, p.t_settle)
        bits.append(q)
        states1.append(y1)
        states2.append(y2)
        y1 = min(max(next1, p.y1_min), p.y1_max)
        y2 = min(max(next2, p.y2_min), p.y2_max)
        last = q
    return np.array(bits, dtype=np.int8), np.array(states1), np.array(states2)


# ----------------------------------------------------------------------------
# Transcription
# ----------------------------------------------------------------------------

EVERY_EFFECT = Model2Params(
    full_scale=0.3, gain1=0.26, gain2=0.49, gain3=0.24, y1_0=0.03, y2_0=-0.02, q0=1,
    offset=0.006, offset2=-0.011, cmp_offset=0.004, cmp_hysteresis=0.008, noise_rms=0.0,
    seed=3, tau1=1.1e-9, slew1=5e7, tau2=1.4e-9, slew2=4e7, t_settle=3.5e-9,
    y1_min=-0.21, y1_max=0.2, y2_min=-0.26, y2_max=0.24,
    ota_gain1=((0.15, 50.0), (-0.15, 35.0), (0.0, 250.0)),
    ota_gain2=((-0.2, 20.0), (0.0, 120.0), (0.1, 90.0), (0.2, 30.0)))


def test_every_effect_equals_python_transcription(workdir):
    params = EVERY_EFFECT
    cycles = 600
    bits, y1, y2 = run_model2(params, workdir, cycles, 0.0, 0.33, 5)
    ref_bits, ref_y1, ref_y2 = reference(params, tone(cycles, 0.0, 0.33, 5))
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(y1, ref_y1, rtol=0, atol=1e-9)
    np.testing.assert_allclose(y2, ref_y2, rtol=0, atol=1e-9)
    # The run reaches all four swing limits, slews, and passes the table ends
    for states, low, high in ((y1, params.y1_min, params.y1_max),
                              (y2, params.y2_min, params.y2_max)):
        assert np.sum(states == low) > 0 and np.sum(states == high) > 0
    assert np.abs(np.diff(y1)).max() > params.slew1 * params.tau1
    assert np.abs(np.diff(y2)).max() > params.slew2 * params.tau2


def test_ideal_tone_equals_textbook_loop(workdir):
    # y1' = y1 + a1(u - v), y2' = y2 + a2 y1 - a3 v, v = +-FS on the sign of y2
    cycles, amplitude, tone_bin = 2048, 0.6 * FULL_SCALE, 5
    params = huge(y1_0=0.041, y2_0=-0.017)
    bits, y1, y2 = run_model2(params, workdir, cycles, 0.01, amplitude, tone_bin)
    u = tone(cycles, 0.01, amplitude, tone_bin)
    s1, s2 = 0.041, -0.017
    for k in range(cycles):
        v = FULL_SCALE if s2 > 0.0 else -FULL_SCALE
        assert bits[k] == (v > 0.0)
        assert y1[k] == pytest.approx(s1, abs=1e-9) and y2[k] == pytest.approx(s2, abs=1e-9)
        s1, s2 = s1 + A1 * (u[k] - v), s2 + A2 * s1 - A3 * v


def test_states_at_the_decision(workdir):
    # From zero the first decision is 0, and v = -0.3 V lifts both integrators
    # by 0.075 V. The second decision is 1, and y2 gains a2 times the y1 of
    # that decision (0.075 V, not the 0 V that y1 moves to).
    bits, y1, y2 = run_model2(huge(), workdir, 3)
    np.testing.assert_array_equal(bits, [0, 1, 1])
    np.testing.assert_allclose(y1, [0.0, 0.075, 0.0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(y2, [0.0, 0.075, 0.0375], rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Finite gain, settling and swing
# ----------------------------------------------------------------------------

def one_step(workdir, **overrides):
    params = huge(**overrides)
    _, y1, y2 = run_model2(params, workdir, 2)
    return y1[1], y2[1]


def test_finite_gain_per_integrator(workdir):
    # One step from zero with v = -FS: a1*FS and a3*FS over each own denominator
    y1, y2 = one_step(workdir, ota_gain1=((0.0, 20.0),), ota_gain2=((0.0, 50.0),))
    assert y1 == pytest.approx(A1 * FULL_SCALE / (1 + (1 + A1) / 20.0), rel=1e-12)
    assert y2 == pytest.approx(A3 * FULL_SCALE / (1 + (1 + A2 + A3) / 50.0), rel=1e-12)


def test_gain_read_at_own_output(workdir):
    # Tables that differ only away from zero: y1 starts at 0.2 V, y2 at -0.2 V
    table1 = ((0.0, 1e15), (0.2, 10.0))
    table2 = ((-0.2, 30.0), (0.0, 1e15))
    y1, y2 = one_step(workdir, y1_0=0.2, y2_0=-0.2, ota_gain1=table1, ota_gain2=table2)
    den1, den2 = 1 + (1 + A1) / 10.0, 1 + (1 + A2 + A3) / 30.0
    assert y1 == pytest.approx((0.2 * 1.1 + A1 * FULL_SCALE) / den1, rel=1e-12)
    assert y2 == pytest.approx((-0.2 * (1 + 1 / 30.0) + A2 * 0.2 + A3 * FULL_SCALE) / den2,
                               rel=1e-12)


def test_linear_settling_per_integrator(workdir):
    # Both steps are 0.075 V, below slew*tau
    y1, y2 = one_step(workdir, tau1=1e-9, tau2=2e-9, t_settle=3e-9)
    assert 0.075 - y1 == pytest.approx(0.075 * math.exp(-3.0), rel=1e-9)
    assert 0.075 - y2 == pytest.approx(0.075 * math.exp(-1.5), rel=1e-9)


def test_slew_per_integrator(workdir):
    # slew2*tau2 = 0.05 V < 0.075 V: slews for 0.5 ns, then settles for 2.5 ns
    y1, y2 = one_step(workdir, tau1=1e-9, tau2=1e-9, slew2=5e7, t_settle=3e-9)
    assert 0.075 - y1 == pytest.approx(0.075 * math.exp(-3.0), rel=1e-9)
    assert 0.075 - y2 == pytest.approx(0.05 * math.exp(-2.5), rel=1e-9)
    # The slew would last 0.5 ns, longer than t_settle = 0.4 ns
    y1, _ = one_step(workdir, tau1=1e-9, slew1=5e7, t_settle=0.4e-9)
    assert y1 == pytest.approx(0.02, rel=1e-9)


def test_swing_clipping_per_integrator(workdir):
    # Unclipped, y1 would step to 0.075 V and then from 0.06 V to -0.015 V,
    # and y2 to 0.075 V and then from 0.04 V to -0.005 V
    params = huge(y1_min=-0.01, y1_max=0.06, y2_min=-0.003, y2_max=0.04)
    _, y1, y2 = run_model2(params, workdir, 3)
    np.testing.assert_allclose(y1, [0.0, 0.06, -0.01], rtol=0, atol=1e-12)
    np.testing.assert_allclose(y2, [0.0, 0.04, -0.003], rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Offsets, comparator and noise
# ----------------------------------------------------------------------------

def test_comparator_offset_shifts_y2_only(workdir):
    c, dc = 0.005, 0.04
    bits, y1, y2 = run_model2(huge(y2_0=0.0123), workdir, CYCLES, dc)
    shifted = huge(y2_0=0.0123 + c, cmp_offset=c)
    got_bits, got_y1, got_y2 = run_model2(shifted, workdir, CYCLES, dc)
    np.testing.assert_array_equal(got_bits, bits)
    np.testing.assert_allclose(got_y1, y1, rtol=0, atol=1e-12)
    np.testing.assert_allclose(got_y2 - y2, c, rtol=0, atol=1e-9)


@pytest.mark.parametrize("y2_0, q0, expected", [
    # Threshold +-50 mV: 30 mV after a zero decides zero, after a one decides one
    (0.03, 0, 0),
    (0.03, 1, 1),
    (-0.03, 1, 1),
    (-0.06, 1, 0),
])
def test_hysteresis_first_decision(workdir, y2_0, q0, expected):
    bits, _, _ = run_model2(huge(y2_0=y2_0, q0=q0, cmp_hysteresis=0.1), workdir, 1)
    assert bits[0] == expected


def test_offsets_set_the_centres(workdir):
    # Over N cycles mean(y1) = b2*mean(v) - offset2 + dy2/(a2 N) and
    # mean(v) = dc + offset - dy1/(a1 N), so 4096 cycles leave under 0.4 mV
    dc, offset, offset2, cycles = 0.05, 0.01, 0.02, 4096
    params = huge(offset=offset, offset2=offset2)
    bits, y1, y2 = run_model2(params, workdir, cycles, dc)
    centre1, centre2 = centres(params, dc)
    assert centre1 == pytest.approx(0.5 * (dc + offset) - offset2, abs=1e-15)
    assert centre2 == 0.0
    assert y1.mean() == pytest.approx(centre1, abs=1e-3)
    assert abs(y2.mean()) < 0.02
    d = np.where(bits, FULL_SCALE, -FULL_SCALE)
    np.testing.assert_allclose(np.diff(y1) / A1, dc + offset - d[:-1], rtol=0, atol=1e-9)
    np.testing.assert_allclose(np.diff(y2), A2 * (y1[:-1] + offset2) - A3 * d[:-1],
                               rtol=0, atol=1e-9)


def test_noise_enters_the_first_integrator(workdir):
    sigma, dc, cycles = 0.01, 0.05, 4096
    params = huge(noise_rms=sigma, seed=7)
    bits, y1, y2 = run_model2(params, workdir, cycles, dc)
    d = np.where(bits, FULL_SCALE, -FULL_SCALE)
    noise = np.diff(y1) / A1 + d[:-1] - dc
    assert noise.std() == pytest.approx(sigma, rel=0.05)
    assert abs(noise.mean()) < 4 * sigma / math.sqrt(noise.size)
    assert abs(np.corrcoef(noise[:-1], noise[1:])[0, 1]) < 4 / math.sqrt(noise.size)
    np.testing.assert_allclose(np.diff(y2), A2 * y1[:-1] - A3 * d[:-1], rtol=0, atol=1e-9)
    again = run_model2(params, workdir, cycles, dc)
    other = run_model2(replace(params, seed=8), workdir, cycles, dc)
    np.testing.assert_array_equal(again[1], y1)
    assert np.any(other[1] != y1)


# ----------------------------------------------------------------------------
# Ideal loop figures
# ----------------------------------------------------------------------------
#
# At -6 dBFS the ideal loop read 66.4 to 73.1 dB over 150 start states
# within +-0.15 V at 8192 cycles (tone bin 19), and 69.2 to 70.5 dB over
# five start states at 32768 cycles (tone bin 73). The 8192-cycle figure spreads
# with the start state, so the bound is set 1.4 dB below the lowest read.
# The loop with a1 = 1/2 read 41 to 43 dB over three start states and the
# first-order loop 44.5 to 49.0 dB over 31.

SQNR_LOW, SQNR_HIGH = 65.0, 75.0


@pytest.mark.parametrize("y1_0, y2_0", [(0.0, 0.0), (0.05, -0.03), (-0.1, 0.07)])
def test_ideal_sqnr(workdir, y1_0, y2_0):
    result = model2_sndr(ideal2(y1_0=y1_0, y2_0=y2_0), workdir)
    assert result.tone_bin == 19 and result.band_bin == 64
    assert result.signal_power == pytest.approx(0.125, rel=0.01)
    assert SQNR_LOW <= result.sndr_db <= SQNR_HIGH


def test_gain_of_40_keeps_sqnr(workdir):
    # 66.2 to 72.2 dB over the same 150 start states
    params = ideal2(ota_gain1=((0.0, 40.0),), ota_gain2=((0.0, 40.0),))
    assert SQNR_LOW <= model2_sndr(params, workdir).sndr_db <= SQNR_HIGH


def test_noise_transfer_is_second_order(workdir):
    # (1 - z^-1)^2 raises the noise per bin as (2 sin(pi f/fs))^4 and the
    # in-band noise by 15 dB an octave of band. Over 40 start states the
    # fitted exponent read 3.8 to 4.2 and the mean octave step 13.3 to
    # 15.9 dB, where the first-order loop reads 1.6 to 2.0 and 7.9 to 10.5 dB.
    cycles, tone_bin = 8192, 19
    bits, _, _ = run_model2(ideal2(), workdir, cycles, 0.0, SINE_6DBFS, tone_bin)
    f_tone = tone_bin * 64e6 / cycles
    noise = [sndr(bits, 64e6, band, f_tone).noise_distortion_power
             for band in (250e3, 500e3, 1e6, 2e6)]
    steps = np.diff(10 * np.log10(noise))
    assert 12.5 <= steps.mean() <= 17.5

    window = np.hanning(cycles + 1)[:-1]
    power = np.abs(np.fft.rfft((2.0 * bits - 1.0) * window)) ** 2
    used = np.array([k for k in range(2, cycles // 16)
                     if all(abs(k - h * tone_bin) > 2 for h in range(1, 6))])
    shape = np.log10(2 * np.sin(np.pi * used / cycles))
    exponent = np.polyfit(shape, np.log10(power[used]), 1)[0]
    assert 3.6 <= exponent <= 4.4


def test_ideal_swing_at_minus_6_dbfs(workdir):
    # After the first 64 cycles, 150 start states read 0.196 to 0.206 V for
    # y1 and 0.133 to 0.158 V for y2
    _, y1, y2 = run_model2(ideal2(), workdir, 8192, 0.0, SINE_6DBFS, 19)
    assert 0.19 <= np.abs(y1).max() <= 0.22
    assert 0.13 <= np.abs(y2).max() <= 0.17


# ----------------------------------------------------------------------------
# DC density
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dc", [-0.6 * FULL_SCALE, -FULL_SCALE / 4, 0.0,
                                FULL_SCALE / 4, 0.1, 0.8 * FULL_SCALE])
def test_density(workdir, dc):
    # The y1 correction is exact for an ideal first integrator, and 1e9 V/V
    # leaves about 1e-10. The raw count is off by dy1/(2 a1 FS), under 3
    # counts for any change of y1 up to 0.4 V.
    expected = (1 + dc / FULL_SCALE) / 2
    assert model2_density(ideal2(), workdir, dc) == pytest.approx(expected, abs=1e-6)
    bits, _, _ = run_model2(ideal2(), workdir, CYCLES, dc)
    assert abs(bits.mean() - expected) * CYCLES <= 3.0


def test_density_takes_the_offset(workdir):
    density = model2_density(ideal2(offset=0.006), workdir, FULL_SCALE / 4)
    assert density == pytest.approx(0.635, abs=1e-6)


# ----------------------------------------------------------------------------
# Overload recovery
# ----------------------------------------------------------------------------
#
# The drives: 64 cycles at +FS and at -FS, and a full-scale sine of 256 or
# 512 cycles a period, cut at its positive peak (1.25 periods) or its
# negative peak (1.75 periods). The ideal loop clipped at each swing took at
# most 24 cycles over these drives and offsets of +-2 and +-14 mV.

DRIVES = {
    "+FS":            {"dc": FULL_SCALE},
    "-FS":            {"dc": -FULL_SCALE},
    "sine 256, +pk":  {"drive_cycles": 320, "amplitude": FULL_SCALE, "period": 256},
    "sine 256, -pk":  {"drive_cycles": 448, "amplitude": FULL_SCALE, "period": 256},
    "sine 512, +pk":  {"drive_cycles": 640, "amplitude": FULL_SCALE, "period": 512},
    "sine 512, -pk":  {"drive_cycles": 896, "amplitude": FULL_SCALE, "period": 512},
}


def clipped(swing, **overrides):
    return ideal2(y1_min=-swing, y1_max=swing, y2_min=-swing, y2_max=swing, **overrides)


@pytest.mark.parametrize("swing", [0.45, 0.55, 0.7])
@pytest.mark.parametrize("offset", [0.002, 0.014, -0.014])
def test_recovery_within_64_cycles(workdir, swing, offset):
    params = clipped(swing, offset=offset)
    counts = {name: recovery_cycles(params, workdir, **drive) for name, drive in DRIVES.items()}
    assert all(count is not None and count <= 64 for count in counts.values()), counts
    # At least one drive left the loop outside
    assert max(counts.values()) > 0, counts


def test_recovery_counts_as_one_run(workdir):
    # The chained runs against one transcribed run of the drive and the rest
    params = replace(EVERY_EFFECT, y1_min=-0.45, y1_max=0.45, y2_min=-0.45, y2_max=0.45,
                     ota_gain1=((0.0, 60.0),), ota_gain2=((-0.3, 25.0), (0.3, 80.0)),
                     q0=0, y1_0=0.0, y2_0=0.0)
    drive, window, margin = 64, 256, 0.2
    vin = np.r_[np.full(drive, FULL_SCALE), np.full(window, 0.02)]
    _, y1, y2 = reference(params, vin)
    centre1, centre2 = centres(params, 0.02)
    outside = np.flatnonzero((np.abs(y1[drive:] - centre1) > margin)
                             | (np.abs(y2[drive:] - centre2) > margin))
    expected = int(outside[-1]) + 1
    assert 0 < expected < window // 2
    got = recovery_cycles(params, workdir, dc=FULL_SCALE, rest=0.02, margin=margin)
    assert got == expected


def test_start_state_continues_a_run(workdir):
    bits, y1, y2 = run_model2(EVERY_EFFECT, workdir, 320, 0.02)
    later = replace(EVERY_EFFECT, y1_0=float(y1[64]), y2_0=float(y2[64]), q0=int(bits[63]))
    got_bits, got_y1, got_y2 = run_model2(later, workdir, 256, 0.02)
    np.testing.assert_array_equal(got_bits, bits[64:])
    np.testing.assert_array_equal(got_y1, y1[64:])
    np.testing.assert_array_equal(got_y2, y2[64:])


def test_recovery_of_an_undriven_loop(workdir):
    assert recovery_cycles(ideal2(), workdir, dc=0.0) == 0


def test_no_recovery_above_full_scale(workdir):
    # At 1.1 FS y2 runs to its rail and stays there
    params = clipped(0.45)
    assert recovery_cycles(params, workdir, dc=FULL_SCALE, rest=1.1 * FULL_SCALE) is None


@pytest.mark.parametrize("arguments", [
    {"drive_cycles": 0}, {"window": 1}, {"period": -1}, {"margin": 0.0},
    {"drive_cycles": 64.0}, {"rest": float("nan")},
])
def test_recovery_refuses(workdir, arguments):
    with pytest.raises(ValueError):
        recovery_cycles(ideal2(), workdir, **arguments)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = replace(EVERY_EFFECT, y1_0=0.1 + 0.2, seed=-5)
    write_params2(tmp_path / "p.txt", params, 100, 0.01, 0.1, 3)
    got, stimulus = read_params2(tmp_path / "p.txt")
    assert got == params
    assert stimulus == {"cycles": 100, "dc": 0.01, "amplitude": 0.1, "tone_bin": 3}


def test_params_from_mapping(workdir):
    fields = asdict(huge())
    fields.update(gain2=np.float64(0.5), ota_gain1=[np.array([0.0, 1e15])])
    bits, _, _ = run_model2(fields, workdir, 8)
    np.testing.assert_array_equal(bits, run_model2(huge(), workdir, 8)[0])
    with pytest.raises(ValueError):
        run_model2({**fields, "gian1": 0.25}, workdir, 8)
    with pytest.raises(ValueError):
        run_model2({k: v for k, v in fields.items() if k != "offset2"}, workdir, 8)


def edited(tmp_path, edit):
    path = tmp_path / "p.txt"
    write_params2(path, ideal2(), 16)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def swap(key, value):
    return lambda lines: [f"{key} {value}" if line.split()[0] == key else line
                          for line in lines]


BAD_FILES = {
    "unknown key":         lambda lines: lines + ["gain 0.5"],
    "first-order table":   lambda lines: lines + ["ota_gain 0.0 100"],
    "duplicated key":      lambda lines: lines + ["gain3 0.25"],
    "missing key":         lambda lines: [l for l in lines if not l.startswith("offset2")],
    "missing stimulus":    lambda lines: [l for l in lines if not l.startswith("tone_bin")],
    "unparsable number":   swap("offset", "0.1x"),
    "underscore number":   swap("cycles", "1_6"),
    "no value":            swap("y2_0", ""),
    "two values":          swap("offset", "0.1 0.2"),
    "nan":                 swap("dc", "nan"),
    "inf":                 swap("amplitude", "inf"),
    "zero full_scale":     swap("full_scale", "0"),
    "zero gain1":          swap("gain1", "0"),
    "negative gain2":      swap("gain2", "-0.5"),
    "negative gain3":      swap("gain3", "-0.25"),
    "zero t_settle":       swap("t_settle", "0"),
    "zero slew1":          swap("slew1", "0"),
    "zero slew2":          swap("slew2", "0"),
    "negative tau1":       swap("tau1", "-1e-9"),
    "negative tau2":       swap("tau2", "-1e-9"),
    "negative noise":      swap("noise_rms", "-1e-3"),
    "negative hyst":       swap("cmp_hysteresis", "-1e-3"),
    "y1 swing reversed":   swap("y1_min", "1.0"),
    "y2 swing reversed":   swap("y2_max", "-1.0"),
    "no ota_gain1 row":    lambda lines: [l for l in lines if not l.startswith("ota_gain1")],
    "no ota_gain2 row":    lambda lines: [l for l in lines if not l.startswith("ota_gain2")],
    "zero row gain":       swap("ota_gain2", "0.0 0"),
    "short row":           swap("ota_gain1", "0.0"),
    "bad row number":      swap("ota_gain1", "0.0 1e9x"),
    "two rows at a level": lambda lines: lines + ["ota_gain2 0.0 50"],
    "non-integer cycles":  swap("cycles", "16.5"),
    "negative tone_bin":   swap("tone_bin", "-1"),
    "non-integer seed":    swap("seed", "1.0"),
    "non-integer q0":      swap("q0", "0.5"),
    "q0 of 2":             swap("q0", "2"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_params_refuses(tmp_path, case):
    with pytest.raises(ValueError):
        read_params2(edited(tmp_path, BAD_FILES[case]))


def test_read_params_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_params2(tmp_path / "none.txt")


@pytest.mark.parametrize("overrides", [
    {"gain3": 0.0}, {"tau2": -1e-9}, {"slew1": 0.0}, {"ota_gain1": ()},
    {"ota_gain2": ((0.0, -3.0),)}, {"q0": 1.0}, {"seed": 2**31}, {"offset2": float("nan")},
    {"y2_max": -1.0}, {"ota_gain2": ((0.0, 10.0), (0.0, 20.0))},
])
def test_bad_params_refused_in_python(overrides):
    with pytest.raises(ValueError):
        ideal2(**overrides)


# ----------------------------------------------------------------------------
# Simulator failures
# ----------------------------------------------------------------------------

VVP_FAILURES = ["unknown key", "first-order table", "duplicated key", "missing key",
                "missing stimulus", "unparsable number", "underscore number", "no value",
                "nan", "inf", "two values", "zero gain1", "negative gain3", "zero slew2",
                "negative tau2", "y1 swing reversed", "y2 swing reversed",
                "no ota_gain1 row", "no ota_gain2 row", "zero row gain", "short row",
                "bad row number", "two rows at a level", "non-integer cycles",
                "negative tone_bin", "q0 of 2"]


@pytest.mark.parametrize("case", VVP_FAILURES)
def test_testbench_stops_on_bad_file(workdir, tmp_path, case):
    with pytest.raises(RuntimeError, match="vvp exited"):
        run_file2(edited(tmp_path, BAD_FILES[case]), workdir, 16)


def test_testbench_stops_on_missing_file(workdir, tmp_path):
    with pytest.raises(RuntimeError, match="vvp exited"):
        run_file2(tmp_path / "none.txt", workdir, 16)


def test_testbench_runs_written_file(workdir, tmp_path):
    path = edited(tmp_path, lambda lines: ["# header", ""] + lines)
    bits, y1, y2 = run_file2(path, workdir, 16)
    expected, _, _ = run_model2(ideal2(), workdir, 16)
    np.testing.assert_array_equal(bits, expected)


def test_both_models_share_a_folder(workdir):
    first, _ = run_model(ideal(), workdir, 8)
    second, _, _ = run_model2(ideal2(), workdir, 8)
    assert (workdir / "sdm.vvp").is_file() and (workdir / "sdm2.vvp").is_file()
    np.testing.assert_array_equal(first, [0, 1] * 4)
    np.testing.assert_array_equal(second, run_model2(ideal2(), workdir, 8)[0])


@pytest.mark.parametrize("text", [None, "0 0.0 0.0\n1 0.1 0.1\n", "0 0.0\n1 0.1\n0 0.0\n",
                                  "0 0.0 0.0\n2 0.1 0.1\n0 0.0 0.0\n",
                                  "0 0.0 0.0\n1 abc 0.1\n0 0.0 0.0\n",
                                  "0 0.0 0.0\n1 0.1 nan\n0 0.0 0.0\n"])
def test_output_refused(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        read_output2(path, 3)


def test_missing_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="iverilog"):
        run_model2(ideal2(), tmp_path, 4)
