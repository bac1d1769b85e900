"""Linearised tracking loop from the fitted values: crossover, phase margin and closed-loop bandwidth."""

import math

import numpy as np
from scipy import optimize

GRID_POINTS = 4000
LOWEST_HZ = 1.0
FINE_RANGE = (0.5, 1.3)
FINE_STEP = 0.1
BALANCE_REACH = 10e-12


class LoopError(RuntimeError):
    pass


def filter_impedance(s, resistance, c1, c2):
    """R in series with C1, C2 in shunt."""
    total = c1 + c2
    return (1 + s * resistance * c1) / (s * total * (1 + s * resistance * c1 * c2 / total))


class Loop:
    """Open loop from the PFD's offset (seconds) to the divided ring edge (seconds).

    With injection off G(s) = g Z(s) Kvco / (N s), where g is the pump's net charge per cycle per second of
    offset and Kvco is in Hz/V. With injection on the ring's lateness x obeys x[k+1] = (1 - beta) x[k] + d[k],
    the drift d of a cycle being Kvco v / (N fref^2), and the PFD sees (1 - beta) x, so
    G(s) = g Z(s) Kvco (1 - beta) / (N fref (exp(s / fref) - 1 + beta)).
    """

    def __init__(self, gain, resistance, c1, c2, kvco, ratio, fref, beta=None):
        values = dict(gain=gain, resistance=resistance, c1=c1, c2=c2, kvco=kvco, ratio=ratio, fref=fref)
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        if beta is not None and not 0 < beta < 1:
            raise LoopError(f"beta must lie between 0 and 1, not {beta!r}")
        self.gain, self.resistance, self.c1, self.c2 = gain, resistance, c1, c2
        self.kvco, self.ratio, self.fref, self.beta = kvco, ratio, fref, beta
        self.highest = fref / 2 if beta is not None else 100 * fref

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        impedance = filter_impedance(s, self.resistance, self.c1, self.c2)
        if self.beta is None:
            return self.gain * impedance * self.kvco / (self.ratio * s)
        keep = 1 - self.beta
        return self.gain * impedance * self.kvco * keep / (self.ratio * self.fref * (np.exp(s / self.fref) - keep))

    def _grid(self):
        frequency = np.logspace(math.log10(LOWEST_HZ), math.log10(self.highest), GRID_POINTS)
        return frequency, self.open_loop(frequency)

    def phase(self, frequency):
        """Unwrapped phase in degrees, taken from the lowest frequency, where it lies within -270 to 90."""
        grid, values = self._grid()
        unwrapped = np.unwrap(np.angle(values))
        unwrapped -= 2 * math.pi * math.floor((unwrapped[0] + 1.5 * math.pi) / (2 * math.pi))
        return float(np.degrees(np.interp(math.log(frequency), np.log(grid), unwrapped)))

    def crossovers(self):
        """Every frequency where the loop gain falls through one."""
        grid, values = self._grid()
        level = np.log(np.abs(values))
        found = []
        for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
            found.append(optimize.brentq(lambda f: math.log(abs(self.open_loop(f))), grid[index], grid[index + 1],
                                         xtol=1e-9 * grid[index]))
        if not found:
            raise LoopError("the loop gain never falls through one")
        return found

    def crossover(self):
        return max(self.crossovers())

    def phase_margin(self):
        """Least margin over every crossover, in degrees."""
        return min(180 + self.phase(frequency) for frequency in self.crossovers())

    def bandwidth(self):
        """Highest frequency at which the closed loop G / (1 + G) is still within 3 dB of its low end."""
        grid, values = self._grid()
        closed = np.abs(values / (1 + values))
        level = closed[0] / math.sqrt(2)
        above = np.nonzero(closed >= level)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise LoopError("the closed loop does not fall by 3 dB within the grid")
        index = above[-1]

        def excess(f):
            value = self.open_loop(f)
            return abs(value / (1 + value)) - level

        return optimize.brentq(excess, grid[index], grid[index + 1], xtol=1e-9 * grid[index])


def worst(cases, key, pick):
    """The case whose `key` is worst: pick 'min' or 'max'."""
    if not cases:
        raise LoopError("no cases to choose from")
    values = [case[key] for case in cases]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise LoopError(f"{key} is not finite in every case")
    if pick == "min":
        return cases[int(np.argmin(values))]
    if pick == "max":
        return cases[int(np.argmax(values))]
    raise LoopError(f"unknown choice {pick}")


def pump_slopes(pump):
    """Slopes of the pump's charge (C per second of offset) on every measured segment within 10 ps of its
    balance."""
    balance = pump.balance()
    slopes = []
    for index in range(len(pump.offsets) - 1):
        low, high = pump.offsets[index], pump.offsets[index + 1]
        if high > balance - BALANCE_REACH and low < balance + BALANCE_REACH:
            slopes.append((pump.charges[index + 1] - pump.charges[index]) / (high - low))
    if not slopes or min(slopes) <= 0:
        raise LoopError("the pump's charge does not rise with offset near its balance")
    return min(slopes), max(slopes)


def steps(tuning, band, fine_range=FINE_RANGE, step=FINE_STEP):
    """Lower end and chord gain (Hz/V) of every step of the fine range."""
    count = round((fine_range[1] - fine_range[0]) / step)
    found = []
    for index in range(count):
        low = round(fine_range[0] + index * step, 9)
        high = round(low + step, 9)
        found.append((low, (tuning.frequency(band, high) - tuning.frequency(band, low)) / (high - low)))
    return found


def chosen_band(parameters, tuning, ratio):
    """The band nearest ratio times fref at vpreset."""
    target = ratio * parameters.fref
    return min(range(len(parameters.tuning_hz)),
               key=lambda code: abs(math.log(tuning.frequency(code, parameters.vpreset) / target)))


def evaluate(parameters, slopes, case):
    """The loop of one case (ratio, band, vctrl, kvco) at both pump slopes, injection off and on."""
    beta = parameters.beta_n10 if case["ratio"] == 10 else parameters.beta_n8
    found = []
    for gain in slopes:
        for state, injection in (("off", None), ("on", beta)):
            loop = Loop(gain, parameters.filter_resistance, parameters.filter_c1, parameters.filter_c2,
                        case["kvco"], case["ratio"], parameters.fref, injection)
            result = dict(case, gain=gain, injection=state, beta=injection, crossover=loop.crossover(),
                          margin=loop.phase_margin())
            if injection is None:
                result["bandwidth"] = loop.bandwidth()
            found.append(result)
    return found


def cases(parameters, fine_range=FINE_RANGE):
    """The loop at both N, in the band nearest each target at vpreset and the bands either side, at the chord gain
    of every step of the fine range, over the pump's slopes near its balance, injection off and on."""
    tuning = parameters.parts()["tuning"]
    slopes = pump_slopes(parameters.parts()["pump"])
    found = []
    for ratio in (10, 8):
        chosen = chosen_band(parameters, tuning, ratio)
        for band in range(max(chosen - 1, 0), min(chosen + 1, len(parameters.tuning_hz) - 1) + 1):
            for low, kvco in steps(tuning, band, fine_range):
                found += evaluate(parameters, slopes, dict(ratio=ratio, band=band, vctrl=low, step=FINE_STEP,
                                                           kvco=kvco))
    return found


def lock_cases(parameters):
    """The loop at both N in the band nearest each target at vpreset, at the gain of its own lock vctrl."""
    tuning = parameters.parts()["tuning"]
    slopes = pump_slopes(parameters.parts()["pump"])
    found = []
    for ratio in (10, 8):
        band = chosen_band(parameters, tuning, ratio)
        lock = tuning.vctrl_for(band, ratio * parameters.fref, parameters.vctrl_min, parameters.vctrl_max)
        if lock is None:
            raise LoopError(f"band {band} does not reach {ratio * parameters.fref / 1e6:.0f} MHz at any vctrl")
        found += evaluate(parameters, slopes, dict(ratio=ratio, band=band, vctrl=lock, step=None,
                                                   kvco=tuning.gain(band, lock)))
    return found


def summary(parameters):
    """Worst margin and bandwidth over the steps of the fine range, the highest crossover with injection off, the
    least margin with injection on, and the least margin at the lock vctrl."""
    found = cases(parameters)
    margin = worst(found, "margin", "min")
    off = [case for case in found if case["injection"] == "off"]
    bandwidth = worst(off, "bandwidth", "max")
    crossover = worst(off, "crossover", "max")
    injection = worst([case for case in found if case["injection"] == "on"], "margin", "min")
    locked = lock_cases(parameters)
    lock = worst(locked, "margin", "min")
    return dict(phase_margin_deg=margin["margin"], tracking_bw_mhz=bandwidth["bandwidth"] / 1e6,
                crossover_mhz=crossover["crossover"] / 1e6, phase_margin_injection_deg=injection["margin"],
                phase_margin_lock_deg=lock["margin"], worst_margin=margin, worst_bandwidth=bandwidth,
                worst_crossover=crossover, worst_injection=injection, worst_lock=lock, cases=found,
                lock_cases=locked)
