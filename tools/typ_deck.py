#!/usr/bin/env python3
"""Write a stand-alone ngspice deck of the whole regulator at the typical corner, from the load-step testbench."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["iref", "dzcomp", "salatch", "parray"]


def spice_number(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e-?[0-9]+)?)\s*([a-zA-Z]*)\s*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    unit = match.group(2).lower()
    if unit not in scale:
        raise ValueError(f"unknown scale '{unit}' in {text}")
    return float(match.group(1)) * scale[unit]


def kit_cells(names):
    """The kit's .subckt blocks for the named standard cells, so the deck does not parse the whole library."""
    path = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    with open(path) as handle:
        text = handle.read()
    blocks = []
    for name in sorted(names):
        match = re.search(r"(?ims)^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise ValueError(f"cell {name} not found in {path}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--load", default="1u", help="load current before the step")
    parser.add_argument("--step", default="20u", help="load current after the step, 0 for none")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        load = spice_number(args.load)
        step = spice_number(args.step) or load
    except ValueError as error:
        print(f"typ_deck: {error}", file=sys.stderr)
        return 2

    with open(os.path.join(ROOT, "benches", "loadstep.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    body = body.replace("$ROOT", ROOT)
    body, count = re.subn(r"(?m)^\.param load_before=\S+ load_after=\S+",
                          f".param load_before={load:g} load_after={step:g}", body)
    if count != 1:
        print("typ_deck: load parameters not found in the load-step testbench", file=sys.stderr)
        return 1

    with open(os.path.join(ROOT, "sim", "dldo_ctrl_cosim.sp")) as handle:
        cells = set(re.findall(r"sky130_fd_sc_hd__\w+", handle.read()))
    try:
        library = kit_cells(cells)
    except (OSError, ValueError) as error:
        print(f"typ_deck: {error}", file=sys.stderr)
        return 1

    lines = [
        f"whole regulator at tt, {load * 1e6:g} uA to {step * 1e6:g} uA",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        library,
        ".temp 27",
        ".param vdd=1.5 vref=1.0",
    ]
    lines += [f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)

    # the kit's models need ngspice's compatibility mode, which only .spiceinit sets
    with open(os.path.join(os.path.dirname(os.path.abspath(args.out)), ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
