import os
import sys

import numpy as np

from prc import (VDD, BenchError, band_search, band_sources, cpu_seconds, crossings, pad_source, read_table,
                 ring_with_loads, run_deck, supplies)

REFERENCE_PERIOD = 10e-9
EDGES = [1e-9, 11e-9]
CASES = [("n10", 1, 1.0e9, ""), ("n8", 0, 0.8e9, "_n8")]
FINE_RANGE = 0.08
ENDS = ("low", "high")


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


def main():
    os.makedirs(os.environ.get("SIGNOFF_DIR", "."), exist_ok=True)
    targets = [frequency * scale for _, _, frequency, _ in CASES for scale in (1, 1 + FINE_RANGE / 2, 1 - FINE_RANGE / 2)]
    bands, measured = band_search(targets)
    stop = EDGES[-1] + 2.5e-9
    body = supplies()
    rings = [(name, nsel, bands[frequency][0], VDD, True) for name, nsel, frequency, _ in CASES]
    ends = {}
    for name, nsel, frequency, _ in CASES:
        for end, code in zip(ENDS, end_bands(measured, frequency)):
            ends[f"{name}_{end}"] = (name, end, code, frequency)
            rings.append((f"{name}_{end}", nsel, code, VDD, False))
    rings.append(("off", 1, bands[CASES[0][2]][0], 0.0, False))
    # the end bands carry the tap loads as gates, as in the prc bench, to keep the deck small
    for name, nsel, code, enable, full_loads in rings:
        body += f"vsupply_{name} supply_{name} 0 {VDD}\n"
        body += f"venable_{name} enable_{name} 0 {enable}\nvnsel_{name} nsel_{name} 0 {VDD * nsel}\n"
        body += band_sources(name, code)
        body += ring_with_loads(name, f"enable_{name}", f"nsel_{name}", full_loads=full_loads, supply=f"supply_{name}")
        body += pad_source(name, f"ref_{name}", EDGES, stop)
    vectors = " ".join(f"v(ref_{name}) v(inj_{name}) v(refd_{name}) v(div_{name}) i(vsupply_{name}) i(vsense_{name})"
                       for name, _, _, _, _ in rings)
    run_deck("injpulse", body, f"tran 10p {stop:.4g} 0 10p\nwrdata injpulse.txt {vectors}")
    table = read_table("injpulse.txt")
    time_axis = table["time"]
    figures = {}
    cases = [(name, frequency, suffix) for name, _, frequency, suffix in CASES]
    cases += [(ring, frequency, f"{'' if name == 'n10' else '_n8'}_{end}") for ring, (name, end, _, frequency) in ends.items()]
    for name, frequency, suffix in cases:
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
        if abs(period * frequency - 1) > 0.1:
            raise BenchError(f"{name}: the ring runs at {1e-9 / period:.3f} GHz, not near {frequency / 1e9:.1f} GHz")

        width = inj_fall[-1] - inj_rise[-1]
        if not 0 < width < period:
            raise BenchError(f"{name}: pulse width {width * 1e12:.1f} ps is not a pulse")
        pulse = (time_axis > inj_rise[-1]) & (time_axis < inj_fall[-1])
        level = np.max(table[f"v(inj_{name})"][pulse])
        window = (time_axis >= ref_rise[-2] - 0.5e-9) & (time_axis < ref_rise[-1] - 0.5e-9)
        current = -np.trapezoid(table[f"i(vsupply_{name})"][window], time_axis[window])
        span = time_axis[window][-1] - time_axis[window][0]
        if abs(span - REFERENCE_PERIOD) > 0.05e-9:
            raise BenchError(f"{name}: power window is {span * 1e9:.3f} ns, not one reference period")
        figures[name] = dict(suffix=suffix, width=width, period=period, nominal=1 / frequency, level=level,
                             inj=inj_rise[-1] - ref_rise[-1], refd=refd_rise[-1] - ref_rise[-1],
                             power=current / span * VDD)
    peak = np.max(table["v(inj_off)"][time_axis > 0.5e-9])
    if peak > 0.1 * VDD:
        raise BenchError(f"inj reaches {peak:.3f} V with inj_en = 0")

    codes = {name: code for name, _, code, _, _ in rings}
    for name, values in figures.items():
        suffix = values["suffix"]
        print(f"width_over_t{suffix} = {values['width'] / values['period']:.4f}")
        if name in ends:
            print(f"{name}: band {codes[name]}, ring period {values['period'] * 1e12:.1f} ps, width "
                  f"{values['width'] * 1e12:.1f} ps", file=sys.stderr)
            continue
        print(f"inj_delay{suffix}_ps = {values['inj'] * 1e12:.2f}")
        print(f"refd_delay{suffix}_ps = {values['refd'] * 1e12:.2f}")
        print(f"injpulse_power{suffix}_uw = {values['power'] * 1e6:.2f}")
        print(f"{name}: band {codes[name]}, ring period "
              f"{values['period'] * 1e12:.1f} ps, width {values['width'] * 1e12:.1f} ps "
              f"({values['width'] / values['nominal']:.4f} of the nominal period), "
              f"inj {values['level']:.3f} V at its peak, {np.mean(table[f'i(vsense_{name})']) * 1e6:.2f} uA from the "
              "bias block into the ring", file=sys.stderr)
    print(f"inj stays below {peak * 1e3:.1f} mV with inj_en = 0; cpu {cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"injpulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
