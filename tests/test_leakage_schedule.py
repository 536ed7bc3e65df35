# ============================================================================
# test_leakage_schedule.py   preset cells and the read before entry
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from ulvr import leakage, stimulus
from ulvr.waves import WaveError

VDD = 1.98


def read_waves(plan, word, delay=4e-9):
    """Q waveforms that return 'word' 'delay' after the first read edge."""
    times = stimulus.edge_times(plan.cycles)
    index = stimulus.expected_reads(plan.cycles, plan.preset)[0][0]
    time = np.arange(0, times[-1] + 40e-9, 0.1e-9)
    after = time >= times[index] + delay
    waves = {"time": time}
    for bit in range(stimulus.BITS):
        waves[f"v(q{bit})"] = np.where(after, VDD * ((word >> bit) & 1), VDD * (1 - ((word >> bit) & 1)))
    return waves


def test_preset_sets_q_high_for_a_one():
    targets = stimulus.preset_targets([(0, 0x0001), (3, 0x8000)])
    assert len(targets) == 4 * stimulus.BITS
    assert targets[:4] == [("xdut.xbank_xcore_xarray_xr0c0_q", "{vdd}"),
                           ("xdut.xbank_xcore_xarray_xr0c0_qb", "0"),
                           ("xdut.xbank_xcore_xarray_xr0c1_qb", "{vdd}"),
                           ("xdut.xbank_xcore_xarray_xr0c1_q", "0")]
    assert targets[-2:] == [("xdut.xbank_xcore_xarray_xr3c15_q", "{vdd}"),
                            ("xdut.xbank_xcore_xarray_xr3c15_qb", "0")]


def test_preset_switches_hold_q_high_for_a_one():
    lines = stimulus.hold_lines(stimulus.preset_targets([(0, 0x0001), (3, 0x8000)]))
    switches = [line.split() for line in lines if line.startswith("s")]
    assert len(switches) == 4 * stimulus.BITS
    nodes = {fields[1]: fields[2] for fields in switches}
    assert nodes["xdut.xbank_xcore_xarray_xr0c0_q"] == "preset_0"
    assert nodes["xdut.xbank_xcore_xarray_xr0c0_qb"] == "0"
    assert nodes["xdut.xbank_xcore_xarray_xr0c1_q"] == "0"
    assert nodes["xdut.xbank_xcore_xarray_xr0c1_qb"] == "preset_0"
    assert nodes["xdut.xbank_xcore_xarray_xr3c15_q"] == "preset_0"
    assert nodes["xdut.xbank_xcore_xarray_xr3c14_q"] == "0"
    assert all(fields[3:] == ["preset_hold", "0", "preset_switch"] for fields in switches)
    assert lines[0] == "vpreset_0 preset_0 0 {vdd}"


def test_preset_switches_open_before_the_first_edge():
    assert stimulus.PRESET_RELEASE + stimulus.PRESET_EDGE < stimulus.FIRST_EDGE / 2
    hold = next(line for line in stimulus.hold_lines([("n1", "{vdd}")]) if line.startswith("vpreset_hold"))
    assert hold == "vpreset_hold preset_hold 0 pwl(0 1 1.0000n 1 1.1000n 0)"


def test_committed_leakage_stimulus_matches_its_generator():
    committed = Path(__file__).resolve().parents[1] / "benches" / "leakage_stimulus.inc"
    assert committed.read_text() == stimulus.include_text(stimulus.leakage())


def test_preset_words_are_read_back():
    plan = stimulus.leakage()
    reads = stimulus.expected_reads(plan.cycles, plan.preset)
    assert [(address, word) for _, address, word in reads] == [(0, stimulus.checkerboard(0))]
    assert stimulus.expected_reads(plan.cycles) == []


def test_read_is_on_the_request_edge_and_the_pins_then_go_to_all_ones():
    plan = stimulus.leakage()
    request = next(index for index, cycle in enumerate(plan.cycles) if cycle.ret)
    assert plan.cycles[request].en and not plan.cycles[request].we
    assert plan.cycles[request].addr == 0 and plan.cycles[request].data == 0
    for cycle in plan.cycles[request + 1:]:
        assert (cycle.en, cycle.we, cycle.addr, cycle.data) == (1, 1, 15, 0xFFFF)
    assert plan.hold_start == len(plan.cycles) - 1


def test_read_before_entry_counts_wrong_bits():
    plan = stimulus.leakage()
    assert leakage.read_errors(read_waves(plan, 0x5555), plan, VDD) == 0
    assert leakage.read_errors(read_waves(plan, 0x5557), plan, VDD) == 1
    assert leakage.read_errors(read_waves(plan, 0xAAAA), plan, VDD) == 16


def test_read_too_late_is_an_error():
    plan = stimulus.leakage()
    assert leakage.read_errors(read_waves(plan, 0x5555, delay=20e-9), plan, VDD) == 16


def test_missing_output_fails():
    plan = stimulus.leakage()
    waves = read_waves(plan, 0x5555)
    del waves["v(q9)"]
    with pytest.raises(WaveError):
        leakage.read_errors(waves, plan, VDD)


def test_core_preset_holds_the_high_stack_node_too():
    targets = stimulus.preset_targets([(1, 0x0002)], stimulus.CORE_CELL_NODE, "{vret}", stack=True)
    assert targets[:4] == [("xdut.xarray_xr1c0_qb", "{vret}"), ("xdut.xarray_xr1c0_q", "0"),
                           ("xdut.xarray_xr1c0_nr", "{vret}"), ("xdut.xarray_xr1c0_nl", "0")]
    assert targets[4:8] == [("xdut.xarray_xr1c1_q", "{vret}"), ("xdut.xarray_xr1c1_qb", "0"),
                            ("xdut.xarray_xr1c1_nl", "{vret}"), ("xdut.xarray_xr1c1_nr", "0")]


def test_committed_core_preset_matches_its_generator():
    committed = Path(__file__).parent.parent / "benches" / "core_leakage_ic.inc"
    assert committed.read_text() == stimulus.retention_preset_text()


def test_committed_bank_preset_matches_its_generator():
    committed = Path(__file__).parent.parent / "benches" / "bank_leakage_ic.inc"
    text = stimulus.retention_preset_text("bank", stimulus.BANK_CELL_NODE)
    assert committed.read_text() == text
    assert "spreset0 xdut.xcore_xarray_xr0c0_q preset_0 preset_hold 0 preset_switch" in text
    assert "spreset1 xdut.xcore_xarray_xr0c0_qb 0 preset_hold 0 preset_switch" in text


def test_committed_macro_preset_matches_its_generator():
    committed = Path(__file__).parent.parent / "benches" / "macro_leakage_ic.inc"
    text = stimulus.retention_preset_text("macro", stimulus.CELL_NODE, 150e-9)
    assert committed.read_text() == text
    assert "spreset0 xdut.xbank_xcore_xarray_xr0c0_q preset_0 preset_hold 0 preset_switch" in text
    assert "vpreset_hold preset_hold 0 pwl(0 1 150.0000n 1 150.1000n 0)" in text
