import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")
CONFIG = "limits/crossings.toml"


def run(corners, benches=("startup", "loops"), folder="good"):
    return crossings.record(os.path.join(CASES, folder), CONFIG, list(benches), list(corners), CASES)


def test_rows_come_through_every_include():
    rows = crossings.read_rows(CONFIG, CASES)
    assert sorted(row["name"] for row in rows) == ["iq_mismatch", "startup", "startup_hot", "tia_stability"]


def test_every_figure_of_run_and_post_logs():
    figures, trouble = crossings.read_case(os.path.join(CASES, "good"), "loops", "hot")
    assert figures == {"iq_pct": 0.8, "tia_pm_deg": 98.4, "int1_pm_deg": 72.9}
    assert trouble is None


def test_known_verdicts():
    sections, _ = run(["hot", "cold"])
    text = dict(sections)
    assert "| bias_us | startup, startup_hot | at most 50; at most 20 | 31.5 (misses) | 12.25 (meets) |" in text["startup"]
    assert "| vref |  |  | 1.765 | 1.6 |" in text["startup"]
    assert "| tia_pm_deg | tia_stability | at least 45 | 98.4 (meets) | no figure |" in text["loops"]
    assert "| iq_pct | iq_mismatch (no mismatch) | at least -0.5, at most 0.5 | 0.8 (misses, stretch) | -0.1 (meets, stretch) |" in text["loops"]
    assert "- cold: doAnalyses: TRAN:  Timestep too small" in text["loops"]


def test_sign_and_factor_of_two():
    row = {"name": "pm", "figure": "loops.pm", "min": 45}
    assert crossings.meets(row, 46)
    assert not crossings.meets(row, -46)
    assert not crossings.meets(row, 22.5)
    row = {"name": "t", "figure": "startup.t", "max": 50}
    assert crossings.meets(row, 30)
    assert not crossings.meets(row, 60)


@pytest.mark.parametrize("order", [["hot", "cold"], ["cold", "hot"]])
def test_misses_in_either_order_of_cases(order):
    _, misses = run(order)
    assert sorted(misses) == [("loops", "cold", "tia_pm_deg", "tia_stability", "no figure"),
                              ("startup", "hot", "bias_us", "startup, startup_hot", "misses")]


def test_worst_row_in_either_order():
    loose = {"name": "a", "figure": "b.c", "max": 50}
    tight = {"name": "b", "figure": "b.c", "max": 20}
    assert crossings.verdict([loose, tight], 31.5) == "misses"
    assert crossings.verdict([tight, loose], 31.5) == "misses"
    assert crossings.verdict([tight, loose], 12) == "meets"


def test_garbled_value_fails():
    with pytest.raises(crossings.CrossingError):
        run(["hot"], benches=["startup"], folder="garbled")


def test_missing_case_fails():
    with pytest.raises(crossings.CrossingError):
        run(["hot", "warm"], benches=["startup"])


def test_missing_bench_fails(tmp_path):
    arguments = [str(tmp_path), CONFIG, "--root", CASES, "--benches", "startup", "--corners", "hot",
                 "--title", "t", "--command", "c"]
    assert crossings.main(arguments) == 1


def test_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = ["absent.toml"]\n')
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows("config.toml", str(tmp_path))


def test_row_without_bench_fails(tmp_path):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "x"\nfigure = "bias_us"\nmax = 1\n')
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows("config.toml", str(tmp_path))


def test_whole_record(capsys):
    arguments = [os.path.join(CASES, "good"), CONFIG, "--root", CASES, "--benches", "startup,loops",
                 "--corners", "hot,cold", "--title", "Crossings", "--command", "signoff sim"]
    assert crossings.main(arguments) == 0
    text = capsys.readouterr().out
    assert text.startswith("# Crossings\n")
    assert "| startup | hot | bias_us | startup, startup_hot | misses |" in text
    assert "## loops" in text
