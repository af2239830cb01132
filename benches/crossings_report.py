#!/usr/bin/env python3
"""Crossings table.

usage: crossings_report.py --runs FOLDER [--doc doc/crossings.md] [--config signoff/sasra.toml]
                           [--benches BENCH,...] [--cases CASE,...] [--not-run BENCH-CASE=REASON ...]
Method: Sasra verification, Crossings.
"""
import argparse
import csv
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import BENCHES, CASES  # noqa: E402
from wireload_report import read_config  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
STOPPED = re.compile(r"(?i)bench stopped:|timestep too small|simulation\(s\) aborted|^\s*error\b")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Budgets of the Sasra architecture (section Blocks) for figures that are no sign-off row: (min, max, unit).
BUDGETS = {
    "ring": {"power_4g_mw": (None, 1.5, "mW")},
    "dac": {"dac_monotonic": (1, None, ""), "dac_dnl_max": (None, 0.5, "code"), "dac_power_mw": (None, 0.4, "mW"),
            "bias_power_mw": (None, 0.1, "mW")},
    "refbuf": {"refbuf_power_mw": (None, 0.6, "mW")},
}
# Printed figures shown beside them, with no limit.
SHOWN = {
    "ring": ["span_min_pct", "step_max_pct"],
    "dac": ["pole1_mhz", "pole2_mhz", "fast_settle_ns", "vfix_v"],
    "refbuf": ["refbuf_slew_ratio", "refbuf_fall_ratio", "refbuf_leg_skew_ps", "refbuf_dp_duty_pct"],
    "bbpd": ["bbpd_skew_out_ps"],
}


def fail(message):
    sys.exit(f"crossings_report: {message}")


def read_rows(config):
    """The configuration's rows and those of the files it includes, in order (the wire-load report's reader)."""
    return read_config(config)[0]


def split_md(line):
    """The cells of a markdown table line (an escaped \\| stays in its cell)."""
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, about_to_row):
    """table.md: {row name: (status, worst)}; any line not of the table fails."""
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_md(lines[0]) != TABLE_HEAD or not re.fullmatch(r"\|(---\|)+", lines[1]):
        fail(f"{path}: the table's head is not the sign-off's ({' | '.join(TABLE_HEAD)})")
    out = {}
    for n, line in enumerate(lines[2:], start=3):
        cells = split_md(line)
        if cells is None or len(cells) != len(TABLE_HEAD):
            fail(f"{path}, line {n}: not a line of the table: {line!r}")
        about, status = cells[0], cells[7]
        if about not in about_to_row:
            fail(f"{path}, line {n}: no row of the configuration reads {about!r}")
        word = re.sub(r" \(stretch\)$", "", status)
        if word in ("met", "met on the schematic"):
            verdict = "met"
        elif word in ("missed", "missed on the schematic"):
            verdict = "missed"
        elif word == "not measured":
            verdict = "not measured"
        else:
            fail(f"{path}, line {n}: the status {status!r} is not one the sign-off writes")
        out[about_to_row[about]] = (verdict, cells[2])
    return out


def read_values(path, names):
    """values.csv: {row name: [(where, value, unit)]}; any record that can't be read fails."""
    out = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head != VALUES_HEAD:
            fail(f"{path}: the head is not {','.join(VALUES_HEAD)}")
        for n, record in enumerate(reader, start=2):
            if len(record) != len(VALUES_HEAD) or record[0] not in names or not re.fullmatch(NUMBER, record[2]):
                fail(f"{path}, line {n}: not a record of the sign-off's values: {','.join(record)!r}")
            out.setdefault(record[0], []).append((record[1], float(record[2]), record[3]))
    return out


def read_logs(folder, bench):
    """The bench's printed figures and the first line that says a run stopped, from each run's command.log."""
    figures, stopped = {}, None
    logs = sorted((folder / "spec" / bench).glob("*/command.log"))
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            elif stopped is None and STOPPED.search(line):
                # the run folder's paths are this machine's, not the table's
                stopped = re.sub(r"\s*\S*/\S+", "", re.sub(r";?\s*see /.*$", "", line.strip()))
    return figures, stopped, len(logs)


def where_note(where, count):
    """The temperature of a figure where a run gives the row at more than one."""
    temps = [t for t in where.split() if t.startswith("temp=")]
    return f" at {temps[0].replace('temp=', '').removesuffix('.0')} C" if count > 1 and temps else ""


def num(x):
    return f"{x:.4g}"


def limit_text(lo, hi, unit):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{num(lo)} to {num(hi)}{u}"
    return f"at least {num(lo)}{u}" if lo is not None else f"at most {num(hi)}{u}"


def judge(value, lo, hi):
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def one_run(folder, record, bench, rows, about_to_row):
    """(figure texts, verdict) of one run."""
    spec = folder / "spec"
    for name in ("values.csv", "table.md"):
        if not (spec / name).exists():
            fail(f"{folder.name}: no spec/{name} (the run did not finish)")
    names = {r["name"] for r in rows}
    table = read_table(spec / "table.md", about_to_row)
    values = read_values(spec / "values.csv", names)
    figures, stopped, logs = read_logs(folder, bench)
    texts, missed, unmeasured = [], [], []
    for row in rows:
        if row["name"] not in table:
            fail(f"{folder.name}: spec/table.md has no line for the row {row['name']}")
        verdict, _ = table[row["name"]]
        limit = limit_text(row.get("min"), row.get("max"), row.get("unit", ""))
        got = values.get(row["name"], [])
        if verdict != "not measured" and not got:
            fail(f"{folder.name}: the row {row['name']} is {verdict} with no value in spec/values.csv")
        shown = " / ".join(num(v) + where_note(w, len(got)) for w, v, _ in got)
        logged = figures.get(row["figure"].split(".", 1)[1], [])
        if verdict == "not measured" and not got:
            printed = f" (its log printed {' / '.join(num(v) for v in logged)}, not judged)" if logged else ""
            texts.append(f"{row['name']} ({limit}): not measured{printed}")
        else:
            texts.append(f"{row['name']} {shown} ({limit}): {verdict}")
        (missed if verdict == "missed" else unmeasured if verdict == "not measured" else []).append(row["name"])
    for name, (lo, hi, unit) in BUDGETS.get(bench, {}).items():
        limit = limit_text(lo, hi, unit)
        if name not in figures:
            texts.append(f"{name} ({limit}, architecture): not measured")
            unmeasured.append(name)
            continue
        ok = all(judge(v, lo, hi) for v in figures[name])
        shown = " / ".join(num(v) for v in figures[name])
        texts.append(f"{name} {shown} ({limit}, architecture): {'met' if ok else 'missed'}")
        if not ok:
            missed.append(name)
    extra = [f"{name} {' / '.join(num(v) for v in figures[name])}" for name in SHOWN.get(bench, []) if name in figures]
    if extra:
        texts.append("printed: " + ", ".join(extra))
    if record.get("exit") != 0 and not (missed or unmeasured) or record.get("exit") not in (0, 1):
        unmeasured.append(f"signoff sim ended with status {record.get('exit')}")
    if missed:
        verdict = "missed: " + ", ".join(missed)
    elif unmeasured:
        verdict = "not measured: " + ", ".join(unmeasured)
    else:
        verdict = "met"
    if stopped and (missed or unmeasured):
        verdict += f" ({stopped[:160]})"
    if logs == 0:
        verdict += " (the run left no command.log)"
    return texts, verdict


def run_label(record):
    command = re.sub(r"\s+-j 1 --out \S+$", "", record["command"]).replace(" signoff/sasra.toml", "")
    return f"{command}, {record['start'][:10]}, commit {record['commit']}"


def report(args):
    runs = Path(args.runs)
    if not runs.is_dir():
        fail(f"no runs folder {runs}")
    all_rows = read_rows(Path(args.config))
    about_to_row = {r.get("about", r["name"]): r["name"] for r in all_rows}
    benches = args.benches.split(",") if args.benches else list(BENCHES)
    cases = args.cases.split(",") if args.cases else list(CASES)
    for name in benches:
        if name not in BENCHES:
            fail(f"no bench {name} in the crossings run")
    for name in cases:
        if name not in CASES:
            fail(f"no crossing {name}")
    not_run = {}
    for item in args.not_run:
        key, eq, reason = item.partition("=")
        if not eq or not reason:
            fail(f"--not-run {item!r}: write BENCH-CASE=REASON")
        not_run[key] = reason
    lines, dates, commits = [], set(), set()
    for bench in benches:
        rows = [r for r in all_rows if r["figure"].split(".")[0] == bench]
        ndiv, blocks, _ = BENCHES[bench]
        for case in cases:
            name = f"{bench}-{case}"
            record_path, folder = runs / f"{name}.json", runs / name
            head = f"| {bench} ({', '.join(blocks)}) | {CASES[case][2]} |"
            if name in not_run:
                if record_path.exists():
                    fail(f"{name}: --not-run names a run that is there")
                lines.append(f"{head} - | not run: {not_run[name]} | - |")
                continue
            if not record_path.exists() or not folder.is_dir():
                fail(f"the run {name} is missing (no {name}.json or folder {name}); name it with --not-run")
            try:
                record = json.loads(record_path.read_text())
            except json.JSONDecodeError as error:
                fail(f"{record_path}: {error}")
            for key in ("command", "commit", "start", "exit"):
                if key not in record:
                    fail(f"{record_path}: no {key} (the run has not ended)")
            texts, verdict = one_run(folder, record, bench, rows, about_to_row)
            dates.add(record["start"][:10])
            commits.add(record["commit"])
            lines.append(f"{head} {'; '.join(texts)} | {verdict} | {run_label(record)} |")
    out = [
        "# Crossings",
        "",
        "Generated by benches/crossings_report.py from the runs of `make crossings` (benches/crossings.py); do not edit.",
        f"Runs: signoff sim, {', '.join(sorted(dates)) or 'none'}, commit {', '.join(sorted(commits)) or 'none'}.",
        "",
        "Each block's shortest bench once at each crossing (review DR-24). A row's verdict is the sign-off's own;",
        "figures marked architecture are no sign-off row, judged against the block's budget in the Sasra",
        "architecture (Blocks). Where a bench stopped, a row's figure that its log printed before the stop is given",
        "but not judged (the sign-off voids the run). Where a run gives a row at two temperatures (the ring's",
        "rows), both are given.",
        "",
        "| Bench (blocks) | Crossing | Figures against limits | Verdict | Run |",
        "|---|---|---|---|---|",
    ] + lines
    Path(args.doc).write_text("\n".join(out) + "\n")
    print(f"crossings_report: {len(lines)} runs written to {args.doc}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--config", default="signoff/sasra.toml")
    parser.add_argument("--benches")
    parser.add_argument("--cases")
    parser.add_argument("--not-run", action="append", default=[])
    return report(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
