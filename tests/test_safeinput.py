# ----------------------------------------------------------------------------
# test_safeinput.py  search of the largest safe input per tone
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import safeinput
from ifmeas import MeasureError


def linear_vce(crossing, slope=0.05):
    """A VCE that rises slope V a dB and reaches 1.5 V at crossing dBm."""
    calls = []

    def vce_at(level):
        calls.append(level)
        return 1.5 + slope * (level - crossing)
    return vce_at, calls


@pytest.mark.parametrize("crossing", [-37.3, -21.0, -12.2])
def test_linear_vce_crossing_found(crossing):
    vce_at, calls = linear_vce(crossing)
    found, points = safeinput.largest_safe(vce_at)
    assert found == pytest.approx(crossing, abs=1e-9)
    assert len(calls) <= 8 + safeinput.BISECTIONS
    assert set(points) == set(calls)


def test_steeper_vce_found_as_well():
    vce_at, _ = linear_vce(-30.0, slope=0.2)
    assert safeinput.largest_safe(vce_at)[0] == pytest.approx(-30.0, abs=1e-9)


def test_safe_up_to_the_top_gives_none():
    vce_at, calls = linear_vce(0.0)
    found, points = safeinput.largest_safe(vce_at)
    assert found is None
    assert max(calls) == pytest.approx(safeinput.HIGHEST)


def test_unsafe_at_the_start_fails():
    vce_at, _ = linear_vce(-60.0)
    with pytest.raises(MeasureError):
        safeinput.largest_safe(vce_at)


def test_seeded_start_steps_up_or_down_to_the_crossing():
    for start, crossing in ((-37.1, -27.1), (-22.5, -31.0)):
        vce_at, calls = linear_vce(crossing)
        found, _ = safeinput.largest_safe(vce_at, start=start)
        assert found == pytest.approx(crossing, abs=1e-9)
        assert len(calls) <= 4 + safeinput.BISECTIONS


def test_seeded_start_off_the_grid_still_runs_the_top():
    # from -18.3 the grid reaches -13.3, and the top itself closes the search
    vce_at, calls = linear_vce(-11.0)
    found, _ = safeinput.largest_safe(vce_at, start=-18.3)
    assert found == pytest.approx(-11.0, abs=1e-9)
    assert safeinput.HIGHEST in calls
    vce_at, calls = linear_vce(-9.0)
    assert safeinput.largest_safe(vce_at, start=-18.3)[0] is None
    assert max(calls) == pytest.approx(safeinput.HIGHEST)


def test_seeded_start_unsafe_down_to_the_lowest_fails():
    vce_at, calls = linear_vce(-50.0)
    with pytest.raises(MeasureError):
        safeinput.largest_safe(vce_at, start=-30.0)
    assert min(calls) >= safeinput.START - 1e-9


@pytest.mark.parametrize("found, expected", [(None, -15.0), (-27.1, -32.1), (-48.0, -45.0)])
def test_next_start_sits_a_step_under_the_last_crossing(found, expected):
    assert safeinput.next_start(found) == pytest.approx(expected)


def test_settings_from_the_gain_law():
    settings = list(np.linspace(0.0, 1.5, 61))
    gains = [-5.0 + 35.0 * min(max((v - 0.3) / 0.35, 0.0), 1.0) for v in settings]
    chosen = safeinput.settings_below(settings, gains, steps=(0.0, 10.0, 20.0))
    assert chosen[0] == (0.0, 1.5)
    assert chosen[1][1] == pytest.approx(0.3 + 0.35 * 25.0 / 35.0, abs=1e-9)
    assert chosen[2][1] == pytest.approx(0.3 + 0.35 * 15.0 / 35.0, abs=1e-9)
    assert chosen[-1] == (pytest.approx(35.0), 0.0)


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert safeinput.main() != 0
