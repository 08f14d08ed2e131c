import subprocess
import sys
from pathlib import Path

import pytest

from lerix.crossings import CrossingError, judge, limits, parse, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_parse_reads_each_run():
    runs = parse((CASES / "crossings_ok.log").read_text())
    assert runs[("stability", "ss_hot")]["phase_margin_deg"] == "60.309"
    assert runs[("stability", "ss_hot")]["t_low"] == "245.51..9886.1"
    assert "rise_ns" not in runs[("rise", "fs")]
    assert ("not", "a") not in runs


def test_judge_bounds_and_ranges():
    assert judge("60.3", 60, None) == "met"
    assert judge("59.9", 60, None) == "missed"
    assert judge("41.5", None, 50) == "met"
    assert judge("100", None, 50) == "missed"
    # a range is judged by its worse end, in both orders
    assert judge("30..70", 45, None) == "missed"
    assert judge("70..30", 45, None) == "missed"
    assert judge("40..60", None, 50) == "missed"
    assert judge("60..40", None, 50) == "missed"


def test_table_lists_misses_and_missing_values():
    runs = parse((CASES / "crossings_ok.log").read_text())
    lines, misses = table(runs, limits([CASES / "crossings_limits.toml"]))
    text = "\n".join(lines)
    assert "**44.2** (missed)" in text
    assert "| stability | phase_margin_deg | at least 60 deg | 63.6 | 60.309 |" in text
    assert any("cm_phase_margin_deg = 44.2" in miss for miss in misses)
    assert any("rise at fs: no value of rise_ns" in miss for miss in misses)
    assert not any("ss_hot" in miss for miss in misses)


def test_garbled_value_fails():
    with pytest.raises(CrossingError, match="no number"):
        parse((CASES / "crossings_garbled.log").read_text())


def test_empty_log_fails():
    with pytest.raises(CrossingError, match="no bench run"):
        parse("Not a sign-off.\n")


def test_missing_log_fails():
    done = subprocess.run([sys.executable, "-m", "lerix.crossings", "tests/cases/none.log", "signoff/lerix.limits.toml"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "is missing" in done.stderr
