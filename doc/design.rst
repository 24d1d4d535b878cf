Design of ANNOLA
================

ANNOLA is a single-ended inductively degenerated cascode LNA for 2.40 to 2.48 GHz. M1 and M2 are nfet_01v8 devices of equal width at L = 0.15 um, drawn as one dual-gate device, so the node between them is an uncontacted diffusion with little junction capacitance. The drain load is Ld (5 nH, Q 8) in parallel with a res_high_po shunt and a tuning MIM capacitor. A pfet switch opens part of the shunt in low-power mode. A constant-gm reference sets a unit current, and a switched mirror copies it into a cascoded 1:10 replica of M1/M2, a cascode bias leg and the follower's sink diode. A source follower drives the mixer input model.

All figures in this document come from the schematic, that is, transistors with junction areas and estimated wire loads, simulated in ngspice with the PDK's models. The run that made each is named beside it.

Blocks
------

+---------------+----------------------------------------------------------+--------------------------------------------------------------+
| Block         | Contents                                                 | Ports                                                        |
+===============+==========================================================+==============================================================+
| annola        | blocks, Lg, Ls, Ld, pad, wire loads between blocks       | rf_in rf_out low_power vdd vss                               |
+---------------+----------------------------------------------------------+--------------------------------------------------------------+
| annola_core   | M1/M2, RB 15 kohm, Cin 4.3 pF, cascode decoupling 2 pF,  | in source drain core_bias cascode_bias low_power vdd vss     |
|               | shunt 600 ohm fixed and 161 ohm switched, tuning 0.5 pF  |                                                              |
+---------------+----------------------------------------------------------+--------------------------------------------------------------+
| annola_bias   | beta multiplier (K = 4, L 0.15 um nfets, 1.8 kohm RS),   | pbias vdd vss                                                |
|               | start-up leg, 1 pF filter from pbias to vdd              |                                                              |
+---------------+----------------------------------------------------------+--------------------------------------------------------------+
| annola_mirror | unit legs on pbias, mode switches and their drivers,     | pbias low_power core_bias cascode_bias buffer_bias vdd vss   |
|               | 1:10 replica, cascode bias diode, buffer diode           |                                                              |
+---------------+----------------------------------------------------------+--------------------------------------------------------------+
| annola_buffer | follower 60 um, sink 50 um at L 0.5 um                   | in out buffer_bias vdd vss                                   |
+---------------+----------------------------------------------------------+--------------------------------------------------------------+

The mirror's legs are whole units of the reference's output device (pfet_01v8, 5 um fingers, L = 1 um). The replica has 7 units on in both modes and 24 more switched on in normal mode. The follower's diode has 4 units always and 8 switched, and the cascode bias diode 2 and 1. The switches sit on the drain side of each leg, so that their drop does not change the ratio to the reference.

Operating point
---------------

The table gives the operating point at tt, 1.8 V and 27 C, and at the two current extremes. It was printed by an operating-point run of the ac testbench's circuit through scripts/simulate.py.

+-----------------------------+---------------+--------------+---------------+--------------+
| Quantity                    | tt normal     | tt low power | ss_cold normal| ff_hot normal|
+=============================+===============+==============+===============+==============+
| core current                | 3.74 mA       | 0.93 mA      | 1.97 mA       | 6.41 mA      |
+-----------------------------+---------------+--------------+---------------+--------------+
| follower current            | 1.54 mA       | 0.53 mA      | 0.79 mA       | 2.58 mA      |
+-----------------------------+---------------+--------------+---------------+--------------+
| supply current              | 5.93 mA       | 1.68 mA      | 3.10 mA       | 10.09 mA     |
+-----------------------------+---------------+--------------+---------------+--------------+
| M1 Vgs and threshold        | 0.81, 0.71 V  | 0.72, 0.71 V | 0.83, 0.79 V  | 0.79, 0.65 V |
+-----------------------------+---------------+--------------+---------------+--------------+
| M1 drain (shared node)      | 0.38 V        | 0.36 V       | 0.21 V        | 0.62 V       |
+-----------------------------+---------------+--------------+---------------+--------------+
| cascode_bias                | 1.20 V        | 1.08 V       | 1.04 V        | 1.42 V       |
+-----------------------------+---------------+--------------+---------------+--------------+
| M1 gm                       | 47.6 mS       | 16.3 mS      | 34.0 mS       | 60.4 mS      |
+-----------------------------+---------------+--------------+---------------+--------------+

The constant-gm reference holds gm rather than current, so the core current runs from 0.53 times (ss_cold) to 1.7 times (ff_hot) its typical value while the normal-mode gain stays within 1.7 dB.

Power-constrained noise optimization
------------------------------------

The core current was fixed first, at 3.8 mA in normal mode, from the power budget. The width of M1 then follows from the source quality factor

.. math::

   Q_s = \frac{1}{\omega_0 R_s C_{gs1}}

At W = 270 um (60 fingers of 4.5 um) and 3.74 mA, the operating point gives Cgs1 = 147.0 fF at tt, so Qs = 1/(2 pi x 2.44 GHz x 50 ohm x 147.0 fF) = 8.9. The replica at 1:10 then has 27 x 0.15 um = 4.05 um2 of gate, which meets its mismatch budget.

``make qs-sweep`` (scripts/qs_sweep.py) sweeps the width from 135 to 450 um at the same mirror setting, so at the same core current. At each width it matches Lg and Ls again for the least S11 at 2.44 GHz at tt, with Ls held to 2 nH, and then runs the noise bench and a single-tone sweep at tt, ss_cold and ff_hot. The single-tone sweep is fitted by measure/iip3.py. The smallest amplitude set (2 to 10 mV, then 4 to 20 mV) that passes the fit's own 0.3 dB test is recorded. The result is doc/qs_sweep.csv and doc/figures/qs_sweep.png, where the chosen point is starred.

+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| W (um)    | Qs   | Lg, Ls (nH)| gain tt, ss_cold| NF tt, ss_cold   | IIP3 tt (dBm)   | IIP3 ss_cold    |
+===========+======+============+=================+==================+=================+=================+
| 135       | 16.6 | 13.2, 1.18 | 18.6, 17.1 dB   | 2.26, 2.25 dB    | -7.5            | -14.9           |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| 180       | 12.8 | 11.6, 1.17 | 18.2, 16.8 dB   | 2.24, 2.26 dB    | -5.9            | -13.4           |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| 225       | 10.4 | 10.4, 1.20 | 17.6, 16.1 dB   | 2.30, 2.39 dB    | -4.4            | -12.1           |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| 270       | 8.9  | 9.6, 1.30  | 16.7, 15.1 dB   | 2.48, 2.64 dB    | -2.9            | -11.3           |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| 360       | 6.9  | 8.6, 1.60  | 14.6, 12.9 dB   | 3.05, 3.40 dB    | fit refused     | -8.7            |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+
| 450       | 5.7  | 8.1, 2.00  | 12.3, 10.4 dB   | 3.94, 4.54 dB    | fit refused     | -3.1            |
+-----------+------+------------+-----------------+------------------+-----------------+-----------------+

The noise optimum is flat between Qs 11 and 17. ss_cold is the worst corner for IIP3 at every width. There the fitted a3/a1 is compressive up to 360 um, with its phase between -137 and -148 degrees, and near quadrature (-84 degrees) at 450 um. On this PDK IIP3 was bought by moving Qs below the noise optimum, as in Kihara et al., "Design of CMOS Low-Noise Amplifier Considering Noise and Linearity" (IEICE Trans. C, 2006), section 3, and not above it. The cause is that the output side sets IIP3 here. The core current is held by the mirror, so a narrower M1 does raise its overdrive, but it also raises the gate swing per volt of source and the gain ahead of the drain and the follower. At ss_cold, lowering the shunt by 1.1 dB of gain raised IIP3 by 0.9 dB, and raising the follower's current from 1.35 to 1.6 mA raised it by 1.4 dB with the gain unchanged, while a wider follower did not help. A lower Qs lowers that gain and the gate swing together.

W = 270 um (Qs 8.9) is the chosen point. It is the lowest Qs that still meets gain_normal at ss_cold with 2 dB to spare, and its worst-corner IIP3 of -11.3 dBm meets -12 dBm. Its NF at the three sweep corners is at most 2.64 dB and its S11 is -17.6 dB at ss_cold. At W = 360 um the IIP3 margin is larger, but gain_normal at ss_cold falls to 12.9 dB. Where the fit refused a figure, the measurement found the 0.3 dB test failed at both amplitude sets, because terms above the fifth order are not small near the typical and fast corners' high intercepts. Those points are left empty rather than given a figure.

Testbenches
-----------

Each testbench under benches/ is a plain ngspice deck. It includes spice/annola.spice, the coil models and benches/fixtures.spice (the mixer input model of 2 pF in series, then 250 fF in parallel with 10 kohm, all PDK devices). The supply comes from {vdd}, the RF source is 50 ohm, and the mode pin is driven through 500 ohm with 1 ns edges. Every bench prints the core current, read from the source coil Ls, beside its figures. Benches that rely on an operating point disable ngspice's transient fallback with ``optran 1 1 1 0 0 0`` and set a nodeset on pbias, because the reference also has a zero-current state.

+-----------+---------------------------------------------------------------------------------------+
| Bench     | Method                                                                                |
+===========+=======================================================================================+
| ac        | operating point and .ac over 2.40 to 2.48 GHz in both modes with the real load,       |
|           | S11 = 2 v(rf_in)/vs - 1 from the same run                                             |
+-----------+---------------------------------------------------------------------------------------+
| noise     | .noise in normal mode, source resistor held at 290 K by dtemp, contributions of RB,   |
|           | Lg and the source printed as shares of the output noise                               |
+-----------+---------------------------------------------------------------------------------------+
| power     | supply ramp, then the mean supply current over 1 us in each mode                      |
+-----------+---------------------------------------------------------------------------------------+
| mode      | both edges of low_power; an edge is timed only if the core current crosses the        |
|           | midpoint of the two modes' currents, so a dead switch leaves no settle_us             |
+-----------+---------------------------------------------------------------------------------------+
| startup   | operating point with the start-up leg disabled by alter, then a 10 us supply ramp     |
|           | and 10 us of settling with the leg restored                                           |
+-----------+---------------------------------------------------------------------------------------+
| stability | sp from rf_in to the mixer input, 0.1 to 20 GHz, both modes, with the frequency of    |
|           | the minimum and the minimum above 1 GHz                                               |
+-----------+---------------------------------------------------------------------------------------+
| function  | supply ramp, then a -40 dBm tone at 2.44 GHz through the source, gain from the        |
|           | fundamental over 40 periods in each mode                                              |
+-----------+---------------------------------------------------------------------------------------+

benches/single_tone.sp is the amplitude sweep used by the Qs sweep, and is not a row's bench. ngspice 45 crashes on conj() and on meas over sp data, so the stability bench writes both out by hand. Its instance parameter temp on a resistor did not give the temperature asked for, so the noise bench sets the source's dtemp from the corner's temperature instead.

Noise contributions
-------------------

At tt the noise bench (``signoff sim signoff/annola.toml noise --corner tt``) gives RB 1.7 % of the output noise at 2.44 GHz and Lg 11 %, which shows that the poly resistors make noise in these models. The source itself is 55 %.

Core current against supply
---------------------------

``make vdd-sweep`` (scripts/vdd_sweep.py) writes doc/core_current_vdd.csv from operating points at tt in normal mode.

+---------+--------------+-----------------+----------------------+
| vdd (V) | core (mA)    | replica (uA)    | core over replica    |
+=========+==============+=================+======================+
| 1.62    | 3.082        | 328.2           | 9.39                 |
+---------+--------------+-----------------+----------------------+
| 1.71    | 3.422        | 366.3           | 9.34                 |
+---------+--------------+-----------------+----------------------+
| 1.80    | 3.740        | 402.2           | 9.30                 |
+---------+--------------+-----------------+----------------------+
| 1.89    | 4.037        | 435.8           | 9.26                 |
+---------+--------------+-----------------+----------------------+
| 1.98    | 4.317        | 467.6           | 9.23                 |
+---------+--------------+-----------------+----------------------+

The core follows the replica within 1.7 % over the supply range, because both cascode gates share the low-voltage cascode bias and both M1 drains sit near 0.38 V. The ratio is 9.3 rather than 10 because the core's source coil drops about 7 mV and the core's M2 sees a larger Vds than the replica's. The core current itself moves by 16 % over the range. That comes from the reference, whose wide L = 0.15 um nfet has a low output resistance, and the mirror copies it faithfully. The gain moves by only 1.2 dB over the same range, since gm tracks 1/RS.

Mismatch
--------

The power bench's 20 fixed-seed samples at tt (``signoff sim signoff/annola.toml power --corner tt``) give a worst normal-mode supply power of 11.77 mW and a core current sigma of 0.19 mA, or 5.1 %. Most of it is the reference's threshold mismatch, because the beta multiplier's nfets run near weak inversion, where the current error is the threshold offset over n Vt ln K. The pair is therefore 28.8 um and 115.2 um wide, about 1 uA/um, well below the core's 14 uA/um. The gain still follows 1/RS over the corners, as the table of results shows.
