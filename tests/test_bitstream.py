# ============================================================================
# test_bitstream.py   Ones density and equivalent input checks
# ============================================================================

import numpy as np
import pytest

from flaxsig import (
    density_error_pct_fs,
    equivalent_density,
    equivalent_input,
    ideal_modulator,
    ones_density,
)

FULL_SCALE = 0.3
CYCLES     = 512
VCM        = 0.6


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def test_quarter_scale_density_within_one_count():
    bits, _ = ideal_modulator(FULL_SCALE / 4, CYCLES)
    assert bits.size == CYCLES
    assert abs(int(bits.sum()) - 0.625 * CYCLES) <= 1
    assert ones_density(bits) == pytest.approx(0.625, abs=1 / CYCLES)


def test_loop_update_and_decision():
    bits, vint = ideal_modulator(0.1, 3, vint0=-0.05)
    np.testing.assert_array_equal(bits, [0, 1, 1])
    np.testing.assert_allclose(vint, [-0.05, 0.15, 0.05, -0.05], atol=1e-15)

    # A state exactly at vcm decides a zero
    bits, vint = ideal_modulator(0.0, 4)
    np.testing.assert_array_equal(bits, [0, 1, 0, 1])
    np.testing.assert_allclose(vint, [0.0, 0.15, 0.0, 0.15, 0.0], atol=1e-15)


def test_loop_state_stays_bounded():
    u = 0.29 * np.sin(2 * np.pi * np.arange(4096) / 97)
    _, vint = ideal_modulator(u, u.size)
    assert vint.size == u.size + 1
    assert np.max(np.abs(vint)) <= FULL_SCALE


def test_equivalent_input_recovers_dc():
    bits, vint = ideal_modulator(0.075, CYCLES)
    assert equivalent_input(bits, vint[0], vint[-1]) == pytest.approx(0.075, abs=0.1e-3)


def test_equivalent_input_takes_node_voltages():
    bits, vint = ideal_modulator(-0.041, 200, vint0=0.05)
    about_vcm = equivalent_input(bits, vint[0], vint[-1])
    absolute = equivalent_input(bits, vint[0] + VCM, vint[-1] + VCM)
    assert absolute == pytest.approx(about_vcm, abs=1e-12)
    assert about_vcm == pytest.approx(-0.041, abs=1e-9)


def test_start_state_drops_out():
    bits_a, vint_a = ideal_modulator(0.075, CYCLES, vint0=0.0)
    bits_b, vint_b = ideal_modulator(0.075, CYCLES, vint0=0.1)
    density_a = equivalent_density(bits_a, vint_a[0], vint_a[-1])
    density_b = equivalent_density(bits_b, vint_b[0], vint_b[-1])
    assert 200 * abs(density_a - density_b) < 0.02
    assert density_a == pytest.approx(0.625, abs=1e-6)


def test_short_record_is_exact():
    bits, vint = ideal_modulator(0.0123, 37, vint0=-0.17)
    assert equivalent_input(bits, vint[0], vint[-1]) == pytest.approx(0.0123, abs=1e-9)
    assert abs(FULL_SCALE * np.mean(2.0 * bits - 1.0) - 0.0123) > 1e-3


def test_offset_of_3_mv_reads_one_percent():
    assert density_error_pct_fs(0.5, (1 + 0.003 / FULL_SCALE) / 2) == pytest.approx(1.0, abs=1e-9)

    bits, vint = ideal_modulator(0.0, CYCLES, offset=3e-3)
    offset = equivalent_input(bits, vint[0], vint[-1])
    assert offset == pytest.approx(3e-3, abs=0.1e-3)
    error = density_error_pct_fs(0.5, equivalent_density(bits, vint[0], vint[-1]))
    assert error == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("u", [0.02, 0.075, 0.2])
def test_input_sign_sets_density_direction(u):
    rising, vint_r = ideal_modulator(u, CYCLES)
    falling, vint_f = ideal_modulator(-u, CYCLES)
    assert ones_density(rising) > 0.5 > ones_density(falling)
    assert equivalent_input(rising, vint_r[0], vint_r[-1]) == pytest.approx(u, abs=1e-6)
    assert equivalent_input(falling, vint_f[0], vint_f[-1]) == pytest.approx(-u, abs=1e-6)


def test_density_error_is_symmetric():
    assert density_error_pct_fs(0.625, 0.62) == pytest.approx(1.0)
    assert density_error_pct_fs(0.62, 0.625) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.0, np.nan, 1.0], [[0, 1], [1, 0]]])
def test_bad_bits_are_refused(bits):
    with pytest.raises(ValueError):
        ones_density(bits)
    with pytest.raises(ValueError):
        equivalent_input(bits, 0.0, 0.0)


def test_nan_state_is_refused():
    with pytest.raises(ValueError):
        equivalent_input([0, 1, 1], 0.0, np.nan)


def test_density_outside_range_is_refused():
    with pytest.raises(ValueError):
        density_error_pct_fs(1.2, 0.5)


def test_bad_modulator_input_is_refused():
    with pytest.raises(ValueError):
        ideal_modulator(np.zeros(10), 12)
    with pytest.raises(ValueError):
        ideal_modulator(0.0, 0)
