"""Flow bench.

The loop logic through OpenROAD-flow-scripts on asap7: rows logic_setup, logic_hold, logic_drc. Method and
figures: Sasra verification, Flow bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402,F401  (writes the run's CPU seconds at exit, for CI's minutes table)
CORNERS = ("slow", "fast")
THREADS = 2
# The final report without the GDS: the rows need the routed database, its parasitics and the router's log
STAGE = "report"
# ORFS's folders for PLATFORM asap7, DESIGN_NICKNAME sasra and the default FLOW_VARIANT (flow/config.mk)
RUN = Path("asap7") / "sasra" / "base"
# The figures of flow/report.tcl, each of which must be there
REPORT_KEYS = (
    [f"{k}_{c}" for c in CORNERS for k in ("setup_slack_ps", "hold_slack_ps", "early_setup_ps", "early_hold_ps",
                                           "gray_bits", "gray_slack_ps", "gray_skew_ps", "power_mw",
                                           "power_clock_mw")]
    + ["early_capture_edge_ps", "cells", "physical_cells", "area_um2", "core_area_um2"]
    + [f"derate_{k}_{c}" for c in CORNERS for k in ("late", "early")]
)
# The specification's 5 % derate; the report measures the one its timing ran with
DERATE = {"late": 1.05, "early": 0.95}
DERATE_TOLERANCE = 5e-4
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$")


class FlowError(Exception):
    """A flow step or a report that the bench can't use."""


def read_report(path):
    """The flow report's figures as a dict of floats: every line must be 'name = number', every expected
    name there once."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the flow's report {path} is missing")
    found = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise FlowError(f"{path.name} line {n} is not 'name = number': {line!r}")
        if m.group(1) in found:
            raise FlowError(f"{path.name} gives {m.group(1)} twice")
        found[m.group(1)] = float(m.group(2))
    missing = [k for k in REPORT_KEYS if k not in found]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    for c in CORNERS:
        for side, want in DERATE.items():
            seen = found[f"derate_{side}_{c}"]
            if abs(seen - want) > DERATE_TOLERANCE:
                raise FlowError(f"the flow's timing at {c} ran with a {side} derate of {seen:g}, not {want:g}")
    return found


def sdc_derates(text):
    """The derates that an SDC sets for every delay: {'early': x, 'late': y} from its top-level
    set_timing_derate commands with no other option and no object; a derate set in a block, removed, or set
    twice is an error, so that the bench stops before a flow run that would time without the derate."""
    found = {}
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0].rstrip()
        if "timing_derate" not in code:
            continue
        m = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.]+)", code)
        if not m:
            raise FlowError(f"the SDC's line {n} is not a plain top-level derate: {line.strip()!r}")
        if m.group(1) in found:
            raise FlowError(f"the SDC sets the {m.group(1)} derate twice")
        found[m.group(1)] = float(m.group(2))
    for side, want in DERATE.items():
        if found.get(side) != want:
            raise FlowError(f"the SDC's {side} derate is {found.get(side)}, not the specification's {want:g}")
    return found


def read_violations(log):
    """The detailed router's violation count after its last iteration (the last DRT-0199 line)."""
    log = Path(log)
    if not log.is_file():
        raise FlowError(f"the detailed router's log {log} is missing")
    counts = [int(m.group(1)) for m in map(VIOLATIONS.search, log.read_text().splitlines()) if m]
    if not counts:
        raise FlowError(f"{log.name} has no line with the number of violations")
    return counts[-1]


def run_flow(work, log):
    """flow/Makefile into WORK; its output into LOG. Non-zero exit: FlowError."""
    cmd = ["make", "--no-print-directory", "-C", str(ROOT / "flow"), f"WORK={work}", f"THREADS={THREADS}",
           f"STAGE={STAGE}"]
    with open(log, "w") as fh:
        done = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError("the flow failed (exit %d); its log ends:\n%s" % (done.returncode, "\n".join(tail)))


def figures(report, violations):
    """The bench's figures, in print order, from the report's dict and the router's count."""
    out = [
        ("setup_slack_ps", min(report[f"setup_slack_ps_{c}"] for c in CORNERS)),
        ("hold_slack_ps", min(report[f"hold_slack_ps_{c}"] for c in CORNERS)),
        ("drc_errors", violations),
    ]
    out += [(k, report[k]) for k in REPORT_KEYS]
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("bench stopped: SIGNOFF_DIR is not set (run it through signoff sim)", file=sys.stderr)
        return 2
    if not os.environ.get("FLOW_HOME"):
        print("bench stopped: FLOW_HOME is not set: ORFS is not there", file=sys.stderr)
        return 2
    work = Path(run_dir).resolve() / "orfs"
    try:
        sdc_derates((ROOT / "flow" / "constraint.sdc").read_text())
        run_flow(work, Path(run_dir) / "flow.log")
        report = read_report(work / "reports" / RUN / "sasra_flow.rpt")
        violations = read_violations(work / "logs" / RUN / "5_2_route.log")
    except FlowError as err:
        print(f"bench stopped: {err}", file=sys.stderr)
        return 1
    for name, value in figures(report, violations):
        print(f"{name} = {value:g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
