ANNOLA single-tone amplitude sweep for the IIP3 fit

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

.param lowpower=0 amplitude=5m

* amplitude is that of half the open-circuit source voltage
vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500
vsource source 0 dc 0 sin(0 {2*amplitude} 2.44g)
rsource source rf_in 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0
* tight tolerances, since the cubic term at the smallest amplitude is 1e-4 of the tone
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* The tone shifts the gate bias through RB (Cin + Cgs1), about 65 ns, so the
* first 450 ns are left out and the last 40 ns are kept for the fit.
foreach amplitude 4m 8m 12m 16m 20m
  alterparam amplitude=$amplitude
  reset
  tran 10.2459p 490n 450n 10.2459p
  let core_ma = 1000*mean(i(l.xdut.xls.l1))
  echo "core_current_ma = $&core_ma"
  linearize v(mixer)
  wrdata tone_$amplitude v(mixer)
end
.endc
.end
