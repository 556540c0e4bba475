"""Transient waveforms: crossings, sampled values, integrals and charges"""

from wiscell.measure.curves import MeasureError, Table, interpolate


def check_wave(times: list, values: list) -> None:
    """A waveform needs matching times and values, at least two points, and times that rise."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching times and values of at least two points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("the times of a waveform go backwards")


def crossing(times: list, values: list, level: float, rising: bool, after: float = None) -> float:
    """Time of the first crossing of level in the given direction, at or after a time."""
    check_wave(times, values)
    start = times[0] if after is None else after
    for k in range(len(times) - 1):
        t0, t1, v0, v1 = times[k], times[k + 1], values[k], values[k + 1]
        if t1 < start:
            continue
        crossed = v0 < level <= v1 if rising else v0 > level >= v1
        if crossed:
            t = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            if t >= start:
                return t
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4f} V after {start * 1e9:.3f} ns")


def crossings(times: list, values: list, level: float, rising: bool) -> list:
    """Every crossing of level in the given direction, in time order; a garbled waveform is an error."""
    check_wave(times, values)
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def value_at(times: list, values: list, t: float) -> float:
    """Value at time t by linear interpolation, t inside the waveform."""
    check_wave(times, values)
    if not times[0] <= t <= times[-1]:
        raise MeasureError(f"{t * 1e9:.3f} ns lies outside the run ({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns)")
    return interpolate(times, values, t)


def supply(table: Table, name: str = "v(vdd)") -> float:
    """The supply of a run, which must not move and must be positive."""
    levels = table[name]
    if max(levels) - min(levels) > 1e-6:
        raise MeasureError(f"{table.path}: the supply moves within the run")
    if not levels[0] > 0:
        raise MeasureError(f"{table.path}: supply {levels[0]} V is not positive")
    return levels[0]


def window(times: list, t0: float, t1: float) -> None:
    """A time window must lie inside the run and have a positive length."""
    if not t1 > t0:
        raise MeasureError(f"the window from {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns is empty")
    if t0 < times[0] or t1 > times[-1]:
        raise MeasureError(f"the window from {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns leaves the run "
                           f"({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns)")


def _pieces(times: list, values: list, t0: float, t1: float) -> list:
    """The waveform cut to [t0, t1], with interpolated end points."""
    check_wave(times, values)
    window(times, t0, t1)
    inner = [(t, v) for t, v in zip(times, values) if t0 < t < t1]
    return [(t0, value_at(times, values, t0))] + inner + [(t1, value_at(times, values, t1))]


def integral(times: list, values: list, t0: float, t1: float) -> float:
    """Trapezoidal integral of values over [t0, t1]."""
    points = _pieces(times, values, t0, t1)
    return sum((b - a) * (u + v) / 2 for (a, u), (b, v) in zip(points, points[1:]))


def supply_energy(times: list, volts: list, amps: list, t0: float, t1: float) -> float:
    """Energy delivered by a source over [t0, t1], J.

    amps is ngspice's current through the source, which is negative while the
    source delivers, so the delivered power is -v * i.
    """
    check_wave(times, volts)
    check_wave(times, amps)
    power = [-v * i for v, i in zip(volts, amps)]
    return integral(times, power, t0, t1)


def rising_charge(times: list, volts: list, amps: list, t0: float, t1: float) -> float:
    """Charge that a source delivers while its voltage rises, over [t0, t1], C.

    A control line driven by a CMOS gate draws its charge from the supply only
    on the rising edge; an ideal source takes it back on the falling edge. So
    only the steps where the source's voltage rises are counted. amps is
    ngspice's current through the source (negative while it delivers).
    """
    check_wave(times, volts)
    check_wave(times, amps)
    vs = _pieces(times, volts, t0, t1)
    ins = _pieces(times, amps, t0, t1)
    charge = 0.0
    for (a, v0), (b, v1), (_, i0), (_, i1) in zip(vs, vs[1:], ins, ins[1:]):
        if v1 > v0:
            charge += -(b - a) * (i0 + i1) / 2
    return charge
