#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring as ringbench  # noqa: E402
from ring import BenchError  # noqa: E402

LOW_TARGET, HIGH_TARGET = 800e6, 1000e6
FASTEST, SLOWEST = 0, 63
VCTRL_HIGH, VCTRL_LOW = 1.3, 0.5
# the taps' next stages, and the bias block that feeds the ring at each corner; neither is drawn, so the
# configuration of the drawn ring lists only the ring and the bench includes their schematics itself
LOADS = ("cells/div2.spice", "cells/pre32.spice", "cells/outbuf.spice", "cells/bias.spice")
# highest frequency that each point's time step still resolves with 56 steps a cycle, and the
# lowest that its window still counts; a point outside is run again with a window around it
WINDOWS = {"fast": (2.0e9, 0.25), "slow": (1.0e9, 0.2)}


def control(vdd, points):
    lines = []
    for label, code, vctrl, (target, slowest) in points:
        lines += [f"let code = {code}"] + ringbench.measurement(vdd, target, slowest, vctrl)
        lines.append(f"echo drawn_point {label} {code} {vctrl} $&f")
    return lines


def frequencies(text, labels):
    """{label: Hz} from the drawn_point lines, None where the ring ran slower than its window;
    a missing, stopped or unread point fails."""
    found = {}
    for label, code, vctrl, value in re.findall(r"(?m)^drawn_point (\S+) (\S+) (\S+) (\S+)\s*$", text):
        try:
            frequency = float(value)
        except ValueError:
            raise BenchError(f"unreadable frequency {value!r} for {label}") from None
        if frequency == -1:
            found[label] = None
            continue
        if frequency <= 0:
            raise BenchError(f"no oscillation counted in band {code} at vctrl {vctrl} V ({label})")
        found[label] = frequency
    missing = [label for label in labels if label not in found]
    if missing:
        raise BenchError(f"no frequency printed for {', '.join(missing)}")
    return found


def span_margin(fastest, slowest):
    """Lesser margin, in %, by which the fastest band passes 1.0 GHz and the slowest stays under 800 MHz."""
    if fastest <= 0 or slowest <= 0:
        raise BenchError("band frequencies must be positive")
    high = (fastest - HIGH_TARGET) / HIGH_TARGET * 100
    low = (LOW_TARGET - slowest) / LOW_TARGET * 100
    return min(high, low), high, low


def run(env, name, points):
    loads = [Path.cwd() / load for load in LOADS]
    return ringbench.run(env, name, control(env["vdd"], points), solver="sparse", loads=loads, bias="block")


def main():
    env = ringbench.environment()
    points = [("fast", FASTEST, VCTRL_HIGH, WINDOWS["fast"]), ("slow", SLOWEST, VCTRL_LOW, WINDOWS["slow"])]
    text, cpu = run(env, "drawn", points)
    found = frequencies(text, [label for label, *_ in points])

    # a point faster than its step resolves runs again around its frequency, one slower than its
    # window again below it
    again = []
    for label, code, vctrl, (target, slowest) in points:
        if found[label] is None:
            again.append((label, code, vctrl, (slowest * target, 0.2)))
        elif found[label] > target:
            again.append((label, code, vctrl, (1.2 * found[label], 0.6)))
    if again:
        text, seconds = run(env, "drawn_again", again)
        cpu += seconds
        found.update(frequencies(text, [label for label, *_ in again]))
        if None in found.values():
            raise BenchError("a band ran slower than every window")

    margin, high, low = span_margin(found["fast"], found["slow"])
    figures = {
        "span_margin_pct": margin,
        "fastest_ghz": found["fast"] / 1e9,
        "slowest_ghz": found["slow"] / 1e9,
        "high_margin_pct": high,
        "low_margin_pct": low,
        "cpu_s": cpu,
    }
    ringbench.report(figures)


if __name__ == "__main__":
    ringbench.entry(main, "drawn")
