.subckt annola_wideband_core in gate_p gate_m3 stage feedback out core_bias cascode_p cascode_n follower_level low_power vdd vss

* input pair
xm1 drain_n in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=385 nf=154 ad=111.6 as=111.6 pd=89.32 ps=94.32 $ M1w, 0.4 of M3w's width by the feedback sweep's two-tone runs, gm 33 mS at 2.07 mA; 2.5 um fingers
xm3 drain_p gate_m3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=960 nf=384 ad=278.4 as=278.4 pd=222.7 ps=227.7 $ M3w, gm 27 mS near weak inversion; its lower channel noise per mS than M1w's sets the larger share
xcouple1 in gate_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 5.9 pF in three units against 0.8 pF of M3w's gate, k 0.85 at 0.915 GHz; the third unit gains 0.1 dB of NF
xcouple2 in gate_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ coupling unit 2 of 3, bottom plates on M3w's side
xcouple3 in gate_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ coupling unit 3 of 3
xbias1 core_bias bias_joint vss sky130_fd_pr__res_high_po w=0.35 l=1.54 $ 5 kohm in two matched segments, tau 34 ns with 6.7 pF on the node, corner near 5 MHz
xbias2 bias_joint gate_p vss sky130_fd_pr__res_high_po w=0.35 l=1.54 $ bias segment 2 of 2

* cascodes
* Narrower than the input pair, since their drains load the output node and
* its capacitance makes the input impedance inductive at the top of the band.
xm2 stage cascode_n drain_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=32 ad=23.2 as=23.2 pd=18.56 ps=23.56 $ M2w, keeps M1w's drain near 0.38 V with cascode_n at 1.32 V at tt
xm4 stage cascode_p drain_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=240 nf=96 ad=69.6 as=69.6 pd=55.68 ps=60.68 $ M4w, Vsg about 1 V, leaves M3w 0.25 V at tt
xcascode_n cascode_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds M2w's gate at AC ground
xcascode_p cascode_p vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds M4w's gate at AC ground

* feedback
* RF's parts share the 5.73 um width, the narrowest at which the switched
* part's 110 ohm fits in one segment, so that all five segments match.
xrf_fixed1 feedback rf_fixed_joint vss sky130_fd_pr__res_high_po w=5.73 l=1.24 $ 286 ohm in two segments, with the bypassed and switched parts RF 732 ohm, which with Gm sets the gain and the match
xrf_fixed2 rf_fixed_joint rf_mid vss sky130_fd_pr__res_high_po w=5.73 l=1.24 $ fixed segment 2 of 2
* With rf_in open, RF and the input capacitance make a pole near 0.15 GHz
* inside the loop. The MIM across the bypassed part adds a zero near 1.4 GHz,
* which lifts the phase margin in both modes; a larger one costs gain and
* NF at the top of the band.
xrf_bypassed1 rf_mid rf_bypassed_joint vss sky130_fd_pr__res_high_po w=5.73 l=1.68 $ 336 ohm in two segments, the part the zero's MIM bypasses; more lifts the margin further and costs more gain
xrf_bypassed2 rf_bypassed_joint rf_switch vss sky130_fd_pr__res_high_po w=5.73 l=1.68 $ bypassed segment 2 of 2
xfeedback_zero rf_mid rf_switch sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.33 pF, zero at 1.4 GHz with the bypassed part; less loses the low-power S11 at ss_cold, more costs NF for little margin
xrf_switched rf_switch in vss sky130_fd_pr__res_high_po w=5.73 l=0.66 $ 110 ohm, shorted in low-power mode; with the 2:1 current step it sets the gain step near 4 dB at tt
* The switch's body is its source, in a p-well over deep n-well: the channel
* sits at M1w's Vgs, and with the body at vss it barely turns on at ss_cold.
xswitch rf_switch low_power in in sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=29 as=29 pd=11.6 ps=21.6 $ 60 ohm on at ss_cold, 15 ohm at tt; on the input side, where its capacitance helps the match

* follower coupling
* The bias resistor doubles as the output node's AC load: with the cascodes'
* few kohm it sets Rout near 0.8 kohm at RF, which lets Gm exceed 1/Rs at the match.
xfollower_couple stage out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, corner 72 MHz against 1.1 kohm
xfollower_bias1 follower_level follower_joint vss sky130_fd_pr__res_high_po w=1.41 l=1.18 $ 1.1 kohm in two matched segments, tau 2.3 ns; lower costs NF, higher costs the follower's IIP3
xfollower_bias2 follower_joint out vss sky130_fd_pr__res_high_po w=1.41 l=1.18 $ follower bias segment 2 of 2
xfollower_level1 follower_level vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in two units, return of the output node's AC load
xfollower_level2 follower_level vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ return unit 2 of 2

* supply decoupling
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, 7 pF in all beside the core
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 2 of 4
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 3 of 4
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 4 of 4
.ends annola_wideband_core
