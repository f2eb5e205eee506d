# ============================================================================
# zeropole.py   Compensation zero and output pole from AC node voltages
# ============================================================================
# The second stage and its compensation branch are described by the nodal
# equations below, in which every current is divided by Cc:
#
#   x to z through Rz, z to out through Cc:
#       v(x) - v(z) = s Rz Cc (v(z) - v(out))
#   node out, with gm6 from x, G_O and C_O to ground:
#       (gm6/Cc) v(x) + (G_O/Cc) v(out) + s (C_O/Cc) v(out) = s (v(z) - v(out))
#   node x, fed by the first stage, with G_X and C_X to ground:
#       (Gm1/Cc) v_id - (G_X/Cc) v(x) - s (C_X/Cc) v(x) = s (v(z) - v(out))
#
# Each is linear in its unknowns, so a least-squares fit over a few
# frequencies between the dominant pole and the mirror pole gives them from
# the node voltages alone, on the schematic or on an extracted netlist.

from typing import NamedTuple

import numpy as np


class FitError(ValueError):
    """The node voltages are read, but the fitted amplifier is not physical."""


class ZeroPole(NamedTuple):
    """Compensation figures of a two-stage Miller amplifier.

    tau_c is Rz Cc in seconds, gm6_per_cc, c_out_per_cc and c_x_per_cc are
    gm6/Cc (1/s), C_O/Cc and C_X/Cc. zero_hz is the frequency of the
    left-half-plane zero, pole_hz that of the output pole, and ratio their
    quotient (1 where the zero sits on the pole). Where Rz gm6 is under 1
    the zero is in the right half plane, and zero_hz and ratio are negative.
    """

    tau_c: float
    gm6_per_cc: float
    c_out_per_cc: float
    c_x_per_cc: float
    rz_gm6: float
    zero_hz: float
    pole_hz: float
    ratio: float


def _solve(columns, target):
    """Real least-squares solution of sum(columns[k] * p[k]) = target."""
    matrix = np.concatenate([np.stack([c.real for c in columns], axis=1),
                             np.stack([c.imag for c in columns], axis=1)])
    rhs = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if rank < len(columns):
        raise ValueError("the node voltages do not determine the fit")
    return solution


def zero_pole(freq, vx, vz, vout, vid):
    """Fit the compensation of a Miller amplifier to AC node voltages.

    freq holds three or more frequencies in Hz, and vx, vz, vout and vid the
    complex voltages of x, z, out and the differential input there. Raises
    ValueError on missing, non-finite or inconsistent data, and FitError (a
    ValueError) where the fit gives a negative resistance or capacitance.
    """
    arrays = [np.asarray(a) for a in (freq, vx, vz, vout, vid)]
    freq = arrays[0].astype(float)
    vx, vz, vout, vid = (a.astype(complex) for a in arrays[1:])
    if freq.ndim != 1 or freq.size < 3:
        raise ValueError("three or more frequencies are needed")
    if any(a.shape != freq.shape for a in (vx, vz, vout, vid)):
        raise ValueError("every node needs one value per frequency")
    if not all(np.all(np.isfinite(a)) for a in (freq, vx, vz, vout, vid)):
        raise ValueError("node voltages contain NaN or infinity")
    if np.any(freq <= 0.0):
        raise ValueError("frequencies must be positive")

    s = 2j * np.pi * freq
    branch = s * (vz - vout)
    if np.any(np.abs(branch) == 0.0):
        raise ValueError("no current in the compensation branch")

    # Rz Cc from the branch alone
    (tau_c,) = _solve([branch], vx - vz)

    # node out
    gm6, g_out, c_out = _solve([vx, vout, s * vout], branch)

    # node x
    _, _, c_x = _solve([vid, -vx, -s * vx], branch)

    # A PMOS stage sinks current into out as x falls, so gm6 comes out negative
    gm6 = abs(gm6)
    if tau_c <= 0.0 or c_out <= 0.0 or c_x < 0.0:
        raise FitError("the fit gives a negative resistance or capacitance")
    rz_gm6 = gm6 * tau_c
    if rz_gm6 == 1.0:
        raise ValueError("Rz gm6 is exactly 1, so the zero is at infinity")

    # A negative zero is in the right half plane, and so is the ratio
    zero = 1.0 / (tau_c - 1.0 / gm6)
    pole = gm6 / (c_x + c_x * c_out + c_out)
    return ZeroPole(tau_c, gm6, c_out, c_x, rz_gm6, zero / (2 * np.pi),
                    pole / (2 * np.pi), zero / pole)


def technique_rz_gm6(c_out_per_cc, c_x_per_cc):
    """Rz gm6 that puts the zero on the output pole, (1 + C_O/Cc)(1 + C_X/Cc).

    With C_X neglected this is the textbook 1 + C_L/Cc."""
    return (1.0 + c_out_per_cc) * (1.0 + c_x_per_cc)
