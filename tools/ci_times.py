#!/usr/bin/env python3
"""Prints the CI time table of a sign-off run: for each bench, the number of
runs (corners, 'at' cases and samples), how many of them stopped on the
solver's 'timestep too small', and their CPU-side wall time, from the run
folders that `signoff run` leaves (build/signoff/NAME/spec/BENCH/RUN/): a
run starts when its command file run.log.cmd is written and ends with the
last write of run.log or, for a bench with a post script, of post.log.  A
run whose log does not say that ngspice finished (and has no post.log) is
counted as unfinished and left out of the sums.  Each run is one ngspice thread, so its
wall time stands for its CPU time while no more runs than cores go at once.
Usage: tools/ci_times.py [build/signoff/alnor]"""
import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def simulated_us(deck):
    """The stop time of a run's transient in us (a number or the control
    variable stopat), 0 when it has none."""
    stopat = None
    with open(deck, errors="replace") as fh:
        for line in fh:
            m = re.match(r"\s*set\s+stopat\s*=\s*([0-9.eE+-]+)", line)
            if m:
                stopat = float(m.group(1))
            m = re.match(r"\s*tran\s+\S+\s+([0-9.]+)([fpnum]?)", line, re.I)
            if m:
                return float(m.group(1)) * SCALE.get(m.group(2).lower(), 1.0) * 1e6
            if re.match(r"\s*tran\s+\S+\s+\$stopat", line, re.I) and stopat is not None:
                return stopat * 1e6
    return 0.0


def stopped(log_text):
    """True when ngspice gave up the transient on its minimum time step."""
    return re.search(r"timestep too small", log_text, re.I) is not None


def main(argv):
    top = argv[1] if len(argv) > 1 else "build/signoff/alnor"
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        print(f"ci_times: no run folders under {spec}", file=sys.stderr)
        return 1
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs, total, longest, unfinished, stops, sim_us = 0, 0.0, 0.0, 0, 0, 0.0
        first, last = None, None
        for dirpath, _, files in os.walk(bdir):
            if "run.log.cmd" not in files or "run.log" not in files:
                continue
            log = os.path.join(dirpath, "run.log")
            post = os.path.join(dirpath, "post.log")
            with open(log, errors="replace") as fh:
                text = fh.read()
            done = "Simulation executed" in text
            if stopped(text):
                stops += 1
            if not done and not os.path.isfile(post):
                unfinished += 1
                continue
            t0 = os.path.getmtime(os.path.join(dirpath, "run.log.cmd"))
            t1 = max(os.path.getmtime(log), os.path.getmtime(post) if os.path.isfile(post) else 0)
            runs += 1
            total += t1 - t0
            deck = os.path.join(dirpath, "run.sp")
            if os.path.isfile(deck):
                sim_us += simulated_us(deck)
            longest = max(longest, t1 - t0)
            first = t0 if first is None else min(first, t0)
            last = t1 if last is None else max(last, t1)
        if runs:
            rows.append((bench, runs, stops, total, longest, last - first, sim_us))
        if unfinished:
            print(f"ci_times: {bench}: {unfinished} runs unfinished", file=sys.stderr)
    if not rows:
        print("ci_times: no finished runs", file=sys.stderr)
        return 1
    print("| bench | runs | stopped | simulated (us) | sum of run times (min) | per simulated us (min) | longest run (min) | first start to last end (min) |")
    print("|---|---|---|---|---|---|---|---|")
    for bench, runs, stops, total, longest, span, sim_us in rows:
        per = f"{total / 60 / sim_us:.2f}" if sim_us > 0 else "-"
        print(f"| {bench} | {runs} | {stops} | {sim_us:.1f} | {total / 60:.1f} | {per} | {longest / 60:.1f} | {span / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
