# ============================================================================
# test_model.py   equations and read-outs of the Python model
# ============================================================================

import math

import numpy as np
import pytest

from ulvr import model

CASES = "tests/cases"


# ----------------------------------------------------------------------------
# Retention leakage balance
# ----------------------------------------------------------------------------

def blocks(cell=10e-12, gate=0.0, vdda=300e-12, vvdd=290e-12, switch=5e-12):
    return model.Blocks(cell_vvdd=cell, cell_vret=gate, header_vdda=vdda,
                        header_vvdd=vvdd, switch_own=switch)


def test_balance_known_answer():
    rails = model.retention_leakage(blocks())
    assert rails.vdda == pytest.approx(300e-12)
    assert rails.vret == pytest.approx(256 * 10e-12 + 5e-12 - 290e-12)
    assert rails.total == pytest.approx(300e-12 + 2275e-12)


def test_header_above_load_makes_vret_sink():
    rails = model.retention_leakage(blocks(cell=1e-12, vdda=410e-12, vvdd=400e-12, switch=0.0))
    assert rails.vret == pytest.approx(-144e-12)
    assert rails.total == pytest.approx(410e-12 + 144e-12)


def test_feedback_gate_current_counts_on_vret():
    rails = model.retention_leakage(blocks(gate=1e-12))
    assert rails.vret == pytest.approx(2275e-12 + 256e-12)


def test_error_both_orders():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(-1.2, -1.0) == pytest.approx(20.0)


@pytest.mark.parametrize("transistors", [0.0, math.nan, math.inf])
def test_error_refuses_bad_reference(transistors):
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, transistors)


def test_settled_rule():
    assert model.settled(1.0, 1.019)
    assert model.settled(1.019, 1.0)
    assert not model.settled(1.0, 1.03)
    assert not model.settled(1.03, 1.0)


# ----------------------------------------------------------------------------
# Butterfly margin
# ----------------------------------------------------------------------------

def steep(x, trip, supply=1.0, width=0.002):
    return supply * np.clip((trip + width / 2 - x) / width, 0.0, 1.0)


@pytest.mark.parametrize("left_trip, right_trip, expected", [
    (0.4, 0.5, 0.4),    # upper-left lobe is the smaller
    (0.6, 0.5, 0.4),    # lower-right lobe is the smaller
    (0.3, 0.3, 0.3),
    (0.5, 0.5, 0.5),
])
def test_butterfly_of_ideal_inverters(left_trip, right_trip, expected):
    x = np.linspace(0.0, 1.0, 2001)
    snm = model.butterfly_snm(x, steep(x, left_trip), steep(x, right_trip))
    assert snm == pytest.approx(expected, abs=0.005)


def test_butterfly_scales_with_supply():
    x = np.linspace(0.0, 0.4, 2001)
    snm = model.butterfly_snm(x, steep(x, 0.2, 0.4), steep(x, 0.15, 0.4))
    assert snm == pytest.approx(0.15, abs=0.003)


def test_butterfly_of_a_monostable_cell_fails():
    x = np.linspace(0.0, 1.0, 201)
    with pytest.raises(model.ModelError):
        model.butterfly_snm(x, 0.5 * np.ones_like(x), 0.2 * np.ones_like(x))


@pytest.mark.parametrize("change", ["short", "nan", "backwards"])
def test_butterfly_refuses_garbled_curves(change):
    x = np.linspace(0.0, 1.0, 201)
    left, right = steep(x, 0.5), steep(x, 0.5)
    if change == "short":
        left = left[:-1]
    elif change == "nan":
        left[10] = math.nan
    else:
        x = x[::-1]
    with pytest.raises(model.ModelError):
        model.butterfly_snm(x, left, right)


def test_butterfly_file_read(tmp_path):
    x = np.linspace(0.0, 1.0, 101)
    columns = [x, 0.38 * x, steep(0.38 * x, 0.19, 0.38), 0.38 * x, steep(0.38 * x, 0.17, 0.38),
               1.62 * x, steep(1.62 * x, 0.7, 1.62), 1.62 * x, steep(1.62 * x, 0.8, 1.62)]
    path = tmp_path / "butterfly.txt"
    header = "v-sweep " + " ".join(model.BUTTERFLY_COLUMNS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    margins = model.margins_from(model.read_butterfly(path))
    assert margins["ret"] == pytest.approx(0.17, abs=0.005)
    assert margins["read"] == pytest.approx(0.7, abs=0.02)


def test_butterfly_file_garbled_or_missing(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("v-sweep ret_qb_in ret_q_out\n0 0 0.38\n0.5 0.19 0.1\n1 0.38 0\n")
    with pytest.raises(model.ModelError):
        model.read_butterfly(path)
    with pytest.raises(model.ModelError):
        model.read_butterfly(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------------

def stages(current):
    return model.Stages(clock_to_wordline=1e-9, clock_to_sense=2e-9, sense_to_output=0.5e-9,
                        bitline_farads=20e-15, read_amperes=current, split_volts=0.12)


def test_split_time_known_answer():
    assert model.bitline_split_time(stages(10e-6)) == pytest.approx(0.24e-9)


def test_access_follows_the_sense_chain():
    assert model.access_time(stages(10e-6)) == pytest.approx(2.5e-9)


def test_access_follows_a_slow_split():
    assert model.access_time(stages(1e-6)) == pytest.approx(1e-9 + 2.4e-9 + 0.5e-9)


# ----------------------------------------------------------------------------
# Read-outs
# ----------------------------------------------------------------------------

def test_printed_values():
    text = "header line\ncell_one = 1.5e-14\n  header_vdda  =  -2.0e-11 \n"
    values = model.printed_values(text, ("cell_one", "header_vdda"))
    assert values == {"cell_one": 1.5e-14, "header_vdda": -2.0e-11}


@pytest.mark.parametrize("text", ["cell_one = 1e-14\n", "cell_one = 1e-14\nheader_vdda = abc\n",
                                  "cell_one = 1e-14\nheader_vdda = nan\n"])
def test_printed_values_missing_or_garbled(text):
    with pytest.raises(model.ModelError):
        model.printed_values(text, ("cell_one", "header_vdda"))


def test_log_errors_fail():
    with pytest.raises(model.ModelError):
        model.check_log("Error: no such vector v(x)\n")
    with pytest.raises(model.ModelError):
        model.check_log("doAnalyses: TRAN:  Timestep too small\n")
    model.check_log("Note: Simulation executed from .control section\n")


def test_core_initial_follows_the_checkerboard():
    states = {1: {"q": 0.4, "qb": 0.0, "nl": 0.39, "nr": 0.0},
              0: {"q": 0.0, "qb": 0.4, "nl": 0.0, "nr": 0.39}}
    lines = model.core_initial(states).splitlines()
    sources = {line.split()[1]: line.split()[3] for line in lines if line.startswith("vpreset_")
               and not line.startswith("vpreset_hold")}
    switches = {line.split()[1]: line.split()[2] for line in lines if line.startswith("spreset")}
    assert len(switches) == 1024
    # row 0 holds 0x5555, so bit 0 stores 1 and bit 1 stores 0
    assert sources[switches["xdut.xarray_xr0c0_q"]] == "0.4"
    assert sources[switches["xdut.xarray_xr0c0_nl"]] == "0.39"
    assert switches["xdut.xarray_xr0c1_q"] == "0"
    assert sources[switches["xdut.xarray_xr1c0_qb"]] == "0.4"
    assert sources[switches["xdut.xarray_xr1c0_nr"]] == "0.39"


def test_rail_sweep_needs_the_rail_parameter(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "butterfly.sp").write_text("title\n.param vread = 1.62\n.end\n")
    with pytest.raises(model.ModelError, match="vhold"):
        model.run_margins(str(tmp_path), "header.spice", "cells.spice", str(tmp_path), hold=0.3)
