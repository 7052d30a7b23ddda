v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch} 160 -620 0 0 0.25 0.25 {}
T {2.1 kOhm at ss, -40 C
own NWell on vref_in} 120 -420 0 0 0.25 0.25 {}
T {about 250 kOhm in eight
straight segments} 320 -620 0 0 0.25 0.25 {}
T {about 20 pF, tau near 5 us,
4 x 4 units at the generator's 30 um limit} 940 -420 0 0 0.25 0.25 {}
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
C {devices/ipin.sym} -200 -400 0 0 {name=p4 lab=vref_in sim_pinnumber=4}
C {devices/opin.sym} -120 -360 0 0 {name=p5 lab=vref sim_pinnumber=5}
C {devices/ipin.sym} -200 -320 0 0 {name=p6 lab=fb sim_pinnumber=6}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=hold sim_pinnumber=7}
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
C {devices/lab_pin.sym} 900 -450 0 0 {name=l20 sig_type=std_logic lab=vref}
C {sg13g2_pr/sub.sym} 300 -420 0 0 {name=l0 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 1020 -500 0 0 {name=CF
model=cap_cmim
w=28.75u
l=28.75u
m=16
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
C {devices/lab_pin.sym} 400 10 0 0 {name=l59 sig_type=std_logic lab=tail}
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
