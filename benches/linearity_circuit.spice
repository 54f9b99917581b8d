* linearity bench circuit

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
