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
T {ripple feed-forward, outside the loop} 1100 -500 0 0 0.3 0.3 {}
T {weak inversion, so ff lags VIN by tens of mV
on a 1.1 V/us edge; on d1 the mirror's own pole
(about 450 kHz at slow) was too slow for it} 1100 -460 0 0 0.25 0.25 {}
T {nine unit fingers, the gate's standing 1.2 uA
returns through MFF_BALANCE and MPULL_COPY} 1260 -20 0 0 0.25 0.25 {}
T {replica sets rep, so MFF_PULL idles near
0.1 uA and takes C_ff's current back on a
falling VIN; 6 um, because 4 um let the fall
reach 96 mV on the extracted core (slow)} 1420 -560 0 0 0.25 0.25 {}
T {C_ff, one unit of Cc's cmim (Cc has nine),
copied nine times into the gate} 1920 -40 0 0 0.25 0.25 {}
N 1180 -350 1180 -380 {}
N 1180 -290 1180 -260 {}
N 1140 -320 1100 -320 {}
N 1180 -320 1220 -320 {}
N 1340 -350 1340 -380 {}
N 1340 -290 1340 -260 {}
N 1300 -320 1260 -320 {}
N 1340 -320 1380 -320 {}
N 1500 -350 1500 -380 {}
N 1500 -290 1500 -260 {}
N 1460 -320 1420 -320 {}
N 1500 -320 1540 -320 {}
N 1660 -350 1660 -380 {}
N 1660 -290 1660 -260 {}
N 1620 -320 1580 -320 {}
N 1660 -320 1700 -320 {}
N 1820 -350 1820 -380 {}
N 1820 -290 1820 -260 {}
N 1780 -320 1740 -320 {}
N 1820 -320 1860 -320 {}
N 1180 -150 1180 -180 {}
N 1180 -90 1180 -60 {}
N 1140 -120 1100 -120 {}
N 1180 -120 1220 -120 {}
N 1340 -150 1340 -180 {}
N 1340 -90 1340 -60 {}
N 1300 -120 1260 -120 {}
N 1340 -120 1380 -120 {}
N 1500 -150 1500 -180 {}
N 1500 -90 1500 -60 {}
N 1460 -120 1420 -120 {}
N 1500 -120 1540 -120 {}
N 1660 -150 1660 -180 {}
N 1660 -90 1660 -60 {}
N 1620 -120 1580 -120 {}
N 1660 -120 1700 -120 {}
N 1820 -150 1820 -180 {}
N 1820 -90 1820 -60 {}
N 1780 -120 1740 -120 {}
N 1820 -120 1860 -120 {}
N 1960 -150 1960 -180 {}
N 1960 -90 1960 -60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -320 0 0 {name=MFF_DIODE
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -320 0 0 {name=MFF_COPY
l=2u
w=18u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -320 0 0 {name=MREP_TOP
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -320 0 0 {name=MREP_BOT
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -320 0 0 {name=MFF_PULL
l=2u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -120 0 0 {name=MFF_SINK
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -120 0 0 {name=MFF_BALANCE
l=2u
w=9u
ng=9
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -120 0 0 {name=MREP_SINK
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -120 0 0 {name=MPULL_DIODE
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -120 0 0 {name=MPULL_COPY
l=2u
w=18u
ng=9
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1960 -120 0 0 {name=CFF
model=cap_cmim
w=23.35u
l=23.35u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l30 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l31 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l32 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1340 -380 0 0 {name=l34 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 -320 0 0 {name=l36 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1380 -320 0 1 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l38 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l39 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l40 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1540 -320 0 1 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1660 -380 0 0 {name=l42 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1660 -260 0 0 {name=l43 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l44 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1820 -380 0 0 {name=l46 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l47 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1740 -320 0 0 {name=l48 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1860 -320 0 1 {name=l49 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l50 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l54 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 -120 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -180 0 0 {name=l58 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l62 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l64 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l66 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l68 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -180 0 0 {name=l70 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1960 -60 0 0 {name=l71 sig_type=std_logic lab=vss}
T {slew enhancement, off at balance} 80 60 0 0 0.3 0.3 {}
T {sense copies of the mirror, 1/16 and 1/32} 60 240 0 0 0.25 0.25 {}
T {below about a third of the mirror's current} 60 460 0 0 0.25 0.25 {}
T {matched sinks on d1 and the gate keep the mirror
conducting and cancel at the gate} 580 460 0 0 0.25 0.25 {}
T {above about 1.3 times the mirror's current.
Positive feedback with a loop gain near 0.75,
so MHIGH_TAIL must not grow} 1060 460 0 0 0.25 0.25 {}
N 180 130 180 100 {}
N 180 190 180 220 {}
N 140 160 100 160 {}
N 180 160 220 160 {}
N 340 130 340 100 {}
N 340 190 340 220 {}
N 300 160 260 160 {}
N 340 160 380 160 {}
N 500 130 500 100 {}
N 500 190 500 220 {}
N 460 160 420 160 {}
N 500 160 540 160 {}
N 1140 130 1140 100 {}
N 1140 190 1140 220 {}
N 1100 160 1060 160 {}
N 1140 160 1180 160 {}
N 180 330 180 300 {}
N 180 390 180 420 {}
N 140 360 100 360 {}
N 180 360 220 360 {}
N 500 330 500 300 {}
N 500 390 500 420 {}
N 460 360 420 360 {}
N 500 360 540 360 {}
N 660 330 660 300 {}
N 660 390 660 420 {}
N 620 360 580 360 {}
N 660 360 700 360 {}
N 820 330 820 300 {}
N 820 390 820 420 {}
N 780 360 740 360 {}
N 820 360 860 360 {}
N 980 330 980 300 {}
N 980 390 980 420 {}
N 940 360 900 360 {}
N 980 360 1020 360 {}
N 1140 330 1140 300 {}
N 1140 390 1140 420 {}
N 1100 360 1060 360 {}
N 1140 360 1180 360 {}
N 1300 330 1300 300 {}
N 1300 390 1300 420 {}
N 1260 360 1220 360 {}
N 1300 360 1340 360 {}
N 1460 330 1460 300 {}
N 1460 390 1460 420 {}
N 1420 360 1380 360 {}
N 1460 360 1500 360 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 160 0 0 {name=MLOW_SENSE
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 160 0 0 {name=MLOW_DIODE
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 160 0 0 {name=MLOW_COPY
l=1u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 160 0 0 {name=MHIGH_SENSE
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 360 0 0 {name=MLOW_REF
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 360 0 0 {name=MKEEP_DIODE
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 360 0 0 {name=MKEEP_D1
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MKEEP_GATE
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 360 0 0 {name=MKEEP_TAIL
l=1u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 360 0 0 {name=MHIGH_REF
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 360 0 0 {name=MHIGH_DIODE
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 360 0 0 {name=MHIGH_TAIL
l=1u
w=24u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 100 0 0 {name=l80 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 220 0 0 {name=l81 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 100 160 0 0 {name=l82 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l83 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 340 100 0 0 {name=l84 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 340 220 0 0 {name=l85 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 260 160 0 0 {name=l86 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 380 160 0 1 {name=l87 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 100 0 0 {name=l88 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 220 0 0 {name=l89 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 420 160 0 0 {name=l90 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 540 160 0 1 {name=l91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l92 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l93 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l94 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 160 0 1 {name=l95 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 300 0 0 {name=l96 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 180 420 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 360 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 360 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l100 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 500 420 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 0 {name=l102 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 540 360 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 300 0 0 {name=l104 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 660 420 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 360 0 0 {name=l106 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 700 360 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l108 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 420 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 360 0 0 {name=l110 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 860 360 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l112 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 420 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 360 0 0 {name=l114 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l116 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 360 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l120 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l122 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1340 360 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l124 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l126 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l127 sig_type=std_logic lab=vss}
