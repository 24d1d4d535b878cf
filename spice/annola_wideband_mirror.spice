.subckt annola_wideband_mirror pbias low_power core_bias cascode_p cascode_n follower_level buffer_bias vdd vss

* mode logic
xinput_n normal_mode low_power vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ pin input, 2:1 p:n
xinput_p normal_mode low_power vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ pin input, 2:1 p:n
xdrive_n switch_gate normal_mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ drives the pfet switch
xdrive_p switch_gate normal_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ drives the pfet switch
xlate_n normal_mode_late switch_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ drives the nfet switches
xlate_p normal_mode_late switch_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ drives the nfet switches
xkick_n kick_drive normal_mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ its own stage, so the kick capacitor does not slow the switches
xkick_p kick_drive normal_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ its own stage, so the kick capacitor does not slow the switches

* buffer bias
xbuffer_on buffer_reference pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=1 nf=3 ad=2.3925 as=2.3925 pd=1.74 ps=7.24 $ 23 uA, follower at 0.23 mA in low power
xbuffer_sw buffer_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.75 l=1 nf=5 ad=3.9875 as=3.9875 pd=2.9 ps=8.4 $ +38 uA, follower at 0.61 mA in normal
xbuffer_switch buffer_reference switch_gate buffer_leg vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ leg stays saturated at ss_cold
xbuffer_diode buffer_reference buffer_reference vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ one finger of the 10-finger sink

* buffer_bias filter
* Unfiltered, the diode's and its legs' channel noise reaches the sink ten
* times over and costs about 0.1 of F - 1 at 0.4 GHz.
* The poly resistors are drawn in equal segments. Each segment brings its own
* 0.72 kohm of contact heads, which have no temperature coefficient, so the
* segments are shorter than an equal share of one resistor's length; the
* totals hold within 0.1 percent at tt and 0.4 percent at the corners.
xbuffer_filter1 buffer_reference filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=8.775 $ 39 kohm in four equal segments, corner 2 MHz with the MIM; its own noise is filtered as well
xbuffer_filter2 filter_1 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=8.775 $ filter segment 2 of 4
xbuffer_filter3 filter_2 filter_3 vss sky130_fd_pr__res_high_po w=0.35 l=8.775 $ filter segment 3 of 4
xbuffer_filter4 filter_3 buffer_bias vss sky130_fd_pr__res_high_po w=0.35 l=8.775 $ filter segment 4 of 4
xbuffer_hold1 buffer_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23 $ 2 pF in two units, vss-referenced like the sink's gate
xbuffer_hold2 buffer_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23 $ hold unit 2 of 2, since the kit draws no MIM over 30 um

* cascode_n level
* Two short diodes in weak inversion stack like M2w on M1w at about a
* seventeenth of their current density, so M1w's drain sits near half its Vgs.
* The leg copies the core diode rather than pbias: it follows the mode without
* a switch, and it stays saturated under cascode_n at ss_cold, where a leg on
* pbias, with its 0.21 V of Vov, would not.
xcascode_n_leg cascode_n core_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=1.16 ps=6.16 $ 2 of M3w's fingers, 16 uA in normal and 10 uA in low power
xcascode_n_diode cascode_n cascode_n cascode_n_level vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=2.32 ps=7.32 $ stands for M2w, a sixth of xcascode_n_bottom as M2w is of M1w
xcascode_n_bottom cascode_n_level cascode_n_level vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=17.4 as=17.4 pd=13.92 ps=18.92 $ stands for M1w, in its 2.5 um fingers

* core diode and cascode_p level
* The resistor between core_bias and cascode_p sets the diode's source-drain
* voltage, and through M4w the same voltage on M3w. Its drop follows the
* reference current, which rises by 60 percent at ff_hot, so it is a compromise:
* about 0.09 V above Vdsat for M3w at ss_cold and 0.07 V for the diode's
* cascode at ff_hot. The switch shortens it in normal mode, so that the drop
* stays close in both modes.
* The diode's drain sits a few tenths below vdd at every corner and carries
* no RF current of its own, so it serves as follower_level; the core's MIM
* there returns the follower bias resistor's RF current.
xcore_diode follower_level core_bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=4.64 ps=9.64 $ 8 of M3w's 384 fingers, 42 uA for 2.07 mA in normal and 24 uA for 1.16 mA in low power
xcore_cascode core_bias cascode_p follower_level vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=1.16 ps=6.16 $ 2 of M4w's 96 fingers, same density and body as M4w
xcascode_p_fixed1 core_bias cascode_fixed_mid vss sky130_fd_pr__res_high_po w=0.35 l=2.95 $ 7.8 kohm in two segments, 0.36 V at 42 uA with the switch
xcascode_p_fixed2 cascode_fixed_mid cascode_mid vss sky130_fd_pr__res_high_po w=0.35 l=2.95 $ fixed segment 2 of 2
xcascode_p_switched1 cascode_mid cascode_switched_mid vss sky130_fd_pr__res_high_po w=0.35 l=3.75 $ 9.4 kohm in two segments, 0.40 V at 24 uA in low power
xcascode_p_switched2 cascode_switched_mid cascode_p vss sky130_fd_pr__res_high_po w=0.35 l=3.75 $ switched segment 2 of 2
xcascode_p_short cascode_mid normal_mode_late cascode_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ 0.8 kohm on

* core diode sink
xsink cascode_p buffer_reference vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=0.5 nf=2 ad=1.148 as=1.148 pd=1.16 ps=5.12 $ 42 uA from the buffer diode's 61 uA in normal; with xsink_lowpower 24 uA from its 23 uA in low power, at its L
xsink_lowpower sink_switched buffer_reference vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 nf=1 ad=0.5655 as=0.5655 pd=2.53 ps=2.53 $ adds about 8 uA in low power, so that the core runs at 1.16 mA there
xsink_switch cascode_p switch_gate sink_switched vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ on in low-power mode only

* core_bias kick
* M3w's gate follows core_bias through the core's 5 kohm and the diode's 2 to
* 4.4 kohm, on about 11 pF: the coupling MIM counts 1 + gm3/gm1 times, since
* the input moves against the gate as the current changes. The capacitor
* delivers that charge at the mode edge instead. Towards low power the diode
* cuts off and all of it reaches M3w's gate; towards normal the diode takes
* part of it. Resize it with the core's coupling MIM.
xkick core_bias kick_drive sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.44 pF, 0.79 pC from a 1.8 V step, the gate network's charge for 70 mV
.ends annola_wideband_mirror
