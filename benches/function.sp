ANNOLA whole circuit from a supply ramp with a -40 dBm tone in each mode

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

* -40 dBm available is 3.162 mV across a matched input, so the source swings twice that
.param tone=2.44g amplitude=3.1623m

vsupply vdd 0 pwl(0 0 1u {vdd})
vmode mode_drive 0 pwl(0 0 3.2u 0 3.201u {vdd})
rmode mode_drive low_power 500
* The tone is on for 100 ns (244 whole periods) around each measurement, since
* a tone that runs throughout holds the time step to a fraction of its period.
vnormal_on source normal_off dc 0 sin(0 {2*amplitude} {tone} 3.1u)
vnormal_off normal_off lowpower_on dc 0 sin(0 {-2*amplitude} {tone} 3.2u)
vlowpower_on lowpower_on lowpower_off dc 0 sin(0 {2*amplitude} {tone} 4u)
vlowpower_off lowpower_off 0 dc 0 sin(0 {-2*amplitude} {tone} 4.1u)
rsource source rf_in 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

save mixer l.xdut.xls.l1#branch
tran 1n 4.1u 0 1n
let core = i(l.xdut.xls.l1)
meas tran core_normal avg core from=3.1u to=3.2u
meas tran core_lowpower avg core from=4u to=4.1u
let core_normal_ma = 1000*core_normal
let core_lowpower_ma = 1000*core_lowpower
echo "core_current_normal_ma = $&core_normal_ma"
echo "core_current_lowpower_ma = $&core_lowpower_ma"

* fundamental at the mixer input over 40 whole periods in each mode
let phase = 2*pi*2.44e9*time
let in_phase = v(mixer)*cos(phase)
let quadrature = v(mixer)*sin(phase)
let window = 40/2.44e9
meas tran normal_real integ in_phase from=3.15u to={3.15u + 40/2.44g}
meas tran normal_imag integ quadrature from=3.15u to={3.15u + 40/2.44g}
meas tran lowpower_real integ in_phase from=4.05u to={4.05u + 40/2.44g}
meas tran lowpower_imag integ quadrature from=4.05u to={4.05u + 40/2.44g}
let gain_normal = db(2*sqrt(normal_real^2 + normal_imag^2)/window/3.1623m)
let gain_lowpower = db(2*sqrt(lowpower_real^2 + lowpower_imag^2)/window/3.1623m)
echo "gain_normal_db = $&gain_normal"
echo "gain_lowpower_db = $&gain_lowpower"
.endc
.end
