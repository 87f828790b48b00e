Oropipe residue offset testbench
.param ncycles=5 nodedump=0
.include benches/stage_bench.sp

* codes around zero, differential volts, one a cycle
* Zero in with D = 0 shows the stage offset alone. The codes at +-0.3 V take D = +-1, so the
* Cs/Cf ratio acts on 0.7 V there, close to the largest lever of 0.75 V at the thresholds.
.param c1=0 c2=0 c3=0.3 c4=-0.3
vsigp sigp 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm+c1/2} {1*tper+tin+tedge} {vcm+c2/2} {2*tper+tin} {vcm+c2/2} {2*tper+tin+tedge} {vcm+c3/2}
+ {3*tper+tin} {vcm+c3/2} {3*tper+tin+tedge} {vcm+c4/2})
vsign sign 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm-c1/2} {1*tper+tin+tedge} {vcm-c2/2} {2*tper+tin} {vcm-c2/2} {2*tper+tin+tedge} {vcm-c3/2}
+ {3*tper+tin} {vcm-c3/2} {3*tper+tin+tedge} {vcm-c4/2})
.end
