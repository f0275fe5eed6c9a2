"""Tests of the run-cost reader (wurx/costs.py) on a log excerpt of bench rx."""

from pathlib import Path

import pytest

from wurx import costs

CASE = Path(__file__).parent / "cases" / "costs_run.log"


def test_known_figures_of_a_log():
    c = costs.parse(CASE.read_text(), "rx")
    assert c.points == 620051 and c.rejected == 2 and c.iterations == 1785807
    assert c.load_s == pytest.approx(601.029) and c.analysis_s == pytest.approx(898.492)


def test_table_sums_and_shares(tmp_path):
    # two runs of one bench: one the case, one with double the time and points
    for name, scale in (("tt", 1), ("ss_hot", 2)):
        d = tmp_path / "spec" / "rx" / name
        d.mkdir(parents=True)
        text = CASE.read_text()
        for label in ("Transient timepoints = 620051", "Transient analysis time = 898.492",
                      "Transient load time = 601.029", "Transient iterations = 1785807"):
            key, val = label.rsplit(" = ", 1)
            text = text.replace(label, f"{key} = {float(val) * scale}")
        (d / "run.log").write_text(text)
    t = costs.table(costs.collect([tmp_path]))
    row = [line for line in t.splitlines() if line.startswith("| rx ")][0]
    assert "| 2 |" in row                       # two runs
    assert "| 930k |" in row                    # (620051 + 1240102) / 2
    assert "| 2.88 |" in row                    # iterations a point, not a sum
    assert "| 67 % |" in row                    # 601 / 898, load share
    assert "| 44.9 min |" in row                # (898.5 + 1797) s


def test_a_log_without_statistics_is_none():
    assert costs.parse("edge_ns = 1.2e+02\n", "rx") is None


def test_part_of_the_statistics_fails():
    text = CASE.read_text().replace("Transient load time = 601.029\n", "")
    with pytest.raises(costs.CostError, match="load time"):
        costs.parse(text, "rx")


def test_a_garbled_value_fails():
    text = CASE.read_text().replace("= 620051\nAccepted", "= 6200x51\nAccepted")
    with pytest.raises(costs.CostError, match="not a number"):
        costs.parse(text, "rx")


def test_a_folder_with_no_statistics_fails(tmp_path):
    (tmp_path / "run.log").write_text("edge_ns = 1\n")
    with pytest.raises(costs.CostError, match="no run"):
        costs.collect([tmp_path])
