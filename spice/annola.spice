.subckt annola rf_in rf_out low_power vdd vss

* input match
xlg rf_in pad coil_lg l=7.1n
xpad pad vss bond_pad
xls source source_return vss coil_ls l=1.1n

* core and its load
xcore core_input source drain core_bias cascode_bias low_power vdd vss annola_core
xld vdd drain vss coil_ld l=5.5n

* bias chain
xbias pbias start_return vdd vss annola_bias
xmirror pbias low_power core_bias cascode_bias buffer_bias source_return vdd vss annola_mirror

* output
xbuffer follower_input rf_out buffer_bias vdd vss annola_buffer

* gate resistance, estimated from the layout
* Neither the capacitance-only extraction nor the kit's MOS models carry it,
* so each RF-path gate gets its estimate here, in series with the block's input.
rgate_core pad core_input 3.6 $ M1, 120 fingers of 2.25 um fed from one end
rgate_follower drain follower_input 19.5 $ follower, 24 fingers of 2.5 um fed from one end

* estimated wire loads between blocks
cwire_pbias pbias vss 10f
cwire_core_bias core_bias vss 15f
cwire_cascode_bias cascode_bias vss 15f
cwire_buffer_bias buffer_bias vss 10f
cwire_drain drain vss 15f
cwire_rf_out rf_out vss 20f
cwire_low_power low_power vss 10f
rwire_start_return start_return vss 2 $ about 10 um of m1 from the start-up switch to the ground ring

* The replica returns through the core's source ground, so a drop in that
* return moves both M1 and its replica alike.
rreturn source_return vss 0.5
.ends annola
