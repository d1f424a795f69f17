#!/usr/bin/env python3
"""Check a make target's CORNER, VDD and TEMP and print the matching signoff sim options."""
import argparse
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (0.0, 110.0)
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sigstep.limits.toml"


def corner_temperature(corner):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return next(float(entry["temp"]) for entry in corners if entry["name"] == corner)


def number(text, name, low, high, target):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"make {target}: {name}={text} is not a number") from None
    if not low <= value <= high:
        raise SystemExit(f"make {target}: {name}={text} lies outside {low:g} to {high:g}, the specified range")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    parser.add_argument("--target", default="sim", help="the make target, for its messages")
    args = parser.parse_args(argv)
    if args.corner not in CORNERS:
        raise SystemExit(f"make {args.target}: CORNER={args.corner} is not a corner; "
                         f"use one of {', '.join(CORNERS)}")
    options = ["--corner", args.corner]
    if args.vdd:
        options += ["--at", f"vdd={number(args.vdd, 'VDD', *VDD_RANGE, args.target):g}"]
    # Temperature is always given, so that signoff sim runs this one point and not also
    # the operating points of other rows.
    temp = number(args.temp, "TEMP", *TEMP_RANGE, args.target) if args.temp else corner_temperature(args.corner)
    options += ["--at", f"temp={temp:g}"]
    print(" ".join(options))
    return 0


if __name__ == "__main__":
    sys.exit(main())
