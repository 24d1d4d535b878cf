.subckt annola_bias pbias vdd vss

* pfet mirror
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.16 $ same as the mirror's unit, 26 uA at tt
xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.16 $ matches xpdiode

* nfet pair and degeneration
xnunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=0.15 nf=16 ad=8.352 as=8.352 pd=9.28 ps=12.88 $ wide for matching, near weak inversion
xnwide pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 w=115.2 l=0.15 nf=64 ad=33.408 as=33.408 pd=37.12 ps=40.72 $ K = 4, fingers as xnunit
xrs degeneration vss vss sky130_fd_pr__res_high_po w=1 l=4.35 $ 1.8 kohm, sets the core at 3.8 mA at tt

* start-up
xpullup kick nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ weak, 0.1 uA at most once running
xsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ outdrives xpullup when nbias is up
xstart pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ long to limit the kick current

* The filter holds pbias to vdd during a supply ramp, so the loop cannot
* start on coupled charge and the start-up leg stays in control.
xfilter pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, vdd-referenced like the pfet gates
cwire_pbias pbias vss 12f $ about 100 um of route to the mirror

.ends annola_bias
