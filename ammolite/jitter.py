"""Random jitter estimate from simulated sensitivities and device noise.

ngspice's devices are silent in transient, so the ring's timing sensitivity comes from small charge kicks in one
transient and its noise from .noise at frozen bias points of the cycle, and the two are combined in the manner of
Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, sections III and IV).
"""

import math
import os
import re

import numpy as np
from scipy import optimize

from ammolite import fits, loopgain, measure
from ammolite.measure import MeasurementError

BOLTZMANN = 1.380649e-23
NODES = ("ring1", "ring2", "ring3")
BAND = (10e3, 50e6)

# charge kicks
KICK_CHARGE = 4e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 5
KICK_PHASES = 16
KICK_SKIP = 1.25
# an edge this many periods or less before a kick's centroid may fall within the kick's own pulse
KICK_GUARD = 0.1
TAIL_PERIODS = tuple(np.arange(0.5, 6.01, 0.25))
LINEARITY_PHASES = (0.1, 0.35, 0.6, 0.85)
LINEARITY_FACTOR = 2.0
LINEARITY_TOLERANCE = 0.1
ISF_SETTLE = 15e-9
ISF_STEPS = 200

# bias points of the noise runs
NOISE_PHASES = 12
NOISE_POINTS = "dec 5 1e3 1e9"
FIT_RANGE = (10e3, 1e9)
FIT_TOLERANCE = 0.6
RESISTOR_TOLERANCE = 0.25

# phase grid and aliasing of the ring's drift into the reference rate
GRID = 400
ALIASES = 200
BAND_POINTS = 2000

# gate stages on the timing paths: (stage input, stage output, input level once it has switched); the pulse's
# start edge from a rising reference, and the spine's rising edge
INJECTION_PATH = (("ref", "xpulse.ref_b", 1), ("xpulse.ref_b", "xpulse.start", 0),
                  ("xpulse.start", "xpulse.inj_b", 1), ("xpulse.inj_b", "inj", 0))
OUTPUT_PATH = (("in", "xout.stage1", 1), ("xout.stage1", "xout.stage2", 0), ("xout.stage2", "xout.stage3", 1),
               ("xout.stage3", "clk_out", 0))
CAPACITANCE_FREQUENCY = 100e6
TRANSFER_FREQUENCY = 1e3


class JitterError(RuntimeError):
    pass


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise JitterError(f"{name} is missing or not finite")
    return values


# kicks and timing shifts

def kick_schedule(start, period, phases=KICK_PHASES, spacing=KICK_SPACING):
    """(time, node index, charge) of every kick: each node at `phases` phases, interleaved, one kick every
    `spacing` periods, then the linearity kicks at LINEARITY_FACTOR times the charge on ring1."""
    kicks = []
    for index in range(phases):
        for node in range(len(NODES)):
            phase = (index + node / len(NODES)) / phases
            kicks.append((node, phase, KICK_CHARGE))
    for phase in LINEARITY_PHASES:
        kicks.append((0, phase, LINEARITY_FACTOR * KICK_CHARGE))
    return [(start + (count + 0.5) * spacing * period + phase * period, node, charge)
            for count, (node, phase, charge) in enumerate(kicks)]


def kick_pwl(kicks):
    """A triangular current pulse of KICK_WIDTH at each (time, charge), as PWL points; time is the centroid."""
    points = ["0 0"]
    for time, charge in sorted(kicks):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def settled_shifts(edges, differences, kick_times, period, skip=KICK_SKIP, tails=TAIL_PERIODS, guard=KICK_GUARD):
    """Timing shift (seconds, positive late) at each kick from the kicked ring's edges less a quiet copy's.

    `edges` and `differences` hold one array a series (one node's crossings in one direction). After a kick the
    difference settles as a + b exp(-t / tau): the amplitude relaxes within a cycle and the bias lines, which the
    kick also moves, within a few. Every series shares a segment's final value a and the time constant tau, each
    has its own b, and tau is the one of `tails` (in periods) that fits best. A segment's edges run from `skip`
    periods after its kick to `guard` periods before the next kick, whose pulse already moves an edge that it
    overlaps. A kick's shift is the change of a across it. Returns the shifts, tau and the residual rms.
    """
    kick_times = finite("kick times", kick_times)
    if np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times must increase")
    if len(edges) != len(differences) or not edges:
        raise JitterError("every edge series needs its differences")
    series = []
    for number, (times, values) in enumerate(zip(edges, differences)):
        times, values = finite(f"edge series {number}", times), finite(f"differences {number}", values)
        if times.shape != values.shape:
            raise JitterError(f"series {number} has {times.size} edges and {values.size} differences")
        series.append((times, values))
    segments = []
    for kick, start in enumerate(kick_times):
        end = kick_times[kick + 1] - guard * period if kick + 1 < len(kick_times) else math.inf
        picked = []
        for times, values in series:
            inside = (times > start + skip * period) & (times < end)
            picked.append((times[inside] - start, values[inside]))
        if sum(values.size for _, values in picked) < len(series) + 2:
            raise JitterError(f"too few settled edges after kick {kick}")
        segments.append(picked)

    def solve(tau):
        finals, squares, count = [], 0.0, 0
        for picked in segments:
            rows, targets = [], []
            for number, (times, values) in enumerate(picked):
                for time, value in zip(times, values):
                    row = np.zeros(len(series) + 1)
                    row[0], row[number + 1] = 1.0, math.exp(-time / (tau * period))
                    rows.append(row)
                    targets.append(value)
            solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
            finals.append(solution[0])
            squares += float(np.sum((np.array(rows) @ solution - np.array(targets)) ** 2))
            count += len(targets)
        return np.array(finals), math.sqrt(squares / count)

    fitted = [(solve(tau), tau) for tau in tails]
    (finals, residual), tau = min(fitted, key=lambda item: item[0][1])
    return np.diff(np.concatenate([[0.0], finals])), tau, residual


def kick_phases(kick_times, reference_edges, period):
    """Phase of each kick in periods after the last reference edge before it."""
    reference_edges = finite("reference edges", reference_edges)
    phases = []
    for time in finite("kick times", kick_times):
        before = reference_edges[reference_edges <= time]
        if before.size == 0:
            raise JitterError(f"no reference edge before the kick at {time * 1e9:.3f} ns")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic(phases, values, grid):
    """Linear interpolation of samples at `phases` (periods) onto `grid`, periodic in one period."""
    phases = finite("phases", phases) % 1.0
    values = finite("values", values)
    if phases.shape != values.shape or phases.size < 3:
        raise JitterError("a periodic curve needs at least three samples of equal count")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("a periodic curve repeats a phase")
    x = np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]])
    y = np.concatenate([[values[-1]], values, [values[0]]])
    return np.interp(np.asarray(grid) % 1.0, x, y)


# noise fits

def fit_noise(frequency, density, fit_range=FIT_RANGE):
    """White level W and flicker coefficient A of a one-sided PSD S = W + A / f, fitted in relative error within
    fit_range. Returns (W, A, worst relative error)."""
    frequency = finite("noise frequencies", frequency)
    density = finite("noise density", density)
    if frequency.shape != density.shape or np.any(density <= 0):
        raise JitterError("noise density must be positive at every frequency")
    inside = (frequency >= fit_range[0]) & (frequency <= fit_range[1])
    if np.count_nonzero(inside) < 4:
        raise JitterError("fewer than four noise points inside the fit range")
    f, s = frequency[inside], density[inside]
    design = np.column_stack([1 / s, 1 / (f * s)])
    solution, _ = optimize.nnls(design, np.ones_like(s))
    white, flicker = (float(value) for value in solution)
    if white <= 0 and flicker <= 0:
        raise JitterError("the noise fit found neither white nor flicker noise")
    error = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return white, flicker, error


# phase noise

def timing_rate(isf, white, flicker):
    """Coefficients of the ring's timing-rate noise S(f) = white + flicker / f (one-sided, s^2/s^2/Hz) from the
    sensitivities h (s/C, one row a node on a common phase grid) and the node current noise of the nodes' own
    devices, W + A / f at each phase, independent between nodes."""
    isf, white, flicker = (finite(name, values) for name, values in (("isf", isf), ("white", white),
                                                                     ("flicker", flicker)))
    if not isf.shape == white.shape == flicker.shape:
        raise JitterError("sensitivity and noise must share one node-by-phase grid")
    return (float(np.sum(np.mean(isf ** 2 * white, axis=1))),
            float(np.sum(np.mean(isf * np.sqrt(flicker), axis=1) ** 2)))


def common_rate(isf, transfer, density):
    """Timing-rate PSD at each frequency of the noise that the bias lines carry to all three nodes at once.

    The bias lines' noise is taken as one current noise into the ring's bias input (ibias_ring), which moves
    every node's current by its signed transfer g (node by phase); its density follows from the nodes' common
    current noise (node by phase by frequency) as sum(density) / sum(g^2). The bias lines' noise is slow
    against the ring, so the cycle's mean of h g sets each node's share, and the nodes add coherently.
    Returns the rate and the source's current density.
    """
    isf, transfer, density = finite("isf", isf), finite("bias transfer", transfer), finite("common density", density)
    if transfer.shape != isf.shape or density.shape[:2] != isf.shape or np.any(density < 0):
        raise JitterError("the common noise needs node-by-phase transfer and node-by-phase-by-frequency density")
    weight = float(np.sum(transfer ** 2))
    if weight == 0:
        raise JitterError("the bias input moves no node current")
    source = np.sum(density, axis=(0, 1)) / weight
    return float(np.sum(np.mean(isf * transfer, axis=1))) ** 2 * source, source


class Rate:
    """The ring's timing-rate noise against frequency: white plus flicker, plus a tabulated common part that is
    zero beyond its table."""

    def __init__(self, white, flicker, frequency=None, common=None):
        self.white, self.flicker = white, flicker
        self.frequency = None if frequency is None else finite("common frequencies", frequency)
        self.common = None if common is None else finite("common rate", common)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        value = self.white + self.flicker / frequency
        if self.common is not None:
            inside = (frequency >= self.frequency[0]) & (frequency <= self.frequency[-1])
            logged = np.interp(np.log(np.where(inside, frequency, self.frequency[0])), np.log(self.frequency),
                               np.log(np.maximum(self.common, 1e-300)))
            value = value + np.where(inside, np.exp(logged), 0.0)
        return value


def free_running_l(frequency, carrier, rate):
    """Single-sideband phase noise in dBc/Hz of a ring whose timing-rate noise is rate(f)."""
    frequency = np.asarray(frequency, dtype=float)
    timing = rate(frequency) / (2 * math.pi * frequency) ** 2
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * timing / 2)


def drift_per_cycle(frequency, fref, rate, aliases=ALIASES):
    """One-sided PSD (s^2/Hz on 0 to fref / 2) of the ring's timing drift over each reference period, with the
    drift noise of every alias band folded in."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for image in range(-aliases, aliases + 1):
        shifted = np.abs(frequency + image * fref)
        window = (np.sin(math.pi * shifted / fref) / (math.pi * shifted)) ** 2
        total += rate(shifted) * window
    return total


def injection_poles(frequency, fref, beta):
    """|1 - (1 - beta) z^-1|^2 on the unit circle."""
    z = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / fref)
    return np.abs(1 - (1 - beta) * z) ** 2


def ring_locked(frequency, fref, beta, rate):
    """Timing PSD of the injection-locked ring: e[n+1] = (1 - beta) e[n] + w[n], w the drift of one period."""
    return drift_per_cycle(frequency, fref, rate) / injection_poles(frequency, fref, beta)


def edge_timing(frequency, rate, variance, flicker):
    """One-sided PSD of a white per-edge timing noise of `variance` at `rate` edges a second plus a flicker
    timing noise flicker / f, on 0 to rate / 2."""
    return 2 * variance / rate + flicker / np.asarray(frequency, dtype=float)


def integrate(frequency, density, band=BAND):
    """rms of a one-sided PSD over `band`, trapezoids in log frequency."""
    frequency, density = finite("frequencies", frequency), finite("density", density)
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise JitterError("the spectrum does not cover the integration band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    return math.sqrt(float(np.trapezoid(s * f, np.log(f))))


def band_grid(band=BAND, points=BAND_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


# decks

def band_lines(lines, code, vdd):
    """ring_lines with the band sources set to `code`."""
    levels = fits.band_levels(code)
    changed = []
    for line in lines:
        match = re.match(r"vband(\d) band\d 0 ", line)
        changed.append(f"vband{match.group(1)} band{match.group(1)} 0 {vdd * levels[int(match.group(1))]}"
                       if match else line)
    return changed


def isf_run(corner, band, vctrl, period):
    """The ring alone at (band, vctrl), kicked on each node beside a quiet copy in the same transient; returns
    sensitivities by node and the bias points of the quiet copy.

    The ring's bias settles for tens of nanoseconds, which drifts the period by more than a kick moves it, so
    each kicked edge is read against the same edge of the quiet copy, which shares every time step.
    """
    vdd = corner.vdd
    kicks = kick_schedule(ISF_SETTLE, period)
    ring = band_lines(fits.ring_lines(vdd, vctrl), band, vdd)
    lines = [".subckt jitter_ring ring1 ring2 ring3 vbp vbn"] + ring + [".ends"]
    lines += ["xkicked " + " ".join(f"kicked_{node}" for node in NODES + ("vbp", "vbn")) + " jitter_ring",
              "xquiet " + " ".join(f"quiet_{node}" for node in NODES + ("vbp", "vbn")) + " jitter_ring"]
    for index, node in enumerate(NODES):
        own = [(time, charge) for time, number, charge in kicks if number == index]
        lines.append(f"ikick{index + 1} 0 kicked_{node} {kick_pwl(own)}")
    stop = kicks[-1][0] + (KICK_SPACING + 0.5) * period
    probes = [f"v({copy}_{node})" for copy in ("kicked", "quiet") for node in NODES] + [
        f"v(quiet_{name})" for name in ("vbp", "vbn")]
    time, vectors = corner.transient("jitter_isf", lines, probes, stop, period / ISF_STEPS)
    edges, differences = [], []
    for node in NODES:
        for rising in (True, False):
            kicked = corner.edges(time, vectors, f"kicked_{node}", rising)
            quiet = corner.edges(time, vectors, f"quiet_{node}", rising)
            # the kicked copy lags a little at the end, so the run may stop between the two copies' last edges
            count = min(kicked.size, quiet.size)
            if count and max(kicked.size, quiet.size) == count + 1 and max(kicked[-1], quiet[-1]) > time[-1] - period:
                kicked, quiet = kicked[:count], quiet[:count]
            if kicked.size != quiet.size or np.any(np.abs(kicked - quiet) > 0.1 * period):
                raise JitterError(f"the kicked ring's {node} edges do not pair with the quiet copy's")
            edges.append(quiet)
            differences.append(kicked - quiet)
    times = np.array([kick[0] for kick in kicks])
    shifts, tau, residual = settled_shifts(edges, differences, times, period)
    reference = edges[0]
    measured = float(np.median(np.diff(reference[reference > ISF_SETTLE])))
    phases = kick_phases(times, reference, measured)

    # linearity: the large kicks against the small kicks' curve at the same phase
    nodes = np.array([kick[1] for kick in kicks])
    charges = np.array([kick[2] for kick in kicks])
    small = charges == KICK_CHARGE
    sensitivity = shifts / charges
    # the departure is taken against the curve's peak, because near a zero of the curve a ratio means nothing
    departures = []
    for index in np.nonzero(~small)[0]:
        own = small & (nodes == nodes[index])
        expected = periodic(phases[own], sensitivity[own], [phases[index]])[0]
        departures.append(float((sensitivity[index] - expected) / np.max(np.abs(sensitivity[own]))))
    isf = {node: (phases[small & (nodes == index)], sensitivity[small & (nodes == index)])
           for index, node in enumerate(NODES)}

    # bias points: the quiet copy's voltages over its last cycle before the first kick
    before = reference[reference < kicks[0][0] - period]
    if before.size < 1:
        raise JitterError("the ring made no cycle before the first kick")
    origin = before[-1]
    points = {}
    for phase in np.arange(NOISE_PHASES) / NOISE_PHASES:
        instant = origin + phase * measured
        points[float(phase)] = {name: float(np.interp(instant, time, vectors[f"v(quiet_{name})"]))
                                for name in NODES + ("vbp", "vbn")}
    return dict(isf=isf, period=measured, tau=tau, residual=residual, linearity=departures, points=points,
                largest_shift=float(np.max(np.abs(shifts[small]))))


def read_spectrum(path):
    try:
        frequency, vectors = measure.read_wrdata(path, ["density"])
    except MeasurementError as error:
        raise JitterError(str(error)) from None
    return frequency, vectors["density"] ** 2


NOISE_INPUT = ["vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k"]


def noise_control(output, name):
    """Control lines of one .noise run whose spectrum (V/sqrt(Hz)) goes to file `name`."""
    return [f"noise v({output}) vnoise_input {NOISE_POINTS}", "setplot noise1", f"wrdata {name} onoise_spectrum",
            "destroy all"]


def ring_noise(corner, band, vctrl, points, held):
    """Current noise into each ring node held at its voltage at each bias point, by node and phase, as (white,
    flicker) rows; with `held` the bias lines vbp and vbn are held too, so that only the nodes' own devices
    remain."""
    vdd = corner.vdd
    lines = band_lines(fits.ring_lines(vdd, vctrl), band, vdd) + NOISE_INPUT
    lines += [f"vhold_{node} {node} 0 0" for node in NODES]
    lines += [f"hsense_{node} sense_{node} 0 vhold_{node} 1" for node in NODES]
    if held:
        lines += ["vhold_vbp vbp 0 0", "vhold_vbn vbn 0 0"]
    else:
        lines += ["itest 0 ibias_ring dc 0 ac 1"]
    control = []
    files = []
    phases = sorted(points)
    tag = "held" if held else "free"
    for number, phase in enumerate(phases):
        voltages = points[phase]
        names = NODES + (("vbp", "vbn") if held else ())
        control += [f"alter vhold_{name} dc = {voltages[name]:.6f}" for name in names]
        if not held:
            control += [f"ac lin 1 {TRANSFER_FREQUENCY} {TRANSFER_FREQUENCY}",
                        "print " + " ".join(f"real(i(vhold_{node}))" for node in NODES), "destroy all"]
        for node in NODES:
            name = f"jitter_{tag}_{number}_{node}.txt"
            control += noise_control(f"sense_{node}", name)
            files.append((number, node, name))
    output = corner.printed(f"jitter_noise_{tag}", lines, control)
    transfer = None
    if not held:
        values = re.findall(r"(?m)^real\(i\(vhold_(ring\d)\)\)\s*=\s*([-+0-9.eE]+)", output)
        if len(values) != len(NODES) * len(phases):
            raise JitterError(f"the bias transfer printed {len(values)} of {len(NODES) * len(phases)} values")
        # a held node's source current is positive where the ring drives current into the node
        transfer = np.array([float(value) for _, value in values]).reshape(len(phases), len(NODES)).T
    spectra = None
    for number, node, name in files:
        frequency, density = read_spectrum(corner.folder / name)
        (corner.folder / name).unlink()
        if spectra is None:
            spectra = np.zeros((len(NODES), len(phases), frequency.size))
            grid = frequency
        elif frequency.shape != grid.shape or np.any(frequency != grid):
            raise JitterError(f"{name} holds other frequencies than the first noise run")
        spectra[NODES.index(node), number] = density
    return np.array(phases), grid, spectra, transfer


def fitted(frequency, spectra):
    """White and flicker coefficients (node by phase) of node spectra, and the worst relative fit error."""
    white = np.zeros(spectra.shape[:2])
    flicker = np.zeros_like(white)
    worst = 0.0
    for node in range(spectra.shape[0]):
        for phase in range(spectra.shape[1]):
            white[node, phase], flicker[node, phase], error = fit_noise(frequency, spectra[node, phase])
            worst = max(worst, error)
    return white, flicker, worst


def temperature(header):
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", open(header).read())
    if match is None:
        raise JitterError(f"{header} sets no temperature")
    return float(match.group(1))


def resistor_check(corner):
    """A kit res_high_po's current noise against 4kT/R at 10 MHz: the kit's resistors must carry thermal noise in
    .noise. Returns the ratio of the two densities."""
    lines = NOISE_INPUT + ["vresistor resistor_top 0 0.5",
                           "xresistor resistor_top 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.8",
                           "hsense_resistor sense_resistor 0 vresistor 1"]
    output = corner.printed("jitter_resistor", lines, ["op", "print i(vresistor)"]
                            + noise_control("sense_resistor", "jitter_resistor.txt"))
    match = re.search(r"i\(vresistor\)\s*=\s*([-+0-9.eE]+)", output)
    if match is None:
        raise JitterError("the resistor run printed no current")
    resistance = 0.5 / abs(float(match.group(1)))
    frequency, density = read_spectrum(corner.folder / "jitter_resistor.txt")
    (corner.folder / "jitter_resistor.txt").unlink()
    kelvin = temperature(corner.header) + 273.15
    return float(np.interp(1e7, frequency, density)) / (4 * BOLTZMANN * kelvin / resistance)


def stage_timing(drive, capacitance, vdd, white, flicker):
    """Per-edge timing variance and flicker timing coefficient of one gate stage whose output node of
    `capacitance` is driven through half the supply by `drive`, with current noise white + flicker / f."""
    values = finite("stage values", [drive, capacitance, vdd, white, flicker])
    if np.any(values[:3] <= 0) or np.any(values[3:] < 0):
        raise JitterError("a stage needs positive drive, capacitance and supply and non-negative noise")
    window = capacitance * vdd / 2 / drive
    return white * window / (2 * drive ** 2), flicker * window ** 2 / drive ** 2


def gate_path(corner, lines, path, name):
    """Per-edge timing variance and flicker timing coefficient of a chain of gates.

    For each stage the input is held at the level it has just switched to and the output at mid-supply, which
    is where the stage's own devices drive its edge: the held output's current is the drive I, its admittance at
    CAPACITANCE_FREQUENCY the node capacitance C, and its current noise W + A / f the noise. The noise charge
    gathered over the half swing t = C (vdd / 2) / I moves the crossing by q / I, so a stage adds W t / (2 I^2) of
    variance and A t^2 / I^2 of flicker timing coefficient. Holding the input keeps the upstream stages' noise
    out, which the chain's high gain at mid-supply would otherwise multiply.
    """
    vdd = corner.vdd
    variance, coefficient = 0.0, 0.0
    rows = []
    for number, (before, after, level) in enumerate(path):
        stage = [f"vstage_in {before} 0 {vdd * level}", f"vstage_out {after} 0 dc {vdd / 2} ac 1",
                 "hsense_stage sense_stage 0 vstage_out 1"]
        tag = f"{name}_{number}"
        output = corner.printed(f"jitter_{tag}", lines + NOISE_INPUT + stage, [
            "op", "print i(vstage_out)", f"ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}",
            "print imag(i(vstage_out))", "destroy all"] + noise_control("sense_stage", f"jitter_{tag}.txt"))
        found = re.findall(r"(?m)^\s*(?:i\(vstage_out\)|imag\(i\(vstage_out\)\))\s*=\s*([-+0-9.eE]+)", output)
        if len(found) != 2:
            raise JitterError(f"the {name} stage {after} printed {len(found)} of its drive and admittance")
        drive, admittance = abs(float(found[0])), abs(float(found[1]))
        capacitance = admittance / (2 * math.pi * CAPACITANCE_FREQUENCY)
        if not drive > 0 or not capacitance > 0:
            raise JitterError(f"the {name} stage {after} has no drive or no capacitance")
        frequency, density = read_spectrum(corner.folder / f"jitter_{tag}.txt")
        (corner.folder / f"jitter_{tag}.txt").unlink()
        white, flicker, _ = fit_noise(frequency, density)
        own_variance, own_coefficient = stage_timing(drive, capacitance, vdd, white, flicker)
        variance += own_variance
        coefficient += own_coefficient
        rows.append(dict(node=after, drive=drive, capacitance=capacitance, white=white, flicker=flicker))
    return variance, coefficient, rows


def injection_lines(corner, band, vctrl):
    """The pulse generator on the ring's bias lines, ref low, injection enabled, with the switch as its load."""
    vdd = corner.vdd
    lines = band_lines(fits.ring_lines(vdd, vctrl), band, vdd)
    lines = [line for line in lines if not line.startswith("vkick ") and not line.startswith("xring ")]
    bands = " ".join(f"band{bit}" for bit in range(5, -1, -1))
    return lines + [
        f"xring vdd 0 vctrl vpreset ibias_ring ibias_tune {bands} inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3 ring",
        f"xpulse vdd 0 ref vdd vdd vbp vbn {bands} inj refd injpulse",
        "vref_source ref_source 0 0", "rref ref_source ref 50",
        "cw_inj inj 0 8f", "cw_refd refd 0 10f",
    ]


def output_lines(corner):
    return [f"vdd vdd 0 {corner.vdd}", "xout vdd 0 in clk_out outbuf", "rspine clk_out spine 12.5",
            "cspine spine 0 0.6p"]


def loop_noise(corner, parameters, vctrl):
    """One-sided voltage noise at vctrl with the loop open: the filter with its own resistor noise, and the
    pump's current noise while up and dn are both on (the reset overlap), averaged over the reference cycle.
    Returns (frequency, density, pump current density, resistor check ratio)."""
    vdd = corner.vdd
    filter_lines = NOISE_INPUT + ["xlpf vctrl 0 lpf", "rdc vctrl 0 1e12"]
    corner.printed("jitter_filter", filter_lines, noise_control("vctrl", "jitter_filter.txt"))
    frequency, density = read_spectrum(corner.folder / "jitter_filter.txt")
    (corner.folder / "jitter_filter.txt").unlink()
    pump_lines = NOISE_INPUT + [
        f"vvdd vdd 0 {vdd}", "xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset bias", "vring_load vdd ibias_ring 1.3",
        "vtune_load vdd ibias_tune 1.3",
        "xcp vdd 0 vdd 0 vdd 0 ibias_cp vdd 0 vpreset vctrl cp", f"vhold vctrl 0 {vctrl:.4f}",
        "hsense sense 0 vhold 1"]
    corner.printed("jitter_pump", pump_lines, noise_control("sense", "jitter_pump.txt"))
    pump_frequency, pump_density = read_spectrum(corner.folder / "jitter_pump.txt")
    (corner.folder / "jitter_pump.txt").unlink()
    white, flicker, _ = fit_noise(pump_frequency, pump_density)
    duty = parameters.pump_reset * parameters.fref
    return frequency, density, (white * duty, flicker * duty)


def tracking(frequency, parameters, band, vctrl, beta):
    """|1 / (1 + G)|^2 of the tracking loop with injection on, which acts on every drift of the ring's timing."""
    kvco = parameters.parts()["tuning"].gain(band, vctrl)
    loop = loopgain.Loop(parameters.parts()["pump"].gain(), parameters.filter_resistance, parameters.filter_c1,
                         parameters.filter_c2, kvco, 10, parameters.fref, beta)
    return 1 / np.abs(1 + loop.open_loop(frequency)) ** 2


def loop_timing(frequency, parameters, band, vctrl, beta, vctrl_frequency, vctrl_density, pump):
    """Timing PSD of the locked ring from vctrl noise with the loop open: the drift per reference period through
    the injection's poles."""
    kvco = parameters.parts()["tuning"].gain(band, vctrl)
    carrier = 10 * parameters.fref
    impedance = loopgain.filter_impedance(2j * math.pi * frequency, parameters.filter_resistance,
                                          parameters.filter_c1, parameters.filter_c2)
    filtered = np.exp(np.interp(np.log(frequency), np.log(vctrl_frequency), np.log(vctrl_density)))
    voltage = filtered + (pump[0] + pump[1] / frequency) * np.abs(impedance) ** 2
    drift = (kvco / carrier / parameters.fref) ** 2 * voltage
    return drift / injection_poles(frequency, parameters.fref, beta)


def estimate(parameters, environment=None):
    """Random jitter of the locked IP at 1.0 GHz by source, 10 kHz to 50 MHz, with the free-running ring's
    phase noise; returns figures, spectra and the checks' readings."""
    corner = fits.Corner(os.environ if environment is None else environment)
    parts = parameters.parts()
    tuning = parts["tuning"]
    band = parameters.sources.get("band_n10")
    if band is None:
        raise JitterError("the fit names no band for 1.0 GHz")
    carrier = 10 * parameters.fref
    vctrl = tuning.vctrl_for(band, carrier, parameters.vctrl_min, parameters.vctrl_max)
    if vctrl is None:
        raise JitterError(f"band {band} does not reach {carrier / 1e9:.1f} GHz at any vctrl")
    _, beta = parts["responses"][1].operating_point()
    if not 0 < beta < 1:
        raise JitterError(f"the phase response's slope {beta} does not lie between 0 and 1")

    # sensitivity
    kicked = isf_run(corner, band, vctrl, 1 / carrier)
    worst = max(abs(departure) for departure in kicked["linearity"])
    if worst > LINEARITY_TOLERANCE:
        raise JitterError(f"the kicks are not linear: a kick of {LINEARITY_FACTOR} times the charge departs from "
                          f"the small kicks' sensitivity by {worst:.2f} of its peak")
    grid = np.arange(GRID) / GRID
    isf = np.array([periodic(*kicked["isf"][node], grid) for node in NODES])

    # device noise
    ratio = resistor_check(corner)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise JitterError(f"a kit resistor's noise reads {ratio:.3f} times 4kT/R in .noise")
    phases, noise_frequency, free, transfer = ring_noise(corner, band, vctrl, kicked["points"], held=False)
    _, held_frequency, held, _ = ring_noise(corner, band, vctrl, kicked["points"], held=True)
    if held_frequency.shape != noise_frequency.shape:
        raise JitterError("the two noise runs hold different frequencies")
    held_white, held_flicker, fit_error = fitted(noise_frequency, held)
    if fit_error > FIT_TOLERANCE:
        raise JitterError(f"a node's own noise departs from white plus 1/f by {fit_error:.2f} of its density")

    def on_grid(rows):
        return np.array([periodic(phases, row, grid) for row in rows])

    white, flicker = timing_rate(isf, on_grid(held_white), on_grid(held_flicker))
    difference = np.clip(free - held, 0, None)
    common = np.stack([on_grid(difference[:, :, index]) for index in range(noise_frequency.size)], axis=2)
    common_part, bias_source = common_rate(isf, on_grid(transfer), common)
    rate = Rate(white, flicker, noise_frequency, common_part)

    # sources at the output, as timing PSDs over the band
    frequency = band_grid()
    injection_variance, injection_flicker, injection_rows = gate_path(
        corner, injection_lines(corner, band, vctrl), INJECTION_PATH, "injection")
    output_variance, output_flicker, output_rows = gate_path(corner, output_lines(corner), OUTPUT_PATH, "output")
    vctrl_frequency, vctrl_density, pump = loop_noise(corner, parameters, vctrl)
    correction = tracking(frequency, parameters, band, vctrl, beta)
    spectra = dict(
        ring=ring_locked(frequency, parameters.fref, beta, rate) * correction,
        injection=edge_timing(frequency, parameters.fref, injection_variance, injection_flicker) * beta ** 2
        / injection_poles(frequency, parameters.fref, beta) * correction,
        outbuf=edge_timing(frequency, carrier, output_variance, output_flicker),
        loop=loop_timing(frequency, parameters, band, vctrl, beta, vctrl_frequency, vctrl_density, pump)
        * correction,
    )
    shares = {name: integrate(frequency, density) for name, density in spectra.items()}
    figures = {f"jitter_{name}_ps": value * 1e12 for name, value in shares.items()}
    figures["jitter_rms_ps"] = math.sqrt(sum(value ** 2 for value in shares.values())) * 1e12
    figures["ring_pn_1mhz_dbc"] = float(free_running_l(np.array([1e6]), carrier, rate)[0])
    figures["jitter_cpu_s"] = sum(seconds for name, seconds in corner.cpu.items() if name.startswith("jitter"))
    return dict(
        figures=figures, frequency=frequency.tolist(), carrier=carrier, band=band, vctrl=vctrl, beta=beta,
        spectra={name: density.tolist() for name, density in spectra.items()},
        free_running=free_running_l(frequency, carrier, rate).tolist(),
        free_running_local=free_running_l(frequency, carrier, Rate(white, flicker)).tolist(),
        timing_rate=dict(white=white, flicker=flicker),
        isf={node: dict(phase=kicked["isf"][node][0].tolist(), seconds_per_coulomb=kicked["isf"][node][1].tolist())
             for node in NODES},
        kicks=dict(period=kicked["period"], tau=kicked["tau"], residual=kicked["residual"], linearity=kicked["linearity"],
                   largest_shift=kicked["largest_shift"]),
        noise=dict(phases=phases.tolist(), frequency=noise_frequency.tolist(), white=held_white.tolist(),
                   flicker=held_flicker.tolist(), fit_error=fit_error,
                   common_rate=common_part.tolist(), bias_source=bias_source.tolist(),
                   transfer=transfer.tolist()),
        resistor_ratio=ratio, injection_stages=injection_rows, output_stages=output_rows,
        cpu={name: seconds for name, seconds in corner.cpu.items() if name.startswith("jitter")},
    )
