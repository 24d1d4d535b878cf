ANNOLA gain and input match in both modes

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

.param lowpower=0

* supply, mode pin and 50 ohm source
vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500
vsource source 0 dc 0 ac 1
rsource source rf_in 50

xdut rf_in rf_out low_power vdd 0 annola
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
  let core_ma = 1000*i(l.xdut.xls.l1)
  echo "core_current_{$mode}_ma = $&core_ma"

  * the highest gain over a wide sweep, for the tank's tuning
  ac lin 241 1.8g 3.0g
  let gain_wide = db(v(mixer)/0.5)
  let at_peak = gain_wide ge vecmax(gain_wide)
  let peak_ghz = vecmax(real(frequency)*at_peak)/1e9
  echo "gain_peak_{$mode}_ghz = $&peak_ghz"

  ac lin 9 2.40g 2.48g
  let gain = db(v(mixer)/0.5)
  let s11 = db(2*v(rf_in) - 1)
  let gain_worst = vecmin(gain)
  let s11_worst = vecmax(s11)
  let gain_center = gain[4]
  let s11_center = s11[4]
  echo "gain_{$mode}_db = $&gain_worst"
  echo "s11_{$mode}_db = $&s11_worst"
  echo "gain_{$mode}_2g44_db = $&gain_center"
  echo "s11_{$mode}_2g44_db = $&s11_center"
  set center_{$mode} = $&gain_center
end

let gain_step = $center_normal - $center_lowpower
echo "gain_step_db = $&gain_step"
.endc
.end
