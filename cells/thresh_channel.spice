* thresh_channel

.subckt thresh_channel vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7
+ outp outn
* the OTA drives the output nets directly; the loop bench breaks them apart
xcore vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn
+ suma sumb outp outn thresh_core
xfeedback suma sumb outp outn vss thresh_feedback
.ends thresh_channel

* blocks between the pins and the feedback pair
* drivep and driven are the OTA's own outputs, a separate pair of pins so that a bench can
* open every loop of the channel, the differential one through Rf and the common-mode one
* through the CMFB, at one place
.subckt thresh_core vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7
+ outp outn suma sumb drivep driven

* supply header and biases
xheader vdd vss bias_en vdda thresh_header
xbias vdd vdda vss iref bias_en vbp vbpc vcm ib_n ib_p ib_pc ib_cm thresh_bias

* switch drivers and source array
xdriver vdd vss bias_en code0 code1 code2 code3 code4 code5 code6 code7
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 thresh_driver
xarray vdd vss vbp vbpc suma sumb
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 thresh_array

* transimpedance amplifier
xota vdda vss suma sumb drivep driven cmfb ib_n ib_p ib_pc thresh_ota
xcmfb vdda vss outp outn vcm cmfb ib_cm thresh_cmfb

* output clamp
xclamp vss clamp outp outn thresh_clamp

* estimated wire loads, array edge to OTA inputs and outputs to the macro pins (0.2 fF/um)
cwire_suma suma vss 40f
cwire_sumb sumb vss 40f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_vcm vcm vss 40f
.ends thresh_core
