"""Known answers for the datasheet's results table."""

from pathlib import Path

import pytest

from lerix.datasheet import BEGIN, END, DatasheetError, margin, read_limits, read_values, splice, table, worst

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_margin_is_the_share_of_the_nearer_limit():
    assert margin(5.81, 5.6, 7.9) == (pytest.approx(0.21 / 5.6), False)
    assert margin(7.57, 5.6, 7.9) == (pytest.approx(0.33 / 7.9), False)
    assert margin(52.0, None, 50)[0] == pytest.approx(-0.04)


def test_margin_of_a_zero_limit_is_absolute():
    assert margin(0, None, 0) == (0, True)
    assert margin(-1.5, 0, None) == (-1.5, True)


def test_worst_in_either_order():
    assert worst([5.81, 7.57], 5.6, 7.9) == worst([7.57, 5.81], 5.6, 7.9) == 5.81
    assert worst([7.85, 5.81], 5.6, 7.9) == worst([5.81, 7.85], 5.6, 7.9) == 7.85
    assert worst([35.1, 52.0], None, 50) == worst([52.0, 35.1], None, 50) == 52.0


def test_table_from_a_run():
    values = read_values(CASES / "values.csv")
    text = table(values, read_limits([CASES / "limits.toml"]), {"gain": "extracted core"})
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}
    assert "| 5.81 | 6.689 | 7.57 | 3.8% | extracted core |" in lines["Re-read gain"]
    assert "6.69 (worst of 2)" in lines["Re-read gain over mismatch samples"]
    assert "missed by 4.0%" in lines["Rise"]
    assert "| 0 |" in lines["Logic failures"]
    assert "not measured" in lines["Wake-up"]
    assert "| 6 (sigma of 10) | 5.1 (sigma of 10) |  | 20.0% |" in lines["Common-mode spread"]


def test_splice_replaces_only_the_block():
    text = f"Intro\n{BEGIN}\nold\n{END}\nTail\n"
    assert splice(text, "new") == f"Intro\n{BEGIN}\nnew\n{END}\nTail\n"
    with pytest.raises(DatasheetError):
        splice("no markers", "new")


@pytest.mark.parametrize("content", ["", "row,where,value,unit\n", "row,where,value,unit\ngain,tt,abc,mV\n",
                                     "row,where,value,unit\ngain,tt,nan,mV\n", "a,b\n1,2\n",
                                     "row,where,value,unit\ngain,,6.7,mV\n"])
def test_read_values_fails_on_garbled_input(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(DatasheetError):
        read_values(path)


def test_read_values_fails_on_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
