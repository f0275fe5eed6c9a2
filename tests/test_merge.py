"""Tests of the parallel-finger merge of extracted netlists (layout/merge.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)
CASE = (Path(__file__).parent / "cases" / "merge_case.spice").read_text()


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("XM")]


def params(t):
    return dict(kv.split("=") for kv in t[6:])


def test_known_merge():
    out = merge.merge(CASE)
    devs = devices(out)
    # X0 and X1 are one transistor (source and drain swapped); X2 has another L
    assert len(devs) == 2
    p = params(devs[0])
    assert float(p["w"]) == pytest.approx(8.0) and p["nf"] == "2"
    # X1's areas follow its nets: A's side sums to 1.0 and B's to 0.5 (without
    # the swap both would read 0.75)
    assert float(p["ad"]) == pytest.approx(1.0) and float(p["as"]) == pytest.approx(0.5)
    assert float(params(devs[1])["l"]) == pytest.approx(0.5)
    # the dummy is gone; the MIM and the capacitor pass through; the merged
    # devices stand before .ends
    assert "VDD VDD VDD VDD" not in out
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1" in out and "C0 A VSS 1.5e-15" in out
    lines = out.splitlines()
    assert lines.index(".ends blk") > max(i for i, l in enumerate(lines) if l.startswith("XM"))


def test_same_result_in_either_finger_order():
    a, b = CASE.splitlines(), CASE.splitlines()
    b[2], b[3] = b[3], b[2]
    assert devices(merge.merge("\n".join(a))) == devices(merge.merge("\n".join(b)))


def test_garbled_or_incomplete_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="not a number"):
        merge.merge(CASE.replace("w=4 l=0.15", "w=4x l=0.15", 1))
    with pytest.raises(merge.MergeError, match="no l"):
        merge.merge(CASE.replace(" l=0.5", "", 1))
    with pytest.raises(merge.MergeError, match=".ends"):
        merge.merge(CASE.replace(".ends blk", ""))
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
