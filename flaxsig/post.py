# ============================================================================
# post.py   Figures of the transient benches from their records
# ============================================================================
# The sign-off command runs these after the deck, with the run folder in
# SIGNOFF_DIR and the supply in SIGNOFF_VDD.

import os
import sys
from pathlib import Path

import numpy as np

from flaxsig.bitstream import equivalent_input, ones_density
from flaxsig.loopgain import margins, tian
from flaxsig.records import bits_from_q, crossings, read_ac_wrdata, read_wrdata, sample
from flaxsig.settling import settle_time
from flaxsig.spectrum import MIN_LOOP_MARGIN, RAW_OVER_FIT_DB, shaped_sndr
from flaxsig.zeropole import FitError, technique_rz_gm6, zero_pole

PERIOD    = 15.625e-9
FS        = 1.0 / PERIOD
BAND      = 500e3
STROBE    = 0.5e-9
HOLD_END  = 0.5e-9
LARGEST_STEP = 0.2
GAIN1     = 0.25


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(value)


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Amplifier compensation
# ----------------------------------------------------------------------------

def ota_ac(folder):
    """Zero and output pole of the OTA from the node voltages of its AC run.

    Where the node voltages are read but the fit is not physical (an
    amplifier whose zero no longer sits near its output pole), the zero
    figures are left out, so that their row fails as unmeasured, and the
    deck's own figures of that run (gain, phase margin, headroom) stand.
    Any other error stops the script and voids the run.
    """
    freq, (vx, vz, vout, vinp, vinn) = read_ac_wrdata(folder / "ota_ac_nodes.txt", 5)
    try:
        result = zero_pole(freq, vx, vz, vout, vinp - vinn)
    except FitError as exc:
        print(f"no zero or pole figure: {exc}", file=sys.stderr)
        return
    show("zero_mhz", 1e-6 * result.zero_hz)
    show("pole_mhz", 1e-6 * result.pole_hz)
    show("zero_pole_ratio", result.ratio)
    show("rz_gm6", result.rz_gm6)
    show("rz_gm6_technique", technique_rz_gm6(result.c_out_per_cc, result.c_x_per_cc))


def loops2(folder):
    """Unity-gain frequency and phase margin of each integrator of sdm2 in
    each phase, and the least margin of each."""
    for loop in (1, 2):
        least = []
        for phase in (2, 1):
            freq, (v_return, v_drive, _) = read_ac_wrdata(folder / f"loop{loop}_v_p{phase}.txt", 3)
            freq_i, (_, _, i_probe) = read_ac_wrdata(folder / f"loop{loop}_i_p{phase}.txt", 3)
            if not np.array_equal(freq, freq_i):
                raise ValueError(f"the two sweeps of loop {loop} in phase {phase} differ")
            ugb, margin = margins(freq, tian(v_return, v_drive, i_probe))
            show(f"loop{loop}_p{phase}_ugb_mhz", 1e-6 * ugb)
            show(f"loop{loop}_p{phase}_pm_deg", margin)
            least.append(margin)
        show(f"loop{loop}_pm_deg", min(least))


# ----------------------------------------------------------------------------
# Integrator step
# ----------------------------------------------------------------------------

def held_steps(t, vint, p2, vdd, prefix="", strict=True):
    """Settling of the two held phase-2 steps, the last two rises of p2.

    A step that never settles stops the script when strict, and otherwise
    leaves its settling figures out, so that their rows fail as unmeasured
    while the step sizes still print. Returns both steps in volts.
    """
    starts = crossings(t, p2, vdd / 2, rising=True)
    ends = crossings(t, p2, vdd / 2, rising=False)
    if starts.size < 2:
        raise ValueError("fewer than two phase-2 rises in the record")
    times, steps = [], []
    for start in starts[-2:]:
        later = ends[ends > start]
        stop = (later[0] if later.size else t[-1]) - HOLD_END
        keep = t <= stop
        step = (sample(t, vint, [stop]) - sample(t, vint, [start]))[0]
        steps.append(step)
        sense = "rise" if step > 0 else "fall"
        show(f"{prefix}step_{sense}_mv", 1e3 * step)
        try:
            times.append(settle_time(t[keep], vint[keep], start))
        except ValueError as error:
            if strict:
                raise
            print(f"{prefix}step_{sense}: {error}", file=sys.stderr)
            continue
        show(f"{prefix}settle_{sense}_ns", 1e9 * times[-1])
    if len(times) == 2:
        show(f"{prefix}settle_ns", 1e9 * max(times))
    return steps


def integrator_step(folder, vdd, least=LARGEST_STEP):
    """Settling of the two held phase-2 steps and the worse of them.

    The held steps must be one rise and one fall of least volts or more. A
    loop that reached them with the wrong decision holds a step of a few
    millivolts, whose settling says nothing of the row.
    """
    record = read_wrdata(folder / "integrator_step.txt")
    steps = held_steps(record.time, record.values[:, 0], record.values[:, 1], vdd)
    if min(steps) > -least or max(steps) < least:
        raise ValueError(f"held steps of {1e3 * steps[0]:.1f} and {1e3 * steps[1]:.1f} mV, "
                         f"not one rise and one fall of {1e3 * least:.0f} mV or more")


def steps2(folder, vdd):
    """Held steps of both integrators of sdm2, each against its own phase 2."""
    record = read_wrdata(folder / "steps2.txt")
    t, (vint1, p2, vint2, q2) = record.time, record.values.T
    held_steps(t, vint1, p2, vdd, "int1_", strict=False)
    held_steps(t, vint2, q2, vdd, "int2_", strict=False)


# ----------------------------------------------------------------------------
# Modulator records
# ----------------------------------------------------------------------------

def decisions(folder, name, vdd, first, count):
    """The count bits decided from the strobe after first on, and vint at each
    of those strobes and the one after the last bit."""
    record = read_wrdata(folder / name)
    t, vint, p1, q = (record.time, record.values[:, 0], record.values[:, 1],
                      record.values[:, 2])
    rises = crossings(t, p1, vdd / 2, rising=True)
    rises = rises[rises > first]
    if rises.size < count + 1:
        raise ValueError(f"{rises.size} strobes after {first * 1e9:.4g} ns, "
                         f"{count + 1} needed")
    rises = rises[:count + 1]

    # q settles within phase 1, so it is read half a period after the strobe
    bits = bits_from_q(t, q, rises[:-1] + PERIOD / 2, vdd)
    vint_at = sample(t, vint, rises - STROBE)
    return bits, vint_at


def modulator(folder, vdd, first, count):
    bits, vint_at = decisions(folder, "modulator.txt", vdd, first, count)
    show("density", ones_density(bits))
    show("input_mv", 1e3 * equivalent_input(bits, vint_at[0], vint_at[-1]))


def modulator2(folder, vdd, first, count):
    """Density of the second-order loop, balanced by the first integrator."""
    bits, vint1_at = decisions(folder, "modulator2.txt", vdd, first, count)
    show("density", ones_density(bits))
    show("input_mv", 1e3 * equivalent_input(bits, vint1_at[0], vint1_at[-1], gain=GAIN1))


def offset(folder, vdd, first, count):
    bits, vint_at = decisions(folder, "offset.txt", vdd, first, count)
    show("offset_mv", 1e3 * equivalent_input(bits, vint_at[0], vint_at[-1]))


def spectrum2(folder, vdd, first, count, tone_bin):
    """SNDR of sdm2 from the fitted second-order shape, beside the in-band bins.

    A record whose in-band bins hold more power than the fitted shape allows
    still prints its figures, and then fails.
    """
    bits, _ = decisions(folder, "spectrum2.txt", vdd, first, count)
    result = shaped_sndr(bits, FS, BAND, tone_bin * FS / count, order=2)
    show("sndr_db", result.sndr_db)
    show("sndr_raw_db", result.sndr_raw_db)
    show("snr_db", result.snr_db)
    show("raw_over_fit_db", result.raw_over_fit_db)
    if not result.passed:
        raise ValueError(f"in-band bins read {result.raw_over_fit_db:.1f} dB over the "
                         f"fitted second-order shape (at most {RAW_OVER_FIT_DB:g} dB)")


def spectrum(folder, vdd, first, count, tone_bin):
    """SNDR from the fitted noise shape, beside the figures of the in-band bins.

    Raises ValueError when the in-band bins hold more power than the fitted
    shape allows, or when no lossless loop decides the bits, because the
    fitted figure sees neither an in-band excess nor a leak.
    """
    bits, _ = decisions(folder, "spectrum.txt", vdd, first, count)
    result = shaped_sndr(bits, FS, BAND, tone_bin * FS / count)
    if not result.passed:
        raise ValueError(f"in-band bins read {result.raw_over_fit_db:.1f} dB over the "
                         f"fitted shape (at most {RAW_OVER_FIT_DB:g} dB) and the loop "
                         f"margin is {result.loop_margin:.4f} (at least "
                         f"{MIN_LOOP_MARGIN:g}) (sndr_raw_db = {result.sndr_raw_db:.2f}, "
                         f"sndr_db = {result.sndr_db:.2f} from the fit)")
    show("sndr_db", result.sndr_db)
    show("sndr_raw_db", result.sndr_raw_db)
    show("snr_db", result.snr_db)
    show("raw_over_fit_db", result.raw_over_fit_db)
    show("loop_margin", result.loop_margin)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv):
    usage = ("usage: python3 -m flaxsig.post ota_ac|loops2|integrator_step|steps2\n"
             "       python3 -m flaxsig.post modulator|modulator2|offset FIRST_NS COUNT\n"
             "       python3 -m flaxsig.post spectrum|spectrum2 FIRST_NS COUNT TONE_BIN")
    if len(argv) < 2:
        raise SystemExit(usage)
    bench, numbers = argv[1], argv[2:]
    folder, vdd = run_folder(), supply()
    if bench == "ota_ac" and not numbers:
        ota_ac(folder)
    elif bench == "integrator_step" and not numbers:
        integrator_step(folder, vdd)
    elif bench == "loops2" and not numbers:
        loops2(folder)
    elif bench == "steps2" and not numbers:
        steps2(folder, vdd)
    elif bench in ("modulator", "modulator2", "offset") and len(numbers) == 2:
        first, count = float(numbers[0]) * 1e-9, int(numbers[1])
        {"modulator": modulator, "modulator2": modulator2,
         "offset": offset}[bench](folder, vdd, first, count)
    elif bench in ("spectrum", "spectrum2") and len(numbers) == 3:
        {"spectrum": spectrum, "spectrum2": spectrum2}[bench](
            folder, vdd, float(numbers[0]) * 1e-9, int(numbers[1]), int(numbers[2]))
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    main(sys.argv)
