#!/usr/bin/env python3
"""Prints how long each bench run of a sign-off took (review DR-12: CI prints each bench's minutes).

usage: run_minutes.py BUILD_DIR   (the sign-off's build folder, e.g. build/signoff/sasra-nominal)

A run's minutes are read from its run folder: from the oldest file that the sign-off wrote there at the
run's start (its header, netlist and command line) to the last change of its command log. A run folder
without a command log is said, not skipped. Prints one line a run, slowest first, then the slowest.
"""
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_minutes.py BUILD_DIR")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"run_minutes: {spec} is not a folder: the sign-off wrote no bench runs there")
    rows = []
    for folder in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        log = folder / "command.log"
        start_files = [folder / name for name in ("header.spice", "cells.spice", "command.log.cmd") if (folder / name).exists()]
        if not log.exists() or not start_files:
            print(f"{folder.parent.name:10s} {folder.name:40s} no command log or start files: its minutes are unknown")
            continue
        start = min(f.stat().st_mtime for f in start_files)
        rows.append(((log.stat().st_mtime - start) / 60, folder.parent.name, folder.name))
    if not rows:
        sys.exit(f"run_minutes: no run folders under {spec}")
    for minutes, bench, run in sorted(rows, reverse=True):
        print(f"{bench:10s} {run:40s} {minutes:6.1f} min")
    print(f"slowest run: {rows and max(rows)[0]:.1f} min")


if __name__ == "__main__":
    main()
