# ---------------------------------------------------------------------------
# test_crossings.py : crossing row reader and corner file
# ---------------------------------------------------------------------------

import pathlib

import pytest

import crossings
from crossings import CrossingError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_rows_from_signoff_output():
    rows = crossings.read_rows((CASES / "crossing_rows.txt").read_text())
    assert [row["row"] for row in rows] == [
        "div12_ratio", "div12_ratio_low_rail", "div12_rail_margin",
        "fb_div2_ratio", "ref_div2_ratio"]
    assert [row["status"] for row in rows] == ["met", "met", "missed", "met", "met"]
    assert rows[2]["worst"] == "88.957"
    assert rows[2]["unit"] == " mV"
    assert rows[2]["limit"] == "at least 100"
    assert rows[0]["unit"] is None
    assert rows[0]["where"] == "ss"


def test_rows_none_in_other_text():
    assert crossings.read_rows("div tt: rail=1.37\nNot a sign-off.\n") == []


def test_rows_garbled_line_fails():
    text = (CASES / "crossing_rows.txt").read_text().replace(
        "met on the schematic: 12 (at least 12, at most 12) at ss",
        "met on the schematic 12 at ss", 1)
    with pytest.raises(CrossingError, match="unreadable row line"):
        crossings.read_rows(text)


def test_config_has_every_crossing(tmp_path):
    path = tmp_path / "crossings.toml"
    crossings.write_config(path)
    text = path.read_text()
    assert text.startswith('include = "signoff/dilcpll.toml"')
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)
    # slow devices meet low passives, and fast devices high ones
    assert 'name    = "ss_low_rc"\nprocess = "ss"\nvdd     = 1.71\ntemp    = 125\nres     = "low"' in text
    assert 'name    = "ff_high_rc"\nprocess = "ff"\nvdd     = 1.89\ntemp    = -40\nres     = "high"' in text
    assert 'name    = "slow_cold"\nprocess = "ss"\nvdd     = 1.71\ntemp    = -40' in text
    assert 'name    = "fast_hot"\nprocess = "ff"\nvdd     = 1.71\ntemp    = 125' in text


def test_rows_not_measured():
    text = ("row div12_ratio, not measured: 1 of 1 runs gave no value: at slow_cold, "
            "the measure t_out1 found nothing\n")
    rows = crossings.read_rows(text)
    assert [(row["row"], row["status"]) for row in rows] == [("div12_ratio", "not measured")]


def test_voided_run_is_a_failure():
    text = ("div slow_cold: the measure t_out1 found nothing, and other figures rest on it\n"
            "row div12_ratio, not measured: 1 of 1 runs gave no value: at slow_cold\n")
    rows, failure = crossings.judge_output(text, "div", "slow_cold", 1)
    assert failure.startswith("the measure t_out1 found nothing")
    assert rows[0]["status"] == "not measured"


def test_missed_row_is_not_a_run_failure():
    text = (CASES / "crossing_rows.txt").read_text()
    rows, failure = crossings.judge_output(text, "div", "ss", 1)
    assert failure == ""
    assert [row["status"] for row in rows].count("missed") == 1


def test_silent_failure_is_a_failure():
    rows, failure = crossings.judge_output("", "div", "ss", 2)
    assert (rows, failure) == ([], "signoff exit 2")


def test_row_with_spread_of_values():
    line = ("row div12_ratio, missed on the schematic: 29 (at least 12, at most 12) "
            "at fast_hot; 3 values from 22 to 29, 3 outside")
    rows = crossings.read_rows(line + "\n")
    assert rows[0]["status"] == "missed"
    assert rows[0]["worst"] == "29"
    assert rows[0]["where"] == "fast_hot"
    assert rows[0]["spread"] == "3 values from 22 to 29, 3 outside"


def test_row_with_spread_garbled_fails():
    line = ("row div12_ratio, missed on the schematic 29 (at least 12, at most 12) "
            "at fast_hot; 3 values from 22 to 29, 3 outside")
    with pytest.raises(CrossingError, match="unreadable row line"):
        crossings.read_rows(line + "\n")
