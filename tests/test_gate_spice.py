# ============================================================================
# test_gate_spice.py   gate netlist to SPICE writer
# ============================================================================

import copy
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "gate_spice_small.json")
CELLS = os.path.join(CASES, "gate_spice_cells.spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

spec = importlib.util.spec_from_file_location("gate_spice", os.path.join(ROOT, "scripts", "gate_spice.py"))
gate_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_spice)


def small():
    with open(SMALL) as handle:
        return json.load(handle)


def instance_line(text, kind):
    lines = [line for line in text.splitlines() if line.endswith(" " + kind)]
    assert len(lines) == 1
    return lines[0].split()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_small_netlist_gives_known_spice():
    text, counts = gate_spice.to_spice(small(), gate_spice.read_subckt_ports(CELLS),
                                       source="tests/cases/gate_spice_small.json")
    with open(os.path.join(CASES, "gate_spice_small.spice")) as handle:
        assert text == handle.read()
    assert sum(counts.values()) == 4


def test_scrambled_pin_order_follows_subckt():
    text, _ = gate_spice.to_spice(small(), gate_spice.read_subckt_ports(CELLS))
    assert instance_line(text, "toy_mux2") == ["x3", "Y", "SEL", "VSS", "n8", "VDD", "Q", "VSS", "VDD", "toy_mux2"]


def test_kit_flop_puts_q_last():
    ports = gate_spice.read_subckt_ports(KIT_CELLS)
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text, _ = gate_spice.to_spice(small(), {**ports, "toy_mux2": ["X", "S", "A0", "A1", "VGND", "VNB", "VPB", "VPWR"]})
    assert instance_line(text, "sky130_fd_sc_hd__dfrtp_1")[1:9] == \
        ["CLK", "next_0", "RST_N", "VSS", "VSS", "VDD", "VDD", "Q"]


def test_command_line_writes_file(tmp_path):
    output = tmp_path / "toy.spice"
    assert gate_spice.main([SMALL, "--cells", CELLS, "-o", str(output)]) == 0
    assert ".subckt toy CLK RST_N SEL Q Y VDD VSS" in output.read_text()


# ----------------------------------------------------------------------------
# Bad input fails
# ----------------------------------------------------------------------------

def broken(change):
    netlist = small()
    change(netlist["modules"]["toy"])
    return netlist


@pytest.mark.parametrize("change, message", [
    (lambda top: top["cells"]["$abc$12$auto$inv"].update(type="sky130_fd_sc_hd__inv_9"), "no kit subcircuit"),
    (lambda top: top["cells"]["$abc$12$auto$inv"]["connections"].update(A=["1"]), "tie cells"),
    (lambda top: top["cells"]["$abc$12$auto$mux"]["connections"].pop("S"), "not connected"),
    (lambda top: top["cells"]["$abc$12$auto$inv"]["connections"].update(Z=[9]), "not in its subcircuit"),
    (lambda top: top["ports"]["y"].update(bits=[5]), "share one net"),
    (lambda top: top.update(cells={}), "no cells"),
    (lambda top: top["ports"].update(vdd=top["ports"].pop("y")), "supply pin"),
])
def test_bad_netlist_raises(change, message):
    with pytest.raises(gate_spice.GateSpiceError, match=message):
        gate_spice.to_spice(broken(change), gate_spice.read_subckt_ports(CELLS))


def test_missing_cell_fails_on_command_line(tmp_path):
    netlist = broken(lambda top: top["cells"]["$abc$12$auto$mux"].update(type="toy_mux4"))
    source = tmp_path / "missing.json"
    source.write_text(json.dumps(netlist))
    output = tmp_path / "out.spice"
    assert gate_spice.main([str(source), "--cells", CELLS, "-o", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text", ["", "{\"modules\": {\"toy\": {", "[1, 2, 3]", "{\"modules\": {}}"])
def test_garbled_json_fails(tmp_path, text):
    source = tmp_path / "garbled.json"
    source.write_text(text)
    output = tmp_path / "out.spice"
    assert gate_spice.main([str(source), "--cells", CELLS, "-o", str(output)]) == 1
    assert not output.exists()


def test_missing_files_fail(tmp_path):
    output = tmp_path / "out.spice"
    assert gate_spice.main([str(tmp_path / "none.json"), "--cells", CELLS, "-o", str(output)]) == 1
    assert gate_spice.main([SMALL, "--cells", str(tmp_path / "none.spice"), "-o", str(output)]) == 1
    assert not output.exists()


def test_cell_file_without_subckt_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* nothing here\n")
    with pytest.raises(gate_spice.GateSpiceError, match="no .subckt"):
        gate_spice.read_subckt_ports(str(cells))


def test_two_tops_need_a_name():
    netlist = small()
    netlist["modules"]["other"] = copy.deepcopy(netlist["modules"]["toy"])
    with pytest.raises(gate_spice.GateSpiceError, match="one top"):
        gate_spice.to_spice(netlist, gate_spice.read_subckt_ports(CELLS))
    text, _ = gate_spice.to_spice(netlist, gate_spice.read_subckt_ports(CELLS), top="toy")
    assert text.count(".subckt toy ") == 1
