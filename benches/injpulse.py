import os
import sys

import numpy as np

from prc import (VDD, BenchError, band_search, band_sources, cpu_seconds, crossings, pad_source, read_table,
                 ring_with_loads, run_deck, supplies)

REFERENCE_PERIOD = 10e-9
EDGES = [1e-9, 11e-9]
CASES = [("n10", 1, 1.0e9, ""), ("n8", 0, 0.8e9, "_n8")]


def main():
    os.makedirs(os.environ.get("SIGNOFF_DIR", "."), exist_ok=True)
    bands, _ = band_search([frequency for _, _, frequency, _ in CASES])
    stop = EDGES[-1] + 2.5e-9
    body = supplies()
    rings = [(name, nsel, bands[frequency][0], VDD) for name, nsel, frequency, _ in CASES]
    rings.append(("off", 1, bands[CASES[0][2]][0], 0.0))
    for name, nsel, code, enable in rings:
        body += f"vsupply_{name} supply_{name} 0 {VDD}\n"
        body += f"venable_{name} enable_{name} 0 {enable}\nvnsel_{name} nsel_{name} 0 {VDD * nsel}\n"
        body += band_sources(name, code)
        body += ring_with_loads(name, f"enable_{name}", f"nsel_{name}", full_loads=True, supply=f"supply_{name}")
        body += pad_source(name, f"ref_{name}", EDGES, stop)
    vectors = " ".join(f"v(ref_{name}) v(inj_{name}) v(refd_{name}) v(div_{name}) i(vsupply_{name}) i(vsense_{name})"
                       for name, _, _, _ in rings)
    run_deck("injpulse", body, f"tran 10p {stop:.4g} 0 10p\nwrdata injpulse.txt {vectors}")
    table = read_table("injpulse.txt")
    time_axis = table["time"]
    figures = {}
    for name, _, frequency, suffix in CASES:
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

    for name, values in figures.items():
        suffix = values["suffix"]
        print(f"width_over_t{suffix} = {values['width'] / values['period']:.4f}")
        print(f"inj_delay{suffix}_ps = {values['inj'] * 1e12:.2f}")
        print(f"refd_delay{suffix}_ps = {values['refd'] * 1e12:.2f}")
        print(f"injpulse_power{suffix}_uw = {values['power'] * 1e6:.2f}")
        print(f"{name}: band {bands[dict((n, f) for n, _, f, _ in CASES)[name]][0]}, ring period "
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
