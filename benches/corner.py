"""Corner run of the whole transistor loop: balance point found on transistors, then ten locked cycles read.

The ring alone gives the band and its tuning curve, the ring of the loop deck, run free, gives the first
vctrl, and locked runs of the whole loop move vctrl by Newton steps on the net charge that enters the filter
each cycle. Every locked run is at 5 ps time points and ends on the ten read cycles that the figures need,
unless its charge shows early that it is off the balance, so the run that meets the tolerance gives every
figure of the transistor loop.
"""

import argparse
import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import balance, loopdeck, loopmeasure, measure  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402

SPUR_CYCLES = 10
# a ten-cycle filter reading resolves about 0.01 fC where the cycle charges still drift or scatter
TOLERANCE = 0.02e-15


def figure(name, value):
    print(f"{name} = {value:.6g}")


def corner_run(loop, offset, report, band=None):
    """Start, alignment and balance search at one division ratio; returns the figures by name.

    `band`, found before on the same cells, skips the ring alone's band search.
    """
    setup = balance.Setup(loop, report, band, offset=offset)
    start, vstart, currents, capacitance, pump = setup.start, setup.vstart, setup.currents, setup.capacitance, \
        setup.pump
    final, history = balance.balance_search(loop, start.band, vstart, setup.timing, currents, capacitance,
                                            setup.first_gain, TOLERANCE, read_cycles=SPUR_CYCLES, report=report,
                                            pump=pump)

    run = final.run
    out, time, vectors = run["out"], run["time"], run["vectors"]
    edges = run["edges"]
    last = edges[-SPUR_CYCLES - 1:]
    counts = measure.cycles_per_ref(out, last)
    corrections = measure.corrections(out, last, loop.ratio)
    errors = loopmeasure.accumulated_errors(out, last, loop.ratio)
    window = out[(out >= last[0]) & (out < last[-1])]
    spur = measure.spur_dbc(window, loopdeck.FREF)
    ripple = loopmeasure.tone_amplitude(time, vectors["v(xtop.vctrl)"], last[0], last[-1], loopdeck.FREF)
    offsets = loopmeasure.edge_offsets(out, edges)
    beta = loopmeasure.decay_fraction(offsets, float(np.median(offsets[-SPUR_CYCLES:])))
    epsilon = float(np.mean(corrections))
    kvco = start.curve.gain(final.vctrl)
    for index, (correction, error) in enumerate(zip(corrections, errors)):
        report(f"# cycle {index}: correction {correction * 1e12:+.3f} ps, accumulated {error * 1e12:+.3f} ps")

    return dict(
        counts=counts,
        correction_sign=loopmeasure.correction_sign(corrections, errors),
        spur=spur,
        spur_fm=measure.fm_spur_dbc(kvco, ripple, loopdeck.FREF),
        spur_correction=loopmeasure.correction_spur_dbc(loop.target, epsilon),
        beta=beta,
        delta_t_ps=epsilon * (1 - beta) / beta * 1e12,
        correction_ps=epsilon * 1e12,
        ripple_uv=ripple * 1e6,
        start_vctrl_v=vstart,
        fitted_vctrl_v=start.fitted,
        ring_band=start.ring_band,
        loop_ring_ratio=start.ratio,
        vctrl_balance_v=final.vctrl,
        start_residual_fc=final.filter_charge * 1e15,
        start_residual_widths_fc=final.width_charge * 1e15,
        start_residual_settled_fc=final.settled * 1e15,
        first_residual_fc=history[0].settled * 1e15,
        first_gain_fc_per_mv=setup.first.get("gain", math.nan) * 1e12,
        balance_runs=len(history),
        read_from=run["read_from"],
        band=start.band,
        kvco_mhz_per_v=start.chord / 1e6,
        kvco_balance_mhz_per_v=kvco / 1e6,
        pump_gain_fc_per_ps=pump * 1e3,
        icp_ua=float(np.mean(currents)) * 1e6,
        c1_pf=capacitance[0] * 1e12,
        c2_pf=capacitance[1] * 1e12,
        centre_ghz=start.centre / 1e9,
    )


FIGURES = (("beta", ""), ("delta_t", "ps"), ("correction", "ps"), ("ripple", "uv"), ("start_vctrl", "v"),
           ("vctrl_balance", "v"), ("start_residual", "fc"), ("start_residual_widths", "fc"),
           ("start_residual_settled", "fc"), ("first_residual", "fc"), ("first_gain", "fc_per_mv"),
           ("balance_runs", ""), ("read_from", ""), ("band", ""), ("kvco", "mhz_per_v"),
           ("kvco_balance", "mhz_per_v"), ("fitted_vctrl", "v"), ("ring_band", ""), ("loop_ring_ratio", ""),
           ("pump_gain", "fc_per_ps"), ("icp", "ua"), ("c1", "pf"), ("c2", "pf"))


def print_figures(results, suffix):
    """Figures of one ratio; suffix (_n8) goes after the stem and before the unit."""
    for count in results["counts"]:
        figure(f"cycles_per_ref{suffix}", count)
    figure(f"correction_sign{suffix}", results["correction_sign"])
    figure(f"spur{suffix}_dbc", results["spur"])
    figure(f"spur_fm{suffix}_dbc", results["spur_fm"])
    figure(f"spur_correction{suffix}_dbc", results["spur_correction"])
    for stem, unit in FIGURES:
        key = f"{stem}_{unit}" if unit else stem
        # the ring alone's fitted vctrl and the first step's gain exist only where there is one
        if math.isfinite(results[key]):
            figure(f"{stem}{suffix}_{unit}" if unit else f"{stem}{suffix}", results[key])


def close_ratio(header, netlist, folder, vdd, ratio, offset):
    """One ratio's search in its own folder; returns its figures, CPU, run count and report lines."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    loop = balance.Loop(header, netlist, folder, vdd, ratio=ratio)
    try:
        results, error = corner_run(loop, offset, lines.append), None
    except MeasurementError as failure:
        results, error = None, str(failure)
    loop.close()
    return results, loop.cpu, loop.runs, lines, error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", type=float, default=0.0, help="volts added to the first vctrl")
    parser.add_argument("--ratios", type=int, nargs="*", help="division ratios to run (default: 10, and 8 at tt)")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    typical = os.environ.get("SIGNOFF_PROCESS", "") == "tt"
    ratios = args.ratios or ([10, 8] if typical and not sample else [10])

    # the ratios share nothing, so each closes in its own process and folder, one ngspice thread each,
    # and the typical run takes the time of the longer one
    folders = [folder if index == 0 else folder / f"n{ratio}" for index, ratio in enumerate(ratios)]
    with ProcessPoolExecutor(max_workers=len(ratios), mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = [pool.submit(close_ratio, header, netlist, path, vdd, ratio, args.offset)
                for path, ratio in zip(folders, ratios)]
        outcomes = [job.result() for job in jobs]

    cpu = 0.0
    runs = 0
    failures = []
    for ratio, (results, ratio_cpu, ratio_runs, lines, error) in zip(ratios, outcomes):
        suffix = "" if ratio == 10 else f"_n{ratio}"
        for line in lines:
            print(line)
        cpu += ratio_cpu
        runs += ratio_runs
        figure(f"cpu{suffix}_s", ratio_cpu)
        if error is not None:
            failures.append(f"N = {ratio}: {error}")
            continue
        print_figures(results, suffix)
    figure("runs", runs)
    figure("cpu_total_s", cpu)
    if failures:
        raise MeasurementError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"corner failed: {error}", file=sys.stderr)
        sys.exit(1)
