# ============================================================================
# ulvr/leakage.py   steady-state retention leakage from the leakage bench
# ============================================================================

import os
import sys

import numpy as np

from ulvr import stimulus, words
from ulvr.waves import WaveError, integral, read_wrdata, run_post, value_at, vector

WINDOW = 1e-6           # averaging window
SETTLED = 0.02          # successive windows agree within 2%
ENTRY = 2 * stimulus.PERIOD   # from the RETAIN edge until VVDD has left VDDA


def window_average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def steady_state(time, rails, start):
    """Successive window averages of the summed rail magnitudes, and the settled one.

    rails maps a rail name to its current waveform. Returns (averages, settled
    index), where averages holds one dict a window with each rail's mean and
    their sum of magnitudes. The figure is the last window, at the end of the
    hold, and settled is the first window from which every later sum stays
    within 2% of it; settled is None when even the last two windows differ.
    A plateau early in the hold therefore cannot pass for the steady state.
    """
    averages = []
    begin = start
    while begin + WINDOW <= time[-1] * (1 + 1e-9):
        means = {name: window_average(time, values, begin, begin + WINDOW)
                 for name, values in rails.items()}
        means["sum"] = sum(abs(mean) for mean in means.values())
        averages.append(means)
        begin += WINDOW
    if len(averages) < 2:
        raise WaveError("the hold is shorter than two averaging windows")

    last = averages[-1]["sum"]
    if last <= 0:
        return averages, None
    settled = len(averages) - 1
    while settled > 0 and abs(averages[settled - 1]["sum"] - last) / last < SETTLED:
        settled -= 1
    if settled == len(averages) - 1:
        return averages, None
    return averages, settled


def read_errors(waves, plan, vdd):
    """Bit errors of the reads before entry, against the preset cells."""
    time = vector(waves, "time")
    outputs = [vector(waves, f"v(q{bit})") for bit in range(stimulus.BITS)]
    times = stimulus.edge_times(plan.cycles)
    reads = stimulus.expected_reads(plan.cycles, plan.preset)
    if not reads:
        raise WaveError(f"the {plan.name} schedule has no read")
    return sum(words.word_errors(time, outputs, word, times[index] + words.SAMPLE_AFTER, vdd)
               for index, _, word in reads)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = stimulus.schedule(argv[1] if len(argv) > 1 else "leakage")
    waves = read_wrdata(os.path.join(folder, "leakage_i.txt"))
    time = vector(waves, "time")

    # The output latches must hold a known word before the hold is judged.
    errors = read_errors(waves, plan, vdd)
    print(f"entry_read_errors = {errors}")
    if errors:
        print("leakage: the read before entry returned a wrong word", file=sys.stderr)
        return 1

    hold = stimulus.edge_times(plan.cycles)[plan.hold_start] + ENTRY
    rails = {"vdda": vector(waves, "i(vdda)"), "vret": vector(waves, "i(vret)")}
    averages, settled = steady_state(time, rails, hold)
    shown = averages if settled is None else averages[:settled + 1]
    for number, means in enumerate(shown, start=1):
        print(f"window{number}_na = {means['sum'] * 1e9:.3f}")
    if settled is None:
        print("leakage: the last two 1 us averages differ by 2% or more", file=sys.stderr)
        return 1
    print(f"settled_us = {settled * WINDOW * 1e6:.0f}")

    last = len(averages) - 1
    final = averages[last]
    periphery = window_average(time, vector(waves, "i(vddh)"),
                               hold + last * WINDOW, hold + (last + 1) * WINDOW)
    end = time[-1]
    bitlines = [name for name in waves if name.startswith("v(xdut.xbank_bl")]
    if len(bitlines) != 2 * stimulus.BITS:
        raise WaveError(f"{len(bitlines)} bitline vectors, {2 * stimulus.BITS} expected")
    parked = max(abs(value_at(time, waves[name], end)) for name in bitlines)
    vvdd = value_at(time, vector(waves, "v(xdut.xbank_vvdd)"), end)
    vret = value_at(time, vector(waves, "v(vret)"), end)

    print(f"retention_na = {final['sum'] * 1e9:.3f}")
    print(f"vdda_na = {abs(final['vdda']) * 1e9:.3f}")
    print(f"vret_na = {abs(final['vret']) * 1e9:.3f}")
    print(f"vddh_na = {abs(periphery) * 1e9:.3f}")
    print(f"macro_na = {(final['sum'] + abs(periphery)) * 1e9:.3f}")
    print(f"bitline_park_mv = {parked * 1e3:.3f}")
    print(f"vvdd_offset_mv = {abs(vvdd - vret) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    run_post(main, "leakage")
