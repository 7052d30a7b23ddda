v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up, about 1 uA} 140 -380 0 0 0.25 0.25 {}
T {beats MA at every corner} 0 -60 0 0 0.25 0.25 {}
T {pulls pbias low
while start is high} 300 -340 0 0 0.25 0.25 {}
T {lifts the injection threshold
above that of the C_f switch} 300 -20 0 0 0.25 0.25 {}
T {K = 4, one unit here,
three more on the right} 400 -100 0 0 0.25 0.25 {}
T {unit device at the
pair's current density} 690 -100 0 0 0.25 0.25 {}
T {about 18.8 kOhm in four
straight segments, 2.5 uA a branch} 520 60 0 0 0.25 0.25 {}
T {long L to match the branches} 500 -440 0 0 0.25 0.25 {}
N 120 -330 120 -400 {}
N 120 -270 120 -230 {}
N 120 -230 120 -200 {}
N 120 -200 120 -170 {}
N 120 -110 120 40 {}
N 280 -170 280 -140 {}
N 280 -140 280 -110 {}
N 240 -80 240 -110 {}
N 240 -110 280 -110 {}
N 280 -50 280 40 {}
N 80 -300 60 -300 {}
N 80 -140 60 -140 {}
N 40 -230 120 -230 {}
N 120 -200 240 -200 {}
N 280 -230 280 -240 {}
N 280 -240 400 -240 {}
N 400 -240 500 -240 {}
N 500 -330 500 -400 {}
N 660 -330 660 -400 {}
N 500 -270 500 -240 {}
N 500 -240 500 -220 {}
N 500 -220 500 -170 {}
N 660 -270 660 -240 {}
N 660 -240 660 -200 {}
N 660 -200 660 -170 {}
N 540 -300 580 -300 {}
N 580 -300 620 -300 {}
N 540 -140 580 -140 {}
N 580 -140 620 -140 {}
N 580 -300 580 -220 {}
N 580 -220 500 -220 {}
N 580 -140 580 -200 {}
N 580 -200 660 -200 {}
N 500 -110 500 -90 {}
N 500 -90 500 -70 {}
N 500 -10 540 -10 {}
N 660 -110 660 40 {}
N 660 -240 800 -240 {}
N 120 -300 180 -300 {}
N 120 -140 180 -140 {}
N 280 -200 340 -200 {}
N 280 -80 340 -80 {}
N 660 -300 720 -300 {}
N 660 -140 720 -140 {}
N 500 -300 440 -300 {}
N 500 -140 440 -140 {}
N 40 -400 120 -400 {}
N 120 -400 500 -400 {}
N 500 -400 660 -400 {}
N 40 40 120 40 {}
N 120 40 280 40 {}
N 280 40 500 40 {}
N 500 40 660 40 {}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 40 40 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} 800 -240 0 0 {name=p3 lab=nbias sim_pinnumber=3}
C {devices/opin.sym} 40 -230 0 1 {name=p4 lab=start sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MA
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -140 0 0 {name=MB
l=2u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -200 0 0 {name=MS
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -80 0 0 {name=MD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 280 -140 0 0 {name=l20 sig_type=std_logic lab=nsd}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 400 -240 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 1 {name=M4
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -140 0 1 {name=M2_A
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=M3
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -140 0 0 {name=M1
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 500 -40 0 0 {name=RB1
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 500 -90 0 0 {name=l4 sig_type=std_logic lab=nsrc}
C {sg13g2_pr/sub.sym} 860 -100 0 0 {name=l5 lab=sub!}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l6 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l12 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l13 sig_type=std_logic lab=vss}
T {M2 units, drawn B B A B B with M1} 920 -260 0 0 0.25 0.25 {}
T {R_B segments and end dummies} 940 40 0 0 0.25 0.25 {}
N 980 -170 980 -200 {}
N 1020 -140 1060 -140 {}
N 980 -110 980 -80 {}
N 980 -140 940 -140 {}
N 1140 -170 1140 -200 {}
N 1180 -140 1220 -140 {}
N 1140 -110 1140 -80 {}
N 1140 -140 1100 -140 {}
N 1300 -170 1300 -200 {}
N 1340 -140 1380 -140 {}
N 1300 -110 1300 -80 {}
N 1300 -140 1260 -140 {}
N 1000 90 1000 70 {}
N 1000 150 1000 170 {}
N 1100 90 1100 70 {}
N 1100 150 1100 170 {}
N 1200 90 1200 70 {}
N 1200 150 1200 170 {}
N 1300 90 1300 70 {}
N 1300 150 1300 170 {}
N 1400 90 1400 70 {}
N 1400 150 1400 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -140 0 1 {name=M2_B
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -140 0 1 {name=M2_C
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -140 0 1 {name=M2_D
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=RB2
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1100 120 0 0 {name=RB3
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1200 120 0 0 {name=RB4
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1300 120 0 0 {name=RBD1
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=RBD2
w=1u
l=18u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/opin.sym} 800 -200 0 0 {name=p5 lab=pbias sim_pinnumber=5}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l30 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l33 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l36 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l37 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l39 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 -140 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l41 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l43 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l44 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l45 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l46 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l47 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l52 sig_type=std_logic lab=vss}
