# ============================================================================
# test_datasheet_plots.py   readers and plots of the datasheet script
# ============================================================================

import importlib.util
import os
import shutil

import numpy as np
import pytest
from matplotlib import image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location(
    "datasheet_plots", os.path.join(ROOT, "scripts", "datasheet_plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def case(name):
    return os.path.join(CASES, name)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossing_interpolates_rising_and_falling():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    values = np.array([0.0, 1.8, 1.8, 0.0])
    assert plots.crossing(time, values, 0.9, True) == pytest.approx(5.0)
    assert plots.crossing(time, values, 0.9, False) == pytest.approx(25.0)
    assert plots.crossing(time, values, 0.45, True) == pytest.approx(2.5)


def test_crossing_starts_after_the_given_time():
    time = np.arange(6.0)
    values = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert plots.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert plots.crossing(time, values, 0.5, True, after=1.0) == pytest.approx(3.5)


def test_crossing_without_edge_fails():
    time = np.arange(4.0)
    with pytest.raises(plots.PlotError, match="falling"):
        plots.crossing(time, np.array([0.0, 0.5, 1.0, 1.5]), 0.7, False)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_columns_known_values():
    table = plots.read_columns(case("datasheet_retention.txt"), "time")
    assert table["time"][3] == pytest.approx(30e-9)
    assert table["v(rdy)"][3] == 0.0
    assert table["v(xdut.xbank_vvdd)"][4] == pytest.approx(1.2)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(a) time\n0 0\n1 1\n", "header starts"),
    ("time v(a)\n0 0\n1\n", "1 fields"),
    ("time v(a)\n0 0\n1 nan\n", "not finite"),
    ("time v(a)\n0 0\n1 x\n", "could not convert"),
    ("time v(a)\n0 0\n", "fewer than two"),
])
def test_read_columns_garbled_fails(tmp_path, text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_columns(write(tmp_path, "w.txt", text), "time")


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_columns(str(tmp_path / "none.txt"), "time")


# ----------------------------------------------------------------------------
# Retention waveform
# ----------------------------------------------------------------------------

def test_retention_plot_finds_the_sequence_edges(tmp_path):
    png = str(tmp_path / "retention.png")
    edges = plots.plot_retention(case("datasheet_retention.txt"), png, "case")
    assert edges["ret_rise_ns"] == pytest.approx(15.0)
    assert edges["rdy_fall_ns"] == pytest.approx(25.0)
    assert edges["ret_fall_ns"] == pytest.approx(305.0)
    assert edges["rdy_rise_ns"] == pytest.approx(345.0)
    assert image.imread(png).shape[1] == 800
    assert os.path.getsize(png) < 100 * 1024


def test_retention_plot_without_rdy_fails(tmp_path):
    lines = open(case("datasheet_retention.txt")).read().splitlines()
    dropped = "\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in lines)
    path = write(tmp_path, "no_rdy.txt", dropped + "\n")
    with pytest.raises(plots.PlotError, match=r"no column v\(rdy\)"):
        plots.plot_retention(path, str(tmp_path / "r.png"), "case")


# ----------------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------------

def test_butterfly_plot_draws_both_modes(tmp_path):
    table = plots.read_columns(case("datasheet_butterfly.txt"), "v-sweep")
    assert table["read_q_out"][-1] == pytest.approx(0.3)
    tables = {"tt": (table, "case"), "sf_cold": (table, "case")}
    for mode in plots.BUTTERFLY_MODES:
        png = str(tmp_path / f"{mode}.png")
        plots.plot_butterfly(tables, mode, png, "case")
        assert image.imread(png).shape[1] == 800


def test_butterfly_missing_column_fails(tmp_path):
    text = open(case("datasheet_butterfly.txt")).read().replace("read_qb_out", "read_qb_x")
    table = plots.read_columns(write(tmp_path, "b.txt", text), "v-sweep")
    with pytest.raises(plots.PlotError, match="read_qb_out"):
        plots.plot_butterfly({"tt": (table, "b.txt")}, "read", str(tmp_path / "b.png"), "case")


# ----------------------------------------------------------------------------
# Leakage against temperature
# ----------------------------------------------------------------------------

def test_read_leakage_sorts_each_corner_by_temperature():
    corners = plots.read_leakage(case("datasheet_leakage.csv"))
    assert sorted(corners) == ["ff_hot", "tt"]
    assert list(corners["ff_hot"]["temp_c"]) == [0, 27, 70]
    assert list(corners["ff_hot"]["total_na"]) == [0.42, 2.10, 12.5]
    assert list(corners["tt"]["vret_na"]) == [0.030, 0.056, 0.760]
    assert list(corners["tt"]["vdda_na"]) == [0.001, 0.004, 0.040]


def test_leakage_plot_is_small(tmp_path):
    png = str(tmp_path / "leakage.png")
    plots.plot_leakage(case("datasheet_leakage.csv"), png)
    assert image.imread(png).shape[1] == 800
    assert os.path.getsize(png) < 100 * 1024


def test_read_leakage_garbled_fails():
    with pytest.raises(plots.PlotError, match=":3:"):
        plots.read_leakage(case("datasheet_leakage_garbled.csv"))


@pytest.mark.parametrize("text, message", [
    ("corner,temp_c,vdda_na,total_na\ntt,0,1,1\n", "no column vret_na"),
    ("corner,temp_c,vdda_na,vret_na,total_na\n", "no data rows"),
    ("corner,temp_c,vdda_na,vret_na,total_na\ntt,0,1,1,2\ntt,85,1,1,2\n", "outside 0 to 70"),
    ("corner,temp_c,vdda_na,vret_na,total_na\ntt,0,1,1,2\ntt,70,1,1,0\n", "not positive"),
    ("corner,temp_c,vdda_na,vret_na,total_na\ntt,0,1,1,2\n", "single temperature"),
    ("corner,temp_c,vdda_na,vret_na,total_na\ntt,0,1,1,2\ntt,0,1,1,3\n", "repeats"),
    ("corner,temp_c,vdda_na,vret_na,total_na\n,0,1,1,2\n", "no corner"),
    ("corner,temp_c,vdda_na,vret_na,total_na\ntt,0,1,1\n", ":2:"),
])
def test_read_leakage_bad_input_fails(tmp_path, text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_leakage(write(tmp_path, "l.csv", text))


def corner_tables(tmp_path, corners):
    """One model_temperature table a corner, cut from the case file."""
    with open(case("datasheet_leakage.csv")) as handle:
        header, *rows = handle.read().splitlines()
    for corner in corners:
        folder = tmp_path / "build" / "datasheet" / "model_temperature" / "spec" / \
            "model_temperature" / corner
        os.makedirs(folder)
        mine = [row for row in rows if row.startswith(corner + ",")] or \
            [f"{corner},0,0.01,0.1,0.11", f"{corner},70,0.1,1.0,1.1"]
        (folder / "leakage_temperature.csv").write_text("\n".join([header] + mine) + "\n")


def test_missing_corner_table_fails_the_run(tmp_path, monkeypatch, capsys):
    corner_tables(tmp_path, [corner for corner in plots.LEAKAGE_CORNERS if corner != "sf_cold"])
    os.makedirs(tmp_path / "doc")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(plots, "ROOT", str(tmp_path))
    assert plots.main(["leakage", "--reuse"]) == 1
    error = capsys.readouterr().err
    assert "leakage_temperature.csv" in error and "sf_cold" in error


def test_leakage_job_joins_the_corner_tables(tmp_path, monkeypatch):
    corner_tables(tmp_path, plots.LEAKAGE_CORNERS)
    os.makedirs(tmp_path / "doc")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(plots, "ROOT", str(tmp_path))
    assert plots.main(["leakage", "--reuse"]) == 0
    joined = (tmp_path / "build" / "datasheet" / "leakage_temperature.csv").read_text().splitlines()
    assert joined[0] == "corner,temp_c,vdda_na,vret_na,total_na"
    assert sum(line.startswith("corner") for line in joined) == 1
    assert len(joined) == 1 + 3 + 3 + 2 + 2 + 2
    assert (tmp_path / "doc" / "leakage_temperature.png").stat().st_size > 0


def test_unknown_plot_is_refused():
    with pytest.raises(SystemExit):
        plots.main(["bogus"])


def test_read_qsnm_rail_sorts_each_corner_by_rail(tmp_path):
    text = "corner,vret_v,qsnm_mv\ntt,0.40,156.5\ntt,0.30,107.7\nsf_cold,0.30,48.5\nsf_cold,0.25,11.9\n"
    corners = plots.read_qsnm_rail(write(tmp_path, "q.csv", text))
    assert list(corners["tt"]["vret_v"]) == [0.30, 0.40]
    assert list(corners["tt"]["qsnm_mv"]) == [107.7, 156.5]
    assert list(corners["sf_cold"]["qsnm_mv"]) == [11.9, 48.5]


@pytest.mark.parametrize("text, message", [
    ("corner,vret_v\ntt,0.3\n", "no column qsnm_mv"),
    ("corner,vret_v,qsnm_mv\ntt,0.3,50\ntt,0.4,-1\n", "negative"),
    ("corner,vret_v,qsnm_mv\ntt,0.3,50\ntt,1.8,90\n", "outside 0.1 to 0.6"),
    ("corner,vret_v,qsnm_mv\ntt,0.3,50\n", "single rail"),
    ("corner,vret_v,qsnm_mv\ntt,0.3,50\ntt,0.4,x\n", ":3:"),
])
def test_read_qsnm_rail_bad_input_fails(tmp_path, text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_qsnm_rail(write(tmp_path, "q.csv", text))
