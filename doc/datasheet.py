#!/usr/bin/env python3
"""Sasra datasheet generator.

    python3 doc/datasheet.py BUILD --run "CI's run of 2026-12-21, clean clone of 1234abc" [--out doc/datasheet.md]

BUILD: a whole sign-off run's folder (build/signoff/sasra-nominal). Lines of doc/datasheet.in.md that are one
of these marks are replaced:

  {{diagram}}     the README's first fenced block
  {{electrical}}  the specification's rows: one line a row, the figures at each corner, the least margin
  {{own}}         the same for the project's own rows
  {{power}}       the loop's power by block (loop.power_<block>_mw)
  {{logic}}       the flow's figures
  {{spur}}        the reference spur, an estimate from the loop's held realigned cycles
  {{regmap}}      the register map's table (its own generator)
  {{wireload}}    the wire-load study's largest margin moves (the study itself: its own generator)
  {{pending}}     each row of signoff/pending, its first clause
  {{run}}         the run named by --run (also inside a line)

Figures come from each bench run's command.log ("name = value"); a row's status from report.json. Margin: the
figure's distance inside its limit, in the row's unit (negative: missed).
"""
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 250e6                # the specification's reference
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def rows(config):
    """The [[spec]] rows of the configuration and of the files it includes, each tagged with its source."""
    data = tomllib.loads(config.read_text())
    out = []
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        inc_data = tomllib.loads((ROOT / inc).read_text())
        out += [dict(r, own=False) for r in inc_data.get("spec", [])]
        corners = [c["name"] for c in inc_data.get("corner", [])]
    out += [dict(r, own=True) for r in data.get("spec", [])]
    return out, corners


def run_conditions(name, corners):
    """A run folder's corner and conditions: tt_0p70v_25c_ndiv_16 -> ('tt_0p70v_25c', {'ndiv': '16'})."""
    for corner in corners:
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner) + 1:].split("_") if name != corner else []
            if len(rest) % 2:
                return None
            return corner, {rest[i]: rest[i + 1] for i in range(0, len(rest), 2)}
    return None


def figures(log):
    """The figures a bench run printed (its command.log's "name = value" lines)."""
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            out[m.group(1)] = m.group(2)
    return out


def bench_runs(build, bench, corners):
    """{(corner, conditions as a sorted tuple): figures} for every run of the bench in the build folder."""
    out = {}
    base = build / "spec" / bench
    if not base.is_dir():
        return out
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        cond = run_conditions(folder.name, corners)
        log = folder / "command.log"
        if cond and log.is_file():
            out[(cond[0], tuple(sorted(cond[1].items())))] = figures(log)
    return out


def wanted(row, corner, cond):
    """Does the run at this corner and conditions belong to the row?"""
    if row.get("corners") and corner not in row["corners"]:
        return False
    for key, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if dict(cond).get(key) not in {str(v) for v in values}:
            return False
    return True


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def margin(row, value):
    """The figure's distance inside its limit (the nearer bound for a range); negative when missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def fmt(x):
    return f"{x:.4g}"


def statuses(report):
    """{row name: (status, text, pending reason)} from the report's spec items."""
    out = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        out[item["name"]] = (item.get("status", "?"), item.get("text", ""), item.get("pending", ""))
    return out


def cond_key(cond):
    """Conditions in numeric order where they are numbers (ndiv 12 before 18, temp 0 before 100)."""
    return tuple((k, number(v) if number(v) is not None else float("inf"), v) for k, v in cond)


def cond_text(cond):
    return ", ".join(f"{a} {b}" for a, b in cond)


def row_table(rows_, build, corners, status):
    """One line a row: its figures at each corner (one a condition, in the Conditions column's order), the least
    margin and where, and the sign-off's status of the row. A missed figure reads "(missed)"; a corner the row
    is not taken at reads "–"."""
    lines = ["| Row | Requirement | Limit | Conditions | " + " | ".join(corners) + " | Least margin | Sign-off |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    cache = {}
    for row in rows_:
        bench, key = row["figure"].split(".", 1)
        if bench not in cache:
            cache[bench] = bench_runs(build, bench, corners)
        runs = {(c, cond): f for (c, cond), f in cache[bench].items() if wanted(row, c, cond)}
        state, text, pending = status.get(row["name"], ("not in the report", "", ""))
        if row.get("stretch"):
            state, text = "stretch: not judged", ""
        elif row["name"] not in status:
            # a row newer than the run: a figure of the same name may have meant another thing then
            runs, text = {}, "the row is newer than this run"
        state_text = state + (" (pending)" if pending else "")
        head = [row["name"], row.get("about", "").replace("|", "\\|"), limit_text(row)]
        if not runs:
            reason = first_clause(pending or text or "no run of the bench in this build").replace("|", "\\|")
            lines.append("| " + " | ".join(head) + " | not run |" + " |" * len(corners) + f" | {state_text}: {reason} |")
            continue
        conds = sorted({cond for _c, cond in runs}, key=cond_key)
        cells, least = [], None
        for corner in corners:
            if row.get("corners") and corner not in row["corners"]:
                cells.append("–")
                continue
            texts = []
            for cond in conds:
                figs = runs.get((corner, cond))
                value = number(figs.get(key)) if figs is not None else None
                if figs is None:
                    texts.append("not run")
                elif value is None:
                    texts.append("not printed")
                else:
                    m = margin(row, value)
                    texts.append(fmt(value) + (" (missed)" if m < 0 else ""))
                    if least is None or m < least[0]:
                        least = (m, corner, cond)
            cells.append(" / ".join(texts))
        least_text = (f"{fmt(least[0])} ({least[1].split('_')[0]}" + (f", {cond_text(least[2])}" if least[2] else "") + ")"
                      if least else "none printed")
        keys = {tuple(k for k, _v in c) for c in conds}
        if len(keys) == 1 and len(next(iter(keys))) == 1 and len(conds) > 1:
            conds_text = f"{next(iter(keys))[0]} " + " / ".join(c[0][1] for c in conds)
        else:
            conds_text = " / ".join(cond_text(c) for c in conds)
        lines.append("| " + " | ".join(head + [conds_text] + cells
                                       + [least_text, state_text]) + " |")
    return "\n".join(lines)


def power_table(build, corners):
    runs = bench_runs(build, "loop", corners)
    if not runs:
        return "No run of the loop bench in this build: the power by block is not given."
    blocks = sorted({k[len("power_"):-len("_mw")] for f in runs.values() for k in f
                     if k.startswith("power_") and k.endswith("_mw")})
    cols = [(c, cond) for (c, cond) in sorted(runs)]
    lines = ["| Block (mW) | " + " | ".join(f"{c}, " + ", ".join(f"{k} {v}" for k, v in cond) for c, cond in cols) + " |",
             "|---|" + "---|" * len(cols)]
    for b in sorted(blocks, key=lambda b: (b == "", b)):
        key = f"power_{b}_mw" if b else "power_mw"
        name = b if b else "the whole loop deck (power_mw: the blocks and the deck's logic inputs)"
        values = [number(runs[c].get(key)) for c in cols]
        lines.append(f"| {name} | " + " | ".join(fmt(v) if v is not None else "not printed" for v in values) + " |")
    return "\n".join(lines)


def spur_dbc(e_ps, n, fref_hz=REF_HZ):
    """Each sideband at +-fref, dBc, of a clock at N fref whose realigned cycle sits e (ps) off the mean period
    once a reference period: the edges' time error is a sawtooth of step d = e N / (N - 1) (the realigned
    cycle against the other N - 1), whose fundamental is d / (2 N sin(pi/N)); times 2 pi N fref of phase."""
    d = abs(e_ps) * 1e-12 * n / (n - 1)
    if d == 0:
        return float("-inf")
    return 20 * math.log10(math.pi * fref_hz * d / math.sin(math.pi / n))


def spur_table(build, corners):
    """The reference spur at each corner from the loop's hold decks: from the mean realigned-cycle offset
    (rl_mean_<deck>_ps) and, as a bound, from the largest (rl_err_<deck>_ps)."""
    runs = bench_runs(build, "loop", corners)
    lines = ["| Corner | N | Deck (detector skew) | Realigned cycle's mean offset | Spur at ±fref (estimate) "
             "| Largest realigned-cycle error | Bound |", "|---|---|---|---|---|---|---|"]
    found = False
    order = {c: k for k, c in enumerate(corners)}
    for (corner, cond), figs in sorted(runs.items(), key=lambda item: (order[item[0][0]], cond_key(item[0][1]))):
        n = number(dict(cond).get("ndiv"))
        decks = sorted(m.group(1) for k in figs for m in [re.fullmatch(r"rl_mean_(\w+)_ps", k)] if m)
        if n is None or not decks:
            lines.append(f"| {corner} | {dict(cond).get('ndiv', '?')} | not printed | | | | |")
            continue
        for deck in decks:
            mean, worst = number(figs.get(f"rl_mean_{deck}_ps")), number(figs.get(f"rl_err_{deck}_ps"))
            skew = number(figs.get(f"skew_{deck}_ps"))
            if mean is None or worst is None:
                lines.append(f"| {corner} | {n:.0f} | {deck} | not printed | | | |")
                continue
            found = True
            skew_text = f" ({skew:+.2f} ps)" if skew is not None else ""
            lines.append(f"| {corner} | {n:.0f} | {deck}{skew_text} | {mean:+.3f} ps | {spur_dbc(mean, n):.1f} dBc "
                         f"| {worst:.3f} ps | {spur_dbc(worst, n):.1f} dBc |")
    if not found:
        return "No held realigned-cycle figures (rl_mean_*_ps) in this build's loop runs: the spur is not estimated."
    return "\n".join(lines)


def logic_table(build, corners):
    """The flow's figures; a figure printed at both Liberty corners (name_slow, name_fast) on one line."""
    runs = bench_runs(build, "flow", corners)
    if not runs:
        return "No run of the flow bench in this build: the logic's area, cells and power are not given."
    lines = ["| Figure | Slow corner (or the one figure) | Fast corner |", "|---|---|---|"]
    for (_c, _cond), figs in sorted(runs.items()):
        for k, v in figs.items():
            if k.endswith("_fast") and k[:-5] + "_slow" in figs:
                continue
            if k.endswith("_slow"):
                lines.append(f"| {k[:-5]} | {v} | {figs.get(k[:-5] + '_fast', '')} |")
            else:
                lines.append(f"| {k} | {v} | |")
    return "\n".join(lines)


def included(path, what):
    if not path.is_file():
        return f"({what} is not built yet: signoff/pending lists it.)"
    text = path.read_text()
    # drop the generated file's own heading lines (its first '# ' heading and the note under it)
    body = [line for line in text.splitlines() if not line.startswith("# ")]
    # its sections become subsections of the datasheet's
    body = ["#" + line if line.startswith("## ") else line for line in body]
    return "\n".join(body).strip()


MARGIN_CELL = re.compile(r"^([-+]?[0-9.eE+-]+) \(([-+]?\d+) %\)$")
MOVES = 8           # the wire-load table's length


def table_cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def wireload_moves(path):
    """The study's largest moves of a margin (as a share of the row's limit) from the nominal variant, read from
    its table "Every row at every corner"; rows with no share (flags and counts) where a variant missed them."""
    if not path.is_file():
        return "(The wire-load study is not built yet: signoff/pending lists it.)"
    lines = path.read_text().splitlines()
    try:
        k = next(i for i, line in enumerate(lines) if line.startswith("## Every row at every corner"))
        k = next(i for i in range(k, len(lines)) if lines[i].startswith("| Row |"))
    except StopIteration:
        sys.exit(f"datasheet: {path} has no table 'Every row at every corner'")
    header = table_cells(lines[k])
    variants = [(c[:-len(": figure")], i) for i, c in enumerate(header) if c.endswith(": figure")]
    if len(variants) < 2 or header[:4] != ["Row", "Bench", "Where", "Limit"]:
        sys.exit(f"datasheet: can't read the wire-load study's table header: {lines[k]}")
    ref, ref_col = variants[0]
    moves, unmeasured = [], 0
    for line in lines[k + 2:]:
        if not line.startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(header):
            sys.exit(f"datasheet: a line of the wire-load study's table has {len(cells)} cells, not {len(header)}: {line}")
        row, _bench, where, limit = cells[:4]
        ref_m = MARGIN_CELL.match(cells[ref_col + 1])
        for variant, col in variants[1:]:
            fig, mcell = cells[col], cells[col + 1]
            if fig.startswith("not measured"):
                unmeasured += 1
            m = MARGIN_CELL.match(mcell)
            if ref_m and m:
                moves.append((int(m.group(2)) - int(ref_m.group(2)), row, where, limit, variant,
                              cells[ref_col], ref_m.group(2), fig, m.group(2)))
    if not moves:
        return "The wire-load study holds no margin under a changed wire load yet."
    moves.sort(key=lambda t: (-abs(t[0]), t[1]))
    out = [f"| Row | Where | Limit | {ref}: figure | margin | Variant | figure | margin | move |",
           "|---|---|---|---|---|---|---|---|---|"]
    for move, row, where, limit, variant, ref_fig, ref_share, fig, share in moves[:MOVES]:
        out.append(f"| {row} | {where} | {limit} | {ref_fig} | {ref_share} % | {variant} | {fig} | {share} % "
                   f"| {move:+d} |")
    out.append("")
    out.append(f"Margins as a share of the limit; move: the change in points of the limit. The {MOVES} largest of "
               f"{len(moves)} moves; {unmeasured} figures not measured under a variant (a run stopped).")
    return "\n".join(out)


def first_clause(reason, most=100):
    """A pending reason to its first "; " outside brackets; past most characters, cut at a space outside
    brackets, with " …"."""
    depth, cut, space = 0, len(reason), None
    for i, ch in enumerate(reason):
        depth += (ch == "(") - (ch == ")")
        if depth == 0 and reason.startswith("; ", i):
            cut = i
            break
        if depth == 0 and ch == " " and i <= most:
            space = i
    text = reason[:cut].strip()
    if len(text) > most and space:
        text = reason[:space].rstrip(",:;") + " …"
    return text


def pending_list():
    out = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition("  ")
        out.append(f"- **{key.strip()}**: {first_clause(reason)}")
    return "\n".join(out)


def diagram():
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not m:
        sys.exit("datasheet: the README holds no fenced block diagram")
    return "```\n" + m.group(1) + "```"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("build", type=Path, help="the sign-off run's folder (build/signoff/sasra-nominal)")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet states it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args()
    report_path = args.build / "report.json"
    if not report_path.is_file():
        sys.exit(f"datasheet: no report.json in {args.build}")
    report = json.loads(report_path.read_text())
    all_rows, corners = rows(ROOT / "signoff" / "sasra.toml")
    status = statuses(report)
    parts = {
        "{{diagram}}": diagram(),
        "{{electrical}}": row_table([r for r in all_rows if not r["own"]], args.build, corners, status),
        "{{own}}": row_table([r for r in all_rows if r["own"]], args.build, corners, status),
        "{{power}}": power_table(args.build, corners),
        "{{logic}}": logic_table(args.build, corners),
        "{{regmap}}": included(ROOT / "doc" / "regmap.md", "the register map"),
        "{{spur}}": spur_table(args.build, corners),
        "{{wireload}}": wireload_moves(ROOT / "doc" / "wireload.md"),
        "{{pending}}": pending_list(),
        "{{run}}": f"{args.run}; the sign-off's verdict in that run: {report.get('verdict', 'not in the report')}",
    }
    out = [f"<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and {args.run}; edit those, not this file. -->"]
    for line in (ROOT / "doc" / "datasheet.in.md").read_text().splitlines():
        if line.strip() in parts:
            out.append(parts[line.strip()])
        else:
            out.append(line.replace("{{run}}", parts["{{run}}"]))
    args.out.write_text("\n".join(out) + "\n")
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()
