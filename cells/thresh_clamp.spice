* thresh_clamp output pulls

.subckt thresh_clamp vss clamp outp outn

* pulls, about 1 kOhm on so 50 uA from the OTA leaves under 50 mV
* (header_clamp_tb, schematic: 31 mV at ff_hot, 0.09 nA of leakage at ff_hot)
xpullp outp clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpulln outn clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends thresh_clamp
