# Tests of the datasheet generator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

ENTRIES = [("tt", 8.7), ("ss_cold", 7.6), ("ss_hot", 9.9), ("ff_cold", 7.3), ("ff_hot", 9.5)]


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_spread_in_both_orders(order):
    print("case: five corners, tt in the middle")
    assert datasheet.spread(ENTRIES[::order]) == (7.3, 8.7, 9.9)


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_spread_of_samples(order):
    print("case: three tt samples and two ss_cold samples")
    entries = [("tt sample 1", 60.0), ("tt sample 2", 70.0), ("tt sample 3", 65.0),
               ("ss_cold sample 1", 55.0), ("ss_cold sample 2", 80.0)]
    assert datasheet.spread(entries[::order]) == (55.0, 65.0, 80.0)


def test_spread_of_nothing():
    print("case: a row with no figures")
    assert datasheet.spread([]) is None


def test_limit_text():
    print("case: a two-sided and a one-sided limit")
    assert datasheet.limit_text({"min": 19.5, "max": 20.5}) == "≥ 19.5 and ≤ 20.5"
    assert datasheet.limit_text({"max": 18}) == "≤ 18"


def test_missing_run(tmp_path, capsys):
    print("case: a run folder with no report")
    with pytest.raises(datasheet.RunError, match="report.json"):
        datasheet.load_run(str(tmp_path))
    sys_argv = sys.argv
    sys.argv = ["datasheet.py", str(tmp_path)]
    try:
        assert datasheet.main() == 1
    finally:
        sys.argv = sys_argv
    assert "datasheet failed" in capsys.readouterr().out


def test_run_without_model_record(tmp_path):
    print("case: a run with its tables but no model record")
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "version": "x"}')
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,8.7,nV/rtHz,schematic\n")
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    with pytest.raises(datasheet.RunError, match="model record"):
        datasheet.load_run(str(tmp_path))


def test_out_needs_a_folder(capsys):
    print("case: --out with nothing after it")
    sys_argv = sys.argv
    sys.argv = ["datasheet.py", "--out"]
    try:
        assert datasheet.main() == 1
    finally:
        sys.argv = sys_argv
    assert "--out needs a folder" in capsys.readouterr().out


def test_run_before_the_steps():
    print("case: a run with no gain-step rows, then one with them")
    run = {"values": {"noise": [("tt", 8.7)], "pm_dm": [("tt", 70.0)]}}
    assert datasheet.before_steps(run)
    run["values"]["step8_gain"] = [("tt", 7.9)]
    assert not datasheet.before_steps(run)
