"""Settling run of the whole transistor loop at 1.0 GHz from its own balance point.

The divider reset and the loop enable are released once near the start, with the ring already injection
locked. Every control line is static after that, so no logic acts in the measured part of the run.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import balance, loopdeck, measure  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402

PRELOCK_CYCLES = 10
BALANCE_CYCLES = 4
STEP_CYCLE = 12
STEP_PS = 100
QUIET_PS = 0.5
QUIET_CYCLES = 20
SPUR_CYCLES = 10
RUN_LENGTHS = (36, 56)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def balance_search(loop, band, vctrl, timing, currents, tolerance):
    """Search on vctrl for zero net pump charge per reference cycle: steps until the sign turns, then a bracket."""
    cycles = PRELOCK_CYCLES + BALANCE_CYCLES
    edges = timing.edges(cycles)
    controls = timing.controls(loop.vdd)
    history = []

    def charge_at(guess):
        attempt = len(history)
        time, vectors = loop.simulate(f"balance{attempt}", band, guess, edges, edges[-1] + 2e-9, controls)
        counts = measure.cycles_per_ref(loop.edges(time, vectors, "clk_out"), edges[PRELOCK_CYCLES:])
        if np.any(counts != balance.RATIO):
            raise MeasurementError(f"balance run {attempt} at {guess:.4f} V is not locked: {counts.tolist()}")
        charge = float(np.mean(balance.pump_charges(loop, time, vectors, edges, currents, BALANCE_CYCLES)))
        history.append((guess, charge))
        print(f"# balance {attempt}: vctrl {guess:.5f} V, net charge {charge * 1e15:+.4f} fC per cycle")
        return charge

    # positive net charge raises vctrl in the closed loop, so step that way until the sign turns
    low = (vctrl, charge_at(vctrl))
    if abs(low[1]) < tolerance:
        return low[0], low[1], history
    step = 0.01 if low[1] > 0 else -0.01
    high = None
    for attempt in range(4):
        guess = low[0] + step
        charge = charge_at(guess)
        if abs(charge) < tolerance:
            return guess, charge, history
        if (charge > 0) != (low[1] > 0):
            high = (guess, charge)
            break
        low = (guess, charge)
        step *= 2
    if high is None:
        raise MeasurementError(f"no balance point found near {vctrl:.4f} V: {history}")

    # regula falsi with the Illinois weight
    side = 0
    for attempt in range(6):
        (v0, q0), (v1, q1) = low, high
        guess = v1 - q1 * (v1 - v0) / (q1 - q0)
        charge = charge_at(guess)
        if abs(charge) < tolerance:
            return guess, charge, history
        if (charge > 0) == (q1 > 0):
            high = (guess, charge)
            if side == 1:
                low = (v0, q0 / 2)
            side = 1
        else:
            low = (guess, charge)
            if side == -1:
                high = (v1, q1 / 2)
            side = -1
    raise MeasurementError(f"balance search did not converge: {history}")


def settle(loop, band, vctrl, timing):
    """Runs from the balance point with the reference stepped late by STEP_PS, until the correction is quiet."""
    controls = timing.controls(loop.vdd)
    for length in RUN_LENGTHS:
        cycles = STEP_CYCLE + length
        edges = timing.edges(cycles, STEP_CYCLE, STEP_PS * 1e-12)
        fine_from = edges[-QUIET_CYCLES - 3] - 2e-9
        time, vectors = loop.simulate(f"settle{length}", band, vctrl, edges, edges[-1] + 2e-9, controls,
                                      fine_from=fine_from)
        out = loop.edges(time, vectors, "clk_out")
        corrections = measure.corrections(out, edges[STEP_CYCLE - 1:], balance.RATIO)
        quiet = 0
        for change in np.abs(np.diff(corrections)):
            quiet = quiet + 1 if change < QUIET_PS * 1e-12 else 0
        if quiet >= QUIET_CYCLES:
            return time, vectors, out, edges, corrections
        print(f"# settle run of {length} cycles ended with {quiet} of {QUIET_CYCLES} quiet cycles")
    raise MeasurementError("the injection's correction did not settle within the longest run")


def pull_fraction(out, edges):
    """beta, the share of the phase error that one injection removes, from the response to the step.

    The phase error of each cycle is the first output edge's offset from its reference edge, less its
    settled value. beta is one less the median ratio of successive errors while the error lies between 5 and
    60 ps, where the phase response is read at its operating point.
    """
    references = edges[STEP_CYCLE - 1:]
    starts = measure.boundaries(out, references)
    offsets = np.array([out[np.searchsorted(out, start)] - edge for start, edge in zip(starts, references)])
    error = np.median(offsets[-QUIET_CYCLES // 2:]) - offsets
    chosen = (error[:-1] > 5e-12) & (error[:-1] < 60e-12)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError("too few cycles after the step to read beta")
    return 1 - float(np.median(error[1:][chosen] / error[:-1][chosen]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", nargs="*", default=[], help="blocks simulated by their behavioural views")
    parser.add_argument("--band", type=int, help="skip the band search and use this band")
    parser.add_argument("--vctrl", type=float, help="first vctrl, with --band")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    views = {block: loopdeck.BEHAVIOURAL[block] for block in args.behavioural}
    loop = balance.Loop(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                        float(os.environ["SIGNOFF_VDD"]), views)

    vpreset = loop.vdd / 2
    if args.band is None:
        band, table = balance.find_band(loop, vpreset)
        gain, centre = balance.tuning_gain(loop, band, vpreset)
        start = vpreset + (balance.TARGET - centre) / gain
        print(f"# band {band} at {centre / 1e9:.4f} GHz, {gain / 1e6:.1f} MHz/V, first vctrl {start:.4f} V")
    else:
        band, gain, start = args.band, float("nan"), args.vctrl

    timing, offset = balance.align(loop, band, start)
    print(f"# first reference edge {timing.first_edge * 1e9:.3f} ns, fb {offset * 1e12:+.1f} ps from refd")
    currents = balance.pump_currents(loop, start)
    tolerance = 1e-12 * min(currents)
    vctrl, residual, history = balance_search(loop, band, start, timing, currents, tolerance)

    time, vectors, out, edges, corrections = settle(loop, band, vctrl, timing)
    end_charge = float(np.mean(balance.pump_charges(loop, time, vectors, edges, currents, SPUR_CYCLES)))
    counts = measure.cycles_per_ref(out, edges[-QUIET_CYCLES - 1:])
    spur_edges = edges[-SPUR_CYCLES - 1:]
    window = out[(out >= spur_edges[0]) & (out < spur_edges[-1])]
    spur = measure.spur_dbc(window, loopdeck.FREF)
    beta = pull_fraction(out, edges)
    epsilon = float(np.mean(corrections[-SPUR_CYCLES:]))

    for count in counts:
        figure("cycles_per_ref", count)
    figure("spur_dbc", spur)
    figure("correction_ps", epsilon * 1e12)
    figure("beta", beta)
    figure("delta_t_ps", epsilon * (1 - beta) / beta * 1e12)
    figure("start_residual_fc", residual * 1e15)
    figure("end_residual_fc", end_charge * 1e15)
    figure("vctrl_balance_v", vctrl)
    figure("band", band)
    if args.band is None:
        figure("kvco_mhz_per_v", gain / 1e6)
    figure("icp_ua", float(np.mean(currents)) * 1e6)
    figure("runs", loop.runs)
    figure("cpu_s", loop.cpu)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"settle failed: {error}", file=sys.stderr)
        sys.exit(1)
