# bei-thresh

bei-thresh is an 8-bit differential threshold DAC for the supply-droop detectors of a
multi-core processor, built as a hard macro on SKY130. A code k from 0 to 255 sets the
comparator threshold V(outp) - V(outn) to R Iu (2k - 255) with R Iu = 1 mV, so the range is
-255 to +255 mV in 2 mV steps. A shared 16 x 16 array of cascoded PMOS unit sources (255 units
and one dummy) forms a coarse and a fine 4-bit binary DAC, whose complementary currents are
steered into a fully differential folded-cascode OTA wired as a transimpedance stage with
res_high_po feedback. A continuous-time resistive-sense CMFB sets the output common mode to
0.43 vdd. The channel sleeps behind a vdda header with its outputs clamped.

```
 iref ──► thresh_bias ──vbp,vbpc──────────┐
 bias_en ─┘  │ │  └─ vcm = 0.43 vdd        ▼
             │ └──── OTA and CMFB biases  thresh_array  16 x 16 units
 code[7:0] ─► thresh_driver ─ sela/selb ──►  │        │
                                          suma         sumb
                                          │  ┌─Rf‖Cf─┐ │
                                     thresh_ota (folded cascode) ──► outp, outn ─► 2 pF each
                                     thresh_cmfb ◄── sense ─┘
 bias_en ─► thresh_header (vdda)    clamp ─► thresh_clamp
```

## Results

The figures below come from one nominal run of the linearity bench at tt under
`signoff sim` on the schematic netlists, with every block as transistors (about 20 minutes of
CPU for the 256-code sweep). The other benches and corners have not run yet, so those rows
stand open in signoff/pending with their reasons.

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| transfer_typ | 499.8 to 520.2 mV | 495.4 mV, missed | linearity, tt, schematic |
| transfer_monotonic | at least 1.0 mV | 1.94 mV at tt | linearity, tt, schematic |
| dnl, inl, offset | 0.5 LSB, 1 LSB, 4 mV | nominal only: DNL -0.004 to 0.002 LSB, INL -0.093 to 0.093 LSB, offset 0.0 mV | linearity, tt, no mismatch, schematic |
| pm_diff, pm_cm | at least 55 deg | not measured | loop, every corner, schematic |
| wake, wake_ready, wake_ready_settled | 2 us | not measured | wake, every corner, schematic |
| idd_active, idd_sleep | 550 uA, 200 nA | not measured | supply, tt and ff_hot, schematic |
| noise (stretch) | 600 uV | not measured | noise, every corner, schematic |

## Use

You need the SKY130 PDK under $PDK_ROOT, ngspice, Python 3 with the packages in
requirements.txt, and `signoff`, the project's sign-off tool, which this project needs and
does not contain. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off.

| Command | What it does |
|---|---|
| `make test` | the test command: runs the INL/DNL measurement tests |
| `make typ` | sweeps all 256 codes at DC at typical through `signoff sim`, prints whether the transfer is monotonic and writes build/transfer_tt.png |
| `make gmid` | sweeps the kit's devices in ngspice at tt, ss_cold and ff_hot into gm/ID tables under build/gmid |
| `make slow`, `make fast` | every channel bench at ss_cold or ff_hot |
| `make blocks`, `make crossings` | the block benches at the three corners or at the crossings |
| `make signoff` | `signoff run` on the channel configuration |
| `.ci/run` | what CI runs: installs, tests, `signoff run` on every configuration, open items |

The supply rows measure the analog supply vdd alone. The wake-up sequencer will run on its
own always-on logic supply vccd, and its leakage and clock current will come from the
standard-cell Liberty views through its flow. The specification names scipy and gdstk for the
measurement and layout scripts; neither is used yet, so neither is installed.
