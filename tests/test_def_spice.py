# ============================================================================
# test_def_spice.py   routed DEF to SPICE writer
# ============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "def_spice_small.def")
CELLS = os.path.join(CASES, "def_spice_cells.spice")

spec = importlib.util.spec_from_file_location("def_spice", os.path.join(ROOT, "scripts", "def_spice.py"))
def_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(def_spice)


def small():
    with open(SMALL) as handle:
        return handle.read()


def convert(text):
    return def_spice.to_spice(text, def_spice.read_subckt_ports(CELLS))


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1
    return lines[0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ports_in_bit_order_then_supplies():
    text, _ = convert(small())
    assert ".subckt toy A CLK Y0 Y1 VDD VSS" in text.splitlines()


def test_pins_follow_the_kit_order():
    text, _ = convert(small())
    assert instance(text, "xstage1") == ["xstage1", "A", "VSS", "VSS", "VDD", "VDD", "Y0",
                                           "sky130_fd_sc_hd__inv_1"]
    assert instance(text, "xhold") == ["xhold", "CLK", "Y0", "one", "VSS", "VSS", "VDD", "VDD", "Y1",
                                       "sky130_fd_sc_hd__dfrtp_1"]


def test_a_net_takes_the_name_of_its_pin():
    text, _ = convert(small())
    assert "hold_q" not in text
    assert instance(text, "xhold")[-2] == "Y1"


def test_taps_fillers_and_open_outputs_are_kept():
    text, counts = convert(small())
    assert counts == {"sky130_fd_sc_hd__tapvpwrvgnd_1": 1, "sky130_fd_sc_hd__inv_1": 1,
                      "sky130_fd_sc_hd__dfrtp_1": 1, "sky130_fd_sc_hd__conb_1": 1,
                      "sky130_fd_sc_hd__fill_1": 1}
    assert instance(text, "xTAP_0") == ["xTAP_0", "VSS", "VDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert instance(text, "xtie")[5:7] == ["one", "open_4_lo"]


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("COMPONENTS 5 ;", "COMPONENTS 6 ;"), "declares 6"),
    (lambda text: text.replace("NETS 5 ;", "NETSS 5 ;").replace("END NETS", "END NETSS"), "no NETS"),
    (lambda text: text.replace("DESIGN toy ;", ""), "no DESIGN"),
    (lambda text: text.replace("sky130_fd_sc_hd__conb_1 +", "sky130_fd_sc_hd__conb_9 +"), "no kit subcircuit"),
    (lambda text: text.replace("( hold CLK )", "( hold CLK ) ( ghost A )"), "not placed"),
    (lambda text: text.replace("( tie HI )", "( tie HI ) ( stage\\[1\\] A )"), "on nets"),
    (lambda text: text.replace("USE GROUND", "USE SIGNAL"), "supply pins"),
    (lambda text: text.replace("( PIN CLK )", "( PIN CLK ) ( PIN A )"), "reaches pins"),
])
def test_garbled_def_fails(edit, message):
    with pytest.raises(def_spice.DefSpiceError, match=message):
        convert(edit(small()))


def test_missing_def_fails(tmp_path):
    assert def_spice.main([str(tmp_path / "none.def"), "-o", str(tmp_path / "out.spice"),
                           "--cells", CELLS]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_cell_file_without_subckt_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(def_spice.DefSpiceError):
        def_spice.read_subckt_ports(str(empty))


def test_command_line_writes_file(tmp_path):
    out = tmp_path / "toy.spice"
    assert def_spice.main([SMALL, "-o", str(out), "--cells", CELLS]) == 0
    assert out.read_text().startswith("* ====")
