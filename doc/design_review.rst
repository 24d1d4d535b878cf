Design review
=============

The plan was reviewed before design work by reading and hand calculation against the requirements, and each finding below was fixed in the plan as stated. A second reading of the plan added case R1. The last column names the test or run that covers each finding, and says what has not been run yet. Its figures are from the schematic, in ``signoff run signoff/annola.toml`` unless a make target is named.

+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| Id   | Severity | Failing case                              | Fix                                       | Covered by                                |
+======+==========+===========================================+===========================================+===========================================+
| DR1  | high     | A Q 8 drain tank of about 70 ohm needs    | A res_high_po shunt across a larger Ld    | ac at every corner: gain_normal 15.1 to   |
|      |          | Ld near 0.5 nH, and the MIM corners move  | (5 nH) sets the load, with a loaded Q of  | 16.8 dB. The crossing run with capacitors |
|      |          | f0 enough to take gain_normal to about    | 1.7 in normal mode.                       | high at typical transistors is not run    |
|      |          | 12.5 dB at ss_hot.                        |                                           | yet (pending: crossings).                 |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR2  | high     | Low-power gain near 8.6 dB at the worst   | A pfet switch opens part of the shunt in  | ac: gain_lowpower 11.1 dB at ss_cold,     |
|      |          | corner, below 9 dB.                       | low-power mode (600 ohm against 136 ohm). | 13.2 dB at ss_hot; gain_lowpower_mismatch |
|      |          |                                           |                                           | 16.0 dB worst of 20.                      |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR3  | high     | With the cascode gate on vdd the replica  | One low-voltage cascode bias drives both  | power_normal 10.67 mW; every bench prints |
|      |          | and core M1 sit at different Vds, and the | cascode gates; both M1 drains sit near    | the core current; make vdd-sweep: core    |
|      |          | core runs 10 to 50 % above its ratio.     | 0.38 V at tt.                             | over replica 9.39 to 9.23 from 1.62 to    |
|      |          |                                           |                                           | 1.98 V.                                   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR4  | high     | A typical point on the expansive side of  | The Qs sweep runs at tt, ss_cold and      | make qs-sweep: -11.3 dBm at ss_cold for   |
|      |          | the gm3 null reads -18 to -20 dBm at      | ff_hot, and the point is chosen by the    | the chosen point, compressive there.      |
|      |          | ss_cold.                                  | worst corner.                             | iip3_normal on the model is pending.      |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR5  | medium   | Gain from sp puts 50 ohm across the mixer | Gain and S11 come from one .ac run with   | ac bench.                                 |
|      |          | input and reads about 5 dB low.           | the mixer input model as the load.        |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR6  | high     | A real-valued fit of a3 reads IIP3 high   | The fit is complex and reports the phase  | tests/test_iip3.py (quadrature cubic at   |
|      |          | when a3 is out of phase with a1.          | of a3/a1.                                 | 90 degrees). The two-tone make target is  |
|      |          |                                           |                                           | pending.                                  |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR7  | medium   | A 1:20 replica with 2 um2 of gate gives   | Replica at 1:10 with 4.05 um2 of gate and | power_normal_mismatch 11.77 mW worst of   |
|      |          | 4.5 to 6 % current sigma, and the         | a budget for the reference; the reference | 20; gain rows with 20 samples.            |
|      |          | reference had no budget.                  | pair was widened (doc/failures.rst).      |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR8  | medium   | A dead mode switch passes settle_us, a    | settle_us is timed only from an edge that | mode bench; mode_current_ratio, a row of  |
|      |          | stuck start-up leg cancels out, and a     | crosses the midpoint; current ratio row;  | the project's configuration; startup      |
|      |          | failed operating point turns silently     | start reference with the leg disabled by  | bench; planted fault                      |
|      |          | into a transient one.                     | alter; transient fallback off.            | swapped_mode_polarity.                    |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR9  | medium   | Time constants of 150 ns and 50 ns need   | RB (Cin + Cgs1) about 65 ns, replica node | bias_settle 0.20 to 0.34 us over the      |
|      |          | 0.6 to 0.75 us for 5 %.                   | under 10 ns, charge injection balanced.   | corners.                                  |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR10 | medium   | RB of 10 kohm at Qs near 4 exceeds its NF | RB is 15 kohm.                            | noise bench: RB 1.7 % of the output noise |
|      |          | share.                                    |                                           | at tt.                                    |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR11 | low      | mu is near 1.02 at 0.1 GHz whatever the   | The target is the passive floor at low    | stability bench: 1.016 to 1.023 at        |
|      |          | core does.                                | frequency and 1.2 above 1 GHz, and the    | 0.1 GHz. Above 1 GHz normal mode gives    |
|      |          |                                           | bench prints where mu_min falls.          | 1.18 to 1.38 and low-power mode 1.09 to   |
|      |          |                                           |                                           | 1.23, below the 1.2 target at tt and the  |
|      |          |                                           |                                           | ss corners but above 1.                   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| R1   | high     | A cubic-only fit of a sweep to 60 mV,     | The fit has a complex fifth-order term,   | tests/test_iip3.py runs the exact case    |
|      |          | with a3/a1 = +280 V^-2 and a5/a1 =        | still returns a1 and a3, and fails when   | and recovers -13.2 dBm; another test      |
|      |          | -3e4 V^-4, reads about -10.6 dBm where    | dropping the largest amplitude moves IIP3 | drives a sweep deep into compression and  |
|      |          | the truth is -13.2 dBm, so the IIP3 row   | by more than 0.3 dB.                      | checks that the measurement refuses it.   |
|      |          | would pass a corner that misses.          |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
