.subckt mixer_input in load vss
xseries in load sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF series
xshunt load vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
xload load vss vss sky130_fd_pr__res_high_po w=0.35 l=9.79 $ 10 kohm
.ends mixer_input
