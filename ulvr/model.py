# ============================================================================
# ulvr/model.py   leakage, margin and access model of ULVR16X16
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ulvr import stimulus, waves

CELLS = stimulus.WORDS * stimulus.BITS
SETTLE_PCT = 2.0
NGSPICE_LIMIT_S = 1800


class ModelError(Exception):
    pass


class NotBistable(ModelError):
    pass


# ----------------------------------------------------------------------------
# Retention leakage
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    """Block currents at the corner, in amperes, each in its normal direction."""
    cell_vvdd: float        # one cell from VVDD, mean of its two states
    cell_vret: float        # one cell's feedback gates from VRET
    header_vdda: float      # drawn from VDDA by the off header
    header_vvdd: float      # delivered by the off header into VVDD
    switch_own: float       # retention switch junctions, both sides


@dataclass(frozen=True)
class Rails:
    vdda: float
    vret: float

    @property
    def total(self):
        return abs(self.vdda) + abs(self.vret)


def retention_leakage(blocks, cells=CELLS):
    """Rail currents of the core in retention from the current balance of VVDD.

    VVDD takes the cells' current and the switch's own junction current, and
    gets it from the header's off current and the retention switch, so VRET
    supplies whatever the header does not.
    """
    load = cells * blocks.cell_vvdd + blocks.switch_own
    through_switch = load - blocks.header_vvdd
    return Rails(vdda=blocks.header_vdda, vret=through_switch + cells * blocks.cell_vret)


def error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise ModelError(f"cannot compare model {model!r} with transistors {transistors!r}")
    return 100.0 * abs(model - transistors) / abs(transistors)


def settled(early, late, limit=SETTLE_PCT):
    """Two successive window averages agree within limit percent."""
    if late == 0:
        return early == 0
    return 100.0 * abs(late - early) / abs(late) <= limit


# ----------------------------------------------------------------------------
# Static noise margin from the transfer curves
# ----------------------------------------------------------------------------

def butterfly_snm(x, left, right_inverse):
    """Side of the largest square in the smaller lobe of a butterfly plot.

    left is Q = f(QB) sampled at QB = x, right_inverse is QB = g(Q) sampled at
    Q = x. Both are turned by 45 degrees (Seevinck), where a square's diagonal
    is the vertical gap between the curves.
    """
    x = np.asarray(x, dtype=float)
    left = np.asarray(left, dtype=float)
    right_inverse = np.asarray(right_inverse, dtype=float)
    if not (len(x) == len(left) == len(right_inverse)) or len(x) < 3:
        raise ModelError("transfer curves of unequal or too short length")
    if not (np.all(np.isfinite(left)) and np.all(np.isfinite(right_inverse))):
        raise ModelError("transfer curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelError("sweep does not rise monotonically")

    # (QB, Q) points of each curve in turned axes u = (QB - Q), v = (QB + Q)
    u_left, v_left = (x - left) / math.sqrt(2), (x + left) / math.sqrt(2)
    u_right, v_right = (right_inverse - x) / math.sqrt(2), (right_inverse + x) / math.sqrt(2)
    order_left, order_right = np.argsort(u_left), np.argsort(u_right)
    low = max(u_left.min(), u_right.min())
    high = min(u_left.max(), u_right.max())
    grid = np.linspace(low, high, 4001)
    gap = (np.interp(grid, u_left[order_left], v_left[order_left])
           - np.interp(grid, u_right[order_right], v_right[order_right]))

    # A lobe is bounded by two crossings. The curves meet at the rails, where
    # the gap only touches zero, so an end within 1% of the swing counts too.
    touch = 0.01 * max(np.abs(left).max(), np.abs(right_inverse).max())
    signed = np.nonzero(gap)[0]
    flips = np.nonzero(np.sign(gap[signed[:-1]]) != np.sign(gap[signed[1:]]))[0]
    crossings = [int(signed[flip + 1]) for flip in flips]
    if abs(gap[0]) <= touch:
        crossings.insert(0, 0)
    if abs(gap[-1]) <= touch:
        crossings.append(len(gap) - 1)
    lobes = {1: 0.0, -1: 0.0}
    for start, stop in zip(crossings, crossings[1:]):
        segment = gap[start:stop + 1]
        side = 1 if segment.sum() > 0 else -1
        lobes[side] = max(lobes[side], np.abs(segment).max())
    if not all(lobes.values()):
        raise NotBistable("the transfer curves enclose fewer than two lobes, so the cell is not bistable")
    return min(lobes.values()) / math.sqrt(2)


# ----------------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stages:
    """Read path delays at the corner, in seconds, and the bitline terms."""
    clock_to_wordline: float
    clock_to_sense: float
    sense_to_output: float
    bitline_farads: float
    read_amperes: float
    split_volts: float


def bitline_split_time(stages):
    return stages.bitline_farads * stages.split_volts / stages.read_amperes


def access_time(stages):
    """Clock edge to latched data: the sense enable waits for its own timing
    chain or for the bitline split, whichever comes later."""
    sense = max(stages.clock_to_sense,
                stages.clock_to_wordline + bitline_split_time(stages))
    return sense + stages.sense_to_output


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_values(text, names):
    """Scalars printed by ngspice as 'name = value'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unreadable value in '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"ngspice printed a value that is not finite for {', '.join(bad)}")
    return found


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "timestep too small" in lowered
                or "fatal" in lowered or "aborted" in lowered or "no such vector" in lowered):
            raise ModelError(f"ngspice: {line.strip()}")


def run_deck(folder, name, deck, names):
    path = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                              stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                              timeout=NGSPICE_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {NGSPICE_LIMIT_S} s") from error
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    text = log.read_text()
    check_log(text)
    return printed_values(text, names)


BLOCK_DECK = """\
* ULVR model blocks in retention: two cells, header and retention switch
.include {header}
.include {netlist}
.option gmin=1e-15 method=gear

* cells on their own rails, one in each state, wordline and bitlines parked
vcell1 rail1  0  {{vret}}
vcell0 rail0  0  {{vret}}
vgate  fbgate 0  {{vret}}
xone   bl1 blb1 wl rail1 fbgate 0 ulvr_cell
xzero  bl0 blb0 wl rail0 fbgate 0 ulvr_cell
rwl    wl   0 1k
rbl1   bl1  0 1k
rblb1  blb1 0 1k
rbl0   bl0  0 1k
rblb0  blb0 0 1k
.ic v(xone.q)={{vret}}  v(xone.qb)=0  v(xone.nl)={{vret}}  v(xone.nr)=0
.ic v(xzero.qb)={{vret}} v(xzero.q)=0 v(xzero.nr)={{vret}} v(xzero.nl)=0

* header off, its drain held where VVDD sits in retention
vvdda  vdda   0  {{vdd}}
rhdrg  vdda   hdrg 1k
vhdrv  hdrain 0  {{vret}}
xhdr   hdrg vdda hdrain ulvr_header

* retention switch on with no voltage across it
vvddh  vddh   0  {{vdd}}
rreton vddh   reton 1k
vswret swret  0  {{vret}}
vswvdd swvvdd 0  {{vret}}
xsw    reton swret swvvdd 0 ulvr_retsw

.control
set num_threads=1
{temperature}
save i(vcell1) i(vcell0) i(vgate) i(vvdda) i(vhdrv) i(vswret) i(vswvdd)
+ v(xone.q) v(xone.qb) v(xone.nl) v(xone.nr) v(xzero.q) v(xzero.qb) v(xzero.nl) v(xzero.nr)
tran {step} {stop} 0 {max_step}
meas tran one_early avg i(vcell1) from={early} to={late}
meas tran one_late  avg i(vcell1) from={late}  to={stop}
meas tran zero_early avg i(vcell0) from={early} to={late}
meas tran zero_late  avg i(vcell0) from={late}  to={stop}
meas tran gate_late avg i(vgate)  from={late}  to={stop}
meas tran vdda_late avg i(vvdda)  from={late}  to={stop}
meas tran drain_late avg i(vhdrv) from={late}  to={stop}
meas tran swret_late avg i(vswret) from={late} to={stop}
meas tran swvdd_late avg i(vswvdd) from={late} to={stop}
meas tran one_q  find v(xone.q)  at={stop}
meas tran one_qb find v(xone.qb) at={stop}
meas tran one_nl find v(xone.nl) at={stop}
meas tran one_nr find v(xone.nr) at={stop}
meas tran zero_q  find v(xzero.q)  at={stop}
meas tran zero_qb find v(xzero.qb) at={stop}
meas tran zero_nl find v(xzero.nl) at={stop}
meas tran zero_nr find v(xzero.nr) at={stop}
let cell_one_early = -one_early
let cell_one = -one_late
let cell_zero_early = -zero_early
let cell_zero = -zero_late
let cell_gate = -gate_late
let header_vdda = -vdda_late
let header_vvdd = drain_late
let switch_own = -(swret_late + swvdd_late)
print cell_one_early cell_one cell_zero_early cell_zero cell_gate header_vdda header_vvdd switch_own
print one_q one_qb one_nl one_nr zero_q zero_qb zero_nl zero_nr
.endc
.end
"""

BLOCK_NAMES = ("cell_one_early", "cell_one", "cell_zero_early", "cell_zero", "cell_gate",
               "header_vdda", "header_vvdd", "switch_own",
               "one_q", "one_qb", "one_nl", "one_nr", "zero_q", "zero_qb", "zero_nl", "zero_nr")
NODES = ("q", "qb", "nl", "nr")

# The high-side PD1-PD2 node settles for hundreds of microseconds at the cold
# corners, so the cells are held 20 ms and judged on the last quarter.
BLOCK_HOLD = 20e-3


def run_blocks(folder, header, netlist, temperature=None, name="blocks"):
    setting = "" if temperature is None else f"option temp={temperature:g}"
    deck = BLOCK_DECK.format(header=header, netlist=netlist, temperature=setting,
                             step=f"{BLOCK_HOLD / 2000:g}",
                             stop=f"{BLOCK_HOLD:g}", max_step=f"{BLOCK_HOLD / 400:g}",
                             early=f"{BLOCK_HOLD / 2:g}", late=f"{3 * BLOCK_HOLD / 4:g}")
    values = run_deck(folder, name, deck, BLOCK_NAMES)
    for state in ("one", "zero"):
        if not settled(values[f"cell_{state}_early"], values[f"cell_{state}"]):
            raise ModelError(f"cell storing {state} has not settled: "
                             f"{values[f'cell_{state}_early']:.4g} then {values[f'cell_{state}']:.4g} A")
    blocks = Blocks(cell_vvdd=(values["cell_one"] + values["cell_zero"]) / 2,
                    cell_vret=values["cell_gate"] / 2,
                    header_vdda=values["header_vdda"], header_vvdd=values["header_vvdd"],
                    switch_own=values["switch_own"])
    states = {1: {node: values[f"one_{node}"] for node in NODES},
              0: {node: values[f"zero_{node}"] for node in NODES}}
    return blocks, states


# ----------------------------------------------------------------------------
# Transistor reference: the drawn core
# ----------------------------------------------------------------------------

CORE_DECK = """\
* ULVR core in retention against the model
.include {header}
.include {netlist}

* Rails straight from their sources, as in the block runs. Through the bench's
* 10 ohm and 1 nF feed the solver resolves the VRET current only to about a
* picoampere, which is the whole core at ss_cold.
vvdda  vdda      0  {{vdd}}
vvret  vret      0  {{vret}}
vvddh  vddh_src  0  {{vdd}}
.include {root}/benches/core_retention.inc
.ic v(vvdd)={{vret}}
{initial}
.option gmin=1e-15 method=gear

.control
set num_threads=1
save i(vvdda) i(vvret) v(vvdd) v(vret)
tran 1n 4u 0 100n
meas tran vdda_early avg i(vvdda) from=2u to=3u
meas tran vdda_late  avg i(vvdda) from=3u to=4u
meas tran vret_early avg i(vvret) from=2u to=3u
meas tran vret_late  avg i(vvret) from=3u to=4u
meas tran vvdd_end find v(vvdd) at=4u
meas tran vret_end find v(vret) at=4u
let core_vdda_early = -vdda_early
let core_vdda = -vdda_late
let core_vret_early = -vret_early
let core_vret = -vret_late
let core_vvdd_offset = vvdd_end - vret_end
print core_vdda_early core_vdda core_vret_early core_vret core_vvdd_offset
.endc
.end
"""

CORE_NAMES = ("core_vdda_early", "core_vdda", "core_vret_early", "core_vret", "core_vvdd_offset")


def core_initial(states):
    """Switches that set the checkerboard at the block cells' settled levels."""
    targets = []
    for row in range(stimulus.WORDS):
        word = stimulus.checkerboard(row)
        for bit in range(stimulus.BITS):
            levels = states[(word >> bit) & 1]
            targets += [(stimulus.CORE_CELL_NODE.format(row=row, bit=bit, node=node),
                         f"{levels[node]:.6g}") for node in NODES]
    return "\n".join(stimulus.hold_lines(targets))


def run_core(folder, header, netlist, root, states):
    deck = CORE_DECK.format(header=header, netlist=netlist, root=root,
                            initial=core_initial(states))
    values = run_deck(folder, "core", deck, CORE_NAMES)
    early = abs(values["core_vdda_early"]) + abs(values["core_vret_early"])
    late = abs(values["core_vdda"]) + abs(values["core_vret"])
    if not settled(early, late):
        raise ModelError(f"core has not settled: {early:.4g} then {late:.4g} A")
    return Rails(vdda=values["core_vdda"], vret=values["core_vret"]), values["core_vvdd_offset"]


# ----------------------------------------------------------------------------
# Margins from the transfer curves
# ----------------------------------------------------------------------------

# The half-cell curves come from the butterfly deck, which forces one storage
# node of each extracted cell and reads the other, on 0.38 V in retention and
# at 1.62 V in read, as the QSNM rows are taken.
BUTTERFLY_DECK = "benches/butterfly.sp"
BUTTERFLY_DATA = "butterfly.txt"
BUTTERFLY_COLUMNS = ("ret_qb_in", "ret_q_out", "ret_q_in", "ret_qb_out",
                     "read_qb_in", "read_q_out", "read_q_in", "read_qb_out")


def read_butterfly(path):
    try:
        table = waves.read_wrdata(path, "v-sweep")
    except waves.WaveError as error:
        raise ModelError(str(error)) from error
    if list(table)[1:] != list(BUTTERFLY_COLUMNS) or len(table["v-sweep"]) < 3:
        raise ModelError(f"{path}: expected a sweep and {', '.join(BUTTERFLY_COLUMNS)}")
    return table


def margins_from(table):
    """Retention and read static noise margins, in volts."""
    return {mode: butterfly_snm(table[f"{mode}_qb_in"], table[f"{mode}_q_out"],
                                table[f"{mode}_qb_out"])
            for mode in ("ret", "read")}


def run_margins(folder, header, netlist, root, hold=None, name="margins"):
    """Margins from the butterfly deck, on its own 0.38 V or on hold volts."""
    body = (Path(root) / BUTTERFLY_DECK).read_text().splitlines()[1:]
    if hold is not None:
        rail = [index for index, line in enumerate(body) if line.startswith(".param vhold")]
        if len(rail) != 1:
            raise ModelError(f"{BUTTERFLY_DECK} has no single .param vhold line")
        body[rail[0]] = f".param vhold = {hold:g}"
    deck = "\n".join(["* ULVR model transfer curves", f".include {header}",
                      f".include {netlist}"] + body) + "\n"
    data = Path(folder) / BUTTERFLY_DATA
    if data.exists():
        data.unlink()
    run_deck(folder, name, deck, ("points",))
    table = read_butterfly(data)
    if not np.allclose(table["ret_qb_in"], table["ret_q_in"]) or \
            not np.allclose(table["read_qb_in"], table["read_q_in"]):
        raise ModelError("the two halves were not swept over the same points")
    return margins_from(table)


# ----------------------------------------------------------------------------
# Read path stages
# ----------------------------------------------------------------------------

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPLIT_VOLTS = 0.12          # least split at SAE that the sense rows accept
PROBE_AMPERES = 10e-6       # bitline charge probe
SLICE_RESET_EDGES = (1e-9, 2.5e-9, 4e-9)   # short edges that bring the sequencer to ACTIVE
SLICE_READS = (10e-9, 30e-9)                # edges that read row 0, then row 1
SLICE_EDGE = SLICE_READS[1]
SLICE_STOP = SLICE_EDGE + 5e-9              # Q has settled 5 ns after the edge


def slice_clock(edge=stimulus.EDGE):
    """Clock of the slice: three short pulses through reset, then two reads."""
    points = [(0.0, 0)]
    pulses = [(start, 0.6e-9) for start in SLICE_RESET_EDGES]
    pulses += [(start, stimulus.PERIOD / 2 - edge) for start in SLICE_READS]
    for start, high in pulses:
        points += [(start, 0), (start + edge, 1), (start + edge + high, 1), (start + 2 * edge + high, 0)]
    return "pwl(" + " ".join(f"{time:.4g} {'{vdd}' if level else 0}" for time, level in points) + ")"


def slice_lines(bits=stimulus.BITS, words=stimulus.WORDS):
    """Periphery of the macro with row 0 and column 0 of extracted cells.

    Row 0 stores 0x0000 and row 1 stores 0xFFFF, so the second read turns
    every output from 0 to 1 and column 0 sees its whole bitline load. The
    routed always-on and timing blocks drive it from their own reset.
    """
    lines = []
    pins = {"en": "{vdd}", "we": "0", "ret": "0"}
    pins.update({f"d{bit}": "0" for bit in range(bits)})
    pins.update({f"a{bit}": "0" for bit in range(1, 4)})
    for name, level in pins.items():
        lines.append(f"vin_{name} {name}_src 0 {level}")
        lines.append(f"rin_{name} {name}_src {name} {stimulus.SOURCE_OHMS}")
    lines.append(f"vin_clk clk_src 0 {slice_clock()}")
    lines.append(f"rin_clk clk_src clk {stimulus.SOURCE_OHMS}")
    lines.append(f"vin_rstn rstn_src 0 pwl(0 0 0.5n 0 {0.5e-9 + stimulus.EDGE:g} {{vdd}})")
    lines.append(f"rin_rstn rstn_src rstn {stimulus.SOURCE_OHMS}")
    switch = SLICE_READS[0] + 10.5e-9
    lines.append(f"vin_a0 a0_src 0 pwl(0 0 {switch:g} 0 {switch + stimulus.EDGE:g} {{vdd}})")
    lines.append(f"rin_a0 a0_src a0 {stimulus.SOURCE_OHMS}")

    data = " ".join(f"d{bit}" for bit in range(bits))
    registered = " ".join(f"dr{bit}" for bit in range(bits))
    lines.append(f"xaon a0 a1 a2 a3 access ar0 ar1 ar2 ar3 clear_b clk {data} {registered}"
                 " en park rdy ret rstn sleep we write_access vddh 0 ulvr_aon")
    lines.append("xtiming access clear_b clk park preb sae wlen wren write_access vddp 0 ulvr_timing")
    lines.append("xpredecode_low  ar0 ar1 wlen pl0 pl1 pl2 pl3 vddp 0 ulvr_predecoder")
    lines.append("xpredecode_high ar2 ar3 vddp ph0 ph1 ph2 ph3 vddp 0 ulvr_predecoder")
    for row in range(words):
        lines.append(f"xrow{row} pl{row % 4} ph{row // 4} rs{row} vddp 0 ulvr_row_nor")
        lines.append(f"xdriver{row} rs{row} wl{row} vddp 0 ulvr_wl_driver")
    for bit in range(bits):
        lines.append(f"xprecharge{bit} preb park bl{bit} blb{bit} vddp 0 ulvr_precharge")
        lines.append(f"xwrite{bit} dr{bit} wren bl{bit} blb{bit} vddp 0 ulvr_write_driver")
        lines.append(f"xsense{bit} sae bl{bit} blb{bit} q{bit} vddp 0 ulvr_sense_amp")
        lines.append(f"xload{bit} q{bit} 0 0 vddp vddp qload{bit} sky130_fd_sc_hd__inv_4")
    for bit in range(bits):
        lines.append(f"xr0c{bit} bl{bit} blb{bit} wl0 vvdd vret 0 ulvr_cell")
        lines.append(f".ic v(xr0c{bit}.q)=0 v(xr0c{bit}.qb)={{vdd}}")
    for row in range(1, words):
        lines.append(f"xr{row}c0 bl0 blb0 wl{row} vvdd vret 0 ulvr_cell")
        lines.append(f".ic v(xr{row}c0.q)={{vdd}} v(xr{row}c0.qb)=0")
    return "\n".join(lines)


READ_DECK = """\
* ULVR model read path stages
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/build/spice/ulvr_aon.spice
.include {root}/build/spice/ulvr_timing.spice

* An inner node of the write access flip-flop floats at the operating point
* while the access and timing blocks close their loop through CLEAR_B, and
* the solver finds no operating point. Every node gets 1 Tohm to ground,
* which draws at most 2 pA against the 10 uA bitline probe.
.option klu rshunt=1e12
.csparam half = {{vdd/2}}
vvddp  vddp  0  {{vdd}}
vvddh  vddh  0  {{vdd}}
vvvdd  vvdd  0  {{vdd}}
vvret  vret  0  {{vret}}

* cell read current: wordline on, both bitlines held at VDD, Q low
vbl    blr   0  {{vdd}}
vblb   blbr  0  {{vdd}}
xread  blr blbr vddp vvdd vret 0 ulvr_cell
.ic v(xread.q)=0 v(xread.qb)={{vdd}}

* bitline capacitance: a column of 16 cells with its periphery, all idle,
* charged down by a current probe
{column}
vpreb  prebc 0  {{vdd}}
iprobe blc   0  pwl(0 0 1n 0 1.01n {probe} 3n {probe} 3.01n 0)
.ic v(blc)={{vdd}} v(blbc)={{vdd}}

* read path slice
{slice}

.control
set num_threads=1
save v(clk) v(wl1) v(sae) v(q0) v(bl0) v(blb0) v(blc) i(vbl)
* the second read's edge is the fifth, and Q has settled 5 ns after it
tran 5p {stop} 0 20p
meas tran bitline_current avg i(vbl) from=0.5n to=1n
meas tran probe_v1 find v(blc) at=1.5n
meas tran probe_v2 find v(blc) at=2.5n
meas tran clock_edge when v(clk)=$&half rise=5
meas tran wordline_up when v(wl1)=$&half rise=1
meas tran sense_up when v(sae)=$&half rise=2
meas tran output_up when v(q0)=$&half rise=1
meas tran split_at_sense find v(bl0) at=sense_up
meas tran splitb_at_sense find v(blb0) at=sense_up
let bitline_farads = {probe} * 1n / (probe_v1 - probe_v2)
let clock_to_wordline = wordline_up - clock_edge
let clock_to_sense = sense_up - clock_edge
let sense_to_output = output_up - sense_up
let clock_to_output = output_up - clock_edge
let sense_split = split_at_sense - splitb_at_sense
let read_current = -bitline_current
print read_current bitline_farads clock_to_wordline clock_to_sense sense_to_output
+ clock_to_output sense_split
.endc
.end
"""

READ_NAMES = ("read_current", "bitline_farads", "clock_to_wordline", "clock_to_sense",
              "sense_to_output", "clock_to_output", "sense_split")


def column_lines(words=stimulus.WORDS):
    lines = ["xprechargec prebc 0 blc blbc vddp 0 ulvr_precharge",
             "xwritec 0 0 blc blbc vddp 0 ulvr_write_driver",
             "xsensec 0 blc blbc qc vddp 0 ulvr_sense_amp",
             "xloadc qc 0 0 vddp vddp qloadc sky130_fd_sc_hd__inv_4"]
    for row in range(words):
        lines.append(f"xcolumn{row} blc blbc 0 vvdd vret 0 ulvr_cell")
        level = "0" if row % 2 else "{vdd}"
        other = "{vdd}" if row % 2 else "0"
        lines.append(f".ic v(xcolumn{row}.q)={level} v(xcolumn{row}.qb)={other}")
    return "\n".join(lines)


def run_read(folder, header, netlist, root):
    stdcells = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / STDCELLS
    if not stdcells.exists():
        raise ModelError(f"no standard-cell netlist at {stdcells}")
    deck = READ_DECK.format(header=header, netlist=netlist, stdcells=stdcells, root=root,
                            column=column_lines(), slice=slice_lines(),
                            probe=f"{PROBE_AMPERES:g}", stop=f"{SLICE_STOP:g}")
    values = run_deck(folder, "read", deck, READ_NAMES)
    if values["read_current"] <= 0 or values["bitline_farads"] <= 0:
        raise ModelError(f"read current {values['read_current']:.4g} A or bitline capacitance "
                         f"{values['bitline_farads']:.4g} F is not positive")
    stages = Stages(clock_to_wordline=values["clock_to_wordline"],
                    clock_to_sense=values["clock_to_sense"],
                    sense_to_output=values["sense_to_output"],
                    bitline_farads=values["bitline_farads"],
                    read_amperes=values["read_current"], split_volts=SPLIT_VOLTS)
    return stages, values


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def leakage_figures(blocks, model, core, vvdd_offset):
    figures = {
        "model_cell_pa": blocks.cell_vvdd * 1e12,
        "model_header_pa": blocks.header_vdda * 1e12,
        "model_switch_pa": blocks.switch_own * 1e12,
        "model_vdda_na": model.vdda * 1e9,
        "model_vret_na": model.vret * 1e9,
        "model_leakage_na": model.total * 1e9,
        "core_vdda_na": core.vdda * 1e9,
        "core_vret_na": core.vret * 1e9,
        "core_leakage_na": core.total * 1e9,
        "core_vvdd_offset_mv": vvdd_offset * 1e3,
        "vdda_error_pct": error_pct(model.vdda, core.vdda),
        "vret_error_pct": error_pct(model.vret, core.vret),
        "leakage_error_pct": error_pct(model.total, core.total),
    }
    return figures


TEMPERATURES = range(0, 71, 10)
TEMPERATURE_TABLE = "leakage_temperature.csv"


def bench(folder, header, netlist, root):
    blocks, states = run_blocks(folder, header, netlist)
    model = retention_leakage(blocks)
    core, vvdd_offset = run_core(folder, header, netlist, root, states)
    figures = leakage_figures(blocks, model, core, vvdd_offset)

    margins = run_margins(folder, header, netlist, root)
    figures["model_qsnm_ret_mv"] = margins["ret"] * 1e3
    figures["model_qsnm_read_mv"] = margins["read"] * 1e3

    stages, read = run_read(folder, header, netlist, root)
    figures["model_read_current_ua"] = stages.read_amperes * 1e6
    figures["model_bitline_ff"] = stages.bitline_farads * 1e15
    figures["model_split_time_ns"] = bitline_split_time(stages) * 1e9
    figures["model_sense_margin_ns"] = (stages.clock_to_sense - stages.clock_to_wordline
                                        - bitline_split_time(stages)) * 1e9
    figures["model_access_ns"] = access_time(stages) * 1e9
    figures["slice_access_ns"] = read["clock_to_output"] * 1e9
    figures["slice_split_mv"] = read["sense_split"] * 1e3
    return figures


def temperature_sweep(folder, header, netlist):
    """Model leakage from 0 to 70 C at the corner's process and rails."""
    figures = {}
    rows = ["corner,temp_c,vdda_na,vret_na,total_na"]
    corner = environment("SIGNOFF_CORNER")
    for temperature in TEMPERATURES:
        blocks, _ = run_blocks(folder, header, netlist, temperature, f"blocks_{temperature}c")
        rails = retention_leakage(blocks)
        figures[f"model_leakage_{temperature}c_na"] = rails.total * 1e9
        rows.append(f"{corner},{temperature},{rails.vdda * 1e9:.6g},{rails.vret * 1e9:.6g},"
                    f"{rails.total * 1e9:.6g}")
    (Path(folder) / TEMPERATURE_TABLE).write_text("\n".join(rows) + "\n")
    return figures


HOLD_VOLTS = (0.25, 0.275, 0.30, 0.325, 0.35, 0.375, 0.40, 0.425, 0.45)
QSNM_TABLE = "qsnm_retention_rail.csv"


def qsnm_sweep(folder, header, netlist, root):
    """Model retention QSNM of the extracted cell against the retention rail."""
    figures = {}
    rows = ["corner,vret_v,qsnm_mv"]
    corner = environment("SIGNOFF_CORNER")
    for hold in HOLD_VOLTS:
        millivolts = round(hold * 1000)
        try:
            margin = run_margins(folder, header, netlist, root, hold, f"margins_{millivolts}mv")["ret"]
        except NotBistable:
            margin = 0.0
        figures[f"model_qsnm_{millivolts}mv"] = margin * 1e3
        rows.append(f"{corner},{hold:g},{margin * 1e3:.4g}")
    (Path(folder) / QSNM_TABLE).write_text("\n".join(rows) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ulvr.model")
    parser.add_argument("mode", nargs="?", default="bench",
                        choices=("bench", "temperature", "qsnm"))
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if args.mode == "bench":
            figures = bench(folder, header, netlist, os.getcwd())
        elif args.mode == "temperature":
            figures = temperature_sweep(folder, header, netlist)
        else:
            figures = qsnm_sweep(folder, header, netlist, os.getcwd())
    except (ModelError, waves.WaveError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
