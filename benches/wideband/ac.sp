ANNOLA wideband gain, input match and input capacitance in both modes

.include ../../spice/annola_wideband_core.spice
.include ../../spice/annola_bias.spice
.include ../../spice/annola_wideband_mirror.spice
.include ../../spice/annola_buffer.spice
.include ../../spice/coils.spice
.include ../../spice/annola_wideband.spice
.include ../fixtures.spice

.param lowpower=0

* supply, mode pin and 50 ohm source
vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500
vsource source 0 dc 0 ac 1
rsource source rf_in 50

xdut rf_in rf_out low_power vdd 0 annola_wideband
xmixer rf_out mixer 0 mixer_input

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0

foreach lowpower 0 1
  set mode = normal
  if $lowpower > 0
    set mode = lowpower
    alterparam lowpower=1
    reset
  end
  op
  let core_ma = 1000*@r.xdut.rwire_core_supply[i]
  echo "core_current_{$mode}_ma = $&core_ma"

  * 1 MHz steps, so that 0.403, 0.915 and 0.96 GHz are points 3, 515 and 560
  ac lin 561 0.40g 0.96g
  let gain = db(v(mixer)/0.5)
  let s11 = db(2*v(rf_in) - 1)
  let gain_worst = vecmin(gain)
  let s11_worst = vecmax(s11)
  echo "gain_{$mode}_db = $&gain_worst"
  echo "s11_{$mode}_db = $&s11_worst"
  let gain_low = gain[3]
  let gain_high = gain[515]
  echo "gain_{$mode}_0g403_db = $&gain_low"
  echo "gain_{$mode}_0g915_db = $&gain_high"

  * The DC block is a series part, so the source current is the current
  * into its inner side.
  let admittance = (1 - v(rf_in))/(50*v(xdut.pad))
  let input_cap_pf = 1e12*imag(admittance[560])/(2*pi*0.96e9)
  echo "input_cap_{$mode}_pf = $&input_cap_pf"
  set plot_{$mode} = $curplot
end

* the step at each frequency, and the one farthest into or past the 1 to 5 dB window
let step = {$plot_normal}.gain - {$plot_lowpower}.gain
let step_least = vecmin(step)
let step_greatest = vecmax(step)
let gain_step = step_least
if step_least - 1 > 5 - step_greatest
  let gain_step = step_greatest
end
echo "gain_step_min_db = $&step_least"
echo "gain_step_max_db = $&step_greatest"
echo "gain_step_db = $&gain_step"
.endc
.end
