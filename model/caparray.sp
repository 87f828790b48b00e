Oropipe model: Cs and Cf of each side and of the differential pair

* Each plate is driven with the summing nodes held at 0 V, so the summing node current gives the
* capacitance from that plate, MIM and wiring together. The differential drive also counts the
* coupling from each plate to the other side's summing node.
vsump sump 0 dc 0
vsumn sumn 0 dc 0
vcsp csp 0 dc 0 ac 0
vcsn csn 0 dc 0 ac 0
vcfp cfp 0 dc 0 ac 0
vcfn cfn 0 dc 0 ac 0
xcaps sump sumn csp csn cfp cfn 0 caparray

.control
set num_threads=1
let w = 2*pi*1e6

* Cs of each side and of the pair
alter @vcsp[acmag] = 0.5
alter @vcsn[acmag] = 0.5
alter @vcsn[acphase] = 180
ac lin 1 1meg 1meg
let cs_p_ff = 2e15*abs(imag(i(vsump)))/w
let cs_n_ff = 2e15*abs(imag(i(vsumn)))/w
let cs_diff_ff = 1e15*abs(imag(i(vsump) - i(vsumn)))/w
alter @vcsp[acmag] = 0
alter @vcsn[acmag] = 0

* Cf of each side and of the pair
alter @vcfp[acmag] = 0.5
alter @vcfn[acmag] = 0.5
alter @vcfn[acphase] = 180
ac lin 1 1meg 1meg
let cf_p_ff = 2e15*abs(imag(i(vsump)))/w
let cf_n_ff = 2e15*abs(imag(i(vsumn)))/w
let cf_diff_ff = 1e15*abs(imag(i(vsump) - i(vsumn)))/w

* print the figures
let cs_p_ff = ac1.cs_p_ff
let cs_n_ff = ac1.cs_n_ff
let cs_diff_ff = ac1.cs_diff_ff
print cs_p_ff cs_n_ff cs_diff_ff cf_p_ff cf_n_ff cf_diff_ff
.endc
.end
