* Oropipe first stage

.subckt oropipe vinp vinn voutp voutn refp refn vcmo vcmi ibias range p1 p2 d1 d0 vdd vddd vss

* bias and amplifier
xbias ibias range vcmi vcmo vbn vbnc vbpc vbp vcmfb_ref ready vdd vss bias
* The positive summing node goes to the inverting input, so Cf closes a negative loop.
xota sumn sump voutp voutn vcmo vcmfb_ref cmfb cmfb p1 p1r p1rb vbn vbnc vbpc vbp vdd vss ota

* flip-around network
xsampler vinp vinn sump sumn csp csn cfp cfn voutp voutn refp refn vcmo vcmi
+ p1e p1d p1db p2d p2db enp enpb enz enzb enn ennb vdd vss sampler
xcaps sump sumn csp csn cfp cfn vss caparray

* sub-ADC
xladder refp refn th5 th3 vss ladder
xcomphi vinp vinn th5 th3 cclk p1e qhi donehi vdd vss comparator
xcomplo vinn vinp th5 th3 cclk p1e qlo donelo vdd vss comparator

* phases and reference drivers
xdecode p1 p2 qhi qlo ready donehi donelo p1e p1d p1db p2e p2d p2db p1r p1rb cclk
+ enp enpb enz enzb enn ennb d1 d0 vdd vddd vss decode

* estimated wire loads
* Routes are taken at 0.1 fF/um over the floor plan of a 250 um by 200 um stage. The outputs
* run about 500 um to the next stage, the switch drives about 300 um. The summing nodes and the
* Cs and Cf plates have no estimate, because the extracted OTA and array carry their wiring out
* to the block edges (about 44 fF on each summing node and 19 fF on each plate), more than the
* 10 and 15 fF once estimated for the short joins beside the array. Every load below is on a
* route outside the drawn cores, so it stays.
cwoutp voutp vss 50f
cwoutn voutn vss 50f
cwinp vinp vss 40f
cwinn vinn vss 40f
cwp1e p1e vss 30f
cwp1d p1d vss 30f
cwp1db p1db vss 30f
cwp2d p2d vss 30f
cwp2db p2db vss 30f
cwenp enp vss 20f
cwenpb enpb vss 20f
cwenz enz vss 20f
cwenzb enzb vss 20f
cwenn enn vss 20f
cwennb ennb vss 20f
cwth5 th5 vss 20f
cwth3 th3 vss 20f

.ends oropipe
