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
                                       ("ifresponse", "if_response.png")])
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
