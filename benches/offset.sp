Oropipe residue offset testbench
.param ncycles=9 nodedump=0
.include benches/stage_bench.sp

* short staircase, differential volts, one code a cycle
* Zero in with D = 0 gives the sample's offset alone. The codes 16 mV either side of each threshold
* and the full-scale ends give the error that the redundancy cannot absorb. Reads cover c2 to c8.
.param c1=0 c2=0.266 c3=0.234 c4=-0.234 c5=-0.266 c6=1.0 c7=-1.0 c8=0
vsigp sigp 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm+c1/2} {1*tper+tin+tedge} {vcm+c2/2} {2*tper+tin} {vcm+c2/2} {2*tper+tin+tedge} {vcm+c3/2}
+ {3*tper+tin} {vcm+c3/2} {3*tper+tin+tedge} {vcm+c4/2} {4*tper+tin} {vcm+c4/2} {4*tper+tin+tedge} {vcm+c5/2}
+ {5*tper+tin} {vcm+c5/2} {5*tper+tin+tedge} {vcm+c6/2} {6*tper+tin} {vcm+c6/2} {6*tper+tin+tedge} {vcm+c7/2}
+ {7*tper+tin} {vcm+c7/2} {7*tper+tin+tedge} {vcm+c8/2})
vsign sign 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm-c1/2} {1*tper+tin+tedge} {vcm-c2/2} {2*tper+tin} {vcm-c2/2} {2*tper+tin+tedge} {vcm-c3/2}
+ {3*tper+tin} {vcm-c3/2} {3*tper+tin+tedge} {vcm-c4/2} {4*tper+tin} {vcm-c4/2} {4*tper+tin+tedge} {vcm-c5/2}
+ {5*tper+tin} {vcm-c5/2} {5*tper+tin+tedge} {vcm-c6/2} {6*tper+tin} {vcm-c6/2} {6*tper+tin+tedge} {vcm-c7/2}
+ {7*tper+tin} {vcm-c7/2} {7*tper+tin+tedge} {vcm-c8/2})
.end
