* Comparator pair with threshold ladder

* rate
* signoff sets fs_msps only for rows that sweep it, and the threshold rows do not.
* The deck therefore starts at 40 MS/s and repeats every search at 10 MS/s itself.
.param fs_msps=40

* timing of the stage
.param period={1u/fs_msps}
.param tedge=150p
.param tclr={0.48*period}
.param tgap=0.3n
.param tclk={tclr+tgap}

* ramps, one decision a step, around +Vref/4 and then -Vref/4
.param nramp=90
.param vhi0=0.205
.param vhi1=0.295
.param vlo0=-0.205
.param vlo1=-0.295
.param thi0={tclk+2*period}
.param thi1={thi0+nramp*period}
.param tlo0={thi1+2*period}
.param tlo1={tlo0+2*period}
.param tlo2={tlo1+nramp*period}
.param tstop={tlo2+period/2}
.param cm=1.65
.csparam tstop={tstop}
.csparam period={period}
.csparam tdecide={tclk+tedge/2}
.csparam tramplo={tlo1}
.csparam nramp={nramp}
.csparam vsupply={vdd}

* supply
vvdd vdd 0 {vdd}

* references with board decoupling
* The 100 pF capacitors and 10 ohm are board parts, so plain elements are used.
vrefp refp_src 0 2.15
vrefn refn_src 0 1.15
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 100p
crefn refn 0 100p

* differential input through 50 ohm
vinp inp_src 0 pwl(0 {cm+vhi0/2} {thi0} {cm+vhi0/2} {thi1} {cm+vhi1/2} {tlo0} {cm+vlo0/2}
+ {tlo1} {cm+vlo0/2} {tlo2} {cm+vlo1/2} {tstop} {cm+vlo1/2})
vinn inn_src 0 pwl(0 {cm-vhi0/2} {thi0} {cm-vhi0/2} {thi1} {cm-vhi1/2} {tlo0} {cm-vlo0/2}
+ {tlo1} {cm-vlo0/2} {tlo2} {cm-vlo1/2} {tstop} {cm-vlo1/2})
rinp inp_src inp 50
rinn inn_src inn 50

* clear and clock through 50 ohm
vclr clr_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclr-tedge} {period})
vclk clk_src 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {period-tclk-tedge} {period})
rclr clr_src clr 50
rclk clk_src clk 50

* comparators and ladder as placed in the stage
xladder refp refn th5 th3 0 ladder
xhi inp inn th5 th3 clk clr qhi qhib vdd 0 comparator
xlo inn inp th5 th3 clk clr qlo qlob vdd 0 comparator

* estimated loads
* The decode input and its wire are taken as 15 fF on each output, and the tap wires as 20 fF.
cqhi qhi 0 15f
cqhib qhib 0 15f
cqlo qlo 0 15f
cqlob qlob 0 15f
cwth5 th5 0 20f
cwth3 th3 0 20f

.control
set num_threads=1
save v(qhi) v(qlo) v(clk) v(inp) v(inn) v(refp) v(refn) i(vvdd)

foreach rate 40 10
  alterparam fs_msps=$rate
  alterparam nramp=90
  alterparam vhi0=0.205
  alterparam vhi1=0.295
  alterparam vlo0=-0.205
  alterparam vlo1=-0.295
  reset

  * run the coarse ramps of 1 mV a decision
  echo "rate $rate MS/s: ramps of 1 mV over +-45 mV"
  tran 0.2n $&tstop 0 1n
  let half = vsupply/2
  let vin = v(inp) - v(inn)
  let vref = v(refp) - v(refn)

  * find the first decision that sets each comparator
  let t_sethi = -1
  let t_setlo = -1
  meas tran t_sethi when v(qhi)=$&half rise=1
  meas tran t_setlo when v(qlo)=$&half rise=1
  if t_sethi < 0 | t_setlo < tramplo
    echo "error: a comparator did not set on its own ramp"
    quit 1
  end
  let k_hi = floor((t_sethi - tdecide)/period)
  let k_lo = floor((t_setlo - tdecide)/period)
  if k_hi < 3 | k_hi > nramp + 1 | k_lo < floor((tramplo - tdecide)/period) + 2 | k_lo > 2*nramp + 5
    echo "error: a trip point lies outside its ramp"
    quit 1
  end

  * read the input at the decision before each first set
  let t_hi0 = tdecide + (k_hi - 1)*period
  let t_lo0 = tdecide + (k_lo - 1)*period
  let vin_hi0 = -9
  let vin_lo0 = -9
  meas tran vin_hi0 find vin at=$&t_hi0
  meas tran vin_lo0 find vin at=$&t_lo0
  if vin_hi0 < -8 | vin_lo0 < -8
    echo "error: input not read at the coarse trip points"
    quit 1
  end

  * average supply current of both comparators
  let t_end = tdecide + (k_hi - 1)*period
  let i_avg = 1
  meas tran i_avg avg i(vvdd) from=$&tdecide to=$&t_end
  if i_avg > 0
    echo "error: supply current not read"
    quit 1
  end
  let power_mw = -1000*vsupply*i_avg
  set power_mw = "$&power_mw"
  echo "coarse trip points found"

  * rerun ramps of 0.1 mV a decision from just below each coarse trip point
  let fine_hi0 = vin_hi0 - 0.00025
  let fine_hi1 = fine_hi0 + 0.0024
  let fine_lo0 = vin_lo0 + 0.00025
  let fine_lo1 = fine_lo0 - 0.0024
  alterparam nramp=24
  alterparam vhi0=$&fine_hi0
  alterparam vhi1=$&fine_hi1
  alterparam vlo0=$&fine_lo0
  alterparam vlo1=$&fine_lo1
  reset
  echo "rate $rate MS/s: ramps of 0.1 mV"
  tran 0.1n $&tstop 0 0.5n
  let half = vsupply/2
  let vin = v(inp) - v(inn)
  let vref = v(refp) - v(refn)

  * take the trip point between the last clear and the first set decision
  let t_sethi = -1
  let t_setlo = -1
  meas tran t_sethi when v(qhi)=$&half rise=1
  meas tran t_setlo when v(qlo)=$&half rise=1
  if t_sethi < 0 | t_setlo < tramplo
    echo "error: a comparator did not set on its fine ramp"
    quit 1
  end
  let k_hi = floor((t_sethi - tdecide)/period)
  let k_lo = floor((t_setlo - tdecide)/period)
  if k_hi < 3 | k_hi > nramp - 9 | k_lo < floor((tramplo - tdecide)/period) + 2 | k_lo > 2*nramp - 5
    echo "error: a fine trip point lies outside its ramp"
    quit 1
  end
  let t_hi0 = tdecide + (k_hi - 1)*period
  let t_hi1 = tdecide + k_hi*period
  let t_lo0 = tdecide + (k_lo - 1)*period
  let t_lo1 = tdecide + k_lo*period
  let vin_hi0 = -9
  let vin_hi1 = -9
  let vin_lo0 = -9
  let vin_lo1 = -9
  let vref_hi = -9
  let vref_lo = -9
  meas tran vin_hi0 find vin at=$&t_hi0
  meas tran vin_hi1 find vin at=$&t_hi1
  meas tran vin_lo0 find vin at=$&t_lo0
  meas tran vin_lo1 find vin at=$&t_lo1
  meas tran vref_hi find vref at=$&t_hi1
  meas tran vref_lo find vref at=$&t_lo1
  if vin_hi0 < -8 | vin_hi1 < -8 | vin_lo0 < -8 | vin_lo1 < -8 | vref_hi < -8 | vref_lo < -8
    echo "error: input or reference not read at the fine trip points"
    quit 1
  end
  let trip_hi = (vin_hi0 + vin_hi1)/2
  let trip_lo = (vin_lo0 + vin_lo1)/2
  let err_hi = 1000*(trip_hi - vref_hi/4)
  let err_lo = 1000*(trip_lo + vref_lo/4)
  set err_hi_$rate = "$&err_hi"
  set err_lo_$rate = "$&err_lo"

  * time the ninth set decision, which lies 0.9 to 1.0 mV beyond the trip point
  let t_odhi = tdecide + (k_hi + 9)*period
  let t_odlo = tdecide + (k_lo + 9)*period
  let vin_odhi = -9
  let vin_odlo = -9
  let t_clkhi = -1
  let t_clklo = -1
  let t_qhi = -1
  let t_qlo = -1
  meas tran vin_odhi find vin at=$&t_odhi
  meas tran vin_odlo find vin at=$&t_odlo
  let t_from = t_odhi - period/4
  meas tran t_clkhi when v(clk)=$&half rise=1 from=$&t_from
  let t_from = t_odlo - period/4
  meas tran t_clklo when v(clk)=$&half rise=1 from=$&t_from
  meas tran t_qhi when v(qhi)=$&half rise=1 from=$&t_clkhi
  meas tran t_qlo when v(qlo)=$&half rise=1 from=$&t_clklo
  if vin_odhi < -8 | vin_odlo < -8 | t_clkhi < 0 | t_clklo < 0 | t_qhi < t_clkhi | t_qlo < t_clklo
    echo "error: a decision near 1 mV overdrive was not timed"
    quit 1
  end
  let od_hi = 1000*(vin_odhi - trip_hi)
  let od_lo = 1000*(trip_lo - vin_odlo)
  let decide_hi = 1e9*(t_qhi - t_clkhi)
  let decide_lo = 1e9*(t_qlo - t_clklo)
  set od_hi_$rate = "$&od_hi"
  set od_lo_$rate = "$&od_lo"
  set decide_hi_$rate = "$&decide_hi"
  set decide_lo_$rate = "$&decide_lo"
  set power_$rate = "$power_mw"
  echo "rate $rate MS/s done"
end

* report both rates and take the larger error of the two as the figure
let thr_hi_err_40_mv = $err_hi_40
let thr_hi_err_10_mv = $err_hi_10
let thr_lo_err_40_mv = $err_lo_40
let thr_lo_err_10_mv = $err_lo_10
let thr_hi_err_mv = abs(thr_hi_err_40_mv) > abs(thr_hi_err_10_mv) ? thr_hi_err_40_mv : thr_hi_err_10_mv
let thr_lo_err_mv = abs(thr_lo_err_40_mv) > abs(thr_lo_err_10_mv) ? thr_lo_err_40_mv : thr_lo_err_10_mv
let overdrive_hi_mv = $od_hi_40
let overdrive_lo_mv = $od_lo_40
let t_decide_hi_ns = $decide_hi_40
let t_decide_lo_ns = $decide_lo_40
let t_decide_ns = t_decide_hi_ns > t_decide_lo_ns ? t_decide_hi_ns : t_decide_lo_ns
let t_decide_10_ns = $decide_hi_10 > $decide_lo_10 ? $decide_hi_10 : $decide_lo_10
let comp_power_40_mw = $power_40
let comp_power_10_mw = $power_10
print thr_hi_err_mv thr_lo_err_mv thr_hi_err_40_mv thr_hi_err_10_mv thr_lo_err_40_mv thr_lo_err_10_mv
print t_decide_ns t_decide_hi_ns t_decide_lo_ns t_decide_10_ns overdrive_hi_mv overdrive_lo_mv
print comp_power_40_mw comp_power_10_mw
.endc

.end
