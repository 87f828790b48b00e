Oropipe start-up testbench
.include spice/oropipe.spice
.include benches/next_stage.sp

* The run starts in the range of fs_msps, changes to the other range and comes back. The fast
* and slow clocks line up every 100 ns, so the range and the clock change together at 0.8 ns
* past such a point, where both clocks are low.
.param tfast=25n tslow=100n tedge=150p vcm=1.65
.param startfast={fs_msps > 20 ? 1 : 0}
.param tstart={startfast ? tfast : tslow} tother={startfast ? tslow : tfast}
.param nseg=12 tramp={10*tstart}
.param tswitch1={100n*ceil((tramp + nseg*tstart)/100n) + 0.8n}
.param tswitch2={tswitch1 + 100n*ceil(nseg*tother/100n)}
.param tstop={tswitch2 + (nseg + 0.6)*tstart} tsave={tfast/250}
.csparam tstop={tstop}
.csparam tsave={tsave}

* supply ramp from 0, every bench source follows it
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vddd})
vramp ramp 0 pwl(0 0 {tramp} 1)
vbsup bsup 0 0
bibias bsup ibias i = 10u*v(ramp)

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

* fast and slow unit clocks and the range select
vp1f p1f 0 pulse(0 1 1n {tedge} {tedge} {0.48*tfast-tedge} {tfast})
vp2f p2f 0 pulse(0 1 {1n+0.5*tfast} {tedge} {tedge} {0.48*tfast-tedge} {tfast})
vp1s p1s 0 pulse(0 1 1n {tedge} {tedge} {0.48*tslow-tedge} {tslow})
vp2s p2s 0 pulse(0 1 {1n+0.5*tslow} {tedge} {tedge} {0.48*tslow-tedge} {tslow})
vsel sel 0 pwl(0 {startfast} {tswitch1} {startfast} {tswitch1+50p} {1-startfast}
+ {tswitch2} {1-startfast} {tswitch2+50p} {startfast})

* phases and range on the ramping supply, through 50 ohm
bp1 p1_src 0 v = {vdd}*v(ramp)*(v(sel)*v(p1f) + (1-v(sel))*v(p1s))
rp1 p1_src p1 50
bp2 p2_src 0 v = {vdd}*v(ramp)*(v(sel)*v(p2f) + (1-v(sel))*v(p2s))
rp2 p2_src p2 50
brange range_src 0 v = {vdd}*v(ramp)*v(sel)
rrange range_src range 50

* input sine of 0.9 V differential, not locked to either clock
bsigp sigp 0 v = v(ramp)*({vcm} + 0.45*sin(2*pi*1.37e6*time))
bsign sign 0 v = v(ramp)*({vcm} - 0.45*sin(2*pi*1.37e6*time))
rsigp sigp vinp 50
rsign sign vinn 50

* stage under test
xdut vinp vinn voutp voutn refp refn vcmo vcmi ibias range p1 p2 d1 d0 vdd vddd 0 oropipe
cd1 d1 0 20f
cd0 d0 0 20f

* next stage on the same ramp
xload voutp voutn refp refn vcmo vcmi p1 p2 vdd vddd 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* run the ramp and both range changes
tran $&tsave $&tstop
if length(time) < 1000
  echo "startup: transient stopped early"
  quit 1
end

* write the signals for the settling count
wrdata startup_signals.txt v(vdd) v(vddd) v(range) v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(d1) v(d0) v(xdut.p1e) v(xdut.enp) v(xdut.enz) v(xdut.enn) v(xload.p1e)
.endc
.end
