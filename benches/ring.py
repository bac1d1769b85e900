#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

TARGETS = (800e6, 1000e6)
VCTRL_PRESET, VCTRL_LOW, VCTRL_HIGH = 0.9, 0.5, 1.3
KVCO_STEP = 0.1
CODES = 64
# the ring's frequency settles with a time constant of about 3 ns after the kick: a read of ten cycles from
# 3 ns ran up to 0.44 % fast, one of six cycles from 10 ns stays within 0.08 % of a read from 20 to 40 ns
SKIP = 10e-9
CYCLES = 6
STEPS_PER_CYCLE = 56    # at least 50 up to 1.1 times the target
PROBE_CAP = 20e-15    # added to each ring node to estimate C0
MARGIN = 0.3
# with the extra capacitance the fastest band may fall short of a target, so its windows reach slower
MARGIN_SLOWEST = 0.6
STOPPED = -2          # frequency read for a ring with fewer than three edges after the skip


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


def circuit(env, cnode=0.0, solver="sparse", loads=()):
    """The ring with its taps' next stages; loads names files that hold those stages where the netlist does not."""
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
        "xdut vring 0 vctrl vpreset ibias_ring ibias_tune band5 band4 band3 band2 band1 band0 kick out_div out_pre out_buf vbp vbn "
        "ring1 ring2 ring3 ring",
        f"vring vring 0 {vdd}",
        # the capacitance probe and the margin load: a known capacitance on each ring node
        "cnode1 ring1 0 {cnode}",
        "cnode2 ring2 0 {cnode}",
        "cnode3 ring3 0 {cnode}",
        f"vctrl vctrl 0 {VCTRL_PRESET}",
        f"vpreset vpreset 0 {vdd / 2:.4f}",
        "ibias ibias_ring 0 25u",
        "itune ibias_tune 0 5u",
    ]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(6)]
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
        ".save v(ring1) i(vring)",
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


def run(env, name, control, cnode=0.0, solver="klu", loads=()):
    return simulate(env, name, circuit(env, cnode, solver, loads), control)


def simulate(env, name, circuit_lines, control):
    """Write the deck, run ngspice once and fail on any error; the output and the run's CPU seconds."""
    deck = env["folder"] / f"{name}.sp"
    log = env["folder"] / f"{name}.log"
    text = circuit_lines + ["", ".control", "set num_threads=1", "setplot const"] + control + [".endc", ".end", ""]
    deck.write_text("\n".join(text))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=env["folder"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b(?!: measure)|simulation\(s\) aborted|timestep too small",
                                         done.stdout + done.stderr):
        raise BenchError(f"ngspice failed in {deck}; see {log}")
    return done.stdout, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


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


def label(target, extra=False):
    return f"f{target / 1e6:.0f}" + ("x" if extra else "")


def main():
    env = environment()
    vdd = env["vdd"]
    cpu = 0.0

    # C0 from the slow-down of band 0 by a known extra capacitance, taking the period as proportional to it.
    # The probe runs first and the margin runs get decks of their own, because at ff_m40c_1v89 a long deck
    # stalled for minutes after alterparam and reset. The operating point of band 0 there needs the sparse
    # solver, while the band ends needed KLU.
    control = []
    if not env["sample"]:
        control += ["let code = 0"] + measurement(vdd, TARGETS[-1], 0.8, VCTRL_PRESET) + ["echo ring_c0 0 $&f"]
        control += [f"alterparam cnode = {PROBE_CAP:.4e}", "reset", "setplot const", "let code = 0"]
        control += measurement(vdd, TARGETS[-1], 0.8, VCTRL_PRESET) + [f"echo ring_c0 {PROBE_CAP:.4e} $&f"]
        control += ["alterparam cnode = 0", "reset", "setplot const"]
    for target in TARGETS:
        control += search(vdd, target, label(target))
    text, seconds = run(env, "ring_search", control, solver="sparse")
    cpu += seconds
    found = brackets(text)
    search_text = text

    c0 = None
    if not env["sample"]:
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

    # band ends and neighbours, fine gain at the 1.0 GHz band, then the margin search
    control = []
    for target in TARGETS:
        for code in range(max(best[target] - 1, 0), min(best[target] + 1, CODES - 1) + 1):
            for vctrl in (VCTRL_LOW, VCTRL_HIGH):
                control += point(vdd, target, label(target), code, vctrl)
    top = TARGETS[-1]
    if not env["sample"]:
        for vctrl in (VCTRL_PRESET - KVCO_STEP, VCTRL_PRESET + KVCO_STEP):
            control += point(vdd, top, label(top), best[top], round(vctrl, 3))
    text, seconds = run(env, "ring_bands", control)
    cpu += seconds
    measured = points(text)

    figures = {}
    for target in TARGETS:
        name = f"{target / 1e6:.0f}"
        ranges = {}
        for code in range(max(best[target] - 1, 0), min(best[target] + 1, CODES - 1) + 1):
            try:
                ranges[code] = (measured[(label(target), code, VCTRL_LOW)][0], measured[(label(target), code, VCTRL_HIGH)][0])
            except KeyError:
                raise BenchError(f"band {code} was not measured for {name} MHz") from None
        # a neighbour slower than the measurement window reads 0 Hz and so shares no range with the best band
        oscillating(ranges, best[target], f"{name} MHz")
        figures[f"inband_{name}_pct"] = inband(target, *ranges[best[target]])
        figures[f"overlap_{name}_pct"] = overlap(target, ranges, best[target])
        figures[f"best_band_{name}"] = best[target]

    if not env["sample"]:
        key = (label(top), best[top])
        below, above = (measured[key + (round(v, 3),)][0] for v in (VCTRL_PRESET - KVCO_STEP, VCTRL_PRESET + KVCO_STEP))
        low, high = (measured[key + (v,)][0] for v in (VCTRL_LOW, VCTRL_HIGH))
        preset, current = searched(search_text)[key]
        if min(below, above) <= 0:
            raise BenchError("no oscillation measured about the preset vctrl")
        figures["kvco_mhz_per_v"] = (above - below) / (2 * KVCO_STEP) / 1e6
        figures["fine_range_pct"] = (high - low) / preset * 100
        figures["power_mw"] = current * vdd * 1e3
        figures["c0_ff"] = c0 * 1e15

        # margin: the same search with 0.3 C0 more on every ring node, then the chosen band's ends
        # the margin search covers every code, so a ring that is not monotonic in its code still reads a figure
        control = []
        for target in TARGETS:
            control += search(vdd, target, label(target, True), CODES, MARGIN_SLOWEST)
        text, seconds = run(env, "ring_margin_search", control, MARGIN * c0)
        cpu += seconds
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
        text, seconds = run(env, "ring_margin", control, MARGIN * c0)
        cpu += seconds
        measured = points(text)
        for target in TARGETS:
            ends = [measured[(label(target, True), chosen[target], v)][0] for v in (VCTRL_LOW, VCTRL_HIGH)]
            if min(ends) <= 0:
                raise BenchError(f"no oscillation measured in the margin run for {target / 1e6:.0f} MHz")
            figures[f"inband_{target / 1e6:.0f}_extra_pct"] = inband(target, *ends)

    figures["cpu_s"] = cpu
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
