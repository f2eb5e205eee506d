# ============================================================================
# test_model.py   Real-number model against known answers
# ============================================================================

import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from flaxsig import model
from flaxsig.bitstream import ideal_modulator
from flaxsig.model import (
    ModelParams,
    ideal,
    model_density,
    model_sndr,
    read_output,
    read_params,
    run_file,
    run_model,
    write_params,
)
from flaxsig.spectrum import sndr

FULL_SCALE = 0.3
GAIN       = 0.5
CYCLES     = 512
HUGE_GAIN  = ((0.0, 1e15),)


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def tone(cycles, dc, amplitude, tone_bin):
    """The testbench input, vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles)."""
    return np.array([dc + amplitude * math.sin(2.0 * math.pi * tone_bin * k / cycles)
                     for k in range(cycles)])


def reference(params, vin):
    """Python transcription of the model equations without noise; returns (bits, vint)."""
    assert params.noise_rms == 0.0
    rows = sorted(params.ota_gain)
    levels, gains = [r[0] for r in rows], [r[1] for r in rows]
    k, fs = params.gain, params.full_scale
    v, last = params.vint0, params.q0
    bits, states = [], []
    for vin_k in vin:
        h = params.cmp_hysteresis / 2 if last else -params.cmp_hysteresis / 2
        q = int(v > params.cmp_offset - h)
        u = vin_k + params.offset
        d = fs if q else -fs
        a = float(np.interp(v, levels, gains))
        den = 1.0 + (1.0 + k) / a
        target = v * (1.0 + 1.0 / a) / den + k * (u - d) / den
        delta = target - v
        error = 0.0
        if params.tau > 0.0:
            if abs(delta) <= params.slew * params.tau:
                error = delta * math.exp(-params.t_settle / params.tau)
            else:
                t_slew = abs(delta) / params.slew - params.tau
                sign = math.copysign(1.0, delta)
                if t_slew >= params.t_settle:
                    error = delta - sign * params.slew * params.t_settle
                else:
                    error = sign * params.slew * params.tau * math.exp(
                        -(params.t_settle - t_slew) / params.tau)
        bits.append(q)
        states.append(v)
        v = min(max(v + delta - error, params.vint_min), params.vint_max)
        last = q
    return np.array(bits, dtype=np.int8), np.array(states)


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dc", [0.0, FULL_SCALE / 4, -0.6 * FULL_SCALE])
def test_ideal_dc_equals_bitstream_model(workdir, dc):
    params = ideal(vint0=0.0123, ota_gain=HUGE_GAIN)
    bits, vint = run_model(params, workdir, CYCLES, dc)
    ref_bits, ref_vint = ideal_modulator(dc, CYCLES, vint0=0.0123)
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(vint, ref_vint[:-1], rtol=0, atol=1e-9)


def test_ideal_tone_equals_bitstream_model(workdir):
    cycles, amplitude, tone_bin = 2048, 0.5 * FULL_SCALE, 5
    params = ideal(vint0=-0.041, ota_gain=HUGE_GAIN)
    bits, vint = run_model(params, workdir, cycles, 0.01, amplitude, tone_bin)
    ref_bits, ref_vint = ideal_modulator(tone(cycles, 0.01, amplitude, tone_bin),
                                         cycles, vint0=-0.041)
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(vint, ref_vint[:-1], rtol=0, atol=1e-9)


def test_default_ideal_gain_within_leak_bound(workdir):
    # With gain A the step differs from the ideal one by
    # -(k/A)*(vint + (1 + k)*(u - d))/(1 + (1 + k)/A), and the loop does not
    # amplify it, so after n cycles the state differs by at most
    # n*(k/A)*(max|vint| + (1 + k)*max|u - d|).
    params = ideal(vint0=0.0123)
    dc = -0.6 * FULL_SCALE
    bits, vint = run_model(params, workdir, CYCLES, dc)
    ref_bits, ref_vint = ideal_modulator(dc, CYCLES, vint0=0.0123)
    a = params.ota_gain[0][1]
    bound = CYCLES * GAIN / a * (np.abs(ref_vint).max()
                                 + (1 + GAIN) * (abs(dc) + FULL_SCALE))
    np.testing.assert_array_equal(bits, ref_bits)
    assert np.abs(vint - ref_vint[:-1]).max() < bound


def test_ideal_sndr_equals_bitstream_model(workdir):
    params = ideal(ota_gain=HUGE_GAIN)
    result = model_sndr(params, workdir)
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    ref_bits, _ = ideal_modulator(tone(8192, 0.0, amplitude, 19), 8192)
    expected = sndr(ref_bits, 64e6, 500e3, 19 * 64e6 / 8192)
    assert result.tone_bin == 19 and result.band_bin == 64
    assert result.sndr_db == expected.sndr_db
    # -6 dBFS tone: signal power of 0.125 within 1%
    assert result.signal_power == pytest.approx(0.125, rel=0.01)
    assert 40.0 < result.sndr_db < 56.8


@pytest.mark.parametrize("dc", [-0.6 * FULL_SCALE, -FULL_SCALE / 4, 0.0,
                                FULL_SCALE / 4, 0.1, 0.9 * FULL_SCALE])
def test_density_within_one_count(workdir, dc):
    density = model_density(ideal(), workdir, dc)
    expected = (1 + dc / FULL_SCALE) / 2
    assert abs(density - expected) * CYCLES <= 1.0


# ----------------------------------------------------------------------------
# Finite OTA gain: dead zone of the leaky integrator
# ----------------------------------------------------------------------------
#
# With constant gain A the loop is v' = alpha*v + beta*(u - d), with
# alpha = (1 + 1/A)/(1 + (1 + k)/A) and beta = k/(1 + (1 + k)/A). The idle
# 1, 0, 1, 0 cycle has the states
#   v_one  = beta*(u/(1 - alpha) + FS/(1 + alpha))   (decides 1, needs > 0)
#   v_zero = beta*(u/(1 - alpha) - FS/(1 + alpha))   (decides 0, needs <= 0)
# so it survives for |u| <= FS*(1 - alpha)/(1 + alpha) = FS*k/(2A + 2 + k),
# 1.818 mV for A = 40, k = 0.5, FS = 0.3 V.

LEAK_GAIN = 40.0


def leak_constants():
    a, k = LEAK_GAIN, GAIN
    alpha = (1 + 1 / a) / (1 + (1 + k) / a)
    beta = k / (1 + (1 + k) / a)
    return alpha, beta, FULL_SCALE * k / (2 * a + 2 + k)


@pytest.mark.parametrize("fraction", [0.95, -0.95])
def test_dead_zone_inside_keeps_idle_pattern(workdir, fraction):
    alpha, beta, half_width = leak_constants()
    assert half_width == pytest.approx(FULL_SCALE * (1 - alpha) / (1 + alpha), rel=1e-12)
    start = beta * FULL_SCALE / (1 + alpha)          # idle state for u = 0
    params = ideal(vint0=start, ota_gain=((0.0, LEAK_GAIN),))
    u = fraction * half_width
    bits, vint = run_model(params, workdir, 2048, u)
    idle, _ = run_model(params, workdir, 2048, 0.0)
    np.testing.assert_array_equal(bits, idle)
    np.testing.assert_array_equal(bits[0::2], 1)
    np.testing.assert_array_equal(bits[1::2], 0)
    assert bits.mean() == 0.5
    # The states converge as alpha**2 per period to the closed forms
    v_one = beta * (u / (1 - alpha) + FULL_SCALE / (1 + alpha))
    v_zero = beta * (u / (1 - alpha) - FULL_SCALE / (1 + alpha))
    assert vint[-2] == pytest.approx(v_one, abs=1e-9)
    assert vint[-1] == pytest.approx(v_zero, abs=1e-9)


@pytest.mark.parametrize("fraction", [1.05, -1.05])
def test_dead_zone_outside_breaks_idle_pattern(workdir, fraction):
    alpha, beta, half_width = leak_constants()
    start = beta * FULL_SCALE / (1 + alpha)
    params = ideal(vint0=start, ota_gain=((0.0, LEAK_GAIN),))
    bits, _ = run_model(params, workdir, 2048, fraction * half_width)
    assert np.any(bits[1:] == bits[:-1])


# ----------------------------------------------------------------------------
# Settling and swing
# ----------------------------------------------------------------------------

def one_step(workdir, vint0, **overrides):
    params = ideal(vint0=vint0, ota_gain=HUGE_GAIN, **overrides)
    _, vint = run_model(params, workdir, 2)
    return vint[1]


@pytest.mark.parametrize("vint0", [0.0, 0.01])
def test_linear_settling(workdir, vint0):
    # q = 0 at 0 V steps up by 0.15 V, q = 1 at 10 mV steps down by 0.15 V
    delta = 0.15 if vint0 == 0.0 else -0.15
    got = one_step(workdir, vint0, tau=1e-9, t_settle=3e-9, slew=1e12)
    expected_error = delta * math.exp(-3.0)
    assert (vint0 + delta - got) == pytest.approx(expected_error, rel=1e-9)


@pytest.mark.parametrize("vint0", [0.0, 0.01])
def test_slew_then_linear_settling(workdir, vint0):
    # slew*tau = 0.1 V < 0.15 V: slews for 0.15/1e8 - 1 ns = 0.5 ns, then
    # settles linearly for 2.5 ns from an error of slew*tau
    sign = 1.0 if vint0 == 0.0 else -1.0
    got = one_step(workdir, vint0, tau=1e-9, t_settle=3e-9, slew=1e8)
    expected_error = sign * 0.1 * math.exp(-2.5)
    assert (vint0 + sign * 0.15 - got) == pytest.approx(expected_error, rel=1e-9)


@pytest.mark.parametrize("vint0", [0.0, 0.01])
def test_slew_only(workdir, vint0):
    # The slew would last 0.5 ns, longer than t_settle = 0.4 ns
    sign = 1.0 if vint0 == 0.0 else -1.0
    got = one_step(workdir, vint0, tau=1e-9, t_settle=0.4e-9, slew=1e8)
    assert got - vint0 == pytest.approx(sign * 0.04, rel=1e-9)


def test_swing_clipping(workdir):
    params = ideal(vint_min=-0.05, vint_max=0.1, ota_gain=HUGE_GAIN)
    _, vint = run_model(params, workdir, 3)
    np.testing.assert_allclose(vint, [0.0, 0.1, -0.05], rtol=0, atol=1e-12)


def test_all_effects_equal_python_transcription(workdir):
    params = ModelParams(
        full_scale=0.3, gain=0.5, vint0=0.02, q0=1, offset=-0.004, cmp_offset=0.002,
        cmp_hysteresis=0.006, noise_rms=0.0, seed=3, tau=1.2e-9, slew=6e7,
        t_settle=3.5e-9, vint_min=-0.18, vint_max=0.19,
        ota_gain=((0.15, 60.0), (-0.15, 45.0), (0.0, 300.0)))
    cycles = 600
    bits, vint = run_model(params, workdir, cycles, 0.02, 0.2, 7)
    ref_bits, ref_vint = reference(params, tone(cycles, 0.02, 0.2, 7))
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(vint, ref_vint, rtol=0, atol=1e-9)
    # The run reaches both swing limits, slews, and passes both table ends
    assert np.sum(vint == 0.19) > 0 and np.sum(vint == -0.18) > 0
    assert np.abs(np.diff(vint)).max() > params.slew * params.tau


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def test_comparator_offset_shifts_state_not_density(workdir):
    # With an ideal integrator, vint - c obeys the loop with threshold 0,
    # so the offset c raises every state by c and leaves the bits alone
    c, dc = 0.003, 0.04
    shifted = ideal(vint0=0.0123 + c, cmp_offset=c, ota_gain=HUGE_GAIN)
    bits, vint = run_model(shifted, workdir, CYCLES, dc)
    ref_bits, ref_vint = ideal_modulator(dc, CYCLES, vint0=0.0123)
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(vint - ref_vint[:-1], c, rtol=0, atol=1e-9)


def test_comparator_offset_refers_to_input_through_gain(workdir):
    # With gain A, w = vint - c obeys w' = alpha*w + beta*(u - c/A - d),
    # since (1 - alpha)/beta = 1/A: the offset c acts as an input of -c/A
    a, c, dc, v0 = 20.0, 0.03, 0.05, 0.01
    with_offset = ideal(vint0=v0 + c, cmp_offset=c, ota_gain=((0.0, a),))
    moved_input = ideal(vint0=v0, ota_gain=((0.0, a),))
    bits, vint = run_model(with_offset, workdir, 1024, dc)
    ref_bits, ref_vint = run_model(moved_input, workdir, 1024, dc - c / a)
    np.testing.assert_array_equal(bits, ref_bits)
    np.testing.assert_allclose(vint - ref_vint, c, rtol=0, atol=1e-12)
    # The opposite sign is told apart
    wrong, _ = run_model(moved_input, workdir, 1024, dc + c / a)
    assert np.any(wrong != bits)


@pytest.mark.parametrize("vint0, q0, expected", [
    # Threshold +-50 mV: 30 mV after a zero stays zero, -120 mV after a one
    # falls to zero, so the idle pattern is 0110 (no hysteresis gives 1010)
    (0.03, 0, [0, 1, 1, 0] * 4),
    # The same state after a one decides one first
    (0.03, 1, [1, 0, 0, 1] * 4),
    # 70 mV after a one decides one, -80 mV after a one decides zero
    (0.07, 1, [1, 0] * 8),
])
def test_hysteresis_patterns(workdir, vint0, q0, expected):
    params = ideal(vint0=vint0, q0=q0, cmp_hysteresis=0.1, ota_gain=HUGE_GAIN)
    bits, _ = run_model(params, workdir, len(expected))
    np.testing.assert_array_equal(bits, expected)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_reproducible_by_seed(workdir):
    noisy = ideal(noise_rms=0.01, seed=7)
    first = run_model(noisy, workdir, CYCLES, 0.05)
    again = run_model(noisy, workdir, CYCLES, 0.05)
    other = run_model(replace(noisy, seed=8), workdir, CYCLES, 0.05)
    np.testing.assert_array_equal(first[1], again[1])
    assert np.any(first[1] != other[1])
    quiet = run_model(replace(noisy, noise_rms=0.0), workdir, CYCLES, 0.05)
    np.testing.assert_array_equal(quiet[1], run_model(ideal(), workdir, CYCLES, 0.05)[1])


def test_noise_sequence_statistics(workdir):
    # With an ideal integrator n(k) = (vint(k+1) - vint(k))/k + d(k) - u(k)
    sigma, dc, cycles = 0.01, 0.05, 4096
    params = ideal(noise_rms=sigma, seed=7, ota_gain=HUGE_GAIN)
    bits, vint = run_model(params, workdir, cycles, dc)
    d = np.where(bits, FULL_SCALE, -FULL_SCALE)
    noise = np.diff(vint) / GAIN + d[:-1] - dc
    assert noise.std() == pytest.approx(sigma, rel=0.05)
    assert abs(noise.mean()) < 4 * sigma / math.sqrt(noise.size)
    assert abs(np.corrcoef(noise[:-1], noise[1:])[0, 1]) < 4 / math.sqrt(noise.size)


def test_noise_sets_snr(workdir):
    # White input noise passes the signal transfer of one: in-band power in
    # bitstream units is (sigma/FS)**2 * 2*f_band/fs, so 30 mV gives
    # 0.125 / (0.01/64) = 29.0 dB; seeds 7, 11 and 12345 gave 28.2 to 29.2 dB
    result = model_sndr(ideal(noise_rms=0.03, seed=7), workdir)
    assert result.snr_db == pytest.approx(29.03, abs=2.0)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = ideal(vint0=0.1 + 0.2, ota_gain=((0.2, 50.0), (-0.2, 40.5)), seed=-5)
    write_params(tmp_path / "p.txt", params, 100, 0.01, 0.1, 3)
    got, stimulus = read_params(tmp_path / "p.txt")
    assert got == params
    assert stimulus == {"cycles": 100, "dc": 0.01, "amplitude": 0.1, "tone_bin": 3}


def test_params_from_mapping(workdir):
    fields = asdict(ideal(ota_gain=HUGE_GAIN))
    fields.update(gain=np.float64(0.5), ota_gain=[np.array([0.0, 1e15])])
    bits, _ = run_model(fields, workdir, 8)
    np.testing.assert_array_equal(bits, [0, 1] * 4)
    with pytest.raises(ValueError):
        run_model({**fields, "gian": 0.5}, workdir, 8)
    with pytest.raises(ValueError):
        run_model({k: v for k, v in fields.items() if k != "seed"}, workdir, 8)


def edited(tmp_path, edit):
    path = tmp_path / "p.txt"
    write_params(path, ideal(), 16)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def swap(key, value):
    return lambda lines: [f"{key} {value}" if line.split()[0] == key else line
                          for line in lines]


BAD_FILES = {
    "unknown key":        lambda lines: lines + ["gian 0.5"],
    "duplicated key":     lambda lines: lines + ["gain 0.5"],
    "missing key":        lambda lines: [l for l in lines if not l.startswith("vint0")],
    "missing stimulus":   lambda lines: [l for l in lines if not l.startswith("cycles")],
    "unparsable number":  swap("offset", "0.1x"),
    "underscore number":  swap("cycles", "1_6"),
    "no value":           swap("offset", ""),
    "two values":         swap("offset", "0.1 0.2"),
    "nan":                swap("dc", "nan"),
    "inf":                swap("amplitude", "inf"),
    "zero full_scale":    swap("full_scale", "0"),
    "negative gain":      swap("gain", "-0.5"),
    "zero t_settle":      swap("t_settle", "0"),
    "zero slew":          swap("slew", "0"),
    "negative tau":       swap("tau", "-1e-9"),
    "negative noise":     swap("noise_rms", "-1e-3"),
    "negative hyst":      swap("cmp_hysteresis", "-1e-3"),
    "swing reversed":     swap("vint_min", "1.0"),
    "no ota_gain row":    lambda lines: [l for l in lines if not l.startswith("ota_gain")],
    "zero row gain":      swap("ota_gain", "0.0 0"),
    "short row":          swap("ota_gain", "0.0"),
    "non-integer cycles": swap("cycles", "16.5"),
    "non-integer seed":   swap("seed", "1.0"),
    "non-integer q0":     swap("q0", "0.5"),
    "q0 of 2":            swap("q0", "2"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_params_refuses(tmp_path, case):
    with pytest.raises(ValueError):
        read_params(edited(tmp_path, BAD_FILES[case]))


def test_read_params_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("overrides", [
    {"gain": 0.0}, {"tau": -1e-9}, {"ota_gain": ()}, {"ota_gain": ((0.0, -3.0),)},
    {"q0": 1.0}, {"seed": 2.5}, {"offset": float("nan")}, {"vint_max": -1.0},
    {"ota_gain": ((0.0, 10.0), (0.0, 20.0))},
])
def test_bad_params_refused_in_python(overrides):
    with pytest.raises(ValueError):
        ideal(**overrides)


# ----------------------------------------------------------------------------
# Simulator failures
# ----------------------------------------------------------------------------

VVP_FAILURES = ["unknown key", "duplicated key", "missing key", "unparsable number",
                "underscore number", "nan", "inf", "no ota_gain row", "non-integer cycles",
                "two values", "short row", "zero row gain", "q0 of 2", "swing reversed"]


@pytest.mark.parametrize("case", VVP_FAILURES)
def test_testbench_stops_on_bad_file(workdir, tmp_path, case):
    with pytest.raises(RuntimeError, match="vvp exited"):
        run_file(edited(tmp_path, BAD_FILES[case]), workdir, 16)


def test_testbench_stops_on_missing_file(workdir, tmp_path):
    with pytest.raises(RuntimeError, match="vvp exited"):
        run_file(tmp_path / "none.txt", workdir, 16)


def test_testbench_runs_written_file(workdir, tmp_path):
    path = edited(tmp_path, lambda lines: ["# header", ""] + lines)
    bits, vint = run_file(path, workdir, 16)
    np.testing.assert_array_equal(bits, [0, 1] * 8)


@pytest.mark.parametrize("text", [None, "0 0.0\n1 0.15\n", "0 0.0\n2 0.1\n0 0.0\n",
                                  "0 0.0\n1 abc\n0 0.0\n", "0 0.0\n1 nan\n0 0.0\n"])
def test_output_refused(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        read_output(path, 3)


def test_missing_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="iverilog"):
        run_model(ideal(), tmp_path, 4)
