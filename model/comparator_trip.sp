Oropipe model: comparator trip points

* rate from the corner's fs_msps
.param period={1u/fs_msps}
.param tedge=150p
.param tp1fall={1n+0.48*period}
.param tdecide={tp1fall+0.4n}

* search
* The first nwarm decisions run at the nominal thresholds, so the ladder taps reach their
* steady kickback level before the search begins. Each search decision then moves its input
* toward the trip point by a step that halves every cycle, and two more decisions check the
* result at -1 mV and +1 mV.
.param nwarm=4
.param nsar=8
.param ncheck={nwarm+nsar}
.param step1=40m
.param overdrive=1m
.param twin={0.1*period}
.param twin0={tdecide+0.2*period}
.param tmid={twin0+nwarm*period+tedge+twin/2}
.param tsar0={tdecide+(nwarm-0.5)*period}
.param tsar1={tdecide+(ncheck-0.5)*period}
.param tcheck={twin0+(ncheck-1)*period}
.param tstop={tdecide+(ncheck+1.4)*period}
.param cm=1.65
.csparam period={period}
.csparam tstep={period/10}
.csparam tdecide={tdecide}
.csparam ncheck={ncheck}
.csparam tstop={tstop}
.csparam vsupply={vdd}
.csparam fs={fs_msps}

* supplies, references and common modes as in the stage bench
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_src 0 2.15
vrefn refn_src 0 1.15
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 100p
crefn refn 0 100p
vvcmo vcmo_src 0 {cm}
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* phases through 50 ohm, p1 high first as in the stage bench
vp1 p1_src 0 pulse({vdd} 0 {tp1fall} {tedge} {tedge} {0.52*period-tedge} {period})
vp2 p2_src 0 pulse(0 {vdd} {tp1fall+0.02*period} {tedge} {tedge} {0.48*period-tedge} {period})
rp1 p1_src p1 50
rp2 p2_src p2 50
cwp1 p1 0 50f
cwp2 p2 0 50f
vready ready_src 0 {vdd}
rready ready_src ready 1k

* search window and check steps
* The window opens in the middle of p2, while the input switches are open, and closes well
* before the next sample, so each decision sees a settled input.
vwin win 0 pulse(0 1 {twin0} {tedge} {tedge} {twin} {period})
vcheck check 0 pwl(0 0 {tcheck} 0 {tcheck+twin} {-overdrive} {tcheck+period} {-overdrive}
+ {tcheck+period+twin} {overdrive})

* search accumulators
* They stand for the search logic of a tester and reach the comparators only through 50 ohm.
chi acchi 0 1p
clo acclo 0 1p
rhi acchi 0 1t
rlo acclo 0 1t
bhi 0 acchi i={1p*step1/(twin+tedge)}*exp(-0.693147*(time-{tmid})/{period})
+ *(1-2*v(qhi)/{vdd})*v(win)*(time>{tsar0} ? 1 : 0)*(time<{tsar1} ? 1 : 0)
blo 0 acclo i={1p*step1/(twin+tedge)}*exp(-0.693147*(time-{tmid})/{period})
+ *(2*v(qlo)/{vdd}-1)*v(win)*(time>{tsar0} ? 1 : 0)*(time<{tsar1} ? 1 : 0)

* differential inputs through 50 ohm
* Each comparator gets its own input and its own copy of the stage's sampler, so both searches
* run in the same cycles and each input node carries the load and the sampling kick of the stage.
bhip hip_src 0 v={cm}+(0.25+v(acchi)+v(check))/2
bhin hin_src 0 v={cm}-(0.25+v(acchi)+v(check))/2
blop lop_src 0 v={cm}+(-0.25+v(acclo)-v(check))/2
blon lon_src 0 v={cm}-(-0.25+v(acclo)-v(check))/2
rhip hip_src hip 50
rhin hin_src hin 50
rlop lop_src lop 50
rlon lon_src lon 50

* phase buffers and reference drivers of the stage
xdecode p1 p2 qhi qlo ready donehi donelo p1e p1d p1db p2e p2d p2db p1r p1rb cclk
+ enp enpb enz enzb enn ennb d1 d0 vdd vddd 0 decode
cd1 d1 0 20f
cd0 d0 0 20f

* samplers and capacitors, the flip node held at vcmo as the output reset holds it
xsamphi hip hin sumph sumnh csph csnh cfph cfnh vcmo vcmo refp refn vcmo vcmi
+ p1e p1d p1db p2d p2db enp enpb enz enzb enn ennb vdd 0 sampler
xcapshi sumph sumnh csph csnh cfph cfnh 0 caparray
xsamplo lop lon sumpl sumnl cspl csnl cfpl cfnl vcmo vcmo refp refn vcmo vcmi
+ p1e p1d p1db p2d p2db enp enpb enz enzb enn ennb vdd 0 sampler
xcapslo sumpl sumnl cspl csnl cfpl cfnl 0 caparray
rsumph sumph vcmi 1g
rsumnh sumnh vcmi 1g
rsumpl sumpl vcmi 1g
rsumnl sumnl vcmi 1g

* comparators and ladder as placed in the stage
xladder refp refn th5 th3 0 ladder
xhi hip hin th5 th3 cclk p1e qhi donehi vdd 0 comparator
xlo lon lop th5 th3 cclk p1e qlo donelo vdd 0 comparator

* Give every node a 10 Gohm path to ground, as the stage bench does. Without it one mismatch
* sample at tt stopped on a timestep too small at p1.
.option rshunt=1e10

* starting guesses for p1 high: comparators cleared, every reference enable off
* Mismatch sample 26 at tt failed every stepping method of the operating point without them.
.nodeset v(p1e)={vdd} v(cclk)=0 v(qhi)=0 v(qlo)=0 v(th5)=1.775 v(th3)=1.525
.nodeset v(enp)=0 v(enz)=0 v(enn)=0 v(enpb)={vdd} v(enzb)={vdd} v(ennb)={vdd}

* estimated loads of the stage
* p1 and p2 drive the next stage's phase buffers as well.
cwth5 th5 0 20f
cwth3 th3 0 20f
cwhip hip 0 40f
cwhin hin 0 40f
cwlop lop 0 40f
cwlon lon 0 40f
cwp1e p1e 0 30f
cwp1d p1d 0 30f
cwp1db p1db 0 30f
cwp2d p2d 0 30f
cwp2db p2db 0 30f

.control
set num_threads=1
save v(hip) v(hin) v(lop) v(lon) v(cclk) v(qhi) v(qlo) v(th5) v(th3) v(refp) v(refn)

* run the search
echo "$&fs MS/s: searching both trip points"
tran $&tstep $&tstop
let half = vsupply/2
let vhi = v(hip) - v(hin)
let vlo = v(lop) - v(lon)

* read both inputs just before the two check decisions
let t_under = tdecide + ncheck*period - 1n
let t_over = tdecide + (ncheck+1)*period - 1n
let vhi_under = -9
let vhi_over = -9
let vlo_under = -9
let vlo_over = -9
meas tran vhi_under find vhi at=$&t_under
meas tran vhi_over find vhi at=$&t_over
meas tran vlo_under find vlo at=$&t_under
meas tran vlo_over find vlo at=$&t_over

* read the ladder taps just before the two check decisions
let t_tap1 = tdecide + ncheck*period - 0.5n
let t_tap2 = tdecide + (ncheck+1)*period - 0.5n
let tap5 = vector(2)
let tap3 = vector(2)
let dc5 = vector(2)
let dc3 = vector(2)
let which = 0
foreach t_tap $&t_tap1 $&t_tap2
  let v5 = -9
  let v3 = -9
  let vp = -9
  let vn = -9
  meas tran v5 find v(th5) at=$t_tap
  meas tran v3 find v(th3) at=$t_tap
  meas tran vp find v(refp) at=$t_tap
  meas tran vn find v(refn) at=$t_tap
  if v5 < 0 | v3 < 0 | vp < 0 | vn < 0
    echo "error: ladder taps not read"
    quit 1
  end
  let tap5[which] = v5
  let tap3[which] = v3
  let dc5[which] = vn + 0.625*(vp - vn)
  let dc3[which] = vn + 0.375*(vp - vn)
  let which = which + 1
end
let tap_cm = 1000*mean(tap5 + tap3)/2
let tap_off = 1000*vecmax(abs(tap5 - dc5) + abs(tap3 - dc3) + abs(abs(tap5 - dc5) - abs(tap3 - dc3)))/2
echo "$&fs MS/s: tap common mode $&tap_cm mV, taps off their DC level by up to $&tap_off mV"

* check that neither comparator set at -1 mV and both set at +1 mV
let t_from = tdecide + ncheck*period - period/4
let t_to = tdecide + (ncheck+1)*period - period/4
let qhi_under = 9
let qlo_under = 9
let qhi_over = -9
let qlo_over = -9
meas tran qhi_under max v(qhi) from=$&t_from to=$&t_to
meas tran qlo_under max v(qlo) from=$&t_from to=$&t_to
meas tran qhi_over max v(qhi) from=$&t_to to=$&tstop
meas tran qlo_over max v(qlo) from=$&t_to to=$&tstop
if qhi_under gt half | qlo_under gt half | qhi_over lt half | qlo_over lt half
  echo "error: trip point not found within 1 mV (set at -1 mV: $&qhi_under $&qlo_under V, at +1 mV: $&qhi_over $&qlo_over V)"
  quit 1
end
if vhi_under lt 0.1 | vhi_over lt 0.1 | vlo_under gt -0.1 | vlo_over gt -0.1
  echo "error: inputs not read at the checks"
  quit 1
end
let err_hi = 1000*((vhi_under + vhi_over)/2 - 0.25)
let err_lo = 1000*((vlo_under + vlo_over)/2 + 0.25)
echo "$&fs MS/s: upper trip error $&err_hi mV, lower $&err_lo mV"

* time the decision at +1 mV from the clock edge
let t_clk = -1
let t_qhi = -1
let t_qlo = -1
meas tran t_clk when v(cclk)=$&half rise=1 from=$&t_to
meas tran t_qhi when v(qhi)=$&half rise=1 from=$&t_clk
meas tran t_qlo when v(qlo)=$&half rise=1 from=$&t_clk
if t_clk lt 0 | t_qhi lt t_clk | t_qlo lt t_clk
  echo "error: decision at 1 mV overdrive not timed"
  quit 1
end
let decide_hi = 1e9*(t_qhi - t_clk)
let decide_lo = 1e9*(t_qlo - t_clk)
echo "$&fs MS/s: decision at 1 mV $&decide_hi ns upper, $&decide_lo ns lower"

* report the tap level first, then the trip errors and the decision time
let tap_cm_mv = tap_cm
let tap_error_mv = tap_off
print tap_cm_mv tap_error_mv
let thr_hi_err_mv = err_hi
let thr_lo_err_mv = err_lo
let decision_hi_ns = decide_hi
let decision_lo_ns = decide_lo
let decision_ns = decision_hi_ns gt decision_lo_ns ? decision_hi_ns : decision_lo_ns
print thr_hi_err_mv thr_lo_err_mv
print decision_ns decision_hi_ns decision_lo_ns
.endc

.end
