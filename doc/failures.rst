Design failures
===============

Each note gives what failed, the cause and the fix. A figure of what failed comes from a ``signoff sim`` run of the named bench, or a single-tone fit through measure/iip3.py, on the netlist of that time, and is from the schematic unless the note names the extraction. Those intermediate runs are not kept. A figure of the fixed circuit names its run, and the final figures are in README.md.

Reference mismatch
------------------

With the beta multiplier's nfets at 1.8 and 7.2 um, 20 mismatch samples gave a 22 % sigma of the reference current, and at 7.2 and 28.8 um the worst sample of power_normal_mismatch was 12.42 mW against 12 mW. The pair runs near weak inversion, where the current error is the threshold offset over n Vt ln K, so only gate area helps. The pair went to 28.8 and 115.2 um at L = 0.15 um, which brought the worst sample to 11.77 mW. The note on normal power at three sigma below takes the reference further.

Low-power gain at ss_cold
-------------------------

With a 388 ohm fixed shunt and 0.38 mA in the follower, gain_lowpower was 7.7 dB at ss_cold. The follower lost 6.4 dB there at its low current, and the core runs at about half its typical current. The fixed shunt was raised to 600 ohm (loaded Q 4 in low-power mode), the follower's low-power current to 0.5 mA and the replica's always-on leg kept at 7 units. gain_lowpower was then 11.1 dB at ss_cold, and the low-power supply power rose to 3.03 mW, which missed the 3 mW stretch row. The note on low-power gain above normal gain below changed the shunt again.

IIP3 at ss_cold
---------------

At 17.2 dB of typical gain, a single-tone fit of the whole circuit gave -12.5 dBm at ss_cold. The output side set it, since a body-tied follower added 0.8 dB of gain and took 1.0 dB from IIP3. The switched shunt was lowered for 16.7 dB at tt, the follower's normal-mode current raised to 1.54 mA and the core's normal current lowered by one mirror unit, which holds the supply power. The Qs sweep then read -11.3 dBm at ss_cold for the chosen point.

Cascode bias level
------------------

A diode at a quarter of M2's W/L per unit current left the M1 drains near 0.17 V, because M2's overdrive is only about 0.1 V. A long, narrow diode (W 1 um, L 1 um) then set cascode_bias, with its current switched 3:2 with the mode, which put both M1 drains near 0.38 V at tt and 0.21 V at ss_cold. The note on the cascode bias at ss_cold below replaced it.

Mode-switch kick on pbias
-------------------------

A switched leg leaving or entering saturation moved pbias by 60 to 75 mV, and the reference took tens of ns to recover. Two pfet gate capacitors driven by the inverse mode signal, one early and one a gate delay later, return that charge, and a 4 pF MIM capacitor on core_bias absorbs what reaches the replica. bias_settle is 0.37 us at its worst corner on the extracted blocks (``signoff run signoff/annola.toml``).

Start-up leg bypassed by coupling
---------------------------------

Without a filter on pbias, the reference started during the supply ramp on coupled charge even with its start-up leg disabled, so the leg did no work that a test could see. A 1 pF MIM capacitor from pbias to vdd holds the pfet gates at the supply during the ramp. In the first cut of the reference, it still started by leakage at ff_hot with the leg disabled, so the startup row relies on the comparison against the operating point taken without the leg.

Input match with two solutions
------------------------------

The first Qs sweep matched Lg and Ls for the least S11 alone, and at 360 um it settled on Ls = 2.8 nH, whose strong degeneration took 5 dB of gain and raised NF above 4 dB. The pad makes the input an L-section with a second solution at a large Ls, and the S11 minimum is flat, so the least-S11 point drifts toward large Ls at every width. The sweep now starts from a coarse grid, holds Ls to 2 nH and takes the least Ls whose S11 at tt is below -20 dB.

Noise reference temperature
---------------------------

The instance parameter temp = 16.85 on the source resistor gave the noise of about 317 K, so NF read high. The noise bench now sets dtemp from the corner's temperature with alter, which was checked on a divider of two resistors at -40 C.

Start-up leg held on at slow, cold and high supply
--------------------------------------------------

The design review found the start-up leg stuck on at ss, 1.98 V and -40 C, a case that the five corners do not reach because they run ss at 1.62 V only. Its sense device, a single 0.42 um finger near threshold, could not sink the pull-up's current at slow and cold. xsense is now two fingers of the pair's own unit (14.4 um at L = 0.6 um), so it tracks nbias. startup_leg_off holds the leg's current once the reference runs at 10 nA or less at both supply ends and both temperature ends of every corner. On the extracted blocks the largest is 0.003 nA, at ff, 85 C and 1.98 V (``signoff run signoff/annola.toml``).

Normal power at three sigma
---------------------------

The review read a core current sigma of 4.96 % over 20 samples and a normal power near 12.3 mW at three sigma. The reference was grown to about four times its gate area (pfets 40 um at L = 1 um, nfet pair 115.2 and 460.8 um at L = 0.6 um, RS 4 um wide). power_normal_3sigma now reads 11.55 mW on the extracted blocks. The core current sigma is still about 3 %, because the replica M1r is the largest single term (Mismatch in doc/design.rst).

Cascode bias low at ss_cold
---------------------------

The single cascode-bias diode, in strong inversion, fell with the current at cold and left the M1 drains at 0.21 V at ss_cold, with 0.13 V above Vdsat. It is now two stacked 40 um diodes at L = 0.15 um in weak inversion (xcascode_diode on xcascode_level), which follow the core's own Vgs, and on the schematic the M1 drains sit between 0.45 and 0.63 V at tt, ss_cold and ff_hot in both modes (``make operating-point``).

Low-power gain above normal gain
--------------------------------

With the whole shunt opened in low-power mode, the low-power load was the 600 ohm fixed shunt alone, and low-power gain ran above normal gain at tt and spread over 8.5 dB across the corners. The shunt is now a 200 ohm resistor that stays and a switched 260 ohm resistor, and the follower keeps 0.8 mA in low-power mode. gain_step is 1.40 to 4.24 dB on the extracted blocks.

Damping resistors and noise
---------------------------

The series resistors for stability margin, on the cascode gate and on the follower's gate, were first single res_high_po units, and each added noise at the output. Each is now two units in parallel, about 51 ohm, at 0.51 um, the shortest length that drew without DRC errors in Magic.

Cin bottom plate on the gate
----------------------------

With Cin's top plate on the pad side, the bottom plates (metal 3, with the larger capacitance to the substrate) loaded the gate node, where that capacitance adds to Cgs1 and lowers the gain ahead of M1. Cin now has its top plate on the gate, and the bottom-plate capacitance sits at the pad, where Lg absorbs it into the match.

Input match of the drawn core
-----------------------------

The first extraction of the core gave S11 of -9 dB at ss_hot, 1.4 dB less gain and 0.5 dB more NF than the schematic, and a gain step of 5.4 dB at ss_hot. The drawing adds 42 fF from the input to vss (Cin's bottom plates), 22 fF from the gate to vss and 9 fF from the gate to the source, and about 100 fF at the drain. Lg, Ls, Ld, the tuning capacitor and the switched shunt were chosen again on the extraction: Lg 8.0 nH, Ls 1.2 nH, Ld 6.5 nH, Ctune 8 by 8 um and xrsw 260 ohm. On the extracted blocks S11 is now -12.8 dB at its worst corner and the gain step 1.40 to 4.24 dB. The schematic lacks those parasitics, so its S11 and gain step read worse than the drawn circuit's (Results in README.md).

Single-tone sweep before the bias settled
-----------------------------------------

The first single-tone sweep ran 33 ns, shorter than the RB (Cin + Cgs1) time constant of about 65 ns, so its window saw the gate bias still moving with the tone's rectified current. The sweep now leaves out the first 450 ns and fits the last 40 periods, and measure/iip3.py reports the log-log slope of the departure from the linear term, which is 3 where the third-order term rules.

Mode fault lost when the mirror was drawn
-----------------------------------------

The planted swapped mode polarity first patched the mirror's netlist only. Once the mirror had its layout key, the benches simulated its extraction and the patch no longer reached the circuit, so the fault passed. The patch now swaps the driver's input in the netlist and in the layout script alike, and the fault's build rebuilds the layouts, so LVS stays clean and gain_normal catches it.

Function bench run time
-----------------------

The function bench held a 10 ps time step for 4.1 us, since its tone ran from 3 us to the end, and took about 700 s a corner with the core extracted. The tone is now on only for 100 ns (244 whole periods) around each measurement, from two pairs of sine sources that cancel outside the windows, and the step is free elsewhere. All five corners take 14 s on the extracted blocks. At tt on the schematic the normal and low-power gains agree with the old bench within 0.04 dB (16.27 against 16.25 dB, 13.67 against 13.63 dB).

Single-tone sweep at a fixed 10 ps step
---------------------------------------

The settled single-tone sweep held a step of 10.25 ps (a fortieth of the period) for 490 ns. At ss_cold on the extracted blocks its compression from 8 to 24 mV read 0.27 dB. The same run read 0.14, 0.19 and 0.22 dB at steps of 5.12, 2.56 and 1.28 ps, so the error did not shrink steadily with the step, and in low-power mode at ss_cold the 10 ps run read about three times the 1.28 ps compression. The residue from one amplitude to the next was also irregular at 1e-4 to 1e-3 of the fundamental, enough to make the fit's 0.3 dB test refuse most windows. The cause within ngspice was not found; the source node's impedance has only a broad peak near the third harmonic, so no sharp resonance explains it. The model bench now runs each amplitude for 130 ns at 5.12 ps and takes the fundamental in three windows while the bias still settles, then extrapolates the first-order settling to its end. At ss_cold that reads the same fundamentals within 0.006 dB at 5.12, 2.56 and 1.28 ps, and the model's IIP3 agrees with the two-tone target within 0.3 dB at tt and ss_cold. The figures of ``make single-tone`` and of the Qs sweep's IIP3 column were made with the 10 ps step and are kept as that record.

Model fault beyond the sweep
----------------------------

A planted slip that moves the model's IIP3 below -12 dBm was first sought with the model bench's single sweep of 8 to 32 mV in normal mode, at ss_cold on the extracted blocks. The switch gate tied to vdd, which leaves the switched shunt open in normal mode, and the switched shunt drawn ten times long each raised the normal gain by about 3 dB and gave -10.8 and -10.6 dBm. Slips that cost more, the fixed shunt at the kit's 0.69 um width and the buffer's bias diode at 0.15 um, compressed so early that no run of amplitudes passed the fit's 0.3 dB test, and the bench stopped with an error, which catches nothing. The output side sets the intercept, so a slip that takes 4 dB from IIP3 brings the onset of compression 4 dB lower as well, into the sweep's upper amplitudes. At 4 to 16 mV the same two slips fitted with slopes of 3.13 and 3.06 and read -12.1 and -12.6 dBm. The settling check also refused other follower slips whose drift decayed with a ratio below 0.3 between windows, although such a step has nearly ended by the last window and its correction is small. The bench now sweeps a mode again at half the amplitudes where no run of the first sweep passes. Where the ratio between windows falls below 0.3 and the last drift is under 1e-4 of the fundamental, it takes the last window as settled, as it already did for a total drift under 1e-4. The planted fault is the buffer's bias diode at the minimum length (Sign-off in doc/design.rst). The model's testbench, which measured its two-tone intercept at -30 dBm per tone, read that fault at tt 0.11 dB (normal mode) and 0.22 dB (low-power mode) from the closed form, because the fundamentals compress when the intercept is near -11 dBm. Its tones now sit 30 dB below the closed-form intercept.

To hold CI near its 30 minutes with the fault's second run of the model bench, the low-power sweep went from seven amplitudes (6 to 30 mV in steps of 4 mV) to five (6, 10, 22, 26 and 30 mV). Fitted again from the seven-amplitude waveforms of ``signoff run signoff/annola.toml``, the five-amplitude set moved the low-power intercept by no more than 0.07 dB at any corner. CI on a clean clone then took 28.4 minutes and 178 core-minutes, 15.8 minutes of it in the fault's run, because signoff gives a fault four cores and the fifth corner ran alone at the end on the bench's two workers. Five workers for each corner took CI to 34.5 minutes and 255 core-minutes, since 25 runs at once on 8 cores needed 43 % more core time for the same work. Each ngspice run of the model bench now holds one of a set of lock files, one per core and shared by every model bench on the machine, so no more runs than cores go at once and a corner left alone gets all eight. The fault's model bench then took 14.4 minutes and 107 core-minutes (``signoff sim signoff/annola.toml model --samples 0 -j 4`` on a copy with the patch applied). CI on a clean clone then took 25.8 minutes.

Core current with narrower fingers
----------------------------------

When M1/M2 went from 60 stacks of 4.5 um to 120 stacks of 2.25 um, with the replica still in 4.5 um fingers, the core current at tt fell from 3.64 to 3.26 mA. The total width was the same, but narrow fingers carry less current per um at the same Vgs, so the 1:10 replica no longer set the core at ten times its own current. The replica is now drawn in 12 fingers of 2.25 um, the same finger as M1's, and the core runs at 3.68 mA at tt (``signoff sim signoff/annola.toml model --corner tt --samples 0``).

Gain and noise of the two-row core
----------------------------------

On the match and tank chosen for the first drawing, one row of 60 stacks of 4.5 um, the extracted two-row core gave about 0.7 dB less gain and 0.14 dB more NF than the extracted first drawing, both with about 3.5 ohm of M1 gate resistance in the top. Its source bands and M1 bus run side by side along both rows, which raised the extracted capacitance from gate to source from 9 to 19 fF, from gate to drain from 4.1 to 6.7 fF and from drain to source from 47 to 55 fF. The higher drain capacitance also moved the tank further below the band. Lg, Ls and Ld were chosen again on the extraction (7.1, 1.1 and 5.5 nH), and the tuning capacitor went from 8 by 8 um to 4 by 4 um. The gain at tt then peaks at 2.41 GHz, and normal gain and S11 hold at every corner. The worst NF, at ss_hot, is above the 3.3 dB aimed at for the drawn core with its gate resistance, and stays open in signoff/pending.

Model bench step control
------------------------

After the two-row redraw the model bench took 19 minutes of CI's sign-off run, and CI on a clean clone was heading for about 48 minutes with the fault's second run of the bench. Each tone run of 130 ns took about 200 s, and a profile of 20 ns at tt showed 70 % of the time in loading the devices at 5400 time points, with 470 more rejected. With reltol at 1e-6 the truncation-error control cut the step below 5.12 ps at its own times, which differ from one amplitude to the next, and the intercepts moved with any change to the step control. At tt the low-power intercept read 0.16 dBm as run, -0.43 dBm with the step limit at 10.2 ps and 0.73 dBm with reltol at 1e-5. With trtol at 1000 every run stays on the 5.12 ps grid, and the intercepts at tt read -2.98 and 0.83 dBm, against -2.98 and 0.77 dBm on a 2.56 ps grid, so the fixed grid has converged and the old figures carried the step control's scatter. A tone run now takes about two thirds of the time. That was still not enough, since the fault's run sweeps some corners twice, so the windows and the sweep were cut as well. Windows ending at 50, 75 and 100 ns agreed with the 130 ns run within 0.02 dB at tt, ss_cold and ff_hot, but under the planted buffer diode fault the low-power fundamental at ss_cold no longer settled as one first-order step in them (a ratio of 1.16 between windows), and the bench stopped, which catches nothing. Windows ending at 60, 85 and 110 ns with four amplitudes a mode (8 to 32 mV and 6 to 30 mV in even steps) read -2.99 and 0.93 dBm at tt, and under the fault -10.75 dBm at ss_cold and -12.11 dBm at ff_cold (``signoff sim signoff/annola.toml model --samples 0`` at each corner, on a copy with the patch applied for the fault). In CI on a clean clone, though, four amplitudes left no window of the low-power sweep in the third-order region at ss_hot and ff_hot, at either set of amplitudes, because with one amplitude left out the fifth-order fit has no points to spare and the fit's 0.3 dB test moved by 0.9 to 5.3 dB. The bench keeps the five amplitudes a mode and the windows ending at 60, 85 and 110 ns. A step of 10.2 ps on the fixed grid, which would have halved the time again, left no window of the low-power sweep at tt in the third-order region, so the step stays at 5.12 ps.

Wideband low-power switch on the vss body
-----------------------------------------

The nfet switch that shortens part of RF in low-power mode first had its body on vss. Its source and drain sit near M1w's Vgs, about 0.6 V above vss, so the body effect raised its threshold and it gave 463 ohm at ss_cold instead of the tens of ohms that the low-power match needs. Its body now sits on ``in``, which gives 60 ohm at ss_cold and 15 ohm at tt. The drawing will need a p-well over a deep n-well for this switch alone.

Wideband cascode level out of saturation
----------------------------------------

The leg that feeds the cascode_n stack of the wideband mirror first ran from pbias. At ss_cold it kept 0.18 V of source-drain voltage against a Vdsat of 0.21 V and left saturation, so cascode_n moved with the supply. The stack is now fed from a leg that copies the core diode, which follows the mode without a switch and keeps its headroom at every corner.

Feedback sweep two-tone step
----------------------------

The closed-loop two-tone runs of ``make feedback-sweep`` first stepped at 64 points a period of 0.915 GHz. The lowest level's IM3 product then read several dB off the third-order line. At 128 points a period the intercept agrees with 256 within 0.2 dB, and the sweep uses 128.

Wideband low-power match at ss_cold
-----------------------------------

The first wideband cut ran the core at 0.8 mA in low-power mode at tt. The constant-gm reference gives the slow cold corner about 0.6 times the typical current, so Gm fell there and s11_lowpower read -4.46 dB at ss_cold against -7 dB, while the gain step reached 6.07 dB. The mode ratio now comes from the buffer legs alone, 2:1, which puts the low-power core at 1.06 mA at tt, and the lead MIM across RF (next note) lifts the match at the top of the band. s11_lowpower reads -7.65 dB at ss_cold and the gain step 4.46 dB at worst, with low-power power at 2.94 mW against 3 mW.

Wideband loop phase margin
--------------------------

With rf_in open behind the DC block, RF and the input capacitance put a pole near 0.15 GHz inside the shunt-feedback loop, and the first cut had 31 to 38 degrees of phase margin at the extreme corners against 45 degrees. RF is now three segments, and a 0.33 pF MIM across the middle one adds a zero near 1.4 GHz. The margin is 48.4 degrees at worst. A larger MIM lifted it further but cost gain and NF at the top of the band.

Wideband power over mismatch
----------------------------

A sink leg that added a tenth to the core current in normal mode lowered NF at ss_hot from 4.76 to 4.60 dB, but it took the normal power to 5.78 mW at tt and power_normal_mismatch to 6.08 mW at sample 4, with 6 of the 20 samples above 6 mW. The leg is removed. The normal power is 5.41 mW at tt and 5.71 mW at the worst sample, and the NF row stays open.

Wideband noise from the buffer bias
-----------------------------------

The wideband mirror first drove the follower's sink straight from its buffer diode. The diode's and its legs' channel noise reached the sink ten times over and made about 15 % of the output noise at 0.4 GHz, and NF at ss_hot read 5.01 dB. buffer_bias now leaves the diode through 39 kohm with 2 pF to vss, a corner near 2 MHz, and NF at ss_hot fell to 4.72 dB (doc/attempts/wideband_nf.rst, attempt 1).


Wideband mirror pfet row placed low
-----------------------------------

The first drawing of annola_wideband_mirror placed its pfet row 0.06 um too low, and the source stubs left 0.06 um gaps in metal 1 (42 met1.2 errors). The placement procedure shifted every device by 0.155 um for a gate contact on one side, but a pfet contacted below only has its n-well reaching 0.31 um past the uncontacted end, which moves the centre of its bounding box by another amount. Such a pfet is now shifted by 0.095 um.

Integer halving in the wideband mirror script
---------------------------------------------

Sizes written as integers (w 5, l 1) were halved by Tcl's integer division to 2 and 0, so the diode's gate strap ran into its drain strips (met1.2). The drain vias of the 1 um fingers would also have landed over the gate, which DRC does not flag. Every size is now made real before it is used.

Resistor ends lost on metal 4
-----------------------------

LVS of the first wideband mirror found core_bias, cascode_p and buffer_bias each one resistor end short. The via stack on each resistor head stopped at metal 3, and the metal 4 wire's only via3 sat on the strap at its other end. A via3 was added to each stack. The same drawing also broke metal 3's minimum area with straps that carried one via and with lone via stacks on resistor heads (0.144 um2). Straps are now at least 0.64 um long and stack pads 0.7 um across.

Corner current moved by the drawn fingers
-----------------------------------------

With annola_wideband_mirror extracted and the core still a schematic, the core current matched the schematic at tt but moved by -1.1 to +1.6 % at the other corners (1.300 to 1.321 mA at ss_cold). The kit's corner threshold shift scales with each instance's total width, and Magic extracts every mirror finger as a device of its own while M3w was one 960 um instance in the core's schematic. The core diode and M3w then sat at different corner shifts. Once the core is drawn, both are extracted finger by finger.

MIM generator clamps its side
-----------------------------

Placed through magic::gencell, which applies the generator's parameter checks, the kit's cap_mim_m3_1 clamps a side above 30 um to 30 um without a message, so the mirror's 2 pF hold capacitor, 31.5 by 31.5 um in the schematic, came out about 10 % small. The core's script calls magic::gencell_makecell, which skips those checks, and its 31 and 31.5 um units are drawn and extracted at size. It is now two units of 22.23 by 22.23 um in both the schematic and the drawing (2.003 pF).

Wideband low-power match on the extraction
------------------------------------------

With the core and mirror drawn, s11_lowpower read -6.51 dB at ss_cold against -7 dB (-7.65 dB on the schematics), and NF at tt rose from 3.89 to 3.98 dB. The drawing adds capacitance at the cascode sources, the output node and the follower coupling's bottom plate, and at ss_cold the low-power input sat near 95 - j46 ohm at 0.96 GHz, too resistive for the low-power Gm there. Trial runs on a copy of the extracted netlist at ss_cold showed the levers. A 0.47 pF lead MIM gave -7.09 dB but took NF at tt to 4.09 dB. Moving 40 or 70 ohm of RF into its switched segment gave -6.67 and -6.83 dB and took the gain step to 4.88 and 5.07 dB. 10 % more core current gave -7.30 dB but about 0.2 mW more supply power in each mode. Moving a quarter of the follower's current into the core in both modes gave -7.35 dB at the same power, and the model bench then read the normal-mode intercept at -13.47 dBm at ss_cold, so that change was taken back. The mirror now adds a sink leg of 1.95 um, switched on in low-power mode only, beside the core diode's sink, and its buffer legs have three always-on and five switched fingers instead of four and four. Normal mode is unchanged, and in low-power mode the core runs at 1.16 mA and the follower at 0.23 mA. s11_lowpower reads -7.19 dB at ss_cold, the gain step 4.53 dB and the low-power power 2.99 mW at tt (``signoff sim signoff/annola_wideband.toml ac --corner ss_cold`` and ``power --corner tt`` on the extractions at commit 435de2b).

Wideband model bench cost
-------------------------

The variant's model bench must run on the drawn core, whose 686 fingers each become a device of the simulated netlist and make a transient about 30 times slower than on the schematic. Its cost was measured on the schematic core split finger by finger (one device a finger, a scratch netlist outside signoff), where a 110 ns tone at 0.915 GHz on a fixed 13.66 ps grid took 51 s of CPU and 24176 Newton iterations at tt. The aim is about 240 s a corner. The accuracy figures below come from scratch runs of the bench's own functions on the schematic core and mirror, with the reference and follower either as schematics or extracted as signoff runs them, at tt unless a corner is named, against sweeps on 160 points a period that ran for 800 ns and so needed no extrapolation.

- Settling. The fundamental settles with 80 to 110 ns at tt and about 125 ns in low-power mode at ss_hot, not the 34 ns of the core's bias resistor on its own node: M3w's gate and the pad settle together, through the mirror's diode as well, on the coupling MIM that the input's swing multiplies. In 70 ns runs the last window still held 2 to 24 % of the cubic departure, and three windows ending by 70 ns extrapolated the low-power fundamental at 0.403 GHz with up to 30 % of it. Windows of 10 ns ending at 30, 55 and 80 ns read the normal intercept at 0.915 GHz 0.00 dB from the settled sweep at tt and 0.08 dB at ss_cold (0.04 dB and 0.06 dB ending at 90 and 100 ns). In low-power mode at 0.403 GHz, windows ending at 55, 80 and 105 ns stopped the bench at ss_hot (a ratio of 0.908 between windows, and 1.008 at half the amplitudes), because that sweep settles as one first-order step only after about 70 ns; windows ending at 70, 100 and 130 ns pass and read 0.04 dB (tt), 0.19 dB (ss_cold) and 0.20 dB (ss_hot) from the settled sweep.
- Points a period. At 0.915 GHz, 40 points a period read the normal intercept within 0.01 dB of 160 and the gain within 0.014 dB; 30 points moved the intercept by 0.18 dB. At 0.403 GHz, 40 points a period (62 ps) left the normal sweep with no window of four amplitudes within the fit's 0.3 dB test, 60 points read 0.05 dB from 160 and 80 points 0.001 dB; 50 points read 0.13 dB from 60 at tt and 0.07 dB at ss_cold, and the bench uses 50.
- Amplitudes. With the eight amplitudes of 4 to 32 mV, normal mode at 0.403 GHz passed the fit's test only up to 16 mV (its fifth-order term is some 30 % of the cubic one at 16 mV), and the sets of 8 to 20 mV and 8 to 32 mV were refused. The bench first swept 4, 8, 12 and 16 mV in each mode, the fewest the fit takes. On the extractions with the low-power leg (commit 435de2b) the low-power sweep at 0.915 GHz then failed at ss_hot: 4 to 16 mV moved by 0.38 dB without its largest amplitude, and 2 to 8 mV by 2.42 dB, where the cubic departure is small against the grid's own error. With four points the fifth-order fit has none to spare. The bench now sweeps 4, 7, 10, 13 and 16 mV, which costs a quarter more.
- Mode edges. Edges at 0.2 and 1.2 us in a 2.2 us run gave the time constants of edges at 1 and 4 us in a 7 us run to four digits (81.90 ns and 2.818 ns at tt).
- Tolerances and runs. reltol at 1e-5 gave the same figures and the same number of iterations as at 1e-6. Reading the kit's models and the netlist takes 1.9 s of CPU a run on the split netlist, 38 s a corner over its 20 runs. Running the four amplitudes of a mode in one ngspice run with alterparam and reset, to read them once, moved the fundamentals at 16 mV by 0.2 % against separate runs and took the normal sweep at 0.915 GHz out of the fit's test, so each amplitude keeps its own run.

The bench of commit e626d0a, run on each corner's signoff netlist with the core split finger by finger, took 335, 325, 314, 442 and 410 s of CPU at tt, ss_cold, ss_hot, ff_cold and ff_hot, 1826 s in all, on the shared machine while the 110 ns reference tone above took 51 s. Its tone runs hold 42496 time points and about 128000 iterations a corner. At both ff corners the normal sweep at 0.403 GHz was refused at 4 to 16 mV and swept again at half the amplitudes, and the two amplitudes that both sweeps share were run twice; the bench now reuses them, which saves about 25 s at each of those corners. This is above the aim of about 240 s a corner by about half. No further cut of points, windows or amplitudes among those above kept the normal intercept at 0.915 GHz within 0.1 dB and every sweep within the bench's settling and fit tests at the slow corners. The lever left is the settling itself, which takes 30 to 70 ns of every run before its first window: starting each run with the coupling MIM and the DC block charged to their settled state would shorten the runs to about 40 ns.

Empty generated cells in the wideband core
------------------------------------------

A procedure in the first wideband core script was named snap, which hid Magic's own snap command, so every MIM and resistor that the kit's generators drew came out empty. DRC stayed clean, and LVS found no MIMs and no resistors. The procedure was renamed.

Wideband core gate capacitance on the extraction
------------------------------------------------

The first extraction of the drawn core read NF at tt 4.08 dB against 3.89 dB on the schematic. Dropping one extracted capacitance pair at a time in a copy of the netlist found the cause at M3w's gate, which loads its coupling MIM: 169 fF to vdd from the poly buses and necks over the n-well and beside the tap strips, and 45 fF to M3w's drains, with 286 fF between M3w's drains and vdd and 77 fF from the input to vss. The taps between M3w's rows went, the comb straps moved from 1.6 to 6.4 um pitch, the bars were pulled back from the gate buses, M3w's buses were narrowed and shared between neighbouring rows, and M1w's buses got a second row of contacts. NF at tt came to 3.98 dB. Metal 2 over the gate buses (+0.06 dB) and wider M3w strips (+0.03 dB) were tried and left out.

Wideband core latch-up and notch rules
--------------------------------------

With the taps between M3w's rows gone, Magic's LU.3 rule found diffusion too far from a tap. A middle tap cured it at first, and the shorter shared-bus drawing of M3w later made it unneeded. The 3.4 um metal 1 spine of M1w also broke the wide-metal notch rule met1.3a where the input's extension met it, and the extension moved to the spine's far edge.

Wideband core strips across the other net's bands
-------------------------------------------------

The first drawing ran each source and drain strip's metal 1 across the other net's metal 3 band, and neighbouring strips faced each other, which gave 233 fF between M3w's drains and vdd and 111 fF between M1w's drains and vss. s11_lowpower read -5.92 dB at ss_cold. Each strip's metal 1 now stays under its own band, which cut those to 121 and 47 fF and gave -6.36 dB there with the mirror as a schematic. The rest came from the low-power leg in the mirror (Wideband low-power match on the extraction).
