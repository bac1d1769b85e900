"""Fits of the model's parameters from short block runs at one corner, through the corner's header and netlist."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from ammolite import loopdeck, measure, memo
from ammolite.measure import MeasurementError
from ammolite.model import BANDS, FREF, TUNING_VCTRL, Curve, LoopFilter, ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

TARGETS = {1: 1.0e9, 0: 0.8e9}
LAW_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
# the ring's frequency settles with a time constant of about 3 ns after its start with the bias block: a window
# from 3 ns read 0.26 to 0.51 % fast at the three corners, one from 15 ns within 0.03 % of a run of 40 ns
RING_SETTLE = 15e-9
RING_WINDOW = 6e-9
# each run lasts at least three periods of a ring that is this much slower than its time step's frequency
RING_WINDOW_CYCLES = 3
RING_SPREAD = 2.0
# time steps of the law runs: 2.2 GHz at code 0 falling as 1/(1 + 0.036 code), 1.4 times the typical ring
LAW_FASTEST = 2.2e9
LAW_SLOWING = 0.036
TARGET_HEADROOM = 1.2
RETRY_SETTLE = 4
RETRY_HEADROOM = 1.2
DIVIDER_RELEASE = 2e-9
DELAY_STEP = 10e-12
DELAY_STOP = 7e-9
PRESCALE = 32
PRESCALER_PERIODS = 6
PRESCALER_RELEASE = 1e-9
STEPS_PER_CYCLE = 52
MINIMUM_STEPS = 50
PRESCALER_RELEASE = 3e-9
PRC_PHASES = 30
PUMP_OFFSETS = (-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12)
PUMP_VCTRL = 0.9
# the pump run steps at most 2 ps throughout and sets no breakpoint grid, because ngspice integrates by backward
# Euler after every breakpoint; a 4 ps maximum step fails at tt with a time step too small
PUMP_STEP = 2e-12
PUMP_WINDOW = (-50e-12, 1300e-12)
PRESET_START = 0.0
PRESET_SPAN = 60e-6
# the fit's independent runs go at once, each one ngspice process: the tuning runs around the targets in this
# many decks, then the phase responses at both N, the delays, the prescaler and the pump; the fit takes about
# the time of its longest part, a phase response (doc/notes/loop-cpu-budget.md, attempt 4)
TUNING_DECKS = 3


class FitError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Corner:
    """Netlists, supply and run folder of one corner, and the CPU seconds of each part of the fit."""

    def __init__(self, environment):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise FitError(f"{missing} is not set; the fits run through signoff") from None
        except ValueError:
            raise FitError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise FitError(f"{path} does not exist")
        self.name = environment.get("SIGNOFF_CORNER", "unnamed")
        self.folder = Path(environment.get("SIGNOFF_DIR", ".")) / "fits"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def transient(self, name, lines, probes, stop, step):
        """Run a transient deck of `lines` and return (time, vectors) of the probes."""
        text = [f"ammolite fit {name}", f".include {self.header}", f".include {self.netlist}"] + lines + [
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "save " + " ".join(probes),
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            "write fit.raw",
            ".endc",
            ".end",
        ]
        try:
            time, vectors, seconds = loopdeck.run("\n".join(text) + "\n", self.folder, name, remember=True)
        except MeasurementError as error:
            raise FitError(str(error)) from None
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        return time, vectors

    def printed(self, name, lines, control):
        """Run a deck whose control block prints; return its output."""
        text = [f"ammolite fit {name}", f".include {self.header}", f".include {self.netlist}"] + lines + [
            ".control", "set num_threads=1"] + control + [".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(text) + "\n")
        # a run of the same deck that another bench of this signoff run made is read back (ammolite/memo.py)
        result = memo.simulate(deck.name, self.folder)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        self.cpu[name] = result.seconds
        if result.returncode != 0 or re.search(r"(?im)^\s*error\b", result.stdout + result.stderr):
            raise FitError(f"ngspice failed on {deck}: see {deck.with_suffix('.log')}")
        return result.stdout

    def edges(self, time, vectors, node, rising=True):
        return measure.crossings(time, vectors[f"v({node})"], self.vdd / 2, rising)


def band_levels(code):
    return {bit: (code >> bit) & 1 for bit in range(6)}


# tuning table

def ring_lines(vdd, vctrl):
    """One ring with its bias block and its taps' next stages, vctrl and the band code from bench sources.

    div2 sits on out_div, and out_pre and out_buf carry kit gates the size of the first stages of pre32 and
    outbuf, because the taps are buffered inside the ring and what lies behind those gates does not reach it.
    """
    import prc
    bands = " ".join(f"band{bit}" for bit in range(5, -1, -1))
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.4f}",
        *[f"vband{bit} band{bit} 0 0" for bit in range(6)],
        "* one injection pulse starts the ring, whose operating point is the balanced one",
        f"vkick kick 0 pwl(0 0 {loopdeck.KICK:.3e} 0 {loopdeck.KICK + 50e-12:.3e} {vdd} "
        f"{loopdeck.KICK + 250e-12:.3e} {vdd} {loopdeck.KICK + 300e-12:.3e} 0)",
        "xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset bias",
        "vcp_load vdd ibias_cp 0.6",
        f"xring vdd 0 vctrl vpreset ibias_ring ibias_tune {bands} kick out_div out_pre out_buf vbp vbn ring1 ring2 ring3 ring",
        "xdiv2 vdd 0 out_div 0 half div2",
    ]
    lines += prc.gate_load("pre", "out_pre", 0.64, 1.28).splitlines()
    lines += prc.gate_load("buf", "out_buf", 0.7, 2.0).splitlines()
    return lines


def ring_runs(corner, name, points, vpreset, decks=1):
    """Free-running frequency at each (code, vctrl, highest expected frequency), one transient each on one
    circuit, the time step set by the highest expected frequency.

    With decks above one the runs are shared out over that many decks, simulated at once; each run is the same
    in whichever deck it lies, because every run sets each source and starts from its own operating point.
    A run that had not settled or made too few edges, or that ran too fast for its time step, is run once
    more in a second deck with a longer settling time and window or a finer step. The law's expected
    frequencies hold at the named corners, and the ring's bias settles more slowly where its current is low
    (ss devices at -40 C).
    """
    first = [(code, vctrl, highest, RING_SETTLE, 1) for code, vctrl, highest in points]
    if decks == 1:
        found, again = ring_pass(corner, name, first, vpreset)
    else:
        # every deck-th point in each deck, so that the decks hold about as many slow and fast bands
        with ThreadPoolExecutor(max_workers=decks) as pool:
            parts = list(pool.map(lambda index: ring_pass(corner, f"{name}_{index}", first[index::decks], vpreset),
                                  range(decks)))
        found = [ring for part in parts for ring in part[0]]
        again = [retry for part in parts for retry in part[1]]
    if again:
        retried, failed = ring_pass(corner, f"{name}_again", [point for point, _ in again], vpreset)
        if failed:
            raise FitError(failed[0][1])
        found += retried
    return found


def ring_pass(corner, name, points, vpreset):
    """Runs of (code, vctrl, highest, settle, window stretch); returns the frequencies found and, for each
    run to repeat, its new point and the reason."""
    vdd = corner.vdd
    control = []
    for index, (code, vctrl, highest, settle, stretch) in enumerate(points):
        step = 1 / (STEPS_PER_CYCLE * highest)
        window = stretch * max(RING_WINDOW, RING_WINDOW_CYCLES * RING_SPREAD / highest)
        control += [f"alter vband{bit} dc = {vdd * level}" for bit, level in band_levels(code).items()]
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {step:.4e} {settle + window:.4e} 0 {step:.4e}",
            f"wrdata {name}_{index}.txt v(out_div)",
            "destroy all",
        ]
    corner.printed(name, ring_lines(vdd, vpreset) + [".options method=trap klu"], control)
    found, again = [], []
    for index, (code, vctrl, highest, settle, stretch) in enumerate(points):
        path = corner.folder / f"{name}_{index}.txt"
        try:
            time, vectors = measure.read_wrdata(path, ["out_div"])
            edges = measure.crossings(time, vectors["out_div"], vdd / 2)
        except MeasurementError as error:
            raise FitError(f"{name}: band {code} at {vctrl} V: {error}") from None
        path.unlink()
        settled = edges[edges > settle]
        if settled.size < RING_WINDOW_CYCLES:
            again.append(((code, vctrl, highest, RETRY_SETTLE * settle, RETRY_SETTLE * stretch),
                          f"{name}: band {code} at {vctrl} V made {settled.size} edges after settling"))
            continue
        periods = np.diff(settled)
        frequency = (settled.size - 1) / (settled[-1] - settled[0])
        if np.ptp(periods) > 0.01 * np.mean(periods):
            again.append(((code, vctrl, highest, RETRY_SETTLE * settle, RETRY_SETTLE * stretch),
                          f"{name}: band {code} at {vctrl} V has not settled, periods spread "
                          f"{np.ptp(periods) * 1e12:.1f} ps"))
        elif frequency > highest * STEPS_PER_CYCLE / MINIMUM_STEPS:
            again.append(((code, vctrl, RETRY_HEADROOM * frequency, settle, stretch),
                          f"{name}: band {code} runs at {frequency / 1e9:.3f} GHz, too fast for its time step"))
        else:
            found.append(dict(code=code, vctrl=vctrl, frequency=frequency))
    return found, again


def law_design(codes):
    """Columns of the period law: a constant and one weight for each band bit."""
    return np.array([[1.0] + [float((code >> bit) & 1) for bit in range(6)] for code in codes])


def band_law(points):
    """Period = a + sum of the bit weights of the code, fitted to `points`, a map of code to its frequency at
    one vctrl. Returns the law's frequency of a code and its worst relative error at the points."""
    codes = sorted(points)
    if len(codes) < 7:
        raise FitError("the band law needs at least seven distinct codes")
    solution, *_ = np.linalg.lstsq(law_design(codes), np.array([1 / points[code] for code in codes]), rcond=None)
    if not np.all(np.isfinite(solution)):
        raise FitError("the band law's fit is not finite")

    def law(code):
        return 1 / float((law_design([code]) @ solution)[0])

    error = max(abs(law(code) / points[code] - 1) for code in codes)
    return law, error


def band_curves(measured):
    """The tuning law of each measured band, from its frequencies at the vctrl points of TUNING_VCTRL."""
    curves = {}
    for code, row in measured.items():
        try:
            curves[code] = Curve(TUNING_VCTRL, row)
        except ModelError as error:
            raise FitError(f"band {code}: {error}") from None
    return curves


def tuning_table(measured, preset, law, vpreset):
    """Rows of the tuning table, one for each band, at the vctrl points of TUNING_VCTRL.

    `measured` maps a code to its frequencies at those points, and `preset` a code to a frequency measured at
    vpreset. A measured band enters as measured. Any other band takes the shape of the measured band nearest
    to it in frequency at vpreset, scaled to its own frequency there: the one measured at vpreset where there is
    one, else the band law's.
    """
    curves = band_curves(measured)
    if not curves:
        raise FitError("no band was measured over the fine range")
    centre = {code: curve.frequency(vpreset) for code, curve in curves.items()}
    table = []
    for code in range(BANDS):
        if code in measured:
            table.append([float(value) for value in measured[code]])
            continue
        own = preset.get(code, law(code))
        nearest = min(sorted(curves), key=lambda other: abs(math.log(own / centre[other])))
        table.append([float(value) * own / centre[nearest] for value in measured[nearest]])
    return table


def fit_tuning(corner, vpreset, targets=TARGETS):
    """Band law from the law codes at the preset vctrl, then the bands around each target (by nsel) that the law
    points to, two either side, at every vctrl of the tuning table."""
    points = [(code, vpreset, LAW_FASTEST / (1 + LAW_SLOWING * code)) for code in LAW_CODES]
    preset = {ring["code"]: ring["frequency"] for ring in ring_runs(corner, "tuning_law", points, vpreset)}
    law, law_error = band_law(preset)

    def around(centre, reach):
        return range(max(centre - reach, 0), min(centre + reach, BANDS - 1) + 1)

    centres = {nsel: min(range(BANDS), key=lambda code: abs(math.log(law(code) / target)))
               for nsel, target in targets.items()}
    codes = sorted({code for centre in centres.values() for code in around(centre, 2)})
    points = [(code, vctrl, TARGET_HEADROOM * law(code)) for code in codes for vctrl in TUNING_VCTRL]
    runs = {(ring["code"], ring["vctrl"]): ring["frequency"] for ring in ring_runs(corner, "tuning_targets", points,
                                                                                    vpreset, TUNING_DECKS)}
    measured = {code: [runs[(code, vctrl)] for vctrl in TUNING_VCTRL] for code in codes}
    table = tuning_table(measured, preset, law, vpreset)

    # the band nearest each target at the preset vctrl, among the measured ones
    curves = band_curves(measured)
    chosen = {nsel: min(around(centre, 1), key=lambda code: abs(math.log(curves[code].frequency(vpreset)
                                                                           / targets[nsel])))
              for nsel, centre in centres.items()}
    frequencies = {nsel: curves[code].frequency(vpreset) for nsel, code in chosen.items()}

    # the band law's worst error at the law codes and at the measured bands, at the preset vctrl
    error = max([law_error] + [abs(law(code) / curve.frequency(vpreset) - 1) for code, curve in curves.items()])
    return dict(vctrl=list(TUNING_VCTRL), table=table, chosen=chosen, frequencies=frequencies, law_error=error,
                measured=codes)


# injection and delays

def prc_module(corner):
    import prc
    prc.HEADER, prc.NETLIST, prc.WORKDIR, prc.VDD = corner.header, corner.netlist, str(corner.folder), corner.vdd
    prc.PHASES = PRC_PHASES
    return prc


def fit_phase_response(corner, chosen, frequencies):
    """Phase response at both N with the prc bench's own measurement, on fewer phases."""
    prc = prc_module(corner)

    def one(nsel):
        tag = f"n{10 if nsel else 8}"
        before = memo.thread_seconds()
        try:
            offsets, shifts, period, residual = prc.phase_response(chosen[nsel], nsel, 1 / frequencies[nsel], tag)
            crossing, slope = prc.operating_slope(offsets, shifts, period)
        except (prc.BenchError, MeasurementError) as error:
            raise FitError(f"phase response at {tag}: {error}") from None
        corner.cpu[f"prc_{tag}"] = memo.thread_seconds() - before
        return dict(lateness=[float(value) for value in offsets / period],
                    shift=[float(value) for value in shifts / period]), float(slope)

    # both N at once, each in its own thread and decks
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        done = dict(zip(chosen, pool.map(one, list(chosen))))
    return {nsel: pair[0] for nsel, pair in done.items()}, {nsel: pair[1] for nsel, pair in done.items()}


def fit_delays(corner, chosen, vpreset):
    """Reference to inj and to refd, and out_div to fb, in the IP's own connection at both N.

    Each ring runs in its chosen band with its bias block and is started by the pulse of one reference edge,
    which comes through 50 ohm and a kit gate. The divider is released after the pulse, the PFD sits on refd and
    fb, and out_pre and out_buf carry gates the size of the first stages of pre32 and outbuf.
    """
    import prc
    vdd = corner.vdd
    edges = [1e-9]
    stop = DELAY_STOP
    lines = [".options klu", f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vpreset:.4f}",
             f"vdiv_rst div_rst 0 pwl(0 {vdd} {DIVIDER_RELEASE:.3e} {vdd} {DIVIDER_RELEASE + 50e-12:.3e} 0)"]
    probes = []
    for nsel, code in chosen.items():
        tag = f"d{nsel}"
        level = "vdd" if nsel else "0"
        bands = " ".join(f"band{bit}_{tag}" for bit in range(5, -1, -1))
        lines += prc.band_sources(tag, code).splitlines()
        lines += prc.pad_source(tag, f"ref_{tag}", edges, stop).splitlines()
        lines += [
            f"xbias_{tag} vdd 0 vdd ibias_cp_{tag} ibias_ring_{tag} ibias_tune_{tag} vpreset_{tag} bias",
            f"vcp_{tag} vdd ibias_cp_{tag} 0.6",
            f"xpulse_{tag} vdd 0 ref_{tag} vdd {level} vbp_{tag} vbn_{tag} {bands} inj_{tag} refd_{tag} injpulse",
            f"xring_{tag} vdd 0 vctrl vpreset_{tag} ibias_ring_{tag} ibias_tune_{tag} {bands} inj_{tag} out_div_{tag} out_pre_{tag} out_buf_{tag} "
            f"vbp_{tag} vbn_{tag} ring1_{tag} ring2_{tag} ring3_{tag} ring",
            f"xdiv2_{tag} vdd 0 out_div_{tag} div_rst half_{tag} div2",
            f"xdiv45_{tag} vdd 0 half_{tag} out_div_{tag} {level} div_rst fb_{tag} div45",
            f"xpfd_{tag} vdd 0 refd_{tag} fb_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
            f"cw_inj_{tag} inj_{tag} 0 8f",
            f"cw_refd_{tag} refd_{tag} 0 10f",
            f"cw_fb_{tag} fb_{tag} 0 10f",
            f"cw_half_{tag} half_{tag} 0 4f",
        ]
        lines += prc.gate_load(f"pre_{tag}", f"out_pre_{tag}", 0.64, 1.28).splitlines()
        lines += prc.gate_load(f"buf_{tag}", f"out_buf_{tag}", 0.7, 2.0).splitlines()
        probes += [f"v({node}_{tag})" for node in ("ref", "inj", "refd", "out_div", "fb")]
    time, vectors = corner.transient("delays", lines, probes, stop, DELAY_STEP)
    found = {}
    for nsel in chosen:
        tag = f"d{nsel}"
        rising = {node: corner.edges(time, vectors, f"{node}_{tag}") for node in ("ref", "inj", "refd", "out_div", "fb")}
        for node in ("ref", "inj", "refd"):
            if rising[node].size != len(edges):
                raise FitError(f"delay run at nsel = {nsel}: {rising[node].size} edges on {node}, expected {len(edges)}")
        ring = rising["out_div"]
        if ring.size < 3:
            raise FitError(f"delay run at nsel = {nsel}: the ring made {ring.size} edges")
        period = float(np.median(np.diff(ring)))
        divider = []
        for edge in rising["fb"][rising["fb"] > DIVIDER_RELEASE]:
            before = ring[ring < edge]
            if before.size:
                divider.append(edge - before[-1])
        if not divider:
            raise FitError(f"delay run at nsel = {nsel}: no fb edge after the divider's release")
        delay = float(np.median(divider))
        if not 0 < delay < 0.9 * period:
            raise FitError(f"divider delay {delay * 1e12:.0f} ps is not within one ring period")
        found[nsel] = dict(inj=float(rising["inj"][0] - rising["ref"][0]),
                           refd=float(rising["refd"][0] - rising["ref"][0]), divider=delay)
    return found


def fit_prescaler(corner):
    """pre32's delay from the clock edge that it counts to its output, and how many edges after release its
    output first rises.

    The ripple delay can exceed a clock period, so two pre32 run from clocks of two periods. Both outputs first
    rise k edges after release plus the delay, which gives k from the difference of the two times.
    """
    vdd = corner.vdd
    periods = {"fast": 1 / (1.25 * TARGETS[1]), "slow": 1 / TARGETS[1]}
    first = PRESCALER_RELEASE + 0.25e-9
    lines = [f"vdd vdd 0 {vdd}", f"vrst rst 0 pwl(0 {vdd} {PRESCALER_RELEASE:.3e} {vdd} "
                                 f"{PRESCALER_RELEASE + 50e-12:.3e} 0)"]
    for name, period in periods.items():
        # falling edges of the source at first + j period, through a kit gate pair that inverts twice
        lines += [
            f"vclock_{name} source_{name} 0 pulse({vdd} 0 {first:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
            f"rclock_{name} source_{name} pad_{name} 50",
            f"xclock1n_{name} mid_{name} pad_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
            "pd=1.42 ps=1.42",
            f"xclock1p_{name} mid_{name} pad_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
            "as=0.2436 pd=2.26 ps=2.26",
            f"xclock2n_{name} clock_{name} mid_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 "
            "as=0.4872 pd=3.94 ps=3.94",
            f"xclock2p_{name} clock_{name} mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 "
            "as=0.9744 pd=7.3 ps=7.3",
            f"cw_clock_{name} clock_{name} 0 10f",
            f"xpre32_{name} vdd 0 clock_{name} rst pre_clk_{name} pre32",
            f"cpre_{name} pre_clk_{name} 0 3f",
        ]
    stop = first + PRESCALER_PERIODS * periods["slow"]
    probes = [f"v({node}_{name})" for name in periods for node in ("clock", "pre_clk")]
    time, vectors = corner.transient("prescaler", lines, probes, stop, periods["fast"] / STEPS_PER_CYCLE)
    rises = {}
    for name, period in periods.items():
        output = corner.edges(time, vectors, f"pre_clk_{name}")
        counted = corner.edges(time, vectors, f"clock_{name}", rising=False)
        if output.size == 0 or counted.size == 0:
            raise FitError(f"pre32 made no output edge from its {name} clock")
        rises[name] = (output[0], counted[0])
    # edges counted from the first one at the pre32 clock pin: t = t0 + k T + delay
    (fast_rise, fast_first), (slow_rise, slow_first) = rises["fast"], rises["slow"]
    edges = ((slow_rise - slow_first) - (fast_rise - fast_first)) / (periods["slow"] - periods["fast"])
    count = round(edges)
    if abs(edges - count) > 0.2 or not 0 <= count <= PRESCALE:
        raise FitError(f"pre32's first output edge is not a whole number of clock edges after release: {edges:.2f}")
    delay = float(slow_rise - slow_first - count * periods["slow"])
    if not 0 < delay < 3 * periods["slow"]:
        raise FitError(f"prescaler delay {delay * 1e12:.0f} ps is out of range")
    return delay, count + 1


# pump

def pump_lines(corner):
    vdd = corner.vdd
    period = 1 / FREF
    first = 1e-9
    refd = [first + k * period for k in range(len(PUMP_OFFSETS) + 1)]
    fb = [refd[0]] + [edge + offset for edge, offset in zip(refd[1:], PUMP_OFFSETS)]
    lines = [
        f"vvdd vdd 0 {vdd}",
        f"vrefd_source refd_source 0 {loopdeck.clock_pwl(refd, vdd, period=period)}",
        f"vfb_source fb_source 0 {loopdeck.clock_pwl(fb, vdd, period=period)}",
    ]
    for name in ("refd", "fb"):
        lines += loopdeck.driver_lines(name)
    lines += [
        "xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset bias",
        "vring_load vdd ibias_ring 1.3",
        "vtune_load vdd ibias_tune 1.3",
        "xpfd vdd 0 refd fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ibias_cp vdd 0 vpreset vctrl cp",
        f"vhold vctrl 0 {PUMP_VCTRL}",
    ]
    return lines, refd, fb


def static_currents(corner):
    """Source and sink currents into vctrl with up or dn held on, each pump with its own bias block."""
    lines = [f"vvdd vdd 0 {corner.vdd}"]
    for name, up, down in (("source", "vdd", "0"), ("sink", "0", "vdd")):
        upb = "0" if up == "vdd" else "vdd"
        downb = "0" if down == "vdd" else "vdd"
        lines += [
            f"xbias_{name} vdd 0 vdd ibias_cp_{name} ibias_ring_{name} ibias_tune_{name} vpreset_{name} bias",
            f"vring_{name} vdd ibias_ring_{name} 1.3",
            f"vtune_{name} vdd ibias_tune_{name} 1.3",
            f"xcp_{name} vdd 0 {up} {upb} {down} {downb} ibias_cp_{name} vdd 0 vpreset_{name} vctrl_{name} cp",
            f"vhold_{name} vctrl_{name} 0 {PUMP_VCTRL}",
        ]
    output = corner.printed("pump_static", lines, ["op", "print i(vhold_source) i(vhold_sink)"])
    found = {}
    for name in ("source", "sink"):
        match = re.search(rf"i\(vhold_{name}\)\s*=\s*([-+0-9.eE]+)", output)
        if match is None:
            raise FitError(f"the static pump run printed no {name} current")
        found[name] = float(match.group(1))
    # a source's current is positive flowing into its plus node, here vctrl
    source, sink = found["source"], -found["sink"]
    if not (source > 0 and sink > 0):
        raise FitError(f"static pump currents of the wrong sign: {source:.3g}, {sink:.3g} A")
    return source, sink


def fit_pump(corner):
    """Net charge into vctrl in each reference cycle against the offset of fb, the static currents and the
    overlap of up and dn."""
    lines, refd, fb = pump_lines(corner)
    stop = refd[-1] + 1 / FREF - 1e-9
    time, vectors = corner.transient("pump", lines, ["i(vhold)", "v(up)", "v(dn)"], stop, PUMP_STEP)
    into = vectors["i(vhold)"]
    charges = []
    for edge in refd[1:]:
        window = (time >= edge - 1e-9) & (time <= edge + 1 / FREF - 1e-9)
        if np.count_nonzero(window) < 2 or time[-1] < edge + 1 / FREF - 1e-9 - PUMP_STEP:
            raise FitError(f"the pump run ends at {time[-1] * 1e9:.3f} ns, before the cycle from {edge * 1e9:.0f} ns")
        charges.append(float(np.trapezoid(into[window], time[window])))
    if any(not math.isfinite(charge) for charge in charges):
        raise FitError("the pump run gave a non-finite charge")

    # overlap of up and dn in the cycle with no offset
    index = PUMP_OFFSETS.index(0.0) + 1
    window = (time >= refd[index] + PUMP_WINDOW[0]) & (time <= refd[index] + PUMP_WINDOW[1])
    both = (vectors["v(up)"] > corner.vdd / 2) & (vectors["v(dn)"] > corner.vdd / 2) & window
    overlap = float(np.trapezoid(both.astype(float), time))
    if not overlap > 0:
        raise FitError("up and dn never overlap: the reset pulse is missing")
    source, sink = static_currents(corner)
    return list(PUMP_OFFSETS), charges, source, sink, overlap


# filter and preset

def fit_filter(corner):
    """R, C1 and C2 from the impedance of the lpf cell, 1 Hz to 10 GHz."""
    output = corner.printed("filter", ["xlpf vctrl 0 lpf", "iac 0 vctrl dc 0 ac 1"], [
        "ac dec 10 1 10g",
        "let zreal = real(v(vctrl))",
        "let zimag = imag(v(vctrl))",
        "print frequency zreal zimag",
    ])
    rows = re.findall(r"(?m)^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", output)
    if len(rows) < 50:
        raise FitError(f"the filter run printed {len(rows)} impedance points")
    table = np.array(rows, dtype=float)
    frequency, impedance = table[:, 0], table[:, 1] + 1j * table[:, 2]
    omega = 2 * math.pi * frequency

    def model(values):
        r, c1, c2 = np.exp(values)
        s = 1j * omega
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def residual(values):
        ratio = np.log(model(values) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    total = 1 / (omega[0] * abs(impedance[0]))
    c2 = 1 / (omega[-1] * abs(impedance[-1]))
    middle = np.argmin(np.angle(impedance) + math.pi / 2 < 0.5)
    guess = np.log([max(abs(impedance[middle]), 1.0), max(total - c2, 0.1 * total), c2])
    fitted = optimize.least_squares(residual, guess, max_nfev=200)
    if not fitted.success:
        raise FitError(f"the filter fit failed: {fitted.message}")
    worst = float(np.max(np.abs(residual(fitted.x))))
    r, c1, c2 = (float(value) for value in np.exp(fitted.x))
    return r, c1, c2, worst


def fit_preset(corner, resistance, c1, c2):
    """vpreset and the preset path's resistance, from vctrl settling with preset = 1 through the bias block."""
    lines = [
        f"vvdd vdd 0 {corner.vdd}",
        "xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset bias",
        "vring_load vdd ibias_ring 1.3",
        "vtune_load vdd ibias_tune 1.3",
        "xcp vdd 0 0 vdd 0 vdd ibias_cp 0 vdd vpreset vctrl cp",
        "xlpf vctrl 0 lpf",
        f".ic v(vctrl)={PRESET_START} v(xlpf.zero)={PRESET_START}",
    ]
    time, vectors = corner.transient("preset", lines, ["v(vctrl)", "v(xlpf.zero)"], PRESET_SPAN, 20e-9)
    vctrl = vectors["v(vctrl)"]
    final = float(np.mean(vctrl[time > 0.95 * PRESET_SPAN]))

    def simulated(values):
        vpreset, preset_resistance = values[0], math.exp(values[1])
        trajectory = LoopFilter(resistance, c1, c2, preset_resistance, vpreset).trajectory(
            PRESET_START, PRESET_START, 0.0, True)
        return np.array([trajectory.vctrl(instant) for instant in time])

    def residual(values):
        return simulated(values) - vctrl

    crossing = time[np.argmax(vctrl > PRESET_START + 0.63 * (final - PRESET_START))]
    guess = [final, math.log(max(crossing / (c1 + c2) - resistance * c1 / (c1 + c2), 1e3))]
    fitted = optimize.least_squares(residual, guess, max_nfev=200)
    if not fitted.success:
        raise FitError(f"the preset fit failed: {fitted.message}")
    worst = float(np.max(np.abs(residual(fitted.x))))
    settle = time[np.nonzero(np.abs(vctrl - final) > 1e-3 * abs(final))[0][-1]]
    return float(fitted.x[0]), float(math.exp(fitted.x[1])), worst, float(settle)


def fit(environment=None, ratios=(10, 8)):
    """Parameters of the model at the corner that `environment` (default: os.environ) describes.

    With ratios (10,) only the N = 10 target's bands, phase response and delays are fitted, and the N = 10
    values stand in for those of N = 8, which the sources record; such a set serves runs at N = 10 alone.
    """
    if 10 not in ratios or not set(ratios) <= {8, 10}:
        raise FitError(f"the fit serves N = 10, or N = 10 and 8, not {ratios}")
    corner = Corner(os.environ if environment is None else environment)
    start = cpu_seconds()
    # every fit deck runs with the phase-response bench's .spiceinit, which its runs write in the same folder
    # while others run beside them
    prc_module(corner).init_folder(corner.folder)

    resistance, c1, c2, filter_error = fit_filter(corner)
    vpreset, preset_resistance, preset_error, preset_settle = fit_preset(corner, resistance, c1, c2)
    targets = {nsel: target for nsel, target in TARGETS.items() if (10 if nsel else 8) in ratios}
    tuning = fit_tuning(corner, vpreset, targets)
    chosen = tuning["chosen"]
    # the parts after the tuning share nothing, so they run at once (TUNING_DECKS)
    with ThreadPoolExecutor(max_workers=4) as pool:
        phase = pool.submit(fit_phase_response, corner, chosen, tuning["frequencies"])
        delay = pool.submit(fit_delays, corner, chosen, vpreset)
        prescale = pool.submit(fit_prescaler, corner)
        pumped = pool.submit(fit_pump, corner)
        responses, betas = phase.result()
        delays = delay.result()
        prescaler, prescaler_first = prescale.result()
        offsets, charges, source, sink, overlap = pumped.result()
    report = dict(band_n10=chosen[1], band_n8=chosen.get(0), tuning_bands=tuning["measured"],
                  tuning_law_error_pct=tuning["law_error"] * 100,
                  pulse_delay_n8=delays.get(0, {}).get("inj"), refd_delay_n8=delays.get(0, {}).get("refd"),
                  filter_fit_error=filter_error, preset_fit_error_v=preset_error, preset_settle_s=preset_settle,
                  cpu_s=dict(corner.cpu), fit_cpu_s=cpu_seconds() - start, ratios=list(ratios))
    if 0 not in chosen:
        responses[0], betas[0], delays[0] = responses[1], betas[1], delays[1]
        report["n8"] = "not fitted: the N = 10 phase response, slope and divider delay stand in"
    try:
        return Parameters(
            corner=corner.name, fref=FREF, vdd=corner.vdd, tuning_vctrl=tuning["vctrl"], tuning_hz=tuning["table"],
            prc_n10=responses[1], prc_n8=responses[0], beta_n10=betas[1], beta_n8=betas[0],
            pulse_delay=delays[1]["inj"], refd_delay=delays[1]["refd"],
            divider_delay_n10=delays[1]["divider"], divider_delay_n8=delays[0]["divider"], prescaler_delay=prescaler,
            prescaler_first=prescaler_first,
            pump_offsets=offsets, pump_charges=charges, pump_source=source, pump_sink=sink, pump_reset=overlap,
            filter_resistance=resistance, filter_c1=c1, filter_c2=c2,
            vpreset=vpreset, preset_resistance=preset_resistance, vctrl_min=0.0, vctrl_max=corner.vdd,
            sources=report,
        )
    except ModelError as error:
        raise FitError(f"the fitted parameters do not form a model: {error}") from None
