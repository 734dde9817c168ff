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
filter shorted for 3 REFCLK cycles, enables the core after 4 cycles with the VB filter shorted for
2 cycles, and raises LO_READY once the synchronised amplitude flag is high. At tt the LO is ready
566 ns after PD falls.

The pair's gate bias VB comes from a replica of one side of the stack in series (load resistors,
an lvt latch device and a pair finger), so the pair's drain sits near its gate voltage at every
corner and the oscillation sets its own current. The core's receivers of VDDL signals are 5 V
devices, because VDDL reaches 1.95 V, the 1.8 V devices' rating.

Figures
-------

Runs: the ``signoff run`` of ``.ci/run`` on a clean clone of the commit that adds this sheet, which
ran each bench at each corner and 30 fixed-seed mismatch samples of quad at tt. The ss_hot top run
gives no figure there (see below); its 627 ns and 106 % are from the same run's post log.

==========================================  ====================  ===================  ==========
Figure                                      Value                 Limit                Source
==========================================  ====================  ===================  ==========
LO at code 128, VCTRL 0.9 V, tt (top)       1555.0 MHz            1543.9 to 1606.9     schematic
PD release to LO_READY (top)                566 to 627 ns         at most 1000 ns      schematic
least LO swing over VDDC (top)              105.3 to 108.0 %      at least 90 %        schematic
VIN current at tt, LO running (top)         6.87 mA               at most 7 mA         schematic
device stress, power-down to LO (top)       96.9 to 101.3 %       at most 100 %        schematic
lowest LO, code 255 (tune)                  1.247 to 1.490 GHz    at most 1.50 GHz     schematic
highest LO, code 0 (tune)                   1.846 to 2.045 GHz    at least 1.65 GHz    schematic
codes 127 and 128 overlap (tune)            27.6 to 67.2 MHz      at least 0           schematic
device stress in the core (tune)            95.6 to 96.8 %        at most 100 %        schematic
Kvco at VCTRL 0.3, 0.9, 1.5 V (tune)        3.5 to 57 MHz/V       plan: 20 to 60       schematic
enable to 90 % amplitude (start)            37 to 102 ns          at most 150 ns       schematic
in-phase share of the tank (start)          0.05 %                at most 1 %          schematic
quadrature error (quad)                     0.003 to 0.021 deg    at most 3 deg        schematic
duty (quad)                                 49.5 to 51.1 %        48 to 52 %           schematic
quadrature error, 30 samples at tt (quad)   0.46 to 3.72 deg      at most 3 deg        schematic
duty, 30 samples at tt (quad)               49.86 to 51.22 %      48 to 52 %           schematic
==========================================  ====================  ===================  ==========

The device stress at ff_hot (101.3 %), the ss_hot top run, whose VDDC and VB at LO_READY are more
than 1 % from their settled values, and the quadrature error over mismatch miss their limits and
stand in ``signoff/pending``. Outside sign-off, the same 30 samples at ss_cold gave 7.49 deg and a
52.27 % duty. Phase noise, pushing, wake-up, power-down current and the LDO's loop margins
have no sign-off bench yet.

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
