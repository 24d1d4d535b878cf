.subckt annola_core in source drain core_bias cascode_bias low_power vdd vss

* input coupling and gate bias
xcin1 in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin 4.3 pF in four units, 15 ohm at 2.44 GHz
xcin2 in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 2 of 4
xcin3 in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 3 of 4
xcin4 in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 4 of 4
xrb core_bias gate vss sky130_fd_pr__res_high_po w=0.35 l=15.2 $ RB 15 kohm, F-1 share under 0.06, tau 65 ns

* dual-gate M1/M2, 60 fingers of 4.5 um, shared node uncontacted
xm1 shared gate source vss sky130_fd_pr__nfet_01v8 l=0.15 w=270 nf=60 ad=56.7 as=78.3 pd=25.2 ps=43.8 $ Qs 8.9 at 3.7 mA, chosen by the Qs sweep
xm2 drain cascode_gate shared vss sky130_fd_pr__nfet_01v8 l=0.15 w=270 nf=60 ad=78.3 as=56.7 pd=34.8 ps=25.2 $ equal to M1 so the shared node needs no contact

* cascode gate decoupling
xccas1 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 pF in two units, under 1 ohm at 2.44 GHz
xccas2 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decoupling unit 2 of 2
xrcascode1 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ 51 ohm in two units, keeps the cascode gate's impedance resistive
xrcascode2 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ damping unit 2 of 2, the shortest the kit draws

* drain shunt and tuning
xrfix vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 200 ohm, the low-power load, low enough that it tracks the reference's RS
xrsw switched drain vss sky130_fd_pr__res_high_po w=5.73 l=2.94 $ 238 ohm, with xrfix 112 ohm in normal mode for 15.7 dB at tt
xsw switched low_power vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=29 as=29 pd=11.6 ps=21.6 $ about 15 ohm on, small beside 161 ohm
xctune drain vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF, resonates Ld 5 nH at 2.44 GHz with the device capacitance

* supply decoupling
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, 7 pF in all beside the core
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 2 of 4
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 3 of 4
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 4 of 4
.ends annola_core
