#!/usr/bin/env python3
"""Wall time of each simulator run and command testbench under a signoff build folder, summed per bench.

A run folder holds run.log.cmd, written when the run starts; the run's time is that of the last file
written in the folder after it. Every run is one ngspice thread, so the sum per bench is its CPU
time while the runs shared the machine. A simulator run whose log lacks ngspice's closing note (still
running, killed at the run limit, or crashed) is counted apart, with the time it had run.
"""
import argparse
import collections
import os
import sys


def latest(folder):
    """Time of the last file written anywhere under a folder."""
    return max(os.path.getmtime(os.path.join(path, name)) for path, _, files in os.walk(folder) for name in files)


def runs(root):
    folders = [(folder, files) for folder, _, files in os.walk(root)
               if "run.log.cmd" in files or "command.log.cmd" in files]
    nested = {os.path.dirname(folder) for folder, _ in folders}
    for folder, files in folders:
        # a fault's own folder holds the runs that it made, which are counted by themselves
        if any(other.startswith(folder + os.sep) for other in nested):
            continue
        if "command.log.cmd" in files:
            # a command testbench: its script runs its simulations one after another in folders of its own
            start = os.path.getmtime(os.path.join(folder, "command.log.cmd"))
            seconds = latest(folder) - start
            finished = os.path.exists(os.path.join(folder, "command.log"))
            yield os.path.relpath(os.path.dirname(folder), root), os.path.basename(folder), seconds, finished
            continue
        start = os.path.getmtime(os.path.join(folder, "run.log.cmd"))
        seconds = max(os.path.getmtime(os.path.join(folder, name)) for name in files) - start
        log = os.path.join(folder, "run.log")
        if "run.sp" not in files:
            # a command run (a fault's patch and build): no ngspice note to look for
            finished = os.path.exists(log)
        else:
            finished = os.path.exists(log) and "Simulation executed" in open(log, errors="replace").read()
        bench = os.path.relpath(os.path.dirname(folder), root)
        yield bench, os.path.basename(folder), seconds, finished


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.root):
        print(f"run_times: no folder {args.root}", file=sys.stderr)
        return 1
    total = collections.defaultdict(float)
    longest = collections.defaultdict(lambda: ("", 0.0))
    count = collections.Counter()
    unfinished = {}
    for bench, run, seconds, finished in runs(args.root):
        if not finished:
            unfinished[f"{bench}/{run}"] = seconds
            continue
        total[bench] += seconds
        count[bench] += 1
        if seconds > longest[bench][1]:
            longest[bench] = (run, seconds)
    print(f"{'bench':48s} {'runs':>5s} {'CPU min':>8s} {'longest run':>28s}")
    for bench in sorted(total, key=total.get, reverse=True):
        run, seconds = longest[bench]
        print(f"{bench:48s} {count[bench]:5d} {total[bench] / 60:8.1f} {run:>20s} {seconds / 60:5.1f} min")
    print(f"{'all':48s} {sum(count.values()):5d} {sum(total.values()) / 60:8.1f}")
    for run, seconds in sorted(unfinished.items()):
        print(f"{run}: not finished after {seconds / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
