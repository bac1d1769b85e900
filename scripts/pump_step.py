#!/usr/bin/env python3
"""The model's pump curve with forced breakpoints against runs whose step is set by the deck's maximum step.

Run it on a signoff run folder's netlists of the model bench, with SPICE_USERINIT_DIR set to that run's spice
folder:
    python3 scripts/pump_step.py HEADER NETLIST VDD FOLDER [--steps 4e-12 2e-12]
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ammolite import fits  # noqa: E402
from ammolite.model import ModelError, Pump  # noqa: E402

GRID_STEP = 4e-12
COARSE_STEP = 50e-12


def grid_lines(corner):
    """The pump deck with a breakpoint every GRID_STEP over each pulse window, as the fit once ran it."""
    lines, refd, _ = fits.pump_lines(corner)
    fine = []
    level = 0
    for edge in refd:
        instant = edge + fits.PUMP_WINDOW[0]
        while instant < edge + fits.PUMP_WINDOW[1]:
            fine.append(f"{instant:.6e} {level}")
            level = 1 - level
            instant += GRID_STEP
    lines = [line for line in lines if not line.startswith(("vfine", "rfine"))]
    return lines + [f"vfine fine 0 pwl(0 0 {' '.join(fine)})", "rfine fine 0 1meg"], refd


def curve(corner, name, lines, refd, step):
    stop = refd[-1] + 1 / fits.FREF - 1e-9
    time, vectors = corner.transient(name, lines, ["i(vhold)"], stop, step)
    into = vectors["i(vhold)"]
    charges = []
    for edge in refd[1:]:
        window = (time >= edge - 1e-9) & (time <= edge + 1 / fits.FREF - 1e-9)
        charges.append(float(np.trapezoid(into[window], time[window])))
    return charges, time.size


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("vdd")
    parser.add_argument("folder")
    parser.add_argument("--steps", type=float, nargs="+", default=[4e-12])
    parser.add_argument("--no-grid", action="store_true")
    args = parser.parse_args()
    corner = fits.Corner({"SIGNOFF_HEADER": args.header, "SIGNOFF_NETLIST": args.netlist, "SIGNOFF_VDD": args.vdd,
                          "SIGNOFF_DIR": args.folder})
    grid, refd = grid_lines(corner)
    plain = [line for line in grid if not line.startswith(("vfine", "rfine"))]
    source, sink = fits.static_currents(corner)
    runs = [] if args.no_grid else [("grid", grid, COARSE_STEP)]
    runs += [(f"step{step * 1e12:g}p", plain, step) for step in args.steps]
    for name, lines, step in runs:
        charges, points = curve(corner, f"pump_{name}", lines, refd, step)
        row = dict(run=name, charges_fc=[round(charge * 1e15, 5) for charge in charges], points=points,
                   cpu_s=round(corner.cpu[f"pump_{name}"], 1))
        try:
            pump = Pump(fits.PUMP_OFFSETS, charges, source, sink, 130e-12)
            row.update(gain_fc_per_ps=pump.gain() * 1e3, balance_ps=pump.balance() * 1e12)
        except ModelError as error:
            row.update(error=str(error))
        print(json.dumps(row))


if __name__ == "__main__":
    main()
