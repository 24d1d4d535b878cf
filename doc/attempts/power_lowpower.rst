Low-power supply power
======================

The stretch row power_lowpower asks for 3 mW or less of supply power in low-power mode at tt. It gates nothing. On the extracted blocks the design draws 3.82 mW (``signoff sim signoff/annola.toml power --corner tt --samples 0``). No attempt brings it to 3 mW while gain_step stays within 1 to 5 dB at every corner. The best figure that keeps every row met is that of the design.

Analysis
--------

The split below comes from an operating point at tt in low-power mode, run outside signoff on the extracted netlist of the power run above, with each block on a supply source of its own. The replica's share is the current in its return to the core's source. The rest of the mirror is the follower's bias diode, at a tenth of the follower current, and the cascode bias leg.

+-------------------------------------+---------+---------+
| Block                               | Current | Power   |
+=====================================+=========+=========+
| core (M1/M2)                        | 0.932 mA| 1.68 mW |
+-------------------------------------+---------+---------+
| follower                            | 0.783 mA| 1.41 mW |
+-------------------------------------+---------+---------+
| mirror legs (replica 0.091 mA)      | 0.195 mA| 0.35 mW |
+-------------------------------------+---------+---------+
| reference                           | 0.210 mA| 0.38 mW |
+-------------------------------------+---------+---------+
| total                               | 2.120 mA| 3.82 mW |
+-------------------------------------+---------+---------+

3 mW at 1.8 V is 1.667 mA, so 0.453 mA has to go. The core cannot give it. Its low-power current is 7 of the replica's 30 units, mode_current_ratio reads 3.84 to 3.95 across the corners, and 6 units would take the ratio to about 4.5, past its 4.4. The reference and the replica were sized for the core current's mismatch (core_current_sigma.rst), and shrinking them gives back power_normal_3sigma margin. The follower is the lever. Each of its pfet units costs 0.144 mA with its share of the bias diode, or 0.26 mW, so the row needs the follower at 2.84 units or fewer in low-power mode, against 6 in the design.

A weaker follower costs more gain at the slow corners than at the fast ones, so the gain step's spread over the corners grows as its current falls. The low-power shunt xrfix can move the step up or down, with xrsw resized so that the normal-mode load and gain stay as they are, but it hardly changes the spread. On the schematic the spread is 2.94 dB with 6 units, 3.72 dB with 3 units and 4.46 dB with 2 units, against the 4 dB window of gain_step.

Attempts
--------

Both attempts keep 12 follower units in normal mode, so the normal-mode current and rows stay as they are. Power, gain_lowpower, gain_step, s11_lowpower and the mode ratio come from ``signoff sim signoff/annola.toml power --corner tt --samples 0``, ``signoff sim signoff/annola.toml ac --samples 0`` (all five corners) and ``signoff sim signoff/annola.toml mode --samples 0``. The schematic figures come from the same commands with ``--schematic``. The extracted figures of attempt 2 come from the mirror and core layouts redrawn with the parameters below in layout/annola_mirror.tcl and layout/annola_core.tcl, and the extracted figures of the design from the unchanged layouts. The worst value's corner follows each figure.

+----------------------------------+-----------+----------------+---------------------+----------------------+---------------------+-------------+
| Attempt                          | Netlist   | power_lowpower | gain_lowpower worst | gain_step range      | s11_lowpower worst  | Mode ratio  |
+==================================+===========+================+=====================+======================+=====================+=============+
| 0. The design, 6 of 12 follower  | schematic | 3.82 mW        | 12.18 dB, ss_cold   | 1.05 to 3.99 dB      | -10.30 dB, ff_hot   | 3.80 to 3.99|
| units in low-power mode, xrfix   +-----------+----------------+---------------------+----------------------+---------------------+-------------+
| 200 ohm, xrsw 260 ohm            | extracted | 3.82 mW        | 11.24 dB, ss_cold   | 1.50 to 4.33 dB      | -9.26 dB, ss_cold   | 3.84 to 3.95|
+----------------------------------+-----------+----------------+---------------------+----------------------+---------------------+-------------+
| 1. 3 units in low-power mode and | schematic | 3.05 mW,       | 11.25 dB, ss_cold   | 1.18 to 4.89 dB      | -10.30 dB, ff_hot   | 3.80 to 3.99|
| 9 switched, 4 switch fingers,    |           | missed         |                     |                      |                     |             |
| xrfix at L 2.49 um (about 214    |           |                |                     |                      |                     |             |
| ohm), xrsw at L 2.94 um (about   |           |                |                     |                      |                     |             |
| 238 ohm)                         |           |                |                     |                      |                     |             |
+----------------------------------+-----------+----------------+---------------------+----------------------+---------------------+-------------+
| 2. 3 units in low-power mode and | schematic | not run        | 11.61 dB, ss_cold   | 0.59 to 4.42 dB,     | -10.27 dB, ff_hot   | not run     |
| 10 switched, bias diode 5.4 um   |           |                |                     | missed at ff_cold    |                     |             |
| wide (sink at 9.26:1), 4 switch  +-----------+----------------+---------------------+----------------------+---------------------+-------------+
| fingers, xrfix at L 2.9 um (about| extracted | 2.99 mW        | 10.32 dB, ss_cold   | 1.05 to 5.00 dB,     | -9.27 dB, ss_cold   | 3.84 to 3.95|
| 236 ohm), xrsw at L 2.35 um      |           |                |                     | missed at ss_hot     |                     |             |
| (about 206 ohm)                  |           |                |                     |                      |                     |             |
+----------------------------------+-----------+----------------+---------------------+----------------------+---------------------+-------------+

Attempt 1 uses whole units only. Its gain step fits the window on the schematic, but at 3 units the follower still draws 0.39 mA and the power is 3.05 mW.

Attempt 2 widens the bias diode so that 3 units give the follower 2.78 units' worth of current, 0.364 mA, and 13 units give it the design's current in normal mode. The operating point above, repeated on its extraction, reads 1.662 mA in all and 2.99 mW, with the follower at 0.364 mA and the mirror legs at 0.156 mA. The shunts were chosen on the extraction, where the step reads about 0.4 dB higher than on the schematic. On the extraction the step spreads over 3.95 dB, from 1.05 dB at ff_cold to 5.002 dB at ss_hot, so it misses 5 dB by 0.002 dB, and no shunt value leaves more than about 0.05 dB to share between the two ends. The other rows that were run hold. Normal-mode gain at 2.44 GHz is within 0.03 dB of the design at every corner, bias_settle reads 0.37 us at ss_hot, and the 20 mismatch samples of ``signoff sim signoff/annola.toml ac --corner tt`` on the extraction give gain_lowpower_mismatch 11.87 dB (sample 19). The stability, impedance and start-up benches were not run on either attempt.

Result
------

No attempt meets power_lowpower with gain_step held at every corner. Attempt 2 reaches 2.99 mW on the extracted blocks and misses gain_step by 0.002 dB at ss_hot, and attempt 1 holds the gain step on the schematic at 3.05 mW. The figure that stands is the design's, 3.82 mW at tt on the extracted blocks. A follower current that falls with the process corner sets the limit, so a lower figure needs a low-power gain step that does not depend on the follower, or a follower bias that tracks the process less.
