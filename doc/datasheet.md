# bei-thresh datasheet

bei-thresh is an 8-bit differential threshold DAC, built as a hard macro on SKY130 for the
supply-droop detectors of a multi-core processor. It sets the threshold of one comparator,
V(outp) - V(outn), with no trim. The range is nominally -255 to +255 mV in 2 mV steps (tt, iref
5 uA), and the step moves with process and temperature (Span and the reference, under Using the
macro). It sleeps while its core is power-gated and hands back a settled threshold, with ready
raised, within 2 us of wake.

The threshold is

    Vth(k) = R Iu (2k - 255),  R Iu = 1 mV,  k = 0 ... 255

A 16 x 16 common-centroid array of cascoded PMOS unit sources (255 units and one dummy, Iu of
100 nA) forms a coarse and a fine 4-bit binary DAC. Each unit steers its current to one of two
summing nodes, and a fully differential folded-cascode OTA with a res_high_po feedback resistor R
on each side turns the difference into the threshold. A continuous-time CMFB holds the output
common mode at 0.43 vdd. A sequencer on the always-on logic supply wakes the channel in three
steps: bias on, clamp released, ready raised.

![array layout](thresh_array_layout.png)

The drawn array (`make layout-picture`, from the GDS that `make layout` draws): 16 x 16 units in
a ring of 68 tied-off dummy units, with n-tap and p-tap guard rings.

## Pins

| Pin | Direction | Supply | Description |
|---|---|---|---|
| vdd, vss | supply | | analog supply, 1.62 to 1.98 V, always on |
| vccd, vssd | supply | | always-on logic supply of the sequencer, same range |
| iref | input | vdd | 5 uA into the pin from the always-on reference; may be off while asleep |
| code[7:0] | input | vdd | threshold code k, CMOS levels; may float while asleep |
| sleep | input | vccd | high while the core is power-gated; asynchronous |
| clk | input | vccd | 50 MHz always-on clock |
| rst_n | input | vccd | asynchronous reset, active low |
| ready | output | vccd | high once the threshold is settled |
| outp, outn | output | vdd | the threshold, common mode 0.43 vdd, up to 2 pF each |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, vccd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| iref | | 5 | | uA |
| clk | | 50 | | MHz |
| load on outp, outn | | | 2 | pF |

## Using the macro

**Code.** Drive code[7:0] with CMOS levels on vdd. Each bit steers its group of units at once.
The driver switches every bit's select lines within 0.5 ns of each other, and the falling line
of a bit always leads its partner, so both steering switches conduct while a unit's current
moves across and no code far from either end is passed on the way. A one-LSB step at mid-scale
therefore stays within 20 mV of its final value and settles within 1 mV in well under 200 ns,
and a full-scale step settles within 200 ns (code_step, figures under Results). While the channel
sleeps, both select lines of every bit are held high, so the code pins may float without drawing
current.

**Supply steps.** The summing nodes are shielded from the select lines and couple to both sides
alike, so a 100 mV step of vdd in 2 ns moves a mid-scale threshold by about 1 mV. At codes near
0 and 255 the same step moves it by up to about 6.7 mV for some 170 ns, and once settled 100 mV
less supply shrinks the span by about 1.1 %, from the vbp diode's current (supply_step under
Results, a row that is not met, and Limits not met). If your detector must hold its threshold to
2 mV through fast droop at the ends of the range, filter vdd of the macro.

**Sleep and wake.** Raise sleep while the core is gated. ready falls at once, without waiting
for the clock, and the sequencer then clamps both outputs to vss and powers the channel down.
When sleep falls, the sequencer counts 50 MHz clock edges from the wake:

| Clock edge after sleep falls | Step | bias_en | clamp | ready |
|---|---|---|---|---|
| asleep | sleep | 0 | 1 | 0 |
| 3 | bias: header on, biases start from zero | 1 | 1 | 0 |
| 40 | release: outputs unclamped, the loop settles | 1 | 0 | 0 |
| 90 | ready: the threshold is settled | 1 | 0 | 1 |

Edges 1 and 2 pass sleep through a two-flop synchroniser. A sleep during a wake, or a reset at
any time, returns the sequencer to the sleep state, and the next wake starts again from edge 1.
While the channel sleeps the sequencer's clock is stopped, and only its clock gate sees the clock.

**Clock.** The sequencer counts edges, so its times scale with the clock period. ready comes at
least 89 periods after sleep falls, and it must follow the slowest settling (1.262 us at ff_hot,
wake bench at 50 MHz, or 1.278 us with the clamp released at edge 26 as a faster clock would) and
come within the 2 us of wake_ready. Run clk between 45.5 and 69.7 MHz. Only 50 MHz was
simulated.

**Reference current.** Feed 5 uA into iref from the always-on reference. It may be switched off
while the channel sleeps, and it must be on by the time bias_en rises (edge 3). The benches feed
it through 20 MOhm of output resistance.

**Span and the reference.** The span is iref times the array's mirror ratio (the array current
over iref, from the vbp diode to the unit sources) times R, less a loss of about 1/(gm R). The
loss arises because the OTA must carry the feedback current at its own outputs, and it is about
8 % at tt (ota_tb, tt, schematic, in the design notes under Failures met). R is a res_high_po
resistor, and the mirror ratio and gm move with the transistor corner. With a fixed 5 uA into
iref the nominal span is 508.1 mV at tt, 524.0 mV at ss_cold and 477.8 mV at ff_hot (linearity,
nominal, extracted array, the .ci/run named under Results).

These three corners do not bound the span. ss_cold pairs slow transistors with -40 C and ff_hot
pairs fast transistors with 105 C, so there the effects of process and temperature partly
cancel. Inside the operating conditions the span falls below the ff_hot figure with fast
transistors at -40 C and rises above the ss_cold figure with slow transistors at 105 C, because
the resistor's sheet resistance rises with temperature. transfer_typ holds the span at tt alone,
and no span at those crossings is given here. Allow for this when you set a droop threshold in
volts.

You can derive iref as a voltage over a res_high_po resistor matched to R (for example a bandgap
voltage over a resistor of R's width). Such a reference cancels R's share of the span and most of
the span's drift with temperature. It does not narrow the spread over process, because the
mirror ratio moves with the transistor corner opposite to R, and the 1/(gm R) loss moves with gm
as well. The benches feed a fixed 5 uA, so no such reference has been simulated with the macro.

## Results

Every figure below is signoff's own, from its spec tables (spec/table.md and values.csv) of the
run named above the table. The Simulated column says what each row ran on: the channel rows on
the array extracted from its layout with capacitance and the other blocks as schematics, the
model row on the Verilog-A model against those transistors, the sequencer rows on its RTL and
its routed netlist. Each figure is the worst over the corners and samples that its Where column
names.

<!-- results: generated by python3 -m thresh.results from a signoff run; do not edit -->
Rebuilt from `.ci/run, fresh clone of commit c18dbf0 with a copy of ../shared beside it, empty HOME, 8 cores, 2026-12-24, bei_thresh SIGNOFF OPEN (open: the rows supply_step, sweep_iterations and wake_fast of signoff/pending), thresh_array SIGNOFF PASS, 1673 s of wall time and 10926 CPU s (the CPU table that .ci/run prints)` by `python3 -m thresh.results`; figures, limits and status are signoff's.

| Row | About | Limit | Worst | Unit | Where | Bench | Simulated | Status |
|---|---|---|---|---|---|---|---|---|
| transfer_typ | full-scale span, code 255 minus code 0, nominal | at least 499.8, at most 520.2 | 508.13 | mV | tt | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| transfer_monotonic | smallest of the 255 code steps, nominal | at least 1 | 1.8668 | mV | ff_hot | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| dnl | DNL, endpoint fit, untrimmed, 20 mismatch samples | at least -0.5, at most 0.5 | -0.3741 | LSB | ss_cold sample 2 | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| inl | INL, endpoint fit, untrimmed, 20 mismatch samples | at least -1, at most 1 | 0.269 | LSB | ss_cold sample 20 | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| offset | mid-scale offset, mean of codes 127 and 128, mean plus and minus 3 sigma | at least -4, at most 4 | 2.4811 | mV | tt, 3sigma of 20 samples | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| pm_diff | differential loop phase margin, 2 pF per output | at least 55 | 66.653 | deg | ff_hot | loop | thresh_array extracted, other blocks schematic | met on the schematic |
| pm_cm | common-mode loop phase margin, 2 pF per output | at least 55 | 68.09 | deg | ff_hot | loop | thresh_array extracted, other blocks schematic | met on the schematic |
| wake | wake to within 1 mV of final at code 255, sequencer acting | at most 2 | 1.2877 | us | ff_hot | wake | thresh_array extracted, other blocks schematic | met on the schematic |
| wake_ready | wake to ready, the settled threshold handed back | at most 2 | 1.7984 | us | tt | wake | thresh_array extracted, other blocks schematic | met on the schematic |
| wake_ready_settled | ready rises after the output is within 1 mV of final | at least 0 | 0.5107 | us | ff_hot | wake | thresh_array extracted, other blocks schematic | met on the schematic |
| wake_fast | wake to within 1 mV of final at code 255 | at most 1 | 1.2877 | us | ff_hot | wake | thresh_array extracted, other blocks schematic | missed on the schematic (stretch) |
| idd_active | supply current, active | at most 550 | 441.86 | uA | tt | supply | thresh_array extracted, other blocks schematic | met on the schematic |
| idd_sleep | supply current, powered down, reference off | at most 200 | 41.178 | nA | ff_hot | supply | thresh_array extracted, other blocks schematic | met on the schematic |
| noise | output noise, 1 kHz to 10 MHz, estimated from .noise | at most 600 | 308.14 | uV | ss_cold | noise | thresh_array extracted, other blocks schematic | met on the schematic (stretch) |
| model_agreement | largest INL difference, Verilog-A model against transistors, same corner and sample | at most 0.2 | 0.0018 | LSB | ss_cold sample 3 | model | Verilog-A model against the channel's transistors (thresh_array extracted, other blocks schematic) | met on the schematic |
| seq_bench | sequencer bench failures | at most 0 | 0 |  | tt | seq | thresh_seq in Verilator (d_cosim) around the Verilog-A model | met |
| seq_ready | clock cycles from wake to ready | at most 100 | 91 | cycles | tt | seq | thresh_seq in Verilator (d_cosim) around the Verilog-A model | met |
| seq_reset | unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | seq_reset | thresh_seq in Icarus | met |
| seq_route | routing and DRC violations of the sequencer layout | at most 0 | 0 |  | tt | seq_flow | thresh_seq routed in sky130_fd_sc_hd (OpenROAD, OpenSTA) | met |
| seq_setup | worst setup slack, slow and fast corners, 5 percent derate | at least 0 | 5.0209 | ns | tt | seq_flow | thresh_seq routed in sky130_fd_sc_hd (OpenROAD, OpenSTA) | met |
| seq_hold | worst hold slack, slow and fast corners, 5 percent derate | at least 0 | 0.1785 | ns | tt | seq_flow | thresh_seq routed in sky130_fd_sc_hd (OpenROAD, OpenSTA) | met |
| pmos_gate_room | lowest gate of the PMOS bias diodes on vdda over the 256 codes, header in place (review case C1) | at least 300 | 585.4 | mV | ss_cold | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| fold_branch | smallest current of the OTA's output branches over the 256 codes (review case C1) | at least 10 | 28.72 | uA | ff_hot | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| wake_slow_hot | wake to within 1 mV of final at code 255, ss, 1.62 V, 105 C, high R and C (review case C2) | at most 2 | 1.1177 | us | ss_cold temp=105 | wake | thresh_array extracted, other blocks schematic | met on the schematic |
| wake_ready_settled_hot | ready rises after the output is within 1 mV of final, ss, 1.62 V, 105 C (review case C2) | at least 0 | 0.6807 | us | ss_cold temp=105 | wake | thresh_array extracted, other blocks schematic | met on the schematic |
| code_glitch | worst threshold excursion from its final value over the mid-scale steps 127 to 128 and back, code pins through 1 kOhm with 1 ns edges | at most 20 | 12.624 | mV | ss_cold | code_step | thresh_array extracted, other blocks schematic | met on the schematic |
| code_settle | longest time back within 1 mV of final over the steps 127 to 128, 63 to 64 and 0 to 255, each way | at most 200 | 151.2 | ns | tt | code_step | thresh_array extracted, other blocks schematic | met on the schematic |
| supply_step | worst threshold excursion from its final value while vdd falls 100 mV in 2 ns and recovers, codes 0, 127 and 255 | at most 2 | 6.6617 | mV | ss_cold | supply_step | thresh_array extracted, other blocks schematic | missed on the schematic |
| array_headroom_hot | smallest array headroom, vdd minus the higher summing node, over the 256 codes, 1.62 V, 105 C | at least 650 | 759.5 | mV | ss_cold temp=105 vdd=1.62 | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| driver_skew | widest spread of code-edge to mid-supply delay between bits, rising lines and falling lines each, over code steps including 127 to 128 and 0 to 255 and back, extracted array | at most 1 | 0.4471 | ns | ss_cold | driver | thresh_array extracted, other blocks schematic | met on the schematic |
| driver_overlap | smallest margin over every bit and step between the crossing of sela and selb and the gate voltage at which a replica steering switch, source on the summing node, passes half a unit current, so both switches conduct at each crossing | at least 0 | 15.714 | mV | ss_cold | driver | thresh_array extracted, other blocks schematic | met on the schematic |
| sweep_iterations | Newton iterations of the 256-code linearity sweep, nominal | at most 3000 | 4470 |  | tt | linearity | thresh_array extracted, other blocks schematic | missed on the schematic |
| sweep_fallbacks | codes of the 256-code linearity sweep that fell back to gmin stepping, 20 mismatch samples | at most 0 | 0 |  | tt sample 1 | linearity | thresh_array extracted, other blocks schematic | met on the schematic |
| model_sweep_fallbacks | codes of the model bench's transistor sweep that fell back to gmin stepping, 5 mismatch samples | at most 0 | 0 |  | tt sample 1 | model | Verilog-A model against the channel's transistors (thresh_array extracted, other blocks schematic) | met on the schematic |
| model_group_dnl | DNL from the eight group currents that the model takes, summing nodes held at the channel's operating point, nominal | at least -0.5, at most 0.5 | -0.0002 | LSB | ss_cold | model_groups | thresh_array extracted, other blocks schematic | met on the schematic |
| model_wake | the model's wake to within 1 mV at code 255 minus the transistors', same corner and enable timing, nominal | at least -0.1, at most 0.1 | -0.0304 | us | ff_hot | model_wake | Verilog-A model against the channel's transistors (thresh_array extracted, other blocks schematic) | met on the schematic |
| array_dnl | DNL of the drawn array alone from its eight group currents, untrimmed, 20 mismatch samples | at least -0.5, at most 0.5 | 0.2485 | LSB | ss_cold sample 10 | array | thresh_array extracted | met |
<!-- end of results -->

## Sequencer supply

The sequencer draws from vccd, not vdd, so the supply rows above leave it out, and idd_sleep is
the channel's vdd current alone. The sequencer's figures come from the kit's Liberty through its
flow (seq_flow, `make flow`, OpenSTA on the routed netlist with its parasitics, in the .ci/run
named under Results).

| Quantity | Value | Condition |
|---|---|---|
| leakage on vccd | 442.5 nA (862.9 nW) | ff_100C_1v95, asleep |
| clock current, awake | 35.18 uA | tt_025C_1v80, 50 MHz, the whole design clocked as in a wake |
| clock current, asleep | 0.774 uA | tt_025C_1v80, 50 MHz, the gated clock stopped, only the clock gate's latch and AND on clk |
| flip-flops | 12, plus the clock gate's latch | routed netlist |
| setup slack | 5.02 ns | worst of ss_n40C_1v60 and ff_n40C_1v95, 5 % derate, 20 ns clock |
| hold slack | 0.18 ns | worst of the same corners, 5 % derate |

Powered down, the whole macro draws from both supplies:

| Supply | Leakage | With clk running at 50 MHz |
|---|---|---|
| vdd, the channel (idd_sleep, ff_hot, reference off) | 41.0 nA | 41.0 nA |
| vccd, the sequencer (ff_100C_1v95) | 442.5 nA | 442.5 nA plus 0.774 uA |
| macro | 0.48 uA | 1.26 uA |

The vccd leakage is about eleven times the channel's own vdd current, so a sleep-current budget for
the macro must add both. The clock figure is the kit's typical corner, because the flow reports
clock power there only, so the last column mixes corners.

## Model

model/thresh_channel.va is a Verilog-A model of the channel with the same pins, for system
simulation. Compile it with `make model` (OpenVAF) and load build/model/thresh_channel.osdi with
`pre_osdi` in ngspice. Its threshold is the transimpedance stage applied to the array's
differential current, with the 1/(gm R) term and its change with the input pair's imbalance, an
offset and the output common mode. Its defaults are the tt fit.

The model bench fits every parameter from block runs of the same corner and mismatch sample, and
the model's INL agrees with the transistors' to the figure of model_agreement under Results. Note
what that agreement shows. The model re-adds the same sample's eight group currents through a
transimpedance transfer fitted on the same channel, so the row shows that the channel's transfer
is the superposition of its groups and that the fit's equations hold over the whole range. It does
not show that the model predicts a channel it was not fitted on: a fault in the array moves the
group currents and the transistor sweep alike, and model_group_dnl, not model_agreement, is the
row that catches one. It says nothing of the code and supply steps either, which the model leaves
out.

The model's wake settles the bias after bias_en and the loop after the clamp lets go, with time
constants from small-signal block runs, and adds what the clamp's release does to the transistors:
the output common mode overshoots and recovers in about 70 ns, the threshold follows it, and a
slower tail of the bias line follows that. The model bench fits those release terms on a
transistor wake at code 0 of the same corner and compares the model's wake at code 255 with the
transistors' (model_wake under Results). So the row shows that the release terms carry over from
one full-scale code to the other; it does not show a wake predicted from static or small-signal
runs alone, and without the release terms the model wakes 0.28 us early at tt
(doc/design_notes.md, Wake of the model). Use the transistor wake rows, not the model, for ready
timing. doc/model_studies.md holds the 200-sample yield and the gradient study on the model.

## Plots

![transfer error, DNL and INL at the three corners](transfer_corners.png)

Nominal transfer at tt, ss_cold and ff_hot, drawn as the error from its endpoint line, with DNL
and INL (linearity, extracted array). The S-shaped INL follows the input pair's gm as the pair
carries the output current.

![wake at code 255 with the sequencer acting](wake_sequencer.png)

Wake at code 255 from sleep falling, at the three corners, with the sequencer's pins at tt
(wake, thresh_seq in Verilator through d_cosim, kit buffers on vccd, extracted array). The
output leaves the clamp at clock edge 40, overshoots and settles within 1 mV by 1.02 to 1.29 us,
and ready rises at edge 90.

![loop gain and phase at code 128](loop_gain.png)

Differential and common-mode loop gain and phase at code 128 with 2 pF per output, at the three
corners (loop, Tian's method, extracted array).

The three plots are drawn by `make plots` (thresh/plot.py) from the run folders of the .ci/run
named under Results. The layout picture comes from `make layout-picture`.

## Limits not met

The stretch row wake_fast (at most 1 us) is not met: the wake takes 1.024 us at ss_cold,
1.144 us at tt and 1.288 us at ff_hot (wake, nominal, extracted array, the .ci/run named under
Results). The attempts to reach it, an earlier clamp release and a vbp boost while the outputs are
clamped, are recorded in doc/design_notes.md (Wake with the sequencer acting).

The project's row supply_step (at most 2 mV) is not met: a 100 mV step of vdd in 2 ns moves the
threshold by up to 5.96 mV at tt, 6.66 mV at ss_cold and 6.11 mV at ff_hot at the full-scale
codes, and about 1.1 mV at mid-scale (supply_step, the same run). Its three attempts are recorded
in doc/design_notes.md (Supply step at full scale).

Every other row is met. Open items stand in signoff/pending.
