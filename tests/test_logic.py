# ---------------------------------------------------------------------------
# test_logic.py : known answers of the logic bench's figures
# ---------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

TB = pathlib.Path(__file__).resolve().parent.parent / "tb"
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))

import make_cases  # noqa: E402
from logic_results import (ResultError, count_failures, crossing_errors, d_range,  # noqa: E402
                           ever, first_off, first_time, lock_time_us, lock_window,
                           read_records, reset_unknowns, window_counts)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SAMPLES = 1520


def levels(lock=0, lol=0, drift=0):
    return {"lock": lock, "lol": lol, "drift": drift}


# ---------------------------------------------------------------------------
# Reset test log
# ---------------------------------------------------------------------------

def test_reset_clean_log_reads_zero():
    assert reset_unknowns((CASES / "logic_reset_clean.log").read_text(), SAMPLES) == 0


def test_reset_unknowns_read_as_printed():
    assert reset_unknowns((CASES / "logic_reset_unknowns.log").read_text(), SAMPLES) == 22


@pytest.mark.parametrize("name", ["logic_reset_short.log", "logic_reset_garbled.log",
                                  "logic_reset_missing.log", "logic_reset_twice.log"])
def test_reset_bad_logs_fail(name):
    with pytest.raises(ResultError):
        reset_unknowns((CASES / name).read_text(), SAMPLES)


def test_reset_empty_log_fails():
    with pytest.raises(ResultError):
        reset_unknowns("", SAMPLES)


# ---------------------------------------------------------------------------
# Count crossing test
# ---------------------------------------------------------------------------

def test_crossing_log_read_as_printed():
    text = "cdc_samples = 3990\ncdc_errors = 94\n"
    assert crossing_errors(text, 3990) == (94, 3990)
    assert crossing_errors("cdc_errors = 0\ncdc_samples = 4000\n", 3990) == (0, 4000)


@pytest.mark.parametrize("text", ["", "cdc_samples = 3990\n", "cdc_errors = 0\n",
                                  "cdc_samples = 3989\ncdc_errors = 0\n",
                                  "cdc_samples = 3990\ncdc_errors = 0.5\n",
                                  "cdc_samples = 3990\ncdc_errors = 0\ncdc_errors = 0\n"])
def test_crossing_bad_logs_fail(text):
    with pytest.raises(ResultError):
        crossing_errors(text, 3990)


def crossing_run(tmp_path, binary):
    """The crossing test on a copy of the RTL, its counts Gray or binary."""
    import shutil
    import subprocess
    rtl = tmp_path / "rtl"
    shutil.copytree(TB.parent / "rtl", rtl)
    if binary:
        counter = rtl / "fb_counter.sv"
        text = counter.read_text()
        for gray, plain in (("to_gray(rise_binary + 1'b1)", "rise_binary + 1'b1"),
                            ("to_gray(fall_binary + 1'b1)", "fall_binary + 1'b1"),
                            ("from_gray(rise_gray_sync)", "rise_gray_sync"),
                            ("from_gray(fall_gray_sync)", "fall_gray_sync")):
            assert text.count(gray) == 1
            text = text.replace(gray, plain)
        counter.write_text(text)
    sources = [str(path) for path in sorted(rtl.glob("*.sv")) if path.name != "sync2.sv"]
    image = tmp_path / "cdc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources
                   + [str(TB / "sync2_cdc.sv"), str(TB / "cdc_tb.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                         text=True).stdout
    return crossing_errors(log, 3990)[0]


def test_crossing_test_passes_gray_counts(tmp_path):
    assert crossing_run(tmp_path, binary=False) == 0


def test_crossing_test_catches_binary_counts(tmp_path):
    # A binary count caught mid-change mixes old and new bits
    assert crossing_run(tmp_path, binary=True) > 10


# ---------------------------------------------------------------------------
# Traces and lock time
# ---------------------------------------------------------------------------

TRACE = [(0.0, levels()), (2.0e-6, levels(drift=1)), (10.25e-6, levels(lock=1)),
         (14.0e-6, levels(lock=0, lol=1)), (20.0e-6, levels(lock=1, lol=1))]


def test_first_time_of_each_level():
    assert first_time(TRACE, "lock", 1) == pytest.approx(10.25e-6)
    assert first_time(TRACE, "lock", 1, after=11e-6) == pytest.approx(20.0e-6)
    assert first_time(TRACE, "lol", 1) == pytest.approx(14.0e-6)
    assert first_time(TRACE, "lol", 0, after=15e-6) is None


def test_lock_time_from_release():
    assert lock_time_us(TRACE, 0.5e-6) == pytest.approx(9.75, abs=1e-9)


def test_lock_before_release_is_not_counted():
    trace = [(0.0, levels(lock=1)), (0.2e-6, levels()), (3.0e-6, levels(lock=1))]
    assert lock_time_us(trace, 1.0e-6) == pytest.approx(2.0, abs=1e-9)


def test_no_lock_fails():
    with pytest.raises(ResultError):
        lock_time_us([(0.0, levels()), (5e-6, levels(drift=1))], 0.0)


def test_garbled_traces_fail():
    with pytest.raises(ResultError):
        first_time([(0.0, {"lol": 0})], "lock", 1)
    with pytest.raises(ResultError):
        first_time([(2e-6, levels()), (1e-6, levels(lock=1))], "lock", 1)


def test_ever_keeps_to_its_span():
    assert ever(TRACE, "drift", 1, start=1e-6, stop=3e-6)
    assert not ever(TRACE, "drift", 1, start=3e-6)
    assert not ever(TRACE, "lol", 1, stop=14.0e-6)


# ---------------------------------------------------------------------------
# Trim range, window counts and the first window off
# ---------------------------------------------------------------------------

def rtl_out_of_range(d_count, product, code_min, code_max):
    """The sequencer's d_out_of_range expression."""
    return ((2 * code_min - 1) * d_count > 2 * product
            or (2 * code_max + 1) * d_count < 2 * product)


def test_d_range_of_the_dac():
    assert d_range(160, 8, 31) == (6, 21)
    assert d_range(180, 8, 31) == (6, 24)


def test_d_range_ends_met_exactly():
    # 2 * 63 = 63 * 2 sits on the low end, 2 * 15 = 15 * 2 on the high end
    assert d_range(63, 8, 31) == (2, 8)
    assert d_range(15, 8, 31) == (1, 2)


@pytest.mark.parametrize("product", [15, 63, 100, 160, 180, 230])
def test_d_range_matches_the_rtl_rule(product):
    low, high = d_range(product, 8, 31)
    for d_count in range(-4, 60):
        assert (not low <= d_count <= high) == rtl_out_of_range(d_count, product, 8, 31)


@pytest.mark.parametrize("arguments", [(160.0, 8, 31), (0, 8, 31), (160, 31, 8), (160, 0, 31)])
def test_d_range_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        d_range(*arguments)


# one edge a toggle, two in toggle 10, none in toggle 20
DELIVERED = [index + (index >= 10) - (index >= 20) for index in range(40)]


def test_window_counts_known_answer():
    assert window_counts(DELIVERED, [16, 30, 36], 8, 0) == [9, 8, 8]
    assert window_counts(DELIVERED, [16, 30, 36], 8, 4) == [9, 7, 8]


def test_window_counts_latency_moves_the_window_back():
    assert window_counts(DELIVERED, [20, 30], 8, 0) == [8, 8]
    assert window_counts(DELIVERED, [20, 30], 8, 9) == [9, 7]


def test_window_counts_outside_record_fails():
    with pytest.raises(ResultError):
        window_counts(DELIVERED, [41], 8, 0)
    with pytest.raises(ResultError):
        window_counts(DELIVERED, [12], 8, 4)
    with pytest.raises(ValueError):
        window_counts(DELIVERED, [30], 0, 0)


def test_first_off_in_both_directions():
    assert first_off([128, 127, 126, 131], 128, 2) == 2
    assert first_off([128, 129, 130, 125], 128, 2) == 2
    assert first_off([131, 128, 126], 128, 3) == 0
    assert first_off([127, 129, 128], 128, 2) is None
    assert first_off([], 128, 2) is None


def test_lock_window_each_term():
    assert lock_window([124, 126, 130, 128, 128], 128, 1) == 5
    assert lock_window([124, 129, 129, 128], 128, 1) == 4
    assert lock_window([124, 127, 129], 128, 1) == 3
    assert lock_window([129, 127, 128], 128, 1) == 2


def test_lock_window_none_and_short():
    assert lock_window([127, 127, 129, 129, 130], 128, 1) == 3
    assert lock_window([126, 130, 126, 130], 128, 1) is None
    assert lock_window([128], 128, 1) is None
    assert lock_window([], 128, 1) is None


# ---------------------------------------------------------------------------
# Case records
# ---------------------------------------------------------------------------

EXPECTED = ("lock_tt", "registers", "preset_ss", "lol_recovery")


def test_failures_counted_per_check_and_missing_case():
    records = read_records(CASES / "logic_records.jsonl")
    failures, lines = count_failures(records, EXPECTED)
    # lock_tt 1, registers 2, preset_ss without checks 1, lol_recovery absent 1
    assert failures == 5
    assert any(line.startswith("lol_recovery") and "did not run" in line for line in lines)


def test_failures_independent_of_record_order():
    records = read_records(CASES / "logic_records.jsonl")
    assert count_failures(records[::-1], EXPECTED)[0] == 5


def test_all_passing_cases_count_zero():
    records = [{"case": case, "checks": [{"name": "a", "ok": True}]} for case in EXPECTED]
    assert count_failures(records, EXPECTED)[0] == 0


def test_duplicate_or_unknown_case_fails():
    record = {"case": "lock_tt", "checks": [{"name": "a", "ok": True}]}
    with pytest.raises(ResultError):
        count_failures([record, record], EXPECTED)
    with pytest.raises(ResultError):
        count_failures([dict(record, case="lock_xx")], EXPECTED)


@pytest.mark.parametrize("name", ["logic_records_garbled.jsonl", "logic_records_truncated.jsonl"])
def test_garbled_records_fail(name):
    with pytest.raises(ResultError):
        read_records(CASES / name)


def test_missing_records_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_records(tmp_path / "none.jsonl")


# ---------------------------------------------------------------------------
# Parameter sets for the bench
# ---------------------------------------------------------------------------

def test_find_params_picks_the_corner(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_params.json").write_text(json.dumps({"corner": corner}))
    assert make_cases.find_params(tmp_path, "ss").parent.name == "ss"
    with pytest.raises(SystemExit):
        make_cases.find_params(tmp_path, "ff")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_sets_load(corner):
    from model import params as parameter_set
    params = parameter_set.load(CASES / f"logic_params_{corner}.json")
    assert "make_cases.py" in params["about"]


# ---------------------------------------------------------------------------
# Lock time for the model bench
# ---------------------------------------------------------------------------

def fake_run(result):
    """Stand-in for the cocotb run that writes a given result file."""
    def run(test_module, workdir, extra_env=None, testcase=None):
        if result is not None:
            pathlib.Path(extra_env["LOCK_RESULT"]).write_text(json.dumps(result))
    return run


LOCKED = {"lock_us": 9.75, "band": 3, "trim": 19, "d_count": 12, "cal_fail": 0,
          "phase": 0.1, "counts": {"band": 129, "hi": 381, "lo": 393}}


def nominal_set():
    from model import params as parameter_set
    return parameter_set.nominal()


def test_lock_result_returned(tmp_path, monkeypatch):
    import lock
    monkeypatch.setattr(lock, "run_cocotb", fake_run(LOCKED))
    result = lock.lock_time_us(nominal_set(), tmp_path)
    assert result["lock_us"] == pytest.approx(9.75)
    assert (result["trim"], result["d_count"]) == (19, 12)


@pytest.mark.parametrize("change", [{"cal_fail": 1}, {"lock_us": None}])
def test_lock_failures_raise(tmp_path, monkeypatch, change):
    import lock
    monkeypatch.setattr(lock, "run_cocotb", fake_run(dict(LOCKED, **change)))
    with pytest.raises(lock.LockError):
        lock.lock_time_us(nominal_set(), tmp_path)


def test_lock_without_result_raises(tmp_path, monkeypatch):
    import lock
    (tmp_path / "lock_result.json").write_text(json.dumps(LOCKED))
    monkeypatch.setattr(lock, "run_cocotb", fake_run(None))
    with pytest.raises(lock.SimulationError):
        lock.lock_time_us(nominal_set(), tmp_path)


# ---------------------------------------------------------------------------
# Reset test on a stand-in with known unknowns
# ---------------------------------------------------------------------------

def reset_log_of(stub, tmp_path):
    """Output of the reset test run on a stand-in for pll_ctrl."""
    import subprocess
    image = tmp_path / "stub.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / stub),
                    str(TB / "reset_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout


def test_reset_test_counts_every_unknown_bit(tmp_path):
    # two unknown bits at each of the 1520 samples
    assert reset_unknowns(reset_log_of("logic_reset_stub.sv", tmp_path), SAMPLES) == 2 * SAMPLES


def test_reset_test_counts_all_25_output_bits(tmp_path):
    # reg_rdata 8, band 3, trim 5, nine single-bit outputs
    assert reset_unknowns(reset_log_of("logic_reset_stub_x.sv", tmp_path), SAMPLES) == 25 * SAMPLES


def test_run_name_from_signoff_folder(tmp_path):
    path = tmp_path / "ss1" / "spec" / "model" / "ss" / "model_params.json"
    assert make_cases.run_name(path) == "ss1/spec/model/ss/model_params.json"
    assert make_cases.run_name(tmp_path / "loose" / "model_params.json") == "loose"
