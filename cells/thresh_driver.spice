* thresh_driver select gating
.subckt thresh_driver vdd vss bias_en code0 code1 code2 code3 code4 code5 code6 code7 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7

* enable inverter
xenable_p bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 NOR inputs, L 1 for leakage
xenable_n bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 NOR inputs, L 1 for leakage

* one slice a bit
xbit0 vdd vss bias_en_b code0 sela0 selb0 thresh_driver_slice
xbit1 vdd vss bias_en_b code1 sela1 selb1 thresh_driver_slice
xbit2 vdd vss bias_en_b code2 sela2 selb2 thresh_driver_slice
xbit3 vdd vss bias_en_b code3 sela3 selb3 thresh_driver_slice
xbit4 vdd vss bias_en_b code4 sela4 selb4 thresh_driver_slice
xbit5 vdd vss bias_en_b code5 sela5 selb5 thresh_driver_slice
xbit6 vdd vss bias_en_b code6 sela6 selb6 thresh_driver_slice
xbit7 vdd vss bias_en_b code7 sela7 selb7 thresh_driver_slice
.ends thresh_driver

* select pair of one bit
.subckt thresh_driver_slice vdd vss bias_en_b code sela selb

* gate the code bit and its complement
xcode_b_pe code_b_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b_pc code_b code code_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b_nc code_b code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b_ne code_b bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g_pe code_g_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g_pc code_g code_b code_g_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g_nc code_g code_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g_ne code_g bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage

* drive the select lines
xselb_p selb code_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb_n selb code_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela_p sela code_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela_n sela code_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
.ends thresh_driver_slice
