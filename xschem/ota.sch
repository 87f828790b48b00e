v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Telescopic OTA with SC-CMFB} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 700 0 1 {name=p0 lab=inp}
C {iopin.sym} 0 960 0 1 {name=p1 lab=inn}
C {iopin.sym} 1900 320 0 0 {name=p2 lab=outp}
C {iopin.sym} 660 320 0 0 {name=p3 lab=outn}
C {iopin.sym} -200 0 0 1 {name=p4 lab=vcmo}
C {iopin.sym} -200 30 0 1 {name=p5 lab=vcmfb_ref}
C {iopin.sym} 2100 140 0 1 {name=p15 lab=cmfb}
C {iopin.sym} 1240 800 0 0 {name=p16 lab=cmg}
C {iopin.sym} -200 60 0 1 {name=p14 lab=p1}
C {iopin.sym} -200 90 0 1 {name=p6 lab=p1r}
C {iopin.sym} -200 120 0 1 {name=p7 lab=p1rb}
C {iopin.sym} -200 150 0 1 {name=p8 lab=vbn}
C {iopin.sym} -200 180 0 1 {name=p9 lab=vbnc}
C {iopin.sym} -200 210 0 1 {name=p10 lab=vbpc}
C {iopin.sym} -200 240 0 1 {name=p11 lab=vbp}
C {iopin.sym} -200 270 0 1 {name=p12 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p13 lab=vss}

T {pmos loads} 300 60 0 0 0.3 0.3 {layer=4}
T {20 bias units, 200 uA at range 1.} 600 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=M7 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=20 m=1 as=2.46e-11 ad=2.28e-11 ps=0.0001402 pd=0.0001276 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 1 {name=M8 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=20 m=1 as=2.46e-11 ad=2.28e-11 ps=0.0001402 pd=0.0001276 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 400 30 1900 30 {lab=vdd}
N 560 70 560 30 {lab=vdd}
N 1760 70 1760 30 {lab=vdd}
N 520 100 480 100 {lab=vbp}
N 1800 100 1840 100 {lab=vbp}
C {lab_pin.sym} 400 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 1840 100 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 560 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1760 100 0 0 {name=l5 lab=vdd}

T {pmos cascodes} 300 210 0 0 0.3 0.3 {layer=4}
T {Short L for a small drain capacitance. With XM7 it shares the
headroom above a 2.15 V output, about 150 mV margin each at ss_hot.} 600 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 250 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=80u l=0.6u ng=20 m=1 as=1.64e-11 ad=1.52e-11 ps=9.62e-05 pd=8.76e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 250 0 1 {name=M6 model=sg13_hv_pmos spiceprefix=X w=80u l=0.6u ng=20 m=1 as=1.64e-11 ad=1.52e-11 ps=9.62e-05 pd=8.76e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 560 130 560 220 {lab=bn}
N 1760 130 1760 220 {lab=bp}
N 520 250 480 250 {lab=vbpc}
N 1800 250 1840 250 {lab=vbpc}
N 560 180 600 180 {lab=bn}
N 1760 180 1720 180 {lab=bp}
C {lab_pin.sym} 600 180 0 1 {name=l64 lab=bn}
C {lab_pin.sym} 1720 180 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 480 250 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 1840 250 0 1 {name=l7 lab=vbpc}
C {lab_pin.sym} 560 250 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1760 250 0 0 {name=l9 lab=vdd}

T {outputs} 700 290 0 0 0.3 0.3 {layer=4}
N 560 280 560 370 {lab=outn}
N 1760 280 1760 370 {lab=outp}
N 560 320 660 320 {lab=outn}
N 1760 320 1900 320 {lab=outp}

T {nmos cascodes} 300 360 0 0 0.3 0.3 {layer=4}
T {W/L = 200 keeps vdsat near 0.19 V, so the cascode stays saturated
with the output at 1.15 V at ff_hot. L = 1.2 um for gain.} 600 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 400 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=240u l=1.2u ng=20 m=1 as=4.92e-11 ad=4.56e-11 ps=0.0002722 pd=0.0002476 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 400 0 1 {name=M4 model=sg13_hv_nmos spiceprefix=X w=240u l=1.2u ng=20 m=1 as=4.92e-11 ad=4.56e-11 ps=0.0002722 pd=0.0002476 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 560 430 560 540 {lab=an}
N 1760 430 1760 540 {lab=ap}
N 520 400 480 400 {lab=vbnc}
N 1800 400 1840 400 {lab=vbnc}
C {lab_pin.sym} 480 400 0 0 {name=l10 lab=vbnc}
C {lab_pin.sym} 1840 400 0 1 {name=l11 lab=vbnc}
C {lab_pin.sym} 560 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1760 400 0 0 {name=l13 lab=vss}

T {input pair, inp drives outn} 20 500 0 0 0.3 0.3 {layer=4}
T {Ten 8.8/0.45 units of two fingers make each 88 um input device, 2.3 mS at ss_hot from 200 uA.
Lmin for the most gm per gate capacitance. The units are separate instances because the kit
draws its 3 nm length shift once per instance and the layout places them in a common centroid.} 20 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M1_1 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M1_2 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M1_3 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M1_4 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=M1_5 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M1_6 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=M1_7 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M1_8 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M1_9 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M1_10 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 120 540 1020 540 {lab=an}
N 120 570 120 540 {lab=an}
N 220 570 220 540 {lab=an}
N 320 570 320 540 {lab=an}
N 420 570 420 540 {lab=an}
N 520 570 520 540 {lab=an}
N 620 570 620 540 {lab=an}
N 720 570 720 540 {lab=an}
N 820 570 820 540 {lab=an}
N 920 570 920 540 {lab=an}
N 1020 570 1020 540 {lab=an}
N 120 630 120 660 {lab=tail}
N 220 630 220 660 {lab=tail}
N 320 630 320 660 {lab=tail}
N 420 630 420 660 {lab=tail}
N 520 630 520 660 {lab=tail}
N 620 630 620 660 {lab=tail}
N 720 630 720 660 {lab=tail}
N 820 630 820 660 {lab=tail}
N 920 630 920 660 {lab=tail}
N 1020 630 1020 660 {lab=tail}
N 0 700 980 700 {lab=inp}
N 80 600 80 700 {lab=inp}
N 180 600 180 700 {lab=inp}
N 280 600 280 700 {lab=inp}
N 380 600 380 700 {lab=inp}
N 480 600 480 700 {lab=inp}
N 580 600 580 700 {lab=inp}
N 680 600 680 700 {lab=inp}
N 780 600 780 700 {lab=inp}
N 880 600 880 700 {lab=inp}
N 980 600 980 700 {lab=inp}
C {lab_pin.sym} 1020 540 0 1 {name=l66 lab=an}
C {lab_pin.sym} 120 660 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 120 600 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l30 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M2_1 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=M2_2 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M2_3 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M2_4 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=M2_5 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=M2_6 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=M2_7 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M2_8 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=M2_9 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=M2_10 model=sg13_hv_nmos spiceprefix=X w=8.8u l=0.45u ng=2 m=1 as=2.992e-12 ad=1.672e-12 ps=1.896e-05 pd=9.56e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 540 2220 540 {lab=ap}
N 1320 570 1320 540 {lab=ap}
N 1420 570 1420 540 {lab=ap}
N 1520 570 1520 540 {lab=ap}
N 1620 570 1620 540 {lab=ap}
N 1720 570 1720 540 {lab=ap}
N 1820 570 1820 540 {lab=ap}
N 1920 570 1920 540 {lab=ap}
N 2020 570 2020 540 {lab=ap}
N 2120 570 2120 540 {lab=ap}
N 2220 570 2220 540 {lab=ap}
N 1320 630 1320 660 {lab=tail}
N 1420 630 1420 660 {lab=tail}
N 1520 630 1520 660 {lab=tail}
N 1620 630 1620 660 {lab=tail}
N 1720 630 1720 660 {lab=tail}
N 1820 630 1820 660 {lab=tail}
N 1920 630 1920 660 {lab=tail}
N 2020 630 2020 660 {lab=tail}
N 2120 630 2120 660 {lab=tail}
N 2220 630 2220 660 {lab=tail}
N 120 660 2220 660 {lab=tail}
N 0 960 1280 960 {lab=inn}
N 1280 960 1280 700 {lab=inn}
N 1280 700 2180 700 {lab=inn}
N 1280 600 1280 700 {lab=inn}
N 1380 600 1380 700 {lab=inn}
N 1480 600 1480 700 {lab=inn}
N 1580 600 1580 700 {lab=inn}
N 1680 600 1680 700 {lab=inn}
N 1780 600 1780 700 {lab=inn}
N 1880 600 1880 700 {lab=inn}
N 1980 600 1980 700 {lab=inn}
N 2080 600 2080 700 {lab=inn}
N 2180 600 2180 700 {lab=inn}
C {lab_pin.sym} 2220 540 0 1 {name=l68 lab=ap}
C {lab_pin.sym} 1320 600 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1920 600 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l40 lab=vss}

T {split tail} 1000 860 0 0 0.3 0.3 {layer=4}
T {Fixed half, 20 diode units, 200 uA.} 700 780 0 0 0.2 0.2 {layer=8}
T {CMFB half, matches the bias replica.} 1300 780 0 0 0.2 0.2 {layer=8}
T {Its gates (cmg) are a pin of their own, joined to the sense node cmfb one
level up, so that a testbench can break the CM loop on a real net.} 1300 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=60u l=0.6u ng=40 m=1 as=1.185e-11 ad=1.14e-11 ps=7.88e-05 pd=7.52e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 800 0 1 {name=M10 model=sg13_hv_nmos spiceprefix=X w=60u l=0.6u ng=40 m=1 as=1.185e-11 ad=1.14e-11 ps=7.88e-05 pd=7.52e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 770 1100 660 {lab=tail}
N 1200 770 1200 660 {lab=tail}
N 1100 830 1100 880 {lab=vss}
N 1200 830 1200 880 {lab=vss}
N 1100 880 1200 880 {lab=vss}
C {lab_pin.sym} 1100 880 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1100 800 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1200 800 0 0 {name=l45 lab=vss}

T {CM sense and its reset} 2060 60 0 0 0.3 0.3 {layer=4}
T {51 fF each, CM loop at 52 MHz at ss_hot.} 2060 290 0 0 0.2 0.2 {layer=8}
T {The node sits near 0.8 V, so nmos switches alone.
MRCA opens on the stage's own p1 edge, ahead of the top plates,
so the sense capacitors store vcmfb_ref - vcmo while every node
is quiet. MRCB keeps the node off vcmfb_ref until the output reset
closes late in p1. MRCD turns on at the flip and takes back the
channel charge that MRCA left on the node. At 0.55 um it centres
the stage's output CM error over the corners and both ranges.} 2600 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CSP model=cap_cmim spiceprefix=X w=5.8u l=5.8u m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=CSN model=cap_cmim spiceprefix=X w=5.8u l=5.8u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2330 160 3 0 {name=MRCA model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 160 3 0 {name=MRCB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2330 40 3 0 {name=MRCD model=sg13_hv_nmos spiceprefix=X w=0.55u l=0.45u ng=1 m=1 as=1.87e-13 ad=1.87e-13 ps=1.78e-06 pd=1.78e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2100 170 2100 140 {lab=cmfb}
N 2200 170 2200 140 {lab=cmfb}
N 2100 140 2300 140 {lab=cmfb}
N 2100 230 2100 260 {lab=outp}
N 2200 230 2200 260 {lab=outn}
N 2360 140 2390 140 {lab=mrc}
N 2390 140 2420 140 {lab=mrc}
N 2480 140 2540 140 {lab=vcmfb_ref}
N 2330 180 2330 200 {lab=p1}
N 2450 180 2450 200 {lab=p1r}
N 2330 60 2330 80 {lab=p1rb}
C {lab_pin.sym} 2100 260 3 0 {name=l47 lab=outp}
C {lab_pin.sym} 2200 260 3 0 {name=l48 lab=outn}
C {lab_pin.sym} 2540 140 0 1 {name=l49 lab=vcmfb_ref}
C {lab_pin.sym} 2330 200 3 0 {name=l50 lab=p1}
C {lab_pin.sym} 2330 140 1 0 {name=l51 lab=vss}
C {lab_pin.sym} 2450 200 3 0 {name=l75 lab=p1r}
C {lab_pin.sym} 2450 140 1 0 {name=l76 lab=vss}
C {lab_pin.sym} 2390 140 1 0 {name=l77 lab=mrc}
C {lab_pin.sym} 2300 20 0 0 {name=l78 lab=cmfb}
C {lab_pin.sym} 2360 20 0 1 {name=l79 lab=cmfb}
C {lab_pin.sym} 2330 80 3 0 {name=l80 lab=p1rb}
C {lab_pin.sym} 2330 20 1 0 {name=l81 lab=vss}

T {outputs reset to vcmo late in p1} 2360 340 0 0 0.3 0.3 {layer=4}
T {The pmos is twice the nmos. In p1 any error of vcmfb_ref sets a CM
current that flows through these switches, and the output CM that
it leaves is stored on the sense capacitors. Four times the first
size cut that part from -12 to -2 mV at ss_hot.} 2300 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 480 3 0 {name=MRON model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 400 1 0 {name=MROP model=sg13_hv_pmos spiceprefix=X w=16u l=0.4u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2470 420 2470 460 {lab=outp}
N 2530 420 2530 460 {lab=vcmo}
N 2420 420 2470 420 {lab=outp}
N 2530 420 2580 420 {lab=vcmo}
N 2500 380 2500 360 {lab=p1rb}
N 2500 500 2500 520 {lab=p1r}
C {lab_pin.sym} 2420 420 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 2580 420 0 1 {name=l53 lab=vcmo}
C {lab_pin.sym} 2500 360 1 0 {name=l54 lab=p1rb}
C {lab_pin.sym} 2500 520 3 0 {name=l55 lab=p1r}
C {lab_pin.sym} 2500 420 3 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2500 460 1 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 680 3 0 {name=MRNN model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 600 1 0 {name=MRNP model=sg13_hv_pmos spiceprefix=X w=16u l=0.4u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2470 620 2470 660 {lab=outn}
N 2530 620 2530 660 {lab=vcmo}
N 2420 620 2470 620 {lab=outn}
N 2530 620 2580 620 {lab=vcmo}
N 2500 580 2500 560 {lab=p1rb}
N 2500 700 2500 720 {lab=p1r}
C {lab_pin.sym} 2420 620 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 2580 620 0 1 {name=l59 lab=vcmo}
C {lab_pin.sym} 2500 560 1 0 {name=l60 lab=p1rb}
C {lab_pin.sym} 2500 720 3 0 {name=l61 lab=p1r}
C {lab_pin.sym} 2500 620 3 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2500 660 1 0 {name=l63 lab=vss}
