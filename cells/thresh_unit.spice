* thresh_unit cascoded current source
.subckt thresh_unit vdd vbp vbpc sela selb suma sumb

* source pair
* The two series devices act as one L 40 device, because the lvt bins stop at L 20.2.
xsource1 mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 ad=0.1233 as=0.2465 pd=1.14 ps=2.28 $ W L 34 um2 for the pair, gm/ID 4.8 at 100 nA tt
xsource2 tail vbp mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 ad=0.2465 as=0.1233 pd=2.28 ps=1.14 $ W L 34 um2 for the pair, gm/ID 4.8 at 100 nA tt

* cascode
xcascode steer vbpc tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 14 at L 2, 0.1 V saturation, gm/gds 120

* steering switches
xswitcha suma sela steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode at Vsg 0.9 V, mV drop at 100 nA
xswitchb sumb selb steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode at Vsg 0.9 V, mV drop at 100 nA
.ends thresh_unit
