#!/usr/bin/env python3
"""kavel-therm bench readings: one post script for every transistor bench.

A deck simulates and writes its waveforms with wrdata (single time scale, vector names on the
first line) into its run folder; this script turns them into the figures that the bench prints,
as 'name = number' lines. A reading is N whole ring periods over the time between the first and
the last interpolated rising crossing of OSC inside its window, never a count of edges (R9).
A window prints no figure, and the script exits non-zero, when its ring is dead, stalled or too
slow (fewer edges than 100 kHz gives, a period over 1.5 times the window's median, or no edge
within 1.5 medians of either end), or when the core current is outside its band.

    python3 benches/kt_read.py BENCH        (run in the deck's folder, or $SIGNOFF_DIR)
"""
import bisect
import math
import os
import re
import sys

OSC_VTH = 0.8             # V: OSC is rail to rail on VDD; any mid level reads the same periods
F_FLOOR = 100e3           # Hz: the specification's lowest ring frequency
ICORE_BAND = (30e-9, 600e-9)   # A: I(VDDB) of a live core with the kick off (tt about 100 nA)
T32 = 1.0 / 32768         # s: one cycle of the 32.768 kHz clock
WINDOW = 8 * T32          # s: the transistor runs' window, 244.14 us
SETTLE = 30e-6            # s: settling before the first window
RING_SETTLE = 10e-6       # s: settling before an osc or trim reading; within 0.02% of 30 us
RIPPLE_ON = 518.3e-6      # s: the ripple's amplitude steps up (benches/ripple.sp)
TRIM_TEMPS = (0, 15, 20, 30, 50, 70, 85)
ROW_TEMPS = (0, 15, 30, 50, 70, 85)
# One-point trim (stretch row): the offset read at 50 degC, the slope held at its typical design
# value s = (f70 - f30) / (40 K f50) = 0.4063 %/K, from
# `signoff sim signoff/kavel_therm.toml trim --corner tt --samples 0` (no mismatch).
SLOPE_TYP = 0.004063


class NoReading(Exception):
    """A window or a run that must print no figure."""


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise NoReading(f"{path} was not written: the simulation did not finish")
    with open(path) as fh:
        names = fh.readline().split()
        cols = [[] for _ in names]
        for line in fh:
            parts = line.split()
            if len(parts) != len(names):
                raise NoReading(f"{path}: unparsed line {line.strip()!r}")
            for col, val in zip(cols, parts):
                col.append(float(val))
    if not cols or len(cols[0]) < 2:
        raise NoReading(f"{path}: no data")
    return {name.lower(): col for name, col in zip(names, cols)}


def load_point(path):
    """The one row of a wrdata file written after an operating point (its first column is the
    plot's first vector, not a scale)."""
    if not os.path.exists(path):
        raise NoReading(f"{path} was not written: the simulation did not finish")
    with open(path) as fh:
        rows = [line.split() for line in fh if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise NoReading(f"{path}: not one row under its names")
    try:
        values = [float(v) for v in rows[1]]
    except ValueError:
        raise NoReading(f"{path}: unparsed line {' '.join(rows[1])!r}") from None
    return {name.lower(): v for name, v in zip(rows[0], values)}


def rising(t, v, vth=OSC_VTH):
    """Interpolated times at which v rises through vth."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < vth <= v[i]:
            out.append(t[i - 1] + (vth - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def freq(t, v, a, b, what):
    """Mean ring frequency over [a, b]: whole periods between the first and last crossing."""
    c = [x for x in rising(t, v) if a <= x <= b]
    need = math.floor(F_FLOOR * (b - a))
    if len(c) < need:
        raise NoReading(f"{what}: {len(c)} edges in the window, fewer than the {need} of 100 kHz")
    periods = sorted(c[i + 1] - c[i] for i in range(len(c) - 1))
    med = periods[len(periods) // 2]
    if periods[-1] > 1.5 * med or c[0] - a > 1.5 * med or b - c[-1] > 1.5 * med:
        raise NoReading(f"{what}: the ring stalls inside the window")
    return (len(c) - 1) / (c[-1] - c[0])


def mean(t, y, a, b):
    """Time average of y over [a, b] (trapezoids on the simulator's own points)."""
    acc = 0.0
    for i in range(1, len(t)):
        lo, hi = max(t[i - 1], a), min(t[i], b)
        if hi <= lo:
            continue
        dt = t[i] - t[i - 1]
        ylo = y[i - 1] + (y[i] - y[i - 1]) * (lo - t[i - 1]) / dt
        yhi = y[i - 1] + (y[i] - y[i - 1]) * (hi - t[i - 1]) / dt
        acc += 0.5 * (ylo + yhi) * (hi - lo)
    if t[0] > a or t[-1] < b:
        raise NoReading(f"waveform does not cover {a:g} to {b:g} s")
    return acc / (b - a)


def core_current(d, a, b, what):
    """Mean I(VDDB) over [a, b], inside the band of a live core."""
    i = mean(d["time"], d["i(vmb)"], a, b)
    if not ICORE_BAND[0] <= i <= ICORE_BAND[1]:
        raise NoReading(f"{what}: core current {i * 1e9:.1f} nA outside its band")
    return i


def window_f(path, a, b, what):
    """Frequency over [a, b] of a run file, gated by the core current."""
    d = load(path)
    core_current(d, a, b, what)
    return freq(d["time"], d["v(osc)"], a, b, what)


def slope_per_k(f30, f70):
    """The same corner's slope from its own two-point trim, in Hz per K."""
    s = (f70 - f30) / 40.0
    if s == 0:
        raise NoReading("zero slope: no shift can be read in degC")
    return s


RIPPLE_BEFORE = 2          # clean windows before the ripple's onset
RIPPLE_AFTER = 3           # least windows read after the ripple's onset; the second settles at tt and ss
STEP_BEFORE = 2            # windows at 1.62 V before the step (gear: the two agree within 0.001%)
STEP_AFTER = 7             # least windows read after the supply step; a longer run reads all it holds
STEP_END = SETTLE + STEP_BEFORE * WINDOW + 10e-6   # s: the end of the 10 us step (benches/supply.sp)
SETTLED_TOL = 1e-4         # a settled window agrees with the next within 0.01%


def settled_window(t, osc, start, least):
    """The first window after start, past the first, whose next window agrees within 0.01%:
    (a, b, f). The run must hold at least `least` whole windows after start; all are read.
    Also returns every window's frequency in order."""
    count = int((t[-1] - start) / WINDOW + 1e-3)
    if count < least:
        raise NoReading(f"the run ends at {t[-1] * 1e6:.1f} us, before its last window")
    spans = [(start + k * WINDOW, start + (k + 1) * WINDOW) for k in range(count)]
    fs = [freq(t, osc, a, b, f"window {k + 1} after the change") for k, (a, b) in enumerate(spans)]
    for k in range(1, count - 1):
        if abs(fs[k + 1] / fs[k] - 1) <= SETTLED_TOL:
            return spans[k][0], spans[k][1], fs[k], fs
    raise NoReading("no window after the change agrees with the next within 0.01%: not settled")


def worst_abs(values):
    """The value of largest magnitude (the first of equal ones)."""
    if not values:
        raise NoReading("no values to pick a worst from")
    worst = values[0]
    for v in values[1:]:
        if abs(v) > abs(worst):
            worst = v
    return worst


def shift_bench(prefix, before, start, least):
    """supply and ripple: the shift of the reading between two windows, in degC.

    The run reads `before` windows back to back after settling, at the clean (or 1.62 V)
    supply; the last of them is the reference, and it must agree with the one before it within
    0.01%. After the change (the step's end, or the ripple's onset) it reads every whole window
    that the run holds, at least `least`: the first opens with the change, and the settled one
    is the first after it that agrees with the next within 0.01%. The row holds the larger
    shift of the two. Each window's shift is printed in order as window_shift_c.
    """
    s = slope_per_k(window_f("slope_30", SETTLE, SETTLE + WINDOW, "slope at 30 degC"),
                    window_f("slope_70", SETTLE, SETTLE + WINDOW, "slope at 70 degC"))
    d = load(f"{prefix}.txt")
    t, osc = d["time"], d["v(osc)"]
    w1, w2 = SETTLE + (before - 2) * WINDOW, SETTLE + (before - 1) * WINDOW
    f1 = freq(t, osc, w1, w1 + WINDOW, f"window {before - 1}")
    f2 = freq(t, osc, w2, w2 + WINDOW, f"window {before}")
    if abs(f2 / f1 - 1) > SETTLED_TOL:
        raise NoReading(f"the last two windows before the change differ by "
                        f"{abs(f2 / f1 - 1) * 100:.4f}%: not settled")
    i2 = core_current(d, w2, w2 + WINDOW, f"window {before}")
    a3, b3, f3, after = settled_window(t, osc, start, least)
    fa = after[0]
    i3 = core_current(d, a3, b3, "settled window")
    v2 = mean(t, d["v(vreg)"], w2, w2 + WINDOW)
    v3 = mean(t, d["v(vreg)"], a3, b3)
    first, settled = (fa - f2) / s, (f3 - f2) / s
    print(f"slope_pct_k = {100 * s / f2:.4f}")
    print(f"f_before_khz = {f2 / 1e3:.4f}")
    print(f"f_first_khz = {fa / 1e3:.4f}")
    print(f"f_settled_khz = {f3 / 1e3:.4f}")
    print(f"settled_at_us = {a3 * 1e6:.1f}")
    print(f"icore_shift_pct = {100 * (i3 / i2 - 1):.4f}")
    print(f"vreg_shift_mv = {1e3 * (v3 - v2):.4f}")
    print(f"shift_first_c = {first:.4f}")
    print(f"shift_settled_c = {settled:.4f}")
    print(f"shift_c = {worst_abs([first, settled]):.4f}")
    for f in after:
        print(f"window_shift_c = {(f - f2) / s:.4f}")


def osc():
    a, b = RING_SETTLE, RING_SETTLE + WINDOW
    f = window_f("osc.txt", a, b, "window")
    d = load("osc.txt")
    i = core_current(d, a, b, "window")
    print(f"icore_na = {i * 1e9:.3f}")
    print(f"vreg_v = {mean(d['time'], d['v(vreg)'], a, b):.5f}")
    print(f"freq_khz = {f / 1e3:.4f}")


def typ():
    """One conversion: COUNT against the ring frequency over the counted window.

    kt_ctrl opens its window at the third CLK32K rising edge after START's rising edge (35 us in
    the deck) and closes it 8 cycles later; COUNT is the number of OSC rising edges in between."""
    d = load("typ.txt")
    t = d["time"]
    edges = [x for x in rising(t, d["v(clk32k)"], 0.5 * max(d["v(clk32k)"])) if x > 35e-6]
    if len(edges) < 11:
        raise NoReading("fewer than 11 CLK32K edges after START")
    a, b = edges[2], edges[10]
    f = freq(t, d["v(osc)"], a, b, "counted window")
    i = core_current(d, a, b, "counted window")
    if d["v(done)"][-1] < 0.5:
        raise NoReading("DONE did not rise")
    count = sum(2 ** k for k in range(12) if d[f"v(c{k})"][-1] > 0.5)
    print(f"freq_khz = {f / 1e3:.4f}")
    print(f"icore_na = {i * 1e9:.3f}")
    print(f"vreg_v = {mean(t, d['v(vreg)'], a, b):.5f}")
    print(f"count = {count}")
    print(f"count_err = {count - f * (b - a):.4f}")


def power():
    d = load("power.txt")
    a, b = SETTLE, SETTLE + WINDOW
    f = freq(d["time"], d["v(osc)"], a, b, "window")
    i = core_current(d, a, b, "window")
    p = mean(d["time"], [v * (ib + id_) for v, ib, id_ in
                         zip(d["v(rail)"], d["i(vmb)"], d["i(vmd)"])], a, b)
    print(f"freq_khz = {f / 1e3:.4f}")
    print(f"icore_na = {i * 1e9:.3f}")
    print(f"idd_na = {mean(d['time'], d['i(vmd)'], a, b) * 1e9:.3f}")
    print(f"power_uw = {p * 1e6:.4f}")


def probe(d, name):
    """An inner net's column: the schematic's hierarchical name, or the extracted core's flat one
    (signoff writes v(xdut.xstart.t) as v(xdut.xstart_t) when the core is extracted)."""
    if name in d:
        return d[name]
    head, _, tail = name[:-1].partition("(")
    parts = tail.split(".")
    flat = f"{head}({parts[0]}.{'_'.join(parts[1:])})"
    if flat in d:
        return d[flat]
    raise NoReading(f"neither {name} nor {flat} was written")


KICK_OFF_V = 0.15        # V: kt_startup's kick gate T at most this over a window: kick off (fA)


def kick_off(d, a, b):
    """The kick (kt_startup's nfet stack on PG) is off over [a, b]: its gate T stays low (R11)."""
    t, v = d["time"], probe(d, "v(xdut.xstart.t)")
    peak = max((x for x, y in zip(v, t) if a <= y <= b), default=None)
    if peak is None:
        raise NoReading("no samples of the kick gate in the settled window")
    if peak > KICK_OFF_V:
        raise NoReading(f"the kick is still on in the settled window (gate up to {peak:.3f} V)")


def settle_time(path, t0):
    """Start-up time from t0 (R11), in s.

    The final core current is the mean of the last 100 us; the 100 us before must agree within
    1%, the kick must be off there, and the ring must run over the last window. t is the first
    time after which I(VDDB) stays within +-10% of the final value, and after which OSC runs
    with no stall to the end.
    """
    d = load(path)
    t, i = d["time"], d["i(vmb)"]
    tend = t[-1]
    final = mean(t, i, tend - 100e-6, tend)
    before = mean(t, i, tend - 200e-6, tend - 100e-6)
    if abs(before / final - 1) > 0.01:
        raise NoReading(f"core current not settled at the end ({before:g} then {final:g} A)")
    core_current(d, tend - 100e-6, tend, "last 100 us")
    kick_off(d, tend - 100e-6, tend)
    freq(t, d["v(osc)"], tend - WINDOW, tend, "last window")
    t_i = t0
    for k in range(len(t) - 1, 0, -1):
        if t[k] < t0:
            break
        if abs(i[k] / final - 1) > 0.1:
            t_i = t[k + 1] if k + 1 < len(t) else tend
            break
    c = [x for x in rising(t, d["v(osc)"]) if x >= t0]
    period = 1.0 / freq(t, d["v(osc)"], tend - WINDOW, tend, "last window")
    t_o = c[0]
    for k in range(len(c) - 1, 0, -1):
        if c[k] - c[k - 1] > 3 * period:
            t_o = c[k]
            break
    return max(t_i, t_o) - t0


def startup():
    print(f"t_us = {settle_time('startup.txt', 0.0) * 1e6:.2f}")


def brownout():
    window_f("brownout.txt", 10e-6, 50e-6, "before the dip")  # live before the dip, or no figure
    print(f"t_us = {settle_time('brownout.txt', 110e-6) * 1e6:.2f}")


# The trim deck stops each temperature's transient at the 21st rising edge of OSC after
# RING_SETTLE (its measure's td), so a reading holds 20 whole periods
TRIM_PERIODS = 20


def periods_f(path, a, periods, what):
    """Frequency from a to the end of a run file, over at least the given whole periods."""
    d = load(path)
    t, osc = d["time"], d["v(osc)"]
    if t[-1] <= a:
        raise NoReading(f"{what}: the run ends at {t[-1] * 1e6:.1f} us, before its settling time")
    core_current(d, a, t[-1], what)
    edges = [x for x in rising(t, osc) if x >= a]
    if len(edges) < periods + 1:
        raise NoReading(f"{what}: {max(len(edges) - 1, 0)} whole periods after settling, "
                        f"fewer than {periods}")
    return freq(t, osc, a, t[-1], what)


def trim():
    """Per-sample two-point trim at 30 and 70 degC, read at the row temperatures.

    The reading maps the count to temperature with reading()."""
    f = {T: periods_f(f"trim_{T}", RING_SETTLE, TRIM_PERIODS, f"{T} degC") for T in TRIM_TEMPS}
    for T in TRIM_TEMPS:
        print(f"f{T}_khz = {f[T] / 1e3:.4f}")
    s = (f[70] - f[30]) / (40 * f[50])
    print(f"slope_pct_k = {100 * s:.4f}")
    for T in ROW_TEMPS:
        print(f"error_c = {reading(f[T], f[30], f[70]) - T:.4f}")
    for T in (20, 30, 50, 70):
        print(f"error_20_70_c = {reading(f[T], f[30], f[70]) - T:.4f}")
    for T in ROW_TEMPS:
        print(f"error_1pt_c = {50 + (f[T] / f[50] - 1) / SLOPE_TYP - T:.4f}")


def oppoint():
    """Headroom (R2, R3): each saved device's margin beyond its knee, |Vds| - max(|Vdsat|, 4 kT/q).

    Bias devices are read at their mean over the last 30 us. The ring's starve pfet is read where
    its stage's output rises through half of VREG (its worst crossing): it must still be a
    current source there, halfway through the slow edge that sets the period."""
    # the deck writes 'all': nodes come as NAME and branch currents as SOURCE#branch
    d = {(k if k.startswith("@") or k == "time" else
          f"i({k[:-7]})" if k.endswith("#branch") else f"v({k})"): v
         for k, v in load("oppoint.txt").items()}
    t = d["time"]
    a, b = t[-1] - 30e-6, t[-1]
    core_current(d, a, b, "read window")
    freq(t, d["v(osc)"], a, b, "read window")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    knee_wi = 4 * 8.617333e-5 * (temp + 273.15)
    vreg = mean(t, d["v(vreg)"], a, b)
    devs = sorted({k[: k.rindex("[")] for k in d if k.startswith("@m.") and k.endswith("[vds]")})
    if not devs:
        raise NoReading("no device parameters saved")
    margins = {}
    stacked = {}
    for dev in devs:
        name = dev.split(".")[-2]
        vds, vdsat = d[dev + "[vds]"], d[dev + "[vdsat]"]
        stack = STACK_UNIT.match(name)
        if stack:
            stacked.setdefault(stack.group(1), {})[int(stack.group(2))] = (vds, vdsat)
            continue
        if name in STARVE:
            node, edge = STARVE[name]
            v = d[node] if edge == "rise" else [-x for x in d[node]]
            th = 0.5 * vreg if edge == "rise" else -0.5 * vreg
            at = [x for x in rising(t, v, th) if a <= x <= b]
            if len(at) < 2:
                raise NoReading(f"{name}: its stage output does not swing in the read window")
            m = min(abs(interp(t, vds, x)) - max(abs(interp(t, vdsat, x)), knee_wi) for x in at)
        else:
            m = abs(mean(t, vds, a, b)) - max(abs(mean(t, vdsat, a, b)), knee_wi)
        margins[name] = m
    for name, units in stacked.items():
        if sorted(units) != list(range(1, len(units) + 1)) or len(units) < 2:
            raise NoReading(f"{name}: series units {sorted(units)} saved, not 1 to N")
        vds = sum(abs(mean(t, units[k][0], a, b)) for k in units)
        margins[name] = vds - max(abs(mean(t, units[1][1], a, b)), knee_wi)
    print(f"vg_v = {mean(t, d['v(xdut.iu_rail)'], a, b):.4f}")
    print(f"vreg_v = {mean(t, d['v(vreg)'], a, b):.4f}")
    for name, m in sorted(margins.items()):
        print(f"margin_{name}_v = {m:.4f}")
    print(f"iu_rail_margin_v = {margins['xp6']:.4f}")
    vreg_p = [m for n, m in margins.items() if n in VREG_PFETS]
    print(f"vreg_pfet_margin_v = {min(vreg_p):.4f}")
    print(f"margin_min_v = {min(margins.values()):.4f}")


# The ring's pfets on VREG whose knee the oppoint bench reads (the bias diode and a starve
# pfet; the inverters' input pfets are switches and have no knee to keep), and the starve
# device read at its stage output's mid-swing crossing.
VREG_PFETS = ("xmpd", "xsp1")
# A series stack (units NAME1 drain side to NAMEn source side) is read as one device: the sum of
# its units' Vds beyond the top unit's knee.
STACK_UNIT = re.compile(r"^(xmc[xy])(\d)$")
STARVE = {"xsp1": ("v(xdut.xring.n1)", "rise")}


def interp(t, y, x):
    """y at time x, linear between the simulator's points."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


# The reading's curvature constant, in degC: one design constant, the same for every part (the
# per-part trim is still the two points at 30 and 70 degC). The ring's f(T) is convex; its
# bow after a trim linear in N is +1.82 degC at 0 degC, -0.40 at 50 and +1.16 at 85 at tt,
# nominal (`signoff sim signoff/kavel_therm.toml trim --corner tt --samples 0`). A term
# K x (1 - x), zero at both trim points, takes it out: 1.5 degC left -0.02 to +0.31 there when
# it was chosen (on the design as committed the same run gives -0.03 to +0.28). Chosen from that
# nominal tt run alone, not from the mismatch samples or other corners.
CURVE_K = 1.5


def reading(fx, f30, f70):
    """Two-point trim, linear in the count N (N = f x window), with the fixed curvature term:
    x = (N - N30) / (N70 - N30), T = 30 + 40 x + CURVE_K x (1 - x).

    Linear in N, not in the period 1/N: the ring's comparator period is near linear in T and
    IU bends the other way, so the two curvatures partly cancel in N; in 1/N the error at 0 degC
    is -7 to -11 degC at the five corners (doc/attempts.md, ring attempt 13). Linear in N alone
    leaves up to +2.87 degC over the mismatch samples (doc/attempts.md, trim_error)."""
    x = (fx - f30) / (f70 - f30)
    return 30 + 40 * x + CURVE_K * x * (1 - x)


def lshift():
    """Level shifter at fs, 1.98 V, 0 degC (R4): the latch's pull-down to pull-up ratio.

    The ratio of one side is the latch nfet's drain current with its gate at VREG over the
    opposing cross-coupled pfet's with its gate at VSS, both drains at VDD/2: the latch in its
    old state at the moment it must flip. It is read on the deck's two held copies (XFX, XFY)
    at the end of the run, and the smaller side is the figure. It prints only if the driven copy
    toggles: every RO edge in the read window (after the first period) is followed by an OSC edge
    of the opposite sense through VDD/2 before the next RO edge, and OSC swings within 10% of both
    rails."""
    d = load("lshift.txt")
    t, ro, osc = d["time"], d["v(ro)"], d["v(osc)"]
    vdd, vreg = d["v(vdd)"][-1], d["v(vreg)"][-1]
    start = LSHIFT_DELAY + LSHIFT_PERIOD
    ro_up = [(x, "rise") for x in rising(t, ro, 0.5 * vreg) if x > start]
    ro_down = [(x, "fall") for x in rising(t, [-v for v in ro], -0.5 * vreg) if x > start]
    osc_up = rising(t, osc, 0.5 * vdd)
    osc_down = rising(t, [-v for v in osc], -0.5 * vdd)
    edges = sorted(ro_up + ro_down)
    if len(edges) < 2 * LSHIFT_PERIODS:
        raise NoReading(f"{len(edges)} RO edges in the read window, fewer than {2 * LSHIFT_PERIODS}")
    toggles = 0
    for k, (x, sense) in enumerate(edges):
        end = edges[k + 1][0] if k + 1 < len(edges) else t[-1]
        if not any(x < y < end for y in (osc_down if sense == "rise" else osc_up)):
            raise NoReading(f"OSC does not follow the RO {sense} at {x * 1e6:.3f} us")
        toggles += 1
    window = [v for x, v in zip(t, osc) if x > start]
    if max(window) < 0.9 * vdd or min(window) > 0.1 * vdd:
        raise NoReading(f"OSC swings only {min(window):.3f} to {max(window):.3f} V")
    if d["v(xfx.a)"][-1] < vreg - 0.01 or d["v(xfy.ab)"][-1] < vreg - 0.01:
        raise NoReading("a held copy's latch nfet gate is not at VREG")
    sides = {}
    for side, nfet, pfet in (("x", "xfx.xn3", "xfx.xp3"), ("y", "xfy.xn4", "xfy.xp4")):
        i_n = abs(d[f"@m.{nfet}.msky130_fd_pr__nfet_01v8[id]"][-1])
        i_p = abs(d[f"@m.{pfet}.msky130_fd_pr__pfet_01v8[id]"][-1])
        if i_p == 0:
            raise NoReading(f"side {side}: no pull-up current")
        sides[side] = (i_n, i_p)
    for side, (i_n, i_p) in sides.items():
        print(f"i_pulldown_{side}_ua = {i_n * 1e6:.4f}")
        print(f"i_pullup_{side}_ua = {i_p * 1e6:.4f}")
    print(f"toggles = {toggles}")
    ratios = {side: i_n / i_p for side, (i_n, i_p) in sides.items()}
    print(f"ratio_x = {ratios['x']:.4f}")
    print(f"ratio_y = {ratios['y']:.4f}")
    print(f"ratio = {min(ratios.values()):.4f}")


# The lshift deck's RO: its first edge, its period, and the whole periods after the first
LSHIFT_DELAY = 1e-6
LSHIFT_PERIOD = 4.6e-6
LSHIFT_PERIODS = 5


def mos_terminals(block, net):
    """Drain and source terminals on net of the MOS devices in design/BLOCK.sp: (name, model, d or s)."""
    path = os.path.join(ROOT, "design", f"{block}.sp")
    if not os.path.exists(path):
        raise NoReading(f"{path} is missing")
    lines = []
    with open(path) as fh:
        for line in fh:
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    found = []
    for line in lines:
        parts = line.split()
        if not parts[0].upper().startswith("X") or len(parts) < 6 or "fet_" not in parts[5]:
            continue
        drain, _, source, _ = (p.upper() for p in parts[1:5])
        for term, node in (("d", drain), ("s", source)):
            if node == net.upper():
                found.append((parts[0].lower(), parts[5].lower(), term))
    if not found:
        raise NoReading(f"no MOS terminal on {net} in {path}")
    return found


def leakage():
    """Stray current on every node of the PTAT loop and on ring stage 1's P1 and N1 at ff, 85 degC
    (R6), in % of IU.

    A node's stray current is the sum of magnitudes, over every MOS drain and source on it (found
    in the design files), of the junction current (ibd or ibs), the GIDL current and, at a drain,
    the impact-ionisation current, plus the channel current of each device there that must be
    off (LEAK_OFF). Magnitudes are added, so no leak is credited against another. IU is the pair A
    branch current (XP1a plus XP1b). The ring is frozen with stage 1 mid-rise, and each stage's
    slow edge sees the same strays in turn, so one stage stands for the ring. Values are read at
    the end of the run, which must agree with its start within 0.1% (IU) and keep the kick off."""
    d = {(k if k.startswith("@") or k == "time" else
          f"i({k[:-7]})" if k.endswith("#branch") else f"v({k})"): v
         for k, v in load("leakage.txt").items()}
    icore = d["i(vmb)"]
    if not ICORE_BAND[0] <= icore[-1] <= ICORE_BAND[1]:
        raise NoReading(f"core current {icore[-1] * 1e9:.1f} nA outside its band")
    iu_run = [abs(a) + abs(b) for a, b in zip(d["@m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[id]"],
                                              d["@m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[id]"])]
    iu = iu_run[-1]
    if abs(iu_run[0] / iu - 1) > 1e-3:
        raise NoReading(f"IU moves from {iu_run[0] * 1e9:.3f} to {iu * 1e9:.3f} nA: a false operating point")
    if max(d["v(xdut.xstart.t)"]) > KICK_OFF_V:
        raise NoReading("the kick is on")
    if abs(d["v(xdut.xring.n1)"][-1] - 0.2) > 1e-3:
        raise NoReading("stage 1 is not held mid-rise")
    strays = {}
    seen = set()
    for node, places in LEAK_NODES.items():
        total = 0.0
        for block, inst, net in places:
            for dev, model, term in mos_terminals(block, net):
                name = f"@m.{inst}.{dev}.m{model}"
                parts = ["ibd", "igidl", "isub"] if term == "d" else ["ibs", "igisl"]
                if f"{inst}.{dev}" in LEAK_OFF:
                    parts.append("id")
                    seen.add(f"{inst}.{dev}")
                for part in parts:
                    key = f"{name}[{part}]"
                    if key not in d:
                        raise NoReading(f"{key} is not saved by the deck")
                    total += abs(d[key][-1])
        strays[node] = total
    for dev in LEAK_OFF:
        if dev not in seen:
            raise NoReading(f"{dev} is off but has no terminal on the summed nodes")
    print(f"iu_na = {iu * 1e9:.3f}")
    for node, stray in strays.items():
        print(f"leak_{node}_pa = {stray * 1e12:.3f}")
    for node, stray in strays.items():
        print(f"leak_{node}_pct = {100 * stray / iu:.5f}")
    print(f"leak_pct = {100 * sum(strays.values()) / iu:.5f}")


# Nodes whose stray current the leakage bench sums: (block file, instance in the deck, net).
# The PTAT part is every net of kt_ptat that carries a branch current of the loop, so that its
# stray current moves IU: the mirror's gate PG (with the kick and the assist on it), the diodes
# NG, NB and NC, the copy's ends VX and VY and its cascode sources DX and DY, the midpoints of the
# series units (M1A, M1B, M2M, MCX1 to MCX3, MCY1 to MCY3; two junctions each), and the
# mirror's drains under the cascodes (PXA, PXB, PXY, PX5). Left out: IU_RAIL,
# IU_RING and PXR, the output branches, whose stray current changes what the rail and the ring
# get, not IU; and the start-up's own nodes (S, E, EB, EN, T, AX and the stacks' midpoints), which
# reach the loop only through the kick and the assist, whose channels are counted on PG. The
# start-up has gates only on NG, and the kit's models carry no gate current.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAK_NODES = {"pg": [("kt_ptat", "xdut.xptat", "PG"), ("kt_startup", "xdut.xstart", "PG")],
              **{net.lower(): [("kt_ptat", "xdut.xptat", net)] for net in (
                  "NG", "NB", "NC", "VX", "VY", "DX", "DY", "M1A", "M1B", "M2M",
                  "MCX1", "MCX2", "MCX3", "MCY1", "MCY2", "MCY3", "PXA", "PXB", "PXY", "PX5")},
              "p1": [("kt_ring", "xdut.xring", "P1")],
              "n1": [("kt_ring", "xdut.xring", "N1")]}
# Devices that are off in the frozen state: the kick, the assist, stage 1's input nfet
LEAK_OFF = ("xdut.xstart.xmk", "xdut.xstart.xma", "xdut.xring.xin1")


# The noise bench (benches/noise.sp): the product's window, the sensitivity step on PB, the
# ring bias diode whose noise stands for each starve pfet's own
NOISE_WINDOW = 256 * T32   # s: 7.8125 ms
NOISE_F_LOW = 0.01         # Hz: lowest frequency integrated, the bottom of the deck's .noise grid
NOISE_F_HIGH = 1e6         # Hz: the grid must reach this far (the window's filter is -78 dB there)
NOISE_STEP_AT = 275e-6     # s: the 0.4 nA sink on PB steps on
NOISE_AFTER = 300e-6       # s: the window read after the step
NOISE_DIODE = "m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt"


def loglog(xs, ys, x):
    """ys at x, linear in log-log between the points (xs rising, ys positive)."""
    if not xs[0] <= x <= xs[-1]:
        raise NoReading(f"{x:g} is outside the grid {xs[0]:g} to {xs[-1]:g}")
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    a = math.log(x / x0) / math.log(x1 / x0)
    return math.exp(math.log(y0) + a * (math.log(y1) - math.log(y0)))


def window_variance(freqs, psd, t_w, f_low, repeat=False):
    """Variance of the integral over t_w of a process of one-sided density psd: the integral of
    psd(f) |H(f)|^2 from f_low to the grid's end, H(f) = t_w sinc(pi f t_w).

    With repeat, the variance of the difference of two back-to-back windows over 2, which takes
    |H|^2 2 sin^2(pi f t_w) and converges for flicker noise. Above 64 lobes the sinc's square is
    replaced by its mean over a lobe, 1 / (2 (pi f t_w)^2) (3/4 over the same for repeat)."""
    if len(freqs) < 2 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise NoReading("the noise grid is not rising")
    if any(not v > 0 for v in psd):
        raise NoReading("the noise density is not positive")
    if freqs[0] > f_low:
        raise NoReading(f"the noise grid starts at {freqs[0]:g} Hz, above {f_low:g} Hz")
    lobe, top = 1.0 / t_w, 64.0 / t_w
    grid = [f_low * 10 ** (k / 200) for k in range(int(200 * math.log10(lobe / f_low)) + 1)]
    grid += [lobe + k * lobe / 16 for k in range(16 * 63 + 1)]
    grid += [top * 10 ** (k / 200) for k in range(1, int(200 * math.log10(freqs[-1] / top)) + 1)]
    grid = [f for f in grid if f <= freqs[-1]]

    def weight(f):
        x = math.pi * f * t_w
        if f > top:
            return t_w ** 2 * (0.75 if repeat else 0.5) / x ** 2
        h = t_w ** 2 * (math.sin(x) / x) ** 2
        return h * 2 * math.sin(x) ** 2 if repeat else h

    g = [loglog(freqs, psd, f) * weight(f) for f in grid]
    return sum(0.5 * (g[k] + g[k - 1]) * (grid[k] - grid[k - 1]) for k in range(1, len(grid)))


def noise():
    """The reading's rms noise over the product's window (256 cycles), an estimate from .noise.

    The starve pfets' gate drive Vsg = VREG - PB carries the bias chain's noise to every stage at
    once, so it is frequency noise S_f = (df/dVsg)^2 S_v, with df/dVsg from the sink step on PB.
    The count's variance is the integral of S_f |H|^2 from NOISE_F_LOW. Each starve pfet's own
    noise is that of the bias diode XMPD (the same device at the same current): its flicker, one
    stage in three, as frequency noise over 3; its white part as period jitter, acting on its own
    stage's slow edge only (the slow edges taken as the whole period), var = f0^2 T_w
    (gm/Id)^2 S_v / 2. The input devices' noise is not included."""
    op = load_point("noise_op.txt")
    gm = abs(op[f"@{NOISE_DIODE}[gm]"])
    ip = abs(op[f"@{NOISE_DIODE}[id]"])
    if not ICORE_BAND[0] <= op["i(vmb)"] <= ICORE_BAND[1]:
        raise NoReading(f"core current {op['i(vmb)'] * 1e9:.1f} nA outside its band at the operating point")
    if op["v(xdut.xstart.t)"] > KICK_OFF_V:
        raise NoReading("the kick is on at the operating point")
    if not (gm > 0 and ip > 0):
        raise NoReading("the bias diode carries no current")
    spec = load("noise_spec.txt")
    freqs = spec["frequency"]
    if freqs[-1] < NOISE_F_HIGH:
        raise NoReading(f"the noise grid ends at {freqs[-1]:g} Hz, below {NOISE_F_HIGH:g} Hz")
    total = [v * v for v in spec["onoise_spectrum"]]
    flicker = [v * v for v in spec[f"onoise.{NOISE_DIODE}.1overf"]]
    white = spec[f"onoise.{NOISE_DIODE}.id"][0] ** 2

    d = load("noise_step.txt")
    t = d["time"]
    if t[-1] < NOISE_AFTER + WINDOW - 1e-9:
        raise NoReading(f"the step run ends at {t[-1] * 1e6:.1f} us, before its second window")
    vsg = [a - b for a, b in zip(d["v(vreg)"], d["v(xdut.xring.pb)"])]
    spans = [(SETTLE, SETTLE + WINDOW), (NOISE_AFTER, NOISE_AFTER + WINDOW)]
    f_a, f_b = (freq(t, d["v(osc)"], a, b, f"window {k + 1}") for k, (a, b) in enumerate(spans))
    for k, (a, b) in enumerate(spans):
        core_current(d, a, b, f"window {k + 1}")
    v_a, v_b = (mean(t, vsg, a, b) for a, b in spans)
    if not (v_b > v_a and f_b > f_a):
        raise NoReading(f"the sink on PB moved Vsg by {1e3 * (v_b - v_a):.4f} mV and f by "
                        f"{f_b - f_a:.1f} Hz: both must rise")
    dfdv = (f_b - f_a) / (v_b - v_a)
    s = slope_per_k(window_f("slope_30", SETTLE, SETTLE + WINDOW, "slope at 30 degC"),
                    window_f("slope_70", SETTLE, SETTLE + WINDOW, "slope at 70 degC"))

    t_w = NOISE_WINDOW
    var_bias = dfdv ** 2 * window_variance(freqs, total, t_w, NOISE_F_LOW)
    var_flicker = dfdv ** 2 * window_variance(freqs, flicker, t_w, NOISE_F_LOW) / 3
    var_white = f_a ** 2 * t_w * (gm / ip) ** 2 * white / 2
    rep_bias = dfdv ** 2 * window_variance(freqs, total, t_w, NOISE_F_LOW, repeat=True)
    rep_flicker = dfdv ** 2 * window_variance(freqs, flicker, t_w, NOISE_F_LOW, repeat=True) / 3
    counts = math.sqrt(var_bias + var_flicker + var_white)
    repeat = math.sqrt(rep_bias + rep_flicker + var_white)
    per_k = s * t_w
    print(f"f_khz = {f_a / 1e3:.4f}")
    print(f"slope_pct_k = {100 * s / f_a:.4f}")
    print(f"dfdv_khz_mv = {(dfdv / 1e6):.5f}")
    print(f"gm_id_per_v = {gm / ip:.3f}")
    print(f"bias_counts_rms = {math.sqrt(var_bias):.4f}")
    print(f"own_flicker_counts_rms = {math.sqrt(var_flicker):.4f}")
    print(f"own_white_counts_rms = {math.sqrt(var_white):.4f}")
    print(f"noise_counts_rms = {counts:.4f}")
    print(f"noise_c_rms = {counts / per_k:.5f}")
    print(f"repeat_counts_rms = {repeat:.4f}")
    print(f"repeat_c_rms = {repeat / per_k:.5f}")


# The loop bench (benches/loop.sp): PG's two sides, and the tolerances of its readings
LOOP_P5 = "@m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[id]"
LOOP_NCX = ("@m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[id]",
            "@m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[id]")
LOOP_KCL_TOL = 0.02      # share of the sink that XP5 and XNCX may leave unaccounted at PG
LOOP_LINEAR_TOL = 0.02   # the two half steps' gains agree within this
LOOP_HOLD_TOL = 1e-3     # the transient keeps the core current within 0.1% of the operating point


def loop():
    """PTAT loop gain at DC: the return ratio at PG, T = dI(XNCX) / dI(XP5) under a sink on PG.

    The sweep is three closed-loop operating points with the sink at 0, d and 2d, in either
    order. T is read
    across the whole sweep and must agree between its two halves (small signal), the sink must
    equal dI(XP5) - dI(XNCX) (nothing else on PG carries it), and the transient after the sweep
    must hold the core current (no false operating point)."""
    d = load("loop.txt")
    order = sorted(range(len(d["i-sweep"])), key=lambda k: d["i-sweep"][k])
    d = {name: [col[k] for k in order] for name, col in d.items()}
    sink = d["i-sweep"]
    if (len(sink) != 3 or not sink[2] > 0 or abs(sink[0]) > 1e-3 * sink[2]
            or abs(2 * sink[1] - sink[2]) > 1e-3 * sink[2]):
        raise NoReading(f"the sink sweep is {sink}, not 0, d, 2d")
    icore = d["i(vmb)"]
    for i in icore:
        if not ICORE_BAND[0] <= i <= ICORE_BAND[1]:
            raise NoReading(f"core current {i * 1e9:.1f} nA outside its band")
    if max(d["v(xdut.xstart.t)"]) > KICK_OFF_V:
        raise NoReading("the kick is on")
    p5 = [abs(v) for v in d[LOOP_P5.lower()]]
    ncx = [abs(a) + abs(b) for a, b in zip(*(d[n.lower()] for n in LOOP_NCX))]
    dp, dx, ds = p5[2] - p5[0], ncx[2] - ncx[0], sink[2] - sink[0]
    if dp <= 0:
        raise NoReading("the sink on PG does not raise the reference unit's current")
    unaccounted = (dp - dx - ds) / ds
    if abs(unaccounted) > LOOP_KCL_TOL:
        raise NoReading(f"{100 * unaccounted:.2f}% of the sink is not carried by XP5 and XNCX")
    low = (ncx[1] - ncx[0]) / (p5[1] - p5[0])
    high = (ncx[2] - ncx[1]) / (p5[2] - p5[1])
    if abs(high - low) > LOOP_LINEAR_TOL:
        raise NoReading(f"the half steps give {low:.4f} and {high:.4f}: not small signal")
    hold = load("loop_hold.txt")["i(vmb)"]
    if abs(hold[-1] / icore[0] - 1) > LOOP_HOLD_TOL:
        raise NoReading(f"the core current moves from {icore[0] * 1e9:.3f} to {hold[-1] * 1e9:.3f} nA "
                        "in the transient: a false operating point")
    print(f"icore_na = {icore[0] * 1e9:.3f}")
    print(f"icore_per_sink = {(icore[2] - icore[0]) / ds:.3f}")
    print(f"unaccounted_pct = {100 * unaccounted:.4f}")
    print(f"loop_gain = {dx / dp:.4f}")


BENCHES = {"oppoint": oppoint, "typ": typ, "osc": osc, "trim": trim, "power": power, "startup": startup, "brownout": brownout,
           "lshift": lshift, "leakage": leakage, "noise": noise, "loop": loop,
           "supply": lambda: shift_bench("step", STEP_BEFORE, STEP_END, STEP_AFTER),
           "ripple": lambda: shift_bench("ripple", RIPPLE_BEFORE, RIPPLE_ON, RIPPLE_AFTER)}

if __name__ == "__main__":
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[sys.argv[1]]()
    except NoReading as e:
        print(f"no figure: {e}")
        sys.exit(1)
