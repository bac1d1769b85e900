"""Measurements of the loop runs beyond edge times: ring frequency, filter charge, ripple, beta and sign."""

import math

import numpy as np

from ammolite import measure
from ammolite.measure import MeasurementError
from ammolite.model import Curve, ModelError


def ring_frequency(edges, settle, stop, steady=1.2):
    """Frequency of a free-running ring from its rising edges after `settle`, in a run that ends at `stop`.

    A stopped ring is told from a slow one by its edges: it has fewer than three edges after settling, its
    last edge lies more than two periods before the end, or its periods still spread by more than `steady`.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(settle) and math.isfinite(stop) and stop > settle):
        raise MeasurementError("the run must end after the settling time")
    after = edges[(edges > settle) & (edges <= stop)]
    if after.size < 3:
        raise MeasurementError(f"the ring stopped: {after.size} edges after {settle * 1e9:.1f} ns")
    periods = measure.periods(after)
    if stop - after[-1] > 2 * periods[-1]:
        raise MeasurementError(f"the ring stopped: its last edge came {(stop - after[-1]) * 1e9:.2f} ns before the"
                               " end of the run")
    if periods.max() > steady * periods.min():
        raise MeasurementError(f"the ring's period is not steady: {periods.min() * 1e12:.0f} to"
                               f" {periods.max() * 1e12:.0f} ps")
    return 1 / float(np.mean(periods))


def filter_capacitance(frequency, zero, current):
    """C1 and C2 of an R-C1 branch beside C2, from one small-signal point driven at vctrl with 1 V.

    zero is the complex voltage of the node between R and C1, current the complex current into the filter.
    The current is j w C2 + j w C1 zero, so its real part gives C1 and its imaginary part then gives C2.
    """
    omega = 2 * math.pi * frequency
    zero, current = complex(zero), complex(current)
    if not (omega > 0 and math.isfinite(abs(zero)) and math.isfinite(abs(current))):
        raise MeasurementError("filter reading needs a positive frequency and finite values")
    if not zero.imag < 0:
        raise MeasurementError("the zero node does not lag vctrl: no R-C1 branch seen")
    c1 = -current.real / (omega * zero.imag)
    c2 = (current.imag - omega * c1 * zero.real) / omega
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError(f"filter capacitances read {c1:.3e} and {c2:.3e} F")
    return c1, c2


def filter_charges(time, zero, vctrl, boundaries, c1, c2):
    """Charge C1 dv(zero) + C2 dv(vctrl) that entered the filter between successive boundaries."""
    time = np.asarray(time, dtype=float)
    zero = np.asarray(zero, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if time.ndim != 1 or time.shape != zero.shape or time.shape != vctrl.shape or time.size < 2:
        raise MeasurementError("time, zero and vctrl must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(zero)) and np.all(np.isfinite(vctrl))):
        raise MeasurementError("non-finite filter voltages")
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("boundaries must be at least two increasing times")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError("boundaries lie outside the run")
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError("filter capacitances must be positive")
    return c1 * np.diff(np.interp(boundaries, time, zero)) + c2 * np.diff(np.interp(boundaries, time, vctrl))


def tone_amplitude(time, value, start, stop, frequency, points_per_period=64):
    """Amplitude of the component at `frequency` of a sampled waveform over [start, stop], whole periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("time and value must be equal finite one-dimensional arrays")
    if not (frequency > 0 and stop > start and start >= time[0] and stop <= time[-1]):
        raise MeasurementError("the window must lie inside the run and the frequency be positive")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"the window holds {periods:.4f} periods, not a whole number")
    count = int(round(periods)) * points_per_period
    instants = start + (stop - start) * np.arange(count) / count
    samples = np.interp(instants, time, value)
    return 2 * abs(np.sum(samples * np.exp(-2j * math.pi * frequency * instants))) / count


def accumulated_errors(out_edges, ref_edges, ratio):
    """Time that the ring, running free, would lose against the reference in each reference cycle.

    The free-running period comes from the output periods of the cycle less the two that lie furthest from
    their median, as in the correction. Positive is a ring that runs slow and falls behind.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ratio < 4:
        raise MeasurementError("too few output periods in a reference cycle to find the free-running one")
    result = []
    for start, begin, end in zip(measure.boundaries(out_edges, ref_edges)[:-1], ref_edges[:-1], ref_edges[1:]):
        first = np.searchsorted(out_edges, start)
        span = out_edges[first:first + ratio + 1]
        if span.size < ratio + 1:
            raise MeasurementError("run ends inside a reference cycle")
        spans = np.diff(span)
        undisturbed = np.argsort(np.abs(spans - np.median(spans)))[:ratio - 2]
        result.append(ratio * float(np.mean(spans[undisturbed])) - (end - begin))
    return np.array(result)


def correction_sign(corrections, errors):
    """1 where in every cycle the correction has the sign that removes the accumulated error, else 0.

    A positive correction advances the ring, which removes a positive (late) accumulated error.
    """
    corrections = np.asarray(corrections, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if corrections.size == 0 or corrections.shape != errors.shape:
        raise MeasurementError("corrections and errors must be equal, non-empty arrays")
    if not (np.all(np.isfinite(corrections)) and np.all(np.isfinite(errors))):
        raise MeasurementError("non-finite corrections or errors")
    return int(np.all(corrections * errors > 0))


def edge_offsets(out_edges, ref_edges):
    """Offset of the first output edge of each reference cycle from its reference edge."""
    out_edges = np.asarray(out_edges, dtype=float)
    starts = measure.boundaries(out_edges, ref_edges)
    index = np.searchsorted(out_edges, starts)
    if np.any(index >= out_edges.size):
        raise MeasurementError("a reference cycle without an output edge")
    return out_edges[index] - np.asarray(ref_edges, dtype=float)


def decay_fraction(offsets, settled, low=2e-12, high=100e-12):
    """beta, the share of a phase error that one injection removes, from a decaying series of offsets.

    The error of each cycle is its offset less the settled one. beta is one less the median ratio of
    successive errors, taken while the error lies between `low` and `high` in size.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 4 or not np.all(np.isfinite(offsets)) or not math.isfinite(settled):
        raise MeasurementError("too few or non-finite offsets to read beta")
    error = offsets - settled
    chosen = (np.abs(error[:-1]) > low) & (np.abs(error[:-1]) < high)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError("too few cycles with a readable phase error to read beta")
    return 1 - float(np.median(error[1:][chosen] / error[:-1][chosen]))


def edge_lead(offsets, corrections, smallest=0.2e-12):
    """How far the locked edge moves for each second of the ring's lag, from the cycles of a settling run.

    While a run settles, the edge's offset and the injection's correction approach their locked values
    together, so the ratio of their changes from cycle to cycle gives the slope of the locked edge against the
    lag that the injection corrects. The median is taken over the cycles whose correction changed by at least
    `smallest`.
    """
    offsets = np.asarray(offsets, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if offsets.ndim != 1 or offsets.shape != corrections.shape or offsets.size < 3:
        raise MeasurementError("the edge lead needs equal series of three or more offsets and corrections")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(corrections))):
        raise MeasurementError("non-finite offsets or corrections")
    moved, corrected = np.diff(offsets), np.diff(corrections)
    chosen = np.abs(corrected) >= smallest
    if np.count_nonzero(chosen) < 2:
        raise MeasurementError("too few cycles whose correction changed to read the edge lead")
    lead = float(np.median(moved[chosen] / corrected[chosen]))
    if not lead > 0:
        raise MeasurementError(f"the locked edge moves against the lag: {lead:+.3f}")
    return lead


def settled_value(series, largest_ratio=0.7):
    """Value that a series approaching its end geometrically settles at, from its last three terms.

    After a locked run starts, the net charge of each cycle follows the ring's phase error, which the
    injection shrinks by the same factor every cycle. The remaining steps then add up to the last step times
    r / (1 - r), r being the ratio of the last two steps. A series whose last steps do not shrink in the same
    direction by at least `largest_ratio` has no limit that its last steps can place (a drift, a scatter or a
    slow rise), and the mean of its later half is taken.
    """
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or series.size < 3 or not np.all(np.isfinite(series)):
        raise MeasurementError("a settled value needs three or more finite terms")
    last, before = series[-1] - series[-2], series[-2] - series[-3]
    later = float(np.mean(series[series.size // 2:]))
    if before == 0 or last == 0:
        return later
    ratio = last / before
    if not 0 < ratio < largest_ratio:
        return later
    return float(series[-1] + last * ratio / (1 - ratio))


class TuningCurve:
    """A band's free-running frequency against vctrl, measured at its points: the model's tuning law, read only
    between its first and last point."""

    def __init__(self, vctrl, frequency):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 4:
            raise MeasurementError("a tuning curve needs four or more (vctrl, frequency) pairs")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
            raise MeasurementError("a tuning curve needs finite vctrl points and positive frequencies")
        if np.any(np.diff(vctrl) <= 0):
            raise MeasurementError("the vctrl points of a tuning curve must rise")
        if np.any(np.diff(frequency) <= 0):
            steps = ", ".join(f"{v:.2f} V {f / 1e9:.5f} GHz" for v, f in zip(vctrl, frequency))
            raise MeasurementError(f"the ring's frequency does not rise with vctrl: {steps}")
        self.vctrl = vctrl
        self.points = frequency
        try:
            self.law = Curve(vctrl, frequency)
        except ModelError as error:
            raise MeasurementError(str(error)) from None

    def _inside(self, vctrl):
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise MeasurementError(f"{vctrl:.4f} V lies outside the tuning curve's {self.vctrl[0]:.2f} to"
                                   f" {self.vctrl[-1]:.2f} V")

    def frequency(self, vctrl):
        self._inside(vctrl)
        return float(self.law.frequency(vctrl))

    def gain(self, vctrl):
        """Slope in Hz/V."""
        self._inside(vctrl)
        return float(self.law.gain(vctrl))

    def reaches(self, frequency):
        return self.points[0] <= frequency <= self.points[-1]

    def vctrl_for(self, frequency):
        """vctrl at which the band runs at `frequency`; fails where the band cannot reach it."""
        if not self.reaches(frequency):
            raise MeasurementError(f"{frequency / 1e9:.4f} GHz lies outside the band's {self.points[0] / 1e9:.4f}"
                                   f" to {self.points[-1] / 1e9:.4f} GHz")
        return float(self.law.vctrl_for(frequency, float(self.vctrl[0]), float(self.vctrl[-1])))


def decayed(offsets, largest_change):
    """True where the last two changes of a series of edge offsets are both smaller than `largest_change`."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("three or more finite offsets are needed to judge their decay")
    return bool(np.all(np.abs(np.diff(offsets[-3:])) < largest_change))


def window_charge(time, current, start, stop):
    """Charge that a sampled current carries between two instants, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise and both must be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window must lie inside the run")
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(instants, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(instants)) / 2)


def correction_spur_dbc(frequency, correction):
    """Reference spur that a phase correction of `correction` seconds each reference cycle makes on a carrier
    at `frequency`, 20 log10(f0 epsilon)."""
    if not (frequency > 0 and math.isfinite(frequency) and math.isfinite(correction)) or correction == 0:
        raise MeasurementError("the correction spur needs a positive frequency and a finite, non-zero correction")
    return 20 * math.log10(frequency * abs(correction))
