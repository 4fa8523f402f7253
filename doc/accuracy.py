#!/usr/bin/env python3
# Accuracy with the reading's noise
#
# python3 doc/accuracy.py --trim DIR [DIR ...] --noise DIR [DIR ...]
#   --trim   --out folders of `signoff sim signoff/kavel_therm.toml trim --corner C` runs
#   --noise  --out folders of `signoff sim signoff/kavel_therm_dc.toml noise --corner C` runs
# A corner is taken from the first folder that holds it.

import argparse
import glob
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import kt_read  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
AVERAGED = 16
LIMIT = 2.5


def figures(path):
    if not os.path.isfile(path):
        sys.exit(f"accuracy: {path} is missing")
    values = {}
    for line in open(path):
        name, sep, value = line.partition(" = ")
        if sep:
            values.setdefault(name.strip(), []).append(float(value))
    return values


def find(folders, bench, corner):
    for folder in folders:
        runs = sorted(glob.glob(os.path.join(folder, "spec", bench, f"{corner}_sample_*")))
        runs = runs or glob.glob(os.path.join(folder, "spec", bench, corner))
        if runs:
            return folder, runs
    return None, []


def trim_errors(runs):
    """Least and greatest error at each row temperature over the corner's runs."""
    spread = None
    for run in runs:
        errors = figures(os.path.join(run, "post.log")).get("error_c", [])
        if len(errors) != len(kt_read.ROW_TEMPS):
            sys.exit(f"accuracy: {run} holds {len(errors)} trim errors, not {len(kt_read.ROW_TEMPS)}")
        if spread is None:
            spread = [[e, e] for e in errors]
        for pair, e in zip(spread, errors):
            pair[0], pair[1] = min(pair[0], e), max(pair[1], e)
    return spread


def noise(run):
    """rms noise in degC of one conversion and of the mean of AVERAGED back-to-back conversions.

    The mean is the count over AVERAGED windows, so the bias chain's and the starve pfets' own
    flicker parts are integrated over the longer window, and only the white jitter falls by
    AVERAGED. This follows kt_read.noise() term by term."""
    printed = figures(os.path.join(run, "post.log"))
    for name in ("dfdv_khz_mv", "own_white_counts_rms", "noise_counts_rms", "noise_c_rms"):
        if name not in printed:
            sys.exit(f"accuracy: {run} prints no {name}")
    spec = kt_read.load(os.path.join(run, "noise_spec.txt"))
    freqs = spec["frequency"]
    total = [v * v for v in spec["onoise_spectrum"]]
    flicker = [v * v for v in spec[f"onoise.{kt_read.NOISE_DIODE}.1overf"]]
    dfdv = printed["dfdv_khz_mv"][0] * 1e6
    white = printed["own_white_counts_rms"][0] ** 2
    counts = printed["noise_counts_rms"][0]
    per_count = printed["noise_c_rms"][0] / counts

    # Rebuild the single conversion's variance, to check it against the printed figure
    window = kt_read.NOISE_WINDOW
    single = dfdv ** 2 * (kt_read.window_variance(freqs, total, window, kt_read.NOISE_F_LOW)
                          + kt_read.window_variance(freqs, flicker, window, kt_read.NOISE_F_LOW) / 3)
    if abs(math.sqrt(single + white) / counts - 1) > 1e-3:
        sys.exit(f"accuracy: {run} rebuilds to {math.sqrt(single + white):.4f} counts, "
                 f"not the printed {counts:.4f}")

    # Average back-to-back conversions
    long = AVERAGED * window
    mean = dfdv ** 2 * (kt_read.window_variance(freqs, total, long, kt_read.NOISE_F_LOW)
                        + kt_read.window_variance(freqs, flicker, long, kt_read.NOISE_F_LOW) / 3)
    mean = mean / AVERAGED ** 2 + white / AVERAGED
    return counts * per_count, math.sqrt(mean) * per_count


def carried(temp, reading, trimmed):
    """rms noise that reading() carries to temp from independent noise on N, N30 and N70.

    x is where reading() gives temp. With the curvature term it is not (temp - 30) / 40: at
    0 degC it is -0.705, not -0.75."""
    k = kt_read.CURVE_K
    x = (40 + k - math.sqrt((40 + k) ** 2 - 4 * k * (temp - 30))) / (2 * k)
    gain = 1 + k * (1 - 2 * x) / 40
    return gain * math.sqrt(reading ** 2 + ((1 - x) ** 2 + x ** 2) * trimmed ** 2)


def main():
    parser = argparse.ArgumentParser(description="Trim error and the reading's noise, composed")
    parser.add_argument("--trim", nargs="+", required=True)
    parser.add_argument("--noise", nargs="+", required=True)
    args = parser.parse_args()

    # Gather each corner's trim spread and noise
    rows, sources = {}, []
    for corner in CORNERS:
        trim_folder, trim_runs = find(args.trim, "trim", corner)
        noise_folder, noise_runs = find(args.noise, "noise", corner)
        if not trim_runs or not noise_runs:
            sys.exit(f"accuracy: no {'trim' if not trim_runs else 'noise'} run at {corner}")
        one, mean = noise(noise_runs[0])
        rows[corner] = (trim_errors(trim_runs), len(trim_runs), one, mean)
        sources.append((corner, trim_folder, len(trim_runs), noise_folder))
        print(f"accuracy: {corner} read from {len(trim_runs)} trim runs and one noise run",
              file=sys.stderr, flush=True)

    print("Composed from two runs at each corner, which were not simulated together: the trim")
    print("bench's error on the extracted core (`signoff sim signoff/kavel_therm.toml trim --corner C`)")
    print("and the noise bench's estimate on the schematic (`signoff sim signoff/kavel_therm_dc.toml")
    print("noise --corner C`). The bound is the trim error plus and minus three times the noise that")
    print("the trim formula carries from the reading and from the two trim points.")
    print()
    print("| corner | trim folder | trim runs | noise folder |")
    print("|---|---|---|---|")
    for corner, trim_folder, count, noise_folder in sources:
        print(f"| {corner} | {trim_folder} | {count} | {noise_folder} |")
    print()

    # Summary: the widest bound over the six temperatures
    print(f"| corner | noise of one conversion | mean of {AVERAGED} | one over sqrt {AVERAGED} | "
          f"bound, trim on one conversion | bound, trim on the mean of {AVERAGED} | "
          f"within +-{LIMIT} degC |")
    print("|---|---|---|---|---|---|---|")
    for corner, (spread, count, one, mean) in rows.items():
        bounds = []
        for trimmed in (one, mean):
            low = min(e[0] - 3 * carried(t, one, trimmed) for t, e in zip(kt_read.ROW_TEMPS, spread))
            high = max(e[1] + 3 * carried(t, one, trimmed) for t, e in zip(kt_read.ROW_TEMPS, spread))
            bounds.append((low, high))
        ok = " / ".join("yes" if -LIMIT <= lo and hi <= LIMIT else "no" for lo, hi in bounds)
        print(f"| {corner} | {one:.3f} degC | {mean:.3f} degC | {one / math.sqrt(AVERAGED):.3f} degC | "
              + " | ".join(f"{lo:+.2f} .. {hi:+.2f} degC" for lo, hi in bounds) + f" | {ok} |")
    print()

    # Each temperature
    print(f"| corner | degC | trim error | noise, one | bound, one | noise, mean of {AVERAGED} | "
          f"bound, mean of {AVERAGED} |")
    print("|---|---|---|---|---|---|---|")
    for corner, (spread, count, one, mean) in rows.items():
        for temp, (low, high) in zip(kt_read.ROW_TEMPS, spread):
            cells = []
            for trimmed in (one, mean):
                sigma = carried(temp, one, trimmed)
                cells.append(f"{sigma:.3f} | {low - 3 * sigma:+.2f} .. {high + 3 * sigma:+.2f}")
            print(f"| {corner} | {temp} | {low:+.2f} .. {high:+.2f} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
