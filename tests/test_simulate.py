# ---------------------------------------------------------------------------
# test_simulate.py : the batch ngspice runner
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from measure import MeasureError  # noqa: E402
from simulate import run_ngspice  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_run_ngspice_returns_log_and_own_cpu(tmp_path):
    shutil.copy(CASES / "rc_step.sp", tmp_path / "rc_step.sp")
    text, cpu = run_ngspice(str(tmp_path / "rc_step.sp"), str(tmp_path / "rc_step.log"),
                            str(tmp_path))
    assert "No. of Data Rows : 141" in text
    assert 0.0 <= cpu < 60.0
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nr1 a 0 nosuchmodel_value\n.tran 1n 10n\n.end\n")
    with pytest.raises(MeasureError):
        run_ngspice(str(deck), str(tmp_path / "broken.log"), str(tmp_path))
