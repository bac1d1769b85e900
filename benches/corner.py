"""Corner run of the whole transistor loop: balance point found on transistors, then ten locked cycles read.

The ring alone gives the band and its tuning curve, the ring of the loop deck, run free, gives the first
vctrl, and locked runs of the whole loop move vctrl by Newton steps on the net charge that enters the filter
each cycle. Every locked run is at 10 ps time points and ends on the ten read cycles that the figures need,
unless its charge shows early that it is off the balance, so the run that meets the tolerance gives every
figure of the transistor loop.
"""

import argparse
import math
import multiprocessing
import os
import re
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
# the warm case: the band searched cold at the high supply and held while the die runs hot at the low one
SEARCH_CONDITION = (-40.0, 1.89)
RUN_CONDITION = (125.0, 1.71)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def corner_run(loop, offset, report, band=None, hold=False):
    """Start, alignment and balance search at one division ratio; returns the figures by name.

    `band`, found before on the same cells, skips the ring alone's band search, and `hold` keeps it.
    """
    setup = balance.Setup(loop, report, band, offset=offset, hold=hold)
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


def condition_header(header, path, temperature, vdd):
    """A copy of the corner's header at another temperature and supply."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    if count != 1:
        raise MeasurementError(f"expected one .temp line in {header}, found {count}")
    text = re.sub(r"(?im)^\s*\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    path.write_text(text)
    return str(path)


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


def close_warm(header, netlist, folder, vdd, ratio, offset):
    """The band nearest the target at the preset vctrl in the search condition, held while the loop closes in
    the run condition; returns what close_ratio returns."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    search_folder = folder / "search"
    search_folder.mkdir(exist_ok=True)
    cpu = runs = 0
    try:
        cold = condition_header(header, folder / "search_header.spice", *SEARCH_CONDITION)
        hot = condition_header(header, folder / "run_header.spice", *RUN_CONDITION)
        search = balance.Loop(cold, netlist, search_folder, SEARCH_CONDITION[1], ratio=ratio)
        try:
            band = balance.find_band(search, search.vdd / 2)[0]
        finally:
            search.close()
            cpu, runs = search.cpu, search.runs
        lines.append(f"# band {band} searched at {SEARCH_CONDITION[0]:g} C and {SEARCH_CONDITION[1]:g} V, held at"
                     f" {RUN_CONDITION[0]:g} C and {RUN_CONDITION[1]:g} V")
        loop = balance.Loop(hot, netlist, folder, RUN_CONDITION[1], ratio=ratio)
        try:
            results, error = corner_run(loop, offset, lines.append, band=band, hold=True), None
            results["searched_band"] = band
        finally:
            loop.close()
            cpu, runs = cpu + loop.cpu, runs + loop.runs
    except MeasurementError as failure:
        results, error = None, str(failure)
    return results, cpu, runs, lines, error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", type=float, default=0.0, help="volts added to the first vctrl")
    parser.add_argument("--cases", nargs="*", choices=("10", "8", "warm"),
                        help="division ratios to run, and the warm case at N = 10 (default: 10, and 8 and warm at tt)")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    typical = os.environ.get("SIGNOFF_PROCESS", "") == "tt"
    cases = args.cases or (["10", "8", "warm"] if typical and not sample else ["10"])

    # the cases share nothing, so each closes in its own process and folder, one ngspice thread each,
    # and the typical run takes the time of the longest one
    folders = [folder if index == 0 else folder / (case if case == "warm" else f"n{case}")
               for index, case in enumerate(cases)]
    with ProcessPoolExecutor(max_workers=len(cases), mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = [pool.submit(close_warm if case == "warm" else close_ratio, header, netlist, path, vdd,
                            10 if case == "warm" else int(case), args.offset)
                for path, case in zip(folders, cases)]
        outcomes = [job.result() for job in jobs]

    cpu = 0.0
    runs = 0
    failures = []
    for case, (results, case_cpu, case_runs, lines, error) in zip(cases, outcomes):
        suffix = {"10": "", "warm": "_warm"}.get(case, f"_n{case}")
        for line in lines:
            print(line)
        cpu += case_cpu
        runs += case_runs
        figure(f"cpu{suffix}_s", case_cpu)
        # a warm case that fails leaves its rows without a figure and the ratios' rows standing
        if error is not None and case == "warm":
            print(f"warm case failed: {error}", file=sys.stderr)
            continue
        if error is not None:
            failures.append(f"N = {case}: {error}")
            continue
        if case == "warm":
            figure("searched_band_warm", results["searched_band"])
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
