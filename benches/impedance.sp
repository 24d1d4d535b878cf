ANNOLA real part of the drain and cascode-gate impedances with everything attached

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
rsource rf_in 0 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

* 1 A probes, so each node voltage reads as its impedance in ohm
iprobe_drain 0 xdut.drain dc 0 ac 0
iprobe_cascode 0 xdut.xcore.cascode_gate dc 0 ac 0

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

  alter iprobe_drain acmag = 1
  alter iprobe_cascode acmag = 0
  ac dec 40 0.1g 20g
  let drain_real = vecmin(real(v(xdut.drain)))
  echo "drain_real_{$mode}_ohm = $&drain_real"

  alter iprobe_drain acmag = 0
  alter iprobe_cascode acmag = 1
  ac dec 40 0.1g 20g
  let cascode_real = vecmin(real(v(xdut.xcore.cascode_gate)))
  echo "cascode_real_{$mode}_ohm = $&cascode_real"
end
.endc
.end
