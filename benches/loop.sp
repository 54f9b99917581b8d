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

* channel opened between the feedback pair and the summing nodes
xcore vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn
+ suma sumb thresh_core
xfeedback feeda feedb outp outn 0 thresh_feedback
vinja suma feeda dc 0 ac 0
vinjb sumb feedb dc 0 ac 0
iinja 0 feeda dc 0 ac 0
iinjb 0 feedb dc 0 ac 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(suma) v(sumb) v(feeda) v(feedb) i(vinja) i(vinjb)
foreach code 0 128 255
  alter vcode dc = $code
  foreach sign -1 1

    * voltage injection, antiphase for the differential loop
    alter vinja acmag = 1
    alter vinjb acmag = $sign
    alter iinja acmag = 0
    alter iinjb acmag = 0
    ac dec 20 10k 3g
    let tv = -(v(feeda) + $sign * v(feedb)) / (v(suma) + $sign * v(sumb))
    set voltage_plot = $curplot

    * current injection
    alter vinja acmag = 0
    alter vinjb acmag = 0
    alter iinja acmag = 1
    alter iinjb acmag = $sign
    ac dec 20 10k 3g
    let ti = (2 + i(vinja) + $sign * i(vinjb)) / (-i(vinja) - $sign * i(vinjb))
    let tv = {$voltage_plot}.tv
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(tloop)
    let tphase = cph(tloop) * 180 / pi
    meas ac fcross when tdb = 0 fall = 1
    meas ac phase_cross find tphase at = fcross
    meas ac gain_low find tdb at = 10k
    let margin = 180 + phase_cross
    if $sign < 0
      echo "loop code $code differential: low-frequency gain $&gain_low dB, crossing $&fcross Hz"
      echo "pm_diff_deg = $&margin"
    else
      echo "loop code $code common mode: low-frequency gain $&gain_low dB, crossing $&fcross Hz"
      echo "pm_cm_deg = $&margin"
    end
  end
end
.endc
.end
