.subckt annola_core in source drain core_bias cascode_bias low_power vdd vss

* input coupling and gate bias
xcin1 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin 4.3 pF in four units, bottom plates on the pad side where the match absorbs them
xcin2 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 2 of 4
xcin3 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 3 of 4
xcin4 gate in sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Cin unit 4 of 4
xrb core_bias gate vss sky130_fd_pr__res_high_po w=0.35 l=15.2 $ RB 15 kohm, F-1 share under 0.06, tau 65 ns

* dual-gate M1/M2, 120 stacks of one 2.25 um finger each, drawn in two rows of 60
* Each stack has a shared diffusion of its own, so no contact and no bridge
* loads the node between M1 and M2. Qs about 4.3 at 3.7 mA, chosen by the Qs sweep.
* The 2.25 um fingers, fed from one M1 bus between the rows, keep M1's gate resistance near 3 ohm.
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
xstack61 drain cascode_gate gate source vss annola_core_stack
xstack62 drain cascode_gate gate source vss annola_core_stack
xstack63 drain cascode_gate gate source vss annola_core_stack
xstack64 drain cascode_gate gate source vss annola_core_stack
xstack65 drain cascode_gate gate source vss annola_core_stack
xstack66 drain cascode_gate gate source vss annola_core_stack
xstack67 drain cascode_gate gate source vss annola_core_stack
xstack68 drain cascode_gate gate source vss annola_core_stack
xstack69 drain cascode_gate gate source vss annola_core_stack
xstack70 drain cascode_gate gate source vss annola_core_stack
xstack71 drain cascode_gate gate source vss annola_core_stack
xstack72 drain cascode_gate gate source vss annola_core_stack
xstack73 drain cascode_gate gate source vss annola_core_stack
xstack74 drain cascode_gate gate source vss annola_core_stack
xstack75 drain cascode_gate gate source vss annola_core_stack
xstack76 drain cascode_gate gate source vss annola_core_stack
xstack77 drain cascode_gate gate source vss annola_core_stack
xstack78 drain cascode_gate gate source vss annola_core_stack
xstack79 drain cascode_gate gate source vss annola_core_stack
xstack80 drain cascode_gate gate source vss annola_core_stack
xstack81 drain cascode_gate gate source vss annola_core_stack
xstack82 drain cascode_gate gate source vss annola_core_stack
xstack83 drain cascode_gate gate source vss annola_core_stack
xstack84 drain cascode_gate gate source vss annola_core_stack
xstack85 drain cascode_gate gate source vss annola_core_stack
xstack86 drain cascode_gate gate source vss annola_core_stack
xstack87 drain cascode_gate gate source vss annola_core_stack
xstack88 drain cascode_gate gate source vss annola_core_stack
xstack89 drain cascode_gate gate source vss annola_core_stack
xstack90 drain cascode_gate gate source vss annola_core_stack
xstack91 drain cascode_gate gate source vss annola_core_stack
xstack92 drain cascode_gate gate source vss annola_core_stack
xstack93 drain cascode_gate gate source vss annola_core_stack
xstack94 drain cascode_gate gate source vss annola_core_stack
xstack95 drain cascode_gate gate source vss annola_core_stack
xstack96 drain cascode_gate gate source vss annola_core_stack
xstack97 drain cascode_gate gate source vss annola_core_stack
xstack98 drain cascode_gate gate source vss annola_core_stack
xstack99 drain cascode_gate gate source vss annola_core_stack
xstack100 drain cascode_gate gate source vss annola_core_stack
xstack101 drain cascode_gate gate source vss annola_core_stack
xstack102 drain cascode_gate gate source vss annola_core_stack
xstack103 drain cascode_gate gate source vss annola_core_stack
xstack104 drain cascode_gate gate source vss annola_core_stack
xstack105 drain cascode_gate gate source vss annola_core_stack
xstack106 drain cascode_gate gate source vss annola_core_stack
xstack107 drain cascode_gate gate source vss annola_core_stack
xstack108 drain cascode_gate gate source vss annola_core_stack
xstack109 drain cascode_gate gate source vss annola_core_stack
xstack110 drain cascode_gate gate source vss annola_core_stack
xstack111 drain cascode_gate gate source vss annola_core_stack
xstack112 drain cascode_gate gate source vss annola_core_stack
xstack113 drain cascode_gate gate source vss annola_core_stack
xstack114 drain cascode_gate gate source vss annola_core_stack
xstack115 drain cascode_gate gate source vss annola_core_stack
xstack116 drain cascode_gate gate source vss annola_core_stack
xstack117 drain cascode_gate gate source vss annola_core_stack
xstack118 drain cascode_gate gate source vss annola_core_stack
xstack119 drain cascode_gate gate source vss annola_core_stack
xstack120 drain cascode_gate gate source vss annola_core_stack

* cascode gate decoupling
xccas1 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 pF in two units, under 1 ohm at 2.44 GHz
xccas2 cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decoupling unit 2 of 2
xrcascode1 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ 51 ohm in two units, keeps the cascode gate's impedance resistive
xrcascode2 cascode_bias cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ damping unit 2 of 2, the shortest the kit draws

* drain shunt and tuning
xrfix vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 200 ohm, the low-power load, low enough that it tracks the reference's RS
xrsw switched drain vss sky130_fd_pr__res_high_po w=5.73 l=3.3 $ 260 ohm, with xrfix 116 ohm in normal mode, which sets the gain step
xsw switched low_power vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=29 as=29 pd=11.6 ps=21.6 $ about 15 ohm on, small beside xrsw
xctune drain vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 40 fF, trims the tank of Ld 5.5 nH to a gain peak in the band beside the drawn drain capacitance

* supply decoupling
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, 7 pF in all beside the core
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 2 of 4
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 3 of 4
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ supply decoupling unit 4 of 4
.ends annola_core

.subckt annola_core_stack drain cascode_gate gate source vss
xm1 shared gate source vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 nf=1 ad=0.28125 as=0.32625 pd=0.25 ps=0.29 $ half the 0.29 um source strip shared with the next stack, half the 0.25 um island
xm2 drain cascode_gate shared vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 nf=1 ad=0.32625 as=0.28125 pd=0.29 ps=0.25 $ equal to M1, so the shared island needs no contact
.ends annola_core_stack
