#!/usr/bin/env python3
"""Controller bench against its reference model in Icarus and Verilator, and the Icarus reset test."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ["rtl/sigstep_ctrl.sv", "rtl/sigstep_clkgate.sv"]
BENCH = ["tests/cases/ctrl_bench.sv", "tests/cases/ctrl_model.sv"]
RESET = ["tests/cases/ctrl_reset.sv"]
TABLE_DELTAS = range(120, 185)
# the product build, and the one that transistor benches start from a settled operating point
BUILDS = (("", {}), ("_settled", {"WARMUP": 0, "AVG_PAIRS": 2}))
SHOWN_LINES = 10


class BenchError(Exception):
    pass


def read_count(text, name, source):
    """The one whole number that a log prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} prints {len(values)} lines of {name}, not 1")
    value = values[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"{source} prints {name} = {value!r}, not a count")
    return int(value)


def design_point(makefile):
    """CAL_STEPS and CAL_R0 as the controller's makefile sets them."""
    values = {}
    for line in makefile.read_text().splitlines():
        name, separator, value = line.partition("?=")
        if separator and name.strip() in ("CAL_STEPS", "CAL_R0"):
            values[name.strip()] = value.strip()
    if set(values) != {"CAL_STEPS", "CAL_R0"}:
        raise BenchError(f"{makefile} sets no CAL_STEPS or no CAL_R0")
    return ROOT / values["CAL_STEPS"], values["CAL_R0"]


def load_caltable():
    spec = importlib.util.spec_from_file_location("caltable", ROOT / "rtl/caltable.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_codes(caltable, steps, units, ratio):
    """Codes of rtl/caltable.py for every delta of the bench, saturated outside its table."""
    table = caltable.codes(caltable.removed_units(steps, units), units, ratio)
    codes = []
    for delta in TABLE_DELTAS:
        if delta in table:
            codes.append(table[delta])
        else:
            codes.append(0 if delta < caltable.FIRST_DELTA else caltable.HIGHEST_CODE)
    return codes


def write_table(path):
    caltable = load_caltable()
    steps_file, ratio = design_point(ROOT / "rtl/Makefile.inc")
    try:
        steps, units = caltable.read_steps(steps_file)
        codes = expected_codes(caltable, steps, units, caltable.number(ratio, "CAL_R0"))
    except ValueError as error:
        raise BenchError(f"rtl/caltable.py: {error}") from None
    path.write_text("".join(f"{code:02x}\n" for code in codes))


def run_tool(command, log):
    """Run one tool into its log, from the project root."""
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def show_failures(name, text):
    lines = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in lines[:SHOWN_LINES]:
        print(f"{name}: {line}")
    if len(lines) > SHOWN_LINES:
        print(f"{name}: {len(lines) - SHOWN_LINES} more lines in its log")


def icarus_bench(folder, table, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"-Pctrl_bench.{name}={value}" for name, value in parameters.items()]
    run_tool(["iverilog", "-g2012", "-I", "rtl", "-s", "ctrl_bench", *settings, "-o", str(folder / "ctrl_bench.vvp"),
              *BENCH, *CONTROLLER], folder / "build.log")
    return run_tool(["vvp", "-n", str(folder / "ctrl_bench.vvp"), f"+table={table}"], folder / "run.log")


def verilator_bench(folder, table, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"-G{name}={value}" for name, value in parameters.items()]
    run_tool(["verilator", "--binary", "--timing", "-j", "2", "-Irtl", "--top-module", "ctrl_bench", *settings,
              "-Mdir", str(folder / "obj"), "-o", "ctrl_bench", *BENCH, *CONTROLLER], folder / "build.log")
    return run_tool([str(folder / "obj" / "ctrl_bench"), f"+table={table}"], folder / "run.log")


def icarus_reset(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"-Pctrl_reset.{name}={value}" for name, value in parameters.items()]
    run_tool(["iverilog", "-g2012", "-I", "rtl", "-s", "ctrl_reset", *settings, "-o", str(folder / "ctrl_reset.vvp"),
              *RESET, *CONTROLLER], folder / "build.log")
    return run_tool(["vvp", "-n", str(folder / "ctrl_reset.vvp")], folder / "run.log")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    table = out / "caltable_expected.hex"
    errors = []

    try:
        write_table(table)
    except BenchError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1

    # both simulators run the same bench on both builds, and their failures add up
    failures = checks = 0
    runs = [(f"{simulator}{suffix}", bench, parameters)
            for suffix, parameters in BUILDS
            for simulator, bench in (("icarus", icarus_bench), ("verilator", verilator_bench))]
    for name, bench, parameters in runs:
        try:
            text = bench(out / name, table, parameters)
            show_failures(name, text)
            count = read_count(text, "failures", f"{name} bench")
            done = read_count(text, "checks", f"{name} bench")
            if done == 0:
                raise BenchError(f"{name} bench made no checks")
            print(f"{name}: {done} checks, {count} failed")
            failures += count
            checks += done
        except BenchError as error:
            errors.append(str(error))

    unknowns = 0
    for suffix, parameters in BUILDS:
        name = f"reset{suffix}"
        try:
            text = icarus_reset(out / name, parameters)
            show_failures(name, text)
            count = read_count(text, "reset_unknowns", f"{name} test")
            if read_count(text, "samples", f"{name} test") == 0:
                raise BenchError(f"{name} test sampled no output")
            print(f"{name}: {count} unknown output bits")
            unknowns += count
        except BenchError as error:
            errors.append(str(error))

    if errors:
        for error in errors:
            print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
