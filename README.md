# Oropipe

Oropipe is the first stage of the 8-bit, 40 MS/s pipelined ADC of a silicon-strip tracker readout
chip. It is a fully differential 1.5-bit multiplying DAC with a flip-around, bottom-plate sampled
capacitor network and one telescopic cascode OTA, built on IHP SG13G2 with sg13_hv devices for a
3.0 to 3.6 V supply and -20 to 85 C. The residue 2Vin - D*Vref must settle to 1/512 of the 2 Vpp
full scale within the amplify phase. A RANGE pin selects 40 MS/s or a 10 MS/s mode at a quarter of
the bias.

The SC common-mode feedback is reset in the sampling phase (outputs to vcmo, the CMFB node to a
replica's vcmfb_ref), so the loop starts right in the first cycle after power-up and after a RANGE
change. The CMFB node's reset opens on p1, ahead of the top plates, so the sense capacitors store
the outputs before the input switches kick the plates.

```
 vinp/vinn --+--> sampler (TGs) --> caparray Cs, Cf --> summing nodes --> ota --+--> voutp/voutn
             |        ^ refp/refn/vcmo switches              vcmi in p1         |    (to the next stage)
             |        |                                                          +-- SC-CMFB, reset in p1
             +--> comparator x2 <-- ladder (+-Vref/4)          bias (ibias, range) --> ota, ready
                      | qhi, qlo, decision flags
                      +--> decode: phase buffers, D, one-hot reference enables, d1 d0 on vddd
```

Every block is at transistor level on the kit's devices and passives. The leaf cells are xschem
schematics drawn by hand in xschem/ (the decode from its own inverter, NAND, NOR and transmission
gate cells), and the stage itself is spice/oropipe.spice. The OTA and the Cs/Cf array are also
drawn, by KLayout scripts in layout/, and every bench of the stage simulates those two from their
extracted netlists (capacitance only) and the other blocks from their schematics.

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
ended. The hold latch that keeps them through p1 is in the decode.

## Power-up and RANGE

Ramp refp, refn, vcmo, vcmi and the input common mode with vdd, and never above it. Below about
0.8 V of supply the reference switches cannot be held open, so a reference that leads the supply
can meet another one on a Cs plate. The bias block raises ready once vdd is above its detector's
threshold (2.27 V at tt, 2.59 V at ss_cold, 1.88 V at ff_hot in the bias ready testbench) and the
bias current is present, and every reference enable waits for ready. You can change RANGE together
with the clock at a p1 boundary. The stage recovers within the range_recovery row.

## Results

Every figure below comes from one CI run of this version (.ci/run on a clean clone with an empty
HOME, which runs `make test` and with it `signoff run` on each configuration in signoff/), read
from the run folders of its `signoff run signoff/oropipe.toml`. In that configuration the OTA and
the Cs/Cf array are simulated extracted (capacitance only) and every other block from its
schematic. Limits are the specification's, and the power rows are judged at tt only.

| row | limit | tt 40 | tt 10 | ss_cold 40 | ss_cold 10 | ss_hot 40 | ss_hot 10 | ff_hot 40 | ff_hot 10 |
|---|---|---|---|---|---|---|---|---|---|
| residue error (mV) | <= 3.906 | 1.36 | 1.06 | 1.19 | 0.89 | 2.75 | 0.92 | 1.48 | 1.00 |
| output CM error (mV) | <= 10 | 2.3 | 2.8 | 2.9 | 1.8 | 4.5 | 1.2 | 2.4 | 3.9 |
| power (mW) | <= 3.2 and <= 1.0 at tt | 2.82 | 0.79 | 2.33 | 0.66 | 2.39 | 0.67 | 3.39 | 0.96 |
| both decisions, sides missing | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| held code errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| OTA gain over the swing (dB) | >= 60 | 66.8 | 71.6 | 68.7 | 72.8 | 65.3 | 71.2 | 61.2 | 67.2 |
| phase margin, differential (deg) | >= 60 | 75.1 | 78.3 | 74.9 | 78.1 | 76.7 | 79.8 | 75.0 | 78.5 |
| phase margin, CMFB (deg) | >= 60 | 91.3 | 90.6 | 90.7 | 89.7 | 91.9 | 90.8 | 92.2 | 91.5 |
| input noise at 85 C, estimate (uV) | <= 250 | 140 | 135 | 137 | 131 | 137 | 131 | 146 | 123 |
| start-up (cycles) | <= 32 | 4 | 4 | 10 | 4 | 11 | 4 | 2 | 4 |
| two references on at power-up | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sampler Ron (ohm) | <= 300 | 180 | 257 | 287 | 139 |

With 30 mismatch samples at tt and 40 MS/s, the upper comparator's threshold error spans -25.7 to
+35.2 mV and the lower one's -31.7 to +18.2 mV (mean +-3 sigma) against +-60 mV, and the stage's
residue error with each sample's zero-input error removed (residue_linearity) is 1.72 mV at worst.
The untrimmed residue error with mismatch (residue_offset) reads 14.95 mV at worst, with 19 of 30
samples above 3.906 mV, because the OTA offset is not stored in p1. That row stays open in
signoff/pending.

The drawn cores alone, from the same CI run: the OTA's gain over the swing is 61.2 dB at worst
(ff_hot, 40 MS/s) in signoff/ota.toml, and the array's Cs/Cf error is 0.0061 % at worst (ff_hot)
against 0.05 % in signoff/caparray.toml, which ended in SIGNOFF PASS.

The CI run ended with exit 0: signoff/caparray.toml and signoff/ota.toml SIGNOFF PASS, signoff/oropipe.toml SIGNOFF OPEN (22 of 29 spec items met, the rest on signoff/pending, the planted sampler fault caught). It took 562 CPU minutes and 72 minutes of wall time on 8 cores, against an aim of 240 CPU minutes and 30 minutes. range_step read 1 cycle at tt, ss_cold and ff_hot and 2 at ss_hot, against 16.

The design targets that are not rows and are still missed are listed in signoff/pending with
their figures and attempts: the wrong-way swing at the flip (0.25 to 0.42 V against 0.1 V), the CM
loop gain (18.7 to 21.2 dB against 30 dB), device voltages (vds_max 3.34 to 3.99 V, 279 devices
held above 3.31 V at ff_hot, where the supply is 3.6 V), the decision time at ss_hot, the late
decision path and the ladder's recovery with mismatch.

## Testbenches

| bench | what it runs |
|---|---|
| stage | whole stage, 18 cycles of a 16-code staircase with codes at both thresholds +-2, +-8 and +-16 mV, next-stage load, read settled |
| offset | whole stage, a short staircase (zero, either side of each threshold, both full-scale ends), 30 mismatch samples at tt |
| startup | supply ramp with the clock running, each range at its own rate, then a 1 us watch |
| range_step | RANGE and the clock change together at a p1 boundary, 40 to 10 to 40 MS/s, 24 cycles after each edge |
| ota_ac | OTA, bias and caps in the amplify configuration, differential and CM loops broken in turn, gain at 0 and +-0.5 V per side |
| noise | `.noise` of the sampling network and the amplify loop, plus sampled kT/C |
| comparator | clocked binary search for both trip points through the stage's sampler and phase buffers, with the ladder |
| sampler_ron | resistance of the Cs input switch over the 1.15 to 2.15 V input range |
| ota_gain (signoff/ota.toml) | the drawn OTA's gain over the output swing |
| caparray_ratio (signoff/caparray.toml) | Cs/Cf of each half from the extracted array |

benches/decode_timing.sp and benches/ready.sp are block testbenches of the decode and of the bias
block's ready detector that you run by hand with ngspice from a folder that holds the kit's
.spiceinit.

## Layout

The OTA with its CMFB and the Cs/Cf array are drawn, each by a short KLayout script that places
the kit's PCells (layout/ota.py, layout/caparray.py). The OTA's input pair is split into ten units
a side in common centroid with a dummy at each end of the row, its cascodes, loads and tail sit in
ABBA rows, and its two sense capacitors lie side by side. The array is a 4x4 common centroid of
125 fF units (Cs+, Cf+, Cs-, Cf- each on both diagonals) in one ring of dummies. Both are ringed by
substrate ties, and the OTA has a tie strip between its rows. signoff/ota.toml and
signoff/caparray.toml check each core for DRC and LVS and hold it to a row of its own on the
extracted netlist. signoff/oropipe.toml simulates both cores from their extracted netlists
(capacitance only), so spice/oropipe.spice carries no estimated wire load on the summing nodes and
plates. The loads that stay there are routes outside the drawn cores, such as the outputs' 500 um
to the next stage.

![OTA layout](doc/ota_layout.png) ![Cs/Cf array layout](doc/caparray_layout.png)

The OTA brings its CMFB sense node (cmfb) and the gates of its tail's CMFB half (cmg) out as two
pins, which the stage joins, so that the loop testbench can break the CM loop on a real net. Both
loop testbenches read the saturation margins from replicas of the OTA's devices driven from its
nets, so they run on the extracted OTA as on the schematic.

tools/rules.py measures two of the kit's rules on both layouts and prints the worst distance
against each: LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing
beside wide lines on Metal1 (0.22 um), Metal2 to Metal5 (0.24 um) and TopMetal2. Its tests draw
small cases on both sides of each limit.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first
lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| ota_ring_only.patch | the OTA script draws only the outer substrate ring, without the strips between its rows | `make rules` (LU.b), in signoff/ota.toml |
| sampler_pmos_gate.patch | the pmos of the positive Cs input switch takes p1d instead of p1db on its gate | row sampler_ron, in signoff/oropipe.toml |

The fault that must move a model figure and the logic fault come with the model and the
correction logic.

## Using it

You need ngspice, xschem, KLayout with its Python module, Magic, Netgen, Python 3 with NumPy, the
IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which
judges every bench against the specification's rows. Only a run that ends in SIGNOFF PASS is
signed off.

| command | what it does |
|---|---|
| `make typical` | netlists every cell and draws the cores, then runs the stage at tt and prints its figures |
| `make test` | runs the unit tests and the rule measurement, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make layouts` | draws the OTA and the array into build/gds/ |
| `make rules` | measures latch-up reach and wide-line spacing on both layouts |
| `make pictures` | renders doc/ota_layout.png and doc/caparray_layout.png from the layouts |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (outside CI, doc/crossings.md) |

The schematics in xschem/ are drawn by hand and are the sources. The Makefile netlists them into
build/xschem/. Before any size changed, each drawn netlist was matched against the first cut's
generated one with netgen, and doc/netgen/ holds the results. tools/results_table.py prints a
results table from build/signoff/*/spec/values.csv once a `signoff run` has finished.

Design failures met so far, each with its cause and fix, are in doc/design_notes.md, the review
findings with their covering runs in doc/design_review.rst, and the crossing runs in
doc/crossings.md.
