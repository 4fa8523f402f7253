# kavel-therm

kavel-therm is analog IP for SKY130: a sub-microwatt die-temperature monitor. A subthreshold
self-cascode PTAT current starves a three-stage ring oscillator on a local rail near 1.0 V; the
ring, shifted to 1.8 V, is counted against 256 cycles of the chip's 32.768 kHz clock, and a
two-point trim at 30 and 70 degC maps the count to temperature. It is specified to read within
+-2.5 degC over 0 to 85 degC on a 1.8 V rail shared with switching logic, under 0.8 uW.

```
 VDDB 1.8V ──► kt_ptat ──IU──► kt_rail (2 diodes + lvt follower + MIM) ──VREG ~1.0V──┐
                  ▲ │                                     VDD 1.8V ─(drain)          │
        kt_startup┘ └──IU──► kt_ring (3 starved stages, on VREG) ──RO──► kt_lshift ──OSC 1.8V──► kt_ctrl
                                                                       (VREG→VDD)      CLK32K, START ─►│
                                                                                         COUNT[11:0], DONE
```

| block | file | what it is |
|---|---|---|
| kt_ptat | `design/kt_ptat.sp` | PTAT unit current IU (about 20 nA): two cascoded nfet_01v8 self-cascode pairs, the VY-to-VX copy, a self-biased cascoded pfet_01v8 mirror |
| kt_startup | `design/kt_startup.sp` | stateless, level-sensitive start-up: a current-limited nfet kick (about 3.4 nA) on PG while the core's own current is low |
| kt_rail | `design/kt_rail.sp` | VREG near 1.0 V: two nfet diodes on IU set the gate of an nfet_01v8_lvt follower (body on VREG), MIM decoupling |
| kt_ring | `design/kt_ring.sp` | three current-comparator stages: each output rises at Ip/C to the next stage's nfet threshold at Ip (CTAT), which sets the period |
| kt_lshift | `design/kt_lshift.sp` | restoring inverters on VREG, a cross-coupled level shifter to VDD, an output inverter |
| kt_core | `design/kt_core.sp` | the five blocks joined, with estimated wire loads until drawn |
| kt_ctrl | `rtl/kt_ctrl.sv` | conversion control: START edge, window of WINDOW CLK32K cycles, 12-bit saturating ring counter, DONE |

## Set-up

The project needs ngspice 45, Verilator, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and
**signoff**, the sign-off tool that judges every row of the specification (`signoff/kavel_therm.toml`,
which includes the locked limits `signoff/kavel_therm.limits.toml`). The last line of
`signoff run` is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, `signoff/pending`.

    make typ     # the whole sensor at 27 degC (kt_core + kt_ctrl in d_cosim): frequency, core current, count
    make test    # the RTL bench of kt_ctrl, then signoff run signoff/kavel_therm.toml

Also: `make sweep-temp CORNER=ss VDD=1.62` (frequency at the six temperatures and 20 degC, the
slope s and the trim errors at one corner), `make ripple`, `make signoff`. CI is `.ci/run`.

## Results at tt

First cut, on the schematic with estimated wire loads (the core is not drawn yet), nominal
(no mismatch) unless a figure says 'over 30 mismatch samples'. Each figure names the run that made it; all at the tt corner (1.8 V, 27 degC unless the row sets
its own temperature or supply).

| row | figure at tt | limit | run (all at the tt corner) |
|---|---|---|---|
| typ_frequency (own row) | 258.96 kHz | 100 to 500 kHz | `make typ` = `signoff sim signoff/kavel_therm.toml typ --corner tt` |
| core current, VREG (typ bench) | 101.23 nA from VDDB; VREG 0.9226 V | - | `make typ` |
| typ_count_error / count_error | count 63 over the 8-cycle window; error -0.22 counts | +-1 count | `make typ` (the count bench is the same deck) |
| ring_frequency | 230.31 to 326.87 kHz over 0 to 85 degC and 1.62 to 1.98 V | 100 to 500 kHz | `signoff sim signoff/kavel_therm.toml osc --corner tt` |
| slope s (stretch) | 0.4015 %/K nominal; 0.3215 to 0.4861 (16 of 30 below 0.4) over 30 mismatch samples | >= 0.4 %/K | `make sweep-temp` (`trim --corner tt --samples 0`); `signoff sim signoff/kavel_therm.toml trim --corner tt` |
| trim_error | -0.03 to +0.28 degC nominal; -1.08 to +1.08 degC over 30 mismatch samples | +-2.5 degC | the same two trim runs |
| trim_error_20_70 (stretch) | -0.03 to +0.16 degC nominal; -0.35 to +0.39 degC over 30 samples | +-1.0 degC | the same two trim runs |
| one_point_error (stretch) | 0 to +2.18 degC nominal; -7.41 to +11.75 degC (63 of 180 readings outside) over 30 samples | +-3.0 degC | the same two trim runs |
| supply_shift | +0.628 degC at 0 degC, +0.739 at 85 degC (core current +0.42% and +0.34%) | +-1.0 degC | `signoff sim signoff/kavel_therm.toml supply --corner tt` |
| ripple_shift | +0.410 degC (core current -0.025%, VREG +0.17 mV) | +-0.5 degC | `make ripple` = `signoff sim signoff/kavel_therm.toml ripple --corner tt` |
| ripple_zero (own row) | -0.0001 degC at 0 mVpp | +-0.05 degC | `make ripple` |
| analog_power | 0.390 uW (I(VDDB) 101.2 nA, I(VDD) 115.6 nA, at 259.3 kHz) | <= 0.8 uW | `signoff sim signoff/kavel_therm.toml power --corner tt` |
| startup_time | 1001.1 us at 0 degC, 742.9 us at 85 degC | <= 2000 us | `signoff sim signoff/kavel_therm.toml startup --corner tt` |
| brownout_time (own row) | 603.2 us at 0 degC, 507.3 us at 85 degC | <= 2000 us | `signoff sim signoff/kavel_therm.toml brownout --corner tt` |
| headroom (own row; cold corners only) | 0.1033 V (sf, 0 degC, 1.62 V; not run at tt) | >= 0.1 V | `signoff sim signoff/kavel_therm.toml oppoint --corner ss,sf,fs` |
| rtl_failures (own row) | 0 | 0 | `make rtl-test` |
| model_error | no figure: the model is not built (pending) | +-0.5% | - |

The slope s is 0.4015 (tt), 0.4166 (ss), 0.3868 (ff), 0.4454 (sf) and 0.3715 (fs) %/K,
nominal (`signoff sim signoff/kavel_therm.toml trim --corner tt,ss,ff,sf,fs --samples 0`).

The reading. Count N over the window at 30 and 70 degC (N30, N70) is the per-part two-point trim;
a count N then reads T = 30 + 40 x + K x (1 - x) degC, with x = (N - N30)/(N70 - N30) and the
fixed design constant K = 1.5 degC, the same for every part. K takes out the bow that the ring
and IU leave in a reading linear in N (docs/attempts.md, trim_error).

The supply figures are read from a window that starts 200 us after the step. The core current is
then still settling towards its new value from above (time constant about 100 us, estimated from
50 us means of I(VDDB) in the tt, 0 degC supply run, with PG bypassed by about 2.4 pF), so they are larger than the settled shift.

What is not met or not built yet is in `signoff/pending`; the attempts at unmet rows are in
`docs/attempts.md`, the design failures in `docs/failures.md`, and the design review's findings,
each with the run that shows it gone, in `docs/review.md`.

## Layout of the repository

`design/` one block a file; `rtl/` the logic and its bench; `benches/` one ngspice deck a bench,
and `benches/kt_read.py`, which turns each run's waveforms into figures; `signoff/` the
configuration, the locked limits' copy and `pending`; `tests/faults/` the planted faults (patches
that signoff applies to a copy); `docs/` the review table, the attempts and the failure notes.
