#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  datasheet records from signoff runs and the model
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import ifmeas
import model
from ifmeas import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Record settings
# ----------------------------------------------------------------------------

SWEEP_LOW    = -45.0     # dBm per tone
SWEEP_HIGH   = -10.0     # dBm per tone
SWEEP_STEP   = 1.0       # dB
FLO          = 60e9      # Hz
BEAT_LOW     = 0.1e9     # Hz
BEAT_HIGH    = 4e9       # Hz
BEAT_POINTS  = 23        # log spaced
MIN_WINDOW   = 4e-9      # s, rounded up to whole beat periods
LEAK_BENCH   = "beat"
LEAK_FIGURE  = "lo_leak_dbc"
EXTRACTED    = "* core, extracted by Magic"
SAMPLE       = re.compile(r"^\w+_sample_(\d+)$")


def corners(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{run}: no run folders of the {bench} bench")
    return folders


def printed_figures(folder, log="command.log"):
    """Figures a bench printed, from its command.log or post.log."""
    path = Path(folder) / log
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for name, value in model.MODEL_OUT.findall(path.read_text(errors="replace")):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a number") from None
    return figures


def read_sweep(path):
    """Input and IF power columns of the p1db bench's sweep.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split(",")[:2] != ["input_dbm", "if_dbm"]:
        raise MeasureError(f"{path}: no input_dbm,if_dbm header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(word) for word in line.split(",")[:2]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def whole_window(beat):
    periods = math.ceil(MIN_WINDOW * beat - 1e-9)
    return periods / beat


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def sweep(run, build):
    """Rows of doc/sweep.csv and doc/sweep_p1db.csv, and the corners that failed."""
    program = model.compile_model(build)
    rows, points, failures = [], [], []
    for folder in corners(run, "p1db"):
        corner = folder.name
        try:
            figures = printed_figures(folder)
            for name in ("p1db_dbm", "pout_p1db_dbm"):
                if name not in figures:
                    raise MeasureError(f"{folder}/command.log: no {name}")
            transistor = read_sweep(folder / "sweep.csv")
            parameters = Path(run) / "spec" / "model" / corner / "model.params"
            modelled = []
            for power in np.arange(SWEEP_LOW, SWEEP_HIGH + SWEEP_STEP / 2, SWEEP_STEP):
                figures_model = model.run_model(program, parameters, power, power)
                modelled.append((power, ifmeas.power_dbm(figures_model["beat_mv"] * 1e-3)))
        except MeasureError as problem:
            failures.append(f"{corner}: {problem}")
            continue
        rows += [(corner, "transistor", power, level) for power, level in transistor]
        rows += [(corner, "model", power, level) for power, level in modelled]
        points.append((corner, figures["p1db_dbm"], figures["pout_p1db_dbm"]))
    return rows, points, failures


def ifresponse(run, build):
    """Rows of doc/ifresponse.csv, each curve in dB from its lowest beat, and the corners that failed."""
    program = model.compile_model(build)
    beats = np.geomspace(BEAT_LOW, BEAT_HIGH, BEAT_POINTS)
    rows, failures = [], []
    for folder in corners(run, "model"):
        corner = folder.name
        try:
            levels = []
            for beat in beats:
                stop = model.SETTLE + whole_window(beat)
                figures = model.run_model(program, folder / "model.params", model.AGREEMENT, model.AGREEMENT,
                                          stop=stop, frf=FLO + beat)
                levels.append(20 * math.log10(figures["beat_mv"]))
            data = ifmeas.read_columns(folder / "chain_ac.dat")
            frequency, magnitude = data[:, 0], data[:, -1]
            chain = np.interp(beats, frequency, magnitude)
        except MeasureError as problem:
            failures.append(f"{corner}: {problem}")
            continue
        rows += [(corner, "model", beat / 1e9, level - levels[0]) for beat, level in zip(beats, levels)]
        rows += [(corner, "transistor", beat / 1e9, 20 * math.log10(value / chain[0]))
                 for beat, value in zip(beats, chain)]
    return rows, failures


def sample_number(folder):
    """Number of a mismatch sample's run folder, or None for a nominal run."""
    found = SAMPLE.match(Path(folder).name)
    return int(found.group(1)) if found else None


def lo_leak(run, samples=None):
    """The LO leak of each mismatch sample of the beat bench, in sample order."""
    folders = [path for path in (Path(run) / "spec" / LEAK_BENCH).glob("*")
               if path.is_dir() and sample_number(path) is not None]
    if not folders:
        raise MeasureError(f"{run}: no mismatch samples of the {LEAK_BENCH} bench")
    if samples is not None and len(folders) != samples:
        raise MeasureError(f"{run}: {len(folders)} of {samples} samples")

    rows = []
    for folder in sorted(folders, key=sample_number):
        netlist = folder / "cells.spice"
        if not netlist.is_file() or EXTRACTED not in netlist.read_text(errors="replace").splitlines():
            raise MeasureError(f"{netlist}: no extracted core")
        value = printed_figures(folder, "post.log").get(LEAK_FIGURE)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{folder}/post.log: no {LEAK_FIGURE}")
        rows.append((sample_number(folder), value))
    return rows


def leak_summary(values):
    """Median, worst (highest), best (lowest) and count of LO leaks in dBc."""
    values = np.asarray(values, dtype=float)
    return {"median": float(np.median(values)), "worst": float(values.max()),
            "best": float(values.min()), "count": len(values)}


def write_csv(path, note, failures, header, rows):
    lines = [f"# {note}"] + [f"# failed: {failure}" for failure in failures] + [header]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet records from a signoff run")
    parser.add_argument("record", choices=["sweep", "ifresponse", "leak"])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "verity_beat"),
                        help="folder of the signoff run")
    parser.add_argument("--build", default=str(ROOT / "build" / "records"), help="folder of the model build")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--samples", type=int, help="mismatch samples the leak record must hold")
    parser.add_argument("--note", required=True, help="first comment line, naming the run")
    arguments = parser.parse_args(argv)
    Path(arguments.build).mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out)

    try:
        if arguments.record == "leak":
            rows = lo_leak(arguments.run, arguments.samples)
            write_csv(out / "lo_leak.csv", arguments.note, [], f"sample,{LEAK_FIGURE}", rows)
            summary = leak_summary([value for _, value in rows])
            print(f"lo_leak_samples = {summary['count']}")
            for name in ("median", "worst", "best"):
                print(f"lo_leak_{name}_dbc = {summary[name]:.2f}")
            return 0
        if arguments.record == "sweep":
            rows, points, failures = sweep(arguments.run, arguments.build)
            write_csv(out / "sweep.csv", arguments.note, failures, "corner,source,input_dbm,if_dbm", rows)
            write_csv(out / "sweep_p1db.csv", arguments.note, failures, "corner,p1db_dbm,pout_dbm", points)
        else:
            rows, failures = ifresponse(arguments.run, arguments.build)
            write_csv(out / "ifresponse.csv", arguments.note, failures, "corner,source,beat_ghz,if_db", rows)
    except (MeasureError, OSError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"records: failed at {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
