v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NAND} -160 -240 0 0 0.5 0.5 {}
T {input a drives the nmos next to y} -160 190 0 0 0.2 0.2 {layer=8}
N -160 20 -100 20 {lab=a}
N -100 20 -20 20 {lab=a}
N -100 -100 -100 20 {lab=a}
N -100 -100 -80 -100 {lab=a}
N -160 100 -60 100 {lab=b}
N -60 100 -20 100 {lab=b}
N -60 -20 -60 100 {lab=b}
N -60 -20 40 -20 {lab=b}
N 40 -100 40 -20 {lab=b}
N 40 -100 60 -100 {lab=b}
N -40 -70 -40 -40 {lab=y}
N 100 -70 100 -40 {lab=y}
N -40 -40 20 -40 {lab=y}
N 20 -40 100 -40 {lab=y}
N 100 -40 160 -40 {lab=y}
N 20 -40 20 -10 {lab=y}
N 20 50 20 70 {lab=mid}
N -40 -160 -40 -130 {lab=vdd}
N -40 -160 100 -160 {lab=vdd}
N 100 -160 100 -130 {lab=vdd}
N 100 -160 160 -160 {lab=vdd}
N 20 130 20 160 {lab=vss}
C {ipin.sym} -160 20 0 1 {name=p1 lab=a}
C {ipin.sym} -160 100 0 1 {name=p2 lab=b}
C {opin.sym} 160 -40 0 0 {name=p3 lab=y}
C {iopin.sym} 160 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 20 160 1 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w='wp' l=0.4u ng=1 m=1
as='wp*0.34e-6' ad='wp*0.34e-6' ps='2*(wp+0.34e-6)' pd='2*(wp+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 -100 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -100 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w='wp' l=0.4u ng=1 m=1
as='wp*0.34e-6' ad='wp*0.34e-6' ps='2*(wp+0.34e-6)' pd='2*(wp+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w='wn' l=0.45u ng=1 m=1
as='wn*0.34e-6' ad='wn*0.34e-6' ps='2*(wn+0.34e-6)' pd='2*(wn+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNB model=sg13_hv_nmos spiceprefix=X w='wn' l=0.45u ng=1 m=1
as='wn*0.34e-6' ad='wn*0.34e-6' ps='2*(wn+0.34e-6)' pd='2*(wn+0.34e-6)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
