# ----------------------------------------------------------------------------
# test_lnameas.py  gain law, stability and match of tools/lnameas.py
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import lnameas
from ifmeas import MeasureError

CASES = TESTS / "cases"
VCC = 1.5


def write_curves(path, frequency, *curves):
    """A wrdata file: every curve after its own frequency column."""
    columns = []
    for curve in curves:
        columns += [frequency, np.broadcast_to(curve, frequency.shape)]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def write_bench(folder, law_db, mu=lambda setting: 1.2, s11_db=lambda setting: -20.0):
    """The files of one lna bench run: law_db(setting) is S21 at 61 GHz, flat in frequency."""
    wide = np.linspace(1e9, 120e9, 120)
    band = np.linspace(50e9, 70e9, 81)
    for setting in lnameas.SETTINGS:
        write_curves(folder / lnameas.LAW_FILE.format(setting), wide,
                     np.full_like(wide, law_db(setting)), np.full_like(wide, mu(setting)),
                     np.full_like(wide, setting * VCC / 10))
    for setting in lnameas.RX_SETTINGS:
        write_curves(folder / lnameas.RX_FILE.format(setting), band, np.full_like(band, s11_db(setting)))
        write_curves(folder / lnameas.BAND_FILE.format(setting), band, np.full_like(band, law_db(setting)))


def linear_law(setting):
    """3 dB a tenth of vcc, 30 dB at vcc."""
    return 3.0 * setting


def run_cli(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "lnameas.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_a_linear_law_reads_its_range_step_and_level(case_dir):
    write_bench(case_dir, linear_law)
    figures = lnameas.measure(case_dir)
    assert figures["gain_range_db"] == pytest.approx(30.0, abs=1e-6)
    assert figures["vgc_step_min_db"] == pytest.approx(3.0, abs=1e-6)
    # 15 dB below 30 dB is setting 5, half of vcc
    assert figures["vgc_minus15_v"] == pytest.approx(0.75, abs=1e-6)


def test_the_level_is_interpolated_between_settings(case_dir):
    # 4 dB a tenth: 40 dB at vcc, 25 dB lies between settings 6 (24 dB) and 7 (28 dB)
    write_bench(case_dir, lambda setting: 4.0 * setting)
    assert lnameas.measure(case_dir)["vgc_minus15_v"] == pytest.approx(0.15 * 6.25, abs=1e-6)


def test_the_level_is_the_first_crossing_below_full_gain(case_dir):
    # the law crosses 15 dB between settings 3 and 4 and again between 1 and 2;
    # the crossing nearest full gain is the one read
    gains = [0.0, 5.0, 16.0, 12.0, 18.0, 20.0, 22.0, 24.0, 26.0, 28.0, 30.0]
    write_bench(case_dir, lambda setting: gains[setting])
    assert lnameas.measure(case_dir)["vgc_minus15_v"] == pytest.approx(0.15 * 3.5, abs=1e-6)


def test_a_rise_as_vgc_falls_reads_a_negative_step(case_dir):
    gains = [0.0, 2.0, 1.5, 6.0, 9.0, 12.0, 15.0, 18.0, 21.0, 24.0, 30.0]
    write_bench(case_dir, lambda setting: gains[setting])
    figures = lnameas.measure(case_dir)
    assert figures["vgc_step_min_db"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["gain_range_db"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("worst", [0, 10])
def test_the_least_mu_of_any_setting_is_read(case_dir, worst):
    write_bench(case_dir, linear_law, mu=lambda setting: 0.97 if setting == worst else 1.3)
    assert lnameas.measure(case_dir)["mu_min"] == pytest.approx(0.97, abs=1e-9)


@pytest.mark.parametrize("worst", [0, 10])
def test_the_worst_match_of_the_three_settings_is_read(case_dir, worst):
    write_bench(case_dir, linear_law, s11_db=lambda setting: -9.0 if setting == worst else -18.0)
    assert lnameas.measure(case_dir)["rx_s11_db"] == pytest.approx(-9.0, abs=1e-9)


def test_match_outside_the_band_is_left_out(case_dir):
    write_bench(case_dir, linear_law)
    band = np.linspace(50e9, 70e9, 81)
    write_curves(case_dir / lnameas.RX_FILE.format(5), band, np.where(band < 58e9, -2.0, -16.0))
    assert lnameas.measure(case_dir)["rx_s11_db"] == pytest.approx(-16.0, abs=1e-9)


def test_the_record_holds_the_three_curves(case_dir):
    write_bench(case_dir, linear_law)
    lnameas.write_record(case_dir)
    table = np.loadtxt(case_dir / lnameas.RECORD)
    assert table.shape == (81, 4)
    assert table[0, 0] == pytest.approx(50.0)
    assert list(table[0, 1:]) == pytest.approx([30.0, 15.0, 0.0])


def test_the_command_prints_every_figure(case_dir):
    write_bench(case_dir, linear_law)
    done = run_cli(case_dir)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"gain_range_db", "vgc_step_min_db", "vgc_minus15_v", "mu_min", "rx_s11_db"}
    assert float(figures["gain_range_db"]) == pytest.approx(30.0, abs=1e-4)
    assert (case_dir / lnameas.RECORD).is_file()


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_a_missing_setting_fails(case_dir):
    write_bench(case_dir, linear_law)
    (case_dir / lnameas.LAW_FILE.format(4)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        lnameas.measure(case_dir)
    assert run_cli(case_dir).returncode != 0


def test_a_missing_match_file_fails(case_dir):
    write_bench(case_dir, linear_law)
    (case_dir / lnameas.RX_FILE.format(0)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        lnameas.measure(case_dir)


def test_a_garbled_setting_fails():
    with pytest.raises(MeasureError, match="numbers"):
        lnameas.measure(CASES / "lnameas_garbled")
    assert run_cli(CASES / "lnameas_garbled").returncode != 0


def replace_setting(folder, setting, frequency, *curves):
    """Overwrite one setting's file with flat curves of the given values."""
    write_curves(folder / lnameas.LAW_FILE.format(setting), frequency,
                 *(np.full_like(frequency, value) for value in curves))


def test_a_file_without_its_vgc_column_fails(case_dir):
    write_bench(case_dir, linear_law)
    replace_setting(case_dir, 3, np.linspace(1e9, 120e9, 120), 9.0, 1.2)
    with pytest.raises(MeasureError, match="columns"):
        lnameas.measure(case_dir)


def test_settings_out_of_order_fail(case_dir):
    write_bench(case_dir, linear_law)
    replace_setting(case_dir, 3, np.linspace(1e9, 120e9, 120), 9.0, 1.2, 0.1)
    with pytest.raises(MeasureError, match="does not rise"):
        lnameas.measure(case_dir)


def test_a_sweep_that_misses_61_ghz_fails(case_dir):
    write_bench(case_dir, linear_law)
    replace_setting(case_dir, 2, np.linspace(1e9, 60e9, 60), 6.0, 1.2, 0.3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        lnameas.measure(case_dir)


def test_a_law_that_never_drops_15_db_fails(case_dir):
    write_bench(case_dir, lambda setting: 20.0 + setting)
    with pytest.raises(MeasureError, match="never falls"):
        lnameas.measure(case_dir)
