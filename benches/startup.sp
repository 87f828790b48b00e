Oropipe start-up testbench
.include spice/oropipe.spice
.include benches/next_stage.sp

* Give every node a 1 Tohm path to ground, so that the operating point converges while every
* switch is open. KLU runs this transient about a fifth faster than the default solver.
.option rshunt=1e12 klu

* The supplies ramp over 250 ns with the clock of fs_msps running and RANGE at that rate, and the
* run then watches 1 us at 40 MS/s (40 reads) or 1.2 us at 10 MS/s (12 reads). A settled run must
* last 4 reads, so a later start fails the bench rather than passing.
.param tper={1u/fs_msps} tedge=150p vcm=1.65 tramp=250n
.param rangeon={fs_msps > 20 ? 1 : 0}
.param twatch={fs_msps > 20 ? 1u : 1.2u}
.param tstop={tramp + twatch} tsave={tper/250} tmax=0.5n
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam tmax={tmax}

* supply ramp from 0, every bench source follows it
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vddd})
vramp ramp 0 pwl(0 0 {tramp} 1)
bibias 0 ibias i = 10u*v(ramp)

* references and common modes through 10 ohm, 100 pF board decoupling
brefp refp_src 0 v = 2.15*v(ramp)
rrefp refp_src refp 10
crefp refp 0 100p
brefn refn_src 0 v = 1.15*v(ramp)
rrefn refn_src refn 10
crefn refn 0 100p
bvcmo vcmo_src 0 v = {vcm}*v(ramp)
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
bvcmi vcmi_src 0 v = 1.40*v(ramp)
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* unit clocks, 48 % of the period high, phases and range on the ramping supply through 50 ohm
vp1u p1u 0 pulse(0 1 1n {tedge} {tedge} {0.48*tper-tedge} {tper})
vp2u p2u 0 pulse(0 1 {1n+0.5*tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
bp1 p1_src 0 v = {vdd}*v(ramp)*v(p1u)
rp1 p1_src p1 50
bp2 p2_src 0 v = {vdd}*v(ramp)*v(p2u)
rp2 p2_src p2 50
brange range_src 0 v = {vdd*rangeon}*v(ramp)
rrange range_src range 50

* input codes held for 100 ns each, full scale among them
* The code steps 69 ns into each 100 ns frame, where the clock of either rate is in p2.
vcode code 0 pwl(0 0 69n 0 {69n+tedge} 1.0 169n 1.0 {169n+tedge} -0.5 269n -0.5 {269n+tedge} 0.3
+ 369n 0.3 {369n+tedge} -1.0 469n -1.0 {469n+tedge} 0.5 569n 0.5 {569n+tedge} -0.3 669n -0.3 {669n+tedge} 0
+ 700n 0) r=0
bsigp sigp 0 v = v(ramp)*({vcm} + 0.5*v(code))
bsign sign 0 v = v(ramp)*({vcm} - 0.5*v(code))
rsigp sigp vinp 50
rsign sign vinn 50

* stage under test
xdut vinp vinn voutp voutn refp refn vcmo vcmi ibias range p1 p2 d1 d0 vdd vddd 0 oropipe
cd1 d1 0 20f
cd0 d0 0 20f

* next stage on supplies and references of its own, on the same ramp
vvddl vddl 0 pwl(0 0 {tramp} {vdd})
vvdddl vdddl 0 pwl(0 0 {tramp} {vddd})
brefpl refpl_src 0 v = 2.15*v(ramp)
rrefpl refpl_src refpl 10
crefpl refpl 0 100p
brefnl refnl_src 0 v = 1.15*v(ramp)
rrefnl refnl_src refnl 10
crefnl refnl 0 100p
xload voutp voutn refpl refnl vcmo vcmi p1 p2 vddl vdddl 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vddd) v(range) v(sigp) v(sign) v(voutp) v(voutn) v(refp) v(refn) v(vcmo) v(d1) v(d0)
+ v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e)
+ v(xdut.vcmfb_ref) v(vcmo) v(xdut.csp) v(xdut.csn)
+ @n.xdut.xsampler.xmrpp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrzpn.nsg13_hv_nmos[ids]
+ @n.xdut.xsampler.xmrzpp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrnp.nsg13_hv_nmos[ids]
+ @n.xdut.xsampler.xmrpn.nsg13_hv_nmos[ids] @n.xdut.xsampler.xmrznn.nsg13_hv_nmos[ids]
+ @n.xdut.xsampler.xmrznp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrnn.nsg13_hv_pmos[ids]

* run the ramp
tran $&tsave $&tstop 0 $&tmax
if time[length(time)-1] < 0.999*tstop
  echo "startup: transient stopped early"
  quit 1
end

* write the signals for the settling count
wrdata startup_signals.txt v(vdd) v(vddd) v(range) v(sigp) v(sign) v(voutp) v(voutn) v(refp) v(refn) v(vcmo) v(d1) v(d0) v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e) v(xdut.vcmfb_ref) v(xdut.csp) v(xdut.csn) @n.xdut.xsampler.xmrpp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrzpn.nsg13_hv_nmos[ids] @n.xdut.xsampler.xmrzpp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrnp.nsg13_hv_nmos[ids] @n.xdut.xsampler.xmrpn.nsg13_hv_nmos[ids] @n.xdut.xsampler.xmrznn.nsg13_hv_nmos[ids] @n.xdut.xsampler.xmrznp.nsg13_hv_pmos[ids] @n.xdut.xsampler.xmrnn.nsg13_hv_pmos[ids]
.endc
.end
