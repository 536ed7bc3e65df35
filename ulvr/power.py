# ============================================================================
# ulvr/power.py   active power of the active bench
# ============================================================================

import os

from ulvr import stimulus
from ulvr.leakage import window_average
from ulvr.waves import WaveError, read_wrdata, run_post, vector


def supply_power(time, rails, start, stop):
    """Mean power delivered by the rails over [start, stop].

    rails is a list of (volts, current) pairs of waveforms; ngspice counts a
    source's current positive into its positive node, so delivered power is -v*i.
    """
    if stop <= start:
        raise WaveError("the power window is empty")
    return sum(-window_average(time, volts * current, start, stop) for volts, current in rails)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = stimulus.active()
    waves = read_wrdata(os.path.join(folder, "active_i.txt"))
    time = vector(waves, "time")

    start, stop = plan.window
    ones = time * 0 + 1
    rails = [(vdd * ones, vector(waves, "i(vddh)")),
             (vdd * ones, vector(waves, "i(vdda)")),
             (vector(waves, "v(vret_src)"), vector(waves, "i(vret)"))]
    power = supply_power(time, rails, start, stop)
    cycles = (stop - start) / stimulus.PERIOD
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"energy_pj = {power * stimulus.PERIOD * 1e12:.3f}")
    print(f"cycles = {cycles:.0f}")
    return 0


if __name__ == "__main__":
    run_post(main, "power")
