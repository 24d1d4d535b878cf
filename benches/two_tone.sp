ANNOLA two-tone intermodulation in normal mode

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

.param lowpower=0 amplitude=3.1623m low_tone=2.43g high_tone=2.45g

* amplitude is that of half the open-circuit voltage of each tone, so each
* tone's available power is amplitude^2/(2*50)
vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500
vlow_tone source tone_between dc 0 sin(0 {2*amplitude} {low_tone})
vhigh_tone tone_between 0 dc 0 sin(0 {2*amplitude} {high_tone})
rsource source rf_in 50

xdut rf_in rf_out low_power vdd 0 annola
xmixer rf_out mixer 0 mixer_input

* the reference has a zero-current state, so its operating point is steered away from it
.nodeset v(xdut.pbias)={vdd-1.25}

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 0 0
* tight tolerances, since the third-order products at the lowest level are 70 to 78 dB below the tones
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* The tones shift the gate bias through RB (Cin + Cgs1), 65 to 90 ns, so the
* first 450 ns are left out. The 100 ns kept holds whole periods of both tones,
* of the third-order products and of their 20 MHz spacing. The step is held to
* 5 ps, which divides the window exactly, because at 10 ps the products at
* -40 dBm per tone read 3 dB low.
foreach level -43 -40 -37 -34 -31 -28
  let amplitude = sqrt(0.1*10^($level/10))
  alterparam amplitude=$&amplitude
  reset
  tran 5p 550n 450n 5p
  let core_ma = 1000*mean(i(l.xdut.xls.l1))
  echo "core_current_ma = $&core_ma"
  linearize v(mixer)
  wrdata two_tone_$level v(mixer)
end
.endc
.end
