v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 2.9 kOhm, stays above
1/gm2 at every resistor corner} 200 -240 0 0 0.25 0.25 {}
T {Cc, about 7.4 pF,
3 x 3 units at the generator's 30 um limit} 290 40 0 0 0.25 0.25 {}
N 80 -160 200 -160 {}
N 200 -160 200 -130 {}
N 200 -160 340 -160 {}
N 340 -160 340 -130 {}
N 200 -70 200 -40 {}
N 200 -40 300 -40 {}
N 300 -40 340 -40 {}
N 340 -40 340 -70 {}
N 200 -40 200 10 {}
N 200 70 200 100 {}
N 200 100 80 100 {}
C {devices/iopin.sym} 80 -160 0 1 {name=p1 lab=gate sim_pinnumber=1}
C {devices/iopin.sym} 80 100 0 1 {name=p2 lab=vout sim_pinnumber=2}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RZ1
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 340 -100 0 0 {name=RZ2
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 300 -40 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/sub.sym} 120 -90 0 0 {name=l2 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 200 40 0 0 {name=CC
model=cap_cmim
w=23.35u
l=23.35u
m=9
spiceprefix=X
}
T {end dummies of the Rz group} 480 -200 0 0 0.25 0.25 {}
N 500 -130 500 -150 {}
N 500 -70 500 -50 {}
N 600 -130 600 -150 {}
N 600 -70 600 -50 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RZD1
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RZD2
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l3 sig_type=std_logic lab=sub!}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l4 sig_type=std_logic lab=sub!}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l5 sig_type=std_logic lab=sub!}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l6 sig_type=std_logic lab=sub!}
