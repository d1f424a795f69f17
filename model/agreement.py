#!/usr/bin/env python3
"""Delta code of the model's noiseless measurement less that of the transistors, at one corner.

The transistors' delta is read from the test-mode bench (benches/testmode.sp), run here with
signoff's header and netlists. The model's comes from its block decks at the same corner.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import blocks  # noqa: E402
import sigstep_model as model  # noqa: E402
import testmode_post  # noqa: E402
from waveform import ScoreError  # noqa: E402

TESTMODE = blocks.ROOT / "benches/testmode.sp"


def transistors(folder, includes):
    """The test-mode deck in its own folder, and what its post script reads from it."""
    folder = Path(folder) / "testmode"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(blocks.SPICEINIT)
    (folder / "testmode.sp").write_text(blocks.compose(TESTMODE, includes))
    with open(folder / "testmode.log", "w") as log:
        returncode = subprocess.run(["ngspice", "-b", "testmode.sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
    if returncode != 0:
        raise blocks.BlockError(f"testmode: ngspice exited with {returncode} (see {folder}/testmode.log)")
    return testmode_post.evaluate(folder, float(blocks.environment("SIGNOFF_VDD")))


def main():
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        includes = [blocks.environment("SIGNOFF_HEADER"), blocks.environment("SIGNOFF_NETLIST")]
        measured = transistors(folder, includes)
        figures = blocks.run(("stage2", "chain", "noise", "cmp_inplace"), folder)
        parts = model.Blocks.from_figures(figures, model.temperature(), noiseless=True)
        converter = model.Converter(parts, model.read_caltable())
        plus, minus = converter.measure()
        delta = int(plus[0] - minus[0])
        half = delta / model.QUARTERS
    except (model.ModelError, blocks.BlockError, ScoreError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"transistor_delta = {measured['delta']:g}")
    print(f"transistor_code = {measured['code']}")
    print(f"model_delta = {half:g}")
    print(f"model_code = {model.table_code(converter.table, delta)}")
    print(f"model_ratio_code0 = {converter.ratio(0):.4f}")
    print(f"delta_difference_counts = {half - measured['delta']:g}")
    print(f"forced_code = {measured['forced_code']}")
    print(f"cal_kept = {measured['cal_kept']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
