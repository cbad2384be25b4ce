# ----------------------------------------------------------------------------
# test_pairlaw.py  pair beat current against square law
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pairlaw
from ifmeas import MeasureError


def write_pair(folder, amplitudes, idle=0.6e-3):
    """pair_N.dat files of an idle current plus a 500 MHz beat of each amplitude."""
    time = np.linspace(0, 4e-9, 16001)
    for index, amplitude in enumerate(amplitudes):
        current = idle + amplitude * np.cos(2 * np.pi * 500e6 * time + 0.3)
        np.savetxt(folder / f"pair_{index}.dat", np.column_stack((time, current)))


def square_law(count, first=1e-6, step=4.0):
    return [first * 10 ** (step * index / 10) for index in range(count)]


def run_cli(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "pairlaw.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exact_square_law(tmp_path):
    write_pair(tmp_path, square_law(8))
    figures = pairlaw.law(pairlaw.beat_currents(tmp_path))
    assert abs(figures["pair_dev_max_db"]) < 0.01
    assert "pair_1db_dbm" not in figures
    assert figures["pair_top_dbm"] == -12.0

    # -35 dBm is 5 dB over the -40 dBm anchor, so the beat current grows sqrt(10) times
    assert figures["pair_beat_ua"] == pytest.approx(math.sqrt(10), rel=1e-3)


def test_compression_found_at_its_input(tmp_path):
    amplitudes = square_law(8)
    amplitudes[5] *= 10 ** (-1.5 / 20)
    amplitudes[6] *= 10 ** (-3.0 / 20)
    amplitudes[7] *= 10 ** (-6.0 / 20)
    write_pair(tmp_path, amplitudes)
    figures = pairlaw.law(pairlaw.beat_currents(tmp_path))
    assert figures["pair_1db_dbm"] == -20.0
    assert figures["pair_dev_max_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["pair_dev_at_dbm"] == -12.0


@pytest.mark.parametrize("order", [(+2.0, -3.0), (-3.0, +2.0)])
def test_worst_departure_in_both_orders(tmp_path, order):
    amplitudes = square_law(6)
    amplitudes[3] *= 10 ** (order[0] / 20)
    amplitudes[4] *= 10 ** (order[1] / 20)
    write_pair(tmp_path, amplitudes)
    figures = pairlaw.law(pairlaw.beat_currents(tmp_path))
    assert figures["pair_dev_max_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["pair_1db_dbm"] == -28.0


def test_expansion_counts_as_departure(tmp_path):
    amplitudes = square_law(5)
    amplitudes[4] *= 10 ** (1.2 / 20)
    write_pair(tmp_path, amplitudes)
    figures = pairlaw.law(pairlaw.beat_currents(tmp_path))
    assert figures["pair_1db_dbm"] == -24.0
    assert figures["pair_dev_max_db"] > 1.0


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    write_pair(tmp_path, square_law(2))
    with pytest.raises(MeasureError):
        pairlaw.beat_currents(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_pair(tmp_path, square_law(4))
    (tmp_path / "pair_2.dat").write_text("0.0 1e-3\n1e-12 not-a-number\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_signal_fails(tmp_path):
    write_pair(tmp_path, [0.0, 0.0, 0.0])
    result = run_cli(tmp_path)
    assert result.returncode != 0
