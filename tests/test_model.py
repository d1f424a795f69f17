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


def parts(ratio, units=60.0):
    """Ideal blocks whose stage 2 gives the ratio r at code 0."""
    q = model.HALF_REFERENCE * 2 * 2 / model.FEEDBACK_UNITS / (16 * ratio)
    return model.Blocks(
        stage2_weights_v=q * np.array([8, 8, 4, 2, 1, 0.5]),
        code_gain=np.array([units / (units - code) for code in range(16)]),
        injection_v=0.0625,
        stage2_offset_v=0.0,
        topplate_f=66 * 34.4e-15,
        unit_f=34.4e-15,
        comparator1_offset_v=0.0,
        comparator2_offset_v=0.0,
        comparator1_noise_v=0.0,
        comparator2_noise_v=0.0,
        frozen_noise_v=0.0,
        amplify_noise_v=0.0,
        temperature_k=300.0,
    )


TABLE = {delta: min(15, max(0, round(52 * (delta / 64 - 1)))) for delta in range(64, 89)}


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

@pytest.mark.parametrize("ratio, delta", [(1.10, 70), (1.15, 73), (1.20, 76), (1.05, 67), (1.25, 80)])
def test_known_gain_gives_its_delta(ratio, delta):
    converter = model.Converter(parts(ratio), TABLE)
    plus, minus = converter.measure()
    assert abs(int(plus[0] - minus[0]) - delta) <= 1


def test_gain_error_in_both_signs_moves_the_code_both_ways():
    low, high = model.Converter(parts(1.10), TABLE), model.Converter(parts(1.20), TABLE)
    _delta, low_code, _ = low.calibrate()
    _delta, high_code, _ = high.calibrate()
    assert low_code < 7 < high_code
    assert abs(low.ratio() - 1) < 0.025
    assert abs(high.ratio() - 1) < 0.025


def test_ideal_converter_codes_follow_the_input():
    converter = model.Converter(parts(1.15), TABLE)
    converter.calibrate()
    q = 2 * converter.full_scale_v / 1024
    codes = converter.convert(np.array([-256.0, 0.0, 256.0]) * q)
    assert np.all(np.abs(codes - np.array([256, 512, 768])) <= 1)


# garbled input

def test_missing_block_figure_fails():
    figures = {"stage2": {"weight_mv": [27.0] * 5, "code_step_mv": [27.0] * 16}}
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
    lines = model.CALTABLE_SVH.read_text().replace("7'd70: caltable_code = 4'd4;", "7'd70: caltable_code = 4'd9;")
    path.write_text(lines)
    with pytest.raises(model.ModelError):
        model.read_caltable(path)


def test_committed_table_reads():
    table = model.read_caltable()
    assert sorted(table) == list(range(64, 89))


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
            f"sndr_db = {sndr}\ndnl_lsb = {dnl}\ninl_lsb = 0.1\ngain_error_pct = 1.0\n")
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
