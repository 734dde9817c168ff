Design review findings
======================

The plan was reviewed twice before design work (DR1 to DR13, then R2-1 to R2-3), the first
landing was reviewed with simulations (L1 to L10), and so were the first whole cut (R3-1 to R3-6)
and the drawn core (R4-1 to R4-7), followed by a review of the plan for the drawn buffers (P4-1 to P4-5) and later findings (F1, F2). Each row names the fix in the design and the
bench or run that covers it, or says plainly that none does yet. "Sign-off bench" means a bench of
``signoff/moolo.toml`` that ``signoff run`` runs at every corner; "block bench" means a bench run
with ``signoff sim`` while designing, outside CI. Rows of our own configuration are called project
rows.

Plan review
-----------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
DR1   cross-coupled transformers                    sign-off bench ``start``: in-phase tone as a share of the
                                                    differential one, project row ``in_phase_share`` (at most 1 %)
DR2   VREF and VB filters with fast-start switches  ``wake`` prints VDDC and VB at EN_CORE and at AMP_OK, and
                                                    checks the switch lengths (REF_FAST 3 cycles, VB_FAST held
                                                    7 cycles into READY); ``pn`` carries the VDDC and VB noise
                                                    terms with their filters in
DR3   detector hold node and comparator reset       ``wake`` restarts after a 30 ns PD pulse from steady state and
      while EN_CORE is low                          prints AMP_OK at the restart's EN_CORE and the amplitude when
                                                    it rises; ``benches/detect.sp`` block bench
DR4   cascoded IBIAS copy for VREF                  ``push`` prints VREF at VIN 3.0 and 3.6 V at every corner
DR5   bank of identical unit MIMs                   sign-off bench ``tune``: rows tune_low, tune_high and
                                                    tune_overlap at every corner
DR6   pair gate load counted in the fixed           ``tune`` at ss_cold and ss_hot (top of the band); start-up
      capacitance, start-up ratio at ss_hot         ratio worked by hand in the datasheet from a block run
DR7   buffer with a differential input stage and    sign-off bench ``quad`` at every corner and over 30 mismatch
      cross-coupled inverters                       samples; ``benches/lobuf.sp`` with 2f ripple
DR8   varactors coupled through MIMs with their     ``tune`` prints Kvco at VCTRL 0.3, 0.9 and 1.5 V; ``pn``
      own bias                                      prints df/dVB and df/dVCTRL
DR9   per-bench CPU budget                          every sign-off bench prints its elapsed or CPU time
DR10  synchronisers, safe decode, LO_READY rule     ``seq_reset`` (Icarus): outputs known under PD from unknown
                                                    flops with REFCLK stopped, and 64 random flop states with PD
                                                    low, none unsafe (rows sequencer_reset and the project row
                                                    sequencer_random_start); sign-off bench ``seq_bench`` (Icarus):
                                                    the sequencer around the LO model from unknown flops under
                                                    PD, PD pulses at every state and count and at random REFCLK
                                                    phases, AMP_OK never coming and lost in READY, REFCLK stopped
                                                    under PD (row sequencer_bench, and the logic fault)
DR11  shifter drive margin                          ``wake`` runs both shifters at VIN 3.6 V and VDDL 1.60 V at
                                                    every corner and prints their delay; ``benches/ldo.sp``
DR12  every device that can reach VIN is a 5 V      device stress of ``top`` and ``wake`` from power-down on
      device
DR13  no fully-on 5 V nfet in the noise path        ``pn`` fails on any negative noise contribution; fully-on
                                                    nfet_g5v0d10v5 devices are 2 um long (4 um with the gate at
                                                    VIN), after a sweep of single devices at all five corners
====  ============================================  =============================================================

Second review of the plan
-------------------------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
R2-1  stress over the whole run                     ``top`` and ``wake`` take the maximum over their whole run from
                                                    power-down, ``wake`` through the PD pulse and the restart
                                                    (project row wake_stress)
R2-2  push measured from settled filters            ``push`` runs from two operating points, at VIN 3.0 and
                                                    3.6 V, with both filters in
R2-3  IBIAS input off in power-down                 ``pd`` adds the IBIAS pin current to the VIN current, with
                                                    the generator still driving, with VDDL up and at 0 V;
                                                    ``top`` and ``wake`` start from that state
====  ============================================  =============================================================

Review of the first landing
---------------------------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
L1    shifter keeper of one 20 um device, within    every sign-off bench with the LDO runs under the sign-off
      the model set                                 model set
L2    bridges with in_low = in_high                 ``top`` and ``wake`` print LDO_START and REF_FAST in REFCLK
                                                    cycles and fail unless they are 4 and 3; ``wake`` also checks
                                                    VB_FAST's hold of 7 cycles after LO_READY
L3    VREF precharged from its own source           ``benches/ldo.sp`` block bench: VDDC at the end of REF_FAST
                                                    and settled; at the ss corners VDDC is still near 1.0 V when
                                                    REF_FAST ends (listed)
L4    VDDC through the core's load step, and the    ``wake``: VDDC's lowest and highest value after EN_CORE
      LO at LO_READY                                (project rows wake_vddc_low and wake_vddc_high) and the LO
                                                    after LO_READY against the steady LO (wake_lo_at_ready);
                                                    VB_FAST is held 7 cycles into READY; the dip is listed
L5    LDO start within LDO_START                    ``wake``: EN_LDO to VDDC within 1 % of settled, cold start and
                                                    restart (project row wake_ldo_in_slot)
L6    active current                                ``top`` (active_current at tt); three attempts to lower the
                                                    stack current are in the failure notes; listed
L7    bias copies with the input diode's L          ``moolo_bias`` copies the W = 5 um, L = 2 um unit at its L,
                                                    and its PMOS and NMOS copies share their diodes' L = 1 um
                                                    (netlists read); ``start`` runs at ss_hot with the
                                                    generator's ss_hot current
L8    detector trip against the steady amplitude    ``wake`` prints the amplitude when AMP_OK rises as a share
                                                    of the steady amplitude (project row amp_ok_share, at least
                                                    70 %); the trip is still a fixed level (listed)
L9    VB from a replica of the whole stack          ``start``, ``tune``, ``quad``, ``push`` and ``pn`` run from
                                                    the bias block's VB and fail on a silent tank or an unlocked
                                                    divider; ``tune`` covers codes 0 and 255 at every corner
L10   band re-centred                               ``tune`` at every corner (tune_low, tune_high)
L10   varactor gate to well within its rating       ``tune`` prints the varactors' own stress at the extreme
                                                    codes and VCTRL values with a full tank (project row
                                                    varactor_rating)
====  ============================================  =============================================================

Review of the first whole cut
-----------------------------

=====  ===========================================  ============================================================
Item   Fix in the design                            Test or run
=====  ===========================================  ============================================================
R3-1   one LO buffer cell for both channels around  rows quad_phase_mismatch, duty_low_mismatch and
       one tail bias, 7 x 7 um coupling             duty_high_mismatch over the 30 seeds at every corner; the
       capacitors, the keepers and one inverter     buffer's block bench ``benches/lobuf.sp`` prints each
       removed, every matched device its own        stage's skew (``skew_*_deg``), whose spread over
       instance, more swing from 4.5 um loads       ``--samples 30`` splits the error; the misses that remain are
                                                    listed with three attempts in the failure notes
R3-2   the core drawn as one symmetric structure:   ``core_tune`` (signoff/moolo_core.toml) prints the extracted
       mirrored latches, a VSS shield between       wiring of ip, in, qp and qn and their spread
       every two output tracks, mirrored pair and   (``c_iq_spread_ff``); ``layout/symmetry.py`` compares every
       tail tracks                                  coupling with its image under the core's symmetry; quad runs
                                                    on the extracted core at every corner and over the seeds.
                                                    The buffer's first stage is not less sensitive to a load
                                                    difference (0.79 deg per fF in the block bench, against
                                                    0.85 before); its fix, about twice the tail current, does
                                                    not fit the 7 mA budget
R3-3   quad, pn and push search their own code      the three benches print ``code`` and the LO they measured
       for the LO nearest 1575.42 MHz: two short    at (quad ``f_lo_mhz``, pn ``f_lo_mhz`` and
       runs at codes 64 and 192, the line through   ``f_lo_error_mhz``, push ``f_lo_3v0_mhz``); the step is
       1/f^2, one more step through the code it     ``meas/codes.py`` in pn and the same arithmetic in the push
       gave (quad now starts from code 128 and      deck; quad's own search is in its deck
       the bank's step, then the line through
       both runs, to save one run)
R3-4   VB's filter went from 4 to 12 pF, which      pn prints ``df_dvb_mhz_per_v`` and every term at every
       takes the VB term of the phase noise down    corner; wake_lo_at_ready and phase_noise at ss_cold. df/dVB
       9.5 dB; a fast replica at four times the     itself is not reduced: on the drawn core it is -238 MHz/V at
       stack replica's current charges it during    tt and -567 MHz/V at ss_cold (signoff run of ``.ci/run``).
       VB_FAST                                      It comes from the pair's own bias (the tails' share is +70
                                                    to +110 MHz/V against it in pn development runs at tt and
                                                    ss_cold), so a lower df/dVB needs a smaller pair share of
                                                    the tank, which the start-up margin at ss_hot does not leave
                                                    The model bench's VDDC steps showed that pn took df/dVDDC
                                                    with VB moving; pn now holds VB in those cases, and the
                                                    phase noise is -108.5 dBc/Hz worst (ss_hot, signoff run
                                                    of ``.ci/run`` at commit cccb35d)
R3-5   the latches' low-frequency noise enters      pn measures the LO against a common current into the
       the FM terms                                 latches' tails (``df_dvtail_mhz_per_v``), takes the
                                                    latches' noise at the tails' common mode from .noise, and
                                                    prints ``l1m_latch_dbc``: -171 to -142 dBc/Hz over the five
                                                    corners (signoff run of ``.ci/run``), at least 27 dB under
                                                    the total phase noise at every corner
R3-6   in the LDO, M44 holds END low until the      the crossings run (``make crossings``): ``ldo_start`` at the
       enable shifter's ENB has fallen, and M13     five corners and eight crossings peaks at 1.812 to 1.843 V
       is gated by EN instead of END, so the        and starts in 99.9 to 202.6 ns (doc/crossings.rst); wake
       NCAS kick starts only once the IBIAS pin     prints VDDC's peak during LDO_START (``vddc_start_peak_v``)
       is connected                                 at every corner
=====  ===========================================  ============================================================

Review of the drawn core
------------------------

R4-5 and R4-6 are not taken up yet. "Attempt" refers to the entries of ``doc/failures.rst``.

=====  ===========================================  ============================================================
Item   Fix in the design                            Test or run
=====  ===========================================  ============================================================
R4-1   weak cross-coupled keepers between BP and    ``quad`` over the 30 seeds at every corner prints
       BN of each buffer channel, off with the      ``iq_err_deg``, ``skew_i_deg`` and ``skew_q_deg``; with
       enable; output drivers and tails trimmed to  ``--at split=1`` the latches' and the buffers' shares.
       pay for them (attempts 4 to 7)               Schematic buffers: 1.89 to 2.89 deg at tt, ss_hot, ff_cold
                                                    and ff_hot, 3.13 deg at ss_cold (listed); duty within
                                                    48.09 to 51.37 % at every corner (CI run of b0a6678). The
                                                    latches' offset was not reduced
R4-2   buffer changes judged with quad over the     every attempt of this round is a quad run over 30 seeds
       seeds, not the block bench alone             at ss_hot and ss_cold, with the split
R4-3   quad's code search takes two runs instead    the benches' printed times of the CI run, in the README's
       of three and a 10 ns window; the benches     table
       named in the README's table were shortened
R4-4   the detector's output pair gets a pass       ``detect`` prints ``amp_ok_peak_pct`` and ``amp_ok_low_mv``
       device from EN and a pull-down, both on the  at every corner (project rows detect_amp_ok_peak and
       comparator's output, and 35 fF on AMP_OK     detect_amp_ok_low); the crossings' figures are in
                                                    ``doc/crossings.rst``
R4-7   the buffer fault's comment names             reading; the fault entry fails on buffer_quadrature
       buffer_quadrature
=====  ===========================================  ============================================================

Review of the plan for the drawn buffers
----------------------------------------

=====  ===========================================  ============================================================
Item   Fix in the design                            Test or run
=====  ===========================================  ============================================================
P4-1   the keepers are paid for inside the buffers  ``top`` at tt: active_current 6.959 mA (CI run of b0a6678);
       (17-finger tails; since F1 9.5/5 um output   the buffers' block bench at tt gives 1.930 mA against
       drivers and a 4 um enable device); the LDO   1.958 mA before the keepers
       is unchanged
P4-2   the keepers sit on a footer switched by the  project rows buffer_off_outputs (each of the four outputs,
       enable, so they are off with EN_CORE low     at most 0.1 V) and buffer_off_current (at most 5 uA) from
                                                    the buffers' block bench at every corner
P4-3   duty centred by the keepers and sizing, no   the README's CPU table of the CI run
       loop; CPU cut as in R4-3
P4-4   the drawn buffers' own deck runs them from   both decks stop with an error above 1.95 V
       the corner's VDDC; benches/lobuf.sp keeps    (``--at vdd=2.0`` on the drawn deck, a temporary 2.0 V on
       1.8 V                                        the other, ``signoff sim``)
P4-5   top measures the steps of the four outputs'  project row lo_order at every corner (top); the buffer
       rising edges in the product's wiring         fault stays in the buffers' schematic, which the macro
                                                    still simulates, and fails on buffer_quadrature
=====  ===========================================  ============================================================

Later findings
--------------

=====  ===========================================  ============================================================
Item   Fix in the design                            Test or run
=====  ===========================================  ============================================================
F1     the buffers' duty moves less over corners    project rows duty_high_ldo_mismatch and duty_low_ldo_mismatch
       and VDDC: enable device 4 um, footer 20 um,  (quad_ldo, 30 samples at ss_hot)
       output pfets 9.5 um
F2     the datasheet names the IBIAS generator,     reading; the pd figures with the pin above VIN are from a
       the drawn buffers' duty and the pin's rest   copy of the pd bench, outside CI
       for the power-down figure
=====  ===========================================  ============================================================
