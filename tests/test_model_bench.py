# ----------------------------------------------------------------------------
# test_model_bench.py  parameter fits and records of the model bench
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import model
import records
from ifmeas import MeasureError

CASES = TESTS / "cases"


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def test_beat_of_a_pure_square():
    # x^2 of two tones of amplitude A holds A^2 at the beat
    amplitude = model.source_amplitude(-35)
    assert amplitude == pytest.approx(math.sqrt(8 * 100 * 1e-3 * 10 ** -3.5))
    assert model.beat_coefficient(amplitude, 1e6) == pytest.approx(amplitude ** 2, rel=1e-9)


def test_beat_of_the_compressed_square_against_time():
    amplitude, x_c = 0.1, 0.12
    time = np.arange(0, 2e-9, 0.25e-12)
    x = amplitude * (np.cos(2 * np.pi * 60e9 * time) + np.cos(2 * np.pi * 60.5e9 * time))
    squared = model.squaring(x, x_c)
    beat = 2 * abs(np.mean(squared * np.exp(-2j * np.pi * 0.5e9 * time)))
    assert model.beat_coefficient(amplitude, x_c) == pytest.approx(beat, rel=1e-3)
    assert beat < 0.8 * amplitude ** 2


def test_compression_fit_recovers_its_voltage():
    low, high = model.source_amplitude(-40), model.source_amplitude(-28)
    for x_c in (0.05, 0.337, 2.0):
        ratio = model.beat_coefficient(high, x_c) / model.beat_coefficient(low, x_c)
        assert model.fit_compression(low, high, ratio) == pytest.approx(x_c, rel=1e-6)


def test_compression_fit_takes_the_top_for_a_square_law_or_expanding_pair():
    low, high = model.source_amplitude(-40), model.source_amplitude(-28)
    square = (high / low) ** 2
    assert model.fit_compression(low, high, square) == model.X_C_HIGH
    assert model.fit_compression(low, high, 1.05 * square) == model.X_C_HIGH


def test_compression_fit_refuses_a_falling_beat():
    low, high = model.source_amplitude(-40), model.source_amplitude(-28)
    with pytest.raises(MeasureError):
        model.fit_compression(low, high, 0.3)


def test_clip_fraction_of_a_full_one_sided_wave():
    # clipping 1 - cos at level c leaves a fundamental 1 dB down; check by sampling
    fraction = model.clip_fraction(1.0)
    angle = np.linspace(0, 2 * np.pi, 200001)[:-1]
    clipped = np.minimum(1 - np.cos(angle), fraction)
    fundamental = -2 * np.mean(clipped * np.cos(angle))
    assert 20 * math.log10(fundamental) == pytest.approx(-1.0, abs=1e-3)
    assert 1.0 < fraction < 2.0


def test_clip_fraction_follows_the_pole():
    assert model.clip_fraction(0.5) < model.clip_fraction(1.0)


def test_pole_of_a_one_pole_response():
    frequency = np.geomspace(1e7, 3e10, 301)
    magnitude = 250 / np.sqrt(1 + (frequency / 4.2e9) ** 2)
    assert model.pole_from_response(frequency, magnitude) == pytest.approx(4.2e9, rel=5e-3)


def test_pole_needs_a_3_db_fall():
    frequency = np.geomspace(1e7, 1e9, 50)
    with pytest.raises(MeasureError):
        model.pole_from_response(frequency, 250 / np.sqrt(1 + (frequency / 4.2e9) ** 2))


# ----------------------------------------------------------------------------
# Held pair
# ----------------------------------------------------------------------------

def test_hold_is_set_from_each_operating_point():
    control = model.hold_control("pair", [-28, -40])
    runs = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert [line for line in control if line.startswith("alterparam prf")] == ["alterparam prf=-28",
                                                                              "alterparam prf=-40"]
    assert len(runs) == 2
    start = 0
    for number, run in enumerate(runs):
        lines = control[start:run]
        assert lines.index("alterparam hold_r=1e+12") < lines.index("op") < lines.index("alterparam hold_v=$&held")
        assert lines.index("alterparam hold_v=$&held") < lines.index("alterparam hold_r=0.001")
        assert lines[-1] == "reset"
        assert control[run + 1] == f"wrdata pair_{number}.dat i(vhold)"
        start = run + 1


def test_held_runs_read_one_settled_beat_period():
    run = [line for line in model.hold_control("pair", [-40]) if line.startswith("tran ")][0]
    assert run == "tran 0.5p 4n 0 0.5p"
    assert model.WINDOW * model.FIF == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

PARAMETERS = {"k_sq": 10.0, "x_c": 50.0, "pole_ghz": 4.0, "clip_mv": 500.0}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_written_parameters_give_the_known_beat(program, tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, PARAMETERS, "typical")
    figures = model.run_model(program, path, -35, -35)
    gain = 1 / math.hypot(1, 0.5 / PARAMETERS["pole_ghz"])
    expected = PARAMETERS["k_sq"] * model.source_amplitude(-35) ** 2 * gain
    assert figures["beat_mv"] * 1e-3 == pytest.approx(expected, rel=0.01)
    assert figures["k_sq"] == PARAMETERS["k_sq"]


def test_garbled_parameters_stop_the_run(program):
    with pytest.raises(MeasureError, match="not a number"):
        model.run_model(program, CASES / "model_number_suffix.params", -35, -35)


def test_missing_parameters_stop_the_run(program, tmp_path):
    with pytest.raises(MeasureError):
        model.run_model(program, tmp_path / "none.params", -35, -35)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_window_holds_whole_beat_periods():
    assert records.whole_window(0.5e9) == pytest.approx(4e-9)
    assert records.whole_window(0.1e9) == pytest.approx(10e-9)
    assert records.whole_window(3e9) == pytest.approx(4e-9)
    assert records.whole_window(0.7e9) == pytest.approx(3 / 0.7e9)


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("input_dbm,if_dbm,departure_db\n-40,-54.5,0\n-36,-46.6,-0.02\n")
    assert records.read_sweep(path) == [[-40.0, -54.5], [-36.0, -46.6]]


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("input_dbm,if_dbm,departure_db\n-40,-54.5,0\n-36,x,-0.02\n")
    with pytest.raises(MeasureError, match=":3:"):
        records.read_sweep(path)
    with pytest.raises(MeasureError, match="no such file"):
        records.read_sweep(tmp_path / "none.csv")
