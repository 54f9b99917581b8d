supply: vdd current awake and asleep
.include $ROOT/cells/thresh_channel.spice

* supply
vsupply vdd 0 {vdd}

* enables and reference, awake to start with
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k
iiref 0 iref 5u
riref iref 0 20meg

* code pins, 1 kOhm drivers that can be raised to 1 GOhm to leave the pins floating
vcode code_src 0 {vdd}
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k
rcode6 code_src code6 1k
rcode7 code_src code7 1k

xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn thresh_channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save i(vsupply) v(vdd)

* awake at code 255
tran 5n 3u
meas tran active_a avg i(vsupply) from = 2u to = 3u
let active_ua = -1e6 * active_a
echo "active_ua = $&active_ua"
* keep the supply and its half as variables, which outlive this run's plot
let supply_v = v(vdd)[0]
let half_v = supply_v / 2
set supply_v = "$&supply_v"
set half_v = "$&half_v"

* asleep with code 255 driven and the reference off
alter venable dc = 0
alter vclamp dc = $supply_v
alter iiref dc = 0
tran 5n 3u
meas tran sleep_a avg i(vsupply) from = 2u to = 3u
let sleep_na = -1e9 * sleep_a
echo "sleep with code 255 driven: $&sleep_na nA"
echo "sleep_na = $&sleep_na"

* asleep with the code pins floating near mid-rail through 1 GOhm
alter vcode dc = $half_v
alter rcode0 = 1g
alter rcode1 = 1g
alter rcode2 = 1g
alter rcode3 = 1g
alter rcode4 = 1g
alter rcode5 = 1g
alter rcode6 = 1g
alter rcode7 = 1g
tran 5n 3u
meas tran float_a avg i(vsupply) from = 2u to = 3u
let float_na = -1e9 * float_a
echo "sleep with code pins floating: $&float_na nA"
echo "sleep_na = $&float_na"
.endc
.end
