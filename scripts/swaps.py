"""Settle runs with the behavioural views swapped for transistors a few blocks at a time.

Each step runs the settle bench at the typical corner in a folder of its own and keeps its figures in
build/swaps/STEP/figures.txt. The steps run in parallel, one ngspice thread each.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "injpulse", "ring", "div2", "div45", "pfd", "cp", "lpf", "outbuf", "pre32"]
STEPS = [
    ("behavioural", []),
    ("pulse_pump_bias_outbuf", ["bias", "injpulse", "pfd", "cp", "lpf", "outbuf"]),
    ("all_but_outbuf", ["bias", "ring", "div2", "div45", "pre32", "injpulse", "pfd", "cp", "lpf"]),
]


def run(step, transistors, header, netlist):
    folder = ROOT / "build" / "swaps" / step
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [block for block in BLOCKS if block not in transistors]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       SIGNOFF_VDD="1.8")
    command = [sys.executable, str(ROOT / "benches" / "settle.py")]
    if behavioural:
        command += ["--behavioural", *behavioural]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    (folder / "figures.txt").write_text(result.stdout + result.stderr)
    return step, result.returncode


def main():
    header, netlist = sys.argv[1], sys.argv[2]
    with ThreadPoolExecutor(len(STEPS)) as pool:
        for step, code in pool.map(lambda item: run(item[0], item[1], header, netlist), STEPS):
            print(f"{step}: exit {code}")


if __name__ == "__main__":
    main()
