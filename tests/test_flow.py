# ============================================================================
# test_flow.py   route and timing report parsers of the flow
# ============================================================================

import sys
from pathlib import Path

import pytest

from ulvr import flow
from ulvr.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return flow.read_text(CASES / name)


# ----------------------------------------------------------------------------
# Detailed route DRC
# ----------------------------------------------------------------------------

def test_clean_report_counts_zero():
    assert flow.drc_violations(case("flow_drc_clean.rpt")) == 0


def test_violations_are_counted():
    assert flow.drc_violations(case("flow_drc_three.rpt")) == 3


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_cut.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(FlowError):
        flow.drc_violations(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


def test_route_log_takes_the_last_count():
    assert flow.route_log_violations(case("flow_route_clean.log")) == 0
    assert flow.route_log_violations(case("flow_route_three.log")) == 3


def test_unfinished_route_log_fails():
    with pytest.raises(FlowError):
        flow.route_log_violations(case("flow_route_unfinished.log"))
    with pytest.raises(FlowError):
        flow.route_log_violations("")


def test_layout_drc_markers_are_counted():
    assert flow.layout_drc_items(case("flow_drc_clean.lyrdb")) == 0
    assert flow.layout_drc_items(case("flow_drc_two.lyrdb")) == 2


@pytest.mark.parametrize("text", ["", "<report-database></report-database>"])
def test_layout_drc_without_items_fails(text):
    with pytest.raises(FlowError):
        flow.layout_drc_items(text)


def test_cut_layout_drc_fails():
    with pytest.raises(FlowError):
        flow.layout_drc_items(case("flow_drc_cut.lyrdb"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_hold_is_the_worst():
    figures = flow.sta_figures(case("flow_sta_hold_worse.log"))
    assert figures["corner"] == "fast"
    assert figures["setup_slack_ns"] == pytest.approx(14.8477)
    assert figures["hold_slack_ns"] == pytest.approx(0.1537)
    assert flow.worst_slack(figures) == pytest.approx(0.1537)


def test_negative_setup_is_the_worst():
    figures = flow.sta_figures(case("flow_sta_setup_worse.log"))
    assert figures["corner"] == "slow"
    assert flow.worst_slack(figures) == pytest.approx(-0.4125)


@pytest.mark.parametrize("setup, hold, worst", [(2.5, -0.3, -0.3), (-0.3, 2.5, -0.3),
                                                 (1.25, 0.5, 0.5), (0.5, 1.25, 0.5)])
def test_worst_in_both_orders(setup, hold, worst):
    text = f"corner = slow\nunannotated_loaded_drivers = 0\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert flow.worst_slack(flow.sta_figures(text)) == pytest.approx(worst)


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log", "flow_sta_garbled.log",
                                  "flow_sta_no_hold.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        flow.sta_figures(case(name))


def test_repeated_figure_fails():
    text = case("flow_sta_hold_worse.log") + "hold_slack_ns = 0.9\n"
    with pytest.raises(FlowError):
        flow.sta_figures(text)


def test_missing_netlist_fails(tmp_path):
    library = CASES / "flow_sta_hold_worse.log"
    with pytest.raises(FlowError):
        flow.run_sta(flow.BLOCKS[0], "fast", library, tmp_path, tmp_path, {})


# ----------------------------------------------------------------------------
# Kept timing cells
# ----------------------------------------------------------------------------

def test_kept_cells_are_read():
    counts = flow.dont_touch_counts(case("flow_dont_touch_timing.rpt"))
    assert counts == {"dont_touch_delay_cells": 4, "dont_touch_clock_gates": 1}


@pytest.mark.parametrize("name", ["flow_dont_touch_cut.rpt", "flow_dont_touch_garbled.rpt"])
def test_bad_kept_cell_report_fails(name):
    with pytest.raises(FlowError):
        flow.dont_touch_counts(case(name))


@pytest.mark.parametrize("text", ["", "dont_touch_clock_gates = 1\ndont_touch_clock_gates = 1\n"
                                      "dont_touch_delay_cells = 4\n"])
def test_empty_or_repeated_kept_cell_report_fails(text):
    with pytest.raises(FlowError):
        flow.dont_touch_counts(text)


def test_missing_kept_cell_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_text(tmp_path / "6_dont_touch.rpt")


def test_every_block_has_its_flow_folder():
    for block in flow.BLOCKS:
        assert (block.folder / "config.mk").is_file()
        assert (block.folder / "constraint.sdc").is_file()


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def test_failing_step_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.run_logged([sys.executable, "-c", "raise SystemExit(2)"], tmp_path / "step.log", 30, tmp_path, None)


def test_time_out_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.run_logged([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "step.log", 1, tmp_path, None)
