v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shortest hv L for the most gm2
at the 100 uA bleed} 80 20 0 0 0.25 0.25 {}
N 80 -180 220 -180 {}
N 220 -180 220 -130 {}
N 220 -180 280 -180 {}
N 280 -180 280 -100 {}
N 280 -100 220 -100 {}
N 80 -100 180 -100 {}
N 220 -70 220 -20 {}
N 220 -20 360 -20 {}
C {devices/iopin.sym} 80 -180 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/ipin.sym} 80 -100 0 0 {name=p2 lab=gate sim_pinnumber=2}
C {devices/opin.sym} 360 -20 0 0 {name=p3 lab=vout sim_pinnumber=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP
l=0.4u
w=800u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
