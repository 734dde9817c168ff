# moolo

moolo is a quadrature LO hard macro for a GPS L1 receiver on SKY130: an Armstrong VCO at
3.15 GHz with a stacked CML divide-by-two giving I and Q at 1575.42 MHz, an LDO on the 5 V
devices, CML-to-CMOS buffers, a peak detector and a small SystemVerilog sequencer.

```
 VIN ──> moolo_lvlshift ──> moolo_ldo ──VDDC──┬─> moolo_bias ──VB──> moolo_xfmr x2 (cross-coupled)
 IBIAS ─────────────────────┘                  ├─> moolo_core (pair, bank, varactors, two CML latches)
 REFCLK, PD ──> moolo_seq (EN_LDO, REF_FAST,   ├─> moolo_lobuf (I and Q) ──> LO_IP/IN, LO_QP/QN
                EN_CORE, VB_FAST, LO_READY) <──┴── moolo_detect (AMP_OK)
```

## Status and results

Nothing is signed off: `signoff run` ends SIGNOFF OPEN, and every row that fails stands in
`signoff/pending` with its reason. Every transistor row of the specification now has its bench and
prints its figure at every corner. The whole macro wakes from power-down under its own sequencer,
raises LO_READY and runs at 1555.7 MHz at tt (`function_tt`). Nothing is drawn yet, so every figure
is from the schematic. `doc/datasheet.rst` has the ports and the figures, `doc/design_review.rst`
the review findings, `doc/failures.rst` what failed and why.

| Row | Limit | Value | Met | Run |
|---|---|---|---|---|
| function_tt | 1543.9 to 1606.9 MHz at tt | 1555.7 MHz | yes | top, tt |
| function_ready | at most 1000 ns | 566 to 627 ns | yes | top, five corners |
| function_swing | at least 90 % | 105.3 to 107.9 % | yes | top, five corners |
| active_current | at most 7 mA at tt | 6.90 mA | yes | top, tt |
| device_stress | at most 100 % | 96.6 to 97.9 % | yes | top, five corners |
| tune_low | at most 1.50 GHz | 1.247 to 1.490 GHz | yes | tune, five corners |
| tune_high | at least 1.65 GHz | 1.846 to 2.044 GHz | yes | tune, five corners |
| tune_overlap | at least 0 MHz | 27.6 to 67.3 MHz | yes | tune, five corners |
| device_stress_core | at most 100 % | 95.6 to 96.8 % | yes | tune, five corners |
| phase_noise | at most -108 dBc/Hz | -114.6 to -109.4 dBc/Hz | yes | pn, five corners |
| phase_noise_stretch | at most -114 dBc/Hz (stretch) | met only at ff_hot | no | pn, five corners |
| quad_phase | at most 3 deg | 0.003 to 0.020 deg | yes | quad, five corners |
| duty_low, duty_high | 48 to 52 % | 49.5 to 51.1 % | yes | quad, five corners |
| quad_phase_mismatch | at most 3 deg, 30 samples at tt | 0.37 to 3.10 deg | no | quad, 30 samples at tt |
| duty_low_mismatch | at least 48 %, 30 samples at tt | 49.63 % lowest | yes | quad, 30 samples at tt |
| duty_high_mismatch | at most 52 %, 30 samples at tt | 51.55 % highest | yes | quad, 30 samples at tt |
| pushing | at most 500 kHz | 3.8 to 45.7 kHz | yes | push, five corners |
| wake_up | at most 1000 ns | 651 to 701 ns | yes | wake, five corners |
| power_down_current | at most 2 uA at 85 C | 0.22 to 0.63 nA | yes | pd, five corners at 85 C |
| ldo_phase_margin | at least 45 deg, 0 and 7 mA | 51.6 to 83.6 deg | yes | ldo_ac, five corners |
| ldo_gain_margin | at least 10 dB, 0 and 7 mA | 15.2 to 36.0 dB | yes | ldo_ac, five corners |
| oscillator_start | at most 150 ns | 39 to 107 ns | yes | start, five corners |
| sequencer_reset | no unknown output | 0 | yes | seq_reset (Icarus) |
| model_match, ripple_spur_stretch, sequencer_bench | | not built | no | |
| flow_violations and the four slack rows | | not built | no | |

Rows of the project's own configuration:

| Row | Limit | Value | Met | Run |
|---|---|---|---|---|
| in_phase_share | at most 1 % | 0.052 to 0.055 % | yes | start, five corners |
| sequencer_random_start | no unsafe start of 64 | 0 | yes | seq_reset (Icarus) |
| wake_ldo_in_slot | at most 244 ns | 140 to 223 ns | yes | wake, five corners |
| wake_vddc_low | at least 1.71 V | 1.658 to 1.736 V | no | wake, five corners |
| wake_vddc_high | at most 1.89 V | 1.816 to 1.825 V | yes | wake, five corners |
| wake_lo_at_ready | at most 1 MHz | 0.07 to 2.06 MHz | no | wake, five corners |
| amp_ok_share | at least 70 % | 85.9 to 94.5 % | yes | wake, five corners |
| wake_stress | at most 100 % | 97.1 to 99.4 % | yes | wake, five corners |
| varactor_rating | at most 100 % | 90.8 to 95.2 % | yes | tune, five corners |
| ldo_core_phase_margin | at least 45 deg | 76.8 to 112.0 deg | yes | ldo_ac, five corners |
| ldo_core_gain_margin | at least 10 dB | 18.1 to 21.4 dB | yes | ldo_ac, five corners |

The figures are from the `signoff run` of `.ci/run` on a clean clone of commit 577e895, whose
design and benches this commit keeps (SIGNOFF OPEN, 31 of 41 items passed, 1415 s for the
sign-off on 8 cores). The two stretch rows are printed and gate nothing: phase noise misses -114 dBc/Hz at four corners, and the
ripple spur waits for the model. They are not on `signoff/pending`, because `signoff run` fails a
pending row under which nothing fails. Outside
sign-off, the same 30 mismatch samples of quad at ss_cold give 6.86 deg and a 52.38 % duty
(listed in `signoff/pending`).

## Commands

- `make typical` runs the whole macro at typical (`signoff sim signoff/moolo.toml top --corner tt`)
  and prints its figures, about 10 CPU-minutes.
- `make test` builds every netlist, the drawn core and the sequencer from source and passes the
  tests.
- `make layout` draws the core with Magic (`layout/moolo_core.tcl`) into `build/layout`, has
  `signoff extract` extract it, and merges its parallel fingers and bank units into
  `build/layout/moolo_core_sim.spice`, the netlist that the macro's benches simulate.
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges
  (`crossings/moolo_crossings.toml`, outside CI); `doc/crossings.rst` has the results.
- `make saves` renews `benches/common/top_saves.spice`, the nets that top saves for its stress
  check, after a block gains a net; a test fails while it is stale.

`signoff` is a tool the project needs (`signoff run signoff/moolo.toml` for the macro,
`signoff run signoff/moolo_core.toml` for the drawn core). Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

Needs: ngspice, xschem, Magic, Icarus Verilog, python3 with numpy, scipy and pytest, the SKY130 kit
in `$PDK_ROOT`, and `signoff` (which brings its own netgen and KLayout runs). `.ci/run` installs the
Python packages and runs both.
