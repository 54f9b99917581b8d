* thresh_driver select gating
.subckt thresh_driver vdd vss bias_en code0 code1 code2 code3 code4 code5 code6 code7 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7

* enable buffers
* PMOS that are off in sleep are hvt, because a pfet_01v8 at L 0.15 leaks about 0.1 uA/um at ff, 105 C.
xenable_b_p bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in sleep
xenable_b_n bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 gate inputs
xenable_p enable bias_en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in sleep, 32 gate inputs
xenable_n enable bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 gate inputs

* one slice a bit, sized to its select lines
* load started as each line's capacitance in pF with its switch gates and still neighbours
* (thresh_array extraction at commit 3350f0b), then bits 1, 3, 6 and 7 were trimmed on driver_tb
* so that every slice switches at the same time.
xbit0 vdd vss enable bias_en_b code0 sela0 selb0 thresh_driver_slice load=0.19
xbit1 vdd vss enable bias_en_b code1 sela1 selb1 thresh_driver_slice load=0.30
xbit2 vdd vss enable bias_en_b code2 sela2 selb2 thresh_driver_slice load=0.35
xbit3 vdd vss enable bias_en_b code3 sela3 selb3 thresh_driver_slice load=0.60
xbit4 vdd vss enable bias_en_b code4 sela4 selb4 thresh_driver_slice load=0.67
xbit5 vdd vss enable bias_en_b code5 sela5 selb5 thresh_driver_slice load=1.30
xbit6 vdd vss enable bias_en_b code6 sela6 selb6 thresh_driver_slice load=1.60
xbit7 vdd vss enable bias_en_b code7 sela7 selb7 thresh_driver_slice load=2.50
.ends thresh_driver

* select pair of one bit
* Every width follows load, so each stage drives the same fan-out in every bit.
.subckt thresh_driver_slice vdd vss enable enable_b code sela selb load=1
.param wout_n={max(0.42, 20*load)} $ holds a falling line low against a rising neighbour's coupling
.param wout_p={max(0.42, 24*load)} $ rise within 1 ns at ss_cold
.param wpre_n={max(0.42, 2*load)} $ output PMOS turns on gently, which keeps the crossing low
.param wpre_p={max(0.42, 5*load)} $ output PMOS off within a gate delay
.param wdrive_n={max(0.42, 8*load)} $ fan-out 3 into the output NMOS
.param wmid={max(0.42, 1*load)} $ fan-out 4 into the line's gates
.param wsense={max(0.42, 0.5*load)} $ small load on the other line

* gate the code bit with the enable
* Both gates cut their own path in sleep, so a floating code pin draws no crowbar current.
xnor_pe nor_stack enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={2*wmid} l=0.15 ad={0.15*wmid} as={0.58*wmid} pd={0.3+2*wmid} ps={0.58+4*wmid} $ off in sleep
xnor_pc code_low code nor_stack vdd sky130_fd_pr__pfet_01v8_hvt w={2*wmid} l=0.15 ad={0.58*wmid} as={0.15*wmid} pd={0.58+4*wmid} ps={0.3+2*wmid}
xnor_nc code_low code vss vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid}
xnor_ne code_low enable_b vss vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid}
xnand_pc code_nand code vdd vdd sky130_fd_pr__pfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid}
xnand_pe code_nand enable vdd vdd sky130_fd_pr__pfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid} $ on in sleep
xnand_nc code_nand code nand_stack vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.15*wmid} pd={0.58+2*wmid} ps={0.3+wmid}
xnand_ne nand_stack enable vss vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.15*wmid} as={0.29*wmid} pd={0.3+wmid} ps={0.58+2*wmid}

* bring both requests to equal depth
* The a side passes its gate output through a transmission gate, where the b side inverts, so
* each line has the same number of stages from the code pin.
xpass_n want_a vdd code_nand vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid}
xpass_p want_a vss code_nand vdd sky130_fd_pr__pfet_01v8 w={2*wmid} l=0.15 ad={0.58*wmid} as={0.58*wmid} pd={0.58+4*wmid} ps={0.58+4*wmid}
xinvert_p want_b code_low vdd vdd sky130_fd_pr__pfet_01v8 w={2*wmid} l=0.15 ad={0.58*wmid} as={0.58*wmid} pd={0.58+4*wmid} ps={0.58+4*wmid} $ on in sleep
xinvert_n want_b code_low vss vss sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={0.29*wmid} as={0.29*wmid} pd={0.58+2*wmid} ps={0.58+2*wmid}

* drive each line, pull-up held until the other line is low
xline_a vdd vss enable want_a want_b sela selb thresh_driver_line wdrive_n={wdrive_n} wout_n={wout_n} wout_p={wout_p} wpre_n={wpre_n} wpre_p={wpre_p} wsense={wsense}
xline_b vdd vss enable want_b want_a selb sela thresh_driver_line wdrive_n={wdrive_n} wout_n={wout_n} wout_p={wout_p} wpre_n={wpre_n} wpre_p={wpre_p} wsense={wsense}
.ends thresh_driver_slice

* one select line
* The output PMOS turns on only once the other line of the bit has fallen past the sense gate, so
* both steering switches conduct while the current moves across.
.subckt thresh_driver_line vdd vss enable want partner line other wdrive_n=1 wout_n=1 wout_p=1 wpre_n=1 wpre_p=1 wsense=1

* sense the other line low
xsense_pl other_low other vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wsense} l=0.15 ad={0.29*wsense} as={0.29*wsense} pd={0.58+2*wsense} ps={0.58+2*wsense} $ off in sleep
xsense_pe other_low enable vdd vdd sky130_fd_pr__pfet_01v8 w={wsense} l=0.15 ad={0.29*wsense} as={0.29*wsense} pd={0.58+2*wsense} ps={0.58+2*wsense} $ on in sleep
xsense_nl other_low other sense_stack vss sky130_fd_pr__nfet_01v8 w={4*wsense} l=0.15 ad={1.16*wsense} as={0.6*wsense} pd={0.58+8*wsense} ps={0.3+4*wsense} $ strong, so the sense trips low
xsense_ne sense_stack enable vss vss sky130_fd_pr__nfet_01v8 w={4*wsense} l=0.15 ad={0.6*wsense} as={1.16*wsense} pd={0.3+4*wsense} ps={0.58+8*wsense}

* output PMOS gate, off at once and on after the sense
* While want is low its PMOS holds the gate high. Once want is high, a transmission gate (its PMOS
* driven by the partner's want, the inverse of want while awake) passes the sense, buffered, so
* the gate falls only after the other line has fallen past the sense gate. In sleep both wants
* are high and the buffered sense is low, so the gate is low and the line is held high. No input
* of a series stack changes at a code step, which is what lets a DC sweep settle the slice in
* about half the Newton iterations of a NAND of want and the sense (doc/design_notes.md, Select
* driver at DC).
xhigh_p other_high other_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w={2*wpre_n} l=0.15 ad={0.58*wpre_n} as={0.58*wpre_n} pd={0.58+4*wpre_n} ps={0.58+4*wpre_n} $ off in sleep
xhigh_n other_high other_low vss vss sky130_fd_pr__nfet_01v8 w={wpre_n} l=0.15 ad={0.29*wpre_n} as={0.29*wpre_n} pd={0.58+2*wpre_n} ps={0.58+2*wpre_n} $ as strong as the stack it replaces
xgate_pw gate_p want vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wpre_p} l=0.15 ad={0.29*wpre_p} as={0.29*wpre_p} pd={0.58+2*wpre_p} ps={0.58+2*wpre_p} $ off in sleep
xgate_tn gate_p want other_high vss sky130_fd_pr__nfet_01v8 w={wpre_n} l=0.15 ad={0.29*wpre_n} as={0.29*wpre_n} pd={0.58+2*wpre_n} ps={0.58+2*wpre_n} $ passes the falling sense
xgate_tp gate_p partner other_high vdd sky130_fd_pr__pfet_01v8 w={2*wpre_n} l=0.15 ad={0.58*wpre_n} as={0.58*wpre_n} pd={0.58+4*wpre_n} ps={0.58+4*wpre_n} $ off in sleep with no voltage across it

* output NMOS gate
xgate_np gate_n want vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wdrive_n} l=0.15 ad={0.29*wdrive_n} as={0.29*wdrive_n} pd={0.58+2*wdrive_n} ps={0.58+2*wdrive_n} $ off in sleep
xgate_nn gate_n want vss vss sky130_fd_pr__nfet_01v8 w={wpre_n} l=0.15 ad={0.29*wpre_n} as={0.29*wpre_n} pd={0.58+2*wpre_n} ps={0.58+2*wpre_n}

* output stage
xout_p line gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={wout_p} l=0.15 ad={0.29*wout_p} as={0.29*wout_p} pd={0.58+2*wout_p} ps={0.58+2*wout_p} $ on in sleep
xout_n line gate_n vss vss sky130_fd_pr__nfet_01v8 w={wout_n} l=0.15 ad={0.29*wout_n} as={0.29*wout_n} pd={0.58+2*wout_n} ps={0.58+2*wout_n} $ 0.1 nA/um off at ff, 105 C
.ends thresh_driver_line
