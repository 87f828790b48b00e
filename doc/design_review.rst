Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked as a concrete case, and the plan carries its fix. A second
review of the plan added R1 and R2. The last column gives what the covering run printed at tt
(3.3 V, 27 C) on the schematic: the stage, start-up, loop, noise, comparator and offset figures
are from `signoff run` in .ci/run, the decode figures from its block testbench run by hand, and
the upper threshold at ff_hot from one `signoff sim` run with 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
     - At tt
   * - O1
     - The residue switches opened on the edge that also makes the next stage's p1e, so a +1 V
       residue lost 65 to 90 mV of charge injection before it was sampled.
     - high
     - Early and late copies of both phases. The residue switches open on p2d, after p2e. The
       output reset closes at least 1.0 ns after p2d falls. The stage is loaded by a half-size
       next stage with its own phase buffers and read at that load's p1e.
     - stage, every corner
     - p2d falls 0.38 ns after the load's p1e, reset 1.79 ns after p2d, residue error 1.33 mV
   * - O2
     - At vcmi = 1.25 V the tail node sat 0.14 to 0.22 V high at ss_cold, against about 0.25 V
       needed.
     - medium
     - vcmi = 1.40 V, top-plate switch widened.
     - ota_ac, saturation margins
     - tail 0.39 V, input pair 0.20 V, nmos cascode 0.54 V of margin
   * - O3
     - In the amplify configuration the summing nodes and the CMFB node have no DC path, so the
       operating point of the loop benches is dead.
     - medium
     - Bench-only 1 Gohm paths to vcmi and vcmfb_ref, node voltages printed first.
     - ota_ac, noise
     - summing nodes 1.400 V, CMFB node equal to vcmfb_ref (0.787 V)
   * - L1
     - The SC-CMFB kept the other range's charge after a RANGE change and started up in about
       31 cycles against 32.
     - medium
     - Outputs reset to vcmo and the CMFB node to vcmfb_ref in p1, from a replica.
     - startup, every corner
     - 7 cycles after the ramp at 40 MS/s, 6 at 10 MS/s, 2 after RANGE 1 to 0, 1 after 0 to 1
   * - L2
     - An unresolved or powered-up comparator pair could hold the old code or close two
       references at once.
     - medium
     - Latches cleared to the D = 0 state while p1e is high, every other state decodes to 0,
       one-hot break-before-make enables.
     - stage (codes within 1 mV of both thresholds), startup (row one_reference), decode
       testbench
     - no reference overlap at tt (0 ns) in all three, held code errors 0. At ss_hot the
       start-up bench reads a 0.91 ns overlap at vdd = 1.2 V during the ramp (open).
   * - L3
     - The comparator is slowest at ss_hot, where decision and decode took 1.25 to 1.3 ns.
     - medium
     - Size at ss_hot, decision and decode within 1.0 ns at every corner.
     - comparator (decision at 1 mV), decode testbench
     - decision 0.48 ns (0.670 ns at ss_hot, above the 0.6 ns target), late decision to enable
       1.26 ns (open)
   * - L4
     - ff_hot runs 3.6 V across devices rated 3.3 V.
     - medium
     - The stage bench prints the largest VDS and VGS. Each device above 3.3 V is stacked or named
       in the datasheet.
     - stage at ff_hot, datasheet section on devices above 3.3 V
     - vds_max 3.63 V and vgs_max 3.93 V, 19 devices held above 3.31 V, each named in the
       datasheet (none stacked, open)
   * - L5
     - The phases added up to 24 ns, not 25 ns.
     - low
     - 12.0 ns phases with 0.5 ns gaps at 50 %.
     - stage
     - 12.00 ns and 12.00 ns, gaps 0.50 ns
   * - B1
     - A 10 mV systematic plus 40 mV 3 sigma left the 30-sample estimate above 60 mV 7.7 % of the
       time.
     - medium
     - Design for a true 3 sigma of 30 mV and a systematic of 10 mV or less.
     - comparator, 30 samples, every corner
     - upper 59.1 mV (65.6 mV in one run at ff_hot), lower -51.7 mV. The kit's length mismatch was
       left out of the plan's figure (open).
   * - B2
     - The residue budget closed at 3.90 of 3.906 mV at ss_hot with the full load.
     - medium
     - 1.0 pF load budget at ss_hot, gm1 of 1.8 mS or more, residue judged at the stage's pins.
     - stage at ss_hot, both ranges
     - time constant 1.09 ns (1.59 ns at ss_hot), residue error 1.33 mV (1.72 mV at ss_hot)
   * - B3
     - About 30 whole-stage transients did not fit a 30-minute CI.
     - medium
     - Each whole-stage bench under 5 CPU minutes at tt, with a 16-code staircase. The model's
       transistor transfer is an 11-code staircase.
     - CPU time in the README
     - stage 3.5 and 4.3 min, startup 4.8 and 4.5 min (40 and 10 MS/s)
   * - B4
     - Bias at 10 MS/s and the switch-driver buffers were not counted in power.
     - low
     - Power table recounted to 2.90 and 0.80 mW.
     - stage, power of each supply, and the datasheet's power by block
     - 2.82 mW and 0.79 mW, of which the OTA 1.32 and 0.35 mW and the decode 1.13 and 0.29 mW
   * - R1
     - The top plates sit at vcmi in p1, so the OTA offset is not stored and appears as Vos/beta
       in the residue. The stage bench ran without mismatch, and the budget had no line for offset
       or random Cs/Cf mismatch.
     - high
     - Offset storage in p1 (auto-zero) is not built. A short stage bench with 30 mismatch samples
       measures the residue error that offset and capacitor mismatch give.
     - offset, 30 samples at tt
     - 18 of 30 samples above 3.906 mV, worst 29.4 mV (open)
   * - R2
     - d1 d0 fell back to 01 in p1, when the comparators are cleared, while the interface promises
       them held until the next p2.
     - medium
     - A latch in the decode follows the code while p2e is high and closes before p1e clears the
       comparators. The correction logic captures d1 d0 on the rise of p1.
     - stage (row held_code, read in the middle of p1), decode testbench
     - held code errors 0 in both

Review of the first cut
-----------------------

The first transistor-level stage was reviewed against the plan, and the plan was then reviewed
again (P1 to P5). Each finding below has its failing case, its fix and the run that now covers it.
Unless a row says otherwise, the last column is what `signoff run signoff/oropipe.toml` printed in
the CI run recorded in the README, with the OTA and the capacitor array extracted (capacitance
only) and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Printed
   * - C1
     - The OTA gain was read at zero output only. At +1 V differential it was 54.9 dB at ff_hot,
       with the pmos cascode in triode.
     - high
     - gain_db is the lowest gain at output offsets 0 and +-0.5 V per side, every OTA device
       keeps 50 mV of saturation margin at full swing, and the cascode biases track the tail and
       the swing.
     - ota_ac and signoff/ota.toml, every corner and range
     - gain 61.2 dB at worst (ff_hot, 40 MS/s, extracted), least saturation margin 52 mV over the swing; the drawn OTA alone 61.2 dB (signoff/ota.toml)
   * - C2
     - The residue was read on switching edges.
     - medium
     - Vin at the source behind 50 ohm, Vout averaged over the 0.1 ns before the load's p1e
       falls, Vref at the pins, residue_held_mv printed. The figure script's tests put a glitch on
       both edges.
     - stage, every corner and range; tests/test_stage_figures.py
     - residue error 0.89 to 2.75 mV (ss_hot, 40 MS/s) against 3.906 mV; the residue as the next stage holds it, its own sampling error included, is off by up to 8.0 mV (residue_held_mv, printed, no row)
   * - C3
     - The stage never crossed a threshold.
     - medium
     - Codes at the nominal thresholds +-2, +-8 and +-16 mV, own row both_decisions.
     - stage, every corner and range
     - both_decisions 0 at every corner and range; latest decision 0.50 to 0.91 ns after the clock (ss_hot, 40 MS/s)
   * - C4
     - The comparator bench sat off the stage's tap common mode, and the upper threshold read
       65.6 mV at ff_hot with 30 samples.
     - medium
     - The bench clocks the comparators through the stage's phase buffers and loads them with the
       stage's sampler and array. Input devices in unit instances, kickback cancelled, taps
       decoupled. Own rows at ss_cold, ss_hot and ff_hot with the same 30 samples, and nominal
       rows at 10 MS/s.
     - comparator, 30 samples at each corner
     - 30 samples at 40 MS/s, mean +-3 sigma: upper -25.7 to +35.2 mV at tt, -24.4 to +34.4 at ss_cold, -26.6 to +33.8 at ss_hot, -26.8 to +36.3 at ff_hot; lower -31.7 to +18.2 mV at tt, -31.3 to +17.2, -30.8 to +19.6 and -33.3 to +19.6; nominal at 10 MS/s +-5.3 to +-6.6 mV at every corner
   * - C5
     - The OTA offset is not stored, so 18 of 30 samples put the residue more than 3.906 mV off.
     - high
     - Input devices split into their drawn unit instances. Own row residue_linearity removes each
       sample's zero-input error. Offset storage is not built, and residue_offset stays listed.
     - offset, 30 samples at tt
     - residue_linearity 1.72 mV at worst over 30 samples; residue_offset 14.95 mV at worst, 19 of 30 samples above 3.906 mV (listed)
   * - C6
     - The start-up window closed before the bias settled, and no full-scale code was read.
     - medium
     - Each range ramps at its own rate, a full-scale code is in the staircase, vcmfb_ref and the
       output common mode are saved. A cascode start-up device holds vbnc up until ready.
     - startup, every corner and range
     - startup 2 to 11 cycles (ss_hot, 40 MS/s) against 32; output CM at the last read of the 10 MS/s ramp up to 82 mV while vcmfb_ref settles (listed)
   * - C7
     - Two references conducted together during power-up at ss_hot.
     - medium
     - ready from the bias (supply and bias-current detectors) gates every reference enable, and
       the start-up bench counts current between two reference pins through one plate.
     - startup, every corner and range
     - one_reference 0 at every corner and range, through-current between reference pins below 1 nA
   * - C8
     - Cf flipped 0.25 ns before the reference enables, the output swung 0.41 V the wrong way,
       and the output CM settled 22 mV off.
     - medium
     - The flip and the enables leave one decode edge, once both comparators have flagged a
       decision or a timer has run out. The CMFB node reset opens on p1, ahead of the top plates,
       with a charge dummy. Own row output_cm.
     - stage and ota_ac, every corner and range
     - wrong-way swing 0.25 to 0.42 V (target 0.1 V, open); output CM error 1.2 to 4.5 mV; CM loop gain 18.7 to 21.2 dB (target 30 dB, open)
   * - C9
     - Edge overshoot took device voltages to 3.70 V at tt and 4.02 V at ff_hot.
     - medium
     - The comparator's set latch and the decode stacks were redrawn. Each device above 3.31 V for
       a nanosecond is listed by name.
     - stage, every corner
     - vds_max 3.34 to 3.99 V and vgs_max 3.55 to 4.22 V (ff_hot at 3.6 V the highest); 5 devices above 3.31 V at ss_hot and 40 MS/s, 279 at ff_hot where the supply is 3.6 V; early-p1 output peak 1.16 to 1.44 V (open)
   * - C10
     - Power was read without the pins' own voltages.
     - low
     - Every supply and pin counted at its own voltage, the clock charge included, and the
       breakdown printed.
     - stage, tt
     - 2.82 mW at 40 MS/s (vdd 2.729, refp 0.041, refn 0.022, clocks 0.015, vcmo 0.004, ibias 0.008 mW) and 0.79 mW at 10 MS/s
   * - C11
     - The schematics were generated from tables.
     - medium
     - Every leaf drawn by hand in xschem, the decode from its own gate cells. Each new netlist was
       matched against the generated one with netgen before any size changed.
     - netgen, every leaf (doc/netgen)
     - Circuits match uniquely, all seven leaves
   * - P1
     - The ready gate alone cannot keep the references apart while the supply ramps.
     - high
     - References, vcmo, vcmi and the input common mode ramp with vdd in the start-up bench, and
       one_reference counts plate currents as well as enable overlaps.
     - startup, every corner and range
     - one_reference 0 at every corner and range with the supplies ramped together
   * - P2
     - The flip could lead the references by 0.7 ns.
     - medium
     - One decode edge for both, no later than 1.0 ns after p2 where the corner allows it.
     - stage (wrong_way_v), decode testbench
     - flip and references within 0.05 ns of each other (decode testbench); wrong-way swing still 0.25 to 0.42 V
   * - P3
     - The start-up row could not judge RANGE edges.
     - medium
     - range_step changes RANGE and the clock together at a p1 boundary, with its own row.
     - range_step, every corner
     - range_step 1 cycle at tt, ss_cold and ff_hot, 2 at ss_hot, against 16
   * - P4
     - The CI budget did not close, and its fallback hid the one known miss.
     - medium
     - Short offset staircase, short start-up windows, faults aimed at short benches, comparator
       corner rows kept in CI.
     - the whole CI run
     - 565 CPU minutes and 74 minutes of wall time on 8 cores, against the aim of 240 and 30 (missed); the start-up bench on the extracted OTA takes about 20 CPU minutes a run, the stage bench 7 and the model bench 6 to 9
   * - P5
     - d1 d0 could be cleared at the edge that captures them.
     - medium
     - The hold latch (transparent in p2e, opaque through p1) is named in the decode schematic.
     - stage, held_code at every corner and range; dec_flow
     - held_code 0 at every corner and range; flow setup slack 9.21 ns and hold slack 0.10 ns
       over the slow and fast corners with d1 d0 at 12.5 to 15.5 ns after p1
