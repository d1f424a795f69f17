import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import testmode_post as post  # noqa: E402
from waveform import ScoreError  # noqa: E402

PERIOD = 50e-9
SWING = 1.8
PLUS_END, MINUS_END = 1000e-9, 2000e-9
STROBE = (2350e-9, 2400e-9)
FORCE_EN_RISE, BUSY_END, END = 2450e-9, 2750e-9, 2850e-9
DOUT = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
CAL = ["cal3", "cal2", "cal1", "cal0"]
CODE = ["code3", "code2", "code1", "code0"]
COLUMNS = ["time", "clk", "test", "s2_trk", "cal_busy", "dvalid", "cal_range", "force_en", "dout7"] + DOUT + CAL + CODE


def bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def rows(delta=73, code=7, force=13, cal_range=0, strobe=STROBE, code_after=None, force_en_rise=FORCE_EN_RISE):
    """Pins as the controller drives them around one test-mode readout and a forced code."""
    code_after = code if code_after is None else code_after
    result = []
    step = 1e-9
    for index in range(int(END / step) + 1):
        time = index * step
        tracking = any(end - 3 * PERIOD <= time < end for end in (PLUS_END, MINUS_END))
        row = {
            "time": time,
            "clk": SWING if (time % PERIOD) < PERIOD / 2 else 0.0,
            "test": SWING if time < 1500e-9 else 0.0,
            "s2_trk": SWING if tracking else 0.0,
            "cal_busy": SWING if time < BUSY_END else 0.0,
            "dvalid": SWING if strobe and strobe[0] <= time < strobe[1] else 0.0,
            "cal_range": SWING * cal_range if time >= STROBE[0] else 0.0,
            "force_en": SWING if time >= force_en_rise else 0.0,
        }
        shown = round(2 * delta) if time >= STROBE[0] else 0
        for name, level in zip(DOUT, bits(shown >> 1, 7)):
            row[name] = SWING * level
        row["dout7"] = SWING * (shown & 1)
        mapped = code if time < BUSY_END else code_after
        for name, level in zip(CAL, bits(mapped if time >= STROBE[0] else 0, 4)):
            row[name] = SWING * level
        for name, level in zip(CODE, bits(force if time >= BUSY_END else 0, 4)):
            row[name] = SWING * level
        result.append(row)
    return result


def text(table_rows, names=None, garble=None):
    names = names or COLUMNS
    lines = [" ".join(names)]
    for number, row in enumerate(table_rows):
        fields = [f"{row[name]:.7e}" for name in names]
        if garble is not None and number == garble:
            fields[3] = "nan?"
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def write(tmp_path, table_rows, **kwargs):
    (tmp_path / post.DATA).write_text(text(table_rows, **kwargs))
    return tmp_path


def test_quarter_read_as_half_a_count(tmp_path):
    figures = post.evaluate(write(tmp_path, rows(delta=73.5, code=7)), SWING)
    assert figures["delta"] == 73.5
    lower = post.evaluate(write(tmp_path, rows(delta=73, code=7)), SWING)
    assert lower["delta"] == 73


def test_known_delta_and_code(tmp_path):
    figures = post.evaluate(write(tmp_path, rows(delta=73, code=7, force=13)), SWING)
    assert figures == {"delta": 73, "code": 7, "cal_range": 0, "forced_code": 13, "cal_kept": 1}


def test_bit_order_is_caught(tmp_path):
    # 0b1001011 read backwards is 0b1101001 (105), and 0b0011 backwards is 0b1100
    figures = post.evaluate(write(tmp_path, rows(delta=75, code=3, force=1)), SWING)
    assert (figures["delta"], figures["code"], figures["forced_code"]) == (75, 3, 1)


def test_neighbours_differ(tmp_path):
    low = post.evaluate(write(tmp_path, rows(delta=72, code=6)), SWING)
    high = post.evaluate(write(tmp_path, rows(delta=74, code=8)), SWING)
    assert (low["delta"], low["code"]) == (72, 6)
    assert (high["delta"], high["code"]) == (74, 8)


def test_range_flag(tmp_path):
    assert post.evaluate(write(tmp_path, rows(delta=82, code=13, cal_range=1)), SWING)["cal_range"] == 1


def test_lost_code_is_not_kept(tmp_path):
    figures = post.evaluate(write(tmp_path, rows(code=7, force=13, code_after=13)), SWING)
    assert figures["cal_kept"] == 0
    assert figures["forced_code"] == 13


def test_table_in_memory():
    table = {name: [row[name] for row in rows()] for name in COLUMNS}
    assert post.evaluate(table, SWING)["delta"] == 73


def test_no_strobe_in_test_mode(tmp_path):
    with pytest.raises(ScoreError, match="dvalid rose 0 times"):
        post.evaluate(write(tmp_path, rows(strobe=None)), SWING)


def test_strobe_before_measurement_is_not_taken(tmp_path):
    with pytest.raises(ScoreError, match="dvalid rose 0 times"):
        post.evaluate(write(tmp_path, rows(strobe=(600e-9, 650e-9))), SWING)


def test_force_enable_late(tmp_path):
    with pytest.raises(ScoreError, match="force_en"):
        post.evaluate(write(tmp_path, rows(force_en_rise=BUSY_END + 10e-9)), SWING)


def test_undefined_level(tmp_path):
    table_rows = rows()
    for row in table_rows:
        row["dout3"] = SWING / 2
    with pytest.raises(ScoreError, match="dout3 is undefined"):
        post.evaluate(write(tmp_path, table_rows), SWING)


def test_missing_column(tmp_path):
    names = [name for name in COLUMNS if name != "dout2"]
    with pytest.raises(ScoreError, match="dout2"):
        post.evaluate(write(tmp_path, rows(), names=names), SWING)


def test_garbled_field(tmp_path):
    with pytest.raises(ScoreError, match="not a number"):
        post.evaluate(write(tmp_path, rows(), garble=40), SWING)


def test_missing_file(tmp_path):
    with pytest.raises(ScoreError, match="cannot read"):
        post.evaluate(tmp_path, SWING)


def test_missing_column_in_memory():
    table = {name: [row[name] for row in rows()] for name in COLUMNS if name != "cal_busy"}
    with pytest.raises(ScoreError, match="cal_busy"):
        post.evaluate(table, SWING)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(SWING))
    assert post.main([str(write(tmp_path, rows(delta=77, code=9)))]) == 0
    out = capsys.readouterr().out
    assert "delta = 77" in out and "code = 9" in out and "cal_kept = 1" in out


def test_main_fails_without_data(tmp_path, capsys):
    assert post.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
