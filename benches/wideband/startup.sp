ANNOLA wideband reference start-up from a 10 us supply ramp

.include ../../spice/annola_wideband_core.spice
.include ../../spice/annola_bias.spice
.include ../../spice/annola_wideband_mirror.spice
.include ../../spice/annola_buffer.spice
.include ../../spice/coils.spice
.include ../../spice/annola_wideband.spice
.include ../fixtures.spice

* the operating point sees the dc value, the transient the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmode mode_drive 0 0
rmode mode_drive low_power 500
rsource rf_in 0 50

xdut rf_in rf_out low_power vdd 0 annola_wideband
xmixer rf_out mixer 0 mixer_input

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

* Operating point with the start-up leg disabled, so a leg stuck on cannot
* cancel out. The leg is opened at its source return, which stays reachable
* by name when the reference is a flat extraction.
let start_ohm = @r.xdut.rwire_start_return[resistance]
alter @r.xdut.rwire_start_return[resistance] = 1e12
op
let reference = @r.xdut.rwire_core_supply[i]
let reference_ma = 1000*reference
echo "core_current_reference_ma = $&reference_ma"
set reference_value = $&reference

* ramp with the start-up leg restored
alter @r.xdut.rwire_start_return[resistance] = $&start_ohm
save @r.xdut.rwire_core_supply[i] @r.xdut.rwire_start_return[i]
tran 10n 20u 0 50n
meas tran core_end avg @r.xdut.rwire_core_supply[i] from=19u to=20u
meas tran leg_end avg @r.xdut.rwire_start_return[i] from=19u to=20u
let core_end_ma = 1000*core_end
let start_error_pct = 100*abs(core_end - $reference_value)/$reference_value
let start_leg_na = 1e9*abs(leg_end)
echo "core_current_normal_ma = $&core_end_ma"
echo "start_error_pct = $&start_error_pct"
echo "start_leg_na = $&start_leg_na"

* the same ramp with the leg disabled shows whether the circuit needs it
alter @r.xdut.rwire_start_return[resistance] = 1e12
tran 10n 20u 0 50n
meas tran core_unaided avg @r.xdut.rwire_core_supply[i] from=19u to=20u
let unaided_error_pct = 100*abs(core_unaided - $reference_value)/$reference_value
echo "unaided_error_pct = $&unaided_error_pct"
.endc
.end
