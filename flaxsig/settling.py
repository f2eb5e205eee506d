# ============================================================================
# settling.py   Integrator step settling time
# ============================================================================

import math

import numpy as np

from flaxsig.records import check_waveform

MIN_RECORD   = 30e-9
FINAL_WINDOW = 2e-9
MIN_STEP     = 1e-3


def settle_time(t, v, t_start, tol=0.01, min_record=MIN_RECORD,
                final_window=FINAL_WINDOW, min_step=MIN_STEP):
    """Return the settling time in seconds of one integrator step.

    t_start is the 50% rise of the integrating phase. The step runs from
    v_initial, the value at t_start, to v_final, the time-weighted mean of
    v over the last final_window of the record. The result is the time from
    t_start to the last instant at which |v - v_final| exceeds tol*|step|,
    found by linear interpolation between samples. Ringing therefore counts
    up to its last exit from the band, not its first entry.

    Raises ValueError for an invalid waveform (see check_waveform), a
    t_start outside the record, a record that ends less than min_record
    after t_start, a step smaller than min_step, or a final window over
    which v moves by more than tol*|step|/4 (not settled).
    """
    t, v = check_waveform(t, v)
    if not 0.0 < tol < 1.0:
        raise ValueError(f"tol must lie between 0 and 1, got {tol}")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start:.6g} s is outside the record")
    length = t[-1] - t_start
    if length < min_record:
        raise ValueError(f"record ends {length * 1e9:.3g} ns after t_start, at least "
                         f"{min_record * 1e9:.3g} ns is needed for a settled final value")

    # Final value
    window_start = t[-1] - final_window
    inside = t > window_start
    window_time = np.concatenate(([window_start], t[inside]))
    window_value = np.concatenate(([np.interp(window_start, t, v)], v[inside]))
    v_final = np.trapezoid(window_value, window_time) / final_window

    # Step and band
    v_initial = np.interp(t_start, t, v)
    step = v_final - v_initial
    if abs(step) < min_step:
        raise ValueError(f"step of {step * 1e3:.3g} mV is below {min_step * 1e3:.3g} mV")
    band = tol * abs(step)
    drift = window_value.max() - window_value.min()
    if drift > band / 4:
        raise ValueError(f"not settled: v moves {drift * 1e3:.3g} mV over the last "
                         f"{final_window * 1e9:.3g} ns, limit {band / 4 * 1e3:.3g} mV")

    # Last exit from the band
    # The t_start point is always outside, a full step away from v_final, and
    # the final window is always inside, so the crossing lies between them.
    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    deviation = np.concatenate(([v_initial], v[after])) - v_final
    last = np.flatnonzero(np.abs(deviation) > band)[-1]
    d_out, d_in = deviation[last], deviation[last + 1]
    edge = math.copysign(band, d_out)
    fraction = (d_out - edge) / (d_out - d_in)
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_start)


def worst_settle_time(records, **options):
    """Return the largest settle_time over (t, v, t_start) records.

    The records are typically the rising and falling steps, in any order.
    Options are passed on to settle_time. Raises ValueError for no records
    or for any record that settle_time refuses.
    """
    times = [settle_time(t, v, t_start, **options) for t, v, t_start in records]
    if not times:
        raise ValueError("no records")
    return max(times)
