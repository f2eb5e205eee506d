# ============================================================================
# plots.py   Datasheet plots from the runs of one sign-off
# ============================================================================
"""usage: python3 -m flaxsig.plots SPEC_DIR DOC_DIR RUN_NAME [SPEC2_DIR]

SPEC_DIR is build/signoff/sdm/spec of a whole run (or of a clone), and
RUN_NAME names that run in each plot's caption line. SPEC2_DIR, the
build/signoff/sdm2/spec of the same run, adds the plots of the
second-order loop beside the first.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

plt.rcParams.update({"axes.titlesize": 9, "axes.labelsize": 8, "xtick.labelsize": 7,
                     "ytick.labelsize": 7})
import numpy as np
from scipy.signal import get_window

from flaxsig.model import read_params, run_model
from flaxsig.model2 import read_params2, run_model2
from flaxsig.post import HOLD_END, decisions
from flaxsig.records import crossings, read_wrdata
from flaxsig.settling import FINAL_WINDOW

FS      = 64e6
BAND    = 500e3
TYPICAL = "tt_1p20V_27C"


def psd_dbfs(bits):
    """Power per bin of a +-1 record with a periodic Hann window, a full-scale sine at 0 dBFS."""
    record = 2.0 * np.asarray(bits, dtype=float) - 1.0
    window = get_window("hann", record.size)
    spectrum = np.fft.rfft(record * window)
    power = 4.0 * np.abs(spectrum) ** 2 / np.sum(window) ** 2
    frequency = np.arange(power.size) * FS / record.size
    return frequency[1:], 10 * np.log10(power[1:] + 1e-30)


def last_figure(folder, name):
    """The last value printed as 'name = number' by a run or its post script, or None."""
    found = []
    for log in (folder / "run.log", folder / "post.log"):
        if log.exists():
            found += re.findall(rf"^{name} = ([0-9.eE+-]+)", log.read_text(errors="replace"), re.M)
    return float(found[-1]) if found else None


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def spectra(spec, doc, run):
    folder = spec / "spectrum" / TYPICAL
    bits, _ = decisions(folder, "spectrum.txt", 1.2, 392e-9, 1024)
    params, _ = read_params(spec / "model" / TYPICAL / "model_params.txt")
    work = Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    model_bits, _ = run_model(params, work, 8192, amplitude=0.5 * params.full_scale, tone_bin=19)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for record, label in ((model_bits, "model, 8192 cycles, 148.4 kHz"),
                          (bits, "transistors, 1024 cycles, 312.5 kHz")):
        frequency, level = psd_dbfs(record)
        axis.semilogx(frequency, level, lw=0.7, label=label)
    axis.axvline(BAND, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.set_title("Output spectrum at -6 dBFS, typical corner")
    axis.legend(fontsize=7)
    save(figure, doc / "spectrum.png", f"{run}: spectrum bench and model bench at {TYPICAL}")


def sndr_level(sweeps, doc):
    table = np.loadtxt(sweeps / "sndr_level.txt")
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.plot(table[:, 0], table[:, 1], "o-", ms=3, label="SNDR")
    axis.plot(table[:, 0], table[:, 2], "s--", ms=3, label="SNR")
    axis.axhline(42, color="0.5", ls=":", lw=0.8)
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("dB in 500 kHz")
    axis.set_title("Model SNDR against input level, typical corner")
    axis.legend(fontsize=7)
    # The sweep records name their own source run, not the run of the others
    save(figure, doc / "sndr_level.png",
         f"model, make model-sweeps at {TYPICAL}, source in doc/model_sweeps_{TYPICAL}.md")


def spectra2(spec, spec2, doc, run):
    """Model spectra of both loops with their own parameters at typical."""
    work = Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    params, _ = read_params(spec / "model" / TYPICAL / "model_params.txt")
    params2, _ = read_params2(spec2 / "model2" / TYPICAL / "model2_params.txt")
    first, _ = run_model(params, work, 8192, amplitude=0.5 * params.full_scale, tone_bin=19)
    second, _, _ = run_model2(params2, work, 8192, amplitude=0.5 * params2.full_scale, tone_bin=19)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for record, label in ((first, "first order, sdm"), (second, "second order, sdm2")):
        frequency, level = psd_dbfs(record)
        axis.semilogx(frequency, level, lw=0.7, label=label)
    axis.axvline(BAND, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.set_title("Model spectra at -6 dBFS, 148.4 kHz, 8192 cycles, typical corner")
    axis.legend(fontsize=7)
    save(figure, doc / "spectrum2.png", f"{run}: model benches of sdm and sdm2 at {TYPICAL}")


def sndr_level2(sweeps, sweeps2, doc):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for folder, label in ((sweeps, "first order"), (sweeps2, "second order")):
        table = np.loadtxt(folder / "sndr_level.txt")
        axis.plot(table[:, 0], table[:, 1], "o-", ms=3, label=f"SNDR, {label}")
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("dB in 500 kHz")
    axis.set_title("Model SNDR against input level, typical corner")
    axis.legend(fontsize=7)
    save(figure, doc / "sndr_level2.png",
         f"model, level sweeps of both loops at {TYPICAL}, sources in doc/model*_sweeps_*.md")


def integrator_step(spec, doc, run):
    """Error of both held steps of the slowest run against time in phase 2, with the 1% band.

    Runs with a swept bench current or clock duty belong to rows of their
    own and are left out, so the plot shows the row of the specification.
    """
    runs = [folder for folder in sorted((spec / "integrator_step").glob("*"))
            if "ibias" not in folder.name and "duty" not in folder.name]
    worst, worst_time = None, -1.0
    for folder in runs:
        value = last_figure(folder, "settle_ns")
        if value is not None and value > worst_time:
            worst, worst_time = folder, value
    if worst is None:
        raise ValueError("no integrator_step run with a settle_ns figure")
    supply = re.search(r"_(\d)p(\d+)V_", worst.name)
    vdd = float(f"{supply[1]}.{supply[2]}")
    record = read_wrdata(worst / "integrator_step.txt")
    t, vint, p2 = record.time, record.values[:, 0], record.values[:, 1]
    starts = crossings(t, p2, vdd / 2, rising=True)[-2:]
    ends = crossings(t, p2, vdd / 2, rising=False)

    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for start in starts:
        later = ends[ends > start]
        stop = (later[0] if later.size else t[-1]) - HOLD_END
        window = (t > stop - FINAL_WINDOW) & (t <= stop)
        final = np.mean(vint[window])
        step = final - np.interp(start, t, vint)
        shown = (t >= start - 0.5e-9) & (t <= start + 12e-9)
        sense = "rising" if step > 0 else "falling"
        axis.plot(1e9 * (t[shown] - start), 100 * (vint[shown] - final) / abs(step), lw=0.8,
                  label=f"{sense} step, {1e3 * abs(step):.0f} mV")
    axis.axhspan(-1, 1, color="0.85", lw=0)
    axis.axvline(7, color="0.4", ls="--", lw=0.8)
    axis.set_ylim(-5, 5)
    axis.set_xlim(-0.5, 12)
    axis.set_xlabel("Time from the 50% rise of phase 2 (ns)")
    axis.set_ylabel("Error (% of step)")
    axis.legend(fontsize=7)
    axis.set_title(f"Integrator steps, {worst.name}: {worst_time:.2f} ns")
    save(figure, doc / "integrator_step.png", f"{run}: integrator_step bench, extracted OTA core")


def ota_bode(spec, doc, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)
    for folder in sorted((spec / "ota_ac").glob("*")):
        path = folder / "ota_ac_bode.txt"
        if not path.exists():
            continue
        data = np.loadtxt(path)
        magnitude.semilogx(data[:, 0], data[:, 1], lw=0.6)
        phase.semilogx(data[:, 0], data[:, 3], lw=0.6, label=folder.name)
    magnitude.axhline(0, color="0.5", lw=0.6)
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.legend(fontsize=4, ncol=3)
    magnitude.set_title("OTA open loop into 0.4 pF, every corner and temperature")
    save(figure, doc / "ota_bode.png", f"{run}: ota_ac bench, extracted OTA core")


def offsets(spec, doc, run):
    values = {}
    for folder in sorted((spec / "offset").glob("*sample*")):
        value = last_figure(folder, "offset_mv")
        if value is not None:
            values.setdefault(folder.name.split("_sample")[0], []).append(value)
    if not values:
        raise ValueError("no offset sample with an offset_mv figure")
    figure, axis = plt.subplots(figsize=(5.6, 3.2))
    for index, (corner, samples) in enumerate(sorted(values.items())):
        axis.plot(samples, np.full(len(samples), index), "o", ms=3,
                  label=f"{corner}: sigma {np.std(samples, ddof=1):.2f} mV")
    axis.set_yticks([])
    axis.set_xlabel("Input-referred offset (mV)")
    axis.set_title("Offset of the mismatch samples")
    axis.legend(fontsize=7)
    save(figure, doc / "offset_samples.png", f"{run}: offset bench, 16 samples a corner")


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    spec, doc, run = Path(argv[1]), Path(argv[2]), argv[3]
    spectra(spec, doc, run)
    integrator_step(spec, doc, run)
    ota_bode(spec, doc, run)
    offsets(spec, doc, run)
    sweeps = Path("build/model_sweeps") / TYPICAL
    if (sweeps / "sndr_level.txt").exists():
        sndr_level(sweeps, doc)
    else:
        print(f"no {sweeps / 'sndr_level.txt'}: run make model-sweeps for the level plot")
    if len(argv) == 5:
        spectra2(spec, Path(argv[4]), doc, run)
        sweeps2 = Path("build/model2_sweeps") / TYPICAL
        if (sweeps / "sndr_level.txt").exists() and (sweeps2 / "sndr_level.txt").exists():
            sndr_level2(sweeps, sweeps2, doc)
        else:
            print("no level sweeps of both loops: run make model-sweeps and make model2-sweeps")


if __name__ == "__main__":
    main(sys.argv)
