# ----------------------------------------------------------------------------
# test_overdrive.py  gain law and setting search of tools/overdrive.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import overdrive
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Setting search
# ----------------------------------------------------------------------------

def test_setting_of_a_linear_law():
    # 30 dB over 0.3 to 0.6 V, flat outside: 15 dB down at 0.45 V
    settings = list(np.linspace(0.0, 1.5, 61))
    gains = [-5.0 + 30.0 * min(max((v - 0.3) / 0.3, 0.0), 1.0) for v in settings]
    assert overdrive.setting_below(settings, gains) == pytest.approx(0.45, abs=1e-9)


def test_setting_takes_the_crossing_nearest_full_gain():
    # a dip at low vgc crosses the target too, but the search walks down from full gain
    settings = [0.0, 0.5, 1.0, 1.5]
    gains = [20.0, -10.0, 5.0, 25.0]
    assert overdrive.setting_below(settings, gains) == pytest.approx(1.125, abs=1e-9)


def test_law_that_never_falls_far_enough_fails():
    with pytest.raises(MeasureError):
        overdrive.setting_below([0.0, 0.75, 1.5], [20.0, 25.0, 30.0])


def test_settings_that_do_not_rise_fail():
    with pytest.raises(MeasureError):
        overdrive.setting_below([0.0, 1.5, 0.75], [0.0, 30.0, 20.0])


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_law_read_in_order():
    text = "s21_01 = -2.500000e+00\nnoise\ns21_00 = -3.0e+00\ns21_02 = 2.75e+01\n"
    assert overdrive.read_law(text, 3) == [-3.0, -2.5, 27.5]


@pytest.mark.parametrize("text", [
    "s21_00 = 1.0\ns21_02 = 2.0\n",
    "s21_00 = 1.0\ns21_01 = 1.5\ns21_01 = 1.6\ns21_02 = 2.0\n",
    "s21_00 = 1.0\ns21_01 = nan(x\ns21_02 = 2.0\n",
    "",
])
def test_garbled_logs_fail(text):
    with pytest.raises(MeasureError):
        overdrive.read_law(text, 3)


def test_law_deck_runs_every_setting():
    class Fake:
        header = Path("/header.lib")
    text = overdrive.law_deck(Fake(), [0.0, 0.75, 1.5])
    assert text.count("sp lin 3 60g 62g") == 3
    assert "alter vvgc dc = 0.75" in text
    assert "meas sp s21_02 find s21 at=61g" in text
    assert 'echo "s21_02 = $&s21_02" >> law.txt' in text
    assert "set num_threads=1" in text


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert overdrive.main() != 0
