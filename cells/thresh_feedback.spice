* thresh_feedback

.subckt thresh_feedback suma sumb outp outn vss
* Rf w 2.85 um keeps the pair's mismatch under 0.3 mV of offset
* l 95.2 um centres the span at tt (509.3 mV, linearity, tt, schematic): l 98.8 um gave 530.0 mV
* with the resized OTA and 511.4 mV before it (linearity, tt, schematic)
xrfa suma outn vss sky130_fd_pr__res_high_po w=2.85 l=95.2
xrfb sumb outp vss sky130_fd_pr__res_high_po w=2.85 l=95.2
* Cf near the summing-node capacitance for about 60 degrees of margin
xcfa suma outn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcfb sumb outp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends thresh_feedback
