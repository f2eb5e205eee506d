# ============================================================================
# test_zeropole.py   Compensation zero and output pole fit
# ============================================================================

import numpy as np
import pytest

from flaxsig.zeropole import technique_rz_gm6, zero_pole

FREQ = np.array([2e6, 5e6, 10e6, 20e6, 50e6, 100e6])
PARTS = dict(gm6=5e-3, rz=800.0, cc=0.35e-12, c_x=0.15e-12, c_out=0.45e-12,
             g_out=1e-4, g_x=1e-6, gm1=1e-3)


def nodes(freq=FREQ, gm6=5e-3, rz=800.0, cc=0.35e-12, c_x=0.15e-12,
          c_out=0.45e-12, g_out=1e-4, g_x=1e-6, gm1=1e-3):
    """Solve x, z and out of the small-signal second stage for v_id = 1."""
    result = []
    for s in 2j * np.pi * np.asarray(freq):
        gz, yc = 1.0 / rz, s * cc
        matrix = np.array([[g_x + s * c_x + gz, -gz, 0.0],
                           [-gz, gz + yc, -yc],
                           [gm6, -yc, g_out + s * c_out + yc]])
        result.append(np.linalg.solve(matrix, np.array([gm1, 0.0, 0.0])))
    vx, vz, vout = np.array(result).T
    return vx, vz, vout, np.ones_like(vx)


def expected(gm6, rz, cc, c_x, c_out, **_):
    zero = 1.0 / (cc * (rz - 1.0 / gm6))
    pole = gm6 * cc / (c_x * cc + c_x * c_out + cc * c_out)
    return zero / (2 * np.pi), pole / (2 * np.pi)


# ----------------------------------------------------------------------------
# Known circuits
# ----------------------------------------------------------------------------

def test_recovers_zero_and_pole():
    result = zero_pole(FREQ, *nodes(**PARTS))
    zero, pole = expected(**PARTS)
    assert result.zero_hz == pytest.approx(zero, rel=1e-6)
    assert result.pole_hz == pytest.approx(pole, rel=1e-6)
    assert result.rz_gm6 == pytest.approx(4.0, rel=1e-6)
    assert result.c_x_per_cc == pytest.approx(0.15 / 0.35, rel=1e-6)
    assert result.c_out_per_cc == pytest.approx(0.45 / 0.35, rel=1e-6)


def test_technique_puts_zero_on_pole():
    target = technique_rz_gm6(0.45 / 0.35, 0.15 / 0.35)
    parts = dict(PARTS, rz=target / PARTS["gm6"])
    assert zero_pole(FREQ, *nodes(**parts)).ratio == pytest.approx(1.0, rel=1e-6)


def test_technique_without_c_x_is_textbook():
    assert technique_rz_gm6(0.4 / 0.3, 0.0) == pytest.approx(1 + 0.4 / 0.3)


def test_double_rz_moves_zero_down():
    single = zero_pole(FREQ, *nodes(**PARTS))
    double = zero_pole(FREQ, *nodes(**dict(PARTS, rz=1600.0)))
    # Rz gm6 of 4 and 8 put the zero at 1/(3 tau) and 1/(7 tau) of Cc/gm6
    assert double.zero_hz / single.zero_hz == pytest.approx(3.0 / 7.0, rel=1e-6)
    assert double.pole_hz == pytest.approx(single.pole_hz, rel=1e-6)


def test_independent_of_first_stage():
    weak = zero_pole(FREQ, *nodes(**dict(PARTS, gm1=0.3e-3, g_x=1e-5)))
    assert weak.ratio == pytest.approx(zero_pole(FREQ, *nodes(**PARTS)).ratio, rel=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_swapped_out_sign_fails():
    vx, vz, vout, vid = nodes(**PARTS)
    with pytest.raises(ValueError):
        zero_pole(FREQ, vx, vz, -vout, vid)


def test_rz_below_one_over_gm6_gives_right_half_plane_zero():
    # Rz gm6 = 0.5 puts the zero at -2 gm6/Cc, in the right half plane
    result = zero_pole(FREQ, *nodes(**dict(PARTS, rz=100.0)))
    assert result.zero_hz == pytest.approx(-2 * PARTS["gm6"] / PARTS["cc"] / (2 * np.pi), rel=1e-6)
    assert result.ratio < 0.0


def test_too_few_frequencies_fail():
    vx, vz, vout, vid = nodes(**PARTS)
    with pytest.raises(ValueError):
        zero_pole(FREQ[:2], vx[:2], vz[:2], vout[:2], vid[:2])


def test_unequal_lengths_fail():
    vx, vz, vout, vid = nodes(**PARTS)
    with pytest.raises(ValueError):
        zero_pole(FREQ, vx[:-1], vz, vout, vid)


def test_nan_fails():
    vx, vz, vout, vid = nodes(**PARTS)
    vz = vz.copy()
    vz[2] = np.nan
    with pytest.raises(ValueError):
        zero_pole(FREQ, vx, vz, vout, vid)
