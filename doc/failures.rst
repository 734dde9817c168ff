Design failures
===============

Each entry: what failed, its cause, its fix. The figures of the entries above "Kit MOS binning"
were simulated with `signoff sim`, the sign-off's model set. The entries above "LO moving after
LO_READY" come from the work on the drawn core, the buffer and the crossings, and say whether the
core was its schematic or its extraction; from "LO moving after LO_READY" down to the LO buffer's the core was its schematic. The entries from "Kit MOS
binning" on come from the first landing, whose development decks ran under the kit's classic
``.lib``; their figures are kept as history and are superseded by the entries above.

LO duty over mismatch with VDDC from the LDO
  With VDDC from the LDO and IBIAS from the generator, mismatch on every device, the highest duty
  at ss_hot reached 52.35 % over the 30 samples (5 over 52 %), while quad, whose rail is a bench
  source at 1.8 V, gave 51.94 %. Cause: VDDC is the IBIAS copy times the LDO's resistor, and the
  two mirrors on that path (M3 to M9 and M11 to M14, 10 and 16 um2 a device) spread it from 1.674
  to 1.897 V (sigma 63 mV), against which the duty falls 4.8 % per volt; the four outputs' own
  mismatch adds sigma 0.21 % around that line. Both mirrors count about equally: with either one
  made 16 times larger the rail's sigma fell to 39 or 43 mV, with both to 17 mV (an LDO operating
  point over the same seeds, ss_hot). quad_ldo shows the fault as project rows at ss_hot. Fix:
  attempt 4 below, on the buffers' duty rather than on the rail.

  1. Both mirrors four times larger at the same W/L (M3, M9 10/4 um, M11, M14 16/4 um) and the
     detector's NBIAS copy with them: the rail's sigma fell to 33 mV (1.724 to 1.840 V) and the
     highest duty to 52.115 % (1 over), but the larger gates slowed the LDO's start at ss_hot from
     199 to 226 ns (LDO block bench), and wake then missed two rows: device stress 104.6 to
     107.8 % at every corner (the detector mirror's pfet in the bias block at the restart) and
     the LO at LO_READY 1.31 MHz off at ss_hot. Not kept.
  2. Nine times larger at the same W/L: sigma 21.5 mV, but the LDO no longer started at ss_cold
     or ss_hot within 13 us (LDO block bench). Not kept.

  A fit to the 30 samples gives about 52.1 % for the worst even at the sigma of attempt 2, so
  the rail alone does not bring the row in; the outputs' own duty spread has to come down too.

  The buffers' nominal duty ran from 49.34 % at ff_cold to 51.76 % at ss_hot (lobuf block bench).
  A development copy of that bench that writes each stage's node (not committed) showed why: the
  latch-like input crosses its own mean about 56 % of the period high, and the chains make up for
  it with a rise-fall imbalance of about 45 ps at tt, mostly in the first inverter's footed
  pull-down and the second stage's stacked one. An imbalance in time grows with the delay, to
  35 ps at ff and 55 ps at ss, so every corner's duty moves with it, and so does the duty's
  dependence on VDDC. Each sizing step moved ss_hot's duty about 1.2 to 1.8 times as far as
  ff_cold's: a weaker pull-down in the second stage (1.5) and a stronger footer (1.8) lower
  ss_hot furthest against ff_cold, and stronger output pfets (1.3) raise both nearly alike, which
  puts the duty back in the middle. Two attempts on the buffers, each a quad run over the 30 seeds
  at ss_cold, ss_hot and ff_cold on the drawn core:

  3. First inverters' and second stage's nfets narrower (MN1 and MN2 4 to 3 um, enable device 8 to
     6 um), footer 10 to 20 um, output pfets 7 to 8.8 um: spread over the corners 2.42 to 1.85
     points in the block bench, highest duty 51.50 % at ss_hot, lowest 48.05 % at ff_cold, but
     quad_phase_mismatch grew to 3.73 deg at ss_cold (from 3.30) and 3.06 deg at ss_hot (from
     2.92), the smaller input devices' mismatch, more than the tenth the fault allowed. Not kept.
  4. The input devices as they were; the second stage's enable device 8 to 4 um, the shared footer
     10 to 20 um and the output pfets 7 to 9.5 um (kept). Block bench: 49.24 % at ff_cold to
     51.18 % at ss_hot, 1.930 mA at tt against 1.957 mA, delay 149 ps against 155 ps. Over the
     30 seeds quad gives 51.37 % highest at ss_hot and 48.09 % lowest at ff_cold, and
     quad_phase_mismatch 3.13 deg at ss_cold, 2.89 deg at ss_hot and 1.89 deg at ff_cold. quad_ldo
     over its 30 samples at ss_hot gives 51.81 % highest (VDDC 1.675 to 1.897 V, the duty now
     falling 4.3 % per volt, the outputs' own sigma 0.20 %) and 3.44 deg against 3.98 deg before.
     top gives 6.959 mA at tt against 6.984 mA. The drawn buffers take the same sizes and pass
     DRC and LVS (development ``signoff sim`` and ``signoff run --only drc,lvs`` runs).

  Making the bench: with the rail free, Newton from scratch, and gmin or source stepping after
  it, threw VDDC far enough to overflow the varactors' cosh in 9 to 16 of 30 samples, even with
  every LDO net seeded. The first run now settles the circuit in a transient and writes every
  net; a second ngspice starts its operating point from those nets, with the bank's nets from the
  code, and fell back to stepping in none of 83 runs. The transient with 100 ns steps still
  overflowed in 7 of 30 samples at ff_cold; 20 ns steps ran the first eight samples there cleanly
  (ff_cold is not a corner of the rows). KLU would not take the seeds.

Shorter quad runs for the CPU budget
  To pay for quad_ldo, quad's code search ran 8 ns from 2 ns and its measured run ended at 16 ns.
  The codes and nominal figures held at the five corners, but over the 30 samples
  quad_phase_mismatch at ss_hot went from 2.92 to 3.10 deg (CI run of fd23163), because the
  shorter runs measure a tank that has not quite settled. Both went back to 9 ns from 3 ns and
  18 ns. tune's 30 ns runs with a 3 mA kick and wake's 1.3 us steady stretch stayed: band edges
  within 0.2 MHz and every wake row met in the same run.

Quadrature and duty over mismatch, second round (review findings R4-1 and R4-2)
  On the drawn core at ss_hot the 30 seeds gave 3.96 deg and a highest duty of 52.017 %
  (baseline ``signoff sim`` of quad, this round's first run). The latches' differential
  crossings carry most of the error, and each pair's P and N outputs ran as two independent
  single-ended chains. Each attempt below is a quad run over the 30 seeds on the drawn core with
  the buffers as their schematic, with ``--at split=1``:

  4. Weak cross-coupled keepers between BP and BN of each channel (pfets 1 um, nfets 0.6 um over
     a 1.2 um footer on ENI, so they are off and the outputs stay low while EN_CORE is low):
     2.79 deg and 51.945 % at ss_hot, 1.94 deg and 48.40 % at ff_cold. The buffers drew 67 uA
     more (block bench at tt, 2.025 mA), which the 7 mA row does not leave.
  5. The same, paid for with smaller first inverters (6/3 um) and output drivers (7/5 um):
     2.95 deg and 52.035 % at ss_hot, 3.59 deg at ss_cold, so the first inverters stay 8/4 um.
  6. Keepers of attempt 4, output drivers 7/5 um and a tail of 17 fingers (kept, current
     neutral: 1.957 mA in the block bench at tt, top gives 6.984 mA at tt): 2.58 deg at tt,
     3.31 deg at ss_cold (2 of 30 over), 2.93 deg at ss_hot, 1.94 deg at ff_cold and 2.14 deg at
     ff_hot; every duty within 48.19 to 51.94 %.
  7. Keepers twice as strong (2/1.2 um, footer 2.4 um): the within-pair skew fell from sigma
     1.28 to 0.97 deg at ss_cold, but the worst grew to 3.45 deg there and the buffers drew
     75 uA more, so this was not kept.

  8. Latch loads of four times the area at the same ratio (3.2 by 5 um) in the drawn core, in a
     copy of the tree: the latches' share fell from sigma 1.75 to 2.21 deg to 0.71 to 0.94 deg at
     ss_hot and to 0.64 to 0.80 deg at ss_cold, but the buffers' share no longer ran against it, so
     the worst stayed at 3.10 deg (ss_hot) and 3.47 deg (ss_cold), both in sample 6, though the
     steps' sigma fell (at ss_hot from 1.23 to 1.50 deg to 0.71 to 1.11 deg). The larger loads also
     raised the tank's amplitude at ss_hot from 0.31 to 0.36 V, which moves every core bench that
     was not re-run, so this was not kept. The core's DRC then showed only the varactors' known
     licon.16 mark. It is the first thing to take up again, together with the buffers' own share.

  What is left at ss_cold is the I/Q error of the pairs (``iq_err_deg`` sigma 1.39 deg, worst
  -2.93 deg). The split of attempt 6 there: the latches' crossings sigma 1.40 to 1.75 deg (worst
  4.14 deg), the buffers' share sigma 1.53 to 1.59 deg, running partly against the latches'.
  At ss_hot the latches give sigma 1.75 to 2.21 deg and the buffers 1.19 to 1.35 deg. Not tried
  yet: larger latch loads and devices in the drawn core (Pelgrom area), and longer first inverters
  paid for from the output stage. quad_phase_mismatch stays in ``signoff/pending`` with these
  figures.

Drawn LO buffers: wiring load
  The first drawing of moolo_lobuf (separate N and P rows a side, every net through risers at the
  block's edge) put 15 to 24 fF of wiring on each stage node: the extracted buffers ran at 349 ps
  of delay, then 258 ps after local risers and a chain order, against 155 ps for the schematic,
  drew 2.66 mA against 1.96 mA and gave 54 % duty at tt (``signoff sim`` of the drawn
  configuration's lobuf bench). One row a side in signal order, gates and drains on opposite
  faces, brought AP to 9.7 fF, BP to 16.1 fF and the outputs to 8.3 fF, 218 ps and 2.41 mA.
  Not fixed: a device and a guard ring per finger, with an m1 stub and an m2 track per terminal,
  bottom out near 10 to 16 fF a node, so the macro still simulates the buffers' schematic.
  On the way: LVS shorted the two tails through an off-centre tail row, and did not drop pair
  dummies with drain and source on TAIL until they were tied wholly to VSS; DRC marked m3 and m4
  widths where a wire ended on the centre line of the one it met, capm.2b_a and capm.11 where
  risers came near the MIM plates, and m3.2 where one net took two adjacent tracks. Each was
  mended in the script.

Settled point overflowing the varactor model
  With the keepers in the buffers, top at ff_cold stopped in its settled operating point with
  "out of range for cosh" in the varactor's source: Newton from the run's 2 ns means failed, and
  source stepping threw a varactor node past the kit's cosh. Seeds averaged over 4 ns converged
  at once. Fix: top and wake try seeds averaged over 2, 4 and 8 ns in turn and fail only if all
  three fail.

Shorter bench runs
  ldo_ac's settling transient kept only its last 2 ns, so ngspice limited every step to 40 ps for
  the whole microsecond; an explicit 1 ns limit took its runs from about 60 s to 5 s with the
  same margins. KLU in push sent the operating point to the cosh overflow, and a 20 ps step limit
  in the model's start runs diverged (a gate at -105 V), so both were left as they were. In wake,
  a 15 ps step limit saved 2 %, a shorter steady stretch moved the reference LO of
  wake_lo_at_ready because VB's filter is still settling, and trtol of 14 changed nothing; a
  relative tolerance of 2e-3 (kept) saved 12 to 18 %.

Detector output above VDDL
  AMP_OK rose to 1.81 to 2.15 V for about 2.5 ns after EN fell, and past both rails at every
  release (up to 128.8 % of VDDL at ss_cold) and trip (down to -0.39 V), at every corner and
  crossing (detect block bench). Cause: on a 1.6 V VDDL the 5 V output pair has a band of input
  where neither device conducts, so AMP_OK floated and the comparator's edge pushed it past
  the rails. Fix: a pass device from EN to AMP_OK and a pull-down, both on the comparator's
  output, with 35 fF on AMP_OK to take the pass device's channel charge (a first try without
  the capacitor left a -100 mV dip at tt). AMP_OK now stays within VSS - 76 mV and VDDL + 37 uV
  at the five corners and the eight crossings (detect bench, ``signoff sim``).

Phase noise read low: VDDC's sensitivity with VB moving
  The model bench's VDDC steps with VB held gave df/dVDDC of 97 MHz/V at tt, where pn had
  11.2 MHz/V. Cause: pn stepped the bench rail and let the bias block's operating point move VB
  with it, and the two pushes nearly cancel. At 1 MHz VB's filter (corner near 19 kHz) holds VB,
  so the VDDC noise term was up to 19 dB low. Fix: pn's VDDC cases put VB back at its nominal
  value from an operating point at each rail step. With that, ``signoff sim`` of pn gives
  df/dVDDC of 55.2 MHz/V at tt (the model bench's fit is taken at another code) and the phase
  noise -111.4 dBc/Hz at tt, -108.5 at ss_hot, -108.8 at ss_cold, -115.5 at ff_cold and -114.8 at
  ff_hot, against -113.3 and -109.7 before at tt and ss_hot. The row is still met, with 0.5 dB to
  spare at ss_hot. VDDC's noise (41 nV/rtHz at tt) comes mostly from the LDO's input pair and the
  IBIAS mirror that feeds its tail; no change to the LDO has been tried yet.

VB's fast replica in another model bin
  In the sign-off run of commit 9421f77, top at ss_hot stopped with VB at LO_READY 1.08 % below
  its settled value, so that corner had no figure for function_ready, function_swing and
  device_stress. Cause: the fast replica that charges the VB filter while VB_FAST is high used
  devices four times as wide as the stack replica's (16, 8 and 16 um). Those widths fall in
  other bins of the kit's model, so the fast replica's output sat 1.5 to 1.8 % below the slow
  one's at ss_hot (an operating point of the bias block alone at ss_hot, `signoff sim`), and
  VB moved on after VB_FAST fell. Nf = 4 on the wide devices did not help. Fix: each fast
  replica device is four instances of the stack replica's own size; the two replicas then give
  the same VB (0.7654 V in the same operating point), and top at ss_hot gives VB at LO_READY
  0.33 % from settled, 626.6 ns to LO_READY, 106.0 % swing and 96.5 % stress (`signoff sim`
  of top at ss_hot on the extracted core, commit fd70698 with this change).

Quadrature and duty over mismatch (review finding R3-1)
  With the old buffer the 30 seeds at ss_cold gave 6.86 deg and a duty of 52.38 % (quad, schematic).
  The buffer's block bench with the same seeds split the error by stage: the pair 0.36 deg, the
  self-biased first inverter 0.90 deg, the second inverter with its small cross-coupled keepers
  0.88 deg, the output 0.39 deg (sigma). Each buffer also biased its own tail. Three attempts, each
  a quad run over the 30 seeds on the schematic:

  1. One cell for both channels around one tail bias, 7 x 7 um coupling capacitors, the keepers
     and one inverter removed (three threshold stages after the coupling), every matched device its
     own instance, tail 0.4 mA: nominal duty 49.87 % at tt and 50.38 % at ss_cold, but the buffers
     drew 0.094 mA more, too close to the 7 mA budget.
  2. The tail as 18 fingers of 1 um to match its 1 um diode (a single wide device drew 40 % more
     from the narrow-width effect), loads of 3.3 um: 4.59 deg at ss_cold, six samples over 3 deg,
     duty 49.00 to 52.13 %.
  3. Loads of 4.5 um and a 10 um pair for more swing at the first threshold (kept): 2.59 deg at tt,
     3.91 deg at ss_cold, 2.63 deg at ss_hot, 1.76 deg at ff_cold, 1.96 deg at ff_hot; duty 47.78 %
     lowest at ff_cold and 52.04 % highest at ss_hot. The buffers draw 1.958 mA in the block bench
     at tt against 1.943 mA before.

  The worst sample at ss_cold comes from one first inverter (its skew -1.8 to -2.4 deg) plus
  -1.39 deg from the latch; a first inverter 1.5 times larger bought 0.05 deg of sigma for 0.13 mA.
  The nominal duty moves from 48.39 % at ff_cold to 51.11 % at ss_hot with the rise and fall
  asymmetry of the single-ended chains, which no sizing centres at both corners; a duty correction
  loop has not been tried. On the drawn core the signoff run of ``.ci/run`` gives 3.96 deg worst
  (ss_hot) and a lowest duty of 47.56 % (ff_cold), both listed in ``signoff/pending``, while the
  highest duty, 51.98 % at ss_hot, then met duty_high_mismatch. After the fast VB replica was
  mended, the signoff run of ``.ci/run`` at commit cccb35d gave 52.017 % at ss_hot in one sample
  of 150, so duty_high_mismatch is listed too. Dead ends on the way: a gated stage with its enable device at the bottom held the outputs
  at 1.8 V and drew 215 uA while disabled (the enable device is now on top); keepers between the
  first inverters' outputs raised the block sigma to 5 deg; a replica-biased first inverter gave a
  duty of 55 % at ss_cold; the block bench read 0.8 deg with no mismatch until it ran long enough
  for the coupling capacitors to settle (it now measures from 12 ns of a 15.5 ns run).

LDO overshoot and a failed start at the crossings (review finding R3-6)
  At sf, 85 C, VIN 3.0 V with low passives, VDDC overshot to 1.997 V during LDO_START; at ss, 85 C
  with low passives it reached 2.046 V (104.9 % of the 1.8 V rating), and at ff, -40 C with high
  passives the LDO never started (``ldo_start`` bench of the crossings configuration). Cause: two
  races around END, the RC copy of EN that times the NCAS kick and also gated M13, which holds the
  p mirror off. The enable shifter's ENB falls 10 to 24 ns after EN, so at the hot crossing the
  kick ended before the IBIAS pin's switch had closed, the pin's stored charge (2.7 to 3.5 V from
  power-down) held NBIAS near 2.1 V for about 50 ns, and the VREF copy drove VREFR to 2.41 V, which
  REF_FAST passed on to VREF. At the cold crossing M13 let go only after the kick had stopped, and
  the bias loop sat at zero current. Three attempts, each an ``ldo_start`` run at every corner and
  crossing:

  1. As committed: the peaks and the failed start above; the slowest start 252.9 ns.
  2. M44 (a 5 V nfet, 1/0.5 um) holds END low while ENB is high, so the kick starts only once the
     pin switch has closed: 1.851 V at the hot crossing, but no start at ss_cold (the second race).
  3. M44, and M13 gated by EN instead of END (kept): 1.812 to 1.843 V at all 13 corners, starts in
     99.9 to 202.6 ns, and ldo_ac unchanged at 51.6 to 83.6 deg and 15.2 to 36.0 dB.

Wake operating point at ss_cold after the LDO change
  The first ss_cold wake run after the change stopped on the varactor model's cosh overflow in the
  operating point (b.xdut.xcore.xcvb3.bcg). The wake and shifter decks now seed the LDO's
  power-down nodes as well, and the ss_cold and tt wakes converge without source stepping.

Top operating point at ss_cold on the drawn core
  In the signoff run of ``.ci/run`` on commit a3e1c37, top's first operating point at ss_cold fell
  back to source stepping, found a singular matrix at the varactor node xdut.xcore.xcva3.p2 and
  stopped on the kit model's cosh overflow, so function_ready, function_swing and device_stress had
  no value there. The top deck now seeds the LDO's power-down nodes as the wake deck does; the same
  corner's operating point then converges directly (``signoff sim`` top at ss_cold, the start of the
  run read).

Push operating point without the buffer's seeds
  push seeded the old buffers' inner nodes by name. With the new buffer cell those names were gone,
  and at ff_cold Newton failed, source stepping took over and the varactor model's cosh overflowed
  (push, ``signoff sim`` at ff_cold). The deck now seeds the new buffer's nodes and the fast
  replica's at their tt values and converges directly at ff_cold and tt.

Band pulled down by the drawn core's wiring
  The first extraction of the drawn core put 146 fF of wiring on each tank gate (G1, G2) and 40 fF
  on each drain, against the schematic's 10 fF and 5 fF estimates, most of it between the gates and
  the bank's bottom plates and from the long pair and bank bars to VSS. The core alone then reached
  only 1654 MHz at code 0 and VCTRL 1.8 V at ss_hot (core_tune, ``signoff sim`` on the extraction),
  4 MHz above core_tuning_top, and the tune bench's upper edge would have fallen below tune_high.
  First fix: the fixed tank MIMs (CFG1, CFG2) went from 10 x 10 um to 7.5 x 7.5 um, about 90 fF
  less on each gate. On the extraction, tune gave 1.434 GHz at the low edge (ff_hot) and 1.742 GHz
  at the high edge (ss_hot), and core_tune 1745 MHz at ss_hot. That balanced the band's edges but
  left its middle low: top at tt then ran at 1481.0 MHz at code 128, against function_tt's 1543.9
  to 1606.9 MHz, because the wiring is fixed capacitance and narrows the band's relative range.
  From the quad bench's code search at tt (1/f^2 against the code is a line of slope 1.024e-3 per
  code, in GHz^-2) and the frequency shift of the first fix, CFG1 and CFG2 went to 2.7 x 2.7 um,
  which puts code 128 near 1555 MHz in top and leaves the low edge about 12 MHz under 1.50 GHz at
  ff_hot by that estimate.

Quadrature error from the drawn core's cross-coupling
  With no mismatch, quad gave 1.03 deg on the first extraction at tt against 0.012 deg on the
  schematic, although the four divider outputs carried the same total wiring within 0.01 fF. Cause:
  the four output tracks ran side by side as IP, IN, QP, QN, so IN coupled 7.6 fF into QP while
  every other I to Q pair coupled about 1.3 fF. The core is symmetric under the map IP to QP, QP to
  IN, IN to QN, QN to IP with G1, D1, T1 exchanged for G2, D2, T2, and a row of four tracks cannot
  be. The drain, gate and tail tracks and the VSS risers were also one-sided by 0.3 to 1.3 fF.
  Fix: a VSS shield between every two output tracks, shields around the tail and pair tracks, the
  pair's tracks ordered D1, G1, G2, D2, and mirrored risers. ``layout/symmetry.py`` checks every
  coupling against its image under the map (all within 0.2 fF or 2 %), and quad on the extraction
  gives 0.074 deg at tt and 0.082 deg at ss_cold.

Layout script slips on the way to a clean match
  Each was shown by signoff's DRC or LVS, or by ``signoff extract``, and is fixed in
  ``layout/moolo_core.tcl``: Magic's ``load`` read back the previous run's cell, so the script now
  empties its folder first; resistor end contacts sorted by x shorted both ends of the latch loads
  (both ends share one x), shorting IP, IN, QP, QN and VDDC; varactor feed lines crossing the m2
  straps shorted VCTRL to VSS, so they moved to m3; a jog of the G1 bar put bit 7's bottom plate on
  G1; the unit rows stopped short of their bar and left the first column's top plates floating; the
  generated MIM's bottom plate reaches 1.46 um past its box and broke the m3-to-MIM spacing; a latch
  gate stub fell on a load stub and shorted IP to QN; the new end shields sat on the inner load stubs
  (m2 spacing), so every load position is now set from the shield.

Varactor marks in Magic's rules (open, tool)
  Magic's full rules mark the gate of every kit varactor (sky130_fd_pr__cap_var_lvt) as an
  uncontacted tap (licon.16), and the generator's n-well encloses the gate contact's poly by 0.015 um
  where varac.5 asks 0.15 um. A lone varactor from the kit's generator at 14 x 0.5 um gets both marks
  (``tests/test_varactor_drc.py``). The script widens the n-well, which clears varac.5; licon.16 has
  no fix in the drawing and stands in ``signoff/pending`` as a tool row. The kit's KLayout deck finds
  nothing in the core.

Phase noise at ss_cold on the drawn core
  On the extraction, pn at ss_cold gave -107.14 dBc/Hz against -108 (code 45). df/dVB rose from
  -471 to -608 MHz/V, so the pair's term (-109.8) and VB's term (-113.7) were the two largest, and
  VB's noise at 1 MHz was the thermal noise of the 700 kohm filter resistor through its 4 pF. Fix:
  the VB filter went to 12 pF (six 32 x 32 um MIMs). pn at ss_cold then gives -109.98 dBc/Hz, with
  VB's term at -123.8 and the pair's at -112.7 (``signoff sim`` pn, ss_cold, extracted core).
  That filter alone made the start fail: VB_FAST charges the filter from the stack replica's 45 uA,
  and with 12 pF VB was still at 0.71 V 180 ns after the enable at ss_cold, so start's window saw an
  unlocked divider. A fast replica, four times the stack replica and switched on only with VB_FAST,
  now drives VB through its own switch at the same current density; start at ss_cold gives a t90 of
  52.4 ns.

Code search landing far from 1575.42 MHz
  pn's first code search, one line through 1/f^2 at codes 64 and 192, picked code 45 at ss_cold on
  the extraction, where the LO came out 11.2 MHz above 1575.42 MHz, because the band is not linear
  in 1/f^2 over half its codes. A second step through the picked code and the nearer end landed
  within 1.4 MHz there.

Layout fault that the build itself refused
  The first layout fault's build ran ``make layout``, which now also runs ``signoff extract``, and
  that match refused the planted gate, so signoff counted the build's failure as no catch. The
  fault's build now makes only the GDS, and LVS catches it.

LO moving after LO_READY (review finding L4)
  In the first wake runs the LO at LO_READY was 1.43 MHz (cold start) and 2.98 MHz (restart) away
  from the LO 400 ns later, at tt. VB rose from 0.767 V to 0.781 V over that time while the replica
  stayed at 0.768 V, and df/dVB is about -140 MHz/V at the LO there (-200 MHz/V in pn at tt,
  -430 MHz/V at ss_cold). Cause: after the start, the tank's bias network (varactor and bank nodes
  behind their coupling capacitors, and the recovery from VDDC's dip) moves charge through the
  primaries into VB's 4 pF filter for a few hundred ns, and VB_FAST had already opened after two
  cycles. A development run of the core on a fixed rail measured that charge: about 590 nA, falling
  to 15 nA over 450 ns. Three attempts, each a wake run:

  1. VB_FAST for two cycles (the plan): 1.43 and 2.98 MHz at tt.
  2. VB_FAST through CORE_START and four cycles of READY: 3.3 and 3.7 MHz at ss_cold, where the
     hold ended before the charge had moved.
  3. VB_FAST through CORE_START and seven cycles of READY (kept): 0.63 and 0.36 MHz at tt, 0.69
     and 0.42 MHz at ss_hot, but 1.52 and 2.06 MHz at ss_cold, where VB is still 0.87 % above its
     operating point 500 ns after the hold and df/dVB is largest. Listed in signoff/pending.

VDDC overshoot and detector followers over their rating at power-down
  A PD pulse from steady state drove VDDC to 2.27 V at ff_hot and put 2.35 V gate to drain on the
  detector's followers (120 %, wake bench). Cause: EN_CORE's fall pulled VB to 0 V in about 5 ns, so
  the core's 5 mA vanished faster than the LDO's loop could follow, and the same VB step coupled
  through the detector's input capacitors below ground. Slowing VB's fall removed the overshoot
  (1.89 V), but the tank then rang on while the followers' gate bias was already at 0 V, and the
  followers still reached 2.11 V (108 %). Fix: VB's pull-down is a weak 4 um device, so the core
  current falls over about 100 ns; the detector's followers lose their drain supply through a pfet
  while EN is low instead of losing their gate bias.

Buffer stack node below ground at the disable
  The LO buffers' gated output stage reached 108 % (2.11 V drain to source) at a PD pulse in wake at
  tt, and 101.3 % at ff_hot in top. Cause: the node between the two series pull-downs floats while
  EN is low, and ENI's fast fall pulls it to -0.29 V through the lower device's overlap capacitance.
  Fix: a 0.42 um keeper on each stack node, gated by ENB, which turns on before ENI falls.

Negative thermal noise of fully-on 5 V nfets (review finding DR13)
  The first pn runs stopped at every corner on negative noise contributions from the level
  shifters' output pull-downs and, at ff_cold, from every VDDL-driven 5 V input inverter. Cause: the
  kit's nfet_g5v0d10v5 gives negative channel thermal noise in strong inversion at short L. A sweep of
  single devices at all five corners showed it at L = 0.5 um from VGS = 1.95 V and at L = 1 um at
  3.3 V, and at L = 2 um with W of 2 um or more at 3.6 V and -40 C; L = 4 um stayed positive
  everywhere. Fix: fully-on 5 V nfets are 2 um long, and 4 um where the gate sits at VIN (shifter
  output stages), with widths raised to keep their drive. pn then ran at all five corners. The cost
  is speed: the shifters' delay at VIN 3.6 V and VDDL 1.60 V went from about 3 ns to 15 to 21 ns
  over the corners (wake), still well inside LDO_START.

LDO stuck in its zero-current state
  With a 0.3 mA load stepping to 6.5 mA at EN_CORE (LDO block bench), the LDO never started at
  ss_cold and ss_hot and started microseconds late at tt and ff_hot. Cause: its bias has a stable
  zero-current state, and the only kick, a short pulse on EN, ended before the shifter's ENB fell
  (about 30 ns late at ss_hot). Fix: a start-up pfet (W = 1 um, L = 1 um) from NBIAS to NCAS, which
  conducts only while NBIAS sits above NCAS, and a longer kick resistor. The LDO then settled in
  200 to 229 ns at the five corners, inside LDO_START's 244 ns.

LDO phase margin at 7 mA
  With an ideal 7 mA sink the loop had 39.5 deg at ss_cold and 43.2 deg at ff_cold (ldo_ac). Cause:
  the nulling resistor and the pass device's gate capacitance put a pole near the crossover. Fix: a
  shorter nulling resistor and a larger Miller capacitor (34 um square); 51.6 deg or more then. A
  40 um capacitor gave more margin but moved the ss_hot start to 430 ns.

VREF slow to charge at ss_hot
  VREF was still low when REF_FAST ended. Cause: the fast-start switch was nearly off while the
  buffer's output was low. Fix: an nfet in parallel, gated by REF_FAST, off in operation. A second
  buffer tail enabled during REF_FAST was tried and removed: opening it moved VREF by 60 to 70 mV.

Operating points with the core enabled
  The enabled operating point of the LDO with the core stopped with "out of range for cosh" from
  Newton, gmin stepping and source stepping, and ngspice's fallback left VB at 0.674 V against
  0.768 V at tt. Fix, in each bench that needs it: push seeds about 125 nodes near their settled
  values (the LDO's nodes that follow VIN given relative to it); ldo_ac first wakes the circuit from
  zero with the tank held balanced and then seeds its operating point from that run; pn takes the
  rails and the core in separate decks. Each of them fails on ngspice's transient fallback.

VDDC dip at EN_CORE (review finding L4)
  VDDC fell to 1.68 V at tt and 1.71 V at ss_hot after EN_CORE (wake), against 1.71 V. The dip has
  two parts: about 8 ns after EN_CORE the buffers switch on (1.7 mA), and about 50 ns after it the
  oscillation builds and the stack's current jumps by about 4 mA within 20 ns, which the oscillator's
  hysteresis makes a step. Attempts:

  1. The LDO's compensation reworked with its start-up (larger Miller capacitor, shorter nulling
     resistor): 1.737 to 1.781 V in the LDO block bench with a 64 ns load ramp, but 1.68 to 1.71 V
     with the real load in wake.
  2. Twice the MOS decoupling on VDDC (100 in place of 40 units of 10 um square): the loop's phase
     margin with no external load fell to 44.0 deg at tt (ldo_ac), under the 45 deg row, so it was
     taken out again.
  3. VB's pull-down made weak (kept, for the power-down overshoot above): at a restart VB then
     starts from about 0.5 V, the core's current rises sooner, and the restart's dip at tt went
     from 1.70 V to 1.68 V.

  Listed in signoff/pending. A faster loop or a load that hands over from a dummy during LDO_START
  are the next things to try.

False AMP_OK at the cold start
  With the detector's follower gates biased at all times and only their drains switched, AMP_OK
  rose 28 to 30 ns after EN_CORE at every corner with the tank still silent (wake, 0 % of the steady
  amplitude). Cause: the drains and the VB precharge came up together and coupled the follower
  gates above the replica's. Fix: the follower gate bias is switched with EN again, and the drains
  are switched and pulled to ground while EN is low; AMP_OK then rose at 86 to 99 % of the steady
  amplitude (wake at tt, ss_cold and ss_hot).

Stack current above its budget (review finding L6)
  The stack draws about 4.4 mA at tt against the plan's 3.6 mA, and the macro 6.87 mA against
  7 mA. Three attempts to lower it are recorded above: 580 ohm to 725 ohm divider loads (kept,
  from 7.63 mA), VB lowered by 20 to 30 mV with a narrower replica device (the tank went silent at
  tt), and a common-mode loop on VB (it squegged). The oscillator has no steady state below about
  4.4 mA at tt, so the stack cannot reach 3.6 mA with this core. Listed in signoff/pending.

Simulation stopped at the restart's EN_CORE
  With VB_FAST held seven cycles and the steady stretch at 1.45 us, the wake run stopped with
  "Timestep too small" at 1965.46 ns at all five corners, the instant the restart's EN_CORE edge
  left the sequencer's output bridge. Gear integration stopped at the same instant. Cause not found;
  the same time at every corner points at the event handling rather than the circuit. With the
  steady stretch at 1.4 us, which moves the restart by one REFCLK cycle, the run went through at
  every corner.

Tank dies once VB settles (review finding L9)
  With VB at the value its replica settles to, the pair asked for more current than the divider's
  load resistors could pass. The latch outputs sat near 1.02 V, the drains near 0.05 V, the pair was
  in triode and the tank stopped, while the divider free-ran at 1.5 to 2.5 GHz. Cause: VB came from a
  replica of the pair alone, so nothing in it knew the stack's headroom, and the plain 1.8 V latch
  devices took 0.9 V of gate drive at the tails. Fix: VB now comes from a replica of one side of the
  stack in series (load units, a latch device, a pair finger), so the pair's drain sits near its gate
  voltage at every corner; the latch devices are lvt, which gives the tails about 0.2 V more room.
  The core then oscillated and divided at codes 0, 127, 128 and 255, VCTRL 0 and 1.8 V, at all five
  corners (tune bench, `signoff sim` at each corner).

Common-mode loop on VB relaxes (an attempt at L9, not kept)
  A loop that moved VB until the latch outputs' common mode met a replica of the target current
  squegged: the current fell from 5.7 mA to 4.4 mA over 275 ns, the tank collapsed, the current fell
  to 1.4 mA, VB rose again and the cycle repeated (tt, 500 ns development deck). Cause: the
  oscillator has hysteresis. With VB forced it starts only above about 0.69 V (tt, code 128) and then
  draws 4.5 to 5.2 mA; no steady oscillation exists below about 4.4 mA, so a loop that asks for the
  plan's 3.6 mA pulls the core out of oscillation. Fix: the open-loop stack replica above, which puts
  VB above the start threshold and lets the oscillation set its own current.

Varactor over its rating
  The varactor at the top ladder tap reached 2.08 V gate to well at ff_cold (code 0, VCTRL 0 V),
  104 % of its 2.0 V rating (tune bench). Cause: the tap sat at 0.916 of VDDC and the gate swing
  adds about 0.43 V. Fix: the tap moved to 1.5 V (ladder 14, 16, 23, 30 um).

VDDL inputs at the 1.8 V devices' rating
  At ff VDDL is 1.95 V, exactly the 1.8 V devices' rating, and the enable inverters of the VDDC
  cells read 100.3 to 100.4 % in the tune bench. Cause: a VDDL-level gate over a grounded drain
  puts the whole of VDDL across the gate oxide, and any ringing goes over. Fix: every receiver of a
  VDDL signal in moolo_bias, moolo_core (the bank's code drivers) and moolo_detect (its input inverter
  and its VDDL output stage) is a 5 V device.

Band short at the low end (review finding L10)
  At ff the lowest LO was 1504 to 1516 MHz against the 1.50 GHz the range must reach, while code 0
  reached over 1.77 GHz at ss_hot. Fix: the fixed MIM on each gate grew from 11 um to 12 um square;
  the lowest LO is then 1480 MHz at ff_cold and 1492 MHz at ff_hot, the highest 1778 MHz at ss_hot,
  and code 128 at VCTRL 0.9 V gives 1563 MHz at tt (tune bench at each corner).

Core current over the active-current limit (review finding L6)
  With 580 ohm divider loads the whole macro drew 7.63 mA from VIN at tt (top bench). Cause: the
  oscillation, not VB, sets the stack's current: with VB forced, the core drew 4.5 to 5.2 mA at tt
  for VB from 0.69 to 0.78 V, and lowering VB by 20 to 30 mV (a narrower replica device, tried once) left the tank silent after
  220 ns at tt (start bench).
  Fix: 725 ohm loads (W = 1.6 um), which limit the stack to about 4.4 mA; 6.87 mA at tt. The cost
  is quadrature over mismatch (next entry).

Quadrature over mismatch after the load change
  The 30-sample run gave 2.84 deg worst phase error at tt with 580 ohm loads and 3.72 deg with
  725 ohm loads, and 7.49 deg at ss_cold (quad bench). Not fixed: it stays in signoff/pending.

Divider free-running at ff_hot, code 255
  With 1.1 um bank units the tank at ff_hot, code 255, VCTRL 0 V ran at 2.885 GHz and the divider
  free-ran at 2.41 GHz (tune bench, lock check failed). Cause: at ff_hot the lvt latches'
  self-oscillation lay too far above half the tank frequency to be pulled in. Fix: 100 fF (7 um MIM)
  on each latch output, and the fixed gate MIM cut to 10 um to restore the band.

Enable-edge feedthrough above VDDC
  The bias block's FASTB node rose to 2.05 V (105 %) when VB_FAST switched, and ENB nodes in the
  buffers read 100.4 % at ss_hot (top bench). Cause: the VDDL edge couples through the 5 V input
  devices' overlap capacitance into a lightly loaded node. Fix: a 4 um MIM on each such node. The
  buffers' output stage still reaches 101.3 % at ff_hot at EN_CORE (listed as pending).

Level-shifter keeper node at -13.6 V
  The two 20 um keeper devices in series left a node with almost no capacitance between them, and
  at REF_FAST's fall the charge model drove it to -13.6 V for about 8 ns (top bench, 246.7 %
  stress). Fix: one 20 um keeper; the pull-down still has over 2x drive margin.

Settled operating point overflowing the varactor model
  The operating point with everything enabled stopped with "out of range for cosh" in the kit's
  varactor model, from Newton, gmin stepping, source stepping and, after the LDO rework, the
  pseudo-transient as well. Cause: the first iterations throw the varactor nodes tens of volts off.
  Fix: meas.top seeds every saved net with a .nodeset taken from the end of the transient, and
  plain Newton then converges at once.

LDO, from its block bench
  The 40 um keeper had no model bin (L1); now within 20 um. The separate 6x precharge branch
  charged VREF to 1.58 V while the filtered path settled at 1.51 V (L3); a buffer now drives the
  filter from the same source, and only the filter resistor is shorted, by a pfet in its own well
  with a dummy, because a 5 V nfet switch was weak and injected 3 mV. At wake the IBIAS pin,
  resting at the generator's compliance, dumped about 1 pC and VDDC overshot to 2.1 to 2.2 V at
  ff_hot; the input now sees a cascode's 1/gm and the p mirror waits about 20 ns. The amplifier's
  tail kick moved NBIAS, so the tail has its own diode. The mirror load of 4/2 um sat in triode and
  the load step dipped VDDC by 60 to 110 mV; a wider load, a 120 uA tail, a 300 um pass device and a
  1.6 pF Miller capacitor bring the dip to 24 to 33 mV. VREF moved 6 to 10 mV over VIN from DIBL
  and a cascode in triode; a cascoded buffer and a VSS-referenced cascode bias leave 0.7 to 1.4 mV.
  Trapezoidal integration rang on the 2 nH feed, so the bench uses Gear.

LO buffer, from the quad bench
  The first buffer gave 1.4 to 8.7 deg over 30 samples. Its slow first-stage edges and a
  common-mode glitch at each crossing fed small single-ended inverters, about 4.4 ps of delay spread
  per output. A doubled tail, shorter loads, a 4/0.15 input pair and 8/4 first inverters brought the
  buffer's spread to about 1.2 ps.

Kit MOS binning at L = 0.15 um
  The core pair (W = 200 um in one device) and the larger bank switches (W = 64 um, 16 fingers)
  stopped ngspice: no model bin above W = 100 um, and a negative Pclm in the bin from 7 to 100 um
  when the fingers were 4 um wide. Cause: the bin is picked on the whole width while its
  parameters are evaluated per finger. Fix: the pair is two 100 um devices with 10 um fingers,
  the switches have 8 um fingers, and the latch devices are single 10 um fingers.
  The LDO's pass device (200 um, pfet_g5v0d10v5) was split the same way, as two 100 um devices,
  before it was first simulated; it did not itself fail.

Divider free-running instead of dividing
  With its latch outputs lightly loaded, the stacked divider ran at about 4.3 to 4.8 GHz on its own
  and ignored the 3.5 GHz tank. Cause: its self-oscillation lay far above half the tank frequency,
  so the small drain-current injection could not lock it. Fix: 80 fF MIM on each latch output puts
  the self-oscillation near half the tank frequency; the divider then locked at 1577 MHz
  (dev deck at tt, core with both buffers, 40 ns).

Tank too high at code 128
  Code 128 gave 3.53 GHz against 3.15 GHz. Cause: the fixed capacitance was about 0.23 pF per side
  short. Fix: a fixed 11 um x 11 um MIM on each gate; code 128 then gave 3.154 GHz (same run).

LDO output high
  The LDO settled at 1.888 V against 1.8 V +- 3 % at tt with 5 mA (dev deck). Cause: VREF came out
  at 1.557 V, not 1.5 V, against a feedback ratio of 1.2. Fix: the lower feedback resistor went from
  80 um to 102.5 um long for a ratio of 1.156. Superseded by the LDO rework above.

LO buffer (from its block bench)
  Crowbar current of 228 uA with EN low, fixed by a latch header; stuck outputs at ss_cold, fixed
  by a larger load resistor and tail and a larger first inverter; a systematic duty of +1.2 %,
  fixed by re-sizing the output N and P devices.

Detector (from its block bench)
  Low rectifier efficiency, fixed by W = 4 um, L = 0.15 um followers; a slow bench ramp overstated
  the trip level, fixed by a ramp of 0.8 mV/ns.
