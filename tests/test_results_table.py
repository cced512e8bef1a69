import os
import pathlib
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import results_table  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "results"


def run(values, capsys, rows=None):
    argv = [str(CASES / values), str(CASES / "limits.toml")]
    if rows:
        argv += ["--rows", rows]
    status = results_table.main(argv)
    return status, capsys.readouterr()


def test_known_table(capsys):
    status, out = run("values.csv", capsys)
    assert status == 0
    lines = out.out.splitlines()
    assert lines[2] == "| transimpedance | MOhm | 2 to 3.5 | 2.93 | 3.2 | 2.66 | schematic |"
    assert lines[3] == "| active_current | mA | at most 1.1 | 0.888 |  |  | schematic |"
    assert lines[4] == "| offset | nA | within 2 | no figure | no figure | no figure |  |"
    assert lines[5] == "| seq_bench |  | at most 0 | no figure | no figure | no figure |  |"


def test_row_order_follows_the_list(capsys):
    status, out = run("values.csv", capsys, rows="active_current,transimpedance")
    assert status == 0
    assert [line.split("|")[1].strip() for line in out.out.splitlines()[2:]] == ["active_current", "transimpedance"]


@pytest.mark.parametrize("values", ["short_row.csv", "garbled.csv", "wrong_unit.csv", "missing.csv"])
def test_bad_input_fails(values, capsys):
    status, out = run(values, capsys)
    assert status == 1
    assert out.out == ""
    assert "results_table:" in out.err


def test_unknown_row_fails(capsys):
    status, out = run("values.csv", capsys, rows="transimpedance,nosuchrow")
    assert status == 1
