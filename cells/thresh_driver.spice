* thresh_driver select gating
.subckt thresh_driver vdd vss bias_en code0 code1 code2 code3 code4 code5 code6 code7 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7

* enable inverter
xenable_p bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 NOR inputs, L 1 for leakage
xenable_n bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 NOR inputs, L 1 for leakage

* bit 0
xcode_b0_pe code_b0_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b0_pc code_b0 code0 code_b0_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b0_nc code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b0_ne code_b0 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g0_pe code_g0_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g0_pc code_g0 code_b0 code_g0_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g0_nc code_g0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g0_ne code_g0 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb0_p selb0 code_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb0_n selb0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela0_p sela0 code_g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela0_n sela0 code_g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 1
xcode_b1_pe code_b1_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b1_pc code_b1 code1 code_b1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b1_nc code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b1_ne code_b1 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g1_pe code_g1_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g1_pc code_g1 code_b1 code_g1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g1_nc code_g1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g1_ne code_g1 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb1_p selb1 code_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb1_n selb1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela1_p sela1 code_g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela1_n sela1 code_g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 2
xcode_b2_pe code_b2_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b2_pc code_b2 code2 code_b2_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b2_nc code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b2_ne code_b2 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g2_pe code_g2_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g2_pc code_g2 code_b2 code_g2_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g2_nc code_g2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g2_ne code_g2 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb2_p selb2 code_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb2_n selb2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela2_p sela2 code_g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela2_n sela2 code_g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 3
xcode_b3_pe code_b3_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b3_pc code_b3 code3 code_b3_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b3_nc code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b3_ne code_b3 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g3_pe code_g3_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g3_pc code_g3 code_b3 code_g3_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g3_nc code_g3 code_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g3_ne code_g3 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb3_p selb3 code_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb3_n selb3 code_b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela3_p sela3 code_g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela3_n sela3 code_g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 4
xcode_b4_pe code_b4_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b4_pc code_b4 code4 code_b4_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b4_nc code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b4_ne code_b4 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g4_pe code_g4_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g4_pc code_g4 code_b4 code_g4_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g4_nc code_g4 code_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g4_ne code_g4 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb4_p selb4 code_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb4_n selb4 code_b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela4_p sela4 code_g4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela4_n sela4 code_g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 5
xcode_b5_pe code_b5_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b5_pc code_b5 code5 code_b5_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b5_nc code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b5_ne code_b5 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g5_pe code_g5_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g5_pc code_g5 code_b5 code_g5_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g5_nc code_g5 code_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g5_ne code_g5 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb5_p selb5 code_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb5_n selb5 code_b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela5_p sela5 code_g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela5_n sela5 code_g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 6
xcode_b6_pe code_b6_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b6_pc code_b6 code6 code_b6_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b6_nc code_b6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b6_ne code_b6 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g6_pe code_g6_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g6_pc code_g6 code_b6 code_g6_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g6_nc code_g6 code_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g6_ne code_g6 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb6_p selb6 code_b6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb6_n selb6 code_b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela6_p sela6 code_g6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela6_n sela6 code_g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold

* bit 7
xcode_b7_pe code_b7_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_b7_pc code_b7 code7 code_b7_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_b7_nc code_b7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_b7_ne code_b7 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g7_pe code_g7_stack bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ series pair, L 1 for leakage
xcode_g7_pc code_g7 code_b7 code_g7_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ series pair, L 1 for leakage
xcode_g7_nc code_g7 code_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xcode_g7_ne code_g7 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, L 1 for leakage
xselb7_p selb7 code_b7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xselb7_n selb7 code_b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela7_p sela7 code_g7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF select line in 50 ns at ss_cold
xsela7_n sela7 code_g7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF select line in 50 ns at ss_cold
.ends thresh_driver
