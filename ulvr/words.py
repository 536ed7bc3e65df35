# ============================================================================
# ulvr/words.py   read-back check of the retention bench
# ============================================================================

import os
import sys

import numpy as np

from ulvr import stimulus
from ulvr.edges import crossing
from ulvr.waves import WaveError, integral, read_wrdata, run_post, value_at, vector

SAMPLE_AFTER = 15e-9    # Q is sampled this long after the read edge
VALID = 0.1             # a bit is valid within 10% of its rail
WAKE_WINDOW = 120e-9    # VRET charge is summed this long after the wake request


def bit_valid(volts, bit, vdd):
    return volts > (1 - VALID) * vdd if bit else volts < VALID * vdd


def word_errors(time, outputs, word, at, vdd):
    """Bits of the word at time 'at' that are wrong or not at a valid level."""
    return sum(not bit_valid(value_at(time, values, at), (word >> bit) & 1, vdd)
               for bit, values in enumerate(outputs))


def settle_time(time, outputs, word, start, at, vdd):
    """Earliest time after start from which every bit is valid until 'at'."""
    settled = start
    for bit, values in enumerate(outputs):
        inside = (time >= start) & (time <= at)
        good = np.array([bit_valid(volts, (word >> bit) & 1, vdd) for volts in values[inside]])
        if not good[-1]:
            return None
        bad = np.nonzero(~good)[0]
        if len(bad):
            settled = max(settled, time[inside][bad[-1] + 1])
    return float(settled)


def check_reads(waves, plan, vdd):
    time = vector(waves, "time")
    outputs = [vector(waves, f"v(q{bit})") for bit in range(stimulus.BITS)]
    times = stimulus.edge_times(plan.cycles)
    reads = stimulus.expected_reads(plan.cycles)
    if not reads:
        raise WaveError(f"the {plan.name} schedule has no read")

    errors = 0
    first = None
    for index, _, word in reads:
        at = times[index] + SAMPLE_AFTER
        errors += word_errors(time, outputs, word, at, vdd)
        if first is None and index > plan.hold_start:
            first = settle_time(time, outputs, word, times[index], at, vdd)

    wake = crossing(time, vector(waves, "v(ret)"), vdd / 2, "fall", times[plan.hold_start])
    first_read_ns = None if first is None else (first - wake) * 1e9
    return errors, first_read_ns


def entry_figures(waves, plan):
    """VVDD against VRET just before wake, and VRET's excursion over entry."""
    time = vector(waves, "time")
    times = stimulus.edge_times(plan.cycles)
    vret = vector(waves, "v(vret)")
    wake_edge = times[plan.hold_start + 1]
    offset = (value_at(time, vector(waves, "v(xdut.xbank_vvdd)"), wake_edge)
              - value_at(time, vret, wake_edge))

    entry = (time >= times[plan.hold_start - 3]) & (time <= wake_edge)
    sink = vector(waves, "i(vret)")[entry]
    return {
        "vvdd_offset_mv": abs(offset) * 1e3,
        "vret_peak_mv": float(np.max(vret[entry])) * 1e3,
        "vret_sink_peak_ua": max(float(np.max(sink)), 0.0) * 1e6,
    }


def wake_figures(waves, plan, vdd):
    """Charge and peak current into VRET after the wake request.

    i(vret) is the current into the feed's source, so a positive figure is
    charge pushed into the rail. The window ends eight or more time constants
    of the 10 ohm, 1 nF feed after VVDD has risen, so the charge held on the
    decoupling capacitor has gone on to the source by then.
    """
    time = vector(waves, "time")
    times = stimulus.edge_times(plan.cycles)
    wake = crossing(time, vector(waves, "v(ret)"), vdd / 2, "fall", times[plan.hold_start])
    current = vector(waves, "i(vret)")
    window = (time >= wake) & (time <= wake + WAKE_WINDOW)
    return {
        "wake_vret_charge_pc": integral(time, current, wake, wake + WAKE_WINDOW) * 1e12,
        "wake_vret_peak_ua": float(np.max(current[window])) * 1e6,
    }


def main(argv):
    name = argv[1] if len(argv) > 1 else "retention"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = stimulus.schedule(name)
    waves = read_wrdata(os.path.join(folder, f"{name}_q.txt"))

    errors, first_read_ns = check_reads(waves, plan, vdd)
    print(f"bit_errors = {errors}")
    for name, value in entry_figures(waves, plan).items():
        print(f"{name} = {value:.3f}")
    for name, value in wake_figures(waves, plan, vdd).items():
        print(f"{name} = {value:.4f}")
    if first_read_ns is None:
        print("the first read after wake never returned its word", file=sys.stderr)
        return 1
    print(f"first_read_ns = {first_read_ns:.3f}")
    return 0


if __name__ == "__main__":
    run_post(main, "words")
