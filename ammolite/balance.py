"""Band choice, divider alignment and balance search of the whole loop, shared by the loop benches."""

import math
import re
import resource
import subprocess
import threading

import numpy as np

from ammolite import loopdeck, loopmeasure, measure
from ammolite.measure import MeasurementError

TARGET = 1.0e9
RATIO = 10
TREF = 1 / loopdeck.FREF
FIRST_EDGE = 5e-9
# the open-loop alignment run pauses after every cycle from LOCK_FIRST on and stops once the counted edge has
# held within LOCK_SPREAD over four cycles, at most ALIGN_CYCLES of them
LOCK_FIRST = 5
ALIGN_CYCLES = 24
LOCK_SPREAD = 10e-12
ALIGN_RUN_CYCLES = 3

# free-running ring runs
# the slowest band at the slow corner and the lowest vctrl runs at about 0.4 GHz; 0.3 GHz leaves room
SLOWEST = 0.3e9
RING_SETTLE = 5e-9
RING_EDGES = 5
TUNING_VCTRL = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
# the loop deck's ring is checked at this share of the frequency that the ring alone gives, and slower rings
# are still read from the edges they made
CHECK_MARGIN = 0.7

# short locked runs of the agree bench
PRELOCK_CYCLES = 8
BALANCE_CYCLES = 4

# balance runs of the corner and settle benches, every time point at most READ_STEP apart
READ_STEP = 10e-12
START_ERROR = 40e-12
# beta of the first Newton step where the first run's decay gives none
BETA_GUESS = 0.4
# once a run has shown where the counted edge locks at READ_STEP, the next run is placed by it and starts this
# far out of phase, which still leaves beta a decay over four cycles or more
PLACED_ERROR = 20e-12
SETTLE_FIRST = 8
SETTLE_MOST = 20
# the start error has died away to about half a picosecond once two successive changes of the first edge's
# offset lie below this
SETTLED_CHANGE = 0.3e-12
CHECK_CYCLES = 4
# a run whose charge lies this many tolerances off the balance at SETTLE_FIRST, or outside the tolerance
# after CHECK_CYCLES read cycles, is stopped there and only gives the next step; the reading at SETTLE_FIRST
# still lies up to about one tolerance below the settled charge, because the start error's charge decays slowly,
# and further in a run placed 20 ps out of phase at 10 ps (doc/notes/loop-cpu-budget.md, attempt 3)
EARLY_FACTOR = 3
# the loop is enabled a cycle and a half after the divider's release, so the edge lead is read from this cycle
LEAD_FIRST = 2
MAX_STEP = 0.03
FILTER_FREQUENCY = 100e3
# pump gain: each offset held for PUMP_HOLD cycles, the last of them read
PUMP_OFFSET = 8e-12
PUMP_HOLD = 3


class Loop:
    """One corner's loop: the netlists, the view of each block, the run folder and the division ratio."""

    def __init__(self, header, netlist, folder, vdd, views=None, ratio=RATIO):
        if ratio not in (8, 10):
            raise MeasurementError(f"the divider divides by 8 or 10, not {ratio}")
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.views = views or {}
        self.ratio = ratio
        self.target = ratio * loopdeck.FREF
        self.nsel = 1 if ratio == 10 else 0
        # xspice bridges resolve an edge to one time step, so behavioural digital views need a fine one
        digital = {"injpulse", "div2", "div45", "pfd", "pre32"}
        self.step = READ_STEP if digital & set(self.views) else 20e-12
        # at least 50 steps a cycle up to 1.2 times the target
        self.ring_step = min(self.step, 1 / (50 * 1.2 * self.target))
        self.cpu = 0.0
        self.runs = 0
        self.counting = threading.Lock()
        self.session = None

    def circuit(self, name, band, vctrl, ref_edges, controls, stepped_edges=None):
        return loopdeck.loop_circuit(f"ammolite loop {name}", self.header, self.netlist, self.views, self.vdd, band,
                                     vctrl, ref_edges, controls, stepped_edges)

    def simulate(self, name, band, vctrl, ref_edges, stop, controls, step=None):
        deck = loopdeck.loop_deck(f"ammolite loop {name}", self.header, self.netlist, self.views, self.vdd, band,
                                  vctrl, ref_edges, stop, controls, step=step or self.step)
        return self._run(deck, name)

    def staged(self, name, band, vctrl, ref_edges, stop, controls, step=None, stepped_edges=None):
        """A loop run in its own session, to be advanced by run_to and ended by finish."""
        self.close()
        self.runs += 1
        return loopdeck.Staged(self.circuit(name, band, vctrl, ref_edges, controls, stepped_edges), self.folder, name,
                               step or self.step, stop)

    def finish(self, staged):
        """End a staged run and count its CPU time; returns that time."""
        seconds = staged.close()
        self.cpu += seconds
        return seconds

    def free_run(self, name, band, vctrl, stop):
        """One run of the free-running ring, in an ngspice session kept for every such run."""
        if self.session is None:
            lines = loopdeck.ring_circuit("ammolite ring", self.header, self.netlist, self.views, self.vdd, band,
                                          vctrl)
            self.session = loopdeck.Session(lines + [".save v(out_div)"], self.folder, "ring")
        sources = {"vctrl": vctrl}
        sources.update({f"vband{bit}": self.vdd * level
                        for bit, level in zip((5, 4, 3, 2, 1, 0), loopdeck.band_bits(band))})
        self.runs += 1
        return self.session.transient(name, sources, self.ring_step, stop, ["v(out_div)"])

    def close(self):
        """End the ring session and count its CPU time."""
        if self.session is not None:
            self.cpu += self.session.close()
            self.session = None

    def _run(self, deck, name):
        self.close()
        time, vectors, cpu = loopdeck.run(deck, self.folder, name)
        # the agree bench runs its two steps from two threads
        with self.counting:
            self.cpu += cpu
            self.runs += 1
        return time, vectors

    def spice(self, name, lines):
        """Run a small deck of this corner and return its standard output."""
        self.close()
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.runs += 1
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck}: see {self.folder / (name + '.log')}")
        return result.stdout

    def includes(self, blocks):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if any(self.views.get(block, block) != block for block in blocks):
            lines += [f".include {loopdeck.ROOT / name}" for name in loopdeck.BEHAVIOURAL_FILES]
        return lines

    def edges(self, time, vectors, probe, rising=True):
        return measure.crossings(time, vectors[f"v({probe})"], self.vdd / 2, rising)


class Timing:
    """Where a short locked run puts its reference edges and releases the divider and the loop.

    `error` delays every reference edge after the first from where the ring already is, so that each run
    starts with a known phase error whose decay gives beta. `lock` is the offset of the counted edge from its
    reference edge in lock that the first edge was placed for.
    """

    def __init__(self, first_edge, release_offset, nsel=1, error=0.0, lock=0.0):
        self.first_edge = first_edge
        self.release_offset = release_offset
        self.nsel = nsel
        self.error = error
        self.lock = lock

    def edges(self, cycles, step_cycle=None, step=0.0):
        return np.array([self.first_edge + k * TREF + self.error
                         + (step if step_cycle is not None and k >= step_cycle else 0.0)
                         for k in range(cycles + 1)])

    def controls(self, vdd):
        release = self.first_edge + self.error + TREF + self.release_offset
        return closed_loop(release, vdd, self.nsel)

    def with_error(self, error):
        return Timing(self.first_edge, self.release_offset, self.nsel, error, self.lock)

    def relocked(self, lock, error):
        """The same ring phase for a counted edge that locks at `lock`: the reference edges move against the
        ring by the change, and the divider release stays midway between the locked ring edges."""
        shift = lock - self.lock
        return Timing(self.first_edge - shift, self.release_offset + shift, self.nsel, error, lock)


def free_frequency(loop, band, vctrl, name, expected=SLOWEST):
    """Free-running frequency of the ring with its bias and loads, vctrl held.

    The run is long enough for RING_EDGES edges after the bias has settled at the slowest frequency that any
    band reaches, or at CHECK_MARGIN of an `expected` frequency. A ring slower than that still reads its
    frequency from the edges it made, while a ring that stopped fails.
    """
    slowest = SLOWEST if expected <= SLOWEST else CHECK_MARGIN * expected
    stop = RING_SETTLE + (RING_EDGES + 0.5) / slowest
    time, vectors = loop.free_run(name, band, vctrl, stop)
    edges = loop.edges(time, vectors, "out_div")
    try:
        return loopmeasure.ring_frequency(edges, RING_SETTLE, time[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: band {band} at {vctrl:.4f} V: {error}") from None


def loop_frequency(loop, band, vctrl, name="loop_ring", expected=SLOWEST, step=None):
    """Free-running frequency of the ring inside the whole loop deck, vctrl held by the filter.

    Only the start pulse reaches the ring, the divider is held in reset and the pump is open. Under mismatch
    this is the ring of the loop runs, while the ring-alone deck draws its own devices. The run holds
    RING_EDGES edges at CHECK_MARGIN of the `expected` frequency.
    """
    stop = RING_SETTLE + (RING_EDGES + 0.5) / (CHECK_MARGIN * min(expected, loop.target))
    controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=loop.nsel, div_rst=1, pre_rst=0)
    time, vectors = loop.simulate(name, band, vctrl, np.array([]), stop, controls, step=step)
    edges = loop.edges(time, vectors, "xtop.out_div")
    try:
        return loopmeasure.ring_frequency(edges, RING_SETTLE, time[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: band {band} at {vctrl:.4f} V in the loop deck: {error}") from None


def find_band(loop, vctrl, target=None):
    """Band nearest the target at vctrl, by bisection over a code that slows as it rises."""
    target = loop.target if target is None else target
    low, high = 0, 63
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = free_frequency(loop, code, vctrl, f"band{code}")
        return found[code]

    # the end codes are measured only where the bisection reaches them
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    if frequency(low) < target or frequency(high) > target:
        raise MeasurementError(f"target outside the bands: {frequency(low):.4g} Hz at band {low},"
                               f" {frequency(high):.4g} Hz at band {high}")
    best = min((low, high), key=lambda code: abs(frequency(code) - target))
    return best, found


def tuning_gain(loop, band, vctrl, delta=0.1):
    upper = free_frequency(loop, band, vctrl + delta, "gain_up")
    lower = free_frequency(loop, band, vctrl - delta, "gain_down")
    return (upper - lower) / (2 * delta), (upper + lower) / 2


def tuning_curve(loop, band, expected=SLOWEST):
    """The ring alone's tuning curve in a band, from runs at the TUNING_VCTRL points, the lowest first.

    Each run is long enough for the frequency of the run below it, the first for `expected`.
    """
    frequencies = []
    for vctrl in TUNING_VCTRL:
        frequencies.append(free_frequency(loop, band, vctrl, f"tune{band}_{vctrl:.1f}",
                                          frequencies[-1] if frequencies else expected))
    return loopmeasure.TuningCurve(TUNING_VCTRL, frequencies)


class Start:
    """Band and first vctrl of the loop runs, with the ring alone's curve in that band."""

    def __init__(self, band, curve, fitted, start, ratio, ring_band, chord, centre):
        self.band = band
        self.curve = curve
        self.fitted = fitted
        self.start = start
        self.ratio = ratio
        self.ring_band = ring_band
        self.chord = chord
        self.centre = centre


def ring_start(loop, report=print, band=None, largest_error=0.015, hold=False):
    """Band and first vctrl for the loop runs, from the ring alone and one free run of the loop deck's ring.

    The ring alone gives the band nearest the target at the preset vctrl, its chord gain about the preset and
    its tuning curve. The loop deck's ring, run free at READ_STEP where the curve puts the target, gives the
    ratio of the two rings. Where that ratio leaves the loop deck's ring more than `largest_error` (about half
    a band step) from the target at the preset vctrl, the next band towards the target is tried while it comes
    nearer. The start is where the curve, times that ratio, meets the target. `band` given skips the band
    search, and `hold` keeps that band as the logic holds it in mission mode.
    """
    vpreset = loop.vdd / 2
    ring_band = find_band(loop, vpreset)[0] if band is None else band
    chord, centre = tuning_gain(loop, ring_band, vpreset)

    def measured(band):
        # the fine range spans less than a fifth of the band's frequency at every corner
        curve = tuning_curve(loop, band, 0.8 * loop.target)
        target = loop.target if curve.reaches(loop.target) else min(max(loop.target, curve.points[0]),
                                                                    curve.points[-1])
        fitted = curve.vctrl_for(target)
        frequency = loop_frequency(loop, band, fitted, f"loop_band{band}", curve.frequency(fitted), READ_STEP)
        ratio = frequency / curve.frequency(fitted)
        report(f"# band {band}: the ring alone runs at {curve.frequency(fitted) / 1e9:.4f} GHz at {fitted:.4f} V,"
               f" the loop deck's ring at {frequency / 1e9:.4f} GHz")
        return curve, fitted, ratio, abs(ratio * curve.frequency(vpreset) - loop.target)

    band = ring_band
    curve, fitted, ratio, miss = measured(band)
    direction = 1 if ratio * curve.frequency(vpreset) > loop.target else -1
    while not hold and miss > largest_error * loop.target and 0 <= band + direction <= 63:
        other = measured(band + direction)
        if other[3] >= miss:
            break
        band += direction
        curve, fitted, ratio, miss = other
        if (ratio * curve.frequency(vpreset) > loop.target) != (direction > 0):
            break
    if not curve.reaches(loop.target / ratio):
        raise MeasurementError(f"the loop deck's ring cannot reach {loop.target / 1e9:.1f} GHz in band {band}:"
                               f" {ratio * curve.points[0] / 1e9:.4f} to {ratio * curve.points[-1] / 1e9:.4f} GHz")
    start = curve.vctrl_for(loop.target / ratio)
    report(f"# band {band} from the loop deck's ring ({ring_band} from the ring alone), start {start:.5f} V")
    return Start(band, curve, curve.vctrl_for(loop.target) if curve.reaches(loop.target) else math.nan, start, ratio,
                 ring_band, chord, centre)


def reset_pwl(release, vdd, edge=50e-12):
    return f"pwl(0 {vdd} {release:.6e} {vdd} {release + edge:.6e} 0)"


def enable_pwl(release, vdd, edge=50e-12):
    """Loop enable raised a cycle and a half after the divider reset falls, when no pump pulse is on."""
    start = release + 1.5 * TREF
    return f"pwl(0 0 {start:.6e} 0 {start + edge:.6e} {vdd})"


def closed_loop(release, vdd, nsel=1):
    """Controls of a locked run: injection on, the loop closed once the divider counts."""
    return dict(en=1, inj_en=1, ftl_en=enable_pwl(release, vdd), preset=0, nsel=nsel,
                div_rst=reset_pwl(release, vdd), pre_rst=0)


def first_after(edges, instants):
    result = []
    for instant in instants:
        later = edges[edges > instant]
        if not later.size:
            raise MeasurementError("no output edge after a reference edge")
        result.append(later[0] - instant)
    return np.array(result)


def pause_after(edges, cycle):
    """Pause instant once reference cycle `cycle` is over: after both reference sources have fallen and before
    the next edge, where no pump pulse is on."""
    return edges[cycle] + TREF / 2 + 0.5e-9


def align(loop, band, vctrl):
    """Timing of the short runs, from open-loop runs that injection-lock the ring from its start.

    The first run holds the divider in reset and gives the ring's own phase before the first injection and
    the locked offset of the counted edge from the reference edge, which place the first reference edge of
    every later run where the ring already is. It pauses after each cycle and ends once the counted edge has
    held still. The divider reset is then released midway between ring edges and moved by whole ring periods
    until fb lands within half a period of refd.
    """
    period = 1 / loop.target
    controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=loop.nsel, div_rst=1, pre_rst=0)
    # a ring that starts near half a period from the injection locks slowly, so the run goes on until the
    # counted edge holds still
    edges = np.array([FIRST_EDGE + k * TREF for k in range(ALIGN_CYCLES + 1)])
    staged = loop.staged("align0", band, vctrl, edges, pause_after(edges, ALIGN_CYCLES), controls)
    try:
        for cycle in range(LOCK_FIRST, ALIGN_CYCLES + 1):
            time, vectors = staged.run_to(pause_after(edges, cycle))
            ring = loop.edges(time, vectors, "xtop.out_div")
            offsets = first_after(ring, edges[cycle - 3:cycle + 1])
            if np.ptp(offsets) < LOCK_SPREAD:
                break
        else:
            raise MeasurementError(f"the ring did not injection-lock in {ALIGN_CYCLES} cycles: the counted edge"
                                   f" moved by {np.ptp(offsets) * 1e12:.1f} ps over the last four")
    finally:
        loop.finish(staged)
    lock_offset = float(offsets[-1])
    free = ring[ring < FIRST_EDGE]
    if free.size < 3:
        raise MeasurementError("the ring made too few edges before the first injection")
    free_period = float(np.median(np.diff(free[-3:])))
    candidates = free[-1] + free_period * np.arange(-6, 1) - lock_offset
    timing = Timing(float(candidates[candidates > 2e-9][0]), lock_offset + 0.5 * period, loop.nsel,
                    lock=lock_offset)

    # one period of release moves fb by exactly one period, so one run finds the slot; the balance runs
    # check the count of every cycle
    edges = timing.edges(ALIGN_RUN_CYCLES)
    controls = dict(timing.controls(loop.vdd), ftl_en=0)
    time, vectors = loop.simulate("align1", band, vctrl, edges, edges[-1] + 2e-9, controls)
    refd = loop.edges(time, vectors, "xtop.refd")
    fb = loop.edges(time, vectors, "xtop.fb")
    offset = first_after(fb, refd[-2:-1] - period / 2)[0] - period / 2
    slots = round(offset / period)
    timing.release_offset -= slots * period
    return timing, offset - slots * period


def pulse_widths(time, signal, level):
    """Start and width of each high pulse of a signal."""
    rising = measure.crossings(time, signal, level, True)
    falling = measure.crossings(time, signal, level, False)
    widths = []
    for start in rising:
        after = falling[falling > start]
        if after.size:
            widths.append((start, after[0] - start))
    return widths


def pump_charges(loop, time, vectors, ref_edges, currents, cycles):
    """Net charge into the filter in each of the last `cycles` reference cycles, from the up and down widths."""
    up = pulse_widths(time, vectors["v(xtop.up)"], loop.vdd / 2)
    down = pulse_widths(time, vectors["v(xtop.dn)"], loop.vdd / 2)
    source, sink = currents
    charges = []
    for start, stop in zip(ref_edges[-cycles - 1:-1], ref_edges[-cycles:]):
        width_up = sum(width for edge, width in up if start - TREF / 2 <= edge < stop - TREF / 2)
        width_down = sum(width for edge, width in down if start - TREF / 2 <= edge < stop - TREF / 2)
        if width_up == 0 or width_down == 0:
            raise MeasurementError("a reference cycle without both pump pulses: the loop is not in lock")
        charges.append(source * width_up - sink * width_down)
    return np.array(charges)


def filter_charges(time, vectors, ref_edges, capacitance, cycles):
    """Net charge into the filter in each of the last `cycles` reference cycles, from its own node voltages.

    The cycles are cut half a reference period before each reference edge, where no pump pulse is on, so
    that they hold the same pulses as the width reading.
    """
    boundaries = np.asarray(ref_edges[-cycles - 1:], dtype=float) - TREF / 2
    return loopmeasure.filter_charges(time, vectors["v(xtop.xlpf.zero)"], vectors["v(xtop.vctrl)"], boundaries,
                                      *capacitance)


def pump_currents(loop, vctrl):
    """Source and sink currents of the charge pump at vctrl, fed by the bias block, from an operating point."""
    if loop.views.get("cp", "cp") != "cp":
        return 10e-6, 10e-6
    bias = loop.views.get("bias", "bias")
    vdd = loop.vdd
    lines = ["ammolite charge pump currents"] + loop.includes(("bias",))
    lines += [f"vvdd vdd 0 {vdd}", f"von on 0 {vdd}"]
    for name, up, down in (("source", "on", "0"), ("sink", "0", "on")):
        upb = "0" if up == "on" else "on"
        downb = "0" if down == "on" else "on"
        lines += [
            f"xbias_{name} vdd 0 on ibias_cp_{name} ibias_ring_{name} ibias_tune_{name} vpreset_{name} {bias}",
            f"vring_{name} vdd ibias_ring_{name} 1.3",
            f"vtune_{name} vdd ibias_tune_{name} 1.3",
            f"xcp_{name} vdd 0 {up} {upb} {down} {downb} ibias_cp_{name} on 0 vpreset_{name} vctrl_{name} cp",
            f"vhold_{name} vctrl_{name} 0 {vctrl:.6g}",
        ]
    lines += [".control", "set num_threads=1", "op", "print i(vhold_source) i(vhold_sink)", ".endc", ".end"]
    output = loop.spice("pump", lines)
    source = re.search(r"i\(vhold_source\)\s*=\s*([-0-9.eE+]+)", output)
    sink = re.search(r"i\(vhold_sink\)\s*=\s*([-0-9.eE+]+)", output)
    if not source or not sink:
        raise MeasurementError(f"charge pump operating point failed: see {loop.folder / 'pump.log'}")
    # a source's current is positive flowing into its plus node, which is vctrl here
    source_current = float(source.group(1))
    sink_current = -float(sink.group(1))
    if not (source_current > 0 and sink_current > 0):
        raise MeasurementError(f"charge pump currents of the wrong sign: {source_current}, {sink_current}")
    return source_current, sink_current


def pump_gain(loop, vctrl):
    """Net charge a cycle per second of fb lateness of the PFD and pump, fed by the bias block, into vctrl held.

    fb arrives PUMP_OFFSET early for PUMP_HOLD cycles and then as late for as many, each clock through two kit
    inverters, and the last cycle of each group is read, where the pump's own nodes have settled.
    """
    vdd = loop.vdd
    edges = 1e-9 + TREF * np.arange(2 * PUMP_HOLD + 1)
    offsets = np.where(np.arange(edges.size) <= PUMP_HOLD, -PUMP_OFFSET, PUMP_OFFSET)
    offsets[0] = 0.0

    lines = ["ammolite pump gain"] + loop.includes(("bias", "pfd", "cp"))
    lines += [f"vvdd vdd 0 {vdd}", f"vrefd_source refd_source 0 {loopdeck.clock_pwl(edges, vdd)}",
              f"vfb_source fb_source 0 {loopdeck.clock_pwl(edges + offsets, vdd)}"]
    for name in ("refd", "fb"):
        lines += loopdeck.driver_lines(name)
    lines += [
        f"xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset {loop.views.get('bias', 'bias')}",
        "vring_load vdd ibias_ring 1.3",
        "vtune_load vdd ibias_tune 1.3",
        f"xpfd vdd 0 refd fb up upb dn dnb {loop.views.get('pfd', 'pfd')}",
        f"xcp vdd 0 up upb dn dnb ibias_cp vdd 0 vpreset vctrl {loop.views.get('cp', 'cp')}",
        f"vhold vctrl 0 {vctrl:.6g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save i(vhold)",
        f"tran {READ_STEP:.3e} {edges[-1] + TREF / 2 + 1e-9:.6e} 0 {READ_STEP:.3e}",
        "write pump_gain.raw",
        ".endc",
        ".end",
    ]
    loop.close()
    time, vectors, seconds = loopdeck.run("\n".join(lines) + "\n", loop.folder, "pump_gain")
    loop.cpu += seconds
    loop.runs += 1
    # a source's current is positive flowing into its plus node, which is vctrl here
    current = vectors["i(vhold)"]
    charges = [loopmeasure.window_charge(time, current, edges[cycle] - TREF / 2, edges[cycle] + TREF / 2)
               for cycle in (PUMP_HOLD, 2 * PUMP_HOLD)]
    gain = (charges[1] - charges[0]) / (2 * PUMP_OFFSET)
    if not gain > 0:
        raise MeasurementError(f"the pump's charge does not rise with fb lateness: {charges[0] * 1e15:+.4f} fC at"
                               f" {-PUMP_OFFSET * 1e12:.0f} ps, {charges[1] * 1e15:+.4f} fC at"
                               f" {PUMP_OFFSET * 1e12:+.0f} ps")
    return gain


def filter_capacitance(loop, vctrl):
    """C1 and C2 of the loop filter at this corner, from a small-signal run of the filter cell alone."""
    lpf = loop.views.get("lpf", "lpf")
    lines = ["ammolite filter capacitance"] + loop.includes(("lpf",))
    lines += [
        f"xlpf vctrl 0 {lpf}",
        f"vdrive vctrl 0 dc {vctrl:.6g} ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FILTER_FREQUENCY:.6g} {FILTER_FREQUENCY:.6g}",
        "let zero_real = real(v(xlpf.zero))",
        "let zero_imag = imag(v(xlpf.zero))",
        "let drive_real = real(i(vdrive))",
        "let drive_imag = imag(i(vdrive))",
        "echo filter_ac $&zero_real $&zero_imag $&drive_real $&drive_imag",
        ".endc",
        ".end",
    ]
    output = loop.spice("filter", lines)
    found = re.search(r"^filter_ac (\S+) (\S+) (\S+) (\S+)", output, flags=re.MULTILINE)
    if not found:
        raise MeasurementError(f"filter run printed no result: see {loop.folder / 'filter.log'}")
    zero = complex(float(found.group(1)), float(found.group(2)))
    # the source's current is positive into its plus node, so the filter takes its negative
    current = -complex(float(found.group(3)), float(found.group(4)))
    return loopmeasure.filter_capacitance(FILTER_FREQUENCY, zero, current)


class Reading:
    """One locked run at one vctrl: the mean net charge of its read cycles by both readings, the charge that
    the filter reading settles at, and the run itself. `complete` marks a run that holds every read cycle that
    the figures need."""

    def __init__(self, vctrl, filter_charge, width_charge, settled, run):
        self.vctrl = vctrl
        self.filter_charge = filter_charge
        self.width_charge = width_charge
        self.settled = settled
        self.run = run
        self.cycles = None
        self.resolution = 0.0
        self.complete = True
        self.beta = None
        self.lead = None
        self.cpu = 0.0


def locked_run(loop, band, vctrl, timing, cycles, name):
    """A short run of the agree bench, started in lock, whose last `cycles` cycles are read."""
    edges = timing.edges(PRELOCK_CYCLES + cycles)
    controls = timing.controls(loop.vdd)
    time, vectors = loop.simulate(name, band, vctrl, edges, edges[-1] + 2e-9, controls)
    out = loop.edges(time, vectors, "clk_out")
    counts = measure.cycles_per_ref(out, edges[PRELOCK_CYCLES:])
    if np.any(counts != loop.ratio):
        raise MeasurementError(f"run {name} at {vctrl:.4f} V is not locked: {counts.tolist()}")
    return dict(time=time, vectors=vectors, edges=edges, out=out, counts=counts)


def read_charge(loop, run, cycles, currents, capacitance, vctrl):
    """Both readings of the run's last `cycles` cycles, and the filter charge that the run settles at.

    The search steps on the settled value, because the charge of each cycle still follows the decaying phase
    error of the start for a few per cent of its first value.
    """
    by_filter = filter_charges(run["time"], run["vectors"], run["edges"], capacitance, cycles)
    by_width = pump_charges(loop, run["time"], run["vectors"], run["edges"], currents, cycles)
    reading = Reading(vctrl, float(np.mean(by_filter)), float(np.mean(by_width)),
                      loopmeasure.settled_value(by_filter), run)
    reading.cycles = by_filter
    reading.resolution = float(np.std(by_filter, ddof=1) / np.sqrt(by_filter.size))
    return reading


def counted_offsets(loop, time, vectors, edges):
    """Offset of the divider tap's first edge after each reference edge, the edge that the timing places."""
    return first_after(loop.edges(time, vectors, "xtop.out_div"), edges)


def run_lead(loop, run):
    """Edge lead of a balance run so far (loopmeasure.edge_lead), from the cycle after the loop is enabled to the
    last whole one, or None where those cycles give none. Each cycle pairs the counted edge after its reference
    edge with the correction over the cycle that it starts."""
    edges = run["edges"][LEAD_FIRST:-1]
    try:
        corrections = measure.corrections(run["out"], edges, loop.ratio)
        counted = counted_offsets(loop, run["time"], run["vectors"], edges[:-1])
        return loopmeasure.edge_lead(counted, corrections)
    except MeasurementError:
        return None


def balance_run(loop, band, vctrl, timing, read_cycles, name, currents, capacitance, tolerance, stepped=None):
    """One run of the corner and settle benches at READ_STEP, started in lock, in a session that pauses after
    each cycle from SETTLE_FIRST on.

    The start error has died away once the first output edge's offset has changed by less than SETTLED_CHANGE
    over each of two cycles, at most SETTLE_MOST cycles in, and the read cycles follow. A run whose settling
    charge is plainly off the balance at SETTLE_FIRST, or whose first CHECK_CYCLES read cycles settle outside
    the tolerance, ends there as an incomplete reading. `stepped` gives the edges that the
    reference follows once vstep is altered to 1 (stepped.edges) and how many cycles to add for them
    (stepped.cycles); a complete and balanced run is then returned open in run["staged"], for the bench to go
    on with.
    """
    # a run that settles for all SETTLE_MOST cycles reads from the cycle after, and its last read cycle needs
    # the reference edge that ends it
    edges = timing.edges(SETTLE_MOST + 1 + read_cycles + (stepped.cycles if stepped else 0))
    stepped_edges = stepped.edges(edges) if stepped else None
    staged = loop.staged(name, band, vctrl, edges, edges[-1] + 2e-9, timing.controls(loop.vdd), READ_STEP,
                         stepped_edges)
    try:
        reading = follow_run(loop, staged, vctrl, edges, read_cycles, currents, capacitance, tolerance)
    except BaseException:
        loop.finish(staged)
        raise
    if stepped is None or not reading.complete or abs(reading.settled) >= max(tolerance, 2 * reading.resolution):
        reading.cpu = loop.finish(staged)
    else:
        reading.run["staged"] = staged
    return reading


def follow_run(loop, staged, vctrl, edges, read_cycles, currents, capacitance, tolerance):
    """Advance a staged balance run cycle by cycle and return its reading; see balance_run."""
    def reached(cycles, instant):
        time, vectors = staged.run_to(instant)
        return dict(time=time, vectors=vectors, edges=edges[:cycles + 1], out=loop.edges(time, vectors, "clk_out"),
                    cycles=cycles)

    def offsets_of(run):
        return loopmeasure.edge_offsets(run["out"], run["edges"][:-1])

    def reading_of(run, cycles, complete):
        reading = read_charge(loop, run, cycles, currents, capacitance, vctrl)
        reading.complete = complete
        offsets = offsets_of(run)
        try:
            reading.beta = loopmeasure.decay_fraction(offsets, loopmeasure.settled_value(offsets[-3:]))
        except MeasurementError:
            reading.beta = None
        counted = counted_offsets(loop, run["time"], run["vectors"], run["edges"][-4:-1])
        reading.lock = loopmeasure.settled_value(counted)
        reading.lead = run_lead(loop, run)
        return reading

    # cycle k is over, and its charge complete, half a period after its reference edge
    cycle = SETTLE_FIRST
    run = reached(cycle + 1, pause_after(edges, cycle))
    early = reading_of(run, CHECK_CYCLES, False)
    if abs(early.settled) > EARLY_FACTOR * tolerance:
        return early
    while not loopmeasure.decayed(offsets_of(run), SETTLED_CHANGE) and cycle < SETTLE_MOST:
        cycle += 1
        run = reached(cycle + 1, pause_after(edges, cycle))
    read_from = cycle + 1
    if read_cycles > CHECK_CYCLES:
        check_end = read_from + CHECK_CYCLES
        check = reading_of(reached(check_end, pause_after(edges, check_end - 1)), CHECK_CYCLES, False)
        check.run["read_from"] = read_from
        if abs(check.settled) >= max(tolerance, 2 * check.resolution):
            return check

    # the counts need the output edges a little past the last read cycle's end
    read_end = read_from + read_cycles
    run = reached(read_end, edges[read_end] + 2e-9)
    counts = measure.cycles_per_ref(run["out"], run["edges"][read_from:])
    if np.any(counts != loop.ratio):
        raise MeasurementError(f"the run at {vctrl:.4f} V is not locked: {counts.tolist()}")
    reading = reading_of(run, read_cycles, True)
    reading.run["read_from"] = read_from
    return reading


def measured_gain(loop, pump, kvco, lead):
    """d(net charge per cycle)/d(vctrl) from the pump's measured charge gain (C per second of fb lateness),
    the ring's slope at the run's vctrl and the edge lead (seconds of the locked edge per second of lag)."""
    return -pump * lead * loop.ratio * kvco / loop.target ** 2


def lag_vctrl(curve, vctrl, lag):
    """vctrl at which the ring loses `lag` more each reference period than at `vctrl`, read along its tuning
    curve rather than its slope, because the drawn ring's gain can change by half within a step (the knee)."""
    frequency = curve.frequency(vctrl) * TREF / (TREF + lag)
    if not curve.reaches(frequency):
        raise MeasurementError(f"a lag of {lag * 1e12:+.1f} ps from {vctrl:.4f} V leaves the band")
    return curve.vctrl_for(frequency)


class Setup:
    """Everything the corner and settle benches need before their balance search: the ring's start, the timing
    of the locked runs, the pump's currents and charge gain, and the filter's capacitance."""

    def __init__(self, loop, report=print, band=None, vctrl=None, offset=0.0, hold=False):
        self.loop = loop
        self.start = ring_start(loop, report, band, hold=hold)
        spent = [loop.cpu]
        self.vstart = (self.start.start if vctrl is None else vctrl) + offset
        timing, fb_offset = align(loop, self.start.band, self.vstart)
        self.timing = timing.with_error(START_ERROR)
        spent.append(loop.cpu)
        report(f"# first reference edge {timing.first_edge * 1e9:.3f} ns, fb {fb_offset * 1e12:+.1f} ps from refd")
        self.currents = pump_currents(loop, self.vstart)
        self.capacitance = filter_capacitance(loop, self.vstart)
        self.pump = pump_gain(loop, self.vstart)
        spent.append(loop.cpu)
        report(f"# pump {self.currents[0] * 1e6:.3f} / {self.currents[1] * 1e6:.3f} uA, {self.pump * 1e3:.5f} fC a"
               f" cycle per ps of fb lateness, filter C1 {self.capacitance[0] * 1e12:.2f} pF, C2"
               f" {self.capacitance[1] * 1e12:.3f} pF")
        report(f"# CPU: band and start {spent[0]:.0f} s, alignment {spent[1] - spent[0]:.0f} s, pump and filter"
               f" {spent[2] - spent[1]:.0f} s")
        self.first = {}

    def first_gain(self, reading):
        """Charge gain of the first Newton step.

        The step changes the ring's lag by the first run's charge over the pump's gain times the run's own edge
        lead, which moves the locked edge to the pump's balance, and takes the vctrl of that lag from the tuning
        curve. The gain returned is the first run's charge over that step. A run without an edge lead takes
        (1 - beta) / beta from its own beta (BETA_GUESS where it gave none).
        """
        beta = reading.beta if reading.beta is not None and 0 < reading.beta < 1 else BETA_GUESS
        lead = reading.lead if reading.lead is not None else (1 - beta) / beta
        self.first.update(beta=beta, lead=lead)
        lag = -reading.settled / (self.pump * lead)
        try:
            step = lag_vctrl(self.start.curve, reading.vctrl, lag) - reading.vctrl
        except MeasurementError:
            step = 0.0
        if step * reading.settled > 0:
            self.first["gain"] = -reading.settled / step
        else:
            self.first["gain"] = measured_gain(self.loop, self.pump, self.start.curve.gain(reading.vctrl), lead)
        return self.first["gain"]


def balance_search(loop, band, vctrl, timing, currents, capacitance, gain, tolerance, read_cycles=0,
                   attempts=8, report=print, stepped=None, pump=None):
    """Newton search on vctrl for zero net charge into the filter per reference cycle.

    Each run starts in lock and the charge that it settles at is taken. The first step uses `gain`, or where
    that is a function, its value for the first run's beta; later steps the gain that the last two runs
    measured. Once two runs lie on either side of the balance, the steps stay inside that bracket by regula
    falsi, whose retained end is halved after it has been kept twice and bisected after three times, because
    the charge can be nearly flat on one side and steep on the other.

    Without read_cycles every run is a short one at the loop's own step whose last BALANCE_CYCLES cycles are
    read. With read_cycles every run is a balance_run at READ_STEP, and the search ends on the first one that
    holds all its read cycles and is within the tolerance, or within twice the standard error of its cycle
    charges where that is larger; that run serves the figures. Each such run is placed where the last one
    locked, moved by the charge that the step is meant to change over `pump`, the pump's charge gain, where
    that is given. Returns the last reading and every reading.
    """
    history = []
    guess = vctrl
    # (vctrl, charge) on the side of positive charge, which lies at the lower vctrl, and of negative charge
    positive = negative = None
    last_side = None
    repeats = 0
    for attempt in range(attempts):
        name = f"balance{attempt}"
        if read_cycles:
            reading = balance_run(loop, band, guess, timing, read_cycles, name, currents, capacitance, tolerance,
                                  stepped)
            reading.run["timing"] = timing
        else:
            run = locked_run(loop, band, guess, timing, BALANCE_CYCLES, name)
            reading = read_charge(loop, run, BALANCE_CYCLES, currents, capacitance, guess)
        history.append(reading)
        form = "" if not read_cycles else (f", {reading.run.get('cycles')} cycles, {reading.cpu:.0f} s"
                                           + ("" if reading.complete else ", stopped early"))
        report(f"# balance {attempt}: vctrl {guess:.5f} V, net charge {reading.filter_charge * 1e15:+.4f} fC a cycle"
               f" from the filter (settling at {reading.settled * 1e15:+.4f}), {reading.width_charge * 1e15:+.4f} fC"
               f" from the pump widths{form}")
        if reading.cycles is not None:
            report("#   cycles " + " ".join(f"{value * 1e15:+.4f}" for value in reading.cycles)
                   + f", resolving {reading.resolution * 1e15:.4f} fC"
                   + ("" if reading.lead is None else f", edge lead {reading.lead:.3f}"))
        charge = reading.settled
        # where the cycle charges scatter (ff_m40c_1v89), a run is balanced within what its reading resolves
        if reading.complete and abs(charge) < max(tolerance, 2 * reading.resolution):
            return reading, history

        if callable(gain):
            gain = gain(reading)
            report(f"#   first step on {gain * 1e12:+.4f} fC a cycle per mV")
        if len(history) >= 2 and history[-2].vctrl != guess:
            slope = (charge - history[-2].settled) / (guess - history[-2].vctrl)
            # keep the previous gain where two runs were too close to resolve one of the right sign
            if slope < 0:
                gain = slope
        newton = guess + float(np.clip(-charge / gain, -MAX_STEP, MAX_STEP))
        side = charge > 0
        if side:
            positive = (guess, charge)
        else:
            negative = (guess, charge)
        # Illinois: an end kept twice in a row has its charge halved, and one kept three times is bisected
        repeats = repeats + 1 if side == last_side else 0
        if repeats and positive and negative:
            if side:
                negative = (negative[0], negative[1] / 2)
            else:
                positive = (positive[0], positive[1] / 2)
        last_side = side
        if positive and negative:
            (low, low_charge), (high, high_charge) = positive, negative
            guess = low + low_charge * (high - low) / (low_charge - high_charge)
            if repeats >= 2 or not min(low, high) < guess < max(low, high):
                guess = (low + high) / 2
        else:
            guess = newton
        guess = round(guess, 6)
        if read_cycles:
            # the counted edge locks earlier as vctrl rises, by the charge change over the pump's gain, so the
            # next run is placed where it will lock
            lock = reading.lock if pump is None else reading.lock + gain * (guess - reading.vctrl) / pump
            timing = timing.relocked(lock, PLACED_ERROR)
    raise MeasurementError("balance search did not converge: "
                           + ", ".join(f"{r.vctrl:.5f} V {r.settled * 1e15:+.4f} fC" for r in history))
