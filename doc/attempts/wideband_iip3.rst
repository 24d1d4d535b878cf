Wideband intercept
==================

The variant's row iip3_normal holds the model's normal-mode IIP3 at 0.915 GHz at -10 dBm or more at every corner. With the core and mirror extracted, ``signoff run signoff/annola_wideband.toml`` at commit 55e6054 reads -10.68 dBm at ss_cold, -9.04 dBm at ss_hot, -7.22 dBm at tt, -5.70 dBm at ff_cold and -4.42 dBm at ff_hot. The low-power leg added after that run leaves normal mode unchanged. The row stays open in signoff/pending with the ss_cold figure.

Analysis
--------

In the feedback sweep (doc/feedback_sweep.csv) at tt, the two-tone intercept referred to the core's output node is -0.96 dBm, while the same run's intercept at the mixer is -6.01 dBm. The follower, which sees the input about 19 dB up, therefore sets the intercept, and its normal-mode current of 0.61 mA at tt comes from the same buffer legs as the core's. The constant-gm reference runs ss_cold at about 0.6 times the typical current, so the follower there has about 0.37 mA.

Attempts
--------

+----+------------------------------------------------------------------+--------------------------------------------------+
| No | Change                                                           | Result                                           |
+====+==================================================================+==================================================+
| 1  | a quarter of the follower's current moved into the core in both  | -13.47 dBm at ss_cold and -9.40 dBm at tt, model |
|    | modes (0.46 mA follower, core 8 % higher), tried for the         | bench on the extractions; taken back             |
|    | low-power match                                                  |                                                  |
+----+------------------------------------------------------------------+--------------------------------------------------+
| 2  | follower at 0.69 mA in normal mode, with a sixth switched buffer | supply power 5.52 mW at tt; at ss_cold the model |
|    | finger and a narrower core sink so that the core current holds,  | bench refused the normal-mode fit at 0.915 GHz   |
|    | on a copy of the extracted netlist                               | (4 to 16 mV moved 0.54 dB without its largest    |
|    |                                                                  | amplitude), so no figure was read                |
+----+------------------------------------------------------------------+--------------------------------------------------+

The first attempt shows the follower's current setting the intercept, at about 1.1 dB of IIP3 per dB of follower current with the core's own change included. By that slope the second would bring ss_cold to about -9.5 dBm, for 0.12 mW more at tt, but no run has confirmed it. It needs a model bench whose sweep keeps four amplitudes in the third-order region when the follower is more linear, which is not built yet.
