# ============================================================================
# test_records.py   wrdata reading, sampling and bit decision checks
# ============================================================================

import numpy as np
import pytest

from flaxsig import bits_from_q, crossings, read_wrdata, sample


def write_columns(path, columns, header=None):
    """Write columns in the wrdata layout, one space and %.8e per value."""
    lines = [" " + "  ".join(f"{name:<14}" for name in header)] if header else []
    for row in np.column_stack(columns):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


TIME  = np.linspace(0.0, 20e-9, 41)
RAMP  = 0.6 + 0.01 * np.sin(TIME / 3e-9)
CLOCK = np.where((TIME // 5e-9) % 2, 1.2, 0.0)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_two_columns_round_trip(tmp_path):
    path = write_columns(tmp_path / "vint.txt", [TIME, RAMP])
    record = read_wrdata(path)
    assert record.values.shape == (TIME.size, 1)
    np.testing.assert_allclose(record.time, TIME, rtol=1e-8, atol=1e-20)
    np.testing.assert_allclose(record.values[:, 0], RAMP, rtol=1e-8)
    assert record.names == ()


def test_pairs_with_header(tmp_path):
    path = write_columns(tmp_path / "pairs.txt", [TIME, RAMP, TIME, CLOCK],
                         header=["time", "v(vint)", "time", "v(q)"])
    record = read_wrdata(path)
    assert record.names == ("v(vint)", "v(q)")
    np.testing.assert_allclose(record.values[:, 1], CLOCK, atol=1e-12)
    np.testing.assert_allclose(record.values[:, 0], RAMP, rtol=1e-8)


def test_single_scale(tmp_path):
    path = write_columns(tmp_path / "single.txt", [TIME, RAMP, CLOCK],
                         header=["time", "v(vint)", "v(q)"])
    record = read_wrdata(path, single_scale=True)
    assert record.names == ("v(vint)", "v(q)")
    assert record.values.shape == (TIME.size, 2)
    with pytest.raises(ValueError, match="pairs"):
        read_wrdata(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n", " time  v(vint)\n"])
def test_empty_file_is_refused(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:10] + ["Error: no such vector v(vint)"] + lines[10:],
    lambda lines: lines[:10] + [lines[10].split()[0]] + lines[11:],
    lambda lines: lines[:10] + [lines[10].split()[0] + " nan"] + lines[11:],
    lambda lines: ["Error: no such vector v(vint)"] + lines,
    lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:],
    lambda lines: lines[:1],
])
def test_garbled_file_is_refused(tmp_path, garble):
    lines = write_columns(tmp_path / "good.txt", [TIME, RAMP]).read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_equal_times_keep_the_last_row(tmp_path):
    lines = write_columns(tmp_path / "good.txt", [TIME, RAMP]).read_text().splitlines()
    repeated = lines[10].split()[0] + " 123.0"
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join(lines[:11] + [repeated] + lines[11:]) + "\n")
    record = read_wrdata(path)
    assert record.time.size == len(lines)
    np.testing.assert_array_equal(record.time, read_wrdata(tmp_path / "good.txt").time)
    assert record.values[10, 0] == 123.0


def test_unequal_time_columns_are_refused(tmp_path):
    path = write_columns(tmp_path / "pairs.txt", [TIME, RAMP, TIME * 1.001, CLOCK])
    with pytest.raises(ValueError, match="time columns"):
        read_wrdata(path)


# ----------------------------------------------------------------------------
# Sampling and decisions
# ----------------------------------------------------------------------------

def test_sample_interpolates_linearly():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    np.testing.assert_allclose(sample(t, v, [0.25e-9, 2e-9, 3e-9]), [0.25, 0.0, -1.0], atol=1e-12)


def test_sample_outside_record_is_refused():
    with pytest.raises(ValueError, match="outside"):
        sample(TIME, RAMP, [TIME[-1] + 1e-12])
    with pytest.raises(ValueError):
        sample(TIME, RAMP, [np.nan])


def test_sample_refuses_bad_waveform():
    with pytest.raises(ValueError):
        sample(TIME[::-1], RAMP, [1e-9])
    with pytest.raises(ValueError):
        sample(TIME[:1], RAMP[:1], [0.0])


def test_bits_use_half_supply():
    t = np.arange(6) * 1e-9
    q = np.array([0.0, 1.2, 0.59, 0.61, 1.08, 0.02])
    np.testing.assert_array_equal(bits_from_q(t, q, t, vdd=1.2), [0, 1, 0, 1, 1, 0])
    np.testing.assert_array_equal(bits_from_q(t, q, t, vdd=1.08), [0, 1, 1, 1, 1, 0])


def test_bits_follow_strobe_instants():
    strobes = np.array([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9])
    np.testing.assert_array_equal(bits_from_q(TIME, CLOCK, strobes, vdd=1.2), [0, 1, 0, 1])
    with pytest.raises(ValueError):
        bits_from_q(TIME, CLOCK, strobes, vdd=0.0)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_rising_and_falling_edges_of_a_square_wave():
    t = 0.005 + 0.01 * np.arange(400)
    v = np.where(np.floor(t) % 2 == 1, 1.2, 0.0)
    rising = crossings(t, v, 0.6, rising=True)
    falling = crossings(t, v, 0.6, rising=False)
    np.testing.assert_allclose(rising, [1.0, 3.0], atol=1e-9)
    np.testing.assert_allclose(falling, [2.0], atol=1e-9)


def test_crossings_interpolates_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.6), [1.5])
    assert crossings(t, v, 0.6, rising=False).size == 0


def test_crossings_refuses_a_garbled_waveform():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# ----------------------------------------------------------------------------
# AC records
# ----------------------------------------------------------------------------

def write_ac(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_ac_triplets_round_trip(tmp_path):
    from flaxsig.records import read_ac_wrdata
    path = write_ac(tmp_path / "ac.txt", [[1e6, 1.0, -2.0, 1e6, 0.5, 0.25],
                                          [2e6, 3.0, 4.0, 2e6, -1.0, 0.0]])
    freq, values = read_ac_wrdata(path, 2)
    assert freq.tolist() == [1e6, 2e6]
    assert values[0].tolist() == [1 - 2j, 3 + 4j]
    assert values[1].tolist() == [0.5 + 0.25j, -1 + 0j]


def test_ac_unequal_frequency_columns_are_refused(tmp_path):
    from flaxsig.records import read_ac_wrdata
    path = write_ac(tmp_path / "ac.txt", [[1e6, 1.0, 0.0, 1.1e6, 1.0, 0.0]])
    with pytest.raises(ValueError, match="frequency columns differ"):
        read_ac_wrdata(path, 2)


def test_ac_wrong_vector_count_is_refused(tmp_path):
    from flaxsig.records import read_ac_wrdata
    path = write_ac(tmp_path / "ac.txt", [[1e6, 1.0, 0.0, 1e6, 1.0, 0.0]])
    with pytest.raises(ValueError, match="columns"):
        read_ac_wrdata(path, 3)


def test_ac_missing_and_garbled_are_refused(tmp_path):
    from flaxsig.records import read_ac_wrdata
    with pytest.raises(ValueError, match="no such file"):
        read_ac_wrdata(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 0.5 x\n")
    with pytest.raises(ValueError, match="non-numeric"):
        read_ac_wrdata(garbled, 1)
