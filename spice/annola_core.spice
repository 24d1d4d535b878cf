.subckt annola_core in source drain core_bias cascode_bias low_power vdd vss

* input coupling and gate bias
xcin1 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin 4.3 pF in four units, bottom plates on the pad side where the match absorbs them
xcin2 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 2 of 4
xcin3 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 3 of 4
xcin4 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 4 of 4
xrb core_bias gate vss sky130_fd_pr__res_high_po w=0.35 l=15.2 $ RB 15 kohm, F-1 share under 0.06, tau 65 ns

* dual-gate M1/M2, 60 stacks of one 4.5 um finger each
* Each stack has a shared diffusion of its own, so no contact and no bridge
* loads the node between M1 and M2. Qs about 4.3 at 3.7 mA, chosen by the Qs sweep.
xstack1 drain cascode_gate gate source vss annola_core_stack
xstack2 drain cascode_gate gate source vss annola_core_stack
xstack3 drain cascode_gate gate source vss annola_core_stack
xstack4 drain cascode_gate gate source vss annola_core_stack
xstack5 drain cascode_gate gate source vss annola_core_stack
xstack6 drain cascode_gate gate source vss annola_core_stack
xstack7 drain cascode_gate gate source vss annola_core_stack
xstack8 drain cascode_gate gate source vss annola_core_stack
xstack9 drain cascode_gate gate source vss annola_core_stack
xstack10 drain cascode_gate gate source vss annola_core_stack
xstack11 drain cascode_gate gate source vss annola_core_stack
xstack12 drain cascode_gate gate source vss annola_core_stack
xstack13 drain cascode_gate gate source vss annola_core_stack
xstack14 drain cascode_gate gate source vss annola_core_stack
xstack15 drain cascode_gate gate source vss annola_core_stack
xstack16 drain cascode_gate gate source vss annola_core_stack
xstack17 drain cascode_gate gate source vss annola_core_stack
xstack18 drain cascode_gate gate source vss annola_core_stack
xstack19 drain cascode_gate gate source vss annola_core_stack
xstack20 drain cascode_gate gate source vss annola_core_stack
xstack21 drain cascode_gate gate source vss annola_core_stack
xstack22 drain cascode_gate gate source vss annola_core_stack
xstack23 drain cascode_gate gate source vss annola_core_stack
xstack24 drain cascode_gate gate source vss annola_core_stack
xstack25 drain cascode_gate gate source vss annola_core_stack
xstack26 drain cascode_gate gate source vss annola_core_stack
xstack27 drain cascode_gate gate source vss annola_core_stack
xstack28 drain cascode_gate gate source vss annola_core_stack
xstack29 drain cascode_gate gate source vss annola_core_stack
xstack30 drain cascode_gate gate source vss annola_core_stack
xstack31 drain cascode_gate gate source vss annola_core_stack
xstack32 drain cascode_gate gate source vss annola_core_stack
xstack33 drain cascode_gate gate source vss annola_core_stack
xstack34 drain cascode_gate gate source vss annola_core_stack
xstack35 drain cascode_gate gate source vss annola_core_stack
xstack36 drain cascode_gate gate source vss annola_core_stack
xstack37 drain cascode_gate gate source vss annola_core_stack
xstack38 drain cascode_gate gate source vss annola_core_stack
xstack39 drain cascode_gate gate source vss annola_core_stack
xstack40 drain cascode_gate gate source vss annola_core_stack
xstack41 drain cascode_gate gate source vss annola_core_stack
xstack42 drain cascode_gate gate source vss annola_core_stack
xstack43 drain cascode_gate gate source vss annola_core_stack
xstack44 drain cascode_gate gate source vss annola_core_stack
xstack45 drain cascode_gate gate source vss annola_core_stack
xstack46 drain cascode_gate gate source vss annola_core_stack
xstack47 drain cascode_gate gate source vss annola_core_stack
xstack48 drain cascode_gate gate source vss annola_core_stack
xstack49 drain cascode_gate gate source vss annola_core_stack
xstack50 drain cascode_gate gate source vss annola_core_stack
xstack51 drain cascode_gate gate source vss annola_core_stack
xstack52 drain cascode_gate gate source vss annola_core_stack
xstack53 drain cascode_gate gate source vss annola_core_stack
xstack54 drain cascode_gate gate source vss annola_core_stack
xstack55 drain cascode_gate gate source vss annola_core_stack
xstack56 drain cascode_gate gate source vss annola_core_stack
xstack57 drain cascode_gate gate source vss annola_core_stack
xstack58 drain cascode_gate gate source vss annola_core_stack
xstack59 drain cascode_gate gate source vss annola_core_stack
xstack60 drain cascode_gate gate source vss annola_core_stack

* cascode gate decoupling
xccas1 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 pF in two units, under 1 ohm at 2.44 GHz
xccas2 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decoupling unit 2 of 2
xrcascode1 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ 51 ohm in two units, keeps the cascode gate's impedance resistive
xrcascode2 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ damping unit 2 of 2, the shortest the kit draws

* drain shunt and tuning
xrfix vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 200 ohm, the low-power load, low enough that it tracks the reference's RS
xrsw switched drain vss sky130_fd_pr__res_high_po w=5.73 l=3.3 $ 260 ohm, with xrfix 116 ohm in normal mode, which sets the gain step
xsw switched low_power vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=29 as=29 pd=11.6 ps=21.6 $ about 15 ohm on, small beside xrsw
xctune drain vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.15 pF, trims the tank of Ld 6.5 nH to 2.44 GHz beside the drawn drain capacitance

* supply decoupling
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, 7 pF in all beside the core
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 2 of 4
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 3 of 4
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 4 of 4
.ends annola_core

.subckt annola_core_stack drain cascode_gate gate source vss
xm1 shared gate source vss sky130_fd_pr__nfet_01v8 l=0.15 w=4.5 nf=1 ad=0.5625 as=0.6525 pd=0.25 ps=0.29 $ source strip shared with the next stack
xm2 drain cascode_gate shared vss sky130_fd_pr__nfet_01v8 l=0.15 w=4.5 nf=1 ad=0.6525 as=0.5625 pd=0.29 ps=0.25 $ equal to M1, so the shared strip needs no contact
.ends annola_core_stack
