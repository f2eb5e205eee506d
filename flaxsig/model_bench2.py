# ============================================================================
# model_bench2.py   Second-order model from block runs, against transistors
# ============================================================================
"""Command bench of the second-order loop sdm2.

Run from the project's root as `python3 -m flaxsig.model_bench2` with the
SIGNOFF_* variables of one corner set. Every simulation of the corner is
made here, in $SIGNOFF_DIR, from the corner's header and cells, and the
model's parameters go to model2_params.txt there. The transistor record
counts 512 decisions at the typical corner and 128 elsewhere.
"""

import os
import sys
from pathlib import Path

import numpy as np

from flaxsig.bitstream import FULL_SCALE, density_error_pct_fs, equivalent_density, equivalent_input
from flaxsig.model2 import model2_sndr, recovery_cycles, run_model2, write_params2
from flaxsig.model_bench import (SimulationError, comparator_threshold, noise_parts, ota_gain_table,
                                 printed, ramped_state, simulate, step_parameters, swing_limits,
                                 write_spiceinit)
from flaxsig.post import PERIOD, decisions, show
from flaxsig.records import read_wrdata, sample

TYPICAL      = "tt_1p20V_27C"
COUNTED      = {TYPICAL: 512}
COUNTED_ELSE = 128
FIRST        = 150e-9 + 40.5 * PERIOD
OFFSET_FIRST = 267e-9
OFFSET_RUN   = 8
DC_INPUT     = FULL_SCALE / 4
GAIN1        = 0.25
STROBE       = 0.5e-9
IBIAS2       = "12u"
SINE_PERIOD  = 128
RECOVERY_CAP = 256


def variant(folder, deck, name, replacements):
    """Copy of a deck in the run folder with every instance of each text replaced."""
    text = Path(deck).read_text()
    for old, new in replacements.items():
        if old not in text:
            raise SimulationError(f"{deck}: '{old}' not found")
        text = text.replace(old, new)
    path = folder / f"{name}_deck.sp"
    path.write_text(text)
    return path


def states(folder, name, vdd, first, count):
    """Bits from the strobe after first on, with vint1 and vint2 at each strobe
    and the one after the last bit."""
    bits, vint1_at = decisions(folder, name, vdd, first, count)
    record = read_wrdata(folder / name)
    t, p1, vint2 = record.time, record.values[:, 1], record.values[:, 3]
    rises = t[1:][(p1[:-1] < vdd / 2) & (p1[1:] >= vdd / 2)]
    rises = rises[rises > first][:count + 1]
    return bits, vint1_at, sample(t, vint2, rises - STROBE)


def worst_recovery(params, folder):
    """Most cycles to return over +FS and -FS DC and a full-scale sine."""
    cases = {"plus": {"dc": FULL_SCALE}, "minus": {"dc": -FULL_SCALE},
             "sine": {"amplitude": FULL_SCALE, "period": SINE_PERIOD}}
    worst = 0
    for name, drive in cases.items():
        cycles = recovery_cycles(params, folder / f"recovery_{name}", **drive)
        if cycles is None:
            print(f"no return within {RECOVERY_CAP} cycles after the {name} overload",
                  file=sys.stderr)
            cycles = RECOVERY_CAP
        show(f"recovery_{name}_cycles", cycles)
        worst = max(worst, cycles)
    return worst


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    counted = COUNTED.get(corner, COUNTED_ELSE)
    write_spiceinit(folder, root)

    def run(name, deck):
        return simulate(folder, name, root / deck if isinstance(deck, str) else deck,
                        header, netlist)

    # amplifier gain against level, each OTA at its own bench current
    output = run("ota_gain1", "benches/model/ota_gain.sp")
    gain_startup = ramped_state(output, "gain_startup_mv")
    table1 = ota_gain_table(output)
    deck = variant(folder, root / "benches/model/ota_gain.sp", "ota_gain2",
                   {"Ibias vdd   ibias 10u": f"Ibias vdd   ibias {IBIAS2}"})
    output = run("ota_gain2", deck)
    gain_startup = max(gain_startup, ramped_state(output, "gain_startup_mv"))
    table2 = ota_gain_table(output)
    y1_min, y1_max = swing_limits(table1)
    y2_min, y2_max = swing_limits(table2)

    # comparator
    run("comparator", "benches/model/comparator.sp")
    record = read_wrdata(folder / "comparator.txt")
    cmp_offset, cmp_hysteresis = comparator_threshold(record.time, *record.values.T, vdd)

    # held steps of both integrators; the second's drive is 0.4 V at a2
    run("steps2", "benches/steps2.sp")
    record = read_wrdata(folder / "steps2.txt")
    t, (vint1, p2, vint2, q2) = record.time, record.values.T
    step1 = step_parameters(t, vint1, p2, vdd, drive=2 * FULL_SCALE)
    step2 = step_parameters(t, vint2, q2, vdd, drive=0.4)

    # noise of the first integrator, whose branch has Cf1 = 400 fF
    deck = variant(folder, root / "benches/model/noise.sp", "noise1",
                   {"vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n sc_branch\n":
                    "vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n sc_branch1\n",
                    "v(xsc.cl, xsc.cr)": "v(xsc.xsc.cl, xsc.xsc.cr)",
                    "xsc.xs3.g": "xsc.xsc.xs3.g", "xsc.xs4.g": "xsc.xsc.xs4.g"})
    output = run("noise", deck)
    noise_startup = ramped_state(output, "noise_startup_mv")
    noise_phase2 = ramped_state(output, "noise_phase2_mv")
    noise = noise_parts(output, folder)

    # offset of the first integrator
    run("offset1", "benches/model/offset1.sp")
    bits, vint_at = decisions(folder, "offset1.txt", vdd, OFFSET_FIRST, OFFSET_RUN)
    offset = equivalent_input(bits, vint_at[0], vint_at[-1], gain=GAIN1)

    # transistors at +FS/4, from the decision before the first counted one
    deck = variant(folder, root / "benches/modulator2.sp", "transistor",
                   {".param counted = 128\n": f".param counted = {counted}\n"})
    output = run("transistor", deck)
    power = printed(output, "power_mw")
    bits, vint1_at, vint2_at = states(folder, "modulator2.txt", vdd, FIRST - PERIOD, counted + 1)
    q0, bits, vint1_at, vint2_at = int(bits[0]), bits[1:], vint1_at[1:], vint2_at[1:]
    vcm = vdd / 2
    density = float(np.mean(bits))
    density_transistor = equivalent_density(bits, vint1_at[0], vint1_at[-1], gain=GAIN1)

    # model parameters of this corner
    params = dict(full_scale=FULL_SCALE, gain1=step1["gain"], gain2=step2["gain"],
                  gain3=step2["gain"] / 2, y1_0=float(vint1_at[0] - vcm),
                  y2_0=float(vint2_at[0] - vcm), q0=q0, offset=offset, offset2=0.0,
                  cmp_offset=cmp_offset, cmp_hysteresis=max(cmp_hysteresis, 0.0),
                  noise_rms=noise["total"], seed=1, tau1=step1["tau"], slew1=step1["slew"],
                  tau2=step2["tau"], slew2=step2["slew"], t_settle=step1["t_settle"],
                  y1_min=y1_min, y1_max=y1_max, y2_min=y2_min, y2_max=y2_max,
                  ota_gain1=tuple(table1), ota_gain2=tuple(table2))
    write_params2(folder / "model2_params.txt", params, cycles=counted, dc=DC_INPUT)

    # model against transistors, from the transistors' state
    model_bits, model_y1, _ = run_model2(params, folder, counted + 1, dc=DC_INPUT)
    density_model = equivalent_density(model_bits[:counted], model_y1[0], model_y1[counted],
                                       gain=GAIN1)
    sndr = model2_sndr(params, folder, amplitude_dbfs=-6.0)
    snr = model2_sndr(params, folder, amplitude_dbfs=-3.0)
    recovery = worst_recovery({**params, "y1_0": 0.0, "y2_0": 0.0, "q0": 0}, folder)

    # figures
    show("gain_startup_mv", gain_startup)
    show("noise_startup_mv", noise_startup)
    show("noise_phase2_mv", noise_phase2)
    show("offset_mv", 1e3 * offset)
    show("cmp_offset_mv", 1e3 * cmp_offset)
    show("cmp_hysteresis_mv", 1e3 * cmp_hysteresis)
    for part, value in noise.items():
        show(f"noise_{part}_uv", 1e6 * value)
    for number, step in ((1, step1), (2, step2)):
        show(f"tau{number}_ns", 1e9 * step["tau"])
        show(f"slew{number}_v_per_us", 1e-6 * step["slew"])
        show(f"settle{number}_error_pct", 100 * step["error"])
        show(f"transfer{number}_gain", step["gain"])
    show("t_settle_ns", 1e9 * step1["t_settle"])
    show("swing1_low_v", y1_min)
    show("swing1_high_v", y1_max)
    show("swing2_low_v", y2_min)
    show("swing2_high_v", y2_max)
    show("counted", counted)
    show("density", density)
    show("density_transistor", density_transistor)
    show("density_model", density_model)
    show("density_error_pct_fs", density_error_pct_fs(density_model, density_transistor))
    show("sndr_db", sndr.sndr_db)
    show("snr_db", snr.snr_db)
    show("recovery_cycles", recovery)
    show("power_mw", power)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
