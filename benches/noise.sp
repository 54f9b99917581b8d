noise: differential output noise at code 255, 1 kHz to 10 MHz
.include $ROOT/cells/thresh_channel.spice
.include $ROOT/benches/code_pins.spice
.options sparse

* supply and reference
vsupply vdd 0 {vdd}
iiref 0 iref 5u
riref iref 0 20meg

* enables through their drivers' output resistance
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* code 255
* the code source carries the unit AC value that .noise asks of its input; the outputs do not
* depend on it, so only the output noise is read
vcode k 0 dc 255 ac 1
xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code

xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn thresh_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
noise v(outp, outn) vcode dec 20 1k 10meg
setplot noise2
let out_uv_rms = 1e6 * onoise_total
echo "out_uv_rms = $&out_uv_rms"
.endc
.end
