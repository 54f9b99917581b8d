* thresh_header vdda switch

.subckt thresh_header vdd vss bias_en vdda

* enable inverter
xinvp enable_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long L for leakage
xinvn enable_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* header, regular Vt for leakage, about 200 Ohm on at ss_cold so 260 uA drops about 50 mV
* (header_clamp_tb, schematic: 32 mV at ss_cold, 0.19 nA of leakage at ff_hot)
xswitch vdda enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* estimated wire load of vdda, OTA and CMFB rail (300 um at 0.2 fF/um)
cwire_vdda vdda vss 60f
.ends thresh_header
