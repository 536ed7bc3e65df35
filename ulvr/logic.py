# ============================================================================
# ulvr/logic.py   sequencer bench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/ulvr_sequencer.sv", "rtl/ulvr16x16.sv"]
BENCH = "benches/logic/ulvr_sequencer_tb.sv"
RESET = "benches/logic/ulvr_reset_tb.sv"
ORDER = ["bench_failures", "reset_unknown_outputs", "bench_checks"]
TIMEOUT_S = 120


class LogicError(Exception):
    pass


def parse_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise LogicError(f"{name}: {len(lines)} summary lines, expected one")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise LogicError(f"{name}: garbled summary line {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def bench_figures(text):
    """Failures and checks of the bench, which must list one FAIL line per failure."""
    figures = parse_figures(text, ["bench_failures", "bench_checks"])
    listed = sum(line.startswith("FAIL at") for line in text.splitlines())
    if listed != figures["bench_failures"]:
        raise LogicError(f"bench_failures = {figures['bench_failures']} but {listed} FAIL lines")
    if figures["bench_checks"] == 0:
        raise LogicError("the bench made no checks")
    return figures


def run(command, folder, log, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]} failed: {error}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(folder, top, bench):
    """Compiles one top with the sequencer and the macro view, runs it and returns its output."""
    program = str(folder.resolve() / f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", program] + SOURCES + [bench],
        folder, f"{top}.compile.log", cwd=".")
    return run(["vvp", "-n", program], folder, f"{top}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic/run")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = bench_figures(simulate(folder, "ulvr_sequencer_tb", BENCH))
        reset = simulate(folder, "ulvr_reset_tb", RESET)
        figures.update(parse_figures(reset, ["reset_unknown_outputs"]))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
