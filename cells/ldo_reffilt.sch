v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch} 160 -620 0 0 0.25 0.25 {}
T {2.1 kOhm at ss, -40 C
own NWell on vref_in} 120 -420 0 0 0.25 0.25 {}
T {about 500 kOhm in sixteen
straight segments, two rows} 320 -620 0 0 0.25 0.25 {}
T {about 10 pF, tau near 5 us,
3 x 3 units} 940 -420 0 0 0.25 0.25 {}
T {shunt switch} 1160 -620 0 0 0.25 0.25 {}
T {empties C_f within 0.5 us
L of 0.6 um for low leakage} 1160 -420 0 0 0.25 0.25 {}
T {fb side current copied onto excess} 160 -340 0 0 0.25 0.25 {}
T {shortfall only} 460 -190 0 0 0.25 0.25 {}
T {tracker pair, fb side three units wide} 160 -160 0 0 0.25 0.25 {}
T {W/L of one unit,
four times its area} 520 0 0 0 0.25 0.25 {}
T {0.5 uA tail} 440 120 0 0 0.25 0.25 {}
T {pull-down, eight times the shortfall} 760 -160 0 0 0.25 0.25 {}
T {4 uA at most, tt} 920 0 0 0 0.25 0.25 {}
N 220 -530 220 -550 {}
N 220 -470 220 -450 {}
N 180 -500 160 -500 {}
N 220 -500 240 -500 {}
N 340 -530 340 -550 {}
N 340 -470 340 -450 {}
N 420 -530 420 -550 {}
N 420 -470 420 -450 {}
N 500 -530 500 -550 {}
N 500 -470 500 -450 {}
N 580 -530 580 -550 {}
N 580 -470 580 -450 {}
N 660 -530 660 -550 {}
N 660 -470 660 -450 {}
N 740 -530 740 -550 {}
N 740 -470 740 -450 {}
N 820 -530 820 -550 {}
N 820 -470 820 -450 {}
N 900 -530 900 -550 {}
N 900 -470 900 -450 {}
N 1020 -530 1020 -550 {}
N 1020 -470 1020 -450 {}
N 1220 -530 1220 -550 {}
N 1220 -470 1220 -450 {}
N 1180 -500 1160 -500 {}
N 1220 -500 1240 -500 {}
N 220 -290 220 -310 {}
N 220 -230 220 -210 {}
N 180 -260 160 -260 {}
N 220 -260 240 -260 {}
N 360 -290 360 -310 {}
N 360 -230 360 -210 {}
N 320 -260 300 -260 {}
N 360 -260 380 -260 {}
N 500 -290 500 -310 {}
N 500 -230 500 -210 {}
N 460 -260 440 -260 {}
N 500 -260 520 -260 {}
N 640 -290 640 -310 {}
N 640 -230 640 -210 {}
N 600 -260 580 -260 {}
N 640 -260 660 -260 {}
N 220 -110 220 -130 {}
N 220 -50 220 -30 {}
N 180 -80 160 -80 {}
N 220 -80 240 -80 {}
N 580 -110 580 -130 {}
N 580 -50 580 -30 {}
N 540 -80 520 -80 {}
N 580 -80 600 -80 {}
N 400 30 400 10 {}
N 400 90 400 110 {}
N 360 60 340 60 {}
N 400 60 420 60 {}
N 820 -110 820 -130 {}
N 820 -50 820 -30 {}
N 780 -80 760 -80 {}
N 820 -80 840 -80 {}
N 940 -110 940 -130 {}
N 940 -50 940 -30 {}
N 900 -80 880 -80 {}
N 940 -80 960 -80 {}
C {devices/iopin.sym} -200 -520 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} -200 -480 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 -440 0 0 {name=p3 lab=nbias sim_pinnumber=3}
C {devices/ipin.sym} -200 -400 0 0 {name=p4 lab=vref_in sim_pinnumber=5}
C {devices/opin.sym} -120 -360 0 0 {name=p5 lab=vref sim_pinnumber=6}
C {devices/ipin.sym} -200 -320 0 0 {name=p6 lab=fb sim_pinnumber=7}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=hold sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MSERIES
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l1 sig_type=std_logic lab=vref_in}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l2 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l4 sig_type=std_logic lab=vref_in}
C {sg13g2_pr/rppd.sym} 340 -500 0 0 {name=RF1
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -550 0 0 {name=l5 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l6 sig_type=std_logic lab=rf1}
C {sg13g2_pr/rppd.sym} 420 -500 0 0 {name=RF2
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l7 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l8 sig_type=std_logic lab=rf2}
C {sg13g2_pr/rppd.sym} 500 -500 0 0 {name=RF3
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 -550 0 0 {name=l9 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l10 sig_type=std_logic lab=rf3}
C {sg13g2_pr/rppd.sym} 580 -500 0 0 {name=RF4
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l11 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l12 sig_type=std_logic lab=rf4}
C {sg13g2_pr/rppd.sym} 660 -500 0 0 {name=RF5
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l13 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l14 sig_type=std_logic lab=rf5}
C {sg13g2_pr/rppd.sym} 740 -500 0 0 {name=RF6
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 740 -550 0 0 {name=l15 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 740 -450 0 0 {name=l16 sig_type=std_logic lab=rf6}
C {sg13g2_pr/rppd.sym} 820 -500 0 0 {name=RF7
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l17 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l18 sig_type=std_logic lab=rf7}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=RF8
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -550 0 0 {name=l19 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l20 sig_type=std_logic lab=rf8}
C {sg13g2_pr/sub.sym} 300 -420 0 0 {name=l0 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 1020 -500 0 0 {name=CF
model=cap_cmim
w=27.1u
l=27.1u
m=9
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -500 0 0 {name=MSHUNT
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -500 0 0 {name=l25 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=MLOAD
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l27 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l28 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l29 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l30 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -260 0 0 {name=MCOPY
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l31 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l32 sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l33 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l34 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -260 0 0 {name=MEXCESS
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l35 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l36 sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l37 sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l38 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -260 0 0 {name=MTURN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l39 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 640 -210 0 0 {name=l40 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l41 sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l42 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MFB
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l43 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l45 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -80 0 0 {name=MREF
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l55 sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l57 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 60 0 0 {name=MTAIL
l=2u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 10 0 0 {name=l59 sig_type=std_logic lab=tail_low}
C {devices/lab_pin.sym} 400 110 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 60 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 60 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MDIODE
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l63 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l65 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -80 0 0 {name=MPULL
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l67 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l69 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 960 -80 0 1 {name=l70 sig_type=std_logic lab=vss}
T {second row of R_f} 320 -860 0 0 0.25 0.25 {}
T {gate floor detector} 1060 -340 0 0 0.25 0.25 {}
T {0.25 uA, as MSX in hold} 1060 -190 0 0 0.25 0.25 {}
T {trips at 0.75, 0.69 and 0.63 V (slow, tt, fast),
above the floor of 0.54 V at fast and below the
lowest gate in regulation, 0.85 V at slow with
VIN 2.0 V and 5 mA. Kept small, since it loads
the pass gate.} 1060 0 0 0 0.25 0.25 {}
T {tracker off unless the gate is at its floor} 100 160 0 0 0.25 0.25 {}
N 340 -790 340 -810 {}
N 340 -730 340 -710 {}
N 420 -790 420 -810 {}
N 420 -730 420 -710 {}
N 500 -790 500 -810 {}
N 500 -730 500 -710 {}
N 580 -790 580 -810 {}
N 580 -730 580 -710 {}
N 660 -790 660 -810 {}
N 660 -730 660 -710 {}
N 740 -790 740 -810 {}
N 740 -730 740 -710 {}
N 820 -790 820 -810 {}
N 820 -730 820 -710 {}
N 900 -790 900 -810 {}
N 900 -730 900 -710 {}
N 1120 -290 1120 -310 {}
N 1120 -230 1120 -210 {}
N 1080 -260 1060 -260 {}
N 1120 -260 1140 -260 {}
N 1120 -110 1120 -130 {}
N 1120 -50 1120 -30 {}
N 1080 -80 1060 -80 {}
N 1120 -80 1140 -80 {}
N 260 30 260 10 {}
N 260 90 260 110 {}
N 220 60 200 60 {}
N 260 60 280 60 {}
C {devices/ipin.sym} -200 -240 0 0 {name=p8 lab=gate sim_pinnumber=9}
C {devices/ipin.sym} -200 -200 0 0 {name=p9 lab=pbias sim_pinnumber=4}
C {sg13g2_pr/rppd.sym} 340 -760 0 0 {name=RF9
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -810 0 0 {name=l71 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} 340 -710 0 0 {name=l72 sig_type=std_logic lab=rf9}
C {sg13g2_pr/rppd.sym} 420 -760 0 0 {name=RF10
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l73 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} 420 -710 0 0 {name=l74 sig_type=std_logic lab=rf10}
C {sg13g2_pr/rppd.sym} 500 -760 0 0 {name=RF11
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 -810 0 0 {name=l75 sig_type=std_logic lab=rf10}
C {devices/lab_pin.sym} 500 -710 0 0 {name=l76 sig_type=std_logic lab=rf11}
C {sg13g2_pr/rppd.sym} 580 -760 0 0 {name=RF12
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 -810 0 0 {name=l77 sig_type=std_logic lab=rf11}
C {devices/lab_pin.sym} 580 -710 0 0 {name=l78 sig_type=std_logic lab=rf12}
C {sg13g2_pr/rppd.sym} 660 -760 0 0 {name=RF13
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 -810 0 0 {name=l79 sig_type=std_logic lab=rf12}
C {devices/lab_pin.sym} 660 -710 0 0 {name=l80 sig_type=std_logic lab=rf13}
C {sg13g2_pr/rppd.sym} 740 -760 0 0 {name=RF14
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 740 -810 0 0 {name=l81 sig_type=std_logic lab=rf13}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l82 sig_type=std_logic lab=rf14}
C {sg13g2_pr/rppd.sym} 820 -760 0 0 {name=RF15
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l83 sig_type=std_logic lab=rf14}
C {devices/lab_pin.sym} 820 -710 0 0 {name=l84 sig_type=std_logic lab=rf15}
C {sg13g2_pr/rppd.sym} 900 -760 0 0 {name=RF16
w=0.5u
l=60u
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -810 0 0 {name=l85 sig_type=std_logic lab=rf15}
C {devices/lab_pin.sym} 900 -710 0 0 {name=l86 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -260 0 0 {name=MLEVEL
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l92 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l93 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 -260 0 1 {name=l94 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -80 0 0 {name=MFLOOR
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l87 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l89 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MENABLE
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 10 0 0 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 110 0 0 {name=l96 sig_type=std_logic lab=tail_low}
C {devices/lab_pin.sym} 200 60 0 0 {name=l97 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 280 60 0 1 {name=l98 sig_type=std_logic lab=vss}
