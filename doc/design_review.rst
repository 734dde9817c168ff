Design review findings
======================

The plan was reviewed twice before design work (DR1 to DR13, then R2-1 to R2-3), and the first
landing was reviewed with simulations (L1 to L10). Each row names the fix in the design and the
bench or run that covers it, or says plainly that none does yet. "Sign-off bench" means a bench of
``signoff/moolo.toml`` that ``signoff run`` runs at every corner; "block bench" means a bench run
with ``signoff sim`` while designing, outside CI.

Plan review
-----------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
DR1   cross-coupled transformers                    sign-off bench ``start``: in-phase tone as a share of the
                                                    differential one, project row ``in_phase_share`` (at most 1 %)
DR2   VREF and VB filters with fast-start switches  ``top`` prints VDDC and VB at LO_READY against their settled
                                                    values; bench ``wake`` (restart, switch timing) not built yet
DR3   detector hold node and comparator reset       ``benches/detect.sp`` block bench (restart after a 30 ns
      while EN_CORE is low                          disable); the restart in ``wake`` is not built yet
DR4   cascoded IBIAS copy for VREF                  ``benches/ldo.sp`` block bench prints VREF; bench ``push``
                                                    not built yet
DR5   bank of identical unit MIMs                   sign-off bench ``tune``: rows tune_low, tune_high and
                                                    tune_overlap at every corner
DR6   pair gate load counted in the fixed           ``tune`` at ss_cold and ss_hot (top of the band); start-up
      capacitance, start-up ratio at ss_hot         ratio worked by hand in the datasheet from a block run
DR7   buffer with a differential input stage and    sign-off bench ``quad`` at every corner and over 30 mismatch
      cross-coupled inverters                       samples; ``benches/lobuf.sp`` with 2f ripple
DR8   varactors coupled through MIMs with their     ``tune`` prints Kvco at VCTRL 0.3, 0.9 and 1.5 V; df/dVB in
      own bias                                      ``pn`` not built yet
DR9   per-bench CPU budget                          every sign-off bench built so far prints its elapsed or
                                                    analysis time
DR10  synchronisers, safe decode, LO_READY rule     ``rtl/moolo_seq.sv``; the sequencer's Icarus test and its
                                                    self-checking bench are not built yet
DR11  shifter drive margin                          ``benches/ldo.sp`` at the crossing (see the LDO notes); not
                                                    a sign-off row yet
DR12  every device that can reach VIN is a 5 V      device stress of ``top`` from power-down on
      device
DR13  no fully-on 5 V nfet in the LDO's noise path  bench ``pn`` not built yet
====  ============================================  =============================================================

Second review of the plan
-------------------------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
R2-1  stress over the whole run                     ``top`` takes the maximum over the run from power-down; the
                                                    restart in ``wake`` is not built yet
R2-2  push measured from settled filters            bench ``push`` not built yet; listed in ``signoff/pending``
R2-3  IBIAS input off in power-down                 the LDO switches the input off with EN low and ``top``
                                                    starts from that state; bench ``pd`` (pin current) not
                                                    built yet
====  ============================================  =============================================================

Review of the first landing
---------------------------

====  ============================================  =============================================================
Item  Fix in the design                             Test or run
====  ============================================  =============================================================
L1    shifter keeper of one 20 um device, within    every sign-off bench with the LDO (``top``) runs under the
      the model set                                 sign-off model set
L2    bridges with in_low = in_high                 ``top`` prints LDO_START, REF_FAST and VB_FAST in REFCLK
                                                    cycles and its post fails unless they are 4, 3 and 2
L3    VREF precharged from its own source           ``benches/ldo.sp`` block bench: VDDC at the end of REF_FAST
                                                    and settled, and their difference
L4    VDDC through the core's load step             ``top`` prints VDDC's minimum after EN_CORE and checks
                                                    VDDC at LO_READY against its settled value
L5    LDO start within LDO_START                    ``benches/ldo.sp`` prints the start time; ``wake`` not built
L6    active current                                ``top`` (active_current at tt); see the datasheet for why
                                                    the stack stays above its budget
L7    bias copies with the input diode's L          ``moolo_bias`` copies the W = 5 um, L = 2 um unit
L8    detector trip at a share of the steady        not fixed; ``wake`` not built yet
      amplitude
L9    VB from a replica of the whole stack          ``start``, ``tune`` and ``quad`` run from the bias block's
                                                    settled VB and fail on a silent tank or an unlocked divider;
                                                    ``tune`` covers codes 0 and 255 at every corner
L10   band re-centred                               ``tune`` at every corner (tune_low, tune_high)
====  ============================================  =============================================================
