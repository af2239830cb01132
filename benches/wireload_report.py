#!/usr/bin/env python3
"""Wire-load study report.

usage: wireload_report.py [--config signoff/sasra.toml] [--out doc/wireload.md]
                          --run VARIANT=FOLDER[,FOLDER...] ... [--label VARIANT=TEXT ...]
                          [--not-run VARIANT:BENCH:WHERE:REASON ...] [--note TEXT ...]

Notes: Sasra verification, Wire-load study's report.
"""
import argparse
import csv
import datetime as dt
import json
import math
import re
import sys
import tomllib
from pathlib import Path

THIN = 0.2          # a margin below this share of its limit is listed (issue 7: a fifth of the limit)
FROM_LOG = "†"      # marks a figure read from its run's own log (the sign-off voided the row at another corner)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_FAILED = re.compile(r"(?im)^(.*(?:bench stopped:|timestep too small|simulation\(s\) aborted).*|\s*error\b.*)$")

# What the bbpd_rmux variant does to the detector's zero (Sasra architecture, Blocks, bbpd; review DR-2): the
# study's fixed note, in words only; the figures are the table's.
DETECTOR_ZERO = (
    "The detector's zero. The reference reaches the detector's core (ck, then ckg) through the detector's own "
    "copies of the mux's reference rail and of the divider's fb gate; the ring's edge reaches it (d) through "
    "the divider's own copy of the mux's ring rail and its fb gate. The copies match device for device, so "
    "the detector decides at the instant the two edges pass the mux's inputs together. Their nets carry "
    "different wire loads: the detector's copies cw_bbpd, the divider's cw_divider. Under double both are "
    "0.30 fF, so each copy carries the load of the path it copies (what else moves the zero then is in the table); "
    "under bbpd_rmux the reference's copy alone is loaded, so ck "
    "reaches the core later than the fb edge it copies, and the detector's zero moves against the mux's zero "
    "by that extra delay, which the loop then holds as a skew of the ring's edge at the mux. cw_rmux loads the "
    "mux's two legs alike, but the copies of its rails in the detector and the divider do not follow. The "
    "lines below give bbpd_skew's change from the table.")


def fail(message):
    sys.exit(f"wireload_report: {message}")


# ---- The configuration: rows, limits, benches -------------------------------------------------------------

def read_config(path):
    """Rows (in the configuration's order) and benches of a sign-off configuration and the files it includes."""
    root = path.parent.parent if path.parent.name == "signoff" else path.parent
    rows, benches, vars_, seen = [], {}, {}, set()

    def load(p):
        if p in seen:
            return
        seen.add(p)
        try:
            data = tomllib.loads(p.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"can't read the configuration {p}: {error}")
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            load(root / inc)
        for spec in data.get("spec", []):
            rows.append(spec)
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        vars_.update(data.get("vars", {}))

    load(path)
    if not rows:
        fail(f"the configuration {path} holds no [[spec]] rows")
    corners = []
    for p in seen:
        corners += [c["name"] for c in tomllib.loads(p.read_text()).get("corner", [])]
    return rows, benches, vars_, root, corners


def norm_where(where):
    """The sign-off's where with whole numbers written whole (ndiv=12.0, from --at, as ndiv=12)."""
    def whole(token):
        key, eq, value = token.partition("=")
        if eq and re.fullmatch(NUMBER, value) and float(value).is_integer():
            return f"{key}={int(float(value))}"
        return token
    return " ".join(whole(t) for t in where.split())


def where_of_folder(name, corners):
    """A run folder's name (tt_0p70v_25c_ndiv_12) as the sign-off's where (tt_0p70v_25c ndiv=12), or None."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner
        if name.startswith(corner + "_"):
            parts = name[len(corner) + 1:].split("_")
            pairs, i = [], 0
            while i < len(parts):
                j = i + 1
                while j < len(parts) and not re.fullmatch(NUMBER, parts[j]):
                    j += 1
                if j >= len(parts):
                    return None
                pairs.append(f"{'_'.join(parts[i:j])}={parts[j]}")
                i = j + 1
            return norm_where(" ".join([corner] + pairs))
    return None


def wire_loads(root, variant):
    """The .param values that blocks/wire/VARIANT.sp sets, in words (or why it can't be read)."""
    path = root / "blocks" / "wire" / f"{variant}.sp"
    if not path.exists():
        return f"no file blocks/wire/{variant}.sp"
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name] = value
    loads = {k: v for k, v in params.items() if k.startswith("cw_")}
    if not loads:
        return f"blocks/wire/{variant}.sp sets no cw_ parameter"
    values = sorted(set(loads.values()))
    if len(values) == 1:
        return f"every local net {fmt_cap(values[0])}"
    common = max(values, key=lambda v: sum(1 for x in loads.values() if x == v))
    odd = [k for k, v in loads.items() if v != common]
    return (", ".join(f"{k} {fmt_cap(loads[k])}" for k in odd) + f", every other net {fmt_cap(common)}")


def fmt_cap(value):
    match = re.fullmatch(r"([0-9.]+)f", value.strip().lower())
    return f"{float(match.group(1)):.2f} fF" if match else value


# ---- The runs --------------------------------------------------------------------------------------------

class Run:
    """One variant: its figures {(row, where): (value, unit)}, the benches it ran, and where they came from."""

    def __init__(self, variant, folders, label):
        self.variant, self.folders, self.label = variant, folders, label
        self.values, self.where_of, self.reports, self.dates = {}, {}, [], []
        self.from_log, self.failed = set(), {}   # (row, where) read from a log; (row, where): why not measured
        for folder in folders:
            table = folder / "spec" / "values.csv"
            if not table.exists():
                fail(f"{variant}: {folder} holds no spec/values.csv (the sign-off's table of figures)")
            self.dates.append(dt.datetime.fromtimestamp(table.stat().st_mtime, dt.timezone.utc))
            with table.open(newline="") as handle:
                for record in csv.DictReader(handle):
                    try:
                        value = float(record["value"])
                    except (TypeError, ValueError):
                        fail(f"{table}: row {record.get('row')} at {record.get('where')}: "
                             f"the value {record.get('value')!r} is not a number")
                    key = (record["row"], norm_where(record["where"]))
                    if key in self.values and self.values[key][0] != value:
                        fail(f"{variant}: {key[0]} at {key[1]} has two figures ({self.values[key][0]} and {value}) "
                             f"in its folders")
                    self.values[key] = (value, record.get("unit", ""))
                    self.where_of.setdefault(record["row"], []).append(key[1])
            report = folder / "report.json"
            if report.exists():
                try:
                    data = json.loads(report.read_text())
                except json.JSONDecodeError as error:
                    fail(f"{report} can't be read: {error}")
                self.reports.append((folder, data.get("name"), data.get("verdict")))

    def read_logs(self, rows, corners):
        """Each run's own figures for the rows that spec/values.csv left out (see the module's note)."""
        for folder in self.folders:
            for row in rows:
                if row["name"] in self.where_of:
                    continue
                bench, _, name = row["figure"].partition(".")
                for run in sorted((folder / "spec" / bench).glob("*/")):
                    where = where_of_folder(run.name, corners)
                    log = run / "command.log"
                    if where is None or not log.exists():
                        continue
                    text = log.read_text(errors="replace")
                    bad = RUN_FAILED.search(text)
                    if bad:
                        self.failed[(row["name"], where)] = f"not measured: {bad.group(1).strip()[:160]}"
                        continue
                    found = re.findall(rf"(?m)^{re.escape(name)} = ({NUMBER})\s*$", text)
                    if not found:
                        self.failed[(row["name"], where)] = f"not measured: the run's log has no {name}"
                        continue
                    self.values[(row["name"], where)] = (float(found[-1]), row.get("unit", ""))
                    self.from_log.add((row["name"], where))
            for row in rows:
                for (r, w) in list(self.values):
                    if r == row["name"] and w not in self.where_of.get(r, []):
                        self.where_of.setdefault(r, []).append(w)
            for (r, w) in self.failed:
                if w not in self.where_of.get(r, []):
                    self.where_of.setdefault(r, []).append(w)


# ---- Margins ---------------------------------------------------------------------------------------------

def margin(row, value):
    """(margin, share of the nearest limit or None). Negative when the row is missed."""
    sides = []
    if row.get("min") is not None:
        sides.append((value - row["min"], row["min"]))
    if row.get("max") is not None:
        sides.append((row["max"] - value, row["max"]))
    if not sides:
        return None, None
    m, bound = min(sides)
    share = m / abs(bound) if bound != 0 and row.get("unit") else None
    return m, share


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"≥ {num(row['min'])}")
    if row.get("max") is not None:
        parts.append(f"≤ {num(row['max'])}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def num(x):
    if x is None:
        return ""
    if x == 0:
        return "0"
    if float(x).is_integer() and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.4g}"


def signed(x):
    return ("+" if x > 0 else "") + num(x) if x != 0 else "0"


# ---- The study -------------------------------------------------------------------------------------------

def study(config, runs, not_run, generated_by, notes=()):
    rows, benches, _, root, corners = read_config(config)
    for run in runs:
        run.read_logs(rows, corners)
    ref = runs[0]
    lines = []
    out = lines.append
    out("# Sasra wire-load study")
    out("")
    out(f"Generated by `benches/wireload_report.py` ({generated_by}) from the sign-off's figures; do not edit by "
        "hand. On ASAP7 nothing analog is drawn: doubling the wire loads stands in for layout (Sasra "
        "specification; Sasra architecture, Blocks: every local net carries C {cw_<block>}).")
    out("")
    out("## Runs")
    out("")
    out("| Variant | Wire loads | Run | Folders | Written (UTC) |")
    out("|---|---|---|---|---|")
    for run in runs:
        verdicts = "; ".join(f"report.json of {name}: {verdict}" for _, name, verdict in run.reports)
        folders = ", ".join(f"`{f.name}`" for f in run.folders)
        date = max(run.dates).strftime("%Y-%m-%d %H:%M") if run.dates else "none"
        out(f"| {run.variant} | {wire_loads(root, run.variant)} | {run.label}"
            f"{' (' + verdicts + ')' if verdicts else ''} | {folders} | {date} |")
    out("")

    # Every (row, where) that any variant measured, plus the rows that none measured.
    table, unmeasured, no_corners = [], [], []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in benches and benches[bench].get("no_corners"):
            no_corners.append((row, bench))
            continue
        wheres = []
        for run in runs:
            for w in run.where_of.get(row["name"], []):
                if w not in wheres:
                    wheres.append(w)
        if not wheres:
            unmeasured.append((row, bench))
            continue
        for where in wheres:
            cells, shares, missed = [], [], False
            for run in runs:
                got = run.values.get((row["name"], where))
                if got is None:
                    cells.append(None)
                    continue
                m, share = margin(row, got[0])
                cells.append((got[0], m, share, (row["name"], where) in run.from_log))
                if share is not None:
                    shares.append(share)
                if m is not None and m < 0:
                    missed = True
            least = min(shares) if shares else (-math.inf if missed else math.inf)
            table.append((least, row, bench, where, cells))
    table.sort(key=lambda t: (t[0], t[1]["name"], t[3]))

    def reason(run, row, bench, where):
        if (row["name"], where) in run.failed:
            return run.failed[(row["name"], where)]
        for (variant, b, prefix), why in not_run.items():
            if variant == run.variant and b == bench and where.startswith(prefix):
                return why if why.startswith(("not run", "not measured")) else f"not run: {why}"
        if row["name"] in run.where_of:
            return "not run: the variant's runs did not cover this corner"
        if any(r["figure"].split(".")[0] == bench and r["name"] in run.where_of for r in rows):
            return "not measured: the bench ran but gave no value for this row"
        return f"not run: no run of the bench {bench} in this variant's folders"

    out("## Every row at every corner, thinnest margin first")
    out("")
    out(f"Margin: how far the figure lies inside its limit (negative: missed); in brackets, as a share of the "
        f"limit it is nearest to (rows with a unit and a limit other than zero). Change: the figure less its "
        f"value under {ref.variant}. Sorted by the least share over the variants run; rows with no unit "
        f"(flags and counts) after them, missed ones first. {FROM_LOG}: read from the run's own log, as the "
        f"sign-off gave the row no value in that variant (one of its runs failed; that run says \"not measured\" "
        f"with its log's line).")
    out("")
    head = ["Row", "Bench", "Where", "Limit"]
    for i, run in enumerate(runs):
        head += [f"{run.variant}: figure", "margin"] + ([] if i == 0 else ["change"])
    out("| " + " | ".join(head) + " |")
    out("|" + "---|" * len(head))
    thin, misses = [], []
    for least, row, bench, where, cells in table:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cols = [name, bench, where, limit_text(row)]
        for i, (run, cell) in enumerate(zip(runs, cells)):
            if cell is None:
                cols += [reason(run, row, bench, where), ""] + ([] if i == 0 else [""])
                continue
            value, m, share, logged = cell
            mark = (FROM_LOG if logged else "") + (" **missed**" if m is not None and m < 0 else "")
            mtext = (signed(m) if m is not None else "") + (f" ({share * 100:.0f} %)" if share is not None else "")
            cols += [num(value) + mark, mtext]
            if i > 0:
                base = cells[0]
                cols.append(signed(value - base[0]) if base is not None else "no reference")
            if m is not None and m < 0:
                misses.append((run.variant, bench, row, where, value, cells[0]))
            elif share is not None and share < THIN and run.variant != ref.variant:
                thin.append((run.variant, bench, row, where, value, share))
        out("| " + " | ".join(cols) + " |")
    out("")

    out("## Margins below a fifth of the limit under the changed wire loads")
    out("")
    if thin:
        out("| Variant | Bench | Row | Where | Figure | Margin, share of the limit |")
        out("|---|---|---|---|---|---|")
        for variant, bench, row, where, value, share in sorted(thin, key=lambda t: t[5]):
            out(f"| {variant} | {bench} | {row['name']} | {where} | {num(value)} {row.get('unit', '')} "
                f"| {share * 100:.0f} % |")
    else:
        out("None among the rows and corners run.")
    out("")
    out("## Rows missed")
    out("")
    if misses:
        out(f"| Variant | Bench | Row | Where | Figure | Limit | Under {ref.variant} |")
        out("|---|---|---|---|---|---|---|")
        for variant, bench, row, where, value, base in sorted(misses, key=lambda t: (t[0] != ref.variant, t[0])):
            if variant == ref.variant:
                under = "this run"
            elif base is None:
                under = "not run"
            else:
                under = num(base[0]) + (" (missed too)" if base[1] is not None and base[1] < 0 else " (met)")
            out(f"| {variant} | {bench} | {row['name']} | {where} | {num(value)} | {limit_text(row)} | {under} |")
    else:
        out("None among the rows and corners run.")
    out("")
    failed = [(run.variant, row, where, run.failed[(row["name"], where)]) for run in runs[1:] for row in rows
              for where in run.where_of.get(row["name"], []) if (row["name"], where) in run.failed]
    if failed:
        out("Not measured, as a run failed (the sign-off fails such a row):")
        out("")
        out("| Variant | Row | Where | Why |")
        out("|---|---|---|---|")
        for variant, row, where, why in failed:
            out(f"| {variant} | {row['name']} | {where} | {why} |")
        out("")

    out("## Not run")
    out("")
    listed = False
    for run in runs:
        for (variant, bench, prefix), why in sorted(not_run.items()):
            if variant == run.variant:
                out(f"- {variant}: bench {bench}{' at ' + prefix if prefix else ''}: {why}")
                listed = True
    for row, bench in unmeasured:
        out(f"- every variant: row {row['name']} (bench {bench}): no variant's run gave it a figure"
            + ("" if bench in benches else f"; the configuration has no bench {bench} yet"))
        listed = True
    for row, bench in no_corners:
        out(f"- row {row['name']} (bench {bench}): no wire load bears on it ({benches[bench]['no_corners']})")
        listed = True
    if not listed:
        out("Nothing.")
    out("")
    out("## Notes")
    out("")
    out(DETECTOR_ZERO)
    skew = [(w, [run.values.get(("bbpd_skew", w)) for run in runs]) for w in
            dict.fromkeys(w for run in runs for w in run.where_of.get("bbpd_skew", []))]
    for run_index, run in enumerate(runs[1:], 1):
        moves = [cells[run_index][0] - cells[0][0] for _, cells in skew
                 if cells[0] is not None and cells[run_index] is not None]
        if moves:
            out(f"- bbpd_skew under {run.variant}, figure less {ref.variant}: {signed(min(moves))} to "
                f"{signed(max(moves))} ps over {len(moves)} corners and divide ratios.")
        else:
            out(f"- bbpd_skew under {run.variant}: no corner with both figures.")
    out("")
    for note in notes:
        out(f"- {note}")
    if notes:
        out("")
    return "\n".join(lines)


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", type=Path, default=Path("signoff/sasra.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/wireload.md"))
    parser.add_argument("--run", action="append", required=True, help="VARIANT=FOLDER[,FOLDER...]")
    parser.add_argument("--label", action="append", default=[], help="VARIANT=TEXT: how the run is named")
    parser.add_argument("--not-run", action="append", default=[], help="VARIANT:BENCH:WHERE:REASON (WHERE may be empty)")
    parser.add_argument("--note", action="append", default=[], help="a note on the runs, printed under Notes")
    parser.add_argument("--generated-by", default="make wireload")
    args = parser.parse_args(argv)
    labels = {}
    for item in args.label:
        variant, _, text = item.partition("=")
        if not text:
            fail(f"--label {item!r} is not VARIANT=TEXT")
        labels[variant] = text
    not_run = {}
    for item in args.not_run:
        parts = item.split(":", 3)
        if len(parts) != 4 or not (parts[0] and parts[1] and parts[3]):
            fail(f"--not-run {item!r} is not VARIANT:BENCH:WHERE:REASON")
        variant, bench, prefix, why = parts
        not_run[(variant, bench, prefix)] = why
    runs = []
    for item in args.run:
        variant, _, folders = item.partition("=")
        if not folders:
            fail(f"--run {item!r} is not VARIANT=FOLDER[,FOLDER...]")
        paths = [Path(f) for f in folders.split(",") if f]
        for p in paths:
            if not p.is_dir():
                fail(f"{variant}: {p} is not a folder")
        runs.append(Run(variant, paths, labels.get(variant, "run named by its folders")))
    unknown = {v for v, _, _ in not_run} - {r.variant for r in runs}
    if unknown:
        fail(f"--not-run names variants with no --run: {', '.join(sorted(unknown))}")
    return args, runs, not_run


def main(argv=None):
    args, runs, not_run = parse_args(argv)
    text = study(args.config, runs, not_run, args.generated_by, args.note)
    args.out.write_text(text)
    print(f"wireload_report: wrote {args.out} ({len(runs)} variants)")


if __name__ == "__main__":
    main()
