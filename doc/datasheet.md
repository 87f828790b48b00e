# Oropipe datasheet

Oropipe is the first stage of an 8-bit, 40 MS/s pipelined ADC. It samples a 2 Vpp differential
input, compares it with +Vref/4 and -Vref/4 to give a 1.5-bit code D of +1, 0 or -1, and drives the
residue 2Vin - D*Vref to the next stage, settled to 1/512 of full scale by the end of the amplify
phase. The stage is a fully differential flip-around multiplying DAC with bottom-plate sampling
and one telescopic cascode OTA with switched-capacitor common-mode feedback. It is built on IHP
SG13G2 with sg13_hv devices for a 3.0 to 3.6 V supply and -20 to 85 C. The RANGE pin selects
40 MS/s, or a 10 MS/s mode in which the bias runs at a quarter of its current.

The stage contains the blocks below. Each is a transistor-level cell on the kit's devices and
passives.

| block | contents |
|---|---|
| bias | bias currents from ibias for both ranges, the replica that sets the CMFB reference vcmfb_ref, and the ready detector |
| ota | telescopic cascode OTA with its switched-capacitor CMFB (drawn) |
| sampler | input, top-plate, reference and flip switches |
| caparray | Cs and Cf, 0.5 pF each on each side, a 4x4 common centroid of 125 fF MIM units in a ring of dummies (drawn) |
| ladder | resistor ladder that gives the comparator thresholds +-Vref/4 |
| comparator (two) | clocked comparators with a set latch and a decision flag |
| decode | phase buffers, one-hot reference enables, the code latch and the d1 d0 buffers on vddd |

The OTA and the capacitor array are drawn with the kit's PCells. The other blocks exist as
schematics only, so every figure of the whole stage comes from the extracted OTA and array
(capacitance only) with every other block from its schematic.

![OTA layout](ota_layout.png) ![Cs/Cf array layout](caparray_layout.png)

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vinp, vinn | input | 1.65 V common mode, 2 Vpp differential full scale | signal input |
| voutp, voutn | output | 1.65 V common mode | residue to the next stage |
| refp, refn | input | 2.15 V and 1.15 V | reference, Vref = 1 V differential |
| vcmo | input | 1.65 V | common mode of the signal and the residue |
| vcmi | input | 1.40 V | OTA input common mode, sinks 10 uA from the bias block |
| ibias | input | 10 uA pushed into the pin | bias current |
| range | input | CMOS on vdd | 1 selects 40 MS/s, 0 selects 10 MS/s |
| p1, p2 | input | CMOS on vdd | non-overlapping phases, p1 samples and p2 amplifies |
| d1, d0 | output | CMOS on vddd | stage code, 10 for +1, 01 for 0, 00 for -1 |
| vdd | supply | 3.0 to 3.6 V | analog supply of every block |
| vddd | supply | 1.08 to 1.32 V | supply of the d1 d0 buffers only |
| vss | supply | 0 V | ground |

The stage samples its input while p1 is high and amplifies while p2 is high. The residue is valid
at the end of p2, where the next stage, which runs on the swapped phases, samples it. d1 d0 change
during p2 and hold the decision from that p2 until the next one. Capture them on the rise of p1,
when they hold the decision of the p2 that has just ended.

## Power-up and RANGE

1. Ramp refp, refn, vcmo, vcmi and the input common mode together with vdd, and never above it.
   Below about 0.8 V of supply the reference switches cannot be held open, so a reference that
   leads the supply can meet another reference on a Cs plate.
2. Push the 10 uA bias current into ibias.
3. The bias block raises ready once vdd is above its detector's threshold and the bias current is
   present. Every reference enable waits for ready. The threshold is 2.27 V at tt, 2.59 V at
   ss_cold, 2.24 V at ss_hot and 1.88 V at ff_hot (bias ready testbench, run by hand with ngspice
   on the schematic).
4. The clock may run during the ramp. The residue is within 1/512 of full scale no more than
   32 cycles after the supply ramp ends (row startup). The CI sign-off run of 25 December 2026
   read 2 to 11 cycles.

You can change RANGE together with the clock at a p1 boundary. The stage recovers within 16 cycles
(row range_recovery), and the same CI run read 1 or 2 cycles.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| sample rate, range = 1 | | 40 | | MS/s |
| sample rate, range = 0 | | 10 | | MS/s |
| bias current into ibias | | 10 | | uA |
| input per side | 1.15 | 1.65 | 2.15 | V |
| refp, refn | | 2.15, 1.15 | | V |
| vcmo | | 1.65 | | V |
| vcmi | | 1.40 | | V |

Every figure of this datasheet was simulated with the sources and loads below. Keep your own within
them.

| item | as simulated |
|---|---|
| input source | 50 ohm a side |
| p1, p2 | 48 % of the period high at 50 % of vdd, 150 ps edges, through 50 ohm. At 40 MS/s the phases are 12.0 ns with 0.5 ns gaps |
| refp, refn, vcmo, vcmi | 10 ohm from the source, 100 pF of decoupling at the pin |
| voutp, voutn | a half-size next stage (0.5 pF a side in sampling and two comparator inputs) and 50 fF of route |
| d1, d0 | 20 fF each |

The stage is signed off at the four corners below.

| corner | transistors | vdd | vddd | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | -20 C | slow (wcs) |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | slow (wcs) |
| ff_hot | fast | 3.6 V | 1.32 V | 85 C | fast (bcs) |

## Results

The tables give every row of the specification at every corner and range where it is judged, with
the limit and the margin, the smallest distance of any figure of the row to its limit (negative
where it is missed). They come from the CI sign-off run of 25 December 2026 on commit 6247814
(.ci/run on a clean clone, `signoff run` on each configuration) and were printed by
`tools/results_table.py --margin`. The letter after each figure names where it comes from.

| tag | source |
|---|---|
| x | the drawn block's extracted layout (capacitance only) |
| sx | the whole stage with the OTA and the Cs/Cf array extracted and every other block on its schematic |
| m | the model, with its parameters from block runs on the sx netlists at the same corner and range |
| l | the correction logic's RTL testbenches in Icarus and its stock flow at the slow and fast corners |

A row with mismatch samples shows its worst sample, and a 3-sigma row its span from mean - 3 sigma
to mean + 3 sigma. model_sndr and model_inl are stretch rows. residue_offset is missed (see Targets
not met).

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

## Power by block

The table gives the power of each block at tt, averaged from the first to the last of the 16
residue reads of the stage testbench. The figures come from a copy of the deck that
`signoff sim signoff/oropipe.toml stage --corner tt --at fs_msps=40` wrote, with a meter in the vdd
branch of each block, run by hand with ngspice at 40 and 10 MS/s on 25 December 2026. The OTA and
the capacitor array are extracted and every other block is on its schematic. The decode's vdd
share is the stage's vdd power less the metered blocks, because a meter in its branch stopped the
operating point. Each pin is counted at its own voltage, and the clock pins' charge is included.

| block | supply | 40 MS/s | 10 MS/s |
|---|---|---|---|
| ota, with its CMFB | vdd | 1.322 mW | 0.346 mW |
| decode, phase buffers and switch drivers | vdd | 1.134 mW | 0.290 mW |
| bias | vdd | 0.160 mW | 0.056 mW |
| comparators, both | vdd | 0.113 mW | 0.031 mW |
| sampler, pmos wells | vdd | 0.001 mW | 0.000 mW |
| decode, d1 d0 buffers | vddd | 0.001 mW | 0.000 mW |
| ladder and reference charge | refp, refn | 0.063 mW | 0.058 mW |
| common modes | vcmo, vcmi | 0.004 mW | 0.003 mW |
| bias input | ibias | 0.008 mW | 0.007 mW |
| clock and range pins | p1, p2, range | 0.015 mW | 0.004 mW |
| stage | all | 2.820 mW | 0.795 mW |

The stage totals equal the power_mw figures of the unmetered stage testbench at tt in the CI
sign-off run of 25 December 2026 (2.82 mW and 0.7947 mW). The decode's vdd share is 3.9 times
lower at 10 MS/s, so it is almost all switching power.

## Curves

The plots below are made by `make plots` from the sign-off run that gives the results table, and
each says which bench and netlist it comes from.

![Residue transfer of transistors and model](residue_transfer.png)

![Residue error against input at every corner](residue_error.png)

![OTA gain and phase](ota_loop.png)

![OTA gain over the output swing](ota_gain_swing.png)

![Comparator threshold spread](threshold_spread.png)

![Model INL and spectrum](model_linearity.png)

## Devices above 3.3 V

The kit's model file for the sg13_hv devices gives 3.3 V as their largest drain-source voltage,
and the stage runs up to 3.6 V. At
3.6 V every device that sees the whole supply across its gate or channel is above the rating.
Inner nodes of the decode's enable stacks, which sit 0.3 to 0.45 V below ground for a phase, and
latch nodes that edges push past the rails also take some devices past 3.3 V at 3.3 V and 3.0 V.
The stage testbench prints the largest VDS (vds_max_v) and the largest gate-to-diffusion voltage
(vgs_max_v) of any device over the run, and lists every device that holds more than 3.31 V for a
nanosecond or longer.

| corner, rate | vds_max_v | vgs_max_v | devices held above 3.31 V | run |
|---|---|---|---|---|
| tt, 40 MS/s | 3.63 V | 3.93 V | 19 | `signoff sim signoff/oropipe.toml stage --corner tt --at fs_msps=40` |
| ss_hot, 40 MS/s | 3.33 V | 3.60 V | 5 | `signoff sim signoff/oropipe.toml stage --corner ss_hot --at fs_msps=40` |
| ff_hot, 40 MS/s | 3.98 V | 4.22 V | 279 | CI sign-off run of 25 December 2026 |

Over every corner and range of the CI sign-off run of 25 December 2026, vds_max_v lies between
3.33 V and 3.99 V and vgs_max_v between 3.55 V and 4.22 V. The `signoff sim` runs were made on
25 December 2026 with the OTA and the capacitor array extracted and every other block on its
schematic. At tt and 40 MS/s the devices below hold more than 3.31 V. The largest peak VDS,
3.63 V on xdecode.x39.xmn, is an edge that the device does not hold.

| device | drain | gate | source | VDS held | gate to diffusion held | cause |
|---|---|---|---|---|---|---|
| xdecode.xmnpa | nep | go | net25 | 3.62 V | 3.30 V | enable-stack node below ground |
| xdecode.xmnna | nen | go | net29 | 3.62 V | 3.30 V | enable-stack node below ground |
| xdecode.xmnpc | net26 | qlob | net27 | 0.32 V | 3.73 V | enable-stack node below ground |
| xdecode.xmnnc | net30 | qhib | net31 | 0.28 V | 3.73 V | enable-stack node below ground |
| xdecode.xmnzg | net35 | poff | net36 | 0.03 V | 3.74 V | enable-stack node below ground |
| xdecode.xmnzh | net36 | noff | net32 | 0.02 V | 3.74 V | enable-stack node below ground |
| xdecode.xmnzi | net32 | nep | net33 | 0.44 V | 3.75 V | enable-stack node below ground |
| xdecode.x29.xmna | net37 | enzb | x29.net1 | 3.35 V | 3.30 V | stack node below ground |
| xcomplo.xm22 | qlo | sn | vdd | 3.32 V | 3.36 V | latch nodes past the rails |
| xcomplo.xm23 | qlo | qb | vdd | 3.32 V | 3.32 V | latch nodes past the rails |
| xcomplo.xm24 | qa | sn | vss | 0.75 V | 3.34 V | latch nodes past the rails |
| xcomplo.xm25 | qlo | qb | qa | 2.55 V | 3.32 V | latch nodes past the rails |
| xcomplo.xm33 | qb | qlo | vdd | 3.30 V | 3.32 V | latch nodes past the rails |
| xcomplo.xm34 | qb | qlo | vss | 3.30 V | 3.32 V | latch nodes past the rails |
| xdecode.x22.xmp | qlob | qlo | vdd | 3.30 V | 3.32 V | qlo past the rails |
| xdecode.x22.xmn | qlob | qlo | vss | 3.30 V | 3.32 V | qlo past the rails |
| xdecode.xmpnb | nen | qlo | vdd | 3.30 V | 3.32 V | qlo past the rails |
| xdecode.xmps1 | net8 | vss | vdd | 0.56 V | 3.34 V | delay-chain node past the rail |
| xdecode.xmpt1 | net46 | vss | vdd | 1.19 V | 3.33 V | delay-chain node past the rail |

xcomplo is the lower comparator and qlo its output. The decode nodes without a pin name are the
schematic's own net names. At ss_hot and 40 MS/s the five devices held above 3.31 V are
xdecode.xmnpc, xmnnc, xmnzg, xmnzh and xmnzi, with 3.45 V to 3.46 V from gate to diffusion. No
device is stacked yet to keep it within its rating.

## Targets not met

The rows and design targets below are still open. Each is listed with its figure from the CI
sign-off run of 25 December 2026 unless it names another run.

| item | figure | target | reason |
|---|---|---|---|
| planted fault ladder_tap_one_up | not caught | caught by its row | The ladder tap moved by Vref/8 puts both thresholds 125 mV off, beyond the comparator testbench's 80 mV search, so threshold_hi_10msps is not measured at any corner. Sign-off counts a fault as caught only when a row goes from pass to fail, so the case is kept as a listed miss. |
| residue_offset (row) | 14.95 mV worst over 30 mismatch samples at tt and 40 MS/s, 19 samples above the limit | 3.906 mV | The OTA offset is not stored in p1, so it reaches the residue as Vos/beta. With each sample's zero-input error removed the worst error is 1.72 mV (row residue_linearity), so most of the error is a fixed offset of the residue, which reaches the converter's output as an offset. |
| wrong-way swing at the flip | 0.25 to 0.42 V over every corner and range | 0.1 V | When the input switches open, the summing nodes step, and Cf carries the step onto the output before the OTA can answer, so the output first moves away from its target and then slews back. Three decode timings were tried, and the swing lies in the OTA and sampler cells. |
| CMFB loop gain | 18.7 dB (ff_hot, 40 MS/s) to 21.2 dB over the corners and ranges | 30 dB | The tail's output conductance closes a second common-mode loop through Cf and the summing nodes. Three resizings reached at most 26.7 dB at tt. The output common-mode error, which the target guards, is held by row output_cm and reads at most 4.5 mV. |
| device voltages | see the section above | 3.3 V | Stack nodes below ground, edge overshoot and the 3.6 V corner. No device is stacked yet. |
| comparator decision at ss_hot | 0.77 to 0.81 ns at 1 mV overdrive over 30 mismatch samples at 40 MS/s, 0.78 ns at 10 MS/s | 0.6 ns | The longer input devices that bring the threshold spread within its row slow the decision at the slow, hot corner. It reads 0.56 to 0.61 ns at the other corners. |
| late decision path | 0.52 ns at tt, 0.91 ns at ss_hot (decode testbench, schematic) | 0.4 ns | A decision after the p2 edge passes five gate stages before its reference switch. After the decode's timer has run out it still takes the interlock path of about 1.3 ns. |
| ladder recovery | up to 1.66 mV off DC before a decision over 30 mismatch samples at 40 MS/s | 1 mV | Comparator kickback disturbs the ladder taps on every clock edge. Dummy devices in each comparator cancel most of it, and without mismatch the taps are 0.15 mV off at tt. |
| output common mode after start-up at 10 MS/s | 14 mV (ff_hot) to 82 mV (ss_hot) at the last read, 1.2 us after the ramp | none set | vcmfb_ref is still settling. The residue itself is settled after 4 cycles. At 40 MS/s the error is 0.2 to 3.7 mV. |
| loop testbenches at two crossings | no operating point | figures at every crossing | In the crossing runs outside CI (`make crossings`), ota_ac at ss_cold_hv (slow, 3.6 V, -20 C) and 40 MS/s, and noise at ff_hot_wcs (fast transistors, slow passives, 3.6 V, 85 C) and 10 MS/s, find no operating point that holds their 1 Gohm DC paths. The cause was not found. The whole stage holds its output common mode within 2.0 mV at ss_cold_hv. |
