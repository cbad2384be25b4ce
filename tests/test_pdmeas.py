# ----------------------------------------------------------------------------
# test_pdmeas.py  wake error of tools/pdmeas.py
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import pdmeas
from ifmeas import MeasureError

CASES = TESTS / "cases"


def write_waves(folder, waking, awake, stop=205e-9, step=0.4e-12):
    """A pdwake.dat of two copies from 195 ns, each a beat of the given amplitude on its idle level."""
    time = np.arange(195e-9, stop + step / 2, step)
    angle = 2 * np.pi * pdmeas.FIF * time
    columns = [time, 1.1e-3 + waking(time) * np.cos(angle + 0.3), 1.1e-3 + awake(time) * np.cos(angle)]
    np.savetxt(folder / pdmeas.WAVES, np.column_stack(columns), fmt="% .12e")


def constant(amplitude):
    return lambda time: np.full_like(time, amplitude)


def run_cli(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "pdmeas.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_half_the_beat_reads_minus_6_db(case_dir):
    write_waves(case_dir, constant(2e-3), constant(4e-3))
    figures = pdmeas.measure(case_dir)
    assert figures["wake_error_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["beat_awake_dbm"] == pytest.approx(10 * math.log10(4e-3 ** 2 / 200 / 1e-3), abs=1e-3)
    assert figures["beat_wake_dbm"] == pytest.approx(10 * math.log10(2e-3 ** 2 / 200 / 1e-3), abs=1e-3)


def test_the_larger_waking_beat_reads_positive(case_dir):
    write_waves(case_dir, constant(4e-3), constant(2e-3))
    assert pdmeas.measure(case_dir)["wake_error_db"] == pytest.approx(6.0206, abs=1e-3)


def test_a_beat_still_rising_in_the_window_reads_low(case_dir):
    # the waking beat rises from half to full with a 2 ns time constant from 200 ns
    rising = lambda time: 4e-3 * (1 - 0.5 * np.exp(-np.clip(time - 200e-9, 0, None) / 2e-9))
    write_waves(case_dir, rising, constant(4e-3))
    envelope = 1 - 0.5 * (math.exp(-1.5) - math.exp(-2.5))
    assert pdmeas.measure(case_dir)["wake_error_db"] == pytest.approx(20 * math.log10(envelope), abs=0.05)


def test_the_command_prints_every_figure(case_dir):
    write_waves(case_dir, constant(3e-3), constant(3e-3))
    done = run_cli(case_dir)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"wake_error_db", "beat_wake_dbm", "beat_awake_dbm"}
    assert float(figures["wake_error_db"]) == pytest.approx(0, abs=1e-4)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_waves_fail(case_dir):
    with pytest.raises(MeasureError, match="no such file"):
        pdmeas.measure(case_dir)
    done = run_cli(case_dir)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_waves_fail():
    with pytest.raises(MeasureError, match="numbers"):
        pdmeas.measure(CASES / "pdmeas_garbled")
    assert run_cli(CASES / "pdmeas_garbled").returncode != 0


def test_one_copy_alone_fails(case_dir):
    time = np.linspace(195e-9, 205e-9, 1001)
    np.savetxt(case_dir / pdmeas.WAVES, np.column_stack((time, np.cos(2 * np.pi * 500e6 * time))))
    with pytest.raises(MeasureError, match="columns"):
        pdmeas.measure(case_dir)


def test_a_run_that_ends_early_fails(case_dir):
    write_waves(case_dir, constant(2e-3), constant(2e-3), stop=204e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        pdmeas.measure(case_dir)


def test_an_awake_copy_with_no_beat_fails(case_dir):
    write_waves(case_dir, constant(2e-3), constant(0.0))
    with pytest.raises(MeasureError, match="no beat"):
        pdmeas.measure(case_dir)


def test_a_window_of_part_periods_fails(case_dir):
    write_waves(case_dir, constant(2e-3), constant(2e-3))
    with pytest.raises(MeasureError, match="whole periods"):
        pdmeas.measure(case_dir, 203e-9, 204.5e-9)
