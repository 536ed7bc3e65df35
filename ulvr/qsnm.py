# ============================================================================
# qsnm.py   quasi-static noise margin bench of the ULVR cell
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace

from ulvr import waves

CELL = "ulvr_cell"
OPEN_CELL = "ulvr_cell_qsnm"
CELL_PORTS = ("bl", "blb", "wl", "vvdd", "vret", "vss")
STORAGE_NETS = ("q", "qb", "nl", "nr")
GATE_Q = "qsnm_qn"
GATE_QB = "qsnm_qbn"
DATA_FILE = "qsnm.dat"
DECK_FILE = "qsnm.sp"
LOG_FILE = "qsnm.log"
COLUMNS = {"time": "time", "v(q)": "q", "v(qb)": "qb", "v(nl)": "nl", "v(nr)": "nr", "vn": "vn"}


class QsnmError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise QsnmError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def find_subckt(text, name):
    header = None
    body = []
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if header is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                header = tokens
            continue
        if keyword == ".ends":
            return header, body
        if keyword == ".subckt":
            raise QsnmError(f"nested .subckt inside {name}")
        body.append(line)
    if header is None:
        raise QsnmError(f"no .subckt {name} in the netlist")
    raise QsnmError(f".subckt {name} has no .ends")


def mosfet_nodes(tokens):
    """Return the four terminal tokens of a kit MOSFET instance, or None."""
    first = tokens[0][0].lower()
    if first not in "xm":
        return None
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            return None
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", token, re.IGNORECASE):
            if index != 5:
                raise QsnmError(f"MOSFET without four terminals: {' '.join(tokens[:index + 1])}")
            return tokens[1:5]
    return None


def match_net(nets, name):
    """Find a net by its schematic name, as is or behind a hierarchy prefix."""
    wanted = name.lower()
    prefixed = re.compile(r"[/._:]" + re.escape(wanted) + r"$")
    found = {net for net in nets if net.lower() == wanted or prefixed.search(net.lower())}
    if len(found) != 1:
        detail = "none" if not found else ", ".join(sorted(found))
        raise QsnmError(f"net {name.upper()} of the cell: expected one match, found {detail}")
    return found.pop()


def open_loop(text, cell=CELL):
    """Move the inverter gates off Q and QB onto two new ports for the noise sources.

    Returns the rewritten subcircuit and the bench nets for its ports, in order.
    """
    header, body = find_subckt(text, cell)
    ports = [token for token in header[2:] if "=" not in token]
    params = [token for token in header[2:] if "=" in token]
    unknown = [port for port in ports if port.lower() not in CELL_PORTS]
    missing = [port for port in CELL_PORTS if port not in {name.lower() for name in ports}]
    if unknown or missing:
        raise QsnmError(f"ports of {cell}: unknown {unknown}, missing {missing}")

    nets = set(ports)
    devices = []
    for line in body:
        tokens = line.split()
        nodes = mosfet_nodes(tokens)
        devices.append((tokens, nodes))
        if nodes:
            nets.update(nodes)
        elif tokens[0][0].lower() in "rcd":
            nets.update(tokens[1:3])

    storage = {name: match_net(nets, name) for name in STORAGE_NETS}
    if {GATE_Q, GATE_QB} & {net.lower() for net in nets}:
        raise QsnmError("the cell already uses the names of the noise nodes")

    gates = {storage["q"].lower(): GATE_Q, storage["qb"].lower(): GATE_QB}
    rewired = {GATE_Q: 0, GATE_QB: 0}
    lines = []
    for tokens, nodes in devices:
        if nodes and nodes[1].lower() in gates:
            tokens = list(tokens)
            tokens[2] = gates[nodes[1].lower()]
            rewired[tokens[2]] += 1
        lines.append(" ".join(tokens))
    if not all(rewired.values()):
        raise QsnmError("no inverter gate on Q or on QB")

    new_ports = ports + [storage[name] for name in STORAGE_NETS] + [GATE_Q, GATE_QB]
    out = [" ".join([".subckt", OPEN_CELL] + new_ports + params)] + lines + [".ends " + OPEN_CELL]
    instance = [port.lower() for port in ports] + list(STORAGE_NETS) + ["qn", "qbn"]
    return "\n".join(out) + "\n", instance


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@dataclass
class Ramp:
    edge: float
    set_time: float
    settle_time: float
    ramp_time: float
    set_level: float
    peak: float


@dataclass
class Phase:
    state: int
    sign: int
    ramp_start: float
    ramp_stop: float


def stimulus(ramp):
    """PWL of the left noise source and the two test phases (Q=1, then Q=0)."""
    points = [(0.0, 0.0)]
    phases = []
    now = 0.0
    level = 0.0
    for state, sign in ((1, 1), (0, -1)):
        # set the state by pushing both inputs the favourable way
        now += ramp.edge
        points.append((now, -sign * ramp.set_level))
        now += ramp.set_time
        points.append((now, -sign * ramp.set_level))
        now += ramp.edge
        points.append((now, 0.0))
        now += ramp.settle_time
        points.append((now, 0.0))
        start = now
        now += ramp.ramp_time
        points.append((now, sign * ramp.peak))
        phases.append(Phase(state, sign, start, now))
        level = sign * ramp.peak
    now += ramp.edge
    points.append((now, level))
    return points, phases


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Levels are shares of the cell supply. The retention ramp lasts 2000 s of simulated
# time because the cell nodes move on picoamperes at sf_cold, and a faster ramp reads
# the margin tens of millivolts high. The read ramp is slow too, since the cell's
# response slows down close to the flip.
MODES = {
    "read": Ramp(edge=0.2e-9, set_time=3e-9, settle_time=3e-9, ramp_time=100e-6,
                 set_level=0.5, peak=1.0),
    "retention": Ramp(edge=1e-3, set_time=50.0, settle_time=100.0, ramp_time=2000.0,
                      set_level=0.5, peak=1.0),
}

DECK = """\
* ULVR cell QSNM, {mode} mode
.include {header}
.include {cell}
.option gmin={gmin}

* supplies
vvdd   vvdd  0  {vvdd}
vret   vret  0  {vret}
vdd    vdd   0  {vdd}
vss    vss   0  0

{lines}

* cell with its loop opened
xcell {instance} {open_cell}
vleft  qbn qb {left}
vright qn  q  {right}

.save v(q) v(qb) v(nl) v(nr) v(qbn)
.control
option gmin={gmin}
tran {step:.6g} {stop:.12g} 0 {max_step:.6g}
let vn = v(qbn) - v(qb)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {data} v(q) v(qb) v(nl) v(nr) vn
.endc
.end
"""

READ_LINES = """\
* wordline on from its driver, bitlines held by the precharge devices
rwl  wl   vdd  1k
xpbl bl   vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb blb  vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"""

RETENTION_LINES = """\
* wordline held low, bitlines parked by the park devices
rwl  wl   vss  1k
xnbl bl   vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbb blb  vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"""


def write_deck(mode, header, cell_file, instance, vdd, vret, gmin, ramp):
    if mode not in MODES:
        raise QsnmError(f"unknown mode {mode}")
    vcell = vdd if mode == "read" else vret
    scaled = replace(ramp, set_level=ramp.set_level * vcell, peak=ramp.peak * vcell)
    points, phases = stimulus(scaled)
    stop = points[-1][0]
    deck = DECK.format(
        mode=mode, header=header, cell=cell_file, gmin=f"{gmin:g}",
        vvdd=f"{vcell:g}", vret=f"{vret:g}", vdd=f"{vdd:g}",
        lines=READ_LINES if mode == "read" else RETENTION_LINES,
        instance=" ".join(instance), open_cell=OPEN_CELL,
        left=pwl(points), right=pwl([(t, -v) for t, v in points]),
        step=scaled.ramp_time / 4000, stop=stop, max_step=scaled.ramp_time / 2000,
        data=DATA_FILE)
    return deck, phases, scaled


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_wrdata(path, columns=COLUMNS):
    try:
        vectors = waves.read_wrdata(path)
    except waves.WaveError as error:
        raise QsnmError(str(error)) from error
    if list(vectors) != list(columns):
        raise QsnmError(f"{path}: expected columns {list(columns)}, found {list(vectors)}")
    return {key: list(vectors[name]) for name, key in columns.items()}


def value_at(time, values, when):
    try:
        return waves.value_at(time, values, when)
    except waves.WaveError as error:
        raise QsnmError(str(error)) from error


def flip_noise(table, phase, supply):
    """Noise voltage at which the stored state flips during the phase's ramp."""
    time, noise = table["time"], table["vn"]
    diff = [q - qb for q, qb in zip(table["q"], table["qb"])]
    held = phase.sign  # Q above QB while Q=1 is held
    if time[-1] < phase.ramp_stop:
        raise QsnmError("waveform ends before the ramp")

    start = value_at(time, diff, phase.ramp_start)
    if held * start < 0.5 * supply:
        raise QsnmError(f"state Q={phase.state} was not set (Q-QB = {start:.3f} V)")

    for index in range(1, len(time)):
        if time[index] <= phase.ramp_start:
            continue
        if time[index] > phase.ramp_stop:
            break
        before, after = held * diff[index - 1], held * diff[index]
        if before > 0 >= after:
            share = before / (before - after)
            flip = noise[index - 1] + share * (noise[index] - noise[index - 1])
            return held * flip
    raise QsnmError(f"state Q={phase.state} did not flip up to the end of the ramp")


def high_node(table, phase):
    node = "nl" if phase.state == 1 else "nr"
    return value_at(table["time"], table[node], phase.ramp_start)


def measure(table, phases, supply):
    results = {}
    for phase in phases:
        results[f"qsnm_q{phase.state}_mv"] = 1e3 * flip_noise(table, phase, supply)
        results[f"node_q{phase.state}_mv"] = 1e3 * high_node(table, phase)
    results["qsnm_mv"] = min(results["qsnm_q1_mv"], results["qsnm_q0_mv"])
    results["node_mv"] = min(results["node_q1_mv"], results["node_q0_mv"])
    return results


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_log(path):
    try:
        with open(path) as handle:
            log = handle.read()
    except OSError as error:
        raise QsnmError(f"no ngspice log: {error}") from error
    for line in log.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "timestep too small" in lowered
                or "fatal" in lowered or "aborted" in lowered):
            raise QsnmError(f"ngspice: {line.strip()}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise QsnmError(f"{name} is not set")
    return value


def run(mode, ramp_scale=1.0, gmin=1e-15):
    if not ramp_scale > 0 or not gmin > 0:
        raise QsnmError("ramp scale and gmin must be positive")
    workdir = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vret = float(environment("SIGNOFF_VRET"))

    with open(netlist) as handle:
        cell_text, instance = open_loop(handle.read())
    cell_file = os.path.join(workdir, "ulvr_cell_qsnm.spice")
    with open(cell_file, "w") as handle:
        handle.write(cell_text)

    ramp = replace(MODES[mode], ramp_time=MODES[mode].ramp_time * ramp_scale)
    deck, phases, scaled = write_deck(mode, header, cell_file, instance, vdd, vret, gmin, ramp)
    with open(os.path.join(workdir, DECK_FILE), "w") as handle:
        handle.write(deck)
    data = os.path.join(workdir, DATA_FILE)
    if os.path.exists(data):
        os.remove(data)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "-o", LOG_FILE, DECK_FILE], cwd=workdir,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise QsnmError(f"ngspice exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    check_log(os.path.join(workdir, LOG_FILE))

    supply = vdd if mode == "read" else vret
    results = measure(read_wrdata(data), phases, supply)
    results["ramp_v_per_s"] = scaled.peak / scaled.ramp_time
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    results["ngspice_cpu_s"] = used
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ulvr.qsnm")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--ramp-scale", type=float, default=1.0,
                        help="stretch the noise ramp by this factor")
    parser.add_argument("--gmin", type=float, default=1e-15)
    args = parser.parse_args(argv)
    try:
        results = run(args.mode, args.ramp_scale, args.gmin)
    except (QsnmError, OSError, ValueError) as error:
        print(f"qsnm: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
