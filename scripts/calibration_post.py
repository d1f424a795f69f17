#!/usr/bin/env python3
"""Residual inter-stage gain after self-calibration, from the calibration bench's node voltages.

The two measurement cycles leave the stage-2 top plates at plus and minus one stage-1 LSB
times the residue gain. The stage-2 count q is the whole span that the stage-2 steps of a
conversion cover, divided by their weights in q, so a stray on one group moves it by that
group's share alone. Residue over 16 q, with q from the first conversion after the code is
applied, is the calibrated gain ratio. With q from the measurement cycles it is r at code 0.
The stage-2 decisions of the measurement cycles are decoded again to give the delta code.
"""
import os
import sys
from pathlib import Path

from waveform import ScoreError, clock_period, falling_edges, read_table, value_at

COLUMNS = ["time", "clk", "s2_trk", "cmp2", "cal_busy", "cal3", "cal2", "cal1", "cal0", "top2"]
HOLD_DELAY = 15e-9  # after tracking ends, before the first evaluation
STEP_DELAY = 20e-9  # after a clock edge, while the comparator is in reset
DECISIONS = 11  # six comparisons, then the half-LSB one five times
CONVERSION_WEIGHTS = (8, 8, 4, 2, 1)  # stage-2 steps of a conversion, in q
MEASUREMENT_WEIGHTS = (8, 8, 4, 2, 1, 0.5)  # with the half-q step of a measurement cycle


def half_lsb_code(table, track_end, period, level):
    """Dh = 2 D2 + b7, from the comparator output just before each registering edge."""
    bits = []
    for index in range(1, DECISIONS + 1):
        when = track_end + index * period - 2e-9
        bits.append(1 if value_at(table["time"], table["cmp2"], when) >= level else 0)
    d2 = 16 * bits[0] + 16 * bits[1] + 8 * bits[2] + 4 * bits[3] + 2 * bits[4] + bits[5]
    majority = 1 if sum(bits[6:]) >= 3 else 0
    return 2 * d2 + majority


def unit_step(table, track_end, period, weights):
    """Volts per q at the top plates: the sum of the step sizes over the sum of their weights."""
    levels = [value_at(table["time"], table["top2"], track_end + index * period + STEP_DELAY)
              for index in range(len(weights) + 1)]
    span = sum(abs(after - before) for before, after in zip(levels, levels[1:]))
    return span / sum(weights)


def evaluate(table, swing):
    level = swing / 2
    times = table["time"]
    period = clock_period(table, level)

    busy_end = falling_edges(times, table["cal_busy"], level)
    if not busy_end:
        raise ScoreError("calibration never finished (cal_busy did not fall)")
    track_ends = falling_edges(times, table["s2_trk"], level)
    before = [edge for edge in track_ends if edge < busy_end[0]]
    after = [edge for edge in track_ends if edge > busy_end[0]]
    if len(before) < 2:
        raise ScoreError("fewer than two measurement cycles before the code was applied")
    if not after:
        raise ScoreError("no conversion after the code was applied")
    plus_end, minus_end, converted_end = before[-2], before[-1], after[0]

    plus = value_at(times, table["top2"], plus_end + HOLD_DELAY)
    minus = value_at(times, table["top2"], minus_end + HOLD_DELAY)
    residue = (plus - minus) / 2
    step = unit_step(table, converted_end, period, CONVERSION_WEIGHTS)
    step_code0 = (unit_step(table, plus_end, period, MEASUREMENT_WEIGHTS)
                  + unit_step(table, minus_end, period, MEASUREMENT_WEIGHTS)) / 2
    if residue <= 0 or step <= 0 or step_code0 <= 0:
        raise ScoreError(f"no usable residue ({residue:.4g} V) or step ({step:.4g} V)")
    ratio = residue / (16 * step)

    delta = half_lsb_code(table, plus_end, period, level) - half_lsb_code(table, minus_end, period, level)
    code = 0
    for bit in (3, 2, 1, 0):
        code = 2 * code + (1 if value_at(times, table[f"cal{bit}"], busy_end[0] + period) >= level else 0)
    return {
        "gain_error_pct": (ratio - 1) * 100,
        "ratio": ratio,
        "ratio_code0": residue / (16 * step_code0),
        "delta": delta,
        "code": code,
        "residue_mv": residue * 1e3,
        "step_mv": step * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("calibration_post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        figures = evaluate(read_table(folder / "calibration.txt", COLUMNS), swing)
    except (ScoreError, ValueError) as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_pct = {figures['gain_error_pct']:.3f}")
    print(f"ratio = {figures['ratio']:.4f}")
    print(f"ratio_code0 = {figures['ratio_code0']:.4f}")
    print(f"delta = {figures['delta']}")
    print(f"code = {figures['code']}")
    print(f"residue_mv = {figures['residue_mv']:.3f}")
    print(f"step_mv = {figures['step_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
