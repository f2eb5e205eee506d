# ============================================================================
# bitstream.py   Ones density, equivalent input and ideal modulator
# ============================================================================

import numpy as np

FULL_SCALE = 0.3
GAIN       = 0.5


def check_bits(bits):
    """Return bits as an int8 array, raising ValueError unless every entry is 0 or 1."""
    if bits is None:
        raise ValueError("no bitstream")
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bitstream must be a non-empty one-dimensional sequence")
    if not np.all((values == 0.0) | (values == 1.0)):
        raise ValueError("bitstream must hold only 0 and 1")
    return values.astype(np.int8)


def _check_finite(**named):
    for name, value in named.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")


# ----------------------------------------------------------------------------
# Density and equivalent input
# ----------------------------------------------------------------------------

def ones_density(bits):
    """Return the fraction of ones in the bitstream."""
    return float(np.mean(check_bits(bits)))


def equivalent_input(bits, vint_first, vint_last, full_scale=FULL_SCALE, gain=GAIN):
    """Return the DC input in volts that balances the integrator charge.

    Over N cycles the integrator moves by gain*(N*u - full_scale*sum(s)),
    with s = +1 for a one and -1 for a zero, so

        u = full_scale*mean(s) + (vint_last - vint_first)/(gain*N)

    The correction term removes the dependence on the start state, which is
    what makes a short record usable. vint_first must be the integrator
    output at the decision of the first counted bit and vint_last the output
    at the decision that follows the last counted bit. Absolute node
    voltages can be given because only their difference is used.
    """
    bits = check_bits(bits)
    _check_finite(vint_first=vint_first, vint_last=vint_last)
    if not (full_scale > 0.0 and gain > 0.0):
        raise ValueError("full_scale and gain must be positive")
    signs = 2.0 * bits - 1.0
    return float(full_scale * np.mean(signs)
                 + (vint_last - vint_first) / (gain * bits.size))


def equivalent_density(bits, vint_first, vint_last, full_scale=FULL_SCALE, gain=GAIN):
    """Return the ones density corrected for the start and end state, (1 + u/full_scale)/2."""
    u = equivalent_input(bits, vint_first, vint_last, full_scale, gain)
    return 0.5 * (1.0 + u / full_scale)


def density_error_pct_fs(d_model, d_transistor):
    """Return 200*|d_model - d_transistor|, the density difference in percent of full scale.

    A density step of 0.005 equals 3 mV of input, or 1% of the 0.3 V full
    scale. Raises ValueError for a density outside 0 to 1.
    """
    for name, density in (("d_model", d_model), ("d_transistor", d_transistor)):
        if not 0.0 <= density <= 1.0:
            raise ValueError(f"{name} must lie between 0 and 1, got {density}")
    return 200.0 * abs(d_model - d_transistor)


# ----------------------------------------------------------------------------
# Ideal modulator
# ----------------------------------------------------------------------------

def ideal_modulator(u, n, vint0=0.0, offset=0.0, full_scale=FULL_SCALE, gain=GAIN):
    """Simulate the ideal first-order loop for n cycles.

    u is the input about vcm in volts, a scalar or an array of n values.
    offset is an input-referred offset in volts added to u. vint is taken
    about vcm and the comparator decides q = 1 when vint > 0. Each cycle

        vint(k+1) = vint(k) + gain*(u(k) + offset - full_scale*s(k))

    Returns (bits, vint): bits is an int8 array of n decisions, vint a float
    array of n + 1 states from vint0 to the state after the last cycle.
    """
    if int(n) != n or n < 1:
        raise ValueError(f"cycle count must be a positive integer, got {n}")
    n = int(n)
    u = np.asarray(u, dtype=float)
    if u.ndim == 0:
        u = np.full(n, float(u))
    if u.shape != (n,):
        raise ValueError(f"input has shape {u.shape}, expected a scalar or ({n},)")
    if not np.all(np.isfinite(u)):
        raise ValueError("input contains NaN or infinity")
    _check_finite(vint0=vint0, offset=offset)

    bits = np.empty(n, dtype=np.int8)
    vint = np.empty(n + 1)
    vint[0] = vint0
    for k in range(n):
        bits[k] = vint[k] > 0.0
        feedback = full_scale if bits[k] else -full_scale
        vint[k + 1] = vint[k] + gain * (u[k] + offset - feedback)
    return bits, vint
