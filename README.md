# ANNOLA

ANNOLA is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on SKY130. It is an inductively degenerated cascode whose input device M1 and cascode M2 are one dual-gate device of 120 stacks, each stack a 2.25 um finger of M1 and one of M2 that share an uncontacted diffusion. A constant-gm reference feeds a switched current mirror that biases the core and the output follower in one of two ranges, chosen by the static pin `low_power`. A source follower drives the mixer input. The circuit uses only the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with Lg (7.1 nH, off chip), Ls (1.1 nH) and Ld (5.5 nH) as lumped coil models. All four blocks, the core, the reference, the mirror and the follower, are drawn in Magic. The extraction holds capacitance only, so the top netlist carries the gate-resistance estimates of M1 (3.6 ohm) and the follower (19.5 ohm) computed from the drawing.

Its second variant, annola_wideband, covers the sub-GHz body-area bands from 0.40 to 0.96 GHz without coils. It is a current-reuse resistive shunt-feedback stage, an nfet M1w and a pfet M3w that share one current and both take the input, with a cascode on each side and RF from the output to the input. It has the same pins and modes, reuses the drawn reference and follower, and adds its own core and mirror, both drawn in Magic. The top netlist carries the gate-resistance estimates of M1w (1.43 ohm) and M3w (1.03 ohm) from the drawing. An off-chip 100 pF DC block replaces Lg.

The 2.4 GHz amplifier, annola:

```
                                     vdd
                                      |
                      Ld (Q 8) || shunt (part opened by low_power)
                                      |
 rf_in -- Lg (Q 15) -- pad -- Cin --+-- M1/M2 dual gate -- drain -- follower -- rf_out -- mixer input
                                    |     |         |                  |
                                   RB   cascode_bias Ls               sink
                                    |     |         |                  |
                              core_bias   |        vss          buffer_bias
                                    |     |                            |
              reference -- pbias --> switched mirror <-- low_power ----+
```

The wideband variant, annola_wideband:

```
                                               vdd
                                                |
                    +---- 5.9 pF ---- gate --- M3w   (gate biased from core_bias)
                    |                           |
                    |                          M4w   (gate on cascode_p)
                    |                           |
 rf_in -- 100 pF -- in ------------ RF ---------+-- stage -- 2 pF -- follower -- rf_out -- mixer input
                    |    (110 ohm of RF         |
                    |     shorted in low power) M2w   (gate on cascode_n)
                    |                           |
                    +------------- gate ------ M1w
                                                |
                                               vss

 reference -- pbias --> wideband mirror --> core_bias, cascode_p, cascode_n, follower_level, buffer_bias
                               ^
                           low_power
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, through the off-chip Lg (annola) or the off-chip 100 pF DC block (annola_wideband) |
| rf_out | output | follower output to the mixer input |
| low_power | input | static CMOS pin, low for normal mode and high for low-power mode |
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | |

## Results

### annola

The table gives the worst value of each row over the five corners of the specification, with 20 fixed-seed mismatch samples at tt where a row asks for them. The extracted column comes from `signoff run signoff/annola.toml` in the clean-clone CI run of commit 6854f8c, which simulates all four blocks from their Magic extractions (capacitance only), with the coils attached in the testbenches and the gate-resistance estimates in the top. The clean-clone CI run of commit 16c48bb gave the same value for every row. The schematic column comes from `signoff sim signoff/annola.toml ac noise power mode startup stability stability_out impedance function --schematic` at commit 6854f8c. The four block rows come from `signoff run signoff/<block>.toml` in the CI run of 6854f8c, with that block alone extracted. Gain is the voltage from half the source's open-circuit voltage to the mixer input.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| gain_normal | 13 dB min | 14.06 dB, ss_cold | 14.41 dB, ss_cold |
| nf_normal | 4.0 dB max | 3.64 dB, ss_hot | 3.58 dB, ss_hot |
| s11_normal | -10 dB max | -7.13 dB, ff_cold, missed | -10.91 dB, ss_hot |
| gain_lowpower | 9 dB min | 8.68 dB, ss_cold, missed | 9.98 dB, ss_cold |
| iip3_normal | -12 dBm min, on the model | not run | -6.43 dBm, ss_cold |
| bias_settle | 1 us max | 0.35 us, ss_hot | 0.37 us, ss_hot |
| power_normal | 12 mW max, tt | 10.81 mW | 10.81 mW |
| model_gain | 1 dB max, on the model | not run | 0.0095 dB, ss_hot |
| startup | 5 % max | 0.034 %, ss at 85 C | 0.033 %, ss at 85 C |
| stability | 1.0 min | 1.02, ff_hot | 1.02, ff_hot |
| function_typical | 13 dB min, tt | 15.05 dB | 14.55 dB |
| function_corners | 13 dB min | 14.56 dB, ss_cold | 14.33 dB, ss_cold |
| gain_normal_mismatch | 13 dB min | 14.42 dB, sample 18 | 14.34 dB, sample 8 |
| s11_normal_mismatch | -10 dB max | -7.47 dB, sample 17, missed | -11.09 dB, sample 5 |
| gain_lowpower_mismatch | 9 dB min | 10.33 dB, sample 11 | 10.44 dB, sample 5 |
| power_normal_mismatch | 12 mW max | 11.21 mW, sample 17 | 11.28 mW, sample 6 |
| s11_lowpower (stretch) | -7 dB max | -6.69 dB, ss_hot, missed | -8.28 dB, ss_hot |
| power_lowpower (stretch) | 3 mW max, tt | 3.82 mW, missed | 3.82 mW, missed |
| annola_core: nf_normal | 4.0 dB max | 3.64 dB, ss_hot | 3.73 dB, ss_hot |
| annola_bias: startup | 5 % max | 0.034 %, ss at 85 C | 0.033 %, ss at 85 C |
| annola_mirror: bias_settle | 1 us max | 0.35 us, ss_hot | 0.35 us, ss_hot |
| annola_buffer: gain_normal | 13 dB min | 14.06 dB, ss_cold | 14.09 dB, ss_cold |
| mode_current_ratio | 3.6 to 4.4 | 3.76, ff_cold | 3.89, ff_hot |
| startup_supply | 5 % max | 0.034 %, ss at 1.62 V, 85 C | 0.033 %, ss at 1.62 V, 85 C |
| startup_leg_off | 10 nA max | 0.003 nA, ff at 1.98 V, 85 C | 0.003 nA, ff at 1.98 V, 85 C |
| stability_out | 1.05 min, second port DC-coupled at rf_out, whose 50 ohm also carries the follower's bias current | 2.82, ff_cold | 2.84, ff_cold |
| drain_real_normal | 0 ohm min | 6.30 ohm, ss_hot | 3.61 ohm, ff_cold |
| drain_real_lowpower | 0 ohm min | 6.26 ohm, ss_hot | 4.09 ohm, ss_hot |
| cascode_real_normal | 0 ohm min | 14.88 ohm, ss_hot | 9.65 ohm, ss_hot |
| cascode_real_lowpower | 0 ohm min | 15.09 ohm, ss_hot | 9.78 ohm, ss_hot |
| gain_step | 1 to 5 dB | 5.29 dB, ss_cold, missed (from 2.19 dB) | 4.41 dB, ss_cold (from 2.30 dB) |
| gain_peak_normal | 2.40 to 2.48 GHz, tt | 2.71 GHz, missed | 2.41 GHz |
| power_normal_3sigma | 12 mW max, tt | 11.52 mW | 11.65 mW |

The rows above mode_current_ratio are the specification's, and the rest are the project's own. Sign-off is on the extracted column, where every row that has a figure is met except the stretch row power_lowpower. Lg, Ls, Ld, the tuning capacitor and the switched shunt were chosen on the extraction, so the schematic, which lacks the drawn core's capacitance at the input and at the drain, peaks at 2.71 GHz and misses s11_normal, gain_lowpower, gain_step and s11_lowpower at some corners. The worst NF, 3.58 dB at ss_hot, meets the 4.0 dB limit but not the 3.3 dB aimed at with the gate-resistance estimates in place, which stays open in `signoff/pending` (doc/design.rst, Gate resistance).

iip3_normal and model_gain are judged on the real-number SystemVerilog model (doc/model.rst), whose a1 and a3 the command bench `model` fits at each corner from a single-tone sweep of the extracted blocks. The schematic column does not run the model bench. A planted slip in the buffer's bias diode takes the model's IIP3 to -12.11 dBm at ff_cold and fails iip3_normal (doc/design.rst, Sign-off). The open items are listed in `signoff/pending`. The datasheet, doc/datasheet.rst, gives every row with its least, typical and greatest value over the corners and mismatch samples, and the main curves. The design is described in doc/design.rst.

### annola_wideband

The variant's rows are the project's own, from the plan's budget table, and are judged over 0.40 to 0.96 GHz at the same five corners, with the same 20 fixed-seed mismatch samples at tt. The table comes from `signoff run signoff/annola_wideband.toml` in the clean-clone CI run of commit 16c48bb, which simulates all four of the variant's blocks from their extractions, with the DC block and pad attached and the gate-resistance estimates in the top. iip3_normal and model_gain are judged on the real-number model, whose parameter set for each carrier the command bench `model` fits at each corner from single-tone sweeps of the extracted blocks at 0.915 and 0.403 GHz.

| Row | Limit | Worst |
|---|---|---|
| gain_normal | 13 dB min | 18.39 dB, ss_cold |
| nf_normal | 4.0 dB max | 4.93 dB, ss_hot, missed (4.19 dB at ff_hot, 3.99 dB at tt) |
| s11_normal | -10 dB max | -12.30 dB, ss_cold |
| gain_lowpower | 9 dB min | 13.87 dB, ss_cold |
| s11_lowpower | -7 dB max | -7.19 dB, ss_cold |
| gain_step | 1 to 5 dB | 4.53 dB, ss_cold (from 2.50 dB) |
| input_cap_normal | 2.2 pF max, at 0.96 GHz | 0.40 pF, ss_cold |
| input_cap_lowpower | 2.2 pF max, at 0.96 GHz | 0.77 pF, ss_cold |
| iip3_normal | -10 dBm min, model at 0.915 GHz | -10.69 dBm, ss_cold, missed (-9.04 dBm at ss_hot, -7.22 dBm at tt) |
| model_gain | 1.0 dB max, at 0.403 and 0.915 GHz | 0.050 dB, ss_cold |
| bias_settle | 1 us max | 0.25 us, ss_hot |
| power_normal | 6 mW max, tt | 5.40 mW |
| power_lowpower | 3 mW max, tt | 2.99 mW |
| stability_out | 1.05 min, 0.01 to 10 GHz, second port DC-coupled at rf_out, whose 50 ohm also carries the follower's bias current | 2.99, ff_cold |
| phase_margin | 45 degrees min, rf_in open | 50.8 degrees, ss_hot |
| startup | 5 % max | 0.017 %, tt at 1.62 V, 85 C |
| function_typical | 13 dB min, tt | 19.03 dB |
| function_corners | 13 dB min | 18.40 dB, ss_cold |
| gain_normal_mismatch | 13 dB min | 18.64 dB, sample 16 |
| s11_normal_mismatch | -10 dB max | -16.26 dB, sample 5 |
| power_normal_mismatch | 6 mW max | 5.69 mW, sample 3 |

The configuration ends SIGNOFF OPEN, with two rows in `signoff/pending`. nf_normal misses at ss_hot and ff_hot and is out of reach after the attempts in doc/attempts/wideband_nf.rst: in the kit's models the input pair's channel noise per mS is well above the plan's figure, and the reference leaves the hot slow corner with too little core current. iip3_normal misses at ss_cold, where the follower's current sets the intercept, and stays open with its attempts in doc/attempts/wideband_iip3.rst. signoff/annola_wideband_core.toml judges nf_normal with the core alone extracted and ends SIGNOFF OPEN on the same row (4.95 dB at ss_hot), and signoff/annola_wideband_mirror.toml judges bias_settle with the mirror alone extracted and ends SIGNOFF PASS (0.23 us at worst). The design, the feedback sweep that chose M1w's width and the drawn blocks are in doc/design.rst, Wideband variant, and the model's parameter sets in doc/model.rst.

That CI run, on a clean clone with an empty HOME and nothing else running, ended green but took 41.7 minutes and 307 core-minutes on 8 cores, against the 30 minutes aimed at. The clean-clone run of commit 495ca17, with the same circuits, took 45.9 minutes and 338 core-minutes. The wideband variant's transients run on an extracted core of 686 fingers, each a device of its own, and its model bench alone takes about 57 core-minutes. doc/design.rst, Sign-off, gives the breakdown.

## Layout

| Block | Area | Picture |
|---|---|---|
| annola_core | 12923 um2 | doc/figures/annola_core_layout.png |
| annola_bias | 2733 um2 | doc/figures/annola_bias_layout.png |
| annola_mirror | 5190 um2 | doc/figures/annola_mirror_layout.png |
| annola_buffer | 573 um2 | doc/figures/annola_buffer_layout.png |
| annola_wideband_core | 26327 um2 | doc/figures/annola_wideband_core_layout.png |
| annola_wideband_mirror | 3107 um2 | doc/figures/annola_wideband_mirror_layout.png |

The areas are the bounding boxes that `signoff run` reports for each block. Each block passes Magic DRC and netgen LVS against its schematic. The coils are not drawn.

## Use

`make` builds the layouts, runs each testbench at the typical corner on the extracted blocks and prints its figures and rows. `make layout` builds the six GDS files into build/layout/, and `make extracted` extracts them through `signoff extract`. `make model` compiles the model and its testbench in Icarus and runs it on each hand-written parameter set in tests/cases/, the 2.4 GHz one and one for each carrier of the wideband variant. `make test` builds the layouts, runs `make model` and the measurement's tests, then `signoff run` on every configuration in signoff/, and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

The design sweeps run outside CI and write their results under doc/. The plots need matplotlib.

| Target | Result | Netlist |
|---|---|---|
| `make qs-sweep` | doc/qs_sweep.csv, doc/figures/qs_sweep.png | schematic |
| `make single-tone` | doc/single_tone.csv, doc/single_tone_fits.csv (10 ps step, superseded by the model bench) | extracted |
| `make two-tone` | doc/two_tone.csv, doc/two_tone_fits.csv, doc/figures/two_tone.png (first drawing, commit 744b387) | extracted |
| `make model-record` | doc/model_two_tone.csv | model, from the extracted blocks |
| `make datasheet-sweeps` | doc/ac_sweep.csv, doc/noise_sweep.csv, doc/mode_edges.csv, doc/startup_ramp.csv | extracted |
| `make datasheet` | doc/datasheet.rst, doc/figures/datasheet_*.png | from the files above and the last `signoff run` |
| `make two-tone-wideband` | doc/two_tone_wideband.csv, doc/two_tone_wideband_levels.csv | extracted, with the model's figure beside |
| `make datasheet-sweeps-wideband` | doc/wideband_ac_sweep.csv, doc/wideband_noise_sweep.csv | extracted |
| `make datasheet-wideband` | doc/datasheet_wideband.rst, doc/figures/datasheet_wideband_*.png, included at the end of doc/datasheet.rst | from the files above and the last `signoff run` of the variant |
| `make crossings` | doc/crossings.csv | extracted |
| `make gate-resistance` | doc/gate_resistance.csv | extracted, with and without the gate-resistance estimates |
| `make operating-point` | doc/operating_point.csv | schematic |
| `make noise-summary` | doc/noise_contributions.csv | schematic |
| `make mismatch-sensitivity` | doc/mismatch_sensitivity.csv | schematic |
| `make vdd-sweep` | doc/core_current_vdd.csv | schematic |
| `make feedback-sweep` | doc/feedback_sweep.csv, doc/figures/feedback_sweep.png (annola_wideband's core at commit a858351) | schematic core, bias levels from sources |

The project needs `signoff`, the project's sign-off tool, on the PATH, together with ngspice, Magic, netgen, Icarus Verilog (iverilog and vvp) and the sky130A PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI runs `.ci/run`, which installs the packages it needs and then runs `make` and `make test` on its checkout, in that order.
