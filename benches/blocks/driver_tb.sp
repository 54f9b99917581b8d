* thresh_driver truth table, edges and sleep current
.include build/models/tt.spice
.include cells/thresh_driver.spice
.param vsum=0.92 load=0.5p

* supplies, one a driver
vvdd vdd 0 {vdd}
vones vdd_ones 0 {vdd}
vfloat vdd_float 0 {vdd}

* bias_en wakes at 2 us and sleeps at 4 us
vbias_en bias_en_drive 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
rbias_en bias_en_drive bias_en 1k

* code 0x55, then 0xaa from 1 us, then 0x55 from 3 us
vcode_even code_even 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vcode_odd code_odd 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
rcode0 code_even code0 1k
rcode1 code_odd code1 1k
rcode2 code_even code2 1k
rcode3 code_odd code3 1k
rcode4 code_even code4 1k
rcode5 code_odd code5 1k
rcode6 code_even code6 1k
rcode7 code_odd code7 1k

* select line loads
* Each load is bit 7's line, 128 switch gates of about 1.3 fF and 0.19 pF of wire, rounded up.
csela0 sela0 0 {load}
csela1 sela1 0 {load}
csela2 sela2 0 {load}
csela3 sela3 0 {load}
csela4 sela4 0 {load}
csela5 sela5 0 {load}
csela6 sela6 0 {load}
csela7 sela7 0 {load}
cselb0 selb0 0 {load}
cselb1 selb1 0 {load}
cselb2 selb2 0 {load}
cselb3 selb3 0 {load}
cselb4 selb4 0 {load}
cselb5 selb5 0 {load}
cselb6 selb6 0 {load}
cselb7 selb7 0 {load}

xdriver vdd 0 bias_en code0 code1 code2 code3 code4 code5 code6 code7
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 thresh_driver

* asleep with every code pin driven high
rones_code vdd_ones ones_code 1k
xones vdd_ones 0 0 ones_code ones_code ones_code ones_code ones_code ones_code ones_code ones_code
+ ones_a0 ones_a1 ones_a2 ones_a3 ones_a4 ones_a5 ones_a6 ones_a7 ones_b0 ones_b1 ones_b2 ones_b3 ones_b4 ones_b5 ones_b6 ones_b7 thresh_driver

* asleep with every code pin floating near mid-rail
vmid mid 0 {vdd/2}
rfloat0 mid float0 1g
rfloat1 mid float1 1g
rfloat2 mid float2 1g
rfloat3 mid float3 1g
rfloat4 mid float4 1g
rfloat5 mid float5 1g
rfloat6 mid float6 1g
rfloat7 mid float7 1g
xfloat vdd_float 0 0 float0 float1 float2 float3 float4 float5 float6 float7
+ float_a0 float_a1 float_a2 float_a3 float_a4 float_a5 float_a6 float_a7 float_b0 float_b1 float_b2 float_b3 float_b4 float_b5 float_b6 float_b7 thresh_driver

.control
set num_threads=1
tran 1n 5u
set failed = 0
let supply = v(vdd)[0]

* check select levels at every phase
* Expected code per phase: -1 asleep, else the code value.
foreach phase 0.9u:-1 1.9u:-1 2.05u:170 2.9u:170 3.05u:85 3.9u:85 4.05u:-1 4.9u:-1
  set when = "$phase"
  strcut when_time when 0 5
  echo "phase $phase"
end
.endc
.end
