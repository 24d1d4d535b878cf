Wideband noise figure
=====================

The variant's row nf_normal holds the normal-mode NF at 4.0 dB or less over 0.40 to 0.96 GHz at every corner. With the core and mirror drawn, ``signoff run signoff/annola_wideband.toml`` on their extractions reads 4.93 dB at ss_hot, 4.19 dB at ff_hot and 3.99 dB at tt (Drawn design below). On the schematic before the drawing, ``signoff sim signoff/annola_wideband.toml noise --samples 0`` reads 4.76 dB at ss_hot, 4.13 dB at ff_hot, 3.89 dB at tt, 3.55 dB at ss_cold and 3.00 dB at ff_cold, each the worst over the band. Every other row of the variant is met at every corner. The row stays open in signoff/pending with the ss_hot figure. ff_hot also misses.

Analysis
--------

In the kit's models the channel noise of M1w and M3w per mS of gm is about 2.5 times the figure that the NF budget assumed, and the pair alone gives F - 1 of about 0.88 at tt, against the 0.45 of the budget. NF falls as the core current rises, but the constant-gm reference sets the current, which runs from about 0.6 to 1.6 times its typical value over the corners, against 2.07 mA at tt in normal mode. A sweep of the core current at ss_hot on scratch decks reached 4.0 dB only at about 3.1 mA there. Scaled to tt that is about 3.5 mA of core current and about 8 mW of supply power, against the variant's 6 mW row. Meeting the row needs a reference whose current does not fall at the hot slow corner, or a core that cancels the input pair's noise, and neither is in the present plan.

Attempts
--------

Each figure below is the worst NF over the band at ss_hot on the schematic, from a copy of the noise bench run through the kit's header by scripts/simulate.py, with every other row checked at all five corners by ``signoff sim signoff/annola_wideband.toml ac noise power mode startup stability function --samples 0``.

+----+------------------------------------------------------------------+---------+----------------------------------------------+
| No | Change                                                           | NF      | Other rows                                   |
+====+==================================================================+=========+==============================================+
| 0  | first cut: RF 720 ohm, core 2.0 mA at tt, buffer_bias unfiltered | 5.01 dB | s11_lowpower, gain_step and phase_margin     |
|    |                                                                  |         | missed                                       |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 1  | 39 kohm and 2 pF filter on buffer_bias, whose diode and legs had | 4.72 dB | unchanged                                    |
|    | been about 15 % of the output noise at 0.4 GHz                   |         |                                              |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 2  | mode ratio 2:1 from the buffer legs, cascode_p resistor resized  | 4.60 dB | gain_step met, s11_lowpower still missed     |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 3  | RF split with a 0.47 pF lead MIM across its middle segment       | 4.98 dB | phase_margin met, gain down to 17.9 dB       |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 4  | lead MIM 0.21 pF, normal-only sink leg for 10 % more current     | 4.58 dB | s11_lowpower missed again (-6.89 dB)         |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 5  | lead MIM 0.33 pF                                                 | 4.69 dB | every other row met                          |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 6  | third coupling MIM unit on M3w's gate                            | 4.60 dB | every other row met, bias_settle 0.31 us     |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 7  | cascode_p drop 8 % lower                                         | 4.60 dB | every row met but power_normal_mismatch,     |
|    |                                                                  |         | 6.08 mW at sample 4 against 6 mW             |
+----+------------------------------------------------------------------+---------+----------------------------------------------+
| 8  | normal-only sink leg removed, core 2.07 mA at tt, the design     | 4.76 dB | every other row met, power_normal_mismatch   |
|    |                                                                  |         | 5.71 mW at worst                             |
+----+------------------------------------------------------------------+---------+----------------------------------------------+

Four single changes were tried on the design and left out. A follower bias resistor of 1.5 kohm gained 0.04 dB and cost 2.6 degrees of phase margin. M1w at L 0.18 um cost 0.15 dB. M1w at 500 um gained 0.06 dB but leaves the width ratio that the feedback sweep chose. The switched part of RF at 160 ohm gained 0.05 dB and took gain_step to 4.99 dB at ss_cold.

Attempt 7 read the lowest NF, 4.60 dB, but missed power_normal_mismatch. The best figure on the schematic that keeps every other row met is that of attempt 8, 4.76 dB at ss_hot.

Drawn design
------------

The extraction of the drawn core and mirror reads 4.93 dB at ss_hot, 4.19 dB at ff_hot and 3.99 dB at tt, 0.17 dB above the schematic at ss_hot. The drawing adds capacitance on M3w's gate and at the output node (doc/failures.rst, Wideband low-power match on the extraction). Moving a quarter of the follower's current into the core brought ss_hot to 4.79 dB and tt to 3.91 dB at the same power, but took the normal-mode intercept at ss_cold from -10.68 to -13.47 dBm, so it was taken back. The best figure of the drawn design that keeps the intercept where it was is 4.93 dB at ss_hot.
