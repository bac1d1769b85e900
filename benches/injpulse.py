import os
import sys

import numpy as np

from prc import (VDD, BenchError, band_sources, cpu_seconds, crossings, free_running_frequencies, pad_source,
                 read_table, ring_with_loads, run_deck, supplies)

REFERENCE_PERIOD = 10e-9
EDGES = [1e-9, 11e-9]
CASES = [("n10", 1, 1.0e9, ""), ("n8", 0, 0.8e9, "_n8")]
FINE_RANGE = 0.08
ENDS = ("low", "high")
# bit weights of the drawn bank in units of bit 2, to place codes between those measured
BIT_WEIGHTS = (0.256, 0.475, 1.0, 2.04, 4.115, 8.255)
FIRST_CODES = (0, 32, 63)
# the first deck's window holds four edges down to this frequency, below band 63 at every corner at vctrl = 0.9 V
SLOWEST = 0.45e9
PULSE_ROUNDS = 2


def end_bands(measured, target, fine_range=FINE_RANGE):
    """Lowest and highest code whose free-running frequency lies within half the fine range of target.

    measured maps codes to Hz, code 0 fastest. Each end needs the two adjacent codes that straddle its
    limit, or the end of the bank where the limit lies beyond it.
    """
    if not measured or not all(isinstance(f, float) and np.isfinite(f) and f > 0 for f in measured.values()):
        raise BenchError("end bands need a frequency at every measured code")
    if 0 not in measured or 63 not in measured:
        raise BenchError("end bands need codes 0 and 63")
    fast, slow = target * (1 + fine_range / 2), target * (1 - fine_range / 2)
    if measured[0] <= fast:
        lowest = 0
    else:
        lowest = next((c for c in sorted(measured) if c - 1 in measured and measured[c - 1] > fast >= measured[c]), None)
    if measured[63] >= slow:
        highest = 63
    else:
        highest = next((c for c in sorted(measured) if c + 1 in measured and measured[c] >= slow > measured[c + 1]), None)
    if lowest is None or highest is None:
        raise BenchError(f"no measured pair of codes straddles {fast / 1e9:.4f} or {slow / 1e9:.4f} GHz")
    if lowest > highest:
        raise BenchError(f"the ring cannot lock at {target / 1e9:.3f} GHz: codes {lowest} to {highest}")
    return lowest, highest


def bank_weight(code):
    return sum(weight for bit, weight in enumerate(BIT_WEIGHTS) if code >> bit & 1)


def code_table(measured):
    """{code: Hz} of every code, the period taken as straight between the nearest measured codes in bank weight."""
    if not all(isinstance(f, float) and np.isfinite(f) and f > 0 for f in measured.values()):
        raise BenchError("code table needs a positive frequency at every measured code")
    if 0 not in measured or 63 not in measured:
        raise BenchError("code table needs codes 0 and 63")
    known = sorted(measured)
    weights = [bank_weight(code) for code in known]
    periods = [1 / measured[code] for code in known]
    if np.any(np.diff(periods) <= 0):
        raise BenchError("measured periods do not rise with the code: "
                         + ", ".join(f"{code} {measured[code] / 1e9:.4f} GHz" for code in known))
    return {code: float(1 / np.interp(bank_weight(code), weights, periods)) for code in range(64)}


def chosen_code(table, target):
    return min(table, key=lambda code: abs(table[code] - target))


def plan(measured):
    """(ring name, nsel, code, case name, end) of every ring that the main deck needs, from the measured codes."""
    table = code_table(measured)
    rings = []
    for name, nsel, frequency, _ in CASES:
        chosen = chosen_code(table, frequency)
        rings.append((name, nsel, chosen, name, None))
        for end, code in zip(ENDS, end_bands(table, frequency)):
            rings.append((f"{name}_{end}", nsel, code, name, end))
    return rings


def pulse_deck(name, nsel, code, enable):
    """One transient of one ring with two reference edges; its waveform table.

    Every ring runs in a deck of its own: seven rings in one deck took 15 s of CPU a ring against 6 s alone.
    """
    stop = EDGES[-1] + 2.5e-9
    body = supplies()
    body += f"vsupply_{name} supply_{name} 0 {VDD}\n"
    body += f"venable_{name} enable_{name} 0 {enable}\nvnsel_{name} nsel_{name} 0 {VDD * nsel}\n"
    body += band_sources(name, code)
    # the tap loads as gates, as in the prc bench: the taps are buffered inside the ring
    body += ring_with_loads(name, f"enable_{name}", f"nsel_{name}", full_loads=False, supply=f"supply_{name}")
    body += pad_source(name, f"ref_{name}", EDGES, stop)
    vectors = f"v(ref_{name}) v(inj_{name}) v(refd_{name}) v(div_{name}) i(vsupply_{name}) i(vsense_{name})"
    deck = f"injpulse_{name}_{code}"
    run_deck(deck, body, f"tran 10p {stop:.4g} 0 10p\nwrdata {deck}.txt {vectors}")
    return read_table(f"{deck}.txt")


def pulse_figures(table, name, code):
    time_axis = table["time"]
    ref_rise = crossings(time_axis, table[f"v(ref_{name})"], VDD / 2)
    inj_rise = crossings(time_axis, table[f"v(inj_{name})"], VDD / 2)
    inj_fall = crossings(time_axis, table[f"v(inj_{name})"], VDD / 2, rising=False)
    refd_rise = crossings(time_axis, table[f"v(refd_{name})"], VDD / 2)
    if not (len(ref_rise) == len(inj_rise) == len(inj_fall) == len(refd_rise) == len(EDGES)):
        raise BenchError(f"{name}: expected {len(EDGES)} edges on ref, inj and refd, found "
                         f"{len(ref_rise)}, {len(inj_rise)}/{len(inj_fall)}, {len(refd_rise)}")

    # ring period between the two pulses, away from both
    ring_edges = crossings(time_axis, table[f"v(div_{name})"], VDD / 2)
    free = ring_edges[(ring_edges > inj_fall[0] + 3e-9) & (ring_edges < ref_rise[-1])]
    if len(free) < 4:
        raise BenchError(f"{name}: the ring has {len(free)} edges between the pulses")
    period = (free[-1] - free[0]) / (len(free) - 1)

    width = inj_fall[-1] - inj_rise[-1]
    if not 0 < width < period:
        raise BenchError(f"{name}: pulse width {width * 1e12:.1f} ps is not a pulse")
    pulse = (time_axis > inj_rise[-1]) & (time_axis < inj_fall[-1])
    window = (time_axis >= ref_rise[-2] - 0.5e-9) & (time_axis < ref_rise[-1] - 0.5e-9)
    current = -np.trapezoid(table[f"i(vsupply_{name})"][window], time_axis[window])
    span = time_axis[window][-1] - time_axis[window][0]
    if abs(span - REFERENCE_PERIOD) > 0.05e-9:
        raise BenchError(f"{name}: power window is {span * 1e9:.3f} ns, not one reference period")
    return dict(code=code, width=width, period=period, level=np.max(table[f"v(inj_{name})"][pulse]),
                inj=inj_rise[-1] - ref_rise[-1], refd=refd_rise[-1] - ref_rise[-1], power=current / span * VDD,
                sense=np.mean(table[f"i(vsense_{name})"]))


def main():
    os.makedirs(os.environ.get("SIGNOFF_DIR", "."), exist_ok=True)

    # codes 0, 32 and 63 free-running, the rest placed between them by bank weight
    measured = {}
    for code in FIRST_CODES:
        measured.update(free_running_frequencies([code], SLOWEST))
    rings = plan(measured)

    # pulse runs, again for the rings whose code moved once their own periods are known
    results, run = {}, 0
    wanted = rings
    while wanted:
        if run == PULSE_ROUNDS:
            raise BenchError("the chosen and end bands still move after "
                             f"{PULSE_ROUNDS} rounds: " + ", ".join(f"{name} {code}" for name, _, code, *_ in wanted))
        for name, nsel, code, *_ in wanted:
            results[name] = pulse_figures(pulse_deck(name, nsel, code, VDD), name, code)
            measured.setdefault(code, 1 / results[name]["period"])
        rings = plan(measured)
        wanted = [ring for ring in rings if results[ring[0]]["code"] != ring[2]]
        run += 1

    # inj held low with inj_en = 0
    table = pulse_deck("off", 1, rings[0][2], 0.0)
    off_peak = np.max(table["v(inj_off)"][table["time"] > 0.5e-9])
    if off_peak > 0.1 * VDD:
        raise BenchError(f"inj reaches {off_peak:.3f} V with inj_en = 0")

    for _, _, frequency, _ in CASES:
        if not measured[63] <= frequency <= measured[0]:
            print(f"note: {frequency / 1e9:.3f} GHz lies outside the bank at the bench's vctrl", file=sys.stderr)
    for name, nsel, code, case, end in rings:
        values = results[name]
        frequency = dict((n, f) for n, _, f, _ in CASES)[case]
        if end is None and abs(values["period"] * frequency - 1) > 0.1:
            raise BenchError(f"{name}: the ring runs at {1e-9 / values['period']:.3f} GHz, not near {frequency / 1e9:.1f} GHz")
        suffix = dict((n, s) for n, _, _, s in CASES)[case] + (f"_{end}" if end else "")
        print(f"width_over_t{suffix} = {values['width'] / values['period']:.4f}")
        if end:
            print(f"{name}: band {code}, ring period {values['period'] * 1e12:.1f} ps, width "
                  f"{values['width'] * 1e12:.1f} ps", file=sys.stderr)
            continue
        print(f"inj_delay{suffix}_ps = {values['inj'] * 1e12:.2f}")
        print(f"refd_delay{suffix}_ps = {values['refd'] * 1e12:.2f}")
        print(f"injpulse_power{suffix}_uw = {values['power'] * 1e6:.2f}")
        print(f"{name}: band {code}, ring period {values['period'] * 1e12:.1f} ps, width {values['width'] * 1e12:.1f} ps "
              f"({values['width'] * frequency:.4f} of the nominal period), inj {values['level']:.3f} V at its peak, "
              f"{values['sense'] * 1e6:.2f} uA from the bias block into the ring", file=sys.stderr)
    print("measured codes: " + ", ".join(f"{code} {measured[code] / 1e9:.4f} GHz" for code in sorted(measured)),
          file=sys.stderr)
    print(f"inj stays below {off_peak * 1e3:.1f} mV with inj_en = 0; {run} rounds of pulse runs; cpu {cpu_seconds():.1f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"injpulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
