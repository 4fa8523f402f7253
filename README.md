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
| kt_ptat | `design/kt_ptat.sp` | PTAT unit current IU (about 20 nA): two cascoded nfet_01v8 self-cascode pairs, the VY-to-VX copy (four series units a side), a self-biased cascoded pfet_01v8 mirror |
| kt_startup | `design/kt_startup.sp` | stateless, level-sensitive start-up: a current-limited nfet kick (about 3.4 nA) on PG while the core's own current is low |
| kt_rail | `design/kt_rail.sp` | VREG near 0.92 V: two nfet diodes on IU set the gate of an nfet_01v8_lvt follower (body on VREG, deep n-well), MIM decoupling |
| kt_ring | `design/kt_ring.sp` | three current-comparator stages: each output rises at Ip/C to the next stage's nfet threshold at Ip (CTAT), which sets the period |
| kt_lshift | `design/kt_lshift.sp` | restoring inverters on VREG, a cross-coupled level shifter to VDD, an output inverter |
| kt_core | `design/kt_core.sp`, `layout/kt_core.tcl` | the five blocks joined; drawn by one Magic Tcl script from the kit's device generators (17,077 um2) |
| kt_ctrl | `rtl/kt_ctrl.sv` | conversion control: START edge, window of WINDOW CLK32K cycles, 12-bit saturating ring counter, DONE |

![kt_core layout](doc/kt_core_layout.png)

The core is drawn block by block: the PTAT source with its PG bypass along the top edge, the
start-up below it, the rail's follower in its deep n-well, and the ring's three stages drawn once
and placed three times between dummy stages. The PTAT's two pairs, the VY-to-VX copy and the
cascode pairs are common-centroid (the copy cascodes and the XC3, XC5 cascodes as ABBA halves),
and the mirror's units sit interdigitated in one row between dummies. The MIMs sit in fields with only metal2 and above
beneath them. `make layout` writes `build/layout/kt_core.gds`, `make extract` the extracted
netlist, and `make capm` runs the capm rules of the kit's full KLayout deck on the GDS.

## Set-up

The project needs ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit
under `PDK_ROOT`, and **signoff**, the sign-off tool that judges every row of the specification.
The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that all that failed is on the pending list, `signoff/pending`.

    make typ     # the whole sensor at 27 degC (extracted kt_core + kt_ctrl in d_cosim): frequency, core current, count
    make test    # the RTL bench, the measurement tests, then signoff run on the three configurations

| configuration | kind | what it judges |
|---|---|---|
| `signoff/kavel_therm.toml` | models | every row of the specification (locked limits `signoff/kavel_therm.limits.toml`) on the extracted core |
| `signoff/kavel_therm_dc.toml` | models | the DC rows (headroom, leakage, level-shifter ratio) on the schematic, since a capacitance-only extraction moves no DC operating point and renumbers the devices |
| `signoff/kt_core.toml` | analog | DRC, LVS and extraction of the drawn core, its ring frequency and the layout fault; its capm row is pending with a tool reason, and `make test` runs `layout/capm_check.py` itself |

Also: `make sweep-temp CORNER=ss VDD=1.62` (frequency at the six temperatures and 20 degC, the
slope s and the trim errors at one corner), `make ripple`, `make signoff`. CI is `.ci/run`.

## Results at tt

Each row at tt (1.8 V, 27 degC unless the row sets its own temperature or supply), nominal, on
the schematic (`signoff sim signoff/kavel_therm.toml BENCH --corner tt --samples 0 --schematic`)
and on the extracted core (the same without `--schematic`). The other corners and the mismatch
samples are in the CI run's report (`build/signoff/kavel_therm/report.json`).

| row | schematic | extracted | limit |
|---|---|---|---|
| typ_frequency (own row) | 273.77 kHz | 226.54 kHz | 100 to 500 kHz |
| main_function_typ, count_error | count 67, error +0.16 | count 55, error -0.31 | +-1 count |
| ring_frequency (0 to 85 degC, 1.62 to 1.98 V) | 243.71 to 345.06 kHz | 201.12 to 286.56 kHz | 100 to 500 kHz |
| supply_shift (settled window; 0 / 85 degC) | +0.286 / +0.372 degC | +0.311 / +0.382 degC | +-1.0 degC |
| ripple_shift (first / settled window) | +0.219 / +0.226 degC | +0.306 / +0.424 degC | +-0.5 degC |
| analog_power | 0.388 uW | 0.402 uW | <= 0.8 uW |
| startup_time (0 / 85 degC) | 1081.6 / 792.6 us | 1183.1 / 889.8 us | <= 2000 us |
| brownout_time (own row, 0 degC) | 634.9 us | 719.7 us | <= 2000 us |
| headroom (own row, schematic only; ss, sf, fs, ff) | 0.1112 V least (ff) | - | >= 0.1 V |
| lshift_ratio (own row, fs, 1.98 V, 0 degC) | 3.82 | - | >= 2 |
| leakage (own row, ff, 85 degC) | 0.2112% of IU | - | <= 0.08% (pending) |
| core area | - | 17,077 um2 | 0.02 mm2 aimed at, 0.025 at most |
| model_error | not built (pending) | | +-0.5% |

Over 30 mismatch samples at each of the five corners on the extracted core (the CI run,
`signoff run signoff/kavel_therm.toml`; one corner: `signoff sim signoff/kavel_therm.toml trim
--corner fs`), the trim error is -1.80 to +1.13 degC (the least at fs), f at 85 degC reaches at
most 411.6 kHz at ff (row f85_ff_samples, 500 kHz at most), and f at 0 degC is at least
102.5 kHz at ss (row f0_ss_samples, 100 kHz at least; the 30 samples span 102.5 to 237.1 kHz).
The slope s spreads 0.296 to 0.614 %/K over the 150 samples.

The supply figure is the first window after the 1.62 to 1.98 V step that agrees with the next
within 0.01%; the PTAT loop settles with a time constant of about 200 us, so the first window
after the step reads +1.22 degC (schematic) and +4.08 degC (extracted) at tt, 0 degC, printed as
information.
On the extracted core a 12 fF coupling from NG to VDDB carries part of the ripple into the PTAT
loop. Most of it (7.6 fF) sits at the gate of the start-up's assist pfet and about 3 fF in NG's
wiring. Moved to VSS in a diagnostic run of the layout before the cascodes were split, it took
the extracted tt figure from 0.419 to 0.289 degC (`doc/design_review.rst`, R13).

## Results at the worst corner

Each row at its worst corner. Schematic: nominal at the five corners (`signoff sim
signoff/kavel_therm.toml BENCH --corner tt,ss,ff,sf,fs --samples 0 --schematic`), and for the
trim bench's rows over its 30 samples at each corner (the same with `--samples` left out).
Extracted: the CI run (`make test`, `signoff run signoff/kavel_therm.toml`), the trim rows over
the 30 samples at each corner, the others nominal; the DC rows run on the schematic alone
(`signoff run signoff/kavel_therm_dc.toml`). A row that the specification asks at fewer corners is
read at those only (ripple at tt and ss, power and the typ bench at tt).

| row | schematic | extracted | limit |
|---|---|---|---|
| trim_error (30 samples a corner) | -1.88 degC (ss) | -1.80 degC (fs) | +-2.5 degC |
| ring_frequency (0 to 85 degC, 1.62 to 1.98 V) | 206.99 kHz (ss, 0 degC, 1.62 V) to 398.70 kHz (ff, 85 degC, 1.98 V) | 173.38 kHz (ss, 0 degC, 1.62 V) to 325.64 kHz (ff, 85 degC, 1.98 V) | 100 to 500 kHz |
| supply_shift (settled window) | +0.469 degC (fs, 85 degC) | +0.473 degC (fs, 85 degC) | +-1.0 degC |
| ripple_shift (tt, ss) | +0.226 degC (tt) | +0.424 degC (tt) | +-0.5 degC |
| analog_power (tt) | 0.388 uW | 0.402 uW | <= 0.8 uW |
| startup_time | 1272.4 us (sf, 0 degC) | 1392.5 us (sf, 0 degC) | <= 2000 us |
| count_error | -0.40 (ss) | -0.42 (ff) | +-1 count |
| main_function_typ (tt) | +0.16 | -0.31 | +-1 count |
| brownout_time (own row) | 705.8 us (sf, 0 degC) | 786.1 us (sf, 0 degC) | <= 2000 us |
| f85_ff_samples (own row, 30 samples) | 507.5 kHz (one sample of 30 over) | 411.6 kHz | <= 500 kHz |
| f0_ss_samples (own row, 30 samples) | 144.3 kHz | 102.5 kHz | >= 100 kHz |
| headroom (own row, DC) | 0.1112 V (ff) | - | >= 0.1 V |
| lshift_ratio (own row, DC) | 3.82 (fs, 1.98 V, 0 degC) | - | >= 2 |
| leakage (own row, DC) | 0.2112% of IU (ff) | - | <= 0.08% (pending) |
| trim_error_20_70 (stretch) | -0.43 degC (sf) | -0.42 degC (sf) | +-1.0 degC |
| one_point_error (stretch, tt) | +12.9 degC; 63 of 180 outside | -18.4 degC; 54 of 180 outside | +-3.0 degC, missed |
| slope (stretch) | 0.286 %/K (fs); 99 of 150 under | 0.296 %/K (fs); 53 of 150 under | >= 0.4 %/K, missed |

The schematic carries none of the drawn wiring, so its ring runs about 20% faster than the
extracted core's. On it one of the 30 samples at ff reads 507.5 kHz at 85 degC; the row
f85_ff_samples is the drawn ring's and holds on the extracted core, 411.6 kHz at most.

The reading. Count N over the window at 30 and 70 degC (N30, N70) is the per-part two-point trim;
a count N then reads T = 30 + 40 x + K x (1 - x) degC, with x = (N - N30)/(N70 - N30) and the
fixed design constant K = 1.5 degC, the same for every part.

What is not met or not built yet is in `signoff/pending`; the attempts at unmet rows are in
`doc/attempts.md`, the design failures in `doc/failures.md`, the crossing-corner runs in
`doc/crossings.md`, and the design review's findings, each with the run that covers it, in
`doc/design_review.rst`.

## Layout of the repository

`design/` one block a file; `rtl/` the logic and its bench; `benches/` one ngspice deck a bench,
and `benches/kt_read.py`, which turns each run's waveforms into figures; `signoff/` the
configuration, the locked limits' copy and `pending`; `tests/faults/` the planted faults (patches
that signoff applies to a copy); `layout/` the Magic script, the capm check and the plot script;
`tests/` the measurement tests and their cases; `doc/` the review table, the attempts, the crossing
table and the failure notes.
