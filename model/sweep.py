#!/usr/bin/env python3
"""Residual gain error after calibration against the ratio r, with noise, from one model run.

The blocks of one run (its stage2, chain, noise, comparator and cmp_inplace logs) are
read back, and r is moved by resizing the stage-2 top plate: N scales with r, so code k
takes its measured units off a plate of N r / r0 units, as across corners and draws.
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

LIMIT_PCT = 2.5


def read_run(folder, temperature_c):
    figures = {}
    for name in ("stage2", "chain", "noise", "comparator", "cmp_inplace"):
        log = Path(folder) / f"{name}.log"
        if not log.is_file():
            raise model.ModelError(f"{log} is missing")
        figures[name] = blocks.parse(log.read_text(), str(log))
    return model.Blocks.from_figures(figures, temperature_c)


def resized(parts, ratio):
    """The blocks with the stage-2 plate resized to give ratio r at code 0."""
    gain = parts.code_gain
    units = 15 * gain[15] / (gain[15] - 1)
    removed = units * (1 - 1 / gain)
    converter = model.Converter(parts, {})
    scale = ratio / converter.ratio(0)
    plate = units * scale
    moved = model.Blocks(**{**parts.__dict__})
    moved.code_gain = plate / (plate - removed)
    moved.stage2_weights_v = parts.stage2_weights_v / scale
    return moved


def sweep(parts, table, ratios, runs, seed):
    rows = []
    for ratio in ratios:
        converter = model.Converter(resized(parts, ratio), table)
        plus, minus = converter.measure()
        quiet = (converter.ratio(model.table_code(table, int(plus[0] - minus[0]))) - 1) * 100
        noise = np.random.default_rng([seed, int(round(ratio * 1000))])
        plus, minus = converter.measure(noise, runs=runs)
        errors = np.array([(converter.ratio(model.table_code(table, int(delta))) - 1) * 100
                           for delta in plus - minus])
        rows.append((ratio, quiet, errors.mean(), errors.std(), errors[np.argmax(np.abs(errors))],
                     100 * np.mean(np.abs(errors) > LIMIT_PCT)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="one model run's folder (OUT/spec/model/CORNER or CORNER_sample_N)")
    parser.add_argument("--corner", required=True, choices=corner_args.CORNERS, help="the run's corner")
    parser.add_argument("--runs", type=int, default=1000, help="noisy calibrations at each r")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-o", "--output", type=Path, help="table file, for the plots")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")
    try:
        parts = read_run(args.folder, corner_args.corner_temperature(args.corner))
        rows = sweep(parts, model.read_caltable(), np.round(np.arange(1.05, 1.2501, 0.005), 3),
                     args.runs, args.seed)
    except (model.ModelError, blocks.BlockError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    header = "ratio quiet_pct mean_pct sigma_pct worst_pct beyond_limit_pct"
    lines = [header] + [" ".join(f"{value:.3f}" for value in row) for row in rows]
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
