"""Edge-time measurements of the loop's transient runs: period, cycle count and reference spur."""

import math

import numpy as np


# phase floor of double-precision edge times over microsecond runs
RESOLUTION_RAD = 1e-7


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for `names` (one time column before each vector)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns for {names}, found {rows.shape[1]}")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: non-finite values")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction.

    Each crossing comes from a cubic through the four samples around it, time as a function of value, where
    they are monotonic, and from the straight line between the two nearest samples elsewhere. A straight line
    misreads a curved edge sampled every 20 ps by about a picosecond.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite samples")
    above = value > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    result = np.empty(found.size)
    for position, index in enumerate(found):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        estimate = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if 1 <= index <= time.size - 3:
            local_time = time[index - 1:index + 3]
            local_value = value[index - 1:index + 3] - level
            steps = np.diff(local_value)
            if np.all(steps > 0) or np.all(steps < 0):
                scale = abs(local_value[-1] - local_value[0])
                cubic = np.polyfit(local_value / scale, local_time - t0, 3)
                candidate = t0 + np.polyval(cubic, 0.0)
                if t0 <= candidate <= t1:
                    estimate = candidate
        result[position] = estimate
    return result


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasurementError("edges out of order")
    return result


def boundaries(out_edges, ref_edges):
    """Reference edges moved by one common offset to midway between output edges.

    A count that starts on an output edge changes with picoseconds of jitter or of a reference step, so
    every window starts half an output period before the typical first output edge of its cycle.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    periods(ref_edges)
    if out_edges.size < 2:
        raise MeasurementError("fewer than two output edges")
    period = float(np.median(periods(out_edges)))
    following = []
    for edge in ref_edges:
        later = out_edges[out_edges >= edge]
        if later.size:
            following.append(later[0] - edge)
    if not following:
        raise MeasurementError("no output edge after any reference edge")
    # circular mean, because an edge just before a reference edge is one just after it, a period on
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(following) / period)))
    return ref_edges + (angle / (2 * np.pi) * period - period / 2)


def cycles_per_ref(out_edges, ref_edges):
    """Output edges counted in each whole reference cycle, the windows set midway between output edges."""
    out_edges = np.asarray(out_edges, dtype=float)
    starts = boundaries(out_edges, ref_edges)
    if out_edges[0] > starts[0] or out_edges[-1] < starts[-1]:
        raise MeasurementError("output edges do not span the reference cycles")
    counts = np.searchsorted(out_edges, starts[1:]) - np.searchsorted(out_edges, starts[:-1])
    return counts.astype(int)


def corrections(out_edges, ref_edges, ratio):
    """Phase correction of each reference cycle, positive where the injection advanced the ring.

    The pulled edge shortens one output period and lengthens the next, so the free-running period of a cycle
    is the mean of its periods less the two that lie furthest from their median. The correction is the time
    that `ratio` free-running periods would take less the time that the ring took over the cycle.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    counts = cycles_per_ref(out_edges, ref_edges)
    if np.any(counts != ratio):
        raise MeasurementError(f"cycle counts {sorted(set(counts.tolist()))} differ from {ratio}")
    if ratio < 4:
        raise MeasurementError("too few output periods in a reference cycle to find the free-running one")
    result = []
    for start in boundaries(out_edges, ref_edges)[:-1]:
        first = np.searchsorted(out_edges, start)
        span = out_edges[first:first + ratio + 1]
        if span.size < ratio + 1:
            raise MeasurementError("run ends inside a reference cycle")
        spans = np.diff(span)
        undisturbed = np.argsort(np.abs(spans - np.median(spans)))[:ratio - 2]
        result.append(ratio * float(np.mean(spans[undisturbed])) - (span[-1] - span[0]))
    return np.array(result)


def phase_deviation(edges):
    """Excess phase in radians at each edge, against the least-squares straight line through the edges."""
    edges = np.asarray(edges, dtype=float)
    periods(edges)
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return 2 * math.pi * (edges - (intercept + slope * index)) / slope, slope


def spur_dbc(edges, fref):
    """Reference spur in dBc from edge times, by the Fourier coefficient of the excess phase at fref.

    The edges must cover a whole number of reference cycles. For small phase modulation each sideband is
    half the phase amplitude, relative to the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if not (fref > 0 and math.isfinite(fref)):
        raise MeasurementError("reference frequency must be positive")
    phase, period = phase_deviation(edges)
    span = edges[-1] - edges[0] + period
    cycles = span * fref
    if abs(cycles - round(cycles)) > 0.02 or round(cycles) < 1:
        raise MeasurementError(f"edges span {cycles:.3f} reference cycles, not a whole number")
    rotation = np.exp(-2j * math.pi * fref * edges)
    amplitude = 2 * abs(np.sum(phase * rotation)) / edges.size
    if amplitude < RESOLUTION_RAD:
        raise MeasurementError("modulation at the reference frequency below the edge-time resolution")
    return 20 * math.log10(amplitude / 2)


def operating_slope(offsets, shifts, period):
    """Slope of the shift against lateness where it rises through zero (a late ring edge is advanced).

    A step of more than twice the lateness step between neighbours is the wrap of the shift at half a
    period, not a crossing. Sign changes within 10 % of a period of each other are one crossing seen
    through the scatter of dense points. The curve bends near the crossing, so the crossing and the
    slope are the root and the derivative there of a quadratic fitted to the points within 10 % of a
    period of the sign changes, and never to fewer than the six nearest.
    """
    order = np.argsort(offsets)
    offsets, shifts = np.asarray(offsets)[order], np.asarray(shifts)[order]
    x = np.concatenate([offsets - period, offsets, offsets + period])
    y = np.concatenate([shifts, shifts, shifts])
    count = len(offsets)
    changes = []
    for index in range(count, 2 * count):
        rise, run = y[index + 1] - y[index], x[index + 1] - x[index]
        if y[index] < 0 <= y[index + 1] and rise < 2 * run:
            changes.append(x[index] - y[index] * run / rise)
    groups = []
    for change in changes:
        if groups and change - groups[-1][-1] <= 0.1 * period:
            groups[-1].append(change)
        else:
            groups.append([change])
    if len(groups) > 1 and groups[0][0] + period - groups[-1][-1] <= 0.1 * period:
        groups[0] = groups.pop() + [change + period for change in groups[0]]
    if len(groups) != 1:
        raise MeasurementError(f"the phase response has {len(groups)} stable zero crossings, expected one")
    centre = float(np.mean(groups[0]))
    distance = np.abs(x - centre)
    near = distance <= max(0.1 * period, np.sort(distance)[5])
    coefficients = np.polyfit((x[near] - centre) / period, y[near] / period, 2)
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-12 and abs(r.real) <= 0.1]
    if not roots:
        raise MeasurementError("the fit near the operating point has no zero crossing")
    root = min(roots, key=abs)
    slope = float(np.polyval(np.polyder(coefficients), root))
    crossing = centre + root * period
    if crossing >= period / 2:
        crossing -= period
    return crossing, slope


def fm_spur_dbc(kvco_hz_per_volt, ripple_volt, fref):
    """Narrow-band FM estimate Kvco * Vm / (4 pi fref), with Kvco in rad/s/V."""
    value = 2 * math.pi * kvco_hz_per_volt * ripple_volt / (4 * math.pi * fref)
    if not value > 0:
        raise MeasurementError("the estimate needs a positive gain and ripple")
    return 20 * math.log10(value)


def worst(values, pick):
    """The worst of a set of figures: pick is 'min' or 'max'."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite figures to choose from")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasurementError(f"unknown choice {pick}")


def read_raw(path):
    """Read an ngspice binary raw file of one real transient analysis into (time, {name: vector})."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("flags", "") or len(names) != count or count < 2:
        raise MeasurementError(f"{path}: unexpected variables {names}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size < count * points or points < 2:
        raise MeasurementError(f"{path}: holds {values.size} values, expected {count * points}")
    table = values[: count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: table[:, index] for index, name in enumerate(names) if index > 0}
