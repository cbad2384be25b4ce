# ----------------------------------------------------------------------------
# test_ifmeas.py  tone, line and bench figures of tools/ifmeas.py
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

import ifmeas
from ifmeas import MeasureError

CASES = TESTS / "cases"


def uneven_time(stop=10e-9, seed=3):
    """A time axis with steps from 0.05 to 0.25 ps, as ngspice takes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-12, 0.25e-12, int(stop / 0.1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.01e-12], stop)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt="% .10e")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "ifmeas.py"), *arguments],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(number) for name, number in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Tone and lines
# ----------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    time = uneven_time()
    value = 0.4 + 3e-3 * np.cos(2 * np.pi * 500e6 * time + 0.7) + 2e-3 * np.sin(2 * np.pi * 60e9 * time)
    found = ifmeas.tone(time, value, 500e6)
    assert abs(found) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-4)


def test_tone_sign_and_sine():
    time = uneven_time()
    found = ifmeas.tone(time, -2e-3 * np.sin(2 * np.pi * 500e6 * time), 500e6)
    assert abs(found) == pytest.approx(2e-3, rel=1e-4)
    assert np.angle(found) == pytest.approx(math.pi / 2, abs=1e-4)


def test_tone_skips_settling():
    time = uneven_time()
    value = np.where(time < 1.8e-9, 1.0, 0.0) + 1e-3 * np.cos(2 * np.pi * 500e6 * time)
    assert abs(ifmeas.tone(time, value, 500e6)) == pytest.approx(1e-3, rel=1e-4)


@pytest.mark.parametrize("strong, weak", [(1.5e9, 0.5e9), (0.5e9, 1.5e9)])
def test_strongest_line_either_order(strong, weak):
    time = uneven_time()
    value = (2e-3 * np.cos(2 * np.pi * strong * time) + 1e-3 * np.cos(2 * np.pi * weak * time)
             + 5e-3 * np.cos(2 * np.pi * 60e9 * time) + 0.3)
    frequency, amplitude = ifmeas.strongest_line(time, value)
    assert frequency == pytest.approx(strong)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)


def test_lines_cover_the_band():
    frequencies, _ = ifmeas.lines(uneven_time(), np.zeros(len(uneven_time())))
    assert frequencies[0] == pytest.approx(125e6)
    assert frequencies[-1] == pytest.approx(10e9)
    assert len(frequencies) == 80


def test_power_into_load():
    assert ifmeas.power_dbm(math.sqrt(2 * 100 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        ifmeas.power_dbm(0.0)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def test_beat_figures(case_dir):
    time = uneven_time()
    value = (5e-3 + 10e-3 * np.cos(2 * np.pi * 500e6 * time + 1.0)
             + 1e-4 * np.cos(2 * np.pi * 60e9 * time) + 3e-3 * np.cos(2 * np.pi * 1e9 * time))
    write_wave(case_dir / "beat.dat", time, value)
    base = 14.3e-3 * np.cos(2 * np.pi * 60e9 * time) + 14.3e-3 * np.cos(2 * np.pi * 60.5e9 * time + 0.4)
    write_wave(case_dir / "beat_rf.dat", time, base)
    write_wave(case_dir / "beat_tia.dat", time, 1.1 + 12.5e-3 * np.cos(2 * np.pi * 500e6 * time + 1.1))
    done = run_cli("beat", "--dir", str(case_dir))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    if_dbm = 10 * math.log10(10e-3 ** 2 / 200 / 1e-3)
    assert found["if_dbm"] == pytest.approx(if_dbm, abs=0.01)
    assert found["cg_db"] == pytest.approx(if_dbm + 35, abs=0.01)
    assert found["beat_mhz"] == pytest.approx(500)
    assert found["lo_leak_dbc"] == pytest.approx(-40, abs=0.01)

    # -35 dBm per tone is 7.95 mV across a matched 100 ohm load
    assert found["base_mv"] == pytest.approx(14.3, abs=0.01)
    assert found["gv"] == pytest.approx(14.3 / 7.953, abs=0.002)
    assert found["tia_beat_mv"] == pytest.approx(12.5, abs=0.01)
    assert found["buffer_gain"] == pytest.approx(0.8, abs=0.001)


def test_beat_needs_the_budget_taps(case_dir):
    time = uneven_time()
    write_wave(case_dir / "beat.dat", time, 1e-3 * np.cos(2 * np.pi * 500e6 * time)
               + 1e-6 * np.cos(2 * np.pi * 60e9 * time))
    write_wave(case_dir / "beat_rf.dat", time, 1e-2 * np.cos(2 * np.pi * 60e9 * time))
    done = run_cli("beat", "--dir", str(case_dir))
    assert done.returncode != 0
    assert "cg_db" not in done.stdout


@pytest.mark.parametrize("low_amplitude, high_amplitude, expected", [(1e-3, 10e-3, 2.0), (10e-3, 1e-3, -2.0),
                                                                     (1e-3, 3e-3, 20 * math.log10(3) / 10)])
def test_slope(case_dir, low_amplitude, high_amplitude, expected):
    time = uneven_time()
    for name, amplitude in (("slope_low.dat", low_amplitude), ("slope_high.dat", high_amplitude)):
        write_wave(case_dir / name, time, 0.2 + amplitude * np.cos(2 * np.pi * 500e6 * time))
    done = run_cli("slope", "--dir", str(case_dir))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["slope_db_per_db"] == pytest.approx(expected, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder", ["ifmeas_garbled", "ifmeas_empty", "ifmeas_one_column", "generated/no_such_run"])
def test_bad_beat_input_fails(folder):
    done = run_cli("beat", "--dir", str(CASES / folder))
    assert done.returncode != 0
    assert "cg_db" not in done.stdout


def test_slope_needs_both_runs(case_dir):
    time = uneven_time()
    write_wave(case_dir / "slope_low.dat", time, 1e-3 * np.cos(2 * np.pi * 500e6 * time))
    done = run_cli("slope", "--dir", str(case_dir))
    assert done.returncode != 0
    assert "slope_db_per_db" not in done.stdout


def test_time_must_increase(case_dir):
    time = uneven_time()
    write_wave(case_dir / "beat.dat", time[::-1], np.cos(2 * np.pi * 500e6 * time))
    with pytest.raises(MeasureError, match="increase"):
        ifmeas.read_wave(case_dir / "beat.dat")


def test_short_run_fails():
    time = uneven_time(stop=5e-9)
    value = np.cos(2 * np.pi * 500e6 * time)
    with pytest.raises(MeasureError, match="outside the run"):
        ifmeas.strongest_line(time, value)


def test_window_past_the_last_sample_fails():
    # a run cut 4 fs short of its 0.6 ns stop, with 0.25 ps steps
    time = np.append(np.arange(0, 2400) * 0.25e-12, 0.6e-9 - 4e-15)
    value = np.cos(2 * np.pi * 60e9 * time)
    assert abs(ifmeas.tone(time, value, 60e9, 0.4e-9, 0.59e-9)) == pytest.approx(1.0, abs=2e-3)
    with pytest.raises(MeasureError, match="outside the run"):
        ifmeas.window(time, value, 0.4e-9, 0.6e-9)


def test_no_run_folder_fails():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ifmeas.py"), "beat"], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
