Capacitor array ratio bench

* Each plate is driven in turn with the summing nodes held at 0 V, so the summing node current
* gives the total capacitance from that plate, MIM and wiring together.
vsump sump 0 dc 0
vsumn sumn 0 dc 0
vcsp csp 0 dc 0 ac 0
vcsn csn 0 dc 0 ac 0
vcfp cfp 0 dc 0 ac 0
vcfn cfn 0 dc 0 ac 0
xcaps sump sumn csp csn cfp cfn 0 caparray

.control
set num_threads=1

* drive each plate at 1 MHz
let w = 2*pi*1e6
alter @vcsp[acmag] = 1
ac lin 1 1meg 1meg
let cs_p = abs(imag(i(vsump)))/w
alter @vcsp[acmag] = 0
alter @vcfp[acmag] = 1
ac lin 1 1meg 1meg
let cf_p = abs(imag(i(vsump)))/w
alter @vcfp[acmag] = 0
alter @vcsn[acmag] = 1
ac lin 1 1meg 1meg
let cs_n = abs(imag(i(vsumn)))/w
alter @vcsn[acmag] = 0
alter @vcfn[acmag] = 1
ac lin 1 1meg 1meg
let cf_n = abs(imag(i(vsumn)))/w

* collect the four results
let cs_p = ac1.cs_p
let cf_p = ac2.cf_p
let cs_n = ac3.cs_n

* reject a run with a missing capacitor
if cs_p < 1e-13 | cf_p < 1e-13 | cs_n < 1e-13 | cf_n < 1e-13
  echo "error: a capacitor of the array was not found"
  quit 1
end

* print the figures
let cs_p_ff = cs_p/1e-15
let cf_p_ff = cf_p/1e-15
let cs_n_ff = cs_n/1e-15
let cf_n_ff = cf_n/1e-15
let error_p = 100*abs(cs_p/cf_p - 1)
let error_n = 100*abs(cs_n/cf_n - 1)
let ratio_error_pct = error_p
if error_n > error_p
  let ratio_error_pct = error_n
end
print cs_p_ff cf_p_ff cs_n_ff cf_n_ff
print ratio_error_pct
.endc
.end
