Oropipe model: short residue transfer of the whole stage
.param ncycles=12 nodedump=0
.include benches/stage_bench.sp

* short staircase, differential volts, one code a cycle
* Both ends of the full scale, mid-scale and 20 mV either side of each threshold. The first code
* is read during warm-up, so the reads cover c2 to c11.
.param c1=0 c2=0.95 c3=-0.95 c4=0.6 c5=-0.6 c6=0.27 c7=-0.27 c8=0.23 c9=-0.23 c10=0.02 c11=0.45
vsigp sigp 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm+c1/2} {1*tper+tin+tedge} {vcm+c2/2} {2*tper+tin} {vcm+c2/2} {2*tper+tin+tedge} {vcm+c3/2}
+ {3*tper+tin} {vcm+c3/2} {3*tper+tin+tedge} {vcm+c4/2} {4*tper+tin} {vcm+c4/2} {4*tper+tin+tedge} {vcm+c5/2}
+ {5*tper+tin} {vcm+c5/2} {5*tper+tin+tedge} {vcm+c6/2} {6*tper+tin} {vcm+c6/2} {6*tper+tin+tedge} {vcm+c7/2}
+ {7*tper+tin} {vcm+c7/2} {7*tper+tin+tedge} {vcm+c8/2} {8*tper+tin} {vcm+c8/2} {8*tper+tin+tedge} {vcm+c9/2}
+ {9*tper+tin} {vcm+c9/2} {9*tper+tin+tedge} {vcm+c10/2} {10*tper+tin} {vcm+c10/2} {10*tper+tin+tedge} {vcm+c11/2})
vsign sign 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm-c1/2} {1*tper+tin+tedge} {vcm-c2/2} {2*tper+tin} {vcm-c2/2} {2*tper+tin+tedge} {vcm-c3/2}
+ {3*tper+tin} {vcm-c3/2} {3*tper+tin+tedge} {vcm-c4/2} {4*tper+tin} {vcm-c4/2} {4*tper+tin+tedge} {vcm-c5/2}
+ {5*tper+tin} {vcm-c5/2} {5*tper+tin+tedge} {vcm-c6/2} {6*tper+tin} {vcm-c6/2} {6*tper+tin+tedge} {vcm-c7/2}
+ {7*tper+tin} {vcm-c7/2} {7*tper+tin+tedge} {vcm-c8/2} {8*tper+tin} {vcm-c8/2} {8*tper+tin+tedge} {vcm-c9/2}
+ {9*tper+tin} {vcm-c9/2} {9*tper+tin+tedge} {vcm-c10/2} {10*tper+tin} {vcm-c10/2} {10*tper+tin+tedge} {vcm-c11/2})
.end
