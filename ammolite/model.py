"""Edge-by-edge model of the analog side of ammolite-clock, resolved at events."""

import bisect
import copy
import dataclasses
import heapq
import json
import math

import numpy as np

from ammolite import measure

FREF = 100e6
BANDS = 64
PRESCALE = 32
CONTROLS = ("band", "inj_en", "ftl_en", "preset", "nsel", "div_rst", "pre_rst")

# moments() sums its series below this |x|, where the closed forms lose digits to cancellation; eight terms
# leave less than 3e-14 of the moment
MOMENT_LIMIT = 0.1
MOMENT_SERIES = tuple((1 / (math.factorial(n) * (n + 2)), 1 / (math.factorial(n) * (n + 3)))
                      for n in reversed(range(8)))

# tuning table: the fine range's vctrl grid, and the least number of points a band needs
TUNING_VCTRL = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
TUNING_POINTS = 9
# beyond the table each band runs on as a line with its end step's slope, floored at this share of its
# lowest tabulated frequency, so that it stays positive and never falls
FLOOR_SHARE = 0.05


class ModelError(RuntimeError):
    pass


def moments(x):
    """Integrals of u exp(x u) and u^2 exp(x u) for u over [0, 1]."""
    if abs(x) < MOMENT_LIMIT:
        first = second = 0.0
        for one, two in MOMENT_SERIES:
            first = first * x + one
            second = second * x + two
        return first, second
    grown = math.exp(x)
    first = (grown - math.expm1(x) / x) / x
    return first, (grown - 2 * first) / x


def solve(function, low, high, tolerance):
    """Root of a function that changes sign once between low and high, to within tolerance, by regula falsi
    with the Illinois halving, which keeps the root bracketed.

    scipy is not imported here because the model loads in every cosim run, where its import would cost about
    a second of CPU.
    """
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no root between {low!r} and {high!r}")
    side, last = 0, low
    for _ in range(200):
        x = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < x < high:
            x = (low + high) / 2
        value = function(x)
        if value == 0 or abs(x - last) <= tolerance:
            return x
        last = x
        if (value > 0) == (f_high > 0):
            high, f_high = x, value
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = x, value
            if side == -1:
                f_high /= 2
            side = -1
    raise ModelError(f"no root to within {tolerance!r} between {low!r} and {high!r}")


def interpolate(x, y, value):
    """Straight line between the two points of increasing x around value (x[0] <= value <= x[-1])."""
    index = min(max(bisect.bisect_right(x, value) - 1, 0), len(x) - 2)
    x0, x1 = x[index], x[index + 1]
    return y[index] + (y[index + 1] - y[index]) * (value - x0) / (x1 - x0)


class Trajectory:
    """vctrl(s) = c + d s + a0 exp(r0 s) + a1 exp(r1 s) between two events, and the zero node likewise."""

    __slots__ = ("c", "d", "a0", "r0", "a1", "r1", "zero_c", "zero_a0", "zero_a1", "_turn")

    def __init__(self, c, d, a0, r0, a1, r1, zero_c, zero_a0, zero_a1):
        self.c, self.d = c, d
        self.a0, self.r0, self.a1, self.r1 = a0, r0, a1, r1
        self.zero_c, self.zero_a0, self.zero_a1 = zero_c, zero_a0, zero_a1
        self._turn = False

    def vctrl(self, s):
        value = self.c + self.d * s + self.a0 * math.exp(self.r0 * s)
        if self.a1:
            value += self.a1 * math.exp(self.r1 * s)
        return value

    def turn(self):
        """Time after the start at which vctrl turns back, None where it never does.

        The filter gives either a ramp with one exponential or two exponentials without a ramp, and in both
        the slope crosses zero at most once, so vctrl is monotonic on either side of this time.
        """
        if self._turn is not False:
            return self._turn
        d, a0, r0, a1, r1 = self.d, self.a0, self.r0, self.a1, self.r1
        if d and a1:
            raise ModelError("a trajectory with a ramp and two exponentials has no closed-form turning point")
        turn = None
        if a0 * r0 and a1 * r1:
            ratio = -a1 * r1 / (a0 * r0)
            if ratio > 0 and r0 != r1:
                turn = math.log(ratio) / (r0 - r1)
        elif a0 * r0 and d:
            ratio = -d / (a0 * r0)
            if ratio > 0:
                turn = math.log(ratio) / r0
        self._turn = turn if turn is not None and turn > 0 else None
        return self._turn

    def powers(self, s, origin):
        """Integrals of u, u^2 and u^3 over [0, s], u being vctrl less origin.

        With u = p + e, p = c + d s the ramp and e the exponentials, each power expands into terms of the form
        s^m exp(r s) with m at most 2, whose integrals are s^(m + 1) times moments(r s).
        """
        c, d, a0 = self.c - origin, self.d, self.a0
        one = c * s
        two = c * c * s
        three = c * c * c * s
        if d:
            one += d * s * s / 2
            two += c * d * s * s + d * d * s ** 3 / 3
            three += 1.5 * c * c * d * s * s + c * d * d * s ** 3 + d ** 3 * s ** 4 / 4
        if self.a1:
            if d:
                raise ModelError("a trajectory with a ramp and two exponentials has no closed-form phase integral")
            return self._exponential_powers(s, c, one, two, three)
        if not a0:
            return one, two, three

        # one exponential: exp(2x) - 1 and exp(3x) - 1 both follow from expm1(x) without cancellation
        x = self.r0 * s
        grown = math.expm1(x) if x else 0.0
        single = s * grown / x if x else s
        double = s * grown * (2 + grown) / (2 * x) if x else s
        triple = s * grown * (3 + grown * (3 + grown)) / (3 * x) if x else s
        if d:
            m1, m2 = moments(x)
            n1, _ = moments(2 * x)
            ramped = c * single + d * s * s * m1
            squared = c * c * single + 2 * c * d * s * s * m1 + d * d * s ** 3 * m2
            ramped_double = c * double + d * s * s * n1
        else:
            ramped, squared, ramped_double = c * single, c * c * single, c * double
        one += a0 * single
        two += 2 * a0 * ramped + a0 * a0 * double
        three += 3 * a0 * squared + 3 * a0 * a0 * ramped_double + a0 ** 3 * triple
        return one, two, three

    def _exponential_powers(self, s, c, one, two, three):
        """powers() for two exponentials without a ramp.

        Every product of the two exponentials less one is formed from expm1 of each, whose terms share one sign
        for the filter's negative rates, so nothing cancels.
        """
        a0, r0, a1, r1 = self.a0, self.r0, self.a1, self.r1
        x0, x1 = r0 * s, r1 * s
        e0, e1 = math.expm1(x0), math.expm1(x1)
        square0, square1 = e0 * (2 + e0), e1 * (2 + e1)
        first = a0 * s * e0 / x0 + a1 * s * e1 / x1
        second = (a0 * a0 * s * square0 / (2 * x0) + 2 * a0 * a1 * s * (e0 + e1 + e0 * e1) / (x0 + x1)
                  + a1 * a1 * s * square1 / (2 * x1))
        third = (a0 ** 3 * s * e0 * (3 + e0 * (3 + e0)) / (3 * x0)
                 + 3 * a0 * a0 * a1 * s * (square0 * (1 + e1) + e1) / (2 * x0 + x1)
                 + 3 * a0 * a1 * a1 * s * (square1 * (1 + e0) + e0) / (x0 + 2 * x1)
                 + a1 ** 3 * s * e1 * (3 + e1 * (3 + e1)) / (3 * x1))
        return one + first, two + 2 * c * first + second, three + 3 * c * c * first + 3 * c * second + third

    def zero(self, s):
        value = self.zero_c + self.d * s + self.zero_a0 * math.exp(self.r0 * s)
        if self.zero_a1:
            value += self.zero_a1 * math.exp(self.r1 * s)
        return value


class LoopFilter:
    """R in series with C1 from vctrl to ground, C2 from vctrl to ground, and the preset path to vpreset."""

    def __init__(self, resistance, c1, c2, preset_resistance, vpreset):
        if not (resistance > 0 and c1 > 0 and c2 > 0 and preset_resistance > 0):
            raise ModelError("filter and preset values must be positive")
        self.resistance = resistance
        self.c1 = c1
        self.c2 = c2
        self.preset_resistance = preset_resistance
        self.vpreset = vpreset
        self.total = c1 + c2
        self.tau = resistance * c1 * c2 / self.total

        # preset mode: x' = A x + b with x = (vctrl, zero)
        a00 = -(1 / resistance + 1 / preset_resistance) / c2
        a01 = 1 / (resistance * c2)
        a10 = 1 / (resistance * c1)
        a11 = -1 / (resistance * c1)
        trace = a00 + a11
        determinant = a00 * a11 - a01 * a10
        root = math.sqrt(trace * trace / 4 - determinant)
        self.preset_rates = (trace / 2 + root, trace / 2 - root)
        self.a00, self.a01 = a00, a01

    def trajectory(self, vctrl, zero, current, preset):
        if not preset:
            # total charge rises at the current, the difference across R relaxes with tau
            charge = self.c1 * zero + self.c2 * vctrl
            difference = vctrl - zero
            settled = current * self.tau / self.c2
            step = difference - settled
            return Trajectory((charge + self.c1 * settled) / self.total, current / self.total,
                              self.c1 * step / self.total, -1 / self.tau, 0.0, 0.0,
                              (charge - self.c2 * settled) / self.total, -self.c2 * step / self.total, 0.0)
        final = self.vpreset + current * self.preset_resistance
        # the eigenvectors are (a01, rate - a00)
        r0, r1 = self.preset_rates
        e0 = (self.a01, r0 - self.a00)
        e1 = (self.a01, r1 - self.a00)
        x0, x1 = vctrl - final, zero - final
        determinant = e0[0] * e1[1] - e1[0] * e0[1]
        w0 = (x0 * e1[1] - e1[0] * x1) / determinant
        w1 = (e0[0] * x1 - x0 * e0[1]) / determinant
        return Trajectory(final, 0.0, w0 * e0[0], r0, w1 * e1[0], r1, final, w0 * e0[1], w1 * e1[1])


class Curve:
    """One band's frequency against vctrl: a monotone piecewise cubic through its points.

    The slope at each inner point is the weighted harmonic mean of the steps either side (Fritsch and Butland,
    the rule of scipy's PchipInterpolator), and at the two end points the slope of the end step, which keeps
    every piece monotonic. Beyond the points the curve runs on as a line with that end slope, floored at
    FLOOR_SHARE of the first point's frequency. Each piece is held as y + b1 u + b2 u^2 + b3 u^3 in u, vctrl less
    the piece's origin.

    The phase over a filter trajectory is integrated exactly. vctrl turns back at most once in a span, and each
    monotonic part is split where vctrl crosses a knot, found to 1e-9 of the span. The law is continuous in value
    and slope at its points and in value at the floor, so that tolerance enters at the third or second order.
    Within a piece the cubic of the trajectory has a closed form (Trajectory.powers). The error is rounding,
    below 1e-12 of the integral.
    """

    __slots__ = ("knots", "pieces")

    def __init__(self, points, frequencies):
        points = [float(value) for value in points]
        if len(frequencies) != len(points):
            raise ModelError(f"{len(frequencies)} frequencies for {len(points)} vctrl points")
        values = []
        for v, value in zip(points, frequencies):
            try:
                value = float(value)
            except (TypeError, ValueError):
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"at {v:.3f} V the frequency {value!r} is missing or not a positive number")
            values.append(value)
        for k in range(len(points) - 1):
            if not values[k + 1] > values[k]:
                raise ModelError(f"the frequency does not rise from {points[k]:.3f} V to {points[k + 1]:.3f} V "
                                 f"({values[k] / 1e9:.6f} to {values[k + 1] / 1e9:.6f} GHz)")

        # slopes at the points
        widths = [b - a for a, b in zip(points, points[1:])]
        steps = [(b - a) / width for a, b, width in zip(values, values[1:], widths)]
        slopes = [steps[0]]
        for k in range(1, len(points) - 1):
            before, after = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            slopes.append((before + after) / (before / steps[k - 1] + after / steps[k]))
        slopes.append(steps[-1])

        # the floor, the line below, the cubics and the line above
        floor = FLOOR_SHARE * values[0]
        start = points[0] - (values[0] - floor) / slopes[0]
        self.knots = [start] + points
        self.pieces = [(start, floor, 0.0, 0.0, 0.0), (points[0], values[0], slopes[0], 0.0, 0.0)]
        for k, width in enumerate(widths):
            second = (3 * steps[k] - 2 * slopes[k] - slopes[k + 1]) / width
            third = (slopes[k] + slopes[k + 1] - 2 * steps[k]) / (width * width)
            self.pieces.append((points[k], values[k], slopes[k], second, third))
        self.pieces.append((points[-1], values[-1], slopes[-1], 0.0, 0.0))

    def frequency(self, vctrl):
        origin, y, b1, b2, b3 = self.pieces[bisect.bisect_right(self.knots, vctrl)]
        u = vctrl - origin
        return y + u * (b1 + u * (b2 + u * b3))

    def gain(self, vctrl):
        origin, _, b1, b2, b3 = self.pieces[bisect.bisect_right(self.knots, vctrl)]
        u = vctrl - origin
        return b1 + u * (2 * b2 + 3 * u * b3)

    @staticmethod
    def _integral(piece, trajectory, s):
        if s <= 0:
            return 0.0
        origin, y, b1, b2, b3 = piece
        one, two, three = trajectory.powers(s, origin)
        return y * s + b1 * one + b2 * two + b3 * three

    def cycles(self, trajectory, s):
        if s <= 0:
            return 0.0
        knots, pieces = self.knots, self.pieces
        index = bisect.bisect_right(knots, trajectory.c + trajectory.a0 + trajectory.a1)
        turn = trajectory.turn()
        inside = turn is not None and turn < s
        if bisect.bisect_right(knots, trajectory.vctrl(s)) == index and \
                (not inside or bisect.bisect_right(knots, trajectory.vctrl(turn)) == index):
            return self._integral(pieces[index], trajectory, s)

        # split where vctrl crosses a knot, on each monotonic part
        bounds = [0.0, turn, s] if inside else [0.0, s]
        times = list(bounds)
        for start, stop in zip(bounds, bounds[1:]):
            low, high = sorted((trajectory.vctrl(start), trajectory.vctrl(stop)))
            for knot in knots[bisect.bisect_right(knots, low):bisect.bisect_left(knots, high)]:
                times.append(solve(lambda t: trajectory.vctrl(t) - knot, start, stop, 1e-9 * (stop - start)))
        times.sort()
        total = 0.0
        for start, stop in zip(times, times[1:]):
            if stop > start:
                piece = pieces[bisect.bisect_right(knots, trajectory.vctrl((start + stop) / 2))]
                total += self._integral(piece, trajectory, stop) - self._integral(piece, trajectory, start)
        return total

    def vctrl_for(self, frequency, vctrl_min, vctrl_max):
        low, high = self.frequency(vctrl_min), self.frequency(vctrl_max)
        if not low <= frequency <= high:
            return None
        if frequency == low:
            return vctrl_min
        return solve(lambda v: self.frequency(v) - frequency, vctrl_min, vctrl_max, 1e-13)


class Tuning:
    """Ring frequency against vctrl in every band, each a Curve through the table's points."""

    def __init__(self, vctrl_points, table_hz, vctrl_min, vctrl_max):
        try:
            points = np.asarray(vctrl_points, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"the tuning table's vctrl points are not numbers: {vctrl_points!r}") from None
        if points.ndim != 1 or points.size < TUNING_POINTS or not np.all(np.isfinite(points)) \
                or np.any(np.diff(points) <= 0):
            raise ModelError(f"the tuning table needs at least {TUNING_POINTS} increasing finite vctrl points, "
                             f"not {vctrl_points!r}")
        if not vctrl_min <= points[0] < points[-1] <= vctrl_max:
            raise ModelError(f"the tuning table's points must lie within the vctrl range {vctrl_min} to {vctrl_max} V")
        if not isinstance(table_hz, (list, tuple, np.ndarray)) or len(table_hz) != BANDS:
            raise ModelError(f"the tuning table must hold {BANDS} bands")
        self.curves = []
        for band, row in enumerate(table_hz):
            if not isinstance(row, (list, tuple, np.ndarray)) or len(row) != points.size:
                raise ModelError(f"band {band} of the tuning table does not hold {points.size} frequencies: {row!r}")
            try:
                self.curves.append(Curve(points, row))
            except ModelError as error:
                raise ModelError(f"band {band} of the tuning table: {error}") from None

    def frequency(self, band, vctrl):
        return self.curves[band].frequency(vctrl)

    def gain(self, band, vctrl):
        """Fine gain in Hz/V, the derivative of the law."""
        return self.curves[band].gain(vctrl)

    def cycles(self, band, trajectory, s):
        """Ring cycles over [0, s] of a filter trajectory: the phase integral."""
        return self.curves[band].cycles(trajectory, s)

    def vctrl_for(self, band, frequency, vctrl_min, vctrl_max):
        """vctrl within the range at which the band runs at `frequency`, None where it cannot."""
        return self.curves[band].vctrl_for(frequency, vctrl_min, vctrl_max)


class PhaseResponse:
    """Phase shift against lateness, both in ring periods, periodic; positive shift advances the ring."""

    def __init__(self, lateness, shift):
        lateness = np.asarray(lateness, dtype=float)
        shift = np.asarray(shift, dtype=float)
        if lateness.ndim != 1 or lateness.shape != shift.shape or lateness.size < 4:
            raise ModelError("the phase response needs at least four (lateness, shift) pairs")
        if not (np.all(np.isfinite(lateness)) and np.all(np.isfinite(shift))):
            raise ModelError("the phase response holds non-finite values")
        if np.any(np.abs(lateness) > 0.5) or np.any(np.abs(shift) >= 0.5):
            raise ModelError("lateness and shift must be fractions of a period within half a period")
        order = np.argsort(lateness)
        self.lateness = lateness[order]
        self.shift = shift[order]
        if np.any(np.diff(self.lateness) <= 0):
            raise ModelError("the phase response repeats a lateness")
        # one period's points with a copy of each end beyond it, for plain interpolation
        self._x = [float(self.lateness[-1] - 1)] + self.lateness.tolist() + [float(self.lateness[0] + 1)]
        self._y = [float(self.shift[-1])] + self.shift.tolist() + [float(self.shift[0])]

    def __call__(self, lateness):
        lateness = (lateness + 0.5) % 1.0 - 0.5
        return interpolate(self._x, self._y, lateness)

    def operating_point(self):
        """Lateness and slope where the shift rises through zero, the stable point of injection lock."""
        try:
            return measure.operating_slope(self.lateness, self.shift, 1.0)
        except measure.MeasurementError as error:
            raise ModelError(str(error)) from None


class Pump:
    """Net charge per reference cycle against the offset of fb behind refd, static currents beyond the curve."""

    def __init__(self, offsets, charges, source, sink, reset):
        offsets = np.asarray(offsets, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
            raise ModelError("the pump curve needs at least three (offset, charge) pairs")
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))) or np.any(np.diff(offsets) <= 0):
            raise ModelError("the pump curve must have increasing finite offsets and finite charges")
        if not (offsets[0] < 0 < offsets[-1]):
            raise ModelError("the pump curve must span both signs of offset")
        if not (source > 0 and sink > 0 and reset > 0):
            raise ModelError("pump currents and reset width must be positive")
        self.offsets = offsets
        self.charges = charges
        self._x = offsets.tolist()
        self._y = charges.tolist()
        self.source = source
        self.sink = sink
        self.reset = reset

    def charge(self, offset):
        if offset > self.offsets[-1]:
            return float(self.charges[-1] + self.source * (offset - self.offsets[-1]))
        if offset < self.offsets[0]:
            return float(self.charges[0] + self.sink * (offset - self.offsets[0]))
        return interpolate(self._x, self._y, offset)

    def residual(self, offset):
        """Charge of a pair beyond what the lone pulse (the offset's width at the static current) delivered."""
        static = self.source * offset if offset > 0 else self.sink * offset
        return self.charge(offset) - static

    def gain(self, offset=None):
        """Charge per second of offset: the slope of the curve's segment that holds the offset (default: its zero)."""
        if offset is None:
            offset = self.balance()
        index = int(np.clip(np.searchsorted(self.offsets, offset) - 1, 0, self.offsets.size - 2))
        return float((self.charges[index + 1] - self.charges[index]) / (self.offsets[index + 1] - self.offsets[index]))

    def balance(self):
        """Offset of zero net charge."""
        for index in range(self.offsets.size - 1):
            q0, q1 = self.charges[index], self.charges[index + 1]
            if q0 <= 0 < q1:
                return float(self.offsets[index] - q0 * (self.offsets[index + 1] - self.offsets[index]) / (q1 - q0))
        raise ModelError("the pump curve does not rise through zero")


def inverse_capacitance_table(fastest_hz, slowest_hz, fine_range=0.09, vctrl=TUNING_VCTRL, vpreset=0.9):
    """Synthetic band table: 1/(a + b code) at vpreset, the fine range spread linearly over vctrl."""
    a = 1 / fastest_hz
    b = (1 / slowest_hz - a) / (BANDS - 1)
    span = vctrl[-1] - vctrl[0]
    return [[(1 + fine_range * (v - vpreset) / span) / (a + b * code) for v in vctrl] for code in range(BANDS)]


@dataclasses.dataclass
class Parameters:
    """Everything the model takes from the block benches of one corner; SI units, ring periods for the PRC."""

    corner: str
    fref: float
    vdd: float
    tuning_vctrl: list
    tuning_hz: list
    prc_n10: dict
    prc_n8: dict
    beta_n10: float
    beta_n8: float
    pulse_delay: float
    refd_delay: float
    divider_delay_n10: float
    divider_delay_n8: float
    prescaler_delay: float
    prescaler_first: int
    pump_offsets: list
    pump_charges: list
    pump_source: float
    pump_sink: float
    pump_reset: float
    filter_resistance: float
    filter_c1: float
    filter_c2: float
    vpreset: float
    preset_resistance: float
    vctrl_min: float
    vctrl_max: float
    sources: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        """Build every part once, so that a garbled set fails here and not inside a run."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
        if not (0 < self.beta_n10 < 1 and 0 < self.beta_n8 < 1):
            raise ModelError("the phase-response slopes must lie between 0 and 1")
        if not (self.fref > 0 and self.vdd > 0 and self.vctrl_min < self.vctrl_max):
            raise ModelError("fref, vdd and the vctrl range must be positive and ordered")
        if not (isinstance(self.prescaler_first, int) and 1 <= self.prescaler_first <= PRESCALE):
            raise ModelError(f"prescaler_first must be a whole number of edges from 1 to {PRESCALE}")
        for name in ("pulse_delay", "refd_delay", "divider_delay_n10", "divider_delay_n8", "prescaler_delay"):
            if not 0 <= getattr(self, name) < 1 / self.fref:
                raise ModelError(f"{name} must lie within one reference period")
        for name in ("prc_n10", "prc_n8"):
            response = getattr(self, name)
            if not isinstance(response, dict) or set(response) != {"lateness", "shift"}:
                raise ModelError(f"{name} must hold lateness and shift")
        self.parts()

    def parts(self):
        return dict(
            tuning=Tuning(self.tuning_vctrl, self.tuning_hz, self.vctrl_min, self.vctrl_max),
            filter=LoopFilter(self.filter_resistance, self.filter_c1, self.filter_c2, self.preset_resistance,
                              self.vpreset),
            pump=Pump(self.pump_offsets, self.pump_charges, self.pump_source, self.pump_sink, self.pump_reset),
            responses={1: PhaseResponse(**self.prc_n10), 0: PhaseResponse(**self.prc_n8)},
        )

    def to_dict(self):
        return json.loads(json.dumps(dataclasses.asdict(self)))

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError("parameters must be a dict")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(values) - {"sources"}
        unknown = set(values) - names
        if missing or unknown:
            raise ModelError(f"parameters missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**values)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    @classmethod
    def fit(cls, environment):
        from ammolite import fits
        return fits.fit(environment)

    @classmethod
    def nominal(cls):
        """Typical set from the block runs at tt_27c_1v80 on the cells of commit 5797a74 (prc and pfdcp benches,
        and the fits' delay, prescaler, filter and preset runs), for use until the fits run."""
        vctrl = list(TUNING_VCTRL)
        # 1/(a + b code): 0.9925 GHz at band 16 and 0.8082 GHz at band 26, 141 MHz/V near 1.0 GHz
        table = [[(1 + 0.141 * (v - 0.9)) / (0.640e-9 + 0.02298e-9 * code) for v in vctrl] for code in range(BANDS)]
        prc_n10 = dict(
            lateness=[-0.458, -0.365, -0.311, -0.269, -0.227, -0.193, -0.144, -0.119, -0.106, -0.051, 0.011, 0.064,
                      0.116, 0.171, 0.226, 0.239, 0.349, 0.384, 0.437, 0.484],
            shift=[-0.456, -0.188, -0.318, -0.32, -0.301, -0.273, -0.224, -0.199, -0.185, -0.125, -0.063, -0.025,
                   -0.007, 0.01, 0.043, 0.054, 0.17, 0.218, 0.292, 0.366])
        prc_n8 = dict(
            lateness=[-0.484, -0.442, -0.393, -0.341, -0.301, -0.275, -0.221, -0.18, -0.151, -0.147, -0.062, -0.017,
                      0.056, 0.128, 0.185, 0.236, 0.284, 0.326, 0.385, 0.42],
            shift=[-0.442, -0.049, -0.267, -0.349, -0.339, -0.326, -0.277, -0.242, -0.212, -0.205, -0.116, -0.07,
                   -0.02, 0.004, 0.037, 0.079, 0.127, 0.18, 0.26, 0.312])
        offsets = [-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12]
        charges = [value * 1e-15 for value in (-0.307939, -0.158596, -0.077841, 0.00838746, 0.0962558, 0.180159,
                                                0.333147)]
        return cls(
            corner="nominal", fref=FREF, vdd=1.8, tuning_vctrl=vctrl, tuning_hz=table,
            prc_n10=prc_n10, prc_n8=prc_n8, beta_n10=0.406, beta_n8=0.402,
            pulse_delay=222e-12, refd_delay=785e-12, divider_delay_n10=420e-12, divider_delay_n8=420e-12,
            prescaler_delay=1016e-12, prescaler_first=1,
            pump_offsets=offsets, pump_charges=charges, pump_source=9.89e-6, pump_sink=9.96e-6, pump_reset=132e-12,
            filter_resistance=20.2e3, filter_c1=99.9e-12, filter_c2=5.07e-12,
            vpreset=0.8995, preset_resistance=51.5e3, vctrl_min=0.0, vctrl_max=1.8,
            sources={"all": "typical set from block benches at tt_27c_1v80"},
        )


class Analog:
    """The ring, injection, dividers, PFD, pump and filter, advanced from event to event."""

    # built once from the parameters and never changed by a run
    SHARED = ("parameters", "tuning", "filter", "pump", "responses")

    def __init__(self, parameters, seed=0, vctrl=0.0):
        self.parameters = parameters
        parts = parameters.parts()
        self.tuning = parts["tuning"]
        self.filter = parts["filter"]
        self.pump = parts["pump"]
        self.responses = parts["responses"]
        self.fref = parameters.fref
        random = np.random.default_rng(seed)

        self.time = 0.0
        self._vctrl = float(vctrl)
        self._zero = float(vctrl)
        self.phase = float(random.uniform(0.0, 1.0))
        self.counted = math.floor(self.phase)
        self._start_divider = int(random.integers(0, 10))
        self._start_prescaler = int(random.integers(0, PRESCALE))

        self._reference_on = True
        self._next_reference = 0
        self._prescaler_stopped = False
        self.forced_frequency = None

        self.controls = None
        self.band = 0
        self.ratio = 10
        self._events = []
        self._order = 0
        self._divider_next = None
        self._prescaler_next = None

        self._pfd = "idle"
        self._pfd_since = 0.0
        self._reset_current = 0.0

        self.lateness = None
        self.correction = None
        self.offset = None
        self.references = 0
        self.cycles_per_reference = None
        self._counted_at_reference = self.counted

    def __deepcopy__(self, memo):
        # a snapshot copies the state alone, because the cosim takes one every few microseconds and a copy of
        # the 64 tuning curves would cost more than the run between snapshots
        clone = copy.copy(self)
        for name, value in vars(self).items():
            if name not in self.SHARED:
                setattr(clone, name, copy.deepcopy(value, memo))
        return clone

    # observables

    @property
    def vctrl(self):
        return self._vctrl

    @property
    def frequency(self):
        if self.forced_frequency is not None:
            return self.forced_frequency
        return self.tuning.frequency(self.band, self._vctrl)

    @property
    def locked_phase_error(self):
        """Lateness of the ring edge at the last injection, in seconds (None before the first)."""
        return self.lateness

    @property
    def reference_on(self):
        return self._reference_on

    @reference_on.setter
    def reference_on(self, value):
        value = bool(value)
        if value and not self._reference_on:
            # an edge within a millionth of a period of now counts as past
            self._next_reference = math.floor(self.time * self.fref + 1e-6) + 1
        self._reference_on = value

    @property
    def prescaler_stopped(self):
        return self._prescaler_stopped

    @prescaler_stopped.setter
    def prescaler_stopped(self, value):
        self._prescaler_stopped = bool(value)
        if self._prescaler_stopped:
            self._drop("pre_clk")

    # events

    def _push(self, time, kind):
        self._order += 1
        heapq.heappush(self._events, (time, self._order, kind))

    def _drop(self, kind):
        self._events = [event for event in self._events if event[2] != kind]
        heapq.heapify(self._events)

    def _apply(self, controls):
        if not isinstance(controls, dict) or set(controls) != set(CONTROLS):
            raise ModelError(f"controls must hold exactly {CONTROLS}")
        band = int(controls["band"])
        if not 0 <= band < BANDS:
            raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
        levels = {name: int(controls[name]) for name in CONTROLS if name != "band"}
        if any(level not in (0, 1) for level in levels.values()):
            raise ModelError("control lines must be 0 or 1")
        previous = self.controls
        self.band = band
        self.ratio = 10 if levels["nsel"] else 8
        first_edge = math.floor(self.phase + 0.5) + 1

        # the divider counts from the first rising edge after a whole low phase following release
        if levels["div_rst"]:
            self._divider_next = None
            self._drop("fb")
        elif previous is None:
            self._divider_next = first_edge + self._start_divider % self.ratio
        elif previous["div_rst"]:
            self._divider_next = first_edge

        # pre32 has a reset of its own, and its output first rises a fitted number of edges after release
        if levels["pre_rst"]:
            self._prescaler_next = None
            self._drop("pre_clk")
        elif previous is None:
            self._prescaler_next = first_edge + self._start_prescaler
        elif previous["pre_rst"]:
            self._prescaler_next = first_edge + self.parameters.prescaler_first - 1

        self.controls = dict(levels, band=band)

    def _current(self):
        if not self.controls["ftl_en"]:
            return 0.0
        if self._pfd == "up":
            current = self.pump.source
        elif self._pfd == "down":
            current = -self.pump.sink
        elif self._pfd == "reset":
            current = self._reset_current
        else:
            return 0.0
        # the pump runs out of headroom at the rails
        if (current > 0 and self._vctrl >= self.parameters.vctrl_max) or \
                (current < 0 and self._vctrl <= self.parameters.vctrl_min):
            return 0.0
        return current

    def _cycles(self, trajectory, s):
        if self.forced_frequency is not None:
            return self.forced_frequency * s
        return self.tuning.curves[self.band].cycles(trajectory, s)

    def _crossing(self, trajectory, span, needed):
        """Time within the span at which the ring has made `needed` more cycles, by safeguarded Newton."""
        low, high = 0.0, span
        s = min(span, needed / max(self.frequency, 1.0))
        for _ in range(60):
            error = self._cycles(trajectory, s) - needed
            if abs(error) < 1e-10:
                return s
            if error > 0:
                high = s
            else:
                low = s
            rate = self.forced_frequency if self.forced_frequency is not None else \
                self.tuning.frequency(self.band, trajectory.vctrl(s))
            step = s - error / rate if rate > 0 else -1.0
            s = step if low < step < high else (low + high) / 2
        raise ModelError("the ring phase did not converge onto an edge")

    def _move(self, trajectory, s, cycles=None):
        if s > 0:
            self.phase += self._cycles(trajectory, s) if cycles is None else cycles
            self._vctrl = min(max(trajectory.vctrl(s), self.parameters.vctrl_min), self.parameters.vctrl_max)
            self._zero = trajectory.zero(s)
            self.time += s
        self.counted = max(self.counted, math.floor(self.phase))

    def _target(self):
        targets = [edge for edge in (self._divider_next, self._prescaler_next) if edge is not None]
        return min(targets) if targets else None

    def _edge(self, edge):
        """The ring has made edge number `edge`: feed the divider and the prescaler."""
        p = self.parameters
        if edge == self._divider_next:
            self._push(self.time + (p.divider_delay_n10 if self.ratio == 10 else p.divider_delay_n8), "fb")
            self._divider_next += self.ratio
        if edge == self._prescaler_next:
            if not self._prescaler_stopped:
                self._push(self.time + p.prescaler_delay, "pre_clk")
            self._prescaler_next += PRESCALE

    def _reference_edge(self):
        p = self.parameters
        self.references += 1
        self.cycles_per_reference = self.counted - self._counted_at_reference
        self._counted_at_reference = self.counted
        if self.controls["inj_en"]:
            self._push(self.time + p.pulse_delay, "inject")
        self._push(self.time + p.refd_delay, "refd")

    def _inject(self):
        if self.forced_frequency is not None:
            return
        frequency = self.frequency
        lateness = round(self.phase) - self.phase
        shift = self.responses[self.controls["nsel"]](lateness)
        self.phase += shift
        self.counted = max(self.counted, math.floor(self.phase))
        self.lateness = lateness / frequency
        self.correction = shift / frequency

    def _pair(self, offset):
        self.offset = offset
        self._reset_current = self.pump.residual(offset) / self.pump.reset
        self._pfd = "reset"
        self._push(self.time + self.pump.reset, "reset_end")

    def _handle(self, kind, edges):
        if kind == "reference":
            self._reference_edge()
        elif kind == "inject":
            self._inject()
        elif kind == "refd":
            if self._pfd == "down":
                self._pair(self._pfd_since - self.time)
            elif self._pfd == "idle":
                self._pfd, self._pfd_since = "up", self.time
        elif kind == "fb":
            if self._pfd == "up":
                self._pair(self.time - self._pfd_since)
            elif self._pfd == "idle":
                self._pfd, self._pfd_since = "down", self.time
        elif kind == "reset_end":
            self._pfd = "idle"
            self._reset_current = 0.0
        elif kind == "pre_clk":
            edges.append(self.time)

    def advance(self, until, controls):
        """Run to `until` with the controls held; return the pre_clk rising edges in (time, until]."""
        if not until >= self.time:
            raise ModelError(f"cannot run back from {self.time} to {until}")
        self._apply(controls)
        edges = []
        while True:
            # edges passed by an injection's jump happen now
            target = self._target()
            while target is not None and target <= self.counted:
                self._edge(target)
                target = self._target()

            reference = self._next_reference / self.fref if self._reference_on else math.inf
            timed = self._events[0][0] if self._events else math.inf
            stop = min(reference, timed, until)
            trajectory = self.filter.trajectory(self._vctrl, self._zero, self._current(), self.controls["preset"])
            span = stop - self.time
            cycles = self._cycles(trajectory, span) if span > 0 else 0.0
            if target is not None and cycles >= target - self.phase:
                self._move(trajectory, self._crossing(trajectory, span, target - self.phase))
                self.counted = max(self.counted, target)
                continue
            self._move(trajectory, span, cycles)
            self.time = stop
            if stop == reference:
                self._next_reference += 1
                self._reference_edge()
            elif stop == timed:
                _, _, kind = heapq.heappop(self._events)
                self._handle(kind, edges)
            else:
                return edges
