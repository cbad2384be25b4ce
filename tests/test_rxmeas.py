# ----------------------------------------------------------------------------
# test_rxmeas.py  receiver figures and SNR estimate of tools/rxmeas.py
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import rxmeas
from ifmeas import MeasureError

CASES = TESTS / "cases"

# ----------------------------------------------------------------------------
# Synthetic receiver run
# ----------------------------------------------------------------------------

BEAT     = 4e-3        # V at the output
PAD_LO   = 20e-3       # V at the pads
PAD_RF   = 10e-3       # V
LNA_RF   = 8e-3        # V
IDLE     = 30e-9       # V/rtHz at the output
PAD      = 50e-9       # V/rtHz at the pads


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .12e")


def synthetic_run(folder, beat=BEAT, pad_lo=PAD_LO, pad_rf=PAD_RF, idle=IDLE, pad=PAD):
    time = np.arange(0, 6e-9 + 0.125e-12, 0.25e-12)
    cosine = lambda amplitude, frequency: amplitude * np.cos(2 * np.pi * frequency * time)
    write(folder / "rx.dat", time, 0.3 + cosine(beat, 500e6) + cosine(0.1 * beat, 1e9))
    write(folder / "rx_pads.dat", time, cosine(pad_lo, 60e9) + cosine(pad_rf, 60.5e9))
    write(folder / "rx_lna.dat", time, cosine(0.8 * LNA_RF, 60e9) + cosine(LNA_RF, 60.5e9))
    frequency = np.linspace(0.1e9, 2e9, 77)
    write(folder / "rx_noise_out.dat", frequency, np.full_like(frequency, idle))
    frequency = np.linspace(58e9, 62.5e9, 181)
    write(folder / "rx_noise_pads.dat", frequency, np.full_like(frequency, pad))
    return folder


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "rxmeas.py"), *arguments],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(number) for name, number in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Noise integrals
# ----------------------------------------------------------------------------

def test_band_power_of_flat_density():
    frequency = np.linspace(0.05e9, 3e9, 60)
    power = rxmeas.band_power(frequency, np.full_like(frequency, 10e-9))
    assert power == pytest.approx(1e-16 * 1.9e9, rel=1e-9)


def test_band_power_of_ramp():
    # density squared rises linearly, so the trapezoid rule is exact
    frequency = np.linspace(0.1e9, 2e9, 20)
    square = 1e-16 * frequency / 1e9
    power = rxmeas.band_power(frequency, np.sqrt(square))
    assert power == pytest.approx(1e-16 * (2.0 ** 2 - 0.1 ** 2) / 2 * 1e9, rel=1e-9)


def test_flat_pad_noise_beats_with_factor_two():
    frequency = np.linspace(57e9, 63e9, 241)
    k, first, second, density = 50.0, 20e-3, 10e-3, 2e-9
    power = rxmeas.beaten_power(frequency, np.full_like(frequency, density), k,
                                [(60e9, first), (60.5e9, second)])
    hand = 2 * k ** 2 * (first ** 2 + second ** 2) * density ** 2 * 1.9e9
    assert power == pytest.approx(hand, rel=1e-9)


def test_each_tone_beats_its_own_noise_in_both_orders():
    # density squared linear in frequency, so both sidebands of a tone sum to
    # twice the density at the tone
    frequency = np.linspace(57e9, 64e9, 281)
    square = 1e-18 * (1 + (frequency - 60e9) / 4e9)
    k, first, second = 50.0, 20e-3, 10e-3
    at_first, at_second = 1e-18, 1.125e-18
    hand = k ** 2 * 2 * (first ** 2 * at_first + second ** 2 * at_second) * 1.9e9
    swapped = k ** 2 * 2 * (second ** 2 * at_first + first ** 2 * at_second) * 1.9e9
    forward = rxmeas.beaten_power(frequency, np.sqrt(square), k, [(60e9, first), (60.5e9, second)])
    backward = rxmeas.beaten_power(frequency, np.sqrt(square), k, [(60.5e9, second), (60e9, first)])
    assert forward == pytest.approx(hand, rel=1e-6)
    assert backward == pytest.approx(hand, rel=1e-6)
    assert rxmeas.beaten_power(frequency, np.sqrt(square), k,
                               [(60e9, second), (60.5e9, first)]) == pytest.approx(swapped, rel=1e-6)


def test_pad_sweep_short_of_the_band_fails():
    frequency, density = rxmeas.read_density(CASES / "rxmeas_short_sweep" / "rx_noise_pads.dat")
    with pytest.raises(MeasureError, match="covers"):
        rxmeas.beaten_power(frequency, density, 50.0, [(60e9, 1e-2), (60.5e9, 1e-2)])


def test_negative_density_fails(case_dir):
    frequency = np.linspace(0.1e9, 2e9, 5)
    write(case_dir / "noise.dat", frequency, np.array([1e-9, 1e-9, -1e-9, 1e-9, 1e-9]))
    with pytest.raises(MeasureError, match="negative"):
        rxmeas.read_density(case_dir / "noise.dat")


# ----------------------------------------------------------------------------
# Receiver figures
# ----------------------------------------------------------------------------

def hand_snr(beat=BEAT, pad_lo=PAD_LO, pad_rf=PAD_RF, idle=IDLE, pad=PAD):
    k = beat / (pad_lo * pad_rf)
    idle_power = idle ** 2 * 1.9e9
    beaten = 2 * k ** 2 * (pad_lo ** 2 + pad_rf ** 2) * pad ** 2 * 1.9e9
    return 10 * math.log10(beat ** 2 / 2 / (idle_power + beaten)), idle_power, beaten


def test_receiver_figures(case_dir):
    found = rxmeas.receiver(synthetic_run(case_dir))
    snr, idle_power, beaten = hand_snr()
    assert found["beat_mhz"] == pytest.approx(500.0)
    assert found["if_dbm"] == pytest.approx(10 * math.log10(BEAT ** 2 / 200 / 1e-3), abs=1e-3)
    assert found["cg_db"] == pytest.approx(found["if_dbm"] + 55, abs=1e-9)
    assert found["k_per_v"] == pytest.approx(BEAT / (PAD_LO * PAD_RF), rel=1e-3)
    assert found["pad_lo_mv"] == pytest.approx(20.0, rel=1e-3)
    assert found["pad_rf_mv"] == pytest.approx(10.0, rel=1e-3)
    assert found["idle_noise_dbm"] == pytest.approx(10 * math.log10(idle_power / 100 / 1e-3), abs=1e-3)
    assert found["lna_beat_noise_dbm"] == pytest.approx(10 * math.log10(beaten / 100 / 1e-3), abs=1e-3)
    assert found["snr_db"] == pytest.approx(snr, abs=1e-3)


def test_sensitivity_scales_beat_and_beaten_noise(case_dir):
    found = rxmeas.receiver(synthetic_run(case_dir), prf=-55.0)
    _, idle_power, beaten = hand_snr()
    hand = 10 * math.log10(BEAT ** 2 / 2 * 10 ** -0.6 / (idle_power + beaten * 10 ** -0.3))
    assert found["sensitivity_snr_db"] == pytest.approx(hand, abs=1e-3)


def test_scaled_snr_against_hand_values():
    # idle noise dominant: 2 dB of SNR a dB; beaten noise dominant: 1 dB a dB
    assert rxmeas.scaled_snr_db(1.0, 1e-3, 1e-9, 3.0) == pytest.approx(30 - 6, abs=1e-3)
    assert rxmeas.scaled_snr_db(1.0, 1e-12, 1e-3, 3.0) == pytest.approx(30 - 3, abs=1e-3)
    assert rxmeas.scaled_snr_db(1.0, 1e-12, 1e-3, -3.0) == pytest.approx(30 + 3, abs=1e-3)
    assert rxmeas.scaled_snr_db(1.0, 1e-3, 1e-3, 0.0) == pytest.approx(10 * math.log10(500), abs=1e-6)


@pytest.mark.parametrize("idle, beaten", [(1e-3, 1e-9), (1e-12, 1e-3), (1e-3, 1e-3), (2e-4, 5e-3)])
def test_snr_edge_lands_on_its_snr(idle, beaten):
    step = rxmeas.snr_edge_step_db(1.0, idle, beaten, 10.0)
    assert rxmeas.scaled_snr_db(1.0, idle, beaten, step) == pytest.approx(10.0, abs=1e-9)


def test_snr_edge_against_hand_values():
    # idle noise alone: 30 dB of SNR falls to 10 dB in 10 dB of input; beaten alone in 20 dB
    assert rxmeas.snr_edge_step_db(1.0, 1e-3, 1e-15, 10.0) == pytest.approx(10.0, abs=1e-6)
    assert rxmeas.snr_edge_step_db(1.0, 1e-15, 1e-3, 10.0) == pytest.approx(20.0, abs=1e-6)
    assert rxmeas.snr_edge_step_db(1.0, 1e-15, 1e-3, 40.0) == pytest.approx(-10.0, abs=1e-6)


def test_snr_edge_of_the_receiver(case_dir):
    found = rxmeas.receiver(synthetic_run(case_dir), prf=-55.0)
    _, idle_power, beaten = hand_snr()
    step = -55.0 - found["snr_edge_dbm"]
    assert rxmeas.scaled_snr_db(BEAT ** 2 / 2, idle_power, beaten, step) == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("powers", [(0.0, 1e-3, 1e-3), (1.0, -1e-3, 1e-3), (1.0, 1e-3, float("nan"))])
def test_scaled_snr_of_bad_powers_fails(powers):
    with pytest.raises(MeasureError):
        rxmeas.scaled_snr_db(*powers, 3.0)


def test_stronger_pad_noise_lowers_snr(case_dir):
    low = rxmeas.receiver(synthetic_run(case_dir, pad=PAD))["snr_db"]
    high = rxmeas.receiver(synthetic_run(case_dir, pad=4 * PAD))["snr_db"]
    assert high == pytest.approx(hand_snr(pad=4 * PAD)[0], abs=1e-3)
    assert high < low - 1


def test_gain_taps_against_the_source(case_dir):
    found = rxmeas.receiver(synthetic_run(case_dir), prf=-55.0)
    matched_50 = math.sqrt(2 * 50 * 1e-3 * 10 ** -5.5)
    matched_100 = math.sqrt(2 * 100 * 1e-3 * 10 ** -5.5)
    assert found["lna_gain_db"] == pytest.approx(20 * math.log10(LNA_RF / matched_50), abs=1e-3)
    assert found["net_gain_db"] == pytest.approx(20 * math.log10(PAD_RF / matched_100), abs=1e-3)


def test_cli_prints_figures(case_dir):
    result = run_cli("--dir", str(synthetic_run(case_dir)))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["snr_db"] == pytest.approx(hand_snr()[0], abs=1e-3)
    assert printed["beat_mhz"] == pytest.approx(500.0)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rx.dat", "rx_pads.dat", "rx_lna.dat", "rx_noise_out.dat", "rx_noise_pads.dat"])
def test_missing_file_fails(case_dir, name):
    (synthetic_run(case_dir) / name).unlink()
    result = run_cli("--dir", str(case_dir))
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name", ["rx.dat", "rx_noise_out.dat"])
def test_garbled_file_fails(case_dir, name):
    synthetic_run(case_dir)
    shutil.copy(CASES / "rxmeas_garbled" / name, case_dir / name)
    result = run_cli("--dir", str(case_dir))
    assert result.returncode != 0
    assert name in result.stderr


def test_no_pad_tone_fails(case_dir):
    synthetic_run(case_dir, pad_lo=0.0)
    result = run_cli("--dir", str(case_dir))
    assert result.returncode != 0
    assert "tone is missing at the pads" in result.stderr


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rxmeas.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
