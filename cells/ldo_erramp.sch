v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strong inversion for low offset} 440 -380 0 0 0.25 0.25 {}
T {input pair, 5 uA a side,
half of each side here} 60 -120 0 0 0.25 0.25 {}
T {four unit devices, 10 uA} 380 0 0 0 0.25 0.25 {}
N 220 -350 220 -400 {}
N 420 -350 420 -400 {}
N 260 -320 320 -320 {}
N 320 -320 380 -320 {}
N 320 -320 320 -260 {}
N 320 -260 220 -260 {}
N 220 -290 220 -260 {}
N 220 -260 220 -220 {}
N 220 -220 220 -190 {}
N 420 -290 420 -240 {}
N 420 -240 420 -190 {}
N 80 -160 180 -160 {}
N 460 -160 560 -160 {}
N 420 -240 560 -240 {}
N 220 -130 220 -100 {}
N 220 -100 280 -100 {}
N 280 -100 320 -100 {}
N 320 -100 420 -100 {}
N 420 -100 420 -130 {}
N 320 -100 320 -70 {}
N 160 -40 280 -40 {}
N 320 -10 320 40 {}
N 420 -320 480 -320 {}
N 220 -160 280 -160 {}
N 320 -40 380 -40 {}
N 220 -320 160 -320 {}
N 420 -160 360 -160 {}
N 80 -400 220 -400 {}
N 220 -400 420 -400 {}
N 80 40 320 40 {}
C {devices/iopin.sym} 80 -400 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 80 40 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 160 -40 0 0 {name=p3 lab=nbias sim_pinnumber=3}
C {devices/ipin.sym} 560 -160 0 1 {name=p4 lab=vref sim_pinnumber=4}
C {devices/ipin.sym} 80 -160 0 0 {name=p5 lab=fb sim_pinnumber=5}
C {devices/opin.sym} 560 -240 0 0 {name=p6 lab=gate sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -320 0 1 {name=MP1_A
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=MP2_A
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 220 -220 0 0 {name=l1 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MFB_A
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -160 0 1 {name=MREF_A
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -40 0 0 {name=MT
l=2u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -320 0 0 {name=l6 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l7 sig_type=std_logic lab=vss}
T {second halves, drawn as a common centroid
with the A halves (ABBA)} 680 -460 0 0 0.25 0.25 {}
N 720 -350 720 -380 {}
N 720 -290 720 -260 {}
N 760 -320 800 -320 {}
N 720 -320 680 -320 {}
N 900 -350 900 -380 {}
N 900 -290 900 -260 {}
N 860 -320 820 -320 {}
N 900 -320 940 -320 {}
N 740 -190 740 -220 {}
N 700 -160 660 -160 {}
N 740 -130 740 -100 {}
N 740 -160 780 -160 {}
N 900 -190 900 -220 {}
N 940 -160 980 -160 {}
N 900 -130 900 -100 {}
N 900 -160 860 -160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -320 0 1 {name=MP1_B
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -320 0 0 {name=MP2_B
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -160 0 0 {name=MFB_B
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -160 0 1 {name=MREF_B
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 -260 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l12 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 900 -260 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l16 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l25 sig_type=std_logic lab=vss}
