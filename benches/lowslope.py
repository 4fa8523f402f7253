#!/usr/bin/env python3
# kavel-therm shift benches on one mismatch sample

import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import kt_read  # noqa: E402

# The sample of least slope at each corner, from the CI trim bench: seed, slope (%/K), f30 and
# f70 (kHz). Signoff seeds sample N of a row with samples with N itself.
SAMPLES = {
    "tt": (28, 0.3478, 274.4760, 315.4302),
    "ss": (28, 0.3555, 235.4052, 271.3871),
}
# The shift benches read f30 and f70 over one window, the trim bench over 20 periods, and the
# ripple bench at 1.8 V; on the same sample f70 - f30 agrees within this share.
SLOPE_TOL = 0.03
SPICE_FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                          r"singular matrix|unable to open|no such command", re.I)


def fail(message):
    print(f"no figure: {message}")
    sys.exit(1)


def sample_header(header, seed, out):
    """The run's nominal header with mismatch switched on and the sample's seed."""
    with open(header) as fh:
        text = fh.read()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1",
                             text)
    text, seeded = re.subn(r"(?im)^(\.option\s+)seed=\d+", rf"\g<1>seed={seed}", text)
    if switched != 1 or seeded != 1:
        fail(f"{header} does not hold one mismatch switch at 0 and one seed to replace")
    with open(out, "w") as fh:
        fh.write(text)


def deck(bench, header, netlist, out):
    """The bench's deck with the sample's header and the extracted core in place of its include."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as fh:
        lines = fh.read().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [line for line in lines[1:] if not re.match(r"\s*\.include\s+design/", line, re.I)]
    with open(out, "w") as fh:
        fh.write("\n".join(text) + "\n")


def main():
    bench = sys.argv[1]
    if bench not in ("supply", "ripple"):
        fail(f"no shift bench called {bench!r}")
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        fail(f"signoff's setting {error} is missing")
    if corner not in SAMPLES:
        fail(f"no low-slope sample is recorded for corner {corner}")
    seed, trim_slope, f30, f70 = SAMPLES[corner]

    # Write the sample's deck and run it
    print(f"{bench} on sample {seed} at {corner}", file=sys.stderr)
    sample_header(header, seed, os.path.join(folder, "header_sample.spice"))
    deck(bench, "header_sample.spice", netlist, os.path.join(folder, bench + "_sample.sp"))
    done = subprocess.run(["ngspice", "-b", bench + "_sample.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, bench + "_sample.log"), "w") as fh:
        fh.write(done.stdout)
    bad = [line.strip() for line in done.stdout.splitlines() if SPICE_FAILED.search(line)]
    if done.returncode or bad:
        fail(f"ngspice failed ({'; '.join(bad[:2]) or 'exit code'})")

    # Read it as the bench's own post does, and check that the draw is the sample's
    os.chdir(folder)
    try:
        kt_read.BENCHES[bench]()
    except kt_read.NoReading as error:
        fail(str(error))
    span = (kt_read.window_f("slope_70", kt_read.SETTLE, kt_read.SETTLE + kt_read.WINDOW, "70 degC")
            - kt_read.window_f("slope_30", kt_read.SETTLE, kt_read.SETTLE + kt_read.WINDOW, "30 degC"))
    trim_span = 1e3 * (f70 - f30)
    if abs(span / trim_span - 1) > SLOPE_TOL:
        fail(f"f70 - f30 = {span:.1f} Hz against the trim bench's {trim_span:.1f} Hz for seed "
             f"{seed}: not the same sample")
    print(f"sample_seed = {seed}")
    print(f"trim_slope_pct_k = {trim_slope:.4f}")


if __name__ == "__main__":
    main()
