# ============================================================================
# loopgain.py   Loop gain from series and shunt injection
# ============================================================================

import numpy as np


def tian(v_return, v_drive, i_probe):
    """Loop gain from a voltage injection and a current injection.

    v_return and v_drive are the voltages either side of the series source
    in the voltage run (v_drive on the amplifier's side), and i_probe is the
    current through that source in the current run, with a unit current
    injected on the return side. ngspice counts the source's current from
    its positive (amplifier) terminal to its negative one. The combination
    is exact for any pair of impedances at the break (Tian et al., 2001).
    """
    v_return, v_drive, i_probe = (np.asarray(x, dtype=complex)
                                  for x in (v_return, v_drive, i_probe))
    if np.any(v_drive == 0) or np.any(i_probe == 0):
        raise ValueError("a zero drive voltage or probe current; the injection did not reach the loop")
    t_v = -v_return / v_drive
    into_amplifier = -i_probe
    t_i = (1.0 - into_amplifier) / into_amplifier
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def margins(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain.

    The crossing is the first fall of |T| through one, interpolated in log
    frequency. The phase is unwrapped from the lowest frequency, where the
    loop gain of a stable negative-feedback loop lies in the right half plane.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size != loop.size or freq.size < 2:
        raise ValueError("frequency and loop gain must be equal one-dimensional arrays")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must rise")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency; "
                         "the loop is not negative feedback there")
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falls.size == 0:
        raise ValueError("the loop gain never falls through unity in the sweep")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 10 ** log_f, 180.0 + phase_at
