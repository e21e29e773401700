v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mcas
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=we}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mrst
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=p5 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 220 -30 0 1 {name=p7 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=vpre}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mdum
l=0.6u
w=0.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=p9 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 0 0 0 {name=p10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 -30 0 1 {name=p11 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 0 0 1 {name=p12 sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cbase
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=32
spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=p29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 430 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 370 0 1 {name=p31 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 370 0 1 {name=p33 sig_type=std_logic lab=vc}
C {lab_pin.sym} 450 370 0 1 {name=p35 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 370 0 1 {name=p37 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=Cdum
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=26
spiceprefix=X}
C {lab_pin.sym} 750 370 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 430 0 1 {name=p40 sig_type=std_logic lab=vss}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p102 lab=we}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vcas}
C {iopin.sym} -400 160 0 0 {name=p104 lab=vc}
C {iopin.sym} -400 200 0 0 {name=p105 lab=vpre}
C {iopin.sym} -400 240 0 0 {name=p106 lab=rst}
C {iopin.sym} -400 280 0 0 {name=p107 lab=rst_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mt0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=pt0d sig_type=std_logic lab=bp0}
C {lab_pin.sym} -20 200 0 0 {name=pt0g sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 170 0 1 {name=pt0s sig_type=std_logic lab=vpre}
C {lab_pin.sym} 20 200 0 1 {name=pt0b sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=Ct0
model=cap_cmim
w=1.36e-6
l=1.36e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 150 570 0 1 {name=pc0t sig_type=std_logic lab=vc}
C {lab_pin.sym} 150 630 0 1 {name=pc0b sig_type=std_logic lab=bp0}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=Mt1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=pt1d sig_type=std_logic lab=bp1}
C {lab_pin.sym} 180 200 0 0 {name=pt1g sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 220 170 0 1 {name=pt1s sig_type=std_logic lab=vpre}
C {lab_pin.sym} 220 200 0 1 {name=pt1b sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 270 600 0 0 {name=Ct1
model=cap_cmim
w=1.72e-6
l=1.72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=pc1t sig_type=std_logic lab=vc}
C {lab_pin.sym} 270 630 0 1 {name=pc1b sig_type=std_logic lab=bp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mt2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=pt2d sig_type=std_logic lab=bp2}
C {lab_pin.sym} 380 200 0 0 {name=pt2g sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} 420 170 0 1 {name=pt2s sig_type=std_logic lab=vpre}
C {lab_pin.sym} 420 200 0 1 {name=pt2b sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 390 600 0 0 {name=Ct2
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 390 570 0 1 {name=pc2t sig_type=std_logic lab=vc}
C {lab_pin.sym} 390 630 0 1 {name=pc2b sig_type=std_logic lab=bp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=Mt3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=pt3d sig_type=std_logic lab=bp3}
C {lab_pin.sym} 580 200 0 0 {name=pt3g sig_type=std_logic lab=trim_n3}
C {lab_pin.sym} 620 170 0 1 {name=pt3s sig_type=std_logic lab=vpre}
C {lab_pin.sym} 620 200 0 1 {name=pt3b sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 510 600 0 0 {name=Ct3
model=cap_cmim
w=1.56e-6
l=1.56e-6
m=4
spiceprefix=X}
C {lab_pin.sym} 510 570 0 1 {name=pc3t sig_type=std_logic lab=vc}
C {lab_pin.sym} 510 630 0 1 {name=pc3b sig_type=std_logic lab=bp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=Mt4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=pt4d sig_type=std_logic lab=bp4}
C {lab_pin.sym} 780 200 0 0 {name=pt4g sig_type=std_logic lab=trim_n4}
C {lab_pin.sym} 820 170 0 1 {name=pt4s sig_type=std_logic lab=vpre}
C {lab_pin.sym} 820 200 0 1 {name=pt4b sig_type=std_logic lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 630 600 0 0 {name=Ct4
model=cap_cmim
w=1.56e-6
l=1.56e-6
m=8
spiceprefix=X}
C {lab_pin.sym} 630 570 0 1 {name=pc4t sig_type=std_logic lab=vc}
C {lab_pin.sym} 630 630 0 1 {name=pc4b sig_type=std_logic lab=bp4}
C {iopin.sym} -400 320 0 0 {name=p120 lab=trim_n0}
C {iopin.sym} -400 360 0 0 {name=p121 lab=trim_n1}
C {iopin.sym} -400 400 0 0 {name=p122 lab=trim_n2}
C {iopin.sym} -400 440 0 0 {name=p123 lab=trim_n3}
C {iopin.sym} -400 480 0 0 {name=p124 lab=trim_n4}
