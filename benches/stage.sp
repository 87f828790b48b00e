Oropipe stage testbench
.include spice/oropipe.spice
.include benches/next_stage.sp

* Give every node a 1 Tohm path to ground, so that the operating point converges while every
* switch is open. A summing node leaks 1.4 pA through it, far less than through its junctions.
.option rshunt=1e12

.param tper={1u/fs_msps} tedge=150p tin={0.5*tper+1n} vcm=1.65
.param rangev={fs_msps > 20 ? vdd : 0}
.param ncycles=18 tstop={(ncycles+0.6)*tper} tsave={tper/250}
.csparam tstop={tstop}
.csparam tsave={tsave}

* supplies and bias current
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd}
iibias bsup ibias 10u

* references and common modes, chip buffer through 10 ohm, 100 pF board decoupling
vrefp refp_src 0 2.15
rrefp refp_src refp 10
crefp refp 0 100p
vrefn refn_src 0 1.15
rrefn refn_src refn 10
crefn refn 0 100p
vvcmo vcmo_src 0 {vcm}
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* phases, 48 % of the period high at 50 %, p2 half a period after p1
vp1 p1_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.48*tper-tedge} {tper})
rp1 p1_src p1 50
vp2 p2_src 0 pulse(0 {vdd} {1n+0.5*tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
rp2 p2_src p2 50
vrange range_src 0 {rangev}
rrange range_src range 50

* staircase input, differential volts, one code a cycle
.param c1=0 c2=1.0 c3=0.2505 c4=0.22 c5=0.2495 c6=0.28 c7=0.2495 c8=0.2505 c9=-1.0
.param c10=-0.2505 c11=-0.22 c12=-0.2495 c13=-0.28 c14=-0.2495 c15=-0.2505 c16=0.5 c17=-0.5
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
rsigp sigp vinp 50
rsign sign vinn 50

* stage under test
xdut vinp vinn voutp voutn refp refn vcmo vcmi ibias range p1 p2 d1 d0 vdd vddd 0 oropipe
cd1 d1 0 20f
cd0 d0 0 20f

* next stage, on supplies and references of its own so that its power stays out of the figure
vvddl vddl 0 {vdd}
vvdddl vdddl 0 {vddd}
vrefpl refpl_src 0 2.15
rrefpl refpl_src refpl 10
crefpl refpl 0 100p
vrefnl refnl_src 0 1.15
rrefnl refnl_src refnl 10
crefnl refnl 0 100p
xload voutp voutn refpl refnl vcmo vcmi p1 p2 vddl vdddl 0 next_stage

.control
set num_threads=1
save nointernals
set wr_singlescale
set wr_vecnames
option numdgt=9

* run the staircase
tran $&tsave $&tstop
if length(time) < 1000
  echo "stage: transient stopped early"
  quit 1
end

* write the residue and phase signals
wrdata stage_signals.txt v(vdd) v(vddd) v(p1) v(p2) v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(d1) v(d0) v(xdut.p1e) v(xdut.p1d) v(xdut.p2e) v(xdut.p2d) v(xdut.p1r) v(xdut.enp) v(xdut.enz) v(xdut.enn) v(xload.p1e) i(vvdd) i(vvddd) i(vbsup) i(vrefp) i(vrefn) i(vvcmo) i(vvcmi) i(vp1) i(vp2) i(vrange)

* write every node on a coarse grid for the device voltages
linearize
wrdata stage_nodes.txt all
.endc
.end
