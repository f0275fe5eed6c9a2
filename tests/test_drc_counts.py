"""Tests of the DRC report counts (layout/drc_counts.py, make lydrc)."""

import importlib.util
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("drc_counts", ROOT / "layout" / "drc_counts.py")
dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc)


def report(path, rules):
    """a .lyrdb with rules {name: number of markers}, in the dict's order"""
    db = rdb.ReportDatabase("case")
    cell = db.create_cell("top")
    for name, n in rules.items():
        cat = db.create_category(name)
        for k in range(n):
            db.create_item(cell.rdb_id(), cat.rdb_id()).add_value(kdb.DBox(k, 0, k + 0.1, 0.1))
    db.save(str(path))
    return str(path)


@pytest.mark.parametrize("order", [["licon.15", "npc.1", "m3.3ab"], ["m3.3ab", "npc.1", "licon.15"]])
def test_known_counts(tmp_path, capsys, order):
    n = {"licon.15": 3, "npc.1": 0, "m3.3ab": 1}
    path = report(tmp_path / "a.lyrdb", {r: n[r] for r in order})
    assert dc.counts(path) == {"licon.15": 3, "m3.3ab": 1}
    dc.main([f"lna={path}"])
    assert capsys.readouterr().out.splitlines() == ["lna licon.15 3", "lna m3.3ab 1"]


def test_clean_report(tmp_path, capsys):
    path = report(tmp_path / "c.lyrdb", {"licon.15": 0})
    dc.main([f"mixer={path}"])
    assert capsys.readouterr().out.strip() == "mixer none"


@pytest.mark.parametrize("path", [ROOT / "tests" / "cases" / "drc_garbled.lyrdb", ROOT / "tests" / "cases" / "no_such.lyrdb"])
def test_bad_report_fails(path):
    with pytest.raises(SystemExit) as e:
        dc.main([f"lna={path}"])
    assert e.value.code not in (0, None)


def test_no_argument_fails():
    with pytest.raises(SystemExit) as e:
        dc.main([])
    assert e.value.code not in (0, None)
