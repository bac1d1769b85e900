"""Corner run of the whole transistor loop: balance point found on transistors, then ten locked cycles read.

The ring alone gives the band and its fine gain, the ring of the loop deck, run free, confirms the band and
gives the first vctrl, and short runs of the whole loop started in lock move vctrl by Newton steps on the net
charge that enters the filter each cycle.
The run that ends the search holds its last ten reference cycles at 5 ps time points, and every figure of the
transistor loop comes from those cycles.
"""

import argparse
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


def corner_run(loop, offset, report, ring=None):
    """Band, start, alignment and balance search at one division ratio; returns the figures by name.

    ring, a (band, gain, centre) found before on the same cells, skips the band search.
    """
    vpreset = loop.vdd / 2
    if ring is None:
        band, table = balance.find_band(loop, vpreset)
        gain, centre = balance.tuning_gain(loop, band, vpreset)
    else:
        band, gain, centre = ring
    fitted = vpreset + (loop.target - centre) / gain
    report(f"# band {band} at {centre / 1e9:.4f} GHz, {gain / 1e6:.1f} MHz/V; fitted ring at"
           f" {loop.target / 1e9:.1f} GHz from {fitted:.4f} V")

    # under mismatch the loop deck draws its own devices, so its ring is another sample than the ring alone
    ring_band = band
    band, start, loop_ring = balance.loop_band(loop, band, gain, vpreset, report)
    start += offset

    timing, fb_offset = balance.align(loop, band, start)
    timing = timing.with_error(balance.START_ERROR)
    report(f"# first reference edge {timing.first_edge * 1e9:.3f} ns, fb {fb_offset * 1e12:+.1f} ps from refd")
    currents = balance.pump_currents(loop, start)
    capacitance = balance.filter_capacitance(loop, start)
    report(f"# pump {currents[0] * 1e6:.3f} / {currents[1] * 1e6:.3f} uA, filter C1 {capacitance[0] * 1e12:.2f} pF,"
           f" C2 {capacitance[1] * 1e12:.3f} pF")
    estimate = balance.charge_gain(loop, gain, currents)
    final, history = balance.balance_search(loop, band, start, timing, currents, capacitance, estimate, TOLERANCE,
                                            fine_cycles=SPUR_CYCLES, report=report)

    run = final.run
    out, edges, time, vectors = run["out"], run["edges"], run["time"], run["vectors"]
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
    for index, (correction, error) in enumerate(zip(corrections, errors)):
        report(f"# cycle {index}: correction {correction * 1e12:+.3f} ps, accumulated {error * 1e12:+.3f} ps")

    return dict(
        counts=counts,
        correction_sign=loopmeasure.correction_sign(corrections, errors),
        spur=spur,
        spur_fm=measure.fm_spur_dbc(gain, ripple, loopdeck.FREF),
        beta=beta,
        delta_t_ps=epsilon * (1 - beta) / beta * 1e12,
        correction_ps=epsilon * 1e12,
        ripple_uv=ripple * 1e6,
        start_vctrl_v=start,
        fitted_vctrl_v=fitted,
        ring_band=ring_band,
        loop_ring_ghz=loop_ring / 1e9,
        vctrl_balance_v=final.vctrl,
        start_residual_fc=final.filter_charge * 1e15,
        start_residual_widths_fc=final.width_charge * 1e15,
        start_residual_settled_fc=final.settled * 1e15,
        first_residual_fc=history[0].settled * 1e15,
        balance_runs=len(history),
        band=band,
        kvco_mhz_per_v=gain / 1e6,
        icp_ua=float(np.mean(currents)) * 1e6,
        c1_pf=capacitance[0] * 1e12,
        c2_pf=capacitance[1] * 1e12,
        centre_ghz=centre / 1e9,
    )


FIGURES = (("beta", ""), ("delta_t", "ps"), ("correction", "ps"), ("ripple", "uv"), ("start_vctrl", "v"),
           ("vctrl_balance", "v"), ("start_residual", "fc"), ("start_residual_widths", "fc"),
           ("start_residual_settled", "fc"), ("first_residual", "fc"), ("balance_runs", ""), ("band", ""),
           ("kvco", "mhz_per_v"), ("fitted_vctrl", "v"), ("ring_band", ""), ("loop_ring", "ghz"), ("icp", "ua"),
           ("c1", "pf"), ("c2", "pf"))


def print_figures(results, suffix):
    """Figures of one ratio; suffix (_n8) goes after the stem and before the unit."""
    for count in results["counts"]:
        figure(f"cycles_per_ref{suffix}", count)
    figure(f"correction_sign{suffix}", results["correction_sign"])
    figure(f"spur{suffix}_dbc", results["spur"])
    figure(f"spur_fm{suffix}_dbc", results["spur_fm"])
    for stem, unit in FIGURES:
        key = f"{stem}_{unit}" if unit else stem
        figure(f"{stem}{suffix}_{unit}" if unit else f"{stem}{suffix}", results[key])


def close_ratio(header, netlist, folder, vdd, ratio, offset):
    """One ratio's search in its own folder; returns its figures, CPU, run count and report lines."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    loop = balance.Loop(header, netlist, folder, vdd, ratio=ratio)
    try:
        results = corner_run(loop, offset, lines.append)
    except MeasurementError as error:
        return None, loop.cpu, loop.runs, lines, str(error)
    return results, loop.cpu, loop.runs, lines, None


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
