#!/usr/bin/env python3
"""Run the whole regulator's load step at every sign-off corner with fixed-seed mismatch, and record what signoff printed."""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CORNERS = ["tt", "slow_cold", "fast_hot"]
CONFIG = "signoff/dldo.toml"


def run(bench, corner, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    return command, result.returncode, result.stdout + result.stderr


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="loadstep")
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda corner: run(args.bench, corner, args.samples), CORNERS))

    lines = [
        "# Whole regulator at the sign-off corners",
        "",
        f"Written by `make corners` (tools/corners.py) from commit {commit()} on "
        f"{datetime.date.today().isoformat()}. Each section is what `signoff sim` printed for the "
        f"{args.bench} testbench at one corner, nominal devices and {args.samples} fixed-seed mismatch "
        "samples of every device, comparators and array included. Figures are schematic. A run that "
        "failed is kept with its exit status.",
        "",
    ]
    failed = 0
    for corner, (command, status, output) in zip(CORNERS, runs):
        lines += [f"## {corner}", "", f"`{' '.join(command)}` exited with status {status}.", "", "```"]
        lines += [line for line in output.splitlines() if line.strip()]
        lines += ["```", ""]
        failed += status != 0
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{args.out}: {len(CORNERS) - failed} of {len(CORNERS)} corners ran")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
