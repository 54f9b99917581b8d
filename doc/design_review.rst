Design review
=============

The plan of the channel was reviewed before design work began, by working concrete
cases through it at the worst corners. Each finding below is kept with its failing case,
its severity, the fix taken into the design (or the reason for none) and the run that
covers it. A second reading of the plan added cases C1 and C2, which were then checked
by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At ff_hot asleep, a sequencer of about 11 standard-cell flops on vdd would leak about
       200 nA and draw about 1.2 uA each when clocked, and d_cosim draws no supply current,
       so no bench would see it.
     - The sequencer moves to its own always-on supply vccd, at most 12 flops, counter
       clock-gated in sleep. The supply rows measure vdd alone on transistors. Its leakage and
       clock current will come from the Liberty views through the flow and be published.
     - supply bench on vdd (idd_sleep at ff_hot); the sequencer's flow (seq_flow) prints its
       leakage at ff_100C_1v95 and its clock current at 50 MHz, awake and asleep, which the
       datasheet publishes beside the vdd rows.
   * - R2
     - serious
     - At ss_cold and codes 0 and 255 the pair splits 72.75 and 47.25 uA, so an 85 uA folding
       source leaves 12 uA in the starved branch, and a header drop of 140 mV comes straight off
       a folding source biased from vdd.
     - Folding sources carry 98 uA, so the starved branch keeps 25 uA. The OTA and CMFB PMOS
       bias diodes sit on vdda beside the devices they bias. The header is long-L.
     - linearity at ss_cold (transfer_monotonic, inl at the end codes), loop at codes 0 and 255,
       supply at ff_hot
   * - R3
     - minor
     - The summing node sits 127.5 R Iu above vcm with R sized up by 11 %, so 141 mV at tt and
       up to 168 mV at the slow, hot, high-resistance crossing.
     - Headroom table corrected and crossings listed.
     - linearity post script prints the smallest array headroom and input-pair room; the
       crossing runs come before the corners close.
   * - R4
     - minor
     - A unit of W L 34 um2 at gm/ID 4 needs L of 25 to 50 um, past the 20.2 um bins; one device
       at L 20 um gives a DNL sigma of 0.17 to 0.21 LSB at ss_cold.
     - The unit is two series devices, W L at least 34 um2.
     - dnl and inl rows, 20 samples at each corner
   * - R5
     - minor
     - At ss_cold, vbp slews about 1 V on 48 pF at 100 uA and the iref line charges from 5 uA
       first, so the output settles at 1.4 to 1.6 us and ready at cycle 80 could come first.
     - The wake budget includes slew and the iref line, the vbp diode is short-channel, and
       the ready count is to be set from the slowest wake run.
     - wake bench at every corner (wake, wake_ready, wake_ready_settled)
   * - R6
     - minor
     - Asleep, a pull-up on a select line fights its inverter, a floating code bit draws
       crowbar current, and 256 lvt units with zero gate drive leak 25 to 75 nA.
     - The driver gates each code bit by a NOR with the inverted enable, so both select lines
       are high in sleep with no pulls, and a floating pin sees an open PMOS stack.
     - supply bench at ff_hot asleep, with code 255 driven and with the code pins floating
       through 1 GOhm
   * - R7
     - minor
     - Rf drawn 0.35 um wide gives about 2.5 mV sigma of offset from the Rf pair times the
       common drop.
     - Rf is 2.85 um wide.
     - offset row, 20 samples at tt, 3 sigma
   * - R8
     - minor
     - Group currents taken from another ngspice run draw other mismatch numbers, so the model
       and the transistors would differ by about 0.085 LSB sigma.
     - Group currents and the transistor sweep are to come from the same run and sample.
     - model_agreement row; the model is not built yet and is listed as open.
   * - R9
     - minor
     - The CPU estimate left out planted faults, which rerun their row at every corner.
     - Faults aim at the loop, wake and array benches.
     - .ci/run prints its wall time; the faults are not built yet and are listed as open.
   * - C1
     - serious (if it held)
     - At ss, 1.62 V and -40 C with a 0.25 V header drop, vdda is 1.37 V. A pfet_01v8 folding
       source needs about 1.30 V of source-gate voltage there, so its bias diode's gate would
       sit near 0.07 V, where no NMOS sink works, and the starved output branch would lose its
       current at codes 0 and 255.
     - Already handled: the folding sources, the output cascodes and every PMOS bias diode on
       vdda are pfet_01v8_lvt. The OTA block bench at ss_cold with vdda 0.25 V below vdd puts
       the folding gate at 522 mV and the cascode gate at 368 mV, keeps 64 mV of saturation room
       on the folding sources and 25.5 uA in the starved branch (OTA as resized for offset). In
       the channel the real header drops 32 mV at ss_cold (header and clamp block bench), and
       the lowest PMOS bias gate on vdda is 585 mV at ss_cold (.ci/run of 2026-12-22).
     - The project's rows pmos_gate_room (lowest PMOS bias gate on vdda, at least 300 mV) and
       fold_branch (smallest output-branch current, at least 10 uA) on the linearity bench at
       every corner; ota_tb at ss_cold with the 0.25 V drop.
   * - C2
     - serious (if it held)
     - Slow and hot, the vbp diode's gm falls with mobility, so the wake settling term grows by
       1.27 to 1.4 times; ready at cycle 90 (about 1.86 us) could rise before the output is
       within 1 mV, and no row ran ss at 105 C.
     - Checked by simulation: at ss, 1.62 V, 105 C with high R and C the output settles to
       within 1 mV at 1.06 us, faster than the 1.13 us at ss_cold, so ready at 1.86 us keeps
       0.80 us of slack (wake bench, stand-in timing pulses, .ci/run of 2026-12-22). With the
       sequencer acting, the slowest wake run is ff_hot at 1.262 us, and ss at 1.62 V and 105 C
       settles at 1.032 us (wake bench, signoff sim of each corner, nominal), so N_ready keeps
       ready at clock edge 90 (1.798 us), 0.54 us after the slowest settle.
     - The project's rows wake_slow_hot and wake_ready_settled_hot on the wake bench at ss_cold
       with the temperature at 105 C.

Review of release 0.3
---------------------

Release 0.3 was read again as a whole, with two cases of the review's own: code and supply steps
on the awake channel with the extracted array (tt, nominal), and an Icarus bench around
thresh_seq. Each finding below names the bench, test or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Code 127 to 128 at tt swung the threshold by up to 447 mV and took 143 ns to come within
       1 mV, and a 100 mV supply step in 2 ns moved it by 34 mV. Each summing node ran beside
       its own side's select tracks (about 1.14 pF of its 1.9 pF), and bit 7's select lines
       switched 12 to 40 ns after bit 0's.
     - The summing tracks run over their own switch drains behind a vdd shield, with the sides
       alternating by row, so each summing node couples at most 4.95 fF to any select line and
       equally to sela and selb. Every slice of thresh_driver is sized to its line's load, both
       lines of a bit are four stages from the code pin, and a line's pull-up waits for the
       other line to fall, so both switches conduct at the crossing. The vcm divider has a
       100 ns pole and the source mirror's gate is decoupled to vdd.
     - code_step and supply_step benches at every corner with the rows code_glitch,
       code_settle and supply_step; the driver bench with the rows driver_skew and
       driver_overlap; `make sum-coupling` for the coupling figures. supply_step stays open
       after three attempts (signoff/pending).
   * - D2
     - serious
     - The datasheet called the sequencer's 424.6 nA of vccd leakage about twice the channel's
       20.4 nA on vdd, where it is 21 times, and the clock added 7.26 uA on vccd asleep.
     - All 12 flip-flops run on the gated clock, which stops asleep and once ready is raised,
       and sleep restarts it without a clock edge. The datasheet publishes the whole macro's
       powered-down current and says that idd_sleep is vdd alone.
     - seq_flow (leakage, clock current awake and asleep), seq_reset (no gated edge at rest),
       the datasheet's supply table
   * - D3
     - serious
     - model_agreement re-adds the same sample's group currents through a transfer fitted on
       the same channel, so it shows superposition and the fit, and the model's wake, the one
       figure it predicts, was 0.28 to 0.39 us early with no figure of its own.
     - The datasheet says what the agreement shows. The model bench runs a transistor wake of
       its own and prints wake_error_us. The model now carries the common mode's overshoot and
       the bias line's tail after the release, fitted on a transistor wake at code 0; three
       attempts are recorded in the design notes (Wake of the model).
     - model_wake bench and row, every corner
   * - D4
     - serious
     - The shared ngspice runner of commit 75da8b5 let a point through that only the transient
       operating point had settled.
     - thresh/ngspice.py refuses "source stepping failed" and "Transient op started" again, and
       the array bench's post script scans its run log the same way.
     - tests/test_ngspice.py and tests/test_array_dnl_post.py feed such logs and expect a
       failure
   * - D5
     - serious
     - A sleep pulse across a clock edge while ready let ready rise again for 39 ns while the
       channel powered down.
     - Sleep sets the synchroniser's first stage at once, and ready stays masked until the
       re-wake completes.
     - seq bench with sleep pulses of 0.2, 1.5 and 2.5 clock periods at several phases, checked
       by tb/seq_expect.py, and tests/test_seq_expect.py
   * - D6
     - minor
     - The pending wake_fast row quoted the 105 C figure as a corner figure, the datasheet gave
       no clock range, and the vcm divider's res_high_po was 1 um wide.
     - Figures corrected, the clock range stated, and the divider drawn 0.69 um wide with the
       same resistance.
     - signoff/pending, the datasheet

Review of release 0.4
---------------------

Release 0.4 (commit 8356871) was read again as a designer would, with a fresh-clone run of
.ci/run and copies of the tt linearity sweep deck run with ngspice's iteration count. Each finding
names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - CI took 4,118 s and 27,984 CPU s on a fresh clone, against 30 minutes and 12,000 CPU s.
       The 80 sweeps of 256 codes that the linearity and model rows ask for made most of it,
       and the tt sweep took 13,869 Newton iterations, against 1,556 with ideal select lines.
     - Partly fixed. Each sweep now prints sweep_iterations, and the design notes (Select driver
       at DC) record where the iterations go and five attempts. The last two are kept: a half
       step before each code on which bench conductances hold the loop, so continuation no
       longer fails, and a select slice whose PMOS gate takes the sense through a transmission
       gate. The tt sweep takes 8,652 iterations, still over 3,000, so sweep_iterations stays in
       signoff/pending; the sweeps' CPU fell by about a third in the .ci/run of cc3f4b4, whose
       wall and CPU seconds (2,536 s, 17,986 CPU s) stay over their limits (ci_time).
     - rows sweep_iterations (tt, nominal), sweep_fallbacks (20 samples, every corner) and
       model_sweep_fallbacks (5 samples, every corner); `make sweep-check` within 1 uV; the
       CPU table that .ci/run prints
   * - E2
     - minor
     - benches/code_step_post.py was said to print an unreadable wave's error and exit 0.
     - The landed script already exits 1 on a WaveError. Run on a table with one row and on a
       sequence cut short, it printed the error and exited 1. No change to the script.
     - tests/test_steps.py feeds it a table with one row, a sequence cut halfway and a file cut
       mid-row, and expects a non-zero exit and no glitch figure
   * - E3
     - minor
     - code_step at tt: 127 to 128 spikes to -10.7 mV for about 1 ns, and 128 to 127 rises to
       +7 mV about 15 ns after the edge and recovers in about 50 ns with a 1.1 mV undershoot,
       with no note of the charge that makes it.
     - No design change. From one run with the summing, steering and select nodes saved, the
       spike is select-line charge put through the switch gates before the OTA answers (a low
       line is dragged to -0.80 V while its partner falls), and the bump is charge that the
       steering nodes carry across during the overlap and leave on the new summing node, which
       Rf then drains with RfCf of 16 ns. The undershoot is 0.14 mV from final, not 1.1 mV.
       The probed units explain a third of the bump's 23 fC, and the rest comes from units of
       bits 1 to 6 that the run did not probe (design notes, Code step at mid-scale).
     - design notes; code_glitch and code_settle at every corner
   * - E4
     - minor
     - The range and 2 mV step stood without conditions, three corners as the span's bounds,
       and an R-tracking reference as leaving a few percent.
     - Range called nominal, and Span and the reference restated.
     - the datasheet and README
