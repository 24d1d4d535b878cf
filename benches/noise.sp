ANNOLA noise figure in normal mode

.include ../spice/annola_core.spice
.include ../spice/annola_bias.spice
.include ../spice/annola_mirror.spice
.include ../spice/annola_buffer.spice
.include ../spice/coils.spice
.include ../spice/annola.spice
.include fixtures.spice

* supply, mode pin and 50 ohm source at 290 K
vsupply vdd 0 {vdd}
vmode mode_drive 0 0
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

* the source resistor is held at 290 K whatever the corner, as the reference of F
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset

op
let core_ma = 1000*i(l.xdut.xls.l1)
echo "core_current_normal_ma = $&core_ma"

noise v(mixer) vsource lin 9 2.40g 2.48g 1
setplot noise1
let f = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
let nf_worst = vecmax(nf)
let nf_center = nf[4]
echo "nf_normal_db = $&nf_worst"
echo "nf_normal_2g44_db = $&nf_center"

* Shares at 2.44 GHz name only devices outside the drawn blocks, because an
* extracted block renames its own.
let total = onoise_spectrum[4]^2
let source_share = 100*onoise_rsource[4]^2/total
let lg_share = 100*onoise_r.xdut.xlg.r1[4]^2/total
echo "source_noise_share_pct = $&source_share"
echo "lg_noise_share_pct = $&lg_share"
.endc
.end
