ANNOLA stability factor from the RF input to the follower output

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

.param lowpower=0

vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500

* The second port sits on rf_out itself, so the mixer input's 2 pF series
* capacitor no longer sets mu. It is DC-coupled, so its 50 ohm also carries
* the follower's bias current to vss.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out low_power vdd 0 annola

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

* normal mode
op
let core_ma = 1000*i(l.xdut.xls.l1)
echo "core_current_normal_ma = $&core_ma"

sp dec 40 0.1g 20g
* conj() and meas on sp data crash this ngspice, so both are written out by hand
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let part_real = real(s_2_2) - (real(delta)*real(s_1_1) + imag(delta)*imag(s_1_1))
let part_imag = imag(s_2_2) - (imag(delta)*real(s_1_1) - real(delta)*imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(sqrt(part_real^2 + part_imag^2) + mag(s_1_2*s_2_1))
let mu_normal = vecmin(mu)
let mu_normal_ghz = vecmax((mu le mu_normal)*real(frequency))/1e9
echo "mu_out_min_normal = $&mu_normal"
echo "mu_out_min_normal_ghz = $&mu_normal_ghz"
let mu_normal_high = vecmin(mu + 100*(real(frequency) lt 1e9))
echo "mu_out_min_normal_above_1ghz = $&mu_normal_high"
set mu_normal_value = $&mu_normal

* low-power mode
alterparam lowpower=1
reset
op
let core_ma = 1000*i(l.xdut.xls.l1)
echo "core_current_lowpower_ma = $&core_ma"

sp dec 40 0.1g 20g
* conj() and meas on sp data crash this ngspice, so both are written out by hand
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let part_real = real(s_2_2) - (real(delta)*real(s_1_1) + imag(delta)*imag(s_1_1))
let part_imag = imag(s_2_2) - (imag(delta)*real(s_1_1) - real(delta)*imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(sqrt(part_real^2 + part_imag^2) + mag(s_1_2*s_2_1))
let mu_lowpower = vecmin(mu)
let mu_lowpower_ghz = vecmax((mu le mu_lowpower)*real(frequency))/1e9
echo "mu_out_min_lowpower = $&mu_lowpower"
echo "mu_out_min_lowpower_ghz = $&mu_lowpower_ghz"
let mu_lowpower_high = vecmin(mu + 100*(real(frequency) lt 1e9))
echo "mu_out_min_lowpower_above_1ghz = $&mu_lowpower_high"

let mu_out_min = min($mu_normal_value, mu_lowpower)
echo "mu_out_min = $&mu_out_min"
.endc
.end
