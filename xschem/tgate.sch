v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -120 -180 0 0 0.5 0.5 {}
T {conducts while en is high and enb low} -120 140 0 0 0.2 0.2 {layer=8}
N -120 0 -60 0 {lab=a}
N -60 -20 -60 0 {lab=a}
N -60 0 -60 20 {lab=a}
N -60 -20 -30 -20 {lab=a}
N -60 20 -30 20 {lab=a}
N 30 -20 60 -20 {lab=b}
N 60 -20 60 0 {lab=b}
N 60 0 60 20 {lab=b}
N 30 20 60 20 {lab=b}
N 60 0 120 0 {lab=b}
N 0 -100 0 -60 {lab=enb}
N 0 60 0 100 {lab=en}
C {iopin.sym} -120 0 0 1 {name=p1 lab=a}
C {iopin.sym} 120 0 0 0 {name=p2 lab=b}
C {ipin.sym} 0 100 1 0 {name=p3 lab=en}
C {ipin.sym} 0 -100 3 0 {name=p4 lab=enb}
C {iopin.sym} 120 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 120 100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 3 1 {name=MP model=sg13_hv_pmos spiceprefix=X w='wp' l=0.4u ng=1 m=1
as='wp*0.34e-6' ad='wp*0.34e-6' ps='2*(wp+0.34e-6)' pd='2*(wp+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -20 1 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 1 1 {name=MN model=sg13_hv_nmos spiceprefix=X w='wn' l=0.45u ng=1 m=1
as='wn*0.34e-6' ad='wn*0.34e-6' ps='2*(wn+0.34e-6)' pd='2*(wn+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 20 3 0 {name=l2 lab=vss}
