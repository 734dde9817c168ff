moolo datasheet
===============

moolo is a quadrature LO for GPS L1 on SKY130. A transformer-feedback (Armstrong) VCO near
3.15 GHz drives a CML divide-by-two stacked on its drain current, and buffers give rail-to-rail
I and Q at 1575.42 MHz. An LDO on the 5 V devices makes the 1.8 V core rail from the 3.0 to 3.6 V
supply, and a sequencer on the 16.368 MHz reference wakes the blocks in order and raises LO_READY.

The core (pair, latches, bank, varactors and their ladder) is drawn and every macro bench simulates
its extraction (capacitance only); the other blocks are transistor-level schematics with estimated
wire loads between them. Each figure names its source and the run that made it.

Ports
-----

======================  =========  ==============  ==============================================
Port                    Direction  Level           Notes
======================  =========  ==============  ==============================================
VIN                     supply     3.0 to 3.6 V    shared with the chip's logic
VDDL                    supply     1.6 to 1.95 V   logic supply of the sequencer; PD must be high
                                                   while it ramps
VSS                     ground
IBIAS                   input      10 uA in        from a generator that tracks the kit's
                                                   res_high_po, with 0.5 pF at the pin (see
                                                   Operation); off in power-down, when the pin
                                                   rests at the generator's compliance (2.7 to
                                                   3.5 V)
REFCLK                  input      VDDL CMOS       16.368 MHz while PD is low
PD                      input      VDDL CMOS       high powers every analog block down
CODE[7:0]               input      VDDL CMOS       a 1 adds that bit's bank capacitance
VCTRL                   input      0 to 1.8 V      varactor control
LO_IP, LO_IN,           output     0 to VDDC       each drives one 10/0.15 um nfet gate and 15 fF;
LO_QP, LO_QN                                       I leads Q
LO_READY                output     VDDL CMOS       high in READY with the amplitude flag
======================  =========  ==============  ==============================================

Operation
---------

PD low starts the sequencer: after its two-flop synchroniser it enables the LDO with the VREF
filter shorted for 3 REFCLK cycles, and enables the core after 4 cycles with the VB filter shorted.
VB_FAST stays on through CORE_START and for 7 cycles after LO_READY, because the tank's bias network
goes on moving charge into VB for a few hundred ns after the start and the LO moves with VB. LO_READY
rises once the synchronised amplitude flag is high. PD high drops every enable at once, even with
REFCLK stopped.

The pair's gate bias VB comes from a replica of one side of the stack in series (load resistors,
an lvt latch device and a pair finger), so the pair's drain sits near its gate voltage at every
corner and the oscillation sets its own current. VB is filtered by 700 kohm and 12 pF, because the
filter resistor's own noise at 1 MHz offset sets one of the phase-noise terms. While VB_FAST is high
a second replica at four times the current, at the same current density, charges the filter, and
it is off the rest of the time. VB is pulled to 0 V through a weak device when the core is
disabled, so the core's current falls over a few hundred ns and the LDO is never left with a sudden
load release. The amplitude detector compares the peak of the gates with a replica at zero
amplitude; while EN_CORE is low its hold node and comparator are cleared and its followers lose
their drain supply, so a PD pulse from steady state restarts it cleanly. Every receiver of a VDDL
signal is a 5 V device, because VDDL reaches 1.95 V, the 1.8 V devices' rating, and every 5 V nfet
that sits fully on is at least 2 um long, so the kit's noise model stays positive in .noise.

The LDO's reference is a copy of IBIAS across an on-chip res_high_po, buffered and filtered, and
the loop holds VDDC at about 1.19 times it, so VDDC is IBIAS times an on-chip res_high_po. IBIAS must
therefore come from a generator that tracks the kit's res_high_po, as the benches' generator does
(1.2 V over 365 squares of 1 um res_high_po). A constant current would carry the resistor's whole
process and temperature spread into VDDC. The start-up figures also assume the generator's 0.5 pF
at the pin, resting about 0.2 V below VIN in power-down, because that charge starts the reference
when EN_LDO rises: more capacitance overshoots VDDC at wake-up, and much less delays it.

Each LO buffer takes one latch pair into a CML stage, couples its two outputs through MIM
capacitors into self-biased inverters, and drives the mixer through a gated second stage and an
output inverter. Weak cross-coupled keepers between the two second-stage nodes tie the P and N
chains together, so each edge of one output is driven by the opposite edge of the other. The
keepers sit on a footer that EN_CORE turns off, so while the core is disabled all four outputs stay
low and the buffers draw only leakage (at most 1.18 uA, at ff_hot, block bench). Both buffers draw
1.930 mA at tt in their block bench. Each chain's duty is set by the balance of its stages'
pull-ups and pull-downs, which makes up for the latch output's own asymmetry about its mean; a
balance in time grows with the delay, so the duty is highest at the slow corner and at low VDDC.
The second stage's enable device (4 um, against a 4 um input device), the shared footer (20 um)
and the output pfets (9.5 um against 5 um nfets) are sized to narrow that spread: in the block
bench the duty runs from 49.24 % at ff_cold to 51.18 % at ss_hot, and in quad_ldo it falls 4.3 %
per volt of VDDC at ss_hot (a fit over its 30 samples). These figures are the buffers' schematic
with the extracted core, from the signoff run of ``.ci/run`` at b0a6678.

In power-down the LDO disconnects the IBIAS input, and the pin rests at the generator's compliance.
While the pin rests no higher than VIN, the whole macro draws well under a nanoampere from VIN and
IBIAS together (pd). A pin that rests above VIN lifts the source of the IBIAS switch above its gate,
and the switch then passes current from the pin. With the generator on a 3.7 V supply, so that the
pin rests at 3.38 V against a VIN of 3.0 V, that current is 12 nA at ff_hot and 1.2 nA at ss_hot,
within the 2 uA limit (``signoff sim`` of a copy of the pd bench with that supply, outside CI).
A generator whose compliance reaches about 0.8 V above VIN, beyond the 3.5 V of the Ports table,
would push its whole current through the switch (10.9 uA at ff_hot with a 4.3 V supply).

Figures
-------

The table in ``doc/figures.rst`` gives every row of the specification and of our
own configuration at each of the five corners, with its limit, its source and whether it is met.
doc/figures.py writes it, and the README's table, from the ``values.csv`` of one ``signoff run``,
which the table names. "extracted" means the drawn core's extraction (capacitance only) with every
other block as its schematic, "model and extracted" the real-number model against the same
transistors, "RTL" the sequencer in Icarus and "routed layout" the sequencer after the ORFS flow.
Phase noise is an estimate from .noise at the operating point and the LTI expression, as ngspice
has no periodic noise analysis.

quad, pn and push each search the bank code whose LO is nearest 1575.42 MHz at their corner and
measure there, and print the LO that they measured at. The wake figure is the sequencer's PD
latency at the worst REFCLK phase (3 cycles, Icarus), LDO_START (4 cycles, or the LDO's own start if
longer), EN_CORE to AMP_OK on transistors and the AMP_OK latency at the worst phase (3 cycles), the
worse of a cold start and a restart after a 30 ns PD pulse. Rows that miss their limits stand in
``signoff/pending`` with their best figures and reasons.

Plots
-----

Each plot is made by a script in doc/plots from the folder of a ``signoff sim`` run, one bench at
one corner, of the design as at commit efd94fd (``make plots`` makes the runs and the plots again);
the phase-noise plot is from the pn bench as changed after it. The figures quoted under each plot
are from the same runs.

.. image:: tuning.png

The tuning curves at ss_hot and ff_cold on the extracted core (tune). At ss_hot the band runs from
1253.5 MHz (code 255, VCTRL 0) to 1861.4 MHz (code 0, VCTRL 1.8 V), and at ff_cold from 1475.6 to
2054.8 MHz. Codes 127 and 128 overlap by 19.7 and 47.6 MHz. Code 128 alone covers 1426.4 to
1464.7 MHz at ss_hot and 1640.9 to 1710.5 MHz at ff_cold, so the code has to move to reach
1575.42 MHz at those corners.

.. image:: phase_noise.png

The phase-noise terms at 1 MHz offset at tt (pn, code 123, LO 1577.7 MHz, extracted core, a
``signoff sim`` run after the VDDC sensitivity was taken with VB held). The tank's own noise
through the LTI expression (-115.1 dBc/Hz) and VDDC's noise through df/dVDDC (-115.9) lead, the
pair's gate noise (-120.0) and the varactor ladder's tap (-123.8) follow, and the sum is
-111.4 dBc/Hz. The same runs give -108.5 dBc/Hz at ss_hot, -108.8 at ss_cold, -115.5 at ff_cold
and -114.8 at ff_hot, so the limit of -108 dBc/Hz is met with 0.5 dB to spare at ss_hot. About 80 %
of VDDC's noise at 1 MHz comes from the LDO's input pair (M35, M36) and from the IBIAS mirror that
feeds its tail (M3, M9), from the noise contributions of the same run.

.. image:: wakeup.png

The whole macro waking at tt (top, extracted core, sequencer RTL in Icarus). EN_LDO rises 138.0 ns
after PD release, EN_CORE at 382.3 ns, AMP_OK at 419.9 ns with the tank at 0.413 V of its final
0.465 V, and LO_READY at 565.5 ns with VDDC at 1.8005 V and VB at 0.7688 V. VDDC dips to 1.673 V as
the tank starts, the dip that the project row wake_vddc_low lists.

.. image:: moolo_core_layout.png

The drawn core, 42,272 um2 (layout/plot_layout.py from the GDS of ``make layout``).

.. image:: moolo_lobuf_layout.png

The drawn LO buffers, 19,283 um2 (signoff run of signoff/moolo_lobuf.toml at b0a6678), with I on the left and Q on the right, each the mirror image of
the other (layout/moolo_lobuf.tcl). They pass DRC and LVS, but they are not for use in the macro
until they are redrawn, and the macro simulates them as their schematic (see ``signoff/pending``). Their
wiring costs 0.48 mA more than the schematic at tt, and their outputs rise slower than they fall,
so they also miss the duty row at the slow corner: in their own block bench, from latch-like
quadrature sources, each output's duty is 54.82 to 54.85 % at ss_cold (VDDC 1.746 V) and 51.56 % at
tt, against 50 +- 2 %, where the schematic gives 51.37 % at ss_cold with VDDC at 1.8 V
(``signoff sim`` of signoff/moolo_lobuf.toml on the extracted buffers and of the schematic's lobuf
bench, nominal, at b0a6678).

Quadrature over mismatch
------------------------

quad prints, besides the specification's figure (each output's rising edge against LO_IP's), the
I/Q error of the pairs (the fundamental of LO_QP - LO_QN against that of LO_IP - LO_IN, less 90
degrees, ``iq_err_deg``) and the skew within each pair (``skew_i_deg``, ``skew_q_deg``, the
fundamental of LO_IN against LO_IP's, less 180 degrees). With ``--at split=1`` it also writes the
latch outputs and splits each step into the latches' share and the buffers'. The table gives the
worst of the 30 samples at each corner (quad in the signoff run of ``.ci/run`` at b0a6678, drawn
core, buffers as their schematic). The per-output figure misses 3 degrees at ss_cold only.

==================================  =======  =======  =======  =======  =======
Figure (worst of 30, degrees)       tt       ss_cold  ss_hot   ff_cold  ff_hot
==================================  =======  =======  =======  =======  =======
Each output against LO_IP           2.41     3.13     2.89     1.89     2.07
I/Q error of the pairs              1.90     2.86     1.99     1.56     1.37
Skew within the I pair              2.20     3.43     2.66     1.72     1.22
Skew within the Q pair              1.38     2.28     1.79     1.07     0.91
==================================  =======  =======  =======  =======  =======

quad_ldo runs the same measurement with VDDC and NBIAS from the LDO, the enable shifters and the
detector in place and IBIAS from the generator, so the rail's own spread over mismatch is in the
duty. VDDC is the IBIAS copy times the LDO's resistor, and its two mirrors spread it from 1.675 to
1.897 V (sigma 63 mV) over the 30 samples at ss_hot, against which the duty falls 4.3 % per volt.
The highest duty there is 51.81 % against 52 %, the lowest 49.93 %, and the worst output's phase
3.44 deg (quad_ldo in the signoff run of ``.ci/run`` at b0a6678). quad_ldo holds the bank code that the search finds at ss_hot (76) and fails a
run whose LO is more than 1 % from 1575.42 MHz, so it serves that corner only.

Start-up and current
--------------------

The thesis gives the start-up condition gm·ω0·Qp·M > 1. At ss_hot the pair has about 19.9 mS a
side at the bias block's VB of 0.74 V (a DC sweep of one 100 um finger at ss_hot), and the tank
runs at 2.91 GHz at code 128 (tune, ss_hot), so Qp = 4.40 and ω0·M = 22.9 ohm: the ratio is 2.0. At code 255
(2.53 GHz) it falls to about 1.6. The gm is from ``signoff sim`` of a development deck, not a
sign-off bench, and the figures are the first cut's, on the core's schematic; the hand calculation
has not been redone on the drawn core, where code 128 runs at 2.83 GHz at ss_hot (tune). In simulation the core starts at every corner and code, but the
margin in VB is small: lowering VB by 20 to 30 mV with a narrower replica device left the tank
silent after 220 ns at tt (start bench). The stack
cannot be brought to the plan's 3.6 mA, because the oscillation draws 4.4 to 5.2 mA at tt whatever
VB is once it runs, and does not run below that.

Real-number model
-----------------

``rtl/moolo_lo_model.sv`` gives the LO as half the tank's frequency, with the transformer's primary
against a fixed capacitance, the bank's units times the code (a bit that is off leaves its units in
series with their plates' parasitic) and the varactor's tanh curve in VCTRL. VDDC follows VIN
through the LDO's line regulation and a first-order path fitted to its rejection at 1 MHz, and
pushes the LO through df/dVDDC with VB held by its filter. The tank amplitude grows on a logistic
curve after EN_CORE, AMP_OK rises after the simulated EN_CORE-to-AMP_OK time, the LDO starts in its
simulated time, and every output is zero in power-down. Its defaults are the tt fit.

The bench ``model`` fits the parameters at each corner from ngspice runs of the blocks, with the
divider loaded by both LO buffers and their mixer gates: the kicked tank at codes 0, 64, 192 and 255
at VCTRL 0.9 V, a VCTRL sweep at code 64, VDDC steps, the LDO over VIN 3.0, 3.3 and 3.6 V with its
rejection and start, and EN_CORE starts at codes 64 and 192. It then runs the model in Icarus with
those parameters. The transistors at code 128 and VCTRL 0.9 V, on the LDO from VIN, are simulated in
the same bench only as the reference for model_match. Figures of ``signoff sim`` runs of the model
bench, with the circuits of this landing:

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_hot   ss_cold  ff_hot   ff_cold
=================================  =======  =======  =======  =======  =======
model LO at code 128 (MHz)         1550.8   1444.2   1460.7   1653.1   1660.9
transistor LO at code 128 (MHz)    1550.7   1441.2   1460.2   1651.9   1661.6
model error (%)                    0.010    0.212    0.040    0.076    0.039
spur from 20 mV at 1 MHz (dBc)     -26.9    -24.9    -28.0    -32.6    -36.0
df/dVDDC, VB held (MHz/V)          107.7    97.6     100.8    56.8     53.2
LDO rejection at 1 MHz (dB)        -27.7    -24.7    -28.0    -27.8    -30.7
LDO start (ns)                     154.5    202.5    200.0    107.5    110.0
EN_CORE to AMP_OK (ns)             35.1     59.1     57.6     25.1     24.1
CPU time (s)                       108      100      104      110      121
=================================  =======  =======  =======  =======  =======

The ripple spur misses the stretch goal of -45 dBc at every corner, because the LDO rejects only
25 to 31 dB at 1 MHz and the rail alone pushes the LO by 53 to 108 MHz/V.

Sequencer
---------

moolo_seq runs on REFCLK from VDDL. PD is an asynchronous clear of every flop, and its release and
AMP_OK each pass a two-flop synchroniser. The enables are registered and decoded from the next
state, so they never glitch.

============  ===================================  ======================================
State         Enables                              Leaves
============  ===================================  ======================================
OFF           none                                 two cycles after PD falls
LDO_START     EN_LDO, REF_FAST for 3 cycles        after 4 cycles
CORE_START    EN_LDO, EN_CORE, VB_FAST             when the synchronised AMP_OK is high
READY         EN_LDO, EN_CORE, VB_FAST for 7       on PD only
              cycles, LO_READY with AMP_OK
============  ===================================  ======================================

Any other state code goes to OFF on the next edge. LO_READY is the READY state and the synchronised
AMP_OK together, so a lost flag drops LO_READY within two REFCLK edges while the core stays on.

Three checks cover the logic, all in Icarus:

- ``seq_reset`` holds PD high from unknown flops with REFCLK stopped and requires every output known,
  then starts from 64 random flop states with PD low and counts unsafe starts (rows
  sequencer_reset and sequencer_random_start).
- ``seq_bench`` runs the sequencer around the LO model at its typical parameters: a cold wake, PD
  pulses at every state and count and at random REFCLK phases (fixed seed), AMP_OK that never comes
  and AMP_OK lost while READY, and REFCLK stopped under PD. It checks the enables' order and counts
  against a reference sequence at every edge, that LO_READY rises only after AMP_OK with the model's
  LO within 2 % of 1575.42 MHz and within the wake-up limit, and that PD drops every enable at once.
  It prints its failed checks as ``failures`` (row sequencer_bench).
- ``flow`` runs the kit's stock ORFS flow on sky130hd at 16.368 MHz with a 5 % derate, repaired and
  timed at a slow corner (ss, -40 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V). The cold libraries
  are the slower and the faster of each pair in the kit. It prints the routing, antenna and DRC
  violations and the worst setup and hold slack at each corner. The flow's own LVS step is not used,
  because it fails as installed, so the hardened sequencer has no LVS.

In a ``signoff sim`` run of ``flow`` (design as at commit fd70698) the routed sequencer had no
violation, setup slack 3.70 ns slow and 4.55 ns fast, and hold slack 0.64 ns slow and 0.15 ns fast,
in 64 CPU-seconds. Synthesis merges the EN_LDO and EN_CORE registers with the state bits that hold the
same values, so the netlist has 12 flip-flops.
