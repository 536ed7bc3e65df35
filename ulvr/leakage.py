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
    their sum of magnitudes; settled is None when no two successive sums agree.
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

    for index in range(1, len(averages)):
        previous, current = averages[index - 1]["sum"], averages[index]["sum"]
        if previous > 0 and abs(current - previous) / previous < SETTLED:
            return averages, index
    return averages, None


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
        print("leakage: no two successive 1 us averages agree within 2%", file=sys.stderr)
        return 1

    final = averages[settled]
    periphery = window_average(time, vector(waves, "i(vddh)"),
                               hold + settled * WINDOW, hold + (settled + 1) * WINDOW)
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
