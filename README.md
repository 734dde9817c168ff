# moolo

moolo is a quadrature LO hard macro for a GPS L1 receiver on SKY130: an Armstrong VCO at
3.15 GHz with a stacked CML divide-by-two giving I and Q at 1575.42 MHz, an LDO on the 5 V
devices, CML-to-CMOS buffers, a peak detector and a small SystemVerilog sequencer.

```
 VIN ──> moolo_lvlshift ──> moolo_ldo ──VDDC──┬─> moolo_bias ──VB──> moolo_xfmr x2 (cross-coupled)
 IBIAS ─────────────────────┘                  ├─> moolo_core (pair, bank, varactors, two CML latches)
 REFCLK, PD ──> moolo_seq (EN_LDO, REF_FAST,   ├─> moolo_lobuf x2 ──> LO_IP/IN, LO_QP/QN
                EN_CORE, VB_FAST, LO_READY) <──┴── moolo_detect (AMP_OK)
```

## Status and results

Nothing is signed off: `signoff run` ends SIGNOFF OPEN, and every row that fails stands in
`signoff/pending` with its reason. The whole macro wakes from power-down under its own
sequencer, raises LO_READY and runs at 1555 MHz at tt (`function_tt`). The core oscillates and
divides from the bias block's settled VB at codes 0, 127, 128 and 255 at every corner. Nothing is
drawn yet, so every figure is from the schematic. `doc/datasheet.rst` has the ports and the
figures, `doc/design_review.rst` the review findings, `doc/failures.rst` what failed and why.

| Row | Limit | Value | Met | Run |
|---|---|---|---|---|
| function_tt | 1543.9 to 1606.9 MHz at tt | 1555.0 MHz | yes | top, tt |
| function_ready | at most 1000 ns | 566 to 627 ns; not measured at ss_hot | no | top, five corners |
| function_swing | at least 90 % | 105.3 to 108.0 %; not measured at ss_hot | no | top, five corners |
| active_current | at most 7 mA at tt | 6.87 mA | yes | top, tt |
| device_stress | at most 100 % | 96.9 to 101.3 % (101.3 % at ff_hot) | no | top, five corners |
| tune_low | at most 1.50 GHz | 1.247 to 1.490 GHz | yes | tune, five corners |
| tune_high | at least 1.65 GHz | 1.846 to 2.045 GHz | yes | tune, five corners |
| tune_overlap | at least 0 MHz | 27.6 to 67.2 MHz | yes | tune, five corners |
| device_stress_core | at most 100 % | 95.6 to 96.8 % | yes | tune, five corners |
| oscillator_start | at most 150 ns | 37 to 102 ns | yes | start, five corners |
| in_phase_share (project row) | at most 1 % | 0.05 % | yes | start, five corners |
| quad_phase | at most 3 deg | 0.003 to 0.021 deg | yes | quad, five corners |
| duty_low, duty_high | 48 to 52 % | 49.5 to 51.1 % | yes | quad, five corners |
| quad_phase_mismatch | at most 3 deg, 30 samples at tt | 0.46 to 3.72 deg | no | quad, 30 samples at tt |
| duty_low_mismatch | at least 48 %, 30 samples at tt | 49.86 % lowest | yes | quad, 30 samples at tt |
| duty_high_mismatch | at most 52 %, 30 samples at tt | 51.22 % highest | yes | quad, 30 samples at tt |

The figures are from the `signoff run` of `.ci/run` on a clean clone of this commit's design
(SIGNOFF OPEN, 13 of 31 items passed). The same 30 mismatch samples run outside sign-off at the
other corners are worse: 7.49 deg and a 52.27 % duty at ss_cold (listed in `signoff/pending`). The rows of
phase noise, pushing, wake-up, power-down current, the LDO's loop margins, the model and the
sequencer's bench, reset test and flow have no bench yet.

## Commands

- `make typical` runs the whole macro at typical (`signoff sim signoff/moolo.toml top --corner tt`)
  and prints its figures, about 3 CPU-minutes.
- `make test` builds every netlist and the sequencer from source and passes the tests.
- `make saves` renews `benches/common/top_saves.spice`, the nets that top saves for its stress
  check, after a block gains a net; a test fails while it is stale.

`signoff` is a tool the project needs (`signoff run signoff/moolo.toml`). Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

Needs: ngspice, xschem, Icarus Verilog, python3 with numpy, scipy and pytest, the SKY130 kit in
`$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python packages and runs both.
