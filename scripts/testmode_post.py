#!/usr/bin/env python3
"""Production test mode read from the test-mode bench's digital outputs.

The delta is read from DOUT[6:0] and the mapped code from CAL while DVALID is high between
the second measurement cycle and the fall of CAL_BUSY, which is the only strobe that test
mode gives there. CAL_BUSY falls at the same edge where CODE takes FORCE, so the forced code
and CAL are read one clock period later.
"""
import os
import sys
from collections.abc import Mapping
from pathlib import Path

from waveform import ScoreError, clock_period, falling_edges, read_table, rising_edges, value_at

DATA = "testmode.txt"
DOUT = [f"dout{bit}" for bit in range(6, -1, -1)]
FRACTION = "dout7"  # the quarter count, half of one half-LSB count
CAL = [f"cal{bit}" for bit in range(3, -1, -1)]
CODE = [f"code{bit}" for bit in range(3, -1, -1)]
COLUMNS = ["time", "clk", "test", "s2_trk", "cal_busy", "dvalid", "cal_range", "force_en", FRACTION] + DOUT + CAL + CODE

# a logic level is read only outside the middle half of the swing, where the bridge puts x
UNDEFINED = (0.25, 0.75)


def bit(table, name, when, swing):
    value = value_at(table["time"], table[name], when)
    share = value / swing
    if UNDEFINED[0] < share < UNDEFINED[1]:
        raise ScoreError(f"{name} is undefined at {when * 1e9:.1f} ns ({value:.3f} V)")
    return 1 if share >= UNDEFINED[1] else 0


def word(table, names, when, swing):
    """Unsigned value of the pins, most significant first."""
    value = 0
    for name in names:
        value = 2 * value + bit(table, name, when, swing)
    return value


def load(source):
    if isinstance(source, Mapping):
        missing = [name for name in COLUMNS if name not in source]
        if missing:
            raise ScoreError(f"the table lacks the columns {', '.join(missing)}")
        lengths = {len(source[name]) for name in COLUMNS}
        if len(lengths) != 1 or lengths.pop() < 2:
            raise ScoreError("the table's columns are empty or of unequal length")
        return source
    path = Path(source)
    return read_table(path / DATA if path.is_dir() else path, COLUMNS)


def evaluate(source, swing):
    table = load(source)
    level = swing / 2
    times = table["time"]
    period = clock_period(table, level)

    busy_end = falling_edges(times, table["cal_busy"], level)
    if not busy_end:
        raise ScoreError("the measurement never finished (cal_busy did not fall)")
    busy_end = busy_end[0]
    track_ends = [edge for edge in falling_edges(times, table["s2_trk"], level) if edge < busy_end]
    if len(track_ends) < 2:
        raise ScoreError("fewer than two measurement cycles before cal_busy fell")
    minus_end = track_ends[-1]

    # delta and mapped code
    strobes = [edge for edge in rising_edges(times, table["dvalid"], level) if minus_end < edge < busy_end]
    if len(strobes) != 1:
        raise ScoreError(f"dvalid rose {len(strobes)} times after the measurement, where test mode raises it once")
    ends = [edge for edge in falling_edges(times, table["dvalid"], level) if edge > strobes[0]]
    read_time = (strobes[0] + ends[0]) / 2 if ends else strobes[0] + period / 2
    delta = word(table, DOUT, read_time, swing) + bit(table, FRACTION, read_time, swing) / 2
    code = word(table, CAL, read_time, swing)
    out_of_range = bit(table, "cal_range", read_time, swing)

    # forced code
    forced_time = busy_end + period
    if forced_time > times[-1]:
        raise ScoreError("the run ends before the forced code can be read")
    if not (bit(table, "force_en", busy_end - period / 2, swing) and bit(table, "force_en", forced_time, swing)):
        raise ScoreError("force_en is not high when the controller registers the code")
    forced_code = word(table, CODE, forced_time, swing)
    kept = word(table, CAL, forced_time, swing) == code

    return {
        "delta": delta,
        "code": code,
        "cal_range": out_of_range,
        "forced_code": forced_code,
        "cal_kept": int(kept),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("testmode_post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        figures = evaluate(folder, swing)
    except (ScoreError, ValueError) as error:
        print(f"testmode_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
