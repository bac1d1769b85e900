#!/usr/bin/env python3
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
from ring import BenchError  # noqa: E402

LEVELS = tuple(round(0.5 + 0.1 * step, 1) for step in range(9))
# read cycles after one aligned cycle: aligned, then fb early and late for the charge gain
OFFSETS = (0.0, -10e-12, 10e-12)
GAIN_LEVEL = 0.9
PERIOD = 10e-9
FIRST_EDGE = 1e-9
EDGE = 50e-12
HIGH_TIME = 4.9e-9
MAX_STEP = 5e-12
HOT = (125.0, 1.71)
PFDCP_DECK = Path(__file__).resolve().parent / "pfdcp.sp"


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if found is None:
        raise BenchError(f"subcircuit {name} is missing from {PFDCP_DECK}")
    return found[0]


def pulses(vdd, delays):
    """PWL of one rising edge a period, the first cycle aligned and the others delayed as given."""
    points = ["0 0"]
    for cycle, delay in enumerate((0.0,) + tuple(delays)):
        start = FIRST_EDGE + cycle * PERIOD + delay
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}", f"{start + EDGE + HIGH_TIME:.6e} {vdd}",
                   f"{start + 2 * EDGE + HIGH_TIME:.6e} 0"]
    return f"pwl({' '.join(points)})"


def deck(env, vdd, temperature, data):
    """One pfd and pump a vctrl level, each with its own drivers and bias block as in the pfdcp bench."""
    text = PFDCP_DECK.read_text()
    lines = ["pumprange bench", f".include {env['header']}", f".include {env['netlist']}", ".option klu"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [subcircuit(text, "driver"), subcircuit(text, "biased"), f"vvdd vdd 0 {vdd}",
              f"vref ref_source 0 {pulses(vdd, [0.0] * len(OFFSETS))}",
              f"vfb fb_source 0 {pulses(vdd, OFFSETS)}"]
    for index, level in enumerate(LEVELS):
        lines += [f"xbias{index} vdd ibias{index} vpreset{index} biased",
                  f"xrefd{index} vdd ref_source refd{index} driver",
                  f"xfb{index} vdd fb_source fb{index} driver",
                  f"cw_refd{index} refd{index} 0 10f",
                  f"cw_fb{index} fb{index} 0 10f",
                  f"xpfd{index} vdd 0 refd{index} fb{index} up{index} upb{index} dn{index} dnb{index} pfd",
                  f"xcp{index} vdd 0 up{index} upb{index} dn{index} dnb{index} ibias{index} vdd 0 vpreset{index}"
                  f" vctrl{index} cp",
                  f"vvctrl{index} vctrl{index} 0 {level}"]
    stop = FIRST_EDGE + (len(OFFSETS) + 1) * PERIOD
    currents = " ".join(f"i(vvctrl{index})" for index in range(len(LEVELS)))
    control = [f"tran 1p {stop:.6e} 0 {MAX_STEP:.6e}", f"wrdata {data} {currents}"]
    return lines, control


def cycle_charges(data):
    """Net charge into each vctrl level in each offset cycle, by the trapezoid rule over the time points.

    meas integ reads up to 0.01 fC off this sum at the same time points, so it is not used.
    """
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * len(LEVELS) or table.shape[0] < 100:
        raise BenchError(f"{data} holds no table of {len(LEVELS)} currents")
    time = table[:, 0]
    charges = {}
    for index in range(len(LEVELS)):
        current = table[:, 2 * index + 1]
        values = []
        for cycle in range(len(OFFSETS)):
            start = (cycle + 1) * PERIOD + FIRST_EDGE / 2
            inside = (time >= start) & (time <= start + PERIOD)
            values.append(float(np.trapezoid(current[inside], time[inside])))
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"level {LEVELS[index]} V has no charge in {data}")
        charges[index] = values
    return charges


def gain(charges):
    return (charges[2] - charges[1]) / (OFFSETS[2] - OFFSETS[1])


def measure(env, name, vdd, temperature):
    data = env["folder"] / f"{name}.txt"
    data.unlink(missing_ok=True)
    _, seconds = ring.simulate(env, name, *deck(env, vdd, temperature, data.name))
    if not data.exists():
        raise BenchError(f"{name} wrote no {data.name}")
    return cycle_charges(data), seconds


def corner_temperature(header):
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise BenchError(f"expected one .temp line in {header}, found {len(found)}")
    return float(found[0])


def main():
    env = ring.environment()
    conditions = {"": (env["vdd"], None)}
    own = (corner_temperature(env["header"]), env["vdd"])
    if own != HOT:
        conditions["hot_"] = (HOT[1], HOT[0])
    with ThreadPoolExecutor(len(conditions)) as pool:
        results = dict(zip(conditions, pool.map(lambda item: measure(env, f"pumprange_{item[0] or 'corner'}",
                                                                       *item[1]), conditions.items())))
    if "hot_" not in results:
        print(f"the corner is itself at {HOT[0]:g} C and {HOT[1]:g} V, so its run serves both conditions",
              file=sys.stderr)
        results["hot_"] = results[""]

    # a level whose pump has lost its gain still reads an offset, as its aligned charge over the gain at the
    # preset, which is the gain that the loop was designed for
    figures = {}
    worst = 0.0
    for prefix, (charges, _) in results.items():
        design = gain(charges[LEVELS.index(GAIN_LEVEL)])
        if not design > 0:
            raise BenchError(f"the pump has no charge gain at {GAIN_LEVEL} V ({prefix or 'corner'}):"
                             f" {design * 1e3:.4g} fC/ps")
        for index, level in enumerate(LEVELS):
            aligned = charges[index][OFFSETS.index(0.0)]
            balance = -aligned / design
            tag = f"{prefix}{level:.1f}".replace(".", "v")
            figures[f"offset_{tag}_ps"] = balance * 1e12
            figures[f"charge_{tag}_fc"] = aligned * 1e15
            figures[f"gain_{tag}_fc_per_ps"] = gain(charges[index]) * 1e3
            if abs(balance) > abs(worst):
                worst = balance
    figures["offset_worst_ps"] = worst * 1e12
    figures["offset_worst_abs_ps"] = abs(worst) * 1e12
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    ring.report(figures)


if __name__ == "__main__":
    ring.entry(main, "pumprange")
