import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ammolite import agree, balance, cosim, fits, jitter, loopgain, memo  # noqa: E402
from ammolite.agree import AgreementError  # noqa: E402
from ammolite.cosim import CosimError  # noqa: E402
from ammolite.fits import FitError  # noqa: E402
from ammolite.jitter import JitterError  # noqa: E402
from ammolite.loopgain import LoopError  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402
from ammolite.model import ModelError  # noqa: E402

# band placements of the search sweep, in band steps at the 1.0 GHz target, and its count phases
PLACEMENTS = (0.0, 0.25, 0.5, 0.75)
PHASE_DELAYS = (0.0, 13e-9)
END_CODES = (0, 63)
MONITOR_OFFSET = 0.03
QUIET = 1e-3
RELEASE = 100e-9
JITTER_CORNER = "tt_27c_1v80"


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


def describe(case):
    state = "on" if case["injection"] == "on" else "off"
    if case["step"]:
        where = f"step {case['vctrl']:.1f} to {case['vctrl'] + case['step']:.1f} V"
    else:
        where = f"lock vctrl {case['vctrl']:.3f} V"
    return (f"N = {case['ratio']}, band {case['band']}, {where}, Kvco {case['kvco'] / 1e6:.1f} MHz/V, charge gain "
            f"{case['gain'] * 1e3:.4f} fC/ps, injection {state}, crossover {case['crossover'] / 1e6:.3g} MHz")


def fitted_figures(parameters, ratios=(10, 8)):
    parts = parameters.parts()
    tuning, pump, responses = parts["tuning"], parts["pump"], parts["responses"]
    report = parameters.sources
    figure("fit_cpu_s", report["fit_cpu_s"])
    figure("filter_r_kohm", parameters.filter_resistance / 1e3)
    figure("filter_c1_pf", parameters.filter_c1 * 1e12)
    figure("filter_c2_pf", parameters.filter_c2 * 1e12)
    figure("charge_gain_fc_per_ps", pump.gain() * 1e3)
    figure("vpreset_v", parameters.vpreset)
    figure("preset_resistance_kohm", parameters.preset_resistance / 1e3)
    figure("preset_settle_us", report["preset_settle_s"] * 1e6)
    for ratio in ratios:
        nsel = 1 if ratio == 10 else 0
        band = report[f"band_n{ratio}"]
        lateness, slope = responses[nsel].operating_point()
        vctrl = tuning.vctrl_for(band, ratio * parameters.fref, parameters.vctrl_min, parameters.vctrl_max)
        if vctrl is None:
            raise BenchError(f"band {band} does not reach {ratio * 100} MHz at any vctrl")
        period = 1 / (ratio * parameters.fref)
        delay = parameters.divider_delay_n10 if nsel else parameters.divider_delay_n8
        # refd less the counted edge at the lock point, with the pump's own balance offset
        delta = parameters.refd_delay + pump.balance() - (parameters.pulse_delay + lateness * period + delay)
        suffix = "" if nsel else "_n8"
        figure(f"kvco_mhz_per_v{suffix}", tuning.gain(band, vctrl) / 1e6)
        figure(f"lock_vctrl_v{suffix}", vctrl)
        figure(f"beta{suffix}", parameters.beta_n10 if nsel else parameters.beta_n8)
        figure(f"delta_t_ps{suffix}", delta * 1e12)
    chosen = " and ".join(f"{report[f'band_n{ratio}']} (N = {ratio})" for ratio in ratios)
    measured = ", ".join(str(code) for code in report["tuning_bands"])
    note(f"model fit at {parameters.corner}: bands {chosen}, bands {measured} measured over the fine range, band law "
         f"within {report['tuning_law_error_pct']:.2f} % of the measured bands at the preset, filter fit within "
         f"{report['filter_fit_error']:.1e} (log of impedance), preset fit within "
         f"{report['preset_fit_error_v'] * 1e3:.2f} mV; CPU s by run: "
         + ", ".join(f"{name} {seconds:.1f}" for name, seconds in report["cpu_s"].items()))


def worst_case_figures(name, case):
    figure(f"{name}_band", case["band"])
    figure(f"{name}_vctrl_v", case["vctrl"])
    figure(f"{name}_ratio", case["ratio"])
    figure(f"{name}_kvco_mhz_per_v", case["kvco"] / 1e6)
    figure(f"{name}_crossover_mhz", case["crossover"] / 1e6)


def loop_figures(parameters):
    summary = loopgain.summary(parameters)
    figure("phase_margin_deg", summary["phase_margin_deg"])
    worst_case_figures("phase_margin", summary["worst_margin"])
    figure("tracking_bw_mhz", summary["tracking_bw_mhz"])
    worst_case_figures("tracking_bw", summary["worst_bandwidth"])
    figure("crossover_mhz", summary["crossover_mhz"])
    figure("phase_margin_injection_deg", summary["phase_margin_injection_deg"])
    figure("phase_margin_lock_deg", summary["phase_margin_lock_deg"])
    note(f"least margin {summary['phase_margin_deg']:.1f} deg: {describe(summary['worst_margin'])}")
    note(f"widest bandwidth {summary['tracking_bw_mhz']:.3f} MHz: {describe(summary['worst_bandwidth'])}")
    note(f"highest crossover {summary['crossover_mhz']:.3f} MHz: {describe(summary['worst_crossover'])}")
    note(f"least margin with injection on {summary['phase_margin_injection_deg']:.1f} deg: "
         f"{describe(summary['worst_injection'])}")
    note(f"least margin at the lock vctrl {summary['phase_margin_lock_deg']:.1f} deg: "
         f"{describe(summary['worst_lock'])}")


def shifted(scenario, delay, seed):
    """The scenario with reset release and every timed action later by delay, and the model's own start phase
    drawn from seed, which together move the count phase."""
    actions = [dict(action, at=action["at"] + delay) if "at" in action else action for action in scenario["actions"]]
    return dict(scenario, actions=actions, release=scenario.get("release", RELEASE) + delay, seed=seed)


def scaled(parameters, factor):
    """The fitted band table with every band faster by `factor`, which moves the targets across the bands."""
    return parameters.replace(tuning_hz=[[value * factor for value in row] for row in parameters.tuning_hz])


def rtl_figures(parameters, folder):
    base = folder / "cosim"

    # lock from reset at both end codes and both N
    locks = []
    for nsel in (1, 0):
        for code in END_CODES:
            name = f"lock_n{10 if nsel else 8}_from_{code}"
            result = cosim.run(name, parameters, cosim.lock_scenario(nsel, code), base=base)
            if result["lock_time"] is None or result["fails"]:
                raise BenchError(f"{name}: no lock (final state {result['final_state']})")
            locks.append(result["lock_time"])
            note(f"{name}: search ended on {result['end_codes']}, lock {result['lock_time'] * 1e6:.1f} us")
    figure("lock_time_us", max(locks) * 1e6)

    # monitor: output forced 3 % off N fref with the loop open, after lock
    windows = []
    for nsel, ratio in ((1, 10), (0, 8)):
        for sign in (1, -1):
            forced = ratio * parameters.fref * (1 + sign * MONITOR_OFFSET)
            name = f"monitor_n{ratio}_{'plus' if sign > 0 else 'minus'}"
            result = cosim.run(name, parameters, cosim.forced_scenario(forced, nsel), base=base)
            count = result["alarm_windows"]
            if count is None:
                raise BenchError(f"{name}: no alarm within the run")
            windows.append(count)
            note(f"{name}: alarm {count:.2f} windows after the output was forced to {forced / 1e9:.4f} GHz")
    figure("monitor_flag_windows", max(windows))

    # no false flag in a locked millisecond
    result = cosim.run("monitor_quiet_1ms", parameters, cosim.locked_scenario(QUIET), base=base)
    if not result["locks"] or result["end"] - result["locks"][0] < QUIET - 1e-6:
        raise BenchError("the quiet run did not reach lock and run a millisecond after it")
    if len(result["locks"]) > 1 or result["fails"]:
        note(f"monitor_quiet_1ms: lock fell {len(result['locks']) - 1} times, fail rose {result['fails']} times")
    figure("monitor_false_flags", result["alarms"])

    # band search sweep: placement, end code and count phase, N = 10
    worst, failures = 0.0, 0
    errors = []
    step = band_step(parameters)
    for placement in PLACEMENTS:
        moved = scaled(parameters, 1 + placement * step)
        for code in END_CODES:
            for index, delay in enumerate(PHASE_DELAYS):
                name = f"sweep_{round(placement * 100)}_from_{code}_phase{index}"
                scenario = shifted(cosim.lock_scenario(1, code), delay, seed=index)
                result = cosim.run(name, moved, scenario, base=base)
                if result["lock_time"] is None or result["fails"] or not result["end_codes"]:
                    failures += 1
                    note(f"{name}: no lock (final state {result['final_state']})")
                    continue
                worst = max(worst, result["lock_time"])
                band = result["end_codes"][0]
                chosen, nearest = band_errors(moved, band, 10)
                errors.append((chosen, nearest))
                note(f"{name}: band {band} at {chosen:+.3f} % from 1.0 GHz, the nearest band at {nearest:+.3f} %")
    figure("search_sweep_worst_us", worst * 1e6)
    figure("search_sweep_failures", failures)
    error, excess = worst_band_errors(errors)
    figure("search_sweep_band_error_pct", error)
    figure("search_sweep_excess_pct", excess)


def band_errors(parameters, band, ratio):
    """Error of a band against ratio x fref at vpreset, and the error of the band nearest that target, in percent."""
    tuning = parameters.parts()["tuning"]
    codes = range(len(parameters.tuning_hz))
    if band not in codes:
        raise BenchError(f"band {band} is not a code of the table")
    target = ratio * parameters.fref
    errors = [100 * (tuning.frequency(code, parameters.vpreset) / target - 1) for code in codes]
    return errors[band], min(errors, key=abs)


def worst_band_errors(errors):
    """Largest error of a chosen band and largest excess over the nearest band's own error, from (chosen, nearest)
    pairs in percent."""
    if not errors:
        raise BenchError("no search of the sweep ended on a band")
    worst = max(abs(chosen) for chosen, _ in errors)
    excess = max(abs(chosen) - abs(nearest) for chosen, nearest in errors)
    if excess < 0:
        raise BenchError(f"a chosen band lies {-excess:.3f} % nearer than the nearest band")
    return worst, excess


def band_step(parameters):
    """Relative frequency step between the two bands around 1.0 GHz at vpreset."""
    tuning = parameters.parts()["tuning"]
    target = 10 * parameters.fref
    values = [tuning.frequency(code, parameters.vpreset) for code in range(len(parameters.tuning_hz))]
    below = min(range(len(values)), key=lambda code: abs(math.log(values[code] / target)))
    upper = values[max(below - 1, 0)]
    return abs(math.log(upper / values[below]))


def jitter_figures(parameters, folder):
    """Random jitter at 1.0 GHz by source, an estimate from kicked sensitivities and .noise."""
    result = jitter.estimate(parameters)
    # spectra and sensitivities, for plots; no bench reads it back
    (folder / "jitter.json").write_text(json.dumps(result, indent=1))
    for name in ("jitter_rms_ps", "jitter_ring_ps", "jitter_injection_ps", "jitter_outbuf_ps", "jitter_loop_ps",
                 "ring_pn_1mhz_dbc", "jitter_cpu_s"):
        figure(name, result["figures"][name])
    kicks = result["kicks"]
    note(f"jitter at band {result['band']}, vctrl {result['vctrl']:.4f} V, beta {result['beta']:.3f}: kicked period "
         f"{kicks['period'] * 1e12:.2f} ps, largest shift {kicks['largest_shift'] * 1e12:.3f} ps, fit residual "
         f"{kicks['residual'] * 1e15:.1f} fs, linearity " + ", ".join(f"{value:.3f}" for value in kicks["linearity"])
         + f"; resistor noise {result['resistor_ratio']:.3f} x 4kT/R; CPU s by run: "
         + ", ".join(f"{name} {seconds:.1f}" for name, seconds in result["cpu"].items()))


def agreement_figures(parameters, folder):
    """The corner's whole transistor loop and the model on the same reference steps."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the corner's netlists and supply are not set: {error}") from None
    loop_folder = folder / "loop"
    loop_folder.mkdir(parents=True, exist_ok=True)
    loop = balance.Loop(header, netlist, loop_folder, vdd, ratio=agree.RATIO)
    try:
        results, record = agree.compare(parameters, loop, report=note)
    finally:
        loop.close()
    # every series and the fitted parameters, for plots; no bench reads it back
    (folder / "agree.json").write_text(json.dumps(record, indent=1))
    for name, value in results.items():
        figure(name, value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--agree", action="store_true",
                        help="after the fits, compare the model with the transistor loop on reference steps")
    args = parser.parse_args()
    started = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # the agree bench runs at N = 10 alone, but fits both targets as the model and logic benches do, so that in one
    # signoff run the three simulate each fit deck once (ammolite/memo.py); it prints the N = 10 figures only
    ratios = (agree.RATIO,) if args.agree else (10, 8)
    parameters = fits.fit(ratios=(10, 8))
    fitted_figures(parameters, ratios)
    if memo.remembered:
        print(f"# fit decks read back from another bench's run of them: {len(memo.remembered)}, "
              + ", ".join(memo.remembered))
    if args.agree:
        agreement_figures(parameters, folder)
    else:
        loop_figures(parameters)
        if parameters.corner == JITTER_CORNER:
            jitter_figures(parameters, folder)
        before = cpu_seconds()
        rtl_figures(parameters, folder)
        figure("cosim_cpu_s", cpu_seconds() - before)
    figure("cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (FitError, ModelError, LoopError, CosimError, BenchError, MeasurementError, AgreementError,
            JitterError) as error:
        print(f"{'agree' if '--agree' in sys.argv else 'model'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
