v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {integrator_ox.sym} 0 0 0 0 {name=xint}
C {lab_pin.sym} -80 -90 0 0 {name=p0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -70 0 0 {name=p1 sig_type=std_logic lab=we}
C {lab_pin.sym} -80 -50 0 0 {name=p2 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 -30 0 0 {name=p3 sig_type=std_logic lab=vc}
C {lab_pin.sym} -80 -10 0 0 {name=p4 sig_type=std_logic lab=vpre}
C {lab_pin.sym} -80 10 0 0 {name=p5 sig_type=std_logic lab=rst}
C {lab_pin.sym} -80 30 0 0 {name=p6 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -80 50 0 0 {name=p7 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} -80 70 0 0 {name=p8 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} -80 90 0 0 {name=p9 sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} -80 110 0 0 {name=p10 sig_type=std_logic lab=trim_n3}
C {lab_pin.sym} -80 130 0 0 {name=p11 sig_type=std_logic lab=trim_n4}
C {ota_ox.sym} 200 0 0 0 {name=xota}
C {lab_pin.sym} 120 -90 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -70 0 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -50 0 0 {name=p14 sig_type=std_logic lab=vset}
C {lab_pin.sym} 120 -30 0 0 {name=p15 sig_type=std_logic lab=we}
C {lab_pin.sym} 120 -10 0 0 {name=p16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 10 0 0 {name=p17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 30 0 0 {name=p32 sig_type=std_logic lab=bn}
C {lab_pin.sym} 120 50 0 0 {name=p33 sig_type=std_logic lab=vsink}
C {iopin.sym} -300 0 0 0 {name=p18 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p19 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p20 lab=vset}
C {iopin.sym} -300 90 0 0 {name=p21 lab=we}
C {iopin.sym} -300 120 0 0 {name=p22 lab=vc}
C {iopin.sym} -300 150 0 0 {name=p23 lab=vpre}
C {iopin.sym} -300 180 0 0 {name=p24 lab=rst}
C {iopin.sym} -300 210 0 0 {name=p25 lab=rst_n}
C {iopin.sym} -300 240 0 0 {name=p26 lab=trim_n0}
C {iopin.sym} -300 270 0 0 {name=p27 lab=trim_n1}
C {iopin.sym} -300 300 0 0 {name=p28 lab=trim_n2}
C {iopin.sym} -300 330 0 0 {name=p29 lab=trim_n3}
C {iopin.sym} -300 360 0 0 {name=p30 lab=trim_n4}
C {iopin.sym} -300 390 0 0 {name=p31 lab=bp}
C {iopin.sym} -300 420 0 0 {name=p34 lab=bn}
C {iopin.sym} -300 450 0 0 {name=p35 lab=vsink}
