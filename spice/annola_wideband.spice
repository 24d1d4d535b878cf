.subckt annola_wideband rf_in rf_out low_power vdd vss

* input
xdc_block rf_in pad dc_block c=100p
xpad pad vss bond_pad

* core
xcore core_input core_coupled core_gate_m3 core_stage core_feedback core_output core_bias cascode_p cascode_n follower_level low_power core_supply vss annola_wideband_core

* bias chain
xbias pbias start_return vdd vss annola_bias
xmirror pbias low_power core_bias cascode_p cascode_n follower_level buffer_bias vdd vss annola_wideband_mirror

* output
xbuffer follower_input rf_out buffer_bias vdd vss annola_buffer

* gate resistance, estimated from the layout
* Neither the capacitance-only extraction nor the kit's MOS models carry it,
* so each RF-path gate gets its estimate here. M3w's gate lies behind its
* coupling MIM, so the core brings both sides of its estimate out as ports.
* From the drawing, with poly at 48.2 ohm per square, a poly contact at 152 ohm
* and metal1 at 0.125 ohm per square: a finger fed from both ends counts a
* twelfth of its 803 ohm, and each end adds its 0.34 um neck and its contacts.
rgate_core pad core_input 1.43 $ M1w: 154 fingers at 161 ohm each (1.04), two contact rows at each end; buses fed from the spine (0.35); spine (0.04)
rgate_m3 core_coupled core_gate_m3 1.03 $ M3w: 384 fingers at 185 ohm each (0.48); narrow buses shared between rows (0.29); 24 um spine fed at its middle (0.25)
rgate_follower core_output follower_input 19.5 $ follower, 24 fingers of 2.5 um fed from one end

* The feedback loop closes here rather than inside the core, so that the
* stability bench can break it in a series element that every bench keeps.
rwire_feedback core_stage core_feedback 0.3 $ about 30 um of m3 from the cascode drains to RF

* estimated wire loads between blocks
cwire_pbias pbias vss 10f
cwire_core_bias core_bias vss 15f
cwire_cascode_p cascode_p vss 15f
cwire_cascode_n cascode_n vss 15f
cwire_follower_level follower_level vss 10f
cwire_buffer_bias buffer_bias vss 10f
cwire_core_output core_output vss 15f
cwire_rf_out rf_out vss 20f
cwire_low_power low_power vss 10f
* The core's whole current passes here, so the benches read it as this
* element's current, which survives an extraction of the core.
rwire_core_supply vdd core_supply 0.5 $ about 100 um of m4 at 10 um from the supply ring to M3w's sources
rwire_start_return start_return vss 2 $ about 10 um of m1 from the start-up switch to the ground ring
.ends annola_wideband
