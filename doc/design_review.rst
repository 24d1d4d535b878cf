Design review
=============

The plan was reviewed before design work by reading and hand calculation against the requirements, and each finding below was fixed in the plan as stated. A second reading of the plan added case R1. The first whole circuit was then reviewed on its schematic at every corner and at crossings, which added DR12 to DR19. The last column names the test or run that covers each finding, and says what has not been run yet. Its figures are from ``signoff run signoff/annola.toml``, on the extracted core, mirror and follower, unless a make target or the schematic is named.

+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| Id   | Severity | Failing case                              | Fix                                       | Covered by                                |
+======+==========+===========================================+===========================================+===========================================+
| DR1  | high     | A Q 8 drain tank of about 70 ohm needs Ld | Poly shunts across a larger Ld set the    | ac at every corner: gain_normal 14.98 to  |
|      |          | near 0.5 nH, and the MIM corners move f0  | load. Ld is now 6.5 nH with 200 ohm fixed | 16.23 dB. make crossings: 14.54 dB at     |
|      |          | enough to take gain_normal to about 12.5  | and 260 ohm switched.                     | least (ff, passives low, 1.62 V, 85 C).   |
|      |          | dB at ss_hot.                             |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR2  | high     | Low-power gain near 8.6 dB at the worst   | A pfet switch opens part of the shunt in  | ac: gain_lowpower 11.73 dB at ss_cold;    |
|      |          | corner, below 9 dB.                       | low-power mode.                           | gain_lowpower_mismatch 12.05 dB worst of  |
|      |          |                                           |                                           | 20; make crossings: 11.73 dB at least.    |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR3  | high     | With the cascode gate on vdd the replica  | One cascode bias drives both cascode      | power_normal 10.74 mW; make vdd-sweep     |
|      |          | and core M1 sit at different Vds, and the | gates.                                    | (schematic): core over replica 9.37 to    |
|      |          | core runs 10 to 50 % above its ratio.     |                                           | 9.41 from 1.62 to 1.98 V.                 |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR4  | high     | A typical point on the expansive side of  | The Qs sweep runs at tt, ss_cold and      | make qs-sweep; iip3_normal on the model:  |
|      |          | the gm3 null reads -18 to -20 dBm at      | ff_hot, and the point is chosen by the    | -8.23 dBm at ss_cold, compressive (a3/a1  |
|      |          | ss_cold.                                  | worst corner.                             | at -135 degrees).                         |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR5  | medium   | Gain from sp puts 50 ohm across the mixer | Gain and S11 come from one .ac run with   | ac bench.                                 |
|      |          | input and reads about 5 dB low.           | the mixer input model as the load.        |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR6  | high     | A real-valued fit of a3 reads IIP3 high   | The fit is complex and reports the phase  | tests/test_iip3.py (quadrature cubic at   |
|      |          | when a3 is out of phase with a1.          | of a3/a1.                                 | 90 degrees). The model bench fits the     |
|      |          |                                           |                                           | complex a1 and a3 at every corner and     |
|      |          |                                           |                                           | prints the phase of a3/a1. make two-tone  |
|      |          |                                           |                                           | on the extracted blocks reads -4.38 dBm   |
|      |          |                                           |                                           | at tt and -8.49 dBm at ss_cold, within    |
|      |          |                                           |                                           | 0.3 dB of the model.                      |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR7  | medium   | A 1:20 replica with 2 um2 of gate gives   | Replica at 1:10 with 4.05 um2 of gate,    | power_normal_mismatch 11.27 mW worst of   |
|      |          | 4.5 to 6 % current sigma, and the         | and a reference grown for matching.       | 20; see DR13.                             |
|      |          | reference had no budget.                  |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR8  | medium   | A dead mode switch passes settle_us, a    | settle_us is timed only from an edge that | mode bench; mode_current_ratio 3.84 to    |
|      |          | stuck start-up leg cancels out, and a     | crosses the midpoint; current ratio row;  | 3.95; startup bench; planted fault        |
|      |          | failed operating point turns silently     | start reference with the leg disabled by  | swapped_mode_polarity, caught by          |
|      |          | into a transient one.                     | alter; transient fallback off.            | gain_normal.                              |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR9  | medium   | Time constants of 150 ns and 50 ns need   | RB (Cin + Cgs1) about 65 ns, replica node | bias_settle 0.23 to 0.37 us over the      |
|      |          | 0.6 to 0.75 us for 5 %.                   | under 10 ns, charge injection balanced.   | corners.                                  |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR10 | medium   | RB of 10 kohm at Qs near 4 exceeds its NF | RB is 15 kohm.                            | make noise-summary (schematic): RB 1.2 %  |
|      |          | share.                                    |                                           | of the output noise at tt.                |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR11 | low      | mu is near 1.02 at 0.1 GHz whatever the   | The target is the passive floor at low    | stability bench: 1.016 to 1.021 at 0.1    |
|      |          | core does.                                | frequency and 1.2 above 1 GHz, and the    | GHz. Above 1 GHz normal mode gives 1.21   |
|      |          |                                           | bench prints where mu_min falls.          | to 1.38 and low-power mode 1.14 to 1.30,  |
|      |          |                                           |                                           | below the 1.2 target in low-power mode at |
|      |          |                                           |                                           | tt and the ss corners but above 1. See    |
|      |          |                                           |                                           | DR14.                                     |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| R1   | high     | A cubic-only fit of a sweep to 60 mV,     | The fit has a complex fifth-order term,   | tests/test_iip3.py runs the exact case    |
|      |          | with a3/a1 = +280 V^-2 and a5/a1 = -3e4   | still returns a1 and a3, and fails when   | and recovers -13.2 dBm, and another test  |
|      |          | V^-4, reads about -10.6 dBm where the     | dropping the largest amplitude moves IIP3 | checks that a sweep deep into compression |
|      |          | truth is -13.2 dBm, so the IIP3 row would | by more than 0.3 dB.                      | is refused. The model bench fits every    |
|      |          | pass a corner that misses.                |                                           | corner and mode with this test, sweeps a  |
|      |          |                                           |                                           | mode again at half the amplitudes when no |
|      |          |                                           |                                           | window passes, and fails when no window   |
|      |          |                                           |                                           | of the second sweep passes either.        |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR12 | high     | At ss, 1.98 V and -40 C the start-up leg  | xsense is two fingers of the pair's unit, | startup_supply and startup_leg_off at     |
|      |          | never turns off and the core runs 22.5 %  | so it tracks nbias.                       | 1.62 and 1.98 V and -40 and 85 C at every |
|      |          | high. The corners run ss only at 1.62 V.  |                                           | corner: start error 0.034 % and leg       |
|      |          |                                           |                                           | current 0.003 nA at most.                 |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR13 | medium   | Normal power at 3 sigma about 12.3 mW,    | Reference at about four times its gate    | power_normal_3sigma 11.65 mW with the     |
|      |          | with a core current sigma of 4.96 %.      | area, RS set again for the same core      | reference drawn. Core current sigma 4.11 %|
|      |          |                                           | current.                                  | on the 20 fixed samples (3.56 % before the|
|      |          |                                           |                                           | reference was drawn), above the 3 % aim;  |
|      |          |                                           |                                           | make mismatch-sensitivity names the       |
|      |          |                                           |                                           | replica as the largest term. Three        |
|      |          |                                           |                                           | attempts in                               |
|      |          |                                           |                                           | doc/attempts/core_current_sigma.rst;      |
|      |          |                                           |                                           | listed in signoff/pending.                |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR14 | medium   | mu_min equals 1/max abs(S22) of the mixer | Locked row kept. 51 ohm in series with    | stability_out 2.57 at least; drain_real   |
|      |          | model's series capacitor, so the figure   | the follower's gate and between the       | 2.13 ohm and cascode_real 11.1 ohm at     |
|      |          | cannot show a lost margin.                | cascode decoupling and M2's gates.        | least, both modes.                        |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR15 | medium   | Low-power gain above normal gain at tt    | Part of the shunt stays in low-power mode | gain_step 1.40 to 4.24 dB at every        |
|      |          | and a spread of 8.5 dB over the corners.  | (200 ohm), and 260 ohm is switched.       | corner; gain_lowpower 11.73 dB at least.  |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR16 | medium   | Qs computed from BSIM's intrinsic cgs,    | Cgs1 from the gate's input admittance at  | make qs-sweep (schematic): Cgs1 304.8 fF  |
|      |          | which leaves out overlap and gate-bulk    | 2.44 GHz through a 0 V probe on every     | and Qs 4.28 at the chosen 270 um, where   |
|      |          | parts.                                    | stack.                                    | the intrinsic cgs gave 8.9. The width     |
|      |          |                                           |                                           | stands.                                   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR17 | medium   | The single-tone fit at tt reads well      | The model bench extrapolates the bias     | Model bench (signoff run                  |
|      |          | above a two-tone run, and the ss_cold     | settling from three windows of each run,  | signoff/annola.toml): -8.23 dBm at        |
|      |          | margin is under 1 dB.                     | and its fit takes the longest window      | ss_cold with slope 3.08, 3.8 dB above the |
|      |          |                                           | whose departure from a1 A rises with a    | limit. make two-tone: -8.49 dBm at        |
|      |          |                                           | slope of 2.7 to 3.3 and which passes the  | ss_cold and -4.38 dBm at tt, slopes 2.91  |
|      |          |                                           | 0.3 dB test. The two-tone target runs at  | to 3.24, within 0.3 dB of the model.      |
|      |          |                                           | tt and ss_cold and records the IM3 slope  |                                           |
|      |          |                                           | at each level.                            |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR18 | low      | M1 has 0.13 V of Vds above Vdsat at       | Two stacked weak-inversion diodes set     | make operating-point (schematic): M1      |
|      |          | ss_cold (drain 0.21 V).                   | cascode_bias and follow the core's Vgs.   | drain 0.59 V at ss_cold, 0.51 V above     |
|      |          |                                           |                                           | Vdsat.                                    |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR19 | low      | The core current falls with resistance in | The replica's ground joins the core's     | every row on the extracted blocks, with   |
|      |          | the Ls return and in the supply feeds.    | source return, and 7 pF of MIM decouples  | 0.5 ohm in the shared return.             |
|      |          |                                           | vdd from vss in the core.                 |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR20 | medium   | Every NF figure left out M1's gate        | M1/M2 redrawn as 120 stacks of 2.25 um    | nf_normal 3.58 dB at ss_hot with the      |
|      |          | resistance, which neither the extraction  | about a shared M1 bus, about 3.6 ohm. The | estimates, 3.30 dB without, against the   |
|      |          | nor the kit's models carry, about 11 ohm  | estimates of M1 (3.6 ohm) and the         | 3.3 dB aim (open in signoff/pending).     |
|      |          | for the first drawing's 60 stacks of 4.5  | follower (19.5 ohm) sit in series with    | make gate-resistance records both at      |
|      |          | um fed from one end.                      | their inputs in spice/annola.spice, and   | every corner with M2's 4.4 ohm on a copy  |
|      |          |                                           | the match was chosen again with them in   | (doc/gate_resistance.csv). The            |
|      |          |                                           | place.                                    | calculation is in doc/design.rst.         |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR21 | low      | The typical gain peaked at 2.27 to 2.30   | Ld 5.5 nH with a 40 fF tuning capacitor.  | gain_peak_normal 2.41 GHz at tt (ac); the |
|      |          | GHz, below the band.                      |                                           | datasheet's gain curve marks the peak.    |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR22 | medium   | make, the README's first command, failed  | The typical target builds the layouts     | .ci/run, which runs make and then make    |
|      |          | on a fresh clone, since the typical       | first.                                    | test on its clean checkout.               |
|      |          | target did not build the layouts.         |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+

The second review also found that the start-up leg is needed only at -40 C. With the reference grown for DR13, the startup bench's second ramp shows it needed at 85 C too, at every corner but ff at 1.98 V. None of the 18 crossings of ``make crossings`` misses a limit on the extracted blocks. The smallest margins are 1.54 dB on normal gain, 0.79 dB on NF and 0.40 dB on the gain step.
