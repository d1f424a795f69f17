import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration_post as post  # noqa: E402

PERIOD = 50e-9
SWING = 1.8
PLUS_END, MINUS_END, BUSY_END, CONVERTED_END = 1000e-9, 2000e-9, 2400e-9, 2600e-9


def decisions_to_levels(end, bits):
    """(time, level) of cmp2: bit i is valid just before end + (i + 1) periods."""
    return [(end + (index + 1) * PERIOD - 10e-9, bit) for index, bit in enumerate(bits)]


def table(plus=0.080, minus=-0.070, first=0.020, second=-0.0175, plus_bits=None, minus_bits=None, code=5):
    plus_bits = plus_bits or [1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1]
    minus_bits = minus_bits or [0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 0]
    changes = sorted(decisions_to_levels(PLUS_END, plus_bits) + decisions_to_levels(MINUS_END, minus_bits))
    rows = []
    step = 1e-9
    for index in range(int(3000e-9 / step)):
        time = index * step
        if time < MINUS_END:
            top = plus
        elif time < CONVERTED_END:
            top = minus
        elif time < CONVERTED_END + PERIOD:
            top = first
        else:
            top = second
        level = 0
        for when, bit in changes:
            if when <= time:
                level = bit
        tracking = any(end - 3 * PERIOD <= time < end for end in (PLUS_END, MINUS_END, CONVERTED_END))
        row = {
            "time": time,
            "clk": SWING if (time % PERIOD) < PERIOD / 2 else 0.0,
            "s2_trk": SWING if tracking else 0.0,
            "cmp2": SWING * level,
            "cal_busy": SWING if time < BUSY_END else 0.0,
            "top2": top,
        }
        for bit in range(4):
            row[f"cal{bit}"] = SWING if (code >> bit) & 1 and time >= BUSY_END else 0.0
        rows.append(row)
    names = post.COLUMNS
    return "\n".join([" ".join(names)] + [" ".join(f"{row[name]:.7e}" for name in names) for row in rows]) + "\n"


def write(tmp_path, **kwargs):
    (tmp_path / "calibration.txt").write_text(table(**kwargs))
    return tmp_path


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


def test_known_ratio(tmp_path, capsys):
    # residue 75 mV over one LSB1, step 37.5 mV over 8 q: ratio 75 / (16 * 4.6875) = 1
    assert post.main([str(write(tmp_path))]) == 0
    result = figures(capsys)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["residue_mv"] == pytest.approx(75.0, abs=0.01)
    assert result["code"] == 5


def test_two_percent_high_and_offset_free(tmp_path, capsys):
    assert post.main([str(write(tmp_path, plus=0.0765 + 0.010, minus=-0.0765 + 0.010))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_step_of_either_sign(tmp_path, capsys):
    assert post.main([str(write(tmp_path, first=-0.0175, second=0.020))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_halved_step_doubles_ratio(tmp_path, capsys):
    assert post.main([str(write(tmp_path, second=0.020 - 0.01875))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(100.0, abs=0.1)


def test_delta_from_decisions(tmp_path, capsys):
    # D+ = 2 (16 + 16 + 2) + 1 = 69, D- = 2 (8 + 4 + 1) + 0 = 26
    assert post.main([str(write(tmp_path))]) == 0
    assert figures(capsys)["delta"] == 69 - 26


def test_swapped_measurement_cycles_fail(tmp_path, capsys):
    assert post.main([str(write(tmp_path, plus=-0.070, minus=0.080))]) == 1
    assert "no usable residue" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    text = table().replace("top2", "other", 1)
    (tmp_path / "calibration.txt").write_text(text)
    assert post.main([str(tmp_path)]) == 1
    assert "top2" in capsys.readouterr().err


def test_truncated_row_fails(tmp_path, capsys):
    lines = table().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    (tmp_path / "calibration.txt").write_text("\n".join(lines) + "\n")
    assert post.main([str(tmp_path)]) == 1
    assert "fields" in capsys.readouterr().err


def test_no_folder_fails(tmp_path):
    assert post.main([str(tmp_path / "absent")]) == 2
