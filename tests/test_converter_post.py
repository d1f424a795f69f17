import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import converter_post as post  # noqa: E402

SLOPE = 1056.0  # codes per volt


def waveform(points, busy_until=1e-6, period=1e-6, swing=1.8):
    """A converter.txt table: one conversion a period, strobe late in each."""
    step = 5e-9
    rows = []
    total = busy_until + period * (len(points) + 1)
    count = int(round(total / step))
    for index in range(count + 1):
        time = index * step
        slot = int((time - busy_until) // period) if time >= busy_until else -1
        phase = (time - busy_until) - slot * period if slot >= 0 else 0
        vin, code = points[slot] if 0 <= slot < len(points) else (0.0, 0)
        row = {
            "time": time,
            "cal_busy": swing if time < busy_until else 0.0,
            "s1_smp": swing if slot >= 0 and phase < 100e-9 else 0.0,
            "dvalid": swing if 0 <= slot < len(points) and 900e-9 <= phase < 950e-9 else 0.0,
            "vin": vin,
        }
        for bit in range(10):
            row[f"dout{bit}"] = swing if (code >> bit) & 1 and slot >= 0 and phase >= 850e-9 else 0.0
        rows.append(row)
    names = ["time"] + post.COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{row[name]:.6e}" for name in names) for row in rows]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, points, slope=SLOPE):
    (tmp_path / "converter.txt").write_text(waveform(points))
    (tmp_path / "run.log").write_text(f"some line\ndac_slope = {slope}\n")
    return tmp_path


def test_known_codes_score_zero(tmp_path, capsys):
    vins = [-0.3, -0.1, 0.12, 0.35]
    points = [(vin, round(post.MIDSCALE + 3 + SLOPE * vin)) for vin in vins]
    assert post.main([str(run_folder(tmp_path, points))]) == 0
    out = capsys.readouterr().out
    errors = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("code_error_lsb")]
    assert len(errors) == 4
    assert max(abs(error) for error in errors) < 0.6
    offset = float(next(line for line in out.splitlines() if line.startswith("offset_lsb")).split("=")[1])
    assert offset == pytest.approx(3, abs=0.5)


def test_jump_above_midscale_is_not_absorbed():
    vins = [-0.25, -0.2, 0.2, 0.25]
    points = [(vin, post.MIDSCALE + SLOPE * vin + (16 if vin > 0 else 0)) for vin in vins]
    errors, offset, gain = post.score(points, SLOPE)
    assert offset == pytest.approx(8)
    assert [round(error) for error in errors] == [-8, -8, 8, 8]
    assert gain > 1.01


def test_factor_of_two_in_slope_shows():
    points = [(vin, post.MIDSCALE + SLOPE * vin) for vin in (-0.4, 0.4)]
    errors, _, gain = post.score(points, SLOPE / 2)
    assert max(abs(error) for error in errors) > 100
    assert gain == pytest.approx(2)


def test_swapped_input_sign_shows():
    points = [(-vin, post.MIDSCALE + SLOPE * vin) for vin in (-0.3, 0.1, 0.3)]
    errors, _, gain = post.score(points, SLOPE)
    assert max(abs(error) for error in errors) > 100
    assert gain == pytest.approx(-1)


def test_end_error_in_either_order():
    base = [(vin, post.MIDSCALE + SLOPE * vin) for vin in (-0.3, -0.1, 0.1, 0.3)]
    for index in (0, 3):
        points = list(base)
        vin, code = points[index]
        points[index] = (vin, code + 3)
        errors, _, _ = post.score(points, SLOPE)
        assert errors[index] == pytest.approx(2.25)
        assert max(range(4), key=lambda i: abs(errors[i])) == index


def test_bits_are_read_msb_first(tmp_path, capsys):
    points = [(0.0, 0b1000000001), (0.1, 0b0000000010)]
    assert post.main([str(run_folder(tmp_path, points))]) == 0
    out = capsys.readouterr().out
    assert "code 513" in out and "code 2" in out


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("dac_slope = 1000\n")
    assert post.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, [(0.0, 512)])
    text = (folder / "converter.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "converter.txt").write_text("\n".join(text) + "\n")
    assert post.main([str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_slope_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, [(0.0, 512)])
    (folder / "run.log").write_text("nothing here\n")
    assert post.main([str(folder)]) == 1
    assert "dac_slope" in capsys.readouterr().err


def test_unfinished_calibration_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, [(0.0, 512)])
    lines = (folder / "converter.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("cal_busy")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1.8"
    (folder / "converter.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert post.main([str(folder)]) == 1
    assert "cal_busy" in capsys.readouterr().err


def test_end_codes_past_full_scale(tmp_path, capsys):
    points = [(-0.5, 0), (-0.3, round(post.MIDSCALE + 2 + SLOPE * -0.3)),
              (0.5, post.TOP_CODE), (0.3, round(post.MIDSCALE + 2 + SLOPE * 0.3))]
    assert post.main([str(run_folder(tmp_path, points))]) == 0
    out = capsys.readouterr().out
    errors = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("code_error_lsb")]
    assert len(errors) == 4
    assert errors[0] == pytest.approx(0) and errors[2] == pytest.approx(0)
    assert max(abs(error) for error in errors) < 0.6
    assert out.count("past full scale") == 2
    offset = float(next(line for line in out.splitlines() if line.startswith("offset_lsb")).split("=")[1])
    assert offset == pytest.approx(2, abs=0.5)


def test_points_past_full_scale_stay_out_of_the_fit():
    inside = [(vin, post.MIDSCALE + 3 + SLOPE * vin) for vin in (-0.3, 0.3)]
    _, offset, gain = post.score(inside, SLOPE)
    _, offset_with_ends, gain_with_ends = post.score(inside + [(-0.5, 0), (0.5, post.TOP_CODE)], SLOPE)
    assert offset_with_ends == pytest.approx(offset) == pytest.approx(3)
    assert gain_with_ends == pytest.approx(gain) == pytest.approx(1)


def test_missed_end_code_in_either_order():
    for end_vin, end_code, wrong_code in ((-0.5, 0, 9), (0.5, post.TOP_CODE, post.TOP_CODE - 9)):
        inside = (-end_vin * 0.6, post.MIDSCALE - SLOPE * end_vin * 0.6)
        for points in ([(end_vin, wrong_code), inside], [inside, (end_vin, wrong_code)]):
            index = points.index((end_vin, wrong_code))
            errors, offset, _ = post.score(points, SLOPE)
            assert offset == pytest.approx(0)
            assert errors[index] == pytest.approx(wrong_code - end_code)
            assert max(range(2), key=lambda i: abs(errors[i])) == index


def test_line_inside_range_after_offset_is_scored_on_the_line():
    points = [(-0.49, 0), (-0.3, post.MIDSCALE + 20 + SLOPE * -0.3)]
    errors, offset, _ = post.score(points, SLOPE)
    assert offset == pytest.approx(20)
    assert errors[0] == pytest.approx(-(post.MIDSCALE + 20 - SLOPE * 0.49))


def test_only_points_past_full_scale_fail(tmp_path, capsys):
    folder = run_folder(tmp_path, [(-0.5, 0), (0.5, post.TOP_CODE)])
    assert post.main([str(folder)]) == 1
    assert "no in-range points" in capsys.readouterr().err


def test_garbled_input_past_full_scale_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, [(-0.5, 0), (0.1, round(post.MIDSCALE + SLOPE * 0.1))])
    lines = (folder / "converter.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("vin")
    rows = [line.split() for line in lines[1:]]
    target = next(number for number, row in enumerate(rows) if float(row[column]) == -0.5)
    rows[target + 40][column] = "-5.0000oo-01"
    (folder / "converter.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert post.main([str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err
