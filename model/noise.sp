Oropipe model: sampled and amplify-phase noise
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
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd 0 bias

* sampling phase: input on Cs and Cf, top plates on vcmi, OTA outputs in reset
xsampa ainp ainn asump asumn acsp acsn acfp acfn aoutp aoutn refp refn vcmo vcmi
+ high high low low high low high low high low high vdd 0 sampler
xcapa asump asumn acsp acsn acfp acfn 0 caparray
xotaa asumn asump aoutp aoutn vcmo vcmfb_ref acmfb acmfb high high low vbn vbnc vbpc vbp vdd 0 ota

* amplify phase at D = 0: Cf across the OTA, Cs on vcmo, input switches open
xsampb vcm_in vcm_in bsump bsumn bcsp bcsn bcfp bcfn boutp boutn refp refn vcmo vcmi
+ low low high high low low high high low low high vdd 0 sampler
xcapb bsump bsumn bcsp bcsn bcfp bcfn 0 caparray
xotab bsumn bsump boutp boutn vcmo vcmfb_ref bcmfb bcmfb low low high vbn vbnc vbpc vbp vdd 0 ota
vvcm_in vcm_in 0 {vcm}

* next stage at its sampling phase and estimated output wires, as in ota_ac
xldp boutp 0 cap_cmim w=18.3u l=18.3u
xldn boutn 0 cap_cmim w=18.3u l=18.3u
ccmpp boutp 0 30f
ccmpn boutn 0 30f
cwoutp boutp 0 50f
cwoutn boutn 0 50f

* bench-only DC paths of the floating amplify-phase nodes, as in ota_ac
* They are noiseless because their own kT/C would otherwise reach the output through Cf.
rdcp bsump vcmi 1g noisy=0
rdcn bsumn vcmi 1g noisy=0
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(boutp) + v(boutn))/2 - v(vcmo)'
rdcc bcmfb cmdc 1g noisy=0

* sampled charge, differential, in volts across Cs + Cf
bqa qa 0 v = 0.5*(v(acsp)+v(acfp)) - v(asump) - 0.5*(v(acsn)+v(acfn)) + v(asumn)

* absolute temperature for the kT/C check
btk tk 0 v = temper + 273.15

* spare array for the kT/C check, each side's plates driven against its held top plate
* Cs + Cf is measured, because the extracted array renumbers its units and adds its wiring.
xcapm msump msumn mcsp mcsn mcfp mcfn 0 caparray
vmsump msump 0 dc 0
vmsumn msumn 0 dc 0
vmcsp mcsp 0 dc 0 ac 0
vmcsn mcsn 0 dc 0 ac 0
vmcfp mcfp 0 dc 0 ac 0
vmcfn mcfn 0 dc 0 ac 0

* saturation replicas of the amplifying OTA, as in ota_ac
ecinp copy_inp 0 bsumn 0 1
ecan copy_an 0 xotab.an 0 1
ectail copy_tail 0 xotab.tail 0 1
ecbn copy_bn 0 xotab.bn 0 1
ecoutn copy_outn 0 boutn 0 1
ecvbn copy_vbn 0 vbn 0 1
ecvbnc copy_vbnc 0 vbnc 0 1
ecvbpc copy_vbpc 0 vbpc 0 1
ecvbp copy_vbp 0 vbp 0 1
eccmg copy_cmg 0 bcmfb 0 1
ecvdd copy_vdd 0 vdd 0 1
xrm1 copy_an copy_inp copy_tail 0 sg13_hv_nmos w=4.4u l=0.45u ng=1
xrm3 copy_outn copy_vbnc copy_an 0 sg13_hv_nmos w=12u l=1.2u ng=1
xrm5 copy_outn copy_vbpc copy_bn copy_vdd sg13_hv_pmos w=4u l=0.6u ng=1
xrm7 copy_bn copy_vbp copy_vdd copy_vdd sg13_hv_pmos w=6u l=1u ng=1
xrm9 copy_tail copy_vbn 0 0 sg13_hv_nmos w=1.5u l=0.6u ng=1
xrm10 copy_tail copy_cmg 0 0 sg13_hv_nmos w=1.5u l=0.6u ng=1

* starting guesses for the 1 Gohm nodes and the bias
* Without the bias guesses the operating point held the outputs 0.2 to 0.4 V below vcmo at some
* corners and ranges, so the DC path check below failed.
.nodeset v(boutp)=1.65 v(boutn)=1.65 v(bsump)=1.4 v(bsumn)=1.4 v(bcmfb)=0.75
.nodeset v(xotab.tail)=0.5 v(xotaa.tail)=0.5 v(ibias)=0.75 v(vbn)=0.75 v(vcmfb_ref)=0.75
.nodeset v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3} v(xbias.rx)=1.65 v(xbias.rt)=0.5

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
let v_cmfb_v = v(bcmfb)
let v_vcmfb_ref_v = v(vcmfb_ref)
print v_asump_v v_bsump_v v_bsumn_v v_boutp_v v_boutn_v v_cmfb_v v_vcmfb_ref_v
let temp_k = v(tk)

* reject a point that does not hold the DC paths
let dc_err = abs(v(bsump) - v(vcmi)) + abs(v(bsumn) - v(vcmi)) + abs(v(bcmfb) - v(cmdc))
if dc_err > 2m
  echo "error: operating point does not hold the 1 Gohm DC paths"
  quit 1
end

* saturation margins of the amplifying OTA, vds - vdsat
let sat_m1_v = abs(@n.xrm1.nsg13_hv_nmos[vds]) - abs(@n.xrm1.nsg13_hv_nmos[vdss])
let sat_m3_v = abs(@n.xrm3.nsg13_hv_nmos[vds]) - abs(@n.xrm3.nsg13_hv_nmos[vdss])
let sat_m5_v = abs(@n.xrm5.nsg13_hv_pmos[vds]) - abs(@n.xrm5.nsg13_hv_pmos[vdss])
let sat_m7_v = abs(@n.xrm7.nsg13_hv_pmos[vds]) - abs(@n.xrm7.nsg13_hv_pmos[vdss])
let sat_m9_v = abs(@n.xrm9.nsg13_hv_nmos[vds]) - abs(@n.xrm9.nsg13_hv_nmos[vdss])
let sat_m10_v = abs(@n.xrm10.nsg13_hv_nmos[vds]) - abs(@n.xrm10.nsg13_hv_nmos[vdss])
print sat_m1_v sat_m3_v sat_m5_v sat_m7_v sat_m9_v sat_m10_v

* sampled noise of the sampling phase
noise v(qa) vsig dec 20 1k 100g
setplot noise2
let sampling = onoise_total

* output noise of the amplify phase, referred to the input through the gain of 2
noise v(boutp,boutn) vsig dec 20 1k 100g
setplot noise4
let amplify = onoise_total

* Cs + Cf of the positive side at 1 MHz, from the current into its held top plate
alter @vmcsp[acmag] = 1
alter @vmcfp[acmag] = 1
ac lin 1 1meg 1meg
let c_pos = abs(imag(i(vmsump)))/(2*pi*1e6)
set plot_pos = $curplot
alter @vmcsp[acmag] = 0
alter @vmcfp[acmag] = 0

* the same on the negative side, and their mean
alter @vmcsn[acmag] = 1
alter @vmcfn[acmag] = 1
ac lin 1 1meg 1meg
let c_neg = abs(imag(i(vmsumn)))/(2*pi*1e6)
alter @vmcsn[acmag] = 0
alter @vmcfn[acmag] = 0
let c_side = ({$plot_pos}.c_pos + c_neg)/2
let c_side_ff = 1e15*c_side
if c_side_ff < 100 | c_side_ff > 10000
  echo "error: Cs + Cf not measured"
  quit 1
end
print c_side_ff
set plot_cap = $curplot

* the estimate, with 2kT/(Cs+Cf) at the corner's capacitance as the check
let noise_sampling_uv = 1e6*noise2.sampling
let noise_amplify_uv = 1e6*noise4.amplify/2
let ktc_check_uv = 1e6*sqrt(2*1.380649e-23*op1.temp_k/{$plot_cap}.c_side)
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
