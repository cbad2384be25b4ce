# ----------------------------------------------------------------------------
# test_model.py  real-number model in Icarus Verilog and Verilator
# ----------------------------------------------------------------------------
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
BUILD = ROOT / "build" / "model"
MODEL = ROOT / "model"

SOURCES    = [MODEL / "verity_beat_text.sv", MODEL / "verity_beat_model.sv", MODEL / "verity_beat_tb.sv"]
TOP        = "verity_beat_tb"
SIMULATORS = ("icarus", "verilator")
RUN_LIMIT  = 300          # s, a hung run fails
STEP       = 0.25e-12     # s
R_SOURCE   = 100.0        # ohm, differential

DEFAULTS = {"plo_dbm": -35.0, "prf_dbm": -35.0, "flo_ghz": 60.0, "frf_ghz": 60.5,
            "settle_ns": 2.0, "stop_ns": 10.0}
PRINTED  = ("k_sq", "x_c", "pole_ghz", "clip_mv", "beat_mv", "beat_phase_deg", "dc_mv")
RESULT   = re.compile(r"^[A-Za-z]\w* = ")


# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_icarus():
    folder = BUILD / "icarus"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    image = folder / f"{TOP}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT)

    # Icarus returns 0 on warnings, and -Wall warnings here mean a real slip such as a missing timescale.
    if built.returncode != 0 or built.stdout.strip() or built.stderr.strip():
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")
    return [tool("vvp"), "-N", str(image)]


def compile_verilator():
    folder = BUILD / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    command = [tool("verilator"), "--binary", "-Wall", "--build-jobs", "2", "--top-module", TOP,
               "--Mdir", str(folder), "-o", TOP, *map(str, SOURCES)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT)
    if built.returncode != 0:
        pytest.fail(f"verilator failed:\n{built.stdout}{built.stderr}")
    if "-march=native" in built.stdout + built.stderr:
        pytest.fail("the Verilator build compiled with -march=native")
    return [str(folder / TOP)]


COMPILERS = {"icarus": compile_icarus, "verilator": compile_verilator}


@pytest.fixture(scope="session")
def commands():
    built = {}

    def command(simulator):
        if simulator not in built:
            built[simulator] = COMPILERS[simulator]()
        return built[simulator]

    return command


@pytest.fixture(params=SIMULATORS)
def simulator(request, commands):
    return commands(request.param)


def simulate(simulator, params=None, **plusargs):
    arguments = [] if params is None else [f"+params={params}"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    run = subprocess.run(simulator + arguments, capture_output=True, text=True, timeout=RUN_LIMIT)
    return run.returncode, run.stdout + run.stderr


def results(simulator, params, **plusargs):
    """The bench's printed figures, which must be exactly the seven lines in order."""
    status, output = simulate(simulator, params, **plusargs)
    assert status == 0, output
    lines = [line for line in output.splitlines() if RESULT.match(line)]
    assert [line.split(" = ")[0] for line in lines] == list(PRINTED), output
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def fails(simulator, params, message, **plusargs):
    status, output = simulate(simulator, params, **plusargs)
    assert status != 0, output
    assert re.search(message, output), output


# ----------------------------------------------------------------------------
# Expected figures
# ----------------------------------------------------------------------------

def read_params(name):
    fields = (line.split("#")[0].split() for line in (CASES / name).read_text().splitlines())
    return {field[0]: float(field[1]) for field in fields if field}


def amplitude(power_dbm):
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (power_dbm / 10))


def reference(params, **plusargs):
    """Beat (mV), phase (deg) and mean (mV) of the model's equation, stepped as the bench steps it."""
    settings = {**DEFAULTS, **plusargs}
    first = round(settings["settle_ns"] * 1e-9 / STEP)
    last = round(settings["stop_ns"] * 1e-9 / STEP)
    time = np.arange(last) * STEP
    x = (amplitude(settings["plo_dbm"]) * np.cos(2 * np.pi * settings["flo_ghz"] * 1e9 * time)
         + amplitude(settings["prf_dbm"]) * np.cos(2 * np.pi * settings["frf_ghz"] * 1e9 * time))
    squared = params["k_sq"] * x ** 2 / (1 + x ** 2 / params["x_c"] ** 2)

    # one pole, sample 0 is the idle output
    alpha = 1 - math.exp(-2 * math.pi * params["pole_ghz"] * 1e9 * STEP)
    held = np.zeros(last)
    state = 0.0
    for k in range(1, last):
        state += (squared[k] - state) * alpha
        held[k] = state
    y = np.minimum(held, params["clip_mv"] * 1e-3)[first:]

    beat = 2 * np.pi * (settings["frf_ghz"] - settings["flo_ghz"]) * 1e9 * time[first:]
    tone = 2 / len(y) * complex(np.sum(y * np.cos(beat)), -np.sum(y * np.sin(beat)))
    return abs(tone) * 1e3, math.degrees(cmath.phase(tone)), np.mean(y) * 1e3


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Tone pair
# ----------------------------------------------------------------------------

def test_tone_pair_known_beat(simulator):
    params = read_params("model_typical.params")
    found = results(simulator, CASES / "model_typical.params")

    a_lo = a_rf = amplitude(-35)
    ratio = 0.5 / params["pole_ghz"]
    assert found["beat_mv"] == pytest.approx(params["k_sq"] * a_lo * a_rf / math.hypot(1, ratio) * 1e3,
                                             rel=0.01)
    assert found["beat_phase_deg"] == pytest.approx(-math.degrees(math.atan(ratio)), abs=0.1)
    assert found["dc_mv"] == pytest.approx(params["k_sq"] * (a_lo ** 2 + a_rf ** 2) / 2 * 1e3, rel=0.01)
    assert found["dc_mv"] > 0


def test_parameters_are_printed(simulator):
    found = results(simulator, CASES / "model_typical.params")
    for name, value in read_params("model_typical.params").items():
        assert found[name] == value


def test_missing_plusargs_take_defaults(simulator):
    given = results(simulator, CASES / "model_typical.params", **DEFAULTS)
    assert results(simulator, CASES / "model_typical.params") == given


def test_beat_frequency_and_window(simulator):
    params = read_params("model_typical.params")
    found = results(simulator, CASES / "model_typical.params", frf_ghz=61.5, settle_ns=1, stop_ns=5)
    beat, phase, dc = reference(params, frf_ghz=61.5, settle_ns=1, stop_ns=5)
    assert found["beat_mv"] == pytest.approx(beat, rel=1e-4)
    assert found["beat_phase_deg"] == pytest.approx(phase, abs=0.01)
    assert found["beat_phase_deg"] == pytest.approx(-math.degrees(math.atan(1.5 / 3.5)), abs=0.2)
    assert found["dc_mv"] == pytest.approx(dc, rel=1e-4)


def test_compression(simulator):
    params = read_params("model_compressed.params")
    found = results(simulator, CASES / "model_compressed.params", plo_dbm=-20, prf_dbm=-20)
    beat, phase, dc = reference(params, plo_dbm=-20, prf_dbm=-20)
    assert found["beat_mv"] == pytest.approx(beat, rel=0.005)
    assert found["beat_phase_deg"] == pytest.approx(phase, abs=0.05)
    assert found["dc_mv"] == pytest.approx(dc, rel=0.005)

    square_law = params["k_sq"] * amplitude(-20) ** 2 / math.hypot(1, 0.5 / params["pole_ghz"]) * 1e3
    assert db(square_law / found["beat_mv"]) > 2


# ----------------------------------------------------------------------------
# Clip and fold-back
# ----------------------------------------------------------------------------

def test_clip_below_crest(simulator):
    params = read_params("model_clip.params")
    unclipped = {**params, "clip_mv": math.inf}

    below = results(simulator, CASES / "model_clip.params", plo_dbm=-34, prf_dbm=-34)
    assert below["beat_mv"] == pytest.approx(reference(unclipped, plo_dbm=-34, prf_dbm=-34)[0], rel=1e-4)

    found = results(simulator, CASES / "model_clip.params", plo_dbm=-28, prf_dbm=-28)
    beat, _, dc = reference(params, plo_dbm=-28, prf_dbm=-28)
    free_beat, _, free_dc = reference(unclipped, plo_dbm=-28, prf_dbm=-28)
    assert found["beat_mv"] == pytest.approx(beat, rel=0.005)
    assert found["dc_mv"] == pytest.approx(dc, rel=0.005)
    assert found["beat_mv"] < 0.9 * free_beat
    assert found["dc_mv"] < min(free_dc, params["clip_mv"])


def test_clip_holds_when_overdriven(simulator):
    params = read_params("model_clip.params")
    found = results(simulator, CASES / "model_clip.params", plo_dbm=0, prf_dbm=0)
    assert found["dc_mv"] == pytest.approx(reference(params, plo_dbm=0, prf_dbm=0)[2], rel=0.005)
    assert found["dc_mv"] <= params["clip_mv"]
    assert found["dc_mv"] == pytest.approx(params["clip_mv"], rel=0.01)


def test_beat_folds_back(simulator):
    lower = results(simulator, CASES / "model_clip.params", plo_dbm=-28, prf_dbm=-28)
    higher = results(simulator, CASES / "model_clip.params", plo_dbm=-22, prf_dbm=-22)
    assert higher["beat_mv"] < lower["beat_mv"]
    assert higher["dc_mv"] > lower["dc_mv"]


# ----------------------------------------------------------------------------
# Unequal powers
# ----------------------------------------------------------------------------

def test_unequal_powers_both_orders(simulator):
    params = CASES / "model_typical.params"
    equal = results(simulator, params)
    lo_high = results(simulator, params, plo_dbm=-30, prf_dbm=-40)
    rf_high = results(simulator, params, plo_dbm=-40, prf_dbm=-30)

    assert db(lo_high["beat_mv"] / rf_high["beat_mv"]) == pytest.approx(0, abs=0.01)
    for unequal in (lo_high, rf_high):
        assert db(unequal["beat_mv"] / equal["beat_mv"]) == pytest.approx(0, abs=0.05)

        # dc goes as the sum of the tone powers
        rise = 10 * math.log10((10 ** -3 + 10 ** -4) / (2 * 10 ** -3.5))
        assert 10 * math.log10(unequal["dc_mv"] / equal["dc_mv"]) == pytest.approx(rise, abs=0.01)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_edges_high.params", "model_edges_low.params"])
def test_limits_and_number_forms_are_accepted(simulator, case):
    found = results(simulator, CASES / case)
    for name, value in read_params(case).items():
        assert found[name] == value


@pytest.mark.parametrize("case, message", [
    ("model_number_dots.params",     r"k_sq value 1\.2\.3 is not a number"),
    ("model_number_suffix.params",   r"x_c value 1\.2abc is not a number"),
    ("model_number_word.params",     r"pole_ghz value abc is not a number"),
    ("model_number_exponent.params", r"clip_mv value 1e\+ is not a number"),
    ("model_missing_value.params",   r"line 4: clip_mv has no value"),
    ("model_extra_value.params",     r"line 1: k_sq has 2 fields after its name"),
    ("model_missing_name.params",    r"parameter pole_ghz is missing"),
    ("model_unknown_name.params",    r"line 4: unknown parameter pole_mhz"),
    ("model_duplicate.params",       r"line 5: x_c given twice"),
    ("model_range_k_sq.params",      r"k_sq 0 1/V is out of its range"),
    ("model_range_x_c.params",       r"x_c 0\.0005 V is out of its range"),
    ("model_range_pole_ghz.params",  r"pole_ghz 1000\.5 GHz is out of its range"),
    ("model_range_clip_mv.params",   r"clip_mv -20 mV is out of its range"),
])
def test_garbled_parameter_file_fails(simulator, case, message):
    fails(simulator, CASES / case, message)


def test_missing_parameter_file_fails(simulator):
    absent = CASES / "model_absent.params"
    assert not absent.exists()
    fails(simulator, absent, r"cannot open parameter file .*model_absent\.params")


def test_no_params_plusarg_fails(simulator):
    fails(simulator, None, r"no \+params=FILE plusarg")


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("plusargs, message", [
    ({"plo_dbm": "-35x"},                    r"\+plo_dbm=-35x is not a number"),
    ({"stop_ns": ""},                        r"\+stop_ns= is not a number"),
    ({"frf_ghz": 59.5},                      r"beat frequency -0\.5 GHz is not above zero"),
    ({"frf_ghz": 60},                        r"beat frequency 0 GHz is not above zero"),
    ({"settle_ns": 4, "stop_ns": 4},         r"stop 4 ns is not after settle 4 ns"),
    ({"settle_ns": 4, "stop_ns": 3},         r"stop 3 ns is not after settle 4 ns"),
    ({"stop_ns": 9},                         r"window holds 3\.5 beat periods"),
    ({"flo_ghz": 1200, "frf_ghz": 1200.5},   r"tones 1200 and 1200\.5 GHz must lie in"),
])
def test_bad_bench_settings_fail(simulator, plusargs, message):
    fails(simulator, CASES / "model_typical.params", message, **plusargs)


def test_simulators_agree(commands):
    runs = [results(commands(name), CASES / "model_compressed.params", plo_dbm=-22, prf_dbm=-27)
            for name in SIMULATORS]
    for name in PRINTED:
        assert runs[0][name] == pytest.approx(runs[1][name], rel=1e-6, abs=1e-12)
