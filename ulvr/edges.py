# ============================================================================
# ulvr/edges.py   threshold crossings and read access time
# ============================================================================

import os

import numpy as np

from ulvr import stimulus
from ulvr.waves import WaveError, read_wrdata, run_post, vector


def crossing(time, values, level, edge, start, stop=None):
    """First time after start at which values cross level in the given direction."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    indices = np.nonzero(inside)[0]
    if len(indices) < 2:
        raise WaveError(f"no samples between {start:.4g} and {stop:.4g} s")

    below = values[indices] < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    if len(hits) == 0:
        raise WaveError(f"no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")

    first, second = indices[hits[0]], indices[hits[0] + 1]
    t0, t1 = time[first], time[second]
    v0, v1 = values[first], values[second]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def access_times(time, clock, outputs, expected, edge_time, vdd, window):
    """Clock edge to each output's crossing of vdd/2 towards its expected level.

    outputs and expected are parallel lists: waveform arrays and the bits read.
    Every output must toggle, so the bench reads a word opposite to the last one.
    """
    if len(outputs) != len(expected) or not outputs:
        raise WaveError("outputs and expected bits differ in number or are empty")
    half = vdd / 2
    start = crossing(time, clock, half, "rise", edge_time - 1e-9)
    delays = []
    for values, bit in zip(outputs, expected):
        edge = "rise" if bit else "fall"
        delays.append(crossing(time, values, half, edge, start, start + window) - start)
    return delays


def read_access(waves, plan, vdd):
    """Worst clock-to-Q time over the reads that toggle every output bit."""
    time = vector(waves, "time")
    clock = vector(waves, "v(clk)")
    outputs = [vector(waves, f"v(q{bit})") for bit in range(stimulus.BITS)]
    times = stimulus.edge_times(plan.cycles)
    reads = stimulus.expected_reads(plan.cycles, plan.preset)

    worst = []
    full = (1 << stimulus.BITS) - 1
    for (_, _, before), (index, _, word) in zip(reads, reads[1:]):
        if before ^ word != full:
            continue
        expected = [(word >> bit) & 1 for bit in range(stimulus.BITS)]
        worst.append(max(access_times(time, clock, outputs, expected, times[index], vdd,
                                      stimulus.PERIOD)))
    if not worst:
        raise WaveError(f"the {plan.name} schedule has no read that toggles every bit")
    return worst


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = stimulus.access()
    waves = read_wrdata(os.path.join(folder, "access_q.txt"))
    worst = read_access(waves, plan, vdd)
    for number, delay in enumerate(worst, start=1):
        print(f"read{number}_ns = {delay * 1e9:.4f}")
    print(f"read_access_ns = {max(worst) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    run_post(main, "edges")
