#!/usr/bin/env python3
"""Ring bench's frequency read against a settled read of the same deck, and the bias block's ring current.

Run it in a signoff run folder's netlists of a bench that holds the bias cell (the model bench), with
SPICE_USERINIT_DIR set to that run's spice folder:
    python3 scripts/ring_read.py HEADER NETLIST VDD FOLDER --codes 14 15 16 --target 1e9 [--bias]
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from ammolite import measure  # noqa: E402

SETTLED_FROM = 20e-9
STOP = 40e-9
# (start, cycles) of each read compared: the ring bench read ten cycles from 3 ns up to commit f350736
WINDOWS = ((3e-9, 10), (6e-9, 10), (9e-9, 10), (12e-9, 10), (15e-9, 10), (10e-9, 6))


def deck(header, netlist, vdd, bias):
    """The ring bench's circuit, with the bias block's sink current through its meter or the ideal currents."""
    env = {"header": header, "netlist": netlist, "vdd": vdd}
    lines = ring.circuit(env, solver="klu", bias="block" if bias else "ideal")
    return [line for line in lines if not line.startswith(".save")]


def window_read(edges, start, cycles):
    """Frequency over `cycles` periods from the first rising edge after `start`."""
    after = edges[edges > start]
    if after.size < cycles + 1:
        return None
    return cycles / (after[cycles] - after[0])


def settled_read(edges):
    after = edges[edges > SETTLED_FROM]
    if after.size < 4:
        raise measure.MeasurementError("fewer than four edges in the settled window")
    return (after.size - 1) / (after[-1] - after[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("vdd", type=float)
    parser.add_argument("folder")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.5, 0.9, 1.3])
    parser.add_argument("--target", type=float, required=True)
    parser.add_argument("--bias", action="store_true")
    parser.add_argument("--name", default="read")
    args = parser.parse_args()

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (ring.STEPS_PER_CYCLE * args.target)
    control = []
    runs = []
    for code in args.codes:
        for vctrl in args.vctrl:
            index = len(runs)
            runs.append((code, vctrl))
            control += [f"alter vband{bit} dc = {args.vdd * ((code >> bit) & 1)}" for bit in range(6)]
            control += [f"alter vctrl dc = {vctrl}", f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}",
                        f"wrdata {args.name}_{index}.txt v(ring1)" + (" i(vsense)" if args.bias else ""),
                        "destroy all"]
    env = {"folder": folder}
    text, seconds = ring.simulate(env, args.name, deck(args.header, args.netlist, args.vdd, args.bias), control)

    rows = []
    names = ["ring1", "meter"] if args.bias else ["ring1"]
    for index, (code, vctrl) in enumerate(runs):
        time, vectors = measure.read_wrdata(folder / f"{args.name}_{index}.txt", names)
        edges = measure.crossings(time, vectors["ring1"], args.vdd / 2)
        settled = settled_read(edges)
        reads = {f"{start * 1e9:.0f} ns, {cycles}": window_read(edges, start, cycles) for start, cycles in WINDOWS}
        row = dict(code=code, vctrl=vctrl, settled_hz=settled,
                   windows_pct={name: None if value is None else 100 * (value / settled - 1)
                                for name, value in reads.items()})
        if args.bias:
            late = time > SETTLED_FROM
            row["bias_current_ua"] = float(np.mean(vectors["meter"][late]) * 1e6)
        rows.append(row)
        print(json.dumps(row))
    print(json.dumps(dict(cpu_s=seconds, runs=len(runs))))


if __name__ == "__main__":
    main()
