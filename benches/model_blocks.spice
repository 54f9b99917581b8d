* model bench: block runs of the channel

* thresh_channel with its summing nodes and the feedback pair's summing ends as pins
* The instances and their order are those of thresh_channel, so a mismatch sample expands its
* devices in the same order and draws the same numbers for each of them.
.subckt model_channel vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7
+ outp outn suma sumb feedback_a feedback_b
xcore vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn
+ suma sumb outp outn thresh_core
xfeedback feedback_a feedback_b outp outn vss thresh_feedback
.ends model_channel

* supply and reference
vsupply vdd 0 {vdd}
iiref 0 iref 5u
riref iref 0 20meg

* enables through their drivers' output resistance
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* code from the step: step 0 is code 0, step i + 1 is code 2^i
vstep step 0 8
bcode k 0 v = v(step) < 0.5 ? 0 : pow(2, floor(v(step) + 0.5) - 1)
xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code

* channel with its comparator load
xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn
+ suma sumb feedback_a feedback_b model_channel
cloadp outp 0 2p
cloadn outn 0 2p

* feedback pair on the summing nodes through current probes and bench links
vprobea suma link_a 0
vprobeb sumb link_b 0
rlinka link_a feedback_a 1m
rlinkb link_b feedback_b 1m

* differential current injected out of sumb into suma
iinject sumb suma dc 0 ac 0

* small-signal current into the array's gate line
* ngspice names a subcircuit's inner nodes by their instance path, so this top-level source lands
* on the channel's own vbp without a pin added to thresh_core.
ibias 0 xdut.xcore.vbp dc 0 ac 0

* holding sources for the summing nodes and outputs, cut off by 1 TOhm until the group steps
vholda hold_a 0 0.9
vholdb hold_b 0 0.9
vholdp hold_p 0 0.77
vholdn hold_n 0 0.77
rholda hold_a suma 1t
rholdb hold_b sumb 1t
rholdp hold_p outp 1t
rholdn hold_n outn 1t
