# ============================================================================
# test_qsnm.py   tests of the cell QSNM bench
# ============================================================================

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ulvr import qsnm

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def case(name):
    return (CASES / name).read_text()


def instances(subckt_text):
    """Instance name to its tokens, from a rewritten subcircuit."""
    return {line.split()[0].lower(): line.split() for line in subckt_text.splitlines()
            if line and line[0] in "xXcC"}


# ----------------------------------------------------------------------------
# Loop opening
# ----------------------------------------------------------------------------

def test_schematic_gates_move_to_noise_nodes():
    text, instance = qsnm.open_loop(case("qsnm_cell_schematic.spice"))
    devices = instances(text)

    # left inverter drives Q from QB, so its gates take QB plus the left source
    for name in ("xmpul", "xmpd1l", "xmpd2l"):
        assert devices[name][2] == qsnm.GATE_QB
    for name in ("xmpur", "xmpd1r", "xmpd2r"):
        assert devices[name][2] == qsnm.GATE_Q

    assert devices["xmaxl"][1:5] == ["BL", "WL", "Q", "VSS"]
    assert devices["xmfbl"][1:5] == ["NL", "VRET", "Q", "VVDD"]
    assert devices["xmpd1l"][1] == "Q" and devices["xmpd1l"][3] == "NL"

    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", qsnm.OPEN_CELL]
    assert header[2:] == ["BL", "BLB", "WL", "VVDD", "VRET", "VSS", "Q", "QB", "NL", "NR",
                          qsnm.GATE_Q, qsnm.GATE_QB]
    assert instance == ["bl", "blb", "wl", "vvdd", "vret", "vss", "q", "qb", "nl", "nr",
                        "qn", "qbn"]
    assert "nrd='0.29 / W'" in text


def test_extracted_netlist_with_prefix_and_other_port_order():
    text, instance = qsnm.open_loop(case("qsnm_cell_extracted.spice"))
    devices = instances(text)

    assert [devices[f"x{n}"][2] for n in (0, 1, 2)] == [qsnm.GATE_QB] * 3
    assert [devices[f"x{n}"][2] for n in (5, 6, 7)] == [qsnm.GATE_Q] * 3
    assert devices["x3"][2] == "VRET" and devices["x4"][2] == "WL"
    assert devices["c2"][1:3] == ["xc_Q", "xc_QB"]

    header = text.splitlines()[0].split()
    assert header[2:12] == ["VSS", "VVDD", "VRET", "WL", "BLB", "BL",
                            "xc_Q", "xc_QB", "xc_NL", "xc_NR"]
    assert instance[:6] == ["vss", "vvdd", "vret", "wl", "blb", "bl"]
    assert "sky130_fd_sc_hd__inv_1" not in text


def test_missing_node_fails():
    text = case("qsnm_cell_schematic.spice").replace(" NL ", " NX ")
    with pytest.raises(qsnm.QsnmError, match="NL"):
        qsnm.open_loop(text)


def test_ambiguous_node_fails():
    text = case("qsnm_cell_extracted.spice").replace("C3 WL VSS", "C3 Q VSS")
    with pytest.raises(qsnm.QsnmError, match="expected one match"):
        qsnm.open_loop(text)


def test_missing_cell_or_end_fails():
    with pytest.raises(qsnm.QsnmError, match="no .subckt"):
        qsnm.open_loop(case("qsnm_cell_schematic.spice").replace("ulvr_cell", "other_cell"))
    with pytest.raises(qsnm.QsnmError, match="no .ends"):
        qsnm.open_loop(case("qsnm_cell_schematic.spice").replace(".ends", ""))


def test_unknown_port_fails():
    text = case("qsnm_cell_schematic.spice").replace("VRET VSS\n", "VBIAS VSS\n", 1)
    with pytest.raises(qsnm.QsnmError, match="ports"):
        qsnm.open_loop(text)


def test_cell_without_inverter_gates_fails():
    text = re.sub(r"(XMP\w+ \w+) QB? ", r"\1 VSS ", case("qsnm_cell_schematic.spice"))
    with pytest.raises(qsnm.QsnmError, match="no inverter gate"):
        qsnm.open_loop(text)


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------

RAMP = qsnm.Ramp(edge=1e-3, set_time=1.0, settle_time=2.0, ramp_time=10.0,
                 set_level=0.2, peak=0.4)


def test_stimulus_sets_each_state_then_ramps_adversely():
    points, phases = qsnm.stimulus(RAMP)
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)

    first, second = phases
    assert (first.state, first.sign, second.state, second.sign) == (1, 1, 0, -1)
    assert first.ramp_start == pytest.approx(3.002)
    assert first.ramp_stop == pytest.approx(13.002)
    assert second.ramp_start == pytest.approx(16.004)

    level = dict(points)
    # Q=1 is set with the left input pulled low, then the left input is pushed up
    assert points[1] == (pytest.approx(1e-3), pytest.approx(-0.2))
    assert level[first.ramp_start] == 0.0
    assert level[first.ramp_stop] == pytest.approx(0.4)
    between = [v for t, v in points if first.ramp_stop < t < second.ramp_start]
    assert between == pytest.approx([0.2, 0.2, 0.0])
    assert level[second.ramp_stop] == pytest.approx(-0.4)


def test_deck_mirrors_the_sources_and_sets_gmin():
    _, instance = qsnm.open_loop(case("qsnm_cell_schematic.spice"))
    deck, phases, scaled = qsnm.write_deck("retention", "h.spice", "c.spice", instance,
                                           1.8, 0.38, 1e-15, qsnm.MODES["retention"])
    assert scaled.peak == pytest.approx(0.38)
    assert ".option gmin=1e-15" in deck and "option gmin=1e-15" in deck
    left = re.search(r"^vleft\s+qbn qb pwl\((.*)\)$", deck, re.M).group(1).split()
    right = re.search(r"^vright\s+qn\s+q\s+pwl\((.*)\)$", deck, re.M).group(1).split()
    assert left[0::2] == right[0::2]
    assert [float(v) for v in left[1::2]] == [-float(v) for v in right[1::2]]
    assert "xcell bl blb wl vvdd vret vss q qb nl nr qn qbn ulvr_cell_qsnm" in deck
    assert re.search(r"^vvdd\s+vvdd\s+0\s+0.38$", deck, re.M)
    assert "rwl  wl   vss  1k" in deck

    read, _, _ = qsnm.write_deck("read", "h.spice", "c.spice", instance, 1.62, 0.38, 1e-15,
                                 qsnm.MODES["read"])
    assert re.search(r"^vvdd\s+vvdd\s+0\s+1.62$", read, re.M)
    assert "rwl  wl   vdd  1k" in read


# ----------------------------------------------------------------------------
# Flip detection on synthetic waveforms
# ----------------------------------------------------------------------------

def synthetic(flip_q1, flip_q0, supply=0.38, ramp=RAMP, points_per_ramp=4000):
    """Waveforms of a cell that flips when the noise reaches the given voltages."""
    ramp = replace(ramp, set_level=0.5 * supply, peak=supply)
    points, (first, second) = qsnm.stimulus(ramp)
    times, levels = [t for t, _ in points], [v for _, v in points]
    stop = times[-1]
    step = ramp.ramp_time / points_per_ramp
    table = {key: [] for key in ("time", "q", "qb", "nl", "nr", "vn")}
    flipped = False
    for index in range(int(stop / step) + 1):
        now = min(index * step, stop)
        noise = qsnm.value_at(times, levels, now)
        if now <= first.ramp_start:
            state = 1
        elif now <= first.ramp_stop:
            flipped = flipped or noise >= flip_q1
            state = 0 if flipped else 1
        elif now <= second.ramp_start:
            state, flipped = 0, False
        else:
            flipped = flipped or -noise >= flip_q0
            state = 1 if flipped else 0
        table["time"].append(now)
        table["q"].append(supply if state else 0.002)
        table["qb"].append(0.002 if state else supply)
        table["nl"].append(0.9 * supply if state else 0.01)
        table["nr"].append(0.01 if state else 0.8 * supply)
        table["vn"].append(noise)
    return table, (first, second)


@pytest.mark.parametrize("flip_q1, flip_q0", [(0.120, 0.087), (0.087, 0.120)])
def test_worse_state_is_reported(flip_q1, flip_q0):
    table, phases = synthetic(flip_q1, flip_q0)
    results = qsnm.measure(table, phases, 0.38)
    assert results["qsnm_q1_mv"] == pytest.approx(1e3 * flip_q1, abs=0.5)
    assert results["qsnm_q0_mv"] == pytest.approx(1e3 * flip_q0, abs=0.5)
    assert results["qsnm_mv"] == pytest.approx(87.0, abs=0.5)


def test_high_side_node_of_each_state():
    table, phases = synthetic(0.1, 0.1)
    results = qsnm.measure(table, phases, 0.38)
    assert results["node_q1_mv"] == pytest.approx(342.0, abs=0.1)
    assert results["node_q0_mv"] == pytest.approx(304.0, abs=0.1)
    assert results["node_mv"] == pytest.approx(304.0, abs=0.1)


def test_state_never_set_fails():
    table, phases = synthetic(0.1, 0.1)
    table["q"], table["qb"] = table["qb"], table["q"]
    with pytest.raises(qsnm.QsnmError, match="not set"):
        qsnm.measure(table, phases, 0.38)


def test_no_flip_fails():
    table, phases = synthetic(0.5, 0.1)
    with pytest.raises(qsnm.QsnmError, match="did not flip"):
        qsnm.measure(table, phases, 0.38)


def test_truncated_waveform_fails():
    table, phases = synthetic(0.1, 0.1)
    cut = len(table["time"]) // 2
    short = {key: values[:cut] for key, values in table.items()}
    with pytest.raises(qsnm.QsnmError):
        qsnm.measure(short, phases, 0.38)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def write_table(path, table):
    names = " ".join(qsnm.COLUMNS)
    keys = list(qsnm.COLUMNS.values())
    rows = [" ".join(f"{table[key][i]:.9e}" for key in keys) for i in range(len(table["time"]))]
    path.write_text(names + "\n" + "\n".join(rows) + "\n")


def test_waveform_file_round_trip(tmp_path):
    table, phases = synthetic(0.1, 0.095)
    write_table(tmp_path / "qsnm.dat", table)
    read = qsnm.read_wrdata(tmp_path / "qsnm.dat")
    assert qsnm.measure(read, phases, 0.38)["qsnm_mv"] == pytest.approx(95.0, abs=0.5)


def test_garbled_waveform_fails():
    with pytest.raises(qsnm.QsnmError, match="garbled.dat:4"):
        qsnm.read_wrdata(CASES / "qsnm_garbled.dat")


@pytest.mark.parametrize("damage", ["nan", "header", "short", "backwards", "empty"])
def test_damaged_waveform_fails(tmp_path, damage):
    table, _ = synthetic(0.1, 0.1)
    path = tmp_path / "qsnm.dat"
    write_table(path, table)
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    elif damage == "header":
        lines[0] = lines[0].replace("v(nl)", "v(nx)")
    elif damage == "short":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif damage == "backwards":
        lines[7], lines[8] = lines[8], lines[7]
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(qsnm.QsnmError):
        qsnm.read_wrdata(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(qsnm.QsnmError, match="cannot read"):
        qsnm.read_wrdata(tmp_path / "absent.dat")


def test_log_errors_are_caught(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: x\nNote: Simulation executed from .control section\n")
    qsnm.check_log(good)
    for text in ("Error: unknown subckt: xcell\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "run simulation(s) aborted\n"):
        bad = tmp_path / "bad.log"
        bad.write_text(text)
        with pytest.raises(qsnm.QsnmError):
            qsnm.check_log(bad)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def signoff_environment(monkeypatch, tmp_path, header, netlist, vdd="1.8", vret="0.38"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_VRET", vret)
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert qsnm.main(["retention"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_fails_when_simulation_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    signoff_environment(monkeypatch, tmp_path, header, CASES / "qsnm_cell_schematic.spice")
    assert qsnm.main(["retention"]) == 1
    out = capsys.readouterr()
    assert "qsnm_mv" not in out.out
    assert "qsnm:" in out.err


def kit_header(path):
    models = PDK_ROOT / "sky130A/libs.tech/combined"
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {models}/continuous/{name}.spice")
    lines += [f".include {models}/corners/tt.spice",
              f".include {models}/corners/tt/specialized_cells.spice",
              f".include {models}/rescap/res_typical__cap_typical.spice",
              f".include {models}/rescap/res_typical__cap_typical__lin.spice",
              ".temp 27"]
    path.write_text("\n".join(lines) + "\n")


def test_typical_retention_margin_of_the_case_cell(monkeypatch, tmp_path, capsys):
    # 146.7 mV from the schematic cell at tt, 0.38 V; a wrong source polarity or a
    # source left out of the loop moves it far outside this window
    header = tmp_path / "header.spice"
    kit_header(header)
    signoff_environment(monkeypatch, tmp_path, header, CASES / "qsnm_cell_schematic.spice")
    assert qsnm.main(["retention"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["qsnm_mv"]) == pytest.approx(146.7, abs=3.0)
    assert float(printed["node_mv"]) == pytest.approx(380.0, abs=2.0)
