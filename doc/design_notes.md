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
| The typical 256-code sweep of the whole channel takes about 20 minutes | each DC point falls back to gmin stepping with the drivers and the bias as transistors | open; the operating point of the whole channel is the next thing to mend |
| The typical span is 495.4 mV, under 499.8 mV (linearity, tt, schematic) | Rf of l 96 um was set before the bias gave its final unit current | open; about 98.6 um restores 510 mV |
