* thresh_array bit weights and sleep leakage
.include build/models/tt.spice
.include cells/thresh_unit.spice
.include cells/thresh_array.spice
.param vsum=0.92 code=255 asleep=0 iu=100n pair_vsd=0.5
.func bit(k, i) { floor(k/pow(2, i)) - 2*floor(k/pow(2, i + 1)) }

* supplies and summing nodes
vvdd vdd 0 {vdd}
varray vdd_array 0 {vdd}
vsuma suma 0 {asleep ? 0 : vsum}
vsumb sumb 0 {asleep ? 0 : vsum}

* stand-in vbp from a diode-connected unit replica
* The diode is taken at the cascode drain, because the unit's own switch barely conducts from a drain at vbp at ss_cold.
xreplica_top replica_mid vbp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 ad=0.1233 as=0.2465 pd=1.14 ps=2.28
xreplica_bottom replica_tail vbp_ref replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 ad=0.2465 as=0.1233 pd=2.28 ps=1.14
xreplica_cascode vbp_ref vbpc replica_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref_bp vbp_ref 0 {asleep ? 0 : iu}
rbp vbp_ref vbp {asleep ? 1e12 : 1e3}
rbp_off vdd vbp {asleep ? 1e3 : 1e12}
* Start the replica's gate inside the rails, because at 27 C and 105 C the operating point
* otherwise lands at vbp near -25 kV with 26 nA units, which the bit weights alone do not catch.
.nodeset v(vbp_ref)={vdd/2} v(vbp)={vdd/2}

* stand-in vbpc from a cascode replica on a shifted source
vshift vdd cascode_source {pair_vsd}
xcascode_ref vbpc_ref vbpc_ref cascode_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref_bpc vbpc_ref 0 {asleep ? 0 : iu}
rbpc vbpc_ref vbpc {asleep ? 1e12 : 1e3}
rbpc_off vdd vbpc {asleep ? 1e3 : 1e12}

* select lines through 1 kOhm
vsela0 sela0_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 0))}
vsela1 sela1_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 1))}
vsela2 sela2_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 2))}
vsela3 sela3_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 3))}
vsela4 sela4_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 4))}
vsela5 sela5_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 5))}
vsela6 sela6_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 6))}
vsela7 sela7_drive 0 {asleep ? vdd : vdd*(1 - bit(code, 7))}
vselb0 selb0_drive 0 {asleep ? vdd : vdd*bit(code, 0)}
vselb1 selb1_drive 0 {asleep ? vdd : vdd*bit(code, 1)}
vselb2 selb2_drive 0 {asleep ? vdd : vdd*bit(code, 2)}
vselb3 selb3_drive 0 {asleep ? vdd : vdd*bit(code, 3)}
vselb4 selb4_drive 0 {asleep ? vdd : vdd*bit(code, 4)}
vselb5 selb5_drive 0 {asleep ? vdd : vdd*bit(code, 5)}
vselb6 selb6_drive 0 {asleep ? vdd : vdd*bit(code, 6)}
vselb7 selb7_drive 0 {asleep ? vdd : vdd*bit(code, 7)}
rsela0 sela0_drive sela0 1k
rsela1 sela1_drive sela1 1k
rsela2 sela2_drive sela2 1k
rsela3 sela3_drive sela3 1k
rsela4 sela4_drive sela4 1k
rsela5 sela5_drive sela5 1k
rsela6 sela6_drive sela6 1k
rsela7 sela7_drive sela7 1k
rselb0 selb0_drive selb0 1k
rselb1 selb1_drive selb1 1k
rselb2 selb2_drive selb2 1k
rselb3 selb3_drive selb3 1k
rselb4 selb4_drive selb4 1k
rselb5 selb5_drive selb5 1k
rselb6 selb6_drive selb6 1k
rselb7 selb7_drive selb7 1k

xarray vdd_array 0 vbp vbpc suma sumb sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 thresh_array

.control
set num_threads=1
set failed = 0

* measure full scale
op
let total = i(vsuma)
let other = i(vsumb)
print v(vbp) v(vbpc) total other
set total_value = "$&total"

* measure code 0, whose suma current is off-switch leakage
alterparam code = 0
reset
op
let zero = i(vsuma)
print zero
set zero_value = "$&zero"
let unit = ($total_value - zero)/255
print unit
set unit_value = "$&unit"

* check the unit against the replica current of 100 nA
let unit_error_pct = 100*(unit/100e-9 - 1)
print unit_error_pct
if abs(unit_error_pct) > 5
  echo "FAIL unit current off the replica"
  set failed = 1
end

* measure each bit alone against code 0
* Off switches leak into suma, so a bit's weight is its step above code 0.
echo "bit  units  current  error_pct"
foreach index 0 1 2 3 4 5 6 7
  let units = 2^$index
  set units_value = "$&units"
  alterparam code = $units_value
  reset
  op
  let current = i(vsuma) - $zero_value
  let error = 100*(current/($units_value*$unit_value) - 1)
  echo "$index  $units_value  $&current  $&error"
  if abs(error) > 0.5
    echo "FAIL bit $index off weight"
    set failed = 1
  end
end

* measure sleep leakage with both selects high
alterparam asleep = 1
alterparam code = 255
reset
op
let sleep_na = -i(varray)*1e9
let sleep_suma_na = i(vsuma)*1e9
print sleep_na sleep_suma_na

if $failed = 1
  echo "array_tb FAIL"
else
  echo "array_tb PASS"
end
.endc
.end
