loop: differential and common-mode loop gain by Tian's method
.include $ROOT/cells/thresh_channel.spice
.include $ROOT/benches/code_pins.spice

* supply and reference
vsupply vdd 0 {vdd}
iiref 0 iref 5u
riref iref 0 20meg

* enables through their drivers' output resistance
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* code
vcode k 0 0
xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code

* channel opened at the OTA outputs, where the differential loop (through Rf) and the
* common-mode loop (through the CMFB) both pass; the probes sit between the OTA's own outputs
* (drivep, driven) and everything they drive: Rf, Cf, the CMFB sense, the clamp and the load
xcore vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn
+ suma sumb drivep driven thresh_core
xfeedback suma sumb outp outn 0 thresh_feedback
vinja outp drivep dc 0 ac 0
vinjb outn driven dc 0 ac 0
iinja 0 drivep dc 0 ac 0
iinjb 0 driven dc 0 ac 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(drivep) v(driven) i(vinja) i(vinjb)
foreach code 0 128 255
  alter vcode dc = $code
  foreach sign -1 1

    * voltage injection, antiphase for the differential loop
    alter vinja acmag = 1
    alter vinjb acmag = $sign
    alter iinja acmag = 0
    alter iinjb acmag = 0
    ac dec 20 10 3g
    let tv = -(v(drivep) + $sign * v(driven)) / (v(outp) + $sign * v(outn))
    set voltage_plot = $curplot

    * current injection
    alter vinja acmag = 0
    alter vinjb acmag = 0
    alter iinja acmag = 1
    alter iinjb acmag = $sign
    ac dec 20 10 3g
    let ti = (2 + i(vinja) + $sign * i(vinjb)) / (-i(vinja) - $sign * i(vinjb))
    let tv = {$voltage_plot}.tv
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(tloop)
    let tphase = cph(tloop) * 180 / pi
    meas ac fcross when tdb = 0 fall = 1
    meas ac phase_cross find tphase at = fcross
    meas ac gain_low find tdb at = 10
    meas ac phase_low find tphase at = 10
    * margin from the phase lost since 10 kHz, the low-frequency phase taken to its nearest
    * multiple of 360 degrees
    let margin = 180 + phase_cross - 360 * floor((phase_low + 180) / 360)
    * keep the loop gain for the datasheet's plot
    set wr_singlescale
    set wr_vecnames
    if $sign < 0
      set name = loop_differential_code$code
    else
      set name = loop_common_code$code
    end
    wrdata $name tdb tphase
    if $sign < 0
      echo "loop code $code differential: gain $&gain_low dB and phase $&phase_low deg at 10 Hz, crossing $&fcross Hz"
      echo "pm_diff_deg = $&margin"
      echo "gain_diff_db = $&gain_low"
    else
      echo "loop code $code common mode: gain $&gain_low dB and phase $&phase_low deg at 10 Hz, crossing $&fcross Hz"
      echo "pm_cm_deg = $&margin"
      echo "gain_cm_db = $&gain_low"
    end
  end
end
.endc
.end
