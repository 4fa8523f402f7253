Design review table
===================

The plan was reviewed before any design work (R1 to R12), again after the first cut on the
schematic (R13 to R17), and once more on the plans for the layout, the model and the flow (R18
to R22). A second reading of the plan against the specification found two more cases (S1, S2).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Severity is **high** where a binding row of the specification would fail,
**medium** where a budget or a test is missing, and **low** where only the margin or the CI
time suffers.

Figures are from the runs named. "Schematic" runs use the block files in ``design/``;
"extracted" runs use the core drawn by ``layout/kt_core.tcl`` and extracted by signoff.
Attempts at rows that are still unmet are in ``doc/attempts.md``, and design failures in
``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - R1
     - The planned 0.85 %/K slope is not in this kit: IU moves only about 5% from 0 to 85 degC,
       so every budget in degC was 2 to 8 times too loose.
     - high
     - The ring's stages trip at the next stage's CTAT nfet threshold, so the ring adds the
       slope. Budgets restated in df/f.
     - ``make sweep-temp`` and the stretch row slope (``signoff sim signoff/kavel_therm.toml trim
       --corner tt,ss,ff,sf,fs --samples 0``): 0.407 (tt), 0.419 (ss), 0.393 (ff) %/K on the
       schematic. Open as a stretch row: s is under 0.4 %/K at ff and fs and in some samples.
       The binding trim_error row holds.
   * - R2
     - The rail's bias branch does not fit 1.62 V: the follower's body effect puts VG near
       1.5 V, and the IU_RAIL pfets fall into triode.
     - high
     - Follower in a deep n-well with its p-well on VREG; IU_RAIL from one long pfet.
     - Row headroom in ``signoff/kavel_therm_dc.toml`` (``oppoint`` at ss, sf, fs and ff):
       least margin 0.111 V or more, IU_RAIL pfet 0.12 V at fs. Gone.
   * - R3
     - pfet_01v8 cannot work on VREG near 0.9 V.
     - high
     - Every pfet on VREG is pfet_01v8_lvt.
     - The same oppoint run prints each VREG pfet's margin; ring_frequency at sf. Gone.
   * - R4
     - The skewed corner was the wrong way round; the slow-nfet stacks at 1.62 V were never run,
       and the level shifter's weakest case (fs, 1.98 V) was not.
     - high
     - Five corners with sf and fs at 1.62 V, 0 degC; a kt_lshift block run at fs, 1.98 V.
     - Row lshift_ratio (``signoff sim signoff/kavel_therm_dc.toml lshift --corner fs``, 1.98 V,
       0 degC): pull-down to pull-up ratio 3.82 against 2. Gone.
   * - R5
     - Supply ripple is rectified in the mirror's gate.
     - high
     - PG bypassed to VDDB (two 25 x 24.5 um MIM units), NG and the ring's diode to VSS.
     - Row ripple_shift; see R13 for the fast path found later. Gone.
   * - R6
     - Leakage at ff, 85 degC was budgeted on the wrong leak.
     - medium
     - Long, narrow ring and kick devices; the kick's gate held at its source; narrower copy
       cascodes.
     - Row leakage (``signoff sim signoff/kavel_therm_dc.toml leakage --corner ff``): 0.2112% of
       IU against 0.08% with every junction on PG, VX, VY and ring stage 1 counted, and 0.5802%
       with every node of the PTAT loop counted (R33). Open after three attempts
       (``doc/attempts.md``); the binding trim_error row at ff holds.
   * - R7
     - The VY-to-VX copy's offset is not trimmed out.
     - high
     - Copy devices of 250 um2 a side, separate instances.
     - Row trim_error over 30 samples at every corner. Gone on the schematic.
   * - R8
     - A one-shot start-up never re-arms after a dip of the shared rail.
     - high
     - Stateless, level-sensitive, current-limited kick.
     - Rows startup_time and brownout_time at every corner, 0 and 85 degC. Gone.
   * - R9
     - Benches could print a passing figure from a dead or stalled circuit.
     - high
     - Readings from whole periods, an edge-count floor and a core-current band on every
       figure; the ripple source present from t = 0.
     - Faults ring_stops and no_startup print no figure; row ripple_zero; the tests of
       ``benches/kt_read.py`` (``make read-test``). Gone.
   * - R10
     - A dead ring returns a stale count.
     - high
     - START clears the ring counter asynchronously; DONE always comes; saturation at 4095.
     - Row logic_bench (``make rtl-test``). Gone in RTL.
   * - R11
     - The start-up figure could pass on the kick current.
     - medium
     - Final current from a settled late window with the kick off.
     - Fault kick_late prints no figure. Gone.
   * - R12
     - The model as planned cannot reach 0.5%.
     - high
     - f(IU, VREG, T) fitted on a ring bench with the level shifter on RO, VREG(T, VDD,
       I_load) with the load swept, and the f, I_load, VREG fixed point solved in the model.
     - Row model_error (``signoff sim signoff/kavel_therm.toml model --corner
       tt,ss,ff,sf,fs``, against the extracted core at six temperatures a corner): -0.201%
       (ff, 85 degC) to -0.002% (sf, 70 degC). Own row model_vreg: -0.205 to +0.189 mV. Gone.
   * - R13
     - The ripple row passed only because its window opened 200 us after the ripple: the ring
       rose 0.28% within 20 us of the onset.
     - high
     - The path was the start-up's pfet copy XMPC, whose gate capacitance to a node held to VSS
       kept PG from following VDDB. XMPC is now W 0.8 L 16, a third of the area. The PG bypass is kept off the ring,
       PB, IU_RING and VG in the layout.
     - The ripple bench prints the window that opens with the ripple and a settled window, and
       the row holds the larger (``signoff sim signoff/kavel_therm.toml ripple --corner tt``,
       schematic, first and settled window: 0.219 and 0.226 degC at tt, 0.207 and 0.204 degC at
       ss). With method=gear and half the maxstep the tt row read 0.2075 degC, 0.018 degC from the
       default run. On the extracted core (the CI run) the row reads 0.306 and 0.424 degC at tt,
       0.288 and 0.395 degC at ss: NG's wire couples 12.2 fF to VDDB in the drawn
       start-up, and moving that capacitor to VSS in a diagnostic run of the extracted netlist
       (the layout before the cascodes were split, 0.419 degC) gave 0.289 degC. Met. Cutting NG's wiring apart in copies of the GDS and extracting each
       piece showed that 7.6 of the 12.3 fF is the gate of the start-up's assist pfet XMA (L 20,
       its body on VDDB) and all of NG's wiring only about 3 fF; rerouting the longest run on
       metal4 saved 0.16 fF, so the wires were left as they are. Read on a converged step
       (gear, chgtol 1e-17), the extracted figure was over 0.5 degC and still rose as trtol
       tightened; the start-up's S node lagged VDDB after each rising edge and dragged PG
       through MPC (``doc/failures.md``). The PTAT and the start-up now run from VDDBF behind a
       filter of about 0.2 Mohm and 6.8 pF. Extracted, gear at the period over 1000: 0.044 and
       0.086 degC at tt, 0.039 and 0.077 degC at ss, within 0.04 degC of the period over 2000
       (``doc/attempts.md``). Met.
   * - R14
     - f and s spread widely over the samples, which puts a 3-sigma part over 500 kHz at ff.
     - high
     - Sizing the ring's bias chain for matching did not narrow the spread: the PTAT current
       sets it (``doc/attempts.md``, R14). The ring's load was re-centred instead.
     - Rows f85_ff_samples and f0_ss_samples on the trim bench's 30 samples (extracted, the CI
       run ``signoff run signoff/kavel_therm.toml``): f85 at most 411.6 kHz at ff, f0 at least
       102.5 kHz at ss. The slope's spread over the 30 samples at tt is 0.322 to 0.561 %/K
       extracted (before: 0.32 to 0.49 on the first cut's schematic), and 0.296 to 0.614 %/K over
       the five corners' 150 samples.
   * - R15
     - The copy's Y stack kept 0.022 V of headroom at ff, 85 degC.
     - high
     - Four series units a side for the copy (higher Vgs at the same area) and W/L 2 cascodes.
     - Row headroom at ss, sf, fs and ff: 0.111 V least (ff). Gone.
   * - R16
     - The measurement script had no tests.
     - medium
     - Tests on synthetic waveforms from ``tests/cases/``.
     - ``make read-test`` (``tests/test_kt_read.py``, closing line ``N passed, N failed``).
       Gone.
   * - R17
     - CI took 54 minutes on 8 cores against an aim of 30.
     - low
     - The trim bench reads 20 whole periods with gear at a 20 ns maxstep; decks save only what
       is read.
     - ``.ci/run`` prints its wall time.
   * - R18
     - The PG bypass could not be drawn at W 35 L 35.
     - high
     - Two equal units of W 25 L 24.5 in the schematic and the script; the script stops when the
       generator returns other sizes.
     - LVS of ``signoff/kt_core.toml`` matched (124 devices after netgen merges parallel units); a request for 35 x 35 stops the
       script with the drawn size.
   * - R19
     - MIMs over devices break capm.10, which the signoff deck does not check.
     - high
     - A MIM field with only metal2 and above beneath.
     - Row capm_violations in ``signoff/kt_core.toml`` (``layout/capm_check.py``, the full deck's
       capm rules): 0 on the core; 50 on a scratch MIM drawn over an nfet. signoff takes a command
       bench's figure only from a netlist, so the row stands on the pending list with a tool
       reason, and ``make test`` runs the check itself and fails on any violation.
   * - R20
     - Benches that read device parameters cannot run on the extracted core.
     - medium
     - The DC rows (headroom, leakage, lshift_ratio) run on the schematic in
       ``signoff/kavel_therm_dc.toml``, because a capacitance-only extraction moves no DC
       operating point.
     - ``signoff run signoff/kavel_therm_dc.toml``. Junction areas on PG, VX and VY, extracted
       against the schematic: 3.712 um2 on PG equal, VX +0.07% and VY +0.01% (the generator drew
       W 3.125 as 3.13; the schematic now says 3.13).
   * - R21
     - Block benches on the schematic cannot carry the ring's extracted wiring.
     - high
     - The model's ring bench reads every wiring capacitor of the extraction on the ring's and
       the level shifter's nets and adds it to the schematic ring.
     - The model bench prints added_ff = 33.98 fF on N1, N2 and RO (166.0 fF on all those nets)
       beside error_pct; without them the ring bench read 277.1 kHz against the core's 229.4 kHz
       at tt, 30 degC. Fault model_ring_unit (one starve pfet doubled in the schematic only)
       moves the model by +11.4 to +12.5% and fails model_error. Gone.
   * - R22
     - The flow's default constraints time unrelated clocks against each other.
     - high
     - START and OSC in asynchronous clock groups; the crossings with CLK32K cut path by path,
       because a clock group with CLK32K also removes the synchroniser bounds; each
       synchroniser's first stage bounded to 5 ns with ``set_max_delay -ignore_clock_latency``
       (OpenSTA has no ``-datapath_only``); OSC to COUNT and RST_N false paths, with their
       reasons in ``flow/kt_ctrl.sdc``.
     - Rows logic_setup_slack (3.478 ns, slow), logic_hold_slack (0.205 ns, fast) and
       logic_routed (0) by ``signoff sim signoff/kavel_therm.toml flow``. The RTL bench checks
       every flop's D at each release of its clear (RST_N twice, clr_n and req 28 times each an
       instance). The capture flop of START has its D tied high, so for it the bench checks
       only that no START edge falls on the release, and the datasheet gives the host its rule
       for START. Gone.
   * - S1
     - A trim linear in 1/N for a frequency law that is near linear in T.
     - high
     - The reading is linear in N with one fixed curvature term, T = 30 + 40 x + K x (1 - x).
     - Row trim_error at every corner over 30 samples. Gone on the schematic.
   * - S2
     - START had no stated width or edge.
     - medium
     - The rising edge of START is captured asynchronously and clears COUNT and DONE; its later
       level is ignored.
     - Row logic_bench, cases (a) to (c) of ``rtl/kt_ctrl_tb.sv``. Gone in RTL.
   * - R29
     - The supply row was read on a settled window, while the window that opens at the end of a
       10 us step from 1.62 to 1.98 V read up to +5.08 degC on the extracted core (fs, 85 degC).
     - high
     - The bench prints shift_c as the larger of the first and the settled window, as the
       ripple bench does. The cause was charge: a rise of VDDB pulls charge through PG's
       strays to VSS-side nets, and the loop (gain 0.8) passes five times that charge as
       mirror current over about 0.25 ms. XCDX (about 40 fF, VDDB to DX) returns the same
       charge through XNCX, and XCDXH (0.4 pF) holds DX against fast edges. Each path's share
       is in ``doc/failures.md``, the attempts in ``doc/attempts.md``.
     - Row supply_shift, both windows, at every corner at 0 and 85 degC on the extracted core
       (CI). Gear at the period over 100, 200 and 500 agree within 0.03 degC (tt 0 degC, ss
       85 degC). Recovery record at fs, 85 degC in the datasheet (``signoff sim
       signoff/kavel_therm.toml supply --corner fs --at temp=85 --at windows_after=9``). CI,
       with the bias filter of R13: first window -0.711 (ss, 85 degC) to +0.584 degC (ff, 85
       degC), settled +0.209 to +0.414 degC. Met, and within the aim of +-0.5 degC except the
       first window at ss, 0 and 85 degC, and ff, 85 degC. On the schematic, which lacks the
       drawn strays that XCDX is matched to, the first window reads -2.43 to -3.97 degC
       (``signoff sim signoff/kavel_therm.toml supply --schematic``); open there.
   * - R30
     - The accuracy left no room for the reading's noise, and the trim supply was not stated.
     - medium
     - XMD and XMC at W 0.84 L 16, four times their area, cut the noise of one conversion by 11
       to 13% at every corner. The rest comes mostly from the PTAT mirror (XP3 and XP5, 53% of
       the variance at tt) and XM4 (13%), from a diagnostic ``.noise`` run weighted as the bench
       weights its total (not kept), which this change leaves as they are. The datasheet
       states the trim supply (1.8 V), the cost of a trim at one end of the supply range read at
       the other, and the accuracy with its noise for trims on one conversion and on the mean
       of 16, composed by ``doc/accuracy.py`` from the trim and noise runs.
     - ``signoff sim signoff/kavel_therm_dc.toml noise --corner tt,ss,ff,sf,fs`` (schematic):
       0.312, 0.293, 0.336, 0.258, 0.320 degC rms before and 0.271, 0.260, 0.297, 0.227, 0.286
       after. The composed accuracy misses +-2.5 degC at 0 degC at every corner (datasheet,
       Accuracy with noise). Open.
   * - R31
     - Shifts were converted to degC with the nominal slope, while the slope spreads over the
       samples (0.314 to 0.527 %/K at tt, extracted).
     - medium
     - The supply and ripple benches run once, outside CI, on the sample of least slope at tt
       and ss (``make lowslope``, ``signoff/kavel_therm_lowslope.toml``,
       ``benches/lowslope.py``). The script checks that its draw is the sample's by its f70 -
       f30 against the trim bench's.
     - ``make lowslope`` (``signoff sim signoff/kavel_therm_lowslope.toml supply_sample
       ripple_sample``, extracted), on sample 28 at tt (0.348 %/K) and at ss (0.356 %/K) of the
       CI trim run, first / settled in degC: supply at tt -0.121 / +0.229 (0 degC) and -0.010 /
       +0.355 (85 degC), at ss -0.670 / +0.332 and -0.777 / +0.278; ripple +0.039 / +0.067 at
       tt and +0.034 / +0.063 at ss. Every figure is within its row's limit. Gone.
   * - R32
     - osc.sp left OSC open while the typ and power decks load it, and the datasheet gave
       figures with no run (the start-up's 60%, the supply's 5 degC).
     - low
     - OSC drives one sky130_fd_sc_hd__inv_1, and ``osc_load`` adds wiring. The unsourced
       start-up figure is gone, and the supply figure is replaced by the recovery record.
     - ``signoff sim signoff/kavel_therm.toml osc --corner tt --at temp=27 --at vdd=1.8``,
       with and without ``--at osc_load=50f``: 226.398 and 226.425 kHz (extracted). Gone.
   * - R33
     - The leakage bench summed only PG, VX, VY and ring stage 1, and left out half the PTAT's
       nodes: NB carries about VY's junction area (pair B's drains and XC2's), and NG, NC, DX,
       DY, the series units' midpoints and the mirror's drains under the cascodes were not
       counted, so 0.2112% of IU understated the stray current.
     - low
     - The bench sums every node of the PTAT loop that carries a branch current of IU (PG with
       the kick and the assist, NG, NB, NC, VX, VY, DX, DY, M1A, M1B, M2M, MCX1 to MCX3, MCY1 to
       MCY3, PXA, PXB, PXY, PX5) and ring stage 1's P1 and N1. IU_RAIL, IU_RING and PXR feed the
       rail and the ring, not IU, and the start-up's own nodes reach the loop only through the
       kick and the assist, so they are left out (``LEAK_NODES`` in ``benches/kt_read.py``). The
       deck saves every parameter read, and the reader fails on one missing; a test in
       ``tests/test_kt_read.py`` counts each node's terminals by hand.
     - Row leakage (``signoff sim signoff/kavel_therm_dc.toml leakage --corner
       tt,ss,ff,sf,fs``, schematic): 0.5802% of IU at ff, 85 degC against 0.08% (NB 0.0858%, VY
       0.0725%, N1 0.0644%, PG 0.0527%), 0.1430 to 0.1596% at the other corners. Open, on the
       pending list.
