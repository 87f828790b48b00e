* trial
.param fs_msps=40
vdummy d0 0 {fs_msps}
x1 a y vdd 0 inv
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)
.control
set num_threads=1
tran 0.01n 20n
meas tran tp trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
let residue_err_mv = tp*1e9
let power_mw = 1
print residue_err_mv power_mw
.endc
.end
