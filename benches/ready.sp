Bias ready testbench

* The supply ramps 0 to 3.0 V in 2 us at range 0 and back in 4 us, RANGE toggles four times
* while it is up, and the bench current falls to zero and returns at full supply, at range 0.
* The common modes follow the supply.
vvdd vdd 0 pwl(0 0 2u 3.0 10.5u 3.0 14.5u 0)
bvcmi vcmi 0 v = 1.40*v(vdd)/3.0
bvcmo vcmo 0 v = 1.65*v(vdd)/3.0
bhalf half 0 v = 0.5*v(vdd)

* bench current through a meter
iibias 0 ibias_src pwl(0 10u 5.5u 10u 7.5u 0 8u 0 10u 10u)
vmib ibias_src ibias 0

* RANGE on the supply through 50 ohm, 150 ps edges
vsel sel 0 pwl(0 0 3u 0 3.00015u 1 4u 1 4.00015u 0 4.5u 0 4.50015u 1 5u 1 5.00015u 0)
brange range_src 0 v = v(vdd)*v(sel)
rrange range_src range 50

xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd 0 bias

* enable gates of the decode
cready ready 0 10f

* a second copy on the start-up bench's supply ramp, 0 to 3.0 V in 250 ns at range 0
vvddf vddf 0 pwl(0 0 0.25u 3.0)
bvcmif vcmif 0 v = 1.40*v(vddf)/3.0
bvcmof vcmof 0 v = 1.65*v(vddf)/3.0
bhalff halff 0 v = 0.5*v(vddf)
iibiasf 0 ibiasf 10u
rrangef rangef 0 50
xbiasf ibiasf rangef vcmif vcmof vbnf vbncf vbpcf vbpf vcmfb_reff readyf vddf 0 bias
creadyf readyf 0 10f

.control
set num_threads=1
tran 2n 14.5u

* supply at the ready edges
meas tran vdd_rise_v find v(vdd) when v(ready)=v(half) rise=1 td=0.2u
meas tran vdd_fall_v find v(vdd) when v(ready)=v(half) fall=1 td=10.5u

* ready held low from 1.0 V to 1.8 V of supply
meas tran ready_early_max_v max v(ready) from=0.667u to=1.2u

* lowest ready across the RANGE edges
meas tran ready_range_min_v min v(ready) from=2.8u to=5.9u
let range_drop = 0
if ready_range_min_v < 2.7
  let range_drop = 1
end

* bench current at the ready edges
meas tran ibias_fall_a find i(vmib) when v(ready)=v(half) fall=1 td=5.4u
meas tran ibias_rise_a find i(vmib) when v(ready)=v(half) rise=1 td=8u
let ibias_fall_ua = 1e6*ibias_fall_a
let ibias_rise_ua = 1e6*ibias_rise_a

* fast ramp: ready held low from 1.0 V to 1.8 V, and its delay after the ramp's end
meas tran fast_early_max_v max v(readyf) from=83.3n to=150n
meas tran fast_rise_s when v(readyf)=v(halff) rise=1 td=20n
let fast_delay_ns = 1e9*fast_rise_s - 250

print vdd_rise_v vdd_fall_v ready_early_max_v ready_range_min_v range_drop ibias_fall_ua ibias_rise_ua
print fast_early_max_v fast_delay_ns
.endc
.end
