import os
import re
import subprocess

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "latchup.py")
CASES = os.path.join(HERE, "cases", "latchup")
PYTHON = os.environ.get("PYTHON_EXE", "python3")
LINE = re.compile(r"^(LU\.[ab]) .*: (\d+) parts, (\d+) ties, farthest ([\d.]+) um, limit [\d.]+ um: (.*)$")


def gds(case, tmp_path):
    path = tmp_path / (case + ".gds")
    subprocess.run([PYTHON, os.path.join(HERE, "boxes_to_gds.py"), os.path.join(CASES, case + ".txt"), str(path)],
                   check=True)
    return str(path)


def run(path, *options):
    done = subprocess.run([PYTHON, SCRIPT, path, *options], capture_output=True, text=True)
    results = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match:
            results[match.group(1)] = (float(match.group(4)), match.group(5))
    beyond = re.findall(r"beyond: \(([-\d.]+), ([-\d.]+)\)", done.stdout)
    return done.returncode, results, beyond, done.stderr


def test_far_end_of_a_long_strip_is_measured(tmp_path):
    code, results, beyond, _ = run(gds("far_end", tmp_path))
    assert code == 1
    assert results["LU.b"][0] == pytest.approx(32.0, abs=0.01)
    assert results["LU.b"][1] == "1 parts beyond"
    assert beyond == [("6.00", "0.50")]   # the part of the strip left of x = 12
    assert results["LU.a"] == (pytest.approx(9.0, abs=0.01), "pass")


def test_strip_within_reach_passes(tmp_path):
    code, results, beyond, _ = run(gds("near", tmp_path))
    assert code == 0
    assert results["LU.b"] == (pytest.approx(12.0, abs=0.01), "pass")
    assert beyond == []


def test_distance_is_a_straight_line(tmp_path):
    code, results, _, _ = run(gds("diagonal", tmp_path))
    assert code == 0
    assert results["LU.b"][0] == pytest.approx(18.385, abs=0.012)


def test_smaller_reach_fails_the_same_layout(tmp_path):
    code, results, beyond, _ = run(gds("diagonal", tmp_path), "--reach", "18")
    assert code == 1
    assert results["LU.b"][0] == pytest.approx(18.385, abs=0.012)
    assert len(beyond) == 1


@pytest.mark.parametrize("case", ["worst_first", "worst_last"])
def test_farthest_part_in_either_order(case, tmp_path):
    code, results, _, _ = run(gds(case, tmp_path))
    assert code == 0
    assert results["LU.b"][0] == pytest.approx(19.0, abs=0.01)


def test_well_tie_and_substrate_tie_keep_their_roles(tmp_path):
    code, results, _, _ = run(gds("roles", tmp_path))
    assert code == 0
    assert results["LU.b"][0] == pytest.approx(3.0, abs=0.01)
    assert results["LU.a"][0] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("case", ["no_tie", "no_nmos"])
def test_nothing_to_measure_fails(case, tmp_path):
    code, results, _, error = run(gds(case, tmp_path))
    assert code == 2
    assert "LU.b" in error


def test_missing_layout_fails(tmp_path):
    code, _, _, error = run(str(tmp_path / "absent.gds"))
    assert code == 2
    assert "no such file" in error


def test_garbled_layout_fails():
    code, results, _, _ = run(os.path.join(CASES, "garbled.gds"))
    assert code == 2
    assert results == {}


def test_unknown_rule_fails(tmp_path):
    code, _, _, _ = run(gds("near", tmp_path), "--rules", "LU.x")
    assert code == 2


def test_planted_one_sided_ties_are_caught(tmp_path):
    """The fault patch is applied to a copy of the layout script, never to the product."""
    root = os.path.join(HERE, "..")
    (tmp_path / "layout").mkdir()
    with open(os.path.join(root, "layout", "frontend.py")) as source:
        (tmp_path / "layout" / "frontend.py").write_text(source.read())
    patch = os.path.join(root, "tests", "faults", "one_sided_nmos_ties.patch")
    subprocess.run(["git", "apply", patch], cwd=tmp_path, check=True)
    path = str(tmp_path / "frontend.gds")
    subprocess.run([PYTHON, str(tmp_path / "layout" / "frontend.py"), path], check=True, capture_output=True)
    code, results, beyond, _ = run(path, "--rules", "LU.b")
    assert code == 1
    assert results["LU.b"][0] > 20.0
    assert beyond
