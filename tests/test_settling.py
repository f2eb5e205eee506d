# ============================================================================
# test_settling.py   Integrator step settling time checks
# ============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from flaxsig import settle_time, worst_settle_time

NS      = 1e-9
T_START = 2 * NS
STEP_DT = 5e-12


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def step_record(response, length=40 * NS, v0=0.0, amplitude=1.0):
    """Sample v0 + amplitude*response(t - T_START) on a 5 ps grid, flat before T_START."""
    t = np.arange(0.0, T_START + length + STEP_DT / 2, STEP_DT)
    elapsed = np.clip(t - T_START, 0.0, None)
    return t, v0 + amplitude * response(elapsed)


def exponential(tau):
    return lambda elapsed: 1.0 - np.exp(-elapsed / tau)


def doublet(elapsed):
    return 1.0 - 0.97 * np.exp(-elapsed / (0.5 * NS)) - 0.03 * np.exp(-elapsed / (5 * NS))


ZETA  = 0.25
OMEGA = 2 * math.pi * 200e6


def underdamped(elapsed):
    damped = OMEGA * math.sqrt(1 - ZETA ** 2)
    envelope = np.exp(-ZETA * OMEGA * elapsed)
    return 1.0 - envelope * (np.cos(damped * elapsed)
                             + ZETA / math.sqrt(1 - ZETA ** 2) * np.sin(damped * elapsed))


def analytic_final(response, length=40 * NS, window=2 * NS):
    area, _ = quad(response, length - window, length, epsabs=1e-15)
    return area / window


def analytic_last_exit(response, tol=0.01, length=40 * NS):
    """Last time |response - v_final| leaves tol*|step|, from the analytic response."""
    final = analytic_final(response, length)
    band = tol * abs(final - response(0.0))
    excess = lambda elapsed: abs(response(elapsed) - final) - band
    grid = np.arange(0.0, 30 * NS, 1e-13)
    outside = np.flatnonzero(np.abs(response(grid) - final) > band)
    last = outside[-1]
    return brentq(excess, grid[last], grid[last + 1], xtol=1e-16)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_exponential_step_reads_tau_ln_100():
    t, v = step_record(exponential(1.6 * NS))
    assert 1.6 * NS * math.log(100) == pytest.approx(7.37 * NS, abs=0.01 * NS)
    assert settle_time(t, v, T_START) == pytest.approx(7.37 * NS, abs=0.05 * NS)


def test_short_record_has_no_final_value():
    t, v = step_record(exponential(1.6 * NS), length=7.4 * NS)
    with pytest.raises(ValueError, match="final value"):
        settle_time(t, v, T_START)


def test_doublet_reads_the_slow_tail():
    t, v = step_record(doublet)
    expected = analytic_last_exit(doublet)
    fast_only = 0.5 * NS * math.log(97)

    assert expected == pytest.approx(5 * NS * math.log(3), abs=0.02 * NS)
    assert settle_time(t, v, T_START) == pytest.approx(expected, abs=0.02 * NS)
    assert settle_time(t, v, T_START) > fast_only + 2 * NS


def test_ringing_reads_the_last_exit():
    t, v = step_record(underdamped)
    expected = analytic_last_exit(underdamped)
    first_entry = brentq(lambda elapsed: underdamped(elapsed) - 0.99, 0.0, 1.5 * NS)

    measured = settle_time(t, v, T_START)
    assert measured == pytest.approx(expected, abs=0.02 * NS)
    assert measured > first_entry + 5 * NS


def test_step_starts_from_the_value_at_t_start():
    t, v = step_record(exponential(1.6 * NS), v0=0.5, amplitude=0.5)
    before = t < T_START
    v[before] = 0.5 * t[before] / T_START
    assert settle_time(t, v, T_START) == pytest.approx(7.37 * NS, abs=0.05 * NS)


def test_negative_step_reads_as_positive():
    t, rising = step_record(exponential(1.6 * NS), v0=0.4, amplitude=0.3)
    _, falling = step_record(exponential(1.6 * NS), v0=0.8, amplitude=-0.3)
    assert settle_time(t, falling, T_START) == pytest.approx(settle_time(t, rising, T_START),
                                                             abs=1e-3 * NS)
    assert settle_time(t, falling, T_START) == pytest.approx(7.37 * NS, abs=0.05 * NS)


def test_worst_of_two_polarities_in_either_order():
    t, quick = step_record(exponential(1.0 * NS))
    _, slow = step_record(exponential(1.6 * NS), v0=1.0, amplitude=-1.0)
    records = [(t, quick, T_START), (t, slow, T_START)]

    expected = 1.6 * NS * math.log(100)
    assert worst_settle_time(records) == pytest.approx(expected, abs=0.05 * NS)
    assert worst_settle_time(records[::-1]) == pytest.approx(expected, abs=0.05 * NS)
    assert settle_time(t, quick, T_START) == pytest.approx(1.0 * NS * math.log(100), abs=0.05 * NS)


# ----------------------------------------------------------------------------
# Rejected records
# ----------------------------------------------------------------------------

def test_drifting_end_is_not_settled():
    t, v = step_record(exponential(1.6 * NS))
    v = v + 5e6 * np.clip(t - T_START, 0.0, None)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, v, T_START)


def test_tiny_step_is_refused():
    t, v = step_record(exponential(1.6 * NS), amplitude=0.5e-3)
    with pytest.raises(ValueError, match="below"):
        settle_time(t, v, T_START)


def test_nan_is_refused():
    t, v = step_record(exponential(1.6 * NS))
    v[100] = np.nan
    with pytest.raises(ValueError):
        settle_time(t, v, T_START)


def test_time_must_increase():
    t, v = step_record(exponential(1.6 * NS))
    t[200] = t[199]
    with pytest.raises(ValueError, match="increase"):
        settle_time(t, v, T_START)


def test_t_start_outside_record_is_refused():
    t, v = step_record(exponential(1.6 * NS))
    with pytest.raises(ValueError):
        settle_time(t, v, t[-1] + 1 * NS)


def test_no_records_is_refused():
    with pytest.raises(ValueError):
        worst_settle_time([])
