#!/usr/bin/env python3
"""The datasheet's plots, from the output folder of one signoff run of signoff/sigstep.toml."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import corner_args  # noqa: E402
import sigstep_model as model  # noqa: E402
import sweep  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def figures_of(log):
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    return blocks.parse(log.read_text(), str(log))


def model_draws(spec):
    runs = sorted((spec / "model").glob("ss_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise PlotError(f"no model draws at ss in {spec / 'model'}")
    return [(run, figures_of(run / "command.log")) for run in runs]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def linearity(draws, out, label):
    run, _figures = max(draws, key=lambda item: max(abs(value) for value in item[1]["dnl_lsb"]))
    table = np.loadtxt(run / "linearity.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(table[:, 0], table[:, 1], linewidth=0.6)
    upper.axhline(0.7, color="red", linewidth=0.8)
    upper.axhline(-0.7, color="red", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model, ss, worst of {len(draws)} draws ({run.name}), {label}")
    lower.plot(table[:, 0], table[:, 2], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    save(figure, out / "linearity.png")


def spectrum(draws, out, label):
    run, figures = min(draws, key=lambda item: item[1]["sndr_db"][0])
    codes = np.loadtxt(run / "sine_codes.txt")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(len(power)) / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dB of the signal")
    axes.set_title(f"model, ss, {len(codes)} samples, lowest SNDR of the draws {figures['sndr_db'][0]:.1f} dB\n"
                   f"({run.name}), {label}", fontsize=10)
    save(figure, out / "spectrum.png")


def residual(draws, out, label):
    run = draws[0][0]
    parts = sweep.read_run(run, corner_args.corner_temperature("ss"))
    rows = np.array(sweep.sweep(parts, model.read_caltable(), model.SWEEP_RATIOS, 1000, 1))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(rows[:, 0], rows[:, 1], "-", linewidth=0.8, label="noiseless, worse rounding")
    axes.plot(rows[:, 0], rows[:, 4], "x", markersize=3, label="two-cycle, worst of 1000")
    axes.plot(rows[:, 0], rows[:, 7], "o", markersize=2, label="eight pairs, worst of 1000")
    for limit in (sweep.LIMIT_PCT, -sweep.LIMIT_PCT):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("gain ratio r at code 0")
    axes.set_ylabel("residual gain error (%)")
    axes.set_title(f"model, blocks of ss {run.name}, {label}")
    axes.legend(fontsize=7)
    save(figure, out / "residual.png")


def calsteps(spec, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        steps = figures_of(spec / "calstep" / corner / "run.log").get("step_pct", [])
        if len(steps) != 15:
            raise PlotError(f"calstep at {corner} printed {len(steps)} steps, not 15")
        axes.plot(range(1, 16), steps, "o-", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(1.5, color="red", linewidth=0.8)
    axes.axhline(3.0, color="red", linewidth=0.8)
    axes.set_xlabel("calibration code (step from the code below)")
    axes.set_ylabel("stage-2 gain step (%)")
    axes.set_title(f"calstep, extracted cdac2, {label}")
    axes.legend(fontsize=7)
    save(figure, out / "calsteps.png")


def settling(spec, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = spec / "amplifier" / corner / "amplifier.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        table = np.loadtxt(path, skiprows=1)
        time, vdiff, amp = table[:, 0], table[:, 1], table[:, 2]
        start = time[np.argmax((time > 700e-9) & (amp > amp.max() / 2))]
        final = vdiff[time >= 1100e-9].mean()
        reset = np.interp(750e-9, time, vdiff)
        window = time >= start
        error = np.abs(vdiff[window] - final) / abs(final - reset) * 100
        axes.semilogy((time[window] - start) * 1e9, np.maximum(error, 1e-3), linewidth=0.8, label=corner)
    axes.axhline(0.5, color="red", linewidth=0.8)
    axes.axvline(120, color="red", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 400)
    axes.set_ylim(1e-2, 200)
    axes.set_xlabel("time after amplify starts (ns)")
    axes.set_ylabel("error of the step (%)")
    axes.set_title(f"amplifier, largest residue, {label}")
    axes.legend(fontsize=7)
    save(figure, out / "settling.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff output folder, for example build/signoff/sigstep")
    parser.add_argument("--label", required=True, help="names the run in each title, for example 'CI of 1a2b3c4'")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    if not spec.is_dir():
        print(f"plots: {spec} is not a signoff run's spec folder", file=sys.stderr)
        return 2
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        draws = model_draws(spec)
        linearity(draws, args.out, args.label)
        spectrum(draws, args.out, args.label)
        residual(draws, args.out, args.label)
        calsteps(spec, args.out, args.label)
        settling(spec, args.out, args.label)
    except (PlotError, model.ModelError, blocks.BlockError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
