#!/usr/bin/env python3
# kavel-therm shift benches on one mismatch sample

import os
import re
import sys

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]

import kt_read  # noqa: E402
from model_bench import BenchError, Run  # noqa: E402

# The sample of least slope at each corner, from the CI trim bench: seed, slope (%/K), f30 and
# f70 (kHz). Signoff seeds sample N of a row with samples with N itself.
SAMPLES = {
    "tt": (28, 0.3478, 274.4760, 315.4302),
    "ss": (28, 0.3555, 235.4052, 271.3871),
}
# The shift benches read f30 and f70 over one window, the trim bench over 20 periods, and the
# ripple bench at 1.8 V; on the same sample f70 - f30 agrees within this share.
SLOPE_TOL = 0.03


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


def main():
    bench = sys.argv[1]
    if bench not in ("supply", "ripple"):
        fail(f"no shift bench called {bench!r}")
    try:
        run = Run()
    except BenchError as error:
        fail(str(error))
    folder, corner = run.dir, run.corner
    if corner not in SAMPLES:
        fail(f"no low-slope sample is recorded for corner {corner}")
    seed, trim_slope, f30, f70 = SAMPLES[corner]

    # Write the sample's deck and run it
    print(f"{bench} on sample {seed} at {corner}", file=sys.stderr)
    sample = run.path("header_sample.spice")
    sample_header(run.header, seed, sample)
    run.header = sample
    try:
        run.spice(bench)
    except BenchError as error:
        fail(str(error))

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
