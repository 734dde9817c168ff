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

Nothing is signed off. The last `.ci/run` (commit a3e1c37) ended SIGNOFF FAIL on two items that
were then mended or listed (top's operating point at ss_cold, and core_tuning_top, whose bench
needs undrawn cells); every other failing row stands in `signoff/pending` with its reason. The core (pair, CML latches, MIM bank, varactors and their
ladder) is drawn by `layout/moolo_core.tcl`; it matches its schematic in LVS and the kit's KLayout
deck finds nothing in it, while Magic's rules mark the kit varactors' gates (a tool row in
`signoff/pending`). Every bench of `signoff/moolo.toml` simulates the extracted core (capacitance
only, parallel devices merged); the other blocks are schematics. The whole macro wakes under its
own sequencer, raises LO_READY and runs at 1554.4 MHz at code 128 at tt. `doc/datasheet.rst` has
the ports and the figures, `doc/design_review.rst` the review findings, `doc/failures.rst` what
failed and why, `doc/crossings.rst` the crossings.

![moolo_core layout](doc/moolo_core_layout.png)

The drawn core, 42,272 um2, from `build/layout/moolo_core.gds` by `layout/plot_layout.py`.

Every figure below is from the `signoff run` of `.ci/run` on a clean clone of commit a3e1c37, on the
extracted core unless the row says otherwise.

| Row | Limit | Value | Met | Run |
|---|---|---|---|---|
| function_tt | 1543.9 to 1606.9 MHz at tt | 1554.4 MHz | yes | top, tt |
| function_ready | at most 1000 ns | 566 to 627 ns | yes | top, four corners (see below) |
| function_swing | at least 90 % | 105.1 to 106.2 % | yes | top, four corners (see below) |
| active_current | at most 7 mA at tt | 6.97 mA | yes | top, tt |
| device_stress | at most 100 % | 96.5 to 97.2 % | yes | top, four corners (see below) |
| tune_low | at most 1.50 GHz | 1.249 to 1.478 GHz | yes | tune, five corners |
| tune_high | at least 1.65 GHz | 1.861 to 2.055 GHz | yes | tune, five corners |
| tune_overlap | at least 0 MHz | 19.7 to 47.6 MHz | yes | tune, five corners |
| device_stress_core | at most 100 % | 96.5 to 99.8 % | yes | tune, five corners |
| core_tuning_top | at least 1650 MHz, core alone | 1876.8 to 2070.6 MHz | listed | core_tune, three corners, `signoff sim signoff/moolo_core.toml` of this design |
| phase_noise | at most -108 dBc/Hz | -115.6 to -109.7 dBc/Hz | yes | pn, five corners |
| phase_noise_stretch | at most -114 dBc/Hz (stretch) | met at ff_cold and ff_hot | no | pn, five corners |
| quad_phase | at most 3 deg | 0.050 to 0.077 deg | yes | quad, five corners |
| duty_low, duty_high | 48 to 52 % | 48.19 to 51.32 % | yes | quad, five corners |
| quad_phase_mismatch | at most 3 deg, 30 samples at every corner | 3.96 deg worst (ss_hot) | no | quad, 150 samples |
| duty_low_mismatch | at least 48 %, 30 samples at every corner | 47.56 % lowest (ff_cold) | no | quad, 150 samples |
| duty_high_mismatch | at most 52 %, 30 samples at every corner | 51.98 % highest (ss_hot) | yes | quad, 150 samples |
| pushing | at most 500 kHz | 11.9 to 47.7 kHz | yes | push, five corners |
| wake_up | at most 1000 ns | 639 to 698 ns | yes | wake, four corners |
| power_down_current | at most 2 uA at 85 C | 0.22 to 0.90 nA | yes | pd, five corners at 85 C |
| ldo_phase_margin | at least 45 deg, 0 and 7 mA | 51.6 to 83.6 deg | yes | ldo_ac, five corners |
| ldo_gain_margin | at least 10 dB, 0 and 7 mA | 15.2 to 36.0 dB | yes | ldo_ac, five corners |
| oscillator_start | at most 150 ns | 20.4 to 51.2 ns | yes | start, five corners |
| sequencer_reset | no unknown output | 0 | yes | seq_reset (Icarus) |
| model_match, ripple_spur_stretch, sequencer_bench | | not built | no | |
| flow_violations and the four slack rows | | not built | no | |

In that run top's operating point at ss_cold fell back to source stepping and stopped on the
varactor model's cosh overflow, so top's rows have four corners there. The top deck now seeds the
LDO's power-down nodes as wake does, and at ss_cold its operating point then converges directly;
that `signoff sim` run of top at ss_cold gives 565.5 ns to LO_READY, 107.5 % swing and 96.5 %
device stress. core_tuning_top is met on the
extracted core but listed, because its bench also needs the bias block and the transformers, which
are not drawn.

quad, pn and push search their own bank code for the LO nearest 1575.42 MHz and measure there: quad
ran at 1576.5 to 1581.6 MHz, pn at 1570.9 to 1577.7 MHz and push at 1570.1 to 1577.2 MHz. The
quadrature over mismatch and the duty over mismatch at ff_cold miss their limits after three
recorded attempts and stand in `signoff/pending`.

Rows of the project's own configurations:

| Row | Limit | Value | Met | Run |
|---|---|---|---|---|
| in_phase_share | at most 1 % | 0.137 to 0.170 % | yes | start, five corners |
| buffer_quadrature | at most 3 deg | at most 0.040 deg | yes | lobuf, five corners |
| sequencer_random_start | no unsafe start of 64 | 0 | yes | seq_reset (Icarus) |
| wake_ldo_in_slot | at most 244 ns | 111 to 197 ns | yes | wake, four corners |
| wake_vddc_low | at least 1.71 V | 1.621 to 1.723 V | no | wake, four corners |
| wake_vddc_high | at most 1.89 V | 1.809 to 1.826 V | yes | wake, four corners |
| wake_lo_at_ready | at most 1 MHz | 0.11 to 0.81 MHz | yes | wake, four corners |
| amp_ok_share | at least 70 % | 86.3 to 92.2 % | yes | wake, four corners |
| wake_stress | at most 100 % | 97.8 to 99.5 % | yes | wake, four corners |
| varactor_rating | at most 100 % | 90.3 to 91.9 % | yes | tune, five corners |
| ldo_core_phase_margin | at least 45 deg | 77.7 to 113.8 deg | yes | ldo_ac, five corners |
| ldo_core_gain_margin | at least 10 dB | 18.2 to 22.2 dB | yes | ldo_ac, five corners |

`.ci/run` on this machine's 8 cores with an empty HOME passed its 190 tests in a few minutes after the build, and the sign-off of signoff/moolo.toml then ran for more than 75 minutes, most of it the five wake runs (30 to 45 CPU-minutes each, which the scheduler started after quad's 155 runs), far over the 30 minutes that the issue asked for. Each bench prints its own ngspice time (elapsed_s or cpu_s). At the time of writing the wake run at ff_cold had not finished, so the wake rows give four corners (tt, ss_cold, ss_hot, ff_hot).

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
