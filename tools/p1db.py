#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# p1db.py  input P1dB, Q5 current margin and IF chain headroom
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import ifmeas
from ifmeas import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------------

SWEEP_INPUTS  = (-40.0, -24.0)  # dBm per tone, square-law anchor and first point
SWEEP_HIGH    = -12.0     # dBm per tone, highest probe
SQUARE_LAW    = 2.0       # dB/dB
DEPARTURE     = 1.0       # dB
FIF           = 500e6     # Hz, beat and test current

# Probes land on the 0.25 dB lattice that four bisections of a 4 dB grid
# reach, so the straight line across the last cell is the answer bisection
# gives, from about half the runs.
CELL          = 0.25      # dB, lattice step from the first input
PROBES        = 8         # most runs a search adds to its grid
REACH         = 8.0       # dB, longest probe step above the last input
GROWTH        = 0.11      # decades of departure a dB, until two points give it
USABLE        = 0.1       # dB, least departure a prediction takes the log of

# The runs take reltol=1e-5 over the configuration's 1e-4. At 1e-4 the Newton
# tolerance adds up over the steps, and each halving of the ceiling from 0.5 ps
# raised the weak -40 dBm anchor by 0.2 dB. At 1e-5 halving moves P1dB 0.02 dB.
# Settling for 0.5 ns instead of 2 ns raises the IF by 0.02 dB at every power
# up to P1dB, which leaves the departure from square law as it was.
RELTOL        = "1e-5"
RF_SETTLE     = 0.5e-9    # s
RF_WINDOW     = 2e-9      # s, one IF period
RF_CEILING    = "0.5p"
CHAIN_LOW     = 10e-6     # A, test current amplitude, also the linear reference
CHAIN_HIGH    = 2e-3      # A
CHAIN_STEP    = 8.0       # dB of current
CHAIN_GROWTH  = 0.2       # decades of compression a dB of current, clipping
CHAIN_SETTLE  = 2e-9      # s
CHAIN_WINDOW  = 4e-9      # s
CHAIN_CEILING = "20p"
RF_OFF        = -300.0    # dBm per tone, keeps the sources and their 50 ohm

# Rc at the run's corner: two kit units in parallel as in the core, fed a
# known current, with a drop near the one they have there
RC_UNIT       = "rppd w=4e-6 l=2.05e-6"
RC_CURRENT    = 4e-3      # A

# main loop probe, and the ports and test nodes of the Q5 run in the column
# order of its file
# Rc hangs from vcc_core, behind the power-down header, so Rc's current is
# read from there and the header's drop is not counted as Q5 current.
LOOP_CLOSED    = ["tia_p", "tia_n", "tia_p", "tia_n"]
FEEDBACK_NET   = "fb_probe"
FEEDBACK_PROBE = "vfb_probe"
SUPPLY_PORT    = "v(xdut.vcc_core)"
PORTS          = (SUPPLY_PORT, "v(xdut.tia_p)", "v(rc_test)", f"i(v.xdut.{FEEDBACK_PROBE})")

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|^undefined parameter|too (few|many) parameters")

# ngspice can come within a few femtoseconds of a transient's stop time and
# then fail on the vanishing last step. It reports the step as too small,
# aborts the analysis (and, where that was the deck's last run, finds no
# simulation left) and exits 1, with every earlier point written. A bench
# whose runs go on past their readings (DeckBench.tail) may pass that.
LAST_STEP = re.compile(r"(?i)timestep too small; time = (\S+), timestep = \S+:.*\n"
                       r"(?:[ \t]*\n)*"
                       r"tran simulation\(s\) aborted\n"
                       r"(?:error: incomplete or empty netlist\n"
                       r"[ \t]+or no \"\.plot\", \"\.print\", or \"\.fourier\" lines in batch mode;\n"
                       r"no simulations run!\n)?")
TRAN_STOP = re.compile(r"(?im)^\s*tran\s+\S+\s+(\S+)")
TIME_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def square_law_departure(power_in, power_out, anchor_in, anchor_out, slope=SQUARE_LAW):
    """Output power above (positive) or below the square-law line through the anchor, dB."""
    return power_out - (anchor_out + slope * (power_in - anchor_in))


def first_departure(inputs, departures, size, limit=DEPARTURE):
    """Index of the first point whose departure size reaches the limit, or None."""
    for index, departure in enumerate(departures):
        if size(departure) >= limit:
            return index
    return None


def first_foldback(inputs, outputs):
    """The first input at which the output is lower than at the input before it, or None."""
    for index in range(1, len(inputs)):
        if outputs[index] < outputs[index - 1]:
            return inputs[index]
    return None


class Unreached(MeasureError):
    pass


def compression(departure):
    return -departure


def either_way(departure):
    return abs(departure)


def bracket(sizes, limit=DEPARTURE):
    """The highest input under the limit below the lowest input at or over it (None if no input is)."""
    inputs = sorted(sizes)
    over = [value for value in inputs if sizes[value] >= limit]
    if not over:
        return inputs[-1], None
    under = [value for value in inputs if value < over[0]]
    if not under:
        raise MeasureError(f"the departure reaches {limit:g} dB at the first input, {inputs[0]:g}")
    return under[-1], over[0]


def predicted_crossing(sizes, low, high, limit=DEPARTURE, growth=GROWTH):
    """Input at which the departure size reaches the limit, with log size taken as linear in the input.

    The line runs through the bracket's ends when both depart by USABLE or more, and
    above the last input through the last two. Below a bracket's upper end alone it
    rises at least GROWTH, because the inputs above are often clipped flat.
    """
    inputs = sorted(value for value in sizes if sizes[value] >= USABLE)
    least = 0.0
    if high is None:
        points = inputs[-2:][::-1]
    elif low in inputs:
        points = [high, low]
    else:
        points, least = [value for value in inputs if value >= high][:2], growth
    if not points:
        return None

    # the line through the first point
    logs = [math.log10(sizes[value]) for value in points]
    slope = (logs[1] - logs[0]) / (points[1] - points[0]) if len(points) == 2 else growth
    if not slope > 0:
        slope = growth
    slope = max(slope, least)
    return points[0] + (math.log10(limit) - logs[0]) / slope


def next_probe(sizes, low, high, probes_left, cell=CELL, origin=0.0, reach=REACH, top=None, limit=DEPARTURE,
               growth=GROWTH):
    """The lattice point to run next.

    Above the last input it is the point nearest the predicted crossing, from one cell to
    reach above. In a bracket it is the nearer end of the predicted crossing's cell, or the
    bracket's middle once bisection alone can close it within the probes left.
    """
    def on_lattice(value):
        return origin + cell * round((value - origin) / cell)

    estimate = predicted_crossing(sizes, low, high, limit, growth)
    if high is None:
        farthest = on_lattice(low + reach if top is None else min(low + reach, top))
        if estimate is None:
            return farthest
        return min(max(on_lattice(estimate), on_lattice(low + cell)), farthest)

    cells = int(round((high - low) / cell))
    if estimate is None or math.ceil(math.log2(cells)) >= probes_left:
        return on_lattice(low + cell * (cells // 2))
    first, last = on_lattice(low + cell), on_lattice(high - cell)
    below = origin + cell * math.floor((estimate - origin) / cell + 1e-9)
    ends = {min(max(on_lattice(value), first), last) for value in (below, below + cell)}
    return min(sorted(ends), key=lambda value: abs(value - estimate))


def lattice_search(departure_at, departures, size, cell=CELL, origin=None, reach=REACH, top=None, probes=PROBES,
                   limit=DEPARTURE, growth=GROWTH):
    """Input at which the departure size first reaches the limit, interpolated across one lattice cell.

    departures maps inputs already run, on a lattice of cell from origin (the first input by
    default), to their departures, and every probe is added to it. Probes go beside the
    predicted crossing until a cell's ends hold the limit between them, at most probes of
    them, and the answer is the straight line across that cell.
    """
    if not departures:
        raise MeasureError("no input to search from")
    origin = min(departures) if origin is None else origin
    for value in departures:
        if abs((value - origin) / cell - round((value - origin) / cell)) > 1e-6:
            raise MeasureError(f"input {value:g} is off the {cell:g} dB lattice from {origin:g}")

    def checked(value, departure):
        if not math.isfinite(departure):
            raise MeasureError(f"the departure at {value:g} is not a number ({departure})")
        return size(departure)

    sizes = {value: checked(value, departure) for value, departure in departures.items()}
    for used in range(probes + 1):
        low, high = bracket(sizes, limit)
        if high is not None and high - low < cell * 1.5:
            below, above = sizes[low], sizes[high]
            return low + (limit - below) / (above - below) * (high - low)
        if high is None and top is not None and low >= top - cell / 2:
            raise Unreached(f"the departure stays under {limit:g} dB up to {low:g}")
        if used == probes:
            break
        value = next_probe(sizes, low, high, probes - used, cell, origin, reach, top, limit, growth)
        departures[value] = departure_at(value)
        sizes[value] = checked(value, departures[value])
    raise MeasureError(f"no {cell:g} dB cell holds the {limit:g} dB departure after {probes} probes")


def find_p1db(measure, inputs=SWEEP_INPUTS, probes=PROBES):
    """P1dB and fold-back from measure(list of dBm) -> list of IF dBm."""
    inputs = list(inputs)
    outputs = measure(inputs)
    anchor_in, anchor_out = inputs[0], outputs[0]
    levels = dict(zip(inputs, outputs))
    departures = {p: square_law_departure(p, out, anchor_in, anchor_out) for p, out in levels.items()}

    def departure_at(power):
        levels[power] = measure([power])[0]
        return square_law_departure(power, levels[power], anchor_in, anchor_out)

    try:
        p1db = lattice_search(departure_at, departures, either_way, top=SWEEP_HIGH, probes=probes)
    except Unreached:
        raise MeasureError(f"the IF output stays within {DEPARTURE:g} dB of square law up to "
                           f"{max(levels):g} dBm") from None
    inputs = sorted(levels)
    outputs = [levels[p] for p in inputs]
    return {"p1db": p1db, "foldback": first_foldback(inputs, outputs), "inputs": inputs, "outputs": outputs,
            "departures": [departures[p] for p in inputs]}


def find_compression(measure, amplitudes=None, probes=PROBES):
    """Test current amplitude of 1 dB compression, from measure(list of A) -> list of output amplitudes."""
    if amplitudes is None:
        count = int(round(20 * math.log10(CHAIN_HIGH / CHAIN_LOW) / CHAIN_STEP))
        amplitudes = [CHAIN_LOW * 10 ** (CHAIN_STEP * index / 20) for index in range(count + 1)]
    outputs = measure(amplitudes)
    if not outputs[0] > 0:
        raise MeasureError("no IF output at the smallest test current")
    gain = outputs[0] / amplitudes[0]

    def departure(amplitude, output):
        if not output > 0:
            raise MeasureError(f"no IF output at a test current of {amplitude:g} A")
        return 20 * math.log10(output / (gain * amplitude))

    levels = [20 * math.log10(amplitude) for amplitude in amplitudes]
    runs = {level: (amplitude, output) for level, amplitude, output in zip(levels, amplitudes, outputs)}
    departures = {level: departure(a, out) for level, a, out in zip(levels, amplitudes, outputs)}
    if first_departure(levels, [departures[level] for level in levels], compression) is None:
        raise MeasureError(f"the IF chain does not compress by {DEPARTURE:g} dB up to {amplitudes[-1]:g} A")

    def departure_at(level):
        amplitude = 10 ** (level / 20)
        runs[level] = (amplitude, measure([amplitude])[0])
        return departure(*runs[level])

    level = lattice_search(departure_at, departures, compression, top=levels[-1], probes=probes,
                           growth=CHAIN_GROWTH)
    order = sorted(runs)
    return {"amplitude": 10 ** (level / 20), "amplitudes": [runs[level][0] for level in order],
            "outputs": [runs[level][1] for level in order], "departures": [departures[level] for level in order]}


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def top_level(path=ROOT / "cells" / "verity_beat.sp"):
    """The verity_beat subcircuit without its includes, with a probe in the main TIA loop.

    The netlist and the cells below replace the includes. The core's fb_p port is moved onto
    its own net and joined to tia_p through a 0 V source, whose current is all that Rf and Cf
    carry from tia_p.
    """
    lines, probed = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.lstrip().lower().startswith(".include"):
            continue
        if words and words[-1].lower() == "core" and len(words) > 8 and words[4:8] == LOOP_CLOSED:
            words[4] = FEEDBACK_NET
            line, probed = " ".join(words), True
        elif words and words[0].lower() == ".ends" and probed and FEEDBACK_PROBE not in "\n".join(lines):
            lines.append(f"{FEEDBACK_PROBE} tia_p {FEEDBACK_NET} 0")
        lines.append(line)
    if not probed:
        raise MeasureError(f"{path}: no core instance with its loops closed ({' '.join(LOOP_CLOSED)})")
    return "\n".join(lines)


def q5_current(vcc, tia_p, rc, feedback):
    """Q5 collector current: Rc's current into tia_p less the feedback current out of it.

    What tia_p's own wiring and the buffer's base draw is left out, a few uA at the beat.
    """
    return (vcc - tia_p) / rc - feedback


def read_ports(path):
    """Time and a column for each of PORTS from a wrdata file with one time column."""
    data = ifmeas.read_columns(path)
    if data.shape[1] != 1 + len(PORTS):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected time and {len(PORTS)} values")
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(PORTS)}


def measured_resistance(voltage, current, name):
    """A test resistor's value from its mean drop at a known current."""
    resistance = float(np.mean(voltage)) / current
    if not resistance > 0:
        raise MeasureError(f"{name} reads {resistance:g} ohm")
    return resistance


def seconds(text):
    """A SPICE time such as 2.5n or 6e-10, in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text} is not a time")
    return float(match[1]) * TIME_UNITS[match[2]]


def failure(deck, log, tail=0.0):
    """The first failure in an ngspice log, leaving out a last step lost within tail of a transient's stop time."""
    stops = [seconds(stop) for stop in TRAN_STOP.findall(deck)]

    def unless_in_tail(match):
        time = seconds(match[1])
        return "" if any(stop - tail <= time <= stop * (1 + 1e-9) for stop in stops) and tail > 0 else match[0]

    return FAILURE.search(LAST_STEP.sub(unless_in_tail, log))


class DeckBench:
    """A command bench's run folder, corner header and netlist, and its ngspice runs."""

    # time that a transient runs past its last reading, in which a lost step is no failure
    tail = 0.0

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

    def run_deck(self, name, text):
        """Write name.sp in the run folder and run it, failing on an error in its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        problem = failure(deck.read_text(), text, self.tail)
        if problem or (done.returncode and not (self.tail and LAST_STEP.search(text))):
            cause = problem[0].strip() if problem else f"exit {done.returncode}"
            raise MeasureError(f"ngspice failed on {deck} ({cause}); see {log}")


class Bench(DeckBench):
    def _deck(self, name, control, saves, chain):
        lines = [f"* verity_beat p1db {name}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f'.include "{ROOT / "cells" / "match.sp"}"',
                 f'.include "{ROOT / "cells" / "buffer.sp"}"',
                 f'.include "{ROOT / "cells" / "pdctl.sp"}"',
                 top_level(),
                 f'.include "{ROOT / "benches" / "fixture.inc"}"']
        # The test current leaves x_sq for ground, as the pair's own current does, and the
        # -90 degree phase makes it i (1 - cos wt), one-sided like the pair's rise.
        if chain:
            lines += [".param ichain=0",
                      f"itest xdut.x_sq 0 sin({{ichain}} {{ichain}} {FIF:g} 0 0 -90)"]

        # Rc test units
        lines += [f"irc_test 0 rc_test dc {RC_CURRENT:g}",
                  f"xrc_test_a rc_test 0 0 {RC_UNIT}",
                  f"xrc_test_b rc_test 0 0 {RC_UNIT}"]
        lines += [f".options reltol={RELTOL}",
                  ".save " + " ".join(saves),
                  ".control",
                  "set num_threads=1",
                  "set wr_singlescale",
                  *control,
                  ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"

    def _run(self, name, control, saves, chain=False):
        self.run_deck(name, self._deck(name, control, saves, chain))

    def if_amplitudes(self, name, parameter, values, ceiling, settle, span, q5=False):
        """The IF output amplitude of one transient at each parameter value."""
        saves = ["v(out_p)", "v(out_n)"] + (list(PORTS) if q5 else [])
        control = ["alterparam prf=%g" % RF_OFF] if parameter == "ichain" else []
        for index, value in enumerate(values):
            control += [f"alterparam {parameter}={value:.9g}",
                        "reset",
                        f"tran {ceiling} {(settle + span) * 1e9:.6g}n 0 {ceiling}",
                        f"wrdata {name}_{index}.dat v(out_p)-v(out_n)"]
            if q5:
                control.append(f"wrdata {name}_{index}_ports.dat " + " ".join(PORTS))
            control.append("destroy all")
        self._run(name, control, saves, chain=parameter == "ichain")

        amplitudes = []
        for index in range(len(values)):
            time, value = ifmeas.read_wave(self.folder / f"{name}_{index}.dat")
            amplitudes.append(abs(ifmeas.tone(time, value, FIF, settle, settle + span)))
        return amplitudes

    def collector_resistor(self, name, index=0):
        """Rc at the run's corner, from the test units of a Q5 run."""
        _, volts = read_ports(self.folder / f"{name}_{index}_ports.dat")
        return measured_resistance(volts["v(rc_test)"], RC_CURRENT, "Rc")

    def q5_ratio(self, name, index=0):
        """Least Q5 collector current after settling over its operating point at the start.

        Every source starts from zero at t = 0, so the first sample is the idle bias.
        """
        time, volts = read_ports(self.folder / f"{name}_{index}_ports.dat")
        rc = self.collector_resistor(name, index)
        current = q5_current(volts[SUPPLY_PORT], volts["v(xdut.tia_p)"], rc, volts[f"i(v.xdut.{FEEDBACK_PROBE})"])
        idle = current[0]
        if not idle > 0:
            raise MeasureError(f"Q5 carries no idle current ({idle:g} A)")
        settled = current[time >= RF_SETTLE]
        if not settled.size:
            raise MeasureError(f"the Q5 run ends at {time[-1]:g} s, before settling")
        return float(np.min(settled)) / idle


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def log_table(path, heading, rows):
    with open(path, "w") as table:
        table.write(heading + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")


def measure(bench):
    counter = {"rf": 0, "chain": 0}

    def rf(powers):
        counter["rf"] += 1
        amplitudes = bench.if_amplitudes(f"rf{counter['rf']:02d}", "prf", powers, RF_CEILING, RF_SETTLE,
                                         RF_WINDOW)
        return [ifmeas.power_dbm(amplitude) for amplitude in amplitudes]

    def chain(currents):
        counter["chain"] += 1
        return bench.if_amplitudes(f"chain{counter['chain']:02d}", "ichain", currents, CHAIN_CEILING,
                                   CHAIN_SETTLE, CHAIN_WINDOW)

    search = find_p1db(rf)
    log_table(bench.folder / "sweep.csv", "input_dbm,if_dbm,departure_db",
              zip(search["inputs"], search["outputs"], search["departures"]))
    p1db = search["p1db"]
    at_p1db = bench.if_amplitudes("rf_p1db", "prf", [p1db], RF_CEILING, RF_SETTLE, RF_WINDOW, q5=True)
    pout = ifmeas.power_dbm(at_p1db[0])
    ratio = bench.q5_ratio("rf_p1db")
    rc = bench.collector_resistor("rf_p1db")

    squeeze = find_compression(chain)
    log_table(bench.folder / "chain.csv", "current_a,if_amplitude_v,departure_db",
              zip(squeeze["amplitudes"], squeeze["outputs"], squeeze["departures"]))
    at_compression = bench.if_amplitudes("chain_1db", "ichain", [squeeze["amplitude"]], CHAIN_CEILING,
                                         CHAIN_SETTLE, CHAIN_WINDOW)
    chain_dbm = ifmeas.power_dbm(at_compression[0])

    figures = {"p1db_dbm": p1db, "pout_p1db_dbm": pout, "q5_min_ratio": ratio, "rc_ohm": rc,
               "chain_1db_dbm": chain_dbm, "chain_1db_ua": squeeze["amplitude"] * 1e6,
               "headroom_db": chain_dbm - pout}
    if search["foldback"] is not None:
        figures["foldback_dbm"] = search["foldback"]
    return figures


def command_main(program, bench_class, measure):
    """A command bench's entry: measure(bench) on signoff's run folder, header and netlist."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"{program}: {' and '.join(missing)} not set", file=sys.stderr)
        return 2
    return ifmeas.report(program, lambda: measure(bench_class(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                                              os.environ["SIGNOFF_NETLIST"])))


def main():
    return command_main("p1db", Bench, measure)


if __name__ == "__main__":
    sys.exit(main())
