* Decode timing

* corner
* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2. For the slow corner
* use mos_ss, 3.0 V, 1.08 V and 85 C, and for the fast corner mos_ff, 3.6 V, 1.32 V and -20 C.
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param vddd=1.2
.param fs_msps=40
.options method=gear reltol=1e-4

.include ../build/xschem/decode.spice

* phases
.param stretch={40/fs_msps}
.param period={25n*stretch}
.param thigh={12n*stretch}
.param tgap={0.5n*stretch}
.param tedge=150p
.param tstart=1n
* A set arrives 0.8 ns after the fall of p1, as a decision at 1 mV takes in the stage at tt.
* A late decision arrives after p2x has risen but before the timer runs out, and done falls
* when the comparators precharge, shortly after p1 rises.
.param tdecide=0.8n
.param tlate=0.75n
.param tprecharge=0.3n
.param tclear=2n
.param tq=100p
.param tready={tstart+0.75*period}

* cycle k: p1 rises at tp1r, falls at tp1r+thigh, p2 rises tgap later
.param c1={tstart+1*period}
.param c2={tstart+2*period}
.param c3={tstart+3*period}
.param c4={tstart+4*period}
.param c5={tstart+5*period}
.param c6={tstart+6*period}
.param c7={tstart+7*period}
.param c8={tstart+8*period}
.param c9={tstart+9*period}
.param c10={tstart+10*period}
.param c11={tstart+11*period}
.param tp2={thigh+tgap}
.param tstop={c11+thigh/2}
.csparam period={period}
.csparam thigh={thigh}
.csparam tp2={tp2}
.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam tstart={tstart}
.csparam tready={tready}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* clocks through 50 ohm
vp1 p1src 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {thigh-tedge} {period})
vp2 p2src 0 pulse(0 {vdd} {tstart+tp2-tedge/2} {tedge} {tedge} {thigh-tedge} {period})
rp1 p1src p1 50
rp2 p2src p2 50

* decisions through 50 ohm
* Cycle 1 +1, 2 zero, 3 -1, 4 late +1, 5 late -1, 6 both at once, 7 +1 then both, 8 -1, 9 zero,
* 10 the upper comparator never decides, so the timer gives zero.
* Sets follow the fall of p1 and clears follow the rise of p1e, as the comparator latches give them.
vqhi qhisrc 0 pwl(0 0
+ {c1+thigh+tdecide} 0 {c1+thigh+tdecide+tq} {vdd} {c2+tclear} {vdd} {c2+tclear+tq} 0
+ {c4+tp2+tlate} 0 {c4+tp2+tlate+tq} {vdd} {c5+tclear} {vdd} {c5+tclear+tq} 0
+ {c6+thigh+tdecide} 0 {c6+thigh+tdecide+tq} {vdd} {c7+tclear} {vdd} {c7+tclear+tq} 0
+ {c7+thigh+tdecide} 0 {c7+thigh+tdecide+tq} {vdd} {c8+tclear} {vdd} {c8+tclear+tq} 0)
vqlo qlosrc 0 pwl(0 0
+ {c3+thigh+tdecide} 0 {c3+thigh+tdecide+tq} {vdd} {c4+tclear} {vdd} {c4+tclear+tq} 0
+ {c5+tp2+tlate} 0 {c5+tp2+tlate+tq} {vdd} {c6+tclear} {vdd} {c6+tclear+tq} 0
+ {c6+thigh+tdecide} 0 {c6+thigh+tdecide+tq} {vdd} {c7+tclear} {vdd} {c7+tclear+tq} 0
+ {c7+tp2+tlate} 0 {c7+tp2+tlate+tq} {vdd} {c8+tclear} {vdd} {c8+tclear+tq} 0
+ {c8+thigh+tdecide} 0 {c8+thigh+tdecide+tq} {vdd} {c9+tclear} {vdd} {c9+tclear+tq} 0)
rqhi qhisrc qhi 50
rqlo qlosrc qlo 50

* decision flags: each comparator flags its decision, set or not
vdonehi donehisrc 0 pwl(0 0
+ {c1+thigh+tdecide} 0 {c1+thigh+tdecide+tq} {vdd} {c2+tprecharge} {vdd} {c2+tprecharge+tq} 0
+ {c2+thigh+tdecide} 0 {c2+thigh+tdecide+tq} {vdd} {c3+tprecharge} {vdd} {c3+tprecharge+tq} 0
+ {c3+thigh+tdecide} 0 {c3+thigh+tdecide+tq} {vdd} {c4+tprecharge} {vdd} {c4+tprecharge+tq} 0
+ {c4+tp2+tlate} 0 {c4+tp2+tlate+tq} {vdd} {c5+tprecharge} {vdd} {c5+tprecharge+tq} 0
+ {c5+thigh+tdecide} 0 {c5+thigh+tdecide+tq} {vdd} {c6+tprecharge} {vdd} {c6+tprecharge+tq} 0
+ {c6+thigh+tdecide} 0 {c6+thigh+tdecide+tq} {vdd} {c7+tprecharge} {vdd} {c7+tprecharge+tq} 0
+ {c7+thigh+tdecide} 0 {c7+thigh+tdecide+tq} {vdd} {c8+tprecharge} {vdd} {c8+tprecharge+tq} 0
+ {c8+thigh+tdecide} 0 {c8+thigh+tdecide+tq} {vdd} {c9+tprecharge} {vdd} {c9+tprecharge+tq} 0
+ {c9+thigh+tdecide} 0 {c9+thigh+tdecide+tq} {vdd} {c10+tprecharge} {vdd} {c10+tprecharge+tq} 0)
vdonelo donelosrc 0 pwl(0 0
+ {c1+thigh+tdecide} 0 {c1+thigh+tdecide+tq} {vdd} {c2+tprecharge} {vdd} {c2+tprecharge+tq} 0
+ {c2+thigh+tdecide} 0 {c2+thigh+tdecide+tq} {vdd} {c3+tprecharge} {vdd} {c3+tprecharge+tq} 0
+ {c3+thigh+tdecide} 0 {c3+thigh+tdecide+tq} {vdd} {c4+tprecharge} {vdd} {c4+tprecharge+tq} 0
+ {c4+thigh+tdecide} 0 {c4+thigh+tdecide+tq} {vdd} {c5+tprecharge} {vdd} {c5+tprecharge+tq} 0
+ {c5+tp2+tlate} 0 {c5+tp2+tlate+tq} {vdd} {c6+tprecharge} {vdd} {c6+tprecharge+tq} 0
+ {c6+thigh+tdecide} 0 {c6+thigh+tdecide+tq} {vdd} {c7+tprecharge} {vdd} {c7+tprecharge+tq} 0
+ {c7+tp2+tlate} 0 {c7+tp2+tlate+tq} {vdd} {c8+tprecharge} {vdd} {c8+tprecharge+tq} 0
+ {c8+thigh+tdecide} 0 {c8+thigh+tdecide+tq} {vdd} {c9+tprecharge} {vdd} {c9+tprecharge+tq} 0
+ {c9+thigh+tdecide} 0 {c9+thigh+tdecide+tq} {vdd} {c10+tprecharge} {vdd} {c10+tprecharge+tq} 0
+ {c10+thigh+tdecide} 0 {c10+thigh+tdecide+tq} {vdd} {c11+tprecharge} {vdd} {c11+tprecharge+tq} 0)
rdonehi donehisrc donehi 1k
rdonelo donelosrc donelo 1k

* ready from the bias block, raised in the middle of the first p2
vready readysrc 0 pwl(0 0 {tready} 0 {tready+tedge} {vdd})
rready readysrc ready 1k

* decode and its loads in the stage
xdecode p1 p2 qhi qlo ready donehi donelo p1e p1d p1db p2e p2d p2db p1r p1rb cclk
+ enp enpb enz enzb enn ennb d1 d0 vdd vddd 0 decode
cp1e p1e 0 100f
cp1d p1d 0 150f
cp1db p1db 0 300f
cp2e p2e 0 20f
cp2d p2d 0 80f
cp2db p2db 0 150f
cp1r p1r 0 40f
cp1rb p1rb 0 80f
ccclk cclk 0 40f
cenp enp 0 80f
cenpb enpb 0 150f
cenz enz 0 80f
cenzb enzb 0 150f
cenn enn 0 80f
cennb ennb 0 150f
cd1 d1 0 10f
cd0 d0 0 10f

.control
set num_threads=1
save v(p1) v(p2) v(qhi) v(qlo) v(p1e) v(p1d) v(p1db) v(p2e) v(p2d) v(p2db) v(p1r) v(p1rb) v(cclk)
+ v(enp) v(enpb) v(enz) v(enzb) v(enn) v(ennb) v(d1) v(d0)
echo "transient over ten cycles"
tran 5p $&tstop
let half = vdd/2
let code_half = vddd/2
let ns = 1e9
let failed = 0

* phase edges of cycle 2, which has no decision
echo "phase edges"
let t1 = tstart + 2*period
let t2 = t1 + tp2
let t3 = t1 + period
let tp1_fall = -1
let tp1e_fall = -1
let tp1d_fall = -1
let tp1db_rise = -1
let tcclk_rise = -1
let tp2_fall = -1
let tp2e_rise = -1
let tp2d_rise = -1
let tp2e_fall = -1
let tp2d_fall = -1
let tp2db_rise = -1
let tp1_rise = -1
let tp1e_rise = -1
let tp1d_rise = -1
let tcclk_fall = -1
let tp1r_rise = -1
let tp1r_fall = -1
let tp1rb_rise = -1
meas tran tp1_fall when v(p1)=$&half fall=1 from=$&t1
meas tran tp1e_fall when v(p1e)=$&half fall=1 from=$&t1
meas tran tp1d_fall when v(p1d)=$&half fall=1 from=$&t1
meas tran tp1db_rise when v(p1db)=$&half rise=1 from=$&t1
meas tran tcclk_rise when v(cclk)=$&half rise=1 from=$&t1
meas tran tp2e_rise when v(p2e)=$&half rise=1 from=$&t1
meas tran tp2d_rise when v(p2d)=$&half rise=1 from=$&t1
meas tran tp2_fall when v(p2)=$&half fall=1 from=$&t2
meas tran tp2e_fall when v(p2e)=$&half fall=1 from=$&t2
meas tran tp2d_fall when v(p2d)=$&half fall=1 from=$&t2
meas tran tp2db_rise when v(p2db)=$&half rise=1 from=$&t2
meas tran tp1_rise when v(p1)=$&half rise=1 from=$&t2
meas tran tp1e_rise when v(p1e)=$&half rise=1 from=$&t2
meas tran tp1d_rise when v(p1d)=$&half rise=1 from=$&t2
meas tran tcclk_fall when v(cclk)=$&half fall=1 from=$&t2
meas tran tp1r_rise when v(p1r)=$&half rise=1 from=$&t2
meas tran tp1r_fall when v(p1r)=$&half fall=1 from=$&t3
meas tran tp1rb_rise when v(p1rb)=$&half rise=1 from=$&t3
let edges = vector(18)
let edges[0] = tp1_fall
let edges[1] = tp1e_fall
let edges[2] = tp1d_fall
let edges[3] = tp1db_rise
let edges[4] = tcclk_rise
let edges[5] = tp2e_rise
let edges[6] = tp2d_rise
let edges[7] = tp2_fall
let edges[8] = tp2e_fall
let edges[9] = tp2d_fall
let edges[10] = tp2db_rise
let edges[11] = tp1_rise
let edges[12] = tp1e_rise
let edges[13] = tp1d_rise
let edges[14] = tcclk_fall
let edges[15] = tp1r_rise
let edges[16] = tp1r_fall
let edges[17] = tp1rb_rise
if vecmin(edges) < t1
  echo "error: a phase edge was not found"
  let failed = 1
end
let p1_open = (tp1d_fall + tp1db_rise + abs(tp1d_fall - tp1db_rise))/2
let p2_open = (tp2d_fall + tp2db_rise + abs(tp2d_fall - tp2db_rise))/2
let p1r_open = (tp1r_fall + tp1rb_rise + abs(tp1r_fall - tp1rb_rise))/2
let p1e_after_p1_ns = ns*(tp1e_fall - tp1_fall)
let p1d_after_p1e_ns = ns*(tp1d_fall - tp1e_fall)
let p1db_after_p1e_ns = ns*(tp1db_rise - tp1e_fall)
let p2e_after_p1d_ns = ns*(tp2e_rise - p1_open)
let p2d_after_p1d_ns = ns*(tp2d_rise - p1_open)
let p2d_after_p2e_ns = ns*(tp2d_fall - tp2e_fall)
let p2d_after_next_p1e_ns = ns*((tp2d_fall - tp2_fall) - (tp1e_fall - tp1_fall))
let p1e_after_p2d_ns = ns*(tp1e_rise - p2_open)
let p1d_after_p2d_ns = ns*(tp1d_rise - p2_open)
let p1r_after_p2d_ns = ns*(tp1r_rise - tp2d_fall)
let cclk_after_p1e_ns = ns*(tcclk_rise - tp1e_fall)
let cclk_after_p1d_ns = ns*(tcclk_rise - tp1d_fall)
let p1e_after_cclk_ns = ns*(tp1e_rise - tcclk_fall)
let cclk_after_p1_ns = ns*(tcclk_fall - tp1_rise)
let tp2e_next = -1
meas tran tp2e_next when v(p2e)=$&half rise=1 from=$&t3
if tp2e_next < t3
  echo "error: p2e did not rise again"
  let failed = 1
end
let p2e_after_p1r_ns = ns*(tp2e_next - p1r_open)
print p1e_after_p1_ns p1d_after_p1e_ns p1db_after_p1e_ns p2e_after_p1d_ns p2d_after_p1d_ns
print p2d_after_p2e_ns p2d_after_next_p1e_ns p1e_after_p2d_ns p1d_after_p2d_ns
print p1r_after_p2d_ns p2e_after_p1r_ns cclk_after_p1e_ns cclk_after_p1d_ns p1e_after_cclk_ns cclk_after_p1_ns

* enables held low until ready
echo "ready gate"
let t_held = tstart + tp2 + 1n
let t_free = tready + 2.2n
let held_enp = -1
let held_enz = -1
let held_enn = -1
let held_enpb = -1
let held_enzb = -1
let held_ennb = -1
let free_enz = -1
meas tran held_enp max v(enp) from=$&t_held to=$&tready
meas tran held_enz max v(enz) from=$&t_held to=$&tready
meas tran held_enn max v(enn) from=$&t_held to=$&tready
meas tran held_enpb min v(enpb) from=$&t_held to=$&tready
meas tran held_enzb min v(enzb) from=$&t_held to=$&tready
meas tran held_ennb min v(ennb) from=$&t_held to=$&tready
meas tran free_enz find v(enz) at=$&t_free
let ready_gate_errors = 0
if held_enp > 0.1*vdd | held_enz > 0.1*vdd | held_enn > 0.1*vdd
  let ready_gate_errors = ready_gate_errors + 1
end
if held_enpb < 0.9*vdd | held_enzb < 0.9*vdd | held_ennb < 0.9*vdd
  let ready_gate_errors = ready_gate_errors + 1
end
if free_enz < half
  let ready_gate_errors = ready_gate_errors + 1
end
print ready_gate_errors

* flip and reference edges of cycles 1 (+1), 2 (0) and 3 (-1), all decided before p2
echo "flip against references"
let flip_lead = vector(3)
let enable_after_p2 = vector(3)
let cycle = 1
while cycle < 4
  let tc = tstart + cycle*period + tp2 - 1n
  let tf_p2 = -1
  let tf_p2d = -1
  let tf_p2db = -1
  let tf_on = -1
  let tf_onb = -1
  meas tran tf_p2 when v(p2)=$&half rise=1 from=$&tc
  meas tran tf_p2d when v(p2d)=$&half rise=1 from=$&tc
  meas tran tf_p2db when v(p2db)=$&half fall=1 from=$&tc
  if cycle eq 1
    meas tran tf_on when v(enp)=$&half rise=1 from=$&tc
    meas tran tf_onb when v(enpb)=$&half fall=1 from=$&tc
  end
  if cycle eq 2
    meas tran tf_on when v(enz)=$&half rise=1 from=$&tc
    meas tran tf_onb when v(enzb)=$&half fall=1 from=$&tc
  end
  if cycle eq 3
    meas tran tf_on when v(enn)=$&half rise=1 from=$&tc
    meas tran tf_onb when v(ennb)=$&half fall=1 from=$&tc
  end
  if tf_p2 < tc | tf_p2d < tc | tf_p2db < tc | tf_on < tc | tf_onb < tc
    echo "error: flip or reference edge not found in cycle $&cycle"
    let failed = 1
  end
  let lead_n = abs(tf_on - tf_p2d)
  let lead_p = abs(tf_onb - tf_p2db)
  let flip_lead[cycle-1] = ns*(lead_n + lead_p + abs(lead_n - lead_p))/2
  let enable_after_p2[cycle-1] = ns*((tf_on + tf_onb + abs(tf_on - tf_onb))/2 - tf_p2)
  let cycle = cycle + 1
end
let flip_skew_ns = vecmax(flip_lead)
let enable_after_p2_ns = vecmax(enable_after_p2)
print flip_skew_ns enable_after_p2_ns

* decision to both gates of the new reference, on each late decision
echo "decision to enable"
let late_hi = tstart + 4*period + tp2
let late_lo = tstart + 5*period + tp2
let tq_hi = -1
let tq_lo = -1
let tenp_on = -1
let tenpb_on = -1
let tenn_on = -1
let tennb_on = -1
meas tran tq_hi when v(qhi)=$&half rise=1 from=$&late_hi
meas tran tenp_on when v(enp)=$&half rise=1 from=$&late_hi
meas tran tenpb_on when v(enpb)=$&half fall=1 from=$&late_hi
meas tran tq_lo when v(qlo)=$&half rise=1 from=$&late_lo
meas tran tenn_on when v(enn)=$&half rise=1 from=$&late_lo
meas tran tennb_on when v(ennb)=$&half fall=1 from=$&late_lo
if tq_hi < late_hi | tenp_on < tq_hi | tenpb_on < tq_hi | tq_lo < late_lo | tenn_on < tq_lo | tennb_on < tq_lo
  echo "error: a late decision did not reach its enables"
  let failed = 1
end
let dec_to_enable_hi_ns = ns*((tenp_on + tenpb_on + abs(tenp_on - tenpb_on))/2 - tq_hi)
let dec_to_enable_lo_ns = ns*((tenn_on + tennb_on + abs(tenn_on - tennb_on))/2 - tq_lo)
let dec_to_enable_ns = (dec_to_enable_hi_ns + dec_to_enable_lo_ns + abs(dec_to_enable_hi_ns - dec_to_enable_lo_ns))/2
print dec_to_enable_ns dec_to_enable_hi_ns dec_to_enable_lo_ns

* edge that the timer gives when the upper comparator never decides
echo "timer"
let t_slow = tstart + 10*period + tp2 - 1n
let tslow_p2 = -1
let tslow_enz = -1
let tslow_enzb = -1
let tslow_p2d = -1
meas tran tslow_p2 when v(p2)=$&half rise=1 from=$&t_slow
meas tran tslow_enz when v(enz)=$&half rise=1 from=$&t_slow
meas tran tslow_enzb when v(enzb)=$&half fall=1 from=$&t_slow
meas tran tslow_p2d when v(p2d)=$&half rise=1 from=$&t_slow
if tslow_p2 < t_slow | tslow_enz < t_slow | tslow_enzb < t_slow | tslow_p2d < t_slow
  echo "error: the timer gave no edge"
  let failed = 1
end
let timer_enable_after_p2_ns = ns*((tslow_enz + tslow_enzb + abs(tslow_enz - tslow_enzb))/2 - tslow_p2)
let timer_flip_after_p2_ns = ns*(tslow_p2d - tslow_p2)
print timer_enable_after_p2_ns timer_flip_after_p2_ns

* stage code at the end of each p2 and in the middle of the next p1
echo "held code"
let expect1 = 0*vector(11)
let expect0 = 0*vector(11)
let expect1[1] = 1
let expect0[2] = 1
let expect1[4] = 1
let expect0[6] = 1
let expect0[7] = 1
let expect0[9] = 1
let expect0[10] = 1
let held_code_errors = 0
let code_errors = 0
let cycle = 1
while cycle < 11
  let tend = tstart + cycle*period + tp2 + thigh - 0.3n
  let tmid = tstart + (cycle + 1)*period + thigh/2
  let end1 = -1
  let end0 = -1
  let mid1 = -1
  let mid0 = -1
  meas tran end1 find v(d1) at=$&tend
  meas tran end0 find v(d0) at=$&tend
  meas tran mid1 find v(d1) at=$&tmid
  meas tran mid0 find v(d0) at=$&tmid
  if end1 < -0.5 | end0 < -0.5 | mid1 < -0.5 | mid0 < -0.5
    echo "error: stage code not read in cycle $&cycle"
    let failed = 1
  end
  if (end1 gt code_half) ne (mid1 gt code_half) | (end0 gt code_half) ne (mid0 gt code_half)
    let held_code_errors = held_code_errors + 1
  end
  if (end1 gt code_half) ne expect1[cycle] | (end0 gt code_half) ne expect0[cycle]
    let code_errors = code_errors + 1
  end
  let cycle = cycle + 1
end
print held_code_errors code_errors
if ready_gate_errors > 0
  echo "error: an enable rose before ready"
  let failed = 1
end

* reference state of each enable, on while either of its gates conducts
echo "reference enables"
linearize v(enp) v(enpb) v(enz) v(enzb) v(enn) v(ennb) v(p2d)
let half = vdd/2
let ns = 1e9
let onp = (v(enp) gt half) or (v(enpb) lt half)
let onz = (v(enz) gt half) or (v(enzb) lt half)
let onn = (v(enn) gt half) or (v(ennb) lt half)
let clash = (onp and onz) or (onp and onn) or (onz and onn)
let anyon = onp or onz or onn
let stray = anyon and (v(p2d) lt half)
let step = time[1] - time[0]
let points = length(time)
let run = 0
let longest = 0
let index = 0
while index < points
  if clash[index] > 0.5
    let run = run + step
    if run > longest
      let longest = run
    end
  else
    let run = 0
  end
  let index = index + 1
end
let ref_overlap_ns = ns*longest
let ref_outside_p2d_ns = ns*step*points*mean(stray)
print ref_overlap_ns ref_outside_p2d_ns
setplot tran1
if failed > 0
  quit 1
end
.endc

.end
