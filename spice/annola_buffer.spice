.subckt annola_buffer in out buffer_bias vdd vss

* follower
xgate1 in follower_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ 34 ohm in three units, with the gate's own 19 ohm damps the follower's negative input resistance
xgate2 in follower_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ damping unit 2 of 3, the shortest the kit draws
xgate3 in follower_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ damping unit 3 of 3
xfollow vdd follower_gate out vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=24 ad=9.425 as=8.7 pd=12.54 ps=6.96 $ wider lowers IIP3, narrower loses gain; 2.5 um fingers keep the gate near 19 ohm

* sink, ten fingers of the mirror's buffer diode
xsink out buffer_bias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=50 nf=10 ad=14.5 as=14.5 pd=5.8 ps=15.8 $ 1.5 mA in normal mode at 10:1, L 0.5 um for output resistance
.ends annola_buffer
