moolo datasheet
===============

moolo is a quadrature LO for GPS L1 on SKY130. A transformer-feedback (Armstrong) VCO near
3.15 GHz drives a CML divide-by-two stacked on its drain current, and buffers give rail-to-rail
I and Q at 1575.42 MHz. An LDO on the 5 V devices makes the 1.8 V core rail from the 3.0 to 3.6 V
supply, and a sequencer on the 16.368 MHz reference wakes the blocks in order and raises LO_READY.

Every figure below is from transistor-level schematics with estimated wire loads; nothing is drawn
or extracted yet. Each names the run that made it.

Ports
-----

======================  =========  ==============  ==============================================
Port                    Direction  Level           Notes
======================  =========  ==============  ==============================================
VIN                     supply     3.0 to 3.6 V    shared with the chip's logic
VDDL                    supply     1.6 to 1.95 V   logic supply of the sequencer; PD must be high
                                                   while it ramps
VSS                     ground
IBIAS                   input      10 uA in        off in power-down; the pin then rests at the
                                                   generator's compliance (2.7 to 3.5 V)
REFCLK                  input      VDDL CMOS       16.368 MHz while PD is low
PD                      input      VDDL CMOS       high powers every analog block down
CODE[7:0]               input      VDDL CMOS       a 1 adds that bit's bank capacitance
VCTRL                   input      0 to 1.8 V      varactor control
LO_IP, LO_IN,           output     0 to VDDC       each drives one 10/0.15 um nfet gate and 15 fF
LO_QP, LO_QN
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
corner and the oscillation sets its own current. VB is pulled to 0 V through a weak device when the
core is disabled, so the core's current falls over about 100 ns and the LDO is never left with a
sudden load release. The amplitude detector compares the peak of the gates with a replica at zero
amplitude; while EN_CORE is low its hold node and comparator are cleared and its followers lose
their drain supply, so a PD pulse from steady state restarts it cleanly. Every receiver of a VDDL
signal is a 5 V device, because VDDL reaches 1.95 V, the 1.8 V devices' rating, and every 5 V nfet
that sits fully on is at least 2 um long, so the kit's noise model stays positive in .noise.

In power-down the LDO disconnects the IBIAS input, and the pin rests at the generator's compliance.
The whole macro then draws well under a nanoampere from VIN and IBIAS together.

Figures
-------

Runs: the ``signoff run`` of ``.ci/run`` on a clean clone of commit 577e895, whose design and
benches the commit that brings this sheet keeps; it ran each bench at each corner and 30
fixed-seed mismatch samples of quad at tt. Phase noise
is an estimate from .noise at the operating point and the LTI expression, as ngspice has no
periodic noise analysis.

==========================================  ====================  ===================  ==========
Figure                                      Value                 Limit                Source
==========================================  ====================  ===================  ==========
LO at code 128, VCTRL 0.9 V, tt (top)       1555.7 MHz            1543.9 to 1606.9     schematic
PD release to LO_READY (top)                566 to 627 ns         at most 1000 ns      schematic
least LO swing over VDDC (top)              105.3 to 107.9 %      at least 90 %        schematic
VIN current at tt, LO running (top)         6.90 mA               at most 7 mA         schematic
device stress, power-down to LO (top)       96.6 to 97.9 %        at most 100 %        schematic
lowest LO, code 255 (tune)                  1.247 to 1.490 GHz    at most 1.50 GHz     schematic
highest LO, code 0 (tune)                   1.846 to 2.044 GHz    at least 1.65 GHz    schematic
codes 127 and 128 overlap (tune)            27.6 to 67.3 MHz      at least 0           schematic
device stress in the core (tune)            95.6 to 96.8 %        at most 100 %        schematic
varactor gate to well (tune)                90.8 to 95.2 %        at most 100 %        schematic
phase noise at 1 MHz (pn)                   -114.6 to -109.4      at most -108 dBc/Hz  schematic
                                            dBc/Hz                (stretch -114)
df/dVB at the LO (pn)                       -430 to +49 MHz/V                          schematic
df/dVDDC at the LO (pn)                     -38 to +12 MHz/V      plan: 30 MHz/V       schematic
enable to 90 % amplitude (start)            39 to 107 ns          at most 150 ns       schematic
in-phase share of the tank (start)          0.052 to 0.055 %      at most 1 %          schematic
quadrature error (quad)                     0.003 to 0.020 deg    at most 3 deg        schematic
duty (quad)                                 49.5 to 51.1 %        48 to 52 %           schematic
quadrature error, 30 samples at tt (quad)   0.37 to 3.10 deg      at most 3 deg        schematic
duty, 30 samples at tt (quad)               49.63 to 51.55 %      48 to 52 %           schematic
pushing, VIN 3.0 to 3.6 V (push)            3.8 to 45.7 kHz             at most 500 kHz      schematic
PD release to LO_READY, worst phase (wake)  651 to 701 ns         at most 1000 ns      schematic
VDDC lowest after EN_CORE (wake)            1.658 to 1.736 V      project: 1.71 V      schematic
LO after LO_READY against steady (wake)     0.07 to 2.06 MHz      project: 1 MHz       schematic
amplitude when AMP_OK rises (wake)          85.9 to 94.5 %        project: 70 %        schematic
device stress through a PD pulse (wake)     97.1 to 99.4 %        at most 100 %        schematic
power-down current, VIN and IBIAS (pd)      0.22 to 0.63 nA       at most 2 uA         schematic
LDO phase margin, 0 and 7 mA (ldo_ac)       51.6 to 83.6 deg      at least 45 deg      schematic
LDO gain margin, 0 and 7 mA (ldo_ac)        15.2 to 36.0 dB       at least 10 dB       schematic
LDO phase margin, core as load (ldo_ac)     76.8 to 112.0 deg     project: 45 deg      schematic
==========================================  ====================  ===================  ==========

The wake figure is the sequencer's PD latency at the worst REFCLK phase (3 cycles, Icarus), LDO_START
(4 cycles, or the LDO's own start if longer), EN_CORE to AMP_OK on transistors and the AMP_OK
latency at the worst phase (3 cycles), the worse of a cold start and a restart after a 30 ns PD
pulse. The quadrature error over mismatch, VDDC's dip after EN_CORE and the LO's drift after
LO_READY at ss_cold miss their limits and stand in ``signoff/pending``. The model, the sequencer's
self-checking bench and its flow are not built yet.

Start-up and current
--------------------

The thesis gives the start-up condition gm·ω0·Qp·M > 1. At ss_hot the pair has about 19.9 mS a
side at the bias block's VB of 0.74 V (a DC sweep of one 100 um finger at ss_hot), and the tank
runs at 2.91 GHz at code 128 (tune, ss_hot), so Qp = 4.40 and ω0·M = 22.9 ohm: the ratio is 2.0. At code 255
(2.53 GHz) it falls to about 1.6. The gm is from ``signoff sim`` of a development deck, not a
sign-off bench. In simulation the core starts at every corner and code, but the
margin in VB is small: lowering VB by 20 to 30 mV with a narrower replica device left the tank
silent after 220 ns at tt (start bench). The stack
cannot be brought to the plan's 3.6 mA, because the oscillation draws 4.4 to 5.2 mA at tt whatever
VB is once it runs, and does not run below that.
