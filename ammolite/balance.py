"""Band choice, divider alignment and balance search of the whole loop, shared by the loop benches."""

import math

import numpy as np

from ammolite import loopdeck, measure
from ammolite.measure import MeasurementError

TARGET = 1.0e9
RATIO = 10
TREF = 1 / loopdeck.FREF
FIRST_EDGE = 5e-9


class Loop:
    """One corner's loop: the netlists, the view of each block and the run folder."""

    def __init__(self, header, netlist, folder, vdd, views=None, step=5e-12):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.views = views or {}
        self.step = step
        self.cpu = 0.0
        self.runs = 0

    def simulate(self, name, band, vctrl, cycles, controls, ref_edges=None, initial=None):
        edges = ref_edges if ref_edges is not None else [FIRST_EDGE + k * TREF for k in range(cycles + 1)]
        stop = FIRST_EDGE + cycles * TREF + 2e-9
        deck = loopdeck.loop_deck(f"ammolite loop {name}", self.header, self.netlist, self.views, self.vdd, band,
                                  vctrl, edges, stop, controls, initial=initial, step=self.step)
        time, vectors, cpu = loopdeck.run(deck, self.folder, name)
        self.cpu += cpu
        self.runs += 1
        return time, vectors

    def level(self):
        return self.vdd / 2

    def edges(self, time, vectors, probe, rising=True):
        return measure.crossings(time, vectors[f"v({probe})"], self.level(), rising)


def free_frequency(loop, band, vctrl, name):
    """Free-running output frequency with injection off and the loop open, vctrl held by the filter."""
    controls = dict(en=1, inj_en=0, ftl_en=0, preset=0, nsel=1, div_rst=1)
    time, vectors = loop.simulate(name, band, vctrl, 3, controls)
    edges = loop.edges(time, vectors, "clk_out")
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


def pulse_widths(time, signal, level):
    """Width of each high pulse of a signal."""
    rising = measure.crossings(time, signal, level, True)
    falling = measure.crossings(time, signal, level, False)
    widths = []
    for start in rising:
        after = falling[falling > start]
        if after.size:
            widths.append((start, after[0] - start))
    return widths


def pump_balance(loop, time, vectors, ref_edges, currents, cycles):
    """Net charge into the filter in each of the last `cycles` reference cycles, from the up and down widths."""
    up = pulse_widths(time, vectors["v(xtop.up)"], loop.level())
    down = pulse_widths(time, vectors["v(xtop.dn)"], loop.level())
    source, sink = currents
    charges = []
    for start, stop in zip(ref_edges[-cycles - 1:-1], ref_edges[-cycles:]):
        width_up = sum(width for edge, width in up if start - 2e-9 <= edge < stop - 2e-9)
        width_down = sum(width for edge, width in down if start - 2e-9 <= edge < stop - 2e-9)
        if width_up == 0 or width_down == 0:
            raise MeasurementError("a reference cycle without both pump pulses: the loop is not in lock")
        charges.append(source * width_up - sink * width_down)
    return np.array(charges)


def edge_offsets(loop, time, vectors, ref_edges):
    """fb rising edge less refd rising edge, for each refd edge that has an fb edge within half a cycle."""
    refd = loop.edges(time, vectors, "xtop.refd")
    fb = loop.edges(time, vectors, "xtop.fb")
    offsets = []
    for edge in refd:
        near = fb[np.abs(fb - edge) < TREF / 2]
        if near.size:
            offsets.append(near[0] - edge)
    if not offsets:
        raise MeasurementError("no fb edge near any refd edge")
    return np.array(offsets)


def align_divider(loop, band, vctrl, settle_cycles):
    """Release time of the divider reset that makes fb count the injected edge, from one open-loop run."""
    period = 1 / TARGET
    release = FIRST_EDGE + (settle_cycles - 1) * TREF + 0.5 * period
    for attempt in range(3):
        controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=1, div_rst=reset_pwl(release, loop.vdd))
        time, vectors = loop.simulate(f"align{attempt}", band, vctrl, settle_cycles + 3, controls)
        offsets = edge_offsets(loop, time, vectors, None)
        offset = offsets[-1]
        slots = round(offset / period)
        if slots == 0:
            return release, offset
        release -= slots * period
    raise MeasurementError(f"divider alignment did not converge: fb {offset * 1e12:.1f} ps from refd")


def reset_pwl(release, vdd, edge=50e-12):
    return f"pwl(0 {vdd} {release:.6e} {vdd} {release + edge:.6e} 0)"


def enable_pwl(release, vdd, edge=50e-12):
    """Loop enable raised a cycle and a half after the divider reset falls, when no pump pulse is on."""
    start = release + 1.5 * TREF
    return f"pwl(0 0 {start:.6e} 0 {start + edge:.6e} {vdd})"


def closed_loop(release, vdd):
    """Controls of a locked run: injection on, the loop closed once the divider counts."""
    return dict(en=1, inj_en=1, ftl_en=enable_pwl(release, vdd), preset=0, nsel=1, div_rst=reset_pwl(release, vdd))


def pump_currents(loop, vctrl):
    """Source and sink currents of the charge pump at vctrl, fed by the bias block, from an operating point."""
    if loop.views.get("cp", "cp") != "cp":
        return 10e-6, 10e-6
    bias = loop.views.get("bias", "bias")
    vdd = loop.vdd
    lines = [
        "ammolite charge pump currents",
        f".include {loop.header}",
        f".include {loop.netlist}",
    ]
    if bias != "bias":
        lines += [f".include {loopdeck.ROOT / name}" for name in loopdeck.BEHAVIOURAL_FILES]
    lines += [f"vvdd vdd 0 {vdd}", f"von on 0 {vdd}"]
    for name, up, down in (("source", "on", "0"), ("sink", "0", "on")):
        upb = "0" if up == "on" else "on"
        downb = "0" if down == "on" else "on"
        lines += [
            f"xbias_{name} vdd 0 on ibias_cp_{name} ibias_ring_{name} vpreset_{name} {bias}",
            f"vring_{name} vdd ibias_ring_{name} 0.7",
            f"xcp_{name} vdd 0 {up} {upb} {down} {downb} ibias_cp_{name} on 0 vpreset_{name} vctrl_{name} cp",
            f"vhold_{name} vctrl_{name} 0 {vctrl:.6g}",
        ]
    lines += [".control", "set num_threads=1", "op",
              "print i(vhold_source) i(vhold_sink)", ".endc", ".end"]
    folder = loop.folder
    deck = folder / "pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    import re
    import subprocess
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "pump.log").write_text(result.stdout + result.stderr)
    source = re.search(r"i\(vhold_source\)\s*=\s*([-0-9.eE+]+)", result.stdout)
    sink = re.search(r"i\(vhold_sink\)\s*=\s*([-0-9.eE+]+)", result.stdout)
    if result.returncode != 0 or not source or not sink:
        raise MeasurementError(f"charge pump operating point failed: see {folder / 'pump.log'}")
    # current leaving vctrl into the hold source is positive in ngspice's convention for a source
    source_current = float(source.group(1))
    sink_current = -float(sink.group(1))
    if not (source_current > 0 and sink_current > 0):
        raise MeasurementError(f"charge pump currents of the wrong sign: {source_current}, {sink_current}")
    return source_current, sink_current
