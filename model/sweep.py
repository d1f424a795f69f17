#!/usr/bin/env python3
"""Residual gain error after calibration against the ratio r, noiseless and with noise, from one model run.

The blocks of one run (its stage2, chain, noise, comparator and cmp_inplace logs) are read
back, and r is moved by resizing the stage-2 top plate: N scales with r, so code k takes its
measured units off a plate of N r / r0 units, as across corners and draws. The noiseless
figure is the worse of every rounding of D+ and D- that the stage-2 offset allows. The noisy
ones are the spread of so many calibrations in the two-cycle and the averaged mode.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import blocks  # noqa: E402
import corner_args  # noqa: E402
import sigstep_model as model  # noqa: E402

LIMIT_PCT = model.LIMIT_PCT
HEADER = ("ratio quiet_worst_pct two_cycle_mean_pct two_cycle_sigma_pct two_cycle_worst_pct two_cycle_beyond_pct "
          "averaged_sigma_pct averaged_worst_pct averaged_beyond_pct")


def read_run(folder, temperature_c):
    figures = {}
    for name in ("stage2", "chain", "noise", "comparator", "cmp_inplace"):
        log = Path(folder) / f"{name}.log"
        if not log.is_file():
            raise model.ModelError(f"{log} is missing")
        figures[name] = blocks.parse(log.read_text(), str(log))
    return model.Blocks.from_figures(figures, temperature_c)


def sweep(parts, table, ratios, runs, seed):
    rows = []
    for ratio in ratios:
        quiet, _where = model.sweep_worst(parts, table, ratios=[ratio])
        converter = model.Converter(model.resized(parts, ratio), table)
        noise = np.random.default_rng([seed, int(round(ratio * 1000))])
        two_cycle = converter.spread(noise, runs)
        averaged = converter.spread(noise, runs, model.AVERAGED_PAIRS)
        rows.append((ratio, quiet, two_cycle.mean(), two_cycle.std(), two_cycle[np.argmax(np.abs(two_cycle))],
                     100 * np.mean(np.abs(two_cycle) > LIMIT_PCT), averaged.std(),
                     averaged[np.argmax(np.abs(averaged))], 100 * np.mean(np.abs(averaged) > LIMIT_PCT)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="one model run's folder (OUT/spec/model/CORNER or CORNER_sample_N)")
    parser.add_argument("--corner", required=True, choices=corner_args.CORNERS, help="the run's corner")
    parser.add_argument("--runs", type=int, default=1000, help="noisy calibrations at each r in each mode")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-o", "--output", type=Path, help="table file, for the plots")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")
    try:
        parts = read_run(args.folder, corner_args.corner_temperature(args.corner))
        rows = sweep(parts, model.read_caltable(), model.SWEEP_RATIOS, args.runs, args.seed)
    except (model.ModelError, blocks.BlockError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    lines = [HEADER] + [" ".join(f"{value:.3f}" for value in row) for row in rows]
    worst = max(rows, key=lambda row: abs(row[1]))
    lines.append(f"# noiseless worst {worst[1]:+.3f}% at r = {worst[0]:.3f}, at both roundings")
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
