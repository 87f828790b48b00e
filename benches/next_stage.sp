* Next-stage load
* Half-size copy of the sampler and capacitors with full comparators, a ladder and the phase
* buffers, clocked from p2 as the next stage will be. The next stage's amplifier is left out,
* so its flip node is held at vcmo through the feedback switch, as its reset would hold it.

.subckt next_stage vinp vinn refp refn vcmo vcmi p1 p2 vdd vddd vss

* phase buffers, fed swapped, with ready held high through 10 kohm
rready vdd ready 10k
xdecode p2 p1 qhi qlo ready donehi donelo p1e p1d p1db p2e p2d p2db p1r p1rb cclk
+ enp enpb enz enzb enn ennb d1 d0 vdd vddd vss decode
cd1 d1 vss 20f
cd0 d0 vss 20f

* comparators and ladder
xladder refp refn th5 th3 vss ladder
xcomphi vinp vinn th5 th3 cclk p1e qhi donehi vdd vss comparator
xcomplo vinn vinp th5 th3 cclk p1e qlo donelo vdd vss comparator

* half-size input switches
xminsp csp p1d vinp vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmipsp csp p1db vinp vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xminfp cfp p1d vinp vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmipfp cfp p1db vinp vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xminsn csn p1d vinn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmipsn csn p1db vinn vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xminfn cfn p1d vinn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmipfn cfn p1db vinn vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* half-size top-plate switches
xmtopp sump p1e vcmi vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtopn sumn p1e vcmi vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* half-size flip switches to the held flip node
xmonp cfp p2d vcmo vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmopp cfp p2db vcmo vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmonn cfn p2d vcmo vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmopn cfn p2db vcmo vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* half-size reference switches
xmrpp csp enpb refp vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrzpn csp enz vcmo vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrzpp csp enzb vcmo vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrnp csp enn refn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrpn csn enp refn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrznn csn enz vcmo vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrznp csn enzb vcmo vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrnn csn ennb refp vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* half-size capacitors, 2 units of 125 fF each
xcsp1 sump csp cap_cmim w=9.1u l=9.1u
xcsp2 sump csp cap_cmim w=9.1u l=9.1u
xcfp1 sump cfp cap_cmim w=9.1u l=9.1u
xcfp2 sump cfp cap_cmim w=9.1u l=9.1u
xcsn1 sumn csn cap_cmim w=9.1u l=9.1u
xcsn2 sumn csn cap_cmim w=9.1u l=9.1u
xcfn1 sumn cfn cap_cmim w=9.1u l=9.1u
xcfn2 sumn cfn cap_cmim w=9.1u l=9.1u

.ends next_stage
