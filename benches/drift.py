#!/usr/bin/env python3
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
from ring import BenchError  # noqa: E402
from ammolite import memo  # noqa: E402

FREF = 100e6
WINDOW_CYCLES = 512
PRESCALE = 32
START_CODE = 32
COARSE_STEP = 4
COARSE_DISTANCE = 8
WINDOW_LIMIT = 64
STATE_LIMIT = 200000
THRESHOLDS = {8: (126, 130), 10: (158, 162)}
VCTRL_LOW, VCTRL_HIGH = ring.VCTRL_LOW, ring.VCTRL_HIGH
HEADROOM = 1.15       # first guess of the fastest frequency a run must resolve
SLOWEST = 0.6         # shortest window holds eleven edges down to this share of the guess
RERUNS = 3
RUNS_AT_ONCE = 2

# temperature (C) and supply (V)
CONDITIONS = {
    "cold_low": (-40.0, 1.71),
    "cold_high": (-40.0, 1.89),
    "hot_low": (125.0, 1.71),
    "hot_high": (125.0, 1.89),
}

# the two directions of review case S1, held by row ring_drift_s1
S1 = (("cold_high", "hot_low"), ("hot_low", "cold_high"))
GROUPS = ("s1", "temperature", "supply", "other_diagonal")

COARSE, FINE, UNDO = "coarse", "fine", "undo"


def count_of(frequency):
    """Exact prescaled count of one search window; the counter reads its floor or its ceiling."""
    return frequency * WINDOW_CYCLES / (FREF * PRESCALE)


def decide(code, mode, previous, count, target, low, high):
    """One window of the sequencer's search. previous is None or (above, coarse, count, code).
    Returns ("end", code or None for a failed search) or ("next", code, mode, previous)."""
    exact = count == target
    above = count > target
    distance = abs(count - target)
    in_search = low <= count <= high
    reversal = previous is not None and above != previous[0]
    at_end = code == 63 if above else code == 0
    coarse = mode == COARSE and distance > COARSE_DISTANCE
    step = COARSE_STEP if coarse else 1

    if exact or (mode != UNDO and in_search):
        return ("end", code)
    if reversal and not previous[1]:
        return ("end", previous[3] if abs(previous[2] - target) < distance else code)
    if reversal:
        return ("next", (code + (1 if above else -1)) % 64, UNDO, (above, False, count, code))
    if at_end:
        return ("end", code if in_search else None)
    if not coarse and mode == COARSE:
        mode = FINE
    stepped = min(code + step, 63) if above else max(code - step, 0)
    return ("next", stepped, mode, (above, coarse, count, code))


def search_ends(reading, n):
    """Every code that the search can end on when each window reads the floor or the ceiling of its count.
    reading(code) gives the exact count of a band; None in the result is a failed search."""
    target = 16 * n
    low, high = THRESHOLDS[n]
    ends = set()
    seen = set()
    pending = [(0, START_CODE, COARSE, None)]
    while pending:
        state = pending.pop()
        if state in seen:
            continue
        seen.add(state)
        if len(seen) > STATE_LIMIT:
            raise BenchError(f"the search at N = {n} branches into more than {STATE_LIMIT} states")
        window, code, mode, previous = state
        if window == WINDOW_LIMIT:
            raise BenchError(f"the search at N = {n} did not end within {WINDOW_LIMIT} windows")
        exact = reading(code)
        if not (isinstance(exact, (int, float)) and math.isfinite(exact) and exact >= 0):
            raise BenchError(f"band {code} has no count ({exact!r})")
        for count in {math.floor(exact), math.ceil(exact)}:
            outcome = decide(code, mode, previous, count, target, low, high)
            if outcome[0] == "end":
                ends.add(outcome[1])
            else:
                pending.append((window + 1,) + outcome[1:])
    return ends


def margin(target, ends):
    """Distance of target inside the range of two band ends, in % of target; negative outside."""
    values = list(ends)
    if len(values) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise BenchError(f"band ends {values!r} are not two frequencies")
    low, high = min(values), max(values)
    return min(target - low, high - target) / target * 100


def drift(first, middle, second):
    """Total, temperature and supply drift in % from the band's frequencies at the first condition, at the
    second temperature with the first supply, and at the second condition."""
    for value in (first, middle, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"drift needs three frequencies, got {value!r}")
    return (second / first - 1) * 100, (middle / first - 1) * 100, (second / middle - 1) * 100


def worst(cases):
    """The case with the least margin, as (name, margin)."""
    if not cases:
        raise BenchError("no case to judge")
    return min(cases.items(), key=lambda item: item[1])


def pairs():
    """Every search condition with each of the three others, where its band is held."""
    return [(search, run) for search in CONDITIONS for run in CONDITIONS if run != search]


def group(search, run):
    """s1 for the pairs of row ring_drift_s1; otherwise temperature where the supply is held, supply where the
    temperature is held, and other_diagonal."""
    if (search, run) in S1:
        return "s1"
    (search_temperature, search_vdd), (run_temperature, run_vdd) = CONDITIONS[search], CONDITIONS[run]
    if search_vdd == run_vdd:
        return "temperature"
    if search_temperature == run_temperature:
        return "supply"
    return "other_diagonal"


def middle(search, run):
    """The condition at the run's temperature and the search's supply."""
    wanted = (CONDITIONS[run][0], CONDITIONS[search][1])
    return next(name for name, condition in CONDITIONS.items() if condition == wanted)


def group_margins(margins):
    """Least margin of each group of pairs, and of every pair, from {(search, run, n): margin}."""
    figures = {}
    for name in GROUPS:
        figures[f"{name}_margin_pct"] = worst({key: value for key, value in margins.items()
                                               if group(*key[:2]) == name})[1]
    figures["hold_margin_pct"] = worst(margins)[1]
    return figures


def parse(text, tag, fields):
    """Numbers of the one line starting with tag."""
    found = re.findall(rf"(?m)^{tag} (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one '{tag}' line, found {len(found)}")
    words = found[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"garbled '{tag}' line: {found[0]!r}") from None
    if len(values) != fields or not all(math.isfinite(v) for v in values):
        raise BenchError(f"garbled '{tag}' line: {found[0]!r}")
    return values


def circuit(env, condition, solver):
    """The ring bench's circuit, with its bias block, at a condition."""
    temperature, vdd = CONDITIONS[condition]
    lines = ring.circuit(dict(env, vdd=vdd), 0.0, solver)
    # the header sets the corner's temperature; a later .temp takes over
    lines += [".save v(vpreset) i(vsense)", f".temp {temperature:g}"]
    return lines


class Bench:
    def __init__(self, env, ratios=tuple(THRESHOLDS)):
        self.env = env
        self.ratios = tuple(ratios)
        self.points = {}
        self.bias = {}
        self.log = []
        self.cpu = 0.0
        self.runs = 0
        self.counting = threading.Lock()

    def simulate(self, name, control, condition):
        # the operating point of some bands needs the other solver, so both are tried before the run fails
        for solver in ("sparse", "klu"):
            try:
                output, seconds = ring.simulate(self.env, name, circuit(self.env, condition, solver), control,
                                                remember=True)
            except BenchError as error:
                failure = error
                continue
            with self.counting:
                self.cpu += seconds
                self.runs += 1
            return output
        raise BenchError(f"{failure}, with either solver")

    def operating_point(self, condition):
        control = ["op", "let vp = v(vpreset)", "let ib = i(vsense)", "echo drift_bias $&vp $&ib"]
        preset, current = parse(self.simulate(f"drift_op_{condition}", control, condition), "drift_bias", 2)
        if not 5e-6 < current < 60e-6:
            raise BenchError(f"the bias block gives {current * 1e6:.2f} uA to the ring at {condition}")
        self.bias[condition] = (preset, current)
        return preset

    def frequency(self, condition, code, vctrl, guess):
        """Frequency and ring supply current of a band, rerun until the window holds the ring and the step
        is 56 to a cycle of the frequency measured."""
        key = (condition, code, round(vctrl, 6))
        if key in self.points:
            return self.points[key]
        vdd = CONDITIONS[condition][1]
        reference = guess * HEADROOM
        for _ in range(RERUNS):
            control = [f"let code = {code}"] + ring.measurement(vdd, reference, SLOWEST, vctrl)
            control.append("echo drift_point $&f $&iring")
            # vctrl to the microvolt, because the presets of two conditions can share their first four digits
            name = f"drift_{condition}_{code}_{vctrl:.6f}".replace(".", "p")
            f, current = parse(self.simulate(name, control, condition), "drift_point", 2)
            if f == ring.STOPPED:
                raise BenchError(f"the ring stopped in band {code} at {condition}, vctrl {vctrl:.3f} V")
            if f < 0:
                reference *= SLOWEST
            elif f > reference:
                reference = f * 1.02
            else:
                self.points[key] = (f, -current)
                self.log.append(f"{condition} band {code} vctrl {vctrl:.4f} V: {f / 1e6:.2f} MHz")
                return self.points[key]
        raise BenchError(f"band {code} at {condition} was not resolved in {RERUNS} runs")

    def guess(self, condition, code, vctrl, otherwise):
        """The frequency of the nearest band measured at the same condition and vctrl."""
        known = [(abs(other - code), f) for (where, other, v), (f, _) in list(self.points.items())
                 if where == condition and v == round(vctrl, 6)]
        return min(known)[1] if known else otherwise

    def search(self, condition):
        """Bands that the logic's search can end on at a condition, at the bias block's preset vctrl."""
        preset = self.operating_point(condition)
        chosen = {}
        for n in self.ratios:
            def reading(code):
                guess = self.guess(condition, code, preset, n * FREF)
                return count_of(self.frequency(condition, code, preset, guess)[0])

            ends = search_ends(reading, n)
            if None in ends or not ends:
                raise BenchError(f"the search at {condition} ends in failure at N = {n}")
            chosen[n] = sorted(ends)
        return preset, chosen


@dataclass
class Case:
    """The band of a search that leaves the least margin where it is held, with its ends there and its change
    at the search's preset vctrl."""
    search: str
    run: str
    n: int
    band: int
    margin: float
    low: float
    high: float
    drift: float


class Analysis:
    def __init__(self, bench, searched, cases, read_back):
        self.bench = bench
        self.searched = searched
        self.cases = cases
        self.read_back = read_back
        self.worst = min(cases.values(), key=lambda case: case.margin)

    def frequency(self, condition, code, vctrl):
        return self.bench.points[(condition, code, round(vctrl, 6))][0]


def analyse(env, ratios=tuple(THRESHOLDS), at_once=RUNS_AT_ONCE):
    """Searches at every condition, each band that a search can end on held at the three other conditions, at
    each N of ratios; the cases by (search, run, n) and the worst of them."""
    bench = Bench(env, ratios)
    before = len(memo.remembered)
    with ThreadPoolExecutor(at_once) as pool:
        searched = dict(zip(CONDITIONS, pool.map(bench.search, CONDITIONS)))

    # the band at the search's vctrl at each other condition, then its ends there, each run guessed from the
    # last so that few runs are repeated
    for stage in ("drift", "ends"):
        jobs = []
        for search, run in pairs():
            preset, chosen = searched[search]
            for codes in chosen.values():
                for code in codes:
                    if stage == "drift":
                        jobs.append((run, code, preset, bench.points[(search, code, round(preset, 6))][0]))
                    else:
                        guess = bench.points[(run, code, round(preset, 6))][0]
                        jobs += [(run, code, VCTRL_LOW, guess), (run, code, VCTRL_HIGH, guess)]
        # one run a point, so that no two runs write the same deck. Every guess comes from an earlier stage, so
        # the decks do not depend on which run ends first, and another bench's analysis reads them back.
        jobs = list({(run, code, round(vctrl, 6)): (run, code, vctrl, guess)
                     for run, code, vctrl, guess in jobs}.values())
        with ThreadPoolExecutor(at_once) as pool:
            list(pool.map(lambda job: bench.frequency(*job), jobs))

    cases = {}
    for search, run in pairs():
        preset, chosen = searched[search]
        for n, codes in chosen.items():
            margins = {code: margin(n * FREF, [bench.points[(run, code, v)][0] for v in (VCTRL_LOW, VCTRL_HIGH)])
                       for code in codes}
            code, least = worst(margins)
            low, high = (bench.points[(run, code, v)][0] for v in (VCTRL_LOW, VCTRL_HIGH))
            first, second = (bench.points[(c, code, round(preset, 6))][0] for c in (search, run))
            cases[(search, run, n)] = Case(search, run, n, code, least, low, high, (second / first - 1) * 100)
    return Analysis(bench, searched, cases, len(memo.remembered) - before)


def figures_of(analysis):
    figures = group_margins({key: case.margin for key, case in analysis.cases.items()})
    for (search, run, n), case in analysis.cases.items():
        name = f"{search}_to_{run}_{n * 100}"
        figures[f"margin_{name}_pct"] = case.margin
        figures[f"band_{name}"] = case.band
        figures[f"low_{name}_mhz"] = case.low / 1e6
        figures[f"high_{name}_mhz"] = case.high / 1e6
        figures[f"drift_{name}_pct"] = case.drift
        # the diagonals split into a part at the search's supply and a part at the run's temperature
        if group(search, run) in ("s1", "other_diagonal"):
            preset = analysis.searched[search][0]
            split = drift(*(analysis.frequency(condition, case.band, preset)
                            for condition in (search, middle(search, run), run)))
            figures[f"drift_{name}_temperature_pct"] = split[1]
            figures[f"drift_{name}_supply_pct"] = split[2]
    for search, (_, chosen) in analysis.searched.items():
        for n, codes in chosen.items():
            figures[f"bands_possible_{search}_{n * 100}"] = len(codes)

    case = analysis.worst
    figures["worst_n"] = case.n
    figures["worst_band"] = case.band
    figures["worst_search_temp_c"], figures["worst_search_vdd_v"] = CONDITIONS[case.search]
    figures["worst_run_temp_c"], figures["worst_run_vdd_v"] = CONDITIONS[case.run]
    for condition, (preset, current) in analysis.bench.bias.items():
        figures[f"vpreset_{condition}_v"] = preset
        figures[f"ibias_ring_{condition}_ua"] = current * 1e6
    figures["runs"] = analysis.bench.runs
    figures["runs_read_back"] = analysis.read_back
    figures["cpu_s"] = analysis.bench.cpu
    return figures


def main():
    analysis = analyse(ring.environment())
    for line in analysis.bench.log:
        print(line, file=sys.stderr)
    for search, (_, chosen) in analysis.searched.items():
        for n, codes in chosen.items():
            print(f"N = {n}: the search at {search} can end on bands {codes}", file=sys.stderr)
    case = analysis.worst
    print(f"least margin: band {case.band} at N = {case.n}, searched at {case.search} and held at {case.run}, "
          f"{case.low / 1e6:.1f} to {case.high / 1e6:.1f} MHz", file=sys.stderr)
    ring.report(figures_of(analysis))


if __name__ == "__main__":
    ring.entry(main, "drift")
