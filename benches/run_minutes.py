#!/usr/bin/env python3
"""Bench run minutes.

usage: run_minutes.py BUILD_DIR   (the sign-off's build folder, e.g. build/signoff/sasra-nominal)

Notes: Sasra verification, Run minutes.
"""
import sys
from pathlib import Path

CPU_FILE = "cpu_s.txt"


def rows_of(build):
    spec = Path(build) / "spec"
    if not spec.is_dir():
        sys.exit(f"run_minutes: {spec} is not a folder: the sign-off wrote no bench runs there")
    rows, said = [], []
    for folder in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        log = folder / "command.log"
        start_files = [folder / name for name in ("header.spice", "cells.spice", "command.log.cmd")
                       if (folder / name).exists()]
        if not log.exists() or not start_files:
            said.append(f"{folder.parent.name:10s} {folder.name:40s} no command log or start files: minutes unknown")
            continue
        wall = (log.stat().st_mtime - min(f.stat().st_mtime for f in start_files)) / 60
        cpu_file = folder / CPU_FILE
        cpu = float(cpu_file.read_text().split()[0]) / 60 if cpu_file.exists() else None
        rows.append((wall, cpu, folder.parent.name, folder.name))
    return rows, said


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_minutes.py BUILD_DIR")
    rows, said = rows_of(sys.argv[1])
    for line in said:
        print(line)
    if not rows:
        sys.exit(f"run_minutes: no run folders under {sys.argv[1]}/spec")
    print(f"{'bench':10s} {'run':40s} {'wall':>7s} {'CPU':>7s}  (minutes)")
    for wall, cpu, bench, run in sorted(rows, key=lambda r: r[0], reverse=True):
        cpu_text = f"{cpu:7.1f}" if cpu is not None else "unknown (no CPU file)"
        print(f"{bench:10s} {run:40s} {wall:7.1f} {cpu_text}")
    known = [r[1] for r in rows if r[1] is not None]
    print(f"slowest run: {max(r[0] for r in rows):.1f} min; CPU of the {len(known)} runs that wrote it: "
          f"{sum(known):.1f} min ({len(rows) - len(known)} without)")


if __name__ == "__main__":
    main()
