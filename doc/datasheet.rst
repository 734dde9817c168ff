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
IBIAS                   input      10 uA in        off in power-down; the pin then rests at the
                                                   generator's compliance (2.7 to 3.5 V)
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

In power-down the LDO disconnects the IBIAS input, and the pin rests at the generator's compliance.
The whole macro then draws well under a nanoampere from VIN and IBIAS together.

Figures
-------

Runs: the ``signoff run`` of ``.ci/run`` on a clean clone of commit a3e1c37, which ran each bench at
each corner and quad's 30 fixed-seed mismatch samples at every corner. "extracted" means the drawn
core's extraction (capacitance only) with every other block as its schematic. Phase noise is an
estimate from .noise at the operating point and the LTI expression, as ngspice has no periodic
noise analysis.

==========================================  ====================  ===================  ==========
Figure                                      Value                 Limit                Source
==========================================  ====================  ===================  ==========
LO at code 128, VCTRL 0.9 V, tt (top)       1554.4 MHz            1543.9 to 1606.9     extracted
PD release to LO_READY (top)                566 to 627 ns         at most 1000 ns      extracted
least LO swing over VDDC (top)              105.1 to 106.2 %      at least 90 %        extracted
VIN current at tt, LO running (top)         6.97 mA               at most 7 mA         extracted
device stress, power-down to LO (top)       96.5 to 97.2 %        at most 100 %        extracted
lowest LO, code 255 (tune)                  1.249 to 1.478 GHz    at most 1.50 GHz     extracted
highest LO, code 0 (tune)                   1.861 to 2.055 GHz    at least 1.65 GHz    extracted
codes 127 and 128 overlap (tune)            19.7 to 47.6 MHz      at least 0           extracted
device stress in the core (tune)            96.5 to 99.8 %        at most 100 %        extracted
varactor gate to well (tune)                90.3 to 91.9 %        at most 100 %        extracted
highest LO of the core alone (core_tune)    1877 to 2071 MHz      at least 1650 MHz    extracted
phase noise at 1 MHz (pn)                   -115.6 to -109.7      at most -108 dBc/Hz  extracted
                                            dBc/Hz                (stretch -114)
df/dVB at the LO (pn)                       -567 to -15 MHz/V                          extracted
enable to 90 % amplitude (start)            20.4 to 51.2 ns       at most 150 ns       extracted
in-phase share of the tank (start)          0.137 to 0.170 %      at most 1 %          extracted
quadrature error (quad)                     0.050 to 0.077 deg    at most 3 deg        extracted
duty (quad)                                 48.19 to 51.32 %      48 to 52 %           extracted
quadrature error, 150 samples (quad)        3.96 deg worst        at most 3 deg        extracted
duty, 150 samples (quad)                    47.56 to 51.98 %      48 to 52 %           extracted
pushing, VIN 3.0 to 3.6 V (push)            11.9 to 47.7 kHz      at most 500 kHz      extracted
PD release to LO_READY, worst phase (wake)  639 to 698 ns         at most 1000 ns      extracted
VDDC lowest after EN_CORE (wake)            1.621 to 1.723 V      project: 1.71 V      extracted
LO after LO_READY against steady (wake)     0.11 to 0.81 MHz      project: 1 MHz       extracted
amplitude when AMP_OK rises (wake)          86.3 to 92.2 %        project: 70 %        extracted
device stress through a PD pulse (wake)     97.8 to 99.5 %        at most 100 %        extracted
power-down current, VIN and IBIAS (pd)      0.22 to 0.90 nA       at most 2 uA         extracted
LDO phase margin, 0 and 7 mA (ldo_ac)       51.6 to 83.6 deg      at least 45 deg      schematic
LDO gain margin, 0 and 7 mA (ldo_ac)        15.2 to 36.0 dB       at least 10 dB       schematic
LDO phase margin, core as load (ldo_ac)     77.7 to 113.8 deg     project: 45 deg      extracted
==========================================  ====================  ===================  ==========

quad, pn and push each search the bank code whose LO is nearest 1575.42 MHz at their corner and
measure there (quad 1576.5 to 1581.6 MHz, pn 1570.9 to 1577.7 MHz, push 1570.1 to 1577.2 MHz). The
wake figure is the sequencer's PD latency at the worst REFCLK phase (3 cycles, Icarus), LDO_START
(4 cycles, or the LDO's own start if longer), EN_CORE to AMP_OK on transistors and the AMP_OK
latency at the worst phase (3 cycles), the worse of a cold start and a restart after a 30 ns PD
pulse. The quadrature error over mismatch, the duty over mismatch at ff_cold and VDDC's dip after
EN_CORE miss their limits and stand in ``signoff/pending``. The model, the sequencer's
self-checking bench and its flow are not built yet.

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
