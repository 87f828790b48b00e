Oropipe stage testbench
.param ncycles=18 nodedump=1
.include benches/stage_bench.sp

* staircase input, differential volts, one code a cycle
* Codes sit 2, 8 and 16 mV either side of both nominal thresholds, so each comparator decides
* both ways near its trip point and the late decision path runs. Reads cover c2 to c17.
.param c1=0 c2=1.0 c3=0.252 c4=0.248 c5=0.258 c6=0.242 c7=0.266 c8=0.234 c9=-1.0
.param c10=-0.252 c11=-0.248 c12=-0.258 c13=-0.242 c14=-0.266 c15=-0.234 c16=0.5 c17=0
vsigp sigp 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm+c1/2} {1*tper+tin+tedge} {vcm+c2/2} {2*tper+tin} {vcm+c2/2} {2*tper+tin+tedge} {vcm+c3/2}
+ {3*tper+tin} {vcm+c3/2} {3*tper+tin+tedge} {vcm+c4/2} {4*tper+tin} {vcm+c4/2} {4*tper+tin+tedge} {vcm+c5/2}
+ {5*tper+tin} {vcm+c5/2} {5*tper+tin+tedge} {vcm+c6/2} {6*tper+tin} {vcm+c6/2} {6*tper+tin+tedge} {vcm+c7/2}
+ {7*tper+tin} {vcm+c7/2} {7*tper+tin+tedge} {vcm+c8/2} {8*tper+tin} {vcm+c8/2} {8*tper+tin+tedge} {vcm+c9/2}
+ {9*tper+tin} {vcm+c9/2} {9*tper+tin+tedge} {vcm+c10/2} {10*tper+tin} {vcm+c10/2} {10*tper+tin+tedge} {vcm+c11/2}
+ {11*tper+tin} {vcm+c11/2} {11*tper+tin+tedge} {vcm+c12/2} {12*tper+tin} {vcm+c12/2} {12*tper+tin+tedge} {vcm+c13/2}
+ {13*tper+tin} {vcm+c13/2} {13*tper+tin+tedge} {vcm+c14/2} {14*tper+tin} {vcm+c14/2} {14*tper+tin+tedge} {vcm+c15/2}
+ {15*tper+tin} {vcm+c15/2} {15*tper+tin+tedge} {vcm+c16/2} {16*tper+tin} {vcm+c16/2} {16*tper+tin+tedge} {vcm+c17/2})
vsign sign 0 pwl(0 {vcm}
+ {1*tper+tin} {vcm-c1/2} {1*tper+tin+tedge} {vcm-c2/2} {2*tper+tin} {vcm-c2/2} {2*tper+tin+tedge} {vcm-c3/2}
+ {3*tper+tin} {vcm-c3/2} {3*tper+tin+tedge} {vcm-c4/2} {4*tper+tin} {vcm-c4/2} {4*tper+tin+tedge} {vcm-c5/2}
+ {5*tper+tin} {vcm-c5/2} {5*tper+tin+tedge} {vcm-c6/2} {6*tper+tin} {vcm-c6/2} {6*tper+tin+tedge} {vcm-c7/2}
+ {7*tper+tin} {vcm-c7/2} {7*tper+tin+tedge} {vcm-c8/2} {8*tper+tin} {vcm-c8/2} {8*tper+tin+tedge} {vcm-c9/2}
+ {9*tper+tin} {vcm-c9/2} {9*tper+tin+tedge} {vcm-c10/2} {10*tper+tin} {vcm-c10/2} {10*tper+tin+tedge} {vcm-c11/2}
+ {11*tper+tin} {vcm-c11/2} {11*tper+tin+tedge} {vcm-c12/2} {12*tper+tin} {vcm-c12/2} {12*tper+tin+tedge} {vcm-c13/2}
+ {13*tper+tin} {vcm-c13/2} {13*tper+tin+tedge} {vcm-c14/2} {14*tper+tin} {vcm-c14/2} {14*tper+tin+tedge} {vcm-c15/2}
+ {15*tper+tin} {vcm-c15/2} {15*tper+tin+tedge} {vcm-c16/2} {16*tper+tin} {vcm-c16/2} {16*tper+tin+tedge} {vcm-c17/2})
.end
