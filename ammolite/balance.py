"""Band choice, divider alignment and balance search of the whole loop, shared by the loop benches."""

import re
import resource
import subprocess

import numpy as np

from ammolite import loopdeck, measure
from ammolite.measure import MeasurementError

TARGET = 1.0e9
RATIO = 10
TREF = 1 / loopdeck.FREF
FIRST_EDGE = 5e-9
ALIGN_CYCLES = 12
ALIGN_RUN_CYCLES = 5


class Loop:
    """One corner's loop: the netlists, the view of each block and the run folder."""

    def __init__(self, header, netlist, folder, vdd, views=None):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.views = views or {}
        # xspice bridges resolve an edge to one time step, so behavioural digital views need a fine one
        digital = {"injpulse", "div2", "div45", "pfd", "pre32"}
        self.step = 5e-12 if digital & set(self.views) else 20e-12
        self.cpu = 0.0
        self.runs = 0

    def simulate(self, name, band, vctrl, ref_edges, stop, controls, fine_from=None):
        deck = loopdeck.loop_deck(f"ammolite loop {name}", self.header, self.netlist, self.views, self.vdd, band,
                                  vctrl, ref_edges, stop, controls, fine_from=fine_from, step=self.step)
        return self._run(deck, name)

    def free_run(self, name, band, vctrl, stop=25e-9):
        deck = loopdeck.ring_deck(f"ammolite ring {name}", self.header, self.netlist, self.views, self.vdd, band,
                                  vctrl, stop)
        return self._run(deck, name)

    def _run(self, deck, name):
        time, vectors, cpu = loopdeck.run(deck, self.folder, name)
        self.cpu += cpu
        self.runs += 1
        return time, vectors

    def edges(self, time, vectors, probe, rising=True):
        return measure.crossings(time, vectors[f"v({probe})"], self.vdd / 2, rising)


class Timing:
    """Where a short locked run puts its reference edges and releases the divider and the loop."""

    def __init__(self, first_edge, release_offset):
        self.first_edge = first_edge
        self.release_offset = release_offset

    def edges(self, cycles, step_cycle=None, step=0.0):
        return np.array([self.first_edge + k * TREF + (step if step_cycle is not None and k >= step_cycle else 0.0)
                         for k in range(cycles + 1)])

    def controls(self, vdd):
        release = self.first_edge + TREF + self.release_offset
        return closed_loop(release, vdd)


def free_frequency(loop, band, vctrl, name):
    """Free-running frequency of the ring with its bias and loads, vctrl held."""
    time, vectors = loop.free_run(name, band, vctrl)
    edges = loop.edges(time, vectors, "out_div")
    edges = edges[edges > time[-1] - 15e-9]
    if edges.size < 8:
        raise MeasurementError(f"{name}: the ring does not oscillate at band {band}")
    return 1 / np.mean(measure.periods(edges))


def find_band(loop, vctrl, target=TARGET):
    """Band nearest the target at vctrl, by bisection over a code that slows as it rises."""
    low, high = 0, 63
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = free_frequency(loop, code, vctrl, f"band{code}")
        return found[code]

    if frequency(low) < target or frequency(high) > target:
        raise MeasurementError(f"target outside the bands: {frequency(low):.4g} to {frequency(high):.4g} Hz")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(frequency(code) - target))
    return best, found


def tuning_gain(loop, band, vctrl, delta=0.1):
    upper = free_frequency(loop, band, vctrl + delta, "gain_up")
    lower = free_frequency(loop, band, vctrl - delta, "gain_down")
    return (upper - lower) / (2 * delta), (upper + lower) / 2


def reset_pwl(release, vdd, edge=50e-12):
    return f"pwl(0 {vdd} {release:.6e} {vdd} {release + edge:.6e} 0)"


def enable_pwl(release, vdd, edge=50e-12):
    """Loop enable raised a cycle and a half after the divider reset falls, when no pump pulse is on."""
    start = release + 1.5 * TREF
    return f"pwl(0 0 {start:.6e} 0 {start + edge:.6e} {vdd})"


def closed_loop(release, vdd):
    """Controls of a locked run: injection on, the loop closed once the divider counts."""
    return dict(en=1, inj_en=1, ftl_en=enable_pwl(release, vdd), preset=0, nsel=1, div_rst=reset_pwl(release, vdd), pre_rst=0)


def first_after(edges, instants):
    result = []
    for instant in instants:
        later = edges[edges > instant]
        if not later.size:
            raise MeasurementError("no output edge after a reference edge")
        result.append(later[0] - instant)
    return np.array(result)


def align(loop, band, vctrl):
    """Timing of the short runs, from open-loop runs that injection-lock the ring from its start.

    The first run holds the divider in reset and gives the ring's own phase before the first injection and
    the locked offset of the counted edge from the reference edge, which place the first reference edge of
    every later run where the ring already is. The divider reset is then released midway between ring edges
    and moved by whole ring periods until fb lands within half a period of refd.
    """
    period = 1 / TARGET
    edges = np.array([FIRST_EDGE + k * TREF for k in range(ALIGN_CYCLES + 1)])
    controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=1, div_rst=1, pre_rst=0)
    time, vectors = loop.simulate("align0", band, vctrl, edges, edges[-1] + 2e-9, controls)
    ring = loop.edges(time, vectors, "xtop.out_div")
    lock_offset = float(np.median(first_after(ring, edges[-4:-1])))
    free = ring[ring < FIRST_EDGE]
    if free.size < 3:
        raise MeasurementError("the ring made too few edges before the first injection")
    free_period = float(np.median(np.diff(free[-3:])))
    candidates = free[-1] + free_period * np.arange(-6, 1) - lock_offset
    timing = Timing(float(candidates[candidates > 2e-9][0]), lock_offset + 0.5 * period)

    for attempt in range(1, 6):
        edges = timing.edges(ALIGN_RUN_CYCLES)
        controls = dict(timing.controls(loop.vdd), ftl_en=0)
        time, vectors = loop.simulate(f"align{attempt}", band, vctrl, edges, edges[-1] + 2e-9, controls)
        refd = loop.edges(time, vectors, "xtop.refd")
        fb = loop.edges(time, vectors, "xtop.fb")
        offset = first_after(fb, refd[-2:-1] - period / 2)[0] - period / 2
        slots = round(offset / period)
        if slots == 0:
            return timing, offset
        timing.release_offset -= slots * period
    raise MeasurementError(f"divider alignment did not converge: fb {offset * 1e12:.1f} ps from refd")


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


def pump_currents(loop, vctrl):
    """Source and sink currents of the charge pump at vctrl, fed by the bias block, from an operating point."""
    if loop.views.get("cp", "cp") != "cp":
        return 10e-6, 10e-6
    bias = loop.views.get("bias", "bias")
    vdd = loop.vdd
    lines = ["ammolite charge pump currents", f".include {loop.header}", f".include {loop.netlist}"]
    if bias != "bias":
        lines += [f".include {loopdeck.ROOT / name}" for name in loopdeck.BEHAVIOURAL_FILES]
    lines += [f"vvdd vdd 0 {vdd}", f"von on 0 {vdd}"]
    for name, up, down in (("source", "on", "0"), ("sink", "0", "on")):
        upb = "0" if up == "on" else "on"
        downb = "0" if down == "on" else "on"
        lines += [
            f"xbias_{name} vdd 0 on ibias_cp_{name} ibias_ring_{name} vpreset_{name} {bias}",
            f"vring_{name} vdd ibias_ring_{name} 1.3",
            f"xcp_{name} vdd 0 {up} {upb} {down} {downb} ibias_cp_{name} on 0 vpreset_{name} vctrl_{name} cp",
            f"vhold_{name} vctrl_{name} 0 {vctrl:.6g}",
        ]
    lines += [".control", "set num_threads=1", "op", "print i(vhold_source) i(vhold_sink)", ".endc", ".end"]
    deck = loop.folder / "pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=loop.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    loop.runs += 1
    (loop.folder / "pump.log").write_text(result.stdout + result.stderr)
    source = re.search(r"i\(vhold_source\)\s*=\s*([-0-9.eE+]+)", result.stdout)
    sink = re.search(r"i\(vhold_sink\)\s*=\s*([-0-9.eE+]+)", result.stdout)
    if result.returncode != 0 or not source or not sink:
        raise MeasurementError(f"charge pump operating point failed: see {loop.folder / 'pump.log'}")
    # a source's current is positive flowing into its plus node, which is vctrl here
    source_current = float(source.group(1))
    sink_current = -float(sink.group(1))
    if not (source_current > 0 and sink_current > 0):
        raise MeasurementError(f"charge pump currents of the wrong sign: {source_current}, {sink_current}")
    return source_current, sink_current
