v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mfs
w=10u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=vset}
C {lab_pin.sym} 20 30 0 1 {name=p2 sig_type=std_logic lab=sset}
C {lab_pin.sym} 20 0 0 1 {name=p3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=mfw
w=10u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=p5 sig_type=std_logic lab=we}
C {lab_pin.sym} 220 30 0 1 {name=p6 sig_type=std_logic lab=swe}
C {lab_pin.sym} 220 0 0 1 {name=p7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=mfc
w=0.3u
l=60u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p9 sig_type=std_logic lab=vset}
C {lab_pin.sym} 420 30 0 1 {name=p10 sig_type=std_logic lab=sc}
C {lab_pin.sym} 420 0 0 1 {name=p11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=mfsb
w=4u
l=40u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=p12 sig_type=std_logic lab=sset}
C {lab_pin.sym} 580 0 0 0 {name=p13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 30 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=mfwb
w=4u
l=40u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=p16 sig_type=std_logic lab=swe}
C {lab_pin.sym} 780 0 0 0 {name=p17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 820 30 0 1 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=mfcb
w=4u
l=40u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=p20 sig_type=std_logic lab=sc}
C {lab_pin.sym} 980 0 0 0 {name=p21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 30 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=p23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=mt
w=12u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1220 30 0 1 {name=p26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=m1
w=60u
l=0.8u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=p28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=p29 sig_type=std_logic lab=sset}
C {lab_pin.sym} 1420 30 0 1 {name=p30 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 0 0 1 {name=p31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=m2
w=60u
l=0.8u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=p32 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=p33 sig_type=std_logic lab=swe}
C {lab_pin.sym} 20 230 0 1 {name=p34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 200 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=mc1
w=40u
l=1u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p36 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 200 0 0 {name=p37 sig_type=std_logic lab=sc}
C {lab_pin.sym} 220 230 0 1 {name=p38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 200 0 1 {name=p39 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=m3
w=12u
l=8u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=p40 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 200 0 0 {name=p41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 230 0 1 {name=p42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=p43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=m4
w=12u
l=8u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=p44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 200 0 0 {name=p45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 230 0 1 {name=p46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=p47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=mr
w=1u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=p48 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 200 0 0 {name=p49 sig_type=std_logic lab=r}
C {lab_pin.sym} 820 230 0 1 {name=p50 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 200 0 1 {name=p51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=mr2
w=4u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=p52 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 200 0 0 {name=p53 sig_type=std_logic lab=r}
C {lab_pin.sym} 1020 230 0 1 {name=p54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 200 0 1 {name=p55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=mrr
w=17u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=p56 sig_type=std_logic lab=r}
C {lab_pin.sym} 1180 200 0 0 {name=p57 sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 230 0 1 {name=p58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 200 0 1 {name=p59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=mrs
w=0.5u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=p60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=p61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1420 230 0 1 {name=p62 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 200 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=mrd
w=0.5u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=p64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=p65 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 430 0 1 {name=p66 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 400 0 1 {name=p67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=md
w=20u
l=1u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=p68 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 400 0 0 {name=p69 sig_type=std_logic lab=sc}
C {lab_pin.sym} 220 430 0 1 {name=p70 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 400 0 1 {name=p71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=msn
w=1u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=p72 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 400 0 0 {name=p73 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 430 0 1 {name=p74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=p75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=msq
w=16u
l=10u
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=p76 sig_type=std_logic lab=t}
C {lab_pin.sym} 580 400 0 0 {name=p77 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 430 0 1 {name=p78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=p79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=msp
w=0.3u
l=80u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=p80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=p81 sig_type=std_logic lab=t}
C {lab_pin.sym} 820 430 0 1 {name=p82 sig_type=std_logic lab=t}
C {lab_pin.sym} 820 400 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=msk
w=0.5u
l=20u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=p84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=p85 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 430 0 1 {name=p86 sig_type=std_logic lab=t}
C {lab_pin.sym} 1020 400 0 1 {name=p87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=mset
w=0.3u
l=4u
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=p88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=p89 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 430 0 1 {name=p90 sig_type=std_logic lab=we}
C {lab_pin.sym} 1220 400 0 1 {name=p91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=cg
w=23u
l=23u
m=25
spiceprefix=X
}
C {lab_pin.sym} 1400 370 0 1 {name=p92 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 430 0 1 {name=p93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=c2
w=18u
l=18u
m=4
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 1 {name=p94 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 630 0 1 {name=p95 sig_type=std_logic lab=vss}
C {iopin.sym} -300 0 0 0 {name=p96 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p97 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p98 lab=vset}
C {iopin.sym} -300 90 0 0 {name=p99 lab=we}
C {iopin.sym} -300 120 0 0 {name=p100 lab=gate}
C {iopin.sym} -300 150 0 0 {name=p101 lab=bp}
C {iopin.sym} -300 180 0 0 {name=p102 lab=bn}
