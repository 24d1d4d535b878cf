ANNOLA wideband stability factor at rf_out and feedback loop phase margin

.include ../../spice/annola_wideband_core.spice
.include ../../spice/annola_bias.spice
.include ../../spice/annola_wideband_mirror.spice
.include ../../spice/annola_buffer.spice
.include ../../spice/coils.spice
.include ../../spice/annola_wideband.spice
.include ../fixtures.spice

.param lowpower=0

vsupply vdd 0 {vdd}
vmode mode_drive 0 {lowpower*vdd}
rmode mode_drive low_power 500

* The ports sit on rf_in and on rf_out itself, without the mixer input model.
* Their links are opened for the loop runs, which see the mixer input instead.
* The second port is DC-coupled, so its 50 ohm also carries the follower's bias current.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
rlink1 port1 rf_in 1m
rlink2 port2 rf_out 1m
rlink_mixer rf_out mixer_in 1m

xdut rf_in rf_out low_power vdd 0 annola_wideband
xmixer mixer_in mixer 0 mixer_input

* Middlebrook's double injection at the wire that closes the loop, from the
* cascode drains to RF. The voltage injection is the Norton form of a source
* in series with the wire, so the circuit itself is not changed.
inorton xdut.core_stage xdut.core_feedback dc 0 ac 0
iinject 0 xdut.core_stage dc 0 ac 0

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

  alter @rlink_mixer[resistance] = 1e12
  op
  let core_ma = 1000*@r.xdut.rwire_core_supply[i]
  echo "core_current_{$mode}_ma = $&core_ma"

  sp dec 40 0.01g 10g
  * conj() and meas on sp data crash this ngspice, so both are written out by hand
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let part_real = real(s_2_2) - (real(delta)*real(s_1_1) + imag(delta)*imag(s_1_1))
  let part_imag = imag(s_2_2) - (imag(delta)*real(s_1_1) - real(delta)*imag(s_1_1))
  let mu = (1 - mag(s_1_1)^2)/(sqrt(part_real^2 + part_imag^2) + mag(s_1_2*s_2_1))
  let mu_worst = vecmin(mu)
  let mu_worst_ghz = vecmax((mu le mu_worst)*real(frequency))/1e9
  echo "mu_out_min_{$mode} = $&mu_worst"
  echo "mu_out_min_{$mode}_ghz = $&mu_worst_ghz"
  set mu_{$mode} = $&mu_worst

  * rf_in open behind the DC block, the mixer input on rf_out
  alter @rlink1[resistance] = 1e12
  alter @rlink2[resistance] = 1e12
  alter @rlink_mixer[resistance] = 1m

  let wire_ohm = @r.xdut.rwire_feedback[resistance]
  let norton = 1/wire_ohm
  set wire = $&wire_ohm
  alter inorton acmag = $&norton
  ac dec 40 1meg 10g
  set voltage_plot = $curplot
  alter inorton acmag = 0
  alter iinject acmag = 1
  ac dec 40 1meg 10g
  let return_side = {$voltage_plot}.v(xdut.core_stage)
  let voltage_ratio = -return_side/(return_side + 1)
  let forward = (v(xdut.core_stage) - v(xdut.core_feedback))/$wire
  let current_ratio = -(forward - 1)/forward
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180*cph(loop)/pi
  let loop_dc = loop_mag[0]
  meas ac crossover_{$mode} when loop_mag=1 fall=1
  meas ac crossover_phase_{$mode} find loop_phase at=crossover_{$mode}
  let margin = 180 + crossover_phase_{$mode}
  let crossover_ghz = crossover_{$mode}/1e9
  echo "loop_gain_{$mode}_1mhz = $&loop_dc"
  echo "crossover_{$mode}_ghz = $&crossover_ghz"
  echo "phase_margin_{$mode}_deg = $&margin"
  set margin_{$mode} = $&margin
end

let mu_out_min = min($mu_normal, $mu_lowpower)
let phase_margin = min($margin_normal, $margin_lowpower)
echo "mu_out_min = $&mu_out_min"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
