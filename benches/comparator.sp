* Comparator thresholds and decision time

* rate
* The threshold rows do not sweep fs_msps, so the deck runs 40 MS/s and then 10 MS/s itself.
.param fs_msps=40
.param period={1u/fs_msps}
.param tedge=150p
.param tclr={0.48*period}
.param tclk={tclr+0.3n}
.param tdecide={tclk+tedge/2}

* search
* The first nwarm decisions run at the nominal thresholds, so the ladder taps reach their
* steady kickback level before the search begins. Each search decision then moves its input
* toward the trip point by a step that halves every cycle, and two more decisions check the
* result at -1 mV and +1 mV.
.param nwarm=4
.param nsar=10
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

* supply
vvdd vdd 0 {vdd}

* references with board decoupling
vrefp refp_src 0 2.15
vrefn refn_src 0 1.15
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 100p
crefn refn 0 100p

* clear and clock through 50 ohm
vclr clr_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclr-tedge} {period})
vclk clk_src 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {period-tclk-tedge} {period})
rclr clr_src clr 50
rclk clk_src clk 50

* search window and check steps
* The window opens well after each decision and closes before the clear, so the input moves
* only while q is settled and the next decision sees a still input.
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
* Each comparator gets its own input, so both searches run in the same cycles.
bhip hip_src 0 v={cm}+(0.25+v(acchi)+v(check))/2
bhin hin_src 0 v={cm}-(0.25+v(acchi)+v(check))/2
blop lop_src 0 v={cm}+(-0.25+v(acclo)-v(check))/2
blon lon_src 0 v={cm}-(-0.25+v(acclo)-v(check))/2
rhip hip_src hip 50
rhin hin_src hin 50
rlop lop_src lop 50
rlon lon_src lon 50

* comparators and ladder as placed in the stage
xladder refp refn th5 th3 0 ladder
xhi hip hin th5 th3 clk clr qhi qhib vdd 0 comparator
xlo lon lop th5 th3 clk clr qlo qlob vdd 0 comparator

* estimated loads
* q drives the decode gates and their wire, qb only a short wire.
cqhi qhi 0 15f
cqlo qlo 0 15f
cqhib qhib 0 5f
cqlob qlob 0 5f
cwth5 th5 0 20f
cwth3 th3 0 20f
cwhip hip 0 40f
cwhin hin 0 40f
cwlop lop 0 40f
cwlon lon 0 40f

.control
set num_threads=1
save v(hip) v(hin) v(lop) v(lon) v(clk) v(qhi) v(qlo)

foreach rate 40 10
  alterparam fs_msps=$rate
  reset

  * run the search
  echo "rate $rate MS/s: searching both trip points"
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
  echo "rate $rate MS/s: upper trip error $&err_hi mV, lower $&err_lo mV"

  * time the decision at +1 mV from the clock edge
  let t_clk = -1
  let t_qhi = -1
  let t_qlo = -1
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_to
  meas tran t_qhi when v(qhi)=$&half rise=1 from=$&t_clk
  meas tran t_qlo when v(qlo)=$&half rise=1 from=$&t_clk
  if t_clk lt 0 | t_qhi lt t_clk | t_qlo lt t_clk
    echo "error: decision at 1 mV overdrive not timed"
    quit 1
  end
  let decide_hi = 1e9*(t_qhi - t_clk)
  let decide_lo = 1e9*(t_qlo - t_clk)
  echo "rate $rate MS/s: decision at 1 mV $&decide_hi ns upper, $&decide_lo ns lower"

  set err_hi_$rate = "$&err_hi"
  set err_lo_$rate = "$&err_lo"
  set decide_hi_$rate = "$&decide_hi"
  set decide_lo_$rate = "$&decide_lo"
end

* report both rates and take the larger error of the two
let thr_hi_err_40_mv = $err_hi_40
let thr_hi_err_10_mv = $err_hi_10
let thr_lo_err_40_mv = $err_lo_40
let thr_lo_err_10_mv = $err_lo_10
let thr_hi_err_mv = abs(thr_hi_err_40_mv) gt abs(thr_hi_err_10_mv) ? thr_hi_err_40_mv : thr_hi_err_10_mv
let thr_lo_err_mv = abs(thr_lo_err_40_mv) gt abs(thr_lo_err_10_mv) ? thr_lo_err_40_mv : thr_lo_err_10_mv
let decision_hi_ns = $decide_hi_40
let decision_lo_ns = $decide_lo_40
let decision_ns = decision_hi_ns gt decision_lo_ns ? decision_hi_ns : decision_lo_ns
let decision_10_ns = $decide_hi_10 gt $decide_lo_10 ? $decide_hi_10 : $decide_lo_10
print thr_hi_err_mv thr_lo_err_mv thr_hi_err_40_mv thr_hi_err_10_mv thr_lo_err_40_mv thr_lo_err_10_mv
print decision_ns decision_hi_ns decision_lo_ns decision_10_ns
.endc

.end
