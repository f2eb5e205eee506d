# ============================================================================
# model.py   Parameter files and runs of the real-number model
# ============================================================================

import math
import shutil
import subprocess
from collections.abc import Mapping
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from flaxsig.spectrum import sndr

MODEL_DIR   = Path(__file__).resolve().parent.parent / "model"
SOURCES     = (MODEL_DIR / "sdm.sv", MODEL_DIR / "sdm_tb.sv")
INCLUDES    = (MODEL_DIR / "rnm_common.svh", MODEL_DIR / "rnm_tb.svh")
FS          = 64e6
F_BAND      = 500e3
TONE_BIN    = 19        # prime, 148.4 kHz at 8192 cycles, 0.30 of the band
PARAMS_NAME = "sdm_params.txt"
OUT_NAME    = "sdm_out.txt"

INTEGER_KEYS  = ("q0", "seed")
STIMULUS_KEYS = ("cycles", "dc", "amplitude", "tone_bin")


@dataclass(frozen=True)
class ModelParams:
    """Parameters of the model, in volts, seconds and V/V about vcm.

    ota_gain is a tuple of (vout, gain) pairs; the OTA gain at the present
    integrator output is interpolated linearly and clamped at the ends.
    """

    full_scale: float
    gain: float
    vint0: float
    q0: int
    offset: float
    cmp_offset: float
    cmp_hysteresis: float
    noise_rms: float
    seed: int
    tau: float
    slew: float
    t_settle: float
    vint_min: float
    vint_max: float
    ota_gain: tuple


SCALAR_KEYS = tuple(f.name for f in fields(ModelParams) if f.name != "ota_gain")


def ideal(**overrides):
    """Return parameters of the ideal loop, with fields replaced by overrides.

    Full scale 0.3 V, gain 0.5, OTA gain 1e9 everywhere, full settling
    (tau = 0), no offsets, hysteresis or noise, and a swing of +-1 V.
    """
    base = ModelParams(
        full_scale=0.3, gain=0.5, vint0=0.0, q0=0, offset=0.0, cmp_offset=0.0,
        cmp_hysteresis=0.0, noise_rms=0.0, seed=1, tau=0.0, slew=1e9,
        t_settle=7.8125e-9, vint_min=-1.0, vint_max=1.0, ota_gain=((0.0, 1e9),))
    return check_params(replace(base, **overrides))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_finite(name, value):
    """Return value as a float, raising ValueError unless it is a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def check_integer(name, value):
    """Return value as an int, raising ValueError unless it is an integer."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def check_gain_table(name, rows):
    """Return rows as a tuple of float (vout, gain) pairs.

    Raises ValueError for a row that is not a pair of finite numbers, a
    gain that is not positive, no row at all, or two rows at one level.
    """
    checked = []
    for row in rows:
        if len(row) != 2:
            raise ValueError(f"{name} row {row!r} must be a (vout, gain) pair")
        vout, gain = check_finite(f"{name} vout", row[0]), check_finite(f"{name} gain", row[1])
        if gain <= 0.0:
            raise ValueError(f"{name} gain must be positive, got {gain} at {vout} V")
        checked.append((vout, gain))
    if not checked:
        raise ValueError(f"at least one {name} row is needed")
    if len({vout for vout, _ in checked}) != len(checked):
        raise ValueError(f"two {name} rows at the same output level")
    return tuple(checked)


def check_fields(params, params_type, positive, not_negative, swings, table_keys):
    """Return a params_type with plain float and int fields and checked gain tables.

    params is a params_type or a mapping of its field names. positive and
    not_negative name fields checked for sign, swings holds (low, high)
    pairs that must be in order, and table_keys names the gain tables.
    Raises ValueError for an unknown or missing field or any invalid value.
    """
    if isinstance(params, Mapping):
        names = {f.name for f in fields(params_type)}
        if set(params) != names:
            raise ValueError(f"unknown fields {sorted(set(params) - names)}, "
                             f"missing fields {sorted(names - set(params))}")
        params = params_type(**params)
    if not isinstance(params, params_type):
        raise ValueError(f"params must be a {params_type.__name__} or a mapping, "
                         f"got {type(params)}")
    values = {}
    for name in (f.name for f in fields(params_type) if f.name not in table_keys):
        value = getattr(params, name)
        values[name] = (check_integer(name, value) if name in INTEGER_KEYS
                        else check_finite(name, value))
    if values["q0"] not in (0, 1):
        raise ValueError(f"q0 must be 0 or 1, got {values['q0']}")
    if not -2**31 <= values["seed"] < 2**31:
        raise ValueError(f"seed must fit in 32 bits, got {values['seed']}")
    for name in positive:
        if values[name] <= 0.0:
            raise ValueError(f"{name} must be positive, got {values[name]}")
    for name in not_negative:
        if values[name] < 0.0:
            raise ValueError(f"{name} must not be negative, got {values[name]}")
    for low, high in swings:
        if values[low] >= values[high]:
            raise ValueError(f"{low} must lie below {high}")
    tables = {name: check_gain_table(name, getattr(params, name)) for name in table_keys}
    return params_type(**values, **tables)


def check_params(params):
    """Return a ModelParams with plain float and int fields from params.

    params is a ModelParams or a mapping of its field names. Raises
    ValueError for an unknown or missing field or any invalid value.
    """
    return check_fields(params, ModelParams, ("full_scale", "gain", "t_settle", "slew"),
                        ("tau", "noise_rms", "cmp_hysteresis"), (("vint_min", "vint_max"),),
                        ("ota_gain",))


def check_stimulus(cycles, dc, amplitude, tone_bin):
    """Return the stimulus as a dict of plain numbers, raising ValueError for a bad value."""
    cycles, tone_bin = check_integer("cycles", cycles), check_integer("tone_bin", tone_bin)
    if cycles < 1:
        raise ValueError(f"cycles must be positive, got {cycles}")
    if tone_bin < 0:
        raise ValueError(f"tone_bin must not be negative, got {tone_bin}")
    return {"cycles": cycles, "dc": check_finite("dc", dc),
            "amplitude": check_finite("amplitude", amplitude), "tone_bin": tone_bin}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params(path, params, cycles, dc=0.0, amplitude=0.0, tone_bin=0):
    """Write params (see check_params) and the stimulus to a file, after checking both."""
    params = check_params(params)
    stimulus = check_stimulus(cycles, dc, amplitude, tone_bin)
    lines = ["# flaxsig model parameters, SI units, volts about vcm"]
    lines += [f"{name} {value!r}" for name, value in asdict(params).items()
              if name != "ota_gain"]
    lines += [f"ota_gain {vout!r} {gain!r}" for vout, gain in params.ota_gain]
    lines += ["# stimulus: vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles)"]
    lines += [f"{name} {value!r}" for name, value in stimulus.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_keys(path, scalar_keys, integer_keys, table_keys):
    """Return (values, tables) from a parameter file.

    values maps each of scalar_keys to its number, an int for integer_keys
    and a float otherwise. tables maps each of table_keys to the list of its
    (vout, gain) rows in file order. Raises ValueError for a missing file,
    an unknown, repeated or missing key, or a value that is not a number
    (or not an integer where one is needed). Ranges are left to the caller.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    values, tables = {}, {key: [] for key in table_keys}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        key, args = words[0], words[1:]
        try:
            if key in tables:
                if len(args) != 2:
                    raise ValueError(f"{key} needs VOUT and GAIN")
                if "_" in args[0] + args[1]:
                    raise ValueError(f"bad number in {args!r}")
                tables[key].append((float(args[0]), float(args[1])))
                continue
            if key not in scalar_keys:
                raise ValueError(f"unknown key {key!r}")
            if key in values:
                raise ValueError(f"{key!r} given twice")
            if len(args) != 1:
                raise ValueError(f"{key!r} needs one value")
            if "_" in args[0]:
                raise ValueError(f"bad number {args[0]!r}")
            values[key] = int(args[0]) if key in integer_keys else float(args[0])
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
    missing = [key for key in scalar_keys if key not in values]
    if missing:
        raise ValueError(f"{path}: missing keys {', '.join(missing)}")
    return values, tables


def read_params(path):
    """Return (params, stimulus) from a parameter file.

    stimulus is a dict with cycles, dc, amplitude and tone_bin. Raises
    ValueError for a missing file, an unknown, repeated or missing key, a
    value that is not a finite number (or an integer where one is needed),
    no ota_gain row, or any value that check_params refuses.
    """
    values, tables = read_keys(path, SCALAR_KEYS + STIMULUS_KEYS,
                               INTEGER_KEYS + ("cycles", "tone_bin"), ("ota_gain",))
    params = check_params(ModelParams(**{k: values[k] for k in SCALAR_KEYS},
                                      ota_gain=tuple(tables["ota_gain"])))
    stimulus = check_stimulus(*(values[k] for k in STIMULUS_KEYS))
    return params, stimulus


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compile_sources(workdir, sources, image_name):
    """Compile sources into workdir/image_name unless the image is newer than all of them.

    The include files in INCLUDES count as sources for the age check.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog and vvp (Icarus Verilog) are needed on PATH "
                           "to run the model")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / image_name
    if image.is_file() and all(image.stat().st_mtime >= s.stat().st_mtime
                               for s in (*sources, *INCLUDES)):
        return image
    result = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL_DIR), "-o", str(image),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def compile_model(workdir):
    """Compile the model into workdir/sdm.vvp unless it is newer than the sources."""
    return compile_sources(workdir, SOURCES, "sdm.vvp")


def read_columns(path, cycles, states):
    """Return (bits, values) from a model output file of exactly `cycles` lines.

    Each line holds the decision (0 or 1) and `states` finite numbers.
    values has the shape (cycles, states). Raises RuntimeError for a
    missing, short, long or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no model output {path}")
    lines = path.read_text().splitlines()
    if len(lines) != cycles:
        raise RuntimeError(f"{path} has {len(lines)} lines, {cycles} expected")
    bits = np.empty(cycles, dtype=np.int8)
    values = np.empty((cycles, states))
    for k, line in enumerate(lines):
        words = line.split()
        try:
            if len(words) != states + 1 or words[0] not in ("0", "1"):
                raise ValueError
            bits[k] = int(words[0])
            values[k] = [float(word) for word in words[1:]]
        except ValueError:
            raise RuntimeError(f"{path} line {k + 1} is garbled: {line!r}") from None
        if not np.all(np.isfinite(values[k])):
            raise RuntimeError(f"{path} line {k + 1} holds a non-finite state")
    return bits, values


def read_output(path, cycles):
    """Return (bits, vint) from a model output file of exactly `cycles` lines."""
    bits, values = read_columns(path, cycles, 1)
    return bits, values[:, 0]


def run_image(image, param_file, out):
    """Run a compiled testbench on a parameter file, writing its output to out.

    Raises RuntimeError if vvp exits non-zero.
    """
    out = Path(out)
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={Path(param_file).resolve()}",
                             f"+out={out}"], capture_output=True, text=True,
                            cwd=out.parent)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}:\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")


def run_file(param_file, workdir, cycles):
    """Run the model on a parameter file as it stands and return (bits, vint).

    Raises RuntimeError if vvp exits non-zero or its output is missing,
    short or garbled.
    """
    workdir = Path(workdir).resolve()
    image = compile_model(workdir)
    out = workdir / OUT_NAME
    run_image(image, param_file, out)
    return read_output(out, cycles)


def run_model(params, workdir, cycles, dc=0.0, amplitude=0.0, tone_bin=0):
    """Run the model for `cycles` cycles and return (bits, vint).

    The input is vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles).
    bits is an int8 array of the decisions q(k) and vint a float array of
    the integrator state vint(k) at each decision, both of length cycles.
    The model is compiled once per workdir, and the parameter and output
    files are written there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    param_file = workdir / PARAMS_NAME
    write_params(param_file, params, cycles, dc, amplitude, tone_bin)
    return run_file(param_file, workdir, cycles)


def model_sndr(params, workdir, cycles=8192, amplitude_dbfs=-6.0, tone_bin=TONE_BIN):
    """Return the spectrum.sndr result of a coherent tone through the model.

    The tone is at tone_bin*fs/cycles with fs = 64 MHz, so the default
    19 of 8192 cycles is 148.4 kHz inside the 500 kHz band of 64 bins.
    amplitude_dbfs is taken relative to params.full_scale.
    """
    amplitude = check_params(params).full_scale * 10.0 ** (amplitude_dbfs / 20.0)
    bits, _ = run_model(params, workdir, cycles, 0.0, amplitude, tone_bin)
    return sndr(bits, FS, F_BAND, tone_bin * FS / cycles)


def model_density(params, workdir, dc, cycles=512):
    """Return the ones density of the model over `cycles` cycles at a DC input."""
    bits, _ = run_model(params, workdir, cycles, dc)
    return float(np.mean(bits))
