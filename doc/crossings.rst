Crossings
=========

The five sign-off corners pair slow transistors with a low supply and fast ones with a high supply,
and the passives move with the transistors. The specification's ranges also allow the opposite
pairings, so each block's shortest bench is run once more at the crossings of those ranges. These
runs are outside CI. ``crossings/moolo_crossings.toml`` includes ``signoff/moolo.toml``, so it has
the locked corners, rows and benches, and adds the corners below, one bench (``ldo_start``) and the
rows that the block benches are held to there.

Corners
-------

=========================  =======  ======  =====  ============  ===========
Corner                     Process  VIN     VDDL   Temperature   res and cap
=========================  =======  ======  =====  ============  ===========
ss_cold_high_vin           ss       3.6 V   1.60   -40 C         low
fs_cold_high_vin           fs       3.6 V   1.60   -40 C         low
sf_cold_high_vin           sf       3.6 V   1.60   -40 C         low
ff_hot_low_vin             ff       3.0 V   1.95   85 C          high
ff_hot_low_vin_low_rc      ff       3.0 V   1.95   85 C          low
sf_hot_low_vin             sf       3.0 V   1.95   85 C          low
ff_cold_high_rc            ff       3.6 V   1.95   -40 C         high
ss_hot_low_rc              ss       3.0 V   1.60   85 C          low
=========================  =======  ======  =====  ============  ===========

The last two keep the locked supplies and temperature and turn only the passives against the
transistors. ff_hot_low_vin_low_rc and sf_hot_low_vin are the case of review finding R3-6.

Running them
------------

``make crossings`` runs ``crossings/run.py``, which calls ``signoff sim`` once for every bench and
crossing, with ``--samples 0`` and its own folder ``build/crossings/BENCH/CORNER``, two runs at a
time. It takes about 12 minutes on two cores. The benches are:

===========  ==================================================================================
Bench        What it runs
===========  ==================================================================================
ldo          LDO block bench: shifters and LDO from power-down, REF_FAST, a 0.3 to 6.5 mA load
             step after LDO_START, 32 us
ldo_start    wake's shifter deck alone (``python3 benches/wake.py --ldo-start``) at the corner's
             own VIN and VDDL: the whole analog netlist with the core held off, EN_LDO for 400 ns,
             device stress over the run
start        core, transformers, bias and buffers from EN_CORE with VB at its settled value
lobuf        both LO buffers from exact quadrature sources with the latch's ripple
detect       amplitude detector from a synthetic tank envelope, with a disable and a restart
===========  ==================================================================================

The start bench carries its locked rows (oscillator_start, in_phase_share). The others are held to
these rows of the crossings configuration:

=========================  ============================  ====================
Row                        Figure                        Limit
=========================  ============================  ====================
crossing_ldo_start_peak    ldo_start.vddc_start_peak_v   at most 1.854 V
crossing_ldo_start_time    ldo_start.ldo_start_ns        at most 244 ns
crossing_ldo_start_stress  ldo_start.stress_pct          at most 100 %
crossing_ldo_settled       ldo.vddc_settled_v            1.746 to 1.854 V
crossing_ldo_in_slot       ldo.t_start_ns                at most 244 ns
crossing_ldo_step_low      ldo.vddc_min_step_v           at least 1.71 V
crossing_ldo_high          ldo.vddc_max_v                at most 1.89 V
crossing_lobuf_phase       lobuf.phase_err_deg           at most 3 deg
crossing_lobuf_duty_low    lobuf.duty_min_pct            at least 48 %
crossing_lobuf_duty_high   lobuf.duty_max_pct            at most 52 %
crossing_lobuf_swing       lobuf.swing_pct               at least 90 %
crossing_detect_disabled   detect.amp_ok_en_low_v        at most 0.16 V
crossing_detect_cold       detect.amp_ok_cold_v          at most 0.16 V
=========================  ============================  ====================

Results
-------

The ldo, ldo_start and detect tables are from one ``make crossings`` run (``python3
crossings/run.py``) on the working tree after the LDO change described in the next section. The
start and lobuf tables are from ``python3 crossings/run.py --bench start`` and ``--bench lobuf``
after the buffers' change for the duty over mismatch (the LO buffers' entry in
``doc/failures.rst``); start had not been re-run since the drawn core's later changes, which moved
its LO by about 5 %. The core is its extracted layout (capacitance only), every other block its
schematic, and no mismatch is applied.

LDO block bench (``ldo``):

=========================  ========  ========  ==========  ========  ==========  ======
Corner                     settled   start     step, min   max       LDO's own   rows
=========================  ========  ========  ==========  ========  ==========  ======
ss_cold_high_vin           1.803 V   209.8 ns  1.778 V     1.840 V   450 uA      met
fs_cold_high_vin           1.804 V   203.6 ns  1.780 V     1.841 V   445 uA      met
sf_cold_high_vin           1.802 V   210.3 ns  1.779 V     1.840 V   450 uA      met
ff_hot_low_vin             1.794 V   186.7 ns  1.738 V     1.812 V   314 uA      met
ff_hot_low_vin_low_rc      1.797 V   208.6 ns  1.754 V     1.833 V   419 uA      met
sf_hot_low_vin             1.795 V   210.0 ns  1.749 V     1.830 V   423 uA      met
ff_cold_high_rc            1.798 V   199.4 ns  1.771 V     1.829 V   334 uA      met
ss_hot_low_rc              1.796 V   216.4 ns  1.749 V     1.829 V   423 uA      met
=========================  ========  ========  ==========  ========  ==========  ======

LDO start with the core off (``ldo_start``):

=========================  ==========  ========  ========  ======  =============  ======
Corner                     VDDC peak   enabled   start     stress  shifter delay  rows
=========================  ==========  ========  ========  ======  =============  ======
ss_cold_high_vin           1.836 V     1.810 V   111.0 ns  94.1 %  21.3 ns        met
fs_cold_high_vin           1.837 V     1.813 V   106.6 ns  94.2 %  15.4 ns        met
sf_cold_high_vin           1.835 V     1.811 V   109.9 ns  94.1 %  21.3 ns        met
ff_hot_low_vin             1.839 V     1.827 V   188.7 ns  94.3 %  17.2 ns        met
ff_hot_low_vin_low_rc      1.842 V     1.814 V   125.0 ns  94.4 %  17.2 ns        met
sf_hot_low_vin             1.835 V     1.810 V   133.9 ns  94.1 %  18.7 ns        met
ff_cold_high_rc            1.829 V     1.816 V   170.8 ns  93.8 %  10.7 ns        met
ss_hot_low_rc              1.834 V     1.811 V   142.1 ns  94.1 %  23.7 ns        met
=========================  ==========  ========  ========  ======  =============  ======

Oscillator start (``start``, code 128, VCTRL 0.9 V):

=========================  ========  ========  ==========  ==============  ======
Corner                     t90       in-phase  LO          tank amplitude  rows
=========================  ========  ========  ==========  ==============  ======
ss_cold_high_vin           36.3 ns   0.159 %   1660.8 MHz  0.608 V         met
fs_cold_high_vin           35.0 ns   0.151 %   1641.6 MHz  0.610 V         met
sf_cold_high_vin           24.0 ns   0.176 %   1682.5 MHz  0.717 V         met
ff_hot_low_vin             28.7 ns   0.152 %   1482.4 MHz  0.351 V         met
ff_hot_low_vin_low_rc      20.7 ns   0.157 %   1661.8 MHz  0.553 V         met
sf_hot_low_vin             21.0 ns   0.162 %   1674.1 MHz  0.558 V         met
ff_cold_high_rc            30.0 ns   0.160 %   1484.9 MHz  0.485 V         met
ss_hot_low_rc              32.6 ns   0.146 %   1642.9 MHz  0.476 V         met
=========================  ========  ========  ==========  ==============  ======

LO buffers (``lobuf``, exact quadrature sources):

=========================  ===========  ==========  ==========  =======  ======
Corner                     phase error  duty, min   duty, max   swing    rows
=========================  ===========  ==========  ==========  =======  ======
ss_cold_high_vin           0.000 deg    51.41 %     51.41 %     108.4 %  met
fs_cold_high_vin           0.006 deg    50.67 %     50.67 %     107.4 %  met
sf_cold_high_vin           0.006 deg    49.91 %     49.91 %     107.5 %  met
ff_hot_low_vin             0.040 deg    50.77 %     50.81 %     105.2 %  met
ff_hot_low_vin_low_rc      0.006 deg    50.41 %     50.41 %     105.2 %  met
sf_hot_low_vin             0.006 deg    50.14 %     50.14 %     106.0 %  met
ff_cold_high_rc            0.034 deg    49.49 %     49.52 %     106.4 %  met
ss_hot_low_rc              0.006 deg    50.82 %     50.82 %     106.4 %  met
=========================  ===========  ==========  ==========  =======  ======

Amplitude detector (``detect``), after the output change below, each run on its own
(``signoff sim crossings/moolo_crossings.toml detect --corner NAME -j 1``):

=========================  ========  ========  ==========  ============  ===========  =======  ======
Corner                     trip      release   response    AMP_OK, off   AMP_OK peak  AMP_OK   rows
                                                                         of VDDL      lowest
=========================  ========  ========  ==========  ============  ===========  =======  ======
ss_cold_high_vin           0.120 V   0.077 V   11.0 ns     0.034 V       100 %        -57 mV   met
fs_cold_high_vin           0.116 V   0.075 V   10.8 ns     0.022 V       100 %        -55 mV   met
sf_cold_high_vin           0.119 V   0.074 V   11.1 ns     0.033 V       100 %        -76 mV   met
ff_hot_low_vin             0.131 V   0.079 V   23.2 ns     0.080 V       100 %        -53 mV   met
ff_hot_low_vin_low_rc      0.133 V   0.089 V   12.1 ns     0.058 V       100 %        -58 mV   met
sf_hot_low_vin             0.136 V   0.091 V   12.0 ns     0.066 V       100 %        -57 mV   met
ff_cold_high_rc            0.111 V   0.064 V   20.8 ns     0.023 V       100 %        -51 mV   met
ss_hot_low_rc              0.136 V   0.092 V   12.4 ns     0.071 V       100 %        -49 mV   met
=========================  ========  ========  ==========  ============  ===========  =======  ======

What the runs show:

- Before the change AMP_OK rose to 1.81 to 2.15 V up to 3 ns after EN fell, above VDDL (1.60 or
  1.95 V), and crossing_detect_disabled was missed at every crossing. The same bench gave 2.016 V
  at tt. It also overshot at every release (up to 128.8 % of VDDL at ss_cold_high_vin) and fell to
  -0.39 V at every trip. With VDDL at 1.6 V the 5 V output pair (MPOUT, MNOUT) has a dead band
  where neither device conducts, and NOK's edge kicked the floating AMP_OK past the rails.
  MPASS now passes EN to AMP_OK while CMP is high, so AMP_OK follows EN down at the disable and is
  held up while NOK falls at a trip. MPD pulls AMP_OK down as soon as CMP falls, ahead of NOK. A
  35 fF MIM cap takes MPASS's channel charge when CMP falls after a disable, which leaves the
  -49 to -76 mV dip in the table. The highest AMP_OK is VDDL plus at most 37 uV, and the bench
  rounds amp_ok_peak_pct to 0.01 %.
- With high passives at ff (ff_hot_low_vin, ff_cold_high_rc) code 128 gives an LO of 1482 to
  1485 MHz and the tank's amplitude falls to 0.351 V at ff_hot_low_vin, against 0.48 to 0.72 V at
  the other crossings. The detector trips at 0.131 V there, which is 37 % of that amplitude.
- The buffers' duty runs from 49.49 % (ff_cold_high_rc) to 51.41 % (ss_cold_high_vin) with no
  mismatch, 0.59 % inside the 52 % limit.

LDO start (review finding R3-6)
-------------------------------

The first crossing runs of the ``ldo_start`` bench, on the LDO as committed before this change,
found three faults: VDDC overshot to 1.997 V at sf_hot_low_vin (102.4 % of a 1.8 V device's
1.95 V rating, on the buffers' devices) and to 2.046 V at ss_hot_low_rc (104.9 %), and the LDO
never started at ff_cold_high_rc (VDDC 0.001 V after 400 ns). ff_hot_low_vin also took 252.9 ns
to come within 1 % of its enabled value.

The overshoots and the failed start came from END, the RC copy of EN that times the NCAS kick
and also gated the p mirror's hold-off switch. The IBIAS pin rests at the generator's compliance (2.7 to 3.5 V) in power-down.
When ENB falls, the pin switch dumps that charge into the cascoded input diode, which conducts only
while NCAS holds its cascode on, and NCAS depends on the kick until the p mirror runs. Two races
followed:

- The enable shifter's ENB falls 10 to 24 ns after EN. At sf, 85 C with low resistors END rose
  fast and the kick had ended before ENB fell. NBIAS then sat near 2.1 V for about 50 ns, every
  NBIAS copy ran high, the VREF copy drove VREFR to 2.41 V against 1.51 V, and VREF followed it
  through the buffer and the REF_FAST short.
- The p mirror's hold-off switch (M13) let go only when END came within a threshold of VIN, while
  the kick stopped a threshold below NCAS. At ff, -40 C with high resistors and VIN 3.6 V the kick
  stopped before the mirror was let go, NCAS collapsed, and the bias loop sat in its zero-current
  state until the start-up device (M42) pulled it out after REF_FAST had ended. VREF then charged
  through its 100 kHz filter, and VDDC stayed at 0 V to the end of the 400 ns enable.

The fix, in ``xschem/moolo_ldo.sch``, times the kick from the pin switch and frees the mirror from
END:

- a new 1/0.5 um nfet_g5v0d10v5 (M44) holds END at VSS while ENB is high, so END's RC and the
  NCAS kick start only once the pin switch has closed;
- M13 is gated by EN instead of END. NBIAS is held at VSS until ENB falls anyway, so the mirror
  cannot run early. M44 alone, with M13 still on END, stopped the LDO at ss_cold (VDDC stayed at
  0 V, second race).

Neither device carries current in operation, and no net was added. The loop is unchanged: with no
load and at 7 mA, ldo_ac gives the margins listed in the README before the change (51.6 to 83.6 deg,
15.2 to 36.0 dB). The margins with the core as the load differ from the README's (76.8 to
112.0 deg, 18.1 to 21.4 dB), but these runs had the extracted core and the other blocks' current
schematics, so that column does not isolate this change.

``ldo_start`` before and after, at every corner (VDDC peak / time into 1 % of the enabled value):

=========================  ========================  ========================
Corner                     before                    after
=========================  ========================  ========================
tt                         1.839 V / 187.3 ns        1.831 V / 148.6 ns
ss_cold                    1.826 V / 226.1 ns        1.812 V / 199.7 ns
ss_hot                     1.823 V / 232.8 ns        1.827 V / 202.6 ns
ff_cold                    1.839 V / 143.3 ns        1.838 V / 101.7 ns
ff_hot                     1.847 V / 142.4 ns        1.843 V / 99.9 ns
ss_cold_high_vin           1.836 V / 128.4 ns        1.836 V / 111.0 ns
fs_cold_high_vin           1.837 V / 142.6 ns        1.837 V / 106.6 ns
sf_cold_high_vin           1.835 V / 130.0 ns        1.835 V / 109.9 ns
ff_hot_low_vin             1.811 V / 252.9 ns        1.839 V / 188.7 ns
ff_hot_low_vin_low_rc      1.843 V / 134.7 ns        1.842 V / 125.0 ns
sf_hot_low_vin             1.997 V / 143.1 ns        1.835 V / 133.9 ns
ff_cold_high_rc            no start                  1.829 V / 170.8 ns
ss_hot_low_rc              2.046 V / 165.2 ns        1.834 V / 142.1 ns
=========================  ========================  ========================

The "before" column and the locked corners of the "after" column are development runs of
``signoff sim crossings/moolo_crossings.toml ldo_start`` with the core as a schematic. The
crossings of the "after" column are the ``make crossings`` run above. The remaining peak is 5 to
28 mV above VDDC's enabled value at light load, inside the 1.8 V +- 3 % window. At ff_hot it comes
from a smaller VREFR overshoot that is still there, because the pin's charge takes about 30 ns to
settle through the input diode. At tt it comes from the charge that REF_FAST's switch injects as
it opens.

Loop margins after the change (``signoff sim signoff/moolo.toml ldo_ac``, each locked corner):

=========  ==========================  ==========================  ============  ============
Corner     phase margin, 0 / 7 mA      gain margin, 0 / 7 mA       PM, core      GM, core
=========  ==========================  ==========================  ============  ============
tt         55.8 / 72.6 deg             34.0 / 17.6 dB              104.1 deg     20.2 dB
ss_cold    61.4 / 57.7 deg             31.5 / 15.2 dB              78.4 deg      18.2 dB
ss_hot     55.7 / 83.6 deg             35.9 / 18.8 dB              114.3 deg     21.4 dB
ff_cold    55.9 / 62.1 deg             31.9 / 16.4 dB              91.4 deg      21.3 dB
ff_hot     51.6 / 83.5 deg             36.0 / 19.7 dB              111.1 deg     22.3 dB
=========  ==========================  ==========================  ============  ============

The wake bench after the change (``signoff sim signoff/moolo.toml wake``, extracted core, worse of
the cold start and the restart):

=========  ==============  ==========  ===========  ============  =======  =========
Corner     LDO_START peak  LDO start   VDDC, min    VDDC, max     stress   wake-up
=========  ==============  ==========  ===========  ============  =======  =========
tt         1.845 V         144.0 ns    1.664 V      1.816 V       97.9 %   648.5 ns
ss_cold    1.822 V         196.7 ns    1.724 V      1.809 V       98.6 %   669.8 ns
ff_hot     1.849 V         98.0 ns     1.665 V      1.821 V       99.0 %   650.5 ns
=========  ==============  ==========  ===========  ============  =======  =========

wake_ldo_in_slot (244 ns) is met at all three. VDDC's minimum after EN_CORE (wake_vddc_low, 1.71 V)
is still missed at tt and ff_hot, as before the change. The highest stress at ff_hot is a buffer
device (xdut.xbuf.xmpen2, 1.931 V drain to gate at the PD pulse), not an LDO device. Each wake run
took 37 to 43 CPU-minutes.

Operating point
---------------

The shifter deck's power-down operating point once stopped at sf_cold on the varactor model's
cosh overflow, after Newton failed and source stepping threw a varactor node far off. The deck now
seeds the LDO's nodes at their power-down values (its upper nodes at VIN) as well as the tank and
varactor nodes. No crossing run above fell back to source stepping. The wake deck got the same
seeds after its run at ss_cold, the first with the changed LDO and the extracted core, fell back
to source stepping and stopped on the same overflow.

Open
----

- The low tank amplitude at ff with high passives (0.351 V at ff_hot_low_vin), where the detector
  trips at 37 % of the steady amplitude.
