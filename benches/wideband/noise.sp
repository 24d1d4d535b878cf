ANNOLA wideband noise figure in normal mode

.include ../../spice/annola_wideband_core.spice
.include ../../spice/annola_bias.spice
.include ../../spice/annola_wideband_mirror.spice
.include ../../spice/annola_buffer.spice
.include ../../spice/coils.spice
.include ../../spice/annola_wideband.spice
.include ../fixtures.spice

* supply, mode pin and 50 ohm source at 290 K
vsupply vdd 0 {vdd}
vmode mode_drive 0 0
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

* the source resistor is held at 290 K whatever the corner, as the reference of F
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset

op
let core_ma = 1000*@r.xdut.rwire_core_supply[i]
echo "core_current_normal_ma = $&core_ma"

* 5 MHz steps, so that 0.915 GHz is point 103 of the sweep
noise v(mixer) vsource lin 113 0.40g 0.96g 1
setplot noise1
let f = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
let nf_worst = vecmax(nf)
let nf_worst_ghz = vecmax((nf ge nf_worst)*real(frequency))/1e9
let nf_high = nf[103]
echo "nf_normal_db = $&nf_worst"
echo "nf_normal_worst_ghz = $&nf_worst_ghz"
echo "nf_normal_0g915_db = $&nf_high"

* shares of the output noise at 0.915 GHz
let total = onoise_spectrum[103]^2
let source_share = 100*onoise_rsource[103]^2/total
let gate_share = 100*(onoise_r.xdut.rgate_core[103]^2 + onoise_r.xdut.rgate_m3[103]^2)/total
let block_share = 100*onoise_r.xdut.xdc_block.r1[103]^2/total
echo "source_noise_share_pct = $&source_share"
echo "gate_resistance_noise_share_pct = $&gate_share"
echo "dc_block_noise_share_pct = $&block_share"
.endc
.end
