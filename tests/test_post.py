# ============================================================================
# test_post.py   Bench post scripts on synthetic records
# ============================================================================

import numpy as np
import pytest

from flaxsig import ideal_modulator, ones_density
from flaxsig.post import FS, PERIOD, decisions, integrator_step, spectrum
from flaxsig.spectrum import shaped_sndr

VDD = 1.2
T0 = 150e-9


def write_record(path, t, *columns):
    rows = [value for column in columns for value in (t, column)]
    np.savetxt(path, np.column_stack(rows))


def loop_record(path, u, cycles, vint0=0.02, step=0.05e-9):
    """A record of vint, p1 and q from the ideal loop, one strobe a period."""
    bits, vint = ideal_modulator(u, cycles, vint0=vint0)
    t = np.arange(0.0, T0 + (cycles + 1) * PERIOD, step)
    k = np.floor((t - T0) / PERIOD).astype(int)
    phase = (t - T0) - k * PERIOD
    p1 = np.where((k >= 0) & (phase < PERIOD / 2), VDD, 0.0)

    # q follows the decision 1 ns after the strobe, vint moves in phase 2
    decided = np.clip(np.where(phase >= 1e-9, k, k - 1), -1, cycles - 1)
    q = np.where(decided >= 0, VDD * bits[np.maximum(decided, 0)], 0.0)
    settled = np.clip(np.where(phase >= PERIOD / 2, k + 1, k), 0, cycles)
    v = 0.6 + vint[settled]
    write_record(path, t, v, p1, q)
    return bits, vint


def test_decisions_match_the_loop(tmp_path):
    bits, vint = loop_record(tmp_path / "modulator.txt", 0.075, 80)
    got, vint_at = decisions(tmp_path, "modulator.txt", VDD, T0 + 15.5 * PERIOD, 64)
    np.testing.assert_array_equal(got, bits[16:80])
    np.testing.assert_allclose(vint_at, 0.6 + vint[16:81], atol=1e-9)
    assert ones_density(got) == pytest.approx(np.mean(bits[16:80]))


def test_decisions_count_from_the_first_strobe_after_the_start(tmp_path):
    bits, _ = loop_record(tmp_path / "offset.txt", -0.03, 40)
    early, _ = decisions(tmp_path, "offset.txt", VDD, T0 - 1e-9, 20)
    late, _ = decisions(tmp_path, "offset.txt", VDD, T0 + 4.5 * PERIOD, 20)
    np.testing.assert_array_equal(early, bits[:20])
    np.testing.assert_array_equal(late, bits[5:25])


def test_decisions_refuse_a_short_record(tmp_path):
    loop_record(tmp_path / "offset.txt", 0.0, 30)
    with pytest.raises(ValueError):
        decisions(tmp_path, "offset.txt", VDD, T0 + 15.5 * PERIOD, 64)


def test_decisions_refuse_a_missing_record(tmp_path):
    with pytest.raises(ValueError):
        decisions(tmp_path, "modulator.txt", VDD, T0, 16)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def tone_record(path, in_band=0.0):
    """1041 cycles of the ideal loop with the bench tone, and the 1024 counted bits."""
    k = np.arange(1041)
    u = 0.15 * np.sin(2 * np.pi * 5 * k / 1024) + in_band * np.sin(2 * np.pi * 3 * k / 1024)
    bits, _ = loop_record(path, u, 1041, step=0.25e-9)
    return bits[16:1040]


def test_spectrum_reports_the_fitted_figure(tmp_path, capsys):
    bits = tone_record(tmp_path / "spectrum.txt")
    spectrum(tmp_path, VDD, T0 + 15.5 * PERIOD, 1024, 5)
    got = figures(capsys)
    expected = shaped_sndr(bits, FS, 500e3, 5 * FS / 1024)

    assert set(got) == {"sndr_db", "sndr_raw_db", "snr_db", "raw_over_fit_db", "loop_margin"}
    assert got["loop_margin"] == pytest.approx(expected.loop_margin, rel=1e-5, abs=1e-6)
    assert got["sndr_db"] == pytest.approx(expected.sndr_db, rel=1e-5)
    assert got["sndr_raw_db"] == pytest.approx(expected.sndr_raw_db, rel=1e-5)
    assert got["snr_db"] == pytest.approx(expected.snr_db, rel=1e-5)
    assert got["raw_over_fit_db"] == pytest.approx(expected.raw_over_fit_db, rel=1e-5, abs=1e-5)
    assert 47.0 < got["sndr_db"] < 52.0


def test_spectrum_refuses_an_in_band_tone(tmp_path, capsys):
    tone_record(tmp_path / "spectrum.txt", in_band=5e-3)
    with pytest.raises(ValueError, match=r"sndr_raw_db = .*sndr_db = "):
        spectrum(tmp_path, VDD, T0 + 15.5 * PERIOD, 1024, 5)
    assert "sndr_db" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Integrator step
# ----------------------------------------------------------------------------

def held_steps(path, tau_fall, tau_rise):
    """Two held phases: -0.3 V with tau_fall, then +0.3 V with tau_rise."""
    t = np.arange(0.0, 120e-9, 0.02e-9)
    p2 = np.where(((t > 10e-9) & (t < 55e-9)) | (t > 70e-9), VDD, 0.0)
    v = np.full(t.size, 0.75)
    fall = (t > 10e-9) & (t < 70e-9)
    v[fall] = 0.45 + 0.3 * np.exp(-(t[fall] - 10e-9) / tau_fall)
    rise = t >= 70e-9
    v[rise] = 0.75 - 0.3 * np.exp(-(t[rise] - 70e-9) / tau_rise)
    write_record(path, t, v, p2)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("tau_fall, tau_rise", [(1.0e-9, 1.6e-9), (1.6e-9, 1.0e-9)])
def test_integrator_step_reports_the_worse_step(tmp_path, capsys, tau_fall, tau_rise):
    held_steps(tmp_path / "integrator_step.txt", tau_fall, tau_rise)
    integrator_step(tmp_path, VDD)
    got = figures(capsys)
    assert got["settle_ns"] == pytest.approx(1.6 * np.log(100), abs=0.05)
    assert got["settle_fall_ns"] == pytest.approx(tau_fall * 1e9 * np.log(100), abs=0.05)
    assert got["settle_rise_ns"] == pytest.approx(tau_rise * 1e9 * np.log(100), abs=0.05)
    assert got["step_fall_mv"] == pytest.approx(-300, abs=3)
    assert got["step_rise_mv"] == pytest.approx(300, abs=3)


@pytest.mark.parametrize("fall, rise", [(-0.3, 0.01), (-0.01, 0.3), (-0.3, -0.3)])
def test_integrator_step_refuses_a_step_that_is_not_the_largest(tmp_path, fall, rise):
    t = np.arange(0.0, 120e-9, 0.02e-9)
    p2 = np.where(((t > 10e-9) & (t < 55e-9)) | (t > 70e-9), VDD, 0.0)
    v = np.full(t.size, 0.75)
    first = (t > 10e-9) & (t < 70e-9)
    v[first] = 0.75 + fall * (1 - np.exp(-(t[first] - 10e-9) / 1e-9))
    second = t >= 70e-9
    v[second] = 0.75 + fall + rise * (1 - np.exp(-(t[second] - 70e-9) / 1e-9))
    write_record(tmp_path / "integrator_step.txt", t, v, p2)
    with pytest.raises(ValueError, match="not one rise and one fall"):
        integrator_step(tmp_path, VDD)


def test_integrator_step_refuses_a_single_phase(tmp_path):
    t = np.arange(0.0, 60e-9, 0.02e-9)
    write_record(tmp_path / "integrator_step.txt", t, np.full(t.size, 0.6),
                 np.where(t > 10e-9, VDD, 0.0))
    with pytest.raises(ValueError):
        integrator_step(tmp_path, VDD)


# ----------------------------------------------------------------------------
# Zero and pole of the OTA
# ----------------------------------------------------------------------------

def write_nodes(path, vx, vz, vout, vid):
    from test_zeropole import FREQ
    columns = []
    for v in (vx, vz, vout, vid, np.zeros_like(vid)):
        columns += [FREQ, v.real, v.imag]
    np.savetxt(path, np.column_stack(columns))


def test_ota_ac_prints_the_zero_of_a_miller_stage(tmp_path, capsys):
    from test_zeropole import PARTS, nodes
    from flaxsig.post import ota_ac
    write_nodes(tmp_path / "ota_ac_nodes.txt", *nodes(**PARTS))
    ota_ac(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"zero_mhz", "pole_mhz", "zero_pole_ratio", "rz_gm6", "rz_gm6_technique"}


def test_ota_ac_leaves_out_the_zero_of_an_unphysical_fit(tmp_path, capsys):
    # out of the wrong sign fits a negative capacitance: no zero figure, so
    # that the zero row fails as unmeasured, and no error, so that the
    # deck's phase margin of the same run stands
    from test_zeropole import PARTS, nodes
    from flaxsig.post import ota_ac
    vx, vz, vout, vid = nodes(**PARTS)
    write_nodes(tmp_path / "ota_ac_nodes.txt", vx, vz, -vout, vid)
    ota_ac(tmp_path)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "negative resistance or capacitance" in captured.err


def test_ota_ac_without_its_record_fails(tmp_path):
    from flaxsig.post import ota_ac
    with pytest.raises(ValueError, match="no such file"):
        ota_ac(tmp_path)
    (tmp_path / "ota_ac_nodes.txt").write_text("1 2 3\n")
    with pytest.raises(ValueError, match="columns"):
        ota_ac(tmp_path)
