* thresh_ota and thresh_cmfb start-up from zero bias
.include build/models/tt.spice
.include cells/thresh_ota.spice
.include cells/thresh_cmfb.spice
.param drop=0

* supplies, header output rising after wake
vsupply vdd 0 {vdd}
vanalog vdda 0 pwl(0 0 100n 0 300n {vdd-drop})
vreference vcm_source 0 pwl(0 0 100n 0 600n {0.43*vdd})

* bias references rising after the header, array current last
ireference_n 0 sink_gate pwl(0 0 200n 0 700n 10u)
xreference_n sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ireference_p source_gate 0 pwl(0 0 200n 0 700n 10u)
xreference_p source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
vramp ramp 0 pwl(0 0 300n 0 1.3u 1)

* one channel loop at a given code
.subckt loop vdd vdda vcm_source sink_gate source_gate ramp code=128
rreference vcm_source vcm 100k
xbias_n ib_n source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias_cm ib_cm source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias_p ib_p sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_pc ib_pc sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* array stand-in, scaled by the bias ramp
garray_p vdd inp ramp 0 {code*100n}
garray_n vdd inn ramp 0 {(255-code)*100n}
csum_p inp 0 1.5p
csum_n inn 0 1.5p

xfeedback_p outn inp 0 sky130_fd_pr__res_high_po w=2.85 l=96.2
xfeedback_n outp inn 0 sky130_fd_pr__res_high_po w=2.85 l=96.2
xfeedback_cap_p outn inp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xfeedback_cap_n outp inn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
cload_p outp 0 2p
cload_n outn 0 2p

xota vdda 0 inp inn outp outn cmfb ib_n ib_p ib_pc thresh_ota
xcmfb vdda 0 outp outn vcm cmfb ib_cm thresh_cmfb
.ends loop

xcode0 vdd vdda vcm_source sink_gate source_gate ramp loop code=0
xcode128 vdd vdda vcm_source sink_gate source_gate ramp loop code=128
xcode255 vdd vdda vcm_source sink_gate source_gate ramp loop code=255

.control
set num_threads=1
save v(vdda) v(xcode0.outp) v(xcode0.outn) v(xcode128.outp) v(xcode128.outn) v(xcode255.outp) v(xcode255.outn) v(xcode0.vcm) v(xcode0.cmfb) v(xcode255.xota.tail)
echo "ota_start_tb: transient from zero bias"
tran 2n 4u uic
foreach code 0 128 255
  let vod = v(xcode{$code}.outp) - v(xcode{$code}.outn)
  let voc = (v(xcode{$code}.outp) + v(xcode{$code}.outn)) / 2
  let last = length(vod) - 1
  let final = vod[last]
  let common = voc[last]
  let reference = v(xcode0.vcm)
  let vcm_final = reference[last]
  let error = abs(vod - final)
  meas tran settle when error=1m cross=last
  echo "code $code final diff $&final common $&common vcm $&vcm_final settled within 1 mV at $&settle s"
end
.endc
.end
