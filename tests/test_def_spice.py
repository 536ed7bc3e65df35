# ============================================================================
# test_def_spice.py   routed DEF to SPICE writer
# ============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "tests", "cases", "gate_spice_cells.spice")

spec = importlib.util.spec_from_file_location("def_spice", os.path.join(ROOT, "scripts", "def_spice.py"))
def_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(def_spice)

# Two inverters in a chain; the output pin sits on a net named after the
# driver's alias, as the flow writes an assign.
SMALL = """
VERSION 5.8 ;
DESIGN toy ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - first sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - second sky130_fd_sc_hd__inv_1 + PLACED ( 2000 0 ) N ;
END COMPONENTS
PINS 4 ;
    - IN + NET IN + DIRECTION INPUT + USE SIGNAL ;
    - OUT + NET OUT2 + DIRECTION OUTPUT + USE SIGNAL ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
END PINS
NETS 3 ;
    - IN ( PIN IN ) ( first A ) + USE SIGNAL ;
    - mid ( first Y ) ( second A ) + USE SIGNAL ;
    - OUT2 ( second Y ) ( PIN OUT ) + USE SIGNAL
      + ROUTED met1 ( 100 200 ) ( 300 * ) ;
END NETS
END DESIGN
"""


def cell_ports():
    return def_spice.read_subckt_ports(CELLS)


def test_pin_names_its_net():
    text, counts = def_spice.to_spice(SMALL, cell_ports())
    lines = text.splitlines()
    assert ".subckt toy IN OUT VDD VSS" in lines
    assert "xfirst IN VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1" in lines
    assert "xsecond mid VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1" in lines
    assert counts == {"sky130_fd_sc_hd__inv_1": 2}


def test_two_pins_on_one_net_fail():
    text = SMALL.replace("( second Y ) ( PIN OUT )", "( second Y ) ( PIN OUT ) ( PIN IN )")
    with pytest.raises(def_spice.DefSpiceError, match="reaches pins"):
        def_spice.to_spice(text, cell_ports())
