* thresh_cmfb common-mode feedback

.subckt thresh_cmfb vdda vss outp outn vcm cmfb ib_cm

* sense the output common mode
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, 0.5 uA at full span
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, 0.5 uA at full span
xbypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, three times the pair gate
xbypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, three times the pair gate

* tail and its diode on ib_cm
xtail_diode ib_cm ib_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.25 uA/um at L 2, Vdsat under 0.1 V, long for a steady 10 uA at low Vds
xtail tail ib_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1:1, 10 uA

* compare the sense node with vcm
xpair_sense mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 5 uA, low Vgs for the cold tail
xpair_ref ref_load vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 5 uA, low Vgs for the cold tail
xmirror_diode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ gm/ID 10 at L 1, 5 uA
xref_diode ref_load ref_load vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ matches the mirror diode

* turn the sense-side current into the load gate
xmirror_out cmfb mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.6 l=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ 1.88 x diode
* The reference side adds 0.18 x its own current, which falls as the sense side rises. The sum at
* balance is the 10.6 uA that the loads need at tt, while the loop gain stays that of a 1.70 x mirror.
xreference_out cmfb ref_load vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.18 x diode
xoutput_diode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.4 l=1.5 ad=2.146 as=2.146 pd=15.96 ps=15.96 $ OTA load density and L, 10 uA

* The feedforward capacitor takes the fast part of the common mode straight to
* cmfb, around the pair and mirror poles, and keeps the common-mode margin above 60 degrees.
xfeedforward sense cmfb sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ about 0.6 pF

.ends thresh_cmfb
