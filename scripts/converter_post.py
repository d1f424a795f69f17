#!/usr/bin/env python3
"""Score the converter bench: codes after calibration against the stage-1 DAC's own line.

Reads converter.txt (wrdata of the bench's digital outputs and input) and run.log (the
dac_slope figure of the bench's cdac1 reference) from the run folder, and prints
code_error_lsb for each converted input, offset_lsb and fit_gain. An input whose line
lies past an end of the code range must give that end code.
"""
import os
import sys
from pathlib import Path

from waveform import ScoreError, falling_edges, read_figure, read_table, rising_edges, value_at

MIDSCALE = 512
TOP_CODE = 1023
THRESHOLD = 0.5  # share of the logic swing
COLUMNS = ["dvalid", "cal_busy", "s1_smp", "vin"] + [f"dout{bit}" for bit in range(9, -1, -1)]


def conversions(table, swing):
    """(input, code) of every conversion strobed after calibration."""
    level = THRESHOLD * swing
    times = table["time"]
    busy_end = falling_edges(times, table["cal_busy"], level)
    if not busy_end:
        raise ScoreError("calibration never finished (cal_busy did not fall)")
    sample_ends = falling_edges(times, table["s1_smp"], level)
    result = []
    for strobe in rising_edges(times, table["dvalid"], level):
        if strobe <= busy_end[0]:
            continue
        sampled = [edge for edge in sample_ends if edge < strobe]
        if not sampled:
            raise ScoreError(f"no sampling phase before the strobe at {strobe:.4g} s")
        # bits are read half a clock after the strobe edge, where they are stable
        code = 0
        for bit in range(9, -1, -1):
            level_bit = value_at(times, table[f"dout{bit}"], strobe + 25e-9)
            code = 2 * code + (1 if level_bit >= level else 0)
        result.append((value_at(times, table["vin"], sampled[-1]), code))
    if not result:
        raise ScoreError("no conversion was strobed after calibration")
    return result


def past_full_scale(vin, slope):
    """True where the DAC's line puts the input outside the code range."""
    ideal = MIDSCALE + slope * vin
    return ideal < 0 or ideal > TOP_CODE


def score(points, slope):
    """Offset-only fit on the DAC's slope over the in-range points, and the gain a full fit would take.

    An input past full scale stays out of the fit and is scored against its end code, or
    against the line where the fitted offset brings the line back inside the range.
    """
    inside = [(vin, code) for vin, code in points if not past_full_scale(vin, slope)]
    if not inside:
        raise ScoreError("no in-range points to score")
    residuals = [code - MIDSCALE - slope * vin for vin, code in inside]
    offset = sum(residuals) / len(residuals)
    errors = []
    for vin, code in points:
        expected = MIDSCALE + offset + slope * vin
        if past_full_scale(vin, slope):
            expected = min(max(expected, 0), TOP_CODE)
        errors.append(code - expected)
    gain = float("nan")
    if len(inside) > 1:
        mean_vin = sum(vin for vin, _ in inside) / len(inside)
        mean_code = sum(code for _, code in inside) / len(inside)
        spread = sum((vin - mean_vin) ** 2 for vin, _ in inside)
        if spread > 0:
            fitted = sum((vin - mean_vin) * (code - mean_code) for vin, code in inside) / spread
            gain = fitted / slope
    return errors, offset, gain


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("converter_post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        slope = read_figure(folder / "run.log", "dac_slope")
        points = conversions(read_table(folder / "converter.txt", ["time"] + COLUMNS), swing)
        errors, offset, gain = score(points, slope)
    except (ScoreError, ValueError) as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    for (vin, code), error in zip(points, errors):
        note = ", past full scale" if past_full_scale(vin, slope) else ""
        print(f"* vin {vin * 1e3:.3f} mV, code {code}{note}")
        print(f"code_error_lsb = {error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"fit_gain = {gain:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
