* bench code drivers

* code bits of the level on k, each through 1 kOhm of driver resistance
.subckt bench_code k code0 code1 code2 code3 code4 code5 code6 code7
bbit0 c0 0 v = {vdd} * (floor((v(k) + 0.5) / 1) - 2 * floor((v(k) + 0.5) / 2))
bbit1 c1 0 v = {vdd} * (floor((v(k) + 0.5) / 2) - 2 * floor((v(k) + 0.5) / 4))
bbit2 c2 0 v = {vdd} * (floor((v(k) + 0.5) / 4) - 2 * floor((v(k) + 0.5) / 8))
bbit3 c3 0 v = {vdd} * (floor((v(k) + 0.5) / 8) - 2 * floor((v(k) + 0.5) / 16))
bbit4 c4 0 v = {vdd} * (floor((v(k) + 0.5) / 16) - 2 * floor((v(k) + 0.5) / 32))
bbit5 c5 0 v = {vdd} * (floor((v(k) + 0.5) / 32) - 2 * floor((v(k) + 0.5) / 64))
bbit6 c6 0 v = {vdd} * (floor((v(k) + 0.5) / 64) - 2 * floor((v(k) + 0.5) / 128))
bbit7 c7 0 v = {vdd} * (floor((v(k) + 0.5) / 128) - 2 * floor((v(k) + 0.5) / 256))
r0 c0 code0 1k
r1 c1 code1 1k
r2 c2 code2 1k
r3 c3 code3 1k
r4 c4 code4 1k
r5 c5 code5 1k
r6 c6 code6 1k
r7 c7 code7 1k
.ends bench_code
