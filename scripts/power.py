#!/usr/bin/env python3
"""Power bench: the analog core deck and the routed controller deck, on transistors.

Runs benches/power_analog.sp and benches/power_logic.sp in $SIGNOFF_DIR with signoff's
header and cell netlists (the kit's cells extracted from their layouts), and prints total_uw
with its parts. The controller is the flow's routed netlist with the wiring capacitance of
its SPEF (make gl). The clock pins' power comes from the clock source of the logic deck, where a
clock buffer on vddd would draw it, and is counted in the total.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from blocks import FIGURE, SPICEINIT, compose, environment  # noqa: E402,F401


class PowerError(Exception):
    pass


def start(name, text, folder):
    """One ngspice run in the background; the two decks share nothing."""
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, folder):
    returncode = process.wait()
    text = (folder / f"{name}.log").read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PowerError(f"{name}: unreadable figure line: {line.strip()}") from None
    if returncode != 0:
        raise PowerError(f"{name}: ngspice exited with {returncode} (see {name}.log)")
    return figures


def pick(figures, name, deck):
    if name not in figures:
        raise PowerError(f"{deck} printed no {name} (see {deck}.log)")
    return figures[name]


def totals(analog, logic):
    """The figures that the bench prints, from the two decks' own figures."""
    parts = {
        "analog_uw": pick(analog, "analog_uw", "power_analog"),
        "logic_uw": pick(logic, "logic_uw", "power_logic"),
        "clock_uw": pick(logic, "clock_uw", "power_logic"),
        "reference_uw": pick(analog, "ref_uw", "power_analog"),
    }
    parts["total_uw"] = parts["analog_uw"] + parts["logic_uw"] + parts["clock_uw"]
    return parts


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        gate_level = ROOT / "build/rtl/sigstep_ctrl_gl.spice"
        for path in (header, netlist, gate_level):
            if not Path(path).is_file():
                raise PowerError(f"missing {path}")
        (folder / ".spiceinit").write_text(SPICEINIT)

        runs = {
            "power_analog": start("power_analog", compose(ROOT / "benches/power_analog.sp", [header, netlist]), folder),
            "power_logic": start("power_logic", compose(ROOT / "benches/power_logic.sp", [header, netlist]), folder),
        }
        analog, logic = (finish(name, process, folder) for name, process in runs.items())
        parts = totals(analog, logic)
    except (PowerError, blocks.BlockError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
