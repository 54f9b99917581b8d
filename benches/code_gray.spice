* bench code drivers along a Gray-code path

* Position p on k selects code p xor (p >> 1), so one step of a DC sweep of k changes one
* code bit. Each step is then one bit's edge, which Newton follows from the previous point
* in about 130 iterations; a binary order changes up to eight bits at once, fails and falls
* back to gmin stepping at about half the points, and took twice as long (tt, linearity).
* Gray bit i is binary bit i xor binary bit i+1; each bit drives its pin through 1 kOhm.
.subckt bench_code_gray k code0 code1 code2 code3 code4 code5 code6 code7
.func bin(p, i) { floor(p / pow(2, i)) - 2 * floor(p / pow(2, i + 1)) }
.func gray(p, i) { abs(bin(p, i) - bin(p, i + 1)) }
bbit0 c0 0 v = {vdd} * gray(floor(v(k) + 0.5), 0)
bbit1 c1 0 v = {vdd} * gray(floor(v(k) + 0.5), 1)
bbit2 c2 0 v = {vdd} * gray(floor(v(k) + 0.5), 2)
bbit3 c3 0 v = {vdd} * gray(floor(v(k) + 0.5), 3)
bbit4 c4 0 v = {vdd} * gray(floor(v(k) + 0.5), 4)
bbit5 c5 0 v = {vdd} * gray(floor(v(k) + 0.5), 5)
bbit6 c6 0 v = {vdd} * gray(floor(v(k) + 0.5), 6)
bbit7 c7 0 v = {vdd} * gray(floor(v(k) + 0.5), 7)
r0 c0 code0 1k
r1 c1 code1 1k
r2 c2 code2 1k
r3 c3 code3 1k
r4 c4 code4 1k
r5 c5 code5 1k
r6 c6 code6 1k
r7 c7 code7 1k
.ends bench_code_gray
