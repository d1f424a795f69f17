import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
spec = importlib.util.spec_from_file_location("sigstep_model", ROOT / "model/sigstep_model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def parts(ratio, units=60.0, noise_v=0.0, offset_v=0.0):
    """Ideal blocks whose stage 2 gives the ratio r at code 0: LSB1 of 15.625 mV, gain 4."""
    injection = 0.0625
    q = injection / (16 * ratio)
    steps = model.HALF_REFERENCE * np.array([32, 16, 8, 4, 2, 1]) / 64
    return model.Blocks(
        stage2_weights_v=q * np.array([8, 8, 4, 2, 1, 0.5, 0.25]),
        code_gain=np.array([units / (units - code) for code in range(16)]),
        injection_v=injection,
        stage2_offset_v=offset_v,
        stage1_steps_v=np.array([steps, steps]),
        c0_swing_v=np.array([0.5 / 64, 0.5 / 64]),
        topplate_f=66 * 34.4e-15,
        comparator1_offset_v=0.0,
        comparator2_offset_v=0.0,
        comparator1_noise_v=0.0,
        comparator2_noise_v=0.0,
        frozen_noise_v=noise_v,
        amplify_noise_v=0.0,
        stage1_ktc_v=0.0,
        temperature_k=300.0,
    )


TABLE = {delta: min(15, max(0, round(52 * (delta / 128 - 1)))) for delta in range(128, 177)}


# figures of merit

def test_sine_of_known_sndr():
    rng = np.random.default_rng(1)
    n = np.arange(4096)
    sigma = 0.5
    codes = np.round(511.5 + 500 * np.sin(2 * np.pi * 1021 * n / 4096) + sigma * rng.standard_normal(4096))
    expected = 10 * math.log10(500 ** 2 / 2 / (sigma ** 2 + 1 / 12))
    assert model.sndr_db(codes, 1021) == pytest.approx(expected, abs=0.3)


def test_sine_with_half_the_noise_reads_higher():
    rng = np.random.default_rng(2)
    n = np.arange(4096)
    clean = 511.5 + 500 * np.sin(2 * np.pi * 1021 * n / 4096)
    noisy = model.sndr_db(np.round(clean + 2.0 * rng.standard_normal(4096)), 1021)
    quieter = model.sndr_db(np.round(clean + 1.0 * rng.standard_normal(4096)), 1021)
    assert quieter - noisy == pytest.approx(6.0, abs=0.6)


def test_ramp_with_a_missing_code():
    codes = np.repeat(np.arange(1024), 64)
    codes = codes[codes != 300]
    dnl, inl = model.linearity(codes)
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.max(np.abs(np.delete(dnl, 300 - 1))) < 0.01
    assert np.max(np.abs(inl)) > 0.4


def test_ramp_with_a_wide_code_in_either_place():
    for wide in (100, 900):
        codes = np.repeat(np.arange(1024), 64)
        codes = np.concatenate([codes, np.full(32, wide)])
        dnl, _inl = model.linearity(np.sort(codes))
        assert np.argmax(dnl) == wide - 1
        assert dnl[wide - 1] == pytest.approx(0.5, abs=0.01)


# the measurement

@pytest.mark.parametrize("ratio, delta", [(1.10, 141), (1.15, 147), (1.20, 154), (1.05, 134), (1.25, 160)])
def test_known_gain_gives_its_quarter_delta(ratio, delta):
    converter = model.Converter(parts(ratio), TABLE)
    plus, minus = converter.measure()
    assert abs(int(plus[0] - minus[0]) - delta) <= 1


def test_quarter_delta_resolves_half_a_count():
    # 128 r of 147.2 and 147.8 differ by one quarter count once the offset is the same
    low = model.Converter(parts(147.2 / 128, offset_v=1e-4), TABLE).measure()
    high = model.Converter(parts(147.8 / 128, offset_v=1e-4), TABLE).measure()
    assert int(high[0][0] - high[1][0]) - int(low[0][0] - low[1][0]) == 1


def test_gain_error_in_both_signs_moves_the_code_both_ways():
    low, high = model.Converter(parts(1.10), TABLE), model.Converter(parts(1.20), TABLE)
    _delta, low_code, _ = low.calibrate()
    _delta, high_code, _ = high.calibrate()
    assert low_code < 7 < high_code
    assert abs(low.ratio() - 1) < 0.025
    assert abs(high.ratio() - 1) < 0.025


def test_offset_takes_the_delta_through_both_roundings():
    ratio = 147.5 / 128
    quarter = parts(ratio).stage2_weights_v[model.QUARTER_STEP]
    deltas = set()
    for step in range(8):
        plus, minus = model.Converter(parts(ratio, offset_v=quarter * step / 8), TABLE).measure()
        deltas.add(int(plus[0] - minus[0]))
    assert deltas == {147, 148}


def test_sweep_reports_the_worse_rounding():
    ratio = 147.5 / 128
    worst, where = model.sweep_worst(parts(1.15), TABLE, ratios=[ratio])
    errors = []
    for delta in (147, 148):
        moved = model.resized(parts(1.15), ratio)
        errors.append((model.Converter(moved, TABLE).ratio(TABLE[delta]) - 1) * 100)
    assert where == ratio
    assert worst == pytest.approx(max(errors, key=abs), abs=1e-6)


def test_averaged_mode_narrows_the_spread():
    converter = model.Converter(parts(1.15, noise_v=0.6e-3), TABLE)
    two_cycle = converter.spread(np.random.default_rng(1), 400)
    averaged = converter.spread(np.random.default_rng(1), 400, pairs=8)
    assert averaged.std() < 0.6 * two_cycle.std()


def test_noiseless_pairs_read_alike():
    converter = model.Converter(parts(1.15), TABLE)
    delta, _codes, _out = converter.calibrations(None, runs=3, pairs=8)
    single, _code, _out = converter.calibrate()
    assert list(delta) == [single] * 3


def test_one_pair_out_of_range_flags_the_run():
    converter = model.Converter(parts(1.30), TABLE)
    _delta, _code, out_of_range = converter.calibrate(pairs=8)
    assert out_of_range


def test_rounded_mean_half_up_in_either_order():
    assert model.rounded_mean([147, 148]) == model.rounded_mean([148, 147]) == 148
    assert model.rounded_mean([147, 147, 148, 147]) == 147
    assert list(model.rounded_mean(np.array([[150, 151], [151, 151]]))) == [151, 151]


def test_ideal_converter_codes_follow_the_input():
    converter = model.Converter(parts(1.15), TABLE)
    converter.calibrate()
    q = 2 * converter.full_scale_v / 1024
    codes = converter.convert(np.array([-256.0, 0.0, 256.0]) * q)
    assert np.all(np.abs(codes - np.array([256, 512, 768])) <= 1)


# garbled input

def test_missing_block_figure_fails():
    figures = {"stage2": {"weight_mv": [27.0] * 6, "code_step_mv": [27.0] * 16}}
    with pytest.raises(model.ModelError):
        model.Blocks.from_figures(figures, 27.0)


def test_garbled_records_fail():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.arange(4096.0), 1024)
    with pytest.raises(model.ModelError):
        model.linearity(np.linspace(0, 1023, 5000))
    with pytest.raises(model.ModelError):
        model.linearity(np.arange(500))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.svh"
    path.write_text("// not a table\n")
    with pytest.raises(model.ModelError):
        model.read_caltable(path)
    text = model.CALTABLE_SVH.read_text()
    entry = next(line for line in text.splitlines() if "8'd140:" in line)
    wrong = (int(entry.rsplit("4'd", 1)[1].rstrip(";")) + 5) % 16
    lines = text.replace(entry, f"    8'd140: caltable_code = 4'd{wrong};")
    path.write_text(lines)
    with pytest.raises(model.ModelError):
        model.read_caltable(path)


def test_committed_table_reads():
    table = model.read_caltable()
    assert sorted(table) == list(range(128, 177))


# the summary of make model

summary_spec = importlib.util.spec_from_file_location("summary", ROOT / "model/summary.py")
summary = importlib.util.module_from_spec(summary_spec)
summary_spec.loader.exec_module(summary)


def test_summary_picks_the_worst_in_either_order():
    assert summary.worst([60.5, 58.1], "low") == 58.1
    assert summary.worst([58.1, 60.5], "low") == 58.1
    assert summary.worst([-0.4, 0.3], "wide") == -0.4
    assert summary.worst([0.3, -0.4], "wide") == -0.4


def test_summary_of_two_draws(tmp_path):
    for index, (sndr, dnl) in enumerate(((60.0, 0.2), (58.0, -0.5)), start=1):
        run = tmp_path / f"ss_sample_{index}"
        run.mkdir()
        run.joinpath("command.log").write_text(
            f"sndr_db = {sndr}\ndnl_lsb = {dnl}\ninl_lsb = 0.1\ngain_error_pct = 1.0\n"
            "spread_worst_pct = 2.1\naveraged_worst_pct = 1.2\nsweep_worst_pct = -1.4\n")
    lines = summary.summary(summary.draws(tmp_path, "ss"))
    assert "58.000" in lines[1] and "median 59.000" in lines[1]
    assert "-0.500" in lines[2]


def test_summary_fails_on_a_missing_figure(tmp_path):
    run = tmp_path / "ss_sample_1"
    run.mkdir()
    run.joinpath("command.log").write_text("sndr_db = 60.0\n")
    with pytest.raises(summary.SummaryError):
        summary.draws(tmp_path, "ss")
    with pytest.raises(summary.SummaryError):
        summary.draws(tmp_path, "tt")
