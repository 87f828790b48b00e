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
threshold (2.27 V at tt, 2.59 V at ss_cold, 2.24 V at ss_hot and 1.88 V at ff_hot, on the schematic, in
benches/ready.sp run by hand with ngspice) and the
bias current is present, and every reference enable waits for ready. You can change RANGE together
with the clock at a p1 boundary. The stage recovers within the range_recovery row.

## Results

Every figure below comes from the CI run of commit 6247814 (.ci/run on a clean clone with an empty
HOME, which runs `make test` and with it `signoff run` on each configuration in signoff/). The
tables were printed by `tools/results_table.py --margin` from that run's
build/signoff/*/spec/values.csv and are pasted here unchanged. Limits are the specification's; the power rows are judged at tt only.
Each figure carries the netlist it was simulated on: `x` the drawn block's extracted layout
(capacitance only), `sx` the whole stage with the OTA and the Cs/Cf array extracted and every other
block from its schematic (signoff itself labels such a run 'schematic', because some cells are),
`m` the model with its parameters from block runs on those same netlists, and `l` the correction
logic's RTL benches and flow. The margin is the smallest distance of any figure of a row to its
limit, negative where the limit is missed.
A row with mismatch samples shows its worst sample, and a 3-sigma row its span, mean - 3 sigma to
mean + 3 sigma. The comparator rows with samples (threshold_hi, threshold_lo and their _corners
rows) run at 40 MS/s; range_recovery steps 40 to 10 to 40 MS/s; sampler_ron is a DC sweep.

oropipe

| row | limit | unit | tt 40 | tt 10 | tt | ss_cold 40 | ss_cold 10 | ss_cold | ss_hot 40 | ss_hot 10 | ss_hot | ff_hot 40 | ff_hot 10 | ff_hot | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | <= 3.906 | mV | 1.36 sx |  |  |  |  |  |  |  |  |  |  |  | 2.546 |
| residue_error | <= 3.906 | mV | 1.36 sx | 1.065 sx |  | 1.188 sx | 0.8901 sx |  | 2.754 sx | 0.9175 sx |  | 1.484 sx | 0.9982 sx |  | 1.152 |
| ota_gain | >= 60 | dB | 66.84 sx | 71.56 sx |  | 68.7 sx | 72.83 sx |  | 65.29 sx | 71.23 sx |  | 61.19 sx | 67.2 sx |  | 1.192 |
| pm_diff | >= 60 | deg | 75.05 sx | 78.32 sx |  | 74.91 sx | 78.11 sx |  | 76.72 sx | 79.83 sx |  | 75.04 sx | 78.48 sx |  | 14.91 |
| pm_cmfb | >= 60 | deg | 91.25 sx | 90.57 sx |  | 90.66 sx | 89.73 sx |  | 91.92 sx | 90.79 sx |  | 92.21 sx | 91.51 sx |  | 29.73 |
| noise | <= 250 | uV | 140.4 sx | 134.9 sx |  | 137.3 sx | 130.6 sx |  | 137.3 sx | 130.6 sx |  | 145.5 sx | 123.1 sx |  | 104.5 |
| threshold_hi | >= -60 and <= 60 | mV |  |  | -25.73 to 35.17 sx |  |  |  |  |  |  |  |  |  | 24.83 |
| threshold_lo | >= -60 and <= 60 | mV |  |  | -31.7 to 18.21 sx |  |  |  |  |  |  |  |  |  | 28.3 |
| power_40msps | <= 3.2 | mW | 2.82 sx |  |  |  |  |  |  |  |  |  |  |  | 0.3801 |
| power_10msps | <= 1.0 | mW |  | 0.7947 sx |  |  |  |  |  |  |  |  |  |  | 0.2053 |
| startup | <= 32 | cycles | 4 sx | 4 sx |  | 10 sx | 4 sx |  | 11 sx | 4 sx |  | 2 sx | 4 sx |  | 21 |
| model_agreement | <= 0.3 | LSB | 0.05274 m | 0.04923 m |  | 0.04277 m | 0.05257 m |  | 0.1837 m | 0.04681 m |  | 0.09207 m | 0.08787 m |  | 0.1163 |
| model_sndr | >= 48 | dB | 49.47 m | 49.48 m |  | 49.47 m | 49.49 m |  | 49.47 m | 49.48 m |  | 49.45 m | 49.47 m |  | 1.45 |
| model_inl | <= 0.5 | LSB | 0.1212 m | 0.09185 m |  | 0.1244 m | 0.08593 m |  | 0.1212 m | 0.09185 m |  | 0.1212 m | 0.1377 m |  | 0.3623 |
| logic_bench | <= 0 | errors |  |  | 0 l |  |  |  |  |  |  |  |  |  | 0 |
| logic_reset | <= 0 | outputs |  |  | 0 l |  |  |  |  |  |  |  |  |  | 0 |
| flow_violations | <= 0 | violations |  |  | 0 l |  |  |  |  |  |  |  |  |  | 0 |
| flow_setup_slack | >= 0 | ns |  |  | 9.21 l |  |  |  |  |  |  |  |  |  | 9.21 |
| flow_hold_slack | >= 0 | ns |  |  | 0.1 l |  |  |  |  |  |  |  |  |  | 0.1 |
| residue_offset | <= 3.906 | mV | 14.95 (30 samples) sx |  |  |  |  |  |  |  |  |  |  |  | -11.04 |
| residue_linearity | <= 3.906 | mV | 1.721 (30 samples) sx |  |  |  |  |  |  |  |  |  |  |  | 2.185 |
| both_decisions | <= 0 | sides | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 |
| range_recovery | <= 16 | cycles |  |  | 1 sx |  |  | 1 sx |  |  | 2 sx |  |  | 1 sx | 14 |
| sampler_ron | <= 300 | ohm |  |  | 180.4 sx |  |  | 257.4 sx |  |  | 286.5 sx |  |  | 138.6 sx | 13.48 |
| output_cm | <= 10 | mV | 2.341 sx | 2.843 sx |  | 2.857 sx | 1.846 sx |  | 4.478 sx | 1.169 sx |  | 2.442 sx | 3.875 sx |  | 5.522 |
| held_code | <= 0 | reads | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 |
| one_reference | <= 0 | events | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 sx | 0 sx |  | 0 |
| threshold_hi_corners | >= -60 and <= 60 | mV |  |  |  |  |  | -24.4 to 34.4 sx |  |  | -26.57 to 33.84 sx |  |  | -26.82 to 36.26 sx | 23.74 |
| threshold_lo_corners | >= -60 and <= 60 | mV |  |  |  |  |  | -31.28 to 17.16 sx |  |  | -30.84 to 19.61 sx |  |  | -33.34 to 19.64 sx | 26.66 |
| threshold_hi_10msps | >= -60 and <= 60 | mV |  | 6.562 sx |  |  | 6.562 sx |  |  | 5.316 sx |  |  | 6.576 sx |  | 53.42 |
| threshold_lo_10msps | >= -60 and <= 60 | mV |  | -6.562 sx |  |  | -6.562 sx |  |  | -5.316 sx |  |  | -6.576 sx |  | 53.42 |

ota

| row | limit | unit | tt 40 | tt 10 | ss_cold 40 | ss_cold 10 | ss_hot 40 | ss_hot 10 | ff_hot 40 | ff_hot 10 | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_swing | >= 60 | dB | 66.83 x | 71.94 x | 68.7 x | 72.83 x | 65.28 x | 71.23 x | 63.06 x | 68.59 x | 3.056 |

caparray

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| ratio_error | <= 0.05 | % | 0.005517 x | 0.005025 x | 0.005023 x | 0.006115 x | 0.04389 |

residue_offset is missed: the untrimmed residue error with mismatch reads 14.95 mV at worst, with 19
of 30 samples above 3.906 mV, because the OTA offset is not stored in p1. With each sample's
zero-input error removed (residue_linearity) the worst is 1.72 mV. The row stays open in
signoff/pending with its reason.

That CI run ran on a clean clone of commit 6247814 and ended with exit 2, because signoff/oropipe.toml
gave SIGNOFF FAIL on one planted fault: ladder_tap_one_up moves both thresholds beyond the
comparator bench's 80 mV search, so its row was not measured rather than missed, and signoff counts
only a row that goes from pass to fail. That fault is now a listed miss on signoff/pending. Apart
from it, oropipe met 28 of 29 spec items with the rest on signoff/pending, and the sampler and
late-capture faults were caught. signoff/caparray.toml and signoff/ota.toml gave SIGNOFF PASS with
the OTA ring fault caught. The OTA cascode fault (ota_cascode_short) was added after that run and
was checked by `signoff run signoff/ota.toml` on a clean copy of the project, which gave SIGNOFF
PASS with both OTA faults caught (gain_swing 56.9 dB at ff_hot, 40 MS/s, under the fault). The CI
run took 565 CPU minutes and 74 minutes of wall time on 8 cores, against an aim of 240 CPU minutes
and 30 minutes, which is missed: the start-up bench on the extracted OTA takes about 20 CPU
minutes a run, the stage bench about 7, the model bench 6 to 9, and the comparator rows run 120
mismatch samples of about 70 s each.

The design targets that are not rows and are still missed are listed in signoff/pending with
their figures and attempts, from the same run: the wrong-way swing at the flip (0.25 to 0.42 V
against 0.1 V), the CM loop gain (18.7 to 21.2 dB against 30 dB), device voltages (vds_max 3.33 to
3.99 V and vgs_max 3.55 to 4.22 V; 5 devices held above 3.3 V at ss_hot and 40 MS/s, 279 at ff_hot
where the supply is 3.6 V, each named in the stage bench's post.log), the comparator decision at
ss_hot (0.77 to 0.81 ns against 0.6 ns), the late decision path and the ladder's recovery with
mismatch (up to 1.66 mV against 1 mV).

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
| model | the model's block decks, the model, and an 11-code staircase of the whole stage for agreement |
| dec_bench | the correction logic's vector testbench and reset test in Icarus |
| dec_flow | the correction logic through the stock OpenROAD flow, slow and fast corners |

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

## Model

model/oropipe_model.py is the stage in NumPy and SciPy. The settled residue is
(1 + Cs/Cf) Vin - (Cs/Cf) D Vref, scaled by the array's Cf over the effective Cf of the amplify
phase and divided by 1 + 1/(A beta), with A read from the OTA's gain over the swing at the
residue's own level. The output then slews and settles on one pole over the amplify time, the two
thresholds carry their own offsets, and kT/C and the amplify phase's .noise figure are added as
seeded noise. The stage is chained with an ideal 7-bit back end and the correction of oropipe_dec,
and the model prints the SNDR of a coherent sine (4096 points) and the INL from the histogram of
a seeded ramp.

The bench `model` (model/bench.py) takes every parameter from short block decks at the corner and
range that it runs at, through signoff's header and netlist, and writes them to model_params.json
in its run folder.

| parameter | deck |
|---|---|
| gain over the swing, effective Cf, beta with the summing-node capacitance, slew, settling time constant | model/amplifier.sp |
| Cs and Cf of each side | model/caparray.sp |
| offsets of both thresholds | model/comparator_trip.sp |
| kT/C and the amplify phase's noise (estimate from .noise) | model/noise.sp |

It then runs an 11-code staircase of the whole stage (model/transfer.sp) and prints agreement_lsb,
the largest difference between the transistors' residue and the model's at the transistors' own
D, in LSBs of 7.8125 mV. The difference left is mostly input-dependent charge injection, which the
model does not carry (up to 1.44 mV at ss_hot and 40 MS/s). A failed simulation, a missing figure
or a garbled parameter file stops the bench with an error. The model's tests (tests/test_model.py,
tests/test_parameters.py) check the ideal stage against 2Vin - D Vref at every code, apply a
flipped Vref sign and a doubled noise to copies of the model, and give each extractor a signal
with a known answer.

## Correction logic

rtl/oropipe_dec.sv turns the stage code and the back end's 7-bit code into the 8-bit output. It
runs in the core domain (vddd) and is clocked by p1.

| port | direction | width | use |
|---|---|---|---|
| p1 | in | 1 | clock, the sampling phase |
| rst_n | in | 1 | asynchronous reset, active low |
| d1, d0 | in | 1 each | stage code d = D + 1, held by the decode from p2 through the next p1 |
| backend | in | 7 | back-end code of the same sample, BACKEND_LATENCY p1 cycles later |
| code | out | 8 | 64 d + backend, saturated to 255, registered on p1 |

d1 d0 are captured on the rise of p1 and delayed by BACKEND_LATENCY (default 4) registers to meet
the back end's code. The code 11 is never made by the stage and reads as d = 3, so the output
saturates at 255. Reset sets the delay line to d = 01 and the output to 0.

tb/run.py runs two Icarus testbenches. tb/oropipe_dec_tb.sv reads tests/cases/dec_vectors.txt,
which `python3 model/oropipe_model.py vectors tests/cases/dec_vectors.txt` generates from the
model with a fixed seed, drives d1 d0 unknown from half a period after each p1 rise until 3 ns
later, and checks every output. tb/oropipe_dec_reset_tb.sv counts output bits that are x or z in
reset and after it. A missing or short vector file fails the bench.

flow/run.py takes the logic through the kit's stock OpenROAD flow ($FLOW_HOME) for ihp-sg13g2
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate, at
40 MHz on p1. d1 and d0 arrive 12.5 to 15.5 ns after the rise of p1, which covers the hold latch
and the level-down. It prints routing, antenna, DRC and slew, fanout and capacitance violations
as one count, and the worst setup and hold slack of both corners. The kit's KLayout deck also
reports its density and coverage rules on the 95 um block. These hold over the whole chip, whose
fill meets them, so they are printed apart and not counted. The flow's `make lvs` fails as
installed and is not run, so the logic's layout has no LVS of its own.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first
lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| ota_ring_only.patch | the OTA script draws only the outer substrate ring, without the strips between its rows | `make rules` (LU.b), in signoff/ota.toml |
| sampler_pmos_gate.patch | the pmos of the positive Cs input switch takes p1d instead of p1db on its gate | row sampler_ron, in signoff/oropipe.toml |
| ota_cascode_short.patch | the OTA's nmos cascodes take the input pair's 0.45 um length in place of 1.2 um, in the schematic and the layout script, which lowers the OTA's gain and the model's gain parameter | row gain_swing, in signoff/ota.toml (56.9 dB at ff_hot, 40 MS/s) |
| ladder_tap_one_up.patch | the wire to the th5 pin lands one ladder tap high, so both thresholds sit at +-3 Vref/8 and the model's comparator offsets move by 125 mV | not caught, a listed miss on signoff/pending: the trip point leaves the comparator bench's 80 mV search, so threshold_hi_10msps is not measured, and signoff counts only a row that goes from pass to fail |
| dec_capture_late.patch | the delay line of oropipe_dec is one register too long, so each stage code meets the back-end code of the next sample | row logic_bench, in signoff/oropipe.toml |

## Using it

You need ngspice, xschem, KLayout with its Python module, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy and pytest
(matplotlib for `make plots`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which
judges every bench against the specification's rows. Only a run that ends in SIGNOFF PASS is
signed off.

| command | what it does |
|---|---|
| `make typical` | netlists every cell and draws the cores, then runs the stage at tt and prints its figures |
| `make test` | runs the unit tests (pytest) and the rule measurement, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make layouts` | draws the OTA and the array into build/gds/ |
| `make rules` | measures latch-up reach and wide-line spacing on both layouts |
| `make pictures` | renders doc/ota_layout.png and doc/caparray_layout.png from the layouts |
| `make logic` | runs the correction logic's vector testbench and reset test in Icarus |
| `make flow` | takes the correction logic through the stock flow into build/flow/ and prints its violations and slack |
| `make plots` | draws the datasheet's plots into doc/ from a finished `signoff run` in build/signoff/ |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (outside CI, doc/crossings.md) |

The schematics in xschem/ are drawn by hand and are the sources. The Makefile netlists them into
build/xschem/. Before any size changed, each drawn netlist was matched against the first cut's
generated one with netgen, and doc/netgen/ holds the results. tools/results_table.py prints a
results table from build/signoff/*/spec/values.csv once a `signoff run` has finished.

Design failures met so far, each with its cause and fix, are in doc/design_notes.md, the review
findings with their covering runs in doc/design_review.rst, and the crossing runs in
doc/crossings.md.
