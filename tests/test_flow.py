"""The flow bench's reading of the flow's report and of the detailed router's log: every figure must be found
and read, never given a default."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def full_report(**changed):
    values = {k: 1.5 for k in flow.REPORT_KEYS}
    values.update(setup_slack_ps_slow=120.25, setup_slack_ps_fast=310.0, hold_slack_ps_slow=22.5,
                  hold_slack_ps_fast=-3.75, derate_late_slow=1.05, derate_early_slow=0.95, derate_late_fast=1.0501,
                  derate_early_fast=0.9499)
    values.update(changed)
    return "\n".join(f"{k} = {v}" for k, v in values.items()) + "\n"


def test_the_worse_corner_gives_each_slack_and_the_router_the_violations(tmp_path):
    rpt = tmp_path / "sasra_flow.rpt"
    rpt.write_text(full_report())
    figs = dict(flow.figures(flow.read_report(rpt), 7))
    assert figs["setup_slack_ps"] == 120.25
    assert figs["hold_slack_ps"] == -3.75
    assert figs["drc_errors"] == 7


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "sasra_flow.rpt")


def test_a_missing_figure_fails(tmp_path):
    rpt = tmp_path / "sasra_flow.rpt"
    text = "\n".join(line for line in full_report().splitlines() if not line.startswith("hold_slack_ps_fast"))
    rpt.write_text(text)
    with pytest.raises(flow.FlowError, match="hold_slack_ps_fast"):
        flow.read_report(rpt)


@pytest.mark.parametrize("bad", ["extra = nan", "extra = ", "extra: 12", "extra = 1.0 ps", "setup_slack_ps_slow = 3"])
def test_an_unreadable_line_fails(tmp_path, bad):
    rpt = tmp_path / "sasra_flow.rpt"
    rpt.write_text(full_report() + bad + "\n")
    with pytest.raises(flow.FlowError):
        flow.read_report(rpt)


def test_the_last_violation_count_of_the_router_is_read(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 41.\nother\n"
                   "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.read_violations(log) == 0


def test_a_router_log_without_the_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start detail routing.\n")
    with pytest.raises(flow.FlowError, match="number of violations"):
        flow.read_violations(log)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_violations(tmp_path / "absent.log")


@pytest.mark.parametrize("key", ["derate_late_slow", "derate_early_fast"])
def test_a_report_timed_without_the_derate_fails(tmp_path, key):
    rpt = tmp_path / "sasra_flow.rpt"
    rpt.write_text(full_report(**{key: 1.0}))
    with pytest.raises(flow.FlowError, match="derate of 1"):
        flow.read_report(rpt)


def test_the_flows_sdc_sets_the_specifications_derate():
    assert flow.sdc_derates((ROOT / "flow" / "constraint.sdc").read_text()) == {"early": 0.95, "late": 1.05}


def sdc_without(changed):
    text = (ROOT / "flow" / "constraint.sdc").read_text()
    line = "set_timing_derate -late 1.05"
    assert text.count(line) == 1
    return text.replace(line, changed)


@pytest.mark.parametrize("changed", ["", "# set_timing_derate -late 1.05", "set_timing_derate -late 1.0",
                                     "if {0} {\n  set_timing_derate -late 1.05\n}",
                                     "set_timing_derate -late 1.05\nunset_timing_derate",
                                     "set_timing_derate -late 1.05 -cell_delay"])
def test_an_sdc_that_loses_the_derate_fails(changed):
    with pytest.raises(flow.FlowError, match="derate"):
        flow.sdc_derates(sdc_without(changed))
