#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the recorded CSVs
# ----------------------------------------------------------------------------
import argparse
import math
import sys
import textwrap
from pathlib import Path

import ifmeas
import lnameas

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Figure settings
# ----------------------------------------------------------------------------

GENERATOR     = "tools/plots.py"
SIZE          = (6.4, 4.0)    # inches
DPI           = 100
MAX_BYTES     = 300_000
S11_LIMIT     = -6.0          # dB
RX_S11_LIMIT  = -10.0         # dB, at rf_in, 50 ohm
RX_RANGE      = (50.0, 70.0)  # GHz
RX_CURVES     = ("rx_s11", "lna_s21")
BAND          = (58.0, 64.0)  # GHz
IF_LIMIT      = -3.0          # dB
BEAT_RANGE    = (0.1, 4.0)    # GHz
BEAT_TICKS    = [0.1, 0.2, 0.5, 1, 2, 4]
SQUARE_LAW    = 2.0           # dB/dB
SOURCES       = ("transistor", "model")
CORNER_COLORS = {"typical": "tab:green", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
SPARE_COLORS  = ["tab:purple", "tab:brown", "tab:pink", "tab:gray", "tab:olive", "tab:cyan"]


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path, columns, numbers):
    """The origin comment and the rows of a CSV, each row a dict of the named columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    origin = None
    header = None
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if origin is None and header is None:
                origin = text.lstrip("#").strip()
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            header = fields
            missing = [column for column in columns if column not in header]
            if missing:
                raise PlotError(f"{path}:{number}: no column {', '.join(missing)}")
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
        row = {}
        for column in columns:
            value = fields[header.index(column)]
            if column in numbers:
                try:
                    value = float(value)
                except ValueError:
                    raise PlotError(f"{path}:{number}: {column} '{value}' is not a number") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path}:{number}: {column} is not finite")
            elif not value:
                raise PlotError(f"{path}:{number}: {column} is empty")
            row[column] = value
        row["line"] = number
        rows.append(row)
    if header is None:
        raise PlotError(f"{path}: no header line")
    if not rows:
        raise PlotError(f"{path}: no rows")
    if not origin:
        raise PlotError(f"{path}: no comment naming the run before the header")
    return origin, rows


def curves(path, rows, key, x, y):
    """Rows grouped by key in order of first appearance, each curve sorted by x."""
    grouped = {}
    for row in rows:
        grouped.setdefault(tuple(row[name] for name in key), []).append(row)
    result = {}
    for group, members in grouped.items():
        members.sort(key=lambda row: row[x])
        if len(members) < 2:
            raise PlotError(f"{path}:{members[0]['line']}: {' '.join(group)} has a single point")
        for before, after in zip(members, members[1:]):
            if after[x] == before[x]:
                raise PlotError(f"{path}:{after['line']}: {' '.join(group)} repeats {x} {after[x]:g}")
        result[group] = ([row[x] for row in members], [row[y] for row in members])
    return result


def square_law_line(inputs, outputs):
    """Ends of the square-law line through the lowest input's point, across the inputs."""
    low = min(range(len(inputs)), key=inputs.__getitem__)
    high = max(range(len(inputs)), key=inputs.__getitem__)
    rise = SQUARE_LAW * (inputs[high] - inputs[low])
    return [inputs[low], inputs[high]], [outputs[low], outputs[low] + rise]


def check_sources(path, rows):
    for row in rows:
        if row["source"] not in SOURCES:
            raise PlotError(f"{path}:{row['line']}: source '{row['source']}' is not one of {', '.join(SOURCES)}")


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------

def corner_colors(corners):
    spare = iter(SPARE_COLORS)
    return {corner: CORNER_COLORS.get(corner) or next(spare, "black") for corner in corners}


def shown_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def save(figure, axes, out, sources):
    """Write the PNG with its generator and sources in a footnote and in its metadata."""
    names = ", ".join(shown_name(path) for path, _ in sources)
    origins = list(dict.fromkeys(origin for _, origin in sources))
    origin = f"{names} ({'; '.join(origins)})"
    note = f"{GENERATOR} from {origin}"
    lines = textwrap.wrap(note, 150)
    for frame in axes if isinstance(axes, (list, tuple)) else [axes]:
        frame.grid(True, which="both", linewidth=0.3)
        frame.legend(fontsize=7, loc="best")
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="dimgray", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.02 + 0.022 * len(lines), 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Software": GENERATOR, "Source": origin})
    plt.close(figure)
    size = out.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{out}: {size} bytes, over {MAX_BYTES}")
    return out


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def corner_traces(path, x, y):
    """Origin, one curve of y against x a corner, and each corner's colour, from a record."""
    origin, rows = read_record(path, ["corner", x, y], {x, y})
    traces = curves(path, rows, ["corner"], x, y)
    return origin, traces, corner_colors([corner for corner, in traces])


def plot_s11(source, out):
    path = Path(source) / "s11.csv"
    origin, traces, colors = corner_traces(path, "freq_ghz", "s11_db")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(*BAND, color="0.9", label=f"band {BAND[0]:g} to {BAND[1]:g} GHz")
    axes.axhline(S11_LIMIT, color="black", linestyle="--", linewidth=1, label=f"limit, {S11_LIMIT:g} dB")
    for (corner,), (frequency, s11) in traces.items():
        axes.plot(frequency, s11, color=colors[corner], linewidth=1.2, label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Differential input reflection", fontsize=10)
    return save(figure, axes, Path(out) / "s11.png", [(path, origin)])


def plot_sweep(source, out):
    path = Path(source) / "sweep.csv"
    origin, rows = read_record(path, ["corner", "source", "input_dbm", "if_dbm"], {"input_dbm", "if_dbm"})
    check_sources(path, rows)
    traces = curves(path, rows, ["corner", "source"], "input_dbm", "if_dbm")
    p1db_path = Path(source) / "sweep_p1db.csv"
    p1db_origin, p1db_rows = read_record(p1db_path, ["corner", "p1db_dbm", "pout_dbm"], {"p1db_dbm", "pout_dbm"})

    corners = list(dict.fromkeys(corner for corner, _ in traces))
    points = {}
    for row in p1db_rows:
        if row["corner"] in points:
            raise PlotError(f"{p1db_path}:{row['line']}: a second P1dB for {row['corner']}")
        if (row["corner"], "transistor") not in traces:
            raise PlotError(f"{p1db_path}:{row['line']}: {row['corner']} has no transistor curve in {path}")
        points[row["corner"]] = (row["p1db_dbm"], row["pout_dbm"])
    for corner in corners:
        if (corner, "transistor") not in traces:
            raise PlotError(f"{path}: {corner} has no transistor curve")
        if corner not in points:
            raise PlotError(f"{p1db_path}: no P1dB for {corner}")
    colors = corner_colors(corners)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        color = colors[corner]
        inputs, outputs = traces[(corner, "transistor")]
        axes.plot(inputs, outputs, color=color, marker="o", markersize=3, linewidth=1.2,
                  label=f"{corner}, transistors")
        if (corner, "model") in traces:
            model_inputs, model_outputs = traces[(corner, "model")]
            axes.plot(model_inputs, model_outputs, color=color, linestyle="--", linewidth=1,
                      label=f"{corner}, model")

        axes.plot(*square_law_line(inputs, outputs), color=color, linestyle=":", linewidth=1)
        axes.plot(*points[corner], color=color, marker="D", markersize=6, markerfacecolor="none",
                  linestyle="none")
    axes.plot([], [], color="black", linestyle=":", linewidth=1, label="square law, 2 dB/dB")
    axes.plot([], [], color="black", marker="D", markerfacecolor="none", linestyle="none", label="P1dB")
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel("IF output power (dBm)")
    axes.set_title("IF output against input power", fontsize=10)
    return save(figure, axes, Path(out) / "if_output.png", [(path, origin), (p1db_path, p1db_origin)])


def plot_ifresponse(source, out):
    path = Path(source) / "ifresponse.csv"
    origin, rows = read_record(path, ["corner", "source", "beat_ghz", "if_db"], {"beat_ghz", "if_db"})
    check_sources(path, rows)
    for row in rows:
        if row["beat_ghz"] <= 0:
            raise PlotError(f"{path}:{row['line']}: beat_ghz {row['beat_ghz']:g} is not positive")
    traces = curves(path, rows, ["corner", "source"], "beat_ghz", "if_db")
    colors = corner_colors(list(dict.fromkeys(corner for corner, _ in traces)))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhline(IF_LIMIT, color="black", linestyle="--", linewidth=1, label=f"{IF_LIMIT:g} dB")
    for (corner, kind), (beat, response) in traces.items():
        if kind == "transistor":
            axes.plot(beat, response, color=colors[corner], marker="o", markersize=3, linewidth=1.2,
                      label=f"{corner}, transistors")
        else:
            axes.plot(beat, response, color=colors[corner], linestyle="--", linewidth=1,
                      label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xlim(*BEAT_RANGE)
    axes.set_xticks(BEAT_TICKS, [f"{tick:g}" for tick in BEAT_TICKS])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Beat frequency (GHz)")
    axes.set_ylabel("IF response (dB)")
    axes.set_title("IF response against beat frequency", fontsize=10)
    return save(figure, axes, Path(out) / "if_response.png", [(path, origin)])


def plot_rx(source, out):
    path = Path(source) / "rx_sparams.csv"
    origin, rows = read_record(path, ["corner", "curve", "freq_ghz", "db"], {"freq_ghz", "db"})
    for row in rows:
        if row["curve"] not in RX_CURVES:
            raise PlotError(f"{path}:{row['line']}: curve '{row['curve']}' is not one of {', '.join(RX_CURVES)}")
    traces = curves(path, rows, ["corner", "curve"], "freq_ghz", "db")
    corners = list(dict.fromkeys(corner for corner, _ in traces))
    for corner in corners:
        for curve in RX_CURVES:
            if (corner, curve) not in traces:
                raise PlotError(f"{path}: {corner} has no {curve} curve")
    colors = corner_colors(corners)

    figure, (match, gain) = plt.subplots(1, 2, figsize=SIZE)
    for frame in (match, gain):
        frame.axvspan(*BAND, color="0.9")
        frame.set_xlim(*RX_RANGE)
        frame.set_xlabel("Frequency (GHz)")
    match.axhline(RX_S11_LIMIT, color="black", linestyle="--", linewidth=1, label=f"{RX_S11_LIMIT:g} dB")
    for corner in corners:
        match.plot(*traces[(corner, "rx_s11")], color=colors[corner], linewidth=1.2, label=corner)
        gain.plot(*traces[(corner, "lna_s21")], color=colors[corner], linewidth=1.2, label=corner)
    match.set_ylabel("S11 at rf_in (dB)")
    match.set_title("Receiver input reflection", fontsize=9)
    gain.set_ylabel("LNA gain s21 (dB)")
    gain.set_title("LNA gain, 50 ohm ports", fontsize=9)
    return save(figure, [match, gain], Path(out) / "rx_sparams.png", [(path, origin)])


def plot_gain(source, out):
    path = Path(source) / "gain_vgc.csv"
    origin, traces, colors = corner_traces(path, "vgc_v", "s21_db")

    figure, axes = plt.subplots(figsize=SIZE)
    for (corner,), (vgc, s21) in traces.items():
        axes.plot(vgc, s21, color=colors[corner], marker="o", markersize=3, linewidth=1.2, label=corner)
    axes.set_xlabel("vgc (V)")
    axes.set_ylabel("LNA S21 at 61 GHz (dB)")
    axes.set_title("LNA gain against vgc, 50 ohm ports", fontsize=10)
    return save(figure, axes, Path(out) / "gain_vgc.png", [(path, origin)])


def plot_band(source, out, corner="typical"):
    path = Path(source) / "lna_band.csv"
    origin, rows = read_record(path, ["corner", "vgc", "freq_ghz", "s21_db"], {"freq_ghz", "s21_db"})
    traces = curves(path, [row for row in rows if row["corner"] == corner], ["vgc"], "freq_ghz", "s21_db")
    if not traces:
        raise PlotError(f"{path}: no {corner} curves")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(*BAND, color="0.9", label=f"band {BAND[0]:g} to {BAND[1]:g} GHz")
    for (vgc,), (frequency, s21) in traces.items():
        axes.plot(frequency, s21, linewidth=1.2, label=f"vgc = {vgc}")
    axes.set_xlim(*RX_RANGE)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("LNA S21 (dB)")
    axes.set_title(f"LNA gain against frequency, {corner}, 50 ohm ports", fontsize=10)
    return save(figure, axes, Path(out) / "lna_band.png", [(path, origin)])


def plot_safe(source, out):
    path = Path(source) / "safeinput.csv"
    origin, rows = read_record(path, ["vgc_v", "below_db", "safe_dbm", "crossed"],
                               {"vgc_v", "below_db", "safe_dbm", "crossed"})
    for row in rows:
        if row["crossed"] not in (0, 1):
            raise PlotError(f"{path}:{row['line']}: crossed {row['crossed']:g} is neither 0 nor 1")
    rows.sort(key=lambda row: row["vgc_v"])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two settings")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([row["vgc_v"] for row in rows], [row["safe_dbm"] for row in rows], color="tab:orange",
              marker="o", markersize=4, linewidth=1.2, label="largest input, every VCE within 1.5 V")
    above = [row for row in rows if not row["crossed"]]
    if above:
        axes.plot([row["vgc_v"] for row in above], [row["safe_dbm"] for row in above], color="tab:orange",
                  marker="^", markersize=7, linestyle="none", label="safe up to the search's top at least")
    for row in rows:
        axes.annotate(f"-{row['below_db']:.0f} dB", (row["vgc_v"], row["safe_dbm"]), fontsize=6,
                      textcoords="offset points", xytext=(3, -9))
    axes.set_xlabel("vgc (V)")
    axes.set_ylabel("Input per tone at rf_in (dBm)")
    axes.set_title("Largest safe input per tone, fast_hot", fontsize=10)
    return save(figure, axes, Path(out) / "safe_input.png", [(path, origin)])


PLOTS = {"s11": plot_s11, "sweep": plot_sweep, "ifresponse": plot_ifresponse, "rx": plot_rx,
         "gain": plot_gain, "band": plot_band, "safe": plot_safe}


# ----------------------------------------------------------------------------
# S11 record
# ----------------------------------------------------------------------------

def read_s11_curve(path):
    """Frequency (Hz) and S11 (dB) rows of an s11_curve.dat written by the s11 bench."""
    try:
        data = ifmeas.read_columns(path)
    except ifmeas.MeasureError as problem:
        raise PlotError(str(problem)) from None
    if data.shape[1] != 2:
        raise PlotError(f"{path}: {data.shape[1]} columns, expected frequency and S11")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not increase")
    return [tuple(row) for row in data]


def write_s11_csv(folders, out, note):
    """doc/s11.csv from each corner's run folder, the corner named by its folder."""
    lines = [f"# {note}", "corner,freq_ghz,s11_db"]
    for corner, folder in corner_folders(folders):
        for frequency, s11 in read_s11_curve(folder / "s11_curve.dat"):
            lines.append(f"{corner},{frequency / 1e9:.4f},{s11:.4f}")
    return write_lines(out, lines)


def corner_folders(folders):
    """Each run folder with its corner, named by the folder; a corner given twice fails."""
    corners = set()
    for folder in folders:
        folder = Path(folder)
        if folder.name in corners:
            raise PlotError(f"{folder}: corner {folder.name} given twice")
        corners.add(folder.name)
        yield folder.name, folder


def write_lines(out, lines):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ----------------------------------------------------------------------------
# Receiver record
# ----------------------------------------------------------------------------

def read_db_curve(path, columns):
    """Frequency (Hz) and the first dB column of a wrdata file with a scale column per vector."""
    try:
        data = ifmeas.read_columns(path)
    except ifmeas.MeasureError as problem:
        raise PlotError(str(problem)) from None
    if data.shape[1] != 2 * columns:
        raise PlotError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1]


def write_rx_csv(folders, out, note, low=RX_RANGE[0] * 1e9, high=RX_RANGE[1] * 1e9):
    """doc/rx_sparams.csv from the lna bench's run folders, the corner named by its folder.

    rx_s11_curve.dat holds the receiver's S11 at rf_in, and lna_sp.dat the LNA's s21 as its
    first of four vectors (s21, s11, s22 and mu, each after its own frequency column).
    """
    lines = [f"# {note}", "corner,curve,freq_ghz,db"]
    for corner, folder in corner_folders(folders):
        for curve, name, columns in (("rx_s11", "rx_s11_curve.dat", 1), ("lna_s21", "lna_sp.dat", 4)):
            frequency, value = read_db_curve(folder / name, columns)
            inside = (frequency >= low) & (frequency <= high)
            if inside.sum() < 2:
                raise PlotError(f"{folder / name}: fewer than two points from {low:g} to {high:g} Hz")
            for hertz, db in zip(frequency[inside], value[inside]):
                lines.append(f"{corner},{curve},{hertz / 1e9:.4f},{db:.4f}")
    return write_lines(out, lines)


# ----------------------------------------------------------------------------
# Gain-control records
# ----------------------------------------------------------------------------

def write_gain_csv(folders, out, note):
    """doc/gain_vgc.csv, the LNA's S21 at 61 GHz at each vgc setting of the lna bench, every corner."""
    lines = [f"# {note}", "corner,vgc_v,s21_db"]
    for corner, folder in corner_folders(folders):
        for setting in lnameas.SETTINGS:
            try:
                vgc, s21, _ = lnameas.read_setting(folder, setting)
            except ifmeas.MeasureError as problem:
                raise PlotError(str(problem)) from None
            lines.append(f"{corner},{vgc:.4f},{s21:.4f}")
    return write_lines(out, lines)


def write_band_csv(folders, out, note):
    """doc/lna_band.csv, the LNA's S21 against frequency at vgc = vcc, vcc/2 and 0, every corner."""
    lines = [f"# {note}", "corner,vgc,freq_ghz,s21_db"]
    for corner, folder in corner_folders(folders):
        for setting, name in ((10, "vcc"), (5, "vcc/2"), (0, "0")):
            frequency, s21 = read_db_curve(folder / lnameas.BAND_FILE.format(setting), 1)
            lines += [f"{corner},{name},{hertz / 1e9:.4f},{db:.4f}" for hertz, db in zip(frequency, s21)]
    return write_lines(out, lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the recorded CSVs")
    commands = parser.add_subparsers(dest="command", required=True)

    s11csv = commands.add_parser("s11csv", help="write the S11 record from the s11 bench's run folders")
    s11csv.add_argument("folders", nargs="+", help="one run folder a corner, named by its corner")
    s11csv.add_argument("--out", default=str(ROOT / "doc" / "s11.csv"))
    s11csv.add_argument("--note", required=True, help="first comment line, naming the run")

    rxcsv = commands.add_parser("rxcsv", help="write the receiver's S11 and LNA gain record from the lna bench")
    rxcsv.add_argument("folders", nargs="+", help="one run folder a corner, named by its corner")
    rxcsv.add_argument("--out", default=str(ROOT / "doc" / "rx_sparams.csv"))
    rxcsv.add_argument("--note", required=True, help="first comment line, naming the run")

    gaincsv = commands.add_parser("gaincsv", help="write the gain law and band records from the lna bench")
    gaincsv.add_argument("folders", nargs="+", help="one run folder a corner, named by its corner")
    gaincsv.add_argument("--out", default=str(ROOT / "doc"), help="folder of the two CSVs")
    gaincsv.add_argument("--note", required=True, help="first comment line, naming the run")

    png = commands.add_parser("png", help="write PNGs from their CSVs")
    png.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    png.add_argument("--source", default=str(ROOT / "doc"), help="folder of the CSVs")
    png.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "s11csv":
            print(write_s11_csv(arguments.folders, arguments.out, arguments.note))
        elif arguments.command == "rxcsv":
            print(write_rx_csv(arguments.folders, arguments.out, arguments.note))
        elif arguments.command == "gaincsv":
            print(write_gain_csv(arguments.folders, Path(arguments.out) / "gain_vgc.csv", arguments.note))
            print(write_band_csv(arguments.folders, Path(arguments.out) / "lna_band.csv", arguments.note))
        else:
            for name in arguments.plots:
                print(PLOTS[name](arguments.source, arguments.out))
    except (PlotError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
