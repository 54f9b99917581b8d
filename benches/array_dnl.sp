array: thresh_array DNL from its eight group currents
.include $ROOT/cells/thresh_header.spice
.include $ROOT/cells/thresh_bias.spice
.include $ROOT/cells/thresh_ota.spice
.include $ROOT/cells/thresh_cmfb.spice
.include $ROOT/cells/thresh_clamp.spice
.include $ROOT/cells/thresh_feedback.spice
.include $ROOT/cells/thresh_channel.spice

* supply, reference and enables
vsupply vdd 0 {vdd}
iiref 0 iref 5u
riref iref 0 20meg
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* the channel's loop around the array under test, wired as in thresh_core
xheader vdd 0 bias_en vdda thresh_header
xbias vdd vdda 0 iref bias_en vbp vbpc vcm ib_n ib_p ib_pc ib_cm thresh_bias
xota vdda 0 suma_loop sumb_loop outp outn cmfb ib_n ib_p ib_pc thresh_ota
xcmfb vdda 0 outp outn vcm cmfb ib_cm thresh_cmfb
xclamp 0 clamp outp outn thresh_clamp
xfeedback suma_loop sumb_loop outp outn 0 thresh_feedback
cloadp outp 0 2p
cloadn outn 0 2p

* bench links: the loop holds the summing nodes for the operating point, then the sources do
* The links are resistors that the control section swaps between 1 mOhm and 1 TOhm, so the
* sources take over exactly the voltages that the loop set.
rlinka suma suma_loop 1m
rlinkb sumb sumb_loop 1m
vsuma hold_a 0 0.9
vsumb hold_b 0 0.9
rholda hold_a suma 1t
rholdb hold_b sumb 1t

* select lines through 1 kOhm: step 0 steers every bit to b, step i + 1 steers bit i alone to a,
* so step 8 is mid-scale (code 128)
vstep step 0 8
bsela0 sela0_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 1))
bsela1 sela1_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 2))
bsela2 sela2_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 3))
bsela3 sela3_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 4))
bsela4 sela4_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 5))
bsela5 sela5_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 6))
bsela6 sela6_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 7))
bsela7 sela7_drive 0 v = {vdd} * min(1, abs(floor(v(step) + 0.5) - 8))
bselb0 selb0_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 1)))
bselb1 selb1_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 2)))
bselb2 selb2_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 3)))
bselb3 selb3_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 4)))
bselb4 selb4_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 5)))
bselb5 selb5_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 6)))
bselb6 selb6_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 7)))
bselb7 selb7_drive 0 v = {vdd} * (1 - min(1, abs(floor(v(step) + 0.5) - 8)))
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

* array under test
xarray vdd 0 vbp vbpc suma sumb sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 thresh_array

.control
set num_threads=1

* shunt every node with 1 TOhm
* Without it the open OTA loop sends each sweep step to gmin stepping, source stepping or the
* transient operating point, which gave group currents up to 3 LSB wrong. A shunt passes about
* 1 pA a node, the same at every step, so it cancels in the group currents.
option klu rshunt=1e12
save v(suma) v(sumb) v(vbp) v(vbpc) i(vsuma) i(vsumb)

* find the summing nodes at mid-scale inside the loop
op
let held_a = v(suma)
let held_b = v(sumb)
echo "held suma $&held_a V, sumb $&held_b V, vbp $&v(vbp) V, vbpc $&v(vbpc) V"

* open the loop and hold the summing nodes there
alter vsuma dc = $&held_a
alter vsumb dc = $&held_b
alter rholda = 1m
alter rholdb = 1m
alter rlinka = 1t
alter rlinkb = 1t

* steer each bit to a in turn
option reltol=1e-6 vntol=1e-9
dc vstep 0 8 1
set wr_singlescale
set wr_vecnames
wrdata array_groups.dat i(vsuma) i(vsumb)
.endc
.end
