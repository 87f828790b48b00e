OTA AC bench: ota + bias + feedback caps in the amplify phase (p2), both loops broken in turn
* The loops are broken with Middlebrook's double injection (one voltage and one current
* injection at the same point, T = (Tv*Ti - 1)/(Tv + Ti + 2)), which keeps the DC point and
* every loading. The differential loop is broken at the OTA output pins. The CMFB loop passes
* through no pin, so it is broken inside the two sense capacitors: cap_cmim is R1 (55 mohm, no
* temperature coefficient) in series with the MIM core, and a series voltage source in R1 is
* the same as a current v/R1 across it, which a bench source can inject at the internal nodes.
* Internal names used: xota.cmfb, xota.xcsp.1, xota.xcsn.1, and cap_cmim's R1 and C1 in xota.xcsp
* and xota.xcsn.

.param rangev={fs_msps > 20 ? vdd : 0}

* supplies; the OTA and the bias have their own meters
vvdd vdd 0 {vdd}
vmota vdd vdd_ota 0
vmbias vdd vdd_bias 0

* 10 uA into ibias, from a source at vdd as in the stage bench
vbsup bsup 0 {vdd}
iibias bsup ibias 10u

* common modes through 10 ohm; 100 pF board decoupling (board parts, plain C)
vvcmo vcmo_src 0 1.65
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* range from fs_msps, reset open (p1r low, p1rb high)
vrange range 0 {rangev}
vp1r p1r 0 0
vp1rb p1rb 0 {vdd}

* bias and OTA; the stage wires inp to the negative summing node
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref vdd_bias 0 bias
xota sumn sump oop oon vcmo vcmfb_ref p1r p1rb vbn vbnc vbpc vbp vdd_ota 0 ota

* differential break at the OTA outputs: series voltage sources (network side minus OTA side)
* and shunt current sources into the network side; all AC magnitudes are set in .control
vinjp outp oop dc 0 ac 0
vinjn outn oon dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* CMFB break inside the sense capacitors: y = xota.xcs?.1 (driven by the outputs), x = xota.cmfb
* (drives the tail); icvp/icvn are the Norton form of the series source, iccx the shunt current
icvp xota.xcsp.1 xota.cmfb dc 0 ac 0
icvn xota.xcsn.1 xota.cmfb dc 0 ac 0
iccx 0 xota.cmfb dc 0 ac 0

* feedback network at p2: Cs to vcmo (quiet reference), Cf from each summing node to its output
xcaps sump sumn vcmo vcmo outp outn caparray

* next-stage load a side: 0.5 pF sampler, 30 fF comparator input, 50 fF estimated wire (on-chip, cap_cmim)
xldp outp 0 cap_cmim w=18.3u l=18.3u
xldn outn 0 cap_cmim w=18.3u l=18.3u
xcmpp outp 0 cap_cmim w=4.4u l=4.4u
xcmpn outn 0 cap_cmim w=4.4u l=4.4u
xwrp outp 0 cap_cmim w=5.7u l=5.7u
xwrn outn 0 cap_cmim w=5.7u l=5.7u

* bench-only DC paths to the p1 levels of the nodes that touch only capacitors and off switches
* (poles near 160 Hz for the summing nodes and below 1 kHz for the CMFB node, far below the
* band that is read). The CMFB node's path ends on the voltage its sense capacitors would give
* it after a p1 reset, vcmfb_ref + (output CM - vcmo): the charge on the caps is the DC part of
* the CMFB, and without it the output CM at DC would be set by nA leakage on a node of about
* 200 Mohm (1.38 V at 10 MS/s). At the loop crossovers the 1 Gohm is open.
rdcp sump vcmi 1g
rdcn sumn vcmi 1g
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(oop) + v(oon))/2 - v(vcmo)'
rdcc xota.cmfb cmdc 1g

* starting guesses only (the 1 Gohm nodes otherwise send the operating point through gmin
* stepping, which once settled on a false point); the checks below reject a point that
* does not hold the DC paths
.nodeset v(oop)=1.65 v(oon)=1.65 v(outp)=1.65 v(outn)=1.65 v(sump)=1.4 v(sumn)=1.4
.nodeset v(xota.cmfb)=0.75 v(xota.tail)=0.5 v(ibias)=0.75 v(vbn)=0.75 v(vcmfb_ref)=0.75
.nodeset v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3} v(xbias.rx)=1.65 v(xbias.rt)=0.5

.control
set num_threads=1

* operating point: node voltages, then the saturation margin (Vds - Vdsat) of every OTA device
op
let v_sump_v = v(sump)
let v_sumn_v = v(sumn)
let v_cmfb_v = v(xota.cmfb)
let v_outp_v = v(oop)
let v_outn_v = v(oon)
let v_vcmfb_ref_v = v(vcmfb_ref)
print v_sump_v v_sumn_v v_cmfb_v v_outp_v v_outn_v v_vcmfb_ref_v
let dc_err = abs(v(sump) - v(vcmi)) + abs(v(sumn) - v(vcmi)) + abs(v(xota.cmfb) - v(cmdc))
if dc_err > 2m
  echo "error: operating point does not hold the 1 Gohm DC paths"
  quit 1
end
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
let gm1_ms = 1000*@n.xota.xm1.nsg13_hv_nmos[gm]
let ota_supply_ua = 1e6*i(vmota)
let bias_supply_ua = 1e6*i(vmbias)
let r1 = @r.xota.xcsp.r1[resistance]
let csp = @c.xota.xcsp.c1[capacitance]
let csn = @c.xota.xcsn.c1[capacitance]
if r1 <= 0 | csp <= 0 | csn <= 0
  echo "error: sense capacitor R1 or core not read"
  quit 1
end

* Crossings below are found by a search from the top of the sweep and a log-log interpolation,
* without meas, so that only the figures print; every result starts at a value that fails the
* checks. The sweep has 20 points a decade from 10 Hz, so index 20 is 100 Hz. Each loop must
* be negative feedback where its gain peaks (real part of T positive there).

* differential loop, voltage injection: +0.5 on outp, -0.5 on outn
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

* differential loop, current injection into the network side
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

* open-loop gain at 100 Hz: the pin ratio, whose network load is then a thousand times the
* OTA output resistance (the 1 Gohm paths do not enter a pin ratio)
let gain_db = -999
let a_ol_db = db(ac1.a_ol)
if abs(fr[20]/100 - 1) < 1e-6
  let gain_db = a_ol_db[20]
end

* loaded open-loop gain for the unity-gain frequency: T over the network's own feedback factor
* (the pin ratio holds only at low frequency, where the injection does not reach the OTA side)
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

* differential loop gain crossover and phase margin; the loop must be negative at 10 kHz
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
    break
  end
  let k = k - 1
end
let kpk = 0
let k = 1
while k < nf
  if t_dm_mag[k] > t_dm_mag[kpk]
    let kpk = k
  end
  let k = k + 1
end
let t_pk_re = real(t_dm[kpk])
if gain_db < -900 | ugf_mhz < 0 | fc_dm_mhz < 0 | pm_diff_deg < -900 | t_pk_re <= 0
  echo "error: differential loop not measured"
  quit 1
end
let tau_ns = 1e3/(2*pi*fc_dm_mhz)

* CMFB loop, voltage injection: 1 V in series with each R1 (as 1/R1 amperes across it)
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
* the current that returns through R1 is the current through the MIM core in series with it,
* taken across the core (a voltage difference across 55 mohm would lose the digits)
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

* the figures, gathered into the last plot
let gain_db = ac2.gain_db
let ugf_mhz = ac2.ugf_mhz
let pm_diff_deg = ac2.pm_diff_deg
let ota_supply_ua = op1.ota_supply_ua
let bias_supply_ua = op1.bias_supply_ua
let gm1_ms = op1.gm1_ms
let fc_dm_mhz = ac2.fc_dm_mhz
let tau_ns = ac2.tau_ns
print gain_db ugf_mhz pm_diff_deg pm_cm_deg ota_supply_ua
print bias_supply_ua gm1_ms fc_dm_mhz tau_ns fc_cm_mhz t_cm_peak_db
.endc
.end
