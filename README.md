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
| kt_startup | `design/kt_startup.sp` | stateless, level-sensitive start-up: an nfet kick on PG while the core current is low |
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

First cut, on the schematic with estimated wire loads (the core is not drawn yet), no mismatch.
Each figure names the run that made it; all at the tt corner (1.8 V, 27 degC unless the row sets
its own temperature or supply).

RESULTS_TABLE

What is not met or not built yet is in `signoff/pending`; the attempts at unmet rows are in
`docs/attempts.md`, the design failures in `docs/failures.md`, and the design review's findings,
each with the run that shows it gone, in `docs/review.md`.

## Layout of the repository

`design/` one block a file; `rtl/` the logic and its bench; `benches/` one ngspice deck a bench,
and `benches/kt_read.py`, which turns each run's waveforms into figures; `signoff/` the
configuration, the locked limits' copy and `pending`; `tests/faults/` the planted faults (patches
that signoff applies to a copy); `docs/` the review table, the attempts and the failure notes.
