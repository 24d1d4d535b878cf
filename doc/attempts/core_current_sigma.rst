Core current sigma
==================

The design review (DR13) aimed the core current's mismatch sigma at 3 % or less at tt, so that power_normal_3sigma keeps margin to its 12 mW. On the extracted blocks the sigma was 3.56 % over the 20 fixed-seed samples of ``signoff run signoff/annola.toml``, and power_normal_3sigma read 11.55 mW, with the reference still a schematic. With the reference drawn, in the clean-clone CI run of commit 6854f8c, the sigma reads 4.11 % and power_normal_3sigma 11.65 mW, which draws other numbers for the same seeds (doc/design.rst, Mismatch). The attempts below were made before the reference was drawn. The aim stays open in signoff/pending with the present figure.

Analysis
--------

The core copies the Vgs of the replica M1r at a gm/I near 13 per volt, so the replica's threshold mismatch is the largest term, +1.80 % of core current for one sigma (Mismatch in doc/design.rst). Its term falls as the square root of its gate area. A larger M1r at the same length needs a larger replica current for the same core current, which costs supply power. A longer M1r at the same current keeps the power, but it no longer matches the core's short-channel M1 over process and temperature.

Attempts
--------

Each attempt changed spice/annola_mirror.spice in a copy of the project and ran ``signoff sim signoff/annola.toml power --corner tt --schematic`` with the default seed and with ``--seed`` 2, 3 and 4, 20 samples each. The sigma is the RMS of the four draws. The drawn mirror was not changed, so these figures are from the schematic.

+-----------------------------------+--------------------+-------------------------+-----------------------------+
| Attempt                           | Core current at tt | Sigma, four draws (RMS) | power_normal_3sigma         |
+===================================+====================+=========================+=============================+
| 1. Reference at about four times  | 3.64 mA            | 2.50 to 4.15 % (3.21 %) | 11.33 to 11.78 mW           |
| its gate area (the design)        |                    |                         |                             |
+-----------------------------------+--------------------+-------------------------+-----------------------------+
| 2. Replica at 1:5, M1r and M2r    | 3.64 mA            | 2.00 to 3.42 % (2.63 %) | 12.01 to 12.38 mW, missed   |
| 54 um, replica legs doubled       |                    |                         |                             |
+-----------------------------------+--------------------+-------------------------+-----------------------------+
| 3. M1r at L = 0.3 um and W =      | 4.01 mA            | 1.92 to 3.12 % (2.47 %) | 12.00 to 12.32 mW, missed   |
| 34.56 um, four times the area per |                    |                         |                             |
| unit current                      |                    |                         |                             |
+-----------------------------------+--------------------+-------------------------+-----------------------------+

Attempt 1 is the design. The reference grown for the review brought the extracted sigma from 4.96 % to 3.56 % (doc/failures.rst, Normal power at three sigma), and its four draws on the schematic lie on both sides of 3 %.

Attempt 2 meets the aim at three of the four draws, but the doubled replica current raises the mean normal power by 0.7 mW, which takes power_normal_3sigma past 12 mW at every draw.

Attempt 3 keeps the replica current. The longer M1r needs a narrower width to give the core its current, and 34.56 um left it 10 % high at tt. It also lost the tracking across corners. ``signoff sim signoff/annola.toml ac --schematic --samples 0`` on the copy read a normal-mode core current of 7.05 mA at ff_cold against 4.05 mA in the design, and 2.16 against 2.43 mA at ss_cold. The ff_cold current is then 1.76 times the tt current against 1.11 times in the design, a spread that a change of width does not remove.

Result
------

Within the 12 mW of power_normal_3sigma, no attempt brings the core current sigma to 3 %. The best figure is that of the design, 3.56 % on the extracted blocks over the 20 fixed-seed samples before the reference was drawn and 4.11 % after.
