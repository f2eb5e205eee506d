# ============================================================================
# model2.py   Parameter files and runs of the second-order model
# ============================================================================

from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from flaxsig.bitstream import equivalent_density
from flaxsig.model import (
    F_BAND,
    FS,
    MODEL_DIR,
    STIMULUS_KEYS,
    TONE_BIN,
    check_fields,
    check_finite,
    check_integer,
    check_stimulus,
    compile_sources,
    read_columns,
    read_keys,
    run_image,
)
from flaxsig.spectrum import sndr

SOURCES     = (MODEL_DIR / "sdm2.sv", MODEL_DIR / "sdm2_tb.sv")
IMAGE_NAME  = "sdm2.vvp"
PARAMS_NAME = "sdm2_params.txt"
OUT_NAME    = "sdm2_out.txt"

INTEGER_KEYS = ("q0", "seed")
TABLE_KEYS   = ("ota_gain1", "ota_gain2")
POSITIVE     = ("full_scale", "gain1", "gain2", "gain3", "t_settle", "slew1", "slew2")
NOT_NEGATIVE = ("tau1", "tau2", "noise_rms", "cmp_hysteresis")
SWINGS       = (("y1_min", "y1_max"), ("y2_min", "y2_max"))

RECOVERY_DRIVE  = 64
RECOVERY_WINDOW = 256
RECOVERY_MARGIN = 0.3


@dataclass(frozen=True)
class Model2Params:
    """Parameters of the second-order model, in volts, seconds and V/V about vcm.

    gain1 is C1/Cf1, gain2 is C2/Cf2 (the y1 path) and gain3 is C3/Cf2 (the
    DAC path of the second integrator). offset is referred to the input and
    offset2 to the second integrator's y1 input. ota_gain1 and ota_gain2
    are tuples of (vout, gain) pairs for each integrator's OTA, interpolated
    linearly at that integrator's present output and clamped at the ends.
    tau1, slew1 and tau2, slew2 set each integrator's settling within the
    shared t_settle.
    """

    full_scale: float
    gain1: float
    gain2: float
    gain3: float
    y1_0: float
    y2_0: float
    q0: int
    offset: float
    offset2: float
    cmp_offset: float
    cmp_hysteresis: float
    noise_rms: float
    seed: int
    tau1: float
    slew1: float
    tau2: float
    slew2: float
    t_settle: float
    y1_min: float
    y1_max: float
    y2_min: float
    y2_max: float
    ota_gain1: tuple
    ota_gain2: tuple


SCALAR_KEYS = tuple(f.name for f in fields(Model2Params) if f.name not in TABLE_KEYS)


def ideal2(**overrides):
    """Return parameters of the ideal second-order loop, with fields replaced by overrides.

    Full scale 0.3 V, gains 1/4, 1/2 and 1/4, OTA gain 1e9 everywhere,
    full settling (tau = 0), no offsets, hysteresis or noise, and a swing
    of +-1 V in both integrators.
    """
    base = Model2Params(
        full_scale=0.3, gain1=0.25, gain2=0.5, gain3=0.25, y1_0=0.0, y2_0=0.0, q0=0,
        offset=0.0, offset2=0.0, cmp_offset=0.0, cmp_hysteresis=0.0, noise_rms=0.0,
        seed=1, tau1=0.0, slew1=1e9, tau2=0.0, slew2=1e9, t_settle=7.8125e-9,
        y1_min=-1.0, y1_max=1.0, y2_min=-1.0, y2_max=1.0,
        ota_gain1=((0.0, 1e9),), ota_gain2=((0.0, 1e9),))
    return check_params2(replace(base, **overrides))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_params2(params):
    """Return a Model2Params with plain float and int fields from params.

    params is a Model2Params or a mapping of its field names. Raises
    ValueError for an unknown or missing field or any invalid value.
    """
    return check_fields(params, Model2Params, POSITIVE, NOT_NEGATIVE, SWINGS, TABLE_KEYS)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params2(path, params, cycles, dc=0.0, amplitude=0.0, tone_bin=0):
    """Write params (see check_params2) and the stimulus to a file, after checking both."""
    params = check_params2(params)
    stimulus = check_stimulus(cycles, dc, amplitude, tone_bin)
    lines = ["# flaxsig second-order model parameters, SI units, volts about vcm"]
    lines += [f"{name} {value!r}" for name, value in asdict(params).items()
              if name not in TABLE_KEYS]
    for name in TABLE_KEYS:
        lines += [f"{name} {vout!r} {gain!r}" for vout, gain in getattr(params, name)]
    lines += ["# stimulus: vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles)"]
    lines += [f"{name} {value!r}" for name, value in stimulus.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params2(path):
    """Return (params, stimulus) from a parameter file of the second-order model.

    stimulus is a dict with cycles, dc, amplitude and tone_bin. Raises
    ValueError for a missing file, an unknown, repeated or missing key, a
    value that is not a finite number (or an integer where one is needed),
    a gain table without rows, or any value that check_params2 refuses.
    """
    values, tables = read_keys(path, SCALAR_KEYS + STIMULUS_KEYS,
                               INTEGER_KEYS + ("cycles", "tone_bin"), TABLE_KEYS)
    params = check_params2(Model2Params(**{k: values[k] for k in SCALAR_KEYS},
                                        **{k: tuple(rows) for k, rows in tables.items()}))
    stimulus = check_stimulus(*(values[k] for k in STIMULUS_KEYS))
    return params, stimulus


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compile_model2(workdir):
    """Compile the second-order model into workdir/sdm2.vvp unless it is newer than the sources."""
    return compile_sources(workdir, SOURCES, IMAGE_NAME)


def read_output2(path, cycles):
    """Return (bits, y1, y2) from a model output file of exactly `cycles` lines."""
    bits, values = read_columns(path, cycles, 2)
    return bits, values[:, 0].copy(), values[:, 1].copy()


def run_file2(param_file, workdir, cycles):
    """Run the second-order model on a parameter file as it stands and return (bits, y1, y2).

    Raises RuntimeError if vvp exits non-zero or its output is missing,
    short or garbled.
    """
    workdir = Path(workdir).resolve()
    image = compile_model2(workdir)
    out = workdir / OUT_NAME
    run_image(image, param_file, out)
    return read_output2(out, cycles)


def run_model2(params, workdir, cycles, dc=0.0, amplitude=0.0, tone_bin=0):
    """Run the second-order model for `cycles` cycles and return (bits, y1, y2).

    The input is vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles).
    bits is an int8 array of the decisions q(k), and y1 and y2 are float
    arrays of the integrator outputs at each decision, all of length
    cycles. The model is compiled once per workdir, and the parameter and
    output files are written there beside those of the first-order model.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    param_file = workdir / PARAMS_NAME
    write_params2(param_file, params, cycles, dc, amplitude, tone_bin)
    return run_file2(param_file, workdir, cycles)


def model2_sndr(params, workdir, cycles=8192, amplitude_dbfs=-6.0, tone_bin=TONE_BIN):
    """Return the spectrum.sndr result of a coherent tone through the second-order model.

    The tone is at tone_bin*fs/cycles with fs = 64 MHz, so the default
    19 of 8192 cycles is 148.4 kHz inside the 500 kHz band of 64 bins.
    amplitude_dbfs is taken relative to params.full_scale.
    """
    amplitude = check_params2(params).full_scale * 10.0 ** (amplitude_dbfs / 20.0)
    bits, _, _ = run_model2(params, workdir, cycles, 0.0, amplitude, tone_bin)
    return sndr(bits, FS, F_BAND, tone_bin * FS / cycles)


def model2_density(params, workdir, dc, cycles=512):
    """Return the ones density over `cycles` cycles at a DC input, corrected with y1.

    The model runs one cycle more, so that y1 is known at the decision
    after the last counted bit, and bitstream.equivalent_density removes
    the charge left on the first integrator with gain1. With an ideal
    first integrator the result is exactly (1 + (dc + offset)/full_scale)/2.
    """
    params = check_params2(params)
    bits, y1, _ = run_model2(params, workdir, cycles + 1, dc)
    return equivalent_density(bits[:cycles], y1[0], y1[cycles],
                              full_scale=params.full_scale, gain=params.gain1)


# ----------------------------------------------------------------------------
# Overload recovery
# ----------------------------------------------------------------------------

def centres(params, u):
    """Return the centres (y1, y2) about which the running loop toggles at a DC input u.

    The first integrator forces the mean DAC level to u + offset, and the
    second forces the mean of y1 + offset2 to gain3/gain2 times that
    level. y2 toggles about the comparator's threshold, cmp_offset. Finite
    OTA gain moves the means slightly away from these values.
    """
    params = check_params2(params)
    b2 = params.gain3 / params.gain2
    return b2 * (check_finite("u", u) + params.offset) - params.offset2, params.cmp_offset


def recovery_cycles(params, workdir, drive_cycles=RECOVERY_DRIVE, dc=0.0, amplitude=0.0,
                    period=0, rest=0.0, window=RECOVERY_WINDOW, margin=RECOVERY_MARGIN):
    """Return the cycles the loop needs to return after an overload, or None.

    The loop starts from the start state of params and is driven for
    drive_cycles cycles with vin(k) = dc + amplitude*sin(2 pi k / period)
    (no sine for period 0). The input then steps to rest and the loop runs
    on for window cycles from the state that the drive left.

    The loop has returned at the first cycle n after which every state at a
    decision, y1 and y2 alike, lies within margin of its centre at rest
    (see centres()) up to the end of the window. n counts the cycles at
    rest, so 0 means that the drive left the loop inside and it stayed
    there. A loop that is inside at one decision and outside again later
    has not returned. None is given when the loop is outside at a decision
    in the second half of the window, because a shorter stay inside does
    not show that it holds there.

    The drive is run on its own and the rest run starts from its state
    (y1, y2 and the last decision, for the hysteresis). The output and
    parameter files carry every digit, so the two runs give the states of
    one run, except that the rest run draws its noise from seed + 1
    (wrapped to 32 bits).
    """
    params = check_params2(params)
    drive_cycles = check_integer("drive_cycles", drive_cycles)
    period, window = check_integer("period", period), check_integer("window", window)
    if drive_cycles < 1 or window < 2:
        raise ValueError("drive_cycles must be positive and window at least 2")
    if period < 0:
        raise ValueError(f"period must not be negative, got {period}")
    if not check_finite("margin", margin) > 0.0:
        raise ValueError(f"margin must be positive, got {margin}")
    centre1, centre2 = centres(params, rest)

    # Drive
    # The run is longer than the drive and holds whole periods of the sine,
    # so that its line drive_cycles holds the state that the drive leaves.
    repeats = drive_cycles // period + 1 if period else 1
    cycles = repeats * period if period else drive_cycles + 1
    bits, y1, y2 = run_model2(params, workdir, cycles, dc, amplitude, repeats if period else 0)

    # Rest
    seed = params.seed + 1 if params.seed < 2**31 - 1 else -2**31
    after = replace(params, y1_0=float(y1[drive_cycles]), y2_0=float(y2[drive_cycles]),
                    q0=int(bits[drive_cycles - 1]), seed=seed)
    _, y1, y2 = run_model2(after, workdir, window, rest)
    outside = np.flatnonzero((np.abs(y1 - centre1) > margin) | (np.abs(y2 - centre2) > margin))
    if outside.size == 0:
        return 0
    if outside[-1] >= window // 2:
        return None
    return int(outside[-1]) + 1
