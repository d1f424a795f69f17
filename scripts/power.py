#!/usr/bin/env python3
"""Power bench: the analog core deck and the gate-level controller deck, on transistors.

Runs benches/power_analog.sp and benches/power_logic.sp in $SIGNOFF_DIR with signoff's
header, and prints total_uw with its parts.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class PowerError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise PowerError(f"${name} is not set: run this through signoff")
    return value


def compose(deck, includes):
    """The deck with its title first, then signoff's header and netlists, $ROOT filled in."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {deck}: {error.strerror}") from None
    if not lines:
        raise PowerError(f"{deck} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + [body, ""])


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PowerError(f"{name}: unreadable figure line: {line.strip()}") from None
    if result.returncode != 0:
        raise PowerError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    return figures


def pick(figures, name, deck):
    if name not in figures:
        raise PowerError(f"{deck} printed no {name} (see {deck}.log)")
    return figures[name]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        gate_level = ROOT / "build/rtl/sigstep_ctrl_gl.spice"
        for path in (header, netlist, kit, gate_level):
            if not Path(path).is_file():
                raise PowerError(f"missing {path}")
        (folder / ".spiceinit").write_text(SPICEINIT)

        analog = simulate("power_analog", compose(ROOT / "benches/power_analog.sp", [header, netlist]), folder)
        logic = simulate("power_logic", compose(ROOT / "benches/power_logic.sp", [header, kit]), folder)
        analog_uw = pick(analog, "analog_uw", "power_analog")
        reference_uw = pick(analog, "ref_uw", "power_analog")
        logic_uw = pick(logic, "logic_uw", "power_logic")
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog_uw:.2f}")
    print(f"logic_uw = {logic_uw:.2f}")
    print(f"reference_uw = {reference_uw:.2f}")
    print(f"total_uw = {analog_uw + logic_uw:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
