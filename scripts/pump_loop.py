"""Linear estimate of the tracking loop from the figures that pfdcp bench runs printed."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite.loopgain import Loop, LoopError  # noqa: E402

OFFSETS_PS = (-20, -10, -5, 0, 5, 10, 20)
CURVE = ("charge_m20ps_fc", "charge_m10ps_fc", "charge_m5ps_fc", "charge_0ps_fc", "charge_p5ps_fc",
         "charge_p10ps_fc", "charge_p20ps_fc")
FILTER = ("lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf")
KVCO_HZ_PER_V = (80e6, 180e6)
RATIOS = (8, 10)
FREF = 100e6
BALANCE_SPAN_PS = 10

LINE = re.compile(r"^pfdcp (\S+): (.*)$")


def read_figures(text):
    """Figures of every corner from signoff's one-line summaries, 'pfdcp CORNER: name=value, ...'."""
    corners = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise LoopError(f"{match.group(1)}: figure {item!r} is not a number") from None
        corners[match.group(1)] = figures
    if not corners:
        raise LoopError("no pfdcp summary line found")
    return corners


def charge_slopes(figures):
    """Least and greatest slope of the charge curve within 10 ps of its balance, in coulombs per second."""
    missing = [name for name in CURVE + FILTER if name not in figures]
    if missing:
        raise LoopError(f"missing figures: {', '.join(missing)}")
    charges = [figures[name] for name in CURVE]
    balance = None
    for index in range(len(OFFSETS_PS) - 1):
        low, high = charges[index], charges[index + 1]
        if low <= 0 < high:
            span = OFFSETS_PS[index + 1] - OFFSETS_PS[index]
            balance = OFFSETS_PS[index] - low * span / (high - low)
    if balance is None:
        raise LoopError("the charge does not cross zero with rising offset")
    slopes = []
    for index in range(len(OFFSETS_PS) - 1):
        low, high = OFFSETS_PS[index], OFFSETS_PS[index + 1]
        if high > balance - BALANCE_SPAN_PS and low < balance + BALANCE_SPAN_PS:
            slopes.append((charges[index + 1] - charges[index]) / (high - low) * 1e-3)
    if min(slopes) <= 0:
        raise LoopError("the charge does not rise with offset near its balance")
    return min(slopes), max(slopes)


def corner_cases(name, figures):
    gains = charge_slopes(figures)
    resistance = figures["lpf_r_kohm"] * 1e3
    c1 = figures["lpf_c1_pf"] * 1e-12
    c2 = figures["lpf_c2_pf"] * 1e-12
    cases = []
    for gain in gains:
        for kvco in KVCO_HZ_PER_V:
            for ratio in RATIOS:
                loop = Loop(gain, resistance, c1, c2, kvco, ratio, FREF)
                cases.append(dict(corner=name, gain=gain, kvco=kvco, ratio=ratio, crossover=loop.crossover(),
                                  margin=loop.phase_margin(), bandwidth=loop.bandwidth()))
    return cases


def worst(cases):
    if not cases:
        raise LoopError("no cases")
    widest = max(cases, key=lambda case: case["bandwidth"])
    poorest = min(cases, key=lambda case: case["margin"])
    return widest, poorest


def describe(case):
    return (f"{case['corner']}, N = {case['ratio']}, Kvco {case['kvco'] / 1e6:.0f} MHz/V, "
            f"charge gain {case['gain'] * 1e3:.4f} fC/ps")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="saved output of signoff sim runs of the pfdcp bench")
    args = parser.parse_args(argv)
    corners = {}
    for path in args.logs:
        with open(path) as handle:
            corners.update(read_figures(handle.read()))
    everything = []
    print("corner | bandwidth max (MHz) | margin min (deg) | crossover max (MHz)")
    for name, figures in corners.items():
        cases = corner_cases(name, figures)
        everything += cases
        widest, poorest = worst(cases)
        crossover = max(case["crossover"] for case in cases)
        print(f"{name} | {widest['bandwidth'] / 1e6:.3f} | {poorest['margin']:.1f} | {crossover / 1e6:.3f}")
    widest, poorest = worst(everything)
    print(f"worst bandwidth {widest['bandwidth'] / 1e6:.3f} MHz at {describe(widest)}")
    print(f"worst margin {poorest['margin']:.1f} deg at {describe(poorest)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, OSError) as error:
        print(f"pump_loop: {error}", file=sys.stderr)
        sys.exit(1)
