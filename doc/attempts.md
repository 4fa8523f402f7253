# Attempts

The record of each attempt at a row that is not met yet: what was changed, the run, the figure.
The pending list (`signoff/pending`) points here.

## The slope and the trim error (R1; rows slope, trim_error, trim_error_20_70)

Made while designing kt_ring.

Runs:
- **signoff**: `signoff sim signoff/kavel_therm.toml trim --corner C --samples 0` (kt_core,
  benches/trim.sp, benches/kt_read.py).
- **core-deck**: the same deck and windows with a variant ring file, run outside the repository
  (the decks were not kept). It reads the same f and slope as signoff. In its first runs its ss
  and ff headers left out the res/cap high/low parameter files, so those f were off by about
  10%; the slopes were not.
- **ring-alone**: the ring and kt_lshift with an ideal IU (flat 20 nA) and an ideal VREG, run
  outside the repository (not kept). It shows what the ring itself adds to the slope.

s = (f70 - f30)/(40 f50). errF is the error after the 30/70 degC trim when the trim is linear in
f (count, as in architecture.md). errP is the same error when the trim is linear in period, as
kt_read.py reading() does it. Both are listed at 0 / 15 / 50 / 85 degC, in degC.

| # | change | run | f 0..85 degC (kHz) | s (%/K) | errF | errP | note |
|---|---|---|---|---|---|---|---|
| 0 | first cut: n 0.42/4, p lvt 0.42/8, 1:1 starve, MIM 2x2 | signoff tt | 158.5 .. 182.9 | 0.144 | -20.5 -8.6 +4.6 -9.8 | -27.9 -10.9 +5.1 -10.1 | dead-band regime: f follows 2VREG - Vsn - Vsp |
| 1 | first-cut ring with VREG 0.7 / 0.8 / 0.9 / 0.96 / 1.1 V | ring-alone tt | 0.7 V: 173.6 .. 197.9 | 0.137 / 0.098 / 0.049 / -0.012 / -0.208 | 0.7 V: -11.6 .. -2.6 | 0.7 V: -16.7 .. -3.4 | the ring itself adds nothing; a low VREG only starves the pull-up |
| 2 | n 0.42/1, p 0.42/2, MIM 4x4, VREG 0.55 to 0.75 | ring-alone tt | 0.6 V: 131 .. 191 | 0.21 to 0.59 | 0.6 V: -6.5 .. -1.2 | -45 to -9 at 0 degC | slope from pull-up headroom, not from thresholds: rejected (F2, F3) |
| 3 | comparator: In = 8 Ip; n 4/1, 1/1, 8/0.5; p lvt 2/0.5 | ring-alone tt | 8/0.5: 180.8 .. 217.6 | 0.091 / 0.150 / 0.224 | +5.2 .. +2.3 | +1.2 .. +0.3 | the trip is the nfet Vgs at Ip: the ring is linear in period |
| 4 | A: n 8/0.5, In 8 IU, p lvt 4/0.5, MIM 4x4 | core-deck, 5 corners | tt 164.6 .. 221.6 | tt .339, ss .343, ff .330, sf .380, fs .301 | tt +0.8 +0.3 -0.6 +0.9 | tt -7.4 -2.8 +0.7 -1.8 | off nfet leaks 0.11% of IU at ff 85 (R6 fails) |
| 5 | B: n 4/1 / E: n 16/0.5 / G: n 4/0.5 | core-deck tt (G: 5 corners) | G tt 185.7 .. 241.0 | B .265, E .385, G .26 (fs) to .34 (sf) | G <= 1.9 | G -7.6 (tt) | leakage: 4/1 0.04%, 4/0.5 0.05%, 16/0.5 0.23% |
| 6 | starve nfet on top, input nfet at VSS | core-deck tt | dead at 0 degC | - | - | - | F6 |
| 7 | M1..M5: lvt diode; regular 1/1, 2/1, 1/4, 1/2 copy adds to Ip | core-deck tt (M4: 5 corners) | M4 tt 201.8 .. 285.2 | M1 .455, M2 .523, M3 .364, M5 .473; M4 .347 (fs) to .444 (sf) | M1 +2.5, M2 +2.6, M5 +3.5 at 0 degC | -7 to -10 at 0 degC | a PTAT share adds slope but also convexity in f |
| 8 | supply, M4 in kt_core | `signoff sim ... supply --corner tt --at temp=0,85` | - | - | - | - | 0.477 / 0.586 degC; core current moves 0.26-0.33%: IU, not the ring |
| 9 | P3: n 4/0.5, In 16 IU, p lvt 1/1, no PTAT share | core-deck, 5 corners | tt 204.8 .. 274.4 | .302 (fs) to .363 (sf), tt .338 | <= +1.45 (tt, 0 degC) | -6.5 (tt) to -10.7 (sf) | best curvature; slope short |
| 10 | P1: P3 + regular 1/4 copy (about 10%) | core-deck, 5 corners | tt 221.7 .. 322.1 | .400 (fs) to .469 (sf), tt .433 | <= +3.2 (tt, ff) | -6.4 to -10.6 | slope met at every corner; curvature 3 degC |
| 11 | P4: regular 0.5/4 (about 6%) | signoff, 5 corners | tt 217.6 .. 307.3 | tt .400, ss .409, ff .387, sf .438, fs .359 | <= +2.46 | -6.8 to -10.3 | committed once, then replaced by 13 |
| 12 | Q1: diode and copy lvt 0.42/8 (ratio +0.65 %/K, not +1 %/K), regular 0.5/12 | core-deck tt | 223.7 .. 312.1 | .383 | +1.7 +0.7 -0.4 +1.1 | -7.4 | less curvature for each unit of slope than the 1/8 diode |
| 13 | **Q2 (final)**: regular 0.5/8 | signoff, 5 corners | see the final table | tt .405, ss .416, ff .392, sf .439, fs .375 | <= +2.16 | -7.2 (ff) to -11.2 (sf) | committed |
| 14 | Q3: regular 0.5/6 / Q4: regular 1/6 | core-deck tt, fs | Q4 tt 256.0 .. 388.7 | Q3 tt .427, fs .397; Q4 tt .482, fs .457 | Q3 +2.44; Q4 +2.85 | -7.5; -8.5 | the frontier: slope for curvature |
| 15 | Q5: Q2 with starve nfet 4/8 (In 14 IU, not 68) | core-deck tt, fs, sf | tt 222.3 .. 311.3 | tt .389, fs .357, sf .417 | tt +2.2 | -6.8 to -12.1 | a slower fast edge dilutes the slope: kept 16/8 |

## Final (Q2), signoff runs
`signoff sim signoff/kavel_therm.toml trim --corner tt,ss,ff,sf,fs --samples 0 -j 5`:

| corner | f at 0 / 15 / 30 / 50 / 70 / 85 degC (kHz) | s (%/K) | errF 0 15 30 50 70 85 | errP 0 15 30 50 70 85 | VREG 0 / 30 / 85 degC (core-deck) |
|---|---|---|---|---|---|
| tt 1.8 V | 230.5 / 246.3 / 262.7 / 285.2 / 309.0 / 327.6 | 0.405 | +2.16 +0.85 0 -0.51 0 +1.15 | -7.32 -2.75 0 +1.11 0 -2.05 | 0.956 / 0.945 / 0.921 |
| ss 1.62 V | 196.7 / 211.1 / 225.9 / 245.8 / 266.8 / 283.2 | 0.416 | +1.52 +0.55 0 -0.52 0 +0.97 | -8.63 -3.27 0 +1.15 0 -2.26 | 0.989 / 0.981 / 0.965 |
| ff 1.98 V | 268.7 / 286.6 / 304.9 / 330.1 / 356.7 / 377.5 | 0.392 | +1.98 +0.81 0 -0.60 0 +1.08 | -7.20 -2.66 0 +0.97 0 -2.01 | 0.921 / 0.906 / 0.874 |
| sf 1.62 V | 247.3 / 267.7 / 288.4 / 315.9 / 343.8 / 365.8 | 0.439 | +0.36 +0.08 0 -0.13 0 +0.88 | -11.21 -4.16 0 +1.63 0 -2.48 | 0.898 / 0.888 / 0.867 |
| fs 1.62 V | 209.3 / 222.8 / 236.5 / 255.3 / 274.8 / 290.0 | 0.375 | +1.53 +0.63 0 -0.33 0 +0.95 | -7.38 -2.73 0 +1.17 0 -1.99 | 1.009 / 0.995 / 0.962 |

Other final runs (Q2 in kt_core):
- `signoff sim signoff/kavel_therm.toml supply --corner tt --at temp=0,85`: shift_c 0.466 at 0 degC
  and 0.553 at 85 degC (df/f 0.235% and 0.196%). The core current moves 0.33% and 0.26%, so
  nearly all of it is IU (kt_ptat). VREG moves 2.55 / 2.28 mV, and the ring's VREG sensitivity is
  about 0.005 %/mV (ring-alone, VREG +-10 mV), under 0.02% of f.
- `signoff sim signoff/kavel_therm.toml osc --corner ff`: 268.35 to 377.50 kHz. With
  `... osc --corner ss,fs --at temp=0`: 196.72 kHz at least (ss, 1.62 V). Every corner,
  temperature and supply falls in 196.7 to 377.5 kHz.
- `signoff sim signoff/kavel_therm.toml power --corner tt`: 0.392 uW (I(VDDB) 101 nA, I(VDD)
  116 nA; the first cut's core drew about 81 nA from VDD).
- `signoff sim signoff/kavel_therm.toml startup --corner tt,fs --at temp=0`: 178.2 and 179.5 us.
  The earlier run at 85 degC with P4: 173.2 to 173.5 us.
- Off-state current at ff, 85 degC (an operating point of stage 1 frozen mid-rise, run outside the repository, not kept): input nfet
  11.6 pA, drain junction 2.0 pA, so 13.6 pA, 0.061% of IU (22.3 nA).
- A copy of the oppoint bench's deck, with the model names of xring.xmc and xsn1 changed to
  nfet_01v8_lvt: margin_xsn1_v at ss / sf / fs, 0 degC, 1.62 V is
  -0.088 / -0.088 / -0.088 V, and margin_xsp1_v is 0.310 / 0.196 / 0.400 V. With In = 14 IU (Q5)
  xsn1 still reads -0.069 V. See doc/failures.md (kt_ring, the oppoint note): the oppoint bench now reads the starve
  nfet as a switch.

After the rail change (kt_rail diodes W 0.6, commit 5c5a9c3), `signoff sim signoff/kavel_therm.toml
trim --corner C --samples 0` for each corner C gave s = 0.4013 (tt), 0.4167 (ss), 0.3867 (ff),
0.4457 (sf) and 0.3712 (fs) %/K: the slope stretch row (s >= 0.4 %/K) is short at ff and fs.

## trim_error with mismatch (row trim_error; second review of the plan, case 1)

Run: `make signoff` (signoff run, trim bench, 30 mismatch samples a corner, 0 to 85 degC) on the
Q2 design, linear-in-N reading, and offline re-readings of the same 150 samples' frequencies
(one f per sample and temperature, printed by the trim bench) with the formulas below. Error =
reading - true temperature, worst over 0, 15, 30, 50, 70 and 85 degC, in degC.

| # | reading | tt | ss | ff | sf | fs | note |
|---|---|---|---|---|---|---|---|
| 1 | linear in N: T = 30 + 40 x, x = (N - N30)/(N70 - N30) | -0.72 .. +2.72 | -0.55 .. +2.12 | -0.63 .. +2.87 | -0.55 .. +2.03 | - | fails at tt and ff: the nominal bow (+1.82 at 0 degC, tt) plus mismatch |
| 2 | linear in 1/N (the second review's suggestion) | -7 to -11 at 0 degC, nominal, every corner | | | | | see F7: nothing cancels IU's concavity in 1/N |
| 3 | linear in N plus a fixed curvature term: T = 30 + 40 x + K x (1 - x), K = 1.5 degC | -0.84 .. +1.00 | -1.50 .. +0.53 | -0.83 .. +1.16 | -1.70 .. +0.47 | -1.21 .. +0.21 (5 samples) | met in every sample read |

K was chosen from the nominal tt run alone (`signoff sim signoff/kavel_therm.toml trim --corner tt
--samples 0`: the bow after a linear-in-N trim is +1.82 degC at 0, -0.40 at 50 and +1.16 at 85;
with K = 1.5 it is -0.02 to +0.31). It was not fitted to the mismatch samples or to the other
corners; those were read afterwards. K is one design constant, the same for every part; the trim
of each part is still two points. At fs only 5 samples had been read out before the run's log was
lost, so fs with 30 samples is read first by the CI run of this design.

## ripple_shift at ss (row ripple_shift; R5)

Run: `signoff sim signoff/kavel_therm.toml ripple --corner ss` (100 mVpp, 1 MHz square, 20 ohm),
each variant in its own clone; the rectification is in the PTAT loop (the core current moves,
VREG moves 0.2 mV).

| # | change in design/kt_ptat.sp | shift_c (degC) | icore shift | result |
|---|---|---|---|---|
| 1 | XCPG W 20 L 20 (PG to VDDB, about 0.8 pF) | 0.5268 | 0.22% | fails +-0.5 |
| 2 | XCPG W 35 L 35 (about 2.4 pF) | 0.4283 | 0.168% | met |
| 3 | XCPG W 50 L 50; and W 35 L 35 with XCNG W 30 L 30 | not read (the session ended before the runs did) | | |

Kept: 2. With the current-limited kick in kt_startup as well (the design as committed), the same
command gives 0.4022 degC at ss (core current +0.10%) and, with `--corner tt`, 0.4097 degC
(core current -0.025%, VREG +0.17 mV). At tt the frequency moves 0.18% while the core current
hardly moves, so what is left there comes by another path than the PTAT loop; it is not found yet.

## supply_shift in the first window after the step (row supply_shift; R29)

Run: `signoff sim signoff/kavel_therm.toml supply --corner tt,ss,ff,sf,fs` (extracted, 0 and
85 degC), each variant in its own clone of the tree. The row holds the larger of the window that
opens at the step's end (first) and the first settled window; figures are first / settled in
degC. Before any change the CI run read up to +5.08 degC in the first window (fs, 85 degC) and
+0.47 settled. The cause and each coupling path's share are in `doc/failures.md` (kt_ptat).

| # | change | windows after the step | worst first | worst settled | result |
|---|---|---|---|---|---|
| 1 | XCDX W 4.4 L 4.4 (VDDB to DX) and XCDXH W 14 L 14 (DX to VSS), maxstep the period over 200 | 5 | -0.97 (ss, 85 degC) | settled not found at ss, 0 degC in 5 windows | met where read; ff, 85 degC +0.39, tt -0.26 |
| 2 | **XCDX W 4.3 L 4.3 (kept)**, same maxstep | 7 | -0.716 (ss, 85 degC) | +0.415 (fs, 85 degC) | met at every corner |

Attempt 2 at each corner, first / settled: tt -0.059 / +0.282 (0 degC) and -0.058 / +0.312
(85 degC); ss -0.569 / +0.287 and -0.716 / +0.294; ff +0.472 / +0.302 and +0.590 / +0.399; sf
-0.034 / +0.315 and -0.160 / +0.264; fs +0.109 / +0.336 and +0.128 / +0.415. The aim of +-0.5
degC is missed at ss and ff, 85 degC: XCDX is matched to PG's drawn strays at tt, and the MIM
and the wiring capacitance move apart at the cap corners. With the bias filter of the ripple
row (R13) and the redrawn ring bias, the CI run reads first / settled: tt -0.033 / +0.254 and
-0.078 / +0.312; ss -0.639 / +0.209 and -0.711 / +0.402; ff +0.464 / +0.280 and +0.584 /
+0.414; sf -0.016 / +0.330 and -0.182 / +0.242; fs +0.087 / +0.342 and +0.123 / +0.412 (0 and
85 degC).

Time step, extracted, gear: maxstep at the 30 degC period over 100, 200 and 500.

| corner | over 100 | over 200 | over 500 |
|---|---|---|---|
| tt, 0 degC | -0.081 / +0.262 | -0.059 / +0.282 | -0.060 / +0.261 |
| ss, 85 degC | -0.712 / +0.267 | -0.716 / +0.294 | -0.707 / +0.298 |

The three agree within 0.03 degC, so the bench uses the period over 100.

## ripple_shift on a converged step (row ripple_shift; R13)

Runs: `signoff sim signoff/kavel_therm.toml ripple --corner tt` and `--corner ss` (extracted),
and decks built from their run folders with one setting or one node changed. Figures are first /
settled window in degC.

Time step and method, on the core with XCDX and XCDXH and no filter:

| setting | tt | ss |
|---|---|---|
| trap, period/500 (the deck as it was) | 0.362 / 0.512 | 0.349 / 0.491 |
| trap, period/500, chgtol 1e-17 | 0.429 / 0.646 | |
| gear, period/500, chgtol 1e-17 | 0.436 / 0.655 | 0.418 / 0.654 |
| gear, period/1000, chgtol 1e-17 | 0.449 / 0.688 | 0.432 / 0.677 |
| gear, period/500, chgtol 1e-17, trtol 1 | 0.546 / 0.916 | |
| gear, period/500, chgtol 1e-17, trtol 0.3 | 0.697 / not settled | |

The figure rose with every tightening of trtol, so it did not converge, and it was over the limit
at every setting that read the kicks.

| # | change | tt | ss | result |
|---|---|---|---|---|
| 1 | ideal 100 kohm and 5 pF between the VDDB pin and the PTAT and start-up (trtol 1) | 0.175 / 0.384 | | met, under the aim of 0.25 in the first window only |
| 2 | ideal 200 kohm and 10 pF (trtol 1) | 0.013 / 0.030 | | met |
| 3 | drawn: XRF pfet W 0.42 L 8 and three 29 x 29 MIMs (about 5.1 pF) | 0.027 / 0.055 | 0.026 / 0.057 | rejected: headroom 0.092 V at fs |
| 4 | **drawn: XRF W 0.42 L 4 and four 29 x 29 MIMs (about 6.8 pF), kept** | 0.044 / 0.086 | 0.039 / 0.077 | met, within the aim |

Attempt 4 at gear with chgtol 1e-17 reads 0.063 / 0.127 (tt) and 0.063 / 0.149 (ss) at the
period over 500, 0.044 / 0.086 and 0.039 / 0.077 over 1000, and 0.025 / 0.050 and 0.022 / 0.042
over 2000; trtol 1 moved the figure at the period over 500 by 0.002. The bench uses the period
over 1000, which agrees with the period over 2000 within 0.04 degC in both windows at both
corners. Its ripple_vpp = 0 run at tt reads 0.0004 / 0.0001.

## The ring's bias chain sized for matching (R14; rows f85_ff_samples, f0_ss_samples)

The review put the frequency and slope spread over the samples on the ring's bias mirrors
(pfet_01v8_lvt W 1 L 8 diode and starve copies, nfet_01v8_lvt W 0.42 L 8 diode and copy). Each
attempt kept the W/L and grew the area 16 times with series units of L 16, each its own instance.
Runs: `signoff sim CONFIG trim --corner tt --samples 0` on a scratch configuration that lists the
variant block files (outside the repository; the block files were not kept), with the copy stack
of R15 in kt_ptat. Before: f30 277.6 kHz, s 0.3988 %/K, error -0.10 to +0.12 degC (tt, nominal,
no wire loads).

| # | change | f30 (kHz) | s (%/K) | error, nominal (degC) | note |
|---|---|---|---|---|---|
| 1 | diode and copies W 1.68 L 32 (lvt), XMR W 2 L 32, XMPD and starve copies W 4 L 32 | 335.9 | 0.2312 | -16.8 to +1.4 | the starve pfet's drain node P and the channel of a 32 um device share their charge with the stage output when the input pfet closes: a fixed jump on each slow edge |
| 2 | as 1, starve pfet moved below the input pfet (switch on VREG, source on the output) | 193.7 | 0.3834 | -1.9 to +5.6 | the L 32 starve pfet now turns off each cycle, and its channel (transit about 2 us) must fill again: a delay that grows with T |
| 3a | static devices as 1, starve copies left at W 1 L 8 | 353.2 | 0.3835 | -0.08 to +0.56 | the L 8 copies against an L 32 diode change the ratio: Ip up 27% |
| 3b | as 2, XMPD W 16 L 32, starve copies W 4 L 8 | 259.4 | 0.4035 | -0.04 to +1.29 | the best nominal case |
| 3c | static devices as 1, XMPD W 8 L 32, starve copies W 2 L 8 (switch on the output side) | 344.3 | 0.3664 | -0.24 to +0.41 | |

Attempt 3b over 8 mismatch samples at tt (`--samples 8`): f30 203.0 to 329.1 kHz (sigma of
ln f 0.138), s 0.337 to 0.486 %/K, error -0.58 to +3.64 degC. The first cut's 30 samples spread
f30 208 to 339 kHz and s 0.32 to 0.49 %/K, so the spread did not move. The core current I(VDDB)
at 30 degC spreads with sigma of ln I 0.160 over the same 8 samples: f follows the PTAT current,
and the ring's bias chain does not set the spread. The largest term there is the pfet mirror:
two W 2 L 20 units differ by about 3.5% (sigma), which the copy turns into nUT x 3.5% = 1.3 mV of
VX - VY, and IU moves about 9%/mV with it. The ring kept its W 1 L 8 and W 0.42 L 8 bias devices
here. Its lvt diode and copy later went to W 0.84 L 16 for their flicker noise (R30), which a
paired run of 12 schematic samples at fs showed to leave the slope's spread and the trim error's
spread as they were.
Its stage loads grew from 4 x 4 to 4.5 x 4.5 um, which lowers f by about 20% so that the sample
spread sits inside 100 to 500 kHz at ss, 0 degC and ff, 85 degC with room for the drawn wiring.
Once the core was drawn, its wiring added about 8 fF on N1 and N2 and 21 fF on RO (extracted), so
the loads went back to 4 x 4 um (design/kt_ring.sp); on the extracted core the CI run's samples
span 102.5 to 237.1 kHz at ss, 0 degC and reach at most 411.6 kHz at ff, 85 degC.

## Off-state leakage at ff, 85 degC (R6; row leakage, max 0.08% of IU)

Run: `signoff sim signoff/kavel_therm_dc.toml leakage --corner ff` (benches/leakage.sp: the
core with RO at VSS and N1 at 0.2 V; every junction, GIDL and off-channel current on PG, VX, VY,
P1 and N1, as magnitudes, over IU). The copy stack of R15 is in place in every attempt.

| # | change | PG (pA) | VX | VY | P1 | N1 | total (% of IU) |
|---|---|---|---|---|---|---|---|
| 1 | copy cascodes XNCX, XNCY W 20 L 10 | 13.87 | 3.48 | 16.13 | 1.34 | 14.35 | 0.2209 |
| 2 | cascodes W 10 L 5 | 9.61 | 3.48 | 16.13 | 1.34 | 14.35 | 0.2018 |
| 3 | cascodes W 5 L 2.5 | 7.49 | 3.48 | 16.13 | 1.34 | 14.35 | 0.1922 |

Attempt 3 leaves the copy 0.103 V beyond its knee at ff (row headroom, 0.1 V), so the design
keeps attempt 2 (0.113 V). What is left is not in the cascodes. VY carries the sources of pair B's
four W 8 L 8 units and M4's drain (16.1 pA, 0.072% alone), whose area R7's matching needs, and
N1 the off input nfet of the first ring stage (11.6 pA of channel at Vgs = 0 plus its junction).
The 0.08% budget of R6 counted only the off devices' channel current; with every junction on
those nodes summed as a magnitude it is out of reach without a new pair B and input stage. The
trim error at ff, which this leakage feeds, is held by the binding row trim_error.

The layout then split the copy cascodes (XNCX, XNCY) and the mirror cascodes XC3 and XC5 into
parallel halves, drawn common-centroid. The models give the halves more drain-junction current
than the single devices (XNCX 5.46 to 6.67 pA, XC5 1.06 to 1.98 pA), so PG rose from 9.61 to
11.74 pA and the row now reads 0.2112% of IU (same run).

Since R33 the bench sums every node of the PTAT loop (NB, NG, NC, DX, DY, the series units'
midpoints and the mirror's drains under the cascodes as well), and the row reads 0.5802% of IU
at ff, 85 degC (NB 0.0858%, VY 0.0725%, N1 0.0644%, PG 0.0527%), from `signoff sim
signoff/kavel_therm_dc.toml leakage --corner ff`. The attempts above were judged on the smaller
sum.
