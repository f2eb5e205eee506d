# ============================================================================
# model_bench.py   Model parameters from block runs, model against transistors
# ============================================================================
"""Command bench of the behavioural model.

Run from the project's root as `python3 -m flaxsig.model_bench` with the
SIGNOFF_* variables of one corner set. Every simulation of the corner is
made here, in $SIGNOFF_DIR, from the corner's header and cells. The model's
parameters go to model_params.txt in the same folder.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from flaxsig.bitstream import (FULL_SCALE, density_error_pct_fs, equivalent_density, equivalent_input,
                               ones_density)
from flaxsig.model import model_sndr, run_model, write_params
from flaxsig.noise import (band_power, closed_loop, density_at, device_densities, excess, kt_over_c,
                           paired, per_sample, positive, split_common)
from flaxsig.post import PERIOD, decisions, show
from flaxsig.records import bits_from_q, crossings, read_ac_wrdata, read_raw, read_wrdata, sample

BAND         = 500e3
FS           = 64e6
OVERSAMPLING = FS / (2 * BAND)
C1           = 100e-15
COUNTED      = 512
FIRST        = 392e-9
OFFSET_FIRST = 267e-9
OFFSET_RUN   = 8
DC_INPUT     = FULL_SCALE / 4
GAIN_FLOOR   = 2.0
STARTUP_MV   = 10.0
HOLD_END     = 0.5e-9
COMMON       = re.compile(r"(^|\.)xota\.")

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURES = ("timestep too small", "simulation(s) aborted", "singular matrix",
            "no convergence", "error on line", "could not find", "unknown subckt",
            "unable to find definition")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def write_spiceinit(folder, root):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SimulationError(f"missing compiled model {kit / name}")
        lines.append(f"osdi {kit / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, header, netlist):
    """Run one deck of the project with the corner's header and cells."""
    text = Path(deck).read_text().splitlines()
    lines = [text[0], f".include {header}", f".include {netlist}"] + text[1:]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")

    # Separate files, because ngspice buffers its standard output and a
    # message on the error stream can land inside a printed figure.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err)
    output = (folder / f"{name}.log").read_text(errors="replace")
    messages = (folder / f"{name}.err").read_text(errors="replace")
    lowered = (output + messages).lower()
    for failure in FAILURES:
        if failure in lowered:
            raise SimulationError(f"{name}: ngspice reports '{failure}', see {name}.log and {name}.err")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {name}.log and {name}.err")
    return output


def printed(output, key):
    """Values printed as 'key = number' by a deck."""
    values = []
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == key:
            values.append(float(parts[1]))
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ValueError(f"expected one finite '{key} = ...' line, found {values}")
    return values[0]


# ----------------------------------------------------------------------------
# Parameter extraction
# ----------------------------------------------------------------------------

def ramped_state(output, key, limit=STARTUP_MV):
    """The distance in mV of a deck's operating point from its ramped state.

    Raises SimulationError above limit: the AC or noise analysis would then
    linearise a state that the circuit does not reach from its supply ramp.
    """
    distance = printed(output, key)
    if distance > limit:
        raise SimulationError(f"{key} = {distance:.4g}: the operating point is not the "
                              f"ramped state (limit {limit:g} mV)")
    return distance


def ota_gain_table(output):
    """(level, gain) pairs from the 'ota_gain LEVEL GAIN' lines, level about vcm."""
    table = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["ota_gain"]:
            continue
        if len(words) != 3:
            raise ValueError(f"garbled gain line: {line!r}")
        level, gain = float(words[1]), float(words[2])
        if not (math.isfinite(level) and math.isfinite(gain) and gain > 0.0):
            raise ValueError(f"bad gain line: {line!r}")
        table.append((level, gain))
    if len(table) < 3:
        raise ValueError(f"{len(table)} gain levels, at least 3 needed")
    return sorted(table)


def swing_limits(table, floor=GAIN_FLOOR):
    """Outermost levels either side of vcm up to which the gain stays above floor."""
    levels = np.array([level for level, _ in table])
    gains = np.array([gain for _, gain in table])
    centre = int(np.argmin(np.abs(levels)))
    if gains[centre] < floor:
        raise ValueError(f"gain {gains[centre]:.3g} at mid-rail is under {floor}")
    high = centre
    while high + 1 < levels.size and gains[high + 1] >= floor:
        high += 1
    low = centre
    while low > 0 and gains[low - 1] >= floor:
        low -= 1
    return float(levels[low]), float(levels[high])


def comparator_threshold(t, inp, inn, clk, q, vdd):
    """Offset and hysteresis from a ramp up and a ramp down of the input.

    The threshold after a 0 is where the rising ramp first gives a 1, the
    threshold after a 1 where the falling ramp first gives a 0. The offset
    is their mean and the hysteresis the first minus the second.
    """
    strobes = crossings(t, clk, vdd / 2, rising=True)
    if strobes.size < 8:
        raise ValueError(f"{strobes.size} strobes in the comparator record")
    difference = sample(t, inp - inn, strobes - 0.2e-9)
    bits = bits_from_q(t, q, strobes + PERIOD / 2, vdd)
    turn = int(np.argmax(difference))
    rising_ones = np.flatnonzero(bits[:turn + 1] == 1)
    falling_zeros = np.flatnonzero(bits[turn:] == 0) + turn
    if rising_ones.size == 0 or rising_ones[0] == 0 or falling_zeros.size == 0 \
            or falling_zeros[0] == turn:
        raise ValueError("the comparator did not flip inside the ramp")
    first_one, first_zero = rising_ones[0], falling_zeros[0]
    after_zero = 0.5 * (difference[first_one - 1] + difference[first_one])
    after_one = 0.5 * (difference[first_zero - 1] + difference[first_zero])
    return 0.5 * (after_zero + after_one), after_zero - after_one


def uniform(t, v, step=10e-12):
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


def settling_error(step, tau, slew, time):
    """Error left after time by the model's settling law: slewing, then one pole."""
    size = abs(step)
    if tau <= 0.0:
        return 0.0
    if size <= slew * tau:
        return size * math.exp(-time / tau)
    slewing = size / slew - tau
    if slewing >= time:
        return size - slew * time
    return slew * tau * math.exp(-(time - slewing) / tau)


def effective_tau(step, slew, time, error):
    """Time constant for which the settling law leaves the measured error."""
    if not 0.0 < error < abs(step):
        raise ValueError(f"settling error {error:.3g} V outside 0 to the step {abs(step):.3g} V")
    low, high = 1e-13, 1e-6
    if settling_error(step, high, slew, time) < error:
        raise ValueError("the step is slower than the settling law can describe")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if settling_error(step, middle, slew, time) < error:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def step_parameters(t, vint, p2, vdd, drive=2 * FULL_SCALE):
    """Charge transfer, slew rate and settling time constant of the held steps.

    The time available for settling is the median width of the regular
    phase-2 pulses. For each held step the final value is read at the end of
    the long phase, the slew rate is the largest slope over 100 ps, and the
    error left after the regular width is measured. The time constant is the
    one for which slewing and one pole leave that error, so that the model
    settles the largest step exactly as badly as the transistors. The worse
    step sets tau, the slower one the slew rate.
    """
    starts = crossings(t, p2, vdd / 2, rising=True)
    ends = crossings(t, p2, vdd / 2, rising=False)
    if starts.size < 4:
        raise ValueError(f"{starts.size} phase-2 rises in the step record")
    widths = [ends[ends > start][0] - start for start in starts[1:-2] if np.any(ends > start)]
    if len(widths) < 2:
        raise ValueError("too few regular phase-2 pulses")
    t_settle = float(np.median(widths))

    gains, slews, steps, errors = [], [], [], []
    for start in starts[-2:]:
        later = ends[ends > start]
        stop = (later[0] if later.size else t[-1]) - HOLD_END
        keep = (t >= start) & (t <= stop)
        if np.count_nonzero(keep) < 20 or stop - start < 2 * t_settle:
            raise ValueError("held step record too short")
        grid, v = uniform(t[keep], vint[keep])
        step = v[-1] - v[0]
        gains.append(abs(step) / drive)
        steps.append(step)
        errors.append(abs(v[-1] - np.interp(start + t_settle, grid, v)))

        span = 10
        slews.append(float(np.max(np.abs(v[span:] - v[:-span])) / (grid[span] - grid[0])))

    slew = min(slews)
    worst = int(np.argmax(np.array(errors) / np.abs(steps)))
    tau = effective_tau(steps[worst], slew, t_settle, errors[worst])
    return {"gain": float(np.mean(gains)), "tau": tau, "slew": slew, "t_settle": t_settle,
            "error": errors[worst] / abs(steps[worst])}


def noise_parts(output, folder, oversampling=OVERSAMPLING, delay=PERIOD / 2):
    """Input-referred noise of one cycle, an estimate from the noise deck.

    A cycle moves C1 times the change of the voltage across C1 into Cf, so
    the noise across C1 at the end of each phase refers to the input as it
    stands. The OTA's devices (vcmi's bias noise above all) reach C1 in
    phase 1 through vcmi alone, and in phase 2 through vcmi and the loop,
    so their part is common to both ends of the cycle. It is paired over
    the delay from the end of phase 1 to the end of phase 2, with the
    transfer from vcmi to C1 of each phase, and cancels well below 1/delay.
    The sample part is the rest of the phase-1 noise over the whole sweep.
    The transfer part is the rest of the phase-2 noise, with the density
    below the deck's edge (fs/2) held at its value at the edge. The
    integrator settles within a phase, so its closed-loop noise is white to
    well above fs/2. What rises over that level below the edge is leakage
    and flicker noise piling up on Cf over many cycles, which the clocked
    loop does not see as an error of one sample. The flicker part is the
    OTA's input-referred noise over the band less its white density at the
    edge, which the transfer part already holds, spread over a whole
    sample. The four add in power. "uncredited" is the total with the
    common part counted in both phases as if the two were independent.
    """
    folder = Path(folder)
    edge = printed(output, "noise_edge_hz")
    low, high = printed(output, "noise_band_low_hz"), printed(output, "noise_band_high_hz")

    # spectra of this run
    frequency, first = device_densities(*read_raw(folder / "noise_phase1.raw"))
    grid, second = device_densities(*read_raw(folder / "noise_phase2.raw"))
    grid1, (path1,) = read_ac_wrdata(folder / "vcmi_path1.txt", 1)
    grid2, (path2,) = read_ac_wrdata(folder / "vcmi_path2.txt", 1)
    for other in (grid, grid1, grid2):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
            raise ValueError("the noise spectra and the paths from vcmi differ in frequency")
    whole1, whole2 = sum(first.values()), sum(second.values())
    for key, whole in (("noise_sample_v", whole1), ("noise_transfer_v", whole2)):
        if not math.isclose(math.sqrt(band_power(frequency, whole)), printed(output, key), rel_tol=0.01):
            raise ValueError(f"the spectrum files do not give this run's {key}")

    # common and independent parts
    common, alone1, alone2 = split_common(first, second, path2 / path1,
                                          lambda name: COMMON.search(name) is not None)
    sample = positive("the noise across C1", math.sqrt(band_power(frequency, alone1)))
    transfer = closed_loop(math.sqrt(band_power(frequency, alone2, low=edge)),
                           math.sqrt(density_at(frequency, alone2, edge)), edge)
    band = excess(printed(output, "noise_ota_band_v"), printed(output, "noise_ota_edge_v_rthz"),
                  low, high)
    parts = {"sample": sample, "transfer": transfer,
             "common": positive("the common noise", paired(frequency, common, path2 / path1, delay)),
             "flicker": per_sample(band, oversampling)}
    parts["total"] = math.hypot(*parts.values())
    parts["uncredited"] = math.hypot(
        math.sqrt(band_power(frequency, whole1)),
        closed_loop(math.sqrt(band_power(frequency, whole2, low=edge)),
                    math.sqrt(density_at(frequency, whole2, edge)), edge),
        parts["flicker"])
    return parts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    write_spiceinit(folder, root)

    def run(name, deck):
        return simulate(folder, name, root / deck, header, netlist)

    # blocks
    output = run("ota_gain", "benches/model/ota_gain.sp")
    gain_startup = ramped_state(output, "gain_startup_mv")
    gain_table = ota_gain_table(output)
    vint_min, vint_max = swing_limits(gain_table)

    run("comparator", "benches/model/comparator.sp")
    record = read_wrdata(folder / "comparator.txt")
    cmp_offset, cmp_hysteresis = comparator_threshold(record.time, *record.values.T, vdd)

    run("step", "benches/integrator_step.sp")
    record = read_wrdata(folder / "integrator_step.txt")
    step = step_parameters(record.time, record.values[:, 0], record.values[:, 1], vdd)

    output = run("noise", "benches/model/noise.sp")
    noise_startup = ramped_state(output, "noise_startup_mv")
    noise_phase2 = ramped_state(output, "noise_phase2_mv")
    noise = noise_parts(output, folder)

    run("zero", "benches/offset.sp")
    bits, vint_at = decisions(folder, "offset.txt", vdd, OFFSET_FIRST, OFFSET_RUN)
    offset = equivalent_input(bits, vint_at[0], vint_at[-1])

    # transistors at +FS/4 (the deck's vin_dc), from the decision before the first counted one
    run("transistor", "benches/modulator.sp")
    bits, vint_at = decisions(folder, "modulator.txt", vdd, FIRST - PERIOD, COUNTED + 1)
    q0, bits, vint_at = int(bits[0]), bits[1:], vint_at[1:]
    vcm = vdd / 2
    density = ones_density(bits)
    density_transistor = equivalent_density(bits, vint_at[0], vint_at[-1])

    # model parameters of this corner
    params = dict(full_scale=FULL_SCALE, gain=step["gain"], vint0=float(vint_at[0] - vcm), q0=q0,
                  offset=offset, cmp_offset=cmp_offset, cmp_hysteresis=max(cmp_hysteresis, 0.0),
                  noise_rms=noise["total"], seed=1, tau=step["tau"], slew=step["slew"],
                  t_settle=step["t_settle"], vint_min=vint_min, vint_max=vint_max,
                  ota_gain=tuple(gain_table))
    write_params(folder / "model_params.txt", params, cycles=COUNTED, dc=DC_INPUT)

    # model against transistors, from the transistors' state
    model_bits, model_vint = run_model(params, folder, COUNTED + 1, dc=DC_INPUT)
    density_model = equivalent_density(model_bits[:COUNTED], model_vint[0], model_vint[COUNTED])
    sndr = model_sndr(params, folder, amplitude_dbfs=-6.0)
    snr = model_sndr(params, folder, amplitude_dbfs=-3.0)

    # figures
    show("gain_startup_mv", gain_startup)
    show("noise_startup_mv", noise_startup)
    show("noise_phase2_mv", noise_phase2)
    show("offset_mv", 1e3 * offset)
    show("cmp_offset_mv", 1e3 * cmp_offset)
    show("cmp_hysteresis_mv", 1e3 * cmp_hysteresis)
    show("noise_ktc_uv", 1e6 * kt_over_c(C1, temperature))
    show("noise_sample_uv", 1e6 * noise["sample"])
    show("noise_transfer_uv", 1e6 * noise["transfer"])
    show("noise_common_uv", 1e6 * noise["common"])
    show("noise_flicker_uv", 1e6 * noise["flicker"])
    show("noise_uv", 1e6 * noise["total"])
    show("noise_uncredited_uv", 1e6 * noise["uncredited"])
    show("tau_ns", 1e9 * step["tau"])
    show("slew_v_per_us", 1e-6 * step["slew"])
    show("t_settle_ns", 1e9 * step["t_settle"])
    show("settle_error_pct", 100 * step["error"])
    show("transfer_gain", step["gain"])
    show("swing_low_v", vint_min)
    show("swing_high_v", vint_max)
    show("gain_mid_db", 20 * math.log10(min(gain_table, key=lambda row: abs(row[0]))[1]))
    show("density", density)
    show("density_transistor", density_transistor)
    show("density_model", density_model)
    show("density_error_pct_fs", density_error_pct_fs(density_model, density_transistor))
    show("sndr_db", sndr.sndr_db)
    show("snr_db", snr.snr_db)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
