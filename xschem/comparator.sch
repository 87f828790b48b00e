v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with set latch and decision flag} -700 -640 0 0 0.6 0.6 {}
C {iopin.sym} -700 -520 0 1 {name=p0 lab=inp}
C {iopin.sym} -700 -490 0 1 {name=p1 lab=inn}
C {iopin.sym} -700 -460 0 1 {name=p2 lab=thp}
C {iopin.sym} -700 -430 0 1 {name=p3 lab=thn}
C {iopin.sym} -700 -400 0 1 {name=p4 lab=clk}
C {iopin.sym} 1300 -20 0 1 {name=p5 lab=clr}
C {iopin.sym} 1480 -240 0 0 {name=p6 lab=q}
C {iopin.sym} 2120 -240 0 0 {name=p7 lab=done}
C {iopin.sym} -700 -370 0 1 {name=p8 lab=vdd}
C {iopin.sym} -700 -340 0 1 {name=p9 lab=vss}

T {input pairs} -760 -20 0 0 0.3 0.3 {layer=4}
T {XM2 to XM5: four unit instances each, W/L 1.25/0.9, because the kit draws its 3 nm length shift once per instance} -760 10 0 0 0.2 0.2 {layer=8}
T {L 0.9 um halves the length-mismatch offset of Lmin; the threshold pair equals the signal pair, so the trip is at their balance} -760 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 -100 0 0 {name=M2a model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 -100 0 0 {name=M2b model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -100 0 0 {name=M2c model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -100 0 0 {name=M2d model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -100 0 0 {name=M4a model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 -100 0 0 {name=M4b model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -100 0 0 {name=M4c model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -100 0 0 {name=M4d model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M3a model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=M3b model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=M3c model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=M3d model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=M5a model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M5b model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -100 0 0 {name=M5c model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -100 0 0 {name=M5d model=sg13_hv_nmos spiceprefix=X w=1.25u l=0.9u ng=1 m=1 as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -760 -100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -680 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -600 -100 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -520 -100 0 0 {name=l4 lab=inp}
C {lab_pin.sym} -440 -100 0 0 {name=l5 lab=thn}
C {lab_pin.sym} -360 -100 0 0 {name=l6 lab=thn}
C {lab_pin.sym} -280 -100 0 0 {name=l7 lab=thn}
C {lab_pin.sym} -200 -100 0 0 {name=l8 lab=thn}
C {lab_pin.sym} 80 -100 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 160 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 240 -100 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 400 -100 0 0 {name=l13 lab=thp}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=thp}
C {lab_pin.sym} 560 -100 0 0 {name=l15 lab=thp}
C {lab_pin.sym} 640 -100 0 0 {name=l16 lab=thp}
C {lab_pin.sym} -720 -100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -640 -100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -560 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -480 -100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -400 -100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -320 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -240 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -160 -100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 200 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 360 -100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 600 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 680 -100 0 1 {name=l32 lab=vss}
N -720 -130 -720 -160 {lab=xp}
N -640 -130 -640 -160 {lab=xp}
N -560 -130 -560 -160 {lab=xp}
N -480 -130 -480 -160 {lab=xp}
N -400 -130 -400 -160 {lab=xp}
N -320 -130 -320 -160 {lab=xp}
N -240 -130 -240 -160 {lab=xp}
N -160 -130 -160 -160 {lab=xp}
N -720 -160 -640 -160 {lab=xp}
N -640 -160 -560 -160 {lab=xp}
N -560 -160 -480 -160 {lab=xp}
N -480 -160 -400 -160 {lab=xp}
N -400 -160 -320 -160 {lab=xp}
N -320 -160 -240 -160 {lab=xp}
N -240 -160 -160 -160 {lab=xp}
N -240 -160 -240 -230 {lab=xp}
N 120 -130 120 -160 {lab=xn}
N 200 -130 200 -160 {lab=xn}
N 280 -130 280 -160 {lab=xn}
N 360 -130 360 -160 {lab=xn}
N 440 -130 440 -160 {lab=xn}
N 520 -130 520 -160 {lab=xn}
N 600 -130 600 -160 {lab=xn}
N 680 -130 680 -160 {lab=xn}
N 120 -160 200 -160 {lab=xn}
N 200 -160 280 -160 {lab=xn}
N 280 -160 360 -160 {lab=xn}
N 360 -160 440 -160 {lab=xn}
N 440 -160 520 -160 {lab=xn}
N 520 -160 600 -160 {lab=xn}
N 600 -160 680 -160 {lab=xn}
N 280 -160 280 -230 {lab=xn}

T {tail} -120 110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 40 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=32u l=0.45u ng=4 m=1 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide for a short integration} 40 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -40 40 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 0 40 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 0 100 0 0 {name=l35 lab=vss}
N 0 70 0 100 {lab=vss}
N -720 -70 -720 -40 {lab=tail}
N -640 -70 -640 -40 {lab=tail}
N -560 -70 -560 -40 {lab=tail}
N -480 -70 -480 -40 {lab=tail}
N -400 -70 -400 -40 {lab=tail}
N -320 -70 -320 -40 {lab=tail}
N -240 -70 -240 -40 {lab=tail}
N -160 -70 -160 -40 {lab=tail}
N 120 -70 120 -40 {lab=tail}
N 200 -70 200 -40 {lab=tail}
N 280 -70 280 -40 {lab=tail}
N 360 -70 360 -40 {lab=tail}
N 440 -70 440 -40 {lab=tail}
N 520 -70 520 -40 {lab=tail}
N 600 -70 600 -40 {lab=tail}
N 680 -70 680 -40 {lab=tail}
N -720 -40 -640 -40 {lab=tail}
N -640 -40 -560 -40 {lab=tail}
N -560 -40 -480 -40 {lab=tail}
N -480 -40 -400 -40 {lab=tail}
N -400 -40 -320 -40 {lab=tail}
N -320 -40 -240 -40 {lab=tail}
N -240 -40 -160 -40 {lab=tail}
N -160 -40 0 -40 {lab=tail}
N 0 -40 120 -40 {lab=tail}
N 120 -40 200 -40 {lab=tail}
N 200 -40 280 -40 {lab=tail}
N 280 -40 360 -40 {lab=tail}
N 360 -40 440 -40 {lab=tail}
N 440 -40 520 -40 {lab=tail}
N 520 -40 600 -40 {lab=tail}
N 600 -40 680 -40 {lab=tail}
N 0 -40 0 10 {lab=tail}

T {cross-coupled latch} -120 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -260 0 0 {name=M6a model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {XM6 and XM7: four units of 1/0.45 each, so the length spread of one unit moves the trip half as far as in one 4 um device} -620 -230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -260 0 0 {name=M7a model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches XM6a} 300 -240 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -240 -260 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 280 -260 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -380 0 0 {name=M8a model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {XM8 and XM9: two units of 1/0.4, narrow for less offset from their length spread} -330 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -380 0 0 {name=M9a model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches XM8a} 200 -500 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -240 -380 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 280 -380 0 1 {name=l39 lab=vdd}
N -240 -350 -240 -320 {lab=on}
N -240 -320 -240 -310 {lab=on}
N -240 -310 -240 -290 {lab=on}
N 280 -350 280 -320 {lab=op}
N 280 -320 280 -300 {lab=op}
N 280 -300 280 -290 {lab=op}
N -280 -380 -280 -300 {lab=op}
N -280 -300 -280 -260 {lab=op}
N -280 -300 280 -300 {lab=op}
N 240 -380 240 -310 {lab=on}
N 240 -310 240 -260 {lab=on}
N -240 -310 240 -310 {lab=on}
C {lab_pin.sym} -240 -320 0 0 {name=l40 lab=on}
C {lab_pin.sym} 280 -320 0 1 {name=l41 lab=op}

T {latch units, in parallel with XM6a, XM7a, XM8a and XM9a} -1380 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -1340 -260 0 0 {name=M6b model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 -260 0 0 {name=M6c model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1180 -260 0 0 {name=M6d model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 -260 0 0 {name=M7b model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -980 -260 0 0 {name=M7c model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -260 0 0 {name=M7d model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -380 0 0 {name=M8b model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -380 0 0 {name=M9b model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1360 -260 0 0 {name=l42 lab=op}
C {lab_pin.sym} -1280 -260 0 0 {name=l43 lab=op}
C {lab_pin.sym} -1200 -260 0 0 {name=l44 lab=op}
C {lab_pin.sym} -1080 -260 0 0 {name=l45 lab=on}
C {lab_pin.sym} -1000 -260 0 0 {name=l46 lab=on}
C {lab_pin.sym} -920 -260 0 0 {name=l47 lab=on}
C {lab_pin.sym} -1320 -290 0 1 {name=l48 lab=on}
C {lab_pin.sym} -1240 -290 0 1 {name=l49 lab=on}
C {lab_pin.sym} -1160 -290 0 1 {name=l50 lab=on}
C {lab_pin.sym} -1040 -290 0 1 {name=l51 lab=op}
C {lab_pin.sym} -960 -290 0 1 {name=l52 lab=op}
C {lab_pin.sym} -880 -290 0 1 {name=l53 lab=op}
C {lab_pin.sym} -1320 -230 0 1 {name=l54 lab=xp}
C {lab_pin.sym} -1240 -230 0 1 {name=l55 lab=xp}
C {lab_pin.sym} -1160 -230 0 1 {name=l56 lab=xp}
C {lab_pin.sym} -1040 -230 0 1 {name=l57 lab=xn}
C {lab_pin.sym} -960 -230 0 1 {name=l58 lab=xn}
C {lab_pin.sym} -880 -230 0 1 {name=l59 lab=xn}
C {lab_pin.sym} -1320 -260 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -1240 -260 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -1160 -260 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -1040 -260 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -960 -260 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -880 -260 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -1360 -380 0 0 {name=l66 lab=op}
C {lab_pin.sym} -1080 -380 0 0 {name=l67 lab=on}
C {lab_pin.sym} -1320 -350 0 1 {name=l68 lab=on}
C {lab_pin.sym} -1040 -350 0 1 {name=l69 lab=op}
C {lab_pin.sym} -1320 -410 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -1040 -410 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -1320 -380 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -1040 -380 0 1 {name=l73 lab=vdd}

T {output precharge} -460 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -380 0 0 {name=M10 model=sg13_hv_pmos spiceprefix=X w=0.8u l=0.4u ng=1 m=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {all of p1 to precharge, kept small} -520 -470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -380 0 0 {name=M11 model=sg13_hv_pmos spiceprefix=X w=0.8u l=0.4u ng=1 m=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches XM10} 420 -360 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -400 -380 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 360 -380 0 0 {name=l75 lab=clk}
C {lab_pin.sym} -360 -380 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 400 -380 0 1 {name=l77 lab=vdd}
N -360 -350 -360 -320 {lab=on}
N -360 -320 -240 -320 {lab=on}
N 400 -350 400 -320 {lab=op}
N 280 -320 400 -320 {lab=op}
N -360 -410 -360 -440 {lab=vdd}
N -240 -410 -240 -440 {lab=vdd}
N 280 -410 280 -440 {lab=vdd}
N 400 -410 400 -440 {lab=vdd}
N -360 -440 -240 -440 {lab=vdd}
N -240 -440 0 -440 {lab=vdd}
N 0 -440 280 -440 {lab=vdd}
N 280 -440 400 -440 {lab=vdd}
C {lab_pin.sym} 0 -440 3 0 {name=l78 lab=vdd}

T {differential set sense} 540 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -380 0 0 {name=M14 model=sg13_hv_pmos spiceprefix=X w=0.4u l=0.4u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restores sn in precharge} 470 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -380 0 0 {name=M13 model=sg13_hv_pmos spiceprefix=X w=0.4u l=0.4u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds sn high while op is low} 640 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -260 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {on only once op is a threshold above on} 500 -200 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 -380 0 0 {name=l79 lab=clk}
C {lab_pin.sym} 660 -380 0 0 {name=l80 lab=op}
C {lab_pin.sym} 600 -260 0 0 {name=l81 lab=op}
C {lab_pin.sym} 640 -230 0 0 {name=l82 lab=on}
C {lab_pin.sym} 580 -410 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 700 -410 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 580 -380 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 700 -380 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 640 -260 0 1 {name=l87 lab=vss}
N 580 -350 580 -320 {lab=sn}
N 580 -320 640 -320 {lab=sn}
N 640 -320 700 -320 {lab=sn}
N 700 -350 700 -320 {lab=sn}
N 640 -320 640 -290 {lab=sn}
N 700 -320 760 -320 {lab=sn}
C {lab_pin.sym} 760 -320 0 1 {name=l88 lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -380 0 0 {name=M17 model=sg13_hv_pmos spiceprefix=X w=0.4u l=0.4u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror of XM14} 800 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -380 0 0 {name=M16 model=sg13_hv_pmos spiceprefix=X w=0.4u l=0.4u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror of XM13} 940 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -260 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror of XM12, rn falls for the other decision} 840 -200 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 820 -380 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 940 -380 0 0 {name=l90 lab=on}
C {lab_pin.sym} 880 -260 0 0 {name=l91 lab=on}
C {lab_pin.sym} 920 -230 0 0 {name=l92 lab=op}
C {lab_pin.sym} 860 -410 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 980 -410 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 860 -380 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 -380 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l97 lab=vss}
N 860 -350 860 -320 {lab=rn}
N 860 -320 920 -320 {lab=rn}
N 920 -320 980 -320 {lab=rn}
N 980 -350 980 -320 {lab=rn}
N 920 -320 920 -290 {lab=rn}
N 980 -320 1040 -320 {lab=rn}
C {lab_pin.sym} 1040 -320 0 1 {name=l98 lab=rn}

T {set latch of q, cleared in p1} 1120 -560 0 0 0.3 0.3 {layer=4}
T {Every stack node sits beside a supply or is driven, because a node left floating between two off devices was pumped 0.3 V past the rail by the clear edge.} 1120 -530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=M22 model=sg13_hv_pmos spiceprefix=X w=3.6u l=0.4u ng=1 m=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {set pull-up into the decode's 50 fF} 1010 -410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -300 0 0 {name=M23 model=sg13_hv_pmos spiceprefix=X w=0.7u l=0.4u ng=1 m=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds q high after the set} 1300 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -180 0 0 {name=M25 model=sg13_hv_nmos spiceprefix=X w=0.4u l=0.45u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds q low without a set, on the output side so qa follows q} 1180 -170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -100 0 0 {name=M24 model=sg13_hv_nmos spiceprefix=X w=0.4u l=0.45u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {released by the set} 1180 -90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -180 0 0 {name=M27 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clear, stronger than XM23; clk falls before clr rises, so sn is high again} 1400 -160 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1240 -300 0 0 {name=l99 lab=qb}
C {lab_pin.sym} 1120 -180 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 1340 -180 0 0 {name=l101 lab=clr}
C {lab_pin.sym} 1160 -330 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1280 -330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1160 -300 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1280 -300 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1160 -180 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1160 -100 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1380 -180 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1160 -70 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l110 lab=vss}
N 1060 -240 1100 -240 {lab=sn}
C {lab_pin.sym} 1060 -240 0 0 {name=l111 lab=sn}
N 1100 -300 1120 -300 {lab=sn}
N 1100 -300 1100 -240 {lab=sn}
N 1100 -240 1100 -100 {lab=sn}
N 1100 -100 1120 -100 {lab=sn}
N 1160 -270 1160 -240 {lab=q}
N 1160 -240 1160 -210 {lab=q}
N 1160 -240 1280 -240 {lab=q}
N 1280 -270 1280 -240 {lab=q}
N 1280 -240 1380 -240 {lab=q}
N 1380 -240 1380 -210 {lab=q}
N 1380 -240 1480 -240 {lab=q}
N 1160 -150 1160 -130 {lab=qa}
C {lab_pin.sym} 1160 -130 0 0 {name=l112 lab=qa}

T {complement} 1560 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=M33 model=sg13_hv_pmos spiceprefix=X w=0.8u l=0.4u ng=1 m=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {qb drives two gates} 1660 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -180 0 0 {name=M34 model=sg13_hv_nmos spiceprefix=X w=0.4u l=0.45u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum} 1660 -170 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1600 -300 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1600 -180 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1640 -330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1640 -300 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1640 -180 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1640 -150 0 0 {name=l118 lab=vss}
N 1640 -270 1640 -240 {lab=qb}
N 1640 -240 1640 -210 {lab=qb}
N 1640 -240 1720 -240 {lab=qb}
C {lab_pin.sym} 1720 -240 0 1 {name=l119 lab=qb}

T {decision flag} 1880 -560 0 0 0.3 0.3 {layer=4}
T {done rises as soon as either side is set, so the decode need not wait for a fixed time; sn and rn see the same gate load} 1880 -530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=M36 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -300 0 0 {name=M37 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pull-ups into the decode's 10 fF} 2060 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -180 0 0 {name=M38 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -100 0 0 {name=M39 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {series pair, light load on sn and rn; done falls in precharge, off the timed path} 2000 -90 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1880 -300 0 0 {name=l120 lab=sn}
C {lab_pin.sym} 2000 -300 0 0 {name=l121 lab=rn}
C {lab_pin.sym} 1940 -180 0 0 {name=l122 lab=sn}
C {lab_pin.sym} 1940 -100 0 0 {name=l123 lab=rn}
C {lab_pin.sym} 1920 -330 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2040 -330 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2040 -300 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1980 -180 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1980 -100 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1980 -70 0 0 {name=l130 lab=vss}
N 1920 -270 1920 -240 {lab=done}
N 1920 -240 1980 -240 {lab=done}
N 1980 -240 2040 -240 {lab=done}
N 2040 -270 2040 -240 {lab=done}
N 1980 -240 1980 -210 {lab=done}
N 2040 -240 2120 -240 {lab=done}
N 1980 -150 1980 -130 {lab=dx}
C {lab_pin.sym} 1980 -130 0 1 {name=l131 lab=dx}

T {dummy load on rn} 1100 0 0 0 0.3 0.3 {layer=4}
T {rn sees the same gate load from the latch side as sn, so the latch stays balanced} 1100 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 160 0 0 {name=M28 model=sg13_hv_pmos spiceprefix=X w=3.6u l=0.4u ng=1 m=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gate load of XM22} 1180 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 260 0 0 {name=M30 model=sg13_hv_nmos spiceprefix=X w=0.4u l=0.45u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gate load of XM24} 1180 250 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1160 130 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1160 160 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1160 260 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1160 290 0 0 {name=l135 lab=vss}
N 1160 190 1160 230 {lab=dq}
C {lab_pin.sym} 1160 230 0 1 {name=l136 lab=dq}
N 1060 210 1100 210 {lab=rn}
C {lab_pin.sym} 1060 210 0 0 {name=l137 lab=rn}
N 1100 160 1120 160 {lab=rn}
N 1100 160 1100 210 {lab=rn}
N 1100 210 1100 260 {lab=rn}
N 1100 260 1120 260 {lab=rn}
C {lab_pin.sym} -720 -160 0 0 {name=l138 lab=xp}
C {lab_pin.sym} 680 -160 0 1 {name=l139 lab=xn}
C {lab_pin.sym} 680 -40 0 1 {name=l140 lab=tail}

T {kick cancellation} -760 160 0 0 0.3 0.3 {layer=4}
T {The clk edge empties the channels of XMKP and XMKN while it fills those of the threshold pairs, so the taps get back the charge that the pairs draw. Without them the ladder taps sat 17 mV off their DC level at 40 MS/s.} -760 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=MKP model=sg13_hv_nmos spiceprefix=X w=4u l=0.9u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 300 0 0 {name=MKN model=sg13_hv_nmos spiceprefix=X w=4u l=0.9u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {4/0.9, a little under the 5 um of one threshold pair, because the pair's channel fills only partly} -760 380 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -720 300 0 0 {name=l141 lab=thp}
C {lab_pin.sym} -560 300 0 0 {name=l142 lab=thn}
C {lab_pin.sym} -680 300 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -520 300 0 1 {name=l144 lab=vss}
N -680 270 -680 250 {lab=clk}
N -680 330 -680 350 {lab=clk}
N -520 270 -520 250 {lab=clk}
N -520 330 -520 350 {lab=clk}
N -680 250 -600 250 {lab=clk}
N -600 250 -520 250 {lab=clk}
N -680 350 -600 350 {lab=clk}
N -600 350 -520 350 {lab=clk}
N -600 250 -600 350 {lab=clk}
C {lab_pin.sym} -600 250 3 0 {name=l145 lab=clk}
