OTA loop gain bench, amplify phase

.param rangev={fs_msps > 20 ? vdd : 0}

* supplies with a meter for the OTA and one for the bias
vvdd vdd 0 {vdd}
vmota vdd vdd_ota 0
vmbias vdd vdd_bias 0

* bias current from a supply copy, as in the stage bench
vbsup bsup 0 {vdd}
iibias bsup ibias 10u

* references and common modes through 10 ohm, 100 pF board decoupling
vrefp refp_src 0 2.15
rrefp refp_src refp 10
crefp refp 0 100p
vrefn refn_src 0 1.15
rrefn refn_src refn 10
crefn refn 0 100p
vvcmo vcmo_src 0 1.65
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* static levels of the amplify phase at D = 0, reset open
vrange range_src 0 {rangev}
rrange range_src range 50
vhigh high 0 {vdd}
vlow low 0 0

* bias and OTA, with the positive summing node on the inverting input as in the stage
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref vdd_bias 0 bias
xota sumn sump oop oon vcmo vcmfb_ref low high vbn vbnc vbpc vbp vdd_ota 0 ota

* flip-around network at p2: Cf to the outputs, Cs to vcmo, input and top-plate switches open
xsamp vcmo vcmo sump sumn csp csn cfp cfn outp outn refp refn vcmo vcmi
+ low low high high low low high high low low high vdd 0 sampler
xcaps sump sumn csp csn cfp cfn caparray

* next stage at its sampling phase: 0.5 pF a side and two comparator inputs
xldp outp 0 cap_cmim w=18.3u l=18.3u
xldn outn 0 cap_cmim w=18.3u l=18.3u
ccmpp outp 0 30f
ccmpn outn 0 30f

* estimated wire loads, as in the stage
cwoutp outp 0 50f
cwoutn outn 0 50f
cwsump sump 0 10f
cwsumn sumn 0 10f
cwcsp csp 0 15f
cwcsn csn 0 15f
cwcfp cfp 0 15f
cwcfn cfn 0 15f

* differential break at the OTA outputs (network side minus OTA side), Middlebrook injection
vinjp outp oop dc 0 ac 0
vinjn outn oon dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* CMFB break inside each sense capacitor's 55 mohm series resistor R1
* A current v/R1 across R1 stands for a series source v, because the loop passes through no pin.
icvp xota.xcsp.1 xota.cmfb dc 0 ac 0
icvn xota.xcsn.1 xota.cmfb dc 0 ac 0
iccx 0 xota.cmfb dc 0 ac 0

* bench-only DC paths of the floating nodes, poles near 160 Hz
* The CMFB node's path ends on vcmfb_ref plus the output CM error, which is what its sense
* capacitors hold after a p1 reset. A plain path to vcmfb_ref leaves the output CM to leakage.
rdcp sump vcmi 1g
rdcn sumn vcmi 1g
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(oop) + v(oon))/2 - v(vcmo)'
rdcc xota.cmfb cmdc 1g

* starting guesses, because the 1 Gohm nodes can send gmin stepping to a false point
.nodeset v(oop)=1.65 v(oon)=1.65 v(outp)=1.65 v(outn)=1.65 v(sump)=1.4 v(sumn)=1.4
.nodeset v(xota.cmfb)=0.75 v(xota.tail)=0.5 v(ibias)=0.75 v(vbn)=0.75 v(vcmfb_ref)=0.75
.nodeset v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3} v(xbias.rx)=1.65 v(xbias.rt)=0.5

.control
set num_threads=1

* operating point
op
let v_sump_v = v(sump)
let v_sumn_v = v(sumn)
let v_cmfb_v = v(xota.cmfb)
let v_outp_v = v(oop)
let v_outn_v = v(oon)
let v_vcmfb_ref_v = v(vcmfb_ref)
print v_sump_v v_sumn_v v_cmfb_v v_outp_v v_outn_v v_vcmfb_ref_v

* reject a point that does not hold the DC paths
let dc_err = abs(v(sump) - v(vcmi)) + abs(v(sumn) - v(vcmi)) + abs(v(xota.cmfb) - v(cmdc))
if dc_err > 2m
  echo "error: operating point does not hold the 1 Gohm DC paths"
  quit 1
end

* saturation margins, vds - vdsat
let sat_m1_v = abs(@n.xota.xm1.nsg13_hv_nmos[vds]) - abs(@n.xota.xm1.nsg13_hv_nmos[vdss])
let sat_m2_v = abs(@n.xota.xm2.nsg13_hv_nmos[vds]) - abs(@n.xota.xm2.nsg13_hv_nmos[vdss])
let sat_m3_v = abs(@n.xota.xm3.nsg13_hv_nmos[vds]) - abs(@n.xota.xm3.nsg13_hv_nmos[vdss])
let sat_m4_v = abs(@n.xota.xm4.nsg13_hv_nmos[vds]) - abs(@n.xota.xm4.nsg13_hv_nmos[vdss])
let sat_m5_v = abs(@n.xota.xm5.nsg13_hv_pmos[vds]) - abs(@n.xota.xm5.nsg13_hv_pmos[vdss])
let sat_m6_v = abs(@n.xota.xm6.nsg13_hv_pmos[vds]) - abs(@n.xota.xm6.nsg13_hv_pmos[vdss])
let sat_m7_v = abs(@n.xota.xm7.nsg13_hv_pmos[vds]) - abs(@n.xota.xm7.nsg13_hv_pmos[vdss])
let sat_m8_v = abs(@n.xota.xm8.nsg13_hv_pmos[vds]) - abs(@n.xota.xm8.nsg13_hv_pmos[vdss])
let sat_m9_v = abs(@n.xota.xm9.nsg13_hv_nmos[vds]) - abs(@n.xota.xm9.nsg13_hv_nmos[vdss])
let sat_m10_v = abs(@n.xota.xm10.nsg13_hv_nmos[vds]) - abs(@n.xota.xm10.nsg13_hv_nmos[vdss])
print sat_m1_v sat_m2_v sat_m3_v sat_m4_v sat_m5_v sat_m6_v sat_m7_v sat_m8_v sat_m9_v sat_m10_v

* currents and input gm
let gm1_ms = 1000*@n.xota.xm1.nsg13_hv_nmos[gm]
let ota_supply_ua = 1e6*i(vmota)
let bias_supply_ua = 1e6*i(vmbias)
let bias_total_ua = 1e6*(i(vmbias) - i(vbsup))

* read the sense capacitor parts for the CMFB injection
let r1 = @r.xota.xcsp.r1[resistance]
let csp = @c.xota.xcsp.c1[capacitance]
let csn = @c.xota.xcsn.c1[capacitance]
if r1 <= 0 | csp <= 0 | csn <= 0
  echo "error: sense capacitor R1 or core not read"
  quit 1
end

* Crossings are found by a search down from the top of the sweep with log-log interpolation.
* Every result starts at a value that fails the checks, so a missed crossing cannot pass.
* The sweep has 20 points a decade from 10 Hz, so index 20 is 100 Hz.

* differential loop, voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10 10g
let tv_dm = -(v(oop) - v(oon))/(v(outp) - v(outn))
let a_ol = (v(oop) - v(oon))/(v(sumn) - v(sump))
let beta_net = (v(sump) - v(sumn))/(v(outp) - v(outn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjn[acphase] = 0

* differential loop, current injection
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 10 10g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
let iy_dm = -(i(vinjp) - i(vinjn))
let ti_dm = -iy_dm/(1 + iy_dm)
let t_dm = (ac1.tv_dm*ti_dm - 1)/(ac1.tv_dm + ti_dm + 2)
let fr = real(frequency)
let nf = length(fr)
let t_dm_mag = mag(t_dm)
let t_dm_ph = 180/pi*cph(t_dm)

* DC gain as the pin ratio at 100 Hz
let gain_db = -999
let a_ol_db = db(ac1.a_ol)
if abs(fr[20]/100 - 1) < 1e-6
  let gain_db = a_ol_db[20]
end

* loaded OTA unity-gain frequency from T over the network's own feedback factor
let a_mag = mag(t_dm/ac1.beta_net)
let ugf_mhz = -1
let k = nf - 1
while k > 0
  let km = k - 1
  if a_mag[km] >= 1 & a_mag[k] < 1
    let l0 = ln(a_mag[km])
    let l1 = ln(a_mag[k])
    let ugf_mhz = fr[km]*exp(ln(fr[k]/fr[km])*l0/(l0 - l1))/1e6
    break
  end
  let k = k - 1
end

* differential crossover, phase margin and the feedback factor there
* The pin ratio gives the feedback factor only near the crossover. Below a few MHz the summing
* nodes carry little more than what the OTA couples back from its outputs.
let beta_mag = mag(ac1.beta_net)
let beta = -1
let pm_diff_deg = -999
let fc_dm_mhz = -1
let k = nf - 1
while k > 0
  let km = k - 1
  if t_dm_mag[km] >= 1 & t_dm_mag[k] < 1
    let l0 = ln(t_dm_mag[km])
    let l1 = ln(t_dm_mag[k])
    let x = l0/(l0 - l1)
    let fc_dm_mhz = fr[km]*exp(ln(fr[k]/fr[km])*x)/1e6
    let pm_diff_deg = 180 + t_dm_ph[km] + x*(t_dm_ph[k] - t_dm_ph[km])
    let beta = beta_mag[km] + x*(beta_mag[k] - beta_mag[km])
    break
  end
  let k = k - 1
end

* require negative feedback where the loop gain peaks
let kpk = 0
let k = 1
while k < nf
  if t_dm_mag[k] > t_dm_mag[kpk]
    let kpk = k
  end
  let k = k + 1
end
let t_pk_re = real(t_dm[kpk])
if gain_db < -900 | beta < 0 | ugf_mhz < 0 | fc_dm_mhz < 0 | pm_diff_deg < -900 | t_pk_re <= 0
  echo "error: differential loop not measured"
  quit 1
end
let tau_ns = 1e3/(2*pi*fc_dm_mhz)

* CMFB loop, voltage injection of 1 V in series with each R1
let r1 = op1.r1
let icv = 1/r1
alter @icvp[acmag] = $&icv
alter @icvn[acmag] = $&icv
ac dec 20 10 10g
let vy_cm = (v(xota.xcsp.1) + v(xota.xcsn.1))/2
let tv_cm = -vy_cm/v(xota.cmfb)
alter @icvp[acmag] = 0
alter @icvn[acmag] = 0

* CMFB loop, current injection into the CMFB node
alter @iccx[acmag] = 1
ac dec 20 10 10g
alter @iccx[acmag] = 0

* Take the returned current from the voltage across each MIM core, because the drop across
* the 55 mohm R1 loses the digits.
let cp = op1.csp
let cn = op1.csn
let w = 2*pi*real(frequency)
let iy_cm = j(w*cp)*(v(oop) - v(xota.xcsp.1)) + j(w*cn)*(v(oon) - v(xota.xcsn.1))
let ti_cm = -iy_cm/(1 + iy_cm)
let t_cm = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)
let fr = real(frequency)
let nf = length(fr)
let t_cm_mag = mag(t_cm)
let t_cm_ph = 180/pi*cph(t_cm)

* CMFB crossover and phase margin
let pm_cm_deg = -999
let fc_cm_mhz = -1
let k = nf - 1
while k > 0
  let km = k - 1
  if t_cm_mag[km] >= 1 & t_cm_mag[k] < 1
    let l0 = ln(t_cm_mag[km])
    let l1 = ln(t_cm_mag[k])
    let x = l0/(l0 - l1)
    let fc_cm_mhz = fr[km]*exp(ln(fr[k]/fr[km])*x)/1e6
    let pm_cm_deg = 180 + t_cm_ph[km] + x*(t_cm_ph[k] - t_cm_ph[km])
    break
  end
  let k = k - 1
end

* require negative feedback where the CM loop gain peaks
let kpk = 0
let k = 1
while k < nf
  if t_cm_mag[k] > t_cm_mag[kpk]
    let kpk = k
  end
  let k = k + 1
end
let t_pk_re = real(t_cm[kpk])
let t_cm_peak_db = db(t_cm_mag[kpk])
if fc_cm_mhz < 0 | pm_cm_deg < -900 | t_pk_re <= 0
  echo "error: common-mode loop not measured"
  quit 1
end

* print the figures
let gain_db = ac2.gain_db
let beta = ac2.beta
let ugf_mhz = ac2.ugf_mhz
let pm_diff_deg = ac2.pm_diff_deg
let fc_dm_mhz = ac2.fc_dm_mhz
let tau_ns = ac2.tau_ns
let gm1_ms = op1.gm1_ms
let ota_supply_ua = op1.ota_supply_ua
let bias_supply_ua = op1.bias_supply_ua
let bias_total_ua = op1.bias_total_ua
print gain_db pm_diff_deg pm_cm_deg beta ugf_mhz fc_dm_mhz tau_ns
print fc_cm_mhz t_cm_peak_db gm1_ms ota_supply_ua bias_supply_ua bias_total_ua
.endc
.end
