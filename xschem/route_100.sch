v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Min
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p4 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=p5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p7 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=agg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p8 lab=out}
