#!/usr/bin/env python3
"""Worst and median of the model's figures over the draws of one signoff sim run."""
import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402

# figure, the direction that is worse, and its unit
FIGURES = (("sndr_db", "low", "dB"), ("dnl_lsb", "wide", "LSB"), ("inl_lsb", "wide", "LSB"),
           ("gain_error_pct", "wide", "%"), ("spread_worst_pct", "wide", "%"),
           ("averaged_worst_pct", "wide", "%"), ("sweep_worst_pct", "wide", "%"))


class SummaryError(Exception):
    pass


def draws(folder, corner):
    """Each run's figures, the nominal run first if there is one."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        runs = [path for path in [Path(folder) / corner] if path.is_dir()]
    if not runs:
        raise SummaryError(f"no runs of corner {corner} in {folder}")
    result = []
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise SummaryError(f"{run} holds no command.log")
        figures = blocks.parse(log.read_text(), str(log))
        missing = [name for name, _worse, _unit in FIGURES if name not in figures]
        if missing:
            raise SummaryError(f"{log} printed no {', '.join(missing)}")
        result.append((run.name, figures))
    return result


def worst(values, worse):
    if worse == "low":
        return min(values)
    return max(values, key=abs)


def summary(runs):
    lines = [f"model over {len(runs)} draw{'s' if len(runs) != 1 else ''}:"]
    for name, worse, unit in FIGURES:
        per_draw = [worst(figures[name], worse) for _run, figures in runs]
        typical = statistics.median(per_draw if worse == "low" else [abs(value) for value in per_draw])
        label = "median" if worse == "low" else "median of |worst|"
        lines.append(f"  {name:18s} worst {worst(per_draw, worse):8.3f} {unit:4s}{label} {typical:.3f} {unit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's folder of a signoff sim run (OUT/spec/model)")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        lines = summary(draws(args.folder, args.corner))
    except (SummaryError, blocks.BlockError) as error:
        print(f"model summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
