v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=mp1
w=2u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=p0 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=mp2
w=2u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=p4 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 0 0 0 {name=p5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 -30 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=m1
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p8 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 0 0 0 {name=p9 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 30 0 1 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=m2a
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=p12 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 0 0 0 {name=p13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 30 0 1 {name=p14 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 0 0 1 {name=p15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=m2b
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=p16 sig_type=std_logic lab=bp}
C {lab_pin.sym} 780 0 0 0 {name=p17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 820 30 0 1 {name=p18 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 0 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=m2c
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=p20 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 0 0 0 {name=p21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 30 0 1 {name=p22 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 0 0 1 {name=p23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=m2d
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1180 0 0 0 {name=p25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1220 30 0 1 {name=p26 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 0 0 1 {name=p27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=r0
w=0.3u
l=240u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=p28 sig_type=std_logic lab=s}
C {lab_pin.sym} 1380 0 0 0 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=p30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1420 0 0 1 {name=p31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=r1
w=0.3u
l=240u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=p32 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 200 0 0 {name=p33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=p34 sig_type=std_logic lab=r2}
C {lab_pin.sym} 20 200 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=r2
w=0.3u
l=240u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p36 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 200 0 0 {name=p37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=p38 sig_type=std_logic lab=r3}
C {lab_pin.sym} 220 200 0 1 {name=p39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=r3
w=0.3u
l=240u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=p40 sig_type=std_logic lab=r3}
C {lab_pin.sym} 380 200 0 0 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=p42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=p43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=msn
w=2u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=p44 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 200 0 0 {name=p45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 230 0 1 {name=p46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=p47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=mpu
w=0.5u
l=2u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=p48 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 200 0 0 {name=p49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 170 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=ms
w=0.3u
l=1u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=p52 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 200 0 0 {name=p53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 230 0 1 {name=p54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=p55 sig_type=std_logic lab=vss}
C {iopin.sym} -300 0 0 0 {name=p56 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p57 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p58 lab=bp}
C {iopin.sym} -300 90 0 0 {name=p59 lab=bn}
