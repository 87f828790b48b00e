v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Sampling and feedback capacitors} 0 -260 0 0 0.6 0.6 {}
T {Every unit is 125 fF (cap_cmim 9.1 x 9.1 um). Four units make Cs = Cf = 0.5 pF a side, which keeps 2kT/(Cs+Cf) at 99 uV.
Cs and Cf use one unit so that their ratio tracks in the 4x4 common centroid with its ring of dummies.} 0 -200 0 0 0.3 0.3 {layer=8}
C {iopin.sym} 820 -80 0 0 {name=p0 lab=sump}
C {iopin.sym} 820 320 0 0 {name=p1 lab=sumn}
C {iopin.sym} 20 80 0 1 {name=p2 lab=csp}
C {iopin.sym} 20 480 0 1 {name=p3 lab=csn}
C {iopin.sym} 20 120 0 1 {name=p4 lab=cfp}
C {iopin.sym} 20 520 0 1 {name=p5 lab=cfn}
C {iopin.sym} 20 600 0 1 {name=p6 lab=vss}
T {Cs, positive side} 100 -130 0 0 0.4 0.4 {layer=4}
T {Cf, positive side} 460 -130 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CSP1 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=CSP2 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CSP3 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=CSP4 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CFP1 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=CFP2 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CFP3 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CFP4 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
N 100 -80 820 -80 {lab=sump}
N 100 -80 100 -30 {lab=sump}
N 180 -80 180 -30 {lab=sump}
N 260 -80 260 -30 {lab=sump}
N 340 -80 340 -30 {lab=sump}
N 460 -80 460 -30 {lab=sump}
N 540 -80 540 -30 {lab=sump}
N 620 -80 620 -30 {lab=sump}
N 700 -80 700 -30 {lab=sump}
N 20 80 340 80 {lab=csp}
N 100 30 100 80 {lab=csp}
N 180 30 180 80 {lab=csp}
N 260 30 260 80 {lab=csp}
N 340 30 340 80 {lab=csp}
N 20 120 700 120 {lab=cfp}
N 460 30 460 120 {lab=cfp}
N 540 30 540 120 {lab=cfp}
N 620 30 620 120 {lab=cfp}
N 700 30 700 120 {lab=cfp}
T {Cs, negative side} 100 270 0 0 0.4 0.4 {layer=4}
T {Cf, negative side} 460 270 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CSN1 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 180 400 0 0 {name=CSN2 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CSN3 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 340 400 0 0 {name=CSN4 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=CFN1 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 540 400 0 0 {name=CFN2 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=CFN3 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CFN4 model=cap_cmim spiceprefix=X w=9.1u l=9.1u m=1}
N 100 320 820 320 {lab=sumn}
N 100 320 100 370 {lab=sumn}
N 180 320 180 370 {lab=sumn}
N 260 320 260 370 {lab=sumn}
N 340 320 340 370 {lab=sumn}
N 460 320 460 370 {lab=sumn}
N 540 320 540 370 {lab=sumn}
N 620 320 620 370 {lab=sumn}
N 700 320 700 370 {lab=sumn}
N 20 480 340 480 {lab=csn}
N 100 430 100 480 {lab=csn}
N 180 430 180 480 {lab=csn}
N 260 430 260 480 {lab=csn}
N 340 430 340 480 {lab=csn}
N 20 520 700 520 {lab=cfn}
N 460 430 460 520 {lab=cfn}
N 540 430 540 520 {lab=cfn}
N 620 430 620 520 {lab=cfn}
N 700 430 700 520 {lab=cfn}
