# kavel-therm

kavel-therm is analog IP for SKY130: a sub-microwatt die-temperature monitor. A subthreshold
self-cascode PTAT current starves a three-stage ring oscillator on a local rail near 0.92 V; the
ring, shifted to 1.8 V, is counted against 256 cycles of the chip's 32.768 kHz clock, and a
two-point trim at 30 and 70 degC maps the count to temperature. It is specified to read within
+-2.5 degC over 0 to 85 degC on a 1.8 V rail shared with switching logic, under 0.8 uW.

```
 VDDB 1.8V ──► kt_ptat ──IU──► kt_rail (2 diodes + lvt follower + MIM) ──VREG ~0.92V─┐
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
| kt_core | `design/kt_core.sp`, `layout/kt_core.tcl` | the five blocks joined, with the bias filter (a pfet of about 0.2 Mohm and 6.8 pF of MIM) that feeds kt_ptat and kt_startup from VDDB; drawn by one Magic Tcl script from the kit's device generators (22,472 um2) |
| kt_ctrl | `rtl/kt_ctrl.sv`, `flow/` | conversion control: START edge, window of WINDOW CLK32K cycles, 12-bit saturating ring counter, DONE; through the stock OpenROAD flow on sky130_fd_sc_hd |
| model | `model/kt_core_model.sv` | timed SystemVerilog model of kt_core: IU(T, VDD), VREG(T, VDD, load) and the ring's f(IU, VREG, T), its parameters fitted from block benches at each corner |

![kt_core layout](doc/kt_core_layout.png)

The datasheet, `doc/datasheet.md`, is the integrator's guide: pins, operating conditions, the
electrical table at every corner with its runs, the trim procedure and reading formula, START
and DONE timing, resolution, noise, stability, start-up and the integration notes.

## Results

Every row is judged by **signoff**, the project's sign-off tool (see Set-up); only
**SIGNOFF PASS** is signed off. Each row at its worst corner, from three views of the same circuit:

- model: the model bench (`signoff sim signoff/kavel_therm.toml model --corner C`) and
  `make model-sweep CORNER=C`, at the five corners, nominal;
- schematic: `signoff sim signoff/kavel_therm.toml BENCH --corner tt,ss,ff,sf,fs --schematic`,
  the trim bench over its 30 samples a corner, the others nominal;
- extracted: the CI run (`make test`, `signoff run signoff/kavel_therm.toml`), the trim rows
  over 30 samples a corner, the others nominal; the DC rows run on the schematic alone
  (`signoff run signoff/kavel_therm_dc.toml`).

A row that the specification asks at fewer corners is read at those only (ripple at tt and ss,
power and the typ bench at tt).

| row | model | schematic | extracted | limit |
|---|---|---|---|---|
| trim_error | -0.87 degC (sf, 1 degC steps, counts quantised) | -1.88 degC (ss) | -1.29 degC (ss) | +-2.5 degC |
| ring_frequency (0 to 85 degC) | 167.9 (ss, 0 degC) to 325.2 kHz (ff, 85 degC) | 206.99 (ss, 0 degC, 1.62 V) to 398.70 kHz (ff, 85 degC, 1.98 V) | 167.92 (ss, 0 degC, 1.62 V) to 325.73 kHz (ff, 85 degC, 1.98 V) | 100 to 500 kHz |
| model_error (0, 15, 30, 50, 70, 85 degC) | -0.190% (ff, 85 degC) against the extracted core | - | - | +-0.5% |
| model_vreg (own row) | +0.237 mV (ss) | - | - | +-0.5 mV |
| count against f x window | 0 failures (RTL bench on the model, 5 corners, +-1 count) | - | - | +-1 count |
| count_error | - | -0.40 (ss) | -0.57 (ff) | +-1 count |
| main_function_typ (tt) | - | +0.16 | -0.49 | +-1 count |
| typ_frequency (own row, tt) | - | 273.77 kHz | 223.17 kHz | 100 to 500 kHz |
| supply_shift (larger of first and settled window) | - | -3.965 degC first (ss, 85 degC), missed: XCDX is matched to PG's drawn strays, which the schematic lacks; settled +0.410 (fs, 85 degC) | -0.711 degC first (ss, 85 degC); settled +0.414 (ff, 85 degC) | +-1.0 degC |
| ripple_shift (tt, ss) | - | +0.226 degC (tt) | +0.088 degC (tt) | +-0.5 degC |
| analog_power (tt) | - | 0.388 uW | 0.401 uW | <= 0.8 uW |
| startup_time | - | 1272.4 us (sf, 0 degC) | 1355.6 us (sf, 0 degC) | <= 2000 us |
| brownout_time (own row) | - | 705.8 us (sf, 0 degC) | 400.1 us (ff, 0 degC) | <= 2000 us |
| f85_ff_samples (own row, 30 samples) | - | 507.5 kHz (one sample of 30 over) | 382.1 kHz | <= 500 kHz |
| f0_ss_samples (own row, 30 samples) | - | 144.3 kHz | 126.2 kHz | >= 100 kHz |
| headroom (own row, DC) | - | 0.1074 V (fs) | - | >= 0.1 V |
| lshift_ratio (own row, DC) | - | 3.82 (fs, 1.98 V, 0 degC) | - | >= 2 |
| loop_gain (own row, DC, 0 and 85 degC) | - | 0.801 (sf, 0 degC) | - | <= 1 |
| leakage (own row, DC) | - | 0.5794% of IU (ff, 85 degC) | - | <= 0.08% (pending) |
| logic_bench (RTL bench, Icarus) | 0 failures, the conversions on the model included | - | - | 0 |
| logic_setup_slack / logic_hold_slack | - | - | 3.478 ns (slow) / 0.205 ns (fast), routed | >= 0 ns |
| logic_routed | - | - | 0 violations | 0 |
| core area | - | - | 22,472 um2 | 0.02 mm2 aimed at, 0.025 at most |
| trim_error_20_70 (stretch) | - | -0.43 degC (sf) | -0.27 degC (sf) | +-1.0 degC |
| one_point_error (stretch, tt) | - | +12.9 degC; 63 of 180 outside | +9.6 degC; 50 of 180 outside | +-3.0 degC, missed |
| slope (stretch) | - | 0.286 %/K (fs); 99 of 150 under | 0.317 %/K (fs); 66 of 150 under | >= 0.4 %/K, missed |

The schematic column of the transient rows is from before the bias filter and the redrawn ring
bias (R13, R30) and was not run again, except supply_shift (`signoff sim
signoff/kavel_therm.toml supply --schematic`); the DC rows and the extracted column are the CI
run of this design. The schematic carries none of the drawn wiring, so its ring runs about 20% faster
than the extracted core's. On it one of the 30 samples at ff reads 507.5 kHz at 85 degC; the row
f85_ff_samples is the drawn ring's and holds on the extracted core, 382.1 kHz at most. The model
carries the drawn ring's wiring (34.0 fF on N1, N2 and RO, read from the extracted netlist), so it
follows the extracted core.

What is not met is in `signoff/pending`; the attempts at unmet rows are in `doc/attempts.md`, the
design failures in `doc/failures.md`, the crossing-corner runs in `doc/crossings.md`, every
conversion of the model sweeps in `doc/model_sweep.md`, and the design review's findings, each
with the run that covers it, in `doc/design_review.rst`.

## Set-up

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the flow in
`FLOW_HOME`, Magic, Netgen, KLayout, the SKY130 kit under `PDK_ROOT`, and **signoff**, the
sign-off tool that judges every row of the specification. The last line of `signoff run` is the
verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
pending list, `signoff/pending`.

    make typ     # the whole sensor at 27 degC (extracted kt_core + kt_ctrl in d_cosim): frequency, core current, count
    make test    # the RTL and model benches, the measurement tests, the flow, then signoff run on the three configurations

`.ci/run` prints its wall and CPU time at the end. Its last run on a clean clone took 2,169 s
on 8 cores and 225 CPU-minutes (the trim bench's 150 runs 99 of them, the supply bench 31, the
ripple and frequency benches 20 each, start-up 18, brown-out 13 and the model bench 11), which
is still over the 30 minutes that CI is allowed.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/kavel_therm.toml` | models | every row of the specification (locked limits `signoff/kavel_therm.limits.toml`) on the extracted core, the model bench and the flow |
| `signoff/kavel_therm_dc.toml` | models | the DC rows (headroom, leakage, level-shifter ratio, PTAT loop gain) and the noise estimate on the schematic, since a capacitance-only extraction moves no DC operating point |
| `signoff/kt_core.toml` | analog | DRC, LVS and extraction of the drawn core, its ring frequency and the layout fault; its capm row is pending with a tool reason, and `make test` runs `layout/capm_check.py` itself |

Other targets:

| command | what it does |
|---|---|
| `make model-sweep CORNER=ss` | fits the model at one corner, then one full conversion a degree from 0 to 85 degC with the two-point trim; prints each count, reading and error and the largest error |
| `make model-params CORNER=ss` | refits `model/params/CORNER/kt_model_params.svh` from the block benches |
| `make flow` | `kt_ctrl` through the stock OpenROAD flow (`flow/run.sh`), slack at the slow and fast corners |
| `make sweep-temp CORNER=ss VDD=1.62` | frequency at the six temperatures and 20 degC, the slope and the trim errors at one corner |
| `make ripple`, `make signoff` | the ripple bench; `signoff run` on the three configurations |
| `make layout`, `make extract`, `make capm` | the GDS of kt_core from `layout/kt_core.tcl`, its extracted netlist, the capm rules |
| `/usr/bin/python3 doc/plots.py build/signoff/kavel_therm build/model_sweep doc` | the datasheet's plots from a CI run and the model sweeps |

CI is `.ci/run`.

## Layout of the repository

`design/` one block a file; `rtl/` the logic and its benches; `model/` the timed model, its fit
and its parameters at each corner; `flow/` the OpenROAD flow script and constraints of
`kt_ctrl`; `benches/` one ngspice deck a bench, and `benches/kt_read.py`, which turns each run's
waveforms into figures; `signoff/` the configurations, the locked limits' copy and `pending`;
`tests/faults/` the planted faults (patches that signoff applies to a copy); `layout/` the Magic
script, the capm check and the plot script; `tests/` the measurement tests and their cases;
`doc/` the datasheet, its plots and their generator, the review table, the attempts, the
crossing table, the model-sweep record and the failure notes.
