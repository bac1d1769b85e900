#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ammolite import measure, memo  # noqa: E402

TARGETS = (800e6, 1000e6)
VCTRL_PRESET, VCTRL_LOW, VCTRL_HIGH = 0.9, 0.5, 1.3
KVCO_STEP = 0.1
CODES = 64
# the ring's frequency settles with a time constant of about 3 ns after the kick: a read of ten cycles from
# 3 ns ran up to 0.44 % fast, one of six cycles from 10 ns stays within 0.08 % of a read from 20 to 40 ns
SKIP = 10e-9
CYCLES = 6
STEPS_PER_CYCLE = 56    # at least 50 up to 1.1 times the target
# the sweeps at half as many: 28 points a cycle read every code 0.12 to 0.33 % slower than 56 points and each
# code's step within 0.17 % of the frequency of its step at 56 points (tt_27c_1v80, the rebuilt ring's
# extraction), at half the CPU
SWEEP_STEPS_PER_CYCLE = 28
PROBE_CAP = 20e-15    # added to each ring node to estimate C0
MARGIN = 0.3
# with the extra capacitance the fastest band may fall short of a target, so its windows reach slower
MARGIN_SLOWEST = 0.6
STOPPED = -2          # frequency read for a ring with fewer than three edges after the skip
GAIN_VCTRL = tuple(round(0.5 + 0.1 * step, 1) for step in range(9))
CURRENT_STEP = 0.05
IDEAL_BIAS = 27e-6
IDEAL_TUNE = 5.3e-6
RUNS_AT_ONCE = 2

# every code in one transient a deck: bits 0 and 1 settle far slower than bits 2 to 5, so each deck
# holds them for a group of codes and changes them only between groups
SETTLE = 5e-9
SETTLE_LOW_BITS = 12e-9
READ_PERIODS = 3.2    # read window, in estimated periods
READ_EDGES = 3        # least rising edges in a read window
LEAST_STEPS = 25      # time steps a cycle of the fastest code a sweep reads
SWEEP_RERUNS = 2
BAND_EDGE = 50e-12
# fastest frequency of a sweep against code 0 at the preset vctrl, for its time step
SWEEP_HEADROOM = {VCTRL_LOW: 1.0, VCTRL_PRESET: 1.0, VCTRL_HIGH: 1.1}

RING_PORTS = ("vdd", "vss", "vctrl", "vpreset", "ibias_ring", "ibias_tune", "band5", "band4", "band3", "band2", "band1", "band0", "inj",
              "out_div", "out_pre", "out_buf", "vbp", "vbn", "ring1", "ring2", "ring3")


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "sample": bool(os.environ.get("SIGNOFF_SEED", "")),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def placeholders(netlists, names):
    """Cells whose subcircuit holds no kit device, so their inputs load nothing yet."""
    text = "\n".join(Path(netlist).read_text() for netlist in netlists)
    empty = []
    for name in names:
        body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
        if body is None:
            raise BenchError(f"cell {name} is missing from {', '.join(str(path) for path in netlists)}")
        if "sky130_fd_pr__" not in body[1]:
            empty.append(name)
    return empty


def ring_instance(name, nets, suffix=""):
    """The ring cell's instance line; a port that nets leaves out is wired to a net of its own name plus suffix."""
    return f"x{name} " + " ".join(nets.get(port, port + suffix) for port in RING_PORTS) + " ring"


def bias_block(vdd, suffix=""):
    """The bias block on a supply of its own, sinking the ring's current at ibias_ring through the meter vsense,
    with its pump output and preset loaded as at the top level."""
    return [
        f"vbias{suffix} vbias{suffix} 0 {vdd}",
        f"xbias{suffix} vbias{suffix} 0 vbias{suffix} ibias_cp{suffix} bias_ring{suffix} ibias_tune{suffix} vpreset{suffix} bias",
        f"vsense{suffix} ibias_ring{suffix} bias_ring{suffix} 0",
        f"xcp_reference{suffix} ibias_cp{suffix} ibias_cp{suffix} vbias{suffix} vbias{suffix} sky130_fd_pr__pfet_01v8 "
        "w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8",
        f"xpreset_load{suffix} 0 vpreset{suffix} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]


def ideal_bias(vdd, suffix=""):
    """Fixed ring and tail currents and the preset at half the supply, as the bias block sets them at tt."""
    return [f"ibias{suffix} ibias_ring{suffix} 0 {IDEAL_BIAS:g}", f"itune{suffix} ibias_tune{suffix} 0 {IDEAL_TUNE:g}",
            f"vpreset{suffix} vpreset{suffix} 0 {vdd / 2:.4f}"]


def circuit(env, cnode=0.0, solver="sparse", loads=(), bias="block", vctrl=VCTRL_PRESET, bands=None):
    """The ring with its taps' next stages; loads names files that hold those stages where the netlist does not.
    bias is "block" for the bias block or "ideal" for a fixed current, and bands replaces the static band
    sources."""
    vdd = env["vdd"]
    lines = [
        "* ring bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
    ]
    lines += [f".include {load}" for load in loads]
    lines += [
        ".options method=trap" + (" klu" if solver == "klu" else ""),
        f".param cnode={cnode:.4e}",
        "",
        "* ring under test",
        ring_instance("dut", {"vdd": "vring", "vss": "0", "inj": "kick"}),
        f"vring vring 0 {vdd}",
        # the capacitance probe and the margin load: a known capacitance on each ring node
        "cnode1 ring1 0 {cnode}",
        "cnode2 ring2 0 {cnode}",
        "cnode3 ring3 0 {cnode}",
        f"vctrl vctrl 0 {vctrl}",
    ]
    if bias == "block":
        lines += bias_block(vdd)
    elif bias == "ideal":
        lines += ideal_bias(vdd)
    else:
        raise BenchError(f"unknown ring bias {bias!r}")
    lines += bands if bands is not None else [f"vband{bit} band{bit} 0 0" for bit in range(6)]
    lines += [
        "",
        "* next stages on their own supply",
        f"vloads vloads 0 {vdd}",
        # the dividers start in reset and run from 1 ns: with the ring balanced at mid-rail and
        # a static clock their dynamic nodes leave the operating point without a defined start
        f"vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "xdivider vloads 0 out_div reset divided div2",
        "xprescaler vloads 0 out_pre reset prescaled pre32",
        "xbuffer vloads 0 out_buf spine outbuf",
        "cspine spine 0 0.5p",
    ]
    # A cell that is still a placeholder is stood in for by one kit inverter's gate at its input.
    inputs = {"div2": "out_div", "pre32": "out_pre", "outbuf": "out_buf"}
    for name in placeholders([env["netlist"], *loads], inputs):
        node = inputs[name]
        lines += [
            f"xstandin_{name}_n stub_{name} {node} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xstandin_{name}_p stub_{name} {node} vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ]
        print(f"note: {name} is a placeholder, its input is stood in for by a 1 um / 2 um inverter gate", file=sys.stderr)
    lines += [
        "",
        "* one injection pulse starts the ring; holding a node with .ic stalls the operating point at ff",
        f"vkick kick 0 pwl(0 0 0.3n 0 0.35n {vdd} 0.55n {vdd} 0.6n 0)",
        ".save v(ring1) i(vring)" + (" i(vsense)" if bias == "block" else ""),
    ]
    return lines


def measurement(vdd, target, slowest, vctrl=None):
    """Control lines that simulate the band in vector code and leave f (Hz, -1 if too slow) and iring."""
    step = 1 / (STEPS_PER_CYCLE * target)
    stop = SKIP + (CYCLES + 1.5) / (slowest * target)
    lines = []
    for bit in range(6):
        lines += [f"let level = {vdd}*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))",
                  f"alter vband{bit} dc = $&level"]
    if vctrl is not None:
        lines.append(f"alter vctrl dc = {vctrl}")
    lines += [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let first = -1",
        "let third = -1",
        "let last = -1",
        "let iring = 0",
        f"meas tran first when v(ring1)={vdd / 2} rise=1 td={SKIP:.4e}",
        f"meas tran third when v(ring1)={vdd / 2} rise=3 td={SKIP:.4e}",
        f"meas tran last when v(ring1)={vdd / 2} rise={CYCLES + 1} td={SKIP:.4e}",
        "if last > first",
        "  meas tran iring avg i(vring) from=$&first to=$&last",
        "end",
        # a ring with three edges after the skip runs, only slower than the window
        f"let f = {STOPPED}",
        "if third > first",
        "  let f = -1",
        "  if first > 0",
        "    if last > first",
        f"      let f = {CYCLES}/(last - first)",
        "    end",
        "  end",
        "end",
        "set frequency = \"$&f\"",
        "set current = \"$&iring\"",
        # vectors made by let belong to the current plot, so the search state lives in const
        "setplot const",
        "destroy all",
        "let f = $frequency",
        "let iring = $current",
    ]
    return lines


def search(vdd, target, label, top=CODES, slowest=0.9):
    """Bisection over the codes below top at the preset vctrl: lo is the slowest code still at or above target."""
    lines = [f"alter vctrl dc = {VCTRL_PRESET}", "let lo = 0", f"let hi = {top}", "let flo = -1", "let fhi = -1",
             "while hi - lo > 1", "let code = floor((lo + hi)/2)"]
    lines += measurement(vdd, target, slowest)
    lines += [f"echo ring_search {label} $&code $&f $&iring", f"if f >= {target:.6e}", "let lo = code", "let flo = f",
              "else", "let hi = code", "let fhi = f", "end", "end"]
    lines += ["if flo < 0", "let code = 0"] + measurement(vdd, target, slowest)
    lines += [f"echo ring_search {label} $&code $&f $&iring", "let flo = f", "end"]
    lines.append(f"echo ring_bracket {label} $&lo $&flo $&hi $&fhi")
    return lines


def point(vdd, target, label, code, vctrl, slowest=0.85):
    lines = [f"let code = {code}"] + measurement(vdd, target, slowest, vctrl)
    lines.append(f"echo ring_point {label} {code} {vctrl} $&f $&iring")
    return lines


def run(env, name, control, cnode=0.0, solver="klu", loads=(), **options):
    return simulate(env, name, circuit(env, cnode, solver, loads, **options), control)


def simulate(env, name, circuit_lines, control, remember=False):
    """Write the deck, run ngspice once and fail on any error; the output and the run's CPU seconds. With
    remember, a run of the same deck that another bench of this signoff run made is read back instead
    (ammolite/memo.py), and the seconds are zero."""
    deck = env["folder"] / f"{name}.sp"
    log = env["folder"] / f"{name}.log"
    text = circuit_lines + ["", ".control", "set num_threads=1", "setplot const"] + control + [".endc", ".end", ""]
    deck.write_text("\n".join(text))
    # the run's own CPU from wait4, because runs in other threads end in the meantime
    result = memo.simulate(deck.name, env["folder"]) if remember else memo.execute(deck.name, env["folder"])
    print(f"{name}: " + ("read back" if result.hit else f"{result.seconds:.1f} s of CPU"), file=sys.stderr)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b(?!: measure)|simulation\(s\) aborted|timestep too small",
                                            result.stdout + result.stderr):
        raise BenchError(f"ngspice failed in {deck}; see {log}")
    return result.stdout, result.seconds


def best_code(target, lo, flo, hi, fhi, top=CODES, visited=None):
    """The bracketing code nearer the target; where neither oscillates in its window (a ring that is not
    monotonic in its code), the nearest of every code that the search visited."""
    candidates = [(code, f) for code, f in ((lo, flo), (hi, fhi)) if 0 <= code < top and f > 0]
    if not candidates and visited:
        candidates = [(code, f) for code, f in visited.items() if 0 <= code < top and f > 0]
    if not candidates:
        raise BenchError(f"no band measured near {target / 1e6:.0f} MHz")
    return min(candidates, key=lambda pair: abs(math.log(pair[1] / target)))[0]


def visited(text, name):
    """{code: frequency} of every code that the search called name measured."""
    return {code: f for (label, code), (f, current) in searched(text).items() if label == name}


def brackets(text):
    found = {}
    for label, lo, flo, hi, fhi in re.findall(r"(?m)^ring_bracket (\S+) (\S+) (\S+) (\S+) (\S+)", text):
        found[label] = (int(float(lo)), float(flo), int(float(hi)), float(fhi))
    return found


def running(label, code, frequency):
    """A band that stopped fails the bench, so that it is never read as a slow band."""
    if frequency == STOPPED:
        raise BenchError(f"the ring stopped in band {code} ({label})")
    return frequency


def searched(text):
    """{(label, code): (frequency, supply current)} of every band that a search measured."""
    found = {}
    for label, code, f, current in re.findall(r"(?m)^ring_search (\S+) (\S+) (\S+) (\S+)", text):
        found[(label, int(float(code)))] = (running(label, code, float(f)), -float(current))
    return found


def points(text):
    """{(label, code, vctrl): (frequency, supply current)}; a band too slow for its window reads 0 Hz."""
    found = {}
    for label, code, vctrl, f, current in re.findall(r"(?m)^ring_point (\S+) (\S+) (\S+) (\S+) (\S+)", text):
        found[(label, int(code), float(vctrl))] = (max(running(label, code, float(f)), 0.0), -float(current))
    return found


def oscillating(ranges, code, what):
    if min(ranges[code]) <= 0:
        raise BenchError(f"no oscillation measured for {what} in band {code}")


def inband(target, low, high):
    return min(target - low, high - target) / target * 100


def overlap(target, ranges, code):
    """Smallest overlap of band code with its neighbours, in % of target; a neighbour on the wrong side counts negative."""
    low, high = ranges[code]
    worst = None
    for neighbour, faster in ((code - 1, True), (code + 1, False)):
        if neighbour not in ranges:
            continue
        other_low, other_high = ranges[neighbour]
        amount = (min(high, other_high) - max(low, other_low)) / target * 100
        ordered = (other_low > low and other_high > high) if faster else (other_low < low and other_high < high)
        if not ordered:
            amount = -abs(amount)
        worst = amount if worst is None else min(worst, amount)
    if worst is None:
        raise BenchError(f"band {code} has no neighbour")
    return worst


def pair_overlap(faster, slower):
    """Overlap of the ranges (low, high) of two adjacent codes in % of their mean frequency; negative where the
    code meant to be slower is not slower at both ends."""
    ends = [*faster, *slower]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in ends):
        raise BenchError(f"band ranges {faster!r} and {slower!r} are not frequencies")
    if faster[0] > faster[1] or slower[0] > slower[1]:
        raise BenchError(f"band ranges {faster!r} and {slower!r} are not (low, high)")
    amount = (min(faster[1], slower[1]) - max(faster[0], slower[0])) / (sum(ends) / 4) * 100
    if not (faster[0] > slower[0] and faster[1] > slower[1]):
        amount = -abs(amount)
    return amount


def adjacent_codes(table):
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError(f"codes {codes} are not a run of at least two adjacent codes")
    return codes


def least_overlap(ranges):
    """Least overlap of any two adjacent codes, and the lower code of that pair."""
    codes = adjacent_codes(ranges)
    return min((pair_overlap(ranges[code], ranges[code + 1]), code) for code in codes[:-1])


def least_step(frequencies):
    """Least fall in frequency from a code to the next, in % of the faster, and the lower code of that pair."""
    codes = adjacent_codes(frequencies)
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in frequencies.values()):
        raise BenchError("a code has no frequency")
    return min(((frequencies[code] - frequencies[code + 1]) / frequencies[code] * 100, code) for code in codes[:-1])


def node_capacitance(c0, frequencies):
    """Each code's node capacitance from code 0's, taking the period as proportional to it."""
    if not (math.isfinite(c0) and c0 > 0) or 0 not in frequencies:
        raise BenchError("node capacitance needs C0 and the frequency of code 0")
    if not all(math.isfinite(f) and f > 0 for f in frequencies.values()):
        raise BenchError("a code has no frequency")
    return {code: c0 * frequencies[0] / f for code, f in frequencies.items()}


def step_gains(frequencies):
    """{lower vctrl: MHz/V} of every step between vctrl points in {vctrl: Hz}."""
    points = sorted(frequencies)
    if len(points) < 2:
        raise BenchError("step gains need at least two vctrl points")
    if not all(math.isfinite(frequencies[v]) and frequencies[v] > 0 for v in points):
        raise BenchError("a vctrl point has no frequency")
    return {low: (frequencies[high] - frequencies[low]) / (high - low) / 1e6 for low, high in zip(points, points[1:])}


def current_sensitivity(lower, higher, fraction=CURRENT_STEP):
    """d ln f / d ln I from the frequencies with the reference current (1 - fraction) and (1 + fraction) times."""
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in (lower, higher)):
        raise BenchError(f"current steps read {lower!r} and {higher!r}, not two frequencies")
    return math.log(higher / lower) / math.log((1 + fraction) / (1 - fraction))


def table_search(frequencies, target, top=CODES):
    """The bisection of search() run on a table of every code at the preset vctrl: (lo, flo, hi, fhi, visited)."""
    missing = [code for code in range(top) if code not in frequencies]
    if missing:
        raise BenchError(f"the table has no frequency for codes {missing}")
    lo, hi, flo, fhi = 0, top, -1.0, -1.0
    seen = {}
    while hi - lo > 1:
        code = (lo + hi) // 2
        seen[code] = frequencies[code]
        if frequencies[code] >= target:
            lo, flo = code, frequencies[code]
        else:
            hi, fhi = code, frequencies[code]
    if flo < 0:
        seen[0] = flo = frequencies[0]
    return lo, flo, hi, fhi, seen


def sweep_order(codes):
    """Codes grouped by bits 0 and 1, alternately rising and falling, so that those bits change only between
    groups and each change is a step of one code."""
    groups = [sorted(code for code in codes if code % 4 == low) for low in range(4)]
    order = []
    for index, group in enumerate(groups):
        order += group if index % 2 == 0 else group[::-1]
    return order


def period_estimate(known):
    """{code: period} of every code from {code: Hz} at one vctrl, on a straight line in code through the codes
    known; a lone code is taken as one of a bank that doubles the period from code 0 to the last."""
    points = [(code, 1 / f) for code, f in known.items() if isinstance(f, (int, float)) and math.isfinite(f) and f > 0]
    if not points:
        raise BenchError("no code measured to plan the sweep from")
    if len(points) == 1:
        code, period = points[0]
        slope = period / (CODES - 1 + code)
        intercept = period - slope * code
    else:
        slope, intercept = np.polyfit([code for code, _ in points], [period for _, period in points], 1)
    shortest = min(period for _, period in points)
    return {code: max(intercept + slope * code, shortest / 2) for code in range(CODES)}


def schedule(order, periods):
    """(code, switch, read start, read end) of every code: the first reads after the kick has settled, each later
    one after its own settling, for READ_PERIODS of its period."""
    slots = []
    time = 0.0
    for index, code in enumerate(order):
        if index == 0:
            settle = SKIP
        elif (code ^ order[index - 1]) & 3:
            settle = SETTLE_LOW_BITS
        else:
            settle = SETTLE
        begin = time + settle
        end = begin + READ_PERIODS * periods[code]
        slots.append((code, time, begin, end))
        time = end
    return slots


def band_waves(slots, vdd):
    """Band sources that step through the codes of slots."""
    lines = []
    for bit in range(6):
        level = [vdd * ((code >> bit) & 1) for code, *_ in slots]
        points = [(0.0, level[0])]
        for index in range(1, len(slots)):
            if level[index] != level[index - 1]:
                switch = slots[index][1]
                points += [(switch, level[index - 1]), (switch + BAND_EDGE, level[index])]
        lines.append(f"vband{bit} band{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
    return lines


def read_slots(edges, slots):
    """{code: Hz} from the rising edges inside each read window; None where fewer than READ_EDGES fall in it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("ring edges are not an increasing list of times")
    found = {}
    for code, _, begin, end in slots:
        if not begin < end:
            raise BenchError(f"code {code} has an empty read window")
        inside = edges[(edges >= begin) & (edges <= end)]
        found[code] = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= READ_EDGES else None
    return found


def label(target, extra=False):
    return f"f{target / 1e6:.0f}" + ("x" if extra else "")


def parse_line(text, tag, fields):
    """Numbers of the one line that starts with tag."""
    found = re.findall(rf"(?m)^{tag} (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one '{tag}' line, found {len(found)}")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"garbled '{tag}' line: {found[0]!r}") from None
    if len(values) != fields or not all(math.isfinite(value) for value in values):
        raise BenchError(f"garbled '{tag}' line: {found[0]!r}")
    return values


def bias_read():
    return ["op", "let ib = i(vsense)", "echo ring_bias $&ib", "setplot const", "destroy all"]


def bias_current(text):
    current = parse_line(text, "ring_bias", 1)[0]
    if not 5e-6 < current < 60e-6:
        raise BenchError(f"the bias block gives the ring {current * 1e6:.2f} uA")
    return current


def sweep(env, vctrl, codes, known):
    """{code: Hz} of codes at vctrl from one transient that steps the band code, the windows planned from the
    frequencies known at the preset vctrl. A window with too few edges, or a step too coarse for the fastest
    code, runs the deck again with a longer window or a finer step."""
    vdd = env["vdd"]
    order = sweep_order(codes)
    stretch = 1.05 if vctrl < VCTRL_PRESET else 1.0
    periods = {code: period * stretch for code, period in period_estimate(known).items()}
    step = periods[min(codes)] / stretch / (SWEEP_STEPS_PER_CYCLE * SWEEP_HEADROOM[vctrl])
    name = f"ring_sweep_{vctrl:.1f}_{min(codes)}".replace(".", "p")
    for _ in range(SWEEP_RERUNS + 1):
        slots = schedule(order, periods)
        stop = slots[-1][3]
        control = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.txt v(ring1)"]
        simulate(env, name, circuit(env, solver="klu", vctrl=vctrl, bands=band_waves(slots, vdd)), control)
        try:
            time, vectors = measure.read_wrdata(env["folder"] / f"{name}.txt", ["ring1"])
            edges = measure.crossings(time, vectors["ring1"], vdd / 2)
        except measure.MeasurementError as error:
            raise BenchError(f"sweep at {vctrl} V: {error}") from None
        found = read_slots(edges, slots)
        short = [code for code, f in found.items() if f is None]
        read = [f for f in found.values() if f is not None]
        fastest = max(read) if read else 0.0
        coarse = fastest * step * LEAST_STEPS > 1
        if not short and not coarse:
            return found
        for code in short:
            periods[code] *= 2
        if coarse:
            step = 1 / (SWEEP_STEPS_PER_CYCLE * fastest * 1.05)
        print(f"note: sweep at {vctrl} V run again ({len(short)} short windows, "
              f"{1 / (fastest * step):.0f} steps a cycle)", file=sys.stderr)
    raise BenchError(f"the sweep at {vctrl} V had no edges in codes {short} after {SWEEP_RERUNS} reruns")


def sweep_all(pool, env, vctrl, known):
    """Every code at vctrl, in two decks of 32 codes, each with the step of its own fastest code."""
    halves = [pool.submit(sweep, env, vctrl, range(start, start + CODES // 2), known) for start in (0, CODES // 2)]
    return halves


def joined(halves):
    table = {}
    for half in halves:
        table.update(half.result())
    return table


def preset_known(text):
    """{code: Hz} of every code that the search and the capacitance probe read at the preset vctrl."""
    known = {code: f for (name, code), (f, _) in searched(text).items() if f > 0}
    for cnode, f in re.findall(r"(?m)^ring_c0 (\S+) (\S+)", text):
        if float(cnode) == 0 and float(f) > 0:
            known[0] = float(f)
    return known


def band_figures(figures, ranges, best):
    for target in TARGETS:
        name = f"{target / 1e6:.0f}"
        code = best[target]
        near = {other: ranges[other] for other in (code - 1, code, code + 1) if other in ranges}
        oscillating(near, code, f"{name} MHz")
        figures[f"inband_{name}_pct"] = inband(target, *near[code])
        figures[f"overlap_{name}_pct"] = overlap(target, near, code)
        figures[f"best_band_{name}"] = code


def log_codes(columns, capacitance=None):
    """The sweep table in the bench's log: each code's frequencies, its step to the next code and, with two
    vctrl ends, its overlap with the next code."""
    names = sorted(columns)
    print("code  " + "  ".join(f"f({v} V) MHz  step %" for v in names)
          + ("  overlap %" if len(names) == 2 else "") + ("  C fF" if capacitance else ""), file=sys.stderr)
    for code in range(CODES):
        cells = []
        for v in names:
            f = columns[v][code]
            step = (f - columns[v][code + 1]) / f * 100 if code + 1 < CODES else float("nan")
            cells.append(f"{f / 1e6:11.2f}  {step:6.2f}")
        line = f"{code:4d}  " + "  ".join(cells)
        if len(names) == 2:
            low, high = names
            amount = (pair_overlap((columns[low][code], columns[high][code]),
                                   (columns[low][code + 1], columns[high][code + 1])) if code + 1 < CODES else float("nan"))
            line += f"  {amount:9.2f}"
        if capacitance:
            line += f"  {capacitance[code] * 1e15:6.1f}"
        print(line, file=sys.stderr)


def nominal(env):
    vdd = env["vdd"]
    figures = {}

    # bias, C0 and the band search at the preset vctrl
    # C0 from the slow-down of band 0 by a known extra capacitance, taking the period as proportional to it.
    # The probe runs first and the margin runs get decks of their own, because at ff_m40c_1v89 a long deck
    # stalled for minutes after alterparam and reset. The operating point of band 0 there needs the sparse
    # solver, while the band ends needed KLU.
    control = bias_read()
    control += ["let code = 0"] + measurement(vdd, TARGETS[-1], 0.8, VCTRL_PRESET) + ["echo ring_c0 0 $&f"]
    control += [f"alterparam cnode = {PROBE_CAP:.4e}", "reset", "setplot const", "let code = 0"]
    control += measurement(vdd, TARGETS[-1], 0.8, VCTRL_PRESET) + [f"echo ring_c0 {PROBE_CAP:.4e} $&f"]
    control += ["alterparam cnode = 0", "reset", "setplot const"]
    for target in TARGETS:
        control += search(vdd, target, label(target))
    text, _ = run(env, "ring_search", control, solver="sparse")
    current = bias_current(text)
    found = brackets(text)
    probe = dict((float(a), float(b)) for a, b in re.findall(r"(?m)^ring_c0 (\S+) (\S+)", text))
    if len(probe) != 2 or min(probe.values()) <= 0:
        raise BenchError("band 0 did not oscillate in the capacitance probe")
    fast, slow = probe[0.0], probe[PROBE_CAP]
    if slow >= fast:
        raise BenchError("extra node capacitance did not slow band 0")
    c0 = PROBE_CAP / (fast / slow - 1)
    best = {}
    for target in TARGETS:
        if label(target) not in found:
            raise BenchError(f"the search for {target / 1e6:.0f} MHz did not finish")
        best[target] = best_code(target, *found[label(target)], visited=visited(text, label(target)))
    top = TARGETS[-1]
    preset, supply = searched(text)[(label(top), best[top])]
    known = preset_known(text)

    # every code at both vctrl ends, the chosen bands over the fine range and with the current stepped,
    # and the margin runs, two decks at a time
    control = []
    for target in TARGETS:
        for vctrl in GAIN_VCTRL:
            control += point(vdd, target, label(target), best[target], vctrl)
    for sign, fraction in (("low", -CURRENT_STEP), ("high", CURRENT_STEP)):
        control += [f"alter istep dc = {fraction * current:.4e}"]
        control += point(vdd, top, f"{label(top)}_{sign}", best[top], VCTRL_PRESET)
    control += ["alter istep dc = 0"]
    bands_deck = circuit(env, solver="klu") + ["istep ibias_ring 0 dc 0"]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        sweeps = {vctrl: sweep_all(pool, env, vctrl, known) for vctrl in (VCTRL_LOW, VCTRL_HIGH)}
        bands = pool.submit(simulate, env, "ring_bands", bands_deck, control)
        margins = pool.submit(margin_runs, env, c0)
        table = {vctrl: joined(halves) for vctrl, halves in sweeps.items()}
        measured = points(bands.result()[0])
        figures.update(margins.result())

    # bands at the targets and every adjacent pair of codes
    ranges = {code: (table[VCTRL_LOW][code], table[VCTRL_HIGH][code]) for code in range(CODES)}
    band_figures(figures, ranges, best)
    figures["code_overlap_pct"], figures["code_overlap_at"] = least_overlap(ranges)
    figures["code_step_pct"], figures["code_step_at"] = min(least_step(table[vctrl]) for vctrl in table)

    # node capacitance of every code from its period against code 0's, the mean of both vctrl ends
    per_end = [node_capacitance(c0, table[vctrl]) for vctrl in table]
    capacitance = {code: float(np.mean([caps[code] for caps in per_end])) for code in range(CODES)}
    figures["c0_ff"] = c0 * 1e15
    figures["c63_ff"] = capacitance[CODES - 1] * 1e15
    print(f"node capacitance: C0 from band 0 slowed by {PROBE_CAP * 1e15:.0f} fF more on every ring node at "
          f"{VCTRL_PRESET} V, each code's as C0 times its period over code 0's (mean of {VCTRL_LOW} and "
          f"{VCTRL_HIGH} V)", file=sys.stderr)
    log_codes(table, capacitance)

    # fine tuning of the chosen bands
    gains = {}
    for target in TARGETS:
        key = (label(target), best[target])
        curve = {vctrl: measured[key + (vctrl,)][0] for vctrl in GAIN_VCTRL}
        for vctrl, gain in step_gains(curve).items():
            gains[(target, vctrl)] = gain
            print(f"band {best[target]} ({target / 1e6:.0f} MHz): {vctrl:.1f} to {vctrl + 0.1:.1f} V "
                  f"{curve[vctrl] / 1e6:.2f} to {curve[round(vctrl + 0.1, 1)] / 1e6:.2f} MHz, {gain:.1f} MHz/V",
                  file=sys.stderr)
    key = (label(top), best[top])
    below, above = (measured[key + (round(v, 3),)][0] for v in (VCTRL_PRESET - KVCO_STEP, VCTRL_PRESET + KVCO_STEP))
    low, high = (measured[key + (v,)][0] for v in (VCTRL_LOW, VCTRL_HIGH))
    figures["kvco_mhz_per_v"] = (above - below) / (2 * KVCO_STEP) / 1e6
    figures["fine_range_pct"] = (high - low) / preset * 100
    figures["kvco_step_min_mhz_per_v"] = min(gains.values())
    figures["kvco_step_max_mhz_per_v"] = max(gains.values())
    lower, higher = (measured[(f"{label(top)}_{sign}", best[top], VCTRL_PRESET)][0] for sign in ("low", "high"))
    figures["dlnf_dlni"] = current_sensitivity(lower, higher)
    figures["power_mw"] = supply * vdd * 1e3
    figures["ibias_ring_ua"] = current * 1e6
    return figures


def margin_runs(env, c0):
    """The band search with 0.3 C0 more on every ring node, then the chosen band's ends. The search covers every
    code, so a ring that is not monotonic in its code still reads a figure."""
    vdd = env["vdd"]
    control = []
    for target in TARGETS:
        control += search(vdd, target, label(target, True), CODES, MARGIN_SLOWEST)
    text, _ = run(env, "ring_margin_search", control, MARGIN * c0)
    extra = brackets(text)
    control = []
    chosen = {}
    for target in TARGETS:
        if label(target, True) not in extra:
            raise BenchError(f"the margin search for {target / 1e6:.0f} MHz did not finish")
        chosen[target] = best_code(target, *extra[label(target, True)], CODES,
                                   visited=visited(text, label(target, True)))
        for vctrl in (VCTRL_LOW, VCTRL_HIGH):
            control += point(vdd, target, label(target, True), chosen[target], vctrl, MARGIN_SLOWEST)
    text, _ = run(env, "ring_margin", control, MARGIN * c0)
    measured = points(text)
    figures = {}
    for target in TARGETS:
        ends = [measured[(label(target, True), chosen[target], v)][0] for v in (VCTRL_LOW, VCTRL_HIGH)]
        if min(ends) <= 0:
            raise BenchError(f"no oscillation measured in the margin run for {target / 1e6:.0f} MHz")
        figures[f"inband_{target / 1e6:.0f}_extra_pct"] = inband(target, *ends)
    return figures


def sample(env):
    """A mismatch sample: every code at the preset vctrl, the search read from that table, and the chosen bands'
    ends with their neighbours'."""
    vdd = env["vdd"]
    figures = {}
    control = bias_read() + ["let code = 0"] + measurement(vdd, TARGETS[-1], 0.8, VCTRL_PRESET)
    control += ["echo ring_c0 0 $&f"]
    text, _ = run(env, "ring_probe", control, solver="sparse")
    current = bias_current(text)
    known = preset_known(text)
    if 0 not in known:
        raise BenchError("band 0 did not oscillate at the preset vctrl")

    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        table = joined(sweep_all(pool, env, VCTRL_PRESET, known))
    figures["code_step_pct"], figures["code_step_at"] = least_step(table)
    log_codes({VCTRL_PRESET: table})

    best = {}
    control = []
    for target in TARGETS:
        lo, flo, hi, fhi, seen = table_search(table, target)
        best[target] = best_code(target, lo, flo, hi, fhi, visited=seen)
        for code in range(max(best[target] - 1, 0), min(best[target] + 1, CODES - 1) + 1):
            for vctrl in (VCTRL_LOW, VCTRL_HIGH):
                control += point(vdd, target, label(target), code, vctrl)
    measured = points(run(env, "ring_bands", control)[0])
    ranges = {}
    for (name, code, vctrl), (f, _) in measured.items():
        ranges.setdefault(code, {})[vctrl] = f
    ranges = {code: (ends[VCTRL_LOW], ends[VCTRL_HIGH]) for code, ends in ranges.items()}
    band_figures(figures, ranges, best)
    figures["ibias_ring_ua"] = current * 1e6
    return figures


def main():
    env = environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = sample(env) if env["sample"] else nominal(env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    report(figures)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def entry(main, bench):
    """Run a bench's main; a BenchError is printed and fails the run."""
    try:
        main()
    except BenchError as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(main, "ring")
