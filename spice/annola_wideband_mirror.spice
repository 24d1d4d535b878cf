.subckt annola_wideband_mirror pbias low_power core_bias cascode_p cascode_n follower_level buffer_bias vdd vss

* mode logic
xinput_n normal_mode low_power vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ pin input, 2:1 p:n
xinput_p normal_mode low_power vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ pin input, 2:1 p:n
xdrive_n switch_gate normal_mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ drives 7 um of pfet switch gate
xdrive_p switch_gate normal_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ drives 7 um of pfet switch gate
xlate_n normal_mode_late switch_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ drives the nfet switches
xlate_p normal_mode_late switch_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ drives the nfet switches
xkick_n kick_drive normal_mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ its own stage, so the kick capacitor does not slow the switches
xkick_p kick_drive normal_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ its own stage, so the kick capacitor does not slow the switches

* buffer bias
xbuffer_on buffer_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 nf=4 ad=3.19 as=3.19 pd=2.32 ps=7.82 $ 30 uA, follower at 0.3 mA in low power
xbuffer_sw buffer_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 nf=4 ad=3.19 as=3.19 pd=2.32 ps=7.82 $ +30 uA, follower at 0.6 mA in normal
xbuffer_switch buffer_bias switch_gate buffer_leg vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ leg stays saturated at ss_cold
xbuffer_diode buffer_bias buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ one finger of the 10-finger sink

* cascode_n level
* Two short diodes in weak inversion stack like M2w on M1w at about a
* twentieth of the core's current density, which puts M1w's drain a little
* over half its Vgs at every corner.
xcascode_n_on cascode_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 nf=1 ad=0.493 as=0.493 pd=2.28 ps=2.28 $ 5 uA in low power
xcascode_n_sw cascode_n_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=1 nf=1 ad=0.7395 as=0.7395 pd=3.13 ps=3.13 $ +7 uA in normal, close to the core's ratio
xcascode_n_switch cascode_n switch_gate cascode_n_leg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ 30 mV drop at 7 uA
xcascode_n_diode cascode_n cascode_n cascode_n_level vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=17.4 as=17.4 pd=13.92 ps=18.92 $ stands for M2w, in its 2.5 um fingers
xcascode_n_bottom cascode_n_level cascode_n_level vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=17.4 as=17.4 pd=13.92 ps=18.92 $ stands for M1w, in its 2.5 um fingers

* core diode and cascode_p level
* The diode and its cascode are three fingers each of M3w and M4w. The
* resistor below the diode sets cascode_p, and so M3w's source-drain voltage,
* about 0.35 V under core_bias; its switch shortens it in normal mode so that
* cascode_p hardly moves between modes. Md's drain is a quiet level near vdd,
* and it feeds the follower's gate bias.
xcore_diode follower_level core_bias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=6.74 ps=6.74 $ 3 of M3w's 160 fingers, 37.5 uA for 2.0 mA
xcore_cascode core_bias cascode_p follower_level vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=6.74 ps=6.74 $ 3 of M4w's 160 fingers, same body as M4w
xcascode_p_fixed core_bias cascode_mid vss sky130_fd_pr__res_high_po w=0.35 l=8.75 $ 9 kohm, with the switch 0.35 V at 37.5 uA
xcascode_p_switched cascode_mid cascode_p vss sky130_fd_pr__res_high_po w=0.35 l=20.4 $ 19 kohm, low power, also covers the diode's lower Vsg
xcascode_p_short cascode_mid normal_mode_late cascode_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ about 1.5 kohm on

* core diode sink, fingers of the buffer diode's L
xsink_on cascode_p buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.5 nf=2 ad=0.8265 as=0.8265 pd=1.16 ps=4.01 $ 15 uA at the buffer's 30 uA in low power
xsink_sw sink_leg buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.5 nf=1 ad=0.2088 as=0.2088 pd=1.3 ps=1.3 $ a quarter of xsink_on, which with the buffer's 2:1 gives 2.5:1
xsink_switch cascode_p normal_mode_late sink_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ small drop at 7 uA

* core_bias kick
* M3w's gate sits behind the core's bias resistor on about 19 pF of effective
* capacitance, so after a mode edge it follows core_bias with a time
* constant near 190 ns. The capacitor moves that charge at the edge instead.
* It works fully towards low power, where the diode cuts off and the charge
* reaches M3w's gate; towards normal the diode takes part of it.
xkick core_bias kick_drive sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 1.4 pC from a 1.8 V step, the gate network's charge for the mode step
.ends annola_wideband_mirror
