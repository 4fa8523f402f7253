# Review table

Each finding of the plan's design review (R1 to R12), the run that shows it gone or what is still
missing for it, and its status. Runs are on the schematic with estimated wire loads (the core is
not drawn yet). Status: **gone** (a run shows it), **open** (a run shows it still there, or part
of its test is missing), **not built** (the part it concerns does not exist yet).

| finding | run | what the run shows | status |
|---|---|---|---|
| R1 slope | `make sweep-temp` at tt, i.e. `signoff sim signoff/kavel_therm.toml trim --corner tt --samples 0 --at vdd=1.8`, and the same bench at ss, ff, sf, fs (`--corner tt,ss,ff,sf,fs --samples 0`) | s = 0.4015 (tt), 0.4166 (ss), 0.3868 (ff), 0.4454 (sf), 0.3715 (fs) %/K; the trim error after the two-point trim with the reading's fixed curvature term is -1.11 to +0.32 degC at the five corners, nominal | **open**: s < 0.4 %/K at ff and fs, and in mismatch samples at tt (the slope row is a stretch row; the binding trim_error row is met, see R7). docs/attempts.md, the slope |
| R2 rail bias at 1.62 V | `signoff sim signoff/kavel_therm.toml oppoint --corner ss,sf,fs` (0 degC, 1.62 V) | VG 1.374 / 1.246 / 1.404 V; VREG 0.971 / 0.890 / 0.983 V; the IU_RAIL pfet's margin beyond its knee 0.152 / 0.280 / 0.122 V; least margin of any listed device 0.1056 / 0.1033 / 0.1096 V (row headroom, >= 0.1 V) | **gone** on the schematic; re-run on the extracted core |
| R3 pfets on VREG | the same oppoint run | every pfet on VREG is pfet_01v8_lvt; the ring's starve pfet (the VREG pfet with the least margin) has 0.297 / 0.189 / 0.296 V beyond its knee at ss / sf / fs | **gone** on the schematic |
| R4 skewed corners | every corner-wide row runs the five corners, sf and fs at 1.62 V, 0 degC (`signoff run`); `signoff sim signoff/kavel_therm.toml count --corner fs` is part of it | count_error and ring_frequency at fs are read in the CI run (`make test`) | **open**: the kt_lshift block run at fs, 1.98 V, 0 degC, with its pull-down to pull-up ratio, is not built |
| R5 ripple rectification | `signoff sim signoff/kavel_therm.toml ripple --corner tt` and `--corner ss` | shift 0.4097 degC (tt) and 0.4022 degC (ss) against +-0.5; zero-ripple check -0.0001 degC at both. With PG bypassed by 0.8 pF the ss shift was 0.5268 (core current 0.22%); PG's bypass is now about 2.4 pF (docs/attempts.md, ripple_shift). The core current moves +0.10% at ss and -0.025% at tt, so at tt the rest of the shift takes another path, not found yet | **gone** on the schematic for the core current; the tt path is open |
| R6 leakage | an operating point of ring stage 1 frozen mid-rise at ff, 85 degC, run outside the repository (not kept) | input nfet 11.6 pA plus 2.0 pA of drain junction: 0.061% of IU, against 0.08% | **open**: the block operating point bench printing each off device's current over IU is not in the repository; the kick's gate is held at its source (MKD) |
| R7 copy offset | `signoff sim signoff/kavel_therm.toml trim --corner tt` (30 mismatch samples) | error at 0 degC -1.08 to +1.08 degC (mean -0.06, sigma 0.48) over the 30 samples; at every temperature -1.08 to +1.08 (trim_error met in every sample); f30 spreads 208 to 339 kHz and s 0.32 to 0.49 %/K | **gone** at tt on the schematic; the other corners' 30 samples are read in the CI run |
| R8 start-up re-arms | `signoff sim signoff/kavel_therm.toml startup --corner tt,ss,ff,sf,fs` and `... brownout --corner tt,ss,ff,sf,fs` (0 and 85 degC each; the startup bench starts from all nodes at zero) | start-up 643 to 1172 us (tt: 1001.1 us at 0 degC, 742.9 at 85); after the dip to 0.4 V, 455 to 684 us (tt: 603.2 and 507.3 us); limits 2000 us. The kick is current-limited (about 3.4 nA from PG); held on (the kick_late fault) the core runs at about 2.2 x its current, not 30 to 100 x | **gone** on the schematic |
| R9 dead or stalled circuit | the faults ring_stops (supply, tt, 0 degC) and no_startup (startup, tt, 0 degC), and `signoff sim signoff/kavel_therm.toml ripple --corner tt` at 0 mVpp | both faults print no figure (ring_stops: too few edges after the first window; no_startup: core current 22.4 nA, outside its band); the ripple bench reads -0.0001 degC at 0 mVpp | **gone** |
| R10 stale count | `make rtl-test` (Icarus, WINDOW 8 and 256) | OSC held still reads 0 with DONE; OSC at 600 kHz over a 256-cycle window reads 4095; failures = 0 | **gone** in RTL; the gate-level flow is not built |
| R11 start-up figure on the kick | the fault kick_late: `signoff sim signoff/kavel_therm.toml startup --corner tt --at temp=0` on the patched copy | no figure: the kick is still on in the settled window (its gate up to 0.536 V) | **gone** |
| R12 model | - | - | **not built**: no model and no model bench (row model_error is pending) |

## Second review of the plan (issue 4)

Cases found by reading the plan and the specification, checked here by simulation.

The issue names doc/design_review.rst; the project's review table is this file, so both cases are
entered here.

1. **Linear trim of a hyperbolic frequency law (trim formula; budget trim_error).** The case
   holds for the plan's law, but not for the circuit as built, and its fix is wrong here. The
   ring is a current comparator whose period is near linear in T, while IU is concave, so in the
   count N the two curvatures partly cancel. Linear in 1/N the error at 0 degC is -7 to -11 degC at
   every corner (`signoff sim signoff/kavel_therm.toml trim --corner tt,ss,ff,sf,fs --samples 0`;
   docs/failures.md F7). Linear in N the nominal error is at most +2.16 degC, but up to +2.87 degC
   over the mismatch samples (ff). The reading is now linear in N plus one fixed curvature term,
   T = 30 + 40 x + 1.5 x (1 - x) with x = (N - N30)/(N70 - N30). It is zero at both trim points,
   so the per-part trim is still two points. Nominal error -1.11 to +0.32 degC at the five
   corners; over the mismatch samples see R7 and docs/attempts.md (trim_error). The trim bench
   reads the error at 0 and 85 degC at every corner; that is the row trim_error.
2. **START with no stated width or edge (kt_ctrl).** Fixed in rtl/kt_ctrl.sv. The rising edge of
   START, of any width, is captured asynchronously. It clears COUNT and DONE at once, and the window opens
   at the third CLK32K rising edge after it, the gate low until then; START's later level is
   ignored. `make rtl-test`
   runs the three cases: (a) a 100 ns pulse between CLK32K edges, (b) START held high until DONE,
   (c) START again mid-window. Each ends in a full window with the exact expected count and DONE;
   failures = 0 (row rtl_failures).
