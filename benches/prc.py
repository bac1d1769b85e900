import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))

from ammolite.measure import MeasurementError, crossings  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORKDIR = os.environ.get("SIGNOFF_DIR", ".")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))

BIAS_RING = 20e-6
VCTRL = 0.9
REF_EDGE = 50e-12
KICK = 1e-9
WARM_UP = 12e-9
PHASES = 40
SLOT_CYCLES = 6
SKIP_EDGES = 2
WINDOW_EDGES = 3
STEPS_PER_CYCLE = 50
SETTLED_PS = 3.0


class BenchError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_deck(name, body, control):
    if not HEADER or not NETLIST:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    # the kit's own ngspice setting; without it the model subcircuits expand many times slower
    with open(os.path.join(WORKDIR, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
    path = os.path.join(WORKDIR, name + ".sp")
    log = os.path.join(WORKDIR, name + ".log")
    text = (f"{name}\n.include {HEADER}\n.include {NETLIST}\n.options method=trap\n\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=WORKDIR)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if "singular matrix" in lowered or "timestep too small" in lowered or "no such vector" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return result.stdout


def read_table(name):
    path = os.path.join(WORKDIR, name)
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"waveform file {path} is empty or garbled")
    return {key: data[:, index] for index, key in enumerate(names)}


def pad_source(name, node, edges, stop):
    """Reference through 50 ohm and a kit inverter; edges are the reference's rising times."""
    points = [(0.0, VDD)]
    for edge in edges:
        points += [(edge - REF_EDGE, VDD), (edge, 0.0), (edge + 2e-9, 0.0), (edge + 2e-9 + REF_EDGE, VDD)]
    points.append((stop, VDD))
    pwl = " ".join(f"{t:.9g} {v:.4g}" for t, v in points)
    return (f"vsource_{name} source_{name} 0 pwl({pwl})\n"
            f"rsource_{name} source_{name} pad_{name} 50\n"
            f"xpadn_{name} {node} pad_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"xpadp_{name} {node} pad_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")


def band_sources(name, code):
    text = ""
    for bit in range(6):
        level = VDD if (code >> bit) & 1 else 0.0
        text += f"vband{bit}_{name} band{bit}_{name} 0 {level:.4g}\n"
    return text


def gate_load(name, node, wn, wp):
    an, ap = wn * 0.29, wp * 0.29
    return (f"xloadn_{name} 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"ad={an:.4g} as={an:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}\n"
            f"xloadp_{name} vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={ap:.4g} as={ap:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}\n")


def ring_with_loads(name, enable, nsel, full_loads, supply="vdd"):
    """Ring with its bias sink and the injection pulse generator; div2 on the injected tap.

    With full_loads the prescaler and the output buffer with its spine sit on the other taps. Without
    it those taps carry kit gates the size of the first stage of pre32 and of outbuf: the taps are
    buffered inside the ring, so what lies behind those gates does not reach the ring's nodes.
    """
    bands = " ".join(f"band{bit}_{name}" for bit in range(5, -1, -1))
    text = (f"ibias_{name} ibias_{name} 0 {BIAS_RING}\n"
            f"xring_{name} vdd 0 vctrl ibias_{name} {bands} inj_{name} div_{name} pre_{name} buf_{name} vbp_{name} vbn_{name} ring\n"
            f"xpulse_{name} {supply} 0 ref_{name} {enable} {nsel} vbp_{name} vbn_{name} {bands} inj_{name} refd_{name} injpulse\n"
            f"xdiv2_{name} vdd 0 div_{name} 0 half_{name} div2\n")
    if full_loads:
        text += (f"xpre32_{name} vdd 0 pre_{name} 0 prescaled_{name} pre32\n"
                 f"xoutbuf_{name} vdd 0 buf_{name} spine_{name} outbuf\n"
                 f"cspine_{name} spine_{name} 0 0.5p\n")
    else:
        text += gate_load(f"pre_{name}", f"pre_{name}", 0.64, 1.28)
        text += gate_load(f"buf_{name}", f"buf_{name}", 0.7, 2.0)
    # the pfd is not in this bench: its refd input is a kit gate pair of about its size
    text += gate_load(f"refd_{name}", f"refd_{name}", 0.84, 0.84)
    return text


def supplies():
    return f"vdd vdd 0 {VDD}\nvctrl vctrl 0 {VCTRL}\n"


def free_running_frequencies(codes):
    """Free-running frequency at each band code, read 3 to 10 ns after one starting pulse."""
    start, stop = KICK + 3e-9, KICK + 10e-9
    body = supplies()
    names = []
    for code in codes:
        name = f"c{code}"
        names.append(name)
        body += band_sources(name, code) + ring_with_loads(name, "vdd", "0", full_loads=False)
        body += pad_source(name, f"ref_{name}", [KICK], stop)
    vectors = " ".join(f"v(div_{name})" for name in names)
    deck = "bands_" + "_".join(str(code) for code in codes)
    run_deck(deck, body, f"tran 10p {stop:.4g} 0 10p\nwrdata {deck}.txt {vectors}")
    table = read_table(deck + ".txt")
    result = {}
    for code, name in zip(codes, names):
        edges = crossings(table["time"], table[f"v(div_{name})"], VDD / 2)
        edges = edges[edges > start]
        if len(edges) < 3:
            raise BenchError(f"the ring does not oscillate at band {code}")
        result[code] = (len(edges) - 1) / (edges[-1] - edges[0])
    return result


def band_search(targets):
    """Bracketing search on the band code (0 fastest, 63 slowest) for each target frequency.

    The next code is placed by false position on the period, which a binary capacitor bank makes
    nearly linear in the code, and falls back to the middle when that repeats a code.
    """
    measured = free_running_frequencies([0, 63])
    bounds = {target: [0, 63] for target in targets}
    for _ in range(8):
        wanted = {}
        for target, (low, high) in bounds.items():
            if high - low <= 1:
                continue
            period_low, period_high = 1 / measured[low], 1 / measured[high]
            guess = low + (1 / target - period_low) / (period_high - period_low) * (high - low)
            code = int(round(min(max(guess, low + 1), high - 1)))
            if code in measured:
                code = (low + high) // 2
            wanted[target] = code
        if not wanted:
            break
        new = sorted(set(wanted.values()) - set(measured))
        if new:
            measured.update(free_running_frequencies(new))
        for target, code in wanted.items():
            if measured[code] > target:
                bounds[target][0] = code
            else:
                bounds[target][1] = code
    chosen = {}
    for target, (low, high) in bounds.items():
        if high - low > 1:
            raise BenchError(f"band search for {target / 1e9:.3f} GHz did not converge")
        code = min((low, high), key=lambda c: abs(measured[c] - target))
        if not measured[63] <= target <= measured[0]:
            print(f"note: {target / 1e9:.3f} GHz lies outside the bank at vctrl = {VCTRL} V", file=sys.stderr)
        chosen[target] = (code, measured[code])
    return chosen, measured


def phase_response(code, nsel, period, tag):
    """Single pulses into the free-running ring, each on a ring that has settled from the last one.

    Pulse k lands at the fraction frac(g * k * (k + 1) / 2) of a cycle of the nominal edge train, with
    g the golden ratio. Both these positions and their increments are spread evenly over the cycle,
    so the pulses cover it whether a pulse leaves the ring's phase alone or resets it. The
    unperturbed edge train around each pulse is the quadratic in edge count that fits the settled
    edges before and after it, with a step at the pulse. The step is the shift, positive for an
    advance, and the lateness is the unperturbed out_div edge nearest the pulse minus the time at
    which inj rises through half the supply.
    """
    golden = (5 ** 0.5 - 1) / 2
    first = KICK + WARM_UP
    edges = [first + (k * SLOT_CYCLES + (golden * k * (k + 1) / 2) % 1.0) * period for k in range(PHASES)]
    stop = first + (PHASES * SLOT_CYCLES + 1) * period
    body = supplies() + band_sources(tag, code)
    body += f"venable enable 0 {VDD}\nvnsel nsel 0 {VDD * nsel}\n"
    body += ring_with_loads(tag, "enable", "nsel", full_loads=False)
    body += pad_source(tag, f"ref_{tag}", [KICK] + edges, stop)
    deck = f"prc_{tag}"
    step = period / STEPS_PER_CYCLE
    run_deck(deck, body, f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrdata {deck}.txt v(div_{tag}) v(inj_{tag})")
    table = read_table(deck + ".txt")
    ring_edges = crossings(table["time"], table[f"v(div_{tag})"], VDD / 2)
    pulses = crossings(table["time"], table[f"v(inj_{tag})"], VDD / 2)
    if len(pulses) != PHASES + 1:
        raise BenchError(f"{tag}: {len(pulses)} injection pulses, expected {PHASES + 1}")
    pulses = pulses[1:]
    warm = ring_edges[(ring_edges > pulses[0] - 6 * period) & (ring_edges < pulses[0])]
    if len(warm) < 4:
        raise BenchError(f"{tag}: the ring has too few edges before the first pulse")
    local_period = np.mean(np.diff(warm))
    offsets, shifts, residual = [], [], 0.0
    boundaries = list(pulses) + [np.inf]
    for index, pulse in enumerate(pulses):
        earlier = pulses[index - 1] if index else pulse - 6 * period
        before = ring_edges[(ring_edges < pulse) & (ring_edges > earlier)]
        before = before[SKIP_EDGES:][-WINDOW_EDGES:] if index else before[-WINDOW_EDGES:]
        after = ring_edges[(ring_edges > pulse) & (ring_edges < boundaries[index + 1])][SKIP_EDGES:]
        after = after[:WINDOW_EDGES]
        if min(len(before), len(after)) < 2 or len(before) + len(after) < 5:
            raise BenchError(f"{tag}: too few settled ring edges around pulse {index}")
        count_before = np.round((before - before[-1]) / local_period)
        count_after = np.round((after - before[-1]) / local_period)
        counts = np.concatenate([count_before, count_after])
        times = np.concatenate([before, after]) - before[-1]
        stepped = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
        design = np.column_stack([np.ones_like(counts), counts, counts ** 2, stepped])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        residual = max(residual, float(np.max(np.abs(design @ solution - times))))
        shift = -solution[3]
        nearest = np.round((pulse - before[-1]) / local_period)
        unperturbed = before[-1] + solution[0] + solution[1] * nearest + solution[2] * nearest ** 2
        lateness = unperturbed - pulse
        lateness = (lateness + local_period / 2) % local_period - local_period / 2
        shift = (shift + local_period / 2) % local_period - local_period / 2
        offsets.append(lateness)
        shifts.append(shift)
    if residual > SETTLED_PS * 1e-12:
        raise BenchError(f"{tag}: ring edges not settled around the pulses, residual {residual * 1e12:.2f} ps")
    order = np.argsort(offsets)
    return np.array(offsets)[order], np.array(shifts)[order], local_period, residual


def operating_slope(offsets, shifts, period):
    """Slope of the shift against lateness where it rises through zero (a late ring edge is advanced).

    A step of more than twice the lateness step between neighbours is the wrap of the shift at half a
    period, not a crossing. The curve bends near the crossing, so the slope is the derivative at the
    crossing of a quadratic fitted to the points within 10 % of a period of it, and never to fewer
    than the six nearest.
    """
    x = np.concatenate([offsets - period, offsets, offsets + period])
    y = np.concatenate([shifts, shifts, shifts])
    count = len(offsets)
    candidates = []
    for index in range(count, 2 * count):
        rise, run = y[index + 1] - y[index], x[index + 1] - x[index]
        if y[index] < 0 <= y[index + 1] and rise < 2 * run:
            crossing = x[index] - y[index] * run / rise
            distance = np.abs(x - crossing)
            near = distance <= max(0.1 * period, np.sort(distance)[5])
            coefficients = np.polyfit((x[near] - crossing) / period, y[near] / period, 2)
            candidates.append((crossing, coefficients[1]))
    if len(candidates) != 1:
        raise BenchError(f"the phase response has {len(candidates)} stable zero crossings, expected one")
    crossing, slope = candidates[0]
    if crossing >= period / 2:
        crossing -= period
    return crossing, slope


def main():
    os.makedirs(WORKDIR, exist_ok=True)
    cases = [("n10", 1.0e9, 1), ("n8", 0.8e9, 0)]
    bands, _ = band_search([frequency for _, frequency, _ in cases])
    rows, results = [], {}
    for tag, target, nsel in cases:
        code, frequency = bands[target]
        offsets, shifts, period, residual = phase_response(code, nsel, 1.0 / frequency, tag)
        crossing, slope = operating_slope(offsets, shifts, period)
        results[tag] = (slope, shifts)
        print(f"{tag}: band {code}, {frequency / 1e9:.4f} GHz free-running, period at the pulses "
              f"{period * 1e12:.1f} ps, operating lateness {crossing * 1e12:.1f} ps, "
              f"fit residual {residual * 1e12:.2f} ps", file=sys.stderr)
        for offset, shift in zip(offsets, shifts):
            rows.append(f"{tag},{code},{1 / period:.6e},{offset * 1e12:.3f},{shift * 1e12:.3f}")
    with open(os.path.join(WORKDIR, "prc.csv"), "w") as handle:
        handle.write("case,band,ring_hz,lateness_ps,shift_ps\n" + "\n".join(rows) + "\n")
    shifts = results["n10"][1]
    print(f"beta = {results['n10'][0]:.4f}")
    print(f"beta_n8 = {results['n8'][0]:.4f}")
    print(f"prc_max_advance_ps = {max(shifts.max(), 0.0) * 1e12:.2f}")
    print(f"prc_max_delay_ps = {max(-shifts.min(), 0.0) * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"prc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
