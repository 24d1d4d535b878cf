ANNOLA supply power in both modes

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

* supply ramp, then low_power asserted at 6 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vmode mode_drive 0 pwl(0 0 6u 0 6.001u {vdd})
rmode mode_drive low_power 500
rsource rf_in 0 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

save vdd vsupply#branch l.xdut.xls.l1#branch
tran 2n 11u 0 20n
meas tran supply_normal avg i(vsupply) from=5u to=6u
meas tran supply_lowpower avg i(vsupply) from=10u to=11u
meas tran supply_voltage avg v(vdd) from=5u to=6u
meas tran core_normal avg i(l.xdut.xls.l1) from=5u to=6u
meas tran core_lowpower avg i(l.xdut.xls.l1) from=10u to=11u

let power_normal = -1000*supply_normal*supply_voltage
let power_lowpower = -1000*supply_lowpower*supply_voltage
let core_normal_ma = 1000*core_normal
let core_lowpower_ma = 1000*core_lowpower
echo "power_normal_mw = $&power_normal"
echo "power_lowpower_mw = $&power_lowpower"
echo "core_current_normal_ma = $&core_normal_ma"
echo "core_current_lowpower_ma = $&core_lowpower_ma"
.endc
.end
