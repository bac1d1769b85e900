"""Band choice, divider alignment and balance search of the whole loop, shared by the loop benches."""

import re
import resource
import subprocess

import numpy as np

from ammolite import loopdeck, loopmeasure, measure
from ammolite.measure import MeasurementError

TARGET = 1.0e9
RATIO = 10
TREF = 1 / loopdeck.FREF
FIRST_EDGE = 5e-9
ALIGN_CYCLES = 12
LOCK_SPREAD = 10e-12
ALIGN_RUN_CYCLES = 5

# free-running ring runs
# the slowest band at the slow corner and the lowest vctrl runs at about 0.4 GHz; 0.3 GHz leaves room
SLOWEST = 0.3e9
RING_SETTLE = 5e-9
RING_EDGES = 5

# short locked runs and the balance search
PRELOCK_CYCLES = 8
# cycles more before the ten read cycles of a final run, so that its start error has died away there
FINAL_EXTRA_CYCLES = 8
BALANCE_CYCLES = 4
START_ERROR = 40e-12
MAX_STEP = 0.03
FILTER_FREQUENCY = 100e3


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
        self.step = 5e-12 if digital & set(self.views) else 20e-12
        # at least 50 steps a cycle up to 1.2 times the target
        self.ring_step = min(self.step, 1 / (50 * 1.2 * self.target))
        self.cpu = 0.0
        self.runs = 0
        self.session = None

    def simulate(self, name, band, vctrl, ref_edges, stop, controls, fine_from=None):
        deck = loopdeck.loop_deck(f"ammolite loop {name}", self.header, self.netlist, self.views, self.vdd, band,
                                  vctrl, ref_edges, stop, controls, fine_from=fine_from, step=self.step)
        return self._run(deck, name)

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
    starts with a known phase error whose decay gives beta.
    """

    def __init__(self, first_edge, release_offset, nsel=1, error=0.0):
        self.first_edge = first_edge
        self.release_offset = release_offset
        self.nsel = nsel
        self.error = error

    def edges(self, cycles, step_cycle=None, step=0.0):
        return np.array([self.first_edge + k * TREF + self.error
                         + (step if step_cycle is not None and k >= step_cycle else 0.0)
                         for k in range(cycles + 1)])

    def controls(self, vdd):
        release = self.first_edge + self.error + TREF + self.release_offset
        return closed_loop(release, vdd, self.nsel)

    def with_error(self, error):
        return Timing(self.first_edge, self.release_offset, self.nsel, error)


def free_frequency(loop, band, vctrl, name):
    """Free-running frequency of the ring with its bias and loads, vctrl held.

    The run is long enough for RING_EDGES edges at the slowest frequency that any band reaches after the
    bias has settled. A ring slower than that still reads its frequency from the edges it made, while a ring
    that stopped fails.
    """
    stop = RING_SETTLE + (RING_EDGES + 0.5) / SLOWEST
    time, vectors = loop.free_run(name, band, vctrl, stop)
    edges = loop.edges(time, vectors, "out_div")
    try:
        return loopmeasure.ring_frequency(edges, RING_SETTLE, time[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: band {band} at {vctrl:.4f} V: {error}") from None


def loop_frequency(loop, band, vctrl, name="loop_ring"):
    """Free-running frequency of the ring inside the whole loop deck, vctrl held by the filter.

    Only the start pulse reaches the ring, the divider is held in reset and the pump is open. Under mismatch
    this is the ring of the loop runs, while the ring-alone deck draws its own devices.
    """
    stop = RING_SETTLE + (RING_EDGES + 0.5) / SLOWEST
    controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=loop.nsel, div_rst=1, pre_rst=0)
    time, vectors = loop.simulate(name, band, vctrl, np.array([]), stop, controls)
    edges = loop.edges(time, vectors, "xtop.out_div")
    try:
        return loopmeasure.ring_frequency(edges, RING_SETTLE, time[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: band {band} at {vctrl:.4f} V in the loop deck: {error}") from None


def loop_band(loop, band, gain, vctrl, report=print, largest_error=0.015):
    """Band and start vctrl for the ring of the loop deck, from the band that the ring alone gave.

    The loop deck's ring is run free at vctrl. Where it misses the target by more than `largest_error`
    (about half a band step), the next band towards the target is tried while that comes nearer. The start
    then comes from the fine gain, and one more run at the start corrects it for the curvature.
    """
    frequency = loop_frequency(loop, band, vctrl, f"loop_band{band}")
    report(f"# the loop deck's ring runs at {frequency / 1e9:.4f} GHz in band {band}")
    direction = 1 if frequency > loop.target else -1
    while abs(frequency - loop.target) > largest_error * loop.target and 0 <= band + direction <= 63:
        neighbour = loop_frequency(loop, band + direction, vctrl, f"loop_band{band + direction}")
        report(f"# the loop deck's ring runs at {neighbour / 1e9:.4f} GHz in band {band + direction}")
        if abs(neighbour - loop.target) >= abs(frequency - loop.target):
            break
        band, frequency = band + direction, neighbour
        if (frequency > loop.target) != (direction > 0):
            break
    start = vctrl + (loop.target - frequency) / gain
    check = loop_frequency(loop, band, start, "loop_start")
    start += (loop.target - check) / gain
    report(f"# at {start - (loop.target - check) / gain:.4f} V it runs at {check / 1e9:.4f} GHz, so the start is"
           f" {start:.4f} V")
    return band, start, frequency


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


def align(loop, band, vctrl):
    """Timing of the short runs, from open-loop runs that injection-lock the ring from its start.

    The first run holds the divider in reset and gives the ring's own phase before the first injection and
    the locked offset of the counted edge from the reference edge, which place the first reference edge of
    every later run where the ring already is. The divider reset is then released midway between ring edges
    and moved by whole ring periods until fb lands within half a period of refd.
    """
    period = 1 / loop.target
    controls = dict(en=1, inj_en=1, ftl_en=0, preset=0, nsel=loop.nsel, div_rst=1, pre_rst=0)
    # a ring that starts near half a period from the injection locks slowly, so the run is made longer
    # until the counted edge holds still
    for cycles in (ALIGN_CYCLES, 2 * ALIGN_CYCLES):
        edges = np.array([FIRST_EDGE + k * TREF for k in range(cycles + 1)])
        time, vectors = loop.simulate("align0", band, vctrl, edges, edges[-1] + 2e-9, controls)
        ring = loop.edges(time, vectors, "xtop.out_div")
        offsets = first_after(ring, edges[-5:-1])
        if np.ptp(offsets) < LOCK_SPREAD:
            break
    else:
        raise MeasurementError(f"the ring did not injection-lock in {cycles} cycles: the counted edge moved by"
                               f" {np.ptp(offsets) * 1e12:.1f} ps over the last four")
    lock_offset = float(offsets[-1])
    free = ring[ring < FIRST_EDGE]
    if free.size < 3:
        raise MeasurementError("the ring made too few edges before the first injection")
    free_period = float(np.median(np.diff(free[-3:])))
    candidates = free[-1] + free_period * np.arange(-6, 1) - lock_offset
    timing = Timing(float(candidates[candidates > 2e-9][0]), lock_offset + 0.5 * period, loop.nsel)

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
            f"xbias_{name} vdd 0 on ibias_cp_{name} ibias_ring_{name} vpreset_{name} {bias}",
            f"vring_{name} vdd ibias_ring_{name} 1.3",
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
    """One short locked run at one vctrl: the mean net charge of its last cycles by both readings, the charge
    that the filter reading settles at, and the run itself."""

    def __init__(self, vctrl, filter_charge, width_charge, settled, run):
        self.vctrl = vctrl
        self.filter_charge = filter_charge
        self.width_charge = width_charge
        self.settled = settled
        self.run = run
        self.cycles = None
        self.resolution = 0.0


def locked_run(loop, band, vctrl, timing, cycles, name, fine_cycles=0):
    """A short run started in lock; a final one (fine_cycles) reads them at 5 ps time points at its end."""
    prelock = PRELOCK_CYCLES + (FINAL_EXTRA_CYCLES if fine_cycles else 0)
    edges = timing.edges(prelock + cycles)
    controls = timing.controls(loop.vdd)
    fine_from = edges[-fine_cycles - 1] - 2e-9 if fine_cycles else None
    time, vectors = loop.simulate(name, band, vctrl, edges, edges[-1] + 2e-9, controls, fine_from=fine_from)
    out = loop.edges(time, vectors, "clk_out")
    counts = measure.cycles_per_ref(out, edges[prelock:])
    if np.any(counts != loop.ratio):
        raise MeasurementError(f"run {name} at {vctrl:.4f} V is not locked: {counts.tolist()}")
    return dict(time=time, vectors=vectors, edges=edges, out=out, counts=counts, fine=fine_cycles)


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


def charge_gain(loop, gain_hz_per_volt, currents, beta=0.35, pump_factor=2.0):
    """First estimate of d(net charge per cycle)/d(vctrl), before two runs give a measured one.

    A vctrl higher by dv makes the free-running ring gain ratio * Kvco * dv / f0^2 of time each reference
    cycle. The injection then holds the ring (1 - beta) / beta of that further ahead, so fb arrives that
    much earlier against refd, and the pump returns charge against it at its charge gain, which the pfdcp
    bench reads as about twice Icp.
    """
    lead = loop.ratio * gain_hz_per_volt / loop.target ** 2
    return -pump_factor * float(np.mean(currents)) * (1 - beta) / beta * lead


def balance_search(loop, band, vctrl, timing, currents, capacitance, gain, tolerance, fine_cycles=0,
                   attempts=8, report=print):
    """Newton search on vctrl for zero net charge into the filter per reference cycle.

    Each run is short and starts in lock, and the charge that it settles at is taken. The first step uses the
    estimated charge gain, later steps the gain that the last two runs measured. Once two runs lie on either
    side of the balance, the steps stay inside that bracket by regula falsi, whose retained end is halved
    after it has been kept twice and bisected after three times, because the charge can be nearly flat on
    one side and steep on the other.
    With fine_cycles, the search ends on a run that reads its last fine_cycles cycles at 5 ps time points,
    so that it serves the figures. That run is made once a coarse run is within the tolerance, or within
    three times it with a measured gain, and it must itself be within the tolerance or twice the standard
    error of its cycle charges. Returns the last reading and every reading.
    """
    history = []
    guess = vctrl
    fine = False
    # (vctrl, charge) on the side of positive charge, which lies at the lower vctrl, and of negative charge
    positive = negative = None
    last_side = None
    repeats = 0
    for attempt in range(attempts):
        cycles = fine_cycles if fine else BALANCE_CYCLES
        run = locked_run(loop, band, guess, timing, cycles, f"balance{attempt}", fine_cycles if fine else 0)
        reading = read_charge(loop, run, cycles, currents, capacitance, guess)
        history.append(reading)
        report(f"# balance {attempt}: vctrl {guess:.5f} V, net charge {reading.filter_charge * 1e15:+.4f} fC a cycle"
               f" from the filter (settling at {reading.settled * 1e15:+.4f}), {reading.width_charge * 1e15:+.4f} fC"
               f" from the pump widths{', fine' if fine else ''}")
        if reading.cycles is not None:
            report("#   cycles " + " ".join(f"{value * 1e15:+.4f}" for value in reading.cycles)
                   + f", resolving {reading.resolution * 1e15:.4f} fC")
        charge = reading.settled
        # where the cycle charges scatter (ff_m40c_1v89), a run is balanced within what its reading resolves
        if abs(charge) < (max(tolerance, 2 * reading.resolution) if fine else tolerance):
            if fine or not fine_cycles:
                return reading, history
            fine = True
            positive = negative = last_side = None
            repeats = 0
            continue

        measured = False
        # a gain only from two runs of the same kind, which settle alike
        same_kind = len(history) >= 2 and (history[-2].run.get("fine") or 0) == (run.get("fine") or 0)
        if same_kind and history[-2].vctrl != guess:
            slope = (charge - history[-2].settled) / (guess - history[-2].vctrl)
            # keep the previous gain where two runs were too close to resolve one of the right sign
            if slope < 0:
                gain, measured = slope, True
        run_fine = fine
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
        if fine_cycles and not fine and measured and abs(charge) < 3 * tolerance:
            fine = True
        if fine and not run_fine:
            # the final runs read later cycles, which settle elsewhere at ff_m40c_1v89, so they start a
            # bracket of their own
            positive = negative = last_side = None
            repeats = 0
        guess = round(guess, 6)
    raise MeasurementError("balance search did not converge: "
                           + ", ".join(f"{r.vctrl:.5f} V {r.settled * 1e15:+.4f} fC" for r in history))
