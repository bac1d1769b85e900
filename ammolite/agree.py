"""Model against the whole transistor loop on a reference phase step, with injection on and with it off."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

from ammolite import balance, loopmeasure, measure
from ammolite.model import Analog

TREF = balance.TREF
RATIO = 10

# both loops run the same reference cycles: the step lands on edge STEP_CYCLE and the cycles before it set
# the settled values; the transistor loop's counted edge still moved 2 ps over cycles 5 to 7 after its start
# at tt_27c_1v80, against 1.7 ps allowed, so the step comes on edge 12
STEP_CYCLE = 12
SETTLED_CYCLES = 3
INJECTION_STEP = 50e-12
INJECTION_CYCLES = 20
OPEN_STEP = 1e-9

# the open-loop run lasts this many times as long as the model takes to fall back by PASSED from its vctrl peak;
# a run sized on the peak alone (1.3 times its cycle) ended at ss_125c_1v71, where 40 MHz/V gives a flat peak,
# with the transistor loop fallen back by 1.9 %
FALL_MARGIN = 1.15
OPEN_CYCLES_MIN = 20
OPEN_CYCLES_MAX = 100
# a peak counts as passed once the response has fallen back by this share of it
PASSED = 0.02
# the settled cycles may scatter by this share of the response's peak
STEADY = 0.05

# 0.05 fC a cycle lies about 0.7 mV from the balance at tt, which changes the model's injection-on response
# by 0.5 % of its peak; the corner bench's tighter tolerance would cost one or two more runs
TOLERANCE = 0.05e-15
# the frequency-lock vctrl comes from the balance runs where they span this much, else from the fitted gain
SPAN = 1e-3

# model timing: the ring injection-locks from its random start before the divider is released
MODEL_RELEASE = 20
MODEL_SETTLE = 25
# the balance and the vctrl of a given settled slope are searched this far from the model's free-running lock;
# on the flat bottom of the drawn ring's curve (40 MHz/V at ss_125c_1v71, delta t 38 ps) the balance lies 41 mV
# below it
MODEL_SPAN = 0.1
MODEL_STEP = 2e-3
MODEL_SLOPE_SPAN = 0.03


class AgreementError(RuntimeError):
    pass


# comparison

def normalised(response):
    """A response as a share of its own peak, the largest magnitude, with its sign kept."""
    values = np.asarray(response, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise AgreementError("a response needs two or more cycles")
    if not np.all(np.isfinite(values)):
        raise AgreementError("a response holds non-finite values")
    peak = float(np.max(np.abs(values)))
    if peak == 0:
        raise AgreementError("a response with no deviation has no peak")
    return values / peak


def difference_pct(first, second):
    """Largest difference, cycle by cycle, of two responses each taken as a percentage of its own peak."""
    first, second = normalised(first), normalised(second)
    if first.shape != second.shape:
        raise AgreementError(f"responses of {first.size} and {second.size} cycles cannot be compared")
    return 100 * float(np.max(np.abs(first - second)))


def worst(parts):
    """Name and value of the largest of named differences."""
    if not parts:
        raise AgreementError("no parts to choose from")
    for name, value in parts.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise AgreementError(f"part {name} is not a finite difference: {value!r}")
    name = max(parts, key=lambda key: parts[key])
    return name, float(parts[name])


def step_response(series, settled_cycles=SETTLED_CYCLES, steady=STEADY):
    """Values after the step less the mean of the settled cycles before it.

    The settled cycles must agree within `steady` of the response's peak, or the loop was not in lock when
    the step came.
    """
    values = np.asarray(series, dtype=float)
    if values.ndim != 1 or values.size < settled_cycles + 2 or settled_cycles < 1:
        raise AgreementError("a step response needs settled cycles and two or more cycles after the step")
    if not np.all(np.isfinite(values)):
        raise AgreementError("a step response holds non-finite values")
    before, after = values[:settled_cycles], values[settled_cycles:]
    response = after - float(np.mean(before))
    peak = float(np.max(np.abs(response)))
    if peak == 0:
        raise AgreementError("the step moved nothing")
    spread = float(np.max(before) - np.min(before))
    if not spread <= steady * peak:
        raise AgreementError(f"the cycles before the step spread by {spread:.3g}, more than {steady:.0%} of the"
                             f" response's peak {peak:.3g}")
    return response


def fall_back(response, share=PASSED):
    """First cycle after the peak of a response at which it has fallen back by `share` of the peak."""
    values = np.abs(np.asarray(response, dtype=float))
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise AgreementError("a response needs three or more finite cycles")
    peak = int(np.argmax(values))
    fallen = np.nonzero(values[peak:] <= (1 - share) * values[peak])[0]
    if not fallen.size:
        raise AgreementError(f"the response did not fall back by {share:.0%} from its peak in {values.size} cycles"
                             f" (peak {values[peak]:.3g} at cycle {peak}, last {values[-1]:.3g})")
    return peak + int(fallen[0])


def peak_passed(response, share=PASSED):
    """Cycle of the peak of a response, which must lie inside it with the response fallen back after it."""
    values = np.abs(np.asarray(response, dtype=float))
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise AgreementError("a response needs three or more finite cycles")
    peak = int(np.argmax(values))
    if peak == values.size - 1 or values[-1] > (1 - share) * values[peak]:
        raise AgreementError(f"the response had not passed its peak in {values.size} cycles (peak"
                             f" {values[peak]:.3g} at cycle {peak}, last {values[-1]:.3g})")
    return peak


# edges and phase

def counted_edges(out_edges, settled_references, pulse_ends, ratio=RATIO):
    """Every ratio-th output edge from the first one after the last injection pulse before the settled cycles.

    The edge is found by its number, not as the first edge after its reference edge, because a 1 ns step at
    1.0 GHz moves the reference by exactly one output period. It is the edge after the pulse, because the
    edge that rises during the pulse shows only part of the pulse's correction (at tt_27c_1v80 it moved 5 ps
    of a 50 ps step where the next edge moved 14 ps). The settled cycles must each count ratio edges.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    settled_references = np.asarray(settled_references, dtype=float)
    pulse_ends = np.asarray(pulse_ends, dtype=float)
    counts = measure.cycles_per_ref(out_edges, settled_references)
    if np.any(counts != ratio):
        raise AgreementError(f"the settled cycles count {counts.tolist()} output cycles, not {ratio}")
    period = float(np.median(np.diff(settled_references)))
    before = pulse_ends[(pulse_ends < settled_references[0]) & (pulse_ends >= settled_references[0] - period)]
    if before.size != 1:
        raise AgreementError(f"{before.size} injection pulses end in the cycle before the settled ones, not one")
    return out_edges[np.searchsorted(out_edges, before[0], side="right")::ratio]


def paired_offsets(counted, references):
    """Offset of the k-th counted edge from the k-th reference edge.

    The first counted edge must lie within half a reference period of the first reference edge, and every
    reference edge must have its counted edge.
    """
    counted = np.asarray(counted, dtype=float)
    references = np.asarray(references, dtype=float)
    if references.ndim != 1 or references.size < 2 or counted.ndim != 1:
        raise AgreementError("offsets need two or more reference edges")
    if not (np.all(np.isfinite(counted)) and np.all(np.isfinite(references))):
        raise AgreementError("non-finite edge times")
    period = float(np.median(np.diff(references)))
    first = int(np.searchsorted(counted, references[0] - period / 2))
    if first >= counted.size or counted[first] >= references[0] + period / 2:
        raise AgreementError("no counted edge within half a reference period of the first reference edge")
    chosen = counted[first:first + references.size]
    if chosen.size < references.size:
        raise AgreementError(f"{chosen.size} counted edges for {references.size} reference edges")
    return chosen - references


def reference_edges(first, cycles, step, step_cycle=STEP_CYCLE):
    """Reference edges on a grid of TREF from `first`, those from step_cycle on late by `step`."""
    index = np.arange(cycles + 1)
    return first + index * TREF + np.where(index >= step_cycle, step, 0.0)


def sample_instants(first, cycles, step_cycle=STEP_CYCLE, settled_cycles=SETTLED_CYCLES):
    """Midway through each cycle from the settled ones on, where no pump pulse is on."""
    index = np.arange(step_cycle - settled_cycles, cycles)
    return first + index * TREF + TREF / 2


# model

class SteppedAnalog(Analog):
    """The model with a reference that can step late and a record of the edges that the divider counts."""

    def __init__(self, parameters, seed=0, vctrl=0.0):
        super().__init__(parameters, seed=seed, vctrl=vctrl)
        self.counted_edges = []

    def _edge(self, edge):
        if edge == self._divider_next:
            self.counted_edges.append(self.time)
        super()._edge(edge)

    def delay_reference(self, seconds):
        # the model puts reference edge k at k / fref, so a fraction of a count delays every later edge
        self._next_reference += seconds * self.fref


def model_controls(band, **changes):
    controls = dict(band=band, inj_en=1, ftl_en=0, preset=0, nsel=1, div_rst=1, pre_rst=1)
    controls.update(changes)
    return controls


def model_start(parameters, band, vctrl):
    """The model injection-locked at vctrl, its divider released on the edge that lock puts beside refd.

    Returns the model and the index of its first reference edge with the loop closed, on which the
    transistor run's edge 1 is mapped.
    """
    parts = parameters.parts()
    frequency = parts["tuning"].frequency(band, vctrl)
    model = SteppedAnalog(parameters, seed=0, vctrl=vctrl)
    delay = parameters.divider_delay_n10 if RATIO == 10 else parameters.divider_delay_n8
    beside = MODEL_RELEASE * TREF + parameters.refd_delay - delay + parts["pump"].balance()

    # the divider counts from the first edge after a whole low phase, so release one period ahead
    model.advance(beside - 1 / frequency, model_controls(band))
    model.advance((MODEL_RELEASE + 1.5) * TREF, model_controls(band, div_rst=0))
    return model, MODEL_RELEASE


def model_offset(parameters, band, vctrl):
    """PFD offset (fb after refd) that the injection-locked model settles at with vctrl held."""
    model, first = model_start(parameters, band, vctrl)
    model.advance((first + MODEL_SETTLE + 0.5) * TREF, model_controls(band, div_rst=0))
    if model.offset is None:
        raise AgreementError("the model's PFD saw no pair of edges")
    return model.offset


def model_balance(parameters, band):
    """vctrl at which the injection-locked model puts its PFD at the pump's balance, and the net charge's slope
    against vctrl there."""
    pump = parameters.parts()["pump"]
    lock = model_vctrl_for_drift(parameters, band, 0.0)
    target = pump.balance()
    period = 1 / (RATIO * parameters.fref)

    def error(vctrl):
        offset = model_offset(parameters, band, vctrl)
        # far from lock the divider's edge slips against refd, and the offset jumps by a reference period
        return offset - target if abs(offset) < period / 2 else None

    # bracket by steps outward from the frequency lock, on either side
    bracket = None
    for reach in np.arange(MODEL_STEP, MODEL_SPAN + MODEL_STEP / 2, MODEL_STEP):
        for low, high in ((lock - reach, lock - reach + MODEL_STEP), (lock + reach - MODEL_STEP, lock + reach)):
            below, above = error(low), error(high)
            if below is not None and above is not None and below * above <= 0:
                bracket = (low, high)
                break
        if bracket:
            break
    if bracket is None:
        raise AgreementError(f"the model's balance lies beyond {MODEL_SPAN * 1e3:.0f} mV of its frequency lock"
                             f" at {lock:.4f} V")
    vctrl = optimize.brentq(lambda value: model_offset(parameters, band, value) - target, *bracket, xtol=1e-7)
    delta = 0.5e-3
    slope = (pump.charge(model_offset(parameters, band, vctrl + delta))
             - pump.charge(model_offset(parameters, band, vctrl - delta))) / (2 * delta)
    return vctrl, slope


def model_step(parameters, band, vctrl, step, cycles_after, injection_after):
    """Offsets of the counted edges and vctrl samples of the model over the settled cycles and those after
    the step, on the transistor run's cycle numbers, with injection switched as in loop_step."""
    model, first = model_start(parameters, band, vctrl)
    origin = (first - 1) * TREF
    cycles = STEP_CYCLE + cycles_after
    closed = model_controls(band, div_rst=0, ftl_en=1)
    if not injection_after:
        model.advance(origin + injection_end(), dict(closed, inj_en=1))
        closed = dict(closed, inj_en=0)
    samples = []
    for instant in sample_instants(origin, cycles):
        if origin + STEP_CYCLE * TREF < instant <= origin + (STEP_CYCLE + 1) * TREF:
            model.delay_reference(step)
        model.advance(instant, closed)
        samples.append(model.vctrl)
    references = reference_edges(origin, cycles, step)[STEP_CYCLE - SETTLED_CYCLES:cycles]
    offsets = paired_offsets(model.counted_edges, references)
    return offsets, np.array(samples)


def model_vctrl_for_drift(parameters, band, drift):
    """vctrl at which the model's free-running ring loses `drift` seconds a reference cycle."""
    tuning = parameters.parts()["tuning"]
    frequency = RATIO / (TREF + drift)
    vctrl = tuning.vctrl_for(band, frequency, parameters.vctrl_min, parameters.vctrl_max)
    if vctrl is None:
        raise AgreementError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    return vctrl


def settled_slope(offsets, settled_cycles=SETTLED_CYCLES):
    """Change of the counted edge's offset a cycle over the settled cycles (s, positive where it falls behind)."""
    settled = np.asarray(offsets, dtype=float)[:settled_cycles]
    if settled.size < 2 or not np.all(np.isfinite(settled)):
        raise AgreementError("a slope needs two or more finite settled cycles")
    return float(np.polyfit(np.arange(settled.size), settled, 1)[0])


def model_vctrl_for_slope(parameters, band, slope):
    """vctrl at which the model, with injection off before its step, shows `slope` over the settled cycles.

    Besides the ring's own drift, the slope holds the phase that the pump's proportional path adds in each
    cycle from the offset that injection lock left, so the model is matched on the slope itself.
    """
    lock = model_vctrl_for_drift(parameters, band, 0.0)

    def error(vctrl):
        offsets, _ = model_step(parameters, band, vctrl, OPEN_STEP, 2, False)
        return settled_slope(offsets) - slope

    low, high = lock - MODEL_SLOPE_SPAN, lock + MODEL_SLOPE_SPAN
    if error(low) * error(high) > 0:
        raise AgreementError(f"no model vctrl within {low:.4f} to {high:.4f} V gives a settled slope of"
                             f" {slope * 1e12:+.3f} ps a cycle")
    return optimize.brentq(error, low, high, xtol=1e-8)


# transistor loop

def injection_end(step_cycle=STEP_CYCLE, settled_cycles=SETTLED_CYCLES):
    """Time after the first reference edge at which inj_en falls in a run without injection: midway through
    the cycle before the settled ones, away from any pulse, so that those cycles show the free-running drift."""
    return (step_cycle - settled_cycles - 1) * TREF + TREF / 2


def loop_step(loop, band, vctrl, timing, step, cycles_after, injection_after, name):
    """One transistor run started in lock with its reference stepped on edge STEP_CYCLE.

    Phase is read on the ring's divider tap (out_div), whose edges the divider counts and the injection
    pulls. clk_out follows it through the output buffer some 0.6 ns later, which puts the copy of the edge
    after the pulse into the next reference cycle at tt_27c_1v80. Returns the counted edges' offsets and the vctrl samples over the
    settled cycles and those after the step, the slope of the settled offsets, and with injection on, the
    output cycles counted in each of those cycles.
    """
    cycles = STEP_CYCLE + cycles_after
    edges = timing.edges(cycles, STEP_CYCLE, step)
    controls = timing.controls(loop.vdd)
    if not injection_after:
        fall = edges[0] + injection_end()
        controls["inj_en"] = f"pwl(0 {loop.vdd} {fall:.6e} {loop.vdd} {fall + 50e-12:.6e} 0)"
    time, vectors = loop.simulate(name, band, vctrl, edges, edges[-1] + 2e-9, controls)
    out = loop.edges(time, vectors, "xtop.out_div")
    pulse_ends = loop.edges(time, vectors, "xtop.inj", rising=False)

    # the settled cycles end on the step edge's place before it moved
    settled = timing.edges(cycles)[STEP_CYCLE - SETTLED_CYCLES:STEP_CYCLE + 1]
    counted = counted_edges(out, settled, pulse_ends, loop.ratio)
    offsets = paired_offsets(counted, edges[STEP_CYCLE - SETTLED_CYCLES:cycles])
    samples = np.interp(sample_instants(edges[0], cycles), time, vectors["v(xtop.vctrl)"])
    slope = settled_slope(offsets)
    counts = measure.cycles_per_ref(out, edges[STEP_CYCLE - SETTLED_CYCLES:cycles + 1]) if injection_after else None
    return dict(offsets=offsets, samples=samples, slope=slope, counts=counts)


def frequency_lock(history, ratio, fitted_gain, cycles=balance.BALANCE_CYCLES):
    """Estimate of the vctrl at which the transistor ring runs free at ratio times fref, from the balance runs.

    Each run's last cycles give the ring's drift against the mid-cycle vctrl, read from the output periods
    that the injection disturbs least. A straight line through them gives the vctrl of zero drift where the
    runs span SPAN or more; else the drift of the last run is moved by the fitted gain (Hz/V). The reading
    is made under injection lock, and the injection-off run's settled cycles show what drift is left.
    """
    points = []
    for reading in history:
        run = reading.run
        edges = run["edges"][-cycles - 1:]
        drift = loopmeasure.accumulated_errors(run["out"], edges, ratio)
        vctrl = np.interp(edges[:-1] + TREF / 2, run["time"], run["vectors"]["v(xtop.vctrl)"])
        points += list(zip(vctrl, drift))
    if not points:
        raise AgreementError("no balance run to read the free-running drift from")
    vctrl, drift = (np.array(values) for values in zip(*points))
    if np.ptp(vctrl) >= SPAN:
        slope, intercept = np.polyfit(vctrl, drift, 1)
        if not slope < 0:
            raise AgreementError("the ring's drift does not fall as vctrl rises")
        return float(-intercept / slope), float(slope)
    # the ring gains ratio Kvco dv / f0^2 of time each cycle for dv more vctrl
    frequency = ratio / TREF
    slope = -ratio * fitted_gain / frequency ** 2
    last = len(drift) - cycles
    return float(np.mean(vctrl[last:]) - np.mean(drift[last:]) / slope), slope


def transistor_runs(loop, parameters, band, start, gain, open_cycles, report):
    """Balance search, injection-on step at the balance and injection-off step at the frequency lock."""
    capacitance = (parameters.filter_c1, parameters.filter_c2)
    currents = (parameters.pump_source, parameters.pump_sink)
    timing, fb_offset = balance.align(loop, band, start)
    report(f"# first reference edge {timing.first_edge * 1e9:.3f} ns, fb {fb_offset * 1e12:+.1f} ps from refd")
    reading, history = balance.balance_search(loop, band, start, timing, currents, capacitance, gain, TOLERANCE,
                                              report=report)
    tuning = parameters.parts()["tuning"]
    lock, slope = frequency_lock(history, loop.ratio, tuning.gain(band, reading.vctrl))
    report(f"# free-running at {loop.target / 1e9:.1f} GHz from {lock:.5f} V ({slope * 1e12 * 1e-3:+.3f} ps a cycle"
           " per mV)")

    # both steps start from what the search found and share nothing else, so they run at once
    loop.close()
    with ThreadPoolExecutor(max_workers=2) as pool:
        on = pool.submit(loop_step, loop, band, reading.vctrl, timing, INJECTION_STEP, INJECTION_CYCLES, True,
                         "step_on")
        off = pool.submit(loop_step, loop, band, lock, timing, OPEN_STEP, open_cycles, False, "step_off")
        on, off = on.result(), off.result()
    return dict(reading=reading, history=history, on=on, off=off, lock=lock)


# the bench

def compare(parameters, loop, report=print):
    """Both steps in the model and on transistors; returns the figures by name and a record of the fitted
    parameters and every series (s, V)."""
    band = parameters.sources.get("band_n10")
    if not isinstance(band, int):
        raise AgreementError("the fit names no band for 1.0 GHz")

    # model at its own balance and its own frequency lock
    balance_vctrl, charge_slope = model_balance(parameters, band)
    report(f"# model: band {band}, balance {balance_vctrl:.5f} V, {charge_slope * 1e12:+.4f} fC a cycle per mV")
    lock = model_vctrl_for_drift(parameters, band, 0.0)
    _, sizing = model_step(parameters, band, lock, OPEN_STEP, OPEN_CYCLES_MAX, False)
    sizing = step_response(sizing)
    peak, fallen = peak_passed(sizing), fall_back(sizing)
    open_cycles = int(min(OPEN_CYCLES_MAX, max(OPEN_CYCLES_MIN, math.ceil(FALL_MARGIN * (fallen + 1)))))
    report(f"# model vctrl peak {peak} cycles after the 1 ns step, fallen back by {PASSED:.0%} after {fallen}; "
           f"{open_cycles} cycles run")

    runs = transistor_runs(loop, parameters, band, balance_vctrl, charge_slope, open_cycles, report)
    on, off = runs["on"], runs["off"]
    if np.any(on["counts"] != loop.ratio):
        raise AgreementError(f"the injection-locked run lost lock after the step: {on['counts'].tolist()}")

    # model runs on the same cycles; the open one from the transistor run's own settled slope
    model_on, _ = model_step(parameters, band, balance_vctrl, INJECTION_STEP, INJECTION_CYCLES, True)
    model_lock = model_vctrl_for_slope(parameters, band, off["slope"])
    model_off, model_samples = model_step(parameters, band, model_lock, OPEN_STEP, open_cycles, False)

    responses = dict(
        injection_on=(step_response(on["offsets"]), step_response(model_on)),
        injection_off_vctrl=(step_response(off["samples"]), step_response(model_samples)),
        injection_off_phase=(step_response(off["offsets"]), step_response(model_off)),
    )
    vctrl_t, vctrl_m = responses["injection_off_vctrl"]
    peaks = (peak_passed(vctrl_t), peak_passed(vctrl_m))
    parts = {name: difference_pct(*pair) for name, pair in responses.items()}
    for name, (transistor, model) in responses.items():
        report(f"# {name}, transistor and model, % of own peak by cycle:")
        report("#   " + " ".join(f"{value:+.1f}" for value in 100 * normalised(transistor)))
        report("#   " + " ".join(f"{value:+.1f}" for value in 100 * normalised(model)))
    worst_name, worst_value = worst(parts)
    report(f"# worst part: {worst_name}")

    record = dict(parameters=parameters.to_dict(), band=band, step_cycle=STEP_CYCLE,
                  settled_cycles=SETTLED_CYCLES,
                  transistor=dict(injection_on=on["offsets"].tolist(), injection_off_phase=off["offsets"].tolist(),
                                  injection_off_vctrl=off["samples"].tolist()),
                  model=dict(injection_on=model_on.tolist(), injection_off_phase=model_off.tolist(),
                             injection_off_vctrl=model_samples.tolist()),
                  vctrl=dict(balance=runs["reading"].vctrl, open=runs["lock"], model_balance=balance_vctrl,
                             model_open=model_lock))

    reading = runs["reading"]
    transistor_on, model_on_response = responses["injection_on"]
    phase_t, phase_m = responses["injection_off_phase"]
    figures = dict(
        phase_step_error_pct=worst_value,
        injection_on_error_pct=parts["injection_on"],
        injection_off_vctrl_error_pct=parts["injection_off_vctrl"],
        injection_off_phase_error_pct=parts["injection_off_phase"],
        band=band,
        balance_vctrl_v=reading.vctrl,
        balance_residual_fc=reading.settled * 1e15,
        balance_runs=len(runs["history"]),
        model_balance_vctrl_v=balance_vctrl,
        open_vctrl_v=runs["lock"],
        model_open_vctrl_v=model_lock,
        open_start_slope_ps=off["slope"] * 1e12,
        open_cycles=open_cycles,
        injection_first_ps=transistor_on[0] * 1e12,
        model_injection_first_ps=model_on_response[0] * 1e12,
        open_vctrl_peak_mv=vctrl_t[peaks[0]] * 1e3,
        model_open_vctrl_peak_mv=vctrl_m[peaks[1]] * 1e3,
        open_vctrl_peak_cycle=peaks[0],
        model_open_vctrl_peak_cycle=peaks[1],
        open_phase_last_ps=phase_t[-1] * 1e12,
        model_open_phase_last_ps=phase_m[-1] * 1e12,
        transistor_runs=loop.runs,
        transistor_cpu_s=loop.cpu,
    )
    return figures, record
