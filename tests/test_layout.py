import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "cdac2.py")


def draw(tmp_path, *args, kit=None):
    env = dict(os.environ)
    if kit is not None:
        env["PDK_ROOT"] = kit
    out = tmp_path / "cdac2.gds"
    run = subprocess.run([sys.executable, SCRIPT, "--out", str(out), *args],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    return run, out


def test_missing_kit(tmp_path):
    run, out = draw(tmp_path, kit="nokit")
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert "nokit" in run.stderr
    assert not out.exists()


def test_missing_kit_by_option(tmp_path):
    run, out = draw(tmp_path, "--pdk", "nokit")
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_bad_argument(tmp_path):
    run, out = draw(tmp_path, "--units", "19")
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert "--units" in run.stderr
    assert not out.exists()
