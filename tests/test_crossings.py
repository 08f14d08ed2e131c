import subprocess
import sys
from pathlib import Path

import pytest

from lerix.crossings import CrossingError, collect, judge, limits, parse, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_collect_reads_each_run():
    runs = collect(CASES / "crossings")
    assert runs[("stability", "ss_hot")]["phase_margin_deg"] == [60.309]
    assert runs[("stability", "fs")]["cm_phase_margin_deg"] == [44.2]
    assert runs[("rise", "fs")] == {}
    assert set(runs) == {("stability", "ss_hot"), ("stability", "fs"), ("rise", "ss_hot"), ("rise", "fs")}


def test_parse_keeps_every_print():
    values = parse("rise_ns = 41.5\nrise_ns = 47\nother = 3\n", {"rise_ns"})
    assert values == {"rise_ns": [41.5, 47.0]}


def test_judge_takes_the_worst_in_both_orders():
    assert judge([60.3], 60, None) == "met"
    assert judge([59.9], 60, None) == "missed"
    assert judge([41.5], None, 50) == "met"
    assert judge([100], None, 50) == "missed"
    assert judge([30, 70], 45, None) == "missed"
    assert judge([70, 30], 45, None) == "missed"
    assert judge([40, 60], None, 50) == "missed"
    assert judge([60, 40], None, 50) == "missed"


def test_table_lists_misses_and_missing_values():
    runs = collect(CASES / "crossings")
    lines, misses = table(runs, limits([CASES / "crossings_limits.toml"]))
    text = "\n".join(lines)
    assert "**44.2** (missed)" in text
    assert "| stability | phase_margin_deg | at least 60 deg | 63.6 | 60.31 |" in text
    assert any("cm_phase_margin_deg = 44.2" in miss for miss in misses)
    assert any("rise at fs: no value of rise_ns" in miss for miss in misses)
    assert not any("ss_hot" in miss for miss in misses)


def test_row_without_limits_fails(tmp_path):
    bare = tmp_path / "limits.toml"
    bare.write_text('[[spec]]\nname = "stability"\nmin = 60\nunit = "deg"\n')
    with pytest.raises(CrossingError, match="stability_cm"):
        table(collect(CASES / "crossings"), limits([bare]))


def test_garbled_value_fails():
    with pytest.raises(CrossingError, match="no number"):
        parse("rise_ns = fifty\n", {"rise_ns"})


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CrossingError, match="no crossing run"):
        collect(tmp_path)


def test_missing_folder_fails():
    done = subprocess.run([sys.executable, "-m", "lerix.crossings", "tests/cases/none", "signoff/lerix.limits.toml"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "is missing" in done.stderr
