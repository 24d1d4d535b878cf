Design of ANNOLA
================

ANNOLA is a single-ended inductively degenerated cascode LNA for 2.40 to 2.48 GHz. M1 and M2 are nfet_01v8 devices of equal width at L = 0.15 um, drawn as one dual-gate device of 120 stacks. In each stack a 2.25 um finger of M1 and one of M2 share a diffusion that carries no contact, so the node between them has little junction capacitance. The drain load is Ld (5.5 nH, Q 8) in parallel with two res_high_po shunts and a tuning MIM capacitor, and a pfet switch opens one shunt in low-power mode. A constant-gm reference sets a unit current, and a switched mirror copies it into a cascoded 1:10 replica of M1/M2, a cascode bias leg and the follower's sink diode. A source follower drives the mixer input model.

Every block is drawn in Magic and signed off on its extraction. The extraction holds capacitance only, so the top netlist carries an estimate of the gate resistance of M1 and of the follower, computed from the drawing (Gate resistance below). Each figure below names the run that made it and says whether it comes from the schematic or from the extracted blocks. The coil-less wideband variant for 0.40 to 0.96 GHz, annola_wideband, has a section of its own near the end.

Blocks
------

+----------------+----------------------------------------------------------+------------------------------------------+
| Block          | Contents                                                 | Ports                                    |
+================+==========================================================+==========================================+
| annola         | blocks, Lg 7.1 nH, Ls 1.1 nH, Ld 5.5 nH, pad, wire loads | rf_in rf_out low_power vdd vss           |
|                | between blocks, gate-resistance estimates of M1 (3.6     |                                          |
|                | ohm) and the follower (19.5 ohm), 0.5 ohm shared source  |                                          |
|                | return                                                   |                                          |
+----------------+----------------------------------------------------------+------------------------------------------+
| annola_core    | M1/M2 as 120 dual-gate stacks, RB 15 kohm, Cin 4.3 pF,   | in source drain core_bias cascode_bias   |
|                | cascode decoupling 2 pF behind 51 ohm, shunt 200 ohm     | low_power vdd vss                        |
|                | fixed and 260 ohm switched, tuning 40 fF, supply         |                                          |
|                | decoupling 7 pF                                          |                                          |
+----------------+----------------------------------------------------------+------------------------------------------+
| annola_bias    | beta multiplier (K = 4, nfets at L 0.6 um, 510 ohm RS),  | pbias start_return vdd vss               |
|                | start-up leg with a sense device that tracks the pair, 1 |                                          |
|                | pF filter from pbias to vdd                              |                                          |
+----------------+----------------------------------------------------------+------------------------------------------+
| annola_mirror  | unit legs on pbias, mode switches and their drivers,     | pbias low_power core_bias cascode_bias   |
|                | charge balance, 1:10 replica, stacked cascode bias       | buffer_bias replica_return vdd vss       |
|                | diodes, buffer diode, 4 pF filter on core_bias           |                                          |
+----------------+----------------------------------------------------------+------------------------------------------+
| annola_buffer  | 34 ohm gate damping, follower 60 um in 24 fingers, sink  | in out buffer_bias vdd vss               |
|                | 50 um at L 0.5 um                                        |                                          |
+----------------+----------------------------------------------------------+------------------------------------------+

The mirror's legs are whole units of the reference's output device (pfet_01v8, 5 um fingers, L = 1 um). The replica has 7 units on in both modes and 23 more switched on in normal mode. The follower's diode has 6 units always and 6 switched, and the cascode bias leg 2 and 1. The switches sit on the drain side of each leg, so that their drop does not change the ratio to the reference. The replica's source leaves the mirror on its own port, replica_return, and joins the core's source at the ground end of Ls, so a drop in that return moves M1 and its replica alike.

The start-up switch's source leaves the reference on its own port, start_return, which the top joins to vss through the 2 ohm estimated for its wire. The startup bench disables the leg by opening that resistor, since an alter cannot reach a device inside the extraction.

Operating point
---------------

The table gives the operating point on the schematic at tt (1.8 V, 27 C) and at the two current extremes, ss_cold and ff_hot, in both modes. It comes from ``make operating-point`` (doc/operating_point.csv) at commit 6854f8c. The M1 figures are those of one stack, except gm, which is that of all 120.

+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| Quantity               | tt normal        | tt low power     | ss_cold normal   | ss_cold low      | ff_hot normal    | ff_hot low power |
|                        |                  |                  |                  | power            |                  |                  |
+========================+==================+==================+==================+==================+==================+==================+
| core current           | 3.68 mA          | 0.94 mA          | 2.37 mA          | 0.58 mA          | 5.38 mA          | 1.42 mA          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| follower current       | 1.53 mA          | 0.78 mA          | 1.07 mA          | 0.54 mA          | 2.14 mA          | 1.09 mA          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| supply current         | 6.01 mA          | 2.12 mA          | 3.99 mA          | 1.41 mA          | 8.61 mA          | 3.07 mA          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| M1 Vgs                 | 0.810 V          | 0.712 V          | 0.843 V          | 0.761 V          | 0.800 V          | 0.684 V          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| M1 threshold           | 0.738 V          | 0.737 V          | 0.819 V          | 0.818 V          | 0.665 V          | 0.664 V          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| M1 Vdsat               | 0.096 V          | 0.061 V          | 0.067 V          | 0.043 V          | 0.128 V          | 0.079 V          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| M1 drain (shared node) | 0.511 V          | 0.555 V          | 0.579 V          | 0.624 V          | 0.431 V          | 0.484 V          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| cascode_bias           | 1.349 V          | 1.311 V          | 1.486 V          | 1.462 V          | 1.214 V          | 1.170 V          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+
| M1 gm                  | 45.7 mS          | 16.0 mS          | 36.9 mS          | 12.0 mS          | 55.2 mS          | 20.1 mS          |
+------------------------+------------------+------------------+------------------+------------------+------------------+------------------+

The constant-gm reference holds gm rather than current, so the core current runs from 0.64 times (ss_cold) to 1.46 times (ff_hot) its typical value while the normal-mode gain on the extracted blocks stays within 0.3 dB over the corners. The stacked cascode-bias diodes follow the core's own Vgs, so the M1 drains sit at 0.43 to 0.62 V at every point of the table, at least 0.30 V above Vdsat.

Power-constrained noise optimization
------------------------------------

The core current was fixed first, at about 3.7 mA in normal mode, from the power budget. The width of M1 then follows from the source quality factor

.. math::

   Q_s = \frac{1}{\omega_0 R_s C_{gs1}}

Cgs1 is taken from the gate's input admittance at 2.44 GHz and at the operating point. A 0 V probe is put in series with every stack's gate, with the source returned through Ls, and Cgs1 is the imaginary part of the admittance over omega. That includes the overlap and gate-bulk parts that BSIM's intrinsic cgs leaves out. At W = 270 um (60 stacks) and tt, Cgs1 is 304.8 fF and Qs is 4.28. The intrinsic cgs alone, 147 fF, would have given 8.9.

``make qs-sweep`` (scripts/qs_sweep.py) sweeps the width from 135 to 450 um on the schematic at the same mirror setting, so at about the same core current. At each width it matches Lg and Ls at tt, taking the least Ls whose S11 at 2.44 GHz is below -20 dB, or the least S11 where no point of its search reaches -20 dB, with Ls held to 2 nH. It then runs the noise and ac benches and the settled single-tone sweep at tt, ss_cold and ff_hot. The single-tone sweep is fitted by measure/iip3.py, and the smallest amplitude set (2 to 10 mV, then 4 to 20 mV) that passes the fit's 0.3 dB test is recorded. Where neither passes, the point is left empty. The result is doc/qs_sweep.csv and doc/figures/qs_sweep.png, where the chosen point is starred.

+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| W (um) | Qs   | Cgs1 (fF) | Lg, Ls (nH) | gain tt, ss_cold | NF tt, ss_cold   | IIP3 tt (dBm) | IIP3 ss_cold |
+========+======+===========+=============+==================+==================+===============+==============+
| 135    | 7.51 | 173.7     | 13.21, 0.81 | 18.7, 18.8 dB    | 2.29, 1.94 dB    | -7.74         | -10.81       |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| 180    | 5.87 | 222.3     | 11.47, 0.86 | 18.3, 18.3 dB    | 2.27, 1.96 dB    | -6.86         | -10.02       |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| 225    | 5.42 | 240.9     | 10.70, 1.24 | 16.5, 16.5 dB    | 2.61, 2.29 dB    | -5.12         | -8.69        |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| 270    | 4.28 | 304.8     | 9.32, 1.02  | 17.0, 16.9 dB    | 2.48, 2.20 dB    | -5.03         | -8.86        |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| 360    | 3.54 | 368.2     | 8.11, 1.25  | 15.4, 15.3 dB    | 2.91, 2.64 dB    | -4.53         | refused      |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+
| 450    | 3.15 | 414.4     | 7.36, 1.52  | 13.7, 13.6 dB    | 3.49, 3.24 dB    | refused       | refused      |
+--------+------+-----------+-------------+------------------+------------------+---------------+--------------+

NF is lowest and flat from Qs 5.9 to 7.5, and IIP3 rises as Qs falls, with ss_cold the worst corner at every width. On this PDK the intercept is bought by moving Qs below the noise optimum, as in Kihara et al., "Design of CMOS Low-Noise Amplifier Considering Noise and Linearity" (IEICE Trans. C, 2006), section 3. The core current is held by the mirror, so a narrower M1 raises its overdrive, but it also raises the gate swing per volt of source and the gain ahead of the drain and the follower, and here the output side sets the intercept.

W = 270 um (Qs 4.28) is the chosen point. Its NF is 2.48 dB at tt and 2.20 dB at ss_cold, within 0.26 dB of the flat optimum, and its ss_cold intercept of -8.86 dBm is 1.2 dB better than at 180 um. At 225 um the intercept is about the same and NF is higher at both corners. From 360 um NF rises quickly and the ss_cold fit is refused. The sweep's Lg and Ls are the schematic's match; the drawn core needs other values (next section). The fit refuses ff_hot at four of the six widths, because terms above the fifth order are not small near the fast corner's high intercept.

Gate resistance
---------------

Magic extracts capacitance only, and the kit's MOS models have no gate resistance, so the resistance of each RF gate is computed from the drawing with the kit's poly sheet resistance of 48.2 ohm per square and 152 ohm a poly contact. A finger fed from one end counts a third of its own resistance, and the poly between the diffusion and the contact counts in full.

+---------------------------------+------------------------------+------------------------------+------------------------------+
| Part                            | M1                           | M2                           | Follower                     |
+=================================+==============================+==============================+==============================+
| fingers                         | 120 of 2.25 um               | 120 of 2.25 um               | 24 of 2.5 um                 |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| one finger, a third of its      | 241 ohm (15 squares)         | 241 ohm                      | 268 ohm (16.7 squares)       |
| resistance                      |                              |                              |                              |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| poly from diffusion to contact  | 109 ohm (0.34 um)            | 109 ohm (0.34 um)            | 28 ohm                       |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| contacts                        | about 600 along the bus,     | about 300, 0.51 ohm          | one a finger, 152 ohm        |
|                                 | 0.25 ohm                     |                              |                              |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| all fingers in parallel         | 2.92 ohm                     | 2.92 ohm                     | 18.7 ohm                     |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| metal1 bus and vias             | about 0.4 ohm                | about 1.0 ohm, fed from one  | about 0.8 ohm                |
|                                 |                              | end                          |                              |
+---------------------------------+------------------------------+------------------------------+------------------------------+
| estimate                        | 3.6 ohm                      | 4.4 ohm                      | 19.5 ohm                     |
+---------------------------------+------------------------------+------------------------------+------------------------------+

M1's fingers hang from one poly bus that runs between the two rows of 60 stacks, with four rows of contacts along it, so each finger is fed from the end nearest the bus and the contacts add little. M2's fingers are fed from a bus on the far side of each row, and the two buses join at one end, which gives M2 the larger metal share. The follower's fingers each carry one contact, which is most of its figure. The first drawing, 60 stacks of 4.5 um fed from one end, came to about 11 ohm for M1.

spice/annola.spice carries the M1 and follower estimates as rgate_core, in series with the core's input, and rgate_follower, in series with the follower's input, so every bench runs with them, the model bench and the block configurations included. The follower's damping resistor went from 51 to 34 ohm when its gate estimate went into the top, so that the two together, 53.5 ohm, stay near the 51 ohm that set its stability margin. M2's gate sits inside the extracted core, where no element of the top can reach it. ``make gate-resistance`` (scripts/gate_resistance.py) therefore runs the noise, stability and impedance benches on the extracted blocks at every corner three times, with the top's estimates removed, with the top as it is, and with M2's 4.4 ohm added inside a copy of the extracted core between cascode_gate and M2's gates. It writes doc/gate_resistance.csv.

The table gives the results from ``make gate-resistance`` on the extracted blocks, run at commit d804b34. NF is the worst normal-mode figure over the band, mu_out the least mu with the second port DC-coupled at rf_out, whose 50 ohm also carries the follower's bias current, and the last column the least real part behind the cascode gate's damping resistor in either mode.

+----------+-------------+-------------+--------------+---------------+---------------+-----------------+
| Corner   | NF without  | NF with     | NF with M2's | mu_out        | mu_out with   | cascode real    |
|          | estimates   | estimates   | estimate too | without, with | M2's estimate | with, with M2   |
+==========+=============+=============+==============+===============+===============+=================+
| tt       | 2.72 dB     | 2.98 dB     | 2.98 dB      | 3.27, 3.63    | 3.63          | 10.7, 11.7 ohm  |
+----------+-------------+-------------+--------------+---------------+---------------+-----------------+
| ss_cold  | 2.42 dB     | 2.64 dB     | 2.65 dB      | 3.15, 3.41    | 3.41          | 9.9, 11.0 ohm   |
+----------+-------------+-------------+--------------+---------------+---------------+-----------------+
| ss_hot   | 3.30 dB     | 3.58 dB     | 3.58 dB      | 3.09, 3.32    | 3.32          | 9.7, 10.8 ohm   |
+----------+-------------+-------------+--------------+---------------+---------------+-----------------+
| ff_cold  | 2.13 dB     | 2.36 dB     | 2.36 dB      | 2.83, 2.84    | 2.84          | 11.7, 12.4 ohm  |
+----------+-------------+-------------+--------------+---------------+---------------+-----------------+
| ff_hot   | 2.94 dB     | 3.22 dB     | 3.22 dB      | 3.34, 3.72    | 3.73          | 11.5, 12.3 ohm  |
+----------+-------------+-------------+--------------+---------------+---------------+-----------------+

The two estimates in the top cost 0.23 to 0.29 dB of NF, almost all of it from M1's 3.6 ohm, which adds its thermal noise straight to the 50 ohm source. The worst NF with them is 3.58 dB at ss_hot, within the 4.0 dB limit but above the 3.3 dB aimed at, which stays open in signoff/pending. Without them ss_hot already reads 3.30 dB, so the aim needs a lower noise floor at the hot slow corner as well as less gate resistance. M2's 4.4 ohm adds at most 0.01 dB, since the noise of a cascode's gate barely reaches the output. It raises the least real part behind the cascode damping resistor by 0.7 to 1.1 ohm and leaves mu unchanged, so the estimate inside the core would only add damping. With both estimates in the top, mu_out rises by 0.01 to 0.36, since each adds damping at a gate.

For annola_wideband the estimates come from the drawn core in the same way, with metal 1 at 0.125 ohm per square. Each M1w finger has 803 ohm of poly over the diffusion and is fed from both ends, so it counts a twelfth of that, 66.9 ohm. Each end adds its 0.34 um neck, a little bus and its share of two rows of contacts, 187.5 ohm, and the two ends in parallel 93.8 ohm, so a finger comes to 161 ohm and the 154 fingers to 1.04 ohm. The buses, fed from the spine, add 0.35 ohm and the spine 0.04 ohm, 1.43 ohm in all (rgate_core). M3w's fingers come to 185 ohm each, 0.48 ohm for 384, with 0.29 ohm of buses and 0.25 ohm of spine, 1.03 ohm in all (rgate_m3). Before the drawing the top carried 1.75 and 0.7 ohm. At tt NF moves by 0.07 dB per ohm of rgate_core and by 0.013 dB per ohm of rgate_m3, so M3w's buses are drawn narrow, which trades resistance for less capacitance on its gate.

Input match and tank on the drawn core
--------------------------------------

The drawing adds capacitance that the schematic lacks, 42 fF from the input to vss (Cin's bottom plates), about 22 fF from the gate to vss and about 100 fF at the drain, and the two-row core adds more between its own terminals. Against the first drawing, one row of 60 stacks of 4.5 um, the extraction of the 120 stacks has 55 fF rather than 47 fF from drain to source, 6.7 fF rather than 4.1 fF from gate to drain and 19 fF rather than 9 fF from gate to source, since the source bands and the M1 bus run side by side along both rows. Lg, Ls, Ld and the tuning capacitor were therefore chosen on the extraction, with the gate-resistance estimates in the top, from S11, gain, NF and the gain step at the five corners. The result is Lg 7.1 nH, Ls 1.1 nH, Ld 5.5 nH and a 4 by 4 um tuning capacitor (40 fF). The shunts stay at 200 ohm fixed and 260 ohm switched.

The first drawing's tank peaked at 2.27 to 2.30 GHz, below the band, so the gain fell across it and its worst value sat at 2.48 GHz at every corner. With Ld at 5.5 nH and most of the tuning capacitance taken off, the drain's own capacitance sets the peak. The project's row gain_peak_normal reads the frequency of the largest normal-mode gain from the ac bench's sweep, and holds it within 2.40 to 2.48 GHz at tt. In ``signoff run signoff/annola.toml`` on the extracted blocks the peak sits at 2.41 GHz at tt and between 2.39 and 2.43 GHz at the other corners, and the datasheet's gain curve marks it.

Linearity and the model
-----------------------

The IIP3 row is judged on the real-number model (doc/model.rst), whose parameters the command bench ``model`` (benches/model.py) takes from the transistors at each corner. The bench runs the single-tone circuit of benches/single_tone.sp once for each amplitude and mode, with the drawn blocks extracted. The amplitude is that of half the source's open-circuit voltage, 8, 14, 20, 26 and 32 mV in normal mode and 6, 10, 22, 26 and 30 mV in low-power mode. Each run steps on a fixed grid of 5.12 ps (an eightieth of the period) for 110 ns and takes the fundamental over 40 periods ending at 60, 85 and 110 ns. A trtol of 1000 keeps ngspice's truncation-error control from cutting the step, while reltol 1e-6 keeps each point converged. At tt on the extracted blocks, half the step moved the normal intercept by 0.003 dB and the low-power intercept by 0.06 dB, where the default step control had put the low-power intercept 0.6 dB away (doc/failures.rst, Model bench step control). The bias is still settling through RB and Cin then, so the bench extrapolates the first-order settling from the three windows, with the ratio between windows taken from the largest amplitude.

measure/iip3.py fits a1, a3 and a5 over the longest run of neighbouring amplitudes that passes its 0.3 dB test and whose departure from a1 A rises with a slope between 2.7 and 3.3. Where no run of the first sweep passes, the bench sweeps that mode again at half the amplitudes (4 to 16 mV in normal mode, 3 to 15 mV in low-power mode), which keeps the third-order region for an intercept about 6 dB lower. The nominal circuit never needs the second sweep, and the planted fault on the buffer's bias diode does (Sign-off below). In normal mode all five amplitudes pass at every corner. In low-power mode all five pass at four corners and 10 to 30 mV at ff_hot. The model's gain comes from the fitted a1 and its IIP3 from a two-tone run of the model at 2.43 and 2.45 GHz. The bench also runs .ac and .noise at 2.44 GHz in each mode and a transient of both mode edges, from which the model takes its noise figure and the time constant of each edge.

The table gives the model bench's figures from ``signoff run signoff/annola.toml`` on the extracted blocks, in the clean-clone CI run of commit 6854f8c. IIP3 is the model's two-tone intercept, the phase is that of a3/a1 from the fit, and the gain error is the model's gain against the .ac gain of the transistors.

+----------+------------+-------------+-------------+--------------+--------------+------------+
| Corner   | IIP3       | a3/a1 phase | IIP3 low    | Gain error   | Gain error   | NF normal  |
|          | normal     | normal      | power       | normal       | low power    | (.noise)   |
+==========+============+=============+=============+==============+==============+============+
| tt       | -2.98 dBm  | -151 deg    | 0.90 dBm    | 0.007 dB     | 0.004 dB     | 2.96 dB    |
+----------+------------+-------------+-------------+--------------+--------------+------------+
| ss_cold  | -6.43 dBm  | -140 deg    | -6.91 dBm   | 0.009 dB     | 0.007 dB     | 2.63 dB    |
+----------+------------+-------------+-------------+--------------+--------------+------------+
| ss_hot   | -4.60 dBm  | -146 deg    | -3.70 dBm   | 0.010 dB     | 0.002 dB     | 3.56 dB    |
+----------+------------+-------------+-------------+--------------+--------------+------------+
| ff_cold  | -2.07 dBm  | -158 deg    | -1.37 dBm   | 0.007 dB     | 0.005 dB     | 2.35 dB    |
+----------+------------+-------------+-------------+--------------+--------------+------------+
| ff_hot   | -0.85 dBm  | -162 deg    | 0.89 dBm    | 0.006 dB     | 0.001 dB     | 3.20 dB    |
+----------+------------+-------------+-------------+--------------+--------------+------------+

ss_cold is the worst corner, 5.6 dB above the specification's -12 dBm. a3 is compressive in normal mode at every corner, with a3/a1 between -140 and -162 degrees. The model's gain agrees with the .ac gain within 0.010 dB, because the extrapolated transient and the .ac run see the same small-signal circuit. The mode-edge time constants, taken where the core current has covered 1 - 1/e of its step, are 0.05 to 0.08 us into low-power mode and 0.08 to 0.13 us back. The current then creeps the last few percent more slowly, which the mode bench's 5 % settling time of up to 0.37 us shows and the model's single pole leaves out.

``make two-tone`` (scripts/two_tone.py, benches/two_tone.sp) checks the model on the extracted blocks in normal mode. Its record below was made on the first drawing, 60 stacks of 4.5 um, at commit 744b387, and its Model column is that drawing's model bench. It has not been run on the present core, since its 24 runs of 550 and 1450 ns take a few hours of the machine. Two tones at 2.43 and 2.45 GHz, and again at 2.439 and 2.441 GHz, run at six levels from -43 to -28 dBm per tone after 450 ns of settling, with a step of 5 ps that agreed with 2.5 ps within 0.04 dB at -40 dBm. The intercept is the mean over the levels where the IM3 products rise with a slope within 3 +- 0.3 (doc/two_tone.csv, doc/two_tone_fits.csv, doc/figures/two_tone.png).

+----------+-------------------+-------------------+------------+------------+
| Corner   | Two-tone, 20 MHz  | Two-tone, 2 MHz   | IM3 slope  | Model      |
+==========+===================+===================+============+============+
| tt       | -4.38 dBm         | -4.36 dBm         | 2.91-3.13  | -4.09 dBm  |
+----------+-------------------+-------------------+------------+------------+
| ss_cold  | -8.49 dBm         | -8.53 dBm         | 3.01-3.24  | -8.23 dBm  |
+----------+-------------------+-------------------+------------+------------+

The model reads 0.26 to 0.30 dB above the two-tone runs at both corners, within the 1 dB that would need an explanation. With 2 MHz between the tones the lower IM3 product lies 2.5 to 5.5 dB below the upper one, against under 1 dB at 20 MHz, because the gate bias network (RB with Cin and Cgs1, a corner near 2 MHz) follows the slower beat. The worse product, which sets the intercept, is the same at both spacings within 0.05 dB, so the model's memoryless a3 holds for BLE channel spacings.

``make single-tone`` and the Qs sweep's IIP3 column were made earlier with a 10.25 ps step held for 490 ns, which misread the compression (doc/failures.rst, Single-tone sweep at a fixed 10 ps step). Their records are kept as made, and the figures above replace them.

The first circuit read -11.3 dBm at ss_cold on its schematic, with the 10 ps single-tone sweep. Since then the cascode bias has come to follow the core's Vgs, which lifts the M1 drains at ss_cold from 0.21 to 0.59 V, and the retuned input has a lower Qs, which lowers the gate swing per volt of source. Both lower the distortion at ss_cold. Their separate shares were not run.

Testbenches
-----------

Each testbench under benches/ is a plain ngspice deck. It includes the four block files, spice/annola.spice, the coil models and benches/fixtures.spice (the mixer input model of 2 pF in series, then 250 fF in parallel with 10 kohm, all PDK devices). signoff replaces the blocks that have a layout with their extractions. The supply comes from {vdd}, the RF source is 50 ohm, and the mode pin is driven through 500 ohm with 1 ns edges. Every bench prints the core current, read from the source coil Ls, beside its figures. Benches that rely on an operating point disable ngspice's transient fallback with ``optran 1 1 1 0 0 0`` and set a nodeset on pbias, because the reference also has a zero-current state.

+----------------+----------------------------------------------------------------------------------+
| Bench          | Method                                                                           |
+================+==================================================================================+
| ac             | operating point and .ac over 2.40 to 2.48 GHz in both modes with the real load,  |
|                | S11 = 2 v(rf_in)/vs - 1 from the same run, and the gain step at 2.44 GHz         |
+----------------+----------------------------------------------------------------------------------+
| noise          | .noise in normal mode, source resistor held at 290 K by dtemp, with the source's |
|                | and Lg's shares of the output noise                                              |
+----------------+----------------------------------------------------------------------------------+
| power          | supply ramp, then the mean supply current over 1 us in each mode                 |
+----------------+----------------------------------------------------------------------------------+
| mode           | both edges of low_power; an edge is timed only if the core current crosses the   |
|                | midpoint of the two modes' currents, so a dead switch leaves no settle_us        |
+----------------+----------------------------------------------------------------------------------+
| startup        | operating point with the start-up leg disabled by alter, a 10 us supply ramp and |
|                | 10 us of settling with the leg restored, the leg's current at the end, and the   |
|                | same ramp again with the leg disabled                                            |
+----------------+----------------------------------------------------------------------------------+
| stability      | sp from rf_in to the mixer input, 0.1 to 20 GHz, both modes, with the frequency  |
|                | of the minimum and the minimum above 1 GHz                                       |
+----------------+----------------------------------------------------------------------------------+
| stability_out  | the same with the second port DC-coupled at rf_out, whose 50 ohm also carries    |
|                | the follower's bias current, and the mixer input model removed                   |
+----------------+----------------------------------------------------------------------------------+
| impedance      | a 1 A ac probe current into the drain node and into the cascode-gate node,       |
|                | everything attached, the least real part of the voltage over 0.1 to 20 GHz in    |
|                | both modes                                                                       |
+----------------+----------------------------------------------------------------------------------+
| function       | supply ramp, then a -40 dBm tone at 2.44 GHz for 100 ns around each measurement, |
|                | gain from the fundamental over 40 periods in each mode                           |
+----------------+----------------------------------------------------------------------------------+

benches/single_tone.sp is the single-tone circuit that the model bench runs with a control block of its own, and that the Qs sweep and ``make single-tone`` run with the deck's own. benches/two_tone.sp serves ``make two-tone``. Neither is a row's deck. The model bench is a command bench, benches/model.py, which includes signoff's header and netlist in decks it writes from the circuits of the ac, mode and single-tone benches. ngspice 45 crashes on conj() and on meas over sp data, so the stability benches write both out by hand. Its instance parameter temp on a resistor did not give the temperature asked for, so the noise bench sets the source's dtemp from the corner's temperature instead.

The function bench's tone comes from two pairs of sine sources in series, each pair started 100 ns apart so that the second cancels the first after exactly 244 periods. With the tone off, ngspice's time step grows freely between the windows, and the five corners run in 14 s on the extracted blocks.

Stability and inner nodes
-------------------------

The locked stability row reads mu from rf_in to the mixer input, which the mixer model's 2 pF series capacitor holds near 1.02 at 0.1 GHz whatever the core does. Three rows of the project's own look inside. In ``signoff run signoff/annola.toml``, on the extracted blocks in the clean-clone CI run of commit 6854f8c, mu with the second port at rf_out is at least 2.84 (ff_cold). That port is DC-coupled, so its 50 ohm also carries the follower's bias current to vss and runs the follower above its own bias. The least real part of the impedance at the drain node is 3.61 ohm (ff_cold), and behind the cascode gate's damping resistor 9.65 ohm (ss_hot), both over 0.1 to 20 GHz in both modes. The follower's input has the negative real part of a capacitively loaded follower, and its 34 ohm damping with the 19.5 ohm gate estimate in series, with 51 ohm between the cascode decoupling and M2's gates, gives that margin. Above 1 GHz the locked row's mu is 1.19 to 1.38 in normal mode and 1.13 to 1.26 in low-power mode.

Start-up
--------

The startup bench runs at 1.62 and 1.98 V and at -40 and 85 C at every corner. In ``signoff run signoff/annola.toml``, on the extracted blocks with the reference drawn (clean-clone CI run of commit 6854f8c), the reference reaches its operating point within 0.034 % everywhere, and the start-up leg then carries at most 0.003 nA, at ff, 85 C and 1.98 V. The bench's second ramp, with the leg disabled, shows where it is needed. Without it the reference ends the run more than 5 % from its operating point at -40 C at every corner and supply, and at 85 C and 1.62 V at every corner. At 85 C and 1.98 V leakage starts it at every corner. The leg is therefore needed at both temperature ends, not only at -40 C. signoff/annola_bias.toml runs the same bench with the reference alone extracted and reads 0.033 % at worst.

Crossings
---------

``make crossings`` (scripts/crossings.py) runs the ac, noise, mode and startup benches on the extracted blocks at ss and ff with resistors and capacitors both low and both high, at 1.62 and 1.98 V and at -40 and 85 C, and at tt with resistors and capacitors low and high, 18 points in all. It runs both variants and writes doc/crossings.csv, with a column that names the variant. For annola, no row of the specification misses its limit at any crossing. The least margin of each row is below, with the value in brackets.

+--------------------------+------------------------+------------------------------------+
| Row                      | Least margin           | Where                              |
+==========================+========================+====================================+
| gain_normal              | 0.67 dB (13.67 dB)     | ss, passives low, 1.62 V, -40 C    |
+--------------------------+------------------------+------------------------------------+
| nf_normal                | 0.42 dB (3.58 dB)      | ss, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| s11_normal               | 0.74 dB (-10.74 dB)    | ff, passives high, 1.98 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| gain_lowpower            | 0.98 dB (9.98 dB)      | ss, passives high, 1.62 V, -40 C   |
+--------------------------+------------------------+------------------------------------+
| bias_settle              | 0.61 us (0.39 us)      | ff, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| startup                  | 4.97 % (0.033 %)       | ss, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| s11_lowpower (stretch)   | 0.92 dB (-7.92 dB)     | ff, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| mode_current_ratio       | 0.29 (3.89)            | ff, passives low, 1.98 V, 85 C     |
+--------------------------+------------------------+------------------------------------+
| startup_supply           | 4.97 % (0.033 %)       | ss, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| startup_leg_off          | 10 nA (0.003 nA)       | ff, passives high, 1.98 V, 85 C    |
+--------------------------+------------------------+------------------------------------+
| gain_step                | 0.54 dB (4.46 dB)      | ff, passives high, 1.62 V, 85 C    |
+--------------------------+------------------------+------------------------------------+

The slow corner at low supply and low passives is the tightest point for gain, the hot slow corner for NF, and the fast corner with high passives for S11 and the gain step. gain_peak_normal is held at tt alone, where the tank is tuned. Across the crossings the peak moves from 2.38 GHz (ff, passives low, 1.62 V, -40 C) to 2.44 GHz (ss, passives high, 1.98 V, 85 C), and the gain and S11 rows hold the band at every crossing.

For annola_wideband, with its four blocks extracted (``make crossings`` on the circuit of commit 3f82929), every row but nf_normal holds at every crossing. nf_normal reads 4.79 dB at worst (ss, passives high, 1.62 V, 85 C), as at ss_hot, and stands in signoff/pending. The least margins of the others are 0.28 dB for the gain step and 0.35 dB for s11_lowpower, both at ss with passives high, 1.62 V and -40 C.

Noise contributions
-------------------

``make noise-summary`` (scripts/noise_summary.py) gives each device's share of the output noise at 2.44 GHz at tt on the schematic, with the gate-resistance estimates in the top (doc/noise_contributions.csv, commit 6854f8c). The source is 50.7 %, M1 8.6 %, Lg's loss 7.6 % and the follower 7.1 %. M1's gate-resistance estimate takes 2.2 % and the follower's 1.6 %, RB 0.9 %, and each of the follower's three gate damping units 0.9 %.

Core current against supply
---------------------------

``make vdd-sweep`` (scripts/vdd_sweep.py) writes doc/core_current_vdd.csv from operating points on the schematic at tt in normal mode (commit 6854f8c).

+----------+------------+--------------+--------------------+
| vdd (V)  | core (mA)  | replica (uA) | core over replica  |
+==========+============+==============+====================+
| 1.62     | 3.522      | 371.8        | 9.47               |
+----------+------------+--------------+--------------------+
| 1.71     | 3.607      | 380.2        | 9.49               |
+----------+------------+--------------+--------------------+
| 1.80     | 3.682      | 387.7        | 9.50               |
+----------+------------+--------------+--------------------+
| 1.89     | 3.752      | 394.5        | 9.51               |
+----------+------------+--------------+--------------------+
| 1.98     | 3.817      | 400.8        | 9.52               |
+----------+------------+--------------+--------------------+

The core follows the replica within 0.5 % over the supply range, because both cascode gates share one cascode bias and the replica returns through the core's own source ground. The ratio is 9.5 rather than 10 because the core's source coil drops a few mV and the core's M2 sees a larger Vds than the replica's. The core current moves by 8 % over the range, which comes from the reference's output resistance, and the mirror copies it.

Mismatch
--------

power_normal_3sigma holds the normal power at 12 mW or less at the mean plus three sigma of the 20 fixed-seed samples at tt. With the reference drawn it reads 11.65 mW on the extracted blocks, in the clean-clone CI run of commit 6854f8c, and 11.52 mW on the schematic at the same commit. Over the same samples the core current sigma is 4.11 % on the extracted blocks and 3.02 % on the schematic. With the reference still a schematic inside the extracted run it read 3.56 % and 11.55 mW. The drawn pair splits the unit and the wide device into 16 and 64 fingers, each a device of its own with its own draw, so the extracted run draws other numbers for the same seed. The kit's threshold mismatch falls as the square root of each finger's area, so the fingers together have the spread of the single devices, and the common centroid removes gradients, which the kit's models do not hold. The sigma of 20 samples is itself uncertain by about 16 %, and the earlier runs with seeds 2 to 4 gave 2.5 to 4.2 %, so the change from 3.56 to 4.11 % is within the scatter of the estimate. The sigma stays above the 3 % aimed at.

``make mismatch-sensitivity`` (scripts/mismatch_sensitivity.py) moves the threshold of one device at a time by one sigma of the kit's mismatch model and records the change in the core current at tt on the schematic (doc/mismatch_sensitivity.csv).

+------------------+------------------+----------------------+
| Device           | Threshold sigma  | Core current change  |
+==================+==================+======================+
| xm1r             | 1.67 mV          | +1.80 %              |
+------------------+------------------+----------------------+
| xm2r             | 1.67 mV          | +0.10 %              |
+------------------+------------------+----------------------+
| xreplica_on      | 0.99 mV          | +0.15 %              |
+------------------+------------------+----------------------+
| xreplica_sw      | 0.55 mV          | +0.28 %              |
+------------------+------------------+----------------------+
| xcascode_diode   | 1.37 mV          | +0.00 %              |
+------------------+------------------+----------------------+
| xcascode_level   | 1.37 mV          | +0.00 %              |
+------------------+------------------+----------------------+
| xpdiode          | 0.93 mV          | -1.12 %              |
+------------------+------------------+----------------------+
| xpmirror         | 0.93 mV          | +0.52 %              |
+------------------+------------------+----------------------+
| xnunit           | 0.40 mV          | +0.61 %              |
+------------------+------------------+----------------------+
| xnwide           | 0.20 mV          | -0.31 %              |
+------------------+------------------+----------------------+

The replica's M1r is the largest term, since the core copies its Vgs at a gm/I near 13 per volt. Scaling this table's terms to the measured sigma, a 1:5 replica would bring the whole sigma to about 2.8 %. Its extra 0.36 mA (0.65 mW) would take the three-sigma normal power, now 11.65 mW, past 12 mW, so the replica stays at 1:10 and the 3 % aim stays open in signoff/pending, with the three attempts in doc/attempts/core_current_sigma.rst. The threshold terms add up to 2.3 %, and this run does not resolve the rest. RS alone should give about 0.9 %, from the kit's sheet-resistance mismatch and a current that goes as 1/RS squared, and the kit's models have mismatch parameters besides the threshold.

Wideband variant
----------------

annola_wideband serves the sub-GHz body-area bands, 0.40 to 0.96 GHz, without coils. It has annola's pins and modes, reuses the drawn reference (annola_bias) and follower (annola_buffer) as they are, and adds a current-reuse resistive shunt-feedback core and its own mirror. The off-chip 100 pF DC block (0.3 ohm in series) and the pad are lumped models. All four blocks are drawn, and every row of the variant is judged on their extractions.

+-------------------------+-------------------------------------------------------------+----------------------------------------------+
| Block                   | Contents                                                    | Ports                                        |
+=========================+=============================================================+==============================================+
| annola_wideband         | blocks, DC block, pad, wire loads, gate-resistance          | rf_in rf_out low_power vdd vss               |
|                         | estimates of M1w (1.43 ohm), M3w (1.03 ohm) and the         |                                              |
|                         | follower (19.5 ohm), 0.5 ohm core supply wire, 0.3 ohm wire |                                              |
|                         | that closes the feedback loop                               |                                              |
+-------------------------+-------------------------------------------------------------+----------------------------------------------+
| annola_wideband_core    | M1w 385 um and M3w 960 um at L 0.15 um in 2.5 um fingers,   | in gate_p gate_m3 stage feedback out         |
|                         | cascodes M2w 80 um and M4w 240 um, RF 732 ohm in five       | core_bias cascode_p cascode_n follower_level |
|                         | segments with a 0.33 pF lead MIM and a 100 um low-power     | low_power vdd vss                            |
|                         | switch, 5.9 pF coupling and 5 kohm bias for M3w, 2 pF and   |                                              |
|                         | 1.1 kohm follower coupling, 7 pF supply decoupling          |                                              |
+-------------------------+-------------------------------------------------------------+----------------------------------------------+
| annola_wideband_mirror  | mode inverters, buffer legs on pbias into the buffer diode  | pbias low_power core_bias cascode_p          |
|                         | with a 39 kohm and 2 pF filter, cascoded core diode of 8 of | cascode_n follower_level buffer_bias vdd vss |
|                         | M3w's fingers, its sink legs, the cascode_p resistor, the   |                                              |
|                         | cascode_n stack, a 0.44 pF kick capacitor on core_bias      |                                              |
+-------------------------+-------------------------------------------------------------+----------------------------------------------+

The core's ports gate_p and gate_m3 are the two sides of M3w's gate-resistance estimate, which lies behind the coupling MIM, and stage and feedback are the cascode drains and RF's output end. The top joins each pair, the first through rgate_m3 and the second through rwire_feedback, so both elements survive the core's extraction.

M1w and M3w share one current and both take the input, M1w at its gate and M3w through the coupling MIM, whose ratio k is 0.85 at 0.915 GHz. RF runs from the output node to the input, so the output sits at M1w's Vgs and M1w biases itself at the current that M3w copies from the mirror's core diode. The diode's cascode shares cascode_p with M4w, so M3w copies the diode at a matched source-drain voltage. The follower's bias resistor from follower_level is also the output node's AC load, about 0.8 kohm with the cascodes, which lets Gm exceed 1/Rs at the match. At tt the core draws 2.07 mA in normal mode and 1.16 mA in low-power mode, where the switch shortens 110 ohm of RF, and the follower 0.61 and 0.23 mA. The low-power core current is above the 0.8 mA of the first plan because S11 at ss_cold needs it. A sink leg that the mirror switches on in low-power mode alone provides it, and the follower runs below the plan's 0.3 mA in that mode to pay for it (doc/failures.rst, Wideband low-power match on the extraction). The low-power supply power is 2.99 mW against 3 mW.

With rf_in open behind the DC block, RF and the input capacitance put a pole near 0.15 GHz inside the loop, and the first cut had as little as 31 degrees of phase margin. The 0.33 pF MIM across RF's middle segment adds a zero near 1.4 GHz and brings the margin to 48 degrees at worst. The stability bench breaks the loop at rwire_feedback in the top with Middlebrook's double injection. Breaking it there rather than inside RF's first segment, as the schematic bench first did, moved the margin at tt by 0.1 degree.

Feedback sweep
^^^^^^^^^^^^^^

``make feedback-sweep`` (scripts/feedback_sweep.py) sweeps the core current (1.5, 2.0 and 2.5 mA) and the M1w to M3w width ratio (0.25 to 0.7 with M3w at 960 um) at tt, ss_cold and ff_hot, on the core with its bias levels from sources. For each point it takes a1, a2 and a3 of the open-loop stage from a DC transfer sweep that drives M3w's gate with k times the input, predicts the closed-loop intercept from the distortion study's shunt-feedback formula, and runs a two-tone test of the closed loop at 0.910 and 0.920 GHz with 128 steps a period, with NF and S11 at 0.915 GHz. doc/feedback_sweep.csv and doc/figures/feedback_sweep.png hold the result, made on the core at commit a858351, before RF was split and the third coupling unit was added.

a2 cancels only at ff_hot, near a ratio of 0.7 at 2.0 mA and between 0.55 and 0.7 at 2.5 mA. At tt it falls from 36 to 26 per volt between ratios 0.4 and 0.7 at 2.0 mA, and at ss_cold it stays at 66 to 78 per volt. The loop's second-order term adds only about 6 % to a3 at these loop gains (about 1.1 at tt), so the cancellation changes the intercept little. a3 grows with M1w's width, and the two-tone intercept of the core rises as the ratio falls. NF falls as the ratio and the current rise. The chosen point is 2.0 mA and a ratio of 0.4 (M1w 385 um), the best worst-corner two-tone intercept among the ratios whose worst NF lies within 0.1 dB of the lowest. There the two-tone intercept of the core is -2.5 dBm at tt, -3.7 dBm at ss_cold and -4.1 dBm at ff_hot, S11 is -19 dB or less at all three corners, and NF is 3.53, 2.59 and 4.40 dB, so the point misses NF at ff_hot as the design does (below). At ratios of 0.4 and above at 2.0 mA the formula reads 0.3 to 1.3 dB below the two-tone run. Where the DC a3 is near zero (ratio 0.25, and ss_cold at 1.5 mA) the formula fails and predicts +1 to +11 dBm where the two-tone run reads -1 to -4 dBm.

Results
^^^^^^^

``signoff run signoff/annola_wideband.toml`` (kind models, its own corners and rows) ends SIGNOFF OPEN in the clean-clone CI run of commit 16c48bb, with all four of the variant's blocks extracted. The figures in this section come from that run unless a make target or an attempt is named. Every row is met at every corner and over the 20 fixed-seed samples except two. nf_normal reads 4.93 dB at ss_hot and 4.19 dB at ff_hot against 4.0 dB and stands in signoff/pending with its attempts (doc/attempts/wideband_nf.rst). In the kit's models the input pair's channel noise per mS is about 2.5 times what the plan assumed, and the constant-gm reference leaves the hot slow corner with too little current. iip3_normal, the model's normal-mode intercept at 0.915 GHz, reads -10.69 dBm at ss_cold against -10 dBm, -9.04 dBm at ss_hot and -7.22 dBm at tt, and stands open in signoff/pending (doc/attempts/wideband_iip3.rst). The follower sets it, and ss_cold runs the follower at about 0.6 times its typical current. The model's gain agrees with the transistors' .ac gain within 0.050 dB at both carriers, in both modes and at every corner, and a two-tone run of the extracted blocks at tt reads -6.95 dBm at 0.915 GHz and -3.60 dBm at 0.403 GHz, 0.27 and 0.70 dB above the model (doc/model.rst, Wideband variant). The tightest rows that are met are s11_lowpower, -7.19 dB at ss_cold, and power_lowpower, 2.99 mW at tt, which the low-power leg trades against each other. The planted fault switch_across_whole_feedback moves the low-power switch's drain to the output node in the core's netlist and drawing, so that low-power mode shorts all of RF, and fails gain_lowpower.

Layout
------

Each block is a Magic Tcl script under layout/, built by ``make layout`` into build/layout/. The scripts place the kit's generated devices and draw the wires between them with box and paint commands. Every port is labelled on metal in the block's top cell, and each block passes Magic DRC and netgen LVS in its own configuration, signoff/<block>.toml. The areas are the bounding boxes that ``signoff run`` reports for each block's configuration.

annola_core (12923 um2) paints the 120 stacks in two rows of 60 on either side of a poly bus that carries M1's gate. Each stack is a source strip, M1's gate, the shared island, M2's gate and a drain strip, with neighbours mirrored so that they share source and drain strips. Row B is row A mirrored about the bus, so every M1 finger meets the bus 0.34 um from its diffusion and every M2 finger meets its own row's bus, on the far side, at the same distance. Each stack keeps its shared island to itself, because Magic gives every finger that borders a joined node the whole node's junction area. The source bands run beside the bus and the drain bands on the outer side of each row, on metal 2 and metal 3. Cin's four units have their top plates joined on metal 4, with links that cross row B to the bus. RB, the cascode decoupling with its damping resistors, the tuning capacitor, both shunts, the 20-finger switch, four 30 by 30 um supply decoupling capacitors and a vss guard ring complete the block.

annola_bias (2733 um2) draws the nfet pair as two rows of 7.2 by 0.6 um fingers. Each row repeats wide, wide, unit, wide, wide four times, so the unit's 16 fingers and the wide device's 64 share one centroid, and each row ends in a two-finger dummy on vss. The pfet diode and mirror interdigitate in one row of 5 by 1 um fingers, diode, mirror, mirror, diode four times over, with a dummy at each end. RS, the start-up pull-up, sense device and switch, and the 1 pF filter MIM sit beside them inside a vss guard ring. The start-up switch's source leaves on the port start_return.

annola_mirror (5190 um2) puts the pfet units of the replica, buffer and cascode legs and the charge-balance devices in three interleaved rows with dummies at both ends and pbias bars between the rows. The series switches, the mode inverters, the replica, the stacked cascode-bias diodes, the buffer diode and the core_bias filter sit below. The replica is drawn in 12 fingers of 2.25 um, the width of M1's, so that both carry the same current per um. Its shared columns are joined round the strip ends by diffusion bridges, since LVS needs one net for the fingers' shared node. Magic then gives that node more junction area than it has, which only adds a little capacitance at a node that carries no signal.

annola_buffer (573 um2) holds the follower in 24 fingers of 2.5 um, its sink and the three gate damping units side by side.

annola_wideband_core (26327 um2) draws M1w in two rows of 77 fingers and M3w in six rows of 64, with M2w in one row of 32 and M4w in two rows of 48 beside them. Every finger meets a poly gate bus at both ends and the buses join a metal 1 spine, so each finger is fed from both ends. Neighbouring rows of M3w share the bus between them, and M1w's buses carry two rows of contacts. Metal 3 combs and bars carry vss, M1w's drains, the output node, M3w's drains and vdd. RF is one row of five 5.73 um wide segments with a dummy at each end, and each bias resistor is two equal segments between dummies, every dummy with both ends on vss. The low-power switch sits beside RF in a p-well over deep n-well, because its body is tied to the input, with its body tap on the input and an n-well ring on vdd round the deep n-well. The 13 MIMs, the substrate taps and a vss guard ring complete the block.

annola_wideband_mirror (3107 um2) puts the buffer legs on pbias in one row, three always-on fingers spread among five switched ones, with a dummy at each end and the series switch beside them. An nfet row holds the core diode's sink with its low-power leg beside it, the buffer diode, then the 24 bottom fingers of the cascode_n stack with the stack's 4 diode fingers in their middle. A pfet row holds the core diode, its cascode and the cascode_n leg, with a leg finger at each end. Every finger of these tracking devices runs the same way, source on the left. The three resistors are arrays with a vss dummy at each end, and the hold and kick MIMs sit above the rows, inside a vss guard ring with an n-tap line on vdd.

doc/figures/ holds a picture of each layout, drawn from the GDS by scripts/layout_picture.py through KLayout.

Sign-off
--------

signoff/annola.toml (kind models) includes the locked limits, lists the four leaf blocks and gives each its layout key, so every row there runs on the extractions. signoff/annola_core.toml, signoff/annola_bias.toml, signoff/annola_mirror.toml and signoff/annola_buffer.toml (kind analog) each judge one block's own row with that block alone extracted, with DRC and LVS. annola_bias's row is the start-up row at both temperature ends. Unmet rows, parts not built yet and the review's open aims stand in signoff/pending, which CI prints. There is no logic, since the mode pin drives the mirror's switches through a transistor inverter, so no logic bench, reset test or OpenROAD flow applies. Three faults are planted. A swapped mode polarity in the mirror's netlist and layout fails gain_normal, and an open follower drain in the buffer's layout fails LVS. The third draws the buffer's bias diode at the kit's minimum length of 0.15 um in the mirror's netlist and layout alike, so the sink no longer mirrors it 10:1 and the follower loses part of its bias. DRC and LVS stay clean. In the clean-clone CI run of commit 6854f8c the fault takes the model's IIP3 to -9.18 dBm at tt, -11.18 dBm at ss_cold, -10.20 dBm at ss_hot, -12.11 dBm at ff_cold and -7.12 dBm at ff_hot, where ff_cold's sweep compresses past the first set of amplitudes in both modes and its second sweep fits. iip3_normal fails at ff_cold alone, by 0.11 dB. The two-row core's intercept is about 1.1 dB higher than the first drawing's at tt, so the same slip that failed three corners of the first drawing now fails one.

signoff/annola_wideband.toml (kind models) holds the variant's own rows with its five corners and gives all four of its blocks their layout keys. signoff/annola_wideband_core.toml and signoff/annola_wideband_mirror.toml (kind analog) judge nf_normal with the core alone extracted and bias_settle with the mirror alone extracted, with DRC and LVS. The variant has two planted faults. switch_across_whole_feedback moves the low-power switch's drain to the output node in the core's netlist and drawing alike, so that low-power mode shorts all of RF, and fails gain_lowpower. wideband_mirror_switched_leg_on_reference gives the switched buffer leg's fingers the always-on leg's drain track in the mirror's drawing alone, which LVS finds.

CI runs on 8 cores and aims at 30 minutes, which it misses. On a clean clone with an empty HOME and with nothing else running, it took 41.7 minutes and 307 core-minutes at commit 16c48bb and 45.9 minutes and 338 core-minutes at commit 495ca17, against 24.3 minutes and 172 core-minutes at commit 9b17dcf, before the variant's core and mirror were drawn. ``make test`` starts every configuration at once and prints their logs when all have ended. The rows of signoff/annola.toml and of signoff/annola_wideband.toml then ran side by side for about 26 minutes, and the buffer diode fault, which runs the 2.4 GHz model bench again at every corner and sweeps ff_cold twice, took 14 minutes after them. Run alone, signoff/annola_wideband.toml takes about 76 core-minutes, of which its model bench takes about 57, because every one of the drawn core's 686 fingers is a device of its own and a transient runs about 30 times slower than on the schematic. The four 2.4 GHz block configurations and the variant's two take a few minutes together. Saving only the vectors that each transient reads cut a 2.4 GHz tone run by a fifth with the same figures. Further cuts that this run points to, none of them made yet, are fewer and wider fingers in M3w and its cascode, whose gate resistance barely moves NF, a shorter mode-edge run in the 2.4 GHz model bench, and a model bench that starts its tones with the bias networks already charged. Each ngspice run has one thread, fixed seeds and counted limits, and both model benches hold their runs to one per core over all corners.
