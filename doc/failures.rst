Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from the schematic, from ``signoff sim`` runs of the named bench or single-tone fits through measure/iip3.py on the netlist of that time. Those intermediate runs are not kept; the final figures are in README.md.

Reference mismatch
------------------

With the beta multiplier's nfets at 1.8 and 7.2 um, 20 mismatch samples gave a 22 % sigma of the reference current, and at 7.2 and 28.8 um the worst sample of power_normal_mismatch was 12.42 mW against 12 mW. The pair runs near weak inversion, where the current error is the threshold offset over n Vt ln K, so only gate area helps. The pair is now 28.8 and 115.2 um at L = 0.15 um, and the worst sample is 11.77 mW.

Low-power gain at ss_cold
-------------------------

With a 388 ohm fixed shunt and 0.38 mA in the follower, gain_lowpower was 7.7 dB at ss_cold. The follower lost 6.4 dB there at its low current, and the core runs at about half its typical current. The fixed shunt was raised to 600 ohm (loaded Q 4 in low-power mode), the follower's low-power current to 0.5 mA and the replica's always-on leg kept at 7 units. gain_lowpower is now 11.1 dB at ss_cold. The low-power supply power rose to 3.03 mW, which misses the 3 mW stretch row.

IIP3 at ss_cold
---------------

At 17.2 dB of typical gain, a single-tone fit of the whole circuit gave -12.5 dBm at ss_cold. The output side set it, since a body-tied follower added 0.8 dB of gain and took 1.0 dB from IIP3. The switched shunt was lowered for 16.7 dB at tt, the follower's normal-mode current raised to 1.54 mA and the core's normal current lowered by one mirror unit, which holds the supply power. The Qs sweep reads -11.3 dBm at ss_cold for the chosen point.

Cascode bias level
------------------

A diode at a quarter of M2's W/L per unit current left the M1 drains near 0.17 V, because M2's overdrive is only about 0.1 V. A long, narrow diode (W 1 um, L 1 um) now sets cascode_bias, with its current switched 3:2 with the mode, which puts both M1 drains near 0.38 V at tt and 0.21 V at ss_cold.

Mode-switch kick on pbias
-------------------------

A switched leg leaving or entering saturation moved pbias by 60 to 75 mV, and the reference took tens of ns to recover. Two pfet gate capacitors driven by the inverse mode signal, one early and one a gate delay later, return that charge, and a 4 pF MIM capacitor on core_bias absorbs what reaches the replica. bias_settle is 0.34 us at its worst corner.

Start-up leg bypassed by coupling
---------------------------------

Without a filter on pbias, the reference started during the supply ramp on coupled charge even with its start-up leg disabled, so the leg did no work that a test could see. A 1 pF MIM capacitor from pbias to vdd holds the pfet gates at the supply during the ramp. In the first cut of the reference, it still started by leakage at ff_hot with the leg disabled, so the startup row relies on the comparison against the operating point taken without the leg.

Input match with two solutions
------------------------------

The first Qs sweep matched Lg and Ls for the least S11 alone, and at 360 um it settled on Ls = 2.8 nH, whose strong degeneration took 5 dB of gain and raised NF above 4 dB. The pad makes the input an L-section with a second solution at a large Ls. The sweep now starts from a coarse grid and holds Ls to 2 nH.

Noise reference temperature
---------------------------

The instance parameter temp = 16.85 on the source resistor gave the noise of about 317 K, so NF read high. The noise bench now sets dtemp from the corner's temperature with alter, which was checked on a divider of two resistors at -40 C.
