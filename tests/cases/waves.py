# Synthetic bench waveforms

import bisect

HIGH = 1.8        # V: OSC high level
EDGE = 2e-9       # s: OSC rise and fall time


def pwl(corners):
    """A function of t, linear between the (t, v) corners and flat outside them."""
    times = [t for t, _ in corners]
    values = [v for _, v in corners]

    def at(t):
        k = bisect.bisect_right(times, t)
        if k == 0:
            return values[0]
        if k == len(times):
            return values[-1]
        t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    at.corners = times
    return at


def pulses(starts, high_time, level=HIGH, edge=EDGE):
    """OSC as trapezoids that start rising at each of starts and stay high for high_time."""
    corners = [(0.0, 0.0)]
    for s in starts:
        corners += [(s, 0.0), (s + edge, level), (s + high_time, level), (s + high_time + edge, 0.0)]
    return pwl(corners)


def periodic(freq, first, end):
    """Rising-edge start times of a ring at freq, from first until end."""
    out = []
    k = 0
    while first + k / freq < end:
        out.append(first + k / freq)
        k += 1
    return out


def crossing(start, vth=0.8, level=HIGH, edge=EDGE):
    """Where a pulse that starts rising at start crosses vth."""
    return start + edge * vth / level


def constant(value):
    return lambda t: value


def write(path, end, columns, step=1e-6):
    """Write columns ({name: function of t}) as wrdata does, on a grid of step plus every corner."""
    grid = {k * step for k in range(int(end / step) + 1)} | {end}
    for fn in columns.values():
        grid.update(x for x in getattr(fn, "corners", ()) if 0 <= x <= end)

    # Drop times that print alike, so no two rows share a time
    times = sorted({float(f"{t:.10e}") for t in grid if 0 <= t <= end})

    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{name:<17}" for name in ["time", *columns]) + "\n")
        for t in times:
            fh.write(" " + " ".join(f"{x: .10e} " for x in [t, *(fn(t) for fn in columns.values())]) + "\n")
