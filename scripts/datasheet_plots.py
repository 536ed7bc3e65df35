# ============================================================================
# datasheet_plots.py   simulations and plots for the datasheet
# ============================================================================

import argparse
import csv
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ulvr import waves  # noqa: E402

CONFIG = "signoff/ulvr16x16.toml"
BUILD = os.path.join("build", "datasheet")
DOC = "doc"

BUTTERFLY_CONFIG = os.path.join(BUILD, "butterfly.toml")
BUTTERFLY_CORNERS = ("tt", "sf_cold")
BUTTERFLY_MODES = {
    "retention": ("ret", 0.38, "Retention, cell rail and feedback gate on 0.38 V"),
    "read":      ("read", 1.62, "Read at 1.62 V, wordline on, bitlines precharged"),
}
BUTTERFLY_COLUMNS = ("v-sweep", "ret_qb_in", "ret_q_out", "ret_q_in", "ret_qb_out",
                     "read_qb_in", "read_q_out", "read_q_in", "read_qb_out")

RETENTION_COLUMNS = ("time", "v(clk)", "v(ret)", "v(rdy)", "v(vret)", "v(xdut.xbank_vvdd)", "v(q0)")
LEAKAGE_COLUMNS = ("corner", "temp_c", "vdda_na", "vret_na", "total_na")
QSNM_COLUMNS = ("corner", "vret_v", "qsnm_mv")

WIDTH_INCH = 8.0
DPI = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_columns(path, first):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return waves.read_wrdata(path, first)
    except waves.WaveError as error:
        raise PlotError(str(error)) from error


def require(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which values cross level in the given direction."""
    start = time[0] if after is None else after
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            share = before / (before - now)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    edge = "rising" if rising else "falling"
    raise PlotError(f"no {edge} crossing of {level:g} after {start:.4g}")


def read_corner_table(path, columns, scale):
    """Rows of a corner,... CSV by corner, each sorted on the scale column."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [name for name in columns if name not in header]
            if missing:
                raise PlotError(f"{path}: no column {', '.join(missing)}")
            records = list(reader)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error

    corners = {}
    for number, record in enumerate(records, start=2):
        corner = (record["corner"] or "").strip()
        if not corner:
            raise PlotError(f"{path}:{number}: no corner name")
        try:
            values = [float(record[name]) for name in columns[1:]]
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a value is not finite")
        corners.setdefault(corner, []).append((number, values))

    if not corners:
        raise PlotError(f"{path} holds no data rows")
    result = {}
    for corner, rows in corners.items():
        rows.sort(key=lambda row: row[1][0])
        steps = [row[1][0] for row in rows]
        if len(set(steps)) != len(steps):
            raise PlotError(f"{path}: corner {corner} repeats a {scale}")
        if len(rows) < 2:
            raise PlotError(f"{path}: corner {corner} has a single {scale}")
        result[corner] = (rows, {name: np.array([row[1][column] for row in rows])
                                 for column, name in enumerate(columns[1:])})
    return result


def read_leakage(path):
    """Leakage by corner from the model's CSV, each corner sorted by temperature."""
    result = {}
    for corner, (rows, table) in read_corner_table(path, LEAKAGE_COLUMNS, "temperature").items():
        for number, (temp, _, _, total) in rows:
            if not 0 <= temp <= 70:
                raise PlotError(f"{path}:{number}: temperature {temp:g} C outside 0 to 70 C")
            if total <= 0:
                raise PlotError(f"{path}:{number}: total leakage {total:g} nA is not positive")
        result[corner] = table
    return result


def read_qsnm_rail(path):
    """Model retention QSNM by corner, each corner sorted by rail voltage."""
    result = {}
    for corner, (rows, table) in read_corner_table(path, QSNM_COLUMNS, "rail voltage").items():
        for number, (vret, qsnm) in rows:
            if not 0.1 <= vret <= 0.6:
                raise PlotError(f"{path}:{number}: rail {vret:g} V outside 0.1 to 0.6 V")
            if qsnm < 0:
                raise PlotError(f"{path}:{number}: QSNM {qsnm:g} mV is negative")
        result[corner] = table
    return result


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(config, bench, corners, out, reuse):
    if reuse and os.path.isdir(out):
        print(f"datasheet_plots: reusing {out}")
        return
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--out", out, "-j", "2"]
    print("datasheet_plots: " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise PlotError(f"cannot start signoff: {error}") from error
    if done.returncode != 0:
        raise PlotError(f"signoff sim {bench} exited with {done.returncode}")


def run_file(out, bench, corner, name):
    path = os.path.join(out, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"no {name} from {bench} at {corner} in {out}")
    return path


def write_butterfly_config(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write('# written by scripts/datasheet_plots.py\n'
                     f'include = "{CONFIG}"\n\n'
                     '[[bench]]\n'
                     'name = "butterfly"\n'
                     'deck = "benches/butterfly.sp"\n')


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def save(figure, png, dpi=DPI):
    figure.savefig(png, dpi=dpi, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet_plots: wrote {png} ({os.path.getsize(png) // 1024} kB)")


def plot_retention(path, png, run_name):
    table = read_columns(path, "time")
    require(table, RETENTION_COLUMNS, path)
    time = table["time"] * 1e9
    supply = float(np.max(table["v(ret)"]))
    if supply <= 0:
        raise PlotError(f"{path}: RET never rises")
    half = supply / 2

    ret_rise = crossing(time, table["v(ret)"], half, True)
    ret_fall = crossing(time, table["v(ret)"], half, False, ret_rise)
    rdy_fall = crossing(time, table["v(rdy)"], half, False, ret_rise)
    rdy_rise = crossing(time, table["v(rdy)"], half, True, ret_fall)
    windows = ((time[0], ret_rise + 160), (ret_fall - 40, time[-1]))

    # RET and RDY share a panel; the hold is cut out of the time axis
    panels = (
        (("v(clk)", "CLK"),),
        (("v(ret)", "RET"), ("v(rdy)", "RDY")),
        (("v(xdut.xbank_vvdd)", "VVDD"), ("v(vret)", "VRET")),
        (("v(q0)", "Q[0]"),),
    )
    figure, axes = plt.subplots(len(panels), 2, sharey="row", figsize=(WIDTH_INCH, 5.6),
                                gridspec_kw={"width_ratios": [w[1] - w[0] for w in windows],
                                             "wspace": 0.04})
    for row, traces in enumerate(panels):
        for column, (start, stop) in enumerate(windows):
            axis = axes[row][column]
            inside = (time >= start) & (time <= stop)
            for name, label in traces:
                axis.plot(time[inside], table[name][inside], linewidth=0.9, label=label)
            axis.set_xlim(start, stop)
            for edge in (ret_rise, rdy_fall, ret_fall, rdy_rise):
                if start <= edge <= stop:
                    axis.axvline(edge, color="0.6", linewidth=0.6, linestyle=":")
            axis.tick_params(labelsize=7)
            if column == 0:
                axis.set_ylabel("V", fontsize=8)
                axis.legend(loc="upper left", fontsize=7, frameon=False, ncol=2)
            else:
                axis.tick_params(left=False)
            if row < len(panels) - 1:
                axis.tick_params(labelbottom=False)
        axes[row][0].spines["right"].set_visible(False)
        axes[row][1].spines["left"].set_visible(False)

    axes[-1][0].set_xlabel("time (ns)", fontsize=8)
    axes[-1][1].set_xlabel(f"time (ns), {windows[0][1]:.0f} to {windows[1][0]:.0f} ns not shown",
                           fontsize=8)
    axes[0][0].set_title("write, entry", fontsize=8, loc="left")
    axes[0][1].set_title("wake, read", fontsize=8, loc="left")
    figure.suptitle(f"Retention sequence at tt, whole extracted macro, 0.1 ns step ({run_name})",
                    fontsize=9)
    figure.subplots_adjust(left=0.07, right=0.99, top=0.91, bottom=0.09, hspace=0.15)
    save(figure, png)
    return {"ret_rise_ns": ret_rise, "rdy_fall_ns": rdy_fall,
            "ret_fall_ns": ret_fall, "rdy_rise_ns": rdy_rise}


def plot_butterfly(tables, mode, png, run_name):
    prefix, supply, title = BUTTERFLY_MODES[mode]
    figure, axis = plt.subplots(figsize=(WIDTH_INCH / 2, WIDTH_INCH / 2))
    styles = {"tt": "-", "sf_cold": "--"}
    for corner, (table, path) in tables.items():
        require(table, BUTTERFLY_COLUMNS, path)
        style = styles.get(corner, "-.")
        line, = axis.plot(table[f"{prefix}_qb_in"], table[f"{prefix}_q_out"], style,
                          linewidth=1.1, label=corner)
        axis.plot(table[f"{prefix}_qb_out"], table[f"{prefix}_q_in"], style,
                  linewidth=1.1, color=line.get_color())
    axis.set_xlim(-0.02 * supply, 1.02 * supply)
    axis.set_ylim(-0.02 * supply, 1.02 * supply)
    axis.set_aspect("equal")
    axis.set_xlabel("QB (V)", fontsize=8)
    axis.set_ylabel("Q (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, frameon=False)
    axis.set_title(f"{title}\nextracted cell ({run_name})", fontsize=8)
    figure.tight_layout()
    save(figure, png, dpi=2 * DPI)


def corner_axis(corners, x, y, log=False):
    """One curve a corner on a datasheet-sized axis."""
    figure, axis = plt.subplots(figsize=(WIDTH_INCH, 3.6))
    draw = axis.semilogy if log else axis.plot
    for corner, values in sorted(corners.items()):
        draw(values[x], values[y], marker="o", markersize=3, linewidth=1.0, label=corner)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3, color="0.85")
    return figure, axis


def finish_corner_plot(figure, axis, corners, xlabel, ylabel, title, png):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.legend(fontsize=7, frameon=False, ncol=len(corners))
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, png)


def plot_leakage(csv_path, png):
    corners = read_leakage(csv_path)
    figure, axis = corner_axis(corners, "temp_c", "total_na", log=True)
    axis.axhline(200, color="0.4", linewidth=0.8, linestyle="--")
    axis.text(1, 200, "200 nA limit", fontsize=7, va="bottom")
    axis.set_xlim(0, 70)
    finish_corner_plot(figure, axis, corners, "temperature (C)", "retention leakage (nA)",
                       f"Retention leakage of the array and both switches, model ({csv_path})", png)


def plot_qsnm_rail(csv_path, png):
    corners = read_qsnm_rail(csv_path)
    figure, axis = corner_axis(corners, "vret_v", "qsnm_mv")
    axis.axhline(80, color="0.4", linewidth=0.8, linestyle="--")
    axis.text(0.252, 81, "80 mV row on 0.38 V", fontsize=7, va="bottom")
    axis.axhline(40, color="0.6", linewidth=0.8, linestyle=":")
    axis.text(0.252, 41, "40 mV stretch row on 0.30 V", fontsize=7, va="bottom")
    axis.axvspan(0.38, 0.42, color="0.92")
    finish_corner_plot(figure, axis, corners, "retention rail VRET (V)", "retention QSNM (mV)",
                       f"Retention QSNM of the extracted cell, model ({csv_path})", png)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def job_retention(reuse):
    out = os.path.join(BUILD, "retention")
    simulate(CONFIG, "retention_plot", ["tt"], out, reuse)
    path = run_file(out, "retention_plot", "tt", "retention_q.txt")
    plot_retention(path, os.path.join(DOC, "retention_waveform.png"), out)


def job_butterfly(reuse):
    out = os.path.join(BUILD, "butterfly")
    write_butterfly_config(BUTTERFLY_CONFIG)
    simulate(BUTTERFLY_CONFIG, "butterfly", BUTTERFLY_CORNERS, out, reuse)
    tables = {}
    for corner in BUTTERFLY_CORNERS:
        path = run_file(out, "butterfly", corner, "butterfly.txt")
        tables[corner] = (read_columns(path, "v-sweep"), path)
    for mode in BUTTERFLY_MODES:
        plot_butterfly(tables, mode, os.path.join(DOC, f"butterfly_{mode}.png"), out)


LEAKAGE_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def joined_model_table(bench, name, reuse):
    """Runs a model bench at every corner and joins its per-corner tables."""
    out = os.path.join(BUILD, bench)
    simulate(CONFIG, bench, LEAKAGE_CORNERS, out, reuse)
    path = os.path.join(BUILD, name)
    lines = []
    for corner in LEAKAGE_CORNERS:
        with open(run_file(out, bench, corner, name)) as handle:
            table = handle.read().splitlines()
        lines += table if not lines else table[1:]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def job_leakage(reuse):
    path = joined_model_table("model_temperature", "leakage_temperature.csv", reuse)
    plot_leakage(path, os.path.join(DOC, "leakage_temperature.png"))


def job_qsnm(reuse):
    path = joined_model_table("model_qsnm", "qsnm_retention_rail.csv", reuse)
    plot_qsnm_rail(path, os.path.join(DOC, "qsnm_retention_rail.png"))


JOBS = {"retention": job_retention, "butterfly": job_butterfly, "leakage": job_leakage,
        "qsnm": job_qsnm}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(JOBS)} (default: all)")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from run folders already in build/datasheet")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in JOBS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    os.chdir(ROOT)

    failed = []
    for name in args.plots or list(JOBS):
        try:
            JOBS[name](args.reuse)
        except PlotError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
