v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder} -200 -440 0 0 0.6 0.6 {}
T {eight equal rppd units from refn to refp, th5 and th3 at 5/8 and 3/8} -200 -390 0 0 0.25 0.25 {layer=4}
N 0 -340 0 -310 {lab=refp}
N 0 -250 0 -230 {lab=t7}
N 0 -170 0 -150 {lab=t6}
N 0 -90 0 -80 {lab=th5}
N 0 -80 0 -70 {lab=th5}
N 0 -10 0 10 {lab=t4}
N 0 70 0 80 {lab=th3}
N 0 80 0 90 {lab=th3}
N 0 150 0 170 {lab=t2}
N 0 230 0 250 {lab=t1}
N 0 310 0 340 {lab=refn}
N 0 -80 200 -80 {lab=th5}
N 200 -80 320 -80 {lab=th5}
N 320 -80 440 -80 {lab=th5}
N 200 -80 200 -30 {lab=th5}
N 0 80 200 80 {lab=th3}
N 200 80 320 80 {lab=th3}
N 320 80 440 80 {lab=th3}
N 200 30 200 80 {lab=th3}
C {iopin.sym} 0 -340 3 0 {name=p0 lab=refp}
C {iopin.sym} 0 340 1 0 {name=p1 lab=refn}
C {iopin.sym} 440 -80 0 0 {name=p2 lab=th5}
C {iopin.sym} 440 80 0 0 {name=p3 lab=th3}
C {iopin.sym} 440 240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R8 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R7 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R6 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R5 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R4 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R3 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=28u b=0 m=1 body=vss}
T {7.3 kohm a unit, total >= 50 kohm at bcs} -240 285 0 0 0.2 0.2 {layer=8}
T {equal units, so each tap is a ratio} -240 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim spiceprefix=X w=25u l=25u m=1}
T {differential kickback} 215 10 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 320 -50 0 0 {name=C1 model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 320 -20 0 0 {name=l1 lab=vss}
T {common kickback} 335 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 320 110 0 0 {name=C2 model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 320 140 0 0 {name=l2 lab=vss}
T {common kickback} 335 115 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3b model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=th5}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=th3}
C {sg13g2_pr/cap_cmim.sym} 440 -50 0 0 {name=C1b model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 440 -20 0 0 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 110 0 0 {name=C2b model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 440 140 0 0 {name=l6 lab=vss}
T {second units of C1 to C3: 1.9 pF a tap halves the dip that the kick leaves at the decision} 215 260 0 0 0.2 0.2 {layer=8}
