Oropipe noise estimate
* ngspice has no periodic noise analysis, so each phase is a .noise run at its own operating
* point. The sampled noise is the .noise output integrated to 100 GHz, which for a sampled RC is
* its kT/C. The figure is an estimate and is printed as such.

.param vcm=1.65 rangev={fs_msps > 20 ? vdd : 0}

* supplies and bias current
vvdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 10u

* references and common modes through 10 ohm, 100 pF board decoupling
vrefp refp_src 0 2.15
rrefp refp_src refp 10
crefp refp 0 100p
vrefn refn_src 0 1.15
rrefn refn_src refn 10
crefn refn 0 100p
vvcmo vcmo_src 0 {vcm}
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p
vrange range 0 {rangev}

* phase levels held for each configuration
vhigh high 0 {vdd}
vlow low 0 0

* input at mid-scale through 50 ohm
vsig sig 0 {vcm} ac 1
rinp sig ainp 50
rinn sig ainn 50

* shared bias
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref vdd 0 bias

* sampling phase: switches to the input and the top plates to vcmi, outputs reset
xsampa ainp ainn asump asumn acsp acsn acfp acfn aoutp aoutn refp refn vcmo vcmi
+ high high low low high low high low high low high low high vdd 0 sampler
xcapa asump asumn acsp acsn acfp acfn caparray
xotaa asumn asump aoutp aoutn vcmo vcmfb_ref high low vbn vbnc vbpc vbp vdd 0 ota

* amplify phase at D = 0: Cs on vcmo, Cf across the amplifier, next stage as 0.5 pF a side
xsampb bin bin bsump bsumn bcsp bcsn bcfp bcfn boutp boutn refp refn vcmo vcmi
+ low low high high low low high high low low high low high vdd 0 sampler
xcapb bsump bsumn bcsp bcsn bcfp bcfn caparray
xotab bsumn bsump boutp boutn vcmo vcmfb_ref low high vbn vbnc vbpc vbp vdd 0 ota
xloadp boutp 0 cap_cmim w=18.3u l=18.3u
xloadn boutn 0 cap_cmim w=18.3u l=18.3u
vbin bin 0 {vcm}

* bench-only DC paths of the floating summing nodes, pole near 160 Hz
rdcp bsump vcmi 1g
rdcn bsumn vcmi 1g

* sampled charge of each side, in volts on Cs + Cf
bqa qa 0 v = 0.5*(v(acsp)+v(acfp)) - v(asump) - 0.5*(v(acsn)+v(acfn)) + v(asumn)

.control
set num_threads=1
option klu=0

* report the operating points
op
print v(asump) v(asumn) v(bsump) v(bsumn) v(boutp) v(boutn) v(vcmfb_ref)

* integrate the sampled charge noise of the sampling phase
noise v(qa) vsig dec 20 1k 100g
setplot noise2
let sampling = onoise_total

* integrate the output noise of the amplify phase, input-referred through the gain of 2
noise v(boutp,boutn) vsig dec 20 1k 100g
setplot noise4
let noise_sampling_uv = 1e6*noise2.sampling
let noise_amplify_uv = 1e6*onoise_total/2
let ktc_check_uv = 1e6*sqrt(2*1.380649e-23*(273.15+$temp)/1e-12)
let noise_uv = sqrt(noise_sampling_uv^2 + noise_amplify_uv^2)
echo "noise: estimate from .noise of both phases at their operating points"
print noise_sampling_uv noise_amplify_uv ktc_check_uv noise_uv
.endc
.end
