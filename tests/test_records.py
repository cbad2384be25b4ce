# ----------------------------------------------------------------------------
# test_records.py  LO leak record of the mismatch samples
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import records
from ifmeas import MeasureError

CASES = TESTS / "cases"
NOTE  = "made by a test case, core extracted"


def signoff_run(case_dir, case):
    """A copy of a case laid out as signoff sim leaves its runs."""
    run = case_dir / "run"
    shutil.copytree(CASES / case, run / "spec" / "beat")
    return run


def leak(capsys, run, case_dir, *options):
    arguments = ["leak", "--run", run, "--out", case_dir, "--build", case_dir / "model", "--note", NOTE]
    status = records.main([str(argument) for argument in arguments + list(options)])
    return status, capsys.readouterr()


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_samples_in_order_without_the_nominal_run(case_dir):
    run = signoff_run(case_dir, "leak_samples")
    assert records.lo_leak(run) == [(1, -45.9002), (2, -60.7104), (3, -32.2017), (10, -50.0081)]


def test_record_and_summary(case_dir, capsys):
    run = signoff_run(case_dir, "leak_samples")
    status, output = leak(capsys, run, case_dir, "--samples", 4)
    assert status == 0, output.err

    assert output.out.splitlines() == ["lo_leak_samples = 4", "lo_leak_median_dbc = -47.95",
                                       "lo_leak_worst_dbc = -32.20", "lo_leak_best_dbc = -60.71"]
    assert (case_dir / "lo_leak.csv").read_text().splitlines() == [
        f"# {NOTE}", "sample,lo_leak_dbc", "1,-45.9002", "2,-60.7104", "3,-32.2017", "10,-50.0081"]


@pytest.mark.parametrize("values", [[-40.0, -55.0], [-55.0, -40.0]])
def test_worst_is_the_highest_leak_in_either_order(values):
    summary = records.leak_summary(values)
    assert summary == {"median": -47.5, "worst": -40.0, "best": -55.0, "count": 2}


def test_odd_count_takes_the_middle_value():
    assert records.leak_summary([-30.0, -60.0, -42.0])["median"] == -42.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("leak_garbled", "typical_sample_2/post.log: lo_leak_dbc = -6O.7104 is not a number"),
    ("leak_missing", "typical_sample_2/post.log: no such file"),
    ("leak_schematic", "typical_sample_1/cells.spice: no extracted core"),
])
def test_bad_sample_fails_without_a_record(case_dir, capsys, case, message):
    run = signoff_run(case_dir, case)
    status, output = leak(capsys, run, case_dir)
    assert status == 1
    assert message in output.err
    assert not (case_dir / "lo_leak.csv").exists()


def test_fewer_samples_than_asked_fails(case_dir, capsys):
    run = signoff_run(case_dir, "leak_samples")
    status, output = leak(capsys, run, case_dir, "--samples", 32)
    assert status == 1
    assert "4 of 32 samples" in output.err


def test_run_without_samples_fails(case_dir):
    (case_dir / "run" / "spec" / "beat" / "typical").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no mismatch samples"):
        records.lo_leak(case_dir / "run")
