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

STEP_CYCLE = 12
STEP_PS = 100
QUIET_PS = 0.5
QUIET_CYCLES = 20
SPUR_CYCLES = 10
RUN_LENGTHS = (36, 56)
# a ten-cycle filter reading resolves about 0.01 fC where the cycle charges still drift or scatter
TOLERANCE = 0.02e-15


def figure(name, value):
    print(f"{name} = {value:.6g}")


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
    capacitance = balance.filter_capacitance(loop, start)
    estimate = balance.charge_gain(loop, gain if np.isfinite(gain) else 150e6, currents)
    reading, history = balance.balance_search(loop, band, start, timing, currents, capacitance, estimate, TOLERANCE)
    vctrl = reading.vctrl

    time, vectors, out, edges, corrections = settle(loop, band, vctrl, timing)
    end_filter = float(np.mean(balance.filter_charges(time, vectors, edges, capacitance, SPUR_CYCLES)))
    end_widths = float(np.mean(balance.pump_charges(loop, time, vectors, edges, currents, SPUR_CYCLES)))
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
    figure("start_residual_fc", reading.filter_charge * 1e15)
    figure("start_residual_widths_fc", reading.width_charge * 1e15)
    figure("start_residual_settled_fc", reading.settled * 1e15)
    figure("end_residual_fc", end_filter * 1e15)
    figure("end_residual_widths_fc", end_widths * 1e15)
    figure("balance_runs", len(history))
    figure("vctrl_balance_v", vctrl)
    figure("band", band)
    if args.band is None:
        figure("kvco_mhz_per_v", gain / 1e6)
    figure("icp_ua", float(np.mean(currents)) * 1e6)
    figure("c1_pf", capacitance[0] * 1e12)
    figure("c2_pf", capacitance[1] * 1e12)
    figure("runs", loop.runs)
    figure("cpu_s", loop.cpu)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"settle failed: {error}", file=sys.stderr)
        sys.exit(1)
