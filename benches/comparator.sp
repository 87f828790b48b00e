* Comparator pair with threshold ladder

* timing
.param period={1u/fs_msps}
.param tclr={0.48*period}
.param tedge=150p
.param tgap=0.3n
.param tclk={tclr+tgap}
.param tfirst={tclk+2*period}

* ramps, 1 mV a decision over +-45 mV round each threshold
.param vstep=1m
.param span=45m
.param vquarter=0.25
.param nramp={2*span/vstep}
.param thi0={tfirst-period/2}
.param thi1={thi0+nramp*period}
.param tlo0={thi1+2*period}
.param tlo1={tlo0+nramp*period}
.param tstop={tlo1+period/2}
.param vhi0={vquarter-span}
.param vhi1={vquarter+span}
.param vlo0={-vquarter+span}
.param vlo1={-vquarter-span}

* overdrive run, set from the trip points of the ramp run
.param odrun=0
.param vodhi=0.251
.param vodlo=-0.251
.param tod={tclk+2.5*period}
.param todstop={tclk+4.6*period}

* input corners of the run in use
.param ta={odrun ? tod : thi0}
.param tb={odrun ? tod+tedge : thi1}
.param tc={odrun ? tod+2*tedge : tlo0}
.param td={odrun ? tod+3*tedge : tlo1}
.param te={odrun ? todstop : tstop}
.param va={odrun ? vodhi : vhi0}
.param vb={odrun ? vodlo : vhi1}
.param vc={odrun ? vodlo : vlo0}
.param vd={odrun ? vodlo : vlo1}
.param cm=1.65
.csparam tstop={tstop}
.csparam todstop={todstop}
.csparam tramplo={tlo0}
.csparam period={period}
.csparam tclk={tclk}
.csparam vdd={vdd}

* supplies
vvdd vdd 0 {vdd}

* references with the board decoupling
* The 100 pF capacitors are off-chip board parts, so plain C elements are used.
vrefp refp_src 0 2.15
vrefn refn_src 0 1.15
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 100p
crefn refn 0 100p

* differential input through 50 ohm
vinp inp_src 0 pwl(0 {cm+va/2} {ta} {cm+va/2} {tb} {cm+vb/2} {tc} {cm+vc/2} {td} {cm+vd/2} {te} {cm+vd/2})
vinn inn_src 0 pwl(0 {cm-va/2} {ta} {cm-va/2} {tb} {cm-vb/2} {tc} {cm-vc/2} {td} {cm-vd/2} {te} {cm-vd/2})
rinp inp_src inp 50
rinn inn_src inn 50

* clear and clock through 50 ohm
vclr clr_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclr-tedge} {period})
vclk clk_src 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {period-tclk-tedge} {period})
rclr clr_src clr 50
rclk clk_src clk 50

* comparators, ladder and decode load
xladder refp refn th5 th3 0 ladder
xhi inp inn th5 th3 clk clr qhi qhib vdd 0 comparator
xlo inn inp th5 th3 clk clr qlo qlob vdd 0 comparator
cqhi qhi 0 15f
cqhib qhib 0 15f
cqlo qlo 0 15f
cqlob qlob 0 15f

.control
set num_threads=1
save v(qhi) v(qlo) v(clk) v(inp) v(inn) v(refp) v(refn) i(vvdd)
let half = vdd/2

* run the ramps
echo "ramp run over both thresholds"
tran 20p $&tstop

* find the first set decision of each comparator
let t_sethi = -1
let t_setlo = -1
meas tran t_sethi when v(qhi)=$&half rise=1
meas tran t_setlo when v(qlo)=$&half rise=1
if t_sethi < 0 | t_setlo < tramplo
  echo "error: a comparator did not set on its own ramp"
  quit 1
end

* read the input at that decision and at the one before
let t_hi1 = tclk + floor((t_sethi - tclk)/period)*period
let t_hi0 = t_hi1 - period
let t_lo1 = tclk + floor((t_setlo - tclk)/period)*period
let t_lo0 = t_lo1 - period
if t_hi0 < tclk + 2*period | t_lo0 < tramplo
  echo "error: a comparator set at the start of its ramp"
  quit 1
end
let vin_hi1 = -9
let vin_hi0 = -9
let vin_lo1 = -9
let vin_lo0 = -9
let vref_pins = -9
meas tran vin_hi1 find v(inp,inn) at=$&t_hi1
meas tran vin_hi0 find v(inp,inn) at=$&t_hi0
meas tran vin_lo1 find v(inp,inn) at=$&t_lo1
meas tran vin_lo0 find v(inp,inn) at=$&t_lo0
meas tran vref_pins find v(refp,refn) at=$&t_hi1
if vin_hi1 < -8 | vin_hi0 < -8 | vin_lo1 < -8 | vin_lo0 < -8 | vref_pins < -8
  echo "error: input or reference not read"
  quit 1
end
let trip_hi = (vin_hi0 + vin_hi1)/2
let trip_lo = (vin_lo0 + vin_lo1)/2
let thr_hi_err_mv = 1000*(trip_hi - vref_pins/4)
let thr_lo_err_mv = 1000*(trip_lo + vref_pins/4)

* average supply current of both comparators and the ladder
let i_avg = 1
meas tran i_avg avg i(vvdd) from=$&tclk to=$&t_hi1
if i_avg > 0
  echo "error: supply current not read"
  quit 1
end
let comp_power_mw = -1000*vdd*i_avg
echo "trip points read"

* rerun at 1 mV overdrive beyond each trip point
let od_hi = trip_hi + 0.001
let od_lo = trip_lo - 0.001
alterparam vodhi = $&od_hi
alterparam vodlo = $&od_lo
alterparam odrun = 1
reset
echo "overdrive run"
tran 5p $&todstop

* time from clk to q, upper on the third decision, lower on the fifth
let t_clkhi = -1
let t_clklo = -1
let t_qhi = -1
let t_qlo = -1
meas tran t_clkhi when v(clk)=$&half rise=3
meas tran t_clklo when v(clk)=$&half rise=5
meas tran t_qhi when v(qhi)=$&half rise=1 from=$&t_clkhi
meas tran t_qlo when v(qlo)=$&half rise=1 from=$&t_clklo
if t_clkhi < 0 | t_clklo < 0 | t_qhi < t_clkhi | t_qlo < t_clklo
  echo "error: a comparator did not set at 1 mV overdrive"
  quit 1
end
let t_decide_hi_ns = 1e9*(t_qhi - t_clkhi)
let t_decide_lo_ns = 1e9*(t_qlo - t_clklo)
let t_decide_ns = (t_decide_hi_ns + t_decide_lo_ns + abs(t_decide_hi_ns - t_decide_lo_ns))/2

print thr_hi_err_mv thr_lo_err_mv t_decide_ns t_decide_hi_ns t_decide_lo_ns comp_power_mw
.endc

.end
