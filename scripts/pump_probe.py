"""Charge of each steering side and the steering pulse widths in the cycles of the pfdcp bench's offset sweep."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

OFFSETS_PS = (-20, -10, -5, 0, 5, 10, 20)
FIRST_CYCLE = 10.5e-9
PERIOD = 10e-9

PUMP = "xcp vdd_measured 0 up upb dn dnb ibias ftl_en 0 vpreset vctrl cp"
SWITCH = re.compile(r"^xsteer_down vctrl ", re.M)
NODES = ("v(refd)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vvctrl)", "i(vvctrl_dn)",
         "v(xcp.steer_source)", "v(xcp.steer_sink)", "v(xcp.dump)")


class ProbeError(Exception):
    pass


def split_deck(deck, cells, data_path, max_step="5p"):
    """The bench deck with the down switch's vctrl on its own 0.9 V source and only the offset sweep run."""
    if deck.count(PUMP) != 1:
        raise ProbeError("the pump instance of the pfdcp bench is not in the deck")
    found = re.search(r"^\.subckt cp .*?^\.ends", cells, re.S | re.M | re.I)
    if not found:
        raise ProbeError("no cp subcircuit in the cells")
    pump = found.group(0)
    if len(SWITCH.findall(pump)) != 1:
        raise ProbeError("the down switch to vctrl is not in the cp subcircuit")
    pump = pump.replace(".subckt cp ", ".subckt cp_split vctrl_dn ", 1)
    pump = SWITCH.sub("xsteer_down vctrl_dn ", pump)
    head, _, rest = deck.partition(".control")
    _, _, tail = rest.partition(".endc")
    if not tail:
        raise ProbeError("the deck has no control block")
    head = head.replace(PUMP, PUMP.replace("xcp ", "xcp vctrl_dn ").replace(" cp", " cp_split")
                        + "\nvvctrl_dn vctrl_dn 0 0.9")
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                         f"tran 1p 81n 0 {max_step}", f"wrdata {data_path} {' '.join(NODES)}", ".endc"])
    return head + pump + "\n" + control + tail


def read_columns(text):
    lines = text.splitlines()
    if len(lines) < 3:
        raise ProbeError("no data rows")
    names = lines[0].split()
    missing = [name for name in ("time",) + NODES if name not in names]
    if missing:
        raise ProbeError(f"missing columns: {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ProbeError(f"unreadable data row: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ProbeError("data rows do not match the header")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, rising, start, stop):
    above = wave >= level
    steps = np.where(above[1:] & ~above[:-1])[0] if rising else np.where(~above[1:] & above[:-1])[0]
    for index in steps:
        moment = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
        if start <= moment < stop:
            return moment
    raise ProbeError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V from {start * 1e9:.1f} ns")


def cycle(columns, start, supply):
    """Charges into vctrl in fC and widths in ps of the two switches that steer into vctrl."""
    time = columns["time"]
    stop = start + PERIOD
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ProbeError(f"no time points from {start * 1e9:.1f} ns")
    figures = dict(charge_up_fc=np.trapezoid(columns["i(vvctrl)"][inside], time[inside]) * 1e15,
                   charge_dn_fc=np.trapezoid(columns["i(vvctrl_dn)"][inside], time[inside]) * 1e15)
    half = supply / 2
    upb_fall = crossing(time, columns["v(upb)"], half, False, start, stop)
    upb_rise = crossing(time, columns["v(upb)"], half, True, upb_fall, stop)
    dn_rise = crossing(time, columns["v(dn)"], half, True, start, stop)
    dn_fall = crossing(time, columns["v(dn)"], half, False, dn_rise, stop)
    figures.update(upb_width_ps=(upb_rise - upb_fall) * 1e12, dn_width_ps=(dn_fall - dn_rise) * 1e12,
                   upb_end_ps=(upb_rise - start) * 1e12, dn_end_ps=(dn_fall - start) * 1e12)
    return figures


def sweep(columns):
    supply = float(np.max(columns["v(refd)"]))
    if supply <= 0:
        raise ProbeError("refd never rises")
    return [dict(offset_ps=offset, **cycle(columns, FIRST_CYCLE + index * PERIOD, supply))
            for index, offset in enumerate(OFFSETS_PS)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the probe deck beside a pfdcp run.sp")
    deck.add_argument("run", type=Path, help="run.sp of a signoff sim run of the pfdcp bench")
    deck.add_argument("--cells", type=Path, help="cells.spice to split, by default the one beside run.sp")
    deck.add_argument("--max-step", default="5p")
    read = commands.add_parser("read", help="print the sweep from the probe's data file")
    read.add_argument("data", type=Path)
    args = parser.parse_args(argv)

    if args.command == "deck":
        cells = args.cells or args.run.with_name("cells.spice")
        data = args.run.with_name("probe.data").resolve()
        text = split_deck(args.run.read_text(), cells.read_text(), data, args.max_step)
        args.run.with_name("probe.sp").write_text(text)
        print(args.run.with_name("probe.sp"))
        return 0

    rows = sweep(read_columns(args.data.read_text()))
    print("offset (ps) | up charge (fC) | down charge (fC) | net (fC) | upb width (ps) | dn width (ps) | upb end (ps) | dn end (ps)")
    for row in rows:
        print(f"{row['offset_ps']} | {row['charge_up_fc']:.4f} | {row['charge_dn_fc']:.4f} | "
              f"{row['charge_up_fc'] + row['charge_dn_fc']:.4f} | {row['upb_width_ps']:.1f} | {row['dn_width_ps']:.1f} | "
              f"{row['upb_end_ps']:.1f} | {row['dn_end_ps']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, OSError) as error:
        print(f"pump_probe: {error}", file=sys.stderr)
        sys.exit(1)
