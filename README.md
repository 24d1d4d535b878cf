# ANNOLA

ANNOLA is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on SKY130. It is an inductively degenerated cascode whose input device M1 and cascode M2 have equal width and share one uncontacted diffusion. A constant-gm reference feeds a switched current mirror that biases the core and the output follower in one of two ranges, chosen by the static pin `low_power`. A source follower drives the mixer input. The circuit uses only the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with Lg, Ls and Ld as lumped coil models.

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

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, through the off-chip Lg |
| rf_out | output | follower output to the mixer input |
| low_power | input | static CMOS pin, low for normal mode and high for low-power mode |
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no layout yet), from `signoff run signoff/annola.toml` over the five corners of the specification, with 20 fixed-seed mismatch samples at tt where a row asks for them. Gain is the voltage from half the source's open-circuit voltage to the mixer input. The worst corner is named.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| gain, normal mode | 13 dB min | 15.12 dB | ss_cold |
| NF, normal mode | 4.0 dB max | 3.05 dB | ss_hot |
| S11, normal mode | -10 dB max | -17.6 dB | ss_cold |
| gain, low-power mode | 9 dB min | 11.08 dB | ss_cold |
| bias settling after a mode edge | 1 us max | 0.34 us | ss_hot |
| supply power, normal mode | 12 mW max | 10.67 mW | tt |
| supply power, normal mode, mismatch | 12 mW max | 11.77 mW | tt, sample 1 |
| start-up error after a 10 us ramp | 5 % max | 0.001 % | tt, 85 C |
| stability factor mu, 0.1 to 20 GHz | 1.0 min | 1.016 | ff_hot |
| whole circuit with a -40 dBm tone, normal mode | 13 dB min | 15.34 dB | ss_cold |
| mode current ratio (own row) | 3.6 to 4.4 | 3.93 to 4.09 | ff_hot, ss_cold |
| S11, low-power mode (stretch) | -7 dB max | -10.3 dB | ss_cold |
| supply power, low-power mode (stretch) | 3 mW max | 3.03 mW, missed | tt |

IIP3 and the model's gain agreement are judged on the real-number model, which is not built yet. Those rows, the layout and the other open parts are listed in `signoff/pending`. The Qs sweep on transistors (`make qs-sweep`, doc/qs_sweep.csv) reads an IIP3 of -11.3 dBm at ss_cold for the chosen point. The design is described in doc/design.rst.

## Use

`make` runs each testbench at the typical corner and prints its figures and rows. `make test` runs the measurement's tests, then `signoff run` on every configuration in signoff/, then prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. `make qs-sweep` and `make vdd-sweep` rerun the design sweeps whose results are committed under doc/.

The project needs `signoff`, the project's sign-off tool, on the PATH, together with ngspice and the sky130A PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI runs `.ci/run`, which installs the Python packages it needs and calls `make test`.
