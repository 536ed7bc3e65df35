# ============================================================================
# ulvr/flow.py   sequencer through the stock OpenROAD flow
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
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_DIR = ROOT / "flow" / "ulvr_sequencer"
DESIGN = "ulvr_sequencer"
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


def run_flow(work, env, flow_home):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}",
               f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={THREADS}",
               "finish", "drc"]
    run_logged(command, work / "flow.log", FLOW_LIMIT_S, work, env)


def run_sta(corner, library, results, folder, env):
    env = dict(env, ULVR_CORNER=corner, ULVR_LIB=str(library),
               ULVR_NETLIST=str(results / "6_final.v"),
               ULVR_SPEF=str(results / "6_final.spef"),
               ULVR_SDC=str(DESIGN_DIR / "constraint.sdc"))
    for name in ("ULVR_LIB", "ULVR_NETLIST", "ULVR_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing file {env[name]}")
    log = folder / f"sta_{corner}.log"
    command = ["sta", "-no_init", "-no_splash", "-exit", str(DESIGN_DIR / "final_sta.tcl")]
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
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"missing flow {flow_home / 'Makefile'}")

    env = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root))
    work = folder / "work"
    start = time.monotonic()
    run_flow(work, env, flow_home)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Route violations
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    in_report = drc_violations(read_text(reports / "5_route_drc.rpt"))
    in_log = route_log_violations(read_text(logs / "5_2_route.log"))
    if in_report != in_log:
        raise FlowError(f"the DRC report holds {in_report} violations, the route log {in_log}")

    layout_drc = layout_drc_items(read_text(reports / "6_drc.lyrdb"))

    # Timing at each corner
    figures = {corner: run_sta(corner, library_dir / name, results, folder, env)
               for corner, name in LIBRARIES.items()}
    cells, core_area = design_size(logs / "6_report.json")

    print(f"route_violations = {in_report}")
    for corner in LIBRARIES:
        print(f"worst_slack_{corner}_ns = {worst_slack(figures[corner]):.4f}")
    for corner in LIBRARIES:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    print(f"layout_drc_violations = {layout_drc}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
