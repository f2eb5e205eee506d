# ============================================================================
# test_loopgain.py   Loop gain and margins against known answers
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flaxsig.loopgain import margins, tian
from flaxsig.records import read_ac_wrdata

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The three records of tests/cases/loop_probe.sp."""
    # A missing simulator must fail these tests, never skip them.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("loop_probe")
    shutil.copy(CASES / "loop_probe.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "loop_probe.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, (reference,) = read_ac_wrdata(folder / "reference.txt", 1)
    _, (v_return, v_drive, _) = read_ac_wrdata(folder / "voltage.txt", 3)
    _, (_, _, i_probe) = read_ac_wrdata(folder / "current.txt", 3)
    return freq, reference, v_return, v_drive, i_probe


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def test_combined_injection_gives_the_return_ratio(probe):
    freq, reference, v_return, v_drive, i_probe = probe
    loop = tian(v_return, v_drive, i_probe)
    assert np.max(np.abs(loop / reference - 1)) < 1e-6


def test_voltage_injection_alone_is_off_by_the_input_capacitance(probe):
    _, reference, v_return, v_drive, _ = probe
    error = np.max(np.abs(-v_return / v_drive / reference - 1))
    assert 0.05 < error < 0.3


def test_silent_probe_is_refused():
    with pytest.raises(ValueError, match="injection"):
        tian([1.0], [0.0], [1.0])


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_margins_of_a_two_pole_loop():
    freq = np.logspace(3, 10, 2801)
    loop = two_pole(freq, 1000.0, 1e5, 1e8)
    ugb, margin = margins(freq, loop)
    # |T| = 1 where gain^2 = (1 + (f/p1)^2)(1 + (f/p2)^2), solved in f^2
    a, b, c = 1 / (1e5 * 1e8) ** 2, 1 / 1e5 ** 2 + 1 / 1e8 ** 2, 1 - 1000.0 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    assert ugb == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_margins_need_a_crossing_and_negative_feedback():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(ValueError, match="never falls"):
        margins(freq, two_pole(freq, 1000.0, 1e9, 1e10))
    with pytest.raises(ValueError, match="negative feedback"):
        margins(freq, -two_pole(freq, 1000.0, 1e4, 1e9))
