Oropipe noise estimate
* ngspice has no periodic noise analysis, so each phase is a .noise run at its own operating
* point and the figure is an estimate. The sampled noise is the output noise integrated to
* 100 GHz, which for a sampled RC network is its kT/C.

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
vrange range_src 0 {rangev}
rrange range_src range 50

* static phase levels
vhigh high 0 {vdd}
vlow low 0 0

* input at mid-scale through 50 ohm
vsig sig 0 {vcm} ac 1
rinp sig ainp 50
rinn sig ainn 50

* shared bias
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref vdd 0 bias

* sampling phase: input on Cs and Cf, top plates on vcmi, OTA outputs in reset
xsampa ainp ainn asump asumn acsp acsn acfp acfn aoutp aoutn refp refn vcmo vcmi
+ high high low low high low high low high low high vdd 0 sampler
xcapa asump asumn acsp acsn acfp acfn caparray
xotaa asumn asump aoutp aoutn vcmo vcmfb_ref high low vbn vbnc vbpc vbp vdd 0 ota

* amplify phase at D = 0: Cf across the OTA, Cs on vcmo, input switches open
xsampb vcm_in vcm_in bsump bsumn bcsp bcsn bcfp bcfn boutp boutn refp refn vcmo vcmi
+ low low high high low low high high low low high vdd 0 sampler
xcapb bsump bsumn bcsp bcsn bcfp bcfn caparray
xotab bsumn bsump boutp boutn vcmo vcmfb_ref low high vbn vbnc vbpc vbp vdd 0 ota
vvcm_in vcm_in 0 {vcm}

* next stage at its sampling phase and estimated wires, as in ota_ac
xldp boutp 0 cap_cmim w=18.3u l=18.3u
xldn boutn 0 cap_cmim w=18.3u l=18.3u
ccmpp boutp 0 30f
ccmpn boutn 0 30f
cwoutp boutp 0 50f
cwoutn boutn 0 50f
cwsump bsump 0 10f
cwsumn bsumn 0 10f
cwcsp bcsp 0 15f
cwcsn bcsn 0 15f
cwcfp bcfp 0 15f
cwcfn bcfn 0 15f

* bench-only DC paths of the floating amplify-phase nodes, as in ota_ac
* They are noiseless because their own kT/C would otherwise reach the output through Cf.
rdcp bsump vcmi 1g noisy=0
rdcn bsumn vcmi 1g noisy=0
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(boutp) + v(boutn))/2 - v(vcmo)'
rdcc xotab.cmfb cmdc 1g noisy=0

* sampled charge, differential, in volts across Cs + Cf
bqa qa 0 v = 0.5*(v(acsp)+v(acfp)) - v(asump) - 0.5*(v(acsn)+v(acfn)) + v(asumn)

* absolute temperature for the kT/C check
btk tk 0 v = temper + 273.15

* starting guesses for the 1 Gohm nodes
.nodeset v(boutp)=1.65 v(boutn)=1.65 v(bsump)=1.4 v(bsumn)=1.4 v(xotab.cmfb)=0.75

.control
set num_threads=1
option sparse

* operating points
op
let v_asump_v = v(asump)
let v_bsump_v = v(bsump)
let v_bsumn_v = v(bsumn)
let v_boutp_v = v(boutp)
let v_boutn_v = v(boutn)
let v_cmfb_v = v(xotab.cmfb)
let v_vcmfb_ref_v = v(vcmfb_ref)
print v_asump_v v_bsump_v v_bsumn_v v_boutp_v v_boutn_v v_cmfb_v v_vcmfb_ref_v
let temp_k = v(tk)
let c_side = 4*@c.xcapa.xcsp1.c1[capacitance] + 4*@c.xcapa.xcfp1.c1[capacitance]

* reject a point that does not hold the DC paths
let dc_err = abs(v(bsump) - v(vcmi)) + abs(v(bsumn) - v(vcmi)) + abs(v(xotab.cmfb) - v(cmdc))
if dc_err > 2m
  echo "error: operating point does not hold the 1 Gohm DC paths"
  quit 1
end

* saturation margins of the amplifying OTA, vds - vdsat
let sat_m1_v = abs(@n.xotab.xm1.nsg13_hv_nmos[vds]) - abs(@n.xotab.xm1.nsg13_hv_nmos[vdss])
let sat_m3_v = abs(@n.xotab.xm3.nsg13_hv_nmos[vds]) - abs(@n.xotab.xm3.nsg13_hv_nmos[vdss])
let sat_m5_v = abs(@n.xotab.xm5.nsg13_hv_pmos[vds]) - abs(@n.xotab.xm5.nsg13_hv_pmos[vdss])
let sat_m7_v = abs(@n.xotab.xm7.nsg13_hv_pmos[vds]) - abs(@n.xotab.xm7.nsg13_hv_pmos[vdss])
let sat_m9_v = abs(@n.xotab.xm9.nsg13_hv_nmos[vds]) - abs(@n.xotab.xm9.nsg13_hv_nmos[vdss])
let sat_m10_v = abs(@n.xotab.xm10.nsg13_hv_nmos[vds]) - abs(@n.xotab.xm10.nsg13_hv_nmos[vdss])
print sat_m1_v sat_m3_v sat_m5_v sat_m7_v sat_m9_v sat_m10_v

* sampled noise of the sampling phase
noise v(qa) vsig dec 20 1k 100g
setplot noise2
let sampling = onoise_total

* output noise of the amplify phase, referred to the input through the gain of 2
noise v(boutp,boutn) vsig dec 20 1k 100g
setplot noise4
let amplify = onoise_total

* the estimate, with 2kT/(Cs+Cf) at the corner's capacitance as the check
let noise_sampling_uv = 1e6*noise2.sampling
let noise_amplify_uv = 1e6*noise4.amplify/2
let ktc_check_uv = 1e6*sqrt(2*1.380649e-23*op1.temp_k/op1.c_side)
let noise_uv = sqrt(noise_sampling_uv^2 + noise_amplify_uv^2)
if noise_sampling_uv <= 0 | noise_amplify_uv <= 0 | ktc_check_uv <= 0
  echo "error: noise not measured"
  quit 1
end

* a sampled RC that misses its kT/C by a fifth means the noise analysis is broken
if abs(noise_sampling_uv/ktc_check_uv - 1) > 0.2
  echo "error: sampled noise is not near 2kT/C"
  quit 1
end
echo "noise_uv is an estimate from .noise of each phase at its own operating point"
print noise_sampling_uv noise_amplify_uv ktc_check_uv noise_uv
.endc
.end
