"""Block simulations that give the model its parameters, run through signoff's header and netlists."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")

# deck, and the figures that the model reads from it
DECKS = {
    "stage2": (ROOT / "model/decks/stage2.sp", ("weight_mv", "code_step_mv")),
    "chain": (ROOT / "model/decks/chain.sp", ("inject_voted_mv", "offset_voted_mv", "step_p_mv", "step_n_mv",
                                              "c0_swing_p_mv", "c0_swing_n_mv")),
    "noise": (ROOT / "benches/noise.sp",
              ("topplate_ff", "frozen_est_mv", "amplify_est_mv", "stage1_ktc_mv")),
    "comparator": (ROOT / "model/decks/comparator.sp", ("offset1_mv", "noise1_est_mv", "noise2_est_mv")),
    "cmp_inplace": (ROOT / "benches/cmp_inplace.sp", ("offset_mv",)),
}


class BlockError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BlockError(f"${name} is not set: run this through signoff")
    return value


def inline(path, depth=0):
    """The deck's lines with $ROOT filled in and the project's own includes read in place."""
    if depth > 8:
        raise BlockError(f"includes nest too deep at {path}")
    try:
        lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    result = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT) + "/"):
            target = Path(words[1])
            if target.suffix == ".spice" and target.parent.name in ("spice", "benches"):
                result += inline(target, depth + 1)
                continue
        result.append(line)
    return result


def compose(deck, includes):
    """The deck with its title first, then signoff's header and netlists."""
    lines = inline(deck)
    if not lines:
        raise BlockError(f"{deck} is empty")
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:] + [""])


def parse(text, name):
    """Every 'name = number' line of a log, as lists of numbers."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name}: unreadable figure line: {line.strip()}") from None
        figures.setdefault(match.group(1), []).append(value)
    return figures


def simulate(name, folder, includes):
    """One block deck in folder, one ngspice thread, its figures checked present."""
    deck, wanted = DECKS[name]
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(compose(deck, includes))
    with open(folder / f"{name}.log", "w") as log:
        returncode = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    if returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {returncode} (see {folder / name}.log)")
    figures = parse(text, name)
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BlockError(f"{name} printed no {', '.join(missing)} (see {folder / name}.log)")
    return figures


def run(names, folder=None):
    """The named block decks, one after another, at signoff's corner and sample."""
    folder = Path(folder or environment("SIGNOFF_DIR"))
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")]
    for path in includes:
        if not Path(path).is_file():
            raise BlockError(f"missing {path}")
    return {name: simulate(name, folder, includes) for name in names}
