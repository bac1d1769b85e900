"""Settling run of the whole transistor loop at 1.0 GHz from its own balance point.

The divider reset and the loop enable are released once near the start, with the ring already injection
locked. Every control line is static after that, so no logic acts in the measured part of the run. The run
that ends the balance search goes on with the reference stepped late, at 10 ps time points throughout, until
the injection's correction is quiet.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import balance, loopdeck, measure  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402

STEP_PS = 100
QUIET_PS = 0.5
QUIET_CYCLES = 20
SPUR_CYCLES = 10
# the correction is judged after every cycle from QUIET_CYCLES on after the step, at most AFTER_MOST of them
AFTER_MOST = 56
# a ten-cycle filter reading resolves about 0.01 fC where the cycle charges still drift or scatter
TOLERANCE = 0.02e-15


def figure(name, value):
    print(f"{name} = {value:.6g}")


class Step:
    """The reference of the settle run: every edge STEP_PS later once the source vstep is altered to 1."""

    cycles = AFTER_MOST + 1

    @staticmethod
    def edges(edges):
        return np.asarray(edges) + STEP_PS * 1e-12


def quiet_cycles(corrections):
    """Cycles at the end whose correction changed by less than QUIET_PS from the cycle before."""
    quiet = 0
    for change in np.abs(np.diff(corrections)):
        quiet = quiet + 1 if change < QUIET_PS * 1e-12 else 0
    return quiet


def settle(loop, reading):
    """Go on with the balanced run: the reference steps late after its read cycles, and the run ends once the
    correction has been quiet for QUIET_CYCLES cycles. Returns the run, its reference edges and the cycle of the
    step."""
    staged = reading.run["staged"]
    quiet = 0
    held = reading.run["timing"].edges(balance.SETTLE_MOST + balance.CHECK_CYCLES + Step.cycles)
    step_cycle = reading.run["cycles"] + 1
    edges = np.concatenate([held[:step_cycle], Step.edges(held[step_cycle:])])
    try:
        # the balanced run stands 2 ns after its last reference edge, where both sources are high
        staged.alter("vstep", 1)
        for cycles in range(step_cycle + QUIET_CYCLES, min(step_cycle + AFTER_MOST, edges.size - 1) + 1):
            time, vectors = staged.run_to(edges[cycles] + 2e-9)
            out = loop.edges(time, vectors, "clk_out")
            corrections = measure.corrections(out, edges[step_cycle - 1:cycles + 1], balance.RATIO)
            quiet = quiet_cycles(corrections)
            if quiet >= QUIET_CYCLES:
                run = dict(time=time, vectors=vectors, out=out, edges=edges[:cycles + 1], corrections=corrections)
                return run, step_cycle
    finally:
        reading.cpu = loop.finish(staged)
    raise MeasurementError(f"the injection's correction was quiet for only {quiet} of {QUIET_CYCLES} cycles"
                           f" {AFTER_MOST} cycles after the step")


def pull_fraction(out, edges, step_cycle):
    """beta, the share of the phase error that one injection removes, from the response to the step.

    The phase error of each cycle is the first output edge's offset from its reference edge, less its
    settled value. beta is one less the median ratio of successive errors while the error lies between 5 and
    60 ps, where the phase response is read at its operating point.
    """
    references = edges[step_cycle - 1:]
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

    setup = balance.Setup(loop, print, args.band, args.vctrl)
    start, pump, currents, capacitance = setup.start, setup.pump, setup.currents, setup.capacitance
    reading, history = balance.balance_search(loop, setup.start.band, setup.vstart, setup.timing, currents,
                                              capacitance, setup.first_gain, TOLERANCE,
                                              read_cycles=balance.CHECK_CYCLES, stepped=Step(), pump=pump)
    run, step_cycle = settle(loop, reading)
    print(f"# settle: step on cycle {step_cycle}, quiet after {run['edges'].size - 1 - step_cycle} cycles,"
          f" {reading.cpu:.0f} s for the whole run")

    out, edges, time, vectors = run["out"], run["edges"], run["time"], run["vectors"]
    end_filter = float(np.mean(balance.filter_charges(time, vectors, edges, capacitance, SPUR_CYCLES)))
    end_widths = float(np.mean(balance.pump_charges(loop, time, vectors, edges, currents, SPUR_CYCLES)))
    counts = measure.cycles_per_ref(out, edges[-QUIET_CYCLES - 1:])
    spur_edges = edges[-SPUR_CYCLES - 1:]
    window = out[(out >= spur_edges[0]) & (out < spur_edges[-1])]
    spur = measure.spur_dbc(window, loopdeck.FREF)
    beta = pull_fraction(out, edges, step_cycle)
    epsilon = float(np.mean(run["corrections"][-SPUR_CYCLES:]))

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
    figure("settle_cycles", edges.size - 1 - step_cycle)
    figure("vctrl_balance_v", reading.vctrl)
    figure("band", start.band)
    figure("kvco_mhz_per_v", start.chord / 1e6)
    figure("kvco_balance_mhz_per_v", start.curve.gain(reading.vctrl) / 1e6)
    figure("pump_gain_fc_per_ps", pump * 1e3)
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
