# ============================================================================
# test_measure.py   waveform reading, edges, words, leakage and power
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from ulvr import edges, leakage, power, stimulus, words
from ulvr.waves import WaveError, integral, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_wrdata_reads_named_vectors():
    waves = read_wrdata(CASES / "wrdata_ok.txt")
    assert sorted(waves) == ["i(vx)", "time", "v(a)"]
    assert value_at(waves["time"], waves["v(a)"], 1.5e-9) == pytest.approx(1.35)
    assert waves["i(vx)"][-1] == pytest.approx(3e-6)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_no_header.txt", "missing.txt"])
def test_wrdata_refuses_bad_files(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


def test_value_outside_run_fails():
    waves = read_wrdata(CASES / "wrdata_ok.txt")
    with pytest.raises(WaveError):
        value_at(waves["time"], waves["v(a)"], 5e-9)


# ----------------------------------------------------------------------------
# Edges and access time
# ----------------------------------------------------------------------------

def ramp(time, start, width, rising=True):
    level = np.clip((time - start) / width, 0, 1) * VDD
    return level if rising else VDD - level


def test_crossing_of_known_ramp():
    time = np.linspace(0, 4e-9, 401)
    values = ramp(time, 1e-9, 1e-9)
    assert edges.crossing(time, values, VDD / 2, "rise", 0) == pytest.approx(1.5e-9, abs=1e-12)
    with pytest.raises(WaveError):
        edges.crossing(time, values, VDD / 2, "fall", 0)
    with pytest.raises(ValueError):
        edges.crossing(time, values, VDD / 2, "up", 0)


def test_access_times_pick_each_edge():
    time = np.linspace(0, 20e-9, 4001)
    clock = ramp(time, 5e-9, 0.2e-9)
    late_rise = ramp(time, 8e-9, 0.4e-9)                 # crosses at 8.2 ns
    early_fall = ramp(time, 6e-9, 0.4e-9, rising=False)  # crosses at 6.2 ns
    delays = edges.access_times(time, clock, [late_rise, early_fall], [1, 0], 5e-9, VDD, 10e-9)
    assert delays[0] == pytest.approx(3.1e-9, abs=2e-12)
    assert delays[1] == pytest.approx(1.1e-9, abs=2e-12)

    swapped = edges.access_times(time, clock, [early_fall, late_rise], [0, 1], 5e-9, VDD, 10e-9)
    assert max(swapped) == pytest.approx(max(delays))

    with pytest.raises(WaveError):
        edges.access_times(time, clock, [late_rise], [0], 5e-9, VDD, 10e-9)
    with pytest.raises(WaveError):
        edges.access_times(time, clock, [late_rise], [1, 0], 5e-9, VDD, 10e-9)


def access_waves(plan, delays):
    """Clock and Q of an ideal macro; read number k settles delays[k] after its edge."""
    times = stimulus.edge_times(plan.cycles)
    time = np.arange(0, plan.stop, 0.01e-9)
    clock = np.zeros_like(time)
    for edge in times:
        clock = np.maximum(clock, ramp(time, edge - 0.05e-9, 0.1e-9)
                           * (time < edge + stimulus.PERIOD / 2))
    outputs = np.zeros((stimulus.BITS, len(time)))
    reads = stimulus.expected_reads(plan.cycles, plan.preset)
    for (index, _, word), delay in zip(reads, delays):
        after = time >= times[index] + delay
        for bit in range(stimulus.BITS):
            outputs[bit][after] = VDD * ((word >> bit) & 1)
    waves = {"time": time, "v(clk)": clock}
    waves.update({f"v(q{bit})": outputs[bit] for bit in range(stimulus.BITS)})
    return waves


def test_access_reads_the_written_words():
    plan = stimulus.access()
    reads = stimulus.expected_reads(plan.cycles, plan.preset)
    assert [(address, word) for _, address, word in reads] == [(0, 0x5555), (9, 0xAAAA), (0, 0x5555)]
    worst = edges.read_access(access_waves(plan, [2e-9, 3e-9, 4e-9]), plan, VDD)
    assert worst == pytest.approx([3e-9, 4e-9], abs=0.02e-9)
    worst = edges.read_access(access_waves(plan, [2e-9, 4e-9, 3e-9]), plan, VDD)
    assert worst == pytest.approx([4e-9, 3e-9], abs=0.02e-9)


def test_access_read_that_never_comes_fails():
    plan = stimulus.access()
    with pytest.raises(WaveError):
        edges.read_access(access_waves(plan, [2e-9, 30e-9, 3e-9]), plan, VDD)


# ----------------------------------------------------------------------------
# Read-back of a schedule
# ----------------------------------------------------------------------------

def ideal_outputs(plan, time, delay, flip=None):
    """Q waveforms of an ideal macro that returns each read 'delay' after its edge."""
    times = stimulus.edge_times(plan.cycles)
    outputs = np.zeros((stimulus.BITS, len(time)))
    for index, _, word in stimulus.expected_reads(plan.cycles):
        if flip and flip[0] == index:
            word ^= 1 << flip[1]
        after = time >= times[index] + delay
        for bit in range(stimulus.BITS):
            outputs[bit][after] = VDD * ((word >> bit) & 1)
    return outputs


def retention_waves(delay=4e-9, flip=None, ret_fall_late=0.0):
    plan = stimulus.retention()
    times = stimulus.edge_times(plan.cycles)
    # samples sit between the edges, so each step is read at mid-sample
    time = np.arange(0.025e-9, plan.stop, 0.05e-9)
    waves = {"time": time}
    for bit, values in enumerate(ideal_outputs(plan, time, delay, flip)):
        waves[f"v(q{bit})"] = values
    wake = times[plan.hold_start + 1] + stimulus.INPUT_DELAY + ret_fall_late
    waves["v(ret)"] = np.where((time > times[plan.hold_start - 4]) & (time < wake), VDD, 0.0)
    waves["v(vret)"] = np.full_like(time, 0.4)
    waves["v(xdut.xbank_vvdd)"] = np.full_like(time, 0.403)
    waves["i(vret)"] = np.zeros_like(time)
    return plan, waves


def test_clean_retention_run_has_no_error():
    plan, waves = retention_waves()
    errors, first = words.check_reads(waves, plan, VDD)
    assert errors == 0
    times = stimulus.edge_times(plan.cycles)
    read_edge = times[stimulus.expected_reads(plan.cycles)[0][0]]
    wake = times[plan.hold_start + 1] + stimulus.INPUT_DELAY
    assert first == pytest.approx((read_edge + 4e-9 - wake) * 1e9, abs=0.06)


def test_one_flipped_bit_is_counted_and_delays_the_first_read():
    plan, clean = retention_waves()
    first_read = stimulus.expected_reads(plan.cycles)[0][0]
    _, waves = retention_waves(flip=(first_read, 7))
    errors, first = words.check_reads(waves, plan, VDD)
    assert errors == 1
    _, clean_first = words.check_reads(clean, plan, VDD)
    assert first == pytest.approx(clean_first + stimulus.PERIOD * 1e9, abs=0.06)


def test_first_read_counts_from_the_wake_request():
    plan, early = retention_waves()
    _, late = retention_waves(ret_fall_late=2e-9)
    assert words.check_reads(early, plan, VDD)[1] - words.check_reads(late, plan, VDD)[1] \
        == pytest.approx(2.0, abs=0.06)


def test_half_level_output_is_an_error():
    time = np.linspace(0, 10e-9, 11)
    outputs = [np.full_like(time, VDD / 2)] + [np.zeros_like(time)] * 15
    assert words.word_errors(time, outputs, 0x0000, 5e-9, VDD) == 1
    assert words.word_errors(time, outputs, 0x0001, 5e-9, VDD) == 1


def test_entry_figures():
    plan, waves = retention_waves()
    times = stimulus.edge_times(plan.cycles)
    bump = (waves["time"] > times[plan.hold_start]) & (waves["time"] < times[plan.hold_start] + 1e-9)
    waves["v(vret)"] = np.where(bump, 0.45, 0.4)
    waves["i(vret)"] = np.where(bump, 2e-3, -1e-9)
    figures = words.entry_figures(waves, plan)
    assert figures["vvdd_offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vret_peak_mv"] == pytest.approx(450.0)
    assert figures["vret_sink_peak_ua"] == pytest.approx(2000.0)


def wake_pulse(waves, plan, charge, start_after, width=20e-9):
    """Adds a square current pulse of the given charge after the wake request."""
    times = stimulus.edge_times(plan.cycles)
    wake = times[plan.hold_start + 1] + stimulus.INPUT_DELAY
    time = waves["time"]
    pulse = (time >= wake + start_after) & (time < wake + start_after + width)
    waves["i(vret)"] = waves["i(vret)"] + np.where(pulse, charge / width, 0.0)
    return waves


def test_wake_charge_of_known_pulse():
    plan, waves = retention_waves()
    waves["i(vret)"] = np.full_like(waves["time"], -1e-9)
    wake_pulse(waves, plan, 1e-12, 20e-9)
    figures = words.wake_figures(waves, plan, VDD)
    assert figures["wake_vret_charge_pc"] == pytest.approx(1.0 - 1e-9 * words.WAKE_WINDOW * 1e12,
                                                           abs=0.01)
    assert figures["wake_vret_peak_ua"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.4e-12, 1e-12), (1e-12, 0.4e-12)])
def test_wake_peak_is_the_larger_pulse_in_either_order(first, second):
    plan, waves = retention_waves()
    wake_pulse(waves, plan, first, 20e-9)
    wake_pulse(waves, plan, second, 50e-9)
    figures = words.wake_figures(waves, plan, VDD)
    assert figures["wake_vret_peak_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["wake_vret_charge_pc"] == pytest.approx(1.4, abs=0.01)


def test_charge_drawn_from_the_rail_is_negative():
    plan, waves = retention_waves()
    wake_pulse(waves, plan, -0.5e-12, 20e-9)
    assert words.wake_figures(waves, plan, VDD)["wake_vret_charge_pc"] == pytest.approx(-0.5, abs=0.01)


def test_wake_charge_leaves_out_entry_and_later_reads():
    plan, waves = retention_waves()
    wake_pulse(waves, plan, 0.3e-12, 20e-9)
    wake_pulse(waves, plan, 2e-12, -40e-9)
    wake_pulse(waves, plan, 2e-12, words.WAKE_WINDOW + 10e-9)
    assert words.wake_figures(waves, plan, VDD)["wake_vret_charge_pc"] == pytest.approx(0.3, abs=0.01)


def test_wake_window_follows_the_wake_request():
    plan, waves = retention_waves(ret_fall_late=30e-9)
    wake_pulse(waves, plan, 1e-12, 10e-9)
    assert words.wake_figures(waves, plan, VDD)["wake_vret_charge_pc"] == pytest.approx(0.0, abs=0.01)


def test_wake_charge_needs_the_vret_current():
    plan, waves = retention_waves()
    del waves["i(vret)"]
    with pytest.raises(WaveError):
        words.wake_figures(waves, plan, VDD)


def test_wake_charge_needs_the_whole_window():
    plan, waves = retention_waves()
    times = stimulus.edge_times(plan.cycles)
    cut = waves["time"] < times[plan.hold_start + 1] + 60e-9
    short = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(WaveError):
        words.wake_figures(short, plan, VDD)


def test_integral_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    values = time * 1e6
    assert integral(time, values, 2.5e-9, 7.5e-9) == pytest.approx(25e-12, rel=1e-9)
    with pytest.raises(WaveError):
        integral(time, values, 7.5e-9, 2.5e-9)


def test_missing_output_vector_fails():
    plan, waves = retention_waves()
    del waves["v(q5)"]
    with pytest.raises(WaveError):
        words.check_reads(waves, plan, VDD)


# ----------------------------------------------------------------------------
# Steady-state leakage
# ----------------------------------------------------------------------------

def decaying(time, final, extra, tau):
    return -(final + extra * np.exp(-time / tau))


def test_leakage_settles_on_the_known_level():
    time = np.linspace(0, 8e-6, 8001)
    rails = {"vdda": decaying(time, 40e-9, 0, 1e-6),
             "vret": decaying(time, 95e-9, 200e-9, 0.5e-6)}
    averages, settled = leakage.steady_state(time, rails, 0.0)
    assert settled is not None
    assert averages[-1]["sum"] == pytest.approx(135e-9, rel=0.02)
    assert averages[0]["sum"] > averages[-1]["sum"]

    swapped = {"vdda": rails["vret"], "vret": rails["vdda"]}
    assert leakage.steady_state(time, swapped, 0.0)[0][-1]["sum"] \
        == pytest.approx(averages[-1]["sum"])


def test_an_early_plateau_is_not_the_steady_state():
    # 38 nA held for 3 us, then a decay to 0.2 nA: the first two windows
    # agree, but the figure is the level at the end of the hold.
    time = np.linspace(0, 60e-6, 60001)
    late = np.where(time < 3e-6, 0.0, time - 3e-6)
    rails = {"vret": -(0.2e-9 + 37.8e-9 * np.exp(-late / 4e-6)), "vdda": np.zeros_like(time)}
    averages, settled = leakage.steady_state(time, rails, 0.0)
    assert abs(averages[1]["sum"] - averages[0]["sum"]) / averages[0]["sum"] < 0.02
    assert averages[-1]["sum"] == pytest.approx(0.2e-9, rel=0.02)
    assert settled > 3


def test_magnitudes_add_whatever_the_sign():
    time = np.linspace(0, 3e-6, 3001)
    rails = {"vdda": np.full_like(time, -40e-9), "vret": np.full_like(time, 30e-9)}
    averages, settled = leakage.steady_state(time, rails, 0.0)
    assert settled == 0
    assert averages[-1]["sum"] == pytest.approx(70e-9)


def test_unsettled_leakage_is_reported():
    time = np.linspace(0, 4e-6, 4001)
    rails = {"vdda": -1e-9 * np.exp(time / 0.5e-6), "vret": np.zeros_like(time)}
    assert leakage.steady_state(time, rails, 0.0)[1] is None


def test_short_hold_fails():
    time = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(WaveError):
        leakage.steady_state(time, {"vdda": np.zeros_like(time)}, 0.0)


# ----------------------------------------------------------------------------
# Active power
# ----------------------------------------------------------------------------

def test_power_of_known_supplies():
    time = np.linspace(0, 100e-9, 1001)
    vdd = np.full_like(time, 1.8)
    drawn = np.full_like(time, -1e-3)
    returned = np.full_like(time, 0.2e-3)
    assert power.supply_power(time, [(vdd, drawn)], 10e-9, 90e-9) == pytest.approx(1.8e-3)
    both = power.supply_power(time, [(vdd, drawn), (0.4 * vdd / 1.8, returned)], 10e-9, 90e-9)
    assert both == pytest.approx(1.8e-3 - 0.08e-3)
    with pytest.raises(WaveError):
        power.supply_power(time, [(vdd, drawn)], 90e-9, 10e-9)


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

def test_retention_schedule_writes_on_the_request_edge_and_holds_a_microsecond():
    plan = stimulus.retention()
    times = stimulus.edge_times(plan.cycles)
    request = next(index for index, cycle in enumerate(plan.cycles) if cycle.ret)
    assert plan.cycles[request].en and plan.cycles[request].we
    assert times[plan.hold_start + 1] - times[plan.hold_start] >= 1e-6
    reads = stimulus.expected_reads(plan.cycles)
    assert [word for _, _, word in reads] == [stimulus.checkerboard(row) for row in range(16)]


def test_committed_stimulus_matches_its_generator():
    benches = Path(__file__).parent.parent / "benches"
    for name in stimulus.SCHEDULES:
        committed = (benches / f"{name}_stimulus.inc").read_text()
        assert committed == stimulus.include_text(stimulus.schedule(name)), name


def test_unknown_schedule_fails():
    with pytest.raises(ValueError):
        stimulus.schedule("nokit")


def test_window_outside_the_run_fails():
    time = np.linspace(0, 2e-6, 21)
    values = np.full_like(time, 5e-9)
    assert leakage.window_average(time, values, 0.5e-6, 1.5e-6) == pytest.approx(5e-9)
    with pytest.raises(WaveError):
        leakage.window_average(time, values, 1.5e-6, 2.5e-6)
