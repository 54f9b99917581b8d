wake: code 255 from sleep with the wake-up timing driven by bench pulses
.include $ROOT/cells/thresh_channel.spice
.include $ROOT/benches/code_pins.spice

* supply
vsupply vdd 0 {vdd}

* sequencer timing stand-in: wake at 0, bias at 60 ns, clamp released at cycle 40, ready at cycle 90
venable enable_src 0 pwl(0 0 60n 0 61n {vdd})
renable enable_src bias_en 1k
vclamp clamp_src 0 pwl(0 {vdd} 860n {vdd} 861n 0)
rclamp clamp_src clamp 1k
vready ready 0 pwl(0 0 1860n 0 1861n {vdd})

* reference turned on with the bias, through its own output resistance
iiref 0 iref pwl(0 0 60n 0 70n 5u)
riref iref 0 20meg

* code 255
vcode k 0 255
xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code

xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn thresh_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.xcore.vbp)
tran 2n 5u
let vth = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.dat vth v(ready) v(xdut.xcore.vbp)
.endc
.end
