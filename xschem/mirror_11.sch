v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Ma
l=2u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mb
l=2u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 30 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p100 lab=g}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p102 lab=d0}
C {iopin.sym} -400 120 0 0 {name=p103 lab=d1}
