import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import corner_args  # noqa: E402


def test_corner_with_supply_and_temperature(capsys):
    assert corner_args.main(["--corner", "ss", "--vdd", "1.62", "--temp", "110"]) == 0
    assert capsys.readouterr().out.split() == ["--corner", "ss", "--at", "vdd=1.62", "--at", "temp=110"]


def test_corner_alone(capsys):
    assert corner_args.main(["--corner", "ff"]) == 0
    assert capsys.readouterr().out.split() == ["--corner", "ff", "--at", "temp=110"]


def test_corner_temperature_comes_from_the_limits(capsys):
    assert corner_args.main(["--corner", "ss", "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.split() == ["--corner", "ss", "--at", "vdd=1.8", "--at", "temp=0"]


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "not a corner"),
    (["--corner", "tt", "--vdd", "2.5"], "outside 1.62 to 1.98"),
    (["--corner", "tt", "--vdd", "1.5"], "outside 1.62 to 1.98"),
    (["--corner", "tt", "--temp", "-40"], "outside 0 to 110"),
    (["--corner", "tt", "--temp", "hot"], "not a number"),
])
def test_bad_values_are_refused(arguments, message):
    with pytest.raises(SystemExit) as refusal:
        corner_args.main(arguments)
    assert message in str(refusal.value)


def test_messages_name_the_target():
    with pytest.raises(SystemExit) as refusal:
        corner_args.main(["--corner", "nokit", "--target", "testmode"])
    assert str(refusal.value).startswith("make testmode:")
