# ============================================================================
# ulvr/stimulus.py   clocked input schedules of the macro benches
# ============================================================================
# Writes benches/*_stimulus.inc (python3 -m ulvr.stimulus) and tells the post
# scripts when each access happened and what it should return.

import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 20e-9          # 50 MHz
FIRST_EDGE = 10e-9
INPUT_DELAY = 0.5e-9    # inputs change this long after each rising edge
EDGE = 150e-12          # 0-100% edge of every driven input
SOURCE_OHMS = 200       # source impedance of every driven input
WORDS = 16
BITS = 16
RESET_EDGES = 1
IDLE_EDGES = 3
PRESET_RELEASE = 1e-9   # preset switches open here, well before the first edge
PRESET_EDGE = 0.1e-9
MACRO_PRESET_RELEASE = 150e-9  # the drawn macro's sequencer reaches RETAIN at 130 ns
# Storage nodes on the flat extracted bank and core (x1/n becomes x1_n), in
# the macro benches and in the core bench
CELL_NODE = "xdut.xbank_xcore_xarray_xr{row}c{bit}_{node}"
CORE_CELL_NODE = "xdut.xarray_xr{row}c{bit}_{node}"
BANK_CELL_NODE = "xdut.xcore_xarray_xr{row}c{bit}_{node}"


@dataclass(frozen=True)
class Cycle:
    """Inputs sampled at one rising edge, and the clock stop before it."""
    en: int = 0
    we: int = 0
    addr: int = 0
    data: int = 0
    ret: int = 0
    rstn: int = 1
    gap: float = 0.0


@dataclass(frozen=True)
class Schedule:
    name: str
    cycles: tuple
    stop: float
    hold_start: int = -1        # index of the last edge before the clock stops
    window: tuple = ()          # (start, stop) of a measured stretch
    preset: tuple = ()          # (address, word) pairs held by the cells at time zero


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def edge_times(cycles):
    times = []
    time = FIRST_EDGE
    for index, cycle in enumerate(cycles):
        if index:
            time += PERIOD + cycle.gap
        times.append(time)
    return times


def expected_reads(cycles, preset=()):
    """(edge index, address, word) of every read, from an ideal memory."""
    memory = dict(preset)
    reads = []
    for index, cycle in enumerate(cycles):
        if not (cycle.en and cycle.rstn):
            continue
        if cycle.we:
            memory[cycle.addr] = cycle.data
        elif cycle.addr in memory:
            reads.append((index, cycle.addr, memory[cycle.addr]))
    return reads


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

def _start():
    cycles = [Cycle(rstn=0)] * RESET_EDGES
    cycles += [Cycle()] * IDLE_EDGES
    return cycles


def _write_checkerboard(cycles):
    # the last write shares its edge with the retention request
    for row in range(WORDS):
        cycles.append(Cycle(en=1, we=1, addr=row, data=checkerboard(row), ret=int(row == WORDS - 1)))


def _enter(cycles, pins=Cycle(ret=1)):
    # DRAIN, PARK, SLEEP, RETAIN
    cycles += [pins] * 3


def retention(hold=1e-6):
    cycles = _start()
    _write_checkerboard(cycles)
    _enter(cycles)
    hold_start = len(cycles) - 1

    # wake request just after the first edge past the hold
    cycles.append(Cycle(ret=1, gap=hold))
    cycles += [Cycle()] * 2
    for row in range(WORDS):
        cycles.append(Cycle(en=1, addr=row))
    cycles.append(Cycle())
    stop = edge_times(cycles)[-1] + 2e-9
    return Schedule("retention", tuple(cycles), stop, hold_start)


def leakage(hold=400e-6):
    # The checkerboard is set by initial conditions, which saves 16 write
    # cycles of the macro. A read of word 0 on the request edge checks it and
    # sets the output latches. The pins then go to all ones, the opposite of
    # that access, and stay there.
    cycles = _start()
    cycles.append(Cycle(en=1, addr=0, ret=1))
    _enter(cycles, Cycle(en=1, we=1, addr=WORDS - 1, data=(1 << BITS) - 1, ret=1))
    stop = edge_times(cycles)[-1] + PERIOD + hold
    preset = tuple((row, checkerboard(row)) for row in range(WORDS))
    return Schedule("leakage", tuple(cycles), stop, len(cycles) - 1, preset=preset)


def leakage_clocked(hold=5e-6):
    # as leakage, with CLK running through the hold and the pins held
    plan = leakage()
    cycles = list(plan.cycles)
    cycles += [cycles[-1]] * round(hold / PERIOD)
    stop = edge_times(cycles)[-1] + PERIOD
    return Schedule("leakage_clocked", tuple(cycles), stop, plan.hold_start, preset=plan.preset)


def access():
    cycles = _start()
    cycles += [
        Cycle(en=1, we=1, addr=0, data=0x5555),
        Cycle(en=1, we=1, addr=9, data=0xAAAA),
        Cycle(en=1, addr=0),
        Cycle(en=1, addr=9),
        Cycle(en=1, addr=0),
    ]
    # Q is judged within half a period of the last read's edge.
    stop = edge_times(cycles)[-1] + PERIOD / 2
    return Schedule("access", tuple(cycles), stop)


def active():
    cycles = _start()
    first = len(cycles)
    for row, word in ((3, 0x5A5A), (12, 0xA5A5), (5, 0x3C3C), (10, 0xC3C3)):
        cycles.append(Cycle(en=1, we=1, addr=row, data=word))
        cycles.append(Cycle(en=1, addr=row))
    cycles.append(Cycle())
    times = edge_times(cycles)
    window = (times[first], times[first] + 8 * PERIOD)
    return Schedule("active", tuple(cycles), times[-1] + 2e-9, window=window)


SCHEDULES = {"retention": retention, "leakage": leakage, "leakage_clocked": leakage_clocked,
             "access": access, "active": active}


def schedule(name):
    try:
        return SCHEDULES[name]()
    except KeyError:
        raise ValueError(f"no schedule named {name!r}") from None


# ----------------------------------------------------------------------------
# PWL sources
# ----------------------------------------------------------------------------

def _ns(time):
    return f"{time * 1e9:.4f}n"


def _level(bit):
    return "{vdd}" if bit else "0"


def _pwl(points):
    fields = [f"{_ns(time)} {_level(bit)}" for time, bit in points]
    lines = []
    for start in range(0, len(fields), 6):
        lines.append("+ " + "  ".join(fields[start:start + 6]))
    return "\n".join(lines)


def input_points(values, times):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = times[index - 1] + INPUT_DELAY
            points.append((change, values[index - 1]))
            points.append((change + EDGE, values[index]))
    return points


def clock_points(times):
    points = [(0.0, 0)]
    for time in times:
        points += [(time - EDGE / 2, 0), (time + EDGE / 2, 1),
                   (time + PERIOD / 2 - EDGE / 2, 1), (time + PERIOD / 2 + EDGE / 2, 0)]
    return points


def _signals(cycles):
    signals = {
        "rstn": [cycle.rstn for cycle in cycles],
        "ret": [cycle.ret for cycle in cycles],
        "en": [cycle.en for cycle in cycles],
        "we": [cycle.we for cycle in cycles],
    }
    for bit in range(4):
        signals[f"a{bit}"] = [(cycle.addr >> bit) & 1 for cycle in cycles]
    for bit in range(BITS):
        signals[f"d{bit}"] = [(cycle.data >> bit) & 1 for cycle in cycles]
    return signals


def hold_lines(targets, release=PRESET_RELEASE):
    """Switches that hold each (node, level) until release.

    An .ic on the 512 storage nodes of the macro made each iteration of the
    operating point cost about a second, so the nodes are held through
    switches instead, and the cells keep their state once these open.
    """
    sources = {}
    for _, level in targets:
        if level != "0" and level not in sources:
            sources[level] = f"preset_{len(sources)}"
    lines = [f"v{name} {name} 0 {level}" for level, name in sources.items()]
    lines += [f"vpreset_hold preset_hold 0 pwl(0 1 {_ns(release)} 1 "
              f"{_ns(release + PRESET_EDGE)} 0)",
              ".model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e20"]
    for index, (node, level) in enumerate(targets):
        lines.append(f"spreset{index} {node} {sources.get(level, '0')} preset_hold 0 preset_switch")
    return lines


def preset_targets(preset, node=CELL_NODE, level="{vdd}", stack=False):
    """(node, level) of each storage node of the preset words (bit 1 is Q high).

    With stack, the PD1-PD2 node of the high side starts at the same level
    and the other at 0, as they sit in retention.
    """
    targets = []
    for row, word in preset:
        for bit in range(BITS):
            one = (word >> bit) & 1
            names = ("q", "qb", "nl", "nr") if one else ("qb", "q", "nr", "nl")
            high, low, stack_high, stack_low = (node.format(row=row, bit=bit, node=name)
                                                for name in names)
            targets += [(high, level), (low, "0")]
            if stack:
                targets += [(stack_high, level), (stack_low, "0")]
    return targets


def retention_preset_text(block="core", node=CORE_CELL_NODE, release=PRESET_RELEASE):
    """Checkerboard of the core, bank or macro bench, in retention on VRET."""
    preset = [(row, checkerboard(row)) for row in range(WORDS)]
    lines = [f"* {block}_leakage_ic.inc   checkerboard of the {block} bench in retention",
             "* Generated by python3 -m ulvr.stimulus from ulvr/stimulus.py; do not edit."]
    lines += hold_lines(preset_targets(preset, node, "{vret}", stack=True), release)
    return "\n".join(lines) + "\n"


def include_text(plan):
    times = edge_times(plan.cycles)
    lines = [
        f"* {plan.name}_stimulus.inc   inputs of the {plan.name} bench",
        "* Generated by python3 -m ulvr.stimulus from ulvr/stimulus.py; do not edit.",
        f".param tstop={_ns(plan.stop)}",
        "",
        "vin_clk clk_src 0 pwl(",
        _pwl(clock_points(times)) + ")",
        f"rin_clk clk_src clk {SOURCE_OHMS}",
    ]
    for name, values in _signals(plan.cycles).items():
        lines += ["", f"vin_{name} {name}_src 0 pwl(", _pwl(input_points(values, times)) + ")",
                  f"rin_{name} {name}_src {name} {SOURCE_OHMS}"]
    if plan.preset:
        lines += ["", "* cells at time zero"] + hold_lines(preset_targets(plan.preset))
    return "\n".join(lines) + "\n"


def write_all(folder):
    for name in SCHEDULES:
        path = Path(folder) / f"{name}_stimulus.inc"
        path.write_text(include_text(schedule(name)))
    (Path(folder) / "core_leakage_ic.inc").write_text(retention_preset_text())
    (Path(folder) / "bank_leakage_ic.inc").write_text(retention_preset_text("bank", BANK_CELL_NODE))
    (Path(folder) / "macro_leakage_ic.inc").write_text(retention_preset_text("macro", CELL_NODE, MACRO_PRESET_RELEASE))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "benches")
