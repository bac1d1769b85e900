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
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import drift  # noqa: E402
from ammolite import balance, loopdeck, loopmeasure, measure  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402
from ring import BenchError  # noqa: E402

SPUR_CYCLES = 10
# a ten-cycle filter reading resolves about 0.01 fC where the cycle charges still drift or scatter
TOLERANCE = 0.02e-15
# the warm case: the band searched cold at the high supply and held while the die runs hot at the low one
SEARCH_CONDITION = (-40.0, 1.89)
RUN_CONDITION = (125.0, 1.71)
# the drift case: where its held band does not balance, one locked run this long is read over its last cycles
HELD_CYCLES = 22
HELD_READ = 20


def figure(name, value):
    print(f"{name} = {value:.6g}")


def corner_run(loop, offset, report, band=None, hold=False, setup=None):
    """Start, alignment and balance search at one division ratio; returns the figures by name.

    `band`, found before on the same cells, skips the ring alone's band search, and `hold` keeps it. A `setup`
    made before takes the place of both.
    """
    setup = setup or balance.Setup(loop, report, band, offset=offset, hold=hold)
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


def held_spur(out, edges):
    """Spur of the longest span of whole reference cycles, at least SPUR_CYCLES and the latest among equals,
    whose output edges cover a whole number of cycles, with its cycle count. A ring that slips cycles seldom
    gives that over every read cycle, and measure.spur_dbc reads nothing else."""
    cycles = len(edges) - 1
    for length in range(cycles, SPUR_CYCLES - 1, -1):
        for start in range(cycles - length, -1, -1):
            window = out[(out >= edges[start]) & (out < edges[start + length])]
            try:
                return measure.spur_dbc(window, loopdeck.FREF), length
            except MeasurementError:
                continue
    return None, 0


def held_run(loop, case, setup, report):
    """One locked run of HELD_CYCLES reference cycles with the drift case's band held, for a loop that did not
    balance; its last HELD_READ cycles are read.

    It starts where the setup put the balance search, or, where the ring alone gave no start, at the end of the
    fine range whose frequency the drift analysis found nearest N·fref, with the reference and the divider's
    release placed as for a ring that is not yet locked.
    """
    if setup is not None:
        vstart, timing = setup.vstart, setup.timing
    else:
        vstart = drift.VCTRL_LOW if abs(case.low - loop.target) < abs(case.high - loop.target) else drift.VCTRL_HIGH
        timing = balance.Timing(balance.FIRST_EDGE, 0.5 / loop.target, loop.nsel)
    edges = timing.edges(HELD_CYCLES)
    time, vectors = loop.simulate("held", case.band, vstart, edges, edges[-1] + 2e-9, timing.controls(loop.vdd),
                                  balance.READ_STEP)
    out = loop.edges(time, vectors, "clk_out")
    read = edges[HELD_CYCLES - HELD_READ:]
    counts = measure.cycles_per_ref(out, read)
    spur, spur_cycles = held_spur(out, read)
    vctrl = vectors["v(xtop.vctrl)"]
    end = float(np.interp(read[-1], time, vctrl))
    report(f"# held run from {vstart:.4f} V: counts {' '.join(str(count) for count in counts)} in the last"
           f" {HELD_READ} of {HELD_CYCLES} reference cycles, vctrl {end:.4f} V at the end")
    if spur is None:
        report(f"# held run: no span of {SPUR_CYCLES} or more reference cycles holds a whole number of them in"
               " output edges, so no spur is read")
    else:
        report(f"# held run: spur {spur:.2f} dBc over {spur_cycles} reference cycles")
    worst = int(counts[np.argmax(np.abs(counts - loop.ratio))])
    return dict(counts=counts, worst_count=worst, spur=spur, spur_cycles=spur_cycles, start_vctrl_v=vstart,
                end_vctrl_v=end, band=case.band)


def close_drift(header, netlist, folder, vdd, offset):
    """The case of least margin in the drift bench's analysis at both N on these cells, its band held while the
    loop closes at its run condition; returns what close_ratio returns.

    Where the loop does not balance, one held run of HELD_CYCLES cycles gives the figures instead.
    """
    folder.mkdir(parents=True, exist_ok=True)
    analysis_folder = folder / "analysis"
    analysis_folder.mkdir(exist_ok=True)
    lines = []
    env = dict(header=header, netlist=netlist, folder=analysis_folder, vdd=vdd, sample=False)
    # one run at a time, as the other cases' processes take a core each
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        analysis = drift.analyse(env, (8, 10), at_once=1)
    except BenchError as failure:
        analysis, error = None, f"drift analysis: {failure}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    analysis_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if analysis is None:
        return None, analysis_cpu, 0, lines, error

    case = analysis.worst
    search, run = drift.CONDITIONS[case.search], drift.CONDITIONS[case.run]
    lines.append(f"# drift analysis: {analysis.bench.runs} runs, {analysis.read_back} of them read back,"
                 f" {analysis_cpu:.0f} s of CPU")
    lines.append(f"# band {case.band} searched at {search[0]:g} C and {search[1]:g} V for N = {case.n}, held at"
                 f" {run[0]:g} C and {run[1]:g} V, where the ring alone runs {case.low / 1e6:.1f} to"
                 f" {case.high / 1e6:.1f} MHz over vctrl {drift.VCTRL_LOW} to {drift.VCTRL_HIGH} V"
                 f" ({case.margin:+.2f} %)")
    cpu, runs = analysis_cpu, analysis.bench.runs - analysis.read_back
    loop = balance.Loop(condition_header(header, folder / "run_header.spice", *run), netlist, folder, run[1],
                        ratio=case.n)
    setup = None
    try:
        try:
            setup = balance.Setup(loop, lines.append, case.band, offset=offset, hold=True)
            results = corner_run(loop, offset, lines.append, setup=setup)
            results["balanced"] = True
        except MeasurementError as failure:
            lines.append(f"# the loop did not balance with band {case.band} held: {failure}")
            results = held_run(loop, case, setup, lines.append)
            results["balanced"] = False
        error = None
    except MeasurementError as failure:
        results, error = None, str(failure)
    finally:
        loop.close()
        cpu, runs = cpu + loop.cpu, runs + loop.runs
    if results is not None:
        results.update(case=case, analysis_cpu=analysis_cpu, analysis_runs=analysis.bench.runs,
                       analysis_read_back=analysis.read_back)
    return results, cpu, runs, lines, error


def print_drift(results):
    """The drift case's conditions and counts, and the balanced run's figures or the held run's."""
    case = results["case"]
    figure("ratio_drift", case.n)
    figure("held_band_drift", case.band)
    figure("margin_drift_pct", case.margin)
    for stem, condition in (("search", case.search), ("run", case.run)):
        temperature, vdd = drift.CONDITIONS[condition]
        figure(f"{stem}_temp_drift_c", temperature)
        figure(f"{stem}_vdd_drift_v", vdd)
    figure("cpu_drift_analysis_s", results["analysis_cpu"])
    figure("runs_drift_analysis", results["analysis_runs"])
    figure("read_back_drift_analysis", results["analysis_read_back"])
    figure("balanced_drift", int(results["balanced"]))
    figure("cycles_miss_drift", int(np.max(np.abs(results["counts"] - case.n))))
    if results["balanced"]:
        print_figures(results, "_drift")
        return
    print(f"note: the loop did not balance with band {case.band} held; the figures are of one locked run of"
          f" {HELD_CYCLES} reference cycles", file=sys.stderr)
    figure("cycles_per_ref_drift", results["worst_count"])
    if results["spur"] is not None:
        figure("spur_drift_dbc", results["spur"])
        figure("spur_cycles_drift", results["spur_cycles"])
    figure("start_vctrl_drift_v", results["start_vctrl_v"])
    figure("end_vctrl_drift_v", results["end_vctrl_v"])


def close(case, header, netlist, folder, vdd, offset):
    """One case in its own folder and process."""
    if case == "warm":
        return close_warm(header, netlist, folder, vdd, 10, offset)
    if case == "drift":
        return close_drift(header, netlist, folder, vdd, offset)
    return close_ratio(header, netlist, folder, vdd, int(case), offset)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", type=float, default=0.0, help="volts added to the first vctrl")
    parser.add_argument("--cases", nargs="*", choices=("10", "8", "warm", "drift"),
                        help="division ratios to run, the warm case at N = 10 and the drift case (default: 10, and 8,"
                             " warm and drift at tt)")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    typical = os.environ.get("SIGNOFF_PROCESS", "") == "tt"
    cases = args.cases or (["10", "8", "warm", "drift"] if typical and not sample else ["10"])

    # the cases share nothing, so each closes in its own process and folder, one ngspice thread each,
    # and the typical run takes the time of the longest one
    folders = [folder if index == 0 else folder / (case if case in ("warm", "drift") else f"n{case}")
               for index, case in enumerate(cases)]
    with ProcessPoolExecutor(max_workers=len(cases), mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = [pool.submit(close, case, header, netlist, path, vdd, args.offset) for path, case in zip(folders, cases)]
        outcomes = [job.result() for job in jobs]

    cpu = 0.0
    runs = 0
    failures = []
    for case, (results, case_cpu, case_runs, lines, error) in zip(cases, outcomes):
        suffix = {"10": "", "warm": "_warm", "drift": "_drift"}.get(case, f"_n{case}")
        for line in lines:
            print(line)
        cpu += case_cpu
        runs += case_runs
        figure(f"cpu{suffix}_s", case_cpu)
        # a warm or drift case that fails leaves its rows without a figure and the ratios' rows standing
        if error is not None and case in ("warm", "drift"):
            print(f"{case} case failed: {error}", file=sys.stderr)
            continue
        if error is not None:
            failures.append(f"N = {case}: {error}")
            continue
        if case == "drift":
            print_drift(results)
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
