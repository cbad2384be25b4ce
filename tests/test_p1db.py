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

def lattice_answer(departure, origin=-40.0, cell=0.25):
    """The straight line across the first lattice cell whose ends hold 1 dB between them."""
    def size(power):
        return abs(departure(power) - departure(origin))

    low = origin
    while not size(low + cell) >= 1.0:
        low += cell
    below, above = size(low), size(low + cell)
    return low + (1.0 - below) / (above - below) * cell


def test_compression_point():
    departure = lambda p: -((p + 40) / 11.3) ** 2
    measure, calls = square_law_with(departure)
    found = p1db.find_p1db(measure)
    assert found["p1db"] == pytest.approx(-28.7, abs=0.02)
    assert found["p1db"] == pytest.approx(lattice_answer(departure), abs=1e-9)
    assert found["foldback"] is None
    assert calls[0] == pytest.approx(list(p1db.SWEEP_INPUTS))
    assert 2 <= len(calls) - 1 <= p1db.PROBES
    assert found["inputs"] == sorted(found["inputs"])
    assert len(found["inputs"]) == len(calls) - 1 + len(p1db.SWEEP_INPUTS)


def test_expansion_point():
    departure = lambda p: ((p + 40) / 9.2) ** 2
    measure, _ = square_law_with(departure)
    found = p1db.find_p1db(measure)["p1db"]
    assert found == pytest.approx(-30.8, abs=0.02)
    assert found == pytest.approx(lattice_answer(departure), abs=1e-9)


def test_line_is_anchored_at_the_first_point():
    measure, _ = square_law_with(lambda p: 3.0 + -((p + 40) / 11.3) ** 2)
    assert p1db.find_p1db(measure)["p1db"] == pytest.approx(-28.7, abs=0.02)


@pytest.mark.parametrize("p1db_dbm", [-26.9, -24.0, -21.6, -19.3, -17.05, -13.2])
def test_p1db_above_and_below_the_first_point(p1db_dbm):
    # departure growing 0.11 decades a dB from none at -40 dBm to 1 dB at p1db_dbm
    offset = 10 ** (0.11 * (-40 - p1db_dbm))
    departure = lambda p: (offset - 10 ** (0.11 * (p - p1db_dbm))) / (1 - offset)
    measure, calls = square_law_with(departure)
    found = p1db.find_p1db(measure)["p1db"]
    assert found == pytest.approx(lattice_answer(departure), abs=1e-9)
    assert found == pytest.approx(p1db_dbm, abs=0.01)
    assert len(calls) - 1 <= 3


def test_foldback():
    def folding(p):
        return 0.0 if p <= -20 else -5 * (p + 20)

    measure, _ = square_law_with(folding)
    found = p1db.find_p1db(measure, inputs=(-40, -24, -20, -16))
    assert found["p1db"] == pytest.approx(-19.8, abs=1e-9)
    assert found["foldback"] == pytest.approx(-19.75)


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
    with pytest.raises(MeasureError, match="square law up to -12"):
        p1db.find_p1db(measure)


# ----------------------------------------------------------------------------
# Lattice search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_bracket_is_the_first_crossing_in_either_order(order):
    # -20 is over the limit and -19 under it again: the first crossing is below -20
    points = [(-40.0, 0.0), (-24.0, 0.4), (-20.0, 1.3), (-19.0, 0.7), (-16.0, 2.0)]
    assert p1db.bracket(dict(points[::order])) == (-24.0, -20.0)
    assert p1db.bracket(dict(points[:2][::order])) == (-24.0, None)


def test_bracket_over_the_limit_at_the_first_input_fails():
    with pytest.raises(MeasureError, match="first input"):
        p1db.bracket({-40.0: 1.5, -24.0: 3.0})


@pytest.mark.parametrize("sizes, high, expected", [({-24.0: 10 ** -0.4, -20.0: 10 ** 0.0}, -20.0, -20.0),
                                                   ({-24.0: 10 ** -0.4, -16.0: 10 ** 0.4}, -16.0, -20.0),
                                                   ({-24.0: 10 ** -0.4, -22.0: 10 ** -0.2}, None, -20.0),
                                                   ({-40.0: 0.0, -16.0: 10 ** (4 * p1db.GROWTH)}, -16.0, -20.0),
                                                   ({-40.0: 0.0, -24.0: 10 ** (-4 * p1db.GROWTH)}, None, -20.0),
                                                   ({-40.0: 0.0, -16.0: 10 ** (4 * p1db.GROWTH), -8.0: 10.0},
                                                    -16.0, -20.0)])
def test_predicted_crossing(sizes, high, expected):
    # log size rises 0.1 a dB through the points; single points, and the clipped points
    # above a bracket whose lower end does not depart, take GROWTH
    low = max(value for value in sizes if high is None or value < high)
    assert p1db.predicted_crossing(sizes, low, high) == pytest.approx(expected, abs=1e-9)


def test_wide_bracket_falls_back_to_bisection():
    sizes = {-40.0: 0.0, -24.0: 0.4, -16.0: 4.0}
    assert p1db.next_probe(sizes, -24.0, -16.0, 8, origin=-40.0) == -20.75
    assert p1db.next_probe(sizes, -24.0, -16.0, 4, origin=-40.0) == -20.0


def test_search_stays_on_its_lattice():
    departures = {-40.0: 0.0, -24.0: -0.3}
    probes = []

    def departure_at(power):
        probes.append(power)
        return -10 ** (0.11 * (power + 19.37))

    found = p1db.lattice_search(departure_at, departures, p1db.either_way)
    assert all(((power + 40) / 0.25) == pytest.approx(round((power + 40) / 0.25), abs=1e-9) for power in probes)
    assert sorted(departures) == sorted([-40.0, -24.0] + probes)
    assert found == pytest.approx(-19.37, abs=0.01)


@pytest.mark.parametrize("departures, problem", [({}, "no input"),
                                                 ({-40.0: 0.0, -24.1: -0.3}, "off the 0.25 dB lattice"),
                                                 ({-40.0: 0.0, -24.0: math.nan}, "not a number"),
                                                 ({-40.0: 0.0, -24.0: -1.2}, None)])
def test_garbled_search_inputs_fail(departures, problem):
    if problem is None:
        # a sound bracket of 64 cells closes within the probes
        assert p1db.lattice_search(lambda p: -10 ** (0.1 * (p + 25)), departures, abs) < -24
        return
    with pytest.raises(MeasureError, match=problem):
        p1db.lattice_search(lambda p: 0.0, departures, abs)


def test_garbled_probe_fails():
    with pytest.raises(MeasureError, match="not a number"):
        p1db.lattice_search(lambda p: math.nan, {-40.0: 0.0, -24.0: -0.3}, abs)


def test_search_that_never_closes_fails():
    # just under the limit everywhere: the probes run out climbing
    with pytest.raises(MeasureError, match="after 3 probes"):
        p1db.lattice_search(lambda p: -0.99, {-40.0: 0.0, -24.0: -0.3}, abs, probes=3)


# ----------------------------------------------------------------------------
# IF chain compression
# ----------------------------------------------------------------------------

def test_chain_compression():
    corner = 1e-3

    def measure(currents):
        return [250 * current / math.sqrt(1 + (current / corner) ** 2) for current in currents]

    found = p1db.find_compression(measure)
    assert found["amplitude"] == pytest.approx(corner * math.sqrt(10 ** 0.1 - 1), rel=0.01)

    # the straight line across the 0.25 dB cell of current from 10 uA that holds 1 dB
    def departure(level):
        return 10 * math.log10(1 + (10 ** (level / 20) / corner) ** 2)

    low = -100.0
    while departure(low + 0.25) < 1.0:
        low += 0.25
    level = low + (1 - departure(low)) / (departure(low + 0.25) - departure(low)) * 0.25
    assert found["amplitude"] == pytest.approx(10 ** (level / 20), rel=1e-3)
    assert found["amplitudes"] == sorted(found["amplitudes"])
    assert len(found["amplitudes"]) <= 7 + 4


@pytest.mark.parametrize("corner", [0.3e-3, 0.45e-3, 0.6e-3, 0.8e-3])
def test_chain_that_expands_before_it_clips(corner):
    # a slight expansion below the knee, then a hard clip
    def output(current):
        return 250 * current * (1 + 50 * current) / (1 + (current / corner) ** 6) ** (1 / 6)

    calls = []

    def measure(currents):
        calls.append(list(currents))
        return [output(current) for current in currents]

    found = p1db.find_compression(measure)
    gain = output(1e-5) / 1e-5

    def departure(level):
        return -20 * math.log10(output(10 ** (level / 20)) / (gain * 10 ** (level / 20)))

    low = -100.0
    while departure(low + 0.25) < 1.0:
        low += 0.25
    level = low + (1 - departure(low)) / (departure(low + 0.25) - departure(low)) * 0.25
    assert found["amplitude"] == pytest.approx(10 ** (level / 20), rel=1e-9)
    assert len(calls) - 1 <= 3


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


# ----------------------------------------------------------------------------
# Simulator failures
# ----------------------------------------------------------------------------

LAST_STEP = CASES / "p1db_ngspice_last_step"
DECK = "* two runs\n.control\ntran 0.25p 0.6n 0 0.25p\ntran 0.5p 2.5n 0 0.5p\n.endc\n.end\n"


@pytest.mark.parametrize("text, expected", [("0.6n", 0.6e-9), ("6e-10", 6e-10), ("250p", 2.5e-10),
                                            ("2.5ns", 2.5e-9), ("1", 1.0)])
def test_spice_times(text, expected):
    assert p1db.seconds(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["0.6x", "n", "", "6e-10,"])
def test_garbled_time_fails(text):
    with pytest.raises(MeasureError):
        p1db.seconds(text)


TAIL = 1e-12


@pytest.mark.parametrize("log", ["at_stop.log", "at_stop_between_runs.log", "short_of_stop.log"])
def test_last_step_lost_inside_a_tail_is_no_failure(log):
    assert p1db.failure(DECK, (LAST_STEP / log).read_text(), tail=TAIL) is None


@pytest.mark.parametrize("log", ["at_stop.log", "short_of_stop.log"])
def test_last_step_without_a_tail_fails(log):
    assert p1db.failure(DECK, (LAST_STEP / log).read_text()) is not None


def test_last_step_before_the_tail_fails():
    # lost 4 fs short of a 0.6 ns stop: a 1 fs tail does not cover it
    assert p1db.failure(DECK, (LAST_STEP / "short_of_stop.log").read_text(), tail=1e-15) is not None
    assert p1db.failure(DECK, (LAST_STEP / "before_stop.log").read_text(), tail=TAIL) is not None
    assert p1db.failure(DECK.replace("0.6n", "0.7n"), (LAST_STEP / "at_stop.log").read_text(), tail=TAIL) is not None


def test_other_errors_still_fail_beside_a_last_step():
    log = (LAST_STEP / "at_stop.log").read_text() + "Error: unknown subckt: xfoo\n"
    assert p1db.failure(DECK, log, tail=TAIL) is not None


@pytest.mark.parametrize("log, tail, fails", [("at_stop.log", TAIL, False), ("before_stop.log", TAIL, True),
                                              ("at_stop.log", 0.0, True)])
def test_exit_status_of_a_last_step(case_dir, monkeypatch, log, tail, fails):
    monkeypatch.setenv("PATH", f"{LAST_STEP}:{os.environ['PATH']}")
    monkeypatch.setenv("LAST_STEP_LOG", str(LAST_STEP / log))
    bench = p1db.DeckBench(case_dir, INPUTS / "header.spice", INPUTS / "cells.spice")
    bench.tail = tail
    if fails:
        with pytest.raises(MeasureError):
            bench.run_deck("tone", DECK)
    else:
        bench.run_deck("tone", DECK)
