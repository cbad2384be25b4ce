# ----------------------------------------------------------------------------
# test_p1db.py  P1dB and compression searches of tools/p1db.py
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import p1db
from ifmeas import MeasureError

CASES = TESTS / "cases"
INPUTS = CASES / "p1db_inputs"


def square_law_with(departure):
    """A measure() of IF dBm that departs from 2 dB/dB by departure(p), and its call record."""
    calls = []

    def measure(powers):
        calls.append(list(powers))
        return [2 * power - 10 + departure(power) for power in powers]

    return measure, calls


# ----------------------------------------------------------------------------
# Input P1dB
# ----------------------------------------------------------------------------

def test_compression_point():
    measure, calls = square_law_with(lambda p: -((p + 40) / 11.3) ** 2)
    found = p1db.find_p1db(measure)
    assert found["p1db"] == pytest.approx(-28.7, abs=0.02)
    assert found["foldback"] is None
    assert len(calls) == 1 + p1db.BISECTIONS
    assert calls[0] == pytest.approx(list(np.arange(-40, -11, 4)))
    assert calls[1] == pytest.approx([-30])


def test_expansion_point():
    measure, _ = square_law_with(lambda p: ((p + 40) / 9.2) ** 2)
    assert p1db.find_p1db(measure)["p1db"] == pytest.approx(-30.8, abs=0.02)


def test_line_is_anchored_at_the_first_point():
    measure, _ = square_law_with(lambda p: 3.0 + -((p + 40) / 11.3) ** 2)
    assert p1db.find_p1db(measure)["p1db"] == pytest.approx(-28.7, abs=0.02)


def test_foldback():
    def folding(p):
        return 0.0 if p <= -20 else -5 * (p + 20)

    measure, _ = square_law_with(folding)
    found = p1db.find_p1db(measure)
    assert found["p1db"] == pytest.approx(-19.8, abs=0.02)
    assert found["foldback"] == pytest.approx(-16)


@pytest.mark.parametrize("outputs, expected", [([-60, -56, -57, -50, -45, -48], -36),
                                               ([-60, -56, -50, -45, -48, -49], -32),
                                               ([-60, -56, -52, -48, -44, -40], None)])
def test_first_foldback(outputs, expected):
    assert p1db.first_foldback([-40, -38, -36, -34, -32, -30], outputs) == expected


@pytest.mark.parametrize("departures, size, expected", [([0, 0.2, -1.5, 1.1], p1db.either_way, 2),
                                                        ([0, 1.5, -1.2, -2.0], p1db.compression, 2),
                                                        ([0, -0.4, 0.9, -0.99], p1db.either_way, None)])
def test_first_departure(departures, size, expected):
    assert p1db.first_departure(range(len(departures)), departures, size) == expected


def test_no_departure_fails():
    measure, _ = square_law_with(lambda p: 0.01 * (p + 40))
    with pytest.raises(MeasureError, match="square law"):
        p1db.find_p1db(measure)


def test_bracket_must_hold_the_limit():
    with pytest.raises(MeasureError, match="bracket"):
        p1db.bisect(lambda x: 0.0, -30, -28, -0.2, -0.8, p1db.either_way)


# ----------------------------------------------------------------------------
# IF chain compression
# ----------------------------------------------------------------------------

def test_chain_compression():
    corner = 1e-3

    def measure(currents):
        return [250 * current / math.sqrt(1 + (current / corner) ** 2) for current in currents]

    found = p1db.find_compression(measure)
    assert found["amplitude"] == pytest.approx(corner * math.sqrt(10 ** 0.1 - 1), rel=0.01)


def test_chain_expansion_is_not_compression():
    def measure(currents):
        return [250 * current * (1 + (current / 0.5e-3) ** 2) for current in currents]

    with pytest.raises(MeasureError, match="compress"):
        p1db.find_compression(measure)


# ----------------------------------------------------------------------------
# Netlist, waveforms and simulator failures
# ----------------------------------------------------------------------------

def test_q5_current_from_ports():
    assert p1db.q5_current(1.5, 1.1, 80.0, 0.5e-3) == pytest.approx(4.5e-3, rel=1e-9)
    assert p1db.q5_current(1.5, 1.1, 80.0, -0.5e-3) == pytest.approx(5.5e-3, rel=1e-9)


def test_top_level_probes_the_main_loop(case_dir):
    top = case_dir / "top.sp"
    top.write_text(".include cells/match.sp\n.subckt verity_beat pad_p pad_n iref pd out_p out_n vcc gnd\n"
                   "xcore rf_p rf_n iref tia_p tia_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd core\n"
                   ".ends verity_beat\n")
    lines = p1db.top_level(top).splitlines()
    assert lines[1].split()[4:8] == ["fb_probe", "tia_n", "tia_p", "tia_n"]
    assert lines[2].split() == ["vfb_probe", "tia_p", "fb_probe", "0"]
    assert not any(".include" in line for line in lines)


def test_top_level_needs_a_closed_loop(case_dir):
    top = case_dir / "top.sp"
    top.write_text(".subckt verity_beat pad_p pad_n iref pd out_p out_n vcc gnd\n"
                   "xcore rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd core\n"
                   ".ends verity_beat\n")
    with pytest.raises(MeasureError, match="loops closed"):
        p1db.top_level(top)


def write_ports(path, time, current, vcc=1.425, x_sq=0.9, rc=82.0, rf=400.0):
    """A Q5 run's port file whose Q5 current is current, with Rc reading rc and Rf of rf ohm."""
    tia_p = (vcc / rc + x_sq / rf - current) / (1 / rc + 1 / rf)
    columns = [time, np.full_like(time, vcc), tia_p, np.full_like(time, rc * p1db.RC_CURRENT), (tia_p - x_sq) / rf]
    np.savetxt(path, np.column_stack(columns))


def test_q5_ratio_after_settling(case_dir):
    time = np.linspace(0, 4e-9, 4001)
    current = 4e-3 - 3.5e-3 * np.exp(-((time - 0.2e-9) / 0.05e-9) ** 2) - 3e-3 * np.exp(-((time - 3e-9) / 0.1e-9) ** 2)
    write_ports(case_dir / "run_0_ports.dat", time, current)
    bench = p1db.Bench(case_dir, INPUTS / "header.spice", INPUTS / "cells.spice")
    assert bench.q5_ratio("run") == pytest.approx(0.25, rel=1e-3)


def test_q5_ratio_follows_the_resistors(case_dir):
    time = np.linspace(0, 4e-9, 401)
    current = 4e-3 - 2e-3 * np.sin(np.pi * time / 4e-9) ** 2
    write_ports(case_dir / "run_0_ports.dat", time, current, rc=70.0, rf=350.0)
    bench = p1db.Bench(case_dir, INPUTS / "header.spice", INPUTS / "cells.spice")
    assert bench.q5_ratio("run") == pytest.approx(0.5, rel=1e-3)


BAD_PORTS = [("0 1.4 1.1 0.33 1e-3\n1e-12 1.4 garbled 0.33 1e-3\n", "numbers"),
             ("0 1.4 0 1.1 0 0.33 0 1e-3\n1e-12 1.4 1e-12 1.1 1e-12 0.33 1e-12 1e-3\n", "columns"),
             ("0 1.4 1.1 0.33 1e-3\n", "fewer than two rows"),
             ("0 1.4 1.1 0.33 1e-3\n1e-12 1.4 1.1 0.33 1e-3\n", "settling"),
             ("0 1.4 1.1 0 1e-3\n1e-12 1.4 1.1 0 1e-3\n", "Rc reads")]


@pytest.mark.parametrize("text, problem", BAD_PORTS)
def test_bad_ports_fail(case_dir, text, problem):
    (case_dir / "run_0_ports.dat").write_text(text)
    bench = p1db.Bench(case_dir, INPUTS / "header.spice", INPUTS / "cells.spice")
    with pytest.raises(MeasureError, match=problem):
        bench.q5_ratio("run")


def test_missing_ports_fail(case_dir):
    bench = p1db.Bench(case_dir, INPUTS / "header.spice", INPUTS / "cells.spice")
    with pytest.raises(MeasureError, match="no such file"):
        bench.q5_ratio("run")


def run_bench(folder, simulator=None, **environment):
    settings = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder),
                "SIGNOFF_HEADER": str(INPUTS / "header.spice"), "SIGNOFF_NETLIST": str(INPUTS / "cells.spice")}
    if simulator:
        settings["PATH"] = f"{CASES / simulator}:{settings['PATH']}"
    settings.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "p1db.py")], capture_output=True, text=True,
                          env={name: value for name, value in settings.items() if value is not None})


def test_missing_settings_fail(case_dir):
    done = run_bench(case_dir, "p1db_ngspice_garbled", SIGNOFF_HEADER=None)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_missing_netlist_fails(case_dir):
    done = run_bench(case_dir, "p1db_ngspice_garbled", SIGNOFF_NETLIST=str(case_dir / "none.spice"))
    assert done.returncode != 0
    assert "p1db_dbm" not in done.stdout


def test_simulator_error_fails(case_dir):
    done = run_bench(case_dir, "p1db_ngspice_error")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "p1db_dbm" not in done.stdout


def test_garbled_waveform_fails(case_dir):
    done = run_bench(case_dir, "p1db_ngspice_garbled")
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr
    assert "p1db_dbm" not in done.stdout
