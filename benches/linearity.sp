linearity: 256-code DC sweep of the channel
.include $ROOT/cells/thresh_channel.spice
.include $ROOT/benches/code_pins.spice

* supply and reference
vsupply vdd 0 {vdd}
iiref 0 iref 5u
riref iref 0 20meg

* enables through their drivers' output resistance
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* code bits from the swept code k
vcode k 0 0
xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code

* channel with its comparator load
xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn thresh_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(k) v(vdd) v(outp) v(outn) v(xdut.suma) v(xdut.sumb) v(xdut.xcore.xota.tail) v(xdut.xcore.vbp) v(xdut.xcore.vdda) v(xdut.xcore.xota.fold_p) v(xdut.xcore.xota.fold_n) v(xdut.xcore.ib_p) v(xdut.xcore.ib_pc) v(xdut.xcore.xcmfb.mirror) @m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota.xfold_source_p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xota.xfold_source_n.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xota.xcascode_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xota.xcascode_n.msky130_fd_pr__pfet_01v8_lvt[id]
dc vcode 0 255 1
let vth = v(outp) - v(outn)
let tail_vdsat = @m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames
* folding-source room, output-branch currents and PMOS bias gates on vdda for review case C1
let fold_vdsat_p = abs(@m.xdut.xcore.xota.xfold_source_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let fold_vdsat_n = abs(@m.xdut.xcore.xota.xfold_source_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let branch_p = abs(@m.xdut.xcore.xota.xcascode_p.msky130_fd_pr__pfet_01v8_lvt[id])
let branch_n = abs(@m.xdut.xcore.xota.xcascode_n.msky130_fd_pr__pfet_01v8_lvt[id])
wrdata linearity_sweep.dat vth v(vdd) v(xdut.suma) v(xdut.sumb) v(outp) v(outn) v(xdut.xcore.xota.tail) tail_vdsat v(xdut.xcore.vdda) v(xdut.xcore.xota.fold_p) v(xdut.xcore.xota.fold_n) fold_vdsat_p fold_vdsat_n branch_p branch_n v(xdut.xcore.ib_p) v(xdut.xcore.ib_pc) v(xdut.xcore.xcmfb.mirror)
.endc
.end
