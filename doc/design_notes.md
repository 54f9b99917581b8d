# Design notes

## Confirmed thresholds

The gm/ID tables (`make gmid`, Vds 0.6 V, W 2 um) give these thresholds at ss and -40 C, the
values the plan's headroom table rests on.

| Device | Threshold at ss, -40 C (V) | Plan (V) |
|---|---|---|
| pfet_01v8_lvt, L 1 to 20 um | 0.64 to 0.67 | 0.68 |
| pfet_01v8, L 1 to 20 um | 1.11 to 1.13 | 1.17 |
| nfet_01v8_lvt, L 1 to 20 um | 0.51 to 0.57 | 0.50 |

A pfet_01v8 current source at gm/ID 10 needs a source-gate voltage of 1.30 V at ss_cold, so on
a vdda of 1.37 V (1.62 V less a 0.25 V header drop) its gate would sit near 0.07 V. The OTA's
folding sources are therefore pfet_01v8_lvt, whose gate sits near 0.54 V in the same case.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| The loop bench measured nothing | ngspice took the word after `eq` as a vector name, and a vector made in one AC plot is out of reach in the next | the loop runs over a numeric sign, and the voltage-injection result is read back by its plot name |
| The typical 256-code sweep of the whole channel takes about 10 minutes of CPU | a code step changes up to eight bits at once, and every point fell back to dynamic gmin stepping; a Gray-code path, looser tolerances, itl2, static gmin, source stepping, finer sub-steps and rshunt did not help | found and fixed: see Linearity sweep below |
| The typical span is 495.4 mV, under 499.8 mV (linearity, tt, schematic) | Rf of l 96 um was set before the bias gave its final unit current (see the OTA output-current entry below for the larger term) | Rf l 98.8 um: 511.4 mV (linearity, tt, schematic) |
| The common-mode loop read -34 dB and no crossing | the loop was opened at the summing nodes, where a common-mode signal meets the input pair's rejection rather than the CMFB | the channel's core brings out the OTA's own outputs, and the loop bench opens every loop there |
| The sleep current with floating code pins read the same as with code 255 driven | the half-supply value was kept as a vector, which the next transient's plot no longer holds, so the code source stayed at vdd | the supply and its half are kept as variables |
| The noise bench stopped with "ac input not found" | the input source named in `.noise` had no AC value | the code source carries `ac 1`; only the output noise is read |
| The OTA block bench was reported as failed at every corner | the block runner took any "error" in the log, such as the bench's own cm_error, as an ngspice error | the runner looks for lines that start with "Error" |
| Two mismatch samples of the linearity bench at ss_cold gave offsets of -6.4 and -0.3 mV, against 4 mV at 3 sigma | the OTA's own offset: the NMOS loads (W 20, L 0.5) and the folding sources (W 100, L 1) turn their threshold mismatch into current errors that the input pair (W 56) must cancel; an op-only copy of ota_tb with mismatch on (ideal array currents at code 127.5, seeds 1 to 40, schematic), run outside the repository and not committed, gave 2.25 mV sigma at ss_cold | input pair W 224, folding sources and their mirror family at L 2 with the same W/L, loads and the CMFB output diode at L 1.5: 0.76 mV sigma at ss_cold and 0.69 mV at tt (the same uncommitted copy of ota_tb, 40 seeds); the whole channel then gave 2.53 mV at 3 sigma at tt (offset row, 20 samples, .ci/run of 2026-12-22). Loads at L 2 gave 0.69 mV but cut the common-mode margin to 44 degrees at ff_hot (ota_tb, ff_hot, schematic; cmfb node capacitance); at L 1.5 the channel's common-mode margin at ff_hot is 62 degrees (loop, ff_hot, schematic) |
| After the OTA was resized for offset, the typical span rose from 511.4 to 530.0 mV, over 520.2 mV (linearity, tt, schematic, from a CI run that was stopped) | the OTA block bench with ideal array currents moved by the same 3.3 % (gain error against a 1 V replica of Rf from -11.4 % to -8.1 %), so the change lies in the OTA and its feedback pair, not in the array; the cause is the OTA's output current: the array current flows out through Rf, so each OTA output must carry it, and a single-stage OTA can only take it from its input pair, which needs I/gm of differential input; the span therefore falls short by about 1/(gm Rf), 11 % with gm near 0.8 mS and 8 % once the wider pair raised gm/ID (ota_tb, tt: the two summing nodes 23 mV apart at code 0). The same term moves the span across the corners (546 mV at ss_cold, 499 mV at ff_hot, stopped CI run), which transfer_typ, held at tt only, allows | Rf l 95.2 um, scaled from the two runs at 96 and 98.8 um |
| CI failed after 5 s on its first try (.ci/run, the previous session's commits) | the array generator wrote to build/ci/, which a fresh clone does not have | .ci/run creates build/ci first |
| `make typ` stopped at the plot with no matplotlib | the Makefile called the system python3, which lacks the packages of requirements.txt | the Makefile builds a venv under build/ from requirements.txt and runs every Python step in it; .ci/run uses the same venv |
| A linearity run at ss_cold gave no figures (post script KeyError) | the deck was edited to write more columns while the run was in flight, so its sweep lacked the columns that the new post script read | the run was repeated with the finished deck (linearity, ss_cold, schematic, 2 mismatch samples) |
| Every point of the 256-code sweep fell back to gmin stepping, also at a code that did not change (linearity, tt, schematic) | the sign-off's ngspice init selects HSPICE compatibility (ngbehavior hsa), and in that mode ngspice's DC sweep runs the whole operating-point ladder at every point, starting from junction initialisation, instead of Newton from the previous point; from there the channel's two high-gain loops never converge directly. A 25-device copy of the OTA, CMFB and Rf pair fed by ideal currents took 156 iterations a point with hsa and 37 without it (dc of a dummy source, tt, not committed) | the sweep starts every code from nodesets taken from the corner's own operating point (Linearity sweep below) |
| With `.option bypass=1` the first pass found a false operating point at ss_cold: vdda 0.22 V, iref 3 mV, outputs 0.12 V (linearity, ss_cold, schematic) | bypass skips a device whose terminal voltages moved less than the tolerance, so Newton accepted a point that is not a solution | bypass is not used; the same deck without it gives vdda 1.59 V and the outputs at 0.73 V |
| With nodesets on ten loop nodes, ss_cold and ff_hot swept with no fallback, but 4 of 8 codes at tt fell back once the vbpc diode, driver slice and dummy ring had landed (linearity, tt, codes 0 to 7, schematic and extracted array alike, and the extracted array with its capacitors removed) | not isolated; the ten nodes leave the OTA loads and the CMFB's reference half to Newton, and the start from junction initialisation was then too far at some codes | fourteen nodes, adding load_p, load_n and the CMFB's tail and ref_load: no fallback at tt, ss_cold and ff_hot and at both 1.62 V, 105 C crossings (linearity, extracted array) |
| Nodesets on every array node (768) made a 41-code sweep take 97 s against 13 s, and nodesets on every node of the channel made most codes fall back (linearity, tt, schematic, not committed) | each nodeset costs a search of its matrix row at every clamped iteration, and a select line or driver node held at code 128's value is wrong for every code that flips that bit | nodesets only on loop nodes whose values hardly move with the code |
| The CMFB mirror widened from W 11.4 to 13.8 to centre the output common mode cut the common-mode margin at ff_hot from 62.2 to 51.4 degrees (loop, ff_hot, schematic) | the wider mirror raises the common-mode loop gain by the same 21 % as its DC current | rejected; the extra current now comes from the reference half (Output common mode below) |
| The first array_dnl deck took 130 s a run, 167 s of it in subcircuit and parameter expansion (array, tt, extracted) | the whole channel, with a second extracted array, was in the deck | the array under test closes the channel's loop itself for the operating point, then bench link resistors hand its summing nodes to holding sources |
| With the loop open but powered, 4 of 60 array_dnl runs settled only through ngspice's transient operating point and gave -2.93 to +0.27 LSB (array, tt and ff_hot, extracted); powering the loop down instead failed at every step at ss_cold | nodes of the opened or dead loop left nearly floating at reltol 1e-6 | the bench sets rshunt 1e12 (1 pA at 1 V on each node, far below the 100 nA unit); no fallback in 60 runs, nominal DNL within 0.0002 LSB, and the post script refuses a group current more than 25 % from its binary weight |

## Linearity sweep

The linearity bench is a command bench (benches/linearity.py) that runs ngspice twice in its
run folder. The first pass finds the operating point at code 128 of the corner and mismatch sample
at hand, by gmin stepping. The second pass writes those voltages as nodesets on sixteen nodes
(outputs, summing nodes, CMFB and OTA inner nodes, and since release 0.4 the OTA's fold replica
and NMOS cascode gate) and sweeps all 256 codes with Sparse 1.3 (KLU until release 0.4), reltol
1e-6 and vntol 1e-9. Because the sign-off's HSPICE compatibility makes a plain ngspice sweep find
every point as a fresh operating point, the nodesets steer each such point, and each code then
converges directly. Since release 0.4 the sweep deck also holds one event-driven element tied to
nothing, which puts the sweep on ngspice's continuation path instead (Linearity sweep cost below).
The figures in the table that follows come from the KLU deck, before release 0.4. No number is typed in for a corner, so the
same bench serves every corner, sample and crossing. The bench prints the CPU seconds of each pass
(`sweep_cpu_s`, `operating_point_cpu_s`) and the number of codes that still fell back
(`sweep_fallbacks`).

| Run (linearity, nominal, extracted array) | sweep_cpu_s | operating_point_cpu_s | sweep_fallbacks |
|---|---|---|---|
| tt | 75.0 | 5.1 | 0 |
| ss_cold | 78.1 | 6.1 | 0 |
| ff_hot | 64.5 | 6.3 | 0 |
| ss_cold at 105 C (array_headroom_hot) | 65.2 | 5.2 | 0 |
| ff_hot at 1.62 V, 105 C (array_headroom_hot) | 70.7 | 5.6 | 0 |

These ran through `signoff sim` with six to eight other simulations on the machine's eight cores.
The old deck needed about 6 CPU minutes alone at tt. The sweep's figures at tt are the same as
the old deck's to the printed digit (span 509.31 mV, DNL -0.003 to 0.0015 LSB, INL -0.072 to
0.072 LSB, linearity, tt, schematic of commit a989a78, both decks).

`make sweep-check` runs the nodeset sweep and a reference sweep with no nodesets, where every
code is found by gmin stepping with the same tolerances, and prints the largest difference over
the 256 codes. Its limit is 1 uV (0.0005 LSB), 2 uV before the review of release 0.4.

| Run (`make sweep-check`, extracted array) | Largest difference (uV) | At code | Nodeset sweep CPU (s), fallbacks | Reference CPU (s), fallbacks |
|---|---|---|---|---|
| tt, nominal | 0.149 | 184 | 64.8, 0 | 585.9, 254 |
| ss_cold, nominal | 0.100 | 180 | 79.6, 0 | 754.4, 253 |
| ss_cold, mismatch sample 1 | 0.123 | 181 | 89.2, 0 | 795.1, 253 |
| ss_cold, mismatch sample 2 | 0.105 | 77 | 79.9, 0 | 785.1, 253 |

The nodeset sweep stays within 0.15 uV (0.0001 LSB) of the reference at every code, so it adds no
solver error that the DNL and INL rows could see, and it is about nine times faster. The
reference found 253 or 254 of its 256 codes by gmin stepping.

The same check on the continuation sweep of release 0.4 (`make sweep-check`, commit 7b40911,
extracted array) gives 0.149 uV at code 184 at tt, nominal, and 0.0995, 0.094 and 0.0975 uV at
ss_cold, nominal and mismatch samples 1 and 2. The sweep took 13,869 and 18,460 Newton
iterations (tt and ss_cold, nominal), and the references 103,020 and 128,140.

The same check on the held half-step sweep with the transmission-gate slice (the two signoff sim
commands of `make sweep-check`, run side by side, commit cc3f4b4, extracted array) gives
0.0025 uV at tt, nominal, and 0.0026, 0.0023 and 0.0022 uV at ss_cold, nominal and mismatch
samples 1 and 2, each worst at code 0. The sweeps took 8,652 and 6,667 Newton iterations (tt and
ss_cold, nominal) and 83 to 121 CPU s, the references 1,205 to 1,673 CPU s with 253 to 256
codes found by gmin stepping.

## Output common mode

The CMFB compares the sense node, the mean of the outputs, with vcm, and its sense-side current
is mirrored into the OTA's load gates. At balance each half of its pair carries half the tail,
about 4.8 uA at tt, and a mirror of 1.70 times the diode gave the loads 45.9 uA each against the
55.7 uA they must sink (the folding current less half the input tail, plus the array's common
part). The loop made up the difference by unbalancing its pair, which needed the sense node 20 mV
above vcm (an op at code 128, tt, schematic). The linearity bench now prints the worst output
common-mode error over the 256 codes (`cm_error_mv`).

Raising the mirror ratio alone also raises the common-mode loop gain, which cost 11 degrees of
margin at ff_hot (Failures met). The extra current now comes from the reference half of the pair.
The sense-side mirror is 1.88 times the diode and the reference side adds 0.18 times its own
current, which falls as the sense side rises. The loads get 2.06 times half the tail at balance,
while the small-signal gain is that of the old 1.70 mirror.

| Corner | cm_error_mv before (schematic, commit a989a78) | cm_error_mv after (extracted array) | pm_cm after (loop) |
|---|---|---|---|
| tt | 19.93 | -4.85 | 73.0 |
| ss_cold | 36.49 | 14.58 | 85.1 (schematic) |
| ff_hot | 9.00 | -21.18 | 60.9 (schematic) |

The remaining spread follows the ratio between the CMFB's tail, a copy of iref, and the load
current, which follows the folding sources and the input tail, so the two move apart by about
15 % between ss_cold and ff_hot. Taking the CMFB's balance current from the folding-source bias
would remove most of it and is not done. The headroom rows hold at every corner with the error
as it is.

## Loop gain

The loop bench prints the loop gain at 10 Hz, where it is flat (`gain_diff_db`, `gain_cm_db`).

| Corner (loop, nominal) | gain_diff_db at codes 0, 128, 255 | gain_cm_db |
|---|---|---|
| tt, extracted array | 45.93 to 46.42 | 51.49 to 51.90 |
| ss_cold, schematic | 46.07 to 46.61 | 48.93 to 49.35 |
| ff_hot, schematic | 45.18 to 45.66 | 52.85 to 53.26 |

The 250 kOhm CMFB sense resistors load each output differentially, in parallel with the OTA's
cascoded output resistance, so they bound the differential loop gain T, which the bench measures
near 45 dB. The closed loop then falls short of Rf by 1/(1 + T), 0.52 % at ff_hot, which moves
the span by about 2.5 mV and is removed by the endpoint fit. T is 0.48 dB lower at codes 0 and 255 than at 128, as the input pair
carries the output current. Taking T as quadratic in the output, the error V/(1 + T(V)) less its
endpoint line peaks at 0.015 LSB near a quarter of full scale at ff_hot, a small part of the
0.09 LSB of INL there (linearity, ff_hot, schematic). The larger part of the INL is the 1/(gm Rf)
output-current term described in Failures met.

## Array layout

layout/thresh_array.py draws the unit as cells/thresh_unit.spice has it and places the map of
thresh/array_map.py, the same function that writes the netlist, inside a ring of 68 dummy units
with every terminal on vdd. The array sits in one n-well with an n-tap strip under every source
pair and an n-tap guard ring, and a p-tap guard ring outside the well is the array's vss port.
`signoff run signoff/thresh_array.toml` (-j 3, working tree of commit 52d2858) passed with zero
Magic and KLayout DRC errors, an LVS match of 1620 devices and 22 ports, 196,570 um2 and
38,234 fF of extracted wiring, and array_dnl from -0.322 to +0.313 LSB over 20 samples at each
corner, worst at ss_cold sample 7.

The extracted summing nodes carry 1,878 fF (suma) and 1,941 fF (sumb) of wiring, against the
0.2 pF that the schematic estimated, because each 846 um row runs beside the horizontal L 20
source strips and each sum track runs beside select slot 0. The extra load lowered the channel's
differential margin at tt from 74.3 to 72.3 degrees (loop, tt, schematic against extracted array)
and slowed the wake at ss_cold from 1.13 us (schematic, .ci/run of 2026-12-22) to 1.30 us (wake,
ss_cold, extracted array). The summing tracks were later moved behind a vdd shield (Summing-node
shielding below), which also brought the two nodes within 0.1 % of each other. A narrower unit, with the source pair stacked
vertically near the 6 by 24 um pitch of the estimate, would shorten the rows and is not done.

## Margins after the layout

The .ci/run of 2026-12-23 (commit df0269f, extracted array) met every built row. Two came
closer to their limits than in the run of 2026-12-22 on the schematic: DNL reached 0.438 LSB at
ss_cold sample 19 against 0.5 (was 0.27), and the mid-scale offset reached -3.45 mV at 3 sigma
against 4 mV (was 2.53). The ring units, the extracted netlist's own device order and the added
CMFB device change which mismatch numbers each device draws, so these are other draws; whether the spread
itself moved was not checked. The plan budgets a DNL sigma of 0.145 LSB at ss_cold at
code 128, whose 3 sigma is 0.44 LSB, and leaves room to grow the unit toward 45 um2 if the slow
corner needs it.

## Summing-node shielding

Each summing track runs on met2 over its own switch drains, 0.47 um from the unit's centre
line and inside the select gate pads, so no select stub crosses it. A 0.3 um vdd track takes
the place at 1.6 um that the summing track had before, between it and select slot 0. The
shield is tied to vdd at every unit's vdd stub and at three spines. Every select line
therefore has the same neighbour as before, at the same spacing, and only that neighbour's
net has changed. The unit is not symmetric about its centre line, because the vbp bar lies
above it and the n-tap strip below, so the odd rows carry the a side above the centre line
and the even rows the b side. Each summing node then runs above the line in eight rows and
below it in the other eight. On the right, the summing spines come first and sit between two
vdd spines, so the select tracks pass under both summing spines alike and no summing track
passes under a select spine.

You can print the figures with `make sum-coupling`, which extracts the drawn array and sums
the coupling capacitors of build/extracted/thresh_array.spice net by net. The before figures
are from commit 3350f0b and the after figures from commit 963ef00, each by `signoff extract
signoff/thresh_array.toml thresh_array` and thresh/sum_coupling.py.

| Net (fF) | suma, before | sumb, before | suma, after | sumb, after |
|---|---|---|---|---|
| sela0 | 85.78 | 1.10 | 0.10 | 0.06 |
| sela1 | 69.46 | 1.10 | 0.20 | 0.11 |
| sela2 | 137.31 | 1.11 | 0.26 | 0.11 |
| sela3 | 2.39 | 1.12 | 0.49 | 0.23 |
| sela4 | 273.46 | 1.15 | 0.76 | 0.25 |
| sela5 | 5.41 | 1.20 | 1.44 | 0.49 |
| sela6 | 547.99 | 1.30 | 2.45 | 0.56 |
| sela7 | 17.51 | 1.53 | 4.95 | 1.34 |
| selb0 | 0.07 | 84.73 | 0.06 | 0.10 |
| selb1 | 0.12 | 68.54 | 0.11 | 0.20 |
| selb2 | 0.12 | 136.91 | 0.11 | 0.26 |
| selb3 | 0.24 | 1.30 | 0.23 | 0.49 |
| selb4 | 0.27 | 274.82 | 0.24 | 0.76 |
| selb5 | 0.54 | 4.56 | 0.49 | 1.44 |
| selb6 | 0.64 | 553.63 | 0.55 | 2.44 |
| selb7 | 2.23 | 17.37 | 1.33 | 4.94 |
| vdd | 293.22 | 373.21 | 771.02 | 772.74 |
| vbp | 171.73 | 131.74 | 176.45 | 176.20 |
| vbpc | 9.43 | 26.87 | 13.13 | 13.12 |
| other summing node | 232.96 | 232.96 | 714.45 | 714.45 |
| total | 1877.61 | 1941.25 | 1714.68 | 1716.62 |

The imbalance of each bit is C(sum, sela_i) less C(sum, selb_i), which a complementary select
edge turns into charge on the summing node.

| Bit (fF) | suma, before | sumb, before | suma, after | sumb, after |
|---|---|---|---|---|
| 0 | 85.72 | -83.63 | 0.05 | -0.05 |
| 1 | 69.34 | -67.44 | 0.09 | -0.09 |
| 2 | 137.19 | -135.80 | 0.15 | -0.15 |
| 3 | 2.15 | -0.17 | 0.26 | -0.26 |
| 4 | 273.19 | -273.67 | 0.52 | -0.51 |
| 5 | 4.87 | -3.35 | 0.95 | -0.95 |
| 6 | 547.35 | -552.33 | 1.89 | -1.89 |
| 7 | 15.28 | -15.84 | 3.62 | -3.60 |

The remaining imbalance grows with the bit's unit count, at about 0.03 fF a unit, so it is the
coupling inside each unit between the summing track and its own switch's gate poly and pad.
The switch's own gate-drain capacitance, which is not in these wiring figures, is larger than
that and is left to the select-edge timing. The two summing tracks are now 0.64 um apart, so
their mutual capacitance rose from 233 to 714 fF. Counting it twice, the differential load of
suma rose from about 2,110 to 2,430 fF, while its common-mode load fell from about 1,640 to
1,000 fF. Both loop margins fell by 1.7 to 1.8 degrees. Why the common-mode margin fell with a
smaller load was not looked into, and both stay above 70 degrees against the limit of 55.

| Run (tt, nominal) | pm_diff_deg | pm_cm_deg |
|---|---|---|
| loop, extracted array of commit 3350f0b | 72.33 to 72.51 | 73.02 to 73.05 |
| loop, extracted array of commit 963ef00 | 70.51 to 70.64 | 71.30 to 71.32 |

`signoff run signoff/thresh_array.toml -j 2` on commit 963ef00 ended SIGNOFF PASS. DRC found no
violation, LVS matched 1620 devices and 22 ports, the area is 196,841 um2 and the extracted
wiring 39,613 fF (38,234 fF in the run of commit 52d2858). array_dnl ran 20
samples a corner, and the planted bit-0 switch fault was caught by LVS.

| Corner | array_dnl, worst (LSB) | Sample |
|---|---|---|
| tt | -0.2414 | 7 |
| ss_cold | -0.3217 | 7 |
| ff_hot | +0.1895 | 1 |

They equal the figures of the run of commit 52d2858 (Array layout above), because array_dnl
reads DC group currents and only capacitance changed. The code_step and supply_step benches
that the design review asks for are not built yet, so the glitch itself was not measured.

### Failures met

| Symptom | Cause | Fix |
|---|---|---|
| 512 KLayout via.5a errors and 2048 Magic via.5a - via.4a errors, one set at every summing via (`signoff run signoff/thresh_array.toml --only drc,lvs`) | via1 sat in the unit's 0.3 um drain pad with 0.075 um of met1 on every side, and via.5a wants 0.085 um on two adjacent sides | the drain pad grows to 0.32 um under each summing via |
| The first shielded draft, with the a side above the centre line in every row, gave suma 207 fF and sumb 145 fF to vbp, and 902 and 976 fF to vdd (`signoff extract` of an uncommitted draft with a 0.45 um shield at 1.375 um) | suma always ran on the side of the vbp bar and pad, and sumb on the side of the n-tap strip | the sides alternate by row, which gave 176.45 and 176.20 fF to vbp |

## Crossings

The channel is signed off at tt, ss_cold and ff_hot, where the process, supply, temperature and
the resistor and capacitor corners all move together. The block benches under benches/blocks also
run once at the crossings below, where they move apart. `make crossings` runs every block bench at
these seven corners, which thresh/corner.py defines.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ss_hot_high_rc | ss | 1.62 | 105 | high |
| ss_hot_low_rc | ss | 1.62 | 105 | low |
| ff_hot_lv_high_rc | ff | 1.62 | 105 | high |
| ff_hot_lv_low_rc | ff | 1.62 | 105 | low |
| ff_cold_low_rc | ff | 1.98 | -40 | low |
| ff_cold_high_rc | ff | 1.98 | -40 | high |

Each figure below was compared with the need that the bench or the plan gives.

| Bench | Need |
|---|---|
| array_tb | unit current within 5 % of the 100 nA replica, every bit weight within 0.5 %, sleep leakage within the array's 20 nA share of the sleep budget |
| bias_tb | vcm at 0.43 vdd, unit pair and unit cascode above their Vdsat with the summing node at 0.92 V (the plan budgets 0.45 and 0.15 V), mirror outputs near 10 uA, sleep leakage within the 30 nA share |
| driver_tb | every select edge within 50 ns, select levels within 10 % of the rails, sleep current within the 40 nA share |
| header_clamp_tb | header drop at most 250 mV, header leakage within its 20 nA share, clamp hold under 50 mV |
| ota_start_tb | every code settles within 1 mV from zero bias once the array-current ramp ends at 1.3 us, output common mode near vcm |
| ota_tb | outputs above 0.30 V and below vdda less 0.45 V, input pair room at least 50 mV (70 mV at the low-resistance cold crossing), PMOS cascode gate at least 300 mV, smallest output branch at least 10 uA, both phase margins at least 55 degrees |

Every row is one run of `python3 -m thresh.blocks CROSSING -- DECK` on the schematics. The bias
rows include the vbpc diode change described below, and the ota_tb rows the bench's own reference
diodes for each loop copy. The array_tb rows ran on the generated thresh_array schematic of
commit 376ff87, which holds the dummy ring, and the OTA rows on the thresh_cmfb of commit 7debdaa.

| Run | Figures |
|---|---|
| array_tb, ss_cold_low_rc, schematic | vbp 0.571 V, vbpc 0.313 V, Iu 99.99 nA, worst bit weight error 3.7e-05 %, sleep 0.84 nA (0.42 nA into suma), pass |
| array_tb, ss_hot_high_rc, schematic | vbp 0.706 V, vbpc 0.563 V, Iu 99.96 nA, worst bit weight error 5.0e-05 %, sleep 2.04 nA (1.01 nA into suma), pass |
| array_tb, ss_hot_low_rc, schematic | vbp 0.706 V, vbpc 0.563 V, Iu 99.96 nA, worst bit weight error 5.0e-05 %, sleep 2.04 nA (1.01 nA into suma), pass |
| array_tb, ff_hot_lv_high_rc, schematic | vbp 0.865 V, vbpc 0.743 V, Iu 99.97 nA, worst bit weight error 1.3e-04 %, sleep 18.40 nA (9.19 nA into suma), pass |
| array_tb, ff_hot_lv_low_rc, schematic | vbp 0.865 V, vbpc 0.743 V, Iu 99.97 nA, worst bit weight error 1.3e-04 %, sleep 18.40 nA (9.19 nA into suma), pass |
| array_tb, ff_cold_low_rc, schematic | vbp 1.087 V, vbpc 0.854 V, Iu 100.01 nA, worst bit weight error 1.8e-04 %, sleep 1.12 nA (0.55 nA into suma), pass |
| array_tb, ff_cold_high_rc, schematic | vbp 1.087 V, vbpc 0.854 V, Iu 100.01 nA, worst bit weight error 1.8e-04 %, sleep 1.12 nA (0.55 nA into suma), pass |
| bias_tb, ss_cold_low_rc, schematic | vbp 0.584 V, vbpc 0.470 V, vcm 0.696 V (0.4294 vdd), Iu 92.1 nA, unit pair 0.370 V, cascode 0.320 V, ib_n 9.48, ib_cm 9.48, ib_p 9.38, ib_pc 9.38 uA, active 161.2 uA, sleep 0.05 nA, vbp settled 0.83 us, Iu settled 1.09 us |
| bias_tb, ss_hot_high_rc, schematic | vbp 0.716 V, vbpc 0.561 V, vcm 0.696 V (0.4299 vdd), Iu 96.5 nA, unit pair 0.499 V, cascode 0.194 V, ib_n 9.93, ib_cm 9.93, ib_p 9.78, ib_pc 9.78 uA, active 163.9 uA, sleep 0.75 nA, vbp settled 0.91 us, Iu settled 2.75 us |
| bias_tb, ss_hot_low_rc, schematic | vbp 0.716 V, vbpc 0.561 V, vcm 0.696 V (0.4294 vdd), Iu 96.5 nA, unit pair 0.499 V, cascode 0.194 V, ib_n 9.93, ib_cm 9.93, ib_p 9.78, ib_pc 9.78 uA, active 165.1 uA, sleep 0.75 nA, vbp settled 0.91 us, Iu settled 2.75 us |
| bias_tb, ff_hot_lv_high_rc, schematic | vbp 0.857 V, vbpc 0.685 V, vcm 0.697 V (0.4301 vdd), Iu 103.7 nA, unit pair 0.539 V, cascode 0.158 V, ib_n 10.01, ib_cm 10.01, ib_p 9.85, ib_pc 9.85 uA, active 166.1 uA, sleep 1.15 nA, vbp settled 0.85 us, Iu settled 2.78 us |
| bias_tb, ff_hot_lv_low_rc, schematic | vbp 0.857 V, vbpc 0.685 V, vcm 0.696 V (0.4297 vdd), Iu 103.7 nA, unit pair 0.539 V, cascode 0.158 V, ib_n 10.01, ib_cm 10.01, ib_p 9.85, ib_pc 9.85 uA, active 167.2 uA, sleep 1.15 nA, vbp settled 0.85 us, Iu settled 2.78 us |
| bias_tb, ff_cold_low_rc, schematic | vbp 1.080 V, vbpc 0.944 V, vcm 0.852 V (0.4302 vdd), Iu 103.4 nA, unit pair 0.423 V, cascode 0.632 V, ib_n 10.12, ib_cm 10.12, ib_p 9.97, ib_pc 9.97 uA, active 171.7 uA, sleep 0.07 nA, vbp settled 0.73 us, Iu settled 1.03 us |
| bias_tb, ff_cold_high_rc, schematic | vbp 1.080 V, vbpc 0.944 V, vcm 0.852 V (0.4305 vdd), Iu 103.4 nA, unit pair 0.423 V, cascode 0.632 V, ib_n 10.12, ib_cm 10.12, ib_p 9.97, ib_pc 9.97 uA, active 170.2 uA, sleep 0.07 nA, vbp settled 0.73 us, Iu settled 1.03 us |
| driver_tb, ss_cold_low_rc, schematic | sleep 0.07 nA (code high 0.07, floating 0.07), slowest edge code to sela 14.0 ns, code to selb 10.1 ns, wake 8.5 ns, levels pass |
| driver_tb, ss_hot_high_rc, schematic | sleep 0.25 nA (code high 0.24, floating 0.25), slowest edge code to sela 11.5 ns, code to selb 8.2 ns, wake 9.8 ns, levels pass |
| driver_tb, ss_hot_low_rc, schematic | sleep 0.25 nA (code high 0.24, floating 0.25), slowest edge code to sela 11.5 ns, code to selb 8.2 ns, wake 9.8 ns, levels pass |
| driver_tb, ff_hot_lv_high_rc, schematic | sleep 0.38 nA (code high 0.37, floating 0.38), slowest edge code to sela 9.7 ns, code to selb 6.9 ns, wake 8.2 ns, levels pass |
| driver_tb, ff_hot_lv_low_rc, schematic | sleep 0.38 nA (code high 0.37, floating 0.38), slowest edge code to sela 9.7 ns, code to selb 6.9 ns, wake 8.2 ns, levels pass |
| driver_tb, ff_cold_low_rc, schematic | sleep 0.10 nA (code high 0.09, floating 0.09), slowest edge code to sela 6.1 ns, code to selb 4.4 ns, wake 4.5 ns, levels pass |
| driver_tb, ff_cold_high_rc, schematic | sleep 0.10 nA (code high 0.09, floating 0.09), slowest edge code to sela 6.1 ns, code to selb 4.4 ns, wake 4.5 ns, levels pass |
| header_clamp_tb, ss_cold_low_rc, schematic | header drop 32.4 mV, header leakage 0.005 nA, clamp hold 22.3 mV, clamp leakage 0.002 nA |
| header_clamp_tb, ss_hot_high_rc, schematic | header drop 33.5 mV, header leakage 0.159 nA, clamp hold 41.5 mV, clamp leakage 0.051 nA |
| header_clamp_tb, ss_hot_low_rc, schematic | header drop 33.5 mV, header leakage 0.159 nA, clamp hold 41.5 mV, clamp leakage 0.051 nA |
| header_clamp_tb, ff_hot_lv_high_rc, schematic | header drop 30.8 mV, header leakage 0.159 nA, clamp hold 37.2 mV, clamp leakage 0.089 nA |
| header_clamp_tb, ff_hot_lv_low_rc, schematic | header drop 30.8 mV, header leakage 0.159 nA, clamp hold 37.2 mV, clamp leakage 0.089 nA |
| header_clamp_tb, ff_cold_low_rc, schematic | header drop 18.5 mV, header leakage 0.039 nA, clamp hold 16.7 mV, clamp leakage 0.002 nA |
| header_clamp_tb, ff_cold_high_rc, schematic | header drop 18.5 mV, header leakage 0.039 nA, clamp hold 16.7 mV, clamp leakage 0.002 nA |
| ota_start_tb, ss_cold_low_rc, schematic | settled within 1 mV at 1.32, 0.64, 1.32 us (codes 0, 128, 255), code 255 output 212.3 mV, common 0.701 V against vcm 0.697 V |
| ota_start_tb, ss_hot_high_rc, schematic | settled within 1 mV at 1.34, 0.60, 1.34 us (codes 0, 128, 255), code 255 output 309.6 mV, common 0.680 V against vcm 0.697 V |
| ota_start_tb, ss_hot_low_rc, schematic | settled within 1 mV at 1.32, 0.59, 1.32 us (codes 0, 128, 255), code 255 output 225.2 mV, common 0.681 V against vcm 0.697 V |
| ota_start_tb, ff_hot_lv_high_rc, schematic | settled within 1 mV at 1.34, 0.55, 1.34 us (codes 0, 128, 255), code 255 output 312.4 mV, common 0.676 V against vcm 0.697 V |
| ota_start_tb, ff_hot_lv_low_rc, schematic | settled within 1 mV at 1.32, 0.53, 1.32 us (codes 0, 128, 255), code 255 output 227.3 mV, common 0.677 V against vcm 0.697 V |
| ota_start_tb, ff_cold_low_rc, schematic | settled within 1 mV at 1.32, 0.60, 1.32 us (codes 0, 128, 255), code 255 output 215.3 mV, common 0.840 V against vcm 0.851 V |
| ota_start_tb, ff_cold_high_rc, schematic | settled within 1 mV at 1.34, 0.60, 1.34 us (codes 0, 128, 255), code 255 output 294.3 mV, common 0.840 V against vcm 0.851 V |
| ota_tb, ss_cold_low_rc, schematic | vdda 1.37 V, outputs 0.595 to 0.807 V (need above 0.30, below 0.92), common-mode error 4.1 mV, input pair room 169 mV, fold gate 522 mV, PMOS cascode gate 368 mV, smallest branch 26.4 uA, Vdsat margin of fold 65, load 147, CMFB tail 84 mV, phase margin differential 70.4 deg, common mode 68.9 deg, span 424.2 mV (gain error -9.2 %) |
| ota_tb, ss_hot_high_rc, schematic | vdda 1.37 V, outputs 0.526 to 0.835 V (need above 0.30, below 0.92), common-mode error 16.2 mV, input pair room 226 mV, fold gate 746 mV, PMOS cascode gate 494 mV, smallest branch 25.2 uA, Vdsat margin of fold 97, load 197, CMFB tail 124 mV, phase margin differential 75.1 deg, common mode 69.1 deg, span 618.8 mV (gain error -7.9 %) |
| ota_tb, ss_hot_low_rc, schematic | vdda 1.37 V, outputs 0.569 to 0.794 V (need above 0.30, below 0.92), common-mode error 15.1 mV, input pair room 191 mV, fold gate 746 mV, PMOS cascode gate 494 mV, smallest branch 25.7 uA, Vdsat margin of fold 100, load 199, CMFB tail 125 mV, phase margin differential 68.9 deg, common mode 64.4 deg, span 450.2 mV (gain error -10.5 %) |
| ota_tb, ff_hot_lv_high_rc, schematic | vdda 1.37 V, outputs 0.520 to 0.832 V (need above 0.30, below 0.92), common-mode error 20.3 mV, input pair room 260 mV, fold gate 900 mV, PMOS cascode gate 673 mV, smallest branch 25.6 uA, Vdsat margin of fold 77, load 135, CMFB tail 160 mV, phase margin differential 75.4 deg, common mode 67.5 deg, span 624.1 mV (gain error -7.8 %) |
| ota_tb, ff_hot_lv_low_rc, schematic | vdda 1.37 V, outputs 0.564 to 0.791 V (need above 0.30, below 0.92), common-mode error 19.2 mV, input pair room 225 mV, fold gate 900 mV, PMOS cascode gate 673 mV, smallest branch 26.1 uA, Vdsat margin of fold 80, load 136, CMFB tail 161 mV, phase margin differential 69.3 deg, common mode 62.7 deg, span 454.2 mV (gain error -10.4 %) |
| ota_tb, ff_cold_low_rc, schematic | vdda 1.73 V, outputs 0.733 to 0.948 V (need above 0.30, below 1.28), common-mode error 11.0 mV, input pair room 325 mV, fold gate 1034 mV, PMOS cascode gate 902 mV, smallest branch 26.9 uA, Vdsat margin of fold 58, load 115, CMFB tail 248 mV, phase margin differential 71.0 deg, common mode 60.5 deg, span 430.3 mV (gain error -8.6 %) |
| ota_tb, ff_cold_high_rc, schematic | vdda 1.73 V, outputs 0.692 to 0.987 V (need above 0.30, below 1.28), common-mode error 11.9 mV, input pair room 358 mV, fold gate 1034 mV, PMOS cascode gate 902 mV, smallest branch 26.4 uA, Vdsat margin of fold 57, load 115, CMFB tail 247 mV, phase margin differential 76.9 deg, common mode 65.2 deg, span 588.2 mV (gain error -6.4 %) |

Every block works at every crossing. The resistor and capacitor corners move only the OTA, its
feedback pair and the vcm divider, so the array, bias, driver, header and clamp figures repeat for
the two variants of a crossing.

The unit cascode was the weakest point. With the summing node held at 0.92 V, bias_tb gave it
0.133 V at ff, 1.62 V and 105 C and 0.167 V at ss, 1.62 V and 105 C, under the plan's 0.15 V, while
the unit pair kept 0.526 to 0.563 V. The pair's Vdsat grows with temperature, and at 1.62 V the
vbpc diode handed all of the spare room to the pair. The vbpc diode is now W 4.5 instead of W 4,
which moves about 25 mV from the pair to the cascode at every corner (bias_tb, schematic).

| Figure (bias_tb, schematic) | W 4 | W 4.5 |
|---|---|---|
| unit cascode at ff_hot_lv_high_rc and ff_hot_lv_low_rc | 0.133 V | 0.158 V |
| unit cascode at ss_hot_high_rc and ss_hot_low_rc | 0.167 V | 0.194 V |
| unit pair at ss_cold and ss_cold_low_rc | 0.392 V | 0.370 V |
| unit pair at tt | 0.486 V | 0.461 V |
| unit pair at ff_hot | 0.580 V | 0.552 V |
| Iu at tt, ss_cold, ff_hot | 99.8, 92.3, 106.6 nA | 99.6, 92.1, 106.4 nA |

The pair's 0.45 V in the plan is a budget, not its need. An op-only copy of bias_tb (not committed,
summing node at 0.92 V, schematic) reads Vdsat at all ten corners. With W 4 the cascode was only
2 mV above its Vdsat at ff_hot_lv_high_rc. With W 4.5 the cascode stays at least 29 mV above its
Vdsat, and the lower device of the pair at least 47 mV (64 mV at ss_cold, where the pair reads
0.370 V). In the channel the summing node at that crossing is near 0.89 V rather than 0.92 V
(ota_tb, ff_hot_lv_high_rc, schematic), so the cascode has about 30 mV more than the bench shows.
The channel's typical span moved from 509.3 to 508.3 mV with the change, inside 499.8 to
520.2 mV, with DNL within 0.003 LSB and INL within 0.072 LSB (linearity, tt, nominal, schematics
of commit a989a78 with the W 4.5 diode). The same sweep at ss_hot_high_rc (linearity, ss_cold at
temp 105) leaves 731.5 mV of array headroom, so the summing node reaches 0.889 V, with DNL within
0.003 LSB and INL within 0.068 LSB. At ff_hot_lv_low_rc (linearity, ff_hot at vdd 1.62) the
headroom is 757.8 mV, DNL within 0.005 LSB and INL within 0.105 LSB.

The other figures that come closest to their needs are these.

- The array's sleep leakage at 105 C on ff is 18.4 nA at 1.62 V and 18.6 nA at 1.98 V, close to its
  20 nA share (array_tb, ff_hot_lv_high_rc and ff_hot, schematic). This is a property of ff at
  105 C, not of the crossing.
- The clamp holds its outputs at 41.5 mV at ss, 1.62 V and 105 C, against 50 mV
  (header_clamp_tb, ss_hot_high_rc, schematic).
- The common-mode phase margin of the OTA block bench is lowest at ff_cold_low_rc, 60.5 degrees
  (ota_tb, schematic). The channel's loop bench gives 69.5 degrees there (loop, ff_hot at
  temp -40), 68.2 degrees at ff_hot_lv_low_rc (loop, ff_hot at vdd 1.62) and 77.2 degrees at
  ss_hot_high_rc (loop, ss_cold at temp 105), each nominal on the schematics of commit a989a78
  with the W 4.5 diode, so the channel keeps more margin than the block bench shows.
- At 105 C, bias_tb reads Iu settled after 2.75 to 4.57 us, but its vbp settles in 0.80 to 0.91 us.
  The unit current is within 0.05 % of its final value from 2 us after bias_en rises, and the late
  figure comes from single-point spikes of 0.1 to 0.26 % in the probe current (a copy of bias_tb
  that reads the error window, ff_hot, ss_hot_high_rc and ff_hot_lv_high_rc, schematic, not
  committed), so it does not measure settling. The wake bench remains the check on wake time.

Two bench faults showed up on the way. array_tb reached a false operating point at tt and at every
105 C corner, with vbp near -25 kV and 26 nA units, which its bit-weight check passed, so its
replica now starts from a nodeset and the bench checks the unit current. ota_tb shared one pair of
reference diodes among its four loop copies, which coupled the differential probes into the
common-mode copies and gave up to 7 degrees between codes 0 and 255. Each copy now has its own
diodes, and the common-mode margin at ff_hot rose from 54.2 to 57.6 degrees with every DC figure
unchanged (ota_tb, ff_hot, schematic, thresh_cmfb of commit a989a78).

## Sequencer

thresh_seq has 12 flip-flops (two for the sleep synchroniser, seven for the count, three for
bias_en, clamp and ready) and one latch, the clock gate's, which the flow maps to dlxtn_1. Every
flip-flop runs on the gated clock. Sleep and reset set the synchroniser's first stage at once
through its asynchronous set, ready is masked by that stage, and clamp and bias_en follow on the
second clock edge. The gated clock stops once the sequencer is asleep with every register at its
reset value, and once ready is raised. Setting the first stage, or letting it go when sleep or
reset falls, starts it again without waiting for an edge. Reset has no synchroniser of its own,
so the flow declares rst_n and sleep false paths.

Failures met in its flow (`make flow`, flow/run_flow.py):

| Symptom | Cause | Fix |
|---|---|---|
| Magic found 10 licon.8a errors in the final GDS | the resizer placed clkdlybuf4s15_1 as port buffers, a cell that breaks licon.8a in its own layout; Magic on every cell of the platform GDS alone found the same in clkdlybuf4s18_1, buf_16 and a2111oi_0 | the four cells are in DONT_USE_CELLS |
| 26.8 uA of clock current on vccd asleep (tt_025C_1v80, 50 MHz) | the stock clock tree put nine clkbuf_8 and a dummy load on the always-running branch to match the gate's delay, for three sinks | a short buffer list, no insertion delay, no dummy load and one sink cluster: 7.26 uA; hold repair covers the skew |
| Icarus's `$isunknown` returned 1 for known outputs | a fault of Icarus 13 on both wires and logic | the reset test counts x and z bits with `$countbits` |

### Sleep pulses and the stopped clock

In release 0.3 ready was masked by the raw sleep input only, and the synchroniser ran on the
free clock. A sleep pulse that the synchroniser caught could end before the state machine acted,
so ready rose again and showed a settled threshold for up to two cycles while the channel was
being powered down (release 0.3 review, D5). The synchroniser and its clock also drew 7.26 uA on
vccd asleep (D2).

The first stage now holds the mask. It stays set until ready_held has been cleared on a full
edge, one edge after ready_held falls, so the mask never lets go on the edge that clears
ready_held and ready stays low from the pulse until the re-wake completes. Because sleep sets the
stage directly, every pulse wider than the set pin's minimum width (0.39 ns for dfstp_1 at
ss_n40C_1v60 in the kit's Liberty) is caught and gives a full sleep and re-wake. The sequencer
bench's narrowest pulse is 2 ns, and narrower pulses were not simulated.

| Sleep pulse | Re-wake counted from | ready, edges after sleep falls |
|---|---|---|
| ends after the first edge that follows its rise | sleep falling | 90 |
| while ready, ends before the first edge that follows its rise | that edge | 91 |
| before ready, any width | sleep falling | 90 |

The enable of the clock gate changes asynchronously when the first stage is set or let go, so
the gate's latch can be caught at a rising edge and give a short or late gated edge. In both
states every flip-flop but the two synchroniser stages and ready_held already holds its next
value. The synchroniser has a cycle to settle, and ready_held is masked by the first stage until
a full edge has cleared it. Reset release is the same case. Only the clock gate's latch and its
AND see clk, so the flow builds its tree on the gated clock alone and leaves clk without buffers.

| Figure | Release 0.3 (commit 3350f0b) | Now (commit b62dc3d) |
|---|---|---|
| leakage on vccd, ff_100C_1v95, asleep | 424.61 nA (827.99 nW) | 442.49 nA (862.85 nW) |
| clock current awake, tt_025C_1v80, 50 MHz | 39.17 uA | 35.18 uA |
| clock current asleep, tt_025C_1v80, 50 MHz | 7.26 uA | 0.774 uA |
| worst setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 5.380 ns | 5.021 ns |
| worst hold slack, the same corners | 0.191 ns | 0.179 ns |
| routing and DRC violations | 0 | 0 |

Both columns are `signoff sim signoff/bei_thresh.toml seq_flow` runs on the named commits. Of the
1.39 uW left asleep, 1.36 uW is the latch's internal power with its gate on clk (OpenSTA per
instance, the same run). The awake figure falls with the three buffers that clk no longer
drives, and the leakage rises by 4 %.

On commit ed2efc0 the sequencer bench has 0 failures in 7347 checks with ready_cycles 91 (the
second row above), and the reset test has 0 unknown outputs and no gated edge at rest (`signoff
sim` of seq and seq_reset). The design of commit 3350f0b fails the same bench with 538 failures
(tb/seq_bench.py in a scratch copy, not committed): after the 2 ns pulse ready is high again at
10594 ns, and ready rises 24 times against the 13 wakes that reach ready. The wake bench gives the same figures as before, since bias_en, the clamp release and
ready keep their edges (wake, signoff sim at tt and ff_hot on the design of commit b62dc3d).

| Corner | settle (us) | ready (us) | slack (us) | ready cycles |
|---|---|---|---|---|
| tt | 1.1622 | 1.7984 | 0.6361 | 90 |
| ff_hot | 1.2621 | 1.7984 | 0.5363 | 90 |

ready comes at least 89 periods after sleep falls, so it follows the slowest settle (1.262 us,
ff_hot) for clocks up to 70.5 MHz. That settle was measured at 50 MHz, and a faster clock also
releases the clamp earlier. The stretch attempt that released it at edge 26 at 50 MHz (about
where edge 40 falls at 70 MHz) settled at 1.278 us at ff_hot, which would give 69.7 MHz. At the
other end, 90 periods (91 after a short pulse while ready) must fit in the 2 us of wake_ready,
so the clock must be at least 45.0 MHz (45.5 MHz). No wake run was made at another clock.

Failures met in this change:

| Symptom | Cause | Fix |
|---|---|---|
| 4.16 uA asleep once the synchroniser ran on the gated clock (seq_flow) | the tree builder put three clkbuf_2 on clk for its two sinks, the gate's latch and AND, and they switch asleep (6.1 of the 7.5 uW) | CTS_ARGS names gated_clk as the only clock root: 0.774 uA |
| The sequencer bench saw ready high 2 ns after three pulses that start 3 ns after an edge | the check 5 ns after that edge came 2 ns after the step, inside the bridges' 2.3 ns delay | an edge's check less than 5 ns after a step is left out, and the step's own check 5 ns after it stands |
| The planted ready-early fault stopped the bench with no ready count | the bench dropped a wake whose ready rose off its edge | a rise off its edge is a failure and still gives its cycle count |
| ngspice warned of non-increasing PWL points on sleep | step times past 10 us were written with five digits, which dropped the 0.3 ns edges | seven digits (commit ed2efc0) |

## Wake with the sequencer acting

The wake bench now runs thresh_seq in Verilator through d_cosim on a 50 MHz clock with 300 ps
edges through 1 kOhm, and kit sky130_fd_sc_hd__buf_2 cells on vccd drive bias_en, clamp and ready.
Sleep falls 2 ns after a rising edge, the phase at which ready comes latest. bias_en rises
58.5 ns after sleep falls, the clamp is released at 798.4 ns and ready rises at 1798.4 ns, at clock
edges 3, 40 and 90 (wake, tt, nominal, extracted array).

| Corner | settle (us) | ready (us) | slack (us) | ready cycles |
|---|---|---|---|---|
| tt | 1.1622 | 1.7984 | 0.6361 | 90 |
| ss_cold | 1.1264 | 1.7984 | 0.6720 | 90 |
| ss_cold at 105 C | 1.0324 | 1.7984 | 0.7660 | 90 |
| ff_hot | 1.2621 | 1.7984 | 0.5363 | 90 |

These are `signoff sim` runs of the wake bench at each corner, nominal, extracted array. The
slowest settling is at ff_hot, where leakage at 105 C slows vbp's tail, so N_READY stays at 88
(ready at edge 90): 26 cycles (0.54 us) after the slowest settle, and 10 cycles inside both the
100-cycle and the 2 us limits. This margin was not checked over mismatch samples.

| Symptom | Cause | Fix |
|---|---|---|
| A wake run took about 4 times the CPU of the bench with stand-in pulses | ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is present, and the clock edges add breakpoints | the deck sets xtrtol=7: 229 s against 305 s at tt, settle_us moved by 0.1 ns |
| clamp read low for the first 10 ns | the two-state logic sees no falling edge of a reset held from time zero, so the reset acts at the first clock edge | harmless, because the bias is off then; the deck says so |

### Stretch row wake_fast (at most 1.0 us)

Attempts, in scratch copies of the sequencer build and of thresh_bias (settle_us, wake bench,
nominal, extracted array; a dash was not run):

| Attempt | tt | ss_cold | ss_cold 105 C | ff_hot |
|---|---|---|---|---|
| design as committed, N_CLAMP 38 | 1.1622 | 1.1264 | 1.0324 | 1.2621 |
| 1. clamp released earlier, N_CLAMP 24 | 1.1522 | 1.0477 | - | 1.2777 |
| 2. vbp boost x2 while clamped, NMOS drain switch, N_CLAMP 38 | 1.2242 | 1.1564 | - | 1.3090 |
| 2a. the same with a PMOS drain switch | - | - | - | 1.1477 |
| 3. boost x2 (PMOS switch) and N_CLAMP 30 | 1.0143 | 0.9578 | 1.0404 | 0.9041 |
| 3a. the same, N_CLAMP 29 | 0.9742 | 0.9204 | - | 1.0990 |
| 3b. the same, N_CLAMP 28 | 0.9262 | 0.8844 | - | 1.1177 |
| 3c. the same, N_CLAMP 27 | 0.8522 | 0.8524 | 0.9086 | 1.1301 |
| 3d. boost x3, N_CLAMP 27 | - | - | - | 1.0761 |

The boost is a second vbp diode (W 21) on a PMOS drain switch with 24 more 5 uA sinks, gated by
clamp, so vbp settles to the same level twice as fast. After the clamp lets go, the loop needs
0.35 to 0.4 us to come within 1 mV, and the output follows vbp's tail at about 3.6 mV of output
per mV of vbp with a time constant near 0.15 us. An earlier release at ff_hot meets vbp still
moving, and switching the boost off kicks vbp by 3 to 4 mV, so no setting met 1.0 us at every
corner: the best, attempt 3, gives 1.014 us at tt and 1.040 us at its worst case, ss_cold at
105 C, and lies just inside 1 mV at ff_hot. Attempt 2's
NMOS drain switch had little overdrive at vbp near 1.2 V, so vbp sat 13 to 16 mV low during the
boost. The idle boost devices also moved the final threshold at ff_hot by -0.21 mV (x2) and
-0.41 mV (x3) through leakage at 105 C. None went into the design, which keeps the row unmet at
1.262 us (ff_hot). A faster vbp and vbpc line, or a gentler release of the loop, is the next lever.

## Model bench

| Symptom | Cause | Fix |
|---|---|---|
| With the planted bit-3 fault, the group-current bench exited 1 ("group currents far from binary weights"), which is a crash, not a catch (model_groups, tt, extracted array from the faulted map) | the fit refused any group more than 25 % from its binary weight, a guard meant for steps that had not converged | the guard is removed, so a wiring fault shows as DNL (-2 to +1 LSB); a step settled only by ngspice's transient operating point is refused from the log instead |
| A group-only deck that found its own operating point took 18 CPU s, and all 9 steps fell back to gmin stepping (model_groups, tt, extracted array, not committed) | under the HSPICE compatibility that signoff's init selects, each DC point restarts from junction initialisation when no nodeset steers it | nodesets and held values come from the linearity bench's operating point: no fallback, 6 CPU s |
| A block deck with the feedback pair instanced before the core gave other mismatch draws, and code 128 moved from 0.208 to 1.905 mV (model, ss_cold sample 1, extracted array, not committed) | sky130's mismatch draws follow the order in which devices are expanded | the block deck keeps the channel's own instance order; the bench compares its code-128 threshold with the channel sweep's on every run (same_sample_uv) |
| The model alone wakes 0.28 to 0.39 us sooner than the transistors (model_settle_us, model bench, tt and ff_hot nominal, against the wake rows) | its first-order settling leaves out the overshoot when the clamp lets go and vbp's slow large-signal tail | the model bench prints the gap as wake_error_us; the model's release terms, fitted on a transistor wake at code 0, bring it to +0.016, +0.025 and -0.030 us at tt, ss_cold and ff_hot (model_wake, nominal, extracted array, the .ci/run of commit f4fffe2); the wake rows stay on the transistors (Wake of the model) |

## Threshold under code and supply steps

Two benches hold the awake channel still while its inputs move, both on the whole channel with
the extracted array, the reference on, 2 pF per output and the code pins through 1 kOhm with
1 ns edges. code_step steps 127, 128, 127, 63, 64, 63, 0, 255, 0, holding each code 500 ns
(1 us after the full-scale steps), and judges the six steps of the three pairs. supply_step drops
vdd by 100 mV in 2 ns and restores it at codes 0, 127 and 255. Each post script reads the code
from the bench's own code sources, so a deck that drives another sequence fails.

Release 0.3 as landed (code_step and supply_step, tt, nominal, extracted array of that release):

| Event | Excursion from final (mV) | Within 1 mV after (ns) |
|---|---|---|
| code 127 to 128 | 435.0 | 143.3 |
| code 128 to 127 | 446.8 | 141.5 |
| code 63 to 64 | 214.9 | 106.4 |
| code 64 to 63 | 212.5 | 144.6 |
| code 0 to 255 | 868.0 | 531.9 |
| code 255 to 0 | 855.2 | 473.8 |
| vdd falls, code 0 | 25.2 | 110.1 |
| vdd recovers, code 0 | 26.6 | 107.0 |
| vdd falls, code 127 | 32.9 | 70.0 |
| vdd recovers, code 127 | 34.1 | 68.5 |
| vdd falls, code 255 | 29.0 | 104.4 |
| vdd recovers, code 255 | 30.5 | 102.1 |

The threshold also shifts by -2.83 mV (code 255) to +2.73 mV (code 0) once settled at the lower
supply, so 100 mV of droop shrinks the span by about 5.6 mV.

| Symptom | Cause | Fix |
|---|---|---|
| A first code_step run at 0.5 ns steps took 357 CPU s for 4.3 us (tt) | the deck's 0.5 ns print step is also ngspice's largest time step | 2 ns, as the wake bench uses: 114 CPU s for 5.3 us, and every figure within 0.5 % of the 0.5 ns run |
| The post script refused the window after 0 to 255 and the one after 127 to 255 in supply_step (still moving 0.33 and 0.29 mV in the last 50 ns) | a full-scale step leaves a tail of several mV that lasts past 500 ns | the full-scale holds and the set-up holds before supply edges are 1 us |

### Code step at mid-scale: where the charge comes from

At a mid-scale step every unit changes side. The 128 units of bit 7 move one way and the 127
units of bits 0 to 6 move the other, so the charge that a switching unit carries cancels across
the array only as far as the bits carry it alike. What remains sets the threshold's excursion in
code_step. The figures below come from one run, a copy of the code_step deck of
`signoff sim signoff/bei_thresh.toml code_step --corner tt`, with extra nodes saved, tt, nominal,
extracted array, run outside the repository. The copy keeps the bench's 2 ns step, stops at
1.3 us after the steps 127 to 128 and back, and gives the bench run's threshold at every point.
It also saves the summing nodes, all select lines, the OTA's internal nodes, vbp, vbpc, and the
steering nodes and switch currents of one bit-7 unit (xr06c07) and of the bit-0 unit (xr07c07).
Times are given from the mid-point of the code source's 1 ns ramp. Note that ngspice reports a
switch's drain current as a magnitude, so you must sign it by the steering node's voltage against
the summing node's.

| Figure | 127 to 128 | 128 to 127 |
|---|---|---|
| Largest threshold error from final (mV) | -11.7 at 0.55 ns | +8.0 at 15.7 ns |
| Back within 1 mV of final (ns) | 1.2 | 53.3 |
| Falling select line of bit 0, of bit 7 (ns) | 0.44, 0.45 | 0.41, 0.49 |
| Rising select line of bit 0, of bit 7 (ns) | 0.85, 1.12 | 0.83, 1.09 |
| Lowest point of a line before it rises (V) | -0.80 (selb7) | -0.81 (selb5) |
| suma minus sumb at its peak (mV) | +24.4 | +13.6 |
| Differential charge at its peak (fC) | 130 | 78 |
| suma minus sumb once the lines settle (mV) | -0.05 | +3.36 |
| Differential charge once the lines settle (fC) | -0.4 | +23.2 |
| Charge drained through Rf (fC) | -1.6 | +23.3 |
| Share of the probed units, bits 1 to 6 taken as bit 0 (fC) | -1.0 | +7.4 |
| vbpc at the edge, and 10 ns later (mV) | -156, +18.4 | -143, -15.8 |

The differential charge is suma's charge less sumb's, counted with 4.65 pF on each summing node.
That value is fitted as the one that holds the charge constant once every select line is within
50 mV of its rail, 1.6 ns after the code edge in both steps. The run's own extraction of the array
gives about 2.4 pF of it (1.0 pF to other nets and 0.71 pF to the other summing node, counted
twice), and the rest is the OTA's input pair and the switches on each node.

In both steps each bit's falling line crosses mid-supply 0.41 to 0.49 ns after the code edge and
its partner rises at 0.83 to 1.14 ns, with bit 7's rising line 0.26 ns behind bit 0's. The
summing nodes drop together by 53 to 57 mV, and vbpc is pulled down by 143 to 156 mV, mostly by
bit 7's lines.

The spike at 127 to 128 (-10.7 mV absolute) is charge that the edge puts on the summing nodes
before the OTA can answer. A line that is still low is dragged below vss while its partner falls.
selb7 reaches -0.80 V before it rises, and the lower bits' sela lines no lower than -0.30 V. With
1.48 fF of gate on each switch that is on, this is 151 fC on the sumb side against 42 fC on the
suma side, 109 fC apart, close to the 130 fC peak of differential charge. sumb falls 24.4 mV below
suma, and Cf passes 42 % of that to the outputs (1.47 pF against 2.03 pF of load), which predicts
-10.3 mV against the -9.7 mV that the threshold moved at that instant. The charge goes back as
the late lines rise, and at most 1.6 fC is left. At 128 to 127 the same kick is smaller, because
selb5 and selb6 (-0.81 and -0.69 V) on the sumb side are partly offset by sela7 (-0.27 V) on suma.

The bump at 128 to 127 is charge that the steering nodes carry across during the overlap and
keep. While the early line falls, a unit's steering node is pulled down (92 to 153 mV in the
probed units), and the old switch, still fully on, refills it from the old summing node. When the
late line rises, the steering node is pushed 87 to 107 mV above both summing nodes and empties
into both, then into the new one alone once the old switch is off. Each probed unit leaves its old
node 0.11 to 0.15 fC down. Against an instant swap of its 99 nA at 0.7 ns, the new node ends ahead
of the old one by 0.392 fC (bit 7) and 0.402 fC (bit 0) at 127 to 128, and by 0.387 and 0.448 fC
at 128 to 127. If bits 1 to 6 carried what the bit-0 unit carries, the array would net -1.0 and
+7.4 fC, against the -1.6 and +23.3 fC that the loop drains through Rf (+24.7 fC from the feedback
resistor currents). The probed units therefore account for the step 127 to 128 and for a third of
the step 128 to 127. The other 16 fC, about 0.13 fC a unit, must come from units that were not
probed, because the switches are the only path besides Rf that conducts into the summing nodes.
This run cannot say which bits. The depth of a line's undershoot alone does not predict it,
because at 127 to 128 the bit-7 unit, whose late line went to -0.80 V, carried no more than the
bit-0 unit.

Once the lines settle, 15.6 fC of the 23.2 fC sits on the summing nodes as suma 3.36 mV above
sumb. The loop moves it into Cf within about 14 ns, and Rf drains Cf with RfCf of 16.2 ns
(Rf 10.99 kOhm in this run). The threshold therefore peaks at +7.0 mV absolute, 8.0 mV from final,
15.7 ns after the code edge and is back within 1 mV after 53.3 ns. It crosses its final value at
about 70 ns, undershoots it by 0.14 mV at 86 ns and is within 0.01 mV by 150 ns. The 1.1 mV quoted
for the undershoot is the threshold itself (-1.14 mV) against a final value of -1.00 mV.

The other suspected charges are balanced or too small.

| Candidate | Figure from this run | Why it does not make the bump |
|---|---|---|
| Select wiring into the summing nodes | +1.06 and -1.06 fC on suma minus sumb, from the extracted couplings and the lines' end states | set by the end states, and of the wrong sign at 128 to 127 |
| Switch gate feedthrough | gate charge 1.56 fC on, 0.67 fC off | set by the end states, and 128 and 127 units change state in opposite directions, which leaves at most one unit's 0.89 fC |
| vbpc and vbp | vbpc is +18.4 or -15.8 mV off after 10 ns and returns with a 75 ns time constant, and vbp moves 1.2 to 1.8 mV the other way | both couple equally to suma and sumb (13.13 and 13.12 fF, 176.45 and 176.20 fF) and move every unit's current alike, by about 0.3 %, which at mid-scale is a few microvolts of threshold |
| OTA folding nodes | fold_p minus fold_n moves up to 6.2 and 5.8 mV after the lines settle | alike in both steps, while only one step has a bump |

vbpc's offset comes from bit 7's lines, because selb7 couples 33.5 fF more to vbpc than sela7
does (226.2 against 192.7 fF), which leaves 58 fC on vbpc at each step. The undershoot at 86 ns
is over by 150 ns while vbpc is still 2.5 mV off, so it belongs to the loop and not to the bias
line.

This is expected behaviour of make-before-break steering and not a design fault. The glitch of
11.7 mV at tt is inside code_glitch's 20 mV, whose worst case is 12.6 mV at ss_cold, and 53 ns of
mid-scale settling is well inside code_settle's 200 ns, whose tt figure (151 ns) comes from the
full-scale step. The size of the bump depends on how alike the bits' select edges are, so if you
change thresh_driver, rerun code_step as well as the driver bench. Note also that a select line
that is still low goes as low as -0.81 V in these steps, which no row reports.

## Convergence guard

Commit 75da8b5 moved the benches to one ngspice runner, thresh/ngspice.py, and the refusal of a
run that reached an operating point only through the transient operating point was lost on the
way, because the runner's patterns look for "failed!" and a leading "error". ngspice writes
"Warning: source stepping failed" and "Note: Transient op started". The runner refuses both again,
and benches/array_dnl_post.py scans the array bench's run log with the same pattern, failing if the
log is missing. tests/test_ngspice.py feeds the runner typed logs of each kind and one real ngspice
log that holds the message. The model bench at tt and the sequencer bench passed with the guard in
place (`signoff sim`, model at tt and seq).

## Wake of the model

The model bench now runs a transistor wake of its own (bench model_wake, nominal) with the same
enable timing as the model's wake, bias_en at 58.5 ns and the clamp's release at 798.4 ns, and
prints wake_error_us, the model's settle time minus the transistors'. At tt it is -0.2835 us
(model 0.8852 us, transistors 1.1687 us, model_wake, tt, nominal, extracted array of release 0.3).

Saving more nodes of that transistor wake shows where the time goes. After the release the
threshold swings -314 mV, then +199 mV at 57 ns and -45 mV at 120 ns, and then sits +3.7 mV high
200 ns after the release, decaying with a time constant of about 72 ns. Over the same tail the
output common mode overshoots by +250 mV and decays with about 74 ns, the summing nodes' mean
follows it (+136 mV at 200 ns), and vbp is 1.1 mV high.

| Attempt | Change | wake_error_us at tt |
|---|---|---|
| as landed | first-order bias and loop | -0.2835 |
| 1 | output common mode settling with the CM loop's own pole (a current into the CMFB reference, .ac at code 128: 9.5 ns) and the input pair's gm following it (a DC sweep of the common mode at a full-scale current: -0.18 per volt) | -0.2835 |
| 2 | the steering nodes' displacement current, from a current into the CMFB reference at code 0 (.ac) | no figure: the block deck's operating point fell back to the transient op |
| 3 | the common mode's overshoot and the bias line's tail after the release, fitted on a transistor wake at code 0 | +0.0157 (ss_cold +0.0248, ff_hot -0.0304) |

Attempt 1 changed nothing. The small-signal CM pole is 9.5 ns, far from the 74 ns tail, and the
DC dependence of the threshold on the common mode is 0.0042 mV per mV, eight times too small to
give +3.7 mV from +110 mV of common mode. The tail is a large-signal recovery after the clamp lets
go. Two scratch runs of the same transistor wake (tt, nominal, not committed) tested paths for it:

| Scratch run | Threshold 200 ns after the release (mV) | settle (us) |
|---|---|---|
| as built | +3.62 | 1.1687 |
| 63 fF added to suma, so both summing nodes carry the same wiring capacitance | +4.15 | 1.1827 |
| vbp held at its final value from 8 ns before the release | +7.87 | 1.2387 |

So the summing nodes' wiring imbalance adds little, and vbp's own tail pulls the threshold the
other way by about 4 mV. What remains follows the common mode's recovery. A likely path, not
simulated on its own, is the units' steering nodes: at code 255 every switch a conducts, so the
steering nodes of all 255 units hang on suma and none on sumb, and a summing-node mean that falls
by about 1.8 mV/ns draws a differential displacement current through them. A model term for it
needs the common mode's large-signal recovery after the clamp, which no small-signal block run
gives.

Attempt 2 measured that path with a small-signal run: a current into the CMFB reference, .ac at
code 0, where every steering node hangs on sumb, reading the threshold per slope of the common
mode. It never gave a figure: the block deck's operating point at code 0 failed every gmin and
source step and fell back to the transient op, which the convergence guard refuses, and the run
was stopped after 30 CPU minutes. The same failure then showed at code 128 (next section).

Attempt 3 takes the release from a transistor wake of its own, at code 0 (the mirror of the row's
code 255, so the row compares the model with a wake it was not fitted on, though a symmetric one).
Three more transistor wakes (tt, nominal, code 0, 128 and 255, scratch, not committed) show the
shape: the output common mode is the same at every code, peaks +233 mV 124 ns after the release
and then falls as one exponential of 71 ns; the threshold follows it at codes 0 and 255 with
opposite signs and not at all at code 128. The model now carries the common mode's overshoot,
common_tail (r_rise - r_tail) of its final value, with the tail's time constant and the height
fitted from that wake, and the threshold grows by common_gain times the same share. A first cut
with these alone gave -0.0221 us at tt and -0.0624 us at ss_cold, but -0.2104 us at ff_hot, where
the threshold at code 0 keeps a second, slower tail of the opposite sign (+1.4 mV at 400 ns,
about 250 ns) once the common mode has settled. A bias term, bias_tail exp(-t / tau_bias_tail)
after the release, fitted on what is left of the threshold after the common mode's tail, closes
it (model_wake, nominal, extracted array of release 0.4, signoff sim of the three corners):

| Corner | common_gain | bias_tail, tau_bias_tail | model (us) | transistors (us) | wake_error_us |
|---|---|---|---|---|---|
| tt | 0.1539 | 0.2349, 71.0 ns | 1.1723 | 1.1567 | +0.0157 |
| ss_cold | 0.1123 | 0.0856, 119.5 ns | 1.2464 | 1.2216 | +0.0248 |
| ff_hot | 0.1652 | -0.0265, 248.3 ns | 1.2594 | 1.2898 | -0.0304 |

Two other fits of the bias term were tried and dropped. Repeated passes, each taking the other
term out first, ran away on the transistors' wakes (common_gain -0.63 at tt against a bias_tail of
2.1), because at tt what is left after the common mode's tail decays like the tail itself. One
joint fit of both terms over the whole span, with the bias tail held to at least twice the common
mode's, gave +0.0855, +0.1206 and -0.2463 us at tt, ss_cold and ff_hot. The fit kept is one pass
of each: the bias term's part in the first window is read as common_gain, which
tests/test_model_fit.py shows on a wake of the model's own shape.

What the row now shows: the model's wake at code 255 lands within 0.1 us of the transistors' at
each corner, with its release terms fitted on the same corner's wake at code 0. It does not show
a wake predicted from static or small-signal runs alone. The model's common mode peaks about
60 ns after the release with the transistors' height, where theirs peaks at 124 ns, since one
pole cannot rise as late as their slew; only the tail is fitted to match.

## Model block deck and KLU

On release 0.4's extracted array the model bench's block deck no longer converged: its operating
point at code 128, with the summing nodes on 1 mOhm links and 1 TOhm holds, failed dynamic gmin,
true gmin and source stepping and fell back to the transient op, with "singular matrix: check
node suma" on every step (model_wake, tt, nominal). The convergence guard refuses such a run, and
its transient op ran for more than 10 CPU minutes. Scratch runs of the same deck (op alone, tt):
without the two new MIM capacitors of thresh_bias, without the nodesets, or with 1 Ohm links, it
still failed; with the code from a plain source instead of the bench's behavioural step it
converged after dynamic gmin; with Sparse 1.3 in place of KLU it converged at once, and the whole
deck took 45 CPU s. Cause, as far as these runs show: KLU's factorisation of this deck's nearly
singular start, not the circuit. Fix: the block deck solves with Sparse 1.3; since the
linearity sweep moved to Sparse as well (Linearity sweep cost), it takes that bench's options
(benches/model.py, block_deck). KLU remains in the array bench (array_dnl) and the Verilog-A model's sweep.

## Supply step at full scale

With the summing nodes shielded, a 100 mV step of vdd at code 127 moves the threshold by about
1.1 mV, while codes 0 and 255 still move it by 8.8 mV (supply_step, tt, nominal, extracted array
of commit 963ef00). The two full-scale codes move in opposite directions, so the disturbance rides
on the array's whole differential current. Scratch runs of that deck (tt, not committed), each
with one node held by an ideal source or one capacitor added, gave these worst excursions:

| Scratch run | Worst excursion (mV) |
|---|---|
| as drawn | 8.83 |
| vbp held at vdd less its operating Vsg | 7.30 |
| vcm held at its operating value | 6.81 |
| vbp, vbpc and vcm all held | 7.18 |
| the same, and the wells of the cascodes and switches held at 1.8 V | 3.97 |
| 1 pF MIM from vcm to vss | 6.45 |
| 0.8 pF MIM from the source mirror's gate (pmirror) to vdd | 8.39 |
| 1.8 pF MIM from vbp to vdd, or from vbpc to vdd | 8.80 and 8.81 |

Once settled, 100 mV less supply shifts the threshold by +2.77 mV at code 0 and -2.77 mV at
code 255, which an excursion from the final value cannot avoid. Most of it is the vbp diode's
current: the diode's Vsg falls by 1.9 mV, because its NMOS sinks lose current with their drain
voltage, and 1.9 mV at a gm/ID of 4.8 is 0.9 % of the unit current. The dynamic part follows the
output common mode, which vcm takes down with the supply, and the n-well, which carries vdd to
every unit's steering node and cascode. At codes 0 and 255 all 255 steering nodes sit on one side,
so their displacement currents do not cancel.

Attempts on the supply_step row (at most 2 mV), at tt, nominal, extracted array:

| Attempt | Change | Worst excursion (mV) | Static shift (mV) |
|---|---|---|---|
| release 0.3 | | 34.08 | 2.73 |
| 1 | summing nodes shielded and balanced (commit 963ef00) | 8.83 | 2.77 |
| 2 | a 100 ns pole on vcm (1 pF MIM to vss) and pmirror decoupled to vdd (0.8 pF MIM), in thresh_bias | 5.86 | 2.77 |
| 3 | attempt 2 and a cascode on the vbp sinks, with its gate from a W 2 L 2 diode fed 5 uA from pmirror (scratch) | 5.18 | 1.99 |

Attempt 2 went into the design. It moved the wake at tt from 1.1622 to 1.1462 us, and at tt and
105 C from 1.0683 to 1.0978 us (wake, signoff sim at tt). Attempt 3 was not kept, because the
cascode takes the sinks' drains from 0.9 V to about 0.2 V, where they carry 26 % less than their
reference, so the span fell to 377.6 mV and the design would have to be centred again. Even then
the dynamic part would stay near 3 mV. A step of 2 mV or less at full scale needs the vbp diode's
current to hold within 0.3 % over the supply range and the steering nodes' displacement to cancel
between the two sides (for example a dummy steering node per unit, switched to the opposite side),
which is more than this release changes, so the row stays open with its best figure of 5.86 mV.

## Select driver timing

Each bit of thresh_driver drives its two select lines from one slice whose every width follows
a per-bit load parameter, so the slices of bits 0 to 7 see the same fan-out at every stage.
The code pin enters a NOR and a NAND gated with bias_en. The b request is inverted once and
the a request goes through a transmission gate, so sela and selb are both four stages from the
code pin. Each line has its own output PMOS and NMOS gates. The NMOS gate follows the request
at once, while the PMOS gate turns on only after a sense gate (a NAND with bias_en) has seen the
bit's other line fall low. A line therefore falls first and its partner rises after it, and both
steering switches conduct while the unit current moves across. In sleep the sense gates and the
NOR and NAND are forced by bias_en, so both lines are held high with no pulls, and a floating
code pin finds no path from vdd to vss. Since release 0.4's last change (Select driver at DC,
attempt 5) the sense reaches the PMOS gate through an inverter and a transmission gate that the
request opens, in place of a NAND of the request and the sense; the tables below are from the
NAND, and the figures of the new gate follow them.

The select lines load the driver through their coupling to each other as much as to ground. In
the thresh_array extraction at commit 3350f0b, sela7 carries 1,902 fF, of which 1,100 fF is to
sela5 and sela6, so bit 7's load seen by its driver runs from about 1.0 pF when its neighbours
switch the same way to about 3.2 pF in a carry from 127 to 128. The slices are therefore sized
for the mean and made strong enough that this spread costs a fraction of a nanosecond.

You can read the figures below from the driver bench of the channel configuration (the driver
on the extracted array, summing nodes and vbp and vbpc held at the channel's operating point)
and from benches/blocks/driver_tb.sp, whose loads are the same extraction lumped, with 30 % more
capacitance for the summing-node shielding that is being redrawn. The skew is the widest spread
of code-edge to mid-supply delay between bits, taken over the rising lines and over the falling
lines of each code step. The overlap is the margin between the highest crossing of a bit's two
lines and the gate voltage at which a replica switch, with its source on the summing node,
passes half a unit current.

On the extracted array (driver bench):

| Corner | Skew (ns) | Worst edge, 10 to 90 % (ns) | Highest crossing (V) | Overlap (mV) |
|---|---|---|---|---|
| tt, before | 43.1 | 42.3 | 1.37 | -967 |
| tt, after | 0.33 | 0.51 | 0.17 | 227 |
| ss_cold, after | 0.47 | 0.75 | 0.11 | 17 |
| ff_hot, after | 0.41 | 0.42 | 0.25 | 432 |

On the lumped loads with 30 % added (driver_tb):

| Corner | Skew (ns) | Worst fall, rise (ns) | Highest crossing (V) | Overlap (mV) |
|---|---|---|---|---|
| tt, before | 54.7 | 30.1, 53.9 | 1.21 | -806 |
| ss_cold, before | 95.0 | 26.1, 83.2 | 0.97 | -850 |
| ff_hot, before | 39.2 | 29.7, 41.8 | 1.42 | -735 |
| tt, after | 0.39 | 0.23, 0.66 | 0.18 | 217 |
| ss_cold, after | 0.58 | 0.26, 0.97 | 0.11 | 15 |
| ff_hot, after | 0.46 | 0.25, 0.54 | 0.27 | 416 |

The after rows are `signoff sim signoff/bei_thresh.toml driver` at each corner and `make blocks`.
The before rows are the same two decks with the driver of commit 3350f0b, run by hand in plain
ngspice (the extracted netlist from `signoff extract`, tt only) with 150 and 200 ns between code
steps, because its bit 7 took up to 99 ns to switch.

On all 16 lines together, falling and rising, the spread on the extracted array is 0.78 ns at
tt, 1.21 ns at ss_cold and 0.72 ns at ff_hot, because every rising line waits for its partner by
design. The overlap at ss_cold is small, because there the replica switch needs its gate below
0.12 V. The highest crossings come from the steps between codes 85 and 170, where a rising
neighbour's coupling lifts the tail of a falling line. If the redrawn shielding adds coupling
between select lines, rerun the driver bench first. With the shielded array (commit 963ef00)
the driver bench at ss_cold gives a skew of 0.460 ns and an overlap of 15.3 mV at a 0.05 ns
time step, 4.5 CPU minutes. It now runs at 0.1 ns, which gives 0.462 ns and 16.8 mV in 2 CPU
minutes (0.2 ns gave 17.8 mV, so the overlap's last millivolts follow the time step).

| Symptom | Cause | Fix |
|---|---|---|
| sela fell 3 to 5 ns late, and the a request stopped near 0.8 V (a two-line driver deck, tt, not committed) | the transmission gate's NMOS and PMOS had their gate and source pins swapped, so they acted as followers | pins in drain, gate, source, bulk order |
| Skew 1.21 ns and overlap -38 mV at ss_cold, 0.78 ns and +124 mV at tt (driver_tb, first sizing: output NMOS 8 and PMOS 16 um per pF) | bits 6 and 7 rose late in carries, where bits 5, 6 and 7 switch against each other | output PMOS 24 and NMOS 12 um per pF, bits 6 and 7 sized for 1.6 and 2.5 pF, bits 1 and 3 for 0.30 and 0.60 pF: skew 0.67 ns at ss_cold, but overlap still -43 mV (driver_tb) |
| The highest crossing stayed at 0.16 V at ss_cold in the steps between codes 85 and 170 (driver_tb) | a rising neighbour on the same side couples into the tail of a falling line, and the output NMOS could not hold it down | output NMOS 20 um per pF: skew 0.58 ns and overlap +15 mV at ss_cold (driver_tb) |
| The driver bench reported that its measures found nothing (signoff sim, tt) | the measure windows still started at the 200 ns spacing of the hand-run deck | windows at the bench's own 50 ns spacing |
| driver_tb took 4.6 minutes at tt | 2.3 us of transient, 200 ns a code step | 50 ns a code step: 1.5 minutes |

Asleep, every line is high, so only the output NMOS and the hvt pre-driver PMOS are off, and the
channel's sleep current at ff_hot rose from 20.4 to 41.0 nA against 200 nA (supply, ff_hot). The
active current at tt is 441.9 uA against 550 uA (supply, tt). Note that a low line leaves its
output PMOS off with the full supply across it, and a pfet_01v8 at L 0.15 leaks about 0.1 uA/um
at ff and 105 C. No row bounds the awake current at ff_hot, where the supply bench reads 475.2 uA
at code 255. The wake at tt still settles in 1.164 us against 2 us (wake, tt, sequencer acting).
The other corners of the supply and wake benches were not rerun.

## CI wall time of release 0.4

The .ci/run of commit f4fffe2 (fresh clone, empty HOME, 8 cores) passed every row but the two of
signoff/pending, and took 6,283 s of wall time and 47,287 CPU s, against the 30 minutes that CI is
held to and the 1,606 s and 14,320 CPU s of release 0.3's run. The CPU table it printed puts the
growth in two benches: linearity 35,275 CPU s (7,752 before) and model 8,798 CPU s (2,209
before), both made of 256-code DC sweeps of the channel; the new benches cost little (code_step
240, supply_step 189, driver 394, model_wake 350 CPU s). Not fixed: CI is over its limit.

What was read and run: the tt sweep of that run (linearity_sweep.log) started dynamic gmin
stepping at 177 of its 256 codes and took 453 CPU s. Scratch runs of the same deck over codes 0 to
63 (tt, one thread each, run side by side, not committed): with KLU 85 s and 18 gmin steps, with
Sparse 1.3 62 s and none. So part of the cost is KLU's convergence on the sweep after release 0.4's
circuit changes, the same failure as the model block deck's (Model block deck and KLU), and part
is a slower point on either solver (about 1 s a code, where release 0.3's linearity bench spent
about a fifth of this run's CPU on the same sweeps). A scratch worktree of commit ad8b758 with the linearity bench's
sweep on Sparse 1.3 (its OPTIONS without klu) ran `signoff sim signoff/bei_thresh.toml linearity
--corner tt` (not committed):

| Sweep at tt | KLU, the .ci/run of f4fffe2: CPU s, codes with gmin stepping | Sparse 1.3: CPU s, codes with gmin stepping |
|---|---|---|
| nominal | 453.3, 177 | 210.1, 0 |
| 19 mismatch samples (1 to 20 but 16) | 423 to 842, 160 to 232 | 184 to 229, 0 |
| sample 16 | 731.0, 256 | gmin stepping at 204 codes so far after about 15 CPU minutes; stopped there |
| 105 C, 1.62 V | (not in that run's folders) | 164.7, 0 |

Over the nominal sweep and the 19 samples, the two solvers' thresholds differ by at most 0.2 uV.
So Sparse would cut the linearity sweeps to about a third, but one sample still stepped at most
codes on both solvers.

### Runs side by side and CPU seconds

The .ci/run of commit cc3f4b4 (fresh clone, empty HOME, 8 cores; the held half-step sweep and
the transmission-gate slice) took 2,536 s of wall time and 17,986 CPU s, against 3,212 s and
21,093 CPU s for commit 7b40911. Linearity fell from 13,877 to 9,674 CPU s and model from 3,534
to 2,317, but benches whose decks did not change cost more: wake 1,168 CPU s (626), driver 754
(428), code_step 536 (316), supply_step 427 (231), loop 371 (240), model_wake 576 (356) and the
array bench of thresh_array 1,369 (957). The linearity sweeps of that run took 15 ms a Newton
iteration on average, against about 10 ms in five sweeps side by side. .ci/run started both
configurations with `-j 8` each, so up to 16 ngspice runs of about 1 GB each shared 8 cores and
one 32 MB cache, and a run's CPU seconds grow with what runs beside it. .ci/run therefore now
gives each block configuration one core and the channel the rest, so at most one run a core.

The .ci/run of commit 9bd2874 (fresh clone, empty HOME, 8 cores, the channel on 7 cores and
thresh_array on 1) took 2,077 s of wall time and 13,862 CPU s: linearity 7,491, model 1,955,
thresh_array's array bench 1,016, wake 800, driver 602, model_wake 486, faults 348, code_step
316, loop 297, supply_step 237. The 63 linearity sweeps of the corners and samples averaged
11.7 ms a Newton iteration, against 15 ms in the run of cc3f4b4. bei_thresh stayed SIGNOFF OPEN on
supply_step and sweep_iterations of signoff/pending, faults 3 of 3, thresh_array SIGNOFF PASS, no
sweep fell back to gmin stepping. CI is still over its 1,800 s and 12,000 CPU s (ci_time).
Besides the sweeps, each ngspice run of the channel pays for reading its netlist: the tt sweep
deck with its analysis removed took 8.9 CPU s alone (plain ngspice), against 0.3 s for the
kit's models with one transistor, so most of it is the 1,750 kit transistor instances; the
linearity bench's operating-point runs, which do little else, took 978 CPU s over 63 runs.

The mismatch figures of that run moved against the run of 7b40911 while every row stayed met:
DNL -0.374 LSB at ss_cold sample 2 (-0.334 at sample 7), INL 0.269 LSB at ss_cold sample 20
(0.245 at sample 12), offset 2.48 mV at 3 sigma at tt (3.08). The nominal thresholds did not
move. In tt sample 1 (its deck from that run, plain ngspice) the old slice swapped into the same
netlist gives thresholds 0.37 and 0.53 mV lower at codes 127 and 128, while without mismatch the
two slices agree within 0.0002 uV at every code. So the slice changed which mismatch numbers the
samples draw (the kit's mismatch is drawn device by device as ngspice reads the netlist), not the
channel's response to a given draw.

### Linearity sweep cost

What was run: copies of the sweep decks of that run's folders (tt, ss_cold, ff_hot and mismatch
samples 9, 16 and 17 at ss_cold, tt and ss_cold, sample 3 at ff_hot), edited and run outside the
repository with ngspice 45 under the sign-off's HSPICE compatibility (`set ngbehavior=hsa`), not
committed. Their CPU seconds vary by up to a third between runs on this machine, so the
iteration counts that ngspice's `rusage` prints are the firmer figure.

| Finding (codes 0 to 31 unless a row says otherwise) | Result |
|---|---|
| KLU against Sparse 1.3, fourteen nodesets, tt | KLU fell back to gmin stepping at every code (13,808 iterations), Sparse at none (1,254); KLU's `pivrel` 0.5 or 1 still left 11 to 17 codes |
| Sample 16 at tt on Sparse, fourteen nodesets | every code fell back (codes 0 to 7: 4,047 iterations); adding the OTA's fold replica and NMOS cascode gate as nodesets: none (352 iterations); adding the bias nodes instead: the same 352 |
| Those sixteen nodesets on tt, ss_cold, ff_hot and samples 3, 9, 16 and 17, all 256 codes | no fallback; 9,733 to 11,321 iterations a sweep |
| Five or seven nodesets (outputs, summing nodes, cmfb, with or without the two OTA bias nodes) | fell back at every code at ss_cold and sample 16 (five), or at 31 or 32 of the 32 codes at tt, ss_cold and three samples (seven) |
| Where the iterations go | about 39 a code; the driver alone (its code pins from the bench, 32 codes) takes 35 a code from junction initialisation and 31 from the previous code, for any tolerance from reltol 1e-3 to 1e-6 |
| Cost of an iteration | with nodesets held, 11 to 20 ms (a search of the matrix for each nodeset, and a pivot search at each fresh operating point); 4.6 ms without; the capacitors of the extracted array add nothing measurable at DC |
| Continuation: one XSPICE event instance tied to nothing (tt, 256 codes, three sweeps side by side) | 137 CPU s against 187 for the fresh operating point at every code; thresholds within 0.137 uV of each other and within 0.15 uV of the KLU run |
| Where continuation fails (codes 0 to 15, and single steps from a settled code) | Newton from the previous code converges in 18 to 36 iterations where bit 0 alone changes, where bit 1 rises as bit 0 falls, and at single falls of bits 1, 2 and 6; it fails after 100 at codes where three or more bits change, at each single rising bit above bit 0 that was tried (1, 2, 3, 4, 6, 7), and at single falls of bits 3, 4 and 7, and the operating point from the nodesets follows (39 more); the first two codes after the sweep's start also fail |
| Tried and not kept | itl1 or itl2 up to 400 (the failing points still fail); pivrel 1e-5 and 1e-7 (same iterations); codes in Gray order (17,868 iterations against 13,946); code pins ramped in 4 or 8 steps between codes, or each code held for 2 to 4 points (more failures) |

Fix: the sweep runs on Sparse 1.3 with the sixteen nodesets and the event-driven element
(benches/linearity.py, OPTIONS, LOOP_NODES and CONTINUATION); the `--compare` reference sweep
keeps the fresh operating point at every code. `signoff sim signoff/bei_thresh.toml linearity
--corner tt` on it (8 cores, the last minutes beside a model run) gave no fallback in any of its
21 sweeps and 192 to 363 CPU s a sweep, against 423 to 842 in the .ci/run of f4fffe2, and
thresholds within 0.22 uV of that run's at every code of every tt sample. The model bench sweeps
through the same function.

The .ci/run of commit 81067fe (fresh clone, empty HOME, 8 cores) then took 3,117 s of wall time
and 23,329 CPU s, against 6,283 s and 47,287 CPU s for f4fffe2: linearity 15,950 CPU s (35,275),
model 3,407 (8,798), with no gmin fallback in any of the 65 linearity sweeps (96 to 409 CPU s,
mean 230) or the 15 transistor sweeps of the model bench (112 to 303). Its figures are those of
f4fffe2 to the printed digit (README table), bei_thresh SIGNOFF OPEN on the two rows of
signoff/pending and thresh_array SIGNOFF PASS.

Not fixed: CI is still over its 30 minutes (1,800 s), by 73 %. A sweep still costs about 40
Newton iterations a code over 1,990 transistors, most of them for the driver's select slices, and
eight sweeps side by side run about 1.5 times slower each than three. The 80 sweeps that the
locked rows ask for (20 mismatch samples at three corners for DNL and INL, five at three corners
for the model's agreement, the nominal corners and the two 105 C crossings) make up 83 % of the
run's CPU. What is left to try: continuation that does not fail where three or more bits change
(64 codes of 256, whose failed tries and fresh operating points make about 60 % of the Newton iterations of the tt sweep), and fewer nodesets where a whole CI run
shows no fallback.

## Select driver at DC

A 256-code sweep of the channel spends most of its Newton iterations on thresh_driver, and the
design review of release 0.4 asks for at most 3,000 at tt, nominal. Every sweep now prints its
count as `sweep_iterations` (ngspice's `rusage totiter` after the `dc` command), and the row
sweep_iterations holds it at tt. The landed driver gives 13,869, so the row stands in
signoff/pending.

The runs below are copies of the tt sweep deck that `signoff sim signoff/bei_thresh.toml
linearity --corner tt` writes (extracted array, sixteen nodesets, the continuation element,
Sparse 1.3, the sign-off's ngspice init), with thresh_driver replaced, run one thread each by
plain `ngspice -b` outside the repository (not committed). Figures are whole sweeps of 256 codes
unless a row names codes 0 to 63. The driver-alone rows are thresh_driver with its code pins from
the same bench sources and no load.

| Select lines from | Sweep iterations |
|---|---|
| B-sources of the code bits, no driver (a diagnostic only; the review of release 0.4 measured 1,556 with B-sources of its own) | 1,811 (7 a code) |
| one inverter a line, L 1 um, from those B-sources (a diagnostic only) | 3,746 |
| one inverter a line, L 0.15 um, codes 0 to 63 | 1,985 (909 at L 1 um) |
| three inverters a line, L 0.15 um | 29,798 |
| thresh_driver as landed | 13,869 |
| thresh_driver, sense removed | 10,545 |

Where the iterations go:

- A code step that ngspice's continuation cannot finish costs 100 iterations (its floor on
  `itl2`) and then a fresh operating point from the nodesets (38 to 47). With the landed driver
  every step of three or more bits fails this way, and in the runs of a few codes each so does
  the step after it (128 to 129 after 127 to 128). The first two points of every `dc` command
  fail too, whatever the code does: with the code held at 7 they took 144 iterations each and
  every later point 2 (6, 6 and then 2 with ideal select lines), although the fresh operating
  point agrees with the continued solution to 1e-11 V. `pivtol` 1e-10 or 1e-7, `bypass=0`,
  `gmin=1e-10` and `rshunt=1e9` changed none of this. So the sweep stays one `dc` command: as 64
  commands of four codes it took 22,521 iterations and 464 s of analysis. Without the
  continuation element the sign-off's HSPICE compatibility starts every code from junction
  initialisation, 38 iterations a code.
- A step that continuation does finish costs 27 to 36 iterations (bit 0 alone, or bit 1 rising
  as bit 0 falls), against 7 with ideal select lines. A lone inverter driven from a code pin
  costs 7 to 9 iterations a flip, and holding its output at the right level with a 1 S bench
  conductance only brings that to 6 or 7. The count is therefore set inside the transistors
  (ngspice's voltage limiting, its linear predictor from the last two codes, and the body
  resistor network that the kit's models add to every transistor), not by the node voltages.
  Which of these dominates was not isolated. Each stage that must flip after another adds to it, and the sense loop,
  which lets a line rise only after its partner has fallen, doubles the depth that the rising
  line waits through.
- In the driver alone the slice of bit 0 takes 17 iterations where it falls and 35 where it
  rises; with the sense removed, 12 or 13.

So 3,000 iterations (11.7 a code) needs every code to converge within about one MOSFET flip of
the ideal select lines, which no driver of more than one stage reaches in ngspice's DC
continuation. Three attempts are recorded:

| Attempt | tt | Other runs | Kept |
|---|---|---|---|
| 1. each line held low by its own NMOS until its partner is low (the NMOS gate a NAND of want and the sense, like the PMOS gate), so no line is ever held by leakage alone | 13,348 | steps of three bits converge (25), four or more still fail; driver alone 7,767 against 8,228 | no |
| 2. attempt 1 with every driver device at L 1 um | 5,840 | ff_hot 6,622, ss_cold 19,566 (18,460 as landed); at L 0.5 um, 8,065 at tt and 32,334 with three gmin fallbacks at ss_cold; at L 0.18 um gmin fallbacks in the driver alone | no |
| 3. the sweep reaching each code another way: Gray order; falling codes; a repeated point before every carry of three or more bits; half steps with every driver node held at a driver-alone solution by a 1 S bench conductance on the half step and released on the code | 17,868; 4,755 for codes 63 to 0 (3,809 rising); 15,914; 42,509 | the held half steps themselves failed continuation | no |

The iteration counts move by factors of several with small changes that do not change the
circuit's function (L 0.18 against 0.25 against 0.5 um in attempt 2, long channels in one group
of devices at a time), so a driver tuned to one corner is no guarantee at another or on a
mismatch sample, which is why attempt 2 did not go into the design. The landed driver keeps its
timing rows, and the sweep keeps its sixteen nodesets and the continuation element. In the
landed tt sweep (run beside six other sweeps), device evaluation took 84 s of the 131 s of
analysis and reordering 7 s, so a sweep's CPU follows its iterations. Not fixed: why
continuation cannot take the first two points of a `dc` command, or the step after a failed
one, when nothing in the circuit has changed.

The .ci/run of commit 7b40911 (fresh clone, empty HOME, 8 cores) took 3,212 s of wall time and
21,093 CPU s, linearity 13,877 and model 3,534 of them, with no gmin fallback in any sweep
(sweep_fallbacks and model_sweep_fallbacks 0 in every sample) and every figure as in the run of
commit 81067fe. CI therefore stays over its 1,800 s and 12,000 CPU s, and signoff/pending says
so (ci_time).

### Where continuation fails, and attempt 4: the loop held on half steps

What was run: copies of the sweep decks that the .ci/run of commit 7b40911 wrote (tt, ss_cold,
ff_hot, the 105 C, 1.62 V crossing at ss_cold and mismatch samples 1 at ss_cold, 6 and 15 at tt,
4 and 14 at ff_hot), edited and run by plain `ngspice -b` outside the repository with the
sign-off's init, four to six side by side, not committed. CPU figures are ngspice's analysis
seconds (`rusage all`), which vary by about a tenth with what runs beside them. Per-code counts
come from sweeps of 1, 2, 3, ... codes in one ngspice session, each count less the one before.

| Finding | Result |
|---|---|
| Cost of each code, tt, codes 1 to 24 | 139 and 144 at codes 1 and 2, then 139 at every multiple of 4 and 27 to 36 at every other code: the steps of three or more bits fail |
| The same, ss_cold, codes 1 to 19 | 143 at every even code (every fall of bit 0) and 18 or 19 at every odd code |
| The same, tt, array and driver alone with the summing nodes and bias held by bench sources | 24 to 37 at every code, no failure, the same as the driver alone: the failures come from the loop, which follows the select lines through their intermediate values while Newton settles the driver |
| A step of the code that a MOSFET sees, in a lone inverter driven from a bench source | 9 iterations at the step and 8 at each of the next three codes although nothing changes there, against 2 at a settled code; the three follow the step for any device model (kit BSIM4, a level 1 MOSFET), with or without the event element, and their count is ngspice's `maxord` plus one (2, 3 or 7 codes for 1, 2 or 6), so they come from the older state vectors that ngspice rotates from code to code; a diode shows none |
| A slice of thresh_driver toggling alone | 28.6 a code as landed, 12.0 with the sense removed or with the output PMOS gate pulled down through the other line, and 14.6 to 16.3 with the sense buffered and passed by a transmission gate; a NAND2 costs 12.3 where its lower input toggles and 8.0 where its upper one does |
| The transmission gate of the a request replaced by a wire (a diagnostic only) | ss_cold: the falls of bit 0 converge (22 to 34) and only the steps of three bits fail; tt and ff_hot: 23,493 and 22,674 for the whole sweep, against 13,869 and 15,909 |
| Every code from its own operating point (no event element), or the sweep nested as 256 / n groups of n codes (a fresh operating point at each group's first code) | n = 1: 9,400 to 11,000 iterations on every case, but 268 CPU s at tt against 194 for the landed sweep, because each iteration from the nodesets costs about 27 ms against 11 for one from the previous code; n = 2 and n = 4: 9,075 to 20,681 iterations and 164 to 304 CPU s, no better on the whole |
| KLU in place of Sparse, codes 0 to 31 at tt | 20 codes fell back to gmin stepping (5,627 iterations against 1,967) |

Attempt 4, kept: the sweep reaches code n through a half step, n - 0.5 on the swept source, which
the bench's code sources already read as code n. On the half step four bench conductances of 1 S
hold the summing nodes at the start code's operating point and the outputs on a straight line of
1 mV a code, so Newton settles the driver and the array with the loop still; on code n each hold
is zero, current and conductance alike, and only the whole codes are kept (benches/linearity.py,
holds and whole_codes).

| Case | Iterations, landed | Iterations, held half steps | CPU s, landed (the .ci/run of 7b40911) | CPU s, held half steps |
|---|---|---|---|---|
| tt | 13,869 | 15,684 | 165 | 162 |
| ss_cold | 18,460 | 10,347 | 227 | 115 |
| ff_hot | 15,909 | 14,411 | 187 | 152 |
| ss_cold, sample 1 | 20,794 | 12,171 | 246 | 137 |
| tt, sample 15 | 24,411 | 18,296 | 254 | 205 |
| ff_hot, sample 14 | 28,922 | 15,783 | 318 | 168 |

No code failed and none fell back to gmin stepping; each code costs about 30 iterations on its
half step and 16 to 27 on the code, where the driver's devices still carry the step in their
older state vectors. The whole codes agree with the landed sweep within 0.18 uV in all six
cases. The tt figure of sweep_iterations rises, because the half steps count too, while the CPU
falls by a third over the six; sweep_iterations therefore stays in signoff/pending, and CPU, not
iterations, is the measure of cost from here on. `maxord=1` moved these by under a tenth.

Attempt 5, kept: the slice's PMOS gate without a series stack whose inputs change together. The
PMOS gate was a NAND of the request and the sense; both of its stacked NMOS switch at every code
step, and a slice toggling alone took 28.6 iterations a code. Now the sense (still the NAND with
bias_en, strong so it trips low) drives an inverter, other_high, and a transmission gate opened by
the request (its PMOS gate on the partner's request) passes other_high to the PMOS gate, while
the request's own hvt PMOS holds the gate high otherwise. The logic is the same, the sense still
sets when the line may rise, and in sleep both requests are high and other_high is low, so both
lines stay high. A slice toggling alone takes 16.3 iterations a code; in the held half-step sweep
codes 0 to 31 at tt took 1,022 iterations against 1,859 with a first version of it (an svt
buffer PMOS, now hvt because it is off in sleep), about the 974 of a driver with no sense at all. Without the held half steps the new slice helps nothing (15,387 to 18,743 iterations at
the three corners), because the loop's failures remain.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| linearity sweep, nominal: iterations | 8,652 | 6,667 | 7,730 |
| linearity sweep, nominal: CPU s | 87.7 | 73.1 | 79.8 |
| linearity sweep, 105 C and 1.62 V: iterations, CPU s | | 6,527, 74.1 | 6,421, 71.1 |

Timing on the new slice, worst over the corners: driver_skew 0.447 ns at ss_cold (0.46 before),
driver_overlap 15.7 mV at ss_cold (16.8 before), code_glitch 12.62 mV at ss_cold (12.6 before),
code_settle 151.2 ns at tt (151 before), idd_sleep 41.18 nA at ff_hot (41.0 before) and
idd_active 441.86 uA at tt (441.9 before).

The linearity rows are `signoff sim signoff/bei_thresh.toml linearity --samples 0` (five runs side
by side); the timing rows are `signoff sim signoff/bei_thresh.toml driver code_step supply
--samples 0` and the wake bench at its corners (wake 1.288 us at ff_hot and 1.118 us for ss at
105 C, as before), all in this repository's build folder on the uncommitted change. In
scratch copies of the tt deck run by plain ngspice, the thresholds equal those of the old slice
within 0.0002 uV at every code. The held half
steps and the new slice together cut a nominal sweep's CPU to 73 to 88 s from 165 to 227 s, and
its Newton iterations at tt to 8,652, still over the 3,000 of sweep_iterations: each code costs
15 to 20 iterations on its half step and 14 to 16 on the code, where the step still sits in the
devices' older state vectors.

### Attempt 6: the select driver held at its levels on the half step

What was run: copies of the tt sweep deck that `signoff sim signoff/bei_thresh.toml linearity
--corner tt --samples 0` wrote at commit 49775d6, edited and run by plain `ngspice -b` outside the
repository with the sign-off's init (not committed); per-point counts from sweeps of 1, 2, 3, ...
points in one session, each count less the one before. Codes 0 to 31 unless a row says otherwise.

| Case | Iterations |
|---|---|
| attempt 4 and 5 as landed (loop held on the half step) | 1,017; 14 to 20 at every point |
| the same, with every node of the eight slices and the sixteen select lines held by 1 S at the level that code n gives it, on the half step only | 555; 11 to 13 on each half step, 5 on each code |
| those holds on the select lines alone; lines and requests; lines and the output gates; every slice node but the lines | 768; 653; 651; 1,022 |
| the driver holds at 0.1 S or 10 S; at 0.01 S | 555; 724 |
| four points a code (three held, the first of them taking the new code) | 716; 7 on the held point that takes the code and 5 on each other point |
| `maxord=1` | 553 |
| every hold without targets (suma against sumb, outp against outn on 2 mV a code), no nodesets and no operating point run, the sweep started on a held point at -0.5 | 5,827 for 256 codes, and gmin stepping at the first point and at code 0 |
| all 256 codes, driver holds | 4,470 against 8,652, 46.6 s of analysis against about 87; whole codes within 0.0024 uV of the landed sweep |

A lone inverter chain driven from a bench source shows where the rest goes: 10 iterations at its
step and 7 at each of the next three points (two with `maxord=1`) although nothing changes there,
against 2 at a settled point. So the step is carried by ngspice's older state vectors, as attempt 4
found, and holding the nodes does not remove it. The held half step still costs 11 to 13, the
voltage limiting of every device whose gate moves by the supply, and the release on the code 5.

Kept: benches/linearity.py adds these holds (driver_holds), zero on the whole codes like the
loop's, and reads the driver's own solution at every whole code back against the levels
(driver_levels); a node more than 10 mV from its level stops the bench, so a change to the
driver's logic cannot be held against itself unnoticed. At commit 49775d6 plus this change (the
same `signoff sim` command, tt with its 105 C, 1.62 V crossing beside it): the tt sweep takes
4,470 iterations and 55.6 CPU s (8,652 and 96.7 before); the driver nodes sat within 0.001 mV of
their levels. At ss_cold and ff_hot (`--corner ss_cold`, `--corner ff_hot`, `--samples 0`, run
beside the sweep-check references): 4,364 and 4,740 iterations (6,667 and 7,730 before), the
crossings 4,067 and 3,396, tt's 3,063 (7,171), no fallback. Every printed figure of the three
corners equals the same commands' runs on the driver of attempt 5 (tt at 49775d6, ss_cold and
ff_hot on its uncommitted form) but the CPU seconds, the iteration counts, the sign of a zero
offset_mv and cm_error_code, whose codes 0 and 255 tie on cm_error_mv to the printed digits.
`make sweep-check` on the change (its two sims side by side): 0.0025 uV at tt, and 0.0026, 0.0023
and 0.0024 uV at ss_cold nominal and samples 1 and 2, against the gmin-stepping reference. sweep_iterations
stays over its 3,000 at tt and in signoff/pending.

The .ci/run of commit c8c9bea (fresh clone, empty HOME, 8 cores, the channel on 7 cores and
thresh_array on 1), which holds attempt 6 and the feedback pair moved into its own cell file,
took 1,505 s of wall time and 9,962 CPU s: linearity 4,229 (7,491 in the run of 9bd2874), model
1,367 (1,955), thresh_array's array bench 900, wake 819, driver 537, model_wake 467, faults 372,
code_step 375, loop 308, supply_step 306. No sweep fell back to gmin stepping, bei_thresh stayed
SIGNOFF OPEN on supply_step and sweep_iterations of signoff/pending, faults 3 of 3, and
thresh_array SIGNOFF PASS. Every figure of the results table equals the run of 9bd2874 but
sweep_iterations (4,470), so the move of the feedback pair changed no row. CI is within its
1,800 s and 12,000 CPU s. In a clone whose pip cache was already filled, installing the venv,
the tests, the model and the sequencer's co-simulation took 22 s together; how long they took in
that run, with an empty HOME, was not measured.

A second .ci/run, of commit c18dbf0 (a fresh clone in an empty folder with a copy of ../shared
beside it, empty HOME, 8 cores), took 1,673 s and 10,926 CPU s (linearity 4,566, model 1,476)
with a results table equal to the run of c8c9bea in every figure, so CPU seconds vary by about a
tenth from run to run on this machine.
