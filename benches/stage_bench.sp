* Oropipe stage testbench, common part

.include spice/oropipe.spice
.include benches/next_stage.sp

* Give every node a 10 Gohm path to ground, so that the operating point converges while the
* next stage's switches are open. A summing node leaks 0.14 nA through it, which is estimated
* to move the residue by about 3 uV in a phase. At 1 Tohm the operating point still failed at ss_hot.
.option rshunt=1e10 klu

* Step the input in the middle of p2. A step at the rise of p2 reached the comparators before
* they had decided at ss_hot, so they judged the next code.
.param tper={1u/fs_msps} tedge=150p tin={0.75*tper+1n} vcm=1.65
.param rangev={fs_msps > 20 ? vdd : 0}

* ncycles and nodedump are set by the deck that includes this file
.param tstop={(ncycles+0.6)*tper} tsave={tper/250}
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam nodedump={nodedump}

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
* Start with p1 high, so that the comparators are cleared at the operating point. With both
* phases low they are latched from an unknown state, and at ff_hot the operating point failed.
vp1 p1_src 0 pulse({vdd} 0 {1n+0.48*tper} {tedge} {tedge} {0.52*tper-tedge} {tper})
rp1 p1_src p1 50
vp2 p2_src 0 pulse(0 {vdd} {1n+0.5*tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
rp2 p2_src p2 50
vrange range_src 0 {rangev}
rrange range_src range 50

* input source impedance, sigp and sign driven by the including deck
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

* run the codes
tran $&tsave $&tstop
if time[length(time)-1] < 0.999*tstop
  echo "stage bench: transient stopped early"
  quit 1
end

* write the residue and phase signals
wrdata stage_signals.txt v(vdd) v(vddd) v(p1) v(p2) v(sigp) v(sign) v(voutp) v(voutn) v(refp) v(refn) v(vcmo) v(d1) v(d0) v(xdut.p1e) v(xdut.p2e) v(xload.p1e) v(xload.p1d) v(xload.p2d) v(xload.csp) v(xload.csn) v(xload.sump) v(xload.sumn) v(xdut.p1d) v(xdut.p2d) v(xdut.p1r) v(xdut.enp) v(xdut.enz) v(xdut.enn) v(xdut.cclk) v(xdut.qhi) v(xdut.qlo) v(vcmi) v(ibias) v(p1_src) v(p2_src) v(range_src) i(vvdd) i(vvddd) i(vbsup) i(vrefp) i(vrefn) i(vvcmo) i(vvcmi) i(vp1) i(vp2) i(vrange)

* write every node on a coarse grid for the device voltages
if nodedump > 0
  linearize
  wrdata stage_nodes.txt all
end
.endc
