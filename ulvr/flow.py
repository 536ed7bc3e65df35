# ============================================================================
# ulvr/flow.py   standard-cell blocks through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "sky130hd"
VARIANT = "base"

FLOW_LIMIT_S = 420
STA_LIMIT_S = 60
THREADS = 2

LIBRARIES = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    design: str

    @property
    def folder(self):
        return ROOT / "flow" / self.design


BLOCKS = (
    Block("aon",    "ulvr_aon"),
    Block("timing", "ulvr_timing"),
)


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

BBOX = re.compile(r"^\s*bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+")


def drc_violations(text):
    """Violations in a detailed-route DRC report; an empty report has none."""
    count = 0
    record = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("violation type:"):
            _close_record(record)
            record = {"line": number, "srcs": False, "bbox": False}
            count += 1
        elif record is None or not line[:1].isspace():
            raise FlowError(f"DRC report line {number} is not part of a violation: {line.strip()!r}")
        elif line.lstrip().startswith("srcs:"):
            record["srcs"] = True
        elif BBOX.match(line):
            record["bbox"] = True
    _close_record(record)
    return count


def _close_record(record):
    if record is not None and not (record["srcs"] and record["bbox"]):
        raise FlowError(f"DRC report violation at line {record['line']} has no srcs or bbox")


def route_log_violations(text):
    """The last violation count that the detailed router logged."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("the detailed route log does not end its routing")
    return int(counts[-1])


def layout_drc_items(text):
    """Markers in the flow's KLayout DRC database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC database does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC database has no items section")
    return len(items.findall("item"))


def sta_figures(text):
    """Setup and hold slack (ns) and unannotated loaded drivers of one corner."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(corner|setup_slack_ns|hold_slack_ns|unannotated_loaded_drivers) = (\S+)$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"the timing log gives {name} twice")
        figures[name] = value
    for name in ("corner", "setup_slack_ns", "hold_slack_ns", "unannotated_loaded_drivers"):
        if name not in figures:
            raise FlowError(f"the timing log gives no {name}")

    result = {"corner": figures["corner"]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(figures[name])
        except ValueError:
            raise FlowError(f"{name} is not a number: {figures[name]!r}") from None
        # OpenSTA gives about 1e30 where no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} is {figures[name]}, so no path was timed")
        result[name] = value
    if not figures["unannotated_loaded_drivers"].isdigit():
        raise FlowError("unannotated_loaded_drivers is not a count")
    result["unannotated_loaded_drivers"] = int(figures["unannotated_loaded_drivers"])
    return result


def worst_slack(figures):
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


DONT_TOUCH_NAMES = ("dont_touch_delay_cells", "dont_touch_clock_gates")


def dont_touch_counts(text):
    """Kept delay cells and clock gates in the final database."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^(\w+) = (\d+)$", line.strip())
        if not match or match.group(1) not in DONT_TOUCH_NAMES:
            raise FlowError(f"dont_touch report line {number} does not parse: {line.strip()!r}")
        name, value = match.groups()
        if name in counts:
            raise FlowError(f"the dont_touch report gives {name} twice")
        counts[name] = int(value)
    for name in DONT_TOUCH_NAMES:
        if name not in counts:
            raise FlowError(f"the dont_touch report gives no {name}")
    return counts


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing file {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def run_logged(command, log, limit, cwd, env):
    """Run a command in its own process group; kill the group at the limit."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} passed its limit of {limit} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def run_flow(block, work, env, flow_home):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={block.folder / 'config.mk'}",
               f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={THREADS}",
               "finish", "drc"]
    run_logged(command, work / "flow.log", FLOW_LIMIT_S, work, env)


def run_sta(block, corner, library, results, folder, env):
    env = dict(env, ULVR_DESIGN=block.design, ULVR_CORNER=corner, ULVR_LIB=str(library),
               ULVR_NETLIST=str(results / "6_final.v"),
               ULVR_SPEF=str(results / "6_final.spef"),
               ULVR_SDC=str(block.folder / "constraint.sdc"))
    for name in ("ULVR_LIB", "ULVR_NETLIST", "ULVR_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing file {env[name]}")
    log = folder / f"sta_{block.name}_{corner}.log"
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "common" / "final_sta.tcl")]
    run_logged(command, log, STA_LIMIT_S, folder, env)
    figures = sta_figures(read_text(log))
    if figures["corner"] != corner:
        raise FlowError(f"{log} times corner {figures['corner']}, not {corner}")
    if figures["unannotated_loaded_drivers"]:
        raise FlowError(f"{figures['unannotated_loaded_drivers']} loaded drivers have no parasitics at {corner}")
    return figures


def design_size(metrics_file):
    metrics = json.loads(read_text(metrics_file))
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__core__area"]))
    except (KeyError, ValueError) as error:
        raise FlowError(f"{metrics_file} lacks the design size: {error}") from None


# ----------------------------------------------------------------------------
# One block
# ----------------------------------------------------------------------------
# The Makefile builds both blocks once into build/blocks, where the top's
# layout script and the SPICE converter read them; the bench judges that
# build, so the blocks that it passes are the ones the macro holds.

BUILD = ROOT / "build" / "blocks"
OUTPUTS = ("6_final.gds", "6_final.def", "6_final.v")


def block_dirs(block, work):
    base = work / block.design
    return (base / "reports" / PLATFORM / block.design / VARIANT,
            base / "results" / PLATFORM / block.design / VARIANT,
            base / "logs" / PLATFORM / block.design / VARIANT)


def build_block(block, work, env, flow_home):
    """Run the flow and copy the final layout and netlists beside the work."""
    folder = work / block.design
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run_flow(block, folder, env, flow_home)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    _, results, _ = block_dirs(block, work)
    for name in OUTPUTS:
        source = results / name
        if not source.is_file():
            raise FlowError(f"the flow wrote no {source}")
        shutil.copyfile(source, work / (block.design + Path(name).suffix))
    return wall, cpu


def judge_block(block, work, folder, env, library_dir):
    reports, results, logs = block_dirs(block, work)

    # Route violations
    in_report = drc_violations(read_text(reports / "5_route_drc.rpt"))
    in_log = route_log_violations(read_text(logs / "5_2_route.log"))
    if in_report != in_log:
        raise FlowError(f"{block.design}: the DRC report holds {in_report} violations, the route log {in_log}")

    # Kept timing cells, held by rows to the counts that the netlist writes
    kept = dont_touch_counts(read_text(reports / "6_dont_touch.rpt"))

    # Timing at each corner
    figures = {corner: run_sta(block, corner, library_dir / name, results, folder, env)
               for corner, name in LIBRARIES.items()}
    cells, core_area = design_size(logs / "6_report.json")

    return {
        "route_violations": in_report,
        "figures": figures,
        "kept": kept,
        "layout_drc": layout_drc_items(read_text(reports / "6_drc.lyrdb")),
        "cells": cells,
        "core_area": core_area,
    }


def print_block(block, result):
    name = block.name
    print(f"{name}_route_violations = {result['route_violations']}")
    for corner, figures in result["figures"].items():
        print(f"{name}_worst_slack_{corner}_ns = {worst_slack(figures):.4f}")
    for corner, figures in result["figures"].items():
        print(f"{name}_setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"{name}_hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    for kind, count in result["kept"].items():
        print(f"{name}_{kind} = {count}")
    print(f"{name}_layout_drc_violations = {result['layout_drc']}")
    print(f"{name}_cells = {result['cells']}")
    print(f"{name}_core_area_um2 = {result['core_area']:.1f}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def setting():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"missing flow {flow_home / 'Makefile'}")
    env = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root))
    return flow_home, library_dir, env


def build(work=BUILD):
    flow_home, _, env = setting()
    work.mkdir(parents=True, exist_ok=True)
    total = 0.0
    for block in BLOCKS:
        wall, cpu = build_block(block, work, env, flow_home)
        total += cpu
        print(f"{block.name}_flow_wall_s = {wall:.1f}")
        print(f"{block.name}_flow_cpu_s = {cpu:.1f}")
    print(f"flow_cpu_s = {total:.1f}")
    return 0


def judge(work=BUILD):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _, library_dir, env = setting()
    results = {block: judge_block(block, work, folder, env, library_dir) for block in BLOCKS}

    for block, result in results.items():
        print_block(block, result)

    # The worst of both blocks, under the names of the macro's flow rows
    print(f"route_violations = {sum(result['route_violations'] for result in results.values())}")
    for corner in LIBRARIES:
        worst = min(worst_slack(result["figures"][corner]) for result in results.values())
        print(f"worst_slack_{corner}_ns = {worst:.4f}")
    return 0


def main(argv):
    if argv == ["build"]:
        return build()
    if argv:
        raise FlowError(f"usage: python3 -m ulvr.flow [build], not {' '.join(argv)}")
    return judge()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
