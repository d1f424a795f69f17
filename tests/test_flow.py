import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run)

REPORT = """[INFO ORD-0030] Using 1 thread(s).
Found 15 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 1.7567
worst slack min 0.2305
"""


def metrics(tmp_path, **values):
    content = {"detailedroute__route__net": 701, "detailedroute__route__drc_errors": 0,
               "detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__pins": 0}
    content.update(values)
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(content))
    return path


# slack

def test_known_slack():
    slacks = run.read_slacks(REPORT, "slow")
    assert slacks == {"setup": pytest.approx(1.7567), "hold": pytest.approx(0.2305)}


def test_negative_slack_kept():
    slacks = run.read_slacks("worst slack max -0.0420\nworst slack min -1.5\n", "fast")
    assert slacks == {"setup": pytest.approx(-0.042), "hold": pytest.approx(-1.5)}


@pytest.mark.parametrize("missing", ["worst slack max 1.7567\n", "worst slack min 0.2305\n", ""])
def test_missing_slack_fails(missing):
    with pytest.raises(run.FlowError, match="no worst"):
        run.read_slacks("Found 0 unannotated drivers.\n" + missing, "slow")


@pytest.mark.parametrize("value, message", [
    ("1.75x67", "not a number"),
    ("INF", "no path was timed"),
    ("nan", "no path was timed"),
])
def test_garbled_slack_fails(value, message):
    with pytest.raises(run.FlowError, match=message):
        run.read_slacks(f"worst slack max {value}\nworst slack min 0.2305\n", "slow")


def test_repeated_slack_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.read_slacks(REPORT + "worst slack min 0.1\n", "slow")


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(first, second):
    slacks = {first: {"setup": 1.9, "hold": 0.32}, second: {"setup": 3.8, "hold": 0.13}}
    assert run.worst(slacks, "setup") == pytest.approx(1.9)
    assert run.worst(slacks, "hold") == pytest.approx(0.13)


def test_no_corner_fails():
    with pytest.raises(run.FlowError, match="no corner"):
        run.worst({}, "setup")


# routing

def test_known_route_counts(tmp_path):
    counts = run.read_route(metrics(tmp_path, detailedroute__route__drc_errors=3,
                                    detailedroute__antenna__violating__nets=2))
    assert counts == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert sum(counts.values()) == 5


@pytest.mark.parametrize("key", list(run.ROUTE_METRICS))
def test_missing_route_count_fails(tmp_path, key):
    path = metrics(tmp_path)
    content = json.loads(path.read_text())
    del content[key]
    path.write_text(json.dumps(content))
    with pytest.raises(run.FlowError, match="gives no count"):
        run.read_route(path)


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_garbled_route_count_fails(tmp_path, value):
    with pytest.raises(run.FlowError, match="not a count"):
        run.read_route(metrics(tmp_path, detailedroute__route__drc_errors=value))


def test_unreadable_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(run.FlowError, match="not JSON"):
        run.read_route(path)
    with pytest.raises(run.FlowError, match="cannot read"):
        run.read_route(tmp_path / "absent.json")


# judging a block that make flow routed

def products(folder, age):
    for name in run.PRODUCTS:
        path = folder / name
        path.write_text("x")
        os.utime(path, (age, age))


def test_built_block_newer_than_inputs(tmp_path):
    source = tmp_path / "config.mk"
    source.write_text("x")
    os.utime(source, (1000, 1000))
    products(tmp_path, 2000)
    run.check_built(tmp_path, [source])


def test_input_newer_than_built_block_fails(tmp_path):
    source = tmp_path / "config.mk"
    source.write_text("x")
    os.utime(source, (3000, 3000))
    products(tmp_path, 2000)
    with pytest.raises(run.FlowError, match="newer than the routed block"):
        run.check_built(tmp_path, [source])


def test_missing_product_fails(tmp_path):
    products(tmp_path, 2000)
    (tmp_path / "6_final.spef").unlink()
    with pytest.raises(run.FlowError, match="run make flow first"):
        run.check_built(tmp_path, [])


def test_inputs_read_from_the_makefile(tmp_path):
    makefile = tmp_path / "Makefile.inc"
    makefile.write_text("FLOW_INPUTS := flow/config.mk \\\n\tflow/run.py\nOTHER := x\n")
    assert [path.name for path in run.flow_inputs(makefile)] == ["config.mk", "run.py"]
    makefile.write_text("OTHER := x\n")
    with pytest.raises(run.FlowError, match="no FLOW_INPUTS"):
        run.flow_inputs(makefile)
