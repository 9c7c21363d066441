#!/usr/bin/env python3
"""Run one testbench of the whole regulator with signoff sim, and record what it printed in a results file."""

import argparse
import datetime
import subprocess
import sys

CONFIG = "signoff/dldo.toml"


def run(bench, corners, samples, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", f"build/record_{bench}"]
    result = subprocess.run(command, capture_output=True, text=True)
    return command, result.returncode, result.stdout + result.stderr


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="loadstep")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--title", default="Whole regulator at the sign-off corners")
    parser.add_argument("--about", default="nominal devices and fixed-seed mismatch samples of every "
                        "device, comparators and array included")
    parser.add_argument("--target", default="make corners")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    command, status, output = run(args.bench, args.corners.split(","), args.samples, args.jobs)

    lines = [
        f"# {args.title}",
        "",
        f"Written by `{args.target}` (tools/record.py) from commit {commit()} on "
        f"{datetime.date.today().isoformat()}. Below is what `signoff sim` printed for the "
        f"{args.bench} testbench at {args.corners.replace(',', ', ')}, {args.about}, {args.samples} "
        "mismatch samples. The comparators and the reference are their extracted layouts and the other "
        "blocks schematics. A run that failed is kept with its exit status.",
        "",
    ]
    lines += [f"`{' '.join(command)}` exited with status {status}.", "", "```"]
    lines += [line for line in output.splitlines() if line.strip()]
    lines += ["```", ""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{args.out}: signoff sim exited with status {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
