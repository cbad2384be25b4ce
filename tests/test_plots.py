# ----------------------------------------------------------------------------
# test_plots.py  records and PNGs of tools/plots.py
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest
from PIL import Image

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import plots
from plots import PlotError

CASES = TESTS / "cases"
RECORD = CASES / "plots_record"


def run(capsys, *arguments):
    status = plots.main([str(argument) for argument in arguments])
    return status, capsys.readouterr().err


# ----------------------------------------------------------------------------
# PNGs from the case records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, png", [("s11", "s11.png"), ("sweep", "if_output.png"),
                                       ("ifresponse", "if_response.png"), ("gain", "gain_vgc.png"),
                                       ("band", "lna_band.png"), ("safe", "safe_input.png")])
def test_png_is_small_and_names_its_source(case_dir, capsys, name, png):
    status, error = run(capsys, "png", name, "--source", RECORD, "--out", case_dir)
    assert status == 0, error

    path = case_dir / png
    assert 0 < path.stat().st_size < 300_000
    image = Image.open(path)
    assert image.size == (640, 400)
    assert image.info["Software"] == "tools/plots.py"
    assert "tests/cases/plots_record/" in image.info["Source"]
    assert "test case" in image.info["Source"]


def test_missing_csv_fails(case_dir, capsys):
    status, error = run(capsys, "png", "s11", "--source", case_dir, "--out", case_dir)
    assert status == 1
    assert "s11.csv: no such file" in error
    assert not (case_dir / "s11.png").exists()


def test_garbled_value_fails_with_file_and_line(case_dir, capsys):
    status, error = run(capsys, "png", "s11", "--source", CASES / "plots_garbled", "--out", case_dir)
    assert status == 1
    assert "plots_garbled/s11.csv:5: s11_db '-0.7.32' is not a number" in error
    assert not (case_dir / "s11.png").exists()


def test_missing_column_fails(case_dir, capsys):
    status, error = run(capsys, "png", "s11", "--source", CASES / "plots_no_column", "--out", case_dir)
    assert status == 1
    assert "plots_no_column/s11.csv:2: no column s11_db" in error


def test_corner_without_p1db_fails(case_dir, capsys):
    for name in ("sweep.csv", "sweep_p1db.csv"):
        shutil.copy(RECORD / name, case_dir / name)
    p1db = case_dir / "sweep_p1db.csv"
    p1db.write_text("".join(line for line in p1db.read_text().splitlines(True) if "slow_hot" not in line))

    status, error = run(capsys, "png", "sweep", "--source", case_dir, "--out", case_dir)
    assert status == 1
    assert "no P1dB for slow_hot" in error


def test_record_without_origin_fails(case_dir):
    (case_dir / "s11.csv").write_text("corner,freq_ghz,s11_db\ntypical,60,-10\ntypical,61,-12\n")
    with pytest.raises(PlotError, match="no comment naming the run"):
        plots.plot_s11(case_dir, case_dir)


# ----------------------------------------------------------------------------
# Square-law line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_square_law_line_starts_at_lowest_input(order):
    inputs = [-40.0, -30.0, -20.0][::order]
    outputs = [-75.0, -56.0, -41.0][::order]
    ends, levels = plots.square_law_line(inputs, outputs)
    assert ends == [-40.0, -20.0]
    assert levels == [-75.0, -35.0]


# ----------------------------------------------------------------------------
# S11 record
# ----------------------------------------------------------------------------

def write_curve(folder, text):
    folder.mkdir()
    (folder / "s11_curve.dat").write_text(text)


def test_s11_record_in_ghz_with_its_sign(case_dir):
    write_curve(case_dir / "typical", " 5.8e10 -7.25 \n 6.1e10 -26.5 \n")
    write_curve(case_dir / "fast_hot", " 5.8e10 -12.0 \n 6.4e10 -3.5 \n")
    out = plots.write_s11_csv([case_dir / "typical", case_dir / "fast_hot"], case_dir / "s11.csv",
                              "made by a test")
    assert out.read_text().splitlines() == [
        "# made by a test",
        "corner,freq_ghz,s11_db",
        "typical,58.0000,-7.2500",
        "typical,61.0000,-26.5000",
        "fast_hot,58.0000,-12.0000",
        "fast_hot,64.0000,-3.5000",
    ]


def test_s11_record_garbled_curve_fails_with_line(case_dir):
    write_curve(case_dir / "typical", " 5.8e10 -7.25 \n 6.1e10 nonsense \n")
    with pytest.raises(PlotError, match=r"typical/s11_curve.dat:2: not a row of numbers"):
        plots.write_s11_csv([case_dir / "typical"], case_dir / "s11.csv", "made by a test")


def test_s11_record_missing_curve_fails(case_dir, capsys):
    (case_dir / "typical").mkdir()
    status, error = run(capsys, "s11csv", case_dir / "typical", "--out", case_dir / "s11.csv",
                        "--note", "made by a test")
    assert status == 1
    assert "typical/s11_curve.dat: no such file" in error
    assert not (case_dir / "s11.csv").exists()


# ----------------------------------------------------------------------------
# Receiver record
# ----------------------------------------------------------------------------

def write_rx_folder(folder, s11_rows, sp_rows):
    folder.mkdir()
    (folder / "rx_s11_curve.dat").write_text("".join(f" {f:.6e} {s11:.6e} \n" for f, s11 in s11_rows))
    text = ""
    for frequency, *values in sp_rows:
        text += "".join(f" {frequency:.6e} {value:.6e}" for value in values) + " \n"
    (folder / "lna_sp.dat").write_text(text)


def test_rx_record_takes_s21_and_the_band(case_dir):
    # lna_sp.dat holds s21, s11, s22 and mu; only s21 from 50 to 70 GHz goes in
    write_rx_folder(case_dir / "typical", [(50e9, -4.0), (61e9, -21.5), (70e9, -6.0)],
                    [(40e9, 20.0, -1.0, -2.0, 1.2), (55e9, 28.5, -9.0, -8.0, 1.1), (65e9, 31.0, -7.0, -6.0, 1.3)])
    write_rx_folder(case_dir / "slow_hot", [(58e9, -12.0), (64e9, -11.0)],
                    [(58e9, 22.0, -3.0, -4.0, 1.1), (64e9, 24.5, -5.0, -6.0, 1.2)])
    out = plots.write_rx_csv([case_dir / "typical", case_dir / "slow_hot"], case_dir / "rx_sparams.csv",
                             "made by a test")
    assert out.read_text().splitlines() == [
        "# made by a test",
        "corner,curve,freq_ghz,db",
        "typical,rx_s11,50.0000,-4.0000",
        "typical,rx_s11,61.0000,-21.5000",
        "typical,rx_s11,70.0000,-6.0000",
        "typical,lna_s21,55.0000,28.5000",
        "typical,lna_s21,65.0000,31.0000",
        "slow_hot,rx_s11,58.0000,-12.0000",
        "slow_hot,rx_s11,64.0000,-11.0000",
        "slow_hot,lna_s21,58.0000,22.0000",
        "slow_hot,lna_s21,64.0000,24.5000",
    ]


def test_rx_record_missing_curve_fails(case_dir, capsys):
    write_rx_folder(case_dir / "typical", [(58e9, -12.0), (64e9, -11.0)],
                    [(58e9, 22.0, -3.0, -4.0, 1.1), (64e9, 24.5, -5.0, -6.0, 1.2)])
    (case_dir / "typical" / "lna_sp.dat").unlink()
    status, error = run(capsys, "rxcsv", case_dir / "typical", "--out", case_dir / "rx_sparams.csv",
                        "--note", "made by a test")
    assert status == 1
    assert "typical/lna_sp.dat: no such file" in error
    assert not (case_dir / "rx_sparams.csv").exists()


def test_rx_record_wrong_column_count_fails(case_dir):
    # an S-parameter file with three vectors in place of four
    write_rx_folder(case_dir / "typical", [(58e9, -12.0), (64e9, -11.0)],
                    [(58e9, 22.0, -3.0, -4.0), (64e9, 24.5, -5.0, -6.0)])
    with pytest.raises(PlotError, match="6 columns, expected 8"):
        plots.write_rx_csv([case_dir / "typical"], case_dir / "rx_sparams.csv", "made by a test")


def test_rx_png_is_small_and_names_its_source(case_dir, capsys):
    status, error = run(capsys, "png", "rx", "--source", RECORD, "--out", case_dir)
    assert status == 0, error
    image = Image.open(case_dir / "rx_sparams.png")
    assert image.size == (640, 400)
    assert "tests/cases/plots_record/rx_sparams.csv" in image.info["Source"]


def test_rx_png_corner_without_gain_fails(case_dir, capsys):
    record = (RECORD / "rx_sparams.csv").read_text().splitlines(True)
    (case_dir / "rx_sparams.csv").write_text(
        "".join(line for line in record if not line.startswith("slow_hot,lna_s21")))
    status, error = run(capsys, "png", "rx", "--source", case_dir, "--out", case_dir)
    assert status == 1
    assert "slow_hot has no lna_s21 curve" in error


# ----------------------------------------------------------------------------
# Gain-control records
# ----------------------------------------------------------------------------

def write_lna_run(folder, law):
    """The lna bench's per-setting files: S21 law(setting) flat in frequency, mu 1.2, vgc a tenth of 1.5 V a step."""
    import numpy as np
    wide = np.linspace(1e9, 120e9, 120)
    band = np.linspace(50e9, 70e9, 81)
    folder.mkdir(parents=True, exist_ok=True)
    for setting in range(11):
        columns = [wide, np.full_like(wide, law(setting)), wide, np.full_like(wide, 1.2),
                   wide, np.full_like(wide, 0.15 * setting)]
        np.savetxt(folder / f"lna_vgc{setting}.dat", np.column_stack(columns), fmt="% .10e")
    for setting in (0, 5, 10):
        np.savetxt(folder / f"lna_band_vgc{setting}.dat", np.column_stack([band, np.full_like(band, law(setting))]),
                   fmt="% .10e")


def test_gain_records_hold_every_setting_in_volts(case_dir, capsys):
    write_lna_run(case_dir / "typical", lambda setting: 3.0 * setting - 5.0)
    write_lna_run(case_dir / "slow_hot", lambda setting: 2.0 * setting)
    status, error = run(capsys, "gaincsv", case_dir / "typical", case_dir / "slow_hot", "--out", case_dir,
                        "--note", "test case")
    assert status == 0, error
    law = (case_dir / "gain_vgc.csv").read_text().splitlines()
    assert law[:2] == ["# test case", "corner,vgc_v,s21_db"]
    assert "typical,0.0000,-5.0000" in law and "typical,1.5000,25.0000" in law
    assert "slow_hot,0.7500,10.0000" in law
    band = (case_dir / "lna_band.csv").read_text().splitlines()
    assert "typical,vcc/2,50.0000,10.0000" in band
    assert "slow_hot,0,70.0000,0.0000" in band


def test_gain_record_with_a_setting_missing_fails(case_dir, capsys):
    write_lna_run(case_dir / "typical", lambda setting: 3.0 * setting)
    (case_dir / "typical" / "lna_vgc7.dat").unlink()
    status, error = run(capsys, "gaincsv", case_dir / "typical", "--out", case_dir, "--note", "test case")
    assert status == 1
    assert "lna_vgc7.dat" in error


def test_safe_record_with_a_bad_flag_fails(case_dir, capsys):
    text = (RECORD / "safeinput.csv").read_text().replace("0.6,15,-18.1,1", "0.6,15,-18.1,2")
    (case_dir / "safeinput.csv").write_text(text)
    status, error = run(capsys, "png", "safe", "--source", case_dir, "--out", case_dir)
    assert status == 1
    assert "neither 0 nor 1" in error
