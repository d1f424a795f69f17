import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts/logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LOG = """\
FAIL at 500500 ns, cycle 10009: test mode read 58 for delta 57
checks = 619656
failures = 17
ctrl_bench.sv:462: $finish called at 1629000000 (1ps)
"""


# counts in a simulator's log

def test_known_counts():
    assert logic_bench.read_count(LOG, "failures", "bench") == 17
    assert logic_bench.read_count(LOG, "checks", "bench") == 619656


def test_count_is_not_taken_from_a_longer_name():
    log = "reset_failures = 4\nfailures = 0\n"
    assert logic_bench.read_count(log, "failures", "bench") == 0


def test_missing_count_fails():
    with pytest.raises(logic_bench.BenchError, match="0 lines of failures"):
        logic_bench.read_count(LOG.replace("failures = 17\n", ""), "failures", "bench")


@pytest.mark.parametrize("value", ["17x", "-3", "", "1.0", "x", "seventeen"])
def test_garbled_count_fails(value):
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.read_count(LOG.replace("failures = 17", f"failures = {value}"), "failures", "bench")


def test_repeated_count_fails():
    with pytest.raises(logic_bench.BenchError, match="2 lines of failures"):
        logic_bench.read_count(LOG + "failures = 0\n", "failures", "bench")


# expected calibration codes

def test_expected_codes_saturate_outside_the_table():
    caltable = logic_bench.load_caltable()
    units = 60
    steps = [100 / (units - 1 - code) for code in range(15)]
    codes = dict(zip(logic_bench.TABLE_DELTAS, logic_bench.expected_codes(caltable, steps, units, 1.15)))
    assert list(codes) == list(range(120, 185))
    # 52.17 (delta / 128 - 1): 146 gives 7.34 and 148 gives 8.15
    assert codes[146] == 7
    assert codes[148] == 8
    assert codes[120] == codes[127] == 0
    assert codes[177] == codes[184] == 15


def test_design_point_missing(tmp_path):
    makefile = tmp_path / "Makefile.inc"
    makefile.write_text("CAL_STEPS ?= rtl/cdac2_steps.txt\n")
    with pytest.raises(logic_bench.BenchError, match="no CAL_R0"):
        logic_bench.design_point(makefile)


# tools

def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="exited with 1"):
        logic_bench.run_tool(["false"], tmp_path / "false.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="logic-bench-absent-tool"):
        logic_bench.run_tool(["logic-bench-absent-tool"], tmp_path / "absent.log")
