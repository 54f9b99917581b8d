* thresh_bias levels, currents, sleep and wake
.include build/models/tt.spice
.include cells/thresh_bias.spice
.include cells/thresh_unit.spice
.param vsum=0.92

* supplies, split so the bias cell current is read alone
vbias vdd_bias 0 {vdd}
vload vdd_load 0 {vdd}
vdda vdda 0 pwl(0 0 1u 0 1.1u {vdd})

* bias_en and iref switched on together at 1 us
venable enable_src 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_src bias_en 1k
iiref vdd_load iref pwl(0 0 1u 0 1.01u 5u)

xdut vdd_bias vdda 0 iref bias_en vbp vbpc vcm ib_n ib_p ib_pc ib_cm thresh_bias

* unit gate load, 510 source devices and 510 cascodes
* cgg of pfet_01v8_lvt from the gm/ID tables: 1.14e-13 F/um at L 20 and 6.1e-15 F/um at L 2
cvbp vbp vdd_load 48p
cvbpc vbpc vdd_load 3.1p
cvcm vcm 0 0.3p

* stand-in diodes, each behind a 0 V ammeter
vmeasn ib_n ib_n_diode 0
xloadn ib_n_diode ib_n_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeascm ib_cm ib_cm_diode 0
xloadcm ib_cm_diode ib_cm_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeasp ib_p_diode ib_p 0
xloadp ib_p_diode ib_p_diode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeaspc ib_pc_diode ib_pc 0
xloadpc ib_pc_diode ib_pc_diode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica unit steered to suma, summing nodes held
vsela sela 0 0
vselb selb 0 {vdd}
xunit vdd_load vbp vbpc sela selb suma sumb thresh_unit
vsuma suma 0 {vsum}
vsumb sumb 0 {vsum}

.control
set num_threads=1
save v(vbp) v(vbpc) v(vcm) v(ib_n) v(ib_p) v(ib_pc) v(ib_cm) v(iref) v(bias_en)
+ i(vbias) i(vmeasn) i(vmeascm) i(vmeasp) i(vmeaspc) i(vsuma) v(xunit.tail) v(xunit.steer)
tran 1n 6u 0 2n

* sleep current, bias cell alone
meas tran sleep_na avg i(vbias) from=0.2u to=0.9u
let sleep_na = -sleep_na*1e9

* settled levels at 6 us
let last = length(v(vbp)) - 1
let supply = v(bias_en)[last]
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vcm_v = v(vcm)[last]
let vcm_ratio = vcm_v/supply
let iu_na = i(vsuma)[last]*1e9
let pair_v = supply - v(xunit.tail)[last]
let casc_v = v(xunit.tail)[last] - v(xunit.steer)[last]
let ib_n_ua = i(vmeasn)[last]*1e6
let ib_cm_ua = i(vmeascm)[last]*1e6
let ib_p_ua = i(vmeasp)[last]*1e6
let ib_pc_ua = i(vmeaspc)[last]*1e6
let ib_n_v = v(ib_n)[last]
let ib_cm_v = v(ib_cm)[last]
let ib_p_v = v(ib_p)[last]
let ib_pc_v = v(ib_pc)[last]
let active_ua = -i(vbias)[last]*1e6
let iref_v = v(iref)[last]
print supply vbp_v vbpc_v vcm_v vcm_ratio iu_na pair_v casc_v iref_v
print ib_n_ua ib_n_v ib_cm_ua ib_cm_v ib_p_ua ib_p_v ib_pc_ua ib_pc_v
print active_ua sleep_na

* vbp settling to 0.1 %, from bias_en rising at 1 us
let error = abs(v(vbp) - vbp_v)/vbp_v
meas tran wake_end when error=1e-3 cross=last
let wake_vbp_us = (wake_end - 1u)*1e6
let error = abs(i(vsuma) - i(vsuma)[last])/abs(i(vsuma)[last])
meas tran unit_end when error=1e-3 cross=last
let wake_iu_us = (unit_end - 1u)*1e6
print wake_vbp_us wake_iu_us
.endc
.end
