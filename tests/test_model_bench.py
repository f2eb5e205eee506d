# ============================================================================
# test_model_bench.py   Parameter extraction of the model bench
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from flaxsig.model_bench import (COUNTED, DC_INPUT, FIRST, OFFSET_FIRST, OFFSET_RUN, STARTUP_MV,
                                 SimulationError, comparator_threshold, effective_tau, printed, ramped_state,
                                 settling_error, step_parameters, swing_limits, ota_gain_table)

VDD    = 1.2
PERIOD = 15.625e-9
ROOT   = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Gain table and swing
# ----------------------------------------------------------------------------

GAIN_LOG = """
ota_gain -0.20 3.5
some other line = 4
ota_gain 0.00 1000
ota_gain 0.20 1.5
ota_gain -0.10 800
ota_gain 0.10 600
"""


def test_gain_table_is_read_and_sorted():
    table = ota_gain_table(GAIN_LOG)
    assert table == [(-0.2, 3.5), (-0.1, 800.0), (0.0, 1000.0), (0.1, 600.0), (0.2, 1.5)]


def test_swing_stops_where_the_gain_falls_under_the_floor():
    table = ota_gain_table(GAIN_LOG)
    assert swing_limits(table) == (-0.2, 0.1)
    assert swing_limits(table, floor=4.0) == (-0.1, 0.1)


def test_swing_is_the_same_for_the_mirrored_table():
    table = [(-level, gain) for level, gain in ota_gain_table(GAIN_LOG)]
    assert swing_limits(sorted(table)) == (-0.1, 0.2)


@pytest.mark.parametrize("text", [
    "", "ota_gain 0.0 100\nota_gain 0.1 90",
    "ota_gain 0.0 100\nota_gain 0.1 90\nota_gain 0.2",
    "ota_gain 0.0 100\nota_gain 0.1 -90\nota_gain 0.2 50",
    "ota_gain 0.0 100\nota_gain 0.1 nan\nota_gain 0.2 50",
])
def test_garbled_gain_tables_fail(text):
    with pytest.raises(ValueError):
        ota_gain_table(text)


def test_a_dead_amplifier_has_no_swing():
    with pytest.raises(ValueError):
        swing_limits([(-0.1, 1.0), (0.0, 1.5), (0.1, 1.0)])


# ----------------------------------------------------------------------------
# Comparator threshold
# ----------------------------------------------------------------------------

def comparator_record(up, down, span=3e-3, strobes=96, first=150e-9):
    """Ramp up and down with an ideal comparator of known thresholds."""
    t = np.arange(0.0, first + (strobes + 1) * PERIOD, 20e-12)
    ramp = np.interp(t, [0, first, first + strobes / 2 * PERIOD, first + strobes * PERIOD],
                     [-span, -span, span, -span])
    clk = np.where(((t - first) % PERIOD < PERIOD / 2) & (t >= first), VDD, 0.0)
    q = np.zeros_like(t)
    state = 0
    rises = first + PERIOD * np.arange(strobes + 1)
    for rise in rises:
        level = np.interp(rise - 0.2e-9, t, ramp)
        state = int(level > (down if state else up))
        q[t >= rise + 1e-9] = state * VDD
    inn = np.full_like(t, 0.6)
    return t, inn + ramp, inn, clk, q


@pytest.mark.parametrize("up, down", [(0.4e-3, 0.0), (1.0e-3, -0.5e-3), (-0.3e-3, -0.3e-3),
                                      (-0.2e-3, 0.6e-3)])
def test_comparator_threshold_known_answers(up, down):
    offset, hysteresis = comparator_threshold(*comparator_record(up, down), VDD)
    step = 6e-3 / 48
    assert offset == pytest.approx((up + down) / 2, abs=step)
    assert hysteresis == pytest.approx(up - down, abs=step)


def test_comparator_that_never_flips_fails():
    with pytest.raises(ValueError):
        comparator_threshold(*comparator_record(5e-3, 5e-3), VDD)


# ----------------------------------------------------------------------------
# Settling law and held steps
# ----------------------------------------------------------------------------

def test_settling_law_cases():
    assert settling_error(0.1, 1e-9, 1e9, 5e-9) == pytest.approx(0.1 * math.exp(-5), rel=1e-12)
    slewing = 0.3 / 1e8 - 1e-9
    assert settling_error(0.3, 1e-9, 1e8, 7e-9) == pytest.approx(
        1e8 * 1e-9 * math.exp(-(7e-9 - slewing) / 1e-9), rel=1e-12)
    assert settling_error(0.3, 1e-9, 1e7, 7e-9) == pytest.approx(0.3 - 0.07, rel=1e-12)
    assert settling_error(-0.1, 1e-9, 1e9, 5e-9) == pytest.approx(0.1 * math.exp(-5), rel=1e-12)
    assert settling_error(0.1, 0.0, 1e9, 5e-9) == 0.0


@pytest.mark.parametrize("slew", [1e9, 1e8])
def test_effective_tau_inverts_the_law(slew):
    tau = effective_tau(0.3, slew, 7e-9, settling_error(0.3, 1.5e-9, slew, 7e-9))
    assert tau == pytest.approx(1.5e-9, rel=1e-6)


def test_effective_tau_refuses_impossible_errors():
    for error in (0.0, 0.3, 0.4):
        with pytest.raises(ValueError):
            effective_tau(0.3, 1e9, 7e-9, error)


def step_record(tau, slew, width=7.5e-9, gain=0.5, hold=42e-9):
    """Regular cycles, then two held phase-2 steps of -0.3 V and +0.3 V.

    vint starts to move 20 ps after the rise of p2, as behind S4.
    """
    dt = 10e-12
    edges, t_now = [], 150e-9
    for _ in range(6):
        edges.append((t_now, t_now + width))
        t_now += PERIOD
    edges.append((t_now, t_now + hold))
    t_now += hold + PERIOD / 2
    edges.append((t_now, t_now + hold))
    t = np.arange(0.0, t_now + hold + 5e-9, dt)
    p2 = np.zeros_like(t)
    for rise, fall in edges:
        p2[(t >= rise) & (t < fall)] = VDD
    vint = np.full_like(t, 0.6)
    level = 0.6
    for (rise, fall), drive in zip(edges[-2:], (-0.6, 0.6)):
        step = gain * drive
        after = t >= rise + 20e-12
        elapsed = t[after] - rise - 20e-12
        size = abs(step)
        slewing = max(size / slew - tau, 0.0)
        moved = np.where(elapsed < slewing, slew * elapsed,
                         size - (size - slew * slewing) * np.exp(-(elapsed - slewing) / tau))
        vint[after] = level + math.copysign(1.0, step) * moved
        level += step
    return t, vint, p2


@pytest.mark.parametrize("tau, slew", [(1.5e-9, 1e9), (1.0e-9, 1.2e8)])
def test_step_parameters_known_answers(tau, slew):
    found = step_parameters(*step_record(tau, slew), VDD)
    assert found["t_settle"] == pytest.approx(7.5e-9, abs=20e-12)
    assert found["gain"] == pytest.approx(0.5, rel=2e-3)
    assert found["slew"] == pytest.approx(min(slew, 0.3 / tau), rel=0.05)
    expected = settling_error(0.3, tau, slew, 7.5e-9 - 20e-12) / 0.3
    assert found["error"] == pytest.approx(expected, rel=0.05)


def test_step_record_without_held_steps_fails():
    t, vint, p2 = step_record(1e-9, 1e9)
    keep = t < 200e-9
    with pytest.raises(ValueError):
        step_parameters(t[keep], vint[keep], p2[keep], VDD)


# ----------------------------------------------------------------------------
# Noise and printed figures
# ----------------------------------------------------------------------------

NOISE_LOG = """
noise_edge_hz = 3.2E+07
noise_band_low_hz = 1000
noise_band_high_hz = 500000
noise_startup_mv = 0.0003
noise_sample_v = 3e-4
noise_phase2_mv = 0.0002
noise_transfer_v = 1.5e-3
noise_ota_band_v = 3e-5
noise_ota_edge_v_rthz = 6e-9
"""


def test_printed_figure():
    assert printed("a = 1\nnoise_sample_v = 2.5e-4\n", "noise_sample_v") == 2.5e-4
    for text in ("", "noise_sample_v = \n", "noise_sample_v = 1\nnoise_sample_v = 2\n"):
        with pytest.raises(ValueError):
            printed(text, "noise_sample_v")


def test_operating_point_away_from_the_ramped_state_fails():
    assert ramped_state("gain_startup_mv = 0.002\n", "gain_startup_mv") == 0.002
    assert ramped_state(f"noise_startup_mv = {STARTUP_MV}\n", "noise_startup_mv") == STARTUP_MV
    with pytest.raises(SimulationError, match="not the ramped state"):
        ramped_state("noise_startup_mv = 10.5\n", "noise_startup_mv")
    for text in ("", "gain_startup_mv = nan\n", "gain_startup_mv = 1\ngain_startup_mv = 2\n"):
        with pytest.raises(ValueError):
            ramped_state(text, "gain_startup_mv")


# ----------------------------------------------------------------------------
# Decks that the bench runs
# ----------------------------------------------------------------------------

def test_gain_and_noise_decks_print_their_ramped_state():
    for deck, key in (("benches/model/ota_gain.sp", "gain_startup_mv"),
                      ("benches/model/noise.sp", "noise_startup_mv")):
        text = (ROOT / deck).read_text()
        assert "tran 1n 400n uic" in text and f'echo "{key} = $&{key}"' in text, deck
        # the check must come before the first small-signal analysis
        analyses = [text.index(a) for a in ("ac lin", "noise v(") if a in text]
        assert analyses and text.index(f"let {key}") < min(analyses), deck


def test_noise_deck_prints_every_figure_of_the_estimate():
    text = (ROOT / "benches/model/noise.sp").read_text()
    for line in NOISE_LOG.split():
        if line.startswith("noise_"):
            assert f'echo "{line} = $&' in text, line

SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_param(path, name):
    """The value of a plain numeric .param of a deck, with its scale letter."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == ".param" and fields[1] == name and fields[2] == "=":
            value = fields[3]
            if value[-1] in SCALE:
                return float(value[:-1]) * SCALE[value[-1]]
            return float(value)
    raise ValueError(f"no .param {name} in {path}")


def test_transistor_deck_runs_at_the_model_input():
    assert deck_param(ROOT / "benches/modulator.sp", "vin_dc") == pytest.approx(DC_INPUT, abs=1e-12)


def test_decks_hold_the_counted_cycles():
    # a strobe follows each clock edge from t0 on; the bench reads the
    # strobes after FIRST, one more than it counts
    for deck, first, counted in (("benches/modulator.sp", FIRST, COUNTED),
                                 ("benches/offset.sp", OFFSET_FIRST, OFFSET_RUN)):
        t0 = deck_param(ROOT / deck, "t0")
        cycles = deck_param(ROOT / deck, "cycles")
        after_first = cycles - math.ceil((first - t0) / PERIOD)
        assert after_first >= counted + 1, deck


def test_missing_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param cycles = 10\n")
    with pytest.raises(ValueError):
        deck_param(deck, "vin_dc")
