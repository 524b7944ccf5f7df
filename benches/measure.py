"""Measurements that the comshift benches make on ngspice results."""

import cmath
import math


class MeasureError(ValueError):
    pass


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def unwrap_deg(angles):
    if not angles:
        raise MeasureError("no phase values")
    out = [angles[0]]
    for angle in angles[1:]:
        out.append(out[-1] + wrap_deg(angle - out[-1]))
    return out


def phase_span_deg(angles):
    # Neighbouring points must be less than 180 degrees apart, so the sweep needs enough points.
    unwrapped = unwrap_deg(angles)
    return max(unwrapped) - min(unwrapped)


def slope_ratio(angles):
    """Largest step of an evenly spaced phase sweep over its mean step; 1 is a straight law."""
    unwrapped = unwrap_deg(angles)
    if len(unwrapped) < 3:
        raise MeasureError("a slope ratio needs at least three points")
    steps = [abs(b - a) for a, b in zip(unwrapped, unwrapped[1:])]
    mean = abs(unwrapped[-1] - unwrapped[0]) / len(steps)
    if mean == 0.0:
        raise MeasureError("no phase change over the sweep")
    return max(steps) / mean


def first_fall_through_zero(xs, values):
    """First x where values fall from positive to zero or below, linearly interpolated."""
    if len(xs) != len(values) or len(xs) < 2:
        raise MeasureError("need at least two matched points")
    for (x0, v0), (x1, v1) in zip(zip(xs, values), zip(xs[1:], values[1:])):
        if v0 > 0.0 >= v1:
            return x0 + (x1 - x0) * v0 / (v0 - v1)
    raise MeasureError("no fall through zero in the sweep")


def db20(value):
    magnitude = abs(value)
    if magnitude <= 0.0:
        raise MeasureError("zero magnitude has no dB value")
    return 20.0 * math.log10(magnitude)


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| of a two-port."""
    delta = s11 * s22 - s12 * s21
    product = abs(s12 * s21)
    if product == 0.0:
        return math.inf, abs(delta)
    k = (1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2.0 * product)
    return k, abs(delta)


def tone_phasor(times, values, frequency, start, stop):
    """Complex amplitude of one tone over a window cut to whole periods (trapezoidal sums)."""
    if len(times) != len(values):
        raise MeasureError("time and value columns differ in length")
    period = 1.0 / frequency
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1:
        raise MeasureError("window shorter than one period")
    stop = start + cycles * period
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 8 * cycles:
        raise MeasureError(f"only {len(points)} samples in {cycles} periods")
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        e0 = cmath.exp(-2j * math.pi * frequency * t0)
        e1 = cmath.exp(-2j * math.pi * frequency * t1)
        total += 0.5 * (v0 * e0 + v1 * e1) * (t1 - t0)
    span = points[-1][0] - points[0][0]
    if span <= 0.0:
        raise MeasureError("empty window")
    return 2.0 * total / span


def relative_phase_deg(times, reference, signal, frequency, start, stop):
    """Phase of signal against reference at one frequency, in (-180, 180]."""
    ref = tone_phasor(times, reference, frequency, start, stop)
    sig = tone_phasor(times, signal, frequency, start, stop)
    if abs(ref) == 0.0 or abs(sig) == 0.0:
        raise MeasureError("no tone in the window")
    return wrap_deg(math.degrees(cmath.phase(sig / ref)))


def peak_to_peak(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {stop}")
    return max(window) - min(window)


def decay_ratio(times, values, early, late):
    """Peak-to-peak in the late window over the early one; below 1 means the ring dies away."""
    first = peak_to_peak(times, values, *early)
    if first == 0.0:
        raise MeasureError("no response in the early window")
    return peak_to_peak(times, values, *late) / first


def settling_time(times, values, target, tolerance, start):
    """First time from start after which values stay within tolerance (relative) of target."""
    if target == 0.0:
        raise MeasureError("target of zero has no relative band")
    band = abs(target) * tolerance
    settled = None
    for t, v in zip(times, values):
        if t < start:
            continue
        if abs(v - target) <= band:
            if settled is None:
                settled = t
        else:
            settled = None
    if settled is None:
        raise MeasureError("never settles inside the band")
    return settled - start


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Input power at which gain has fallen by drop_db from the gain at the lowest input."""
    if len(input_dbm) != len(output_dbm) or len(input_dbm) < 2:
        raise MeasureError("need at least two matched power points")
    pairs = sorted(zip(input_dbm, output_dbm))
    small_gain = pairs[0][1] - pairs[0][0]
    previous = None
    for pin, pout in pairs:
        drop = small_gain - (pout - pin)
        if drop >= drop_db:
            if previous is None:
                raise MeasureError("already compressed at the lowest input")
            p0, d0 = previous
            return p0 + (drop_db - d0) * (pin - p0) / (drop - d0)
        previous = (pin, drop)
    raise MeasureError("no compression inside the sweep")


def read_columns(path, columns, header=False):
    """Rows of a wrdata file as lists of floats, with exactly the expected number of columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if header and number == 1:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows
