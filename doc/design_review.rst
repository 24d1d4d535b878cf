Design review
=============

The plan was reviewed before design work by reading and hand calculation against the requirements, and each finding below was fixed in the plan as stated. A second reading of the plan added case R1. The first whole circuit was then reviewed on its schematic at every corner and at crossings, which added DR12 to DR19. The last column names the test or run that covers each finding, and says what has not been run yet. Its figures are from ``signoff run signoff/annola.toml`` in the clean-clone CI run of commit 6854f8c, with all four blocks extracted, unless a make target, the schematic or another commit is named.

+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| Id   | Severity | Failing case                              | Fix                                       | Covered by                                |
+======+==========+===========================================+===========================================+===========================================+
| DR1  | high     | A Q 8 drain tank of about 70 ohm needs Ld | Poly shunts across a larger Ld set the    | ac at every corner: gain_normal 14.41 to  |
|      |          | near 0.5 nH, and the MIM corners move f0  | load. Ld is now 5.5 nH with 200 ohm fixed | 14.69 dB. make crossings: 13.67 dB at     |
|      |          | enough to take gain_normal to about 12.5  | and 260 ohm switched.                     | least (ss, passives low, 1.62 V, -40 C).  |
|      |          | dB at ss_hot.                             |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR2  | high     | Low-power gain near 8.6 dB at the worst   | A pfet switch opens part of the shunt in  | ac: gain_lowpower 9.98 dB at ss_cold;     |
|      |          | corner, below 9 dB.                       | low-power mode.                           | gain_lowpower_mismatch 10.44 dB worst of  |
|      |          |                                           |                                           | 20; make crossings: 9.98 dB at least.     |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR3  | high     | With the cascode gate on vdd the replica  | One cascode bias drives both cascode      | power_normal 10.81 mW; make vdd-sweep     |
|      |          | and core M1 sit at different Vds, and the | gates.                                    | (schematic): core over replica 9.47 to    |
|      |          | core runs 10 to 50 % above its ratio.     |                                           | 9.52 from 1.62 to 1.98 V.                 |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR4  | high     | A typical point on the expansive side of  | The Qs sweep runs at tt, ss_cold and      | make qs-sweep; iip3_normal on the model:  |
|      |          | the gm3 null reads -18 to -20 dBm at      | ff_hot, and the point is chosen by the    | -6.43 dBm at ss_cold, compressive (a3/a1  |
|      |          | ss_cold.                                  | worst corner.                             | at -140 degrees).                         |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR5  | medium   | Gain from sp puts 50 ohm across the mixer | Gain and S11 come from one .ac run with   | ac bench.                                 |
|      |          | input and reads about 5 dB low.           | the mixer input model as the load.        |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR6  | high     | A real-valued fit of a3 reads IIP3 high   | The fit is complex and reports the phase  | tests/test_iip3.py (quadrature cubic at   |
|      |          | when a3 is out of phase with a1.          | of a3/a1.                                 | 90 degrees). The model bench fits the     |
|      |          |                                           |                                           | complex a1 and a3 at every corner and     |
|      |          |                                           |                                           | prints the phase of a3/a1. make two-tone  |
|      |          |                                           |                                           | on the first drawing (commit 744b387)     |
|      |          |                                           |                                           | read -4.38 dBm at tt and -8.49 dBm at     |
|      |          |                                           |                                           | ss_cold, within 0.3 dB of that drawing's  |
|      |          |                                           |                                           | model; not run on the present core.       |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR7  | medium   | A 1:20 replica with 2 um2 of gate gives   | Replica at 1:10 with 4.05 um2 of gate,    | power_normal_mismatch 11.28 mW worst of   |
|      |          | 4.5 to 6 % current sigma, and the         | and a reference grown for matching.       | 20; see DR13.                             |
|      |          | reference had no budget.                  |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR8  | medium   | A dead mode switch passes settle_us, a    | settle_us is timed only from an edge that | mode bench; mode_current_ratio 3.89 to    |
|      |          | stuck start-up leg cancels out, and a     | crosses the midpoint; current ratio row;  | 3.96; startup bench; planted fault        |
|      |          | failed operating point turns silently     | start reference with the leg disabled by  | swapped_mode_polarity, caught by          |
|      |          | into a transient one.                     | alter; transient fallback off.            | gain_normal.                              |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR9  | medium   | Time constants of 150 ns and 50 ns need   | RB (Cin + Cgs1) about 65 ns, replica node | bias_settle 0.23 to 0.37 us over the      |
|      |          | 0.6 to 0.75 us for 5 %.                   | under 10 ns, charge injection balanced.   | corners.                                  |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR10 | medium   | RB of 10 kohm at Qs near 4 exceeds its NF | RB is 15 kohm.                            | make noise-summary (schematic): RB 0.9 %  |
|      |          | share.                                    |                                           | of the output noise at tt.                |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR11 | low      | mu is near 1.02 at 0.1 GHz whatever the   | The target is the passive floor at low    | stability bench: 1.017 to 1.021 at 0.1    |
|      |          | core does.                                | frequency and 1.2 above 1 GHz, and the    | GHz. Above 1 GHz normal mode gives 1.19   |
|      |          |                                           | bench prints where mu_min falls.          | to 1.38 and low-power mode 1.13 to 1.26,  |
|      |          |                                           |                                           | below the 1.2 target in low-power mode at |
|      |          |                                           |                                           | some corners but above 1. See DR14.       |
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
|      |          | high. The corners run ss only at 1.62 V.  |                                           | corner: start error 0.033 % and leg       |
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
| DR14 | medium   | mu_min equals 1/max abs(S22) of the mixer | Locked row kept. 34 ohm of damping with   | stability_out 2.84 at least, with the     |
|      |          | model's series capacitor, so the figure   | the 19.5 ohm gate estimate in series with | second port DC-coupled at rf_out;         |
|      |          | cannot show a lost margin.                | the follower's gate, and 51 ohm between   | drain_real 3.61 ohm and cascode_real 9.65 |
|      |          |                                           | the cascode decoupling and M2's gates.    | ohm at least, both modes.                 |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR15 | medium   | Low-power gain above normal gain at tt    | Part of the shunt stays in low-power mode | gain_step 2.30 to 4.41 dB at every        |
|      |          | and a spread of 8.5 dB over the corners.  | (200 ohm), and 260 ohm is switched.       | corner; gain_lowpower 9.98 dB at least.   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR16 | medium   | Qs computed from BSIM's intrinsic cgs,    | Cgs1 from the gate's input admittance at  | make qs-sweep (schematic): Cgs1 304.8 fF  |
|      |          | which leaves out overlap and gate-bulk    | 2.44 GHz through a 0 V probe on every     | and Qs 4.28 at the chosen 270 um, where   |
|      |          | parts.                                    | stack.                                    | the intrinsic cgs gave 8.9. The width     |
|      |          |                                           |                                           | stands.                                   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR17 | medium   | The single-tone fit at tt reads well      | The model bench extrapolates the bias     | Model bench (signoff run                  |
|      |          | above a two-tone run, and the ss_cold     | settling from three windows of each run,  | signoff/annola.toml): -6.43 dBm at        |
|      |          | margin is under 1 dB.                     | and its fit takes the longest window      | ss_cold, 5.6 dB above the limit. make     |
|      |          |                                           | whose departure from a1 A rises with a    | two-tone on the first drawing (commit     |
|      |          |                                           | slope of 2.7 to 3.3 and which passes the  | 744b387): -8.49 dBm at ss_cold and -4.38  |
|      |          |                                           | 0.3 dB test. The two-tone target runs at  | dBm at tt, slopes 2.91 to 3.24, within    |
|      |          |                                           | tt and ss_cold and records the IM3 slope  | 0.3 dB of that drawing's model.           |
|      |          |                                           | at each level.                            |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| DR18 | low      | M1 has 0.13 V of Vds above Vdsat at       | Two stacked weak-inversion diodes set     | make operating-point (schematic): M1      |
|      |          | ss_cold (drain 0.21 V).                   | cascode_bias and follow the core's Vgs.   | drain 0.58 V at ss_cold, 0.51 V above     |
|      |          |                                           |                                           | Vdsat, and at least 0.30 V above Vdsat at |
|      |          |                                           |                                           | every point.                              |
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
| DR23 | low      | The stability_out figures did not say     | Every figure states that condition.       | No run, documents only.                   |
|      |          | that the second port is DC-coupled at     |                                           |                                           |
|      |          | rf_out, so its 50 ohm carries the         |                                           |                                           |
|      |          | follower's bias current.                  |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+

The second review also found that the start-up leg is needed only at -40 C. With the reference grown for DR13, the startup bench's second ramp shows it needed at 85 C too, at every corner but ff at 1.98 V. None of the 18 crossings of ``make crossings`` misses a limit on the extracted blocks. The smallest margins are 1.54 dB on normal gain, 0.79 dB on NF and 0.40 dB on the gain step.

Review of the wideband plan
---------------------------

The wideband variant's plan was reviewed by reading and hand calculation against its own rows, with the reused reference and follower read from their netlists, before its circuit was built. The last column names the run that covers each finding, from ``signoff run signoff/annola_wideband.toml`` on the variant's extracted blocks in the clean-clone CI run of commit 16c48bb unless a make target is named.

+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| Id   | Severity | Failing case                              | Fix                                       | Covered by                                |
+======+==========+===========================================+===========================================+===========================================+
| WR1  | high     | A Gm of 50 mS at 2 mA in long input       | Cascodes M2w and M4w take the Miller part | ac at every corner: input capacitance     |
|      |          | devices puts 0.8 to 1.4 pF each and the   | off the input, M1w and M3w run at L 0.15  | 0.40 pF normal and 0.77 pF low power at   |
|      |          | Miller part of RF's overlap on the input, | um, and the low-power current is raised.  | most, s11_normal -12.3 dB and             |
|      |          | so S11 at 0.96 GHz reads -7.9 to -9.6 dB, | The input holds at most 2.2 pF at 0.96    | s11_lowpower -7.19 dB at worst (ss_cold); |
|      |          | and at 0.5 mA no RF meets both low-power  | GHz.                                      | nf_normal misses at ss_hot and ff_hot,    |
|      |          | rows.                                     |                                           | listed in signoff/pending.                |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| WR2  | high     | M3w at about 1.2 V of source-drain        | A cascoded core diode whose cascode       | power_normal 5.40 mW at tt;               |
|      |          | voltage against its diode's 0.65 to 0.7 V | shares cascode_p with M4w, so M3w copies  | power_normal_mismatch 5.69 mW worst of    |
|      |          | adds about 0.55 mA and takes normal power | it at a matched source-drain voltage.     | 20.                                       |
|      |          | to 6.3 mW at tt.                          |                                           |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| WR3  | medium   | A 50 kohm bias resistor on M3w's gate     | 5 kohm on M3w's gate (34 ns with 6.7 pF), | bias_settle 0.25 us at worst (ss_hot),    |
|      |          | gives about 0.6 us and a 2.2 us settling  | a kick capacitor on core_bias, and 1.1    | both edges.                               |
|      |          | after a mode edge.                        | kohm on the follower's coupling (2.3 ns). |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| WR4  | medium   | With the 50 ohm source attached the       | The loop is probed with rf_in open behind | stability bench at every corner:          |
|      |          | matched loop gain stays below one, so the | the DC block, by double injection at the  | phase_margin 50.8 degrees at worst        |
|      |          | phase-margin row has nothing to read.     | wire in the top that closes it, and a     | (ss_hot), stability_out 2.99 at least     |
|      |          |                                           | 0.33 pF lead MIM across RF's middle       | with the second port DC-coupled at        |
|      |          |                                           | segment sets the margin.                  | rf_out.                                   |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
| WR5  | medium   | A DC transfer sweep sees M1w alone, since | The sweep drives M3w's gate with k times  | make feedback-sweep at tt, ss_cold and    |
|      |          | the coupling MIM is open at DC, and M3w's | the input, k from an ac run at 0.915 GHz, | ff_hot (doc/feedback_sweep.csv, at commit |
|      |          | gate tied to the input sets the ratio for | and the ratio is chosen by the closed     | a858351); k 0.78 to 0.81 there.           |
|      |          | k = 1 where the circuit has about 0.8.    | loop's two-tone intercept.                |                                           |
+------+----------+-------------------------------------------+-------------------------------------------+-------------------------------------------+
