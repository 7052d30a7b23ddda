v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 250 kOhm in eight
straight segments} 20 -290 0 0 0.25 0.25 {}
T {about 20 pF, tau near 5 us,
4 x 4 units at the generator's 30 um limit} 310 -70 0 0 0.25 0.25 {}
T {Holds C_f at zero while start is high.
L of 0.6 um or more keeps leakage low.} 400 -300 0 0 0.25 0.25 {}
N 60 -320 160 -320 {}
N 160 -320 160 -290 {}
N 160 -230 200 -230 {}
N 160 -200 300 -200 {}
N 300 -200 520 -200 {}
N 520 -200 640 -200 {}
N 300 -200 300 -150 {}
N 300 -90 300 0 {}
N 520 -150 520 -200 {}
N 560 -120 640 -120 {}
N 520 -90 520 0 {}
N 520 -120 460 -120 {}
N 60 0 300 0 {}
N 300 0 520 0 {}
C {devices/ipin.sym} 60 -320 0 0 {name=p1 lab=vref_in sim_pinnumber=1}
C {devices/opin.sym} 640 -200 0 0 {name=p2 lab=vref sim_pinnumber=2}
C {devices/ipin.sym} 640 -120 0 1 {name=p3 lab=start sim_pinnumber=3}
C {devices/iopin.sym} 60 0 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/rppd.sym} 160 -260 0 0 {name=RF1
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=CF
model=cap_cmim
w=28.75u
l=28.75u
m=16
spiceprefix=X
}
C {sg13g2_pr/sub.sym} 100 -210 0 0 {name=l1 lab=sub!}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -120 0 1 {name=MSW
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
N 800 -290 800 -310 {}
N 800 -230 800 -210 {}
N 900 -290 900 -310 {}
N 900 -230 900 -210 {}
N 1000 -290 1000 -310 {}
N 1000 -230 1000 -210 {}
N 1100 -290 1100 -310 {}
N 1100 -230 1100 -210 {}
N 1200 -290 1200 -310 {}
N 1200 -230 1200 -210 {}
N 1300 -290 1300 -310 {}
N 1300 -230 1300 -210 {}
N 1400 -290 1400 -310 {}
N 1400 -230 1400 -210 {}
T {series segments} 700 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -260 0 0 {name=RF2
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 900 -260 0 0 {name=RF3
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1000 -260 0 0 {name=RF4
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1100 -260 0 0 {name=RF5
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1200 -260 0 0 {name=RF6
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1300 -260 0 0 {name=RF7
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1400 -260 0 0 {name=RF8
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l3 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l4 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l5 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 900 -310 0 0 {name=l6 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 900 -210 0 0 {name=l7 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1000 -310 0 0 {name=l8 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l9 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l10 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1100 -210 0 0 {name=l11 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l12 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1200 -210 0 0 {name=l13 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1300 -310 0 0 {name=l14 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l15 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l16 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 1400 -210 0 0 {name=l17 sig_type=std_logic lab=vref}
