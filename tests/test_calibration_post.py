import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration_post as post  # noqa: E402

PERIOD = 50e-9
SWING = 1.8
PLUS_END, MINUS_END, BUSY_END, CONVERTED_END = 1000e-9, 2000e-9, 2400e-9, 2600e-9
PLUS_BITS = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 1]
MINUS_BITS = [0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 0, 0]


def decisions_to_levels(end, bits):
    """(time, level) of cmp2: bit i is valid just before end + (i + 1) periods."""
    return [(end + (index + 1) * PERIOD - 10e-9, bit) for index, bit in enumerate(bits)]


def walk(start, unit, weights, signs):
    """Top-plate levels after each stage-2 step: start, then one weighted step a period."""
    levels = [start]
    for weight, sign in zip(weights, signs):
        levels.append(levels[-1] + sign * weight * unit)
    return levels


def table(plus=0.080, minus=-0.070, unit=0.0046875, unit_code0=None, signs=(-1, 1, -1, 1, -1, 1, -1),
          plus_bits=None, minus_bits=None, code=5, heavy_first=1.0, cycles=None):
    """A calibration run: measurement cycles (end, top level, decisions), then one conversion."""
    unit_code0 = unit if unit_code0 is None else unit_code0
    if cycles is None:
        cycles = [(PLUS_END, plus, plus_bits or PLUS_BITS, 1), (MINUS_END, minus, minus_bits or MINUS_BITS, -1)]
    busy_end = cycles[-1][0] + 400e-9
    converted_end = busy_end + 200e-9
    changes = sorted(sum((decisions_to_levels(end, bits) for end, _top, bits, _sign in cycles), []))
    measurement = (8 * heavy_first, 8, 4, 2, 1, 0.5, 0.25)
    conversion = (8 * heavy_first, 8, 4, 2, 1)
    windows = [(end, walk(top, unit_code0, measurement, [sign * each for each in signs]))
               for end, top, _bits, sign in cycles]
    windows.append((converted_end, walk(0.020, unit, conversion, signs)))
    rows = []
    step = 1e-9
    for index in range(int((converted_end + 600e-9) / step)):
        time = index * step
        top = cycles[0][1]
        for end, levels in windows:
            if time >= end - 3 * PERIOD:
                steps_taken = max(0, min(len(levels) - 1, int((time - end - 5e-9) // PERIOD)))
                top = levels[steps_taken] if time >= end else levels[0]
        level = 0
        for when, bit in changes:
            if when <= time:
                level = bit
        tracking = any(end - 3 * PERIOD <= time < end for end, _ in windows)
        row = {
            "time": time,
            "clk": SWING if (time % PERIOD) < PERIOD / 2 else 0.0,
            "s2_trk": SWING if tracking else 0.0,
            "cmp2": SWING * level,
            "cal_busy": SWING if time < busy_end else 0.0,
            "top2": top,
        }
        for bit in range(4):
            row[f"cal{bit}"] = SWING if (code >> bit) & 1 and time >= busy_end else 0.0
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
    # residue 75 mV over one LSB1, 4.6875 mV a q: ratio 75 / (16 * 4.6875) = 1
    assert post.main([str(write(tmp_path))]) == 0
    result = figures(capsys)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["ratio_code0"] == pytest.approx(1.0, abs=1e-4)
    assert result["residue_mv"] == pytest.approx(75.0, abs=0.01)
    assert result["step_mv"] == pytest.approx(4.6875, abs=1e-3)
    assert result["code"] == 5


def test_two_percent_high_and_offset_free(tmp_path, capsys):
    assert post.main([str(write(tmp_path, plus=0.0765 + 0.010, minus=-0.0765 + 0.010))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_ratio_at_code0_apart_from_applied_code(tmp_path, capsys):
    # code 0 has 15% smaller steps than the applied code, so r reads 1.15 there and 1 after
    assert post.main([str(write(tmp_path, unit_code0=0.0046875 / 1.15))]) == 0
    result = figures(capsys)
    assert result["ratio_code0"] == pytest.approx(1.15, abs=1e-4)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_steps_of_either_sign(tmp_path, capsys):
    assert post.main([str(write(tmp_path, signs=(1, -1, 1, 1, -1, -1, 1)))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_halved_steps_double_ratio(tmp_path, capsys):
    assert post.main([str(write(tmp_path, unit=0.0046875 / 2))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(100.0, abs=0.1)


def test_heavy_group_moves_ratio_by_its_share(tmp_path, capsys):
    # the first 8 q group 3% heavy adds 0.24 q to a 23 q span, so the ratio falls 1.03%
    assert post.main([str(write(tmp_path, heavy_first=1.03))]) == 0
    assert figures(capsys)["gain_error_pct"] == pytest.approx(100 * (23 / 23.24 - 1), abs=0.01)


def test_delta_from_decisions(tmp_path, capsys):
    # Q+ = 4 (16 + 16 + 2) + 2 + 1 = 139 (votes 1 1 0 1 1), Q- = 4 (8 + 4 + 1) + 0 + 0 = 52
    assert post.main([str(write(tmp_path))]) == 0
    result = figures(capsys)
    assert result["delta_quarter"] == 139 - 52
    assert result["delta"] == pytest.approx((139 - 52) / 2)


def test_count_error_against_ratio(tmp_path, capsys):
    # r = 1 puts 64 r at 64, and the decisions read 43.5 half counts
    assert post.main([str(write(tmp_path))]) == 0
    assert figures(capsys)["count_error"] == pytest.approx(43.5 - 64, abs=1e-3)


def test_minority_votes_lose(tmp_path, capsys):
    # two of five votes high: the quarter bit is 0, so Q+ falls by one
    bits = PLUS_BITS[:7] + [1, 0, 0, 1, 0]
    assert post.main([str(write(tmp_path, plus_bits=bits))]) == 0
    assert figures(capsys)["delta_quarter"] == 138 - 52


def test_two_pairs_rounded_mean(tmp_path, capsys):
    # pair deltas 87 and 84: the mean 85.5 rounds up to 86, as the controller's (sum + 1) / 2
    low = [1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    cycles = [(1000e-9, 0.080, PLUS_BITS, 1), (2000e-9, -0.070, MINUS_BITS, -1),
              (3000e-9, 0.080, low, 1), (4000e-9, -0.070, MINUS_BITS, -1)]
    (tmp_path / "calibration.txt").write_text(table(cycles=cycles))
    assert post.main([str(tmp_path), "--pairs", "2"]) == 0
    result = figures(capsys)
    assert result["pairs"] == 2
    assert result["delta_quarter"] == 86
    assert result["ratio_code0"] == pytest.approx(1.0, abs=1e-4)


def test_too_few_cycles_for_pairs_fail(tmp_path, capsys):
    assert post.main([str(write(tmp_path)), "--pairs", "2"]) == 1
    assert "fewer than 4" in capsys.readouterr().err


def test_rounded_mean_both_orders():
    assert post.rounded_mean([87, 84]) == post.rounded_mean([84, 87]) == 86
    assert post.rounded_mean([150, 151, 151, 150]) == 151
    assert post.rounded_mean([150, 150, 150, 151]) == 150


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
