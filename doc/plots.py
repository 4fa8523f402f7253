#!/usr/bin/python3
# Datasheet plots
#
# /usr/bin/python3 doc/plots.py RUN SWEEP [OUT]
#   RUN    a signoff run folder of signoff/kavel_therm.toml (build/signoff/kavel_therm)
#   SWEEP  the model-sweep folder (build/model_sweep), one CORNER/model_sweep_CORNER.csv a corner
#   OUT    where the PNGs go (doc)

import csv
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_VDD = {"tt": "1.8", "ss": "1.62", "ff": "1.98", "sf": "1.62", "fs": "1.62"}
ROW_TEMPS = (0, 15, 30, 50, 70, 85)
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


class MissingRun(Exception):
    pass


def figures(path):
    """The 'name = number' lines of a post log, in order, by name."""
    if not os.path.isfile(path):
        raise MissingRun(f"{path} is missing")
    out = {}
    for line in open(path):
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    if not out:
        raise MissingRun(f"{path} holds no figures")
    return out


def columns(path):
    """A wrdata file with its vector names, as lists by name."""
    if not os.path.isfile(path):
        raise MissingRun(f"{path} is missing")
    with open(path) as f:
        names = f.readline().split()
        data = [[float(x) for x in line.split()] for line in f if line.strip()]
    if not data:
        raise MissingRun(f"{path} holds no data")
    return {n: [row[i] for row in data] for i, n in enumerate(names)}


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"  wrote {path} ({os.path.getsize(path) // 1024} kB)")


# ring frequency against temperature, extracted, at each corner's supply
def plot_frequency(run, out):
    print("frequency against temperature")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        f = [figures(os.path.join(run, "spec", "osc", f"{c}_temp_{t}_vdd_{CORNER_VDD[c]}",
                                  "post.log"))["freq_khz"][0] for t in ROW_TEMPS]
        ax.plot(ROW_TEMPS, f, "o-", color=COLOURS[c], label=f"{c}, {CORNER_VDD[c]} V")
    ax.axhspan(100, 500, color="0.93", zorder=0)
    ax.set_xlabel("temperature (degC)")
    ax.set_ylabel("ring frequency (kHz)")
    ax.set_title("Extracted core, nominal")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    save(fig, out, "freq_vs_temp.png")


# error after trim: the model sweep, with the trim bench's 30 samples a corner
def plot_trim_error(run, sweep, out):
    print("error after trim")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        path = os.path.join(sweep, c, f"model_sweep_{c}.csv")
        if not os.path.isfile(path):
            raise MissingRun(f"{path} is missing; run make model-sweep CORNER={c}")
        with open(path) as f:
            rows = list(csv.DictReader(f))
        if not rows:
            raise MissingRun(f"{path} holds no rows")
        ax.plot([float(r["temp_c"]) for r in rows], [float(r["error_c"]) for r in rows],
                "-", lw=0.8, color=COLOURS[c], label=f"{c}, model")
        samples = sorted(d for d in os.listdir(os.path.join(run, "spec", "trim"))
                         if d.startswith(f"{c}_sample_"))
        if len(samples) != 30:
            raise MissingRun(f"{len(samples)} trim samples at {c}, not 30")
        lo, hi = [], []
        for i, t in enumerate(ROW_TEMPS):
            e = [figures(os.path.join(run, "spec", "trim", s, "post.log"))["error_c"][i]
                 for s in samples]
            lo.append(min(e))
            hi.append(max(e))
        ax.vlines([t + 0.6 * (CORNERS.index(c) - 2) for t in ROW_TEMPS], lo, hi,
                  color=COLOURS[c], lw=2.5, alpha=0.5)
    ax.axhline(2.5, color="0.5", ls="--", lw=0.8)
    ax.axhline(-2.5, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("temperature (degC)")
    ax.set_ylabel("error after trim (degC)")
    ax.set_title("Lines: model sweep. Bars: 30 extracted samples")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    save(fig, out, "trim_error.png")


# start-up from a 10 us ramp to 1.62 V
def plot_startup(run, out):
    print("start-up")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for c, temp, colour in (("tt", 0, "black"), ("sf", 0, "tab:green"), ("tt", 85, "tab:red")):
        d = columns(os.path.join(run, "spec", "startup", f"{c}_temp_{temp}", "startup.txt"))
        t = [x * 1e3 for x in d["time"]]
        top.plot(t, [x * 1e9 for x in d["i(vmb)"]], lw=0.8, color=colour,
                 label=f"{c}, {temp} degC")
        if c == "sf":
            bottom.plot(t, d["v(osc)"], lw=0.3, color=colour)
    top.set_ylabel("core current (nA)")
    top.set_ylim(0, 300)
    top.grid(True, lw=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("OSC at sf, 0 degC (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, out, "startup.png")


# layout of the drawn core, through KLayout
def plot_layout(out):
    print("layout")
    png = os.path.join(out, "kt_core_layout.png")
    subprocess.run(["klayout", "-zz", "-r", "layout/plot_layout.py", "-rd",
                    "gds=build/layout/kt_core.gds", "-rd", f"png={png}"], check=True)
    print(f"  wrote {png}")


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__ or "usage: doc/plots.py RUN SWEEP [OUT]")
    run, sweep = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) == 4 else "doc"
    try:
        plot_frequency(run, out)
        plot_startup(run, out)
        plot_trim_error(run, sweep, out)
        plot_layout(out)
    except (MissingRun, KeyError, IndexError, ValueError, subprocess.CalledProcessError) as e:
        sys.exit(f"plots: {e}")


if __name__ == "__main__":
    main()
