.subckt annola_bias pbias start_return vdd vss

* pfet mirror
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.64 $ eight of the mirror's units, 105 uA at tt
xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.64 $ matches xpdiode

* nfet pair and degeneration
xnunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=115.2 l=0.6 nf=16 ad=33.408 as=33.408 pd=9.28 ps=23.68 $ L 0.6 um and wide for matching, near weak inversion
xnwide pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 w=460.8 l=0.6 nf=64 ad=133.632 as=133.632 pd=37.12 ps=51.52 $ K = 4, fingers as xnunit
xrs degeneration vss vss sky130_fd_pr__res_high_po w=4 l=5 $ 510 ohm, sets the core at 3.7 mA at tt

* start-up
xpullup kick nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ weak, 0.2 uA at most once running
xsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.6 nf=2 ad=4.176 as=4.176 pd=1.16 ps=15.56 $ two fingers of the pair, so it tracks nbias at every corner
xstart pbias kick start_return vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ long to limit the kick current

* The filter holds pbias to vdd during a supply ramp, so the loop cannot
* start on coupled charge and the start-up leg stays in control.
xfilter pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, vdd-referenced like the pfet gates

.ends annola_bias
