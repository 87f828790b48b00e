Oropipe model: OTA gain over the swing, feedback factor and step response

.param rangev={fs_msps > 20 ? vdd : 0} vcm=1.65 tstep=2n
.csparam tstep={tstep}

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
vvcm_in vcm_in 0 {vcm}
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd 0 bias

* gain over the swing, open loop, input swept about vcmi
xotag ginp ginn goutp goutn vcmo vcmfb_ref gcmfb gcmfb low low high vbn vbnc vbpc vbp vdd 0 ota
vsweep sweep 0 dc 0
einp ginp vcmi sweep 0 0.5
einn ginn vcmi sweep 0 -0.5
egcm gcmdc 0 vol='v(vcmfb_ref) + (v(goutp) + v(goutn))/2 - v(vcmo)'
rgcm gcmfb gcmdc 1g noisy=0

* feedback network of the amplify phase at D = 0, with the summing nodes held
* The current into the summing nodes from the outputs gives the effective Cf, the OTA's own
* coupling from its outputs included. From the summing nodes it gives their whole capacitance.
xsamph vcm_in vcm_in hsump hsumn hcsp hcsn hcfp hcfn houtp houtn refp refn vcmo vcmi
+ low low high high low low high high low low high vdd 0 sampler
xcaph hsump hsumn hcsp hcsn hcfp hcfn 0 caparray
xotah hsumn hsump houtp houtn vcmo vcmfb_ref hcmfb hcmfb low low high vbn vbnc vbpc vbp vdd 0 ota
vhoutp houtp vcmo dc 0 ac 0.5
vhoutn houtn vcmo dc 0 ac 0.5 180
vhsump hsump vcmi dc 0 ac 0
vhsumn hsumn vcmi dc 0 ac 0
rhcm hcmfb vcmfb_ref 1g noisy=0

* step response: the reference switches move from vcmo (D = 0) to the references (D = +1)
vstep step 0 pwl(0 0 {tstep} 0 {tstep+50p} {vdd})
vstepb stepb 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0)
xsamps vcm_in vcm_in ssump ssumn scsp scsn scfp scfn soutp soutn refp refn vcmo vcmi
+ low low high high low step stepb stepb step low high vdd 0 sampler
xcaps ssump ssumn scsp scsn scfp scfn 0 caparray
xotas ssumn ssump soutp soutn vcmo vcmfb_ref scmfb scmfb low low high vbn vbnc vbpc vbp vdd 0 ota
rsdcp ssump vcmi 1g noisy=0
rsdcn ssumn vcmi 1g noisy=0
escm scmdc 0 vol='v(vcmfb_ref) + (v(soutp) + v(soutn))/2 - v(vcmo)'
rscm scmfb scmdc 1g noisy=0

* next stage at its sampling phase and the output wires, as in the stage
xldp soutp 0 cap_cmim w=18.3u l=18.3u
xldn soutn 0 cap_cmim w=18.3u l=18.3u
ccmpp soutp 0 30f
ccmpn soutn 0 30f
cwoutp soutp 0 50f
cwoutn soutn 0 50f

.nodeset v(goutp)=1.65 v(goutn)=1.65 v(gcmfb)=0.75 v(vcmfb_ref)=0.75
.nodeset v(soutp)=1.65 v(soutn)=1.65 v(ssump)=1.4 v(ssumn)=1.4 v(scmfb)=0.75
.nodeset v(vbn)=0.75 v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3}
.nodeset v(hcmfb)=0.75 v(xotag.tail)=0.5 v(xotah.tail)=0.5 v(xotas.tail)=0.5
.nodeset v(ibias)=0.75 v(xbias.rx)=1.65 v(xbias.rt)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* reject an operating point that does not hold the DC paths
op
let dc_err = abs(v(ssump) - v(vcmi)) + abs(v(ssumn) - v(vcmi)) + abs(v(scmfb) - v(scmdc))
let cm_err = abs((v(soutp) + v(soutn))/2 - v(vcmo))
if dc_err > 2m | cm_err > 50m
  echo "error: operating point of the step network does not hold its DC paths"
  quit 1
end

* transfer curve, 20 uV steps
dc vsweep -2m 2m 20u
let vout = v(goutp) - v(goutn)
let slope = deriv(vout)
wrdata model_gain_curve.txt vout slope

* effective Cf, driven from the outputs at 1 MHz

ac lin 1 1meg 1meg
let cf_eff_ff = 1e15*abs(imag(i(vhsump) - i(vhsumn)))/(2*pi*1e6)
alter @vhoutp[acmag] = 0
alter @vhoutn[acmag] = 0

* whole summing-node capacitance, driven from the summing nodes
alter @vhsump[acmag] = 0.5
alter @vhsumn[acmag] = 0.5
alter @vhsumn[acphase] = 180
ac lin 1 1meg 1meg
let csum_ff = 1e15*abs(imag(i(vhsump) - i(vhsumn)))/(2*pi*1e6)
let cf_eff_ff = ac1.cf_eff_ff
let beta = cf_eff_ff/csum_ff
print cf_eff_ff csum_ff beta

* step from a zero output
tran 50p 100n
let vout = v(soutp) - v(soutn)
let vsum = v(ssump) - v(ssumn)
wrdata model_step.txt vout vsum v(soutp) v(soutn) v(scmfb)
echo "tstep = $&tstep"
.endc
.end
