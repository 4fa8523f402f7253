#!/usr/bin/env python3
# Tests of benches/kt_read.py

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KT_READ = os.path.join(ROOT, "benches", "kt_read.py")
sys.path[:0] = [os.path.join(ROOT, "benches"), CASES]

import check  # noqa: E402
from check import close, fails, test  # noqa: E402
import kt_read as kt  # noqa: E402
import waves  # noqa: E402
from waves import constant, crossing, periodic, pulses, pwl  # noqa: E402

ICORE = 140e-9
VREG = 0.92


def no_reading(fn, *args):
    try:
        fn(*args)
    except kt.NoReading:
        return
    raise AssertionError(f"{fn.__name__} gave a reading")


def ring(freq, first=1e-6, end=274.2e-6, duty=0.5):
    """A live ring: OSC of freq from first to end."""
    return pulses(periodic(freq, first, end), duty / freq)


def arrays(fn, end, step=1e-6):
    """fn sampled as a run file would hold it: (t, v)."""
    grid = sorted({float(f"{x:.10e}") for x in
                   [k * step for k in range(int(end / step) + 1)] + [end] + getattr(fn, "corners", [])
                   if 0 <= x <= end})
    return grid, [fn(x) for x in grid]


def run(bench, folder):
    """kt_read.py BENCH on a run folder, as signoff calls it: (exit code, figures, output)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = folder
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    done = subprocess.run([sys.executable, KT_READ, bench], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            figures.setdefault(m.group(1), []).append(float(m.group(2)))
    return done.returncode, figures, done.stdout + done.stderr


def expect_figures(bench, folder, want, tol=6e-5):
    code, figures, out = run(bench, folder)
    if code != 0:
        raise AssertionError(f"{bench} exited {code}: {out.strip()[-300:]}")
    for name, values in want.items():
        values = values if isinstance(values, list) else [values]
        got = figures.get(name)
        if got is None or len(got) != len(values):
            raise AssertionError(f"{bench} printed {name} = {got}, expected {values}")
        for g, w in zip(got, values):
            close(g, w, tol, f"{bench} {name}")


def expect_no_figure(bench, folder, because=None):
    """No figure and a non-zero exit, for the reason that because (a regular expression) names."""
    code, figures, out = run(bench, folder)
    if code == 0 or figures:
        raise AssertionError(f"{bench} exited {code} and printed {sorted(figures)}")
    if because and not re.search(because, out):
        raise AssertionError(f"{bench} gave no figure, but not because {because!r}: {out.strip()[-300:]}")


# Edges and frequency

@test
def rising_edges_not_falling():
    starts = periodic(250e3, 1e-6, 60e-6)
    t, v = arrays(ring(250e3, end=60e-6, duty=0.25), 60e-6)
    got = kt.rising(t, v)
    if len(got) != len(starts):
        raise AssertionError(f"{len(got)} rising edges, expected {len(starts)}")
    for g, s in zip(got, starts):
        close(g, crossing(s), 1e-13, "rising crossing")


@test
def rising_counts_a_touch_of_vth_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    got = kt.rising(t, [0.0, 0.8, 0.8, 1.8, 0.8, 1.8])
    if got != [1.0]:
        raise AssertionError(f"crossings {got}, expected [1.0]")


@test
def freq_of_known_squares():
    for f in (250e3, 137e3, 412.5e3):
        t, v = arrays(ring(f), 274.2e-6)
        close(kt.freq(t, v, kt.SETTLE, kt.SETTLE + kt.WINDOW, "window"), f, 1e-6 * f, "frequency")


@test
def freq_ignores_duty():
    t, v = arrays(ring(250e3, duty=0.2), 274.2e-6)
    close(kt.freq(t, v, kt.SETTLE, kt.SETTLE + kt.WINDOW, "window"), 250e3, 0.25, "frequency")


@test
def freq_slow_ring_gives_none():
    t, v = arrays(ring(90e3), 274.2e-6)
    no_reading(kt.freq, t, v, kt.SETTLE, kt.SETTLE + kt.WINDOW, "window")


@test
def freq_dead_ring_gives_none():
    for level in (0.0, 1.8):
        t, v = arrays(constant(level), 274.2e-6)
        no_reading(kt.freq, t, v, kt.SETTLE, kt.SETTLE + kt.WINDOW, "window")
    t, v = arrays(pulses(periodic(250e3, 1e-6, 274.2e-6), 2e-6, level=0.7), 274.2e-6)
    no_reading(kt.freq, t, v, kt.SETTLE, kt.SETTLE + kt.WINDOW, "window")


@test
def freq_stall_early_or_late_gives_none():
    a, b = kt.SETTLE, kt.SETTLE + kt.WINDOW
    late_start = periodic(250e3, 120e-6, 274.2e-6)
    early_stop = periodic(250e3, 1e-6, 150e-6)
    for starts in (late_start, early_stop):
        t, v = arrays(pulses(starts, 2e-6), 274.2e-6)
        no_reading(kt.freq, t, v, a, b, "window")


@test
def freq_long_period_first_or_last():
    a, b = kt.SETTLE, kt.SETTLE + kt.WINDOW
    base = periodic(250e3, 1e-6, 274.2e-6)
    for where in (10, len(base) - 8):
        for stretch, live in ((1.6, False), (1.4, True)):
            starts = base[:where] + [s + (stretch - 1) * 4e-6 for s in base[where:]]
            t, v = arrays(pulses(starts, 2e-6), 274.2e-6)
            if live:
                kt.freq(t, v, a, b, "window")
            else:
                no_reading(kt.freq, t, v, a, b, "window")


# Means, currents and the run files

@test
def mean_of_a_ramp():
    t = [0.0, 1.0, 2.0, 3.0]
    close(kt.mean(t, [0.0, 2.0, 4.0, 6.0], 0.5, 2.5), 3.0, 1e-12, "mean")
    close(kt.mean(t, [5.0, 5.0, 5.0, 5.0], 0.0, 3.0), 5.0, 1e-12, "mean")
    no_reading(kt.mean, t, [0.0] * 4, 0.5, 3.5)


@test
def core_current_band_both_sides():
    t, v = arrays(ring(250e3), 274.2e-6)
    for current, live in ((ICORE, True), (5e-9, False), (1e-6, False)):
        d = {"time": t, "i(vmb)": [current] * len(t), "v(osc)": v}
        if live:
            close(kt.core_current(d, kt.SETTLE, 274e-6, "window"), current, 1e-15, "core current")
        else:
            no_reading(kt.core_current, d, kt.SETTLE, 274e-6, "window")


@test
def load_missing_file_fails():
    no_reading(kt.load, os.path.join(CASES, "no_such_run.txt"))


@test
def load_garbled_line_fails():
    no_reading(kt.load, os.path.join(CASES, "garbled_columns.txt"))
    no_reading(kt.load, os.path.join(CASES, "header_only.txt"))
    fails(kt.load, os.path.join(CASES, "garbled_number.txt"))


@test
def load_names_are_lower_case():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.txt")
        waves.write(path, 3e-6, {"V(OSC)": constant(1.8)})
        d = kt.load(path)
        if sorted(d) != ["time", "v(osc)"] or len(d["time"]) != 4:
            raise AssertionError(f"columns {sorted(d)}")


@test
def slope_and_reading():
    close(kt.slope_per_k(230e3, 270e3), 1e3, 1e-9, "slope")
    no_reading(kt.slope_per_k, 230e3, 230e3)
    close(kt.reading(230e3, 230e3, 270e3), 30.0, 1e-12, "reading at 30 degC")
    close(kt.reading(270e3, 230e3, 270e3), 70.0, 1e-12, "reading at 70 degC")
    close(kt.reading(250e3, 230e3, 270e3), 50 + kt.CURVE_K / 4, 1e-12, "reading at 50 degC")
    close(kt.reading(200e3, 230e3, 270e3), -0.75 * 40 + 30 - kt.CURVE_K * 0.75 * 1.75, 1e-9,
          "reading below the trim")


# Worst picks

@test
def kick_off_takes_the_peak_either_end():
    a, b = 2.9e-3, 3e-3
    for peak_at in (a + 1e-6, b - 1e-6):
        for height, off in ((0.3, False), (0.1, True)):
            gate = pwl([(0, 0.0), (peak_at - 1e-6, 0.0), (peak_at, height), (peak_at + 1e-6, 0.0)])
            t, v = arrays(gate, 3e-3)
            d = {"time": t, "v(xdut.xstart.t)": v}
            if off:
                kt.kick_off(d, a, b)
            else:
                no_reading(kt.kick_off, d, a, b)

    # a peak outside the window, on either side, is not the window's
    for peak_at in (a - 5e-6, b + 5e-6):
        gate = pwl([(0, 0.0), (peak_at - 1e-6, 0.0), (peak_at, 1.0), (peak_at + 1e-6, 0.0)])
        t, v = arrays(gate, 3.01e-3)
        kt.kick_off({"time": t, "v(xdut.xstart.t)": v}, a, b)


@test
def worst_abs_either_order():
    pick = getattr(kt, "worst_abs", None)
    if pick is None:
        raise AssertionError("kt_read has no worst_abs")
    for values, want in (([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5),
                         ([-0.3, 0.5], 0.5), ([0.2, -0.2], 0.2)):
        got = pick(values)
        if got != want:
            raise AssertionError(f"worst_abs({values}) = {got}, expected {want}")
    no_reading(pick, [])


def startup_run(path, osc_starts, current, end=3e-3, gate=None):
    waves.write(path, end, {"v(osc)": pulses(osc_starts, 2e-6), "i(vmb)": current,
                            "v(xdut.xstart.t)": gate or constant(0.0)})


def ramp_to(final, start, stop):
    return pwl([(0, 0.0), (start, 0.0), (stop, final)])


@test
def settle_time_takes_the_later_of_current_and_ring():
    # the current enters +-10% at 374.5 us, so its time is the next sample, 375 us
    current = ramp_to(150e-9, 100e-6, 405e-6)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "startup.txt")
        startup_run(path, periodic(250e3, 600e-6, 3e-3), current)
        close(kt.settle_time(path, 0.0), crossing(600e-6), 1e-12, "ring later")
        startup_run(path, periodic(250e3, 200e-6, 3e-3), current)
        close(kt.settle_time(path, 0.0), 375e-6, 1e-12, "current later")


@test
def settle_time_takes_the_last_stall():
    current = ramp_to(150e-9, 100e-6, 405e-6)
    starts = periodic(250e3, 200e-6, 500e-6) + periodic(250e3, 900e-6, 3e-3)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "startup.txt")
        startup_run(path, starts, current)
        close(kt.settle_time(path, 0.0), crossing(900e-6), 1e-12, "after the stall")


@test
def settle_time_refuses_an_unsettled_end():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "startup.txt")
        starts = periodic(250e3, 200e-6, 3e-3)
        startup_run(path, starts, ramp_to(150e-9, 100e-6, 3e-3))
        no_reading(kt.settle_time, path, 0.0)
        kick = pwl([(0, 0.0), (2.95e-3, 0.0), (2.951e-3, 0.5), (2.96e-3, 0.0)])
        startup_run(path, starts, ramp_to(150e-9, 100e-6, 405e-6), gate=kick)
        no_reading(kt.settle_time, path, 0.0)


def oppoint_run(path, margins, starve_first, starve_last):
    """An oppoint run: margins {device: margin} of the bias devices, and the starve pfet's at its
    first and last mid-swing crossing of n1 in the read window (30 to 60 us)."""
    vdsat = 0.2
    devices = {"xp1a": "xptat.xp1a.msky130_fd_pr__pfet_01v8", "xp6": "xptat.xp6.msky130_fd_pr__pfet_01v8",
               "xmpd": "xring.xmpd.msky130_fd_pr__pfet_01v8_lvt"}
    columns = {"osc": ring(250e3, end=60e-6), "vreg": constant(VREG), "xdut.iu_rail": constant(1.3),
               "xdut.xring.n1": pulses(periodic(250e3, 1e-6, 60e-6), 2e-6, level=VREG, edge=1e-6),
               "vmb#branch": constant(ICORE)}
    for name, inst in devices.items():
        columns[f"@m.xdut.{inst}[vds]"] = constant(-(margins[name] + vdsat))
        columns[f"@m.xdut.{inst}[vdsat]"] = constant(-vdsat)
    first, last = 33.5e-6, 57.5e-6
    columns["@m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[vds]"] = pwl(
        [(0, -(starve_first + vdsat)), (first, -(starve_first + vdsat)), (last, -(starve_last + vdsat))])
    columns["@m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"] = constant(-vdsat)
    waves.write(path, 60e-6, columns, step=0.5e-6)


@test
def oppoint_least_margin_either_order():
    cases = [({"xp1a": 0.30, "xp6": 0.25, "xmpd": 0.15}, 0.40 - 0.2, 0.12, 0.12, 0.12),
             ({"xp1a": 0.30, "xp6": 0.25, "xmpd": 0.07}, 0.14, 0.40 - 0.2, 0.07, 0.07),
             ({"xp1a": 0.05, "xp6": 0.25, "xmpd": 0.15}, 0.18, 0.14, 0.05, 0.14)]
    with tempfile.TemporaryDirectory() as folder:
        for margins, first, last, least, vreg_least in cases:
            oppoint_run(os.path.join(folder, "oppoint.txt"), margins, first, last)
            expect_figures("oppoint", folder, {
                "margin_min_v": least, "vreg_pfet_margin_v": vreg_least, "iu_rail_margin_v": 0.25,
                "margin_xsp1_v": min(first, last), "vreg_v": VREG})


@test
def oppoint_knee_when_vdsat_is_small():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "oppoint.txt")
        oppoint_run(path, {"xp1a": 0.30, "xp6": 0.25, "xmpd": 0.15}, 0.2, 0.2)
        text = open(path).read().splitlines()
        names = text[0].split()
        col = names.index("@m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[vdsat]")
        rows = [line.split() for line in text[1:]]
        for row in rows:
            row[col] = "-5.0000000000e-02"
        with open(path, "w") as fh:
            fh.write(text[0] + "\n" + "".join(" " + "  ".join(row) + "\n" for row in rows))
        knee = 4 * 8.617333e-5 * 300.15
        expect_figures("oppoint", folder, {"margin_xp1a_v": 0.5 - knee})


# Bench entry points on synthetic run folders

def osc_run(folder, freq=250e3, current=ICORE, osc=None):
    waves.write(os.path.join(folder, "osc.txt"), 254.2e-6,
                {"v(osc)": osc or ring(freq, end=254.2e-6), "v(vreg)": constant(VREG), "i(vmb)": constant(current),
                 "i(vmd)": constant(115e-9)})


@test
def osc_bench_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        for freq in (250e3, 137e3):
            osc_run(folder, freq)
            expect_figures("osc", folder, {"freq_khz": freq / 1e3, "icore_na": 140.0, "vreg_v": VREG})


@test
def osc_bench_dead_core_stall_and_bad_files():
    with tempfile.TemporaryDirectory() as folder:
        osc_run(folder, current=5e-9)
        expect_no_figure("osc", folder, "core current")
        osc_run(folder, osc=pulses(periodic(250e3, 1e-6, 150e-6), 2e-6))
        expect_no_figure("osc", folder, "stall")
        for case, because in (("garbled_columns.txt", "unparsed"), ("garbled_number.txt", "float"),
                              ("header_only.txt", "no data")):
            shutil.copy(os.path.join(CASES, case), os.path.join(folder, "osc.txt"))
            expect_no_figure("osc", folder, because)
        os.remove(os.path.join(folder, "osc.txt"))
        expect_no_figure("osc", folder, "not written")


def trim_f(temp):
    """The trim cases' ring: 200 kHz plus 1 kHz per degC."""
    return 200e3 + 1e3 * temp


def trim_run(folder, periods=24, broken=None, how=None):
    """trim_T files as the trim deck writes them; broken names one temperature spoilt by how."""
    for temp in kt.TRIM_TEMPS:
        f = trim_f(temp)
        end = kt.RING_SETTLE + periods / f
        osc, current = ring(f, end=end), constant(ICORE)
        if temp == broken:
            if how == "missing":
                continue
            if how == "dead core":
                current = constant(5e-9)
            if how == "stops":
                osc, end = pulses(periodic(f, 1e-6, kt.RING_SETTLE + periods / f / 2), 0.5 / f), 225e-6
            if how == "stall":
                middle = kt.RING_SETTLE + periods / f / 2
                starts = periodic(f, 1e-6, middle) + periodic(f, middle + 3 / f, end + 3 / f)
                osc, end = pulses(starts, 0.5 / f), end + 3 / f
            if how == "short":
                end = 15 / f
        waves.write(os.path.join(folder, f"trim_{temp}"), end, {"v(osc)": osc, "i(vmb)": current})
        if temp == broken and how == "garbled":
            shutil.copy(os.path.join(CASES, "garbled_columns.txt"), os.path.join(folder, f"trim_{temp}"))


@test
def trim_bench_known_answer():
    # f = 200 + T kHz: s = 40 / (40 x 250) = 0.4 %/K; x = (T - 30) / 40; the error is K x (1 - x)
    def bow(temp):
        x = (temp - 30) / 40
        return kt.CURVE_K * x * (1 - x)

    with tempfile.TemporaryDirectory() as folder:
        trim_run(folder)
        want = {f"f{temp}_khz": trim_f(temp) / 1e3 for temp in kt.TRIM_TEMPS}
        want["slope_pct_k"] = 0.4
        want["error_c"] = [bow(temp) for temp in (0, 15, 30, 50, 70, 85)]
        want["error_20_70_c"] = [bow(temp) for temp in (20, 30, 50, 70)]
        want["error_1pt_c"] = [50 + (trim_f(temp) / 250e3 - 1) / kt.SLOPE_TYP - temp
                               for temp in (0, 15, 30, 50, 70, 85)]
        expect_figures("trim", folder, want)


@test
def trim_bench_spoilt_temperature_gives_none():
    for temp, how, because in ((0, "missing", "not written"), (50, "dead core", "core current"),
                               (85, "stall", "stall"), (20, "stops", "periods"), (30, "short", "periods"),
                               (70, "garbled", "unparsed")):
        with tempfile.TemporaryDirectory() as folder:
            trim_run(folder, broken=temp, how=how)
            try:
                expect_no_figure("trim", folder, because)
            except AssertionError as e:
                raise AssertionError(f"{how} at {temp} degC: {e}")


@test
def power_bench_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        columns = {"v(osc)": ring(250e3), "v(vreg)": constant(VREG), "v(rail)": constant(1.8),
                   "i(vmb)": constant(100e-9), "i(vmd)": constant(120e-9)}
        waves.write(os.path.join(folder, "power.txt"), 274.2e-6, columns)
        expect_figures("power", folder, {"freq_khz": 250.0, "icore_na": 100.0, "idd_na": 120.0,
                                         "power_uw": 1.8 * 220e-9 * 1e6})
        columns["i(vmb)"] = constant(1e-9)
        waves.write(os.path.join(folder, "power.txt"), 274.2e-6, columns)
        expect_no_figure("power", folder, "core current")


def typ_run(folder, count, done_at=406e-6):
    period = 1 / 32768
    columns = {"v(osc)": ring(250e3, end=420e-6), "v(vreg)": constant(VREG),
               "v(clk32k)": pulses(periodic(32768, 40e-6, 420e-6), 15.2568e-6),
               "i(vmb)": constant(ICORE), "i(vmd)": constant(115e-9),
               "v(done)": pwl([(0, 0.0), (done_at, 0.0), (done_at + 1e-9, 1.0)])}
    for k in range(12):
        columns[f"v(c{k})"] = constant(float(count >> k & 1))
    waves.write(os.path.join(folder, "typ.txt"), 420e-6, columns)
    return 8 * period


@test
def typ_bench_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        window = typ_run(folder, 61)
        expect_figures("typ", folder, {"freq_khz": 250.0, "icore_na": 140.0, "vreg_v": VREG,
                                       "count": 61, "count_err": 61 - 250e3 * window})
        typ_run(folder, 61, done_at=1.0)
        expect_no_figure("typ", folder, "DONE")


@test
def startup_and_brownout_benches():
    with tempfile.TemporaryDirectory() as folder:
        startup_run(os.path.join(folder, "startup.txt"), periodic(250e3, 600e-6, 3e-3),
                    ramp_to(150e-9, 100e-6, 405e-6))
        expect_figures("startup", folder, {"t_us": crossing(600e-6) * 1e6}, tol=0.006)

        # live until the dip at 50 us, back from 110 us; the ring restarts at 700 us
        current = pwl([(0, ICORE), (50e-6, ICORE), (60e-6, 0.0), (120e-6, 0.0), (420e-6, ICORE)])
        starts = periodic(250e3, 1e-6, 55e-6) + periodic(250e3, 700e-6, 3.11e-3)
        path = os.path.join(folder, "brownout.txt")
        startup_run(path, starts, current, end=3.11e-3)
        expect_figures("brownout", folder, {"t_us": (crossing(700e-6) - 110e-6) * 1e6}, tol=0.006)
        startup_run(path, periodic(250e3, 700e-6, 3.11e-3), current, end=3.11e-3)
        expect_no_figure("brownout", folder, "before the dip")


def lshift_run(folder, ratio_x, ratio_y, skip=None, osc_high=1.8):
    """An lshift run: RO on VREG, OSC following it inverted 20 ns later, the held copies' currents."""
    period = kt.LSHIFT_PERIOD
    starts = periodic(1 / period, kt.LSHIFT_DELAY, 28.6e-6)
    osc, level = [(0, osc_high)], osc_high
    for s in starts:
        for edge_at, new in ((s, 0.0), (s + period / 2, osc_high)):
            if edge_at != skip:
                osc += [(edge_at + 20e-9, level), (edge_at + 22e-9, new)]
                level = new
    columns = {"v(vdd)": constant(1.8), "v(vreg)": constant(VREG),
               "v(ro)": pulses(starts, period / 2, level=VREG, edge=10e-9), "v(osc)": pwl(osc),
               "v(xfx.a)": constant(VREG), "v(xfy.ab)": constant(VREG)}
    for nfet, pfet, ratio in (("xfx.xn3", "xfx.xp3", ratio_x), ("xfy.xn4", "xfy.xp4", ratio_y)):
        columns[f"@m.{nfet}.msky130_fd_pr__nfet_01v8[id]"] = constant(ratio * 1e-6)
        columns[f"@m.{pfet}.msky130_fd_pr__pfet_01v8[id]"] = constant(-1e-6)
    waves.write(os.path.join(folder, "lshift.txt"), 28.6e-6, columns, step=0.1e-6)
    return starts


@test
def lshift_smaller_side_either_order():
    with tempfile.TemporaryDirectory() as folder:
        for ratio_x, ratio_y in ((2.0, 3.0), (3.0, 2.0)):
            lshift_run(folder, ratio_x, ratio_y)
            expect_figures("lshift", folder, {"ratio_x": ratio_x, "ratio_y": ratio_y, "ratio": 2.0})

        # a missed edge or a short swing reads no figure
        starts = lshift_run(folder, 2.0, 3.0)
        lshift_run(folder, 2.0, 3.0, skip=starts[3])
        expect_no_figure("lshift", folder, "does not follow")
        lshift_run(folder, 2.0, 3.0, osc_high=1.5)
        expect_no_figure("lshift", folder, "swings")


@test
def supply_bench_unsettled_windows_either_order():
    # the last two windows before the step differ by 0.02%, the faster first or second; equal,
    # they read no shift
    with tempfile.TemporaryDirectory() as folder:
        for temp in (30, 70):
            waves.write(os.path.join(folder, f"slope_{temp}"), 274.2e-6,
                        {"v(osc)": ring(trim_f(temp)), "i(vmb)": constant(ICORE)})
        edge = kt.SETTLE + (kt.STEP_BEFORE - 1) * kt.WINDOW
        for first, second in ((250e3, 250.05e3), (250.05e3, 250e3), (250e3, 250e3)):
            starts = periodic(first, 1e-6, edge) + periodic(second, edge + 0.5 / second, 3.2e-3)
            waves.write(os.path.join(folder, "step.txt"), 3.2e-3,
                        {"v(osc)": pulses(starts, 1e-6), "v(vreg)": constant(VREG),
                         "i(vmb)": constant(ICORE)})
            if first == second:
                expect_figures("supply", folder, {"shift_c": 0.0})
            else:
                expect_no_figure("supply", folder, "not settled")

        # the ring's start before the settling time is not read
        starts = periodic(249e3, 1e-6, kt.SETTLE) + periodic(250e3, kt.SETTLE + 0.5 / 250e3, 3.2e-3)
        waves.write(os.path.join(folder, "step.txt"), 3.2e-3,
                    {"v(osc)": pulses(starts, 1e-6), "v(vreg)": constant(VREG),
                     "i(vmb)": constant(ICORE)})
        expect_figures("supply", folder, {"shift_c": 0.0})


@test
def supply_bench_holds_the_larger_window_either_order():
    # slope 1 kHz/K; 250 kHz before the step, then the first window and the settled rest
    with tempfile.TemporaryDirectory() as folder:
        for temp in (30, 70):
            waves.write(os.path.join(folder, f"slope_{temp}"), 274.2e-6,
                        {"v(osc)": ring(trim_f(temp)), "i(vmb)": constant(ICORE)})
        end = kt.STEP_END + kt.STEP_AFTER * kt.WINDOW + 1e-6
        for first, rest, want in ((250.5e3, 250.2e3, 0.5), (249.9e3, 250.3e3, 0.3),
                                  (249.5e3, 250.2e3, -0.5)):
            second = kt.STEP_END + kt.WINDOW
            starts = (periodic(250e3, 1e-6, kt.STEP_END) + periodic(first, kt.STEP_END + 0.5 / first, second)
                      + periodic(rest, second + 0.5 / rest, end))
            waves.write(os.path.join(folder, "step.txt"), end,
                        {"v(osc)": pulses(starts, 1e-6), "v(vreg)": constant(VREG),
                         "i(vmb)": constant(ICORE)})
            expect_figures("supply", folder, {"shift_first_c": (first - 250e3) / 1e3,
                                              "shift_settled_c": (rest - 250e3) / 1e3,
                                              "shift_c": want}, tol=2e-3)

        # a run that ends before its last window reads no figure
        short = end - kt.WINDOW
        waves.write(os.path.join(folder, "step.txt"), short,
                    {"v(osc)": pulses(periodic(250e3, 1e-6, short), 1e-6), "v(vreg)": constant(VREG),
                     "i(vmb)": constant(ICORE)})
        expect_no_figure("supply", folder, "before its last window")


# Leakage bench

# A leakage run's device parameters at 1 pA each: the stray current of each summed node in pA,
# counted by hand from design/ (3 at a drain: ibd, igidl, isub; 2 at a source: ibs, igisl; 1 more
# for an off device's channel)
LEAK_EXPECTED_PA = {"pg": 19, "ng": 12, "nb": 18, "nc": 12, "vx": 9, "vy": 13, "dx": 7, "dy": 7,
                    "m1a": 5, "m1b": 5, "m2m": 5, "mcx1": 5, "mcx2": 5, "mcx3": 5,
                    "mcy1": 5, "mcy2": 5, "mcy3": 5, "pxa": 10, "pxb": 10, "pxy": 7, "px5": 7,
                    "p1": 5, "n1": 7}
LEAK_IU = 20e-9


def leakage_run(folder, drop=None, kick=0.0, iu_start=LEAK_IU):
    """A leakage run holding every device parameter that benches/leakage.sp saves, at +-1 pA
    (the signs alternate), with IU from XP1a and XP1b; drop leaves one parameter out."""
    with open(os.path.join(ROOT, "benches", "leakage.sp")) as fh:
        saved = [w for w in re.findall(r"@m\.\S+", fh.read())
                 if not re.search(r"\.xp1[ab]\..*\[id\]$", w)]
    columns = {"vmb#branch": constant(ICORE), "xdut.xstart.t": constant(kick),
               "xdut.xring.n1": constant(0.2)}
    for k, name in enumerate(saved):
        if name != drop:
            columns[name] = constant(1e-12 if k % 2 else -1e-12)
    iu = pwl([(0, iu_start), (50e-6, LEAK_IU)])
    for dev in ("xp1a", "xp1b"):
        columns[f"@m.xdut.xptat.{dev}.msky130_fd_pr__pfet_01v8[id]"] = lambda t: -iu(t) / 2
    waves.write(os.path.join(folder, "leakage.txt"), 50e-6, columns)
    return saved


@test
def leakage_bench_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        leakage_run(folder)
        total = sum(LEAK_EXPECTED_PA.values()) * 1e-12
        want = {"iu_na": 20.0, "leak_pct": 100 * total / LEAK_IU}
        for node, pa in LEAK_EXPECTED_PA.items():
            want[f"leak_{node}_pa"] = float(pa)
            want[f"leak_{node}_pct"] = 100 * pa * 1e-12 / LEAK_IU
        expect_figures("leakage", folder, want, tol=1e-5)
        code, figures, out = run("leakage", folder)
        nodes = {m.group(1) for name in figures if (m := re.fullmatch(r"leak_(\w+)_pa", name))}
        if nodes != set(LEAK_EXPECTED_PA):
            raise AssertionError(f"leakage summed {sorted(nodes)}, "
                                 f"expected {sorted(LEAK_EXPECTED_PA)}")


@test
def leakage_bench_refuses_bad_runs():
    with tempfile.TemporaryDirectory() as folder:
        # a parameter on NB that the deck does not save
        leakage_run(folder, drop="@m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[ibd]")
        expect_no_figure("leakage", folder, "not saved by the deck")
        leakage_run(folder, kick=0.3)
        expect_no_figure("leakage", folder, "kick is on")
        leakage_run(folder, iu_start=1.01 * LEAK_IU)
        expect_no_figure("leakage", folder, "false operating point")


# Noise and loop benches

def write_rows(path, names, rows):
    """A wrdata file of the given rows under the given names."""
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            fh.write(" " + " ".join(f"{x: .10e} " for x in row) + "\n")


@test
def window_variance_of_white_and_flicker():
    freqs = [1e-4 * 10 ** (k / 20) for k in range(20 * 11 + 1)]
    for t_w in (kt.NOISE_WINDOW, 2 * kt.NOISE_WINDOW):
        white = [1.0] * len(freqs)
        close(kt.window_variance(freqs, white, t_w, 1e-3), t_w / 2, 5e-3 * t_w / 2, "white variance")
        close(kt.window_variance(freqs, white, t_w, 1e-3, repeat=True), t_w / 2, 5e-3 * t_w / 2,
              "white repeat variance")
        # flicker: the Allan variance of 1/f frequency noise is 2 ln2 h, whatever the lowest frequency
        flicker = [1.0 / f for f in freqs]
        want = 2 * math.log(2) * t_w ** 2
        close(kt.window_variance(freqs, flicker, t_w, 1e-3, repeat=True), want, 1e-2 * want,
              "flicker repeat variance")


@test
def window_variance_refuses_bad_grids():
    freqs = [10 ** (k / 10) for k in range(-30, 71)]
    no_reading(kt.window_variance, freqs, [1.0] * len(freqs), kt.NOISE_WINDOW, 1e-4)
    no_reading(kt.window_variance, freqs, [1.0] * 50 + [0.0] + [1.0] * 50, kt.NOISE_WINDOW, 1e-2)
    no_reading(kt.window_variance, freqs[::-1], [1.0] * len(freqs), kt.NOISE_WINDOW, 1e-2)


@test
def load_point_one_row():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "op.txt")
        write_rows(path, ["vreg", "v(vreg)", "i(vmb)"], [[0.9, 0.9, 1.4e-7]])
        got = kt.load_point(path)
        close(got["i(vmb)"], 1.4e-7, 1e-18, "operating point current")
        write_rows(path, ["vreg", "i(vmb)"], [[0.9, 1.4e-7], [0.9, 1.5e-7]])
        no_reading(kt.load_point, path)
        with open(path, "w") as fh:
            fh.write(" vreg i(vmb)\n 0.9 1.4e-7x\n")
        no_reading(kt.load_point, path)
        no_reading(kt.load_point, os.path.join(folder, "missing.txt"))


NOISE_DIODE = kt.NOISE_DIODE
NOISE_GM, NOISE_ID = 3.2e-7, 2.3e-8


def noise_run(folder, f_before=250e3, f_after=254e3, dv=1e-3, spec=(2e-6, 1e-7, 2e-7),
              current=ICORE):
    """A noise run: the held operating point, a white spectrum of (total, diode flicker, diode
    white) in V/sqrt(Hz), the step run with f and Vsg moving at 275 us, and the slope runs."""
    names = ["vreg", f"@{NOISE_DIODE}[gm]", f"@{NOISE_DIODE}[id]", "v(vreg)",
             "v(xdut.xring.pb)", "i(vmb)", "v(xdut.xstart.t)"]
    write_rows(os.path.join(folder, "noise_op.txt"), names,
               [[VREG, NOISE_GM, -NOISE_ID, VREG, 0.45, current, 1e-8]])
    freqs = [1e-2 * 10 ** (k / 20) for k in range(20 * 9 + 1)]
    write_rows(os.path.join(folder, "noise_spec.txt"),
               ["frequency", "onoise_spectrum", f"onoise.{NOISE_DIODE}.1overf",
                f"onoise.{NOISE_DIODE}.id"], [[f, *spec] for f in freqs])
    starts = periodic(f_before, 1e-6, 275e-6) + periodic(f_after, 275e-6 + 1 / f_before, 545e-6)
    waves.write(os.path.join(folder, "noise_step.txt"), 545e-6,
                {"v(osc)": pulses(starts, 1e-6), "v(vreg)": constant(VREG),
                 "v(xdut.xring.pb)": pwl([(0, 0.45), (275e-6, 0.45), (276e-6, 0.45 - dv)]),
                 "i(vmb)": constant(current)})
    for temp in (30, 70):
        waves.write(os.path.join(folder, f"slope_{temp}"), 274.2e-6,
                    {"v(osc)": ring(trim_f(temp)), "i(vmb)": constant(ICORE)})


def noise_expected(f_before=250e3, f_after=254e3, dv=1e-3, spec=(2e-6, 1e-7, 2e-7)):
    t_w = kt.NOISE_WINDOW
    dfdv = (f_after - f_before) / dv
    var_bias = dfdv ** 2 * spec[0] ** 2 * t_w / 2
    var_flicker = dfdv ** 2 * spec[1] ** 2 * t_w / 6
    var_white = f_before ** 2 * t_w * (NOISE_GM / NOISE_ID) ** 2 * spec[2] ** 2 / 2
    counts = math.sqrt(var_bias + var_flicker + var_white)
    per_k = (trim_f(70) - trim_f(30)) / 40 * t_w
    return {"f_khz": f_before / 1e3, "dfdv_khz_mv": dfdv / 1e6,
            "bias_counts_rms": math.sqrt(var_bias), "own_white_counts_rms": math.sqrt(var_white),
            "noise_counts_rms": counts, "noise_c_rms": counts / per_k}


@test
def noise_bench_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        noise_run(folder)
        want = noise_expected()
        code, figures, out = run("noise", folder)
        if code != 0:
            raise AssertionError(f"noise exited {code}: {out.strip()[-300:]}")
        for name, value in want.items():
            got = figures.get(name)
            if got is None or len(got) != 1:
                raise AssertionError(f"noise printed {name} = {got}")
            close(got[0], value, 5e-3 * value, f"noise {name}")
        # twice the step in f with the same Vsg step: twice the bias noise
        noise_run(folder, f_after=258e3)
        code, figures, out = run("noise", folder)
        close(figures["bias_counts_rms"][0], 2 * want["bias_counts_rms"],
              1e-2 * want["bias_counts_rms"], "noise bias_counts_rms at twice the sensitivity")


@test
def noise_bench_refuses_bad_runs():
    with tempfile.TemporaryDirectory() as folder:
        noise_run(folder, dv=-1e-3)
        expect_no_figure("noise", folder, "both must rise")
        noise_run(folder, f_after=246e3)
        expect_no_figure("noise", folder, "both must rise")
        noise_run(folder, current=1e-9)
        expect_no_figure("noise", folder, "core current")
        noise_run(folder)
        shutil.copy(os.path.join(CASES, "garbled_number.txt"), os.path.join(folder, "noise_spec.txt"))
        expect_no_figure("noise", folder)
        noise_run(folder)
        os.remove(os.path.join(folder, "noise_op.txt"))
        expect_no_figure("noise", folder, "not written")
        noise_run(folder)
        with open(os.path.join(folder, "noise_spec.txt")) as fh:
            lines = fh.readlines()
        with open(os.path.join(folder, "noise_spec.txt"), "w") as fh:
            fh.writelines(lines[:-40])
        expect_no_figure("noise", folder, "grid ends")


def loop_run(folder, gain=0.8, extra=0.0, dead=None, hold_shift=0.0, bend=0.0, descending=True):
    """A loop run: the sink at 0, 20 and 40 pA with XP5 and XNCX moving as a loop of this gain.
    extra is a share of the sink taken by something else, bend a change of gain in the upper half."""
    names = ["i-sweep", "i(vmb)", "v(xdut.pg)", "v(xdut.xstart.t)", kt.LOOP_P5, *kt.LOOP_NCX]
    p5, ncx = 9.86e-9, 9.86e-9
    rows = []
    for k, sink in enumerate((0.0, 20e-12, 40e-12)):
        if k:
            g = gain + (bend if k == 2 else 0.0)
            step = (1 - extra) * 20e-12 / (1 - g)
            p5, ncx = p5 + step, ncx + g * step
        icore = 0.4e-9 if dead == k else 101e-9 + 50 * sink
        rows.append([sink, icore, 0.8 - 1e7 * sink, 2e-8, p5, ncx / 2, ncx / 2])
    write_rows(os.path.join(folder, "loop.txt"), names, rows[::-1] if descending else rows)
    write_rows(os.path.join(folder, "loop_hold.txt"), ["time", "i(vmb)", "v(xdut.xstart.t)"],
               [[k * 1e-6, 101e-9 * (1 + hold_shift * k / 50), 2e-8] for k in range(51)])


@test
def loop_bench_known_answer_either_order():
    with tempfile.TemporaryDirectory() as folder:
        for gain in (0.8, 0.5):
            for descending in (True, False):
                loop_run(folder, gain=gain, descending=descending)
                expect_figures("loop", folder, {"loop_gain": gain, "icore_per_sink": 50.0,
                                                "icore_na": 101.0, "unaccounted_pct": 0.0},
                               tol=2e-3)


@test
def loop_bench_refuses_bad_runs():
    with tempfile.TemporaryDirectory() as folder:
        loop_run(folder, extra=0.1)
        expect_no_figure("loop", folder, "not carried")
        loop_run(folder, dead=2)
        expect_no_figure("loop", folder, "core current")
        loop_run(folder, hold_shift=2e-3)
        expect_no_figure("loop", folder, "false operating point")
        loop_run(folder, bend=0.05)
        expect_no_figure("loop", folder, "not small signal")
        loop_run(folder)
        os.remove(os.path.join(folder, "loop_hold.txt"))
        expect_no_figure("loop", folder, "not written")
        loop_run(folder)
        shutil.copy(os.path.join(CASES, "garbled_number.txt"), os.path.join(folder, "loop.txt"))
        expect_no_figure("loop", folder)


def main():
    return 1 if check.run() else 0


if __name__ == "__main__":
    sys.exit(main())
