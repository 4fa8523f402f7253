# Design failures

A short note for each design failure met while building kavel-therm: what failed, why, and the
fix now in the sources. Newest last within each block.

## kt_ptat
- **Second dead state from a separate cascode-bias diode.** The first cut biased the mirror's
  cascodes from a diode of their own, bypassed to VDDB. That node, held up by its bypass, made a
  second stable state with no current. Fix: self-biased cascodes, lvt cascode gates on PG; the
  gap between the pfet_01v8 and pfet_01v8_lvt thresholds sets each unit's Vsd (about 0.35 V).
- **IU moved 10% over the supply step.** Without cascodes on the VY-to-VX copy, drain-induced
  barrier lowering in the copy follower moved VX by 1.2 mV, and IU by 10%, from 1.62 to 1.98 V.
  Fix: nfet_01v8_lvt cascodes (W 16 L 16) on both copy devices, gates on NG.
- **IU_RAIL off by the narrow-width and length effects.** The rail's single long-L pfet, scaled
  in W from the mirror unit, did not source IU. Fix: W 3 L 12 fitted to IU in simulation.

- **The ripple shift reached 0.53 degC at ss (R5).** With PG bypassed to VDDB by about 0.8 pF,
  the 100 mVpp, 1 MHz ripple through 20 ohm moved the core current by 0.22% (VREG by 0.21 mV):
  the PTAT loop rectifies what is left on PG's gate-source voltage.
  Fix: XCPG W 35 L 35 (about 2.4 pF): 0.428 degC at ss, icore 0.168%
  (doc/attempts.md, ripple_shift).

- **The copy's Y stack had 0.022 V of headroom at ff, 85 degC, 1.98 V (R15).** One W 12.5 L 20
  device a side gave NC - VY = 0.363 V for the copy and its cascode together; XNCY kept 0.022 V
  beyond its knee and the copy itself 0.0945 V (`signoff sim signoff/kavel_therm_dc.toml oppoint
  --corner ff`). Fix: each side four W 3.125 L 20 units in series (same area, so the same offset)
  raise the copy's Vgs by about 0.14 V, and W/L 2 cascodes lower theirs. Least margin 0.113 V at
  ff and 0.118 V at ss.
- **Off-state leakage is over its 0.08% budget (R6).** Summed as magnitudes on PG, VX, VY and the
  first ring stage, the junction, GIDL and off-channel currents come to 0.20% of IU at ff, 85
  degC. The budget counted only the off devices' channels; pair B's sources on VY alone take
  0.072%. Narrower copy cascodes took PG from 13.9 to 9.6 pA (doc/attempts.md, leakage). Open.

- **The first window after a supply step read up to +5 degC (R29).** VDD stepping from 1.62 to
  1.98 V in 10 us moved the extracted core's ring +2.05% in the window that opens at the step's
  end (+4.08 degC at tt, 0 degC) against +0.15% settled. All of it comes through VDDB: stepping
  VDDB alone gave +2.046%, VDD alone (follower, VREG, level shifter) nothing measurable. During
  the ramp PG lags VDDB, because besides its 2.6 pF bypass PG has about 35 fF to nets that stay
  with VSS (wiring to VSS, NG, NC, IU_RAIL, NB and IU_RING, XNCX's drain junction, the cascodes'
  gate-drain overlap). At the ramp's end Vsg is 2.6 mV high (+8% of mirror current), and the
  loop, with its gain of 0.8, lets it decay at a slow mode of about 230 us (the 2.6 pF on PG and
  about 4.5 pF each on NG and NC against sub-uS conductances, divided by 1 - 0.8). The excess
  charge that the mirror passes is the injected charge (C x 0.36 V) over 1 - 0.8, whatever the
  bypass, so a larger bypass only spreads it. Shares at tt, 0 degC, first window, from decks on
  the extracted netlist with one path changed at a time (the settled shift, +0.15%, is in each):
  PG's wiring to VSS-side nets moved onto VDDB, +2.05 to +0.67%; XNCX's junction on PG removed
  as well, +0.51%; the rest is overlap capacitance and the settled shift. NG's 12 fF of wiring
  to VDDB is no path (20 fF more moved the window by -0.006%). Fix: XCDX, a MIM from VDDB to DX,
  returns the same charge through XNCX, whose current then falls by the charge that PG's strays
  took, and XCDXH (0.4 pF to VSS) holds DX so that the ripple's 2 ns edges reach XNCX's source
  as a few mV. Ideal capacitors of 15, 25 and 35 fF moved the first window to +1.27, +0.74 and
  +0.21% (0.053% a fF), at every corner alike, because the balance is of charge, not of gm.
  Without XCDXH the ripple shift at tt rose from +0.12 to +0.33% of f.

- **The ripple shift was over 0.5 degC once read on a converged step (R13).** The 1 MHz, 100
  mVpp square on the rail read +0.42 degC at tt with trap at the period over 500, but the figure
  moved with the step: gear with chgtol 1e-17 read 0.66 settled, and tightening trtol to 1 and
  0.3 took it to 0.92 and past 1.2 degC without settling. All of it came through VDDB (ripple on
  VDD alone read -0.002). Each rising edge left the start-up's sense node S about 84 mV below
  VDDB for the whole high half, because only MPC's few nA of surplus recharge it, while it
  recovered within 10 mV after falling edges. MPC, in triode with its gate on PG, turned that
  lopsided lag into a lag of PG (1.6 mV after rising edges, 0.3 mV after falling ones), and
  every mirror unit ran +0.17% within microseconds. Kicks on the PTAT's nfet-side nodes (NG, NB,
  NC, DX, VX, VY) added a slower part, about a third of the settled figure, which the loop
  integrates over 150 to 200 us. Ideal 5 pF from S to VDDB cut the first window from 0.55 to
  0.28 degC. Fix: the PTAT and the start-up run from VDDBF behind XRF (a pfet of about 0.2 Mohm)
  and 6.8 pF of MIM, a time constant of about 1.3 us, which reads 0.04 / 0.09 degC at tt and
  0.04 / 0.08 at ss (first / settled). A 0.42/8 pfet with 5.1 pF read lower but dropped twice as much
  and took the headroom row to 0.092 V at fs.

- **The schematic misses the supply row's first window by 2.4 to 4.0 degC.** XCDX returns the
  charge of PG's drawn strays (wiring to VSS-side nets, XNCX's drain junction), which the block
  netlists do not carry. On the schematic it therefore returns charge that nothing took, and the
  window that opens at the step's end reads -2.43 (ff, 0 degC) to -3.97 degC (ss, 85 degC),
  while the settled window reads +0.24 to +0.41 degC (`signoff sim signoff/kavel_therm.toml
  supply --schematic`, five corners, 0 and 85 degC). The row is judged on the extracted core,
  where it is met. Open on the schematic: a schematic-level estimate of PG's strays would make
  the two views agree.

## kt_startup
- **A pfet kick could not start the core.** A pfet kick gated by the sense node S could pull PG
  no lower than S + |Vth|, about 1.1 V: not enough to turn the mirror on. Fix: an nfet kick
  stack (L 80 in all) whose gate T is S inverted.
- **The brown-out failed at ss, 0 degC.** With a pfet_01v8 pull-up in the S-to-T inverter, T rose
  only once S fell below about 0.5 V, which it did not after the dip. Fix: pfet_01v8_lvt pull-up,
  which turns on with S up to about 1 V.
- **Model bin gap.** nfet_01v8 at W 0.42 L 20 failed in the kit's ss section. Fix: W 0.5 for the
  sense and kick stacks.

- **The kick is not current-limited in effect (R8; fixed by the limited kick, notes below).**
  The kick stack sinks up to about 1 uA from PG, and the mirror copies what PG's reference branch carries, so while the kick is
  on the core runs at 3 to 10 uA (3.2 uA peak in a normal start at tt, 0 degC; 9.7 uA with the
  kick held on), and the ring near 1 to 2 MHz. With the kick held on for 3 ms (the planted fault
  kick_late) the startup run did not finish within signoff's 30-minute limit, so the fault is
  not caught (a time-out is no catch). Tried: a diode-connected nfet (W 2 or 8, L 1) on the kick
  gate T, to set T's high level and mirror a fraction of the pull-up's current into the kick.
  It failed: the pull-up itself then draws about 4 uA from VDDB while S is low, and the weaker
  kick did not start the core at tt, 0 degC (6 nA after 400 us). Open: a kick limited to about
  IU, with a weak pull-up, so that a stuck kick at most doubles the core current.
- **A stray sink on PG is amplified about 20 times (why the limit is a few nA).** With an ideal
  sink on PG at tt, 0 degC, I(VDDB) settled at 310 nA for 10 nA and 660 nA for 40 nA (96 nA
  with none): the PTAT loop's gain is near 1, so whatever the kick takes from PG, P5 supplies and
  the mirror copies. Fix: a kick of a few nA, from an absolute limiter (the next notes).
- **The first limited kick released early and started slowly.** A 10-pfet_01v8 stack (gate EB,
  ~34 nA) fed a 3-unit nfet diode on T and the kick (two units in series, ~5.7 nA); E's
  pull-down was starved by an NG copy so the kick held until NG rose. At tt, 0 degC the kick
  took 300 us to pull PG (~1.5 pF) from VDDB to the mirror's threshold, then released at 55 nA
  on the way up: about 700 us to settle. Cause: the sense released as soon as the pfet copy (which
  carries the kick's own current) charged S, and a few nA move PG's first volt slowly. Fix:
  MSK on S, a copy of the kick gone with T, so release waits for the core's own pull on PG; the
  assist MA (gate NG) takes PG to ~1 V in ~40 us while NG is dead.
- **The kick stuck on at ff, 85 degC, 1.98 V.** With MSK twice the kick (release when the core's
  pull exceeds MS + one kick), I(VDDB) stayed at 461 nA for good: S balanced at 1.6 V, where the
  lvt pull-up MPI is half on, so E never fell. Cause: the limiter runs in strong inversion, so
  I_R (and the threshold) grows 2.5 x from 1.62 to 1.98 V, while the kicked core grows slower
  than the kick (previous note). The startup bench ramps to 1.62 V only and would not have shown
  it. Fix: MSK 1.5 x the kick (release at MS + kick/2): it released at 168 us at ff, 85 degC,
  1.98 V, and at 212 and 222 us at ss and sf, 0 degC, 1.98 V.
- **Held on, the kick still nearly tripled the core.** A 10- or 16-pfet limiter with a kick of
  I_R/4 to I_R/6 (5.3 to 5.7 nA) held on gave 266 to 296 nA at tt, 0 degC. Fix: 20 pfets in the
  limiter (I_R ~17 nA) and a 5-unit diode, kick I_R/5 ~3.4 nA: held on, I(VDDB) at tt, 0 degC is about 2.2 x its running value. It
  costs start-up time at tt, 0 degC: about 550 us with the I_R/4 kick (exploration deck), 696 us
  with I_R/5 (signoff, PG bypass 0.8 pF), and 1001 us once PG's bypass grew to about 2.4 pF for
  the ripple row (`signoff sim signoff/kavel_therm.toml startup --corner tt,ss,ff,sf,fs`: 643 to
  1172 us, the latest at sf, 0 degC; the limit is 2000 us).

- **The start-up's pfet copy was the ripple's fast path (R13).** XMPC (W 2 L 20, gate PG) sits in
  triode with its drain S held to VSS by CS, so its gate capacitance to S was part of PG's load to
  a node that does not follow VDDB. Under 100 mVpp of ripple every mirror output rose 0.27% within
  10 us, and the PTAT loop pulled it back over about 150 us; the design review read +0.515 degC in a
  window that opens with the ripple. Found with scratch decks that metered IU_RING and IU_RAIL and fed the start-up
  from its own clean supply: the whole shift moved with XMPC's source alone. Fix: XMPC
  with a third of the area (W 0.8 L 16); the ripple row
  now reads +0.218 degC in the window that opens with the ripple and +0.226 degC settled at tt,
  +0.211 and +0.214 degC at ss (`signoff sim signoff/kavel_therm.toml ripple --corner tt,ss`).
  Bypassing S to VDDB instead also cured it, but S then starts high on a cold ramp and the kick
  never fires.
- **A small start-up copy released the kick too early.** XMPC at W 0.5 L 5 (a sixteenth of the
  area) carried 5 x a mirror unit's current (shorter L, lower threshold), so the kick let go at
  half the running current and the PTAT loop climbed the rest alone: start-up 2004 us at sf,
  0 degC, over the 2000 us limit (`signoff sim signoff/kavel_therm.toml startup --corner
  ss,ff,sf,fs`). W 0.8 L 16 carries 1.03 to 1.22 x a unit: 1272 us at sf and 1234 us at ss.

## kt_ring
**F1. First cut: slope 0.144 %/K, flat at high temperature.**
Cause: VREG (0.95 V) sat above Vsn + Vsp, the Vgs of the inverter nfet and pfet at IU. That
sum is 1.08 V at tt 30 degC but falls to 0.86 V at ff 70 degC. A stage's output then stalls while
its input crosses the dead band, so f ~ IU / (3 C (2 VREG - Vsn - Vsp)). That gives a negative
slope from the ring: -0.21 to +0.14 %/K with an ideal IU. What showed was mostly IU's own
+0.16 %/K.
Fix: make each stage a current comparator, with In = 70 Ip. The trip is then the input nfet's
Vgs at Ip, whatever the pfet's threshold and VREG.

**F2. The gap regime (Vsn + Vsp > VREG at every corner) cannot be held.**
Cause: pfet_01v8_lvt's Vsg at 20 nA spans 0.39 V (fs) to 0.69 V (sf) at 30 degC (0.42/8). The VREG
window [max(Vs) + 0.12, Vsn + Vsp - 0.18] follows the pfet corner. The rail follows the nfet
corner the other way: it is lowest at sf, where the window is highest. No fixed rail fits both
sf and fs.
Fix: no pfet threshold sets a trip. The input pfet is a 1/1 lvt switch.

**F3. Lowering VREG (0.55 to 0.75 V) "raised" the slope by starving the pull-up.**
Cause: with VREG below Vsp + 0.1 V the starve pfet leaves saturation. f then follows VREG and the
pfet's exponential, not the thresholds. The errors are -10 to -45 degC at 0 degC, linear in
period.
Fix: rejected. The rail sizes stay as they are. With the comparator, VREG moves f by only
0.005 %/mV.

**F4. The comparator's threshold alone gives 0.13 to 0.22 %/K (ideal IU).**
Cause: nfet_01v8's Vgs in weak inversion falls only 0.8 to 1.3 mV/K. Also, the exponential
trip adds about nUT ln((VREG - Vm)/nUT), about 0.1 V that rises with T. With IU's +0.16 %/K, s
reached 0.26 to 0.36 %/K.
Fix: add a regular nfet_01v8 copy on the lvt diode's gate to Ip. It grows about 0.65 %/K, since
the regular/lvt threshold gap falls with T. It lifts s to 0.375 to 0.439 %/K. Open: fs stays
below 0.4. Raising the share (regular copy L 8 -> 6) gives fs 0.397 but 2.4 degC of curvature.

**F5. A deeper weak-inversion input nfet leaks too much (R6).**
Cause: the off-to-on ratio of the input nfet is about exp(-Vm/nUT). 8/0.5 leaks 0.11% of IU at
ff 85 degC and 16/0.5 leaks 0.23%; 0.08% is allowed.
Fix: 4/0.5. It leaks 11.6 pA plus 2.0 pA of drain junction, 0.061% of IU.

**F6. Starve nfet above the input nfet: the ring stalled at 0 degC (15 edges in the window).**
Cause: the starve device's source is lifted to the input device's drain, so with its gate on NB
it cannot carry In.
Fix: back to the input nfet on top and the starve nfet at VSS.

**F7. The trim error linear in period is -7 to -11 degC at 0 degC at every corner.**
Cause 1: IU is concave in T. It is 18.7, 19.8 and 21.5 nA at 0, 30 and 85 degC at tt, so at
0 degC it lies 1.1% below the 30/70 chord; 1/IU lies 1.6% above it.
Cause 2: at a slope s, a trim linear in f and one linear in 1/f differ by about
2 s^2 (T - 30)(70 - T). That is 7 to 10 degC at 0 degC for s = 0.4 %/K.
The ring's comparator period is linear in T (errP within +-1 degC with a flat IU). So linear in f,
the ring's convexity cancels IU's concavity and the error is at most +2.2 degC. Linear in period,
nothing cancels IU. No ring variant tried (slope 0.30 to 0.52 %/K) brought errP at 0 degC under
6.4 degC.
Fix: benches/kt_read.py reading() is linear in the count, as the architecture's trim
T = 30 + 40 (N - N30)/(N70 - N30) states. (Making IU linear in T in kt_ptat is still open.)

**F8. Curvature linear in f is over the 1.0 degC target (+2.2 degC at tt, 0 degC).**
Cause: raising the PTAT share raises the slope and the convexity together. With no share (P3):
s = 0.30 to 0.36 %/K and curvature up to 1.45 degC. At 10% (P1): s >= 0.40 at every corner but
3.2 degC.
Fix so far: a narrow (0.42/8) lvt diode. It makes the share's ratio +0.65 %/K, not +1 %/K, so
each unit of slope costs less curvature. The share was set at Q2, the middle of the frontier.
Open: a concave term is needed to cancel the rest.

**F9. The headroom row failed on the ring's starve nfet (-0.088 V against 0.1 V).**
The oppoint bench read each starve device's knee at its stage output's mid-swing crossing, and
saved xring.xmc and xsn1 under the first cut's nfet_01v8 model names.
Cause: in the comparator, the 70 IU starve nfet is a sink, not the current source of an edge.
At the fast edge's mid-swing the input nfet is still near Vm and limits the current, so the sink
sits in triode. With In cut to 14 IU it still reads -0.069 V, and the slope drops 0.015 %/K.
The edge that sets the period is the slow rise, and its starve pfet xsp1 keeps 0.196 V at sf,
0 degC.
Fix: the oppoint bench reads the starve nfets as switches, as it reads the inverters' input
devices, and saves the lvt model names; it reads the starve pfet, the current source of the slow
edge, at its mid-swing crossing.

**F10. Over the mismatch samples the trim error linear in N reached +2.87 degC (ff, 0 degC).**
Cause: the nominal bow after a trim linear in N (+1.82 degC at 0 degC, +1.16 at 85, tt) leaves
only 0.7 degC for mismatch, and mismatch moves the slope by 0.33 to 0.51 %/K between samples.
Fix: a fixed curvature term in the reading, T = 30 + 40 x + K x (1 - x) with K = 1.5 degC, zero at
both trim points (benches/kt_read.py reading(); doc/attempts.md, trim_error). The per-part trim
is still two points; K is a design constant chosen from the nominal tt run.

**F11. A bias chain sized for matching broke the ring's edges (R14).** With the starve pfets at
W 4 L 32 (two L 16 units), their drain node and channel shared charge with the stage output each
time the input pfet closed: f rose 20% and the slope fell to 0.23 %/K. With the starve pfet below
the switch, its L 32 channel (transit about 2 us) had to fill again every cycle: f fell 30% and
the bow grew to +5.6 degC. The best variant (3b in doc/attempts.md) kept the slope but not the
spread, because the spread is the PTAT current's (sigma of ln I(VDDB) 0.160 against 0.138 for f
over 8 samples). The ring keeps its bias devices; its load grew to 4.5 x 4.5 um to re-centre f,
and went back to 4 x 4 um once the drawn wiring added 8 to 21 fF a stage (doc/attempts.md, R14).

## kt_rail
- **The IU_RAIL pfet 6 mV short of its headroom at fs.** With W 0.42 diodes VG sat at 1.432 V at
  fs, 0 degC, 1.62 V, leaving the IU_RAIL pfet 0.094 V beyond its knee against 0.1
  (`signoff sim signoff/kavel_therm_dc.toml oppoint`). Fix: W 0.6 diodes; VG 1.404 V, margin 0.122 V.

## Layout
- **The PG bypass could not be drawn at W 35 L 35.** The kit's MIM generator draws at most 30 um
  a side and returned a smaller device than asked. Fix: two equal units of 25 x 24.5 um in the
  schematic and the script, and the script stops when Magic returns other parameters.
- **Copy units drawn at W 3.13 against W 3.125.** The generator snaps the width to its grid, so
  the extracted junction area on VX differed from the schematic's. Fix: the schematic says 3.13.
- **Half-width rings under full-width rings.** With the mirror's lower cascode row (W 1.4 halves
  of XC3 and XC5) abutting the upper one (W 2.8), Magic reported that the layer can't abut or
  partially overlap between subcells along the shared ring edge. Fix: the rows are 0.6 um apart,
  the spacing already used for rings of unequal devices.
- **NG split in two.** Moving NG's tap to the copy cascodes' new gate gap left the metal3 wire
  short of the riser at the mirror's left dummy, so LVS found the NG capacitor and the XC1 drains
  on a net of their own. Fix: the wire starts at the tap.
- **A metal4 riser shorted NG to PG with Magic DRC clean.** A trial reroute of NG on metal4
  crossed PG's metal4 run in the PTAT; a crossing on one layer is legal, so DRC stayed at 0 and
  only the extraction log's warning that ports NG and PG are electrically shorted showed it.
  Fix: the reroute was dropped; read the extraction log for shorted ports after every reroute.

## Benches
- **wrdata file names.** `wrdata $name.txt` in a control loop parsed as the variable `name.txt`
  and wrote nothing useful. Fix: file names without an extension (`trim_0`, `slope_30`).
- **A planted fault caught only by a crash.** Removing the kt_startup instance also removed the
  kick gate that the startup bench probes, so the run crashed on a missing vector, which is no
  catch. Fix: the planted fault cuts the start-up's PG pin to a dangling net and keeps the
  instance; the bench then prints no figure (core current 0.0 nA, outside its band).

- **The supply bench's settled window never settled in four windows.** After the 1.62 to 1.98 V
  step the ring relaxes from +0.78% with a time constant of about 200 us (the PTAT loop), so the
  third and fourth windows still differed by 0.021% at tt, 0 degC, and the bench printed no
  figure. Fix: seven windows after the step. On the extracted core at tt, 85 degC the fifth and
  sixth windows still differed by 0.0102%, so six were not enough either.
- **No reference window before the step at ff, 85 degC.** On the extracted core the two windows
  at 1.62 V that open 30 us after the operating point differed by 0.0113%: at that corner the
  core is still settling there, so the bench printed no figure. Fix: three windows at 1.62 V,
  the last two of which must agree, and the step 244 us later.
- **The windows before the step wandered by more than the settle tolerance.** In the schematic
  sweep (`signoff sim signoff/kavel_therm.toml supply --corner tt,ss,ff,sf,fs --samples 0
  --schematic`) the second and third windows at 1.62 V differed by 0.0156% at fs, 85 degC, and
  with a fourth window the extracted core at fs, 85 degC failed the same way (0.0120%, third to
  fourth). The windows went up and down from one to the next at every corner by up to 0.016%:
  the trap method's error, not settling. Fix: the step run uses gear, and the windows at
  1.62 V then agree within 0.0003% at every corner and temperature (schematic and extracted),
  for 35% more run time; the fourth window stays. The sweeps at the five corners with gear read
  at most +0.469 degC (schematic) and +0.473 degC (extracted, without `--schematic`), both at fs,
  85 degC.
- **One trim sample's operating point failed with KLU.** In the first CI run of the trim bench
  with `option klu`, ff sample 18 at 20 degC failed dynamic gmin, true gmin and source stepping,
  ngspice fell back to a transient start, and the ring ran only 14 whole periods by 225 us, so
  the sample printed no figure. The same deck with the sparse solver found the operating point
  at once, and the sample read its seven temperatures (207.84 kHz at 20 degC). Fix: the trim and
  osc benches leave KLU out.

## kt_ctrl
- The notes of the first RTL cut (a START handshake lock-up, the acknowledge level, the name of
  the shared object that vlnggen writes, `>` in a control-section `let`, a false alarm about a
  missing Liberty in Yosys) were kept outside the repository and lost with that machine; they
  are not reconstructed here. The RTL bench (`make rtl-test`) checks the fixed behaviour.
- **The RTL bench's closing line read as a garbled figure.** `checks = 162, CLK32K cycles = 6242`
  has the form of a figure, and signoff read it as `checks` with no value. Fix: the line reads
  `162 checks over 6242 CLK32K cycles`.
- **Two RTL bench runs built into one folder.** signoff runs a bench once for each corner of its
  rows, side by side, and the runs shared `build/rtl`. Fix: each run builds in
  `build/rtl/$SIGNOFF_CORNER`.

## kt_ctrl flow
- **Four of five flow runs failed.** The flow bench, like the RTL bench, runs once for each corner
  of its rows at the same time, and the runs shared `build/flow`. Fix: each run has its own
  folder, `build/flow/$SIGNOFF_CORNER`.
- **`set_max_delay -datapath_only` is not OpenSTA's.** It stopped the SDC with error 563. Fix:
  `set_max_delay -ignore_clock_latency` with a `set_false_path -hold` on the same crossing.
- **An asynchronous clock group with CLK32K removed the synchroniser bounds.** With all three
  clocks in `set_clock_groups -asynchronous`, `report_checks -to req_s1/D` found no path: the
  group makes the crossing false, which outranks the max delay. Fix: only START and OSC are a
  group, and the crossings with CLK32K are cut path by path.
- **Clears went untimed.** OpenSTA leaves preset and clear arcs out by default, so the release of
  `clr_n` through `ack` had no recovery or removal check. Fix: `flow/preset_clear.tcl` turns them
  on in every step of the flow and in the slack script.

## Model
- **The rail fit missed by 0.37 mV over a wide load range.** The follower leaves weak inversion as
  its load grows, so one slope in ln(I_load) does not hold from half to twice the ring's load.
  Fix: the slope depends on the load (n = n0 + n1 t + n2 ln(I_load / 80 nA)), and the fit spans
  0.75 to 1.33 times the ring's own load.
- **The ring's load fit missed a point by 0.39% at sf.** The charge drawn each period depends on
  VREG with a coefficient that changes with temperature. Fix: the VREG term has a temperature
  term.
- **The ring bench without the drawn wiring ran 21% fast.** At tt, 30 degC the schematic ring
  bench read 277.1 kHz against the extracted core's 229.4 kHz. Fix: the bench adds every wiring
  capacitor of the extraction on the ring's and the level shifter's nets, 34.0 fF on N1, N2 and
  RO and 166 fF in all, and the model then reads 229.25 kHz.

## Loop and noise benches
- **A source into PG found the dead operating point.** The loop bench's DC sweep first went to
  -20 pA on PG, where the solver landed on PG at 1.11 V and 0.4 nA. Fix: the sweep only sinks
  (40, 20 and 0 pA), and the reader rejects a dead point.
- **The held ring's operating point did not converge for .noise.** Fix: `itl1=2000` and the
  sparse solver, which `.noise` needs anyway because KLU breaks it.
