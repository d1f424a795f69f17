#!/usr/bin/env python3
"""Residual inter-stage gain after self-calibration, from the calibration bench's node voltages.

Each measurement cycle leaves the stage-2 top plates at plus or minus one stage-1 LSB times
the residue gain. The stage-2 count q is the whole span that the stage-2 steps of a
conversion cover, divided by their weights in q, so a stray on one group moves it by that
group's share alone. Residue over 16 q, with q from the first conversion after the code is
applied, is the calibrated gain ratio. With q from the measurement cycles it is r at code 0.
The stage-2 decisions of the measurement cycles are decoded again to give the delta, and its
distance from 64 r is the count error.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import sigstep_model as model  # noqa: E402
from waveform import ScoreError, clock_period, falling_edges, read_table, value_at  # noqa: E402

COLUMNS = ["time", "clk", "s2_trk", "cmp2", "cal_busy", "cal3", "cal2", "cal1", "cal0", "top2"]
HOLD_DELAY = 15e-9  # after tracking ends, before the first evaluation
STEP_DELAY = 20e-9  # after a clock edge, while the comparator is in reset
SEARCH = 7  # six comparisons of the conversion steps, then the half-q one
VOTES = 5  # the quarter-q comparison, repeated
CONVERSION_WEIGHTS = (8, 8, 4, 2, 1)  # stage-2 steps of a conversion, in q
MEASUREMENT_WEIGHTS = (8, 8, 4, 2, 1, 0.5, 0.25)  # with the half- and quarter-q steps
D2_WEIGHTS = (16, 16, 8, 4, 2, 1)
QUARTERS_PER_HALF = 2


def quarter_code(table, track_end, period, level):
    """Q = 4 D2 + 2 h + vote, from the comparator output just before each registering edge."""
    bits = []
    for index in range(1, SEARCH + VOTES + 1):
        when = track_end + index * period - 2e-9
        bits.append(1 if value_at(table["time"], table["cmp2"], when) >= level else 0)
    d2 = sum(weight * bit for weight, bit in zip(D2_WEIGHTS, bits))
    majority = 1 if sum(bits[SEARCH:]) > VOTES // 2 else 0
    return 4 * d2 + 2 * bits[SEARCH - 1] + majority


def unit_step(table, track_end, period, weights):
    """Volts per q at the top plates: the sum of the step sizes over the sum of their weights."""
    levels = [value_at(table["time"], table["top2"], track_end + index * period + STEP_DELAY)
              for index in range(len(weights) + 1)]
    span = sum(abs(after - before) for before, after in zip(levels, levels[1:]))
    return span / sum(weights)


def rounded_mean(deltas):
    """The controller's mean of the pairs' quarter deltas, rounded half up."""
    return (sum(deltas) + len(deltas) // 2) // len(deltas)


def evaluate(table, swing, pairs=1, codes=None):
    level = swing / 2
    times = table["time"]
    period = clock_period(table, level)

    busy_end = falling_edges(times, table["cal_busy"], level)
    if not busy_end:
        raise ScoreError("calibration never finished (cal_busy did not fall)")
    track_ends = falling_edges(times, table["s2_trk"], level)
    before = [edge for edge in track_ends if edge < busy_end[0]]
    after = [edge for edge in track_ends if edge > busy_end[0]]
    if len(before) < 2 * pairs:
        raise ScoreError(f"fewer than {2 * pairs} measurement cycles before the code was applied")
    if not after:
        raise ScoreError("no conversion after the code was applied")
    cycles, converted_end = before[-2 * pairs:], after[0]
    step = unit_step(table, converted_end, period, CONVERSION_WEIGHTS)

    deltas, ratios = [], []
    for plus_end, minus_end in zip(cycles[0::2], cycles[1::2]):
        plus = value_at(times, table["top2"], plus_end + HOLD_DELAY)
        minus = value_at(times, table["top2"], minus_end + HOLD_DELAY)
        residue = (plus - minus) / 2
        step_code0 = (unit_step(table, plus_end, period, MEASUREMENT_WEIGHTS)
                      + unit_step(table, minus_end, period, MEASUREMENT_WEIGHTS)) / 2
        if residue <= 0 or step <= 0 or step_code0 <= 0:
            raise ScoreError(f"no usable residue ({residue:.4g} V) or step ({step:.4g} V)")
        ratios.append((residue, residue / (16 * step_code0)))
        deltas.append(quarter_code(table, plus_end, period, level)
                      - quarter_code(table, minus_end, period, level))

    residue = sum(pair[0] for pair in ratios) / pairs
    ratio = residue / (16 * step)
    ratio_code0 = sum(pair[1] for pair in ratios) / pairs
    delta = rounded_mean(deltas)
    code = 0
    for bit in (3, 2, 1, 0):
        code = 2 * code + (1 if value_at(times, table[f"cal{bit}"], busy_end[0] + period) >= level else 0)
    expected = None if codes is None else model.table_code(codes, delta)
    return {
        "measurement_cycles": len(before),
        "code_expected": expected,
        "gain_error_pct": (ratio - 1) * 100,
        "ratio": ratio,
        "ratio_code0": ratio_code0,
        "delta_quarter": delta,
        "delta": delta / QUARTERS_PER_HALF,
        "count_error": delta / QUARTERS_PER_HALF - 64 * ratio_code0,
        "pairs": len(deltas),
        "pair_deltas": deltas,
        "code": code,
        "residue_mv": residue * 1e3,
        "step_mv": step * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""),
                        help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--pairs", type=int, default=1, help="measurement pairs that the run averages")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if not args.folder or not folder.is_dir():
        print("calibration_post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    if args.pairs < 1:
        print(f"calibration_post: --pairs must be at least 1, not {args.pairs}", file=sys.stderr)
        return 2
    try:
        swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        figures = evaluate(read_table(folder / "calibration.txt", COLUMNS), swing, args.pairs,
                           model.read_caltable())
    except (ScoreError, model.ModelError, ValueError) as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_pct = {figures['gain_error_pct']:.3f}")
    print(f"ratio = {figures['ratio']:.4f}")
    print(f"ratio_code0 = {figures['ratio_code0']:.4f}")
    print(f"delta = {figures['delta']:g}")
    print(f"delta_quarter = {figures['delta_quarter']}")
    print(f"count_error = {figures['count_error']:.3f}")
    print(f"code = {figures['code']}")
    print(f"code_difference = {figures['code'] - figures['code_expected']}")
    print(f"measurement_cycles = {figures['measurement_cycles']}")
    if args.pairs > 1:
        print(f"pairs = {figures['pairs']}")
        for delta in figures["pair_deltas"]:
            print(f"pair_delta_quarter = {delta}")
    print(f"residue_mv = {figures['residue_mv']:.3f}")
    print(f"step_mv = {figures['step_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
