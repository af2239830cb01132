"""ngspice runner for the command benches.

Notes: Sasra verification, ngspice runner.
"""

import atexit
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                    r"doAnalyses: .*(abort|too small)|no such command|Unable to open input file|"
                    r"Too (few|many) parameters for subcircuit|Undefined parameter|syntax error|PPerror")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


CPU_FILE = "cpu_s.txt"     # the run's CPU seconds, read by benches/run_minutes.py


def _write_cpu():
    """The bench's own CPU and its waited-for children's, into its run folder (CI's minutes table)."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run or not Path(run).is_dir():
        return
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        r = resource.getrusage(who)
        total += r.ru_utime + r.ru_stime
    (Path(run) / CPU_FILE).write_text(f"{total:.1f}\n")


atexit.register(_write_cpu)


def fail(message):
    print(f"bench stopped: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(message, file=sys.stderr, flush=True)


def env(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        fail(f"SIGNOFF_{name.upper()} is not set: run this bench through 'signoff sim' or 'signoff run'")
    return value


def folder():
    return Path(env("dir"))


def corner():
    return env("corner")


def vdd():
    return float(env("vdd"))


def ndiv():
    value = int(float(env("ndiv", "16")))
    if not 12 <= value <= 18:
        fail(f"N = {value} is outside 12..18")
    return value


def deck(name, body, title=None):
    """Write folder/name.sp: the header, the blocks under test, then body."""
    path = folder() / f"{name}.sp"
    path.write_text("\n".join([
        f"* {title or name} at {corner()}",
        f'.include "{env("header")}"',
        f'.include "{env("netlist")}"',
        body.strip(),
        ".end",
    ]) + "\n")
    return path


STALLS = 2          # reruns of a transient whose step control stalled (see run)


def run(name, body, title=None):
    """Run one deck in the run folder and return its log. A failed run stops the bench.

    ngspice's step control can stall ("Timestep too small", a step of 1e-24 s) where the breakpoints of
    XSPICE bridges fall within a hair of each other; where it did, the same deck was clean with another stop
    time. Such a run, and only such a run, is made again with the largest step 3 % smaller, at most STALLS
    times; every rerun is said on standard error and kept in the run folder as NAME.stallK.log."""
    for attempt in range(STALLS + 1):
        path = deck(name, body, title)
        log, err = path.with_suffix(".log"), path.with_suffix(".err")
        # ngspice's notes go to stderr, which can land inside a number on stdout: keep the two apart.
        with open(log, "w") as out, open(err, "w") as errors:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=errors)
        text = log.read_text(errors="replace")
        found = [line.strip() for line in (text + "\n" + err.read_text(errors="replace")).split("\n") if ERRORS.search(line)]
        text_all = text + "\n" + err.read_text(errors="replace")
        stalled = "Timestep too small" in text_all and ".tran" in body and "op failed" not in text_all
        if stalled and attempt < STALLS:
            log.rename(log.with_suffix(f".stall{attempt + 1}.log"))
            err.rename(err.with_suffix(f".stall{attempt + 1}.err"))
            note(f"ngspice run {name}: the step control stalled ({found[0][:120] if found else ''}); run again with a 3 % smaller largest step")
            body = re.sub(r"(?m)^(\.tran\s+\S+\s+\S+\s+\S+\s+)([\d.]+)p", lambda m: f"{m[1]}{float(m[2]) * 0.97:.4f}p", body)
            continue
        if done.returncode != 0 or found:
            fail(f"ngspice run {name} failed ({(found or ['exit code %d' % done.returncode])[0][:160]}); see {log} and {err}")
        return text


def measures(text):
    """{name: value} of the 'name = number' lines that .meas and print wrote."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        found[name.lower()] = float(value)
    return found


def wrdata(path, columns):
    """Read a file of ngspice's wrdata: pairs of (time, value) columns. Returns time and one array a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        fail(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def vcd(path):
    """The value changes of a VCD file that ngspice's eprvcd wrote: {name: (times in s, values)}, scalar nodes."""
    text = Path(path).read_text()
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}
    unit = re.search(r"\$timescale\s+1\s*(fs|ps|ns)\s+\$end", text)
    if not unit:
        fail(f"{path} has no timescale that this reader knows")
    codes = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    changes = {code: ([], []) for code in codes}
    now = 0.0
    for line in text[text.index("$enddefinitions"):].split("\n")[1:]:
        line = line.strip()
        if line.startswith("#"):
            now = int(line[1:]) * scale[unit[1]]
        elif line[:1] in "01xXzZ" and line[1:] in changes:
            changes[line[1:]][0].append(now)
            changes[line[1:]][1].append(1 if line[0] == "1" else 0 if line[0] == "0" else -1)
    return {codes[code]: (np.array(times), np.array(values)) for code, (times, values) in changes.items()}


def crossings(t, v, level, rising=True):
    """The times at which v crosses level (rising or falling), by linear interpolation."""
    above = v >= level
    index = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def figure(name, value, digits=6):
    """Print one figure for the sign-off."""
    print(f"{name} = {value:.{digits}g}", flush=True)


# The divider's preset: its count state 3 (divider block, section Counter: s0 = a2, s1 = B's second bit,
# s2 = not a1, s3 = not a3, s4 = B's first bit, and the complements s0b s1b s4b that it has), that is A = 111
# in slot W, two ring edges before its terminal period at every N. With the ring leg held low at t = 0 every
# flop holds its output, and the preset stands until the first ring edge.
DIVIDER_PRESET = {"s0": 1, "s1": 1, "s2": 0, "s3": 0, "s4": 0, "s0b": 0, "s1b": 0, "s4b": 1}


def subckt_nets(name):
    """The nets of a subcircuit of the netlist under test (its devices' terminals)."""
    text = open(env("netlist")).read()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text)
    if not found:
        fail(f"no {name} subcircuit in the netlist")
    nets = set()
    for line in found.group(1).split("\n"):
        words = line.split("$")[0].split()
        if words and words[0][:1].upper() == "N":
            nets.update(words[1:5])
        elif words and words[0][:1].upper() in "RC":
            nets.update(words[1:3])
    return nets


def divider_preset(inst, high="{vdd}"):
    """.ic of the divider instance inst at DIVIDER_PRESET (high: the text of a 1); stops if a net is missing."""
    missing = sorted(set(DIVIDER_PRESET) - subckt_nets("divider"))
    if missing:
        fail(f"the divider has no net {', '.join(missing)} to preset")
    return ".ic " + " ".join(f"v({inst}.{net})={high if bit else 0}" for net, bit in DIVIDER_PRESET.items())

