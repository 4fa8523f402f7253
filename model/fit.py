#!/usr/bin/env python3
# kavel-therm model fit

import math

import numpy as np

KB_Q = 8.617333262e-5      # V/K
T_REF = 303.15             # K: 30 degC, the middle of the trim
VDD_REF = 1.8              # V
IU_REF = 20e-9             # A: the ring's input about its design point
VREG_REF = 0.95            # V
LOAD_REF = 80e-9           # A: the ring's pull on VREG about its design point

# Every fitted residual must stay inside these, or the fit is refused: a bench that read a
# wrong point shows up here before it reaches the model.
IU_TOL = 2e-3              # relative
VREG_TOL = 0.2e-3          # V
FREQ_TOL = 5e-4            # relative
LOAD_TOL = 3e-3            # relative


class FitError(Exception):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return KB_Q * kelvin(temp_c)


def scaled(temp_c):
    """Temperature about 30 degC, in units of 50 K."""
    return (temp_c - 30.0) / 50.0


def least_squares(columns, target, what):
    """Coefficients of columns (one list a basis function) that fit target best."""
    a = np.array(columns, dtype=float).T
    y = np.array(target, dtype=float)
    if a.shape[0] < a.shape[1] + 2:
        raise FitError(f"{what}: {a.shape[0]} points for {a.shape[1]} coefficients")
    if not np.all(np.isfinite(a)) or not np.all(np.isfinite(y)):
        raise FitError(f"{what}: a point is not a finite number")
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise FitError(f"{what}: the points do not fix every coefficient (rank {rank})")
    return [float(c) for c in coef], y - a @ coef


# PTAT source: IU = IU30 (T / 303.15 K)^(m + c ln(T / 303.15 K)) (1 + kv (VDD - 1.8))

def fit_ptat(points, what):
    """points: (temp_c, vdd, current). Returns {i30, m, c, kv}."""
    if any(p[2] <= 0 for p in points):
        raise FitError(f"{what}: a current is not positive")
    logs = [math.log(kelvin(t) / T_REF) for t, _, _ in points]
    cols = [[1.0] * len(points), logs, [x * x for x in logs], [v - VDD_REF for _, v, _ in points]]
    coef, res = least_squares(cols, [math.log(i) for _, _, i in points], what)
    worst = float(np.max(np.abs(res)))
    if worst > IU_TOL:
        raise FitError(f"{what}: the fit misses a point by {100 * worst:.3f}%")
    # ln(1 + kv dV) is taken as kv dV: dV is at most 0.18 V and kv under 0.1/V
    return {"i30": math.exp(coef[0]), "m": coef[1], "c": coef[2], "kv": coef[3], "worst": worst}


def ptat_current(p, temp_c, vdd):
    x = math.log(kelvin(temp_c) / T_REF)
    return p["i30"] * math.exp(p["m"] * x + p["c"] * x * x + p["kv"] * (vdd - VDD_REF))


# Rail: VREG = V0(T, VDD) - n (kT/q) ln(I_load / LOAD_REF)
#   V0 = v0 + v1 t + v2 t^2 + kv (VDD - 1.8), t = (T - 30 degC) / 50 K
#   n = n0 + n1 t + n2 ln(I_load / LOAD_REF): the follower leaves weak inversion as its load grows

def fit_rail(points, what, tol=VREG_TOL):
    """points: (temp_c, vdd, load, vreg). Returns {v0, v1, v2, kv, n0, n1, n2}."""
    if any(p[2] <= 0 for p in points):
        raise FitError(f"{what}: a load current is not positive")
    t = [scaled(p[0]) for p in points]
    logs = [math.log(p[2] / LOAD_REF) for p in points]
    drop = [-thermal_voltage(p[0]) * x for p, x in zip(points, logs)]
    cols = [[1.0] * len(points), t, [x * x for x in t], [p[1] - VDD_REF for p in points],
            drop, [a * b for a, b in zip(drop, t)], [a * b for a, b in zip(drop, logs)]]
    coef, res = least_squares(cols, [p[3] for p in points], what)
    worst = float(np.max(np.abs(res)))
    if tol is not None and worst > tol:
        raise FitError(f"{what}: the fit misses a point by {1e3 * worst:.3f} mV")
    names = ("v0", "v1", "v2", "kv", "n0", "n1", "n2")
    return {**dict(zip(names, coef)), "worst": worst}


def rail_voltage(p, temp_c, vdd, load):
    t = scaled(temp_c)
    x = math.log(load / LOAD_REF)
    v0 = p["v0"] + p["v1"] * t + p["v2"] * t * t + p["kv"] * (vdd - VDD_REF)
    n = p["n0"] + p["n1"] * t + p["n2"] * x
    return v0 - n * thermal_voltage(temp_c) * x


# Ring: ln f = a(T) + alpha(T) ln(IU / IU_REF) + beta(T) (VREG - VREG_REF)
#   a = a0 + a1 t + a2 t^2 + a3 t^3, alpha = alpha0 + alpha1 t, beta = beta0 + beta1 t
# Load: I_load = f Q, the charge drawn from VREG a period (stage edges, bias branch, crowbar)
#   ln Q = q0 + q1 t + q2 t^2 + (qi0 + qi1 t) ln(IU / IU_REF) + (qv0 + qv1 t) (VREG - VREG_REF)

def fit_ring(points, what):
    """points: (temp_c, iu, vreg, freq, load). Returns the frequency and charge coefficients."""
    if any(p[1] <= 0 or p[3] <= 0 or p[4] <= 0 for p in points):
        raise FitError(f"{what}: a current or frequency is not positive")
    t = [scaled(p[0]) for p in points]
    ln_iu = [math.log(p[1] / IU_REF) for p in points]
    dv = [p[2] - VREG_REF for p in points]
    cols = [[1.0] * len(points), t, [x ** 2 for x in t], [x ** 3 for x in t], ln_iu,
            [a * b for a, b in zip(ln_iu, t)], dv, [a * b for a, b in zip(dv, t)]]
    coef, res = least_squares(cols, [math.log(p[3]) for p in points], f"{what} frequency")
    worst_f = float(np.max(np.abs(res)))
    if worst_f > FREQ_TOL:
        raise FitError(f"{what}: the frequency fit misses a point by {100 * worst_f:.3f}%")
    names = ("a0", "a1", "a2", "a3", "alpha0", "alpha1", "beta0", "beta1")
    ring = dict(zip(names, coef))

    cols = [[1.0] * len(points), t, [x ** 2 for x in t], ln_iu, [a * b for a, b in zip(ln_iu, t)], dv,
            [a * b for a, b in zip(dv, t)]]
    coef, res = least_squares(cols, [math.log(p[4] / p[3]) for p in points], f"{what} load")
    worst_l = float(np.max(np.abs(res)))
    if worst_l > LOAD_TOL:
        raise FitError(f"{what}: the load fit misses a point by {100 * worst_l:.3f}%")
    ring.update(dict(zip(("q0", "q1", "q2", "qi0", "qi1", "qv0", "qv1"), coef)))
    ring["worst_f"], ring["worst_load"] = worst_f, worst_l
    return ring


def ring_freq(p, temp_c, iu, vreg):
    t = scaled(temp_c)
    a = p["a0"] + t * (p["a1"] + t * (p["a2"] + t * p["a3"]))
    alpha = p["alpha0"] + p["alpha1"] * t
    beta = p["beta0"] + p["beta1"] * t
    return math.exp(a + alpha * math.log(iu / IU_REF) + beta * (vreg - VREG_REF))


def ring_load(p, temp_c, freq, iu, vreg):
    t = scaled(temp_c)
    charge = math.exp(p["q0"] + t * (p["q1"] + t * p["q2"])
                      + (p["qi0"] + p["qi1"] * t) * math.log(iu / IU_REF)
                      + (p["qv0"] + p["qv1"] * t) * (vreg - VREG_REF))
    return freq * charge


def operating_point(model, temp_c, vdd, steps=50, tol=1e-9):
    """The f, I_load, VREG fixed point of the core: (iu, vreg, freq, load)."""
    iu = ptat_current(model["ring_source"], temp_c, vdd)
    vreg = VREG_REF
    for _ in range(steps):
        freq = ring_freq(model["ring"], temp_c, iu, vreg)
        load = ring_load(model["ring"], temp_c, freq, iu, vreg)
        if load <= 0:
            raise FitError(f"{temp_c} degC: the load model gives {load:g} A")
        new = rail_voltage(model["rail"], temp_c, vdd, load)
        if abs(new - vreg) < tol:
            return iu, new, ring_freq(model["ring"], temp_c, iu, new), load
        vreg = new
    raise FitError(f"{temp_c} degC: the VREG fixed point does not settle in {steps} steps")


PARAMETERS = (
    ("ring_source", ("i30", "m", "c", "kv"), "IU_RING"),
    ("rail_source", ("i30", "m", "c", "kv"), "IU_RAIL"),
    ("rail", ("v0", "v1", "v2", "kv", "n0", "n1", "n2"), "RAIL"),
    ("ring", ("a0", "a1", "a2", "a3", "alpha0", "alpha1", "beta0", "beta1"), "RING"),
    ("ring", ("q0", "q1", "q2", "qi0", "qi1", "qv0", "qv1"), "LOAD"),
)


def write_params(path, model, corner, process, vdd):
    """The SystemVerilog include that holds the fitted coefficients."""
    lines = [f"// Generated by model/fit.py from the block benches at corner {corner} "
             f"(process {process}, VDD {vdd:g} V)",
             f'localparam string FIT_CORNER = "{corner}";',
             f"localparam real FIT_VDD = {vdd!r};"]
    for block, names, prefix in PARAMETERS:
        for name in names:
            lines.append(f"localparam real {prefix}_{name.upper()} = {model[block][name]!r};")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
