v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three equal units, about 105 uA at 1.8 V} 100 -360 0 0 0.25 0.25 {}
T {dummy} 120 120 0 0 0.25 0.25 {}
T {dummy} 440 120 0 0 0.25 0.25 {}
N 100 -300 300 -300 {}
N 300 -300 300 -250 {}
N 300 -190 300 -160 {}
N 300 -160 300 -130 {}
N 300 -160 500 -160 {}
N 300 -70 300 -40 {}
N 300 -40 300 -10 {}
N 300 50 300 100 {}
N 160 -10 160 -30 {}
N 160 -30 120 -30 {}
N 120 -30 120 100 {}
N 160 50 160 100 {}
N 480 -10 480 -30 {}
N 480 -30 440 -30 {}
N 440 -30 440 100 {}
N 480 50 480 100 {}
N 100 100 120 100 {}
N 120 100 160 100 {}
N 160 100 300 100 {}
N 300 100 440 100 {}
N 440 100 480 100 {}
C {devices/iopin.sym} 100 -300 0 1 {name=p1 lab=vout sim_pinnumber=1}
C {devices/opin.sym} 500 -160 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {devices/iopin.sym} 100 100 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=R1
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R2
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 20 0 0 {name=R3
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 300 -40 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 160 20 0 0 {name=RD1
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 20 0 0 {name=RD2
w=2u
l=43.5u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sub.sym} 160 -120 0 0 {name=l2 lab=sub!}
