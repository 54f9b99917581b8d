* thresh_ota and thresh_cmfb in the transimpedance loop
.include build/models/tt.spice
.include cells/thresh_ota.spice
.include cells/thresh_cmfb.spice
* vdda sits 0.25 V below vdd, the largest header drop of the plan (review case C1)
.param drop=0.25 code=128

* supplies and common-mode reference
vsupply vdd 0 {vdd}
vanalog vdda 0 {vdd-drop}
vreference vcm_source 0 {0.43*vdd}

* one channel loop with probes at the OTA outputs
.subckt loop vdd vdda vcm_source vp=0 vn=0 ip=0 in=0

* reference diodes for the bias mirrors
* Each copy has its own, because shared diode gates carried the differential probes' signal into
* the common-mode copies and read 7 degrees apart at codes 0 and 255, which are mirror images.
ireference_n 0 sink_gate 10u
xreference_n sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ireference_p source_gate 0 10u
xreference_p source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference through the divider's source resistance
rreference vcm_source vcm 100k

* bias currents from mirror outputs, so every pin sees a real compliance
xbias_n ib_n source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias_cm ib_cm source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias_p ib_p sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_pc ib_pc sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* array stand-in
iarray_p vdd inp {code*100n}
iarray_n vdd inn {(255-code)*100n}
csum_p inp 0 1.5p
csum_n inn 0 1.5p

* feedback pair
xfeedback_p outn inp 0 sky130_fd_pr__res_high_po w=2.85 l=96.2
xfeedback_n outp inn 0 sky130_fd_pr__res_high_po w=2.85 l=96.2
xfeedback_cap_p outn inp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xfeedback_cap_n outp inn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* Tian probes, series voltage toward the load and current into the OTA side
vprobe_p outp drive_p dc 0 ac {abs(vp)} {vp<0 ? 180 : 0}
vprobe_n outn drive_n dc 0 ac {abs(vn)} {vn<0 ? 180 : 0}
iprobe_p 0 drive_p dc 0 ac {abs(ip)} {ip<0 ? 180 : 0}
iprobe_n 0 drive_n dc 0 ac {abs(in)} {in<0 ? 180 : 0}
cload_p outp 0 2p
cload_n outn 0 2p

xota vdda 0 inp inn drive_p drive_n cmfb ib_n ib_p ib_pc thresh_ota
xcmfb vdda 0 outp outn vcm cmfb ib_cm thresh_cmfb
.ends loop

* one copy for each probe run
xdiff_v vdd vdda vcm_source loop vp=1 vn=-1
xdiff_i vdd vdda vcm_source loop ip=1 in=-1
xcm_v vdd vdda vcm_source loop vp=1 vn=1
xcm_i vdd vdda vcm_source loop ip=1 in=1

* feedback resistor replica for the gain reference
vreplica replica 0 1
xreplica replica 0 0 sky130_fd_pr__res_high_po w=2.85 l=96.2

.control
set num_threads=1
op
let rf = 1 / (-i(vreplica))
set vdda_v = "$&v(vdda)"
set rf = "$&rf"
set vod_list = ( )
echo "ota_tb: vdd $&v(vdd) vdda $vdda_v rf $rf"

foreach code 0 128 255
  alterparam code = $code
  reset
  op
  echo "== code $code"

  * report the operating point of one copy
  let vod = v(xdiff_v.outp) - v(xdiff_v.outn)
  let voc = (v(xdiff_v.outp) + v(xdiff_v.outn)) / 2
  let cm_error = voc - v(xdiff_v.vcm)
  let room = v(xdiff_v.xota.tail) - @m.xdiff_v.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let high = $vdda_v - 0.45
  set vod_list = ( $vod_list "$&vod" )
  echo "outputs outp $&v(xdiff_v.outp) outn $&v(xdiff_v.outn) diff $&vod common $&voc vcm $&v(xdiff_v.vcm) cm_error $&cm_error"
  echo "summing inp $&v(xdiff_v.inp) inn $&v(xdiff_v.inn) tail $&v(xdiff_v.xota.tail) pair_room $&room"
  echo "limits lowest_need 0.30 highest_need $&high"
  echo "gates fold $&v(xdiff_v.ib_p) pcascode $&v(xdiff_v.ib_pc) ncascode $&v(xdiff_v.xota.ncascode_gate) tail $&v(xdiff_v.ib_n) cmfb $&v(xdiff_v.cmfb) cmfb_mirror $&v(xdiff_v.xcmfb.mirror)"
  let i_tail = @m.xdiff_v.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_in_p = @m.xdiff_v.xota.xinput_p.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_in_n = @m.xdiff_v.xota.xinput_n.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm_in = @m.xdiff_v.xota.xinput_p.msky130_fd_pr__nfet_01v8_lvt[gm]
  let i_fold_p = @m.xdiff_v.xota.xfold_source_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_fold_n = @m.xdiff_v.xota.xfold_source_n.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_cas_p = @m.xdiff_v.xota.xcascode_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_cas_n = @m.xdiff_v.xota.xcascode_n.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_load_p = @m.xdiff_v.xota.xncascode_p.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_load_n = @m.xdiff_v.xota.xncascode_n.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_sense = @m.xdiff_v.xcmfb.xpair_sense.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_ref = @m.xdiff_v.xcmfb.xpair_ref.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_cmfb_out = @m.xdiff_v.xcmfb.xoutput_diode.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_ncas_feed = @m.xdiff_v.xota.xncascode_feed.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_replica = @m.xdiff_v.xota.xfold_replica.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_pc_diode = @m.xdiff_v.xota.xcascode_diode_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_ota = i_fold_p + i_fold_n + i_ncas_feed + i_replica + i_pc_diode
  let i_cmfb = i_sense + i_ref + @m.xdiff_v.xcmfb.xmirror_out.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_vdda = -i(vanalog) / 4
  echo "currents tail $&i_tail pair $&i_in_p $&i_in_n gm $&gm_in fold $&i_fold_p $&i_fold_n pcascode $&i_cas_p $&i_cas_n"
  echo "currents loads $&i_load_p $&i_load_n cmfb pair $&i_sense $&i_ref output $&i_cmfb_out"
  let i_bias_n = @m.xdiff_v.xbias_n.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_bias_p = @m.xdiff_v.xbias_p.msky130_fd_pr__nfet_01v8[id]
  let i_bias_pc = @m.xdiff_v.xbias_pc.msky130_fd_pr__nfet_01v8[id]
  let i_bias_cm = @m.xdiff_v.xbias_cm.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "supply ota $&i_ota cmfb $&i_cmfb vdda $&i_vdda"
  echo "bias pins ib_n $&i_bias_n ib_p $&i_bias_p ib_pc $&i_bias_pc ib_cm $&i_bias_cm"
  let fold_margin_p = $vdda_v - v(xdiff_v.xota.fold_p) - @m.xdiff_v.xota.xfold_source_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let fold_margin_n = $vdda_v - v(xdiff_v.xota.fold_n) - @m.xdiff_v.xota.xfold_source_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let load_margin_p = v(xdiff_v.xota.load_p) - @m.xdiff_v.xota.xload_cmfb_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let load_margin_n = v(xdiff_v.xota.load_n) - @m.xdiff_v.xota.xload_cmfb_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let cmfb_tail_margin = v(xdiff_v.xcmfb.tail) - @m.xdiff_v.xcmfb.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margins fold $&fold_margin_p $&fold_margin_n load $&load_margin_p $&load_margin_n cmfb_tail $&cmfb_tail_margin"

  * loop gain by Tian's method, differential then common mode
  ac dec 40 1k 2g
  let tv = -(v(xdiff_v.drive_p) - v(xdiff_v.drive_n)) / (v(xdiff_v.outp) - v(xdiff_v.outn))
  let iy = (v.xdiff_i.vprobe_n#branch - v.xdiff_i.vprobe_p#branch) / 2
  let ti = (1 - iy) / iy
  let loop_diff = (tv * ti - 1) / (tv + ti + 2)
  let tv = -(v(xcm_v.drive_p) + v(xcm_v.drive_n)) / (v(xcm_v.outp) + v(xcm_v.outn))
  let iy = -(v.xcm_i.vprobe_p#branch + v.xcm_i.vprobe_n#branch) / 2
  let ti = (1 - iy) / iy
  let loop_cm = (tv * ti - 1) / (tv + ti + 2)
  let mag_diff = mag(loop_diff)
  let mag_cm = mag(loop_cm)
  let phase_diff = 180 / pi * cph(loop_diff)
  let phase_cm = 180 / pi * cph(loop_cm)
  let dc_diff = db(mag_diff[0])
  let dc_cm = db(mag_cm[0])
  echo "measuring loop gain at code $code"
  meas ac ugf_diff when mag_diff=1 fall=1
  meas ac ugf_cm when mag_cm=1 fall=1
  meas ac ph_diff find phase_diff at=ugf_diff
  meas ac ph_cm find phase_cm at=ugf_cm
  * take the margin from the phase lost since DC, so the probe sign drops out
  let pm_diff = 180 - abs(phase_diff[0] - ph_diff)
  let pm_cm = 180 - abs(phase_cm[0] - ph_cm)
  let start_diff = phase_diff[0]
  let start_cm = phase_cm[0]
  echo "loop code $code diff dc $&dc_diff dB phase0 $&start_diff ugf $&ugf_diff pm $&pm_diff | cm dc $&dc_cm dB phase0 $&start_cm ugf $&ugf_cm pm $&pm_cm"
end

let span = $vod_list[3] - $vod_list[1]
let ideal = 2 * 255 * 100n * $rf
let gain_error = span / ideal - 1
echo "== span $&span ideal $&ideal gain_error $&gain_error"
.endc
.end
