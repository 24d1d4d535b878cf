.subckt coil_lg a b l=10n
* off chip, Q 15 at 2.44 GHz
l1 a m {l}
r1 m b {6.2832*2.44e9*l/15}
.ends coil_lg

.subckt coil_ls a b vss l=1.5n
* on chip, Q 10, winding capacitance of 40 fF/nH split between the ends
l1 a m {l}
r1 m b {6.2832*2.44e9*l/10}
ca a vss {20f*l/1n}
cb b vss {20f*l/1n}
.ends coil_ls

.subckt coil_ld a b vss l=5n
* on chip, Q 8, winding capacitance of 40 fF/nH split between the ends
l1 a m {l}
r1 m b {6.2832*2.44e9*l/8}
ca a vss {20f*l/1n}
cb b vss {20f*l/1n}
.ends coil_ld

.subckt bond_pad pad vss
* pad with its ESD diodes
cpad pad vss 150f
.ends bond_pad

.subckt dc_block a b c=100p
* off chip, 0402 C0G, series resistance of 0.3 ohm
c1 a m {c}
r1 m b 0.3
.ends dc_block
