"""Waveform files and figures that the benches write, read for their post scripts."""
import math
import re
from pathlib import Path


class ScoreError(Exception):
    pass


def read_table(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ScoreError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise ScoreError(f"{path} is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    missing = [name for name in required if name not in names]
    if missing:
        raise ScoreError(f"{path} lacks the columns {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ScoreError(f"{path}:{number}: {len(fields)} fields where {len(names)} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ScoreError(f"{path}:{number}: a field is not a number") from None
        for name, value in zip(names, values):
            table[name].append(value)
    if len(table["time"]) < 2:
        raise ScoreError(f"{path} holds no waveform")
    return table


def read_figure(path, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScoreError(f"cannot read {path}: {error.strerror}") from None
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise ScoreError(f"{path} holds {len(values)} lines '{name} = ...', not one")
    try:
        value = float(values[0])
    except ValueError:
        raise ScoreError(f"{path}: {name} is not a number: {values[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise ScoreError(f"{path}: {name} must be positive and finite, not {value}")
    return value


def rising_edges(times, values, level):
    return [times[i] for i in range(1, len(values)) if values[i - 1] < level <= values[i]]


def falling_edges(times, values, level):
    return [times[i] for i in range(1, len(values)) if values[i - 1] >= level > values[i]]


def value_at(times, values, when):
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise ScoreError(f"no sample at {when:.4g} s")


def clock_period(table, level):
    """Mean period of the clk column over its rising edges."""
    edges = rising_edges(table["time"], table["clk"], level)
    if len(edges) < 3:
        raise ScoreError("the clock does not run")
    return (edges[-1] - edges[0]) / (len(edges) - 1)
