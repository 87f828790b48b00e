OTA open-loop gain over the output swing

.param rangev={fs_msps > 20 ? vdd : 0}

* supplies and bias current
vvdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 10u

* common modes through 10 ohm, 100 pF board decoupling
vvcmo vcmo_src 0 1.65
rvcmo vcmo_src vcmo 10
cvcmo vcmo 0 100p
vvcmi vcmi_src 0 1.40
rvcmi vcmi_src vcmi 10
cvcmi vcmi 0 100p

* static levels of the amplify phase, reset open
vrange range_src 0 {rangev}
rrange range_src range 50
vhigh high 0 {vdd}
vlow low 0 0

* The bias block is not drawn, so its schematic netlist is read here and only the OTA is extracted.
.include $ROOT/build/xschem/bias.spice
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd 0 bias
xota inp inn outp outn vcmo vcmfb_ref cmfb cmfb low low high vbn vbnc vbpc vbp vdd 0 ota

* differential input swept about vcmi
vsweep sweep 0 dc 0
einp inp vcmi sweep 0 0.5
einn inn vcmi sweep 0 -0.5

* The CMFB node's DC path ends on vcmfb_ref plus the output CM error, which is what its sense
* capacitors hold after a p1 reset.
ecmdc cmdc 0 vol='v(vcmfb_ref) + (v(outp) + v(outn))/2 - v(vcmo)'
rdcc cmfb cmdc 1g noisy=0

.nodeset v(outp)=1.65 v(outn)=1.65 v(cmfb)=0.75 v(xota.tail)=0.5 v(vcmfb_ref)=0.75
.nodeset v(vbn)=0.75 v(vbnc)=1.95 v(vbp)={vdd-1.0} v(vbpc)={vdd-1.3}

.control
set num_threads=1

* transfer curve, 4 uV steps
dc vsweep -2m 2m 4u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
let n = length(vout)
wrdata ota_gain_curve.txt vout slope

* slope where the output crosses 0 and +-1 V, each starting at a value that fails
let gain_0 = 0
let gain_pos = 0
let gain_neg = 0
let k = 1
while k < n
  let km = k - 1
  let a = vout[km]
  let b = vout[k]
  let x = 0
  if b > a
    let x = (0 - a)/(b - a)
    if a <= 0 & b > 0
      let gain_0 = slope[km] + x*(slope[k] - slope[km])
    end
    let x = (1 - a)/(b - a)
    if a <= 1 & b > 1
      let gain_pos = slope[km] + x*(slope[k] - slope[km])
    end
    let x = (-1 - a)/(b - a)
    if a <= -1 & b > -1
      let gain_neg = slope[km] + x*(slope[k] - slope[km])
    end
  end
  let k = k + 1
end
if gain_0 <= 0 | gain_pos <= 0 | gain_neg <= 0
  echo "error: the output did not cross 0 and +-1 V in the sweep"
  quit 1
end

* print the figures
let gain_0_db = db(gain_0)
let gain_pos_db = db(gain_pos)
let gain_neg_db = db(gain_neg)
let gain_db = gain_0_db
if gain_pos_db < gain_db
  let gain_db = gain_pos_db
end
if gain_neg_db < gain_db
  let gain_db = gain_neg_db
end
print gain_0_db gain_pos_db gain_neg_db
print gain_db
.endc
.end
