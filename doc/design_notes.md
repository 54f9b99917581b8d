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
| The typical 256-code sweep of the whole channel takes about 10 minutes of CPU | a code step changes up to eight bits at once; Newton from the previous point then fails and ngspice falls back to dynamic gmin stepping (about 400 iterations at about 3.5 ms each). A single bit edge converges from the previous point in about 130 iterations; loosening vntol or reltol, raising itl2, static gmin or source stepping, finer sub-steps and rshunt did not help | open: a Gray-code path (one bit edge a step) halved the iterations on codes 0 to 16 (linearity deck cut to those codes, tt, schematic), but on the full typical sweep (linearity, tt, schematic) 254 of 256 points still fell back and the run took as long, so the bench keeps the plain binary order. The cause is not found: ngspice's linear prediction from the two previous points is not it, because holding each code for a second sweep point left the fallbacks on the code changes and cost the held points almost nothing (linearity deck cut to codes 100 to 116, tt, schematic, not committed) |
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
