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
tran 0.5n 5u 0 1n
set failed = 0

* measure sleep current of the two idle drivers and the DUT
meas tran ones_avg avg i(vones) from=1u to=5u
meas tran float_avg avg i(vfloat) from=1u to=5u
meas tran dut_avg avg i(vvdd) from=0.3u to=0.9u
let sleep_ones_na = -ones_avg*1e9
let sleep_float_na = -float_avg*1e9
let sleep_dut_na = -dut_avg*1e9
print sleep_ones_na sleep_float_na sleep_dut_na

* measure edges after the code change at 3 us and the wake at 2 us
let half = v(vdd)[0]/2
set half_value = "$&half"
echo "bit  code_to_sela_ns  code_to_selb_ns  wake_ns"
foreach index 0 1 2 3 4 5 6 7
  meas tran code_a trig at=3.0005u targ v(sela$index) val=$half_value td=3u cross=1
  meas tran code_b trig at=3.0005u targ v(selb$index) val=$half_value td=3u cross=1
  let odd = $index - 2*floor($index/2)
  if odd = 1
    meas tran wake trig at=2.0005u targ v(sela$index) val=$half_value td=2u cross=1
  else
    meas tran wake trig at=2.0005u targ v(selb$index) val=$half_value td=2u cross=1
  end
  let code_a_ns = code_a*1e9
  let code_b_ns = code_b*1e9
  let wake_ns = wake*1e9
  echo "$index  $&code_a_ns  $&code_b_ns  $&wake_ns"
  if code_a_ns > 50 or code_b_ns > 50 or wake_ns > 50
    echo "FAIL bit $index select edge over 50 ns"
    set failed = 1
  end
end

* check select levels at every phase on a 1 ns grid
linearize v(vdd) v(sela0) v(sela1) v(sela2) v(sela3) v(sela4) v(sela5) v(sela6) v(sela7) v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7)
let supply = v(vdd)[0]
let sample_step = time[1] - time[0]
foreach phase_ns 900 1900 4100 4900
  let sample = floor($phase_ns*1e-9/sample_step + 0.5)
  foreach index 0 1 2 3 4 5 6 7
    if v(sela$index)[sample] < 0.9*supply or v(selb$index)[sample] < 0.9*supply
      echo "FAIL asleep at $phase_ns ns, bit $index not held high"
      set failed = 1
    end
  end
end
foreach phase_ns 2050 2900
  let sample = floor($phase_ns*1e-9/sample_step + 0.5)
  foreach index 0 1 2 3 4 5 6 7
    let code_bit = floor(170/2^$index) - 2*floor(170/2^($index + 1))
    if abs(v(selb$index)[sample] - supply*code_bit) > 0.1*supply or abs(v(sela$index)[sample] - supply*(1 - code_bit)) > 0.1*supply
      echo "FAIL awake at $phase_ns ns, code 170, bit $index"
      set failed = 1
    end
  end
end
foreach phase_ns 3050 3900
  let sample = floor($phase_ns*1e-9/sample_step + 0.5)
  foreach index 0 1 2 3 4 5 6 7
    let code_bit = floor(85/2^$index) - 2*floor(85/2^($index + 1))
    if abs(v(selb$index)[sample] - supply*code_bit) > 0.1*supply or abs(v(sela$index)[sample] - supply*(1 - code_bit)) > 0.1*supply
      echo "FAIL awake at $phase_ns ns, code 85, bit $index"
      set failed = 1
    end
  end
end

if $failed = 1
  echo "driver_tb FAIL"
else
  echo "driver_tb PASS"
end
.endc
.end
