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
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd_bias 0 bias
xota sumn sump oop oon vcmo vcmfb_ref cmfb cmg low low high vbn vbnc vbpc vbp vdd_ota 0 ota

* flip-around network at p2: Cf to the outputs, Cs to vcmo, input and top-plate switches open
xsamp vcmo vcmo sump sumn csp csn cfp cfn outp outn refp refn vcmo vcmi
+ low low high high low low high high low low high vdd 0 sampler
xcaps sump sumn csp csn cfp cfn 0 caparray

* next stage at its sampling phase: 0.5 pF a side and two comparator inputs
xldp outp 0 cap_cmim w=18.3u l=18.3u
xldn outn 0 cap_cmim w=18.3u l=18.3u
ccmpp outp 0 30f
ccmpn outn 0 30f

* estimated output wire loads, as in the stage
* The summing nodes and plates get no estimate, because the extracted OTA and array carry their
* wiring out to the block edges.
cwoutp outp 0 50f
cwoutn outn 0 50f

* differential break at the OTA outputs (network side minus OTA side), Middlebrook injection
vinjp outp oop dc 0 ac 0
vinjn outn oon dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* CM break between the sense node and the tail gates (gate side minus sense side), Middlebrook injection
vcminj cmg cmfb dc 0 ac 0
icminj 0 cmg dc 0 ac 0

* bench-only DC paths of the floating nodes, poles near 160 Hz
* The summing-node paths also hold the differential output at the offset that vswing sets,
* read on the network side of the break so that they stay inside the measured loop.
* The CMFB node's path ends on vcmfb_ref plus the output CM error, which is what its sense
* capacitors hold after a p1 reset. A plain path to vcmfb_ref leaves the output CM to leakage.
* It ends on the gate side of the CM break to keep it out of the measured CM loop. On the sense
* side it follows the output CM at a gain of 1 and lifts that loop gain below 1 kHz (58 dB at tt).
vswing swing 0 dc 0
bdcp dcp 0 v = v(vcmi) + 0.5*(v(outp) - v(outn) - v(swing))
bdcn dcn 0 v = v(vcmi) - 0.5*(v(outp) - v(outn) - v(swing))
rdcp sump dcp 1g
rdcn sumn dcn 1g
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(oop) + v(oon))/2 - v(vcmo)'
rdcc cmg cmdc 1g

* saturation replicas
* Each OTA device is read from one finger of the kit's device at the schematic's L and finger
* width, whose terminals copy the OTA's own nets. The extracted OTA renumbers its devices, so its
* margins cannot be read by name, and the replicas read the same on both views. They load nothing.
ecinp copy_inp 0 sumn 0 1
ecinn copy_inn 0 sump 0 1
ecan copy_an 0 xota.an 0 1
ecap copy_ap 0 xota.ap 0 1
ectail copy_tail 0 xota.tail 0 1
ecbn copy_bn 0 xota.bn 0 1
ecbp copy_bp 0 xota.bp 0 1
ecoutp copy_outp 0 oop 0 1
ecoutn copy_outn 0 oon 0 1
ecvbn copy_vbn 0 vbn 0 1
ecvbnc copy_vbnc 0 vbnc 0 1
ecvbpc copy_vbpc 0 vbpc 0 1
ecvbp copy_vbp 0 vbp 0 1
eccmg copy_cmg 0 cmg 0 1
ecvdd copy_vdd 0 vdd_ota 0 1
xrm1 copy_an copy_inp copy_tail 0 sg13_hv_nmos w=4.4u l=0.45u ng=1
xrm2 copy_ap copy_inn copy_tail 0 sg13_hv_nmos w=4.4u l=0.45u ng=1
xrm3 copy_outn copy_vbnc copy_an 0 sg13_hv_nmos w=12u l=1.2u ng=1
xrm4 copy_outp copy_vbnc copy_ap 0 sg13_hv_nmos w=12u l=1.2u ng=1
xrm5 copy_outn copy_vbpc copy_bn copy_vdd sg13_hv_pmos w=4u l=0.6u ng=1
xrm6 copy_outp copy_vbpc copy_bp copy_vdd sg13_hv_pmos w=4u l=0.6u ng=1
xrm7 copy_bn copy_vbp copy_vdd copy_vdd sg13_hv_pmos w=6u l=1u ng=1
xrm8 copy_bp copy_vbp copy_vdd copy_vdd sg13_hv_pmos w=6u l=1u ng=1
xrm9 copy_tail copy_vbn 0 0 sg13_hv_nmos w=1.5u l=0.6u ng=1
xrm10 copy_tail copy_cmg 0 0 sg13_hv_nmos w=1.5u l=0.6u ng=1

* starting guesses, because the 1 Gohm nodes can send gmin stepping to a false point
.nodeset v(oop)=1.65 v(oon)=1.65 v(outp)=1.65 v(outn)=1.65 v(sump)=1.4 v(sumn)=1.4
.nodeset v(cmfb)=0.75 v(xota.tail)=0.5 v(ibias)=0.75 v(vbn)=0.75 v(vcmfb_ref)=0.75
.nodeset v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3} v(xbias.rx)=1.65 v(xbias.rt)=0.5

.control
set num_threads=1

* operating point
op
let v_sump_v = v(sump)
let v_sumn_v = v(sumn)
let v_cmfb_v = v(cmfb)
let v_outp_v = v(oop)
let v_outn_v = v(oon)
let v_vcmfb_ref_v = v(vcmfb_ref)
print v_sump_v v_sumn_v v_cmfb_v v_outp_v v_outn_v v_vcmfb_ref_v

* reject a point that does not hold the DC paths
let dc_err = abs(v(sump) - v(dcp)) + abs(v(sumn) - v(dcn)) + abs(v(cmfb) - v(cmdc))
if dc_err > 2m
  echo "error: operating point does not hold the 1 Gohm DC paths"
  quit 1
end

* saturation margins, vds - vdsat
let sat_m1_v = abs(@n.xrm1.nsg13_hv_nmos[vds]) - abs(@n.xrm1.nsg13_hv_nmos[vdss])
let sat_m2_v = abs(@n.xrm2.nsg13_hv_nmos[vds]) - abs(@n.xrm2.nsg13_hv_nmos[vdss])
let sat_m3_v = abs(@n.xrm3.nsg13_hv_nmos[vds]) - abs(@n.xrm3.nsg13_hv_nmos[vdss])
let sat_m4_v = abs(@n.xrm4.nsg13_hv_nmos[vds]) - abs(@n.xrm4.nsg13_hv_nmos[vdss])
let sat_m5_v = abs(@n.xrm5.nsg13_hv_pmos[vds]) - abs(@n.xrm5.nsg13_hv_pmos[vdss])
let sat_m6_v = abs(@n.xrm6.nsg13_hv_pmos[vds]) - abs(@n.xrm6.nsg13_hv_pmos[vdss])
let sat_m7_v = abs(@n.xrm7.nsg13_hv_pmos[vds]) - abs(@n.xrm7.nsg13_hv_pmos[vdss])
let sat_m8_v = abs(@n.xrm8.nsg13_hv_pmos[vds]) - abs(@n.xrm8.nsg13_hv_pmos[vdss])
let sat_m9_v = abs(@n.xrm9.nsg13_hv_nmos[vds]) - abs(@n.xrm9.nsg13_hv_nmos[vdss])
let sat_m10_v = abs(@n.xrm10.nsg13_hv_nmos[vds]) - abs(@n.xrm10.nsg13_hv_nmos[vdss])
print sat_m1_v sat_m2_v sat_m3_v sat_m4_v sat_m5_v sat_m6_v sat_m7_v sat_m8_v sat_m9_v sat_m10_v

* currents and input gm
* input gm of the twenty fingers of a side
let gm1_ms = 20*1000*@n.xrm1.nsg13_hv_nmos[gm]
let ota_supply_ua = 1e6*i(vmota)
let bias_supply_ua = 1e6*i(vmbias)
let bias_total_ua = 1e6*(i(vmbias) - i(vbsup))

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
wrdata ota_ac_loop.txt db(t_dm) t_dm_ph a_ol_db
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

* CMFB loop, voltage injection
alter @vcminj[acmag] = 1
ac dec 20 10 10g
let tv_cm = -v(cmfb)/v(cmg)
alter @vcminj[acmag] = 0

* CMFB loop, current injection
alter @icminj[acmag] = 1
ac dec 20 10 10g
alter @icminj[acmag] = 0
let iy_cm = -i(vcminj)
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
let cm_loop_gain_db = db(t_cm_mag[kpk])
if fc_cm_mhz < 0 | pm_cm_deg < -900 | t_pk_re <= 0
  echo "error: common-mode loop not measured"
  quit 1
end

* gain and saturation margins at full swing, +-0.5 V a side
* Each point is an operating point held by the DC paths, then the pin ratio at 100 Hz.
* Plots are named as they are made, so each is kept by name in a variable.
* operating point at +1 V differential
alter vswing dc = 1
op
let dc_err = abs(v(sump) - v(dcp)) + abs(v(sumn) - v(dcn)) + abs(v(cmfb) - v(cmdc))
let swing_err = abs(v(oop) - v(oon) - v(swing))
if dc_err > 2m | swing_err > 10m
  echo "error: operating point at +1 V does not hold its DC paths"
  quit 1
end
set plot_pos = $curplot
let v_outp_pos_v = v(oop)
let v_outn_pos_v = v(oon)
print v_outp_pos_v v_outn_pos_v
let pos_m1 = abs(@n.xrm1.nsg13_hv_nmos[vds]) - abs(@n.xrm1.nsg13_hv_nmos[vdss])
let pos_m2 = abs(@n.xrm2.nsg13_hv_nmos[vds]) - abs(@n.xrm2.nsg13_hv_nmos[vdss])
let pos_m3 = abs(@n.xrm3.nsg13_hv_nmos[vds]) - abs(@n.xrm3.nsg13_hv_nmos[vdss])
let pos_m4 = abs(@n.xrm4.nsg13_hv_nmos[vds]) - abs(@n.xrm4.nsg13_hv_nmos[vdss])
let pos_m5 = abs(@n.xrm5.nsg13_hv_pmos[vds]) - abs(@n.xrm5.nsg13_hv_pmos[vdss])
let pos_m6 = abs(@n.xrm6.nsg13_hv_pmos[vds]) - abs(@n.xrm6.nsg13_hv_pmos[vdss])
let pos_m7 = abs(@n.xrm7.nsg13_hv_pmos[vds]) - abs(@n.xrm7.nsg13_hv_pmos[vdss])
let pos_m8 = abs(@n.xrm8.nsg13_hv_pmos[vds]) - abs(@n.xrm8.nsg13_hv_pmos[vdss])
let pos_m9 = abs(@n.xrm9.nsg13_hv_nmos[vds]) - abs(@n.xrm9.nsg13_hv_nmos[vdss])
let pos_m10 = abs(@n.xrm10.nsg13_hv_nmos[vds]) - abs(@n.xrm10.nsg13_hv_nmos[vdss])
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10 1k
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjn[acphase] = 0
let gain_pos_db = -999
let a_db = db((v(oop) - v(oon))/(v(sumn) - v(sump)))
if abs(real(frequency[20])/100 - 1) < 1e-6
  let gain_pos_db = a_db[20]
end
set plot_pos_ac = $curplot

* operating point at -1 V differential
alter vswing dc = -1
op
let dc_err = abs(v(sump) - v(dcp)) + abs(v(sumn) - v(dcn)) + abs(v(cmfb) - v(cmdc))
let swing_err = abs(v(oop) - v(oon) - v(swing))
if dc_err > 2m | swing_err > 10m
  echo "error: operating point at -1 V does not hold its DC paths"
  quit 1
end
set plot_neg = $curplot
let v_outp_neg_v = v(oop)
let v_outn_neg_v = v(oon)
print v_outp_neg_v v_outn_neg_v
let neg_m1 = abs(@n.xrm1.nsg13_hv_nmos[vds]) - abs(@n.xrm1.nsg13_hv_nmos[vdss])
let neg_m2 = abs(@n.xrm2.nsg13_hv_nmos[vds]) - abs(@n.xrm2.nsg13_hv_nmos[vdss])
let neg_m3 = abs(@n.xrm3.nsg13_hv_nmos[vds]) - abs(@n.xrm3.nsg13_hv_nmos[vdss])
let neg_m4 = abs(@n.xrm4.nsg13_hv_nmos[vds]) - abs(@n.xrm4.nsg13_hv_nmos[vdss])
let neg_m5 = abs(@n.xrm5.nsg13_hv_pmos[vds]) - abs(@n.xrm5.nsg13_hv_pmos[vdss])
let neg_m6 = abs(@n.xrm6.nsg13_hv_pmos[vds]) - abs(@n.xrm6.nsg13_hv_pmos[vdss])
let neg_m7 = abs(@n.xrm7.nsg13_hv_pmos[vds]) - abs(@n.xrm7.nsg13_hv_pmos[vdss])
let neg_m8 = abs(@n.xrm8.nsg13_hv_pmos[vds]) - abs(@n.xrm8.nsg13_hv_pmos[vdss])
let neg_m9 = abs(@n.xrm9.nsg13_hv_nmos[vds]) - abs(@n.xrm9.nsg13_hv_nmos[vdss])
let neg_m10 = abs(@n.xrm10.nsg13_hv_nmos[vds]) - abs(@n.xrm10.nsg13_hv_nmos[vdss])
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10 1k
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjn[acphase] = 0
let gain_neg_db = -999
let a_db = db((v(oop) - v(oon))/(v(sumn) - v(sump)))
if abs(real(frequency[20])/100 - 1) < 1e-6
  let gain_neg_db = a_db[20]
end
set plot_neg_ac = $curplot

* worst margin of each device over both ends of the swing, in mV
* min(a, b) is written (a + b - |a - b|)/2.
let sat_m1_mv = 1000*({$plot_pos}.pos_m1 + {$plot_neg}.neg_m1 - abs({$plot_pos}.pos_m1 - {$plot_neg}.neg_m1))/2
let sat_m2_mv = 1000*({$plot_pos}.pos_m2 + {$plot_neg}.neg_m2 - abs({$plot_pos}.pos_m2 - {$plot_neg}.neg_m2))/2
let sat_m3_mv = 1000*({$plot_pos}.pos_m3 + {$plot_neg}.neg_m3 - abs({$plot_pos}.pos_m3 - {$plot_neg}.neg_m3))/2
let sat_m4_mv = 1000*({$plot_pos}.pos_m4 + {$plot_neg}.neg_m4 - abs({$plot_pos}.pos_m4 - {$plot_neg}.neg_m4))/2
let sat_m5_mv = 1000*({$plot_pos}.pos_m5 + {$plot_neg}.neg_m5 - abs({$plot_pos}.pos_m5 - {$plot_neg}.neg_m5))/2
let sat_m6_mv = 1000*({$plot_pos}.pos_m6 + {$plot_neg}.neg_m6 - abs({$plot_pos}.pos_m6 - {$plot_neg}.neg_m6))/2
let sat_m7_mv = 1000*({$plot_pos}.pos_m7 + {$plot_neg}.neg_m7 - abs({$plot_pos}.pos_m7 - {$plot_neg}.neg_m7))/2
let sat_m8_mv = 1000*({$plot_pos}.pos_m8 + {$plot_neg}.neg_m8 - abs({$plot_pos}.pos_m8 - {$plot_neg}.neg_m8))/2
let sat_m9_mv = 1000*({$plot_pos}.pos_m9 + {$plot_neg}.neg_m9 - abs({$plot_pos}.pos_m9 - {$plot_neg}.neg_m9))/2
let sat_m10_mv = 1000*({$plot_pos}.pos_m10 + {$plot_neg}.neg_m10 - abs({$plot_pos}.pos_m10 - {$plot_neg}.neg_m10))/2
let sat_min_mv = sat_m1_mv
let sat_min_mv = (sat_min_mv + sat_m2_mv - abs(sat_min_mv - sat_m2_mv))/2
let sat_min_mv = (sat_min_mv + sat_m3_mv - abs(sat_min_mv - sat_m3_mv))/2
let sat_min_mv = (sat_min_mv + sat_m4_mv - abs(sat_min_mv - sat_m4_mv))/2
let sat_min_mv = (sat_min_mv + sat_m5_mv - abs(sat_min_mv - sat_m5_mv))/2
let sat_min_mv = (sat_min_mv + sat_m6_mv - abs(sat_min_mv - sat_m6_mv))/2
let sat_min_mv = (sat_min_mv + sat_m7_mv - abs(sat_min_mv - sat_m7_mv))/2
let sat_min_mv = (sat_min_mv + sat_m8_mv - abs(sat_min_mv - sat_m8_mv))/2
let sat_min_mv = (sat_min_mv + sat_m9_mv - abs(sat_min_mv - sat_m9_mv))/2
let sat_min_mv = (sat_min_mv + sat_m10_mv - abs(sat_min_mv - sat_m10_mv))/2
print sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_m5_mv sat_m6_mv sat_m7_mv sat_m8_mv sat_m9_mv sat_m10_mv sat_min_mv

* lowest gain of the three points
let gain_zero_db = ac2.gain_db
let gain_pos_db = {$plot_pos_ac}.gain_pos_db
let gain_neg_db = {$plot_neg_ac}.gain_neg_db
if gain_zero_db < -900 | gain_pos_db < -900 | gain_neg_db < -900
  echo "error: gain not read at every point"
  quit 1
end
let gain_db = gain_zero_db
let gain_db = (gain_db + gain_pos_db - abs(gain_db - gain_pos_db))/2
let gain_db = (gain_db + gain_neg_db - abs(gain_db - gain_neg_db))/2
print gain_zero_db gain_pos_db gain_neg_db

* print the figures
let beta = ac2.beta
let ugf_mhz = ac2.ugf_mhz
let pm_diff_deg = ac2.pm_diff_deg
let pm_cm_deg = ac4.pm_cm_deg
let cm_loop_gain_db = ac4.cm_loop_gain_db
let fc_cm_mhz = ac4.fc_cm_mhz
let fc_dm_mhz = ac2.fc_dm_mhz
let tau_ns = ac2.tau_ns
let gm1_ms = op1.gm1_ms
let ota_supply_ua = op1.ota_supply_ua
let bias_supply_ua = op1.bias_supply_ua
let bias_total_ua = op1.bias_total_ua
print gain_db pm_diff_deg pm_cm_deg beta ugf_mhz fc_dm_mhz tau_ns
print fc_cm_mhz cm_loop_gain_db gm1_ms ota_supply_ua bias_supply_ua bias_total_ua
.endc
.end
