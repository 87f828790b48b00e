v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Flip-around sampling switches} -300 -560 0 0 0.6 0.6 {}
C {iopin.sym} 80 20 0 1 {name=p0 lab=vinp}
C {iopin.sym} 80 820 0 1 {name=p1 lab=vinn}
C {iopin.sym} 720 -160 0 0 {name=p2 lab=sump}
C {iopin.sym} 720 640 0 0 {name=p3 lab=sumn}
C {iopin.sym} 330 -380 3 0 {name=p4 lab=csp}
C {iopin.sym} 330 420 3 0 {name=p5 lab=csn}
C {iopin.sym} 300 340 1 0 {name=p6 lab=cfp}
C {iopin.sym} 300 1140 1 0 {name=p7 lab=cfn}
C {iopin.sym} 520 220 0 0 {name=p8 lab=outp}
C {iopin.sym} 520 1020 0 0 {name=p9 lab=outn}
C {iopin.sym} -240 -440 0 1 {name=p10 lab=refp}
C {iopin.sym} -240 -410 0 1 {name=p11 lab=refn}
C {iopin.sym} -240 -380 0 1 {name=p12 lab=vcmo}
C {iopin.sym} -240 -350 0 1 {name=p13 lab=vcmi}
C {iopin.sym} -240 -300 0 1 {name=p14 lab=p1e}
C {iopin.sym} -240 -270 0 1 {name=p15 lab=p1d}
C {iopin.sym} -240 -240 0 1 {name=p16 lab=p1db}
C {iopin.sym} -240 -210 0 1 {name=p17 lab=p2d}
C {iopin.sym} -240 -180 0 1 {name=p18 lab=p2db}
C {iopin.sym} -240 -130 0 1 {name=p19 lab=enp}
C {iopin.sym} -240 -100 0 1 {name=p20 lab=enpb}
C {iopin.sym} -240 -70 0 1 {name=p21 lab=enz}
C {iopin.sym} -240 -40 0 1 {name=p22 lab=enzb}
C {iopin.sym} -240 -10 0 1 {name=p23 lab=enn}
C {iopin.sym} -240 20 0 1 {name=p24 lab=ennb}
C {iopin.sym} -240 70 0 1 {name=p25 lab=vdd}
C {iopin.sym} -240 100 0 1 {name=p26 lab=vss}

T {positive side} 80 -500 0 0 0.4 0.4 {layer=4}
T {input to Cs and Cf, sampled on p1d} 80 -60 0 0 0.25 0.25 {layer=4}
T {Input TG at most 300 ohm over 1.15 to 2.15 V at ss_hot and 3.0 V.
The pmos carries the upper half of the range alone, so it is 44 um.
The Cf switch equals the Cs switch, so both plates see one tau.} -140 140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 1 0 {name=MINSP model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 3 0 {name=MIPSP model=sg13_hv_pmos spiceprefix=X w=44u l=0.4u ng=4 m=1 as=1.166e-11 ad=8.36e-12 ps=6.812e-05 pd=4.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 1 0 {name=MINFP model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 3 0 {name=MIPFP model=sg13_hv_pmos spiceprefix=X w=44u l=0.4u ng=4 m=1 as=1.166e-11 ad=8.36e-12 ps=6.812e-05 pd=4.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 80 20 170 20 {lab=vinp}
N 170 20 170 60 {lab=vinp}
N 170 60 170 220 {lab=vinp}
N 170 220 170 260 {lab=vinp}
N 230 20 230 60 {lab=csp}
N 230 20 330 20 {lab=csp}
N 230 220 230 260 {lab=cfp}
N 230 220 370 220 {lab=cfp}
N 300 220 300 340 {lab=cfp}
N 200 -20 200 -40 {lab=p1d}
N 200 100 200 120 {lab=p1db}
N 200 180 200 160 {lab=p1d}
N 200 300 200 320 {lab=p1db}
C {lab_pin.sym} 200 -40 1 0 {name=l1 lab=p1d}
C {lab_pin.sym} 200 120 3 0 {name=l2 lab=p1db}
C {lab_pin.sym} 200 160 1 0 {name=l3 lab=p1d}
C {lab_pin.sym} 200 320 3 0 {name=l4 lab=p1db}
C {lab_pin.sym} 200 20 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 60 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 200 220 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 260 1 0 {name=l8 lab=vdd}

T {top plate to vcmi, opens first on p1e} 560 -260 0 0 0.25 0.25 {layer=4}
T {Carries both caps at vcmi = 1.40 V,
where the body effect is large.} 690 -110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MTOPP model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 660 -130 660 -160 {lab=sump}
N 660 -160 720 -160 {lab=sump}
N 660 -70 660 -50 {lab=vcmi}
N 620 -100 600 -100 {lab=p1e}
C {lab_pin.sym} 660 -50 0 0 {name=l9 lab=vcmi}
C {lab_pin.sym} 600 -100 0 0 {name=l10 lab=p1e}
C {lab_pin.sym} 660 -100 0 1 {name=l11 lab=vss}

T {Cf flipped to the output on p2d} 340 120 0 0 0.25 0.25 {layer=4}
T {Inside the amplify loop, kept near 350 ohm
so its pole stays above 1 GHz. pmos twice the nmos.} 450 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 1 0 {name=MOPP model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 280 3 0 {name=MONP model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 370 220 370 260 {lab=cfp}
N 430 220 430 260 {lab=outp}
N 430 220 520 220 {lab=outp}
N 400 180 400 160 {lab=p2db}
N 400 300 400 320 {lab=p2d}
C {lab_pin.sym} 400 160 1 0 {name=l12 lab=p2db}
C {lab_pin.sym} 400 320 3 0 {name=l13 lab=p2d}
C {lab_pin.sym} 400 220 3 0 {name=l14 lab=vdd}
C {lab_pin.sym} 400 260 1 0 {name=l15 lab=vss}

T {Cs to the references on p2d and D} 340 -480 0 0 0.25 0.25 {layer=4}
T {refp at 2.15 V leaves an nmos off, so a pmos alone.} 500 -330 0 0 0.2 0.2 {layer=8}
T {vcmo at mid-rail needs both halves.} 500 -210 0 0 0.2 0.2 {layer=8}
T {refn at 1.15 V leaves a pmos weak, so an nmos alone.} 500 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 1 0 {name=MRPP model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 3 0 {name=MRZPN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 1 0 {name=MRZPP model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 3 0 {name=MRNP model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 330 -380 330 20 {lab=csp}
N 330 -280 370 -280 {lab=csp}
N 330 -180 370 -180 {lab=csp}
N 330 -40 370 -40 {lab=csp}
N 370 -180 370 -140 {lab=csp}
N 430 -180 430 -140 {lab=vcmo}
N 430 -280 480 -280 {lab=refp}
N 430 -180 480 -180 {lab=vcmo}
N 430 -40 480 -40 {lab=refn}
N 400 -320 400 -340 {lab=enpb}
N 400 -220 400 -240 {lab=enzb}
N 400 -100 400 -80 {lab=enz}
N 400 0 400 20 {lab=enn}
C {lab_pin.sym} 480 -280 0 1 {name=l16 lab=refp}
C {lab_pin.sym} 480 -180 0 1 {name=l17 lab=vcmo}
C {lab_pin.sym} 480 -40 0 1 {name=l18 lab=refn}
C {lab_pin.sym} 400 -340 1 0 {name=l19 lab=enpb}
C {lab_pin.sym} 400 -240 1 0 {name=l20 lab=enzb}
C {lab_pin.sym} 400 -80 3 0 {name=l21 lab=enz}
C {lab_pin.sym} 400 20 3 0 {name=l22 lab=enn}
C {lab_pin.sym} 400 -280 3 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 -180 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} 400 -140 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 400 -40 1 0 {name=l26 lab=vss}

T {negative side, a mirror of the positive side} 80 340 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 1 0 {name=MINSN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 3 0 {name=MIPSN model=sg13_hv_pmos spiceprefix=X w=44u l=0.4u ng=4 m=1 as=1.166e-11 ad=8.36e-12 ps=6.812e-05 pd=4.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 1 0 {name=MINFN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 3 0 {name=MIPFN model=sg13_hv_pmos spiceprefix=X w=44u l=0.4u ng=4 m=1 as=1.166e-11 ad=8.36e-12 ps=6.812e-05 pd=4.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 80 820 170 820 {lab=vinn}
N 170 820 170 860 {lab=vinn}
N 170 860 170 1020 {lab=vinn}
N 170 1020 170 1060 {lab=vinn}
N 230 820 230 860 {lab=csn}
N 230 820 330 820 {lab=csn}
N 230 1020 230 1060 {lab=cfn}
N 230 1020 370 1020 {lab=cfn}
N 300 1020 300 1140 {lab=cfn}
N 200 780 200 760 {lab=p1d}
N 200 900 200 920 {lab=p1db}
N 200 980 200 960 {lab=p1d}
N 200 1100 200 1120 {lab=p1db}
C {lab_pin.sym} 200 760 1 0 {name=l31 lab=p1d}
C {lab_pin.sym} 200 920 3 0 {name=l32 lab=p1db}
C {lab_pin.sym} 200 960 1 0 {name=l33 lab=p1d}
C {lab_pin.sym} 200 1120 3 0 {name=l34 lab=p1db}
C {lab_pin.sym} 200 820 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 200 860 1 0 {name=l36 lab=vdd}
C {lab_pin.sym} 200 1020 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 200 1060 1 0 {name=l38 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 640 700 0 0 {name=MTOPN model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 660 670 660 640 {lab=sumn}
N 660 640 720 640 {lab=sumn}
N 660 730 660 750 {lab=vcmi}
N 620 700 600 700 {lab=p1e}
C {lab_pin.sym} 660 750 0 0 {name=l39 lab=vcmi}
C {lab_pin.sym} 600 700 0 0 {name=l40 lab=p1e}
C {lab_pin.sym} 660 700 0 1 {name=l41 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 1080 3 0 {name=MONN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 1 0 {name=MOPN model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 370 1020 370 1060 {lab=cfn}
N 430 1020 430 1060 {lab=outn}
N 430 1020 520 1020 {lab=outn}
N 400 980 400 960 {lab=p2db}
N 400 1100 400 1120 {lab=p2d}
C {lab_pin.sym} 400 960 1 0 {name=l42 lab=p2db}
C {lab_pin.sym} 400 1120 3 0 {name=l43 lab=p2d}
C {lab_pin.sym} 400 1020 3 0 {name=l44 lab=vdd}
C {lab_pin.sym} 400 1060 1 0 {name=l45 lab=vss}

T {D = +1 takes this plate to refn (nmos), D = -1 to refp (pmos).} 500 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 3 0 {name=MRPN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 3 0 {name=MRZNN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 1 0 {name=MRZNP model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 1 0 {name=MRNN model=sg13_hv_pmos spiceprefix=X w=32u l=0.4u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 330 420 330 820 {lab=csn}
N 330 520 370 520 {lab=csn}
N 330 620 370 620 {lab=csn}
N 330 760 370 760 {lab=csn}
N 370 620 370 660 {lab=csn}
N 430 620 430 660 {lab=vcmo}
N 430 520 480 520 {lab=refp}
N 430 620 480 620 {lab=vcmo}
N 430 760 480 760 {lab=refn}
N 400 480 400 460 {lab=ennb}
N 400 580 400 560 {lab=enzb}
N 400 700 400 720 {lab=enz}
N 400 800 400 820 {lab=enp}
C {lab_pin.sym} 480 520 0 1 {name=l46 lab=refp}
C {lab_pin.sym} 480 620 0 1 {name=l47 lab=vcmo}
C {lab_pin.sym} 480 760 0 1 {name=l48 lab=refn}
C {lab_pin.sym} 400 460 1 0 {name=l49 lab=ennb}
C {lab_pin.sym} 400 560 1 0 {name=l50 lab=enzb}
C {lab_pin.sym} 400 720 3 0 {name=l51 lab=enz}
C {lab_pin.sym} 400 820 3 0 {name=l52 lab=enp}
C {lab_pin.sym} 400 520 3 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 620 3 0 {name=l54 lab=vdd}
C {lab_pin.sym} 400 660 1 0 {name=l55 lab=vss}
C {lab_pin.sym} 400 760 1 0 {name=l56 lab=vss}
