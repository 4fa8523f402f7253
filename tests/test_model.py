#!/usr/bin/env python3
# Tests of the model bench

import math
import os
import shutil
import sys
import tempfile

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]

import check  # noqa: E402
from check import close, fails, test  # noqa: E402
import fit  # noqa: E402
import kt_read  # noqa: E402
import model_bench as bench  # noqa: E402
import model_sweep as sweep  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


# A model with round coefficients, near the design's own
KNOWN = {
    "ring_source": {"i30": 19.8e-9, "m": 0.53, "c": -0.33, "kv": 0.004},
    "rail_source": {"i30": 19.5e-9, "m": 0.50, "c": -0.37, "kv": 0.012},
    "rail": {"v0": 0.919, "v1": -0.0188, "v2": 0.0006, "kv": 0.0068, "n0": 1.55, "n1": -0.08,
             "n2": 0.056},
    "ring": {"a0": 12.35, "a1": 0.133, "a2": 0.004, "a3": 0.0011, "alpha0": 0.91, "alpha1": -0.032,
             "beta0": 0.016, "beta1": 0.033, "q0": -28.68, "q1": 0.121, "q2": 0.0139, "qi0": -0.057,
             "qi1": -0.019, "qv0": 1.36, "qv1": 0.2},
}


# Numbers and netlists

@test
def spice_numbers():
    close(bench.spice_number("3.1e-15"), 3.1e-15, 1e-27, "3.1e-15")
    close(bench.spice_number("3.1f"), 3.1e-15, 1e-27, "3.1f")
    close(bench.spice_number("2meg"), 2e6, 1e-6, "2meg")
    close(bench.spice_number("4.5pF"), 4.5e-12, 1e-24, "4.5pF")
    for text in ("abc", "3.1.2", "", "e-15"):
        fails(bench.spice_number, text, kind=bench.BenchError)


@test
def wiring_known_sum():
    lines, outputs, total = bench.ring_wiring(case("model_netlist.spice"), case("model_schematic.sp"))
    close(outputs, 7.0, 1e-9, "fF on N1, N2 and RO")
    close(total, 11.5, 1e-9, "fF on every ring and level shifter net")
    want = {"CXCw1 xring.n1 0 4e-15", "CXCw2 ro vreg 2e-15", "CXCw3 xring.n2 xls.a 1e-15",
            "CXCw5 xls.x vdd 3e-15", "CXCw6 xring.pb 0 1e-15", "CXCw7 iu_ring vdd 5e-16"}
    if set(lines) != want:
        raise AssertionError(f"wiring lines {sorted(lines)}, expected {sorted(want)}")


@test
def wiring_schematic_core_adds_nothing():
    text = case("model_netlist.spice")
    start, end = text.index(".subckt kt_core"), text.index(".ends kt_core")
    plain = text[:start] + case("model_schematic.sp").split("\n", 1)[1].split(".ends")[0] + text[end:]
    lines, outputs, total = bench.ring_wiring(plain, case("model_schematic.sp"))
    if lines or outputs != 0 or total != 0:
        raise AssertionError(f"a schematic core added {outputs} fF ({len(lines)} lines)")


@test
def wiring_bad_inputs_fail():
    good = case("model_netlist.spice")
    schematic = case("model_schematic.sp")
    for bad in (good.replace("Cw2 ro VREG 2e-15", "Cw2 ro VREG 2e-15 m=2"),
                good.replace("Cw2 ro VREG 2e-15", "Cw2 ro VREG 2x-15"),
                good.replace(".subckt kt_core", ".subckt kt_other"),
                good.replace(".subckt kt_lshift", ".subckt kt_lshifter"),
                good.replace(".ends kt_ring\n", "")):
        fails(bench.ring_wiring, bad, schematic, kind=bench.BenchError)
    fails(bench.ring_wiring, good, schematic.replace("XLS ", "* XLS "), kind=bench.BenchError)


# Fits

def ptat_points(p, noise=None):
    points = [(t, v, fit.ptat_current(p, t, v)) for t in range(0, 90, 5) for v in (1.62, 1.8, 1.98)]
    if noise:
        k, scale = noise
        points[k] = (points[k][0], points[k][1], points[k][2] * scale)
    return points


@test
def ptat_fit_known_answer():
    got = fit.fit_ptat(ptat_points(KNOWN["ring_source"]), "test")
    for name, want in KNOWN["ring_source"].items():
        close(got[name], want, 1e-6 * max(abs(want), 1e-3) if name != "i30" else 1e-15, name)
    fails(fit.fit_ptat, ptat_points(KNOWN["ring_source"], (7, 1.01)), "test", kind=fit.FitError)
    fails(fit.fit_ptat, ptat_points(KNOWN["ring_source"], (7, -1.0)), "test", kind=fit.FitError)
    fails(fit.fit_ptat, ptat_points(KNOWN["ring_source"])[:5], "test", kind=fit.FitError)


@test
def rail_fit_known_answer():
    points = [(t, v, i, fit.rail_voltage(KNOWN["rail"], t, v, i)) for t in (0, 15, 30, 50, 70, 85)
              for v in (1.62, 1.8, 1.98) for i in (60e-9, 80e-9, 100e-9, 120e-9)]
    got = fit.fit_rail(points, "test")
    for name, want in KNOWN["rail"].items():
        close(got[name], want, 1e-6, name)

    # One point 0.5 mV off must be refused
    bad = list(points)
    bad[10] = bad[10][:3] + (bad[10][3] + 0.5e-3,)
    fails(fit.fit_rail, bad, "test", kind=fit.FitError)
    fit.fit_rail(bad, "test", tol=None)


def ring_points(p):
    points = []
    for t in (0, 15, 30, 50, 70, 85):
        for ku, dv in ((1, 0), (0.93, 0), (1.07, 0), (1, -0.012), (1, 0.012)):
            iu = 20e-9 * ku * (1 + 0.002 * t)
            vreg = 0.93 - 0.0005 * t + dv
            f = fit.ring_freq(p, t, iu, vreg)
            points.append((t, iu, vreg, f, fit.ring_load(p, t, f, iu, vreg)))
    return points


@test
def ring_fit_known_answer():
    got = fit.fit_ring(ring_points(KNOWN["ring"]), "test")
    for name, want in KNOWN["ring"].items():
        close(got[name], want, 1e-6 * max(1.0, abs(want)), name)
    bad = ring_points(KNOWN["ring"])
    bad[3] = bad[3][:3] + (bad[3][3] * 1.002, bad[3][4])
    fails(fit.fit_ring, bad, "test", kind=fit.FitError)
    bad = ring_points(KNOWN["ring"])
    bad[3] = bad[3][:4] + (bad[3][4] * 1.01,)
    fails(fit.fit_ring, bad, "test", kind=fit.FitError)


@test
def fixed_point_meets_every_equation():
    for t in (0, 50, 85):
        iu, vreg, f, load = fit.operating_point(KNOWN, t, 1.8)
        close(f, fit.ring_freq(KNOWN["ring"], t, iu, vreg), 1e-6 * f, "frequency at the fixed point")
        close(load, fit.ring_load(KNOWN["ring"], t, f, iu, vreg), 1e-6 * load, "load at the fixed point")
        close(vreg, fit.rail_voltage(KNOWN["rail"], t, 1.8, load), 2e-9, "VREG at the fixed point")
    # Sign of the rail's pull: more load must lower VREG
    if fit.rail_voltage(KNOWN["rail"], 30, 1.8, 100e-9) >= fit.rail_voltage(KNOWN["rail"], 30, 1.8, 80e-9):
        raise AssertionError("VREG does not fall with load")


# Readings of run files

def write_ring_file(path, freq, periods, settle=bench.RING_SETTLE, load=80e-9):
    step = 1.0 / freq / 50
    end = settle + (periods + 0.2) / freq
    with open(path, "w") as fh:
        fh.write(" time v(osc) i(vmreg)\n")
        k = 0
        while k * step <= end:
            t = k * step
            phase = (t * freq) % 1.0
            v = 1.8 if phase < 0.5 else 0.0
            fh.write(f" {t:.12e} {v:.6e} {load * (1 + 0.3 * math.sin(2 * math.pi * t * freq)):.6e}\n")
            k += 1


class FakeRun(bench.Run):
    def __init__(self, folder):
        self.dir = folder


@test
def ring_point_known_answer():
    folder = tempfile.mkdtemp()
    try:
        run = FakeRun(folder)
        write_ring_file(os.path.join(folder, "ring_ok"), 250e3, 22)
        f, load = bench.ring_point(run, "ring_ok", 20e-9)
        close(f, 250e3, 250e3 * 1e-4, "ring frequency")
        close(load, 80e-9, 80e-9 * 2e-3, "ring load")
        write_ring_file(os.path.join(folder, "ring_short"), 250e3, 15)
        fails(bench.ring_point, run, "ring_short", 20e-9, kind=bench.BenchError)
        write_ring_file(os.path.join(folder, "ring_weak"), 250e3, 22, load=10e-9)
        fails(bench.ring_point, run, "ring_weak", 20e-9, kind=bench.BenchError)
        fails(bench.ring_point, run, "ring_missing", 20e-9, kind=bench.BenchError)
        shutil.copy(os.path.join(CASES, "garbled_number.txt"), os.path.join(folder, "ring_garbled"))
        fails(bench.ring_point, run, "ring_garbled", 20e-9, kind=bench.BenchError)
    finally:
        shutil.rmtree(folder)


@test
def missing_settings_fail():
    saved = dict(os.environ)
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            os.environ.update({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": __file__,
                               "SIGNOFF_NETLIST": __file__, "SIGNOFF_CORNER": "tt",
                               "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8"})
            del os.environ[name]
            fails(bench.Run, kind=bench.BenchError)
        os.environ["SIGNOFF_VDD"] = "1.8 V"
        fails(bench.Run, kind=bench.BenchError)
        os.environ.update({"SIGNOFF_VDD": "1.8", "SIGNOFF_NETLIST": "/nonexistent/cells.spice"})
        fails(bench.Run, kind=bench.BenchError)
    finally:
        os.environ.clear()
        os.environ.update(saved)


# The model and the reading

@test
def model_matches_its_equations():
    folder = tempfile.mkdtemp()
    try:
        params = os.path.join(folder, "kt_model_params.svh")
        fit.write_params(params, KNOWN, "tt", "tt", 1.8)
        close(sweep.fitted_vdd(params), 1.8, 0, "fitted VDD")
        rows = bench.run_model(folder, params, [(0.0, 1.8), (85.0, 1.98), (30.0, 1.62)])
        for row in rows:
            iu, vreg, f, load = fit.operating_point(KNOWN, row["temp_c"], row["vdd_v"])
            close(row["freq_hz"], f, 1e-7 * f, f"model frequency at {row['temp_c']} degC")
            close(row["vreg_v"], vreg, 1e-8, f"model VREG at {row['temp_c']} degC")
            close(row["count"], f * 256 / 32768, 1.0, f"COUNT at {row['temp_c']} degC")
        fails(bench.run_model, folder, os.path.join(folder, "other.svh"), [(0.0, 1.8)],
              kind=bench.BenchError)
    finally:
        shutil.rmtree(folder)
    fails(sweep.fitted_vdd, os.path.join(CASES, "model_params_garbled.svh"), kind=bench.BenchError)


@test
def reading_formula():
    rows = [{"temp_c": t, "count": n} for t, n in ((0, 900), (30, 1000), (50, 1200), (70, 1400))]
    got = {t: (r, e) for t, _, r, e in sweep.readings(rows)}
    close(got[30][0], 30.0, 1e-12, "reading at N30")
    close(got[70][0], 70.0, 1e-12, "reading at N70")
    close(got[50][0], 50.0 + kt_read.CURVE_K * 0.25, 1e-12, "reading half way")
    close(got[0][0], 20.0 - kt_read.CURVE_K * 0.25 * 1.25, 1e-12, "reading below N30")
    close(got[0][1], got[0][0], 1e-12, "error at 0 degC")
    fails(sweep.readings, rows[:1] + rows[2:], kind=bench.BenchError)
    same = [dict(r, count=1000) for r in rows]
    fails(sweep.readings, same, kind=bench.BenchError)


def main():
    failures = check.run()
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
