#!/usr/bin/env python3
"""Crossings run.

usage: crossings.py run --out FOLDER [--jobs N] [--only BENCH,...] [--cases CASE,...]
       crossings.py report --out FOLDER [--doc doc/crossings.md]
Method: Sasra verification, Crossings.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sasra.toml"

# The crossings (Sasra specification; review DR-24): a listed corner and what --at changes in it.
CASES = {
    "ss_cold": ("ss_0p665v_100c", ["temp=0"], "slow and cold: ss devices, 0.665 V, 0 C (rscale, cscale 1.2)"),
    "ff_hot_low": ("ff_0p735v_0c", ["vdd=0.665", "temp=100"],
                   "fast and hot at low supply: ff devices, 0.665 V, 100 C (rscale, cscale 0.8)"),
    "ss_rc0p8": ("ss_0p665v_100c", ["rscale=0.8", "cscale=0.8"],
                 "passives against transistors: ss devices, 0.665 V, 100 C, rscale and cscale 0.8"),
    "ff_rc1p2": ("ff_0p735v_0c", ["rscale=1.2", "cscale=1.2"],
                 "passives against transistors: ff devices, 0.735 V, 0 C, rscale and cscale 1.2"),
}

# Each block's shortest bench: (bench, its --at ndiv or None, blocks it serves, ngspice processes at once).
BENCHES = {
    "outbuf": (None, ["outbuf"], 1),
    "refbuf": (None, ["refbuf"], 1),
    "ring": (None, ["ring"], 1),
    "div": (16, ["divider", "rmux"], 1),
    "dac": (None, ["dac", "bias"], 2),
    "bbpd": (12, ["bbpd"], 2),
}


def commit():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if rev.returncode != 0:
        sys.exit(f"crossings: git rev-parse failed: {rev.stderr.strip()}")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "blocks", "benches", "model", "rtl", "signoff"],
                           cwd=ROOT).returncode != 0
    return rev.stdout.strip() + (" with uncommitted changes" if dirty else "")


def command(bench, case, folder):
    corner, at, _ = CASES[case]
    ndiv = BENCHES[bench][0]
    args = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for item in ([f"ndiv={ndiv}"] if ndiv else []) + at:
        args += ["--at", item]
    return args + ["-j", "1", "--out", str(folder)]


def claim(out, name):
    try:
        os.close(os.open(out / f"{name}.claim", os.O_CREAT | os.O_EXCL | os.O_WRONLY))
        return True
    except FileExistsError:
        return False


def run(args):
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    benches = args.only.split(",") if args.only else list(BENCHES)
    cases = args.cases.split(",") if args.cases else list(CASES)
    for name in benches + cases:
        if name not in BENCHES and name not in CASES:
            sys.exit(f"crossings: no bench or crossing '{name}' (benches {', '.join(BENCHES)}; "
                     f"crossings {', '.join(CASES)})")
    rev = commit()
    queue = [(b, c) for b in benches for c in cases]
    running, status = [], 0
    while queue or running:
        for item in list(running):
            proc, rec, path = item
            if proc.poll() is None:
                continue
            rec["end"] = datetime.now(timezone.utc).isoformat(timespec="seconds")
            rec["exit"] = proc.returncode
            path.write_text(json.dumps(rec, indent=1) + "\n")
            print(f"crossings: {rec['name']} ended with status {proc.returncode}", flush=True)
            status = max(status, 1 if proc.returncode else 0)
            running.remove(item)
        used = sum(BENCHES[r[1]["bench"]][2] for r in running)
        for bench, case in list(queue):
            need = BENCHES[bench][2]
            if used and used + need > args.jobs:
                continue
            queue.remove((bench, case))
            name = f"{bench}-{case}"
            if not claim(out, name):
                print(f"crossings: {name} is claimed already: not started", flush=True)
                continue
            cmd = command(bench, case, out / name)
            rec = {"name": name, "bench": bench, "case": case, "command": " ".join(cmd[:-2] + ["--out", name]),
                   "commit": rev, "start": datetime.now(timezone.utc).isoformat(timespec="seconds")}
            log = open(out / f"{name}.log", "w")
            print(f"crossings: {name}: {' '.join(cmd)}", flush=True)
            proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running.append((proc, rec, out / f"{name}.json"))
            used += need
        time.sleep(5)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", required=True)
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--only")
    r.add_argument("--cases")
    p = sub.add_parser("report")
    p.add_argument("--out", required=True)
    p.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args(argv)
    if args.what == "run":
        return run(args)
    report = [sys.executable, str(ROOT / "benches" / "crossings_report.py"), "--runs", args.out, "--doc", args.doc]
    return subprocess.run(report, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
