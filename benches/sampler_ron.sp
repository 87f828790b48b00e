Sampler input switch resistance

* The input TG to Cs is closed (p1d high) and its plate side is held 10 mV below the input, so
* the current through it gives Ron. The input steps over the full 1.15 to 2.15 V per side.
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vin vinp 0 1.65
ecs csp_src 0 vinp 0 1
vdrop csp_src csp -10m
xsamp vinp vinp sump sumn csp csn cfp cfn outp outn refp refn vcmo vcmi
+ low high low low high low high low high low high vdd 0 sampler
vrefp refp 0 2.15
vrefn refn 0 1.15
vvcmo vcmo 0 1.65
vvcmi vcmi 0 1.40
rsump sump vcmi 1g
rsumn sumn vcmi 1g
rcsn csn 0 1g
rcfp cfp 0 1g
rcfn cfn 0 1g
routp outp vcmo 1g
routn outn vcmo 1g

.control
set num_threads=1
dc vin 1.15 2.15 0.05
let ron = 0.01/abs(i(vdrop))
let ron_max_ohm = vecmax(ron)
let ron_mid_ohm = ron[10]
print ron_max_ohm ron_mid_ohm
.endc
.end
