v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {15 units, 106 uA at 1.8 V} 120 -560 0 0 0.25 0.25 {}
T {8.5 um keeps the bleed} 120 -530 0 0 0.25 0.25 {}
T {R1 = 5 units, R2 = 10 units} 120 -500 0 0 0.25 0.25 {}
T {pg_tap at 11/15 of vout} 380 -440 0 0 0.25 0.25 {}
T {dummy} 740 -110 0 0 0.25 0.25 {}
T {dummy} 860 -110 0 0 0.25 0.25 {}
N 300 -430 300 -440 {}
N 300 -370 300 -360 {}
N 300 -440 260 -440 {}
N 300 -350 300 -360 {}
N 300 -290 300 -280 {}
N 300 -360 260 -360 {}
N 300 -270 300 -280 {}
N 300 -210 300 -200 {}
N 300 -280 260 -280 {}
N 300 -190 300 -200 {}
N 300 -130 300 -120 {}
N 300 -200 260 -200 {}
N 300 -110 300 -120 {}
N 300 -50 300 -40 {}
N 300 -120 260 -120 {}
N 300 -30 300 -40 {}
N 300 30 300 40 {}
N 300 -40 260 -40 {}
N 300 50 300 40 {}
N 300 110 300 120 {}
N 300 40 260 40 {}
N 300 130 300 120 {}
N 300 190 300 200 {}
N 300 120 260 120 {}
N 300 200 260 200 {}
N 580 -430 580 -440 {}
N 580 -370 580 -360 {}
N 580 -440 540 -440 {}
N 580 -350 580 -360 {}
N 580 -290 580 -280 {}
N 580 -360 540 -360 {}
N 580 -270 580 -280 {}
N 580 -210 580 -200 {}
N 580 -280 540 -280 {}
N 580 -190 580 -200 {}
N 580 -130 580 -120 {}
N 580 -200 540 -200 {}
N 580 -110 580 -120 {}
N 580 -50 580 -40 {}
N 580 -120 540 -120 {}
N 580 -30 580 -40 {}
N 580 30 580 40 {}
N 580 -40 540 -40 {}
N 580 50 580 40 {}
N 580 110 580 120 {}
N 580 40 540 40 {}
N 580 120 540 120 {}
N 760 -70 760 -100 {}
N 760 -100 720 -100 {}
N 760 -10 760 20 {}
N 760 20 720 20 {}
N 880 -70 880 -100 {}
N 880 -100 840 -100 {}
N 880 -10 880 20 {}
N 880 20 840 20 {}
N 80 -620 140 -620 {}
N 820 -620 880 -620 {}
N 820 -580 880 -580 {}
N 80 -580 140 -580 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R1
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l1 sig_type=std_logic lab=vout}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=R2
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l2 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=R3
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -280 0 0 {name=l3 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 300 -160 0 0 {name=R4
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=R5
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l5 sig_type=std_logic lab=pg_tap}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R6
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l6 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=R7
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 40 0 0 {name=l7 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=R8
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 120 0 0 {name=l8 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 260 200 0 0 {name=l9 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 580 -400 0 0 {name=R9
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l10 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 580 -320 0 0 {name=R10
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l11 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 580 -240 0 0 {name=R11
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -280 0 0 {name=l12 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 580 -160 0 0 {name=R12
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l13 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 580 -80 0 0 {name=R13
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l14 sig_type=std_logic lab=n12}
C {sg13g2_pr/rppd.sym} 580 0 0 0 {name=R14
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l15 sig_type=std_logic lab=n13}
C {sg13g2_pr/rppd.sym} 580 80 0 0 {name=R15
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 40 0 0 {name=l16 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 540 120 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 760 -40 0 0 {name=RD1
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 880 -40 0 0 {name=RD2
w=2u
l=8.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 20 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 80 -620 0 1 {name=p1 lab=vout sim_pinnumber=1}
C {devices/lab_pin.sym} 140 -620 0 1 {name=l22 sig_type=std_logic lab=vout}
C {devices/opin.sym} 880 -620 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l23 sig_type=std_logic lab=fb}
C {devices/opin.sym} 880 -580 0 0 {name=p3 lab=pg_tap sim_pinnumber=3}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l24 sig_type=std_logic lab=pg_tap}
C {devices/iopin.sym} 80 -580 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {devices/lab_pin.sym} 140 -580 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sub.sym} 760 -200 0 0 {name=l0 lab=sub!}
