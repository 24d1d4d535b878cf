.subckt annola_mirror pbias low_power core_bias cascode_bias buffer_bias replica_return vdd vss

* mode logic
* Three stages: the pfet switches need a gate that follows low_power, and the
* late copy of normal_mode times the second half of the pbias charge balance.
xinput_n normal_mode low_power vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ pin input, 2:1 p:n
xinput_p normal_mode low_power vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ pin input, 2:1 p:n
xdrive_n switch_gate normal_mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ drives 35 um of switch gate
xdrive_p switch_gate normal_mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ drives 35 um of switch gate
xlate_n normal_mode_late switch_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42 $ normal_mode, two gates later
xlate_p normal_mode_late switch_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.26 ps=2.26 $ normal_mode, two gates later

* replica legs
xreplica_on core_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=1 nf=7 ad=10.15 as=10.15 pd=9.06 ps=9.06 $ 7 units, 0.93 mA of core in low power
xreplica_sw replica_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=115 l=1 nf=23 ad=33.35 as=33.35 pd=13.34 ps=23.34 $ 23 units, core 3.7 mA in normal
xreplica_switch core_bias switch_gate replica_leg vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.32 $ leg stays saturated at ss_cold

* replica of the core
* The M1r drain and M2r source share one uncontacted 0.21 um strip per
* finger, entered on both devices as in the core.
xm1r replica_mid core_bias replica_return vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=12 ad=5.67 as=7.83 pd=5.04 ps=11.46 $ 1:10 of M1 in its 2.25 um fingers, since narrower fingers carry less current per um
xm2r core_bias cascode_bias replica_mid vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=12 ad=7.83 as=5.67 pd=6.96 ps=5.04 $ 1:10 of M2

* cascode bias
* Two short diodes in weak inversion stack like M2 on M1, so the level
* follows the core's own Vgs over process and temperature and the M1 drains
* sit near 0.5 V at every corner; the strong-inversion diode it replaces fell
* with the current at cold and left 0.21 V at ss_cold.
xcascode_on cascode_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.16 $ 2 units, 25 uA in low power
xcascode_sw cascode_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ 1 unit, +12.5 uA in normal
xcascode_switch cascode_bias switch_gate cascode_leg vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ 18 mV drop at ss_hot
xcascode_diode cascode_bias cascode_bias cascode_level vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.64 $ stands for M2, about 1 uA/um
xcascode_level cascode_level cascode_level vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.64 $ stands for M1, sets the M1 drains near 0.5 V

* buffer bias
xbuffer_on buffer_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=3.48 ps=13.48 $ 6 units, follower at 0.8 mA in low power, holds the gain step
xbuffer_sw buffer_leg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=3.48 ps=13.48 $ 6 units, follower at 1.5 mA sets the output intercept
xbuffer_switch buffer_bias switch_gate buffer_leg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.16 $ leg stays saturated at ss_cold
xbuffer_diode buffer_bias buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ one finger of the 10-finger sink

* pbias charge balance
* A switched leg pulls gate charge from pbias as it leaves saturation and
* pushes it back as it re-enters, a kick of about 70 mV that the reference
* needs tens of ns to remove. These gate capacitors on the inverse mode signal
* carry the opposite charge, and at L = 1 um they track the legs' Vov; half
* switch early and half late to straddle the legs' own timing at every corner.
xbalance_early normal_mode pbias normal_mode vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.32 $ about half the charge of the 30 switched units
xbalance_late normal_mode_late pbias normal_mode_late vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.32 $ about half the charge of the 30 switched units

* filter
xcore_filter1 core_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 4 pF in four units, absorbs the switched leg's charge
xcore_filter2 core_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ filter unit 2 of 4
xcore_filter3 core_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ filter unit 3 of 4
xcore_filter4 core_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ filter unit 4 of 4
.ends annola_mirror
