ANNOLA bias settling after mode-pin edges

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

* low_power rises at 1 us and falls at 4 us, 1 ns edges through 500 ohm
vsupply vdd 0 {vdd}
vmode mode_drive 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
rmode mode_drive low_power 500
rsource rf_in 0 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

save l.xdut.xls.l1#branch
tran 1n 7u 0 5n
let core = i(l.xdut.xls.l1)

* final currents of each mode
meas tran final_lowpower avg core from=3.8u to=4u
meas tran final_normal avg core from=6.8u to=7u
let current_ratio = final_normal/final_lowpower
let normal_ma = 1000*final_normal
let lowpower_ma = 1000*final_lowpower
echo "core_current_normal_ma = $&normal_ma"
echo "core_current_lowpower_ma = $&lowpower_ma"
echo "current_ratio = $&current_ratio"

* an edge counts only if the current crosses the midpoint of the two modes
let midpoint = (final_normal + final_lowpower)/2
meas tran crossed_down when core=midpoint fall=1 from=1u to=4u
meas tran crossed_up when core=midpoint rise=1 from=4u to=7u

* last exit from the 5% band after each edge
let error_down = abs(core - final_lowpower)/final_lowpower
let error_up = abs(core - final_normal)/final_normal
meas tran settled_down when error_down=0.05 fall=last from=1u to=3.8u
meas tran settled_up when error_up=0.05 fall=last from=4u to=6.8u
let settle_down_us = 1e6*(max(settled_down, crossed_down) - 1u)
let settle_up_us = 1e6*(max(settled_up, crossed_up) - 4u)
let settle_us = max(settle_down_us, settle_up_us)
echo "settle_lowpower_us = $&settle_down_us"
echo "settle_normal_us = $&settle_up_us"
echo "settle_us = $&settle_us"
.endc
.end
