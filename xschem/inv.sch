v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter} -120 -180 0 0 0.5 0.5 {}
N -80 0 -40 0 {lab=a}
N -40 -60 -40 0 {lab=a}
N -40 0 -40 60 {lab=a}
N -40 -60 -20 -60 {lab=a}
N -40 60 -20 60 {lab=a}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 80 0 {lab=y}
N 20 -120 20 -90 {lab=vdd}
N 20 90 20 120 {lab=vss}
C {ipin.sym} -80 0 0 1 {name=p1 lab=a}
C {opin.sym} 80 0 0 0 {name=p2 lab=y}
C {iopin.sym} 20 -120 3 0 {name=p3 lab=vdd}
C {iopin.sym} 20 120 1 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w='wp' l='lenp' ng='ngp' m=1
as="'ngp==1?wp*0.34e-6:wp/ngp*(0.68e-6+(ngp-2)/2*0.38e-6)'"
ad="'ngp==1?wp*0.34e-6:wp*0.19e-6'"
ps="'ngp==1?2*(wp+0.34e-6):2*(wp/ngp*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)'"
pd="'ngp==1?2*(wp+0.34e-6):wp+ngp*0.38e-6'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w='wn' l='lenn' ng='ngn' m=1
as="'ngn==1?wn*0.34e-6:wn/ngn*(0.68e-6+(ngn-2)/2*0.38e-6)'"
ad="'ngn==1?wn*0.34e-6:wn*0.19e-6'"
ps="'ngn==1?2*(wn+0.34e-6):2*(wn/ngn*(2+(ngn-2)/2)+0.68e-6+(ngn-2)/2*0.38e-6)'"
pd="'ngn==1?2*(wn+0.34e-6):wn+ngn*0.38e-6'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
