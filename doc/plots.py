# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import bench  # noqa: E402
import phetank_model as pm  # noqa: E402
import waveform as wf  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
COILS = (4, 12)
FIGURE = dict(figsize=(6.4, 3.6), dpi=100)


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def run_folder(run, corner, quality):
    # signoff run names the folder tt_coil_q_12, and signoff sim tt_coil_q_12.0
    for name in (f"{corner}_coil_q_{quality:g}", f"{corner}_coil_q_{float(quality):.1f}"):
        folder = Path(run) / "spec" / "whole" / name
        if (folder / "command.log").is_file():
            return folder
    sys.exit(f"plots: no whole run at {corner}, Q of {quality} in {run}")


def figures(folder):
    """The 'name = number' lines that the whole bench printed."""
    values = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def steady_points(folder):
    """Steady swing of each code that the whole bench held, from its last 20 us."""
    points = []
    for path in sorted(folder.glob("steady_*.txt")):
        code = int(path.stem.split("_")[1])
        data = wf.read_table(path)
        differential = data["v(coilp)"] - data["v(coiln)"]
        stop = data["time"][-1]
        peaks = wf.half_cycle_peaks(data["time"], differential, start=stop - 20e-6, stop=stop)
        points.append((code, float(np.max(peaks))))
    return points


def swing_against_code(run, name, out):
    fig, axes = plt.subplots(1, 2, sharey=True, **FIGURE)
    for axis, quality in zip(axes, COILS):
        rp = pm.coil_rp(quality)
        for corner in CORNERS:
            folder = run_folder(run, corner, quality)
            core = bench.load(folder / "model_fit.json")
            codes = np.arange(1, pm.CODES)
            swings = np.array([core.steady_swing(code, rp) for code in codes])
            shown = np.isfinite(swings) & (swings > 0)
            axis.plot(codes[shown], 1e3 * swings[shown], color=COLOURS[corner], label=f"{corner} model")
            axis.axhline(1e3 * core.trip(core.search(rp)[0]), color=COLOURS[corner], linestyle=":", linewidth=0.8)
            points = steady_points(folder)
            if points:
                axis.plot([p[0] for p in points], [1e3 * p[1] for p in points], "o", color=COLOURS[corner],
                          markersize=4, label=f"{corner} transistors")
        axis.set_title(f"Q of {quality}")
        axis.set_xlabel("code")
        axis.set_xlim(0, 63)
        axis.set_ylim(0, 600)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("steady swing (mV peak, differential)")
    axes[1].legend(fontsize=6, ncol=2)
    fig.suptitle(f"Swing against code: model lines, trips dotted, transistor points ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "swing_against_code.png")
    plt.close(fig)


def lock_against_q(run, name, out):
    qualities = np.linspace(2.5, 30, 111)
    fig, axes = plt.subplots(1, 3, **FIGURE)
    for corner in CORNERS:
        core = bench.load(run_folder(run, corner, 12) / "model_fit.json")
        locks, swings, supplies = [], [], []
        for quality in qualities:
            rp = pm.coil_rp(quality)
            lock, _ = core.search(rp)
            locks.append(lock)
            swings.append(1e3 * core.steady_swing(lock, rp))
            supplies.append(1e6 * core.supply(lock))
        axes[0].plot(qualities, locks, color=COLOURS[corner], label=f"{corner} model")
        axes[1].plot(qualities, swings, color=COLOURS[corner])
        axes[2].plot(qualities, supplies, color=COLOURS[corner])
        for quality in COILS:
            values = figures(run_folder(run, corner, quality))
            if "code" in values:
                axes[0].plot(quality, values["code"], "o", color=COLOURS[corner], markersize=4)
            if "amplitude_mv" in values:
                axes[1].plot(quality, values["amplitude_mv"], "o", color=COLOURS[corner], markersize=4)
            if "supply_current_ua" in values:
                axes[2].plot(quality, values["supply_current_ua"], "o", color=COLOURS[corner], markersize=4)
    for axis, label in zip(axes, ("lock code", "locked swing (mV)", "supply current (uA)")):
        axis.set_xlabel("coil Q")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[1].axhspan(150, 320, color="grey", alpha=0.1)
    axes[0].legend(fontsize=6)
    fig.suptitle(f"Lock against coil Q: model lines, transistor points ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "lock_against_q.png")
    plt.close(fig)


def calibration(run, name, out):
    folder = run_folder(run, "tt", 12)
    data = wf.read_table(folder / "whole.txt")
    t = 1e6 * data["time"]
    vdd = float(np.max(data["v(en)"]))
    differential = data["v(coilp)"] - data["v(coiln)"]
    code = wf.code_word(data, vdd)
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    axes[0].plot(t, 1e3 * differential, linewidth=0.3)
    axes[0].set_ylabel("COILP - COILN (mV)")
    axes[0].set_ylim(-1200, 1200)
    axes[1].step(t, code, where="post")
    axes[1].set_ylabel("CODE")
    axes[2].plot(t, data["v(comp)"], label="COMP")
    axes[2].plot(t, data["v(locked)"] + 0.05, label="LOCKED")
    axes[2].set_ylabel("V")
    axes[2].legend(fontsize=6, loc="center right")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.suptitle(f"Calibration at tt, Q of 12, transistors with the extracted array and sensing path ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "calibration_tt_q12.png")
    plt.close(fig)


def leeson(run, name, out):
    offsets = np.logspace(2, 6, 81)
    fig, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        folder = run_folder(run, corner, 12)
        values = figures(folder)
        if "noise_factor" not in values:
            sys.exit(f"plots: the whole run at {corner}, Q of 12 printed no noise_factor")
        core = bench.load(folder / "model_fit.json")
        rp = pm.coil_rp(12)
        lock, _ = core.search(rp)
        swing = core.steady_swing(lock, rp)
        kelvin = {"tt": 27, "ss": -40, "ff": 85}[corner] + 273.15
        noise = [pm.leeson(offset, 12, swing, rp, values["noise_factor"], kelvin) for offset in offsets]
        axis.semilogx(offsets, noise, color=COLOURS[corner],
                      label=f"{corner}: F {values['noise_factor']:.2f}, {1e3 * swing:.0f} mV")
    axis.axvline(10e3, color="grey", linestyle=":")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"Leeson estimate from .noise, Q of 12, a model estimate ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "leeson_q12.png")
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("run", help="the run's folder, build/signoff/phetank of a signoff run")
    parser.add_argument("--name", required=True, help="the run, as each plot names it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)

    for plot in (swing_against_code, lock_against_q, calibration, leeson):
        progress(plot.__name__)
        plot(arguments.run, arguments.name, out)
    progress(f"written to {out}")


if __name__ == "__main__":
    main()
