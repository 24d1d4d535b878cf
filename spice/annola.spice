.subckt annola rf_in rf_out low_power vdd vss

* input match
xlg rf_in pad coil_lg l=8n
xpad pad vss bond_pad
xls source source_return vss coil_ls l=1.2n

* core and its load
xcore pad source drain core_bias cascode_bias low_power vdd vss annola_core
xld vdd drain vss coil_ld l=6.5n

* bias chain
xbias pbias vdd vss annola_bias
xmirror pbias low_power core_bias cascode_bias buffer_bias source_return vdd vss annola_mirror

* output
xbuffer drain rf_out buffer_bias vdd vss annola_buffer

* estimated wire loads between blocks
cwire_pbias pbias vss 10f
cwire_core_bias core_bias vss 15f
cwire_cascode_bias cascode_bias vss 15f
cwire_buffer_bias buffer_bias vss 10f
cwire_drain drain vss 15f
cwire_rf_out rf_out vss 20f
cwire_low_power low_power vss 10f

* The replica returns through the core's source ground, so a drop in that
* return moves both M1 and its replica alike.
rreturn source_return vss 0.5
.ends annola
