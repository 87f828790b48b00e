# Design notes

Each note is a failure met while the first transistor-level stage was brought up, with its cause
and fix. Figures are from the schematic (no layout is extracted yet) and name the run that gave them.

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

**Decision time at ss_hot.** The longer input devices slowed the decision at 1 mV overdrive to
0.658 ns at ss_hot, and the resized latch to 0.670 ns, above the 0.6 ns design target. It is still
open.

**Ladder taps do not recover from kickback.** With 13.7 kohm at each tap and about 1.9 pF of
decoupling, the tap time constant is about 26 ns. At 40 MS/s the taps sit about 20 mV (mostly
common mode) off their DC level at each decision, and at ff_hot the upper threshold differs by
7.5 mV between 40 and 10 MS/s. It is still open.

**Comparator testbench tripped on ngspice syntax.** A `>` inside a `let` of the control block was
taken as output redirection and cut the expression short, and `meas ... find v(a,b)` was
rejected. The testbench uses `gt` and `lt`, and reads differences from `let` vectors.

**First comparator testbench never set the lower comparator.** Its first decisions came before the
ladder taps had settled, and its coarse and fine ramps used different time steps. The testbench
is now a clocked binary search with four settling decisions first.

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

**Late decisions reach the reference switches in 1.26 ns.** A decision that arrives after p2d has
risen has to open the vcmo switch fully before refp or refn may close. In the decode testbench at
tt this took 1.05 ns, and 1.26 ns once the interlock also waited for the other requests, against
the 0.4 ns design target. Normal decisions,
including 1 mV overdrive at tt, arrive before p2d rises and take the short path from p2d (0.39 ns).
It is still open.

**Decode testbench counted nine wrong codes that were right.** ngspice's `vector(10)` holds 0 to 9,
not zeros, so the expected codes were wrong. The testbench now starts from `0*vector(10)`.

## Sampler

**Input switch resistance.** The 16 um / 32 um input transmission gates give about 380 ohm at
ss_hot and 3.0 V against the 300 ohm target. The stage still settles at tt. It is still open.
