# Design notes

Each note is a failure met while the first transistor-level stage was brought up, with its cause
and fix. Figures are from the schematic unless a note says that they come from an extracted
layout, and each names the run that gave it.

## Stage

**Operating point of the whole stage gave NaN.** The first `signoff sim` of the stage bench at tt
stopped in the transient operating point with every node at NaN. At t = 0 both phase inputs are
low, so every switch is open and the summing nodes and capacitor plates have no DC path. The fix is
`.option rshunt=1e12` in the stage bench, which gives each node 1 Tohm to ground. A summing node
leaks about 1.4 pA through it, which is less than its junction leakage.

**Operating point failed again at ff_hot and ss_hot.** With a 1 Tohm shunt the operating point
still failed at ff_hot, and at ss_hot once p1 started high. With both phases low at t = 0 the
comparators evaluate from an unknown latch state. The stage bench now starts with p1 high, so the
comparators are cleared, and the shunt is 10 Gohm. The estimated leakage from a summing node is
0.14 nA, about 3 uV of residue in a phase. Across these two changes the nominal errors of the
offset bench moved by up to 0.1 mV, and which of them caused it was not isolated.

**Wrong decisions at ss_hot from the staircase timing.** The stage bench at ss_hot read 11.5 mV,
with D = -1 for Vin = +0.25 V. The staircase stepped at the rise of p2, 0.5 ns after p1 fell, and at
ss_hot the comparators had not decided yet, so they judged the next code while the capacitors held
the old one. The input now steps in the middle of p2, and ss_hot reads 1.72 mV.

**Node dump of 310 MB a run.** The device-voltage check wrote every node, and the PSP model adds
seven internal nodes to each MOSFET, so the stage bench wrote 3914 columns and took over 5 CPU
minutes. `save nointernals` cut the file to 28 MB, and the stage bench at tt (40 MS/s) now takes
4.3 CPU minutes.

**Stage bench over 5 CPU minutes at 10 MS/s.** After the comparator and decode changes the stage
bench took 324 CPU seconds at tt and 10 MS/s. The KLU solver cut it to 258 s (208 s at 40 MS/s),
with the residue error unchanged to 4 uV.

**Device flattening named internal nets after the top.** `stage_figures.py` first resolved each
subcircuit net in the scope of the top level, so VDS and VGS were read between the wrong nodes. A
unit test with a two-level netlist caught it. Nets are now named by their subcircuit scope
(`xdut.xota.net`) and only the top pins keep their own names.

**Internal decode nodes above the rail.** The stage bench at tt printed vds_max_v = 3.88 V and
vgs_max_v = 3.78 V on a 3.3 V supply. The first reset delay used long-channel inverters (L = 1.4 um),
whose gate-drain charge pushed their outputs 0.5 V past the rails on each p1e edge, and a clocked
keeper in the code latch left a floating node that p2e pushed to 3.86 V. The delay chain now uses
short switches with long starving devices whose gates sit on the rails, and the keeper is an
inverter behind a transmission gate. In the decode testbench at tt the largest overshoot fell to
0.4 V (keeper inverter output, 3.71 V). What remains is edge overshoot, and it is still open under
the device-voltage review item.

**Zero code never read in the new staircase.** The first run of the settled-read stage figures
stopped with "no zero-input read with D = 0". The staircase's first code is read as the warm-up's
second cycle, so the stage bench reads c2 to c17 and the offset bench c2 to c8. The zero code was
moved to c17 in the stage bench and to c8 in the offset bench, and each deck now says which codes
it reads.

**Every rail-to-rail gate listed above 3.3 V.** The first steady-state device-voltage list held 155
devices at tt, because a gate that an edge leaves a few millivolts above the 3.3 V rail counted as
above the rating. A device is now listed when it holds more than 3.31 V for a whole nanosecond, and
at tt that leaves 27 devices, all internal decode and latch nodes that edges pump above the rail.

## OTA and bias

**Copy currents 26 % high.** The bias block's nmos copies sat at about 2.3 V on their drains against
the diode's 0.78 V, and DIBL gave 26 % too much pmos load current (21 % in the cascode branch). Each
copy now has a cascode whose gate is vcmi (1.40 V).

**Loop too slow with the real switches.** With the flip transmission gates inside the loop, the
closed-loop time constant at ss_hot was 1.44 ns against the 1.34 ns budget. Switch resistance,
junctions and about 0.15 pF of OTA output capacitance caused it. The input pair was widened from
64 um to 88 um, the pmos cascodes narrowed from 120 um to 80 um and the sense capacitors cut from
79 fF to 51 fF. The OTA loop testbench at ss_hot now gives 1.32 ns.

**Feedback factor read at the wrong frequency.** The OTA loop testbench first read beta at 1 MHz and
gave 0.40 at 40 MS/s but 0.44 at 10 MS/s. At low frequency the summing-node signal is tiny and the
OTA's own output-to-input coupling dominates. Beta is now read at the loop crossover.

**Noise deck would not run.** The sampler instances had the wrong number of phase pins, and in the
amplify phase the CMFB node floated. The bench-only 1 Gohm resistors also added their own kT/C
through Cf (about 28 uV input-referred). The instances were corrected, the CMFB node got the same DC
path as in the OTA loop testbench, and the resistors are `noisy=0`.

**OTA offset is not stored.** The offset bench reads the residue at Vin = 0 and +-0.3 V with 30
mismatch samples at tt. In its first run 19 of 30 samples exceeded 3.906 mV, the sigma was 6.6 mV
and the worst was 29.3 mV (18 of 30 and 29.4 mV in `signoff run` after the comparator and decode
changes). A fit of each sample's three reads gives an offset term of 10.1 mV sigma and a Cs/Cf term
of 604 ppm sigma (0.45 mV at the 0.75 V lever). In p1 the top plates sit at vcmi, so the OTA offset
reaches the residue as Vos/beta, and the kit's 3 nm length sigma on the 0.45 um input pair is its
largest part. Offset storage in p1, or a longer input pair, is needed. It is still open.

**Start-up limited by the cascode bias line.** In the start-up bench at tt, vbnc climbs at about
4 mV/ns after the supply ramp (about 2.5 pF charged by 10 uA), and the residue settles 7 cycles
after the ramp at 40 MS/s. After RANGE 1 to 0 the first read at 10 MS/s was 4.70 mV, likely because
vbp settles slowly at a quarter of the current. Both still meet the 32-cycle row at tt.

**Start-up bench timing slips.** The clock and RANGE switch-over first fell at 0.8 ns into a frame,
the same moment as a read, and now falls at 5 ns, where p1 is high in both clocks. A `ceil` of
400n/100n came out as 5 and made the first segment 100 ns too long, so 0.01 is now taken off before
the `ceil`. The overlap check flagged 55 ns while vdd was below 0.72 V and every enable was
undefined, so it now counts only above 1.0 V of supply. A run with two RANGE edges took 8.4 CPU
minutes, so each run now makes one edge (1 to 0 at 40 MS/s, 0 to 1 at 10 MS/s).

**Start-up bench read a moving input.** With a continuous sine at the input the settled errors were
5 to 6 mV and followed the input slope, because the stage samples about 0.37 ns after the pin. The
input now steps once every 100 ns along the same sine, while both clocks are in p2.

**Output CM 86 mV above vcmo once the output reset opened at the flip.** The stage bench at tt and
40 MS/s read out_cm_err_mv = 86.4 (`signoff sim` on the schematic) after the decode held the
output reset until the flip. The CMFB node reset opened on p1r with the output reset, 1.2 ns after
p1d had fallen. By then the input TGs had opened, their pmos channel charge had lifted every plate
by about 0.3 V in common mode, the flip had started, and the sense capacitors stored that state.
The node reset is now two switches in series. MRCA opens on the stage's own p1 edge, ahead of the
top plates, while every node is quiet, and MRCB keeps the node off vcmfb_ref until the output reset
closes late in p1. A dummy (MRCD) turns on at the flip and takes back the channel charge that MRCA
leaves on the node. With the early release alone a shortened stage run at tt read about +19 mV,
and with a 0.5 um dummy about -4 mV. The full stage bench then read 5.2 mV at tt, 4.2 mV at ff_hot
and 14.4 mV at ss_hot.

**Output CM 14 mV low at ss_hot.** With the early release the outputs at ss_hot already sat 12 mV
below vcmo when the node was released. As the outputs are reset, vcmfb_ref is kicked a few mV
above the gate voltage that the OTA needs, and the tail current error flows through the output
reset switches (about 1.5 kohm) before it is stored on the sense capacitors. The output reset
switches are four times wider now (8 um nmos, 16 um pmos), which gave between -3.1 and +8.3 mV
over the corners and both ranges. The dummy was then widened from 0.5 to 0.55 um to centre that
spread. The stage bench on the schematic now reads the following output CM errors (worst read of
each run, against a 10 mV design target).

| corner | 40 MS/s | 10 MS/s |
|---|---|---|
| tt | 1.15 mV | 3.31 mV |
| ss_cold | 2.19 mV | 1.99 mV |
| ss_hot | 4.85 mV | 1.17 mV |
| ff_hot | 2.31 mV | 4.89 mV |

In the same runs the residue error is at most 1.71 mV (ss_hot, 40 MS/s) and the power at tt is
2.72 mW at 40 MS/s and 0.76 mW at 10 MS/s.

**CM loop gain below its 30 dB target.** ota_ac prints cm_loop_gain_db, the peak of the CMFB loop
gain, which lies on a flat stretch from about 30 kHz to 2 MHz. It reads 19.7 dB at ff_hot and
40 MS/s and at most 22.4 dB elsewhere. In the amplify phase the output CM reaches the summing
nodes through Cf, the tail follows them, and the tail's output conductance closes a second,
resistive CM loop that caps the CMFB loop's gain near gm10/g_tail times the sense divider. Three
changes were tried in ota_ac at tt and 40 MS/s (schematic), against 20.4 dB:

| attempt | change | cm_loop_gain_db | tau_ns | pm_cm_deg |
|---|---|---|---|---|
| 1 | sense capacitors 51 to 101 fF each | 25.0 | 1.14 to 1.19 | 84.9 |
| 2 | fixed tail half M9 at 180/1.8 um | 21.9 | 1.14 | 89.0 |
| 3 | both of the above | 26.7 | 1.19 | 84.0 |
| 4 | both tail halves at 120/1.2 um | 15.4 | 1.14 | 97.7 |

A longer M10 loads the sense node with its gate (85 to 387 fF at 1.2 um), so the divider loses more
than the tail gains. Attempts 2 and 3 also leave the bias replica's tail unmatched. None reaches
30 dB, and the 4 % slower settling of the larger capacitors buys nothing that the stage needs,
because the output CM error is set by what the sense capacitors store in p1 and not by the loop
gain. The sizes are kept, and the target stays open with 19.7 dB as its best worst-case figure.

**Start-up at ss_hot and 10 MS/s never settled.** The start-up bench at ss_hot and 10 MS/s stopped
with "residue not settled 12 reads after 249.8 ns", with the OTA before the CMFB reset change as
well as after it. One microsecond after the ramp the nmos cascode bias vbnc was still at 0.65 V
against its 1.70 V in steady state, because at range 0 MP5C charges the cascode gates (about 3 pF)
at about 1 mV/ns. With vbnc that low neither the OTA nor the bias replica carried current, so
vcmfb_ref ran up to 1.49 V and the outputs went to the rail in every p2. MSU now pulls vbnc to
about vdd - 1 V until ready rises, and the last 0.3 V is left to the bias. The start-up bench at
10 MS/s then settled after 4 cycles at tt, ss_cold, ss_hot and ff_hot, and at 40 MS/s after 11
cycles at tt, ss_hot and ff_hot (ss_cold at 40 MS/s was not run again). Its output CM at the last
read at 10 MS/s is still 41 mV at tt, 57 mV at ss_cold, 79 mV at ss_hot and 19 mV at ff_hot,
because vcmfb_ref has not settled 1.2 us after the ramp. That figure has no row, and it is open.

**Loop bench without an operating point at ss_cold.** After the vbnc pull-up (MSU) was added,
ota_ac stopped at ss_cold and 40 MS/s with "operating point does not hold the 1 Gohm DC paths",
on the schematic and on the extracted OTA alike. The bias block's ready detector rose at 2.79 V at
ss_cold (bias ready testbench, ramp to 3.0 V), only 0.2 V below the lowest supply, so at 3.0 V
the DC solution could settle with ready low and MSU pulling vbnc. RVB was lengthened from 66.23 um
to 74.3 um, which puts the rise at 2.27 V at tt, 2.59 V at ss_cold, 2.24 V at ss_hot and 1.88 V at
ff_hot in the same testbench. ota_ac at ss_cold then reads 68.7 dB, 74.9 deg and 89.7 deg.

## Comparator and ladder

**Kickback moved the threshold by 18.6 mV.** With 0.45 um input devices, the charge kicked back on
the rise of the clock disturbed the 50 ohm input sources, and the upper trip point sat 18.6 mV off
at 40 MS/s (7.5 mV at 10 MS/s). The input devices are now 5 um by 0.9 um, which gives 6.6 mV and
0.08 mV.

**Mismatch about three times the plan's figure.** With 30 samples at tt the upper threshold's
mean plus 3 sigma is 64.0 mV against 60 mV. The kit adds a 3 nm sigma to every device's length
whatever its area, and at short lengths this dominates. A 3 nm change on one latch nmos moves the
trip point by 6.0 mV, and on a 0.45 um input device by 7.8 mV. Three sizings were tried, each
judged by the comparator bench with 30 samples at tt.

| attempt | change | upper, mean + 3 sigma | lower, mean - 3 sigma | decision at ss_hot |
|---|---|---|---|---|
| 1 | input devices 10u/0.45u to 5u/0.9u | 64.0 mV | -55.2 mV | 0.658 ns |
| 2 | latch nmos 6u in 2 fingers, latch pmos 2u | 59.3 mV | -50.8 mV | 0.719 ns |
| 3 (kept) | latch nmos 4u in 2 fingers, latch pmos 2u | 59.1 mV | -51.7 mV | 0.670 ns |

A sensitivity model built from one-sigma shifts of each device at ff_hot reproduced the old
samples with a correlation of 0.99. It shows that the latch's length term hardly depends on its
width, that longer latch devices cost 0.13 to 0.17 ns of decision time for little gain, and that
larger input devices kick the ladder taps harder, so the 40 MS/s error grows. The row needs the
ladder's tap recovery fixed first, so that larger input devices can pay off. It stays open.

Because the kit draws the length shift once per instance, the input groups are now four units
of 1.25/0.9 each, the latch nmos four units of 1/0.45 and the latch pmos two units of 1/0.4, with
the same total widths, so the nominal trip points did not move (+7.82 / -7.82 mV before and after,
comparator testbench, tt, no mismatch). With the units, the kick cancellation and the doubled
decoupling below, 30 samples at ff_hot put the upper threshold's mean - 3 sigma to mean + 3 sigma
at -12.2 to +20.3 mV and the lower one's at -37.8 to +26.7 mV (the first cut: 65.6 mV upper). That
run used the comparator testbench with its 40 MS/s rate alone, because the full testbench takes
about 3 CPU minutes a sample; the 10 MS/s rate with mismatch, ss_cold and ss_hot were not run.
The same testbench at tt ran 29 of its 30 samples: upper -20.3 to +33.5 mV, lower -37.9 to +26.1
mV. Sample 26 stopped in its operating point ("Transient op failed, timestep too small", trouble
with node refp at the initial time point), so signoff counts the tt rows as not measured. Whether
the full testbench stops on that sample too, and why, was not found; it is open.

The lower threshold's sigma (10.7 mV at both corners) is about that of the upper one at tt (9.0
mV) but twice the upper one's at ff_hot (5.4 mV). The two comparators are the same cell, and the
cause was not found.

**Decision time at ss_hot.** The longer input devices slowed the decision at 1 mV overdrive to
0.658 ns at ss_hot, and the resized latch to 0.670 ns, above the 0.6 ns design target. Since the
comparator testbench clocks the comparators through the stage's phase buffers, the same cell
reads 0.543 ns at tt. The attempts since, all in that testbench on the schematic:

| attempt | change | tt, no mismatch | other |
|---|---|---|---|
| 1 | unit instances, NAND set latch, done gate of 1 um devices, hold pair 1 um | 0.600 ns | 0.82 ns at ss_hot, one mismatch sample |
| 2 | hold pair 0.4 um, done gate nmos 0.5 um | 0.574 ns | |
| 3 (kept) | as 2, with the kick cancellation and doubled tap decoupling | 0.56 to 0.57 ns with mismatch | 0.57 to 0.59 ns at ff_hot with mismatch |

The CI run of attempt 3 reads 0.77 to 0.81 ns at ss_hot over 30 mismatch samples at 40 MS/s and
0.78 ns nominal at 10 MS/s, so the target there stays open. The set latch drives about 50 fF of decode gates on q (an estimate from the gate widths, not
separated in a run). A buffer between the two would take that load off the latch at the cost of a
stage on the late path; it was not tried.

**Ladder taps did not recover from kickback.** With 13.7 kohm at each tap and about 1.9 pF of
decoupling, the tap time constant is about 26 ns. The threshold pairs draw their channel charge
from the taps on every rise of the clock and return it on every fall, so at 40 MS/s the taps sat
16.8 mV off their DC level just before each decision (comparator testbench, tt, no mismatch, 40
MS/s rate alone, schematic). More decoupling alone only stretches the recovery, and a ladder low
enough in resistance to recover within a phase would draw several times the reference current.
Each comparator now carries two dummy devices whose gates sit on its threshold inputs and whose
source and drain sit on clk, so the clock edge that fills the threshold pairs' channels empties
theirs. The same testbench compared the variants below.

| variant | taps off DC before the decision | trip errors |
|---|---|---|
| before | 16.8 mV | +7.8 / -7.8 mV |
| decoupling doubled (C1b, C2b, C3b) | 10.0 mV | +6.5 / -6.5 mV |
| dummies 4/0.9 | 0.11 mV | +9.7 / -9.7 mV |
| dummies 2.5/0.9 | 6.4 mV | +9.1 / -9.1 mV |
| dummies 4/0.9 and decoupling doubled (kept) | 0.15 mV | +6.5 / -6.5 mV |

The dummies null the charge over a cycle, but they return it on the clock edge, before the pairs
draw it, so the taps still dip during the decision. The dip, not the offset before it, sets the
trip errors, and the doubled decoupling halves it.

**Set latch pumped its own stack node above the rail.** The first set latch had an 11 um pmos in
series with the set pull-up, gated by the clear. In p1 the node between them floated, and the
clear edge lifted it to 3.62 V on a 3.3 V supply, so four latch devices held 3.61 to 3.64 V for
nanoseconds (stage testbench, tt, 40 MS/s, schematic). The latch is now a NAND pair, q = not (sn
and qb) with qb = not q, cleared by an nmos on q, and the series nmos gated by qb sits on the
output side, where its lower node follows q. In the same run the comparator devices now hold at
most 3.32 V.

**Decision flag for the decode.** The decode could only see a set, so a decision that came after
p2x first closed the vcmo switch and then had to open it again. The comparator now gives done =
not (sn and rn), which rises as soon as either side of the latch sets, and the dummy inverter on rn
keeps the latch loads equal. A done gate of 1 um devices and the wider clear pair slowed the
decision at 1 mV from 0.543 ns to 0.600 ns (comparator testbench, tt, no mismatch, schematic);
with 0.4 um in the latch's hold pair and 0.5 um in the done gate's nmos it reads 0.574 ns.

**Comparator testbench tripped on ngspice syntax.** A `>` inside a `let` of the control block was
taken as output redirection and cut the expression short, and `meas ... find v(a,b)` was
rejected. The testbench uses `gt` and `lt`, and reads differences from `let` vectors.

**First comparator testbench never set the lower comparator.** Its first decisions came before the
ladder taps had settled, and its coarse and fine ramps used different time steps. The testbench
is now a clocked binary search with four settling decisions first.

**Comparator testbench too slow for CI, and one sample without an operating point.** Through the
stage's sampler and phase buffers the testbench took about 146 CPU seconds a sample at tt, half
of it in a second search at 10 MS/s, so the four corners with 30 samples each came to about 290
CPU minutes. At tt, mismatch sample 26 failed every stepping method of the operating point
("timestep too small" at refp). Without mismatch the two rates read 6.544 and 6.557 mV for the
upper threshold at tt, and the taps have four times longer to recover at 10 MS/s, so the mismatch
rows now run at 40 MS/s alone (about 71 s a sample) and own rows hold the nominal thresholds at
10 MS/s at every corner. Starting guesses for p1 high (comparators cleared, every reference enable
off) let sample 26 converge in dynamic gmin stepping.

## Decode

**Phase buffers slow in the first cut.** The first decode used 1 um nmos NOR gates and a four-high
pmos stack for the vcmo enable. The phase edges then ate most of the 0.5 ns gap. The gates were
resized and the vcmo enable became a NAND with a four-high nmos stack.

**Reset delay of 3.2 ns.** The first delay chain of four inverters with L = 2 um put the output reset
3.2 ns after p2d fell, against the 1.0 ns minimum and about 1.5 ns intended. The starved chain now
gives 1.93 ns at tt in the decode testbench.

**Two references on together at power-up.** The first whole CI run flagged an overlap of 0.97 ns in
the start-up bench at ss_hot, 100 ns into the supply ramp (vdd at 1.2 V). A slow decision arrived
while p2d was rising, so the refp and vcmo enables were requested at the same moment. Each
enable waited only for the other's switch drive to be off, and both drives were still off, so
both rose. Each enable now also waits until the others are no longer requested, through a NAND of
the other request and its switch drive, which closes that race. The start-up bench at ss_hot still
reads an overlap of 0.91 ns at vdd = 1.2 V, where enp passes half the supply while enz and enzb are
between the rails. At that supply the gates sit close to their thresholds and their levels are not
logic levels, so the interlock cannot hold. The references are ramped with the supply, and the
switch drives there are within about 0.4 V of the switched nodes, but whether the switches conduct
was not measured. Holding every enable off until the supply is up needs a supply detector, and it
is still open.

**Reference enables at power-up with the ready gate.** The start-up testbench at ss_hot and 40
MS/s, where the first cut saw two enables on together for 0.91 ns at vdd = 1.2 V, now prints
ref_overlap_ns = 0, ref_through_ua = 4.4e-10 and two_refs_on = 0 (schematic), so one_reference is
met there. At ss_hot and 10 MS/s the testbench stopped before its figures, with "residue not
settled 12 reads after 249.8 ns": the outputs sit near 2.9 V common mode in p2 and vcmfb_ref is
still rising at 890 ns, while the enables are one-hot and follow the decisions. The design before
this work, run the same way, stops with the same message, so the cause lies in the start-up of
the bias and common-mode loop, not in the decode. tt, ss_cold, ff_hot and the other range were not
run.

**Late decisions reached the reference switches in 1.26 ns.** A decision that arrived after p2x
had risen found the vcmo switch already requested, so it had to open that switch fully before refp
or refn could close, which took 1.26 ns in the decode testbench at tt. The flip and reference
edge (go) now waits until both comparators flag a decision, or until a timer from the p2 pin
runs out, which then gives D = 0. go is one complex gate, not (n2a and n2c
or waitb), in place of the old p2x gate. In the decode testbench a decision 0.75 ns after p2
reaches both gates of its switch in the times below (the testbench's decisions arrive through
50 ohm for q and 1 kohm for done).

| attempt | change | tt | ss_hot |
|---|---|---|---|
| 1 | go from p2x, done and the timer through a gate and an inverter | 0.48 ns | 0.91 ns |
| 2 | as 1, with the refp enable drivers about 1.6 times wider | 0.44 ns (refp side) | not run |
| 3 (kept) | go as one complex gate in place of p2x, timer of 0.74 ns | 0.52 ns | 0.91 ns |

At ss_hot a decision 0.75 ns after p2 still comes before the p2 edge reaches go, so those figures
include that wait. The 0.4 ns target is not met. The path holds five stages after the comparator's set (done,
waitb, go, the enable stack and the two enable drivers), and the last two drive 80 and 150 fF of
switch gates. Attempt 3 was kept over attempt 1 because the normal edge, with both decisions in
before p2x, comes 0.07 ns after the old p2x edge instead of 0.14 ns (enable 1.064 ns after p2
against 0.993 ns before, decode testbench, tt). When the upper comparator never decides, the
timer closes the vcmo switch 1.33 ns after p2 at tt and 1.89 ns at ss_hot, with Cf flipped at
1.19 and 1.66 ns. The timer ends 0.74 ns after p2 at tt and about 1.0 ns at ss_hot, but the normal
edge itself reaches go 0.66 ns after p2 at tt and 1.10 ns at ss_hot, because p2e waits for the
input switches to open, so the 1.0 ns limit is not held at ss_hot by the flip or the references. A decision after
the timer still takes the interlock path of about 1.3 ns. At tt only an overdrive well under a
millivolt decides that late (an estimate from the decision time at 1 mV, not simulated).

**The output still swings the wrong way when Cf flips.** With the flip and the references on one
edge (within 0.05 ns of each other in the stage testbench), the stage testbench at tt printed wrong_way_v = 0.288 V
at 40 MS/s and 0.463 V at 10 MS/s before this work, against the 0.1 V target. Read cycle by cycle,
the swing has two parts, and neither comes from the order of the edges. When the input switches
open (p1d falls), the floating plates and summing nodes jump about 0.25 V up in common mode and up
to 0.1 V differentially, and the amplifier, open loop until the flip, pulls its output 0.05 V (40
MS/s) to 0.2 V (10 MS/s, with its 2 ns gap) against the small output reset. At the flip the Cs
plates step from Vin to their reference, and Cf carries the summing node's step of about 0.3 V
straight to the output before the amplifier can answer. For Vin = 0.266 V and D = +1 the output
first rose 0.28 V, against a target of -0.47 V, and then slewed back at about 0.25 V/ns.

| attempt | change | 40 MS/s | 10 MS/s |
|---|---|---|---|
| 1 | flip and references on one edge from p2x (before this work) | 0.288 V | 0.463 V |
| 2 | go waits for both decisions, a gate and an inverter after p2x | 0.323 V | 0.465 V |
| 3 | as 2, with the output reset released two gate delays later | 0.322 V | not run |
| kept | go as one complex gate in place of p2x | 0.305 V | 0.466 V |

Attempt 2 moved the flip 0.14 ns later, and the open-loop drift grew with it. The swing is set by
the feedthrough through Cf, the amplifier's slew rate, the output reset's size and the input
switches' charge, which lie in the ota and sampler cells. It is not met.

**Stack nodes below ground.** In a NAND whose lower input falls while the upper one is already
low, the node between the two nmos is left at ground and the falling gate pulls it down to about
-0.35 V, where it stays for the rest of the phase. In X1, X18, X29, X31, X33 and X35 the input that
falls first now drives the lower device. The timer's output stage was first starved as well, and
the edges of waitb kicked tmo 0.85 V below ground (vds_max_v = 4.15 V, stage testbench, tt, 10
MS/s), so that stage is now a plain inverter and the first stage alone sets the delay.

**Device voltages after the latch and stack changes.** The stage testbench prints the figures
below (schematic). The figures before are from the same testbench on the design before this work,
except ff_hot, which is the review's figure.

| corner, rate | vds_max_v before | after | vgs_max_v after | devices held above 3.31 V |
|---|---|---|---|---|
| tt, 40 MS/s | 3.74 V | 3.63 V | 3.93 V | 30 before, 19 after |
| tt, 10 MS/s | 3.66 V | 3.66 V (3.84 V before the keepers) | 3.87 V | 51 before, 54 after |
| ss_hot, 40 MS/s | not run | 3.33 V (before the keepers) | 3.59 V | 6 |
| ff_hot, 40 MS/s | 4.02 V | 3.98 V | 4.22 V | 278, every rail-to-rail device at 3.6 V |

At tt and 40 MS/s these devices still hold more than 3.31 V for a nanosecond or longer.

| device | VDS held | gate to diffusion held |
|---|---|---|
| xcomplo.xm22, xm23 | 3.32 V | 3.36 V |
| xcomplo.xm24, xm25, xm33, xm34 | up to 3.30 V | 3.32 to 3.34 V |
| xdecode.xmps1, xmpt1 | 0.56 V, 1.19 V | 3.34 V, 3.33 V |
| xdecode.x22.xmp, x22.xmn, xmpnb | 3.30 V | 3.32 V |
| xdecode.xmnpa, xmnna | 3.62 V | 3.30 V |
| xdecode.xmnpc, xmnnc | 0.32 V | 3.73 V |
| xdecode.xmnzg, xmnzh, xmnzi | up to 0.44 V | 3.74 V |
| xdecode.x29.xmna | 3.35 V | 3.30 V |

The ones up to 3.36 V are nodes that an edge leaves a few tens of millivolts past a rail. The
others are the inner nodes of the five- and six-high enable stacks (nep, nen, nez), which sit 0.3
to 0.45 V below ground for a phase. At ff_hot the same stack devices hold 3.84 V (VDS) and 3.96 V
(gate to diffusion). At 10 MS/s the cleared q of the lower comparator also sits 0.15 V below ground
(xcomplo.xm22 and xm23 hold 3.45 V), because the clear edge pulls it down and the 0.4 um hold pair
restores it slowly. The enable stacks were not restructured, so C9 stays open.

**Decode testbench counted nine wrong codes that were right.** ngspice's `vector(10)` holds 0 to 9,
not zeros, so the expected codes were wrong. The testbench now starts from `0*vector(10)`.

## Sampler

**Input switch resistance.** The 16 um / 32 um input transmission gates gave about 380 ohm at
ss_hot and 3.0 V against the 300 ohm target, because the pmos carries the upper half of the input
range alone. The pmos is 44 um now. The sampler_ron bench (schematic) reads at most 180 ohm at tt,
257 ohm at ss_cold, 287 ohm at ss_hot and 139 ohm at ff_hot over 1.15 to 2.15 V per side, and its
own row holds 300 ohm at every corner.

## Layout

**Extracted dummies stopped the stage figures.** The first stage run on the extracted OTA
(`signoff sim signoff/oropipe.toml stage --corner tt --at fs_msps=40`) simulated, but its figure
script stopped with "node dump is shorter than the steady-state span". The input row of the drawn
OTA ends in dummy transistors with every terminal on vss, and the script read the voltage of such a
device as one number instead of a waveform. Ground now reads as a zero waveform, and a unit test
holds a grounded dummy.

**The array's substrate floated in the stage.** The caparray schematic had no ground pin, so the
extracted array's wiring to the substrate (about 160 fF, 44 fF of it on each summing node) and its
20 dummy units ended on a net of their own inside the subcircuit, and ngspice warned of a singular
matrix at xcaps.vss. The schematic now has a vss pin, tied to vss in the stage and to ground in
every testbench. `signoff run signoff/caparray.toml` passes with it (Cs/Cf error at most 0.0061 %,
ff_hot, extracted). The stage on the extracted cores (`signoff sim signoff/oropipe.toml stage
--corner tt --at fs_msps=40 -j1`, which also carries the OTA pin change below) reads residue_err_mv
1.353 mV, tau_ns 1.205 ns, out_cm_err_mv 2.02 mV and wrong_way_v 0.299 V.

**OTA loop and noise benches did not run on the extracted cores.** ota_ac read saturation margins
and the input gm from devices inside the OTA by name (xm1_1 to xm10), and it broke the CMFB loop
inside the series resistor of the kit's MIM model of each sense capacitor (xota.xcsp.1). The noise
bench read Cs from xcapa.xcsp1 and saturation margins from xotab. An extracted netlist renumbers
the devices and holds no node inside a MIM model, so the first extracted ota_ac run ended in a
segmentation fault of ngspice, and ota_gain, pm_diff, pm_cmfb and noise could not be measured on
the extracted OTA. Three changes fix it:

- The OTA brings its sense node (cmfb, the sense capacitors' common plate and its reset switches)
  and the gates of the tail's CMFB half (cmg) out as two pins, which the stage and every testbench
  join. In layout/ota.py the centre Metal3 trunk that joined them is cut by 0.6 um just below the
  reset row, so each piece keeps its own wiring (0.05 fF across the cut). ota_ac breaks the CM loop
  there with a Middlebrook voltage and current injection.
- Each saturation margin is read from a replica, one finger of the kit's device at the schematic's
  L and finger width, whose terminals are driven by voltage copies of the OTA's own nets. In a copy
  of the schematic run at tt that printed both, the replicas gave the named devices' margins to six
  digits (M1, M3, M5, M7, M9 and M10 at zero output, M1, M3, M4, M6 and M8 at +1 V) and the same
  input gm.
- The noise bench measures Cs + Cf of each side on a spare array at 1 MHz, with both plates driven
  against the held top plate, so the kT/C check includes the array's wiring between the plates.

The summing-node and plate wire estimates also left both testbenches, as they had left the stage,
because the extracted cores carry that wiring. The figures below are the worst of 40 and 10 MS/s
at each corner, from `signoff sim signoff/oropipe.toml ota_ac --corner tt,ss_hot,ff_hot -j2` and
the same for noise, extracted and with `--schematic`.

| row | limit | view | tt | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ota_gain | >= 60 dB | extracted | 66.84 dB | 65.29 dB | 61.19 dB |
| | | schematic | 66.83 dB | 65.29 dB | 61.18 dB |
| pm_diff | >= 60 deg | extracted | 75.05 deg | 76.72 deg | 75.04 deg |
| | | schematic | 73.97 deg | 76.04 deg | 73.78 deg |
| pm_cmfb | >= 60 deg | extracted | 90.57 deg | 90.79 deg | 91.51 deg |
| | | schematic | 88.98 deg | 89.31 deg | 89.97 deg |
| noise (estimate, 85 C) | <= 250 uV | extracted | 140.4 uV | 137.3 uV | 145.5 uV |
| | | schematic | 146.1 uV | 142.6 uV | 151.8 uV |

The extracted loop crosses over lower (tau_ns 1.258 ns at tt and 1.537 ns at ss_hot, 40 MS/s,
against 1.116 and 1.371 ns on the schematic) because of the OTA's output wiring, so its phase
margin is higher and its integrated amplify-phase noise lower. The worst saturation margin at full
swing is 52.1 mV (ff_hot, 40 MS/s) on both views.

**CM loop gain of 58 dB from the bench's DC path.** The first run with the injection between cmfb
and cmg printed cm_loop_gain_db = 58.4 dB at tt (extracted), where the old break had given about
20 dB. The 1 Gohm DC path of the sense node sat on the cmfb side of the break. It follows the
output CM at a gain of 1, so below about 1 kHz it closed the measured loop through the bench
instead of through the sense capacitors. It now ends on cmg, as it ended on the gate side of the
old break, and the peak returned to the flat stretch between about 30 kHz and 2 MHz (19.4 dB at tt,
18.7 dB at ff_hot and 40 MS/s, extracted).

**ota_ac does not converge at ss_cold.** At ss_cold both views stop with "operating point does not
hold the 1 Gohm DC paths": gmin and source stepping fail, and the transient operating point leaves
the outputs near 1.39 V. A second nodeset on cmg, which the 0 V injection source ties to cmfb, was
one cause, and it was removed. The other is the bias block's vbnc pull-up (MSU). With MSU deleted
from a copy of the run's netlist the testbench converges, and the testbench from before the pin
change fails in the same way with MSU present. Nodesets on the ready chain, on vbnc, vbp and vbpc
and on the OTA's inner nets, `itl1`, `gminsteps`, `srcsteps`, a lower gmin and `rshunt=1e15` did
not help. A 20 ms transient operating point (`optran`) brought the outputs to 1.654 V but left the
1 Gohm paths more than 2 mV off, and 200 ms held the first point but not the one at +1 V, after
2.6 CPU minutes. ota_ac at ss_cold is therefore unmeasured, while noise at ss_cold runs (137.3 uV,
extracted).

**Unequal stripes on the two sides of the OTA.** The first extraction gave 16.7 fF on inp and
18.5 fF on inn, because the risers to the upper gate rail were 1.8 um longer, and an and ap
differed by 0.8 fF for the same reason on the drain rails. Every stripe and riser of a differential
pair now reaches as far as its partner's rail, at a cost of 5 fF more on each output. Once the
output reset switches got two and four fingers, outp was 1.7 fF heavier than outn, because the
positive switch was still drawn with source and drain swapped as a mirror image, which put outp on
the outer stripes. With an even finger count a unit is its own mirror image, so both switches now
keep vcmo outside. The pairs now differ by at most 0.5 fF (inp 18.4, inn 18.7, outn 61.6,
outp 62.1 fF from `signoff extract signoff/ota.toml ota`).

**Array summing nodes left 1.1 fF apart.** The extracted array gives 62.7 fF of wiring on sump and
61.7 fF on sumn. Drawing the bottom dummy row upside down, so that both pairs of summing node bars
are equally long, turned this into 2.4 fF the other way (59.1 and 61.5 fF), so the array was left
as it was.

**OTA gain bench without the ready pin.** After the bias block gained its ready pin,
`signoff run signoff/ota.toml` stopped with "Too few parameters for subcircuit type bias". The
bench's bias instance now has the pin.

## Model

**The model gave half the transistors' gain error.** With the OTA's gain over the swing and beta
alone, the first model predicted about half the residue error that the 11-code staircase of the
whole stage read at tt. Cf seen from the outputs with the OTA in place is 0.43 fF (0.08 %) larger
than the array's own Cf, because the outputs couple to the summing nodes through the OTA's wiring
and devices. The charge is sampled on the array's Cf and returned on that effective Cf, so the
model now scales the residue by their ratio (cf_sample_over_amplify, 0.9990 to 0.9993), measured
by model/amplifier.sp and not fitted to the transfer. The gain table is also the chord gain from
the zero-output point, which is what sets a settled error. With both, agreement_lsb read 0.047 to
0.184 LSB in the `signoff sim` runs of the model bench at tt, ss_hot and ff_hot (40 MS/s).

**Slew read from the reference kick.** The reference switches first push the output about 0.17 V
the wrong way, so a slew rate taken from the first part of the step was too low. The amplifier deck
reads it from 20 % to 60 % of the step.

**Noise and step decks on a wrong operating point.** A copy of benches/noise.sp failed its own
1 Gohm DC-path check at tt and 40 MS/s, with the outputs about 0.19 V below vcmo, and the step
network of model/amplifier.sp settled at an output common mode of 1.24 V at tt and 10 MS/s. Both
decks of the model now take the bias and tail starting guesses of ota_ac.sp, and the amplifier
deck refuses an operating point whose output common mode is off. benches/noise.sp itself passed
every corner in the CI run and was not changed, but its operating point has the same weakness.

**Charge injection is not in the model.** At ss_hot and 40 MS/s the transistors read up to
1.44 mV more than the model, with opposite signs for positive and negative inputs (+1.44 mV at
-0.95 V, -0.43 mV at +0.95 V). This is most likely the input switches' signal-dependent charge
injection or input settling, which the model's parameters do not include. It uses most of the
0.3 LSB (2.34 mV) margin there.

## Correction logic and faults

**Hold repair on the back-end inputs.** The flow met hold with exactly its 0.1 ns margin and added
about 60 hold buffers, because backend and rst_n are given a minimum input delay of 0 against p1.
The back end's real launch time is not known yet, so the constraint stays.

**The ladder fault is not caught.** The th5 wire one tap high moves both thresholds by 125 mV,
beyond the comparator bench's 80 mV binary search. The bench's check at the found point then fails,
so threshold_hi_10msps is not measured at any corner. In the CI run of commit 6247814 signoff
reported the fault as not caught, because it counts only a row that goes from pass to fail, and
oropipe ended in SIGNOFF FAIL. The fault stays as a listed miss on signoff/pending. A search wide
enough to read it would change the comparator bench, whose 120 mismatch samples could not be rerun
in that session.

**A model-moving fault that a row reads.** A shorter nmos cascode bias device (MBQ) in the bias
block was tried first. At 0.6 um in place of 1.2 um it left ota_gain at 60.05 dB at ff_hot (still
met), and at 0.8 um (tt and ss_cold) and 0.45 um (tt) ota_ac lost its operating point. These were
`signoff sim` runs of ota_ac at 40 MS/s on patched copies. The fault now planted gives the OTA's
nmos cascodes the input pair's 0.45 um length in the schematic and the layout script alike, so LVS
still matches. `signoff run signoff/ota.toml` on a clean copy read gain_swing 56.9 dB at ff_hot and
40 MS/s under it (63.1 dB without it), and the fault was caught. A `signoff sim` of the model bench on the
patched copy at ff_hot and 40 MS/s read the model's gain_db at 61.55 dB (68.18 dB without the
fault) and inl_lsb at 0.213 LSB (0.121 LSB), while agreement_lsb stayed at 0.061 LSB, because the
model takes its gain from the same OTA.
