Oropipe start-up testbench
.include spice/oropipe.spice
.include benches/next_stage.sp

* Give every node a 1 Tohm path to ground, so that the operating point converges while every
* switch is open. KLU runs this transient about a fifth faster than the default solver.
.option rshunt=1e12 klu

* The supplies ramp over 10 fast cycles with the clock of fs_msps running, and the run then
* changes to the other range. The clock and RANGE change 5 ns into a 100 ns frame, where p1 is
* high in both clocks, so the muxed phases have no runt pulse and the last old read is done.
* The 40 MS/s run takes RANGE 1 to 0 and the 10 MS/s run takes it 0 to 1, which keeps each run
* under 5 CPU minutes at tt. The windows hold 15 and 12 reads after the ramp and 5 and 6 after the
* range edge. A settled run must last 4 reads, so a later start fails the bench rather than passing.
.param tfast=25n tslow=100n tedge=150p vcm=1.65
.param startfast={fs_msps > 20 ? 1 : 0}
.param tstart={startfast ? tfast : tslow} tother={startfast ? tslow : tfast}
.param tramp={10*tfast} nsupply={startfast ? 14 : 11} nrange={startfast ? 5 : 6}
.param tswitch={100n*ceil((tramp + nsupply*tstart)/100n - 0.01) + 5n}
.param tstop={tswitch + nrange*tother} tsave={tfast/250} tmax=0.5n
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

* fast and slow unit clocks, 48 % of the period high, and the range select
vp1f p1f 0 pulse(0 1 1n {tedge} {tedge} {0.48*tfast-tedge} {tfast})
vp2f p2f 0 pulse(0 1 {1n+0.5*tfast} {tedge} {tedge} {0.48*tfast-tedge} {tfast})
vp1s p1s 0 pulse(0 1 1n {tedge} {tedge} {0.48*tslow-tedge} {tslow})
vp2s p2s 0 pulse(0 1 {1n+0.5*tslow} {tedge} {tedge} {0.48*tslow-tedge} {tslow})
vsel sel 0 pwl(0 {startfast} {tswitch} {startfast} {tswitch+tedge} {1-startfast})

* phases and range on the ramping supply, through 50 ohm
bp1 p1_src 0 v = {vdd}*v(ramp)*(v(sel)*v(p1f) + (1-v(sel))*v(p1s))
rp1 p1_src p1 50
bp2 p2_src 0 v = {vdd}*v(ramp)*(v(sel)*v(p2f) + (1-v(sel))*v(p2s))
rp2 p2_src p2 50
brange range_src 0 v = {vdd}*v(ramp)*v(sel)
rrange range_src range 50

* input held for 100 ns on a 1.37 MHz sine of 0.9 V differential peak
* The sine is taken at time less a sawtooth of slope 1, so it steps once a frame, 69 ns in, where
* both clocks are in p2. A moving input would show the 0.4 ns lag of the input switches as a
* residue error of up to 6 mV, which is no settling error.
vsaw saw 0 pulse(0 {100n-tedge} 69n {100n-tedge} {tedge} 0 100n)
bsigp sigp 0 v = v(ramp)*({vcm} + 0.45*sin(2*pi*1.37e6*(time - v(saw))))
bsign sign 0 v = v(ramp)*({vcm} - 0.45*sin(2*pi*1.37e6*(time - v(saw))))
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
save v(vdd) v(vddd) v(range) v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(d1) v(d0)
+ v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e)

* run the ramp and the range change
tran $&tsave $&tstop 0 $&tmax
if time[length(time)-1] < 0.999*tstop
  echo "startup: transient stopped early"
  quit 1
end

* write the signals for the settling count
wrdata startup_signals.txt v(vdd) v(vddd) v(range) v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(d1) v(d0) v(xdut.p1e) v(xdut.enp) v(xdut.enpb) v(xdut.enz) v(xdut.enzb) v(xdut.enn) v(xdut.ennb) v(xload.p1e)
.endc
.end
