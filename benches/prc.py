import os
import resource
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ring  # noqa: E402
from ammolite import measure, memo  # noqa: E402
from ammolite.measure import MeasurementError, crossings  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORKDIR = os.environ.get("SIGNOFF_DIR", ".")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))

VCTRL = 0.9
REF_EDGE = 50e-12
KICK = 1e-9
WARM_UP = 12e-9
PHASES = 24
FINE_PULSES = 24
FINE_SPAN = 0.1
FLAT_SPAN = 0.08
FLAT_WINDOW = 0.02
SLOT_CYCLES = 6
SKIP_EDGES = 2
WINDOW_EDGES = 3
STEPS_PER_CYCLE = 50
SETTLED_PS = 3.0
# below the slowest band at the slow corners and the lowest vctrl
SLOWEST = 0.3e9
# gate widths and wire of the pfd input, and the top level's route to it
PFD_INPUT_N = 3.0
PFD_INPUT_P = 2.34
PFD_INPUT_WIRE = 1e-15
ROUTE_WIRE = 10e-15


class BenchError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def init_folder(folder):
    """The kit's own ngspice setting in the run folder; without it the model subcircuits expand many times slower.

    It is written whole and at once, because the fit runs decks from threads in one folder, and a run that read it
    half written would simulate every device in metres."""
    init = os.path.join(folder, ".spiceinit")
    content = "set ngbehavior=hsa\nset ng_nomodcheck\n"
    if os.path.isfile(init):
        with open(init) as handle:
            if handle.read() == content:
                return
    staged = f"{init}.{os.getpid()}.{threading.get_ident()}"
    with open(staged, "w") as handle:
        handle.write(content)
    os.replace(staged, init)


def run_deck(name, body, control):
    if not HEADER or not NETLIST:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    init_folder(WORKDIR)
    path = os.path.join(WORKDIR, name + ".sp")
    log = os.path.join(WORKDIR, name + ".log")
    text = (f"{name}\n.include {HEADER}\n.include {NETLIST}\n.options method=trap\n\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
    with open(path, "w") as handle:
        handle.write(text)
    # a run of the same deck that another bench of this signoff run made is read back (ammolite/memo.py)
    result = memo.simulate(path, WORKDIR)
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
    """Ring with its bias block and the injection pulse generator; div2 on the injected tap.

    The bias block runs from a supply of its own and feeds the ring through the meter vsense_NAME. With
    full_loads the prescaler and the output buffer with its spine sit on the other taps. Without it those
    taps carry kit gates the size of the first stage of pre32 and of outbuf: the taps are buffered inside
    the ring, so what lies behind those gates does not reach the ring's nodes. inj and refd carry the top
    level's route capacitance, and refd the gates of the PFD's refd input.
    """
    bands = " ".join(f"band{bit}_{name}" for bit in range(5, -1, -1))
    nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "inj": f"inj_{name}", "out_div": f"div_{name}",
            "out_pre": f"pre_{name}", "out_buf": f"buf_{name}"}
    text = "\n".join(ring.bias_block(VDD, f"_{name}")) + "\n"
    text += ring.ring_instance(f"ring_{name}", nets, f"_{name}") + "\n"
    text += (f"xpulse_{name} {supply} 0 ref_{name} {enable} {nsel} vbp_{name} vbn_{name} {bands} inj_{name} refd_{name} injpulse\n"
             f"xdiv2_{name} vdd 0 div_{name} 0 half_{name} div2\n"
             f"cw_inj_{name} inj_{name} 0 8f\n")
    if full_loads:
        text += (f"xpre32_{name} vdd 0 pre_{name} 0 prescaled_{name} pre32\n"
                 f"xoutbuf_{name} vdd 0 buf_{name} spine_{name} outbuf\n"
                 f"cspine_{name} spine_{name} 0 0.5p\n")
    else:
        text += gate_load(f"pre_{name}", f"pre_{name}", 0.64, 1.28)
        text += gate_load(f"buf_{name}", f"buf_{name}", 0.7, 2.0)
    text += pfd_input(f"refd_{name}", f"refd_{name}")
    return text


def pfd_input(name, node):
    """The gates that a PFD input puts on its net, with the PFD's own wire and the top level's route."""
    return (gate_load(name, node, PFD_INPUT_N, PFD_INPUT_P)
            + f"cw_{name} {node} 0 {PFD_INPUT_WIRE + ROUTE_WIRE:.4g}\n")


def supplies():
    return f"vdd vdd 0 {VDD}\nvctrl vctrl 0 {VCTRL}\n"


def free_running_frequencies(codes, slowest):
    """Free-running frequency at each band code, read after one starting pulse.

    The run lasts long enough for four edges at the slowest frequency that the codes can reach, and a
    ring with fewer than three edges after its first 3 ns is taken as stopped.
    """
    start = KICK + 3e-9
    stop = start + max(7e-9, 4.5 / slowest)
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
    measured = free_running_frequencies([0, 63], SLOWEST)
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
            measured.update(free_running_frequencies(new, 0.9 * min(measured[high] for _, high in bounds.values())))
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


def pulse_run(code, nsel, period, tag, name, pad_edges, stop):
    """One transient of the free-running ring with its pulse generator; returns out_div edges and pulses."""
    body = supplies() + band_sources(tag, code)
    body += f"venable enable 0 {VDD}\nvnsel nsel 0 {VDD * nsel}\n"
    body += ring_with_loads(tag, "enable", "nsel", full_loads=False)
    body += pad_source(tag, f"ref_{tag}", [KICK] + list(pad_edges), stop)
    deck = f"prc_{tag}_{name}"
    step = period / STEPS_PER_CYCLE
    run_deck(deck, body, f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrdata {deck}.txt v(div_{tag}) v(inj_{tag})")
    table = read_table(deck + ".txt")
    ring_edges = crossings(table["time"], table[f"v(div_{tag})"], VDD / 2)
    pulses = crossings(table["time"], table[f"v(inj_{tag})"], VDD / 2)
    if len(pulses) != len(pad_edges) + 1:
        raise BenchError(f"{tag} {name}: {len(pulses)} injection pulses, expected {len(pad_edges) + 1}")
    return ring_edges, pulses[1:]


def pulse_effects(ring_edges, pulses, period, tag):
    """Lateness and shift of each pulse, and the local ring period at each.

    The unperturbed edge train around each pulse is the quadratic in edge count that fits the settled
    edges before and after it, with a step at the pulse. The step is the shift, positive for an
    advance, and the lateness is the unperturbed out_div edge nearest the pulse minus the time at
    which inj rises through half the supply.
    """
    warm = ring_edges[(ring_edges > pulses[0] - SLOT_CYCLES * period) & (ring_edges < pulses[0])]
    if len(warm) < 4:
        raise BenchError(f"{tag}: the ring has too few edges before the first pulse")
    local_period = np.mean(np.diff(warm))
    offsets, shifts, periods, residual = [], [], [], 0.0
    boundaries = list(pulses) + [np.inf]
    for index, pulse in enumerate(pulses):
        earlier = pulses[index - 1] if index else pulse - SLOT_CYCLES * period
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
        periods.append((pulse, solution[1] + 2 * solution[2] * nearest))
    if residual > SETTLED_PS * 1e-12:
        raise BenchError(f"{tag}: ring edges not settled around the pulses, residual {residual * 1e12:.2f} ps")
    return np.array(offsets), np.array(shifts), np.array(periods), warm, residual


def aimed_edges(warm, periods, offsets, shifts, crossing, delay, start):
    """Reference edges whose pulses land within FINE_SPAN of a period of the crossing.

    Until its first pulse the second run repeats the first one, so the first aim is taken from the
    first run's warm-up edges. Each later aim follows the ring by its local period from the first run
    and by the shift that the first run's curve predicts for the pulse before it.
    """
    golden = (5 ** 0.5 - 1) / 2
    order = np.argsort(offsets)
    curve_x, curve_y = offsets[order], shifts[order]
    warm_period = np.mean(np.diff(warm))
    target = warm[-1]
    edges = []
    for index in range(FINE_PULSES):
        aim = crossing + FINE_SPAN * warm_period * (2 * ((golden * index) % 1.0) - 1)
        while target - aim - delay < start:
            target += warm_period
        pad = target - aim - delay
        edges.append(pad)
        local = np.interp(target, periods[:, 0], periods[:, 1])
        target += SLOT_CYCLES * local - np.interp(aim, curve_x, curve_y)
    return edges


def phase_response(code, nsel, period, tag):
    """Shift of single pulses against their lateness, over the whole cycle and near the operating point.

    A first run places pulse k at frac(g * k * (k + 1) / 2) of a cycle of the nominal edge train, with
    g the golden ratio. Both these positions and their increments are spread evenly over the cycle,
    so the pulses cover it whether a pulse leaves the ring's phase alone or resets it. A second run
    aims its pulses within FINE_SPAN of a period of the crossing that the first run found, so that the
    slope there rests on many points.
    """
    golden = (5 ** 0.5 - 1) / 2
    first = KICK + WARM_UP
    coarse = [first + (k * SLOT_CYCLES + (golden * k * (k + 1) / 2) % 1.0) * period for k in range(PHASES)]
    stop = first + (PHASES * SLOT_CYCLES + 1) * period
    ring_edges, pulses = pulse_run(code, nsel, period, tag, "coarse", coarse, stop)
    offsets, shifts, periods, warm, residual = pulse_effects(ring_edges, pulses, period, tag)
    local_period = np.mean(np.diff(warm))
    crossing, _ = operating_slope(offsets, shifts, local_period)
    delay = float(np.mean(pulses - np.array(coarse)))

    fine = aimed_edges(warm, periods, offsets, shifts, crossing, delay, first)
    stop = fine[-1] + (SLOT_CYCLES + 1) * period
    ring_edges, pulses = pulse_run(code, nsel, period, tag, "fine", fine, stop)
    fine_offsets, fine_shifts, _, _, fine_residual = pulse_effects(ring_edges, pulses, period, tag)
    landed = np.sum(np.abs(fine_offsets - crossing) <= 1.5 * FINE_SPAN * local_period)
    if landed < FINE_PULSES * 2 // 3:
        raise BenchError(f"{tag}: only {landed} of {FINE_PULSES} aimed pulses landed near the operating point")
    offsets = np.concatenate([offsets, fine_offsets])
    shifts = np.concatenate([shifts, fine_shifts])
    order = np.argsort(offsets)
    return offsets[order], shifts[order], local_period, max(residual, fine_residual)


def operating_slope(offsets, shifts, period):
    try:
        return measure.operating_slope(offsets, shifts, period)
    except MeasurementError as error:
        raise BenchError(str(error)) from None


def least_slope(offsets, shifts, period, crossing):
    """Least slope of straight lines through the points within 2 % of a period of each point near the crossing.

    A flat zone around the operating point shows as a slope near zero on one of these short lines.
    """
    slopes = []
    for centre in offsets[np.abs(offsets - crossing) <= FLAT_SPAN * period]:
        near = np.abs(offsets - centre) <= FLAT_WINDOW * period
        if np.sum(near) >= 3 and np.ptp(offsets[near]) >= FLAT_WINDOW * period:
            slopes.append(np.polyfit(offsets[near], shifts[near], 1)[0])
    if len(slopes) < 5:
        raise BenchError(f"only {len(slopes)} short lines fit near the operating point")
    return min(slopes)


def main():
    os.makedirs(WORKDIR, exist_ok=True)
    cases = [("n10", 1.0e9, 1, ""), ("n8", 0.8e9, 0, "_n8")]
    bands, _ = band_search([frequency for _, frequency, _, _ in cases])
    rows = []
    for tag, target, nsel, suffix in cases:
        code, frequency = bands[target]
        offsets, shifts, period, residual = phase_response(code, nsel, 1.0 / frequency, tag)
        crossing, slope = operating_slope(offsets, shifts, period)
        flattest = least_slope(offsets, shifts, period, crossing)
        print(f"{tag}: band {code}, {frequency / 1e9:.4f} GHz free-running, period at the pulses "
              f"{period * 1e12:.1f} ps, fit residual {residual * 1e12:.2f} ps, "
              f"{np.sum(np.abs(offsets - crossing) <= 0.1 * period)} points within 10 % of the crossing",
              file=sys.stderr)
        print(f"beta{suffix} = {slope:.4f}")
        print(f"prc_least_slope{suffix} = {flattest:.4f}")
        print(f"prc_lateness{suffix}_ps = {crossing * 1e12:.2f}")
        if not suffix:
            print(f"prc_max_advance_ps = {max(shifts.max(), 0.0) * 1e12:.2f}")
            print(f"prc_max_delay_ps = {max(-shifts.min(), 0.0) * 1e12:.2f}")
        for offset, shift in zip(offsets, shifts):
            rows.append(f"{tag},{code},{1 / period:.6e},{offset * 1e12:.3f},{shift * 1e12:.3f}")
    with open(os.path.join(WORKDIR, "prc.csv"), "w") as handle:
        handle.write("case,band,ring_hz,lateness_ps,shift_ps\n" + "\n".join(rows) + "\n")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"prc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
