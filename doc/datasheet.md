# kavel-therm datasheet

kavel-therm is a die-temperature monitor for SKY130. A subthreshold self-cascode PTAT current
starves a three-stage ring oscillator that runs on a local rail near 0.92 V. The ring's output is
restored, shifted to 1.8 V and counted by `kt_ctrl` over 256 cycles of the chip's 32.768 kHz
clock. After a two-point trim at 30 and 70 degC the count reads temperature within +-2.5 degC
from 0 to 85 degC over the mismatch samples. The reading's noise comes on top of that, and the
section Accuracy with noise gives the sum. The analog core draws about 0.40 uW from the shared 1.8 V rail and occupies
22,472 um2.

```
 VDDB 1.8V ──► kt_ptat ──IU──► kt_rail (2 diodes + lvt follower + MIM) ──VREG ~0.92V─┐
                  ▲ │                                     VDD 1.8V ─(drain)          │
        kt_startup┘ └──IU──► kt_ring (3 starved stages, on VREG) ──RO──► kt_lshift ──OSC 1.8V──► kt_ctrl
                                                                       (VREG→VDD)      CLK32K, START ─►│
                                                                                         COUNT[11:0], DONE
```

| block | function |
|---|---|
| kt_ptat | PTAT unit current IU, about 20 nA at 27 degC, from two cascoded self-cascode pairs and a VY-to-VX copy under a self-biased cascoded pfet mirror |
| kt_startup | stateless start-up that kicks PG with about 3.4 nA whenever the core's own current is low |
| kt_rail | VREG, one nfet_01v8_lvt source follower in its own p-well, its gate on two diodes biased by IU |
| kt_ring | three current-starved stages whose slow edges end at the next stage's CTAT nfet threshold |
| kt_lshift | restoring inverters on VREG, a cross-coupled level shifter and an output inverter on VDD |
| bias filter | in kt_core: a pfet of about 0.2 Mohm from VDDB and 6.8 pF of MIM, the supply VDDBF of kt_ptat and kt_startup (time constant about 1.3 us) |
| kt_ctrl | conversion control in synthesisable SystemVerilog on sky130_fd_sc_hd |

![Layout of kt_core](kt_core_layout.png)

## Pins

| pin | block | direction | domain | description |
|---|---|---|---|---|
| VDDB | kt_core | supply | 1.8 V | bias supply of the PTAT source and the start-up, through the core's own filter, about 100 nA |
| VDD | kt_core | supply | 1.8 V | drain of the rail follower and supply of the level shifter, about 120 nA at tt |
| VSS | kt_core | ground | | analog ground, tied to the logic's ground |
| OSC | kt_core | output | 1.8 V | ring frequency, 100 to 500 kHz, full swing; drives one sky130_fd_sc_hd input (the counter's first cell) |
| VREG | kt_core | output | about 0.92 V | local rail of the ring, a probe for characterisation; leave it unconnected, or connect only a high-impedance probe |
| CLK32K | kt_ctrl | input | 1.8 V | 32.768 kHz reference clock, free running |
| RST_N | kt_ctrl | input | 1.8 V | asynchronous reset, active low |
| START | kt_ctrl | input | 1.8 V | a rising edge starts a conversion |
| OSC | kt_ctrl | input | 1.8 V | from kt_core's OSC |
| COUNT[11:0] | kt_ctrl | output | 1.8 V | ring edges counted over the window, saturating at 4095 |
| DONE | kt_ctrl | output | 1.8 V | high when COUNT is valid |

VDDB and VDD are separate pins so that the core current can be measured on its own. Tie both to
the same 1.8 V rail.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDDB = VDD | 1.62 | 1.8 | 1.98 | V |
| die temperature | 0 | 27 | 85 | degC |
| supply ramp at power-up | | 10 | | us |
| CLK32K frequency | | 32.768 | | kHz |
| START high pulse | 100 | | | ns |
| ripple on the rail, through 20 ohm | | | 100 | mVpp at 1 MHz |

## Electrical characteristics

The figures below hold over the supply and temperature range above. A figure marked
*extracted* comes from the drawn core after capacitance extraction, one marked *schematic*
from the block netlists with their junction areas, and one marked *model* from the timed model
in `model/`. The runs are:

- CI: `signoff run signoff/kavel_therm.toml` on a clean clone (`make test`), extracted core,
  five corners (tt at 1.8 V and 27 degC; ss, sf and fs at 1.62 V and 0 degC; ff at 1.98 V and
  85 degC), the trim bench over 30 mismatch samples a corner.
- DC: `signoff run signoff/kavel_therm_dc.toml`, schematic, because a capacitance-only
  extraction moves no DC operating point.
- Corners: `signoff sim signoff/kavel_therm.toml BENCH --corner tt,ss,ff,sf,fs --samples 0`,
  extracted, nominal.

Min and max are over the five corners (and over the mismatch samples where the row has them),
typ is tt.

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| error after two-point trim | 0 to 85 degC, 30 samples a corner | -1.29 (ss) | -0.81 to +0.74 | +1.03 (ff) | degC | extracted | CI |
| error after two-point trim | 0 to 85 degC in 1 degC steps, nominal, counts quantised | -0.87 (sf) | -0.33 to +0.36 | +0.36 (tt) | degC | model | `make model-sweep` |
| error after trim over 20 to 70 degC | 30 samples a corner | -0.27 (sf) | -0.17 to +0.19 | +0.27 (ff) | degC | extracted | CI |
| ring frequency | 0 to 85 degC, 1.62 to 1.98 V | 167.9 (ss, 0 degC, 1.62 V) | 223.2 (27 degC) | 325.7 (ff, 85 degC, 1.98 V) | kHz | extracted | CI |
| ring frequency | 0 to 85 degC, each corner's supply | 167.9 (ss, 0 degC) | 197.8 to 281.5 | 325.2 (ff, 85 degC) | kHz | model | model bench |
| ring frequency over samples | ss, 0 degC, 1.62 V / ff, 85 degC, 1.98 V | 126.2 | | 382.1 | kHz | extracted | CI |
| slope (f70 - f30) / (40 K f50) | 30 samples a corner | 0.317 (fs) | 0.348 to 0.488 | 0.540 (sf) | %/K | extracted | CI |
| reading shift, VDD 1.62 to 1.98 V | window opening at the step's end, 0 and 85 degC | -0.71 (ss, 85 degC) | -0.03 / -0.08 | +0.58 (ff, 85 degC) | degC | extracted | CI |
| reading shift, VDD 1.62 to 1.98 V | settled, 0 and 85 degC | +0.21 (ss, 0 degC) | +0.25 / +0.31 | +0.41 (ff, 85 degC) | degC | extracted | CI |
| reading shift, 100 mVpp 1 MHz ripple | tt and ss, first / settled window | +0.04 / +0.08 (ss) | +0.05 / +0.09 | +0.05 / +0.09 (tt) | degC | extracted | CI |
| analog power, level shifter included | each corner's supply and temperature | 0.285 (ss) | 0.401 | 0.708 (ff) | uW | extracted | Corners (tt also CI) |
| core current I(VDDB) | | 92.0 (ss) | 101.2 | 114.6 (ff) | nA | extracted | CI |
| VREG | | 0.841 (sf) | 0.922 | 0.985 (fs) | V | extracted | CI |
| start-up time to 90% of final current | 10 us ramp to 1.62 V, 0 and 85 degC | 742 (ff, 85 degC) | 1154 / 833 | 1356 (sf, 0 degC) | us | extracted | CI |
| start-up after a brown-out | 1.62 to 0.4 V for 50 us, 0 and 85 degC | 167 (tt, 85 degC) | 389 / 167 | 400 (ff, 0 degC) | us | extracted | CI |
| count less f x window | 8-cycle window, d_cosim | -0.57 (ff) | -0.49 | +0.52 (sf) | counts | extracted | CI |
| model frequency less the core's | 0, 15, 30, 50, 70, 85 degC | -0.190 (ff, 85 degC) | -0.103 to -0.033 | +0.003 (ss, 30 degC) | % | model against extracted | model bench |
| model VREG less the core's | 0, 15, 30, 50, 70, 85 degC | -0.166 (fs) | -0.000 to +0.139 | +0.237 (ss) | mV | model against extracted | model bench |
| least headroom beyond a knee | ss, sf, fs, ff | 0.107 (fs) | | | V | schematic | DC |
| level-shifter pull-down to pull-up ratio | fs, 1.98 V, 0 degC | 3.82 | | | | schematic | DC |
| PTAT loop gain | 0 and 85 degC | 0.793 (ff, 85 degC) | 0.801 / 0.793 | 0.801 (sf, 0 degC) | | schematic | DC |
| stray current on the PTAT and ring nodes | ff, 85 degC | | | 0.579 | % of IU | schematic | DC |
| error after a one-point trim at 50 degC | tt, 30 samples, fixed slope | -7.8 | | +9.6 | degC | extracted | CI |
| core area | | | 22,472 | | um2 | layout | `make layout` |

Typ with two values is at 0 / 85 degC. Two rows miss the project's aims. The stray current on the
PTAT and ring nodes is 0.579% of IU against the 0.08% budgeted for it, summed over every node of
the PTAT loop (0.211% on PG, VX, VY and the ring stage alone after three recorded attempts). The
trim error at ff, where it matters most, stays within +-1.03 degC. The one-point
trim is far outside +-3 degC because the slope spreads widely over the samples, so you must use
the two-point trim.

The model bench fits the model's parameters at each corner from block benches alone (the PTAT
source with its start-up, the rail with its load swept, and the ring with the level shifter,
carrying the 34.0 fF of drawn wiring that the extraction puts on N1, N2 and RO) and then
compares the model with the extracted core at six temperatures:

| corner | 0 degC | 15 degC | 30 degC | 50 degC | 70 degC | 85 degC |
|---|---|---|---|---|---|---|
| tt | -0.033% | -0.039% | -0.040% | -0.057% | -0.085% | -0.103% |
| ss | -0.035% | -0.009% | +0.003% | -0.000% | -0.029% | -0.038% |
| ff | -0.076% | -0.085% | -0.101% | -0.128% | -0.158% | -0.190% |
| sf | -0.046% | -0.014% | -0.016% | +0.000% | +0.000% | -0.024% |
| fs | -0.089% | -0.107% | -0.123% | -0.132% | -0.129% | -0.143% |

(`signoff sim signoff/kavel_therm.toml model --corner C`, row model_error, +-0.5%.)

![Ring frequency against temperature](freq_vs_temp.png)

![Error after trim](trim_error.png)

The lines are `make model-sweep` at each corner, one conversion a degree. The bars are the spread
of the 30 extracted mismatch samples of the CI run at the six temperatures. `doc/model_sweep.md`
holds every conversion of the sweep.

## Conversion and trim

A conversion counts rising edges of OSC over 256 cycles of CLK32K (7.8125 ms). The count N is
about 1,550 at 0 degC and 2,200 at 85 degC at tt, and stays under the counter's 4,095 at every
corner.

You trim each part once, at two temperatures:

1. Hold the die at 30 degC and run a conversion. Store the count as N30.
2. Hold the die at 70 degC and run a conversion. Store the count as N70.

Every later count N then reads

    x = (N - N30) / (N70 - N30)
    T = 30 + 40 x + K x (1 - x)   degC,   K = 1.5 degC

K is a fixed design constant, the same for every part and corner. It takes out the common
curvature of the frequency against temperature. The reading is linear in N, not in the period
1/N, because the ring's period is close to linear in temperature and IU bends the other way, so
the two curvatures partly cancel in N.

The trim holds over the mismatch samples at every corner (CI, 30 samples a corner). A one-point
trim with a fixed slope does not reach +-3 degC, because the slope spreads from 0.32 to
0.54 %/K over the samples.

## START and DONE timing

| event | time |
|---|---|
| START rising edge | COUNT and DONE clear at once, without a clock edge |
| third CLK32K rising edge after START (e3) | the window opens |
| e3 + 256 cycles | the window closes |
| e3 + 258 cycles | DONE rises; COUNT is valid and holds until the next START |

A conversion takes 260 to 261 CLK32K cycles (7.93 to 7.96 ms) from START to DONE. A START edge
that comes before the window has opened merges with the pending request. A START edge during the
window restarts the conversion. Only START's rising edge acts, so you can hold it high. RST_N low
clears COUNT and DONE and ignores START. A dead ring reads 0 with DONE, never a stale count.

CLK32K, START and RST_N are asynchronous to each other and to OSC. `kt_ctrl` synchronises
START's request into the CLK32K domain and the window gate into the OSC domain through two flops
each, so both ends of the window are seen two OSC edges late and the two delays cancel.

## Resolution and noise

One count is 40 / (N70 - N30) degC. From the osc bench's extracted runs at each corner's supply
in CI, N = f x 7.8125 ms:

| corner | N30 | N70 | one count |
|---|---|---|---|
| tt, 1.8 V | 1765 | 2076 | 0.129 degC |
| ss, 1.62 V | 1507 | 1778 | 0.148 degC |
| ff, 1.98 V | 2050 | 2403 | 0.113 degC |
| sf, 1.62 V | 1928 | 2316 | 0.103 degC |
| fs, 1.62 V | 1583 | 1837 | 0.158 degC |

The reading's noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient. `benches/noise.sp` takes the noise of the starve pfets' gate
drive (VREG - PB) from `.noise` with the ring held, converts it to frequency noise with the
ring's sensitivity from a transient step on PB, and integrates it over the window's sinc
response down to 0.01 Hz. The starve devices' own flicker and white noise are added. The input
devices' noise is not included. Flicker noise of the bias chain dominates: at tt the PTAT
mirror's XP3 and XP5 give about half of the variance, XM4 an eighth, and the ring's lvt diode
and copy XMD and XMC, drawn at four times their first area for this reason, under a tenth (a
diagnostic run of the noise deck's `.noise` with each device's spectrum weighted as the bench
weights the total, schematic, not kept in the repository).

| corner | rms noise of one reading | rms difference of two readings / sqrt 2 |
|---|---|---|
| tt | 2.5 counts, 0.27 degC | 1.3 counts, 0.14 degC |
| ss | 2.1 counts, 0.26 degC | 1.0 counts, 0.13 degC |
| ff | 3.2 counts, 0.30 degC | 1.6 counts, 0.15 degC |
| sf | 2.6 counts, 0.23 degC | 1.3 counts, 0.12 degC |
| fs | 2.1 counts, 0.29 degC | 1.1 counts, 0.14 degC |

These figures are estimates on the schematic (`signoff sim signoff/kavel_therm_dc.toml noise
--corner tt,ss,ff,sf,fs`). The counts are at the schematic's frequency, about 20% above the
drawn core's, and the degC figures scale out to first order. The flicker part grows with the
log of the lowest frequency, so the second column, which does not depend on it, is the better
guide to the scatter between successive readings. Averaging readings reduces the white part
only.

## Accuracy with noise

Take the trim at 1.8 V. A trim taken at one end of the supply range and read at the other adds the
settled supply shift to the reading, at most 0.41 degC (ff and fs, 85 degC, the supply_shift
row's settled window in CI).

A trim made on single conversions carries their noise into every later reading, most at 0 degC,
which lies furthest outside the trim points: there the reading's noise is about 2.3 times that of
one conversion. The table composes the accuracy as the trim bench's worst error over its 30
samples plus and minus three times the rms noise that the reading formula carries from the
reading and from the two trim points, at the worst of the six temperatures. It is composed from
two runs that were not simulated together: the trim bench of the CI run (`signoff run
signoff/kavel_therm.toml`, extracted, 30 samples a corner) and the noise bench (`signoff sim
signoff/kavel_therm_dc.toml noise --corner tt,ss,ff,sf,fs`, schematic), by `python3
doc/accuracy.py --trim TRIM_RUN --noise NOISE_RUN`, where each argument is that run's folder.

| corner | trim error, 30 samples | noise of one conversion | trim on one conversion at each point | trim on the mean of 16 at each point |
|---|---|---|---|---|
| tt | -0.81 to +0.74 degC | 0.271 degC | -2.67 to +2.60 degC | -2.35 to +2.28 degC |
| ss | -1.29 to +0.31 degC | 0.260 degC | -3.07 to +1.93 degC | -2.76 to +1.62 degC |
| ff | -0.72 to +1.03 degC | 0.296 degC | -2.75 to +3.07 degC | -2.40 to +2.71 degC |
| sf | -1.14 to +0.28 degC | 0.228 degC | -2.71 to +1.46 degC | -2.44 to +1.24 degC |
| fs | -1.18 to +0.67 degC | 0.286 degC | -3.14 to +2.63 degC | -2.80 to +2.30 degC |

Every bound lies at 0 degC. With trims on single conversions no corner holds +-2.5 degC at three
times the noise, and with trims on the mean of 16 conversions only tt and sf do. Averaging helps
less than the square root of 16, because the noise is mostly flicker: the mean of 16 back-to-back
conversions has 0.77 times the noise of one. Average at least 16 conversions at each trim point,
and average readings where the application allows.

## Stability

The core has no feedback amplifier. The PTAT source is one current loop through the pfet mirror,
and its only poles are passive (the bypass capacitors on PG and NG and the nodes' own
capacitance). A loop with a gain under 1 and only passive poles cannot oscillate.

`benches/loop.sp` reads the loop's return ratio at PG from the closed loop's own DC operating
points: a 20 to 40 pA sink on PG moves the reference unit's current dI(XP5) and the current
returned by the copy's cascode dI(XNCX), and the gain is their ratio. The gain is under 1 at DC,
so the loop has no unity-gain frequency.

| corner | 0 degC | 85 degC |
|---|---|---|
| tt | 0.801 | 0.793 |
| ss | 0.801 | 0.794 |
| ff | 0.800 | 0.793 |
| sf | 0.801 | 0.794 |
| fs | 0.800 | 0.793 |

Schematic, row loop_gain (`signoff run signoff/kavel_therm_dc.toml`, at most 1). A sink on PG
moves the core current by about 50 times its own value, which is why the stray junction current
on PG is kept small.

## Start-up

The start-up holds no state. It kicks PG with a current-limited 3.4 nA while the core's own
current is low, so it starts the core from any power-up and again after a brown-out.
The core reaches 90% of its final current, with the ring running, within
1.4 ms of a 10 us ramp to 1.62 V at the slowest corner (sf, 0 degC, extracted, CI).

![Start-up from a 10 us ramp to 1.62 V](startup.png)

## Integration notes

- **Shared rail.** VDDB and VDD may share the 1.8 V rail with switching logic. 100 mVpp of 1 MHz
  square ripple through 20 ohm shifts the reading by at most 0.09 degC (tt, extracted, CI).
  The PTAT source and the start-up run from VDDBF behind the core's filter (about 0.2 Mohm and
  6.8 pF), so the rail's fast edges reach them slowed to about 1.3 us, and VDD feeds only the
  follower's drain and the level shifter. The filter drops about 15 mV, so route VDDB to the
  core with a low impedance and keep large logic currents off its last few tens of microns.
- **Supply steps.** A step from 1.62 to 1.98 V in 10 us moves the reading by no more than the
  supply_shift row's limit of +-1.0 degC, both in the window that opens at the step's end and
  once settled (CI, extracted, every corner at 0 and 85 degC; the electrical table gives both).
  The windows after the step read as follows at fs, 85 degC, against the last window before it
  (`signoff sim signoff/kavel_therm.toml supply --corner fs --at temp=85 --at
  windows_after=9`, extracted, once outside CI).

  | window after the step's end | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
  |---|---|---|---|---|---|---|---|---|---|
  | opens at (us) | 0 | 244 | 488 | 732 | 977 | 1221 | 1465 | 1709 | 1953 |
  | reading shift (degC) | +0.12 | +0.34 | +0.41 | +0.44 | +0.45 | +0.45 | +0.44 | +0.45 | +0.46 |

  Taking the mean of windows 5 to 9 (+0.45 degC) as the settled value, the reading is within
  0.5 degC of it from the first window and within 0.1 degC from the third, which opens 488 us
  after the step's end. A conversion that must hold 0.1 degC should start 0.5 ms after a supply
  step.
- **VREG.** VREG is a probe pin for characterisation. The follower only sources, so any load
  moves VREG and the ring's frequency (about 35 mV per e-fold of load current). Leave it
  unconnected in the product, or connect only a high-impedance probe.
- **OSC.** OSC drives the counter's first cell, one sky130_fd_sc_hd input and its wire. A larger
  load slows OSC's edges and adds level-shifter current. With one inv_1 on OSC the ring ran at
  226.398 kHz, and with 50 fF of wiring added at 226.425 kHz, a change of +0.012% (tt, 27 degC,
  1.8 V, extracted, `signoff sim signoff/kavel_therm.toml osc --corner tt --at temp=27 --at
  vdd=1.8`, once with `--at osc_load=50f`). Place `kt_ctrl` next to the core.
- **Leakage.** At ff, 85 degC the stray junction current on the nodes of the PTAT loop is 0.58%
  of IU (DC, schematic). It moves the reading by a part-dependent offset that the trim does not
  fully remove. The trim error at ff, 85 degC stays within the limit (CI).
- **Layout.** The core is drawn whole, with the ring's three stages matched and the PTAT pairs,
  the copy and the cascode pairs common-centroid. The MIM capacitors sit in fields with only
  metal2 and above beneath them. Do not route over the core.

## The conversion control

`kt_ctrl` (WINDOW 256) goes through the stock OpenROAD flow on sky130_fd_sc_hd by one script,
`flow/run.sh` (`make flow`). The constraints in `flow/kt_ctrl.sdc` declare CLK32K, OSC with a
1.6 us period (20% above the fastest ring) and START as the clock of its capture flop. START and
OSC form asynchronous clock groups. Each synchroniser's first stage is bounded to 5 ns with
`set_max_delay -ignore_clock_latency`, because OpenSTA rejects `-datapath_only` and a clock group
with CLK32K would also remove those bounds. OSC to COUNT is a false path, because COUNT settles
two OSC periods after the window closes and DONE rises about 61 us later. RST_N is asynchronous
and its paths are false, because every flop it clears is released with its D at its reset
value (the RTL testbench checks this at every release). Slack is judged on the routed design
with each corner's Liberty loaded alone and a 5% derate.

| figure | slow (ss, 1.60 V, 100 degC) | fast (ff, 1.95 V, -40 degC) |
|---|---|---|
| setup slack | 3.478 ns | 4.521 ns |
| hold slack | 0.674 ns | 0.205 ns |

Detailed routing leaves 0 violations. The block has 110 cells (31 flip-flops, taps and fillers
not counted) and 1,629 um2 of standard-cell area in a 90 x 90 um die (`signoff sim
signoff/kavel_therm.toml flow`, rows logic_setup_slack, logic_hold_slack and logic_routed). The
kit has no Liberty at 1.62 or 1.98 V, so its 1.60 V slow and 1.95 V fast views are used.

The capture flop of START has its D tied high, so a START edge within a few nanoseconds of the
release of its clear can leave it metastable. Its clear is released at the window's opening edge
and when RST_N rises. Keep START's rising edges at least 4 CLK32K cycles (122 us) apart, and
raise START no sooner than one CLK32K cycle after RST_N rises.

## Changes from the original design

kavel-therm derives from *A CMOS On-Chip 60 nW Low-Power On-Chip Temperature Sensor* (Faculty of
Technical Sciences, Novi Sad). That design runs its whole sensor from 1.0 V in a 0.18 um
process, biases it with a few nanoamps (2.7 nA at 20 degC to 5.4 nA at 80 degC, section 2.1),
counts a 7 to 13.4 kHz ring (section 2.2) against a 5 kHz reference clock and an 8-bit counter,
a 51.2 ms conversion (section 2.3), and specifies 20 to 80 degC after a trim at 30 and 70 degC
(section 4). A second reference, *Design of CMOS Temperature Sensor Using Ring Oscillator*
(Busan University of Foreign Studies), gates a counter with a temperature-stable on-chip ring
(sections 2.1 and 2.2). kavel-therm changes four things.

| change | original | kavel-therm | reason |
|---|---|---|---|
| supply | the sensor on 1.0 V | the core on the chip's shared 1.8 V rail, the ring on a local rail near 0.92 V from a source follower, a level shifter back to 1.8 V | The product has a 1.8 V domain shared with switching logic. The local rail keeps the ring's swing and power low and isolates it from rail ripple and steps, and the bias chain is cascoded and bypassed against the same ripple. |
| bias current | a few nanoamps | IU about 20 nA, a core current near 100 nA | At 85 degC the junction leakage on the PTAT's reference nodes would be a large share of a few nanoamps, bending the PTAT law and spreading it from part to part. With tens of nanoamps the stray current is 0.58% of IU at ff, 85 degC. |
| temperature range | 20 to 80 degC | 0 to 85 degC | Condition-monitoring controllers need the full commercial range. The reading adds a fixed curvature term, and the ring's slope comes from its CTAT switching threshold as well as from IU. |
| conversion window | 5 kHz reference, 8-bit counter, 51.2 ms | 256 cycles of the chip's 32.768 kHz clock, 7.8125 ms, and a ring at 170 to 330 kHz | The chip already has an accurate 32.768 kHz clock, so no stable on-chip ring or reference oscillator is needed. The faster ring keeps the resolution near 0.13 degC a count in a window seven times shorter. |
