* thresh_header drop and leakage, thresh_clamp hold and leakage, one copy for each state
.include build/models/tt.spice
.include cells/thresh_header.spice
.include cells/thresh_clamp.spice

vsupply vdd 0 {vdd}
venable_on on_src 0 {vdd}
renable_on on_src enable_on 1k
venable_off off_src 0 0
renable_off off_src enable_off 1k

* header awake, carrying the OTA, CMFB and bias load of about 260 uA
xheader_on vdd 0 enable_on vdda_on thresh_header
iload vdda_on 0 260u

* header asleep, vdda held discharged; the source's current is the header's leakage
* (the inverter's own current flows to ground, not through vheld)
xheader_off vdd 0 enable_off vdda_off thresh_header
vheld vdda_off 0 0

* clamp on, each output fed 50 uA, more than an OTA output branch sources asleep
xclamp_on 0 enable_on hold_p hold_n thresh_clamp
ihold_p 0 hold_p 50u
ihold_n 0 hold_n 50u

* clamp off, outputs held at 0.9 V; the sources' current is the pulls' leakage
xclamp_off 0 enable_off free_p free_n thresh_clamp
vfree_p free_p 0 0.9
vfree_n free_n 0 0.9

.control
set num_threads=1
op
let drop_mv = 1e3 * (v(vdd) - v(vdda_on))
let header_leak_na = 1e9 * i(vheld)
let hold_mv = 1e3 * max(v(hold_p), v(hold_n))
let clamp_leak_na = -1e9 * (i(vfree_p) + i(vfree_n))
echo "header_drop_mv = $&drop_mv"
echo "header_leak_na = $&header_leak_na"
echo "clamp_hold_mv = $&hold_mv"
echo "clamp_leak_na = $&clamp_leak_na"
.endc
.end
