Oropipe range step testbench
.include spice/oropipe.spice
.include benches/next_stage.sp

* Every node gets a 10 Gohm path to ground, as in the stage bench.
.option rshunt=1e10 klu

* The stage starts at 40 MS/s with RANGE high. RANGE and the clock change together to 10 MS/s,
* 24 slow cycles run, and both change back for 24 fast cycles. Each change falls 5 ns into a
* 100 ns frame, where p1 is high in both clocks, so the muxed phases have no runt pulse.
.param tfast=25n tslow=100n tedge=150p vcm=1.65
.param tdown=205n tup={tdown + 24*tslow} tstop={tup + 24*tfast} tsave={tfast/250} tmax=0.5n
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam tmax={tmax}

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

* fast and slow unit clocks, 48 % of the period high, p1 high at the start
vp1f p1f 0 pulse(1 0 {1n+0.48*tfast} {tedge} {tedge} {0.52*tfast-tedge} {tfast})
vp2f p2f 0 pulse(0 1 {1n+0.5*tfast} {tedge} {tedge} {0.48*tfast-tedge} {tfast})
vp1s p1s 0 pulse(1 0 {1n+0.48*tslow} {tedge} {tedge} {0.52*tslow-tedge} {tslow})
vp2s p2s 0 pulse(0 1 {1n+0.5*tslow} {tedge} {tedge} {0.48*tslow-tedge} {tslow})
vsel sel 0 pwl(0 1 {tdown} 1 {tdown+tedge} 0 {tup} 0 {tup+tedge} 1)

* phases and range through 50 ohm
bp1 p1_src 0 v = {vdd}*(v(sel)*v(p1f) + (1-v(sel))*v(p1s))
rp1 p1_src p1 50
bp2 p2_src 0 v = {vdd}*(v(sel)*v(p2f) + (1-v(sel))*v(p2s))
rp2 p2_src p2 50
brange range_src 0 v = {vdd}*v(sel)
rrange range_src range 50

* input codes held for 100 ns each, full scale among them
* The code steps 69 ns into each 100 ns frame, where the clock of either rate is in p2.
vcode code 0 pwl(0 0 69n 0 {69n+tedge} 1.0 169n 1.0 {169n+tedge} -0.5 269n -0.5 {269n+tedge} 0.3
+ 369n 0.3 {369n+tedge} -1.0 469n -1.0 {469n+tedge} 0.5 569n 0.5 {569n+tedge} -0.3 669n -0.3 {669n+tedge} 0
+ 700n 0) r=0
bsigp sigp 0 v = {vcm} + 0.5*v(code)
bsign sign 0 v = {vcm} - 0.5*v(code)
rsigp sigp vinp 50
rsign sign vinn 50

* stage under test
xdut vinp vinn voutp voutn refp refn vcmo vcmi ibias range p1 p2 d1 d0 vdd vddd 0 oropipe
cd1 d1 0 20f
cd0 d0 0 20f

* next stage on supplies and references of its own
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
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vddd) v(range) v(sigp) v(sign) v(voutp) v(voutn) v(refp) v(refn) v(vcmo) v(d1) v(d0)
+ v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e)
+ v(xdut.vcmfb_ref)

* run both range edges
tran $&tsave $&tstop 0 $&tmax
if time[length(time)-1] < 0.999*tstop
  echo "range_step: transient stopped early"
  quit 1
end

* write the signals for the settling count
wrdata startup_signals.txt v(vdd) v(vddd) v(range) v(sigp) v(sign) v(voutp) v(voutn) v(refp) v(refn) v(vcmo) v(d1) v(d0) v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e) v(xdut.vcmfb_ref)
.endc
.end
