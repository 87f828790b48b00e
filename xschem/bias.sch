v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Range-scaled cascode bias} -600 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 200 0 1 {name=p0 lab=ibias}
C {iopin.sym} -400 150 0 1 {name=p1 lab=range}
C {iopin.sym} -600 300 0 1 {name=p2 lab=vcmi}
C {iopin.sym} -600 330 0 1 {name=p3 lab=vcmo}
C {iopin.sym} -600 360 0 1 {name=p4 lab=vbn}
C {iopin.sym} -600 390 0 1 {name=p5 lab=vbnc}
C {iopin.sym} -600 420 0 1 {name=p6 lab=vbpc}
C {iopin.sym} -600 450 0 1 {name=p7 lab=vbp}
C {iopin.sym} -600 480 0 1 {name=p8 lab=vcmfb_ref}
C {iopin.sym} -600 510 0 1 {name=p11 lab=ready}
C {iopin.sym} -600 540 0 1 {name=p9 lab=vdd}
C {iopin.sym} -600 570 0 1 {name=p10 lab=vss}

T {range decode} -420 40 0 0 0.3 0.3 {layer=4}
T {static inverter} -420 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 100 0 0 {name=MI1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MI2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 150 -320 150 {lab=range}
N -320 100 -320 200 {lab=range}
N -280 130 -280 170 {lab=rangeb}
N -280 150 -200 150 {lab=rangeb}
N -280 70 -280 50 {lab=vdd}
N -280 230 -280 250 {lab=vss}
C {lab_pin.sym} -200 150 0 1 {name=l1 lab=rangeb}
C {lab_pin.sym} -280 50 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -280 250 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -280 200 0 1 {name=l5 lab=vss}

T {diode bank for the 10 uA input} 40 560 0 0 0.3 0.3 {layer=4}
T {One unit, 1.5 um fingers as in the OTA tail.
The three switched units join at range 0 for a quarter of the density.} 40 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MD1 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 500 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 500 0 0 {name=MD3 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MD4 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 0 200 900 200 {lab=ibias}
N 120 470 120 200 {lab=ibias}
N 80 500 80 440 {lab=ibias}
N 80 440 120 440 {lab=ibias}
N 240 470 240 200 {lab=ibias}
N 340 470 340 200 {lab=ibias}
N 440 470 440 200 {lab=ibias}
N 200 500 200 440 {lab=gsw}
N 300 500 300 440 {lab=gsw}
N 400 500 400 440 {lab=gsw}
N 200 440 640 440 {lab=gsw}
N 120 530 120 900 {lab=vss}
N 240 530 240 900 {lab=vss}
N 340 530 340 900 {lab=vss}
N 440 530 440 900 {lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 500 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 440 500 0 1 {name=l9 lab=vss}

T {Joins the switched gates at range 0.} 560 300 0 0 0.2 0.2 {layer=8}
T {Grounds them at range 1.} 660 510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MS1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 520 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 290 540 200 {lab=ibias}
N 540 350 540 440 {lab=gsw}
N 640 490 640 440 {lab=gsw}
N 640 550 640 900 {lab=vss}
C {lab_pin.sym} 500 320 0 0 {name=l10 lab=rangeb}
C {lab_pin.sym} 600 520 0 0 {name=l11 lab=range}
C {lab_pin.sym} 540 320 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l14 lab=gsw}

T {tail bias filter} 860 140 0 0 0.3 0.3 {layer=4}
T {5 kohm and 0.5 pF, 2.6 ns
against the tail kick.} 1000 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RBN model=rppd spiceprefix=X w=0.5u l=10u b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=CBN model=cap_cmim spiceprefix=X w=18.3u l=18.3u m=1}
N 900 200 900 270 {lab=ibias}
N 900 330 900 400 {lab=vbn}
N 900 400 960 400 {lab=vbn}
N 960 400 960 410 {lab=vbn}
N 960 470 960 900 {lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l15 lab=vbn}

T {load bias} 1060 -60 0 0 0.3 0.3 {layer=4}
T {Unit 7 % wide for its 0.53 V drain.} 1150 430 0 0 0.2 0.2 {layer=8}
T {Shields MN1 from DIBL.} 1150 320 0 0 0.2 0.2 {layer=8}
T {Load unit, 10 uA at range 1.} 1150 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=6u l=1u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1200 60 2 0 {name=CBP model=cap_cmim spiceprefix=X w=18.3u l=18.3u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 320 0 0 {name=MN1C model=sg13_hv_nmos spiceprefix=X w=3.2u l=0.6u ng=2 m=1 as=1.088e-12 ad=6.08e-13 ps=7.76e-06 pd=3.96e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 420 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=3.2u l=0.6u ng=2 m=1 as=1.088e-12 ad=6.08e-13 ps=7.76e-06 pd=3.96e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 0 2520 0 {lab=vdd}
N 1120 70 1120 0 {lab=vdd}
N 1200 30 1200 0 {lab=vdd}
N 1120 130 1120 290 {lab=vbp}
N 1080 100 1080 150 {lab=vbp}
N 1080 150 1120 150 {lab=vbp}
N 1200 90 1200 180 {lab=vbp}
N 1200 180 1120 180 {lab=vbp}
N 1120 350 1120 390 {lab=nc1}
N 1120 370 1160 370 {lab=nc1}
N 1120 450 1120 900 {lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1200 180 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1160 370 0 1 {name=l18 lab=nc1}
C {lab_pin.sym} 1080 320 0 0 {name=l19 lab=vcmi}
C {lab_pin.sym} 1080 420 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1120 100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 320 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1120 420 0 1 {name=l23 lab=vss}

T {pmos cascode bias} 1320 -60 0 0 0.3 0.3 {layer=4}
T {73 kohm in series at range 0, shorted by MSP at range 1.
24 kohm with 15 uA puts pb 0.42 V below vdd at ss_hot, which splits the headroom
above a 2.15 V output evenly between XM7 and XM5.
MP5B is one XM5 finger at its density, MP5C half of one (5 uA into MBQ).
MN2 gives 10 uA at range 1 and 2.5 uA at range 0.} 1300 620 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=RP2 model=rppd spiceprefix=X w=0.5u l=35.05u b=3 m=1 body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 60 0 0 {name=MSP model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1400 180 0 0 {name=RP1 model=rppd spiceprefix=X w=0.5u l=23.28u b=1 m=1 body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 300 0 0 {name=MP5B model=sg13_hv_pmos spiceprefix=X w=4u l=0.6u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP5C model=sg13_hv_pmos spiceprefix=X w=2u l=0.6u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1300 300 2 0 {name=CBPC model=cap_cmim spiceprefix=X w=18.3u l=18.3u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 420 0 0 {name=MN2C model=sg13_hv_nmos spiceprefix=X w=3.2u l=0.6u ng=2 m=1 as=1.088e-12 ad=6.08e-13 ps=7.76e-06 pd=3.96e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 520 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=3.2u l=0.6u ng=2 m=1 as=1.088e-12 ad=6.08e-13 ps=7.76e-06 pd=3.96e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1400 30 1400 0 {lab=vdd}
N 1500 30 1500 0 {lab=vdd}
N 1300 270 1300 0 {lab=vdd}
N 1400 90 1400 120 {lab=mp}
N 1400 120 1500 120 {lab=mp}
N 1500 90 1500 120 {lab=mp}
N 1400 120 1400 150 {lab=mp}
N 1400 210 1400 240 {lab=pb}
N 1400 240 1620 240 {lab=pb}
N 1400 240 1400 270 {lab=pb}
N 1620 240 1620 270 {lab=pb}
N 1400 330 1400 390 {lab=vbpc}
N 1360 300 1360 360 {lab=vbpc}
N 1360 360 1400 360 {lab=vbpc}
N 1400 360 1580 360 {lab=vbpc}
N 1580 360 1580 300 {lab=vbpc}
N 1300 330 1300 380 {lab=vbpc}
N 1300 380 1400 380 {lab=vbpc}
N 1400 450 1400 490 {lab=nc2}
N 1400 470 1440 470 {lab=nc2}
N 1400 550 1400 900 {lab=vss}
C {lab_pin.sym} 1460 60 0 0 {name=l24 lab=rangeb}
C {lab_pin.sym} 1500 120 0 1 {name=l25 lab=mp}
C {lab_pin.sym} 1620 240 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 1300 380 0 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 1440 470 0 1 {name=l28 lab=nc2}
C {lab_pin.sym} 1360 420 0 0 {name=l29 lab=vcmi}
C {lab_pin.sym} 1360 520 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1500 60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1400 300 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 420 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1400 520 0 1 {name=l35 lab=vss}

T {MSU pulls vbnc to about vdd - 1 V until ready rises. At range 0
the bias alone charges the cascode gates (about 3 pF) at 1 mV/ns,
and the start-up at ss_hot had not settled 1.2 us after the ramp.} 1700 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 240 0 0 {name=MSU model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1900 270 1900 300 {lab=vbnc}
C {lab_pin.sym} 1900 210 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} 1860 240 0 0 {name=l902 lab=y2}
C {lab_pin.sym} 1900 240 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 1900 300 0 1 {name=l904 lab=vbnc}

T {nmos cascode bias, tracking the tail} 1660 140 0 0 0.3 0.3 {layer=4}
T {MBF is half an XM1 finger at its density, so tb follows the OTA tail.
MBQ is half an XM3 finger at a third of its W/L, so its extra overdrive
follows the vdsat of XM1. RD1 adds a fixed 0.11 V (5 uA, 22 kohm),
and RD2 in series at range 0 keeps that drop. Together they hold
the XM1 drain 0.23 to 0.27 V above the tail at every corner and range.
MBS sinks the MBF and MBQ currents, 10 uA at range 1.} 1880 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 420 0 1 {name=MBQ model=sg13_hv_nmos spiceprefix=X w=2.1u l=1.2u ng=1 m=1 as=7.14e-13 ad=7.14e-13 ps=4.88e-06 pd=4.88e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1620 500 0 0 {name=RD1 model=rppd spiceprefix=X w=0.5u l=20.9u b=1 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1620 590 0 0 {name=RD2 model=rppd spiceprefix=X w=0.5u l=31.5u b=3 m=1 body=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 590 0 1 {name=MSD model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 620 0 0 {name=MBF model=sg13_hv_nmos spiceprefix=X w=2.2u l=0.45u ng=1 m=1 as=7.48e-13 ad=7.48e-13 ps=5.08e-06 pd=5.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MBS model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CBNC model=cap_cmim spiceprefix=X w=18.3u l=18.3u m=1}
N 1620 330 1620 390 {lab=vbnc}
N 1660 420 1660 370 {lab=vbnc}
N 1660 370 1620 370 {lab=vbnc}
N 1620 350 1800 350 {lab=vbnc}
N 1800 350 1800 370 {lab=vbnc}
N 1800 430 1800 460 {lab=vss}
N 1620 450 1620 470 {lab=qs}
N 1620 530 1620 560 {lab=md}
N 1620 545 1700 545 {lab=md}
N 1700 545 1700 560 {lab=md}
N 1620 620 1620 650 {lab=tb}
N 1620 650 1800 650 {lab=tb}
N 1700 620 1700 650 {lab=tb}
N 1620 650 1620 670 {lab=tb}
N 1620 730 1620 750 {lab=vss}
C {lab_pin.sym} 1800 350 0 1 {name=l36 lab=vbnc}
C {lab_pin.sym} 1800 460 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 460 0 1 {name=l38 lab=qs}
C {lab_pin.sym} 1700 545 0 1 {name=l39 lab=md}
C {lab_pin.sym} 1800 650 0 1 {name=l40 lab=tb}
C {lab_pin.sym} 1740 590 0 1 {name=l41 lab=range}
C {lab_pin.sym} 1800 590 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1760 620 0 0 {name=l74 lab=vcmi}
C {lab_pin.sym} 1580 700 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1620 750 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1620 420 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1700 590 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1800 620 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l80 lab=vss}

T {replica half-circuit} 1940 -60 0 0 0.3 0.3 {layer=4}
T {One finger of each OTA device in its stack.
MR10 matches XM10 and sets vcmfb_ref.} 1900 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=MR7 model=sg13_hv_pmos spiceprefix=X w=6u l=1u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 220 0 0 {name=MR5 model=sg13_hv_pmos spiceprefix=X w=4u l=0.6u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 340 0 0 {name=MR3 model=sg13_hv_nmos spiceprefix=X w=12u l=1.2u ng=1 m=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 460 0 0 {name=MR1 model=sg13_hv_nmos spiceprefix=X w=4.4u l=0.45u ng=1 m=1 as=1.496e-12 ad=1.496e-12 ps=9.48e-06 pd=9.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MR9 model=sg13_hv_nmos spiceprefix=X w=1.5u l=0.6u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 600 0 1 {name=MR10 model=sg13_hv_nmos spiceprefix=X w=1.5u l=0.6u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2020 70 2020 0 {lab=vdd}
N 2020 130 2020 190 {lab=rb}
N 2020 160 2060 160 {lab=rb}
N 2020 250 2020 310 {lab=rx}
N 2020 370 2020 430 {lab=ra}
N 2020 400 2060 400 {lab=ra}
N 2020 490 2020 540 {lab=rt}
N 2020 540 2120 540 {lab=rt}
N 2020 540 2020 570 {lab=rt}
N 2120 540 2120 570 {lab=rt}
N 2020 630 2020 900 {lab=vss}
N 2120 630 2120 900 {lab=vss}
N 120 900 2120 900 {lab=vss}
N 2160 600 2180 600 {lab=vcmfb_ref}
C {lab_pin.sym} 120 900 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2060 160 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 2060 400 0 1 {name=l44 lab=ra}
C {lab_pin.sym} 2120 540 0 1 {name=l45 lab=rt}
C {lab_pin.sym} 2180 600 0 1 {name=l46 lab=vcmfb_ref}
C {lab_pin.sym} 1980 100 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1980 220 0 0 {name=l48 lab=vbpc}
C {lab_pin.sym} 1980 340 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1980 460 0 0 {name=l50 lab=vcmi}
C {lab_pin.sym} 1980 600 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 2020 100 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2020 220 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 340 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2020 460 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l57 lab=vss}

T {replica error amplifier} 2380 -60 0 0 0.3 0.3 {layer=4}
T {2.6 uA tail at range 1. Inputs of 6 uS and a 0.5 pF Miller
capacitor keep the loop near 2 MHz. RZ is about 1/gm of MR10.
CD (1 pF) takes the CMFB reset charge.} 2380 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=ME5 model=sg13_hv_pmos spiceprefix=X w=1.5u l=1u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 220 0 0 {name=ME1 model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 220 0 1 {name=ME2 model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 400 0 1 {name=ME3 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=ME4 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=CC model=cap_cmim spiceprefix=X w=18.3u l=18.3u m=1}
C {sg13g2_pr/rppd.sym} 2300 620 0 0 {name=RZ model=rppd spiceprefix=X w=0.5u l=31u b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 400 0 0 {name=CD model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
N 2520 70 2520 0 {lab=vdd}
N 2520 130 2520 160 {lab=et}
N 2420 160 2620 160 {lab=et}
N 2420 160 2420 190 {lab=et}
N 2620 160 2620 190 {lab=et}
N 2020 280 2300 280 {lab=rx}
N 2300 280 2300 220 {lab=rx}
N 2300 220 2380 220 {lab=rx}
N 2300 280 2300 490 {lab=rx}
N 2420 250 2420 370 {lab=ed}
N 2460 400 2580 400 {lab=ed}
N 2500 400 2500 330 {lab=ed}
N 2500 330 2420 330 {lab=ed}
N 2420 430 2420 460 {lab=vss}
N 2620 430 2620 460 {lab=vss}
N 2620 250 2620 370 {lab=vcmfb_ref}
N 2620 300 2700 300 {lab=vcmfb_ref}
N 2700 300 2700 680 {lab=vcmfb_ref}
N 2700 340 2760 340 {lab=vcmfb_ref}
N 2760 340 2760 370 {lab=vcmfb_ref}
N 2760 430 2760 460 {lab=vbn}
N 2300 550 2300 590 {lab=cz}
N 2300 570 2340 570 {lab=cz}
N 2300 650 2300 680 {lab=vcmfb_ref}
N 2300 680 2700 680 {lab=vcmfb_ref}
C {lab_pin.sym} 2480 100 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2620 160 0 1 {name=l59 lab=et}
C {lab_pin.sym} 2300 220 0 0 {name=l60 lab=rx}
C {lab_pin.sym} 2420 330 0 0 {name=l61 lab=ed}
C {lab_pin.sym} 2660 220 0 1 {name=l62 lab=vcmo}
C {lab_pin.sym} 2700 300 0 1 {name=l63 lab=vcmfb_ref}
C {lab_pin.sym} 2760 460 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 2340 570 0 1 {name=l65 lab=cz}
C {lab_pin.sym} 2420 460 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2620 460 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2420 220 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2620 220 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l72 lab=vss}

T {ready: supply above about 2.4 V and bias current present} 0 960 0 0 0.3 0.3 {layer=4}
T {Divider of about 1 Mohm, 3.3 uA at 3.3 V.
RVB puts the rise at 2.27 V at tt and 2.59 V at ss_cold
(1.88 V at ff_hot), 0.4 V clear of the 3.0 V supply at ss_cold.
MVH shorts RVH once ready is high, so ready falls about 0.9 V lower.} -320 1080 0 0 0.2 0.2 {layer=8}
T {MIC is four diode-bank units, so it can sink 40 uA at range 1
and 10 uA at range 0. RXU (1.5 Mohm) and MXU2 pull up about 2 uA
each, and MXU2 lets go once ready is high, so a RANGE edge leaves
MIC at least three times the current that x needs. RXU keeps its pull
at low supply, so ready falls on the way down as well. CXU holds x
at vdd while the supply ramps faster than the pull-ups.} 260 1380 0 0 0.2 0.2 {layer=8}
T {Each inverter is skewed toward not ready (thresholds low, high, low),
so that x must be pulled well down before ready rises. CXU, CY1 and CY2
hold x, y1 and y2 at their not-ready levels while the supply ramps.} 600 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 100 1060 0 0 {name=RVT model=rppd spiceprefix=X w=0.5u l=76.29u b=15 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 100 1160 0 0 {name=RVH model=rppd spiceprefix=X w=0.5u l=38.42u b=1 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 100 1260 0 0 {name=RVB model=rppd spiceprefix=X w=0.5u l=74.3u b=7 m=1 body=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1160 0 1 {name=MVH model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1210 0 0 {name=MV1 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1310 0 0 {name=MIC model=sg13_hv_nmos spiceprefix=X w=12u l=0.6u ng=8 m=1 as=2.73e-12 ad=2.28e-12 ps=1.864e-05 pd=1.504e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 420 1060 0 0 {name=RXU model=rppd spiceprefix=X w=0.5u l=90.5u b=31 m=1 body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1060 0 1 {name=MXU2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1100 0 0 {name=MX1P model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=MX1N model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1100 0 0 {name=MX2P model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MX2N model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1100 0 0 {name=MX3P model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1200 0 0 {name=MX3N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 100 1030 100 1010 {lab=vdd}
N 100 1090 100 1130 {lab=vh}
N 100 1110 180 1110 {lab=vh}
N 180 1110 180 1130 {lab=vh}
N 100 1190 100 1230 {lab=vs}
N 180 1190 180 1210 {lab=vs}
N 180 1210 100 1210 {lab=vs}
N 180 1210 380 1210 {lab=vs}
N 100 1290 100 1310 {lab=vss}
N 420 1240 420 1280 {lab=sx}
N 420 1340 420 1360 {lab=vss}
N 420 1030 420 1010 {lab=vdd}
N 420 1030 560 1030 {lab=vdd}
N 560 1090 560 1120 {lab=x}
N 480 1120 560 1120 {lab=x}
C {sg13g2_pr/cap_cmim.sym} 560 1060 0 0 {name=CXU model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
N 420 1090 420 1180 {lab=x}
N 420 1120 480 1120 {lab=x}
N 480 1090 480 1120 {lab=x}
N 420 1150 600 1150 {lab=x}
N 600 1100 600 1200 {lab=x}
N 640 1130 640 1170 {lab=y1}
N 640 1150 700 1150 {lab=y1}
N 700 1100 700 1200 {lab=y1}
N 740 1130 740 1170 {lab=y2}
N 740 1150 800 1150 {lab=y2}
N 800 1100 800 1200 {lab=y2}
N 840 1130 840 1170 {lab=ready}
N 840 1150 920 1150 {lab=ready}
C {lab_pin.sym} 100 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 100 1310 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 100 1110 0 0 {name=l83 lab=vh}
C {lab_pin.sym} 100 1210 0 0 {name=l84 lab=vs}
C {lab_pin.sym} 220 1160 0 1 {name=l85 lab=ready}
C {lab_pin.sym} 180 1160 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 380 1310 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 420 1360 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 420 1260 0 1 {name=l89 lab=sx}
C {lab_pin.sym} 420 1010 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 520 1060 0 1 {name=l92 lab=ready}
C {lab_pin.sym} 480 1120 0 1 {name=l93 lab=x}
C {lab_pin.sym} 920 1150 0 1 {name=l94 lab=ready}
C {lab_pin.sym} 670 1150 3 0 {name=l99 lab=y1}
C {lab_pin.sym} 770 1150 3 0 {name=l100 lab=y2}
C {lab_pin.sym} 420 1210 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 1310 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 480 1060 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 640 1070 0 1 {name=l640 lab=vdd}
C {lab_pin.sym} 640 1230 0 1 {name=l641 lab=vss}
C {lab_pin.sym} 640 1100 0 1 {name=l642 lab=vdd}
C {lab_pin.sym} 640 1200 0 1 {name=l643 lab=vss}
C {lab_pin.sym} 740 1070 0 1 {name=l740 lab=vdd}
C {lab_pin.sym} 740 1230 0 1 {name=l741 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l742 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l743 lab=vss}
C {lab_pin.sym} 840 1070 0 1 {name=l840 lab=vdd}
C {lab_pin.sym} 840 1230 0 1 {name=l841 lab=vss}
C {lab_pin.sym} 840 1100 0 1 {name=l842 lab=vdd}
C {lab_pin.sym} 840 1200 0 1 {name=l843 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 670 1190 0 0 {name=CY1 model=cap_cmim spiceprefix=X w=5.8u l=5.8u m=1}
C {sg13g2_pr/cap_cmim.sym} 770 1110 2 0 {name=CY2 model=cap_cmim spiceprefix=X w=5.8u l=5.8u m=1}
N 670 1150 670 1160 {lab=y1}
N 770 1150 770 1140 {lab=y2}
C {lab_pin.sym} 670 1220 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 770 1080 0 0 {name=l102 lab=vdd}
