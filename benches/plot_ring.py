#!/usr/bin/env python3
"""Ring tuning plot.

usage: plot_ring.py CSV|FOLDER [...] PNG [RUN]

Notes: Sasra verification, Ring plot.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = ["#4a7ab5", "#d08a3a", "#5aa05a", "#a05aa0"]


def main():
    args = sys.argv[1:]
    out = next((i for i, a in enumerate(args) if a.lower().endswith(".png")), None)
    if not out or len(args) - out > 2:
        print("usage: plot_ring.py CSV|FOLDER [...] PNG [RUN]", file=sys.stderr)
        sys.exit(2)
    paths = []
    for arg in args[:out]:
        if Path(arg).is_dir():
            found = sorted(Path(arg).rglob("ring_bands_*.csv"))
            if not found:
                print(f"{arg}: no ring_bands_*.csv in this folder", file=sys.stderr)
                sys.exit(1)
            paths += found
        else:
            paths.append(arg)
    sets = []
    for path in paths:
        rows = list(csv.DictReader(open(path)))
        if len(rows) != 16:
            print(f"{path}: {len(rows)} bands, 16 expected", file=sys.stderr)
            sys.exit(1)
        sets.append(rows)
    sets.sort(key=lambda rows: (rows[0]["corner"], float(rows[0]["temp_c"])))
    fig, ax = plt.subplots(figsize=(5.4, 3.5), dpi=100)
    width = 0.8 / len(sets)
    for n, rows in enumerate(sets):
        x = [int(r["band"]) - 0.4 + width * (n + 0.5) for r in rows]
        lo = [float(r["f_code2_ghz"]) for r in rows]
        hi = [float(r["f_code29_ghz"]) for r in rows]
        ax.bar(x, [h - l for l, h in zip(lo, hi)], bottom=lo, width=0.9 * width, color=COLOURS[n % 4],
               label=f"{rows[0]['temp_c']} C, codes 2 to 29")
    ax.axhline(3.0 / 1.05, ls="--", lw=0.8, color="#b54a4a", label="3.0/1.05 and 4.5x1.05 GHz")
    ax.axhline(4.5 * 1.05, ls="--", lw=0.8, color="#b54a4a")
    ax.set_yscale("log")
    ax.set_yticks([1.5, 2, 2.5, 3, 4, 5, 6, 7, 8])
    ax.set_yticklabels(["1.5", "2", "2.5", "3", "4", "5", "6", "7", "8"])
    ax.minorticks_off()
    ax.set_xticks(range(0, 16))
    ax.set_xlabel("band (15 = no load)")
    ax.set_ylabel("ring frequency (GHz)")
    corners = sorted({r["corner"] for rows in sets for r in rows})
    run = f"\n{args[out + 1]}" if len(args) > out + 1 else ""
    ax.set_title(f"Ring tuning at {', '.join(corners)}{run}", fontsize=8)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(axis="y", lw=0.3)
    fig.tight_layout()
    fig.savefig(args[out])


if __name__ == "__main__":
    main()
