import os
import sys

import numpy as np

from prc import (VDD, BenchError, band_sources, cpu_seconds, crossings, pad_source, read_table,
                 ring_with_loads, run_deck, supplies)

REFERENCE_PERIOD = 10e-9
EDGES = [1e-9, 11e-9]
# the ring free-runs in the middle of its bank; only the switch gate it presents matters here
BAND = 32
CASES = [("n10", 1, 1.0e-9), ("n8", 0, 1.25e-9)]


def main():
    os.makedirs(os.environ.get("SIGNOFF_DIR", "."), exist_ok=True)
    stop = EDGES[-1] + 2.5e-9
    body = supplies()
    names = [name for name, _, _ in CASES] + ["off"]
    for name in names:
        nsel = dict((case, select) for case, select, _ in CASES).get(name, 1)
        enable = 0.0 if name == "off" else VDD
        body += f"vsupply_{name} supply_{name} 0 {VDD}\n"
        body += f"venable_{name} enable_{name} 0 {enable}\nvnsel_{name} nsel_{name} 0 {VDD * nsel}\n"
        body += band_sources(name, BAND)
        body += ring_with_loads(name, f"enable_{name}", f"nsel_{name}", full_loads=True, supply=f"supply_{name}")
        body += pad_source(name, f"ref_{name}", EDGES, stop)
    vectors = " ".join(f"v(ref_{name}) v(inj_{name}) v(refd_{name}) i(vsupply_{name})" for name in names)
    run_deck("injpulse", body, f"tran 10p {stop:.4g} 0 10p\nwrdata injpulse.txt {vectors}")
    table = read_table("injpulse.txt")
    time_axis = table["time"]
    figures = {}
    for name, _, period in CASES:
        ref_rise = crossings(time_axis, table[f"v(ref_{name})"], VDD / 2)
        inj_rise = crossings(time_axis, table[f"v(inj_{name})"], VDD / 2)
        inj_fall = crossings(time_axis, table[f"v(inj_{name})"], VDD / 2, rising=False)
        refd_rise = crossings(time_axis, table[f"v(refd_{name})"], VDD / 2)
        if not (len(ref_rise) == len(inj_rise) == len(inj_fall) == len(refd_rise) == len(EDGES)):
            raise BenchError(f"{name}: expected {len(EDGES)} edges on ref, inj and refd, found "
                             f"{len(ref_rise)}, {len(inj_rise)}/{len(inj_fall)}, {len(refd_rise)}")
        width = inj_fall[-1] - inj_rise[-1]
        if not 0 < width < period:
            raise BenchError(f"{name}: pulse width {width * 1e12:.1f} ps is not a pulse")
        window = (time_axis >= ref_rise[-2] - 0.5e-9) & (time_axis < ref_rise[-1] - 0.5e-9)
        current = -np.trapezoid(table[f"i(vsupply_{name})"][window], time_axis[window])
        span = time_axis[window][-1] - time_axis[window][0]
        if abs(span - REFERENCE_PERIOD) > 0.05e-9:
            raise BenchError(f"{name}: power window is {span * 1e9:.3f} ns, not one reference period")
        figures[name] = dict(width=width / period, inj=inj_rise[-1] - ref_rise[-1],
                             refd=refd_rise[-1] - ref_rise[-1], power=current / span * VDD)
    peak = np.max(table["v(inj_off)"][time_axis > 0.5e-9])
    if peak > 0.1 * VDD:
        raise BenchError(f"inj reaches {peak:.3f} V with inj_en = 0")
    print(f"width_over_t = {figures['n10']['width']:.4f}")
    print(f"width_over_t_n8 = {figures['n8']['width']:.4f}")
    print(f"inj_delay_ps = {figures['n10']['inj'] * 1e12:.2f}")
    print(f"refd_delay_ps = {figures['n10']['refd'] * 1e12:.2f}")
    print(f"injpulse_power_uw = {figures['n10']['power'] * 1e6:.2f}")
    print(f"n8: inj delay {figures['n8']['inj'] * 1e12:.1f} ps, refd delay {figures['n8']['refd'] * 1e12:.1f} ps, "
          f"power {figures['n8']['power'] * 1e6:.1f} uW; inj stays below {peak * 1e3:.1f} mV with inj_en = 0; "
          f"cpu {cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"injpulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
