# Oropipe

Oropipe is the first stage of the 8-bit, 40 MS/s pipelined ADC of a silicon-strip tracker readout
chip. It is a fully differential 1.5-bit multiplying DAC with a flip-around, bottom-plate sampled
capacitor network and one telescopic cascode OTA, built on IHP SG13G2 with sg13_hv devices for a
3.0 to 3.6 V supply and -20 to 85 C. The residue 2Vin - D*Vref must settle to 1/512 of the 2 Vpp
full scale within the amplify phase. A RANGE pin selects 40 MS/s or a 10 MS/s mode at a quarter of
the bias.

The SC common-mode feedback is reset in the sampling phase (outputs to vcmo, the CMFB gate node to a
replica's vcmfb_ref), so the loop starts right in the first cycle after power-up and after a RANGE
change.

```
 vinp/vinn --+--> sampler (TGs) --> caparray Cs, Cf --> summing nodes --> ota --+--> voutp/voutn
             |        ^ refp/refn/vcmo switches              vcmi in p1         |    (to the next stage)
             |        |                                                          +-- SC-CMFB, reset in p1
             +--> comparator x2 <-- ladder (+-Vref/4)          bias (ibias, range) --> ota
                      | qhi, qlo
                      +--> decode: phase buffers, D, one-hot reference enables, d1 d0 on vddd
```

Every block is at transistor level on the kit's devices and passives. Nothing is drawn yet, so
every figure below is from the schematic with estimated wire loads, not from an extracted layout.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vinp, vinn | in | 1.65 V common mode, 2 Vpp differential full scale | input |
| voutp, voutn | out | 1.65 V common mode | residue, drives the next stage |
| refp, refn | in | 2.15 V, 1.15 V | reference, Vref = 1 V differential |
| vcmo | in | 1.65 V | signal and residue common mode |
| vcmi | in | 1.40 V | OTA input common mode, sinks 10 uA from the bias block |
| ibias | in | 10 uA pushed in | bias current |
| range | in | CMOS on vdd | 1: 40 MS/s, 0: 10 MS/s |
| p1, p2 | in | CMOS on vdd | non-overlapping phases, p1 samples, p2 amplifies |
| d1, d0 | out | CMOS on vddd | stage code: 10 (+1), 01 (0), 00 (-1), held from p2 to the next p2 |
| vdd, vddd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 | vddd feeds only the d1 d0 buffers |

The correction logic captures d1 d0 on the rise of p1, when they hold the decision of the p2 just
ended.

## Results at typical

These figures come from the tt runs of `signoff run` in `make test`, as .ci/run ran it on a clean
clone of this version, on the schematic (tt, 3.3 V, 27 C unless stated). The noise row is an estimate from `.noise` of both phases plus
sampled kT/C.

| row | limit | 40 MS/s | 10 MS/s | bench |
|---|---|---|---|---|
| residue error | <= 3.906 mV | 1.33 mV | 1.21 mV | stage |
| power | <= 3.2 mW, <= 1 mW | 2.69 mW | 0.80 mW | stage |
| OTA DC gain | >= 60 dB | 71.8 dB | 74.8 dB | ota_ac |
| phase margin, differential | >= 60 deg | 71.4 deg | 75.1 deg | ota_ac |
| phase margin, CMFB | >= 60 deg | 88.5 deg | 87.7 deg | ota_ac |
| input noise, 85 C (estimate) | <= 250 uV | 150.7 uV | 142.0 uV | noise |
| start-up, cycles to settle | <= 32 | 7 | 6 | startup |
| upper threshold error, mean + 3 sigma | within +-60 mV | 59.1 mV | worse of the two rates | comparator, 30 samples |
| lower threshold error, mean - 3 sigma | within +-60 mV | -51.7 mV | worse of the two rates | comparator, 30 samples |

The stage bench also prints a closed-loop time constant of 1.09 ns at 40 MS/s, 12.0 ns phases with
0.50 ns gaps, and the decode's edge order.

In `make test` (`signoff run` at every corner), the residue error, start-up, gain, phase margin
and noise rows are met at ss_cold, ss_hot and ff_hot as well. The offset bench, with 30 mismatch
samples at tt, reads a residue error above 3.906 mV in 18 samples (worst 29.4 mV), because the OTA
offset is not stored in the sampling phase. At ss_hot the start-up bench sees two reference
enables above half the supply together for 0.91 ns while the supply passes 1.2 V. The threshold
rows are judged at tt, and a separate run of 30 samples at ff_hot reads 65.6 mV for the upper
threshold, above the limit. Every row or part not met yet is listed in signoff/pending, with its
best figure, and the run ends in SIGNOFF OPEN.

## Testbenches

| bench | what it runs | CPU time at tt |
|---|---|---|
| stage | whole stage, 18 cycles of a 16-code staircase, next-stage load | 3.5 min at 40 MS/s, 4.3 min at 10 MS/s |
| startup | supply ramp with the clock running, then one RANGE edge (1 to 0 at 40 MS/s, 0 to 1 at 10 MS/s) | 4.8 min at 40 MS/s, 4.5 min at 10 MS/s |
| offset | whole stage, three codes around zero, 30 mismatch samples at tt | 1.4 min a sample (before the KLU solver) |
| ota_ac | OTA, bias and caps in the amplify configuration, both loops broken in turn | 1 s |
| noise | `.noise` of the sampling network and the amplify loop | 2 s |
| comparator | clocked binary search for both trip points with the ladder | 14 s a sample |

benches/decode_timing.sp is a block testbench of the decode that you run by hand with ngspice
from a folder that holds the kit's .spiceinit.

## Using it

You need ngspice, xschem, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command of this workplace, which judges every bench against the specification's rows.
Only a run that ends in SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make typical` | draws and netlists every cell, then runs the stage at tt and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

The device tables in xschem/src/ are the sources. `xschem/draw.py` generates each schematic in
xschem/ from its table, and the Makefile netlists the schematics into build/xschem/. The stage
itself is spice/oropipe.spice.
