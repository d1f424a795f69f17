#!/usr/bin/env python3
"""Print Yosys -dont_use options for every Liberty cell outside the allowed list."""
import re
import sys
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"


def allowed(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        names.update(line.split("#", 1)[0].split())
    if not names:
        raise SystemExit(f"synth_cells.py: {path} lists no cells")
    return {PREFIX + name for name in names}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: synth_cells.py LIBERTY ALLOWED")
    try:
        liberty = Path(argv[0]).read_text()
        keep = allowed(argv[1])
    except OSError as error:
        raise SystemExit(f"synth_cells.py: {error.filename}: {error.strerror}") from None
    cells = set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', liberty, flags=re.M))
    if not cells:
        raise SystemExit(f"synth_cells.py: no cells in {argv[0]}")
    unknown = sorted(keep - cells)
    if unknown:
        raise SystemExit(f"synth_cells.py: not in the Liberty: {' '.join(unknown)}")
    print(" ".join(f"-dont_use {name}" for name in sorted(cells - keep)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
