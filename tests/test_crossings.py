import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue amplifier settling to 0.5%, transistors | at most 120 | 130.09 | ns | ss_hot | 130.09 | 130.09 | missed on the schematic |
| Residue amplifier differential loop phase margin, transistors | at least 60 | 94.4 | deg | ss_hot | 94.4 | 95.1 | met on the schematic |
"""


def test_rows_read_in_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.table_rows(path)
    assert [row[2] for row in rows] == ["130.09", "94.4"]
    assert rows[0][7] == "missed on the schematic"


def test_missing_table_gives_no_rows(tmp_path):
    assert crossings.table_rows(tmp_path / "absent.md") == []


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| ns | ss_hot |", "| ns ss_hot |", 1))
    with pytest.raises(ValueError, match="7 cells"):
        crossings.table_rows(path)


def test_render_keeps_misses_and_failed_runs(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.table_rows(path)
    # a missed row makes signoff sim exit 1 too, which is no failed run
    results = [(1, rows)] + [(1, [])] * (len(crossings.CROSSINGS) - 1)
    text = crossings.render(results)
    assert "missed on the schematic" in text
    assert "130.09" in text
    assert text.count("The run failed (signoff sim exited with 1)") == len(crossings.CROSSINGS) - 1


def test_exit_without_a_miss_is_a_failed_run(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("missed on", "met on"))
    rows = crossings.table_rows(path)
    assert crossings.failed(1, rows)
    assert not crossings.failed(0, rows)
    assert crossings.failed(1, [])


@pytest.mark.parametrize("jobs", ["0", "9", "four", ""])
def test_bad_jobs_refused(jobs, capsys):
    assert crossings.main(["--jobs", jobs]) == 2
    assert "--jobs" in capsys.readouterr().err
